v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -440 0 0 {name=p1 lab=vddt}
C {devices/opin.sym} -600 -400 0 0 {name=p2 lab=present}
C {devices/iopin.sym} -600 -360 0 0 {name=p3 lab=vout}
C {devices/iopin.sym} -600 -320 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vddt}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {rhigh 34u x 0.5u: 100 kohm holds an unpowered vddt at 0 V} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=sense}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 lab=vddt}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l6 lab=vss}
T {W 4u: flips the latch against M3 at vddt 1.08 V} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l7 lab=vout}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 lab=present}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=sense}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=vout}
T {L 4u: keeper of the absent state} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l11 lab=vout}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=sense}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 lab=present}
C {devices/lab_pin.sym} 920 0 0 0 {name=l14 lab=vout}
T {present inverter, pull-up} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=present}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=sense}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=vss}
T {present inverter, pull-down} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l19 lab=vout}
C {devices/lab_pin.sym} -20 260 0 0 {name=l20 lab=drop1}
C {devices/lab_pin.sym} 20 290 0 0 {name=l21 lab=drop1}
C {devices/lab_pin.sym} 20 260 0 0 {name=l22 lab=vout}
T {two diode drops keep M2 near threshold while vddt is up} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=M7 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l23 lab=drop1}
C {devices/lab_pin.sym} 280 260 0 0 {name=l24 lab=drop2}
C {devices/lab_pin.sym} 320 290 0 0 {name=l25 lab=drop2}
C {devices/lab_pin.sym} 320 260 0 0 {name=l26 lab=vout}
T {second diode drop} 240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 260 0 0 {name=M2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l27 lab=drop2}
C {devices/lab_pin.sym} 580 260 0 0 {name=l28 lab=vddt}
C {devices/lab_pin.sym} 620 290 0 0 {name=l29 lab=sense}
C {devices/lab_pin.sym} 620 260 0 0 {name=l30 lab=vout}
T {releases the latch once vddt falls} 540 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 260 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 0 {name=l31 lab=vout}
C {devices/lab_pin.sym} 900 290 0 0 {name=l32 lab=sense}
T {216 fF: sense rides on vout at power-up, so present starts low} 840 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l33 lab=present}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l34 lab=vss}
T {216 fF: holds present low against the gate of M3 while vout ramps} 1140 305 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 520 0 0 {name=CW1 m=1 value=2f}
C {devices/lab_pin.sym} 0 490 0 0 {name=l35 lab=sense}
C {devices/lab_pin.sym} 0 550 0 0 {name=l36 lab=vss}
T {wire-load estimate} -60 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 520 0 0 {name=CW2 m=1 value=10f}
C {devices/lab_pin.sym} 300 490 0 0 {name=l37 lab=present}
C {devices/lab_pin.sym} 300 550 0 0 {name=l38 lab=vss}
T {wire-load estimate: route to the twelve shifters} 240 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 520 0 0 {name=CW3 m=1 value=10f}
C {devices/lab_pin.sym} 600 490 0 0 {name=l39 lab=vddt}
C {devices/lab_pin.sym} 600 550 0 0 {name=l40 lab=vss}
T {wire-load estimate: route from the vddt pad} 540 565 0 0 0.2 0.2 {}
