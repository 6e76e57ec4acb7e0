v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vout}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=40.82e-6 l=40.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vout}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=40.82e-6 l=40.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=vout}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 model=cap_cmim w=40.82e-6 l=40.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=vout}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C4 model=cap_cmim w=40.82e-6 l=40.82e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l7 lab=vout}
C {devices/lab_pin.sym} 900 30 0 0 {name=l8 lab=vss}
T {four 2.5 pF plates, 10 pF in all: settles in a few us into 1 Mohm} -80 50 0 0 0.2 0.2 {}
