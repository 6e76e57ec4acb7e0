v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/typeout.tcl from xschem/src/limiter.tcl} -600 -520 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 300 260 0 0 {name=L7 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l25 lab=tl}
C {devices/lab_pin.sym} 280 260 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 320 290 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 260 0 0 {name=l28 lab=tl}
T {W 16u: tap sits 6 nVt ln 16 low, a PTAT term that cancels the vref drift} 240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 260 0 0 {name=CT model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 230 0 0 {name=l29 lab=sense}
C {devices/lab_pin.sym} 600 290 0 0 {name=l30 lab=tl}
T {feed-forward, 1 : 8 with XCB} 540 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 260 0 0 {name=CB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 300 520 0 0 {name=PTL l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l41 lab=vout}
C {devices/lab_pin.sym} 280 520 0 0 {name=l42 lab=pt}
C {devices/lab_pin.sym} 320 550 0 0 {name=l43 lab=cs}
C {devices/lab_pin.sym} 320 520 0 0 {name=l44 lab=vout}
T {2I tail} 240 565 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=NC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 0 {name=l61 lab=g}
C {devices/lab_pin.sym} 280 780 0 0 {name=l62 lab=d1}
C {devices/lab_pin.sym} 320 810 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 320 780 0 0 {name=l64 lab=vss}
T {k = 4 copy of I1, sinks from g} 240 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 780 0 0 {name=ND l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l65 lab=p}
C {devices/lab_pin.sym} 580 780 0 0 {name=l66 lab=d2}
C {devices/lab_pin.sym} 620 810 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 620 780 0 0 {name=l68 lab=vss}
T {k = 4 copy of I2} 540 825 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=NG l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l77 lab=g}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l78 lab=g}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l80 lab=vss}
T {W 0.3u L 10u: 1 : 1000 against the shunt} -60 1085 0 0 0.2 0.2 {}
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
