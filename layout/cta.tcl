# usage: magic -dnull -noconsole -rcfile sky130A.magicrc layout/cta.tcl OUTPUT_DIR

# capacitor units
set unit_size 11
set cs_units 2
set co_size 3
set cref_size 2.1
set comp_bias_size 3.7
set comp_vbn_size 4.0

# device sizes (w l nf), from xschem/cta.sch; w is the whole device's
array set size {
    mp            {20 1 2}
    mn            {20 1 2}
    mpd           {1 2}
    mnd           {1 2}
    level_switch  {1 0.15}
    level_switch_np {1 0.15}
    clamp         {1 0.15}
    clamp_np      {10 0.15}
    reset_clamp   {8 0.15}
    pre_n         {4 0.15}
    pre_p         {4 0.15}
    source_a      {170 4 16}
    switch_a      {4 0.25}
    restore_a     {1 0.25}
    sink_b        {12 8 12}
    switch_b      {2 0.15}
    park          {1 0.15}
    bias_diode    {4 1}
    bias_copy     {1.6 1}
    bias_unit     {1 8}
    hold          {1 0.15}
    inv_p         {1 0.25}
    inv_n         {0.42 0.15}
}

set output [lindex $argv end]
if {![file isdirectory $output]} {set output build/layout}
file mkdir $output

# main is drawn on the left and the replica as its mirror image on the right,
# both from these lists in main's net names; the shared devices stand on the
# axis between them
# pfets: name size d g s b
# MP and MN stand first, their drains in line, with the out switches beside
# them; each level shifter stands beside its level switches in the pfet row,
# and the reset switches stand last, nearest their sources on the axis, each
# with its restore pfet beyond, their source_a contacts side by side
set pfets {
    mp mp out in_p a a
    pre_p pre_p vout precharge_b out vdd
    mpd mpd level_p vpre_p a a
    level_switch_p level_switch vpre_p reset level_p vss
    level_switch_np level_switch_np level_n reset_b vpre_n vpre_n
    mnd mnd b vpre_n level_n vss
    level_switch_nn level_switch vpre_n reset level_n vss
    clamp_np clamp_np in_n clamp_b vpre_n vpre_n
    reset_clamp reset_clamp in_n reset_b vpre_n vpre_n
    switch_a switch_a source_a reset_b a vdd
    restore_a restore_a vdd reset source_a vdd
}
set nfets {
    mn mn out in_n b vss
    pre_n pre_n vout precharge out vss
    park_a park a power_down vout vss
    park_b park b power_down vout vss
    clamp_p clamp in_p clamp vpre_p vss
    clamp_nn clamp in_n clamp vpre_n vss
    switch_b switch_b sink_b reset b vss
}
array set model_of {
    level_switch_p nfet_01v8
    mnd nfet_01v8
    level_switch_nn nfet_01v8
}

# reset sources of main and replica, one row of each kind on the axis:
# size key, model, supply, gate and main's drain
set blocks {
    source_a pfet_01v8 vdd bias_gate source_a
    sink_b nfet_01v8 vss vbn_gate sink_b
}

# local bias, its hold and park switches and the power-down inverter in one row right
# of the axis, turned over: name model size d g s b
set bias_devices {
    park_vbn nfet_01v8 hold vbn_gate power_down vss vss
    hold_vbn nfet_01v8 hold vbn_local power_down_b vbn_gate vss
    bias_unit nfet_01v8 bias_unit vbn_local vbn_local vss vss
    park_bias nfet_01v8 hold bias_gate power_down vss vss
    hold_bias nfet_01v8 hold bias power_down_b bias_gate vss
    bias_diode pfet_01v8 bias_diode bias bias vdd vdd
    bias_copy pfet_01v8 bias_copy vbn_local bias vdd vdd
    inv_power_down_p pfet_01v8 inv_p power_down_b power_down vdd vdd
    inv_power_down_n nfet_01v8 inv_n power_down_b power_down vss vss
}
# its buses under the row, nearest first; vss is the nfet gate channel's
# power_down runs on to the replica's nfet gate bus, so it keeps clear of the
# replica's sink link under the row
set bias_tracks {power_down vdd bias bias_gate vbn_local vbn_gate power_down_b}
set inverter_pfets {
    inv_clamp_p inv_p clamp_b clamp vdd vdd
    inv_precharge_p inv_p precharge_b precharge vdd vdd
    inv_reset_p inv_p reset_b reset vdd vdd
}
set inverter_nfets {
    inv_clamp_n inv_n clamp_b clamp vss vss
    inv_precharge_n inv_n precharge_b precharge vss vss
    inv_reset_n inv_n reset_b reset vss vss
}

# tail array of each half, bottom row first: whole rows of one tail, so the
# metal5 track of a row passes over its own units alone
set rows {
    {B B B B B}
    {A A A A A}
    {B B D B B}
    {A A D A A}
    {B B B B B}
}
array set unit_net {A a B b}

# trunks on metal4 at the outer edge of each half, innermost first; vdd lies
# between a and b, and top and ref beside vss, where the replica ties them
set ports {top ref out vpre_p vpre_n vout bias reset clamp precharge power_down vdd vss}
set wide_nets {in_p top vss ref in_n a vdd b}
set narrow_nets {vpre_p vpre_n vout power_down reset clamp precharge}
set shared_nets {vpre_p vpre_n vout power_down clamp precharge reset}

# nets of the shared devices, with no trunk; their buses end on the axis
set inner_nets {reset_b clamp_b precharge_b}

# out, the levels and the reset switches' sources are joined outside the channels
set direct_nets {out level_p level_n source_a sink_b}
set local_nets {}
set channel_front {vss vdd vout}
# the gate nets go last, each after a vss shield (=vss), because a neighbour
# such as reset, precharge or a kicks the gates of main through the column
set channel_back {=vss in_p =vss in_n}
# quiet nets first, next to the rows
set pfet_gate_front {vpre_p vdd vss}
set nfet_gate_front {vpre_n vss}

