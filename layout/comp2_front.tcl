# layout/comp2_front.tcl -- COMP2's front: stage 1 (main pair XM1/XM2, injection pair XI1/XI2,
# poly loads XR1A/B, XR2A/B) and its PMOS tails (XT1, XT1B, XT0, XT0B) with the bias diode XPB.
# Sourced by layout/comp2.tcl after layout/common.tcl: paints flat into the current edit cell at
# absolute coordinates (um), wholly at x <= -8 except the interface pads (metal3, right edge at
# x = -6): avdd, avss, ib, o1_p, o1_n. Ports drawn here: m_p, m_n, ofd, ofr (bottom edge).
# Floor plan, top to bottom: the tails in two rows (XT1 XT1B over XT0 XPB XT0B, one n-well,
# n-tap ring on avdd); below them, left to right, the main pair (n-well, ring on cs1), the
# injection pair (n-well, ring on cs0) and the load row (p-tap ring on avss); a p-tap ring on
# avss around the whole half.
# Devices and sizes as in COMP2's netlist; the generator's w is one finger's (w = 270, nf = 18
# is drawn as 18 fingers of 15 um).

# ---- front-only drawing words ----
# an array of vias (v1 or v2) at 0.6 um pitch filling the rectangle x1..x2, y1..y2 (centres)
proc f_vias {via x1 y1 x2 y2} {
    set nx [expr {max(1, int(floor(($x2 - $x1) / 0.6)) + 1)}]
    set ny [expr {max(1, int(floor(($y2 - $y1) / 0.6)) + 1)}]
    set dx [expr {$nx > 1 ? ($x2 - $x1) / ($nx - 1) : 0}]
    set dy [expr {$ny > 1 ? ($y2 - $y1) / ($ny - 1) : 0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            $via [expr {$nx > 1 ? $x1 + $i * $dx : ($x1 + $x2) / 2.0}] \
                 [expr {$ny > 1 ? $y1 + $j * $dy : ($y1 + $y2) / 2.0}]
        }
    }
}
# an n-well over the rectangle grown by 0.2 um, with an n-tap ring whose outer edge is the rectangle
proc f_nring {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    tapring n $x1 $y1 $x2 $y2
}
# half width of a pfet generator cell (its n-well) of nf fingers at length L
proc f_hw {nf L} {
    return [expr {$nf * [pitch $L] / 2.0 + 0.325}]
}
# metal1 from the gate pad of finger j (side +1 top, -1 bottom) sideways to x (a ring's inner edge)
proc f_padto {cx cy w nf L j side x} {
    set e [padedge p $cy $w $side]
    set xf [fingx $cx $nf $L $j]
    set h [expr {[padw $L] / 2.0}]
    rect metal1 [expr {min($x, $xf - $h)}] [expr {min($e, $e + $side * 0.23)}] \
                [expr {max($x, $xf + $h)}] [expr {max($e, $e + $side * 0.23)}]
}

# metal1 grown 0.36 um out from finger j's gate pad (one left open must still meet metal1's area)
proc f_padgrow {cx nf L j side} {
    global w cy
    set e [padedge p $cy $w $side]
    set x [fingx $cx $nf $L $j]
    set h [expr {[padw $L] / 2.0}]
    rect metal1 [expr {$x - $h}] [expr {min($e, $e + $side * 0.36)}] [expr {$x + $h}] [expr {max($e, $e + $side * 0.36)}]
}

# ---- placement (um) ----
set w 15          ;# one finger's width, every PMOS here
set cy 0          ;# centre line of the pair row; the o1 buses run along it into the load heads
set xe -8.25      ;# right outer edge of the half's p-tap ring (its implant reaches 0.125 um further; the channel starts at -8)
set gap 2.0       ;# between neighbouring rings (n-wells >= 1.27 apart after their 0.2 um margin)
set rin 0.8       ;# a device's n-well to its ring's inner edge
set yon [expr {$cy + 0.5}]   ;# o1_n drain bus (0.5 um)
set yop [expr {$cy - 0.5}]   ;# o1_p drain bus
set ycs [expr {$cy + 4.5}]   ;# pair source bus (1.5 um: it carries the stage-1 tail current)
# gate buses outside the diffusion: first (A) and second (B) level on each side
set yg1 8.5
set yg2 9.4
set pry 10.8      ;# pair rings' outer half height

