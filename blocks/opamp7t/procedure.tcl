# procedure.tcl -- opamp7t::size: the rows' goals over the operating range,
# the designer's procedure (designer.tcl) run, and the verdict: the design,
# or the rows out of reach (refusal.tcl).

# opamp7t::size spec ?opts? -- choose the sizes for a spec (dict from
#   spec::read) over its whole operating range: every row at every
#   condition it is judged at, whatever KNOWN_GAPS.md lists. The designer's
#   procedure (Procedure, designer.tcl) chooses the gm/ID and L of every
#   device and Rz over their ranges and solves the currents and Cc at the
#   conditions where the rows bind, until every row meets its goal (Goals:
#   the limit with the spec's margin) at every condition by the full
#   model, at the least supply current (or area: choice cost). Returns a
#   sizes dict (see device::write_sizes) whose worst holds each row's worst
#   case (row -> {value corner temp vdd pass known goal}: goal 1 when it
#   keeps the spec's margin there too). Where rows stay unmet it raises
#   OUTOFREACH when one at least has a proof (a bound of bounds.tcl past
#   its limit: no sizing within the ranges and the budget meets it), else
#   NOTFOUND, naming each row, the conditions where it misses, the best
#   figure and its proof, or its tightest bound or none (and, not found,
#   what was tried); the
#   error's options carry the design (-design: the one that misses the
#   fewest rows), -misses and -bounds (ProofBounds). A benches' common
#   mode above every sizing's input range raises INFEASIBLE before any
#   sizing (VcmCheck); no design to start from raises NOTFOUND. opts: corrections, row -> {measured predicted} from
#   a simulation (adpole size --verify): the model's figure for that row is
#   corrected by their ratio (their difference for dB and degrees) at every
#   condition before it is judged; trace 1 prints each round; from, a sizes
#   dict whose choices start the procedure (FromSizes).
proc opamp7t::size {s {opts {}}} {
    spec::require $s {a0 gb pm noise_1mhz noise_int offset cmrr psrr_vdd psrr_vss slew idd area}
    set vdd [spec::param $s vdd]
    set cl [spec::param $s cl]
    if {$cl <= 0} { util::die "[dict get $s path]: load capacitance cl must be positive, got $cl" BADSPEC }
    if {$vdd <= 0} { util::die "[dict get $s path]: vdd must be positive, got $vdd" BADSPEC }
    if {[spec::choice $s cost current] ni {current area}} {
        util::die "[dict get $s path]: choice cost is current or area, not '[spec::choice $s cost]'" BADSPEC
    }
    set wd [spec::choice $s weight_designer 1]
    if {![string is double -strict $wd] || $wd <= 0 || $wd > 1} {
        util::die "[dict get $s path]: choice weight_designer is a number above 0 and at most 1, not '$wd'" BADSPEC
    }
    # The input range's top's reference inside the range the spec asks
    # (IcmrRef): within the search it would be every design's error.
    IcmrRef $s
    set conds [Conditions $s]
    VcmCheck $s $conds
    # Worker processes for the predictions over the range start now.
    par::warm {block::load opamp7t}
    set corr [expr {[dict exists $opts corrections] ? [dict get $opts corrections] : {}}]
    set trace [expr {[dict exists $opts trace] && [dict get $opts trace]}]
    # The designer's procedure (Procedure): where a row is out of reach,
    # the design that meets every other row it can.
    set goals [Goals $s $conds]
    # The budget first: the supply current's shortfall weighs ten times
    # another row's (a design past it is no design).
    if {[dict exists $goals idd]} { dict set goals idd weight 10.0 }
    # A row the designer adds (no brief figure) weighs the spec's
    # weight_designer times a row of the brief's or the benches' common
    # mode inside the input range (_vcm_lo, _vcm_hi: where the brief's rows
    # are measured): under 1, where they pull apart, the designer's row
    # gives way (the committed spec: the input range's bottom at 125 C
    # against its top at -40 C and 1.62 V, where vcm sits).
    foreach row [dict keys $goals] {
        if {[dict exists $s row,$row] && [dict get [spec::row $s $row] brief] eq "-"} { dict set goals $row weight $wd }
    }
    variable solved
    set solved0 $solved
    set r [Procedure $s $goals $conds $opts]
    dict set r rounds0 [dict get $r rounds]
    set searched 0
    # Where the full model still finds rows short of their goals, the
    # local search moves the design's variables from there, each move
    # judged by the full model (search::run: twenty rounds; the
    # row that falls shortest set aside when no move helps, the budget
    # never); its design is kept when it misses fewer rows.
    set short [lmap {row w} [dict get $r eval worst] { expr {[dict get $w sh] > 0 && $row ni [dict get $r aside] ? $row : [continue]} }]
    if {[llength $short]} {
        set w [dict get $r eval worst [lindex $short 0]]
        set first [list [dict get $w corner] [dict get $w temp] [dict get $w vdd]]
        if {$trace} { puts "finishing: [join $short {, }] short; the local search from the procedure's design" }
        set r2 [search::run [dict create goals $goals conds $conds start [dict get $r point] \
            aside [dict get $r aside] giveup 1 keep {idd} keepcache 1 \
            realize [list opamp7t::Realize $s] moves [list opamp7t::Moves [Ranges $s]] \
            predict [list opamp7t::Predicted $s $corr] setup {block::load opamp7t} \
            cost [list opamp7t::Cost $s] rounds 20 trace $trace first $first]]
        set n1 [Nmiss $s [dict get $r eval]]; set n2 [Nmiss $s [dict get $r2 eval]]
        if {$n2 < $n1 || ($n2 == $n1 && [Short $r2] < [Short $r])} {
            set r [dict merge $r [dict filter $r2 key point sizes eval preds]]
            dict set r rounds [expr {[dict get $r rounds] + [dict get $r2 rounds]}]
        }
        set searched [dict get $r2 rounds]
    }
    # Cc from the phase-margin target, not from overcompensation (the
    # brief): the rounds and the search leave whatever Cc their last move
    # solved (issue 23's design: 3.44 pF, 27 % above the least for 60 deg,
    # its phase margin 6.8 deg past its goal and its settling the slower).
    set r [CcFit $s $r $goals $conds $corr $trace]
    # The design as the full model judged it in the procedure's last round
    # (its predictions at every condition): what it prints and what it
    # names out of reach.
    set fe [search::Eval [dict create goals $goals predict [list opamp7t::Predicted $s $corr] \
        setup {block::load opamp7t}] [list [dict get $r sizes]] $conds 2]
    dict set r eval [lindex $fe 0]
    dict set r preds [dict get [lindex $fe 0] preds]
    set r [dict replace $r out [lmap {row w} [dict get $r eval worst] {
        expr {[dict get $w sh] > 0 ? $row : [continue]}
    }]]
    set z [dict get $r sizes]
    set worst {}
    set fails {}
    dict for {row w} [dict get $r eval worst] {
        if {[string match _* $row]} { continue }
        set pass [expr {[string is double -strict [dict get $w value]] && [spec::pass [spec::row $s $row] [dict get $w value]]}]
        dict set worst $row [dict create value [dict get $w value] corner [dict get $w corner] \
            temp [dict get $w temp] vdd [dict get $w vdd] pass $pass known 0 goal [expr {[dict get $w sh] <= 0}]]
        if {!$pass} { lappend fails $row }
    }
    # The vcm rows: the benches' common mode inside the input range.
    foreach row {_vcm_lo _vcm_hi} {
        if {[dict exists $r eval worst $row] && [dict get $r eval worst $row sh] > 0} { lappend fails vcm }
    }
    dict set z worst $worst
    dict set z choices rounds [dict get $r rounds]
    dict set z choices cc_min_pm [CcMinPm $s $z $worst $corr]
    dict set z choices point [dict get $r point]
    if {[llength $fails]} {
        # The row that falls shortest first.
        set fails [lsort -unique $fails]
        set fails [lmap p [lsort -real -decreasing -index 1 [lmap f $fails {
            list $f [expr {$f eq "vcm" ? 0.0 : [dict get $r eval worst $f sh]}] }]] { lindex $p 0 }]
        set conds_of [MissConds $s $r $conds]
        # The spec's pins: the procedure again with them free, each refused
        # row's figure there (Unpinned).
        set free [Unpinned $s $goals $conds $opts]
        # Each row's proof (Proofs, bounds.tcl): a bound no sizing within
        # the ranges and the budget beats, past the limit where the design
        # misses. One proved row puts the spec out of reach (no sizing
        # meets it): the proved rows first, then the rows the best design
        # also misses without one. None proved: not found.
        set proofs [Proofs $s $worst $conds $conds_of $fails]
        set bounds [ProofBounds $proofs]
        set proved {}; set open {}
        foreach row $fails {
            set cs [expr {[dict exists $conds_of $row] ? [dict get $conds_of $row] : {}}]
            set proof [dict get $proofs $row]
            set clause [OutOfReach $s $z $row $cs [expr {$row eq "vcm" ? [VcmRange $s [dict get $r preds]] : [dict get $worst $row]}] $proof]
            if {$row ne "vcm" && [dict exists $free $row]} {
                # A pin that keeps the row from a better figure is named.
                lassign [dict get $free $row] fv fc named
                set pv [dict get $worst $row value]
                set kind [dict get [spec::row $s $row] kind]
                if {[string is double -strict $pv] && ($kind eq "min" ? $fv > $pv : $fv < $pv)} {
                    append clause "; the spec pins $named: unpinned, the design reaches [util::fmt $fv 4] [dict get [spec::row $s $row] unit] at [join $fc { }]"
                }
            }
            if {$proof ne "" && [dict get $proof proved]} { lappend proved $clause } else { lappend open $clause }
        }
        set tried "tried: [expr {$::opamp7t::solved - $solved0}] choice sets solved in the designer's procedure's [dict get $r rounds0] rounds[expr {$searched ? ", then $searched rounds of the local search" : ""}]"
        if {[llength $proved]} {
            set msg "out of reach: [join $proved {; }]"
            if {[llength $open]} { append msg "; the best design found also misses, without a proof (not found): [join $open {; }]" }
            return -code error -errorcode {ADPOLE OUTOFREACH} -design $z -misses $conds_of -bounds $bounds $msg
        }
        return -code error -errorcode {ADPOLE NOTFOUND} -design $z -misses $conds_of -bounds $bounds \
            "not found: [join $open {; }]; $tried"
    }
    return $z
}

