# refusal.tcl -- what the 7T op amp's sizing says when a row stays out of
# reach: where it misses, the best figure and the bound that stops it.

# opamp7t::MissConds s r conds -- for every row the search's design misses
#   (its limit; vcm: the common mode outside the input range), the
#   conditions where it does: row -> list of {corner temp vdd}.
proc opamp7t::MissConds {s r conds} {
    set out {}
    foreach cp [dict get $r preds] {
        lassign $cp c p
        if {[lindex $p 0] eq "error"} {
            foreach row [concat [dict get $s rows] vcm] { dict lappend out $row $c }
            continue
        }
        foreach row [dict get $s rows] {
            if {![dict exists $p $row] || ![spec::judged $s $row [dict create corner [lindex $c 0] temp [lindex $c 1] vdd [lindex $c 2]]]} { continue }
            if {![spec::pass [spec::row $s $row] [dict get $p $row]]} { dict lappend out $row $c }
        }
        set vcm [spec::param $s vcm]
        set sm [tech::get rules swing_margin_v]
        if {[dict get $p _vcm_lo] > $vcm - $sm || [dict get $p _vcm_hi] < $vcm + $sm} { dict lappend out vcm $c }
    }
    return $out
}

# opamp7t::Pattern conds -- a list of conditions as few 'corner temp vdd'
#   patterns ('*' for every value the list shares): '* * 1.62' when every
#   corner and temperature at 1.62 V misses, else the conditions themselves.
proc opamp7t::Pattern {conds} {
    set c [lsort -unique [lmap x $conds { lindex $x 0 }]]
    set t [lsort -unique [lmap x $conds { lindex $x 1 }]]
    set v [lsort -unique [lmap x $conds { lindex $x 2 }]]
    if {[llength $c] * [llength $t] * [llength $v] == [llength [lsort -unique $conds]]} {
        return [list [list [join $c /] [join $t /] [join $v /]]]
    }
    return $conds
}

# opamp7t::OutOfReach s sizes row conds worst -- one clause of the
#   out-of-reach line: the row, where it misses, the best figure (the
#   design's worst case) against the limit with the brief's figure, and the
#   bound that stops it (Bound).
proc opamp7t::OutOfReach {s z row conds worst} {
    set where "[llength $conds] conditions ([join [lmap p [Pattern $conds] { join $p { } }] {, }])"
    if {$row eq "vcm"} {
        set sm [tech::get rules swing_margin_v]
        set clause "vcm: the benches' common mode [spec::param $s vcm] V lies outside the input range (with $sm V each side) at $where"
        lassign $worst lo hi clo chi
        if {$lo eq ""} { return $clause }
        if {$lo <= $hi} {
            return "$clause; inside it at every condition: vcm from [util::fmt $lo 3] V (the range's bottom at [join $clo { }]) to [util::fmt $hi 3] V (its top at [join $chi { }])"
        }
        return "$clause; no vcm lies inside it at every condition: its bottom at [join $clo { }] is [util::fmt $lo 3] V, above its top at [join $chi { }], [util::fmt $hi 3] V"
    }
    set r [spec::row $s $row]
    set cond [list [dict get $worst corner] [dict get $worst temp] [dict get $worst vdd]]
    return "$row at $where: best [util::fmt [dict get $worst value] 4] [dict get $r unit] at [join $cond { }] against [expr {[dict get $r kind] eq "min" ? ">=" : "<="}] [dict get $r limit] (brief [dict get $r brief]); [Bound $s $z $row $cond]"
}

# opamp7t::Bound s sizes row cond -- what stops a row at a condition, from
#   the design's operating point there: the output's top (VDD less M6's
#   VSD(sat) and the criterion's margin), its bottom, the input range's
#   ends, the step bench's resistors against the output stage's current
#   (settle), the noise floor of the pair's current, p2 = gm5/CL against
#   GB; else the best the search reached.
proc opamp7t::Bound {s z row cond} {
    lassign $cond corner temp vdd
    if {[catch {Bias $s $z $corner $temp $vdd} b]} { return "no operating point there: $b" }
    set sm [tech::get rules swing_margin_v]
    set f {util::fmt}
    switch -- $row {
        swing_hi {
            set v6 [dict get $b M6 vdsat]
            return "bound: VDD $vdd V less M6's VSD(sat) [{*}$f $v6 3] V and the criterion's margin $sm V is [{*}$f [expr {$vdd - $v6 - $sm}] 4] V"
        }
        swing_lo {
            return "bound: M5's VDS(sat) [{*}$f [dict get $b M5 vdsat] 3] V at the load's VGS [{*}$f [dict get $b M3 vgs] 3] V"
        }
        icmr_hi {
            return "bound: VDD $vdd V less the tail's VSD(sat) [{*}$f [dict get $b M8 vdsat] 3] V and the pair's VSG [{*}$f [dict get $b M1 vgs] 3] V"
        }
        icmr_lo {
            return "bound: the load's VGS [{*}$f [dict get $b M3 vgs] 3] V plus the pair's VSD(sat) [{*}$f [dict get $b M1 vdsat] 3] V less its VSG [{*}$f [dict get $b M1 vgs] 3] V"
        }
        settle {
            set r [Rstep $s]
            set ifb [expr {2 * (0.35 + [spec::param $s step] - [spec::param $s vcm]) / (2 * $r)}]
            return "bound: the step bench's input and feedback resistors ([{*}$f $r 3] ohm each, param rstep) draw up to [{*}$f [expr {$ifb * 1e6}] 3] uA from the output, which M6 sources with [{*}$f [expr {[dict get $b i5] * 1e6}] 3] uA"
        }
        noise_1mhz - noise_int {
            return "bound: thermal noise 4kT gamma/gm of the pair at gm1 [{*}$f [expr {[dict get $b M1 gm] * 1e3}] 3] mS ([{*}$f [expr {[dict get $b i1] * 1e6}] 3] uA a side at gm/ID [{*}$f [dict get $b M1 gm_id] 3]) within idd <= [spec::limit $s idd] uA"
        }
        gb - pm {
            return "bound: p2 = gm5/CL at gm5 [{*}$f [expr {[dict get $b M5 gm] * 1e3}] 3] mS into CL [{*}$f [spec::param $s cl] 3] F, within idd <= [spec::limit $s idd] uA"
        }
        default { return "the best the search reached in [dict get $z choices rounds] rounds" }
    }
}

# opamp7t::VcmRange s preds -- the benches' common modes inside a design's
#   input range at every condition, with the swing margin each side, from
#   its predictions (list of {cond pred}): {lo hi condlo condhi}, lo the
#   highest bottom (icmr_lo) plus the margin and its condition, hi the
#   lowest top (icmr_hi) less it; lo above hi when none is. {} when no
#   condition has an operating point.
proc opamp7t::VcmRange {s preds} {
    set sm [tech::get rules swing_margin_v]
    set lo -Inf; set hi Inf; set clo {}; set chi {}
    foreach cp $preds {
        lassign $cp c p
        if {[lindex $p 0] eq "error" || ![dict exists $p icmr_lo]} { continue }
        set b [expr {[dict get $p icmr_lo] + $sm}]
        set t [expr {[dict get $p icmr_hi] - $sm}]
        if {$b > $lo} { set lo $b; set clo $c }
        if {$t < $hi} { set hi $t; set chi $c }
    }
    if {$clo eq ""} { return {} }
    return [list $lo $hi $clo $chi]
}