# main pair, 0.15 um: 18 units of two fingers + a dummy finger at each end (nf 38)
set Lm 0.15
set nfp 38
# unit order: 9 A (XM1: o1_n, gate m_p) and 9 B (XM2: o1_p, gate m_n), runs of two at most;
# nine of each cannot share one centroid in a row of 18: A's centroid sits 1/18 unit left of
# the row's centre and B's as far right (0.11 um apart)
set order_m {A B B A A B B A A B A B B A A B B A}
# injection pair, 0.3 um: 36 units of two fingers + two dummies (nf 74), A: XI1 o1_n, gate ofd;
# B: XI2 o1_p, gate ofr. The order is mirror-symmetric about the row's centre, so both
# centroids sit on it
set Li 0.3
set nfi 74
set order_i {A B B A A B B A A B B A A B B A A B B A A B B A A B B A A B B A A B B A}

# load row: D P N N P D, 5.73 um units, 1 um apart (pitch 6.73, as the mixer)
set lr 13.61
set rp 6.73
set rhalf 2.865
set rbody 8.885   ;# a unit's half length with its heads
set rclr 2.5      ;# units to their ring
# the load row sits low so that its top heads (o1 ends) lie on the pair row's drain buses
set yL [expr {$cy - 7.8025}]

# tail rows, folded in one n-well at L = 1: the upper row XT1 XT1B, the lower row XT0 XPB XT0B,
# both centred on the diode XPB, so each tail's two halves share its centroid; a dummy finger at
# each end of each row, on avdd
set Lt 0.5
set yTb 22.5                     ;# lower row (XT0 XPB XT0B): cs0 next to the injection pair below
set yTa [expr {$yTb + 17.5}]     ;# upper row (XT1 XT1B), room for an n-tap strip between the rows

# ---- x of everything, from the right edge leftwards ----
set lrx2 [expr {$xe - 4.0}]                         ;# load ring right outer edge (o1 jogs beside it)
set lrx1 [expr {$lrx2 - (5 * $rp + 2 * ($rhalf + $rclr + 0.5))}]
set xL0 [expr {$lrx1 + 0.5 + $rclr + $rhalf}]       ;# first load unit (dummy)
set hwi [f_hw $nfi $Li]
set cxI [expr {$lrx1 - $gap - ($hwi + $rin + 0.5)}]
set hwm [f_hw $nfp $Lm]
set cxM [expr {$cxI - ($hwi + $rin + 0.5) - $gap - ($hwm + $rin + 0.5)}]
set xmA [expr {$cxM - ($hwm + $rin + 0.5) - 1.0}]   ;# m_p join (metal3) left of the main pair
set xmB [expr {$xmA - 2.5}]                          ;# m_n join (2.5 um off: less m_p-m_n coupling)

# ---- tail rows: names and finger counts (the end devices carry the row's dummy finger) ----
set rowA {XT1 43 XT1B 43}
set rowB {XT0 39 XPB 3 XT0B 39}
proc f_roww {row {L ""}} {
    global Lt
    if {$L eq ""} { set L $Lt }
    set t -0.6
    foreach {nm n} $row { set t [expr {$t + 2 * [f_hw $n $L] + 0.6}] }
    return $t
}
# the ring is as wide as the widest of the rows at L = 1, the longer row and the pair row with
# its m joins, so the outer ring takes in the pairs and the tail buses reach over to the pair columns
set trx2 [expr {$xe - 2.0}]
set trx1 [expr {min($trx2 - 2 * (0.5 + $rin) - max([f_roww $rowA], [f_roww $rowB], [f_roww $rowA 1.0]), $xmB - 2.0)}]
set xc [expr {($trx1 + $trx2) / 2.0}]               ;# the rows' axis: XPB's centre
set try1 [expr {$yTb - 9.5}]
set try2 [expr {$yTa + 9.5}]
# outer ring
set ox1 [expr {$trx1 - 1.5}]
set ox2 $xe
set oy1 [expr {$yL - $rbody - $rclr - 0.5 - 2.0}]
set oy2 [expr {$try2 + 1.5}]

