#!/usr/bin/env tclsh
# The project's tests: the measurement tests, then signoff on every configuration in signoff/.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0
set failures {}
set logs [file join $root build tests]
file mkdir $logs

# Each step's output goes to the terminal and to a log of its own, so that the lines that say
# what failed can be printed again at the end.
proc step {name command} {
    global passed failed failures logs
    puts "=== $name"
    set log [file join $logs [regsub -all {[^A-Za-z0-9.]+} $name _].log]
    if {[catch {exec {*}$command |& tee $log >@stdout 2>@stderr}]} {
        puts "=== $name failed"
        incr failed
        lappend failures $name $log
    } else {
        incr passed
    }
}

# MEASUREMENTS
foreach suite [lsort [glob -nocomplain -directory tests *.test]] {
    step "tests [file tail $suite]" [list tclsh $suite]
}

# SIGNOFF
set configs [lsort [glob -nocomplain -directory signoff *.toml]]
set configs [lsearch -all -inline -not -glob $configs *.limits.toml]
if {[llength $configs] == 0} {
    puts stderr "test: no configuration in signoff/"
    incr failed
}
foreach config $configs {
    step "signoff run $config" [list signoff run $config]
}

# PENDING
puts "=== signoff/pending"
if {[catch {open [file join signoff pending]} handle]} {
    puts stderr "test: signoff/pending is missing"
    incr failed
} else {
    puts -nonewline [read $handle]
    close $handle
}

# FAILURES
# A short tail of the whole run shows only the last step's lines, so the lines of each failed
# step that name a failure (signoff's FAIL and ERROR lines and failed items, tcltest's FAILED
# cases and totals) are printed again here, 20 at most a step.
foreach {name log} $failures {
    puts "=== failed: $name"
    if {[catch {open $log} handle]} {
        puts "    (no log: $handle)"
        continue
    }
    set shown 0
    foreach line [split [read $handle] \n] {
        if {$shown < 20 && [regexp {^(FAIL|ERROR)\M|^\s+(fail|error)\M|^SIGNOFF|^==== .* FAILED|Failed\s+[1-9]} $line]} {
            puts [string range $line 0 299]
            incr shown
        }
    }
    close $handle
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
