v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -100 -840 0 0 0.4 0.4 {}
C {iopin.sym} -60 -780 0 0 {name=p1 lab=vdd}
C {iopin.sym} -60 -740 0 0 {name=p2 lab=vddd}
C {iopin.sym} -60 -700 0 0 {name=p3 lab=vss}
C {ipin.sym} 200 -220 0 0 {name=p4 lab=in}
C {opin.sym} 2100 -220 0 0 {name=p5 lab=out}
C {opin.sym} 2100 -620 0 0 {name=p6 lab=out_b}

T {INPUT INVERTER ON VDDD} 420 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -300 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -360 0 0 {name=l7 lab=vddd}
N 600 -300 600 -330 {lab=vddd}
N 600 -330 600 -360 {lab=vddd}
T {input inverter on vddd} 610 -258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -140 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -90 0 0 {name=l2 lab=vss}
N 600 -140 600 -110 {lab=vss}
N 600 -110 600 -90 {lab=vss}
T {input inverter on vddd} 610 -98 0 0 0.2 0.2 {}
N 200 -220 440 -220 {lab=in}
N 440 -220 520 -220 {lab=in}
N 520 -300 520 -220 {lab=in}
N 520 -220 520 -140 {lab=in}
N 520 -300 560 -300 {lab=in}
N 520 -140 560 -140 {lab=in}
N 600 -270 600 -220 {lab=in_b}
N 600 -220 600 -170 {lab=in_b}
N 600 -220 680 -220 {lab=in_b}
N 680 -220 760 -220 {lab=in_b}
C {lab_pin.sym} 680 -220 0 1 {name=l1 lab=in_b}

T {CROSS-COUPLED PAIR
AND PULL-DOWNS} 860 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -300 0 1 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 -360 0 0 {name=l25 lab=vdd}
N 1000 -300 1000 -330 {lab=vdd}
N 1000 -330 1000 -360 {lab=vdd}
T {long and narrow, so M3 and M4 win} 860 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -300 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -360 0 0 {name=l31 lab=vdd}
N 1200 -300 1200 -330 {lab=vdd}
N 1200 -330 1200 -360 {lab=vdd}
T {long and narrow, so M3 and M4 win} 1210 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -140 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -90 0 0 {name=l14 lab=vss}
N 1000 -140 1000 -110 {lab=vss}
N 1000 -110 1000 -90 {lab=vss}
T {wide: wins against M5
at vddd 1.08 V} 1010 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -140 0 1 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -90 0 1 {name=l20 lab=vss}
N 1200 -140 1200 -110 {lab=vss}
N 1200 -110 1200 -90 {lab=vss}
T {wide: wins against M6
at vddd 1.08 V} 1210 -80 0 0 0.2 0.2 {}
N 1000 -270 1000 -250 {lab=a}
N 1000 -250 1000 -170 {lab=a}
N 1000 -250 1140 -250 {lab=a}
N 1140 -250 1140 -300 {lab=a}
N 1140 -300 1160 -300 {lab=a}
N 1140 -300 1140 -620 {lab=a}
C {lab_pin.sym} 1000 -250 0 0 {name=l13 lab=a}
N 1200 -270 1200 -200 {lab=b}
N 1200 -200 1200 -170 {lab=b}
N 1200 -200 1060 -200 {lab=b}
N 1060 -200 1060 -300 {lab=b}
N 1060 -300 1040 -300 {lab=b}
C {lab_pin.sym} 1300 -200 0 1 {name=l19 lab=b}
N 440 -220 440 0 {lab=in}
N 440 0 920 0 {lab=in}
N 920 0 920 -140 {lab=in}
N 920 -140 960 -140 {lab=in}
N 760 -220 760 -20 {lab=in_b}
N 760 -20 1340 -20 {lab=in_b}
N 1340 -20 1340 -140 {lab=in_b}
N 1340 -140 1240 -140 {lab=in_b}

