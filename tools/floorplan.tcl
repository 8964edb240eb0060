#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------------------
# floorplan.tcl -- block outlines, placement and route loads of the IP
# ----------------------------------------------------------------------------------------
# Run from the project's root after make layout:
#   tclsh tools/floorplan.tcl ?-plot FILE? ?-routes FILE?
# -routes writes the route loads as the subcircuit `routes` (cells/routes.spice).

set root [pwd]
set plotfile ""
set routesfile ""
foreach {option value} $argv {
    switch -- $option {
        -plot   { set plotfile $value }
        -routes { set routesfile $value }
        default { puts stderr "floorplan: unknown option $option"; exit 2 }
    }
}

# ---- stated constants ----

# MIM units: the generator's outline of one unit is (w + 1.86) x (l + 0.40) um, plus the
# 0.84 um capm spacing to the next unit and the strap between plates
set mimfactor 1.3

# every route 0.3 um wide, with a parallel neighbour 0.6 um away on each side
set routewidth 0.3
set routespace 0.6

# space between blocks, and between the lattice's parts (diff's C, mix, COMP2)
set gap 10.0
set tightgap 5.0

# ---- device areas from the cells ----

# Sum of W x L a kind (mos, res, mim) over a cell's kit devices, in um2.  A resistor's
# width comes from w, or else from its fixed-width model name (res_high_po_5p73).
proc device_areas {cell} {
    set fh [open [file join $::root cells $cell.spice]]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    set areas [dict create mos 0.0 res 0.0 mim 0.0]
    foreach line [split $text \n] {
        set line [regsub {;.*} $line ""]
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set model ""
        set params [dict create]
        foreach token [regexp -all -inline {\S+} $line] {
            if {[string match sky130_fd_pr__* $token]} {
                set model $token
            } elseif {[regexp {^(\w+)=(\S+)$} $token -> key value]} {
                dict set params [string tolower $key] $value
            }
        }
        if {$model eq ""} {
            continue
        }
        set length [dict get $params l]
        if {[regexp {fet_} $model]} {
            dict set areas mos [expr {[dict get $areas mos] + [dict get $params w] * $length}]
        } elseif {[regexp {res_high_po(?:_(\d)p(\d+))?$} $model -> whole fraction]} {
            if {[dict exists $params w]} {
                set width [dict get $params w]
            } else {
                set width $whole.$fraction
            }
            dict set areas res [expr {[dict get $areas res] + $width * $length}]
        } elseif {[string match *cap_mim* $model]} {
            dict set areas mim [expr {[dict get $areas mim] + [dict get $params w] * $length}]
        } else {
            error "$cell: no area rule for $model"
        }
    }
    return $areas
}

# ---- drawn blocks: outline and port labels from the GDS ----

set gdsreader {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
box = top.dbbox()
print("box", box.left, box.bottom, box.right, box.top)
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text():
            print("pin", shape.text_string, shape.dtext.x, shape.dtext.y)
}

# Returns {width height pins}, pins as {name {x y}} from the outline's lower-left corner.
proc gds_outline {path} {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE is not set (the Python with the klayout module)"
    }
    if {![file exists $path]} {
        error "$path is missing: run make layout first"
    }
    set pins [dict create]
    foreach line [split [exec $::env(PYTHON_EXE) -c $::gdsreader $path] \n] {
        switch -- [lindex $line 0] {
            box {
                lassign [lrange $line 1 end] left bottom right top
            }
            pin {
                lassign [lrange $line 1 end] name x y
                if {![dict exists $pins $name]} {
                    dict set pins $name [list $x $y]
                }
            }
        }
    }
    set relative [dict create]
    dict for {name point} $pins {
        lassign $point x y
        dict set relative $name [list [expr {$x - $left}] [expr {$y - $bottom}]]
    }
    return [list [expr {$right - $left}] [expr {$top - $bottom}] $relative]
}

# ---- metals: capacitance a um of route from Magic's tech file ----

