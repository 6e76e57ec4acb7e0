Design failures
===============

Each failure met while designing, with its cause and fix. Figures come from schematic runs at the typical corner unless a note says otherwise.

Monitor and limiter
-------------------

- **Start-up latch stuck off.** A latch built from the reference's running flag sat stable with the flag held high by PMOS leakage, so the current loop never started. Fixed with a kick capacitor from ``vout`` and a leakage pull-up, and the flag now only drives ``ready``.
- **Start-up pull-up ran away above 2 V.** A pull-up gated from ``nbias`` grew with ``vout`` until it kicked the running loop again (165 nA). Replaced by the kick-capacitor start-up.
- **pgood glitched high at 0.43 V.** Below about 0.45 V the comparator nodes are set by leakage, and ``ready`` rose while the comparator still favoured high. Fixed by cutting the divider supply while the reference is off and by slowing ``ready`` with about 0.5 pF.
- **Delay posing as hysteresis.** With about 60 pA in the divider the comparator lagged the ramp by about 125 mV, which looked like hysteresis. The comparator needs more current at its threshold.
- **Timestep too small at the pgood flip.** Slow-ramp decks stopped exactly where ``pgood`` switches into its 100 fF load. The hysteresis loop, the stack node and the NAND were ruled out by bisection, and node capacitors, ``cshunt`` and ideal capacitors did not cure it. The cause is not found. The monitor and iq decks limit the time step to 50 ns, which lets them pass the flip.
- **Comparator inputs drew picoamps.** Common-source hv NMOS inputs gated at 0.33 V were far too slow. They were replaced by a biased lv PMOS pair.
- **Start-up kick on every fast edge.** The 37 fF kick capacitor passes about 37 nA at 1 V/us, more than the clear device could sink, so the reference bias was pulled low on a fast ``vout`` ramp. The clear device was widened from 1 um to 10 um.
- **Limiter bench operating point.** The operating point fell back to a transient one with ``ready`` half-way up. A ``.nodeset`` near the clamp fixed the bench.
- **Limiter margin misread.** The wrapped phase of ``ph()`` read a lag past -180 degrees as a lead with a good margin. The bench now unwraps the phase with ``cph()`` and judges every 0 dB crossing. Tian's method was first checked against a two-pole case worked by hand.
- **Hidden second loop through vref.** ``vout`` reached ``vref`` through parasitic capacitance, which gave the limiter loop unstable open-loop poles. A 2 pF capacitor on ``vref`` removed it, and the worst margin went from 48 to 67.6 degrees.
- **Limiter crossover too high at 1 uA.** The shunt-gate pole is slow at low current. A larger feed-forward capacitor sets the divider's high-frequency ratio below 1/9, which lowers the crossover while the diodes keep the DC ratio.
- **A fast ramp kicked vref by 48 mV.** The 2 pF on ``vref`` holds it, and the ``ready`` delay was lengthened so that ``ready`` still follows ``vref``.
- **A 6.3 V spike on the reference resistor node.** The quasi-static model of one 160 um channel dumped its channel charge onto the node at once. Eight 17 um devices in series give 0.54 V at the same current.
- **Power-up overshoot of pgood.** pgood rose at 1.158 V on a 1 V/us ramp because of about 160 ns of comparator delay (scratch run from a held 0.8 V).
- **Reference stuck in its leakage state.** In the whole-macro power-up at typical, ``pgood`` never rose while ``vout`` climbed from 0.8 to 1.15 V. The self-biased reference has a stable state at about 15 pA, and the operating point at 0.8 V landed in it (``vref`` 0.191 V instead of 0.328 V). The start-up only acted on ``vout`` edges. A start-up branch that acts at DC was added: an lv PMOS kept off (MS4) leaks about 20 pA through an hv cascode (MS5) into a node that pulls ``pbias`` down (MS7) until ``nbias`` shows current (MS6). A scratch replay of the power-up then gave a rise at 1.0515 V. The ``ready`` flag still reads high in the leakage state, which is left open.
- **Limiter knee below 2.75 V at fast_hot.** The shunt drew 534 nA at 2.75 V at fast_hot, because the reference falls with temperature (0.334 V at 0 C, 0.315 V at 70 C) and the 1:9 divider follows it. The divider is now seven diodes with a bottom diode 16 times wider, whose added drop rises with temperature and cancels the drift. The 30 nA point stays within 2.81 to 2.83 V (hand runs at the three corners), but the clamp with 8 uA reads 3.036 V at fast_hot. A sharper knee cost too much phase margin.
- **limiter_loop operating points at slow_cold.** The diode divider carries only femtoamps at 0 C, so the tap and stack nodes are barely defined and several AC operating points fail. Open.
- **A DC sweep landed in the zero-current state.** Knee sweeps of the limiter must start from nodesets taken from a settled transient.
- **Hysteresis moved by the ready delay.** In the clean-clone run one of ten mismatch samples read 215.7 mV. Probing that sample (``monitor``, typical, sample 6) showed the comparator rising at 0.951 V and ``ready`` only at 1.085 V. The ``ready`` timer charged its 2 pF at about the ramp rate and tripped at half of ``vout``, so mismatch moved it from 0.81 to 1.09 V across the ten samples. Ready could not simply come earlier, because three samples showed the comparator high from about 0.71 to 0.83 V while ``vref`` was still charging its 2 pF. The attempts are listed below, and the last one is the present design.

  1. A ready sink of two thirds of the reference current, so that mismatch cannot hold ``ready`` past the rise (earlier design). One sample still read 215.7 mV.
  2. The ``vref`` and ``ready`` capacitors cut from 2 pF to 0.5 pF, with the comparator's own hysteresis kept (scratch runs). The ten samples read 89.1 to 105.9 mV, but slow_cold read 67.2 mV once no delay was left in the rise, and at fast_hot ``vref`` wandered by about 3 mV for the whole ``startup`` run (settling 1482 us).
  3. Hysteresis from a switched divider tap, and ``ready`` from a detector of a settled ``vref``, with the reference diodes and sink doubled so that ``vref`` charges with 2I (commit 19f7dc3, schematic). The ten samples read 99.4 to 111.3 mV, but ``limiter_loop`` fell to 43.5 degrees at fast_hot against 58.5 before. Feeding node ``a`` with 3I read 36.6 degrees, and a 2I charge switched off by ``ready`` read 40.1 degrees.
  4. The same with the reference at I per diode (commit 99a90a4, schematic). The ten samples read 80.2 to 106.4 mV at typical, and ``limiter_loop`` reads 50.9 degrees at fast_hot. Sample 3 reads the lowest because its reference starts late and ``vref`` is still about 8 mV short of its final value at the rise.

