* lomtap powerup: whole macro charges vout at -16 dBm from 0.8 V through the power-good threshold
.options num_threads=1 method=trap reltol=1e-3
* 1 Tohm from every node to ground, as in the rf deck, for the operating point with the precharge
.options rshunt=1e12
.param pin_dbm=-16 rload=1e6
.param emf={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
* The drive runs at 915 MHz times theta/tan(theta), theta = pi/points. The trapezoidal rule
* shows a reactance the frequency (2/h)*tan(w*h/2), so every reactance then responds as at 915 MHz.
.param points=8 drive={915e6*(3.14159265358979/points)/tan(3.14159265358979/points)}

* PRECHARGE
* vout and the chain start at 0.8 V, and the operating point settles the monitor there, so the
* run starts from a harvester that has sat just below the threshold. It does not show a power-up
* from 0 V, where the reference starts itself and pgood waits for ready.
.param vstart=0.8 step={vstart/7}
.ic v(vout)={vstart}
+ v(xdut.xanalog.xcore.v1)={step} v(xdut.xanalog.xcore.v2)={2*step} v(xdut.xanalog.v3)={3*step} v(xdut.xanalog.v4)={4*step}
+ v(xdut.xanalog.v5)={5*step} v(xdut.xanalog.v6)={6*step} v(xdut.xanalog.v7)={7*step}
+ v(xdut.xanalog.xcore.x1)={0.5*step} v(xdut.xanalog.xcore.x2)={1.5*step} v(xdut.xanalog.xcore.x3)={2.5*step} v(xdut.xanalog.xcore.x4)={3.5*step}
+ v(xdut.xanalog.xcore.x5)={4.5*step} v(xdut.xanalog.xcore.x6)={5.5*step} v(xdut.xanalog.xcore.x7)={6.5*step}

* The reference starts from a nodeset near its running state, because the operating point with
* the precharge fails from its zero-current state. The nodeset on tester_present aims at its field
* state, but the operating point still latches it high, the shifters raise the force lines and
* count 3 is forced, so this start is void for the power-good row.
.nodeset v(xdut.xanalog.nbias)=0.55 v(xdut.xanalog.pbias)={vstart - 0.75} v(xdut.xanalog.vref)=0.33
+ v(xdut.xanalog.present)=0

.include spice/lomtap.spice
.model lomtap_test_ctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/test_ctrl.vvp"])

* SOURCE AND LOADS
* Field mode: the tester rail and pins sit at 0 V through the tester's 50 ohm.
vsource source 0 sin(0 {emf} {drive})
rsource source rf_in 50
xdut rf_in vout pgood 0 vddt test_rstn test_csn test_sck test_sdi test_drive test_pad lomtap
rload vout 0 {rload}
cpgood pgood 0 100f
rpad test_pad 0 1g
cpad test_pad 0 10p
rrail vddt 0 50
rrstn test_rstn 0 50
rcsn test_csn 0 50
rsck test_sck 0 50
rsdi test_sdi 0 50
rdrive test_drive 0 50

.csparam drive_frequency={drive} points_per_cycle={points}

.control
set num_threads=1
set xtrtol=7
let period = 1/drive_frequency
let tstep = period/points_per_cycle
set tstep = "$&tstep"
save v(vout) v(pgood)
* The chain dips for about 2.5 us after the precharge while the select settles, so the run is 8 us.
tran $tstep 8u 0 $tstep

* first rise of pgood, taken where it crosses half of vout
let pgood_over_half = v(pgood) - v(vout)/2
meas tran t_rise when pgood_over_half=0 rise=1
meas tran vout_at_rise find v(vout) at=t_rise
meas tran vout_start find v(vout) at=0
meas tran vout_end find v(vout) at=8u
echo "vout_start_v = $&vout_start"
echo "vout_end_v = $&vout_end"

* A failed operating point drops every .ic, so a run that does not start on its
* precharge prints no figure.
if abs(vout_start - 0.8) > 0.008
  echo "vout started at $&vout_start V instead of the 0.8 V precharge, so the run is void"
else
  echo "pgood_rise_v = $&vout_at_rise"
end
shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
