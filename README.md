# lomtap

lomtap is a 915 MHz RF-to-DC harvester hard macro on IHP SG13G2, the supply of a batteryless sensor chip. Its specified input range is -24 to -10 dBm from a 50 ohm antenna feed over 0 to 70 C, and it delivers a harvested output `vout` with a power-good flag. The output at -20 dBm misses the specification (0.680 V at typical, where the sign-off run gives no figure because a forced neighbour did not settle; listed in `signoff/pending`) and at typical already stands under the power-good rise, so the bottom of the range gives no usable output; no bench runs below -20 dBm. Its rectifier has three fixed and four variable full-wave PMOS Dickson stages and selects its own number of stages with the bypass switches Ms3 to Ms6 (Md3 to Md6, which diode-connect the last active device, act only on a count forced in test), to hold PCE near its peak as the input changes. The transistor runs already give a span well short of the specification's 8 dB: at typical, PCE stays at or above 80% of its peak over at most 6 dB (Span, below).

```
 rf_in --[L, Q 30, off-core]--+-- rf --> rect_core: 3 fixed + 4 variable stages, v1..v7 --> Ms3..Ms6 --> vout --+-- storage 5 pF 
                         match |                    Md3..Md6, count overrides                                 +-- limiter (hv shunt)
                         C_m  ===  test_drive --[inject]--+                                                   +-- mon_ref + mon_cmp --> pgood
                                                                                                               +-- discharge (test only)
                                                                                                               +-- testmux: v3..v7 --> test_pad
 vddt, test_rstn, test_csn, test_sck, test_sdi --> test_ctrl (SystemVerilog, lv cells) --> lshift x12 (hv), gated by tester_present
```

## Results

The rectifier core is drawn (`layout/rect_core.tcl`): 18,905 um2, DRC clean in the kit's KLayout decks and LVS matched (`signoff run signoff/rect_core.toml`, SIGNOFF PASS). Every bench that holds `rect_core` simulates its extracted netlist. The figures below come from one clean-clone run of `.ci/run` at commit 500f07a on 8 cores (empty HOME, 81 minutes, the machine otherwise idle), whose `signoff run signoff/lomtap.toml` ended in SIGNOFF OPEN: every row that is not met is listed in `signoff/pending`. The complete table is written to `build/signoff/lomtap/spec/table.md`. The RF decks drive at 867.47 MHz, which trapezoidal integration at 8 points a cycle shows every reactance as 915 MHz; the integration study keeps that step within 0.86% of PCE at 80 points at -20 dBm at every corner (Integration method of the RF decks). The match was centred at 14 points on the same correction.

| Row | Limit | Result (worst, corner) |
|---|---|---|
| Peak PCE into 1 Mohm (peak, extracted core) | at least 12% | 12.37% (fast_hot) and 15.34% (typical), met; no value at slow_cold, whose -16 dBm segment was still falling at count 5 after its last pass (listed) |
| Output at -20 dBm (rf) | at least 0.8 V | no value, missed: at typical the run settled at 0.680 V (count 3), but its forced count 4 had not settled, so the measurement stopped and the run counts as giving none; at slow_cold the self-selecting segment had not settled (7.2% drift), and at fast_hot a forced segment lost its precharge twice, which voids the run |
| Tap error at -20, -16, -12 and -10 dBm (rf) | at most 5% | 0.0003 to 0.0005% from -16 to -10 dBm; no value at -20 dBm at any corner (at typical the forced count 4 had not settled) nor at -16 dBm slow_cold (count 5, not settled), missed |
| Tap error at -16 dBm, 3 mismatch samples | at most 5% | 0.0003%, met |
| Stress through the -10 dBm power-up (field) | at most 100% | 84.2% unloaded, 80.6% loaded (fast_hot), met |
| Output at -10 dBm with no load (rf) | at most 3.0 V | 2.269 to 2.863 V (slow_cold worst), met |
| Harvest at -12 dBm (field, pgood) | 1 | 1 at every corner, met |
| Field levels of the shifters at -12 dBm and through the power-up | at most 50 mV | 5.82 mV and 7.23 mV (fast_hot), met |
| Power-good rise in the whole-macro power-up | 0.9 to 1.1 V | no value: the 0.8 V start at -16 dBm is void, because its operating point latches `tester_present` high, which forces count 3 (`vout` held at 0.735 V, typical); missed. The 1.1017 V of the clean-clone run of f3222b4 came from that 0.8 V start with the reference already running (nodeset). From 0 V the reference must start itself and pgood waits for `ready`, so pgood rises well above 1.1 V, which fails (`signoff/pending`) |
| Pad against tap (testmode) | at most 10 mV | no value: the sequence holds each count for 6 us from 0 V, and no count settles in that time; missed, with the settled single counts under Production test |
| Drift at the pad read (own row, testmode) | at most 0.1 mV/us | 29.3 to 105.7 mV/us in the 6 us holds, missed |
| Power-good rise, hysteresis, rise with mismatch | | 0.972 to 1.035 V, 102.5 to 116.5 mV, 0.945 to 1.024 V, met |
| Hysteresis with 10 mismatch samples (own row) | 70 to 130 mV | 80.2 to 106.4 mV, met |
| Monitor and limiter current at 1.2 V | at most 200 nA | 133.4 nA, met |
| Reference settling, limiter phase margin | 1000 us, 45 deg | 124.5 us, 49.6 deg (slow_cold), met |
| Start-up clamp peak and current (own rows) | 3.3 V, 30 nA | 3.237 V, 24.0 nA, met |
| Controller bench failures | 0 | 0, met |

