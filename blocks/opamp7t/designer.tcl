# designer.tcl -- the designer's procedure for the 7T op amp, at the worst
# condition (EE 435 Lecture 14 Two-Stage Op Amp Design, "Basic Two-Stage
# Miller Compensated Op Amp" and "Pole Analysis of Internally
# Miller-Compensated Two-Stage Op Amps").
#
# The choices (gm/ID and L of each device, Rz's mode or factor) are a
# designer's: each is searched over its range (the spec's list, or the tech
# file's), or pinned by the spec (one value). For one set of choices the
# currents and Cc are solved for, in the lecture's order, at every
# condition where a row binds:
#   - the tail from the noise floor (the density's square, the integrated
#     noise's and the offset's variance fall as 1/I at a fixed gm/ID: the
#     load's noise factor and flicker from the tables, as the fast model
#     has them), the budget the least;
#   - Cc from GB = gm1/Cc at its slowest condition and from the slew
#     (tail >= SR Cc);
#   - the second stage's current from the phase margin (p2 = gm5/C2 with
#     the mirror's pole, the zero and Rz), the slew (M6's current against
#     CL) and the settling, the least that meets them;
#   - the tail scanned upwards from the noise floor, the least supply
#     current kept.
# Every device scales with its current at a fixed gm/ID and L: one
# operating point per choice set and condition (Ref) gives every current
# and Cc (Scaled), so the fast model is solved at every binding condition
# in microseconds. The choices move one at a time to the value that lowers
# the least current (Descend). The full model then judges the design at
# every condition and corrects the fast model there (a difference for dB,
# degrees and volts, a ratio otherwise), and the procedure runs again from
# the design: a fixed count of rounds.

namespace eval opamp7t {
    # Reference operating points: {context choices condition} -> {b isl}.
    variable refat
    array set refat {}
    # Solutions of choice sets (Try), by their arguments.
    variable tried
    array set tried {}
    # The procedure's designer defaults, where a choice has a range: the
    # start of the descent (the nearest value of the range).
    variable start_choice {g1 14 l1 1 g3 7 l3 2 l5 0.5 l6 1 g6 12 rz cancel}
    # The point's variables and the spec's choices that set their ranges.
    variable choicevars {g1 gmid_pair l1 l_pair g3 gmid_load l3 l_load l5 l_drv l6 l_src g6 gmid_src}
}

# opamp7t::Ranges s -- the choices' ranges: var -> values. A choice the
#   spec gives as a list is its range; one value pins it; absent, the tech
#   file's range (search section). rz: the spec's modes or factors (none,
#   cancel, lhp, or f: Rz = f/gm5), else the tech file's.
proc opamp7t::Ranges {s} {
    variable choicevars
    set sp {}
    foreach {v ch} $choicevars {
        set vals [spec::choice $s $ch [tech::get search $ch]]
        dict set sp $v [lsort -real -unique $vals]
    }
    dict set sp rz [spec::choice $s rz [tech::get search rz]]
    return $sp
}

# opamp7t::Pins s -- the choices the spec pins (one value): var -> {choice
#   value reason}.
proc opamp7t::Pins {s} {
    variable choicevars
    set out {}
    foreach {v ch} [concat $choicevars {rz rz}] {
        if {[dict exists $s choices $ch] && [llength [dict get $s choices $ch]] == 1} {
            dict set out $v [list $ch [dict get $s choices $ch] [spec::choice_reason $s $ch]]
        }
    }
    return $out
}

# opamp7t::Ref s ch conds -- a choice set's reference design (Realize at a
#   reference tail and second-stage current, 20 x ibias each, Cc 2 pF) and
#   its operating point at each condition (Bias, SlewTail): a dict z, k, m
#   (the reference's currents in ibias units), gm5 (M5's gm per unit of m
#   at the design corner, as Realize sizes Rz by it), rz, cl, and at:
#   cond -> {b isl}. An error (RANGE, INFEASIBLE) when the choices cannot
#   be drawn.
proc opamp7t::Ref {s ch conds {dcmap {}}} {
    variable refat
    set x [dict merge $ch {k 20 m 20 cc 2e-12}]
    set z [Realize $s $x]
    set ib [dict get $z bias ibias]
    set ref [dict create z $z k [expr {[dict get $z bias itail] / $ib}] m [expr {[dict get $z bias i5] / $ib}] \
        gm5 [expr {[dict get $z choices gmid_drv] * $ib}] rz [dict get $ch rz] cl [spec::param $s cl] \
        ibias $ib at {}]
    # The area's parts (Area): the gates that scale with the tail (the pair,
    # the load, the tail) and with the second stage (M5, M6), the bias
    # diode's, and Rz's strips (as 1/gm5: with 1/m).
    set ag1 0.0; set ag2 0.0
    foreach n {M1 M2 M3 M4 M8} { set ag1 [expr {$ag1 + [dict get $z devices $n w] * [dict get $z devices $n l]}] }
    foreach n {M5 M6} { set ag2 [expr {$ag2 + [dict get $z devices $n w] * [dict get $z devices $n l]}] }
    set ares 0.0
    if {[dict exists $z devices Rz]} {
        set dr [dict get $z devices Rz]
        set ares [expr {[dict get $dr mult] * ([dict get $dr w] + 2) * ([dict get $dr l] + 4)}]
    }
    # The least currents whose devices can be drawn: M5 no narrower than
    # its bin allows (it scales with m), the pair and the load in fours of
    # fingers no narrower than theirs (they scale with k).
    set w5 [expr {[dict get $z devices M5 w] / [dict get $ref m]}]
    set w1 [expr {[dict get $z devices M1 w] / [dict get $ref k]}]
    set w3 [expr {[dict get $z devices M3 w] / [dict get $ref k]}]
    dict set ref mmin [expr {max(1, int(ceil(1.05 * [bins::min_width nfet_01v8 [dict get $ch l5]] / $w5)))}]
    dict set ref kmin [expr {max(2, int(ceil(4.2 * [bins::min_width pfet_01v8 [dict get $ch l1]] / $w1)),
        int(ceil(4.2 * [bins::min_width nfet_01v8 [dict get $ch l3]] / $w3)))}]
    dict set ref area [list $ag1 $ag2 [expr {[dict get $z devices M7 w] * [dict get $z devices M7 l]}] $ares]
    # The operating point does not see Rz: keyed without it.
    set key [list [Context $s] [dict remove $ch rz]]
    foreach c $conds {
        if {![info exists refat([list $key $c])]} {
            lassign $c corner temp vdd
            set b [Bias $s $z $corner $temp $vdd]
            dict set b ibias $ib
            set refat([list $key $c]) [list $b [SlewTail $s $z $b $corner $temp $vdd]]
        }
        dict set ref at $c $refat([list $key $c])
    }
    # The swing's and the input range's ends by the DC bench's own walks
    # (the full model's Dc) where they bind (dcconds): they do not scale
    # with the currents, and the lecture's VDS(sat) misses where the
    # pair's and the sources' output conductance ends them (125 C).
    dict for {c rows} $dcmap {
        if {$c ni $conds} { continue }
        set rows [lsort -unique $rows]
        if {![info exists refat([list $key $c dc $rows])]} {
            lassign $c corner temp vdd
            if {[catch {Dc $s $z $corner $temp $vdd 0 $rows} dc o]} {
                if {[lindex [dict get $o -errorcode] 0] ne "ADPOLE"} { return -options $o $dc }
                set refat([list $key $c dc $rows]) {}
            } else {
                set refat([list $key $c dc $rows]) [dict filter $dc key {*}$rows]
            }
        }
        if {[llength $refat([list $key $c dc $rows])]} { dict set ref dc $c $refat([list $key $c dc $rows]) }
    }
    return $ref
}

