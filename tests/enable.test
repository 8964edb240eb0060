# Tests of tools/enable.tcl on a synthetic power-down run with known edges.
# Run: tclsh tests/all.tcl
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools enable.tcl]

# ---- synthetic run ----
# 1 ns samples over 5.2 us; en high from 0.3 to 2.5 us and from 3.0 us on; a 20 mV
# trapezoid every 100 ns whose 50 % crossing is at 35 ns past each mark.  en crosses dvdd/2
# half a sample before each mark.  OUT answers each pulse 4.5 ns after that crossing once
# 1 us has passed since en's mark, on a 2 ns ramp that samples exactly.  Options:
#   -late   list of pulse crossings (ns) whose OUT edge comes -shift ns later
#   -extra  list of times (ns) of further OUT rises, each 20 ns long
#   -bad    a line number whose value is written as nan
proc mkrun {dir args} {
    array set o {-late {} -shift 0.2 -extra {} -bad -1}
    array set o $args
    file mkdir $dir
    set f [open [file join $dir en.dat] w]
    puts $f "time en vin out c1m c2m iavdd idvdd dvdd"
    for {set i 0} {$i <= 5200} {incr i} {
        set high [expr {($i >= 300 && $i < 2500) || $i >= 3000}]
        set ton [expr {$i < 3000 ? 300 : 3000}]
        set k [expr {$i % 100}]
        set vin [expr {$k < 30 ? 0.0 : $k < 40 ? 0.002 * ($k - 30) : $k < 70 ? 0.02 : $k < 80 ? 0.002 * (80 - $k) : 0.0}]
        set tin [expr {$i - $k + 35}]
        set edge [expr {$tin + 4.5 + ($tin in $o(-late) ? $o(-shift) : 0)}]
        set out 0.0
        if {$high && $tin - $ton > 1000 && $i < $edge + 20} {
            set out [expr {1.8 * min(1.0, max(0.0, ($i - $edge) / 2.0 + 0.5))}]
        }
        foreach x $o(-extra) { if {$i > $x && $i < $x + 20} { set out 1.8 } }
        set ia [expr {$high ? 5e-3 : 2e-7}]
        set id [expr {$high ? 1e-5 : -1e-7}]
        set v [list [expr {$i * 1e-9}] [expr {$high ? 1.8 : 0.0}] $vin $out 0.0 0.0 $ia $id 1.8]
        if {$i == $o(-bad)} { lset v 2 nan }
        puts $f [join $v " "]
    }
    close $f
    return $dir
}

set base [file join [temporaryDirectory] enable]

test enable-1.1 {known wake, edge and standby} -body {
    set r [enable::measure [mkrun $base.1]]
    set one [lindex [dict get $r on] 0]
    format "%.4f %.4f %.3f %d" [expr {[dict get $one wake] * 1e6}] [expr {[dict get $one settled] * 1e9}] \
        [expr {[dict get $r standby] * 1e6}] [dict get $r out]
} -result {1.0400 4.5000 0.300 0}

test enable-1.2 {the second wake is measured from its own en edge} -body {
    set r [enable::measure [mkrun $base.2 -late {4035}]]
    format "%.4f" [expr {[dict get [lindex [dict get $r on] 1] wake] * 1e6}]
} -result {1.1400}

test enable-2.1 {an edge 200 ps late after the wake moves the wake past it} -body {
    set r [enable::measure [mkrun $base.3 -late {1535}]]
    format "%.4f" [expr {[dict get [lindex [dict get $r on] 0] wake] * 1e6}]
} -result {1.3400}

test enable-2.2 {an edge 50 ps late is within the tolerance} -body {
    set r [enable::measure [mkrun $base.4 -late {1535} -shift 0.05]]
    format "%.4f" [expr {[dict get [lindex [dict get $r on] 0] wake] * 1e6}]
} -result {1.0400}

test enable-3.1 {an OUT edge on en falling and one while en is low both count} -body {
    set r [enable::measure [mkrun $base.5 -extra {2503 2740}]]
    dict get $r out
} -result {2}

test enable-4.1 {a garbled value fails} -body {
    enable::measure [mkrun $base.6 -bad 1200]
} -returnCodes error -match glob -result {*unparsed value nan}

test enable-4.2 {a missing waveform fails} -body {
    enable::measure [file join $base.none]
} -returnCodes error -match glob -result {*no such file*}

foreach dir [glob -nocomplain $base.*] { file delete -force $dir }
cleanupTests
