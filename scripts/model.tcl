source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable levels {0.5 1.5 2.5 3.2}
    variable vamp 1.2
    variable fgen 100.0
    variable store_target 3.0
    variable vreg 1.2
    variable onset_current 10e-6
    variable trim_code 16
    variable running {}
}

# ARITHMETIC

# Least-squares line through the points. Returns {intercept slope}.
proc model::line {x y} {
    measure::check_trace $x $y
    set n [llength $x]
    set sx 0.0
    set sy 0.0
    foreach a $x b $y {
        set sx [expr {$sx + $a}]
        set sy [expr {$sy + $b}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach a $x b $y {
        set sxx [expr {$sxx + ($a - $mx) ** 2}]
        set sxy [expr {$sxy + ($a - $mx) * ($b - $my)}]
    }
    if {$sxx == 0} {
        error "no spread in x for a line fit"
    }
    set slope [expr {$sxy / $sxx}]
    return [list [expr {$my - $slope * $mx}] $slope]
}

# Charge in each half cycle of a record, the first one from the record's first point.
proc model::half_charges {time current frequency} {
    set half [expr {0.5 / $frequency}]
    set count [expr {int(round(([lindex $time end]) / $half))}]
    if {$count < 1 || abs($count * $half - [lindex $time end]) > 1e-3 * $half} {
        error "record of [lindex $time end] s is not a whole number of half cycles"
    }
    set charges {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {max($k * $half, [lindex $time 0])}]
        set to [expr {min(($k + 1) * $half, [lindex $time end])}]
        lappend charges [expr {[measure::mean $time $current $from $to] * ($to - $from)}]
    }
    return $charges
}

# Signed and absolute error of the model in percent of the transistor figure.
proc model::error_pct {model transistor} {
    if {![string is double -strict $model] || ![string is double -strict $transistor]} {
        error "figure is not a number: model $model, transistor $transistor"
    }
    if {$transistor <= 0} {
        error "transistor figure $transistor is not positive"
    }
    set signed [expr {100.0 * ($model - $transistor) / $transistor}]
    return [list $signed [expr {abs($signed)}]]
}

proc model::efficiency_pct {output_power generator_power} {
    if {!($generator_power > 0)} {
        error "generator power $generator_power is not positive"
    }
    if {$output_power < 0 || $output_power > $generator_power} {
        error "output power $output_power is outside 0 to $generator_power"
    }
    return [expr {100.0 * $output_power / $generator_power}]
}

# BLOCK FITS

# Root-mean-square difference of two equal nested lists.
proc model::rms {expected actual} {
    set sum 0.0
    set count 0
    if {[llength $expected] != [llength $actual]} {
        error "[llength $actual] lists against [llength $expected]"
    }
    foreach one $expected other $actual {
        if {[llength $one] != [llength $other]} {
            error "[llength $other] values against [llength $one]"
        }
        foreach a $one b $other {
            set sum [expr {$sum + ($a - $b) ** 2}]
            incr count
        }
    }
    return [expr {sqrt($sum / $count)}]
}

# Two positive parameters that minimise the cost, searched on a logarithmic grid and then
# refined one at a time by shrinking factors. The cost is a command taking the two values.
proc model::search {cost first_grid second_grid} {
    set best ""
    foreach first $first_grid {
        foreach second $second_grid {
            set value [{*}$cost $first $second]
            if {$best eq "" || $value < [lindex $best 0]} {
                set best [list $value $first $second]
            }
        }
    }
    foreach factor {2.0 1.5 1.25 1.1 1.05} {
        foreach index {1 2} {
            foreach step [list $factor [expr {1.0 / $factor}]] {
                set trial [lreplace $best $index $index [expr {[lindex $best $index] * $step}]]
                set value [{*}$cost [lindex $trial 1] [lindex $trial 2]]
                if {$value < [lindex $best 0]} {
                    set best [lreplace $trial 0 0 $value]
                    break
                }
            }
        }
    }
    return $best
}

# Charge of every half cycle at every held level, from the transistor records.
proc model::booster_targets {records levels frequency} {
    if {[llength $records] != [llength $levels]} {
        error "[llength $records] booster records for [llength $levels] levels"
    }
    set targets {}
    foreach data $records {
        lappend targets [half_charges [measure::column $data time] [measure::column $data istore] $frequency]
    }
    if {!([lindex $targets 0 end] > 0)} {
        error "no charge delivered at [lindex $levels 0] V"
    }
    return $targets
}

# The model's booster alone at the held levels, with the limiter, monitor and load switched off.
proc model::held_cost {folder targets frequency charge_resistance transfer_resistance} {
    variable root
    set handle [open [file join $folder boult_held.spice] w]
    puts $handle [card [dict create charge_resistance $charge_resistance \
        transfer_resistance $transfer_resistance limiter_bias 0 limiter_divider 1e15 \
        limiter_onset 100 turn_on 100 turn_off 99 monitor_current 0 switch_leakage 0]]
    close $handle
    run [file join $root tb model_held.sp] $folder \
        [list ".include boult_held.spice" ".control" "pre_osdi boult.osdi" ".endc"]
    set data [measure::read_wrdata [file join $folder model_held.txt]]
    set time [measure::scale $data]
    set charges {}
    set index 0
    foreach target $targets {
        incr index
        lappend charges [half_charges $time [measure::column $data istore_$index] $frequency]
    }
    return [rms $targets $charges]
}

# Leakage from the lowest tenth of the sweep, onset where the shunt's own current passes the
# onset current, and the logistic slope from the onset to half the full current.
proc model::fit_limiter {data onset_current} {
    set voltage [measure::scale $data]
    set current [measure::column $data ilimit]
    set count [llength $voltage]
    set low [expr {max(2, $count / 10)}]
    lassign [line [lrange $voltage 0 $low-1] [lrange $current 0 $low-1]] bias conductance
    if {!($conductance > 0)} {
        error "limiter leakage does not rise with the storage level"
    }
    set shunt {}
    foreach v $voltage i $current {
        lappend shunt [expr {$i - $bias - $conductance * $v}]
    }
    set full [lindex $shunt end]
    if {!($full > 4 * $onset_current)} {
        error "limiter shunt reaches only $full A by [lindex $voltage end] V"
    }
    set onset [measure::crossing $voltage $shunt $onset_current rise 1]
    set half [measure::crossing $voltage $shunt [expr {$full / 2}] rise 1]
    if {!($half > $onset)} {
        error "limiter half current at $half V is not above the onset at $onset V"
    }
    return [dict create bias $bias divider [expr {1.0 / $conductance}] full $full \
        onset $onset slope [expr {($half - $onset) / log($full / $onset_current - 1)}]]
}

# A sweep written from high to low, turned round so the project's reader takes it.
proc model::read_descending {path} {
    if {[catch {open $path r} handle]} {
        error "cannot read $path: $handle"
    }
    set lines [lsearch -all -inline -not -regexp [split [read $handle] \n] {^\s*$}]
    close $handle
    set turned [file rootname $path]_ascending.txt
    set handle [open $turned w]
    puts $handle [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]
    close $handle
    return [measure::read_wrdata $turned]
}

proc model::fit_monitor {up down code at} {
    set rising [measure::scale $up]
    set falling [measure::scale $down]
    set turn_on [measure::crossing $rising [measure::column $up v(comp)] 1.4 rise 1]
    set turn_off [measure::crossing $falling [measure::column $down v(comp)] 1.4 rise last]
    set trimmed_on [measure::crossing $rising [measure::column $up v(comp_trim)] 1.4 rise 1]
    if {!($turn_off < $turn_on)} {
        error "turn-off $turn_off V is not below turn-on $turn_on V"
    }
    return [dict create turn_on $turn_on turn_off $turn_off \
        trim_step [expr {($trimmed_on - $turn_on) / $code}] \
        current [measure::value_at $rising [measure::column $up imonitor] $at]]
}

proc model::fit_load {data switch_time vreg} {
    set time [measure::scale $data]
    set current [measure::column $data isupply]
    set vout [measure::column $data v(vout)]
    set end [lindex $time end]
    set settled [expr {$end - 0.2 * ($end - $switch_time)}]
    set level [measure::mean $time $vout $settled $end]
    if {abs($level - $vreg) > 0.02 * $vreg} {
        error "LDO output $level V, not settled near $vreg V"
    }
    return [dict create \
        leakage [measure::mean $time $current [expr {0.5 * $switch_time}] $switch_time] \
        quiescent [measure::mean $time $current $settled $end]]
}

# SIMULATION

# The deck's title line, then the includes, then the rest of the deck.
proc model::compose {deck folder includes} {
    set handle [open $deck r]
    set lines [split [read $handle] \n]
    close $handle
    set path [file join $folder [file rootname [file tail $deck]].sp]
    set handle [open $path w]
    puts $handle [lindex $lines 0]
    foreach include $includes {
        puts $handle $include
    }
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
    return $path
}

proc model::start {deck folder includes} {
    set path [compose $deck $folder $includes]
    set log [file rootname $path].log
    return [launch $folder $path $log]
}

proc model::launch {folder deck log} {
    variable running
    set channel [open |[list sh -c "cd '$folder' && exec stdbuf -oL ngspice -b '$deck' > '$log' 2>&1"] r]
    lappend running {*}[pid $channel]
    return [list $channel $log]
}

# Ends the runs still going when the bench fails, so no simulation outlives it.
proc model::stop_all {} {
    variable running
    foreach id $running {
        catch {exec kill $id}
    }
    set running {}
}

# Waits for a run and fails on its exit status or any error line in its log.
proc model::finish {job} {
    variable running
    lassign $job channel log
    set ids [pid $channel]
    set failed [catch {close $channel} message]
    set running [lmap id $running {expr {$id in $ids ? [continue] : $id}}]
    if {$failed} {
        error "ngspice failed ($log): $message"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|aborted|timestep too small|interrupted due to error|unable to find|cannot open} $line]} {
            error "ngspice: [string trim $line] ($log)"
        }
    }
    if {![regexp -line {^points = (\d+)} $text -> points] && ![regexp {No\. of Data Rows : (\d+)} $text -> points]} {
        error "no points reported in $log"
    }
    return $points
}

