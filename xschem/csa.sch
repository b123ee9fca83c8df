v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -760 0 0 0.4 0.4 {}
C {iopin.sym} -400 -700 0 0 {lab=vdd}
C {iopin.sym} -400 -660 0 0 {lab=vss}
C {iopin.sym} 0 0 0 1 {lab=in}
C {opin.sym} 2300 220 0 0 {lab=out}
C {ipin.sym} -400 -620 0 0 {lab=rst}
C {ipin.sym} -400 -580 0 0 {lab=rst_b}
C {ipin.sym} -400 -540 0 0 {lab=pd}
C {ipin.sym} -400 -500 0 0 {lab=pd_b}
C {ipin.sym} -300 1000 0 0 {lab=ibias}
T {CSA: folded cascode, PMOS input, Cf = 2 x 100 fF cap_cmim, PMOS feedback resistor} -440 -1060 0 0 0.4 0.4 {}
T {Junction areas: as/ad left at 0, so the kit subcircuits compute them from w and ng} -440 -1010 0 0 0.3 0.3 {}
T {Every internal net carries a 5 fF cparasitic wire load} -440 -975 0 0 0.3 0.3 {}

T {FEEDBACK: CF, RESET SWITCH, RF STACK AND ITS PRESETS} 200 -900 0 0 0.4 0.4 {}
T {Reset also ties every Rf stack node to in. The stack is a GOhm RC line that would} 200 -850 0 0 0.3 0.3 {}
T {otherwise need tens of us to settle after power-down and bend the shaper baseline.} 200 -820 0 0 0.3 0.3 {}
T {Rf: 12 x 0.15u/100u, 0.57-0.74 GOhm, carries 100 pA unsaturated} 300 -720 0 0 0.2 0.2 {}

N 0 0 200 0 {lab=in}
N 200 0 380 0 {lab=in}
N 200 0 200 -340 {lab=in}
N 200 -340 200 -540 {lab=in}
N 200 -540 270 -540 {lab=in}

