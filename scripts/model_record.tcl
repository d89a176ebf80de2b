source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval record {
    variable figures [file join $model::root doc fig]
}

proc record::table {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        puts $handle $row
    }
    close $handle
    puts "wrote $path"
}

# Draws the table with gnuplot where it is installed. Nothing else on the machine draws PNG.
proc record::plot {script} {
    if {[auto_execok gnuplot] eq ""} {
        puts "no plot: gnuplot is not installed, so only the table is written"
        return
    }
    exec gnuplot -e $script
}

# CHARGE FROM EMPTY STORAGE

proc record::charge {folder includes} {
    variable figures
    set cycles 40
    set rows {}
    foreach fgen {5 20 100} {
        foreach vamp {1.2 1.5} {
            set data [model::drive $folder $includes $vamp $fgen 0 $cycles]
            set time [measure::scale $data]
            set store [measure::column $data v(vstore)]
            set on [measure::crossings $time [measure::column $data v(on)] 1.5 rise]
            set t_on [expr {[llength $on] ? [format %.4g [expr {1e3 * [lindex $on 0]}]] : "none"}]
            set cycles_on [expr {[llength $on] ? [format %.3g [expr {[lindex $on 0] * $fgen}]] : "none"}]
            lappend rows [format "%-8s %-8s %-12s %-12s %-10.4g" $fgen $vamp $t_on $cycles_on [lindex $store end]]
        }
    }
    set path [file join $figures model_charge.txt]
    table $path [format "%-8s %-8s %-12s %-12s %-10s" fgen_hz vamp_v t_on_ms cycles_on \
        "vstore_${cycles}_cycles_v"] $rows

    # gnuplot -e "set terminal png; set output 'doc/fig/model_charge.png'; set logscale x;
    #   plot for [a in '1.2 1.5'] 'doc/fig/model_charge.txt' using 1:(strcol(2) eq a ? $3 : 1/0) with points title a"
    plot "set terminal png size 640,400; set output '[file join $figures model_charge.png]';\
        set logscale x; set xrange \[3:150\]; set yrange \[0:*\];\
        set xlabel 'generator frequency (Hz)'; set ylabel 'time to turn-on (ms)';\
        plot for \[a in '1.2 1.5'\] '$path' using 1:(strcol(2) eq a ? \$3 : 1/0) with points pointsize 2 title a.' V'"
}

# EFFICIENCY AGAINST LOAD

proc record::efficiency {folder includes} {
    variable figures
    set rows {}
    foreach load {2e-6 4e-6 6e-6 8e-6 10e-6 12e-6 14e-6 16e-6 18e-6 20e-6 25e-6 30e-6 40e-6 60e-6} {
        set data [model::drive $folder $includes 1.2 100 $load 120]
        set result [model::settled $data 100.0 $load]
        lappend rows [format "%-10.4g %-10.4g %-10.4g %-12.4g %-10.4g" [expr {1e6 * $load}] \
            [dict get $result store] [dict get $result vout_min] [expr {1e6 * [dict get $result output]}] \
            [dict get $result pct]]
    }
    set path [file join $figures model_efficiency.txt]
    table $path [format "%-10s %-10s %-10s %-12s %-10s" iload_ua vstore_v vout_min_v pout_uw efficiency_pct] $rows

    # gnuplot -e "set terminal png; set output 'doc/fig/model_efficiency.png';
    #   plot 'doc/fig/model_efficiency.txt' using 1:5 with linespoints"
    plot "set terminal png size 640,400; set output '[file join $figures model_efficiency.png]';\
        set xlabel 'load (uA)'; set ylabel 'efficiency (%)';\
        plot '$path' using 1:5 with linespoints notitle"
}

proc record::main {arguments} {
    if {[llength $arguments] != 2 || [lindex $arguments 0] ni {charge efficiency}} {
        error "usage: tclsh scripts/model_record.tcl charge|efficiency FIT (a boult_fit.spice from the model bench)"
    }
    lassign $arguments what fit
    if {![file readable $fit]} {
        error "cannot read the fit $fit"
    }
    set folder [file normalize [file join build model_record $what]]
    file mkdir $folder
    file copy -force $fit [file join $folder boult_fit.spice]
    model::compile $folder
    $what $folder [list ".include boult_fit.spice" ".control" "pre_osdi boult.osdi" ".endc"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {record::main $::argv} message]} {
        model::stop_all
        puts stderr "model_record: $message"
        exit 1
    }
}
