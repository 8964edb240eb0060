#!/usr/bin/env tclsh
# headroom.tcl -- post script of the headroom bench (the architecture's headroom rule; the
# design review, R18).
# Reads DIR/hr_idle.txt, hr_pos.txt, hr_neg.txt (ngspice "show m : vds vdsat vgs vth id" with
# altshow: a line "m.<instance>.msky130_fd_pr__<type>:" then one "name value" line each).
# For every MOS of the analog blocks (bias, inamp, diff, comp1, comp2) that is meant to be
# saturated: margin = |vds| - |vdsat|.  Left out, each said so in the output:
#   - andout's devices (logic on dvdd, outside the analog headroom rule) and any device
#     outside the five analog blocks;
#   - a device that conducts almost nothing (|id| < 1 nA in that state: an off switch);
#   - the devices of the list `notsat` below (not meant to be saturated, each with its reason).
# Prints
#   margin_min_mv            least margin over the devices judged and the three states
#   margin_idle_mv, margin_pos_mv, margin_neg_mv   the least in each state
#   devices_judged           devices judged in at least one state
# and, as plain lines for the log, the ten smallest margins with device, state and values.
# Exits 1, printing no figure, when a listing is missing or holds no analog device.

set dir [expr {[llength $argv] ? [lindex $argv 0] : $::env(SIGNOFF_DIR)}]
set states {idle pos neg}
set blocks {xbias xinamp xdiff xcomp1 xcomp2}
set ioff 1e-9

# Devices not meant to be saturated: notsat block.device STATES reason.  STATES is "all" or
# a list of idle, pos, neg.  Names are matched case-insensitively.  Edit here when a netlist
# changes; a name that is not in the listing is
# printed as a note, not an error.
set notsat {}
proc notsat {dev sts why} {
    if {$sts eq "all"} { set sts $::states }
    dict set ::notsat [string tolower $dev] [list $sts $why]
}
notsat xbias.xs1a   all "start-up pull-up (three 1/4 PMOS in series), in triode by design"
notsat xbias.xs1b   all "start-up pull-up, in triode by design"
notsat xbias.xs1c   all "start-up pull-up, in triode by design"
notsat xbias.xs2    all "start-up sense, holds sx near avss: in triode by design"
notsat xbias.xs3    all "start-up kick, off once the core runs"
notsat xbias.xs4    all "start-up kick's enable switch, on in triode while en is high"
notsat xbias.xl1p   all "enable level shift, logic level"
notsat xbias.xl1n   all "enable level shift, logic level"
notsat xbias.xl2p   all "enable level shift, logic level"
notsat xbias.xl2n   all "enable level shift, logic level"
notsat xbias.xg1    all "bias-good charge mirror, its output snapped to avdd once the flag is set"
notsat xcomp1.xd1   all "COMP1's decision pair, decided in every state: one side carries the tail in triode"
notsat xcomp1.xd2   all "COMP1's decision pair, decided in every state"
notsat xcomp1.xms1  all "COMP1's hysteresis switch"
notsat xcomp1.xms2  all "COMP1's hysteresis switch"
notsat xcomp1.xi0p  all "COMP1's inverter, logic level"
notsat xcomp1.xi0n  all "COMP1's inverter, logic level"
notsat xcomp1.xi1p  all "COMP1's inverter to c1, logic level"
notsat xcomp1.xi1n  all "COMP1's inverter to c1, logic level"
notsat xcomp1.xi9p  all "COMP1's inverter to c1b, logic level"
notsat xcomp1.xi9n  all "COMP1's inverter to c1b, logic level"
notsat xcomp1.xq2   {idle neg} "COMP1's decision mirror output, decided low: its side of the pair (XD2) carries nothing, Vds ~ 0"
notsat xcomp1.xs3   {idle neg} "COMP1's current-comparator sink, decided low: holds y at avss in triode against XQ3's leakage"
notsat xcomp1.xq3   pos "COMP1's current-comparator output, decided high: pulls y to avdd in triode against XS3"
notsat xcomp1.xm4   pos "COMP1's injection device on the loaded side, preamp 1 fully steered at +600 mV: its drain d2 rises (19..20 mV over Vdsat at ff_hot); at idle, where the threshold is made, 127 mV or more"
notsat xcomp1.xm3   neg "COMP1's injection device on the loaded side at -600 mV, as XM4 at +600 mV"
notsat xcomp2.xm9   pos "COMP2's stage-4 pair device, fully steered: m is -0.58 V on the pulse top (the lattice's DC gain is -1), so every stage is decided"
notsat xcomp2.xm10  neg "COMP2's stage-4 pair device, fully steered at -600 mV, as XM9"
notsat xcomp2.xm8   pos "COMP2's output-stage pair device carrying the whole tail into its diode and 5 kOhm: decided"
notsat xcomp2.xm7   neg "COMP2's output-stage pair device, decided at -600 mV, as XM8"
notsat xcomp2.xn3   pos "COMP2's fold copy: its cascode's gate follows the output pair's tail node, which falls when the pair is fully steered; only with c2 at its rail"
notsat xcomp2.xp9   pos "COMP2's pull-up copy with c2 decided high at avdd, in triode by design"
notsat xcomp2.xn9   neg "COMP2's pull-down copy with c2 decided low at avss, in triode by design"

