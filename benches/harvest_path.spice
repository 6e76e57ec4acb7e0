* HARVEST PATH
* Match, core, storage, monitor, limiter and the test switches of the macro, without its
* shifters and controller. Each shifter output is stood for by a resistor of the shifter's
* output resistance to the level that the field bench shows it holding: rshift_low pulling
* to 0 V and rshift_high pulling to vout. Count {forced} (0 when self-selecting) raises the
* force lines f_k to f7 for k >= {forced}.
xmatch rf_in rf 0 match
xcore rf vout v3 v4 v5 v6 v7 f3 f4 f5 f6 f7 nbias vsel 0 rect_core
* the select cells return through vsel, which the macro ties to vss: here through an ammeter
vselect vsel 0 0
xstorage vout 0 storage
xref vout vref nbias pbias ready 0 mon_ref
xcmp vout vref pbias ready pgood 0 mon_cmp
xlimiter vout vout vref nbias ready 0 limiter
cpgood pgood 0 100f

* test switches, open
xinject test_drive rf inject_en drive_n 0 inject
xdischarge discharge_hv vout 0 discharge
xmux v3 v4 v5 v6 v7 tap3_hv tap4_hv tap5_hv tap6_hv tap7_hv
+ tap3_hv_n tap4_hv_n tap5_hv_n tap6_hv_n tap7_hv_n boost3 boost4 boost5 boost6 boost7 test_pad vout 0 testmux
xboost3 clock test_drive select select_n tap3_hv_n boost3 0 0 tap_boost
xboost4 clock test_drive select select_n tap4_hv_n boost4 0 0 tap_boost
xboost5 clock test_drive select select_n tap5_hv_n boost5 0 0 tap_boost
xboost6 clock test_drive select select_n tap6_hv_n boost6 0 0 tap_boost
xboost7 clock test_drive select select_n tap7_hv_n boost7 0 0 tap_boost
rdrive test_drive 0 1g
rpad test_pad 0 1g
cpad test_pad 0 10p

* shifter and controller outputs at their field levels (inject_en and drive_n come from lv
* cells on the unpowered tester rail)
rinject_en inject_en 0 {rshift_low}
rdrive_n drive_n 0 {rshift_low}
rclock clock 0 {rshift_low}
rselect select 0 {rshift_low}
rselect_n select_n 0 {rshift_low}
rdischarge discharge_hv 0 {rshift_low}
rtap3 tap3_hv 0 {rshift_low}
rtap4 tap4_hv 0 {rshift_low}
rtap5 tap5_hv 0 {rshift_low}
rtap6 tap6_hv 0 {rshift_low}
rtap7 tap7_hv 0 {rshift_low}
rtap3_n tap3_hv_n vout {rshift_high}
rtap4_n tap4_hv_n vout {rshift_high}
rtap5_n tap5_hv_n vout {rshift_high}
rtap6_n tap6_hv_n vout {rshift_high}
rtap7_n tap7_hv_n vout {rshift_high}

* force lines
* The open side of each line is 1 Tohm, so a line is held by exactly one stand-in.
.param f3_on={forced == 3} f4_on={forced >= 3 && forced <= 4} f5_on={forced >= 3 && forced <= 5}
+ f6_on={forced >= 3 && forced <= 6} f7_on={forced >= 3 && forced <= 7}
rf3_high f3 vout {f3_on ? rshift_high : 1e12}
rf3_low f3 0 {f3_on ? 1e12 : rshift_low}
rf4_high f4 vout {f4_on ? rshift_high : 1e12}
rf4_low f4 0 {f4_on ? 1e12 : rshift_low}
rf5_high f5 vout {f5_on ? rshift_high : 1e12}
rf5_low f5 0 {f5_on ? 1e12 : rshift_low}
rf6_high f6 vout {f6_on ? rshift_high : 1e12}
rf6_low f6 0 {f6_on ? 1e12 : rshift_low}
rf7_high f7 vout {f7_on ? rshift_high : 1e12}
rf7_low f7 0 {f7_on ? 1e12 : rshift_low}
