# search.test -- the sizing search (tcl/search.tcl) and the op amp's use of
# it (blocks/opamp7t/size.tcl): shortfalls at and just past each goal, the
# goals with the spec's margins at every condition, no condition exempt
# whatever KNOWN_GAPS.md says, a row out of reach named with its bound and
# its design still written, make size's --listed, and monotonicity: a
# relaxed limit never turns a sized spec away, a tightened one never sizes
# a refused one.
source [file join [file dirname [info script]] helpers.tcl]

lut::characterize
block::load opamp7t
set ours [file join $::top tests cases ours]

# ---------------------------------------------------------------- the sizings
# Every sizing this file needs, at first and at once, the longest first
# (sizeall: the tests below read its cache; the command line of
# reach-step-load in the background meanwhile): the committed spec copied
# elsewhere (no-exemption; at its own path opamp7t.test sized it), lp20u
# over its whole range (same-path-any-cores, same-sizes-any-process),
# lp50u with the step load at 1 Mohm (reach-step-load-1meg), the walk's
# refused then sized specs (monotonic-*).
proc step {s row dir} {
    # dir 1 relaxes, -1 tightens: 20 % on a ratio row, 3 dB, 5 deg.
    set r [spec::row $s $row]
    set lim [dict get $r limit]
    set up [expr {([dict get $r kind] eq "max") == ($dir > 0)}]
    switch -- [dict get $r unit] {
        dB      { set lim [expr {$lim + ($up ? 3 : -3)}] }
        deg     { set lim [expr {$lim + ($up ? 5 : -5)}] }
        default { set lim [expr {$lim * ($up ? 1.2 : 1 / 1.2)}] }
    }
    dict set s row,$row limit $lim
    return $s
}
set walk {a0 gb pm noise_1mhz noise_int offset cmrr psrr_vdd psrr_vss slew idd}
set sa [shortform [spec::read [file join $ours lp50u.spec]]]
set sb [shortform [spec::read [file join $ours x-idd.spec]]]
# The walk's specs: the two bases, lp50u relaxed row by row, x-idd
# tightened row by row.
set specs [list $sa $sb]
foreach row $walk { lappend specs [step $sa $row 1] }
foreach row $walk { lappend specs [step $sb $row -1] }
set rload [list {param cl      2e-12} {param cl      5e-12} \
    {row gb          3      3 } {row gb          2      2 } \
    {row idd         50     50 } {row idd         30     30 } \
    {row slew        2      2 } {row slew        1      1 }]
set ch10k [adpole_start reach-step-load size [variant [file join $ours lp50u.spec] rload10k [concat $rload {{param step_rdc  1e6 } {param step_rdc  10e3 }}]]]
set copyspec [spec::read [variant [specpath opamp7t] copy {{block opamp7t} {block opamp7t}}]]
set lp20uspec [spec::read [file join $ours lp20u.spec]]
set rload1mspec [spec::read [variant [file join $ours lp50u.spec] rload1m $rload]]
sizeall [list $copyspec $lp20uspec $rload1mspec [lindex $specs 1] {*}[lrange $specs 13 end] \
    {*}[lrange $specs 2 12] [lindex $specs 0]]
lassign [lindex [sizeall [list $rload1mspec]] 0] code1m z1m - design1m

# ---------------------------------------------------------------- shortfall
# A goal and its two neighbours, for each kind and unit class: at the goal
# 0 (met), one step past it positive, one step inside negative.
foreach {name kind t unit past inside} {
    min-x    min 20   MHz   19.99  20.01
    max-x    max 15   nV    15.01  14.99
    min-dB   min 70   dB    69.99  70.01
    max-dB   max 70   dB    70.01  69.99
    min-deg  min 60   deg   59.99  60.01
    min-V    min 1.55 V     1.549  1.551
    max-V    max 0.1  V     0.101  0.099
} {
    test shortfall-$name "shortfall of a $kind goal in $unit: 0 at it, a miss just past, met just inside" -body {
        set g [search::goal $kind $t $unit]
        list [expr {[search::shortfall $g $t] == 0}] [expr {[search::shortfall $g $past] > 0}] \
            [expr {[search::shortfall $g $inside] < 0}]
    } -result {1 1 1}
}

