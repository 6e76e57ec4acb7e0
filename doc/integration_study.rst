Integration method of the RF decks
==================================

Every RF deck (rf, peak, field and powerup) runs trapezoidal integration at 8 points an RF cycle, with the drive prewarped from 915 MHz to 867.47 MHz. The trapezoidal rule with step h responds to a sinusoid of angular frequency w as the circuit would at (2/h) tan(wh/2). At 14 points a cycle that is 1.71% above the drive, so with the plain drive the match and the pump capacitors were simulated as if driven at 930.7 MHz. A drive at 915 MHz times theta/tan(theta), with theta = pi/points, is seen by every reactance at exactly 915 MHz. The step stays at one of ``points`` parts of the drive's period. The decks set the frequency and the step from that one parameter, and the segment script takes both from the deck.

Prewarping is exact for the fundamental only, and at 8 points a simulated microsecond holds 5.2% fewer RF cycles. The step follows the architecture's rule: the references are prewarped runs at 40 and 80 points, which must agree within 0.2%, and a step is kept when it reads PCE within 1% of them at -20 dBm at all three corners. 8 points meet it, at 0.56 of the CPU of 14 points (Points of the prewarped drive, below). The decks ran 14 points before, and the sections after that one were run at 14 points or with the plain drive.

Points of the prewarped drive
-----------------------------

The study deck ran at forced count 3 at -20 dBm at every corner and at forced count 7 at -16 dBm at typical, each for 5 us from one precharge, with the mean of ``vout`` over the last microsecond (extracted core, circuits of commit ea25da7, one thread each). The slow_cold runs hold 1 Tohm from every node (``rshunt=1e12``): at 10 Tohm their operating point dropped the count 3 precharge, and ``vout`` started at 33 mV at every step. The runs shared the 8-core machine with up to 20 other runs, so the CPU column compares only roughly. ``make study`` runs the same list one run at a time.

.. list-table::
   :header-rows: 1

   * - Points a cycle
     - Drive (MHz)
     - -16 dBm, typical (V)
     - -20 dBm, typical (V)
     - -20 dBm, slow_cold (V)
     - -20 dBm, fast_hot (V)
     - CPU at -20 dBm, typical (s)
   * - 8
     - 867.47
     - 1.9652
     - 0.62757
     - 0.46126
     - 0.58123
     - 332
   * - 10
     - 884.70
     - 1.9629
     - 0.62889
     - 0.45900
     - 0.58149
     - 434
   * - 14
     - 899.59
     - 1.9606
     - 0.62890
     - 0.45933
     - 0.58157
     - 595
   * - 40
     - 913.12
     - 1.9592
     - 0.62879
     - 0.45928
     - 0.58157
     - 1628
   * - 80
     - 914.53
     - not run
     - 0.62879
     - 0.45928
     - 0.58158
     - 3172

The runs are not settled and the load is the same in each, so PCE is taken as the square of the output's ratio. The 80-point references agree with 40 points within 0.002% in output. Against either reference, 8 points read the -20 dBm output 0.19% low at typical, 0.43% high at slow_cold and 0.06% low at fast_hot, so PCE is within 0.39%, 0.86% and 0.12%, inside the rule's 1%; at -16 dBm, typical, against 40 points, the output reads 0.31% high (PCE 0.61%). 10 points read within 0.19% and 14 points within 0.07% in every column. 8 points were taken because CI needs the CPU (Design failures, Benches and measurements). In the clean-clone run of 500f07a, at 8 points, the rf run at typical, -16 dBm, settled at count 7 and 1.96268 V, 0.26% above the 1.95767 V of the clean-clone run of 4d06060 at 14 points. At slow_cold the -16 dBm segments of rf and peak, at count 5, ended that run still falling, where the clean-clone run of bf73108 at 14 points had settled them (``signoff/pending``).

Match after the prewarp
-----------------------

The match had been centred with the plain drive, so at 930.7 MHz as the circuit saw it. We stepped its capacitor in the study deck with the prewarped drive at 14 points (extracted core, typical, forced counts as above).

