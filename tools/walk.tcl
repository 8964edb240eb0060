#!/usr/bin/env tclsh
# walk.tcl -- fandcf's walk measurement (product code).
#
# Reads one waveform file a pulse amplitude, written by the walk deck as
#   DIR/walk_<mV>.dat
# with a header line of column names and then one row a time point:
#   time vin out c1d c2 dvdd [m ...]
# vin is the differential input at the source (before the shaper's 1 kOhm), out the
# output pin, c1d COMP1's output after its matching delay (andout's c1_d), c2 COMP2's
# output, dvdd the digital supply node; m (optional) is COMP2's input m_p - m_n.
#
# For each amplitude:
#   t_in   = vin's own 50 % crossing on its rising edge, level (min + max) / 2, linear
#            interpolation between samples;
#   t_out  = out's crossing of dvdd/2 on its one rising edge;
#   edge   = t_out - t_in.
# walk_ps = largest edge - smallest edge over the amplitudes.
#
# The walk split (the design review, R13 and R24), diagnostic only: per amplitude, times
# after t_in of
#   tm   = m's first falling crossing of its idle value (its first sample, zero input)
#          after the input's edge starts (vin's 10 % crossing: at ss_hot, where the lattice's
#          tau is shortest, m crosses before the input's 50 % point and tm is negative): the trim nulls the chain's and COMP2's offsets at zero input, so on
#          a trimmed die COMP2 decides where m passes its idle value, not zero (a mismatch
#          sample's m idles millivolts off zero, more than a 20 mV pulse's lobe); on the
#          nominal design m idles within microvolts of zero, the zero crossing of R13, and
#   tc2  = c2's last rising crossing of dvdd/2 after the input's edge starts and at or
#          before t_out,
# and from them the parts m crossing (tm), m -> c2 (tc2 - tm) and c2 -> OUT (edge - tc2),
# and each part's walk between the smallest and the largest amplitude.  The walk figure
# and its guards never use them; a split time that can't be found is printed as missing
# (no "name = number" line), never as zero.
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

# Measure one pulse; returns a dict of t_in, t_out (seconds) and the waveform (data), or
# raises an error saying why not.
proc walk::pulse {path} {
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
    return [dict create t_in $t_in t_out $t_out data $d]
}

# The edge time of one pulse, t_out - t_in, in seconds.
proc walk::edge {path} {
    set p [pulse $path]
    return [expr {[dict get $p t_out] - [dict get $p t_in]}]
}

# The walk split of one measured pulse (a dict from walk::pulse).  Returns a dict with
# tm and tc2, each a time after t_in in seconds, or {} and a reason under tm_why / tc2_why.
proc walk::split_times {p} {
    set t_in [dict get $p t_in]
    set t_out [dict get $p t_out]
    set d [dict get $p data]
    set t [dict get $d time]
    set r [dict create tm {} tc2 {}]
    # the input's edge starts where vin first rises through 10 % of its swing
    set vin [dict get $d vin]
    set vlo [tcl::mathfunc::min {*}$vin]
    set vhi [tcl::mathfunc::max {*}$vin]
    set t_start $t_in
    foreach e [crossings $t $vin [expr {$vlo + 0.1 * ($vhi - $vlo)}]] {
        lassign $e tc dir
        if {$dir == 1} { set t_start $tc; break }
    }
    if {![dict exists $d m]} {
        dict set r tm_why "no m column"
    } else {
        set m [dict get $d m]
        foreach e [crossings $t $m [lindex $m 0]] {
            lassign $e tc dir
            if {$dir == -1 && $tc > $t_start && $tc <= $t_out} { dict set r tm [expr {$tc - $t_in}]; break }
        }
        if {[dict get $r tm] eq {}} {
            dict set r tm_why "m does not fall through its idle value between the start of the input's edge and OUT's edge"
        }
    }
    set tc2 {}
    foreach e [crossings $t [dict get $d c2] [half [dict get $d dvdd]]] {
        lassign $e tc dir
        if {$dir == 1 && $tc > $t_start && $tc <= $t_out} { set tc2 $tc }
    }
    if {$tc2 eq {}} {
        dict set r tc2_why "c2 has no rising edge between the start of the input's edge and OUT's edge"
    } else {
        dict set r tc2 [expr {$tc2 - $t_in}]
    }
    return $r
}

