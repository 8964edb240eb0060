# layout/comp2_back.tcl -- COMP2's back: stages 2..4, the output OTA and its mirrors, with
# their tails. Sourced by layout/comp2.tcl after layout/common.tcl; paints
# flat into the current edit cell at absolute coordinates (um), wholly at x >= 8 but for the
# interface pads (metal3, left edge at x = 6): avdd, avss, ib, o1_p, o1_n.
# Floor plan, top to bottom:
#   tails row      XT2 XT4 XT5 XT3 in one n-well, n-tap ring on avdd, gates on one ib line
#   channel A      metal2 tracks: each tail's drain to its pair's ring (the common source)
#   pairs row      stage 2, stage 3, stage 4, OTA pairs, then XP3 and XP9, each in its own well
#                  (ring and well close around the device); stage 4's drains reach the OTA's
#                  gates here, on metal2
#   channel B      metal2 tracks, one a net, reached by metal3 verticals from above and below
#   bottom row     loads of stages 2..4 (stage 4's raised into the channel, right under
#                  stage 4), the mirrors' source resistors, the NMOS mirrors,
#                  XT3R/XT9A/XT9B; each group in a p-tap ring on avss
# The pairs, the tails, XP3/XP9 and XK3 are drawn with their columns' metal1 over half the
# finger width (60% in the tails), the diffusion contacts and local interconnect over all
# of it: less coupling between neighbouring drain and source columns.
# c2's drains sit at the right end (XP9, XN9) with its pin on the right edge.
# Words of this file (b_ prefix); the rest are layout/common.tcl's.

# ---- placement variables ----
set b_x0 10.5        ;# left edge of the wells and rings (the outer avss ring is at 8 .. 8.5)
set b_gap 2.0        ;# between neighbouring wells (>= 1.27) and between ring groups
set b_yt 62.0        ;# centre line of the tails row
set b_ytop 47.5      ;# top edge of the pair rings
set b_chA {51.5 50.5 49.5 48.5}   ;# channel A tracks: cs2 cs3 cs5 cs4
set b_chB 27.5       ;# top track of channel B; tracks 1 um apart downwards
set b_ybot 10.5      ;# top edge of the bottom row's rings
set b_yg3 21.5       ;# top edge of stage 4's load ring (raised under stage 4, see g3)
set b_ypb 28.5       ;# bottom edge of XP3's and XP9's rings
set b_rp69 2.0       ;# pitch of 0.69 um resistor units (1.31 um between bodies)

# ---- record of metal3 verticals and metal2 tracks, checked for clashes at the end ----
set b_m3 {}
set b_m2 {}
proc b_v3 {net x ya yb} {
    global b_m3
    set lo [expr {min($ya, $yb)}]
    set hi [expr {max($ya, $yb)}]
    rect metal3 [expr {$x - 0.25}] [expr {$lo - 0.2}] [expr {$x + 0.25}] [expr {$hi + 0.2}]
    lappend b_m3 [list $net $x $lo $hi]
}
proc b_h2 {net y xa xb {h 0.5}} {
    global b_m2
    set lo [expr {min($xa, $xb)}]
    set hi [expr {max($xa, $xb)}]
    rect metal2 [expr {$lo - 0.2}] [expr {$y - $h / 2.0}] [expr {$hi + 0.2}] [expr {$y + $h / 2.0}]
    lappend b_m2 [list $net $y $lo $hi]
}
# a via stack metal1 - metal2 - metal3 at (x, y)
proc b_v12 {x y} {
    v1 [g $x] [g $y]
    v2 [g $x] [g $y]
}
# one net in a channel: a metal2 track at y, and for each terminal {x yend kind} a metal3
# vertical from the terminal to the track; kind m1: the terminal is metal1 (via stack),
# m2: metal2 (v2), m3: the terminal is already metal3
proc b_net {net y terms} {
    set xs {}
    foreach t $terms {
        lassign $t x ye kind
        set x [g $x]
        set ye [g $ye]
        if {$kind eq "m1"} { b_v12 $x $ye } elseif {$kind eq "m2"} { v2 $x $ye }
        b_v3 $net $x $ye $y
        v2 $x $y
        lappend xs $x
    }
    b_h2 $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# columns of a device of nf fingers whose first dl and last dr fingers are dummies on the
# source net: returns {source columns, drain columns}
proc b_cols {nf dl dr} {
    set s {}
    set d {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k < $dl || $k > $nf - $dr || ($k - $dl) % 2 == 0} { lappend s $k } else { lappend d $k }
    }
    return [list $s $d]
}

# an n-well rectangle around an n-tap ring (0.2 um beyond the tap, enclosure 0.18)
proc b_nwell {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}

