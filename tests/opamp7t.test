# opamp7t.test -- the sizing engine: equations, directions, error paths.
source [file join [file dirname [info script]] helpers.tcl]

# The sizing judges every row at every condition: every table.
lut::characterize
block::load opamp7t
set specpath [specpath opamp7t]

# ---------------------------------------------------------------- equations
set f [open [file join $::top tests cases opamp-equations cases.txt]]
set n 0
foreach line [split [read $f] \n] {
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    lassign [split $line |] name args want how
    set name [string trim $name]
    incr n
    test eq-$n-$name "$name: [string trim $how]" -body {
        opamp7t::$name {*}[string trim $args]
    } -match rel -result [list [string trim $want] 1e-6]
}
close $f

test eq-zero-cancel {Rz = 1/gm5 sends the zero to infinity} -body {
    opamp7t::zero 1e-3 2e-12 1000
} -result Inf

test eq-rz-bad {an unknown Rz mode is an error} -body {
    opamp7t::rz_for sideways 1e-3 2e-12 2e-12
} -returnCodes error -match glob -result {unknown Rz mode 'sideways'*}

# ---------------------------------------------------------------- spec


# sized path -- {sizes prediction} for a spec file: the design, or where a
#   row is out of reach the design that meets every other row (sizing reads
#   no known gap: a row the committed spec cannot meet at 1.62 V is out of
#   reach there).
#   Sized through sizeall: search.test's no-exemption sizes the same spec
#   at its own path, and takes this run's result (size once, judge many).
proc sized {path} {
    set s [spec::read $path]
    lassign [lindex [sizeall [list $s]] 0] code z ec design
    if {$code} {
        if {$design eq ""} { return -code error -errorcode $ec $z }
        set z $design
    }
    return [list $z [block::call opamp7t predict $s $z tt 27]]
}

test spec-rows {the committed spec holds every row of the brief's table} -body {
    set s [spec::read $specpath]
    set out {}
    foreach r {a0 gb pm noise_1mhz noise_int offset cmrr psrr_vdd psrr_vss slew idd area} {
        lappend out [dict get [spec::row $s $r] brief]
    }
    set out
} -result {70 20 60 15 25 2 60 60 60 10 200 0.02}

test spec-limits-unchanged {milestone 1 kept every brief figure as the limit} -body {
    set s [spec::read $specpath]
    set moved {}
    foreach r [dict get $s rows] {
        set row [spec::row $s $r]
        if {[dict get $row brief] ne "-" && [dict get $row brief] != [dict get $row limit]} {
            lappend moved $r
        }
    }
    set moved
} -result {}

# Every sizing this file needs, at first and at once (sizeall: the tests
# below read its cache), the longest first: the committed spec and the
# roomy spec's short form (below); meanwhile the two out-of-reach command
# lines of the errors' tests, in the background (adpole_start), each over
# the committed spec's short form (tt, ss, ff at 27 C, 1.8 V: the refusal
# and its bound are the search's and the hand analysis's at any range).
set lp50u [file join $::top tests cases ours lp50u.spec]
set roomy {{row idd         50     50 } {row idd         50     100 } {row settle      1500      1500 } {row settle      1500      3000 }}
set chgb [adpole_start err-gb2000 size [shortpath [variant $::specpath gb2000 {{row gb          20     20 } {row gb          20     2000 }}] gb2000-short]]
set chnoise [adpole_start err-noise3 size [shortpath [variant $::specpath noise3 {{row noise_1mhz  15     15 } {row noise_1mhz  15     3 }}] noise3-short]]
sizeall [list [spec::read $specpath] [shortform [spec::read [variant $lp50u roomy $roomy]]]]
lassign [sized $specpath] base basepred

test size-meets-spec {the committed spec's predictions pass every row at tt} -body {
    set s [spec::read $specpath]
    set bad {}
    foreach r [dict get $s rows] {
        if {![spec::pass [spec::row $s $r] [dict get $basepred $r]]} { lappend bad $r }
    }
    set bad
} -result {}