proc u {x} {return [expr {round($x * 200)}]}
proc um {x} {return [expr {$x / 200.0}]}

# x of the current half: as drawn for main, mirrored about axis for the replica
set flip 0
set axis 0
set xmax -1e9
proc fx {x} {
    global flip axis
    return [expr {$flip ? 2 * $axis - $x : $x}]
}

proc paint_box {layer x1 y1 x2 y2} {
    global xmax flip
    if {!$flip} {set xmax [expr {max($xmax, $x1, $x2)}]}
    set x1 [fx $x1]
    set x2 [fx $x2]
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
        [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

proc port_label {net layer x1 y1 x2 y2} {
    set x1 [fx $x1]
    set x2 [fx $x2]
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
        [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    label $net c $layer
    port make
}

# a cell whose bounding box runs from x1 to x2 with its origin at x, flipped in the replica
proc place_cell {name inst x y x1 x2} {
    global flip xmax
    if {$flip} {
        set ox [expr {[fx [expr {$x + $x2}]] - $x1}]
    } else {
        set ox $x
        set xmax [expr {max($xmax, $x + $x2)}]
    }
    box values [u $ox] [u $y] [u $ox] [u $y]
    getcell $name child 0 0
    if {$flip} {sideways}
    identify $inst
}

proc suffix {} {
    global flip
    return [expr {$flip ? "_replica" : ""}]
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contacts with their landing pads
proc via1 {x y} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    paint_box metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    square via1 $x $y 0.26
}
proc via2 {x y} {
    square metal2 $x $y 0.5
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}
proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}
proc via4 {x y} {
    square metal4 $x $y 1.4
    square metal5 $x $y 1.6
    square via4 $x $y 1.18
}

proc bbox_of {layer} {
    select clear
    box values -1000000 -1000000 1000000 1000000
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {um $v}]
}

# a kit device in its own cell, with the places of its terminals
proc make_device {model w l {nf 1}} {
    global cells
    set key $model/$w/$l/$nf
    if {[info exists cells($key)]} {return $cells($key)}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf topc 0 botc 1 guard 1 viagl 100 full_metal 1]
    load $name
    set diff [expr {[string match nfet* $model] ? "ndiffc" : "pdiffc"}]
    set tap [expr {[string match nfet* $model] ? "psubdiffcont" : "nsubdiffcont"}]
    lassign [bbox_of $diff] dx1 dy1 dx2 dy2
    lassign [bbox_of polycont] gx1 gy1 gx2 gy2
    lassign [bbox_of $tap] tx1 ty1 tx2 ty2
    select top cell
    lassign [lmap v [box values] {um $v}] bx1 by1 bx2 by2
    set left [expr {$dx1 + 0.085}]
    set step [expr {($dx2 - $dx1 - 0.17) / $nf}]
    set contacts {}
    for {set i 0} {$i <= $nf} {incr i} {lappend contacts [expr {$left + $i * $step}]}
    set cells($key) [dict create name $name contacts $contacts \
        sd_y $dy2 sd_bottom $dy1 gate_x [expr {$left + $step / 2}] \
        gate_y [expr {($gy1 + $gy2) / 2}] ring [expr {$tx1 + 0.085}] \
        x1 $bx1 y1 $by1 x2 $bx2 y2 $by2]
    return $cells($key)
}

# w per finger, l and fingers
proc device_size {key} {
    global size
    lassign $size($key) w l nf
    if {$nf eq ""} {set nf 1}
    return [list [expr {$w / double($nf)}] $l $nf]
}

# one row of devices, gates tapped below and the rest above; the source and
# drain contacts alternate from the left, and a device of the other kind
# (model_of) may stand in the row in its own guard ring
# terminals on direct nets are joined over the devices instead of in a channel
proc device_row {model devices x0 y0} {
    global taps_up taps_down model_of direct_nets direct_taps
    set x $x0
    set top $y0
    foreach {inst key d g s b} $devices {
        lassign [device_size $key] w l nf
        set kind [expr {[info exists model_of($inst)] ? $model_of($inst) : $model}]
        set cell [make_device $kind $w $l $nf]
        load cta
        dict with cell {
            set cx [expr {$x - $x1}]
            set cy [expr {$y0 - $y1}]
            place_cell $name $inst[suffix] $cx $cy $x1 $x2
            set i 0
            foreach contact $contacts {
                set net [expr {$i % 2 ? $d : $s}]
                set tx [expr {$cx + $contact}]
                if {$net in $direct_nets} {
                    lappend direct_taps($net) [list $tx [expr {$cy + $sd_bottom}] [expr {$cy + $sd_y}]]
                } else {
                    lappend taps_up [list $net $tx [expr {$cy + $sd_y - 0.2}]]
                }
                incr i
            }
            lappend taps_up [list $b [expr {$cx + $ring}] $cy]
            lappend taps_down [list $g [expr {$cx + $gate_x}] [expr {$cy + $gate_y}]]

            # the generator contacts each finger's gate apart
            if {$nf > 1} {
                paint_box metal1 [expr {$cx + $gate_x}] [expr {$cy + $gate_y - 0.115}] \
                    [expr {$cx + [lindex $contacts end-1] + ([lindex $contacts 1] - [lindex $contacts 0]) / 2}] \
                    [expr {$cy + $gate_y + 0.115}]
            }
            set x [expr {$cx + $x2 + 1.5}]
            set top [expr {max($top, $cy + $y2)}]
        }
    }
    return [list $x $top]
}

