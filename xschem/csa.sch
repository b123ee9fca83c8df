v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -1200 0 0 {lab=vdd}
C {iopin.sym} -1200 -1160 0 0 {lab=vss}
C {iopin.sym} -1200 -1120 0 0 {lab=in}
C {opin.sym} -1200 -1080 0 0 {lab=out}
C {ipin.sym} -1200 -1040 0 0 {lab=rst}
C {ipin.sym} -1200 -1000 0 0 {lab=rst_b}
C {ipin.sym} -1200 -960 0 0 {lab=pd}
C {ipin.sym} -1200 -920 0 0 {lab=pd_b}
C {ipin.sym} -1200 -880 0 0 {lab=ibias}
T {CSA: folded cascode, PMOS input, Cf = 2 x 100 fF cap_cmim, PMOS feedback resistor} -1200 -1400 0 0 0.4 0.4 {}
T {Junction areas: as/ad left at 0, so the kit subcircuits compute them from w and ng} -1200 -1350 0 0 0.3 0.3 {}
T {Every internal net carries a 5 fF cparasitic wire load} -1200 -1310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=M1 l=0.4u w=1500u ng=150 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -770 0 0 {lab=d1}
C {lab_pin.sym} -20 -800 0 0 {lab=in}
C {lab_pin.sym} 20 -830 0 0 {lab=vdd}
C {lab_pin.sym} 20 -800 0 0 {lab=vdd}
T {input 1500u/0.4u at 180 uA: gm 3.4 mS for the charge loss into R1, W*L = 600 um2 for 1/f} 50 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -1100 0 0 {name=M74 l=0.4u w=300u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1070 0 0 {lab=fold}
C {lab_pin.sym} -20 -1100 0 0 {lab=vci}
C {lab_pin.sym} 20 -1130 0 0 {lab=d1}
C {lab_pin.sym} 20 -1100 0 0 {lab=vdd}
T {input cascode, weak inversion: M1's drain follows vdd, so its 0.3 pF gate-drain overlap moves no charge} 50 -1065 0 0 0.2 0.2 {}
T {when vdd or vss steps; leaves about 0.4 V on M1} 50 -1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {lab=out}
C {lab_pin.sym} -20 -500 0 0 {lab=vcn}
C {lab_pin.sym} 20 -470 0 0 {lab=fold}
C {lab_pin.sym} 20 -500 0 0 {lab=vss}
T {cascode, weak inversion: low Vdsat, fast folding node} 50 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M3 l=6u w=78u ng=39 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {lab=fold}
C {lab_pin.sym} -20 -200 0 0 {lab=vbnf}
C {lab_pin.sym} 20 -170 0 0 {lab=vss}
C {lab_pin.sym} 20 -200 0 0 {lab=vss}
T {sink 39 x ref, high Vov: low gm, low noise} 50 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -800 0 0 {name=M4 l=1u w=33.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -770 0 0 {lab=pc}
C {lab_pin.sym} 380 -800 0 0 {lab=vbp}
C {lab_pin.sym} 420 -830 0 0 {lab=vdd}
C {lab_pin.sym} 420 -800 0 0 {lab=vdd}
T {output branch 12 uA, low Vdsat} 450 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=M5 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -470 0 0 {lab=out}
C {lab_pin.sym} 380 -500 0 0 {lab=vcp}
C {lab_pin.sym} 420 -530 0 0 {lab=pc}
C {lab_pin.sym} 420 -500 0 0 {lab=vdd}
T {PMOS cascode, weak inversion: keeps R1 the dominant load} 450 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -800 0 0 {name=C1 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -830 0 0 {lab=in}
C {lab_pin.sym} 800 -770 0 0 {lab=out}
T {Cf unit 100 fF, same unit as Cinj} 830 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -800 0 0 {name=C2 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -830 0 0 {lab=in}
C {lab_pin.sym} 1000 -770 0 0 {lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} -940 2400 0 0 {name=M6 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -920 2430 0 0 {lab=in}
C {lab_pin.sym} -960 2400 0 0 {lab=vrf}
C {lab_pin.sym} -920 2370 0 0 {lab=rf1}
C {lab_pin.sym} -920 2400 0 0 {lab=vdd}
T {Rf: 12 x 0.15u/100u, 0.57-0.74 GOhm, carries 100 pA unsaturated} -890 2435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -680 2400 0 0 {name=M7 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -660 2430 0 0 {lab=rf1}
C {lab_pin.sym} -700 2400 0 0 {lab=vrf}
C {lab_pin.sym} -660 2370 0 0 {lab=rf2}
C {lab_pin.sym} -660 2400 0 0 {lab=vdd}
C {sg13g2_pr/cap_cpara.sym} -420 2400 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -420 2370 0 0 {lab=rf1}
C {lab_pin.sym} -420 2430 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 2400 0 0 {name=M8 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 2430 0 0 {lab=rf2}
C {lab_pin.sym} -180 2400 0 0 {lab=vrf}
C {lab_pin.sym} -140 2370 0 0 {lab=rf3}
C {lab_pin.sym} -140 2400 0 0 {lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 100 2400 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 2370 0 0 {lab=rf2}
C {lab_pin.sym} 100 2430 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2400 0 0 {name=M9 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2430 0 0 {lab=rf3}
C {lab_pin.sym} 340 2400 0 0 {lab=vrf}
C {lab_pin.sym} 380 2370 0 0 {lab=rf4}
C {lab_pin.sym} 380 2400 0 0 {lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 620 2400 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {lab=rf3}
C {lab_pin.sym} 620 2430 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2400 0 0 {name=M10 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2430 0 0 {lab=rf4}
C {lab_pin.sym} 860 2400 0 0 {lab=vrf}
C {lab_pin.sym} 900 2370 0 0 {lab=rf5}
C {lab_pin.sym} 900 2400 0 0 {lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1140 2400 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1140 2370 0 0 {lab=rf4}
C {lab_pin.sym} 1140 2430 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2400 0 0 {name=M11 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2430 0 0 {lab=rf5}
C {lab_pin.sym} 1380 2400 0 0 {lab=vrf}
C {lab_pin.sym} 1420 2370 0 0 {lab=rf6}
C {lab_pin.sym} 1420 2400 0 0 {lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1660 2400 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1660 2370 0 0 {lab=rf5}
C {lab_pin.sym} 1660 2430 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 2400 0 0 {name=M12 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2430 0 0 {lab=rf6}
C {lab_pin.sym} 1900 2400 0 0 {lab=vrf}
C {lab_pin.sym} 1940 2370 0 0 {lab=rf7}
C {lab_pin.sym} 1940 2400 0 0 {lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2180 2400 0 0 {name=CP6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2180 2370 0 0 {lab=rf6}
C {lab_pin.sym} 2180 2430 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 2800 0 0 {name=M13 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 2830 0 0 {lab=rf7}
C {lab_pin.sym} -1220 2800 0 0 {lab=vrf}
C {lab_pin.sym} -1180 2770 0 0 {lab=rf8}
C {lab_pin.sym} -1180 2800 0 0 {lab=vdd}
C {sg13g2_pr/cap_cpara.sym} -940 2800 0 0 {name=CP7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -940 2770 0 0 {lab=rf7}
C {lab_pin.sym} -940 2830 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -680 2800 0 0 {name=M14 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -660 2830 0 0 {lab=rf8}
C {lab_pin.sym} -700 2800 0 0 {lab=vrf}
C {lab_pin.sym} -660 2770 0 0 {lab=rf9}
C {lab_pin.sym} -660 2800 0 0 {lab=vdd}
C {sg13g2_pr/cap_cpara.sym} -420 2800 0 0 {name=CP8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -420 2770 0 0 {lab=rf8}
C {lab_pin.sym} -420 2830 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 2800 0 0 {name=M15 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 2830 0 0 {lab=rf9}
C {lab_pin.sym} -180 2800 0 0 {lab=vrf}
C {lab_pin.sym} -140 2770 0 0 {lab=rf10}
C {lab_pin.sym} -140 2800 0 0 {lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 100 2800 0 0 {name=CP9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 2770 0 0 {lab=rf9}
C {lab_pin.sym} 100 2830 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2800 0 0 {name=M16 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2830 0 0 {lab=rf10}
C {lab_pin.sym} 340 2800 0 0 {lab=vrf}
C {lab_pin.sym} 380 2770 0 0 {lab=rf11}
C {lab_pin.sym} 380 2800 0 0 {lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 620 2800 0 0 {name=CP10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 2770 0 0 {lab=rf10}
C {lab_pin.sym} 620 2830 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2800 0 0 {name=M17 l=100u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2830 0 0 {lab=rf11}
C {lab_pin.sym} 860 2800 0 0 {lab=vrf}
C {lab_pin.sym} 900 2770 0 0 {lab=out}
C {lab_pin.sym} 900 2800 0 0 {lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1140 2800 0 0 {name=CP11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1140 2770 0 0 {lab=rf11}
C {lab_pin.sym} 1140 2830 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M18 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {lab=out}
C {lab_pin.sym} 780 -400 0 0 {lab=rst_b}
C {lab_pin.sym} 820 -430 0 0 {lab=in}
C {lab_pin.sym} 820 -400 0 0 {lab=vdd}
T {reset switch, small: little charge on in} 850 -365 0 0 0.2 0.2 {}
T {Reset also ties every Rf stack node to in. The stack is a GOhm RC line that would} 1300 -1000 0 0 0.3 0.3 {}
T {otherwise need tens of us to settle after power-down and bend the shaper baseline.} 1300 -970 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2800 0 0 {name=M19 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2830 0 0 {lab=rf1}
C {lab_pin.sym} 1380 2800 0 0 {lab=rst_b}
C {lab_pin.sym} 1420 2770 0 0 {lab=in}
C {lab_pin.sym} 1420 2800 0 0 {lab=vdd}
T {stack preset} 1450 2835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 2800 0 0 {name=M20 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 2830 0 0 {lab=rf2}
C {lab_pin.sym} 1640 2800 0 0 {lab=rst_b}
C {lab_pin.sym} 1680 2770 0 0 {lab=in}
C {lab_pin.sym} 1680 2800 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 2800 0 0 {name=M21 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2830 0 0 {lab=rf3}
C {lab_pin.sym} 1900 2800 0 0 {lab=rst_b}
C {lab_pin.sym} 1940 2770 0 0 {lab=in}
C {lab_pin.sym} 1940 2800 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 2800 0 0 {name=M22 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 2830 0 0 {lab=rf4}
C {lab_pin.sym} 2160 2800 0 0 {lab=rst_b}
C {lab_pin.sym} 2200 2770 0 0 {lab=in}
C {lab_pin.sym} 2200 2800 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 3200 0 0 {name=M23 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 3230 0 0 {lab=rf5}
C {lab_pin.sym} -1220 3200 0 0 {lab=rst_b}
C {lab_pin.sym} -1180 3170 0 0 {lab=in}
C {lab_pin.sym} -1180 3200 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -940 3200 0 0 {name=M24 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -920 3230 0 0 {lab=rf6}
C {lab_pin.sym} -960 3200 0 0 {lab=rst_b}
C {lab_pin.sym} -920 3170 0 0 {lab=in}
C {lab_pin.sym} -920 3200 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -680 3200 0 0 {name=M25 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -660 3230 0 0 {lab=rf7}
C {lab_pin.sym} -700 3200 0 0 {lab=rst_b}
C {lab_pin.sym} -660 3170 0 0 {lab=in}
C {lab_pin.sym} -660 3200 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 3200 0 0 {name=M26 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -400 3230 0 0 {lab=rf8}
C {lab_pin.sym} -440 3200 0 0 {lab=rst_b}
C {lab_pin.sym} -400 3170 0 0 {lab=in}
C {lab_pin.sym} -400 3200 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 3200 0 0 {name=M27 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 3230 0 0 {lab=rf9}
C {lab_pin.sym} -180 3200 0 0 {lab=rst_b}
C {lab_pin.sym} -140 3170 0 0 {lab=in}
C {lab_pin.sym} -140 3200 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3200 0 0 {name=M28 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3230 0 0 {lab=rf10}
C {lab_pin.sym} 80 3200 0 0 {lab=rst_b}
C {lab_pin.sym} 120 3170 0 0 {lab=in}
C {lab_pin.sym} 120 3200 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 3200 0 0 {name=M29 l=0.4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3230 0 0 {lab=rf11}
C {lab_pin.sym} 340 3200 0 0 {lab=rst_b}
C {lab_pin.sym} 380 3170 0 0 {lab=in}
C {lab_pin.sym} 380 3200 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -400 0 0 {name=M30 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {lab=out}
C {lab_pin.sym} 1080 -400 0 0 {lab=rst}
C {lab_pin.sym} 1120 -370 0 0 {lab=in}
C {lab_pin.sym} 1120 -400 0 0 {lab=vss}
T {reset, NMOS half} 1150 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -200 0 0 {name=M31 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {lab=ibias}
C {lab_pin.sym} -420 -200 0 0 {lab=ibias}
C {lab_pin.sym} -380 -170 0 0 {lab=vss}
C {lab_pin.sym} -380 -200 0 0 {lab=vss}
T {ibias diode, 5 uA} -350 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 200 0 0 {name=M32 l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {lab=vbp}
C {lab_pin.sym} -420 200 0 0 {lab=ibias}
C {lab_pin.sym} -380 230 0 0 {lab=vss}
C {lab_pin.sym} -380 200 0 0 {lab=vss}
T {2.5 uA leg} -350 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -800 0 0 {name=M33 l=1u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -770 0 0 {lab=vbp}
C {lab_pin.sym} -420 -800 0 0 {lab=vbp}
C {lab_pin.sym} -380 -830 0 0 {lab=vdd}
C {lab_pin.sym} -380 -800 0 0 {lab=vdd}
T {PMOS reference diode} -350 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -500 0 0 {name=M34 l=1u w=5.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -470 0 0 {lab=vcn}
C {lab_pin.sym} -420 -500 0 0 {lab=vbp}
C {lab_pin.sym} -380 -530 0 0 {lab=vdd}
C {lab_pin.sym} -380 -500 0 0 {lab=vdd}
T {2 uA into cascode diode} -350 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M35 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {lab=vcn}
C {lab_pin.sym} 380 -200 0 0 {lab=vcn}
C {lab_pin.sym} 420 -170 0 0 {lab=vcm}
C {lab_pin.sym} 420 -200 0 0 {lab=vss}
T {two stacked diodes: low-impedance, quiet vcn} 450 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M36 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {lab=vcm}
C {lab_pin.sym} 380 100 0 0 {lab=vcm}
C {lab_pin.sym} 420 130 0 0 {lab=vss}
C {lab_pin.sym} 420 100 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -700 200 0 0 {name=M37 l=6u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -680 170 0 0 {lab=vcp}
C {lab_pin.sym} -720 200 0 0 {lab=ibias}
C {lab_pin.sym} -680 230 0 0 {lab=vss}
C {lab_pin.sym} -680 200 0 0 {lab=vss}
T {1 uA leg} -650 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -800 0 0 {name=M38 l=3u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -770 0 0 {lab=vcp}
C {lab_pin.sym} -720 -800 0 0 {lab=vcp}
C {lab_pin.sym} -680 -830 0 0 {lab=vdd}
C {lab_pin.sym} -680 -800 0 0 {lab=vdd}
T {cascode bias: leaves 0.2 V on the load source} -650 -765 0 0 0.2 0.2 {}
T {The sink mirrors the ibias diode 26 times, so its gate is filtered below the shaper band.} -1200 1300 0 0 0.3 0.3 {}
T {rst bypasses the filter, which is then settled before the reset opens.} -1200 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 3200 0 0 {name=M39 l=200u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3230 0 0 {lab=flt1}
C {lab_pin.sym} 600 3200 0 0 {lab=vss}
C {lab_pin.sym} 640 3170 0 0 {lab=ibias}
C {lab_pin.sym} 640 3200 0 0 {lab=ibias}
T {filter resistor, own well at ibias, gate on vss: a gate on pd kicked ibias below vss at wake} 670 3235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 3200 0 0 {name=M40 l=200u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3230 0 0 {lab=flt2}
C {lab_pin.sym} 860 3200 0 0 {lab=vss}
C {lab_pin.sym} 900 3170 0 0 {lab=flt1}
C {lab_pin.sym} 900 3200 0 0 {lab=ibias}
C {sg13g2_pr/cap_cpara.sym} 1140 3200 0 0 {name=CP12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1140 3170 0 0 {lab=flt1}
C {lab_pin.sym} 1140 3230 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 3200 0 0 {name=M41 l=200u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3230 0 0 {lab=flt3}
C {lab_pin.sym} 1380 3200 0 0 {lab=vss}
C {lab_pin.sym} 1420 3170 0 0 {lab=flt2}
C {lab_pin.sym} 1420 3200 0 0 {lab=ibias}
C {sg13g2_pr/cap_cpara.sym} 1660 3200 0 0 {name=CP13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1660 3170 0 0 {lab=flt2}
C {lab_pin.sym} 1660 3230 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 3200 0 0 {name=M42 l=200u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 3230 0 0 {lab=flt4}
C {lab_pin.sym} 1900 3200 0 0 {lab=vss}
C {lab_pin.sym} 1940 3170 0 0 {lab=flt3}
C {lab_pin.sym} 1940 3200 0 0 {lab=ibias}
C {sg13g2_pr/cap_cpara.sym} 2180 3200 0 0 {name=CP14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2180 3170 0 0 {lab=flt3}
C {lab_pin.sym} 2180 3230 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 3600 0 0 {name=M43 l=200u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 3630 0 0 {lab=vbnf}
C {lab_pin.sym} -1220 3600 0 0 {lab=vss}
C {lab_pin.sym} -1180 3570 0 0 {lab=flt4}
C {lab_pin.sym} -1180 3600 0 0 {lab=ibias}
C {sg13g2_pr/cap_cpara.sym} -940 3600 0 0 {name=CP15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -940 3570 0 0 {lab=flt4}
C {lab_pin.sym} -940 3630 0 0 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 900 0 0 {name=C3 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} -400 870 0 0 {lab=vbnf}
C {lab_pin.sym} -400 930 0 0 {lab=vss}
T {5 pF} -370 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -680 3600 0 0 {name=M44 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -660 3570 0 0 {lab=flt1}
C {lab_pin.sym} -700 3600 0 0 {lab=rst}
C {lab_pin.sym} -660 3630 0 0 {lab=ibias}
C {lab_pin.sym} -660 3600 0 0 {lab=vss}
T {reset presets every filter node to ibias} -630 3635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 3600 0 0 {name=M45 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -400 3570 0 0 {lab=flt2}
C {lab_pin.sym} -440 3600 0 0 {lab=rst}
C {lab_pin.sym} -400 3630 0 0 {lab=ibias}
C {lab_pin.sym} -400 3600 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 3600 0 0 {name=M46 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -140 3570 0 0 {lab=flt3}
C {lab_pin.sym} -180 3600 0 0 {lab=rst}
C {lab_pin.sym} -140 3630 0 0 {lab=ibias}
C {lab_pin.sym} -140 3600 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3600 0 0 {name=M47 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3570 0 0 {lab=flt4}
C {lab_pin.sym} 80 3600 0 0 {lab=rst}
C {lab_pin.sym} 120 3630 0 0 {lab=ibias}
C {lab_pin.sym} 120 3600 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 3600 0 0 {name=M48 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3570 0 0 {lab=vbnf}
C {lab_pin.sym} 340 3600 0 0 {lab=rst}
C {lab_pin.sym} 380 3630 0 0 {lab=ibias}
C {lab_pin.sym} 380 3600 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M49 l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {lab=va}
C {lab_pin.sym} -20 300 0 0 {lab=va}
C {lab_pin.sym} 20 270 0 0 {lab=vdd}
C {lab_pin.sym} 20 300 0 0 {lab=vdd}
T {input replica at the input current density: va tracks in} 50 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 3600 0 0 {name=M50 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3630 0 0 {lab=vrf}
C {lab_pin.sym} 600 3600 0 0 {lab=vrf}
C {lab_pin.sym} 640 3570 0 0 {lab=va}
C {lab_pin.sym} 640 3600 0 0 {lab=vdd}
T {Rf replica, 16 x 0.15u/2.5u at 1.2 uA} 670 3635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 3600 0 0 {name=M51 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3630 0 0 {lab=vrf}
C {lab_pin.sym} 860 3600 0 0 {lab=vrf}
C {lab_pin.sym} 900 3570 0 0 {lab=va}
C {lab_pin.sym} 900 3600 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 3600 0 0 {name=M52 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 3630 0 0 {lab=vrf}
C {lab_pin.sym} 1120 3600 0 0 {lab=vrf}
C {lab_pin.sym} 1160 3570 0 0 {lab=va}
C {lab_pin.sym} 1160 3600 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 3600 0 0 {name=M53 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3630 0 0 {lab=vrf}
C {lab_pin.sym} 1380 3600 0 0 {lab=vrf}
C {lab_pin.sym} 1420 3570 0 0 {lab=va}
C {lab_pin.sym} 1420 3600 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 3600 0 0 {name=M54 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 3630 0 0 {lab=vrf}
C {lab_pin.sym} 1640 3600 0 0 {lab=vrf}
C {lab_pin.sym} 1680 3570 0 0 {lab=va}
C {lab_pin.sym} 1680 3600 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 3600 0 0 {name=M55 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 3630 0 0 {lab=vrf}
C {lab_pin.sym} 1900 3600 0 0 {lab=vrf}
C {lab_pin.sym} 1940 3570 0 0 {lab=va}
C {lab_pin.sym} 1940 3600 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 3600 0 0 {name=M56 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 3630 0 0 {lab=vrf}
C {lab_pin.sym} 2160 3600 0 0 {lab=vrf}
C {lab_pin.sym} 2200 3570 0 0 {lab=va}
C {lab_pin.sym} 2200 3600 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 4000 0 0 {name=M57 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 4030 0 0 {lab=vrf}
C {lab_pin.sym} -1220 4000 0 0 {lab=vrf}
C {lab_pin.sym} -1180 3970 0 0 {lab=va}
C {lab_pin.sym} -1180 4000 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -940 4000 0 0 {name=M58 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -920 4030 0 0 {lab=vrf}
C {lab_pin.sym} -960 4000 0 0 {lab=vrf}
C {lab_pin.sym} -920 3970 0 0 {lab=va}
C {lab_pin.sym} -920 4000 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -680 4000 0 0 {name=M59 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -660 4030 0 0 {lab=vrf}
C {lab_pin.sym} -700 4000 0 0 {lab=vrf}
C {lab_pin.sym} -660 3970 0 0 {lab=va}
C {lab_pin.sym} -660 4000 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 4000 0 0 {name=M60 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -400 4030 0 0 {lab=vrf}
C {lab_pin.sym} -440 4000 0 0 {lab=vrf}
C {lab_pin.sym} -400 3970 0 0 {lab=va}
C {lab_pin.sym} -400 4000 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 4000 0 0 {name=M61 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -140 4030 0 0 {lab=vrf}
C {lab_pin.sym} -180 4000 0 0 {lab=vrf}
C {lab_pin.sym} -140 3970 0 0 {lab=va}
C {lab_pin.sym} -140 4000 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 4000 0 0 {name=M62 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4030 0 0 {lab=vrf}
C {lab_pin.sym} 80 4000 0 0 {lab=vrf}
C {lab_pin.sym} 120 3970 0 0 {lab=va}
C {lab_pin.sym} 120 4000 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 4000 0 0 {name=M63 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 4030 0 0 {lab=vrf}
C {lab_pin.sym} 340 4000 0 0 {lab=vrf}
C {lab_pin.sym} 380 3970 0 0 {lab=va}
C {lab_pin.sym} 380 4000 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 4000 0 0 {name=M64 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4030 0 0 {lab=vrf}
C {lab_pin.sym} 600 4000 0 0 {lab=vrf}
C {lab_pin.sym} 640 3970 0 0 {lab=va}
C {lab_pin.sym} 640 4000 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 4000 0 0 {name=M65 l=2.5u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 4030 0 0 {lab=vrf}
C {lab_pin.sym} 860 4000 0 0 {lab=vrf}
C {lab_pin.sym} 900 3970 0 0 {lab=va}
C {lab_pin.sym} 900 4000 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M66 l=15u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {lab=vrf}
C {lab_pin.sym} -20 800 0 0 {lab=ibias}
C {lab_pin.sym} 20 830 0 0 {lab=vss}
C {lab_pin.sym} 20 800 0 0 {lab=vss}
T {1.2 uA over k = 7700 sets the Rf limit near 150 pA} 50 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 400 0 0 {name=M67 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 370 0 0 {lab=ibias}
C {lab_pin.sym} -820 400 0 0 {lab=pd}
C {lab_pin.sym} -780 430 0 0 {lab=vss}
C {lab_pin.sym} -780 400 0 0 {lab=vss}
T {power-down clamps} -750 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 700 0 0 {name=M68 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -780 670 0 0 {lab=vcn}
C {lab_pin.sym} -820 700 0 0 {lab=pd}
C {lab_pin.sym} -780 730 0 0 {lab=vss}
C {lab_pin.sym} -780 700 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 400 0 0 {name=M69 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 430 0 0 {lab=vbp}
C {lab_pin.sym} -520 400 0 0 {lab=pd_b}
C {lab_pin.sym} -480 370 0 0 {lab=vdd}
C {lab_pin.sym} -480 400 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 700 0 0 {name=M70 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -480 730 0 0 {lab=out}
C {lab_pin.sym} -520 700 0 0 {lab=pd_b}
C {lab_pin.sym} -480 670 0 0 {lab=vdd}
C {lab_pin.sym} -480 700 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 400 0 0 {name=M71 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 430 0 0 {lab=vrf}
C {lab_pin.sym} -220 400 0 0 {lab=pd_b}
C {lab_pin.sym} -180 370 0 0 {lab=vdd}
C {lab_pin.sym} -180 400 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 700 0 0 {name=M72 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 730 0 0 {lab=va}
C {lab_pin.sym} -220 700 0 0 {lab=pd_b}
C {lab_pin.sym} -180 670 0 0 {lab=vdd}
C {lab_pin.sym} -180 700 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 700 0 0 {name=M73 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 730 0 0 {lab=vcp}
C {lab_pin.sym} 80 700 0 0 {lab=pd_b}
C {lab_pin.sym} 120 670 0 0 {lab=vdd}
C {lab_pin.sym} 120 700 0 0 {lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1140 4000 0 0 {name=CP16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1140 3970 0 0 {lab=fold}
C {lab_pin.sym} 1140 4030 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 4000 0 0 {name=CP17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 3970 0 0 {lab=vbp}
C {lab_pin.sym} 1400 4030 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 4000 0 0 {name=CP18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1660 3970 0 0 {lab=vcn}
C {lab_pin.sym} 1660 4030 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 4000 0 0 {name=CP19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 3970 0 0 {lab=va}
C {lab_pin.sym} 1920 4030 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2180 4000 0 0 {name=CP20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2180 3970 0 0 {lab=vrf}
C {lab_pin.sym} 2180 4030 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1200 4400 0 0 {name=CP21 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -1200 4370 0 0 {lab=pc}
C {lab_pin.sym} -1200 4430 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -940 4400 0 0 {name=CP22 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -940 4370 0 0 {lab=vcp}
C {lab_pin.sym} -940 4430 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -680 4400 0 0 {name=CP23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -680 4370 0 0 {lab=vbnf}
C {lab_pin.sym} -680 4430 0 0 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -420 4400 0 0 {name=CP24 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -160 4400 0 0 {name=CP25 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -160 4370 0 0 {lab=d1}
C {lab_pin.sym} -160 4430 0 0 {lab=vss}
C {lab_pin.sym} -420 4370 0 0 {lab=vcm}
C {lab_pin.sym} -420 4430 0 0 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 200 0 0 {name=M75 l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 170 0 0 {lab=vci}
C {lab_pin.sym} -1020 200 0 0 {lab=ibias}
C {lab_pin.sym} -980 230 0 0 {lab=vss}
C {lab_pin.sym} -980 200 0 0 {lab=vss}
T {5 uA leg} -950 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 -800 0 0 {name=M76 l=3u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -980 -770 0 0 {lab=vci}
C {lab_pin.sym} -1020 -800 0 0 {lab=vci}
C {lab_pin.sym} -980 -830 0 0 {lab=vdd}
C {lab_pin.sym} -980 -800 0 0 {lab=vdd}
T {input cascode bias, its own leg: settles with the bias, ahead of the CSA reset's release} -950 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1000 700 0 0 {name=M77 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -980 730 0 0 {lab=vci}
C {lab_pin.sym} -1020 700 0 0 {lab=pd_b}
C {lab_pin.sym} -980 670 0 0 {lab=vdd}
C {lab_pin.sym} -980 700 0 0 {lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 100 4400 0 0 {name=CP26 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 100 4370 0 0 {lab=vci}
C {lab_pin.sym} 100 4430 0 0 {lab=vss}