test size-committed-rows {the committed design, by the full model at every condition of the full form (adpole predict), meets every row (issue 23) outside the gaps KNOWN_GAPS.md lists for it, every row of the brief's included} -body {
    set s [spec::read $specpath]
    set z [device::read_sizes [sizespath opamp7t]]
    set gaps [spec::gaps $s]
    set bad {}
    set cmds [lmap c [bench::conditions $s full] { list opamp7t::predict $s $z {*}$c full }]
    foreach c [bench::conditions $s full] r [par::map {block::load opamp7t} $cmds] {
        lassign $r code p
        if {$code} { lappend bad "no prediction at $c: $p"; continue }
        foreach row [dict get $s rows] {
            # The area is measured on the layout (the sign-off).
            if {$row eq "area"} { continue }
            lassign $c corner temp vdd
            set run [dict create corner $corner temp $temp vdd $vdd]
            if {[llength [lmap g $gaps { expr {[dict get $g row] eq $row && [spec::gap_matches $g $run] ? 1 : [continue]} }]]} { continue }
            if {![spec::pass [spec::row $s $row] [dict get $p $row]]} { lappend bad "$row [util::fmt [dict get $p $row] 4] at $c" }
        }
    }
    set bad
} -result {}

test size-cc-above-min {Cc comes from the phase margin: above the 60 deg minimum, by less than 50 %} -body {
    set cc [dict get $base devices Cc c]
    set m [dict get $base choices cc_min_pm]
    expr {$cc > $m && $cc < 1.5 * $m}
} -result 1

test size-pm-fault {halving Cc drops the predicted phase margin below the limit} -body {
    set z $base
    dict set z devices Cc c [expr {[dict get $base devices Cc c] / 2}]
    set p [block::call opamp7t predict [spec::read $specpath] $z tt 27]
    expr {[dict get $p pm] < 60}
} -result 1

test size-settle-resistors {a second stage that cannot source the step bench's resistors' current at the step's top never settles, by the fast model as by the full one; half again as much settles (ef-opamp's spec: 50 kohm, 12 uA)} -body {
    set s [spec::read [file join $::top tests cases specs ef-opamp.spec]]
    set out {}
    foreach m {2 3} {
        set z [opamp7t::Realize $s [dict create g1 16 l1 2.8 g3 8 l3 2.8 l5 0.5 l6 0.5 g6 10 rz cancel k 2 m $m pmt 62]]
        foreach mode {fast full} { lappend out [expr {[dict get [opamp7t::predict $s $z tt 27 1.8 $mode] settle] < Inf}] }
    }
    set out
} -result {0 0 1 1}

test size-noise-fault {a quarter-width input pair fails the predicted noise limit where the row binds (its worst condition over the range), and passes it there at full width} -body {
    set z $base
    foreach m {M1 M2} { dict set z devices $m w [expr {[dict get $base devices $m w] / 4}] }
    set w [dict get $base worst noise_1mhz]
    set c [list [dict get $w corner] [dict get $w temp] [dict get $w vdd]]
    set s [spec::read $specpath]
    list [expr {[dict get [block::call opamp7t predict $s $z {*}$c] noise_1mhz] > 15}] \
        [expr {[dict get [block::call opamp7t predict $s $base {*}$c] noise_1mhz] <= 15}]
} -result {1 1}

# The gaps file these tests read: two gb gaps of a test's own (at 125 C and
# at 1.62 V), as the committed list held them before issue 42 met both.
set gapsfix [file join $::top tests cases gaps overlap.md]

# gbchecks s -- the gb row's checks for a GB of 19 MHz at four conditions
#   (the first three miss the 20 MHz limit, the last passes at 21 MHz).
proc gbchecks {s} {
    set pred {}
    foreach r [dict get $s rows] { dict set pred $r "" }
    set out {}
    foreach {temp vdd gb} {27 1.8 19.0 125 1.8 19.0 27 1.62 19.0 -40 1.98 21.0} {
        set run [dict create corner ss temp $temp vdd $vdd predicted $pred \
            results [dict create loopgain [dict create a0_db 75 gb_hz [expr {$gb * 1e6}] pm_deg 62 idd_a 1.5e-4]]]
        foreach c [bench::check $s [list $run]] {
            if {[dict get $c row] eq "gb"} { lappend out [list [dict get $c pass] [dict get $c known]] }
        }
    }
    return $out
}

test gaps-mark {every miss is FAIL; one that KNOWN_GAPS.md lists carries its issue, one it does not list none} -body {
    set s [spec::read $::specpath]
    dict set s gaps $::gapsfix
    gbchecks $s
} -result {{FAIL {}} {FAIL 23} {FAIL 23} {pass {}}}

