# Tests of tools/walk.tcl on synthetic waveforms with known edges.
# Run: tclsh tests/all.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools walk.tcl]

set dvdd 1.8
set dt 50e-12

# Write one waveform file.  Options (seconds, volts):
#   -amp   input amplitude          -t0   start of the input's rising edge
#   -rise  input edge length        -flat length of the top
#   -tout  out's dvdd/2 crossing     -trout out's 0-to-dvdd ramp length
#   -tc1   c1d's rise                -tc2  c2's rise
#   -extra list of further out rising crossings (double edge); -noout: out stays low
#   -stop  last time written        -invert: input falls first; -outhigh: out starts high
#   -tm    m's falling crossing of its idle value: adds an m column, 0 until the input's start,
#          then 1 mV/ns through 0 at tm, held at +/-5 mV; none if {}
proc mkwave {path args} {
    global dvdd dt
    array set o {-amp 0.1 -t0 10e-9 -rise 10e-9 -flat 30e-9 -tout 15.7e-9 -trout 100e-12
                 -tc1 11e-9 -tc2 15.6e-9 -extra {} -noout 0 -stop 120e-9 -invert 0 -outhigh 0 -tm {}}
    array set o $args
    set t1 [expr {$o(-t0) + $o(-rise)}]
    set t2 [expr {$t1 + $o(-flat)}]
    set t3 [expr {$t2 + $o(-rise)}]
    set toff [expr {$t2 + 2e-9}]
    set f [open $path w]
    puts $f "time vin out c1d c2 dvdd[expr {$o(-tm) eq {} ? {} : { m}}]"
    set n [expr {int(round($o(-stop) / $dt))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $dt}]
        if {$t < $o(-t0)} { set v 0.0
        } elseif {$t < $t1} { set v [expr {$o(-amp) * ($t - $o(-t0)) / $o(-rise)}]
        } elseif {$t < $t2} { set v $o(-amp)
        } elseif {$t < $t3} { set v [expr {$o(-amp) * (1 - ($t - $t2) / $o(-rise))}]
        } else { set v 0.0 }
        if {$o(-invert)} { set v [expr {-$v}] }
        set out 0.0
        if {!$o(-noout)} {
            foreach te [concat [list $o(-tout)] $o(-extra)] {
                set out [expr {max($out, [ramp $t $te $o(-trout)] - [ramp $t [expr {$te + 2e-9}] $o(-trout)] * ([llength $o(-extra)] > 0))}]
            }
            if {[llength $o(-extra)] == 0} { set out [expr {$out - [ramp $t $toff $o(-trout)]}] }
        }
        if {$o(-outhigh)} { set out [expr {$dvdd - $out}] }
        set c1 [expr {[ramp $t $o(-tc1) 50e-12] - [ramp $t $toff 50e-12]}]
        set c2 [ramp $t $o(-tc2) 50e-12]
        set line [format "%.6e %.6e %.6e %.6e %.6e %.6e" $t $v [expr {max(0.0, min($dvdd, $out))}] $c1 $c2 $dvdd]
        if {$o(-tm) ne {}} {
            set m [expr {$t < $o(-t0) ? 0.0 : max(-0.005, min(0.005, 1e6 * ($o(-tm) - $t)))}]
            append line [format " %.6e" $m]
        }
        puts $f $line
    }
    close $f
}
# 0..dvdd ramp centred on tc, of length tr (returns 0..dvdd).
proc ramp {t tc tr} {
    global dvdd
    set x [expr {($t - $tc) / $tr + 0.5}]
    return [expr {$dvdd * max(0.0, min(1.0, $x))}]
}

proc tmpdir {} {
    set d [file join [temporaryDirectory] walk[incr ::tmpn]]
    file delete -force $d
    file mkdir $d
    return $d
}
set tmpn 0

test walk-1.1 {a linear edge with a known crossing is found within 1 ps} -body {
    set d [tmpdir]
    # input 50 % at 10 + 5 = 15 ns; out crosses dvdd/2 at 15.7 ns: edge 700 ps.
    mkwave $d/walk_100.dat -tout 15.7e-9
    set e [walk::edge $d/walk_100.dat]
    expr {abs($e - 700e-12) < 1e-12}
} -result 1

test walk-1.2 {an off-grid crossing is interpolated within 1 ps} -body {
    set d [tmpdir]
    mkwave $d/walk_100.dat -tout 15.7123e-9 -t0 10.0211e-9
    set e [walk::edge $d/walk_100.dat]
    expr {abs($e - (15.7123e-9 - 15.0211e-9)) < 1e-12}
} -result 1

