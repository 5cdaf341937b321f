# layout.test -- the op amp's layout: clean in DRC (Magic and KLayout), LVS
# and the layout check; planted faults caught by the check they name; the
# extracted netlist meets the spec at tt, ss and ff.
source [file join [file dirname [info script]] helpers.tcl]

set s [spec::read [specpath opamp7t]]
set design [device::read_sizes [sizespath opamp7t]]
set ldir [testdir layout]
set lay [layout::signoff opamp7t $design $ldir]

test layout-drc-magic {zero errors on Magic's full DRC deck} -body {
    dict get $lay drc count
} -result 0

test layout-drc-klayout {zero errors on the kit's KLayout deck (FEOL, BEOL, off-grid)} -body {
    dict get $lay klayout count
} -result 0

test layout-lvs {netgen: a unique match with the xschem netlist, no property errors} -body {
    list [dict get $lay lvs result] [dict get $lay lvs props]
} -result {{Circuits match uniquely.} 0}

test layout-check {the pair is common-centroid with dummies and a closed guard ring} -body {
    dict get $lay check problems
} -result {}

test layout-area {the bounding box meets the spec's area row} -body {
    spec::pass [spec::row $s area] [expr {[dict get $lay area_um2] * 1e-6}]
} -result 1

test layout-no-ideal {the extracted netlist holds only kit devices and parasitic capacitors} -body {
    set f [open [dict get $lay pexnet]]; set text [read $f]; close $f
    set bad {}
    foreach line [split $text \n] {
        if {[regexp {^[A-Za-z]} $line] && ![regexp {^(X\S+ .* sky130_fd_pr__(nfet_01v8|pfet_01v8|cap_mim_m3_1|res_xhigh_po_\dp\d\d) |C\d+ )} $line]} {
            lappend bad [lindex $line 0]
        }
    }
    set bad
} -result {}

# ---------------------------------------------------------------- faults

# faulted name script -- a copy of the layout with the flat cell edited by a
#   Magic script (internal units; routes holds the risers and links).
proc faulted {name script} {
    set d [testdir fault-$name]
    foreach f [glob -directory $::ldir *.mag routes.txt] { file copy -force $f $d }
    layout::Magic $d "load opamp7t\nsnap internal\n$script\nsave opamp7t" edit
    return $d
}
set f [open [file join $ldir routes.txt]]; set routes [read $f]; close $f
proc riser {net} { return [dict get $::routes risers $net] }

# The pair's extent (um) from the drawn layout's extraction: the devices
# with gates on inp and inn; and its two dummy fingers (gate, source and
# drain on one net, in the pair's row, at each end).
proc pairgeo {} {
    set pair {}; set dummies {}
    set devs [layout::Devices [file join $::ldir opamp7t.ext]]
    foreach d $devs {
        if {[lindex $d 5] in {inp inn}} { lappend pair [lrange $d 1 4] }
    }
    lassign [layout::Box $pair] x1 y1 x2 y2
    foreach d $devs {
        lassign $d - a b c e g s dr
        if {$b >= $y2 || $e <= $y1 || $g in {inp inn} || !($g eq $s && $s eq $dr)} { continue }
        if {$c <= $x1 || $a >= $x2} { lappend dummies [list $a $b $c $e] }
    }
    return [list [list $x1 $y1 $x2 $y2] $dummies]
}
# iu um -- internal units (the flat cell: 200 per um).
proc iu {um} { return [expr {round($um * 200)}] }

test fault-guard-ring {erasing the guard ring's taps from a copy of the drawn layout fails the layout check} -body {
    lassign [lindex [pairgeo] 0] x1 y1 x2 y2
    set d [faulted noring "box values [iu [expr {$x1 - 4}]] [iu [expr {$y1 - 4}]] [iu [expr {$x2 + 4}]] [iu [expr {$y2 + 4}]]\nerase nsubdiffcont\nerase nsubdiff"]
    layout::extract $d opamp7t
    dict get [layout::check $d opamp7t] problems
} -result {{input pair: no guard ring}}

test fault-dummies {erasing the dummy fingers' gates from a copy of the drawn layout fails the layout check} -body {
    set dum [lindex [pairgeo] 1]
    set script ""
    foreach r $dum {
        lassign $r a b c e
        append script "box values [iu $a] [iu $b] [iu $c] [iu $e]\nerase poly\n"
    }
    set d [faulted nodummy $script]
    layout::extract $d opamp7t
    list [llength $dum] [dict get [layout::check $d opamp7t] problems]
} -result {2 {{input pair: no dummy finger at the left end of its row} {input pair: no dummy finger at the right end of its row}}}

