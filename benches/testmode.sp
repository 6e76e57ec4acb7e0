* lomtap testmode: production screen with rf_in open, a count 7 pump-up, counts 6 to 3 forced in turn, then a 7 to 3 change
.options num_threads=1 method=gear reltol=1e-4
* Without rshunt the operating point with the precharge fails at slow_cold, and the transient
* one that follows drops every .ic. 1 Tohm at each node adds 1 pA a volt.
.options rshunt=1e12
* abstol and chgtol above the defaults cut the time points by a third and move the pad
* readings by under 0.2 mV.
.options abstol=1e-10 chgtol=1e-13

* PRECHARGE
* The chain starts as a seven-stage ramp to vstart, with the pad at the same level. From the
* 50 MHz drive count 7 lifts vout by only 0.01 to 0.06 V/us, so a run from 0 V would spend
* tens of microseconds below 1 V. Count 7 must still pump vout up over the first segment.
.param vstart=1.3 step={vstart/7}
.ic v(vout)={vstart} v(test_pad)={vstart}
+ v(xdut.xanalog.xcore.v1)={step} v(xdut.xanalog.xcore.v2)={2*step} v(xdut.xanalog.v3)={3*step} v(xdut.xanalog.v4)={4*step}
+ v(xdut.xanalog.v5)={5*step} v(xdut.xanalog.v6)={6*step} v(xdut.xanalog.v7)={vstart}
+ v(xdut.xanalog.xcore.x1)={0.5*step} v(xdut.xanalog.xcore.x2)={1.5*step} v(xdut.xanalog.xcore.x3)={2.5*step}
+ v(xdut.xanalog.xcore.x4)={3.5*step} v(xdut.xanalog.xcore.x5)={4.5*step} v(xdut.xanalog.xcore.x6)={5.5*step} v(xdut.xanalog.xcore.x7)={6.5*step}

* The reference starts from a nodeset near its running state, because the operating point with
* the precharge fails from its zero-current state.
.nodeset v(xdut.xanalog.nbias)=0.55 v(xdut.xanalog.pbias)={vstart - 0.75} v(xdut.xanalog.vref)=0.33

* SCHEDULE
* first: count 7 pumped up from the precharge, seg: each lower count, wait: discharge before
* the 7 to 3 change, last: count 3 again. Every time is a multiple of the 20 ns drive period.
* From the 50 MHz drive forced count 3 holds its tap near 0.7 V, and a stage released from its
* bypass starts with no gate drive and stays collapsed, so counts raised from 3 pump nothing.
* The count is therefore stepped down from the pumped-up output, one count a segment, and each
* lowered count ties its tap to vout through the bypass switches.
.param first=2.4u seg=0.8u wait=0.6u last=0.6u
.param s7=100n e7={s7+first} s6={e7} e6={s6+seg} s5={e6} e5={s5+seg} s4={e5} e4={s4+seg}
+ s3={e4} e3={s3+seg} sd={e3+40n} s8={e3+wait} e8={s8+last}

.tran 2n {e8}

.include sg13g2_stdcell.spice
.include spice/lomtap.spice
.model lomtap_test_ctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/test_ctrl.vvp"] delay=100p)

* DEVICE AND LOADS
* rf_in stays open: a 50 ohm termination would tie rf to ground through the match inductor.
xdut rf_in vout pgood 0 vddt test_rstn test_csn test_sck test_sdi test_drive test_pad lomtap
cpgood pgood 0 100f
rpad test_pad 0 1g
cpad test_pad 0 10p

* SERIAL FRAME
* One register write: csn low for eight sck pulses, sdi MSB first, set up 10 ns before each rising
* edge. Frames are stacked in series, so each adds its own bursts to the shared tester lines.
.subckt tester_frame csn_in csn_out sck_in sck_out sdi_in sdi_out start=0 word=0
.param b7={floor(word/128)} b6={floor(word/64)-2*floor(word/128)} b5={floor(word/32)-2*floor(word/64)}
+ b4={floor(word/16)-2*floor(word/32)} b3={floor(word/8)-2*floor(word/16)} b2={floor(word/4)-2*floor(word/8)}
+ b1={floor(word/2)-2*floor(word/4)} b0={word-2*floor(word/2)}
vcsn csn_in csn_out pwl(0 0 {start} 0 {start+1n} {vdd} {start+330n} {vdd} {start+331n} 0)
vsck sck_out sck_in pulse(0 {vdd} {start+20n} 1n 1n 19n 40n 8)
vsdi sdi_out sdi_in pwl(0 0 {start+10n} 0 {start+11n} {b7*vdd} {start+50n} {b7*vdd} {start+51n} {b6*vdd}
+ {start+90n} {b6*vdd} {start+91n} {b5*vdd} {start+130n} {b5*vdd} {start+131n} {b4*vdd}
+ {start+170n} {b4*vdd} {start+171n} {b3*vdd} {start+210n} {b3*vdd} {start+211n} {b2*vdd}
+ {start+250n} {b2*vdd} {start+251n} {b1*vdd} {start+290n} {b1*vdd} {start+291n} {b0*vdd}
+ {start+330n} {b0*vdd} {start+331n} 0)
.ends tester_frame

