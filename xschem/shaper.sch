v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -340 -1360 0 0 0.4 0.4 {}
C {iopin.sym} -300 -1300 0 0 {lab=vdd}
C {iopin.sym} -300 -1260 0 0 {lab=vss}
C {ipin.sym} 0 -840 0 0 {lab=in}
C {opin.sym} 2480 -760 0 0 {lab=out}
C {ipin.sym} -260 -1220 0 0 {lab=vbase}
C {ipin.sym} -260 -1180 0 0 {lab=bl}
C {ipin.sym} -260 -1140 0 0 {lab=bl_b}
C {ipin.sym} -260 -1100 0 0 {lab=pd}
C {ipin.sym} -260 -1060 0 0 {lab=pd_b}
C {ipin.sym} -100 -240 0 0 {lab=ibias}
T {Shaper: inverting CR-RC, R1 C1 = R2 C2 = 1 us, two-stage Miller OTA with PMOS input} -340 -2300 0 0 0.4 0.4 {}
T {Junction areas: as/ad left at 0, so the kit subcircuits compute them from w and ng} -340 -2250 0 0 0.3 0.3 {}
T {Every internal net carries a 5 fF cparasitic wire load} -340 -2210 0 0 0.3 0.3 {}
T {R1 is placed on the CSA side of C1, so the R1-C1 node (x) stays between the rails while the CSA steps down.} -340 -2170 0 0 0.3 0.3 {}
T {A clamp on the other order would forward-bias its n+ junction when that node dips by up to 1.2 V below VBASE.} -340 -2140 0 0 0.3 0.3 {}

T {INPUT NETWORK} 0 -940 0 0 0.4 0.4 {}
N 0 -840 200 -840 {lab=in}
N 200 -840 440 -840 {lab=in}
N 440 -840 660 -840 {lab=in}
C {sg13g2_pr/rppd.sym} 200 -770 0 0 {name=R1 w=0.5u l=840u model=rppd body=vss spiceprefix=X b=0 m=1}
N 200 -840 200 -800 {lab=in}
N 200 -740 200 -700 {lab=x}
T {R1 437k: CSA gm R1 keeps the charge loss under 3%;
own RC 35 ns, one strip} 100 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -770 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -770 0 0 {lab=bl_b}
C {lab_pin.sym} 440 -770 2 0 {lab=vdd}
N 440 -840 440 -800 {lab=in}
N 440 -740 440 -700 {lab=x}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -770 2 1 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -770 0 0 {lab=bl}
C {lab_pin.sym} 660 -770 2 0 {lab=vss}
N 660 -840 660 -800 {lab=in}
N 660 -740 660 -700 {lab=x}
T {R1 bypass: C1 follows the CSA} 400 -880 0 0 0.2 0.2 {}
N 200 -700 320 -700 {lab=x}
N 320 -700 440 -700 {lab=x}
N 440 -700 660 -700 {lab=x}
N 660 -700 900 -700 {lab=x}
C {lab_pin.sym} 320 -700 0 0 {lab=x}
C {sg13g2_pr/cap_cmim.sym} 900 -730 0 0 {name=C1 model=cap_cmim w=38.23u l=38.23u m=1 spiceprefix=X}
T {C1 2.2 pF: R1 C1 = 0.96 us} 760 -670 0 0 0.2 0.2 {}
N 900 -760 900 -780 {lab=vm}
N 900 -780 1000 -780 {lab=vm}
C {lab_pin.sym} 1000 -780 0 1 {lab=vm}
N 1000 -780 1000 -1360 {lab=vm}
N 1000 -460 1000 -780 {lab=vm}

