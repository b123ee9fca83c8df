v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -320 0 0 0.4 0.4 {}
C {iopin.sym} -380 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -220 0 0 {name=p2 lab=vss}
C {iopin.sym} -120 200 0 1 {name=p3 lab=ibias}
C {ipin.sym} -380 -180 0 0 {name=p4 lab=pd}
C {ipin.sym} -380 -140 0 0 {name=p5 lab=pd_b}
C {opin.sym} 1120 240 0 0 {name=p6 lab=ib_csa}
C {opin.sym} 1820 240 0 0 {name=p7 lab=ib_shaper}
C {opin.sym} 2180 240 0 0 {name=p8 lab=ib_pdh}
C {opin.sym} 2540 240 0 0 {name=p9 lab=ib_comp}
C {opin.sym} 2980 400 0 0 {name=p10 lab=vbase}
C {opin.sym} 3700 400 0 0 {name=p11 lab=vbl}
T {Bias: ibias (10 uA) mirrored at half into a cascoded PMOS reference, cascoded legs to each block, VBASE and VBL from rppd strings} -420 -560 0 0 0.4 0.4 {}
T {Junction areas: as and ad are left at 0, so the kit subcircuits compute them from w and ng.} -420 -510 0 0 0.3 0.3 {}

T {IBIAS INPUT MIRROR} -120 0 0 0 0.4 0.4 {}
N -120 200 -80 200 {lab=ibias}
N -80 200 40 200 {lab=ibias}
N 40 200 180 200 {lab=ibias}
N 180 200 360 200 {lab=ibias}
N 180 200 180 250 {lab=ibias}
N 40 200 40 440 {lab=ibias}
N 40 440 140 440 {lab=ibias}
N 360 200 360 440 {lab=ibias}
N 360 440 460 440 {lab=ibias}