- **The divider switch drifted back.** With the switched bottom diode connected as a diode, its drain node recharged through its own falling current after the switch opened, so the tap moved over tens of us and ``pgi`` chattered at the rise. The switched device has its gate on ``vss``, and its drain then follows the tap at once.
- **The tap moved too slowly after the switch.** Against the 60 fF divider capacitors the diodes need tens of us to carry the tap to its new ratio, while ``vout`` dips by about 20 mV as ``pgood`` charges its load, which read as -9 mV of hysteresis. A capacitor of about 5 fF (XCHK) steps the tap by about the switched ratio when ``pgood`` flips.
- **Timestep too small with the tap kick.** Driven from ``pgi`` or ``pgood``, the kick capacitor closed a loop with no delay, and ngspice stopped at the flip in some mismatch samples. The kick now comes from a slow inverter on ``nb``. The ``ready`` edge and the flip still stopped some samples, and the monitor bench now runs with ``abstol`` 1e-14 and ``vntol`` 0.1 uV, the iq bench with ``abstol`` 1e-14. Neither costs CPU (``monitor`` 16.6 to 18.6 CPU-s a run at typical).
- **Ready buffer crowbar near the clamp.** With 0.5 pF on the running flag, ``y`` crossed half of ``vout`` slowly at 2.8 V in ``clamp_startup``, and the first buffer inverter drew microamps from the 10 uA source, which stopped the run. Its pull-down is now limited to about I by a device on ``nbias``.
- **Faster vref against limiter margin.** More current into node ``a`` raises the coupling from ``vout`` to ``vref``, the second loop of the limiter. At fast_hot the margin read 43.5 degrees with 4I into ``a`` and 36.6 degrees with 3I, against 50.9 degrees with 2I, so the reference stays at I per diode and ``vref`` still needs about 0.15 V of a 1.3 V/ms ramp to settle.

Test path
---------

- **Every sck edge shifted twice.** The input bridge's band between ``in_low`` and ``in_high`` passed its output through X, and Icarus takes both 0 to X and X to 1 as rising edges, so no word ever latched. The bridge now has a single threshold at half the rail.
- **Injection high level clipped at 0.36 V.** The transmission gate's PMOS has only 1.2 V of gate drive and saturates. A second NMOS gated at the ``vout`` level carries the high level.
- **tester_present followed vout in the field.** Its inverter's always-on load let the output rise to 0.71 V during a 2 us ``vout`` ramp. It was replaced by a latch with 100 fF cap_cmim coupling, which stays at or below 18 mV.
- **tester_present drew 1.2 uA in test mode.** That current would also load the forced outputs in the rf run. Two diode drops in the release path cut it to 1.5 nA or less.
- **Test-mode runs four times too slow.** A 0.2 ns print step also capped the time step, and XSPICE lowers ``trtol`` to 1. A 2 ns step, ``xtrtol=7`` and looser ``abstol`` and ``chgtol`` cut the time points by a third, with pad readings within 0.2 mV.
- **Injection NMOS conducts on negative rf half-cycles when test_drive is held at 0 V.** At -10 dBm it draws 8.8 uA from ``rf``. In the field the pin floats, and the rf bench keeps the tester's drive output high-impedance. The switch itself is not changed yet.
- **d_cosim does not survive a reset.** After ``reset`` the controller instance reports no inputs or outputs, so a restarted run cannot write the register. The rf bench therefore runs its segments as one transient and rewrites the tester sources with ``alter`` at each ``stop``, without the two-pass restart.
- **Forced taps under 1 V from the 50 MHz drive.** The pump capacitors are sized for 915 MHz, and three attempts left the taps at 0.24 to 0.97 V (testmode, typical): a bootstrapped injection switch behind an 8 pF DC block, which raised the swing at ``rf`` from 0.59 to 1.08 to 1.12 V peak to peak at every corner, a 20 um multiplexer PMOS with shifter hold capacitors, and a count 3 precharge at 0.9 V with 0.8 us segments. Scratch runs of the extracted core at typical found the cause in the sequence, not in the loads. Forced count 3 held for 8 us let ``v3`` fall from 0.77 to 0.70 V while ``vout`` stayed near 0.91 V, and leaving out the comparator and the limiter moved ``v3`` by under 20 mV. At that level the bypass switches Ms3 to Ms6 have under 0.9 V of gate drive, so the tap is an inner node of the chain with 0.25 V of ripple, which the multiplexer rectified into a pad reading 43 mV high. Counts 4 to 7 raised from count 3 pumped nothing, because a stage released from its bypass starts with its input at its output, where level-one compensation gives no gate drive, and ``vout`` only held its precharge. Count 7 forced from a seven-stage ramp does pump, with ``v3`` near 0 V: ``vout`` rose from 0.9 to 1.25 V and from 1.4 to 1.68 V in 8 us. The bench now pumps count 7 for 2.4 us from a seven-stage ramp to 1.3 V and then steps the count down to 3, one count every 0.8 us. Each lowered count ties its tap to ``vout`` through bypass switches with over 1.1 V of gate drive. This fourth attempt reads the pad within 2.621 mV at typical, 2.259 mV at slow_cold and 2.575 mV at fast_hot, with every forced tap at 1.134 V or more (testmode, extracted core, commit 69c1091). The lowest tap is count 3, and stage 3 carries the worst stress of the run, 74.5% of the lv rating at fast_hot. A ramp to 1.2 V left the count 3 tap at 1.028 V at slow_cold, so the ramp was raised to 1.3 V, where count 7 still climbs 11 mV over its last microsecond at slow_cold.
- **A long drive stop sags vout.** With the drive stopped for 400 ns over each frame, ``vout`` fell by about 0.1 V/us and each lower count read about 40 mV less. The drive now stops for three periods around the end of each frame, where the controller takes the word.
- **Precharged test reads hid a rectifying multiplexer.** The testmode sequence started the chain, ``vout`` and the pad at 1.3 V and read each count 0.8 us after forcing it, so every tap stood above 1.1 V, which no tester can arrange. The bench now runs the tester's sequence from 0 V and reads a count only once pad and tap drift under 0.1 mV/us. On the multiplexer of commit a0b3a31 it read forced count 3 39.7 mV high at typical and 106.1 mV high at fast_hot after 60 us, still drifting 0.44 and 0.29 mV/us (testmode, count 3 alone, extracted core). From the 50 MHz drive count 3 settles with its tap at 0.49 to 0.70 V and ``vout`` at 0.70 to 0.82 V. There the bypass switches have no more gate drive than the tap, so the tap stays an inner node of the chain with about 0.3 V of ripple, and the transmission gate, gated between 0 V and ``vout``, rectified it. At slow_cold the tap settles at 0.4 to 0.6 V with ``vout`` near 0.77 V, under both hv thresholds of the gate. The attempts:

  1. The select return pulled to -0.3 V while a count is forced, to give the bypass gates more drive (scratch runs of the macro without its controller, ideal source, typical, 20 us). With the comparator sinks cut off, ``v3`` came within 40 mV of ``vout`` but kept 280 mV of ripple, and with the sinks left on their bias they loaded the chain down to 0.37 V. Dropped.
  2. An RC low-pass (rhigh 106 kohm, 0.5 pF) ahead of each switch, which passes the tap's mean and cuts the drive ripple about 17 times, with the switches doubled in width behind it (the filter alone on commit a0b3a31). Count 3 read -0.52 mV at typical after 84.5 us, and counts 4, 5 and 7 read within 0.62 mV at fast_hot (testmode, one count, extracted core). At slow_cold the pad still lagged count 3 by 367 mV after 100 us, rising 3.1 mV/us.
  3. The filter, and beside each gate a boosted NMOS whose gate a clocked doubler lifts to about two ``vddt`` while its tap is selected (``tap_boost``). A gate pulsed at the drive rate sampled the ripple left on the filtered tap and read up to 7 mV off, so the doubler rectifies onto a DC gate. Count 3 read -0.18 mV at typical, settled after 59.5 us (testmode, count 3 alone, extracted core, commit 710d668). With the filter capacitors switched as below, every count that settled read within 0.7 mV of its tap: typical counts 3 to 7 -0.22 to -0.45 mV after 79.5 to 179.5 us, fast_hot counts 3 to 7 -0.68 to +0.10 mV after 59.5 to 199.5 us, and slow_cold counts 3 and 4 +0.28 and -0.25 mV after 284.5 and 294.5 us (make screen runs, one count from 0 V, extracted core, commit 1d51e7e). slow_cold counts 5 to 7 were still rising 0.52 to 1.07 mV/us when their 400 us ended, with the pad 1.17 to 2.12 mV under the tap, about 2 us behind it. In CI the testmode sequence holds each count for 6 us, where no count settles, so ``test_pad`` gives no value and stays open.

  The filter capacitors, grounded at all times, also loaded the taps in the field and slowed the chain's settling: at -16 dBm slow_cold each step of the output's tail was 0.91 to 0.98 of the step before, one window apart, against 0.81 to 0.86 without the filter, and peak ended that run unsettled with 2.7% drift (peak, CI run of commit 710d668). Each capacitor is now grounded through an hv NMOS under the boosted gate, only while its tap is routed, and the same run settles at 1.5051 V against 1.5044 V without the filter (peak, slow_cold, extracted core, commits 1d51e7e and a0b3a31).

