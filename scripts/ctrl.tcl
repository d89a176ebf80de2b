#!/usr/bin/env tclsh
# Compile the controller and its d_cosim wrapper for Icarus.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build ctrl]
file mkdir $out

if {[catch {exec iverilog -g2012 -o [file join $out boult_ctrl.vvp] \
        [file join $root tb boult_ctrl_cosim.sv] [file join $root rtl boult_ctrl.sv] 2>@1} message]} {
    puts stderr "ctrl: iverilog failed: $message"
    exit 1
}
puts "ctrl: build/ctrl/boult_ctrl.vvp"