# opamp7t::Scale op f -- a device's operating point at f times its current
#   and width (gm/ID, L and the voltages kept).
proc opamp7t::Scale {op f} {
    foreach key {gm go cgg a w} { dict set op $key [expr {[dict get $op $key] * $f}] }
    return $op
}

# opamp7t::Scaled s ref k m cc c corr -- the fast model (Lecture) of the
#   choice set's design with the tail k x ibias, the second stage m x
#   ibias and Cc at condition c, from the reference's operating point
#   scaled; corrected by corr (cond -> row -> {full fast}: Correct). With
#   _vcm_lo and _vcm_hi as Predicted has them.
proc opamp7t::Scaled {s ref k m cc c corr} {
    set fk [expr {double($k) / [dict get $ref k]}]
    set fm [expr {double($m) / [dict get $ref m]}]
    lassign [dict get $ref at $c] b isl
    foreach n {M1 M3 M8} { dict set b $n [Scale [dict get $b $n] $fk] }
    foreach n {M5 M6} { dict set b $n [Scale [dict get $b $n] $fm] }
    dict set b itail [expr {[dict get $b itail] * $fk}]
    dict set b i1 [expr {[dict get $b i1] * $fk}]
    dict set b i5 [expr {[dict get $b i5] * $fm}]
    set rz [rz_for [dict get $ref rz] [expr {[dict get $ref gm5] * $m}] $cc [dict get $ref cl]]
    lassign $c corner temp vdd
    set p [Lecture $s $b $cc $rz [expr {$temp + 273.15}] $vdd [expr {$isl * $fk}]]
    dict unset p _aux
    lassign [dict get $ref area] ag1 ag2 ag7 ares
    set mim [tech::get passives cap_mim_m3_1]
    set dcc [CcDevice $cc]
    set amim [expr {[dict get $dcc mult] * pow([dict get $dcc w] + [dict get $mim dw_um] + 2, 2)}]
    dict set p area [expr {[spec::choice $s area_overhead 4] * ($ag1 * $fk + $ag2 * $fm + $ag7 + $amim + $ares / $fm) * 1e-6}]
    if {[dict exists $corr $c]} { set p [Correct $p [dict get $corr $c]] }
    if {[dict exists $ref dc $c]} { set p [dict merge $p [dict get $ref dc $c]] }
    dict set p _vcm_lo [dict get $p icmr_lo]
    dict set p _vcm_hi [dict get $p icmr_hi]
    return $p
}

# opamp7t::Verdict goals preds aside -- search::judge's verdict with F, the
#   sum over every row and condition of the misses (a thousandth for the
#   rows in aside): 0 when every row meets its goal everywhere. Summed, not
#   the worst: a row that misses at a condition no design reaches still
#   counts its misses elsewhere.
proc opamp7t::Verdict {goals preds aside} {
    set e [search::judge $goals $preds $aside]
    set f 0.0
    foreach cp $preds {
        lassign $cp c p
        if {[lindex $p 0] eq "error"} { set f [expr {$f + 5.0 * [dict size $goals]}]; continue }
        dict for {row g} $goals {
            if {![dict exists $p $row] || ([dict exists $g conds] && $c ni [dict get $g conds])} { continue }
            set sh [search::shortfall [dict get $g goal] [dict get $p $row]]
            if {$sh <= 0} { continue }
            if {[dict exists $g weight]} { set sh [expr {$sh * [dict get $g weight]}] }
            set f [expr {$f + ($row in $aside ? 1e-3 * $sh : $sh)}]
        }
    }
    dict set e F $f
    return $e
}

# opamp7t::Better a b -- 1 when the solution a beats b: (designs the full
#   model judged) the fewer rows missing their limits, then the smaller sum
#   of misses of the goals, then (both meeting every goal) the lower cost.
proc opamp7t::Better {a b} {
    if {$b eq ""} { return 1 }
    # The full model's designs: the fewer rows missing their limits first.
    if {[dict exists $a nmiss] && [dict exists $b nmiss] && [dict get $a nmiss] != [dict get $b nmiss]} {
        return [expr {[dict get $a nmiss] < [dict get $b nmiss]}]
    }
    set fa [dict get $a F]; set fb [dict get $b F]
    if {$fa > 1e-12 || $fb > 1e-12} {
        if {$fa != $fb && !($fa < Inf && $fb < Inf && abs($fa - $fb) <= 1e-9)} { return [expr {$fa < $fb}] }
    }
    return [expr {[dict get $a cost] < [dict get $b cost]}]
}

