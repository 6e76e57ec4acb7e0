* lomtap rf: harvest path in field mode, self-selecting from a seven-stage precharge, then forced neighbours
.options num_threads=1 method=trap reltol=1e-3
.param pin_dbm=-16 rload=1e6 forced=0 rshift=20k
.param source_dbm={pin_dbm}
.param emf={sqrt(8*50*1e-3*pwr(10, source_dbm/10))}

* PRECHARGE
* Every chain node ramps linearly up to the estimated output, clipped below the limiter knee.
* pre0 is vout, pre1 to pre7 the taps v1 to v7, pre8 to pre14 the pump nodes x1 to x7. They are
* parameters, so each restart sets them by alterparam before its reset.
.param vestimate={min(2.75, 0.95*pwr(10, (source_dbm+20)/14))} step={vestimate/7}
.param pre0={vestimate} pre1={step} pre2={2*step} pre3={3*step} pre4={4*step} pre5={5*step}
+ pre6={6*step} pre7={7*step} pre8={0.5*step} pre9={1.5*step} pre10={2.5*step} pre11={3.5*step}
+ pre12={4.5*step} pre13={5.5*step} pre14={6.5*step}
.ic v(vout)={pre0} v(xcore.v1)={pre1} v(xcore.v2)={pre2} v(v3)={pre3} v(v4)={pre4} v(v5)={pre5}
+ v(v6)={pre6} v(v7)={pre7} v(xcore.x1)={pre8} v(xcore.x2)={pre9} v(xcore.x3)={pre10}
+ v(xcore.x4)={pre11} v(xcore.x5)={pre12} v(xcore.x6)={pre13} v(xcore.x7)={pre14}

.include spice/rect_core.spice
.include benches/harvest_path.spice

* SOURCE AND LOAD
vsource source 0 sin(0 {emf} 915meg)
rsource source rf_in 50
rload vout 0 {rload}

.csparam rload_value={rload} vestimate_value={vestimate}

.control
set num_threads=1
set filetype=binary

* TIMING
* 14 points an RF cycle with trapezoidal integration (see the integration study). A segment is
* a first pass, a restart from the extrapolated output, and three settling windows of at least
* 1 us. The self-selecting first pass lasts 2 us, so the select finds its count from the ramp;
* a forced neighbour starts from the settled selected state, so 1 us serves it.
let period = 1/915e6
let tstep = period/14
let window = ceil(1e-6/period - 1e-9)*period
let final = 3*window
set tstep = "$&tstep"
set final = "$&final"
let selected = 0
let self_levels = vector(15)
echo "run $&rload_value" > segments.txt

foreach side 0 -1 1
  let offset = $side
  let count = 0
  let active = 1
  let first = 2*window
  let target = vestimate_value
  if offset <> 0
    let count = selected + offset
    let first = window
    let target = self_levels[0]
    if count < 3
      let active = 0
    end
    if count > 7
      let active = 0
    end
    * the unloaded run has no forced segments
    if rload_value > 1e9
      let active = 0
    end
  end

  if active > 0
    set count = "$&count"
    alterparam forced = $count
    if offset <> 0
      let index = 0
      while index < 15
        set index = "$&index"
        let level = self_levels[index]
        set level = "$&level"
        alterparam pre$index = $level
        let index = index + 1
      end
    end

    * FIRST PASS
    reset
    let first_third = ceil(first/3/period - 1e-9)*period
    let first_stop = 3*first_third
    set first_stop = "$&first_stop"
    save v(vout) v(xcore.v1) v(xcore.v2) v(v3) v(v4) v(v5) v(v6) v(v7) v(xcore.x1) v(xcore.x2)
    + v(xcore.x3) v(xcore.x4) v(xcore.x5) v(xcore.x6) v(xcore.x7)
    tran $tstep $first_stop 0 $tstep
    meas tran start_level find v(vout) at=0
    echo "pass first $count $&target $&start_level" >> segments.txt
    let w1 = first_third
    let w2 = 2*first_third
    set w1 = "$&w1"
    set w2 = "$&w2"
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
    if vnext > 3.2
      let vnext = 3.2
    end
    echo "count $count first pass: $&a $&b $&c V, restart at $&vnext V"

    * RESTART
    * Every chain node takes its mean over the last window of the first pass, scaled by the
    * extrapolated output over that window's output.
    let index = 0
    foreach node vout xcore.v1 xcore.v2 v3 v4 v5 v6 v7 xcore.x1 xcore.x2 xcore.x3 xcore.x4 xcore.x5 xcore.x6 xcore.x7
      set index = "$&index"
      meas tran level avg v($node) from=$w2 to=$first_stop
      let level = level*vnext/c
      set level = "$&level"
      alterparam pre$index = $level
      let index = index + 1
    end
    let target = vnext
    destroy all

    * SETTLING WINDOWS
    reset
    save v(vout) v(pgood) v(v3) v(v4) v(v5) v(v6) v(v7)
    + v(xcore.ms3) v(xcore.ms4) v(xcore.ms5) v(xcore.ms6) v(xcore.ms7)
    + v(xcore.v1) v(xcore.v2) v(xcore.x1) v(xcore.x2) v(xcore.x3) v(xcore.x4) v(xcore.x5)
    + v(xcore.x6) v(xcore.x7)
    tran $tstep $final 0 $tstep
    meas tran start_level find v(vout) at=0
    echo "pass final $count $&target $&start_level" >> segments.txt
    write segment_{$count}.raw v(vout) v(pgood) v(v3) v(v4) v(v5) v(v6) v(v7)
    + v(xcore.ms3) v(xcore.ms4) v(xcore.ms5) v(xcore.ms6) v(xcore.ms7)
    echo "segment $count segment_{$count}.raw" >> segments.txt

    * SELECTED COUNT
    * The same rule as the measurement: the lowest k from 3 to 6 whose select gate sits below
    * half of vout, else 7. The forced segments start from this segment's last window.
    if offset = 0
      let w0 = final - window
      set w0 = "$&w0"
      meas tran vlast avg v(vout) from=$w0 to=$final
      let selected = 7
      foreach k 6 5 4 3
        meas tran gate avg v(xcore.ms{$k}) from=$w0 to=$final
        if gate < 0.5*vlast
          let selected = $k
        end
      end
      echo "self-selecting: count $&selected, vout $&vlast V"
      let index = 0
      foreach node vout xcore.v1 xcore.v2 v3 v4 v5 v6 v7 xcore.x1 xcore.x2 xcore.x3 xcore.x4 xcore.x5 xcore.x6 xcore.x7
        set index = "$&index"
        meas tran level avg v($node) from=$w0 to=$final
        let self_levels[$index] = level
        let index = index + 1
      end
    end
    destroy all
  end
end

shell tclsh $ROOT/meas/cpu_mark.tcl cpu.txt
.endc
.end
