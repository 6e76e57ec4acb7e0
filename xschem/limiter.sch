v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -440 0 0 {name=p1 lab=vout}
C {devices/ipin.sym} -600 -400 0 0 {name=p2 lab=sense}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -600 -320 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=ready}
C {devices/iopin.sym} -600 -240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=L1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=sense}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=l1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=l1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=L2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=l1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=l2}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=l2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=l1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=L3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=l2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=l3}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=l3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=l2}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=L4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=l3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=l4}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=l4}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=l3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=L5 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=l4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=l5}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=l5}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=l4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=L6 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=l5}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=tl}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 lab=tl}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 lab=l5}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=L7 l=1u w=13u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l25 lab=tl}
C {devices/lab_pin.sym} 280 260 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 320 290 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 260 0 0 {name=l28 lab=tl}
T {W 13u: tap sits 6 nVt ln 13 low, a PTAT term that cancels the vref drift and puts 8 uA near 2.9 V at fast_hot} 240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 260 0 0 {name=CT model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 230 0 0 {name=l29 lab=sense}
C {devices/lab_pin.sym} 600 290 0 0 {name=l30 lab=tl}
T {feed-forward, CT : (CT + CB + tap wiring) matches the 0.117 of the diode divider,
so the tap follows a fast rise of vout when the diodes carry only picoamps (0 C)} 540 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 260 0 0 {name=CB model=cap_cmim w=13u l=13u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 0 {name=l31 lab=tl}
C {devices/lab_pin.sym} 900 290 0 0 {name=l32 lab=vss}
T {divider shunt capacitance} 840 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=NT l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l33 lab=pt}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l36 lab=vss}
T {tail reference copy of I} 1140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=PT l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l37 lab=vout}
C {devices/lab_pin.sym} -20 520 0 0 {name=l38 lab=pt}
C {devices/lab_pin.sym} 20 550 0 0 {name=l39 lab=pt}
C {devices/lab_pin.sym} 20 520 0 0 {name=l40 lab=vout}
T {tail mirror diode} -60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=PTL l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l41 lab=vout}
C {devices/lab_pin.sym} 280 520 0 0 {name=l42 lab=pt}
C {devices/lab_pin.sym} 320 550 0 0 {name=l43 lab=cs}
C {devices/lab_pin.sym} 320 520 0 0 {name=l44 lab=vout}
T {4I tail: full scale above 30 uA at fast_hot} 240 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 520 0 0 {name=PA l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l45 lab=cs}
C {devices/lab_pin.sym} 580 520 0 0 {name=l46 lab=tl}
C {devices/lab_pin.sym} 620 550 0 0 {name=l47 lab=d1}
C {devices/lab_pin.sym} 620 520 0 0 {name=l48 lab=vout}
T {pair, sense side} 540 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 520 0 0 {name=PB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 0 {name=l49 lab=cs}
C {devices/lab_pin.sym} 880 520 0 0 {name=l50 lab=vref}
C {devices/lab_pin.sym} 920 550 0 0 {name=l51 lab=d2}
C {devices/lab_pin.sym} 920 520 0 0 {name=l52 lab=vout}
T {pair, vref side} 840 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=NA l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l53 lab=d1}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l54 lab=d1}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l56 lab=vss}
T {diode} 1140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=NB l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l57 lab=d2}
C {devices/lab_pin.sym} -20 780 0 0 {name=l58 lab=d2}
C {devices/lab_pin.sym} 20 810 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l60 lab=vss}
T {diode} -60 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=NC l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 0 {name=l61 lab=g}
C {devices/lab_pin.sym} 280 780 0 0 {name=l62 lab=d1}
C {devices/lab_pin.sym} 320 810 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 320 780 0 0 {name=l64 lab=vss}
T {k = 8 copy of I1, sinks from g} 240 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 780 0 0 {name=ND l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l65 lab=p}
C {devices/lab_pin.sym} 580 780 0 0 {name=l66 lab=d2}
C {devices/lab_pin.sym} 620 810 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 620 780 0 0 {name=l68 lab=vss}
T {k = 8 copy of I2} 540 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 780 0 0 {name=PE l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 0 {name=l69 lab=vout}
C {devices/lab_pin.sym} 880 780 0 0 {name=l70 lab=p}
C {devices/lab_pin.sym} 920 810 0 0 {name=l71 lab=p}
C {devices/lab_pin.sym} 920 780 0 0 {name=l72 lab=vout}
T {PMOS diode} 840 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=PF l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l73 lab=vout}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l74 lab=p}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l75 lab=g}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l76 lab=vout}
T {sources k I2 into g} 1140 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=NG l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l77 lab=g}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l78 lab=g}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l80 lab=vss}
T {W 0.3u L 5u: 1 : 500 against the shunt, so the shunt-gate pole sits above the 1 uA crossover} -60 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1040 0 0 {name=SH l=0.6u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l81 lab=vout}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l82 lab=g}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l84 lab=vss}
T {W 18u L 0.6u: shunt, 30 uA} 240 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1040 0 0 {name=RI l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l85 lab=vout}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l86 lab=ready}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l87 lab=rb}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l88 lab=vout}
T {ready inverter} 540 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1040 0 0 {name=RN l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l89 lab=rb}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l90 lab=ready}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l92 lab=vss}
T {ready inverter} 840 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=OFF l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l93 lab=g}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l94 lab=rb}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l96 lab=vss}
T {holds the shunt off until ready} 1140 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=KD1 l=60u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l97 lab=vout}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l98 lab=k1}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l99 lab=k1}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l100 lab=vout}
T {eight diodes, tap k7 near vout/9; L 60u keeps the chain under 2 nA at 2.9 V fast_hot} -60 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=KD2 l=60u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l101 lab=k1}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l102 lab=k2}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l103 lab=k2}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l104 lab=k1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=KD3 l=60u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l105 lab=k2}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l106 lab=k3}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l107 lab=k3}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l108 lab=k2}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=KD4 l=60u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l109 lab=k3}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l110 lab=k4}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l111 lab=k4}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l112 lab=k3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=KD5 l=60u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l113 lab=k4}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l114 lab=k5}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l115 lab=k5}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l116 lab=k4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=KD6 l=60u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l117 lab=k5}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l118 lab=k6}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l119 lab=k6}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l120 lab=k5}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=KD7 l=60u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l121 lab=k6}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l122 lab=k7}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l123 lab=k7}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l124 lab=k6}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1560 0 0 {name=KD8 l=60u w=0.66u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l125 lab=k7}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l128 lab=k7}
T {W 0.66u: a PTAT term that holds the trip within about 20 mV over the corners} 540 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1560 0 0 {name=CKA model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l129 lab=vout}
C {devices/lab_pin.sym} 900 1590 0 0 {name=l130 lab=k7}
T {k7 follows a fast edge about 4% ahead of the diode ratio} 840 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1560 0 0 {name=CKD model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l131 lab=k7}
C {devices/lab_pin.sym} 1200 1590 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=KN1 l=2u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l133 lab=kp}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l134 lab=nbias}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l136 lab=vss}
T {0.75 I from the reference, left on after ready; with a switch that cut it at ready the slow_cold loop bench settled at another operating point} -60 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1820 0 0 {name=KP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l137 lab=vout}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l138 lab=kp}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l139 lab=kp}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l140 lab=vout}
T {small gates, so the local reference starts within the edge} 240 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1820 0 0 {name=KPR l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l141 lab=vout}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l142 lab=kp}
C {devices/lab_pin.sym} 620 1850 0 0 {name=l143 lab=ka}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l144 lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1820 0 0 {name=KMH l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1790 0 0 {name=l145 lab=ka}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l146 lab=ka}
C {devices/lab_pin.sym} 920 1850 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 920 1820 0 0 {name=l148 lab=vss}
T {local copy of vref: VGS_hv - VGS_lv at the density of the reference} 840 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1820 0 0 {name=KML l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 0 {name=l149 lab=ka}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l150 lab=ka}
C {devices/lab_pin.sym} 1220 1850 0 0 {name=l151 lab=kr}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=KMN l=2u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l153 lab=kr}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l154 lab=nbias}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2080 0 0 {name=KPT l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2050 0 0 {name=l157 lab=vout}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l158 lab=kp}
C {devices/lab_pin.sym} 320 2110 0 0 {name=l159 lab=ks}
C {devices/lab_pin.sym} 320 2080 0 0 {name=l160 lab=vout}
T {tail} 240 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2080 0 0 {name=CTE model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2050 0 0 {name=l161 lab=vout}
C {devices/lab_pin.sym} 600 2110 0 0 {name=l162 lab=ks}
T {a fast edge adds about 60 nA to the tail} 540 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2080 0 0 {name=KIN l=1u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2050 0 0 {name=l163 lab=ks}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l164 lab=k7}
C {devices/lab_pin.sym} 920 2110 0 0 {name=l165 lab=kda}
C {devices/lab_pin.sym} 920 2080 0 0 {name=l166 lab=ks}
T {W 1.4u against 0.5u: sets the trip 0.1 V above 8 kr} 840 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2080 0 0 {name=KREF l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2050 0 0 {name=l167 lab=ks}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l168 lab=kr}
C {devices/lab_pin.sym} 1220 2110 0 0 {name=l169 lab=kdb}
C {devices/lab_pin.sym} 1220 2080 0 0 {name=l170 lab=ks}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2340 0 0 {name=KNA l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l171 lab=kda}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l172 lab=kda}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 20 2340 0 0 {name=l174 lab=vss}
T {L 4u: mirrors held against drain-induced barrier lowering} -60 2385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2340 0 0 {name=KNB l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2310 0 0 {name=l175 lab=kdb}
C {devices/lab_pin.sym} 280 2340 0 0 {name=l176 lab=kdb}
C {devices/lab_pin.sym} 320 2370 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 320 2340 0 0 {name=l178 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2340 0 0 {name=KNC l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2310 0 0 {name=l179 lab=kg}
C {devices/lab_pin.sym} 580 2340 0 0 {name=l180 lab=kda}
C {devices/lab_pin.sym} 620 2370 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 620 2340 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2340 0 0 {name=KND l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2310 0 0 {name=l183 lab=kq}
C {devices/lab_pin.sym} 880 2340 0 0 {name=l184 lab=kdb}
C {devices/lab_pin.sym} 920 2370 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 920 2340 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2340 0 0 {name=KPE l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2310 0 0 {name=l187 lab=vout}
C {devices/lab_pin.sym} 1180 2340 0 0 {name=l188 lab=kq}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l189 lab=kq}
C {devices/lab_pin.sym} 1220 2340 0 0 {name=l190 lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=KPF l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l191 lab=vout}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l192 lab=kq}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l193 lab=kg}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l194 lab=vout}
C {sg13g2_pr/cap_cmim.sym} 300 2600 0 0 {name=CE model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 2570 0 0 {name=l195 lab=vout}
C {devices/lab_pin.sym} 300 2630 0 0 {name=l196 lab=kb}
T {about 150 fF: the edge current drives the clamp gate} 240 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2600 0 0 {name=KB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l197 lab=kb}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l198 lab=kb}
C {devices/lab_pin.sym} 620 2630 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2600 0 0 {name=KR l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2570 0 0 {name=l201 lab=kb}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l202 lab=ready}
C {devices/lab_pin.sym} 920 2630 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l204 lab=vss}
T {edge drive off once ready} 840 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2600 0 0 {name=KTE l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 0 {name=l205 lab=ke}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l206 lab=kb}
C {devices/lab_pin.sym} 1220 2630 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1220 2600 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2860 0 0 {name=KSA l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l209 lab=kqa}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l210 lab=kdb}
C {devices/lab_pin.sym} 20 2890 0 0 {name=l211 lab=ke}
C {devices/lab_pin.sym} 20 2860 0 0 {name=l212 lab=vss}
T {steers the edge current into kg above the trip} -60 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2860 0 0 {name=KSB l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2830 0 0 {name=l213 lab=kg}
C {devices/lab_pin.sym} 280 2860 0 0 {name=l214 lab=kda}
C {devices/lab_pin.sym} 320 2890 0 0 {name=l215 lab=ke}
C {devices/lab_pin.sym} 320 2860 0 0 {name=l216 lab=vss}
T {and out of kg below it} 240 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2860 0 0 {name=KQA l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2830 0 0 {name=l217 lab=vout}
C {devices/lab_pin.sym} 580 2860 0 0 {name=l218 lab=kqa}
C {devices/lab_pin.sym} 620 2890 0 0 {name=l219 lab=kqa}
C {devices/lab_pin.sym} 620 2860 0 0 {name=l220 lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2860 0 0 {name=KQF l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2830 0 0 {name=l221 lab=vout}
C {devices/lab_pin.sym} 880 2860 0 0 {name=l222 lab=kqa}
C {devices/lab_pin.sym} 920 2890 0 0 {name=l223 lab=kg}
C {devices/lab_pin.sym} 920 2860 0 0 {name=l224 lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2860 0 0 {name=KG l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2830 0 0 {name=l225 lab=kg}
C {devices/lab_pin.sym} 1180 2860 0 0 {name=l226 lab=kg}
C {devices/lab_pin.sym} 1220 2890 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1220 2860 0 0 {name=l228 lab=vss}
T {W 0.3u L 40u: 1 : 8000 against the clamp shunt} 1140 2905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3120 0 0 {name=KSH l=0.6u w=36u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3090 0 0 {name=l229 lab=vout}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l230 lab=kg}
C {devices/lab_pin.sym} 20 3150 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 20 3120 0 0 {name=l232 lab=vss}
T {W 36u: 10 uA within 0.25 V of the trip} -60 3165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3120 0 0 {name=KRG l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 3090 0 0 {name=l233 lab=kg}
C {devices/lab_pin.sym} 280 3120 0 0 {name=l234 lab=ready}
C {devices/lab_pin.sym} 320 3150 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 320 3120 0 0 {name=l236 lab=vss}
T {clamp off once ready} 240 3165 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 3120 0 0 {name=CWG m=1 value=2f}
C {devices/lab_pin.sym} 600 3090 0 0 {name=l237 lab=g}
C {devices/lab_pin.sym} 600 3150 0 0 {name=l238 lab=vss}
T {wire-load estimate} 540 3165 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 3120 0 0 {name=CWL1 m=1 value=1f}
C {devices/lab_pin.sym} 900 3090 0 0 {name=l239 lab=l1}
C {devices/lab_pin.sym} 900 3150 0 0 {name=l240 lab=vss}
T {wire-load estimate} 840 3165 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 3120 0 0 {name=CWL2 m=1 value=1f}
C {devices/lab_pin.sym} 1200 3090 0 0 {name=l241 lab=l2}
C {devices/lab_pin.sym} 1200 3150 0 0 {name=l242 lab=vss}
T {wire-load estimate} 1140 3165 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3380 0 0 {name=CWL3 m=1 value=1f}
C {devices/lab_pin.sym} 0 3350 0 0 {name=l243 lab=l3}
C {devices/lab_pin.sym} 0 3410 0 0 {name=l244 lab=vss}
T {wire-load estimate} -60 3425 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 3380 0 0 {name=CWL4 m=1 value=1f}
C {devices/lab_pin.sym} 300 3350 0 0 {name=l245 lab=l4}
C {devices/lab_pin.sym} 300 3410 0 0 {name=l246 lab=vss}
T {wire-load estimate} 240 3425 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 3380 0 0 {name=CWL5 m=1 value=1f}
C {devices/lab_pin.sym} 600 3350 0 0 {name=l247 lab=l5}
C {devices/lab_pin.sym} 600 3410 0 0 {name=l248 lab=vss}
T {wire-load estimate} 540 3425 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 3380 0 0 {name=CWTL m=1 value=1f}
C {devices/lab_pin.sym} 900 3350 0 0 {name=l249 lab=tl}
C {devices/lab_pin.sym} 900 3410 0 0 {name=l250 lab=vss}
T {wire-load estimate} 840 3425 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 3380 0 0 {name=CWPT m=1 value=1f}
C {devices/lab_pin.sym} 1200 3350 0 0 {name=l251 lab=pt}
C {devices/lab_pin.sym} 1200 3410 0 0 {name=l252 lab=vss}
T {wire-load estimate} 1140 3425 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3640 0 0 {name=CWCS m=1 value=1f}
C {devices/lab_pin.sym} 0 3610 0 0 {name=l253 lab=cs}
C {devices/lab_pin.sym} 0 3670 0 0 {name=l254 lab=vss}
T {wire-load estimate} -60 3685 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 3640 0 0 {name=CWD1 m=1 value=1f}
C {devices/lab_pin.sym} 300 3610 0 0 {name=l255 lab=d1}
C {devices/lab_pin.sym} 300 3670 0 0 {name=l256 lab=vss}
T {wire-load estimate} 240 3685 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 3640 0 0 {name=CWD2 m=1 value=1f}
C {devices/lab_pin.sym} 600 3610 0 0 {name=l257 lab=d2}
C {devices/lab_pin.sym} 600 3670 0 0 {name=l258 lab=vss}
T {wire-load estimate} 540 3685 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 3640 0 0 {name=CWP m=1 value=1f}
C {devices/lab_pin.sym} 900 3610 0 0 {name=l259 lab=p}
C {devices/lab_pin.sym} 900 3670 0 0 {name=l260 lab=vss}
T {wire-load estimate} 840 3685 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 3640 0 0 {name=CWRB m=1 value=1f}
C {devices/lab_pin.sym} 1200 3610 0 0 {name=l261 lab=rb}
C {devices/lab_pin.sym} 1200 3670 0 0 {name=l262 lab=vss}
T {wire-load estimate} 1140 3685 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3900 0 0 {name=CWKG m=1 value=2f}
C {devices/lab_pin.sym} 0 3870 0 0 {name=l263 lab=kg}
C {devices/lab_pin.sym} 0 3930 0 0 {name=l264 lab=vss}
T {wire-load estimate} -60 3945 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 3900 0 0 {name=CWK7 m=1 value=1f}
C {devices/lab_pin.sym} 300 3870 0 0 {name=l265 lab=k7}
C {devices/lab_pin.sym} 300 3930 0 0 {name=l266 lab=vss}
T {wire-load estimate} 240 3945 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 3900 0 0 {name=CWKP m=1 value=1f}
C {devices/lab_pin.sym} 600 3870 0 0 {name=l267 lab=kp}
C {devices/lab_pin.sym} 600 3930 0 0 {name=l268 lab=vss}
T {wire-load estimate} 540 3945 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 3900 0 0 {name=CWKA m=1 value=1f}
C {devices/lab_pin.sym} 900 3870 0 0 {name=l269 lab=ka}
C {devices/lab_pin.sym} 900 3930 0 0 {name=l270 lab=vss}
T {wire-load estimate} 840 3945 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 3900 0 0 {name=CWKR m=1 value=1f}
C {devices/lab_pin.sym} 1200 3870 0 0 {name=l271 lab=kr}
C {devices/lab_pin.sym} 1200 3930 0 0 {name=l272 lab=vss}
T {wire-load estimate} 1140 3945 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4160 0 0 {name=CWKS m=1 value=1f}
C {devices/lab_pin.sym} 0 4130 0 0 {name=l273 lab=ks}
C {devices/lab_pin.sym} 0 4190 0 0 {name=l274 lab=vss}
T {wire-load estimate} -60 4205 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 4160 0 0 {name=CWKDA m=1 value=1f}
C {devices/lab_pin.sym} 300 4130 0 0 {name=l275 lab=kda}
C {devices/lab_pin.sym} 300 4190 0 0 {name=l276 lab=vss}
T {wire-load estimate} 240 4205 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 4160 0 0 {name=CWKDB m=1 value=1f}
C {devices/lab_pin.sym} 600 4130 0 0 {name=l277 lab=kdb}
C {devices/lab_pin.sym} 600 4190 0 0 {name=l278 lab=vss}
T {wire-load estimate} 540 4205 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 4160 0 0 {name=CWKQ m=1 value=1f}
C {devices/lab_pin.sym} 900 4130 0 0 {name=l279 lab=kq}
C {devices/lab_pin.sym} 900 4190 0 0 {name=l280 lab=vss}
T {wire-load estimate} 840 4205 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 4160 0 0 {name=CWKB m=1 value=1f}
C {devices/lab_pin.sym} 1200 4130 0 0 {name=l281 lab=kb}
C {devices/lab_pin.sym} 1200 4190 0 0 {name=l282 lab=vss}
T {wire-load estimate} 1140 4205 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4420 0 0 {name=CWKE m=1 value=1f}
C {devices/lab_pin.sym} 0 4390 0 0 {name=l283 lab=ke}
C {devices/lab_pin.sym} 0 4450 0 0 {name=l284 lab=vss}
T {wire-load estimate} -60 4465 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 4420 0 0 {name=CWKQA m=1 value=1f}
C {devices/lab_pin.sym} 300 4390 0 0 {name=l285 lab=kqa}
C {devices/lab_pin.sym} 300 4450 0 0 {name=l286 lab=vss}
T {wire-load estimate} 240 4465 0 0 0.2 0.2 {}
