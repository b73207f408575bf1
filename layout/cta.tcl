# usage: magic -dnull -noconsole -rcfile sky130A.magicrc layout/cta.tcl OUTPUT_DIR

# capacitor units
set unit_size 11
set ct_a_units 9
set ct_b_units 14
set cs_units 2
set co_size 4.5
set cref_size 2.1
set comp_size 2.5

# device sizes (w l), from spice/cta.spice
array set size {
    mp            {20 1}
    mn            {20 1}
    mpd           {1 2}
    mnd           {1 2}
    level_switch  {1 0.15}
    level_switch_np {1 0.15}
    clamp         {1 0.15}
    clamp_np      {6 0.15}
    pre_n         {1 0.15}
    pre_p         {2 0.15}
    source_a      {48 1}
    switch_a      {4 0.25}
    sink_b        {16 2}
    switch_b      {2 0.15}
    park          {1 0.15}
    bias_p        {4 1}
    bias_unit     {2 2}
    inv_p         {1 0.25}
    inv_n         {0.42 0.15}
}

set output [lindex $argv end]
if {![file isdirectory $output]} {set output build/layout}
file mkdir $output

# pfets: name size d g s b (mp and mp_replica in two halves each, abba, with
# the out switches beside them)
# level_switch_np and clamp_np sit in their own wells on vpre_n
set pfets {
    mp_1 mp/2 out in_p a a
    mp_replica_1 mp/2 outr in_p_replica a_replica a_replica
    mp_replica_2 mp/2 outr in_p_replica a_replica a_replica
    mp_2 mp/2 out in_p a a
    pre_p pre_p out precharge_b vout vdd
    pre_p_replica pre_p outr precharge_b vout vdd
    mpd mpd level_p vpre_p a a
    mpd_replica mpd level_p_replica vpre_p a_replica a_replica
    switch_a switch_a a reset_b source_a vdd
    switch_a_replica switch_a a_replica reset_b source_a_replica vdd
    source_a_1 source_a/4 source_a bias vdd vdd
    source_a_2 source_a/4 source_a bias vdd vdd
    source_a_3 source_a/4 source_a bias vdd vdd
    source_a_4 source_a/4 source_a bias vdd vdd
    source_a_replica_1 source_a/4 source_a_replica bias vdd vdd
    source_a_replica_2 source_a/4 source_a_replica bias vdd vdd
    source_a_replica_3 source_a/4 source_a_replica bias vdd vdd
    source_a_replica_4 source_a/4 source_a_replica bias vdd vdd
    bias_diode bias_p bias bias vdd vdd
    bias_copy bias_p vbn_local bias vdd vdd
    level_switch_np level_switch_np level_n reset_b vpre_n vpre_n
    level_switch_np_replica level_switch_np level_n_replica reset_b vpre_n vpre_n
    clamp_np clamp_np in_n clamp_b vpre_n vpre_n
    clamp_np_replica clamp_np in_n_replica clamp_b vpre_n vpre_n
    inv_reset_p inv_p reset_b reset vdd vdd
    inv_clamp_p inv_p clamp_b clamp vdd vdd
    inv_precharge_p inv_p precharge_b precharge vdd vdd
}
set nfets {
    mn_1 mn/2 out in_n b vss
    mn_replica_1 mn/2 outr in_n_replica b_replica vss
    mn_replica_2 mn/2 outr in_n_replica b_replica vss
    mn_2 mn/2 out in_n b vss
    pre_n pre_n out precharge vout vss
    pre_n_replica pre_n outr precharge vout vss
    mnd mnd level_n vpre_n b vss
    mnd_replica mnd level_n_replica vpre_n b_replica vss
    switch_b switch_b b reset sink_b vss
    switch_b_replica switch_b b_replica reset sink_b_replica vss
    sink_b sink_b sink_b vbn_local vss vss
    sink_b_replica sink_b sink_b_replica vbn_local vss vss
    bias_unit bias_unit vbn_local vbn_local vss vss
    park_a park a power_down vout vss
    park_b park b power_down vout vss
    park_a_replica park a_replica power_down vout vss
    park_b_replica park b_replica power_down vout vss
    level_switch_p level_switch level_p reset vpre_p vss
    level_switch_p_replica level_switch level_p_replica reset vpre_p vss
    level_switch_nn level_switch level_n reset vpre_n vss
    level_switch_nn_replica level_switch level_n_replica reset vpre_n vss
    clamp_p clamp in_p clamp vpre_p vss
    clamp_p_replica clamp in_p_replica clamp vpre_p vss
    clamp_nn clamp in_n clamp vpre_n vss
    clamp_nn_replica clamp in_n_replica clamp vpre_n vss
    inv_reset_n inv_n reset_b reset vss vss
    inv_clamp_n inv_n clamp_b clamp vss vss
    inv_precharge_n inv_n precharge_b precharge vss vss
}

