# layout.tcl -- Magic Tcl: draw the 7T op amp from its sizes.
#
# Sourced inside Magic (sky130A tech) by tcl/layout.tcl, which sets
# the sizes dict of blocks/opamp7t/sizes.tcl with the matched rows' plan added
# (key rows, from opamp7t::layout_sizes) and calls lay::build with the cell
# name. The generator has no options: the layout check's planted faults edit
# copies of the drawn layout, or a patched copy of this file (tests/cases/
# layout-centroid), never a switch here.
#
# Devices come from the kit's generators (magic::gencell sky130::...); the
# placement and the routing are our own. Floorplan, bottom to top: Rz, M5,
# the NMOS load row, the input pair row (own n-well tied to the tail, with an
# n-tap guard ring), then M6, M8 and M7. Each device row carries its
# source/drain nets on metal2 tracks across its body (via1 on the
# source/drain stripes) and its gates on metal2 buses over the gate contact
# rows; every track runs left into a routing channel of metal3 risers, one
# per net. The Miller capacitor's two MiM plates sit beside the output
# stage on the right and reach the channel on metal4. Pins are labelled
# ports on the risers.
#
# Matched rows are one multi-finger device each, with source columns shared:
# units of two fingers around one drain column, in the order ABBA ABBA ...,
# and a dummy finger at each end (gate, source and drain on the row's common
# source). The centroids of A and B coincide by construction.
#
# Coordinates are Magic internal units (5 nm) throughout.

namespace eval lay {
    variable u 200        ;# internal units per um
    variable geo          ;# per instance: parsed geometry
    array set geo {}
    variable conn {}      ;# per net: list of {x y layer} points to the riser
    variable tech_m2w 80  ;# metal2 track height (0.4 um)
}

proc lay::I {um} { variable u; return [expr {int(round($um * $u))}] }

proc lay::paintbox {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# lay::via1 x y -- a via1 centred at x y (0.26 um drawn, Magic adds the cut).
#   Metal1 runs 0.03 um past it above and below (via.5a).
proc lay::via1 {x y} {
    paintbox metal1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    paintbox via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}
proc lay::via2 {x y} { paintbox via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}] }
proc lay::via3 {x y} { paintbox via3 [expr {$x-32}] [expr {$y-32}] [expr {$x+32}] [expr {$y+32}] }

# lay::ReadMag path -- the rects of a .mag file: dict layer -> list of rects.
proc lay::ReadMag {path} {
    set f [open $path]
    set layer ""
    set out [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line - layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line - a b c d]} {
            dict lappend out $layer [list $a $b $c $d]
        }
    }
    close $f
    return $out
}

# lay::Bbox rects -- bounding box of a list of rects.
proc lay::Bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc lay::Shift {rects dx dy} {
    set out {}
    foreach r $rects {
        lassign $r a b c d
        lappend out [list [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$d+$dy}]]
    }
    return $out
}

# lay::device inst gen x y params -- place a kit device with its lower-left
#   corner near x y; returns (and records) its geometry in parent units:
#   bbox, cols (source/drain contact columns, by x), padt/padb (gate
#   contacts above/below the channel, by x), ring (tap contacts), heads
#   (resistor contacts), plate/mimc (capacitor plates).
proc lay::device {inst gen x y params} {
    variable geo
    variable top
    box values $x $y $x $y
    magic::gencell sky130::$gen $inst {*}$params
    set cd [instance list celldef $inst]
    select cell $inst
    set pb [box values]
    select clear
    load $cd
    save
    load $top
    set m [ReadMag $cd.mag]
    set all {}
    dict for {k v} $m { if {$k ne "checkpaint"} { lappend all {*}$v } }
    lassign [Bbox $all] cx1 cy1
    set dx [expr {[lindex $pb 0] - $cx1}]
    set dy [expr {[lindex $pb 1] - $cy1}]
    set g [dict create bbox $pb cd $cd]
    set cols {}
    foreach k {pdiffc ndiffc} { if {[dict exists $m $k]} { lappend cols {*}[dict get $m $k] } }
    set cols [lsort -integer -index 0 [Shift $cols $dx $dy]]
    dict set g cols $cols
    if {[llength $cols]} {
        set top_d [lindex [Bbox $cols] 3]
        set bot_d [lindex [Bbox $cols] 1]
        set pads {}
        if {[dict exists $m polycont]} { set pads [Shift [dict get $m polycont] $dx $dy] }
        set pt {}; set pbt {}
        foreach p [lsort -integer -index 0 $pads] {
            if {[lindex $p 1] > $top_d} { lappend pt $p } elseif {[lindex $p 3] < $bot_d} { lappend pbt $p }
        }
        dict set g padt $pt
        dict set g padb $pbt
    }
    set ring {}
    foreach k {nsubdiffcont psubdiffcont} { if {[dict exists $m $k]} { lappend ring {*}[Shift [dict get $m $k] $dx $dy] } }
    dict set g ring $ring
    foreach k {xpolycontact mimcapcontact metal3 metal4} {
        if {[dict exists $m $k]} { dict set g $k [Shift [dict get $m $k] $dx $dy] }
    }
    set geo($inst) $g
    return $g
}

