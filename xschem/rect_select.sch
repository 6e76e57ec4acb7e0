v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=c}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=vprev}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=gb}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=bias}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=f}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {SELECT SWITCH} -80 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=c}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=c}
T {W 4u: 8 mV drop at 1 uA with the gate at vss; hv, the gate sees vout} -80 50 0 0 0.2 0.2 {}
T {COMPARATOR} 220 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=a}
T {matched to M4, bulks on own sources, so the pair has no offset at a = c} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M3 l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l10 lab=bias}
C {devices/lab_pin.sym} 320 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l12 lab=vss}
T {same as M5: a weaker diode side lags and can latch a bypass on} 220 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=c}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=g}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=c}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M5 l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l17 lab=g}
C {devices/lab_pin.sym} 580 200 0 0 {name=l18 lab=bias}
C {devices/lab_pin.sym} 620 230 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l20 lab=vss}
T {L 30u: about 8 nA from bias = v2 at -20 dBm, 15 nA at -16 dBm} 540 250 0 0 0.2 0.2 {}
T {COUNT OVERRIDE} 820 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l21 lab=g}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 lab=f}
C {devices/lab_pin.sym} 920 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l24 lab=vss}
T {W 1u: overrides M4 by a factor of 100} 840 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M7 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=c}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=f}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=fb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=c}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M8 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l29 lab=fb}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l30 lab=f}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
T {minimum inverter on c; only a gate to drive} 1120 250 0 0 0.2 0.2 {}
T {LAST DEVICE} 1420 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=M9 l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l33 lab=a}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l34 lab=fb}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l35 lab=gb}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l36 lab=a}
T {Md: ties gb to a, so the last device becomes a diode} 1420 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=M10 l=8u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=vprev}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 lab=gb}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=gb}
T {L 8u: holds gb on vprev (level one), weak against M9} 1720 50 0 0 0.2 0.2 {}
