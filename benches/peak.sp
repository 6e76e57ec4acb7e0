* lomtap peak: core with storage, monitor, limiter and 1 Mohm at three powers, each from its own precharge
.options num_threads=1 method=gear reltol=1e-3
.param pin_dbm=-16 rload=1e6
.param emf={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

* PRECHARGE
.param vestimate={min(2.75, 0.95*pwr(10, (pin_dbm+20)/14))}
.param vstart={vestimate} step={vstart/7}
.ic v(vout)={vstart}
+ v(xcore.v1)={step} v(xcore.v2)={2*step} v(v3)={3*step} v(v4)={4*step} v(v5)={5*step} v(v6)={6*step} v(v7)={7*step}
+ v(xcore.x1)={0.5*step} v(xcore.x2)={1.5*step} v(xcore.x3)={2.5*step} v(xcore.x4)={3.5*step}
+ v(xcore.x5)={4.5*step} v(xcore.x6)={5.5*step} v(xcore.x7)={6.5*step}

.include spice/rect_core.spice

* SOURCE
vsource source 0 sin(0 {emf} 915meg)
rsource source rf_in 50

* CORE AND ITS LOADS
* The count overrides come from the level shifters, which hold them low in the field.
xmatch rf_in rf 0 match
xcore rf vout v3 v4 v5 v6 v7 0 0 0 0 0 0 rect_core
xstorage vout 0 storage
xref vout vref nbias pbias ready 0 mon_ref
xcmp vout vref pbias ready pgood 0 mon_cmp
xlimiter vout vout vref nbias ready 0 limiter
cpgood pgood 0 100f
rload vout 0 {rload}

.control
set num_threads=1
set filetype=binary

* 20 points an RF cycle, first-pass windows of 300 cycles, settling windows of 1 us
let period = 1/915e6
let tstep = period/20
let first_window = 300*period
let window = ceil(1e-6/period - 1e-9)*period
let first_stop = 3*first_window
let final_stop = 3*window
set tstep = "$&tstep"
set first_stop = "$&first_stop"
set final_stop = "$&final_stop"
set fw1 = "$&first_window"
let fw2v = 2*first_window
set fw2 = "$&fw2v"

foreach power -16 -14 -12
  let estimate = 0.95*10^(($power + 20)/14)
  if estimate > 2.75
    let estimate = 2.75
  end
  set estimate = "$&estimate"
  alterparam pin_dbm = $power
  alterparam vstart = $estimate

  * FIRST PASS
  reset
  tran $tstep $first_stop 0 $tstep
  meas tran a avg v(vout) from=0 to=$fw1
  meas tran b avg v(vout) from=$fw1 to=$fw2
  meas tran c avg v(vout) from=$fw2 to=$first_stop
  let r = (c - b)/(b - a)
  let vnext = c
  if r > 0
    if r < 1
      let vnext = c + (c - b)*r/(1 - r)
    end
  end
  if vnext > 3.2
    let vnext = 3.2
  end
  set vnext = "$&vnext"
  echo "$power dBm first pass: a $&a b $&b c $&c r $&r, restart at $vnext"

  * FINAL PASS
  alterparam vstart = $vnext
  reset
  tran $tstep $final_stop 0 $tstep
  write peak_{$power}.raw v(vout)
end

shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
