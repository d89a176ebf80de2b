# OpenSTA gives a slack of 1e30 where no path is constrained.
proc figure {value} {
    if {abs($value) > 1e6} {
        error "no constrained path ($value)"
    }
    return [format %.4f $value]
}

# DESIGN
foreach library $::env(TIMING_LIBERTY) {
    read_liberty $library
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# CHECKS
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
puts -nonewline $annotation
if {![regexp -line {^Found 0 unannotated drivers\.$} $annotation]
        || ![regexp -line {^Found 0 partially unannotated drivers\.$} $annotation]} {
    error "the SPEF does not annotate every driver"
}
if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked paths"
}

# SLACK
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "setup_slack_ns = [figure [sta::worst_slack -max]]"
puts "hold_slack_ns = [figure [sta::worst_slack -min]]"