# opamp7t::Solve s ref goals conds corr aside -- the currents and Cc for a
#   choice set (see the file's head) judged at conds: a dict k m cc F
#   cost (the supply current at its worst condition, A) and e (the
#   verdict).
proc opamp7t::Solve {s ref goals conds corr aside} {
    set ib [dict get $ref ibias]
    set kr [dict get $ref k]; set mr [dict get $ref m]
    # The budget: at every condition the tail's, the second stage's and
    # ibias within the supply current's goal.
    set idd Inf
    if {[dict exists $goals idd] && "idd" ni $aside} { set idd [expr {[lindex [dict get $goals idd goal] 1] * 1e-6}] }
    set base [Scaled $s $ref $kr $mr 2e-12 [lindex $conds 0] $corr]
    # The rows that scale as 1/sqrt(I1) at a fixed gm/ID (the thermal floor,
    # flicker and offset: the areas grow with the current): the least tail.
    set kn [dict get $ref kmin]
    set mlo [dict get $ref mmin]
    set pre {}
    foreach c $conds {
        set p [Scaled $s $ref $kr $mr 2e-12 $c $corr]
        lappend pre [list $c $p]
        foreach row {noise_1mhz noise_int offset} {
            if {![dict exists $goals $row] || $row in $aside || ![dict exists $p $row]} { continue }
            set t [lindex [dict get $goals $row goal] 1]
            set kn [expr {max($kn, $kr * pow([dict get $p $row] / $t, 2))}]
        }
    }
    # Each condition's tail and second-stage current per unit.
    set per {}
    foreach c $conds {
        lassign [dict get $ref at $c] b
        lappend per [list [expr {[dict get $b itail] / $kr}] [expr {[dict get $b i5] / $mr}]]
    }
    set mrows [lmap r {pm gb slew settle} { expr {[dict exists $goals $r] && $r ni $aside ? $r : [continue]} }]
    set best ""
    set k0 [expr {int(ceil($kn - 1e-6))}]
    set ks {}
    foreach f {1 1.15 1.35 1.7} { lappend ks [expr {max(2, int(ceil($k0 * $f - 1e-6)))}] }
    set ks [lsort -integer -unique $ks]
    # The most tail the budget leaves room for (the second stage at its
    # least): where the noise floor asks for more, the tails under it.
    set kcap 100000
    foreach pc $per {
        lassign $pc ut u5
        if {$idd ne "Inf"} { set kcap [expr {min($kcap, int(floor(($idd - $ib - $mlo * $u5) / $ut + 1e-9)))}] }
    }
    set asideS $aside
    if {$k0 > $kcap} {
        # The rows of the noise floor are out of reach within the budget:
        # the other rows met first, then these as near as the tail allows
        # (they weigh a thousandth: the largest tail that meets the rest).
        set ks [lsort -integer -unique -decreasing [lmap f {1 0.9 0.8 0.7 0.6 0.5} { expr {max([dict get $ref kmin], int(floor($kcap * $f)))} }]]
        lappend asideS noise_1mhz noise_int offset
    }
    # Where none of these meets every row, larger tails too (a starved or
    # slow first stage), up to four times.
    set more [lsort -integer -unique [lmap f {2 2.5 3 4} { expr {max(2, int(ceil($k0 * $f - 1e-6)))} }]]
    while {[llength $ks]} {
        set ks [lassign $ks k]
        if {![llength $ks] && [llength $more] && ($best eq "" || [dict get $best F] > 0)} {
            set ks $more; set more {}
        }
        # The most the second stage may take within the budget.
        set mmax 400
        foreach pc $per {
            lassign $pc ut u5
            set mmax [expr {min($mmax, int(floor(($idd - $ib - $k * $ut) / $u5 + 1e-9)))}]
        }
        if {$mmax < $mlo} {
            if {$best ne ""} { break }
            set mmax $mlo
        }
        # The first tail from a guess (two passes); the next from the last
        # one's Cc, scaled with gm1, and its second stage (one pass).
        if {$best eq ""} {
            set cc 2e-12
            set m [expr {min($mmax, max($mlo, $k))}]
            set passes 2
        } else {
            set cc [expr {[dict get $last cc] * $k / double([dict get $last k])}]
            set m [expr {max($mlo, min($mmax, [dict get $last m]))}]
            set passes 1
        }
        for {set it 0} {$it < $passes} {incr it} {
            # Cc: the largest that keeps GB at every condition, GB falling
            # as 1/Cc; where the slew misses with the second stage at its
            # most, the tail's slew (Itail/Cc) binds: Cc lower by the miss.
            if {"gb" in $mrows} {
                set t [lindex [dict get $goals gb goal] 1]
                for {set j 0} {$j < 2} {incr j} {
                    set f Inf
                    foreach c $conds { set f [expr {min($f, [dict get [Scaled $s $ref $k $m $cc $c $corr] gb] / $t)}] }
                    set cc [expr {min(50e-12, max(0.05e-12, $cc * $f))}]
                }
            }
            if {"pm" in $mrows} {
                # Stability first: where the second stage at its most
                # leaves the phase margin short at this Cc (a GB past reach
                # drove it down), Cc up until it does not (GB then misses).
                set ok [list apply {{s ref k m conds corr goal cc} {
                    foreach c $conds {
                        if {[search::shortfall $goal [dict get [opamp7t::Scaled $s $ref $k $m $cc $c $corr] pm]] > 0} { return 0 }
                    }
                    return 1
                }} $s $ref $k $mmax $conds $corr [dict get $goals pm goal]]
                if {![{*}$ok $cc] && [{*}$ok 50e-12]} {
                    set lo $cc; set hi 50e-12
                    for {set j 0} {$j < 7} {incr j} {
                        set mid [expr {sqrt($lo * $hi)}]
                        if {[{*}$ok $mid]} { set hi $mid } else { set lo $mid }
                    }
                    set cc $hi
                }
            }
            if {"slew" in $mrows} {
                set t [lindex [dict get $goals slew goal] 1]
                set f 1.0
                foreach c $conds {
                    set v [dict get [Scaled $s $ref $k $mmax $cc $c $corr] slew]
                    if {$v >= $t} { continue }
                    # Only where the tail's slew binds (it doubles at half Cc).
                    set v2 [dict get [Scaled $s $ref $k $mmax [expr {$cc / 2}] $c $corr] slew]
                    if {$v > 0 && $v2 > 1.5 * $v} { set f [expr {min($f, max(0.5, $v / $t))}] }
                }
                set cc [expr {max(0.05e-12, $cc * $f)}]
            }
            if {"settle" in $mrows} {
                # Where the settling misses with the second stage at its
                # most and a smaller Cc settles faster, Cc lower by the miss.
                set t [lindex [dict get $goals settle goal] 1]
                set f 1.0
                foreach c $conds {
                    set v [dict get [Scaled $s $ref $k $mmax $cc $c $corr] settle]
                    if {$v <= $t} { continue }
                    set v2 [dict get [Scaled $s $ref $k $mmax [expr {0.8 * $cc}] $c $corr] settle]
                    if {$v2 > 0 && $v2 < $v} { set f [expr {min($f, max(0.7, $t / $v))}] }
                }
                set cc [expr {max(0.05e-12, $cc * $f)}]
            }
            # The second stage: the least current that meets the phase
            # margin, GB, the slew and the settling at every condition
            # where its most does (and comes as near where it does not).
            # ok m: 1 when no row at no condition falls shorter than at the
            # most (top: each one's shortfall there); the first miss ends it.
            set top {}
            foreach c $conds {
                set p [Scaled $s $ref $k $mmax $cc $c $corr]
                foreach row $mrows { lappend top [expr {max(0.0, [search::shortfall [dict get $goals $row goal] [dict get $p $row]]) + 1e-6}] }
            }
            set ok [list apply {{s ref k cc conds corr goals rows top m} {
                set i 0
                foreach c $conds {
                    set p [opamp7t::Scaled $s $ref $k $m $cc $c $corr]
                    foreach row $rows {
                        if {[search::shortfall [dict get $goals $row goal] [dict get $p $row]] > [lindex $top $i]} { return 0 }
                        incr i
                    }
                }
                return 1
            }} $s $ref $k $cc $conds $corr $goals $mrows $top]
            # Bracketed from the last m when it has one, else from 0.
            set lo [expr {$mlo - 1}]; set hi $mmax
            if {$m >= $mlo && $m < $mmax} {
                if {[{*}$ok $m]} {
                    set hi $m
                    set d 1
                    while {$hi - $d >= $mlo && [{*}$ok [expr {$hi - $d}]]} { set hi [expr {$hi - $d}]; set d [expr {2 * $d}] }
                    set lo [expr {max($mlo - 1, $hi - $d)}]
                } else {
                    set lo $m
                }
            }
            while {$hi - $lo > 1} {
                set mid [expr {($lo + $hi) / 2}]
                if {$mid >= $mlo && [{*}$ok $mid]} { set hi $mid } else { set lo $mid }
            }
            set m $hi
        }
        set preds [lmap c $conds { list $c [Scaled $s $ref $k $m $cc $c $corr] }]
        set e [Verdict $goals $preds $asideS]
        dict set e preds $preds
        # The cost: the supply current at its worst condition (choice cost
        # area: the area).
        set key [expr {[spec::choice $s cost current] eq "area" ? "area" : "idd"}]
        set cost 0.0
        foreach cp $preds { set cost [expr {max($cost, [dict get [lindex $cp 1] $key])}] }
        set sol [dict create k $k m $m cc $cc F [dict get $e F] cost $cost e $e]
        set last $sol
        if {[Better $sol $best]} { set best $sol }
    }
    return $best
}

