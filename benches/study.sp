* lomtap integration study: harvest core at one power, 5 us from one precharge, method and points an RF cycle as parameters
.options num_threads=1 reltol=1e-3
.options rshunt=1e12
.param pin_dbm=-16 rload=1e6 points=20 gear=0
.param source_dbm={pin_dbm}
.param emf={sqrt(8*50*1e-3*pwr(10, source_dbm/10))}

* PRECHARGE
.param vstart={min(2.75, source_dbm > -16 ? 2.0 + 0.15*(source_dbm + 16) : 2.0*pwr(10, (source_dbm + 16)/8.1))} step={vstart/7}
.ic v(vout)={vstart}
+ v(xcore.v1)={step} v(xcore.v2)={2*step} v(v3)={3*step} v(v4)={4*step} v(v5)={5*step} v(v6)={6*step} v(v7)={7*step}
+ v(xcore.x1)={0.5*step} v(xcore.x2)={1.5*step} v(xcore.x3)={2.5*step} v(xcore.x4)={3.5*step}
+ v(xcore.x5)={4.5*step} v(xcore.x6)={5.5*step} v(xcore.x7)={6.5*step}

* The reference starts from a nodeset near its running state, as in the rf deck.
.nodeset v(nbias)=0.55 v(pbias)={vstart - 0.75} v(vref)=0.33

.include spice/rect_core.spice

* SOURCE
vsource source 0 sin(0 {emf} 915meg)
rsource source rf_in 50

* CORE AND ITS LOADS
xmatch rf_in rf 0 match
xcore rf vout v3 v4 v5 v6 v7 0 0 0 0 0 nbias 0 0 rect_core
xstorage vout 0 storage
xref vout vref nbias pbias ready 0 mon_ref
xcmp vout vref pbias ready pgood 0 mon_cmp
xlimiter vout vout vref nbias ready 0 limiter
cpgood pgood 0 100f
rload vout 0 {rload}

.csparam use_gear={gear} points_per_cycle={points} vstart_value={vstart}

.control
set num_threads=1
if use_gear > 0
  option method=gear
else
  option method=trap
end
let period = 1/915e6
let tstep = period/points_per_cycle
set tstep = "$&tstep"
save v(vout)
tran $tstep 5u 0 $tstep
meas tran vout_first find v(vout) at=0
meas tran vout_last_us avg v(vout) from=4u to=5u
echo "vout_first_v = $&vout_first"
* a run that lost its precharge to a transient operating point prints no output
if abs(vout_first - vstart_value) > 0.01*vstart_value
  echo "vout started at $&vout_first V instead of its $&vstart_value V precharge, so the run is void"
else
  echo "vout_v = $&vout_last_us"
end
shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
