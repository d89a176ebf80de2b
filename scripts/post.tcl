source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval post {}

proc post::load {folder bench} {
    return [measure::read_wrdata [file join $folder $bench.txt]]
}

# LDO BENCHES

proc post::ldo_dc {folder} {
    set data [load $folder ldo_dc]
    set time [measure::column $data time]
    set vout [measure::column $data v(vout)]

    set from 900e-6
    set to 1e-3
    set swing [expr {[measure::maximum $time $vout $from $to] - [measure::minimum $time $vout $from $to]}]
    if {$swing >= 2e-3} {
        error "vout still moving by $swing V at the end of the run"
    }
    return [list vout [measure::mean $time $vout $from $to]]
}

proc post::loop_gain {folder bench} {
    set data [load $folder $bench]
    set result [measure::crossover [measure::column $data frequency] \
        [measure::column $data gain_db] [measure::column $data gain_ph]]
    return [list ugf_hz [dict get $result frequency] pm_deg [dict get $result margin]]
}

proc post::ldo_ac {folder} {
    return [loop_gain $folder ldo_ac]
}

proc post::ldo_step {folder} {
    set data [load $folder ldo_step]
    set time [measure::column $data time]
    set vout [measure::column $data v(vout)]

    set from 390e-6
    set to 600e-6
    return [list \
        vout_min_v [measure::minimum $time $vout $from $to] \
        vout_max_v [measure::maximum $time $vout $from $to]]
}

proc post::ldo_start {folder} {
    set data [load $folder ldo_start]
    set time [measure::column $data time]
    set vout [measure::column $data v(vout)]
    set switch_on [measure::column $data v(sw_on)]

    set low 1.176
    set high 1.224
    set peak [measure::maximum $time $vout [lindex $time 0] [lindex $time end]]
    set start [measure::crossing $time $switch_on 1.0 rise 1]

    # The end level is averaged, so ringing that has not died out by the end is caught here
    # rather than read as a late settling time.
    set end [measure::mean $time $vout 480e-6 500e-6]
    if {!($end > $low && $end < $high)} {
        error "vout not settled within 2% by the end of the run (average $end V)"
    }
    set settled [measure::last_outside $time $vout $low $high]
    if {$settled <= $start} {
        error "vout inside 2% at $settled s, before SW_ON rose at $start s"
    }
    return [list vout_peak_v $peak t_settle_us [expr {($settled - $start) * 1e6}]]
}

# LIMITER BENCHES

proc post::limiter_ac {folder} {
    return [loop_gain $folder limiter_ac]
}

# MACRO BENCHES

proc post::standby {folder} {
    set data [load $folder standby]
    set time [measure::column $data time]
    set current [measure::column $data i(vstore_supply)]
    set vout [measure::column $data v(vout)]

    set from 3e-3
    set to 5e-3
    set vout_max [measure::maximum $time $vout $from $to]
    if {$vout_max >= 0.1} {
        error "vout reaches $vout_max V in the standby window"
    }
    return [list i_store_ua [expr {-[measure::mean $time $current $from $to] * 1e6}]]
}

proc post::active {folder} {
    set data [load $folder active]
    set time [measure::column $data time]
    set current [measure::column $data i(vstore_supply)]
    set vout [measure::column $data v(vout)]
    set ready [measure::column $data v(ready)]

    set from 4e-3
    set to 6e-3
    set ready_min [measure::minimum $time $ready $from $to]
    if {$ready_min <= 0.6} {
        error "ready falls to $ready_min V in the active window"
    }
    set vout_min [measure::minimum $time $vout $from $to]
    if {$vout_min <= 1.164} {
        error "vout falls to $vout_min V in the active window"
    }
    return [list iq_ua [expr {-[measure::mean $time $current $from $to] * 1e6}]]
}

# WHOLE-MACRO BENCHES

proc post::generator_period {time generator} {
    set rises [measure::crossings $time $generator 0.0 rise]
    if {[llength $rises] < 2} {
        error "fewer than two generator cycles in the run"
    }
    return [expr {[lindex $rises 1] - [lindex $rises 0]}]
}

# Lowest voltage of every booster pin and inner booster node over the run. The macro benches
# probe the booster as xdut.xboost, the booster benches as xbooster.
proc post::node_floor {data {instance xdut.xboost}} {
    set time [measure::column $data time]
    set floor {}
    set pins 0
    foreach name [dict keys $data] {
        set pin [regexp {^v\((gen[pn]|c[ab][1-4][tb])\)$} $name]
        if {$pin || [string match "v($instance.*)" $name]} {
            lappend floor [measure::minimum $time [measure::column $data $name] [lindex $time 0] [lindex $time end]]
            incr pins $pin
        }
    }
    if {$pins != 16} {
        error "expected the 16 booster pins, found $pins"
    }
    return [tcl::mathfunc::min {*}$floor]
}