The five select cells drew at most 19.553 nA in the rf runs at typical (-20 dBm), within their 20 nA budget, and 7.6 nA at fast_hot, against 40 nA; the -20 dBm runs at slow_cold and fast_hot gave no value (listed).

Span. The span row judges the Verilog-A model, which is not built. The rf and peak runs of that clean-clone run (extracted core, PCE into 1 Mohm) already give a span well short of its 8 dB. At typical PCE is 4.67% at -20 dBm, 15.34% at -16, 14.01% at -14, 11.09% at -12 and 7.77% at -10 dBm; 80% of the peak is 12.27%, reached only at -16 and -14 dBm, while -20 and -12 dBm read 30% and 72% of the peak. With PCE falling away from its peak between the points run, the span at typical is at most 6 dB (-19 to -13 dBm). At fast_hot the peak is 12.37% at -16 dBm, -14 dBm reads 77% of it and -12 dBm 55%, and the -20 dBm run was void. At slow_cold peak gave no value; rf reads 12.18% at -12 dBm and 7.93% at -10 dBm. At 14 points (clean-clone run of bf73108) the slow_cold span was at most 4 dB. No point between those listed was run.

CPU of each bench in that run, summed over its runs (`cpu_s`): rf 13,011 s over the 17 runs that printed it (the void fast_hot -20 dBm run stops before its CPU line), testmode 5,886 s over 3, field 4,295 s over 5, peak 3,965 s over 3, powerup 987 s, monitor 527 s over 13, limiter_loop 304 s over 3, startup 58 s over 3, clamp_startup 23 s over 3, iq 8 s. The total is 29,066 CPU-s, about 484 CPU-min, against the 200 CPU-min budget, and 18 runs took over 10 CPU-min, the longest 33.5 (testmode, slow_cold), 32.8 (peak, slow_cold), 32.4 and 32.2 (testmode) and 32.1 CPU-min (rf, slow_cold, -16 dBm); both stand in `signoff/pending`. No run held more than 239 MB (`memory_mb`). This host runs ngspice about 3 to 4.5 times slower than the one of the clean-clone run of bf73108, which summed about 198 CPU-min at 14 points a cycle; at 14 points the clean-clone runs of 0db9c39 and 4d06060 on this host left six and nine RF runs at signoff's former 30-minute wait without a value, and the landing run of 4d06060 failed after 7003 s. The RF benches now wait an hour a run. The rows of `testmode` come last, so its runs start last: in this run they started 46 minutes in and ended the run.

## Production test

A tester screens the macro without an RF source. It powers `vddt` (1.08 to 1.32 V), writes the test register over the serial pins, drives `test_drive` with a 1.2 V, 50 MHz square wave through 50 ohm and reads the routed tap at `test_pad`, loaded by 1 Gohm and 10 pF. `rf_in` stays open and `vout` unloaded. A word is framed by `test_csn` low, `test_sdi` is sampled on the rising edge of `test_sck`, MSB first, and the word takes effect when `test_csn` rises.

| Bits | Name | Meaning |
|---|---|---|
| 7 | test_en | test mode, multiplexer enabled |
| 6 | inject_en | injection switch closed |
| 5:3 | count | 0 self-selecting, 3 to 7 forced, 1 and 2 taken as 0 |
| 2:0 | tap | 3 to 7 routes tap vk to `test_pad`, 1 discharges `vout` (with test_en), other values release the pad |

`testmode` runs the sequence below for counts 7, 3, 4, 5 and 6, holding each count for 6 us, which the CPU budget of a CI run allows. `make screen` runs steps 1 to 4 for one count at a time from 0 V, waiting up to 400 us, at typical, slow_cold and fast_hot.

