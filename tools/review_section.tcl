#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------
# review_section.tcl -- puts a generated section into a document
# ----------------------------------------------------------------------------------------
# Usage: tclsh tools/review_section.tcl DOC NAME FILE
# Replaces what stands between the lines "<!-- begin NAME: ... -->" and "<!-- end NAME -->"
# in DOC with FILE's text.  Fails when the markers are missing or out of order.

lassign $argv doc name file
if {$file eq ""} { puts stderr "usage: review_section.tcl DOC NAME FILE"; exit 2 }

set f [open $doc]; set lines [split [read $f] \n]; close $f
set f [open $file]; set body [string trimright [read $f] \n]; close $f

set begin [lsearch -regexp $lines "^<!-- begin $name: .*-->\$"]
set end [lsearch -exact $lines "<!-- end $name -->"]
if {$begin < 0 || $end < 0 || $end < $begin} {
    puts stderr "review_section: $doc has no markers for $name"
    exit 1
}

set out [concat [lrange $lines 0 $begin] [split $body \n] [lrange $lines $end end]]
set f [open $doc.new w]; puts -nonewline $f [join $out \n]; close $f
file rename -force $doc.new $doc
