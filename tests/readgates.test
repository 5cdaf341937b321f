# readgates.test -- the readers and the tool runs fail closed (issue 44):
# xschem's netlisting, ngspice's runs, the tables, the spec and the gap
# lists, and a missing tool or kit. Each case removes or garbles one input
# (a copy, a synthetic file, or a stand-in tool of tests/cases/ first on
# PATH) and asserts the failure and its message: the check, the file (and
# line) and the cause. Stand-ins and copies only: no flow run.
source [file join [file dirname [info script]] helpers.tcl]

set op [specpath opamp7t]

# withenv changes body -- run body (in the caller) with env changed:
#   changes is {name value ...}, a value of {} unsets the name; the old
#   values come back after, whatever body does.
proc withenv {changes body} {
    set saved {}
    foreach {k v} $changes {
        dict set saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : {0 {}}}]
        if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    # (Tcl keeps where it found each program: forget it with PATH.)
    array unset ::auto_execs
    try {
        uplevel 1 $body
    } finally {
        dict for {k s} $saved {
            if {[lindex $s 0]} { set ::env($k) [lindex $s 1] } else { unset -nocomplain ::env($k) }
        }
        array unset ::auto_execs
    }
}

# stand case -- PATH with the stand-ins of tests/cases/<case> first.
proc stand {case} { return [file join $::top tests cases $case]:$::env(PATH) }

# ---------------------------------------------------------------- xschem
# The committed op amp's benches and its block views (the LVS reference's
# schematic), written once: the real xschem netlists them, the stand-ins
# stand in for it.
set xdir [testdir readgates-xschem]
set xs [spec::read $op]
set xsizes [device::read_sizes [sizespath opamp7t]]
set schs [bench::write_benches $xs $xsizes $xdir]
xschem::block_views opamp7t $xsizes $xdir
set blocksch [file join $xdir opamp7t.sch]

