* lomtap integration study: harvest path at one power, 5 us from one precharge, method, step and tolerances as parameters
.options num_threads=1 reltol=1e-3
.options rshunt=1e13
.param pin_dbm=-16 rload=1e6 forced=0 points=20 gear=0 trtol=7 xmu=0.5 reltol=1e-3 chgtol=1e-14 abstol=1e-12
* 10 Tohm from every node to ground, as in the rf deck. At slow_cold the operating point of the
* count 3 precharge dropped it at 10 Tohm, and the study runs there at 1 Tohm, the rf deck's retry.
.param rshunt=1e13
.param rshift_low=6k rshift_high=16k
* With prewarp=1 the drive runs at 915 MHz times theta/tan(theta), theta = pi/points, so that the
* trapezoidal rule, which maps a frequency w to (2/h)*tan(w*h/2), shows every reactance 915 MHz.
.param prewarp=0
.param freq={prewarp > 0 ? 915e6*(3.14159265358979/points)/tan(3.14159265358979/points) : 915e6}
.param source_dbm={pin_dbm}
.param emf={sqrt(8*50*1e-3*pwr(10, source_dbm/10))}

* PRECHARGE
* The ramp of the rf deck's self-selecting segment, or for a forced count a ramp over that count
* with the stages above it at vout and their Ms gates at 0 V.
.param vstart={min(2.75, source_dbm > -16 ? 2.0 + 0.15*(source_dbm + 16) : 2.0*pwr(10, (source_dbm + 16)/8.1))}
.param stages={forced > 0 ? forced : (source_dbm < -18 ? 3 : 7)} step={vstart/stages}
.ic v(vout)={vstart}
+ v(xcore.v1)={min(1, stages)*step} v(xcore.v2)={min(2, stages)*step} v(v3)={min(3, stages)*step}
+ v(v4)={min(4, stages)*step} v(v5)={min(5, stages)*step} v(v6)={min(6, stages)*step} v(v7)={vstart}
+ v(xcore.x1)={(min(1, stages) - 0.5)*step} v(xcore.x2)={(min(2, stages) - 0.5)*step}
+ v(xcore.x3)={(min(3, stages) - 0.5)*step} v(xcore.x4)={(min(4, stages) - 0.5)*step}
+ v(xcore.x5)={(min(5, stages) - 0.5)*step} v(xcore.x6)={(min(6, stages) - 0.5)*step}
+ v(xcore.x7)={(min(7, stages) - 0.5)*step}
+ v(xcore.ms3)={stages > 3 ? 4*step : 0} v(xcore.ms4)={stages > 4 ? 5*step : 0}
+ v(xcore.ms5)={stages > 5 ? 6*step : 0} v(xcore.ms6)={stages > 6 ? 7*step : 0}

* The reference starts from a nodeset near its running state, as in the rf deck.
.nodeset v(nbias)=0.55 v(pbias)={vstart - 0.75} v(vref)=0.33

.include spice/rect_core.spice
.include benches/harvest_path.spice

* SOURCE AND LOAD
vsource source 0 sin(0 {emf} {freq})
rsource source rf_in 50
rload vout 0 {rload}

.csparam use_gear={gear} points_per_cycle={points} vstart_value={vstart} drive_frequency={freq}
.csparam trtol_value={trtol} xmu_value={xmu} reltol_value={reltol} chgtol_value={chgtol} abstol_value={abstol}
.csparam rshunt_value={rshunt}

.control
set num_threads=1
if use_gear > 0
  option method=gear
else
  option method=trap
end
set value = "$&trtol_value"
option trtol=$value
set value = "$&xmu_value"
option xmu=$value
set value = "$&reltol_value"
option reltol=$value
set value = "$&chgtol_value"
option chgtol=$value
set value = "$&abstol_value"
option abstol=$value
set value = "$&rshunt_value"
option rshunt=$value

let period = 1/drive_frequency
let tstep = period/points_per_cycle
set tstep = "$&tstep"
save v(vout) v(v3) v(v4) v(v5) v(v6) v(xcore.ms3) v(xcore.ms4) v(xcore.ms5) v(xcore.ms6)
tran $tstep 5u 0 $tstep
meas tran vout_first find v(vout) at=0
meas tran vout_last_us avg v(vout) from=4u to=5u
meas tran v3_last_us avg v(v3) from=4u to=5u
meas tran v4_last_us avg v(v4) from=4u to=5u
meas tran v5_last_us avg v(v5) from=4u to=5u
meas tran v6_last_us avg v(v6) from=4u to=5u
meas tran ms3_last_us avg v(xcore.ms3) from=4u to=5u
meas tran ms4_last_us avg v(xcore.ms4) from=4u to=5u
meas tran ms5_last_us avg v(xcore.ms5) from=4u to=5u
meas tran ms6_last_us avg v(xcore.ms6) from=4u to=5u
let points_run = length(time)
echo "vout_first_v = $&vout_first"
echo "time_points = $&points_run"

* A run that lost its precharge to a transient operating point prints no output.
if abs(vout_first - vstart_value) > 0.01*vstart_value
  echo "vout started at $&vout_first V instead of its $&vstart_value V precharge, so the run is void"
else
  echo "vout_v = $&vout_last_us"
  echo "ms3_v = $&ms3_last_us"
  echo "ms4_v = $&ms4_last_us"
  echo "ms5_v = $&ms5_last_us"
  echo "ms6_v = $&ms6_last_us"
end
shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
