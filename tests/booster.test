package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set post_script [file join $here .. scripts post.tcl]
source $post_script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] booster-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# Piecewise-linear signal sampled on a grid, from corner points {t v t v ...}.
proc corners {grid points} {
    set y {}
    foreach t $grid {
        set value [lindex $points end]
        foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
            if {$t <= $t0} {
                set value $v0
                break
            }
            if {$t1 ne "" && $t <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
        }
        lappend y $value
    }
    return $y
}

proc grid {start stop step} {
    set x {}
    set count [expr {round(($stop - $start) / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend x [expr {$start + ($stop - $start) * $i / double($count)}]
    }
    return $x
}

proc sine {grid amplitude frequency} {
    return [lmap t $grid {expr {$amplitude * sin(2 * 3.141592653589793 * $frequency * $t)}}]
}

# Writes columns as ngspice's wrdata does with wr_singlescale and wr_vecnames.
proc write_wrdata {path names columns} {
    set handle [open $path w]
    set header ""
    foreach name $names {
        append header [format " %-17s" $name]
    }
    puts $handle $header
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        set line ""
        foreach column $columns {
            append line [format " % .10e" [lindex $column $i]]
        }
        puts $handle $line
    }
    close $handle
}

proc folder {name} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc figure {figures name} {
    return [dict get $figures $name]
}

set booster_pins {genp genn ca1t ca2b ca2t ca3b ca3t ca4b ca4t cb1t cb2b cb2t cb3b cb3t cb4b cb4t}

# Columns of the 16 pins from a dict of corner points, pins not given held at 0 V.
proc pin_columns {time given} {
    set names {}
    set columns {}
    foreach pin $::booster_pins {
        lappend names "v($pin)"
        if {[dict exists $given $pin]} {
            lappend columns [corners $time [dict get $given $pin]]
        } else {
            lappend columns [lrepeat [llength $time] 0.0]
        }
    }
    return [list $names $columns]
}

# BOOSTER_CHARGE

# 100 Hz generator. GENP dips to -0.12 V, the inner node and a node of another instance
# to the levels given.
proc charge_case {name vstore_points inner other {pins {}}} {
    set path [folder $name]
    set time [grid 0 0.075 5e-5]
    if {$pins eq ""} {
        set pins [dict create genp {0 0 0.03 -0.12 0.031 0 0.075 0}]
    }
    lassign [pin_columns $time $pins] pin_names pin_columns
    set names [list time gen v(vstore) v(xbooster.upper_a) v(xdut.xboost.upper_a) {*}$pin_names]
    set columns [list $time [sine $time 1.2 100] [corners $time $vstore_points] \
        [corners $time [list 0 0 0.04 $inner 0.041 0 0.075 0]] \
        [corners $time [list 0 0 0.05 $other 0.051 0 0.075 0]] {*}$pin_columns]
    write_wrdata [file join $path booster_charge.txt] $names $columns
    return $path
}

test charge-1 {cycles to 3.3 V and an inner node below the pins} -body {
    set figures [post::figures booster_charge [charge_case charge_ok {0 0 0.0713 3.3 0.075 3.45} -0.25 -0.9]]
    list [near [figure $figures cycles_to_3v3] 7.13 1e-6] [near [figure $figures vmin_v] -0.25 1e-9]
} -result {ok ok}

test charge-2 {the first rise through 3.3 V counts, not a fall before it or a second rise} -body {
    near [figure [post::figures booster_charge [charge_case charge_twice \
        {0 3.4 0.005 3.0 0.02 2.0 0.05 3.35 0.055 3.25 0.07 3.4 0.075 3.45} -0.05 0]] cycles_to_3v3] 4.88889 1e-4
} -result ok

test charge-3 {a pin below every inner node sets the floor} -body {
    near [figure [post::figures booster_charge [charge_case charge_pin_low {0 0 0.0713 3.3 0.075 3.45} -0.05 0]] vmin_v] -0.12 1e-9
} -result ok

test charge-4 {a storage node that never reaches 3.3 V fails} -body {
    post::figures booster_charge [charge_case charge_short {0 0 0.075 3.2} -0.05 0]
} -returnCodes error -result {no rise crossing 1 of 3.3, only 0}

test charge-5 {a missing pin fails} -body {
    set path [charge_case charge_pins {0 0 0.0713 3.3 0.075 3.45} -0.05 0]
    set data [measure::read_wrdata [file join $path booster_charge.txt]]
    post::node_floor [dict remove $data v(cb4t)] xbooster
} -returnCodes error -result {expected the 16 booster pins, found 15}

test charge-6 {a garbled file fails} -body {
    set path [folder charge_garbled]
    file copy [file join $cases text_cell.txt] [file join $path booster_charge.txt]
    post::figures booster_charge $path
} -returnCodes error -match glob -result {*not a finite number*}

# BOOSTER_SLOW

proc slow_case {name end} {
    set path [folder $name]
    set time [grid 0 $end 1e-3]
    write_wrdata [file join $path booster_slow.txt] {time gen v(vstore)} \
        [list $time [sine $time 1.2 5] [corners $time {0 0 1.2 4.39 2 4.2}]]
    return $path
}

test slow-1 {highest storage voltage over ten cycles at 5 Hz} -body {
    near [figure [post::figures booster_slow [slow_case slow_ok 2]] vstore_max_v] 4.39 1e-9
} -result ok

test slow-2 {a run cut short of ten cycles fails} -body {
    post::figures booster_slow [slow_case slow_cut 1.2]
} -returnCodes error -result {the run spans 6 generator cycles, short of 10}

test slow-3 {a missing file fails} -body {
    post::figures booster_slow [folder slow_none]
} -returnCodes error -match glob -result {cannot read *booster_slow.txt*}

# BOOSTER_STRESS

# Five cycles at 100 Hz on the devices of tests/cases/booster_cells.spice, judged from 30 ms.
# GATE sits at 3.5 V and GENP swings 1.2 V. GENN dips to genn_dip at 35 ms and to -1 V at 10 ms, before the
# window, and CA1T dips from 1 V to ca1t_dip at 45 ms. GENP and VSTORE, 4.7 V apart at
# the trough, share only the wire load.
proc stress_case {name genn_dip ca1t_dip {drop ""}} {
    set path [folder $name]
    file copy [file join $::cases booster_cells.spice] [file join $path cells.spice]
    set time [grid 0 0.05 1e-4]
    set vstore [lmap t $time {expr {3.5 + ($t < 0.03 ? 0.2 : 0.01) * sin(2 * 3.141592653589793 * 100 * $t)}}]
    lassign [pin_columns $time [dict create \
        genn [list 0 0 0.0095 0 0.01 -1.0 0.0105 0 0.0345 0 0.035 $genn_dip 0.0355 0 0.05 0] \
        ca1t [list 0 1.0 0.0445 1.0 0.045 $ca1t_dip 0.0455 1.0 0.05 1.0]]] names columns
    lset columns 0 [sine $time 1.2 100]
    set names [list time v(vstore) v(xbooster.gate) v(xbooster.xcomp.sense) {*}$names]
    set columns [list $time $vstore [lrepeat [llength $time] 3.5] [lrepeat [llength $time] 0.0] {*}$columns]
    if {$drop ne ""} {
        set index [lsearch -exact $names $drop]
        set names [lreplace $names $index $index]
        set columns [lreplace $columns $index $index]
    }
    write_wrdata [file join $path booster_stress.txt] $names $columns
    return $path
}

test stress-1 {comparator sink gate to drain, excursion before the window left out} -body {
    set figures [post::figures booster_stress [stress_case stress_sink -0.2 -0.1]]
    list [near [figure $figures stress_v] 3.7 1e-9] [near [figure $figures vmin_v] -1.2 1e-9] \
        [near [figure $figures vstore_max] 3.51 1e-6] [near [figure $figures vstore_min] 3.49 1e-6]
} -result {ok ok ok ok}

test stress-2 {the worst device is found in either order} -body {
    set path [stress_case stress_sink_worst -0.2 -0.1]
    set first [post::stress [measure::read_wrdata [file join $path booster_stress.txt]] \
        [post::booster_devices [file join $path cells.spice] xbooster] 0.03 0.05]
    set path [stress_case stress_switch_worst -0.1 -0.2]
    set second [post::stress [measure::read_wrdata [file join $path booster_stress.txt]] \
        [post::booster_devices [file join $path cells.spice] xbooster] 0.03 0.05]
    list [near [dict get $first volts] 3.7 1e-9] [dict get $first device] \
        [near [dict get $second volts] 3.7 1e-9] [dict get $second device]
} -result {ok xbooster.xcomp.xm2 ok xbooster.xmout}

test stress-3 {devices are flattened with pins, ground and inner nets as columns} -body {
    post::booster_devices [file join $cases booster_cells.spice] xbooster
} -result {{xbooster.xmclamp {v(genn) v(genp) 0 0}} {xbooster.xmout {v(ca1t) v(xbooster.gate) v(vstore) v(vstore)}} {xbooster.xcomp.xm1 {v(xbooster.xcomp.sense) v(xbooster.xcomp.sense) v(ca1t) v(ca1t)}} {xbooster.xcomp.xm2 {v(xbooster.gate) v(genn) 0 0}}}

test stress-4 {a device net without a column fails} -body {
    post::figures booster_stress [stress_case stress_no_sense -0.2 -0.1 v(xbooster.xcomp.sense)]
} -returnCodes error -match glob -result {no column v(xbooster.xcomp.sense)*}

test stress-5 {a run folder without its netlist fails} -body {
    set path [stress_case stress_no_cells -0.2 -0.1]
    file delete [file join $path cells.spice]
    post::figures booster_stress $path
} -returnCodes error -match glob -result {cannot read *cells.spice*}

test stress-6 {a subcircuit without .ends fails} -body {
    post::booster_devices [file join $cases booster_cells_open.spice] xbooster
} -returnCodes error -match glob -result {*subcircuit booster has no .ends}

test stress-7 {a garbled waveform file fails} -body {
    set path [stress_case stress_garbled -0.2 -0.1]
    file copy -force [file join $cases text_cell.txt] [file join $path booster_stress.txt]
    post::figures booster_stress $path
} -returnCodes error -match glob -result {*not a finite number*}

# LIMITER

# Five cycles from the .ic state: a 3.7 V overshoot in the first three, 20 mV of ripple in
# the last two.
proc limiter_start_case {name} {
    set path [folder $name]
    set time [grid 0 0.05 1e-4]
    set vstore [lmap t $time {expr {$t < 0.03 ? 3.45 + 0.25 * sin(3.141592653589793 * $t / 0.03) \
        : 3.5 + 0.02 * sin(2 * 3.141592653589793 * 100 * $t)}}]
    lassign [pin_columns $time [dict create genp {0 0 0.02 -0.2 0.021 0 0.05 0}]] names columns
    write_wrdata [file join $path limiter.txt] [list time v(vstore) {*}$names] [list $time $vstore {*}$columns]
    return $path
}

test limiter-start-1 {held level over the last two of five cycles} -body {
    set figures [post::figures limiter [limiter_start_case limiter_start]]
    list [near [figure $figures vstore_max] 3.52 1e-6] [near [figure $figures vstore_min] 3.48 1e-6] \
        [near [figure $figures vmin_v] -0.2 1e-9]
} -result {ok ok ok}

# COMMAND LINE

proc run_post {arguments folder} {
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] $::post_script {*}$arguments 2>@1} output]
    unset -nocomplain ::env(SIGNOFF_DIR)
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

test command-1 {the slow bench prints its figure} -body {
    run_post booster_slow [slow_case command_slow 2]
} -result {0 {vstore_max_v = 4.39}}

test command-2 {a stress run without its netlist exits non-zero} -body {
    set path [stress_case command_no_cells -0.2 -0.1]
    file delete [file join $path cells.spice]
    run_post booster_stress $path
} -match glob -result {1 {post booster_stress: cannot read *cells.spice*}}

# SUMMARY

file delete -force $scratch
set failed [expr {$tcltest::numTests(Failed) > 0 || $tcltest::numTests(Total) == 0}]
cleanupTests
exit $failed
