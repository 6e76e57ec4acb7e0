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

The rectifier core is drawn (`layout/rect_core.tcl`): 18,905 um2, DRC clean in the kit's KLayout decks and LVS matched (`signoff run signoff/rect_core.toml`, SIGNOFF PASS). Every bench that holds `rect_core` simulates its extracted netlist. The figures below come from one clean-clone run of `.ci/run` on 8 cores (empty HOME), whose `signoff run signoff/lomtap.toml` ended in SIGNOFF FAIL: the powerup run and the two field stress runs on the extracted core gave no value and were not yet listed. They are listed now in `signoff/pending`, with every other row that is not met. The complete table is written to `build/signoff/lomtap/spec/table.md`.

| Row | Limit | Result (worst, corner) |
|---|---|---|
| Peak PCE into 1 Mohm (peak, extracted core) | at least 12% | 12.16% (fast_hot) to 15.04% (typical), met |
| Tap error at -16 dBm, 3 mismatch samples | at most 5% | 0.0003%, met |
| Harvest at -12 dBm (field, pgood) | 1 | 1 at every corner, met |
| Field levels of the shifters at -12 dBm | at most 50 mV | 5.85 mV (fast_hot), met |
| Output at -10 dBm with no load (rf) | at most 3.0 V | 2.266 to 2.863 V (slow_cold worst), met in a later clean-clone run (3d55321) |
| Output at -20 dBm, tap error at -20 dBm (rf) | 0.8 V, 5% | no value in that run; from the seven-stage start with the wider select (single rf runs, extracted core) 0.641 V and 8.36% at typical, missed (commit 62071d5), 1.015 V and 0.0004% at fast_hot, met (commit 3caae1d), and no value at slow_cold, where the chain falls to 0.38 V and a settling pass loses its operating point (commit d3feeed) |
| Stress and field levels through the -10 dBm power-up (field) | 100%, 50 mV | 91.1% unloaded, 8.26 mV, met in later clean-clone runs (795e26d, 3d55321) |
| Power-good rise in the whole-macro power-up | 0.9 to 1.1 V | no value on the extracted core in that run; 1.1033 V in a later `signoff sim` run (typical, commit 3caae1d), missed by 3.3 mV |
| Pad against tap (testmode) | at most 10 mV | no value in that run; 2.621 mV (typical) in later `signoff sim` runs at commit 69c1091, met at every corner |
| Power-good rise, hysteresis, rise with mismatch | | 0.9755 to 1.0104 V, 99.9 to 115.6 mV, 0.946 to 1.074 V, met |
| Hysteresis with 10 mismatch samples (own row) | 70 to 130 mV | 215.7 mV (sample 6), missed |
| Monitor and limiter current at 1.2 V | at most 200 nA | 145.0 nA, met |
| Reference settling, limiter phase margin | 1000 us, 45 deg | 176.2 us, 58.5 deg, met |
| Start-up clamp peak and current (own rows) | 3.3 V, 30 nA | 3.237 V, 24.0 nA, met |
| Controller bench failures | 0 | 0, met |

CPU of each bench in the clean-clone run of 3d55321, summed over its runs (`cpu_s`): rf 5,040 s over 16 runs, field 2,521 s over 5, peak 1,804 s over 3, powerup 538 s, testmode 392 s over 3, monitor 224 s over 13, limiter_loop 95 s over 3, startup 23 s over 3, clamp_startup 9 s over 3, iq 4 s, the drawn core's configuration about 20 s. The measured total is about 178 CPU-min, within the 200 CPU-min budget, and no run held more than 287 MB (`memory_mb`). The rf runs at -20 dBm at typical and slow_cold stopped without a CPU figure, because their self-selecting segment did not settle, so a run in which every bench completes will cost more.

The integration study finds that trapezoidal integration at 14 points an RF cycle reads the present core's output 1.5% high at -16 dBm and 11% high at -20 dBm, so the harvest figures above read high by about that much (Integration method of the RF decks, section Present core).

## Use

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make` | builds every view (netlists from the xschem leaves, the controller for Icarus and `d_cosim`) and runs the whole macro at -16 dBm into 1 Mohm at typical, printing vout, PCE and the selected count |
| `make test` | draws the core, runs the tcltest cases, then `signoff run signoff/rect_core.toml` and `signoff run signoff/lomtap.toml`, whole |

`make layout` draws the core with Magic and writes its LVS schematic, `make crossings` runs each block's shortest bench at the four crossings (recorded in Crossings), and `make study` runs the integration study. `make powerstep` steps the core from -24 to -10 to -24 dBm in 1 dB steps at typical and records the selected count against the best forced count in a power-step note. It is too long for CI, and it has not been run yet: at the present cost of a core run it needs several CPU-hours.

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
