v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -100 -560 0 0 0.4 0.4 {}
C {iopin.sym} -60 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -60 -460 0 0 {name=p2 lab=vddd}
C {iopin.sym} -60 -420 0 0 {name=p3 lab=vss}
C {ipin.sym} 200 -220 0 0 {name=p4 lab=in}
C {opin.sym} 1100 -220 0 0 {name=p5 lab=out}

T {INPUT INVERTER ON VDDD} 240 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -300 0 0 {name=M2 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -360 0 0 {name=l7 lab=vddd}
N 400 -300 400 -330 {lab=vddd}
N 400 -330 400 -360 {lab=vddd}
T {off while in is above vddd} 410 -258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -140 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -80 0 0 {name=l2 lab=vss}
N 400 -140 400 -110 {lab=vss}
N 400 -110 400 -80 {lab=vss}
T {gate takes the full vdd swing} 410 -98 0 0 0.2 0.2 {}
N 200 -220 320 -220 {lab=in}
N 320 -300 320 -220 {lab=in}
N 320 -220 320 -140 {lab=in}
N 320 -300 360 -300 {lab=in}
N 320 -140 360 -140 {lab=in}
N 400 -270 400 -220 {lab=mid}
N 400 -220 400 -170 {lab=mid}
N 400 -220 600 -220 {lab=mid}
C {lab_pin.sym} 600 -220 0 0 {name=l1 lab=mid}

C {sg13g2_pr/cap_cpara.sym} 600 -150 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 -100 0 0 {name=l26 lab=vss}
N 600 -220 600 -180 {lab=mid}
N 600 -120 600 -100 {lab=vss}
T {wire load estimate} 610 -90 0 0 0.2 0.2 {}

T {OUTPUT INVERTER ON VDDD} 740 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -300 0 0 {name=M4 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -360 0 0 {name=l19 lab=vddd}
N 900 -300 900 -330 {lab=vddd}
N 900 -330 900 -360 {lab=vddd}
T {output stage on vddd} 910 -258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -140 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -80 0 0 {name=l14 lab=vss}
N 900 -140 900 -110 {lab=vss}
N 900 -110 900 -80 {lab=vss}
T {output stage on vddd} 910 -98 0 0 0.2 0.2 {}
N 600 -220 820 -220 {lab=mid}
N 820 -300 820 -220 {lab=mid}
N 820 -220 820 -140 {lab=mid}
N 820 -300 860 -300 {lab=mid}
N 820 -140 860 -140 {lab=mid}
N 900 -270 900 -220 {lab=out}
N 900 -220 900 -170 {lab=out}
N 900 -220 1100 -220 {lab=out}

T {Junction areas: as and ad are left at 0, so the kit subcircuits compute them from w and ng.} -100 40 0 0 0.3 0.3 {}
