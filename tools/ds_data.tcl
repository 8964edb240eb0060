#!/usr/bin/env tclsh
# ds_data.tcl -- data extractor for the datasheet's curves (make datasheet-runs).
# Reads the run folders that signoff sim leaves (ROOT/<corner>/...) and writes one plain
# table to stdout, a line a point, "?" where a run gave no figure (gnuplot's missing value):
#   walk   ROOT corner...   amplitude (mV), then each corner's edge time (ps), from the
#                           lines edge_<mV>_ps that tools/walk.tcl prints (post.log)
#   noise  ROOT corner...   frequency (Hz), then each corner's input-referred density
#                           (nV/sqrt(Hz)) from inoise_density.dat (the noise bench's wrdata)
#   pileup ROOT corner...   gap (ns), then each corner's shift of the 20 mV pulse's edge (ps)
#                           from the lines shift_<gap>_ps that tools/pileup.tcl prints
#   power  ROOT corner...   the datasheet's power table (markdown) from ROOT/power/<corner>/run.log
#                           and ROOT/enable/<corner>/post.log (a sign-off run's spec folder)
# Exits 1 when a corner's folder or file is missing.
lassign $argv mode root
set corners [lrange $argv 2 end]
proc figures {path} {
    set f [open $path r]
    set d [dict create]
    foreach line [split [read $f] "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> k v]} { dict set d $k $v }
    }
    close $f
    return $d
}
if {[catch {
    switch -- $mode {
        walk - pileup {
            set keys [expr {$mode eq "walk" ? {20 30 50 70 100 150 200 300 400 500 600} : {20 30 50 80}}]
            foreach c $corners { set fig($c) [figures [file join $root $c post.log]] }
            puts "# [expr {$mode eq {walk} ? {amplitude_mV} : {gap_ns}}] $corners"
            foreach k $keys {
                set row [list $k]
                foreach c $corners {
                    set n [expr {$mode eq "walk" ? "edge_${k}_ps" : "shift_${k}_ps"}]
                    lappend row [expr {[dict exists $fig($c) $n] ? [dict get $fig($c) $n] : "?"}]
                }
                puts [join $row " "]
            }
        }
        noise {
            foreach c $corners {
                set f [open [file join $root $c inoise_density.dat] r]
                set lines [lrange [split [string trim [read $f]] "\n"] 1 end]
                close $f
                set col($c) {}
                foreach l $lines { lappend col($c) [regexp -all -inline {\S+} $l] }
            }
            puts "# frequency_Hz $corners (nV/sqrt(Hz))"
            set c0 [lindex $corners 0]
            for {set i 0} {$i < [llength $col($c0)]} {incr i} {
                set row [list [lindex $col($c0) $i 0]]
                foreach c $corners { lappend row [format %.4g [expr {[lindex $col($c) $i 1] * 1e9}]] }
                puts [join $row " "]
            }
        }
        power {
            foreach c $corners {
                set p($c) [figures [file join $root power $c run.log]]
                set e($c) [figures [file join $root enable $c post.log]]
            }
            set rows {
                inamp            1.0      i_inamp_ma  %.3f
                {diff (followers)} 0.7    i_diff_ma   %.3f
                comp1            0.35     i_comp1_ma  %.3f
                comp2            1.05     i_comp2_ma  %.3f
                bias             0.15     i_bias_ma   %.3f
                {ibias pin}      {(in bias)} i_ibias_ma %.3f
                {bias good}      -        i_bgood_ma  %.4f
                {andout (idle)}  dynamic  i_andout_ma %.4f
                {**total at idle**} **3.3** iidle_ma  **%.3f**
                {power_mw, one 600 mV pulse in 200 ns} {≤ 12} power_mw %.2f
                {idle_mw}        -        idle_mw     %.2f
            }
            puts "| Block | Budget (mA) | [join $corners { | }] |"
            puts "|---|---|[string repeat ---| [llength $corners]]"
            foreach {name budget key fmt} $rows {
                set row [list $name $budget]
                foreach c $corners {
                    if {![dict exists $p($c) $key]} { error "no $key at $c" }
                    lappend row [format $fmt [dict get $p($c) $key]]
                }
                puts "| [join $row { | }] |"
            }
            foreach {name key fmt} {{standby, en low (µA)} standby_ua %.4f {wake, en to the first good edge (µs)} wake_us %.2f} {
                set row [list $name -]
                foreach c $corners {
                    if {![dict exists $e($c) $key]} { error "no $key at $c" }
                    lappend row [format $fmt [dict get $e($c) $key]]
                }
                puts "| [join $row { | }] |"
            }
        }
        default { error "unknown mode $mode" }
    }
} err]} { puts stderr "ds_data: $err"; exit 1 }
