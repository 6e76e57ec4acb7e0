* lomtap power-good monitor threshold and hysteresis
* abstol is 1e-14, not 1e-12, and vntol 0.1 uV, not 1 uV: with the defaults ngspice
* stopped with 'timestep too small' at the ready and pgood edges of some mismatch
* samples.
.options num_threads=1 method=gear reltol=1e-4 trtol=1 abstol=1e-14 vntol=1e-7

* SUPPLY RAMP
* The rectifier output is modelled as a 10 kohm source charging the 5 pF storage.
vramp ramp 0 pwl(0 0 1m 1.3 2m 0)
rsource ramp vout 10k
cstorage vout 0 5p

* MONITOR AND LIMITER
xref vout vref nbias pbias ready 0 mon_ref
xcmp vout vref pbias ready pgood 0 mon_cmp
xlimiter vout vout vref nbias ready 0 limiter
cpgood pgood 0 100f

* pgood counts as high above half of vout, and never below 0.25 V
bhigh high 0 v = v(pgood) - 0.5*max(v(vout), 0.5)

.control
set num_threads=1
save vout pgood high
* trtol is 1, not 7, and the step is held to 100 ns. With trtol 7 ngspice stops
* with 'timestep too small' at the 10 ns edge where pgood charges its 100 fF
* load, unless the step is held to 50 ns, which costs about twice the CPU.
tran 1u 2m 0 100n
meas tran trise when v(high)=0 rise=1
meas tran tfall when v(high)=0 fall=1
meas tran rise_v find v(vout) at=trise
meas tran fall_v find v(vout) at=tfall
let hysteresis = 1000*(rise_v - fall_v)
echo "rise_v = $&rise_v"
echo "hysteresis_mv = $&hysteresis"
shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
