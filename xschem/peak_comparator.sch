v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -340 -960 0 0 0.4 0.4 {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} 300 -480 0 0 {name=p3 lab=vg}
C {opin.sym} 2100 -560 0 0 {name=p4 lab=out}
C {ipin.sym} -260 -820 0 0 {name=p5 lab=pd}
C {ipin.sym} -260 -780 0 0 {name=p6 lab=pd_b}
C {ipin.sym} -100 60 0 0 {name=p7 lab=ibias}

T {M1 REPLICA ON VG} 300 -680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -480 0 0 {name=MR l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -540 0 0 {name=l25 lab=vdd}
N 520 -480 520 -510 {lab=vdd}
N 520 -510 520 -540 {lab=vdd}
T {replica of M1, small gate load on vg} 300 -530 0 0 0.15 0.15 {}
N 300 -480 480 -480 {lab=vg}
N 520 -450 520 -430 {lab=rd}
N 520 -430 520 -400 {lab=rd}
N 520 -400 520 -370 {lab=rd}
N 400 -430 520 -430 {lab=rd}
N 520 -400 600 -400 {lab=rd}
N 600 -400 600 -340 {lab=rd}
C {lab_pin.sym} 600 -400 0 1 {name=l26 lab=rd}

C {sg13g2_pr/sg13_hv_nmos.sym} 380 -400 0 0 {name=MPD2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -400 0 0 {name=l75 lab=pd}
C {lab_pin.sym} 400 -340 0 0 {name=l74 lab=vss}
N 400 -400 400 -370 {lab=vss}
N 400 -370 400 -340 {lab=vss}
T {power-down park} 340 -320 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 540 -340 0 1 {name=MD l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 0 {name=l30 lab=vss}
N 520 -340 520 -310 {lab=vss}
N 520 -310 520 -280 {lab=vss}
T {mirror diode, MM
copies it with gain} 470 -262 0 0 0.15 0.15 {}
N 560 -340 600 -340 {lab=rd}
N 600 -340 660 -340 {lab=rd}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -340 0 0 {name=MM l=0.5u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=l34 lab=vss}
N 700 -340 700 -310 {lab=vss}
N 700 -310 700 -280 {lab=vss}
T {x24, fast edges at c} 710 -300 0 0 0.15 0.15 {}
N 700 -430 700 -400 {lab=cm}
N 700 -400 700 -370 {lab=cm}
C {lab_pin.sym} 700 -400 0 0 {name=l33 lab=cm}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 -460 0 0 {name=MMC l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -460 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 700 -460 2 0 {name=l40 lab=vss}
T {cascode keeps the swing of c off rd} 710 -418 0 0 0.15 0.15 {}
N 700 -490 700 -560 {lab=c}
C {lab_pin.sym} 700 -560 0 0 {name=l37 lab=c}

T {50 nA REFERENCE AND HYSTERESIS} 600 -960 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -660 0 1 {name=MREF l=2u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -720 0 0 {name=l13 lab=vdd}
N 700 -660 700 -690 {lab=vdd}
N 700 -690 700 -720 {lab=vdd}
T {0.7 uA, 50 nA at the replica} 690 -618 0 1 0.15 0.15 {}
N 700 -630 700 -560 {lab=c}
N 740 -660 770 -660 {lab=pref}
N 770 -660 800 -660 {lab=pref}
N 770 -660 770 -700 {lab=pref}
C {lab_pin.sym} 770 -700 0 0 {name=l15 lab=pref}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -660 0 0 {name=MHYS l=2u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -660 2 0 {name=l20 lab=vdd}
T {extra 0.7 uA while out is low} 850 -618 0 0 0.15 0.15 {}
N 840 -630 840 -560 {lab=c}
N 700 -560 840 -560 {lab=c}
N 840 -690 840 -720 {lab=hy}
N 840 -720 840 -750 {lab=hy}
C {lab_pin.sym} 840 -720 0 0 {name=l17 lab=hy}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -780 0 1 {name=MHS l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -840 0 0 {name=l21 lab=vdd}
N 840 -780 840 -810 {lab=vdd}
N 840 -810 840 -840 {lab=vdd}
T {hysteresis switch} 910 -770 0 0 0.15 0.15 {}

T {OUTPUT STAGE} 1120 -820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -640 0 0 {name=MPD3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -640 0 0 {name=l79 lab=pd_b}
C {lab_pin.sym} 1020 -700 0 0 {name=l77 lab=vdd}
N 1020 -640 1020 -670 {lab=vdd}
N 1020 -670 1020 -700 {lab=vdd}
T {out low in
power-down} 1030 -598 0 0 0.15 0.15 {}
N 1020 -610 1020 -560 {lab=c}
N 840 -560 1020 -560 {lab=c}
N 1020 -560 1120 -560 {lab=c}

C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -640 0 0 {name=MI1P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -700 0 0 {name=l41 lab=vdd}
N 1200 -640 1200 -670 {lab=vdd}
N 1200 -670 1200 -700 {lab=vdd}
T {small, low crowbar near threshold} 1210 -598 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -480 0 0 {name=MI1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -420 0 0 {name=l46 lab=vss}
N 1200 -480 1200 -450 {lab=vss}
N 1200 -450 1200 -420 {lab=vss}
T {small, as MI1P} 1210 -438 0 0 0.15 0.15 {}
N 1120 -640 1120 -560 {lab=c}
N 1120 -560 1120 -480 {lab=c}
N 1120 -640 1160 -640 {lab=c}
N 1120 -480 1160 -480 {lab=c}
N 1200 -610 1200 -560 {lab=o1}
N 1200 -560 1200 -510 {lab=o1}
N 1200 -560 1320 -560 {lab=o1}
N 1320 -560 1420 -560 {lab=o1}
C {lab_pin.sym} 1320 -560 0 1 {name=l45 lab=o1}

C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -640 0 0 {name=MI2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -700 0 0 {name=l49 lab=vdd}
N 1500 -640 1500 -670 {lab=vdd}
N 1500 -670 1500 -700 {lab=vdd}
T {P twice N, threshold
near mid-supply} 1510 -598 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -480 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -420 0 0 {name=l54 lab=vss}
N 1500 -480 1500 -450 {lab=vss}
N 1500 -450 1500 -420 {lab=vss}
T {half of MI2P} 1510 -438 0 0 0.15 0.15 {}
N 1420 -640 1420 -560 {lab=o1}
N 1420 -560 1420 -480 {lab=o1}
N 1420 -640 1460 -640 {lab=o1}
N 1420 -480 1460 -480 {lab=o1}
N 1500 -610 1500 -560 {lab=o2}
N 1500 -560 1500 -510 {lab=o2}
N 1500 -560 1620 -560 {lab=o2}
N 1620 -560 1720 -560 {lab=o2}
C {lab_pin.sym} 1620 -560 0 1 {name=l53 lab=o2}

C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -640 0 0 {name=MI3P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -700 0 0 {name=l57 lab=vdd}
N 1800 -640 1800 -670 {lab=vdd}
N 1800 -670 1800 -700 {lab=vdd}
T {drives the level shifter} 1810 -598 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -480 0 0 {name=MI3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -420 0 0 {name=l62 lab=vss}
N 1800 -480 1800 -450 {lab=vss}
N 1800 -450 1800 -420 {lab=vss}
T {drives the level shifter,
P twice N} 1810 -438 0 0 0.15 0.15 {}
N 1720 -640 1720 -560 {lab=o2}
N 1720 -560 1720 -480 {lab=o2}
N 1720 -640 1760 -640 {lab=o2}
N 1720 -480 1760 -480 {lab=o2}
N 1800 -610 1800 -560 {lab=out}
N 1800 -560 1800 -510 {lab=out}
N 1800 -560 1940 -560 {lab=out}
N 1940 -560 2100 -560 {lab=out}
N 1940 -560 1940 -880 {lab=out}
N 1940 -880 900 -880 {lab=out}
N 900 -880 900 -780 {lab=out}
N 900 -780 880 -780 {lab=out}

T {BIAS} -100 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MPD0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l67 lab=pd}
C {lab_pin.sym} 20 200 0 0 {name=l66 lab=vss}
N 20 140 20 170 {lab=vss}
N 20 170 20 200 {lab=vss}
T {power-down park} -40 220 0 0 0.15 0.15 {}
N -100 60 20 60 {lab=ibias}
N 20 60 220 60 {lab=ibias}
N 20 60 20 110 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 140 0 1 {name=MB0 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 200 0 0 {name=l2 lab=vss}
N 220 140 220 170 {lab=vss}
N 220 170 220 200 {lab=vss}
T {ibias diode, 1 uA} 180 220 0 0 0.15 0.15 {}
N 220 60 220 110 {lab=ibias}
N 220 60 290 60 {lab=ibias}
N 290 60 290 140 {lab=ibias}
N 260 140 290 140 {lab=ibias}
N 290 140 320 140 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 140 0 0 {name=MB1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 200 0 0 {name=l6 lab=vss}
N 360 140 360 170 {lab=vss}
N 360 170 360 200 {lab=vss}
T {1 uA} 370 182 0 0 0.15 0.15 {}
N 360 110 360 40 {lab=pref}
N 360 40 360 -20 {lab=pref}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -50 0 1 {name=MB2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -110 0 0 {name=l9 lab=vdd}
N 360 -50 360 -80 {lab=vdd}
N 360 -80 360 -110 {lab=vdd}
T {PMOS reference diode} 440 20 0 0 0.15 0.15 {}
N 360 40 430 40 {lab=pref}
N 430 40 430 -50 {lab=pref}
N 430 -50 400 -50 {lab=pref}
N 430 40 580 40 {lab=pref}
N 580 40 580 -20 {lab=pref}
C {lab_pin.sym} 580 40 0 1 {name=l10 lab=pref}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -50 0 0 {name=MPD1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -50 0 0 {name=l71 lab=pd_b}
C {lab_pin.sym} 580 -110 0 0 {name=l69 lab=vdd}
N 580 -50 580 -80 {lab=vdd}
N 580 -80 580 -110 {lab=vdd}
T {power-down park} 590 0 0 0 0.15 0.15 {}

T {ESTIMATED WIRE LOADS} 800 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 840 60 0 0 {name=CW_c model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 30 0 0 {name=l81 lab=c}
C {lab_pin.sym} 840 90 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 60 0 0 {name=CW_cm model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l83 lab=cm}
C {lab_pin.sym} 1000 90 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 60 0 0 {name=CW_hy model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1160 30 0 0 {name=l85 lab=hy}
C {lab_pin.sym} 1160 90 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 60 0 0 {name=CW_o1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l87 lab=o1}
C {lab_pin.sym} 1320 90 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1480 60 0 0 {name=CW_o2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l89 lab=o2}
C {lab_pin.sym} 1480 90 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 60 0 0 {name=CW_pref model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1640 30 0 0 {name=l91 lab=pref}
C {lab_pin.sym} 1640 90 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 60 0 0 {name=CW_rd model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 30 0 0 {name=l93 lab=rd}
C {lab_pin.sym} 1800 90 0 0 {name=l94 lab=vss}

T {Junction areas: as and ad are left at 0, so the kit subcircuit computes them from w and ng.} 0 320 0 0 0.25 0.25 {}
T {Wire loads: 5 fF cparasitic on every internal net. Port nets get theirs in the channel.} 0 360 0 0 0.25 0.25 {}
T {out falls when the replica of M1 carries less than 50 nA and rises above about 110 nA.} 0 400 0 0 0.25 0.25 {}
