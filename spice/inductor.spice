.subckt lomtap_ind a b l=50n
* series loss for Q = 30 at 915 MHz
l1 a mid {l}
r1 mid b {2*3.14159265*915e6*l/30}
.ends lomtap_ind
