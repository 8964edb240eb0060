#!/usr/bin/env tclsh
# merge_fingers.tcl -- a drawn block's extraction with each schematic MOS as one device.
# Usage: tclsh tools/merge_fingers.tcl CELL EXTRACTED SCHEMATIC OUT
#   EXTRACTED  Magic's extraction as signoff extract writes it (build/extracted/CELL.spice)
#   SCHEMATIC  the block's schematic (cells/CELL.spice)
#   OUT        the netlist the whole circuit simulates (build/layout/CELL.merged.spice)
# Magic gives one device per drawn finger: COMP2 comes out as 452 MOS where its schematic has
# 28, and a whole-circuit walk at tt ran four times slower (4 min 45 s against 1 min 10 s). Here each extracted MOS
# is matched to the schematic device of the same model and L with the same gate, bulk and
# drain/source nets (either way round); the fingers of one schematic device become one device
# named after it, w and ad/as/pd/ps summed and nf the number of fingers, the form the
# schematic itself has (one mismatch draw for the whole device, its sigma set by the total
# W x L as in the kit's models). Where schematic devices share all their nets (a device drawn
# in two halves, XT1 and XT1B) fingers are dealt to them in order, nf each. A device whose
# terminals are all on one net (a shorted dummy finger or resistor unit) is dropped: it joins
# no two nets. The other resistors and the wiring capacitors are written as extracted.
# Exits 1, writing nothing, when a finger has no schematic device, a schematic device gets no
# fingers, or a merged width is more than 1 % from the schematic's.

proc fail {msg} { puts stderr "merge_fingers: $msg"; exit 1 }

lassign $argv cell extf schf outf
if {$outf eq ""} { fail "usage: merge_fingers.tcl CELL EXTRACTED SCHEMATIC OUT" }

# the lines of one subcircuit, continuation lines joined, comments dropped
proc subckt_lines {path cell} {
    set f [open $path]
    set lines {}
    foreach l [split [read $f] "\n"] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[string index $l 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    close $f
    set in 0
    set out {}
    foreach l $lines {
        set ll [string tolower $l]
        if {[regexp "^\\.subckt\\s+$cell\\s" $ll]} { set in 1; set head $l; continue }
        if {$in && [string match .ends* $ll]} { return [list $head $out] }
        if {$in} { lappend out $l }
    }
    fail "$path: no subcircuit $cell"
}

# name d g s b model {key value ...} of a MOS line, or {} for another element
proc mos {l} {
    set t [regexp -all -inline {\S+} $l]
    if {![regexp -nocase {^sky130_fd_pr__[np]fet} [lindex $t 5]]} { return {} }
    set p {}
    foreach kv [lrange $t 6 end] {
        if {[regexp {^(\w+)=(\S+)$} $kv -> k v]} { dict set p [string tolower $k] $v }
    }
    return [list [lindex $t 0] {*}[string tolower [lrange $t 1 5]] $p]
}

lassign [subckt_lines $schf $cell] -> schlines
lassign [subckt_lines $extf $cell] head extlines

# schematic MOS by signature: model l gate bulk {the two diffusion nets, sorted}
set sch {}
set order {}
foreach l $schlines {
    set m [mos $l]
    if {$m eq {}} continue
    lassign $m n d g s b model p
    set key [list $model [expr {double([dict get $p l])}] $g $b [lsort [list $d $s]]]
    dict lappend sch $key $n
    dict set dev $n [list $d $g $s $b $model [dict get $p w] [dict get $p l] \
        [expr {[dict exists $p nf] ? [dict get $p nf] : 1}]]
    dict set got $n {w 0 nf 0 ad 0 as 0 pd 0 ps 0}
    lappend order $n
}

set rest {}
set dropped 0
foreach l $extlines {
    set m [mos $l]
    if {$m eq {}} {
        set t [string tolower [regexp -all -inline {\S+} $l]]
        if {[string match x* [lindex $t 0]] && [string match sky130_fd_pr__res* [lindex $t 4]] \
            && [lindex $t 1] eq [lindex $t 2] && [lindex $t 2] eq [lindex $t 3]} { incr dropped; continue }
        lappend rest $l
        continue
    }
    lassign $m n d g s b model p
    if {$d eq $g && $g eq $s && $s eq $b} { incr dropped; continue }
    set key [list $model [expr {double([dict get $p l])}] $g $b [lsort [list $d $s]]]
    if {![dict exists $sch $key]} { fail "$n ($d $g $s $b $model l=[dict get $p l]) has no schematic device" }
    # the first schematic device of this signature that still wants fingers
    set to {}
    foreach c [dict get $sch $key] {
        if {[dict get $got $c nf] < [lindex [dict get $dev $c] 7]} { set to $c; break }
    }
    if {$to eq {}} { set to [lindex [dict get $sch $key] end] }
    # ad/pd belong to the extracted drain: swap when the finger is drawn the other way round
    set sd [lindex [dict get $dev $to] 0]
    set ad [dict get $p ad]; set as [dict get $p as]; set pd [dict get $p pd]; set ps [dict get $p ps]
    if {$d ne $sd} { lassign [list $as $ad $ps $pd] ad as pd ps }
    set r [dict get $got $to]
    dict set r w [expr {[dict get $r w] + [dict get $p w]}]
    dict incr r nf
    foreach k {ad as pd ps} { dict set r $k [expr {[dict get $r $k] + [set $k]}] }
    dict set got $to $r
}

set f [open $outf.tmp w]
puts $f "* $cell, extracted by Magic (signoff extract: [file tail $extf]); generated by"
puts $f "* tools/merge_fingers.tcl: each schematic MOS one device, its drawn fingers merged;"
puts $f "* $dropped shorted dummies dropped; the other resistors and the wiring capacitors as extracted"
puts $f $head
foreach n $order {
    lassign [dict get $dev $n] d g s b model w l nf
    set r [dict get $got $n]
    if {[dict get $r nf] == 0} { close $f; file delete $outf.tmp; fail "$n has no drawn finger" }
    if {abs([dict get $r w] - $w) > 0.01 * $w} { close $f; file delete $outf.tmp; fail "$n: drawn w [dict get $r w], schematic $w" }
    puts $f [format "%s %s %s %s %s %s w=%g l=%g nf=%d ad=%g as=%g pd=%g ps=%g" $n $d $g $s $b $model \
        [dict get $r w] $l [dict get $r nf] [dict get $r ad] [dict get $r as] [dict get $r pd] [dict get $r ps]]
}
foreach l $rest { puts $f $l }
puts $f ".ends $cell"
close $f
file rename -force $outf.tmp $outf
puts "merge_fingers: $cell: [llength $order] MOS merged; $dropped shorted dummies dropped -> $outf"