# trunks on metal4 at the left, spaced wider where a metal5 track lands
# in_p and in_n stay apart, with quiet trunks between
set ports {top ref out outr vpre_p vpre_n vout bias reset clamp precharge power_down vdd vss}
set wide_nets {in_p top in_p_replica ref a a_replica b b_replica in_n_replica vss in_n}
set narrow_nets {vdd vpre_p vpre_n vout bias reset clamp precharge power_down
    reset_b clamp_b precharge_b vbn_local source_a source_a_replica
    sink_b sink_b_replica level_p level_n level_p_replica level_n_replica}

# out and outr stay local to the drains, out switches and CO, on their own tracks
set local_nets {out outr}
set channel_front {out vss vdd outr vout}
# the gate nets go last, each with an empty track before it, because a long
# neighbour such as clamp_b or level_n kicks one gate and not its replica
set channel_back {- in_p - in_p_replica - in_n - in_n_replica}

proc u {x} {return [expr {round($x * 200)}]}
proc um {x} {return [expr {$x / 200.0}]}

proc paint_box {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
        [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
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
proc make_device {model w l} {
    global cells
    set key $model/$w/$l
    if {[info exists cells($key)]} {return $cells($key)}
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf 1 topc 0 botc 1 guard 1 viagl 100 full_metal 1]
    load $name
    set diff [expr {[string match nfet* $model] ? "ndiffc" : "pdiffc"}]
    set tap [expr {[string match nfet* $model] ? "psubdiffcont" : "nsubdiffcont"}]
    lassign [bbox_of $diff] dx1 dy1 dx2 dy2
    lassign [bbox_of polycont] gx1 gy1 gx2 gy2
    lassign [bbox_of $tap] tx1 ty1 tx2 ty2
    select top cell
    lassign [lmap v [box values] {um $v}] bx1 by1 bx2 by2
    set cells($key) [dict create name $name \
        left [expr {$dx1 + 0.085}] right [expr {$dx2 - 0.085}] sd_y $dy2 \
        gate_y [expr {($gy1 + $gy2) / 2}] ring [expr {$tx1 + 0.085}] \
        x1 $bx1 y1 $by1 x2 $bx2 y2 $by2]
    return $cells($key)
}

proc device_size {key} {
    global size
    if {[regexp {^(.*)/([0-9]+)$} $key -> base parts]} {
        lassign $size($base) w l
        return [list [expr {$w / double($parts)}] $l]
    }
    return $size($key)
}

# one row of devices, gates tapped below and the rest above
proc device_row {model devices x0 y0} {
    global taps_up taps_down
    set x $x0
    set top $y0
    foreach {inst key d g s b} $devices {
        lassign [device_size $key] w l
        set cell [make_device $model $w $l]
        load cta
        dict with cell {
            set cx [expr {$x - $x1}]
            set cy [expr {$y0 - $y1}]
            box values [u $cx] [u $cy] [u $cx] [u $cy]
            getcell $name child 0 0
            identify $inst
            lappend taps_up [list $s [expr {$cx + $left}] [expr {$cy + $sd_y - 0.2}]]
            lappend taps_up [list $d [expr {$cx + $right}] [expr {$cy + $sd_y - 0.2}]]
            lappend taps_up [list $b [expr {$cx + $ring}] $cy]
            lappend taps_down [list $g $cx [expr {$cy + $gate_y}]]
            set x [expr {$cx + $x2 + 1.5}]
            set top [expr {max($top, $cy + $y2)}]
        }
    }
    return [list $x $top]
}

# horizontal buses, one for each net, joined to its trunk; local nets get a bus
# alone, and their tracks are kept in local_tracks
proc channel {taps y0 direction stub bus tap_via {front {}} {back {}}} {
    global trunk trunk_ys local_nets local_tracks channel_tracks
    array unset channel_tracks
    set present [lsort -unique [lmap t $taps {lindex $t 0}]]
    set nets {}
    foreach net $front {if {$net in $present || $net eq "-"} {lappend nets $net}}
    foreach net $present {if {$net ni $front && $net ni $back} {lappend nets $net}}
    set blank 0
    foreach net $back {
        if {$net eq "-"} {set blank 1; continue}
        if {$net ni $present || $net in $front} continue
        if {$blank} {lappend nets -}
        lappend nets $net
        set blank 0
    }
    set pitch [expr {$bus eq "metal2" ? 0.7 : 1.0}]
    set width [expr {$bus eq "metal2" ? 0.3 : 0.5}]
    set stub_width [expr {$stub eq "metal1" ? 0.26 : 0.5}]
    set track 0
    foreach net $nets {
        if {$net eq "-"} {incr track; continue}
        set y [expr {$y0 + $direction * $track * $pitch}]
        set local [expr {$net in $local_nets}]
        set channel_tracks($net) $y
        set xs [expr {$local ? {} : [list $trunk($net)]}]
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
        if {$bus eq "metal2"} {via2 $trunk($net) $y}
        via3 $trunk($net) $y
        lappend trunk_ys($net) $y
        incr track
    }
    return [expr {$y0 + $direction * ($track - 1) * $pitch}]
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

# transistor rows
set taps_up {}
set taps_down {}
lassign [device_row nfet_01v8 $nfets 0 0] nfet_end nfet_top
set ybottom [channel $taps_down -1.5 -1 metal1 metal2 via1 {} $channel_back]
set y [channel $taps_up [expr {$nfet_top + 1.5}] 1 metal1 metal2 via1 $channel_front $channel_back]
set vss_track $channel_tracks(vss)

# room for CO and CO' between the nfet buses and the pfet gates
set co_y [expr {$y + 1.0 + $co_size / 2.0 + 0.5}]
set taps_up {}
set taps_down {}
set gate_nets [lsort -unique [lmap {inst key d g s b} $pfets {set g}]]
set pfet_base [expr {$co_y + $co_size / 2.0 + 3.5 + 0.7 * ([llength $gate_nets] + 4)}]
lassign [device_row pfet_01v8 $pfets 0 $pfet_base] pfet_end pfet_top
channel $taps_down [expr {$pfet_base - 1.5}] -1 metal1 metal2 via1 {} $channel_back
set y [channel $taps_up [expr {$pfet_top + 1.5}] 1 metal1 metal2 via1 $channel_front $channel_back]

# coupling and reference capacitors, main beside replica
proc make_cap {side} {
    global capcells
    if {![info exists capcells($side)]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
        load $name
        lassign [bbox_of mimcap] mx1 my1 mx2 my2
        lassign [bbox_of via3] vx1 vy1 vx2 vy2
        set capcells($side) [dict create name $name \
            cx [expr {($mx1 + $mx2) / 2}] cy [expr {($my1 + $my2) / 2}] \
            half [expr {$side / 2.0}] bottom_x [expr {($vx1 + $vx2) / 2}] bottom_y $vy1 \
            m3_left [expr {$mx1 - 0.2}] m3_right [expr {$vx2 + 0.02}]]
        load cta
    }
    return $capcells($side)
}

proc place_cap {side inst x y} {
    set cell [make_cap $side]
    load cta
    dict with cell {
        set ox [expr {$x - $cx}]
        set oy [expr {$y - $cy}]
        box values [u $ox] [u $oy] [u $ox] [u $oy]
        getcell $name child 0 0
        identify $inst
        return [list [expr {$ox + $bottom_x}] [expr {$oy + $bottom_y}] [expr {$x + $half}]]
    }
}

# out and outr: a metal3 strap from the nfet bus to the pfet bus, CO beside it
# with its bottom plate dropped onto the vss bus; the strap of out sits at the
# left end of the out buses and that of outr at the right end of the outr buses
foreach net $local_nets inst {co co_replica} end {left right} {
    set tracks $local_tracks($net)
    set xs [concat {*}[lmap t $tracks {lrange $t 1 2}]]
    set strap_x [expr {$end eq "left" ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
    set ys [lmap t $tracks {lindex $t 0}]
    foreach t $tracks {
        lassign $t ty tx1 tx2
        paint_box metal2 [expr {min($tx1, $strap_x)}] [expr {$ty - 0.15}] \
            [expr {max($tx2, $strap_x)}] [expr {$ty + 0.15}]
        via2 $strap_x $ty
    }
    paint_box metal3 [expr {$strap_x - 0.2}] [tcl::mathfunc::min {*}$ys] \
        [expr {$strap_x + 0.2}] [tcl::mathfunc::max {*}$ys]
    box values [u [expr {$strap_x - 0.2}]] [u [expr {$co_y - 0.2}]] \
        [u [expr {$strap_x + 0.2}]] [u [expr {$co_y + 0.2}]]
    label $net c metal3
    port make

    # capm keeps 1.34 um from any other metal3 (capm.11)
    set co_x [expr {$strap_x + 4.2}]
    place_cap $co_size $inst $co_x $co_y
    paint_box metal4 [expr {$strap_x - 0.25}] [expr {$co_y - 1.0}] $co_x [expr {$co_y + 1.0}]
    via3 $strap_x $co_y
    set drop_x [expr {$co_x + 3.5}]
    paint_box metal3 [expr {$drop_x - 0.25}] $vss_track [expr {$drop_x + 0.25}] $co_y
    via2 $drop_x $vss_track
}

set coupling {
    cs_p top in_p cs_p_replica in_p_replica vss
    cs_n top in_n cs_n_replica in_n_replica vss
}
set half_order {}
for {set k 0} {$k < $cs_units / 2} {incr k} {
    lappend half_order cs_p cs_p_replica cs_n cs_n_replica
}
set order [concat $half_order [lreverse $half_order]]
foreach {inst topnet bottomnet} $coupling {
    set cap_nets($inst) [list $topnet $bottomnet]
}
# the bottom-plate buses must clear the metal3 of the pfet trunk vias below
set cap_row_y [expr {$y + 10.0 + $unit_size / 2.0}]
set taps_up {}
set taps_down {}
# small capacitors at the left end, so ref, bias and vbn_local stay short and
# away from top; a parasitic from ref to top would kick the column at the transfer
set x 4.0
foreach {inst side topnet bottomnet} [list \
    cref_p $cref_size ref in_p cref_p_replica $cref_size in_p_replica vss \
    cref_n $cref_size ref in_n cref_n_replica $cref_size in_n_replica vss \
    comp_bias $comp_size bias reset comp_vbn $comp_size vbn_local reset_b] {
    lassign [place_cap $side $inst $x $cap_row_y] bx by
    lappend taps_up [list $topnet $x $cap_row_y]
    lappend taps_down [list $bottomnet $bx $by]
    set x [expr {$x + $side + 4.0}]
}
set x [expr {$x + $unit_size / 2.0}]
set count 0
foreach inst $order {
    lassign $cap_nets($inst) topnet bottomnet
    lassign [place_cap $unit_size ${inst}_[incr count] $x $cap_row_y] bx by
    lappend taps_up [list $topnet $x [expr {$cap_row_y}]]
    lappend taps_down [list $bottomnet $bx $by]
    set x [expr {$x + $unit_size + 4.0}]
}
set half [expr {$unit_size / 2.0}]
channel $taps_down [expr {$cap_row_y - $half - 2.0}] -1 metal4 metal3 via3 \
    {in_p - in_p_replica vss in_n_replica - in_n}
set y [channel $taps_up [expr {$cap_row_y + $half + 2.0}] 1 metal4 metal3 via3 {top bias vbn_local ref}]

# tail array: rows main, replica, replica, main, each point-symmetric with its
# partner, and a ring of dummies with both plates on vss
# the single unit of CT_A takes the centre column, so CT_A needs an odd count
# and CT_B an even one; CO and CO' sit at the drains, and dummies hold their
# places in the centre column
if {$ct_a_units % 2 == 0 || $ct_b_units % 2} {error "CT_A units must be odd and CT_B units even"}
set a_per_row [expr {($ct_a_units - 1) / 2}]
set b_per_row [expr {$ct_b_units / 2}]
set columns [expr {$a_per_row + $b_per_row + 1}]
set center [expr {$columns / 2}]
proc row_pattern {single a b} {
    global a_per_row b_per_row center
    set others [expr {$a_per_row + $b_per_row}]
    set row {}
    for {set k 0} {$k < $others} {incr k} {
        if {$k == $center} {lappend row $single}
        lappend row [expr {($k + 1) * $a_per_row / $others > $k * $a_per_row / $others ? $a : $b}]
    }
    return $row
}
set rows [list \
    [row_pattern D A B] \
    [row_pattern D a b] \
    [lreverse [row_pattern a a b]] \
    [lreverse [row_pattern A A B]]]
array set unit_net {A a B b a a_replica b b_replica}
array set unit_track {A 3.2 B -3.2 a 3.2 b -3.2}

set pitch [expr {$unit_size + 2.0}]
set array_x0 [expr {2.0 + $pitch / 2.0}]
set array_y0 [expr {$y + 4.0 + $pitch / 2.0 + 2.0}]
set row_count [llength $rows]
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
        via4 $x [expr {$y + $unit_track($unit)}]
    }
}

# metal5 tracks out to the trunks
for {set r 0} {$r < $row_count} {incr r} {
    set y [expr {$array_y0 + ($r + 1) * $pitch}]
    foreach unit [lsort -unique [lindex $rows $r]] {
        if {$unit eq "D"} continue
        set net $unit_net($unit)
        set ty [expr {$y + $unit_track($unit)}]
        set xs [lmap c [lsearch -all [lindex $rows $r] $unit] {expr {$array_x0 + ($c + 1) * $pitch}}]
        paint_box metal5 $trunk($net) [expr {$ty - 0.8}] [tcl::mathfunc::max {*}$xs] [expr {$ty + 0.8}]
        via4 $trunk($net) $ty
        lappend trunk_ys($net) $ty
    }
}

# sheet to the vss trunk
paint_box metal3 $trunk(vss) [expr {$sheet_y1}] $sheet_x1 [expr {$sheet_y1 + 3.0}]
via3 $trunk(vss) [expr {$sheet_y1 + 1.5}]
lappend trunk_ys(vss) [expr {$sheet_y1 + 1.5}]

# trunks, each only as long as its taps, and port labels
foreach net [concat $wide_nets $narrow_nets] {
    set y1 [tcl::mathfunc::min {*}$trunk_ys($net)]
    set y2 [tcl::mathfunc::max {*}$trunk_ys($net)]
    paint_box metal4 [expr {$trunk($net) - 0.25}] [expr {$y1 - 0.25}] \
        [expr {$trunk($net) + 0.25}] [expr {$y2 + 0.25}]
    if {$net in $ports} {
        box values [u [expr {$trunk($net) - 0.25}]] [u [expr {$y1 - 0.25}]] \
            [u [expr {$trunk($net) + 0.25}]] [u [expr {$y1 + 0.25}]]
        label $net c metal4
        port make
    }
}

select top cell
gds write $output/cta.gds
quit -noprompt
