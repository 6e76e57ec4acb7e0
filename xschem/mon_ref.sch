v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vout}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=vref}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=pbias}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=ready}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vout}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pbias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vout}
T {W 2u L 4u: long PMOS mirror, low VSG for the 0.75 V floor} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vout}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vout}
T {mirror of XMP1, feeds the nbias diode} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=nbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {nbias diode, unit NMOS} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=ns}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {K = 4 against XMN1, sets the PTAT drop} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -2000 0 0 {name=MR1 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -2030 0 0 {name=l300 lab=ns}
C {devices/lab_pin.sym} 1180 -2000 0 0 {name=l301 lab=nbias}
C {devices/lab_pin.sym} 1220 -1970 0 0 {name=l302 lab=ns1}
C {devices/lab_pin.sym} 1220 -2000 0 0 {name=l303 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -2150 0 0 {name=MR2 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -2180 0 0 {name=l304 lab=ns1}
C {devices/lab_pin.sym} 1180 -2150 0 0 {name=l305 lab=nbias}
C {devices/lab_pin.sym} 1220 -2120 0 0 {name=l306 lab=ns2}
C {devices/lab_pin.sym} 1220 -2150 0 0 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -2300 0 0 {name=MR3 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -2330 0 0 {name=l308 lab=ns2}
C {devices/lab_pin.sym} 1180 -2300 0 0 {name=l309 lab=nbias}
C {devices/lab_pin.sym} 1220 -2270 0 0 {name=l310 lab=ns3}
C {devices/lab_pin.sym} 1220 -2300 0 0 {name=l311 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -2450 0 0 {name=MR4 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -2480 0 0 {name=l312 lab=ns3}
C {devices/lab_pin.sym} 1180 -2450 0 0 {name=l313 lab=nbias}
C {devices/lab_pin.sym} 1220 -2420 0 0 {name=l314 lab=ns4}
C {devices/lab_pin.sym} 1220 -2450 0 0 {name=l315 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -2600 0 0 {name=MR5 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -2630 0 0 {name=l316 lab=ns4}
C {devices/lab_pin.sym} 1180 -2600 0 0 {name=l317 lab=nbias}
C {devices/lab_pin.sym} 1220 -2570 0 0 {name=l318 lab=ns5}
C {devices/lab_pin.sym} 1220 -2600 0 0 {name=l319 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -2750 0 0 {name=MR6 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -2780 0 0 {name=l320 lab=ns5}
C {devices/lab_pin.sym} 1180 -2750 0 0 {name=l321 lab=nbias}
C {devices/lab_pin.sym} 1220 -2720 0 0 {name=l322 lab=ns6}
C {devices/lab_pin.sym} 1220 -2750 0 0 {name=l323 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -2900 0 0 {name=MR7 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -2930 0 0 {name=l324 lab=ns6}
C {devices/lab_pin.sym} 1180 -2900 0 0 {name=l325 lab=nbias}
C {devices/lab_pin.sym} 1220 -2870 0 0 {name=l326 lab=ns7}
C {devices/lab_pin.sym} 1220 -2900 0 0 {name=l327 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -3050 0 0 {name=MR8 l=17u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -3080 0 0 {name=l328 lab=ns7}
C {devices/lab_pin.sym} 1180 -3050 0 0 {name=l329 lab=nbias}
C {devices/lab_pin.sym} 1220 -3020 0 0 {name=l330 lab=vss}
C {devices/lab_pin.sym} 1220 -3050 0 0 {name=l331 lab=vss}
T {lv, 8 x L 17u in series: triode degeneration, about 3.5 nA a branch} 1240 -1960 0 0 0.2 0.2 {}
T {Split in series because one 160 um channel, quasi-static, threw ns to 6.3 V on a 1 us vout edge.} 1240 -1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP3 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vout}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=a}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vout}
T {with XMP4, 2I into node a} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MP4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=vout}
C {devices/lab_pin.sym} -20 250 0 0 {name=l26 lab=pbias}
C {devices/lab_pin.sym} 20 280 0 0 {name=l27 lab=a}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=vout}
T {with XMP3, 2I into node a} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=MH l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l29 lab=a}
C {devices/lab_pin.sym} 280 250 0 0 {name=l30 lab=a}
C {devices/lab_pin.sym} 320 280 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 250 0 0 {name=l32 lab=vss}
T {hv diode, VGS_hv at unit density} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=ML l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l33 lab=a}
C {devices/lab_pin.sym} 580 250 0 0 {name=l34 lab=a}
C {devices/lab_pin.sym} 620 280 0 0 {name=l35 lab=vref}
C {devices/lab_pin.sym} 620 250 0 0 {name=l36 lab=vss}
T {lv diode, vref = VGS_hv - VGS_lv} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=MN3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l37 lab=vref}
C {devices/lab_pin.sym} 880 250 0 0 {name=l38 lab=nbias}
C {devices/lab_pin.sym} 920 280 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 250 0 0 {name=l40 lab=vss}
T {sinks I from vref, so XMH keeps I} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MP5 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l41 lab=vout}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l43 lab=y}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l44 lab=vout}
T {running flag, 2I up} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MP6 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l45 lab=vout}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l46 lab=pbias}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l47 lab=y}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l48 lab=vout}
T {running flag, 2I up} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MN5 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 lab=y}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 20 530 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l52 lab=vss}
T {running flag, I down} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MN6 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l53 lab=y}
C {devices/lab_pin.sym} 280 500 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 320 530 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 320 500 0 0 {name=l56 lab=vss}
T {off leakage holds y low while unpowered} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CY model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 0 {name=l57 lab=y}
C {devices/lab_pin.sym} 600 530 0 0 {name=l58 lab=vss}
T {about 2 pF: ready lags vref, which carries XCV} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=CK model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 0 {name=l59 lab=vout}
C {devices/lab_pin.sym} 900 530 0 0 {name=l60 lab=x}
T {kick from vout, x follows a ramp until the loop runs} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 500 0 0 {name=MS2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l61 lab=vout}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l62 lab=vout}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l63 lab=x}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l64 lab=vout}
T {off PMOS, leakage pull-up of x at DC} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 500 0 0 {name=MS3 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l65 lab=x}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l66 lab=nbias}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l68 lab=vss}
T {W 10u: sinks the kick current of a 1 V/us vout edge once nbias is up} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MS1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l69 lab=pbias}
C {devices/lab_pin.sym} -20 750 0 0 {name=l70 lab=x}
C {devices/lab_pin.sym} 20 780 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 750 0 0 {name=l72 lab=vss}
T {start-up pull-down of pg} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 750 0 0 {name=MB1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l73 lab=vout}
C {devices/lab_pin.sym} 280 750 0 0 {name=l74 lab=y}
C {devices/lab_pin.sym} 320 780 0 0 {name=l75 lab=rb}
C {devices/lab_pin.sym} 320 750 0 0 {name=l76 lab=vout}
T {ready buffer} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 750 0 0 {name=MB2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l77 lab=rb}
C {devices/lab_pin.sym} 580 750 0 0 {name=l78 lab=y}
C {devices/lab_pin.sym} 620 780 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 620 750 0 0 {name=l80 lab=vss}
T {ready buffer} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 750 0 0 {name=MB3 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l81 lab=vout}
C {devices/lab_pin.sym} 880 750 0 0 {name=l82 lab=rb}
C {devices/lab_pin.sym} 920 780 0 0 {name=l83 lab=ready}
C {devices/lab_pin.sym} 920 750 0 0 {name=l84 lab=vout}
T {ready buffer} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 750 0 0 {name=MB4 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l85 lab=ready}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l86 lab=rb}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l88 lab=vss}
T {ready buffer} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 750 0 0 {name=CV model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 720 0 0 {name=l200 lab=vref}
C {devices/lab_pin.sym} 1500 780 0 0 {name=l201 lab=vss}
T {2 pF: holds vref against vout edges and the limiter pair} 1540 790 0 0 0.2 0.2 {}