* TESTER
* The rail is up before the run starts, so the operating point finds every shifter with a
* defined input. With vddt at 0 V their latches float and the operating point fails.
vrail rail 0 {vdd}
rrail rail vddt 50
vrstn rstn_source 0 pwl(0 0 50n 0 51n {vdd})
rrstn rstn_source test_rstn 50
vcsn csn_idle 0 {vdd}
vsck sck_idle 0 0
vsdi sdi_idle 0 0

* words: test_en, inject_en, count k, tap k (255 246 237 228 219), then the discharge command
* with count 7 (185), then count 3 again
xcount7 csn_idle csn1 sck_idle sck1 sdi_idle sdi1 tester_frame start={s7} word=255
xcount6 csn1 csn2 sck1 sck2 sdi1 sdi2 tester_frame start={s6} word=246
xcount5 csn2 csn3 sck2 sck3 sdi2 sdi3 tester_frame start={s5} word=237
xcount4 csn3 csn4 sck3 sck4 sdi3 sdi4 tester_frame start={s4} word=228
xcount3 csn4 csn5 sck4 sck5 sdi4 sdi5 tester_frame start={s3} word=219
xdischarge csn5 csn6 sck5 sck6 sdi5 sdi6 tester_frame start={sd} word=185
xrecount3 csn6 csn7 sck6 sck7 sdi6 sdi7 tester_frame start={s8} word=219
rcsn csn7 test_csn 50
rsck sck7 test_sck 50
rsdi sdi7 test_sdi 50

* drive: 1.2 V square at 50 MHz, gated in its low half so no runt pulse reaches the pin. A
* forced count changes only with the drive off, so the drive stops for three periods around the
* end of each later frame, where the controller takes the word. Longer stops let vout sag by
* about 0.1 V/us.
vclock drive_clock 0 pulse(0 1.2 0 1n 1n 9n 20n)
vgate drive_gate 0 pwl(0 0 {s7+415n} 0 {s7+416n} 1
+ {s6+315n} 1 {s6+316n} 0 {s6+375n} 0 {s6+376n} 1 {s5+315n} 1 {s5+316n} 0 {s5+375n} 0 {s5+376n} 1
+ {s4+315n} 1 {s4+316n} 0 {s4+375n} 0 {s4+376n} 1 {s3+315n} 1 {s3+316n} 0 {s3+375n} 0 {s3+376n} 1
+ {e3+15n} 1 {e3+16n} 0 {s8+415n} 0 {s8+416n} 1)
bdrive drive_source 0 v=v(drive_clock)*v(drive_gate)
rdrive drive_source test_drive 50

* SCHEDULE AS NODES
* The control block reads the schedule from these, so the times are written once.
vfirst first_value 0 {first}
vseg seg_value 0 {seg}
vwait wait_value 0 {wait}
vstart start_value 0 {vstart}

.control
set num_threads=1
* XSPICE drops trtol to 1 for the whole circuit; the digital edges here need no such care.
set xtrtol=7
save v(vout) v(test_pad) v(xdut.xanalog.rf) v(xdut.xanalog.v3) v(xdut.xanalog.v4) v(xdut.xanalog.v5) v(xdut.xanalog.v6) v(xdut.xanalog.v7)
+ v(xdut.xanalog.xcore.v1) v(xdut.xanalog.xcore.v2) v(xdut.xanalog.xcore.x1) v(xdut.xanalog.xcore.x2) v(xdut.xanalog.xcore.x3)
+ v(xdut.xanalog.xcore.x4) v(xdut.xanalog.xcore.x5) v(xdut.xanalog.xcore.x6) v(xdut.xanalog.xcore.x7)
+ v(test_drive) v(xdut.xanalog.xinject.inj) v(xdut.xanalog.xinject.boost) v(xdut.xanalog.xinject.pump) v(xdut.inject_en)
+ v(first_value) v(seg_value) v(wait_value) v(start_value)
run

* PRECHARGE CHECK
* A failed operating point falls back to a transient one that drops every .ic.
let vstart = v(start_value)[0]
let vout_start = v(vout)[0]
echo "vout_start_v = $&vout_start"
if abs(vout_start - vstart) > 0.01*vstart
  echo "the run lost its precharge, so it prints no figure"
  shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
  quit