test gaps-removed {with its line taken out of a copy of KNOWN_GAPS.md, a miss at 125 C is no longer known} -body {
    set d [testdir gaps-cut]
    set f [open $::gapsfix]; set text [read $f]; close $f
    regsub -line {^\| opamp7t \| gb \| \* 125 \* \|.*$} $text {} text
    set f [open [file join $d KNOWN_GAPS.md] w]; puts -nonewline $f $text; close $f
    set s [spec::read $::specpath]
    dict set s gaps [file join $d KNOWN_GAPS.md]
    gbchecks $s
} -result {{FAIL {}} {FAIL {}} {FAIL 23} {pass {}}}

test gaps-bad-row {a known gap naming a row the block does not have is refused with file and line} -body {
    set d [testdir gaps-badrow]
    set f [open $::gapsfix]; set text [read $f]; close $f
    set f [open [file join $d KNOWN_GAPS.md] w]
    puts -nonewline $f [string map {"| opamp7t | gb | * 125 *" "| opamp7t | gbx | * 125 *"} $text]; close $f
    set s [spec::read $::specpath]
    dict set s gaps [file join $d KNOWN_GAPS.md]
    list [catch {spec::gaps $s} m] $m
} -match glob -result {1 {*KNOWN_GAPS.md:*: block opamp7t has no row 'gbx'}}

test gaps-no-reason {a known gap without its reason or issue is refused} -body {
    set d [testdir gaps-noreason]
    set f [open [file join $d KNOWN_GAPS.md] w]
    puts $f "## Figures not met\n\n| block | row | condition | measured | limit | why | issue |\n|---|---|---|---|---|---|---|\n| opamp7t | gb | * 125 * | - | >= 20 MHz |  |  |"
    close $f
    set s [spec::read $::specpath]
    dict set s gaps [file join $d KNOWN_GAPS.md]
    list [catch {spec::gaps $s} m] $m
} -match glob -result {1 {*KNOWN_GAPS.md:5: a gap needs its reason and its issue number}}

test gaps-no-section {a gaps file without its '## Figures not met' section is refused} -body {
    set d [testdir gaps-nosection]
    set f [open [file join $d KNOWN_GAPS.md] w]
    puts $f "| block | row | condition | measured | limit | why | issue |\n|---|---|---|---|---|---|---|"
    close $f
    set s [spec::read $::specpath]
    dict set s gaps [file join $d KNOWN_GAPS.md]
    list [catch {spec::gaps $s} m] $m
} -match glob -result {1 {*KNOWN_GAPS.md: no '## Figures not met' section}}

test gaps-stale {a listed gap that no longer misses where it reaches fails the verdict} -body {
    set s [spec::read $::specpath]
    dict set s gaps $::gapsfix
    set c [dict create row gb corner ss temp 125 vdd 1.8 pass pass measured 21.0 known ""]
    cli::Gaps opamp7t $s [list $c] 0
} -result 1

test gaps-write {the measured and limit columns are written from the run and the spec, over what was typed} -body {
    set d [testdir gaps-write]
    set f [open $::gapsfix]; set text [read $f]; close $f
    regsub -line {^(\| opamp7t \| gb \| \* 125 \* \|)[^|]*\|[^|]*\|} $text {\1 typed 99 | >= 5 MHz |} text
    set f [open [file join $d KNOWN_GAPS.md] w]; puts -nonewline $f $text; close $f
    set s [spec::read $::specpath]
    dict set s gaps [file join $d KNOWN_GAPS.md]
    set c [dict create row gb corner ss temp 125 vdd 1.8 pass FAIL measured 19.2 predicted 19.5 known 23]
    cli::Gaps opamp7t $s [list $c] 1
    set f [open [file join $d KNOWN_GAPS.md]]; set text [read $f]; close $f
    regexp -line {^\| opamp7t \| gb \| \* 125 \* \|([^|]*)\|([^|]*)\|} $text - m l
    list [string trim $m] [string trim $l]
} -result {{19.2 (1 conditions; predicted 19.5)} {>= 20 MHz (brief 20)}}