Rectifier and whole-macro benches
---------------------------------

- **Floating parked stages leaked.** Compensated stages left floating above the selected tap leaked heavily, so forced count 3 at -20 dBm gave 0.69 V against 1.05 V with ideal switches. Parking is now done by the bypass switches.
- **Tap-to-vout switches let the upper stages collapse.** A switch from each tap to ``vout`` clamps from one side only, and the upper stages collapsed (0.82 V at -20 dBm). The select now bypasses the next stage, as in the adjustable-stage paper (section 3.1).
- **Md in the field made the count walk down.** With Md3 to Md6 following the field select, the diode-connected last device lost voltage and the select stepped down a count at a time (forced count 3 at -20 dBm fell from 0.95 to 0.76 V).
- **Md cripples the next stage's compensation.** With Md_k on, pump node x_k sits at v_k, and x_k is the forward-compensation gate of the first device of stage k+1. With stage 3 diode-connected and count 4 forced, stage 4 gave -0.30 V against +0.13 V without Md, so the select can step down but never up and every lower count is stable. Three field rules were tried in scratch runs of the core with its match, reference and 5 pF at -20 dBm, typical: the plain rule (Md_k on while ms_k is low and ms_(k-1) is not) stuck at count 3 and 0.69 V; a comparator offset of 25 to 50 mV toward more stages, engaged with Md, held ms3 part-on at count 3 and 0.66 V, where about 0.4 V would be needed; a step up judged from stage k+2, which Md_k leaves alone, reached count 4 at 0.920 V from the seven-stage ramp but stayed at count 3 and 0.702 V from a count-3 start. Md acts only on a forced count, which departs from the architecture and stands in ``signoff/pending``.
- **Md lowers the forced outputs.** Forced count 3 at -20 dBm gives 0.70 V with Md against 0.87 V without, and forced count 6 at -12 dBm 2.13 V against 2.33 V (scratch runs, typical). The forced neighbours of the tap-error runs therefore read low by about as much, and the tap error that ``rf`` prints is judged against them.
- **Fast turn-on latched the bypass.** The fast turn-on branch (MR, MRS, MP and MPE) fired whenever tap a stood above tap c, which is also the state of a settled bypass, so a bypassed stage that pumped back was never released and the count could only fall. The branch was removed.
- **Diode nodes lagged falling taps.** At 0.5 nA into about 30 fF the comparator's diode node slewed about 15 mV/us, so after a tap fell the comparator favoured the bypass for tens of microseconds. A 75 fF bootstrap capacitor from the tap to the diode node lets a stage that pumps back through Ms release its switch.
- **A held count 7 left the top stage collapsed.** A start-up hold on the bypass while ``vout`` lagged kept count 7, but with level-one compensation a stage whose output lies below its input is a weak source, so ``vout`` stayed at 0.65 to 0.79 V at -20 dBm with v6 at 1.2 to 1.3 V. Only a bypass that is later released lifts it, so the hold was dropped. A fast turn-on referred to a ``vout`` diode rarely fired, because that node (about 115 fF at 0.5 nA) lagged and was kicked up by rising taps.
- **Low output at fast_hot is the chain.** At -10 dBm unloaded, fast_hot, the output is 2.30 V with or without the bypass switches (scratch run), so the cause is stage leakage at 70 C. Open.
- **Unmatched comparator halves latched bypasses on.** A weaker diode side lagged. The halves are now matched.
- **Select hunts at -20 dBm.** Each level-one stage has two stable states, and once shorted it cannot recover while the load needs more than it gives there. At -20 dBm the self-selecting core lands on count 3 at 0.874 V while counts 4 to 6 give about 0.97 V (core only, typical, about 10% tap error). Open (design review L1).
- **Comparator bias follows tap v2.** The sinks drew 5 to 40 nA each and up to about 400 nA in all, which cost PCE (peak about 11.6% at typical for the core alone, against about 20% with ideal switches). The sinks now mirror the monitor reference at about 2 nA a branch and return through their own net ``vsel``. The rf bench read 13 nA for the five cells at the operating point of its -20 dBm run (typical).
- **The injection switch detuned the match.** The open switch puts about 56 fF on ``rf`` (106 uA at 0.33 V and 915 MHz), and the match had been centred without it. At -20 dBm, typical, the harvest path then settled on count 3 near 0.6 V. The match capacitor was cut from 10.65 to 8.74 um a side, and the self-selecting segment settles on count 4 at 0.978 V (rf bench, typical).
- **Match not centred.** The rectifier input was 3.9 kohm at -16 dBm, not the 6 kohm that the 79.3 nH and 300 fF match was drawn for. With the leaner select it reads 4.69 kohm and 0.40 pF (peak bench, typical), still above the 2 kohm aimed at. Open.

