* lomtap field: whole macro in field mode, tester rail at 0 V, controller left out with its outputs at 0 V
.options num_threads=1 method=trap reltol=1e-3
.param pin_dbm=-12 rload=1e6 vddt_open=0
.param source_dbm={pin_dbm}
.param emf={sqrt(8*50*1e-3*pwr(10, source_dbm/10))}

* STARTING STATE
* At -10 dBm and above every node starts at 0 V and stress is taken over the whole power-up.
* Below it the run harvests from a seven-stage precharge with a restart, as in the rf bench.
.param from_zero={source_dbm >= -10 ? 1 : 0}
.param vestimate={from_zero ? 0 : min(2.75, 0.95*pwr(10, (source_dbm+20)/14))} step={vestimate/7}
.param pre0={vestimate} pre1={step} pre2={2*step} pre3={3*step} pre4={4*step} pre5={5*step}
+ pre6={6*step} pre7={7*step} pre8={0.5*step} pre9={1.5*step} pre10={2.5*step} pre11={3.5*step}
+ pre12={4.5*step} pre13={5.5*step} pre14={6.5*step}
.ic v(vout)={pre0} v(xdut.xcore.v1)={pre1} v(xdut.xcore.v2)={pre2} v(xdut.v3)={pre3} v(xdut.v4)={pre4}
+ v(xdut.v5)={pre5} v(xdut.v6)={pre6} v(xdut.v7)={pre7} v(xdut.xcore.x1)={pre8} v(xdut.xcore.x2)={pre9}
+ v(xdut.xcore.x3)={pre10} v(xdut.xcore.x4)={pre11} v(xdut.xcore.x5)={pre12} v(xdut.xcore.x6)={pre13}
+ v(xdut.xcore.x7)={pre14}

.include spice/lomtap.spice

* SOURCE AND LOADS
vsource source 0 sin(0 {emf} 915meg)
rsource source rf_in 50
xdut rf_in vout pgood 0 vddt test_drive test_pad
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lomtap_analog
rload vout 0 {rload}
cpgood pgood 0 100f
rpad test_pad 0 1g
cpad test_pad 0 10p
* no tester: the rail is held at 0 V through 50 ohm, or left to the on-chip pull-down
rrail vddt 0 {vddt_open ? 1e12 : 50}
rdrive test_drive 0 1g

.csparam zero_start={from_zero} vestimate_value={vestimate}

.control
set num_threads=1
set filetype=binary

let period = 1/915e6
let tstep = period/14
let window = ceil(1e-6/period - 1e-9)*period
let final = 3*window
let gap = 0
set tstep = "$&tstep"
set final = "$&final"
echo "run field" > segments.txt

if zero_start > 0

  * POWER-UP FROM 0 V
  * 5 us carry vout from 0 V through the start-up clamp to the limiter's regulation.
  save allv
  tran $tstep 5u 0 $tstep uic
  meas tran start_level find v(vout) at=0
  echo "pass whole 0 0 $&start_level" >> segments.txt
  write field.raw v(vout) v(pgood) v(xdut.xcore.ms3) v(xdut.xcore.ms4) v(xdut.xcore.ms5) v(xdut.xcore.ms6) v(xdut.xcore.ms7)
  echo "segment 0 field.raw" >> segments.txt

