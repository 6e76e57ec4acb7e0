* lomtap monitor and limiter quiescent current at a 1.2 V output
* abstol 1e-14 as in the monitor bench, against 'timestep too small' at the pgood flip
.options num_threads=1 method=gear reltol=1e-4 trtol=1 abstol=1e-14
.param vhold=1.2

* HELD OUTPUT
vout vsupply 0 pwl(0 0 100u {vhold})
rsource vsupply vout 1k
cstorage vout 0 5p

* MONITOR AND LIMITER
xref vout vref nbias pbias ready 0 mon_ref
xcmp vout vref pbias ready pgood 0 mon_cmp
xlimiter vout vout vref nbias ready 0 limiter
cpgood pgood 0 100f

.control
set num_threads=1
save vout pgood ready vref i(vout)
* trtol 1 and the step held to 100 ns through the pgood flip, as in the monitor bench
tran 1u 300u 0 100n
let supply = -i(vout)
meas tran current avg supply from=250u to=300u
let current_na = current*1e9
meas tran pgood_v find v(pgood) at=300u
echo "current_na = $&current_na"
echo "pgood_v = $&pgood_v"
shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