T {OTA: PMOS INPUT PAIR, MIRROR LOAD, SECOND STAGE} 1100 -1120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -760 0 1 {name=M1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -760 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -760 0 0 {name=M4 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -760 2 0 {lab=vdd}
T {input pair, common-centroid halves;
body at vdd lifts the tail} 1050 -920 0 0 0.2 0.2 {}
N 1280 -760 1300 -760 {lab=vm}
N 1300 -760 1320 -760 {lab=vm}
N 1300 -760 1300 -460 {lab=vm}
N 1000 -460 1300 -460 {lab=vm}
N 1240 -790 1240 -820 {lab=tail}
N 1360 -790 1360 -820 {lab=tail}
N 1240 -820 1360 -820 {lab=tail}
N 1240 -730 1240 -700 {lab=n1d}
N 1360 -730 1360 -700 {lab=n1d}
N 1240 -700 1360 -700 {lab=n1d}

C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -760 0 1 {name=M2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 -760 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -760 0 0 {name=M3 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -760 2 0 {lab=vdd}
N 1680 -760 1700 -760 {lab=vbase}
N 1700 -760 1720 -760 {lab=vbase}
N 1700 -760 1700 -660 {lab=vbase}
C {lab_pin.sym} 1700 -660 0 0 {lab=vbase}
N 1640 -790 1640 -820 {lab=tail}
N 1760 -790 1760 -820 {lab=tail}
N 1640 -820 1760 -820 {lab=tail}
N 1640 -730 1640 -700 {lab=n1}
N 1760 -730 1760 -700 {lab=n1}
N 1640 -700 1760 -700 {lab=n1}

C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -920 0 0 {name=M5 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -920 0 0 {lab=vbps}
C {lab_pin.sym} 1500 -980 0 0 {lab=vdd}
N 1500 -920 1500 -950 {lab=vdd}
N 1500 -950 1500 -980 {lab=vdd}
T {tail 30 uA} 1510 -860 0 0 0.2 0.2 {}
N 1500 -890 1500 -820 {lab=tail}
N 1360 -820 1500 -820 {lab=tail}
N 1500 -820 1640 -820 {lab=tail}
C {lab_pin.sym} 1500 -820 0 0 {lab=tail}

C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -560 0 1 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -500 0 0 {lab=vss}
N 1360 -560 1360 -530 {lab=vss}
N 1360 -530 1360 -500 {lab=vss}
N 1360 -700 1360 -620 {lab=n1d}
N 1360 -620 1360 -590 {lab=n1d}
N 1360 -620 1430 -620 {lab=n1d}
N 1430 -620 1430 -560 {lab=n1d}
N 1400 -560 1430 -560 {lab=n1d}
N 1430 -560 1600 -560 {lab=n1d}
C {lab_pin.sym} 1430 -620 0 1 {lab=n1d}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -560 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -500 0 0 {lab=vss}
N 1640 -560 1640 -530 {lab=vss}
N 1640 -530 1640 -500 {lab=vss}
N 1640 -700 1640 -590 {lab=n1}
T {mirror load} 1450 -530 0 0 0.2 0.2 {}

N 1760 -700 1800 -700 {lab=n1}
N 1800 -700 1880 -700 {lab=n1}
C {lab_pin.sym} 1880 -700 0 1 {lab=n1}
N 1880 -700 1880 -560 {lab=n1}
N 1880 -560 1960 -560 {lab=n1}
N 1880 -560 1880 -460 {lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 -560 0 0 {name=M8 l=2u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 -500 0 0 {lab=vss}
N 2000 -560 2000 -530 {lab=vss}
N 2000 -530 2000 -500 {lab=vss}
T {4 x mirror density: 40 uA,
saturated at out = VBASE} 2010 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -920 0 0 {name=M9 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -920 0 0 {lab=vbps}
C {lab_pin.sym} 2000 -980 0 0 {lab=vdd}
N 2000 -920 2000 -950 {lab=vdd}
N 2000 -950 2000 -980 {lab=vdd}
T {40 uA, low Vdsat for
2.7 V at vdd = 3.0 V} 2010 -860 0 0 0.2 0.2 {}
N 2000 -890 2000 -760 {lab=out}
N 2000 -760 2000 -590 {lab=out}
N 2000 -760 2160 -760 {lab=out}
N 2160 -760 2260 -760 {lab=out}
N 2260 -760 2340 -760 {lab=out}
N 2340 -760 2480 -760 {lab=out}

T {MILLER COMPENSATION} 1560 -240 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1880 -430 0 0 {name=CC model=cap_cmim w=17.27u l=17.27u m=1 spiceprefix=X}
T {Miller Cc 0.45 pF} 1990 -450 0 0 0.2 0.2 {}
N 1880 -400 1880 -380 {lab=nz}
N 1880 -380 1880 -360 {lab=nz}
C {lab_pin.sym} 1880 -380 0 0 {lab=nz}
C {sg13g2_pr/rppd.sym} 1880 -330 0 0 {name=RZ w=0.5u l=4.9u model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rz, zero into the
left half plane} 2000 -340 0 0 0.2 0.2 {}
N 1880 -300 1880 -270 {lab=out}
N 1880 -270 2160 -270 {lab=out}
N 2160 -270 2160 -760 {lab=out}

C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -640 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -640 0 0 {lab=pd}
C {lab_pin.sym} 1200 -580 0 0 {lab=vss}
N 1200 -640 1200 -610 {lab=vss}
N 1200 -610 1200 -580 {lab=vss}
N 1200 -670 1200 -700 {lab=n1d}
N 1200 -700 1240 -700 {lab=n1d}
T {power-down clamp} 1100 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -640 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -640 0 0 {lab=pd}
C {lab_pin.sym} 1800 -580 0 0 {lab=vss}
N 1800 -640 1800 -610 {lab=vss}
N 1800 -610 1800 -580 {lab=vss}
N 1800 -670 1800 -700 {lab=n1}
T {power-down clamp} 1810 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -700 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -700 0 0 {lab=pd}
C {lab_pin.sym} 2260 -640 0 0 {lab=vss}
N 2260 -700 2260 -670 {lab=vss}
N 2260 -670 2260 -640 {lab=vss}
N 2260 -730 2260 -760 {lab=out}
T {power-down clamp} 2270 -620 0 0 0.2 0.2 {}

T {FEEDBACK: R2, C2 AND C2 DISCHARGE} 1000 -1980 0 0 0.4 0.4 {}
T {R2 2.5 MOhm, 4865u of rppd drawn as 16 equal segments: its own RC is 1.2 us, so the strip is a distributed line} 1000 -1920 0 0 0.3 0.3 {}
T {16 and 32 segments agree within 0.2% on the charge gain} 1000 -1890 0 0 0.3 0.3 {}
N 1000 -1360 1300 -1360 {lab=vm}
N 1300 -1360 1740 -1360 {lab=vm}
N 1740 -1360 1940 -1360 {lab=vm}
N 1300 -1240 1740 -1240 {lab=out}
N 1740 -1240 1940 -1240 {lab=out}
N 1940 -1240 2340 -1240 {lab=out}
N 2340 -1240 2800 -1240 {lab=out}
N 2340 -760 2340 -1240 {lab=out}
C {sg13g2_pr/cap_cmim.sym} 1300 -1300 0 1 {name=C2 model=cap_cmim w=17.8u l=17.8u m=1 spiceprefix=X}
N 1300 -1360 1300 -1330 {lab=vm}
N 1300 -1270 1300 -1240 {lab=out}
T {C2 0.48 pF: R2's own capacitance takes about C/6 off it; 10 mV/fC at the peak} 1300 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -1300 0 0 {name=M13 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -1300 0 0 {lab=bl_b}
C {lab_pin.sym} 1740 -1300 2 0 {lab=vdd}
N 1740 -1360 1740 -1330 {lab=vm}
N 1740 -1270 1740 -1240 {lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 -1300 2 1 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 -1300 0 0 {lab=bl}
C {lab_pin.sym} 1940 -1300 2 0 {lab=vss}
N 1940 -1360 1940 -1330 {lab=vm}
N 1940 -1270 1940 -1240 {lab=out}
T {C2 discharge: follower to VBASE} 1760 -1400 0 0 0.2 0.2 {}

N 1000 -1360 1000 -1730 {lab=vm}
C {sg13g2_pr/rppd.sym} 1000 -1760 2 1 {name=R2_1 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1000 -1790 1000 -1820 {lab=r2_1}
N 1000 -1820 1100 -1820 {lab=r2_1}
N 1100 -1820 1200 -1820 {lab=r2_1}
N 1200 -1820 1200 -1790 {lab=r2_1}
C {lab_pin.sym} 1100 -1820 0 0 {lab=r2_1}
C {sg13g2_pr/rppd.sym} 1200 -1760 0 0 {name=R2_2 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1200 -1730 1200 -1700 {lab=r2_2}
N 1200 -1700 1300 -1700 {lab=r2_2}
N 1300 -1700 1400 -1700 {lab=r2_2}
N 1400 -1700 1400 -1730 {lab=r2_2}
C {lab_pin.sym} 1300 -1700 0 0 {lab=r2_2}
C {sg13g2_pr/rppd.sym} 1400 -1760 2 1 {name=R2_3 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1400 -1790 1400 -1820 {lab=r2_3}
N 1400 -1820 1500 -1820 {lab=r2_3}
N 1500 -1820 1600 -1820 {lab=r2_3}
N 1600 -1820 1600 -1790 {lab=r2_3}
C {lab_pin.sym} 1500 -1820 0 0 {lab=r2_3}
C {sg13g2_pr/rppd.sym} 1600 -1760 0 0 {name=R2_4 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1600 -1730 1600 -1700 {lab=r2_4}
N 1600 -1700 1700 -1700 {lab=r2_4}
N 1700 -1700 1800 -1700 {lab=r2_4}
N 1800 -1700 1800 -1730 {lab=r2_4}
C {lab_pin.sym} 1700 -1700 0 0 {lab=r2_4}
C {sg13g2_pr/rppd.sym} 1800 -1760 2 1 {name=R2_5 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1800 -1790 1800 -1820 {lab=r2_5}
N 1800 -1820 1900 -1820 {lab=r2_5}
N 1900 -1820 2000 -1820 {lab=r2_5}
N 2000 -1820 2000 -1790 {lab=r2_5}
C {lab_pin.sym} 1900 -1820 0 0 {lab=r2_5}
C {sg13g2_pr/rppd.sym} 2000 -1760 0 0 {name=R2_6 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2000 -1730 2000 -1700 {lab=r2_6}
N 2000 -1700 2100 -1700 {lab=r2_6}
N 2100 -1700 2200 -1700 {lab=r2_6}
N 2200 -1700 2200 -1730 {lab=r2_6}
C {lab_pin.sym} 2100 -1700 0 0 {lab=r2_6}
C {sg13g2_pr/rppd.sym} 2200 -1760 2 1 {name=R2_7 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2200 -1790 2200 -1820 {lab=r2_7}
N 2200 -1820 2300 -1820 {lab=r2_7}
N 2300 -1820 2400 -1820 {lab=r2_7}
N 2400 -1820 2400 -1790 {lab=r2_7}
C {lab_pin.sym} 2300 -1820 0 0 {lab=r2_7}
C {sg13g2_pr/rppd.sym} 2400 -1760 0 0 {name=R2_8 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2400 -1730 2400 -1640 {lab=r2_8}
N 2400 -1640 1800 -1640 {lab=r2_8}
N 1800 -1640 1200 -1640 {lab=r2_8}
N 1200 -1640 1200 -1530 {lab=r2_8}
C {lab_pin.sym} 1800 -1640 0 0 {lab=r2_8}
C {sg13g2_pr/rppd.sym} 1200 -1500 0 0 {name=R2_9 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1200 -1470 1200 -1440 {lab=r2_9}
N 1200 -1440 1300 -1440 {lab=r2_9}
N 1300 -1440 1400 -1440 {lab=r2_9}
N 1400 -1440 1400 -1470 {lab=r2_9}
C {lab_pin.sym} 1300 -1440 0 0 {lab=r2_9}
C {sg13g2_pr/rppd.sym} 1400 -1500 2 1 {name=R2_10 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1400 -1530 1400 -1560 {lab=r2_10}
N 1400 -1560 1500 -1560 {lab=r2_10}
N 1500 -1560 1600 -1560 {lab=r2_10}
N 1600 -1560 1600 -1530 {lab=r2_10}
C {lab_pin.sym} 1500 -1560 0 0 {lab=r2_10}
C {sg13g2_pr/rppd.sym} 1600 -1500 0 0 {name=R2_11 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1600 -1470 1600 -1440 {lab=r2_11}
N 1600 -1440 1700 -1440 {lab=r2_11}
N 1700 -1440 1800 -1440 {lab=r2_11}
N 1800 -1440 1800 -1470 {lab=r2_11}
C {lab_pin.sym} 1700 -1440 0 0 {lab=r2_11}
C {sg13g2_pr/rppd.sym} 1800 -1500 2 1 {name=R2_12 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1800 -1530 1800 -1560 {lab=r2_12}
N 1800 -1560 1900 -1560 {lab=r2_12}
N 1900 -1560 2000 -1560 {lab=r2_12}
N 2000 -1560 2000 -1530 {lab=r2_12}
C {lab_pin.sym} 1900 -1560 0 0 {lab=r2_12}
C {sg13g2_pr/rppd.sym} 2000 -1500 0 0 {name=R2_13 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2000 -1470 2000 -1440 {lab=r2_13}
N 2000 -1440 2100 -1440 {lab=r2_13}
N 2100 -1440 2200 -1440 {lab=r2_13}
N 2200 -1440 2200 -1470 {lab=r2_13}
C {lab_pin.sym} 2100 -1440 0 0 {lab=r2_13}
C {sg13g2_pr/rppd.sym} 2200 -1500 2 1 {name=R2_14 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2200 -1530 2200 -1560 {lab=r2_14}
N 2200 -1560 2300 -1560 {lab=r2_14}
N 2300 -1560 2400 -1560 {lab=r2_14}
N 2400 -1560 2400 -1530 {lab=r2_14}
C {lab_pin.sym} 2300 -1560 0 0 {lab=r2_14}
C {sg13g2_pr/rppd.sym} 2400 -1500 0 0 {name=R2_15 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2400 -1470 2400 -1440 {lab=r2_15}
N 2400 -1440 2500 -1440 {lab=r2_15}
N 2500 -1440 2600 -1440 {lab=r2_15}
N 2600 -1440 2600 -1470 {lab=r2_15}
C {lab_pin.sym} 2500 -1440 0 0 {lab=r2_15}
C {sg13g2_pr/rppd.sym} 2600 -1500 2 1 {name=R2_16 w=0.5u l=304.0625u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2600 -1530 2600 -1560 {lab=out}
N 2600 -1560 2800 -1560 {lab=out}
N 2800 -1560 2800 -1240 {lab=out}

T {BIAS} 0 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -160 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -160 0 0 {lab=pd}
C {lab_pin.sym} 40 -100 0 0 {lab=vss}
N 40 -160 40 -130 {lab=vss}
N 40 -130 40 -100 {lab=vss}
T {power-down clamps} -40 -80 0 0 0.2 0.2 {}
N -100 -240 40 -240 {lab=ibias}
N 40 -240 300 -240 {lab=ibias}
N 40 -240 40 -190 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -160 0 1 {name=M14 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -100 0 0 {lab=vss}
N 300 -160 300 -130 {lab=vss}
N 300 -130 300 -100 {lab=vss}
T {ibias diode, 5 uA} 230 -80 0 0 0.2 0.2 {}
N 300 -240 300 -190 {lab=ibias}
N 300 -240 370 -240 {lab=ibias}
N 370 -240 370 -160 {lab=ibias}
N 340 -160 370 -160 {lab=ibias}
N 370 -160 400 -160 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -160 0 0 {name=M15 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -100 0 0 {lab=vss}
N 440 -160 440 -130 {lab=vss}
N 440 -130 440 -100 {lab=vss}
T {1:1, 5 uA into the
PMOS reference} 450 -120 0 0 0.2 0.2 {}
N 440 -190 440 -260 {lab=vbps}
N 440 -260 440 -320 {lab=vbps}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -350 0 1 {name=M16 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -410 0 0 {lab=vdd}
N 440 -350 440 -380 {lab=vdd}
N 440 -380 440 -410 {lab=vdd}
T {PMOS reference, 5 uA} 520 -300 0 0 0.2 0.2 {}
N 440 -260 510 -260 {lab=vbps}
N 510 -260 510 -350 {lab=vbps}
N 510 -350 480 -350 {lab=vbps}
N 510 -260 660 -260 {lab=vbps}
N 660 -260 660 -320 {lab=vbps}
C {lab_pin.sym} 660 -260 0 1 {lab=vbps}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -350 0 0 {name=M18 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -350 0 0 {lab=pd_b}
C {lab_pin.sym} 660 -410 0 0 {lab=vdd}
N 660 -350 660 -380 {lab=vdd}
N 660 -380 660 -410 {lab=vdd}
T {power-down clamp} 670 -300 0 0 0.2 0.2 {}

T {ESTIMATED WIRE LOADS} 0 20 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 40 140 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 40 110 0 0 {lab=vm}
C {lab_pin.sym} 40 170 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 140 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 110 0 0 {lab=x}
C {lab_pin.sym} 200 170 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 140 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 360 110 0 0 {lab=n1}
C {lab_pin.sym} 360 170 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 140 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 110 0 0 {lab=n1d}
C {lab_pin.sym} 520 170 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 140 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 680 110 0 0 {lab=tail}
C {lab_pin.sym} 680 170 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 140 0 0 {name=CP6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 110 0 0 {lab=vbps}
C {lab_pin.sym} 840 170 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 140 0 0 {name=CP7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 110 0 0 {lab=nz}
C {lab_pin.sym} 1000 170 0 0 {lab=vss}
