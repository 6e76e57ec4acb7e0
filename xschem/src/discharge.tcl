port ipin en
port iopin vout
port iopin vss

device R1 rhigh {w 1e-6 l 35e-6} {P vout M drain body vss} {rhigh 35u x 1u: 50 kohm, 60 uA at 3 V}
device M1 sg13_hv_nmos {w 1u l 0.6u} {D drain G en S vss B vss} {W 1u: about 2 kohm at VGS 1.5 V, small against R1}
device CW1 capa {value 2f} {p drain m vss} {wire-load estimate}
device CW2 capa {value 3f} {p en m vss} {wire-load estimate}
