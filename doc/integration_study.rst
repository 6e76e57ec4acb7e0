Integration method of the RF decks
==================================

Every RF deck runs trapezoidal integration at 14 points an RF cycle. Gear damps the 915 MHz drive numerically and reads the output low, and trapezoidal integration converges from fewer points.

Study
-----

The deck ``benches/study.sp`` runs the harvest core of the first cut (match, core, 10 pF of storage, monitor, limiter and 1 Mohm) at typical for 5 us from one precharge, and takes the mean of ``vout`` over the last microsecond. The run is not settled, so the figures compare methods on one trajectory and are not output figures of the design. ``make study`` runs it (schematic, ``signoff sim benches/study.toml study``). The figures below come from that run of the first-cut core.

.. list-table::
   :header-rows: 1

   * - Method
     - Points a cycle
     - vout at -16 dBm (V)
     - CPU (s)
     - vout at -20 dBm (V)
     - CPU (s)
   * - trapezoidal
     - 10
     - 1.7100
     - 112
     - 0.9335
     - 99
   * - trapezoidal
     - 14
     - 1.7317
     - 141
     - 0.9460
     - 134
   * - trapezoidal
     - 20
     - 1.7353
     - 173
     - 0.9437
     - 182
   * - trapezoidal
     - 40
     - 1.7361
     - 360
     - 0.9388
     - 359
   * - gear
     - 20
     - 1.6580
     - 167
     - 0.8724
     - 175
   * - gear
     - 80
     - 1.7244
     - 672
     - 0.9414
     - 638

We take trapezoidal at 40 points as the reference. Gear converges toward it from below as its step shrinks (1.658 V at 20 points, 1.724 V at 80 at -16 dBm), which is the numerical damping of the method. Gear at 20 points, which every first-cut RF deck used, reads 4.5% low at -16 dBm and 7.1% low at -20 dBm, so PCE read 9 to 14% low.

Against the reference, trapezoidal at 14 points reads the output 0.25% low at -16 dBm (PCE 0.5% low) and 0.77% high at -20 dBm (PCE 1.5% high). At 20 points the figures are 0.05% low and 0.52% high. At -20 dBm the first-cut select hunts between counts, so the four trapezoidal runs there follow slightly different selections, and their spread is not the integration error alone. We keep 14 points, which costs 0.37 of the reference's CPU, and take the -20 dBm comparison again on the redesigned core.

Decks that pass a hard digital edge (monitor, startup, iq, limiter loop, testmode) keep gear, where the 915 MHz drive is absent or the drive is 50 MHz.
