v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vddd}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=in}
C {opin.sym} -400 -140 0 0 {name=p5 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mid}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {gate takes the full vdd swing} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M2 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vddd}
C {lab_pin.sym} 440 30 0 1 {name=l8 lab=mid}
C {lab_pin.sym} 400 0 0 0 {name=l9 lab=in}
C {lab_pin.sym} 440 0 0 1 {name=l10 lab=vddd}
T {off while in is above vddd} 360 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 860 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 860 0 0 1 {name=l16 lab=vss}
T {output stage on vddd} 780 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=M4 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l19 lab=vddd}
C {lab_pin.sym} 1280 30 0 1 {name=l20 lab=out}
C {lab_pin.sym} 1240 0 0 0 {name=l21 lab=mid}
C {lab_pin.sym} 1280 0 0 1 {name=l22 lab=vddd}
T {output stage on vddd} 1200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l25 lab=mid}
C {lab_pin.sym} 0 330 0 1 {name=l26 lab=vss}
T {Junction areas: as and ad are left at 0, so the kit subcircuits compute them from w and ng.} -400 -500 0 0 0.3 0.3 {}