# ---- a PMOS pair: one generator device of 2-finger units (source, drain, source) in the
# order given (A/B), a dummy finger at each end (gate and columns on cs), in its own n-well
# with an n-tap ring on cs. Gates: L < 0.3 puts the first finger of a unit's pad on top and
# the second below, so each side has a gA and a gB metal2 bus; gA's are joined by metal3 at
# xl (left), gB's at xr (right). Drains: A's bus leaves at xl2 (left), B's at xr2 (right);
# with aleft 0, A's bus has no left exit and stops at the last column (the caller takes it
# out to the right); extra: more generator parameters. Returns a dict of the block's edges and exits.
proc b_pair {name cx cy w L order {aleft 1} {extra {}}} {
    set n [llength $order]
    set nf [expr {2 * $n + 2}]
    dev $name sky130_fd_pr__pfet_01v8 $cx $cy [concat [list w $w l $L nf $nf guard 0] $extra]
    set hw [expr {$nf * [pitch $L] / 2.0 + 0.3}]
    set xl [expr {$cx - $hw - 1.0}]
    set xl2 [expr {$xl - 1.2}]
    set xr [expr {$cx + $hw + 1.0}]
    set xr2 [expr {$xr + 1.2}]
    # the block's footprint (x1, x2: placement) holds the exits; the ring and well (rx1, rx2,
    # y1, y2) hug the device and its gate buses, and the exits' metal2 and metal3 cross the
    # ring: the well, on cs, is that node's largest capacitance
    set x1 [expr {$xl2 - 1.4}]
    set x2 [expr {$xr2 + 1.4}]
    set rx1 [expr {$cx - $hw - 0.7}]
    set rx2 [expr {$cx + $hw + 0.7}]
    set yt1 [expr {$cy + $w / 2.0 + 0.75}]
    set yt2 [expr {$yt1 + 0.8}]
    set yb1 [expr {$cy - $w / 2.0 - 0.75}]
    set yb2 [expr {$yb1 - 0.8}]
    set y1 [expr {$yb2 - 1.0}]
    set y2 [expr {$yt2 + 1.0}]
    tapring n $rx1 $y1 $rx2 $y2
    b_nwell $rx1 $y1 $rx2 $y2
    # columns: dummies' and every unit's outer columns on cs, unit u's drain at 2 + 2u
    set cs {0}
    set da {}
    set db {}
    for {set u 0} {$u < $n} {incr u} {
        lappend cs [expr {1 + 2 * $u}]
        if {[lindex $order $u] eq "A"} { lappend da [expr {2 + 2 * $u}] } else { lappend db [expr {2 + 2 * $u}] }
    }
    lappend cs [expr {2 * $n + 1}] [expr {2 * $n + 2}]
    set ydA [expr {$cy + $w / 4.0}]
    set ydB [expr {$cy - $w / 4.0}]
    set c0 [colx $cx $nf $L 0]
    set cn [colx $cx $nf $L $nf]
    # (each dummy's outer column joins its neighbour on metal1: two vias a pitch apart
    # would sit closer than metal1's spacing at L = 0.2)
    colbus $cx $nf $L [lrange $cs 1 end-1] $cy 0.5 [expr {$rx1 + 0.25}] [expr {$rx2 - 0.25}]
    foreach k [list 0 [expr {$nf - 1}]] {
        rect metal1 [expr {[colx $cx $nf $L $k] - 0.115}] [expr {$cy - 0.3}] [expr {[colx $cx $nf $L [expr {$k + 1}]] + 0.115}] [expr {$cy + 0.3}]
    }
    v1 [expr {$rx1 + 0.25}] $cy
    v1 [expr {$rx2 - 0.25}] $cy
    if {$aleft} {
        colbus $cx $nf $L $da $ydA 0.5 $xl2 [expr {$cn + 0.2}]
        v2 $xl2 $ydA
    } else {
        colbus $cx $nf $L $da $ydA 0.5 [expr {[colx $cx $nf $L [lindex $da 0]] - 0.2}] [expr {$cn + 0.2}]
    }
    colbus $cx $nf $L $db $ydB 0.5 [expr {$c0 - 0.2}] $xr2
    v2 $xr2 $ydB
    # gates
    set f1 [fingx $cx $nf $L 1]
    set fl [fingx $cx $nf $L [expr {2 * $n}]]
    foreach y [list $yt1 $yb1] { rect metal2 $xl [expr {$y - 0.25}] [expr {$fl + 0.3}] [expr {$y + 0.25}] }
    foreach y [list $yt2 $yb2] { rect metal2 [expr {$f1 - 0.3}] [expr {$y - 0.25}] $xr [expr {$y + 0.25}] }
    for {set u 0} {$u < $n} {incr u} {
        if {[lindex $order $u] eq "A"} { set yt $yt1; set yb $yb1 } else { set yt $yt2; set yb $yb2 }
        gatestub p $cx $cy $w $nf $L [expr {1 + 2 * $u}] 1 $yt
        gatestub p $cx $cy $w $nf $L [expr {2 + 2 * $u}] -1 $yb
    }
    foreach {x y} [list $xl $yt1 $xl $yb1 $xr $yt2 $xr $yb2] { v2 $x $y }
    rect metal3 [expr {$xl - 0.25}] [expr {$yb1 - 0.2}] [expr {$xl + 0.25}] [expr {$yt1 + 0.2}]
    rect metal3 [expr {$xr - 0.25}] [expr {$yb2 - 0.2}] [expr {$xr + 0.25}] [expr {$yt2 + 0.2}]
    # dummy gates to the ring (cs): finger 0's pad is below, the last finger's on top
    set h [expr {[padw $L] / 2.0}]
    set x [fingx $cx $nf $L 0]
    rect metal1 [expr {$x - $h}] [expr {$y1 + 0.25}] [expr {$x + $h}] [padedge p $cy $w -1]
    set x [fingx $cx $nf $L [expr {$nf - 1}]]
    rect metal1 [expr {$x - $h}] [padedge p $cy $w 1] [expr {$x + $h}] [expr {$y2 - 0.25}]
    return [dict create x1 $x1 x2 $x2 rx1 $rx1 rx2 $rx2 y1 $y1 y2 $y2 xl $xl xl2 $xl2 xr $xr xr2 $xr2 \
                yt1 $yt1 yt2 $yt2 yb1 $yb1 yb2 $yb2 ydA $ydA ydB $ydB cx $cx cy $cy]
}

# ---- a MOS of L >= 0.3 (pads on both sides) with dl/dr dummy fingers on its source net:
# source bus at ys, drain bus at yd (metal2, over the device's own columns), the real
# fingers' bottom pads joined by a metal1 strip (returned: its centre y, and x range), the
# dummies' top pads run up to ytie (the ring on the source net); cov: the columns' metal1
# as a percentage of the finger width, centred (the buses at ys and yd must fall inside).
proc b_fet {name gen type cx cy w L nreal dl dr ys yd ytie {cov 100}} {
    set nf [expr {$nreal + $dl + $dr}]
    dev $name $gen $cx $cy [list w $w l $L nf $nf guard 0 viasrc $cov viadrn $cov]
    lassign [b_cols $nf $dl $dr] sc dc
    set c0 [colx $cx $nf $L 0]
    set cn [colx $cx $nf $L $nf]
    colbus $cx $nf $L $sc $ys 0.5 $c0 $cn
    colbus $cx $nf $L $dc $yd 0.5 [colx $cx $nf $L [lindex $dc 0]] [colx $cx $nf $L [lindex $dc end]]
    set h [expr {[padw $L] / 2.0}]
    set e [padedge $type $cy $w -1]
    set xa [expr {[fingx $cx $nf $L $dl] - $h}]
    set xb [expr {[fingx $cx $nf $L [expr {$nf - $dr - 1}]] + $h}]
    rect metal1 $xa [expr {$e - 0.36}] $xb $e
    set et [padedge $type $cy $w 1]
    for {set j 0} {$j < $nf} {incr j} {
        if {$j < $dl || $j >= $nf - $dr} {
            set x [fingx $cx $nf $L $j]
            rect metal1 [expr {$x - $h}] $et [expr {$x + $h}] $ytie
        }
    }
    return [list [g [expr {$e - 0.18}]] $xa $xb $c0 $cn]
}

