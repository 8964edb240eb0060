#!/usr/bin/env tclsh
# model_sweeps.tcl -- the datasheet's sweeps on the Verilog-A model, with the transistor
# points beside them (make model-sweeps runs the transistor benches first).
#
# Usage: tclsh tools/model_sweeps.tcl OUTDIR
# Reads the cards model/params_CORNER.spice, build/model/fandcf.osdi, the corners of
# signoff/fandcf.limits.toml, and the transistor runs of `signoff sim`:
#   walk at every corner      the newest of build/signoff/fandcf/spec/walk/CORNER/post.log (a
#                             sign-off run) and build/signoff/fandcf.sim.*/spec/walk/CORNER/
#   tempedge, ofsedge at tt   build/signoff/fandcf.sim.*/spec/BENCH/tt/run.log (the newest)
# summary.txt names the run folder that each bench's transistor points came from.
# Writes into OUTDIR (data for tools/plot_model.gp, and summary.txt):
#   finewalk_CORNER.dat  amplitude (mV, 10..1000, log-spaced integers and the walk bench's
#                        eleven), model edge (ps), OUT edges, edge less the transistors' edge
#                        at 20 mV; at each corner's card, supply and temperature
#   trwalk_CORNER.dat    the walk bench's eleven transistor edges at that corner (and less
#                        their 20 mV edge)
#   temp.dat             temperature (0..70 C, 5 C steps), model edge at 20, 100, 600 mV (tt card)
#   trtemp.dat           transistor edges at 0, 35, 70 C (tempedge bench, tt)
#   ofs.dat              vofs (mV, -100..+100, 5 mV steps), the model's edge shift from
#                        vofs = 0 at 20, 100, 600 mV, and the slope relation's shift for each
#                        (kofs vofs/10 over m's crossing slope, the bipolar DCFD paper's section 4.2)
#   trofs.dat            transistor shifts at vofs = -20, -10, 0, 10, 20 mV (ofsedge and walk, tt)
#   summary.txt          the figures the datasheet quotes, with the time of each sweep
source [file join [file dirname [info script]] modeldeck.tcl]

set out [lindex $argv 0]
if {$out eq ""} { puts stderr "usage: model_sweeps.tcl OUTDIR"; exit 2 }
file mkdir $out
set out [file normalize $out]
set root [pwd]
set osdi [file normalize build/model/fandcf.osdi]
set corners [md_corners signoff/fandcf.limits.toml]
set sim build/signoff
set sum [open [file join $out summary.txt] w]
proc say {s} { global sum; puts $s; puts $sum $s }

proc header {c} {
    global corners
    set k [dict get $corners $c]
    return ".param vdd=[dict get $k vdd] dvdd=[dict get $k dvdd]\n.temp [dict get $k temp]"
}
proc card {c} {
    set f model/params_$c.spice
    if {![file exists $f]} { error "no card $f" }
    return [md_card $f]
}
# a figure, or NaN where its crossing did not happen (gnuplot leaves NaN out)
proc fg {r k} { expr {[dict exists $r $k] ? [dict get $r $k] : "NaN"} }
proc half {c} { global corners; expr {[dict get $corners $c dvdd] / 2.0} }
# one model deck in its own folder under OUTDIR/runs; run = 0 writes it and reads the
# log of a run already made
proc mrun {name c amps {vth 0.05} {vofs 0} {hdr ""} {run 1}} {
    global out osdi root
    if {$hdr eq ""} { set hdr [header $c] }
    set dir [file join $out runs $name]
    file mkdir $dir
    set deck [file join $dir run.sp]
    md_deck $deck model $hdr $amps $vth $vofs [card $c] $osdi $root w
    return [md_run $deck $amps [half $c] w $run]
}
# the newest run of a bench at a corner: signoff sim's (benches run together share a folder)
# or the sign-off run's
proc trfig {bench c} {
    global sim
    set name [expr {$bench eq "walk" ? "post.log" : "run.log"}]
    set logs [concat [glob -nocomplain [file join $sim fandcf.sim.* spec $bench $c $name]] \
        [glob -nocomplain [file join $sim fandcf spec $bench $c $name]]]
    if {$logs eq ""} { error "no transistor run of $bench at $c (make test or make walk-corners for the walk; make model-sweeps runs tempedge and ofsedge)" }
    set logs [lsort -command {apply {{a b} {expr {[file mtime $a] - [file mtime $b]}}}} $logs]
    say "transistor points: $bench at $c from [lindex $logs end]"
    return [md_figures [lindex $logs end]]
}

