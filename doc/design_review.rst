Design review
=============

The plan was broken before design work by reviewers who saw only the specification and the plan. A second reading of the plan and the specification followed, again with no simulation. Every finding is kept below with its failing case, its severity, the fix and the test or run that covers it. Where the covering part is not built yet, the row says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - A fade from -10 to -20 dBm and back with the stages above the selected tap parked: no upper tap can ever stand higher, so the first count is kept.
     - serious
     - Every stage stays driven in the field and the select switches only bypass. Parking is a test-mode override. The self-selecting segment starts from a seven-stage precharge.
     - ``rf`` at -20 dBm from the seven-stage precharge. ``make powerstep`` from both ends (recorded, not in CI).
   * - O2
     - A slow exponential (tau about 100 us) seen for 10 us passed the 0.05% step escape.
     - serious
     - The escape applies only with r outside 0 to 1. Storage is 10 pF. Each peak power has its own precharge and restart.
     - tcltest ``settle-2``.
   * - O3
     - A .dc sweep of the model sees the inductor as a short and the match capacitor as open.
     - serious
     - The model works on the envelope with the match as a phasor two-port.
     - The model bench (not built yet, pending).
   * - O4
     - The chain sized for 0.8 V at -20 dBm cannot give the 11.2% that the 8 dB span needs there.
     - serious
     - The chain is sized toward 1.06 V at -20 dBm at slow_cold with the monitor load.
     - ``rf`` at -20 dBm at every corner. The model span (pending).
   * - O5
     - The pad, the injection switch and fourteen pump nodes put about 1 pF at ``rf``, so the match keeps 0.6 of the power.
     - moderate
     - The rf capacitance is budgeted at about 0.54 pF and held within 0.05 pF over the count.
     - ``peak`` on the extracted core (the drawn core is pending).
   * - L1
     - Independent tap switches near a count boundary share the load and keep seven stages on the way down.
     - serious
     - The bypass select of the adjustable-stage paper, with one stable selection per power.
     - ``make powerstep`` (recorded). ``rf`` prints the selected count.
   * - L2
     - A reference with two stacked VGS per branch is unregulated at 0.9 to 1.0 V at slow_cold, so ``pgood`` can glitch.
     - serious
     - One VGS and one saturation drop per branch, and a ready signal that holds ``pgood`` low and the shunt off.
     - ``monitor`` (first rise of a 0 to 1.3 to 0 V ramp) at every corner.
   * - L3
     - An hv NMOS gated from ``vddt`` at 1.08 V clips the 1.2 V test drive near 0.25 V.
     - serious
     - A transmission gate or boosted NMOS under 2 kohm at slow_cold.
     - ``testmode`` prints the swing at ``rf``.
   * - L4
     - Forcing 7 and then 3 with ``vout`` at 3.0 V puts about 2.7 V across stage 3.
     - serious
     - A discharge switch on ``vout`` and a tester sequence that discharges before the count changes.
     - ``testmode`` with a 7 to 3 change and stress over the run.
   * - L5
     - With 1 nF of storage a run needs over 100 us of the whole macro to settle.
     - serious
     - 10 pF on chip and a two-pass precharge and restart.
     - Every RF bench prints its CPU time.
   * - B1
     - A macro run for every count, power and load costs over an hour a corner.
     - serious
     - Core-only runs with the load stepped inside, and one macro run for the agreement figure.
     - The model bench (pending).
   * - B2
     - The span budget used a 3.0 V ceiling and left out the monitor and limiter current.
     - serious
     - The knee and the quiescent current are in the budget and the model.
     - ``peak`` with the limiter, monitor and storage. The model bench (pending).
   * - B3
     - Once the bypass acts, the taps above the selected one sit at its voltage, so a stuck select reads 0% tap error.
     - serious
     - The rf run forces counts k - 1 and k + 1 and takes the highest of the taps and the forced outputs.
     - ``rf`` forced segments. tcltest ``tap-1`` and ``tap-2``.
   * - B4
     - A power-up from 0 V and the 0.05% escape read figures too early.
     - serious
     - The power-up starts near 0.8 V, windows are at least 1 us, and the escape needs r outside 0 to 1.
     - tcltest ``settle-3``. ``powerup``, from 0.8 V, is void: its operating point latches ``tester_present`` high and forces count 3. From 0 V pgood waits for ``ready`` and rises well above 1.1 V, which no bench covers (pending).
   * - B5
     - The wcs cap corner detunes the fixed inductor from 0.81 to 0.73 of the power.
     - moderate
     - The match is centred at the typical cap corner and the chain budget is 16.5% at slow_cold.
     - ``peak`` at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Forcing a neighbour count sets ``test_en``, and with ``inject_en`` clear the plan's discharge switch pulls ``vout`` down, so a forced output always reads low and tap error reads 0%.
     - serious
     - Discharge is an explicit register command (tap code 1). The neighbours are forced with ``inject_en`` clear and discharge off.
     - ``controller`` (discharge decode). ``rf`` forced segments.
   * - R2
     - A model fitted to cores with parked stages misses the loading of idle driven stages in the field and overstates PCE at the span ends.
     - serious
     - The model is fitted to core runs in the field state, all stages driven and self-selecting, and prints no span figure unless it agrees with transistors within 5% at both span ends.
     - The model bench (pending).
   * - R3
     - The plan's tester sequence writes the new count before ``vout`` is discharged, so stage 3 sees about 2.7 V.
     - serious
     - Drive off with the old count kept, discharge below 1.5 V, write the new count, drive on.
     - ``testmode`` 7 to 3 change with stress over the run.
   * - R4
     - Limiter margin is checked only with no external capacitor and with 1 uF, but the two loop poles coincide near 1 nF.
     - serious
     - ``limiter_loop`` sweeps the external capacitance from 0 to 1 uF at three points a decade at each shunt current and reports the lowest margin.
     - ``limiter_loop``.
   * - R5
     - A 50 ohm termination on ``rf_in`` in test mode stops the chain pumping, and a dead chain reads a pad error near 0.
     - serious
     - ``rf_in`` is open in test mode, and no pad error is printed unless every forced tap reaches 0.3 V.
     - ``testmode``.

