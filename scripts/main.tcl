#!/usr/bin/env tclsh
# The main job: the whole macro at tt, from empty storage through calibration and regulation.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[catch {exec signoff sim signoff/boult.toml system --corner tt >@stdout 2>@stderr}]} {
    exit 1
}
