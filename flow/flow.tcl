package require json

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc tail_of {path lines} {
    if {[catch {open $path} channel]} {
        return ""
    }
    set text [split [string trimright [read $channel]] "\n"]
    close $channel
    return [join [lrange $text end-[expr {$lines - 1}] end] "\n"]
}

proc read_figure {label text name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $found] != 2} {
        fail "$label printed [expr {[llength $found] / 2}] values of $name"
    }
    set value [lindex $found 1]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
        fail "$label printed $name = $value"
    }
    return $value
}

# PATHS
set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    fail "FLOW_HOME is not set"
}
set flow_home [file normalize $env(FLOW_HOME)]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
if {[string first "$flow_home/" "$work/"] == 0} {
    fail "the work folder $work lies inside FLOW_HOME"
}
set make [list make --no-print-directory --file=[file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] FLOW_HOME=$flow_home WORK_HOME=$work]
set results [file join $work results ihp-sg13g2 boult_ctrl base]
set logs [file join $work logs ihp-sg13g2 boult_ctrl base]

# FRESH WORK FOLDER
# Stale results would let make skip stages, so each run starts from synthesis.
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work
cd $work

# STOCK FLOW
set flow_log [file join $work flow.log]
if {[catch {exec {*}$make finish >& $flow_log}]} {
    puts stderr [tail_of $flow_log 30]
    fail "the stock flow stopped, see $flow_log"
}
foreach product {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $product]]} {
        fail "the flow wrote no $product"
    }
}

# ROUTING VIOLATIONS
set route_metrics [file join $logs 5_2_route.json]
if {[catch {open $route_metrics} channel]} {
    fail "no detailed routing metrics in $route_metrics"
}
set metrics [json::json2dict [read $channel]]
close $channel
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    fail "$route_metrics has no detailedroute__route__drc_errors"
}
set route_violations [dict get $metrics detailedroute__route__drc_errors]
if {![string is integer -strict $route_violations]} {
    fail "$route_metrics gives $route_violations routing violations"
}

# TIMING AT EACH CORNER
# Each corner is timed in its own OpenSTA run with only its Liberty loaded, since a run holding both
# corners mixes their clock latencies.
if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} printed]} {
    fail "make could not list the corners' Liberty: $printed"
}
foreach corner {slow fast} {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line "^$key: (.+)\$" $printed -> libraries] || [llength $libraries] == 0} {
        fail "make gave no $key"
    }
    set env(TIMING_LIBERTY) $libraries
    set env(TIMING_ODB) [file join $results 6_final.odb]
    set env(TIMING_SPEF) [file join $results 6_final.spef]
    set env(TIMING_SDC) [file join $root flow constraint.sdc]
    set timing_log [file join $work timing_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit \
            [file join $root flow timing.tcl] >& $timing_log}]} {
        puts stderr [tail_of $timing_log 30]
        fail "timing at the $corner corner stopped, see $timing_log"
    }
    set channel [open $timing_log]
    set report [read $channel]
    close $channel
    set setup($corner) [read_figure "timing at the $corner corner" $report setup_slack_ns]
    set hold($corner) [read_figure "timing at the $corner corner" $report hold_slack_ns]
}

# FIGURES
puts "route_violations = $route_violations"
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = $setup($corner)"
    puts "hold_slack_${corner}_ns = $hold($corner)"
}
