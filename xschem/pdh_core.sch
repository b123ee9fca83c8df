v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -260 -830 0 0 0.4 0.4 {}
C {iopin.sym} -200 -760 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -720 0 0 {name=p2 lab=vss}
C {ipin.sym} 200 -180 0 0 {name=p3 lab=in}
C {opin.sym} 5300 -420 0 0 {name=p4 lab=out}
C {opin.sym} 4700 -520 0 0 {name=p5 lab=vg}
C {ipin.sym} 4760 -480 0 0 {name=p6 lab=vbl}
C {ipin.sym} -200 -680 0 0 {name=p7 lab=s1}
C {ipin.sym} -200 -640 0 0 {name=p8 lab=s1_b}
C {ipin.sym} -200 -600 0 0 {name=p9 lab=s2}
C {ipin.sym} -200 -560 0 0 {name=p10 lab=s2_b}
C {ipin.sym} -200 -520 0 0 {name=p11 lab=s3}
C {ipin.sym} -200 -480 0 0 {name=p12 lab=s3_b}
C {ipin.sym} -200 -440 0 0 {name=p13 lab=s4}
C {ipin.sym} -200 -400 0 0 {name=p14 lab=s4_b}
C {ipin.sym} -200 -360 0 0 {name=p15 lab=s5}
C {ipin.sym} -200 -320 0 0 {name=p16 lab=s5_b}
C {ipin.sym} -200 -280 0 0 {name=p17 lab=s6}
C {ipin.sym} -200 -240 0 0 {name=p18 lab=s6_b}
C {ipin.sym} -200 -200 0 0 {name=p19 lab=pd}
C {ipin.sym} -200 -160 0 0 {name=p20 lab=pd_b}
C {ipin.sym} -40 540 0 0 {name=p21 lab=ibias}
T {s5 and s6_b are not used: S5 is a PMOS to vdd and S6 an NMOS to vbl.} -260 -120 0 0 0.15 0.15 {}

