# latch layout, a mirror image about x = 0 except for the strobe inverters at
# the two ends; only the left half is listed and the right half is drawn from
# it with the nets exchanged, and the input pair is a cross quad below the vss
# rail. Run from the project root with the kit's magicrc; writes
# build/layout/latch.gds

set out build/layout
file mkdir $out
cellname create latch
load latch
snap internal

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# both halves of a rectangle, the right one mirrored
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# net names of the right half
array set mirror {
    inp inn pgate ngate pdrain ndrain setb resetb dout doutb setstack resetstack
}
foreach name [array names mirror] { set mirror($mirror($name)) $name }
proc other {name} {
    global mirror
    if {[info exists mirror($name)]} { return $mirror($name) }
    return $name
}

# the generator centres a cell on its bounding box, so it is placed again by
# its origin, which lies 0.155 um (nfet) or 0.18 um (pfet) off the middle of
# the diffusion, away from the gate contact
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

# device rows
# left name, right name, l, w, left and right diffusion nets, gate net, x
set nrow {
    MSN1 MSN2 0.15 0.42 inp pgate strobe_b -2.0
    M3 M4 0.3 1 setb pdrain resetb -3.4
    MN1 MN3 0.15 0.6 dout setstack doutb -4.8
    MN2 MN4 0.15 0.6 setstack vss setb -6.2
}
set prow {
    MSP1 MSP2 0.15 0.42 inp pgate strobe -2.0
    M9 M10 0.15 0.42 pdrain vdd clock -3.4
    M7 M8 0.15 0.42 setb vdd clock -4.8
    M5 M6 0.15 1 setb vdd resetb -6.2
    MP1 MP3 0.25 0.42 dout vdd setb -7.6
    MP2 MP4 0.25 0.42 dout vdd doutb -9.0
}

# strobe inverters at the two ends, the only devices without a mirror
# image; near the axis their drains coupled 0.35 fF more clock to one gate
set ncentre {
    MIN1 0.15 0.42 strobe_b vss strobe -10.4
    MIN2 0.15 0.42 vss clock strobe_b 10.4
}
set pcentre {
    MIP1 0.15 0.42 strobe_b vdd strobe -10.4
    MIP2 0.25 0.84 vdd clock strobe_b 10.4
}

# tracks, bottom up, for the nfet gates (g), nfet diffusions (n), pfet
# diffusions (p) and pfet gates (h); "a|b" is net a on the left and b on the
# right, and other nets run the whole width
set tracks(g) {strobe strobe_b setb|resetb doutb|dout resetb|setb}
set tracks(n) {vss strobe_b clock setstack|resetstack dout|doutb pdrain|ndrain setb|resetb pgate|ngate inp|inn}
set tracks(p) {inp|inn pgate|ngate setb|resetb pdrain|ndrain dout|doutb clock strobe_b vdd}
set tracks(h) {strobe strobe_b clock shield setb resetb shield doutb dout}

# met3 lines, x on the left; a line of a net on the left is mirrored as the
# line of its partner, and the clock line lies on the axis
set lines {strobe_b -0.7 pgate -1.4 strobe -2.1 inp -2.8 pdrain -3.5 vss -4.2 setb -4.9 resetb -5.6 dout -6.3 doutb -7.0 vdd -7.7}

set pitch 0.7
set half 0.17

# y of rails, tracks and rows
set yvss 0.0
set y [expr {$yvss + 1.2}]
foreach channel {g n p h} {
    if {$channel eq "n"} {
        set ynrow [expr {$y + 0.95}]
        set y [expr {$ynrow + 1.3}]
    } elseif {$channel eq "p"} {
        set y [expr {$y + 0.3}]
    } elseif {$channel eq "h"} {
        set yprow [expr {$y + 1.2}]
        set y [expr {$yprow + 1.45}]
    }
    foreach entry $tracks($channel) {
        set names [split $entry |]
        if {$entry eq "shield"} {
            lappend shields($channel) $y
        } elseif {[llength $names] == 1} {
            set track($channel,$entry,F) $y
        } else {
            set track($channel,[lindex $names 0],L) $y
            set track($channel,[lindex $names 1],R) $y
        }
        set y [expr {$y + $pitch}]
    }
}
set yvdd [expr {$y + 0.2}]

