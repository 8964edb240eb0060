#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------------------
# model_bench.tcl -- model fitted in the run, against the transistors
# ------------------------------------------------------------------------------------------
source [file join [file dirname [info script]] modeldeck.tcl]

proc fail {msg} { puts stderr "model bench: $msg"; exit 1 }

foreach v {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_DVDD SIGNOFF_TEMP
           SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($v)]} { fail "$v is not set (run by signoff)" }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set root [pwd]
set half [expr {$env(SIGNOFF_DVDD) / 2.0}]
set osdi [file normalize build/model/fandcf.osdi]
set committed [file join model params_$corner.spice]
set fresh [file join $dir params_$corner.spice]
if {![file exists $osdi]} { fail "no $osdi (make model)" }
if {![file exists $committed]} { fail "no card $committed for corner $corner (make model-params)" }
set amps {20 30 50 70 100 150 200 300 400 500 600}
set trhead ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)"
set mohead ".include $env(SIGNOFF_HEADER)"

# ------------------------------------------------------------------------------------------
# CPU accounting
# ------------------------------------------------------------------------------------------
# Every simulation runs in a child process that is waited for, so the children's CPU time in
# /proc/self/stat covers ngspice and the fit's own tclsh.
set ticks [exec getconf CLK_TCK]
proc cpu {} {
    global ticks
    set f [open /proc/self/stat]; set stat [read $f]; close $f
    set fields [split [string trim [string range $stat [string last ")" $stat]+2 end]]]
    # utime stime cutime cstime
    set sum 0
    foreach i {11 12 13 14} { incr sum [lindex $fields $i] }
    return [expr {double($sum) / $ticks}]
}
set cpu_start [cpu]

# ------------------------------------------------------------------------------------------
# Modelfit deck at this corner
# ------------------------------------------------------------------------------------------
# The deck is written as signoff writes a run.sp (the corner's header inline, so its .temp and
# .param lines are there for tools/model_params.tcl), with the run's own netlist included.
proc modelfit_deck {file} {
    global env root
    set f [open [file join $root benches modelfit.sp]]; set lines [split [read $f] \n]; close $f
    set f [open $env(SIGNOFF_HEADER)]; set header [read $f]; close $f
    set desc "$env(SIGNOFF_PROCESS), $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C"
    if {[info exists env(SIGNOFF_RES)] && $env(SIGNOFF_RES) ni {"" typ}} {
        append desc ", res $env(SIGNOFF_RES), cap $env(SIGNOFF_CAP)"
    }
    set d [open $file w]
    puts $d "* run at $desc"
    puts $d ".control\npre_set ngbehavior=hsa\npre_set ng_nomodcheck\n.endc"
    puts -nonewline $d $header
    puts $d ".include $env(SIGNOFF_NETLIST)"
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        puts $d $line
    }
    close $d
}

# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------
# one deck written: the walk amplitudes (or some) at vth = 50 mV and the given vofs
proc deck {name kind head amps vofs {card {}}} {
    global dir osdi root
    set deck [file join $dir $name.sp]
    md_deck $deck $kind $head $amps 0.05 $vofs $card $osdi $root $name
    return $deck
}
# a deck's figures; every pulse must give exactly one OUT edge (run = 0: already run)
proc figures {name amps {run 1}} {
    global dir half
    if {[catch {md_run [file join $dir $name.sp] $amps $half $name $run} r]} { fail $r }
    foreach a $amps {
        set n [dict get $r nedge_$a]
        if {$n != 1} { fail "$name: $n OUT edges at $a mV (one expected)" }
    }
    return $r
}

# ------------------------------------------------------------------------------------------
# Transistor runs, at once: the modelfit deck and the transistors' walk and offset decks
# ------------------------------------------------------------------------------------------
set mfdir [file join $dir modelfit]
file mkdir $mfdir
modelfit_deck [file join $mfdir run.sp]
set trdecks [list [file join $mfdir run.sp] \
    [deck tr_walk tr $trhead $amps 0] \
    [deck tr_ofs_m tr $trhead {20 100} -0.01] \
    [deck tr_ofs_p tr $trhead {20 100} 0.01]]
set t0 [cpu]
if {[catch {md_run_all $trdecks} walls]} { fail $walls }
set cpu_tr [expr {[cpu] - $t0}]
set ttr [lindex $walls 1]
set f [open [file join $mfdir run.log]]; set log [read $f]; close $f
foreach line [split $log \n] {
    if {[regexp -nocase {^\s*(error|fatal)} $line]} { fail "modelfit: $line" }
}
set f [open [file join $mfdir run.rc]]; set rc [string trim [read $f]]; close $f
if {$rc ne "0"} { fail "modelfit: ngspice stopped (exit $rc)" }
set tr [figures tr_walk $amps 0]
set trm [figures tr_ofs_m {20 100} 0]
set trp [figures tr_ofs_p {20 100} 0]