# ---- fine walk at every corner ----
set amps {}
for {set i 0} {$i <= 140} {incr i} {
    set a [expr {int(round(10 * pow(100.0, $i / 140.0)))}]
    if {[lsearch -exact $amps $a] < 0} { lappend amps $a }
}
# with the walk bench's eleven, so that model and transistors meet at the same amplitudes
foreach a {20 30 50 70 100 150 200 300 400 500 600} {
    if {[lsearch -exact $amps $a] < 0} { lappend amps $a }
}
set amps [lsort -integer $amps]
say "fine walk: [llength $amps] amplitudes from [lindex $amps 0] to [lindex $amps end] mV"
# the corners' decks run at once, one ngspice each
set t0 [clock milliseconds]
set decks {}
foreach c [dict keys $corners] {
    set dir [file join $out runs finewalk_$c]
    file mkdir $dir
    md_deck [file join $dir run.sp] model [header $c] $amps 0.05 0 [card $c] $osdi $root w
    lappend decks [file join $dir run.sp]
}
md_run_all $decks
set t [expr {([clock milliseconds] - $t0) / 1000.0}]
say [format "fine walk: %d corners in %.1f s, one ngspice each at once" [llength $decks] $t]
foreach c [dict keys $corners] {
    set r [mrun finewalk_$c $c $amps 0.05 0 "" 0]
    set tr [trfig walk $c]
    set ref [dict get $tr edge_20_ps]
    set f [open [file join $out finewalk_$c.dat] w]
    puts $f "# amp_mv edge_ps nedge rel_ps   model, card model/params_$c.spice; rel = edge - the transistors' edge at 20 mV ($ref ps)"
    set lo 1e9; set hi -1e9; set lof 1e9; set hif -1e9; set bad {}
    foreach a $amps {
        set e [fg $r edge_${a}_ps]; set n [dict get $r nedge_$a]
        puts $f "$a $e $n [expr {$e eq "NaN" ? "NaN" : $e - $ref}]"
        if {$n != 1} { lappend bad $a; continue }
        if {$a >= 20 && $a <= 600} { set lo [expr {min($lo, $e)}]; set hi [expr {max($hi, $e)}] }
        set lof [expr {min($lof, $e)}]; set hif [expr {max($hif, $e)}]
    }
    close $f
    set f [open [file join $out trwalk_$c.dat] w]
    puts $f "# amp_mv edge_ps rel_ps   transistors, walk bench at $c"
    set worst 0
    foreach a {20 30 50 70 100 150 200 300 400 500 600} {
        set et [dict get $tr edge_${a}_ps]
        set em [fg $r edge_${a}_ps]
        puts $f "$a $et [expr {$et - $ref}]"
        if {$em ne "NaN"} { set worst [expr {max($worst, abs($em - $et))}] }
    }
    close $f
    say [format "finewalk %s: worst |model - transistors| at the walk bench's eleven amplitudes %.1f ps (transistor walk %.1f ps)" \
        $c $worst [expr {[dict get $tr walk_ps]}]]
    say [format "finewalk %s: model walk 20..600 mV %.1f ps, 10..1000 mV %.1f ps; pulses without exactly one edge: %s" \
        $c [expr {$hi - $lo}] [expr {$hif - $lof}] [expr {$bad eq "" ? "none" : $bad}]]
}

# ---- edge against temperature, tt card ----
set t0 [clock milliseconds]
set f [open [file join $out temp.dat] w]
puts $f "# temp_c edge_20_ps edge_100_ps edge_600_ps   model, card model/params_tt.spice"
set e100 {}
for {set tc 0} {$tc <= 70} {incr tc 5} {
    set r [mrun temp_$tc tt {20 100 600} 0.05 0 ".param vdd=1.8 dvdd=1.8\n.temp $tc"]
    puts $f "$tc [fg $r edge_20_ps] [fg $r edge_100_ps] [fg $r edge_600_ps]"
    dict set e100 $tc [dict get $r edge_100_ps]
}
close $f
set tr [trfig tempedge tt]
set f [open [file join $out trtemp.dat] w]
puts $f "# temp_c edge_20_ps edge_100_ps edge_600_ps   transistors, tempedge bench at tt"
foreach tc {0 35 70} {
    puts $f "$tc [dict get $tr edge_t${tc}_20_ps] [dict get $tr edge_t${tc}_100_ps] [dict get $tr edge_t${tc}_600_ps]"
}
close $f
say [format "temperature: model drift at 100 mV %.2f ps/C (0..70 C), transistors %.2f ps/C; %.1f s" \
    [expr {abs([dict get $e100 70] - [dict get $e100 0]) / 70.0}] \
    [expr {abs([dict get $tr edge_t70_100_ps] - [dict get $tr edge_t0_100_ps]) / 70.0}] \
    [expr {([clock milliseconds] - $t0) / 1000.0}]]

# ---- edge against the offset pin, tt card ----
set t0 [clock milliseconds]
set base [mrun ofs_0 tt {20 100 600}]
set kofs [dict get [card tt] kofs]
set f [open [file join $out ofs.dat] w]
puts $f "# vofs_mv shift_20_ps shift_100_ps shift_600_ps rel_20_ps rel_100_ps rel_600_ps   model (tt card); rel = kofs vofs/10 / m's crossing slope"
for {set v -100} {$v <= 100} {incr v 5} {
    set r [mrun ofs_$v tt {20 100 600} 0.05 [expr {$v / 1000.0}]]
    set line $v
    foreach a {20 100 600} {
        set e [fg $r edge_${a}_ps]
        lappend line [expr {$e eq "NaN" ? "NaN" : $e - [dict get $base edge_${a}_ps]}]
    }
    foreach a {20 100 600} {
        # mV at m over mV/ns, in ps
        lappend line [expr {$kofs * $v / 10.0 / [dict get $base mslope_$a] * 1e3}]
    }
    puts $f $line
}
close $f
set tr [trfig ofsedge tt]
set tw [trfig walk tt]
set f [open [file join $out trofs.dat] w]
puts $f "# vofs_mv shift_20_ps shift_100_ps shift_600_ps   transistors, ofsedge and walk benches at tt"
foreach v {-20 -10 0 10 20} key {1 2 0 3 4} {
    set line $v
    foreach a {20 100 600} {
        if {$v == 0} { lappend line 0.0; continue }
        lappend line [expr {[dict get $tr edge_o${key}_${a}_ps] - [dict get $tw edge_${a}_ps]}]
    }
    puts $f $line
}
close $f
foreach a {20 100 600} {
    say [format "offset pin at %d mV: m's crossing slope %.3f mV/ns (model), relation %.1f ps per mV of vofs" \
        $a [dict get $base mslope_$a] [expr {$kofs / 10.0 / [dict get $base mslope_$a] * 1e3}]]
}
say [format "offset sweep: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
close $sum
