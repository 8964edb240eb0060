#!/usr/bin/env tclsh
# model_params.tcl -- writes the Verilog-A model's card for one corner from the modelfit
# bench's figures at that corner.  Its output, model/params_CORNER.spice, is a generated file.
#
# Usage: tclsh tools/model_params.tcl CORNER RUNDIR OSDI OUT [WORK]
#   RUNDIR  the modelfit deck's run folder at CORNER (run.sp, run.log), e.g.
#           build/signoff/fandcf.sim.modelfit/spec/modelfit/tt, or the model bench's own
#   OSDI    the compiled model (build/model/fandcf.osdi); OUT the card to write
#   WORK    folder for the fit's model decks (build/model/fit_CORNER if not given)
#
# Most values are the bench's figures as printed (gains, swings, thresholds, currents, the
# COMP2 stages' own group delays).  The rest are fitted by running the model itself on the
# bench's 20 mV pulse (and 600 mV for COMP1) until its own figure equals the bench's, in the
# signal's order, each stage taking the one before it as already fitted:
#   tf, tau,      m's lobe peak time, lobe height and      tpk_20, lobe_20, tstar_20
#   alpha         zero crossing
#   sc2, t5m      COMP2's time scale and its OTA's split    dc2_20, dc2_600 (m -> c2)
#   tand, vsw2    the AND's pole, its switching point on c2 dout_20, dout_600 (c2 -> out)
#   tc1a, tc1b    COMP1's chain and decision poles         c1fire_20, c1fire_600
#   tc1d          andout's c1 -> c1_d delay                dc1d_20
# The temperature coefficients come from the bench's 100 mV runs at 0 C, the corner and 70 C.
source [file join [file dirname [info script]] modeldeck.tcl]

lassign $argv corner rundir osdi out work
if {$out eq ""} { puts stderr "usage: model_params.tcl CORNER RUNDIR OSDI OUT \[WORK\]"; exit 2 }
if {$work eq ""} { set work build/model/fit_$corner }
set osdi [file normalize $osdi]
set fig [md_figures [file join $rundir run.log]]
proc F {name} {
    global fig corner
    if {![dict exists $fig $name]} { error "modelfit $corner: no figure $name" }
    return [dict get $fig $name]
}

# the corner's supply and temperature, as signoff wrote them into the bench's deck
set f [open [file join $rundir run.sp]]; set deck [read $f]; close $f
regexp -line {^\.temp\s+(\S+)} $deck -> temp
regexp -line {^\.param vdd=(\S+)} $deck -> vdd
regexp -line {^\.param dvdd=(\S+)} $deck -> dvdd
regexp -line {^\* run at (.*)$} $deck -> runat

# ---- direct values: card dict and one comment per value ----
set card [dict create]
set why [dict create]
proc P {k v w} { global card why; dict set card $k [format %.6g $v]; dict set why $k $w }

