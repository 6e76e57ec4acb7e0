# lomtap

lomtap is a 915 MHz RF-to-DC harvester hard macro on IHP SG13G2, the supply of a batteryless sensor chip. It takes -24 to -10 dBm from a 50 ohm antenna feed over 0 to 70 C and delivers a harvested output `vout` with a power-good flag. Its rectifier has three fixed and four variable full-wave PMOS Dickson stages and selects its own number of stages (Ms3 to Ms7, with Md3 to Md6 diode-connecting the last active device), so PCE stays near its peak over a wide input span.

```
 rf_in --[L, Q 30, off-core]--+-- rf --> rect_core: 3 fixed + 4 variable stages, v1..v7 --> Ms3..Ms7 --> vout --+-- storage 10 pF
                         match |                    Md3..Md6, count overrides                                 +-- limiter (hv shunt)
                         C_m  ===  test_drive --[inject]--+                                                   +-- mon_ref + mon_cmp --> pgood
                                                                                                               +-- discharge (test only)
                                                                                                               +-- testmux: v3..v7 --> test_pad
 vddt, test_rstn, test_csn, test_sck, test_sdi --> test_ctrl (SystemVerilog, lv cells) --> lshift x12 (hv), gated by tester_present
```

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up and checking:

| Command | What it does |
|---|---|
| `make` | builds every view (netlists from the xschem leaves, the controller for Icarus and `d_cosim`) and runs the whole macro at -16 dBm into 1 Mohm at typical, printing vout, PCE and the selected count |
| `make test` | runs the tcltest cases of the measurements, then `signoff run signoff/lomtap.toml`, whole |

`make powerstep` steps the core from -24 to -10 to -24 dBm in 1 dB steps at typical and records the selected count against the best forced count. It is too long for CI, and its result is kept in `doc/powerstep.rst`.

The project needs the machine's `signoff` command, which is its sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`, which CI prints. The kit is found through `PDK_ROOT`, and the tools used are ngspice, xschem, Icarus Verilog, tclsh with tcllib, and make.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, the netlist script, and `typeout.tcl`, which types out the monitor, limiter and test-path leaves from their device lists in `xschem/src/` |
| `spice/` | `rect_core`, the top `lomtap`, the off-core inductor model |
| `rtl/` | test controller, its Icarus bench and build script |
| `benches/` | ngspice decks and command benches |
| `meas/` | PCE, settling, tap error, stress and CPU measurements (Tcl) |
| `tests/` | tcltest cases of the measurements |
| `signoff/` | configuration, locked limits copy, `pending` |
| `doc/` | design review table, design failures, recorded runs |
