* lomtap start-up clamp: power-up overshoot and current below the clamp
.options num_threads=1 method=gear reltol=1e-4

* POWER-UP FROM 0 V
* A 13 V source behind 1 Mohm gives about 10 uA near 3 V, the chain's current
* at -10 dBm fast_hot, into the 5 pF storage.
vsource source 0 pwl(0 0 10n 13)
rsource source vout 1meg
cstorage vout 0 5p

xref vout vref nbias pbias ready 0 mon_ref
xcmp vout vref pbias ready pgood 0 mon_cmp
xlimiter vout vout vref nbias ready 0 limiter
cpgood pgood 0 100f

* HELD OUTPUT WITH READY LOW
vheld held 0 dc 2.9
xheld_ref held heldref heldnbias heldpbias heldready 0 mon_ref
xheld held held heldref heldnbias 0 0 limiter

* The held reference starts from a nodeset near its running state. At 0 C its
* DC start-up branch leaks too little to leave the zero-current state, which a
* power-up leaves through the kick from vout instead.
.nodeset v(heldnbias)=0.55 v(heldpbias)=2.15 v(heldref)=0.33

.control
set num_threads=1

* CLAMP CURRENT AND SETTLED LEVEL
* The transient ends long before ready rises (about 1 ms), so the level that the
* clamp settles to from the same source is found on a sweep of the held output.
* The current is the sum of the clamp devices that draw from the output.
save held i(vheld) @n.xheld.xkd1.nsg13_lv_pmos[ids] @n.xheld.xkp1.nsg13_hv_pmos[ids] @n.xheld.xkpr.nsg13_hv_pmos[ids]
save @n.xheld.xkpt.nsg13_hv_pmos[ids] @n.xheld.xkpe.nsg13_hv_pmos[ids] @n.xheld.xkpf.nsg13_hv_pmos[ids]
save @n.xheld.xkqa.nsg13_hv_pmos[ids] @n.xheld.xkqf.nsg13_hv_pmos[ids] @n.xheld.xksh.nsg13_hv_nmos[ids]
dc vheld 2.8 3.5 5m
let clamp = abs(@n.xheld.xkd1.nsg13_lv_pmos[ids]) + abs(@n.xheld.xkp1.nsg13_hv_pmos[ids]) + abs(@n.xheld.xkpr.nsg13_hv_pmos[ids])
let clamp = clamp + abs(@n.xheld.xkpt.nsg13_hv_pmos[ids]) + abs(@n.xheld.xkpe.nsg13_hv_pmos[ids]) + abs(@n.xheld.xkpf.nsg13_hv_pmos[ids])
let clamp = clamp + abs(@n.xheld.xkqa.nsg13_hv_pmos[ids]) + abs(@n.xheld.xkqf.nsg13_hv_pmos[ids]) + abs(@n.xheld.xksh.nsg13_hv_nmos[ids])
let surplus = (13 - v(held))/1meg + i(vheld)
meas dc clamp_a find clamp at=2.9
meas dc settled_v when surplus=0
let current_na = clamp_a*1e9
echo "current_na = $&current_na"
echo "settled_v = $&settled_v"
set settled = "$&settled_v"
destroy all
delete all

* OVERSHOOT
save vout ready
tran 10n 20u 0 20n
meas tran edge_v max v(vout)
meas tran ready_v max v(ready)
let peak_v = max(edge_v, $settled)
echo "edge_v = $&edge_v"
echo "ready_v = $&ready_v"
echo "peak_v = $&peak_v"
shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