C {sg13g2_pr/sg13_hv_nmos.sym} -100 140 2 1 {name=M19 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -80 200 -80 170 {lab=ibias}
C {lab_pin.sym} -120 140 0 0 {lab=pd}
N -80 140 -80 110 {lab=vss}
N -80 110 -80 80 {lab=vss}
C {lab_pin.sym} -80 80 0 1 {lab=vss}
T {pd: ibias to vss,
NMOS gates off} -160 160 0 1 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 180 280 0 1 {name=R1 w=0.5e-6 l=58.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {30k: M1 sees Vds
near 0.25 V} 215 265 0 0 0.2 0.2 {}
N 180 310 180 360 {lab=ng}
N 180 360 180 410 {lab=ng}
N 180 360 300 360 {lab=ng}
N 300 360 300 600 {lab=ng}
C {lab_pin.sym} 300 360 0 1 {lab=ng}

C {sg13g2_pr/sg13_hv_nmos.sym} 160 440 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 440 0 1 {lab=vss}
T {cascode, gate
on the ibias pin} -10 450 0 1 0.2 0.2 {}
N 180 470 180 520 {lab=n0}
N 180 520 180 570 {lab=n0}
C {lab_pin.sym} 180 520 0 0 {lab=n0}

C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 1 {name=M1 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 180 600 180 630 {lab=vss}
N 180 630 180 660 {lab=vss}
C {lab_pin.sym} 180 660 0 0 {lab=vss}
T {10 uA in four fingers} 80 610 0 1 0.2 0.2 {}
N 220 600 300 600 {lab=ng}
N 300 600 460 600 {lab=ng}

T {PG AND PC: PMOS REFERENCE AND NMOS LEG} 380 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=M5 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 500 0 500 -30 {lab=vdd}
C {lab_pin.sym} 500 -30 0 1 {lab=vdd}
N 460 0 460 -100 {lab=pg}
T {5 uA in five 1 uA fingers} 640 -10 0 0 0.2 0.2 {}
N 500 30 500 80 {lab=p0}
N 500 80 500 130 {lab=p0}
C {lab_pin.sym} 500 80 0 1 {lab=p0}

C {sg13g2_pr/sg13_hv_pmos.sym} 480 160 0 0 {name=M6 l=1u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 160 0 1 {lab=vdd}
T {cascode of M5} 640 150 0 0 0.2 0.2 {}
N 500 190 500 220 {lab=pg}
N 500 220 500 250 {lab=pg}
N 500 220 620 220 {lab=pg}
N 620 220 620 -100 {lab=pg}
C {lab_pin.sym} 620 220 0 1 {lab=pg}

C {sg13g2_pr/rppd.sym} 500 280 0 0 {name=R2 w=0.5e-6 l=117.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {60k: mirrors see Vsd near 0.25 V} 660 250 0 0 0.2 0.2 {}
N 500 310 500 360 {lab=pc}
N 500 360 500 410 {lab=pc}
N 500 360 420 360 {lab=pc}
N 420 360 420 160 {lab=pc}
N 420 160 460 160 {lab=pc}

C {sg13g2_pr/sg13_hv_nmos.sym} 480 440 0 0 {name=M4 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 440 0 1 {lab=vss}
T {cascode of M3} 640 430 0 0 0.2 0.2 {}
N 500 470 500 520 {lab=n1}
N 500 520 500 570 {lab=n1}
C {lab_pin.sym} 500 520 0 1 {lab=n1}

C {sg13g2_pr/sg13_hv_nmos.sym} 480 600 0 0 {name=M3 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 500 600 500 630 {lab=vss}
N 500 630 500 660 {lab=vss}
C {lab_pin.sym} 500 660 0 0 {lab=vss}
T {half of M1: 5 uA into M5} 640 590 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 780 -180 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -210 0 0 {lab=vdd}
N 780 -150 780 -100 {lab=pg}
T {pg follows
vdd steps} 760 -200 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 940 -180 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {lab=pd_b}
N 960 -180 960 -210 {lab=vdd}
C {lab_pin.sym} 960 -210 0 1 {lab=vdd}
N 960 -150 960 -100 {lab=pg}
T {pd: pg to vdd,
pc follows through R2} 1000 -280 0 0 0.2 0.2 {}

N 460 -100 620 -100 {lab=pg}
N 620 -100 780 -100 {lab=pg}
N 780 -100 960 -100 {lab=pg}
N 960 -100 1080 -100 {lab=pg}

N 500 360 620 360 {lab=pc}
N 620 360 880 360 {lab=pc}
N 880 360 1020 360 {lab=pc}
N 1020 360 1080 360 {lab=pc}
C {lab_pin.sym} 620 360 0 1 {lab=pc}

C {sg13g2_pr/cap_cmim.sym} 880 440 2 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
N 880 410 880 360 {lab=pc}
C {lab_pin.sym} 880 470 0 0 {lab=vdd}
T {holds pc when
VBL is dumped} 860 500 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1000 440 2 1 {name=M27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1020 410 1020 360 {lab=pc}
C {lab_pin.sym} 980 440 0 0 {lab=pd_b}
N 1020 440 1020 470 {lab=vdd}
C {lab_pin.sym} 1020 470 0 1 {lab=vdd}
T {pd: cascodes off
with the mirrors} 980 500 0 0 0.2 0.2 {}

T {CURRENT LEGS} 1060 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=M7 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1120 0 1120 -30 {lab=vdd}
C {lab_pin.sym} 1120 -30 0 1 {lab=vdd}
N 1080 0 1080 -100 {lab=pg}
T {5 uA, fingers as M5} 1230 -10 0 0 0.2 0.2 {}
N 1120 30 1120 80 {lab=x_csa}
N 1120 80 1120 130 {lab=x_csa}
N 1120 80 1440 80 {lab=x_csa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 160 0 0 {name=M8 l=1u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 160 0 1 {lab=vdd}
N 1080 160 1080 360 {lab=pc}
T {cascode: holds the current
to 0.05% up to vdd-0.7 V} 1230 150 0 0 0.2 0.2 {}
N 1120 190 1120 240 {lab=ib_csa}

C {sg13g2_pr/sg13_hv_pmos.sym} 1420 0 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 0 0 0 {lab=pd_b}
N 1440 0 1440 -30 {lab=vdd}
C {lab_pin.sym} 1440 -30 0 1 {lab=vdd}
N 1440 30 1440 80 {lab=x_csa}
C {lab_pin.sym} 1440 80 0 1 {lab=x_csa}
T {pd: holds x_csa, which would
float between M7 and M8} 1460 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M9 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1820 0 1820 -30 {lab=vdd}
C {lab_pin.sym} 1820 -30 0 1 {lab=vdd}
N 1780 0 1780 -100 {lab=pg}
T {5 uA, fingers as M5} 1930 -10 0 0 0.2 0.2 {}
N 1820 30 1820 80 {lab=x_shaper}
N 1820 80 1820 130 {lab=x_shaper}
C {lab_pin.sym} 1820 80 0 1 {lab=x_shaper}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 160 0 0 {name=M10 l=1u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 160 0 1 {lab=vdd}
N 1780 160 1780 360 {lab=pc}
T {cascode: holds the current
to 0.05% up to vdd-0.7 V} 1930 150 0 0 0.2 0.2 {}
N 1820 190 1820 240 {lab=ib_shaper}

C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=M11 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2180 0 2180 -30 {lab=vdd}
C {lab_pin.sym} 2180 -30 0 1 {lab=vdd}
N 2140 0 2140 -100 {lab=pg}
T {5 uA, fingers as M5} 2290 -10 0 0 0.2 0.2 {}
N 2180 30 2180 80 {lab=x_pdh}
N 2180 80 2180 130 {lab=x_pdh}
C {lab_pin.sym} 2180 80 0 1 {lab=x_pdh}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 160 0 0 {name=M12 l=1u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 160 0 1 {lab=vdd}
N 2140 160 2140 360 {lab=pc}
T {cascode: holds the current
to 0.05% up to vdd-0.7 V} 2290 150 0 0 0.2 0.2 {}
N 2180 190 2180 240 {lab=ib_pdh}

C {sg13g2_pr/sg13_hv_pmos.sym} 2520 0 0 0 {name=M13 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2540 0 2540 -30 {lab=vdd}
C {lab_pin.sym} 2540 -30 0 1 {lab=vdd}
N 2500 0 2500 -100 {lab=pg}
T {1 uA, fingers as M5} 2650 -10 0 0 0.2 0.2 {}
N 2540 30 2540 80 {lab=x_comp}
N 2540 80 2540 130 {lab=x_comp}
C {lab_pin.sym} 2540 80 0 1 {lab=x_comp}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 160 0 0 {name=M14 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 160 0 1 {lab=vdd}
N 2500 160 2500 360 {lab=pc}
T {cascode: holds the current
to 0.05% up to vdd-0.7 V} 2650 150 0 0 0.2 0.2 {}
N 2540 190 2540 240 {lab=ib_comp}

N 1080 -100 1780 -100 {lab=pg}
N 1780 -100 2140 -100 {lab=pg}
N 2140 -100 2500 -100 {lab=pg}
N 2500 -100 2860 -100 {lab=pg}
N 2860 -100 3580 -100 {lab=pg}
N 1080 360 1780 360 {lab=pc}
N 1780 360 2140 360 {lab=pc}
N 2140 360 2500 360 {lab=pc}
N 2500 360 2860 360 {lab=pc}
N 2860 360 3580 360 {lab=pc}

T {VBASE LEG} 2840 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 0 0 0 {name=M15 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2900 0 2900 -30 {lab=vdd}
C {lab_pin.sym} 2900 -30 0 1 {lab=vdd}
N 2860 0 2860 -100 {lab=pg}
T {5 uA, fingers as M5} 3010 -10 0 0 0.2 0.2 {}
N 2900 30 2900 80 {lab=x_base}
N 2900 80 2900 130 {lab=x_base}
C {lab_pin.sym} 2900 80 0 1 {lab=x_base}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 160 0 0 {name=M16 l=1u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 160 0 1 {lab=vdd}
N 2860 160 2860 360 {lab=pc}
T {cascode: holds the current
to 0.05% up to vdd-0.7 V} 3010 150 0 0 0.2 0.2 {}
N 2900 190 2900 400 {lab=vbase}
N 2900 400 2900 490 {lab=vbase}
N 2900 400 2500 400 {lab=vbase}
N 2500 400 2500 410 {lab=vbase}
N 2900 400 2980 400 {lab=vbase}

C {sg13g2_pr/cap_cmim.sym} 2500 440 0 0 {name=C1 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
N 2500 470 2500 500 {lab=vss}
C {lab_pin.sym} 2500 500 0 0 {lab=vss}
T {9.6 pF: holds VBASE
against the baseline switch} 2480 480 0 1 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 2900 520 0 0 {name=R3 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10k unit: VBASE is 5 units at 5 uA} 2880 500 0 1 0.2 0.2 {}
N 2900 550 2900 570 {lab=rb1}
N 2900 570 2900 590 {lab=rb1}
C {lab_pin.sym} 2900 570 0 0 {lab=rb1}
C {sg13g2_pr/rppd.sym} 2900 620 0 0 {name=R4 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10k unit: VBASE is 5 units at 5 uA} 2880 600 0 1 0.2 0.2 {}
N 2900 650 2900 670 {lab=rb2}
N 2900 670 2900 690 {lab=rb2}
C {lab_pin.sym} 2900 670 0 0 {lab=rb2}
C {sg13g2_pr/rppd.sym} 2900 720 0 0 {name=R5 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10k unit: VBASE is 5 units at 5 uA} 2880 700 0 1 0.2 0.2 {}
N 2900 750 2900 770 {lab=rb3}
N 2900 770 2900 790 {lab=rb3}
C {lab_pin.sym} 2900 770 0 0 {lab=rb3}
C {sg13g2_pr/rppd.sym} 2900 820 0 0 {name=R6 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10k unit: VBASE is 5 units at 5 uA} 2880 800 0 1 0.2 0.2 {}
N 2900 850 2900 870 {lab=rb4}
N 2900 870 2900 890 {lab=rb4}
C {lab_pin.sym} 2900 870 0 0 {lab=rb4}
C {sg13g2_pr/rppd.sym} 2900 920 0 0 {name=R7 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10k unit: VBASE is 5 units at 5 uA} 2880 900 0 1 0.2 0.2 {}
N 2900 950 2900 980 {lab=vss}
C {lab_pin.sym} 2900 980 0 0 {lab=vss}

T {VBL LEG} 3560 -320 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=M17 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3620 0 3620 -30 {lab=vdd}
C {lab_pin.sym} 3620 -30 0 1 {lab=vdd}
N 3580 0 3580 -100 {lab=pg}
T {5 uA, fingers as M5} 3730 -10 0 0 0.2 0.2 {}
N 3620 30 3620 80 {lab=x_bl}
N 3620 80 3620 130 {lab=x_bl}
C {lab_pin.sym} 3620 80 0 1 {lab=x_bl}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 160 0 0 {name=M18 l=1u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 160 0 1 {lab=vdd}
N 3580 160 3580 360 {lab=pc}
T {cascode: holds the current
to 0.05% up to vdd-0.7 V} 3730 150 0 0 0.2 0.2 {}
N 3620 190 3620 400 {lab=vbl}
N 3620 400 3620 490 {lab=vbl}
N 3620 400 3220 400 {lab=vbl}
N 3220 400 3220 410 {lab=vbl}
N 3620 400 3700 400 {lab=vbl}

C {sg13g2_pr/cap_cmim.sym} 3220 440 0 0 {name=C2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 3220 470 3220 500 {lab=vss}
C {lab_pin.sym} 3220 500 0 0 {lab=vss}
T {0.9 pF only, so VBL recovers
fast from the hold dump} 3200 480 0 1 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 3620 520 0 0 {name=R8 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10k unit: VBL is 6 units at 5 uA} 3600 500 0 1 0.2 0.2 {}
N 3620 550 3620 570 {lab=rl1}
N 3620 570 3620 590 {lab=rl1}
C {lab_pin.sym} 3620 570 0 0 {lab=rl1}
C {sg13g2_pr/rppd.sym} 3620 620 0 0 {name=R9 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10k unit: VBL is 6 units at 5 uA} 3600 600 0 1 0.2 0.2 {}
N 3620 650 3620 670 {lab=rl2}
N 3620 670 3620 690 {lab=rl2}
C {lab_pin.sym} 3620 670 0 0 {lab=rl2}
C {sg13g2_pr/rppd.sym} 3620 720 0 0 {name=R10 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10k unit: VBL is 6 units at 5 uA} 3600 700 0 1 0.2 0.2 {}
N 3620 750 3620 770 {lab=rl3}
N 3620 770 3620 790 {lab=rl3}
C {lab_pin.sym} 3620 770 0 0 {lab=rl3}
C {sg13g2_pr/rppd.sym} 3620 820 0 0 {name=R11 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10k unit: VBL is 6 units at 5 uA} 3600 800 0 1 0.2 0.2 {}
N 3620 850 3620 870 {lab=rl4}
N 3620 870 3620 890 {lab=rl4}
C {lab_pin.sym} 3620 870 0 0 {lab=rl4}
C {sg13g2_pr/rppd.sym} 3620 920 0 0 {name=R12 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10k unit: VBL is 6 units at 5 uA} 3600 900 0 1 0.2 0.2 {}
N 3620 950 3620 970 {lab=rl5}
N 3620 970 3620 990 {lab=rl5}
C {lab_pin.sym} 3620 970 0 0 {lab=rl5}
C {sg13g2_pr/rppd.sym} 3620 1020 0 0 {name=R13 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10k unit: VBL is 6 units at 5 uA} 3600 1000 0 1 0.2 0.2 {}
N 3620 1050 3620 1080 {lab=vss}
C {lab_pin.sym} 3620 1080 0 0 {lab=vss}

T {WAKE BOOST FOR THE CSA BIAS FILTER} 1160 480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 580 0 0 {name=M21 l=2u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 580 0 0 {lab=pg}
N 1220 580 1220 550 {lab=vdd}
C {lab_pin.sym} 1220 550 0 1 {lab=vdd}
T {10 uA: charges the CSA
bias filter at wake} 1320 570 0 0 0.2 0.2 {}
N 1220 610 1220 660 {lab=boost}
N 1220 660 1220 710 {lab=boost}
C {lab_pin.sym} 1220 660 0 0 {lab=boost}

C {sg13g2_pr/sg13_hv_nmos.sym} 1240 740 0 1 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 740 0 0 {lab=vss}
N 1220 770 1220 800 {lab=ib_csa}
C {lab_pin.sym} 1220 800 0 0 {lab=ib_csa}
T {boost switch, on
while kick is high} 1120 750 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1560 580 0 0 {name=M23 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 580 0 0 {lab=pg}
N 1580 580 1580 550 {lab=vdd}
C {lab_pin.sym} 1580 550 0 1 {lab=vdd}
T {1 uA pull-up of kick} 1690 570 0 0 0.2 0.2 {}
N 1580 610 1580 660 {lab=kick}
N 1580 660 1580 710 {lab=kick}
N 1580 660 1320 660 {lab=kick}
N 1320 660 1320 740 {lab=kick}
N 1320 740 1260 740 {lab=kick}
N 1580 660 1820 660 {lab=kick}
N 1820 660 1820 710 {lab=kick}
C {lab_pin.sym} 1820 660 0 1 {lab=kick}

C {sg13g2_pr/sg13_hv_nmos.sym} 1600 740 0 1 {name=M24 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 740 0 1 {lab=ib_csa}
N 1580 740 1580 770 {lab=vss}
N 1580 770 1580 800 {lab=vss}
C {lab_pin.sym} 1580 800 0 0 {lab=vss}
T {as the CSA diode: turns the boost off once it
sinks 1 uA, a fifth of the rest current} 1480 830 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1800 740 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 740 0 0 {lab=pd}
N 1820 740 1820 770 {lab=vss}
N 1820 770 1820 800 {lab=vss}
C {lab_pin.sym} 1820 800 0 0 {lab=vss}
T {pd: boost off} 1930 730 0 0 0.2 0.2 {}

T {ESTIMATED WIRE LOADS} -120 1160 0 0 0.4 0.4 {}
T {Every internal net carries a 5 fF cparasitic wire load.} -120 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -40 1320 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -40 1290 0 0 {lab=n0}
C {lab_pin.sym} -40 1350 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 1320 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 1290 0 0 {lab=ng}
C {lab_pin.sym} 120 1350 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 1320 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 280 1290 0 0 {lab=n1}
C {lab_pin.sym} 280 1350 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 1320 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 440 1290 0 0 {lab=pc}
C {lab_pin.sym} 440 1350 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1320 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1290 0 0 {lab=p0}
C {lab_pin.sym} 600 1350 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 1320 0 0 {name=CP6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 1290 0 0 {lab=pg}
C {lab_pin.sym} 760 1350 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 1320 0 0 {name=CP7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 920 1290 0 0 {lab=x_csa}
C {lab_pin.sym} 920 1350 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 1320 0 0 {name=CP8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 1290 0 0 {lab=x_shaper}
C {lab_pin.sym} 1080 1350 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 1320 0 0 {name=CP9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 1290 0 0 {lab=x_pdh}
C {lab_pin.sym} 1240 1350 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1320 0 0 {name=CP10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 1290 0 0 {lab=x_comp}
C {lab_pin.sym} 1400 1350 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 1320 0 0 {name=CP11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 1290 0 0 {lab=x_base}
C {lab_pin.sym} 1560 1350 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1720 1320 0 0 {name=CP12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1720 1290 0 0 {lab=x_bl}
C {lab_pin.sym} 1720 1350 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -40 1480 0 0 {name=CP13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -40 1450 0 0 {lab=rb1}
C {lab_pin.sym} -40 1510 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 1480 0 0 {name=CP14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 120 1450 0 0 {lab=rb2}
C {lab_pin.sym} 120 1510 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 280 1480 0 0 {name=CP15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 280 1450 0 0 {lab=rb3}
C {lab_pin.sym} 280 1510 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 1480 0 0 {name=CP16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 440 1450 0 0 {lab=rb4}
C {lab_pin.sym} 440 1510 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1480 0 0 {name=CP17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 1450 0 0 {lab=rl1}
C {lab_pin.sym} 600 1510 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 1480 0 0 {name=CP18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 1450 0 0 {lab=rl2}
C {lab_pin.sym} 760 1510 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 1480 0 0 {name=CP19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 920 1450 0 0 {lab=rl3}
C {lab_pin.sym} 920 1510 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 1480 0 0 {name=CP20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1080 1450 0 0 {lab=rl4}
C {lab_pin.sym} 1080 1510 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 1480 0 0 {name=CP21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 1450 0 0 {lab=rl5}
C {lab_pin.sym} 1240 1510 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1480 0 0 {name=CP22 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 1450 0 0 {lab=boost}
C {lab_pin.sym} 1400 1510 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 1480 0 0 {name=CP23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1560 1450 0 0 {lab=kick}
C {lab_pin.sym} 1560 1510 0 0 {lab=vss}
