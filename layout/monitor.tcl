set um 200              ;# internal units to the micron, 5 nm each
set pitch 100           ;# channel track pitch
set device_gap 120
set well_gap 400
set row_gap 200

units internal
snap internal
load monitor
box values 0 0 0 0

# DEVICE MASTERS

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# One master per generator and size. The labels are read from the saved
# master, since findlabel does not work without a window.
proc master {generator args} {
    global masters
    set key [list $generator {*}$args]
    if {[info exists masters($key)]} {return $masters($key)}
    box values 0 0 0 0
    magic::gencell sg13g2::$generator probe {*}$args
    set def [instance list celldef probe]
    select cell probe
    delete
    load $def
    select top cell
    set bbox [box values]
    save $def
    load monitor
    set labels {}
    set fixed {}
    set f [open $def.mag]
    foreach line [split [read $f] "\n"] {
        if {[lindex $line 0] eq "rlabel"} {
            lassign $line - - x1 y1 x2 y2 - name
            dict set labels $name [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
        if {[lrange $line 0 1] eq "string FIXED_BBOX"} {set fixed [lrange $line 2 5]}
    }
    close $f
    set masters($key) [dict create def $def bbox $bbox labels $labels fixed $fixed]
    return $masters($key)
}

# Place a master with its bounding box at x y; return the pin positions.
proc place {name m x y} {
    box values 0 0 0 0
    getcell [dict get $m def]
    identify $name
    select cell $name
    lassign [dict get $m bbox] mx my
    move to $x $y
    select cell $name
    if {[lrange [box values] 0 1] ne [list $x $y]} {error "$name placed at [box values], not $x $y"}
    select clear
    set dx [expr {$x - $mx}]
    set dy [expr {$y - $my}]
    set pins {}
    dict for {label xy} [dict get $m labels] {
        lassign $xy lx ly
        dict set pins $label [list [expr {$lx + $dx}] [expr {$ly + $dy}]]
    }
    if {[dict get $m fixed] ne ""} {
        lassign [dict get $m fixed] fx fy
        dict set pins ring [list [expr {$fx + $dx}] [expr {$fy + $dy}]]
    }
    return $pins
}

proc width_of {m} {
    lassign [dict get $m bbox] x1 y1 x2 y2
    expr {$x2 - $x1}
}

proc height_of {m} {
    lassign [dict get $m bbox] x1 y1 x2 y2
    expr {$y2 - $y1}
}

# CHANNELS
# A channel holds one metal3 track per net. Pins reach it on metal2 from
# the row beside it: from above for a "down" channel, from below for "up".

proc pin {channel net x y} {
    global channels
    dict lappend channels $channel [list $net $x $y]
}

# Fix the tracks of a channel whose edge next to its row lies at y.
proc channel_at {channel direction y nets} {
    global tracks pitch
    set k 1
    foreach net $nets {
        if {$direction eq "down"} {
            set ty [expr {$y - $k * $pitch}]
        } else {
            set ty [expr {$y + $k * $pitch}]
        }
        dict set tracks $channel $net $ty
        incr k
    }
}

proc via1 {x y} {
    rect via1 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

proc draw_channel {channel spine_x} {
    global channels tracks spines
    set ends {}
    foreach p [dict get $channels $channel] {
        lassign $p net x y
        set ty [dict get $tracks $channel $net]
        if {$ty < $y} {
            rect metal2 [expr {$x - 20}] [expr {$ty - 30}] [expr {$x + 20}] $y
        } else {
            rect metal2 [expr {$x - 20}] $y [expr {$x + 20}] [expr {$ty + 30}]
        }
        via2 $x $ty
        if {[dict exists $ends $net]} {
            lassign [dict get $ends $net] lo hi
            dict set ends $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set ends $net [list $x $x]
        }
    }
    dict for {net span} $ends {
        lassign $span lo hi
        set ty [dict get $tracks $channel $net]
        if {[dict exists $spines $net]} {
            set hi [dict get $spine_x $net]
            via2 $hi $ty
            dict lappend spines $net $ty
        }
        rect metal3 [expr {$lo - 30}] [expr {$ty - 20}] [expr {$hi + 30}] [expr {$ty + 20}]
    }
}

# MOS pins: drain, source and bulk go down, the gate goes up.
# The bulk is taken at the lower left corner of the guard ring.
proc mos {name generator w l nets below above x y} {
    lassign $nets d g s b
    set m [master $generator w $w l $l nf 1 guard 1 topc 1 botc 0 set_y_to_guard 0.7]
    set pins [place $name $m $x $y]
    lassign [dict get $pins D] dx dy
    lassign [dict get $pins S] sx sy
    lassign [dict get $pins G] gx gy
    lassign [dict get $pins ring] rx ry
    pin $below $d $dx $dy
    pin $below $s $sx $sy
    pin $above $g $gx $gy
    rect metal1 [expr {$rx - 30}] [expr {$ry - 25}] [expr {$rx + 30}] [expr {$ry + 25}]
    via1 $rx $ry
    pin $below $b $rx [expr {$ry + 30}]
    return [width_of $m]
}

proc rhigh {name l nets below above x y} {
    lassign $nets top bottom
    set m [master rhigh w 0.5 l $l guard 0 bar 0]
    set pins [place $name $m $x $y]
    lassign [dict get $pins R1] tx ty
    lassign [dict get $pins R2] bx by
    pin $above $top $tx $ty
    pin $below $bottom $bx $by
    return [width_of $m]
}

# Even spread of groups over a half array: each group's share is taken
# in turn by its running fraction.
proc interleave {counts} {
    set keys {}
    dict for {group n} $counts {
        for {set i 0} {$i < $n} {incr i} {
            lappend keys [list [expr {($i + 0.5) / $n}] $group]
        }
    }
    set order {}
    foreach k [lsort -real -index 0 $keys] {lappend order [lindex $k 1]}
    return $order
}

set channels {}
set tracks {}
set spines {}

# ROW CONTENTS
# Each row is a list of {kind name arguments}; the x positions come from
# the running widths, the y positions once the channel below is known.

set switch_row {
    {mos XMCN sg13_hv_nmos 0.5 0.45 {CAL_B CAL_H VSS VSS}}
    {mos XMSN sg13_hv_nmos 0.5 0.45 {SIGN_B TRIM_S VSS VSS}}
    {mos XMCAL sg13_hv_nmos 1 0.45 {VREF CAL_H INP VSS}}
    {mos XMSEL sg13_hv_nmos 1 0.45 {TAP CAL_B INP VSS}}
    {mos XMH sg13_hv_nmos 5 0.45 {HYST CLOSED TAP VSS}}
    {mos Xbias_XMB sg13_hv_nmos 1 2 {VBP VREF SOURCE VSS}}
    {mos XMUP sg13_hv_nmos 1 1 {TRIMP SIGN_B SUM VSS}}
    {mos XMDN sg13_hv_nmos 1 1 {TRIMN TRIM_S SUM VSS}}
}

set load_row {
    {mos Xcomp_XM5 sg13_hv_nmos 1 2 {STAGE2 TRIMN VSS VSS}}
    {mos Xcomp_XM8 sg13_hv_nmos 0.5 0.45 {COMP STAGE2 VSS VSS}}
    {mos Xcomp_XMC1 sg13_hv_nmos 0.5 1 {TRIMN TRIMN TRIMP VSS}}
    {mos Xcomp_XM3a sg13_hv_nmos 1 8 {TRIMP TRIMP VSS VSS}}
    {mos Xcomp_XM4a sg13_hv_nmos 1 8 {TRIMN TRIMP VSS VSS}}
    {mos Xcomp_XM4b sg13_hv_nmos 1 8 {TRIMN TRIMP VSS VSS}}
    {mos Xcomp_XM3b sg13_hv_nmos 1 8 {TRIMP TRIMP VSS VSS}}
    {mos Xcomp_XMC2 sg13_hv_nmos 0.5 1 {TRIMP TRIMP TRIMN VSS}}
}

set source_row {
    {mos XMCP sg13_hv_pmos 1 0.45 {CAL_B CAL_H VSTORE VSTORE}}
    {mos XMSP sg13_hv_pmos 0.5 20 {SIGN_B VBP VSTORE VSTORE}}
    {mos Xbias_XMD sg13_hv_pmos 1 10 {VBP VBP VSTORE VSTORE}}
    {mos Xbias_XMR sg13_hv_pmos 1 10 {VBN VBP VSTORE VSTORE}}
}

# The input pair sits in a substrate ring of its own.
set pair_row {
    {mos Xcomp_XMT sg13_hv_pmos 4 10 {TAIL VBP VSTORE VSTORE}}
    {mos Xcomp_XM1a sg13_hv_pmos 5 2 {TRIMP INP TAIL TAIL}}
    {mos Xcomp_XM2a sg13_hv_pmos 5 2 {TRIMN VREF TAIL TAIL}}
    {mos Xcomp_XM2b sg13_hv_pmos 5 2 {TRIMN VREF TAIL TAIL}}
    {mos Xcomp_XM1b sg13_hv_pmos 5 2 {TRIMP INP TAIL TAIL}}
    {mos Xcomp_XM6 sg13_hv_pmos 4 10 {STAGE2 VBP VSTORE VSTORE}}
    {mos Xcomp_XM7 sg13_hv_pmos 1 0.45 {COMP STAGE2 VSTORE VSTORE}}
    {ring VSS Xcomp_XM1a Xcomp_XM1b}
}

# DAC ARRAY
# Eleven rows of five units, point symmetric about the centre unit, which
# is the single unit of bit 0. Every other group fills mirrored pairs.

set dac_rows 11
set dac_columns 5
set pair_groups [interleave {REF 12 D4 8 D3 4 D2 2 D1 1}]
set half {}
for {set r 0} {$r < $dac_rows} {incr r} {
    for {set c 0} {$c < $dac_columns} {incr c} {
        if {$r * $dac_columns + $c < ($dac_rows * $dac_columns - 1) / 2} {lappend half [list $r $c]}
    }
}
array set dac_group {}
foreach rc $half group $pair_groups {
    lassign $rc r c
    set dac_group($r,$c) $group
    set dac_group([expr {$dac_rows - 1 - $r}],[expr {$dac_columns - 1 - $c}]) $group
}
set dac_group([expr {$dac_rows / 2}],[expr {$dac_columns / 2}]) D0

array set used {}
set enable {REF VREF D0 TRIM_0 D1 TRIM_1 D2 TRIM_2 D3 TRIM_3 D4 TRIM_4}
for {set r 0} {$r < $dac_rows} {incr r} {
    set row [list [list mos dac_left_dummy_$r sg13_hv_nmos 2 8 {VSS VSS VSS VSS}]]
    for {set c 0} {$c < $dac_columns} {incr c} {
        set group $dac_group($r,$c)
        set k [incr used($group)]
        if {$group eq "REF"} {
            set unit XMR$k
            set switch XMSR_$k
            set mid MID_REF
            set out VBN
        } else {
            set bit [string range $group 1 end]
            set unit XMD${bit}_$k
            set switch XMS${bit}_$k
            set mid MID_$bit
            set out SUM
        }
        set en [dict get $enable $group]
        lappend row [list mos $unit sg13_hv_nmos 2 8 [list $mid VBN VSS VSS]]
        lappend row [list mos $switch sg13_hv_nmos 0.5 0.5 [list $out $en $mid VSS]]
    }
    lappend row [list mos dac_right_dummy_$r sg13_hv_nmos 2 8 {VSS VSS VSS VSS}]
    set dac_row($r) $row
}

# DIVIDER
# 63 units mirrored about the centre unit, a hysteresis one. The chain
# runs left to right through each segment's places, and its nodes
# alternate between the channels above and below the array.

set divider_pairs [interleave {B 12 H 3 T 16}]
set places [lrepeat 63 {}]
for {set p 0} {$p < 31} {incr p} {
    lset places $p [lindex $divider_pairs $p]
    lset places [expr {62 - $p}] [lindex $divider_pairs $p]
}
lset places 31 H

set segment_units {B 24 H 7 T 32}
set chain {}
foreach {segment count} $segment_units {
    for {set k 1} {$k <= $count} {incr k} {lappend chain $segment$k}
}
set node(0) VSS
for {set g 1} {$g < 63} {incr g} {
    set unit [lindex $chain [expr {$g - 1}]]
    switch -- $unit {
        B24 {set node($g) TAP}
        H7 {set node($g) HYST}
        default {set node($g) D[string index $unit 0][string range $unit 1 end]}
    }
}
set node(63) VSTORE

array set taken {}
set divider_row {}
foreach d {1 2} {lappend divider_row [list rhigh divider_left_dummy_$d 58.6 {VSS VSS}]}
foreach segment $places {
    set k [incr taken($segment)]
    set g [lsearch -exact $chain $segment$k]
    incr g
    set lower $node([expr {$g - 1}])
    set upper $node($g)
    # odd nodes sit in the channel above the array
    if {$g % 2 == 1} {
        set nets [list $upper $lower]
    } else {
        set nets [list $lower $upper]
    }
    lappend divider_row [list rhigh XR$segment$k 58.6 $nets]
}
foreach d {1 2} {lappend divider_row [list rhigh divider_right_dummy_$d 58.6 {VSS VSS}]}

# BIAS RESISTOR
# Each 800 um unit folds into four legs with both ends at the bottom, so
# the chain runs in the channel below. The generator's own snake extracts
# with a wrong length, hence this drawing. Magic takes the length along
# the legs plus the full span of each bend, and the legs are cut to give
# exactly 800 um.

proc folded_master {} {
    global masters
    if {[info exists masters(folded)]} {return $masters(folded)}
    set legs 4
    set leg_pitch 240
    set bend [expr {$leg_pitch + 100}]
    set leg [expr {(800 * 200 - ($legs - 1) * $bend) / $legs}]
    load bias_resistor
    for {set k 0} {$k < $legs} {incr k} {
        set x [expr {$k * $leg_pitch}]
        rect xres $x 0 [expr {$x + 100}] $leg
    }
    for {set k 0} {$k < $legs - 1} {incr k} {
        set x [expr {$k * $leg_pitch}]
        if {$k % 2 == 0} {
            rect xres $x $leg [expr {$x + $bend}] [expr {$leg + 100}]
        } else {
            rect xres $x -100 [expr {$x + $bend}] 0
        }
    }
    set labels {}
    foreach {name k} [list R1 0 R2 [expr {$legs - 1}]] {
        set x [expr {$k * $leg_pitch}]
        rect poly $x -86 [expr {$x + 100}] 0
        rect metal2 [expr {$x + 14}] -85 [expr {$x + 86}] -11
        rect metal1 [expr {$x + 4}] -77 [expr {$x + 96}] -19
        rect via1 [expr {$x + 14}] -76 [expr {$x + 86}] -20
        rect polycont [expr {$x + 14}] -72 [expr {$x + 86}] -40
        label $name c polycont
        port make
        dict set labels $name [list [expr {$x + 50}] -56]
    }
    select top cell
    set bbox [box values]
    load monitor
    set masters(folded) [dict create def bias_resistor bbox $bbox labels $labels fixed {}]
}

proc folded {name nets below x y} {
    lassign $nets first second
    set pins [place $name [folded_master] $x $y]
    lassign [dict get $pins R1] ax ay
    lassign [dict get $pins R2] bx by
    pin $below $first $ax $ay
    pin $below $second $bx $by
}

set bias_row {}
set bias_nodes {SOURCE Xbias.R1 Xbias.R2 Xbias.R3 Xbias.R4 Xbias.R5 Xbias.R6 Xbias.R7 VSS}
for {set k 1} {$k <= 8} {incr k} {
    set nets [lrange $bias_nodes [expr {$k - 1}] $k]
    lappend bias_row [list folded Xbias_XRB$k $nets]
}

# Substrate ring one micron outside the bounding boxes of the named devices,
# tied at its lower left corner.
proc substrate_ring {net names below} {
    global um
    set box {}
    foreach name $names {
        select cell $name
        set b [box values]
        if {$box eq ""} {set box $b}
        lassign $box x1 y1 x2 y2
        lassign $b u1 v1 u2 v2
        set box [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]]
    }
    select clear
    lassign $box x1 y1 x2 y2
    set x1 [expr {$x1 - $um}]
    set y1 [expr {$y1 - $um}]
    set x2 [expr {$x2 + $um}]
    set y2 [expr {$y2 + $um}]
    foreach {layer half} {hvpsd 36 hvpsc 16 metal1 26} {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    rect metal1 [expr {$x1 - 30}] [expr {$y1 - 25}] [expr {$x1 + 30}] [expr {$y1 + 25}]
    via1 $x1 $y1
    pin $below $net $x1 [expr {$y1 + 30}]
}

# CHANNEL SIZES
# The nets of each channel follow from the row lists, so the rows can be
# stacked before anything is drawn.

proc row_nets {row} {
    set below {}
    set above {}
    foreach item $row {
        lassign $item kind name a b c nets
        if {$kind eq "ring"} {
            lappend below $name
        } elseif {$kind eq "folded"} {
            lappend below {*}$a
        } elseif {$kind eq "mos"} {
            lassign $nets d g s bulk
            lappend below $d $s $bulk
            lappend above $g
        } else {
            lassign $b top bottom
            lappend above $top
            lappend below $bottom
        }
    }
    list [lsort -unique $below] [lsort -unique $above]
}

proc item_master {item} {
    lassign $item kind name a b c d
    if {$kind eq "folded"} {return [folded_master]}
    if {$kind eq "mos"} {
        return [master $a w $b l $c nf 1 guard 1 topc 1 botc 0 set_y_to_guard 0.7]
    }
    return [master rhigh w 0.5 l $a guard 0 bar 0]
}

proc devices {row} {
    lsearch -all -inline -not -index 0 $row ring
}

proc row_width {row gap} {
    set x 0
    foreach item [devices $row] {incr x [expr {[width_of [item_master $item]] + $gap}]}
    expr {$x - $gap}
}

proc row_height {row} {
    set h 0
    foreach item [devices $row] {set h [expr {max($h, [height_of [item_master $item]])}]}
    return $h
}

proc place_row {row gap x y below above} {
    foreach item $row {
        lassign $item kind name a b c d
        if {$kind eq "ring"} {
            substrate_ring $name [lrange $item 2 end] $below
            continue
        }
        if {$kind eq "folded"} {
            folded $name $a $below $x $y
        } elseif {$kind eq "mos"} {
            mos $name $a $b $c $d $below $above $x $y
        } else {
            rhigh $name $a $b $below $above $x $y
        }
        incr x [expr {[width_of [item_master $item]] + $gap}]
    }
}

set resistor_gap 140
set ring_gap 600
set rows [list $switch_row $device_gap $load_row $device_gap $source_row $well_gap $pair_row $ring_gap]
set dac_first [expr {[llength $rows] / 2}]
for {set r 0} {$r < $dac_rows} {incr r} {lappend rows $dac_row($r) $device_gap}
lappend rows $divider_row $resistor_gap

# The bias resistors stand at the left and share the bottom channel.
lassign [row_nets $bias_row] bias_below
set bias_width [row_width $bias_row $resistor_gap]
set x0 [expr {$bias_width + 5 * $um}]

set k 0
set widest 0
foreach {row gap} $rows {
    lassign [row_nets $row] below above
    if {$k == 0} {set below [lsort -unique [concat $below $bias_below]]}
    set channel_nets(b$k) $below
    set channel_nets(a$k) $above
    set widest [expr {max($widest, [row_width $row $gap])}]
    incr k
}

# The DAC rows keep one pitch, which the point symmetry needs.
foreach side {b a} {
    set most 0
    for {set r 0} {$r < $dac_rows} {incr r} {
        set most [expr {max($most, [llength $channel_nets($side[expr {$dac_first + $r}])])}]
    }
    for {set r 0} {$r < $dac_rows} {incr r} {set floor($side[expr {$dac_first + $r}]) $most}
}

proc channel_height {channel} {
    global channel_nets floor pitch
    set tracks [llength $channel_nets($channel)]
    if {[info exists floor($channel)]} {set tracks [expr {max($tracks, $floor($channel))}]}
    expr {($tracks + 1) * $pitch}
}

# SPINES
# A net in more than one channel, and every port, runs on a metal2 spine
# at the right edge.

set ports {VSTORE VREF CAL_H CLOSED TRIM_S TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 COMP VSS}
array set seen {}
foreach channel [array names channel_nets] {
    foreach net $channel_nets($channel) {incr seen($net)}
}
set spine_nets {}
foreach net [lsort [array names seen]] {
    if {$seen($net) > 1 || $net in $ports} {lappend spine_nets $net}
}
set spine_x {}
set x [expr {$x0 + $widest + 3 * $um}]
foreach net $spine_nets {
    dict set spine_x $net $x
    dict set spines $net {}
    incr x $pitch
}

# PLACEMENT

set y 0
set k 0
foreach {row gap} $rows {
    set bottom [expr {$y + [channel_height b$k]}]
    set top [expr {$bottom + [row_height $row]}]
    channel_at b$k down $bottom $channel_nets(b$k)
    channel_at a$k up $top $channel_nets(a$k)
    if {$k == 0} {set bias_bottom $bottom}
    place_row $row $gap $x0 $bottom b$k a$k
    set y [expr {$top + [channel_height a$k] + $row_gap}]
    incr k
}

place_row $bias_row $resistor_gap 0 $bias_bottom b0 {}

# WIRING

foreach channel [dict keys $channels] {draw_channel $channel $spine_x}

dict for {net levels} $spines {
    set x [dict get $spine_x $net]
    set lo [tcl::mathfunc::min {*}$levels]
    set hi [tcl::mathfunc::max {*}$levels]
    rect metal2 [expr {$x - 20}] [expr {$lo - 30}] [expr {$x + 20}] [expr {max($hi + 30, $lo + 170)}]
}

# PORTS

foreach net $ports {
    set x [dict get $spine_x $net]
    set hi [tcl::mathfunc::max {*}[dict get $spines $net]]
    box values [expr {$x - 20}] [expr {$hi - 20}] [expr {$x + 20}] [expr {$hi + 20}]
    label $net c metal2
    port make
}

select top cell