test walk-2.1 {halving the input slope moves the edge by half the edge length} -body {
    set d [tmpdir]
    mkwave $d/walk_100.dat -rise 10e-9 -tout 15.7e-9
    set e1 [walk::edge $d/walk_100.dat]
    # slope halved: the edge lasts 20 ns, the input's 50 % crossing moves 5 ns later.
    mkwave $d/walk_100.dat -rise 20e-9 -tout 15.7e-9
    set e2 [walk::edge $d/walk_100.dat]
    expr {abs(($e1 - $e2) - 5e-9) < 1e-12}
} -result 1

test walk-3.1 {swapped edges fail: the input falls before it rises} -body {
    set d [tmpdir]
    mkwave $d/walk_100.dat -invert 1
    walk::edge $d/walk_100.dat
} -returnCodes error -match glob -result {*swapped edges*}

test walk-3.2 {swapped edges fail: out starts high and falls} -body {
    set d [tmpdir]
    mkwave $d/walk_100.dat -outhigh 1
    walk::edge $d/walk_100.dat
} -returnCodes error -match glob -result {*swapped edges*}

test walk-4.1 {a truncated waveform fails: cut before the trailing edge} -body {
    set d [tmpdir]
    mkwave $d/walk_100.dat -stop 30e-9
    walk::edge $d/walk_100.dat
} -returnCodes error -match glob -result {*truncated waveform*}

test walk-4.2 {a truncated waveform fails: cut during the trailing edge} -body {
    set d [tmpdir]
    mkwave $d/walk_100.dat -stop 55.5e-9
    walk::edge $d/walk_100.dat
} -returnCodes error -match glob -result {*truncated waveform*}

test walk-4.3 {a truncated waveform fails: a file cut in the middle of a line} -body {
    set d [tmpdir]
    mkwave $d/walk_100.dat
    set f [open $d/walk_100.dat r]; set s [read $f]; close $f
    set f [open $d/walk_100.dat w]; puts -nonewline $f [string range $s 0 end-30]; close $f
    walk::edge $d/walk_100.dat
} -returnCodes error -match glob -result {*unparsed*}

test walk-5.1 {a pulse with no OUT edge fails} -body {
    set d [tmpdir]
    mkwave $d/walk_100.dat -noout 1
    walk::edge $d/walk_100.dat
} -returnCodes error -match glob -result {*no OUT edge*}

test walk-5.2 {a pulse with two OUT edges fails} -body {
    set d [tmpdir]
    mkwave $d/walk_100.dat -tout 15.7e-9 -extra {30e-9}
    walk::edge $d/walk_100.dat
} -returnCodes error -match glob -result {*2 OUT edges*}

test walk-5.3 {c1d rising after c2's crossing edge fails (late arming)} -body {
    set d [tmpdir]
    mkwave $d/walk_100.dat -tc1 15.65e-9 -tc2 15.5e-9 -tout 15.7e-9
    walk::edge $d/walk_100.dat
} -returnCodes error -match glob -result {*late arming*}

test walk-6.1 {an unparsed value fails} -body {
    set d [tmpdir]
    mkwave $d/walk_100.dat
    set f [open $d/walk_100.dat a]; puts $f "1.3e-7 0.0 nan 0 0 1.8"; close $f
    walk::edge $d/walk_100.dat
} -returnCodes error -match glob -result {*unparsed*}

test walk-6.2 {a missing amplitude fails} -body {
    set d [tmpdir]
    mkwave $d/walk_20.dat
    walk::measure $d {20 30}
} -returnCodes error -match glob -result {*missing amplitude 30*}

test walk-7.1 {walk is the spread of the edges over the amplitudes} -body {
    set d [tmpdir]
    mkwave $d/walk_20.dat -amp 0.02 -tout 15.9e-9 -tc1 13e-9
    mkwave $d/walk_100.dat -amp 0.1 -tout 15.7e-9
    mkwave $d/walk_600.dat -amp 0.6 -tout 15.6e-9 -tc1 10.5e-9
    set r [walk::measure $d {20 100 600}]
    expr {abs([dict get $r walk] - 300e-12) < 1e-12}
} -result 1

test walk-7.2 {the command prints walk_ps and exits 0 on good files} -body {
    set d [tmpdir]
    mkwave $d/walk_20.dat -amp 0.02 -tout 15.9e-9 -tc1 13e-9
    mkwave $d/walk_600.dat -amp 0.6 -tout 15.6e-9
    exec [info nameofexecutable] [file join [file dirname [info script]] .. tools walk.tcl] $d -amps {20 600}
} -match glob -result {*walk_ps = 300.00}