# a direct net's taps in one row joined by a metal2 bar at the row's bottom
# (edge -1) or top (edge 1) inside every contact strip; returns the bar's y
proc direct_bar {net edge} {
    global direct_taps
    set bottoms [lmap t $direct_taps($net) {lindex $t 1}]
    set tops [lmap t $direct_taps($net) {lindex $t 2}]
    if {$edge < 0} {
        set y [expr {[tcl::mathfunc::max {*}$bottoms] + 0.35}]
    } else {
        set y [expr {[tcl::mathfunc::min {*}$tops] - 0.35}]
    }
    set xs [lmap t $direct_taps($net) {lindex $t 0}]
    foreach x $xs {via1 $x $y}
    paint_box metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.15}] \
        [tcl::mathfunc::max {*}$xs] [expr {$y + 0.15}]
    unset direct_taps($net)
    return $y
}

# the source taps of a reset switch (and restore pfet) led on metal2 to its
# block's link on the axis
proc link {net} {
    global direct_taps block_link link_y
    set y [expr {[tcl::mathfunc::max {*}[lmap t $direct_taps($net) {lindex $t 1}]] + 0.5}]
    set link_y($net) $y
    set xs [lmap t $direct_taps($net) {lindex $t 0}]
    foreach x $xs {via1 $x $y}
    paint_box metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.15}] $block_link($net) [expr {$y + 0.15}]
    via2 $block_link($net) $y
    unset direct_taps($net)
}

# the order of a channel's tracks, - for an empty one and =net for a shield
proc track_order {present front back reach} {
    set nets {}
    foreach net $front {if {$net in $present || $net eq "-" || $net in $reach} {lappend nets $net}}
    foreach net $present {if {$net ni $front && $net ni $back} {lappend nets $net}}
    set blank 0
    set shield {}
    foreach net $back {
        if {$net eq "-"} {set blank 1; continue}
        if {[string index $net 0] eq "="} {set shield $net; continue}
        if {$net ni $present || $net in $front} continue
        if {$blank} {lappend nets -}
        if {$shield ne ""} {lappend nets $shield}
        lappend nets $net
        set blank 0
        set shield {}
    }
    return $nets
}

