v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -1200 0 0 {lab=vdd}
C {iopin.sym} -1200 -1160 0 0 {lab=vss}
C {ipin.sym} -1200 -1120 0 0 {lab=vtest}
C {ipin.sym} -1200 -1080 0 0 {lab=inj}
C {ipin.sym} -1200 -1040 0 0 {lab=inj_b}
C {iopin.sym} -1200 -1000 0 0 {lab=in}
T {Test injector: Cinj = 100 fF, bottom plate stepped from vss to vtest} -1200 -1400 0 0 0.4 0.4 {}
T {Junction areas: as/ad left at 0, so the kit subcircuits compute them from w and ng} -1200 -1350 0 0 0.3 0.3 {}
T {The switches sit on the bottom plate, which the vtest source or vss always holds,} -1200 -1310 0 0 0.3 0.3 {}
T {so their channel charge never reaches the CSA input and the injected charge is Cinj * vtest.} -1200 -1280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -800 0 0 {name=C1 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -830 0 0 {lab=in}
C {lab_pin.sym} 0 -770 0 0 {lab=bp}
T {Cinj: one Cf unit, 8.11u x 8.11u, ratio tracks Cf} 30 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -800 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {lab=bp}
C {lab_pin.sym} 280 -800 0 0 {lab=inj}
C {lab_pin.sym} 320 -770 0 0 {lab=vtest}
C {lab_pin.sym} 320 -800 0 0 {lab=vss}
T {to vtest, transmission gate} 350 -765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -800 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -770 0 0 {lab=bp}
C {lab_pin.sym} 580 -800 0 0 {lab=inj_b}
C {lab_pin.sym} 620 -830 0 0 {lab=vtest}
C {lab_pin.sym} 620 -800 0 0 {lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -400 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {lab=bp}
C {lab_pin.sym} 280 -400 0 0 {lab=inj_b}
C {lab_pin.sym} 320 -370 0 0 {lab=vss}
C {lab_pin.sym} 320 -400 0 0 {lab=vss}
T {to vss while idle} 350 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 -400 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {lab=bp}
C {lab_pin.sym} 0 -370 0 0 {lab=vss}
