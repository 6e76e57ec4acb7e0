v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -440 0 0 {name=p1 lab=v3}
C {devices/ipin.sym} -600 -400 0 0 {name=p2 lab=v4}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=v5}
C {devices/ipin.sym} -600 -320 0 0 {name=p4 lab=v6}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=v7}
C {devices/ipin.sym} -600 -240 0 0 {name=p6 lab=tap3}
C {devices/ipin.sym} -600 -200 0 0 {name=p7 lab=tap4}
C {devices/ipin.sym} -600 -160 0 0 {name=p8 lab=tap5}
C {devices/ipin.sym} -600 -120 0 0 {name=p9 lab=tap6}
C {devices/ipin.sym} -600 -80 0 0 {name=p10 lab=tap7}
C {devices/ipin.sym} -600 -40 0 0 {name=p11 lab=tap3_n}
C {devices/ipin.sym} -600 0 0 0 {name=p12 lab=tap4_n}
C {devices/ipin.sym} -600 40 0 0 {name=p13 lab=tap5_n}
C {devices/ipin.sym} -600 80 0 0 {name=p14 lab=tap6_n}
C {devices/ipin.sym} -600 120 0 0 {name=p15 lab=tap7_n}
C {devices/opin.sym} -600 160 0 0 {name=p16 lab=pad}
C {devices/iopin.sym} -600 200 0 0 {name=p17 lab=vout}
C {devices/iopin.sym} -600 240 0 0 {name=p18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=v3}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=tap3}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pad}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W 2u: carries taps below about vout - 1 V} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=v3}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=tap3_n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=pad}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vout}
T {W 20u: 1.9 kohm at VSG 1.0 V, slow_cold, so the 10 pF pad trails a tap rising 0.1 V/us by under 2 mV} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=v4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=tap4}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=pad}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {tap 4, NMOS half} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=v4}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=tap4_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=pad}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vout}
T {tap 4, PMOS half, well on vout} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M5 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=v5}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=tap5}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=pad}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {tap 5, NMOS half} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M6 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=v5}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=tap5_n}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 lab=pad}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 lab=vout}
T {tap 5, PMOS half, well on vout} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=M7 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l25 lab=v6}
C {devices/lab_pin.sym} 280 260 0 0 {name=l26 lab=tap6}
C {devices/lab_pin.sym} 320 290 0 0 {name=l27 lab=pad}
C {devices/lab_pin.sym} 320 260 0 0 {name=l28 lab=vss}
T {tap 6, NMOS half} 240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 260 0 0 {name=M8 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l29 lab=v6}
C {devices/lab_pin.sym} 580 260 0 0 {name=l30 lab=tap6_n}
C {devices/lab_pin.sym} 620 290 0 0 {name=l31 lab=pad}
C {devices/lab_pin.sym} 620 260 0 0 {name=l32 lab=vout}
T {tap 6, PMOS half, well on vout} 540 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 260 0 0 {name=M9 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l33 lab=v7}
C {devices/lab_pin.sym} 880 260 0 0 {name=l34 lab=tap7}
C {devices/lab_pin.sym} 920 290 0 0 {name=l35 lab=pad}
C {devices/lab_pin.sym} 920 260 0 0 {name=l36 lab=vss}
T {tap 7, NMOS half} 840 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=M10 l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l37 lab=v7}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l38 lab=tap7_n}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l39 lab=pad}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l40 lab=vout}
T {tap 7, PMOS half, well on vout} 1140 305 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 520 0 0 {name=CW1 m=1 value=20f}
C {devices/lab_pin.sym} 0 490 0 0 {name=l41 lab=pad}
C {devices/lab_pin.sym} 0 550 0 0 {name=l42 lab=vss}
T {wire-load estimate: route to the test_pad pad} -60 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 520 0 0 {name=CW2 m=1 value=4f}
C {devices/lab_pin.sym} 300 490 0 0 {name=l43 lab=v3}
C {devices/lab_pin.sym} 300 550 0 0 {name=l44 lab=vss}
T {wire-load estimate: tap route from the core} 240 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 520 0 0 {name=CW3 m=1 value=4f}
C {devices/lab_pin.sym} 600 490 0 0 {name=l45 lab=v4}
C {devices/lab_pin.sym} 600 550 0 0 {name=l46 lab=vss}
T {wire-load estimate} 540 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 520 0 0 {name=CW4 m=1 value=4f}
C {devices/lab_pin.sym} 900 490 0 0 {name=l47 lab=v5}
C {devices/lab_pin.sym} 900 550 0 0 {name=l48 lab=vss}
T {wire-load estimate} 840 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 520 0 0 {name=CW5 m=1 value=4f}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l49 lab=v6}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l50 lab=vss}
T {wire-load estimate} 1140 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 780 0 0 {name=CW6 m=1 value=4f}
C {devices/lab_pin.sym} 0 750 0 0 {name=l51 lab=v7}
C {devices/lab_pin.sym} 0 810 0 0 {name=l52 lab=vss}
T {wire-load estimate} -60 825 0 0 0.2 0.2 {}