# The pair in the order AA...ABB...B: drawn by a copy of the tool whose
# generator a patch (tests/cases/layout-centroid/centroid.patch, a
# deliberate test bug) changes; the generator itself has no such option.
test fault-centroid {a pair in the order AAAA...BBBB, drawn by a patched copy of the generator, fails the common-centroid check} -body {
    set c [testdir fault-centroid-tool]
    foreach f {tcl blocks tech bin} { file copy [file join $::top $f] [file join $c $f] }
    file mkdir [file join $c build]
    file link -symbolic [file join $c build lut] [file join $::top build lut]
    exec patch -p1 -s -d $c < [file join $::top tests cases layout-centroid centroid.patch]
    set d [testdir fault-centroid]
    exec tclsh [file join $c bin adpole] layout opamp7t --sizes [sizespath opamp7t] --dir $d
    layout::extract $d opamp7t
    dict get [layout::check $d opamp7t] problems
} -match glob -result {{input pair not common-centroid: centroids * um apart*}}

test fault-spacing {a metal3 shape 0.2 um from a riser (rule 0.3) fails DRC} -body {
    lassign [riser nz] x y1 y2
    set d [faulted spacing "box values [expr {$x - 60 - 40 - 120}] $y1 [expr {$x - 60 - 40}] [expr {$y1 + 200}]\npaint metal3"]
    set r [layout::drc $d opamp7t]
    list [expr {[dict get $r count] > 0}] [dict get $r why]
} -match glob -result {1 *Metal3 spacing*}

test fault-short-tail {shorting the tail node to n1 fails LVS} -body {
    lassign [riser tail] xt ty1 ty2
    lassign [riser n1] xn ny1 ny2
    set y [expr {max($ty1, $ny1) + 100}]
    set d [faulted short "box values [expr {min($xt, $xn)}] $y [expr {max($xt, $xn)}] [expr {$y + 120}]\npaint metal3"]
    lassign [layout::extract $d opamp7t] net
    set r [layout::lvs $net [layout::schematic_netlist opamp7t $design $d] [file join $d lvs.out] opamp7t]
    set nets [dict get [layout::lvs_findings [file join $d lvs.out]] nets]
    # netgen names the schematic's tail as the net the layout has lost.
    list [dict get $r match] [dict get $r result] [lsearch -inline -exact $nets [list - tail]]
} -match glob -result {0 {Netlists do not match*} {- tail}}

test fault-open-out {cutting the output riser between M5 and M6 fails LVS} -body {
    lassign [riser out] x y1 y2
    set ys [lsort -integer [lmap p [dict get $routes links out] { lindex $p 1 }]]
    # The two lowest links are M5's drain track and M6's; cut between them.
    set ya [lindex $ys 0]; set yb [lindex $ys 1]
    set d [faulted open "box values [expr {$x - 60}] [expr {$ya + 100}] [expr {$x + 60}] [expr {$yb - 100}]\nerase metal3"]
    lassign [layout::extract $d opamp7t] net
    set r [layout::lvs $net [layout::schematic_netlist opamp7t $design $d] [file join $d lvs.out] opamp7t]
    set nets [dict get [layout::lvs_findings [file join $d lvs.out]] nets]
    # netgen names out: the layout's out has lost M6.
    list [dict get $r match] [dict get $r result] [lsearch -inline -exact $nets [list out out]]
} -match glob -result {0 {Netlists do not match*} {out out}}

# cutfrac -- the fraction of one pair finger to erase so that the pair's
#   total W (netgen adds parallel fingers) moves 1.3 times the kit's setup
#   tolerance on W (its 'tolerance {w ...}' line): just past it, whatever
#   the finger count (issue 23's pair has 52 fingers a side, where a 30 %
#   cut of one finger moved the total 0.58 %, inside the 1 %). At most 0.95.
proc cutfrac {} {
    set f [open [file join [tech::pdk_dir] libs.tech netgen sky130A_setup.tcl]]; set t [read $f]; close $f
    if {![regexp {tolerance \{l [0-9.]+\} \{w ([0-9.]+)\}} $t - tol]} { error "no W tolerance in the kit's netgen setup" }
    set nf [dict get $::design devices M1 nf]
    set c [expr {1.3 * $tol * $nf}]
    if {$c > 0.95} { error "the pair's $nf fingers need more than one finger cut for 1.3 x the W tolerance" }
    return $c
}