# ================= tail rows =================
# per device: columns on avdd, on its drain, and its fingers on ib (the rest are dummies)
# XPB's fingers are 9.6 um (w = 28.8, nf = 3): it sits low, its gate pads in line with the tails'
set tw_ {XT0 15 XT1 15 XPB 9.6 XT1B 15 XT0B 15}
set tcx {}
foreach {row yT} [list $rowA $yTa $rowB $yTb] {
    set yTav [expr {$yT + 5.0}]   ;# avdd bus, 2 um
    set yTcs [expr {$yT + 1.5}]   ;# the row's tail bus (cs1 upper, cs0 lower), 1.5 um
    set yTpb [expr {$yT - 5.5}]   ;# XPB's drain, taken down to ib
    set yTps [expr {$yT - 4.0}]   ;# XPB's sources, taken up to avdd on metal3
    set yib [expr {[padedge p $yT $w -1] - 0.18}]
    set tx [expr {$xc - [f_roww $row] / 2.0}]       ;# left n-well edge of the row's first device
    set first [lindex $row 0]
    set last [lindex $row end-1]
    set xcs1 {}
    foreach {nm n} $row {
        set h [f_hw $n $Lt]
        set cx [expr {$tx + $h}]
        set tx [expr {$tx + 2 * $h + 0.6}]
        dict set tcx $nm $cx
        set wd [dict get $tw_ $nm]
        set yd [expr {$yT - ($w - $wd) / 2.0}]
        dev $nm sky130_fd_pr__pfet_01v8 $cx $yd [list w $wd l $Lt nf $n guard 0]
        set S {}; set D {}
        for {set k 0} {$k <= $n} {incr k} {
            if {$nm eq $first} {
                if {$k % 2 == 1 || $k == 0} { lappend S $k } else { lappend D $k }
            } elseif {$nm eq $last} {
                if {$k % 2 == 0 || $k == $n} { lappend S $k } else { lappend D $k }
            } else {
                if {$k % 2 == 0} { lappend S $k } else { lappend D $k }
            }
        }
        # gates: a metal1 strip below over the active fingers, vias to the ib bus
        set j0 [expr {$nm eq $first ? 1 : 0}]
        set j1 [expr {$nm eq $last ? $n - 2 : $n - 1}]
        set e [padedge p $yT $w -1]
        set hp [expr {[padw $Lt] / 2.0}]
        rect metal1 [expr {[fingx $cx $n $Lt $j0] - $hp}] [expr {$e - 0.36}] [expr {[fingx $cx $n $Lt $j1] + $hp}] $e
        for {set j $j0} {$j <= $j1} {incr j} { v1 [fingx $cx $n $Lt $j] [expr {$e - 0.18}] }
        # the row's dummy fingers: top gate pad sideways to the ring (avdd)
        if {$nm eq $first} { f_padto $cx $yT $w $n $Lt 0 1 [expr {$trx1 + 0.4}] }
        if {$nm eq $last} { f_padto $cx $yT $w $n $Lt [expr {$n - 1}] 1 [expr {$trx2 - 0.4}] }
        if {$nm ne "XPB"} {
            foreach k $S { v1 [colx $cx $n $Lt $k] $yTav }
            foreach k $D { v1 [colx $cx $n $Lt $k] $yTcs }
            lappend xcs1 [colx $cx $n $Lt [lindex $D 0]] [colx $cx $n $Lt [lindex $D end]]
        } else {
            # its sources: metal2 below the tail bus, metal3 up to the avdd bus
            set xa [colx $cx $n $Lt 0]; set xb [colx $cx $n $Lt 2]; set xm [colx $cx $n $Lt 1]
            v1 $xa $yTps; v1 $xb $yTps
            rect metal2 [expr {$xa - 0.15}] [expr {$yTps - 0.2}] [expr {$xb + 0.15}] [expr {$yTps + 0.2}]
            v2 $xm $yTps; v2 $xm $yTav
            rect metal3 [expr {$xm - 0.2}] $yTps [expr {$xm + 0.2}] $yTav
            # diode: drain to ib, below the other buses
            foreach k $D {
                set x [colx $cx $n $Lt $k]
                v1 $x $yTpb
                rect metal2 [expr {$x - 0.2}] $yib [expr {$x + 0.2}] $yTpb
            }
        }
    }
    # buses across the row: avdd out to the pad column, the tail bus, ib
    rect metal2 [expr {$trx1 + 0.1}] [expr {$yTav - 1.0}] [expr {$ox2 - 0.5}] [expr {$yTav + 1.0}]
    set xcol [expr {$row eq $rowA ? $cxM : $cxI}]
    lappend xcs1 [expr {$xcol - 0.75}] [expr {$xcol + 0.75}]
    set xcs1 [lsort -real $xcs1]
    rect metal2 [lindex $xcs1 0] [expr {$yTcs - 0.75}] [lindex $xcs1 end] [expr {$yTcs + 0.75}]
    rect metal2 [expr {$trx1 + 1.0}] [expr {$yib - 0.25}] [expr {$ox2 - 1.0}] [expr {$yib + 0.25}]
    # body: the avdd bus onto both sides of the ring, and onto the pad column (metal3)
    foreach x [list [expr {$trx1 + 0.25}] [expr {$trx2 - 0.25}]] { f_vias v1 $x [expr {$yTav - 0.6}] $x [expr {$yTav + 0.6}] }
    f_vias v2 [expr {$xe - 1.6}] [expr {$yTav - 0.6}] [expr {$xe - 0.8}] [expr {$yTav + 0.6}]
    dict set tbus $row [list $yTav $yTcs $yib]
}
lassign [dict get $tbus $rowA] yTavA yTc1 yibA
lassign [dict get $tbus $rowB] yTavB yTc0 yibB
# the rows' ib buses joined at both ends of the rows (metal3, over the lower row's buses)
foreach x [list [expr {$trx1 + 2.0}] [expr {$trx2 - 2.0}]] {
    v2 $x $yibA; v2 $x $yibB
    rect metal3 [expr {$x - 0.3}] $yibB [expr {$x + 0.3}] $yibA
}
# the ring around both rows, on avdd, and an n-tap strip between the rows (the middle fingers
# lay over 15 um from the ring: latch-up rule); the strip is on local interconnect, joining the
# ring at its sides, clear of the gate pads' metal1 on both rows
f_nring $trx1 $try1 $trx2 $try2
set ymt [expr {($yTa + $yTb) / 2.0}]
rect nsd $trx1 [expr {$ymt - 0.25}] $trx2 [expr {$ymt + 0.25}]
rect locali $trx1 [expr {$ymt - 0.25}] $trx2 [expr {$ymt + 0.25}]
rect nsc [expr {$trx1 + 0.6}] [expr {$ymt - 0.085}] [expr {$trx2 - 0.6}] [expr {$ymt + 0.085}]

