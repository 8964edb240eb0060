# layout/comp2.tcl -- COMP2's layout: the front (stage 1: main and injection pairs, their
# tails and the bias diode, the stage-1 loads; layout/comp2_front.tcl) left of a 16 um
# channel, the back (stages 2 to 4, the output OTA and the c2 divider with their tails;
# layout/comp2_back.tcl) right of it. Each half ends its shared nets (avdd, avss, ib, o1_p,
# o1_n) in metal3 pads at the channel's edges (x = -6 and x = +6); here each net crosses the
# channel on metal3 and, where the two pads sit at different heights, jogs on metal2.
# The shared nets' ports are labelled on the channel's metal; each half labels its own.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#      layout/comp2.tcl   (make layout; writes build/layout/comp2.gds and .mag)
set here [file dirname [file normalize [info script]]]
source [file join $here common.tcl]

file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) comp2

source [file join $here comp2_front.tcl]
source [file join $here comp2_back.tcl]

# one shared net across the channel: front pad rows yf0..yf1, back pad rows yb0..yb1, a
# metal2 jog at x = xj where they differ; the port label (if any) on the front stub
proc cross {net yf0 yf1 yb0 yb1 xj port} {
    if {$yf0 == $yb0 && $yf1 == $yb1} {
        rect metal3 -6 $yf0 6 $yf1
    } else {
        rect metal3 -6 $yf0 [expr {$xj + 0.5}] $yf1
        rect metal3 [expr {$xj - 0.5}] $yb0 6 $yb1
        rect metal2 [expr {$xj - 0.5}] [expr {min($yf0, $yb0)}] [expr {$xj + 0.5}] [expr {max($yf1, $yb1)}]
        foreach {y0 y1} [list $yf0 $yf1 $yb0 $yb1] {
            box [g [expr {$xj - 0.36}]]um [g [expr {$y0 + 0.14}]]um [g [expr {$xj + 0.36}]]um [g [expr {$y1 - 0.14}]]um
            sky130::via2_draw
        }
    }
    if {$port} {
        box -5.5um [g $yf0]um -4.5um [g $yf1]um
        label $net c metal3
        port make
    }
}

# the five shared nets, each on its own jog column; the halves leave their pads in f_pads
# (net -> {y1 y2}) and b_pads (net y1 y2 ...)
set bp {}
foreach {net y1 y2} $b_pads { dict set bp $net [list $y1 $y2] }
foreach {net xj port} {avss -4 1  o1_p -2 0  o1_n 0 0  ib 2 1  avdd 4 1} {
    lassign [dict get $f_pads $net] yf0 yf1
    lassign [dict get $bp $net] yb0 yb1
    cross $net $yf0 $yf1 $yb0 $yb1 $xj $port
}

select top cell
writeall force
gds write comp2.gds
quit -noprompt
