# latch layout, a mirror image about x = 0 except for the two strobe
# inverters at the ends; the left half is listed and the right half is drawn
# from it with the nets exchanged. The input quad, the cross-coupled pair and
# the precharge devices share one band around the axis. Run from the project
# root with the kit's magicrc; writes build/layout/latch.gds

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

# a rectangle and its mirror image
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

# a rectangle of half-width w and half-height h centred on x, y
proc centred {layer x y w h} {
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

proc via1 {x y} {
    centred metal1 $x $y 0.13 0.16
    centred via1 $x $y 0.13 0.13
    centred metal2 $x $y 0.2 0.17
}

proc via2 {x y} {
    centred metal2 $x $y 0.225 0.185
    centred via2 $x $y 0.14 0.14
    centred metal3 $x $y 0.17 0.17
}

proc via3 {x y} {
    centred metal3 $x $y 0.25 0.25
    centred via3 $x $y 0.16 0.16
    centred metal4 $x $y 0.3 0.25
}

# li to metal1, the same contact as the generator's gate contacts
proc mcon {x y} {
    centred locali $x $y 0.165 0.085
    centred viali $x $y 0.085 0.085
    centred metal1 $x $y 0.145 0.115
}

# metal1 to metal3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc wire {layer x y1 y2} {
    set half [expr {$layer eq "metal1" ? 0.115 : 0.14}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc track {layer y x1 x2} {
    set half [expr {$layer eq "metal3" ? 0.15 : 0.14}]
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.2}] [expr {$y + $half}]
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

# gate contacts on li only, so that metal1 runs over them, unless asked
proc nfet {name x middle w l side {via 0}} {
    set shift [expr {$side eq "top" ? 0.155 : -0.155}]
    set top [expr {$side eq "top" ? 1 : 0}]
    generate sky130_fd_pr__nfet_01v8 $name $x [expr {$middle + $shift}] w $w l $l nf 1 guard 0 \
        topc $top botc [expr {1 - $top}] viagate [expr {$via ? 100 : 0}]
}

proc pfet {name x middle w l side {via 0}} {
    set shift [expr {$side eq "top" ? 0.18 : -0.18}]
    set top [expr {$side eq "top" ? 1 : 0}]
    generate sky130_fd_pr__pfet_01v8 $name $x [expr {$middle + $shift}] w $w l $l nf 1 guard 0 \
        topc $top botc [expr {1 - $top}] viagate [expr {$via ? 100 : 0}]
}

# rows: the nfet row ends at ntop and the pfet row starts at pbottom; the
# nfet gate contacts lie at yn and the pfet ones at yp between them, and a
# gate shared by a column is joined across on poly and li
set ntop 8.9
set pbottom 9.84
set yn [expr {$ntop + 0.275}]
set yp [expr {$pbottom - 0.32}]
set yvss -3.8
set yvdd 12.2
set xend 11.6

# tracks on metal2
set yclock 7.0
set ysetb 8.05
set yresetb 8.55
set yjoin 10.05
set ydout 11.15
set ydoutb 11.65

# tracks on metal3 above the vdd rail
set ystrobe 13.2
set ystrobeb 13.9

# input quad: M1A and M2B on the left, M2A and M1B on the right; the drains
# face the axis and the tails lie outside
set xq 1.715
set yqbottom 0.0
set yqtop 5.4
nfet M1A -$xq $yqtop 2 1.5 bottom 1
nfet M2A $xq $yqtop 2 1.5 bottom 1
nfet M2B -$xq $yqbottom 2 1.5 top 1
nfet M1B $xq $yqbottom 2 1.5 top 1

# cross-coupled pair and precharge
nfet M3 -1.245 [expr {$ntop - 1.0}] 2 0.6 top
nfet M4 1.245 [expr {$ntop - 1.0}] 2 0.6 top
pfet M9 -0.57 [expr {$pbottom + 0.84}] 1.68 0.15 bottom
pfet M10 0.57 [expr {$pbottom + 0.84}] 1.68 0.15 bottom
pfet M5 -1.665 [expr {$pbottom + 1.0}] 2 0.3 bottom
pfet M6 1.665 [expr {$pbottom + 1.0}] 2 0.3 bottom
pfet M7 -2.805 [expr {$pbottom + 0.21}] 0.42 0.15 bottom
pfet M8 2.805 [expr {$pbottom + 0.21}] 0.42 0.15 bottom

# nand stage and isolation gates, in columns that share the gate contact row
nfet MN2 -4.0 [expr {$ntop - 0.3}] 0.6 0.15 top
nfet MN4 4.0 [expr {$ntop - 0.3}] 0.6 0.15 top
pfet MP1 -4.0 [expr {$pbottom + 0.21}] 0.42 0.25 bottom
pfet MP3 4.0 [expr {$pbottom + 0.21}] 0.42 0.25 bottom
nfet MN1 -5.6 [expr {$ntop - 0.3}] 0.6 0.15 top
nfet MN3 5.6 [expr {$ntop - 0.3}] 0.6 0.15 top
pfet MP2 -5.6 [expr {$pbottom + 0.21}] 0.42 0.25 bottom
pfet MP4 5.6 [expr {$pbottom + 0.21}] 0.42 0.25 bottom
# the isolation nfets reach down to 0.2 um above the clock track
set wsn 1.1
set wsp 1.0
nfet MSN1 -7.2 [expr {$ntop - $wsn / 2}] $wsn 0.15 bottom
nfet MSN2 7.2 [expr {$ntop - $wsn / 2}] $wsn 0.15 bottom
pfet MSP1 -7.2 [expr {$pbottom + $wsp / 2}] $wsp 0.15 bottom
pfet MSP2 7.2 [expr {$pbottom + $wsp / 2}] $wsp 0.15 bottom

# strobe inverters at the two ends, the only devices without a mirror image
nfet MIN1 -10.4 [expr {$ntop - 0.21}] 0.42 0.15 top
pfet MIP1 -10.4 [expr {$pbottom + 0.21}] 0.42 0.15 bottom
nfet MIN2 10.4 [expr {$ntop - 0.21}] 0.42 0.15 top
pfet MIP2 10.4 [expr {$pbottom + 0.42}] 0.84 0.25 bottom

# clocked tail in two halves, tail inside and vss outside
set ytail -2.1
nfet MTA -0.75 $ytail 1 0.15 bottom
nfet MTB 0.75 $ytail 1 0.15 bottom

# boost capacitors beside the quad; the top plate contact lies outside
set xmim 5.0
set ymim 4.6
generate sky130_fd_pr__cap_mim_m3_1 CBP -$xmim $ymim w 1 l 1 wmin 1 lmin 1
generate sky130_fd_pr__cap_mim_m3_1 CBN $xmim $ymim w 1 l 1 wmin 1 lmin 1
sideways

# quad gates: the upper devices reach their tracks from the outer part of
# their contacts and the lower ones from the inner part, and every stub runs
# on to the farther track, so both nets carry the same metal and each crosses
# one stub of the other
set yngate 1.7
set ypgate 2.2
set ypadtop [expr {$yqtop - 1.16}]
set ypadbottom [expr {$yqbottom + 1.16}]
set xouter [expr {$xq + 0.3}]
set xinner [expr {$xq - 0.4}]
both metal1 [expr {-$xouter - 0.115}] $ypadtop [expr {-$xouter + 0.115}] [expr {$yngate - 0.16}]
both metal1 [expr {-$xinner - 0.115}] $ypadbottom [expr {-$xinner + 0.115}] [expr {$ypgate + 0.16}]
via1 -$xouter $ypgate
via1 $xouter $yngate
via1 -$xinner $yngate
via1 $xinner $ypgate

# the gate tracks leave the quad outwards to the isolation gates
set xisolation 6.98
track metal2 $ypgate -$xisolation $xinner
track metal2 $yngate -$xinner $xisolation

# quad drains: the upper ones step to 0.6 um and the lower ones to 0.2 um
# from the axis before they enter the gap, and pdrain crosses above ndrain;
# each net has one upper and one lower stub, so both carry the same metal.
# Both pairs of tracks lie between vss tracks, so that each track has one
# vss neighbour and its partner as the other
set xdrain [expr {$xq - 0.895}]
set ypdrain 3.7
set yndrain 3.2
foreach y {1.2 2.7 4.2} {
    track metal2 $y -3.78 3.78
    via1 -3.78 $y
    via1 3.78 $y
}
set yjogtop [expr {$yqtop - 1.0}]
set yjogbottom [expr {$yqbottom + 1.0}]
both metal1 [expr {-$xdrain - 0.115}] $yjogtop -0.485 [expr {$yjogtop + 0.23}]
both metal1 [expr {-$xdrain - 0.115}] [expr {$yjogbottom - 0.23}] -0.085 $yjogbottom
wire metal1 -0.6 [expr {$ypdrain - 0.16}] [expr {$yjogtop + 0.23}]
wire metal1 0.6 [expr {$yndrain - 0.16}] [expr {$yjogtop + 0.23}]
wire metal1 0.2 [expr {$yjogbottom - 0.23}] [expr {$ypdrain + 0.16}]
wire metal1 -0.2 [expr {$yjogbottom - 0.23}] [expr {$yndrain + 0.16}]
via1 -0.6 $ypdrain
via1 0.2 $ypdrain
via1 0.6 $yndrain
via1 -0.2 $yndrain
track metal2 $ypdrain -0.6 0.2
track metal2 $yndrain -0.2 0.6

# pdrain runs straight up from the quad through M3 to M9
both metal1 -0.935 [expr {$yqtop + 1.0}] -0.675 [expr {$pbottom + 1.68}]

# tail: outer diffusions joined outside the quad and below it
set xtail [expr {$xq + 0.895}]
set ytailbar -1.3
both metal1 -3.115 $yjogtop [expr {-$xtail + 0.115}] [expr {$yjogtop + 0.23}]
both metal1 -3.115 [expr {$ytailbar - 0.115}] -2.885 [expr {$yjogtop + 0.23}]
both metal1 -3.115 [expr {$ytailbar - 0.115}] [expr {-$xtail + 0.115}] $yjogbottom
rect metal1 -3.115 [expr {$ytailbar - 0.115}] 3.115 [expr {$ytailbar + 0.115}]
both metal1 -0.645 [expr {$ytail + 0.5}] -0.415 $ytailbar

# clocked tail: gates joined on li, sources down to the vss rail
set ytailgate [expr {$ytail - 0.775}]
rect locali -0.915 [expr {$ytailgate - 0.085}] 0.915 [expr {$ytailgate + 0.085}]
mcon 0 $ytailgate
stack 0 $ytailgate
both metal1 -1.085 [expr {$yvss + 0.6}] -0.855 [expr {$ytail - 0.5}]

# cross-coupled pair: M3 and M5 gates joined on poly and li, with the li run
# on to a contact at 2.05 um
both poly -1.815 [expr {$ntop + 0.11}] -0.95 [expr {$pbottom - 0.155}]
both locali -2.215 [expr {$yn - 0.085}] -0.95 [expr {$yp + 0.085}]
mcon -2.2 $yn
mcon 2.2 $yn

# setb and resetb cross on two tracks over the nfet row; every stub runs
# down to the lower track, so both nets carry the same metal
set xcolumn 3.29
foreach x [list -2.2 2.2 -$xcolumn $xcolumn] {
    wire metal1 $x [expr {$ysetb - 0.16}] [expr {$yn + 0.115}]
}
via1 -2.2 $yresetb
via1 $xcolumn $yresetb
via1 1.685 $yresetb
via1 2.2 $ysetb
via1 -$xcolumn $ysetb
via1 -1.685 $ysetb
track metal2 $ysetb -$xcolumn 2.2
track metal2 $yresetb -2.2 $xcolumn

# drains of M3 and M5 step across in the gap between the rows, and M7 is
# joined on metal2
both metal1 -1.8 [expr {$ntop - 2.0}] -1.57 [expr {$ntop + 0.3}]
both metal1 -1.8 [expr {$ntop + 0.07}] -1.26 [expr {$ntop + 0.3}]
both metal1 -1.49 [expr {$ntop + 0.07}] -1.26 [expr {$pbottom + 2.0}]
foreach sign {-1 1} {
    via1 [expr {$sign * 1.375}] $yjoin
    via1 [expr {$sign * 2.59}] $yjoin
    track metal2 $yjoin [expr {$sign * 1.375}] [expr {$sign * 2.59}]
}

# nand gates: MN2 and MP1 take setb through li to the stub at 3.29 um
foreach x {-4.0 -5.6} {
    both poly [expr {$x - 0.165}] [expr {$ntop + 0.11}] [expr {$x + 0.165}] [expr {$pbottom - 0.155}]
    both locali [expr {$x - 0.165}] [expr {$yn - 0.085}] [expr {$x + 0.165}] [expr {$yp + 0.085}]
}
foreach x {-10.4 10.4} {
    rect poly [expr {$x - 0.165}] [expr {$ntop + 0.11}] [expr {$x + 0.165}] [expr {$pbottom - 0.155}]
    rect locali [expr {$x - 0.165}] [expr {$yn - 0.085}] [expr {$x + 0.165}] [expr {$yp + 0.085}]
}
both locali -4.165 [expr {$yn - 0.085}] -3.125 [expr {$yn + 0.085}]
mcon -$xcolumn $yn
mcon $xcolumn $yn

# clock: precharge gates joined on li across the axis and to M7 and M8 on
# metal2 in the gate row, one metal3 line on the axis down to the tail; the
# clock track lies over the quad, away from the setb track
rect locali -0.735 [expr {$yp - 0.085}] 0.735 [expr {$yp + 0.085}]
mcon 0 $yp
stack 0 $yp
foreach x {-2.805 2.805} {
    mcon $x $yp
    via1 $x $yp
}
track metal2 $yp -2.805 2.805
track metal2 $yclock -7.2 10.18
via2 0 $yclock
rect metal3 -0.17 [expr {$ytailgate - 0.17}] 0.17 [expr {$yp + 0.17}]

# boost capacitors: bottom plates up to the clock track, top plates down to
# the gate tracks on metal4
foreach {sign y} [list -1 $ypgate 1 $yngate] {
    set x [expr {$sign * $xmim}]
    rect metal3 [expr {$x - 0.17}] [expr {$ymim + 0.6}] [expr {$x + 0.17}] [expr {$yclock + 0.17}]
    via2 $x $yclock
    set xplate [expr {$sign * ($xmim + 0.73)}]
    rect metal4 [expr {$xplate - 0.3}] [expr {$y - 0.25}] [expr {$xplate + 0.3}] $ymim
    via3 $xplate $y
    via2 $xplate $y
}

# isolation gates: pgate strips down to the gate track, inp joined across
# the gate row
foreach {sign y} [list -1 $ypgate 1 $yngate] {
    set x [expr {$sign * $xisolation}]
    wire metal1 $x [expr {$y - 0.16}] [expr {$pbottom + 0.42}]
    via1 $x $y
}
both metal1 -7.535 $ntop -7.305 $pbottom

# nand stage: setstack joined below the row, dout joined across the gate
# row and on top of the pfets
set ynrow [expr {$ntop - 0.6}]
both metal1 -5.935 [expr {$ynrow - 0.5}] -4.105 [expr {$ynrow - 0.27}]
both metal1 -5.935 [expr {$ynrow - 0.5}] -5.705 $ynrow
both metal1 -4.335 [expr {$ynrow - 0.5}] -4.105 $ynrow
both metal1 -5.495 $ntop -5.215 $pbottom
both metal1 -5.445 [expr {$pbottom + 0.2}] -4.155 [expr {$pbottom + 0.42}]

# dout and doutb cross above the pfet row: up on metal1 from MP1, down on
# metal2 to the gate of the other side's MN1 and MP2; every stub runs on to
# the upper track
both locali -5.765 [expr {$yn - 0.085}] -4.635 [expr {$yn + 0.085}]
foreach sign {-1 1} {
    mcon [expr {$sign * 4.8}] $yn
    via1 [expr {$sign * 4.8}] $yn
    wire metal2 [expr {$sign * 4.8}] $yn [expr {$ydoutb + 0.17}]
    wire metal1 [expr {$sign * 4.27}] [expr {$pbottom + 0.2}] [expr {$ydoutb + 0.16}]
}
via1 -4.27 $ydout
via1 4.8 $ydout
via1 4.27 $ydoutb
via1 -4.8 $ydoutb
track metal2 $ydout -4.27 4.8
track metal2 $ydoutb -4.8 4.27

# strobe and strobe_b: stubs on metal2 up to metal3 tracks above the vdd rail
both locali -7.365 [expr {$yp - 0.085}] -6.235 [expr {$yp + 0.085}]
set ysnpad [expr {$ntop - $wsn - 0.275}]
both locali -8.165 [expr {$ysnpad - 0.085}] -7.035 [expr {$ysnpad + 0.085}]
foreach sign {-1 1} {
    mcon [expr {$sign * 6.4}] $yp
    via1 [expr {$sign * 6.4}] $yp
    mcon [expr {$sign * 8.0}] $ysnpad
    via1 [expr {$sign * 8.0}] $ysnpad
}
rect locali -11.365 [expr {$yn - 0.085}] -10.235 [expr {$yn + 0.085}]
rect locali 10.235 [expr {$yn - 0.085}] 11.365 [expr {$yn + 0.085}]
foreach x {-11.2 11.2} {
    mcon $x $yn
    via1 $x $yn
}
foreach {x y ytop} [list -6.4 $yp $ystrobe 6.4 $yp $ystrobe -11.2 $yn $ystrobe \
        -8.0 $ysnpad $ystrobeb 8.0 $ysnpad $ystrobeb 11.2 $yn $ystrobeb] {
    wire metal2 $x $y $ytop
    via2 $x $ytop
}
track metal3 $ystrobe -11.2 6.4
track metal3 $ystrobeb -10.18 11.2

# strobe inverter outputs: strobe_b straight up to its track, away from inp,
# and clock down to its track
rect metal1 -10.295 $ntop -10.065 $pbottom
via1 -10.18 $yjoin
wire metal2 -10.18 $yjoin $ystrobeb
via2 -10.18 $ystrobeb
rect metal1 10.065 $ntop 10.245 $pbottom
wire metal1 10.18 [expr {$yclock - 0.16}] [expr {$ntop - 0.42}]
via1 10.18 $yclock

# rails with their substrate and well ties, and the strips that reach them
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
rail $yvss p
rail $yvdd n
rect nwell -$xend [expr {$pbottom - 0.5}] $xend [expr {$yvdd + 1.0}]
foreach x {-3.78 3.78 -10.62 10.62} {
    wire metal1 $x [expr {$yvss + 0.6}] [expr {$ntop - 0.42}]
}
foreach {x top} {-0.35 1.68 -1.955 2.0 -3.02 0.42 -3.73 0.42 -5.87 0.42 -10.62 0.42} {
    both metal1 [expr {$x - 0.115}] [expr {$pbottom + $top}] [expr {$x + 0.115}] $yvdd
}
wire metal1 10.67 [expr {$pbottom + 0.84}] $yvdd

# ports
set index 0
foreach {name layer x y class} [list inp metal1 -7.42 $yp input inn metal1 7.42 $yp input \
        strobe metal3 -10.6 $ystrobe input dout metal2 0 $ydout output] {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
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