test shortfall-scale {a ratio row misses by the log of the ratio; dB by 8.686 a neper, degrees by 10, volts by 0.2} -body {
    list [format %.4f [search::shortfall {min 20 MHz} 10]] [format %.4f [search::shortfall {max 15 nV} 30]] \
        [format %.4f [search::shortfall {min 70 dB} 61.314]] [format %.4f [search::shortfall {min 60 deg} 55]] \
        [format %.4f [search::shortfall {min 1.55 V} 1.45]] [search::shortfall {min 20 MHz} "no crossing"]
} -result {0.6931 0.6931 1.0000 0.5000 0.5000 5.0}

test judge-worst {judge takes each row's worst condition, sets aside what it is told, and a condition without an operating point misses every row} -body {
    set goals [dict create gb {goal {min 20 MHz}} pm {goal {min 60 deg} conds {{tt 27 1.8}}}]
    set preds [list [list {tt 27 1.8} {gb 22 pm 61}] [list {ss 125 1.8} {gb 19 pm 50}]]
    set j [search::judge $goals $preds]
    set j2 [search::judge $goals $preds gb]
    set j3 [search::judge $goals [list [list {tt 27 1.8} {error "M5 in triode"}]]]
    list [lindex [dict get $j at] 0] [dict get $j worst pm value] [format %.3f [dict get $j2 off]] \
        [dict get $j2 at] [dict get $j3 phi]
} -result {gb 61 0.051 {pm tt 27 1.8} 5.0}

# ---------------------------------------------------------------- goals
test goals-margins {the goals are the limits with the spec's margins, at every condition each row is judged at; the volt rows at their limits; vcm inside the input range} -body {
    set s [spec::read [specpath opamp7t]]
    set conds [bench::conditions $s full]
    set g [opamp7t::Goals $s $conds]
    set out {}
    foreach row {gb pm noise_1mhz a0 cmrr idd offset slew swing_hi _vcm_lo _vcm_hi} {
        lassign [dict get $g $row goal] kind t
        lappend out [list $kind [format %.4g $t]]
    }
    lappend out [llength [dict get $g gb conds]] [llength $conds]
    set out
} -result {{min 20.6} {min 62} {max 14.55} {min 71} {min 61} {max 198} {max 1.94} {min 10.31} {min 1.55} {max 0.35} {min 0.45} 45 45}


# The vcm refusal's bound and the fast model's output top, each at its edge.
proc lowtop {s row} {
    set top Inf
    dict for {c t} [opamp7t::Tops $s [bench::conditions $s full] [opamp7t::Ranges $s]] {
        set top [expr {min($top, [dict get $t $row])}]
    }
    return $top
}
test vcm-edges {vcm one millivolt under the least input-range top no sizing beats (VcmProof, the icmr_hi bound) is taken, one over is refused before any search} -body {
    set s [spec::read [file join $ours lp50u.spec]]
    set vtop [dict get [opamp7t::VcmProof $s [bench::conditions $s full]] top]
    set out {}
    foreach d {-0.001 0.001} {
        dict set s params vcm [lreplace [dict get $s params vcm] 0 0 [expr {$vtop + $d}]]
        lappend out [catch {opamp7t::VcmCheck $s [bench::conditions $s full]}]
    }
    set out
} -result {0 1}

test unreachable-edges {a swing_hi limit a millivolt above the highest output top any point gives is set aside from the start, one below is not} -body {
    set s [spec::read [file join $ours lp50u.spec]]
    set hi [lowtop $s swing_hi]
    set out {}
    foreach d {0.001 -0.001} {
        dict set s row,swing_hi limit [expr {$hi + $d}]
        lappend out [opamp7t::Unreachable $s [bench::conditions $s full] [opamp7t::Ranges $s]]
    }
    set out
} -result {swing_hi {}}