# ================= pairs =================
# one pair in one generator device of nf fingers centred at (cx, cy), its two-finger units in
# the given order: source columns on the source bus, A and B drain columns on o1_n and o1_p, its
# ring and body; returns the ring's left and right outer x
proc f_pair {nm cx L nf order} {
    global w cy yon yop ycs rin pry
    dev $nm sky130_fd_pr__pfet_01v8 $cx $cy [list w $w l $L nf $nf guard 0]
    set S {}; set DA {}; set DB {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 1 || $k == 0 || $k == $nf} { lappend S $k; continue }
        if {[lindex $order [expr {$k / 2 - 1}]] eq "A"} { lappend DA $k } else { lappend DB $k }
    }
    set hw [f_hw $nf $L]
    set x1 [expr {$cx - $hw - $rin - 0.5}]
    set x2 [expr {$cx + $hw + $rin + 0.5}]
    # the end columns' vias sit higher on the bus, clear of their neighbours' (0.48 um pitch)
    colbus $cx $nf $L [lrange $S 1 end-1] $ycs 1.5 [expr {$x1 + 0.1}] [expr {$x2 - 0.1}]
    v1 [colx $cx $nf $L 0] [expr {$ycs + 0.55}]
    v1 [colx $cx $nf $L $nf] [expr {$ycs + 0.55}]
    foreach k $DA { v1 [colx $cx $nf $L $k] $yon }
    foreach k $DB { v1 [colx $cx $nf $L $k] $yop }
    f_nring $x1 [expr {$cy - $pry}] $x2 [expr {$cy + $pry}]
    # body: source bus onto both sides of the ring
    foreach x [list [expr {$x1 + 0.25}] [expr {$x2 - 0.25}]] { f_vias v1 $x [expr {$ycs - 0.4}] $x [expr {$ycs + 0.4}] }
    return [list $x1 $x2]
}
# gate stubs of fingers j (1..nf-2) of the A or B units on one side, to the bus levels y1 (A), y2 (B)
proc f_gates {cx L nf order side yA yB} {
    global w cy
    for {set j 1} {$j < $nf - 1} {incr j} {
        if {![haspad $L $j $side]} continue
        set u [lindex $order [expr {($j - 1) / 2}]]
        gatestub p $cx $cy $w $nf $L $j $side [expr {$u eq "A" ? $yA : $yB}]
    }
}