# opamp7t::Try s ch goals conds corr aside -- a choice set solved (Ref,
#   Solve) with its choices: the solution dict and ch; a choice set that
#   cannot be drawn is no solution ("").
proc opamp7t::Try {s ch goals conds corr aside} {
    variable tried
    # Keyed by all a solution depends on: the spec's params and choices
    # (two specs of one process may share their goals), the choices, goals,
    # conditions, corrections and the rows set aside.
    set key [list [dict get $s params] [dict get $s choices] $ch $goals $conds $corr $aside]
    if {[info exists tried($key)]} { return $tried($key) }
    if {[array size tried] > 2000} { array unset tried }
    set tried($key) [TryNew $s $ch $goals $conds $corr $aside]
    return $tried($key)
}

proc opamp7t::TryNew {s ch goals conds corr aside} {
    variable solved
    incr solved
    if {[catch {Ref $s $ch $conds [expr {[dict exists $corr _dc] ? [dict get $corr _dc] : {}}]} ref o]} {
        if {[lindex [dict get $o -errorcode] 0] ne "ADPOLE"} { return -options $o $ref }
        return ""
    }
    set sol [Solve $s $ref $goals $conds $corr $aside]
    if {$sol eq ""} { return "" }
    dict set sol ch $ch
    return $sol
}

# opamp7t::Descend s ranges best goals conds corr aside ?trace? -- the
#   choices moved one at a time, each to the value of its range (its
#   neighbours, then the next ones out) whose solution is better (Better), until no
#   move helps or three passes; best is the solution to start from.
proc opamp7t::Descend {s ranges best goals conds corr aside {trace 0} {passes 3} {far 1}} {
    for {set pass 0} {$pass < $passes} {incr pass} {
        set moved 0
        foreach v {g1 l1 g3 l3 l5 l6 g6 rz} {
            set vals [dict get $ranges $v]
            if {[llength $vals] < 2} { continue }
            set cur [dict get $best ch $v]
            set i [lsearch -exact $vals $cur]
            if {$i < 0} { set i 0 }
            # The neighbours, then (when neither helps) the next ones out.
            set moved1 0
            foreach j [list [expr {$i - 1}] [expr {$i + 1}] [expr {$i - 2}] [expr {$i + 2}]] {
                if {$j < 0 || $j >= [llength $vals] || (($moved1 || !$far) && abs($j - $i) > 1)} { continue }
                set ch [dict replace [dict get $best ch] $v [lindex $vals $j]]
                set sol [Try $s $ch $goals $conds $corr $aside]
                if {$sol ne "" && [Better $sol $best]} {
                    set moved1 1
                    if {$trace} { puts [format "  %s %s -> %s: F %.4f idd %.1f uA (k %d m %d Cc %.3g)" $v $cur [lindex $vals $j] \
                        [dict get $sol F] [dict get $sol cost] [dict get $sol k] [dict get $sol m] [dict get $sol cc]] }
                    set best $sol
                    set moved 1
                    break
                }
            }
        }
        if {!$moved} { break }
    }
    return $best
}