- **Whole-macro runs cost about 4 CPU-minutes a simulated microsecond.** The architecture budgeted 1.5. The test path alone adds about 200 kit devices (shifters, stdcell buffers and inverters) that are evaluated at every RF time step even though they are idle in the field. At 30 points an RF cycle a loaded rf run took about 40 CPU-minutes. The benches then went to 20 points a cycle, which the architecture allows (8 now, with the prewarped drive), and the rf bench had no first pass. The rf bench stayed over its budget of 6 CPU-minutes a run. The integration study, the bench split and the segment restarts that followed are in the integration study and under Benches and measurements below.
- **XSPICE lowers trtol to 1.** With the controller in the deck, ngspice set ``trtol`` to 1 for the whole circuit and took twice as many time points. Every deck with the macro sets ``xtrtol=7``.
- **The operating point with a 0.8 V precharge failed at reltol 1e-4.** Gmin and source stepping both failed, and the transient operating point that follows ignores ``.ic``, so the power-up started from 0 V. At ``reltol=1e-3`` the operating point converges with the precharge held.
- **One-hot forces against a thermometer core.** The core holds every bypass above tap k on when count k is forced, so it needs f_k up to f7 raised. The controller now decodes the forced count as a thermometer code.
- **Inductor instance with m=1.** xschem's inductor symbol added ``m=1`` to the instance of the project's inductor subcircuit, which ngspice refused. The match schematic gives that instance its own format.
- **Forced segments too short to settle.** In the rf bench each forced neighbour gets 3.3 us from the settled self-selecting output. At typical the forced outputs still drifted 1.5% (-10 dBm), 2.1% (-12 dBm) and 16% (-20 dBm) over the last windows, so the measurement prints no figure for those runs and the tap-error, output and power-good rows there have no value. The forced segments need a longer run or their own precharge and restart, which the controller's ``d_cosim`` instance does not survive. Open.
- **The chain does not start at slow_cold at -20 and -16 dBm.** From the seven-stage precharge ``vout`` falls to a few millivolts at slow_cold, so the select reads no load current. With the count-3 start at -20 dBm (rf, slow_cold, commit 4d78e60, extracted) ``vout`` fell from 0.61 to 0.22 V while tap v3 stayed at 0.62 V, because with about 0.5 V from tap to gate the hv bypass switches barely conduct at slow_cold. In a scratch run of the same start ``nbias`` sat at 0.11 V, so the reference had not started at that output and the comparators had no bias. From the seven-stage start with 1 Tohm shunts (rf, slow_cold, -20 dBm, commit d3feeed, extracted) the first pass and its two repeats fell from 0.64 to 0.377 V while the select gates still moved, and the settling pass then lost its operating point twice (0.212 V at its first point), so the run is void. Open.
- **The select collapsed from the -20 dBm precharge.** In the clean-clone run the self-selecting segment at -20 dBm drifted by up to 148% (extracted core). From the seven-stage ramp at 0.64 V every bypass started off, the upper taps ran ahead of ``vout`` on their 100 fF holds, and stage 7, whose output then lay about 0.3 V below its input, stopped delivering. Its bypass gate ``ms6`` was pulled down only by the fixed 2 nA sink, about 0.1 to 0.2 V/us, so by the time Ms6 closed the taps had fallen below the point where the hv switches conduct, and the chain rested near 0.3 V with the reference bias sagging. Scratch runs of the extracted core (typical) collapsed the same way from seven stages at 0.94 and 1.10 V. The pull-down now grows with the tap difference (next item), and from 1.10 V the output stays at 0.76 V after 8 us, where it had fallen to 0.47 V.
- **A fixed sink made the bypass slow to close.** The comparator's pull-up (MC) grows e-fold per 33 mV of tap c above tap a, while its pull-down was a fixed sink. First attempt (commit b1b9aec): a copy of the diode MA on the diode node of the tap above (MR) drove a 1:1 mirror onto ``ms``, and the fixed sink was cut to 1.5 nA. The collapse was gone, and the rf bench (typical, -20 dBm, extracted) self-selected count 3 at 0.6326 V, but a stage losing 53 mV still closed its bypass at only 0.09 V/us. The fixed sink is now removed and the mirror is 1:4, so pull-up and pull-down are both 2 nA at a = c and grow alike on either side (commit f02b107). Unlike the fast turn-on removed earlier, this branch has no offset of its own, so a settled bypass is released as before once its stage pumps back. A cell whose switch is off now draws about 0.5 nA, and the select current at -10 dBm, typical, fell from 16.1 to 12.6 nA (scratch runs, extracted, 0.5 to 1 us).
- **The restart reset the select gates.** Each settling pass began from an operating point in which ``ms3`` to ``ms6`` took their DC level, about 0.1 V away from their running level, and then crept for microseconds (``ms3`` from 0.135 to 0.091 V over the last 3 us, with the output 0.57 mV up in the last window). The gates are now part of the precharge (``pre15`` to ``pre18``) and are carried over at each restart like the chain nodes.
- **The -20 dBm segment started away from its count.** Starting with seven stages and every bypass off, the output first fell by about 0.1 V while the switches closed, and the first extrapolation carried that fall on to 0.46 V, from which the chain took the whole segment to climb back (0.579 V at the end, rf bench, typical, commit f02b107). Below -18 dBm the segment now starts from count 3 with its bypasses on (commit e8067ef). The select reaches count 3 from every start tried (scratch runs of the extracted core, typical, commit f02b107): it holds count 3 from count 3 at 0.64 V (0.638 V after 24 us), moves there from count 5 at 0.64 V (0.633 V after 10 us), and from seven stages at 0.94 V with every bypass off it steps down through count 4 to count 3 (0.645 V after 20 us). At fast_hot the same count-3 start releases one stage after another up to count 7 (0.987 V after 12 us, still rising). The count-3 start broke the rule that every self-selecting segment starts from seven stages, so it was dropped (commit 7f2e678). Every power starts from seven stages again, and a pass in which any select gate moves by more than 5% of the output between its last two windows is repeated from its last window without extrapolation, at most twice a segment. At -20 dBm, typical (rf, commit 62071d5, extracted), the first pass dipped from 0.64 to 0.573 V while the bypasses closed, its repeat climbed to 0.612 V with the gates at rest, and the segment settled at count 3 and 0.64117 V after two settling passes (553.95 CPU-s for the whole run against 432 with the count-3 start). The measurement takes one first pass, so a repeated first pass is logged as a settling pass.
- **Extrapolation overshoot on a slow tail.** With the start at count 3 the typical run still missed the settling rule by 2.1% (commit e8067ef): the restarts went to 0.6415 and then 0.6265 V around an output near 0.638 V, because with r at 0.84 to 0.94 the tail is a second, slower mode. A restart now goes at most three steps of the last window on. The rf bench then settled at typical, -20 dBm (commit 4d78e60, extracted): count 3, 0.63757 V, drift 0.013%, 4.07% PCE, 13.3 nA in the select, 527 CPU-s against 910 in the clean-clone run. With the restart below it settled one pass earlier at 0.63786 V (commit 8884cb4, 432 CPU-s).
- **The restart lifts the taps with the output.** At fast_hot, -20 dBm (rf, commit 4d78e60, extracted) the segment climbed from count 3 to count 7 and 1.0164 V, but the last pass missed the step rule (0.127%). Each restart scales every chain node by the extrapolated output ratio, here 4.4%, while the taps had already settled and only ``vout`` on its 5 pF lagged. The taps fell back by 2 to 4% within 0.75 us, lifting ``vout`` by 1.5 mV before it drifted down again. A restart now moves only ``vout`` and ``v7`` to the extrapolated output and takes every other node from the last window (commit 8884cb4).
- **-20 dBm output and tap error on the extracted core.** At typical the select holds count 3 at 0.638 V, under the 0.8 V row, and the tap error is 12.3%, over the 5% row, because tap v3 stands at 0.727 V: the four bypass switches in series each drop 12 to 25 mV at 0.64 uA, with only about 0.7 V on their gates. The forced count 4 reads 0.614 V with Md. The schematic core held count 4 at 0.948 V from the same count-4 start with the same match (scratch run), where the extracted core fell to count 3. Its stages give less from the first one on (v2 0.561 against 0.593 V), and moving the coupling of each compensation gate to its pump node onto ground raised the count-4 output by only 27 mV.

  The attempts on the select, each from the seven-stage start at -20 dBm, typical:

  1. Bypass switches widened from 4 to 16 um with the comparator unchanged (scratch run of the extracted core, switch widths edited, 8 us). The comparator diodes sat near 0 V at these taps, so ``ms3`` fell from 0.56 to 0.42 V over 6 us, and the core was still at count 4 and 0.599 V at the end.
  2. The same switches with the tap diodes MA and MR at W/L 2 (from 0.05) and MC at W/L 8, so that the diodes carry their 0.5 nA from taps of about 0.5 V (scratch run as above). Count 3 was reached within 2 us, and after 8 us ``vout`` read 0.632 V, still rising, with the switches dropping 6 to 22 mV each from 0.688 V at ``v3``.
  3. The second attempt drawn, with each bypass switch as two 8 um devices to keep the core under its area limit (rf, typical, commit 62071d5, extracted). Count 3 at 0.64117 V, tap error 8.36% (``v3`` about 0.70 V, forced count 4 at 0.608 V), 4.15% PCE, 17.3 nA in the select. At fast_hot the same select reaches count 7 at 1.01466 V with 0.0004% tap error, 10.27% PCE and 4.2 nA in the select (rf, commit 3caae1d, 692.62 CPU-s over 22 simulated us).

  At -20 dBm the taps stand at 0.6 to 0.75 V, so the hv bypass switches get about 0.6 V of gate drive, under their threshold, and even 16 um of switch drops several percent at four in series. The chain itself gives only about 0.70 V at ``v3`` at count 3, and forced count 4 reads less, so no bypass network on the present stages reaches 0.8 V at typical. Open.