# main pair: gates joined on metal3 around its left end, opposite the drain buses' exit to the
# right, so m_p and m_n never cross o1_p or o1_n (COMP2's input capacitance)
lassign [f_pair XM12 $cxM $Lm $nfp $order_m] mx1 mx2
foreach s {1 -1} {
    f_gates $cxM $Lm $nfp $order_m $s [expr {$cy + $s * $yg1}] [expr {$cy + $s * $yg2}]
    set xr [fingx $cxM $nfp $Lm [expr {$nfp - 2}]]
    rect metal2 [expr {$xmA - 0.3}] [expr {$cy + $s * $yg1 - 0.25}] [expr {$xr + 0.2}] [expr {$cy + $s * $yg1 + 0.25}]
    rect metal2 [expr {$xmB - 0.3}] [expr {$cy + $s * $yg2 - 0.25}] [expr {$xr + 0.2}] [expr {$cy + $s * $yg2 + 0.25}]
    v2 $xmA [expr {$cy + $s * $yg1}]
    v2 $xmB [expr {$cy + $s * $yg2}]
}
rect metal3 [expr {$xmA - 0.3}] $oy1 [expr {$xmA + 0.3}] [expr {$cy + $yg1 + 0.3}]
rect metal3 [expr {$xmB - 0.3}] $oy1 [expr {$xmB + 0.3}] [expr {$cy + $yg2 + 0.3}]
pin m_p metal3 [expr {$xmA - 0.3}] $oy1 [expr {$xmA + 0.3}] [expr {$oy1 + 1.0}]
pin m_n metal3 [expr {$xmB - 0.3}] $oy1 [expr {$xmB + 0.3}] [expr {$oy1 + 1.0}]
# dummy fingers (0 below, nf-1 on top) to the ring (cs1)
f_padto $cxM $cy $w $nfp $Lm 0 -1 [expr {$mx1 + 0.4}]
f_padto $cxM $cy $w $nfp $Lm [expr {$nfp - 1}] 1 [expr {$mx2 - 0.4}]
netlabel cs1 metal2 [expr {$cxM - 2}] [expr {$ycs - 0.75}] [expr {$cxM + 2}] [expr {$ycs + 0.75}]