P tnom_c $temp "the corner's temperature"
P cin [expr {[F cin_ff] * 1e-15}] "cin_ff = [F cin_ff] (a pin, differential drive, 10 MHz)"
P gf [F gf] "gf = [F gf] (pins to f at 100 kHz)"
# compression: f(A) = gf A / (1 + (A/vc)^pc)^(1/pc) through f at 300 and 600 mV: for a
# trial pc, vc follows from 600 mV; pc by bisection until 300 mV agrees too
set r3 [expr {[F f300_mv] / ([F gf] * 300.0)}]
set r6 [expr {[F f600_mv] / ([F gf] * 600.0)}]
proc vc_of {p r6} { expr {0.6 / pow(pow($r6, -$p) - 1, 1.0 / $p)} }
proc r3_of {p r6} {
    set vc [vc_of $p $r6]
    expr {1.0 / pow(1 + pow(0.3 / $vc, $p), 1.0 / $p)}
}
if {$r6 >= 0.9999 || $r3 >= 0.99999} { set pc 2.0; set vc 100.0 } else {
    # r3 falls towards 1 as pc grows (a harder knee compresses less at 300 mV)
    set lo 1.01; set hi 12.0
    if {[r3_of $lo $r6] > $r3} { set pc $lo } elseif {[r3_of $hi $r6] < $r3} { set pc $hi } else {
        for {set i 0} {$i < 60} {incr i} {
            set pc [expr {($lo + $hi) / 2}]
            if {[r3_of $pc $r6] < $r3} { set lo $pc } else { set hi $pc }
        }
    }
    set vc [vc_of $pc $r6]
}
P vc $vc "f300_mv = [F f300_mv], f600_mv = [F f600_mv]: f / (gf A) = [format %.4f $r3] at 300 mV, [format %.4f $r6] at 600 mV"
P pc $pc "fitted with vc (above): the knee law through both points"
P tdiv 2.27e-8 "div10's out pole, 0.9 R C ~ 7 MHz (cells/div10.spice; no bench figure: it only shapes pin steps)"
P kofs [F kofs] "kofs = [F kofs] (COMP2 copy, ofd over m, 100 kHz)"
P kth [expr {[F vtr_mv] / 5.0}] "vtr_mv = [F vtr_mv] at vth = 50 mV (5 mV at thd - thr)"
P hyst [expr {([F vtr_mv] - [F vtf_mv]) * 1e-3}] "vtr_mv - vtf_mv = [F vtr_mv] - [F vtf_mv]"
foreach i {1 2 3 4 5} { P a$i [F a$i] "a$i = [F a$i] (COMP2 copy, stage $i at 100 kHz)" }
foreach i {1 2 3 4} { P l$i [F l${i}_v] "l${i}_v = [F l${i}_v] (COMP2 copy, stage $i swing, +/-0.6 V in)" }
P l5 [expr {([F c2hi_v] - [F c2lo_v]) / 2}] "(c2hi_v - c2lo_v)/2 = ([F c2hi_v] - [F c2lo_v])/2"
P ac1 [F ac1] "ac1 = [F ac1] (f to o5a - o5b at 100 kHz)"
P lc1 [F lc1_v] "lc1_v = [F lc1_v] (o5a - o5b, half its swing on the slow ramp)"
P wd [expr {0.02 * [F lc1_v]}] "a model constant: 2 % of lc1 (a sharp decision)"
P vsw 0.5 "a model constant: c1_d switches at half its swing"
P wsw 0.03 "a model constant: 30 mV logic transition width"
P rout [expr {[F rise_out_ps] * 1e-12 / (2.197 * 0.5e-12)}] "rise_out_ps = [F rise_out_ps] into 0.5 pF (10-90 % = 2.2 R C)"
P rmon [expr {5 * [F rise_out_ps] * 1e-12 / (2.197 * 0.5e-12)}] "a model constant: 5 rout, the monitors' 0.1 pF loads then have the driver's RC"
P iavdd [expr {[F iavdd_ma] * 1e-3}] "iavdd_ma = [F iavdd_ma] (idle, before the pulse)"
P idvdd [expr {[F idvdd_ma] * 1e-3}] "idvdd_ma = [F idvdd_ma] (idle)"
P rib [expr {[F ibias_v] / 20e-6}] "ibias_v = [F ibias_v] at 20 uA"
# temperature coefficients about the corner, from the 100 mV runs at 0 C and 70 C
P tcf [expr {([F fdel_t70] - [F fdel_t0]) / (70.0 * [F fdel_100])}] \
    "(fdel_t70 - fdel_t0) / (70 fdel_100) = ([F fdel_t70] - [F fdel_t0]) / (70 x [F fdel_100])"
set l0 [expr {[F tstar_t0] - [F fdel_t0] + 5}]
set l70 [expr {[F tstar_t70] - [F fdel_t70] + 5}]
set lc [expr {[F tstar_100] - [F fdel_100] + 5}]
P tct [expr {($l70 - $l0) / (70.0 * $lc)}] \
    "m's crossing from the start of f's ramp (tstar - fdel + 5 ns): [format %.4f $l0] ns at 0 C, [format %.4f $l70] at 70 C, [format %.4f $lc] at the corner"
