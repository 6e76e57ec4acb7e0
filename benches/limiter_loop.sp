* lomtap shunt limiter loop stability, clamp and leakage
.options num_threads=1 method=gear reltol=1e-4
.param ishunt=5 cext=0 rforce=1e12 vforce=2.75

* Two copies of the output node run side by side: copy v takes the voltage
* injection and copy i the current injection, so one .ac gives both halves of
* Tian's loop gain.
.subckt harness vout vss vac=0 iac=0 ishunt=5 cext=0 rforce=1e12 vforce=2.75

* SHUNT CURRENT AND LOAD
ibias vss vout dc {ishunt*1e-6}
cstorage vout vss 10p
cexternal vout vss {cext*1e-12 + 1e-18}

* HELD OUTPUT FOR THE LEAKAGE POINT
vhold force vss dc {vforce}
rhold force vout {rforce}

* LOOP BREAK
* Bench-only probe between the shunt side (vout) and the divider input (sense).
vinject sense vout dc 0 ac {vac}
iinject vss vout dc 0 ac {iac}

* MONITOR AND LIMITER
xref vout vref nbias pbias ready vss mon_ref
xcmp vout vref pbias ready pgood vss mon_cmp
vlimiter vout limiter_supply dc 0
xlimiter limiter_supply sense vref nbias ready vss limiter
cpgood pgood vss 100f
.ends

xv vout_v 0 harness vac=1 iac=0 ishunt={ishunt} cext={cext} rforce={rforce} vforce={vforce}
xi vout_i 0 harness vac=0 iac=1 ishunt={ishunt} cext={cext} rforce={rforce} vforce={vforce}

* The operating point needs a start near the clamp, because a failed .op falls
* back to a transient one that leaves ready part-way up. The divider tap and the
* shunt gate are set too, since at slow_cold the diode stack carries only fA.
.nodeset v(vout_v)=2.85 v(xv.sense)=2.85 v(xv.limiter_supply)=2.85 v(xv.ready)=2.85 v(xv.vref)=0.33 v(xv.nbias)=0.5 v(xv.xlimiter.tl)=0.33 v(xv.xlimiter.g)=0.5 v(xv.xref.y)=2.85
.nodeset v(vout_i)=2.85 v(xi.sense)=2.85 v(xi.limiter_supply)=2.85 v(xi.ready)=2.85 v(xi.vref)=0.33 v(xi.nbias)=0.5 v(xi.xlimiter.tl)=0.33 v(xi.xlimiter.g)=0.5 v(xi.xref.y)=2.85

.control
set num_threads=1
set worst_margin = 1000
set worst_current = 0
set worst_cap = 0

* LOOP GAIN BY TIAN'S METHOD
* The phase is unwrapped (cph), because a lag past 180 degrees read with ph()
* wraps into a lead and looks like a healthy margin. Both the first and the
* last 0 dB crossings are judged.
foreach current 1 5 30
  foreach cap 0 10 47 220 1000 4700 22000 100000 470000 1000000
    alterparam ishunt = $current
    alterparam cext = $cap
    reset
    ac dec 10 1 1g
    let tv = -v(vout_v)/v(xv.sense)
    let ti = -1/i(v.xi.vinject) - 1
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac first_hz when loop_db=0 cross=1
    meas ac last_hz when loop_db=0 cross=last
    meas ac first_phase find loop_phase at=first_hz
    meas ac last_phase find loop_phase at=last_hz
    let margin = min(180 - abs(first_phase), 180 - abs(last_phase))
    echo "point $current uA $cap pF crossover_hz $&last_hz margin_deg $&margin"
    if margin < $worst_margin
      set worst_margin = "$&margin"
      set worst_current = $current
      set worst_cap = $cap
    end
    destroy all
  end
end
echo "phase_margin_deg = $worst_margin"
echo "worst_current_ua = $worst_current"
echo "worst_cap_pf = $worst_cap"

* CLAMP AT 8 UA
alterparam ishunt = 8
alterparam cext = 0
reset
op
let clamp = v(vout_v)
echo "clamp_v = $&clamp"

* LEAKAGE AT 2.75 V
alterparam ishunt = 0
alterparam rforce = 1
reset
op
let shunt_leak = @n.xv.xlimiter.xsh.nsg13_hv_nmos[ids]*1e9
let limiter_current = i(v.xv.vlimiter)*1e9
echo "shunt_leak_na = $&shunt_leak"
echo "limiter_current_na = $&limiter_current"
shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