# ---- a row of resistor units (instance names as listed) at pitch p from x0 (centres),
# centre line cy, in a p-tap ring on avss 1 um clear of the units; the first and last units
# are dummies with both ends on the ring. Every other unit's bottom end goes to the ring
# unless listed in keep (index). Returns {xs ytop ybot x1 x2 y1 y2}: the centres, the top
# and bottom ends' inner edges, the ring.
proc b_resrow {names gen wr l x0 cy p keep} {
    set xs {}
    set n [llength $names]
    for {set i 0} {$i < $n} {incr i} {
        set x [g [expr {$x0 + $i * $p}]]
        lappend xs $x
        dev [lindex $names $i] $gen $x $cy [list l $l nx 1 guard 0]
    }
    set ht [expr {$l / 2.0}]
    set hb [expr {$l / 2.0 + 2.08}]
    set x1 [expr {$x0 - $wr / 2.0 - 1.5}]
    set x2 [expr {[lindex $xs end] + $wr / 2.0 + 1.5}]
    set y1 [expr {$cy - $hb - 1.5}]
    set y2 [expr {$cy + $hb + 1.5}]
    tapring p $x1 $y1 $x2 $y2
    set hp [expr {$wr / 2.0 - 0.05}]
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $xs $i]
        if {[lsearch $keep $i] < 0} {
            rect metal1 [expr {$x - $hp}] [expr {$y1 + 0.25}] [expr {$x + $hp}] [expr {$cy - $ht - 0.5}]
        }
    }
    # dummies' top ends to the ring's sides
    foreach x [list [lindex $xs 0] [lindex $xs end]] xr [list [expr {$x1 + 0.25}] [expr {$x2 - 0.25}]] {
        rect metal1 [expr {min($x, $xr)}] [expr {$cy + $ht + 0.5}] [expr {max($x, $xr)}] [expr {$cy + $ht + 1.5}]
    }
    return [list $xs [expr {$cy + $ht}] [expr {$cy - $ht}] $x1 $x2 $y1 $y2]
}

# ---- XP3 (diode, pg, source and body t3) and XP9 (pull-up, c2, gate pg, body t9): lvt,
# L = 0.75, side by side for matching, each in its own n-well (body = own source) with an
# n-tap ring on that source; a dummy finger at each end of each, tied to its ring.
# The well is the source's (t3's, t9's) largest capacitance, so the ring hugs the device:
# b_pdm (1.0 um) from the outer columns' edges to the ring's outside (0.5 um of metal1 from
# the columns), 0.75 um above the top gate pads and b_pdb (1.0 um) below the bottom gate
# strip; the gate's and drain's exits cross the ring on metal2 and metal3.
set b_pdm 1.0
set b_pdb 1.0
proc b_pdiode {name cx cy w nreal} {
    global b_pdm b_pdb
    set L 0.75
    set nf [expr {$nreal + 2}]
    set hw [expr {$nf * [pitch $L] / 2.0 + 0.3}]
    set x1 [expr {$cx - $hw - $b_pdm}]
    set x2 [expr {$cx + $hw + $b_pdm}]
    set y2 [g [expr {$cy + $w / 2.0 + 0.435 + 0.75}]]
    set y1 [g [expr {$cy - $w / 2.0 - 0.565 - $b_pdb}]]
    tapring n $x1 $y1 $x2 $y2
    b_nwell $x1 $y1 $x2 $y2
    set ys [g [expr {$cy + $w / 4.0}]]
    set yd [g [expr {$cy - $w / 4.0}]]
    set r [b_fet $name sky130_fd_pr__pfet_01v8_lvt p $cx $cy $w $L $nreal 1 1 $ys $yd [expr {$y2 - 0.25}] 50]
    # source bus to the ring's sides
    rect metal2 [expr {$x1 + 0.1}] [expr {$ys - 0.25}] [expr {$x2 - 0.1}] [expr {$ys + 0.25}]
    v1 [expr {$x1 + 0.25}] $ys
    v1 [expr {$x2 - 0.25}] $ys
    return [concat $r [list $x1 $x2 $y1 $y2 $yd]]
}

# centre line of a resistor row of length l whose ring's top is at b_ybot
proc b_rcy {l} {
    global b_ybot
    return [g [expr {$b_ybot - 1.5 - 2.08 - $l / 2.0}]]
}

# x of device i's left (0) and right (1) columns
proc b_nc {i s} {
    global b_xd0
    return [expr {$b_xd0 + 2.0 * $i + ($s ? 0.52 : -0.52)}]
}

# resistor row k's unit i: centre x; y of its top end's inner edge + d; of its bottom's - d
proc b_rx {k i} {
    global b_G
    return [lindex [dict get $b_G $k] 0 $i]
}
proc b_rt {k d} {
    global b_G
    return [expr {[lindex [dict get $b_G $k] 1] + $d}]
}
proc b_rb {k d} {
    global b_G
    return [expr {[lindex [dict get $b_G $k] 2] - $d}]
}

# pair block k's value key (see b_pair)
proc b_p {k key} {
    global b_P
    return [dict get $b_P $k $key]
}

