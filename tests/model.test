package require tcltest 2
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. scripts model.tcl]

# HELPERS

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

proc columns {args} {
    set data [dict create]
    foreach {name values} $args {
        dict set data $name $values
    }
    return $data
}

# A held-level record of the given half-cycle charges, each delivered as a sin^2 pulse.
proc booster_record {charges frequency} {
    set half [expr {0.5 / $frequency}]
    set time {}
    set current {}
    set count [expr {[llength $charges] * 200}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$half * $i / 200.0}]
        set charge [lindex $charges [expr {min($i / 200, [llength $charges] - 1)}]]
        lappend time $t
        lappend current [expr {2 * $charge / $half * sin(acos(-1) * $t / $half) ** 2}]
    }
    return [columns time $time istore $current]
}

# Leakage of 0.1 uA plus V / 20 MOhm, and a logistic shunt of 1 mA that passes 10 uA at onset.
proc limiter_case {onset slope} {
    set voltage {}
    set current {}
    set middle [expr {$onset + $slope * log(1e-3 / 10e-6 - 1)}]
    for {set i 0} {$i <= 280} {incr i} {
        set v [expr {2.4 + 0.005 * $i}]
        lappend voltage $v
        lappend current [expr {0.1e-6 + $v / 20e6 + 1e-3 / (1 + exp(-($v - $middle) / $slope))}]
    }
    return [columns v-sweep $voltage ilimit $current]
}

# FIT ARITHMETIC

test line-1 {a least-squares line through exact points} -body {
    lassign [model::line {0.5 1.5 2.5 3.2} {9.0 7.0 5.0 3.6}] intercept slope
    list [near $intercept 10.0 1e-12] [near $slope -2.0 1e-12]
} -result {ok ok}
test line-2 {points with no spread fail} -body {
    model::line {3 3 3} {1 2 3}
} -returnCodes error -result {no spread in x for a line fit}

test rms-1 {root-mean-square difference over nested lists} -body {
    near [model::rms {{1 2} {3 4}} {{1 2} {3 8}}] 2.0 1e-12
} -result ok
test rms-2 {lists of different lengths fail} -body {
    model::rms {{1 2} {3 4}} {{1 2} {3}}
} -returnCodes error -result {1 values against 2}

test search-1 {the minimum of a bowl in log space is found} -body {
    proc bowl {a b} {
        expr {log($a / 700.0) ** 2 + 2 * log($b / 40.0) ** 2}
    }
    lassign [model::search bowl {100 300 1000 3000} {10 100 1000}] value a b
    list [near [expr {$a / 700.0}] 1.0 0.05] [near [expr {$b / 40.0}] 1.0 0.05]
} -result {ok ok}
test search-2 {a swapped pair of parameters is not found back in place} -body {
    proc bowl {a b} {
        expr {log($a / 40.0) ** 2 + log($b / 700.0) ** 2}
    }
    lassign [model::search bowl {100 300 1000 3000} {10 100 1000}] value a b
    expr {$a < 100 && $b > 300}
} -result 1

test charges-1 {half-cycle charges are found back from their pulses} -body {
    set record [booster_record {10e-9 200e-9 250e-9 240e-9} 100.0]
    lmap q [model::half_charges [dict get $record time] [dict get $record istore] 100.0] {
        format %.1f [expr {1e9 * $q}]
    }
} -result {10.0 200.0 250.0 240.0}
test charges-2 {a record cut inside a half cycle fails} -body {
    model::half_charges {0 0.001 0.007} {0 1 0} 100.0
} -returnCodes error -result {record of 0.007 s is not a whole number of half cycles}
test charges-3 {a level that delivers nothing fails} -body {
    set record [booster_record {0 0 0 0} 100.0]
    model::booster_targets [list $record $record] {0.5 1.5} 100.0
} -returnCodes error -result {no charge delivered at 0.5 V}

test limiter-1 {leakage, onset and slope are found back} -body {
    set fit [model::fit_limiter [limiter_case 3.5 0.01] 10e-6]
    list [near [dict get $fit bias] 0.1e-6 1e-12] [near [dict get $fit divider] 20e6 1e3] \
        [near [dict get $fit onset] 3.5 2e-3] [near [dict get $fit slope] 0.01 1e-3]
} -result {ok ok ok ok}
test limiter-2 {the onset follows a divider tap taken low} -body {
    near [dict get [model::fit_limiter [limiter_case 2.9 0.01] 10e-6] onset] 2.9 2e-3
} -result ok
test limiter-3 {a shunt that never turns on fails} -body {
    model::fit_limiter [limiter_case 9.0 0.01] 10e-6
} -returnCodes error -match glob -result {limiter shunt reaches only*}

test monitor-1 {a sweep written from high to low is read from low to high} -body {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model-test-[pid]]
    file mkdir $scratch
    file copy -force [file join $cases model_monitor_down.txt] $scratch
    set data [model::read_descending [file join $scratch model_monitor_down.txt]]
    file delete -force $scratch
    list [measure::scale $data] [near [measure::crossing [measure::scale $data] \
        [measure::column $data v(comp)] 1.4 rise 1] 2.78933 1e-4]
} -result {{2.6 2.78 2.8 3.0 3.4} ok}

# FIGURES

test error-1 {the signed error keeps its sign and the printed one is absolute} -body {
    list [model::error_pct 63.0 70.0] [model::error_pct 77.0 70.0]
} -result {{-10.0 10.0} {10.0 10.0}}
test error-2 {a model twice as slow is 100 percent off, not 50} -body {
    lindex [model::error_pct 140.0 70.0] 1
} -result 100.0
test error-3 {a missing transistor figure fails} -body {
    model::error_pct 63.0 {}
} -returnCodes error -result {figure is not a number: model 63.0, transistor }
test efficiency-1 {output over generator power} -body {
    near [model::efficiency_pct 30e-6 120e-6] 25.0 1e-12
} -result ok
test efficiency-2 {more output than input fails} -body {
    model::efficiency_pct 130e-6 120e-6
} -returnCodes error -result {output power 130e-6 is outside 0 to 120e-6}
test efficiency-3 {no generator power fails} -body {
    model::efficiency_pct 30e-6 0
} -returnCodes error -result {generator power 0 is not positive}

# INPUTS

test input-1 {a garbled booster record fails} -body {
    measure::read_wrdata [file join $cases model_booster_garbled.txt]
} -returnCodes error -match glob -result {*not a finite number*}
test input-2 {a booster record without its current fails} -body {
    set record [measure::read_wrdata [file join $cases model_booster_short.txt]]
    model::booster_targets [list $record] {0.5} 100
} -returnCodes error -match glob -result {no column istore*}
test input-3 {a missing level fails} -body {
    set record [booster_record {10e-9 200e-9} 100.0]
    model::booster_targets [list $record $record $record] {0.5 1.5 2.5 3.2} 100.0
} -returnCodes error -result {3 booster records for 4 levels}
test input-4 {a missing environment variable fails} -body {
    unset -nocomplain ::env(SIGNOFF_MODEL_NOTHING)
    model::required SIGNOFF_MODEL_NOTHING
} -returnCodes error -result {SIGNOFF_MODEL_NOTHING is not set}

set failed [expr {$tcltest::numTests(Failed) > 0 || $tcltest::numTests(Total) == 0}]
cleanupTests
exit $failed
