* lomtap field: whole macro in field mode, tester rail at 0 V, controller left out with its outputs at 0 V
.options num_threads=1 method=trap reltol=1e-3
* 1 Tohm from every node to ground draws well under 1 nA in all, and with the nodeset below it
* lets the operating point converge on the precharge at every corner.
.options rshunt=1e12
.param pin_dbm=-12 rload=1e6 vddt_open=0 forced=0
.param source_dbm={pin_dbm}
.param emf={sqrt(8*50*1e-3*pwr(10, source_dbm/10))}
* The drive runs at 915 MHz times theta/tan(theta), theta = pi/points. The trapezoidal rule
* shows a reactance the frequency (2/h)*tan(w*h/2), so every reactance then responds as at 915 MHz.
.param points=8 drive={915e6*(3.14159265358979/points)/tan(3.14159265358979/points)}

* STARTING STATE
* At -10 dBm and above every node starts at 0 V and stress is taken over the whole power-up.
* Below it the run harvests through one segment of the rf bench's kind, whose script sets the
* precharge pre0 to pre18 before each reset.
.param from_zero={source_dbm >= -10 ? 1 : 0}
.param pre0=0 pre1=0 pre2=0 pre3=0 pre4=0 pre5=0 pre6=0 pre7=0
+ pre8=0 pre9=0 pre10=0 pre11=0 pre12=0 pre13=0 pre14=0 pre15=0 pre16=0 pre17=0 pre18=0
.ic v(vout)={pre0} v(xdut.xcore.v1)={pre1} v(xdut.xcore.v2)={pre2} v(xdut.v3)={pre3} v(xdut.v4)={pre4}
+ v(xdut.v5)={pre5} v(xdut.v6)={pre6} v(xdut.v7)={pre7} v(xdut.xcore.x1)={pre8} v(xdut.xcore.x2)={pre9}
+ v(xdut.xcore.x3)={pre10} v(xdut.xcore.x4)={pre11} v(xdut.xcore.x5)={pre12} v(xdut.xcore.x6)={pre13}
+ v(xdut.xcore.x7)={pre14} v(xdut.xcore.ms3)={pre15} v(xdut.xcore.ms4)={pre16} v(xdut.xcore.ms5)={pre17}
+ v(xdut.xcore.ms6)={pre18}

* The reference starts from a nodeset near its running state (pbias sits about 0.75 V under
* vout), because the operating point with the precharge fails from its zero-current state.
.nodeset v(xdut.nbias)={from_zero ? 0 : 0.55} v(xdut.pbias)={from_zero ? 0 : pre0 - 0.75} v(xdut.vref)={from_zero ? 0 : 0.33}

.include sg13g2_stdcell.spice
.include spice/lomtap.spice

* The power-up runs hold every MOS terminal node, the list that `make views` writes for the
* stress script, and nothing else.
.if (from_zero == 1)
.include build/stress/field_save.spice
.endif

* SOURCE AND LOADS
vsource source 0 sin(0 {emf} {drive})
rsource source rf_in 50
xdut rf_in vout pgood 0 vddt test_drive test_pad
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 lomtap_analog
rload vout 0 {rload}
cpgood pgood 0 100f
rpad test_pad 0 1g
cpad test_pad 0 10p
* no tester: the rail is held at 0 V through 50 ohm, or left to the on-chip pull-down
rrail vddt 0 {vddt_open ? 1e12 : 50}
rdrive test_drive 0 1g

.csparam zero_start={from_zero} rload_value={rload} power_value={source_dbm}
.csparam drive_frequency={drive} points_per_cycle={points}

.control
set low = ( present f3 f4 f5 f6 f7 discharge_hv tap3_hv tap4_hv tap5_hv tap6_hv tap7_hv )
set high = ( f3_n f4_n f5_n f6_n f7_n discharge_hv_n tap3_hv_n tap4_hv_n tap5_hv_n tap6_hv_n tap7_hv_n )
let segment_total = 1
* two entries, since a one-entry vector is a scalar that cannot be indexed
let segment_power = vector(2)*0 + power_value
let segment_offset = vector(2)*0
set chain = ( vout xdut.xcore.v1 xdut.xcore.v2 xdut.v3 xdut.v4 xdut.v5 xdut.v6 xdut.v7 xdut.xcore.x1 xdut.xcore.x2
+ xdut.xcore.x3 xdut.xcore.x4 xdut.xcore.x5 xdut.xcore.x6 xdut.xcore.x7 )
set taps = ( xdut.v3 xdut.v4 xdut.v5 xdut.v6 xdut.v7 )
set gates = ( xdut.xcore.ms3 xdut.xcore.ms4 xdut.xcore.ms5 xdut.xcore.ms6 )
set rf = xdut.rf
set extra = ( xdut.present xdut.f3 xdut.f4 xdut.f5 xdut.f6 xdut.f7 xdut.discharge_hv
+ xdut.tap3_hv xdut.tap4_hv xdut.tap5_hv xdut.tap6_hv xdut.tap7_hv xdut.f3_n xdut.f4_n xdut.f5_n xdut.f6_n
+ xdut.f7_n xdut.discharge_hv_n xdut.tap3_hv_n xdut.tap4_hv_n xdut.tap5_hv_n xdut.tap6_hv_n xdut.tap7_hv_n )

* POWER-UP FROM 0 V
* The run goes on until vout has levelled off at the limiter, so the clamp's overshoot and the
* regulated state both count: 7 us, and 7 us more when the last microsecond still moved by
* more than 0.5%.
if zero_start > 0
  let segment_total = 0
  set num_threads=1
  set filetype=binary
  let period = 1/drive_frequency
  let tstep = period/points_per_cycle
  set tstep = "$&tstep"
  echo "run field" > segments.txt
  stop when time=7u
  tran $tstep 14u 0 $tstep uic
  meas tran before avg v(vout) from=5u to=6u
  meas tran last avg v(vout) from=6u to=7u
  let simulated_us = 7
  if abs(last - before) > 0.005*last
    resume
    let simulated_us = 14
  end
  echo "simulated_us = $&simulated_us"
  let start_level = v(vout)[0]
  echo "pass whole 0 0 $&start_level" >> segments.txt
  write segment_0.raw v(vout) v(pgood) v(xdut.xcore.ms3) v(xdut.xcore.ms4) v(xdut.xcore.ms5) v(xdut.xcore.ms6)
  echo "segment 0 $&power_value 0 segment_0.raw" >> segments.txt
end
.endc
.include benches/segments.ctl
.control

* FIELD LEVELS
* Every shifter output and tester_present against the level it must hold with no tester, over
* the segment's last pass, or over the power-up once vout has passed the 1.0 V power-good
* threshold. Below about 1 V the hv devices of the shifters are barely on, and no output has a
* defined level.
let gap = 0
let supplied = v(vout) >= 1.0
foreach net $low
  let net_gap = vecmax(abs(v(xdut.$net))*supplied)
  echo "field level of $net: $&net_gap V off 0 V"
  let gap = max(gap, net_gap)
end
foreach net $high
  let net_gap = vecmax(abs(v(xdut.$net) - v(vout))*supplied)
  echo "field level of $net: $&net_gap V off vout"
  let gap = max(gap, net_gap)
end
let level_gap_mv = 1000*gap
echo "level_gap_mv = $&level_gap_mv"

* STRESS
* Only the power-up runs hold every MOS terminal node, and they take stress over the whole run.
if zero_start > 0
  shell tclsh $ROOT/meas/stress_lines.tcl lomtap_analog xdut
  source stress.cir
end
shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
