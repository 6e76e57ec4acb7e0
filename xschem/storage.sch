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
T {two 2.5 pF plates, 5 pF in all: halves the output time constant of 10 pF, ripple under 1 mV at 3 uA} -80 50 0 0 0.2 0.2 {}