- **Control-block arithmetic in the peak bench.** ``pwr()`` and two-argument ``min()`` are numparam functions and do not exist in the ngspice control language, so every first pass of the peak bench failed. The bench now uses ``10^x`` and an ``if``.
- **The power-up row was read from a warm start.** The powerup deck starts ``vout`` and the chain at 0.8 V with the reference placed at its running state by a nodeset, so its 1.1017 V (powerup, typical, extracted core, clean-clone run of f3222b4) was read with ``ready`` already high, and the miss was put down to a comparator lag of about 0.4 us on the 0.25 V/us ramp. From 0 V the reference must start itself, and pgood waits for ``ready``. In the clean-clone run of bf73108 ``ready`` rose 9.1 to 52.4 us after the output stepped from 0 to 1.2 V (startup), and the -10 dBm field power-ups from 0 V passed 1.1 V after 1.45 and 1.54 us and still held pgood low at 2.25 and 2.20 V when they ended at 7 and 14 us (field, fast_hot, unloaded and loaded). So from 0 V pgood rises well above 1.1 V, which fails, and the comparator lag does not set the miss. No bench runs a power-up from 0 V at -16 dBm. In the same run the 0.8 V start gave no value, with ``vout`` at 0.735 V after 8 us. That run is void, not a fall of ``vout``: its operating point latches ``tester_present`` high, which forces count 3. A probe of the same deck at commit ad211af (typical, extracted core, ``present``, ``f3`` and ``f7`` saved, 0.2 us) put ``present`` at 0.520 V and ``f3`` and ``f7`` at 0.800 V, the level of ``vout``, at the first time point, so the ``present`` nodeset no longer keeps the operating point off the latched state. The field power-ups from 0 V did not show that state: at -10 dBm (fast_hot) every shifter and ``tester_present`` output stayed within 7.28 mV of its field level once ``vout`` had passed 1.0 V (field, clean-clone run of bf73108); below 1.0 V the field deck does not measure them. Open.
- **The input range was written as delivered.** The README said that the macro takes -24 to -10 dBm, delivers a harvested output and keeps PCE near its peak over a wide span. At -20 dBm, typical, the output was 0.679 V in the clean-clone run of bf73108 (0.680 V at 8 points in that of 500f07a), under the 0.8 V limit and under the power-good rise of 1.000 V (monitor, typical), and no bench runs below -20 dBm. The rf and peak points of the clean-clone run of bf73108 at typical reach 80% of the 15.26% peak only at -16 and -14 dBm, with -20 and -12 dBm at 31% and 72%, so the span is at most 6 dB there and at most 4 dB at slow_cold, against 8 dB. The README now gives -24 to -10 dBm as the specified range, says that its bottom gives no usable output, and states the span bound. Open, with the output at -20 dBm and the span.

