# lomtap

lomtap is a 915 MHz RF-to-DC harvester hard macro on IHP SG13G2, the supply of a batteryless sensor chip. It takes -24 to -10 dBm from a 50 ohm antenna feed over 0 to 70 C and delivers a harvested output `vout` with a power-good flag. Its rectifier has three fixed and four variable full-wave PMOS Dickson stages and selects its own number of stages with the bypass switches Ms3 to Ms6 (Md3 to Md6, which diode-connect the last active device, act only on a count forced in test), so PCE stays near its peak over a wide input span.

```
 rf_in --[L, Q 30, off-core]--+-- rf --> rect_core: 3 fixed + 4 variable stages, v1..v7 --> Ms3..Ms6 --> vout --+-- storage 5 pF 
                         match |                    Md3..Md6, count overrides                                 +-- limiter (hv shunt)
                         C_m  ===  test_drive --[inject]--+                                                   +-- mon_ref + mon_cmp --> pgood
                                                                                                               +-- discharge (test only)
                                                                                                               +-- testmux: v3..v7 --> test_pad
 vddt, test_rstn, test_csn, test_sck, test_sdi --> test_ctrl (SystemVerilog, lv cells) --> lshift x12 (hv), gated by tester_present
```

## Results

The rectifier core is drawn (`layout/rect_core.tcl`): 18,905 um2, DRC clean in the kit's KLayout decks and LVS matched (`signoff run signoff/rect_core.toml`, SIGNOFF PASS). Every bench that holds `rect_core` simulates its extracted netlist. The figures below come from one clean-clone run of `.ci/run` at commit 47a8775 on 8 cores (empty HOME), whose `signoff run signoff/lomtap.toml` ended in SIGNOFF OPEN: every row that is not met is listed in `signoff/pending`. The complete table is written to `build/signoff/lomtap/spec/table.md`. The RF decks drive at 899.59 MHz, which trapezoidal integration at 14 points a cycle shows every reactance as 915 MHz (Integration method of the RF decks), and the match is centred on that drive.

| Row | Limit | Result (worst, corner) |
|---|---|---|
| Peak PCE into 1 Mohm (peak, extracted core) | at least 12% | 12.34% (fast_hot) to 15.09% (typical), met |
| Output at -20 dBm (rf) | at least 0.8 V | 0.308 V (slow_cold, count 3), 0.685 V (typical, count 3), 1.002 V (fast_hot, count 7), missed; the slow_cold run printed no value, because a forced neighbour had not settled |
| Tap error at -20, -16, -12 and -10 dBm (rf) | at most 5% | 0.0003 to 0.0004% in every run from -16 to -10 dBm that gave a value and at -20 dBm fast_hot, 5.62% at -20 dBm (typical), missed; no value at -20 and -16 dBm at slow_cold, where a forced neighbour had not settled |
| Tap error at -16 dBm, 3 mismatch samples | at most 5% | 0.0003%, met |
| Stress through the -10 dBm power-up (field) | at most 100% | 85.8% unloaded (fast_hot), met |
| Output at -10 dBm with no load (rf) | at most 3.0 V | 2.269 to 2.862 V (slow_cold worst), met |
| Harvest at -12 dBm (field, pgood) | 1 | 1 at every corner, met |
| Field levels of the shifters at -12 dBm and through the power-up | at most 50 mV | 5.66 mV and 6.98 mV (fast_hot), met |
| Power-good rise in the whole-macro power-up | 0.9 to 1.1 V | 1.1017 V (typical), missed |
| Pad against tap (testmode) | at most 10 mV | no value: the sequence holds each count for 6 us from 0 V, and no count settles in that time; missed, with the settled single counts under Production test |
| Drift at the pad read (own row, testmode) | at most 0.1 mV/us | 30.6 to 102.4 mV/us in the 6 us holds (CI run of 710d668), missed |
| Power-good rise, hysteresis, rise with mismatch | | 0.972 to 1.035 V, 102.5 to 116.5 mV, 0.945 to 1.024 V, met |
| Hysteresis with 10 mismatch samples (own row) | 70 to 130 mV | 80.2 to 106.4 mV, met |
| Monitor and limiter current at 1.2 V | at most 200 nA | 133.4 nA, met |
| Reference settling, limiter phase margin | 1000 us, 45 deg | 124.5 us, 49.6 deg (slow_cold), met |
| Start-up clamp peak and current (own rows) | 3.3 V, 30 nA | 3.237 V, 24.0 nA, met |
| Controller bench failures | 0 | 0, met |

The five select cells drew at most 18.2 nA in the rf runs at typical (-20 dBm), against 20 nA, and 5.7 nA at fast_hot, against 40 nA.

CPU of each bench in that run, summed over its runs (`cpu_s`): rf 8,750 s over 18 runs, peak 2,235 s over 3, field 2,215 s over 5, powerup 549 s, testmode 388 s over 3, monitor 231 s over 13, limiter_loop 134 s over 3, startup 26 s over 3, clamp_startup 12 s over 3, iq 3 s, the drawn core's configuration about 20 s. The total is about 242 CPU-min, over the 200 CPU-min budget, and stands in `signoff/pending`. The two slow_cold rf runs at -20 and -16 dBm cost 21 and 19 CPU-min, because a forced neighbour ran to the end of its passes unsettled. No run held more than 299 MB (`memory_mb`).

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
4. Wait until pad and tap have settled, their mean over 3 us moving less than 0.1 mV/us against the 3 us before, then read the pad averaged over 3 us.
5. Stop the drive and write the same count with the discharge code and inject_en clear (0x99, 0xA1, 0xA9, 0xB1 and 0xB9 for counts 3 to 7). After 2 us `vout` has fallen below 1.5 V (to about 0.6 V, where the discharge switch runs out of gate drive). Go on at step 2 with the next count.

The count only changes with the drive stopped and `vout` discharged, so no stage sees `vout` across its lv devices.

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