# opamp7t::Binding e ?n? -- the conditions where each row of a verdict is
#   worst, and its next n-1 worst: from e's preds and the goals.
proc opamp7t::Binding {goals preds {n 1}} {
    set out {}
    dict for {row g} $goals {
        set l {}
        foreach cp $preds {
            lassign $cp c p
            if {[lindex $p 0] eq "error"} { lappend out $c; continue }
            if {![dict exists $p $row]} { continue }
            if {[dict exists $g conds] && $c ni [dict get $g conds]} { continue }
            lappend l [list [search::shortfall [dict get $g goal] [dict get $p $row]] $c]
        }
        foreach x [lrange [lsort -real -decreasing -index 0 $l] 0 [expr {$n - 1}]] { lappend out [lindex $x 1] }
    }
    return [lsort -unique $out]
}

# opamp7t::Start0 s ranges ?from? -- the descent's first choices: each
#   pinned one, else the value of its range nearest the designer's default
#   (start_choice), or a sized design's (from: its point).
proc opamp7t::Start0 {s ranges {from ""}} {
    variable start_choice
    set ch {}
    dict for {v vals} $ranges {
        set want [dict get $start_choice $v]
        if {$from ne "" && [dict exists $from $v]} { set want [dict get $from $v] }
        if {$want in $vals} { dict set ch $v $want; continue }
        if {$v eq "rz" || ![string is double -strict $want]} { dict set ch $v [lindex $vals 0]; continue }
        set best [lindex $vals 0]
        foreach x $vals { if {abs($x - $want) < abs($best - $want)} { set best $x } }
        dict set ch $v $best
    }
    return $ch
}

# opamp7t::Design s goals conds aside corr ?ch0? ?trace? -- the fast
#   model's design over the range: the choice set ch0 (Start0) solved at
#   every condition, the choices descended at the conditions where some row
#   binds (Binding), the result judged again at every condition, the
#   binding conditions grown and the descent repeated where a row binds
#   elsewhere (three times at most). Returns the solution (Solve's dict
#   with ch), its verdict e over every condition.
proc opamp7t::Design {s ranges goals conds aside corr ch0 {trace 0}} {
    set best [Try $s $ch0 $goals $conds $corr $aside]
    if {$best eq ""} {
        # The first choices cannot be drawn: the first of their neighbours
        # that can.
        foreach v {l1 l3 l5 l6 g1 g3 g6} {
            foreach x [dict get $ranges $v] {
                set best [Try $s [dict replace $ch0 $v $x] $goals $conds $corr $aside]
                if {$best ne ""} { break }
            }
            if {$best ne ""} { break }
        }
        if {$best eq ""} { util::die "not found: no choice of the ranges near the designer's start can be drawn" NOTFOUND }
    }
    set bind [Binding $goals [dict get $best e preds]]
    for {set round 0} {$round < 3} {incr round} {
        if {$trace} { puts "descent at [llength $bind] binding conditions: [join [lmap c $bind { join $c / }] {, }]" }
        set best [Descend $s $ranges [Try $s [dict get $best ch] $goals $bind $corr $aside] $goals $bind $corr $aside $trace]
        set all [Try $s [dict get $best ch] $goals $conds $corr $aside]
        set more [lsort -unique [concat $bind [Binding $goals [dict get $all e preds]]]]
        set best $all
        if {[llength $more] == [llength $bind]} { break }
        set bind $more
    }
    return $best
}