P tcc2 [expr {([F dc2_t70] - [F dc2_t0]) / (70.0 * [F dc2_100])}] \
    "(dc2_t70 - dc2_t0) / (70 dc2_100) = ([F dc2_t70] - [F dc2_t0]) / (70 x [F dc2_100])"
P tcand [expr {([F dout_t70] - [F dout_t0]) / (70.0 * [F dout_100])}] \
    "(dout_t70 - dout_t0) / (70 dout_100) = ([F dout_t70] - [F dout_t0]) / (70 x [F dout_100])"

# ---- fitted values: start from the bench's small-signal figures ----
P tf [expr {[F fdel_20] * 1e-9}] "start"
P tau [expr {[F gd_lat_ns] / 2.14 * 1e-9}] "start"
P alpha 0.14 "start"
foreach i {1 2 3 4} { P t$i [expr {[F t${i}_ns] * 1e-9}] "" }
P t5m [expr {[F t5m_ns] * 1e-9}] "start"
P t5c [expr {([F gd5_ns] - [F t5m_ns] / 2) * 1e-9}] "start"
P tand 1e-10 "start"
P vsw2 0.5 "start"
P tc1a [expr {[F gd_c1_ns] * 1e-9}] "start"
P tc1b 2e-10 "start"
P tc1d [expr {[F dc1d_20] / 0.69 * 1e-9}] "start"

set work [file normalize $work]
file mkdir $work
set header ".param vdd=$vdd dvdd=$dvdd"
set nrun 0
proc model {amps {t ""}} {
    global work osdi header card temp nrun dvdd
    incr nrun
    if {$t eq ""} { set t $temp }
    set deck [file join $work fit.sp]
    md_deck $deck model "$header\n.temp $t" $amps 0.05 0 $card $osdi [pwd]
    return [md_run $deck $amps [expr {$dvdd / 2}]]
}
# the model's figures in ns, named as the bench's (those its amplitudes give)
proc mfig {r} {
    set m [dict create]
    foreach a {20 600} {
        if {![dict exists $r edge_${a}_ps]} continue
        foreach k {fdel tpk tm tc2 edge c1 c1d} { set $k [dict get $r ${k}_${a}_ps] }
        dict set m fdel_$a [expr {$fdel / 1e3}]
        dict set m tpk_$a [expr {$tpk / 1e3}]
        dict set m lobe_$a [dict get $r lobe_${a}_mv]
        dict set m tstar_$a [expr {$tm / 1e3}]
        dict set m dc2_$a [expr {($tc2 - $tm) / 1e3}]
        dict set m dout_$a [expr {($edge - $tc2) / 1e3}]
        dict set m c1fire_$a [expr {$c1 / 1e3}]
        dict set m dc1d_$a [expr {($c1d - $c1) / 1e3}]
    }
    return $m
}
proc G {k} { global card; dict get $card $k }

