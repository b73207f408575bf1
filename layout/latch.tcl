# latch layout, mirror-symmetric about the tail devices: an nfet row with its
# gates below and a pfet row with its gates above, both facing one channel of
# met2 tracks for their diffusion nets, and met3 lines joining the channels.
# Run from the project root with the kit's magicrc; writes build/layout/latch.gds

set out build/layout
file mkdir $out
cellname create latch
load latch
snap internal

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# device rows
# name, l, w, left and right diffusion nets, gate net, x from the axis; the
# tail device is drawn as two halves so that tail sits on both sides of it
set nrow {
    MIN2 0.15 0.42 clock vss strobe_b -14.155
    MIN1 0.15 0.42 strobe_b vss strobe -12.825
    MN2 0.15 0.6 vss setstack setb -11.495
    MN1 0.15 0.6 setstack dout doutb -10.165
    M3 0.3 1 setb pdrain resetb -8.76
    M1A 1.5 2 pdrain tail pgate -6.68
    M2A 1.5 2 tail ndrain ngate -4.0
    MSN1 0.15 0.42 inp pgate strobe_b -1.995
    MTA 0.15 1 vss tail clock -0.665
    MTB 0.15 1 tail vss clock 0.665
    MSN2 0.15 0.42 ngate inn strobe_b 1.995
    M2B 1.5 2 ndrain tail ngate 4.0
    M1B 1.5 2 tail pdrain pgate 6.68
    M4 0.3 1 ndrain resetb setb 8.76
    MN3 0.15 0.6 doutb resetstack dout 10.165
    MN4 0.15 0.6 resetstack vss resetb 11.495
}
set prow {
    MIP2 0.25 0.84 clock vdd strobe_b -14.155
    MIP1 0.15 0.42 strobe_b vdd strobe -12.825
    MP2 0.25 0.42 vdd dout doutb -11.495
    MP1 0.25 0.42 dout vdd setb -10.165
    M5 0.15 1 vdd setb resetb -7.315
    M7 0.15 0.42 vdd setb clock -5.985
    M9 0.15 0.42 vdd pdrain clock -4.655
    MSP1 0.15 0.42 inp pgate strobe -1.995
    MSP2 0.15 0.42 ngate inn strobe 1.995
    M10 0.15 0.42 ndrain vdd clock 4.655
    M8 0.15 0.42 resetb vdd clock 5.985
    M6 0.15 1 resetb vdd setb 7.315
    MP3 0.25 0.42 vdd doutb resetb 10.165
    MP4 0.25 0.42 doutb vdd dout 11.495
}

# tracks, bottom up: nfet gates (g), diffusion nets of both rows (m), pfet
# gates (h); "a|b" shares a track between nets on either side of the axis,
# and the gate nets of the pair lie between vss shields on tracks of equal
# length
set tracks(g) {dout doutb setb resetb strobe clock strobe_b shield pgate ngate shield}
set tracks(m) {vss tail setstack resetstack dout doutb shield pgate|ngate shield inp|inn pdrain ndrain strobe_b clock setb resetb vdd}
set tracks(h) {clock strobe setb resetb strobe_b dout doutb}

set pitch 0.7
set half 0.17
set centre 15.0

# y of rails, tracks and rows
set yvss 2.6
set y [expr {$yvss + 1.2}]
foreach channel {g m h} {
    if {$channel eq "m"} {
        set ynrow [expr {$y + 0.95}]
        set y [expr {$ynrow + 1.3}]
    } elseif {$channel eq "h"} {
        set yprow [expr {$y + 1.2}]
        set y [expr {$yprow + 1.45}]
    }
    foreach entry $tracks($channel) {
        foreach name [split $entry |] { set track($channel,$name) $y }
        if {$entry eq "shield"} { lappend shields($channel) $y }
        set y [expr {$y + $pitch}]
    }
}
set yvdd [expr {$y + 0.2}]
set track(r,vss) [expr {$yvss + 0.3}]
set track(r,vdd) [expr {$yvdd + 0.3}]

