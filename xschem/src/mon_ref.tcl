port iopin vout
port opin vref
port opin nbias
port opin pbias
port opin ready
port iopin vss

device MP1 sg13_hv_pmos {w 2u l 4u} {S vout G pbias D pbias B vout} {W 2u L 4u: long PMOS mirror, low VSG for the 0.75 V floor}
device MP2 sg13_hv_pmos {w 2u l 4u} {S vout G pbias D nbias B vout} {mirror of XMP1, feeds the nbias diode}
device MN1 sg13_hv_nmos {w 1u l 2u} {D nbias G nbias S vss B vss} {nbias diode, unit NMOS}
device MN2 sg13_hv_nmos {w 4u l 2u} {D pbias G nbias S ns B vss} {K = 4 against XMN1, sets the PTAT drop}
device MR1 sg13_lv_nmos {w 0.15u l 17u} {D ns G nbias S ns1 B vss} {lv, 8 x L 17u in series: triode degeneration, about 3.5 nA a branch}
device MR2 sg13_lv_nmos {w 0.15u l 17u} {D ns1 G nbias S ns2 B vss} {}
device MR3 sg13_lv_nmos {w 0.15u l 17u} {D ns2 G nbias S ns3 B vss} {}
device MR4 sg13_lv_nmos {w 0.15u l 17u} {D ns3 G nbias S ns4 B vss} {}
device MR5 sg13_lv_nmos {w 0.15u l 17u} {D ns4 G nbias S ns5 B vss} {}
device MR6 sg13_lv_nmos {w 0.15u l 17u} {D ns5 G nbias S ns6 B vss} {}
device MR7 sg13_lv_nmos {w 0.15u l 17u} {D ns6 G nbias S ns7 B vss} {}
device MR8 sg13_lv_nmos {w 0.15u l 17u} {D ns7 G nbias S vss B vss} {}
device MP3 sg13_hv_pmos {w 2u l 4u} {S vout G pbias D a B vout} {with XMP4, 2I into node a}
device MP4 sg13_hv_pmos {w 2u l 4u} {S vout G pbias D a B vout} {with XMP3, 2I into node a}
device MH sg13_hv_nmos {w 1u l 2u} {D a G a S vss B vss} {hv diode, VGS_hv at unit density}
device ML sg13_lv_nmos {w 1u l 2u} {D a G a S vref B vss} {lv diode, vref = VGS_hv - VGS_lv}
device MN3 sg13_hv_nmos {w 1u l 2u} {D vref G nbias S vss B vss} {sinks I from vref, so XMH keeps I}