proc lay::Cx {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2}] }
proc lay::Cy {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2}] }

# lay::Link net x y -- a point of net on metal2 that the net's riser reaches.
proc lay::Link {net x y} {
    variable conn
    dict lappend conn $net [list $x $y]
}

# lay::RingSides g -- the left and right tap columns of a guard ring.
proc lay::RingSides {g} {
    set ring [dict get $g ring]
    set l [lindex [lsort -integer -index 0 $ring] 0]
    set r [lindex [lsort -integer -index 2 $ring] end]
    return [list $l $r]
}

# lay::row inst colnets tracks ?gtop? ?gbot? ?ringnet? -- wire a FET row:
#   colnets: the net of each source/drain column; tracks: the nets carried
#   across the body on metal2 (bottom to top); gtop/gbot: per finger the net
#   of its gate on the top or bottom contact row ("" none, "=L"/"=R": tie to
#   the row's outer left/right column, for dummies); ringnet: the guard
#   ring's net (it rides its track, which must be in tracks).
proc lay::row {inst colnets tracks {gtop {}} {gbot {}} {ringnet ""}} {
    variable geo
    set g $geo($inst)
    set cols [dict get $g cols]
    if {[llength $cols] != [llength $colnets]} {
        error "$inst: [llength $cols] columns, [llength $colnets] nets given"
    }
    lassign [Bbox $cols] - sy1 - sy2
    set n [llength $tracks]
    set span [expr {$sy2 - $sy1 - 120}]
    set pitch [expr {min(160, $span / max(1, $n - 1))}]
    if {$n > 1 && $pitch < 110} { error "$inst: body too short for $n metal2 tracks" }
    set y0 [expr {($sy1 + $sy2) / 2 - $pitch * ($n - 1) / 2}]
    set ty {}
    for {set i 0} {$i < $n} {incr i} { dict set ty [lindex $tracks $i] [expr {$y0 + $i * $pitch}] }
    set xs [dict create]
    foreach c $cols net $colnets {
        if {$net eq ""} { continue }
        set x [Cx $c]
        set y [dict get $ty $net]
        via1 $x $y
        dict lappend xs $net $x
    }
    if {$ringnet ne "" && [llength [dict get $g ring]]} {
        foreach side [RingSides $g] {
            set x [Cx $side]
            via1 $x [dict get $ty $ringnet]
            dict lappend xs $ringnet $x
        }
    }
    set bb [dict get $g bbox]
    foreach net $tracks {
        set y [dict get $ty $net]
        set xr [expr {[tcl::mathfunc::max {*}[dict get $xs $net]] + 40}]
        paintbox metal2 [lindex $bb 0] [expr {$y-40}] $xr [expr {$y+40}]
        Link $net [lindex $bb 0] $y
    }
    set wired [concat [Gates $g $gtop padt] [Gates $g $gbot padb]]
    # Every finger given a gate net must have reached it on one row or the
    # other (a gate left floating is an LVS error far from its cause).
    for {set i 0} {$i < [llength $cols] - 1} {incr i} {
        if {[lindex $gtop $i] eq "" && [lindex $gbot $i] eq ""} { continue }
        if {$i ni $wired} { error "$inst: finger $i has no gate contact on the rows given" }
    }
}