1. Raise `vddt` and pulse `test_rstn` low.
2. Write count k with test_en, inject_en and tap k: 0xDB, 0xE4, 0xED, 0xF6 and 0xFF for counts 3 to 7.
3. Start the drive after `test_csn` has risen. The drive starts and stops in its low half.
4. Wait until pad and tap have settled, their mean over 3 us moving less than 0.1 mV/us against the 3 us before, then read the pad averaged over 3 us. From 0 V a count settled 60 to 200 us after the drive started at typical and fast_hot, and counts 3 and 4 after 285 and 295 us at slow_cold. slow_cold counts 5 to 7 were still rising 0.5 to 1.1 mV/us after 400 us. Until a count settles the pad lags its rising tap by about 2 us.
5. Stop the drive and write the same count with the discharge code and inject_en clear (0x99, 0xA1, 0xA9, 0xB1 and 0xB9 for counts 3 to 7). After 2 us `vout` has fallen below 1.5 V (to about 0.6 V, where the discharge switch runs out of gate drive). Go on at step 2 with the next count.

The count only changes with the drive stopped and `vout` discharged, so no stage sees `vout` across its lv devices.

Readings of the fifteen runs that `make screen` makes, started here one at a time with its options, at commit 1d51e7e (testmode, one count from 0 V, extracted core). The count read back from the force lines matched the forced count in every run.

| Corner | Count | Read after the drive starts | Tap | vout | Pad minus tap |
|---|---|---|---|---|---|
| typical | 3 | 79.5 us | 0.697 V | 0.824 V | -0.22 mV |
| typical | 4 | 99.5 us | 1.074 V | 1.100 V | -0.23 mV |
| typical | 5 | 154.5 us | 1.491 V | 1.500 V | -0.34 mV |
| typical | 6 | 159.5 us | 1.898 V | 1.902 V | -0.45 mV |
| typical | 7 | 179.5 us | 2.225 V | 2.225 V | -0.34 mV |
| fast_hot | 3 | 194.5 us | 0.506 V | 0.721 V | -0.68 mV |
| fast_hot | 4 | 59.5 us | 0.797 V | 0.866 V | +0.10 mV |
| fast_hot | 5 | 199.5 us | 1.136 V | 1.151 V | -0.53 mV |
| fast_hot | 6 | 159.5 us | 1.480 V | 1.485 V | -0.17 mV |
| fast_hot | 7 | 59.5 us | 1.578 V | 1.578 V | -0.12 mV |
| slow_cold | 3 | 284.5 us | 0.399 V | 0.752 V | +0.28 mV |
| slow_cold | 4 | 294.5 us | 1.045 V | 1.060 V | -0.25 mV |
| slow_cold | 5 | not settled at 400 us, still rising 0.58 mV/us | 1.487 V | 1.492 V | -1.25 mV |
| slow_cold | 6 | not settled at 400 us, still rising 0.52 mV/us | 1.849 V | 1.851 V | -1.17 mV |
| slow_cold | 7 | not settled at 400 us, still rising 1.07 mV/us | 2.016 V | 2.016 V | -2.12 mV |

## Use

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make` | builds every view (netlists from the xschem leaves, the controller for Icarus and `d_cosim`) and runs the whole macro at -16 dBm into 1 Mohm at typical, printing vout, PCE and the selected count |
| `make test` | draws the core, runs the tcltest cases, then `signoff run signoff/rect_core.toml` and `signoff run signoff/lomtap.toml`, whole |

`make screen` runs each forced count alone from 0 V at the three corners until its pad reading settles or 400 us have passed (`SCREEN_HOLD`), several CPU-hours in all, and writes `build/screen.txt`. `make layout` draws the core with Magic and writes its LVS schematic, `make crossings` runs each block's shortest bench at the four crossings (recorded in Crossings), and `make study` runs the integration study. `make powerstep` steps the core from -24 to -10 to -24 dBm in 1 dB steps at typical and records the selected count against the best forced count in a power-step note. It is too long for CI, and it has not been run yet: at the present cost of a core run it needs several CPU-hours.

The project needs the machine's `signoff` command, which is its sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints. The kit is found through `PDK_ROOT`, and the tools used are ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout's Python module (`PYTHON_EXE`), tclsh with tcllib, and make.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and the netlist script |
| `spice/` | `rect_core`, the top `lomtap`, the off-core inductor model |
| `rtl/` | test controller, its Icarus bench and build script |
| `layout/` | Magic script of the drawn `rect_core`, its LVS schematic script, the own rule script (LU.a, LU.b, wide-metal spacing) and the plot script |
| `benches/` | ngspice decks and command benches |
| `meas/` | PCE, settling, tap error, stress and CPU measurements (Tcl) |
| `tests/` | tcltest cases of the measurements and of the own rule script, bad layout cases, planted faults |
| `signoff/` | configurations of the macro and of the drawn core, locked limits copy, `pending` |
| `doc/` | design review tables, design failures, integration study, crossings, layout plot |
