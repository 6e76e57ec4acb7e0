* lomtap rectifier core, small-signal capacitance at rf with the core unbiased
.options num_threads=1

vrf rf 0 dc 0 ac 1
xcore rf vout v3 v4 v5 v6 v7 f3 f4 f5 f6 f7 nbias vsel 0 rect_core
rload vout 0 1meg
vnbias nbias 0 0
vsel vsel 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
vf7 f7 0 0

.control
set num_threads=1
ac lin 1 915meg 915meg
let rf_cap_ff = -imag(i(vrf)) / (2 * pi * 915e6) * 1e15
echo "rf_cap_ff = $&rf_cap_ff"
shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
