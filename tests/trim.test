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

# The bench's ramp: 3.05 V from 0.1 ms, 0.2 V/ms to 3.20 V at 0.85 ms, down to 3.10 V at
# 0.87 ms, held to 2.15 ms, then 1 V/ms to 2.7 V at 2.55 ms. The turn-on is at 0.6 ms
# (3.15 V), calibration toggles COMP from 1.0 to 1.2 ms, READY rises at 1.3 ms, and the
# trimmed turn-off is at 2.45 ms (2.8 V).
set ramp {0 0 20e-6 3.05 100e-6 3.05 0.85e-3 3.20 0.87e-3 3.10 2.15e-3 3.10 2.55e-3 2.7}
set steady {0 0 0.65e-3 0 0.7e-3 1.21 0.8e-3 1.2 2.55e-3 1.2}

proc trim_case {name comp_points ready_points {sign_points {0 1.2 2.55e-3 1.2}} {vout_points ""} {vstore_points ""}} {
    if {$vout_points eq ""} {set vout_points $::steady}
    if {$vstore_points eq ""} {set vstore_points $::ramp}
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    set time [grid 0 2.55e-3 1e-6]
    set vstore [corners $time $vstore_points]
    set comp [corners $time $comp_points]
    set vout [corners $time $vout_points]
    set ready [corners $time $ready_points]
    set low [corners $time {0 0 2.55e-3 0}]
    set high [corners $time {0 1.2 2.55e-3 1.2}]
    set sign [corners $time $sign_points]
    write_wrdata [file join $path trim.txt] \
        {time v(vstore) v(comp) v(vout) v(ready) v(trim_s) v(trim_0) v(trim_1) v(trim_2) v(trim_3) v(trim_4)} \
        [list $time $vstore $comp $vout $ready $sign $high $low $high $low $low]
    return $path
}

set one_pass {0 0 0.6e-3 0 0.601e-3 3.2 1.0e-3 3.2 1.001e-3 0 1.1e-3 0 1.101e-3 3.2 \
    1.15e-3 3.2 1.151e-3 0 1.2e-3 0 1.201e-3 3.2 2.45e-3 3.2 2.451e-3 0 2.55e-3 0}
set ready_at_1_3 {0 0 1.3e-3 0 1.301e-3 1.2 2.55e-3 1.2}

# TESTS

test trim-pass-1 {turn-on at the first COMP rise, turn-off at the first fall after READY} -body {
    set figures [post::figures trim [trim_case one_pass $one_pass $ready_at_1_3]]
    list [near [dict get $figures v_on] 3.15 1e-3] [near [dict get $figures v_off] 2.8 1e-3] \
        [dict get $figures trim_code] [near [dict get $figures vout_peak_v] 1.21 1e-9] \
        [near [dict get $figures vout_window_v] 1.2 1e-9]
} -result {ok ok -5 ok ok}

test trim-pass-2 {the calibration toggles before READY are not taken as the turn-off} -body {
    set figures [post::figures trim [trim_case toggles $one_pass $ready_at_1_3]]
    expr {[dict get $figures v_off] < 3.0}
} -result 1

test trim-pass-3 {the sign follows TRIM_S low} -body {
    dict get [post::figures trim [trim_case plus $one_pass $ready_at_1_3 {0 0 2.55e-3 0}]] trim_code
} -result 5

test trim-pass-4 {no untrimmed turn-off is printed} -body {
    dict exists [post::figures trim [trim_case untrimmed $one_pass $ready_at_1_3]] v_off_untrimmed
} -result 0

test trim-pass-5 {no turn-off after READY fails} -body {
    set comp {0 0 0.6e-3 0 0.601e-3 3.2 1.0e-3 3.2 1.001e-3 0 1.1e-3 0 1.101e-3 3.2 2.55e-3 3.2}
    post::figures trim [trim_case stays_on $comp $ready_at_1_3]
} -returnCodes error -result {no COMP fall after READY}

test trim-pass-6 {no READY fails} -body {
    post::figures trim [trim_case unready $one_pass {0 0 2.55e-3 0}]
} -returnCodes error -match glob -result {no rise crossing 1 of 0.6*}

# The window case: the lowest VOUT from READY (1.3 ms) to the start of the fall (2.15 ms).
# Dips before READY and after the fall starts are not the window's.
proc dips {first second} {
    lassign $first t1 v1
    lassign $second t2 v2
    list 0 0 0.65e-3 0 0.7e-3 1.21 0.75e-3 0.9 0.8e-3 1.2 \
        [expr {$t1 - 10e-6}] 1.2 $t1 $v1 [expr {$t1 + 10e-6}] 1.2 \
        [expr {$t2 - 10e-6}] 1.2 $t2 $v2 [expr {$t2 + 10e-6}] 1.2 \
        2.3e-3 1.2 2.35e-3 0.5 2.55e-3 0.5
}