# =====================================================================================
# The drawing, in one proc so that its working variables stay local; it leaves b_pads (each
# interface pad: net, y1, y2) and b_bbox (x1 y1 x2 y2 of the outer ring) for comp2.tcl.
proc b_draw {} {
    global b_x0 b_gap b_yt b_ytop b_chA b_chB b_ybot b_yg3 b_ypb b_pdm b_pdb b_rp69 b_G b_P b_xd0 b_m3 b_m2 b_pads b_bbox
    # ---- pairs row: stage 2, stage 3, stage 4, OTA (left to right, in signal order) ----
    # Stage 2: XM3 (A: gate o1_p, drain o2_n) / XM4 (B: gate o1_n, drain o2_p), 8 units a side
    # (16 fingers of 10 um) as ABBA x 4: both centroids on the device's centre.
    # Stage 3: XM5 (A: o2_p -> d_n) / XM6 (B: o2_n -> d_p), 2 units a side, ABBA: centred.
    # Stage 4: XM9 (A: d_p -> e_n) / XM10 (B: d_n -> e_p) and the OTA XM8 (A: e_p -> xb) /
    # XM7 (B: e_n -> xa): one unit a side, AB: the centroids are one unit (2 finger pitches,
    # 0.98 um) apart, the closest a single unit a side allows. Stage 4's drains reach the
    # OTA's gates inside the pairs row, not through channel B: e_p on metal2 straight across
    # from stage 4's right exit to the OTA's left gate join (XM8's), e_n from the right end
    # of stage 4's A bus over the gap between the wells to the top of the OTA's B gate bus
    # (XM7's); so stage 4's A bus has no left exit.
    set b_pairs {s2 {XM3_XM4 10 0.25 {A B B A A B B A A B B A A B B A} 1 {viasrc 50 viadrn 50}}
                 s3 {XM5_XM6 10 0.25 {A B B A} 1 {viasrc 50 viadrn 50}}
                 s4 {XM9_XM10 12 0.2 {A B} 0 {viasrc 50 viadrn 50}}
                 ot {XM8_XM7 12 0.2 {A B} 1 {viasrc 50 viadrn 50}}}
    set x $b_x0
    set b_P {}
    foreach {k spec} $b_pairs {
        lassign $spec nm w L order aleft extra
        set nf [expr {2 * [llength $order] + 2}]
        set hw [expr {$nf * [pitch $L] / 2.0 + 0.3}]
        set cx [g [expr {$x + 3.6 + $hw}]]
        set cy [g [expr {$b_ytop - $w / 2.0 - 3.5}]]
        dict set b_P $k [b_pair $nm $cx $cy $w $L $order $aleft $extra]
        set x [expr {[dict get $b_P $k x2] + $b_gap}]
    }
    # e_p: stage 4's B bus (ydB, exit xr2) on to the OTA's A gate join (metal3 at xl)
    rect metal2 [b_p s4 xr2] [expr {[b_p s4 ydB] - 0.25}] [expr {[b_p ot xl] + 0.2}] [expr {[b_p s4 ydB] + 0.25}]
    v2 [b_p ot xl] [b_p s4 ydB]
    # e_n: stage 4's A bus (ydA) out to the right, up the middle of the gap between the two
    # wells (xg) to the OTA's top B gate bus (yt2), along it to where that bus begins
    set xg [g [expr {([b_p s4 x2] + [b_p ot x1]) / 2.0}]]
    set s4nf 6
    set s4cn [colx [b_p s4 cx] $s4nf 0.2 $s4nf]
    rect metal2 [expr {$s4cn + 0.2}] [expr {[b_p s4 ydA] - 0.25}] [expr {$xg + 0.25}] [expr {[b_p s4 ydA] + 0.25}]
    rect metal2 [expr {$xg - 0.25}] [expr {[b_p s4 ydA] - 0.25}] [expr {$xg + 0.25}] [expr {[b_p ot yt2] + 0.25}]
    rect metal2 [expr {$xg - 0.25}] [expr {[b_p ot yt2] - 0.25}] [expr {[fingx [b_p ot cx] 6 0.2 1] - 0.2}] [expr {[b_p ot yt2] + 0.25}]

    # ---- tails row: XT2 XT4 XT5 XT3 (XT4 right over the OTA, XT5 next to it: the OTA's and
    # stage 4's tail nodes, the faster ones, get the short links; XT3 last, at the right end),
    # one n-well, n-tap ring on avdd, a dummy finger at each end of each device (XT3's 25 fingers end on a drain column at
    # the right, so its only dummy is on the left), the real fingers' bottom pads on one ib line
    set tails {XT2 40 1 1 XT4 6 1 1 XT5 8 1 1 XT3 25 1 0}
    set tL 0.5
    set tw 15
    set ty1 [expr {$b_yt - 9.5}]
    set ty2 [expr {$b_yt + 9.5}]
    set tys [expr {$b_yt + 3.5}]
    set tyd [expr {$b_yt - 3.5}]
    set x [expr {$b_x0 + 1.5}]
    set T {}
    foreach {nm n dl dr} $tails {
        set nf [expr {$n + $dl + $dr}]
        set hw [expr {$nf * [pitch $tL] / 2.0 + 0.33}]
        set cx [g [expr {$x + $hw}]]
        lassign [b_fet $nm sky130_fd_pr__pfet_01v8 p $cx $b_yt $tw $tL $n $dl $dr $tys $tyd [expr {$ty2 - 0.25}] 60] sy xa xb c0 cn
        lassign [b_cols $nf $dl $dr] sc dc
        dict set T $nm [list [colx $cx $nf $tL [lindex $dc 0]] [colx $cx $nf $tL [lindex $dc end]]]
        v1 [expr {$xa + 0.48}] $sy
        set tsy $sy
        set txb $xb
        set x [expr {$cx + $hw + 1.5}]
    }
    set tx2 $x
    tapring n $b_x0 $ty1 $tx2 $ty2
    b_nwell $b_x0 $ty1 $tx2 $ty2
    # sources: one avdd line across the row, to the ring's sides and out to the avdd pad;
    # 1 um wide: it carries the back's whole supply current (~1 mA)
    rect metal2 8.3 [expr {$tys - 0.5}] [expr {$tx2 - 0.1}] [expr {$tys + 0.5}]
    v1 [expr {$b_x0 + 0.25}] $tys
    v1 [expr {$tx2 - 0.25}] $tys
    # gates: the ib line, out to the ib pad
    rect metal2 8.3 [expr {$tsy - 0.25}] [expr {$txb}] [expr {$tsy + 0.25}]

    # ---- channel A: each tail's drain to its pair's ring (the pair's common source and body)
    foreach nm {XT2 XT3 XT5 XT4} k {s2 s3 s4 ot} net {cs2 cs3 cs5 cs4} y $b_chA {
        lassign [dict get $T $nm] dlo dhi
        set xp [dict get $b_P $k cx]
        # both landings (xt and xt + 0.5) inside the tail's drain bus
        set xt [expr {min(max($xp, $dlo + 0.3), $dhi - 0.8)}]
        # two verticals side by side (1 um of metal3, two vias at each end): up to 0.4 mA
        set yr [expr {[dict get $b_P $k y2] - 0.25}]
        b_net $net $y [list [list $xt $tyd m2] [list [expr {$xt + 0.5}] $tyd m2] \
                            [list $xp $yr m1] [list [expr {$xp + 0.5}] $yr m1]]
    }
    netlabel cs5 metal2 [dict get $b_P s4 cx] [expr {[lindex $b_chA 2] - 0.25}] [expr {[dict get $b_P s4 cx] + 0.5}] [expr {[lindex $b_chA 2] + 0.25}]
    netlabel cs4 metal2 [dict get $b_P ot cx] [expr {[lindex $b_chA 3] - 0.25}] [expr {[dict get $b_P ot cx] + 0.5}] [expr {[lindex $b_chA 3] + 0.25}]

    # ---- bottom row ----
    # loads: D A B D rows (dummies at the ends, both ends on the ring), A and B side by side
    # (one unit a side: the closest their centroids can come), in the stages' order, the
    # A side (its drain leaves on the left; stage 4's both leave on the right) on the left; 1 um between 5.73 and 2.85 um
    # bodies, 1.31 um between 0.69 um ones.
    # g4, the NMOS mirrors' source resistors: D S9A S2 S1 S3 S9B D. S9A + S9B (XN9's 2.5 kOhm)
    # are centred on S1 (XN1's), as XN9's fingers on XN1; S2 and S3 (XN2's and XN3's) sit
    # either side of S1, their centroids 4 um apart (the pair's centre on the row's).
    # g3, stage 4's loads, sits higher than the row, its ring's top at b_yg3, right under
    # stage 4 and just below e_p's and e_n's short tracks (no other track crosses its
    # columns): e_p and e_n reach their loads in a few microns of metal3.
    set b_G {}
    set x [expr {$b_x0 + 1.5}]
    foreach {k names gen wr l p keep top} [list \
            g1 {XR4d XR4 XR3 XR3d} sky130_fd_pr__res_high_po_5p73 5.73 24.18 6.73 {} $b_ybot \
            g2 {XR6d XR6 XR5 XR5d} sky130_fd_pr__res_high_po_2p85 2.85 19.31 3.85 {} $b_ybot \
            g3 {XR8d XR8 XR7 XR7d} sky130_fd_pr__res_high_po_0p69 0.69 14.2 $b_rp69 {} $b_yg3 \
            g4 {XSd1 XS9A XS2 XS1 XS3 XS9B XSd2} sky130_fd_pr__res_high_po_0p69 0.69 9.5 $b_rp69 {} $b_ybot] {
        set cyr [g [expr {$top - 1.5 - 2.08 - $l / 2.0}]]
        set r [b_resrow $names $gen $wr $l [expr {$x + $wr / 2.0}] $cyr $p $keep]
        dict set b_G $k $r
        set x [expr {[lindex $r 4] + $b_gap}]
    }

    # ---- XT3R / XT9A / XT9B (avdd to t3 / t9): D T9A T3R T9B D, T3R on the centroid of T9A+T9B.
    # Their bottom ends (avdd) share one metal1 strip, leaving on metal3 beside T9B.
    set r [b_resrow {XTd1 XT9A XT3R XT9B XTd2} sky130_fd_pr__res_high_po_0p69 0.69 9.5 [expr {$x + 0.345}] [b_rcy 9.5] $b_rp69 {1 2 3}]
    dict set b_G g5 $r
    set x [expr {[lindex $r 4] + $b_gap}]

    # ---- NMOS mirrors, one p-tap ring on avss: row 1 D XN9a XN1 XN9b D (XN9's two fingers
    # either side of XN1: common centroid), row 2 D XN2 XN3 D (one finger each: centroids
    # 2 um apart) and the cascode XK3 (6 fingers of 6 um) beside XN3, sharing n3.
    # Exits on metal3 at the left (s9 s1 xa s2 s3 xb) and right (c2 pg cs5).
    set nx1 $x
    set nL 0.75
    set xe {}
    for {set i 0} {$i < 6} {incr i} { lappend xe [expr {$nx1 + 1.0 + $i}] }
    set b_xd0 [expr {$nx1 + 7.5}]
    set ny2 $b_ybot
    set cy1 [g [expr {$ny2 - 4.82}]]
    set cy2 [g [expr {$cy1 - 8.0}]]
    set ny1 [expr {$cy2 - 4.82}]
    set nmos1 {D XN9A XN1 XN9B D}
    set nmos2 {D XN2 XN3 D}
    foreach row [list $nmos1 $nmos2] cy [list $cy1 $cy2] r {1 2} {
        for {set i 0} {$i < [llength $row]} {incr i} {
            set nm [lindex $row $i]
            set xc [expr {$b_xd0 + 2.0 * $i}]
            if {$nm eq "D"} { set nm XNd$r$i }
            dev $nm sky130_fd_pr__nfet_01v8_lvt $xc $cy [list w 6 l $nL nf 1 guard 0]
            if {[string match XNd* $nm]} {
                # dummy: gate, both columns and body on avss (one metal1 block to the ring)
                if {$r == 1} {
                    rect metal1 [expr {$xc - 0.635}] [expr {$cy - 3.39}] [expr {$xc + 0.635}] [expr {$ny2 - 0.25}]
                } else {
                    rect metal1 [expr {$xc - 0.635}] [expr {$ny1 + 0.25}] [expr {$xc + 0.635}] [expr {$cy + 3.39}]
                }
            }
        }
    }
    # row 1: gate strip over XN9A XN1 XN9B (xa), XN1's drain (right column) to the strip
    rect metal1 [expr {$b_xd0 + 2.0 - 0.355}] [expr {$cy1 + 3.16}] [expr {$b_xd0 + 6.0 + 0.355}] [expr {$cy1 + 3.52}]
    rect metal1 [expr {[b_nc 2 1] - 0.115}] [expr {$cy1 + 2.9}] [expr {[b_nc 2 1] + 0.115}] [expr {$cy1 + 3.3}]
    set ysa [expr {$cy1 + 3.34}]
    v1 [expr {$b_xd0 + 4.0}] $ysa
    rect metal2 [expr {[lindex $xe 2] - 0.2}] [expr {$ysa - 0.25}] [expr {$b_xd0 + 4.0}] [expr {$ysa + 0.25}]
    # c2: XN9A's right and XN9B's left columns; s9: their outer columns; s1: XN1's left column
    set xk [expr {$b_xd0 + 8.8}]
    set xv [expr {$xk + 2.0}]
    set xc2 [expr {$xv + 1.2}]
    set xpg [expr {$xv + 2.2}]
    set xcs5 [expr {$xv + 3.2}]
    set nx2 [expr {$xv + 4.2}]
    foreach {yy cols xa xb} [list \
            [expr {$cy1 + 1.5}] [list [b_nc 1 1] [b_nc 3 0]] [b_nc 1 1] $xc2 \
            [expr {$cy1 + 0.5}] [list [b_nc 1 0] [b_nc 3 1]] [lindex $xe 0] [b_nc 3 1] \
            [expr {$cy1 - 0.5}] [list [b_nc 2 0]] [lindex $xe 1] [b_nc 2 0]] {
        rect metal2 [expr {$xa - 0.2}] [expr {$yy - 0.25}] [expr {$xb + 0.2}] [expr {$yy + 0.25}]
        foreach c $cols { v1 $c $yy }
    }
    # row 2: gate strip over XN2 XN3 (xb), XN2's drain (right column) to the strip
    rect metal1 [expr {$b_xd0 + 2.0 - 0.355}] [expr {$cy2 + 3.16}] [expr {$b_xd0 + 4.0 + 0.355}] [expr {$cy2 + 3.52}]
    rect metal1 [expr {[b_nc 1 1] - 0.115}] [expr {$cy2 + 2.9}] [expr {[b_nc 1 1] + 0.115}] [expr {$cy2 + 3.3}]
    set ysb [expr {$cy2 + 3.34}]
    v1 [expr {$b_xd0 + 2.0}] $ysb
    rect metal2 [expr {[lindex $xe 5] - 0.2}] [expr {$ysb - 0.25}] [expr {$b_xd0 + 2.0}] [expr {$ysb + 0.25}]
    # XK3: nfet_01v8, 6 fingers of 6 um (36 um), source n3 (columns 0 2 4 6), drain pg (1 3 5),
    # gate cs5: its top and bottom gate strips joined at xv
    dev XK3 sky130_fd_pr__nfet_01v8 $xk $cy2 {w 6 l 0.15 nf 6 guard 0 viasrc 50 viadrn 50}
    set kt [gatestrip n $xk $cy2 6 6 0.15 1]
    set kb [gatestrip n $xk $cy2 6 6 0.15 -1]
    rect metal1 [fingx $xk 6 0.15 5] [expr {$kt - 0.18}] [expr {$xv + 0.15}] [expr {$kt + 0.18}]
    rect metal1 [fingx $xk 6 0.15 4] [expr {$kb - 0.18}] [expr {$xv + 0.15}] [expr {$kb + 0.18}]
    rect metal1 [expr {$xv - 0.15}] [expr {$kb - 0.18}] [expr {$xv + 0.15}] [expr {$kt + 0.18}]
    v1 $xv $cy2
    rect metal2 [expr {$xv - 0.2}] [expr {$cy2 - 0.25}] [expr {$xcs5 + 0.2}] [expr {$cy2 + 0.25}]
    # n3: XN3's left column to XK3's sources; pg: XK3's drains; s3: XN3's right; s2: XN2's left
    set yn3 [expr {$cy2 + 1.5}]
    rect metal2 [expr {[b_nc 2 0] - 0.2}] [expr {$yn3 - 0.25}] [expr {[colx $xk 6 0.15 6] + 0.2}] [expr {$yn3 + 0.25}]
    foreach c [list [b_nc 2 0] [colx $xk 6 0.15 0] [colx $xk 6 0.15 2] [colx $xk 6 0.15 4] [colx $xk 6 0.15 6]] { v1 $c $yn3 }
    netlabel n3 metal2 [expr {[b_nc 3 0]}] [expr {$yn3 - 0.25}] [expr {[b_nc 3 1]}] [expr {$yn3 + 0.25}]
    foreach {yy cols xa xb} [list \
            [expr {$cy2 - 1.5}] [list [colx $xk 6 0.15 1] [colx $xk 6 0.15 3] [colx $xk 6 0.15 5]] [colx $xk 6 0.15 1] $xpg \
            [expr {$cy2 + 0.5}] [list [b_nc 2 1]] [lindex $xe 4] [b_nc 2 1] \
            [expr {$cy2 - 0.5}] [list [b_nc 1 0]] [lindex $xe 3] [b_nc 1 0]] {
        rect metal2 [expr {$xa - 0.2}] [expr {$yy - 0.25}] [expr {$xb + 0.2}] [expr {$yy + 0.25}]
        foreach c $cols { v1 $c $yy }
    }
    tapring p $nx1 $ny1 $nx2 $ny2
    set x [expr {$nx2 + $b_gap}]

    # XP3 and XP9 at the right end of the pairs row, over the NMOS mirrors (c2's drains close
    # together), their rings' bottoms at the top of channel B
    set cyp [g [expr {$b_ypb + 6.215 / 2.0 + 0.565 + $b_pdb}]]
    # (XP9's gate leaves at p9xl = c0 - 1: placed so that it falls on the mirrors' pg exit)
    set cx9 [g [expr {$xpg + 1.0 + 10 * [pitch 0.75] / 2.0}]]
    # XP9: 8 fingers of 6.215 um (49.7 um in all), beside XP3
    lassign [b_pdiode XP9 $cx9 $cyp 6.215 8] p9sy p9xa p9xb p9c0 p9cn p9x1 p9x2 p9y1 p9y2 p9yd
    set cx3 [g [expr {$p9x1 - $b_gap - $b_pdm - 6 * [pitch 0.75] / 2.0 - 0.3}]]
    lassign [b_pdiode XP3 $cx3 $cyp 6 4] p3sy p3xa p3xb p3c0 p3cn p3x1 p3x2 p3y1 p3y2 p3yd
    # XP3 is a diode: its gate strip (via under the first real pad) and its drain bus meet on
    # metal2 at p3xl, where pg leaves on metal3
    set p3xl [expr {$p3c0 - 1.0}]
    v1 [expr {$p3xa + 0.355}] $p3sy
    rect metal2 [expr {$p3xl - 0.25}] [expr {$p3sy - 0.25}] [expr {$p3xa + 0.355}] [expr {$p3sy + 0.25}]
    rect metal2 [expr {$p3xl - 0.25}] [expr {$p3sy - 0.25}] [expr {$p3xl + 0.25}] [expr {$p3yd + 0.25}]
    rect metal2 [expr {$p3xl - 0.25}] [expr {$p3yd - 0.25}] [expr {$p3c0 + 2 * [pitch 0.75]}] [expr {$p3yd + 0.25}]
    v2 $p3xl $p3yd
    # XP9: gate (pg) leaves on the left, drain (c2) on the right, towards the pin
    set p9xl [expr {$p9c0 - 1.0}]
    set p9xr [expr {$p9cn + 1.0}]
    rect metal2 [expr {$p9cn - 2 * [pitch 0.75]}] [expr {$p9yd - 0.25}] [expr {$p9xr + 0.25}] [expr {$p9yd + 0.25}]
    v2 $p9xr $p9yd
    v1 [expr {$p9xb - 0.355}] $p9sy
    rect metal2 [expr {$p9xl - 0.25}] [expr {$p9sy - 0.25}] [expr {$p9xb - 0.2}] [expr {$p9sy + 0.25}]
    v2 $p9xl $p9sy

    # s9: S9A (1) and S9B (5) joined on metal2 over S2 S1 S3, in the pads' upper half
    foreach i {1 5} { v1 [b_rx g4 $i] [b_rt g4 1.5] }
    rect metal2 [b_rx g4 1] [b_rt g4 1.25] [b_rx g4 5] [b_rt g4 1.75]
    # t9: T9A (1) and T9B (3) likewise over T3R
    foreach i {1 3} { v1 [b_rx g5 $i] [b_rt g5 1.5] }
    rect metal2 [b_rx g5 1] [b_rt g5 1.25] [b_rx g5 3] [b_rt g5 1.75]
    # T9A T3R T9B bottoms (avdd)
    set xav5 [expr {[b_rx g5 3] + 1.0}]
    rect metal1 [expr {[b_rx g5 1] - 0.295}] [b_rb g5 1.2] [expr {$xav5 + 0.2}] [b_rb g5 0.7]

    # ---- channel B: one metal2 track a net, 1 um apart from b_chB down, in this order; c2's
    # the lowest, closest to XN9's drains (XP9's drain comes down to it);
    # e_n's and e_p's tracks are only the short hops from stage 4 down to its loads (e_n
    # from the gap between stage 4 and the OTA, e_p from stage 4's right exit)
    set nets [list \
        o2_n [list [list [b_p s2 xl2] [b_p s2 ydA] m3] [list [b_p s3 xr] [b_p s3 yb2] m3] [list [b_rx g1 1] [b_rt g1 1.0] m1]] \
        o2_p [list [list [b_p s2 xr2] [b_p s2 ydB] m3] [list [b_p s3 xl] [b_p s3 yb1] m3] [list [b_rx g1 2] [b_rt g1 1.0] m1]] \
        d_n  [list [list [b_p s3 xl2] [b_p s3 ydA] m3] [list [b_p s4 xr] [b_p s4 yb2] m3] [list [b_rx g2 1] [b_rt g2 1.0] m1]] \
        d_p  [list [list [b_p s3 xr2] [b_p s3 ydB] m3] [list [b_p s4 xl] [b_p s4 yb1] m3] [list [b_rx g2 2] [b_rt g2 1.0] m1]] \
        e_n  [list [list $xg [b_p s4 ydA] m2] [list [b_rx g3 1] [b_rt g3 1.0] m1]] \
        e_p  [list [list [b_p s4 xr2] [b_p s4 ydB] m3] [list [b_rx g3 2] [b_rt g3 1.0] m1]] \
        xa   [list [list [b_p ot xr2] [b_p ot ydB] m3] [list [lindex $xe 2] $ysa m2]] \
        xb   [list [list [b_p ot xl2] [b_p ot ydA] m3] [list [lindex $xe 5] $ysb m2]] \
        cs5  [list [list [expr {[b_p s4 cx] + 1.0}] [expr {[b_p s4 y1] + 0.25}] m1] [list $xcs5 $cy2 m2]] \
        pg   [list [list $p3xl $p3yd m3] [list $p9xl $p9sy m3] [list $xpg [expr {$cy2 - 1.5}] m2]] \
        t3   [list [list [expr {$p3cn + 1.0}] [expr {$p3y1 + 0.25}] m1] [list [b_rx g5 2] [b_rt g5 0.5] m1]] \
        t9   [list [list $cx9 [expr {$p9y1 + 0.25}] m1] [list [b_rx g5 1] [b_rt g5 1.5] m2]] \
        avdd [list [list [expr {[b_p ot x2] + 1.0}] [expr {$ty1 + 0.25}] m1] [list $xav5 [b_rb g5 0.95] m1]] \
        s9   [list [list [b_rx g4 1] [b_rt g4 1.5] m2] [list [lindex $xe 0] [expr {$cy1 + 0.5}] m2]] \
        s1   [list [list [b_rx g4 3] [b_rt g4 0.5] m1] [list [lindex $xe 1] [expr {$cy1 - 0.5}] m2]] \
        s2   [list [list [b_rx g4 2] [b_rt g4 0.5] m1] [list [lindex $xe 3] [expr {$cy2 - 0.5}] m2]] \
        s3   [list [list [b_rx g4 4] [b_rt g4 0.5] m1] [list [lindex $xe 4] [expr {$cy2 + 0.5}] m2]] \
        c2   [list [list $p9xr $p9yd m3] [list $xc2 [expr {$cy1 + 1.5}] m2]]]
    set y $b_chB
    set Y {}
    foreach {net terms} $nets {
        b_net $net $y $terms
        dict set Y $net $y
        if {$net in {e_p e_n xa xb s1 s2 s9 s3 pg t3 t9}} {
            set xl [lindex $terms 0 0]
            netlabel $net metal2 [expr {$xl - 0.2}] [expr {$y - 0.25}] [expr {$xl + 0.3}] [expr {$y + 0.25}]
        }
        set y [expr {$y - 1.0}]
    }

    # ---- the outer p-tap ring on avss around the whole back; each bottom group's ring
    # strapped to it on metal1 from the middle of its bottom side (a pair of loads sees the
    # same avss: their currents reach the strap from either side, alike), and a 1.55 um metal2
    # bus over the ring's bottom side from the straps to the avss pad at the bottom left
    # (the loads' return current, ~0.9 mA)
    set ox2 [expr {max($tx2, $p9x2) + 1.5}]
    set oy1 [expr {min([lindex [dict get $b_G g1] 5], $ny1) - 1.5}]
    set oy2 [expr {$ty2 + 1.5}]
    tapring p 8.0 $oy1 $ox2 $oy2
    foreach k {g1 g2 g3 g4 g5} {
        lassign [dict get $b_G $k] xs yt yb x1 x2 y1 y2
        set xm [g [expr {($x1 + $x2) / 2.0}]]
        rect metal1 [expr {$xm - 0.25}] [expr {$oy1 + 0.25}] [expr {$xm + 0.25}] [expr {$y1 + 0.25}]
        v1 $xm [expr {$oy1 + 0.35}]
        set xss $xm
    }
    set yss [expr {$oy1 + 1.0}]
    rect metal2 8.3 [expr {$oy1 + 0.1}] [expr {$xss + 0.3}] [expr {$oy1 + 1.65}]
    for {set xv1 9.0} {$xv1 < $xss - 1.0} {set xv1 [expr {$xv1 + 4.0}]} { v1 $xv1 [expr {$oy1 + 0.35}] }
    rect metal1 $nx1 [expr {$oy1 + 0.25}] [expr {$nx1 + 0.5}] [expr {$ny1 + 0.25}]

    # c2's pin at the right edge, on its track
    set yc2 [dict get $Y c2]
    b_h2 c2 $yc2 $p9xr $ox2
    pin c2 metal2 [expr {$ox2 - 1.0}] [expr {$yc2 - 0.25}] $ox2 [expr {$yc2 + 0.25}]

    # ---- interface pads (metal3, left edge at x = 6) ----
    set s2 [dict get $b_P s2]
    # o1_p: stage 2's top gA bus (XM3's gates) out to the pad; o1_n: its bottom gB bus (XM4's)
    rect metal2 8.3 [expr {[dict get $s2 yt1] - 0.25}] [dict get $s2 xl] [expr {[dict get $s2 yt1] + 0.25}]
    rect metal2 8.3 [expr {[dict get $s2 yb2] - 0.25}] [dict get $s2 xr] [expr {[dict get $s2 yb2] + 0.25}]
    set b_pads {}
    foreach {net yc h} [list avdd $tys 2.0 ib $tsy 1.0 o1_p [dict get $s2 yt1] 1.0 \
                             o1_n [dict get $s2 yb2] 1.0 avss $yss 2.0] {
        lappend b_pads $net [g [expr {$yc - $h / 2.0}]] [g [expr {$yc + $h / 2.0}]]
    }
    foreach {net ya yb} $b_pads {
        rect metal3 6.0 $ya 9.0 $yb
        # (the 2 um supply pads through three vias, the others through one)
        set yc [expr {($ya + $yb) / 2.0}]
        if {$yb - $ya > 1.5} { set ds {-0.6 0 0.6} } else { set ds {0} }
        foreach d $ds { v2 8.6 [expr {$yc + $d}] }
    }

    # ---- clash check of the metal3 verticals and the metal2 tracks (prints, draws nothing):
    # any two closer than 0.9 um that do not overlap
    foreach a $b_m3 {
        foreach b $b_m3 {
            lassign $a na xa la ha
            lassign $b nb xb lb hb
            if {$xa < $xb && $xb - $xa < 0.9 && ($na ne $nb || $xb - $xa > 0.5) && $la < $hb + 0.6 && $lb < $ha + 0.6} {
                puts "b_clash metal3 $na x=$xa $la..$ha / $nb x=$xb $lb..$hb"
            }
        }
    }
    foreach a $b_m2 {
        foreach b $b_m2 {
            lassign $a na ya la ha
            lassign $b nb yb lb hb
            if {$ya <= $yb && $yb - $ya < 0.9 && $la < $hb + 0.6 && $lb < $ha + 0.6 && $a ne $b && ($ya != $yb || $na ne $nb)} {
                puts "b_clash metal2 $na y=$ya $la..$ha / $nb y=$yb $lb..$hb"
            }
        }
    }
    set b_bbox [list 8.0 $oy1 $ox2 $oy2]
    puts "comp2 back: bounding box $b_bbox, pads $b_pads"
}
b_draw
