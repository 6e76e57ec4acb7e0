port ipin in
port ipin in_n
port ipin present
port opin out
port opin out_n
port iopin vout
port iopin vss

device M1 sg13_hv_nmos {w 1u l 0.6u} {D shifted_n G in S vss B vss} {W 1u: overpowers M3 at vddt 1.08 V with vout at 3 V}
device M2 sg13_hv_nmos {w 1u l 0.6u} {D shifted G in_n S vss B vss} {W 1u: as M1}
device M3 sg13_hv_pmos {w 0.3u l 1.5u} {S vout G shifted D shifted_n B vout} {L 1.5u: weak cross-coupled load}
device M4 sg13_hv_pmos {w 0.3u l 1.5u} {S vout G shifted_n D shifted B vout} {as M3}
device M5 sg13_hv_pmos {w 0.5u l 0.5u} {S vout G shifted D out_n B vout} {NAND with present}
device M6 sg13_hv_pmos {w 0.5u l 0.5u} {S vout G present D out_n B vout} {NAND with present}
device M7 sg13_hv_nmos {w 0.5u l 0.6u} {D out_n G shifted S stack B vss} {NAND pull-down}
device M8 sg13_hv_nmos {w 0.5u l 0.6u} {D stack G present S vss B vss} {NAND pull-down}
device M9 sg13_hv_pmos {w 1u l 0.5u} {S vout G out_n D out B vout} {output inverter}
device M10 sg13_hv_nmos {w 0.5u l 0.6u} {D out G out_n S vss B vss} {output inverter}
device C1 cap_cmim {w 9e-6 l 9e-6} {c0 vout c1 out_n} {120 fF: out_n rides on vout below the PMOS threshold, so the field level holds on a 2 V/us ramp}
device C2 cap_cmim {w 6e-6 l 6e-6} {c0 out c1 vss} {54 fF: holds out at 0 V while vout ramps}
device CW1 capa {value 3f} {p out m vss} {wire-load estimate: route to the switch gates}
device CW2 capa {value 3f} {p out_n m vss} {wire-load estimate}
device CW3 capa {value 1f} {p shifted m vss} {wire-load estimate}
device CW4 capa {value 1f} {p shifted_n m vss} {wire-load estimate}
