set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    set out [file join $root build logic]
}
file mkdir $out

set rtl [file join $root rtl boult_ctrl.sv]
set benches {
    boult_ctrl_tb       failures
    boult_ctrl_reset_tb unknown_outputs
}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

foreach {bench figure} $benches {
    set source [file join $root tb $bench.sv]
    set image [file join $out $bench.vvp]
    file delete $image

    # COMPILE
    if {[catch {exec iverilog -g2012 -o $image $source $rtl 2>@1} message]} {
        fail "iverilog failed on $bench: $message"
    }
    if {![file exists $image]} {
        fail "iverilog wrote no $bench.vvp"
    }

    # RUN
    if {[catch {exec vvp -n $image 2>@1} log]} {
        fail "vvp failed on $bench: $log"
    }
    set handle [open [file join $out $bench.log] w]
    puts $handle $log
    close $handle

    # FIGURE
    # Only the figure line may hold an equals sign, so a second one or a malformed one is an error.
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^(FAIL|UNKNOWN) } $line]} {
            puts $line
        } elseif {[string first = $line] >= 0} {
            if {![regexp "^$figure = (\[0-9\]+)\$" $line -> value]} {
                fail "$bench printed a garbled line: $line"
            }
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        fail "$bench printed [llength $values] lines of $figure, expected one"
    }
    puts "$figure = [lindex $values 0]"
}
