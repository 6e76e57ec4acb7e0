* lomtap testmode: production screen from 0 V, each forced count read once pad and tap have settled
.options num_threads=1 method=gear reltol=1e-4
* The chain nodes have no DC path but their devices, so 1 Tohm at each node holds the operating
* point at rest. It adds 1 pA a volt.
.options rshunt=1e12
* abstol and chgtol above the defaults cut the time points by a third and move the pad
* readings by under 0.2 mV.
.options abstol=1e-10 chgtol=1e-13

* SCHEDULE
* count 0 runs the whole sequence (counts 7, 3, 4, 5, 6), count k forces k alone. Each count
* is written with the drive stopped, driven for hold, and read over its last 3 us. Between
* counts the drive stops and vout is discharged for dwait, which leaves it near 0.6 V: the
* discharge switch loses its gate drive with vout. Every time is a multiple of the 20 ns drive
* period.
.param count=0 hold=6u dwait=2u
.param s1=100n e1={s1+400n+hold} s2={e1+dwait} e2={s2+400n+hold} s3={e2+dwait} e3={s3+400n+hold}
+ s4={e3+dwait} e4={s4+400n+hold} s5={e4+dwait} e5={s5+400n+hold}
+ word1={count == 0 ? 255 : 192+9*count} tstop={count == 0 ? e5 : e1}

.tran 2n {tstop}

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

* words: test_en, inject_en, count k, tap k (255 219 228 237 246), and after each count but
* the last the same count with the discharge code and the injection switch open (185 153 161
* 169), so the count only changes once vout is discharged
xcount7 csn_idle csn1 sck_idle sck1 sdi_idle sdi1 tester_frame start={s1} word={word1}
xclear7 csn1 csn2 sck1 sck2 sdi1 sdi2 tester_frame start={e1+20n} word=185
xcount3 csn2 csn3 sck2 sck3 sdi2 sdi3 tester_frame start={s2} word=219
xclear3 csn3 csn4 sck3 sck4 sdi3 sdi4 tester_frame start={e2+20n} word=153
xcount4 csn4 csn5 sck4 sck5 sdi4 sdi5 tester_frame start={s3} word=228
xclear4 csn5 csn6 sck5 sck6 sdi5 sdi6 tester_frame start={e3+20n} word=161
xcount5 csn6 csn7 sck6 sck7 sdi6 sdi7 tester_frame start={s4} word=237
xclear5 csn7 csn8 sck7 sck8 sdi7 sdi8 tester_frame start={e4+20n} word=169
xcount6 csn8 csn9 sck8 sck9 sdi8 sdi9 tester_frame start={s5} word=246
rcsn csn9 test_csn 50
rsck sck9 test_sck 50
rsdi sdi9 test_sdi 50

* drive: 1.2 V square at 50 MHz, switched in its low half so no runt pulse reaches the pin. It
* starts once the controller has taken each count word and stops at the end of each read.
vclock drive_clock 0 pulse(0 1.2 0 1n 1n 9n 20n)
vgate drive_gate 0 pwl(0 0 {s1+415n} 0 {s1+416n} 1 {e1+15n} 1 {e1+16n} 0
+ {s2+415n} 0 {s2+416n} 1 {e2+15n} 1 {e2+16n} 0 {s3+415n} 0 {s3+416n} 1 {e3+15n} 1 {e3+16n} 0
+ {s4+415n} 0 {s4+416n} 1 {e4+15n} 1 {e4+16n} 0 {s5+415n} 0 {s5+416n} 1 {e5+15n} 1 {e5+16n} 0)
bdrive drive_source 0 v=v(drive_clock)*v(drive_gate)
rdrive drive_source test_drive 50

* SCHEDULE AS NODES
* The control block reads the schedule from these, so the times are written once.
vcount count_value 0 {count}
vhold hold_value 0 {hold}
vdwait dwait_value 0 {dwait}

.control
set num_threads=1
* XSPICE drops trtol to 1 for the whole circuit; the digital edges here need no such care.
set xtrtol=7
save v(vout) v(test_pad) v(xdut.xanalog.rf) v(xdut.xanalog.v3) v(xdut.xanalog.v4) v(xdut.xanalog.v5) v(xdut.xanalog.v6) v(xdut.xanalog.v7)
+ v(xdut.xanalog.xcore.v1) v(xdut.xanalog.xcore.v2) v(xdut.xanalog.xcore.x1) v(xdut.xanalog.xcore.x2) v(xdut.xanalog.xcore.x3)
+ v(xdut.xanalog.xcore.x4) v(xdut.xanalog.xcore.x5) v(xdut.xanalog.xcore.x6) v(xdut.xanalog.xcore.x7)
+ v(xdut.xanalog.f3) v(xdut.xanalog.f4) v(xdut.xanalog.f5) v(xdut.xanalog.f6) v(xdut.xanalog.f7)
+ v(test_drive) v(xdut.xanalog.xinject.inj) v(xdut.xanalog.xinject.boost) v(xdut.xanalog.xinject.pump) v(xdut.inject_en)
+ v(count_value) v(hold_value) v(dwait_value)

* SETTLING CHECKS
* A run that forces one count ends as soon as its read has settled, so a hold is only an upper
* bound there. The run pauses every 5 us from 10 us to look.
let check = 10u
let checks = 0
while checks < 80
  set check = "$&check"
  stop when time=$check
  let check = check + 5u
  let checks = checks + 1
end
run

* START FROM 0 V
* The tester finds the macro discharged. An output above 10 mV at the first point means the
* operating point did not start from rest, and the run prints no figure.
let vout_start = v(vout)[0]
echo "vout_start_v = $&vout_start"
if abs(vout_start) > 0.01
  echo "the run did not start from 0 V, so it prints no figure"
  shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
  quit
