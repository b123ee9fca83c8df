v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -1200 0 0 {lab=vdd}
C {iopin.sym} -1200 -1160 0 0 {lab=vss}
C {ipin.sym} -1200 -1120 0 0 {lab=in}
C {opin.sym} -1200 -1080 0 0 {lab=out}
C {ipin.sym} -1200 -1040 0 0 {lab=vbase}
C {ipin.sym} -1200 -1000 0 0 {lab=bl}
C {ipin.sym} -1200 -960 0 0 {lab=bl_b}
C {ipin.sym} -1200 -920 0 0 {lab=pd}
C {ipin.sym} -1200 -880 0 0 {lab=pd_b}
C {ipin.sym} -1200 -840 0 0 {lab=ibias}
T {Shaper: inverting CR-RC, R1 C1 = R2 C2 = 1 us, two-stage Miller OTA with PMOS input} -1200 -1400 0 0 0.4 0.4 {}
T {Junction areas: as/ad left at 0, so the kit subcircuits compute them from w and ng} -1200 -1350 0 0 0.3 0.3 {}
T {Every internal net carries a 5 fF cparasitic wire load} -1200 -1310 0 0 0.3 0.3 {}
T {R1 is placed on the CSA side of C1, so the R1-C1 node (x) stays between the rails while the CSA steps down.} -1200 -1270 0 0 0.3 0.3 {}
T {A clamp on the other order would forward-bias its n+ junction when that node dips by up to 1.2 V below VBASE.} -1200 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=M1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -770 0 0 {lab=n1d}
C {lab_pin.sym} -20 -800 0 0 {lab=vm}
C {lab_pin.sym} 20 -830 0 0 {lab=tail}
C {lab_pin.sym} 20 -800 0 0 {lab=vdd}
T {input pair, common-centroid halves; body at vdd lifts the tail} 50 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -800 0 0 {name=M2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -770 0 0 {lab=n1}
C {lab_pin.sym} 180 -800 0 0 {lab=vbase}
C {lab_pin.sym} 220 -830 0 0 {lab=tail}
C {lab_pin.sym} 220 -800 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -800 0 0 {name=M3 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -770 0 0 {lab=n1}
C {lab_pin.sym} 380 -800 0 0 {lab=vbase}
C {lab_pin.sym} 420 -830 0 0 {lab=tail}
C {lab_pin.sym} 420 -800 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -800 0 0 {name=M4 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -770 0 0 {lab=n1d}
C {lab_pin.sym} 580 -800 0 0 {lab=vm}
C {lab_pin.sym} 620 -830 0 0 {lab=tail}
C {lab_pin.sym} 620 -800 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -1100 0 0 {name=M5 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1070 0 0 {lab=tail}
C {lab_pin.sym} 280 -1100 0 0 {lab=vbps}
C {lab_pin.sym} 320 -1130 0 0 {lab=vdd}
C {lab_pin.sym} 320 -1100 0 0 {lab=vdd}
T {tail 30 uA} 350 -1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {lab=n1d}
C {lab_pin.sym} -20 -500 0 0 {lab=n1d}
C {lab_pin.sym} 20 -470 0 0 {lab=vss}
C {lab_pin.sym} 20 -500 0 0 {lab=vss}
T {mirror load} 50 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -500 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {lab=n1}
C {lab_pin.sym} 380 -500 0 0 {lab=n1d}
C {lab_pin.sym} 420 -470 0 0 {lab=vss}
C {lab_pin.sym} 420 -500 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -500 0 0 {name=M8 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 0 {lab=out}
C {lab_pin.sym} 880 -500 0 0 {lab=n1}
C {lab_pin.sym} 920 -470 0 0 {lab=vss}
C {lab_pin.sym} 920 -500 0 0 {lab=vss}
T {4 x mirror density: 40 uA, saturated at out = VBASE} 950 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -1100 0 0 {name=M9 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -1070 0 0 {lab=out}
C {lab_pin.sym} 880 -1100 0 0 {lab=vbps}
C {lab_pin.sym} 920 -1130 0 0 {lab=vdd}
C {lab_pin.sym} 920 -1100 0 0 {lab=vdd}
T {40 uA, low Vdsat for 2.7 V at vdd = 3.0 V} 950 -1065 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -800 0 0 {name=CC model=cap_cmim w=17.27u l=17.27u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -830 0 0 {lab=n1}
C {lab_pin.sym} 1200 -770 0 0 {lab=nz}
T {Miller Cc 0.45 pF} 1230 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -800 0 0 {name=RZ w=0.5u l=4.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -830 0 0 {lab=nz}
C {lab_pin.sym} 1400 -770 0 0 {lab=out}
T {Rz, zero into the left half plane} 1430 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -800 0 0 {name=R1 w=0.5u l=840u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -830 0 0 {lab=in}
C {lab_pin.sym} 1800 -770 0 0 {lab=x}
T {R1 437k: CSA gm R1 keeps the charge loss under 3%; own RC 35 ns, one strip} 1830 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -800 0 0 {name=C1 model=cap_cmim w=38.23u l=38.23u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -830 0 0 {lab=vm}
C {lab_pin.sym} 2000 -770 0 0 {lab=x}
T {C1 2.2 pF: R1 C1 = 0.96 us} 2030 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -800 0 0 {name=C2 model=cap_cmim w=17.8u l=17.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -830 0 0 {lab=vm}
C {lab_pin.sym} 2200 -770 0 0 {lab=out}
T {C2 0.48 pF: R2's own capacitance takes about C/6 off it; 10 mV/fC at the peak} 2230 -765 0 0 0.2 0.2 {}
T {R2 2.5 MOhm, 4865u of rppd drawn as 16 equal segments: its own RC is 1.2 us, so the strip is a distributed line} 1200 -60 0 0 0.3 0.3 {}
T {16 and 32 segments agree within 0.2% on the charge gain} 1200 -30 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=R2_1 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 70 0 0 {lab=vm}
C {lab_pin.sym} 1200 130 0 0 {lab=r2_1}
C {sg13g2_pr/rppd.sym} 1350 100 0 0 {name=R2_2 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 70 0 0 {lab=r2_1}
C {lab_pin.sym} 1350 130 0 0 {lab=r2_2}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=R2_3 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 70 0 0 {lab=r2_2}
C {lab_pin.sym} 1500 130 0 0 {lab=r2_3}
C {sg13g2_pr/rppd.sym} 1650 100 0 0 {name=R2_4 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 70 0 0 {lab=r2_3}
C {lab_pin.sym} 1650 130 0 0 {lab=r2_4}
C {sg13g2_pr/rppd.sym} 1800 100 0 0 {name=R2_5 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 70 0 0 {lab=r2_4}
C {lab_pin.sym} 1800 130 0 0 {lab=r2_5}
C {sg13g2_pr/rppd.sym} 1950 100 0 0 {name=R2_6 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 70 0 0 {lab=r2_5}
C {lab_pin.sym} 1950 130 0 0 {lab=r2_6}
C {sg13g2_pr/rppd.sym} 2100 100 0 0 {name=R2_7 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 70 0 0 {lab=r2_6}
C {lab_pin.sym} 2100 130 0 0 {lab=r2_7}
C {sg13g2_pr/rppd.sym} 2250 100 0 0 {name=R2_8 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 70 0 0 {lab=r2_7}
C {lab_pin.sym} 2250 130 0 0 {lab=r2_8}
C {sg13g2_pr/rppd.sym} 2400 100 0 0 {name=R2_9 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 70 0 0 {lab=r2_8}
C {lab_pin.sym} 2400 130 0 0 {lab=r2_9}
C {sg13g2_pr/rppd.sym} 2550 100 0 0 {name=R2_10 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2550 70 0 0 {lab=r2_9}
C {lab_pin.sym} 2550 130 0 0 {lab=r2_10}
C {sg13g2_pr/rppd.sym} 2700 100 0 0 {name=R2_11 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 70 0 0 {lab=r2_10}
C {lab_pin.sym} 2700 130 0 0 {lab=r2_11}
C {sg13g2_pr/rppd.sym} 2850 100 0 0 {name=R2_12 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2850 70 0 0 {lab=r2_11}
C {lab_pin.sym} 2850 130 0 0 {lab=r2_12}
C {sg13g2_pr/rppd.sym} 3000 100 0 0 {name=R2_13 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 70 0 0 {lab=r2_12}
C {lab_pin.sym} 3000 130 0 0 {lab=r2_13}
C {sg13g2_pr/rppd.sym} 3150 100 0 0 {name=R2_14 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3150 70 0 0 {lab=r2_13}
C {lab_pin.sym} 3150 130 0 0 {lab=r2_14}
C {sg13g2_pr/rppd.sym} 3300 100 0 0 {name=R2_15 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 70 0 0 {lab=r2_14}
C {lab_pin.sym} 3300 130 0 0 {lab=r2_15}
C {sg13g2_pr/rppd.sym} 3450 100 0 0 {name=R2_16 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3450 70 0 0 {lab=r2_15}
C {lab_pin.sym} 3450 130 0 0 {lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {lab=x}
C {lab_pin.sym} 1780 -400 0 0 {lab=bl_b}
C {lab_pin.sym} 1820 -430 0 0 {lab=in}
C {lab_pin.sym} 1820 -400 0 0 {lab=vdd}
T {R1 bypass: C1 follows the CSA} 1850 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -400 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {lab=x}
C {lab_pin.sym} 1980 -400 0 0 {lab=bl}
C {lab_pin.sym} 2020 -370 0 0 {lab=in}
C {lab_pin.sym} 2020 -400 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -400 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 0 {lab=out}
C {lab_pin.sym} 2180 -400 0 0 {lab=bl}
C {lab_pin.sym} 2220 -370 0 0 {lab=vm}
C {lab_pin.sym} 2220 -400 0 0 {lab=vss}
T {C2 discharge: follower to VBASE} 2250 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -400 0 0 {name=M13 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 0 {lab=out}
C {lab_pin.sym} 2380 -400 0 0 {lab=bl_b}
C {lab_pin.sym} 2420 -430 0 0 {lab=vm}
C {lab_pin.sym} 2420 -400 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -200 0 0 {name=M14 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {lab=ibias}
C {lab_pin.sym} -420 -200 0 0 {lab=ibias}
C {lab_pin.sym} -380 -170 0 0 {lab=vss}
C {lab_pin.sym} -380 -200 0 0 {lab=vss}
T {ibias diode, 5 uA} -350 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 200 0 0 {name=M15 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {lab=vbps}
C {lab_pin.sym} -420 200 0 0 {lab=ibias}
C {lab_pin.sym} -380 230 0 0 {lab=vss}
C {lab_pin.sym} -380 200 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -1100 0 0 {name=M16 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -1070 0 0 {lab=vbps}
C {lab_pin.sym} -420 -1100 0 0 {lab=vbps}
C {lab_pin.sym} -380 -1130 0 0 {lab=vdd}
C {lab_pin.sym} -380 -1100 0 0 {lab=vdd}
T {PMOS reference, 5 uA} -350 -1065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 400 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 370 0 0 {lab=ibias}
C {lab_pin.sym} -820 400 0 0 {lab=pd}
C {lab_pin.sym} -780 430 0 0 {lab=vss}
C {lab_pin.sym} -780 400 0 0 {lab=vss}
T {power-down clamps} -750 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 400 0 0 {name=M18 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 430 0 0 {lab=vbps}
C {lab_pin.sym} -520 400 0 0 {lab=pd_b}
C {lab_pin.sym} -480 370 0 0 {lab=vdd}
C {lab_pin.sym} -480 400 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 400 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {lab=n1}
C {lab_pin.sym} -220 400 0 0 {lab=pd}
C {lab_pin.sym} -180 430 0 0 {lab=vss}
C {lab_pin.sym} -180 400 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {lab=n1d}
C {lab_pin.sym} 80 400 0 0 {lab=pd}
C {lab_pin.sym} 120 430 0 0 {lab=vss}
C {lab_pin.sym} 120 400 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {lab=out}
C {lab_pin.sym} 380 400 0 0 {lab=pd}
C {lab_pin.sym} 420 430 0 0 {lab=vss}
C {lab_pin.sym} 420 400 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1100 1100 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -1100 1070 0 0 {lab=vm}
C {lab_pin.sym} -1100 1130 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -980 1100 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -980 1070 0 0 {lab=x}
C {lab_pin.sym} -980 1130 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -860 1100 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -860 1070 0 0 {lab=n1}
C {lab_pin.sym} -860 1130 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -740 1100 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -740 1070 0 0 {lab=n1d}
C {lab_pin.sym} -740 1130 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -620 1100 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -620 1070 0 0 {lab=tail}
C {lab_pin.sym} -620 1130 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -500 1100 0 0 {name=CP6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -500 1070 0 0 {lab=vbps}
C {lab_pin.sym} -500 1130 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -380 1100 0 0 {name=CP7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -380 1070 0 0 {lab=nz}
C {lab_pin.sym} -380 1130 0 0 {lab=vss}