# Measure every amplitude in dir.  Returns a dict: edges (amp -> seconds), walk (seconds),
# split (amp -> the dict of walk::split_times; diagnostic, not used by the walk).
proc walk::measure {dir {amplist {}}} {
    variable amps
    if {$amplist eq {}} { set amplist $amps }
    set edges [dict create]
    set splits [dict create]
    foreach a $amplist {
        set p [file join $dir walk_$a.dat]
        if {![file exists $p]} { error "$p: missing amplitude $a mV" }
        set m [pulse $p]
        dict set edges $a [expr {[dict get $m t_out] - [dict get $m t_in]}]
        if {[catch {split_times $m} s]} { set s [dict create tm {} tc2 {} tm_why $s tc2_why $s] }
        dict set splits $a $s
    }
    set v [dict values $edges]
    return [dict create edges $edges split $splits \
        walk [expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}]]
}

# Lines that print the walk split of a measure result: tm_A_ps and tc2_A_ps per amplitude,
# the three parts per amplitude, and each part's walk between the smallest and largest
# amplitude.  A time that is missing is said so, with no figure.
proc walk::split_lines {r} {
    set lines {}
    set edges [dict get $r edges]
    set parts [dict create]
    dict for {a s} [dict get $r split] {
        foreach k {tm tc2} {
            if {[dict get $s $k] eq {}} {
                lappend lines "${k}_${a}_ps missing ([dict get $s ${k}_why])"
            } else {
                lappend lines [format "%s_%s_ps = %.2f" $k $a [expr {[dict get $s $k] * 1e12}]]
            }
        }
        if {[dict get $s tm] ne {} && [dict get $s tc2] ne {}} {
            set tm [expr {[dict get $s tm] * 1e12}]
            set tc2 [expr {[dict get $s tc2] * 1e12}]
            set e [expr {[dict get $edges $a] * 1e12}]
            dict set parts $a [list $tm [expr {$tc2 - $tm}] [expr {$e - $tc2}]]
            lappend lines [format "split %s mV: m crossing %.2f ps, m -> c2 %.2f ps, c2 -> OUT %.2f ps" \
                $a $tm [expr {$tc2 - $tm}] [expr {$e - $tc2}]]
        }
    }
    set amps [lsort -real [dict keys $edges]]
    set lo [lindex $amps 0]
    set hi [lindex $amps end]
    foreach name {walk_m_ps walk_m_c2_ps walk_c2_out_ps} i {0 1 2} {
        if {[llength $amps] > 1 && [dict exists $parts $lo] && [dict exists $parts $hi]} {
            lappend lines [format "%s = %.2f" $name \
                [expr {[lindex [dict get $parts $lo] $i] - [lindex [dict get $parts $hi] $i]}]]
        } else {
            lappend lines "$name missing (no split at $lo and $hi mV)"
        }
    }
    return $lines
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
    foreach line [split_lines $r] { puts $line }
    puts [format "walk_ps = %.2f" [expr {[dict get $r walk] * 1e12}]]
    return 0
}

# ---- a post script's measure on its run folder ----
# The folder is the first argument, else signoff's SIGNOFF_DIR.  Sets resvar to cmd's result
# and returns 0; on a missing folder or a failed measure prints "NAME: no figure" and
# returns 1 (the power-up and startup scripts).
proc walk::post_measure {name cmd argv resvar} {
    upvar 1 $resvar res
    set dir [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : {}}]}]
    if {$dir eq {}} { puts stderr "$name: no folder given"; return 1 }
    if {[catch {uplevel 1 [list $cmd $dir]} res]} {
        puts stderr "$name: $res"
        puts "$name: no figure ($res)"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [walk::main $argv]
}