# opamp7t::Conditions s -- {corner temp vdd} of the spec's operating range
#   (the conditions the rows are judged at; the design is sized for all).
proc opamp7t::Conditions {s} {
    return [bench::conditions $s full]
}

# opamp7t::Goals s conds -- each row's goal for the search (search::run):
#   the limit with the spec's margin at every condition the row is judged
#   at (its conditions column): margin_noise on noise_1mhz, margin_gb on
#   gb (a multiple), margin_pm on pm (degrees), margin_a0 on a0 and the
#   other rows in dB, margin_other on the other rows that scale (a
#   fraction of a max row's limit, over it for a min row), margin_idd on
#   the supply current (margin_other when the spec has none); the volt rows
#   at their limits. And the benches' input common mode (param vcm) inside
#   the input range at every condition, by the swing margin each side:
#   _vcm_lo (icmr_lo at most vcm less it), _vcm_hi (icmr_hi at least vcm
#   plus it).
proc opamp7t::Goals {s conds} {
    set g {}
    foreach row [dict get $s rows] {
        set on [lmap c $conds { expr {[spec::judged $s $row [dict create corner [lindex $c 0] temp [lindex $c 1] vdd [lindex $c 2]]] ? $c : [continue]} }]
        dict set g $row [dict create goal [Goal $s $row] conds $on]
    }
    set vcm [spec::param $s vcm]
    set sm [tech::get rules swing_margin_v]
    dict set g _vcm_lo [dict create goal [search::goal max [expr {$vcm - $sm}] V]]
    dict set g _vcm_hi [dict create goal [search::goal min [expr {$vcm + $sm}] V]]
    return $g
}

