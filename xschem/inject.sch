v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout.tcl from xschem/src/inject.tcl} -600 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -440 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -600 -400 0 0 {name=p2 lab=en_hv}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=en_n}
C {devices/iopin.sym} -600 -320 0 0 {name=p4 lab=drive}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=rf}
C {devices/iopin.sym} -600 -240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=rf}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=drive}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W 8u: 1.4 kohm at VGS 1.08 V, slow_cold} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=drive}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=en_n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=rf}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=drive}
T {W 16u: 1.5 kohm at VSG 1.2 V, slow_cold. Well on drive, so no body effect at the high level} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=rf}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=en_hv}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=drive}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {gate at vout: carries the high level once the chain has pumped vout past 2 V} 540 45 0 0 0.2 0.2 {}
