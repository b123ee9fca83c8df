v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=vg}
C {opin.sym} -600 -280 0 0 {name=p4 lab=out}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=pd}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=pd_b}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ibias diode, 1 uA} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MB1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=pref}
C {lab_pin.sym} 340 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {1 uA} 360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MB2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 660 30 0 0 {name=l10 lab=pref}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=pref}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {PMOS reference diode} 680 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MREF l=2u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 980 30 0 0 {name=l14 lab=c}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=pref}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {0.7 uA, 50 nA at the replica} 1000 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MHYS l=2u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=hy}
C {lab_pin.sym} 1300 30 0 0 {name=l18 lab=c}
C {lab_pin.sym} 1260 0 0 0 {name=l19 lab=pref}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {extra 0.7 uA while out is low} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MHS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l22 lab=hy}
C {lab_pin.sym} 1580 0 0 0 {name=l23 lab=out}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {hysteresis switch} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MR l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1940 30 0 0 {name=l26 lab=rd}
C {lab_pin.sym} 1900 0 0 0 {name=l27 lab=vg}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vdd}
T {replica of M1, small gate load on vg} 1960 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MD l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=rd}
C {lab_pin.sym} 2260 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l31 lab=rd}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MM l=0.5u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=cm}
C {lab_pin.sym} 20 330 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=rd}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {x20, fast edges at c} 40 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 300 0 0 {name=MMC l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l37 lab=c}
C {lab_pin.sym} 340 330 0 0 {name=l38 lab=cm}
C {lab_pin.sym} 300 300 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 340 300 0 0 {name=l40 lab=vss}
T {cascode keeps the swing of c off rd} 360 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 300 0 0 {name=MI1P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 660 330 0 0 {name=l42 lab=o1}
C {lab_pin.sym} 620 300 0 0 {name=l43 lab=c}
C {lab_pin.sym} 660 300 0 0 {name=l44 lab=vdd}
T {small, low crowbar near threshold} 680 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 300 0 0 {name=MI1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l45 lab=o1}
C {lab_pin.sym} 980 330 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 940 300 0 0 {name=l47 lab=c}
C {lab_pin.sym} 980 300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 300 0 0 {name=MI2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1300 330 0 0 {name=l50 lab=o2}
C {lab_pin.sym} 1260 300 0 0 {name=l51 lab=o1}
C {lab_pin.sym} 1300 300 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l53 lab=o2}
C {lab_pin.sym} 1620 330 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l55 lab=o1}
C {lab_pin.sym} 1620 300 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 300 0 0 {name=MI3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1940 330 0 0 {name=l58 lab=out}
C {lab_pin.sym} 1900 300 0 0 {name=l59 lab=o2}
C {lab_pin.sym} 1940 300 0 0 {name=l60 lab=vdd}
T {drives the level shifter} 1960 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 300 0 0 {name=MI3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 270 0 0 {name=l61 lab=out}
C {lab_pin.sym} 2260 330 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2220 300 0 0 {name=l63 lab=o2}
C {lab_pin.sym} 2260 300 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MPD0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=ibias}
C {lab_pin.sym} 20 630 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l67 lab=pd}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=vss}
T {power-down park} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 600 0 0 {name=MPD1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 340 630 0 0 {name=l70 lab=pref}
C {lab_pin.sym} 300 600 0 0 {name=l71 lab=pd_b}
C {lab_pin.sym} 340 600 0 0 {name=l72 lab=vdd}
T {power-down park} 360 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 600 0 0 {name=MPD2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l73 lab=rd}
C {lab_pin.sym} 660 630 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l75 lab=pd}
C {lab_pin.sym} 660 600 0 0 {name=l76 lab=vss}
T {power-down park} 680 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 600 0 0 {name=MPD3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 980 630 0 0 {name=l78 lab=c}
C {lab_pin.sym} 940 600 0 0 {name=l79 lab=pd_b}
C {lab_pin.sym} 980 600 0 0 {name=l80 lab=vdd}
T {out low in power-down} 1000 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1280 600 0 0 {name=CW_c model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l81 lab=c}
C {lab_pin.sym} 1280 630 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=CW_cm model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l83 lab=cm}
C {lab_pin.sym} 1600 630 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 600 0 0 {name=CW_hy model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l85 lab=hy}
C {lab_pin.sym} 1920 630 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 600 0 0 {name=CW_o1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 570 0 0 {name=l87 lab=o1}
C {lab_pin.sym} 2240 630 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW_o2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l89 lab=o2}
C {lab_pin.sym} 0 930 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 900 0 0 {name=CW_pref model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l91 lab=pref}
C {lab_pin.sym} 320 930 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 900 0 0 {name=CW_rd model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 870 0 0 {name=l93 lab=rd}
C {lab_pin.sym} 640 930 0 0 {name=l94 lab=vss}
T {Junction areas: as and ad are left at 0, so the kit subcircuit computes them from w and ng.} -600 1260 0 0 0.25 0.25 {}
T {Wire loads: 5 fF cparasitic on every internal net. Port nets get theirs in the channel.} -600 1300 0 0 0.25 0.25 {}
T {out falls when the replica of M1 carries less than 50 nA and rises above about 110 nA.} -600 1340 0 0 0.25 0.25 {}