# the generator places a cell by its lower left corner and centres the cell on
# its bounding box, so it is placed again by its origin, shifted by the offset
# of the device centre: 0.155 um for an nfet and 0.18 um for a pfet, away from
# the side of its gate contact
proc generate {device name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set def [lindex [what -list] 2 0 1]
    delete
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    return $def
}

# terminal list: channel, net, x, y of the metal1 end
set terminals {}

# an nfet terminal and a pfet terminal of different nets clash when they face
# each other and the nfet's track is not well below the pfet's
proc clash {xleft left xright right} {
    global terminals track
    foreach {channel name x yend} $terminals {
        if {$channel ne "m"} continue
        foreach {xp net} [list $xleft $left $xright $right] {
            if {abs($x - $xp) < 0.45 && $name ne $net && $track(m,$name) > $track(m,$net) - 0.5} { return 1 }
        }
    }
    return 0
}

proc crowded {x halfwidth} {
    global placed
    foreach {other width} $placed {
        if {abs($x - $other) < $halfwidth + $width + 0.6} { return 1 }
    }
    return 0
}

proc place {kind row yrow} {
    global terminals centre placed
    set placed {}
    set entries [lmap {name l w left right gate position} $row {list $name $l $w $left $right $gate $position}]
    foreach entry [lsort -real -command {apply {{a b} {expr {abs([lindex $a 6]) < abs([lindex $b 6]) ? -1 : 1}}}} $entries] {
        lassign $entry name l w left right gate position
        set l [expr {double($l)}]
        set w [expr {double($w)}]
        set x [expr {$centre + $position}]
        set offset [expr {$l / 2 + 0.145}]
        set halfwidth [expr {$l / 2 + 0.29}]

        # a pfet moves outwards, from the axis out, until no diffusion terminal
        # of another net faces its own and it clears the pfets placed before it
        set step [expr {$position < 0 ? -0.05 : 0.05}]
        while {$kind eq "pfet" && ([clash [expr {$x - $offset}] $left [expr {$x + $offset}] $right] || [crowded $x $halfwidth])} {
            set x [expr {$x + $step}]
        }
        lappend placed $x $halfwidth
        if {$kind eq "nfet"} {
            generate sky130_fd_pr__nfet_01v8 $name $x [expr {$yrow - 0.155}] w $w l $l nf 1 guard 0 topc 0 botc 1
            set pad [expr {$w / 2 + 0.275}]
            lappend terminals m $left [expr {$x - $offset}] [expr {$yrow + $w / 2}]
            lappend terminals m $right [expr {$x + $offset}] [expr {$yrow + $w / 2}]
            lappend terminals g $gate $x [expr {$yrow - $pad}]
        } else {
            generate sky130_fd_pr__pfet_01v8 $name $x [expr {$yrow + 0.18}] w $w l $l nf 1 guard 0 topc 1 botc 0
            set pad [expr {$w / 2 + 0.32}]
            lappend terminals m $left [expr {$x - $offset}] [expr {$yrow - $w / 2}]
            lappend terminals m $right [expr {$x + $offset}] [expr {$yrow - $w / 2}]
            lappend terminals h $gate $x [expr {$yrow + $pad}]
        }
    }
}

place nfet $nrow $ynrow
place pfet $prow $yprow
set xend [expr {2 * $centre}]

# metal1 from each terminal to a via on its net's track
foreach {channel name x yend} $terminals {
    set ytrack $track($channel,$name)
    rect metal1 [expr {$x - 0.115}] [expr {min($ytrack - 0.16, $yend)}] [expr {$x + 0.115}] [expr {max($ytrack + 0.16, $yend)}]
    set near {}
    if {[info exists reach($channel,$name)]} {
        set near [lsearch -inline -real -bisect [lsort -real $reach($channel,$name)] [expr {$x + 0.45}]]
    }
    if {$near ne "" && abs($near - $x) < 0.45} {
        # a second terminal this close to a via shares it
        rect metal1 [expr {min($near, $x) - 0.13}] [expr {$ytrack - 0.16}] [expr {max($near, $x) + 0.13}] [expr {$ytrack + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$ytrack - 0.16}] [expr {$x + 0.13}] [expr {$ytrack + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$ytrack - 0.13}] [expr {$x + 0.13}] [expr {$ytrack + 0.13}]
    }
    lappend reach($channel,$name) $x
    lappend spread($name) $x
}

