* lomtap rf: whole macro in field mode, self-selecting from a seven-stage precharge, then forced neighbours
.options num_threads=1 method=gear reltol=1e-4
.param pin_dbm=-16 rload=1e6
.param emf={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}

* PRECHARGE
* Estimated output, clipped below the limiter knee. The first pass replaces it.
.param vestimate={min(2.8, 1.0*pwr(10, (pin_dbm+20)/20))}
.param vstart={vestimate} step={vstart/7}
.ic v(vout)={vstart}
+ v(xdut.xcore.v1)={step} v(xdut.xcore.v2)={2*step} v(xdut.v3)={3*step} v(xdut.v4)={4*step}
+ v(xdut.v5)={5*step} v(xdut.v6)={6*step} v(xdut.v7)={7*step}
+ v(xdut.xcore.x1)={0.5*step} v(xdut.xcore.x2)={1.5*step} v(xdut.xcore.x3)={2.5*step} v(xdut.xcore.x4)={3.5*step}
+ v(xdut.xcore.x5)={4.5*step} v(xdut.xcore.x6)={5.5*step} v(xdut.xcore.x7)={6.5*step}

.include spice/lomtap.spice
.model lomtap_test_ctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/test_ctrl.vvp"])

* SOURCE AND LOADS
vsource source 0 sin(0 {emf} 915meg)
rsource source rf_in 50
xdut rf_in vout pgood 0 vddt test_rstn test_csn test_sck test_sdi test_drive test_pad lomtap
rload vout 0 {rload}
cpgood pgood 0 100f
rpad test_pad 0 1g
cpad test_pad 0 10p

* TESTER
* tester = 0 holds the rail and every tester pin at 0 V (field mode). With tester = 1 the
* rail rises to vdd and the register word is written MSB first, sck at 50 MHz.
.param tester=0 word=0
.param b7={floor(word/128)} b6={floor(word/64)-2*floor(word/128)} b5={floor(word/32)-2*floor(word/64)}
+ b4={floor(word/16)-2*floor(word/32)} b3={floor(word/8)-2*floor(word/16)} b2={floor(word/4)-2*floor(word/8)}
+ b1={floor(word/2)-2*floor(word/4)} b0={word-2*floor(word/2)} high={tester*vdd}
vrail rail 0 pwl(0 0 10n {high})
rrail rail vddt 50
vrstn rstn_source 0 pwl(0 0 30n 0 31n {high})
rrstn rstn_source test_rstn 50
vcsn csn_source 0 pwl(0 0 10n {high} 40n {high} 41n 0 220n 0 221n {high})
rcsn csn_source test_csn 50
vsck sck_source 0 pulse(0 {high} 59n 1n 1n 9n 20n 8)
rsck sck_source test_sck 50
vsdi sdi_source 0 pwl(0 0 45n 0 46n {b7*high} 65n {b7*high} 66n {b6*high} 85n {b6*high} 86n {b5*high}
+ 105n {b5*high} 106n {b4*high} 125n {b4*high} 126n {b3*high} 145n {b3*high} 146n {b2*high}
+ 165n {b2*high} 166n {b1*high} 185n {b1*high} 186n {b0*high} 205n {b0*high} 206n 0)
rsdi sdi_source test_sdi 50
vdrive drive_source 0 0
rdrive drive_source test_drive 50

* LOAD SENSE
* rload as a node voltage, so the control block can tell the loaded run from the unloaded one
vrload rload_value 0 {rload/1e6}
rrload rload_value 0 1meg

.control
set num_threads=1
set filetype=binary

* RF cycles: 30 points a cycle, first-pass windows of 300 cycles, settling windows of 1 us
let period = 1/915e6
let tstep = period/30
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
let w1v = window
set w1 = "$&w1v"
let w2v = 2*window
set w2 = "$&w2v"

let loaded = 0
let selected = 0
let vselected = 0
foreach segment self minus plus

  * SEGMENT SET-UP
  set run = 1
  strcmp is_self $segment "self"
  if $is_self = 0
    alterparam tester = 0
    alterparam word = 0
  else
    if loaded = 0
      set run = 0
    end
    strcmp is_minus $segment "minus"
    if $is_minus = 0
      let count = selected - 1
    else
      let count = selected + 1
    end
    if count < 3
      set run = 0
    end
    if count > 7
      set run = 0
    end
    if $run = 1
      let wordv = 128 + 8*count
      set wordt = "$&wordv"
      set countt = "$&count"
      alterparam tester = 1
      alterparam word = $wordt
      alterparam vstart = $vsel
    end
  end

  if $run = 1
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
    let vnext = min(vnext, 3.2)
    set vnext = "$&vnext"
    echo "$segment first pass: a $&a b $&b c $&c r $&r, restart at $vnext"

    * FINAL PASS
    alterparam vstart = $vnext
    reset
    tran $tstep $final_stop 0 $tstep
    if $is_self = 0
      let loaded = v(rload_value)[0] < 1000
      let isel3 = abs(@n.xdut.xcore.xsel3.xms.nsg13_hv_pmos[ids])
      let isel4 = abs(@n.xdut.xcore.xsel4.xms.nsg13_hv_pmos[ids])
      let isel5 = abs(@n.xdut.xcore.xsel5.xms.nsg13_hv_pmos[ids])
      let isel6 = abs(@n.xdut.xcore.xsel6.xms.nsg13_hv_pmos[ids])
      let isel7 = abs(@n.xdut.xcore.xsel7.xms.nsg13_hv_pmos[ids])
      meas tran i3 avg isel3 from=$w2 to=$final_stop
      meas tran i4 avg isel4 from=$w2 to=$final_stop
      meas tran i5 avg isel5 from=$w2 to=$final_stop
      meas tran i6 avg isel6 from=$w2 to=$final_stop
      meas tran i7 avg isel7 from=$w2 to=$final_stop
      let selected = 3
      let best = i3
      if i4 > best
        let selected = 4
        let best = i4
      end
      if i5 > best
        let selected = 5
        let best = i5
      end
      if i6 > best
        let selected = 6
        let best = i6
      end
      if i7 > best
        let selected = 7
        let best = i7
      end
      meas tran vs avg v(vout) from=$w2 to=$final_stop
      set vsel = "$&vs"
      echo "self-selecting: count $&selected, vout $&vs"
      write self.raw v(vout) v(pgood) v(xdut.v3) v(xdut.v4) v(xdut.v5) v(xdut.v6) v(xdut.v7) isel3 isel4 isel5 isel6 isel7
      write all_self.raw
    else
      write forced_$countt.raw v(vout)
      write all_forced_$countt.raw
    end
  end
end

shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
