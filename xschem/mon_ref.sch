v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -440 0 0 {name=p1 lab=vout}
C {devices/opin.sym} -600 -400 0 0 {name=p2 lab=vref}
C {devices/opin.sym} -600 -360 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} -600 -320 0 0 {name=p4 lab=pbias}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=ready}
C {devices/iopin.sym} -600 -240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vout}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pbias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vout}
T {W 2u L 4u: long PMOS mirror, low VSG for the 0.75 V floor} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vout}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vout}
T {mirror of XMP1, feeds the nbias diode} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {nbias diode, unit NMOS} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=ns}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {K = 4 against XMN1, sets the PTAT drop} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MR1 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=ns}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=ns1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {lv, 8 x L 17u in series: triode degeneration, about 3.5 nA a branch} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MR2 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=ns1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 lab=ns2}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MR3 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l25 lab=ns2}
C {devices/lab_pin.sym} 280 260 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 320 290 0 0 {name=l27 lab=ns3}
C {devices/lab_pin.sym} 320 260 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MR4 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l29 lab=ns3}
C {devices/lab_pin.sym} 580 260 0 0 {name=l30 lab=nbias}
C {devices/lab_pin.sym} 620 290 0 0 {name=l31 lab=ns4}
C {devices/lab_pin.sym} 620 260 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MR5 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l33 lab=ns4}
C {devices/lab_pin.sym} 880 260 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 920 290 0 0 {name=l35 lab=ns5}
C {devices/lab_pin.sym} 920 260 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MR6 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l37 lab=ns5}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l39 lab=ns6}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MR7 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l41 lab=ns6}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 20 550 0 0 {name=l43 lab=ns7}
C {devices/lab_pin.sym} 20 520 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MR8 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l45 lab=ns7}
C {devices/lab_pin.sym} 280 520 0 0 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 320 550 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 520 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 520 0 0 {name=MP3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l49 lab=vout}
C {devices/lab_pin.sym} 580 520 0 0 {name=l50 lab=pbias}
C {devices/lab_pin.sym} 620 550 0 0 {name=l51 lab=a}
C {devices/lab_pin.sym} 620 520 0 0 {name=l52 lab=vout}
T {with XMP4, 2I into node a} 540 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 520 0 0 {name=MP4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 0 {name=l53 lab=vout}
C {devices/lab_pin.sym} 880 520 0 0 {name=l54 lab=pbias}
C {devices/lab_pin.sym} 920 550 0 0 {name=l55 lab=a}
C {devices/lab_pin.sym} 920 520 0 0 {name=l56 lab=vout}
T {with XMP3, 2I into node a} 840 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 520 0 0 {name=MH l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l57 lab=a}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l58 lab=a}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l60 lab=vss}
T {hv diode, VGS_hv at unit density} 1140 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=ML l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l61 lab=a}
C {devices/lab_pin.sym} -20 780 0 0 {name=l62 lab=a}
C {devices/lab_pin.sym} 20 810 0 0 {name=l63 lab=vref}
C {devices/lab_pin.sym} 20 780 0 0 {name=l64 lab=vss}
T {lv diode, vref = VGS_hv - VGS_lv} -60 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 780 0 0 {name=MN3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 0 {name=l65 lab=vref}
C {devices/lab_pin.sym} 280 780 0 0 {name=l66 lab=nbias}
C {devices/lab_pin.sym} 320 810 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 320 780 0 0 {name=l68 lab=vss}
T {sinks I from vref, so XMH keeps I} 240 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 780 0 0 {name=MP5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l69 lab=vout}
C {devices/lab_pin.sym} 580 780 0 0 {name=l70 lab=pbias}
C {devices/lab_pin.sym} 620 810 0 0 {name=l71 lab=y}
C {devices/lab_pin.sym} 620 780 0 0 {name=l72 lab=vout}
T {running flag, 2I up} 540 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 780 0 0 {name=MP6 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 0 {name=l73 lab=vout}
C {devices/lab_pin.sym} 880 780 0 0 {name=l74 lab=pbias}
C {devices/lab_pin.sym} 920 810 0 0 {name=l75 lab=y}
C {devices/lab_pin.sym} 920 780 0 0 {name=l76 lab=vout}
T {running flag, 2I up} 840 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=MN5 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l77 lab=y}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l78 lab=nbias}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l80 lab=vss}
T {running flag, I down} 1140 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=MN6 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l81 lab=y}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l84 lab=vss}
T {off leakage holds y low while unpowered} -60 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1040 0 0 {name=CY model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1010 0 0 {name=l85 lab=y}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l86 lab=vss}
T {about 0.5 pF: y only shows that the loop runs, the settle detector waits for vref} 240 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1040 0 0 {name=CK model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l87 lab=vout}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l88 lab=x}
T {kick from vout, x follows a ramp until the loop runs} 540 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1040 0 0 {name=MS2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l89 lab=vout}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l90 lab=vout}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l91 lab=x}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l92 lab=vout}
T {off PMOS, leakage pull-up of x at DC} 840 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=MS3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l93 lab=x}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l94 lab=nbias}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l96 lab=vss}
T {W 10u: sinks the kick current of a 1 V/us vout edge once nbias is up} 1140 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=MS1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l97 lab=pbias}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l98 lab=x}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l100 lab=vss}
T {start-up pull-down of pg} -60 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l101 lab=vout}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l102 lab=vout}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l103 lab=leak}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l104 lab=vout}
T {off lv PMOS, about 20 pA of leakage that is nearly independent of vout} 240 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1300 0 0 {name=MS5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l105 lab=leak}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l106 lab=pbias}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l107 lab=idle}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l108 lab=vout}
T {cascode, holds XMS4 to about 0.2 V drain-source at any vout} 540 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=MS6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 0 {name=l109 lab=idle}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l110 lab=nbias}
C {devices/lab_pin.sym} 920 1330 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 920 1300 0 0 {name=l112 lab=vss}
T {W/L 0.3: takes over from XMS4 once XMN1 carries about 30 pA, and holds idle low against the 1 nA that XMS4 leaks at fast_hot} 840 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MS7 l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l113 lab=pbias}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l114 lab=idle}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l116 lab=vss}
T {DC start-up pull-down of pbias, keeps the loop out of its leakage state} 1140 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MB1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l117 lab=vout}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l118 lab=y}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l119 lab=rb}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l120 lab=vout}
T {ready buffer} -60 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1560 0 0 {name=MB2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l121 lab=rb}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l122 lab=y}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l123 lab=rs}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l124 lab=vss}
T {ready buffer} 240 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1560 0 0 {name=MB2S l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l125 lab=rs}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l126 lab=nbias}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l128 lab=vss}
T {limits the pull-down to about I: a slow y near vout/2 drew microamps from vout in the start-up clamp bench, and rb now falls once y is within a VGS of vout} 540 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1560 0 0 {name=MHM l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l129 lab=z}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l130 lab=a}
C {devices/lab_pin.sym} 920 1590 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l132 lab=vss}
T {copy of XMH: carries I once vref has settled, near 0 while XML charges XCV} 840 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1560 0 0 {name=MPZ l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l133 lab=vout}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l134 lab=pbias}
C {devices/lab_pin.sym} 1220 1590 0 0 {name=l135 lab=z}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l136 lab=vout}
T {about I/2, so z falls once XML charges XCV with under I/2, vref then within about 15 mV} 1140 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1820 0 0 {name=MB3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l137 lab=vout}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l138 lab=rb}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l139 lab=rz}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l140 lab=vout}
T {ready NOR of rb and z} -60 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1820 0 0 {name=MB5 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l141 lab=rz}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l142 lab=z}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l143 lab=rn}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l144 lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1820 0 0 {name=MB4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l145 lab=rn}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l146 lab=rb}
C {devices/lab_pin.sym} 620 1850 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1820 0 0 {name=MB6 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1790 0 0 {name=l149 lab=rn}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l150 lab=z}
C {devices/lab_pin.sym} 920 1850 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 920 1820 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1820 0 0 {name=MB7 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 0 {name=l153 lab=vout}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l154 lab=rn}
C {devices/lab_pin.sym} 1220 1850 0 0 {name=l155 lab=rr}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l156 lab=vout}
T {two short inverters: a slow ready edge into the pgood NAND stopped ngspice with 'timestep too small'} 1140 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2080 0 0 {name=MB8 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l157 lab=rr}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l158 lab=rn}
C {devices/lab_pin.sym} 20 2110 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2080 0 0 {name=MB9 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2050 0 0 {name=l161 lab=vout}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l162 lab=rr}
C {devices/lab_pin.sym} 320 2110 0 0 {name=l163 lab=ready}
C {devices/lab_pin.sym} 320 2080 0 0 {name=l164 lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2080 0 0 {name=MB10 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2050 0 0 {name=l165 lab=ready}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l166 lab=rr}
C {devices/lab_pin.sym} 620 2110 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 2080 0 0 {name=CV model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2050 0 0 {name=l169 lab=vref}
C {devices/lab_pin.sym} 900 2110 0 0 {name=l170 lab=vss}
T {2 pF: holds vref against vout edges and the limiter pair} 840 2125 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2080 0 0 {name=CWVREF m=1 value=3f}
C {devices/lab_pin.sym} 1200 2050 0 0 {name=l171 lab=vref}
C {devices/lab_pin.sym} 1200 2110 0 0 {name=l172 lab=vss}
T {wire-load estimate} 1140 2125 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2340 0 0 {name=CWNBIAS m=1 value=3f}
C {devices/lab_pin.sym} 0 2310 0 0 {name=l173 lab=nbias}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l174 lab=vss}
T {wire-load estimate} -60 2385 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2340 0 0 {name=CWPBIAS m=1 value=3f}
C {devices/lab_pin.sym} 300 2310 0 0 {name=l175 lab=pbias}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l176 lab=vss}
T {wire-load estimate} 240 2385 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2340 0 0 {name=CWREADY m=1 value=3f}
C {devices/lab_pin.sym} 600 2310 0 0 {name=l177 lab=ready}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l178 lab=vss}
T {wire-load estimate} 540 2385 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2340 0 0 {name=CWA m=1 value=1f}
C {devices/lab_pin.sym} 900 2310 0 0 {name=l179 lab=a}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l180 lab=vss}
T {wire-load estimate} 840 2385 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2340 0 0 {name=CWY m=1 value=1f}
C {devices/lab_pin.sym} 1200 2310 0 0 {name=l181 lab=y}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l182 lab=vss}
T {wire-load estimate} 1140 2385 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2600 0 0 {name=CWX m=1 value=1f}
C {devices/lab_pin.sym} 0 2570 0 0 {name=l183 lab=x}
C {devices/lab_pin.sym} 0 2630 0 0 {name=l184 lab=vss}
T {wire-load estimate} -60 2645 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2600 0 0 {name=CWRB m=1 value=1f}
C {devices/lab_pin.sym} 300 2570 0 0 {name=l185 lab=rb}
C {devices/lab_pin.sym} 300 2630 0 0 {name=l186 lab=vss}
T {wire-load estimate} 240 2645 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2600 0 0 {name=CWRS m=1 value=1f}
C {devices/lab_pin.sym} 600 2570 0 0 {name=l187 lab=rs}
C {devices/lab_pin.sym} 600 2630 0 0 {name=l188 lab=vss}
T {wire-load estimate} 540 2645 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2600 0 0 {name=CWZ m=1 value=1f}
C {devices/lab_pin.sym} 900 2570 0 0 {name=l189 lab=z}
C {devices/lab_pin.sym} 900 2630 0 0 {name=l190 lab=vss}
T {wire-load estimate} 840 2645 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2600 0 0 {name=CWRZ m=1 value=1f}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=l191 lab=rz}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=l192 lab=vss}
T {wire-load estimate} 1140 2645 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2860 0 0 {name=CWRN m=1 value=1f}
C {devices/lab_pin.sym} 0 2830 0 0 {name=l193 lab=rn}
C {devices/lab_pin.sym} 0 2890 0 0 {name=l194 lab=vss}
T {wire-load estimate} -60 2905 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2860 0 0 {name=CWRR m=1 value=1f}
C {devices/lab_pin.sym} 300 2830 0 0 {name=l195 lab=rr}
C {devices/lab_pin.sym} 300 2890 0 0 {name=l196 lab=vss}
T {wire-load estimate} 240 2905 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2860 0 0 {name=CWLEAK m=1 value=1f}
C {devices/lab_pin.sym} 600 2830 0 0 {name=l197 lab=leak}
C {devices/lab_pin.sym} 600 2890 0 0 {name=l198 lab=vss}
T {wire-load estimate} 540 2905 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2860 0 0 {name=CWIDLE m=1 value=1f}
C {devices/lab_pin.sym} 900 2830 0 0 {name=l199 lab=idle}
C {devices/lab_pin.sym} 900 2890 0 0 {name=l200 lab=vss}
T {wire-load estimate} 840 2905 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2860 0 0 {name=CWNS m=1 value=1f}
C {devices/lab_pin.sym} 1200 2830 0 0 {name=l201 lab=ns}
C {devices/lab_pin.sym} 1200 2890 0 0 {name=l202 lab=vss}
T {wire-load estimate} 1140 2905 0 0 0.2 0.2 {}
