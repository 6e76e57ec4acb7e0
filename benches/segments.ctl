* HARVEST SEGMENTS
* Shared by the rf, peak and field decks, which set before it: segment_total, segment_power and
* segment_offset (vectors, one entry a segment: the input power, and 0 for a self-selecting
* segment or -1 and +1 for a forced neighbour of the last selected count), chain (the nodes of
* vout, taps v1 to v7 and pump nodes x1 to x7, in that order), taps (v3 to v7), gates (the select
* gates ms3 to ms6), rf, extra (more vectors to save in every pass), rload_value, drive_frequency
* and points_per_cycle. The deck gives the parameters pin_dbm, forced and pre0 to pre18, the
* precharge of the chain nodes and then of the select gates, as .ic values.
*
* A segment is a first pass (2 us self-selecting, 1 us for a forced neighbour, which starts from the
* settled selected state, repeated while a select gate still moves), a restart from the extrapolated output with every other chain node and
* select gate taken from the end of the first pass, and three settling windows of at least 1 us. A final
* pass that has not settled is restarted from its own extrapolation, at most twice. Every pass logs
* its precharge and its first point to segments.txt, and each segment writes segment_INDEX.raw and
* a line segment INDEX POWER FORCED RAW.
.control
set num_threads=1
set filetype=binary

let period = 1/drive_frequency
let tstep = period/points_per_cycle
let window = ceil(1e-6/period - 1e-9)*period
let final = 3*window
set tstep = "$&tstep"
set final = "$&final"
let selected = 0
let self_levels = vector(19)
let levels = vector(19)
let target = 0
let vnext = 0
let settled = 0
let attempt = 0
let segment = 0
let simulated = 0
let segment_end = 0
let last_c = 0
let retried = 0
let waits = 0
let moving = 0
let held = 1
let again = 0
if segment_total > 0
  echo "run $&rload_value" > segments.txt
end

