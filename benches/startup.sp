* lomtap reference start-up after the output steps from 0 to 1.2 V
.options num_threads=1 method=gear reltol=1e-4 trtol=1

* OUTPUT STEP
* 1 us edge through 10 kohm into the 5 pF storage
vstep step 0 pwl(0 0 10u 0 11u 1.2)
rsource step vout 10k
cstorage vout 0 5p

* MONITOR AND LIMITER
xref vout vref nbias pbias ready 0 mon_ref
xcmp vout vref pbias ready pgood 0 mon_cmp
xlimiter vout vout vref nbias ready 0 limiter
cpgood pgood 0 100f

.control
set num_threads=1
save vout vref ready
* trtol is 1, not 7: the step control must follow the 10 ns edge where pgood
* charges its load as ready rises. With trtol 7 ngspice stopped there with
* 'timestep too small' at one corner or another, for every maximum step from 50
* to 200 ns. The step is held to 200 ns; with 5 us the run stops once the
* reference carries its vref capacitor.
tran 2u 1.5m 0 200n
meas tran final find v(vref) at=1.5m
let outside = abs(v(vref) - final) - 0.01*final
meas tran tvref when outside=0 cross=last
meas tran tready when v(ready)=0.6 rise=1
let settle = max(tvref, tready) - 10u
let settle_us = settle*1e6
echo "settle_us = $&settle_us"
shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