# horizontal buses, one for each net, joined to its trunk; local nets get a bus
# alone, and their tracks are kept in local_tracks; inner nets end on the axis
# instead of a trunk, and nets in reach run on to the axis as well, where the
# replica's bus meets them, or to their reach_end
proc channel {taps y0 direction stub bus tap_via {front {}} {back {}} {reach {}}} {
    global trunk trunk_ys local_nets local_tracks channel_tracks axis inner_nets reach_end
    array unset channel_tracks
    set present [lsort -unique [lmap t $taps {lindex $t 0}]]
    set nets [track_order $present $front $back $reach]
    set tap_xs [lmap t $taps {lindex $t 1}]
    set pitch [expr {$bus eq "metal2" ? 0.7 : 1.0}]
    set width [expr {$bus eq "metal2" ? 0.3 : 0.5}]
    set stub_width [expr {$stub eq "metal1" ? 0.26 : 0.5}]
    set track 0
    foreach net $nets {
        if {$net eq "-"} {incr track; continue}
        set y [expr {$y0 + $direction * $track * $pitch}]
        if {[string index $net 0] eq "="} {
            set net [string range $net 1 end]
            paint_box $bus $trunk($net) [expr {$y - $width / 2}] \
                [tcl::mathfunc::max {*}$tap_xs] [expr {$y + $width / 2}]
            if {$bus eq "metal2"} {via2 $trunk($net) $y}
            via3 $trunk($net) $y
            lappend trunk_ys($net) $y
            incr track
            continue
        }
        set local [expr {$net in $local_nets}]
        set channel_tracks($net) $y
        set inner [expr {$net in $inner_nets}]
        set ends {}
        if {!$local && !$inner} {lappend ends $trunk($net)}
        set xs $ends
        if {$inner} {lappend xs $axis}
        if {$net in $reach} {lappend xs [expr {[info exists reach_end($net)] ? $reach_end($net) : $axis}]}
        foreach t $taps {
            lassign $t tnet tx ty
            if {$tnet ne $net} continue
            lappend xs $tx
            set h [expr {$stub_width / 2}]
            paint_box $stub [expr {$tx - $h}] $ty [expr {$tx + $h}] [expr {$y + $direction * 0.2}]
            $tap_via $tx $y
        }
        paint_box $bus [tcl::mathfunc::min {*}$xs] [expr {$y - $width / 2}] \
            [tcl::mathfunc::max {*}$xs] [expr {$y + $width / 2}]
        if {$local} {
            lappend local_tracks($net) [list $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            incr track
            continue
        }
        if {$inner} {incr track; continue}
        foreach x $ends {
            if {$bus eq "metal2"} {via2 $x $y}
            via3 $x $y
        }
        lappend trunk_ys($net) $y
        incr track
    }
    return [expr {$y0 + $direction * ($track - 1) * $pitch}]
}

proc make_cap {side} {
    global capcells
    if {![info exists capcells($side)]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
        load $name
        lassign [bbox_of mimcap] mx1 my1 mx2 my2
        lassign [bbox_of via3] vx1 vy1 vx2 vy2
        select top cell
        lassign [lmap v [box values] {um $v}] bx1 by1 bx2 by2
        set capcells($side) [dict create name $name \
            cx [expr {($mx1 + $mx2) / 2}] cy [expr {($my1 + $my2) / 2}] \
            half [expr {$side / 2.0}] bottom_x [expr {($vx1 + $vx2) / 2}] bottom_y $vy1 \
            x1 $bx1 x2 $bx2]
        load cta
    }
    return $capcells($side)
}

# a capacitor centred on its top plate; returns the place of its bottom-plate contact
proc place_cap {side inst x y} {
    set cell [make_cap $side]
    load cta
    dict with cell {
        set ox [expr {$x - $cx}]
        set oy [expr {$y - $cy}]
        place_cell $name $inst[suffix] $ox $oy $x1 $x2
        return [list [expr {$ox + $bottom_x}] [expr {$oy + $bottom_y}] [expr {$x + $half}]]
    }
}

load cta
units internal
snap internal
tech unlock *

# trunk places
set x -2.0
foreach net $wide_nets {
    set trunk($net) [expr {$x - 0.9}]
    set x [expr {$x - 2.6}]
}
foreach net $narrow_nets {
    set trunk($net) [expr {$x - 0.25}]
    set x [expr {$x - 1.0}]
}

# the axis lies 2 um beyond the tail array, whose right dummy column is the
# widest part of a half; the inner buses need it before the halves are drawn
set pitch [expr {$unit_size + 2.0}]
set unit_cell [make_cap $unit_size]
set last_x [expr {2.0 + $pitch / 2.0 + ([llength [lindex $rows 0]] + 1) * $pitch}]
set axis [expr {$last_x - [dict get $unit_cell cx] + [dict get $unit_cell x2] + 2.0}]

# the end of a transistor row as device_row draws it from 0
proc row_end {model devices} {
    global model_of
    set x 0
    foreach {inst key d g s b} $devices {
        set kind [expr {[info exists model_of($inst)] ? $model_of($inst) : $model}]
        set cell [make_device $kind {*}[device_size $key]]
        set x [expr {$x + [dict get $cell x2] - [dict get $cell x1] + 1.5}]
    }
    return $x
}

# each source block is centred on the axis, its unit cells 1.5 um apart, in
# as few rows as fit between the halves' rows; a twin's link is a metal3 line
# 2 um beyond the block's end, and on the nfet side the inputs of the
# inverters and power_down come down beyond that
set pfet_end [row_end pfet_01v8 $pfets]
set nfet_end [row_end nfet_01v8 $nfets]
set room(source_a) [expr {2 * ($axis - $pfet_end - 2.5)}]
set room(sink_b) [expr {2 * ($axis - $nfet_end - 9.5)}]
foreach {key model supply gate net} $blocks {
    lassign [device_size $key] w l nf
    set cell [make_device $model $w $l]
    set width [expr {[dict get $cell x2] - [dict get $cell x1]}]
    for {set fold 1} {$fold < $nf} {incr fold} {
        if {$nf % $fold} continue
        set count [expr {2 * $nf / $fold + 2}]
        if {$count * $width + ($count - 1) * 1.5 <= $room($key)} break
    }
    set count [expr {2 * $nf / $fold + 2}]
    set block_rows($key) $fold
    set block_height($key) [expr {$fold * ([dict get $cell y2] - [dict get $cell y1] + 6.2) - 0.7}]
    set block_x($key) [expr {$axis - ($count * $width + ($count - 1) * 1.5) / 2.0}]
    set block_link($net) [expr {$block_x($key) - 2.0}]
}
load cta

# the inverters' inputs come down beside the sink row to the nfet gate buses,
# which end there; the replica's join main's across the foot of the cell
set inverter_height 0
set inverter_width 0
foreach {model list} [list pfet_01v8 $inverter_pfets nfet_01v8 $inverter_nfets] {
    foreach {inst key d g s b} $list {
        set cell [make_device $model {*}[device_size $key]]
        set inverter_height [expr {max($inverter_height, [dict get $cell y2] - [dict get $cell y1])}]
        set inverter_width [expr {$inverter_width + [dict get $cell x2] - [dict get $cell x1] + 1.5}]
    }
}
set bias_height 0
foreach {inst model key d g s b} $bias_devices {
    set cell [make_device $model {*}[device_size $key]]
    set bias_height [expr {max($bias_height, [dict get $cell y2] - [dict get $cell y1])}]
}
load cta
set inverter_x [expr {$axis - 9.0 - $inverter_width}]
set input_x [expr {min($inverter_x, $block_link(sink_b)) - 2.0}]
foreach net {clamp precharge reset power_down} offset {0 1.5 3.0 4.5} {
    set reach_end($net) [expr {$input_x - $offset}]
}

foreach flip {0 1} {
    array unset local_tracks

    # transistor rows
    set taps_up {}
    set taps_down {}
    lassign [device_row nfet_01v8 $nfets 0 0] nfet_end nfet_top
    set nfet_drain [lindex $direct_taps(out) 0]
    direct_bar out 1
    set nfet_out_y [expr {[lindex $nfet_drain 2] - 0.35}]
    link sink_b
    set ybottom [channel $taps_down -1.5 -1 metal1 metal2 via1 $nfet_gate_front $channel_back \
        {vss clamp precharge reset power_down}]
    array set nfet_gate_tracks [array get channel_tracks]
    set y [channel $taps_up [expr {$nfet_top + 1.5}] 1 metal1 metal2 via1 $channel_front $channel_back]
    set vss_track $channel_tracks(vss)

    # room for CO between the nfet buses and the pfet gates
    set co_y [expr {$y + 1.0 + $co_size / 2.0 + 0.5}]
    set taps_up {}
    set taps_down {}
    set gate_nets [lsort -unique [lmap {inst key d g s b} $pfets {set g}]]
    set pfet_base [expr {$co_y + $co_size / 2.0 + 3.5 + 0.7 * ([llength $gate_nets] + 4)}]

    # the bias row and its buses stand on the nfet gate channel's vss bus,
    # and the inverters' local buses and the compensation capacitors under
    # reset_b above it
    set order [track_order $gate_nets $pfet_gate_front $channel_back {vdd vss}]
    set bias_row_y [expr {$nfet_gate_tracks(vss) + 1.7 + 0.7 * [llength $bias_tracks]}]
    set pfet_base [expr {max($pfet_base, $bias_row_y + $bias_height + 6.0 \
        + max($comp_bias_size, $comp_vbn_size) + 0.7 * [lsearch $order reset_b])}]
    lassign [device_row pfet_01v8 $pfets 0 $pfet_base] pfet_end pfet_top
    set pfet_drain [lindex $direct_taps(out) 0]
    set pfet_out_y [direct_bar out -1]
    direct_bar level_p -1
    direct_bar level_n -1
    link source_a
    channel $taps_down [expr {$pfet_base - 1.5}] -1 metal1 metal2 via1 $pfet_gate_front $channel_back {vdd vss}
    array set pfet_gate_tracks [array get channel_tracks]
    set y [channel $taps_up [expr {$pfet_top + 1.5}] 1 metal1 metal2 via1 $channel_front $channel_back]
    array set pfet_sd_tracks [array get channel_tracks]

    # out: a metal4 strap from the top of MN's drain straight up to MP's, CO
    # beside it with its bottom plate dropped onto the vss bus
    set strap_x [lindex $nfet_drain 0]
    if {abs($strap_x - [lindex $pfet_drain 0]) > 0.005} {error "drains of MP and MN out of line"}
    via1 $strap_x $nfet_out_y
    foreach end [list $nfet_out_y $pfet_out_y] {
        via2 $strap_x $end
        via3 $strap_x $end
    }
    paint_box metal4 [expr {$strap_x - 0.15}] $nfet_out_y [expr {$strap_x + 0.15}] $pfet_out_y
    port_label [expr {$flip ? "outr" : "out"}] metal4 [expr {$strap_x - 0.15}] [expr {$co_y - 0.15}] \
        [expr {$strap_x + 0.15}] [expr {$co_y + 0.15}]

    set co_x [expr {$strap_x + 2.6}]
    set drop_x [lindex [place_cap $co_size co $co_x $co_y] 0]
    paint_box metal4 $strap_x [expr {$co_y - 0.3}] $co_x [expr {$co_y + 0.3}]
    paint_box metal3 [expr {$drop_x - 0.25}] $vss_track [expr {$drop_x + 0.25}] $co_y
    via2 $drop_x $vss_track

    # coupling and reference capacitors, gate nets on the top plates; the
    # replica's bottom plates take the places of top and ref, tied to vss
    # the bottom-plate buses must clear the metal3 of the pfet trunk vias below
    # and the A rows between the halves; 8.5 um over the A rows keeps main's
    # top and in_p off main's source_a, which the replica's twins do not face
    set a_top [expr {$pfet_base - 1.5 + $block_height(source_a)}]
    set cap_row_y [expr {max($y + 10.0, $a_top + 8.5) + $unit_size / 2.0}]
    set taps_up {}
    set taps_down {}
    set x 4.0
    foreach {inst side topnet bottomnet} [list \
        cref_p $cref_size in_p ref cref_n $cref_size in_n ref] {
        lassign [place_cap $side $inst $x $cap_row_y] bx by
        lappend taps_up [list $topnet $x $cap_row_y]
        lappend taps_down [list $bottomnet $bx $by]
        set x [expr {$x + $side + 4.0}]
    }
    set x [expr {$x + $unit_size / 2.0}]
    set count 0
    foreach inst {cs_p cs_n cs_n cs_p} {
        set topnet [expr {$inst eq "cs_p" ? "in_p" : "in_n"}]
        lassign [place_cap $unit_size ${inst}_[incr count] $x $cap_row_y] bx by
        lappend taps_up [list $topnet $x $cap_row_y]
        lappend taps_down [list top $bx $by]
        set x [expr {$x + $unit_size + 4.0}]
    }
    set half [expr {$unit_size / 2.0}]
    channel $taps_down [expr {$cap_row_y - $half - 2.0}] -1 metal4 metal3 via3 {top - ref}
    set y [channel $taps_up [expr {$cap_row_y + $half + 2.0}] 1 metal4 metal3 via3 {in_p - - in_n}]

    # tail array with a ring of dummies, both plates on vss; metal4 on vss
    # between the rows screens a from b
    set columns [llength [lindex $rows 0]]
    set row_count [llength $rows]
    set pitch [expr {$unit_size + 2.0}]
    set array_x0 [expr {2.0 + $pitch / 2.0}]
    set array_y0 [expr {$y + 4.0 + $pitch / 2.0 + 2.0}]
    set sheet_x1 [expr {$array_x0 - $pitch / 2.0 + 0.3}]
    set sheet_y1 [expr {$array_y0 - $pitch / 2.0 + 0.3}]
    set sheet_x2 [expr {$array_x0 + ($columns + 1.5) * $pitch - 0.3}]
    set sheet_y2 [expr {$array_y0 + ($row_count + 1.5) * $pitch - 0.3}]
    paint_box metal3 $sheet_x1 $sheet_y1 $sheet_x2 $sheet_y2
    set count 0
    for {set r -1} {$r <= $row_count} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            set x [expr {$array_x0 + ($c + 1) * $pitch}]
            set y [expr {$array_y0 + ($r + 1) * $pitch}]
            if {$r < 0 || $c < 0 || $r == $row_count || $c == $columns || [lindex $rows $r $c] eq "D"} {
                lassign [place_cap $unit_size dummy_[incr count] $x $y] bx by
                paint_box metal4 [expr {$x + $half - 1.0}] [expr {$y - $half + 1.5}] \
                    [expr {$bx + 0.1}] [expr {$y + $half - 1.5}]
                continue
            }
            set unit [lindex $rows $r $c]
            place_cap $unit_size unit_${unit}_${r}_$c $x $y
            via4 $x $y
        }
    }
    for {set r -1} {$r < $row_count} {incr r} {
        set y [expr {$array_y0 + ($r + 1.5) * $pitch}]
        paint_box metal4 [expr {$sheet_x1 + 0.5}] [expr {$y - 0.25}] [expr {$sheet_x2 - 0.5}] [expr {$y + 0.25}]
        for {set c -1} {$c <= $columns} {incr c} {
            via3 [expr {$array_x0 + ($c + 1) * $pitch}] $y
        }
    }

    # metal5 tracks out to the trunks
    for {set r 0} {$r < $row_count} {incr r} {
        set y [expr {$array_y0 + ($r + 1) * $pitch}]
        set units [lsort -unique [lsearch -all -inline -not [lindex $rows $r] D]]
        if {[llength $units] != 1} {error "row $r mixes tails"}
        set net $unit_net($units)
        set xs [lmap c [lsearch -all [lindex $rows $r] $units] {expr {$array_x0 + ($c + 1) * $pitch}}]
        paint_box metal5 $trunk($net) [expr {$y - 0.8}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.8}]
        via4 $trunk($net) $y
        lappend trunk_ys($net) $y
    }

    # sheet to the vss trunk
    paint_box metal3 $trunk(vss) $sheet_y1 $sheet_x1 [expr {$sheet_y1 + 3.0}]
    via3 $trunk(vss) [expr {$sheet_y1 + 1.5}]
    lappend trunk_ys(vss) [expr {$sheet_y1 + 1.5}]
}
set flip 0

