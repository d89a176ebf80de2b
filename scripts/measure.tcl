package provide measure 1.0

namespace eval measure {
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# WAVEFORM FILES

# Reads a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set: a header of
# vector names, then one row per point. Returns a dict of columns in file order, keyed by the
# lower-case name, with the scale first.
proc measure::read_wrdata {path} {
    variable decimal

    if {[catch {open $path r} handle]} {
        error "cannot read $path: $handle"
    }
    set text [read $handle]
    close $handle

    set line_numbers {}
    set lines {}
    set count 0
    foreach line [split $text \n] {
        incr count
        if {[string trim $line] ne ""} {
            lappend line_numbers $count
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "$path is empty"
    }

    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {[llength $names] < 2} {
        error "$path: header has fewer than two names"
    }
    foreach name $names {
        if {[regexp $decimal $name]} {
            error "$path: no header line of vector names (set wr_vecnames before wrdata)"
        }
    }

    # A complex vector is written as two columns under one name, and a repeated name would
    # silently hide one of them, so both are refused.
    set columns [dict create]
    foreach name $names {
        if {[dict exists $columns $name]} {
            error "$path: column $name appears twice (complex vector or repeated name)"
        }
        dict set columns $name {}
    }

    set width [llength $names]
    foreach row [lrange $line_numbers 1 end] line [lrange $lines 1 end] {
        set cells [regexp -all -inline {\S+} $line]
        if {[llength $cells] != $width} {
            error "$path line $row: [llength $cells] cells, header has $width"
        }
        foreach name $names cell $cells {
            if {![regexp $decimal $cell] || abs(double($cell)) > 1.7976931348623157e308} {
                error "$path line $row: $name is not a finite number: $cell"
            }
            dict lappend columns $name [expr {double($cell)}]
        }
    }

    set scale [lindex $names 0]
    set points [llength [dict get $columns $scale]]
    if {$points < 2} {
        error "$path: $points data rows, at least 2 needed"
    }
    set previous [lindex [dict get $columns $scale] 0]
    foreach row [lrange $line_numbers 2 end] value [lrange [dict get $columns $scale] 1 end] {
        if {$value < $previous} {
            error "$path line $row: $scale goes back from $previous to $value"
        }
        set previous $value
    }
    return $columns
}

proc measure::column {columns name} {
    set key [string tolower $name]
    if {![dict exists $columns $key]} {
        error "no column $key (have: [dict keys $columns])"
    }
    return [dict get $columns $key]
}

proc measure::scale {columns} {
    return [dict get $columns [lindex [dict keys $columns] 0]]
}

# TRACE CHECKS

proc measure::check_trace {x y} {
    if {[llength $x] != [llength $y]} {
        error "scale has [llength $x] points, signal [llength $y]"
    }
    if {[llength $x] < 2} {
        error "[llength $x] points, at least 2 needed"
    }
}

proc measure::check_window {x from to} {
    if {!($from < $to)} {
        error "empty window from $from to $to"
    }
    if {$from < [lindex $x 0] || $to > [lindex $x end]} {
        error "window $from to $to is outside the data, [lindex $x 0] to [lindex $x end]"
    }
}

proc measure::interpolate {x0 y0 x1 y1 at} {
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($at - $x0) / double($x1 - $x0)}]
}

# Points of the piecewise-linear signal inside the window, with interpolated ends.
proc measure::clip {x y from to} {
    check_trace $x $y
    check_window $x $from $to
    set xs {}
    set ys {}
    set count [llength $x]
    for {set i 1} {$i < $count} {incr i} {
        set x0 [lindex $x [expr {$i - 1}]]
        set x1 [lindex $x $i]
        if {$x1 < $from || $x0 > $to} {
            continue
        }
        set y0 [lindex $y [expr {$i - 1}]]
        set y1 [lindex $y $i]
        if {[llength $xs] == 0} {
            lappend xs $from
            lappend ys [interpolate $x0 $y0 $x1 $y1 $from]
        }
        if {$x1 >= $to} {
            lappend xs $to
            lappend ys [interpolate $x0 $y0 $x1 $y1 $to]
            break
        }
        if {$x1 > $from} {
            lappend xs $x1
            lappend ys $y1
        }
    }
    return [list $xs $ys]
}

# CROSSINGS

