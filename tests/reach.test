# reach.test -- bench/reach.tcl (issue 23's reach of icmr_lo, icmr_hi and
# swing_hi) without ngspice: its analyses run on the committed design and
# cover the rows it misses (reach::Missed), and the covered set follows the
# worst figures (a stub of reach::Binding: a row that passes leaves it, one
# that fails joins it); a sizes file without a point, a missing table and
# an unknown argument are one line and exit 1 with no report written; a
# bench result that is not a finite number is an error naming the file and
# the row, never a figure.
source [file join [file dirname [info script]] helpers.tcl]
set script [file join $::top bench reach.tcl]
source $script

# reach args -- bench/reach.tcl run as a command (env: extra variables);
#   {exitcode output}.
proc reach {env args} {
    set code 0
    if {[catch {exec env {*}$env [info nameofexecutable] $::script {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $code $out]
}

# sizes_without name drop -- a copy of the committed sizes in a test folder
#   with its choices' point removed (drop "") or one variable of it removed.
proc sizes_without {name drop} {
    set z [device::read_sizes [sizespath opamp7t]]
    if {$drop eq ""} {
        dict unset z choices point
    } else {
        dict set z choices point [dict remove [dict get $z choices point] $drop]
    }
    set p [file join [testdir $name] sizes.tcl]
    device::write_sizes $z $p
    return $p
}

# sectionlines text -- the report's sections headed '## <row>: ...': row ->
#   its lines up to the next heading.
proc sectionlines {text} {
    set sec {}; set cur ""
    foreach line [split $text \n] {
        if {[regexp {^## (\S+): } $line -> r]} { set cur $r; dict set sec $cur {}; continue }
        if {[string match "## *" $line]} { set cur ""; continue }
        if {$cur ne ""} { dict lappend sec $cur $line }
    }
    return $sec
}

# has lines pattern -- how many of lines match the glob pattern.
proc has {lines pattern} { return [llength [lsearch -all -glob $lines $pattern]] }

# sections text -- the report's rows of reach::rows as it covers them:
#   {covered met}, covered the rows whose section holds an analysis (one
#   bound and one verdict), met those whose section is the one line 'Met
#   by the design'; a row with neither, or both, is 'bad:row' in both.
proc sections {text} {
    set sec [sectionlines $text]
    set covered {}; set met {}
    foreach row $::reach::rows {
        set lines [expr {[dict exists $sec $row] ? [dict get $sec $row] : {}}]
        set a [expr {[has $lines {\*\*Bound:\*\* *}] == 1 && [has $lines {\*\*Verdict:\*\* *}] == 1}]
        set m [expr {[has $lines {Met by the design: *}] == 1 && [llength [lsearch -all -not -exact $lines ""]] == 1}]
        if {$a && !$m} { lappend covered $row } elseif {$m && !$a} { lappend met $row } else { lappend covered bad:$row; lappend met bad:$row }
    }
    return [list $covered $met]
}

test reach-analysis-committed {the analyses run on the committed design from the tables and the model: the rows it misses by the full model's worst (reach::Missed on reach::Binding) each analysed with its bound and verdict, the others one line; the window where either end of the input range is missed; no simulation, nothing written} -body {
    lassign [reach {} --analysis] code out
    set s [spec::read [specpath opamp7t]]
    set missed [reach::Missed $s [reach::Binding $s [device::read_sizes [sizespath opamp7t] opamp7t]]]
    lassign [sections $out] covered met
    list $code [expr {$covered eq $missed}] [expr {[llength $covered] + [llength $met]}] \
        [expr {[regexp -all -line {^\*\*Window:\*\* } $out] == ("icmr_lo" in $missed || "icmr_hi" in $missed)}] \
        [regexp -line {^Not run \(--analysis\)\.$} $out]
} -result {0 1 3 1 1}

# ---------------------------------------------------------------- coverage
# The rows covered are the rows the design misses: reach::Missed on worst
# figures given as a stub (the committed design's, then one row passing,
# one failing), and the whole script's --analysis with reach::Binding
# stubbed over the committed design's figures.

# worst edits -- worst figures of the three rows (the committed design's
#   at ff6493a by the full model, rounded) with edits (row value) applied.
proc worst {args} {
    set b {icmr_lo {cond {fs 125 1.98} value 0.1068} icmr_hi {cond {sf -40 1.62} value 0.4331} swing_hi {cond {fs 125 1.62} value 1.558}}
    foreach {r v} $args { dict set b $r value $v }
    return $b
}

test reach-missed-committed {the committed design's worst figures: icmr_lo and icmr_hi missed, swing_hi met} -body {
    reach::Missed [spec::read [specpath opamp7t]] [worst]
} -result {icmr_lo icmr_hi}

test reach-missed-top-passes {icmr_hi at 0.46 V (passes): it leaves the covered rows} -body {
    reach::Missed [spec::read [specpath opamp7t]] [worst icmr_hi 0.46]
} -result {icmr_lo}

test reach-missed-swing-fails {swing_hi at 1.54 V (fails) and icmr_hi at 0.46 V: swing_hi joins, icmr_hi leaves; the rows in the report's order} -body {
    reach::Missed [spec::read [specpath opamp7t]] [worst swing_hi 1.54 icmr_hi 0.46]
} -result {icmr_lo swing_hi}

test reach-missed-gate {a row at its limit is met, one step past it missed, one step inside met (icmr_lo's 0.1 V, icmr_hi's 0.45 V)} -body {
    set s [spec::read [specpath opamp7t]]
    lmap {lo hi} {0.1 0.45 0.1001 0.4499 0.0999 0.4501} { reach::Missed $s [worst icmr_lo $lo icmr_hi $hi] }
} -result {{} {icmr_lo icmr_hi} {}}

test reach-missed-no-number {a worst figure that is not a number is missed (fail-closed), never met} -body {
    reach::Missed [spec::read [specpath opamp7t]] [worst icmr_lo 0.05 icmr_hi {no crossing}]
} -result {icmr_hi}

test reach-missed-no-row {worst figures without one of the rows: an error naming it} -body {
    reach::Missed [spec::read [specpath opamp7t]] [dict remove [worst] icmr_hi]
} -returnCodes error -result {no worst figure of icmr_hi over the operating range}

# The script with reach::Binding stubbed: the committed design's figures
# by the full model (computed once), edited; ngspice stubbed to an error
# (reach::Simulate), so that no test simulates.
rename reach::Binding reach::BindingFull
proc reach::Binding {s z} {
    if {![info exists ::bindfull]} { set ::bindfull [reach::BindingFull $s $z] }
    set b $::bindfull
    foreach {r v} $::stubbed { dict set b $r value $v; dict set b $r margin [spec::margin [spec::row $s $r] $v] }
    return $b
}
rename reach::Simulate reach::SimulateReal
proc reach::Simulate {args} { error "reach.test: a simulation was asked for" }

# covered name edits args -- the script's Main with the worst figures
#   edited (row value), its report written to a test folder: {covered met}
#   (sections) and the report's text.
proc covered {name edits args} {
    set ::stubbed $edits
    set out [file join [testdir reach-covered-$name] reach.md]
    reach::Main [list {*}$args --out $out]
    set f [open $out]; set text [read $f]; close $f
    return [list {*}[sections $text] $text]
}

test reach-covered-committed {the committed design's figures: icmr_lo and icmr_hi analysed (the window after icmr_hi's), swing_hi one line} -body {
    lassign [covered committed {} --analysis] c m text
    set sec [sectionlines $text]
    list $c $m [has [dict get $sec icmr_hi] {\*\*Window:\*\* *}] [has [dict get $sec icmr_lo] {\*\*Window:\*\* *}]
} -result {{icmr_lo icmr_hi} swing_hi 1 0}

test reach-covered-changes {icmr_hi passing (0.46 V) and swing_hi failing (1.54 V): icmr_lo and swing_hi analysed, icmr_hi one line, the window after icmr_lo's section} -body {
    lassign [covered changes {icmr_hi 0.46 swing_hi 1.54} --analysis] c m text
    set sec [sectionlines $text]
    list $c $m [has [dict get $sec icmr_lo] {\*\*Window:\*\* *}] [has [dict get $sec icmr_hi] {Met by the design: 0.46 V at sf -40 C 1.62 V *}]
} -result {{icmr_lo swing_hi} icmr_hi 1 1}

test reach-covered-none {every row met (icmr_lo at its limit, icmr_hi at 0.46 V), without --analysis: the report written with every row one line, no attempt and no simulation} -body {
    lassign [covered none {icmr_lo 0.1 icmr_hi 0.46}] c m text
    list $c $m [regexp -line {^None: the design meets every row of the three\.$} $text] [regexp -all -line {^- \*\*\S+\*\* \(limit [^)]*\): met by the design} $text]
} -result {{} {icmr_lo icmr_hi swing_hi} 1 3}

rename reach::Binding {}
rename reach::BindingFull reach::Binding
rename reach::Simulate {}
rename reach::SimulateReal reach::Simulate

test reach-no-point {a sizes file without a point: one line naming the file, exit 1, no report} -body {
    set p [sizes_without reach-no-point ""]
    set out [file join [file dirname $p] reach.md]
    lassign [reach {} --sizes $p --out $out] code msg
    list $code [llength [split $msg \n]] [string match "reach: $p: no 'point' in its choices*" $msg] [file exists $out]
} -result {1 1 1 0}

test reach-point-short {a point without one of its variables (the tail's current k): one line naming it, exit 1} -body {
    set p [sizes_without reach-point-short k]
    lassign [reach {} --sizes $p --analysis] code msg
    list $code [llength [split $msg \n]] [string match "reach: $p: its choices' point has no 'k'" $msg]
} -result {1 1 1}

test reach-no-table {a table the analysis needs is missing (the main tables of fs 125 C and sf -40 C taken out of a copy of build/lut): one line naming it, exit 1, no report, no table built} -body {
    set d [testdir reach-no-table]
    set gone {fs_125.lut fs_125.lut.parsed sf_-40.lut sf_-40.lut.parsed}
    foreach dev {nfet_01v8 pfet_01v8} {
        file mkdir [file join $d lut $dev]
        foreach f [glob -directory [file join $::top build lut $dev] *] {
            if {[file tail $f] in $gone} { continue }
            file link -symbolic [file join $d lut $dev [file tail $f]] $f
        }
    }
    set out [file join $d reach.md]
    lassign [reach [list ADPOLE_BUILD=$d] --analysis --out $out] code msg
    set built 0
    foreach dev {nfet_01v8 pfet_01v8} {
        foreach f {fs_125.lut sf_-40.lut} { if {[file exists [file join $d lut $dev $f]]} { incr built } }
    }
    list $code [llength [split $msg \n]] \
        [regexp {^reach: no table for (nfet|pfet)_01v8 at (fs 125|sf -40)C: run 'adpole characterize' first} $msg] \
        [file exists $out] $built
} -result {1 1 1 0 0}

test reach-bad-argument {an unknown argument: one line, exit 1} -body {
    lassign [reach {} --form full] code msg
    list $code [llength [split $msg \n]] [string match "reach: unknown argument '--form'*" $msg]
} -result {1 1 1}

# ---------------------------------------------------------------- results
# The loop-gain bench's results as the runner leaves them, then garbled one
# way each: the figures come back in the rows' units, a garbled one is an
# error naming the file and the row.
set spec [spec::read [specpath opamp7t]]
set cond {tt 27 1.8}
set good "a0_db 80.5\ngb_hz 2.5e7\npm_deg 65\nidd_a 1.5e-4\n"

# results name text -- a work folder holding one loop-gain run's
#   results.txt (text; "" writes none); its path.
proc results {name text} {
    set d [testdir reach-results-$name]
    set run [file join $d run [bench::RunName loopgain $::cond]]
    file mkdir $run
    if {$text ne ""} {
        set f [open [file join $run results.txt] w]; puts -nonewline $f $text; close $f
    }
    return $d
}

test reach-results-good {well-formed results: each row's figure in its unit (GB in MHz, the supply current in uA)} -body {
    set r [reach::Collect $spec [results good $good] [list $cond] loopgain]
    list [dict get $r $cond gb] [dict get $r $cond idd] [dict get $r $cond a0]
} -match glob -result {25.0 150.0* 80.5}

foreach {name edit want} {
    nan   {{gb_hz 2.5e7} {gb_hz nan}}   "*results.txt: 'gb_hz' is not a finite number ('nan')"
    inf   {{pm_deg 65} {pm_deg inf}}    "*results.txt: 'pm_deg' is not a finite number ('inf')"
    text  {{gb_hz 2.5e7} {gb_hz failed}} "*results.txt: 'gb_hz' has no number ('failed'): its measurement failed"
    gone  {{idd_a 1.5e-4} {}}       "*results.txt: no 'idd_a' (row idd)"
} {
    test reach-results-$name "a garbled loop-gain result ($name) is an error naming the file and its key (bench::read_results) or its row, not a figure" -body {
        set d [results $name [string map $edit $good]]
        reach::Collect $spec $d [list $cond] loopgain
    } -returnCodes error -match glob -result $want
}
test reach-results-none {a run that wrote no results.txt is an error naming it} -body {
    reach::Collect $spec [results none ""] [list $cond] loopgain
} -returnCodes error -match glob -result "bench wrote no results: *results.txt"

# bench/bulk.tcl's netlist edit (the pair's bulk moved to vdd): exactly the
# two pair lines change; a netlist with one, or none, is an error naming
# it, and the file is left as it was.
source [file join $::top bench bulk.tcl]
set pairlines {
XM1 n1 inn tail tail sky130_fd_pr__pfet_01v8 L=0.7 W=492.44 nf=52
XM2 n2 inp tail tail sky130_fd_pr__pfet_01v8 L=0.7 W=492.44 nf=52
XM8 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=0.7 W=630.4 nf=40
}
foreach {name text want} [list \
    both $pairlines {XM1 n1 inn tail vdd * XM2 n2 inp tail vdd * XM8 tail ibias vdd vdd *} \
    one  [string map {"XM2 n2 inp tail tail" "XM2 n2 inp tail vdd"} $pairlines] "*.spice: 1 lines of the pair's bulk on tail, not 2: *" \
    none "" "*.spice: 0 lines of the pair's bulk on tail, not 2: *"] {
    test reach-bulk-edit-$name "bench/bulk.tcl moves the pair's bulk on exactly two lines ($name)" -body {
        set p [file join [testdir reach-bulk-$name] net.spice]
        set f [open $p w]; puts -nonewline $f $text; close $f
        set code [catch {bulk::OnVdd $p} msg]
        set f [open $p]; set after [read $f]; close $f
        if {$code} { list $msg [expr {$after eq $text}] } else { string map {\n " "} [string trim $after] }
    } -match glob -result $want
}

cleanupTests
