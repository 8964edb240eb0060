# ----------------------------------------------------------------------------------------
# specs.tcl -- rows and corners read from the sign-off TOML files
# ----------------------------------------------------------------------------------------

# [[spec]] blocks: name -> dict (about, max, min, unit, stretch, figure, corners, samples, at)
proc specs {file} {
    set f [open $file]; set text [read $f]; close $f
    set out [dict create]
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\[\[" \x02 "\n\[" \x02} $block] \x02] 0]
        set d [dict create stretch 0 unit ""]
        foreach line [split $block \n] {
            if {[regexp {^(name|about|unit|figure)\s*=\s*"(.*)"\s*$} $line -> k v]} { dict set d $k $v }
            if {[regexp {^(max|min|samples)\s*=\s*(\S+)} $line -> k v]} { dict set d $k $v }
            if {[regexp {^(corners|at)\s*=\s*(.*)$} $line -> k v]} { dict set d $k $v }
            if {[regexp {^stretch\s*=\s*true} $line]} { dict set d stretch 1 }
        }
        if {[dict exists $d name]} { dict set out [dict get $d name] $d }
    }
    return $out
}

# [[corner]] blocks: name -> dict (process, vdd, dvdd, temp, res, cap)
proc corner_defs {file} {
    set f [open $file]; set text [read $f]; close $f
    set out [dict create]
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\[\[" \x02 "\n\[" \x02} $block] \x02] 0]
        set d [dict create res typical cap typical]
        foreach line [split $block \n] {
            if {[regexp {^(name|process|res|cap)\s*=\s*"(.*)"\s*$} $line -> k v]} { dict set d $k $v }
            if {[regexp {^(vdd|temp)\s*=\s*(\S+)} $line -> k v]} { dict set d $k $v }
        }
        dict set d dvdd [dict get $d vdd]
        regexp {dvdd\s*=\s*([0-9.]+)} $block -> dv
        if {[info exists dv]} { dict set d dvdd $dv; unset dv }
        if {[dict exists $d name]} { dict set out [dict get $d name] $d }
    }
    return $out
}