test xschem-good {the real xschem netlists every bench of the committed op amp (the noise bench's hierarchical nets x1.n2 and x1.nz among them) and its LVS reference: each file whole} -body {
    set out {}
    dict for {b sch} $schs {
        set p [xschem::netlist $sch [file join $xdir net] "" $xdir]
        lappend out [list $b [xschem::Whole $p 0]]
    }
    set p [xschem::netlist $blocksch [file join $xdir lvs] opamp7t_sch.spice $xdir 1]
    lappend out [list lvs [xschem::Whole $p 1]]
} -result {{loopgain {}} {noise {}} {psrr {}} {cmrr {}} {slew {}} {step {}} {mc {}} {dc {}} {lvs {}}}

test xschem-missing-symbol {the real xschem on a copy of the block's schematic naming a symbol there is not: it exits 10 and still writes a netlist; the netlisting fails naming the schematic and the symbol, and no netlist is left} -body {
    set d [testdir readgates-xschem-sym]
    set f [open $blocksch]; set t [read $f]; close $f
    set bad [file join $d opamp7t.sch]
    set f [open $bad w]; puts -nonewline $f [string map {pfet_01v8.sym pfet_nosuch.sym} $t]; close $f
    set r [catch {xschem::netlist $bad [file join $d net] "" $xdir} m]
    list $r [string map [list $d D] $m] [glob -nocomplain -directory [file join $d net] *.spice]
} -result {1 {xschem could not netlist D/opamp7t.sch: it exited with status 10 (l_s_d(): Symbol not found: sky130_fd_pr/pfet_nosuch.sym); log D/net/opamp7t.spice.log} {}}

test xschem-partial-exit1 {a stand-in xschem that writes half a netlist and exits 1: the netlisting fails naming the schematic and the exit, bench and LVS forms alike, and the partial file is removed} -body {
    set d [testdir readgates-xschem-partial]
    set out {}
    withenv [list PATH [stand fake-xschem-partial]] {
        foreach sub {0 1} {
            lappend out [catch {xschem::netlist $blocksch $d x$sub.spice $xdir $sub} m] [string map [list $xdir X] $m]
        }
    }
    lappend out [glob -nocomplain -directory $d *.spice]
} -result {1 {xschem could not netlist X/opamp7t.sch: it exited with status 1 (xschem stand-in: stopped half way)} 1 {xschem could not netlist X/opamp7t.sch: it exited with status 1 (xschem stand-in: stopped half way)} {}}

test xschem-noend {a stand-in xschem that exits 0 with a netlist cut short: a bench's netlist without its final .end, and the LVS reference without its .ends, are refused naming the file; neither is left} -body {
    set d [testdir readgates-xschem-noend]
    set out {}
    withenv [list PATH [stand fake-xschem-noend]] {
        foreach sub {0 1} {
            lappend out [catch {xschem::netlist $blocksch $d x$sub.spice $xdir $sub} m] [string map [list $d D $xdir X] $m]
        }
    }
    lappend out [glob -nocomplain -directory $d *.spice]
} -result {1 {xschem's netlist D/x0.spice of X/opamp7t.sch is not whole: no final .end line (a cut or partial netlist)} 1 {xschem's netlist D/x1.spice of X/opamp7t.sch is not whole: no final .ends line (a cut or partial netlist)} {}}

test xschem-undriven-other {a stand-in xschem that exits 10 logging an undriven net inside x1 that the netlist's .subckt does not have: refused, naming the line, though the file is whole} -body {
    set d [testdir readgates-xschem-undriven]
    withenv [list PATH [stand fake-xschem-undriven]] {
        set r [catch {xschem::netlist $blocksch $d x.spice $xdir} m]
    }
    list $r [string map [list $d D $xdir X] $m] [glob -nocomplain -directory $d *.spice]
} -result {1 {xschem could not netlist X/opamp7t.sch: it exited with status 10 (Error: undriven node: x1.ghost); log D/x.spice.log} {}}

test xschem-watchdog {a stand-in xschem that hangs: the watchdog (ADPOLE_WATCHDOG=2) kills it and the netlisting fails naming xschem, the watchdog, the schematic and the folder} -body {
    set d [testdir readgates-xschem-hang]
    withenv [list PATH [stand fake-xschem-hang] ADPOLE_WATCHDOG 2] {
        set r [catch {xschem::netlist $blocksch $d x.spice $xdir} m o]
    }
    list $r [dict get $o -errorcode] [string map [list $d D $xdir X] $m]
} -result {1 {ADPOLE TIMEOUT} {xschem (netlisting X/opamp7t.sch into D) did not finish within the watchdog's 2 s and was killed: the check fails}}

# ---------------------------------------------------------------- ngspice
# A run of a deck of nothing under each stand-in: the run fails naming
# ngspice, the cause and its run folder.
proc standrun {case {extra {}}} {
    set d [testdir readgates-ngspice-$case]
    withenv [concat [list PATH [stand fake-ngspice-$case]] $extra] {
        set r [catch {ngspice::run "* readgates\n.end\n" $d} m]
    }
    return [list $r [string map [list $d D] $m]]
}

test ngspice-watchdog {a stand-in ngspice that hangs: the watchdog (ADPOLE_WATCHDOG=2) kills it and the run fails naming ngspice, the watchdog and its run folder} -body {
    standrun hang {ADPOLE_WATCHDOG 2}
} -result {1 {ngspice run 'deck' failed: ngspice did not finish within the watchdog's 2 s and was killed (run folder D)}}

test ngspice-silent {a stand-in ngspice that prints nothing and exits 0 without its done.flag: the run fails naming its run folder} -body {
    standrun silent
} -result {1 {ngspice run 'deck' failed: ngspice stopped before the end of its control block (run folder D)}}

test ngspice-signal {a stand-in ngspice ended by SIGSEGV: the run fails naming the signal and its run folder} -body {
    standrun signal
} -result {1 {ngspice run 'deck' failed: ngspice killed by signal SIGSEGV (run folder D)}}

test ngspice-watchdog-setting {a watchdog that is not a whole number of seconds of at least 1 is refused in one line} -body {
    set d [testdir readgates-ngspice-badwatchdog]
    withenv {ADPOLE_WATCHDOG 0.5} { set r [catch {ngspice::run "* readgates\n.end\n" $d} m] }
    list $r $m
} -result {1 {ADPOLE_WATCHDOG is '0.5', not a whole number of seconds of at least 1}}

# ---------------------------------------------------------------- tables
# table how -- a build folder holding a copy of the nfet's tt 27 C table
#   garbled as how says (never build/lut itself); the path of the copy.
proc table {how} {
    set src [lut::table_path nfet_01v8 tt 27]
    set b [testdir readgates-lut-$how]
    set dst [file join $b lut nfet_01v8 tt_27.lut]
    file mkdir [file dirname $dst]
    if {$how eq "missing"} { return $dst }
    if {$how eq "othercorner"} { set src [lut::table_path nfet_01v8 ss 27] }
    set f [open $src]; set text [read $f]; close $f
    set lines [split $text \n]
    # The first data line (after the header) and one in the middle.
    set first [lsearch -regexp $lines {^[0-9]}]
    set mid [expr {[llength $lines] / 2}]
    switch $how {
        empty      { set text "" }
        cut        { set text [string range $text 0 [expr {[string length [join [lrange $lines 0 $mid] \n]] + 25}]] }
        nan        { lset lines $mid [lreplace [lindex $lines $mid] 5 5 nan]; set text [join $lines \n] }
        inf        { lset lines $mid [lreplace [lindex $lines $mid] 8 8 inf]; set text [join $lines \n] }
        neginf     { lset lines $mid [lreplace [lindex $lines $mid] 4 4 -Inf]; set text [join $lines \n] }
        overflow   { lset lines $mid [lreplace [lindex $lines $mid] 4 4 1e999]; set text [join $lines \n] }
        word       { lset lines $mid [lreplace [lindex $lines $mid] 4 4 x1.5]; set text [join $lines \n] }
        nocolumns  { set text [join [lsearch -all -inline -not -regexp $lines {^# columns }] \n] }
        nokey      { set text [join [lsearch -all -inline -not -regexp $lines {^# key }] \n] }
        nowidth    { set text [join [lsearch -all -inline -not -regexp $lines {^# w_um }] \n] }
        noheader   { set text [join [lrange $lines $first end] \n] }
        badend     { regsub {# end \d+\n$} $text "# end many\n" text }
        othercorner {}
    }
    set f [open $dst w]; puts -nonewline $f $text; close $f
    return $dst
}

# tableload how -- {code message} of lut::load on the garbled copy (the
#   build folder D, the line numbers as they are).
proc tableload {how} {
    set p [table $how]
    set b [file dirname [file dirname [file dirname $p]]]
    lut::forget
    withenv [list ADPOLE_BUILD $b] {
        set r [catch {lut::load nfet_01v8 tt 27} m]
    }
    lut::forget
    return [list $r [string map [list $b D] $m]]
}

foreach {how pat} {
    missing     {1 {no table for nfet_01v8 at tt 27C: run 'adpole characterize' first (D/lut/nfet_01v8/tt_27.lut)}}
    empty       {1 {D/lut/nfet_01v8/tt_27.lut: empty table file: re-run adpole characterize --force}}
    cut         {1 {D/lut/nfet_01v8/tt_27.lut:*: expected 23 columns (a truncated or damaged table): re-run adpole characterize --force}}
    nan         {1 {D/lut/nfet_01v8/tt_27.lut:*: 'nan' is not a finite number (a damaged table): re-run adpole characterize --force}}
    inf         {1 {D/lut/nfet_01v8/tt_27.lut:*: 'inf' is not a finite number (a damaged table): re-run adpole characterize --force}}
    neginf      {1 {D/lut/nfet_01v8/tt_27.lut:*: '-Inf' is not a finite number (a damaged table): re-run adpole characterize --force}}
    overflow    {1 {D/lut/nfet_01v8/tt_27.lut:*: '1e999' is not a finite number (a damaged table): re-run adpole characterize --force}}
    word        {1 {D/lut/nfet_01v8/tt_27.lut:*: 'x1.5' is not a number (a damaged table): re-run adpole characterize --force}}
    nocolumns   {1 {D/lut/nfet_01v8/tt_27.lut: stale or foreign table (its columns are not this version's): run 'adpole characterize'}}
    nokey       {1 {D/lut/nfet_01v8/tt_27.lut: no '# key' line in the table's header (a damaged table): re-run adpole characterize --force}}
    nowidth     {1 {D/lut/nfet_01v8/tt_27.lut: no '# w_um' line in the table's header (a damaged table): re-run adpole characterize --force}}
    noheader    {1 {D/lut/nfet_01v8/tt_27.lut: stale or foreign table (its columns are not this version's): run 'adpole characterize'}}
    badend      {1 {D/lut/nfet_01v8/tt_27.lut:*: '# end many' is not a count of rows}}
    othercorner {1 {D/lut/nfet_01v8/tt_27.lut: the table's header says corner 'ss', not 'tt' (a table of another corner in its place): re-run adpole characterize --force}}
} {
    test lut-table-$how "a table copy $how: lut::load fails naming the file (and line), never a zero or a partial table" -body {
        tableload $how
    } -match glob -result $pat
}

test lut-table-line {the line named is the garbled one: the middle line of the copy with nan} -body {
    set p [table nan]
    set f [open $p]; set lines [split [read $f] \n]; close $f
    set want [expr {[lsearch -exact $lines [lsearch -inline -regexp $lines { nan }]] + 1}]
    lassign [tableload nan] r m
    list $r [expr {[regexp {tt_27\.lut:(\d+):} $m - ln] && $ln == $want}]
} -result {1 1}

test lut-tablekey-cut {a table cut short has no key for characterize (it is written again); a whole copy has the table's} -body {
    list [lut::TableKey [table cut]] [expr {[lut::TableKey [lut::table_path nfet_01v8 tt 27]] eq [lut::key]}] \
        [lut::TableKey [table empty]]
} -result {{} 1 {}}

# The wrdata files of a characterization run (lut::ReadColumns), synthetic.
proc wrdata {name text} {
    set p [file join [testdir readgates-wrdata] $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}
set wrhead " frequency       v(b)            v(b)\n"
test wrdata-good {the header of each appended analysis is passed over: every row read} -body {
    lut::ReadColumns [wrdata good.txt "$wrhead 1.0e+03 0.5 -0.25\n$wrhead 1.0e+03 0.75 -0.125\n"] 3
} -result {{1.0e+03 0.5 -0.25} {1.0e+03 0.75 -0.125}}

foreach {how text pat} [list \
    missing  {}                                                        {ngspice wrote no */missing.txt} \
    cut      "$wrhead 1.0e+03 0.5 -0.25\n 1.0e+03 0.5"                 {*/cut.txt:3: expected 3 columns, found 2 (a cut or damaged file)} \
    nan      "$wrhead 1.0e+03 nan -0.25\n"                             {*/nan.txt:2: 'nan' is not a finite number} \
    inf      "$wrhead 1.0e+03 0.5 -inf\n"                              {*/inf.txt:2: '-inf' is not a finite number} \
    garbage  "$wrhead 1.0e+03 0.5 -0.25\nNo convergence here\n"        {*/garbage.txt:3: neither a row of numbers nor the header: 'No convergence here'} \
    word     "$wrhead 1.0e+03 0.5 abc\n"                               {*/word.txt:2: 'abc' is not a finite number} \
] {
    test wrdata-$how "a wrdata file $how: lut::ReadColumns fails naming the file and line" -body {
        set p [expr {$how eq "missing" ? [file join [testdir readgates-wrdata-missing] missing.txt] : [wrdata $how.txt $text]}]
        list [catch {lut::ReadColumns $p 3} m] $m
    } -match glob -result [list 1 $pat]
}

test wrdata-empty {an empty wrdata file gives no rows (each caller checks the count it expects)} -body {
    lut::ReadColumns [wrdata empty.txt ""] 3
} -result {}

# ---------------------------------------------------------------- the spec
# spec garbled name edits -- {code message} of spec::read on a copy of the
#   committed spec with the edits (variant), the folder as D.
proc garbled {name edits} {
    set p [variant $::op $name $edits]
    set r [catch {spec::read $p} m]
    return [list $r [string map [list [file dirname $p] D] $m]]
}

foreach {name edits pat} {
    row-column   {{row gb          20     20     MHz } {row gb          20     20     }}
                 {1 {D/opamp7t.spec:60: 'row' needs 8 fields, found 7}}
    row-limit    {{row gb          20     20 } {row gb          20     2O }}
                 {1 {D/opamp7t.spec:60: gb limit: '2O' is not a number}}
    row-inf      {{row gb          20     20 } {row gb          20     inf }}
                 {1 {D/opamp7t.spec:60: gb limit: 'inf' is not a finite number}}
    row-neginf   {{row idd         200    200 } {row idd         200    -Inf }}
                 {1 {D/opamp7t.spec:69: idd limit: '-Inf' is not a finite number}}
    row-nan      {{row gb          20     20 } {row gb          20     NaN }}
                 {1 {D/opamp7t.spec:60: gb limit: 'NaN' is not a finite number}}
    row-overflow {{row gb          20     20 } {row gb          20     1e999 }}
                 {1 {D/opamp7t.spec:60: gb limit: '1e999' is not a finite number}}
    row-brief    {{row gb          20 } {row gb          inf }}
                 {1 {D/opamp7t.spec:60: gb brief figure: 'inf' is not a finite number}}
    row-kind     {{MHz       min  loopgain} {MHz       mni  loopgain}}
                 {1 {D/opamp7t.spec:60: row gb: kind must be min or max, not 'mni'}}
    param-nan    {{param cl      2e-12 } {param cl      nan }}
                 {1 {D/opamp7t.spec:7: cl: 'nan' is not a finite number}}
    agree-inf    {{agree gb   20  %} {agree gb   inf  %}}
                 {1 {D/opamp7t.spec:81: agree gb tolerance: 'inf' is not a finite number}}
    gapconds-inf {{{sf -40 1.62}} {{sf -40 inf}}}
                 {1 {D/opamp7t.spec:39: gapconds: 'sf -40 inf' is not 'corner temp vdd'}}
    temps-nan    {{temps {-40 27 125} vdd {1.62 1.8 1.98}} {temps {-40 nan 125} vdd {1.62 1.8 1.98}}}
                 {1 {D/opamp7t.spec:34: operating temps: 'nan' is not a finite number}}
    vdd-empty    {{temps {-40 27 125} vdd {1.62 1.8 1.98}} {temps {-40 27 125} vdd {}}}
                 {1 {D/opamp7t.spec:34: 'operating': vdd is empty}}
    form-key     {{temps {-40 27 125} vdd {1.62 1.8 1.98}} {temps {-40 27 125} vdd {1.62 1.8 1.98} tmps {27}}}
                 {1 {D/opamp7t.spec:34: 'operating': unknown key 'tmps' (corners, temps, vdd)}}
    no-block     {{block opamp7t} {# block opamp7t}}
                 {1 {D/opamp7t.spec: no 'block' line}}
    no-operating {{operating {corners {tt ss ff sf fs} temps {-40 27 125} vdd {1.62 1.8 1.98}}} {# operating {corners {tt ss ff sf fs} temps {-40 27 125} vdd {1.62 1.8 1.98}}}}
                 {1 {D/opamp7t.spec: no 'operating' line}}
} {
    test spec-garbled-$name "a copy of the spec garbled ($name): spec::read fails naming the file, the line and the cause" -body {
        garbled $name $edits
    } -result $pat
}

# ---------------------------------------------------------------- the gap lists
# gapcopy name edits -- a copy of KNOWN_GAPS.md with regsub -line edits
#   ({re sub ...}, each must match); its path.
proc gapcopy {name edits} {
    set f [open [file join $::top KNOWN_GAPS.md]]; set t [read $f]; close $f
    foreach {re sub} $edits {
        if {![regsub -line $re $t $sub t]} { error "gapcopy $name: '$re' matches no line of KNOWN_GAPS.md" }
    }
    set p [file join [testdir readgates-gaps-$name] KNOWN_GAPS.md]
    set f [open $p w]; puts -nonewline $f $t; close $f
    return $p
}
# gapread reader name edits -- {code message} of a reader (figures,
#   unbuilt, failing, suite) on a garbled copy, the file as K (and its
#   line numbers kept).
proc gapread {reader name edits} {
    set p [gapcopy $name $edits]
    switch $reader {
        figures { set s [spec::read $::op]; dict set s gaps $p; set r [catch {spec::gaps $s} m] }
        unbuilt { set r [catch {spec::unbuilt $p} m] }
        failing { set r [catch {spec::failing_tests $p} m] }
        suite   { set r [catch {spec::suite_gaps $p} m] }
    }
    return [list $r [string map [list $p K] $m]]
}

foreach {name reader edits pat} {
    figures-noheader figures {{^\| block \| row \| condition .*\n\|---.*\n} {}}
        {1 {K:*: the 'Figures not met' table's header is 'opamp7t | icmr_lo | fs 125 * | *', not 'block | row | condition | measured | limit | why | issue' (a table without its header?)}}
    figures-norule   figures {{^\|---\|---\|---\|---\|---\|---\|---\|\n} {}}
        {1 {K:*: the 'Figures not met' table's header needs its rule line (|---|) after it}}
    figures-noissue  figures {{^(\| opamp7t \| icmr_lo \|.*\| )\d+ \|$} {\1 |}}
        {1 {K:*: a gap needs its reason and its issue number}}
    figures-nocell   figures {{^\| opamp7t \| icmr_lo \| fs 125 \* } {| opamp7t | icmr_lo }}
        {1 {K:*: an entry of 'Figures not met' needs 7 cells (block, row, condition, measured, limit, why, issue)}}
    figures-unclosed figures {{^(\| opamp7t \| icmr_lo \|.*) \|$} {\1}}
        {1 {K:*: a line of the 'Figures not met' table that does not end in '|'}}
    figures-nocond   figures {{^\| opamp7t \| icmr_lo \| fs 125 \* } {| opamp7t | icmr_lo | fs 125 }}
        {1 {K:*: condition 'fs 125' is not 'corner temp vdd'}}
    unbuilt-kind     unbuilt {{^\| layout \| bod \| monitor layout \|} {| gizmo | bod | monitor layout |}}
        {1 {K:*: kind 'gizmo' is not block, layout, extraction, check, bench or fault}}
    unbuilt-noheader unbuilt {{^\| kind \| block \| item .*\n\|---.*\n} {}}
        {1 {K:*: the 'Not built yet' table's header is 'layout | bod | monitor layout | *', not 'kind | block | item | what is missing | issue' (a table without its header?)}}
    unbuilt-noissue  unbuilt {{^(\| block \| vref \|.*\| )\d+ \|$} {\1 |}}
        {1 {K:*: an entry needs its block, item, what is missing and its issue number}}
    failing-notest   failing {{^\| opamp7t_bench\.test \| [^|]+ \|} {| opamp7t_bench.test |  |}}
        {1 {K:*: an entry needs a test file, a test name, what fails and an issue number}}
    failing-noheader failing {{^\| file \| test \| what fails \| issue \|\n\|---.*\n} {}}
        {1 {K:*: the 'Tests that fail' table's header is 'opamp7t_bench.test | icmr-hi-window-false-point | *', not 'file | test | what fails | issue' (a table without its header?)}}
    failing-nosection failing {{^## Tests that fail$} {## Tests that failed}}
        {1 {K: no '## Tests that fail' section}}
    suite-noheader   suite   {{^\| spec \| form \| outcome .*\n\|---.*\n} {}}
        {1 {K:*: the 'Suite specs not met' table's header is 'ah-lowvolt | full | *', not 'spec | form | outcome | figures | issue' (a table without its header?)}}
} {
    test gaps-garbled-$name "a copy of KNOWN_GAPS.md garbled ($name): its reader fails naming the file, the line and the cause" -body {
        gapread $reader $name $edits
    } -match glob -result $pat
}

test gaps-file-missing {a spec whose gaps file is not there is an error naming it (not a list without gaps)} -body {
    set s [spec::read $op]
    dict set s gaps [file join [testdir readgates-gaps-missing] KNOWN_GAPS.md]
    list [catch {spec::gaps $s} m] [string match "*/readgates-gaps-missing/KNOWN_GAPS.md: cannot read the gaps file" $m]
} -result {1 1}

test gaps-committed {the committed KNOWN_GAPS.md reads whole with the stricter readers: every section, every entry} -body {
    set p [file join $::top KNOWN_GAPS.md]
    set s [spec::read $op]
    list [expr {[llength [spec::gaps $s]] > 0}] [expr {[llength [spec::unbuilt $p]] > 0}] \
        [expr {[llength [spec::failing_tests $p]] > 0}] [expr {[llength [spec::suite_gaps $p]] > 0}]
} -result {1 1 1 1}

# tests/all.tcl's reading of 'Tests that fail', in a copy of the runner
# with a test file of two cases (one fails, one passes): a line naming no
# test, and one naming a test file there is not, each fail the run with a
# line naming the file and line.
proc runner {name entries {head "| file | test | what fails | issue |\n|---|---|---|---|"}} {
    set d [testdir readgates-runner-$name]
    file mkdir [file join $d tests]
    file copy [file join $::top tcl] $d
    file copy [file join $::top tech] $d
    file copy [file join $::top tests all.tcl] [file join $d tests]
    set f [open [file join $d tests two.test] w]
    puts $f "package require tcltest 2.5\nnamespace import ::tcltest::*\ntest bad {fails} -body {expr 1} -result 2\ntest good {passes} -body {expr 1} -result 1\ncleanupTests"
    close $f
    set f [open [file join $d KNOWN_GAPS.md] w]
    puts $f "# Known gaps\n\n## Tests that fail\n\n$head"
    foreach e $entries { puts $f $e }
    close $f
    catch {exec [info nameofexecutable] [file join $d tests all.tcl] 2>@1} out
    set lines [lsearch -all -inline -regexp [split $out \n] {^(all\.tcl: |\d+ passed, \d+ failed$)}]
    return [string map [list $d D] $lines]
}
test runner-notest {a 'Tests that fail' line naming no test fails the run, naming the file and line} -body {
    runner notest {{| two.test | bad | it fails | 23 |} {| two.test |  | it fails | 23 |}}
} -result {{all.tcl: D/KNOWN_GAPS.md:8: an entry needs a test file, a test name, what fails and an issue number} {1 passed, 2 failed}}
test runner-nofile {a 'Tests that fail' line naming a test file there is not fails the run, naming it} -body {
    runner nofile {{| two.test | bad | it fails | 23 |} {| twoo.test | bad | it fails | 23 |}}
} -result {{all.tcl: D/KNOWN_GAPS.md:8: 'Tests that fail' names twoo.test, no file of tests/} {1 passed, 1 failed}}
test runner-noheader {a 'Tests that fail' table without its header (its first entry would be read as one) fails the run, naming the file and line} -body {
    runner noheader {{| two.test | good | it fails | 23 |} {| two.test | bad | it fails | 23 |}} ""
} -result {{all.tcl: D/KNOWN_GAPS.md:6: the 'Tests that fail' table's header is 'two.test | good | it fails | 23', not 'file | test | what fails | issue' (a table without its header?)} {1 passed, 2 failed}}

# ---------------------------------------------------------------- tools and kit
# A PATH that lacks exactly one tool: a folder of links to every program
# of this PATH but the outside tools, and one of links to the tools the
# command needs but that one.
set tools {ngspice xschem magic netgen klayout gnuplot}
set farm [testdir readgates-path-farm]
foreach d [split $env(PATH) :] {
    foreach p [glob -nocomplain -directory $d *] {
        set n [file tail $p]
        if {$n in $tools || [file exists [file join $farm $n]] || ![file executable $p] || [file isdirectory $p]} { continue }
        file link -symbolic [file join $farm $n] $p
    }
}
# The tclsh that runs the tests, whatever PATH holds.
file delete [file join $farm tclsh]
file link -symbolic [file join $farm tclsh] [info nameofexecutable]
proc without {tool needs} {
    set d [testdir readgates-path-no-$tool-[incr ::without_n]]
    foreach t $needs {
        if {$t ne $tool} { file link -symbolic [file join $d $t] [auto_execok $t] }
    }
    return $d:$::farm
}

# cmdrun name env args -- {code output files}: the command line in a
#   build folder of its own (ADPOLE_BUILD) with env changed (withenv), and
#   the files it left in that folder: none when it stopped before any
#   work. (A command that reaches a tool's run before checking its tools
#   is stopped by a watchdog of 3 s: another message, and the test fails.)
proc cmdrun {name env args} {
    set b [testdir readgates-cmd-$name]
    withenv [concat [list ADPOLE_BUILD $b ADPOLE_WATCHDOG 3] $env] {
        lassign [adpole {*}$args] code out
    }
    set files [exec find $b -type f]
    return [list $code $out $files]
}

# The commands and the tools each runs.
set needs {
    characterize {{characterize --corners tt --temps 27} {ngspice}}
    schematic    {{schematic opamp7t} {xschem}}
    bench        {{bench opamp7t} {ngspice xschem gnuplot magic}}
    size-verify  {{size opamp7t --verify} {xschem ngspice}}
    explore      {{explore opamp7t --sweep idd} {gnuplot}}
    plot-lut     {{plot-lut} {gnuplot}}
    regress      {{regress --own 0} {xschem ngspice magic}}
    layout       {{layout opamp7t} {magic}}
    check-layout {{check-layout opamp7t} {magic}}
    drc          {{drc opamp7t} {magic klayout}}
    lvs          {{lvs opamp7t} {magic netgen xschem}}
    pex          {{pex opamp7t} {magic ngspice xschem}}
    signoff      {{signoff opamp7t} {magic klayout netgen xschem ngspice}}
}
dict for {cmd cn} $needs {
    lassign $cn argv ts
    foreach t $ts {
        test notool-$cmd-$t "adpole $cmd with a PATH that lacks $t: exit 1, one line naming it, nothing written (stopped before any work)" -body {
            cmdrun $cmd-no-$t [list PATH [without $t $ts]] {*}$argv
        } -result [list 1 "adpole: $t not found on PATH" {}]
    }
}

# The kit: PDK_ROOT unset, and PDK_ROOT at a folder that holds only a kit
# of the made-up name nokit (not the tech file's sky130A).
set nokitroot [testdir readgates-nokit]
file mkdir [file join $nokitroot nokit]
dict for {cmd cn} $needs {
    lassign $cn argv ts
    test nokit-$cmd "adpole $cmd with PDK_ROOT at a folder holding only 'nokit': exit 1, one line naming the kit folder not there, nothing written" -body {
        cmdrun $cmd-nokit [list PDK_ROOT $nokitroot] {*}$argv
    } -result [list 1 "adpole: PDK not found: [file join $nokitroot sky130A] does not exist" {}]
    test nopdkroot-$cmd "adpole $cmd with PDK_ROOT unset: exit 1, one line, nothing written" -body {
        cmdrun $cmd-nopdkroot {PDK_ROOT {}} {*}$argv
    } -result [list 1 "adpole: PDK_ROOT is not set: point it at the folder holding sky130A" {}]
}

test nokit-techfile {a copy of the tech file naming the kit nokit, loaded: the kit folder is named in one line, by pdk_dir and by need_tools} -body {
    set d [testdir readgates-nokit-tech]
    set f [open [file join $::top tech sky130a.tech]]; set t [read $f]; close $f
    if {![regsub -line {^pdk\s+sky130A\s*$} $t {pdk nokit} t]} { error "no 'pdk sky130A' line in the tech file" }
    set p [file join $d nokit.tech]
    set f [open $p w]; puts -nonewline $f $t; close $f
    try {
        tech::load $p
        set a [catch {tech::pdk_dir} m1]
        set b [catch {tech::need_tools {ngspice}} m2]
    } finally { tech::load [file join $::top tech sky130a.tech] }
    list $a $m1 $b $m2 [expr {[tech::get pdk] eq "sky130A"}]
} -result [list 1 "PDK not found: [file join $env(PDK_ROOT) nokit] does not exist" 1 "PDK not found: [file join $env(PDK_ROOT) nokit] does not exist" 1]

test need-tools-order {need_tools names the first missing tool, before the kit} -body {
    withenv [list PATH [without xschem {ngspice xschem}] PDK_ROOT {}] {
        set r [catch {tech::need_tools {ngspice xschem}} m]
    }
    list $r $m
} -result {1 {xschem not found on PATH}}

# ---------------------------------------------------------------- small readers
# util::finite (the readers' test of a number), a spec's choices, the
# mismatch fit's file, and the run cache's key without ngspice's version.

test finite-values {util::finite: finite numbers in, inf, nan, a number past the doubles' range, hex-free words out} -body {
    lmap x {0 -0 1.5 -2e-12 1.7976931348623157e308 inf -Inf nan NaN 1e999 -1e999 x "" 1,5} { util::finite $x }
} -result {1 1 1 1 1 0 0 0 0 0 0 0 0 0}

test spec-choice-inf {a choice of inf, of nan in a list, or of 1e999 where a word or a number goes, is refused at read naming its line} -body {
    set r {}
    foreach {name edits} {
        inf {{choice ibias        7.5e-6 } {choice ibias        inf }}
        listnan {{choice ibias        7.5e-6 } {choice l_pair       {0.5 nan} {a test's list}
choice ibias        7.5e-6 }}
        wordbig {{choice ibias        7.5e-6 } {choice rz           1e999 {a test's word}
choice ibias        7.5e-6 }}
    } {
        lappend r [list [catch {spec::read [variant $::op choice-$name $edits]} m] [regsub {^.*/opamp7t.spec:\d+: } $m {}]]
    }
    join $r \n
} -result [join {
    {1 {choice ibias: 'inf' is not a finite number}}
    {1 {choice l_pair: '0.5 nan' is not a list of finite numbers}}
    {1 {choice rz: '1e999' is not one of: none, cancel, lhp or a finite number (not negative)}}
} \n]

# mismatchfile name re sub -- a build folder whose lut/ holds the tables'
#   links and the committed mismatch fit with its first match of re
#   replaced by sub (regsub; its key the true one).
proc mismatchfile {name re sub} {
    set b [testdir readgates-mismatch-$name]
    file mkdir $b/lut
    foreach d {nfet_01v8 pfet_01v8} { file link -symbolic $b/lut/$d [file join $::top build lut $d] }
    set f [open [file join $::top build lut mismatch.txt]]; set t [read $f]; close $f
    if {$re ne "" && ![regsub $re $t $sub t]} { error "mismatchfile $name: '$re' not in the fit" }
    set f [open $b/lut/mismatch.txt w]; puts -nonewline $f $t; close $f
    return $b
}

test mismatch-fit-damaged {a mismatch fit whose key matches but holds inf, a negative avt, too few sigmas or no devices is refused naming the file; the committed fit as it is reads} -body {
    set r {}
    foreach {name re sub} {
        good  {} {}
        inf   {(sigmas \{)[0-9.e-]+} {\1inf}
        neg   {avt ([0-9.e-]+)} {avt -\1}
        few   {(sigmas \{[0-9.e-]+ [0-9.e-]+) [0-9.e-]+} {\1}
        nodev {(\n)devices } {\1nodevices }
    } {
        set b [mismatchfile $name $re $sub]
        withenv [list ADPOLE_BUILD $b] {
            array unset ::mismatch::cache
            set c [catch {mismatch::Load} m]
        }
        lappend r [list $c [expr {$c ? [string map [list $b B] $m] : [lsort [dict keys $m]]}]]
    }
    join $r \n
} -cleanup { array unset ::mismatch::cache } -match glob -result [join {
    {0 {nfet_01v8 pfet_01v8}}
    {1 {B/lut/mismatch.txt: nfet_01v8's mismatch fit holds 'inf', not a finite number above 0 (a damaged file): delete it and run again}}
    {1 {B/lut/mismatch.txt: nfet_01v8's mismatch fit holds '-0.0048*', not a finite number above 0 (a damaged file): delete it and run again}}
    {1 {B/lut/mismatch.txt: nfet_01v8's mismatch fit lacks its 3 sigmas or its avt (a damaged file): delete it and run again}}
    {1 {B/lut/mismatch.txt: no devices in the mismatch fit (a damaged file): delete it and run again}}
} \n]

test cache-no-version {with an ngspice that gives no version, bench::CacheDir keys no cache (every run simulates); with the real one, a folder in the session's cache} -body {
    set d [testdir readgates-cache]
    unset -nocomplain ::bench::ngversion
    withenv [list ADPOLE_CACHE $d PATH [file join $::top tests cases fake-ngspice-fail]:$::env(PATH)] {
        set a [bench::CacheDir "deck" "corner"]
    }
    unset -nocomplain ::bench::ngversion
    withenv [list ADPOLE_CACHE $d] {
        set b [bench::CacheDir "deck" "corner"]
    }
    unset -nocomplain ::bench::ngversion
    list [expr {$a eq ""}] [string match $d/* $b]
} -result {1 1}

test ngspice-limits-default {no deck of the project raises or removes ngspice's iteration limits (itl1 to itl6): each point of a run stays bounded by ngspice's counts (tcl/ngspice.tcl's header)} -body {
    set found {}
    foreach f [concat [glob -directory [file join $::top blocks] */benches/*.ctl] [glob -directory [file join $::top tcl] *.tcl] \
            [glob -directory [file join $::top blocks] */*.tcl]] {
        set h [open $f]; set n 0
        while {[gets $h line] >= 0} {
            incr n
            if {[regexp -nocase {\mitl[1-6]\s*=} $line]} { lappend found "[file tail $f]:$n" }
        }
        close $h
    }
    set found
} -result {}

cleanupTests
