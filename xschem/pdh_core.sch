v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=in}
C {opin.sym} -600 -280 0 0 {name=p4 lab=out}
C {opin.sym} -600 -240 0 0 {name=p5 lab=vg}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=vbl}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=s1}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=s1_b}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=s2}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=s2_b}
C {ipin.sym} -600 0 0 0 {name=p11 lab=s3}
C {ipin.sym} -600 40 0 0 {name=p12 lab=s3_b}
C {ipin.sym} -600 80 0 0 {name=p13 lab=s4}
C {ipin.sym} -600 120 0 0 {name=p14 lab=s4_b}
C {ipin.sym} -600 160 0 0 {name=p15 lab=s5}
C {ipin.sym} -600 200 0 0 {name=p16 lab=s5_b}
C {ipin.sym} -600 240 0 0 {name=p17 lab=s6}
C {ipin.sym} -600 280 0 0 {name=p18 lab=s6_b}
C {ipin.sym} -600 320 0 0 {name=p19 lab=pd}
C {ipin.sym} -600 360 0 0 {name=p20 lab=pd_b}
C {ipin.sym} -600 400 0 0 {name=p21 lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ibias diode, 5 uA} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 340 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {5 uA into PMOS reference} 360 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=MB2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 660 30 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 620 0 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {PMOS reference diode} 680 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=MPD0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 980 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l15 lab=pd}
C {lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {power-down park} 1000 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 0 0 0 {name=MPD1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1300 30 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1260 0 0 0 {name=l19 lab=pd_b}
C {lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {power-down park} 1320 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MTNA l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=nsa}
C {lab_pin.sym} 1620 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l23 lab=swa}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {NMOS tail takes what the PMOS pair lets go} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=MTNB l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=nsb}
C {lab_pin.sym} 1940 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1900 0 0 0 {name=l27 lab=swb}
C {lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 0 0 0 {name=MKA l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=nsa}
C {lab_pin.sym} 2260 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2220 0 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
T {keeper 0.5 uA} 2280 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MKB l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=nsb}
C {lab_pin.sym} 20 330 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vss}
T {keeper 0.5 uA} 40 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 300 0 0 {name=MNA1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 270 0 0 {name=l37 lab=na}
C {lab_pin.sym} 340 330 0 0 {name=l38 lab=nsa}
C {lab_pin.sym} 300 300 0 0 {name=l39 lab=hold}
C {lab_pin.sym} 340 300 0 0 {name=l40 lab=vss}
T {NMOS pair half, weak inversion at 3.75 uA} 360 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 300 0 0 {name=MNA2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 270 0 0 {name=l41 lab=na}
C {lab_pin.sym} 660 330 0 0 {name=l42 lab=nsa}
C {lab_pin.sym} 620 300 0 0 {name=l43 lab=hold}
C {lab_pin.sym} 660 300 0 0 {name=l44 lab=vss}
T {common-centroid half} 680 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 300 0 0 {name=MNB1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 980 330 0 0 {name=l46 lab=nsb}
C {lab_pin.sym} 940 300 0 0 {name=l47 lab=inn}
C {lab_pin.sym} 980 300 0 0 {name=l48 lab=vss}
T {common-centroid half} 1000 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 300 0 0 {name=MNB2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 1300 330 0 0 {name=l50 lab=nsb}
C {lab_pin.sym} 1260 300 0 0 {name=l51 lab=inn}
C {lab_pin.sym} 1300 300 0 0 {name=l52 lab=vss}
T {common-centroid half} 1320 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RDN w=0.5u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l53 lab=nsa}
C {lab_pin.sym} 1600 330 0 0 {name=l54 lab=nsb}
T {light degeneration 1.6 kohm} 1640 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 300 0 0 {name=MTPA l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 270 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1940 330 0 0 {name=l56 lab=psa}
C {lab_pin.sym} 1900 300 0 0 {name=l57 lab=pbias}
C {lab_pin.sym} 1940 300 0 0 {name=l58 lab=vdd}
T {split tail 7.5 uA} 1960 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 300 0 0 {name=MTPB l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 270 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2260 330 0 0 {name=l60 lab=psb}
C {lab_pin.sym} 2220 300 0 0 {name=l61 lab=pbias}
C {lab_pin.sym} 2260 300 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPA1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l63 lab=psa}
C {lab_pin.sym} 20 630 0 0 {name=l64 lab=pa}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=hold}
C {lab_pin.sym} 20 600 0 0 {name=l66 lab=vdd}
T {PMOS pair half, weak inversion at 3.75 uA} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 600 0 0 {name=MPA2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 570 0 0 {name=l67 lab=psa}
C {lab_pin.sym} 340 630 0 0 {name=l68 lab=pa}
C {lab_pin.sym} 300 600 0 0 {name=l69 lab=hold}
C {lab_pin.sym} 340 600 0 0 {name=l70 lab=vdd}
T {common-centroid half} 360 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 600 0 0 {name=MPB1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 570 0 0 {name=l71 lab=psb}
C {lab_pin.sym} 660 630 0 0 {name=l72 lab=pb}
C {lab_pin.sym} 620 600 0 0 {name=l73 lab=inn}
C {lab_pin.sym} 660 600 0 0 {name=l74 lab=vdd}
T {common-centroid half} 680 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 600 0 0 {name=MPB2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l75 lab=psb}
C {lab_pin.sym} 980 630 0 0 {name=l76 lab=pb}
C {lab_pin.sym} 940 600 0 0 {name=l77 lab=inn}
C {lab_pin.sym} 980 600 0 0 {name=l78 lab=vdd}
T {common-centroid half} 1000 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1280 600 0 0 {name=RDP w=0.5u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 570 0 0 {name=l79 lab=psa}
C {lab_pin.sym} 1280 630 0 0 {name=l80 lab=psb}
T {light degeneration 1.6 kohm} 1320 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MVR1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1620 630 0 0 {name=l82 lab=vsw}
C {lab_pin.sym} 1580 600 0 0 {name=l83 lab=pq}
C {lab_pin.sym} 1620 600 0 0 {name=l84 lab=vdd}
T {1 uA} 1640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 600 0 0 {name=MVR2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 0 {name=l85 lab=vsw}
C {lab_pin.sym} 1940 630 0 0 {name=l86 lab=vm}
C {lab_pin.sym} 1900 600 0 0 {name=l87 lab=vsw}
C {lab_pin.sym} 1940 600 0 0 {name=l88 lab=vss}
T {two diodes put the crossover near 1.4 V} 1960 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 600 0 0 {name=MVR3 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 570 0 0 {name=l89 lab=vm}
C {lab_pin.sym} 2260 630 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l91 lab=vm}
C {lab_pin.sym} 2260 600 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MSWA l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l93 lab=psa}
C {lab_pin.sym} 20 930 0 0 {name=l94 lab=swa}
C {lab_pin.sym} -20 900 0 0 {name=l95 lab=vsw}
C {lab_pin.sym} 20 900 0 0 {name=l96 lab=vdd}
T {current switch} 40 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 900 0 0 {name=MSWB l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 870 0 0 {name=l97 lab=psb}
C {lab_pin.sym} 340 930 0 0 {name=l98 lab=swb}
C {lab_pin.sym} 300 900 0 0 {name=l99 lab=vsw}
C {lab_pin.sym} 340 900 0 0 {name=l100 lab=vdd}
T {current switch} 360 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 900 0 0 {name=MCA l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 870 0 0 {name=l101 lab=swa}
C {lab_pin.sym} 660 930 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=l103 lab=swa}
C {lab_pin.sym} 660 900 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 900 0 0 {name=MCB l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 870 0 0 {name=l105 lab=swb}
C {lab_pin.sym} 980 930 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 940 900 0 0 {name=l107 lab=swb}
C {lab_pin.sym} 980 900 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 900 0 0 {name=MPD10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l109 lab=vsw}
C {lab_pin.sym} 1300 930 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1260 900 0 0 {name=l111 lab=pd}
C {lab_pin.sym} 1300 900 0 0 {name=l112 lab=vss}
T {power-down park} 1320 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MDA l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1620 930 0 0 {name=l114 lab=na}
C {lab_pin.sym} 1580 900 0 0 {name=l115 lab=na}
C {lab_pin.sym} 1620 900 0 0 {name=l116 lab=vdd}
T {NMOS pair load, wide for headroom at high input} 1640 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 900 0 0 {name=MDB l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 870 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1940 930 0 0 {name=l118 lab=nb}
C {lab_pin.sym} 1900 900 0 0 {name=l119 lab=nb}
C {lab_pin.sym} 1940 900 0 0 {name=l120 lab=vdd}
T {NMOS pair load} 1960 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 900 0 0 {name=MXB l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 870 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2260 930 0 0 {name=l122 lab=x}
C {lab_pin.sym} 2220 900 0 0 {name=l123 lab=nb}
C {lab_pin.sym} 2260 900 0 0 {name=l124 lab=vdd}
T {sources Ib into x} 2280 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MRA l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l126 lab=nr}
C {lab_pin.sym} -20 1200 0 0 {name=l127 lab=na}
C {lab_pin.sym} 20 1200 0 0 {name=l128 lab=vdd}
T {Ia to NMOS mirror} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1200 0 0 {name=MDR l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1170 0 0 {name=l129 lab=nr}
C {lab_pin.sym} 340 1230 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 300 1200 0 0 {name=l131 lab=nr}
C {lab_pin.sym} 340 1200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1200 0 0 {name=MXR l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1170 0 0 {name=l133 lab=x}
C {lab_pin.sym} 660 1230 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l135 lab=nr}
C {lab_pin.sym} 660 1200 0 0 {name=l136 lab=vss}
T {sinks Ia from x} 680 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1200 0 0 {name=MDPA l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 0 {name=l137 lab=pa}
C {lab_pin.sym} 980 1230 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 940 1200 0 0 {name=l139 lab=pa}
C {lab_pin.sym} 980 1200 0 0 {name=l140 lab=vss}
T {PMOS pair load} 1000 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1200 0 0 {name=MDPB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l141 lab=pb}
C {lab_pin.sym} 1300 1230 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1260 1200 0 0 {name=l143 lab=pb}
C {lab_pin.sym} 1300 1200 0 0 {name=l144 lab=vss}
T {PMOS pair load} 1320 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MXPB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l145 lab=x}
C {lab_pin.sym} 1620 1230 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l147 lab=pb}
C {lab_pin.sym} 1620 1200 0 0 {name=l148 lab=vss}
T {sinks Jb from x} 1640 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1200 0 0 {name=MRPA l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 0 {name=l149 lab=pr}
C {lab_pin.sym} 1940 1230 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1900 1200 0 0 {name=l151 lab=pa}
C {lab_pin.sym} 1940 1200 0 0 {name=l152 lab=vss}
T {Ja to PMOS mirror} 1960 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1200 0 0 {name=MDPR l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1170 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 2260 1230 0 0 {name=l154 lab=pr}
C {lab_pin.sym} 2220 1200 0 0 {name=l155 lab=pr}
C {lab_pin.sym} 2260 1200 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MXPR l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 20 1530 0 0 {name=l158 lab=x}
C {lab_pin.sym} -20 1500 0 0 {name=l159 lab=pr}
C {lab_pin.sym} 20 1500 0 0 {name=l160 lab=vdd}
T {sources Ja into x} 40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1500 0 0 {name=MBQ1 l=2u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1470 0 0 {name=l161 lab=pq}
C {lab_pin.sym} 340 1530 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 300 1500 0 0 {name=l163 lab=ibias}
C {lab_pin.sym} 340 1500 0 0 {name=l164 lab=vss}
T {1 uA} 360 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1500 0 0 {name=MBQ2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1470 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 660 1530 0 0 {name=l166 lab=pq}
C {lab_pin.sym} 620 1500 0 0 {name=l167 lab=pq}
C {lab_pin.sym} 660 1500 0 0 {name=l168 lab=vdd}
T {wide, low Vdsat for MQ} 680 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1500 0 0 {name=MPD9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 980 1530 0 0 {name=l170 lab=pq}
C {lab_pin.sym} 940 1500 0 0 {name=l171 lab=pd_b}
C {lab_pin.sym} 980 1500 0 0 {name=l172 lab=vdd}
T {power-down park} 1000 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1500 0 0 {name=MQ l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1470 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1300 1530 0 0 {name=l174 lab=vbn}
C {lab_pin.sym} 1260 1500 0 0 {name=l175 lab=pq}
C {lab_pin.sym} 1300 1500 0 0 {name=l176 lab=vdd}
T {Iq 1 uA, little headroom above vbn} 1320 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=MBN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l177 lab=vbn}
C {lab_pin.sym} 1620 1530 0 0 {name=l178 lab=vy}
C {lab_pin.sym} 1580 1500 0 0 {name=l179 lab=vbn}
C {lab_pin.sym} 1620 1500 0 0 {name=l180 lab=vss}
T {replica of MSN} 1640 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 1500 0 0 {name=MBP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1470 0 0 {name=l181 lab=vy}
C {lab_pin.sym} 1940 1530 0 0 {name=l182 lab=vbp}
C {lab_pin.sym} 1900 1500 0 0 {name=l183 lab=vbp}
C {lab_pin.sym} 1940 1500 0 0 {name=l184 lab=vy}
T {replica of MSP} 1960 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1500 0 0 {name=MBD l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1470 0 0 {name=l185 lab=vbp}
C {lab_pin.sym} 2260 1530 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 2220 1500 0 0 {name=l187 lab=vbp}
C {lab_pin.sym} 2260 1500 0 0 {name=l188 lab=vss}
T {sets x near 1.4 V} 2280 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MSN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l189 lab=gp}
C {lab_pin.sym} 20 1830 0 0 {name=l190 lab=x}
C {lab_pin.sym} -20 1800 0 0 {name=l191 lab=vbn}
C {lab_pin.sym} 20 1800 0 0 {name=l192 lab=vss}
T {class-AB split, source side} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 1800 0 0 {name=MSP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1770 0 0 {name=l193 lab=x}
C {lab_pin.sym} 340 1830 0 0 {name=l194 lab=gn}
C {lab_pin.sym} 300 1800 0 0 {name=l195 lab=vbp}
C {lab_pin.sym} 340 1800 0 0 {name=l196 lab=x}
T {class-AB split, sink side} 360 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1800 0 0 {name=MPD2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1770 0 0 {name=l197 lab=vbn}
C {lab_pin.sym} 660 1830 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l199 lab=pd}
C {lab_pin.sym} 660 1800 0 0 {name=l200 lab=vss}
T {power-down park} 680 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1800 0 0 {name=MSN2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1770 0 0 {name=l201 lab=gbp}
C {lab_pin.sym} 980 1830 0 0 {name=l202 lab=x}
C {lab_pin.sym} 940 1800 0 0 {name=l203 lab=vbn}
C {lab_pin.sym} 980 1800 0 0 {name=l204 lab=vss}
T {half copy of MSN for the source booster} 1000 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 1800 0 0 {name=MSP2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1770 0 0 {name=l205 lab=x}
C {lab_pin.sym} 1300 1830 0 0 {name=l206 lab=gb}
C {lab_pin.sym} 1260 1800 0 0 {name=l207 lab=vbp}
C {lab_pin.sym} 1300 1800 0 0 {name=l208 lab=x}
T {half copy of MSP for the sink booster} 1320 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1800 0 0 {name=MTHN l=2u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l209 lab=gb}
C {lab_pin.sym} 1620 1830 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l211 lab=ibias}
C {lab_pin.sym} 1620 1800 0 0 {name=l212 lab=vss}
T {threshold 2 uA, booster off below it} 1640 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 1800 0 0 {name=MDBN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 1770 0 0 {name=l213 lab=gb}
C {lab_pin.sym} 1940 1830 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 1900 1800 0 0 {name=l215 lab=gb}
C {lab_pin.sym} 1940 1800 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1800 0 0 {name=MNB l=0.5u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1770 0 0 {name=l217 lab=ota}
C {lab_pin.sym} 2260 1830 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 2220 1800 0 0 {name=l219 lab=gb}
C {lab_pin.sym} 2260 1800 0 0 {name=l220 lab=vss}
T {sink booster, class AB above threshold} 2280 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MTHP l=2u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 20 2130 0 0 {name=l222 lab=gbp}
C {lab_pin.sym} -20 2100 0 0 {name=l223 lab=pbias}
C {lab_pin.sym} 20 2100 0 0 {name=l224 lab=vdd}
T {threshold 2 uA} 40 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2100 0 0 {name=MDBP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2070 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 340 2130 0 0 {name=l226 lab=gbp}
C {lab_pin.sym} 300 2100 0 0 {name=l227 lab=gbp}
C {lab_pin.sym} 340 2100 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2100 0 0 {name=MPB l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2070 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 660 2130 0 0 {name=l230 lab=ota}
C {lab_pin.sym} 620 2100 0 0 {name=l231 lab=gbp}
C {lab_pin.sym} 660 2100 0 0 {name=l232 lab=vdd}
T {source booster} 680 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2100 0 0 {name=MPD7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2070 0 0 {name=l233 lab=gb}
C {lab_pin.sym} 980 2130 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 940 2100 0 0 {name=l235 lab=pd}
C {lab_pin.sym} 980 2100 0 0 {name=l236 lab=vss}
T {power-down park} 1000 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 2100 0 0 {name=MPD8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2070 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1300 2130 0 0 {name=l238 lab=gbp}
C {lab_pin.sym} 1260 2100 0 0 {name=l239 lab=pd_b}
C {lab_pin.sym} 1300 2100 0 0 {name=l240 lab=vdd}
T {power-down park} 1320 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2100 0 0 {name=MDN l=1.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l241 lab=gn}
C {lab_pin.sym} 1620 2130 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 1580 2100 0 0 {name=l243 lab=gn}
C {lab_pin.sym} 1620 2100 0 0 {name=l244 lab=vss}
T {sink mirror input, 1:1} 1640 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2100 0 0 {name=MNO1 l=1.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2070 0 0 {name=l245 lab=on}
C {lab_pin.sym} 1940 2130 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1900 2100 0 0 {name=l247 lab=gn}
C {lab_pin.sym} 1940 2100 0 0 {name=l248 lab=vss}
T {sink unit} 1960 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 2100 0 0 {name=MNOC l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2070 0 0 {name=l249 lab=ota}
C {lab_pin.sym} 2260 2130 0 0 {name=l250 lab=on}
C {lab_pin.sym} 2220 2100 0 0 {name=l251 lab=vcn}
C {lab_pin.sym} 2260 2100 0 0 {name=l252 lab=vss}
T {cascode, narrow for low vg load} 2280 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MDP l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 20 2430 0 0 {name=l254 lab=gp}
C {lab_pin.sym} -20 2400 0 0 {name=l255 lab=gp}
C {lab_pin.sym} 20 2400 0 0 {name=l256 lab=vdd}
T {source mirror input, 1:1} 40 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 2400 0 0 {name=MPO1 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2370 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 340 2430 0 0 {name=l258 lab=op}
C {lab_pin.sym} 300 2400 0 0 {name=l259 lab=gp}
C {lab_pin.sym} 340 2400 0 0 {name=l260 lab=vdd}
T {source unit} 360 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2400 0 0 {name=MPOC l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2370 0 0 {name=l261 lab=op}
C {lab_pin.sym} 660 2430 0 0 {name=l262 lab=ota}
C {lab_pin.sym} 620 2400 0 0 {name=l263 lab=vcp}
C {lab_pin.sym} 660 2400 0 0 {name=l264 lab=vdd}
T {cascode, two fingers for low vg load} 680 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 2400 0 0 {name=MPD3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 0 {name=l265 lab=gn}
C {lab_pin.sym} 980 2430 0 0 {name=l266 lab=vss}
C {lab_pin.sym} 940 2400 0 0 {name=l267 lab=pd}
C {lab_pin.sym} 980 2400 0 0 {name=l268 lab=vss}
T {power-down park} 1000 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 2400 0 0 {name=MPD4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 1300 2430 0 0 {name=l270 lab=gp}
C {lab_pin.sym} 1260 2400 0 0 {name=l271 lab=pd_b}
C {lab_pin.sym} 1300 2400 0 0 {name=l272 lab=vdd}
T {power-down park} 1320 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2400 0 0 {name=MCQ l=2u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1620 2430 0 0 {name=l274 lab=vcn}
C {lab_pin.sym} 1580 2400 0 0 {name=l275 lab=pbias}
C {lab_pin.sym} 1620 2400 0 0 {name=l276 lab=vdd}
T {1 uA} 1640 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2400 0 0 {name=MCN l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2370 0 0 {name=l277 lab=vcn}
C {lab_pin.sym} 1940 2430 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 1900 2400 0 0 {name=l279 lab=vcn}
C {lab_pin.sym} 1940 2400 0 0 {name=l280 lab=vss}
T {sets MNO Vds near 0.2 V} 1960 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 2400 0 0 {name=MCQN l=2u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2370 0 0 {name=l281 lab=vcp}
C {lab_pin.sym} 2260 2430 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 2220 2400 0 0 {name=l283 lab=ibias}
C {lab_pin.sym} 2260 2400 0 0 {name=l284 lab=vss}
T {1 uA} 2280 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=MCP l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 20 2730 0 0 {name=l286 lab=vcp}
C {lab_pin.sym} -20 2700 0 0 {name=l287 lab=vcp}
C {lab_pin.sym} 20 2700 0 0 {name=l288 lab=vdd}
T {sets MPO |Vds| near 0.12 V} 40 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 2700 0 0 {name=MPD5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 2670 0 0 {name=l289 lab=vcn}
C {lab_pin.sym} 340 2730 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 300 2700 0 0 {name=l291 lab=pd}
C {lab_pin.sym} 340 2700 0 0 {name=l292 lab=vss}
T {power-down park} 360 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 2700 0 0 {name=MPD6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2670 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 660 2730 0 0 {name=l294 lab=vcp}
C {lab_pin.sym} 620 2700 0 0 {name=l295 lab=pd_b}
C {lab_pin.sym} 660 2700 0 0 {name=l296 lab=vdd}
T {power-down park} 680 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2700 0 0 {name=M2A l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2670 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 980 2730 0 0 {name=l298 lab=vg}
C {lab_pin.sym} 940 2700 0 0 {name=l299 lab=vg}
C {lab_pin.sym} 980 2700 0 0 {name=l300 lab=vdd}
T {M2 = two M1 units, doubles the vg pole at low current} 1000 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 2700 0 0 {name=M2B l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2670 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 1300 2730 0 0 {name=l302 lab=vg}
C {lab_pin.sym} 1260 2700 0 0 {name=l303 lab=vg}
C {lab_pin.sym} 1300 2700 0 0 {name=l304 lab=vdd}
T {M2 second unit} 1320 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2700 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l305 lab=vdd}
C {lab_pin.sym} 1620 2730 0 0 {name=l306 lab=hold}
C {lab_pin.sym} 1580 2700 0 0 {name=l307 lab=vg}
C {lab_pin.sym} 1620 2700 0 0 {name=l308 lab=vdd}
T {M1 unit, small for low gate coupling onto hold} 1640 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1920 2700 0 0 {name=CH model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 2670 0 0 {name=l309 lab=hold}
C {lab_pin.sym} 1920 2730 0 0 {name=l310 lab=vss}
T {hold capacitor 2 pF} 1960 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2240 2700 0 0 {name=CC model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 2670 0 0 {name=l311 lab=out}
C {lab_pin.sym} 2240 2730 0 0 {name=l312 lab=vss}
T {READ compensation} 2280 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MS1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l313 lab=inn}
C {lab_pin.sym} 20 3030 0 0 {name=l314 lab=in}
C {lab_pin.sym} -20 3000 0 0 {name=l315 lab=s1}
C {lab_pin.sym} 20 3000 0 0 {name=l316 lab=vss}
T {S1} 40 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 3000 0 0 {name=MS1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2970 0 0 {name=l317 lab=in}
C {lab_pin.sym} 340 3030 0 0 {name=l318 lab=inn}
C {lab_pin.sym} 300 3000 0 0 {name=l319 lab=s1_b}
C {lab_pin.sym} 340 3000 0 0 {name=l320 lab=vdd}
T {S1} 360 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 3000 0 0 {name=MS2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2970 0 0 {name=l321 lab=vg}
C {lab_pin.sym} 660 3030 0 0 {name=l322 lab=ota}
C {lab_pin.sym} 620 3000 0 0 {name=l323 lab=s2}
C {lab_pin.sym} 660 3000 0 0 {name=l324 lab=vss}
T {S2} 680 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 3000 0 0 {name=MS2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2970 0 0 {name=l325 lab=ota}
C {lab_pin.sym} 980 3030 0 0 {name=l326 lab=vg}
C {lab_pin.sym} 940 3000 0 0 {name=l327 lab=s2_b}
C {lab_pin.sym} 980 3000 0 0 {name=l328 lab=vdd}
T {S2} 1000 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 3000 0 0 {name=MS3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 2970 0 0 {name=l329 lab=inn}
C {lab_pin.sym} 1300 3030 0 0 {name=l330 lab=ota}
C {lab_pin.sym} 1260 3000 0 0 {name=l331 lab=s3}
C {lab_pin.sym} 1300 3000 0 0 {name=l332 lab=vss}
T {S3} 1320 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 3000 0 0 {name=MS3P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 0 {name=l333 lab=ota}
C {lab_pin.sym} 1620 3030 0 0 {name=l334 lab=inn}
C {lab_pin.sym} 1580 3000 0 0 {name=l335 lab=s3_b}
C {lab_pin.sym} 1620 3000 0 0 {name=l336 lab=vdd}
T {S3} 1640 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 3000 0 0 {name=MS4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2970 0 0 {name=l337 lab=out}
C {lab_pin.sym} 1940 3030 0 0 {name=l338 lab=ota}
C {lab_pin.sym} 1900 3000 0 0 {name=l339 lab=s4}
C {lab_pin.sym} 1940 3000 0 0 {name=l340 lab=vss}
T {S4 drives the ADC load} 1960 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 3000 0 0 {name=MS4P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2970 0 0 {name=l341 lab=ota}
C {lab_pin.sym} 2260 3030 0 0 {name=l342 lab=out}
C {lab_pin.sym} 2220 3000 0 0 {name=l343 lab=s4_b}
C {lab_pin.sym} 2260 3000 0 0 {name=l344 lab=vdd}
T {S4} 2280 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3300 0 0 {name=MS5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l345 lab=vdd}
C {lab_pin.sym} 20 3330 0 0 {name=l346 lab=vg}
C {lab_pin.sym} -20 3300 0 0 {name=l347 lab=s5_b}
C {lab_pin.sym} 20 3300 0 0 {name=l348 lab=vdd}
T {S5 turns M1 off} 40 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 3300 0 0 {name=MS6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 3270 0 0 {name=l349 lab=hold}
C {lab_pin.sym} 340 3330 0 0 {name=l350 lab=vbl}
C {lab_pin.sym} 300 3300 0 0 {name=l351 lab=s6}
C {lab_pin.sym} 340 3300 0 0 {name=l352 lab=vss}
T {S6 reset, long for low leakage} 360 3340 0 0 0.15 0.15 {}
T {Junction areas: as and ad are left at 0, so the kit subcircuit computes them from w and ng.} -600 4860 0 0 0.25 0.25 {}
T {M2 is two M1 units, so M1 carries half the OTA output current and the vg pole doubles at low current.} -600 4940 0 0 0.25 0.25 {}
T {s5 and s6_b are not used: S5 is a PMOS to vdd and S6 an NMOS to vbl.} -600 4980 0 0 0.25 0.25 {}