# opamp7t::Procedure s goals conds opts -- the designer's procedure (see
#   the file's head), a fixed count of rounds (choice rounds, 4): the fast
#   model's design over the range (Design) in the first, the choices
#   descended again from it in the second, the currents and Cc alone in
#   the others; each realized as sizes and judged by the full model (where
#   some row binds, then at every condition; every condition in the first
#   and the last round), whose word corrects the fast model condition by
#   condition for the next round, and tightens the fast model's goal of a
#   row it missed. Ends when the full model meets every row the fast one
#   met. Rows no point of the ranges meets (Unreachable) are set aside from
#   the start. Returns the design judged at every condition that misses
#   the fewest rows, then the least (Better): a dict point (the choices,
#   k, m, cc), sizes, eval (the full model's verdict: search::judge's dict
#   with preds), preds, rounds, aside, out (the rows missing their goals).
proc opamp7t::Procedure {s goals conds opts} {
    set trace [expr {[dict exists $opts trace] && [dict get $opts trace]}]
    set corr0 [expr {[dict exists $opts corrections] ? [dict get $opts corrections] : {}}]
    set ranges [Ranges $s]
    set aside0 [Unreachable $s $conds $ranges]
    set ch0 [Start0 $s $ranges [expr {[dict exists $opts from] ? [FromSizes $s [dict get $opts from]] : ""}]]
    set ctx [dict create goals $goals predict [list opamp7t::Predicted $s $corr0] setup {block::load opamp7t}]
    # The conditions where the swing's and the input range's ends bind
    # (the first choices' worst by the lecture's figures, then the full
    # model's worst of each round's design): there every choice set's DC
    # rows come from the DC bench's walks (Ref).
    set vrows [lmap r {swing_lo swing_hi icmr_lo icmr_hi _vcm_lo _vcm_hi} { expr {[dict exists $goals $r] ? $r : [continue]} }]
    set first [Try $s $ch0 $goals $conds {} $aside0]
    set vmap [expr {$first eq "" ? {} : [DcMap $goals $vrows [dict get $first e preds] {}]}]
    set corr [dict create _dc $vmap]
    set best ""
    # The fast model's goals: the rows' goals, tightened where the full
    # model missed what the corrected fast one met (Tighten).
    set gf $goals
    set n [spec::choice $s rounds 4]
    for {set r 1} {$r <= $n} {incr r} {
        set aside $aside0
        if {$r == 1} {
            set sol [Design $s $ranges $gf $conds $aside $corr $ch0 $trace]
        } elseif {$r > 2} {
            # The last rounds keep the choices: the full model's word on
            # this very design corrects its currents and Cc.
            set sol [Try $s $ch0 $gf $conds $corr $aside]
        } else {
            # The full model's word corrects the fast one: the choices
            # descended again from the design's (at the conditions where
            # some row binds), the currents and Cc solved again.
            set bind [Binding $gf [dict get $sol e preds]]
            set sol [Descend $s $ranges [Try $s $ch0 $gf $bind $corr $aside] $gf $bind $corr $aside $trace 2 1]
            set sol [Try $s [dict get $sol ch] $gf $conds $corr $aside]
        }
        # The rows the fast model's design misses, at the conditions where
        # they miss: set aside there, the others met first.
        set pairs [Misses $gf [dict get $sol e preds] $aside]
        set g [AsideGoals $goals $conds $pairs]
        if {$trace && [dict size $pairs]} { puts "round $r: the fast model misses [join [lmap {row cs} $pairs { format "%s at %d" $row [llength $cs] }] {, }]" }
        set x [dict merge [dict get $sol ch] [dict create k [dict get $sol k] m [dict get $sol m] cc [dict get $sol cc]]]
        if {[catch {Realize $s $x} z o]} {
            # The solved currents cannot be drawn with these choices (a
            # finger outside the model's bins): the round ends the rounds.
            if {[lindex [dict get $o -errorcode] 0] ne "ADPOLE" || $best eq ""} {
                util::die "not found: the design's currents and Cc cannot be drawn with its choices ([dict get $sol ch]): $z" NOTFOUND
            }
            break
        }
        # The full model at every condition in the first and the last
        # round; in between where some row binds (the fast model's two
        # worst conditions of each), then, where it meets its goals there,
        # at every condition.
        set fbind [Binding $gf [dict get $sol e preds] 2]
        set full [lindex [search::Eval $ctx [list $z] $fbind 2] 0]
        set whole 0
        if {$r == 1 || $r == $n || [dict get [Verdict [AsideGoals $goals $conds [Misses $gf [dict get $sol e preds] $aside]] [dict get $full preds] $aside] F] <= 0} {
            set full [lindex [search::Eval $ctx [list $z] $conds 2] 0]
            set whole 1
        }
        set e [Verdict $goals [dict get $full preds] $aside]
        dict set e preds [dict get $full preds]
        # Judged too with the misses set aside: the round ends the rounds
        # when the full model meets what the fast one could.
        set ea [Verdict $g [dict get $full preds] $aside]
        # The rows that miss their limits (not the goals) somewhere.
        set nmiss 0
        dict for {row w} [dict get $e worst] {
            if {[string match _* $row] || ![dict exists $s row,$row]} { continue }
            if {![string is double -strict [dict get $w value]] || ![spec::pass [spec::row $s $row] [dict get $w value]]} { incr nmiss }
        }
        set cur [dict create point $x sizes $z eval $e preds [dict get $full preds] F [dict get $e F] \
            cost [lindex [Cost $s $z] 0] aside $aside nmiss $nmiss met [expr {[dict get $ea F] <= 0}]]
        if {$trace} {
            puts [format "round %d: fast F %.4f, full F %.4f, idd %.1f uA: %s" $r [dict get $sol F] [dict get $e F] \
                [expr {[lindex [Cost $s $z] 0] * 1e6}] $x]
        }
        # Only a design judged at every condition is kept.
        if {$whole && ($best eq "" || [Better $cur $best])} { set best $cur }
        if {[dict get $ea F] <= 0} { break }
        # Where the full model misses a row the fast one met, the fast
        # model's goal moves past it by the miss and a fifth (the supply
        # current, the budget, stays).
        dict for {row w} [dict get $ea worst] {
            if {$row eq "idd" || [dict get $w sh] <= 0 || !([dict get $w sh] < Inf) || ![dict exists $gf $row]} { continue }
            dict set gf $row goal [Tighten [dict get $gf $row goal] [expr {1.2 * [dict get $w sh]}]]
        }
        # The full model's word at every condition corrects the fast one.
        set vmap [DcMap $goals $vrows [dict get $full preds] $vmap]
        set corr [dict create _dc $vmap]
        foreach cp [dict get $full preds] {
            lassign $cp c pf
            if {[lindex $pf 0] eq "error"} { continue }
            if {[catch {Predicted $s $corr0 $z {*}$c 0} pq]} { continue }
            dict for {row v} $pf {
                if {![dict exists $pq $row] || ![string is double -strict $v] || ![string is double -strict [dict get $pq $row]]} { continue }
                # A figure that never comes (an edge that never settles)
                # corrects nothing.
                if {!(abs($v) < Inf) || !(abs([dict get $pq $row]) < Inf)} { continue }
                # A ratio only between figures of one sign (the rows that
                # scale); a difference for dB, degrees and volts.
                if {$row in {a0 pm cmrr psrr_vdd psrr_vss swing_lo swing_hi icmr_lo icmr_hi}
                    || ($v > 0 && [dict get $pq $row] > 0)} {
                    dict set corr $c $row [list $v [dict get $pq $row]]
                }
            }
        }
        set ch0 [dict get $sol ch]
    }
    dict set best rounds [expr {min($r, $n)}]
    dict set best out [lmap {row w} [dict get $best eval worst] { expr {[dict get $w sh] > 0 ? $row : [continue]} }]
    return $best
}

# opamp7t::Misses goals preds aside -- where a design misses: row -> the
#   conditions where its goal misses (the rows in aside left out).
proc opamp7t::Misses {goals preds aside} {
    set out {}
    foreach cp $preds {
        lassign $cp c p
        if {[lindex $p 0] eq "error"} { continue }
        dict for {row g} $goals {
            if {$row in $aside || ![dict exists $p $row]} { continue }
            if {[dict exists $g conds] && $c ni [dict get $g conds]} { continue }
            if {[search::shortfall [dict get $g goal] [dict get $p $row]] > 0} { dict lappend out $row $c }
        }
    }
    return $out
}

