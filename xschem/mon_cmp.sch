v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -440 0 0 {name=p1 lab=vout}
C {devices/ipin.sym} -600 -400 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} -600 -320 0 0 {name=p4 lab=ready}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=pgood}
C {devices/iopin.sym} -600 -240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MTOP l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vout}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=dt}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vout}
T {4I top limit, the divider draws nothing above it} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MD1 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=dt}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=d2}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=d2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=dt}
T {divider, bulk on source} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MD2 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=d2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=tap}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=tap}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=d2}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MD3 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=tap}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=tap}
T {narrow bottom: tap at 0.364 of vout, fall near 0.90 V} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MD4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=tap}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=sw}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=tap}
T {switched in while pgood is low: tap at 0.327, rise near 1.00 V. Gate on vss, not sw, so sw follows tap at once when the switch opens} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MHS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=sw}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {hysteresis switch} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=CD1 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 0 {name=l25 lab=vout}
C {devices/lab_pin.sym} 300 290 0 0 {name=l26 lab=d2}
T {about 60 fF across each diode, so a fast ramp divides near the DC ratio} 240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 260 0 0 {name=CD2 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 230 0 0 {name=l27 lab=d2}
C {devices/lab_pin.sym} 600 290 0 0 {name=l28 lab=tap}
C {sg13g2_pr/cap_cmim.sym} 900 260 0 0 {name=CD3 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 0 {name=l29 lab=tap}
C {devices/lab_pin.sym} 900 290 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=CHK model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l31 lab=hk}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l32 lab=tap}
T {steps the tap by about the switched ratio when pgood flips, as the diodes need tens of us to move it against XCD1 to XCD3} 1140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MTAIL l=4u w=28u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l33 lab=vout}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=pbias}
C {devices/lab_pin.sym} 20 550 0 0 {name=l35 lab=s}
C {devices/lab_pin.sym} 20 520 0 0 {name=l36 lab=vout}
T {14I tail, about 49 nA} -60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MIN l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l37 lab=s}
C {devices/lab_pin.sym} 280 520 0 0 {name=l38 lab=tap}
C {devices/lab_pin.sym} 320 550 0 0 {name=l39 lab=da}
C {devices/lab_pin.sym} 320 520 0 0 {name=l40 lab=s}
T {lv pair: inputs near 0.33 V, every terminal pair under 1.3 V at vout 3.0 V} 240 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MREF l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l41 lab=s}
C {devices/lab_pin.sym} 580 520 0 0 {name=l42 lab=vref}
C {devices/lab_pin.sym} 620 550 0 0 {name=l43 lab=o1}
C {devices/lab_pin.sym} 620 520 0 0 {name=l44 lab=s}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 520 0 0 {name=MLD l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 0 {name=l45 lab=da}
C {devices/lab_pin.sym} 880 520 0 0 {name=l46 lab=da}
C {devices/lab_pin.sym} 920 550 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 520 0 0 {name=l48 lab=vss}
T {L 4u: area sets the comparator offset, common to both thresholds} 840 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MLO l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l49 lab=o1}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l50 lab=da}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l52 lab=vss}
T {unity mirror: the divider alone sets the hysteresis} 1140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=MG2 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l53 lab=o2}
C {devices/lab_pin.sym} -20 780 0 0 {name=l54 lab=o1}
C {devices/lab_pin.sym} 20 810 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 780 0 0 {name=l56 lab=vss}
T {W/L 1.33 at 49 nA tail: trips near balance, light load on o1} -60 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 780 0 0 {name=MLD2 l=4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 0 {name=l57 lab=vout}
C {devices/lab_pin.sym} 280 780 0 0 {name=l58 lab=pbias}
C {devices/lab_pin.sym} 320 810 0 0 {name=l59 lab=o2}
C {devices/lab_pin.sym} 320 780 0 0 {name=l60 lab=vout}
T {5I load} 240 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 780 0 0 {name=MI1P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l61 lab=vout}
C {devices/lab_pin.sym} 580 780 0 0 {name=l62 lab=o2}
C {devices/lab_pin.sym} 620 810 0 0 {name=l63 lab=pgi}
C {devices/lab_pin.sym} 620 780 0 0 {name=l64 lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=MI1N l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 0 {name=l65 lab=pgi}
C {devices/lab_pin.sym} 880 780 0 0 {name=l66 lab=o2}
C {devices/lab_pin.sym} 920 810 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 920 780 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=MG1P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l69 lab=vout}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l70 lab=pgi}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l71 lab=nb}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l72 lab=vout}
T {NAND with ready} 1140 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MG2P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l73 lab=vout}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l74 lab=ready}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l75 lab=nb}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l76 lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1040 0 0 {name=MG1N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l77 lab=nb}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l78 lab=pgi}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l79 lab=gm}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1040 0 0 {name=MG2N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l81 lab=gm}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l82 lab=ready}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1040 0 0 {name=MO1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l85 lab=vout}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l86 lab=nb}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l87 lab=pgood}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l88 lab=vout}
T {pgood driver, 100 fF load} 840 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=MO1N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l89 lab=pgood}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l90 lab=nb}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MKP l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l93 lab=vout}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l94 lab=nb}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l95 lab=hk}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l96 lab=vout}
T {slow copy of pgood for XCHK. Driven from pgi or pgood, the kick closed a loop without delay, and ngspice stopped with 'timestep too small'} -60 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1300 0 0 {name=MKN l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l97 lab=hk}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l98 lab=nb}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l100 lab=vss}
C {devices/capa.sym} 600 1300 0 0 {name=CWPGOOD m=1 value=2f}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l101 lab=pgood}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l102 lab=vss}
T {wire-load estimate} 540 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1300 0 0 {name=CWDT m=1 value=1f}
C {devices/lab_pin.sym} 900 1270 0 0 {name=l103 lab=dt}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l104 lab=vss}
T {wire-load estimate} 840 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1300 0 0 {name=CWD2 m=1 value=1f}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l105 lab=d2}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l106 lab=vss}
T {wire-load estimate} 1140 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1560 0 0 {name=CWTAP m=1 value=1f}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l107 lab=tap}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l108 lab=vss}
T {wire-load estimate} -60 1605 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1560 0 0 {name=CWS m=1 value=1f}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l109 lab=s}
C {devices/lab_pin.sym} 300 1590 0 0 {name=l110 lab=vss}
T {wire-load estimate} 240 1605 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1560 0 0 {name=CWDA m=1 value=1f}
C {devices/lab_pin.sym} 600 1530 0 0 {name=l111 lab=da}
C {devices/lab_pin.sym} 600 1590 0 0 {name=l112 lab=vss}
T {wire-load estimate} 540 1605 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1560 0 0 {name=CWO1 m=1 value=1f}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l113 lab=o1}
C {devices/lab_pin.sym} 900 1590 0 0 {name=l114 lab=vss}
T {wire-load estimate} 840 1605 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1560 0 0 {name=CWO2 m=1 value=1f}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l115 lab=o2}
C {devices/lab_pin.sym} 1200 1590 0 0 {name=l116 lab=vss}
T {wire-load estimate} 1140 1605 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1820 0 0 {name=CWSW m=1 value=1f}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l117 lab=sw}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l118 lab=vss}
T {wire-load estimate} -60 1865 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1820 0 0 {name=CWPGI m=1 value=1f}
C {devices/lab_pin.sym} 300 1790 0 0 {name=l119 lab=pgi}
C {devices/lab_pin.sym} 300 1850 0 0 {name=l120 lab=vss}
T {wire-load estimate} 240 1865 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1820 0 0 {name=CWNB m=1 value=1f}
C {devices/lab_pin.sym} 600 1790 0 0 {name=l121 lab=nb}
C {devices/lab_pin.sym} 600 1850 0 0 {name=l122 lab=vss}
T {wire-load estimate} 540 1865 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1820 0 0 {name=CWGM m=1 value=1f}
C {devices/lab_pin.sym} 900 1790 0 0 {name=l123 lab=gm}
C {devices/lab_pin.sym} 900 1850 0 0 {name=l124 lab=vss}
T {wire-load estimate} 840 1865 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1820 0 0 {name=CWHK m=1 value=1f}
C {devices/lab_pin.sym} 1200 1790 0 0 {name=l125 lab=hk}
C {devices/lab_pin.sym} 1200 1850 0 0 {name=l126 lab=vss}
T {wire-load estimate} 1140 1865 0 0 0.2 0.2 {}