# A signal is above the level when at or over it. Edge is rise, fall or either; which is a
# count from 1 or last.
proc measure::crossings {x y level edge} {
    check_trace $x $y
    if {$edge ni {rise fall either}} {
        error "edge must be rise, fall or either, not $edge"
    }
    set times {}
    set count [llength $x]
    for {set i 1} {$i < $count} {incr i} {
        set y0 [lindex $y [expr {$i - 1}]]
        set y1 [lindex $y $i]
        set rising [expr {$y0 < $level && $y1 >= $level}]
        set falling [expr {$y0 >= $level && $y1 < $level}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set x0 [lindex $x [expr {$i - 1}]]
            set x1 [lindex $x $i]
            lappend times [expr {$x0 + ($x1 - $x0) * ($level - $y0) / double($y1 - $y0)}]
        }
    }
    return $times
}

proc measure::crossing {x y level edge which} {
    set times [crossings $x $y $level $edge]
    if {$which eq "last"} {
        if {[llength $times] == 0} {
            error "no $edge crossing of $level"
        }
        return [lindex $times end]
    }
    if {![string is integer -strict $which] || $which < 1} {
        error "crossing number must be a count from 1 or last, not $which"
    }
    if {$which > [llength $times]} {
        error "no $edge crossing $which of $level, only [llength $times]"
    }
    return [lindex $times [expr {$which - 1}]]
}

proc measure::value_at {x y at} {
    check_trace $x $y
    if {$at < [lindex $x 0] || $at > [lindex $x end]} {
        error "$at is outside the data, [lindex $x 0] to [lindex $x end]"
    }
    set count [llength $x]
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $x $i]
        if {$x1 >= $at} {
            set j [expr {$i - 1}]
            return [interpolate [lindex $x $j] [lindex $y $j] $x1 [lindex $y $i] $at]
        }
    }
}

# Value of one signal where another crosses a level.
proc measure::value_at_crossing {x y trigger level edge which} {
    return [value_at $x $y [crossing $x $trigger $level $edge $which]]
}

# WINDOWS

proc measure::minimum {x y from to} {
    lassign [clip $x $y $from $to] xs ys
    return [tcl::mathfunc::min {*}$ys]
}

proc measure::maximum {x y from to} {
    lassign [clip $x $y $from $to] xs ys
    return [tcl::mathfunc::max {*}$ys]
}

# Time-weighted mean, trapezoidal.
proc measure::mean {x y from to} {
    lassign [clip $x $y $from $to] xs ys
    set area 0.0
    set count [llength $xs]
    for {set i 1} {$i < $count} {incr i} {
        set j [expr {$i - 1}]
        set area [expr {$area + ([lindex $xs $i] - [lindex $xs $j]) * ([lindex $ys $i] + [lindex $ys $j]) / 2.0}]
    }
    return [expr {$area / double($to - $from)}]
}

# Time the signal last left the band [low, high] for good, interpolated at the edge it came
# in through. A signal still outside at the end, or never outside, has no such time.
proc measure::last_outside {x y low high} {
    check_trace $x $y
    if {!($low < $high)} {
        error "empty band from $low to $high"
    }
    set last [expr {[llength $y] - 1}]
    set value [lindex $y $last]
    if {$value < $low || $value > $high} {
        error "still outside $low to $high at the end ($value)"
    }
    for {set i [expr {$last - 1}]} {$i >= 0} {incr i -1} {
        set value [lindex $y $i]
        if {$value < $low || $value > $high} {
            set level [expr {$value > $high ? $high : $low}]
            set x0 [lindex $x $i]
            set x1 [lindex $x [expr {$i + 1}]]
            set y1 [lindex $y [expr {$i + 1}]]
            return [expr {$x0 + ($x1 - $x0) * ($level - $value) / double($y1 - $value)}]
        }
    }
    error "never outside $low to $high"
}

# LOOP GAIN

# First fall of the gain through 0 dB, interpolated in log frequency. Returns the frequency and
# the phase margin, 180 degrees plus the phase there.
proc measure::crossover {frequency gain_db phase_deg} {
    check_trace $frequency $gain_db
    check_trace $frequency $phase_deg
    if {[lindex $frequency 0] <= 0} {
        error "frequency must be positive, starts at [lindex $frequency 0]"
    }
    set count [llength $frequency]
    for {set i 1} {$i < $count} {incr i} {
        set j [expr {$i - 1}]
        set g0 [lindex $gain_db $j]
        set g1 [lindex $gain_db $i]
        if {$g0 >= 0 && $g1 < 0} {
            set fraction [expr {$g0 / double($g0 - $g1)}]
            set f0 [lindex $frequency $j]
            set f1 [lindex $frequency $i]
            set p0 [lindex $phase_deg $j]
            set p1 [lindex $phase_deg $i]
            return [dict create \
                frequency [expr {$f0 * exp($fraction * log(double($f1) / $f0))}] \
                margin [expr {180.0 + $p0 + $fraction * ($p1 - $p0)}]]
        }
    }
    error "gain never falls through 0 dB"
}
