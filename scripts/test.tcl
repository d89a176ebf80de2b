#!/usr/bin/env tclsh
# The project's tests: the measurement tests, then signoff on every configuration in signoff/.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set passed 0
set failed 0

proc step {name command} {
    global passed failed
    puts "=== $name"
    if {[catch {exec {*}$command >@stdout 2>@stderr}]} {
        puts "=== $name failed"
        incr failed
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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
