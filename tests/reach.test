# reach.test -- bench/reach.tcl (issue 23's reach of icmr_lo and swing_hi)
# without ngspice: its analyses run on the committed design; a sizes file
# without a point, a missing table and an unknown argument are one line
# and exit 1 with no report written; a bench result that is not a finite
# number is an error naming the file and the row, never a figure.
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

test reach-analysis-committed {the analyses run on the committed design from the tables and the model: both sections, each with its bound and its verdict, no simulation, nothing written} -body {
    lassign [reach {} --analysis] code out
    list $code [regexp -line {^## icmr_lo: } $out] [regexp -line {^## swing_hi: } $out] \
        [regexp -all -line {^\*\*Bound:\*\* } $out] [regexp -all -line {^\*\*Verdict:\*\* } $out] \
        [regexp -line {^Not run \(--analysis\)\.$} $out]
} -result {0 1 1 2 2 1}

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
    nan   {{gb_hz 2.5e7} {gb_hz nan}}   "*results.txt: row gb: 'gb_hz' is 'nan', not a finite number: no figure"
    inf   {{pm_deg 65} {pm_deg inf}}    "*results.txt: row pm: 'pm_deg' is 'inf', not a finite number: no figure"
    text  {{gb_hz 2.5e7} {gb_hz failed}} "*results.txt: 'gb_hz' has no number ('failed'): its measurement failed"
    gone  {{idd_a 1.5e-4} {}}       "*results.txt: no 'idd_a' (row idd)"
} {
    test reach-results-$name "a garbled loop-gain result ($name) is an error naming the file and the row, not a figure" -body {
        set d [results $name [string map $edit $good]]
        reach::Collect $spec $d [list $cond] loopgain
    } -returnCodes error -match glob -result $want
}
test reach-results-none {a run that wrote no results.txt is an error naming it} -body {
    reach::Collect $spec [results none ""] [list $cond] loopgain
} -returnCodes error -match glob -result "bench wrote no results: *results.txt"

cleanupTests