Benches and measurements
------------------------

- **The precharge was lost at slow_cold.** The rf and peak runs of the first cut logged "source stepping failed" and "Transient op started" at slow_cold. The transient operating point that follows drops every ``.ic``, so ``vout`` started at 3 mV and the chain looked dead. Every pass of an RF deck now logs its precharge and its first point, and the measurement voids a run that starts more than 1% off (tcltest ``precharge-2`` and ``precharge-3``).
- **Whole-macro runs killed for memory.** With ``save all`` a loaded rf run held about 10 GB, and four of 18 runs were killed by the kernel. The decks now save only the vectors that their measurement reads. The field power-up runs save the MOS terminal nodes that the stress script reads, a list that ``make views`` writes from the netlists: 108 MB against 1,048 MB with ``save allv`` (fast_hot, first-cut core, 5 us).
- **Stress from the raw file.** Taking stress from a raw file of every node needs the whole run on disk. The field deck now sources a control script, written after its transient from the simulated netlist, that takes each terminal pair's peak inside ngspice and writes one line a pair.
- **source replaces the circuit.** An ngspice ``source`` of a control-only file makes that file the current circuit, so it cannot set a save list before a run. It is only used after the last transient, where it reads the plot that is still current.
- **Vector indices in the control language.** ``$&vec[i]`` is refused, and a vector first assigned after a transient lives in that transient's plot and is lost at ``destroy all``. The segment script creates every vector that it keeps before the first transient and indexes with a string variable (``let levels[$node] = ...``).
- **Path variables in foreach lists.** ``{$core}.v1`` in a ``foreach`` list is read as the variable ``core.v1``. The decks give the segment script whole node lists instead.
- **meas at time 0 after uic.** ``meas tran ... find ... at=0`` reports "out of interval" after a ``uic`` transient. The first point is read as ``v(vout)[0]``.
- **One extrapolation was not enough.** On the first-cut core with 10 pF, the restart extrapolated from a 2 us first pass left 2.7% of drift in the self-selecting segment and 4.8% in a forced one (typical, -16 dBm). A pass that has not settled is now restarted once more from its own extrapolation.

