#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build rtl]
file mkdir $out
set rtl [file join $root rtl]

# D_COSIM IMAGE
# ivlng takes the first top-level module as the device, so it must be the only one.
exec iverilog -g2012 -s test_ctrl -o [file join $out test_ctrl.vvp] \
    [file join $rtl test_ctrl.sv] 2>@1
puts "built build/rtl/test_ctrl.vvp"

# TESTBENCH
exec iverilog -g2012 -s test_ctrl_tb -o [file join $out test_ctrl_tb.vvp] \
    [file join $rtl test_ctrl.sv] [file join $rtl test_ctrl_tb.sv] 2>@1
puts "built build/rtl/test_ctrl_tb.vvp"