# opamp7t::Goal s row -- one row's goal {kind target unit} (see Goals):
#   the target in the row's unit; unit dB, deg, V or x (a figure that
#   scales).
proc opamp7t::Goal {s row} {
    set r [spec::row $s $row]
    lassign [list [dict get $r limit] [dict get $r kind] [dict get $r unit]] lim kind unit
    set u [expr {$unit in {dB deg V} ? $unit : "x"}]
    set mo [spec::choice $s margin_other]
    switch -- $row {
        noise_1mhz { set t [expr {$lim * [spec::choice $s margin_noise]}] }
        gb         { set t [expr {$lim * [spec::choice $s margin_gb]}] }
        pm         { set t [expr {$lim + [spec::choice $s margin_pm]}] }
        idd        { set t [expr {$lim * [spec::choice $s margin_idd $mo]}] }
        default {
            if {$u eq "V"} {
                set t $lim
            } elseif {$u eq "dB"} {
                set t [expr {$kind eq "min" ? $lim + [spec::choice $s margin_a0] : $lim - [spec::choice $s margin_a0]}]
            } else {
                set t [expr {$kind eq "min" ? $lim / $mo : $lim * $mo}]
            }
        }
    }
    return [search::goal $kind $t $u]
}

# opamp7t::Predicted s corr sizes corner temp vdd full -- the prediction the
#   search judges: the full model (full 2), the full model with the step
#   bench's settling in coarser time steps (full 1, predict's mode search:
#   the rounds), or the fast one (full 0: the lecture's equations, slew and
#   settling from the slewing current), corrected by
#   simulation's word (Correct), with _vcm_lo and _vcm_hi (the input
#   range's ends, for the benches' common mode), without the details.
proc opamp7t::Predicted {s corr sizes corner temp vdd full} {
    set p [predict $s $sizes $corner $temp $vdd [lindex {fast search full} $full]]
    dict unset p detail
    set p [Correct $p $corr]
    dict set p _vcm_lo [dict get $p icmr_lo]
    dict set p _vcm_hi [dict get $p icmr_hi]
    return $p
}