- **Operating points on the seven-stage precharge.** With the wider select devices the -20 dBm precharge failed gmin and source stepping at typical while each select gate was held at its upper tap, and a forced count 4 failed the same way while ``ms3`` was carried over low against the force devices. In both cases the transient operating point dropped the precharge (``vout`` at 2 to 25 mV). A scratch operating point converged with the gates at the output, so a self-selecting segment now starts with every gate at the output and a forced one with its gates where the count holds them. At slow_cold the seven-stage precharge at 0.64 V failed with the old select as well, with any of three gate levels and without nodesets, and the earlier reading that ``vout`` falls to a few millivolts there was this failure. With 1 Tohm shunts it converged in a scratch run (extracted core, commit 7f2e678), so below -18 dBm the segment script set ``rshunt`` to 1 Tohm after each reset (commit d3feeed). In the rf bench the slow_cold run still voided on a settling pass (next item), and at fast_hot the forced count 6 lost its operating point (0.166 V at its first point), so the shunts are back at 10 Tohm.
- **A falling first pass extrapolated below zero.** At slow_cold, -20 dBm, the windows 0.907, 0.827 and 0.751 V gave r = 0.955, and the restart was set to -0.99 V, which voided the run. A restart now goes at most halfway below the last window.
- **The restart upset the limiter loop.** An unloaded run at -10 dBm settled in its first pass at 2.851 V, and its restart at that level fell to 2.798 V within a microsecond and then overshot to 2.848 V, so no settling pass met the rule (typical). The limiter's own nodes are not part of the precharge, and its operating point at the held output is not its running state under RF ripple. The unloaded run now goes on without a reset, three windows at a time, and settled at 2.851 V.
- **The bypass gate of stage 7 vanished.** Once ``v7`` was strapped to ``vout`` the core had no ``ms7`` net, and every rf write failed on the missing vector. The count is read from Ms3 to Ms6, and count 7 is the case where none of them is low.
- **A one-entry vector is a scalar.** ``vector(1)`` in the field deck could not be indexed by the segment script, so the -12 dBm run started from 0 V. The deck gives two entries.
- **A void power-up run still printed its figure.** The powerup deck named its ``meas`` after the figure, and ``meas`` prints its own result, so a run that lost its precharge (0.5 mV at the first point, once the core took its bias from the reference) still printed ``pgood_rise_v``. The measurement now has another name, and the figure is echoed only from a held precharge. The testmode and powerup decks start the reference from a nodeset, as the rf decks do.
- **Trapezoidal integration warped the drive.** At 14 points an RF cycle the trapezoidal rule shows every reactance the frequency (2/h) tan(wh/2), 930.7 MHz for a 915 MHz drive. At forced counts the study read ``vout`` 2.3% high at -16 dBm and 14% high at -20 dBm against a 40-point run with the same correction (extracted core, typical, core of commit 2b103a5). Two settings were tried first. trtol 1 instead of 7 cut the error to 1.4% and 9.6% at 1.6 to 1.75 times the CPU, and xmu 0.4 read 30 to 34% low. The RF decks now drive at 899.59 MHz, which the rule shows as 915 MHz, and read within 0.01% of the corrected 40-point run at the same CPU (Integration method of the RF decks).
- **The study collapsed on the schematic core.** At -16 dBm the study deck on the schematic fell from 2.0 V to 0.94 V in 5 us at forced count 7, and to 0.97 V self-selecting, while the extracted core held 1.94 V. The match is centred for the extracted core's capacitance at ``rf`` (Drawn core, below). The study now runs on the extracted core.
- **The match was centred on the warped drive.** Every earlier centring ran at 14 points with the plain drive, so the match was centred near 930.7 MHz, and with the prewarped drive the forced outputs fell to 1.901 V at -16 dBm (count 7) and 0.497 V at -20 dBm (count 3). The match capacitor was stepped from 25 to 66 fF in the study deck (extracted core, typical, prewarped drive at 14 points, commit 5e987dd with the capacitor changed). Both outputs peak at 50 fF (1.957 V and 0.590 V), and the match capacitor is now 50 fF.
- **-20 dBm restarts lose their operating point.** With the prewarped drive and the 50 fF match, the rf runs at -20 dBm into 1 Mohm were void at typical and fast_hot (commit 365086a, extracted core). At typical the first two passes of the self-selecting segment ran (0.621 to 0.675 V, still climbing), and the restart at 0.6748 V failed gmin and source stepping, so the transient operating point dropped the precharge and the run started at 2.4 mV. The retry from the last window failed the same way. The match does not enter the operating point, so the restart state itself is the cause, with the select gates held at the levels of the last window. Two option sets were tried in the rf deck at typical: more iterations and steps (itl1 500, gminsteps and srcsteps 50) failed the first operating point, and gmin 1e-11 with itl1 500 voided the first restart. The retry of a settling pass now puts each select gate on the rail it is nearer, which keeps the count. That rescued the typical run, which then settled at count 3 and 0.6846 V with 5.61% tap error (rf, typical, -20 dBm, extracted core, commit f3222b4). At fast_hot the restart of the forced count 6 segment still failed with its gates held by the forced count, so gates between the rails are not the only cause. In the clean-clone run of f3222b4 the same failure voided -20 dBm at fast_hot and slow_cold (the first operating point there) and -16 dBm at slow_cold, where forced count 6 fell from 1.49 to 1.00 V within two passes with its gates moving and its restart then failed. The clean-clone run of 3d55321, before the prewarp, had met -16 dBm at slow_cold. A test with the levels of the failing fast_hot restart, run as a bare operating point, failed with 10 Tohm shunts and converged with 1 Tohm, also when the option was set after ``reset``, while moving the pump nodes, the taps or the select gates alone to their earlier levels did not help. A pass that lost its precharge now runs once more with 1 Tohm shunts, the first pass too. In the clean-clone run of 47a8775 every rf run kept its precharge. The slow_cold runs at -20 and -16 dBm then ran to their ends with a forced neighbour unsettled, and cost 21 and 19 CPU-min, which took the whole run to 242 CPU-min.
- **RF runs outlasted signoff's wait on a slower host.** On an 8-core host where the runs took 3 to 4.5 times their earlier CPU (``monitor`` 12.8 against 2.9 CPU-min in all), the clean-clone runs of 0db9c39 and 4d06060 left six and nine RF runs without a value at signoff's 30-minute wait. ``testmode``, whose rows come last and whose runs start last, ended near CI's two hours, and the landing run of 4d06060 failed after 7003 s. A harvest-path run costs about 92 CPU-s a simulated microsecond alone on that host and about 140 with every core busy; a 0.3 us probe at typical spent 83% of its time in device evaluation, at 3.3 Newton iterations a time point. Fix: 8 points a cycle with the prewarped drive, from the points study (Integration method of the RF decks), at 0.56 of the CPU of 14 points, and the RF benches wait an hour a run. Windows stay at 1 us. At 8 points the -16 dBm segments of rf and peak at slow_cold, at count 5, ended still falling, so peak printed no PCE there (listed). Tried and not taken, in scratch runs at typical on the extracted core: ``reltol`` 1e-3 in ``testmode`` halved its time points but moved the mean of ``vout`` over 3.5 to 6.5 us from 0.381 to 0.337 V, so the deck keeps 1e-4; leaving the open test switches (multiplexer, tap boosts, discharge) out of the harvest path cut 21% of the CPU but moved the output by +0.32% at -16 dBm and -0.14% at -20 dBm (fast_hot), so they stay; the KLU solver cut about 10% of a 1.5 us ``testmode`` probe and was not tried on the operating points of the other corners.

Drawn core
----------

