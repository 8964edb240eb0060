#!/usr/bin/env tclsh
# walk.tcl -- fandcf's walk measurement (product code).
#
# Reads one waveform file a pulse amplitude, written by the walk deck as
#   DIR/walk_<mV>.dat
# with a header line of column names and then one row a time point:
#   time vin out c1d c2 dvdd
# vin is the differential input at the source (before the shaper's 1 kOhm), out the
# output pin, c1d COMP1's output after its matching delay (andout's c1_d), c2 COMP2's
# output, dvdd the digital supply node.
#
# For each amplitude:
#   t_in   = vin's own 50 % crossing on its rising edge, level (min + max) / 2, linear
#            interpolation between samples;
#   t_out  = out's crossing of dvdd/2 on its one rising edge;
#   edge   = t_out - t_in.
# walk_ps = largest edge - smallest edge over the amplitudes.
#
# It prints no figure and exits 1 when any pulse fails one of:
#   - every expected amplitude has a file, every line parses, times increase;
#   - the input rises before it falls, and out starts low and its first edge rises
#     (otherwise: "swapped edges");
#   - the waveform holds the whole pulse: vin's falling 50 % crossing and a settled
#     tail after it (otherwise: "truncated waveform");
#   - exactly one rising out edge (otherwise: "no OUT edge" or "N OUT edges");
#   - c1d rises before c2's rising edge that makes the out edge (otherwise: "late arming").
#
# Usage: tclsh tools/walk.tcl ?DIR? ?-amps "20 30 ..."?
#        DIR defaults to $SIGNOFF_DIR (signoff runs this as the walk bench's post).

namespace eval walk {
    # The architecture's amplitude list (Benches section), in mV.
    variable amps {20 30 50 70 100 150 200 300 400 500 600}
    # Share of the pulse's length that must follow vin's falling 50 % crossing, so that a
    # file cut during the trailing edge counts as truncated.
    variable tail_s 2e-9
}

# Read one file into a dict: column name -> list of values.  Errors name the line.
proc walk::read_dat {path} { return [read_dat_cols $path {time vin out c1d c2 dvdd}] }

# The same for any set of needed columns (other benches' post scripts).
proc walk::read_dat_cols {path needed} {
    set f [open $path r]
    set lines [split [string trimright [read $f] "\n"] "\n"]
    close $f
    if {[llength $lines] < 3} { error "$path: truncated waveform (fewer than 2 samples)" }
    set head [string trim [lindex $lines 0]]
    set cols [regexp -all -inline {\S+} $head]
    foreach need $needed {
        if {[lsearch -exact $cols $need] < 0} { error "$path: header lacks column $need" }
    }
    set ncol [llength $cols]
    foreach c $cols { dict set d $c {} }
    set n 1
    set tprev -Inf
    foreach line [lrange $lines 1 end] {
        incr n
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] != $ncol} { error "$path:$n: unparsed line ($line)" }
        foreach x $v {
            if {![string is double -strict $x] || [string match -nocase *n* $x] || [string match -nocase *i* $x]} {
                error "$path:$n: unparsed value $x"
            }
        }
        set i 0
        foreach c $cols { dict lappend d $c [lindex $v $i]; incr i }
        set t [lindex $v [lsearch -exact $cols time]]
        if {$t <= $tprev} { error "$path:$n: time does not increase" }
        set tprev $t
    }
    return $d
}

# Crossings of signal y (list) through level lev (scalar or list, same length), linear
# interpolation.  Returns a list of {time dir}, dir = 1 rising, -1 falling.
proc walk::crossings {t y lev} {
    set out {}
    set n [llength $t]
    set scalar [expr {[llength $lev] == 1}]
    set l0 [expr {$scalar ? $lev : [lindex $lev 0]}]
    set a0 [expr {[lindex $y 0] - $l0}]
    for {set i 1} {$i < $n} {incr i} {
        set li [expr {$scalar ? $lev : [lindex $lev $i]}]
        set a1 [expr {[lindex $y $i] - $li}]
        if {($a0 < 0 && $a1 >= 0) || ($a0 >= 0 && $a1 < 0)} {
            set t0 [lindex $t [expr {$i - 1}]]
            set t1 [lindex $t $i]
            set tc [expr {$t0 + ($t1 - $t0) * $a0 / ($a0 - $a1)}]
            lappend out [list $tc [expr {$a1 >= 0 ? 1 : -1}]]
        }
        set a0 $a1
    }
    return $out
}

