v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -460 0 0 {name=p2 lab=c}
C {devices/iopin.sym} -400 -420 0 0 {name=p3 lab=vprev}
C {devices/iopin.sym} -400 -380 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} -400 -340 0 0 {name=p5 lab=ms}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vout}
C {devices/ipin.sym} -400 -220 0 0 {name=p8 lab=f}
C {devices/ipin.sym} -400 -180 0 0 {name=p9 lab=fz}
C {devices/ipin.sym} -400 -140 0 0 {name=p10 lab=nbias}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=vsel}
C {devices/iopin.sym} -400 -60 0 0 {name=p12 lab=vss}
C {devices/iopin.sym} -400 -20 0 0 {name=p13 lab=na}
C {devices/iopin.sym} -400 20 0 0 {name=p14 lab=nc}
T {SELECT SWITCH} -80 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MS l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ms}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=c}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=c}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MS2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l300 lab=a}
C {devices/lab_pin.sym} -20 200 0 0 {name=l301 lab=ms}
C {devices/lab_pin.sym} 20 230 0 0 {name=l302 lab=c}
C {devices/lab_pin.sym} 20 200 0 0 {name=l303 lab=c}
T {MS and MS2, W 8u each: at -20 dBm the gate drive is only about 0.65 V, under the hv threshold, and four in series at count 3 dropped 12% of v3 at W 4u; hv, the gate sees vout} -80 250 0 0 0.2 0.2 {}
T {COMPARATOR} 220 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MA l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=na}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=na}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=a}
T {diode of tap a; W/L 2 keeps it conducting 0.5 nA down to taps of about 0.5 V, where W/L 0.05 left na at 0 V below 0.8 V} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MAS l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l9 lab=na}
C {devices/lab_pin.sym} 280 200 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 320 230 0 0 {name=l11 lab=vsel}
C {devices/lab_pin.sym} 320 200 0 0 {name=l12 lab=vss}
T {0.15 of the reference diode: about 0.5 nA at typical} 220 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MC l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=c}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=na}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=ms}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=c}
T {four times the W/L of MA: 2 nA at a = c, against the same from MRM, so no offset} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CB model=cap_cmim w=4.4e-6 l=11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 0 {name=l200 lab=a}
C {devices/lab_pin.sym} 300 430 0 0 {name=l201 lab=na}
T {75 fF: na follows a falling tap at once, where MAS alone slews about 15 mV/us} 220 450 0 0 0.2 0.2 {}
T {PULL-DOWN} 220 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 650 0 0 {name=MR l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 620 0 0 {name=l210 lab=a}
C {devices/lab_pin.sym} 280 650 0 0 {name=l211 lab=nc}
C {devices/lab_pin.sym} 320 680 0 0 {name=l212 lab=r}
C {devices/lab_pin.sym} 320 650 0 0 {name=l213 lab=a}
T {as MA, gate on the diode node of tap c (the next cell's na): 0.5 nA at a = c, e-fold per 33 mV of a above c} 220 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 850 0 0 {name=MRN l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 820 0 0 {name=l214 lab=r}
C {devices/lab_pin.sym} 580 850 0 0 {name=l215 lab=r}
C {devices/lab_pin.sym} 620 880 0 0 {name=l216 lab=vsel}
C {devices/lab_pin.sym} 620 850 0 0 {name=l217 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 850 0 0 {name=MRM l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 820 0 0 {name=l218 lab=ms}
C {devices/lab_pin.sym} 880 850 0 0 {name=l219 lab=r}
C {devices/lab_pin.sym} 920 880 0 0 {name=l220 lab=vsel}
C {devices/lab_pin.sym} 920 850 0 0 {name=l221 lab=vss}
T {1:4 mirror onto ms. Both sides grow e-fold per 33 mV of tap difference, so a stage that loses 50 mV is bypassed about ten times faster than with a fixed 2 nA sink, and a cell whose switch is off draws almost nothing} 540 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MIP l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l21 lab=vout}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 lab=f}
C {devices/lab_pin.sym} 920 30 0 0 {name=l23 lab=fb}
C {devices/lab_pin.sym} 920 0 0 0 {name=l24 lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MIN l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l25 lab=fb}
C {devices/lab_pin.sym} 880 200 0 0 {name=l26 lab=f}
C {devices/lab_pin.sym} 920 230 0 0 {name=l27 lab=vsel}
C {devices/lab_pin.sym} 920 200 0 0 {name=l28 lab=vss}
T {minimum inverter of f; draws nothing with f at 0 V or vout} 840 250 0 0 0.2 0.2 {}
T {LAST DEVICE} 1120 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MD l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l29 lab=a}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 lab=fb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l31 lab=gb}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l32 lab=a}
T {Md: ties gb to a for a forced count, so the last device becomes a diode} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MK l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l33 lab=vprev}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l34 lab=f}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l35 lab=gb}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l36 lab=gb}
T {holds gb on vprev (level one) in the field} 1440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CG model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l37 lab=gb}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l38 lab=vss}
T {30 fF: keeps the pump swing off the gate of the last device} 1740 50 0 0 0.2 0.2 {}
T {COUNT OVERRIDE} 2020 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MF l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l39 lab=ms}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l40 lab=f}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l41 lab=vsel}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l42 lab=vss}
T {f high: MS on} 2040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MFA l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l43 lab=c}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l44 lab=f}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l45 lab=fm}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l46 lab=c}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=MFB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l47 lab=fm}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l48 lab=fz}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l49 lab=ms}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l50 lab=c}
T {f low with another count forced (fz low): MS off} 2340 250 0 0 0.2 0.2 {}
T {WIRE LOADS} 2620 -90 0 0 0.3 0.3 {}
C {devices/capa.sym} 2700 0 0 0 {name=C1 value=20f m=1}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l51 lab=ms}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l52 lab=vss}
T {wire-load estimate: MS gate net} 2640 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 0 0 0 {name=C3 value=15f m=1}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l55 lab=gb}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l56 lab=vss}
T {wire-load estimate: gate line to the stage} 3240 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 400 0 0 {name=C4 value=24f m=1}
C {devices/lab_pin.sym} 2700 370 0 0 {name=l100 lab=a}
C {devices/lab_pin.sym} 2700 430 0 0 {name=l101 lab=vss}
T {wire-load estimate: tap a along the select row} 2640 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 400 0 0 {name=C5 value=22f m=1}
C {devices/lab_pin.sym} 3000 370 0 0 {name=l102 lab=c}
C {devices/lab_pin.sym} 3000 430 0 0 {name=l103 lab=vss}
T {wire-load estimate: tap c along the select row} 2940 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 400 0 0 {name=C6 value=14f m=1}
C {devices/lab_pin.sym} 3300 370 0 0 {name=l104 lab=na}
C {devices/lab_pin.sym} 3300 430 0 0 {name=l105 lab=vss}
T {wire-load estimate: diode node to the next cell} 3240 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 800 0 0 {name=C9 value=10f m=1}
C {devices/lab_pin.sym} 3300 770 0 0 {name=l110 lab=fb}
C {devices/lab_pin.sym} 3300 830 0 0 {name=l111 lab=vss}
T {wire-load estimate: inverted force line} 3240 850 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 1200 0 0 {name=C10 value=8f m=1}
C {devices/lab_pin.sym} 2700 1170 0 0 {name=l112 lab=vout}
C {devices/lab_pin.sym} 2700 1230 0 0 {name=l113 lab=vss}
T {wire-load estimate: vout strap share} 2640 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 1200 0 0 {name=C11 value=28f m=1}
C {devices/lab_pin.sym} 3000 1170 0 0 {name=l114 lab=fz}
C {devices/lab_pin.sym} 3000 1230 0 0 {name=l115 lab=vss}
T {wire-load estimate: fz along the select row} 2940 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 1200 0 0 {name=C12 value=15f m=1}
C {devices/lab_pin.sym} 3300 1170 0 0 {name=l116 lab=f}
C {devices/lab_pin.sym} 3300 1230 0 0 {name=l117 lab=vss}
T {wire-load estimate: force line from the pin} 3240 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 1600 0 0 {name=C13 value=12f m=1}
C {devices/lab_pin.sym} 2700 1570 0 0 {name=l118 lab=nbias}
C {devices/lab_pin.sym} 2700 1630 0 0 {name=l119 lab=vss}
T {wire-load estimate: bias line share} 2640 1650 0 0 0.2 0.2 {}
T {sized from the extracted core, coupling counted to vss} 2620 1950 0 0 0.2 0.2 {}