# met3 lines: the pair's gate nets and clock on the axis and beside it, the
# rest at the mean x of their terminals, kept 1 um apart and out of the middle
set line(clock) $centre
set line(pgate) [expr {$centre - 1.75}]
set line(ngate) [expr {$centre + 1.75}]
set lines {}
foreach name [lsort -unique [array names spread]] {
    if {[info exists line($name)]} continue
    set channels [llength [lmap channel {g m h} {if {[info exists reach($channel,$name)]} {set channel} else continue}]]
    if {$channels > 1 || $name in {vss vdd}} {
        set sum 0.0
        foreach x $spread($name) { set sum [expr {$sum + $x}] }
        lappend lines [list $name [expr {$sum / [llength $spread($name)]}]]
    }
}
set left {}
set right {}
foreach item [lsort -real -index 1 $lines] {
    if {[lindex $item 1] < $centre} { set left [linsert $left 0 $item] } else { lappend right $item }
}
set x [expr {$centre - 3.0}]
foreach item $left {
    lassign $item name mean
    set x [expr {min($x - 1.0, $mean)}]
    set line($name) [expr {round($x / 0.005) * 0.005}]
}
set x [expr {$centre + 3.0}]
foreach item $right {
    lassign $item name mean
    set x [expr {max($x + 1.0, $mean)}]
    set line($name) [expr {round($x / 0.005) * 0.005}]
}

# tracks from their leftmost to rightmost point, with a via2 onto the net's
# line; the pair's gate tracks and the shields span the widest of them
set wide [list $line(pgate) $line(ngate)]
foreach channel {g m} {
    foreach name {pgate ngate} { set wide [concat $wide $reach($channel,$name)] }
}
foreach channel {g m h} {
    foreach entry $tracks($channel) {
        foreach name [split $entry |] {
            set y $track($channel,$name)
            if {![info exists reach($channel,$name)]} continue
            set points $reach($channel,$name)
            if {$channel eq "g" && $name in {pgate ngate}} { set points [concat $points $wide] }
            # clock runs in from one side only, so its track is mirrored
            # across the pair's gate lines to load both equally
            if {$channel eq "m" && $name eq "clock"} {
                lappend points [expr {2 * $centre - [tcl::mathfunc::min {*}$points]}]
            }
            if {[info exists line($name)]} {
                lappend points $line($name)
                rect via2 [expr {$line($name) - 0.14}] [expr {$y - 0.14}] [expr {$line($name) + 0.14}] [expr {$y + 0.14}]
                lappend ends($name) $y
            }
            set xl [expr {[tcl::mathfunc::min {*}$points] - 0.2}]
            set xr [expr {[tcl::mathfunc::max {*}$points] + 0.2}]
            rect metal2 $xl [expr {$y - $half}] $xr [expr {$y + $half}]
        }
    }
}
set xl [expr {[tcl::mathfunc::min {*}$wide $line(vss)] - 0.2}]
set xr [expr {[tcl::mathfunc::max {*}$wide $line(vss)] + 0.2}]
foreach channel {g m} {
    foreach y $shields($channel) {
        rect metal2 $xl [expr {$y - $half}] $xr [expr {$y + $half}]
        rect via2 [expr {$line(vss) - 0.14}] [expr {$y - 0.14}] [expr {$line(vss) + 0.14}] [expr {$y + 0.14}]
        lappend ends(vss) $y
    }
}

