#!/usr/bin/env tclsh
# arming.tcl -- post script of the arming bench (review findings R1, R7).
# Reads DIR/arm_<mV>_<s>.dat, s = 1 (c2 forced to idle high) or -1 (idle low), (columns as the walk deck's) and prints
#   idle_hi_ok, idle_lo_ok      1 when c2 idled in the state that vofs forced
#   edges_per_pulse_min/_max    rising OUT edges in a pulse, over every case
#   arm_margin_ns               c2's crossing edge minus c1_d's rise, least over 20 and 30 mV
#   c2_ready_ns                 c1_d's rise minus c2's last fall before it (or minus the
#                               input edge's start when c2 idled low), least over every case
# Exits 1, printing no figure, when a file is missing or unreadable or an edge is absent.
source [file join [file dirname [info script]] walk.tcl]

proc rises {t y thr dir} {
    set r {}
    foreach e [walk::crossings $t $y $thr] { if {[lindex $e 1] == $dir} { lappend r [lindex $e 0] } }
    return $r
}

proc arming {dir} {
    set emin 1e9; set emax -1; set margin 1e9; set ready 1e9
    set idle(hi) 1; set idle(lo) 1
    foreach s {hi lo} {
        foreach a {20 30 600} {
            set p [file join $dir arm_${a}_[expr {$s eq "hi" ? 1 : -1}].dat]
            if {![file exists $p]} { error "$p: missing" }
            set d [walk::read_dat $p]
            set t [dict get $d time]
            set thr [walk::half [dict get $d dvdd]]
            set c2 [dict get $d c2]
            # idle state of c2 before the pulse: first sample
            set hi [expr {[lindex $c2 0] > [lindex $thr 0]}]
            if {($s eq "hi") != $hi} { set idle($s) 0 }
            set out [rises $t [dict get $d out] $thr 1]
            set n [llength $out]
            set emin [expr {min($emin, $n)}]; set emax [expr {max($emax, $n)}]
            set c1 [rises $t [dict get $d c1d] $thr 1]
            if {[llength $c1] == 0} { error "$p: c1_d never rises" }
            set tc1 [lindex $c1 0]
            # c2's rising (crossing) edge after c1_d: the one that makes OUT
            set c2r [rises $t $c2 $thr 1]
            if {$a != 600} {
                set after {}
                foreach x $c2r { if {$x > $tc1} { lappend after $x } }
                if {[llength $after] == 0} { error "$p: no c2 crossing edge after c1_d" }
                set margin [expr {min($margin, [lindex $after 0] - $tc1)}]
            }
            # c2 ready: last fall of c2 before c1_d, else the input edge's start
            set falls {}
            foreach x [rises $t $c2 $thr -1] { if {$x < $tc1} { lappend falls $x } }
            if {[llength $falls] > 0} {
                set tr [lindex $falls end]
            } else {
                set vin [dict get $d vin]
                set v0 [lindex $vin 0]
                set top [tcl::mathfunc::max {*}$vin]
                set tr [lindex [lindex [walk::crossings $t $vin [expr {$v0 + 0.01 * ($top - $v0)}]] 0] 0]
            }
            set ready [expr {min($ready, $tc1 - $tr)}]
        }
    }
    return [list $idle(hi) $idle(lo) $emin $emax [expr {$margin * 1e9}] [expr {$ready * 1e9}]]
}

set dir [expr {[llength $argv] ? [lindex $argv 0] : $::env(SIGNOFF_DIR)}]
if {[catch {arming $dir} r]} { puts "arming: no figure ($r)"; exit 1 }
lassign $r ih il emin emax m rd
puts "idle_hi_ok = $ih"
puts "idle_lo_ok = $il"
puts "edges_per_pulse_min = $emin"
puts "edges_per_pulse_max = $emax"
puts [format "arm_margin_ns = %.3f" $m]
puts [format "c2_ready_ns = %.3f" $rd]
