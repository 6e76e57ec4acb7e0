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

All figures come from the schematic, because no layout is drawn yet. They were read from a clean-clone run of `make test` on this design (49 minutes on 8 cores, with a few rf runs stopped partway) and from `signoff sim` runs of single benches. The complete table is written by `signoff run signoff/lomtap.toml` to `build/signoff/lomtap/spec/table.md`. Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | Result | Corners run |
|---|---|---|---|
| Power-good rising threshold (monitor) | 0.9 to 1.1 V | 0.981 to 1.005 V, met | all three |
| Power-good hysteresis | 70 to 130 mV | 92.4 to 125.9 mV, met | all three |
| Rising threshold, 10 mismatch samples | 0.9 to 1.1 V | 0.929 to 1.068 V, met | typical |
| Monitor and limiter current at 1.2 V | at most 200 nA | 116.8 nA, met | typical |
| Reference settling after a 0 to 1.2 V step | at most 1000 us | 139 us at typical, no figure at slow_cold and fast_hot | all three |
| Limiter phase margin, 1 to 30 uA, 0 to 1 uF | at least 45 deg | 64.1 deg at slow_cold, no figure at typical, negative reading at fast_hot | all three |
| Power-good rise while the whole macro charges at -16 dBm (powerup) | 0.9 to 1.1 V | 1.044 V, met | typical |
| Output at -10 dBm with no load (rf) | at most 3.0 V | 2.954 V at typical; no figure at slow_cold and fast_hot, not settled | all three |
| Output at -20 dBm into 1 Mohm (rf) | at least 0.8 V | 0.80 V at typical and 0.89 V at fast_hot in the self-selecting segment, a few mV at slow_cold; no figure printed | all three |
| Selected count at -20 / -16 / -12 / -10 dBm, typical (rf) | | 4 / 6 / 7 / 7 | typical |
| Tap error, -20 to -10 dBm | at most 5% | no figure: forced segments not settled | all three |
| Pad against tap (testmode) | at most 10 mV | no figure: forced taps reach only 0.2 to 0.7 V | all three |
| Controller bench failures | 0 | 0 of 277 checks | typical |

CPU time of one run, from the same runs (`cpu_s`, CPU seconds of the ngspice process): monitor 26 to 30 s, iq 4 s, startup 8 s, testmode 253 to 466 s, powerup 411 s, rf about 1,500 s loaded (estimated from the self-selecting segments) and 468 s unloaded, controller about 1 s. The rf bench is far over its budget of 6 CPU-minutes, so a whole `make test` takes over an hour on 8 cores.

## Use

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make` | builds every view (netlists from the xschem leaves, the controller for Icarus and `d_cosim`) and runs the whole macro at -16 dBm into 1 Mohm at typical, printing vout, PCE and the selected count |
| `make test` | runs the tcltest cases of the measurements, then `signoff run signoff/lomtap.toml`, whole |

`make powerstep` steps the core from -24 to -10 to -24 dBm in 1 dB steps at typical and records the selected count against the best forced count in `doc/powerstep.rst`. It is too long for CI, and it has not been run yet: at the present cost of a core run it needs several CPU-hours.

The project needs the machine's `signoff` command, which is its sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints. The kit is found through `PDK_ROOT`, and the tools used are ngspice, xschem, Icarus Verilog, tclsh with tcllib, and make.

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