proc rise {x y1 y2} {
    set end [expr {$y2 > $y1 ? $y2 + 0.2 : $y2 - 0.2}]
    paint_box metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $end
    via1 $x $y2
}
proc column {x y1 y2} {
    paint_box metal4 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
}
proc stack {x y} {
    via2 $x $y
    via3 $x $y
}

# a metal4 crossing of the switching buses runs over a vss plate on metal3
proc shield {x} {
    global pfet_gate_tracks
    set low [expr {$pfet_gate_tracks(reset_b) - 0.6}]
    set high [expr {$pfet_gate_tracks(vss) + 0.4}]
    paint_box metal3 [expr {$x - 1.5}] $low [expr {$x + 1.5}] $high
    via2 $x $pfet_gate_tracks(vss)
}

proc supply_taps {taps} {
    global pfet_gate_tracks
    foreach t $taps {
        lassign $t net x y
        rise $x $y $pfet_gate_tracks($net)
    }
}

# a device with its bounding box from (x, y), turned about its centre when
# rotated; returns its taps as {net x y direction}, direction 1 for a tap
# led upwards
proc place_device {model size inst x y rotated d g s b} {
    lassign $size w l nf
    set cell [make_device $model $w $l $nf]
    load cta
    dict with cell {
        set ox [expr {$x - $x1}]
        set oy [expr {$y - $y1}]
        box values [u $ox] [u $oy] [u $ox] [u $oy]
        getcell $name child 0 0
        if {$rotated} {
            upsidedown
            sideways
        }
        identify $inst
        set taps {}
        set i 0
        foreach contact $contacts {
            lappend taps [list [expr {$i % 2 ? $d : $s}] [expr {$ox + $contact}] [expr {$oy + $sd_y - 0.2}] 1]
            incr i
        }
        lappend taps [list $g [expr {$ox + $gate_x}] [expr {$oy + $gate_y}] -1]
        lappend taps [list $b [expr {$ox + $ring}] $oy 1]
        if {!$rotated} {return $taps}
        set cx [expr {$x + ($x2 - $x1) / 2.0}]
        set cy [expr {$y + ($y2 - $y1) / 2.0}]
        return [lmap t $taps {
            lassign $t net tx ty direction
            list $net [expr {2 * $cx - $tx}] [expr {2 * $cy - $ty}] [expr {-$direction}]
        }]
    }
}

