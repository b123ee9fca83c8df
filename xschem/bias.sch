v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=pd}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=pd_b}
C {opin.sym} -400 -100 0 0 {name=p6 lab=ib_csa}
C {opin.sym} -400 -60 0 0 {name=p7 lab=ib_shaper}
C {opin.sym} -400 -20 0 0 {name=p8 lab=ib_pdh}
C {opin.sym} -400 20 0 0 {name=p9 lab=ib_comp}
C {opin.sym} -400 60 0 0 {name=p10 lab=vbase}
C {opin.sym} -400 100 0 0 {name=p11 lab=vbl}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=n0}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ng}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {10 uA in four fingers} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=ng}
C {lab_pin.sym} 440 30 0 1 {name=l8 lab=n0}
C {lab_pin.sym} 400 0 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 440 0 0 1 {name=l10 lab=vss}
T {cascode, gate on the ibias pin} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R1 w=0.5e-6 l=58.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} 840 30 0 1 {name=l14 lab=ng}
T {30k: M1 sees Vds near 0.25 V} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M3 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l17 lab=n1}
C {lab_pin.sym} 1280 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l19 lab=ng}
C {lab_pin.sym} 1280 0 0 1 {name=l20 lab=vss}
T {half of M1: 5 uA into M5} 1200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=M4 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l23 lab=pc}
C {lab_pin.sym} 1700 30 0 1 {name=l24 lab=n1}
C {lab_pin.sym} 1660 0 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 1700 0 0 1 {name=l26 lab=vss}
T {cascode of M3} 1620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=M5 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l30 lab=p0}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=pg}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=vdd}
T {5 uA in five 1 uA fingers} 2040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M6 l=1u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l35 lab=p0}
C {lab_pin.sym} 20 330 0 1 {name=l36 lab=pg}
C {lab_pin.sym} -20 300 0 0 {name=l37 lab=pc}
C {lab_pin.sym} 20 300 0 1 {name=l38 lab=vdd}
T {cascode of M5} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=R2 w=0.5e-6 l=117.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 270 0 1 {name=l41 lab=pg}
C {lab_pin.sym} 420 330 0 1 {name=l42 lab=pc}
T {60k: mirrors see Vsd near 0.25 V} 360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 300 0 0 {name=M7 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 860 330 0 1 {name=l46 lab=x_csa}
C {lab_pin.sym} 820 300 0 0 {name=l47 lab=pg}
C {lab_pin.sym} 860 300 0 1 {name=l48 lab=vdd}
T {5 uA, fingers as M5} 780 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 300 0 0 {name=M8 l=1u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 270 0 1 {name=l51 lab=x_csa}
C {lab_pin.sym} 1280 330 0 1 {name=l52 lab=ib_csa}
C {lab_pin.sym} 1240 300 0 0 {name=l53 lab=pc}
C {lab_pin.sym} 1280 300 0 1 {name=l54 lab=vdd}
T {cascode: holds the current to 0.05% up to vdd-0.7 V} 1200 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 300 0 0 {name=M9 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1700 330 0 1 {name=l58 lab=x_shaper}
C {lab_pin.sym} 1660 300 0 0 {name=l59 lab=pg}
C {lab_pin.sym} 1700 300 0 1 {name=l60 lab=vdd}
T {5 uA, fingers as M5} 1620 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=M10 l=1u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l63 lab=x_shaper}
C {lab_pin.sym} 2120 330 0 1 {name=l64 lab=ib_shaper}
C {lab_pin.sym} 2080 300 0 0 {name=l65 lab=pc}
C {lab_pin.sym} 2120 300 0 1 {name=l66 lab=vdd}
T {cascode: holds the current to 0.05% up to vdd-0.7 V} 2040 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M11 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l70 lab=x_pdh}
C {lab_pin.sym} -20 600 0 0 {name=l71 lab=pg}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=vdd}
T {5 uA, fingers as M5} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 600 0 0 {name=M12 l=1u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=l75 lab=x_pdh}
C {lab_pin.sym} 440 630 0 1 {name=l76 lab=ib_pdh}
C {lab_pin.sym} 400 600 0 0 {name=l77 lab=pc}
C {lab_pin.sym} 440 600 0 1 {name=l78 lab=vdd}
T {cascode: holds the current to 0.05% up to vdd-0.7 V} 360 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 600 0 0 {name=M13 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 860 630 0 1 {name=l82 lab=x_comp}
C {lab_pin.sym} 820 600 0 0 {name=l83 lab=pg}
C {lab_pin.sym} 860 600 0 1 {name=l84 lab=vdd}
T {1 uA, fingers as M5} 780 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 600 0 0 {name=M14 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l87 lab=x_comp}
C {lab_pin.sym} 1280 630 0 1 {name=l88 lab=ib_comp}
C {lab_pin.sym} 1240 600 0 0 {name=l89 lab=pc}
C {lab_pin.sym} 1280 600 0 1 {name=l90 lab=vdd}
T {cascode: holds the current to 0.05% up to vdd-0.7 V} 1200 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=M15 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1700 630 0 1 {name=l94 lab=x_base}
C {lab_pin.sym} 1660 600 0 0 {name=l95 lab=pg}
C {lab_pin.sym} 1700 600 0 1 {name=l96 lab=vdd}
T {5 uA, fingers as M5} 1620 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=M16 l=1u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l99 lab=x_base}
C {lab_pin.sym} 2120 630 0 1 {name=l100 lab=vbase}
C {lab_pin.sym} 2080 600 0 0 {name=l101 lab=pc}
C {lab_pin.sym} 2120 600 0 1 {name=l102 lab=vdd}
T {cascode: holds the current to 0.05% up to vdd-0.7 V} 2040 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=M17 l=2u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l106 lab=x_bl}
C {lab_pin.sym} -20 900 0 0 {name=l107 lab=pg}
C {lab_pin.sym} 20 900 0 1 {name=l108 lab=vdd}
T {5 uA, fingers as M5} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 900 0 0 {name=M18 l=1u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 1 {name=l111 lab=x_bl}
C {lab_pin.sym} 440 930 0 1 {name=l112 lab=vbl}
C {lab_pin.sym} 400 900 0 0 {name=l113 lab=pc}
C {lab_pin.sym} 440 900 0 1 {name=l114 lab=vdd}
T {cascode: holds the current to 0.05% up to vdd-0.7 V} 360 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 900 0 0 {name=R3 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 870 0 1 {name=l117 lab=vbase}
C {lab_pin.sym} 840 930 0 1 {name=l118 lab=rb1}
T {10k unit: VBASE is 5 units at 5 uA} 780 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 900 0 0 {name=R4 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 870 0 1 {name=l121 lab=rb1}
C {lab_pin.sym} 1260 930 0 1 {name=l122 lab=rb2}
T {10k unit: VBASE is 5 units at 5 uA} 1200 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 900 0 0 {name=R5 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 870 0 1 {name=l125 lab=rb2}
C {lab_pin.sym} 1680 930 0 1 {name=l126 lab=rb3}
T {10k unit: VBASE is 5 units at 5 uA} 1620 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 900 0 0 {name=R6 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 870 0 1 {name=l129 lab=rb3}
C {lab_pin.sym} 2100 930 0 1 {name=l130 lab=rb4}
T {10k unit: VBASE is 5 units at 5 uA} 2040 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R7 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l133 lab=rb4}
C {lab_pin.sym} 0 1230 0 1 {name=l134 lab=vss}
T {10k unit: VBASE is 5 units at 5 uA} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1200 0 0 {name=R8 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1170 0 1 {name=l137 lab=vbl}
C {lab_pin.sym} 420 1230 0 1 {name=l138 lab=rl1}
T {10k unit: VBL is 6 units at 5 uA} 360 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1200 0 0 {name=R9 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1170 0 1 {name=l141 lab=rl1}
C {lab_pin.sym} 840 1230 0 1 {name=l142 lab=rl2}
T {10k unit: VBL is 6 units at 5 uA} 780 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1200 0 0 {name=R10 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1170 0 1 {name=l145 lab=rl2}
C {lab_pin.sym} 1260 1230 0 1 {name=l146 lab=rl3}
T {10k unit: VBL is 6 units at 5 uA} 1200 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1200 0 0 {name=R11 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1170 0 1 {name=l149 lab=rl3}
C {lab_pin.sym} 1680 1230 0 1 {name=l150 lab=rl4}
T {10k unit: VBL is 6 units at 5 uA} 1620 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1200 0 0 {name=R12 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1170 0 1 {name=l153 lab=rl4}
C {lab_pin.sym} 2100 1230 0 1 {name=l154 lab=rl5}
T {10k unit: VBL is 6 units at 5 uA} 2040 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R13 w=0.5e-6 l=19.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l157 lab=rl5}
C {lab_pin.sym} 0 1530 0 1 {name=l158 lab=vss}
T {10k unit: VBL is 6 units at 5 uA} -60 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1500 0 0 {name=C1 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l161 lab=vbase}
C {lab_pin.sym} 420 1530 0 1 {name=l162 lab=vss}
T {9.6 pF: holds VBASE against the baseline switch} 360 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1500 0 0 {name=C2 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1470 0 1 {name=l165 lab=vbl}
C {lab_pin.sym} 840 1530 0 1 {name=l166 lab=vss}
T {0.9 pF only, so VBL recovers fast from the hold dump} 780 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1500 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1470 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1260 1530 0 1 {name=l170 lab=pg}
T {pg follows vdd steps} 1200 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1500 0 0 {name=C4 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1470 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1680 1530 0 1 {name=l174 lab=pc}
T {holds pc when VBL is dumped} 1620 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1500 0 0 {name=M19 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l177 lab=ibias}
C {lab_pin.sym} 2120 1530 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 2080 1500 0 0 {name=l179 lab=pd}
C {lab_pin.sym} 2120 1500 0 1 {name=l180 lab=vss}
T {pd: ibias to vss, NMOS gates off} 2040 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=M20 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l184 lab=pg}
C {lab_pin.sym} -20 1800 0 0 {name=l185 lab=pd_b}
C {lab_pin.sym} 20 1800 0 1 {name=l186 lab=vdd}
T {pd: pg to vdd, pc follows through R2} -60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1800 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l189 lab=n0}
C {lab_pin.sym} 420 1830 0 1 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1800 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 1770 0 1 {name=l192 lab=ng}
C {lab_pin.sym} 840 1830 0 1 {name=l193 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 1800 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 1 {name=l195 lab=n1}
C {lab_pin.sym} 1260 1830 0 1 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 1800 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 1770 0 1 {name=l198 lab=pc}
C {lab_pin.sym} 1680 1830 0 1 {name=l199 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1800 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 1 {name=l201 lab=p0}
C {lab_pin.sym} 2100 1830 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=CP6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2070 0 1 {name=l204 lab=pg}
C {lab_pin.sym} 0 2130 0 1 {name=l205 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2100 0 0 {name=CP7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l207 lab=x_csa}
C {lab_pin.sym} 420 2130 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2100 0 0 {name=CP8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 2070 0 1 {name=l210 lab=x_shaper}
C {lab_pin.sym} 840 2130 0 1 {name=l211 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 2100 0 0 {name=CP9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 2070 0 1 {name=l213 lab=x_pdh}
C {lab_pin.sym} 1260 2130 0 1 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2100 0 0 {name=CP10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 2070 0 1 {name=l216 lab=x_comp}
C {lab_pin.sym} 1680 2130 0 1 {name=l217 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2100 0 0 {name=CP11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 1 {name=l219 lab=x_base}
C {lab_pin.sym} 2100 2130 0 1 {name=l220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CP12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l222 lab=x_bl}
C {lab_pin.sym} 0 2430 0 1 {name=l223 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2400 0 0 {name=CP13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l225 lab=rb1}
C {lab_pin.sym} 420 2430 0 1 {name=l226 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2400 0 0 {name=CP14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 2370 0 1 {name=l228 lab=rb2}
C {lab_pin.sym} 840 2430 0 1 {name=l229 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 2400 0 0 {name=CP15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 2370 0 1 {name=l231 lab=rb3}
C {lab_pin.sym} 1260 2430 0 1 {name=l232 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2400 0 0 {name=CP16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 2370 0 1 {name=l234 lab=rb4}
C {lab_pin.sym} 1680 2430 0 1 {name=l235 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2400 0 0 {name=CP17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 1 {name=l237 lab=rl1}
C {lab_pin.sym} 2100 2430 0 1 {name=l238 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2700 0 0 {name=CP18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2670 0 1 {name=l240 lab=rl2}
C {lab_pin.sym} 0 2730 0 1 {name=l241 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2700 0 0 {name=CP19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l243 lab=rl3}
C {lab_pin.sym} 420 2730 0 1 {name=l244 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2700 0 0 {name=CP20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 2670 0 1 {name=l246 lab=rl4}
C {lab_pin.sym} 840 2730 0 1 {name=l247 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 2700 0 0 {name=CP21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 2670 0 1 {name=l249 lab=rl5}
C {lab_pin.sym} 1260 2730 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=M21 l=2u w=80u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 20 3030 0 1 {name=l301 lab=boost}
C {lab_pin.sym} -20 3000 0 0 {name=l302 lab=pg}
C {lab_pin.sym} 20 3000 0 1 {name=l303 lab=vdd}
T {10 uA: charges the CSA bias filter at wake} -60 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3000 0 0 {name=M22 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2970 0 1 {name=l304 lab=boost}
C {lab_pin.sym} 440 3030 0 1 {name=l305 lab=ib_csa}
C {lab_pin.sym} 400 3000 0 0 {name=l306 lab=kick}
C {lab_pin.sym} 440 3000 0 1 {name=l307 lab=vss}
T {boost switch, on while kick is high} 360 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3000 0 0 {name=M23 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2970 0 1 {name=l308 lab=vdd}
C {lab_pin.sym} 860 3030 0 1 {name=l309 lab=kick}
C {lab_pin.sym} 820 3000 0 0 {name=l310 lab=pg}
C {lab_pin.sym} 860 3000 0 1 {name=l311 lab=vdd}
T {1 uA pull-up of kick} 780 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3000 0 0 {name=M24 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2970 0 1 {name=l312 lab=kick}
C {lab_pin.sym} 1280 3030 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 1240 3000 0 0 {name=l314 lab=ib_csa}
C {lab_pin.sym} 1280 3000 0 1 {name=l315 lab=vss}
T {as the CSA diode: turns the boost off once it sinks 1 uA, a fifth of the rest current} 1200 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3000 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2970 0 1 {name=l316 lab=kick}
C {lab_pin.sym} 1700 3030 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 1660 3000 0 0 {name=l318 lab=pd}
C {lab_pin.sym} 1700 3000 0 1 {name=l319 lab=vss}
T {pd: boost off} 1620 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 3000 0 0 {name=CP22 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 2970 0 1 {name=l320 lab=boost}
C {lab_pin.sym} 2100 3030 0 1 {name=l321 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3300 0 0 {name=CP23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3270 0 1 {name=l322 lab=kick}
C {lab_pin.sym} 0 3330 0 1 {name=l323 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3300 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3270 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} 440 3330 0 1 {name=l325 lab=x_csa}
C {lab_pin.sym} 400 3300 0 0 {name=l326 lab=pd_b}
C {lab_pin.sym} 440 3300 0 1 {name=l327 lab=vdd}
T {pd: holds x_csa, which would float between M7 and M8} 360 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3300 0 0 {name=M27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3270 0 1 {name=l328 lab=vdd}
C {lab_pin.sym} 860 3330 0 1 {name=l329 lab=pc}
C {lab_pin.sym} 820 3300 0 0 {name=l330 lab=pd_b}
C {lab_pin.sym} 860 3300 0 1 {name=l331 lab=vdd}
T {pd: cascodes off with the mirrors} 780 3360 0 0 0.2 0.2 {}
T {Junction areas: as and ad are left at 0, so the kit subcircuits compute them from w and ng.} -400 -500 0 0 0.3 0.3 {}