# injection pair: pads on both sides at L = 0.3; its gates below, to ofd and ofr straight down
lassign [f_pair XI12 $cxI $Li $nfi $order_i] ix1 ix2
f_gates $cxI $Li $nfi $order_i -1 [expr {$cy - $yg1}] [expr {$cy - $yg2}]
set xl [fingx $cxI $nfi $Li 1]
set xr [fingx $cxI $nfi $Li [expr {$nfi - 2}]]
set xofd [expr {$cxI - 3.0}]
set xofr [expr {$cxI - 1.8}]
rect metal2 [expr {$xl - 0.2}] [expr {$cy - $yg1 - 0.25}] [expr {$xr + 0.2}] [expr {$cy - $yg1 + 0.25}]
rect metal2 [expr {$xl - 0.2}] [expr {$cy - $yg2 - 0.25}] [expr {$xr + 0.2}] [expr {$cy - $yg2 + 0.25}]
v2 $xofd [expr {$cy - $yg1}]
v2 $xofr [expr {$cy - $yg2}]
rect metal3 [expr {$xofd - 0.3}] $oy1 [expr {$xofd + 0.3}] [expr {$cy - $yg1 + 0.3}]
rect metal3 [expr {$xofr - 0.3}] $oy1 [expr {$xofr + 0.3}] [expr {$cy - $yg2 + 0.3}]
pin ofd metal3 [expr {$xofd - 0.3}] $oy1 [expr {$xofd + 0.3}] [expr {$oy1 + 1.0}]
pin ofr metal3 [expr {$xofr - 0.3}] $oy1 [expr {$xofr + 0.3}] [expr {$oy1 + 1.0}]
# the pads left open (active fingers on top, dummies below) grown to metal1's minimum area
for {set j 1} {$j < $nfi - 1} {incr j} { f_padgrow $cxI $nfi $Li $j 1 }
foreach j [list 0 [expr {$nfi - 1}]] { f_padgrow $cxI $nfi $Li $j -1 }
# dummy fingers: their top pads to the ring (cs0)
f_padto $cxI $cy $w $nfi $Li 0 1 [expr {$ix1 + 0.4}]
f_padto $cxI $cy $w $nfi $Li [expr {$nfi - 1}] 1 [expr {$ix2 - 0.4}]
netlabel cs0 metal2 [expr {$cxI - 2}] [expr {$ycs - 0.75}] [expr {$cxI + 2}] [expr {$ycs + 0.75}]

# tails to pair sources: metal3, 1.5 um (0.8 mA); cs1 rises over the lower tail row to the upper
foreach cx [list $cxM $cxI] yt [list $yTc1 $yTc0] {
    rect metal3 [expr {$cx - 0.75}] [expr {$ycs - 0.75}] [expr {$cx + 0.75}] [expr {$yt + 0.75}]
    f_vias v2 [expr {$cx - 0.45}] [expr {$ycs - 0.45}] [expr {$cx + 0.45}] [expr {$ycs + 0.45}]
    f_vias v2 [expr {$cx - 0.45}] [expr {$yt - 0.45}] [expr {$cx + 0.45}] [expr {$yt + 0.45}]
}