# First (nominal) entry of each of defaultareacap (aF/um2), defaultperimeter (aF/um) and
# defaultsidewall (aF/um over the spacing plus an offset) for metal1..metal5.
proc metal_table {} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set fh [open $path]
    set text [read $fh]
    close $fh
    set metals [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(defaultareacap|defaultperimeter|defaultsidewall)\s+allm(\d)\s+metal\d\s+([\d.]+)\s*([\d.]*)} \
                $line -> kind n value offset]} {
            if {![dict exists $metals met$n $kind]} {
                dict set metals met$n $kind [list $value $offset]
            }
        }
    }
    set table [dict create]
    foreach metal {met1 met2 met3 met4 met5} {
        foreach kind {defaultareacap defaultperimeter defaultsidewall} {
            if {![dict exists $metals $metal $kind]} {
                error "$path: no $kind for $metal"
            }
        }
        set area [lindex [dict get $metals $metal defaultareacap] 0]
        set perimeter [lindex [dict get $metals $metal defaultperimeter] 0]
        lassign [dict get $metals $metal defaultsidewall] side offset
        if {$offset eq ""} {
            set offset 0
        }
        set ground [expr {$area * $::routewidth + 2 * $perimeter}]
        set neighbours [expr {2 * $side / ($::routespace + $offset)}]
        dict set table $metal [dict create area $area perimeter $perimeter side $side offset $offset \
            ground $ground neighbours $neighbours total [expr {($ground + $neighbours) / 1000.0}]]
    }
    return $table
}

# ---- block outlines ----

# Estimated blocks: each kind's W x L sum times its factor.  The MOS and resistor factors
# are those of the drawn blocks: the mix holds only resistors, and COMP2's MOS factor is
# what is left of its outline once its resistors take the mix's factor.
set mix [gds_outline [file join $root build layout mix.gds]]
set comp2 [gds_outline [file join $root build layout comp2.gds]]
set mixareas [device_areas mix]
set comp2areas [device_areas comp2]
set resfactor [expr {[lindex $mix 0] * [lindex $mix 1] / [dict get $mixareas res]}]
set mosfactor [expr {([lindex $comp2 0] * [lindex $comp2 1] - $resfactor * [dict get $comp2areas res]) \
    / [dict get $comp2areas mos]}]

proc estimate {areas} {
    expr {$::mosfactor * [dict get $areas mos] + $::resfactor * [dict get $areas res] \
        + $::mimfactor * [dict get $areas mim]}
}

# The diff is placed as two parts: its followers and sinks, and its eight MIM units.
set diffareas [device_areas diff]
set blocks [dict create]
foreach {name cell areas height} [list \
        inamp    inamp  [device_areas inamp]                                  100.0 \
        diff     diff   [dict replace $diffareas mim 0.0]                     [lindex $comp2 1] \
        diff_mim diff   [dict create mos 0.0 res 0.0 mim [dict get $diffareas mim]] {} \
        comp1    comp1  [device_areas comp1]                                  80.0 \
        divth    div10  [device_areas div10]                                  124.0 \
        divof    div10  [device_areas div10]                                  124.0 \
        bias     bias   [device_areas bias]                                   124.0 \
        bgood    bgood  [device_areas bgood]                                  {} \
        andout   andout [device_areas andout]                                 {}] {
    set area [estimate $areas]
    if {$name eq "diff_mim"} {
        # as wide as the mix above it, so that the plates' m sits under the mix's m
        set width [lindex $mix 0]
        set height [expr {$area / $width}]
    } elseif {$height eq ""} {
        set width [expr {sqrt($area)}]
        set height $width
    } else {
        set width [expr {$area / $height}]
    }
    dict set blocks $name [dict create cell $cell source estimate areas $areas area $area w $width h $height]
}
foreach {name outline areas} [list mix $mix $mixareas comp2 $comp2 $comp2areas] {
    lassign $outline width height pins
    dict set blocks $name [dict create cell $name source drawn areas $areas \
        area [expr {$width * $height}] w $width h $height pins $pins]
}

