Integration method of the RF decks
==================================

Every RF deck runs trapezoidal integration at 14 points an RF cycle. Gear damps the 915 MHz drive numerically and reads the output low at 20 points, and trapezoidal integration converges from fewer points. On the present core, 14 points read the output high, and that error is open (below).

Study
-----

The deck ``benches/study.sp`` runs the harvest core (match, core, storage, monitor, limiter and 1 Mohm) at typical for 5 us from one precharge, and takes the mean of ``vout`` over the last microsecond. The run is not settled, so the figures compare methods on one trajectory and are not output figures of the design. ``make study`` runs it (schematic, ``signoff sim benches/study.toml study``). We take trapezoidal at 40 points and gear at 80 as the reference.

First cut
~~~~~~~~~

The first run used the core of the first cut with 10 pF of storage.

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

Gear converges toward the reference from below as its step shrinks, which is the numerical damping of the method. Gear at 20 points, which every first-cut RF deck used, read 4.5% low at -16 dBm and 7.1% low at -20 dBm, so PCE read 9 to 14% low. Trapezoidal at 14 points read the output 0.25% low at -16 dBm and 0.77% high at -20 dBm, and we chose it at 0.37 of the reference's CPU.

Present core
~~~~~~~~~~~~

The second run used the core with the reference-biased select and 5 pF of storage (commit 2eb3e11, before the match capacitor was cut by 56 fF).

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
     - 2.1888
     - 125
     - 0.8624
     - 120
   * - trapezoidal
     - 14
     - 2.1724
     - 177
     - 0.8103
     - 146
   * - trapezoidal
     - 20
     - 2.1556
     - 219
     - 0.7668
     - 207
   * - trapezoidal
     - 28
     - 2.1457
     - 300
     - 0.7423
     - 301
   * - trapezoidal
     - 40
     - 2.1399
     - 435
     - 0.7282
     - 403
   * - gear
     - 20
     - 2.1043
     - 218
     - 0.7485
     - 191
   * - gear
     - 80
     - 2.1386
     - 775
     - 0.7264
     - 773

The two references agree within 0.06% at -16 dBm and 0.24% at -20 dBm. Against trapezoidal at 40 points, 14 points now read the output 1.5% high at -16 dBm and 11.3% high at -20 dBm, 20 points 0.73% and 5.3% high, and 28 points 0.27% and 1.9% high (28 points ran apart from the study script, with ``--at points=28``). The error falls steadily with the step, so it is the method and not a change of selection alone. No step short of 40 points keeps PCE within 1% of the reference at -20 dBm on this core.

The RF decks keep 14 points, because 40 points would cost about 2.5 times the CPU of every RF run, and the whole sign-off run is already over its CPU budget at 14. Every rf, peak and field figure of the present core therefore reads high, by about 1.5% in output at -16 dBm and up to about 11% at -20 dBm. This stands in ``signoff/pending`` as open.

Decks that pass a hard digital edge (monitor, startup, iq, limiter loop, testmode) keep gear, where the 915 MHz drive is absent or the drive is 50 MHz.
