# gaps.test -- KNOWN_GAPS.md held in CI. Each block's spec names, in
# gapconds, conditions inside its known gaps, one at least where each gap
# alone reaches (no other gap of the same row covers it: overlapping
# patterns cannot keep a met gap alive). CI simulates every bench of the
# block there and fails when a gap no longer misses there (the list must be
# cut), when a miss there is not listed, or when a prediction lies past its
# tolerance (the spec's agree lines).
source [file join [file dirname [info script]] helpers.tcl]

# alone gap gaps cond -- 1 when the gap covers the condition {corner temp
#   vdd} and no other gap of its row does.
proc alone {g gaps cond} {
    lassign $cond corner temp vdd
    set run [dict create corner $corner temp $temp vdd $vdd]
    if {![spec::gap_matches $g $run]} { return 0 }
    foreach o $gaps {
        if {$o ne $g && [dict get $o row] eq [dict get $g row] && [spec::gap_matches $o $run]} { return 0 }
    }
    return 1
}

# uncovered s gaps -- the known gaps that no condition of the spec's
#   gapconds alone covers: {row at cond ...}.
proc uncovered {s gaps} {
    set out {}
    foreach g $gaps {
        set ok 0
        foreach c [dict get $s gapconds] { if {[alone $g $gaps $c]} { set ok 1 } }
        if {!$ok} { lappend out "[dict get $g row] at [dict get $g cond]" }
    }
    return $out
}

# A block without known gaps has nothing to cover: its cover test would
# pass on an empty list, so only blocks with gaps get one (a gap added to
# a block without gapconds then fails it).
foreach block [block::names] {
    set s [spec::read [specpath $block]]
    set gaps [spec::gaps $s]

    if {[llength $gaps]} {
        test gapconds-$block-cover "$block: every known gap has a CI condition that it alone covers" -body {
            uncovered $s $gaps
        } -result {}
    }

    if {![llength [dict get $s gapconds]]} { continue }
    set sizes [device::read_sizes [sizespath $block]]
    set runs [bench::run $s $sizes [testdir gaps-$block] [dict create conditions [dict get $s gapconds]]]
    set checks [bench::check $s $runs]

    test gapconds-$block-listed "$block: every miss at the gap conditions is listed in KNOWN_GAPS.md" -body {
        set out {}
        foreach c $checks {
            if {[dict get $c pass] eq "FAIL" && ![report::Known $c]} {
                lappend out "[dict get $c row] at [dict get $c corner] [dict get $c temp] [dict get $c vdd]: [util::fmt [dict get $c measured] 4]"
            }
        }
        set out
    } -result {}

    test gapconds-$block-live "$block: every known gap still misses where it alone reaches, at the gap conditions" -body {
        set out {}
        foreach st [bench::gap_status $s $checks] {
            set g [dict get $st gap]
            if {![dict get $st reached]} { lappend out "[dict get $g row] at [dict get $g cond]: not reached"; continue }
            if {[dict get $st stale]} { lappend out "[dict get $g row] at [dict get $g cond]: no longer misses" }
        }
        set out
    } -result {}

    test gapconds-$block-agree "$block: predictions within the spec's tolerances at the gap conditions" -body {
        set out {}
        foreach a [bench::agreement $s $runs] {
            if {[dict get $a pass] eq "FAIL"} {
                lappend out "[dict get $a row] at [dict get $a corner] [dict get $a temp] [dict get $a vdd]: [util::fmt [dict get $a error] 3] [dict get $a unit]"
            }
        }
        set out
    } -result {}
}

# The cover rule on copies of the op amp's spec, against a gaps file of the
# test's own (tests/cases/gaps/two-temps.md: gaps at 125 C and at -40 C
# and 1.62 V, as the committed list held them before issue 23): gapconds
# with a condition inside each cover them all; cut to one condition, the
# gaps only the other reached are named.
test gapconds-cover-planted {gapconds cut to one condition in a copy of the spec: the gaps it does not reach alone are named} -body {
    set fix [file join $::top tests cases gaps two-temps.md]
    set both [spec::read [variant [specpath opamp7t] gapboth [list "gapconds  {{fs 125 1.62} {sf -40 1.62}}" "gapconds  {{fs 125 1.62} {sf -40 1.62}}"]]]
    set cut [spec::read [variant [specpath opamp7t] gapcut [list "gapconds  {{fs 125 1.62} {sf -40 1.62}}" "gapconds  {{fs 125 1.62}}"]]]
    dict set both gaps $fix; dict set cut gaps $fix
    set gaps [spec::gaps $both]
    # The gaps at -40 C, which only {sf -40 1.62} reached.
    set want [lmap g $gaps { expr {[lindex [dict get $g cond] 1] eq "-40" ? "[dict get $g row] at [dict get $g cond]" : [continue]} }]
    list [uncovered $both $gaps] [llength $want] [expr {[uncovered $cut $gaps] eq $want}]
} -result {{} 2 1}

# ---------------------------------------------------------------- the rule
# check row corner temp vdd pass -- a check as bench::check makes them.
proc check {row corner temp vdd pass {m 19.0}} {
    dict create row $row corner $corner temp $temp vdd $vdd pass $pass measured $m predicted $m known ""
}
# The overlapping gaps from a file of the test's own (the committed list
# no longer has two of one row).
set s [spec::read [specpath opamp7t]]
dict set s gaps [file join $::top tests cases gaps overlap.md]