test trim-window-1 {deepest of two dips between READY and the fall, the deeper first} -body {
    set figures [post::figures trim [trim_case dips_early $one_pass $ready_at_1_3 {0 1.2 2.55e-3 1.2} \
        [dips {1.6e-3 1.15} {1.9e-3 1.17}]]]
    near [dict get $figures vout_window_v] 1.15 1e-9
} -result ok

test trim-window-2 {deepest of two dips between READY and the fall, the deeper last} -body {
    set figures [post::figures trim [trim_case dips_late $one_pass $ready_at_1_3 {0 1.2 2.55e-3 1.2} \
        [dips {1.6e-3 1.17} {1.9e-3 1.15}]]]
    near [dict get $figures vout_window_v] 1.15 1e-9
} -result ok

test trim-window-3 {a node held above the turn-on at READY fails} -body {
    post::figures trim [trim_case above $one_pass $ready_at_1_3 {0 1.2 2.55e-3 1.2} "" \
        {0 0 20e-6 3.05 100e-6 3.05 0.85e-3 3.20 2.15e-3 3.20 2.55e-3 2.7}]
} -returnCodes error -match glob -result {the storage node is at 3.2* V at READY, not below the turn-on of 3.15* V}

test trim-window-4 {a fall that starts less than 0.5 ms after READY fails} -body {
    post::figures trim [trim_case short $one_pass {0 0 1.8e-3 0 1.801e-3 1.2 2.55e-3 1.2}]
} -returnCodes error -match glob -result {the storage node is held 0.3* ms after READY, short of 0.5 ms}

# post::trim_untrimmed on the same bench with RST_N held low: no calibration toggles, no READY,
# and the turn-off at 2.42 ms (2.83 V on the fall).
set untrimmed {0 0 0.6e-3 0 0.601e-3 3.2 2.42e-3 3.2 2.421e-3 0 2.55e-3 0}
set never_ready {0 0 2.55e-3 0}

test trim-untrimmed-1 {turn-on at the COMP rise, turn-off at the next fall} -body {
    set figures [post::figures trim_untrimmed [trim_case held $untrimmed $never_ready]]
    list [near [dict get $figures v_on] 3.15 1e-3] [near [dict get $figures v_off_untrimmed] 2.8295 1e-3] \
        [dict exists $figures v_off]
} -result {ok ok 0}

test trim-untrimmed-2 {a READY that rises fails} -body {
    post::figures trim_untrimmed [trim_case released $untrimmed $ready_at_1_3]
} -returnCodes error -result {READY rose, so the controller was not held in reset}

test trim-untrimmed-3 {no COMP fall after the turn-on fails} -body {
    post::figures trim_untrimmed [trim_case stuck {0 0 0.6e-3 0 0.601e-3 3.2 2.55e-3 3.2} $never_ready]
} -returnCodes error -result {no COMP fall after the turn-on}

test trim-untrimmed-4 {a missing record fails} -body {
    post::figures trim_untrimmed [file join $scratch nothing]
} -returnCodes error -match glob -result {cannot read *nothing*trim.txt*}

# post::hold_release on the review case 5 bench: the storage node held at 3.21 V, HOLD rising at
# 0.5 ms, the bench latch passing 0.2 V at 0.8 ms, and the fall at 1 V/ms from 2.4 ms that
# reaches 2.79 V at 2.82 ms.
proc hold_case {name hold_points cal_points switch_points} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    set time [grid 0 2.96e-3 1e-6]
    set vstore [corners $time {0 0 20e-6 3.11 60e-6 3.11 560e-6 3.21 2.4e-3 3.21 2.96e-3 2.65}]
    set switch_on [corners $time $switch_points]
    set hold [corners $time $hold_points]
    set cal [corners $time $cal_points]
    set tried [corners $time {0 0 0.8e-3 0 0.801e-3 0.5 0.803e-3 1.2 2.96e-3 1.2}]
    set flat [corners $time {0 1.2 2.96e-3 1.2}]
    write_wrdata [file join $path hold_release.txt] \
        {time v(vstore) v(comp) v(sw_on) v(xsw.hold_h) v(cal_h) v(tried) v(rst_n) v(ready)} \
        [list $time $vstore $switch_on $switch_on $hold $cal $tried $flat $flat]
    return $path
}

set switch_closed_to_2_82 {0 0 0.3e-3 0 0.301e-3 3.2 2.82e-3 3.2 2.821e-3 0 2.96e-3 0}

test hold-release-1 {clock stopped: HOLD and CAL drop together at the timeout, the switch opens at the turn-off} -body {
    set figures [post::figures hold_release [hold_case stopped \
        {0 0 0.5e-3 0 0.501e-3 3.2 2.0e-3 3.2 2.001e-3 0 2.96e-3 0} \
        {0 0 0.55e-3 0 0.551e-3 3.2 2.0e-3 3.2 2.001e-3 0 2.96e-3 0} $switch_closed_to_2_82]]
    list [near [dict get $figures hold_ms] 1.5 2e-3] [near [dict get $figures cal_lead_us] 0 1] \
        [near [dict get $figures v_open_v] 2.79 2e-3]
} -result {ok ok ok}