# ================= loads =================
set order_r {D P N N P D}
set names_r {XR1D0 XR1A XR2A XR2B XR1B XR1D1}
set yh [expr {$yL + 7.8025}]     ;# centre of the top heads
set lry1 [expr {$yL - $rbody - $rclr - 0.5}]
set lry2 [expr {$yL + $rbody + $rclr + 0.5}]
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$xL0 + $i * $rp}]
    dev [lindex $names_r $i] sky130_fd_pr__res_high_po_5p73 $x $yL [list l $lr nx 1 guard 0]
    switch [lindex $order_r $i] {
        P { f_vias v1 [expr {$x - 1.8}] $yop [expr {$x + 1.8}] $yop }
        N { f_vias v1 [expr {$x - 1.8}] $yon [expr {$x + 1.8}] $yon }
    }
}
tapring p $lrx1 $lry1 $lrx2 $lry2
# dummies' top ends to the ring; every unit's bottom end on one avss strap, out to the outer ring
rect metal1 [expr {$lrx1 + 0.25}] [expr {$yh - 0.8}] $xL0 [expr {$yh + 0.8}]
rect metal1 [expr {$xL0 + 5 * $rp}] [expr {$yh - 0.8}] [expr {$lrx2 - 0.25}] [expr {$yh + 0.8}]
set ys [expr {$yL - 7.8025}]
rect metal1 [expr {$lrx1 + 0.25}] [expr {$ys - 0.8}] [expr {$ox2 - 0.25}] [expr {$ys + 0.8}]

# o1 buses: from the main pair's first drain column through the injection pair and the load heads
set xjn [expr {$xe - 2.5}]
set xjp [expr {$xe - 1.5}]
rect metal2 [colx $cxM $nfp $Lm 2] [expr {$yon - 0.25}] [expr {$xjn + 0.3}] [expr {$yon + 0.25}]
rect metal2 [colx $cxM $nfp $Lm 2] [expr {$yop - 0.25}] [expr {$xjp + 0.3}] [expr {$yop + 0.25}]

# ================= outer ring and interface pads =================
tapring p $ox1 $oy1 $ox2 $oy2
# o1_n pad above its bus, o1_p pad below (2 um apart)
v2 $xjn $yon
rect metal3 [expr {$xjn - 0.3}] $yon [expr {$xjn + 0.3}] [expr {$cy + 2.5}]
rect metal3 [expr {$xjn - 0.3}] [expr {$cy + 2.0}] -6 [expr {$cy + 3.0}]
v2 $xjp $yop
rect metal3 [expr {$xjp - 0.3}] [expr {$cy - 2.5}] [expr {$xjp + 0.3}] $yop
rect metal3 [expr {$xjp - 0.3}] [expr {$cy - 3.0}] -6 [expr {$cy - 2.0}]
# avss pad on the loads' strap where it meets the outer ring
rect metal2 [expr {$xe - 3.0}] [expr {$ys - 0.8}] [expr {$xe - 0.5}] [expr {$ys + 0.8}]
f_vias v1 [expr {$xe - 2.8}] [expr {$ys - 0.6}] [expr {$xe - 1.6}] [expr {$ys + 0.6}]
f_vias v2 [expr {$xe - 1.3}] [expr {$ys - 0.6}] [expr {$xe - 0.7}] [expr {$ys + 0.6}]
rect metal3 [expr {$xe - 1.6}] [expr {$ys - 1.0}] -6 [expr {$ys + 1.0}]
# avdd and ib pads at the right ends of the lower tail row's buses; the upper row's avdd bus
# joins the pad on a metal3 column beside the ring
rect metal3 [expr {$xe - 1.9}] [expr {$yTavB - 1.0}] -6 [expr {$yTavB + 1.0}]
rect metal3 [expr {$xe - 1.9}] [expr {$yTavB - 1.0}] [expr {$xe - 0.5}] [expr {$yTavA + 1.0}]
v2 [expr {$xe - 1.4}] $yibB
rect metal3 [expr {$xe - 1.7}] [expr {$yibB - 0.5}] -6 [expr {$yibB + 0.5}]

# pad y ranges for the test driver and the report
set f_pads [dict create avdd [list [expr {$yTavB - 1.0}] [expr {$yTavB + 1.0}]] \
    ib [list [expr {$yibB - 0.5}] [expr {$yibB + 0.5}]] \
    o1_n [list [expr {$cy + 2.0}] [expr {$cy + 3.0}]] o1_p [list [expr {$cy - 3.0}] [expr {$cy - 2.0}]] \
    avss [list [expr {$ys - 1.0}] [expr {$ys + 1.0}]]]