.. list-table::
   :header-rows: 1

   * - Match capacitor (um a side, about fF)
     - vout at -16 dBm, count 7 (V)
     - vout at -20 dBm, count 3 (V)
   * - 4.05, 25
     - 1.9010
     - 0.49715
   * - 4.50, 31
     - 1.9242
     - 0.53135
   * - 4.95, 37
     - 1.9421
     - 0.56081
   * - 5.35, 44
     - 1.9527
     - 0.57986
   * - 5.75, 50
     - 1.9570
     - 0.58953
   * - 6.20, 58
     - 1.9527
     - 0.58616
   * - 6.60, 66
     - 1.9394
     - 0.56793

The match capacitor is now 50 fF. The runs used commit 5e987dd (the select before its last rework) with only the capacitor changed.

Decks that pass a hard digital edge (monitor, startup, iq, limiter loop, testmode) keep gear, where the 915 MHz drive is absent or the drive is 50 MHz.

Study
-----

The deck ``benches/study.sp`` runs the rf deck's harvest path (match, core, storage, monitor, limiter, test switches and shifter stand-ins, 1 Mohm) at typical for 5 us from one precharge, and takes the mean of ``vout`` over the last microsecond. The run is not settled, so the figures compare methods on one trajectory and are not output figures of the design. ``make study`` runs it on the extracted core. Each power runs at a forced count, count 7 at -16 dBm and count 3 at -20 dBm, so that the select cannot take another count when the method changes. The Ms gates were read in every run: at count 7 each sat at the tap above it (every bypass off), and at count 3 each sat within 25 mV of 0 V (every bypass on). The prewarped runs at 14 and 40 points also agree on every tap within 0.1 mV.

The runs used the core of commit 2b103a5 and the study deck of commit 36709e3 (extracted core, typical, one thread each). The rectifier select was being reworked at the same time, so these figures hold for this core, and the study should be run again on the reworked one.

.. list-table::
   :header-rows: 1

   * - Method
     - Points a cycle
     - Drive (MHz)
     - vout at -16 dBm (V)
     - CPU (s)
     - vout at -20 dBm (V)
     - CPU (s)
   * - trapezoidal
     - 14
     - 915
     - 1.9439
     - 163
     - 0.56669
     - 150
   * - trapezoidal, trtol 1
     - 14
     - 915
     - 1.9280
     - 286
     - 0.5450
     - 243
   * - trapezoidal, xmu 0.4
     - 14
     - 915
     - 1.3382
     - 155
     - 0.3295
     - 150
   * - trapezoidal, prewarped
     - 14
     - 899.59
     - 1.9010
     - 156
     - 0.49715
     - 154
   * - trapezoidal, prewarped
     - 40
     - 913.12
     - 1.9008
     - 440
     - 0.49718
     - 441
   * - trapezoidal
     - 40
     - 915
     - 1.9076
     - 439
     - 0.50673
     - 436
   * - gear
     - 80
     - 915
     - 1.9063
     - 866
     - 0.50565
     - 846

We take trapezoidal at 40 points, prewarped, as the reference. Against it, the deviations in ``vout`` are as follows (PCE deviates by about twice as much).

.. list-table::
   :header-rows: 1

   * - Setting
     - -16 dBm
     - -20 dBm
     - CPU against trapezoidal at 14
   * - trapezoidal at 14
     - +2.27%
     - +13.98%
     - 1
   * - trtol 1 at 14
     - +1.43%
     - +9.62%
     - 1.6 to 1.75
   * - xmu 0.4 at 14
     - -29.6%
     - -33.7%
     - 1
   * - prewarped at 14
     - +0.01%
     - -0.01%
     - 0.96 to 1.03
   * - trapezoidal at 40
     - +0.36%
     - +1.92%
     - 2.7 to 2.9
   * - gear at 80
     - +0.29%
     - +1.70%
     - 5.3 to 5.6

