v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -440 0 0 {name=p1 lab=clock}
C {devices/ipin.sym} -600 -400 0 0 {name=p2 lab=drive}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=select}
C {devices/ipin.sym} -600 -320 0 0 {name=p4 lab=select_n}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=select_hv_n}
C {devices/opin.sym} -600 -240 0 0 {name=p6 lab=gate}
C {devices/iopin.sym} -600 -200 0 0 {name=p7 lab=vddt}
C {devices/iopin.sym} -600 -160 0 0 {name=p8 lab=vss}
T {DOUBLER} -80 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CG model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=kick}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=clock}
T {96 fF, bottom plate on the clock: kick rises about one vddt above select while the gated clock is high} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CP model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 lab=pump}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 lab=drive}
T {54 fF: drives the gates of MG and MO in antiphase to kick} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MG l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=select}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=pump}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 lab=kick}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {recharges kick to select in each low half of the clock} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MP l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l9 lab=vddt}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=kick}
C {devices/lab_pin.sym} 920 30 0 0 {name=l11 lab=pump}
C {devices/lab_pin.sym} 920 0 0 0 {name=l12 lab=vss}
T {pump recharges from vddt, not from select: from select the pair stayed latched with kick high for about 3 us after a deselect at slow_cold} 840 45 0 0 0.2 0.2 {}
T {RECTIFIER} 1120 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MO l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=kick}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=pump}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=gate}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=gate}
T {passes the top of kick onto a DC gate; a gate pulsed at the drive rate sampled the drive ripple on the filtered tap and read up to 7 mV off} 1140 45 0 0 0.2 0.2 {}
T {RELEASE} 1420 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MD l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l17 lab=gate}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 lab=select_n}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l20 lab=vss}
T {empties gate when the tap is deselected in test} 1440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MR l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l21 lab=gate}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=select_hv_n}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {holds gate at 0 V from vout in the field, where the tester rail is unpowered} 1740 45 0 0 0.2 0.2 {}
T {WIRE LOADS} 2020 -90 0 0 0.3 0.3 {}
C {devices/capa.sym} 2100 0 0 0 {name=CW1 m=1 value=3f}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l25 lab=kick}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l26 lab=vss}
T {wire-load estimate} 2040 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 0 0 0 {name=CW2 m=1 value=2f}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l27 lab=pump}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l28 lab=vss}
T {wire-load estimate} 2340 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 0 0 0 {name=CW3 m=1 value=2f}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l29 lab=clock}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l30 lab=vss}
T {wire-load estimate} 2640 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 0 0 0 {name=CW4 m=1 value=3f}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l31 lab=gate}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l32 lab=vss}
T {wire-load estimate: gate line to the multiplexer} 2940 45 0 0 0.2 0.2 {}
