port iopin vout
port ipin vref
port ipin pbias
port ipin ready
port opin pgood
port iopin vss

device MTOP sg13_hv_pmos {w 8u l 4u} {S vout G pbias D dt B vout} {4I top limit, the divider draws nothing above it}
device MD1 sg13_hv_pmos {w 12u l 2u} {S dt G d2 D d2 B dt} {divider, bulk on source}
device MD2 sg13_hv_pmos {w 12u l 2u} {S d2 G tap D tap B d2} {}
device MD3 sg13_hv_pmos {w 4u l 2u} {S tap G vss D vss B tap} {narrow bottom: tap at 0.364 of vout, fall near 0.90 V}
device MD4 sg13_hv_pmos {w 10u l 2u} {S tap G vss D sw B tap} {switched in while pgood is low: tap at 0.327, rise near 1.00 V. Gate on vss, not sw, so sw follows tap at once when the switch opens}
device MHS sg13_hv_nmos {w 1u l 0.6u} {D sw G nb S vss B vss} {hysteresis switch}
device CD1 cap_cmim {w 6.3u l 6.3u} {c0 vout c1 d2} {about 60 fF across each diode, so a fast ramp divides near the DC ratio}
device CD2 cap_cmim {w 6.3u l 6.3u} {c0 d2 c1 tap} {}
device CD3 cap_cmim {w 6.3u l 6.3u} {c0 tap c1 vss} {}
device CHK cap_cmim {w 1.8u l 1.8u} {c0 hk c1 tap} {steps the tap by about the switched ratio when pgood flips, as the diodes need tens of us to move it against XCD1 to XCD3}
device MTAIL sg13_hv_pmos {w 28u l 4u} {S vout G pbias D s B vout} {14I tail, about 49 nA}
device MIN sg13_lv_pmos {w 2u l 1u} {S s G tap D da B s} {lv pair: inputs near 0.33 V, every terminal pair under 1.3 V at vout 3.0 V}
device MREF sg13_lv_pmos {w 2u l 1u} {S s G vref D o1 B s} {}
device MLD sg13_hv_nmos {w 8u l 4u} {D da G da S vss B vss} {L 4u: area sets the comparator offset, common to both thresholds}
device MLO sg13_hv_nmos {w 8u l 4u} {D o1 G da S vss B vss} {unity mirror: the divider alone sets the hysteresis}
device MG2 sg13_hv_nmos {w 0.8u l 0.6u} {D o2 G o1 S vss B vss} {W/L 1.33 at 49 nA tail: trips near balance, light load on o1}
device MLD2 sg13_hv_pmos {w 10u l 4u} {S vout G pbias D o2 B vout} {5I load}
device MI1P sg13_hv_pmos {w 0.5u l 0.5u} {S vout G o2 D pgi B vout} {}
device MI1N sg13_hv_nmos {w 0.5u l 0.6u} {D pgi G o2 S vss B vss} {}
device MG1P sg13_hv_pmos {w 0.5u l 0.5u} {S vout G pgi D nb B vout} {NAND with ready}
device MG2P sg13_hv_pmos {w 0.5u l 0.5u} {S vout G ready D nb B vout} {}
device MG1N sg13_hv_nmos {w 1u l 0.6u} {D nb G pgi S gm B vss} {}
device MG2N sg13_hv_nmos {w 1u l 0.6u} {D gm G ready S vss B vss} {}
device MO1P sg13_hv_pmos {w 2u l 0.5u} {S vout G nb D pgood B vout} {pgood driver, 100 fF load}
device MO1N sg13_hv_nmos {w 1u l 0.6u} {D pgood G nb S vss B vss} {}
device MKP sg13_hv_pmos {w 0.5u l 2u} {S vout G nb D hk B vout} {slow copy of pgood for XCHK. Driven from pgi or pgood, the kick closed a loop without delay, and ngspice stopped with 'timestep too small'}
device MKN sg13_hv_nmos {w 0.5u l 2u} {D hk G nb S vss B vss} {}

# WIRE LOADS
device CWPGOOD capa {value 2f} {p pgood m vss} {wire-load estimate}
device CWDT capa {value 1f} {p dt m vss} {wire-load estimate}
device CWD2 capa {value 1f} {p d2 m vss} {wire-load estimate}
device CWTAP capa {value 1f} {p tap m vss} {wire-load estimate}
device CWS capa {value 1f} {p s m vss} {wire-load estimate}
device CWDA capa {value 1f} {p da m vss} {wire-load estimate}
device CWO1 capa {value 1f} {p o1 m vss} {wire-load estimate}
device CWO2 capa {value 1f} {p o2 m vss} {wire-load estimate}
device CWSW capa {value 1f} {p sw m vss} {wire-load estimate}
device CWPGI capa {value 1f} {p pgi m vss} {wire-load estimate}
device CWNB capa {value 1f} {p nb m vss} {wire-load estimate}
device CWGM capa {value 1f} {p gm m vss} {wire-load estimate}
device CWHK capa {value 1f} {p hk m vss} {wire-load estimate}