proc size {name key} {
    dict get $::blocks $name $key
}

proc place {name x y} {
    dict set ::blocks $name x $x
    dict set ::blocks $name y $y
}

proc right {name} {
    expr {[size $name x] + [size $name w]}
}

proc top {name} {
    expr {[size $name y] + [size $name h]}
}

# ---- placement ----

# Three rows.  Signal flow runs left to right along the middle row (inamp, diff, mix,
# COMP2, andout).  The threshold divider and the bias sit at the west edge with their
# pins, the offset divider under COMP2, and andout and bgood at the east edge with out
# and the monitors.
set rowlow [size bias h]
set comp2y [expr {$rowlow + $gap}]
set comp2pins [size comp2 pins]
set mixpins [size mix pins]

place bias 0.0 0.0
place inamp 0.0 [expr {$comp2y + ([size comp2 h] - [size inamp h]) / 2}]
place diff [expr {[right inamp] + $gap}] $comp2y
set latticex [expr {[right diff] + $tightgap}]
place comp2 [expr {$latticex + [size mix w] + $tightgap}] $comp2y

# The mix's ports sit on its lower edge; the mix is placed so that they lie 2 um above
# COMP2's m_p and m_n, and the diff's C under it with its top plates next to them.
set comp2my [lindex [dict get $comp2pins m_p] 1]
set mixmy [lindex [dict get $mixpins m_p] 1]
place mix $latticex [expr {$comp2y + $comp2my + 2.0 - $mixmy}]
place diff_mim $latticex [expr {[size mix y] - $tightgap - [size diff_mim h]}]

# divof under COMP2, its outputs below COMP2's ofd and ofr
place divof [size comp2 x] 0.0
place andout [expr {[right comp2] + $gap}] \
    [expr {$comp2y + [lindex [dict get $comp2pins c2] 1] - [size andout h] / 2}]
place bgood [size andout x] [expr {[size andout y] - $gap - [size bgood h]}]

set rowhigh [expr {[top comp2] + $gap}]
place divth 0.0 $rowhigh
place comp1 [expr {[right comp2] - [size comp1 w]}] $rowhigh

set ipwidth [expr {max([right bgood], [right andout]) + $gap}]
set ipheight [expr {max([top divth], [top comp1])}]

set names [dict keys $blocks]
foreach a $names {
    foreach b [lrange $names [expr {[lsearch $names $a] + 1}] end] {
        if {[size $a x] < [right $b] && [size $b x] < [right $a] \
                && [size $a y] < [top $b] && [size $b y] < [top $a]} {
            error "blocks $a and $b overlap"
        }
    }
}

# ---- ports ----

# A port of an estimated block: a side (W E S N) and the fraction along it from the
# lower or left end.  A drawn block's port is its label.  "edge" is the IP's east edge at
# the height of the port that drives it.
set ports {
    inamp    {o_p {E 0.55} o_n {E 0.45} ib_inamp {S 0.5}}
    diff     {o_p {W 0.55} o_n {W 0.45} f_p {E 0.55} f_n {E 0.45} ib_diff {S 0.5}}
    diff_mim {f_p {W 0.6} f_n {W 0.4}}
    comp1    {f_p {W 0.3} f_n {W 0.2} thd {W 0.8} thr {W 0.7} c1 {E 0.2} ib_comp1 {S 0.5}}
    divth    {thd {E 0.55} thr {E 0.45}}
    divof    {ofd {N 0.397} ofr {N 0.406}}
    bias     {ib_inamp {N 0.4} ib_diff {E 0.9} ib_comp1 {E 0.8} ib_comp2 {E 0.6} ib_good {E 0.4}}
    bgood    {ib_good {S 0.5} bg {N 0.5}}
    andout   {c2 {W 0.5} c1 {N 0.5} bg {S 0.5} out {E 0.7} c1_mon {E 0.5} c2_mon {E 0.3}}
}
# the diff's top plates: on diff_mim's top edge, under the mix's m_p and m_n
foreach net {m_p m_n} {
    dict set ports diff_mim $net [list N [expr {[lindex [dict get $mixpins $net] 0] / [size diff_mim w]}]]
}