proc bus {x1 x2 y} {
    paint_box metal2 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}]
}

# a source block: rows of a dummy at each end and main's units (M)
# alternating with the replica's (R), which are main's turned about the
# block's centre, so the twins' drains, buses and links match by that turn;
# in each row main's drain bus lies above the units and the replica's below,
# each between the units and a supply bus, then the gate buses, and a supply
# bus over the top, so every gate bus has a supply bus beyond it; main's
# drain buses meet on the link at the left end, the replica's on the right,
# the gate buses on the axis, and the supply buses on ties at both ends that
# reach the channel's supply bus at y_supply
proc source_block {key model supply gate net y0 y_supply} {
    global axis block_x block_link block_rows link_y
    lassign [device_size $key] w l nf
    set cell [make_device $model $w $l]
    set width [expr {[dict get $cell x2] - [dict get $cell x1]}]
    set height [expr {[dict get $cell y2] - [dict get $cell y1]}]
    set replica ${net}_replica
    set rows $block_rows($key)
    set left $block_link($net)
    set right [expr {2 * $axis - $left}]
    set tie [expr {$left + 1.0}]
    set count 0
    set ties {}
    for {set r 0} {$r < $rows} {incr r} {
        set base [expr {$y0 + $r * ($height + 6.2)}]
        set track(b3) $base
        set track(b2) [expr {$base + 0.7}]
        set track(b1) [expr {$base + 1.4}]
        set bottom [expr {$base + 2.4}]
        set track(t1) [expr {$bottom + $height + 1.0}]
        set track(t2) [expr {$track(t1) + 0.7}]
        set track(t3) [expr {$track(t1) + 1.4}]
        set track(t4) [expr {$track(t1) + 2.1}]
        if {$r == 0} {set first $track(b3)}
        set units D
        for {set i 0} {$i < $nf / $rows} {incr i} {lappend units M R}
        lappend units D
        set taps {}
        set x $block_x($key)
        set index 0
        foreach unit $units {
            set rotated [expr {$unit eq "R" || ($unit eq "D" && $index > 0)}]
            switch $unit {
                D {set nets [list $supply $supply $supply $supply]}
                M {set nets [list $net $gate $supply $supply]}
                R {set nets [list $replica $gate $supply $supply]}
            }
            lappend taps {*}[place_device $model [list $w $l 1] ${key}_[incr count] $x $bottom $rotated {*}$nets]
            set x [expr {$x + $width + 1.5}]
            incr index
        }

        # dummy gates sit on the supply bus of their side
        array set row {t1 {} t2 {} t3 {} b1 {} b2 {} b3 {}}
        foreach t $taps {
            lassign $t tnet tx ty direction
            set side [expr {$direction > 0 ? "t" : "b"}]
            set level [expr {$tnet eq $supply ? 2 : $tnet eq $gate ? 3 : 1}]
            rise $tx $ty $track($side$level)
            lappend row($side$level) $tx
        }
        bus $left [tcl::mathfunc::max {*}$row(t1)] $track(t1)
        bus [tcl::mathfunc::min {*}$row(b1)] $right $track(b1)
        foreach level {t2 b2 t4} {bus $tie [expr {2 * $axis - $tie}] $track($level)}

        # over a block standing on its channel, the top supply bus runs on past
        # both links, as the channel's supply bus does under the block, because
        # main's link ends at the top and the replica's at the bottom
        if {$r == $rows - 1 && $y_supply < $y0} {
            bus [expr {$left - 1.5}] [expr {$right + 1.5}] $track(t4)
        }
        foreach level {t3 b3} {
            bus [tcl::mathfunc::min $axis {*}$row($level)] [tcl::mathfunc::max $axis {*}$row($level)] $track($level)
            via2 $axis $track($level)
        }
        via2 $left $track(t1)
        via2 $right $track(b1)
        lappend ties $track(b2) $track(t2) $track(t4)
    }

    # a block hung under its channel takes a supply bus under its bottom row
    # as well, to answer the top row's
    if {$y_supply > $y0} {
        set y [expr {$y0 - 0.7}]
        bus $tie [expr {2 * $axis - $tie}] $y
        lappend ties $y
    }

    # links of the twins up to the switches' links, supply ties at both ends,
    # gate buses joined on the axis
    set low [expr {min($first, $link_y($net)) - 0.3}]
    set high [expr {max($track(t3), $link_y($net)) + 0.3}]
    foreach x [list $left $right] {
        paint_box metal3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    }
    set low [tcl::mathfunc::min $y_supply {*}$ties]
    set high [tcl::mathfunc::max $y_supply {*}$ties]
    foreach x [list $tie [expr {2 * $axis - $tie}]] {
        paint_box metal3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
        foreach y [list $y_supply {*}$ties] {via2 $x $y}
    }
    paint_box metal3 [expr {$axis - 0.2}] $first [expr {$axis + 0.2}] $track(t3)
    return [list bottom $first top $track(t3) supply $track(t4)]
}

