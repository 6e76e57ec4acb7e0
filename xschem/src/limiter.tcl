port iopin vout
port ipin sense
port ipin vref
port ipin nbias
port ipin ready
port iopin vss

device L1 sg13_hv_pmos {w 1u l 1u} {S sense G l1 D l1 B sense} {}
device L2 sg13_hv_pmos {w 1u l 1u} {S l1 G l2 D l2 B l1} {}
device L3 sg13_hv_pmos {w 1u l 1u} {S l2 G l3 D l3 B l2} {}
device L4 sg13_hv_pmos {w 1u l 1u} {S l3 G l4 D l4 B l3} {}
device L5 sg13_hv_pmos {w 1u l 1u} {S l4 G l5 D l5 B l4} {}
device L6 sg13_hv_pmos {w 1u l 1u} {S l5 G tl D tl B l5} {}
device L7 sg13_hv_pmos {w 13u l 1u} {S tl G vss D vss B tl} {W 13u: tap sits 6 nVt ln 13 low, a PTAT term that cancels the vref drift and puts 8 uA near 2.9 V at fast_hot}
device CT cap_cmim {w 5u l 5u} {c0 sense c1 tl} {feed-forward, 1 : 8 with XCB}
device CB cap_cmim {w 20u l 20u} {c0 tl c1 vss} {divider shunt capacitance}
device NT sg13_hv_nmos {w 1u l 2u} {D pt G nbias S vss B vss} {tail reference copy of I}
device PT sg13_hv_pmos {w 2u l 4u} {S vout G pt D pt B vout} {tail mirror diode}
device PTL sg13_hv_pmos {w 8u l 4u} {S vout G pt D cs B vout} {4I tail: full scale above 30 uA at fast_hot}
device PA sg13_hv_pmos {w 4u l 1u} {S cs G tl D d1 B vout} {pair, sense side}
device PB sg13_hv_pmos {w 4u l 1u} {S cs G vref D d2 B vout} {pair, vref side}
device NA sg13_hv_nmos {w 0.5u l 1u} {D d1 G d1 S vss B vss} diode
device NB sg13_hv_nmos {w 0.5u l 1u} {D d2 G d2 S vss B vss} diode
device NC sg13_hv_nmos {w 4u l 1u} {D g G d1 S vss B vss} {k = 8 copy of I1, sinks from g}
device ND sg13_hv_nmos {w 4u l 1u} {D p G d2 S vss B vss} {k = 8 copy of I2}
device PE sg13_hv_pmos {w 1u l 1u} {S vout G p D p B vout} {PMOS diode}
device PF sg13_hv_pmos {w 1u l 1u} {S vout G p D g B vout} {sources k I2 into g}
device NG sg13_hv_nmos {w 0.3u l 5u} {D g G g S vss B vss} {W 0.3u L 5u: 1 : 500 against the shunt, so the shunt-gate pole sits above the 1 uA crossover}
device SH sg13_hv_nmos {w 18u l 0.6u} {D vout G g S vss B vss} {W 18u L 0.6u: shunt, 30 uA}
device RI sg13_hv_pmos {w 0.5u l 2u} {S vout G ready D rb B vout} {ready inverter}
device RN sg13_hv_nmos {w 0.5u l 2u} {D rb G ready S vss B vss} {ready inverter}
device OFF sg13_hv_nmos {w 1u l 0.6u} {D g G rb S vss B vss} {holds the shunt off until ready}