# Cycles from empty storage to 3.3 V, and the node floor over the whole record.
proc post::charging {data} {
    set time [measure::column $data time]
    set period [generator_period $time [measure::column $data gen]]
    set t_3v3 [measure::crossing $time [measure::column $data v(vstore)] 3.3 rise 1]
    return [list cycles_to_3v3 [expr {int(ceil($t_3v3 / $period))}] vmin_v [node_floor $data]]
}

# The unloaded run writes system_charge.txt and ends at the 3.3 V crossing, the loaded run
# system.txt with calibration and regulation, which need not reach 3.3 V.
proc post::system {folder} {
    set loaded [file exists [file join $folder system.txt]]
    set unloaded [file exists [file join $folder system_charge.txt]]
    if {$loaded && $unloaded} {
        error "both system.txt and system_charge.txt in $folder"
    }
    if {$unloaded} {
        return [charging [load $folder system_charge]]
    }
    set data [load $folder system]
    set time [measure::column $data time]
    set vout [measure::column $data v(vout)]
    set ready [measure::column $data v(ready)]
    set switch_on [measure::column $data v(xdut.sw_on)]
    set end [lindex $time end]

    set t_on [measure::crossing $time $switch_on 1.5 rise 1]
    set t_ready [measure::crossing $time $ready 0.6 rise 1]
    if {$end - $t_ready < 20e-3 * 0.999} {
        error "the run ends [expr {($end - $t_ready) * 1e3}] ms after READY, short of 20 ms"
    }

    # Calibration is done once READY is up and VOUT has entered 2% of 1.2 V for good.
    set settled [measure::last_outside $time $vout 1.176 1.224]
    set done [expr {max($t_ready, $settled)}]
    set error_v [expr {max(1.2 - [measure::minimum $time $vout $t_ready $end], [measure::maximum $time $vout $t_ready $end] - 1.2)}]
    return [list \
        t_ready_ms [expr {($done - $t_on) * 1e3}] \
        vout_err_pct [expr {$error_v / 1.2 * 100}] \
        vout_peak_v [measure::maximum $time $vout $t_on $end]]
}

# An on-period counts when READY rose in it and VOUT then stayed within 2% of 1.2 V until the
# turn-off crossing. After the first, it counts only if HOLD rose in it, since HOLD is high
# only while the controller calibrates afresh.
proc post::burst {folder} {
    set data [load $folder burst]
    set time [measure::column $data time]
    set vout [measure::column $data v(vout)]
    set ready [measure::column $data v(ready)]
    set hold [measure::column $data v(xdut.hold)]
    set comp [measure::column $data v(xdut.comp)]
    set switch_on [measure::column $data v(xdut.sw_on)]

    set offs [measure::crossings $time $comp 1.5 fall]
    set switch_offs [measure::crossings $time $switch_on 1.5 fall]
    set readies [measure::crossings $time $ready 0.6 rise]
    set good 0
    set bursts 0
    set vout_min {}
    foreach t_on [measure::crossings $time $switch_on 1.5 rise] {
        # COMP toggles while the controller calibrates, so the turn-off is the first fall after
        # READY, and an on-period ends at the next SW_ON fall whether READY came or not.
        if {[catch {first_after $switch_offs $t_on "SW_ON fall"} t_end]} {
            break
        }
        incr bursts
        if {[catch {first_after $readies $t_on "READY"} t_ready] || $t_ready >= $t_end} {
            continue
        }
        set t_off [first_after $offs $t_ready "turn-off"]
        set low [measure::minimum $time $vout $t_ready $t_off]
        set high [measure::maximum $time $vout $t_ready $t_off]
        lappend vout_min $low
        set within [expr {$low >= 1.176 && $high <= 1.224}]
        set fresh [expr {$bursts == 1 || [measure::maximum $time $hold $t_on $t_ready] > 0.6}]
        if {$within && $fresh} {
            incr good
        }
    }
    if {$bursts == 0} {
        error "no on-period ends in the run"
    }
    if {[llength $vout_min] == 0} {
        error "READY rose in no on-period"
    }
    return [list good_bursts $good bursts $bursts vout_min_v [tcl::mathfunc::min {*}$vout_min]]
}

