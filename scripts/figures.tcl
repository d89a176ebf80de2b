#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff boult]}]]
set spec [file join $run spec]
set model_run [file normalize [expr {$argc > 1 ? [lindex $argv 1] : $run}]]
set model_folder [file join $model_run spec model tt]
set out [file join $root doc fig]
set work [file join $root build figures]
file mkdir $out $work

if {[auto_execok gnuplot] eq ""} {
    puts stderr "figures: gnuplot is not on PATH (Debian: gnuplot-nox)"
    exit 1
}

proc figure {folder name} {
    set handle [open [file join $folder post.log]]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "no $name in [file join $folder post.log]"
    }
    return $value
}

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc plot {script} {
    exec gnuplot << $script
}

set corners {tt ss_cold ff_hot}
set style {set terminal pngcairo size 640,400 font "sans,10"
set grid
set key top left}

# TRIMMED TURN-OFF OVER THE SEEDS
set columns {}
foreach corner $corners {
    set lines {}
    for {set seed 1} {$seed <= 20} {incr seed} {
        set folder [file join $spec trim ${corner}_sample_$seed]
        if {[catch {figure $folder v_off} value]} {
            puts stderr "figures: $corner seed $seed has no trimmed turn-off, left out"
            continue
        }
        lappend lines "$seed $value"
    }
    write_lines [file join $work trim_$corner.dat] $lines
}
plot "$style
set output '[file join $out trim_turn_off.png]'
set xlabel 'mismatch seed'
set ylabel 'trimmed turn-off (V)'
set yrange \[2.74:2.86\]
set xrange \[0:21\]
set arrow from 0,2.75 to 21,2.75 nohead dt 2
set arrow from 0,2.85 to 21,2.85 nohead dt 2
plot '[file join $work trim_tt.dat]' with points pt 7 title 'tt', \
     '[file join $work trim_ss_cold.dat]' with points pt 5 title 'ss\\_cold', \
     '[file join $work trim_ff_hot.dat]' with points pt 9 title 'ff\\_hot'"

# LDO PHASE MARGIN AGAINST LOAD
foreach corner $corners {
    set lines {}
    foreach load {0 5e-06 0.0002 0.0005} {
        set current [expr {$load + 5e-6}]
        lappend lines "$current [figure [file join $spec ldo_ac ${corner}_iload_$load] pm_deg]"
    }
    write_lines [file join $work pm_$corner.dat] $lines
}
plot "$style
set output '[file join $out ldo_phase_margin.png]'
set logscale x
set xlabel 'pass-device current (A), load plus the 5 uA bleed'
set ylabel 'phase margin (deg)'
set yrange \[0:90\]
set arrow from 5e-6,45 to 5.05e-4,45 nohead dt 2
plot '[file join $work pm_tt.dat]' with linespoints pt 7 title 'tt', \
     '[file join $work pm_ss_cold.dat]' with linespoints pt 5 title 'ss\\_cold', \
     '[file join $work pm_ff_hot.dat]' with linespoints pt 9 title 'ff\\_hot'"

# CHARGING RECORD
set record [file join $spec system tt_fgen_100_iload_0_vamp_1.2 system_charge.txt]
if {![file exists $record]} {
    puts stderr "figures: no charging record $record"
    exit 1
}
plot "$style
set output '[file join $out charging.png]'
set xlabel 'time (ms)'
set ylabel 'voltage (V)'
set yrange \[0:3.6\]
plot '$record' using (\$1*1e3):3 every 20 with lines title 'VSTORE', \
     '' using (\$1*1e3):4 every 20 with lines title 'VOUT', \
     '' using (\$1*1e3):5 every 20 with lines title 'READY'"

# MODEL AGAINST TRANSISTORS
foreach name {model_system.txt model_turnon.txt} {
    if {![file exists [file join $model_folder $name]]} {
        puts stderr "figures: no [file join $model_folder $name]"
        exit 1
    }
}
plot "$style
set output '[file join $out model_vs_transistors.png]'
set xlabel 'time (ms)'
set ylabel 'storage voltage (V)'
set yrange \[0:3.4\]
plot '[file join $model_folder model_system.txt]' using (\$1*1e3):2 every 10 with lines title 'transistors', \
     '[file join $model_folder model_turnon.txt]' using (\$1*1e3):2 every 10 with lines title 'model'"

puts "figures: drew trim_turn_off.png, ldo_phase_margin.png, charging.png and model_vs_transistors.png from $run and $model_run"