# terminals: channel, net, x, y of the metal1 end
set terminals {}

proc nfet {name l w left right gate x y} {
    global terminals
    set l [expr {double($l)}]
    set w [expr {double($w)}]
    generate sky130_fd_pr__nfet_01v8 $name $x [expr {$y - 0.155}] w $w l $l nf 1 guard 0 topc 0 botc 1
    set offset [expr {$l / 2 + 0.145}]
    lappend terminals n $left [expr {$x - $offset}] [expr {$y + $w / 2}]
    lappend terminals n $right [expr {$x + $offset}] [expr {$y + $w / 2}]
    lappend terminals g $gate $x [expr {$y - $w / 2 - 0.275}]
}

proc pfet {name l w left right gate x y} {
    global terminals
    set l [expr {double($l)}]
    set w [expr {double($w)}]
    generate sky130_fd_pr__pfet_01v8 $name $x [expr {$y + 0.18}] w $w l $l nf 1 guard 0 topc 1 botc 0
    set offset [expr {$l / 2 + 0.145}]
    lappend terminals p $left [expr {$x - $offset}] [expr {$y - $w / 2}]
    lappend terminals p $right [expr {$x + $offset}] [expr {$y - $w / 2}]
    lappend terminals h $gate $x [expr {$y + $w / 2 + 0.32}]
}

foreach {kind row yrow} [list nfet $nrow $ynrow pfet $prow $yprow] {
    foreach {name partner l w left right gate x} $row {
        $kind $name $l $w $left $right $gate $x $yrow
        $kind $partner $l $w [other $right] [other $left] [other $gate] [expr {-$x}] $yrow
    }
}
foreach {kind row yrow} [list nfet $ncentre $ynrow pfet $pcentre $yprow] {
    foreach {name l w left right gate x} $row {
        $kind $name $l $w $left $right $gate $x $yrow
    }
}

proc side {x} { return [expr {$x < 0 ? "L" : "R"}] }

proc trackof {channel name x} {
    global track
    if {[info exists track($channel,$name,F)]} { return F }
    return [side $x]
}

# line x of every net on each side
set line(clock,F) 0.0
foreach {name x} $lines {
    if {[other $name] eq $name} {
        set line($name,L) $x
        set line($name,R) [expr {-$x}]
    } else {
        set line($name,L) $x
        set line([other $name],R) [expr {-$x}]
    }
}

# the lower net of each whole-width pair reaches as far as its partner, on
# its stubs and lines, so that both nets carry the same metal
array set upper {setb resetb doutb dout}
proc reach_of {channel name ytrack} {
    global upper track
    if {$channel eq "h" && [info exists upper($name)]} {
        return [expr {max($ytrack, $track(h,$upper($name),F))}]
    }
    return $ytrack
}

# metal1 from each terminal to a via on its net's track
foreach {channel name x yend} $terminals {
    set key $channel,$name,[trackof $channel $name $x]
    set ytrack $track($key)
    set yfar [reach_of $channel $name $ytrack]
    rect metal1 [expr {$x - 0.115}] [expr {min($ytrack - 0.16, $yend)}] [expr {$x + 0.115}] [expr {max($yfar + 0.16, $yend)}]
    set near {}
    foreach other [expr {[info exists reach($key)] ? $reach($key) : {}}] {
        if {abs($other - $x) < 0.45} { set near $other }
    }
    if {$near ne ""} {
        rect metal1 [expr {min($near, $x) - 0.13}] [expr {$ytrack - 0.16}] [expr {max($near, $x) + 0.13}] [expr {$ytrack + 0.16}]
    } else {
        via1 $x $ytrack
    }
    lappend reach($key) $x
}

# via2 where a line meets a track of its net
foreach key [array names track] {
    lassign [split $key ,] channel name where
    foreach candidate [list $name,F $name,L $name,R] {
        if {![info exists line($candidate)]} continue
        set x $line($candidate)
        if {$where ne "F" && [side $x] ne $where} continue
        via2 $x $track($key)
        lappend reach($key) $x
        lappend ends($candidate) [reach_of $channel $name $track($key)]
    }
}