# Read one listing: a dict device -> dict of parameters (device = block.instance, lower case).
proc read_listing {path} {
    set f [open $path]
    set r {}
    set dev {}
    while {[gets $f line] >= 0} {
        if {[regexp {^m\.(\S+):$} $line -> full]} {
            # m.xdut.xcomp2.xk10.msky130_fd_pr__nfet_01v8 -> xcomp2.xk10
            set full [string tolower $full]
            regsub {\.m[^.]*$} $full {} inst
            regsub {^xdut\.} $inst {} dev
            dict set r $dev {}
        } elseif {$dev ne {} && [regexp {^\s+(\w+)\s+(\S+)\s*$} $line -> k v]} {
            if {[string is double -strict $v]} { dict set r $dev $k $v }
        }
    }
    close $f
    return $r
}

set rows {}
set judged {}
set off {}
set outside {}
set exempt {}
if {[catch {
    foreach st $states {
        set p [file join $dir hr_$st.txt]
        if {![file exists $p]} { error "$p: missing" }
        set l [read_listing $p]
        set n 0
        dict for {dev par} $l {
            set blk [lindex [split $dev .] 0]
            if {$blk ni $blocks} { dict set outside $blk 1; continue }
            foreach k {vds vdsat vgs vth id} {
                if {![dict exists $par $k]} { error "$p: $dev has no $k" }
            }
            incr n
            if {[dict exists $notsat $dev]} {
                if {$st in [lindex [dict get $notsat $dev] 0]} { dict set exempt $dev 1; continue }
            }
            if {abs([dict get $par id]) < $ioff} { dict lappend off $dev $st; continue }
            set m [expr {abs([dict get $par vds]) - abs([dict get $par vdsat])}]
            lappend rows [list $m $dev $st {*}[lmap k {vds vdsat vgs vth id} {dict get $par $k}]]
            dict set judged $dev 1
        }
        if {$n == 0} { error "$p: no device of the analog blocks" }
    }
    if {[llength $rows] == 0} { error "no device judged" }
} r]} { puts "headroom: no figure ($r)"; exit 1 }

set rows [lsort -real -index 0 $rows]
foreach st $states {
    set least {}
    foreach row $rows { if {[lindex $row 2] eq $st} { set least [lindex $row 0]; break } }
    if {$least ne {}} { puts [format "margin_%s_mv = %.1f" $st [expr {$least * 1e3}]] }
}
puts [format "margin_min_mv = %.1f" [expr {[lindex $rows 0 0] * 1e3}]]
puts "devices_judged = [dict size $judged]"
puts "states: idle (zero input), pos (+600 mV: inp 1.4 V, inn 0.8 V), neg (-600 mV)"
puts "ten smallest margins, |Vds| - |Vdsat| (the rule asks at least 50 mV):"
puts [format "  %-16s %-5s %9s %9s %9s %9s %9s %10s" device state margin_mV vds_mV vdsat_mV vgs_mV vth_mV id_uA]
foreach row [lrange $rows 0 9] {
    lassign $row m dev st vds vdsat vgs vth id
    puts [format "  %-16s %-5s %9.1f %9.1f %9.1f %9.1f %9.1f %10.3f" $dev $st [expr {$m*1e3}] \
        [expr {$vds*1e3}] [expr {$vdsat*1e3}] [expr {$vgs*1e3}] [expr {$vth*1e3}] [expr {$id*1e6}]]
}
foreach b [lsort [dict keys $outside]] {
    if {$b eq "xand"} {
        puts "left out: xand (andout: logic on dvdd, outside the analog headroom rule)"
    } else {
        puts "left out: $b (not one of the analog blocks [join $blocks {, }])"
    }
}
dict for {dev sts} $off { puts "skipped, |id| < 1 nA (off): $dev in [join $sts {, }]" }
dict for {dev v} $notsat {
    if {[dict exists $exempt $dev]} {
        puts "not judged, not meant to be saturated ([join [lindex $v 0] {, }]): $dev, [lindex $v 1]"
    } else {
        puts "note: listed as not saturated but not in the listing: $dev"
    }
}
