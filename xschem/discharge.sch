v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -440 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -600 -400 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=1e-6 l=35e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vout}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=drain}
T {rhigh 35u x 1u: 50 kohm, 60 uA at 3 V} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=drain}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=en}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
T {W 1u: about 2 kohm at VGS 1.5 V, small against R1} 240 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 0 0 0 {name=CW1 m=1 value=2f}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=drain}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=vss}
T {wire-load estimate} 540 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 0 0 0 {name=CW2 m=1 value=3f}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 900 30 0 0 {name=l10 lab=vss}
T {wire-load estimate} 840 45 0 0 0.2 0.2 {}