# tracks; a whole-width track spans the same distance either side
foreach key [array names track] {
    if {![info exists reach($key)]} continue
    set y $track($key)
    set points $reach($key)
    if {[string match *,F $key]} {
        set extent [tcl::mathfunc::max {*}[lmap x $points {expr {abs($x)}}]]
        set points [list [expr {-$extent}] $extent]
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$points] - 0.2}] [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$points] + 0.2}] [expr {$y + $half}]
}

# vdd shields between the pairs of whole-width tracks, as wide as the widest
set extent 0.0
foreach key [array names track h,*,F] {
    foreach x $reach($key) { set extent [expr {max($extent, abs($x))}] }
}
foreach y $shields(h) {
    rect metal2 [expr {-$extent - 0.2}] [expr {$y - $half}] [expr {$extent + 0.2}] [expr {$y + $half}]
    foreach where {L R} {
        via2 $line(vdd,$where) $y
        lappend ends(vdd,$where) $y
    }
}

# rails with their substrate and well ties
set xend 11.3
proc rail {y well} {
    global xend
    rect metal1 -$xend $y $xend [expr {$y + 0.6}]
    rect locali [expr {0.2 - $xend}] [expr {$y + 0.1}] [expr {$xend - 0.2}] [expr {$y + 0.5}]
    rect viali [expr {0.35 - $xend}] [expr {$y + 0.215}] [expr {$xend - 0.35}] [expr {$y + 0.385}]
    if {$well eq "p"} {
        rect psubstratepdiff [expr {0.2 - $xend}] [expr {$y + 0.1}] [expr {$xend - 0.2}] [expr {$y + 0.5}]
        rect psubstratepcontact [expr {0.35 - $xend}] [expr {$y + 0.215}] [expr {$xend - 0.35}] [expr {$y + 0.385}]
    } else {
        rect nsubstratendiff [expr {0.2 - $xend}] [expr {$y + 0.1}] [expr {$xend - 0.2}] [expr {$y + 0.5}]
        rect nsubstratencontact [expr {0.35 - $xend}] [expr {$y + 0.215}] [expr {$xend - 0.35}] [expr {$y + 0.385}]
    }
}
proc stack {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - $::half}] [expr {$x + 0.2}] [expr {$y + $::half}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via2 $x $y
}
rail $yvss p
rail $yvdd n
rect nwell -$xend [expr {$yprow - 1.2}] $xend [expr {$yvdd + 0.8}]
foreach where {L R} {
    stack $line(vss,$where) [expr {$yvss + 0.3}]
    lappend ends(vss,$where) [expr {$yvss + 0.3}]
    stack $line(vdd,$where) [expr {$yvdd + 0.3}]
    lappend ends(vdd,$where) [expr {$yvdd + 0.3}]
}

# input pair, a cross quad: M1A and M2B on the left, M2A and M1B mirrored
# on the right, with the gate contacts facing a gap that holds pgate and ngate
set xpair 1.9
set ytop -2.2
set ybottom -6.475
set ypgate -4.0
set yngate -4.7
set offset [expr {0.75 + 0.145}]
generate sky130_fd_pr__nfet_01v8 M1A -$xpair [expr {$ytop - 0.155}] w 2 l 1.5 nf 1 guard 0 topc 0 botc 1
generate sky130_fd_pr__nfet_01v8 M2A $xpair [expr {$ytop - 0.155}] w 2 l 1.5 nf 1 guard 0 topc 0 botc 1
generate sky130_fd_pr__nfet_01v8 M2B -$xpair [expr {$ybottom + 0.155}] w 2 l 1.5 nf 1 guard 0 topc 1 botc 0
generate sky130_fd_pr__nfet_01v8 M1B $xpair [expr {$ybottom + 0.155}] w 2 l 1.5 nf 1 guard 0 topc 1 botc 0