while segment < segment_total
  let power = segment_power[segment]
  let offset = segment_offset[segment]
  let count = 0
  let active = 1
  let first = 2*window
  if offset <> 0
    let count = selected + offset
    let first = window
    if count < 3
      let active = 0
    end
    if count > 7
      let active = 0
    end
    if rload_value > 1e9
      let active = 0
    end
  end

  if active > 0
    set index = "$&segment"
    set count = "$&count"
    set power = "$&power"
    alterparam pin_dbm = $power
    alterparam forced = $count

    * PRECHARGE
    * A self-selecting segment starts from a seven-stage ramp to the estimated output with every
    * bypass off and every select gate at the output, a forced one from the last selected state
    * with its gates where the forced count holds them. A gate held elsewhere (at its upper tap, or
    * against the force devices) failed the operating point of the present core at -20 dBm, and
    * the transient one that follows dropped the precharge.
    * Estimate from the typical peak runs: 0.64 V at -20 dBm, 2.0 V at -16 and 2.6 V at -12.
    let estimate = 2.0*10^((power + 16)/8.1)
    if power > -16
      let estimate = 2.0 + 0.15*(power + 16)
    end
    if estimate > 2.75
      let estimate = 2.75
    end
    let node = 0
    while node < 19
      let level = estimate*node/7
      if node = 0
        let level = estimate
      end
      if node > 7
        let level = estimate*(node - 7.5)/7
      end
      if node > 14
        let level = estimate
      end
      if offset <> 0
        let level = self_levels[node]
        if node > 14
          let level = self_levels[0]
          if node - 12 >= count
            let level = 0
          end
        end
      end
      set node = "$&node"
      let levels[$node] = level
      let node = node + 1
    end
    let target = levels[0]

    * UNLOADED
    * The limiter holds the output, and a restart upsets its loop by more than the precharge
    * error that it mends (tens of mV at -10 dBm), so the unloaded run goes on from its first
    * pass without a reset, three windows at a time, until its last three windows have settled
    * or nine have run.
    let pass = 0
    let settled = 0
    let retried = 0
    let waits = 0
    if rload_value > 1e9
      let node = 0
      while node < 19
        let level = levels[node]
        set node = "$&node"
        set level = "$&level"
        alterparam pre$node = $level
        let node = node + 1
      end
      reset
      save pgood source rf_in $rf $chain $gates $extra
      let run_length = 3*ceil(first/3/period - 1e-9)*period
      let stop_one = run_length + final
      let stop_two = run_length + 2*final
      let run_end = run_length + 3*final
      set stop_one = "$&stop_one"
      set stop_two = "$&stop_two"
      set run_end = "$&run_end"
      stop when time=$stop_one
      stop when time=$stop_two
      tran $tstep $run_end 0 $tstep
      let start_level = v(vout)[0]
      echo "pass whole $index $&target $&start_level" >> segments.txt
      if abs(start_level - target) > 0.01*target + 1e-3
        echo "segment $index started at $&start_level V against its precharge of $&target V: run void"
        quit 1
      end
      let pass = 1
      while pass < 4
        let now = time[length(time) - 1]
        let w0 = now - 3*window
        let w1 = now - 2*window
        let w2 = now - window
        set w0 = "$&w0"
        set w1 = "$&w1"
        set w2 = "$&w2"
        set now = "$&now"
        meas tran a avg v(vout) from=$w0 to=$w1
        meas tran b avg v(vout) from=$w1 to=$w2
        meas tran c avg v(vout) from=$w2 to=$now
        let settled = 0
        if abs(c - b) < 0.0005*c
          if abs(b - a) < 0.0005*c
            let settled = 1
          end
        end
        echo "segment $index window set $&pass: windows $&a $&b $&c V, settled $&settled"
        if settled > 0
          let pass = 4
        end
        if pass < 3
          resume
        end
        let pass = pass + 1
      end
      let simulated = simulated + time[length(time) - 1]
      let segment_end = time[length(time) - 1]
      delete all
      let pass = 4
    end

    * PASSES
    * pass 0 is the first pass, 1 to 3 are settling passes.
    while pass < 4
      let node = 0
      while node < 19
        let level = levels[node]
        set node = "$&node"
        set level = "$&level"
        alterparam pre$node = $level
        let node = node + 1
      end
      reset
      * Once a pass of the segment has lost its precharge, the retry and every later pass of the
      * segment run with 1 Tohm shunts, whose operating point converged where the rf deck's 10 Tohm
      * failed; they draw picoamps against the microamps of a loaded run. reset restores the
      * deck's value, so the next segment starts without them.
      if retried > 0
        option rshunt=1e12
      end
      save pgood source rf_in $rf $chain $gates $extra
      let run_length = final
      let segment_end = final
      if pass = 0
        let run_length = 3*ceil(first/3/period - 1e-9)*period
      end
      set run_length = "$&run_length"
      tran $tstep $run_length 0 $tstep
      let simulated = simulated + run_length
      let start_level = v(vout)[0]
      let held = 1
      if abs(start_level - target) > 0.01*target + 1e-3
        let held = 0
      end

      * A transient operating point drops every .ic. A pass that lost its precharge runs once
      * more, a settling pass from the last window without extrapolation and with its select
      * gates on their rails. A second lost precharge in a segment voids the run, and the
      * measurement reports it from the pass line.
      let again = 0
      if held = 0
        if retried = 0
          let again = 1
        end
      end
      if again = 0
        * A repeated first pass is logged as a settling pass, which it is from the second on.
        if pass + waits = 0
          echo "pass first $index $&target $&start_level" >> segments.txt
        else
          echo "pass final $index $&target $&start_level" >> segments.txt
        end
        if held = 0
          echo "segment $index pass $&pass started at $&start_level V against its precharge of $&target V: run void"
          quit 1
        end
      end
      if again > 0
        echo "segment $index pass $&pass started at $&start_level V against its precharge of $&target V: run again"
        let retried = 1
        let node = 0
        if pass = 0
          let node = 19
        end
        while node < 19
          let level = levels[node]*last_c/target
          * Held at a level between the rails a select gate can fail the operating point, so
          * the retry puts each gate on the rail it is nearer and keeps the count.
          if node > 14
            let level = 0
            if levels[node] > 0.5*target
              let level = last_c
            end
          end
          set node = "$&node"
          let levels[$node] = level
          let node = node + 1
        end
        if pass > 0
          let target = last_c
        end
        destroy all
      end

      if again = 0
      * SETTLING AND EXTRAPOLATION
      let third = run_length/3
      let w1 = third
      let w2 = 2*third
      set w1 = "$&w1"
      set w2 = "$&w2"
      meas tran a avg v(vout) from=0 to=$w1
      meas tran b avg v(vout) from=$w1 to=$w2
      meas tran c avg v(vout) from=$w2 to=$run_length
      let vnext = c
      let settled = 0
      if abs(c - b) < 0.0005*c
        if abs(b - a) < 0.0005*c
          let settled = 1
        end
      end
      if b <> a
        let r = (c - b)/(b - a)
        if r >= 0
          if r < 1
            let vnext = c + (c - b)*r/(1 - r)
            if abs(vnext - c) < 0.01*c
              let settled = 1
            end
          end
        end
      end
      * With r above 0.75 the tail is mostly a second, slower mode, and its extrapolation
      * overshoots (at -20 dBm it swung 2% either side of the output): the restart goes at most
      * three steps on.
      if abs(vnext - c) > 3*abs(c - b)
        if vnext > c
          let vnext = c + 3*abs(c - b)
        else
          let vnext = c - 3*abs(c - b)
        end
      end
      if vnext > 3.2
        let vnext = 3.2
      end
      * A falling pass with r near 1 can extrapolate below zero: the restart goes at most
      * halfway down.
      if vnext < 0.5*c
        let vnext = 0.5*c
      end

      * SELECT GATES
      * While a select gate still moves the output is still changing course (from the seven-stage
      * start it dips while the bypasses close), so the pass is repeated from its last window with
      * no extrapolation, at most twice a segment, and is not taken as settled.
      let moving = 0
      foreach gate_net $gates
        meas tran gate_b avg v($gate_net) from=$w1 to=$w2
        meas tran gate_c avg v($gate_net) from=$w2 to=$run_length
        if abs(gate_c - gate_b) > 0.05*c
          let moving = 1
        end
      end
      if moving > 0
        let settled = 0
        let vnext = c
      end
      echo "segment $index pass $&pass: windows $&a $&b $&c V, settled $&settled, gates moving $&moving, extrapolated $&vnext V"

      if pass > 0
        if settled > 0
          let pass = 4
        end
      end
      if pass < 4
        let pass = pass + 1
        if moving > 0
          if waits < 2
            let waits = waits + 1
            let pass = pass - 1
          end
        end
        if pass < 4

          * RESTART
          * Only vout and v7, which is strapped to it, go to the extrapolated output. The other
          * nodes settle within a microsecond on their small holds while vout lags on 5 pF, and
          * lifting them by the output ratio kicked vout the wrong way. The select gates are
          * carried over as well, because from the operating point they start away from their
          * running level and then creep for microseconds.
          let node = 0
          foreach net $chain $gates
            set node = "$&node"
            meas tran level avg v($net) from=$w2 to=$run_length
            let levels[$node] = level
            if node = 0
              let levels[$node] = level*vnext/c
            end
            if node = 7
              let levels[$node] = level*vnext/c
            end
            let node = node + 1
          end
          let target = vnext
          let last_c = c
          destroy all
        end
      end
      end
    end

    * SEGMENT RESULT
    write segment_{$index}.raw vout pgood source rf_in $rf $taps $gates $extra
    echo "segment $index $power $count segment_{$index}.raw" >> segments.txt

    * SELECTED COUNT
    * The rule of the measurement: the lowest k from 3 to 6 whose select gate sits below half
    * of vout, else 7. Forced neighbours start from this segment's last window.
    if offset = 0
      let w0 = segment_end - window
      set w0 = "$&w0"
      set segment_end = "$&segment_end"
      meas tran vlast avg v(vout) from=$w0 to=$segment_end
      let selected = 0
      let k = 3
      foreach gate_net $gates
        meas tran gate avg v($gate_net) from=$w0 to=$segment_end
        if selected = 0
          if gate < 0.5*vlast
            let selected = k
          end
        end
        let k = k + 1
      end
      if selected = 0
        let selected = 7
      end
      echo "segment $index: self-selected count $&selected, vout $&vlast V"
      let node = 0
      foreach net $chain $gates
        set node = "$&node"
        meas tran level avg v($net) from=$w0 to=$segment_end
        let self_levels[$node] = level
        let node = node + 1
      end
    end

    * The deck reads the last segment's last pass after this script.
    if segment < segment_total - 1
      destroy all
    end
  end
  let segment = segment + 1
end
if segment_total > 0
  let simulated_us = 1e6*simulated
  echo "simulated_us = $&simulated_us"
end
.endc