# START-UP CLAMP
device KD1 sg13_lv_pmos {w 0.3u l 60u} {S vout G k1 D k1 B vout} {eight diodes, tap k7 near vout/9; L 60u keeps the chain under 2 nA at 2.9 V fast_hot}
device KD2 sg13_lv_pmos {w 0.3u l 60u} {S k1 G k2 D k2 B k1} {}
device KD3 sg13_lv_pmos {w 0.3u l 60u} {S k2 G k3 D k3 B k2} {}
device KD4 sg13_lv_pmos {w 0.3u l 60u} {S k3 G k4 D k4 B k3} {}
device KD5 sg13_lv_pmos {w 0.3u l 60u} {S k4 G k5 D k5 B k4} {}
device KD6 sg13_lv_pmos {w 0.3u l 60u} {S k5 G k6 D k6 B k5} {}
device KD7 sg13_lv_pmos {w 0.3u l 60u} {S k6 G k7 D k7 B k6} {}
device KD8 sg13_lv_pmos {w 0.66u l 60u} {S k7 G vss D vss B k7} {W 0.66u: a PTAT term that holds the trip within about 20 mV over the corners}
device CKA cap_cmim {w 5.8u l 5.8u} {c0 vout c1 k7} {k7 follows a fast edge about 4% ahead of the diode ratio}
device CKD cap_cmim {w 14u l 14u} {c0 k7 c1 vss} {}
device KN1 sg13_hv_nmos {w 0.75u l 2u} {D kp G nbias S vss B vss} {0.75 I from the reference, left on after ready; with a switch that cut it at ready the slow_cold loop bench settled at another operating point}
device KP1 sg13_hv_pmos {w 0.5u l 1u} {S vout G kp D kp B vout} {small gates, so the local reference starts within the edge}
device KPR sg13_hv_pmos {w 1u l 1u} {S vout G kp D ka B vout} {}
device KMH sg13_hv_nmos {w 0.5u l 2u} {D ka G ka S vss B vss} {local copy of vref: VGS_hv - VGS_lv at the density of the reference}
device KML sg13_lv_nmos {w 0.5u l 2u} {D ka G ka S kr B vss} {}
device KMN sg13_hv_nmos {w 0.75u l 2u} {D kr G nbias S vss B vss} {}
device KPT sg13_hv_pmos {w 1u l 1u} {S vout G kp D ks B vout} {tail}
device CTE cap_cmim {w 5u l 5u} {c0 vout c1 ks} {a fast edge adds about 60 nA to the tail}
device KIN sg13_lv_pmos {w 1.4u l 1u} {S ks G k7 D kda B ks} {W 1.4u against 0.5u: sets the trip 0.1 V above 8 kr}
device KREF sg13_lv_pmos {w 0.5u l 1u} {S ks G kr D kdb B ks} {}
device KNA sg13_hv_nmos {w 0.5u l 4u} {D kda G kda S vss B vss} {L 4u: mirrors held against drain-induced barrier lowering}
device KNB sg13_hv_nmos {w 0.5u l 4u} {D kdb G kdb S vss B vss} {}
device KNC sg13_hv_nmos {w 0.5u l 4u} {D kg G kda S vss B vss} {}
device KND sg13_hv_nmos {w 0.5u l 4u} {D kq G kdb S vss B vss} {}
device KPE sg13_hv_pmos {w 1u l 4u} {S vout G kq D kq B vout} {}
device KPF sg13_hv_pmos {w 1u l 4u} {S vout G kq D kg B vout} {}
device CE cap_cmim {w 10u l 10u} {c0 vout c1 kb} {about 150 fF: the edge current drives the clamp gate}
device KB sg13_hv_nmos {w 1u l 1u} {D kb G kb S vss B vss} {}
device KR sg13_hv_nmos {w 0.5u l 1u} {D kb G ready S vss B vss} {edge drive off once ready}
device KTE sg13_hv_nmos {w 1u l 1u} {D ke G kb S vss B vss} {}
device KSA sg13_hv_nmos {w 1u l 1u} {D kqa G kdb S ke B vss} {steers the edge current into kg above the trip}
device KSB sg13_hv_nmos {w 1u l 1u} {D kg G kda S ke B vss} {and out of kg below it}
device KQA sg13_hv_pmos {w 1u l 0.5u} {S vout G kqa D kqa B vout} {}
device KQF sg13_hv_pmos {w 2u l 0.5u} {S vout G kqa D kg B vout} {}
device KG sg13_hv_nmos {w 0.3u l 40u} {D kg G kg S vss B vss} {W 0.3u L 40u: 1 : 8000 against the clamp shunt}
device KSH sg13_hv_nmos {w 36u l 0.6u} {D vout G kg S vss B vss} {W 36u: 10 uA within 0.25 V of the trip}
device KRG sg13_hv_nmos {w 0.5u l 1u} {D kg G ready S vss B vss} {clamp off once ready}

# WIRE LOADS
device CWG capa {value 2f} {p g m vss} {wire-load estimate}
device CWL1 capa {value 1f} {p l1 m vss} {wire-load estimate}
device CWL2 capa {value 1f} {p l2 m vss} {wire-load estimate}
device CWL3 capa {value 1f} {p l3 m vss} {wire-load estimate}
device CWL4 capa {value 1f} {p l4 m vss} {wire-load estimate}
device CWL5 capa {value 1f} {p l5 m vss} {wire-load estimate}
device CWTL capa {value 1f} {p tl m vss} {wire-load estimate}
device CWPT capa {value 1f} {p pt m vss} {wire-load estimate}
device CWCS capa {value 1f} {p cs m vss} {wire-load estimate}
device CWD1 capa {value 1f} {p d1 m vss} {wire-load estimate}
device CWD2 capa {value 1f} {p d2 m vss} {wire-load estimate}
device CWP capa {value 1f} {p p m vss} {wire-load estimate}
device CWRB capa {value 1f} {p rb m vss} {wire-load estimate}
device CWKG capa {value 2f} {p kg m vss} {wire-load estimate}
device CWK7 capa {value 1f} {p k7 m vss} {wire-load estimate}
device CWKP capa {value 1f} {p kp m vss} {wire-load estimate}
device CWKA capa {value 1f} {p ka m vss} {wire-load estimate}
device CWKR capa {value 1f} {p kr m vss} {wire-load estimate}
device CWKS capa {value 1f} {p ks m vss} {wire-load estimate}
device CWKDA capa {value 1f} {p kda m vss} {wire-load estimate}
device CWKDB capa {value 1f} {p kdb m vss} {wire-load estimate}
device CWKQ capa {value 1f} {p kq m vss} {wire-load estimate}
device CWKB capa {value 1f} {p kb m vss} {wire-load estimate}
device CWKE capa {value 1f} {p ke m vss} {wire-load estimate}
device CWKQA capa {value 1f} {p kqa m vss} {wire-load estimate}
