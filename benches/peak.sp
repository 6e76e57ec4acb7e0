* lomtap peak: harvest path into 1 Mohm at three powers, each from its own precharge and restart
.options num_threads=1 method=trap reltol=1e-3
.param pin_dbm=-16 rload=1e6 forced=0 rshift=20k
.param emf={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

* PRECHARGE
* As in the rf bench: a seven-stage ramp to the estimate, pre0 vout, pre1 to pre7 the taps,
* pre8 to pre14 the pump nodes, each set by alterparam before a reset.
.param vestimate={min(2.75, 0.95*pwr(10, (pin_dbm+20)/14))} step={vestimate/7}
.param pre0={vestimate} pre1={step} pre2={2*step} pre3={3*step} pre4={4*step} pre5={5*step}
+ pre6={6*step} pre7={7*step} pre8={0.5*step} pre9={1.5*step} pre10={2.5*step} pre11={3.5*step}
+ pre12={4.5*step} pre13={5.5*step} pre14={6.5*step}
.ic v(vout)={pre0} v(xcore.v1)={pre1} v(xcore.v2)={pre2} v(v3)={pre3} v(v4)={pre4} v(v5)={pre5}
+ v(v6)={pre6} v(v7)={pre7} v(xcore.x1)={pre8} v(xcore.x2)={pre9} v(xcore.x3)={pre10}
+ v(xcore.x4)={pre11} v(xcore.x5)={pre12} v(xcore.x6)={pre13} v(xcore.x7)={pre14}

.include spice/rect_core.spice
.include benches/harvest_path.spice

* SOURCE AND LOAD
vsource source 0 sin(0 {emf} 915meg)
rsource source rf_in 50
rload vout 0 {rload}

.control
set num_threads=1
set filetype=binary

* TIMING
* As in the rf bench: 14 points an RF cycle, a first pass of 2 us, a restart from the
* extrapolated output and three settling windows of at least 1 us.
let period = 1/915e6
let tstep = period/14
let window = ceil(1e-6/period - 1e-9)*period
let final = 3*window
let first_third = ceil(2*window/3/period - 1e-9)*period
let first_stop = 3*first_third
let w1 = first_third
let w2 = 2*first_third
let target = 0
set tstep = "$&tstep"
set final = "$&final"
set first_stop = "$&first_stop"
set w1 = "$&w1"
set w2 = "$&w2"
echo "run 1e6" > segments.txt

foreach power -16 -14 -12
  let estimate = 0.95*10^(($power + 20)/14)
  if estimate > 2.75
    let estimate = 2.75
  end
  let target = estimate
  alterparam pin_dbm = $power
  let index = 0
  while index < 15
    let level = estimate*index/7
    if index = 0
      let level = estimate
    end
    if index > 7
      let level = estimate*(index - 7.5)/7
    end
    set index = "$&index"
    set level = "$&level"
    alterparam pre$index = $level
    let index = index + 1
  end

  * FIRST PASS
  reset
  save v(vout) v(xcore.v1) v(xcore.v2) v(v3) v(v4) v(v5) v(v6) v(v7) v(xcore.x1) v(xcore.x2)
  + v(xcore.x3) v(xcore.x4) v(xcore.x5) v(xcore.x6) v(xcore.x7)
  tran $tstep $first_stop 0 $tstep
  meas tran start_level find v(vout) at=0
  echo "pass first $power $&target $&start_level" >> segments.txt
  meas tran a avg v(vout) from=0 to=$w1
  meas tran b avg v(vout) from=$w1 to=$w2
  meas tran c avg v(vout) from=$w2 to=$first_stop
  let vnext = c
  if b <> a
    let r = (c - b)/(b - a)
    if r > 0
      if r < 1
        let vnext = c + (c - b)*r/(1 - r)
      end
    end
  end
  if vnext > 3.2
    let vnext = 3.2
  end
  echo "$power dBm first pass: $&a $&b $&c V, restart at $&vnext V"

  * RESTART
  let index = 0
  foreach node vout xcore.v1 xcore.v2 v3 v4 v5 v6 v7 xcore.x1 xcore.x2 xcore.x3 xcore.x4 xcore.x5 xcore.x6 xcore.x7
    set index = "$&index"
    meas tran level avg v($node) from=$w2 to=$first_stop
    let level = level*vnext/c
    set level = "$&level"
    alterparam pre$index = $level
    let index = index + 1
  end
  let target = vnext
  destroy all

  * SETTLING WINDOWS
  reset
  save v(vout) v(source) v(rf_in) v(rf)
  tran $tstep $final 0 $tstep
  meas tran start_level find v(vout) at=0
  echo "pass final $power $&target $&start_level" >> segments.txt
  write peak_{$power}.raw v(vout) v(source) v(rf_in) v(rf)
  echo "segment $power peak_{$power}.raw" >> segments.txt
  destroy all
end

shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
