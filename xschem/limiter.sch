v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vout}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=sense}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=ready}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vss}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=L6 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=l5}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=tl}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=tl}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=l5}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=L7 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=tl}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=tl}
T {W 16u: tap sits 6 nVt ln 16 low, a PTAT term that cancels the vref drift} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=CT model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 220 0 0 {name=l37 lab=sense}
C {devices/lab_pin.sym} 900 280 0 0 {name=l38 lab=tl}
T {feed-forward, 1 : 8 with XCB} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=CB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l39 lab=tl}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l40 lab=vss}
T {divider shunt capacitance} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 250 0 0 {name=NT l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l41 lab=pt}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l44 lab=vss}
T {tail reference copy of I} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=PT l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l45 lab=vout}
C {devices/lab_pin.sym} -20 500 0 0 {name=l46 lab=pt}
C {devices/lab_pin.sym} 20 530 0 0 {name=l47 lab=pt}
C {devices/lab_pin.sym} 20 500 0 0 {name=l48 lab=vout}
T {tail mirror diode} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=PTL l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l49 lab=vout}
C {devices/lab_pin.sym} 280 500 0 0 {name=l50 lab=pt}
C {devices/lab_pin.sym} 320 530 0 0 {name=l51 lab=cs}
C {devices/lab_pin.sym} 320 500 0 0 {name=l52 lab=vout}
T {2I tail} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=PA l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l53 lab=cs}
C {devices/lab_pin.sym} 580 500 0 0 {name=l54 lab=tl}
C {devices/lab_pin.sym} 620 530 0 0 {name=l55 lab=d1}
C {devices/lab_pin.sym} 620 500 0 0 {name=l56 lab=vout}
T {pair, sense side} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=PB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l57 lab=cs}
C {devices/lab_pin.sym} 880 500 0 0 {name=l58 lab=vref}
C {devices/lab_pin.sym} 920 530 0 0 {name=l59 lab=d2}
C {devices/lab_pin.sym} 920 500 0 0 {name=l60 lab=vout}
T {pair, vref side} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 500 0 0 {name=NA l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l61 lab=d1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l62 lab=d1}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l64 lab=vss}
T {diode} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=NB l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l65 lab=d2}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l66 lab=d2}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l68 lab=vss}
T {diode} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=NC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l69 lab=g}
C {devices/lab_pin.sym} -20 750 0 0 {name=l70 lab=d1}
C {devices/lab_pin.sym} 20 780 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=l72 lab=vss}
T {k = 4 copy of I1, sinks from g} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=ND l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l73 lab=p}
C {devices/lab_pin.sym} 280 750 0 0 {name=l74 lab=d2}
C {devices/lab_pin.sym} 320 780 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 320 750 0 0 {name=l76 lab=vss}
T {k = 4 copy of I2} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 750 0 0 {name=PE l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l77 lab=vout}
C {devices/lab_pin.sym} 580 750 0 0 {name=l78 lab=p}
C {devices/lab_pin.sym} 620 780 0 0 {name=l79 lab=p}
C {devices/lab_pin.sym} 620 750 0 0 {name=l80 lab=vout}
T {PMOS diode} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 750 0 0 {name=PF l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l81 lab=vout}
C {devices/lab_pin.sym} 880 750 0 0 {name=l82 lab=p}
C {devices/lab_pin.sym} 920 780 0 0 {name=l83 lab=g}
C {devices/lab_pin.sym} 920 750 0 0 {name=l84 lab=vout}
T {sources k I2 into g} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=NG l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l85 lab=g}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l86 lab=g}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l88 lab=vss}
T {W 0.3u L 10u: 1 : 1000 against the shunt} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 750 0 0 {name=SH l=0.6u w=18u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l89 lab=vout}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l90 lab=g}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l92 lab=vss}
T {W 18u L 0.6u: shunt, 30 uA} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=RI l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l93 lab=vout}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l94 lab=ready}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l95 lab=rb}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l96 lab=vout}
T {ready inverter} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=RN l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l97 lab=rb}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l98 lab=ready}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l100 lab=vss}
T {ready inverter} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=OFF l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l101 lab=g}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l102 lab=rb}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l104 lab=vss}
T {holds the shunt off until ready} 640 1040 0 0 0.2 0.2 {}