# The held level is judged over the last 40% of the run (two of five generator cycles), once
# the start from the .ic state has settled. The node floor is taken over the whole run.
proc post::held_window {time} {
    set end [lindex $time end]
    return [list [expr {$end * 0.6}] $end]
}

proc post::limiter {folder} {
    set data [load $folder limiter]
    set time [measure::column $data time]
    set vstore [measure::column $data v(vstore)]
    lassign [held_window $time] from end
    return [list \
        vstore_max [measure::maximum $time $vstore $from $end] \
        vstore_min [measure::minimum $time $vstore $from $end] \
        vmin_v [node_floor $data]]
}

# BOOSTER BENCHES

# The booster benches instantiate the booster as xbooster, on nets named as its pins.
proc post::booster_charge {folder} {
    set data [load $folder booster_charge]
    set time [measure::column $data time]
    set period [generator_period $time [measure::column $data gen]]
    set t_3v3 [measure::crossing $time [measure::column $data v(vstore)] 3.3 rise 1]
    return [list cycles_to_3v3 [expr {$t_3v3 / $period}] vmin_v [node_floor $data xbooster]]
}

# A run cut short would read low, so it must span the ten cycles the deck asks for.
proc post::booster_slow {folder} {
    set data [load $folder booster_slow]
    set time [measure::column $data time]
    set start [lindex $time 0]
    set end [lindex $time end]
    set cycles [expr {($end - $start) / [generator_period $time [measure::column $data gen]]}]
    if {$cycles < 10 * 0.999} {
        error "the run spans [format %.3g $cycles] generator cycles, short of 10"
    }
    return [list vstore_max_v [measure::maximum $time [measure::column $data v(vstore)] $start $end]]
}

proc post::booster_stress {folder} {
    set data [load $folder booster_stress]
    set time [measure::column $data time]
    set vstore [measure::column $data v(vstore)]
    lassign [held_window $time] from end
    set devices [booster_devices [file join $folder cells.spice] xbooster]
    return [list \
        vstore_max [measure::maximum $time $vstore $from $end] \
        vstore_min [measure::minimum $time $vstore $from $end] \
        vmin_v [node_floor $data xbooster] \
        stress_v [dict get [stress $data $devices $from $end] volts]]
}

# Largest voltage between two terminals of one device over the window, with the device and
# the pair of nets. Each device is {name {net net ...}}, a net being a column or 0 for ground.
proc post::stress {data devices from to} {
    set time [measure::column $data time]
    set ground [lrepeat [llength $time] 0.0]
    set pairs [dict create]
    set worst [dict create volts -1 device "" pair ""]
    foreach device $devices {
        lassign $device name nets
        set nets [lsort -unique $nets]
        foreach first $nets {
            foreach second [lrange $nets [expr {[lsearch -exact $nets $first] + 1}] end] {
                set pair [list $first $second]
                if {![dict exists $pairs $pair]} {
                    set a [expr {$first eq "0" ? $ground : [measure::column $data $first]}]
                    set b [expr {$second eq "0" ? $ground : [measure::column $data $second]}]
                    set across [lmap x $a y $b {expr {abs($x - $y)}}]
                    dict set pairs $pair [measure::maximum $time $across $from $to]
                }
                if {[dict get $pairs $pair] > [dict get $worst volts]} {
                    set worst [dict create volts [dict get $pairs $pair] device $name pair $pair]
                }
            }
        }
    }
    if {[dict get $worst device] eq ""} {
        error "no device with two distinct nets"
    }
    return $worst
}

# Every device of the booster subcircuit in a netlist, flattened through the subcircuits that
# the netlist defines, with each net named as its column: a pin as v(pin), VSS as 0 and an
# inner net under the instance path. Wire loads are not devices and are left out.
proc post::booster_devices {path instance} {
    set circuits [subcircuits $path]
    if {![dict exists $circuits booster]} {
        error "$path defines no booster subcircuit"
    }
    set pins [dict create 0 0]
    foreach pin [dict get $circuits booster ports] {
        dict set pins $pin [expr {$pin eq "vss" ? "0" : "v($pin)"}]
    }
    return [flatten $circuits booster $instance $pins]
}