test fault-missize {a finger of the pair cut, in a copy of the layout, by 1.3 times the setup's W tolerance of the pair's total (cutfrac) fails LVS on M1's W} -body {
    foreach dv [layout::Devices [file join $::ldir opamp7t.ext]] {
        if {[lindex $dv 5] eq "inn"} { lassign $dv - x1 y1 x2 y2; break }
    }
    set cut [expr {$y1 + [cutfrac] * ($y2 - $y1)}]
    set d [faulted missize "box values [iu $x1] [iu $y1] [iu $x2] [iu $cut]\nerase pfet"]
    lassign [layout::extract $d opamp7t] net
    set r [layout::lvs $net [layout::schematic_netlist opamp7t $design $d] [file join $d lvs.out] opamp7t]
    set props [dict get [layout::lvs_findings [file join $d lvs.out]] props]
    list [dict get $r match] [lmap p $props { lrange $p 0 1 }]
} -result {0 {{M1 w}}}

test cli-lvs-missize {adpole lvs on a copy of the layout with one pair finger cut (cutfrac) exits 1 naming M1's w} -body {
    foreach dv [layout::Devices [file join $::ldir opamp7t.ext]] {
        if {[lindex $dv 5] eq "inn"} { lassign $dv - x1 y1 x2 y2; break }
    }
    set cut [expr {$y1 + [cutfrac] * ($y2 - $y1)}]
    set d [faulted missize-cli "box values [iu $x1] [iu $y1] [iu $x2] [iu $cut]\nerase pfet"]
    lassign [adpole lvs opamp7t --dir $d] code out
    list $code [regexp -line {^lvs opamp7t: property M1 w: layout } $out] [string match "*adpole: LVS: the layout does not match the schematic" $out]
} -result {1 1 1}

test cli-layout-steps-refused {the layout steps refuse a block without a layout and a folder without one} -body {
    list [adpole drc bod] [adpole lvs opamp7t --dir [testdir nolayout-lvs]]
} -match glob -result {{1 {adpole: block bod has no layout generator}} {1 {adpole: no layout in * (run adpole layout opamp7t)}}}

test fault-missing-pair {a layout without the pair's gate labels is named} -body {
    set d [faulted nolabel "box values -100000 -100000 100000 100000\nerase labels"]
    layout::extract $d opamp7t
    dict get [layout::check $d opamp7t] problems
} -match glob -result {{input pair not found*}}

test cli-check-layout-missing {check-layout without a layout names the cause} -body {
    adpole check-layout opamp7t --dir [testdir nolayout]
} -match glob -result {1 {adpole: no layout in * (run adpole layout opamp7t)}}

test cli-check-layout-fault {check-layout on a copy of the layout without its guard ring exits 1 naming it} -body {
    lassign [lindex [pairgeo] 0] x1 y1 x2 y2
    set d [faulted noring-cli "box values [iu [expr {$x1 - 4}]] [iu [expr {$y1 - 4}]] [iu [expr {$x2 + 4}]] [iu [expr {$y2 + 4}]]\nerase nsubdiffcont\nerase nsubdiff"]
    lassign [adpole check-layout opamp7t --dir $d] code out
    list $code [string match "*check-layout: input pair: no guard ring*" $out]
} -result {1 1}

# ---------------------------------------------------------------- post-layout
set post [bench::run $s $design [testdir post-bench] [dict create form short dut [dict get $lay pexnet]]]
set pchecks {}
foreach r $post {
    dict set r results [dict merge [dict get $r results] \
        [dict create layout [dict create area_mm2 [expr {[dict get $lay area_um2] * 1e-6}]]]]
    lappend pchecks {*}[bench::check $s [list $r]]
}

test post-all-pass {the extracted layout meets every row at tt, ss and ff} -body {
    set bad {}
    foreach c $pchecks {
        if {[dict get $c pass] ne "pass"} {
            lappend bad "[dict get $c row] [dict get $c corner] [util::fmt [dict get $c measured] 4]"
        }
    }
    set bad
} -result {}

test post-is-extracted {the post-layout benches simulate the extraction, not the schematic} -body {
    set n [lindex [glob [file join $::top build tests post-bench netlist *loopgain*.spice]] 0]
    set f [open $n]; set text [read $f]; close $f
    # Extracted devices are single fingers (no nf), and parasitic capacitors.
    expr {![string match "*nf=*" $text] && [regexp {\nC\d+ } $text] && [regexp {\nX\d+ } $text]}
} -result 1

cleanupTests
