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
device L7 sg13_hv_pmos {w 16u l 1u} {S tl G vss D vss B tl} {W 16u: tap sits 6 nVt ln 16 low, a PTAT term that cancels the vref drift}
device CT cap_cmim {w 5u l 5u} {c0 sense c1 tl} {feed-forward, 1 : 8 with XCB}
device CB cap_cmim {w 20u l 20u} {c0 tl c1 vss} {divider shunt capacitance}
device NT sg13_hv_nmos {w 1u l 2u} {D pt G nbias S vss B vss} {tail reference copy of I}
device PT sg13_hv_pmos {w 2u l 4u} {S vout G pt D pt B vout} {tail mirror diode}
device PTL sg13_hv_pmos {w 4u l 4u} {S vout G pt D cs B vout} {2I tail}
device PA sg13_hv_pmos {w 4u l 1u} {S cs G tl D d1 B vout} {pair, sense side}
device PB sg13_hv_pmos {w 4u l 1u} {S cs G vref D d2 B vout} {pair, vref side}
device NA sg13_hv_nmos {w 0.5u l 1u} {D d1 G d1 S vss B vss} diode
device NB sg13_hv_nmos {w 0.5u l 1u} {D d2 G d2 S vss B vss} diode
device NC sg13_hv_nmos {w 2u l 1u} {D g G d1 S vss B vss} {k = 4 copy of I1, sinks from g}
device ND sg13_hv_nmos {w 2u l 1u} {D p G d2 S vss B vss} {k = 4 copy of I2}
device PE sg13_hv_pmos {w 1u l 1u} {S vout G p D p B vout} {PMOS diode}
device PF sg13_hv_pmos {w 1u l 1u} {S vout G p D g B vout} {sources k I2 into g}
device NG sg13_hv_nmos {w 0.3u l 10u} {D g G g S vss B vss} {W 0.3u L 10u: 1 : 1000 against the shunt}
device SH sg13_hv_nmos {w 18u l 0.6u} {D vout G g S vss B vss} {W 18u L 0.6u: shunt, 30 uA}
device RI sg13_hv_pmos {w 0.5u l 2u} {S vout G ready D rb B vout} {ready inverter}
device RN sg13_hv_nmos {w 0.5u l 2u} {D rb G ready S vss B vss} {ready inverter}
device OFF sg13_hv_nmos {w 1u l 0.6u} {D g G rb S vss B vss} {holds the shunt off until ready}