T {INPUT SWITCH S1} 240 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -240 0 0 {name=MS1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -240 0 0 {name=l1 lab=s1}
C {lab_pin.sym} 400 -240 2 0 {name=l2 lab=vss}
T {S1} 410 -198 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -240 2 1 {name=MS1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -240 0 0 {name=l3 lab=s1_b}
C {lab_pin.sym} 620 -240 2 0 {name=l4 lab=vdd}
T {S1} 630 -198 0 0 0.15 0.15 {}
N 200 -180 400 -180 {lab=in}
N 400 -180 620 -180 {lab=in}
N 400 -210 400 -180 {lab=in}
N 620 -210 620 -180 {lab=in}
N 400 -270 400 -300 {lab=inn}
N 400 -300 620 -300 {lab=inn}
N 620 -300 620 -270 {lab=inn}
N 620 -300 1000 -300 {lab=inn}
C {lab_pin.sym} 400 -300 0 0 {name=l5 lab=inn}

T {PMOS INPUT PAIR AND TAILS} 500 -860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -720 0 0 {name=MTPB l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -720 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 1000 -770 0 0 {name=l11 lab=vdd}
N 1000 -720 1000 -750 {lab=vdd}
N 1000 -750 1000 -770 {lab=vdd}
T {as MTPA} 1010 -678 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -720 0 0 {name=MTPA l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -720 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 1800 -770 0 0 {name=l13 lab=vdd}
N 1800 -720 1800 -750 {lab=vdd}
N 1800 -750 1800 -770 {lab=vdd}
T {split tail 7.5 uA} 1810 -678 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -560 0 1 {name=MPB1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -560 0 0 {name=l14 lab=vdd}
T {common-centroid half} 930 -518 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -560 0 0 {name=MPB2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -560 2 0 {name=l15 lab=vdd}
T {common-centroid half} 1070 -518 0 0 0.15 0.15 {}
N 980 -560 1000 -560 {lab=inn}
N 1000 -560 1020 -560 {lab=inn}
N 1000 -560 1000 -300 {lab=inn}
N 940 -590 940 -620 {lab=psb}
N 940 -620 1000 -620 {lab=psb}
N 1000 -620 1060 -620 {lab=psb}
N 1060 -620 1060 -590 {lab=psb}
N 1000 -620 1000 -690 {lab=psb}
N 1060 -620 1400 -620 {lab=psb}
C {lab_pin.sym} 940 -620 0 0 {name=l16 lab=psb}
N 940 -530 940 -500 {lab=pb}
N 940 -500 1060 -500 {lab=pb}
N 1060 -500 1060 -530 {lab=pb}
N 1060 -500 1060 -440 {lab=pb}
N 1060 -440 2180 -440 {lab=pb}
C {lab_pin.sym} 940 -500 0 0 {name=l17 lab=pb}
C {sg13g2_pr/rppd.sym} 1400 -650 0 0 {name=RDP w=0.5u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {light degeneration 1.6 kohm} 1410 -598 0 0 0.15 0.15 {}
N 1400 -680 1740 -680 {lab=psa}
N 1740 -680 1740 -620 {lab=psa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -560 0 1 {name=MPA1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -560 0 0 {name=l18 lab=vdd}
T {PMOS pair half, weak inversion at 3.75 uA} 1730 -518 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -560 0 0 {name=MPA2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -560 2 0 {name=l19 lab=vdd}
T {common-centroid half} 1870 -518 0 0 0.15 0.15 {}
N 1780 -560 1800 -560 {lab=hold}
N 1800 -560 1820 -560 {lab=hold}
N 1800 -560 1800 -480 {lab=hold}
C {lab_pin.sym} 1800 -480 0 0 {name=l20 lab=hold}
N 1740 -590 1740 -620 {lab=psa}
N 1740 -620 1800 -620 {lab=psa}
N 1800 -620 1860 -620 {lab=psa}
N 1860 -620 1860 -590 {lab=psa}
N 1800 -620 1800 -690 {lab=psa}
C {lab_pin.sym} 1860 -620 0 1 {name=l21 lab=psa}
N 1740 -530 1740 -500 {lab=pa}
N 1740 -500 1860 -500 {lab=pa}
N 1860 -500 1860 -530 {lab=pa}
N 1860 -500 1860 -460 {lab=pa}
N 1860 -460 2540 -460 {lab=pa}
C {lab_pin.sym} 1740 -500 0 0 {name=l22 lab=pa}

T {NMOS INPUT PAIR AND TAILS} 440 40 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 1 {name=MNB1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l30 lab=vss}
T {common-centroid half} 930 42 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MNB2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 0 2 0 {name=l31 lab=vss}
T {common-centroid half} 1070 42 0 0 0.15 0.15 {}
N 980 0 1000 0 {lab=inn}
N 1000 0 1020 0 {lab=inn}
N 1000 -300 1000 0 {lab=inn}
N 940 -30 940 -60 {lab=nb}
N 940 -60 1060 -60 {lab=nb}
N 1060 -60 1060 -30 {lab=nb}
N 1060 -60 1060 -120 {lab=nb}
N 1060 -120 2180 -120 {lab=nb}
C {lab_pin.sym} 940 -60 0 0 {name=l32 lab=nb}
N 940 30 940 60 {lab=nsb}
N 940 60 1000 60 {lab=nsb}
N 1000 60 1060 60 {lab=nsb}
N 1060 60 1060 30 {lab=nsb}
N 1000 60 1000 150 {lab=nsb}
N 1060 60 1060 120 {lab=nsb}
N 1060 120 1400 120 {lab=nsb}
N 840 150 840 60 {lab=nsb}
N 840 60 940 60 {lab=nsb}
C {lab_pin.sym} 840 60 0 0 {name=l33 lab=nsb}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 180 0 0 {name=MKB l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 180 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 840 230 0 0 {name=l35 lab=vss}
N 840 180 840 210 {lab=vss}
N 840 210 840 230 {lab=vss}
T {keeper 0.5 uA} 850 222 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 180 0 0 {name=MTNB l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 180 0 0 {name=l36 lab=swb}
C {lab_pin.sym} 1000 230 0 0 {name=l37 lab=vss}
N 1000 180 1000 210 {lab=vss}
N 1000 210 1000 230 {lab=vss}
T {as MTNA} 1010 222 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 90 0 0 {name=RDN w=0.5u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
T {light degeneration 1.6 kohm} 1410 142 0 0 0.15 0.15 {}
N 1400 60 1740 60 {lab=nsa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 0 0 1 {name=MNA1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 0 0 0 {name=l38 lab=vss}
T {NMOS pair half, weak inversion at 3.75 uA} 1730 42 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 0 0 0 {name=MNA2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 0 2 0 {name=l39 lab=vss}
T {common-centroid half} 1870 42 0 0 0.15 0.15 {}
N 1780 0 1800 0 {lab=hold}
N 1800 0 1820 0 {lab=hold}
N 1800 0 1800 -80 {lab=hold}
C {lab_pin.sym} 1800 -80 0 0 {name=l40 lab=hold}
N 1740 -30 1740 -60 {lab=na}
N 1740 -60 1860 -60 {lab=na}
N 1860 -60 1860 -30 {lab=na}
N 1860 -60 1860 -100 {lab=na}
N 1860 -100 2540 -100 {lab=na}
C {lab_pin.sym} 1740 -60 0 0 {name=l41 lab=na}
N 1740 30 1740 60 {lab=nsa}
N 1740 60 1800 60 {lab=nsa}
N 1800 60 1860 60 {lab=nsa}
N 1860 60 1860 30 {lab=nsa}
N 1800 60 1800 150 {lab=nsa}
N 1960 150 1960 60 {lab=nsa}
N 1960 60 1860 60 {lab=nsa}
C {lab_pin.sym} 1960 60 0 1 {name=l42 lab=nsa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 180 0 0 {name=MTNA l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 180 0 0 {name=l43 lab=swa}
C {lab_pin.sym} 1800 230 0 0 {name=l44 lab=vss}
N 1800 180 1800 210 {lab=vss}
N 1800 210 1800 230 {lab=vss}
T {NMOS tail takes what
the PMOS pair lets go} 1810 222 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 180 0 0 {name=MKA l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 180 0 0 {name=l45 lab=ibias}
C {lab_pin.sym} 1960 230 0 0 {name=l46 lab=vss}
N 1960 180 1960 210 {lab=vss}
N 1960 210 1960 230 {lab=vss}
T {keeper 0.5 uA} 1970 222 0 0 0.15 0.15 {}

T {FOLDED SUMMING STAGE} 2160 -720 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -560 0 1 {name=MDPR l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -610 0 0 {name=l50 lab=vdd}
N 2680 -560 2680 -590 {lab=vdd}
N 2680 -590 2680 -610 {lab=vdd}
T {diode for MXPR, 1:1} 2670 -518 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -560 0 0 {name=MXPR l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -610 0 0 {name=l51 lab=vdd}
N 2820 -560 2820 -590 {lab=vdd}
N 2820 -590 2820 -610 {lab=vdd}
T {sources Ja into x} 2830 -518 0 0 0.15 0.15 {}
N 2720 -560 2750 -560 {lab=pr}
N 2750 -560 2780 -560 {lab=pr}
N 2680 -510 2750 -510 {lab=pr}
N 2750 -510 2750 -560 {lab=pr}
N 2680 -530 2680 -510 {lab=pr}
N 2680 -510 2680 -390 {lab=pr}
C {lab_pin.sym} 2750 -510 0 1 {name=l52 lab=pr}
N 2820 -530 2820 -500 {lab=x}
N 2820 -500 2900 -500 {lab=x}
C {lab_pin.sym} 2900 -500 0 1 {name=l53 lab=x}

C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -360 0 1 {name=MDPB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -310 0 1 {name=l54 lab=vss}
N 2180 -360 2180 -330 {lab=vss}
N 2180 -330 2180 -310 {lab=vss}
T {PMOS pair load} 2170 -318 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -360 0 0 {name=MXPB l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -310 0 0 {name=l55 lab=vss}
N 2320 -360 2320 -330 {lab=vss}
N 2320 -330 2320 -310 {lab=vss}
T {sinks Jb from x} 2330 -318 0 0 0.15 0.15 {}
N 2180 -440 2180 -410 {lab=pb}
N 2180 -410 2180 -390 {lab=pb}
N 2180 -410 2250 -410 {lab=pb}
N 2250 -410 2250 -360 {lab=pb}
N 2220 -360 2250 -360 {lab=pb}
N 2250 -360 2280 -360 {lab=pb}
N 2320 -390 2320 -420 {lab=x}
N 2320 -420 2900 -420 {lab=x}

C {sg13g2_pr/sg13_hv_nmos.sym} 2560 -360 0 1 {name=MDPA l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -310 0 1 {name=l56 lab=vss}
N 2540 -360 2540 -330 {lab=vss}
N 2540 -330 2540 -310 {lab=vss}
T {PMOS pair load} 2530 -318 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 -360 0 0 {name=MRPA l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -310 0 0 {name=l57 lab=vss}
N 2680 -360 2680 -330 {lab=vss}
N 2680 -330 2680 -310 {lab=vss}
T {Ja to PMOS mirror} 2690 -318 0 0 0.15 0.15 {}
N 2540 -460 2540 -410 {lab=pa}
N 2540 -410 2540 -390 {lab=pa}
N 2540 -410 2610 -410 {lab=pa}
N 2610 -410 2610 -360 {lab=pa}
N 2580 -360 2610 -360 {lab=pa}
N 2610 -360 2640 -360 {lab=pa}

C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -200 0 1 {name=MDB l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -250 0 0 {name=l58 lab=vdd}
N 2180 -200 2180 -230 {lab=vdd}
N 2180 -230 2180 -250 {lab=vdd}
T {NMOS pair load} 2170 -158 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -200 0 0 {name=MXB l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -250 0 0 {name=l59 lab=vdd}
N 2320 -200 2320 -230 {lab=vdd}
N 2320 -230 2320 -250 {lab=vdd}
T {sources Ib into x} 2330 -158 0 0 0.15 0.15 {}
N 2180 -120 2180 -150 {lab=nb}
N 2180 -150 2180 -170 {lab=nb}
N 2180 -150 2250 -150 {lab=nb}
N 2250 -150 2250 -200 {lab=nb}
N 2220 -200 2250 -200 {lab=nb}
N 2250 -200 2280 -200 {lab=nb}
N 2320 -170 2320 -140 {lab=x}
N 2320 -140 2900 -140 {lab=x}

C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -200 0 1 {name=MDA l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -250 0 0 {name=l60 lab=vdd}
N 2540 -200 2540 -230 {lab=vdd}
N 2540 -230 2540 -250 {lab=vdd}
T {NMOS pair load, wide for
headroom at high input} 2530 -158 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 -200 0 0 {name=MRA l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -250 0 0 {name=l61 lab=vdd}
N 2680 -200 2680 -230 {lab=vdd}
N 2680 -230 2680 -250 {lab=vdd}
T {Ia to NMOS mirror} 2690 -158 0 0 0.15 0.15 {}
N 2540 -100 2540 -150 {lab=na}
N 2540 -150 2540 -170 {lab=na}
N 2540 -150 2610 -150 {lab=na}
N 2610 -150 2610 -200 {lab=na}
N 2580 -200 2610 -200 {lab=na}
N 2610 -200 2640 -200 {lab=na}
N 2680 -170 2680 -50 {lab=nr}

C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 1 {name=MDR l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 50 0 1 {name=l62 lab=vss}
N 2680 0 2680 30 {lab=vss}
N 2680 30 2680 50 {lab=vss}
T {diode for MXR, 1:1} 2670 42 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MXR l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 50 0 0 {name=l63 lab=vss}
N 2820 0 2820 30 {lab=vss}
N 2820 30 2820 50 {lab=vss}
T {sinks Ia from x} 2830 42 0 0 0.15 0.15 {}
N 2680 -50 2680 -30 {lab=nr}
N 2680 -50 2750 -50 {lab=nr}
N 2750 -50 2750 0 {lab=nr}
N 2720 0 2750 0 {lab=nr}
N 2750 0 2780 0 {lab=nr}
C {lab_pin.sym} 2750 -50 0 1 {name=l64 lab=nr}
N 2820 -30 2820 -60 {lab=x}
N 2820 -60 2900 -60 {lab=x}
N 2900 -500 2900 -420 {lab=x}
N 2900 -420 2900 -300 {lab=x}
N 2900 -300 2900 -140 {lab=x}
N 2900 -140 2900 -60 {lab=x}

T {CLASS-AB OUTPUT STAGE} 3000 -720 0 0 0.4 0.4 {}
N 2900 -300 3120 -300 {lab=x}
T {x sums Ib + Ja - Ia - Jb} 2910 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -360 0 0 {name=MSN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -360 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 3120 -360 2 0 {name=l71 lab=vss}
T {class-AB split, source side} 3130 -318 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -240 0 0 {name=MSP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -240 0 0 {name=l72 lab=vbp}
N 3120 -240 3120 -270 {lab=x}
T {class-AB split, sink side} 3130 -198 0 0 0.15 0.15 {}
N 3120 -330 3120 -300 {lab=x}
N 3120 -300 3120 -270 {lab=x}

C {sg13g2_pr/sg13_hv_pmos.sym} 3140 -560 0 1 {name=MDP l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -610 0 0 {name=l73 lab=vdd}
N 3120 -560 3120 -590 {lab=vdd}
N 3120 -590 3120 -610 {lab=vdd}
T {source mirror input, 1:1} 3110 -518 0 1 0.15 0.15 {}
N 3120 -530 3120 -510 {lab=gp}
N 3120 -510 3120 -440 {lab=gp}
N 3120 -440 3120 -390 {lab=gp}
N 3120 -510 3190 -510 {lab=gp}
N 3190 -510 3190 -560 {lab=gp}
N 3160 -560 3190 -560 {lab=gp}
N 3190 -560 3220 -560 {lab=gp}
C {lab_pin.sym} 3190 -510 0 1 {name=l74 lab=gp}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -470 0 0 {name=MPD4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -470 0 0 {name=l75 lab=pd_b}
C {lab_pin.sym} 3020 -520 0 0 {name=l76 lab=vdd}
N 3020 -470 3020 -500 {lab=vdd}
N 3020 -500 3020 -520 {lab=vdd}
N 3020 -440 3120 -440 {lab=gp}
T {power-down park} 3030 -398 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3140 -40 0 1 {name=MDN l=1.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 10 0 1 {name=l77 lab=vss}
N 3120 -40 3120 -10 {lab=vss}
N 3120 -10 3120 10 {lab=vss}
T {sink mirror input, 1:1} 3110 2 0 1 0.15 0.15 {}
N 3120 -210 3120 -160 {lab=gn}
N 3120 -160 3120 -90 {lab=gn}
N 3120 -90 3120 -70 {lab=gn}
N 3120 -90 3190 -90 {lab=gn}
N 3190 -90 3190 -40 {lab=gn}
N 3160 -40 3190 -40 {lab=gn}
N 3190 -40 3220 -40 {lab=gn}
C {lab_pin.sym} 3190 -90 0 1 {name=l78 lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -130 0 0 {name=MPD3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -130 0 0 {name=l79 lab=pd}
C {lab_pin.sym} 3020 -80 0 0 {name=l80 lab=vss}
N 3020 -130 3020 -100 {lab=vss}
N 3020 -100 3020 -80 {lab=vss}
N 3020 -160 3120 -160 {lab=gn}
T {power-down park} 3030 -88 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -560 0 0 {name=MPO1 l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3260 -610 0 0 {name=l81 lab=vdd}
N 3260 -560 3260 -590 {lab=vdd}
N 3260 -590 3260 -610 {lab=vdd}
T {source unit} 3270 -518 0 0 0.15 0.15 {}
N 3260 -530 3260 -500 {lab=op}
N 3260 -500 3260 -470 {lab=op}
C {lab_pin.sym} 3260 -500 0 1 {name=l82 lab=op}
C {sg13g2_pr/sg13_hv_pmos.sym} 3240 -440 0 0 {name=MPOC l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -440 0 0 {name=l83 lab=vcp}
C {lab_pin.sym} 3260 -440 2 0 {name=l84 lab=vdd}
T {cascode, two fingers
for low vg load} 3270 -398 0 0 0.15 0.15 {}
N 3260 -410 3260 -380 {lab=ota}
N 3260 -380 3260 -300 {lab=ota}
N 3260 -300 3260 -220 {lab=ota}
N 3260 -220 3260 -190 {lab=ota}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 -160 0 0 {name=MNOC l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -160 0 0 {name=l85 lab=vcn}
C {lab_pin.sym} 3260 -160 2 0 {name=l86 lab=vss}
T {cascode, narrow
for low vg load} 3270 -118 0 0 0.15 0.15 {}
N 3260 -130 3260 -100 {lab=on}
N 3260 -100 3260 -70 {lab=on}
C {lab_pin.sym} 3260 -100 0 1 {name=l87 lab=on}
C {sg13g2_pr/sg13_hv_nmos.sym} 3240 -40 0 0 {name=MNO1 l=1.5u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 10 0 0 {name=l88 lab=vss}
N 3260 -40 3260 -10 {lab=vss}
N 3260 -10 3260 10 {lab=vss}
T {sink unit} 3270 2 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 3520 -560 0 1 {name=MPB l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3500 -610 0 0 {name=l89 lab=vdd}
N 3500 -560 3500 -590 {lab=vdd}
N 3500 -590 3500 -610 {lab=vdd}
T {source booster} 3490 -518 0 1 0.15 0.15 {}
N 3500 -530 3500 -380 {lab=ota}
N 3500 -380 3260 -380 {lab=ota}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 -560 0 0 {name=MDBP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3640 -610 0 0 {name=l90 lab=vdd}
N 3640 -560 3640 -590 {lab=vdd}
N 3640 -590 3640 -610 {lab=vdd}
T {diode, MPB is 10 of it} 3650 -518 0 0 0.15 0.15 {}
N 3540 -560 3570 -560 {lab=gbp}
N 3570 -560 3600 -560 {lab=gbp}
N 3640 -530 3640 -510 {lab=gbp}
N 3640 -510 3570 -510 {lab=gbp}
N 3570 -510 3570 -560 {lab=gbp}
C {lab_pin.sym} 3570 -510 0 0 {name=l91 lab=gbp}
N 3640 -510 3640 -470 {lab=gbp}
N 3640 -470 3640 -420 {lab=gbp}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 -390 0 0 {name=MSN2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 -390 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 3640 -390 2 0 {name=l93 lab=vss}
C {lab_pin.sym} 3640 -340 0 0 {name=l94 lab=x}
N 3640 -360 3640 -340 {lab=x}
T {half copy of MSN for the source booster} 3650 -348 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 -500 0 0 {name=MTHP l=2u w=3.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3760 -500 0 0 {name=l95 lab=pbias}
C {lab_pin.sym} 3800 -550 0 0 {name=l96 lab=vdd}
N 3800 -500 3800 -530 {lab=vdd}
N 3800 -530 3800 -550 {lab=vdd}
N 3800 -470 3640 -470 {lab=gbp}
T {threshold 2 uA} 3810 -458 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -500 0 0 {name=MPD8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -500 0 0 {name=l97 lab=pd_b}
C {lab_pin.sym} 3920 -550 0 0 {name=l98 lab=vdd}
N 3920 -500 3920 -530 {lab=vdd}
N 3920 -530 3920 -550 {lab=vdd}
N 3920 -470 3800 -470 {lab=gbp}
T {power-down park} 3930 -458 0 0 0.15 0.15 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 3520 -40 0 1 {name=MNB l=0.5u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 10 0 1 {name=l99 lab=vss}
N 3500 -40 3500 -10 {lab=vss}
N 3500 -10 3500 10 {lab=vss}
T {sink booster, class AB
above threshold} 3490 2 0 1 0.15 0.15 {}
N 3500 -70 3500 -220 {lab=ota}
N 3500 -220 3260 -220 {lab=ota}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 -40 0 0 {name=MDBN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3640 10 0 0 {name=l100 lab=vss}
N 3640 -40 3640 -10 {lab=vss}
N 3640 -10 3640 10 {lab=vss}
T {diode, MNB is 14 of it} 3650 2 0 0 0.15 0.15 {}
N 3540 -40 3570 -40 {lab=gb}
N 3570 -40 3600 -40 {lab=gb}
N 3640 -70 3640 -90 {lab=gb}
N 3640 -90 3570 -90 {lab=gb}
N 3570 -90 3570 -40 {lab=gb}
C {lab_pin.sym} 3570 -90 0 0 {name=l101 lab=gb}
N 3640 -90 3640 -130 {lab=gb}
N 3640 -130 3640 -180 {lab=gb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 -210 0 0 {name=MSP2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 -210 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} 3640 -260 0 0 {name=l103 lab=x}
N 3640 -210 3640 -240 {lab=x}
N 3640 -240 3640 -260 {lab=x}
T {half copy of MSP for the sink booster} 3650 -168 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3740 -100 0 0 {name=MTHN l=2u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -100 0 0 {name=l104 lab=ibias}
C {lab_pin.sym} 3760 -50 0 0 {name=l105 lab=vss}
N 3760 -100 3760 -70 {lab=vss}
N 3760 -70 3760 -50 {lab=vss}
N 3760 -130 3640 -130 {lab=gb}
T {threshold 2 uA,
booster off below it} 3770 -58 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 -100 0 0 {name=MPD7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3860 -100 0 0 {name=l106 lab=pd}
C {lab_pin.sym} 3900 -50 0 0 {name=l107 lab=vss}
N 3900 -100 3900 -70 {lab=vss}
N 3900 -70 3900 -50 {lab=vss}
N 3900 -130 3760 -130 {lab=gb}
T {power-down park} 3910 -58 0 0 0.15 0.15 {}

T {SWITCHES ON THE OTA OUTPUT} 3980 -240 0 0 0.4 0.4 {}
N 3260 -300 4020 -300 {lab=ota}
N 4020 -300 4220 -300 {lab=ota}
N 4220 -300 4420 -300 {lab=ota}
N 4420 -300 4620 -300 {lab=ota}
N 4620 -300 4820 -300 {lab=ota}
N 4820 -300 5020 -300 {lab=ota}
C {lab_pin.sym} 5020 -300 0 1 {name=l110 lab=ota}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -360 0 0 {name=MS3N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -360 0 0 {name=l111 lab=s3}
C {lab_pin.sym} 4020 -360 2 0 {name=l112 lab=vss}
T {S3} 4030 -318 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -360 2 1 {name=MS3P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -360 0 0 {name=l113 lab=s3_b}
C {lab_pin.sym} 4220 -360 2 0 {name=l114 lab=vdd}
T {S3} 4230 -318 0 0 0.15 0.15 {}
N 4020 -330 4020 -300 {lab=ota}
N 4220 -330 4220 -300 {lab=ota}
N 4020 -390 4020 -420 {lab=inn}
N 4020 -420 4220 -420 {lab=inn}
N 4220 -420 4220 -390 {lab=inn}
C {lab_pin.sym} 4020 -420 0 0 {name=l115 lab=inn}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -360 0 0 {name=MS2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 -360 0 0 {name=l116 lab=s2}
C {lab_pin.sym} 4420 -360 2 0 {name=l117 lab=vss}
T {S2} 4430 -318 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4600 -360 2 1 {name=MS2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 -360 0 0 {name=l118 lab=s2_b}
C {lab_pin.sym} 4620 -360 2 0 {name=l119 lab=vdd}
T {S2} 4630 -318 0 0 0.15 0.15 {}
N 4420 -330 4420 -300 {lab=ota}
N 4620 -330 4620 -300 {lab=ota}
N 4420 -390 4420 -420 {lab=vg}
N 4420 -420 4520 -420 {lab=vg}
N 4520 -420 4620 -420 {lab=vg}
N 4620 -420 4620 -390 {lab=vg}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 -360 0 0 {name=MS4N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 -360 0 0 {name=l120 lab=s4}
C {lab_pin.sym} 4820 -360 2 0 {name=l121 lab=vss}
T {S4 drives the ADC load} 4830 -318 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -360 2 1 {name=MS4P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4980 -360 0 0 {name=l122 lab=s4_b}
C {lab_pin.sym} 5020 -360 2 0 {name=l123 lab=vdd}
T {S4} 5030 -318 0 0 0.15 0.15 {}
N 4820 -330 4820 -300 {lab=ota}
N 5020 -330 5020 -300 {lab=ota}
N 4820 -390 4820 -420 {lab=out}
N 4820 -420 5020 -420 {lab=out}
N 5020 -420 5020 -390 {lab=out}
N 5020 -420 5200 -420 {lab=out}
N 5200 -420 5300 -420 {lab=out}
C {sg13g2_pr/cap_cmim.sym} 5200 -390 0 0 {name=CC model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5200 -340 0 0 {name=l124 lab=vss}
N 5200 -360 5200 -340 {lab=vss}
T {READ compensation} 5215 -338 0 0 0.15 0.15 {}

T {M1-M2 MIRROR, HOLD AND RESET} 4240 -840 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -700 0 0 {name=MS5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4180 -700 0 0 {name=l130 lab=s5_b}
C {lab_pin.sym} 4220 -750 0 0 {name=l131 lab=vdd}
N 4220 -700 4220 -730 {lab=vdd}
N 4220 -730 4220 -750 {lab=vdd}
T {S5 turns M1 off} 4230 -658 0 0 0.15 0.15 {}
N 4220 -670 4220 -640 {lab=vg}
N 4220 -640 4450 -640 {lab=vg}
C {sg13g2_pr/sg13_hv_pmos.sym} 4470 -700 0 1 {name=M2A l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4450 -750 0 0 {name=l132 lab=vdd}
N 4450 -700 4450 -730 {lab=vdd}
N 4450 -730 4450 -750 {lab=vdd}
T {M2 = two M1 units, doubles
the vg pole at low current} 4440 -780 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4570 -700 0 0 {name=M2B l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4590 -750 0 0 {name=l133 lab=vdd}
N 4590 -700 4590 -730 {lab=vdd}
N 4590 -730 4590 -750 {lab=vdd}
T {M2 second unit} 4600 -658 0 0 0.15 0.15 {}
N 4490 -700 4520 -700 {lab=vg}
N 4520 -700 4550 -700 {lab=vg}
N 4520 -700 4520 -640 {lab=vg}
N 4450 -670 4450 -640 {lab=vg}
N 4450 -640 4520 -640 {lab=vg}
N 4520 -640 4590 -640 {lab=vg}
N 4590 -640 4590 -670 {lab=vg}
N 4520 -640 4520 -520 {lab=vg}
N 4520 -520 4520 -420 {lab=vg}
N 4520 -520 4700 -520 {lab=vg}
N 4590 -640 4750 -640 {lab=vg}
N 4750 -640 4750 -700 {lab=vg}
N 4750 -700 4780 -700 {lab=vg}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -700 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -750 0 0 {name=l134 lab=vdd}
N 4820 -700 4820 -730 {lab=vdd}
N 4820 -730 4820 -750 {lab=vdd}
T {M1 unit, small for low gate coupling onto hold} 4830 -658 0 0 0.15 0.15 {}
N 4820 -670 4820 -600 {lab=hold}
N 4820 -600 4820 -570 {lab=hold}
N 4820 -600 5000 -600 {lab=hold}
N 5000 -600 5100 -600 {lab=hold}
C {lab_pin.sym} 5100 -600 0 1 {name=l135 lab=hold}
C {sg13g2_pr/cap_cmim.sym} 5000 -570 0 0 {name=CH model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 -520 0 0 {name=l136 lab=vss}
N 5000 -540 5000 -520 {lab=vss}
T {hold capacitor 2 pF} 5015 -518 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 -540 0 0 {name=MS6 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 -540 0 0 {name=l137 lab=s6}
C {lab_pin.sym} 4820 -540 2 0 {name=l138 lab=vss}
T {S6 reset, long for low leakage} 4830 -498 0 0 0.15 0.15 {}
N 4820 -510 4820 -480 {lab=vbl}
N 4820 -480 4760 -480 {lab=vbl}
T {M2 is two M1 units, so M1 carries half the OTA output current and the vg pole doubles at low current.} 4240 -900 0 0 0.15 0.15 {}

T {BIAS} 40 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 600 0 0 {name=MPD0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 600 0 0 {name=l140 lab=pd}
C {lab_pin.sym} 60 650 0 0 {name=l141 lab=vss}
N 60 600 60 630 {lab=vss}
N 60 630 60 650 {lab=vss}
T {power-down park} 70 642 0 0 0.15 0.15 {}
N -40 540 60 540 {lab=ibias}
N 60 540 300 540 {lab=ibias}
N 60 540 60 570 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 600 0 1 {name=MB0 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 300 650 0 1 {name=l142 lab=vss}
N 300 600 300 630 {lab=vss}
N 300 630 300 650 {lab=vss}
T {ibias diode, 5 uA} 290 642 0 1 0.15 0.15 {}
N 300 540 300 570 {lab=ibias}
N 300 540 370 540 {lab=ibias}
N 370 540 370 600 {lab=ibias}
N 340 600 370 600 {lab=ibias}
N 370 600 400 600 {lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 650 0 0 {name=l143 lab=vss}
N 440 600 440 630 {lab=vss}
N 440 630 440 650 {lab=vss}
T {5 uA into PMOS reference} 450 642 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=MB2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 350 0 0 {name=l144 lab=vdd}
N 440 400 440 370 {lab=vdd}
N 440 370 440 350 {lab=vdd}
T {PMOS reference diode} 450 442 0 0 0.15 0.15 {}
N 440 430 440 460 {lab=pbias}
N 440 460 440 570 {lab=pbias}
N 440 460 380 460 {lab=pbias}
N 380 460 380 400 {lab=pbias}
N 380 400 400 400 {lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 400 0 0 {name=MPD1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 400 0 0 {name=l145 lab=pd_b}
C {lab_pin.sym} 580 350 0 0 {name=l146 lab=vdd}
N 580 400 580 370 {lab=vdd}
N 580 370 580 350 {lab=vdd}
T {power-down park} 590 442 0 0 0.15 0.15 {}
N 580 430 580 460 {lab=pbias}
N 580 460 440 460 {lab=pbias}
C {lab_pin.sym} 580 460 0 1 {name=l147 lab=pbias}

C {sg13g2_pr/sg13_hv_pmos.sym} 780 400 0 0 {name=MPD9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l148 lab=pd_b}
C {lab_pin.sym} 800 350 0 0 {name=l149 lab=vdd}
N 800 400 800 370 {lab=vdd}
N 800 370 800 350 {lab=vdd}
T {power-down park} 810 442 0 0 0.15 0.15 {}
N 800 430 800 450 {lab=pq}
N 800 450 1040 450 {lab=pq}
C {lab_pin.sym} 800 450 0 0 {name=l150 lab=pq}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 400 0 1 {name=MBQ2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 350 0 0 {name=l151 lab=vdd}
N 1040 400 1040 370 {lab=vdd}
N 1040 370 1040 350 {lab=vdd}
T {wide, low Vdsat for MQ} 1030 482 0 1 0.15 0.15 {}
N 1040 430 1040 450 {lab=pq}
N 1040 450 1040 570 {lab=pq}
N 1040 450 1110 450 {lab=pq}
N 1110 450 1110 400 {lab=pq}
N 1080 400 1110 400 {lab=pq}
N 1110 400 1140 400 {lab=pq}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 600 0 0 {name=MBQ1 l=2u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 600 0 0 {name=l152 lab=ibias}
C {lab_pin.sym} 1040 650 0 0 {name=l153 lab=vss}
N 1040 600 1040 630 {lab=vss}
N 1040 630 1040 650 {lab=vss}
T {1 uA} 1050 642 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 400 0 0 {name=MQ l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 350 0 0 {name=l154 lab=vdd}
N 1180 400 1180 370 {lab=vdd}
N 1180 370 1180 350 {lab=vdd}
T {Iq 1 uA, little headroom above vbn} 1190 442 0 0 0.15 0.15 {}
N 1180 430 1180 470 {lab=vbn}
N 1180 470 1180 490 {lab=vbn}
N 1180 470 1250 470 {lab=vbn}
N 1250 470 1250 520 {lab=vbn}
N 1250 520 1220 520 {lab=vbn}
N 1250 470 1400 470 {lab=vbn}
N 1400 470 1400 490 {lab=vbn}
C {lab_pin.sym} 1400 470 0 1 {name=l155 lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 1 {name=MBN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 520 0 0 {name=l156 lab=vss}
T {replica of MSN} 1170 562 0 1 0.15 0.15 {}
N 1180 550 1180 580 {lab=vy}
N 1180 580 1180 610 {lab=vy}
C {lab_pin.sym} 1180 580 0 1 {name=l157 lab=vy}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 640 0 1 {name=MBP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1180 640 1180 610 {lab=vy}
T {replica of MSP} 1170 682 0 1 0.15 0.15 {}
N 1180 670 1180 700 {lab=vbp}
N 1180 700 1180 730 {lab=vbp}
N 1180 700 1250 700 {lab=vbp}
N 1220 640 1250 640 {lab=vbp}
N 1250 640 1250 700 {lab=vbp}
N 1250 700 1250 760 {lab=vbp}
N 1250 760 1220 760 {lab=vbp}
C {lab_pin.sym} 1250 760 0 1 {name=l158 lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 760 0 1 {name=MBD l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 810 0 1 {name=l159 lab=vss}
N 1180 760 1180 790 {lab=vss}
N 1180 790 1180 810 {lab=vss}
T {sets x near 1.4 V} 1170 802 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 520 0 0 {name=MPD2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 520 0 0 {name=l160 lab=pd}
C {lab_pin.sym} 1400 570 0 0 {name=l161 lab=vss}
N 1400 520 1400 550 {lab=vss}
N 1400 550 1400 570 {lab=vss}
T {power-down park} 1410 562 0 0 0.15 0.15 {}

T {CASCODE BIAS} 1640 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 510 0 0 {name=MPD5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 510 0 0 {name=l162 lab=pd}
C {lab_pin.sym} 1680 560 0 0 {name=l163 lab=vss}
N 1680 510 1680 540 {lab=vss}
N 1680 540 1680 560 {lab=vss}
T {power-down park} 1690 552 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 400 0 0 {name=MCQ l=2u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 400 0 0 {name=l164 lab=pbias}
C {lab_pin.sym} 1780 350 0 0 {name=l165 lab=vdd}
N 1780 400 1780 370 {lab=vdd}
N 1780 370 1780 350 {lab=vdd}
T {1 uA} 1790 442 0 0 0.15 0.15 {}
N 1780 430 1780 480 {lab=vcn}
N 1780 480 1780 540 {lab=vcn}
N 1780 540 1780 570 {lab=vcn}
N 1680 480 1780 480 {lab=vcn}
N 1780 540 1850 540 {lab=vcn}
N 1850 540 1850 600 {lab=vcn}
N 1850 600 1820 600 {lab=vcn}
C {lab_pin.sym} 1850 540 0 1 {name=l166 lab=vcn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 1 {name=MCN l=2.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 650 0 1 {name=l167 lab=vss}
N 1780 600 1780 630 {lab=vss}
N 1780 630 1780 650 {lab=vss}
T {sets MNO Vds near 0.2 V} 1770 642 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 400 0 1 {name=MCP l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 350 0 0 {name=l168 lab=vdd}
N 2000 400 2000 370 {lab=vdd}
N 2000 370 2000 350 {lab=vdd}
T {sets MPO |Vds| near 0.12 V} 1990 442 0 1 0.15 0.15 {}
N 2000 430 2000 460 {lab=vcp}
N 2000 460 2000 550 {lab=vcp}
N 2000 550 2000 570 {lab=vcp}
N 2000 460 2070 460 {lab=vcp}
N 2070 460 2070 400 {lab=vcp}
N 2070 400 2040 400 {lab=vcp}
C {lab_pin.sym} 2000 460 0 0 {name=l169 lab=vcp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 600 0 0 {name=MCQN l=2u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 600 0 0 {name=l170 lab=ibias}
C {lab_pin.sym} 2000 650 0 0 {name=l171 lab=vss}
N 2000 600 2000 630 {lab=vss}
N 2000 630 2000 650 {lab=vss}
T {1 uA} 2010 642 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MPD6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 520 0 0 {name=l172 lab=pd_b}
C {lab_pin.sym} 2120 470 0 0 {name=l173 lab=vdd}
N 2120 520 2120 490 {lab=vdd}
N 2120 490 2120 470 {lab=vdd}
N 2120 550 2000 550 {lab=vcp}
T {power-down park} 2130 562 0 0 0.15 0.15 {}

T {CURRENT SWITCH} 2270 280 0 0 0.4 0.4 {}
T {MSWA and MSWB steer the PMOS tail current into MCA and MCB as the input rises past the crossover.
MTNA and MTNB copy it 1:1 into the NMOS pair.} 2270 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 400 0 0 {name=MVR1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 400 0 0 {name=l180 lab=pq}
C {lab_pin.sym} 2600 350 0 0 {name=l181 lab=vdd}
N 2600 400 2600 370 {lab=vdd}
N 2600 370 2600 350 {lab=vdd}
T {1 uA} 2610 442 0 0 0.15 0.15 {}
N 2600 430 2600 460 {lab=vsw}
N 2380 460 2600 460 {lab=vsw}
N 2600 460 2820 460 {lab=vsw}
N 2600 460 2600 520 {lab=vsw}
N 2600 520 2600 570 {lab=vsw}
N 2600 520 2670 520 {lab=vsw}
N 2670 520 2670 600 {lab=vsw}
N 2670 600 2640 600 {lab=vsw}
N 2460 520 2600 520 {lab=vsw}
C {lab_pin.sym} 2670 520 0 1 {name=l182 lab=vsw}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 600 0 1 {name=MVR2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 600 0 0 {name=l183 lab=vss}
T {two diodes put the
crossover near 1.4 V} 2590 642 0 1 0.15 0.15 {}
N 2600 630 2600 650 {lab=vm}
N 2600 650 2600 670 {lab=vm}
N 2600 650 2670 650 {lab=vm}
N 2670 650 2670 700 {lab=vm}
N 2670 700 2640 700 {lab=vm}
C {lab_pin.sym} 2670 650 0 1 {name=l184 lab=vm}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 700 0 1 {name=MVR3 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 750 0 1 {name=l185 lab=vss}
N 2600 700 2600 730 {lab=vss}
N 2600 730 2600 750 {lab=vss}
T {second diode, as MVR2} 2590 742 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 550 0 0 {name=MPD10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 550 0 0 {name=l186 lab=pd}
C {lab_pin.sym} 2460 600 0 0 {name=l187 lab=vss}
N 2460 550 2460 580 {lab=vss}
N 2460 580 2460 600 {lab=vss}
T {power-down park} 2470 592 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 460 0 1 {name=MSWB l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 460 0 0 {name=l188 lab=vdd}
C {lab_pin.sym} 2340 410 0 0 {name=l189 lab=psb}
N 2340 430 2340 410 {lab=psb}
T {current switch} 2330 502 0 1 0.15 0.15 {}
N 2340 490 2340 540 {lab=swb}
N 2340 540 2340 570 {lab=swb}
N 2340 540 2270 540 {lab=swb}
N 2270 540 2270 600 {lab=swb}
N 2270 600 2300 600 {lab=swb}
C {lab_pin.sym} 2270 540 0 0 {name=l190 lab=swb}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 600 0 0 {name=MCB l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 650 0 0 {name=l191 lab=vss}
N 2340 600 2340 630 {lab=vss}
N 2340 630 2340 650 {lab=vss}
T {diode for MTNB, 1:1} 2350 642 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 460 0 0 {name=MSWA l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 460 2 0 {name=l192 lab=vdd}
C {lab_pin.sym} 2860 410 0 1 {name=l193 lab=psa}
N 2860 430 2860 410 {lab=psa}
T {current switch} 2870 502 0 0 0.15 0.15 {}
N 2860 490 2860 540 {lab=swa}
N 2860 540 2860 570 {lab=swa}
N 2860 540 2930 540 {lab=swa}
N 2930 540 2930 600 {lab=swa}
N 2930 600 2900 600 {lab=swa}
C {lab_pin.sym} 2930 540 0 1 {name=l194 lab=swa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 600 0 1 {name=MCA l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 650 0 1 {name=l195 lab=vss}
N 2860 600 2860 630 {lab=vss}
N 2860 630 2860 650 {lab=vss}
T {diode for MTNA, 1:1} 2850 642 0 1 0.15 0.15 {}

T {Junction areas: as and ad are left at 0, so the kit subcircuit computes them from w and ng.} 40 900 0 0 0.25 0.25 {}