Review of the first cut
-----------------------

A clean clone of the first cut was run as CI runs it (44 minutes on 8 cores, 6 of 20 rows met), and its waveforms and logs were read. Each finding is kept here with the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At slow_cold the rf runs at -20 and -16 dBm and the peak run fell back to a transient operating point, which drops every ``.ic``, so ``vout`` started at 3 mV.
     - serious
     - Every pass of an RF deck logs its precharge and its first point, and the measurement voids a run that starts more than 1% off. The power-up and study decks check the same.
     - tcltest ``precharge-1`` to ``precharge-3``. Every ``rf``, ``peak`` and ``field`` run.
   * - V2
     - With ``save all`` a loaded rf run held about 10 GB, and four of 18 rf runs were killed by the kernel.
     - serious
     - Decks save only what their measurement reads. The field power-up runs save the MOS terminal nodes that the stress script reads, and stress is taken inside the run.
     - Every run prints ``memory_mb``, its peak resident memory.
   * - V3
     - The 41 runs that finished summed 244 CPU-min, so CI would not finish on 2 cores.
     - serious
     - Trapezoidal integration at 8 points an RF cycle with the prewarped drive (integration study), the bench split into ``field``, ``rf`` and ``peak``, 5 pF of storage, a leaner select, and segments of a first pass and a restart.
     - Every run prints ``cpu_s`` and ``simulated_us``. The README's CPU table.
   * - V4
     - Self-selecting segments of 4 us and forced segments of 3.3 us ended with 1.2 to 19% of drift, so 11 of 12 tap-error runs printed nothing.
     - serious
     - Each segment restarts from its extrapolated output, and a settling pass that has not settled restarts once more.
     - ``rf`` and ``peak`` at every corner.
   * - V5
     - The select comparators drew up to about 400 nA in all, with their bias taken from tap ``v2``, and ``vout`` read 0.80 V at -20 dBm into 1 Mohm (6.4% PCE).
     - serious
     - Each comparator reads two tap diodes, whose sinks mirror the monitor reference (``nbias``) at about 0.5 nA, and its pull-up and pull-down both grow from 2 nA with the tap difference, so a cell whose switch is off draws little. The five select cells return through their own net ``vsel``, which the macro ties to ``vss``.
     - ``rf`` prints ``select_na``, the current of the ammeter on ``vsel`` in the harvest path, at every power and corner.
   * - V6
     - Md3 to Md6 acted only on a forced count.
     - serious
     - Three field rules were tried (the plain rule, an offset engaged with Md, a step up judged from stage k+2), and each left a lower count stable, because Md_k lifts pump node x_k, the compensation gate of stage k+1. Md acts only on a forced count, a departure listed in ``signoff/pending`` with the three attempts.
     - Scratch runs of the core at -20 dBm, typical, recorded in the design failures. ``rf`` self-selecting segments read the count from the Ms gate nets.
   * - V7
     - The rectifier input was 3.9 kohm at -16 dBm against the 6 kohm that the match was drawn for.
     - serious
     - The match is re-centred for the core's extracted wiring and the open injection switch (capacitor cut from 116 to 25 fF). The chain is not yet re-sized toward 2 kohm, and the input stands near 3 to 5 kohm (``signoff/pending``).
     - ``peak`` prints ``rf_rin_kohm`` and ``rf_c_pf`` at every corner.
   * - V8
     - The injected swing at ``rf`` was 0.59 V peak to peak at typical, the forced taps reached 0.24 to 0.74 V and the pad did not follow the tap.
     - serious
     - A bootstrapped hv NMOS injection switch behind an 8 pF DC block gives 1.09 to 1.13 V peak to peak at every corner, and the multiplexer reads each tap through a low-pass with a 40 um PMOS, a 4 um NMOS and a boosted NMOS (V18).
     - ``testmode`` prints the swing, each tap and each pad reading at every corner.
   * - V9
     - The injection NMOS read 99.3% of its rating at -10 dBm, unloaded, typical, with its gate at the ``vout`` level.
     - serious
     - The bootstrapped switch keeps its gate within the rating while ``rf`` swings below ground. The start-up clamp holds the fast_hot output below 3.3 V during power-up.
     - ``field`` at -10 dBm fast_hot, loaded and unloaded, from 0 V, and ``testmode``.
   * - V10
     - limiter_loop's operating point needed the transient fallback and its margin vector was missing at slow_cold and fast_hot, and startup stopped with "timestep too small" at both.
     - serious
     - A 4I limiter tail with a 1 : 500 shunt mirror, a reference start-up that holds its idle node low at fast_hot, a held-output loop bench, and ``trtol`` 1 in the slow-ramp benches.
     - ``limiter_loop`` and ``startup`` at every corner.
   * - V11
     - One of ten mismatch samples read 211 mV of hysteresis and one 70.8 mV.
     - moderate
     - The hysteresis device switches a divider tap, so the comparator offset and the ready timing are common to both thresholds. ``ready`` waits for a detector of a settled ``vref``. The ten samples read 80.2 to 106.4 mV (schematic, commit 99a90a4).
     - ``monitor`` prints the hysteresis of every sample, and the project's row ``pgood_hysteresis_mismatch`` holds it to 70 to 130 mV.
   * - V12
     - No schematic carried estimated wire loads.
     - moderate
     - Every leaf carries wire loads as capacitors to ``vss``, the pump nodes and ``rf`` first. The core's estimates are raised to the extracted wiring of the drawn core. The LVS schematic of the drawn core leaves them out.
     - Every bench that runs the leaves.
   * - V13
     - The peak deck had no injection switch, multiplexer or discharge switch, so neither their ``rf`` capacitance nor their leakage was counted.
     - serious
     - The harvest path of ``rf`` and ``peak`` holds those switches with their tester pins in the field state, and ``field`` holds every block of the macro except the unpowered controller.
     - ``rf``, ``peak`` and ``field``.
   * - V14
     - ``make`` started eight whole-macro runs on a fresh clone and held 21 of 24 GB.
     - serious
     - The main job runs ``field`` once, at -16 dBm into 1 Mohm at typical, with one parameter a ``--at`` and ``--samples 0``.
     - ``make`` on a clean clone.
   * - V15
     - Gear at 20 points an RF cycle read the output about 5% low.
     - serious
     - RF decks set their own method: trapezoidal at 14 points an RF cycle, chosen by the integration study against trapezoidal at 40 points and gear at 80 on the first-cut core. The global gear option is gone. On the present core 14 points read 2.3% high at -16 dBm and 14% high at -20 dBm at forced counts, because the rule warps the drive to 930.7 MHz. The RF decks drove at 899.59 MHz, which the rule shows as 915 MHz, and read within 0.01% of the same correction at 40 points. The match was centred again on the prewarped drive (50 fF). The decks now run 8 points with the drive prewarped to 867.47 MHz, which read PCE at -20 dBm within 0.86% of the prewarped 40-point reference at every corner.
     - The integration study (``make study``), run on both cores, and its points of the prewarped drive at every corner.
   * - V16
     - Nothing judged the field power-up or the shifters' field levels.
     - serious
     - ``field`` holds the whole macro in field mode at -12 dBm at every corner and at -10 dBm fast_hot from 0 V, loaded and unloaded, with stress over the whole run. A start-up clamp keeps ``vout`` under 3.3 V without ready or the amplifier. ``field`` prints the largest gap of any shifter or ``tester_present`` output from its field level. Forced neighbours in ``rf`` are set by ``alterparam`` and ``reset`` on the stand-ins, and each forced segment reads its count back from the Ms gate nets.
     - ``field``, the project's rows ``field_levels``, ``field_levels_powerup``, ``startup_clamp_peak`` and ``startup_clamp_current``, tcltest ``readback-1`` and ``readback-2``.
   * - V17
     - Found while mending V8: from the 50 MHz test drive the core pumps far less than at 915 MHz, because the pump capacitors are sized for 915 MHz, so the forced taps stay under 1 V even with 1.1 V peak to peak at ``rf``.
     - serious
     - Each forced count is read from 0 V once it has settled. Settled, count 3 holds its tap at 0.40 to 0.70 V and counts 4 to 7 at 0.80 to 2.23 V, which the multiplexer reads through a filter and a boosted gate (V18).
     - ``testmode`` at every corner, ``make screen`` (recorded).
   * - V18
     - Settled from 0 V, forced count 3 read 40 to 106 mV high: the multiplexer rectified its tap's ripple.
     - serious
     - A low-pass before each switch, its capacitor grounded only while routed, and a boosted NMOS.
     - ``test_pad_settling``, ``make screen``.

