v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=rf_in}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=rf}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=vss}
C {devices/ind.sym} 0 0 0 0 {name=XL1 value="lomtap_ind l=82n" format="@name @pinlist @value"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=rf_in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=rf}
T {82 nH off-core, Q 30, series arm of the L-section} -80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=rf}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=vss}
T {50 fF: the core with its extracted wiring and the open injection switch hold about 300 fF at rf; 50 fF gave the highest forced outputs at -16 and -20 dBm (typical, extracted core, prewarped drive)} 220 50 0 0 0.2 0.2 {}
C {devices/code.sym} -400 200 0 0 {name=INDUCTOR only_toplevel=false value=".include spice/inductor.spice"}
