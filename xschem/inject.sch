v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -440 0 0 {name=p1 lab=drive}
C {devices/iopin.sym} -600 -400 0 0 {name=p2 lab=rf}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -600 -320 0 0 {name=p4 lab=drive_n}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MI l=0.6u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=inj}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=boost}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=drive}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W 32u: 1.1 kohm at the 1.18 V top of the drive with the gate boosted to 2.27 V, 0.31 kohm at the bottom, slow_cold} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CS1 model=cap_cmim w=51.64e-6 l=51.64e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 lab=rf}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 lab=inj}
T {CS1 and CS2 give 8 pF of DC block: rf reaches 1.1 V peak to peak at slow_cold with the first-cut core, and inj can settle above ground in the field} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CS2 model=cap_cmim w=51.64e-6 l=51.64e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=rf}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=inj}
T {second half of the DC block} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CA model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l9 lab=drive}
C {devices/lab_pin.sym} 900 30 0 0 {name=l10 lab=boost}
T {1 pF against about 0.12 pF on boost: the gate rides about 1.2 V above en while the drive is high} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MA l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=pump}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=boost}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
T {W 1u: only tops up boost, which carries no DC load} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MB l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=en}
C {devices/lab_pin.sym} -20 260 0 0 {name=l16 lab=boost}
C {devices/lab_pin.sym} 20 290 0 0 {name=l17 lab=pump}
C {devices/lab_pin.sym} 20 260 0 0 {name=l18 lab=vss}
T {cross-coupled with MA} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=CB model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 0 {name=l19 lab=drive_n}
C {devices/lab_pin.sym} 300 290 0 0 {name=l20 lab=pump}
T {96 fF drives the gate of MA only} 240 305 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 260 0 0 {name=CW1 m=1 value=40f}
C {devices/lab_pin.sym} 600 230 0 0 {name=l21 lab=inj}
C {devices/lab_pin.sym} 600 290 0 0 {name=l22 lab=vss}
T {wire-load estimate: Metal5 bottom plates of CS1 and CS2 and the strap to MI} 540 305 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 260 0 0 {name=CW2 m=1 value=3f}
C {devices/lab_pin.sym} 900 230 0 0 {name=l23 lab=rf}
C {devices/lab_pin.sym} 900 290 0 0 {name=l24 lab=vss}
T {wire-load estimate: TopMetal1 strap to the rf bus} 840 305 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 260 0 0 {name=CW3 m=1 value=5f}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l25 lab=boost}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l26 lab=vss}
T {wire-load estimate} 1140 305 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 520 0 0 {name=CW4 m=1 value=10f}
C {devices/lab_pin.sym} 0 490 0 0 {name=l27 lab=drive}
C {devices/lab_pin.sym} 0 550 0 0 {name=l28 lab=vss}
T {wire-load estimate: route from the test_drive pad} -60 565 0 0 0.2 0.2 {}
