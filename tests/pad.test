package require tcltest 2
namespace import tcltest::*

# Memcheck runs ngspice on a deck with a three-input adc_bridge under maxord=1, once as installed
# and once with the padded calloc that the Makefile preloads (scripts/ngspice_pad.c).

set here [file dirname [file normalize [info script]]]
set deck [file join $here cases bridge_maxord1.sp]
set library [file join $here .. build lib ngspice_pad.so]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pad-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

# Valgrind must leave calloc in the preloaded library alone and count the blocks it asks libc for.
proc memcheck {name preload} {
    global deck scratch
    set log [file join $scratch $name.log]
    set saved [expr {[info exists ::env(LD_PRELOAD)] ? $::env(LD_PRELOAD) : ""}]
    set ::env(LD_PRELOAD) $preload
    set status [catch {exec sh -c "cd '$scratch' && exec valgrind --soname-synonyms=somalloc=nouserintercepts\
        --log-file='$log' ngspice -b '$deck' > '$scratch/$name.out' 2>&1"} message]
    set ::env(LD_PRELOAD) $saved
    if {$status} {
        error "valgrind on ngspice failed: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp {ERROR SUMMARY: (\d+) errors} $text -> errors]} {
        error "no error summary in $log"
    }
    set handle [open [file join $scratch $name.out]]
    set output [read $handle]
    close $handle
    if {![regexp {No\. of Data Rows : (\d+)} $output -> rows] || $rows < 100} {
        error "ngspice ran no transient ($scratch/$name.out)"
    }
    return [dict create errors $errors writes [regexp -all {Invalid write} $text]]
}

# TESTS

test pad-1 {ngspice as installed writes past a block at the transient's first time point} -body {
    set result [memcheck plain ""]
    expr {[dict get $result writes] > 0 ? "overrun" : "no overrun: $result"}
} -result overrun

test pad-2 {with the padded calloc memcheck finds no error} -body {
    if {![file exists $library]} {
        error "missing $library (make pad)"
    }
    dict get [memcheck padded $library] errors
} -result 0

file delete -force $scratch
set failed [expr {$tcltest::numTests(Failed) > 0 || $tcltest::numTests(Total) == 0}]
cleanupTests
exit $failed