# opamp7t::Stage2Nodes i5 g5 n5 p6 w1 w3 cl cdr -- {gm5 w5 w6 c1 c2}: the
#   second stage's gm, widths, and the capacitance at the first stage's
#   output (c1) and at the output (c2) for a second-stage current i5.
proc opamp7t::Stage2Nodes {i5 g5 n5 p6 w1 w3 cl cdr} {
    set w5 [expr {$i5 / [dict get $n5 id_w]}]
    set w6 [expr {$i5 / [dict get $p6 id_w]}]
    return [list [expr {$g5 * $i5}] $w5 $w6 \
        [expr {[dict get $n5 cgg_w] * $w5 + $cdr * ($w1 + $w3)}] \
        [expr {$cl + $cdr * ($w5 + $w6)}]]
}

# opamp7t::Unpinned s goals conds opts -- for a spec that pins choices
#   (Pins), the procedure run again with every pin free (the tech file's
#   range) and judged by the full model: row -> {value cond pins}, each
#   row's worst figure unpinned, its condition, and the pins named with
#   their reasons. Empty for a spec that pins nothing.
proc opamp7t::Unpinned {s goals conds opts} {
    set pins [Pins $s]
    if {![dict size $pins]} { return {} }
    set s2 $s
    dict for {v p} $pins { dict unset s2 choices [lindex $p 0] }
    if {[catch {Procedure $s2 $goals $conds [dict remove $opts from]} r2 o]} {
        if {[lindex [dict get $o -errorcode] 0] ne "ADPOLE"} { return -options $o $r2 }
        return {}
    }
    set corr [expr {[dict exists $opts corrections] ? [dict get $opts corrections] : {}}]
    set fe [lindex [search::Eval [dict create goals $goals predict [list opamp7t::Predicted $s $corr] \
        setup {block::load opamp7t}] [list [dict get $r2 sizes]] $conds 2] 0]
    set named [join [lmap {v p} $pins { lassign $p ch val why; expr {$why eq "" ? "$ch $val" : "$ch $val ($why)"} }] ", "]
    set out {}
    dict for {row w} [dict get $fe worst] {
        if {[string match _* $row] || ![string is double -strict [dict get $w value]]} { continue }
        dict set out $row [list [dict get $w value] [list [dict get $w corner] [dict get $w temp] [dict get $w vdd]] $named]
    }
    return $out
}

# opamp7t::Nmiss s e -- how many rows of a verdict (search::judge's) miss
#   their limits (not their goals) somewhere; the common mode's range
#   counts as one.
proc opamp7t::Nmiss {s e} {
    set n 0
    dict for {row w} [dict get $e worst] {
        if {$row in {_vcm_lo _vcm_hi}} { continue }
        if {![string is double -strict [dict get $w value]] || ![spec::pass [spec::row $s $row] [dict get $w value]]} { incr n }
    }
    foreach row {_vcm_lo _vcm_hi} {
        if {[dict exists $e worst $row] && [dict get $e worst $row sh] > 0} { incr n; break }
    }
    return $n
}

# opamp7t::Short r -- the sum of the worst shortfalls of every row of a
#   design's verdict, the rows a search set aside included.
proc opamp7t::Short {r} {
    set f 0.0
    dict for {row w} [dict get $r eval worst] { set f [expr {$f + max(0.0, [dict get $w sh])}] }
    return $f
}