# ---------------------------------------------------------------- no exemption
test no-exemption {sizing reads no known gap: the committed spec sizes to the same outcome at its own path and copied elsewhere} -body {
    set a [spec::read [specpath opamp7t]]
    set p [variant [specpath opamp7t] copy {{block opamp7t} {block opamp7t}}]
    set b [spec::read $p]
    # Both at once (sizeall: a process each).
    set out {}
    foreach r [sizeall [list $a $b]] {
        lassign $r code z ec design
        lappend out [list $code [regsub -all {/[^ ]*opamp7t.spec} $z X]] \
            [expr {$code && $design ne "" ? [dict get $design devices] : !$code ? [dict get $z devices] : ""}]
    }
    lassign $out ra da rb db
    list [expr {$ra eq $rb}] [expr {$da eq $db && $da ne ""}] [expr {[llength [spec::gaps $a]] > 0}]
} -result {1 1 1}

test no-exemption-code {no sizing code reads KNOWN_GAPS.md} -body {
    set hits {}
    foreach f [concat [list [file join $::top tcl search.tcl]] [lsort [glob [file join $::top blocks opamp7t *.tcl]]]] {
        if {[file tail $f] in {block.tcl layout.tcl sizes.tcl}} { continue }
        set fh [open $f]; set text [read $fh]; close $fh
        if {[regexp {spec::gaps|KNOWN_GAPS|known_gaps} [regsub -all -line {^\s*#.*$} $text {}]]} { lappend hits [file tail $f] }
    }
    set hits
} -result {}


test same-path-any-cores {the search takes the same path on any machine: lp20u sized with one worker (sizeall's process) and by adpole size with four gives the same devices} -body {
    lassign [lindex [sizeall [list [spec::read [file join $ours lp20u.spec]]]] 0] code1 - - - text1
    set d [testdir same-path-4]
    file link -symbolic [file join $d lut] [file join $::top build lut]
    set ::env(ADPOLE_BUILD) $d
    set ::env(ADPOLE_JOBS) 4
    try {
        lassign [adpole size [file join $ours lp20u.spec]] code4
    } finally {
        unset ::env(ADPOLE_BUILD) ::env(ADPOLE_JOBS)
    }
    set f [open [file join $d opamp7t sizes.tcl]]; set text4 [read $f]; close $f
    set devs {}
    foreach text [list $text1 $text4] {
        lappend devs [expr {[regexp {devices \{.*?\n\}} $text m] ? $m : "no devices in the sizes file"}]
    }
    list $code1 $code4 [expr {[lindex $devs 0] eq [lindex $devs 1]}]
} -result {0 0 1}

# ---------------------------------------------------------------- memory
# Parallel runs are capped by the memory available as well as the cores:
# par's workers (and sizeall's processes) one per worker_mb of
# MemAvailable; a meminfo that cannot be read leaves the cores alone.
proc meminfo_case {text} {
    set p [file join [testdir meminfo] meminfo]
    if {$text ne "-"} { set f [open $p w]; puts -nonewline $f $text; close $f }
    set saved [expr {[info exists ::env(ADPOLE_JOBS)] ? $::env(ADPOLE_JOBS) : ""}]
    unset -nocomplain ::env(ADPOLE_JOBS)
    set ::par::meminfo $p
    set ::par::nworkers ""
    try {
        # {MB read, workers, workers the cores alone allow}
        return [list [par::AvailableMB $p] [par::workers] [expr {min(7, max(0, [util::nproc] - 1))}]]
    } finally {
        set ::par::meminfo /proc/meminfo
        set ::par::nworkers ""
        if {$saved ne ""} { set ::env(ADPOLE_JOBS) $saved }
    }
}
test mem-workers-capped {700 MB available: one worker at most; 300 MB: none (the sizing alone)} -body {
    lassign [meminfo_case "MemTotal:        2000000 kB\nMemAvailable:     716800 kB\n"] mb1 w1 n1
    lassign [meminfo_case "MemAvailable:     307200 kB\n"] mb2 w2
    list $mb1 [expr {$w1 == min(1, $n1)}] $mb2 $w2
} -result {700.0 1 300.0 0}
test mem-workers-unread {a meminfo with no MemAvailable line, a garbled one, or none: no figure, the cores alone} -body {
    lmap text [list "MemTotal: 2000000 kB\n" "MemAvailable: lots kB\n" -] {
        lassign [meminfo_case $text] mb w n
        list $mb [expr {$w == $n}]
    }
} -result {{{} 1} {{} 1} {{} 1}}

# ---------------------------------------------------------------- determinism
# The same spec gives the same sizes in a fresh process and after other
# specs in the same process, in either order (tests/size_one.tcl sizes its
# specs one after another in one process): lp20u over its whole range
# alone (sizeall's process); then after
# cl10p's and x-idd's short forms (a feasible one and a refused one); then
# before them, in the other order (these two sequences at once, a process
# each). The sizes files (as adpole size writes them) and the results
# (the sizes dict, every figure at full precision) are compared byte for
# byte, and so are the two other specs' between the two orders.
proc sizeseqs {seqs} {
    set saved [expr {[info exists ::env(ADPOLE_JOBS)] ? $::env(ADPOLE_JOBS) : ""}]
    set ::env(ADPOLE_JOBS) 1
    set chans {}
    set dirs {}
    try {
        dict for {name specs} $seqs {
            set d [testdir det-$name]
            set args {}
            set i 0
            foreach s $specs {
                set f [open [file join $d $i.spec] w]; puts -nonewline $f $s; close $f
                lappend args [file join $d $i.spec] [file join $d $i.res]
                incr i
            }
            lappend chans [open |[list [info nameofexecutable] [file join $::top tests size_one.tcl] {*}$args 2>@1] r]
            lappend dirs $d $i
        }
    } finally {
        if {$saved eq ""} { unset ::env(ADPOLE_JOBS) } else { set ::env(ADPOLE_JOBS) $saved }
    }
    # Each sequence's log read to its end; a process that fails leaves its
    # results missing (compared as "": they differ from the spec alone's).
    foreach ch $chans { read $ch; catch {close $ch} }
    # Per sequence, each spec's {result sizes-file}, as read.
    set out {}
    foreach {d n} $dirs {
        set seq {}
        for {set k 0} {$k < $n} {incr k} {
            set r {}
            foreach p [list [file join $d $k.res] [file join $d $k.res.sizes]] {
                if {![file exists $p]} { lappend r ""; continue }
                set f [open $p]; lappend r [read $f]; close $f
            }
            lappend seq $r
        }
        lappend out $seq
    }
    return $out
}
set det_a [spec::read [file join $ours lp20u.spec]]
set det_b [shortform [spec::read [file join $ours cl10p.spec]]]
set det_c [shortform [spec::read [file join $ours x-idd.spec]]]
test same-sizes-any-process {lp20u sized alone, after two other specs in one process, and before them in the other order: the same sizes file and result byte for byte; the other two the same in both orders} -body {
    lassign [lindex [sizeall [list $det_a]] 0] code z ec design sizes bounds
    set alone [list [list $code $z $ec $design $bounds] $sizes]
    lassign [sizeseqs [dict create after [list $det_b $det_c $det_a] before [list $det_a $det_c $det_b]]] after before
    lassign $after b1 c1 a1
    lassign $before a2 c2 b2
    list [expr {$sizes ne "" && !$code}] [expr {$a1 eq $alone}] [expr {$a2 eq $alone}] \
        [expr {$b1 eq $b2 && [lindex $b1 0] ne ""}] [expr {$c1 eq $c2 && [lindex $c1 0] ne ""}]
} -result {1 1 1 1 1}

# ---------------------------------------------------------------- out of reach
# The step bench's load: 30 uA, 5 pF, 2 MHz. With 10 kohm step resistors
# (no capacitors: lp50u's step_cf is 0) the output stage cannot drive the settle row's step; the
# refusal names the settle row and the resistors, and with 1 Mohm (a
# micro-power application's feedback) the settle row is met.
test reach-step-load {a spec whose step bench's 10 kohm resistors draw more than the output stage can source within the budget is refused on settle with that proof, naming the resistors; the design is still written} -body {
    lassign [adpole_finish $ch10k] code out
    list [expr {$code in {1 4}}] [regexp {adpole: (?:out of reach|not found): settle at [^;]*; proof: settle >= [Ii]nf ns at [^:]*, past the limit: settle never: the step bench's resistors \(1e\+04 ohm each, param step_rdc\) draw} $out] \
        [file exists [file join $::top build tests reach-step-load opamp7t sizes.tcl]]
} -result {1 1 1}

test reach-step-load-1meg {with the step resistors at 1 Mohm the same spec's settle row is met} -body {
    set z [expr {$code1m ? $design1m : $z1m}]
    if {$z eq ""} { return $z1m }
    dict get $z worst settle pass
} -result 1

test reach-listed {make size's --listed: a miss KNOWN_GAPS.md lists is no error, one it does not list is named (a listed row at a condition its gap does not reach too)} -body {
    set s [spec::read [specpath opamp7t]]
    set listed [cli::Unlisted $s {icmr_lo {{fs 125 1.62} {fs 125 1.98}} icmr_hi {{sf -40 1.62}}}]
    set unlisted [cli::Unlisted $s {swing_hi {{tt 27 1.8}} icmr_lo {{tt 125 1.8}} pm {{ss 27 1.62}}}]
    list $listed $unlisted
} -result {{} {{swing_hi tt 27 1.8} {icmr_lo tt 125 1.8} {pm ss 27 1.62}}}

test reach-vcm {a bench common mode above the input range's top of every sizing (its bound) is refused before any search, in one line naming vcm and the bound} -body {
    set p [variant [file join $ours lp50u.spec] vcmhigh {{param vcm     0.3 } {param vcm     0.9 }}]
    lassign [adpole size $p] code out
    list $code [llength [split $out \n]] [regexp {^adpole: infeasible: vcm 0.9 V \(param vcm, the benches' common mode\) lies above the input range's top at \S+ \S+ \S+: at most 0.[0-9]+ V for any sizing within the ranges \(icmr_hi <= VDD - VSD8 - VSG1} $out]
} -result {1 1 1}

# ---------------------------------------------------------------- monotonic
# Each row of the brief's table on lp50u relaxed a step (it still sizes),
# and on x-idd tightened a step (it is still refused); both over their
# short form (tt, ss, ff at 27 C, 1.8 V: the walk is the search's logic;
# over the whole range each takes a minute or two).
# 1 sized, 0 refused (infeasible, out of reach or not found), else the error.
set walked [lmap r [sizeall $specs] {
    lassign $r code z ec
    expr {!$code ? 1 : [lindex $ec 1] in {INFEASIBLE OUTOFREACH NOTFOUND} ? 0 : $z}
}]
test monotonic-bases {the walk's two specs: lp50u sizes, x-idd is refused} -body {
    lrange $walked 0 1
} -result {1 0}
set i 2
foreach row $walk {
    test monotonic-relax-$row "relaxing $row alone keeps lp50u sized" -body [list lindex $walked $i] -result 1
    incr i
}
# The refused spec, each row tightened (a tightened limit that sized it
# would be the search's fault).
foreach row $walk {
    test monotonic-tighten-$row "tightening $row alone keeps x-idd refused" -body [list lindex $walked $i] -result 0
    incr i
}

cleanupTests