# one parameter, one figure: secant on err(p) = model - bench, from p0 and p0 * 1.1
proc fit1 {par figname {amps {20 600}} {tol 0.001}} {
    global card
    set target [F $figname]
    set p0 [G $par]
    set e0 [expr {[dict get [mfig [model $amps]] $figname] - $target}]
    set p1 [expr {$p0 * 1.1}]
    for {set i 0} {$i < 12} {incr i} {
        dict set card $par [format %.6g $p1]
        set e1 [expr {[dict get [mfig [model $amps]] $figname] - $target}]
        if {abs($e1) < $tol} { return }
        if {$e1 == $e0} { break }
        set p2 [expr {$p1 - $e1 * ($p1 - $p0) / ($e1 - $e0)}]
        if {$p2 <= 0} { set p2 [expr {$p1 / 2}] }
        set p0 $p1; set e0 $e1; set p1 $p2
    }
    error "fit of $par to $figname did not converge (last error [format %.4f $e1] ns)"
}
# n parameters, n figures: Newton with a finite-difference Jacobian (2 % steps), damped to
# at most a factor of 2 a step and never below zero
proc solve {A b} {
    # Gaussian elimination with partial pivoting; A a list of rows
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} { lset A $i [concat [lindex $A $i] [lindex $b $i]] }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r $c} {$r < $n} {incr r} {
            if {abs([lindex $A $r $c]) > abs([lindex $A $p $c])} { set p $r }
        }
        set t [lindex $A $c]; lset A $c [lindex $A $p]; lset A $p $t
        set piv [lindex $A $c $c]
        if {$piv == 0} { error "singular Jacobian" }
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set k [expr {[lindex $A $r $c] / $piv}]
            for {set j $c} {$j <= $n} {incr j} {
                lset A $r $j [expr {[lindex $A $r $j] - $k * [lindex $A $c $j]}]
            }
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {[lindex $A $i $n] / [lindex $A $i $i]}] }
    return $x
}
# Levenberg-Marquardt on a list of errors (model - bench) that the script err returns for
# the card as it stands: exact where the model can meet every figure (all errors under tol);
# where it can't, the least-squares optimum's errors are returned and written beside the
# values (and fail over 50 ps).  A parameter of a positive kind stays within a factor of 2 a
# step; an additive one (a temperature coefficient) moves by at most 2e-3 a step and stays
# within +/-0.01.  after is run whenever the parameters change (derived values).
# The model's edges carry the transient's timing noise (a few ps), so a Jacobian from a
# small difference step (2 %) can point the wrong way: a positive fit that ends more than
# 50 ps from a figure starts again from the same values with a 5 % and then a 10 % step, and
# the best of the tries stands (docs/failures.md, Verilog-A model).
proc lm {pars err after additive tol hf} {
    global card
    set n [llength $pars]
    set norm {{e} { set s 0; foreach x $e { set s [expr {$s + $x * $x}] }; return [expr {sqrt($s)}] }}
    set e [uplevel #0 $err]
    set lambda 1e-3
    for {set it 0} {$it < 25} {incr it} {
        if {[info exists ::env(FIT_DEBUG)]} {
            set pv {}; foreach pa $pars { lappend pv $pa=[G $pa] }
            puts stderr "fit (step $hf) $it: $pv errors $e lambda $lambda"
        }
        set ok 1
        foreach ei $e { if {abs($ei) > $tol} { set ok 0 } }
        if {$ok} { return [list exact $e] }
        set m [llength $e]
        set J {}
        for {set i 0} {$i < $m} {incr i} { lappend J [lrepeat $n 0.0] }
        set p0 {}
        foreach pa $pars { lappend p0 [G $pa] }
        set j 0
        foreach pa $pars v $p0 {
            set h [expr {$additive ? 1e-4 : $v * $hf}]
            dict set card $pa [format %.6g [expr {$v + $h}]]
            uplevel #0 $after
            set e2 [uplevel #0 $err]
            set i 0
            foreach ei $e e2i $e2 { lset J $i $j [expr {($e2i - $ei) / $h}]; incr i }
            dict set card $pa [format %.6g $v]
            uplevel #0 $after
            incr j
        }
        # normal equations (J'J + lambda diag(J'J)) d = -J'e
        set A {}; set g {}
        for {set r 0} {$r < $n} {incr r} {
            set row {}
            for {set c 0} {$c < $n} {incr c} {
                set sum 0.0
                for {set i 0} {$i < $m} {incr i} { set sum [expr {$sum + [lindex $J $i $r] * [lindex $J $i $c]}] }
                lappend row $sum
            }
            lappend A $row
            set sum 0.0
            for {set i 0} {$i < $m} {incr i} { set sum [expr {$sum - [lindex $J $i $r] * [lindex $e $i]}] }
            lappend g $sum
        }
        set n0 [apply $norm $e]
        set better 0
        for {set k 0} {$k < 10} {incr k} {
            set Al $A
            for {set r 0} {$r < $n} {incr r} { lset Al $r $r [expr {[lindex $A $r $r] * (1 + $lambda) + 1e-30}] }
            set d [solve $Al $g]
            foreach pa $pars v $p0 di $d {
                if {$additive} {
                    # at most 2e-3 a step, and within +/-0.01 (a factor of 0.3 to 1.7 over 70 C)
                    set nv [expr {max(-0.01, min(0.01, $v + max(-2e-3, min(2e-3, $di))))}]
                } else {
                    set nv [expr {max($v / 2, min($v * 2, $v + $di))}]
                }
                dict set card $pa [format %.6g $nv]
            }
            uplevel #0 $after
            set en [uplevel #0 $err]
            if {[apply $norm $en] < $n0 * 0.999} { set better 1; set lambda [expr {max(1e-6, $lambda / 10)}]; break }
            set lambda [expr {$lambda * 10}]
        }
        if {!$better} {
            foreach pa $pars v $p0 { dict set card $pa $v }
            uplevel #0 $after
            set e [uplevel #0 $err]
            return [list stopped $e]
        }
        set e $en
    }
    return [list "not converged in 25 steps" $e]
}
proc fitn {pars err {after ""} {additive 0} {tol 0.001}} {
    global card
    set norm {{e} { set s 0; foreach x $e { set s [expr {$s + $x * $x}] }; return [expr {sqrt($s)}] }}
    set p0 {}
    foreach pa $pars { lappend p0 [G $pa] }
    set best {}
    foreach hf [expr {$additive ? {0.02} : {0.02 0.05 0.1}}] {
        foreach pa $pars v $p0 { dict set card $pa $v }
        uplevel #0 $after
        lassign [lm $pars $err $after $additive $tol $hf] state e
        set pv {}
        foreach pa $pars { lappend pv [G $pa] }
        if {$best eq "" || [apply $norm $e] < [apply $norm [lindex $best 1]]} {
            set best [list $pv $e $state $hf]
        }
        set far 0
        foreach ei $e { if {abs($ei) > 0.05} { set far 1 } }
        if {!$far} break
    }
    lassign $best pv e state hf
    foreach pa $pars v $pv { dict set card $pa $v }
    uplevel #0 $after
    foreach ei $e {
        if {abs($ei) > 0.05} { error "fit of $pars: best of its tries $state at errors $e (over 50 ps, step $hf)" }
    }
    return $e
}
# the errors of the model's figures (mfig) against the bench's, at amplitudes amps
proc figerr {figs amps} {
    set r [mfig [model $amps]]
    set e {}
    foreach fg $figs { lappend e [expr {[dict get $r $fg] - [F $fg]}] }
    return $e
}
# the change from 0 C to 70 C at 100 mV of m's crossing, COMP2's delay (m -> c2) and c2 ->
# out, model against bench
proc tcerr {} {
    set r0 [model {100} 0]
    set r70 [model {100} 70]
    set e {}
    set m0 [dict get $r0 tm_100_ps]; set m70 [dict get $r70 tm_100_ps]
    set c0 [dict get $r0 tc2_100_ps]; set c70 [dict get $r70 tc2_100_ps]
    set o0 [dict get $r0 edge_100_ps]; set o70 [dict get $r70 edge_100_ps]
    lappend e [expr {($m70 - $m0) / 1e3 - ([F tstar_t70] - [F tstar_t0])}]
    lappend e [expr {(($c70 - $m70) - ($c0 - $m0)) / 1e3 - ([F dc2_t70] - [F dc2_t0])}]
    lappend e [expr {(($o70 - $c70) - ($o0 - $c0)) / 1e3 - ([F dout_t70] - [F dout_t0])}]
    return $e
}
# the residuals of a fit, for the card's comments
proc resid {e} {
    set s {}
    foreach x $e { lappend s [format %+.1f [expr {$x * 1e3}]] }
    return "residuals [join $s {, }] ps"
}

fitn {tf tau alpha} {figerr {tpk_20 tstar_20 lobe_20} {20}}
dict set why tf "fitted with tau and alpha: the model's m at 20 mV has the bench's lobe peak time, lobe and zero crossing, tpk_20 = [F tpk_20] ns, lobe_20 = [F lobe_20] mV, tstar_20 = [F tstar_20] ns (f's own 50 % delay, fdel_20 = [F fdel_20] ns, is not fitted: m sets the edge)"
dict set why tau "fitted with tf and alpha (above); start: gd_lat_ns = [F gd_lat_ns] = tau (2 + alpha)"
dict set why alpha "fitted with tf and tau (above)"
# COMP2: every pole keeps its AC group delay times one time scale sc2, except the OTA's split
# between its mirror pole t5m and its c2 pole t5c, whose AC group delay t5c + t5m/2 is kept;
# sc2 and t5m are fitted to the delay from m's crossing to c2's at 20 and 600 mV (the split
# sets how much faster a large overdrive goes through the OTA)
set gd5 [expr {[F gd5_ns] * 1e-9}]
proc keep_gd5 {} {
    global card gd5
    dict set card t5c [format %.6g [expr {max(1e-12, $gd5 - [dict get $card t5m] / 2)}]]
}
P sc2 1 "start"
set res [fitn {sc2 t5m} {figerr {dc2_20 dc2_600} {20 600}} keep_gd5]
foreach i {1 2 3 4} {
    dict set why t$i "t${i}_ns = [F t${i}_ns] (stage $i's own group delay at 1 MHz), times sc2"
}
dict set why sc2 "fitted with t5m (least squares): the model's m -> c2 delay at 20 and 600 mV against dc2_20 = [F dc2_20], dc2_600 = [F dc2_600] ns, [resid $res]"
dict set why t5m "fitted with sc2 (above); start: t5m_ns = [F t5m_ns] (e -> pg at 1 MHz)"
dict set why t5c "gd5_ns - t5m/2, gd5_ns = [F gd5_ns] (e -> c2 at 1 MHz): the OTA's group delay kept"
# the AND: its gate pole and its switching point on c2, to c2 -> out at 20 and 600 mV
# (a slower c2 at 20 mV reaches a switching point above its mid-point later)
set res [fitn {tand vsw2} {figerr {dout_20 dout_600} {20 600}}]
dict set why tand "fitted with vsw2 (least squares): the model's c2 -> out delay at 20 and 600 mV against dout_20 = [F dout_20], dout_600 = [F dout_600] ns, [resid $res]"
dict set why vsw2 "fitted with tand (above)"
fitn {tc1a tc1b} {figerr {c1fire_20 c1fire_600} {20 600}}
dict set why tc1a "fitted with tc1b: the model's c1 at 20 and 600 mV = c1fire_20 = [F c1fire_20], c1fire_600 = [F c1fire_600] ns (start: gd_c1_ns = [F gd_c1_ns])"
dict set why tc1b "fitted with tc1a (above)"
fit1 tc1d dc1d_20 {20}
dict set why tc1d "fitted: the model's c1 -> c1_d delay at 20 mV = dc1d_20 = [F dc1d_20] ns"

# temperature: the lattice's, COMP2's and andout's coefficients (started from the ratios
# above) fitted so that the model's own changes from 0 C to 70 C at 100 mV equal the bench's
set res [fitn {tct tcc2 tcand} tcerr "" 1]
foreach {k f} {tct tstar tcc2 dc2 tcand dout} {
    dict set why $k "fitted with the other two (m's crossing, m -> c2, c2 -> out): the model's change from 0 C to 70 C at 100 mV equals the bench's, ${f}_t70 - ${f}_t0 = [F ${f}_t70] - [F ${f}_t0] ns; [resid $res]; start: [dict get $why $k]"
}

# ---- the card ----
set o [open $out w]
puts $o "* fandcf Verilog-A model (model/fandcf.va): the card for corner $corner ($runat)."
puts $o "* GENERATED by tools/model_params.tcl from the modelfit bench (benches/modelfit.sp) run at"
puts $o "* this corner (make model-params); do not edit.  Each value names the bench figure it"
puts $o "* comes from (times in the figures in ns, voltages in mV unless named _v); $nrun model runs fitted it."
puts $o ".model fandcf_$corner fandcf"
dict for {k v} $card {
    puts $o "* $k: [dict get $why $k]"
    puts $o "+ $k=$v"
}
close $o
puts "model_params $corner: $out ($nrun model runs)"