end

* SCHEDULE
let first = v(first_value)[0]
let seg = v(seg_value)[0]
let wait = v(wait_value)[0]
let s7 = 100n
let ends = vector(5)
let ends[0] = s7 + first
let ends[1] = ends[0] + seg
let ends[2] = ends[1] + seg
let ends[3] = ends[2] + seg
let ends[4] = ends[3] + seg
let s8 = ends[4] + wait
let window = 200n

* PAD AGAINST THE FORCED TAP
* A tap below 1 V means the chain did not pump, and then a small pad error proves nothing.
let pad_error = 0
let lowest_tap = 100
let index = 0

* The count 7 tap must climb over the first segment's last microsecond, or the chain is not
* pumping and a tap above 1 V proves nothing.
let t1 = ends[0]
let t0 = t1 - 1u
set t0 = "$&t0"
set t1 = "$&t1"
meas tran rise_start find v(xdut.xanalog.v7) at=$t0
meas tran rise_end find v(xdut.xanalog.v7) at=$t1
let count7_rise_mv = 1000*(rise_end - rise_start)
echo "count7_rise_mv = $&count7_rise_mv"

foreach k 7 6 5 4 3
  let t1 = ends[index]
  let t0 = t1 - window
  set t0 = "$&t0"
  set t1 = "$&t1"
  meas tran pad avg v(test_pad) from=$t0 to=$t1
  meas tran tap avg v(xdut.xanalog.v$k) from=$t0 to=$t1
  meas tran rf_high max v(xdut.xanalog.rf) from=$t0 to=$t1
  meas tran rf_low min v(xdut.xanalog.rf) from=$t0 to=$t1
  let swing = rf_high - rf_low
  echo "tap_v_$k = $&tap"
  echo "pad_v_$k = $&pad"
  echo "rf_swing_v_$k = $&swing"
  let pad_error = max(pad_error, abs(pad - tap))
  let lowest_tap = min(lowest_tap, tap)
  if index = 0
    let rf_swing = rf_high - rf_low
  end
  let rf_swing = min(rf_swing, rf_high - rf_low)
  let index = index + 1
end
if lowest_tap < 1
  echo "a forced tap reached only $&lowest_tap V, so no pad error is printed"
else
  if count7_rise_mv <= 0
    echo "the count 7 tap did not climb, so no pad error is printed"
  else
    let pad_error_mv = 1000*pad_error
    echo "pad_error_mv = $&pad_error_mv"
  end
end
echo "rf_swing_v = $&rf_swing"

* INJECTION SWITCH STRESS
* rf swings across the switch, so its pairs are held to 90% of the hv rating over the whole run.
let inj = v(xdut.xanalog.xinject.inj)
let boost = v(xdut.xanalog.xinject.boost)
let drive = v(test_drive)
let pump = v(xdut.xanalog.xinject.pump)
let enable = v(xdut.inject_en)
let peak = max(max(vecmax(abs(boost - inj)), vecmax(abs(boost - drive))), max(vecmax(abs(inj - drive)), vecmax(abs(boost))))
let peak = max(peak, max(vecmax(abs(inj)), vecmax(abs(drive))))
let peak = max(peak, max(max(vecmax(abs(pump - boost)), vecmax(abs(pump - enable))), max(vecmax(abs(boost - enable)), vecmax(abs(pump)))))
let inject_stress_pct = 100*peak/3.3
echo "inject_stress_pct = $&inject_stress_pct"

* 7 TO 3 CHANGE
let t_change = s8 + 330n
set t_change = "$&t_change"
meas tran vout_at_change find v(vout) at=$t_change
echo "vout_at_change_v = $&vout_at_change"

* STRESS
* Each stage's lv devices span the tap below it, its pump node and its own tap, so these
* three pairs per stage are taken over the whole run, 7 to 3 change included.
let below = 0*v(vout)
let stage = 1
let worst = 0
let worst_stage = 0
foreach tap xdut.xanalog.xcore.v1 xdut.xanalog.xcore.v2 xdut.xanalog.v3 xdut.xanalog.v4 xdut.xanalog.v5 xdut.xanalog.v6 xdut.xanalog.v7
  set stage = "$&stage"
  let pump = v(xdut.xanalog.xcore.x$stage)
  let above = v($tap)
  let peak = max(vecmax(abs(above - below)), max(vecmax(abs(pump - below)), vecmax(abs(above - pump))))
  if peak > worst
    let worst = peak
    let worst_stage = stage
  end
  let below = above
  let stage = stage + 1
end
let stress_pct = 100*worst/1.65
echo "stress_pct = $&stress_pct"
echo "stress in stage $&worst_stage, $&worst V"

shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
