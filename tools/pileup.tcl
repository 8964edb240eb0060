#!/usr/bin/env tclsh
# pileup.tcl -- post script of the pileup bench (review finding R10).
# Reads DIR/pile_<gap>.dat (gap 0 = the lone 20 mV pulse; vin holds the 20 mV pulse alone).
# For each gap: the OUT rising edges after the 20 mV pulse starts must be exactly one, and
# its edge (OUT's dvdd/2 crossing minus vin's 50 % crossing) is compared with the lone one.
# Prints shift_<gap>_ps (or edges_<gap> when not one edge) and recovery_ns: the least gap
# from which on every longer gap has one edge within 120 ps of the lone pulse's.
source [file join [file dirname [info script]] walk.tcl]
set tol 120e-12
set gaps {20 30 50 80}
set dir [expr {[llength $argv] ? [lindex $argv 0] : $::env(SIGNOFF_DIR)}]

proc second_edge {p} {
    set d [walk::read_dat $p]
    set t [dict get $d time]
    set vin [dict get $d vin]
    set top [tcl::mathfunc::max {*}$vin]
    set x [walk::crossings $t $vin [expr {$top / 2.0}]]
    if {[llength $x] == 0} { error "$p: no 20 mV pulse" }
    set tin [lindex $x 0 0]
    set tstart [expr {$tin - 5e-9}]
    set r {}
    foreach e [walk::crossings $t [dict get $d out] [walk::half [dict get $d dvdd]]] {
        if {[lindex $e 1] == 1 && [lindex $e 0] > $tstart} { lappend r [lindex $e 0] }
    }
    return [list [llength $r] [expr {[llength $r] ? [lindex $r 0] - $tin : 0}]]
}

if {[catch {
    lassign [second_edge [file join $dir pile_0.dat]] n0 e0
    if {$n0 != 1} { error "lone pulse: $n0 OUT edges" }
    set rec {}
    foreach g [lreverse $gaps] {
        lassign [second_edge [file join $dir pile_$g.dat]] n e
        set ok($g) [expr {$n == 1 && abs($e - $e0) <= $tol}]
        set res($g) [list $n $e]
    }
    foreach g [lreverse $gaps] { if {$ok($g)} { set rec $g } else break }
} r]} { puts "pileup: no figure ($r)"; exit 1 }
puts [format "lone_edge_ps = %.1f" [expr {$e0 * 1e12}]]
foreach g $gaps {
    lassign $res($g) n e
    if {$n == 1} { puts [format "shift_%s_ps = %.1f" $g [expr {($e - $e0) * 1e12}]] } else { puts "edges_$g = $n" }
}
if {$rec eq {}} { puts "pileup: not recovered within [lindex $gaps end] ns: no recovery_ns"; exit 1 }
puts "recovery_ns = $rec"