# lay::Gates g nets key -- gate buses over one contact row. nets: per finger.
#   A pad belongs to the finger between the two source/drain columns around
#   it: the kit's generator staggers the contacts of short, closely pitched
#   fingers between the top and bottom rows (a row may hold fewer pads than
#   fingers), so pads are matched to fingers by position, not by order.
#   Returns the fingers wired (by index).
proc lay::Gates {g nets key} {
    if {![llength $nets]} { return {} }
    set pads [dict get $g $key]
    set cols [dict get $g cols]
    set cxs {}
    foreach c $cols { lappend cxs [Cx $c] }
    set xs [dict create]
    set y ""
    set wired {}
    foreach p $pads {
        set x [Cx $p]
        set i -1
        foreach cx $cxs { if {$cx < $x} { incr i } }
        if {$i < 0 || $i >= [llength $nets]} { error "gate pad at x $x lies outside the fingers" }
        set net [lindex $nets $i]
        if {$net eq ""} { continue }
        lappend wired $i
        if {$net in {=L =R}} {
            # Dummy: metal1 from the gate contact to the outer column.
            set c [expr {$net eq "=L" ? [lindex $cols 0] : [lindex $cols end]}]
            set cx [Cx $c]
            set edge [expr {$key eq "padt" ? [lindex $c 3] - 20 : [lindex $c 1] + 20}]
            set far [expr {$key eq "padt" ? [lindex $p 3] + 6 : [lindex $p 1] - 6}]
            paintbox metal1 [expr {$cx - 23}] $edge [expr {$cx + 23}] $far
            paintbox metal1 [expr {min($cx - 23, $x)}] [expr {$key eq "padt" ? [lindex $p 1] - 6 : $far}] \
                [expr {max($cx + 23, $x)}] [expr {$key eq "padt" ? $far : [lindex $p 3] + 6}]
            continue
        }
        # The via sits off the pad's centre, away from the channel, so its
        # metal1 stays clear of the source/drain stripes.
        set y [expr {$key eq "padt" ? [lindex $p 1] + 32 : [lindex $p 3] - 32}]
        via1 $x $y
        dict lappend xs $net $x
    }
    set bb [dict get $g bbox]
    dict for {net list} $xs {
        set xr [expr {[tcl::mathfunc::max {*}$list] + 40}]
        paintbox metal2 [lindex $bb 0] [expr {$y-40}] $xr [expr {$y+40}]
        Link $net [lindex $bb 0] $y
    }
    return $wired
}

# lay::risers order x0 -- one metal3 riser per net left of x0 (order: nets
#   from the block outwards); each metal2 link runs left to its riser.
#   Returns dict net -> x.
proc lay::risers {order x0} {
    variable conn
    set rx [dict create]
    set i 0
    foreach net $order {
        incr i
        dict set rx $net [expr {$x0 - 200 * $i}]
    }
    dict for {net pts} $conn {
        if {![dict exists $rx $net]} { error "net $net has no riser" }
        set x [dict get $rx $net]
        set ys {}
        foreach p $pts {
            lassign $p px py
            if {$px > $x} {
                paintbox metal2 [expr {$x - 60}] [expr {$py - 40}] $px [expr {$py + 40}]
            }
            via2 $x $py
            lappend ys $py
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 60}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 60}]
        paintbox metal3 [expr {$x - 60}] $y1 [expr {$x + 60}] $y2
        dict set rx $net [list $x $y1 $y2]
    }
    return $rx
}

