v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test injector: Cinj = 100 fF, bottom plate stepped from vss to vtest} -200 -900 0 0 0.4 0.4 {}
T {Junction areas: as/ad left at 0, so the kit subcircuits compute them from w and ng} -200 -850 0 0 0.3 0.3 {}
T {The switches sit on the bottom plate, which the vtest source or vss always holds,} -200 -810 0 0 0.3 0.3 {}
T {so their channel charge never reaches the CSA input and the injected charge is Cinj * vtest.} -200 -780 0 0 0.3 0.3 {}

T {PORTS} -200 -680 0 0 0.4 0.4 {}
C {iopin.sym} -160 -620 0 0 {lab=vdd}
C {iopin.sym} -160 -580 0 0 {lab=vss}
C {ipin.sym} 200 -280 0 0 {lab=vtest}
C {ipin.sym} -160 -540 0 0 {lab=inj}
C {ipin.sym} -160 -500 0 0 {lab=inj_b}
C {iopin.sym} 1500 -500 0 0 {lab=in}

T {BOTTOM-PLATE SWITCHES} 300 -680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -340 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -340 0 0 {lab=inj}
C {lab_pin.sym} 420 -340 2 0 {lab=vss}
T {to vtest, transmission gate} 340 -265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -340 2 1 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -340 0 0 {lab=inj_b}
C {lab_pin.sym} 660 -340 2 0 {lab=vdd}
T {PMOS half at minimum length, twice M1:
it passes the top of the step near vtest = 2 V,
where M1 has little overdrive} 600 -265 0 0 0.2 0.2 {}
N 200 -280 420 -280 {lab=vtest}
N 420 -280 660 -280 {lab=vtest}
N 420 -310 420 -280 {lab=vtest}
N 660 -310 660 -280 {lab=vtest}
N 420 -370 420 -400 {lab=bp}
N 420 -400 660 -400 {lab=bp}
N 660 -400 660 -370 {lab=bp}
N 660 -400 900 -400 {lab=bp}
C {lab_pin.sym} 420 -400 0 0 {lab=bp}

C {sg13g2_pr/sg13_hv_nmos.sym} 880 -300 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -300 0 0 {lab=inj_b}
C {lab_pin.sym} 900 -240 0 0 {lab=vss}
N 900 -300 900 -270 {lab=vss}
N 900 -270 900 -240 {lab=vss}
T {to vss while idle} 910 -260 0 0 0.2 0.2 {}
N 900 -400 900 -330 {lab=bp}
N 900 -400 1040 -400 {lab=bp}

C {sg13g2_pr/cap_cpara.sym} 1040 -310 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 -260 0 0 {lab=vss}
N 1040 -280 1040 -260 {lab=vss}
N 1040 -400 1040 -340 {lab=bp}
T {wire load estimate} 1050 -250 0 0 0.2 0.2 {}

T {INJECTION CAPACITOR} 1120 -680 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1230 -430 0 1 {name=C1 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
N 1040 -400 1230 -400 {lab=bp}
N 1230 -460 1230 -500 {lab=in}
N 1230 -500 1500 -500 {lab=in}
T {Cinj: one Cf unit, 8.11u x 8.11u, ratio tracks Cf} 1160 -380 0 0 0.2 0.2 {}
