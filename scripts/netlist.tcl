#!/usr/bin/env tclsh
# Netlist every xschem leaf cell into build/xschem as a plain .subckt file.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build xschem]
file mkdir $out
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]

# XSCHEM HOME
# Batch xschem exits 1 with no netlist where HOME has no .xschem folder.
if {![info exists ::env(HOME)] || $::env(HOME) eq "" || ![file writable $::env(HOME)]} {
    set ::env(HOME) [file join $root build home]
}
file mkdir [file join $::env(HOME) .xschem]

# JUNCTION AREAS
# The kit's MOS symbols write no as, ad, ps or pd, so the areas of the drawn device are added
# here as in the hand-written blocks: 0.34 um outer strips, 0.38 um inner strips shared by two
# fingers, sources on the even strips, each strip's perimeter taken all round.
proc junctions {line} {
    if {![regexp {\msg13_\S*mos\M} $line] || [regexp { as=} $line]} {
        return $line
    }
    if {![regexp {^X\S+ \S+ \S+ \S+ \S+ sg13_(hv|lv)_(nmos|pmos) } $line]} {
        error "no junction rule for '$line'"
    }
    if {![regexp { w=([0-9.eE+-]+)u } $line -> width] || ![regexp { ng=([0-9]+) } $line -> fingers]} {
        error "no w=...u or ng= in '$line'"
    }
    set finger [expr {double($width) / $fingers}]
    set area {0.0 0.0}
    set perimeter {0.0 0.0}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set length [expr {$strip == 0 || $strip == $fingers ? 0.34 : 0.38}]
        set side [expr {$strip % 2}]
        lset area $side [expr {[lindex $area $side] + $finger * $length}]
        lset perimeter $side [expr {[lindex $perimeter $side] + 2.0 * ($finger + $length)}]
    }
    return [format "%s as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu" [string trimright $line] \
        [lindex $area 0] [lindex $area 1] [lindex $perimeter 0] [lindex $perimeter 1]]
}

# NETLISTS
# Named cells only, when given, so one block can be netlisted while others simulate
if {$argc > 0} {
    set cells [lmap name $argv {file join $root xschem $name.sch}]
} else {
    set cells [lsort [glob -nocomplain -directory [file join $root xschem] *.sch]]
}
if {[llength $cells] == 0} {
    puts stderr "netlist: no schematic in xschem/"
    exit 1
}
foreach schematic $cells {
    if {![file exists $schematic]} {
        puts stderr "netlist: no schematic $schematic"
        exit 1
    }
    set name [file rootname [file tail $schematic]]
    set target [file join $out $name.spice]
    file delete -force $target
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} \
            -o $out --netlist_filename $name.spice $schematic 2>@1} message]} {
        puts stderr "netlist: xschem failed on $name: $message"
        exit 1
    }
    if {![file exists $target]} {
        puts stderr "netlist: xschem wrote no netlist for $name"
        exit 1
    }

    # xschem comments out the top cell's .subckt and .ends, and ends the file with .end
    set handle [open $target]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\*\*\.subckt } $line] || [regexp {^\*\*\.ends} $line]} {
            set line [string range $line 2 end]
        } elseif {[regexp {^\*\+ } $line] && [llength $lines] && [string match .subckt* [lindex $lines end]]} {
            set line [string range $line 1 end]
        } elseif {[string trim $line] eq ".end"} {
            continue
        }
        if {[catch {junctions $line} line]} {
            puts stderr "netlist: $name: $line"
            exit 1
        }
        lappend lines $line
    }
    if {![regexp -line {^\.subckt } [join $lines \n]]} {
        puts stderr "netlist: $name has no ports, so no .subckt was written"
        exit 1
    }
    set handle [open $target w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    puts "netlist: $name"
}
