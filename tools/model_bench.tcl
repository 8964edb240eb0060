#!/usr/bin/env tclsh
# model_bench.tcl -- the model bench: signoff's command bench "model" (row model_agreement).
# At the corner signoff gives (SIGNOFF_CORNER), runs the walk amplitudes on the transistors
# (the whole circuit, mix and COMP2 from their extraction, as $SIGNOFF_NETLIST holds them)
# and on the Verilog-A model (build/model/fandcf.osdi) with that corner's card
# (model/params_CORNER.spice), one transient per amplitude, each in a deck of its own in
# $SIGNOFF_DIR through $SIGNOFF_HEADER, and prints:
#   walk_error_ps            the worst |edge(model) - edge(transistors)| over the amplitudes
#   edge_tr_A_ps, edge_model_A_ps   each amplitude's pair (OUT's dvdd/2 crossing after the
#                            input's 50 % crossing), and walk_tr_ps, walk_model_ps
#   comp1_walk_tr_ns, comp1_walk_model_ns   COMP1's own walk at the 5 mV threshold: c1's
#                            avdd/2 crossing at 20 mV minus that at 600 mV (vth = 50 mV); the
#                            model's COMP1 poles are fitted to c1 at 20 and 600 mV at this
#                            corner (modelfit), so these two agree by construction, and
#   comp1_error_ps           the worst |c1(model) - c1(transistors)| over the eleven amplitudes
#                            shows how COMP1 holds between them
#   ofs_tr_A_ps_per_mv, ofs_model_A_ps_per_mv   the edge's shift per mV of the vofs pin at
#                            A = 20 and 100 mV, from vofs = -10 and +10 mV (+/-1 mV x kofs at COMP2)
#   time_tr_s, time_model_s  wall time of one transistor walk and one model walk (same
#                            amplitudes, this machine, this run)
# Exits non-zero when a simulation fails, a figure is missing, or a pulse does not give
# exactly one OUT edge.
source [file join [file dirname [info script]] modeldeck.tcl]

proc fail {msg} { puts stderr "model bench: $msg"; exit 1 }
foreach v {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DVDD} {
    if {![info exists env($v)]} { fail "$v is not set (run by signoff)" }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set root [pwd]
set half [expr {$env(SIGNOFF_DVDD) / 2.0}]
set osdi [file normalize build/model/fandcf.osdi]
set cardfile [file join model params_$corner.spice]
if {![file exists $osdi]} { fail "no $osdi (make model)" }
if {![file exists $cardfile]} { fail "no card $cardfile for corner $corner (make model-params)" }
set card [md_card $cardfile]
set amps {20 30 50 70 100 150 200 300 400 500 600}
set trhead ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)"
set mohead ".include $env(SIGNOFF_HEADER)"

# one deck, run, timed; every pulse must give exactly one OUT edge
proc run {name kind head amps vofs} {
    global dir card osdi root half
    set deck [file join $dir $name.sp]
    md_deck $deck $kind $head $amps 0.05 $vofs $card $osdi $root $name
    set t0 [clock milliseconds]
    if {[catch {md_run $deck $amps $half $name} r]} { fail $r }
    set t [expr {([clock milliseconds] - $t0) / 1000.0}]
    foreach a $amps {
        set n [dict get $r nedge_$a]
        if {$n != 1} { fail "$name: $n OUT edges at $a mV (one expected)" }
    }
    return [list $r $t]
}

lassign [run tr_walk tr $trhead $amps 0] tr ttr
lassign [run model_walk model $mohead $amps 0] mo tmo
set worst 0.0
set lo_tr 1e9; set hi_tr -1e9; set lo_mo 1e9; set hi_mo -1e9
foreach a $amps {
    set et [dict get $tr edge_${a}_ps]
    set em [dict get $mo edge_${a}_ps]
    puts [format "edge_tr_%s_ps = %.1f" $a $et]
    puts [format "edge_model_%s_ps = %.1f" $a $em]
    set worst [expr {max($worst, abs($em - $et))}]
    set lo_tr [expr {min($lo_tr, $et)}]; set hi_tr [expr {max($hi_tr, $et)}]
    set lo_mo [expr {min($lo_mo, $em)}]; set hi_mo [expr {max($hi_mo, $em)}]
}
puts [format "walk_tr_ps = %.1f" [expr {$hi_tr - $lo_tr}]]
puts [format "walk_model_ps = %.1f" [expr {$hi_mo - $lo_mo}]]
puts [format "comp1_walk_tr_ns = %.3f" [expr {([dict get $tr c1_20_ps] - [dict get $tr c1_600_ps]) / 1e3}]]
puts [format "comp1_walk_model_ns = %.3f" [expr {([dict get $mo c1_20_ps] - [dict get $mo c1_600_ps]) / 1e3}]]
set c1worst 0.0
foreach a $amps {
    set c1worst [expr {max($c1worst, abs([dict get $mo c1_${a}_ps] - [dict get $tr c1_${a}_ps]))}]
}
puts [format "comp1_error_ps = %.1f" $c1worst]

# the edge against the offset pin at 20 and 100 mV
lassign [run tr_ofs_m tr $trhead {20 100} -0.01] trm -
lassign [run tr_ofs_p tr $trhead {20 100} 0.01] trp -
lassign [run model_ofs_m model $mohead {20 100} -0.01] mom -
lassign [run model_ofs_p model $mohead {20 100} 0.01] mop -
foreach a {20 100} {
    puts [format "ofs_tr_%s_ps_per_mv = %.2f" $a \
        [expr {([dict get $trp edge_${a}_ps] - [dict get $trm edge_${a}_ps]) / 20.0}]]
    puts [format "ofs_model_%s_ps_per_mv = %.2f" $a \
        [expr {([dict get $mop edge_${a}_ps] - [dict get $mom edge_${a}_ps]) / 20.0}]]
}
puts [format "time_tr_s = %.1f" $ttr]
puts [format "time_model_s = %.2f" $tmo]
puts [format "walk_error_ps = %.1f" $worst]
