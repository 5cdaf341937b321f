# judged.test -- a row not judged fails the verdict that leaves it out
# (adpole size and predict: a row not predicted or with no model; adpole
# bench, signoff and pex: a row pending, its bench not run) unless
# KNOWN_GAPS.md lists it for that verdict under 'Rows not judged'; a listed
# row the verdict judges fails it too (the line is stale); the list's reader
# (spec::unjudged) fails closed. Synthetic predictions and checks in this
# process; the monitor's sizing (its equations, under a second) by the
# command line on a copy of the tool whose KNOWN_GAPS.md is a case file's
# (tests/cases/judged); one layout drawn in Magic (about a second).
source [file join [file dirname [info script]] helpers.tcl]

set cases [file join $::top tests cases judged]
set gapsfile [file join $::top KNOWN_GAPS.md]
set bod [spec::read [specpath bod]]
set op [spec::read [specpath opamp7t]]

# withgaps s file -- the spec with its gaps file one of the cases'.
proc withgaps {s file} {
    dict set s gaps [file join $::cases $file]
    return $s
}

# captured script -- {result stdout} of a script run in the caller's frame.
namespace eval capture { variable buf "" }
proc capture::transform {cmd ch args} {
    switch -- $cmd {
        initialize { return {initialize finalize write} }
        finalize { return }
        write { append ::capture::buf [lindex $args 0]; return "" }
    }
}
proc captured {script} {
    set ::capture::buf ""
    flush stdout
    chan push stdout capture::transform
    try {
        set r [uplevel 1 $script]
    } finally {
        flush stdout
        chan pop stdout
    }
    return [list $r $::capture::buf]
}

# ---------------------------------------------------------------- the list
test unjudged-committed {the committed list: the monitor's three rows with no model, for size, issue 29; none of the op amp's} -body {
    list [lmap e [spec::unjudged $::bod] { list [dict get $e row] [dict get $e verdict] [dict get $e issue] }] \
        [spec::unjudged $::op]
} -result {{{out_low size 29} {out_high size 29} {powerup_max size 29}} {}}

test unjudged-committed-reasons {each committed entry gives its reason} -body {
    lmap e [spec::unjudged $::bod] { expr {[string length [dict get $e why]] > 40} }
} -result {1 1 1}

test unjudged-garbled {a list garbled one way each (a missing cell, no issue number, no reason, a row the block has not, a verdict that is none of the three, a row listed twice, no section) is refused naming the file, the line and the cause} -body {
    set out {}
    foreach f {nocolumn noissue noreason norow noverdict twice nosection} {
        set p [file join $::cases $f.md]
        set code [catch {spec::unjudged [withgaps $::bod $f.md]} m o]
        lappend out $f $code [lindex [dict get $o -errorcode] 1] [string map [list $p FILE] $m]
    }
    join $out \n
} -result [join {
    nocolumn 1 BADGAPS {FILE:8: an entry of 'Rows not judged' needs 5 cells (block, row, verdict, reason, issue)}
    noissue 1 BADGAPS {FILE:8: a row not judged needs its block, its row, its reason and its issue number}
    noreason 1 BADGAPS {FILE:8: a row not judged needs its block, its row, its reason and its issue number}
    norow 1 BADGAPS {FILE:8: block bod has no row 'out_hi'}
    noverdict 1 BADGAPS {FILE:8: verdict 'model' is not size, bench or signoff}
    twice 1 BADGAPS {FILE:8: row out_low is listed for size twice (line 7)}
    nosection 1 BADGAPS {FILE: no '## Rows not judged' section}
} \n]

test unjudged-missing-file {a gaps file that is not there is refused naming it} -body {
    set s $::bod
    dict set s gaps [file join $::cases nosuch.md]
    list [catch {spec::unjudged $s} m] [string map [list $::cases CASES] $m]
} -result {1 {CASES/nosuch.md: cannot read the gaps file}}

test unjudged-other-design {with the spec's gaps left out (adpole bench on another design), the list is the project's} -body {
    set s $::bod
    dict set s gaps ""
    lmap e [spec::unjudged $s] { dict get $e row }
} -result {out_low out_high powerup_max}

test unjudged-for {unjudged_for: the entries of one verdict, by row} -body {
    set s [withgaps $::op listed.md]
    list [dict keys [spec::unjudged_for $s bench]] [dict keys [spec::unjudged_for $s signoff]] [spec::unjudged_for $s size]
} -result {settle area {}}