end

* The count node can read a hair off its whole value.
let count = floor(v(count_value)[0] + 0.5)
let hold = v(hold_value)[0]
let dwait = v(dwait_value)[0]
let drive_on = 100n + 400n
let end_time = drive_on + hold
if count = 0
  let end_time = drive_on + 5*hold + 4*(dwait + 400n)
end
let now = time[length(time) - 1]
let settled_early = 0
while now < end_time - 1n
  if count > 0
    if now - drive_on >= 6u
      let w0 = now - 6u
      let w1 = now - 3u
      set w0 = "$&w0"
      set w1 = "$&w1"
      set w2 = "$&now"
      set k = "$&count"
      meas tran pad_a avg v(test_pad) from=$w0 to=$w1
      meas tran pad_b avg v(test_pad) from=$w1 to=$w2
      meas tran tap_a avg v(xdut.xanalog.v$k) from=$w0 to=$w1
      meas tran tap_b avg v(xdut.xanalog.v$k) from=$w1 to=$w2
      let drift = 1000*max(abs(pad_b - pad_a), abs(tap_b - tap_a))/3
      if drift < 0.1
        let settled_early = 1
        break
      end
    end
  end
  resume
  let now = time[length(time) - 1]
end

* SCHEDULE
let ends = vector(5)
let ends[0] = drive_on + hold
let ends[1] = ends[0] + dwait + 400n + hold
let ends[2] = ends[1] + dwait + 400n + hold
let ends[3] = ends[2] + dwait + 400n + hold
let ends[4] = ends[3] + dwait + 400n + hold
let counts = vector(5)
let counts[0] = 7
let counts[1] = 3
let counts[2] = 4
let counts[3] = 5
let counts[4] = 6
let segments = 5
if count > 0
  let counts[0] = count
  let segments = 1
  let ends[0] = now
  let read_time_us = 1e6*(now - drive_on)
  echo "read_time_us = $&read_time_us"
end

* READS
* Pad and tap are averaged over the last 3 us of each hold, and their drift is the change from
* the 3 us before, per us. A read counts as settled under 0.1 mV/us, and only a run in which
* every read settled at the count it forced prints pad_error_mv.
let pad_error = 0
let drift_worst = 0
let lowest_tap = 100
let unsettled = 0
let miscounted = 0
let index = 0
while index < segments
  let k = counts[index]
  let t2 = ends[index]
  let t1 = t2 - 3u
  let t0 = t2 - 6u
  set k = "$&k"
  set t0 = "$&t0"
  set t1 = "$&t1"
  set t2 = "$&t2"
  meas tran pad_a avg v(test_pad) from=$t0 to=$t1
  meas tran pad_b avg v(test_pad) from=$t1 to=$t2
  meas tran tap_a avg v(xdut.xanalog.v$k) from=$t0 to=$t1
  meas tran tap_b avg v(xdut.xanalog.v$k) from=$t1 to=$t2
  meas tran vout_c avg v(vout) from=$t1 to=$t2
  meas tran rf_high max v(xdut.xanalog.rf) from=$t1 to=$t2
  meas tran rf_low min v(xdut.xanalog.rf) from=$t1 to=$t2

  * count read back from the force lines at the core: the lowest k whose line is above half
  * of vout, 0 for none
  let found = 0
  foreach line 7 6 5 4 3
    meas tran force_level avg v(xdut.xanalog.f$line) from=$t1 to=$t2
    if force_level > vout_c/2
      let found = $line
    end
  end

  let error_mv = 1000*(pad_b - tap_b)
  let drift = 1000*max(abs(pad_b - pad_a), abs(tap_b - tap_a))/3
  let swing = rf_high - rf_low
  echo "tap_v_$k = $&tap_b"
  echo "pad_v_$k = $&pad_b"
  echo "vout_v_$k = $&vout_c"
  echo "pad_error_mv_$k = $&error_mv"
  echo "drift_mv_us_$k = $&drift"
  echo "count_read_$k = $&found"
  echo "rf_swing_v_$k = $&swing"
  if index = 0
    let rf_swing = swing
  end
  let rf_swing = min(rf_swing, swing)
  let drift_worst = max(drift_worst, drift)
  let pad_error = max(pad_error, abs(error_mv))
  let lowest_tap = min(lowest_tap, tap_b)
  if drift >= 0.1
    echo "count $k has not settled: $&drift mV/us"
    let unsettled = unsettled + 1
  end
  if found <> k
    echo "count $k forced, count $&found read back"
    let miscounted = miscounted + 1
  end
  let index = index + 1
end
echo "read_drift_mv_us = $&drift_worst"
echo "rf_swing_v = $&rf_swing"
* A chain that does not pump leaves pad and tap together near 0 V, which proves nothing.
if unsettled + miscounted = 0
  if lowest_tap < 0.3
    echo "a forced tap reached only $&lowest_tap V, so no pad error is printed"
  else
    let pad_error_mv = pad_error
    echo "pad_error_mv = $&pad_error_mv"
  end
else
  echo "a read did not settle or held another count, so no pad error is printed"
end

* COUNT CHANGES
* A count is written only with the drive off and vout below 1.5 V.
let vout_change = 0
let index = 1
while index < segments
  let t_change = ends[index - 1] + dwait
  set t_change = "$&t_change"
  meas tran vout_at find v(vout) at=$t_change
  let vout_change = max(vout_change, vout_at)
  let index = index + 1
end
if segments > 1
  echo "vout_at_change_v = $&vout_change"
end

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

* STRESS
* Each stage's lv devices span the tap below it, its pump node and its own tap, so these
* three pairs per stage are taken over the whole run, count changes included.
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