# The port of a cell that a top-level net reaches, from the instance in cells/fandcf.spice
# and the cell's own .subckt line.
proc cell_port {cell net} {
    foreach file [list fandcf $cell] {
        set fh [open [file join $::root cells $file.spice]]
        set text($file) [read $fh]
        close $fh
    }
    regexp -line "^x\\S+\\s+(.*)\\s+$cell\\s*\$" $text(fandcf) -> nodes
    regexp -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text($cell) -> ports
    set index [lsearch -exact $nodes $net]
    if {$index < 0} {
        error "net $net does not reach $cell"
    }
    lindex $ports $index
}

proc port {block net} {
    set x0 [size $block x]
    set y0 [size $block y]
    if {[size $block source] eq "drawn"} {
        lassign [dict get [size $block pins] [cell_port $block $net]] dx dy
        return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}]]
    }
    lassign [dict get $::ports $block $net] side fraction
    set w [size $block w]
    set h [size $block h]
    switch -- $side {
        W {return [list $x0 [expr {$y0 + $fraction * $h}]]}
        E {return [list [expr {$x0 + $w}] [expr {$y0 + $fraction * $h}]]}
        S {return [list [expr {$x0 + $fraction * $w}] $y0]}
        N {return [list [expr {$x0 + $fraction * $w}] [expr {$y0 + $h}]]}
    }
}

# ---- routes ----

# Every net between blocks that is not drawn yet, with the blocks it joins.  Pairs are
# given equal loads, the larger side's.
set nets {
    o_p      {inamp diff}
    o_n      {inamp diff}
    f_p      {diff diff_mim mix comp1}
    f_n      {diff diff_mim mix comp1}
    m_p      {diff_mim mix comp2}
    m_n      {diff_mim mix comp2}
    c1       {comp1 andout}
    c2       {comp2 andout}
    thd      {divth comp1}
    thr      {divth comp1}
    ofd      {divof comp2}
    ofr      {divof comp2}
    ib_inamp {bias inamp}
    ib_diff  {bias diff}
    ib_comp1 {bias comp1}
    ib_comp2 {bias comp2}
    ib_good  {bias bgood}
    bg       {bgood andout}
    out      {andout edge}
    c1_mon   {andout edge}
    c2_mon   {andout edge}
}
set pairs {o_p o_n f_p f_n m_p m_n thd thr ofd ofr}

