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
C {devices/ipin.sym} -600 160 0 0 {name=p19 lab=boost3}
C {devices/ipin.sym} -600 200 0 0 {name=p20 lab=boost4}
C {devices/ipin.sym} -600 240 0 0 {name=p21 lab=boost5}
C {devices/ipin.sym} -600 280 0 0 {name=p22 lab=boost6}
C {devices/ipin.sym} -600 320 0 0 {name=p23 lab=boost7}
C {devices/opin.sym} -600 360 0 0 {name=p16 lab=pad}
C {devices/iopin.sym} -600 400 0 0 {name=p17 lab=vout}
C {devices/iopin.sym} -600 440 0 0 {name=p18 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=m3}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=tap3}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pad}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W 4u: carries filtered taps below about vout - 1 V} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=m3}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=tap3_n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=pad}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vout}
T {W 40u: its junctions sit behind the filter, off the chain; about 1 kohm at VSG 1.0 V, slow_cold} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=m4}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=tap4}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=pad}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {tap 4, NMOS half} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=m4}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=tap4_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=pad}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vout}
T {tap 4, PMOS half, well on vout} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M5 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=m5}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=tap5}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=pad}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {tap 5, NMOS half} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M6 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=m5}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=tap5_n}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 lab=pad}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 lab=vout}
T {tap 5, PMOS half, well on vout} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=M7 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l25 lab=m6}
C {devices/lab_pin.sym} 280 260 0 0 {name=l26 lab=tap6}
C {devices/lab_pin.sym} 320 290 0 0 {name=l27 lab=pad}
C {devices/lab_pin.sym} 320 260 0 0 {name=l28 lab=vss}
T {tap 6, NMOS half} 240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 260 0 0 {name=M8 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l29 lab=m6}
C {devices/lab_pin.sym} 580 260 0 0 {name=l30 lab=tap6_n}
C {devices/lab_pin.sym} 620 290 0 0 {name=l31 lab=pad}
C {devices/lab_pin.sym} 620 260 0 0 {name=l32 lab=vout}
T {tap 6, PMOS half, well on vout} 540 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 260 0 0 {name=M9 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l33 lab=m7}
C {devices/lab_pin.sym} 880 260 0 0 {name=l34 lab=tap7}
C {devices/lab_pin.sym} 920 290 0 0 {name=l35 lab=pad}
C {devices/lab_pin.sym} 920 260 0 0 {name=l36 lab=vss}
T {tap 7, NMOS half} 840 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=M10 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l37 lab=m7}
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
T {TAP FILTERS} -80 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 1100 0 0 {name=RF3 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l60 lab=v3}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l61 lab=m3}
C {sg13g2_pr/cap_cmim.sym} 300 1100 0 0 {name=CF3 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l62 lab=m3}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l63 lab=cb3}
T {rhigh 37u x 0.5u: 106 kohm, so the 10 pF pad follows the tap within about 1 us} -60 1145 0 0 0.2 0.2 {}
T {0.5 pF: with RF3 the 50 MHz drive ripple of a tap reaches the switches cut about 17 times, so they see its mean and cannot rectify it; MC3 grounds it only while tap 3 is routed} 240 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 1100 0 0 {name=RF4 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l64 lab=v4}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l65 lab=m4}
C {sg13g2_pr/cap_cmim.sym} 900 1100 0 0 {name=CF4 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l66 lab=m4}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l67 lab=cb4}
T {tap 4 filter} 540 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1100 0 0 {name=RF5 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l68 lab=v5}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l69 lab=m5}
C {sg13g2_pr/cap_cmim.sym} 1500 1100 0 0 {name=CF5 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l70 lab=m5}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=l71 lab=cb5}
T {tap 5 filter} 1140 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1800 1100 0 0 {name=RF6 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l72 lab=v6}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l73 lab=m6}
C {sg13g2_pr/cap_cmim.sym} 2100 1100 0 0 {name=CF6 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1070 0 0 {name=l74 lab=m6}
C {devices/lab_pin.sym} 2100 1130 0 0 {name=l75 lab=cb6}
T {tap 6 filter} 1740 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 1100 0 0 {name=RF7 w=0.5e-6 l=37e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 1070 0 0 {name=l76 lab=v7}
C {devices/lab_pin.sym} 2400 1130 0 0 {name=l77 lab=m7}
C {sg13g2_pr/cap_cmim.sym} 2700 1100 0 0 {name=CF7 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1070 0 0 {name=l78 lab=m7}
C {devices/lab_pin.sym} 2700 1130 0 0 {name=l79 lab=cb7}
T {tap 7 filter} 2340 1145 0 0 0.2 0.2 {}
T {FILTER SWITCHES} -80 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MC3 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l200 lab=cb3}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l201 lab=boost3}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l203 lab=vss}
T {W 4u: about 1 kohm under the boosted gate, against the 6.4 kohm of 0.5 pF at 50 MHz. Off in the field (gate at 0 V), so the filter capacitor floats and does not slow the chain's settling} -60 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1300 0 0 {name=MC4 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l204 lab=cb4}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l205 lab=boost4}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l207 lab=vss}
T {tap 4 filter switch} 240 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1300 0 0 {name=MC5 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l208 lab=cb5}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l209 lab=boost5}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l211 lab=vss}
T {tap 5 filter switch} 540 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=MC6 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l212 lab=cb6}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l213 lab=boost6}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l215 lab=vss}
T {tap 6 filter switch} 840 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MC7 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l216 lab=cb7}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l217 lab=boost7}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l219 lab=vss}
T {tap 7 filter switch} 1140 1345 0 0 0.2 0.2 {}
T {BOOSTED HALVES} -80 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MB3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l100 lab=m3}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l101 lab=boost3}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l102 lab=pad}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l103 lab=vss}
T {W 1u: gate about two vddt from tap_boost, so it passes filtered taps that vout leaves under both thresholds of the gate above, 0.4 to 0.7 V at slow_cold} -60 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1500 0 0 {name=MB4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l104 lab=m4}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l105 lab=boost4}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l106 lab=pad}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l107 lab=vss}
T {tap 4, boosted} 240 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=MB5 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l108 lab=m5}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l109 lab=boost5}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l110 lab=pad}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l111 lab=vss}
T {tap 5, boosted} 540 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1500 0 0 {name=MB6 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l112 lab=m6}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l113 lab=boost6}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l114 lab=pad}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l115 lab=vss}
T {tap 6, boosted} 840 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MB7 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l116 lab=m7}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l117 lab=boost7}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l118 lab=pad}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l119 lab=vss}
T {tap 7, boosted} 1140 1545 0 0 0.2 0.2 {}
