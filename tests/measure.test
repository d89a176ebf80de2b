package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set post_script [file join $here .. scripts post.tcl]
source $post_script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# Points from start to stop, both included, with y given by a formula of t.
proc sampled {start stop count formula} {
    set x {}
    set y {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$start + ($stop - $start) * $i / ($count - 1.0)}]
        lappend x $t
        lappend y [expr $formula]
    }
    return [list $x $y]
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
        lappend x [expr {$start + ($stop - $start) * $i / $count}]
    }
    return $x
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

# Loop gain of an integrator with a delay: crossover at unity, phase -90 degrees less the delay.
# The crossover sits halfway between two points of the 40 per decade grid.
proc integrator {unity margin} {
    set delay [expr {(90.0 - $margin) / (360.0 * $unity)}]
    set frequency {}
    set gain {}
    set phase {}
    for {set k 0} {$k <= 240} {incr k} {
        set f [expr {10.0 ** ($k / 40.0)}]
        lappend frequency $f
        lappend gain [expr {20.0 * log10($unity / $f)}]
        lappend phase [expr {-90.0 - 360.0 * $f * $delay}]
    }
    return [list $frequency $gain $phase]
}

set unity [expr {10.0 ** 4.0125}]

# READER

test reader-1 {reads an ngspice file into named columns, scale first} -body {
    set data [measure::read_wrdata [file join $cases rc_pulse.txt]]
    list [dict keys $data] [llength [measure::scale $data]] \
        [llength [measure::column $data v(out)]] [lindex [measure::column $data time] end]
} -result {{time v(in) v(out)} 234 234 1e-5}

test reader-2 {column names are looked up without case} -body {
    set data [measure::read_wrdata [file join $cases rc_pulse.txt]]
    expr {[measure::column $data V(OUT)] eq [measure::column $data v(out)]}
} -result 1

test reader-3 {a missing column fails} -body {
    measure::column [measure::read_wrdata [file join $cases rc_pulse.txt]] v(vout)
} -returnCodes error -match glob -result {no column v(vout)*}

test reader-4 {a missing file fails} -body {
    measure::read_wrdata [file join $cases absent.txt]
} -returnCodes error -match glob -result {cannot read *absent.txt*}