proc model::run {deck folder includes} {
    return [finish [start $deck $folder $includes]]
}

proc model::card {fit} {
    set card ".model boult_fit boult_model"
    dict for {name value} $fit {
        append card "\n+ $name=[format %.9g $value]"
    }
    return $card
}

proc model::required {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# MAIN

proc model::main {} {
    variable root
    variable levels
    variable vamp
    variable fgen
    variable store_target
    variable vreg
    variable onset_current
    variable trim_code

    set folder [required SIGNOFF_DIR]
    set header [required SIGNOFF_HEADER]
    set netlist [required SIGNOFF_NETLIST]
    set cells [list ".include $header" ".include $netlist"]

    # TRANSISTOR RUN
    # The whole macro from 0 V to the turn-on crossing runs on one core while the block
    # benches take the other. The controller's path is made absolute, as signoff does for decks.
    set handle [open [file join $root spice boult.spice] r]
    set top [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set handle [open [file join $folder boult_top.spice] w]
    puts -nonewline $handle $top
    close $handle
    set system [start [file join $root tb model_system.sp] $folder [concat $cells \
        [list ".include boult_top.spice" ".include [file join $root tb external.spice]"]]]

    # BLOCK BENCHES
    set records {}
    foreach level $levels {
        set tag [string map {. p} $level]
        set deck [compose [file join $root tb model_booster.sp] $folder $cells]
        set text [string map [list "vhold=1.5" "vhold=$level" "model_booster.txt" "model_booster_$tag.txt"] \
            [read [set handle [open $deck r]]]]
        close $handle
        set deck [file join $folder model_booster_$tag.sp]
        set handle [open $deck w]
        puts -nonewline $handle $text
        close $handle
        puts "booster_${tag}v_points = [finish [launch $folder $deck [file rootname $deck].log]]"
        lappend records [measure::read_wrdata [file join $folder model_booster_$tag.txt]]
    }
    puts "limiter_points = [run [file join $root tb model_limiter.sp] $folder $cells]"
    run [file join $root tb model_monitor.sp] $folder $cells
    puts "load_points = [run [file join $root tb model_load.sp] $folder $cells]"

    # FITS
    set targets [booster_targets $records $levels $fgen]
    set limiter [fit_limiter [measure::read_wrdata [file join $folder model_limiter.txt]] $onset_current]
    set monitor [fit_monitor [measure::read_wrdata [file join $folder model_monitor_up.txt]] \
        [read_descending [file join $folder model_monitor_down.txt]] $trim_code $store_target]
    set load [fit_load [measure::read_wrdata [file join $folder model_load.txt]] 100e-6 $vreg]

    compile $folder
    lassign [search [list held_cost $folder $targets $fgen] {100 300 1000 3000 10000} {10 100 1000 10000}] \
        booster_error charge_resistance transfer_resistance
    foreach level $levels target $targets {
        set tag [string map {. p} $level]
        puts "fit_charge_${tag}v_nc = [format %.6g [expr {1e9 * ([lindex $target end] + [lindex $target end-1])}]]"
    }
    puts "fit_charge_resistance_ohm = [format %.6g $charge_resistance]"
    puts "fit_transfer_resistance_ohm = [format %.6g $transfer_resistance]"
    puts "fit_booster_rms_nc = [format %.6g [expr {1e9 * $booster_error}]]"
    puts "fit_limiter_bias_ua = [format %.6g [expr {1e6 * [dict get $limiter bias]}]]"
    puts "fit_limiter_divider_mohm = [format %.6g [expr {1e-6 * [dict get $limiter divider]}]]"
    puts "fit_limiter_full_ma = [format %.6g [expr {1e3 * [dict get $limiter full]}]]"
    puts "fit_limiter_onset_v = [format %.6g [dict get $limiter onset]]"
    puts "fit_limiter_slope_mv = [format %.6g [expr {1e3 * [dict get $limiter slope]}]]"
    puts "fit_turn_on_v = [format %.6g [dict get $monitor turn_on]]"
    puts "fit_turn_off_v = [format %.6g [dict get $monitor turn_off]]"
    puts "fit_trim_step_mv = [format %.6g [expr {1e3 * [dict get $monitor trim_step]}]]"
    puts "fit_monitor_ua = [format %.6g [expr {1e6 * [dict get $monitor current]}]]"
    puts "fit_switch_leakage_na = [format %.6g [expr {1e9 * [dict get $load leakage]}]]"
    puts "fit_quiescent_ua = [format %.6g [expr {1e6 * [dict get $load quiescent]}]]"

    set fit [dict create \
        charge_resistance $charge_resistance \
        transfer_resistance $transfer_resistance \
        limiter_bias [dict get $limiter bias] \
        limiter_divider [dict get $limiter divider] \
        limiter_full [dict get $limiter full] \
        limiter_onset [dict get $limiter onset] \
        limiter_onset_current $onset_current \
        limiter_slope [dict get $limiter slope] \
        turn_on [dict get $monitor turn_on] \
        turn_off [dict get $monitor turn_off] \
        trim_step [dict get $monitor trim_step] \
        monitor_current [dict get $monitor current] \
        switch_leakage [dict get $load leakage] \
        quiescent [dict get $load quiescent] \
        vreg $vreg]
    set handle [open [file join $folder boult_fit.spice] w]
    puts $handle [card $fit]
    close $handle

    # MODEL RUNS
    set model [list ".include boult_fit.spice" ".control" "pre_osdi boult.osdi" ".endc"]
    puts "model_points = [run [file join $root tb model_turnon.sp] $folder $model]"
    set turnon [measure::read_wrdata [file join $folder model_turnon.txt]]
    set t_model [measure::crossing [measure::scale $turnon] [measure::column $turnon v(on)] 1.5 rise 1]

    set efficiency [efficiency $folder $model]

    # COMPARISON
    puts "system_points = [finish $system]"
    set record [measure::read_wrdata [file join $folder model_system.txt]]
    set t_transistor [measure::crossing [measure::scale $record] [measure::column $record v(xdut.sw_on)] 1.5 rise 1]
    lassign [error_pct $t_model $t_transistor] signed absolute

    puts "t_on_model_ms = [format %.6g [expr {1e3 * $t_model}]]"
    puts "t_on_transistor_ms = [format %.6g [expr {1e3 * $t_transistor}]]"
    puts "turnon_err_signed_pct = [format %.6g $signed]"
    puts "turnon_err_pct = [format %.6g $absolute]"
    puts "efficiency_load_ua = [format %.6g [expr {1e6 * [dict get $efficiency load]}]]"
    puts "efficiency_store_v = [format %.6g [dict get $efficiency store]]"
    puts "efficiency_pct = [format %.6g [dict get $efficiency pct]]"
}

proc model::compile {folder} {
    variable root
    set osdi [file join $folder boult.osdi]
    file delete -force $osdi
    if {[catch {exec openvaf [file join $root model boult.va] -o $osdi 2>@1} message] || ![file exists $osdi]} {
        error "openvaf failed: $message"
    }
}

# Runs the model from 0 V into the load at the given amplitude and frequency.
proc model::drive {folder includes vamp fgen load_current cycles} {
    variable root
    set deck [compose [file join $root tb model_efficiency.sp] $folder $includes]
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set text [string map [list "vamp=1.2 fgen=100 iload=0 cycles=40" \
        "vamp=$vamp fgen=$fgen iload=$load_current cycles=$cycles"] $text]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set log [file rootname $deck].log
    finish [launch $folder $deck $log]
    return [measure::read_wrdata [file join $folder model_efficiency.txt]]
}

# Storage level, lowest output and efficiency over the last cycles of a run. The storage node
# swings by about 0.3 V each half cycle and its mean beats over some twenty cycles, so the
# window is long.
proc model::settled {data fgen load_current {cycles 40}} {
    set time [measure::scale $data]
    set to [lindex $time end]
    set from [expr {$to - $cycles / $fgen}]
    set vout [measure::column $data v(vout)]
    set output {}
    foreach v $vout {
        lappend output [expr {$v * $load_current * min(max($v, 0.0), 1.0)}]
    }
    return [dict create load $load_current \
        store [measure::mean $time [measure::column $data v(vstore)] $from $to] \
        vout_min [measure::minimum $time $vout $from $to] \
        output [measure::mean $time $output $from $to] \
        pct [efficiency_pct [measure::mean $time $output $from $to] \
            [measure::mean $time [measure::column $data v(power)] $from $to]]]
}

# Largest load that holds the storage node at or above the target with the output on throughout,
# by bisection on model runs, and the efficiency there.
proc model::efficiency {folder includes} {
    variable vamp
    variable fgen
    variable store_target
    variable vreg
    set cycles 120
    set low 0.0
    set high 200e-6
    set result ""
    for {set i 0} {$i < 14} {incr i} {
        set load [expr {($low + $high) / 2}]
        set trial [settled [drive $folder $includes $vamp $fgen $load $cycles] $fgen $load]
        if {[dict get $trial store] > $store_target && [dict get $trial vout_min] > 0.9 * $vreg} {
            set low $load
            set result $trial
        } else {
            set high $load
        }
    }
    if {$result eq "" || abs([dict get $result store] - $store_target) > 0.02} {
        error "no load holds the model's storage node at $store_target V"
    }
    return $result
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        model::stop_all
        puts stderr "model: $message"
        exit 1
    }
}