# ------------------------------------------------------------------------------------------
# Card fit
# ------------------------------------------------------------------------------------------
set t0 [cpu]
if {[catch {exec tclsh [file join $root tools model_params.tcl] $corner $mfdir $osdi $fresh \
                [file join $dir fit] 2>@1} msg]} {
    fail "card fit: $msg"
}
set cpu_fit [expr {[cpu] - $t0}]
set card [md_card $fresh]
set oldcard [md_card $committed]
if {[dict size $card] == 0} { fail "fresh card $fresh is empty" }
if {[dict size $oldcard] == 0} { fail "committed card $committed is empty" }

# ------------------------------------------------------------------------------------------
# Model runs: the fresh card and the committed one
# ------------------------------------------------------------------------------------------
set t0 [cpu]
deck model_walk model $mohead $amps 0 $card
set w0 [clock milliseconds]
set mo [figures model_walk $amps]
set tmo [expr {([clock milliseconds] - $w0) / 1000.0}]
deck card_walk model $mohead $amps 0 $oldcard
set old [figures card_walk $amps]
deck model_ofs_m model $mohead {20 100} -0.01 $card
set mom [figures model_ofs_m {20 100}]
deck model_ofs_p model $mohead {20 100} 0.01 $card
set mop [figures model_ofs_p {20 100}]
set cpu_model [expr {[cpu] - $t0}]

proc spread {values} {
    set values [lsort -real $values]
    expr {[lindex $values end] - [lindex $values 0]}
}
set worst 0.0
set drift 0.0
foreach a $amps {
    set et [dict get $tr edge_${a}_ps]
    set em [dict get $mo edge_${a}_ps]
    set eo [dict get $old edge_${a}_ps]
    puts [format "edge_tr_%s_ps = %.1f" $a $et]
    puts [format "edge_model_%s_ps = %.1f" $a $em]
    puts [format "edge_card_%s_ps = %.1f" $a $eo]
    set worst [expr {max($worst, abs($em - $et))}]
    set drift [expr {max($drift, abs($em - $eo))}]
    lappend edges_tr $et
    lappend edges_model $em
    lappend edges_card $eo
}
puts [format "walk_tr_ps = %.1f" [spread $edges_tr]]
puts [format "walk_model_ps = %.1f" [spread $edges_model]]
puts [format "walk_card_ps = %.1f" [spread $edges_card]]

# COMP1 alone
puts [format "comp1_walk_tr_ns = %.3f" [expr {([dict get $tr c1_20_ps] - [dict get $tr c1_600_ps]) / 1e3}]]
puts [format "comp1_walk_model_ns = %.3f" [expr {([dict get $mo c1_20_ps] - [dict get $mo c1_600_ps]) / 1e3}]]
set c1worst 0.0
foreach a $amps {
    set c1worst [expr {max($c1worst, abs([dict get $mo c1_${a}_ps] - [dict get $tr c1_${a}_ps]))}]
}
puts [format "comp1_error_ps = %.1f" $c1worst]

# ------------------------------------------------------------------------------------------
# Offset pin at 20 and 100 mV
# ------------------------------------------------------------------------------------------
foreach a {20 100} {
    puts [format "ofs_tr_%s_ps_per_mv = %.2f" $a \
        [expr {([dict get $trp edge_${a}_ps] - [dict get $trm edge_${a}_ps]) / 20.0}]]
    puts [format "ofs_model_%s_ps_per_mv = %.2f" $a \
        [expr {([dict get $mop edge_${a}_ps] - [dict get $mom edge_${a}_ps]) / 20.0}]]
}

# ------------------------------------------------------------------------------------------
# Times and the rows' figures
# ------------------------------------------------------------------------------------------
puts [format "time_tr_s = %.1f" $ttr]
puts [format "time_model_s = %.2f" $tmo]
puts [format "cpu_transistors_s = %.1f" $cpu_tr]
puts [format "cpu_fit_s = %.1f" $cpu_fit]
puts [format "cpu_model_s = %.1f" $cpu_model]
puts [format "cpu_total_s = %.1f" [expr {[cpu] - $cpu_start}]]
puts [format "card_drift_ps = %.1f" $drift]
puts [format "walk_error_ps = %.1f" $worst]