Review of the plan's changes
----------------------------

The changes that the plan made after the first cut were reviewed in turn. Each is kept here with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The CPU table did not cover the settling that the rows need (about 51 settled RF segments).
     - serious
     - Segments of a short first pass and a restart from the extrapolated output, trapezoidal integration at 8 points a cycle with the prewarped drive, 5 pF of storage and a select of about 20 MOS. Windows are never shortened and no row is dropped.
     - The README's CPU table from one clean-clone run.
   * - C2
     - The PCE and rf capacitance budgets assumed a 2 kohm input, while the first cut presented 3.9 kohm at -16 dBm.
     - serious
     - The chain is sized toward 2 kohm, and the budget is redone at the input it presents.
     - ``peak`` at every corner, printing ``rf_rin_kohm`` and ``rf_c_pf``.
   * - C3
     - The rf deck read the selected count from ``@m`` currents, which vanish in the extracted netlist.
     - serious
     - The count is read from the Ms gate nets, labelled in the core's top cell. Stress takes its device list from the simulated netlist.
     - ``rf`` on the extracted core (tcltest ``count-1`` to ``count-6``, ``stress-4``).
   * - C4
     - A model fitted from self-selecting runs cannot see the upper counts.
     - serious
     - Each count is to be fitted from forced-count core runs with every stage driven.
     - The model bench (pending).
   * - C5
     - A 90% stress margin collides with the clamp, since devices across ``vout`` carry all of it.
     - moderate
     - The 90% margin applies to devices that ``rf`` swings across. The limiter clamps at 2.851 to 2.911 V with 8 uA at the three corners.
     - ``limiter_loop`` clamp figures, and ``rf`` unloaded at -10 dBm fast_hot.
   * - D1
     - A power-up at -10 dBm from 0 V can pass 3.3 V before the reference raises ready.
     - serious
     - The two field stress runs start from 0 V and take stress over the whole run, and a start-up clamp that needs neither ready nor the amplifier holds ``vout`` (3.079 to 3.237 V peak in ``clamp_startup``).
     - ``field`` at -10 dBm fast_hot, loaded and unloaded, and ``clamp_startup`` at every corner.
   * - D2
     - A shifter stuck high in the field passes every row.
     - serious
     - ``field`` prints the largest gap of any shifter or ``tester_present`` output from its field level, held under 50 mV by the project's own rows.
     - ``field`` at every corner (``field_levels``, ``field_levels_powerup``).
   * - D3
     - A count forced by ``alter`` is lost at the segment's restart.
     - serious
     - The stand-in resistances are parameters set by ``alterparam`` before each ``reset``, and each forced segment reads its count back and is void unless it is the count forced.
     - ``rf``, tcltest ``readback-2``.
   * - D4
     - The CPU table closed at 200 CPU-min from a rate measured at typical only.
     - moderate
     - The rate is measured at all three corners, and the CPU lines are set from the slowest.
     - The README's CPU table from one clean-clone run.
   * - D5
     - The lock's reasons still described forcing over the tester rail.
     - moderate
     - The reasons name the bench's stand-ins for the shifter outputs.
     - ``signoff validate`` of the lock.