# opamp7t::CcFit s r goals conds corr trace -- the design r (the
#   procedure's or the search's: point, sizes, eval) with Cc and Rz solved
#   again for the phase margin: Rz at its mode and, where some row falls
#   short of its goal, each neighbour in its range; Cc from the design's
#   down in steps of 5 % (six values each),
#   judged where some row binds (Binding: each row's two worst conditions
#   of the design) by the model of the search's rounds (the step bench in
#   coarser time steps); the candidates that keep the phase
#   margin's goal there, by the least sum of shortfalls (Verdict's F, the
#   rows set aside counted too), then the least Cc, each judged at every
#   condition in turn: the first that keeps the phase margin's goal
#   everywhere, misses no more rows (Nmiss) and falls no shorter in sum
#   than r is taken; r as it is where none does.
proc opamp7t::CcFit {s r goals conds corr trace} {
    set x [dict get $r point]
    if {![dict exists $x cc] || ![dict exists $goals pm]} { return $r }
    set ctx [dict create goals $goals predict [list opamp7t::Predicted $s $corr] setup {block::load opamp7t}]
    set e0 [lindex [search::Eval $ctx [list [dict get $r sizes]] $conds 2] 0]
    set n0 [Nmiss $s $e0]
    set f0 [dict get [Verdict $goals [dict get $e0 preds] {}] F]
    # A design that meets every goal with its phase margin within 1.5 deg
    # of its goal has its Cc from the phase margin already.
    if {$f0 <= 0 && [dict get $e0 worst pm sh] > -0.15} { return $r }
    set bind [Binding $goals [dict get $e0 preds] 2]
    set modes [dict get [Ranges $s] rz]
    set i [lsearch -exact $modes [dict get $x rz]]
    set rzs [lmap j [list $i [expr {$i - 1}] [expr {$i + 1}]] { expr {$i >= 0 && $j >= 0 && $j < [llength $modes] ? [lindex $modes $j] : [continue]} }]
    # A design that meets every goal gains only the lower Cc: Rz's
    # neighbours are tried where some row still falls short.
    if {![llength $rzs] || $f0 <= 0} { set rzs [list [dict get $x rz]] }
    set cands {}
    foreach rz $rzs {
        for {set k 0} {$k < 6} {incr k} {
            if {$rz eq [dict get $x rz] && $k == 0} { continue }
            set xi [dict replace $x rz $rz cc [expr {[dict get $x cc] * pow(0.95, $k)}]]
            if {[catch {Realize $s $xi} z o]} {
                if {[lindex [dict get $o -errorcode] 0] ne "ADPOLE"} { return -options $o $z }
                continue
            }
            lappend cands [list $xi $z]
        }
    }
    if {![llength $cands]} { return $r }
    # The candidates by the model of the search's rounds (the step bench in
    # coarser time steps), the ones taken by the full model everywhere.
    set es [search::Eval $ctx [lmap c $cands { lindex $c 1 }] $bind 1]
    set ranked {}
    foreach c $cands e $es {
        if {[dict get $e worst pm sh] > 0} { continue }
        lappend ranked [list [dict get [Verdict $goals [dict get $e preds] {}] F] [dict get [lindex $c 0] cc] $c]
    }
    # lsort is stable: the least Cc first among equal sums.
    set ranked [lsort -real -index 1 $ranked]
    set ranked [lsort -real -index 0 $ranked]
    foreach q [lrange $ranked 0 2] {
        lassign [lindex $q 2] xi z
        set e [lindex [search::Eval $ctx [list $z] $conds 2] 0]
        set f [dict get [Verdict $goals [dict get $e preds] {}] F]
        if {[dict get $e worst pm sh] > 0 || [Nmiss $s $e] > $n0 || $f > $f0 + 1e-9} { continue }
        if {$trace} {
            puts "Cc and Rz from the phase margin: [util::fmt [dict get $x cc] 4] F, rz [dict get $x rz] -> [util::fmt [dict get $xi cc] 4] F, rz [dict get $xi rz] (F [format %.4f $f0] -> [format %.4f $f]; worst PM [util::fmt [dict get $e worst pm value] 4] deg at [dict get $e worst pm corner] [dict get $e worst pm temp] [dict get $e worst pm vdd])"
        }
        return [dict merge $r [dict create point $xi sizes $z eval $e preds [dict get $e preds]]]
    }
    return $r
}