# reset sources on the axis, the A rows on the pfet gate channel and the B
# rows hung under the nfet gate channel, where only its vss bus reaches the axis
array set row_a [source_block source_a pfet_01v8 vdd bias_gate source_a \
    [expr {$pfet_base - 1.5}] $pfet_gate_tracks(vdd)]
set y [expr {$nfet_gate_tracks(vss) - 0.7 - $block_height(sink_b)}]
array set row_b [source_block sink_b nfet_01v8 vss vbn_gate sink_b $y $nfet_gate_tracks(vss)]
set ybottom [expr {min($ybottom, $y - 1.5)}]
set bias_y $row_a(bottom)
set vbn_x $axis
set cap_y [expr {$pfet_gate_tracks(reset_b) - 2.0 - max($comp_bias_size, $comp_vbn_size) / 2.0}]

# bias row right of the axis, its devices turned over so that sources and
# drains drop to the buses under it; each gate comes down on metal3, and vdd
# joins the pfet gate channel's beyond the row's end
set x [expr {$axis + 1.5}]
set taps {}
foreach {inst model key d g s b} $bias_devices {
    set cell [make_device $model {*}[device_size $key]]
    load cta
    lappend taps {*}[place_device $model [device_size $key] $inst $x $bias_row_y 1 $d $g $s $b]
    set x [expr {$x + [dict get $cell x2] - [dict get $cell x1] + 1.5}]
    set right_of($inst) [expr {$x - 0.75}]
}
set bias_end $x
set bias_track(vss) $nfet_gate_tracks(vss)
set i 0
foreach net $bias_tracks {
    set bias_track($net) [expr {$bias_row_y - 1.0 - 0.7 * $i}]
    set bias_xs($net) {}
    incr i
}
foreach t $taps {
    lassign $t net x y direction
    set track $bias_track($net)
    if {$direction < 0} {
        rise $x $y $track
    } else {
        # a via on the gate contact itself would come too close to the drain
        # and source strips of the short devices
        paint_box metal1 [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.5}]
        set y [expr {$y + 0.5}]
        via1 $x $y
        via2 $x $y
        paint_box metal3 [expr {$x - 0.15}] $track [expr {$x + 0.15}] $y
        via2 $x $track
    }
    if {$net ne "vss"} {lappend bias_xs($net) $x}
}