# gates: the upper devices reach their tracks from the outer end of their
# contacts and the lower ones from the inner end, and every stub runs on to
# the farther track, so both nets carry the same metal and each crosses one
# stub of the other
set ypadtop [expr {$ytop - 1.275}]
set ypadbottom [expr {$ybottom + 1.275}]
set xouter [expr {$xpair + 0.3}]
set xinner [expr {$xpair - 0.4}]
pair metal1 [expr {-$xouter - 0.115}] $ypadtop [expr {-$xouter + 0.115}] [expr {$yngate - 0.115}]
pair metal1 [expr {-$xinner - 0.115}] $ypadbottom [expr {-$xinner + 0.115}] [expr {$ypgate + 0.115}]
via1 -$xouter $ypgate
via1 $xouter $yngate
via1 -$xinner $yngate
via1 $xinner $ypgate
rect metal2 [expr {-$xouter - 0.2}] [expr {$ypgate - $half}] [expr {$xinner + 0.2}] [expr {$ypgate + $half}]
rect metal2 [expr {-$xinner - 0.2}] [expr {$yngate - $half}] [expr {$xouter + 0.2}] [expr {$yngate + $half}]

# vss shield between the quad and the nfet gate tracks; without it the
# upper gate track alone faced the strobe track on met2
set yquadshield -1.6
rect metal2 [expr {$line(vss,L) - 0.2}] [expr {$yquadshield - $half}] [expr {$line(vss,R) + 0.2}] [expr {$yquadshield + $half}]
foreach where {L R} { via2 $line(vss,$where) $yquadshield }
via2 $line(pgate,L) $ypgate
via2 $line(ngate,R) $yngate
lappend ends(pgate,L) $ypgate
lappend ends(ngate,R) $yngate

# drains: pdrain leaves M1A at the top and M1B at the bottom, each net has
# one upper and one lower track, and the stubs run to the lower one on both
set xdrain [expr {$xpair + $offset}]
set yjog -0.7
set yshield -8.0
set ypdrain -8.7
set yndrain -9.4
pair metal1 [expr {-$xdrain - 0.115}] [expr {$ytop + 1.0}] [expr {-$xdrain + 0.115}] $yjog
foreach x [list -$xdrain $xdrain] {
    via1 $x $yjog
    rect metal1 [expr {$x - 0.115}] [expr {$ybottom - 1.0}] [expr {$x + 0.115}] $yndrain
}
via1 $xdrain $ypdrain
via1 -$xdrain $yndrain
pair metal2 [expr {-$xdrain + 0.2}] [expr {$yjog - $half}] [expr {$line(pdrain,L) - 0.2}] [expr {$yjog + $half}]
rect metal2 [expr {$xdrain + 0.2}] [expr {$ypdrain - $half}] [expr {$line(pdrain,L) - 0.2}] [expr {$ypdrain + $half}]
rect metal2 [expr {-$xdrain - 0.2}] [expr {$yndrain - $half}] [expr {$line(ndrain,R) + 0.2}] [expr {$yndrain + $half}]
foreach {name where ytrack} [list pdrain L $ypdrain ndrain R $yndrain] {
    via2 $line($name,$where) $yjog
    via2 $line($name,$where) $ytrack
    lappend ends($name,$where) $yjog $yndrain
}

# tail: inner diffusions joined above and below the quad and on the axis
set xtail [expr {$xpair - $offset}]
set ytailtop [expr {$ytop + 1.2}]
set ytailbottom [expr {$ybottom - 1.25}]
pair metal1 [expr {-$xtail - 0.115}] [expr {$ytop + 1.0}] [expr {-$xtail + 0.115}] [expr {$ytailtop + 0.115}]
pair metal1 [expr {-$xtail - 0.115}] [expr {$ybottom - 1.0}] [expr {-$xtail + 0.115}] [expr {$ytailbottom - 0.115}]
rect metal1 [expr {-$xtail - 0.115}] [expr {$ytailtop - 0.115}] [expr {$xtail + 0.115}] [expr {$ytailtop + 0.115}]
rect metal1 [expr {-$xtail - 0.115}] [expr {$ytailbottom - 0.115}] [expr {$xtail + 0.115}] [expr {$ytailbottom + 0.115}]
rect metal1 -0.115 $ytailbottom 0.115 $ytailtop