# ---------------------------------------------------------------- size
# opamp_pred drop -- the op amp's rows each predicted at its limit (a
#   pass), as the design corner's prediction and as the worst over the
#   range (report::worst's), the rows of drop left out of both.
proc opamp_pred {drop} {
    set pred {}; set worst {}
    foreach r [dict get $::op rows] {
        if {$r in $drop} { continue }
        set v [spec::limit $::op $r]
        dict set pred $r $v
        dict set worst $r [dict create value $v corner tt temp 27 vdd 1.8 pass 1 known 0]
    }
    return [list $pred $worst]
}

test size-missing-one {report::worst: one row (gb) missing from a prediction among every other predicted is not judged, its line 'not predicted: not judged: FAIL', and the verdict fails naming it alone} -body {
    lassign [opamp_pred gb] pred worst
    lassign [report::worst $::op $pred $worst] text fails unjudged
    set line [lsearch -inline -regexp [split $text \n] {^gb }]
    list $fails $unjudged [string match "*not predicted: not judged: FAIL" $line] \
        [cli::NotJudged size $unjudged [lmap r [dict get $::op rows] { expr {$r eq "gb" ? [continue] : $r} }] {}]
} -result {{} {gb {not predicted}} 1 {{rows not judged by size and not listed in KNOWN_GAPS.md ('Rows not judged'): gb (not predicted)}}}

test size-missing-worst {report::worst: a row predicted at the design corner but missing from the worst over the range is not judged either} -body {
    lassign [opamp_pred {}] pred worst
    dict unset worst settle
    lrange [report::worst $::op $pred $worst] 1 2
} -result {{} {settle {not predicted}}}

test size-all-judged {report::worst: every row predicted, none not judged, no failure} -body {
    lassign [opamp_pred {}] pred worst
    lassign [report::worst $::op $pred $worst] text fails unjudged
    list $fails $unjudged [cli::NotJudged size $unjudged [dict get $::op rows] {}]
} -result {{} {} {}}

# bod_pred nomodel -- the monitor's rows each predicted at its limit, those
#   of nomodel as [block::nomodel].
proc bod_pred {nomodel} {
    set pred {}
    foreach r [dict get $::bod rows] {
        dict set pred $r [expr {$r in $nomodel ? [block::nomodel] : [spec::limit $::bod $r]}]
    }
    return $pred
}

test size-nomodel-unlisted-listed {report::prediction: the monitor's three rows with no model; out_low left out of the list (tests/cases/judged/unlisted.md) reads 'no model: not judged: FAIL' and fails the verdict, named alone; listed (the committed list), it reads 'not judged (listed in KNOWN_GAPS.md, issue 29)' and nothing fails} -body {
    set pred [bod_pred {out_low out_high powerup_max}]
    set judged [lmap r [dict get $::bod rows] { expr {$r in {out_low out_high powerup_max} ? [continue] : $r} }]
    set out {}
    foreach s [list [withgaps $::bod unlisted.md] $::bod] {
        set listed [spec::unjudged_for $s size]
        lassign [report::prediction $s $pred $listed] text fails unjudged
        set line [lsearch -inline -regexp [split $text \n] {^out_low }]
        lappend out [list [lindex [regexp -inline {no model: .*$} $line] 0] $fails [dict keys $unjudged] [cli::NotJudged size $unjudged $judged $listed]]
    }
    join $out \n
} -result [join {
    {{no model: not judged: FAIL} {} {out_low out_high powerup_max} {{rows not judged by size and not listed in KNOWN_GAPS.md ('Rows not judged'): out_low (no model)}}}
    {{no model: not judged (listed in KNOWN_GAPS.md, issue 29)} {} {out_low out_high powerup_max} {}}
} \n]

test size-prediction-fails {report::prediction: a predicted miss and a figure that is not a number both fail; the limit itself passes} -body {
    set pred [bod_pred {}]
    dict set pred trip_fall 1.5801
    dict set pred noise ""
    lrange [report::prediction $::bod $pred] 1 2
} -result {{trip_fall noise} {}}

test size-stale {a row listed for size that the model predicts (trip_fall, tests/cases/judged/stale.md line 10) fails the verdict naming the line; the rows with no model listed beside it pass} -body {
    set s [withgaps $::bod stale.md]
    set listed [spec::unjudged_for $s size]
    lassign [report::prediction $s [bod_pred {out_low out_high powerup_max}] $listed] text fails unjudged
    cli::NotJudged size $unjudged [lmap r [dict get $s rows] { expr {[dict exists $unjudged $r] ? [continue] : $r} }] $listed
} -result {{KNOWN_GAPS.md line 10 lists trip_fall as not judged by size, but size judges it now: take the line out}}

