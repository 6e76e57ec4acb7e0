port iopin drive
port iopin rf
port ipin en
port ipin drive_n
port iopin vss

device MI sg13_hv_nmos {w 32u l 0.6u ng 8} {D inj G boost S drive B vss} {W 32u: 1.1 kohm at the 1.18 V top of the drive with the gate boosted to 2.27 V, 0.31 kohm at the bottom, slow_cold}
device CS1 cap_cmim {w 51.64e-6 l 51.64e-6} {c0 rf c1 inj} {CS1 and CS2 give 8 pF of DC block: rf reaches 1.1 V peak to peak at slow_cold with the first-cut core, and inj can settle above ground in the field}
device CS2 cap_cmim {w 51.64e-6 l 51.64e-6} {c0 rf c1 inj} {second half of the DC block}
device CA cap_cmim {w 26e-6 l 26e-6} {c0 drive c1 boost} {1 pF against about 0.12 pF on boost: the gate rides about 1.2 V above en while the drive is high}
device MA sg13_hv_nmos {w 1u l 0.6u} {D en G pump S boost B vss} {W 1u: only tops up boost, which carries no DC load}
device MB sg13_hv_nmos {w 1u l 0.6u} {D en G boost S pump B vss} {cross-coupled with MA}
device CB cap_cmim {w 8e-6 l 8e-6} {c0 drive_n c1 pump} {96 fF drives the gate of MA only}
device CW1 capa {value 40f} {p inj m vss} {wire-load estimate: Metal5 bottom plates of CS1 and CS2 and the strap to MI}
device CW2 capa {value 3f} {p rf m vss} {wire-load estimate: TopMetal1 strap to the rf bus}
device CW3 capa {value 5f} {p boost m vss} {wire-load estimate}
device CW4 capa {value 10f} {p drive m vss} {wire-load estimate: route from the test_drive pad}