proc post::flatten {circuits name path nets} {
    set devices {}
    foreach words [dict get $circuits $name lines] {
        set instance [lindex $words 0]
        set count [lsearch -glob $words *=*]
        if {$count < 0} {
            set count [llength $words]
        }
        set model [lindex $words [expr {$count - 1}]]
        set connected {}
        foreach net [lrange $words 1 [expr {$count - 2}]] {
            lappend connected [expr {[dict exists $nets $net] ? [dict get $nets $net] : "v($path.$net)"}]
        }
        if {[dict exists $circuits $model]} {
            set ports [dict get $circuits $model ports]
            if {[llength $ports] != [llength $connected]} {
                error "$instance in $name has [llength $connected] nets, $model has [llength $ports] ports"
            }
            set inner [dict create 0 0]
            foreach port $ports net $connected {
                dict set inner $port $net
            }
            lappend devices {*}[flatten $circuits $model $path.$instance $inner]
        } elseif {$model ne "cparasitic"} {
            lappend devices [list $path.$instance $connected]
        }
    }
    return $devices
}

# Subcircuits of a SPICE netlist, keyed by lower-case name, each with its ports and its
# instance lines as lists of words.
proc post::subcircuits {path} {
    if {[catch {open $path r} handle]} {
        error "cannot read $path: $handle"
    }
    set text [string tolower [read $handle]]
    close $handle

    set statements {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $statements] > 0} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }

    set circuits [dict create]
    set name ""
    foreach statement $statements {
        set words [regexp -all -inline {\S+} $statement]
        switch -- [lindex $words 0] {
            .subckt {
                if {$name ne ""} {
                    error "$path: .subckt [lindex $words 1] inside $name"
                }
                set name [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string match *=* $word] || $word eq "params:"} {
                        break
                    }
                    lappend ports $word
                }
                dict set circuits $name [dict create ports $ports lines {}]
            }
            .ends {
                if {$name eq ""} {
                    error "$path: .ends outside a subcircuit"
                }
                set name ""
            }
            default {
                if {$name ne "" && [string index $statement 0] ne "."} {
                    dict with circuits $name {
                        lappend lines $words
                    }
                }
            }
        }
    }
    if {$name ne ""} {
        error "$path: subcircuit $name has no .ends"
    }
    return $circuits
}

# THRESHOLD BENCH

proc post::trim_columns {data} {
    return [lmap name {time v(vstore) v(comp) v(ready)} {measure::column $data $name}]
}

proc post::trim {folder} {
    set data [load $folder trim]
    lassign [trim_columns $data] time vstore comp ready
    set vout [measure::column $data v(vout)]

    # One pass: the first COMP rise is the untrimmed turn-on, and the first COMP fall after READY
    # the trimmed turn-off (COMP toggles while the controller calibrates).
    set v_on [measure::value_at_crossing $time $vstore $comp 1.5 rise 1]
    set t_ready [measure::crossing $time $ready 0.6 rise 1]
    set t_off [first_after [measure::crossings $time $comp 1.5 fall] $t_ready "COMP fall after READY"]
    set code 0
    foreach bit {0 1 2 3 4} {
        if {[measure::value_at $time [measure::column $data v(trim_$bit)] $t_off] > 0.6} {
            incr code [expr {1 << $bit}]
        }
    }
    if {[measure::value_at $time [measure::column $data v(trim_s)] $t_off] > 0.6} {
        set code [expr {-$code}]
    }
    return [list \
        v_on $v_on \
        v_off [measure::value_at $time $vstore $t_off] \
        trim_code $code \
        vout_peak_v [measure::maximum $time $vout [lindex $time 0] [lindex $time end]] \
        vout_window_v [window_floor $time $vstore $vout $v_on $t_ready]]
}

# Lowest VOUT from READY to the start of the final fall, while the bench holds the storage node
# inside the hysteresis window. The fall starts where the node first drops 5 mV below its level
# at READY. The case holds only with the node below this die's turn-on at READY and held for
# at least 0.5 ms after it.
proc post::window_floor {time vstore vout v_on t_ready} {
    set held [measure::value_at $time $vstore $t_ready]
    if {$held >= $v_on} {
        error "the storage node is at $held V at READY, not below the turn-on of $v_on V"
    }
    set t_fall [first_after [measure::crossings $time $vstore [expr {$held - 5e-3}] fall] $t_ready "storage fall after READY"]
    if {$t_fall - $t_ready < 0.5e-3} {
        error "the storage node is held [expr {($t_fall - $t_ready) * 1e3}] ms after READY, short of 0.5 ms"
    }
    return [measure::minimum $time $vout $t_ready $t_fall]
}