test hold-release-2 {reset pulse: CAL drops first and HOLD 60 us later} -body {
    set figures [post::figures hold_release [hold_case pulsed \
        {0 0 0.5e-3 0 0.501e-3 3.2 0.861e-3 3.2 0.862e-3 0 2.96e-3 0} \
        {0 0 0.55e-3 0 0.551e-3 3.2 0.801e-3 3.2 0.802e-3 0 2.96e-3 0} $switch_closed_to_2_82]]
    list [near [dict get $figures hold_ms] 0.361 2e-3] [near [dict get $figures cal_lead_us] 60 1]
} -result {ok ok}

test hold-release-3 {a switch that never opens fails} -body {
    post::figures hold_release [hold_case held \
        {0 0 0.5e-3 0 0.501e-3 3.2 2.96e-3 3.2} {0 0 0.55e-3 0 0.551e-3 3.2 2.0e-3 3.2 2.001e-3 0 2.96e-3 0} \
        {0 0 0.3e-3 0 0.301e-3 3.2 2.96e-3 3.2}]
} -returnCodes error -result {no HOLD fall after the third trial bit}

test hold-release-4 {a HOLD that drops only before the third trial bit is not taken as its release} -body {
    post::figures hold_release [hold_case early \
        {0 0 0.5e-3 0 0.501e-3 3.2 0.7e-3 3.2 0.701e-3 0 2.96e-3 0} \
        {0 0 0.55e-3 0 0.551e-3 3.2 0.7e-3 3.2 0.701e-3 0 2.96e-3 0} $switch_closed_to_2_82]
} -returnCodes error -result {no HOLD fall after the third trial bit}

# post::ctrl_sequence on the controller view's bench: a 30.5 us clock rising from 20 us, the
# reset released at 100 us, and HOLD, CAL, the fall of CAL and READY placed just after given
# clock edges (edge k rises at 20 us + k x 30.5 us).
proc ctrl_case {name hold cal cal_off ready {clock_low 0}} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    set time [grid 0 1.0e-3 0.5e-6]
    set clock {}
    foreach t $time {
        set phase [expr {fmod($t - 20e-6 + 30.5e-6, 30.5e-6)}]
        lappend clock [expr {$t >= 20e-6 && $phase < 15.25e-6 ? 1.2 : $clock_low}]
    }
    set edge {apply {{k} {expr {20e-6 + $k * 30.5e-6 + 2e-6}}}}
    set release [corners $time {0 0 100e-6 0 100.5e-6 1.2 1.0e-3 1.2}]
    set hold_wave [corners $time [list 0 0 [{*}$edge $hold] 0 [expr {[{*}$edge $hold] + 0.5e-6}] 1.2 1.0e-3 1.2]]
    set cal_wave [corners $time [list 0 0 [{*}$edge $cal] 0 [expr {[{*}$edge $cal] + 0.5e-6}] 1.2 \
        [{*}$edge $cal_off] 1.2 [expr {[{*}$edge $cal_off] + 0.5e-6}] 0 1.0e-3 0]]
    set ready_wave [corners $time [list 0 0 [{*}$edge $ready] 0 [expr {[{*}$edge $ready] + 0.5e-6}] 1.2 1.0e-3 1.2]]
    write_wrdata [file join $path ctrl_sequence.txt] {time v(clk) v(rstn_l) v(hold) v(cal) v(ready)} \
        [list $time $clock $release $hold_wave $cal_wave $ready_wave]
    return $path
}

# The reset is released between edges 2 and 3, so edges 3 to 24 lie before READY at edge 24.
test ctrl-1 {clocks from the reset release to READY, HOLD to CAL and under CAL, as the RTL runs} -body {
    set figures [post::figures ctrl_sequence [ctrl_case rtl 5 8 22 24]]
    list [dict get $figures clocks_to_ready] [dict get $figures clocks_hold_to_cal] [dict get $figures clocks_cal]
} -result {22 3 14}

test ctrl-2 {a short sequence reads short} -body {
    set figures [post::figures ctrl_sequence [ctrl_case short 4 5 13 15]]
    list [dict get $figures clocks_to_ready] [dict get $figures clocks_hold_to_cal] [dict get $figures clocks_cal]
} -result {13 1 8}

test ctrl-3 {only rising edges through 0.6 V count, not falls or a clock that stays above it} -body {
    dict get [post::figures ctrl_sequence [ctrl_case high_low 5 8 22 24 0.7]] clocks_to_ready
} -result 0

test ctrl-4 {READY before the fall of CAL fails} -body {
    post::figures ctrl_sequence [ctrl_case disorder 5 8 22 20]
} -returnCodes error -result {reset release, HOLD, CAL, CAL fall and READY are out of order}

test ctrl-5 {a missing record fails} -body {
    post::figures ctrl_sequence [file join $scratch nothing]
} -returnCodes error -match glob -result {cannot read *nothing*ctrl_sequence.txt*}

file delete -force $scratch
set failed [expr {$tcltest::numTests(Failed) > 0 || $tcltest::numTests(Total) == 0}]
cleanupTests
exit $failed