# opamp7t::AsideGoals goals conds pairs -- the goals with each row's
#   conditions less those in pairs (row -> conditions).
proc opamp7t::AsideGoals {goals conds pairs} {
    dict for {row cs} $pairs {
        set on [expr {[dict exists $goals $row conds] ? [dict get $goals $row conds] : $conds}]
        dict set goals $row conds [lmap c $on { expr {$c in $cs ? [continue] : $c} }]
    }
    return $goals
}

# opamp7t::frontier s sizes budgets -- the frontier at the binding
#   condition, for adpole explore: for each supply-current limit (uA) of
#   budgets, the least noise density at 1 MHz the design's choices reach
#   with every other row it meets still met at every condition (at the
#   limits, no margin kept): its
#   currents and Cc solved again (Solve) by the fast model, corrected at
#   every condition by the full model's word on the design itself; the
#   noise limit bisected (8 steps between a third and three times the
#   spec's). Returns a list of {idd noise cond gb gbcond} (noise "" where
#   no design meets the other rows within the limit).
proc opamp7t::frontier {s sizes budgets} {
    set conds [Conditions $s]
    # The frontier of the limits themselves (no margin kept).
    foreach {k v} {margin_noise 1 margin_gb 1 margin_pm 0 margin_a0 0 margin_other 1 margin_idd 1} {
        dict set s choices $k $v
    }
    set goals [Goals $s $conds]
    if {![dict exists $sizes choices point]} { util::die "explore: the sizes carry no point of the designer's procedure (size them again)" BADSIZES }
    set x [dict get $sizes choices point]
    set ch [dict create]
    foreach v {g1 l1 g3 l3 l5 l6 g6 rz} { dict set ch $v [dict get $x $v] }
    set ref [Ref $s $ch $conds]
    set ctx [dict create goals $goals predict [list opamp7t::Predicted $s {}] setup {block::load opamp7t}]
    set full [lindex [search::Eval $ctx [list $sizes] $conds 2] 0]
    set corr [FullCorr $s $sizes [dict get $full preds]]
    # The rows the design misses stay aside (they bind nowhere here).
    set aside [Unreachable $s $conds [Ranges $s]]
    lappend aside {*}[dict keys [Misses $goals [dict get $full preds] $aside]]
    set g0 $goals
    set lim [spec::limit $s noise_1mhz]
    set out {}
    foreach b $budgets {
        dict set g0 idd goal [search::goal max $b uA]
        set lo [expr {$lim / 3.0}]; set hi [expr {$lim * 3.0}]
        set best ""
        for {set i 0} {$i < 8} {incr i} {
            set mid [expr {$i == 0 ? $hi : sqrt($lo * $hi)}]
            dict set g0 noise_1mhz goal [search::goal max $mid nV/rtHz]
            set sol [Solve $s $ref $g0 $conds $corr $aside]
            set met [expr {$sol ne ""}]
            if {$met} {
                dict for {row w} [dict get $sol e worst] {
                    if {$row ni $aside && [dict get $w sh] > 0} { set met 0; break }
                }
            }
            if {$met} {
                set best $sol; set hi $mid
            } else {
                if {$i == 0} { break }
                set lo $mid
            }
        }
        if {$best eq ""} { lappend out [list $b "" "" "" ""]; continue }
        set wn [dict get $best e worst noise_1mhz]
        set wg [dict get $best e worst gb]
        lappend out [list $b [dict get $wn value] [list [dict get $wn corner] [dict get $wn temp] [dict get $wn vdd]] \
            [dict get $wg value] [list [dict get $wg corner] [dict get $wg temp] [dict get $wg vdd]]]
    }
    return $out
}

# opamp7t::FullCorr s sizes preds -- the full model's word on a design
#   (preds: search::Eval's {cond pred} list) as corrections of the fast
#   model at each condition: cond -> row -> {full fast} (Correct: a
#   difference for dB, degrees and volts, a ratio between figures of one
#   sign otherwise; a condition without an operating point, a figure that
#   is not a finite number, corrects nothing).
proc opamp7t::FullCorr {s sizes preds} {
    set corr {}
    foreach cp $preds {
        lassign $cp c pf
        if {[lindex $pf 0] eq "error"} { continue }
        set pq [Predicted $s {} $sizes {*}$c 0]
        dict for {row v} $pf {
            if {![dict exists $pq $row] || ![string is double -strict $v] || ![string is double -strict [dict get $pq $row]]
                || !(abs($v) < Inf) || !(abs([dict get $pq $row]) < Inf)} { continue }
            if {$row in {a0 pm cmrr psrr_vdd psrr_vss swing_lo swing_hi icmr_lo icmr_hi} || ($v > 0 && [dict get $pq $row] > 0)} {
                dict set corr $c $row [list $v [dict get $pq $row]]
            }
        }
    }
    return $corr
}

# opamp7t::sweepable -- the choices sweep takes (the spec's names).
proc opamp7t::sweepable {} {
    variable choicevars
    return [dict values $choicevars]
}