# rails with their substrate and well ties, reached from the supply lines
rect metal1 0 $yvss $xend [expr {$yvss + 0.6}]
rect psubstratepdiff 0.2 [expr {$yvss + 0.1}] [expr {$xend - 0.2}] [expr {$yvss + 0.5}]
rect locali 0.2 [expr {$yvss + 0.1}] [expr {$xend - 0.2}] [expr {$yvss + 0.5}]
rect psubstratepcontact 0.35 [expr {$yvss + 0.215}] [expr {$xend - 0.35}] [expr {$yvss + 0.385}]
rect viali 0.35 [expr {$yvss + 0.215}] [expr {$xend - 0.35}] [expr {$yvss + 0.385}]
set ytop [expr {$yvdd + 0.6}]
rect nwell 0 [expr {$yprow - 1.2}] $xend [expr {$ytop + 0.2}]
rect metal1 0 $yvdd $xend $ytop
rect nsubstratendiff 0.2 [expr {$yvdd + 0.1}] [expr {$xend - 0.2}] [expr {$ytop - 0.1}]
rect locali 0.2 [expr {$yvdd + 0.1}] [expr {$xend - 0.2}] [expr {$ytop - 0.1}]
rect nsubstratencontact 0.35 [expr {$yvdd + 0.215}] [expr {$xend - 0.35}] [expr {$yvdd + 0.385}]
rect viali 0.35 [expr {$yvdd + 0.215}] [expr {$xend - 0.35}] [expr {$yvdd + 0.385}]
foreach name {vss vdd} {
    set x $line($name)
    set y $track(r,$name)
    rect metal2 [expr {$x - 0.2}] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    lappend ends($name) $y
}

# boost capacitors below the vss rail, mirrored about the axis; top plates
# reached on met4 from the gate lines, bottom plates joined to clock on met3
set ymim -0.5
set ylanding [expr {$yvss + 0.6}]
foreach {name gate side} {CBP pgate -1 CBN ngate 1} {
    set xmim [expr {$centre + 2.6 * $side}]
    generate sky130_fd_pr__cap_mim_m3_1 $name $xmim $ymim w 1 l 1 wmin 1 lmin 1
    if {$side > 0} { sideways }
    set xplate [expr {$xmim + 0.73 * $side}]
    set xl [expr {min($xplate, $line($gate)) - 0.3}]
    set xr [expr {max($xplate, $line($gate)) + 0.3}]
    rect metal4 [expr {$xplate - 0.3}] $ymim [expr {$xplate + 0.3}] [expr {$ylanding + 0.25}]
    rect metal4 $xl [expr {$ylanding - 0.25}] $xr [expr {$ylanding + 0.25}]
    rect metal3 [expr {$line($gate) - 0.25}] [expr {$ylanding - 0.25}] [expr {$line($gate) + 0.25}] [expr {$ylanding + 0.25}]
    rect via3 [expr {$line($gate) - 0.16}] [expr {$ylanding - 0.16}] [expr {$line($gate) + 0.16}] [expr {$ylanding + 0.16}]
    lappend ends($gate) $ylanding
}
rect metal3 [expr {$centre - 4.0}] [expr {$ymim - 0.5}] [expr {$centre + 4.0}] [expr {$ymim + 0.5}]
lappend ends(clock) $ymim

# met3 lines between their lowest and highest point
foreach name [array names line] {
    set low [expr {[tcl::mathfunc::min {*}$ends($name)] - 0.17}]
    set high [expr {[tcl::mathfunc::max {*}$ends($name)] + 0.17}]
    rect metal3 [expr {$line($name) - 0.17}] $low [expr {$line($name) + 0.17}] $high
}

# ports on metal2 tracks and on the rails
set index 0
foreach {name class} {inp input inn input strobe input dout output} {
    foreach channel {m g h} {
        if {[info exists reach($channel,$name)]} break
    }
    set x [lindex $reach($channel,$name) 0]
    set y $track($channel,$name)
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c metal2
    port make $index
    port class $class
    incr index
}
foreach {name y} [list vss [expr {$yvss + 0.3}] vdd [expr {$yvdd + 0.3}]] {
    box [um 0.5] [um [expr {$y - 0.1}]] [um 0.7] [um [expr {$y + 0.1}]]
    label $name c metal1
    port make $index
    port class inout
    incr index
}

calma write $out/latch.gds
quit -noprompt