The error of the plain trapezoidal rule is almost entirely frequency warping. Prewarped, 14 points agree with 40 points within 0.01% at both powers, where the plain rule moved by 14% at -20 dBm. The output at -20 dBm is the more sensitive, which fits a match of higher Q at the rectifier's higher input resistance at that power. At 40 points the plain rule still warps by 0.21%, and gear at 80 points evidently errs by about as much. Both read the output 1.7 to 1.9% high at -20 dBm and 0.3% high at -16 dBm, so the former reference (plain trapezoidal at 40 points with gear at 80) is itself outside 1% of PCE at -20 dBm. The two agree with each other within 0.21% only because their errors have about the same sign and size.

Against the former reference, prewarped 14 points read the output 0.35% and 0.28% low at -16 dBm (PCE 0.7% and 0.6% low) and 1.9% and 1.7% low at -20 dBm (PCE 3.8% and 3.4% low). We judge the method against the prewarped reference, because the former reference keeps the warping of its own step.

Settings tried
~~~~~~~~~~~~~~

- Plain trapezoidal at 14 points (the setting before the prewarp): +2.27% and +13.98%.
- trtol 1 instead of 7: the error falls to +1.43% and +9.62% at 1.6 to 1.75 times the CPU. At the default of 7 the truncation check never shortened a step (64,059 time points, exactly 14 a cycle), and the points that trtol 1 adds (82,000 to 86,000 in all) leave most of the warping in place.
- xmu 0.4: the backward-Euler share damps the match and reads the output 30 to 34% low.
- Prewarped drive at 14 points: within 0.01% of the prewarped reference at both powers, at the same CPU. This was the setting of the RF decks until the points study above.

Effect on the rf deck
~~~~~~~~~~~~~~~~~~~~~

The rf deck ran at -16 dBm into 1 Mohm, typical, on the extracted core, with the decks of commit af3b9ec and with those of commit 2b103a5 (plain drive).

.. list-table::
   :header-rows: 1

   * - Drive
     - vout (V)
     - PCE (%)
     - Count
     - Forced count 6 (V)
     - Simulated (us)
     - CPU (s)
   * - 915 MHz, plain
     - 1.9394
     - 14.977
     - 7
     - 1.7752
     - 9
     - 307
   * - 899.59 MHz, prewarped
     - 1.8906
     - 14.111
     - 7
     - 1.7027
     - 12.005
     - 397

Both runs settled at count 7 (drift 0.066% plain, 0.012% prewarped). The prewarped output is 2.5% lower and PCE 5.8% lower, against 2.2% between the same two drives in the study, where the run is not settled. The prewarped run cost 33.1 CPU-s a simulated microsecond against 34.1, but its forced count 6 segment needed one more settling pass, so the run as a whole cost 29% more. Every rf, peak and field figure taken with the plain drive reads high by about this much at -16 dBm and by up to about 14% in output at -20 dBm.

Two rows near their limits were run again at fast_hot with the decks of commit af3b9ec (extracted core).

- peak: PCE at -16 dBm 11.683% (1.7275 V), the peak of the three powers, against 12.16% with the plain drive in the last full run, so the peak PCE row (at least 12%) is missed at fast_hot. The run cost 496 CPU-s. Its input figures (3.628 kohm, 0.3262 pF) should not be used yet, because the peak measurement takes its phasors at 915 MHz while the drive runs at 899.59 MHz.
- rf at -20 dBm into 1 Mohm: the self-selecting segment was still climbing after its third settling pass (windows 0.8267, 0.8279 and 0.8292 V, drift 0.159%), so the run printed no output. With the plain drive the same run read 1.004 V. The run cost 451 CPU-s.

Earlier runs
------------

First cut
~~~~~~~~~

The first run used the core of the first cut with 10 pF of storage, self-selecting from a seven-stage precharge (schematic, plain drive).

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

Gear at 20 points read 4.5% low at -16 dBm and 7.1% low at -20 dBm, and trapezoidal at 14 points was chosen.

Core of commit 2eb3e11
~~~~~~~~~~~~~~~~~~~~~~

The second run used the core with the reference-biased select and 5 pF of storage (commit 2eb3e11, before the match capacitor was cut by 56 fF), self-selecting from a seven-stage precharge (plain drive). 28 points ran apart from the study script, with ``--at points=28``.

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

The error fell steadily with the step, which the warping above explains.