test walk-7.3 {the command prints no figure and exits 1 when a pulse fails} -body {
    set d [tmpdir]
    mkwave $d/walk_20.dat -amp 0.02 -noout 1
    mkwave $d/walk_600.dat -amp 0.6
    set rc [catch {exec [info nameofexecutable] [file join [file dirname [info script]] .. tools walk.tcl] $d -amps {20 600}} msg opts]
    list $rc [string match *walk_ps* $msg] [dict get $opts -errorcode]
} -match glob -result {1 0 {CHILDSTATUS * 1}}

# The walk split (the design review, R13, R24): diagnostic figures beside the walk.
set walkcmd [list [info nameofexecutable] [file join [file dirname [info script]] .. tools walk.tcl]]

test walk-8.1 {split: m's falling crossing of its idle value and c2's rising edge are found within 1 ps} -body {
    set d [tmpdir]
    # input 50 % at 15 ns; m falls through its idle value (0) at 15.3123 ns, c2 rises at 15.6 ns, out at 15.7 ns
    mkwave $d/walk_100.dat -tm 15.3123e-9 -tc2 15.6e-9 -tout 15.7e-9
    set s [walk::split_times [walk::pulse $d/walk_100.dat]]
    list [expr {abs([dict get $s tm] - 312.3e-12) < 1e-12}] [expr {abs([dict get $s tc2] - 600e-12) < 1e-12}]
} -result {1 1}

test walk-8.2 {split: the command prints tm, tc2, the three parts and their walk} -body {
    set d [tmpdir]
    mkwave $d/walk_20.dat -amp 0.02 -tm 15.5e-9 -tc2 15.8e-9 -tout 15.9e-9 -tc1 13e-9
    mkwave $d/walk_600.dat -amp 0.6 -tm 15.3e-9 -tc2 15.45e-9 -tout 15.6e-9
    set o [exec {*}$walkcmd $d -amps {20 600}]
    set r {}
    foreach k {tm_20_ps tc2_20_ps tm_600_ps tc2_600_ps walk_m_ps walk_m_c2_ps walk_c2_out_ps walk_ps} {
        regexp "(?n)^$k = (\\S+)$" $o -> v
        lappend r $v
    }
    set r
} -result {500.00 800.00 300.00 450.00 200.00 150.00 -50.00 300.00}

test walk-8.3 {split: without an m column tm is printed as missing, never as zero, and the walk stands} -body {
    set d [tmpdir]
    mkwave $d/walk_20.dat -amp 0.02 -tout 15.9e-9 -tc1 13e-9
    mkwave $d/walk_600.dat -amp 0.6 -tout 15.6e-9
    set o [exec {*}$walkcmd $d -amps {20 600}]
    list [regexp {(?n)^tm_20_ps missing \(no m column\)$} $o] [regexp {tm_20_ps =} $o] \
        [regexp {(?n)^tc2_20_ps = 600.00$} $o] [regexp {(?n)^walk_m_ps missing} $o] \
        [regexp {(?n)^walk_ps = 300.00$} $o]
} -result {1 0 1 1 1}

test walk-8.4 {split: m that never falls through its idle value before OUT's edge is missing; the walk stands} -body {
    set d [tmpdir]
    # m crosses only after out's edge
    mkwave $d/walk_20.dat -amp 0.02 -tm 40e-9 -tout 15.9e-9 -tc1 13e-9
    mkwave $d/walk_600.dat -amp 0.6 -tm 15.3e-9 -tout 15.6e-9
    set o [exec {*}$walkcmd $d -amps {20 600}]
    list [regexp {(?n)^tm_20_ps missing \(m does not fall} $o] [regexp {tm_20_ps =} $o] \
        [regexp {(?n)^tm_600_ps = 300.00$} $o] [regexp {(?n)^walk_ps = 300.00$} $o]
} -result {1 0 1 1}

test walk-8.5 {split: c2 with no rising edge before OUT's edge is missing (c2 idled high)} -body {
    set d [tmpdir]
    mkwave $d/walk_100.dat -tm 15.3e-9 -tc2 5e-9 -tc1 4e-9 -tout 15.7e-9
    set s [walk::split_times [walk::pulse $d/walk_100.dat]]
    list [dict get $s tc2] [string match {*no rising edge*} [dict get $s tc2_why]]
} -result {{} 1}

test walk-8.6 {split: m crossing before the input's 50 % point (short tau, ss_hot) is found, tm negative} -body {
    set d [tmpdir]
    # input edge from 10 ns, 50 % at 15 ns; m falls through its idle value at 14.6 ns
    mkwave $d/walk_100.dat -tm 14.6e-9 -tc2 15.6e-9 -tout 15.7e-9
    set s [walk::split_times [walk::pulse $d/walk_100.dat]]
    expr {abs([dict get $s tm] + 400e-12) < 1e-12}
} -result 1

cleanupTests
