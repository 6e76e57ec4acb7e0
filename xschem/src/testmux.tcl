port ipin v3
port ipin v4
port ipin v5
port ipin v6
port ipin v7
port ipin tap3
port ipin tap4
port ipin tap5
port ipin tap6
port ipin tap7
port ipin tap3_n
port ipin tap4_n
port ipin tap5_n
port ipin tap6_n
port ipin tap7_n
port opin pad
port iopin vout
port iopin vss

device M1 sg13_hv_nmos {w 2u l 0.6u} {D v3 G tap3 S pad B vss} {W 2u: carries taps below about vout - 1 V}
device M2 sg13_hv_pmos {w 20u l 0.5u ng 2} {S v3 G tap3_n D pad B vout} {W 20u: 1.9 kohm at VSG 1.0 V, slow_cold, so the 10 pF pad trails a tap rising 0.1 V/us by under 2 mV}
device M3 sg13_hv_nmos {w 2u l 0.6u} {D v4 G tap4 S pad B vss} {tap 4, NMOS half}
device M4 sg13_hv_pmos {w 20u l 0.5u ng 2} {S v4 G tap4_n D pad B vout} {tap 4, PMOS half, well on vout}
device M5 sg13_hv_nmos {w 2u l 0.6u} {D v5 G tap5 S pad B vss} {tap 5, NMOS half}
device M6 sg13_hv_pmos {w 20u l 0.5u ng 2} {S v5 G tap5_n D pad B vout} {tap 5, PMOS half, well on vout}
device M7 sg13_hv_nmos {w 2u l 0.6u} {D v6 G tap6 S pad B vss} {tap 6, NMOS half}
device M8 sg13_hv_pmos {w 20u l 0.5u ng 2} {S v6 G tap6_n D pad B vout} {tap 6, PMOS half, well on vout}
device M9 sg13_hv_nmos {w 2u l 0.6u} {D v7 G tap7 S pad B vss} {tap 7, NMOS half}
device M10 sg13_hv_pmos {w 20u l 0.5u ng 2} {S v7 G tap7_n D pad B vout} {tap 7, PMOS half, well on vout}
device CW1 capa {value 20f} {p pad m vss} {wire-load estimate: route to the test_pad pad}
device CW2 capa {value 4f} {p v3 m vss} {wire-load estimate: tap route from the core}
device CW3 capa {value 4f} {p v4 m vss} {wire-load estimate}
device CW4 capa {value 4f} {p v5 m vss} {wire-load estimate}
device CW5 capa {value 4f} {p v6 m vss} {wire-load estimate}
device CW6 capa {value 4f} {p v7 m vss} {wire-load estimate}