else

  * FIRST PASS
  let first_third = ceil(2*window/3/period - 1e-9)*period
  let first_stop = 3*first_third
  let w1 = first_third
  let w2 = 2*first_third
  set first_stop = "$&first_stop"
  set w1 = "$&w1"
  set w2 = "$&w2"
  save v(vout) v(xdut.xcore.v1) v(xdut.xcore.v2) v(xdut.v3) v(xdut.v4) v(xdut.v5) v(xdut.v6) v(xdut.v7)
  + v(xdut.xcore.x1) v(xdut.xcore.x2) v(xdut.xcore.x3) v(xdut.xcore.x4) v(xdut.xcore.x5) v(xdut.xcore.x6)
  + v(xdut.xcore.x7) v(xdut.present)
  + v(xdut.f3) v(xdut.f4) v(xdut.f5) v(xdut.f6) v(xdut.f7) v(xdut.inject_on_hv) v(xdut.discharge_hv)
  + v(xdut.tap3_hv) v(xdut.tap4_hv) v(xdut.tap5_hv) v(xdut.tap6_hv) v(xdut.tap7_hv)
  + v(xdut.f3_n) v(xdut.f4_n) v(xdut.f5_n) v(xdut.f6_n) v(xdut.f7_n) v(xdut.inject_off_hv) v(xdut.discharge_hv_n)
  + v(xdut.tap3_hv_n) v(xdut.tap4_hv_n) v(xdut.tap5_hv_n) v(xdut.tap6_hv_n) v(xdut.tap7_hv_n)
  tran $tstep $first_stop 0 $tstep
  meas tran start_level find v(vout) at=0
  echo "pass first 0 $&vestimate_value $&start_level" >> segments.txt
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
  echo "first pass: $&a $&b $&c V, restart at $&vnext V"

  * FIELD LEVELS OF THE FIRST PASS
  foreach net present f3 f4 f5 f6 f7 inject_on_hv discharge_hv tap3_hv tap4_hv tap5_hv tap6_hv tap7_hv
    let gap = max(gap, vecmax(abs(v(xdut.$net))))
  end
  foreach net f3_n f4_n f5_n f6_n f7_n inject_off_hv discharge_hv_n tap3_hv_n tap4_hv_n tap5_hv_n tap6_hv_n tap7_hv_n
    let gap = max(gap, vecmax(abs(v(xdut.$net) - v(vout))))
  end

  * RESTART
  let index = 0
  foreach node vout xcore.v1 xcore.v2 v3 v4 v5 v6 v7 xcore.x1 xcore.x2 xcore.x3 xcore.x4 xcore.x5 xcore.x6 xcore.x7
    set index = "$&index"
    let node_level = 0
    if index > 0
      meas tran node_level avg v(xdut.$node) from=$w2 to=$first_stop
    else
      let node_level = c
    end
    let node_level = node_level*vnext/c
    set node_level = "$&node_level"
    alterparam pre$index = $node_level
    let index = index + 1
  end
  let target = vnext
  destroy all

  * SETTLING WINDOWS
  reset
  save v(vout) v(pgood) v(xdut.present)
  + v(xdut.xcore.ms3) v(xdut.xcore.ms4) v(xdut.xcore.ms5) v(xdut.xcore.ms6) v(xdut.xcore.ms7)
  + v(xdut.f3) v(xdut.f4) v(xdut.f5) v(xdut.f6) v(xdut.f7) v(xdut.inject_on_hv) v(xdut.discharge_hv)
  + v(xdut.tap3_hv) v(xdut.tap4_hv) v(xdut.tap5_hv) v(xdut.tap6_hv) v(xdut.tap7_hv)
  + v(xdut.f3_n) v(xdut.f4_n) v(xdut.f5_n) v(xdut.f6_n) v(xdut.f7_n) v(xdut.inject_off_hv) v(xdut.discharge_hv_n)
  + v(xdut.tap3_hv_n) v(xdut.tap4_hv_n) v(xdut.tap5_hv_n) v(xdut.tap6_hv_n) v(xdut.tap7_hv_n)
  tran $tstep $final 0 $tstep
  meas tran start_level find v(vout) at=0
  echo "pass final 0 $&target $&start_level" >> segments.txt
  write field.raw v(vout) v(pgood) v(xdut.xcore.ms3) v(xdut.xcore.ms4) v(xdut.xcore.ms5) v(xdut.xcore.ms6) v(xdut.xcore.ms7)
  echo "segment 0 field.raw" >> segments.txt

end

* FIELD LEVELS
* Every shifter output and tester_present against the level it must hold with no tester
foreach net present f3 f4 f5 f6 f7 inject_on_hv discharge_hv tap3_hv tap4_hv tap5_hv tap6_hv tap7_hv
  let gap = max(gap, vecmax(abs(v(xdut.$net))))
end
foreach net f3_n f4_n f5_n f6_n f7_n inject_off_hv discharge_hv_n tap3_hv_n tap4_hv_n tap5_hv_n tap6_hv_n tap7_hv_n
  let gap = max(gap, vecmax(abs(v(xdut.$net) - v(vout))))
end
let level_gap_mv = 1000*gap
echo "level_gap_mv = $&level_gap_mv"

* STRESS
* Only the power-up runs saved every node, and they take stress over the whole run.
if zero_start > 0
  shell tclsh $ROOT/meas/stress_lines.tcl lomtap_analog xdut
  source stress.cir
end
shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
