* lomtap: 915 MHz RF-to-DC harvester macro

.include rect_core.spice

.subckt lomtap_analog rf_in vout pgood vss vddt test_drive test_pad
+ inject_en discharge discharge_n force3 force3_n force4 force4_n force5 force5_n force6 force6_n force7 force7_n tap3 tap3_n tap4 tap4_n tap5 tap5_n tap6 tap6_n tap7 tap7_n

* MATCH AND RECTIFIER
xmatch rf_in rf vss match
xcore rf vout v3 v4 v5 v6 v7 f3 f4 f5 f6 f7 nbias vss vss rect_core
xstorage vout vss storage

* MONITOR AND LIMITER
xref vout vref nbias pbias ready vss mon_ref
xcmp vout vref pbias ready pgood vss mon_cmp
xlimiter vout vout vref nbias ready vss limiter

* TEST PATH
* level shifters into the vout domain
xpresent vddt present vout vss tester_present
xls_discharge discharge discharge_n present discharge_hv discharge_hv_n vout vss lshift
xls_force3 force3 force3_n present f3 f3_n vout vss lshift
xls_force4 force4 force4_n present f4 f4_n vout vss lshift
xls_force5 force5 force5_n present f5 f5_n vout vss lshift
xls_force6 force6 force6_n present f6 f6_n vout vss lshift
xls_force7 force7 force7_n present f7 f7_n vout vss lshift
xls_tap3 tap3 tap3_n present tap3_hv tap3_hv_n vout vss lshift
xls_tap4 tap4 tap4_n present tap4_hv tap4_hv_n vout vss lshift
xls_tap5 tap5 tap5_n present tap5_hv tap5_hv_n vout vss lshift
xls_tap6 tap6 tap6_n present tap6_hv tap6_hv_n vout vss lshift
xls_tap7 tap7 tap7_n present tap7_hv tap7_hv_n vout vss lshift

* injection switch
* The switch works from vddt alone, because vout is 0 V when a test starts, and needs no
* shifter. Its gate is bootstrapped on test_drive, and drive_n clocks the pump that refills it.
xinv_drive drive_n test_drive vddt vss sg13g2_inv_1
xinject test_drive rf inject_en drive_n vss inject

* multiplexer gate boost
* In test vout can settle under both hv thresholds of the multiplexer's gates (about 0.75 V at
* slow_cold with count 3 forced), so a boosted NMOS beside each gate takes its drive from
* the tester rail and the test drive, as the injection switch does. Only the selected tap's
* clock runs.
xclock3 clock3 test_drive tap3 vddt vss sg13g2_nand2_1
xclock4 clock4 test_drive tap4 vddt vss sg13g2_nand2_1
xclock5 clock5 test_drive tap5 vddt vss sg13g2_nand2_1
xclock6 clock6 test_drive tap6 vddt vss sg13g2_nand2_1
xclock7 clock7 test_drive tap7 vddt vss sg13g2_nand2_1
xboost3 clock3 test_drive tap3 tap3_n tap3_hv_n boost3 vddt vss tap_boost
xboost4 clock4 test_drive tap4 tap4_n tap4_hv_n boost4 vddt vss tap_boost
xboost5 clock5 test_drive tap5 tap5_n tap5_hv_n boost5 vddt vss tap_boost
xboost6 clock6 test_drive tap6 tap6_n tap6_hv_n boost6 vddt vss tap_boost
xboost7 clock7 test_drive tap7 tap7_n tap7_hv_n boost7 vddt vss tap_boost

* switches
xdischarge discharge_hv vout vss discharge
xmux v3 v4 v5 v6 v7 tap3_hv tap4_hv tap5_hv tap6_hv tap7_hv
+ tap3_hv_n tap4_hv_n tap5_hv_n tap6_hv_n tap7_hv_n boost3 boost4 boost5 boost6 boost7 test_pad vout vss testmux

.ends lomtap_analog