test reader-5 {an empty file fails} -body {
    measure::read_wrdata [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty.txt is empty}

test reader-6 {a file of blank lines fails} -body {
    measure::read_wrdata [file join $cases blank.txt]
} -returnCodes error -match glob -result {*blank.txt is empty}

test reader-7 {a file without the names line fails} -body {
    measure::read_wrdata [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*no header line*}

test reader-8 {a single row fails} -body {
    measure::read_wrdata [file join $cases one_row.txt]
} -returnCodes error -match glob -result {*1 data rows, at least 2 needed}

test reader-9 {a short row fails} -body {
    measure::read_wrdata [file join $cases ragged.txt]
} -returnCodes error -match glob -result {*ragged.txt line 4: 2 cells, header has 3}

test reader-10 {a garbled number fails} -body {
    measure::read_wrdata [file join $cases text_cell.txt]
} -returnCodes error -match glob -result {*line 3: v(vout) is not a finite number: 1.20.10000000e+00}

test reader-11 {a nan fails} -body {
    measure::read_wrdata [file join $cases not_finite.txt]
} -returnCodes error -match glob -result {*line 3*not a finite number: -nan}

test reader-12 {a scale that goes back fails} -body {
    measure::read_wrdata [file join $cases backwards.txt]
} -returnCodes error -match glob -result {*line 4: time goes back from 2e-6 to 1e-6}

test reader-13 {a complex vector fails} -body {
    measure::read_wrdata [file join $cases complex.txt]
} -returnCodes error -match glob -result {*column v(out) appears twice*}

test reader-14 {a scale per vector, without wr_singlescale, fails} -body {
    measure::read_wrdata [file join $cases two_scales.txt]
} -returnCodes error -match glob -result {*column time appears twice*}

test reader-15 {a lone scale column fails} -body {
    set path [file join [folder reader_lone] lone.txt]
    write_wrdata $path {time} {{0 1e-6 2e-6}}
    measure::read_wrdata $path
} -returnCodes error -match glob -result {*lone.txt: header has fewer than two names}

# CROSSINGS

set x {0 1 2 3 4}
set y {0 2 0 2 0}

test crossing-1 {rising, falling and either edges in order} -body {
    list [measure::crossing $x $y 1 rise 1] [measure::crossing $x $y 1 fall 1] \
        [measure::crossing $x $y 1 either 2] [measure::crossing $x $y 1 rise 2] \
        [measure::crossing $x $y 1 either 4]
} -result {0.5 1.5 1.5 2.5 3.5}

test crossing-2 {last occurrence of each edge} -body {
    list [measure::crossing $x $y 1 rise last] [measure::crossing $x $y 1 fall last] \
        [measure::crossing $x $y 1 either last]
} -result {2.5 3.5 3.5}

test crossing-3 {interpolation off the midpoint} -body {
    list [measure::crossing $x $y 0.5 rise 1] [measure::crossing $x $y 0.5 fall 1]
} -result {0.25 1.75}

test crossing-4 {a sample on the level counts once} -body {
    measure::crossings {0 1 2} {0 1 2} 1 either
} -result 1.0

test crossing-5 {an occurrence past the last fails} -body {
    measure::crossing $x $y 1 rise 3
} -returnCodes error -result {no rise crossing 3 of 1, only 2}

test crossing-6 {a level never reached fails} -body {
    measure::crossing $x $y 5 either last
} -returnCodes error -result {no either crossing of 5}

test crossing-7 {an unknown edge fails} -body {
    measure::crossing $x $y 1 up 1
} -returnCodes error -match glob -result {edge must be*}

test crossing-8 {occurrence zero fails} -body {
    measure::crossing $x $y 1 rise 0
} -returnCodes error -match glob -result {crossing number must be*}

test crossing-9 {unequal lengths fail} -body {
    measure::crossing {0 1 2} {0 2} 1 rise 1
} -returnCodes error -result {scale has 3 points, signal 2}

test crossing-10 {RC charge and discharge through half swing} -body {
    set data [measure::read_wrdata [file join $cases rc_pulse.txt]]
    set time [measure::column $data time]
    set out [measure::column $data v(out)]
    set high [expr {1.0 - exp(-5.0)}]
    list [near [measure::crossing $time $out 0.5 rise 1] [expr {1.0005e-6 + log(2.0) * 1e-6}] 5e-9] \
        [near [measure::crossing $time $out 0.5 fall 1] [expr {6.0015e-6 + log($high / 0.5) * 1e-6}] 5e-9]
} -result {ok ok}

test value-1 {linear interpolation and the ends} -body {
    list [measure::value_at {0 1 2} {0 10 30} 1.5] [measure::value_at {0 1 2} {0 10 30} 0] \
        [measure::value_at {0 1 2} {0 10 30} 2]
} -result {20.0 0.0 30.0}

test value-2 {a time outside the data fails} -body {
    measure::value_at {0 1 2} {0 10 30} 2.5
} -returnCodes error -match glob -result {2.5 is outside the data*}

test value-3 {value of one signal where another crosses} -body {
    set signal {0 10 20 30 40}
    list [measure::value_at_crossing $x $signal $y 1 rise 2] \
        [measure::value_at_crossing $x $signal $y 1 fall 1]
} -result {25.0 15.0}

test value-4 {a trigger that never crosses fails} -body {
    measure::value_at_crossing $x {0 10 20 30 40} $y 3 rise 1
} -returnCodes error -match glob -result {no rise crossing 1 of 3*}

# WINDOWS

set time [grid 0 10 0.5]
set dips_deep_late [corners $time {0 1 2.5 1 3 0.7 3.5 1 5.5 1 6 0.5 6.5 1 10 1}]
set dips_deep_early [corners $time {0 1 2.5 1 3 0.5 3.5 1 5.5 1 6 0.7 6.5 1 10 1}]
set peaks_high_late [corners $time {0 1 2.5 1 3 1.3 3.5 1 5.5 1 6 1.5 6.5 1 10 1}]
set peaks_high_early [corners $time {0 1 2.5 1 3 1.5 3.5 1 5.5 1 6 1.3 6.5 1 10 1}]

test window-1 {deepest of two dips in either order} -body {
    list [near [measure::minimum $time $dips_deep_late 0 10] 0.5 1e-12] \
        [near [measure::minimum $time $dips_deep_early 0 10] 0.5 1e-12]
} -result {ok ok}

test window-2 {highest of two peaks in either order} -body {
    list [near [measure::maximum $time $peaks_high_late 0 10] 1.5 1e-12] \
        [near [measure::maximum $time $peaks_high_early 0 10] 1.5 1e-12]
} -result {ok ok}

test window-3 {an extreme outside the window is left out} -body {
    list [near [measure::minimum $time $dips_deep_late 0 5] 0.7 1e-12] \
        [near [measure::minimum $time $dips_deep_early 4 10] 0.7 1e-12] \
        [near [measure::maximum $time $peaks_high_late 0 5] 1.3 1e-12] \
        [near [measure::maximum $time $peaks_high_early 4 10] 1.3 1e-12]
} -result {ok ok ok ok}

test window-4 {window ends are interpolated} -body {
    list [measure::minimum {0 1} {0 1} 0.25 0.75] [measure::maximum {0 1} {0 1} 0.25 0.75] \
        [measure::minimum {0 1} {1 0} 0.25 0.75]
} -result {0.25 0.75 0.25}

test window-5 {a window past the data fails} -body {
    measure::maximum $time $dips_deep_late 5 11
} -returnCodes error -match glob -result {window 5 to 11 is outside the data*}

test window-6 {an empty or reversed window fails} -body {
    list [catch {measure::minimum $time $dips_deep_late 5 5}] [catch {measure::mean $time $dips_deep_late 6 5}]
} -result {1 1}

test window-7 {unequal lengths fail} -body {
    measure::mean {0 1 2} {0 1} 0 1
} -returnCodes error -result {scale has 3 points, signal 2}

test mean-1 {weighted by time, not by sample} -body {
    near [measure::mean {0 0.001 0.002 0.003 1} {2 2 2 2 0} 0 1] 1.003 1e-12
} -result ok

test mean-2 {half periods of a sine, with their signs} -body {
    lassign [sampled 0 1 2001 {sin(2 * acos(-1) * $t)}] x sine
    list [near [measure::mean $x $sine 0 0.5] [expr {2 / acos(-1)}] 1e-5] \
        [near [measure::mean $x $sine 0.5 1] [expr {-2 / acos(-1)}] 1e-5]
} -result {ok ok}

test mean-3 {a ramp between samples} -body {
    near [measure::mean {0 1} {0 1} 0.2 0.6] 0.4 1e-12
} -result ok

test mean-4 {an ngspice pulse of 5 us in 10 us} -body {
    set data [measure::read_wrdata [file join $cases rc_pulse.txt]]
    near [measure::mean [measure::column $data time] [measure::column $data v(in)] 0 10e-6] 0.5001 1e-6
} -result ok

# BAND

set x {0 1 2 3 4 5}

test band-1 {last entry from below} -body {
    near [measure::last_outside $x {0 1.5 0.7 1.05 1.0 1.0} 0.9 1.1] [expr {2 + 0.2 / 0.35}] 1e-12
} -result ok

test band-2 {last entry from above} -body {
    near [measure::last_outside $x {0 0.5 1.4 0.95 1.0 1.0} 0.9 1.1] [expr {2 + 0.3 / 0.45}] 1e-12
} -result ok

test band-3 {still outside at the end fails} -body {
    measure::last_outside $x {0 1 1 1 1 1.2} 0.9 1.1
} -returnCodes error -result {still outside 0.9 to 1.1 at the end (1.2)}

test band-4 {never outside fails} -body {
    measure::last_outside $x {1 1 1 1 1 1} 0.9 1.1
} -returnCodes error -result {never outside 0.9 to 1.1}

test band-5 {an empty band fails} -body {
    measure::last_outside $x {1 1 1 1 1 1} 1.1 0.9
} -returnCodes error -result {empty band from 1.1 to 0.9}

# LOOP GAIN

test crossover-1 {integrator with delay, between grid points} -body {
    set result [measure::crossover {*}[integrator $unity 60]]
    list [near [dict get $result frequency] $unity [expr {1e-9 * $unity}]] \
        [near [dict get $result margin] 60 0.05]
} -result {ok ok}

test crossover-2 {a margin below zero keeps its sign} -body {
    near [dict get [measure::crossover {*}[integrator 1000 -20]] margin] -20 0.05
} -result ok

test crossover-3 {the first fall through 0 dB is taken} -body {
    set frequency {1 10 100 1000 10000 100000}
    set result [measure::crossover $frequency {20 10 -10 10 -10 -30} {0 -10 -20 -30 -40 -50}]
    list [near [dict get $result frequency] [expr {10 * sqrt(10)}] 1e-9] [dict get $result margin]
} -result {ok 165.0}

test crossover-4 {a rise through 0 dB is not a crossover} -body {
    set frequency {1 10 100 1000 10000}
    set result [measure::crossover $frequency {-10 10 30 10 -10} {0 -10 -20 -30 -40}]
    list [near [dict get $result frequency] [expr {1000 * sqrt(10)}] 1e-6] [dict get $result margin]
} -result {ok 145.0}

test crossover-5 {gain that stays above 0 dB fails} -body {
    measure::crossover {1 10 100} {40 20 1} {0 -45 -90}
} -returnCodes error -result {gain never falls through 0 dB}

test crossover-6 {gain that stays below 0 dB fails} -body {
    measure::crossover {1 10 100} {-1 -20 -40} {0 -45 -90}
} -returnCodes error -result {gain never falls through 0 dB}

test crossover-7 {a zero frequency fails} -body {
    measure::crossover {0 10 100} {20 0.5 -20} {0 -45 -90}
} -returnCodes error -match glob -result {frequency must be positive*}

test crossover-8 {a phase column of another length fails} -body {
    measure::crossover {1 10 100} {20 0.5 -20} {0 -45}
} -returnCodes error -result {scale has 3 points, signal 2}

# LDO_DC

proc ldo_dc_case {name formula} {
    set path [folder $name]
    lassign [sampled 0 1e-3 2001 $formula] time vout
    write_wrdata [file join $path ldo_dc.txt] {time v(vout)} [list $time $vout]
    return $path
}

test ldo_dc-1 {average of a settled output with ripple} -body {
    set path [ldo_dc_case dc_ripple {1.2 * (1 - exp(-$t / 50e-6)) + 5e-4 * sin(2 * acos(-1) * $t / 10e-6)}]
    near [figure [post::figures ldo_dc $path] vout] 1.2 1e-5
} -result ok

test ldo_dc-2 {a spike just before the last 100 us is left out} -body {
    set path [ldo_dc_case dc_spike {$t > 849e-6 && $t < 851e-6 ? 2.0 : 1.18}]
    near [figure [post::figures ldo_dc $path] vout] 1.18 1e-9
} -result ok

test ldo_dc-3 {an output still moving fails} -body {
    set path [ldo_dc_case dc_moving {1.19 + 100.0 * ($t - 900e-6)}]
    post::figures ldo_dc $path
} -returnCodes error -match glob -result {vout still moving by * V at the end of the run}

test ldo_dc-4 {a missing file fails} -body {
    post::figures ldo_dc [folder dc_none]
} -returnCodes error -match glob -result {cannot read *ldo_dc.txt*}

test ldo_dc-5 {a file without v(vout) fails} -body {
    set path [folder dc_wrong]
    lassign [sampled 0 1e-3 11 {1.2}] time vout
    write_wrdata [file join $path ldo_dc.txt] {time v(out)} [list $time $vout]
    post::figures ldo_dc $path
} -returnCodes error -match glob -result {no column v(vout)*}

test ldo_dc-6 {a run cut short fails} -body {
    set path [folder dc_short]
    lassign [sampled 0 0.95e-3 11 {1.2}] time vout
    write_wrdata [file join $path ldo_dc.txt] {time v(vout)} [list $time $vout]
    post::figures ldo_dc $path
} -returnCodes error -match glob -result {window * is outside the data*}

# LOOP GAIN BENCHES

proc loop_case {name bench unity margin} {
    set path [folder $name]
    write_wrdata [file join $path $bench.txt] {frequency gain_db gain_ph} [integrator $unity $margin]
    return $path
}

test ldo_ac-1 {crossover and margin} -body {
    set figures [post::figures ldo_ac [loop_case ac_ldo ldo_ac $unity 60]]
    list [near [figure $figures ugf_hz] $unity 1e-3] [near [figure $figures pm_deg] 60 0.05]
} -result {ok ok}

test ldo_ac-2 {gain that never crosses fails} -body {
    set path [folder ac_flat]
    lassign [integrator 1e9 60] frequency gain phase
    write_wrdata [file join $path ldo_ac.txt] {frequency gain_db gain_ph} [list $frequency $gain $phase]
    post::figures ldo_ac $path
} -returnCodes error -result {gain never falls through 0 dB}

test ldo_ac-3 {a transient file in place of AC data fails} -body {
    set path [folder ac_tran]
    lassign [sampled 0 1e-3 11 {1.2}] time vout
    write_wrdata [file join $path ldo_ac.txt] {time v(vout)} [list $time $vout]
    post::figures ldo_ac $path
} -returnCodes error -match glob -result {no column frequency*}

test limiter_ac-1 {crossover and margin} -body {
    set figures [post::figures limiter_ac [loop_case ac_limiter limiter_ac 250 85]]
    list [near [figure $figures ugf_hz] 250 1e-4] [near [figure $figures pm_deg] 85 0.05]
} -result {ok ok}

test limiter_ac-2 {reads its own file only} -body {
    post::figures limiter_ac [loop_case ac_other ldo_ac $unity 60]
} -returnCodes error -match glob -result {cannot read *limiter_ac.txt*}

# LDO_STEP

proc step_case {name first second} {
    set path [folder $name]
    set time [grid 0 600e-6 1e-6]
    set vout [corners $time [list 0 0 100e-6 1.2 300e-6 1.2 301e-6 1.5 302e-6 1.2 \
        400e-6 1.2 403e-6 $first 420e-6 1.2 500e-6 1.2 503e-6 $second 520e-6 1.2 600e-6 1.2]]
    write_wrdata [file join $path ldo_step.txt] {time v(vout)} [list $time $vout]
    return $path
}

test ldo_step-1 {dip then overshoot, start-up and earlier spike left out} -body {
    set figures [post::figures ldo_step [step_case step_normal 1.1 1.3]]
    list [near [figure $figures vout_min_v] 1.1 1e-12] [near [figure $figures vout_max_v] 1.3 1e-12]
} -result {ok ok}

test ldo_step-2 {overshoot then dip} -body {
    set figures [post::figures ldo_step [step_case step_swapped 1.28 1.08]]
    list [near [figure $figures vout_min_v] 1.08 1e-12] [near [figure $figures vout_max_v] 1.28 1e-12]
} -result {ok ok}

test ldo_step-3 {a garbled file fails} -body {
    set path [folder step_garbled]
    file copy [file join $cases text_cell.txt] [file join $path ldo_step.txt]
    post::figures ldo_step $path
} -returnCodes error -match glob -result {*not a finite number*}

# LDO_START

# SW_ON rises through 1 V at 10 + 1/3.15 us.
proc start_case {name points} {
    set path [folder $name]
    set time [grid 0 500e-6 0.5e-6]
    set switch_on [corners $time {0 0 10e-6 0 11e-6 3.15 500e-6 3.15}]
    set vout [corners $time $points]
    write_wrdata [file join $path ldo_start.txt] {time v(vout) v(sw_on)} [list $time $vout $switch_on]
    return $path
}

set switch_rise [expr {10 + 1 / 3.15}]

test ldo_start-1 {overshoot, settling from above} -body {
    set figures [post::figures ldo_start [start_case start_over {0 0 12e-6 0 112e-6 1.25 212e-6 1.2 500e-6 1.2}]]
    list [near [figure $figures vout_peak_v] 1.25 1e-12] \
        [near [figure $figures t_settle_us] [expr {164 - $switch_rise}] 1e-6]
} -result {ok ok}

test ldo_start-2 {no overshoot, settling from below} -body {
    set figures [post::figures ldo_start [start_case start_under {0 0 12e-6 0 112e-6 1.2 500e-6 1.2}]]
    list [near [figure $figures vout_peak_v] 1.2 1e-12] \
        [near [figure $figures t_settle_us] [expr {110 - $switch_rise}] 1e-6]
} -result {ok ok}

test ldo_start-3 {overshoot then a late dip, the dip decides} -body {
    set figures [post::figures ldo_start [start_case start_ring_low \
        {0 0 12e-6 0 112e-6 1.25 150e-6 1.15 200e-6 1.2 500e-6 1.2}]]
    list [near [figure $figures vout_peak_v] 1.25 1e-12] \
        [near [figure $figures t_settle_us] [expr {176 - $switch_rise}] 1e-6]
} -result {ok ok}

test ldo_start-4 {dip then a late overshoot, the overshoot decides} -body {
    set figures [post::figures ldo_start [start_case start_ring_high \
        {0 0 12e-6 0 112e-6 1.15 150e-6 1.26 200e-6 1.2 500e-6 1.2}]]
    list [near [figure $figures vout_peak_v] 1.26 1e-12] \
        [near [figure $figures t_settle_us] [expr {150 + 0.036 / 0.06 * 50 - $switch_rise}] 1e-6]
} -result {ok ok}

test ldo_start-5 {a late entry counts once the last 20 us average inside} -body {
    set figures [post::figures ldo_start [start_case start_slow \
        {0 0 12e-6 0 112e-6 1.1 470e-6 1.1 475e-6 1.2 500e-6 1.2}]]
    near [figure $figures t_settle_us] [expr {470 + 0.076 / 0.1 * 5 - $switch_rise}] 1e-6
} -result ok

test ldo_start-6 {an output that ends low fails} -body {
    post::figures ldo_start [start_case start_low {0 0 12e-6 0 112e-6 1.1 500e-6 1.1}]
} -returnCodes error -match glob -result {vout not settled within 2% by the end of the run*}

test ldo_start-7 {an output outside the band at the last point fails} -body {
    post::figures ldo_start [start_case start_late {0 0 12e-6 0 112e-6 1.2 499.5e-6 1.2 500e-6 1.3}]
} -returnCodes error -match glob -result {still outside 1.176 to 1.224 at the end*}

test ldo_start-8 {SW_ON that never rises fails} -body {
    set path [folder start_off]
    set time [grid 0 500e-6 0.5e-6]
    set vout [corners $time {0 0 112e-6 1.2 500e-6 1.2}]
    set switch_on [corners $time {0 0.5 500e-6 0.5}]
    write_wrdata [file join $path ldo_start.txt] {time v(vout) v(sw_on)} [list $time $vout $switch_on]
    post::figures ldo_start $path
} -returnCodes error -result {no rise crossing 1 of 1.0, only 0}

test ldo_start-9 {an output settled before SW_ON rises fails} -body {
    set path [folder start_early]
    set time [grid 0 500e-6 0.5e-6]
    set vout [corners $time {0 0 50e-6 1.2 500e-6 1.2}]
    set switch_on [corners $time {0 0 300e-6 0 301e-6 3.15 500e-6 3.15}]
    write_wrdata [file join $path ldo_start.txt] {time v(vout) v(sw_on)} [list $time $vout $switch_on]
    post::figures ldo_start $path
} -returnCodes error -match glob -result {vout inside 2% at * s, before SW_ON rose at * s}

# MACRO BENCHES

proc standby_case {name vout_points} {
    set path [folder $name]
    set time [grid 0 5e-3 5e-6]
    set current [corners $time {0 0 100e-6 -1e-3 200e-6 -1e-6 3e-3 -1e-6 5e-3 -2e-6}]
    set vout [corners $time $vout_points]
    write_wrdata [file join $path standby.txt] {time i(vstore_supply) v(vout)} [list $time $current $vout]
    return $path
}

test standby-1 {current drawn from the supply, as a positive figure} -body {
    set figures [post::figures standby [standby_case standby_ok {0 0.5 2e-3 0.5 3e-3 0.05 5e-3 0.05}]]
    near [figure $figures i_store_ua] 1.5 1e-9
} -result ok

test standby-2 {VOUT rising in the window fails} -body {
    post::figures standby [standby_case standby_on {0 0 4e-3 0 4.1e-3 0.12 5e-3 0.12}]
} -returnCodes error -match glob -result {vout reaches 0.12* V in the standby window}

test standby-3 {a missing file fails} -body {
    post::figures standby [folder standby_none]
} -returnCodes error -match glob -result {cannot read *standby.txt*}

proc active_case {name ready_points vout_points} {
    set path [folder $name]
    set time [grid 0 6e-3 5e-6]
    set current [corners $time {0 0 1e-3 -1e-3 4e-3 -4e-6 6e-3 -6e-6}]
    set ready [corners $time $ready_points]
    set vout [corners $time $vout_points]
    write_wrdata [file join $path active.txt] {time i(vstore_supply) v(vout) v(ready)} \
        [list $time $current $vout $ready]
    return $path
}

test active-1 {quiescent current with READY high and VOUT up} -body {
    set figures [post::figures active [active_case active_ok {0 0 3e-3 0 3.1e-3 1.2 6e-3 1.2} \
        {0 0 2e-3 1.2 6e-3 1.2}]]
    near [figure $figures iq_ua] 5.0 1e-9
} -result ok

test active-2 {READY falling in the window fails} -body {
    post::figures active [active_case active_ready {0 1.2 5e-3 1.2 5.1e-3 0.5 6e-3 0.5} \
        {0 1.2 6e-3 1.2}]
} -returnCodes error -match glob -result {ready falls to 0.5* V in the active window}

test active-3 {VOUT sagging in the window fails} -body {
    post::figures active [active_case active_sag {0 1.2 6e-3 1.2} \
        {0 1.2 5e-3 1.2 5.1e-3 1.15 6e-3 1.15}]
} -returnCodes error -match glob -result {vout falls to 1.15* V in the active window}

test active-4 {a file without READY fails} -body {
    set path [folder active_partial]
    set time [grid 0 6e-3 1e-3]
    write_wrdata [file join $path active.txt] {time i(vstore_supply) v(vout)} [list $time $time $time]
    post::figures active $path
} -returnCodes error -match glob -result {no column v(ready)*}

# MACRO BENCHES

proc trim_case {name sign_points ready_points} {
    set path [folder $name]
    set time [grid 0 8e-3 2e-6]
    set vstore [corners $time {0 3.0 2e-3 3.4 3e-3 2.6 6e-3 3.2 8e-3 2.4}]
    # Turn-on at 1 ms, untrimmed turn-off at 2.6 ms, a calibration toggle at 5.3 ms and the
    # trimmed turn-off at 7.0 ms.
    set comp [corners $time {0 0 1e-3 0 1.001e-3 3 2.6e-3 3 2.601e-3 0 4.5e-3 0 4.501e-3 3 \
        5.3e-3 3 5.301e-3 0 5.35e-3 0 5.351e-3 3 7e-3 3 7.001e-3 0}]
    set vout [corners $time {0 0 1.2e-3 1.25 1.5e-3 1.2 8e-3 1.2}]
    set ready [corners $time $ready_points]
    set low [corners $time {0 0 8e-3 0}]
    set high [corners $time {0 1.2 8e-3 1.2}]
    set sign [corners $time $sign_points]
    write_wrdata [file join $path trim.txt] \
        {time v(vstore) v(comp) v(vout) v(ready) v(trim_s) v(trim_0) v(trim_1) v(trim_2) v(trim_3) v(trim_4)} \
        [list $time $vstore $comp $vout $ready $sign $high $low $high $low $low]
    return $path
}

test trim-1 {thresholds at the COMP edges, the trimmed one after READY} -body {
    set figures [post::figures trim [trim_case trim_ok {0 1.2 8e-3 1.2} {0 0 5.6e-3 0 5.601e-3 1.2 8e-3 1.2}]]
    list [near [figure $figures v_on] 3.2002 1e-3] [dict exists $figures v_off_untrimmed] \
        [near [figure $figures v_off] 2.7998 1e-3] [figure $figures trim_code] [near [figure $figures vout_peak_v] 1.25 1e-9]
} -result {ok 0 ok -5 ok}

test trim-2 {the trim sign follows TRIM_S both ways} -body {
    figure [post::figures trim [trim_case trim_plus {0 0 8e-3 0} {0 0 5.6e-3 0 5.601e-3 1.2 8e-3 1.2}]] trim_code
} -result 5

test trim-3 {no READY fails} -body {
    post::figures trim [trim_case trim_unready {0 0 8e-3 0} {0 0 8e-3 0}]
} -returnCodes error -match glob -result {no rise crossing 1 of 0.6*}

proc burst_case {name vout_points hold_points} {
    set path [folder $name]
    set time [grid 0 8e-3 2e-6]
    set switch_on [corners $time {0 0 1e-3 0 1.001e-3 3 3e-3 3 3.001e-3 0 5e-3 0 5.001e-3 3 7e-3 3 7.001e-3 0}]
    set comp [corners $time {0 0 1e-3 0 1.001e-3 3 1.2e-3 3 1.201e-3 0 1.25e-3 0 1.251e-3 3 2.99e-3 3 2.991e-3 0 \
        5e-3 0 5.001e-3 3 5.2e-3 3 5.201e-3 0 5.25e-3 0 5.251e-3 3 6.99e-3 3 6.991e-3 0}]
    set ready [corners $time {0 0 1.5e-3 0 1.501e-3 1.2 3e-3 1.2 3.001e-3 0 5.5e-3 0 5.501e-3 1.2 7e-3 1.2 7.001e-3 0}]
    set vout [corners $time $vout_points]
    set hold [corners $time $hold_points]
    write_wrdata [file join $path burst.txt] {time v(vout) v(ready) v(xdut.hold) v(xdut.comp) v(xdut.sw_on)} \
        [list $time $vout $ready $hold $comp $switch_on]
    return $path
}

set burst_vout {0 0 1.4e-3 1.2 3e-3 1.2 3.1e-3 0 5.4e-3 1.2 7e-3 1.2 7.1e-3 0 8e-3 0}
set burst_hold {0 0 1.1e-3 0 1.101e-3 1.2 1.4e-3 1.2 1.401e-3 0 5.1e-3 0 5.101e-3 1.2 5.4e-3 1.2 5.401e-3 0 8e-3 0}

test burst-1 {two fresh bursts within 2%} -body {
    post::figures burst [burst_case burst_ok $burst_vout $burst_hold]
} -result {good_bursts 2 bursts 2 vout_min_v 1.2}

test burst-2 {a dip below 2% in the second burst counts it out} -body {
    post::figures burst [burst_case burst_dip {0 0 1.4e-3 1.2 3e-3 1.2 3.1e-3 0 5.4e-3 1.2 6e-3 1.2 6.01e-3 1.17 \
        6.02e-3 1.2 7e-3 1.2 7.1e-3 0 8e-3 0} $burst_hold]
} -result {good_bursts 1 bursts 2 vout_min_v 1.17}

test burst-3 {a second burst without HOLD is not a fresh calibration} -body {
    post::figures burst [burst_case burst_stale $burst_vout {0 0 1.1e-3 0 1.101e-3 1.2 1.4e-3 1.2 1.401e-3 0 8e-3 0}]
} -result {good_bursts 1 bursts 2 vout_min_v 1.2}

test burst-5 {the lowest VOUT after READY is taken from either burst} -body {
    set first [figure [post::figures burst [burst_case burst_low_first {0 0 1.4e-3 1.2 2e-3 1.2 2.01e-3 1.19 \
        2.02e-3 1.2 3e-3 1.2 3.1e-3 0 5.4e-3 1.2 6e-3 1.2 6.01e-3 1.18 6.02e-3 1.2 7e-3 1.2 7.1e-3 0 8e-3 0} $burst_hold]] vout_min_v]
    set second [figure [post::figures burst [burst_case burst_low_second {0 0 1.4e-3 1.2 2e-3 1.2 2.01e-3 1.18 \
        2.02e-3 1.2 3e-3 1.2 3.1e-3 0 5.4e-3 1.2 6e-3 1.2 6.01e-3 1.19 6.02e-3 1.2 7e-3 1.2 7.1e-3 0 8e-3 0} $burst_hold]] vout_min_v]
    list [near $first 1.18 1e-9] [near $second 1.18 1e-9]
} -result {ok ok}

test burst-6 {a dip before READY is not counted} -body {
    figure [post::figures burst [burst_case burst_early_dip {0 0 1.2e-3 1.2 1.3e-3 1.2 1.31e-3 1.0 1.32e-3 1.2 \
        3e-3 1.2 3.1e-3 0 5.4e-3 1.2 7e-3 1.2 7.1e-3 0 8e-3 0} $burst_hold]] vout_min_v
} -result 1.2

test burst-4 {a run with no on-period fails} -body {
    set path [folder burst_none]
    set time [grid 0 1e-3 1e-5]
    set zero [corners $time {0 0 1e-3 0}]
    write_wrdata [file join $path burst.txt] {time v(vout) v(ready) v(xdut.hold) v(xdut.comp) v(xdut.sw_on)} \
        [list $time $zero $zero $zero $zero $zero]
    post::figures burst $path
} -returnCodes error -result {no on-period ends in the run}

set booster_pins {genp genn ca1t ca2b ca2t ca3b ca3t ca4b ca4t cb1t cb2b cb2t cb3b cb3t cb4b cb4t}

proc system_case {name end pins} {
    set path [folder $name]
    set time [grid 0 $end 5e-5]
    set generator {}
    foreach t $time {
        lappend generator [expr {1.2 * sin(2 * 3.141592653589793 * 100 * $t)}]
    }
    set vstore [corners $time {0 0 0.0715 3.3 0.1 3.4}]
    set switch_on [corners $time {0 0 0.065 0 0.06505 3 0.1 3}]
    set ready [corners $time {0 0 0.0656 0 0.06565 1.2 0.1 1.2}]
    set vout [corners $time {0 0 0.0654 1.19 0.0658 1.23 0.0659 1.212 0.1 1.212}]
    set names {time gen v(vstore) v(vout) v(ready) v(xdut.sw_on)}
    set columns [list $time $generator $vstore $vout $ready $switch_on]
    set index 0
    foreach pin $pins {
        lappend names "v($pin)"
        lappend columns [corners $time [list 0 0 0.03 [expr {-0.01 * $index}] 0.1 0]]
        incr index
    }
    write_wrdata [file join $path system.txt] $names $columns
    return $path
}

test system-1 {the loaded record gives calibration time, error and peak only} -body {
    set figures [post::figures system [system_case system_ok 0.0875 $booster_pins]]
    list [dict keys $figures] [near [figure $figures t_ready_ms] 0.808 0.005] \
        [near [figure $figures vout_err_pct] 2.5 1e-6] [near [figure $figures vout_peak_v] 1.23 1e-9]
} -result {{t_ready_ms vout_err_pct vout_peak_v} ok ok ok}

test system-1b {a loaded record whose storage node stays below 3.3 V still gives its figures} -body {
    set path [system_case system_low 0.0875 $booster_pins]
    set data [measure::read_wrdata [file join $path system.txt]]
    set time [measure::column $data time]
    dict set data v(vstore) [corners $time {0 0 0.0715 3.2 0.1 3.2}]
    set names [dict keys $data]
    write_wrdata [file join $path system.txt] $names [lmap name $names {dict get $data $name}]
    near [figure [post::figures system $path] t_ready_ms] 0.808 0.005
} -result ok

test system-2 {a run that ends short of 20 ms after READY fails} -body {
    post::figures system [system_case system_short 0.08 $booster_pins]
} -returnCodes error -match glob -result {the run ends * ms after READY, short of 20 ms}

test system-3 {a missing booster pin in the charging record fails} -body {
    set path [system_case system_pins 0.0875 [lrange $booster_pins 1 end]]
    file rename [file join $path system.txt] [file join $path system_charge.txt]
    post::figures system $path
} -returnCodes error -result {expected the 16 booster pins, found 15}

test system-4 {an inner booster node below every pin sets the floor} -body {
    set path [system_case system_inner 0.0875 $booster_pins]
    set data [measure::read_wrdata [file join $path system.txt]]
    set time [measure::column $data time]
    dict set data v(xdut.xboost.lower_a) [corners $time {0 0 0.04 -0.31 0.1 0}]
    near [post::node_floor $data] -0.31 1e-9
} -result ok

test system-5 {the floor stays on a pin that is lower than every inner node} -body {
    set path [system_case system_inner_high 0.0875 $booster_pins]
    set data [measure::read_wrdata [file join $path system.txt]]
    set time [measure::column $data time]
    dict set data v(xdut.xboost.lower_a) [corners $time {0 0 0.04 -0.05 0.1 0}]
    near [post::node_floor $data] -0.15 1e-9
} -result ok

test system-6 {the unloaded record gives only the charging figures} -body {
    set path [system_case system_charge 0.0875 $booster_pins]
    file rename [file join $path system.txt] [file join $path system_charge.txt]
    set figures [post::figures system $path]
    list [dict keys $figures] [figure $figures cycles_to_3v3] [near [figure $figures vmin_v] -0.15 1e-9]
} -result {{cycles_to_3v3 vmin_v} 8 ok}

test system-7 {an unloaded record that never reaches 3.3 V fails} -body {
    set path [system_case system_charge_low 0.07 $booster_pins]
    file rename [file join $path system.txt] [file join $path system_charge.txt]
    post::figures system $path
} -returnCodes error -match glob -result {no rise crossing 1 of 3.3*}

test system-8 {both records in one folder fail} -body {
    set path [system_case system_both 0.0875 $booster_pins]
    file copy [file join $path system.txt] [file join $path system_charge.txt]
    post::figures system $path
} -returnCodes error -match glob -result {both system.txt and system_charge.txt in *}

test system-9 {no record fails} -body {
    post::figures system [folder system_none]
} -returnCodes error -match glob -result {cannot read *system.txt*}

proc limiter_case {name} {
    set path [folder $name]
    set time [grid 0 0.1 1e-4]
    set vstore {}
    foreach t $time {
        lappend vstore [expr {3.5 + ($t < 0.06 ? 0.2 : 0.02) * sin(2 * 3.141592653589793 * 100 * $t)}]
    }
    set names {time v(vstore)}
    set columns [list $time $vstore]
    foreach pin $::booster_pins {
        lappend names "v($pin)"
        lappend columns [corners $time {0 0 0.01 -0.12 0.02 0 0.1 0}]
    }
    write_wrdata [file join $path limiter.txt] $names $columns
    return $path
}

test limiter-1 {held level over the last four cycles, floor over the run} -body {
    set figures [post::figures limiter [limiter_case limiter_ok]]
    list [near [figure $figures vstore_max] 3.52 1e-3] [near [figure $figures vstore_min] 3.48 1e-3] \
        [near [figure $figures vmin_v] -0.12 1e-9]
} -result {ok ok ok}

# COMMAND LINE

proc run_post {arguments {folder ""}} {
    if {$folder eq ""} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $folder
    }
    set status [catch {exec [info nameofexecutable] $::post_script {*}$arguments 2>@1} output]
    unset -nocomplain ::env(SIGNOFF_DIR)
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

test command-1 {prints each figure as name = value} -body {
    run_post ldo_ac [loop_case command_ac ldo_ac 1000 45]
} -result {0 {ugf_hz = 1000
pm_deg = 45}}

test command-2 {a missing data file exits non-zero with the reason} -body {
    run_post ldo_step [folder command_empty]
} -match glob -result {1 {post ldo_step: cannot read *ldo_step.txt*}}

test command-3 {an unknown bench exits non-zero} -body {
    run_post nobench [folder command_nobench]
} -result {1 {post nobench: no figures for bench nobench}}

test command-4 {no SIGNOFF_DIR exits non-zero} -body {
    run_post ldo_dc
} -result {1 {post ldo_dc: SIGNOFF_DIR is not set}}

test command-5 {no bench exits non-zero} -body {
    run_post {} [folder command_none]
} -result {1 {post: usage: tclsh scripts/post.tcl BENCH}}

# SUMMARY

file delete -force $scratch
set failed [expr {$tcltest::numTests(Failed) > 0 || $tcltest::numTests(Total) == 0}]
cleanupTests
exit $failed
