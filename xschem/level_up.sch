v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vddd}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=in}
C {opin.sym} -400 -140 0 0 {name=p5 lab=out}
C {opin.sym} -400 -100 0 0 {name=p6 lab=out_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=in_b}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input inverter on vddd} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vddd}
C {lab_pin.sym} 440 30 0 1 {name=l8 lab=in_b}
C {lab_pin.sym} 400 0 0 0 {name=l9 lab=in}
C {lab_pin.sym} 440 0 0 1 {name=l10 lab=vddd}
T {input inverter on vddd} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l13 lab=a}
C {lab_pin.sym} 860 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l15 lab=in}
C {lab_pin.sym} 860 0 0 1 {name=l16 lab=vss}
T {wide: wins against M5 at vddd 1.08 V} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l19 lab=b}
C {lab_pin.sym} 1280 30 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l21 lab=in_b}
C {lab_pin.sym} 1280 0 0 1 {name=l22 lab=vss}
T {wide: wins against M6 at vddd 1.08 V} 1200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=a}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=b}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vdd}
T {long and narrow, so M3 and M4 win} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 440 330 0 1 {name=l32 lab=b}
C {lab_pin.sym} 400 300 0 0 {name=l33 lab=a}
C {lab_pin.sym} 440 300 0 1 {name=l34 lab=vdd}
T {long and narrow, so M3 and M4 win} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 300 0 0 {name=M7 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l37 lab=b1}
C {lab_pin.sym} 860 330 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l39 lab=b}
C {lab_pin.sym} 860 300 0 1 {name=l40 lab=vss}
T {low threshold centres the out, out_b crossing} 780 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 300 0 0 {name=M8 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1280 330 0 1 {name=l44 lab=b1}
C {lab_pin.sym} 1240 300 0 0 {name=l45 lab=b}
C {lab_pin.sym} 1280 300 0 1 {name=l46 lab=vdd}
T {low threshold centres the out, out_b crossing} 1200 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M9 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=out}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=b1}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
T {0.3 pF switch gates in 1.6 ns at ss} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 440 630 0 1 {name=l56 lab=out}
C {lab_pin.sym} 400 600 0 0 {name=l57 lab=b1}
C {lab_pin.sym} 440 600 0 1 {name=l58 lab=vdd}
T {0.3 pF switch gates in 1.6 ns at ss} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=M11 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l61 lab=a1}
C {lab_pin.sym} 860 630 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l63 lab=a}
C {lab_pin.sym} 860 600 0 1 {name=l64 lab=vss}
T {low threshold centres the out, out_b crossing} 780 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=M12 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1280 630 0 1 {name=l68 lab=a1}
C {lab_pin.sym} 1240 600 0 0 {name=l69 lab=a}
C {lab_pin.sym} 1280 600 0 1 {name=l70 lab=vdd}
T {low threshold centres the out, out_b crossing} 1200 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M13 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l73 lab=out_b}
C {lab_pin.sym} 20 930 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l75 lab=a1}
C {lab_pin.sym} 20 900 0 1 {name=l76 lab=vss}
T {0.3 pF switch gates in 1.6 ns at ss} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 900 0 0 {name=M14 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 440 930 0 1 {name=l80 lab=out_b}
C {lab_pin.sym} 400 900 0 0 {name=l81 lab=a1}
C {lab_pin.sym} 440 900 0 1 {name=l82 lab=vdd}
T {0.3 pF switch gates in 1.6 ns at ss} 360 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 900 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 870 0 1 {name=l85 lab=in_b}
C {lab_pin.sym} 840 930 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 900 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 870 0 1 {name=l88 lab=a}
C {lab_pin.sym} 1260 930 0 1 {name=l89 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l91 lab=b}
C {lab_pin.sym} 0 1230 0 1 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1200 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l94 lab=a1}
C {lab_pin.sym} 420 1230 0 1 {name=l95 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1200 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 1170 0 1 {name=l97 lab=b1}
C {lab_pin.sym} 840 1230 0 1 {name=l98 lab=vss}
T {Junction areas: as and ad are left at 0, so the kit subcircuits compute them from w and ng.} -400 -500 0 0 0.3 0.3 {}