- **pSD.i and pSD.j on guarded MOS with one gate contact.** The PCell puts the guard ring next to the open gate end, and the ring tap's implant cuts pSD to 0.22 um. Every MOS is drawn with gate contacts at both ends.
- **M1.b at 0.177 um on the 0.3/0.5 um hv PMOS.** The PCell's gate contact sits too close to the drain contact metal. The script moves the gate contact 20 nm further out of the channel.
- **M1.d and M2.d on 0.3 um hv devices.** Their contact pads are below the minimum area. The hv devices share wells and ties instead of having their own rings, which leaves room to lengthen the Metal1 pads, and drains and sources leave on Metal2 beside the device.
- **EXTB.c on the rsil guard ring (extra rules).** The rsil is drawn without a ring, and the ties of the neighbouring NMOS groups serve it.
- **Cnt.c and Cnt.g2 on the hv taps.** A via painted on a Magic tap replaces the tap's contact, and a 0.6 um tap got only 0.05 um of contact enclosure. The via now sits on metal beside a 0.34 by 0.7 um tap.
- **LU.a on the first comparator well.** MD made the well too long for one tie at its end, so it moved to a well of its own.
- **Well, tap and via margins.** NW.e1, pSD.k, V1.c, V2.c1 and TM1.a were each mended by a size or position change.
- **The extracted wiring detuned the match.** With the extracted core, the peak run at -16 dBm, typical, fell from 1.93 to 1.27 V at count 4 and did not settle. The drawn core holds 247 fF at ``rf`` (zero bias) against 160 fF in the schematic, because the pump-node wiring adds about 26 fF a stage through the pump capacitors, and the chain then collapsed at forced counts 5 to 7 too (forced 7 fell from 1.43 to 0.65 V in 6 us). The schematic's wire loads are raised to the extracted figures (20 fF on the pump nodes, so that the schematic holds 251 fF at ``rf``, 22 fF a stage on the taps, 20 fF on the Ms gates), and the match capacitor is cut from 116 to 25 fF. A scratch run with the new match settled at count 7 and 2.18 V at -16 dBm, typical.
- **The stress list names schematic nets.** The field power-up runs take stress from a terminal list that ``make views`` wrote from the schematic netlist. On the extracted core the inner select nets have other names (``xdut.xcore.xsel4_fb`` was not saved), so both -10 dBm fast_hot runs stopped in the stress script in the clean-clone run. The script itself reads the netlist that is simulated. The save list now names the nodes of the schematic and of the drawn core's flat LVS netlist, whose net names are the labels that extraction keeps, and a .save of a node that the simulated netlist lacks is ignored. A field run at -10 dBm into 1 Mohm, fast_hot, on the extracted core then read 81.5% of rating (commit be76353).
- **The select locks count 3 at low output.** In the clean-clone run pgood did not rise within 8 us at -16 dBm, typical, on the extracted core, where the schematic rose at 1.0845 V at 7.74 us. A rerun with the taps and Ms gates saved shows why. From the 0.8 V precharge all four Ms gates sit at 0 V from the first time point, so the count is 3 and ``vout`` stays at 0.733 V for the whole 8 us. Each select cell pulls its Ms gate down through its nbias sink unless the comparator PMOS, whose gate is one diode drop under the lower tap, turns on, and with taps of 0.3 to 0.7 V it never does. So the select defaults to bypass below about one hv threshold, and the lowest count then gives too little output to climb out. The select's default must be the full chain.

  The fixed sink went with the mirror pull-down, and the lock went with it. In the power-up on the extracted core (powerup, typical, commit 2b103a5) ``vout`` climbs from 0.8 to 1.71 V in 8 us, and a rerun with the gates saved shows ``ms3`` at 0.56 V and ``ms6`` at 0.81 V over the first 0.25 us, so every switch starts off. A DC sweep of one cell of the present select (typical, taps of 0.2 to 1.4 V) holds ``ms`` at 0.94 of tap c or more whenever tap c stands at or above tap a, with ``nbias`` at 0.55 V or at 0 V. With ``nbias`` up and tap a 50 mV above tap c it closes the switch only for taps of 0.5 V and more. The row is still missed, now in the monitor: ``pgood`` rises at 1.1355 V at 1.86 us. In the same rerun ``ready`` is high and ``vref`` sits at 0.328 V from the start, and ``vout`` passes 1.0 V at about 1.25 us while climbing about 0.25 V/us, so the comparator lags its threshold by about 0.5 us on this ramp.

  With the wider select devices (commit 6f9f236) the same power-up held count 3 again, with ``vout`` at 0.732 V after 8 us and every gate near 0 V from the first point. The cause was the operating point, not the select. A transient from it shows ``f3`` to ``f7`` at 0.8 V and ``fz`` at 0 V, because ``tester_present`` latched high at the held 0.8 V, so the shifters forced count 3 and MF pulled every gate down. The deck now starts ``present`` from a nodeset at 0 V, its field state, and the operating point then holds every force line at 0 V and ``ms3`` at 0.457 V (scratch run). The power-up then rises at 1.1033 V at 3.86 us, with ``vout`` at 1.642 V after 8 us (powerup, typical, commit 3caae1d, extracted), 3.3 mV over the limit. The earlier lock on the extracted core had the same signature and may have had the same cause. That the latch can rest high at 0.8 V with ``vddt`` at 0 V is a question for the test path.
- **Unloaded output over 3 V at slow_cold.** In the clean-clone run the extracted core gave 3.437 V at -10 dBm with no load at slow_cold, while the limiter's own bench clamps at 2.851 V with 8 uA there. The limiter's sense divider carries only picoamps at 0 C, and two things held its tap low. Its feed-forward capacitors divided 1 to 17 against the divider's 0.117, so the tap lagged a fast rise of ``vout``. The bottom capacitor is cut from 20 to 13 um square, and the same run read 3.221 V, still falling slowly. The rf deck's 1 Tohm from every node to ground (``rshunt``) also drew picoamps from each divider node, as much as the divider carries. With ``rshunt`` at 100 Tohm the run read 2.830 V (rf, slow_cold, -10 dBm, no load, extracted core), but in the clean-clone run of 795e26d the slow_cold run at -16 dBm lost its precharge (0.27 mV against 2 V) and was void. At 10 Tohm both hold: 2.863 V unloaded at -10 dBm, and 1.554 V with 0.68% tap error at -16 dBm (rf, slow_cold, extracted core, signoff sim at 1bfb3a7 with the change). The limiter margin fell from 58.5 to 49.4 degrees (limiter_loop, slow_cold), against the 45-degree limit.