N 240 -640 300 -640 {lab=vrf}
N 300 -640 460 -640 {lab=vrf}
N 460 -640 620 -640 {lab=vrf}
N 620 -640 780 -640 {lab=vrf}
N 780 -640 940 -640 {lab=vrf}
N 940 -640 1100 -640 {lab=vrf}
N 1100 -640 1260 -640 {lab=vrf}
N 1260 -640 1420 -640 {lab=vrf}
N 1420 -640 1580 -640 {lab=vrf}
N 1580 -640 1740 -640 {lab=vrf}
N 1740 -640 1900 -640 {lab=vrf}
N 1900 -640 2060 -640 {lab=vrf}
C {lab_pin.sym} 240 -640 0 0 {lab=vrf}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -560 1 0 {name=M6 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 300 -580 300 -640 {lab=vrf}
C {lab_pin.sym} 300 -540 1 0 {lab=vdd}
N 330 -540 380 -540 {lab=rf1}
N 380 -540 430 -540 {lab=rf1}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -560 1 0 {name=M7 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 460 -580 460 -640 {lab=vrf}
C {lab_pin.sym} 460 -540 1 0 {lab=vdd}
N 490 -540 540 -540 {lab=rf2}
N 540 -540 590 -540 {lab=rf2}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -560 1 0 {name=M8 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 -580 620 -640 {lab=vrf}
C {lab_pin.sym} 620 -540 1 0 {lab=vdd}
N 650 -540 700 -540 {lab=rf3}
N 700 -540 750 -540 {lab=rf3}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -560 1 0 {name=M9 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 780 -580 780 -640 {lab=vrf}
C {lab_pin.sym} 780 -540 1 0 {lab=vdd}
N 810 -540 860 -540 {lab=rf4}
N 860 -540 910 -540 {lab=rf4}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -560 1 0 {name=M10 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 -580 940 -640 {lab=vrf}
C {lab_pin.sym} 940 -540 1 0 {lab=vdd}
N 970 -540 1020 -540 {lab=rf5}
N 1020 -540 1070 -540 {lab=rf5}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -560 1 0 {name=M11 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1100 -580 1100 -640 {lab=vrf}
C {lab_pin.sym} 1100 -540 1 0 {lab=vdd}
N 1130 -540 1180 -540 {lab=rf6}
N 1180 -540 1230 -540 {lab=rf6}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -560 1 0 {name=M12 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1260 -580 1260 -640 {lab=vrf}
C {lab_pin.sym} 1260 -540 1 0 {lab=vdd}
N 1290 -540 1340 -540 {lab=rf7}
N 1340 -540 1390 -540 {lab=rf7}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -560 1 0 {name=M13 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 -580 1420 -640 {lab=vrf}
C {lab_pin.sym} 1420 -540 1 0 {lab=vdd}
N 1450 -540 1500 -540 {lab=rf8}
N 1500 -540 1550 -540 {lab=rf8}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -560 1 0 {name=M14 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1580 -580 1580 -640 {lab=vrf}
C {lab_pin.sym} 1580 -540 1 0 {lab=vdd}
N 1610 -540 1660 -540 {lab=rf9}
N 1660 -540 1710 -540 {lab=rf9}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -560 1 0 {name=M15 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1740 -580 1740 -640 {lab=vrf}
C {lab_pin.sym} 1740 -540 1 0 {lab=vdd}
N 1770 -540 1820 -540 {lab=rf10}
N 1820 -540 1870 -540 {lab=rf10}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -560 1 0 {name=M16 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1900 -580 1900 -640 {lab=vrf}
C {lab_pin.sym} 1900 -540 1 0 {lab=vdd}
N 1930 -540 1980 -540 {lab=rf11}
N 1980 -540 2030 -540 {lab=rf11}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -560 1 0 {name=M17 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2060 -580 2060 -640 {lab=vrf}
C {lab_pin.sym} 2060 -540 1 0 {lab=vdd}
N 2090 -540 2200 -540 {lab=out}

C {sg13g2_pr/sg13_hv_pmos.sym} 360 -400 2 1 {name=M19 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 -540 380 -480 {lab=rf1}
N 380 -480 380 -430 {lab=rf1}
C {lab_pin.sym} 380 -480 0 1 {lab=rf1}
C {lab_pin.sym} 340 -400 0 0 {lab=rst_b}
C {lab_pin.sym} 380 -400 0 1 {lab=vdd}
N 380 -370 380 -340 {lab=in}
T {stack preset} 290 -450 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -400 2 1 {name=M20 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 540 -540 540 -480 {lab=rf2}
N 540 -480 540 -430 {lab=rf2}
C {lab_pin.sym} 540 -480 0 1 {lab=rf2}
C {lab_pin.sym} 500 -400 0 0 {lab=rst_b}
C {lab_pin.sym} 540 -400 0 1 {lab=vdd}
N 540 -370 540 -340 {lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -400 2 1 {name=M21 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 700 -540 700 -480 {lab=rf3}
N 700 -480 700 -430 {lab=rf3}
C {lab_pin.sym} 700 -480 0 1 {lab=rf3}
C {lab_pin.sym} 660 -400 0 0 {lab=rst_b}
C {lab_pin.sym} 700 -400 0 1 {lab=vdd}
N 700 -370 700 -340 {lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -400 2 1 {name=M22 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 860 -540 860 -480 {lab=rf4}
N 860 -480 860 -430 {lab=rf4}
C {lab_pin.sym} 860 -480 0 1 {lab=rf4}
C {lab_pin.sym} 820 -400 0 0 {lab=rst_b}
C {lab_pin.sym} 860 -400 0 1 {lab=vdd}
N 860 -370 860 -340 {lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 2 1 {name=M23 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 -540 1020 -480 {lab=rf5}
N 1020 -480 1020 -430 {lab=rf5}
C {lab_pin.sym} 1020 -480 0 1 {lab=rf5}
C {lab_pin.sym} 980 -400 0 0 {lab=rst_b}
C {lab_pin.sym} 1020 -400 0 1 {lab=vdd}
N 1020 -370 1020 -340 {lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -400 2 1 {name=M24 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1180 -540 1180 -480 {lab=rf6}
N 1180 -480 1180 -430 {lab=rf6}
C {lab_pin.sym} 1180 -480 0 1 {lab=rf6}
C {lab_pin.sym} 1140 -400 0 0 {lab=rst_b}
C {lab_pin.sym} 1180 -400 0 1 {lab=vdd}
N 1180 -370 1180 -340 {lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -400 2 1 {name=M25 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1340 -540 1340 -480 {lab=rf7}
N 1340 -480 1340 -430 {lab=rf7}
C {lab_pin.sym} 1340 -480 0 1 {lab=rf7}
C {lab_pin.sym} 1300 -400 0 0 {lab=rst_b}
C {lab_pin.sym} 1340 -400 0 1 {lab=vdd}
N 1340 -370 1340 -340 {lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -400 2 1 {name=M26 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1500 -540 1500 -480 {lab=rf8}
N 1500 -480 1500 -430 {lab=rf8}
C {lab_pin.sym} 1500 -480 0 1 {lab=rf8}
C {lab_pin.sym} 1460 -400 0 0 {lab=rst_b}
C {lab_pin.sym} 1500 -400 0 1 {lab=vdd}
N 1500 -370 1500 -340 {lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -400 2 1 {name=M27 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1660 -540 1660 -480 {lab=rf9}
N 1660 -480 1660 -430 {lab=rf9}
C {lab_pin.sym} 1660 -480 0 1 {lab=rf9}
C {lab_pin.sym} 1620 -400 0 0 {lab=rst_b}
C {lab_pin.sym} 1660 -400 0 1 {lab=vdd}
N 1660 -370 1660 -340 {lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 2 1 {name=M28 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1820 -540 1820 -480 {lab=rf10}
N 1820 -480 1820 -430 {lab=rf10}
C {lab_pin.sym} 1820 -480 0 1 {lab=rf10}
C {lab_pin.sym} 1780 -400 0 0 {lab=rst_b}
C {lab_pin.sym} 1820 -400 0 1 {lab=vdd}
N 1820 -370 1820 -340 {lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -400 2 1 {name=M29 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1980 -540 1980 -480 {lab=rf11}
N 1980 -480 1980 -430 {lab=rf11}
C {lab_pin.sym} 1980 -480 0 1 {lab=rf11}
C {lab_pin.sym} 1940 -400 0 0 {lab=rst_b}
C {lab_pin.sym} 1980 -400 0 1 {lab=vdd}
N 1980 -370 1980 -340 {lab=in}

N 200 -340 320 -340 {lab=in}
N 320 -340 380 -340 {lab=in}
N 380 -340 500 -340 {lab=in}
N 500 -340 540 -340 {lab=in}
N 540 -340 700 -340 {lab=in}
N 700 -340 860 -340 {lab=in}
N 860 -340 1000 -340 {lab=in}
N 1000 -340 1020 -340 {lab=in}
N 1020 -340 1180 -340 {lab=in}
N 1180 -340 1340 -340 {lab=in}
N 1340 -340 1500 -340 {lab=in}
N 1500 -340 1540 -340 {lab=in}
N 1540 -340 1660 -340 {lab=in}
N 1660 -340 1820 -340 {lab=in}
N 1820 -340 1980 -340 {lab=in}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -270 0 0 {name=M18 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 -300 320 -340 {lab=in}
N 320 -240 320 -200 {lab=out}
C {lab_pin.sym} 280 -270 0 0 {lab=rst_b}
C {lab_pin.sym} 320 -270 0 1 {lab=vdd}
T {reset switch, small:
little charge on in} 280 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 480 -270 2 1 {name=M30 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 500 -300 500 -340 {lab=in}
N 500 -240 500 -200 {lab=out}
C {lab_pin.sym} 460 -270 0 0 {lab=rst}
C {lab_pin.sym} 500 -270 0 1 {lab=vss}
T {reset, NMOS half} 480 -170 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1000 -270 0 0 {name=C1 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
N 1000 -300 1000 -340 {lab=in}
N 1000 -240 1000 -200 {lab=out}
T {Cf unit 100 fF,
same unit as Cinj} 980 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1540 -270 0 0 {name=C2 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
N 1540 -300 1540 -340 {lab=in}
N 1540 -240 1540 -200 {lab=out}

N 320 -200 500 -200 {lab=out}
N 500 -200 1000 -200 {lab=out}
N 1000 -200 1540 -200 {lab=out}
N 1540 -200 2200 -200 {lab=out}
N 2200 -540 2200 -200 {lab=out}
N 2200 -200 2200 220 {lab=out}

T {FOLDED CASCODE} 1130 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M1 l=0.4u w=1500u ng=150 m=1 model=sg13_hv_pmos spiceprefix=X}
N 420 0 420 -30 {lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {lab=vdd}
T {input 1500u/0.4u at 180 uA: gm 3.4 mS
for the charge loss into R1,
W*L = 600 um2 for 1/f} 530 -30 0 0 0.2 0.2 {}
N 420 30 420 80 {lab=d1}
N 420 80 420 130 {lab=d1}
C {lab_pin.sym} 420 80 0 1 {lab=d1}

C {sg13g2_pr/sg13_hv_pmos.sym} 400 160 0 0 {name=M74 l=0.4u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 160 0 0 {lab=vci}
C {lab_pin.sym} 420 160 0 1 {lab=vdd}
T {input cascode, weak inversion: M1's drain
follows vdd, so its 0.3 pF gate-drain overlap
moves no charge when vdd or vss steps;
leaves about 0.4 V on M1} 530 110 0 0 0.2 0.2 {}
N 420 190 420 340 {lab=fold}
N 420 340 420 410 {lab=fold}
N 420 340 1020 340 {lab=fold}

C {sg13g2_pr/sg13_hv_nmos.sym} 400 440 0 0 {name=M3 l=6u w=78u ng=39 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 440 0 0 {lab=vbnf}
N 420 440 420 470 {lab=vss}
N 420 470 420 500 {lab=vss}
C {lab_pin.sym} 420 500 0 0 {lab=vss}
T {sink 39 x ref, high Vov:
low gm, low noise} 530 430 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M4 l=1u w=33.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {lab=vbp}
N 1020 0 1020 -30 {lab=vdd}
C {lab_pin.sym} 1020 -30 0 1 {lab=vdd}
T {output branch 12 uA, low Vdsat} 1130 -10 0 0 0.2 0.2 {}
N 1020 30 1020 80 {lab=pc}
N 1020 80 1020 130 {lab=pc}
C {lab_pin.sym} 1020 80 0 1 {lab=pc}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 160 0 0 {name=M5 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 160 0 0 {lab=vcp}
C {lab_pin.sym} 1020 160 0 1 {lab=vdd}
T {PMOS cascode, weak inversion:
keeps R1 the dominant load} 1130 140 0 0 0.2 0.2 {}
N 1020 190 1020 220 {lab=out}
N 1020 220 1020 250 {lab=out}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 280 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 280 0 0 {lab=vcn}
C {lab_pin.sym} 1020 280 0 1 {lab=vss}
T {cascode, weak inversion:
low Vdsat, fast folding node} 1130 270 0 0 0.2 0.2 {}
N 1020 310 1020 340 {lab=fold}
C {lab_pin.sym} 1020 340 0 1 {lab=fold}

N 1020 220 1720 220 {lab=out}
N 1720 220 2200 220 {lab=out}
N 2200 220 2300 220 {lab=out}

C {sg13g2_pr/sg13_hv_pmos.sym} 1700 160 0 0 {name=M70 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 160 0 0 {lab=pd_b}
N 1720 160 1720 130 {lab=vdd}
C {lab_pin.sym} 1720 130 0 1 {lab=vdd}
N 1720 190 1720 220 {lab=out}
T {power-down clamp} 1810 150 0 0 0.2 0.2 {}

T {BIAS LEGS AND POWER-DOWN CLAMPS} -300 620 0 0 0.4 0.4 {}
N -300 1000 -200 1000 {lab=ibias}
N -200 1000 -60 1000 {lab=ibias}
N -60 1000 20 1000 {lab=ibias}
N -60 1000 -60 1180 {lab=ibias}

C {sg13g2_pr/sg13_hv_nmos.sym} -220 1100 0 0 {name=M67 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -200 1000 -200 1070 {lab=ibias}
C {lab_pin.sym} -240 1100 0 0 {lab=pd}
N -200 1100 -200 1130 {lab=vss}
C {lab_pin.sym} -200 1130 0 0 {lab=vss}
T {power-down clamps} -260 1200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=M31 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 1000 20 1070 {lab=ibias}
N -20 1100 -20 1180 {lab=ibias}
N 20 1100 20 1130 {lab=vss}
C {lab_pin.sym} 20 1130 0 0 {lab=vss}
T {ibias diode, 5 uA} 0 1200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 100 800 0 0 {name=M69 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 800 0 0 {lab=pd_b}
N 120 800 120 770 {lab=vdd}
C {lab_pin.sym} 120 770 0 1 {lab=vdd}
N 120 830 120 900 {lab=vbp}
N 120 900 240 900 {lab=vbp}
T {power-down clamp} 60 720 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=M33 l=1u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 320 800 320 770 {lab=vdd}
C {lab_pin.sym} 320 770 0 1 {lab=vdd}
N 280 800 240 800 {lab=vbp}
N 240 800 240 900 {lab=vbp}
N 240 900 320 900 {lab=vbp}
N 320 830 320 900 {lab=vbp}
N 320 900 320 1070 {lab=vbp}
N 320 900 440 900 {lab=vbp}
N 440 900 440 800 {lab=vbp}
N 440 800 580 800 {lab=vbp}
C {lab_pin.sym} 440 900 0 1 {lab=vbp}
T {PMOS reference diode} 280 700 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 1100 0 0 {name=M32 l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 280 1100 280 1180 {lab=ibias}
N 320 1100 320 1130 {lab=vss}
C {lab_pin.sym} 320 1130 0 0 {lab=vss}
T {2.5 uA leg} 300 1200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=M34 l=1u w=5.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 620 800 620 770 {lab=vdd}
C {lab_pin.sym} 620 770 0 1 {lab=vdd}
T {2 uA into cascode diode} 580 700 0 0 0.2 0.2 {}
N 620 830 620 900 {lab=vcn}
N 620 900 620 930 {lab=vcn}
N 580 900 620 900 {lab=vcn}
N 620 900 800 900 {lab=vcn}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 960 0 0 {name=M35 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 960 580 900 {lab=vcn}
C {lab_pin.sym} 620 960 0 1 {lab=vss}
N 620 990 620 1030 {lab=vcm}
N 620 1030 620 1070 {lab=vcm}
N 580 1030 620 1030 {lab=vcm}
C {lab_pin.sym} 620 1030 0 1 {lab=vcm}
T {two stacked diodes:
low-impedance, quiet vcn} 700 1040 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=M36 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 580 1100 580 1030 {lab=vcm}
N 620 1100 620 1130 {lab=vss}
C {lab_pin.sym} 620 1130 0 0 {lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 780 960 0 0 {name=M68 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 800 930 800 900 {lab=vcn}
C {lab_pin.sym} 800 900 0 1 {lab=vcn}
C {lab_pin.sym} 760 960 0 0 {lab=pd}
N 800 960 800 990 {lab=vss}
C {lab_pin.sym} 800 990 0 1 {lab=vss}
T {power-down clamp} 840 850 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=M38 l=3u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 800 1020 770 {lab=vdd}
C {lab_pin.sym} 1020 770 0 1 {lab=vdd}
N 980 800 940 800 {lab=vcp}
N 940 800 940 900 {lab=vcp}
N 940 900 1020 900 {lab=vcp}
N 1020 830 1020 900 {lab=vcp}
N 1020 900 1020 1070 {lab=vcp}
N 1020 900 1180 900 {lab=vcp}
T {cascode bias: leaves 0.2 V
on the load source} 960 680 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1100 0 0 {name=M37 l=6u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 1100 980 1180 {lab=ibias}
N 1020 1100 1020 1130 {lab=vss}
C {lab_pin.sym} 1020 1130 0 0 {lab=vss}
T {1 uA leg} 1000 1200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1160 800 0 0 {name=M73 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 800 0 0 {lab=pd_b}
N 1180 800 1180 770 {lab=vdd}
C {lab_pin.sym} 1180 770 0 1 {lab=vdd}
N 1180 830 1180 900 {lab=vcp}
C {lab_pin.sym} 1180 900 0 1 {lab=vcp}
T {power-down clamp} 1210 850 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=M76 l=3u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1420 800 1420 770 {lab=vdd}
C {lab_pin.sym} 1420 770 0 1 {lab=vdd}
N 1380 800 1340 800 {lab=vci}
N 1340 800 1340 900 {lab=vci}
N 1340 900 1420 900 {lab=vci}
N 1420 830 1420 900 {lab=vci}
N 1420 900 1420 1070 {lab=vci}
N 1420 900 1580 900 {lab=vci}
T {input cascode bias, its own leg:
settles with the bias, ahead of
the CSA reset's release} 1360 660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1100 0 0 {name=M75 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1380 1100 1380 1180 {lab=ibias}
N 1420 1100 1420 1130 {lab=vss}
C {lab_pin.sym} 1420 1130 0 0 {lab=vss}
T {5 uA leg} 1400 1200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1560 800 0 0 {name=M77 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 800 0 0 {lab=pd_b}
N 1580 800 1580 770 {lab=vdd}
C {lab_pin.sym} 1580 770 0 1 {lab=vdd}
N 1580 830 1580 900 {lab=vci}
C {lab_pin.sym} 1580 900 0 1 {lab=vci}
T {power-down clamp} 1610 850 0 0 0.2 0.2 {}

N -60 1180 -20 1180 {lab=ibias}
N -20 1180 280 1180 {lab=ibias}
N 280 1180 980 1180 {lab=ibias}
N 980 1180 1380 1180 {lab=ibias}

T {SINK GATE FILTER} 1900 540 0 0 0.4 0.4 {}
T {The sink mirrors the ibias diode 26 times, so its gate is filtered below the shaper band.} 1900 590 0 0 0.3 0.3 {}
T {rst bypasses the filter, which is then settled before the reset opens.} 1900 620 0 0 0.3 0.3 {}
N 2120 700 2400 700 {lab=ibias}
N 2120 700 2120 730 {lab=ibias}
C {lab_pin.sym} 2120 700 0 0 {lab=ibias}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 760 0 0 {name=M39 l=200u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 760 0 0 {lab=vss}
C {lab_pin.sym} 2120 760 0 1 {lab=ibias}
T {filter resistor, own well at ibias,
gate on vss: a gate on pd kicked
ibias below vss at wake} 2040 730 0 1 0.2 0.2 {}
N 2120 790 2120 840 {lab=flt1}
N 2120 840 2120 890 {lab=flt1}
N 2120 840 2300 840 {lab=flt1}
N 2300 840 2300 870 {lab=flt1}
C {lab_pin.sym} 2300 840 0 1 {lab=flt1}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 920 0 0 {name=M40 l=200u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 920 0 0 {lab=vss}
C {lab_pin.sym} 2120 920 0 1 {lab=ibias}
N 2120 950 2120 1000 {lab=flt2}
N 2120 1000 2120 1050 {lab=flt2}
N 2120 1000 2300 1000 {lab=flt2}
N 2300 1000 2300 1030 {lab=flt2}
C {lab_pin.sym} 2300 1000 0 1 {lab=flt2}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1080 0 0 {name=M41 l=200u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1080 0 0 {lab=vss}
C {lab_pin.sym} 2120 1080 0 1 {lab=ibias}
N 2120 1110 2120 1160 {lab=flt3}
N 2120 1160 2120 1210 {lab=flt3}
N 2120 1160 2300 1160 {lab=flt3}
N 2300 1160 2300 1190 {lab=flt3}
C {lab_pin.sym} 2300 1160 0 1 {lab=flt3}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1240 0 0 {name=M42 l=200u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1240 0 0 {lab=vss}
C {lab_pin.sym} 2120 1240 0 1 {lab=ibias}
N 2120 1270 2120 1320 {lab=flt4}
N 2120 1320 2120 1370 {lab=flt4}
N 2120 1320 2300 1320 {lab=flt4}
N 2300 1320 2300 1350 {lab=flt4}
C {lab_pin.sym} 2300 1320 0 1 {lab=flt4}

C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1400 0 0 {name=M43 l=200u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1400 0 0 {lab=vss}
C {lab_pin.sym} 2120 1400 0 1 {lab=ibias}
N 2120 1430 2120 1480 {lab=vbnf}
N 2120 1480 2300 1480 {lab=vbnf}
N 2300 1480 2300 1510 {lab=vbnf}
N 2120 1480 2000 1480 {lab=vbnf}
N 2000 1480 2000 1510 {lab=vbnf}
C {lab_pin.sym} 2000 1480 0 0 {lab=vbnf}

C {sg13g2_pr/cap_cmim.sym} 2000 1540 0 0 {name=C3 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
N 2000 1570 2000 1600 {lab=vss}
C {lab_pin.sym} 2000 1600 0 0 {lab=vss}
T {5 pF} 2030 1590 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2280 900 0 0 {name=M44 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 900 0 0 {lab=rst}
C {lab_pin.sym} 2300 900 0 1 {lab=vss}
N 2300 930 2400 930 {lab=ibias}
T {reset presets every
filter node to ibias} 2420 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 1060 0 0 {name=M45 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1060 0 0 {lab=rst}
C {lab_pin.sym} 2300 1060 0 1 {lab=vss}
N 2300 1090 2400 1090 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 1220 0 0 {name=M46 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1220 0 0 {lab=rst}
C {lab_pin.sym} 2300 1220 0 1 {lab=vss}
N 2300 1250 2400 1250 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 1380 0 0 {name=M47 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1380 0 0 {lab=rst}
C {lab_pin.sym} 2300 1380 0 1 {lab=vss}
N 2300 1410 2400 1410 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 1540 0 0 {name=M48 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1540 0 0 {lab=rst}
C {lab_pin.sym} 2300 1540 0 1 {lab=vss}
N 2300 1570 2400 1570 {lab=ibias}

N 2400 700 2400 930 {lab=ibias}
N 2400 930 2400 1090 {lab=ibias}
N 2400 1090 2400 1250 {lab=ibias}
N 2400 1250 2400 1410 {lab=ibias}
N 2400 1410 2400 1570 {lab=ibias}
T {RF GATE BIAS: INPUT REPLICA AND 16 RF REPLICA DIODES} -40 1720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=M49 l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 1820 20 1790 {lab=vdd}
C {lab_pin.sym} 20 1790 0 1 {lab=vdd}
N -20 1820 -40 1820 {lab=va}
N -40 1820 -40 1900 {lab=va}
N 20 1850 20 1900 {lab=va}
C {lab_pin.sym} -40 1900 0 0 {lab=va}
T {input replica at the input current density: va tracks in} -40 1770 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 1820 0 0 {name=M72 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1820 0 0 {lab=pd_b}
N 220 1820 220 1790 {lab=vdd}
C {lab_pin.sym} 220 1790 0 1 {lab=vdd}
N 220 1850 220 1900 {lab=va}

N -40 1900 20 1900 {lab=va}
N 20 1900 220 1900 {lab=va}
N 220 1900 380 1900 {lab=va}
N 380 1900 520 1900 {lab=va}
N 520 1900 660 1900 {lab=va}
N 660 1900 800 1900 {lab=va}
N 800 1900 940 1900 {lab=va}
N 940 1900 1080 1900 {lab=va}
N 1080 1900 1220 1900 {lab=va}
N 1220 1900 1360 1900 {lab=va}
N 1360 1900 1500 1900 {lab=va}
N 1500 1900 1640 1900 {lab=va}
N 1640 1900 1780 1900 {lab=va}
N 1780 1900 1920 1900 {lab=va}
N 1920 1900 2060 1900 {lab=va}
N 2060 1900 2200 1900 {lab=va}
N 2200 1900 2340 1900 {lab=va}
N 2340 1900 2480 1900 {lab=va}

C {sg13g2_pr/sg13_hv_pmos.sym} 360 1980 0 0 {name=M50 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 1950 380 1900 {lab=va}
C {lab_pin.sym} 380 1980 0 1 {lab=vdd}
N 340 1980 340 2060 {lab=vrf}
N 380 2010 380 2060 {lab=vrf}
T {Rf replica, 16 x 0.15u/2.5u at 1.2 uA} 340 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1980 0 0 {name=M51 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 520 1950 520 1900 {lab=va}
C {lab_pin.sym} 520 1980 0 1 {lab=vdd}
N 480 1980 480 2060 {lab=vrf}
N 520 2010 520 2060 {lab=vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1980 0 0 {name=M52 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 660 1950 660 1900 {lab=va}
C {lab_pin.sym} 660 1980 0 1 {lab=vdd}
N 620 1980 620 2060 {lab=vrf}
N 660 2010 660 2060 {lab=vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1980 0 0 {name=M53 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 800 1950 800 1900 {lab=va}
C {lab_pin.sym} 800 1980 0 1 {lab=vdd}
N 760 1980 760 2060 {lab=vrf}
N 800 2010 800 2060 {lab=vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 1980 0 0 {name=M54 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 1950 940 1900 {lab=va}
C {lab_pin.sym} 940 1980 0 1 {lab=vdd}
N 900 1980 900 2060 {lab=vrf}
N 940 2010 940 2060 {lab=vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 1980 0 0 {name=M55 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1080 1950 1080 1900 {lab=va}
C {lab_pin.sym} 1080 1980 0 1 {lab=vdd}
N 1040 1980 1040 2060 {lab=vrf}
N 1080 2010 1080 2060 {lab=vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1980 0 0 {name=M56 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 1950 1220 1900 {lab=va}
C {lab_pin.sym} 1220 1980 0 1 {lab=vdd}
N 1180 1980 1180 2060 {lab=vrf}
N 1220 2010 1220 2060 {lab=vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 1980 0 0 {name=M57 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1360 1950 1360 1900 {lab=va}
C {lab_pin.sym} 1360 1980 0 1 {lab=vdd}
N 1320 1980 1320 2060 {lab=vrf}
N 1360 2010 1360 2060 {lab=vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 1980 0 0 {name=M58 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1500 1950 1500 1900 {lab=va}
C {lab_pin.sym} 1500 1980 0 1 {lab=vdd}
N 1460 1980 1460 2060 {lab=vrf}
N 1500 2010 1500 2060 {lab=vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 1980 0 0 {name=M59 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1640 1950 1640 1900 {lab=va}
C {lab_pin.sym} 1640 1980 0 1 {lab=vdd}
N 1600 1980 1600 2060 {lab=vrf}
N 1640 2010 1640 2060 {lab=vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 1980 0 0 {name=M60 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1780 1950 1780 1900 {lab=va}
C {lab_pin.sym} 1780 1980 0 1 {lab=vdd}
N 1740 1980 1740 2060 {lab=vrf}
N 1780 2010 1780 2060 {lab=vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1980 0 0 {name=M61 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1920 1950 1920 1900 {lab=va}
C {lab_pin.sym} 1920 1980 0 1 {lab=vdd}
N 1880 1980 1880 2060 {lab=vrf}
N 1920 2010 1920 2060 {lab=vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 2040 1980 0 0 {name=M62 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2060 1950 2060 1900 {lab=va}
C {lab_pin.sym} 2060 1980 0 1 {lab=vdd}
N 2020 1980 2020 2060 {lab=vrf}
N 2060 2010 2060 2060 {lab=vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 1980 0 0 {name=M63 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2200 1950 2200 1900 {lab=va}
C {lab_pin.sym} 2200 1980 0 1 {lab=vdd}
N 2160 1980 2160 2060 {lab=vrf}
N 2200 2010 2200 2060 {lab=vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 1980 0 0 {name=M64 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2340 1950 2340 1900 {lab=va}
C {lab_pin.sym} 2340 1980 0 1 {lab=vdd}
N 2300 1980 2300 2060 {lab=vrf}
N 2340 2010 2340 2060 {lab=vrf}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 1980 0 0 {name=M65 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2480 1950 2480 1900 {lab=va}
C {lab_pin.sym} 2480 1980 0 1 {lab=vdd}
N 2440 1980 2440 2060 {lab=vrf}
N 2480 2010 2480 2060 {lab=vrf}

C {sg13g2_pr/sg13_hv_pmos.sym} 2640 1980 0 0 {name=M71 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1980 0 0 {lab=pd_b}
N 2660 1980 2660 1950 {lab=vdd}
C {lab_pin.sym} 2660 1950 0 1 {lab=vdd}
N 2660 2010 2660 2060 {lab=vrf}
T {power-down clamp} 2700 1900 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 2780 2120 0 0 {name=M66 l=15u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 2120 0 0 {lab=ibias}
N 2800 2090 2800 2060 {lab=vrf}
C {lab_pin.sym} 2800 2060 0 1 {lab=vrf}
N 2800 2120 2800 2150 {lab=vss}
C {lab_pin.sym} 2800 2150 0 0 {lab=vss}
T {1.2 uA over k = 7700 sets the Rf limit near 150 pA} 2820 2170 0 0 0.2 0.2 {}

N 340 2060 380 2060 {lab=vrf}
N 380 2060 480 2060 {lab=vrf}
N 480 2060 520 2060 {lab=vrf}
N 520 2060 620 2060 {lab=vrf}
N 620 2060 660 2060 {lab=vrf}
N 660 2060 760 2060 {lab=vrf}
N 760 2060 800 2060 {lab=vrf}
N 800 2060 900 2060 {lab=vrf}
N 900 2060 940 2060 {lab=vrf}
N 940 2060 1040 2060 {lab=vrf}
N 1040 2060 1080 2060 {lab=vrf}
N 1080 2060 1180 2060 {lab=vrf}
N 1180 2060 1220 2060 {lab=vrf}
N 1220 2060 1320 2060 {lab=vrf}
N 1320 2060 1360 2060 {lab=vrf}
N 1360 2060 1460 2060 {lab=vrf}
N 1460 2060 1500 2060 {lab=vrf}
N 1500 2060 1600 2060 {lab=vrf}
N 1600 2060 1640 2060 {lab=vrf}
N 1640 2060 1740 2060 {lab=vrf}
N 1740 2060 1780 2060 {lab=vrf}
N 1780 2060 1880 2060 {lab=vrf}
N 1880 2060 1920 2060 {lab=vrf}
N 1920 2060 2020 2060 {lab=vrf}
N 2020 2060 2060 2060 {lab=vrf}
N 2060 2060 2160 2060 {lab=vrf}
N 2160 2060 2200 2060 {lab=vrf}
N 2200 2060 2300 2060 {lab=vrf}
N 2300 2060 2340 2060 {lab=vrf}
N 2340 2060 2440 2060 {lab=vrf}
N 2440 2060 2480 2060 {lab=vrf}
N 2480 2060 2660 2060 {lab=vrf}
N 2660 2060 2800 2060 {lab=vrf}

T {ESTIMATED WIRE LOADS} -300 2260 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} -240 2380 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -240 2350 0 0 {lab=rf1}
C {lab_pin.sym} -240 2410 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -80 2380 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -80 2350 0 0 {lab=rf2}
C {lab_pin.sym} -80 2410 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 2380 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 80 2350 0 0 {lab=rf3}
C {lab_pin.sym} 80 2410 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 2380 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 2350 0 0 {lab=rf4}
C {lab_pin.sym} 240 2410 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2380 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 2350 0 0 {lab=rf5}
C {lab_pin.sym} 400 2410 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 2380 0 0 {name=CP6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 2350 0 0 {lab=rf6}
C {lab_pin.sym} 560 2410 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2380 0 0 {name=CP7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 2350 0 0 {lab=rf7}
C {lab_pin.sym} 720 2410 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 2380 0 0 {name=CP8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 880 2350 0 0 {lab=rf8}
C {lab_pin.sym} 880 2410 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2380 0 0 {name=CP9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 2350 0 0 {lab=rf9}
C {lab_pin.sym} 1040 2410 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2380 0 0 {name=CP10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 2350 0 0 {lab=rf10}
C {lab_pin.sym} 1200 2410 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 2380 0 0 {name=CP11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1360 2350 0 0 {lab=rf11}
C {lab_pin.sym} 1360 2410 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 2380 0 0 {name=CP12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1520 2350 0 0 {lab=flt1}
C {lab_pin.sym} 1520 2410 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2380 0 0 {name=CP13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 2350 0 0 {lab=flt2}
C {lab_pin.sym} 1680 2410 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -240 2540 0 0 {name=CP14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -240 2510 0 0 {lab=flt3}
C {lab_pin.sym} -240 2570 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -80 2540 0 0 {name=CP15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -80 2510 0 0 {lab=flt4}
C {lab_pin.sym} -80 2570 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 2540 0 0 {name=CP16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 80 2510 0 0 {lab=fold}
C {lab_pin.sym} 80 2570 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 2540 0 0 {name=CP17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 240 2510 0 0 {lab=vbp}
C {lab_pin.sym} 240 2570 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2540 0 0 {name=CP18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 2510 0 0 {lab=vcn}
C {lab_pin.sym} 400 2570 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 2540 0 0 {name=CP19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 560 2510 0 0 {lab=va}
C {lab_pin.sym} 560 2570 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2540 0 0 {name=CP20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 2510 0 0 {lab=vrf}
C {lab_pin.sym} 720 2570 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 2540 0 0 {name=CP21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 880 2510 0 0 {lab=pc}
C {lab_pin.sym} 880 2570 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2540 0 0 {name=CP22 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 2510 0 0 {lab=vcp}
C {lab_pin.sym} 1040 2570 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2540 0 0 {name=CP23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 2510 0 0 {lab=vbnf}
C {lab_pin.sym} 1200 2570 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 2540 0 0 {name=CP24 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1360 2510 0 0 {lab=vcm}
C {lab_pin.sym} 1360 2570 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 2540 0 0 {name=CP25 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1520 2510 0 0 {lab=d1}
C {lab_pin.sym} 1520 2570 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2540 0 0 {name=CP26 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 2510 0 0 {lab=vci}
C {lab_pin.sym} 1680 2570 0 0 {lab=vss}