device MP5 sg13_hv_pmos {w 2u l 4u} {S vout G pbias D y B vout} {running flag, 2I up}
device MP6 sg13_hv_pmos {w 2u l 4u} {S vout G pbias D y B vout} {running flag, 2I up}
device MN5 sg13_hv_nmos {w 1u l 2u} {D y G nbias S vss B vss} {running flag, I down}
device MN6 sg13_hv_nmos {w 4u l 0.6u} {D y G vss S vss B vss} {off leakage holds y low while unpowered}
device CY cap_cmim {w 18u l 18u} {c0 y c1 vss} {about 0.5 pF: y only shows that the loop runs, the settle detector waits for vref}
device CK cap_cmim {w 5u l 5u} {c0 vout c1 x} {kick from vout, x follows a ramp until the loop runs}
device MS2 sg13_hv_pmos {w 10u l 0.5u} {S vout G vout D x B vout} {off PMOS, leakage pull-up of x at DC}
device MS3 sg13_hv_nmos {w 10u l 1u} {D x G nbias S vss B vss} {W 10u: sinks the kick current of a 1 V/us vout edge once nbias is up}
device MS1 sg13_hv_nmos {w 0.5u l 1u} {D pbias G x S vss B vss} {start-up pull-down of pg}
device MS4 sg13_lv_pmos {w 1u l 0.13u} {S vout G vout D leak B vout} {off lv PMOS, about 20 pA of leakage that is nearly independent of vout}
device MS5 sg13_hv_pmos {w 0.5u l 0.5u} {S leak G pbias D idle B vout} {cascode, holds XMS4 to about 0.2 V drain-source at any vout}
device MS6 sg13_hv_nmos {w 0.3u l 1u} {D idle G nbias S vss B vss} {W/L 0.3: takes over from XMS4 once XMN1 carries about 30 pA, and holds idle low against the 1 nA that XMS4 leaks at fast_hot}
device MS7 sg13_hv_nmos {w 0.3u l 4u} {D pbias G idle S vss B vss} {DC start-up pull-down of pbias, keeps the loop out of its leakage state}
device MB1 sg13_hv_pmos {w 0.5u l 2u} {S vout G y D rb B vout} {ready buffer}
device MB2 sg13_hv_nmos {w 0.5u l 2u} {D rb G y S rs B vss} {ready buffer}
device MB2S sg13_hv_nmos {w 1u l 2u} {D rs G nbias S vss B vss} {limits the pull-down to about I: a slow y near vout/2 drew microamps from vout in the start-up clamp bench, and rb now falls once y is within a VGS of vout}
device MHM sg13_hv_nmos {w 2u l 4u} {D z G a S vss B vss} {copy of XMH: carries I once vref has settled, near 0 while XML charges XCV}
device MPZ sg13_hv_pmos {w 2u l 8u} {S vout G pbias D z B vout} {about I/2, so z falls once XML charges XCV with under I/2, vref then within about 15 mV}
device MB3 sg13_hv_pmos {w 0.5u l 2u} {S vout G rb D rz B vout} {ready NOR of rb and z}
device MB5 sg13_hv_pmos {w 0.5u l 2u} {S rz G z D rn B vout} {}
device MB4 sg13_hv_nmos {w 0.5u l 2u} {D rn G rb S vss B vss} {}
device MB6 sg13_hv_nmos {w 0.5u l 2u} {D rn G z S vss B vss} {}
device MB7 sg13_hv_pmos {w 0.5u l 0.5u} {S vout G rn D rr B vout} {two short inverters: a slow ready edge into the pgood NAND stopped ngspice with 'timestep too small'}
device MB8 sg13_hv_nmos {w 0.5u l 0.6u} {D rr G rn S vss B vss} {}
device MB9 sg13_hv_pmos {w 0.5u l 0.5u} {S vout G rr D ready B vout} {}
device MB10 sg13_hv_nmos {w 0.5u l 0.6u} {D ready G rr S vss B vss} {}
device CV cap_cmim {w 37u l 37u} {c0 vref c1 vss} {2 pF: holds vref against vout edges and the limiter pair}

# WIRE LOADS
device CWVREF capa {value 3f} {p vref m vss} {wire-load estimate}
device CWNBIAS capa {value 3f} {p nbias m vss} {wire-load estimate}
device CWPBIAS capa {value 3f} {p pbias m vss} {wire-load estimate}
device CWREADY capa {value 3f} {p ready m vss} {wire-load estimate}
device CWA capa {value 1f} {p a m vss} {wire-load estimate}
device CWY capa {value 1f} {p y m vss} {wire-load estimate}
device CWX capa {value 1f} {p x m vss} {wire-load estimate}
device CWRB capa {value 1f} {p rb m vss} {wire-load estimate}
device CWRS capa {value 1f} {p rs m vss} {wire-load estimate}
device CWZ capa {value 1f} {p z m vss} {wire-load estimate}
device CWRZ capa {value 1f} {p rz m vss} {wire-load estimate}
device CWRN capa {value 1f} {p rn m vss} {wire-load estimate}
device CWRR capa {value 1f} {p rr m vss} {wire-load estimate}
device CWLEAK capa {value 1f} {p leak m vss} {wire-load estimate}
device CWIDLE capa {value 1f} {p idle m vss} {wire-load estimate}
device CWNS capa {value 1f} {p ns m vss} {wire-load estimate}
