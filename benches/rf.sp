* lomtap rf: whole macro in field mode, self-selecting from a seven-stage precharge, then forced neighbours
.options num_threads=1 method=gear reltol=1e-3
.param pin_dbm=-16 rload=1e6
.param source_dbm={pin_dbm}
.param emf={sqrt(8*50*1e-3*pwr(10, source_dbm/10))}

* PRECHARGE
* Every stage node ramps linearly up to the estimated output, clipped below the limiter knee.
.param vstart={min(2.75, 0.95*pwr(10, (source_dbm+20)/14))} step={vstart/7}
.ic v(vout)={vstart}
+ v(xdut.xcore.v1)={step} v(xdut.xcore.v2)={2*step} v(xdut.v3)={3*step} v(xdut.v4)={4*step}
+ v(xdut.v5)={5*step} v(xdut.v6)={6*step} v(xdut.v7)={7*step}
+ v(xdut.xcore.x1)={0.5*step} v(xdut.xcore.x2)={1.5*step} v(xdut.xcore.x3)={2.5*step} v(xdut.xcore.x4)={3.5*step}
+ v(xdut.xcore.x5)={4.5*step} v(xdut.xcore.x6)={5.5*step} v(xdut.xcore.x7)={6.5*step}

.include spice/lomtap.spice
.model lomtap_test_ctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/test_ctrl.vvp"] delay=100p)

* SOURCE AND LOADS
vsource source 0 sin(0 {emf} 915meg)
rsource source rf_in 50
xdut rf_in vout pgood 0 vddt test_rstn test_csn test_sck test_sdi test_drive test_pad lomtap
rload vout 0 {rload}
cpgood pgood 0 100f
rpad test_pad 0 1g
cpad test_pad 0 10p

* TESTER
* The rail and the four serial pins sit at 0 V through 50 ohm in field mode. The control block rewrites
* these sources at each forced segment, because d_cosim does not survive a reset.
vrail rail 0 pwl(0 0 1 0)
rrail rail vddt 50
vrstn rstn_source 0 pwl(0 0 1 0)
rrstn rstn_source test_rstn 50
vcsn csn_source 0 pwl(0 0 1 0)
rcsn csn_source test_csn 50
vsck sck_source 0 pulse(0 0 1 1n 1n 1n 2n 1)
rsck sck_source test_sck 50
vsdi sdi_source 0 pwl(0 0 1 0)
rsdi sdi_source test_sdi 50
* The tester's drive output stays high-impedance: with inject_en clear, a drive held at 0 V
* would let the injection NMOS conduct on the negative half-cycles of rf.
rdrive test_drive 0 1g

.csparam rload_value={rload} tester_vdd={vdd}

.control
set num_threads=1
set filetype=binary
* XSPICE sets trtol to 1 for the whole circuit unless told otherwise
set xtrtol=7

* SEGMENTS
* 20 points an RF cycle. The self-selecting segment runs 1 us from the precharge and then
* three settling windows of 1 us. Each forced segment writes the register in its first
* 300 ns and settles over the same three windows.
let period = 1/915e6
let tstep = period/20
let window = ceil(1e-6/period - 1e-9)*period
let self_end = window + 3*window
let forced_length = 300n + 3*window
let stop_all = self_end + 2*forced_length
set tstep = "$&tstep"
set stop_all = "$&stop_all"
set self_end = "$&self_end"
let select_from = self_end - window
set select_from = "$&select_from"
echo "self 0 0 $&self_end" > segments.txt

save all @n.xdut.xcore.xsel3.xm1.nsg13_hv_pmos[ids] @n.xdut.xcore.xsel4.xm1.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xsel5.xm1.nsg13_hv_pmos[ids] @n.xdut.xcore.xsel6.xm1.nsg13_hv_pmos[ids] @n.xdut.xcore.xsel7.xm1.nsg13_hv_pmos[ids]
stop when time=$self_end
tran $tstep $stop_all 0 $tstep

* SELECTED COUNT
* Ms3 to Ms6 bypass the stage above their tap and Ms7 joins v7 to vout. The count is the
* lowest k whose switch carries at least half of the output switch current.
let isel3 = abs(@n.xdut.xcore.xsel3.xm1.nsg13_hv_pmos[ids])
let isel4 = abs(@n.xdut.xcore.xsel4.xm1.nsg13_hv_pmos[ids])
let isel5 = abs(@n.xdut.xcore.xsel5.xm1.nsg13_hv_pmos[ids])
let isel6 = abs(@n.xdut.xcore.xsel6.xm1.nsg13_hv_pmos[ids])
let isel7 = abs(@n.xdut.xcore.xsel7.xm1.nsg13_hv_pmos[ids])
meas tran i3 avg isel3 from=$select_from to=$self_end
meas tran i4 avg isel4 from=$select_from to=$self_end
meas tran i5 avg isel5 from=$select_from to=$self_end
meas tran i6 avg isel6 from=$select_from to=$self_end
meas tran i7 avg isel7 from=$select_from to=$self_end
echo "select switch currents: $&i3 $&i4 $&i5 $&i6 $&i7 A"
let selected = 7
if i6 >= 0.5*i7
  let selected = 6
