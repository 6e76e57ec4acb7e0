port ipin vddt
port opin present
port iopin vout
port iopin vss

device R1 rhigh {w 0.5e-6 l 34e-6} {P vddt M vss body vss} {rhigh 34u x 0.5u: 100 kohm holds an unpowered vddt at 0 V}
device M1 sg13_hv_nmos {w 4u l 0.6u} {D sense G vddt S vss B vss} {W 4u: flips the latch against M3 at vddt 1.08 V}
device M3 sg13_hv_pmos {w 0.3u l 4u} {S vout G present D sense B vout} {L 4u: keeper of the absent state}
device M4 sg13_hv_pmos {w 0.3u l 2u} {S vout G sense D present B vout} {present inverter, pull-up}
device M5 sg13_hv_nmos {w 1u l 0.6u} {D present G sense S vss B vss} {present inverter, pull-down}
device M6 sg13_hv_pmos {w 0.3u l 2u} {S vout G drop1 D drop1 B vout} {two diode drops keep M2 near threshold while vddt is up}
device M7 sg13_hv_pmos {w 0.3u l 2u} {S drop1 G drop2 D drop2 B vout} {second diode drop}
device M2 sg13_hv_pmos {w 0.3u l 2u} {S drop2 G vddt D sense B vout} {releases the latch once vddt falls}
device C1 cap_cmim {w 12e-6 l 12e-6} {c0 vout c1 sense} {216 fF: sense rides on vout at power-up, so present starts low}
device C2 cap_cmim {w 12e-6 l 12e-6} {c0 present c1 vss} {216 fF: holds present low against the gate of M3 while vout ramps}
device CW1 capa {value 2f} {p sense m vss} {wire-load estimate}
device CW2 capa {value 10f} {p present m vss} {wire-load estimate: route to the twelve shifters}
device CW3 capa {value 10f} {p vddt m vss} {wire-load estimate: route from the vddt pad}