T {OUTPUT DRIVERS} 1420 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -300 0 0 {name=M8 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -360 0 0 {name=l43 lab=vdd}
N 1500 -300 1500 -330 {lab=vdd}
N 1500 -330 1500 -360 {lab=vdd}
T {low threshold centres
the out, out_b crossing} 1510 -258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -140 0 0 {name=M7 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -90 0 0 {name=l38 lab=vss}
N 1500 -140 1500 -110 {lab=vss}
N 1500 -110 1500 -90 {lab=vss}
T {low threshold centres
the out, out_b crossing} 1510 -98 0 0 0.2 0.2 {}
N 1200 -200 1300 -200 {lab=b}
N 1300 -200 1420 -200 {lab=b}
N 1420 -300 1420 -200 {lab=b}
N 1420 -200 1420 -140 {lab=b}
N 1420 -300 1460 -300 {lab=b}
N 1420 -140 1460 -140 {lab=b}
N 1500 -270 1500 -220 {lab=b1}
N 1500 -220 1500 -170 {lab=b1}
N 1500 -220 1640 -220 {lab=b1}
N 1640 -220 1720 -220 {lab=b1}
C {lab_pin.sym} 1640 -220 0 1 {name=l37 lab=b1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -300 0 0 {name=M10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -360 0 0 {name=l55 lab=vdd}
N 1800 -300 1800 -330 {lab=vdd}
N 1800 -330 1800 -360 {lab=vdd}
T {0.3 pF switch gates in 1.6 ns at ss} 1810 -258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -140 0 0 {name=M9 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -90 0 0 {name=l50 lab=vss}
N 1800 -140 1800 -110 {lab=vss}
N 1800 -110 1800 -90 {lab=vss}
T {0.3 pF switch gates in 1.6 ns at ss} 1810 -98 0 0 0.2 0.2 {}
N 1720 -300 1720 -220 {lab=b1}
N 1720 -220 1720 -140 {lab=b1}
N 1720 -300 1760 -300 {lab=b1}
N 1720 -140 1760 -140 {lab=b1}
N 1800 -270 1800 -220 {lab=out}
N 1800 -220 1800 -170 {lab=out}
N 1800 -220 2100 -220 {lab=out}

C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -700 0 0 {name=M12 l=0.45u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -760 0 0 {name=l67 lab=vdd}
N 1500 -700 1500 -730 {lab=vdd}
N 1500 -730 1500 -760 {lab=vdd}
T {low threshold centres
the out, out_b crossing} 1510 -658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -540 0 0 {name=M11 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -490 0 0 {name=l62 lab=vss}
N 1500 -540 1500 -510 {lab=vss}
N 1500 -510 1500 -490 {lab=vss}
T {low threshold centres
the out, out_b crossing} 1510 -498 0 0 0.2 0.2 {}
N 1140 -620 1420 -620 {lab=a}
N 1420 -700 1420 -620 {lab=a}
N 1420 -620 1420 -540 {lab=a}
N 1420 -700 1460 -700 {lab=a}
N 1420 -540 1460 -540 {lab=a}
N 1500 -670 1500 -620 {lab=a1}
N 1500 -620 1500 -570 {lab=a1}
N 1500 -620 1640 -620 {lab=a1}
N 1640 -620 1720 -620 {lab=a1}
C {lab_pin.sym} 1640 -620 0 1 {name=l61 lab=a1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -700 0 0 {name=M14 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -760 0 0 {name=l79 lab=vdd}
N 1800 -700 1800 -730 {lab=vdd}
N 1800 -730 1800 -760 {lab=vdd}
T {0.3 pF switch gates in 1.6 ns at ss} 1810 -658 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -540 0 0 {name=M13 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -490 0 0 {name=l74 lab=vss}
N 1800 -540 1800 -510 {lab=vss}
N 1800 -510 1800 -490 {lab=vss}
T {0.3 pF switch gates in 1.6 ns at ss} 1810 -498 0 0 0.2 0.2 {}
N 1720 -700 1720 -620 {lab=a1}
N 1720 -620 1720 -540 {lab=a1}
N 1720 -700 1760 -700 {lab=a1}
N 1720 -540 1760 -540 {lab=a1}
N 1800 -670 1800 -620 {lab=out_b}
N 1800 -620 1800 -570 {lab=out_b}
N 1800 -620 2100 -620 {lab=out_b}

T {ESTIMATED WIRE LOADS} 420 120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 480 240 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 210 0 0 {name=l85 lab=in_b}
C {lab_pin.sym} 480 270 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 240 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 680 210 0 0 {name=l88 lab=a}
C {lab_pin.sym} 680 270 0 0 {name=l89 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 240 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 880 210 0 0 {name=l91 lab=b}
C {lab_pin.sym} 880 270 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 240 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 210 0 0 {name=l94 lab=a1}
C {lab_pin.sym} 1080 270 0 0 {name=l95 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 240 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 210 0 0 {name=l97 lab=b1}
C {lab_pin.sym} 1280 270 0 0 {name=l98 lab=vss}
T {5 fF on each inner net until the cell is drawn} 420 320 0 0 0.2 0.2 {}

T {Junction areas: as and ad are left at 0, so the kit subcircuits compute them from w and ng.} -100 420 0 0 0.3 0.3 {}