# opamp7t::sweep s sizes choice ?each? -- one choice of the designer's
#   swept over its range (Ranges: the spec's list, or the tech file's),
#   for adpole explore: the design's point (sizes' choices point: the
#   committed design's, or another sized one's) with that choice set to
#   each value and the other choices kept; its currents and Cc solved
#   again for the spec's goals (Goals, the spec's margins) by the
#   procedure's solver (Ref, Solve), the fast model corrected at every
#   condition by the full model's word on the design itself (FullCorr)
#   and, where the design's DC rows bind (DcMap), by the DC bench's own
#   walks; the rows the procedure sets aside from the start (Unreachable)
#   set aside; the solved point realized (Realize) and judged by the full
#   model at every condition of the spec's operating range (search::Eval,
#   Predicted). An error (BADSIZES) before any work when the sizes carry
#   no point, (USAGE) when choice is none of sweepable's.
#   each: a command prefix called with 'start D' once the design is
#   judged (D: a dict var, the point's variable; values, the range; point,
#   the design's; preds and nopoint as below, the design's own), then
#   with 'point P' as each value is done. Returns the list of Ps, one per
#   value in the range's order, each a dict: value; and either error (no
#   design: why, the first line of the reason) or point (the solved
#   point: the choices, k, m, cc), sizes (its realized sizes), preds
#   ({cond pred ...}: the full model's figures, "" where the design has
#   no operating point) and nopoint ({cond message ...}, those
#   conditions).
proc opamp7t::sweep {s sizes choice {each ""}} {
    variable choicevars
    set var ""
    dict for {v ch} $choicevars { if {$ch eq $choice} { set var $v } }
    if {$var eq ""} { util::die "explore: opamp7t sweeps [join [sweepable] {, }], not '$choice'" USAGE }
    if {![dict exists $sizes choices point]} { util::die "explore: the sizes carry no point of the designer's procedure (size them again)" BADSIZES }
    set x [dict get $sizes choices point]
    set ch [dict create]
    foreach v {g1 l1 g3 l3 l5 l6 g6 rz} {
        if {[llength $x] % 2 || ![dict exists $x $v]} { util::die "explore: the sizes' point has no $v (size them again)" BADSIZES }
        dict set ch $v [dict get $x $v]
    }
    set conds [Conditions $s]
    set goals [Goals $s $conds]
    # The budget first, as the sizing weighs it.
    if {[dict exists $goals idd]} { dict set goals idd weight 10.0 }
    set ranges [Ranges $s]
    set values [dict get $ranges $var]
    set ctx [dict create goals $goals predict [list opamp7t::Predicted $s {}] setup {block::load opamp7t}]
    # The design itself by the full model: its word corrects the fast one.
    set full [lindex [search::Eval $ctx [list $sizes] $conds 2] 0]
    set vrows [lmap r {swing_lo swing_hi icmr_lo icmr_hi _vcm_lo _vcm_hi} { expr {[dict exists $goals $r] ? $r : [continue]} }]
    set corr [dict merge [FullCorr $s $sizes [dict get $full preds]] \
        [dict create _dc [DcMap $goals $vrows [dict get $full preds] {}]]]
    set aside [Unreachable $s $conds $ranges]
    if {$each ne ""} {
        lassign [SweepPreds [dict get $full preds]] preds nopoint
        {*}$each start [dict create var $var values $values point $x preds $preds nopoint $nopoint]
    }
    set out {}
    foreach val $values {
        set code [catch {SweepOne $s [dict replace $ch $var $val] $goals $conds $corr $aside $ctx} pt o]
        if {$code} {
            if {[lindex [dict get $o -errorcode] 0] ne "ADPOLE"} { return -options $o $pt }
            set pt [dict create error [lindex [split $pt \n] 0]]
        }
        set pt [dict merge [dict create value $val] $pt]
        if {$each ne ""} { {*}$each point $pt }
        lappend out $pt
    }
    return $out
}

# opamp7t::SweepOne s ch goals conds corr aside ctx -- one choice set of
#   sweep: its currents and Cc solved (Ref, Solve), realized and judged by
#   the full model (ctx: search::Eval's); a dict point sizes preds
#   nopoint (see sweep). An ADPOLE error says why there is no design.
proc opamp7t::SweepOne {s ch goals conds corr aside ctx} {
    if {[catch {Ref $s $ch $conds [dict get $corr _dc]} ref o]} {
        if {[lindex [dict get $o -errorcode] 0] ne "ADPOLE"} { return -options $o $ref }
        util::die "the choices cannot be drawn: $ref" RANGE
    }
    set sol [Solve $s $ref $goals $conds $corr $aside]
    if {$sol eq ""} { util::die "no currents and Cc solve for the goals" RANGE }
    set x [dict merge $ch [dict create k [dict get $sol k] m [dict get $sol m] cc [dict get $sol cc]]]
    if {[catch {Realize $s $x} z o]} {
        if {[lindex [dict get $o -errorcode] 0] ne "ADPOLE"} { return -options $o $z }
        util::die "the solved currents and Cc (k [dict get $sol k], m [dict get $sol m], Cc [util::si [dict get $sol cc] F]) cannot be drawn: $z" RANGE
    }
    set e [lindex [search::Eval $ctx [list $z] $conds 2] 0]
    lassign [SweepPreds [dict get $e preds]] preds nopoint
    return [dict create point $x sizes $z preds $preds nopoint $nopoint]
}

# opamp7t::SweepPreds preds -- search::Eval's {cond pred} list as {preds
#   nopoint}: {cond pred ...} with "" where there is no operating point,
#   and {cond message ...} of those conditions.
proc opamp7t::SweepPreds {preds} {
    set out {}; set none {}
    foreach cp $preds {
        lassign $cp c p
        if {[lindex $p 0] eq "error"} {
            lappend out $c ""
            lappend none $c [lindex [split [lindex $p 1] \n] 0]
            continue
        }
        lappend out $c $p
    }
    return [list $out $none]
}

# opamp7t::Tighten goal sh -- a goal {kind target unit} moved past its
#   target by sh in search::shortfall's units (a ratio's log; 8.686 dB,
#   10 deg, 0.2 V a unit): up for a min, down for a max.
proc opamp7t::Tighten {goal sh} {
    lassign $goal kind t unit
    set d [expr {$kind eq "min" ? 1 : -1}]
    switch -- $unit {
        dB      { set t [expr {$t + $d * 8.686 * $sh}] }
        deg     { set t [expr {$t + $d * 10.0 * $sh}] }
        V       { set t [expr {$t + $d * 0.2 * $sh}] }
        default { set t [expr {$t * exp($d * $sh)}] }
    }
    return [list $kind $t $unit]
}

# opamp7t::DcMap goals vrows preds map -- the conditions where the DC rows
#   (vrows: the swing's and the input range's ends, the common mode's)
#   bind in a design's predictions, each with the DC walks it needs
#   (_vcm_lo the input range's bottom, _vcm_hi its top), added to map:
#   cond -> rows.
proc opamp7t::DcMap {goals vrows preds map} {
    foreach row $vrows {
        set c [lindex [Binding [dict filter $goals key $row] $preds] 0]
        if {$c eq ""} { continue }
        set walk [string map {_vcm_lo icmr_lo _vcm_hi icmr_hi} $row]
        if {![dict exists $map $c] || $walk ni [dict get $map $c]} { dict lappend map $c $walk }
    }
    return $map
}