# clocked tail in two halves, vss outside and tail inside
set ymt -11.0
set xmt 0.6
set yquadvss -10.1
set yclock -12.4
generate sky130_fd_pr__nfet_01v8 MTA -$xmt [expr {$ymt - 0.155}] w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
generate sky130_fd_pr__nfet_01v8 MTB $xmt [expr {$ymt - 0.155}] w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
set xin [expr {$xmt - 0.22}]
set xout [expr {$xmt + 0.22}]
pair metal1 [expr {-$xin - 0.115}] [expr {$ymt + 0.5}] [expr {-$xin + 0.115}] $ytailbottom
pair metal1 [expr {-$xout - 0.115}] [expr {$ymt + 0.5}] [expr {-$xout + 0.115}] $yquadvss
via1 -$xout $yquadvss
via1 $xout $yquadvss
rect metal2 [expr {$line(vss,L) - 0.2}] [expr {$yquadvss - $half}] [expr {$line(vss,R) + 0.2}] [expr {$yquadvss + $half}]
rect metal2 [expr {$line(vss,L) - 0.2}] [expr {$yshield - $half}] [expr {$line(vss,R) + 0.2}] [expr {$yshield + $half}]
foreach where {L R} {
    via2 $line(vss,$where) $yquadvss
    via2 $line(vss,$where) $yshield
    lappend ends(vss,$where) $yquadvss
}
pair metal1 [expr {-$xmt - 0.115}] [expr {$ymt - 0.775}] [expr {-$xmt + 0.115}] $yclock
via1 -$xmt $yclock
via1 $xmt $yclock
rect metal2 [expr {-$xmt - 0.2}] [expr {$yclock - $half}] [expr {$xmt + 0.2}] [expr {$yclock + $half}]
via2 0 $yclock
lappend ends(clock,F) $yclock

# boost capacitors, bottom plates on the clock line, top plates reached on
# met4 above them
set xmim 2.2
set ymim -15.3
set ylanding -13.0
generate sky130_fd_pr__cap_mim_m3_1 CBP -$xmim $ymim w 1 l 1 wmin 1 lmin 1
generate sky130_fd_pr__cap_mim_m3_1 CBN $xmim $ymim w 1 l 1 wmin 1 lmin 1
sideways
rect metal3 [expr {-$xmim + 1.2}] [expr {$ymim - 0.5}] [expr {$xmim - 1.2}] [expr {$ymim + 0.5}]
lappend ends(clock,F) $ymim
set xplate [expr {$xmim + 0.73}]
foreach {name where sign} {pgate L -1 ngate R 1} {
    set x $line($name,$where)
    rect via3 [expr {$x - 0.16}] [expr {$ylanding - 0.16}] [expr {$x + 0.16}] [expr {$ylanding + 0.16}]
    rect metal3 [expr {$x - 0.17}] [expr {$ylanding - 0.25}] [expr {$x + 0.17}] [expr {$ylanding + 0.25}]
    rect metal4 [expr {$x - 0.3 * $sign}] [expr {$ylanding - 0.25}] [expr {$sign * ($xplate + 0.3)}] [expr {$ylanding + 0.25}]
    rect metal4 [expr {$sign * ($xplate - 0.3)}] [expr {$ylanding + 0.25}] [expr {$sign * ($xplate + 0.3)}] $ymim
    lappend ends($name,$where) $ylanding
}

# lines between their lowest and highest via
foreach key [array names line] {
    if {![info exists ends($key)]} continue
    set x $line($key)
    set low [expr {[tcl::mathfunc::min {*}$ends($key)] - 0.17}]
    set high [expr {[tcl::mathfunc::max {*}$ends($key)] + 0.17}]
    rect metal3 [expr {$x - 0.17}] $low [expr {$x + 0.17}] $high
}

# ports on tracks and rails
set index 0
foreach {name channel where class} {inp n L input inn n R input strobe g F input dout h F output} {
    set y $track($channel,$name,$where)
    set x [lindex $reach($channel,$name,$where) 0]
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c metal2
    port make $index
    port class $class
    incr index
}
foreach {name y} [list vss [expr {$yvss + 0.3}] vdd [expr {$yvdd + 0.3}]] {
    box [um [expr {0.5 - $xend}]] [um [expr {$y - 0.1}]] [um [expr {0.7 - $xend}]] [um [expr {$y + 0.1}]]
    label $name c metal1
    port make $index
    port class inout
    incr index
}

calma write $out/latch.gds
quit -noprompt