# ---------------------------------------------------------------- directions
# Each direction from a spec the search meets everywhere (lp50u of
# tests/cases/ours with room in its current, 100 uA, and in its settling,
# 3 us) and that spec with one change; each design must meet every row
# everywhere (a design out of reach says nothing of a direction). The
# settling's room: with 1 Mohm step resistors a larger pair's gate
# capacitance slows the inverting input's pole, and the offset direction's
# design (four fifths of the offset) settles in 1.67 to 1.91 us in ngspice
# (fs and tt, -40 and 27 C, 1.71 V), past lp50u's 1.5 us (the step model
# before issue 22 read it under). Each sized over lp50u's short form (tt,
# ss, ff at 27 C, 1.8 V: a direction is the search's).
proc gm1 {pred} { dict get $pred detail gm1 }
proc met {path} {
    set s [shortform [spec::read $path]]
    lassign [lindex [sizeall [list $s]] 0] code z ec
    if {$code} { return -code error -errorcode $ec $z }
    return [list $z [block::call opamp7t predict $s $z tt 27]]
}
lassign [met [variant $lp50u roomy $roomy]] rbase rpred
# The four changes from the roomy spec, sized at once (sizeall): GB half
# again the roomy design's worst, three quarters of its worst noise, twice
# the load, four fifths of its worst offset.
set dirs {}
foreach {name row k} {gb gb 1.5 noise noise_1mhz 0.75 offset offset 0.8} {
    set v [format %.3g [expr {$k * [dict get $rbase worst $row value]}]]
    set r [spec::row [spec::read $lp50u] $row]
    set old [format "row %-11s %-6s %-6s " $row [dict get $r brief] [dict get $r limit]]
    set new [format "row %-11s %-6s %-6s " $row [dict get $r brief] $v]
    dict set dirs $name [variant $lp50u $name [concat $roomy [list $old $new]]]
}
dict set dirs cl [variant $lp50u cl [concat $roomy {{param cl      2e-12} {param cl      4e-12}}]]
set dirspecs [lmap p [dict values $dirs] { shortform [spec::read $p] }]
set dirmet {}
foreach name [dict keys $dirs] s $dirspecs r [sizeall $dirspecs] {
    lassign $r code z
    dict set dirmet $name [expr {$code ? [list $z {}] : [list $z [block::call opamp7t predict $s $z tt 27]]}]
}

test dir-gb {a higher GB target raises gm1 or lowers Cc} -body {
    lassign [dict get $dirmet gb] z p
    expr {[gm1 $p] > [gm1 $rpred] || [dict get $z devices Cc c] < 0.9 * [dict get $rbase devices Cc c]}
} -result 1

test dir-noise {a lower noise target raises gm1} -body {
    lassign [dict get $dirmet noise] z p
    expr {[gm1 $p] > 1.1 * [gm1 $rpred]}
} -result 1

test dir-cl {a larger CL raises gm5} -body {
    lassign [dict get $dirmet cl] z p
    expr {[dict get $p detail gm5] > 1.1 * [dict get $rpred detail gm5]}
} -result 1

test dir-offset {a tighter offset raises the pair area} -body {
    lassign [dict get $dirmet offset] z p
    set a [expr {[dict get $z devices M1 w] * [dict get $z devices M1 l]}]
    set b [expr {[dict get $rbase devices M1 w] * [dict get $rbase devices M1 l]}]
    expr {$a > 1.2 * $b}
} -result 1

test verify-misses {--verify corrects a row's worst simulated miss, not a known gap's nor a pass} -body {
    set s [spec::read $::specpath]
    set c {row settle corner fs temp 125 vdd 1.71 pass FAIL measured 312.5 predicted 65.2 known ""}
    set checks [list $c [dict merge $c {measured 250.0}] [dict merge $c {row gb measured 19.2 predicted 19.5 known 13}] \
        [dict merge $c {row slew pass pass measured 16.6 predicted 18.6}]]
    cli::VerifyMisses $s $checks
} -result {settle {margin -112.5 mp {312.5 65.2}}}