end
if i5 >= 0.5*i7
  let selected = 5
end
if i4 >= 0.5*i7
  let selected = 4
end
if i3 >= 0.5*i7
  let selected = 3
end
meas tran vselected avg v(vout) from=$select_from to=$self_end
echo "self-selecting: count $&selected, vout $&vselected"

* FORCED NEIGHBOURS
* The unloaded run has none. Each neighbour is written as test_en with count k and inject_en
* and discharge clear, so vout is left to the forced chain.
let start = self_end
let segment = 0
if rload_value < 1e9
  foreach side -1 1
    let count = selected + $side
    if count >= 3
      if count <= 7
        let t0 = start
        let t_rail = t0 + 10n
        let t_reset = t0 + 40n
        let t_frame = t0 + 60n
        let t_end = t0 + forced_length
        set t0 = "$&t0"
        set t_rail = "$&t_rail"
        set t_reset = "$&t_reset"
        set t_end = "$&t_end"
        set high = "$&tester_vdd"

        * word 128 + 8 count: bits 5 to 3 carry the count
        let b5 = floor(count/4)
        let b4 = floor(count/2) - 2*floor(count/4)
        let b3 = count - 2*floor(count/2)
        alter @vrail[pwl] = [ 0 0 $t0 0 $t_rail $high 1 $high ]
        let t_reset_up = t_reset + 1n
        alter @vrstn[pwl] = [ 0 0 $t_reset 0 $&t_reset_up $high 1 $high ]

        * csn frames eight sck edges at t_frame + 20 ns + 20 ns n, sdi changes 10 ns before each
        let csn_down = t_frame + 1n
        let csn_up = t_frame + 180n
        let csn_high = csn_up + 1n
        alter @vcsn[pwl] = [ 0 0 $t0 0 $t_rail $high $&t_frame $high $&csn_down 0 $&csn_up 0 $&csn_high $high 1 $high ]
        let sck_first = t_frame + 19n
        alter @vsck[pulse] = [ 0 $high $&sck_first 1n 1n 9n 20n 8 ]
        let hb7 = tester_vdd
        let hb5 = b5*tester_vdd
        let hb4 = b4*tester_vdd
        let hb3 = b3*tester_vdd
        let e0 = t_frame + 10n
        let e1 = e0 + 20n
        let e2 = e0 + 40n
        let e3 = e0 + 60n
        let e4 = e0 + 80n
        let e5 = e0 + 100n
        let f0 = e0 + 1n
        let f1 = e1 + 1n
        let f2 = e2 + 1n
        let f3 = e3 + 1n
        let f4 = e4 + 1n
        let f5 = e5 + 1n
        alter @vsdi[pwl] = [ 0 0 $&e0 0 $&f0 $&hb7 $&e1 $&hb7 $&f1 0 $&e2 0 $&f2 $&hb5 $&e3 $&hb5 $&f3 $&hb4 $&e4 $&hb4 $&f4 $&hb3 $&e5 $&hb3 $&f5 0 1 0 ]
        echo "forced $&count $&t0 $&t_end" >> segments.txt
        echo "forcing count $&count from $t0 s"
        stop when time=$t_end
        resume
        let start = t_end
        let segment = segment + 1
      end
    end
  end
end

let isel3 = abs(@n.xdut.xcore.xsel3.xm1.nsg13_hv_pmos[ids])
let isel4 = abs(@n.xdut.xcore.xsel4.xm1.nsg13_hv_pmos[ids])
let isel5 = abs(@n.xdut.xcore.xsel5.xm1.nsg13_hv_pmos[ids])
let isel6 = abs(@n.xdut.xcore.xsel6.xm1.nsg13_hv_pmos[ids])
let isel7 = abs(@n.xdut.xcore.xsel7.xm1.nsg13_hv_pmos[ids])
write run.raw v(vout) v(pgood) v(xdut.v3) v(xdut.v4) v(xdut.v5) v(xdut.v6) v(xdut.v7) isel3 isel4 isel5 isel6 isel7
write all.raw
shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