* The controller, its pin buffers and its output cells, which the field bench leaves out
.subckt lomtap rf_in vout pgood vss vddt test_rstn test_csn test_sck test_sdi test_drive test_pad
xanalog rf_in vout pgood vss vddt test_drive test_pad
+ inject_en discharge discharge_n force3 force3_n force4 force4_n force5 force5_n force6 force6_n force7 force7_n tap3 tap3_n tap4 tap4_n tap5 tap5_n tap6 tap6_n tap7 tap7_n lomtap_analog

* The input bridge has a single threshold. With a band it passes through X, and Icarus then
* takes both 0 to X and X to 1 as rising edges, so every sck edge would shift twice.
.model lomtap_adc adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model lomtap_dac dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* tester pins
xpin_rstn rstn_buf test_rstn vddt vss sg13g2_buf_1
xpin_csn csn_buf test_csn vddt vss sg13g2_buf_1
xpin_sck sck_buf test_sck vddt vss sg13g2_buf_1
xpin_sdi sdi_buf test_sdi vddt vss sg13g2_buf_1

* controller
* The model card lomtap_test_ctrl (d_cosim, Icarus) is given by each deck, because
* its image path depends on where the deck runs.
apins [rstn_buf csn_buf sck_buf sdi_buf] [rstn_d csn_d sck_d sdi_d] lomtap_adc
actrl [rstn_d csn_d sck_d sdi_d]
+ [test_en_d inject_en_d force3_d force4_d force5_d force6_d force7_d
+  tap3_d tap4_d tap5_d tap6_d tap7_d discharge_d] lomtap_test_ctrl
aout [inject_en_d discharge_d force3_d force4_d force5_d force6_d force7_d
+  tap3_d tap4_d tap5_d tap6_d tap7_d]
+ [inject_en_a discharge_a force3_a force4_a force5_a force6_a force7_a
+  tap3_a tap4_a tap5_a tap6_a tap7_a] lomtap_dac

* controller output cells
xinv_inject_n inject_en_n inject_en_a vddt vss sg13g2_inv_1
xinv_inject inject_en inject_en_n vddt vss sg13g2_inv_1
xinv_discharge_n discharge_n discharge_a vddt vss sg13g2_inv_1
xinv_discharge discharge discharge_n vddt vss sg13g2_inv_1
xinv_force3_n force3_n force3_a vddt vss sg13g2_inv_1
xinv_force3 force3 force3_n vddt vss sg13g2_inv_1
xinv_force4_n force4_n force4_a vddt vss sg13g2_inv_1
xinv_force4 force4 force4_n vddt vss sg13g2_inv_1
xinv_force5_n force5_n force5_a vddt vss sg13g2_inv_1
xinv_force5 force5 force5_n vddt vss sg13g2_inv_1
xinv_force6_n force6_n force6_a vddt vss sg13g2_inv_1
xinv_force6 force6 force6_n vddt vss sg13g2_inv_1
xinv_force7_n force7_n force7_a vddt vss sg13g2_inv_1
xinv_force7 force7 force7_n vddt vss sg13g2_inv_1
xinv_tap3_n tap3_n tap3_a vddt vss sg13g2_inv_1
xinv_tap3 tap3 tap3_n vddt vss sg13g2_inv_1
xinv_tap4_n tap4_n tap4_a vddt vss sg13g2_inv_1
xinv_tap4 tap4 tap4_n vddt vss sg13g2_inv_1
xinv_tap5_n tap5_n tap5_a vddt vss sg13g2_inv_1
xinv_tap5 tap5 tap5_n vddt vss sg13g2_inv_1
xinv_tap6_n tap6_n tap6_a vddt vss sg13g2_inv_1
xinv_tap6 tap6 tap6_n vddt vss sg13g2_inv_1
xinv_tap7_n tap7_n tap7_a vddt vss sg13g2_inv_1
xinv_tap7 tap7 tap7_n vddt vss sg13g2_inv_1

.ends lomtap