# A refusal's design is simulated too (until issue 23 --verify left it out
# without a word): cli::Verify in an interpreter of its own, the runner,
# the checks and the sizing replaced by stubs that record their calls.
proc verifystub {checks resize} {
    set i [interp create]
    $i eval [list set auto_path $::auto_path]
    $i eval {package require adpole; block::load opamp7t}
    $i eval [list set ::checks $checks]
    $i eval [list set ::resize $resize]
    $i eval {
        set ::calls {}
        proc bench::used {s} { return {loopgain noise slew step} }
        proc bench::run {s z dir opts} { lappend ::calls run; return {} }
        proc bench::check {s runs} { set c [lindex $::checks 0]; set ::checks [lrange $::checks 1 end]; return $c }
        proc block::call {block what s opts} {
            lappend ::calls size
            if {$::resize eq "refuse"} {
                return -code error -errorcode {ADPOLE NOTFOUND} -design {choices {} worst {}} -misses {icmr_lo {{fs 125 1.98}}} "not found: again"
            }
            return {choices {} worst {}}
        }
    }
    return $i
}
test verify-refused-design {--verify simulates a refused spec's design (the one that meets every other row it can) and keeps the refusal; a row that misses in simulation is sized again, whose refusal is kept in turn} -body {
    set s [spec::read $::specpath]
    set pass {row settle corner tt temp 27 vdd 1.8 pass pass measured 150.0 predicted 148.0 known ""}
    set miss [dict merge $pass {pass FAIL measured 212.0 predicted 178.0}]
    set ref [dict create reach "not found: first" code NOTFOUND misses {icmr_lo {{fs 125 1.98}}}]
    set out {}
    # Simulated and passing: the refusal as it was, one run.
    set i [verifystub [list [list $pass]] ok]
    set v [$i eval [list cli::Verify opamp7t $s {choices {} worst {}} 3 $ref]]
    lappend out [dict get $v reach] [$i eval {set ::calls}]
    interp delete $i
    # Missing in simulation: sized again (refused again), simulated again.
    set i [verifystub [list [list $miss] [list $pass]] refuse]
    set v [$i eval [list cli::Verify opamp7t $s {choices {} worst {}} 3 $ref]]
    lappend out [dict get $v reach] [$i eval {set ::calls}]
    interp delete $i
    set out
} -result {{not found: first} run {not found: again} {run size run}}

test report-pred-nominal {the datasheet's predicted column is tt 27 C at the nominal supply, not the first supply run} -body {
    set checks {}
    foreach {v p} {1.62 59.0 1.8 79.5 1.98 86.0} {
        lappend checks [dict create row cmrr corner tt temp 27 vdd $v predicted $p]
    }
    list [report::PredAt $checks cmrr tt 1.8] [report::PredAt $checks cmrr tt] [report::PredAt $checks cmrr tt 2.5]
} -result {79.5 59.0 59.0}

# ---------------------------------------------------------------- errors
# The two out-of-reach sizings started at the file's head (chgb, chnoise):
# refusals with a proof exit 1.
test err-infeasible-gb {a GB no sizing within the current budget gives (2 GHz into 2 pF within 200 uA) is out of reach, named first with its proof: the loop's unity-gain frequency at the phase margin's limit} -body {
    adpole_finish $chgb
} -match glob -result {1 {*adpole: out of reach: gb at *; proof: gb <= * MHz at *, past the limit: GB <= the unity-gain frequency of gm1/(s Cc)*}}

test err-infeasible-noise {a noise floor under the pair's thermal floor with the whole budget in it is out of reach, named first with that floor as its proof} -body {
    adpole_finish $chnoise
} -match glob -result {1 {*adpole: out of reach: noise_1mhz at *; proof: noise_1mhz >= * nV/rtHz at *, past the limit: noise >= the pair's and the load's channel noise*}}