# Half the perimeter of the ports' bounding box: horizontal runs on met2, vertical on met3.
set metals [metal_table]
set routes [dict create]
dict for {net joined} $nets {
    set xs {}
    set ys {}
    foreach block $joined {
        if {$block eq "edge"} {
            lassign [port andout $net] x y
            lappend xs $ipwidth
            lappend ys $y
            continue
        }
        lassign [port $block $net] x y
        lappend xs $x
        lappend ys $y
    }
    set lx [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    set ly [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    set c [expr {$lx * [dict get $metals met2 total] + $ly * [dict get $metals met3 total]}]
    dict set routes $net [dict create lx $lx ly $ly c $c]
}
foreach {a b} $pairs {
    if {[dict get $routes $a c] < [dict get $routes $b c]} {
        dict set routes $a [dict get $routes $b]
    } else {
        dict set routes $b [dict get $routes $a]
    }
}

# ---- report ----

puts "Metal capacitance a um, route $routewidth um wide, neighbours $routespace um away (Magic's sky130A.tech, nominal):\n"
puts "| Metal | Area, aF/um2 | Perimeter, aF/um | Sidewall, aF/um | To substrate, aF/um | Neighbours, aF/um | Total, fF/um |"
puts "|---|---|---|---|---|---|---|"
dict for {metal m} $metals {
    puts [format "| %s | %.2f | %.2f | %.1f / (s + %.2f) | %.1f | %.1f | %.3f |" $metal \
        [dict get $m area] [dict get $m perimeter] [dict get $m side] [dict get $m offset] \
        [dict get $m ground] [dict get $m neighbours] [dict get $m total]]
}

puts [format "\nLayout factors: MOS %.2f (COMP2), resistor %.2f (mix), MIM %.2f (stated).\n" \
    $mosfactor $resfactor $mimfactor]
puts "| Block | Source | MOS W x L, um2 | Resistors, um2 | MIM, um2 | Outline, um | x, um | y, um |"
puts "|---|---|---|---|---|---|---|---|"
foreach name {inamp diff diff_mim mix comp1 comp2 divth divof bias bgood andout} {
    set b [dict get $blocks $name]
    set a [dict get $b areas]
    puts [format "| %s | %s | %.0f | %.0f | %.0f | %.1f x %.1f | %.1f | %.1f |" $name [dict get $b source] \
        [dict get $a mos] [dict get $a res] [dict get $a mim] [dict get $b w] [dict get $b h] \
        [dict get $b x] [dict get $b y]]
}
puts [format "| IP | | | | | %.1f x %.1f | 0 | 0 |" $ipwidth $ipheight]

puts "\n| Net | Joins | Horizontal (met2), um | Vertical (met3), um | Load, fF |"
puts "|---|---|---|---|---|"
dict for {net r} $routes {
    puts [format "| %s | %s | %.1f | %.1f | %.1f |" $net [join [dict get $nets $net] ", "] \
        [dict get $r lx] [dict get $r ly] [dict get $r c]]
}

# the digital nets return to dvss
set lines {}
dict for {net r} $routes {
    set ground [expr {$net in {bg out c1_mon c2_mon} ? "dvss" : "avss"}]
    lappend lines [format "croute_%-9s %-9s %s %5.1ff ; %3.0f um met2 + %3.0f um met3" $net $net $ground \
        [dict get $r c] [dict get $r lx] [dict get $r ly]]
}
puts "\n* ---- route loads (netlist lines) ----"
puts [join $lines \n]

# the loads as one subcircuit, instantiated by the top level and by the benches' copies of it
if {$routesfile ne ""} {
    set rule "* [string repeat - 88]"
    set fh [open $routesfile w]
    puts $fh $rule
    puts $fh "* routes.spice -- estimated route loads between the blocks"
    puts $fh $rule
    puts $fh "* GENERATED by tools/floorplan.tcl (make floorplan) from the floorplan; do not edit."
    puts $fh "* ESTIMATE, goes when the whole IP is drawn: one load a net, its route's length times"
    puts $fh [format "* the metal's capacitance a um (met2 %.3f fF/um, met3 %.3f fF/um), both sides of a pair" \
        [dict get $metals met2 total] [dict get $metals met3 total]]
    puts $fh "* at the longer side's load."
    puts $fh ".subckt routes [dict keys $routes] avss dvss"
    puts $fh [join $lines \n]
    puts $fh ".ends routes"
    close $fh
}

# Gnuplot data: the IP's outline, the blocks, the pins on the west and east edges.
if {$plotfile ne ""} {
    file mkdir [file dirname $plotfile]
    set fh [open $plotfile w]
    puts $fh "# x y w h name source"
    puts $fh [format "0 0 %.2f %.2f IP outline" $ipwidth $ipheight]
    puts $fh "\n"
    dict for {name b} $blocks {
        puts $fh [format "%.2f %.2f %.2f %.2f %s %s" [dict get $b x] [dict get $b y] \
            [dict get $b w] [dict get $b h] $name [dict get $b source]]
    }
    puts $fh "\n"
    foreach {label block fraction} {inp,inn inamp 0.5 vth divth 0.5 ibias bias 0.5 vofs bias 0.08} {
        puts $fh [format "0 %.2f %s W" [expr {[size $block y] + $fraction * [size $block h]}] $label]
    }
    puts $fh [format "%.2f %.2f out,c1_mon,c2_mon E" $ipwidth [lindex [port andout c1_mon] 1]]
    close $fh
}