# ---------------------------------------------------------------- size and predict, the command line
# toolcopy name gaps -- a copy of the tool (code, blocks, tech) whose
#   KNOWN_GAPS.md is the file gaps, the tables linked in; its folder.
proc toolcopy {name gaps} {
    set d [testdir judged-$name]
    foreach f {bin tcl tech blocks} { file copy [file join $::top $f] $d }
    file copy $gaps [file join $d KNOWN_GAPS.md]
    file mkdir [file join $d build]
    file link -symbolic [file join $d build lut] [file join $::top build lut]
    return $d
}
# copyrun d args -- the copy's command line: {exitcode output}.
proc copyrun {d args} {
    set code 0
    if {[catch {exec env ADPOLE_BUILD=[file join $d build] tclsh [file join $d bin adpole] {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $code $out]
}
# notes out -- the verdict column of the lines of the monitor's rows with
#   no model in adpole size's table.
proc notes {out} {
    lmap l [split $out \n] { expr {[lindex $l 0] in {out_low out_high powerup_max} && [regexp {no model: (.*)$} $l - v] ? "[lindex $l 0]: $v" : [continue]} }
}

test cli-size-listed {adpole size bod with the committed list: the three rows with no model read 'not judged (listed in KNOWN_GAPS.md, issue 29)'; exit 0, sizes written} -body {
    set d [toolcopy listed $::gapsfile]
    lassign [copyrun $d size bod] code out
    list $code [notes $out] [file exists [file join $d build bod sizes.tcl]]
} -result {0 {{out_low: not judged (listed in KNOWN_GAPS.md, issue 29)} {out_high: not judged (listed in KNOWN_GAPS.md, issue 29)} {powerup_max: not judged (listed in KNOWN_GAPS.md, issue 29)}} 1}

test cli-size-unlisted {adpole size bod with out_low's line left out of the list: out_low's line reads 'not judged: FAIL', exit 1 with one line naming it, no sizes written} -body {
    set d [toolcopy unlisted [file join $::cases unlisted.md]]
    lassign [copyrun $d size bod] code out
    list $code [lindex [notes $out] 0] [lindex [split $out \n] end] [file exists [file join $d build bod sizes.tcl]]
} -result {1 {out_low: not judged: FAIL} {adpole: bod: rows not judged by size and not listed in KNOWN_GAPS.md ('Rows not judged'): out_low (no model) (no sizes written)} 0}

test cli-size-stale {adpole size bod with trip_fall listed as not judged (it is predicted): exit 1 naming the line, no sizes written} -body {
    set d [toolcopy stale [file join $::cases stale.md]]
    lassign [copyrun $d size bod] code out
    list $code [lindex [split $out \n] end] [file exists [file join $d build bod sizes.tcl]]
} -result {1 {adpole: bod: KNOWN_GAPS.md line 10 lists trip_fall as not judged by size, but size judges it now: take the line out (no sizes written)} 0}

test cli-size-garbled {adpole size bod with a garbled list: one line naming the file, the line and the cause, before any sizing (no device table)} -body {
    set d [toolcopy garbled [file join $::cases noverdict.md]]
    lassign [copyrun $d size bod] code out
    list $code [string map [list $d COPY] $out]
} -result {1 {adpole: COPY/KNOWN_GAPS.md:8: verdict 'model' is not size, bench or signoff}}

test cli-predict-unlisted {adpole predict bod with out_low's line left out: the listed two printed as such, exit 1 naming out_low alone} -body {
    set d [toolcopy predict [file join $::cases unlisted.md]]
    lassign [copyrun $d predict bod --form short] code out
    list $code [lsearch -all -inline -regexp [split $out \n] {^  \S+: not judged}] [lindex [split $out \n] end]
} -result {1 {{  out_high: not judged (listed in KNOWN_GAPS.md, issue 29)} {  powerup_max: not judged (listed in KNOWN_GAPS.md, issue 29)}} {adpole: bod: rows not judged by size and not listed in KNOWN_GAPS.md ('Rows not judged'): out_low (no model)}}

# ---------------------------------------------------------------- bench
# The op amp's spec narrowed to gb, pm, settle and area, with a gaps file
# of the tests' own (none.md: nothing listed; listed.md: settle listed for
# bench, area for signoff); three runs (tt, ss, ff at 27 C, 1.8 V) as
# bench::run gives them: the loop gain at each, the step bench at the
# corners steps names, the layout's area (cli::WithLayout) where given.
set nb $op
dict set nb rows {gb pm settle area}
dict set nb agree {}
dict set nb gaps [file join $cases none.md]
proc opruns {steps {area 0.01933}} {
    set runs {}
    foreach corner {tt ss ff} {
        set res [dict create loopgain [dict create a0_db 80 gb_hz 30e6 pm_deg 65 idd_a 1.5e-4]]
        if {$corner in $steps} { dict set res step [dict create settle_s 130e-9] }
        lappend runs [dict create corner $corner temp 27 vdd 1.8 seed "" predicted {gb 30 pm 65 settle 125 area 0.0154} results $res]
    }
    if {$area ne ""} { set runs [cli::WithLayout $runs $area] }
    return $runs
}
# verdict s runs -- cli::Verdict's count of failures and its lines on the
#   rows not judged.
proc verdict {s runs} {
    lassign [captured { cli::Verdict opamp7t [bench::check $s $runs] 3 0 OUT $s 0 {} }] n text
    list $n [lsearch -all -inline -regexp [split $text \n] {not judged|not listed}]
}

test bench-pending-one {a row pending at one condition (settle at ss, its step bench not run) among judged figures: the bench's verdict counts one failure and names it; with the step bench run at every condition, none} -body {
    list [verdict $::nb [opruns {tt ff}]] [verdict $::nb [opruns {tt ss ff}]]
} -result {{1 {{bench opamp7t: rows not judged by bench and not listed in KNOWN_GAPS.md ('Rows not judged'): settle (pending at 1 of 3 conditions)}}} {0 {}}}

test bench-pending-listed {settle listed as not judged by bench (tests/cases/judged/listed.md): pending, it is printed as listed and passes the verdict; judged at every condition, its line is stale and fails it} -body {
    set s [withgaps $::nb listed.md]
    list [verdict $s [opruns {tt ff}]] [verdict $s [opruns {tt ss ff}]]
} -result {{0 {{bench opamp7t: settle pending at 1 of 3 conditions: not judged (listed in KNOWN_GAPS.md, issue 44)}}} {1 {{bench opamp7t: KNOWN_GAPS.md line 12 lists settle as not judged by bench, but bench judges it now: take the line out}}}}

test bench-pending-nospec {without a spec (nothing listed) a pending row still fails the verdict} -body {
    lindex [captured { cli::Verdict opamp7t [bench::check $::nb [opruns {tt ff}]] 3 0 OUT }] 0
} -result 1

test bench-check-pending {bench::check: a row whose bench was not run is pending, never pass or a number} -body {
    lmap c [bench::check $::nb [opruns {tt ff}]] { expr {[dict get $c row] eq "settle" ? [list [dict get $c corner] [dict get $c pass] [dict get $c measured]] : [continue]} }
} -result {{tt pass 130.0} {ss pending {}} {ff pass 130.0}}

# ---------------------------------------------------------------- the layout's rows
# The op amp's area row: its bench is the layout, which no bench run
# measures; adpole bench draws the layout from the sizes (cli::BenchLayout)
# and judges it at each run (cli::WithLayout), as the sign-off does.
proc areapass {s area} {
    lmap c [bench::check $s [opruns {tt ss ff} $area]] { expr {[dict get $c row] eq "area" ? [dict get $c pass] : [continue]} }
}

test area-judged-edges {the area judged at every run from the layout's figure: just inside the limit passes, just past it fails; without the layout it is pending, and fails the bench's verdict} -body {
    list [areapass $::nb 0.0199] [areapass $::nb 0.0201] [areapass $::nb ""] [verdict $::nb [opruns {tt ss ff} ""]]
} -result {{pass pass pass} {FAIL FAIL FAIL} {pending pending pending} {1 {{bench opamp7t: rows not judged by bench and not listed in KNOWN_GAPS.md ('Rows not judged'): area (pending at 3 of 3 conditions)}}}}

test area-drawn {cli::BenchLayout draws the committed op amp in Magic into a work folder and gives its area (the sign-off's 149.0 x 129.8 um, 0.01933 mm2); the monitor, with no layout row, draws nothing} -body {
    set d [testdir judged-layout]
    lassign [captured { cli::BenchLayout opamp7t $::op [device::read_sizes [sizespath opamp7t] opamp7t] [file join $d layout] }] area text
    list [format %.5f $area] [file exists [file join $d layout opamp7t.mag]] [string match "bench opamp7t: layout drawn from the sizes for area: 149.0 x 129.8 um = 0.01933 mm2 *" $text] \
        [cli::BenchLayout bod $::bod [device::read_sizes [sizespath bod] bod] [file join $d bod]]
} -result {0.01933 1 1 {}}

# ---------------------------------------------------------------- signoff
# postfails s area -- cli::PostFails on the narrowed op amp's post-layout
#   checks (every bench run; the layout's figure area, "" for none):
#   {count lines}.
proc postfails {s area} {
    lassign [captured { cli::PostFails opamp7t $s [bench::check $s [opruns {tt ss ff} $area]] }] n text
    list $n [split [string trimright $text \n] \n]
}

test signoff-pending {the sign-off's verdict: the area pending (no layout figure) fails it unless listed for signoff; measured and passing, nothing fails; measured past its limit, its FAIL} -body {
    join [list [postfails $::nb ""] [postfails $::nb 0.01933] [postfails $::nb 0.0201]] \n
} -result [join {
    {1 {{opamp7t: post-layout: rows not judged by signoff and not listed in KNOWN_GAPS.md ('Rows not judged'): area (pending at 3 of 3 conditions)}}}
    {0 {}}
    {3 {{opamp7t: post-layout area at tt 27 C 1.8 V: 0.0201 against 0.02 FAIL} {opamp7t: post-layout area at ss 27 C 1.8 V: 0.0201 against 0.02 FAIL} {opamp7t: post-layout area at ff 27 C 1.8 V: 0.0201 against 0.02 FAIL}}}
} \n]

test signoff-listed {area listed as not judged by signoff (tests/cases/judged/listed.md): pending, printed as listed, no failure; measured, the line is stale and fails} -body {
    set s [withgaps $::nb listed.md]
    join [list [postfails $s ""] [postfails $s 0.01933]] \n
} -result [join {
    {0 {{signoff opamp7t: area pending at 3 of 3 conditions: not judged (listed in KNOWN_GAPS.md, issue 44)}}}
    {1 {{opamp7t: post-layout: KNOWN_GAPS.md line 13 lists area as not judged by signoff, but signoff judges it now: take the line out}}}
} \n]

# ---------------------------------------------------------------- process Monte Carlo
# report::process's table leaves out the mismatch bench's rows (their own
# Monte Carlo) and the layout's area (no process sample changes it); any
# other row missing from the samples is 'not measured', which cli::bench
# counts as a failure of the process verdict.

# pstats rows -- synthetic bench::stats of the op amp's rows given.
proc pstats {rows} {
    set st {}
    foreach r $rows { dict set st $r [dict create n 3 mean 1.0 sigma 0.1 min 0.9 max 1.1 fails 0 failed 0] }
    return $st
}

test process-left-out {report::ProcessLeftOut: with every row sampled but offset and area, those two are left out with their reasons and none is 'not measured'; with gb missing too, gb alone reads 'not measured'} -body {
    set all [lmap r [dict get $op rows] { expr {$r in {offset area} ? [continue] : $r} }]
    set a [report::ProcessLeftOut $op [pstats $all]]
    set b [report::ProcessLeftOut $op [pstats [lmap r $all { expr {$r eq "gb" ? [continue] : $r} }]]]
    list [dict keys $a] [lmap {r w} $b { expr {$w eq "not measured" ? $r : [continue]} }] [string match *mismatch* [dict get $a offset]]
} -result {{offset area} gb 1}

test process-table-failed {report::process: a row whose every sample failed its measurement shows '-' for its figures and its failures counted; the rows left out are named under the table} -body {
    set st [pstats {gb}]
    dict set st pm [dict create n 2 mean "" sigma "" min "" max "" fails 2 failed 2]
    set md [report::process $op $st 2 1]
    list [regexp -line {^\| pm \|.*\| - \| - \| - \| - \| 2 of 2 \(2 failed measurements\) \|$} $md] \
        [regexp {Not in this table: a0 \(not measured\);} $md] [regexp {offset \(its bench mc is the mismatch} $md]
} -result {1 1 1}

cleanupTests
