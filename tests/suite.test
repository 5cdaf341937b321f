# suite.test -- the sizing engine on a suite of op amp specs written from
# public designs (tests/cases/specs/, one README line each), each sized
# over its short form (CI's; make regress sizes and benches them over the
# full form): a spec expected feasible must be sized with every row
# predicted passing, the one expected infeasible refused with a proof of
# the row its '# expect:' line names; any other outcome must be listed in
# KNOWN_GAPS.md ('Suite specs not met'). The bound rule: no bound a
# refusal prints is beaten, at its condition, by the refused design or by
# any design the suite produces (nor by the committed op amp), and a bound
# planted from a stalled design's own figure is caught. The sized designs'
# loop gain is simulated at tt 27 C 1.8 V beside the full model.
source [file join [file dirname [info script]] helpers.tcl]

lut::characterize
block::load opamp7t
set suite [file join $::top tests cases specs]
set ours [file join $::top tests cases ours]

# expect path -- the spec's '# expect:' line: {feasible} or {infeasible row}.
proc expect {path} {
    set f [open $path]; set text [read $f]; close $f
    if {![regexp -line {^# expect: (.*)$} $text - e]} { error "$path: no '# expect:' line" }
    return [string trim $e]
}

# Size every spec once over its short form (a process each, one per core:
# sizeall), the infeasible ones first; keep {code result errorcode design
# sizes bounds} by name.
set sized {}
set paths [lsort [glob -directory $suite *.spec]]
set paths [concat [lmap p $paths { expr {[lindex [expect $p] 0] eq "infeasible" ? $p : [continue]} }] \
    [lmap p $paths { expr {[lindex [expect $p] 0] ne "infeasible" ? $p : [continue]} }]]
set sspecs {}
foreach path $paths { dict set sspecs [file rootname [file tail $path]] [shortform [spec::read $path]] }
foreach name [dict keys $sspecs] r [sizeall [dict values $sspecs]] { dict set sized $name $r }
set listed {}
foreach g [spec::suite_gaps [file join $::top KNOWN_GAPS.md]] {
    if {[dict get $g form] eq "short"} { dict set listed [dict get $g spec] $g }
}

test suite-size {the suite has at least twelve specs from public designs, one infeasible on purpose, each naming its source} -body {
    set n 0; set bad 0; set nosrc {}
    foreach path $paths {
        incr n
        if {[lindex [expect $path] 0] eq "infeasible"} { incr bad }
        set f [open $path]; set text [read $f]; close $f
        if {![regexp -line {^# source: \S} $text]} { lappend nosrc [file tail $path] }
    }
    list [expr {$n >= 12}] [expr {$bad >= 1}] $nosrc
} -result {1 1 {}}

# outcome name -- what the sizing of a suite spec gave: sized (every row
#   predicted passing), proof (refused, every refused row with a proof:
#   OUTOFREACH, or INFEASIBLE before any sizing), notfound, or error.
proc outcome {name} {
    lassign [dict get $::sized $name] code z ec
    if {!$code} {
        dict for {row w} [dict get $z worst] { if {![dict get $w pass]} { return "sized, but $row fails" } }
        return sized
    }
    switch -- [lindex $ec 1] {
        OUTOFREACH - INFEASIBLE { return proof }
        NOTFOUND { return notfound }
    }
    return "error: $z"
}

dict for {name r} $sized {
    set want [expect [file join $suite $name.spec]]
    set got [outcome $name]
    set ok [expr {[lindex $want 0] eq "feasible" ? $got eq "sized" : $got eq "proof"}]
    if {[lindex $want 0] eq "infeasible" && $ok} {
        # The proof names the row the spec expects, first.
        lassign $r code msg ec design sizes bounds
        set ok [expr {[regexp {^(?:infeasible|out of reach): (\S+)} $msg - row] && $row eq [lindex $want 1] &&
            ([lindex $ec 1] eq "INFEASIBLE" || ([dict exists $bounds $row] && [dict get $bounds $row proved]))}]
    }
    test suite-$name-outcome "$name: [expr {[lindex $want 0] eq "feasible" ? "sized, every row predicted passing over the short form" : "refused with a proof naming [lindex $want 1] first"}], or listed in KNOWN_GAPS.md" -body {
        if {$ok} {
            expr {[dict exists $listed $name] ? "listed in KNOWN_GAPS.md, but now [lindex $want 0] as expected: take its line out" : "ok"}
        } elseif {[dict exists $listed $name]} {
            set x ok
        } else {
            set x "$got, not listed in KNOWN_GAPS.md: [string range [lindex $r 1] 0 300]"
        }
    } -result ok
}

test suite-listed-exist {every spec KNOWN_GAPS.md lists under 'Suite specs not met' is in the suite} -body {
    lmap n [dict keys $listed] { expr {[file exists [file join $suite $n.spec]] ? [continue] : $n} }
} -result {}

test suite-bins {every sized device lies in a bin of the kit's model} -body {
    set bad {}
    dict for {name r} $sized {
        lassign $r code z
        if {!$code && [catch {bins::check_sizes $z} m]} { lappend bad "$name: $m" }
    }
    set bad
} -result {}

# ---------------------------------------------------------------- the bound rule
# The designs the suite produces (sized, or a refusal's best), and the
# committed op amp's.
set designs [dict create committed [device::read_sizes [sizespath opamp7t]]]
dict for {name r} $sized {
    lassign $r code z ec design
    if {!$code} { dict set designs $name $z } elseif {$design ne ""} { dict set designs $name $design }
}

# beatenby s bounds designs -- every printed bound (row -> {cond value kind
#   needs ...}) that a design beats at its condition, predicted under the
#   spec s by the full model, where it meets the rows the bound needs
#   (beaten, tests/helpers.tcl): a list of "row at cond: design figure vs
#   bound".
proc beatenby {s bounds designs} {
    set jobs {}; set keys {}
    dict for {row b} $bounds {
        dict for {dn z} $designs {
            lappend jobs [list opamp7t::predict $s $z {*}[dict get $b cond] full]
            lappend keys [list $row $dn]
        }
    }
    set out {}
    foreach k $keys res [par::map {block::load opamp7t} $jobs] {
        lassign $k row dn
        lassign $res code p
        if {$code} { continue }
        set b [dict get $bounds $row]
        if {[beaten $s $row $b $p]} {
            set r [expr {$row eq "vcm" ? "icmr_hi" : $row}]
            lappend out "$row at [dict get $b cond]: $dn [util::fmt [dict get $p $r] 4] beats [util::fmt [dict get $b value] 4]"
        }
    }
    return $out
}

dict for {name r} $sized {
    lassign $r code msg ec design sizes bounds
    if {![llength $bounds]} { continue }
    test suite-$name-bounds "$name: no bound its refusal prints is beaten by its own design or by any design of the suite (or the committed op amp) at the bound's condition" -body {
        beatenby [dict get $sspecs $name] $bounds $designs
    } -result {}
}

# Every bounded row of every suite design, at that design's worst condition
# for the row: the bound there (Bounds) is not beaten by the design's own
# figure (the rule on designs that meet their rows, not only on refusals).
test suite-bounds-designs {no suite design beats the bound of any bounded row at its own worst condition} -body {
    set out {}
    dict for {name z} $designs {
        if {$name eq "committed"} { continue }
        set s [dict get $sspecs $name]
        dict for {row w} [dict get $z worst] {
            set c [list [dict get $w corner] [dict get $w temp] [dict get $w vdd]]
            set b [opamp7t::Bounds $s $row {*}$c]
            if {$b eq ""} { continue }
            set p [opamp7t::predict $s $z {*}$c full]
            if {[beaten $s $row $b $p]} { lappend out "$name $row at $c: [util::fmt [dict get $p $row] 4] beats [util::fmt [dict get $b value] 4]" }
        }
    }
    set out
} -result {}

# The planted bug: a patch (tests/cases/bounds/stalled-bound.patch, on a
# copy of the tool) that takes each refused row's bound from the design's
# own worst figure (a bound taken from the design found). The copy's proofs
# for a stalled design of a 5 pF, 10 MHz, 25 nV/rtHz spec within 250 uA
# (tests/cases/bounds/) are beaten by the committed op amp's noise; the
# tool's own proofs for the same design are not.
set bdir [file join $::top tests cases bounds]
proc stalled_bounds {root} {
    set out [exec tclsh [file join $::bdir proofs.tcl] $root [file join $::top tests cases proof cl5p-10m.spec] \
        [file join $::bdir stalled-sizes.tcl] 2>@1]
    return [lindex [split [string trim $out] \n] end]
}
test suite-bounds-planted {a bound taken from a stalled design's own figure (a patch on a copy) is beaten by the committed op amp, and the tool's own bounds for that design are not} -body {
    set d [testdir suite-bounds-planted]
    foreach f {tcl blocks tech bin} { file copy [file join $::top $f] [file join $d $f] }
    file mkdir [file join $d build]
    file link -symbolic [file join $d build lut] [file join $::top build lut]
    exec patch -p1 -s -d $d < [file join $bdir stalled-bound.patch]
    set s [spec::read [file join $::top tests cases proof cl5p-10m.spec]]
    set only [dict create committed [dict get $designs committed]]
    set planted [stalled_bounds $d]
    set own [stalled_bounds $::top]
    list [dict exists $planted noise_1mhz] [expr {[llength [beatenby $s $planted $only]] > 0}] \
        [dict exists $own noise_1mhz] [beatenby $s $own $only]
} -result {1 1 1 {}}

# The tightest bound of a row over the conditions where it misses (Proof):
# the greatest of a lower bound (noise), the least of an upper one (GB),
# whichever order the conditions come in; the input range's least top
# (VcmProof) likewise.
set pspec [spec::read [file join $::top tests cases proof cl5p-10m.spec]]
set ca {tt 27 1.8}; set cb {ss 125 1.62}
test suite-proof-tightest {Proof takes the greatest noise floor and the least GB bound over the conditions, in both orders} -body {
    set na [dict get [opamp7t::Bounds $pspec noise_1mhz {*}$ca] value]
    set nb [dict get [opamp7t::Bounds $pspec noise_1mhz {*}$cb] value]
    set ga [dict get [opamp7t::Bounds $pspec gb {*}$ca] value]
    set gb [dict get [opamp7t::Bounds $pspec gb {*}$cb] value]
    set out [list [expr {$na != $nb}] [expr {$ga != $gb}]]
    foreach order [list [list $ca $cb] [list $cb $ca]] {
        set p [opamp7t::Proof $pspec noise_1mhz $order]
        lappend out [expr {[dict get $p bound value] == max($na, $nb)}]
        set p [opamp7t::Proof $pspec gb $order]
        lappend out [expr {[dict get $p bound value] == min($ga, $gb)}]
    }
    set out
} -result {1 1 1 1 1 1}
test suite-vcmproof-least {VcmProof takes the least input-range top over the conditions, in both orders} -body {
    set ta [dict get [opamp7t::Bounds $pspec icmr_hi {*}$ca] value]
    set tb [dict get [opamp7t::Bounds $pspec icmr_hi {*}$cb] value]
    set out [list [expr {$ta != $tb}]]
    foreach order [list [list $ca $cb] [list $cb $ca]] {
        lappend out [expr {[dict get [opamp7t::VcmProof $pspec $order] top] == min($ta, $tb)}]
    }
    set out
} -result {1 1 1}

# The extremes over the ranges (Extremes) and GB's bound over the Rz
# modes (GbBound): the pair's highest gm/ID, least VSG and least noise per
# current over a range of two gm/ID, in both orders, are those of the
# better choice alone; GB's bound over two modes is the greater of theirs.
proc pinned {s edits} {
    dict for {k v} $edits { dict set s choices $k $v }
    return $s
}
test suite-extremes-best {Extremes over gm/ID 10 and 22, in either order, gives the pair's gm/ID, least VSG and noise floor of 22 alone} -body {
    set c {tt 27 1.8}
    set x10 [opamp7t::Extremes [pinned $pspec {gmid_pair 10}] {*}$c]
    set x22 [opamp7t::Extremes [pinned $pspec {gmid_pair 22}] {*}$c]
    set out [list [expr {[dict get $x22 g1] > [dict get $x10 g1]}] [expr {[dict get $x22 nf1] < [dict get $x10 nf1]}] \
        [expr {[dict get $x22 vsg1] != [dict get $x10 vsg1]}]]
    foreach r {{10 22} {22 10}} {
        set x [opamp7t::Extremes [pinned $pspec [list gmid_pair $r]] {*}$c]
        lappend out [expr {[dict get $x g1] == [dict get $x22 g1] && [dict get $x nf1] == [dict get $x22 nf1]
            && [dict get $x vsg1] == min([dict get $x10 vsg1], [dict get $x22 vsg1])}]
    }
    set out
} -result {1 1 1 1 1}
test suite-gbbound-best {GB's bound over the Rz modes cancel and lhp, in either order, is the greater of each mode's alone} -body {
    set c {tt 27 1.8}
    set a [dict get [opamp7t::GbBound [pinned $pspec {rz cancel}] {*}$c] value]
    set b [dict get [opamp7t::GbBound [pinned $pspec {rz lhp}] {*}$c] value]
    set out [list [expr {$a != $b}]]
    foreach r {{cancel lhp} {lhp cancel}} {
        lappend out [expr {[dict get [opamp7t::GbBound [pinned $pspec [list rz $r]] {*}$c] value] == max($a, $b)}]
    }
    set out
} -result {1 1 1}

test suite-bounds-notables {without the tables the bounds cannot be computed: adpole size fails naming the missing table, before any sizing} -body {
    set d [testdir suite-bounds-notables]
    set ::env(ADPOLE_BUILD) $d
    try {
        lassign [adpole size [file join $suite saml21-mode1.spec]] code out
    } finally { unset ::env(ADPOLE_BUILD) }
    list $code [regexp -line {^adpole: no table for \S+ at \S+ \S+: run 'adpole characterize' first} $out] [file exists [file join $d opamp7t sizes.tcl]]
} -result {1 1 0}

# ---------------------------------------------------------------- exit codes
# adpole size: a refusal with proof exits 1, not found exits 4 (README).
set xs [lmap p $paths { expr {[lindex [expect $p] 0] eq "infeasible" ? $p : [continue]} }]
test suite-exit-proof {adpole size exits 1 on a suite spec refused with a proof (its short form), printing 'out of reach' and the row's proof} -body {
    set p [shortpath [lindex $xs 0] xshort]
    lassign [adpole size $p] code out
    list $code [regexp -line "^adpole: (?:out of reach|infeasible): [lindex [expect [lindex $xs 0]] 1] " $out] \
        [regexp {; proof: } $out]
} -result {1 1 1}
test suite-exit-notfound {adpole size exits 4 on a spec whose unmet rows have no proof (the tens-of-uA spec: not found), printing 'not found' and what was tried} -body {
    lassign [adpole size [file join $::top tests cases nocrash tens-of-ua.spec]] code out
    list $code [regexp -line {^adpole: not found: } $out] [regexp {; tried: \d+ choice sets} $out]
} -result {4 1 1}

# ---------------------------------------------------------------- loop gain
# The loop-gain bench of every sized design at tt 27 C 1.8 V.
set cond {tt 27 1.8}
dict for {name r} $sized {
    lassign $r code z
    if {$code} { continue }
    set s [dict get $sspecs $name]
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

# ---------------------------------------------------------------- explore
# explore over cl10p's short form (tests/cases/ours).
test suite-explore {adpole explore sweeps CL over a spec and draws the frontier; the table and the data file agree on which points are infeasible} -body {
    set d [testdir suite-explore]
    lassign [adpole explore [shortpath [file join $ours cl10p.spec] cl10p-short] --sweep cl --points 3 --span 8 --out $d] code out
    set f [open [file join $d explore-cl.dat]]; set dat [read $f]; close $f
    list $code [regexp -all -line {^[0-9.e+-]+ +([0-9.]+|infeasible) } $out] \
        [expr {[regexp -all -line {^[0-9.e+-]+ +infeasible} $out] == [regexp -all -line {^\S+ NaN 1$} $dat]}] \
        [regexp -all -line {^[0-9.e+-]+ \S+ \S+$} $dat] [file exists [file join $d explore-cl.png]]
} -result {0 3 1 3 1}

test suite-explore-infeasible {explore marks the points no design meets: an output bottom of 10 mV (M5's VDS(sat) alone is more) is infeasible at every CL} -body {
    set d [testdir suite-explore-infeasible]
    set p [variant [shortpath [file join $ours cl10p.spec] cl10p-short] swing10m {{row swing_lo    -      0.25 } {row swing_lo    -      0.01 }}]
    lassign [adpole explore $p --sweep cl --points 2 --span 2 --out $d] code out
    set f [open [file join $d explore-cl.dat]]; set dat [read $f]; close $f
    list $code [regexp -all -line {^[0-9.e+-]+ +infeasible} $out] [regexp -all -line {^\S+ NaN 1$} $dat] \
        [file exists [file join $d explore-cl.png]]
} -result {0 2 2 1}

# Issue 23's design: above its budget GB binds the frontier (its pair grows
# with the current at its density: 'adpole explore opamp7t --sweep idd
# --points 2 --span 2' at 2b63c31 printed 14.38 nV/rtHz at 400 uA with GB
# at 20.25 MHz at ss 125 C 1.62 V), so twice the current buys no noise.
# The frontier's figures are the fast model corrected by the full one at
# the design, held within 1 % of the full model's here.
test suite-explore-idd {explore's idd frontier on the committed op amp: at its current limit and at twice it the least noise lies within 1 % of or under the committed design's worst by the full model, never higher at twice the limit, at a condition of the full form, and half the limit is infeasible} -body {
    set d [testdir suite-explore-idd]
    lassign [adpole explore opamp7t --sweep idd --points 3 --span 2 --out $d] code out
    set s [spec::read [specpath opamp7t]]
    set z [device::read_sizes [sizespath opamp7t]]
    set conds [bench::conditions $s full]
    set worst 0.0
    foreach r [par::map {block::load opamp7t} [lmap c $conds { list opamp7t::predict $s $z {*}$c full }]] {
        set worst [expr {max($worst, [dict get [lindex $r 1] noise_1mhz])}]
    }
    set lo [regexp -line {^100 +infeasible} $out]
    set mid [regexp -line {^200 +([0-9.]+) } $out - n2]
    set hi [regexp -line {^400 +([0-9.]+) +(\S+) (\S+) (\S+) } $out - n c t v]
    list $code $lo $mid $hi [expr {$mid && $n2 <= 1.01 * $worst}] [expr {$hi && $mid && $n <= $n2}] \
        [expr {$hi && [list $c $t $v] in $conds}] [file exists [file join $d explore-idd.png]]
} -result {0 1 1 1 1 1 1 1}

test suite-explore-bad {explore refuses an unknown sweep in one line} -body {
    adpole explore [file join $ours cl10p.spec] --sweep vdd
} -result {1 {adpole: explore: --sweep must be idd, cl, gb or one of block opamp7t's choices (gmid_pair, l_pair, gmid_load, l_load, l_drv, l_src, gmid_src), not 'vdd'}}

# A choice swept (explore --sweep gmid_src): the committed spec over a
# short operating range (tt at 27 and 125 C, 1.62 V) with the range of
# gmid_src given in the copy: 16 and 17, and 40, which the pfet's tables
# do not reach (no design).
set chspec [variant [specpath opamp7t] explore-choice [list \
    {operating {corners {tt ss ff sf fs} temps {-40 27 125} vdd {1.62 1.8 1.98}}} \
    "operating {corners {tt} temps {27 125} vdd {1.62}}" \
    {choice gmid_src     {8 10 12 14 16 17 18}} {choice gmid_src     {16 17 40}}]]

test suite-explore-choice {explore sweeps a choice over its range from the committed design: one line per value (each row of --rows at its worst and where, the supply current, the rows missing their limits), 'no design' with its reason where the choices cannot be drawn; the data file holds the printed figures and marks} -body {
    set d [testdir suite-explore-choice]
    set rows {icmr_lo swing_hi}
    lassign [adpole explore $chspec --sizes [sizespath opamp7t] --sweep gmid_src --rows $rows --out $d] code out
    set f [open [file join $d explore-gmid_src.dat]]; set dat [read $f]; close $f
    set dl [lmap l [split [string trim $dat] \n] { expr {[string index $l 0] eq "#" ? [continue] : $l} }]
    set conds {{tt 27 1.62} {tt 125 1.62}}
    set lines [regexp -all -inline -line {^(?:16|17|40) .*$} $out]
    set agree 1
    foreach l $lines dl1 $dl {
        set v [lindex $l 0]
        if {[lindex $dl1 0] != $v} { set agree 0; continue }
        if {[regexp {^\S+ +no design: \S} $l]} {
            if {$dl1 ne "$v NaN NaN NaN 1"} { set agree 0 }
            continue
        }
        if {![regexp {^\S+ +(\S+) +(\S+ \S+ \S+) +(\S+) +(\S+ \S+ \S+) +(\S+) +(\S+ \S+ \S+) +(.*)$} $l - x1 c1 x2 c2 idd ci miss]} { set agree 0; continue }
        lassign $dl1 - y1 y2 others nod
        if {![relmatch [list $y1 6e-4] $x1] || ![relmatch [list $y2 6e-4] $x2] || $nod ne "NaN"} { set agree 0 }
        if {$c1 ni $conds || $c2 ni $conds || $ci ni $conds} { set agree 0 }
        set names [expr {$miss eq "all rows met" ? {} : [split [string map {", " ,} $miss] ,]}]
        set other [lmap r $names { expr {$r in $rows ? [continue] : $r} }]
        if {$others ne [lindex {NaN 1} [expr {[llength $other] > 0}]]} { set agree 0 }
    }
    list $code [lmap l $lines { lindex $l 0 }] [llength $dl] $agree \
        [regexp -line {^40 +no design: the choices cannot be drawn: gm_id = 40 is outside} $out] \
        [regexp -line {^design } $out] [file exists [file join $d explore-gmid_src.png]]
} -result {0 {16 17 40} 3 1 1 1 1}

test suite-explore-choice-bad {explore refuses, in one line and before any run: an unknown choice, a row the spec has not, sizes without the designer's point, a choice sweep of a block without one} -body {
    set d [testdir suite-explore-choice-bad]
    set z [device::read_sizes [sizespath opamp7t] opamp7t]
    dict set z choices [dict remove [dict get $z choices] point]
    device::write_sizes $z [file join $d nopoint.sizes.tcl]
    set out {}
    foreach args [list {--sweep gmid_tail} {--sweep gmid_src --rows {icmr_lo nosuch}} \
            [list --sweep gmid_src --sizes [file join $d nopoint.sizes.tcl]]] {
        lassign [adpole explore $chspec {*}$args --out $d] code msg
        lappend out $code [llength [split $msg \n]] $msg
    }
    lassign [adpole explore bod --sweep gmid_pair --out $d] code msg
    lappend out $code [llength [split $msg \n]] $msg
    list $out [glob -nocomplain -directory $d explore-*]
} -match glob -result {{1 1 {adpole: explore: --sweep must be idd, cl, gb or one of block opamp7t's choices (gmid_pair, *), not 'gmid_tail'} 1 1 {adpole: explore: --rows: the spec has no row 'nosuch' (rows: *)} 1 1 {adpole: explore: the sizes carry no point of the designer's procedure (size them again)} 1 1 {adpole: explore: --sweep must be idd, cl or gb, not 'gmid_pair' (block bod has no choice sweep)}} {}}

test suite-explore-choice-worst {a choice sweep's line and data line take each row at its worst over the conditions (icmr_lo the highest, icmr_hi the lowest, the supply current the highest, each where it lies) with the conditions in either order} -body {
    set s [spec::read $chspec]
    set a {tt 27 1.62} ; set b {tt 125 1.62}
    set pa {icmr_lo 0.08 icmr_hi 0.44 swing_hi 1.56 idd 150}
    set pb {icmr_lo 0.12 icmr_hi 0.47 swing_hi 1.54 idd 170}
    set out {}
    foreach preds [list [list $a $pa $b $pb] [list $b $pb $a $pa]] {
        lassign [cli::ChoiceLine $s {icmr_lo icmr_hi} [dict create value 16 preds $preds nopoint {}]] text dat
        lappend out $dat [regexp {^16 +0\.12 +tt 125 1\.62 +0\.44 +tt 27 1\.62 +170 +tt 125 1\.62 +swing_hi, icmr_lo, icmr_hi$} $text]
    }
    set out
} -result {{16 0.12 0.44 1 NaN} 1 {16 0.12 0.44 1 NaN} 1}

cleanupTests
