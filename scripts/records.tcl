#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# RECORDS
# Each record is one signoff sim of records/records.toml, run outside CI.
set records {
    review-load {review_load --corner tt --at from_ready=0,1}
    noise       {monitor_noise}
    hold-release {hold_release --corner tt,ss_cold,ff_hot --at hold_case=0,1}
    untrimmed   {trim_untrimmed --corner tt,ss_cold,ff_hot --at rstn=0}
}
set name [lindex $argv 0]

# MODEL RECORDS
# The model is fitted by the model bench at tt first, then driven by scripts/model_record.tcl.
if {$name in {charge-record efficiency}} {
    set out [file join build records model]
    set command [list signoff sim signoff/boult.toml model --corner tt --out $out]
    puts "records: [join $command]"
    if {[catch {exec {*}$command >@stdout 2>@stderr}]} {
        puts stderr "records: the model bench failed"
        exit 1
    }
    set fit [file join $out spec model tt boult_fit.spice]
    set record [dict get {charge-record charge efficiency efficiency} $name]
    if {[catch {exec tclsh scripts/model_record.tcl $record $fit >@stdout 2>@stderr}]} {
        puts stderr "records: $name failed"
        exit 1
    }
    exit 0
}

if {![dict exists $records $name]} {
    puts stderr "records: unknown record '$name', expected one of: [join [dict keys $records] {, }], charge-record, efficiency"
    exit 1
}
set command [list signoff sim records/records.toml {*}[dict get $records $name] --out [file join build records $name]]
puts "records: [join $command]"
if {[catch {exec {*}$command >@stdout 2>@stderr}]} {
    puts stderr "records: $name failed"
    exit 1
}