test overlap-met {gb met at 125 C and 1.8 V, missed at 125 C and 1.62 V (the 1.62 V gap covers it too): the 125 C gap is stale} -body {
    lmap st [bench::gap_status $s [list [check gb tt 125 1.8 pass 21.0] [check gb tt 125 1.62 FAIL]]] {
        if {[dict get [dict get $st gap] row] ne "gb"} { continue }
        list [dict get [dict get $st gap] cond] [dict get $st reached] [dict get $st stale]
    }
} -result {{{* 125 *} 1 1} {{* * 1.62} 0 0}}

test overlap-alive {gb missed at 125 C and 1.8 V: the 125 C gap is alive} -body {
    lmap st [bench::gap_status $s [list [check gb tt 125 1.8 FAIL] [check gb tt 125 1.62 FAIL]]] {
        if {[dict get [dict get $st gap] row] ne "gb"} { continue }
        list [dict get [dict get $st gap] cond] [dict get $st reached] [dict get $st stale]
    }
} -result {{{* 125 *} 1 0} {{* * 1.62} 0 0}}

test overlap-verdict {the verdict counts the stale gap, once} -body {
    cli::Gaps opamp7t $s [list [check gb tt 125 1.8 pass 21.0] [check gb tt 125 1.62 FAIL] [check gb tt 27 1.62 FAIL]] 0
} -result 1

# ---------------------------------------------------------------- suite specs
# The 'Suite specs not met' section (spec::suite_gaps): an entry read, and
# a copy without the section, with a form that is neither short nor full,
# or without its issue, refused naming the file.
proc suitegaps {name old new} {
    set f [open [file join $::top KNOWN_GAPS.md]]; set t [read $f]; close $f
    if {[string first $old $t] < 0} { error "'$old' not in KNOWN_GAPS.md" }
    set p [file join [testdir gaps-suite-$name] KNOWN_GAPS.md]
    set f [open $p w]; puts -nonewline $f [string map [list $old $new] $t]; close $f
    return [spec::suite_gaps $p]
}
set shead "| spec | form | outcome | figures | issue |\n|---|---|---|---|---|\n"
test gaps-suite-entry {an entry of 'Suite specs not met' is read with its spec, form, outcome, figures and issue} -body {
    set g [lindex [suitegaps entry $shead "$shead| x1 | full | not found | gb 9 MHz at ss 125 1.62 | 23 |\n"] 0]
    list [dict get $g spec] [dict get $g form] [dict get $g outcome] [dict get $g issue]
} -result {x1 full {not found} 23}
test gaps-suite-bad {a copy without the section, an entry of another form and one without its issue are refused naming the file} -body {
    list [catch {suitegaps nosection "## Suite specs not met" "## Suite specs"} m1] $m1 \
        [catch {suitegaps form $shead "$shead| x1 | long | not found | gb | 23 |\n"} m2] $m2 \
        [catch {suitegaps noissue $shead "$shead| x1 | full | not found | gb | |\n"} m3] $m3
} -match glob -result {1 {*KNOWN_GAPS.md: no '## Suite specs not met' section} 1 {*KNOWN_GAPS.md:*: form 'long' is not short or full} 1 {*KNOWN_GAPS.md:*: an entry needs its spec, outcome, figures and issue number}}

# ---------------------------------------------------------------- failing tests
# The 'Tests that fail' section (spec::failing_tests) and tests/all.tcl's
# count: a copy of the runner with a test file of two cases (one fails,
# one passes) and a KNOWN_GAPS.md whose section lists one or the other.
proc failrun {name entries} {
    set d [testdir gaps-failing-$name]
    file mkdir [file join $d tests]
    file copy [file join $::top tcl] $d
    file copy [file join $::top tech] $d
    file copy [file join $::top tests all.tcl] [file join $d tests]
    set f [open [file join $d tests two.test] w]
    puts $f "package require tcltest 2.5\nnamespace import ::tcltest::*\ntest bad {fails} -body {expr 1} -result 2\ntest good {passes} -body {expr 1} -result 1\ncleanupTests"
    close $f
    set f [open [file join $d KNOWN_GAPS.md] w]
    puts $f "# Known gaps\n\n## Tests that fail\n\n| file | test | what fails | issue |\n|---|---|---|---|"
    foreach e $entries { puts $f $e }
    close $f
    catch {exec tclsh [file join $d tests all.tcl] 2>@1} out
    return [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $out] end]
}
test gaps-failing-tests {a listed failing test is counted apart (the run passes); a listed test that passes, a failure not listed and a malformed list each fail the run} -body {
    list [failrun listed {{| two.test | bad | it fails | 23 |}}] \
        [failrun unlisted {}] \
        [failrun passes {{| two.test | bad | it fails | 23 |} {| two.test | good | it fails | 23 |}}] \
        [failrun malformed {{| two.test | bad | it fails | none |}}]
} -result {{1 passed, 0 failed} {1 passed, 1 failed} {1 passed, 1 failed} {1 passed, 2 failed}}

test gaps-failing-entries {the section is read: each entry with its file, test, what fails and issue (a gaps file of the test's own, tests/cases/gaps/failing.md); the committed list's entries each name a test of its file} -body {
    set fix [lmap e [spec::failing_tests [file join $::top tests cases gaps failing.md]] { list [dict get $e file] [dict get $e test] [dict get $e issue] }]
    set bad {}
    foreach e [spec::failing_tests [file join $::top KNOWN_GAPS.md]] {
        set f [open [file join $::top tests [dict get $e file]]]; set text [read $f]; close $f
        if {![regexp -line "^test [dict get $e test] " $text]} { lappend bad "[dict get $e file] [dict get $e test]" }
    }
    list $fix $bad
} -result {{{opamp7t.test size-cc-above-min 23} {opamp7t.test size-pm-fault 23}} {}}

cleanupTests
