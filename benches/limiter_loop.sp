* lomtap shunt limiter loop stability, clamp and leakage

* Two copies of the output node run side by side: copy v takes the voltage
* injection and copy i the current injection, so one .ac gives both halves of
* Tian's loop gain.
.subckt harness vout vss vac=0 iac=0
cstorage vout vss 5p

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

xv vout_v 0 harness vac=1 iac=0
xi vout_i 0 harness vac=0 iac=1
cexternal_v vout_v 0 1e-18
cexternal_i vout_i 0 1e-18

* HELD OUTPUT
* The output is held through 1 GH, a short at DC and far above the node's own
* impedance at every frequency of the sweep.
* The operating point is then that of a held output, which converges at every
* corner, while the loop sees the open node that an ideal shunt-current source
* gives. The hold voltage is chosen from a DC sweep so that the shunt carries
* the wanted current.
vhold force 0 dc 2.8
lhold_v force vout_v 1e9
lhold_i force vout_i 1e9

.control
set num_threads=1
save force @n.xv.xlimiter.xsh.nsg13_hv_nmos[ids] i(v.xv.vlimiter)

* SHUNT CURRENT AGAINST THE OUTPUT
dc vhold 2.5 3.5 2m
let shunt = @n.xv.xlimiter.xsh.nsg13_hv_nmos[ids]
meas dc leak_a find shunt at=2.75
meas dc v1 when shunt=1u
meas dc v8 when shunt=8u
meas dc v30 when shunt=30u
meas dc limiter_a find i(v.xv.vlimiter) at=2.75
let shunt_leak_na = leak_a*1e9
let limiter_current_na = limiter_a*1e9
echo "shunt_leak_na = $&shunt_leak_na"
echo "limiter_current_na = $&limiter_current_na"
echo "clamp_1ua_v = $&v1"
echo "clamp_v = $&v8"
echo "clamp_30ua_v = $&v30"
meas dc v2 when shunt=2.2u
meas dc v4 when shunt=4.7u
meas dc v10 when shunt=10u
meas dc v22 when shunt=22u
set holds = ( $&v1 $&v2 $&v4 $&v10 $&v22 $&v30 )
set currents = ( 1 2.2 4.7 10 22 30 )
set capacitors = ( 0 1 2.2 4.7 10 22 47 100 220 470 1e3 2.2e3 4.7e3 1e4 2.2e4 4.7e4 1e5 2.2e5 4.7e5 1e6 )

* LOOP GAIN BY TIAN'S METHOD
* The phase is unwrapped (cph), because a lag past 180 degrees read with ph()
* wraps into a lead and looks like a healthy margin. Both the first and the
* last 0 dB crossings are judged.
delete all
save vout_v xv.sense i(v.xi.vinject)
set worst_margin = 1000
set worst_current = 0
set worst_cap = 0
foreach point 1 2 3 4 5 6
  alter vhold dc = $holds[$point]
  foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
    let cap = $capacitors[$index]*1e-12 + 1e-18
    alter cexternal_v = $&cap
    alter cexternal_i = $&cap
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
    echo "point $currents[$point] uA $capacitors[$index] pF hold $holds[$point] V crossover_hz $&last_hz margin_deg $&margin"
    if margin < $worst_margin
      set worst_margin = "$&margin"
      set worst_current = $currents[$point]
      set worst_cap = $capacitors[$index]
    end
    destroy all
  end
end
echo "phase_margin_deg = $worst_margin"
echo "worst_current_ua = $worst_current"
echo "worst_cap_pf = $worst_cap"
shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
