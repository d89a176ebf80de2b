package require tcltest 2
namespace import tcltest::*

# post::trim on the one-pass trim bench: rise at 0.2 V/ms through the turn-on, hold while the
# controller calibrates (COMP toggles), fall at 1 V/ms through the trimmed turn-off.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts post.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] trim-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

proc grid {start stop step} {
    set x {}
    set count [expr {round(($stop - $start) / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend x [expr {$start + ($stop - $start) * $i / $count}]
    }
    return $x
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

# The bench's ramp: 3.05 V from 0.1 ms, 0.2 V/ms to 3.25 V at 1.1 ms, held to 2.05 ms, then
# 1 V/ms to 2.7 V at 2.6 ms. The turn-on is at 0.6 ms (3.15 V), calibration toggles COMP
# from 1.0 to 1.2 ms, and the trimmed turn-off is at 2.5 ms (2.8 V).
proc trim_case {name comp_points ready_points {sign_points {0 1.2 2.6e-3 1.2}}} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    set time [grid 0 2.6e-3 1e-6]
    set vstore [corners $time {0 0 20e-6 3.05 100e-6 3.05 1.1e-3 3.25 2.05e-3 3.25 2.6e-3 2.7}]
    set comp [corners $time $comp_points]
    set vout [corners $time {0 0 0.65e-3 0 0.7e-3 1.21 0.8e-3 1.2 2.6e-3 1.2}]
    set ready [corners $time $ready_points]
    set low [corners $time {0 0 2.6e-3 0}]
    set high [corners $time {0 1.2 2.6e-3 1.2}]
    set sign [corners $time $sign_points]
    write_wrdata [file join $path trim.txt] \
        {time v(vstore) v(comp) v(vout) v(ready) v(trim_s) v(trim_0) v(trim_1) v(trim_2) v(trim_3) v(trim_4)} \
        [list $time $vstore $comp $vout $ready $sign $high $low $high $low $low]
    return $path
}

set one_pass {0 0 0.6e-3 0 0.601e-3 3.2 1.0e-3 3.2 1.001e-3 0 1.1e-3 0 1.101e-3 3.2 \
    1.15e-3 3.2 1.151e-3 0 1.2e-3 0 1.201e-3 3.2 2.5e-3 3.2 2.501e-3 0 2.6e-3 0}
set ready_at_1_3 {0 0 1.3e-3 0 1.301e-3 1.2 2.6e-3 1.2}

# TESTS

test trim-pass-1 {turn-on at the first COMP rise, turn-off at the first fall after READY} -body {
    set figures [post::figures trim [trim_case one_pass $one_pass $ready_at_1_3]]
    list [near [dict get $figures v_on] 3.15 1e-3] [near [dict get $figures v_off] 2.8 1e-3] \
        [dict get $figures trim_code] [near [dict get $figures vout_peak_v] 1.21 1e-9]
} -result {ok ok -5 ok}

test trim-pass-2 {the calibration toggles before READY are not taken as the turn-off} -body {
    set figures [post::figures trim [trim_case toggles $one_pass $ready_at_1_3]]
    expr {[dict get $figures v_off] < 3.0}
} -result 1

test trim-pass-3 {the sign follows TRIM_S low} -body {
    dict get [post::figures trim [trim_case plus $one_pass $ready_at_1_3 {0 0 2.6e-3 0}]] trim_code
} -result 5

test trim-pass-4 {no untrimmed turn-off is printed} -body {
    dict exists [post::figures trim [trim_case untrimmed $one_pass $ready_at_1_3]] v_off_untrimmed
} -result 0

test trim-pass-5 {no turn-off after READY fails} -body {
    set comp {0 0 0.6e-3 0 0.601e-3 3.2 1.0e-3 3.2 1.001e-3 0 1.1e-3 0 1.101e-3 3.2 2.6e-3 3.2}
    post::figures trim [trim_case stays_on $comp $ready_at_1_3]
} -returnCodes error -result {no COMP fall after READY}

test trim-pass-6 {no READY fails} -body {
    post::figures trim [trim_case unready $one_pass {0 0 2.6e-3 0}]
} -returnCodes error -match glob -result {no rise crossing 1 of 0.6*}

file delete -force $scratch
set failed [expr {$tcltest::numTests(Failed) > 0 || $tcltest::numTests(Total) == 0}]
cleanupTests
exit $failed
