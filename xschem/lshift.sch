v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -440 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -600 -400 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=present}
C {devices/opin.sym} -600 -320 0 0 {name=p4 lab=out}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=out_n}
C {devices/iopin.sym} -600 -240 0 0 {name=p6 lab=vout}
C {devices/iopin.sym} -600 -200 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=shifted_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {W 1u: overpowers M3 at vddt 1.08 V with vout at 3 V} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=shifted}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {W 1u: as M1} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vout}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=shifted}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=shifted_n}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vout}
T {L 1.5u: weak cross-coupled load} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M4 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=vout}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=shifted_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=shifted}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vout}
T {as M3} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vout}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=shifted}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=out_n}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vout}
T {NAND with present} 1140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l21 lab=vout}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=present}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 lab=out_n}
C {devices/lab_pin.sym} 20 260 0 0 {name=l24 lab=vout}
T {NAND with present} -60 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=M7 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l25 lab=out_n}
C {devices/lab_pin.sym} 280 260 0 0 {name=l26 lab=shifted}
C {devices/lab_pin.sym} 320 290 0 0 {name=l27 lab=stack}
C {devices/lab_pin.sym} 320 260 0 0 {name=l28 lab=vss}
T {NAND pull-down} 240 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 260 0 0 {name=M8 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l29 lab=stack}
C {devices/lab_pin.sym} 580 260 0 0 {name=l30 lab=present}
C {devices/lab_pin.sym} 620 290 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l32 lab=vss}
T {NAND pull-down} 540 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 260 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l33 lab=vout}
C {devices/lab_pin.sym} 880 260 0 0 {name=l34 lab=out_n}
C {devices/lab_pin.sym} 920 290 0 0 {name=l35 lab=out}
C {devices/lab_pin.sym} 920 260 0 0 {name=l36 lab=vout}
T {output inverter} 840 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 260 0 0 {name=M10 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l38 lab=out_n}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l40 lab=vss}
T {output inverter} 1140 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l41 lab=vout}
C {devices/lab_pin.sym} 0 550 0 0 {name=l42 lab=out_n}
T {120 fF: out_n rides on vout below the PMOS threshold, so the field level holds on a 2 V/us ramp} -60 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 520 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 490 0 0 {name=l43 lab=out}
C {devices/lab_pin.sym} 300 550 0 0 {name=l44 lab=vss}
T {54 fF: holds out at 0 V while vout ramps} 240 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 520 0 0 {name=CW1 m=1 value=3f}
C {devices/lab_pin.sym} 600 490 0 0 {name=l45 lab=out}
C {devices/lab_pin.sym} 600 550 0 0 {name=l46 lab=vss}
T {wire-load estimate: route to the switch gates} 540 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 520 0 0 {name=CW2 m=1 value=3f}
C {devices/lab_pin.sym} 900 490 0 0 {name=l47 lab=out_n}
C {devices/lab_pin.sym} 900 550 0 0 {name=l48 lab=vss}
T {wire-load estimate} 840 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 520 0 0 {name=CW3 m=1 value=1f}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l49 lab=shifted}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l50 lab=vss}
T {wire-load estimate} 1140 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 780 0 0 {name=CW4 m=1 value=1f}
C {devices/lab_pin.sym} 0 750 0 0 {name=l51 lab=shifted_n}
C {devices/lab_pin.sym} 0 810 0 0 {name=l52 lab=vss}
T {wire-load estimate} -60 825 0 0 0.2 0.2 {}