# ends: vbn_gate onto the axis line, bias_gate up to the A rows' gate bus
# beside hold_bias, power_down to the replica's nfet gate bus, vdd up to the
# pfet gate channel
set bias_gate_x $right_of(hold_bias)
set power_down_x [expr {2 * $axis - $reach_end(power_down)}]
lappend bias_xs(vbn_gate) $axis
lappend bias_xs(bias_gate) $bias_gate_x
lappend bias_xs(power_down) $power_down_x
lappend bias_xs(vdd) $bias_end
foreach net $bias_tracks {
    bus [tcl::mathfunc::min {*}$bias_xs($net)] [tcl::mathfunc::max {*}$bias_xs($net)] $bias_track($net)
}
set x [tcl::mathfunc::max {*}$bias_xs(bias)]
port_label bias metal2 [expr {$x - 0.5}] [expr {$bias_track(bias) - 0.15}] $x [expr {$bias_track(bias) + 0.15}]

stack $axis $bias_track(vbn_gate)
column $axis $row_b(top) $cap_y
via3 $axis $row_b(top)

stack $bias_gate_x $bias_track(bias_gate)
column $bias_gate_x $bias_track(bias_gate) $bias_y
stack $bias_gate_x $bias_y
bus $axis $bias_gate_x $bias_y
shield $bias_gate_x

via2 $bias_end $bias_track(vdd)
paint_box metal3 [expr {$bias_end - 0.25}] $bias_track(vdd) [expr {$bias_end + 0.25}] $pfet_gate_tracks(vdd)
via2 $bias_end $pfet_gate_tracks(vdd)

foreach flip {0 1} {
    column $reach_end(power_down) $nfet_gate_tracks(power_down) $bias_track(power_down)
    stack $reach_end(power_down) $nfet_gate_tracks(power_down)
}
set flip 0
stack $power_down_x $bias_track(power_down)

# vbn_local compensation capacitor, its reset_b plate led round to the bus
set x [expr {$vbn_x + 3.0 + $comp_vbn_size / 2.0}]
lassign [place_cap $comp_vbn_size comp_vbn $x $cap_y] bx by
paint_box metal4 [expr {$vbn_x - 0.25}] [expr {$cap_y - 0.25}] $x [expr {$cap_y + 0.25}]
set turn_x [expr {$bx + 1.5}]
set turn_y [expr {$by - 1.0}]
column $bx $turn_y $by
paint_box metal4 [expr {$bx - 0.25}] [expr {$turn_y - 0.25}] [expr {$turn_x + 0.25}] [expr {$turn_y + 0.25}]
column $turn_x $turn_y $pfet_gate_tracks(reset_b)
stack $turn_x $pfet_gate_tracks(reset_b)

# inverters under the buses they drive, inputs tapped on local buses below
# a tall bias capacitor takes them lower, so that its bottom-plate tap on the
# reset bus stays clear of its own contacts
set inverter_y [expr {min($pfet_gate_tracks(reset_b) - 1.5 - $inverter_height, \
    $cap_y - $comp_bias_size / 2.0 + 1.0)}]
set taps_up {}
set taps_down {}
lassign [device_row pfet_01v8 $inverter_pfets $inverter_x $inverter_y] x
device_row nfet_01v8 $inverter_nfets $x $inverter_y
supply_taps $taps_up
set saved_local $local_nets
set local_nets {reset clamp precharge}
array unset local_tracks
channel $taps_down [expr {$inverter_y - 1.5}] -1 metal1 metal2 via1
set local_nets $saved_local

# inputs down to the nfet gate buses on metal4; the replica's buses carry the
# same columns, cut short, so the sink links on both sides cross alike
foreach net {clamp precharge reset} {
    lassign [lindex $local_tracks($net) 0] y x1 x2
    set x $reach_end($net)
    paint_box metal2 $x [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
    stack $x $y
    foreach flip {0 1} {
        column $x $nfet_gate_tracks($net) $y
        stack $x $nfet_gate_tracks($net)
    }
    set flip 0
    set local_y($net) $y
    set local_end($net) $x2
}

# bias compensation capacitor between the inverters and the axis
set comp_x [expr {$axis - 3.2 - $comp_bias_size / 2.0}]
lassign [place_cap $comp_bias_size comp_bias $comp_x $cap_y] bx by
column $comp_x $cap_y $bias_y
stack $comp_x $bias_y
shield $comp_x
paint_box metal2 $local_end(reset) [expr {$local_y(reset) - 0.15}] $bx [expr {$local_y(reset) + 0.15}]
column $bx $local_y(reset) $by
stack $bx $local_y(reset)

# port nets that no shared device needs, joined across on metal3
set y [expr {$ybottom - 1.0}]
foreach net $shared_nets {
    set y [expr {$y - 1.0}]
    paint_box metal3 $trunk($net) [expr {$y - 0.25}] [expr {2 * $axis - $trunk($net)}] [expr {$y + 0.25}]
    via3 $trunk($net) $y
    via3 [expr {2 * $axis - $trunk($net)}] $y
    lappend trunk_ys($net) $y
}

# trunks, each only as long as its taps, and port labels on main's side
foreach flip {0 1} {
    foreach net [concat $wide_nets $narrow_nets] {
        set y1 [tcl::mathfunc::min {*}$trunk_ys($net)]
        set y2 [tcl::mathfunc::max {*}$trunk_ys($net)]
        paint_box metal4 [expr {$trunk($net) - 0.25}] [expr {$y1 - 0.25}] \
            [expr {$trunk($net) + 0.25}] [expr {$y2 + 0.25}]
        if {!$flip && $net in $ports} {
            port_label $net metal4 [expr {$trunk($net) - 0.25}] [expr {$y1 - 0.25}] \
                [expr {$trunk($net) + 0.25}] [expr {$y1 + 0.25}]
        }
    }

    # the replica's top and ref trunks tied to vss
    if {$flip} {
        foreach net {top ref} {
            set y [tcl::mathfunc::min {*}$trunk_ys($net)]
            paint_box metal4 $trunk($net) [expr {$y - 0.25}] $trunk(vss) [expr {$y + 0.25}]
        }
    }
}
set flip 0

select top cell
gds write $output/cta.gds
quit -noprompt