# lay::build cell sizes -- the whole op amp in cell <cell>_h (the caller
#   flattens it into <cell>).
proc lay::build {cell sizes} {
    variable top ${cell}_h
    variable geo
    variable conn {}
    load $top
    snap internal
    set d [dict get $sizes devices]
    foreach k {M1 M3 M5 M6 M7 M8 Cc Rz} { set $k [dict get $d $k] }
    set gap [I 2.0]
    set x0 0
    set y 0

    # Rz: xhigh_po, heads to n2 (top) and nz (bottom), ring to vss.
    set p [list l [dict get $Rz l] viagl 100 viagr 100]
    set w [format %.2f [dict get $Rz w]]
    set g [device rz sky130_fd_pr__res_xhigh_po_[string map {. p} $w] $x0 $y $p]
    set heads [lsort -integer -index 1 [dict get $g xpolycontact]]
    foreach h $heads net {nz n2} {
        set x [Cx $h]; set hy [Cy $h]
        via1 $x $hy
        paintbox metal2 [lindex [dict get $g bbox] 0] [expr {$hy-40}] [expr {$x+40}] [expr {$hy+40}]
        Link $net [lindex [dict get $g bbox] 0] $hy
    }
    set side [lindex [RingSides $g] 0]
    via1 [Cx $side] [Cy $side]
    paintbox metal2 [lindex [dict get $g bbox] 0] [expr {[Cy $side]-40}] [expr {[Cx $side]+40}] [expr {[Cy $side]+40}]
    Link vss [lindex [dict get $g bbox] 0] [Cy $side]
    set y [expr {[lindex [dict get $g bbox] 3] + $gap}]

    # M5: nfet, source vss, drain out, gate n2.
    set nf [dict get $M5 nf]
    set p [list w [expr {[dict get $M5 w] / $nf}] l [dict get $M5 l] nf $nf botc 0 viagl 100 viagr 100]
    device m5 sky130_fd_pr__nfet_01v8 $x0 $y $p
    set cn {}
    for {set i 0} {$i <= $nf} {incr i} { lappend cn [expr {$i % 2 ? "out" : "vss"}] }
    # Short fingers: the generator staggers their gate contacts between the
    # top and bottom rows, so the gate bus runs on both.
    set gt [lrepeat $nf n2]
    row m5 $cn {vss out} $gt $gt vss
    set y [expr {[lindex [dict get $geo(m5) bbox] 3] + $gap}]

    # Load row M3 (A), M4 (B): ABBA units of two fingers, a dummy each end.
    set nu [dict get $sizes rows load units]; set fw [dict get $sizes rows load fw]
    set p [list w $fw l [dict get $M3 l] nf [expr {4 * $nu + 2}] botc 0 viagl 100 viagr 100]
    device load sky130_fd_pr__nfet_01v8 $x0 $y $p
    lassign [Matched $nu vss n1 n2] cn pat
    set gt [list =L {*}[lrepeat [expr {4 * $nu}] n1] =R]
    row load $cn {vss n1 n2} $gt {} vss
    set y [expr {[lindex [dict get $geo(load) bbox] 3] + $gap}]

    # Input pair M1 (A: inn, n1), M2 (B: inp, n2); n-well and ring on tail.
    set nu [dict get $sizes rows pair units]; set fw [dict get $sizes rows pair fw]
    set p [list w $fw l [dict get $M1 l] nf [expr {4 * $nu + 2}] guard 1 viagl 100 viagr 100]
    device pair sky130_fd_pr__pfet_01v8 $x0 $y $p
    lassign [Matched $nu tail n1 n2] cn pat
    set gt =L; set gb [list ""]
    foreach c [split $pat ""] {
        foreach k {1 2} {
            lappend gt [expr {$c eq "A" ? "inn" : ""}]
            lappend gb [expr {$c eq "B" ? "inp" : ""}]
        }
    }
    lappend gt =R; lappend gb ""
    row pair $cn {tail n1 n2} $gt $gb tail
    set y [expr {[lindex [dict get $geo(pair) bbox] 3] + [I 3.0]}]

    # PMOS sources: M6 (out), M8 (tail), M7 (ibias), gates on ibias.
    foreach {inst dev dnet} [list m6 $M6 out m8 [dict get $d M8] tail m7 $M7 ibias] {
        set nf [dict get $dev nf]
        set p [list w [expr {[dict get $dev w] / $nf}] l [dict get $dev l] nf $nf botc 0 viagl 100 viagr 100]
        device $inst sky130_fd_pr__pfet_01v8 $x0 $y $p
        set cn {}
        for {set i 0} {$i <= $nf} {incr i} { lappend cn [expr {$i % 2 ? $dnet : "vdd"}] }
        set tr [list vdd $dnet]
        row $inst $cn $tr [lrepeat $nf ibias] [lrepeat $nf ibias] vdd
        set y [expr {[lindex [dict get $geo($inst) bbox] 3] + $gap}]
    }

    # Cc: MiM plates stacked, beside the output stage on the right.
    set xr 0
    foreach inst {rz m5 load pair m6 m8 m7} { set xr [expr {max($xr, [lindex [dict get $geo($inst) bbox] 2])}] }
    set mult [dict get $Cc mult]
    set p [list w [dict get $Cc w] l [dict get $Cc l] ny $mult]
    set g [device cc sky130_fd_pr__cap_mim_m3_1 [expr {$xr + [I 3.0]}] 0 $p]
    # Top plates (c0, nz): metal4 over each contact; bottom plate (c1, out).
    set caps [lsort -integer -index 1 [dict get $g mimcapcontact]]
    set bot [Bbox [dict get $g metal3]]
    set xl [expr {[lindex $bot 0] - [I 1.5]}]
    foreach c $caps {
        set cy [Cy $c]
        paintbox metal4 [expr {$xl - 200}] [expr {$cy + 200}] [expr {[lindex $c 0] + 100}] [expr {$cy + 320}]
        dict lappend conn4 nz [list [expr {$xl - 200}] [expr {$cy + 260}]]
        paintbox metal3 $xl [expr {$cy - 320}] [expr {[lindex $bot 0] + 100}] [expr {$cy - 200}]
        via3 [expr {$xl + 60}] [expr {$cy - 260}]
        paintbox metal4 [expr {$xl - 200}] [expr {$cy - 320}] [expr {$xl + 100}] [expr {$cy - 200}]
        dict lappend conn4 out [list [expr {$xl - 200}] [expr {$cy - 260}]]
    }

    # Channel and pins.
    set order {vss vdd out n2 n1 tail ibias inp inn nz}
    set bbl 0
    foreach inst {rz m5 load pair m6 m8 m7} { set bbl [expr {min($bbl, [lindex [dict get $geo($inst) bbox] 0])}] }
    set rx [risers $order [expr {$bbl - 100}]]
    # metal4 from the capacitor to the nz and out risers (via3 on metal3).
    dict for {net pts} $conn4 {
        lassign [dict get $rx $net] x ry1 ry2
        foreach pt $pts {
            lassign $pt px py
            paintbox metal4 [expr {$x - 60}] [expr {$py - 60}] $px [expr {$py + 60}]
            via3 $x $py
            set ry1 [expr {min($ry1, $py - 60)}]; set ry2 [expr {max($ry2, $py + 60)}]
        }
        paintbox metal3 [expr {$x - 60}] $ry1 [expr {$x + 60}] $ry2
        dict set rx $net [list $x $ry1 $ry2]
    }
    set i 0
    foreach net {vdd vss inp inn out ibias} {
        lassign [dict get $rx $net] x y1 y2
        set ly [expr {$net eq "vdd" ? $y2 - 60 : $y1 + 60}]
        box values [expr {$x - 60}] [expr {$ly - 60}] [expr {$x + 60}] [expr {$ly + 60}]
        label $net c metal3
        port make [incr i]
        port use [expr {$net in {vdd vss} ? ($net eq "vdd" ? "power" : "ground") : "signal"}]
    }
    # The internal nets the benches name inside the block (the operating
    # point's check: tail, n1, n2, tcl/oppoint.tcl; the noise bench's
    # sources across Rz: n2, nz; the .nodeset hints) are labelled on their
    # risers, not ports, so that the extraction names them as the
    # schematic does. A design without Rz has no nz.
    foreach net {n1 n2 nz tail} {
        if {![dict exists $rx $net] || [llength [dict get $rx $net]] < 3} { continue }
        lassign [dict get $rx $net] x y1 y2
        set ly [expr {($y1 + $y2) / 2}]
        box values [expr {$x - 60}] [expr {$ly - 60}] [expr {$x + 60}] [expr {$ly + 60}]
        label $net c metal3
    }
    save
    # The routing, for tools that edit the layout (planted faults).
    set f [open routes.txt w]
    puts $f [list risers $rx links $conn]
    close $f
    return $rx
}

# lay::Matched nu src da db -- column nets and the unit pattern of a matched
#   row of 2*nu units (ABBA ABBA ...) with a dummy finger at each end.
proc lay::Matched {nu src da db} {
    set pat ""
    for {set i 0} {$i < 2 * $nu} {incr i} { append pat [expr {$i % 4 in {0 3} ? "A" : "B"}] }
    set cn [list $src]
    foreach c [split $pat ""] { lappend cn $src [expr {$c eq "A" ? $da : $db}] }
    lappend cn $src $src
    return [list $cn $pat]
}

