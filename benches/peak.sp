* lomtap peak: harvest path into 1 Mohm at three powers, each from its own precharge and restart
.options num_threads=1 method=trap reltol=1e-3
* 1 Tohm from every node to ground draws well under 1 nA in all, and with the nodeset below it
* lets the operating point converge on the precharge at every corner.
.options rshunt=1e12
.param pin_dbm=-16 rload=1e6 forced=0
* shifter output resistance at vout = 2 V, typical (lshift at DC with 1 uA drawn)
.param rshift_low=6k rshift_high=16k
.param emf={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
* The drive runs at 915 MHz times theta/tan(theta), theta = pi/points. The trapezoidal rule
* shows a reactance the frequency (2/h)*tan(w*h/2), so every reactance then responds as at 915 MHz.
.param points=8 drive={915e6*(3.14159265358979/points)/tan(3.14159265358979/points)}

* PRECHARGE
* As in the rf bench, set by the segment script before each reset.
.param pre0=0 pre1=0 pre2=0 pre3=0 pre4=0 pre5=0 pre6=0 pre7=0
+ pre8=0 pre9=0 pre10=0 pre11=0 pre12=0 pre13=0 pre14=0 pre15=0 pre16=0 pre17=0 pre18=0
.ic v(vout)={pre0} v(xcore.v1)={pre1} v(xcore.v2)={pre2} v(v3)={pre3} v(v4)={pre4} v(v5)={pre5}
+ v(v6)={pre6} v(v7)={pre7} v(xcore.x1)={pre8} v(xcore.x2)={pre9} v(xcore.x3)={pre10}
+ v(xcore.x4)={pre11} v(xcore.x5)={pre12} v(xcore.x6)={pre13} v(xcore.x7)={pre14}
+ v(xcore.ms3)={pre15} v(xcore.ms4)={pre16} v(xcore.ms5)={pre17} v(xcore.ms6)={pre18}

* The reference starts from a nodeset near its running state (pbias sits about 0.75 V under
* vout), because the operating point with the precharge fails from its zero-current state.
.nodeset v(nbias)=0.55 v(pbias)={pre0 - 0.75} v(vref)=0.33

.include spice/rect_core.spice
.include benches/harvest_path.spice

* SOURCE AND LOAD
vsource source 0 sin(0 {emf} {drive})
rsource source rf_in 50
rload vout 0 {rload}

.csparam rload_value={rload} drive_frequency={drive} points_per_cycle={points}

* SEGMENTS
* One self-selecting segment at each of -16, -14 and -12 dBm
.control
let segment_total = 3
let segment_power = vector(3)
let segment_power[0] = -16
let segment_power[1] = -14
let segment_power[2] = -12
let segment_offset = vector(3)*0
set chain = ( vout xcore.v1 xcore.v2 v3 v4 v5 v6 v7 xcore.x1 xcore.x2 xcore.x3 xcore.x4 xcore.x5 xcore.x6 xcore.x7 )
set taps = ( v3 v4 v5 v6 v7 )
set gates = ( xcore.ms3 xcore.ms4 xcore.ms5 xcore.ms6 )
set rf = rf
set extra = ( vselect#branch )
.endc
.include benches/segments.ctl
.control
shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
