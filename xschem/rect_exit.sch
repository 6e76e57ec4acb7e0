v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -340 0 0 {name=p2 lab=vout}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=f}
C {devices/iopin.sym} -400 -180 0 0 {name=p6 lab=fz}
C {devices/iopin.sym} -400 -100 0 0 {name=p8 lab=vsel}
C {devices/iopin.sym} -400 -60 0 0 {name=p9 lab=vss}
C {devices/iopin.sym} -400 -20 0 0 {name=p10 lab=na}
C {devices/ipin.sym} -400 20 0 0 {name=p11 lab=nbias}
T {OUTPUT STRAP} -80 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=4e-6 l=0.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vout}
T {about 2 ohm: v7 and vout stay separate ports; no switch in series at count 7} -80 50 0 0 0.2 0.2 {}
T {FORCE ENABLE} 820 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MZP l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l15 lab=vout}
C {devices/lab_pin.sym} 880 0 0 0 {name=l16 lab=f}
C {devices/lab_pin.sym} 920 30 0 0 {name=l17 lab=fz}
C {devices/lab_pin.sym} 920 0 0 0 {name=l18 lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MZN l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l19 lab=fz}
C {devices/lab_pin.sym} 880 200 0 0 {name=l20 lab=f}
C {devices/lab_pin.sym} 920 230 0 0 {name=l21 lab=vsel}
C {devices/lab_pin.sym} 920 200 0 0 {name=l22 lab=vss}
T {f7 is high for every forced count, so fz low lets the selects below be held off} 840 250 0 0 0.2 0.2 {}
T {DIODE OF V7} 1820 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 0 {name=MA l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l30 lab=a}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l31 lab=na}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l32 lab=na}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l33 lab=a}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 200 0 0 {name=MAS l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l34 lab=na}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l35 lab=nbias}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l36 lab=vsel}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l37 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CB model=cap_cmim w=4.4e-6 l=11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l38 lab=a}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l39 lab=na}
T {the select diode and bootstrap for the fast turn-on of Ms6, as in rect_select} 1840 250 0 0 0.2 0.2 {}
T {WIRE LOADS} 1120 -90 0 0 0.3 0.3 {}
C {devices/capa.sym} 1200 0 0 0 {name=C1 value=12f m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l23 lab=fz}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l24 lab=vss}
T {wire-load estimate: fz along the select row} 1140 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 400 0 0 {name=C2 value=8f m=1}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l102 lab=vout}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l103 lab=vss}
T {wire-load estimate: vout strap share} 1440 450 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 400 0 0 {name=C3 value=14f m=1}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l104 lab=na}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l105 lab=vss}
T {wire-load estimate: diode node to select 6} 1740 450 0 0 0.2 0.2 {}
T {sized from the extracted core, coupling counted to vss} 1120 1150 0 0 0.2 0.2 {}
