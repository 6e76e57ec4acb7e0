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
- **Power-up overshoot of pgood.** pgood rose at 1.158 V on a 1 V/us ramp because of about 160 ns of comparator delay (scratch run from a held 0.8 V). Open at this point.
- **Limiter knee below 2.75 V at fast_hot.** The shunt drew 534 nA at 2.75 V at fast_hot. Open at this point.

Test path
---------

- **Every sck edge shifted twice.** The input bridge's band between ``in_low`` and ``in_high`` passed its output through X, and Icarus takes both 0 to X and X to 1 as rising edges, so no word ever latched. The bridge now has a single threshold at half the rail.
- **Injection high level clipped at 0.36 V.** The transmission gate's PMOS has only 1.2 V of gate drive and saturates. A second NMOS gated at the ``vout`` level carries the high level.
- **tester_present followed vout in the field.** Its inverter's always-on load let the output rise to 0.71 V during a 2 us ``vout`` ramp. It was replaced by a latch with 100 fF cap_cmim coupling, which stays at or below 18 mV.
- **tester_present drew 1.2 uA in test mode.** That current would also load the forced outputs in the rf run. Two diode drops in the release path cut it to 1.5 nA or less.
- **Test-mode runs four times too slow.** A 0.2 ns print step also capped the time step, and XSPICE lowers ``trtol`` to 1. A 2 ns step, ``xtrtol=7`` and looser ``abstol`` and ``chgtol`` cut the time points by a third, with pad readings within 0.2 mV.
- **Injection NMOS conducts on negative rf half-cycles when test_drive is held at 0 V.** At -10 dBm it draws 8.8 uA from ``rf``. In the field the pin floats, and the rf bench keeps the tester's drive output high-impedance. The switch itself is not changed yet.
- **d_cosim does not survive a reset.** After ``reset`` the controller instance reports no inputs or outputs, so a restarted run cannot write the register. The rf bench therefore runs its segments as one transient and rewrites the tester sources with ``alter`` at each ``stop``, without the two-pass restart.
