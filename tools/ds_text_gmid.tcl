#!/usr/bin/env tclsh
# ds_text_gmid.tcl -- the datasheet's MOS gm figures ("What changed from the bipolar
# original", MOS gm): gm, Id and gm/Id of the signal-path pairs and the followers in the
# whole circuit at idle, against a bipolar transistor's I/Vt.
#
# Usage, from the project's root, after a headroom run at the corner:
#   signoff sim -j 2 signoff/fandcf.toml headroom --corner tt --samples 0
#   tclsh tools/ds_text_gmid.tcl build/signoff/fandcf.sim.headroom/spec/headroom/tt
#
# It takes that run's deck (run.sp: the corner's models, the whole circuit on the bench
# fixture, mix and COMP2 from their merged extraction, whose devices keep their schematic
# names) and its cells.spice, keeps the netlist and replaces the control block with the
# idle state only (zero input, nominal pins, 250 ns from the operating point) and one
# listing, `show m : gm id vgs vds vdsat`.  The deck and the listing go to
# build/ds_text/gmid_<corner>/; it runs with the run's own start-up file (num_threads=1,
# ngbehavior=hsa), as signoff does.  Prints one line a device with the bipolar figure
# beside it (gm x Vt, the collector current that gives the same gm; I/Vt at the run's
# temperature), then the inamp tail, f_p and m_p at idle from the operating point.
set dir [file normalize [lindex $argv 0]]
if {$dir eq "" || ![file exists [file join $dir run.sp]]} {
    puts stderr "usage: tclsh tools/ds_text_gmid.tcl RUNDIR (a headroom run's folder)"
    exit 2
}
set corner [file tail $dir]
set out [file normalize [file join build ds_text gmid_$corner]]
file mkdir $out
file copy -force [file join $dir cells.spice] [file join $out cells.spice]

# the deck up to its control block, then the idle state and the listing
set f [open [file join $dir run.sp] r]
set deck [read $f]
close $f
set cut [string first "\n.control" $deck]
if {$cut < 0} { puts stderr "ds_text_gmid: no control block in $dir/run.sp"; exit 1 }
set temp 27.0
regexp {\n\.temp\s+(\S+)} $deck -> temp
set f [open [file join $out gmid.sp] w]
puts $f [string range $deck 0 $cut]
puts $f ".control
set altshow
run
show m : gm id vgs vds vdsat > gmid.txt
.endc
.end"
close $f

# the run's start-up file: the run folder is build/signoff/CONFIG.sim.BENCH/spec/BENCH/CORNER
set init [file normalize [file join $dir .. .. .. spice]]
set env(SPICE_USERINIT_DIR) $init
cd $out
file delete -force gmid.txt
catch {exec ngspice -b gmid.sp >& gmid.log}
if {![file exists gmid.txt] || [catch {exec grep -q "Transient op finished" gmid.log}] == 0} {
    puts stderr "ds_text_gmid: no listing, or the operating point failed (see $out/gmid.log)"
    exit 1
}

# parse the listing: a header line per device, then "name value" lines
set f [open gmid.txt r]
set dev {}
foreach line [split [read $f] "\n"] {
    if {[regexp {^m\.(\S+)\.msky130_fd_pr__\S+:} $line -> dev]} continue
    if {$dev ne "" && [regexp {^\s*(gm|id|vgs|vds|vdsat)\s+(\S+)\s*$} $line -> k v]} {
        set p($dev,$k) $v
    }
}
close $f

# the devices the datasheet names, with what they are
set devs {
    xdut.xinamp.xm1    "inamp pair (nfet_01v8_lvt 160/0.15)"
    xdut.xinamp.xm2    "inamp pair, second half"
    xdut.xdiff.xmfp    "follower f_p (nfet_01v8 240/0.15)"
    xdut.xdiff.xmfn    "follower f_n"
    xdut.xcomp1.xm1    "COMP1 stage-1 f pair (pfet_01v8 540/0.15)"
    xdut.xcomp1.xm2    "COMP1 stage-1 f pair, second device"
    xdut.xcomp1.xm3    "COMP1 threshold-injection pair (518.4/0.15)"
    xdut.xcomp2.xm1    "COMP2 stage-1 main pair (pfet_01v8 270/0.15)"
    xdut.xcomp2.xm2    "COMP2 stage-1 main pair, second device"
    xdut.xcomp2.xi1    "COMP2 offset-injection pair (540/0.3)"
}
set vt [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
puts [format "gm/Id at idle, %s, %s C; a bipolar transistor gives I/Vt = %.1f /V" $corner $temp [expr {1.0 / $vt}]]
puts [format "%-20s %8s %8s %8s %10s  %s" device gm_mS id_mA gm/Id Ibip_mA what]
foreach {d what} $devs {
    if {![info exists p($d,gm)] || ![info exists p($d,id)]} {
        puts "ds_text_gmid: $d not in the listing"
        exit 1
    }
    set gm $p($d,gm)
    set id [expr {abs($p($d,id))}]
    # Ibip: the collector current that gives the same gm in a bipolar transistor, gm * Vt
    puts [format "%-20s %8.3f %8.4f %8.1f %10.4f  %s" [string range $d 5 end] [expr {$gm * 1e3}] [expr {$id * 1e3}] [expr {$gm / $id}] [expr {$gm * $vt * 1e3}] $what]
}

# common modes at idle, from the operating point that ngspice prints ahead of the transient
set f [open gmid.log r]
set log [read $f]
close $f
foreach {node what} {
    xdut.xinamp.tail "inamp tail node"
    xdut.f_p  "followers' output (COMP1's input), f_p"
    xdut.m_p  "COMP2's input, m_p"
} {
    if {[regexp "\n[string map {. \\.} $node]\\s+(\\S+)" $log -> v]} {
        puts [format "%-20s %8.3f V  %s" [string range $node 5 end] $v $what]
    }
}
