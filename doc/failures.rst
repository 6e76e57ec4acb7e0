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
