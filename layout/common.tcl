# layout/common.tcl -- drawing words shared by the block scripts (mix.tcl, comp2.tcl).
# Each block script sources this file, draws its devices with the kit's generators
# (magic::gencell sky130::...) at explicit coordinates and straps them with the words below.
# Lengths are in microns, absolute in the edit cell, snapped to Magic's 5 nm grid.
# Geometry of the kit's MOS generator, read from cells it drew here (guard 0):
#   finger pitch   max(L + 0.29, 0.48) um; diffusion columns 0.23 um wide in metal1,
#                  spanning the finger width w; column k at (k - nf/2) x pitch from the centre
#   gate pads      metal1, 0.23 um tall, from w/2 + 0.205 (pfet) or + 0.16 (nfet) beyond the
#                  diffusion; L < 0.3: odd fingers on top, even fingers below (counted from 0
#                  at the left); L >= 0.3: every finger on both sides; pad width max(0.29, L - 0.04)

# a value snapped to the 5 nm grid
proc g {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# one rectangle of a layer
proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# the kit's metal1-metal2 via centred at (x, y): 0.26 um square, with its metal pads (the
# centre is snapped first, so the square keeps its size; the kit's via words only print to
# stderr when a box is too small, so a short box stops the script here)
proc v1 {x y} {
    viabox [g $x] [g $y] 0.13 0.26
    sky130::via1_draw
}

# the kit's metal2-metal3 via centred at (x, y): 0.28 um square, with its metal pads
proc v2 {x y} {
    viabox [g $x] [g $y] 0.14 0.28
    sky130::via2_draw
}

proc viabox {x y h min} {
    box [g [expr {$x - $h}]]um [g [expr {$y - $h}]]um [g [expr {$x + $h}]]um [g [expr {$y + $h}]]um
    lassign [box values] x1 y1 x2 y2
    if {($x2 - $x1) < round($min * 200) || ($y2 - $y1) < round($min * 200)} {
        error "via at ($x, $y) under $min um"
    }
}

# a port of the block: metal under the label, the label, and the port flag
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# an inner net's name, labelled on its metal (benches probe these nets by name)
proc netlabel {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# one kit generator device, centred at (cx, cy); returns its bounding box in um
proc dev {name gen cx cy params} {
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}[dict merge [sky130::${gen}_defaults] $params]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set llx [expr {round($cx * 200.0) - ($x2 - $x1) / 2}]
    set lly [expr {round($cy * 200.0) - ($y2 - $y1) / 2}]
    move to ${llx}i ${lly}i
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# ---- MOS finger geometry (see the header) ----
proc pitch {L} {
    return [expr {max($L + 0.29, 0.48)}]
}
# x of diffusion column k of a device of nf fingers centred at cx
proc colx {cx nf L k} {
    return [g [expr {$cx + ($k - $nf / 2.0) * [pitch $L]}]]
}
# x of finger j's gate
proc fingx {cx nf L j} {
    return [g [expr {$cx + ($j + 0.5 - $nf / 2.0) * [pitch $L]}]]
}
# y of the inner edge of the gate pads on one side (top +1, bottom -1)
proc padedge {type cy w side} {
    set gap [expr {$type eq "n" ? 0.16 : 0.205}]
    return [g [expr {$cy + $side * ($w / 2.0 + $gap)}]]
}
# does finger j have a gate pad on this side?
proc haspad {L j side} {
    if {$L >= 0.3} { return 1 }
    return [expr {$side > 0 ? ($j % 2 == 1) : ($j % 2 == 0)}]
}
proc padw {L} {
    return [expr {max(0.29, $L - 0.04)}]
}

# a metal1 strip joining every gate pad of a device on one side, 0.36 um deep (room for a
# via); returns the strip's centre line y
proc gatestrip {type cx cy w nf L side} {
    set e [padedge $type $cy $w $side]
    set h [expr {[padw $L] / 2.0}]
    set xa [expr {[fingx $cx $nf $L 0] - $h}]
    set xb [expr {[fingx $cx $nf $L [expr {$nf - 1}]] + $h}]
    rect metal1 $xa $e $xb [expr {$e + $side * 0.36}]
    return [g [expr {$e + $side * 0.18}]]
}

# a metal1 stub from finger j's gate pad out to y, ending in a via to metal2 centred at y
proc gatestub {type cx cy w nf L j side y} {
    set e [padedge $type $cy $w $side]
    set x [fingx $cx $nf $L $j]
    set h [expr {[padw $L] / 2.0}]
    rect metal1 [expr {$x - $h}] $e [expr {$x + $h}] [expr {$y + $side * 0.18}]
    v1 $x $y
}

# vias from the listed diffusion columns to a metal2 bus at y (height hb) running from xa to xb
proc colbus {cx nf L cols y hb xa xb} {
    rect metal2 $xa [expr {$y - $hb / 2.0}] $xb [expr {$y + $hb / 2.0}]
    foreach k $cols {
        v1 [colx $cx $nf $L $k] $y
    }
}

# a tap ring (kind n: n-tap for a well; p: substrate tap) whose outer edge is the rectangle;
# diffusion and metal1 0.5 um wide, contacts and mcon along the middle of each side
proc tapring {kind x1 y1 x2 y2} {
    if {$kind eq "n"} { set d nsd; set c nsc } else { set d psd; set c psc }
    set b 0.5
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 [expr {$y1 + $b}] \
                                $x1 [expr {$y2 - $b}] $x2 $y2 \
                                $x1 $y1 [expr {$x1 + $b}] $y2 \
                                [expr {$x2 - $b}] $y1 $x2 $y2] {
        rect $d $a1 $b1 $a2 $b2
        rect locali $a1 $b1 $a2 $b2
        rect metal1 $a1 $b1 $a2 $b2
    }
    # contacts and mcon: 0.17 um lines on each side's centre, short of the corners
    set m [expr {$b / 2.0}]
    set k 0.085
    set s 0.6
    foreach {a1 b1 a2 b2} [list [expr {$x1 + $s}] [expr {$y1 + $m - $k}] [expr {$x2 - $s}] [expr {$y1 + $m + $k}] \
                                [expr {$x1 + $s}] [expr {$y2 - $m - $k}] [expr {$x2 - $s}] [expr {$y2 - $m + $k}] \
                                [expr {$x1 + $m - $k}] [expr {$y1 + $s}] [expr {$x1 + $m + $k}] [expr {$y2 - $s}] \
                                [expr {$x2 - $m - $k}] [expr {$y1 + $s}] [expr {$x2 - $m + $k}] [expr {$y2 - $s}]] {
        rect $c $a1 $b1 $a2 $b2
        rect mcon $a1 $b1 $a2 $b2
    }
}
