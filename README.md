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

The rectifier core is drawn (`layout/rect_core.tcl`): 16,815 um2, DRC clean in the kit's KLayout decks and LVS matched (`signoff run signoff/rect_core.toml`, SIGNOFF PASS). Every bench that holds `rect_core` now simulates its extracted netlist. The figures below were read from single `signoff sim` runs of this design, one bench at one corner, and say whether the core was the schematic or the extracted layout. The complete table is written by `signoff run signoff/lomtap.toml` to `build/signoff/lomtap/spec/table.md`. Rows that are not met, or not yet run on the present select, stand in `signoff/pending` with their reasons.

| Row | Limit | Result | Run |
|---|---|---|---|
| Peak PCE into 1 Mohm (peak) | at least 12% | 15.04% at -16 dBm | typical, extracted |
| | | 19.19% at -14 dBm, 13.15% at -16 dBm | slow_cold, fast_hot, schematic |
| Input at -16 dBm (peak) | near 2 kohm | 5.08 kohm, 0.34 pF | typical, extracted |
| Output at -20 dBm into 1 Mohm (rf) | at least 0.8 V | 0.938 V at count 4 | typical, schematic |
| Tap error at -20 dBm (rf) | at most 5% | count 4 at 0.938 V, count 3 0.695 V, count 5 0.894 V | typical, schematic |
| Harvest at -12 dBm (field) | pgood 1 | pgood 1, 2.64 V, count 7, field levels within 5.3 mV | typical, extracted |
| Power-good rise in the whole-macro power-up | 0.9 to 1.1 V | 1.0845 V | typical, schematic |
| Stress at -10 dBm from 0 V (field) | at most 100% | 81.8% unloaded, 81.4% loaded | fast_hot, schematic, before the select rework |
| Output at -10 dBm, no load (rf) | at most 3.0 V | 2.851 V, 2.228 V | typical, fast_hot, schematic, before the select rework |
| Pad against tap (testmode) | at most 10 mV | no figure: the forced taps reach 0.72 to 0.97 V | typical, schematic |
| Monitor, reference and limiter rows | | met at every corner and crossing but the hysteresis spread | crossings and single runs |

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
| `xschem/` | leaf cells, the netlist script, and `typeout.tcl`, which types out the monitor, limiter and test-path leaves from their device lists in `xschem/src/` |
| `spice/` | `rect_core`, the top `lomtap`, the off-core inductor model |
| `rtl/` | test controller, its Icarus bench and build script |
| `layout/` | Magic script of the drawn `rect_core`, its LVS schematic script, the own rule script (LU.a, LU.b, wide-metal spacing) and the plot script |
| `benches/` | ngspice decks and command benches |
| `meas/` | PCE, settling, tap error, stress and CPU measurements (Tcl) |
| `tests/` | tcltest cases of the measurements and of the own rule script, bad layout cases, planted faults |
| `signoff/` | configurations of the macro and of the drawn core, locked limits copy, `pending` |
| `doc/` | design review tables, design failures, integration study, crossings, layout plot |