test err-missing-row {a missing row is named with the file} -body {
    adpole size [variant $::specpath norow {{row slew} {#row slew} {agree slew} {#agree slew}}]
} -match glob -result {1 {adpole: */opamp7t.spec: missing row 'slew'}}

test err-negative-load {a negative load is refused} -body {
    adpole size [variant $::specpath negcl {{param cl      2e-12} {param cl      -2e-12}}]
} -match glob -result {1 {adpole: */opamp7t.spec: load capacitance cl must be positive, got -2e-12}}

test err-malformed {a malformed spec names the file and line} -body {
    adpole size [file join $::top tests cases spec-malformed opamp7t.spec]
} -match glob -result {1 {adpole: */spec-malformed/opamp7t.spec:5: unbalanced braces or quotes}}

test err-moved-limit {a limit moved from the brief without a reason is refused} -body {
    set p [variant $::specpath noreason {{row pm          60     60     deg       min  loopgain  all                   {brief}} {row pm          60     55     deg       min  loopgain  all                   {}}}]
    adpole size $p
} -match glob -result {1 {adpole: */opamp7t.spec:*: row pm: a limit that differs from the brief needs a reason}}

test err-weight-designer {a designer's rows' weight of 0, above 1 or not a number is refused in one line naming the spec, before any search; 1 (no weight) and 0.25 (the committed spec's) pass the check} -body {
    set out {}
    foreach w {0 1.01 x} {
        set p [variant $::specpath wd[string map {. p} $w] [list "choice weight_designer 0.25" "choice weight_designer $w"]]
        lassign [adpole size $p] code msg
        set want [expr {$w eq "x" ? "*/opamp7t.spec:*: choice weight_designer: 'x' is not a finite number" : "*/opamp7t.spec: choice weight_designer is a number above 0 and at most 1, not '$w'"}]
        lappend out $code [expr {[llength [split $msg \n]] == 1}] [string match "adpole: $want" $msg]
    }
    foreach w {1 0.25} {
        set s [spec::read [variant $::specpath wdok[string map {. p} $w] [list "choice weight_designer 0.25" "choice weight_designer $w"]]]
        # Past the check, a refusal later (vcm above the top) or a design: no BADSPEC.
        dict set s params vcm [lreplace [dict get $s params vcm] 0 0 5]
        catch {opamp7t::size $s} m o
        lappend out [expr {[lindex [dict get $o -errorcode] 1] ne "BADSPEC"}]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1}

test from-sizes-ibias {--from keeps a design's currents in amperes: issue 45's design (ibias 5 uA, the tail 85 uA, the second stage 105 uA) read under the committed spec's ibias gives k and m in its units; under its own, its own k and m} -body {
    set s [spec::read $specpath]
    set old [device::read_sizes [file join $::top tests cases starved 99f4f4a.sizes.tcl] opamp7t]
    set x [opamp7t::FromSizes $s $old]
    dict set s choices ibias 5e-6
    set y [opamp7t::FromSizes $s $old]
    list [spec::choice [spec::read $specpath] ibias] [dict get $x k] [dict get $x m] [dict get $y k] [dict get $y m]
} -result {7.5e-6 11 14 17 21}

test err-no-file {a missing spec file is named} -body {
    adpole size /nonexistent/opamp7t.spec
} -result {1 {adpole: /nonexistent/opamp7t.spec: cannot read spec file}}

# ---------------------------------------------------------------- the input range's top: its reference
# The DC bench reads the input range's top where xin's supply current has
# fallen by idrop from its value at icmr_ref, low in the range where the
# tail conducts (opamp7t::DcLimits), not at vcm.

# synthdc name ?starve? ?ichi? -- a DC run's folder of synthetic windows:
#   the swing's and the bottom's input errors (eight points at their
#   reference, then eight 2 elim off), and ic_hi.dat, xin's supply current
#   from icmr_ref (0.2 V) to 0.599 V in 3 mV steps: a plateau of 190 uA to
#   0.28 V, then falling on a line to (1 - starve) of it at vcm (0.4 V), or
#   the rows ichi. Returns {dir results}: the results as the bench writes
#   them, the reference at icmr_ref.
proc synthdc {name {starve 0.4} {ichi ""}} {
    set d [testdir dcsynth-$name]
    set i0 190e-6
    foreach {f from step} {sw_lo 0.30 -0.003 sw_hi 1.50 0.003 ic_lo -0.10 -0.003} {
        set h [open [file join $d $f.dat] w]
        for {set k 0} {$k < 16} {incr k} {
            set x [expr {$from + $k * $step}]
            puts $h [list $x $x $x [expr {$k < 8 ? 0.0 : 4e-4}]]
        }
        close $h
    }
    if {$ichi eq ""} {
        set slope [expr {$starve * $i0 / 0.12}]
        for {set k 0} {$k < 134} {incr k} {
            set v [expr {0.2 + 0.003 * $k}]
            lappend ichi [list $v $v $v [expr {$v <= 0.28 ? $i0 : $i0 - $slope * ($v - 0.28)}]]
        }
    }
    set h [open [file join $d ic_hi.dat] w]
    foreach r $ichi { puts $h $r }
    close $h
    return [list $d [dict create ref_sw 0.0 ref_ic 0.0 icmr_ref 0.2 ref_ic_at_ref 0.0 ref_it $i0 \
        elim 2e-4 idrop 8.5e-6 end_sw_lo -0.4 end_sw_hi 1.98 end_ic_lo -0.4 end_ic_hi 1.2]]
}

test icmr-ref-starved {a supply current already 40 % under its plateau at vcm: from a reference at vcm (the bench before issue 45) the top reads 13 mV past vcm; from icmr_ref it reads the plateau's end, 0.28 V plus idrop over the fall's slope} -body {
    lassign [synthdc starved] d r
    set old [dict replace $r icmr_ref 0.4 ref_it [expr {0.6 * 190e-6}]]
    set new [dict get [opamp7t::DcLimits $d $r] icmr_hi_v]
    set was [dict get [opamp7t::DcLimits $d $old] icmr_hi_v]
    list [expr {abs($was - (0.4 + 8.5e-6 / (0.4 * 190e-6 / 0.12))) < 1e-9}] \
        [expr {abs($new - (0.28 + 8.5e-6 / (0.4 * 190e-6 / 0.12))) < 1e-9}] [expr {$new < $was}]
} -result {1 1 1}

# idrop's neighbours: the supply current at 190 uA to 0.65 V, then down by
# idrop times f, every 50 mV to the sweep's end (1.2 V).
proc dropby {f} {
    set rows {}
    for {set k 0} {$k <= 20} {incr k} {
        set v [expr {0.2 + 0.05 * $k}]
        lappend rows [list $v $v $v [expr {$k < 10 ? 190e-6 : 190e-6 - 8.5e-6 * $f}]]
    }
    return $rows
}

test icmr-ref-idrop-edges {a fall just past idrop crosses (at 0.65 V plus 50 mV over 1.001), one just inside it does not (the window reaches the sweep's end: no crossing)} -body {
    lassign [synthdc past 0 [dropby 1.001]] d r
    set past [dict get [opamp7t::DcLimits $d $r] icmr_hi_v]
    lassign [synthdc inside 0 [dropby 0.999]] d r
    list [expr {abs($past - (0.65 + 0.05 / 1.001)) < 1e-9}] [dict get [opamp7t::DcLimits $d $r] icmr_hi_v]
} -result {1 {no crossing}}

test icmr-ref-outside {a reference where the loop no longer holds xin's inputs (its input error just past loop_v) is refused naming results.txt; one just inside gives the figures} -body {
    lassign [synthdc outside] d r
    set lv [tech::get opcheck loop_v]
    set a [catch {opamp7t::DcLimits $d [dict replace $r ref_ic_at_ref [expr {$lv * 1.001}]]} m]
    set b [dict get [opamp7t::DcLimits $d [dict replace $r ref_ic_at_ref [expr {-$lv * 0.999}]]] icmr_hi_v]
    list $a [string match "*/dcsynth-outside/results.txt: icmr_ref 0.2 V lies outside the amplifier's working range: xin's input error there is 50.05 mV, past 50 mV*" $m] [string is double -strict $b]
} -result {1 1 1}

test icmr-ref-missing {a reference missing, not a number or not finite (the bench before issue 45 wrote no icmr_ref) fails with an error naming results.txt} -body {
    lassign [synthdc missing] d r
    set out {}
    foreach {k v} {ref_it "" icmr_ref "" ref_ic_at_ref "" ref_it nan ref_it Inf ref_it x} {
        set x [expr {$v eq "" ? [dict remove $r $k] : [dict replace $r $k $v]}]
        catch {opamp7t::DcLimits $d $x} m
        lappend out [regsub {^.*/dcsynth-missing/} $m {}]
    }
    set out
} -result {{results.txt: no 'ref_it' (the DC bench's reference)} {results.txt: no 'icmr_ref' (the DC bench's reference)} {results.txt: no 'ref_ic_at_ref' (the DC bench's reference)} {results.txt: 'ref_it' is not a finite number ('nan')} {results.txt: 'ref_it' is not a finite number ('Inf')} {results.txt: 'ref_it' is not a finite number ('x')}}

test icmr-ref-garbled-file {a results.txt whose reference is garbled, and a missing or empty window of the top, fail naming their file} -body {
    lassign [synthdc garbled] d r
    set f [open [file join $d results.txt] w]
    dict for {k v} [dict replace $r ref_it 1.9e-4x] { puts $f "$k $v" }
    close $f
    set a [catch {bench::read_results [file join $d results.txt]} m1]
    close [open [file join $d ic_hi.dat] w]
    set b [catch {opamp7t::DcLimits $d $r} m2]
    file delete [file join $d ic_hi.dat]
    set c [catch {opamp7t::DcLimits $d $r} m3]
    list $a [string map [list $d D] $m1] $b [string map [list $d D] $m2] $c [string map [list $d D] $m3]
} -result {1 {D/results.txt: 'ref_it' has no number ('1.9e-4x'): its measurement failed} 1 {D/ic_hi.dat: the DC window holds no point} 1 {ngspice wrote no D/ic_hi.dat}}

# The spec's icmr_ref: under vcm (0.4 V), above icmr_lo's limit (0.1 V).
proc icref {v} {
    spec::read [variant $::specpath icref-$v [list {param icmr_ref 0.2 } "param icmr_ref $v "]]
}

test icmr-ref-spec-edges {icmr_ref at vcm or at icmr_lo's limit is refused in one line naming the spec; a millivolt inside each is taken} -body {
    set out {}
    foreach v {0.4 0.399 0.1 0.101} {
        if {[catch {opamp7t::IcmrRef [icref $v]} m]} { lappend out [regsub {^.*/opamp7t.spec: } $m {}] } else { lappend out $m }
    }
    set out
} -result {{param icmr_ref 0.4 V lies at or above vcm 0.4 V: the input range's top takes its reference supply current low in the range, under the benches' common mode} 0.399 {param icmr_ref 0.1 V lies at or under the input range's bottom the spec allows (row icmr_lo, at most 0.1 V): the reference must lie inside the range} 0.101}

test icmr-ref-spec-missing {a spec without icmr_ref is refused at read} -body {
    list [catch {spec::read [variant $::specpath noicref {{param icmr_ref } {#param icmr_ref }}]} m] $m
} -match glob -result {1 {*/opamp7t.spec: block opamp7t needs param 'icmr_ref'}}

test icmr-ref-size-refused {adpole size refuses an icmr_ref above vcm before any search, in one line (no search's rounds, no device table)} -body {
    lassign [adpole size [variant $::specpath icref-cli {{param icmr_ref 0.2 } {param icmr_ref 0.45 }}]] code out
    list $code [llength [split $out \n]] $out [regexp {tried:|round|M1 } $out]
} -match glob -result {1 1 {adpole: */opamp7t.spec: param icmr_ref 0.45 V lies at or above vcm 0.4 V: *} 0}

# The full model: the top walked up from icmr_ref. Issue 45's design
# (tests/cases/starved) has its bottom above icmr_ref at sf -40 C 1.62 V.
set starved [device::read_sizes [file join $::top tests cases starved c674493.sizes.tcl] opamp7t]

test icmr-ref-model-under {issue 45's design at sf -40 C 1.62 V (its bottom above icmr_ref by the 0.2 mV criterion, the tail still whole there): the full model takes the reference at icmr_ref and its top lies under vcm, where from vcm it read 0.425 V; at tt 27 C 1.8 V above 0.45 V} -body {
    set s [spec::read $specpath]
    set sf [dict get [opamp7t::Dc $s $starved sf -40 1.62] icmr_hi]
    set ichi [dict get [opamp7t::Dc $s $starved tt 27 1.8] icmr_hi]
    list [expr {$sf < [spec::param $s vcm] && $sf > [spec::param $s icmr_ref]}] [expr {$ichi > 0.45}]
} -result {1 1}

test icmr-ref-model-top {issue 45's committed design (tests/cases/starved/99f4f4a.sizes.tcl) at sf -40 C 1.62 V, its tail carrying less at vcm than at icmr_ref: the full model's top, walked up from icmr_ref, lies between icmr_ref and vcm (from vcm it lay above vcm)} -body {
    set s [spec::read $specpath]
    set old [device::read_sizes [file join $::top tests cases starved 99f4f4a.sizes.tcl] opamp7t]
    set ichi [dict get [opamp7t::Dc $s $old sf -40 1.62] icmr_hi]
    list [expr {$ichi > [spec::param $s icmr_ref]}] [expr {$ichi < [spec::param $s vcm]}]
} -result {1 1}

cleanupTests
