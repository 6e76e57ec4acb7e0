v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=rf}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vin}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=xin}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=x}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=v}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=xin}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=x}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=x}
T {W 12u: gate on the previous pump node, which swings in phase} -80 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=gb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=v}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=v}
T {W 12u: gate normally on vin (level one), on v when diode-connected} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 lab=rf}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 lab=x}
T {200 fF pump} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C2 model=cap_cmim w=8.16e-6 l=8.16e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l11 lab=v}
C {devices/lab_pin.sym} 900 30 0 0 {name=l12 lab=vss}
T {100 fF hold} 860 50 0 0 0.2 0.2 {}
T {WIRE LOADS} 1120 -90 0 0 0.3 0.3 {}
C {devices/capa.sym} 1200 0 0 0 {name=C3 value=3.5f m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 lab=rf}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 lab=vss}
T {wire-load estimate: rf strap across the stage pitch} 1140 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 0 0 0 {name=C4 value=20f m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l16 lab=vss}
T {wire-load estimate: pump node, devices to plate; with the schematic junctions it gives the 247 fF at rf of the extracted core} 1440 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 0 0 0 {name=C5 value=22f m=1}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l17 lab=v}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l18 lab=vss}
T {wire-load estimate: tap strap to the next stage; the select row adds its share} 1740 50 0 0 0.2 0.2 {}
T {sized from the extracted core, coupling counted to vss} 1120 110 0 0 0.2 0.2 {}
