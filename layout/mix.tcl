# layout/mix.tcl -- the mixer's layout: four 669 ohm res_high_po units (5.73 x 10.515 um) in
# one row, A1 B1 B2 A2 (ABBA: both branches share one centroid, so a linear gradient of sheet
# resistance cancels between them), with a dummy unit at each end so that every active unit
# sees a neighbour on both sides, all in a substrate-tap ring on avss.
#   branch A: f_n -> A1 -> ma -> A2 -> m_p      branch B: f_p -> B1 -> mb -> B2 -> m_n
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#      layout/mix.tcl   (make layout; writes build/layout/mix.gds and mix.mag)
source [file join [file dirname [info script]] common.tcl]

file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) mix

set l 10.515
# pitch 6.73 um: 1 um between unit bodies, clear of the kit's implant spacing rules
set pitch 6.73
# terminal pads: metal1 from l/2 to l/2 + 2 um beyond the body's centre line, both ends
set pad0 [expr {$l / 2.0}]
set ypad [expr {$pad0 + 1.0}]
set params [list l $l nx 1 guard 0]

set order {D0 A1 B1 B2 A2 D1}
set x {}
for {set i 0} {$i < 6} {incr i} {
    set xi [g [expr {$i * $pitch}]]
    dict set x [lindex $order $i] $xi
    dev r[lindex $order $i] sky130_fd_pr__res_high_po_5p73 $xi 0 $params
}
set h 2.5   ;# half a pad's usable width

# ma: A1's top to A2's top on metal2, over B1 and B2
rect metal2 [dict get $x A1] [expr {$ypad - 0.3}] [dict get $x A2] [expr {$ypad + 0.3}]
v1 [dict get $x A1] $ypad
v1 [dict get $x A2] $ypad
label ma c metal2
# mb: B1's top to B2's top on metal1 across the 1 um gap
netlabel mb metal1 [dict get $x B1] [expr {$pad0 + 0.2}] [dict get $x B2] [expr {$pad0 + 0.6}]

# substrate-tap ring on avss, 2 um clear of the units
set rx1 [expr {-2.865 - 2.0}]
set rx2 [expr {5 * $pitch + 2.865 + 2.0}]
set ry [expr {$pad0 + 2.0 + 2.0}]
tapring p $rx1 -$ry $rx2 $ry
pin avss metal1 [expr {$rx1 + 5}] [expr {$ry - 0.5}] [expr {$rx1 + 7}] $ry

# dummies: both ends to the ring (avss)
foreach d {D0 D1} side {-1 1} {
    set xd [dict get $x $d]
    set xr [expr {$side < 0 ? $rx1 + 0.25 : $rx2 - 0.25}]
    foreach s {1 -1} {
        rect metal1 [expr {min($xd, $xr)}] [expr {$s * ($pad0 + 0.3)}] [expr {max($xd, $xr)}] [expr {$s * ($pad0 + 1.7)}]
    }
}

# ports: the four bottom terminals, on metal1 over each pad
foreach u {A1 B1 B2 A2} p {f_n f_p m_n m_p} {
    set xu [dict get $x $u]
    pin $p metal1 [expr {$xu - $h}] [expr {-$pad0 - 1.7}] [expr {$xu + $h}] [expr {-$pad0 - 0.3}]
}

select top cell
writeall force
gds write mix.gds
quit -noprompt
