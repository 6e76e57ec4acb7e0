port ipin en
port ipin en_hv
port ipin en_n
port iopin drive
port iopin rf
port iopin vss

device M1 sg13_hv_nmos {w 8u l 0.6u} {D rf G en S drive B vss} {W 8u: 1.4 kohm at VGS 1.08 V, slow_cold}
device M2 sg13_hv_pmos {w 16u l 0.5u} {S drive G en_n D rf B drive} {W 16u: 1.5 kohm at VSG 1.2 V, slow_cold. Well on drive, so no body effect at the high level}
device M3 sg13_hv_nmos {w 8u l 0.6u} {D rf G en_hv S drive B vss} {gate at vout: carries the high level once the chain has pumped vout past 2 V}
