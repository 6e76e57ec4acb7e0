Crossings
=========

Each block's shortest bench runs once at four crossings of the specification's ranges, outside CI, with ``make crossings`` (``benches/crossings.tcl`` on ``benches/crossings.toml``). All figures here come from the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - slow_cold
     - ss
     - 1.08
     - 0
     - wcs
   * - fast_hot_low
     - ff
     - 1.08
     - 70
     - bcs
   * - slow_bcs
     - ss
     - 1.08
     - 0
     - bcs
   * - fast_wcs
     - ff
     - 1.32
     - 70
     - wcs

Monitor, reference, limiter and start-up clamp
----------------------------------------------

These four blocks ran on the design of commit c8df8eb (``tclsh benches/crossings.tcl monitor reference limiter clamp``). Fifteen of the sixteen runs meet every row that their bench carries.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - pgood rise (V)
     - 1.0104
     - 0.9755
     - 0.9661
     - 0.9751
   * - pgood hysteresis (mV)
     - 102.8
     - 115.6
     - **59.4**
     - 115.0
   * - reference settling (us)
     - 176.2
     - 101.0
     - 126.8
     - 145.3
   * - limiter phase margin (deg)
     - 71.5
     - 58.5
     - 71.4
     - 51.9
   * - clamp with 8 uA (V)
     - 2.851
     - 2.911
     - 2.851
     - 2.911
   * - limiter current at 2.75 V (nA)
     - 218.5
     - 155.3
     - 218.5
     - 155.3
   * - start-up clamp peak (V)
     - 3.079
     - 3.237
     - 3.079
     - 3.237
   * - start-up clamp current (nA)
     - 24.0
     - 22.3
     - 24.0
     - 22.3

The monitor misses its hysteresis at slow_bcs (59.4 mV against 70 mV): the bcs resistors move the rise down to 0.966 V while the fall stays at 0.907 V. The case stands in ``signoff/pending`` beside the hysteresis spread with mismatch.

The whole limiter draws 155 to 218 nA at 2.75 V, which the peak PCE at -12 dBm and above pays for.

Core and test path
------------------

The core's rf run at -20 dBm into 1 Mohm and the testmode run ran on the design of commit d12954a (``tclsh benches/crossings.tcl core test_path``), before the select was reworked for the extracted wiring. All eight runs fail.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - rf at -20 dBm, self-selecting drift left (%)
     - 39.8
     - 2.1
     - 13.4
     - 1.9
   * - testmode rf swing (V peak to peak)
     - 1.120
     - 1.093
     - 1.120
     - 1.103
   * - forced tap, count 3 (V)
     - 0.793
     - 0.650
     - 0.804
     - 0.591
   * - forced tap, count 7 (V)
     - 0.919
     - 0.957
     - 0.898
     - 1.002
   * - injection switch stress (%)
     - 68.5
     - 68.4
     - 68.4
     - 79.0
   * - testmode stress (%)
     - 56.8
     - 54.4
     - 55.8
     - 56.0

No rf run settled, so none printed an output or a tap error. No testmode run printed a pad error, because every count but count 7 at fast_wcs leaves its tap under 1 V, the same failure as at the three main corners (``test_pad`` in ``signoff/pending``).
