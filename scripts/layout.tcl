#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# MAGIC
# The generated device cells get new names on every run, so old ones go first.
file mkdir $out
foreach stale [glob -nocomplain -directory $out *.mag *.gds *.ext] {file delete $stale}
set commands [string map [list @SCRIPT@ [file join $root layout monitor.tcl]] {
    if {[catch {source @SCRIPT@} message]} {
        puts stderr "layout: $message"
        exit 1
    }
    select top cell
    units microns
    puts "layout: monitor [join [box size] { x }] um"
    writeall force
    gds write monitor.gds
    quit -noprompt
}]
cd $out
if {[catch {exec magic -dnull -noconsole -rcfile $rcfile << $commands >& magic.log} message]} {
    puts stderr "layout: magic failed, see build/layout/magic.log: $message"
    exit 1
}
if {![file exists monitor.gds]} {
    puts stderr "layout: magic wrote no GDS, see build/layout/magic.log"
    exit 1
}

# GDS REPAIR
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
if {[catch {exec $python [file join $root scripts layout_gds.py] monitor.gds >@stdout 2>@stderr}]} {
    puts stderr "layout: GDS repair failed"
    exit 1
}
puts "layout: wrote build/layout/monitor.gds"

# FIGURE
if {[lindex $argv 0] ne "figure"} {
    exit 0
}
set figure [file join $root doc fig monitor_layout.png]
file mkdir [file dirname $figure]
if {[catch {exec $python [file join $root scripts layout_figure.py] monitor.gds $figure >@stdout 2>@stderr}]} {
    puts stderr "layout: figure failed"
    exit 1
}
