# suite.test -- the sizing engine on a suite of specifications
# (tests/cases/specs/, one README line each): every spec is sized with the
# model over its whole operating range; a feasible one must predict every
# row passing at every condition, an infeasible one must name the row its
# '# expect:' line gives. The feasible designs' loop gain is simulated at
# tt 27 C 1.8 V and set beside the full model's prediction: GB within 5 %,
# PM within 2 deg, A0 within 1.5 dB (make regress runs every bench at
# every condition).
source [file join [file dirname [info script]] helpers.tcl]

lut::characterize
block::load opamp7t
set suite [file join $::top tests cases specs]

# expect path -- the spec's '# expect:' line: {feasible} or {infeasible row}.
proc expect {path} {
    set f [open $path]; set text [read $f]; close $f
    if {![regexp -line {^# expect: (.*)$} $text - e]} { error "$path: no '# expect:' line" }
    return [string trim $e]
}

# Size every spec once (a process each, one per core: sizeall), the
# refused ones first (their restarts make them the longest: both cores
# stay busy to the end); keep {sizes} or {error message}.
set sized {}
set paths [lsort [glob -directory $suite *.spec]]
set paths [concat [lmap p $paths { expr {[lindex [expect $p] 0] eq "infeasible" ? $p : [continue]} }] \
    [lmap p $paths { expr {[lindex [expect $p] 0] ne "infeasible" ? $p : [continue]} }]]
foreach path $paths r [sizeall [lmap path $paths { spec::read $path }]] {
    set name [file rootname [file tail $path]]
    lassign $r code z ec
    if {$code} {
        dict set sized $name [list error $z $ec]
    } else {
        dict set sized $name [list ok $z]
    }
}

test suite-size {the suite has at least ten specs, some infeasible on purpose} -body {
    set n 0; set bad 0
    dict for {name r} $sized {
        incr n
        if {[lindex [expect [file join $suite $name.spec]] 0] eq "infeasible"} { incr bad }
    }
    expr {$n >= 10 && $bad >= 2}
} -result 1

dict for {name r} $sized {
    set want [expect [file join $suite $name.spec]]
    if {[lindex $want 0] eq "feasible"} {
        test suite-$name-feasible "$name: sized, every row predicted passing at every condition" -body {
            lassign $r how z
            if {$how ne "ok"} { return "not sized: $z" }
            set bad {}
            dict for {row w} [dict get $z worst] {
                if {![dict get $w pass]} { lappend bad "$row [util::fmt [dict get $w value] 4] at [dict get $w corner] [dict get $w temp] [dict get $w vdd]" }
            }
            set bad
        } -result {}
    } else {
        test suite-$name-infeasible "$name: refused, naming [lindex $want 1] first (out of reach with the design that meets the other rows, or no design at all)" -body {
            lassign $r how msg code
            set row ""
            regexp {^(?:infeasible|out of reach): (\S+)} $msg - row
            list $how [expr {[lindex $code 1] in {INFEASIBLE OUTOFREACH}}] $row
        } -result [list error 1 [lindex $want 1]]
    }
}

test suite-bins {every sized device lies in a bin of the kit's model} -body {
    set bad {}
    dict for {name r} $sized {
        lassign $r how z
        if {$how eq "ok" && [catch {bins::check_sizes $z} m]} { lappend bad "$name: $m" }
    }
    set bad
} -result {}

# The loop-gain bench of every feasible design at tt 27 C 1.8 V.
set cond {tt 27 1.8}
dict for {name r} $sized {
    lassign $r how z
    if {$how ne "ok"} { continue }
    set s [spec::read [file join $suite $name.spec]]
    test suite-$name-loopgain "$name: the full model predicts ngspice's loop gain at tt 27C 1.8V (GB 5 %, PM 2 deg, A0 1.5 dB)" -body {
        set run [lindex [bench::run $s $z [testdir suite-$name] [dict create conditions [list $cond] benches loopgain]] 0]
        set m [dict get $run results loopgain]
        set p [dict get $run predicted]
        set out {}
        set gbm [expr {[dict get $m gb_hz] * 1e-6}]
        if {abs([dict get $p gb] / $gbm - 1) > 0.05} { lappend out "GB [util::fmt [dict get $p gb] 4] / [util::fmt $gbm 4] MHz" }
        if {abs([dict get $p pm] - [dict get $m pm_deg]) > 2} { lappend out "PM [util::fmt [dict get $p pm] 4] / [util::fmt [dict get $m pm_deg] 4] deg" }
        if {abs([dict get $p a0] - [dict get $m a0_db]) > 1.5} { lappend out "A0 [util::fmt [dict get $p a0] 4] / [util::fmt [dict get $m a0_db] 4] dB" }
        set out
    } -result {}
}

# explore over cl10p's short form (see shortform).
test suite-explore {adpole explore sweeps CL over a spec and draws the frontier; the table and the data file agree on which points are infeasible} -body {
    set d [testdir suite-explore]
    lassign [adpole explore [shortpath [file join $suite cl10p.spec] cl10p-short] --sweep cl --points 3 --span 8 --out $d] code out
    set f [open [file join $d explore-cl.dat]]; set dat [read $f]; close $f
    list $code [regexp -all -line {^[0-9.e+-]+ +([0-9.]+|infeasible) } $out] \
        [expr {[regexp -all -line {^[0-9.e+-]+ +infeasible} $out] == [regexp -all -line {^\S+ NaN 1$} $dat]}] \
        [regexp -all -line {^[0-9.e+-]+ \S+ \S+$} $dat] [file exists [file join $d explore-cl.png]]
} -result {0 3 1 3 1}

test suite-explore-infeasible {explore marks the points no design meets: an output bottom of 10 mV (M5's VDS(sat) alone is more) is infeasible at every CL} -body {
    set d [testdir suite-explore-infeasible]
    set p [variant [shortpath [file join $suite cl10p.spec] cl10p-short] swing10m {{row swing_lo    -      0.25 } {row swing_lo    -      0.01 }}]
    lassign [adpole explore $p --sweep cl --points 2 --span 2 --out $d] code out
    set f [open [file join $d explore-cl.dat]]; set dat [read $f]; close $f
    list $code [regexp -all -line {^[0-9.e+-]+ +infeasible} $out] [regexp -all -line {^\S+ NaN 1$} $dat] \
        [file exists [file join $d explore-cl.png]]
} -result {0 2 2 1}

test suite-explore-idd {explore's idd frontier on the committed op amp: at twice its current limit the least noise lies at or under the committed design's worst by the full model, at a condition of the full form, and half the limit is infeasible} -body {
    set d [testdir suite-explore-idd]
    lassign [adpole explore opamp7t --sweep idd --points 2 --span 2 --out $d] code out
    set s [spec::read [specpath opamp7t]]
    set z [device::read_sizes [sizespath opamp7t]]
    set conds [bench::conditions $s full]
    set worst 0.0
    foreach r [par::map {block::load opamp7t} [lmap c $conds { list opamp7t::predict $s $z {*}$c full }]] {
        set worst [expr {max($worst, [dict get [lindex $r 1] noise_1mhz])}]
    }
    set lo [regexp -line {^100 +infeasible} $out]
    set hi [regexp -line {^400 +([0-9.]+) +(\S+) (\S+) (\S+) } $out - n c t v]
    list $code $lo $hi [expr {$hi && $n <= $worst}] [expr {$hi && [list $c $t $v] in $conds}] [file exists [file join $d explore-idd.png]]
} -result {0 1 1 1 1 1}

test suite-explore-bad {explore refuses an unknown sweep in one line} -body {
    adpole explore [file join $suite cl10p.spec] --sweep vdd
} -result {1 {adpole: explore: --sweep must be idd, cl or gb, not 'vdd'}}

cleanupTests