# The same bench with RST_N held low, so the controller never calibrates: the first COMP fall
# after the turn-on is the turn-off before trim.
proc post::trim_untrimmed {folder} {
    lassign [trim_columns [load $folder trim]] time vstore comp ready

    if {[llength [measure::crossings $time $ready 0.6 rise]] > 0} {
        error "READY rose, so the controller was not held in reset"
    }
    set t_on [measure::crossing $time $comp 1.5 rise 1]
    set t_off [first_after [measure::crossings $time $comp 1.5 fall] $t_on "COMP fall after the turn-on"]
    return [list \
        v_on [measure::value_at $time $vstore $t_on] \
        v_off_untrimmed [measure::value_at $time $vstore $t_off]]
}

proc post::hold_release {folder} {
    set data [load $folder hold_release]
    set time [measure::column $data time]
    set vstore [measure::column $data v(vstore)]
    set switch_on [measure::column $data v(sw_on)]
    set hold [measure::column $data v(xsw.hold_h)]
    set cal [measure::column $data v(cal_h)]
    set tried [measure::column $data v(tried)]

    # The bench's latch passes 0.2 V as the clock stops or RST_N pulses (TRIM_2 first rising).
    # HOLD and CAL are the load switch's gated copies on VSTORE, and the switch opens as SW_ON
    # falls.
    set t_tried [measure::crossing $time $tried 0.2 rise 1]
    set t_hold [measure::crossing $time $hold 1.5 rise 1]
    set t_hold_off [first_after [measure::crossings $time $hold 1.5 fall] $t_tried "HOLD fall after the third trial bit"]
    set t_cal_off [first_after [measure::crossings $time $cal 1.5 fall] $t_tried "CAL fall after the third trial bit"]
    set t_open [first_after [measure::crossings $time $switch_on 1.5 fall] $t_tried "switch opening after the third trial bit"]
    return [list \
        hold_ms [expr {($t_hold_off - $t_hold) * 1e3}] \
        cal_lead_us [expr {($t_hold_off - $t_cal_off) * 1e6}] \
        v_open_v [measure::value_at $time $vstore $t_open]]
}

# CONTROLLER VIEW

# Clock edges that the controller view took from the reset release to READY, from HOLD to CAL
# and while CAL was high. An edge is counted where CLK rises through the 0.6 V midpoint of the
# rail.
proc post::ctrl_sequence {folder} {
    set data [load $folder ctrl_sequence]
    set time [measure::column $data time]
    set edges [measure::crossings $time [measure::column $data v(clk)] 0.6 rise]
    set t_release [measure::crossing $time [measure::column $data v(rstn_l)] 0.6 rise 1]
    set t_hold [measure::crossing $time [measure::column $data v(hold)] 0.6 rise 1]
    set t_cal [measure::crossing $time [measure::column $data v(cal)] 0.6 rise 1]
    set t_cal_off [measure::crossing $time [measure::column $data v(cal)] 0.6 fall 1]
    set t_ready [measure::crossing $time [measure::column $data v(ready)] 0.6 rise 1]
    if {!($t_release < $t_hold && $t_hold < $t_cal && $t_cal < $t_cal_off && $t_cal_off < $t_ready)} {
        error "reset release, HOLD, CAL, CAL fall and READY are out of order"
    }
    return [list \
        clocks_to_ready [edges_between $edges $t_release $t_ready] \
        clocks_hold_to_cal [edges_between $edges $t_hold $t_cal] \
        clocks_cal [edges_between $edges $t_cal $t_cal_off]]
}

proc post::edges_between {edges from to} {
    set count 0
    foreach edge $edges {
        if {$edge > $from && $edge < $to} {
            incr count
        }
    }
    return $count
}

proc post::first_after {times after what} {
    foreach moment $times {
        if {$moment > $after} {
            return $moment
        }
    }
    error "no $what"
}

# ENTRY

proc post::figures {bench folder} {
    if {$bench ni {ldo_dc ldo_ac ldo_step ldo_start limiter_ac standby active trim system burst limiter
            booster_charge booster_slow booster_stress hold_release trim_untrimmed ctrl_sequence}} {
        error "no figures for bench $bench"
    }
    return [$bench $folder]
}

proc post::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/post.tcl BENCH"
    }
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set bench [lindex $arguments 0]
    foreach {name value} [figures $bench $::env(SIGNOFF_DIR)] {
        puts "$name = [format %.6g $value]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {post::main $::argv} message]} {
        puts stderr [string trim "post [lindex $::argv 0]"]:\ $message
        exit 1
    }
}