proc walk::half {l} { set r {}; foreach x $l { lappend r [expr {$x / 2.0}] }; return $r }

# Measure one pulse; returns the edge time in seconds or raises an error saying why not.
proc walk::edge {path} {
    variable tail_s
    set d [read_dat $path]
    set t [dict get $d time]
    set vin [dict get $d vin]
    set lo [tcl::mathfunc::min {*}$vin]
    set hi [tcl::mathfunc::max {*}$vin]
    if {$hi - $lo <= 0} { error "$path: no input pulse" }
    set x [crossings $t $vin [expr {($lo + $hi) / 2.0}]]
    if {[llength $x] == 0} { error "$path: no input pulse" }
    if {[lindex $x 0 1] != 1} { error "$path: swapped edges (input falls before it rises)" }
    if {[llength $x] < 2} { error "$path: truncated waveform (no trailing input edge)" }
    set t_in [lindex $x 0 0]
    set t_fall [lindex $x 1 0]
    if {[lindex $t end] < $t_fall + $tail_s} {
        error "$path: truncated waveform (ends [format %.3g [expr {[lindex $t end] - $t_fall}]] s after the trailing edge)"
    }
    set thr [half [dict get $d dvdd]]
    set out [dict get $d out]
    if {[lindex $out 0] >= [lindex $thr 0]} { error "$path: swapped edges (out starts high)" }
    set ox [crossings $t $out $thr]
    set rises {}
    foreach e $ox { if {[lindex $e 1] == 1} { lappend rises [lindex $e 0] } }
    if {[llength $rises] == 0} { error "$path: no OUT edge" }
    if {[llength $rises] > 1} { error "$path: [llength $rises] OUT edges" }
    set t_out [lindex $rises 0]
    # Arming: c1d's first rise and the last rise of c2 at or before the out edge.
    set c1r {}
    foreach e [crossings $t [dict get $d c1d] $thr] {
        if {[lindex $e 1] == 1} { lappend c1r [lindex $e 0] }
    }
    set c2r {}
    foreach e [crossings $t [dict get $d c2] $thr] {
        if {[lindex $e 1] == 1 && [lindex $e 0] <= $t_out} { lappend c2r [lindex $e 0] }
    }
    if {[llength $c1r] == 0} { error "$path: late arming (c1d never rises)" }
    if {[llength $c2r] > 0 && [lindex $c1r 0] > [lindex $c2r end]} {
        error "$path: late arming (c1d rises [format %.0f [expr {([lindex $c1r 0] - [lindex $c2r end]) * 1e12}]] ps after c2's crossing edge)"
    }
    return [expr {$t_out - $t_in}]
}

# Measure every amplitude in dir.  Returns a dict: edges (amp -> seconds), walk (seconds).
proc walk::measure {dir {amplist {}}} {
    variable amps
    if {$amplist eq {}} { set amplist $amps }
    set edges [dict create]
    foreach a $amplist {
        set p [file join $dir walk_$a.dat]
        if {![file exists $p]} { error "$p: missing amplitude $a mV" }
        dict set edges $a [edge $p]
    }
    set v [dict values $edges]
    return [dict create edges $edges \
        walk [expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}]]
}

proc walk::main {argv} {
    set dir {}
    set amplist {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-amps"} { set amplist [lindex $argv [incr i]] } else { set dir $a }
    }
    if {$dir eq {}} {
        if {![info exists ::env(SIGNOFF_DIR)]} { puts stderr "walk: no folder given"; return 1 }
        set dir $::env(SIGNOFF_DIR)
    }
    if {[catch {measure $dir $amplist} r]} {
        puts stderr "walk: $r"
        puts "walk: no figure ($r)"
        return 1
    }
    dict for {a e} [dict get $r edges] {
        puts [format "edge_%s_ps = %.2f" $a [expr {$e * 1e12}]]
    }
    puts [format "walk_ps = %.2f" [expr {[dict get $r walk] * 1e12}]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [walk::main $argv]
}
