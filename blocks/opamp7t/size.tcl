# opamp7t.tcl -- sizing of the PMOS-input Miller-compensated two-stage (7T)
# op amp, after the EE 435 lecture on two-stage op amp design.
#
# Devices (the lecture's names): M1/M2 PMOS input pair, M3/M4 NMOS mirror
# load, M5 NMOS common-source driver, M6 PMOS current source of the second
# stage, M8 PMOS tail, M7 PMOS bias diode fed by the ibias pin, Cc Miller
# capacitor (cap_mim_m3_1), Rz optional nulling resistor (res_xhigh_po).
#
# The equations are plain procs in SI units (rad/s for poles), so each can be
# tested on its own. opamp7t::size chooses the sizes; opamp7t::predict
# evaluates every spec row from a set of sizes through the gm/ID tables.

namespace eval opamp7t {
    namespace export a0 p1 p2 p2_full gb zero rz_for pm noise_thermal \
        noise_flicker flicker_terms flicker_at noise_integrated offset_sigma slew gm1_for_noise \
        size predict
    variable pi [expr {acos(-1)}]
    # The step bench's input and feedback resistors (ohm), each, unless the
    # spec's param rstep says: the output drives them while it slews.
    variable rstep 10e3
}

# opamp7t::Rstep s -- the step bench's resistors (ohm): param rstep, or 10 k.
proc opamp7t::Rstep {s} {
    variable rstep
    if {[dict exists $s params rstep]} { return [spec::param $s rstep] }
    return $rstep
}

# ---------------------------------------------------------------- equations

# opamp7t::a0 gm1 go2 go4 gm5 go5 go6 -- DC gain (V/V):
#   A0 = gm1/(go2+go4) * gm5/(go5+go6)
proc opamp7t::a0 {gm1 go2 go4 gm5 go5 go6} {
    return [expr {$gm1 / ($go2 + $go4) * $gm5 / ($go5 + $go6)}]
}

# opamp7t::p1 go2 go4 cc a02 -- dominant pole (rad/s): (go2+go4)/(Cc A02)
proc opamp7t::p1 {go2 go4 cc a02} {
    return [expr {($go2 + $go4) / ($cc * $a02)}]
}

# opamp7t::p2 gm5 cl -- non-dominant pole (rad/s), the lecture's gm5/CL
proc opamp7t::p2 {gm5 cl} {
    return [expr {$gm5 / $cl}]
}

# opamp7t::p2_full gm5 cc c1 c2 -- non-dominant pole with the first stage's
#   output capacitance c1 and the output node's c2 (F):
#   gm5 Cc / (C1 C2 + Cc (C1 + C2)); tends to gm5/C2 for Cc >> C1.
proc opamp7t::p2_full {gm5 cc c1 c2} {
    return [expr {$gm5 * $cc / ($c1 * $c2 + $cc * ($c1 + $c2))}]
}

# opamp7t::gb gm1 cc -- gain-bandwidth (rad/s): gm1/Cc
proc opamp7t::gb {gm1 cc} {
    return [expr {$gm1 / $cc}]
}

# opamp7t::zero gm5 cc ?rz? -- the Miller zero (rad/s):
#   z = 1/(Cc (1/gm5 - Rz)); positive: right half plane (gm5/Cc for Rz = 0);
#   negative: left half plane; Inf when Rz = 1/gm5.
proc opamp7t::zero {gm5 cc {rz 0}} {
    set d [expr {$cc * (1.0 / $gm5 - $rz)}]
    if {abs($d) < 1e-30} { return Inf }
    return [expr {1.0 / $d}]
}

# opamp7t::rz_for mode gm5 cc cl -- nulling resistor (ohm) for a mode:
#   none: 0; cancel: 1/gm5 (zero to infinity);
#   lhp: (1 + CL/Cc)/gm5 (left-half-plane zero onto p2 = gm5/CL).
proc opamp7t::rz_for {mode gm5 cc cl} {
    switch -- $mode {
        none   { return 0.0 }
        cancel { return [expr {1.0 / $gm5}] }
        lhp    { return [expr {(1.0 + $cl / $cc) / $gm5}] }
        default { util::die "unknown Rz mode '$mode': use none, cancel or lhp" BADSPEC }
    }
}

# opamp7t::pm gb p2 ?p3? ?z? ?p4? -- phase margin (deg) at unity gain
#   crossing gb (rad/s): 90 - atan(gb/p2) - atan(gb/p3) + atan(gb/(2 p3))
#   (mirror pole p3 and its zero at 2 p3) -/+ atan(gb/|z|) (right/left half
#   plane zero) - atan(gb/p4) (the pole 1/(Rz C1) a nulling resistor adds).
#   Inf drops a term.
proc opamp7t::pm {gb p2 {p3 Inf} {z Inf} {p4 Inf}} {
    set r2d [expr {180.0 / acos(-1)}]
    set pm [expr {90.0 - atan($gb / $p2) * $r2d}]
    if {$p3 ne "Inf"} {
        set pm [expr {$pm - atan($gb / $p3) * $r2d + atan($gb / (2.0 * $p3)) * $r2d}]
    }
    if {$z ne "Inf"} {
        # RHP zero (z > 0) takes phase away; LHP (z < 0) gives it back.
        set pm [expr {$pm - atan($gb / $z) * $r2d}]
    }
    if {$p4 ne "Inf"} { set pm [expr {$pm - atan($gb / $p4) * $r2d}] }
    return $pm
}

# opamp7t::crossing gb p2 ?p3? ?z? ?p4? ?a0? -- the unity loop-gain
#   crossing and phase margin of A(s) = A0 (1 - s/z)(1 + s/(2 p3)) /
#   ((1 + s A0/gb)(1 + s/p2)(1 + s/p3)(1 + s/p4)) at beta = 1 (gb = A0 p1).
#   Returns {wc pm}: wc in rad/s (below gb when p2, p3 are near), pm in deg.
proc opamp7t::crossing {gb p2 {p3 Inf} {z Inf} {p4 Inf} {a0 1e5}} {
    # Regula falsi (Illinois) on log|A| against log w, to 0.01 %: between
    # gb/4 and 2 gb, where the poles leave it, else between gb/1e3 and
    # 10 gb.
    set xa [expr {log($gb / 4)}]; set xb [expr {log($gb * 2)}]
    set ya [LogMag [expr {exp($xa)}] $gb $p2 $p3 $z $p4 $a0]
    set yb [LogMag [expr {exp($xb)}] $gb $p2 $p3 $z $p4 $a0]
    if {$ya <= 0} {
        set xb $xa; set yb $ya
        set xa [expr {log($gb / 1e3)}]
        set ya [LogMag [expr {exp($xa)}] $gb $p2 $p3 $z $p4 $a0]
    } elseif {$yb >= 0} {
        set xa $xb; set ya $yb
        set xb [expr {log($gb * 10)}]
        set yb [LogMag [expr {exp($xb)}] $gb $p2 $p3 $z $p4 $a0]
    }
    if {$ya <= 0} {
        set w [expr {exp($xa)}]
    } elseif {$yb >= 0} {
        set w [expr {exp($xb)}]
    } else {
        lassign [util::falsi [list apply {{gb p2 p3 z p4 a0 x} {
            opamp7t::LogMag [expr {exp($x)}] $gb $p2 $p3 $z $p4 $a0
        }} $gb $p2 $p3 $z $p4 $a0] $xa $ya $xb $yb] xa ya xb yb
        set w [expr {$xb == $xa ? exp($xa) : exp($xa - $ya * ($xb - $xa) / ($yb - $ya))}]
    }
    # An Inf pole or zero drops its term (w/Inf is 0).
    set ph [expr {-atan($w * $a0 / $gb) - atan($w / $p2) - atan($w / $p3)
        + atan($w / (2.0 * $p3)) - atan($w / $z) - atan($w / $p4)}]
    return [list $w [expr {180.0 + $ph * 180.0 / acos(-1)}]]
}

# opamp7t::LogMag w gb p2 p3 z p4 a0 -- log |A(j w)| of crossing's A(s).
proc opamp7t::LogMag {w gb p2 p3 z p4 a0} {
    return [expr {log($a0) - 0.5 * (log(1 + pow($w * $a0 / $gb, 2)) + log(1 + pow($w / $p2, 2))
        - log(1 + pow($w / (2.0 * $p3), 2)) + log(1 + pow($w / $p3, 2))
        - log(1 + pow($w / $z, 2)) + log(1 + pow($w / $p4, 2)))}]
}

# opamp7t::noise_thermal T gamma1 gm1 gamma3 gm3 -- input-referred thermal
#   density (V^2/Hz) of the first stage: 8kT/gm1 (gamma1 + gamma3 gm3/gm1).
proc opamp7t::noise_thermal {T gamma1 gm1 gamma3 gm3} {
    set kB [tech::kB]
    return [expr {8.0 * $kB * $T / $gm1 * ($gamma1 + $gamma3 * $gm3 / $gm1)}]
}

# opamp7t::gm1_for_noise T gamma1 gamma3 ratio s -- the gm1 (S) whose thermal
#   density equals s (V^2/Hz), for gm3 = ratio * gm1.
proc opamp7t::gm1_for_noise {T gamma1 gamma3 ratio s} {
    set kB [tech::kB]
    return [expr {8.0 * $kB * $T * ($gamma1 + $gamma3 * $ratio) / $s}]
}

# opamp7t::noise_flicker kf1 a1 kf3 a3 ratio -- input-referred flicker
#   coefficient K (V^2): S(f) = K/f, K = 2 (kf1/a1 + ratio^2 kf3/a3);
#   kf in V^2 um^2 (table's kf_area), a = W L in um^2, ratio = gm3/gm1.
proc opamp7t::noise_flicker {kf1 a1 kf3 a3 ratio} {
    return [expr {2.0 * ($kf1 / $a1 + $ratio * $ratio * $kf3 / $a3)}]
}

# opamp7t::flicker_terms kf1 a1 ef1 kf3 a3 ef3 ratio -- the input-referred
#   flicker as terms {K ef}, S(f) = sum K/f^ef: the pair 2 kf1/a1 and the
#   load 2 ratio^2 kf3/a3 (kf: the table's kf_area at 1 Hz, V^2 um^2).
proc opamp7t::flicker_terms {kf1 a1 ef1 kf3 a3 ef3 ratio} {
    return [list [list [expr {2.0 * $kf1 / $a1}] $ef1] \
                 [list [expr {2.0 * $ratio * $ratio * $kf3 / $a3}] $ef3]]
}

# opamp7t::flicker_at terms f -- flicker density (V^2/Hz) at f.
proc opamp7t::flicker_at {terms f} {
    set s 0.0
    foreach t $terms {
        lassign $t k ef
        if {$ef eq ""} { set ef 1.0 }
        set s [expr {$s + $k / pow($f, $ef)}]
    }
    return $s
}

# opamp7t::noise_integrated sth terms f1 f2 -- rms noise (V) from f1 to f2
#   of a white density sth (V^2/Hz) plus flicker terms {K ef} (a bare K is
#   K/f): K (f2^(1-ef) - f1^(1-ef))/(1-ef), K ln(f2/f1) for ef = 1.
proc opamp7t::noise_integrated {sth terms f1 f2} {
    if {[llength $terms] == 1 && [llength [lindex $terms 0]] == 1} {
        set terms [list [list $terms 1.0]]
    }
    set p [expr {$sth * ($f2 - $f1)}]
    foreach t $terms {
        lassign $t k ef
        if {$ef eq ""} { set ef 1.0 }
        if {abs($ef - 1.0) < 1e-6} {
            set p [expr {$p + $k * log(double($f2) / $f1)}]
        } else {
            set p [expr {$p + $k * (pow($f2, 1 - $ef) - pow($f1, 1 - $ef)) / (1 - $ef)}]
        }
    }
    return [expr {sqrt($p)}]
}

# opamp7t::offset_sigma avt1 a1 avt3 a3 ratio -- input offset sigma (V):
#   sqrt(2 (avt1^2/a1 + ratio^2 avt3^2/a3)); avt in V um (one device), a in um^2.
proc opamp7t::offset_sigma {avt1 a1 avt3 a3 ratio} {
    return [expr {sqrt(2.0 * ($avt1 * $avt1 / $a1 + $ratio * $ratio * $avt3 * $avt3 / $a3))}]
}

# opamp7t::slew itail cc i6 cl -- slew rate (V/s): min(Itail/Cc, (I6-Itail)/CL)
proc opamp7t::slew {itail cc i6 cl} {
    return [expr {min($itail / $cc, ($i6 - $itail) / $cl)}]
}

# ---------------------------------------------------------------- sizing

# opamp7t::Targets spec -- the hand sizing's targets at the design corner
#   (SI), the limits with the spec's margins (Search: the search's start).
proc opamp7t::Targets {s} {
    # The rows' goals (Goal: the limits with the margins), in SI.
    foreach row {noise_1mhz noise_int offset gb pm a0 slew idd} { set $row [lindex [Goal $s $row] 1] }
    set t [dict create]
    dict set t s_noise [expr {pow($noise_1mhz * 1e-9, 2)}]
    dict set t noise_int [expr {$noise_int * 1e-6}]
    dict set t offset [expr {$offset * 1e-3}]
    dict set t gb [expr {2 * acos(-1) * $gb * 1e6}]
    dict set t pm $pm
    dict set t a0 $a0
    dict set t at_a0 ""
    dict set t slew [expr {$slew * 1e6}]
    dict set t idd [expr {$idd * 1e-6}]
    dict set t p2_over_gb [spec::choice $s p2_over_gb 0]
    dict set t p3_over_gb [spec::choice $s p3_over_gb 2]
    # The voltage rows a designer adds (swing, input range), where present.
    # They are checked at the design corner (at_<row>: {corner temp vdd});
    # the search judges them everywhere.
    foreach r {swing_lo swing_hi icmr_lo icmr_hi} {
        dict set t $r [expr {[dict exists $s row,$r] ? [spec::limit $s $r] : ([dict get {swing_lo 1 swing_hi 0 icmr_lo 1 icmr_hi 0} $r] ? 1e9 : -1e9)}]
        dict set t at_$r [list [spec::choice $s corner] [spec::choice $s temp] [spec::param $s vdd]]
    }
    return $t
}

# opamp7t::size spec ?opts? -- choose the sizes for a spec (dict from
#   spec::read) over its whole operating range: every row at every
#   condition it is judged at, whatever KNOWN_GAPS.md lists (search::run).
#   The hand sizing (Search: the lecture's equations at the design corner)
#   gives the start; the search moves the designer's free variables (Moves:
#   the pair's and the load's gm/ID and L, M5's L, the sources' gm/ID and
#   L, the tail's and the second stage's currents, Cc, Rz's mode) until
#   every row meets its goal (Goals: the limit with the spec's margin) at
#   every condition by the full model, then lowers the supply current (or
#   the area: choice cost). Returns a sizes dict (see device::write_sizes)
#   whose worst holds each row's worst case (row -> {value corner temp vdd
#   pass known}). A row out of reach raises OUTOFREACH naming it, the
#   conditions where it misses, the best figure and the bound that stops it;
#   the error's options carry the design (-design): the search's best end
#   (the fewest rows missing, nearest on the rest). A row's worst case
#   carries goal 1 when it keeps the spec's margin there too. No design at all to start
#   from raises INFEASIBLE. opts: corrections, row -> {measured predicted}
#   from a simulation (adpole size --verify): the model's figure for that
#   row is corrected by their ratio (their difference for dB and degrees)
#   at every condition before it is judged; trace 1 prints each round; from,
#   a sizes dict to start from instead of the hand sizing (its point:
#   FromSizes).
proc opamp7t::size {s {opts {}}} {
    spec::require $s {a0 gb pm noise_1mhz noise_int offset cmrr psrr_vdd psrr_vss slew idd area}
    set vdd [spec::param $s vdd]
    set cl [spec::param $s cl]
    if {$cl <= 0} { util::die "[dict get $s path]: load capacitance cl must be positive, got $cl" BADSPEC }
    if {$vdd <= 0} { util::die "[dict get $s path]: vdd must be positive, got $vdd" BADSPEC }
    if {[spec::choice $s cost current] ni {current area}} {
        util::die "[dict get $s path]: choice cost is current or area, not '[spec::choice $s cost]'" BADSPEC
    }
    set conds [Conditions $s]
    VcmCheck $s $conds
    # Worker processes for the predictions over the range start now.
    par::warm {block::load opamp7t}
    set corr [expr {[dict exists $opts corrections] ? [dict get $opts corrections] : {}}]
    set trace [expr {[dict exists $opts trace] && [dict get $opts trace]}]
    # The hand sizing starts the search; where the search stalls short of a
    # row, the hand sizing's targets move by the shortfall the full model
    # found (Retarget) and it starts again from there, a few times; the
    # best end is kept (the least worst shortfall over the range and a
    # tenth of the sum of the misses: Score): where a row is out of reach,
    # the design that comes nearest meeting every row.
    set goals [Goals $s $conds]
    # The budget first: the supply current's shortfall weighs ten times
    # another row's (a design past it is no design).
    if {[dict exists $goals idd]} { dict set goals idd weight 10.0 }
    set t [Targets $s]
    set restarts [spec::choice $s restarts 3]
    set r ""
    set used 0
    set starts {}
    set binding {}
    for {set n 0} {$n <= $restarts} {incr n} {
        # A start the moved targets leave the hand sizing no design for
        # ends the restarts (the first start's refusal is the spec's).
        if {$n == 0 && [dict exists $opts from]} {
            # A design to start from (adpole size --from): its point.
            set x0 [FromSizes $s [dict get $opts from]]
        } elseif {[catch {Start $s $t why} x0 o]} {
            if {$r eq "" || [lindex [dict get $o -errorcode] 1] ne "INFEASIBLE"} { return -options $o $x0 }
            break
        }
        if {$n == 0 && [info exists why]} { set binding $why }
        if {$x0 in $starts} { break }
        lappend starts $x0
        set space [Space $s $x0]
        set first [list [spec::choice $s corner] [spec::choice $s temp] $vdd]
        if {$first ni $conds} { set first [lindex $conds 0] }
        set aside [Unreachable $s $conds $space]
        if {$trace} { puts "start [expr {$n + 1}]: $x0" }
        set r2 [search::run [dict create goals $goals conds $conds start $x0 aside $aside \
            giveup 0 keepcache [expr {$n > 0}] \
            realize [list opamp7t::Realize $s] moves [list opamp7t::Moves $space] \
            predict [list opamp7t::Predicted $s $corr] setup {block::load opamp7t} \
            cost [list opamp7t::Cost $s] rounds [spec::choice $s rounds 30] trace $trace first $first]]
        incr used [dict get $r2 rounds]
        if {$r eq "" || [Score $r2 $aside] < [Score $r $aside]} { set r $r2 }
        if {![llength [dict get $r out]]} { break }
        set t [Retarget $s $t [dict remove [dict get $r2 eval worst] {*}$aside]]
    }
    if {[llength [dict get $r out]]} {
        # Rows still short: from the best end, the row that falls shortest
        # when no move helps is set aside and the others are met (three at
        # most; the supply current, the budget, never); kept when it leaves
        # fewer rows missing their limits.
        set r2 [search::run [dict create goals $goals conds $conds start [dict get $r point] \
            aside [Unreachable $s $conds [Space $s [dict get $r point]]] giveup 1 keep {idd} keepcache 1 \
            realize [list opamp7t::Realize $s] moves [list opamp7t::Moves [Space $s [dict get $r point]]] \
            predict [list opamp7t::Predicted $s $corr] setup {block::load opamp7t} \
            cost [list opamp7t::Cost $s] rounds [spec::choice $s rounds 30] trace $trace first $first]]
        incr used [dict get $r2 rounds]
        # The budget first: a design within it wins over one past it,
        # then the fewer rows missing.
        set b1 [Missing $s $r {idd}]; set b2 [Missing $s $r2 {idd}]
        if {$b2 < $b1 || ($b2 == $b1 && [Missing $s $r2] < [Missing $s $r])} { set r $r2 }
    }
    dict set r rounds $used
    # The design judged again by the full model (the rounds settle in
    # coarser time steps): what it prints and what it names out of reach.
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
        # The hand sizing's binding constraint, where it names a row that
        # misses, comes first, with the hand analysis' reason.
        lassign $binding brow bwhy
        if {$brow in $fails} { set fails [concat [list $brow] [lsearch -all -inline -not -exact $fails $brow]] }
        set conds_of [MissConds $s $r $conds]
        set msg {}
        foreach row $fails {
            set clause [OutOfReach $s $z $row [expr {[dict exists $conds_of $row] ? [dict get $conds_of $row] : {}}] \
                [expr {$row eq "vcm" ? "" : [dict get $worst $row]}]]
            if {$row eq $brow} { append clause " (hand analysis: [regsub {^infeasible: } $bwhy {}])" }
            lappend msg $clause
        }
        return -code error -errorcode {ADPOLE OUTOFREACH} -design $z -misses $conds_of \
            "out of reach: [join $msg {; }]"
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

# opamp7t::Score r aside -- how far a search's design falls short over the
#   range (lower is better): the worst shortfall of the rows not set aside
#   from the start and a tenth of the sum of their misses, then (a
#   thousandth) the rows set aside.
proc opamp7t::Score {r aside} {
    set phi 0.0; set sum 0.0; set off 0.0
    dict for {row w} [dict get $r eval worst] {
        set sh [expr {max(0.0, [dict get $w sh])}]
        if {$row in $aside} { set off [expr {$off + $sh}]; continue }
        set phi [expr {max($phi, $sh)}]
        set sum [expr {$sum + $sh}]
    }
    return [expr {$phi + 0.1 * $sum + 1e-3 * $off}]
}

# opamp7t::Missing s r -- how many rows a search's design misses by their
#   limits over the range (the common mode's range counts as one).
proc opamp7t::Missing {s r {only ""}} {
    set n 0
    dict for {row w} [dict get $r eval worst] {
        if {$row in {_vcm_lo _vcm_hi}} { continue }
        if {$only ne "" && $row ni $only} { continue }
        if {![string is double -strict [dict get $w value]] || ![spec::pass [spec::row $s $row] [dict get $w value]]} { incr n }
    }
    if {$only ne ""} { return $n }
    foreach row {_vcm_lo _vcm_hi} {
        if {[dict exists $r eval worst $row] && [dict get $r eval worst $row sh] > 0} { incr n; break }
    }
    return $n
}

# opamp7t::Retarget s t worst -- the hand sizing's targets moved by the
#   shortfalls a search ended with (worst: row -> {value sh ...}, sh in
#   natural-log units, search::shortfall): GB by the miss of gb, of the
#   slew (the slew bench's 20-80 % is mostly the closed loop's bandwidth)
#   and half that of the settling; the noise density's square, the
#   integrated noise and the offset by theirs (the current is the
#   search's to lower: the hand sizing keeps the limit); the phase
#   margin by its degrees; A0 by the worst of A0's, the rejections' dB; the
#   volt rows and A0 are checked where they missed (at_<row>), the input
#   range's top at least vcm and the swing margin when the common mode
#   left it. A row that met its goal moves nothing.
proc opamp7t::Retarget {s t worst} {
    set e [dict create]
    dict for {row w} $worst { dict set e $row [expr {max(0.0, [dict get $w sh]) * 1.1}] }
    set g [expr {max([Sh $e gb], [Sh $e slew], 0.5 * [Sh $e settle])}]
    dict set t gb [expr {[dict get $t gb] * exp($g)}]
    dict set t slew [expr {[dict get $t slew] * exp([Sh $e slew])}]
    dict set t s_noise [expr {[dict get $t s_noise] * exp(-2 * [Sh $e noise_1mhz])}]
    foreach row {noise_int offset} { dict set t $row [expr {[dict get $t $row] * exp(-[Sh $e $row])}] }
    dict set t pm [expr {[dict get $t pm] + 10 * [Sh $e pm]}]
    dict set t a0 [expr {[dict get $t a0] + 8.686 * max([Sh $e a0], [Sh $e cmrr], [Sh $e psrr_vdd], [Sh $e psrr_vss])}]
    # The volt rows and A0: the hand sizing checks them where the search
    # found them worst (at_<row>), the common mode's ends with the input
    # range's.
    foreach {row at} {swing_lo swing_lo icmr_lo icmr_lo swing_hi swing_hi icmr_hi icmr_hi
                      _vcm_hi icmr_hi _vcm_lo icmr_lo a0 a0} {
        if {[Sh $e $row] > 0} {
            set w [dict get $worst $row]
            dict set t at_$at [list [dict get $w corner] [dict get $w temp] [dict get $w vdd]]
        }
    }
    dict set t icmr_hi [expr {max([dict get $t icmr_hi], [spec::param $s vcm] + [tech::get rules swing_margin_v] * ([Sh $e _vcm_hi] > 0))}]
    return $t
}

proc opamp7t::Sh {e row} { return [expr {[dict exists $e $row] ? [dict get $e $row] : 0.0}] }

# opamp7t::Start s t -- the search's start point: the hand sizing (Search)
#   at the design corner to the targets t (Targets: the spec's limits with
#   their margins; Retarget moves them). Where
#   the hand sizing finds no design, the target it names is eased (for
#   the start only: the search judges the limits) until it does, a few
#   times; none at all raises INFEASIBLE naming the target. whyVar: the
#   row and the reason the hand sizing gave first ({} when it needed no
#   easing): the hand analysis' binding constraint.
proc opamp7t::Start {s t {whyVar ""}} {
    if {$whyVar ne ""} { upvar 1 $whyVar why }
    set why {}
    for {set n 0} {$n < 8} {incr n} {
        if {![catch {Search $s $t} z o]} { return [Point $z [expr {round([dict get $t pm])}]] }
        if {[lindex [dict get $o -errorcode] 1] ne "INFEASIBLE"} { return -options $o $z }
        set row ""
        regexp {^infeasible: (\S+)} $z - row
        if {$n == 0} { set why [list $row $z] }
        switch -- $row {
            noise_1mhz { dict set t s_noise [expr {[dict get $t s_noise] * 4}] }
            gb         { dict set t gb [expr {[dict get $t gb] / 1.5}] }
            pm         { dict set t pm [expr {[dict get $t pm] - 5}] }
            a0         { dict set t a0 [expr {[dict get $t a0] - 6}] }
            no - icmr_lo { dict set t icmr_lo [expr {[dict get $t icmr_lo] + 0.05}] }
            icmr_hi    { dict set t icmr_hi [expr {[dict get $t icmr_hi] - 0.05}] }
            swing_lo   { dict set t swing_lo [expr {[dict get $t swing_lo] + 0.05}] }
            swing_hi   { dict set t swing_hi [expr {[dict get $t swing_hi] - 0.05}] }
            default    { return -options $o $z }
        }
        dict set t idd [expr {[dict get $t idd] * 1.25}]
    }
    return -options $o $z
}

# opamp7t::Tops s conds space -- at each condition the highest output top
#   and input-range top any point of the space gives, from the devices'
#   tables alone, as predict takes them: VDD less M6's VSD(sat) (the least
#   over the sources' gm/ID and L), and VDD less 3/4 of the tail's VSD(sat)
#   and the pair's VSG (the least over its gm/ID and L). cond -> {swing_hi
#   icmr_hi}.
proc opamp7t::Tops {s conds space} {
    set vcm [spec::param $s vcm]
    set out {}
    foreach c $conds {
        lassign $c corner temp vdd
        set v6 Inf
        foreach g [dict get $space g6] {
            foreach l [dict get $space l6] {
                if {![Reach {device::at pfet_01v8 $corner $temp $l $g [expr {$vdd - $vcm}]} p]} {
                    set v6 [expr {min($v6, [dict get $p vdsat])}]
                }
            }
        }
        set v1 Inf
        foreach g [dict get $space g1] {
            foreach l [dict get $space l1] {
                if {![Reach {device::at pfet_01v8 $corner $temp $l $g 0.7} p]} {
                    set v1 [expr {min($v1, [dict get $p vgs])}]
                }
            }
        }
        dict set out $c [dict create swing_hi [expr {$vdd - $v6}] icmr_hi [expr {$vdd - 0.75 * $v6 - $v1}]]
    }
    return $out
}

# opamp7t::Reach script resVar -- 1 when the table lookup in script (run in
#   the caller) finds the point outside what the device reaches (a gm/ID
#   or length the tables do not give), 0 with its result in resVar; any
#   other error (no tables) is raised.
proc opamp7t::Reach {script resVar} {
    upvar 1 $resVar r
    if {[catch {uplevel 1 $script} r o]} {
        if {[lindex [dict get $o -errorcode] 1] ne "RANGE"} { return -options $o $r }
        return 1
    }
    return 0
}

# opamp7t::Unreachable s conds space -- the rows no point of the space can
#   meet at some condition (Tops): swing_hi and icmr_hi. The search sets
#   them aside from the start.
proc opamp7t::Unreachable {s conds space} {
    set tops [Tops $s $conds $space]
    set out {}
    foreach row {swing_hi icmr_hi} {
        if {![dict exists $s row,$row]} { continue }
        foreach c $conds {
            lassign $c corner temp vdd
            if {![spec::judged $s $row [dict create corner $corner temp $temp vdd $vdd]]} { continue }
            if {[dict get $tops $c $row] < [spec::limit $s $row]} { lappend out $row; break }
        }
    }
    return $out
}

# opamp7t::VcmCheck s conds -- refuse, before any search, a bench common
#   mode that no point of the space holds inside the input range: vcm and
#   the swing margin above the highest input-range top (Tops) at some
#   condition. One line naming vcm, the condition and the top.
proc opamp7t::VcmCheck {s conds} {
    set vcm [spec::param $s vcm]
    set sm [tech::get rules swing_margin_v]
    dict for {c t} [Tops $s $conds [Space $s]] {
        set top [dict get $t icmr_hi]
        if {$vcm + $sm > $top} {
            util::die "infeasible: vcm [util::fmt $vcm 3] V (param vcm, the benches' common mode) with the [util::fmt $sm 2] V margin lies above the input range's top at [join $c { }]: at most [util::fmt $top 3] V (VDD less the tail's least VSD(sat) and the pair's least VSG over the choices)" INFEASIBLE
        }
    }
}

# opamp7t::FromSizes s sizes -- the point of a sized design (a sizes file
#   read back): its lengths, currents and Rz mode; the gm/ID of the pair,
#   the load and the sources from its choices (the spec's first value where
#   the file has none), and the phase margin its Cc gives at the design
#   corner by the lecture's poles (the margin Realize sizes Cc for).
proc opamp7t::FromSizes {s z} {
    set c [dict get $z choices]
    foreach {key ch} {gmid_pair gmid_pair gmid_load gmid_load gmid_src gmid_src} {
        if {![dict exists $c $key]} { dict set z choices $key [lindex [spec::choice $s $ch] 0] }
    }
    set p [predict $s $z [spec::choice $s corner] [spec::choice $s temp] [spec::param $s vdd] fast]
    return [Point $z [expr {int(floor([dict get $p pm]))}]]
}

# opamp7t::Point sizes pmt -- the free variables of a design (see Realize);
#   pmt the phase margin its Cc was sized for.
proc opamp7t::Point {z pmt} {
    set ib [dict get $z bias ibias]
    set c [dict get $z choices]
    return [dict create g1 [dict get $c gmid_pair] l1 [dict get $z devices M1 l] \
        g3 [dict get $c gmid_load] l3 [dict get $z devices M3 l] l5 [dict get $z devices M5 l] \
        g6 [dict get $c gmid_src] l6 [dict get $z devices M6 l] rz [dict get $c rz] \
        k [expr {int(round([dict get $z bias itail] / $ib))}] \
        m [expr {int(round([dict get $z bias i5] / $ib))}] pmt $pmt]
}

# opamp7t::Space s ?x0? -- the values each free variable may take (with x0's,
#   a start's, among them): a choice
#   given as a list is the range searched; one value is a starting point,
#   the range around it tech's (search section). rz: the modes the choice
#   lists.
proc opamp7t::Space {s {x0 ""}} {
    set sp {}
    foreach {v ch} {g1 gmid_pair g3 gmid_load g6 gmid_src l1 l_pair l3 l_load l5 l_drv l6 l_src} {
        set vals [spec::choice $s $ch [tech::get search $ch]]
        if {[llength $vals] == 1} { set vals [concat [tech::get search $ch] $vals] }
        if {$x0 ne ""} { lappend vals [dict get $x0 $v] }
        dict set sp $v [lsort -real -unique $vals]
    }
    dict set sp rz [spec::choice $s rz]
    return $sp
}

# opamp7t::Moves space x -- the moves from a point: the tail's and the
#   second stage's currents (in ibias units) up and down by a small and a
#   large step, both together, their split, the phase margin Cc is sized
#   for by 1 and 4 degrees, each
#   other variable to its neighbours in its range, Rz to its other modes.
#   list of {label point}.
proc opamp7t::Moves {space x} {
    set out {}
    foreach {v lo} {k 2 m 1} {
        set n [dict get $x $v]
        set seen {}
        foreach f {1.08 1.35} {
            foreach n2 [list [expr {max($n + 1, int(round($n * $f)))}] [expr {min($n - 1, int(round($n / $f)))}]] {
                if {$n2 < $lo || $n2 in $seen} { continue }
                lappend seen $n2
                lappend out [list "$v $n -> $n2" [dict replace $x $v $n2]]
            }
        }
    }
    # Both stages' currents together (up and down by the two steps), and
    # their split (a tenth of the tail moved to or from the second stage).
    set k [dict get $x k]; set m [dict get $x m]
    foreach f {1.08 1.35} {
        set ku [expr {max($k + 1, int(round($k * $f)))}]; set mu [expr {max($m + 1, int(round($m * $f)))}]
        set kd [expr {min($k - 1, int(round($k / $f)))}]; set md [expr {min($m - 1, int(round($m / $f)))}]
        lappend out [list "k m $k $m -> $ku $mu" [dict replace $x k $ku m $mu]]
        if {$kd >= 2 && $md >= 1} { lappend out [list "k m $k $m -> $kd $md" [dict replace $x k $kd m $md]] }
    }
    set d [expr {max(1, int(round(0.1 * ($k + $m))))}]
    if {$m - $d >= 1} { lappend out [list "split $k $m -> [expr {$k + $d}] [expr {$m - $d}]" [dict replace $x k [expr {$k + $d}] m [expr {$m - $d}]]] }
    if {$k - $d >= 2} { lappend out [list "split $k $m -> [expr {$k - $d}] [expr {$m + $d}]" [dict replace $x k [expr {$k - $d}] m [expr {$m + $d}]]] }
    # Cc by the phase margin at the design corner (Cc follows gm1 and p2).
    set p [dict get $x pmt]
    foreach d {1 4 -1 -4} {
        set p2 [expr {$p + $d}]
        if {$p2 >= 30 && $p2 <= 85} { lappend out [list "pmt $p -> $p2 deg" [dict replace $x pmt $p2]] }
    }
    foreach v {g1 l1 g3 l3 l5 l6 g6} {
        set vals [dict get $space $v]
        set i [lsearch -real $vals [dict get $x $v]]
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j < 0 || $j >= [llength $vals]} { continue }
            lappend out [list "$v [dict get $x $v] -> [lindex $vals $j]" [dict replace $x $v [lindex $vals $j]]]
        }
    }
    foreach mode [dict get $space rz] {
        if {$mode ne [dict get $x rz]} { lappend out [list "rz [dict get $x rz] -> $mode" [dict replace $x rz $mode]] }
    }
    return $out
}

# opamp7t::Realize s x -- the sizes of a point: the tail k x ibias (the pair
#   carries half each), the second stage m x ibias, each device at its
#   gm/ID and L at the design corner (M5 at the load's VGS, so no
#   systematic offset), Cc for the phase margin pmt there, and Rz by its
#   mode; rounded to fingers as the
#   layout draws them (Round). A device that cannot be drawn there (M5
#   unable to sit at the load's VGS, a finger outside the model's bins) is
#   an error: no design at that point.
proc opamp7t::Realize {s x} {
    variable realized
    # Keyed by what the sizes depend on (the spec's conditions and choices
    # that Context and Round read, and the point), not by the spec's path:
    # two specs at one path (a copy edited in memory, a sweep) differ.
    set key [list [Context $s] [spec::choice $s p2_over_gb 0] $x]
    if {[info exists realized($key)]} {
        lassign $realized($key) code r
        if {$code} { util::die $r RANGE }
        return $r
    }
    set code [catch {RealizeNew $s $x} r o]
    if {$code && [lindex [dict get $o -errorcode] 0] ne "ADPOLE"} { return -options $o $r }
    set realized($key) [list $code $r]
    if {$code} { util::die $r RANGE }
    return $r
}

proc opamp7t::RealizeNew {s x} {
    set ctx [Context $s]
    dict with ctx {}
    dict with x {}
    set i1 [expr {$k * $ibias / 2.0}]
    set n3 [device::at nfet_01v8 $corner $temp $l3 $g3 0.7]
    set n3 [device::at nfet_01v8 $corner $temp $l3 $g3 [dict get $n3 vgs]]
    set vgs3 [dict get $n3 vgs]
    set p1 [device::at pfet_01v8 $corner $temp $l1 $g1 0.7]
    set p1 [device::at pfet_01v8 $corner $temp $l1 $g1 [device::clamp [expr {$vcm + [dict get $p1 vgs] - $vgs3}]]]
    set w1 [expr {$i1 / [dict get $p1 id_w]}]
    set w3 [expr {$i1 / [dict get $n3 id_w]}]
    set n5 [AtVgs nfet_01v8 $corner $temp $l5 $vgs3 [device::clamp $vcm]]
    set g5 [dict get $n5 gm_id]
    set i5 [expr {$m * $ibias}]
    # Cc: the least that gives the phase margin pmt at the design corner by
    # the lecture's poles (the mirror's, p2 with the nodes' capacitance,
    # the zero, Rz's pole), as the hand sizing takes it.
    set p6 [device::at pfet_01v8 $corner $temp $l6 $g6 [expr {$vdd - $vcm}]]
    set gm1 [expr {$g1 * $i1}]
    set gm3 [expr {$g3 * $i1}]
    set p3 [expr {$gm3 / (2 * [dict get $n3 cgg_w] * $w3 + $cdr * ($w1 + $w3))}]
    set cle [expr {$cl + 0.5 * [dict get $p1 cgg_w] * $w1}]
    lassign [Stage2Nodes $i5 $g5 $n5 $p6 $w1 $w3 $cle $cdr] gm5 w5 w6 c1 c2
    set cc [CcForPm [dict create p2_over_gb [spec::choice $s p2_over_gb 0] pm $pmt] $gm1 $gm5 $c1 $c2 $cle $p3 $rz]
    if {$cc eq ""} { util::die "no Cc up to 50 pF gives $pmt deg" RANGE }
    set rzv [rz_for $rz $gm5 $cc $cl]
    set z [Round $s [dict create l1 $l1 l3 $l3 l5 $l5 l6 $l6 i1 $i1 g1 $g1 g3 $g3 g5 $g5 g6 $g6 \
        i5 $i5 w1 $w1 w3 $w3 w5 $w5 cc $cc rz $rzv cc_min_pm 0 rzmode $rz]]
    bins::check_sizes [Schematic $z]
    return $z
}

# opamp7t::Cost s sizes -- {current area} of a design (choice cost area:
#   {area current}): the supply current at the design corner (the tail,
#   the second stage and ibias) and the area predicted (Area).
proc opamp7t::Cost {s z} {
    set b [dict get $z bias]
    set c [list [expr {[dict get $b itail] + [dict get $b i5] + [dict get $b ibias]}] [Area $s $z]]
    if {[spec::choice $s cost current] eq "area"} { return [lreverse $c] }
    return $c
}

# opamp7t::CcMinPm s sizes worst corr -- the least Cc (F) that keeps the
#   phase margin's limit where it is worst, by the full model (bisection
#   between a fifth of Cc and Cc, 8 steps); the design's Cc if it misses
#   there already.
proc opamp7t::CcMinPm {s z worst corr} {
    if {![dict exists $worst pm]} { return [dict get $z devices Cc c] }
    set w [dict get $worst pm]
    set cond [list [dict get $w corner] [dict get $w temp] [dict get $w vdd]]
    set lim [spec::limit $s pm]
    set cc [dict get $z devices Cc c]
    if {[dict get $w value] < $lim} { return $cc }
    set lo [expr {$cc / 5}]; set hi $cc
    for {set n 0} {$n < 8} {incr n} {
        set mid [expr {sqrt($lo * $hi)}]
        dict set z devices Cc c $mid
        if {[dict get $z choices rz] eq "lhp" && [dict exists $z devices Rz]} {
            dict set z devices Rz r [rz_for lhp [dict get [Bias $s $z {*}$cond] M5 gm] $mid [spec::param $s cl]]
        }
        if {![catch {Predicted $s $corr $z {*}$cond 1} p] && [dict get $p pm] >= $lim} { set hi $mid } else { set lo $mid }
    }
    return $hi
}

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
        return "vcm: the benches' common mode [spec::param $s vcm] V lies outside the input range (with [tech::get rules swing_margin_v] V each side) at $where"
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

# opamp7t::Correct pred corr -- the prediction with each corrected row
#   moved by simulation's word: corr row -> {measured predicted}; rows in
#   dB, degrees and volts (the swing and the input range) by the
#   difference, the others by the ratio.
proc opamp7t::Correct {pred corr} {
    dict for {row mp} $corr {
        if {![dict exists $pred $row]} { continue }
        lassign $mp m p
        set v [dict get $pred $row]
        if {$row in {a0 pm cmrr psrr_vdd psrr_vss swing_lo swing_hi icmr_lo icmr_hi}} {
            dict set pred $row [expr {$v + $m - $p}]
        } elseif {$p != 0} {
            dict set pred $row [expr {$v * $m / $p}]
        }
    }
    return $pred
}

# opamp7t::SlewTail s sizes b corner temp vdd -- the tail current (A) while
#   one side of the pair carries all of it at vcm: VSG1 at the whole tail
#   current, the tail's VSD what is left (see Src).
proc opamp7t::SlewTail {s sizes b corner temp vdd} {
    set vcm [spec::param $s vcm]
    set i [dict get $b itail]
    set vsd 0.7
    for {set k 0} {$k < 5} {incr k} {
        set p [device::op $sizes M1 $i $corner $temp $vsd]
        set vtail [expr {$vcm + [dict get $p vgs]}]
        set vsd [expr {$vtail - [dict get $b M3 vgs]}]
        set i [expr {0.5 * ($i + [Src $sizes M8 [dict get $b vsg] [expr {$vdd - $vtail}] $corner $temp])}]
    }
    return $i
}

# opamp7t::StepSim s sizes b corner temp vdd ?mode? -- a step bench in the
#   large signal, both edges of the output step integrated in time. mode
#   invert (the step bench): the inverting gain -1 (rin = rf = rstep, inp
#   at vcm), the output stepping by the spec's step from 0.35 V (see
#   InvertEdge). mode follower (the slew bench): the unity-gain follower,
#   inn the output, inp stepping between slew_lo and slew_hi, no resistors
#   (see FollowerEdge). In both, n1 (the mirror's diode, both gates) takes
#   M1's current against M3's along its table curve; n2 (C1) takes M2's
#   less M4's copy and feeds Cc through Rz; the output takes M6's current
#   less M5's at the n2 voltage (from the table along VGS) and Cc's.
#   Returns a dict: slew (the slower edge's 20-80 % slew, V/s), slew_rise,
#   slew_fall, and for invert settle (the later edge's settling to the
#   spec's band, s) and overshoot (the larger, fraction); for follower
#   peak_rise and peak_fall (each edge's steepest dV/dt between its 20 %
#   and 80 % crossings, V/s).
proc opamp7t::StepSim {s sizes b corner temp vdd {mode invert} {res 80}} {
    set vcm [spec::param $s vcm]
    set step [spec::param $s step]
    set cl [spec::param $s cl]
    set cc [dict get $sizes devices Cc c]
    set i6 [dict get $b i5]
    # The inverting input: rin from vin, rf from the output (InvertEdge).
    set r [Rstep $s]
    set rz [expr {[dict exists $sizes devices Rz] ? [dict get $sizes devices Rz r] : 0.0}]
    # The nodes' capacitances from the tables (a rule of thumb, 2 Cgg3 and
    # 0.6 fF/um of junction, put n1's 20 % high: the diode's Cgd counted,
    # the fingers' shared junctions not; the settling rang 20 % long at
    # -40 C): n1 (the mirror's diode: its pole and the zero at twice it
    # leave the slow tail of a 0.1 % settling) the mirror's Cgs and Cgb,
    # M4's Cgd, M3's junction (M1's to the tail and its Cgd to inn are the
    # edges' own); n2 M5's Cgs and Cgb, M4's junction, M2's and M4's Cgd
    # and M5's; the output CL, M5's and M6's junctions and M6's Cgd.
    set cap [list apply {{b sizes n col} {
        set nf [dict get $sizes devices $n nf]
        if {$col eq "cgb_w"} {
            return [expr {max(0.0, ([dict get $b $n cgg_w] - [dict get $b $n cgs_w] - [dict get $b $n cgd_w]) * [dict get $b $n w])}]
        }
        set x [expr {[dict get $b $n $col] * [dict get $b $n w]}]
        if {$col eq "cdb_w"} { set x [expr {$x * int(($nf + 1) / 2) / double($nf)}] }
        return $x
    }} $b $sizes]
    set cn1 [expr {[{*}$cap M3 cgs_w] + [{*}$cap M3 cgb_w] + [{*}$cap M4 cgs_w] + [{*}$cap M4 cgb_w] \
        + [{*}$cap M4 cgd_w] + [{*}$cap M3 cdb_w]}]
    set c1 [expr {[{*}$cap M5 cgs_w] + [{*}$cap M5 cgb_w] + [{*}$cap M4 cdb_w] + [{*}$cap M2 cgd_w] \
        + [{*}$cap M4 cgd_w] + [{*}$cap M5 cgd_w]}]
    set c2 [expr {$cl + [{*}$cap M5 cdb_w] + [{*}$cap M6 cdb_w] + [{*}$cap M6 cgd_w]}]
    if {$mode eq "follower"} {
        # M3's diode current against its VGS (at its bias VDS), half the
        # tail's current at rest; M4 copies it to n2.
        set v3 [dict get $b M3 vgs]
        lassign [IvCurve $sizes M3 $v3 $v3 [dict get $b i1] $corner $temp] wg jg
        set lo [spec::param $s slew_lo]; set hi [spec::param $s slew_hi]
        set nodes [dict create c1 $c1 c2 $c2 cc $cc cn1 $cn1 rz $rz i6 $i6 vdd $vdd res $res]
        set out {}
        foreach {y0 y1} [list $lo $hi $hi $lo] {
            lappend out {*}[FollowerEdge $s $sizes $b $corner $temp $nodes [list $wg $jg] $y0 $y1]
        }
        lassign $out sr1 pk1 sr2 pk2
        return [dict create slew [expr {min($sr1, $sr2)}] slew_rise $sr1 slew_fall $sr2 \
            peak_rise $pk1 peak_fall $pk2]
    }
    set nodes [dict create c1 $c1 c2 $c2 cc $cc cn1 $cn1 rz $rz vdd $vdd r $r res $res]
    set lo 0.35; set hi [expr {$lo + $step}]
    set out {}
    set grids [StepGrids $sizes $b $corner $temp $vdd $vcm $lo $hi]
    foreach {y0 y1} [list $lo $hi $hi $lo] {
        lappend out {*}[InvertEdge $s $sizes $b $corner $temp $nodes $grids $y0 $y1]
    }
    lassign $out sr1 ts1 p1 sr2 ts2 p2
    return [dict create slew [expr {min($sr1, $sr2)}] slew_rise $sr1 slew_fall $sr2 \
        settle [expr {max($ts1, $ts2)}] overshoot [expr {max($p1, $p2)}]]
}

# opamp7t::FollowerEdge s sizes b corner temp nodes mirror y0 y1 -- one edge
#   of the slew bench in the large signal: the unity-gain follower (inn is
#   the output) at rest at y0, inp stepped to y1 at t = 0. Returns {sr pk}:
#   the 20-80 % slew (V/s; 0 when the output never reaches 80 %) and the
#   steepest dV/dt between the two crossings. nodes: c1 c2 cc cn1 rz i6 vdd
#   (see StepSim); mirror: M3's {vgs ids} curve.
#   The tail is a node of its own: M8's current at its VSD (Src, so a
#   starved tail shows) against M1's and M2's, each along the pair's table
#   curve at its VSG (not tanh: the pair's gates move apart by the whole
#   step, a few tenths of a volt). Each gate couples to the tail through
#   its Cgs and Cgb: the output (M1's gate) carries M1's, and when the tail
#   follows the output (rising: M1 conducts) the tail's junctions and M2's
#   gate charge from the tail current, which Cc then lacks; when it stays
#   (falling: M2 at the fixed input conducts) M1's gate charge does. Its
#   junctions are M8's drain and the pair's drains (the pair's bulk is the
#   tail). The pair's drain currents lag by their transcapacitance; M4
#   copies M3 at its own VDS; M5's curve is taken at VDS the step's middle
#   (the output is its drain), M5 and M6 move with the output by their
#   output conductance; the bias node (the gates of M6, M7, M8) is pushed
#   by the output and the tail through M6's and M8's Cgd. Against ngspice
#   on the committed design over the full form: within 8.6 % away from
#   1.62 V (the falling edge, the slower; the rising one 3 to 9 % fast).
proc opamp7t::FollowerEdge {s sizes b corner temp nodes mirror y0 y1} {
    dict with nodes {}
    lassign $mirror wg jg
    set M1 [dict get $b M1]
    set v3 [dict get $b M3 vgs]
    # The pair's curve at its VSD at rest, carrying half the tail at rest.
    set v0 [dict get $M1 vgs]
    lassign [IvCurve $sizes M1 $v0 [expr {[dict get $b vtail] - $v3}] [dict get $b i1] $corner $temp] pg pc
    # ... and along its I-V curves at its own VSD while the edge runs (n2
    # cannot rise past the tail: at 125 C the pair's VSG is low, M2 leaves
    # saturation as n2 rises, and M5's drive on a falling edge is cut).
    set pair [Grid2Memo pair [list [dict get $sizes devices M1] $corner $temp] [device::iv $sizes M1 $corner $temp] [Axis $v0] {0.0 0.05 0.1 0.2 0.3 0.45 0.6 0.8 1.0 1.3 1.6}]
    set ka 0
    set k1s [expr {[dict get $b i1] / [lindex [On2 $pair $v0 [expr {[dict get $b vtail] - $v3}] ka] 0]}]
    # M8 against the tail's voltage, over the tail's reach.
    set tg {}; set tc {}
    set c8 [device::iv $sizes M8 $corner $temp]
    set a [expr {min($y0, $y1) + 0.6 * $v0}]
    set z [expr {max($y0, $y1) + 1.4 * $v0}]
    for {set k 0} {$k <= 16} {incr k} {
        set x [expr {$a + ($z - $a) * $k / 16.0}]
        lappend tg $x; lappend tc [lindex [device::ids $c8 [dict get $b vsg] [expr {$vdd - $x}]] 0]
    }
    # M5 along VGS at the step's middle; the output's swing moves M5's and
    # M6's currents by their output conductance (M6 carries I6 with the
    # output at vcm), and n2's against n1 moves M4's copy by M4's.
    set v5 [dict get $b M5 vgs]
    set ym [expr {0.5 * ($y0 + $y1)}]
    # M5 along its I-V curves at several VDS (the output): near the swing's
    # bottom it leaves saturation, and the falling edge slows (a 0.5 pF
    # design's step ended 14 mV above it: 40 % slower at 125 C).
    set lo5 [expr {min($y0, $y1)}]; set hi5 [expr {max($y0, $y1)}]
    set x5 [lsort -real -unique [list 0.0 0.03 0.06 0.1 0.15 0.2 [expr {max(0.02, $lo5 - 0.05)}] $lo5 $ym $hi5 [expr {$hi5 + 0.1}] [expr {$hi5 + 0.3}]]]
    set m5 [Grid2Memo m5 [list [dict get $sizes devices M5] $corner $temp] [device::iv $sizes M5 $corner $temp] [Axis $v5] $x5]
    # Scaled to carry I6 at rest at vcm (the curves' current and the
    # operating point's agree to a fraction of a percent).
    set k5 0
    set k5s [expr {$i6 / [lindex [On2 $m5 $v5 [spec::param $s vcm] k5] 0]}]
    set go6 [dict get $b M6 go]
    set vcm [spec::param $s vcm]
    set l4 [expr {[dict get $b M3 go] / [dict get $b i1]}]
    # The bias node (M7's diode, the gates of M6, M7 and M8): the output
    # and the tail move it through M6's and M8's Cgd, and it relaxes
    # through M7 (tens of ns): a rising output lowers I6 and the tail
    # current while it moves, a falling one raises them.
    set cb 0.0
    foreach n {M6 M7 M8} { set cb [expr {$cb + [dict get $b $n cgg]}] }
    set cd6 [expr {[dict get $b M6 cgd_w] * [dict get $b M6 w]}]
    set cd8 [expr {[dict get $b M8 cgd_w] * [dict get $b M8 w]}]
    set g7 [expr {[dict get $b M7 gm] + [dict get $b M7 go]}]
    set gm6 [dict get $b M6 gm]; set gm8 [dict get $b M8 gm]
    # The capacitances at the tail: each gate's Cgs + Cgb (its Cgg less
    # Cgd), the junctions (inner diffusions shared by the fingers).
    set cgt [expr {[dict get $M1 cgg] - [dict get $M1 cgd_w] * [dict get $M1 w]}]
    set ct 0.0
    foreach {n m} {M8 1 M1 2} {
        set nf [dict get $sizes devices $n nf]
        set ct [expr {$ct + $m * [dict get $b $n cdb_w] * [dict get $b $n w] * int(($nf + 1) / 2) / double($nf)}]
    }
    set ctot [expr {$ct + 2 * $cgt}]
    # The pair's transcapacitance: a drain's current lags its VSG by Cm
    # dVSG/dt (M1 turning on as the output falls gives n1 less at first).
    set cm [expr {[dict get $M1 cm_w] * [dict get $M1 w]}]
    set c2f [expr {$c2 + $cgt}]
    # Rest at y0: the tail where the pair carries M8's current, n1 where M3
    # carries M1's half, n2 where M5 carries I6.
    set vt [expr {$y0 + $v0}]
    for {set k 0} {$k < 6} {incr k} {
        set vt [expr {$y0 + [Interp $pc $pg [expr {0.5 * [Interp $tg $tc $vt]}]]}]
    }
    set v1 [Interp $jg $wg [expr {0.5 * [Interp $tg $tc $vt]}]]
    set vn $v5
    for {set k 0} {$k < 30} {incr k} {
        lassign [On2 $m5 $vn $y0 k5] i5 g5
        set gk [expr {$k5s * $g5}]
        set dv [expr {($i6 - $go6 * ($y0 - $vcm) - $k5s * $i5) / ($gk > 1e-9 ? $gk : 1e-9)}]
        set vn [expr {$vn + ($dv > 0.05 ? 0.05 : $dv < -0.05 ? -0.05 : $dv)}]
        if {abs($dv) < 1e-7} { break }
    }
    set vo $y0; set q [expr {$vn - $vo}]
    # The input's edge shares its charge over the tail's capacitance, and
    # the tail's jump reaches the output through M1's gate (n2 follows it
    # through Cc).
    set vin $y1
    set jt [expr {$cgt / $ctot * ($y1 - $y0)}]
    set vt [expr {$vt + $jt}]
    set jo [expr {$cgt / $c2f * $jt}]
    set vo [expr {$vo + $jo}]
    set vn [expr {$vo + $q}]
    set vb [expr {($cd6 * $jo + $cd8 * $jt) / $cb}]
    # Time step from the closed loop's speed, fine enough for the 20-80 %
    # window (the crossings interpolated between steps); the search's
    # rounds (res 50) a fiftieth (within 2 % of the full model's step).
    set gm1 [dict get $M1 gm]
    set tau [expr {$cc / ($gm1 * 0.5)}]
    set dt [expr {$res >= 80 ? min($tau / 50.0, max(0.25e-9, $tau / 150.0)) : $tau / double($res)}]
    # n2, the output and Cc (through Rz) stepped backward together, M5
    # linearized about the last step (see InvertEdge).
    set a1 [expr {$c1 / $dt}]; set a2 [expr {$c2f / $dt}]; set a3 [expr {$cc / $dt}]
    set gz [expr {1.0 / max($rz, 1e-3)}]
    set ge [expr {$gz * $a3 / ($a3 + $gz)}]
    set tend [expr {max(60 * $tau, 4 * abs($y1 - $y0) * $cc / [Interp $tg $tc $vt])}]
    set span [expr {$y1 - $y0}]
    set t 0.0; set f 0.0; set t20 ""; set t80 ""; set pk 0.0; set dvo 0.0
    set ka 0; set kb 0; set kt 0; set k3 0; set k5 0
    while {$t < $tend} {
        # The tail stepped backward: its pole (Ct over the pair's gm) is
        # faster than the step.
        lassign [On2 $pair [expr {$vt - $vo}] [expr {$vt - $v1}] ka] ia ga
        lassign [On2 $pair [expr {$vt - $vin}] [expr {$vt - $vn}] kb] ib gb
        set ia [expr {$k1s * $ia}]; set ga [expr {$k1s * $ga}]
        set ib [expr {$k1s * $ib}]; set gb [expr {$k1s * $gb}]
        lassign [OnCurve $tg $tc $vt kt] i8 g8
        set i8 [expr {$i8 - $gm8 * $vb}]
        set vtn [expr {$vt + $dt * ($i8 - $ia - $ib + $cgt * $dvo) / ($ctot + $dt * ($ga + $gb - $g8))}]
        set dvt [expr {($vtn - $vt) / $dt}]
        set vt $vtn
        set ia [expr {$k1s * [lindex [On2 $pair [expr {$vt - $vo}] [expr {$vt - $v1}] ka] 0]}]
        set ib [expr {$k1s * [lindex [On2 $pair [expr {$vt - $vin}] [expr {$vt - $vn}] kb] 0]}]
        set ia [expr {$ia - $cm * ($dvt - $dvo)}]
        set ib [expr {$ib - $cm * $dvt}]
        # n1 stepped backward; n2 takes M2's current less M4's copy.
        lassign [OnCurve $wg $jg $v1 k3] i3 g3
        set in2 [expr {$ib - $i3 * (1 + $l4 * ($vn - $v1))}]
        set v1 [expr {$v1 + ($ia - $i3) * $dt / ($cn1 + $g3 * $dt)}]
        if {!($v1 > 0.0)} { set v1 0.0 }
        lassign [On2 $m5 $vn $vo k5] i5 g5m g5d
        set i5 [expr {$k5s * $i5}]; set g5m [expr {$k5s * $g5m}]
        set g5o [expr {$k5s * $g5d + $go6}]
        # The output: M6 less M5, and M1's gate charge as the tail moves.
        set iout [expr {$i6 - $go6 * ($vo - $vcm) - $gm6 * $vb - $i5 + $cgt * $dvt}]
        lassign [BackStep $a1 $a2 $ge $g5m $g5o $vn $vo $q $in2 $iout $vdd] vn von iz
        set dvo [expr {($von - $vo) / $dt}]
        set vo $von
        set vb [expr {($vb + $dt * ($cd6 * $dvo + $cd8 * $dvt) / $cb) / (1 + $dt * $g7 / $cb)}]
        set q [expr {$q + $dt * $iz / $cc}]
        set t [expr {$t + $dt}]
        set fp $f
        set f [expr {($vo - $y0) / $span}]
        if {$t20 eq "" && $f >= 0.2} { set t20 [expr {$t - $dt * ($f - 0.2) / ($f - $fp)}] }
        if {$t20 ne "" && $t80 eq "" && $fp >= 0.2 && $dvo / $span > $pk} { set pk [expr {$dvo / $span}] }
        if {$f >= 0.8} { set t80 [expr {$t - $dt * ($f - 0.8) / ($f - $fp)}]; break }
    }
    if {$t80 eq ""} { return {0.0 0.0} }
    return [list [expr {0.6 * abs($span) / ($t80 - $t20)}] [expr {$pk * abs($span)}]]
}

# opamp7t::StepGrids sizes b corner temp vdd vcm lo hi -- the devices'
#   large-signal curves for the step bench between output levels lo and
#   hi, from their I-V tables (device::iv): a dict of grids (see On2) for
#   the pair (M1, M2) and M4 and M5 along VGS at several VDS, and of
#   curves {x i} for M3's diode (along its VGS), M8 (along the tail's
#   voltage, at the bias node's rest) and M6 (along the output's).
proc opamp7t::StepGrids {sizes b corner temp vdd vcm lo hi} {
    set vb [dict get $b vsg]
    set g {}
    set v0 [dict get $b M1 vgs]
    set c [device::iv $sizes M1 $corner $temp]
    # (The slew model's pair grid is the same one: Grid2Memo.)
    dict set g pair [Grid2Memo pair [list [dict get $sizes devices M1] $corner $temp] $c [Axis $v0] {0.0 0.05 0.1 0.2 0.3 0.45 0.6 0.8 1.0 1.3 1.6}]
    set v3 [dict get $b M3 vgs]
    set c [device::iv $sizes M3 $corner $temp]
    set xs [Axis $v3]
    dict set g m3 [list $xs [lmap v $xs { lindex [device::ids $c $v $v] 0 }]]
    dict set g m4 [Grid2 $c $xs {0.0 0.1 0.25 0.45 0.65 0.85 1.1 1.4}]
    set c [device::iv $sizes M5 $corner $temp]
    set x5 [list 0.0 0.05 0.1 [expr {max(0.15, $lo - 0.1)}] $lo [expr {0.5 * ($lo + $hi)}] $hi [expr {$hi + 0.1}] [expr {$hi + 0.3}]]
    dict set g m5 [Grid2 $c [Axis [dict get $b M5 vgs]] [lsort -real -unique $x5]]
    set c [device::iv $sizes M8 $corner $temp]
    set xs [Span 0.3 1.3 [dict get $b vtail] 41]
    dict set g m8 [list $xs [lmap x $xs { lindex [device::ids $c $vb [expr {$vdd - $x}]] 0 }]]
    set c [device::iv $sizes M6 $corner $temp]
    set xs [Span 0.0 1.0 $vdd 41]
    dict set g m6 [list $xs [lmap x $xs { lindex [device::ids $c $vb [expr {$vdd - $x}]] 0 }]]
    dict set g c [DcCurves $sizes $corner $temp $vdd $vb]
    return $g
}

# opamp7t::Axis v0 -- a device's VGS axis about its rest v0: 0.3 to 1.5
#   times it in 21 steps, and 4 mV apart within 6 % of it (the small
#   signal's gm at rest is the curve's slope between two points: 30 mV
#   apart it was 30 % off in moderate inversion, and the settling rang).
proc opamp7t::Axis {v0} {
    return [lsort -real -unique [concat [Span 0.3 1.5 $v0 21] [Span 0.94 1.06 $v0 25]]]
}

# opamp7t::Span a z v n -- n values from a v to z v.
proc opamp7t::Span {a z v n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {$v * ($a + ($z - $a) * $k / ($n - 1.0))}] }
    return $out
}

# opamp7t::Grid2 c vgs vds -- {vgs vds ids}: the curve c (device::iv) along
#   vgs at each VDS of vds (ids: a list of currents per VDS).
proc opamp7t::Grid2 {c vgs vds} {
    set ids {}
    foreach x $vds { lappend ids [device::ids_vgs $c $vgs $x] }
    return [list $vgs $vds $ids]
}

# opamp7t::BackStep a1 a2 ge g5m g5o vn vo q in2 iout vdd -- {vn vo iz}: n2,
#   the output and Cc (through Rz) stepped backward together (FollowerEdge,
#   InvertEdge): a1 = C1/dt, a2 = C2/dt, ge Rz and Cc in series over the
#   step, M5 linearized (g5m along VGS, g5o the output's own conductance),
#   in2 and iout the currents into n2 and the output at the last step;
#   the nodes held between the rails, iz Cc's current.
proc opamp7t::BackStep {a1 a2 ge g5m g5o vn vo q in2 iout vdd} {
    set m11 [expr {$a1 + $ge}]; set m12 [expr {-$ge}]
    set m21 [expr {$g5m - $ge}]; set m22 [expr {$a2 + $g5o + $ge}]
    set r1 [expr {$a1 * $vn + $in2 + $ge * $q}]
    set r2 [expr {($a2 + $g5o) * $vo + $iout + $g5m * $vn - $ge * $q}]
    set det [expr {$m11 * $m22 - $m12 * $m21}]
    set x [expr {($r1 * $m22 - $m12 * $r2) / $det}]
    set y [expr {($m11 * $r2 - $m21 * $r1) / $det}]
    # (Each held between 0 and vdd.)
    return [list [expr {$x > $vdd ? $vdd : $x > 0.0 ? $x : 0.0}] [expr {$y > $vdd ? $vdd : $y > 0.0 ? $y : 0.0}] [expr {$ge * ($x - $y - $q)}]]
}

# opamp7t::Grid2Memo tag key c vgs vds -- Grid2, the last one of each tag
#   kept with its key (the device and condition: the slew bench's two
#   edges share their devices' grids).
proc opamp7t::Grid2Memo {tag key c vgs vds} {
    variable g2memo
    set k [list $key $vgs $vds]
    if {[info exists g2memo($tag)] && [lindex $g2memo($tag) 0] eq $k} { return [lindex $g2memo($tag) 1] }
    set g [Grid2 $c $vgs $vds]
    set g2memo($tag) [list $k $g]
    return $g
}

# opamp7t::On2 g vg vd kVar -- {i di/dvgs di/dvds} on a Grid2: along VGS
#   by OnCurve (its segment index in kVar, the VDS segment's in kVar's
#   name with j), linear in VDS between the curves around vd (straight on
#   past the last).
proc opamp7t::On2 {g vg vd kVar} {
    upvar 1 $kVar k ${kVar}j j
    lassign $g vgs vds ids
    set n [llength $vds]
    # The VDS segment walked from the last one (kVar's j).
    if {![info exists j] || $j > $n - 2} { set j 0 }
    while {$j > 0 && [lindex $vds $j] > $vd} { incr j -1 }
    while {$j < $n - 2 && [lindex $vds $j+1] < $vd} { incr j }
    set xa [lindex $vds $j]; set xb [lindex $vds $j+1]
    set f [expr {($vd - $xa) / ($xb - $xa)}]
    if {!($f > 0.0)} { set f 0.0 }
    # Both curves along VGS as OnCurve takes each (they share the VGS
    # axis, so the segment is found once): ends held, slope 0 there.
    set ya [lindex $ids $j]; set yb [lindex $ids $j+1]
    set last [expr {[llength $vgs] - 1}]
    if {$vg <= [lindex $vgs 0]} {
        set k 0
        set ia [lindex $ya 0]; set ib [lindex $yb 0]; set ga 0.0; set gb 0.0
    } elseif {$vg >= [lindex $vgs $last]} {
        set k [expr {$last - 1}]
        set ia [lindex $ya $last]; set ib [lindex $yb $last]; set ga 0.0; set gb 0.0
    } else {
        while {$k > 0 && [lindex $vgs $k] > $vg} { incr k -1 }
        while {$k < $last - 1 && [lindex $vgs $k+1] <= $vg} { incr k }
        set a [lindex $vgs $k]
        set h [expr {[lindex $vgs $k+1] - $a}]
        set ga [expr {([lindex $ya $k+1] - [lindex $ya $k]) / $h}]
        set gb [expr {([lindex $yb $k+1] - [lindex $yb $k]) / $h}]
        set ia [expr {[lindex $ya $k] + $ga * ($vg - $a)}]
        set ib [expr {[lindex $yb $k] + $gb * ($vg - $a)}]
    }
    return [list [expr {$ia + $f * ($ib - $ia)}] [expr {$ga + $f * ($gb - $ga)}] [expr {($ib - $ia) / ($xb - $xa)}]]
}

# opamp7t::DcCurves sizes corner temp vdd vb -- the dict Dc's solvers take:
#   each device's I-V curve, the supply and the bias node's VSG vb.
proc opamp7t::DcCurves {sizes corner temp vdd vb} {
    set c [dict create vdd $vdd vb $vb]
    foreach n {M1 M2 M3 M4 M5 M6 M7 M8} { dict set c $n [device::iv $sizes $n $corner $temp] }
    return $c
}

# opamp7t::InvertEdge s sizes b corner temp nodes grids y0 y1 -- one edge
#   of the step bench in the large signal: inverting gain -1, rin from the
#   input and rf from the output to inn (M1's gate), inp (M2's) at vcm;
#   the output at rest at y0 (the circuit's DC solution there on the I-V
#   curves, the input where rin and rf balance), the input stepped at
#   t = 0 (in 1 ns, as the bench's pulse) by the step. Returns {sr ts pk}:
#   the 20-80 % slew (V/s), the settling time to the spec's band about the
#   output's final value (s, as the bench measures it; the run's end where
#   it does not settle) and the overshoot (a fraction of the step). nodes:
#   c1 c2 cc cn1 rz vdd r (see StepSim); grids: StepGrids'. Every device
#   along its I-V curves at its own VGS and VDS (the pair in triode as
#   one side takes the tail, M8 at the tail's VSD: in triode at the
#   supply's bottom, where the tail no longer holds the pair's current and
#   the input's swing reaches the mirror's side alone); the tail and inn
#   nodes of their own (inn: the two resistors and M1's gate capacitance,
#   its Cgs and Cgb to the tail), the pair's transcapacitance, the bias
#   node pushed through M6's and M8's Cgd; n2, the output and Cc through Rz
#   stepped backward together.
proc opamp7t::InvertEdge {s sizes b corner temp nodes grids y0 y1} {
    dict with nodes {}
    set vcm [spec::param $s vcm]
    set tol [spec::param $s settle_tol]
    set M1 [dict get $b M1]
    foreach n {pair m4 m5} { set $n [dict get $grids $n] }
    lassign [dict get $grids m3] w3 j3
    lassign [dict get $grids m8] t8 j8
    lassign [dict get $grids m6] t6 j6
    # Rest: n2 where M5 carries M6's current less rf's, then the first
    # stage on the curves (DcS1) with inp at vcm; the input where rin and
    # rf balance at inn.
    set c [dict get $grids c]
    set vb0 [dict get $c vb]
    set x [list [dict get $b vtail] [dict get $b M3 vgs] $vcm]
    set vn [dict get $b M5 vgs]
    for {set k 0} {$k < 3} {incr k} {
        set r0 [DcS1 $c $vcm $vn x]
        set vi [lindex $x 2]
        set i6 [lindex [device::ids [dict get $c M6] $vb0 [expr {$vdd - $y0}]] 0]
        set want [expr {$i6 - ($y0 - $vi) / $r}]
        for {set m 0} {$m < 40} {incr m} {
            lassign [device::ids [dict get $c M5] $vn $y0] i5 g5
            set dv [expr {($want - $i5) / $g5}]
            set dv [expr {$dv > 0.1 ? 0.1 : $dv < -0.1 ? -0.1 : $dv}]
            set vn [expr {$vn + $dv}]
            if {abs($dv) < 1e-9} { break }
        }
    }
    lassign $x vt v1 vi
    set vo $y0; set q [expr {$vn - $vo}]; set vb 0.0
    set u0 [expr {2 * $vi - $y0}]; set u1 [expr {$u0 - ($y1 - $y0)}]
    # The bias node (M7's diode and the gates of M6, M7, M8).
    set cb 0.0
    foreach n {M6 M7 M8} { set cb [expr {$cb + [dict get $b $n cgg]}] }
    set cd6 [expr {[dict get $b M6 cgd_w] * [dict get $b M6 w]}]
    set cd8 [expr {[dict get $b M8 cgd_w] * [dict get $b M8 w]}]
    set g7 [expr {[dict get $b M7 gm] + [dict get $b M7 go]}]
    set gm6 [dict get $b M6 gm]; set gm8 [dict get $b M8 gm]
    # The tail's capacitance: each gate's Cgs + Cgb, the junctions.
    set cgt [expr {[dict get $M1 cgg] - [dict get $M1 cgd_w] * [dict get $M1 w]}]
    set cgd1 [expr {[dict get $M1 cgd_w] * [dict get $M1 w]}]
    set ct 0.0
    foreach {n m} {M8 1 M1 2} {
        set nf [dict get $sizes devices $n nf]
        set ct [expr {$ct + $m * [dict get $b $n cdb_w] * [dict get $b $n w] * int(($nf + 1) / 2) / double($nf)}]
    }
    set ctot [expr {$ct + 2 * $cgt}]
    set cm [expr {[dict get $M1 cm_w] * [dict get $M1 w]}]
    set cin [expr {$cgt + $cgd1}]
    # The pair's drains couple to the tail (its bulk) by their junctions,
    # M1's to inn by its Cgd: n1 and n2 follow the tail's and inn's swings
    # in part.
    set nf1 [dict get $sizes devices M1 nf]
    set cdb1 [expr {[dict get $M1 cdb_w] * [dict get $M1 w] * int(($nf1 + 1) / 2) / double($nf1)}]
    set cgd1c $cgd1
    set gm1 [dict get $M1 gm]
    set tau [expr {$cc / ($gm1 * 0.5)}]
    # The step: an eightieth of the closed loop's time constant (a
    # fortieth read a 10 pF design's settling 15 % long, the committed op
    # amp's at -40 C 20 % long: the ringing's band crossings), and a third
    # of the fastest node's the loop goes through (inn between the
    # resistors, the mirror's diode, the output against M5's gm), at most
    # 1 ns (a 20 uA design's microseconds in a thousand steps, not four).
    set tin [expr {0.5 * $r * $cin}]
    set t3 [expr {$cn1 / [dict get $b M3 gm]}]
    set t2 [expr {$c2 / [dict get $b M5 gm]}]
    # Twice that while the output slews (to 80 % of the step), where no
    # band is crossed.
    # (The search's rounds, res 40: the closed loop's alone, four time
    # constants quiet; within 16 % of the full model over seven designs
    # at five extreme conditions, long rather than short. A twentieth on
    # coarse device grids read 23 % short.)
    set fine [expr {$res >= 80}]
    set dtf [expr {$fine ? min($tau / double($res), min($tin, $t3, $t2) / 3.0, 1e-9) : $tau / double($res)}]
    set dt [expr {2 * $dtf}]
    # n2, the output and Cc (through Rz) stepped backward together, M5
    # linearized about the last step: Rz C1 is tens of ps and gm5/C1 far
    # faster than the step. Ge: Rz and Cc in series over one step.
    set gz [expr {1.0 / max($rz, 1e-3)}]
    set steps [list apply {{dt c1 c2 cc gz} {
        set a3 [expr {$cc / $dt}]
        list [expr {$c1 / $dt}] [expr {$c2 / $dt}] $a3 [expr {$gz * $a3 / ($a3 + $gz)}]
    }}]
    lassign [{*}$steps $dt [expr {$c1 + $cdb1}] $c2 $cc $gz] a1 a2 a3 ge
    set span [expr {$y1 - $y0}]
    set tend [expr {max(60 * $tau, 4 * abs($span) * $cc / (2 * [dict get $b i1]))}]
    set quiet [expr {($fine ? 5 : 4) * $tau}]
    set t 0.0; set f 0.0; set t20 ""; set t80 ""
    set ys {}; set nq [expr {max(10, int($quiet / $dtf))}]; set nf 0
    set band [expr {$tol * abs($span)}]
    set dvi 0.0; set dvt 0.0
    set ka 0; set kb 0; set kt 0; set k3 0; set k4 0; set k5 0; set k6 0
    while {$t < $tend} {
        if {$t80 ne "" && $dt > $dtf} {
            set dt $dtf
            lassign [{*}$steps $dt [expr {$c1 + $cdb1}] $c2 $cc $gz] a1 a2 a3 ge
        }
        set u [expr {$t >= 1e-9 ? $u1 : $u0 + ($u1 - $u0) * $t / 1e-9}]
        # The tail stepped backward (its pole is faster than the step);
        # M1's gate moving brings its charge.
        lassign [On2 $pair [expr {$vt - $vi}] [expr {$vt - $v1}] ka] ia ga da
        lassign [On2 $pair [expr {$vt - $vcm}] [expr {$vt - $vn}] kb] ib gb db
        lassign [OnCurve $t8 $j8 $vt kt] i8 g8
        set i8 [expr {$i8 - $gm8 * $vb}]
        set vtn [expr {$vt + $dt * ($i8 - $ia - $ib + $cgt * $dvi) / ($ctot + $dt * ($ga + $gb - $g8))}]
        set dvt [expr {($vtn - $vt) / $dt}]
        set vt $vtn
        # inn: the resistors against M1's gate capacitance (its Cgs and
        # Cgb to the moving tail), stepped backward.
        set vin [expr {($cin * $vi / $dt + $cgt * $dvt + ($u + $vo) / $r) / ($cin / $dt + 2.0 / $r)}]
        set dvi [expr {($vin - $vi) / $dt}]
        set vi $vin
        # The pair at the new tail and inn, linearized (their VSG and VSD
        # moved by a step), less the transcapacitance's lag.
        set ia [expr {$ia + ($ga + $da) * $dvt * $dt - $ga * $dvi * $dt}]
        set ib [expr {$ib + ($gb + $db) * $dvt * $dt}]
        # The transcapacitance follows the channel's charge: none in a
        # side the step has turned off.
        set i0 [dict get $b i1]
        # (The share of the channel's charge held between 0 and 1.)
        set ra [expr {$ia / $i0}]; set rb [expr {$ib / $i0}]
        set ia [expr {$ia - $cm * ($ra > 1.0 ? 1.0 : $ra > 0.0 ? $ra : 0.0) * ($dvt - $dvi)}]
        set ib [expr {$ib - $cm * ($rb > 1.0 ? 1.0 : $rb > 0.0 ? $rb : 0.0) * $dvt}]
        # n1 stepped backward; n2 takes M2's current less M4's.
        lassign [OnCurve $w3 $j3 $v1 k3] i3 g3
        lassign [On2 $m4 $v1 $vn k4] i4
        set in2 [expr {$ib - $i4 + $cdb1 * $dvt}]
        set v1 [expr {$v1 + ($ia - $i3 + $cdb1 * $dvt + $cgd1c * $dvi) * $dt / ($cn1 + $cdb1 + $cgd1c + $g3 * $dt)}]
        if {!($v1 > 0.0)} { set v1 0.0 }
        # The output: M6 less M5, and rf's current.
        lassign [On2 $m5 $vn $vo k5] i5 g5m g5d
        lassign [OnCurve $t6 $j6 $vo k6] i6 g6
        set iout [expr {$i6 - $gm6 * $vb - $i5 - ($vo - $vi) / $r}]
        set g5o [expr {$g5d - $g6 + 1.0 / $r}]
        lassign [BackStep $a1 $a2 $ge $g5m $g5o $vn $vo $q $in2 $iout $vdd] vn von iz
        set dvo [expr {($von - $vo) / $dt}]
        set vo $von
        set vb [expr {($vb + $dt * ($cd6 * $dvo + $cd8 * $dvt) / $cb) / (1 + $dt * $g7 / $cb)}]
        set q [expr {$q + $dt * $iz / $cc}]
        set t [expr {$t + $dt}]
        set fp $f
        set f [expr {($vo - $y0) / $span}]
        if {$t20 eq "" && $f >= 0.2} { set t20 [expr {$t - $dt * ($f - 0.2) / ($f - $fp)}] }
        if {$t80 eq "" && $f >= 0.8} { set t80 [expr {$t - $dt * ($f - 0.8) / ($f - $fp)}] }
        # The fine steps' outputs (the coarse ones are all outside the
        # band: the slewing).
        if {$dt == $dtf} {
            if {$nf == 0} { set t0f $t }
            lappend ys $vo
            incr nf
        }
        # Still within a quarter of the band over the last five time
        # constants: settled (the bench's final value, as it measures the
        # settling, is the output's own, offset included).
        if {$nf >= $nq && $nf % ($nq / 4) == 0} {
            set w [lrange $ys end-[expr {$nq - 1}] end]
            if {[tcl::mathfunc::max {*}$w] - [tcl::mathfunc::min {*}$w] < 0.25 * $band} { break }
        }
    }
    if {$t80 eq "" || !$nf} { return [list 0.0 $tend 0.0] }
    set fin [lindex $ys end]
    set ts $t0f; set peak 0.0
    set k 0
    foreach y $ys {
        if {abs($y - $fin) > $band} { set ts [expr {$t0f + $k * $dtf}] }
        set p [expr {($y - $fin) / $span}]
        if {$p > $peak} { set peak $p }
        incr k
    }
    return [list [expr {0.6 * abs($span) / ($t80 - $t20)}] $ts $peak]
}

# opamp7t::OnCurve xs ys x kVar -- {y dy/dx} on a piecewise-linear curve
#   (ends held, slope 0 there); the segment's index kept in kVar and walked
#   from there (a state moves little a step).
proc opamp7t::OnCurve {xs ys x kVar} {
    upvar 1 $kVar k
    set last [expr {[llength $xs] - 1}]
    if {$x <= [lindex $xs 0]} { set k 0; return [list [lindex $ys 0] 0.0] }
    if {$x >= [lindex $xs $last]} { set k [expr {$last - 1}]; return [list [lindex $ys $last] 0.0] }
    while {$k > 0 && [lindex $xs $k] > $x} { incr k -1 }
    while {$k < $last - 1 && [lindex $xs $k+1] <= $x} { incr k }
    set a [lindex $xs $k]
    set g [expr {([lindex $ys $k+1] - [lindex $ys $k]) / ([lindex $xs $k+1] - $a)}]
    return [list [expr {[lindex $ys $k] + $g * ($x - $a)}] $g]
}

# opamp7t::IvCurve sizes name v0 vds i0 corner temp -- {vgs ids}: a
#   device's current against its VGS from 0.3 to 1.5 times v0 (41 points,
#   at VDS vds, from the tables of its type at its finger width; magnitudes
#   for the pfet), scaled so that it carries i0 at v0 (its current at rest
#   in the circuit).
proc opamp7t::IvCurve {sizes name v0 vds i0 corner temp} {
    set d [dict get $sizes devices $name]
    set wf [expr {double([dict get $d w]) / [dict get $d nf]}]
    set vg {}; set ig {}
    for {set k 0} {$k <= 40} {incr k} {
        set v [expr {$v0 * (0.3 + 1.2 * $k / 40.0)}]
        if {[catch {lut::id_at_vgs [dict get $d type] $corner $temp [dict get $d l] $v [device::clamp $vds] 0 $wf} p]} { continue }
        lappend vg $v; lappend ig [expr {$p * [dict get $d w]}]
    }
    set s [expr {$i0 / [Interp $vg $ig $v0]}]
    return [list $vg [lmap x $ig { expr {$x * $s} }]]
}

# opamp7t::Interp xs ys x -- linear interpolation in a sorted table (ends
#   held).
proc opamp7t::Interp {xs ys x} {
    if {$x <= [lindex $xs 0]} { return [lindex $ys 0] }
    if {$x >= [lindex $xs end]} { return [lindex $ys end] }
    set i 0; set j [expr {[llength $xs] - 1}]
    while {$j - $i > 1} {
        set m [expr {($i + $j) / 2}]
        if {[lindex $xs $m] <= $x} { set i $m } else { set j $m }
    }
    set a [lindex $xs $i]; set b [lindex $xs $j]
    return [expr {[lindex $ys $i] + ([lindex $ys $j] - [lindex $ys $i]) * ($x - $a) / ($b - $a)}]
}

# opamp7t::StepTime v sr w frac -- the time (s) a step of v (V) takes until
#   its error is frac of v: slewing at sr (V/s) while the error exceeds
#   sr/w, then exponential at the closed loop's w (rad/s).
proc opamp7t::StepTime {v sr w frac} {
    set vlin [expr {$sr / $w}]
    set e [expr {$frac * $v}]
    if {$e >= $vlin} { return [expr {($v - $e) / $sr}] }
    set t1 [expr {max(0.0, $v - $vlin) / $sr}]
    return [expr {$t1 + log(min($v, $vlin) / $e) / $w}]
}

# opamp7t::Search s t -- the sizes that meet the targets t (see Targets) at
#   the design corner: the lecture's equations on the tables. Raises
#   INFEASIBLE naming the binding constraint.
proc opamp7t::Search {s t} {
    variable pi
    set vcm [spec::param $s vcm]
    set corner [spec::choice $s corner]
    set temp [spec::choice $s temp]
    set T [expr {$temp + 273.15}]
    set g1list [spec::choice $s gmid_pair]
    set g3list [spec::choice $s gmid_load]
    set sm [tech::get rules swing_margin_v]
    set avt_p [mismatch::avt pfet_01v8]
    set avt_n [mismatch::avt nfet_01v8]

    # Stage 1: for each pair length, load length and load gm/ID, gm1 from
    # the thermal floor, then the gate areas from flicker noise and offset.
    set stage1 {}
    set why1 ""
    foreach g1 $g1list {
     foreach g3 $g3list {
      set ratio [expr {double($g3) / $g1}]
      foreach l1 [spec::choice $s l_pair] {
        foreach l3 [spec::choice $s l_load] {
            set n3 [device::at nfet_01v8 $corner $temp $l3 $g3 0.7]
            set vgs3 [dict get $n3 vgs]
            set p1 [device::at pfet_01v8 $corner $temp $l1 $g1 0.7]
            set vds1 [expr {$vcm + [dict get $p1 vgs] - $vgs3}]
            set p1 [device::at pfet_01v8 $corner $temp $l1 $g1 $vds1]
            set n3 [device::at nfet_01v8 $corner $temp $l3 $g3 $vgs3]
            # The input range's bottom: VGS3 + VDS(sat)1 - VSG1, where it
            # is checked (at_icmr_lo).
            lassign [dict get $t at_icmr_lo] xc xt
            set p1c [device::at pfet_01v8 $xc $xt $l1 $g1 $vds1]
            set n3c [device::at nfet_01v8 $xc $xt $l3 $g3 $vgs3]
            set iclo [expr {[dict get $n3c vgs] + [dict get $p1c vdsat] + $sm - [dict get $p1c vgs]}]
            if {$iclo > [dict get $t icmr_lo]} {
                set why1 "the input range's bottom [util::fmt $iclo 3] V lies above [util::fmt [dict get $t icmr_lo] 3] V"
                continue
            }
            set gam1 [dict get $p1 gamma]; set gam3 [dict get $n3 gamma]
            # Leave a tenth of the density for flicker noise at 1 MHz.
            set gm1 [gm1_for_noise $T $gam1 $gam3 $ratio [expr {0.9 * [dict get $t s_noise]}]]
            set i1 [expr {$gm1 / $g1}]
            set w1 [expr {$i1 / [dict get $p1 id_w]}]
            set w3 [expr {$i1 / [dict get $n3 id_w]}]
            set a1 [expr {$w1 * $l1}]; set a3 [expr {$w3 * $l3}]
            set kfl [flicker_terms [dict get $p1 kf_area] $a1 [dict get $p1 ef] \
                [dict get $n3 kf_area] $a3 [dict get $n3 ef] $ratio]
            set fl1m [flicker_at $kfl [spec::param $s f_spot]]
            set sth [noise_thermal $T $gam1 $gm1 $gam3 [expr {$ratio * $gm1}]]
            set nint [noise_integrated $sth $kfl [spec::param $s f_int_lo] [spec::param $s f_int_hi]]
            set os [offset_sigma $avt_p $a1 $avt_n $a3 $ratio]
            # At fixed gm/ID and lengths, the thermal density, the flicker
            # (areas grow with the current) and the offset variance all fall
            # as 1/I1: scale the current up to the most demanding of the three.
            # The matched rows are drawn in fours of fingers no narrower
            # than the model's bins allow: at least that width, by current.
            set k [expr {max(1.0, ($sth + $fl1m) / [dict get $t s_noise],
                pow($nint / [dict get $t noise_int], 2), pow($os / [dict get $t offset], 2),
                4 * [bins::min_width pfet_01v8 $l1] / $w1, 4 * [bins::min_width nfet_01v8 $l3] / $w3)}]
            set gm1 [expr {$gm1 * $k}]; set i1 [expr {$i1 * $k}]
            set w1 [expr {$w1 * $k}]; set w3 [expr {$w3 * $k}]
            set a1 [expr {$a1 * $k}]; set a3 [expr {$a3 * $k}]
            lappend stage1 [list [expr {$a1 + $a3}] $l1 $l3 $gm1 $i1 $w1 $w3 $g3 $g1]
        }
      }
     }
    }
    if {![llength $stage1]} {
        util::die "infeasible: no pair and load length meets the noise and offset targets ($why1)" INFEASIBLE
    }
    # Least first-stage current first (current is what the second stage
    # needs for p2), then least gate area.
    set stage1 [lsort -command [namespace current]::ByCost $stage1]

    # Stage 2: for each stage-1 choice (smallest area first) and source
    # length, raise the second-stage current until the phase-margin Cc also
    # meets GB; keep the first that also meets A0 and the current budget.
    set why2 {}
    set ibias [spec::choice $s ibias]
    foreach c1 $stage1 {
        lassign $c1 - l1 l3 gm1 i1 w1 w3 g3 g1
        # The candidates come least current first: once the pair alone
        # leaves the budget no room, no later one does either.
        set itr [expr {$ibias * ceil(2 * $i1 / $ibias - 1e-6)}]
        if {[dict get $t idd] - $itr - $ibias < $ibias * (1 - 1e-6)} {
            lappend why2 [list noise_1mhz "the input pair alone (2 x [util::fmt [expr {$i1 * 1e6}] 3] uA for the noise target) exceeds the supply-current budget"]
            break
        }
        # A miss that does not depend on the inner lengths ends their loop
        # (scope: stage1 for the mirror pole, l5 for M5's own limits).
        foreach l5 [spec::choice $s l_drv $l3] {
            foreach l6 [spec::choice $s l_src] {
              foreach g6 [spec::choice $s gmid_src] {
                set r [Stage2 $s $t $l1 $l3 $l5 $l6 $gm1 $i1 $w1 $w3 $g3 $g1 $g6]
                if {[dict get $r ok]} {
                    set sizes [Round $s [dict get $r design]]
                    # A finger outside every bin of the kit's model is no
                    # design (ngspice could not simulate it).
                    if {![catch {bins::check_sizes [Schematic $sizes]} m]} { return $sizes }
                    set r [dict create ok 0 row bins why $m]
                }
                lappend why2 [list [dict get $r row] [dict get $r why]]
                if {[dict exists $r scope]} { break }
              }
              if {[dict exists $r scope]} { break }
            }
            if {[dict exists $r scope] && [dict get $r scope] eq "stage1"} { break }
        }
    }
    # Name the constraint met last in the order the checks run (the one the
    # candidates that got furthest hit), the most frequent among those.
    set ranks {swing_lo swing_hi icmr_hi noise_1mhz pm a0 gb bins}
    set count {}
    foreach w $why2 {
        lassign $w row text
        regsub -all {[0-9.]+} $text # k
        set key [list [lsearch $ranks $row] $row $k]
        dict incr count $key
        dict set first $key $text
    }
    set keys {}
    dict for {k n} $count { lappend keys [list [lindex $k 0] $n $k] }
    set keys [lsort -index 0 -integer -decreasing [lsort -index 1 -integer -decreasing $keys]]
    set row [lindex $keys 0 2 1]
    util::die "infeasible: $row at the design corner $corner ${temp}C [spec::param $s vdd]V: [dict get $first [lindex $keys 0 2]]" INFEASIBLE
}

# opamp7t::Schematic sizes -- the sizes with every device the schematic
#   holds (the matched rows' dummies too), for the model-bin check.
proc opamp7t::Schematic {sizes} {
    foreach dev [devices $sizes] {
        lassign $dev name d
        dict set sizes devices $name $d
    }
    return $sizes
}

proc opamp7t::ByCost {a b} {
    set ia [expr {round([lindex $a 4] * 1e6)}]; set ib [expr {round([lindex $b 4] * 1e6)}]
    if {$ia != $ib} { return [expr {$ia < $ib ? -1 : 1}] }
    return [expr {[lindex $a 0] < [lindex $b 0] ? -1 : [lindex $a 0] > [lindex $b 0]}]
}

# opamp7t::Context s -- the spec's conditions and choices the sizing steps
#   share: vdd cl vcm corner temp ibias rzmode cdr (the gm/ID of the pair
#   and the sources are searched: see Search).
proc opamp7t::Context {s} {
    return [dict create vdd [spec::param $s vdd] cl [spec::param $s cl] \
        vcm [spec::param $s vcm] corner [spec::choice $s corner] \
        temp [spec::choice $s temp] ibias [spec::choice $s ibias] \
        rzmode [lindex [spec::choice $s rz] 0] cdr [tech::get rules cdrain_f_um]]
}

# opamp7t::Stage2 ... -- the second stage and Cc for one choice of lengths.
#   Returns {ok 0 why ...} or {ok 1 design {...}}.
proc opamp7t::Stage2 {s t l1 l3 l5 l6 gm1 i1 w1 w3 g3 g1 g6} {
    variable pi
    set ctx [Context $s]
    dict with ctx {}
    set itail [expr {2 * $i1}]
    set n3 [device::at nfet_01v8 $corner $temp $l3 $g3 0.7]
    set n3 [device::at nfet_01v8 $corner $temp $l3 $g3 [dict get $n3 vgs]]
    set vgs3 [dict get $n3 vgs]
    # M5 at the load's VGS (its gate is M4's drain, so M3 and M4 see the
    # same VDS): no systematic offset. At its own length l5 its current
    # density, hence gm/ID, follows.
    if {[catch {AtVgs nfet_01v8 $corner $temp $l5 $vgs3 [device::clamp $vcm]} n5]} {
        return [dict create ok 0 scope l5 row swing_lo why "M5 at L $l5 um cannot sit at VGS [util::fmt $vgs3 3] V: $n5"]
    }
    set g5 [dict get $n5 gm_id]
    set sm [tech::get rules swing_margin_v]
    # The output's bottom, M5's VDS(sat), where it is checked (at_swing_lo).
    lassign [dict get $t at_swing_lo] xc xt
    set n5c $n5
    if {"$xc $xt" ne "$corner $temp"} {
        set n3c [device::at nfet_01v8 $xc $xt $l3 $g3 $vgs3]
        if {[catch {AtVgs nfet_01v8 $xc $xt $l5 [dict get $n3c vgs] [device::clamp $vcm]} n5c]} {
            return [dict create ok 0 scope l5 row swing_lo why "M5 at L $l5 um cannot sit at the load's VGS at $xc ${xt}C: $n5c"]
        }
    }
    if {[dict get $n5c vdsat] + $sm > [dict get $t swing_lo]} {
        return [dict create ok 0 scope l5 row swing_lo why "output swing: M5 at the load's VGS has VDS(sat) [util::fmt [dict get $n5c vdsat] 3] V at $xc ${xt}C, above the swing_lo target [util::fmt [dict get $t swing_lo] 3] V less [util::fmt $sm 2] V"]
    }
    set p6 [device::at pfet_01v8 $corner $temp $l6 $g6 [expr {$vdd - $vcm}]]
    # The pair at its own VSD in unity feedback: vcm + VSG1 - VGS3.
    set p1 [device::at pfet_01v8 $corner $temp $l1 $g1 0.7]
    set p1 [device::at pfet_01v8 $corner $temp $l1 $g1 [expr {$vcm + [dict get $p1 vgs] - $vgs3}]]
    # The output's top and the input range's top: M6 and the tail M8 share
    # the sources' length and gm/ID.
    foreach {row lbl} {swing_hi "the output's top" icmr_hi "the input range's top"} {
        lassign [dict get $t at_$row] xc xt xv
        set p6c [device::at pfet_01v8 $xc $xt $l6 $g6 [expr {$xv - $vcm}]]
        set x [expr {$xv - [dict get $p6c vdsat] - $sm}]
        if {$row eq "icmr_hi"} {
            set p1c [device::at pfet_01v8 $xc $xt $l1 $g1 [dict get $p1 vds]]
            set x [expr {$x - [dict get $p1c vgs]}]
        }
        if {$x < [dict get $t $row]} {
            return [dict create ok 0 row $row why "the sources' VSD(sat) [util::fmt [dict get $p6c vdsat] 3] V (gm/ID $g6, L $l6 um) leaves $lbl at [util::fmt $x 3] V at $xc ${xt}C ${xv}V, under [util::fmt [dict get $t $row] 3] V"]
        }
    }
    set gm3 [expr {$g3 * $i1}]
    set cgg3 [expr {[dict get $n3 cgg_w] * $w3}]
    set p3 [expr {$gm3 / (2 * $cgg3 + $cdr * ($w1 + $w3))}]
    set go2 [expr {$gm1 / [dict get $p1 gm_gds]}]
    set go4 [expr {$gm3 / [dict get $n3 gm_gds]}]
    # Slew sets the least second-stage current: M6 charges CL beside the
    # tail's current through Cc (the slew row is the slew bench's follower,
    # which has no resistors; the step bench's resistors are the settle
    # row's, which the search judges).
    set i5 [expr {$itail + [dict get $t slew] * $cl}]
    # Budget with the currents as Round will make them (multiples of ibias).
    set itail [expr {$ibias * ceil($itail / $ibias - 1e-6)}]
    set imax [expr {$ibias * floor(([dict get $t idd] - $itail - $ibias) / $ibias + 1e-6)}]
    if {$imax <= 0} {
        return [dict create ok 0 row noise_1mhz why "the input pair alone (2 x [util::fmt [expr {$i1 * 1e6}] 3] uA for the noise target) exceeds the supply-current budget"]
    }
    set gbt [dict get $t gb]
    set p2need [expr {$gbt / tan((90.0 - [dict get $t pm]) * $pi / 180)}]
    set gbwhy "GB [util::fmt [expr {$gbt / 2 / $pi / 1e6}] 3] MHz with [util::fmt [dict get $t pm] 3] deg needs p2 above [util::fmt [expr {$p2need / 2 / $pi / 1e6}] 3] MHz: gm5/CL exceeds what [util::fmt [expr {[spec::limit $s idd]}] 3] uA allows"
    # With p2 out of the way the mirror pole alone may leave too little; and
    # a mirror pole near GB makes PM hang on its doublet: keep it above.
    if {$p3 < [dict get $t p3_over_gb] * $gbt} {
        return [dict create ok 0 scope stage1 row pm why "the mirror pole at [util::fmt [expr {$p3 / 2 / $pi / 1e6}] 3] MHz (load W [util::fmt $w3 3] um, L $l3 um) is below [dict get $t p3_over_gb] x GB"]
    }
    if {[pm $gbt Inf $p3] < [dict get $t pm]} {
        return [dict create ok 0 scope stage1 row pm why "the mirror pole at [util::fmt [expr {$p3 / 2 / $pi / 1e6}] 3] MHz (load W [util::fmt $w3 3] um, L $l3 um) leaves less than [dict get $t pm] deg at GB [util::fmt [expr {$gbt / 2 / $pi / 1e6}] 3] MHz"]
    }
    # A0 first (the cheap check): at fixed current densities it does not
    # depend on the second stage's current, so the slew minimum tells.
    lassign [Stage2Nodes $i5 $g5 $n5 $p6 $w1 $w3 $cl $cdr] gm5 w5 w6
    if {$gm5 <= 0 || [dict get $n5 gm_gds] <= 0 || [dict get $p6 gm_gds] <= 0} {
        return [dict create ok 0 row a0 why "M5 at L $l5 um has no gain at the load's VGS"]
    }
    set go5 [expr {$gm5 / [dict get $n5 gm_gds]}]
    set go6 [expr {$g6 * $i5 / [dict get $p6 gm_gds]}]
    set a0 [expr {20 * log10([a0 $gm1 $go2 $go4 $gm5 $go5 $go6])}]
    set where "$corner ${temp}C"
    if {[dict get $t at_a0] ne ""} {
        # Where a round found A0 worst: the devices at their current
        # densities there (M5 nearer triode, the gds up at 125 C).
        lassign [dict get $t at_a0] xc xt xv
        set where "$xc ${xt}C ${xv}V"
        if {[catch {A0At $xc $xt $xv $vcm $l1 $w1 $l3 $w3 $l5 $w5 $l6 $w6 $i1 $i5} a0]} {
            return [dict create ok 0 row a0 why "A0 cannot be had at $where: $a0"]
        }
    }
    if {$a0 < [dict get $t a0]} {
        return [dict create ok 0 row a0 why "A0 [util::fmt $a0 3] dB at $where below [util::fmt [dict get $t a0] 3] dB"]
    }
    # The least second-stage current that fits, by bisection (more current
    # only raises p2): between the slew minimum and the budget.
    # The output also carries the pair's gate (inn is the output at unity
    # gain): half its Cgg, the other half swinging with the tail.
    set cle [expr {$cl + 0.5 * [dict get $p1 cgg_w] * $w1}]
    if {$i5 > $imax || ![Stage2Fits $t $gm1 $imax $g5 $n5 $p6 $w1 $w3 $cle $cdr $p3 $rzmode $gbt]} {
        return [dict create ok 0 row gb why $gbwhy]
    }
    if {![Stage2Fits $t $gm1 $i5 $g5 $n5 $p6 $w1 $w3 $cle $cdr $p3 $rzmode $gbt]} {
        set lo $i5; set hi $imax
        while {$hi - $lo > max(0.02 * $ibias, 0.02 * $lo)} {
            set mid [expr {($lo + $hi) / 2}]
            if {[Stage2Fits $t $gm1 $mid $g5 $n5 $p6 $w1 $w3 $cle $cdr $p3 $rzmode $gbt]} { set hi $mid } else { set lo $mid }
        }
        set i5 $hi
    }
    lassign [Stage2Nodes $i5 $g5 $n5 $p6 $w1 $w3 $cle $cdr] gm5 w5 w6 c1 c2
    set cc [CcForPm $t $gm1 $gm5 $c1 $c2 $cle $p3 $rzmode]
    if {$cc eq ""} { return [dict create ok 0 row pm why "no Cc up to 50 pF gives [util::fmt [dict get $t pm] 3] deg"] }
    set rz [rz_for $rzmode $gm5 $cc $cl]
    return [dict create ok 1 design [dict create l1 $l1 l3 $l3 l5 $l5 l6 $l6 i1 $i1 g1 $g1 g3 $g3 g5 $g5 g6 $g6 \
        i5 $i5 w1 $w1 w3 $w3 w5 $w5 cc $cc rz $rz cc_min_pm [CcForPm $t $gm1 $gm5 $c1 $c2 $cle $p3 $rzmode [spec::limit $s pm]]]]
}

# opamp7t::AtVgs dev corner temp l vgs vds -- lut::at_vgs, memoized (the
#   search asks for the same M5 point for every source length).
proc opamp7t::AtVgs {dev corner temp l vgs vds} {
    variable atvgs
    set k [list $dev $corner $temp $l $vgs $vds]
    if {![info exists atvgs($k)]} {
        if {[catch {lut::at_vgs $dev $corner $temp $l $vgs $vds 0} r o]} {
            set atvgs($k) [list error $r $o]
        } else {
            set atvgs($k) [list ok $r]
        }
    }
    lassign $atvgs($k) how r o
    if {$how eq "error"} { return -options $o $r }
    return $r
}

# opamp7t::A0At corner temp vdd vcm l1 w1 l3 w3 l5 w5 l6 w6 i1 i5 -- the
#   lecture's A0 (dB) of a candidate at another condition: each device at
#   its current density there, the pair and load at their VDS in unity
#   feedback, M5 at vcm, M6 at vdd - vcm.
proc opamp7t::A0At {corner temp vdd vcm l1 w1 l3 w3 l5 w5 l6 w6 i1 i5} {
    set n3 [lut::inverse nfet_01v8 $corner $temp $l3 [expr {$i1 / $w3}] 0.7 0]
    set n3 [lut::inverse nfet_01v8 $corner $temp $l3 [expr {$i1 / $w3}] [device::clamp [dict get $n3 vgs]] 0]
    set p1 [lut::inverse pfet_01v8 $corner $temp $l1 [expr {$i1 / $w1}] 0.7 0]
    set p1 [lut::inverse pfet_01v8 $corner $temp $l1 [expr {$i1 / $w1}] \
        [device::clamp [expr {$vcm + [dict get $p1 vgs] - [dict get $n3 vgs]}]] 0]
    set n5 [lut::inverse nfet_01v8 $corner $temp $l5 [expr {$i5 / $w5}] [device::clamp $vcm] 0]
    set p6 [lut::inverse pfet_01v8 $corner $temp $l6 [expr {$i5 / $w6}] [device::clamp [expr {$vdd - $vcm}]] 0]
    set gm1 [expr {[dict get $p1 gm_id] * $i1}]; set gm3 [expr {[dict get $n3 gm_id] * $i1}]
    set gm5 [expr {[dict get $n5 gm_id] * $i5}]; set gm6 [expr {[dict get $p6 gm_id] * $i5}]
    return [expr {20 * log10([a0 $gm1 [expr {$gm1 / [dict get $p1 gm_gds]}] [expr {$gm3 / [dict get $n3 gm_gds]}] \
        $gm5 [expr {$gm5 / [dict get $n5 gm_gds]}] [expr {$gm6 / [dict get $p6 gm_gds]}]])}]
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

proc opamp7t::Stage2Fits {t gm1 i5 g5 n5 p6 w1 w3 cl cdr p3 rzmode gbt} {
    lassign [Stage2Nodes $i5 $g5 $n5 $p6 $w1 $w3 $cl $cdr] gm5 w5 w6 c1 c2
    set cc [CcForPm $t $gm1 $gm5 $c1 $c2 $cl $p3 $rzmode]
    if {$cc eq ""} { return 0 }
    return [expr {[lindex [LoopAt $gm1 $gm5 $c1 $c2 $cl $p3 $rzmode $cc] 0] >= $gbt}]
}

# opamp7t::CcForPm t gm1 gm5 c1 c2 cl p3 rzmode ?pm? -- the least Cc (F) that
#   gives the phase margin (t's target unless pm is given), by bisection;
#   "" if even 50 pF does not.
proc opamp7t::CcForPm {t gm1 gm5 c1 c2 cl p3 rzmode {pmt ""}} {
    set ratio [dict get $t p2_over_gb]
    if {$pmt eq ""} {
        set pmt [dict get $t pm]
    } else {
        set ratio 0
    }
    set lo 1e-15; set hi 50e-12
    if {![CcOk $gm1 $gm5 $c1 $c2 $cl $p3 $rzmode $hi $pmt $ratio]} { return "" }
    if {[CcOk $gm1 $gm5 $c1 $c2 $cl $p3 $rzmode $lo $pmt $ratio]} { return $lo }
    # Both conditions rise with Cc: the least Cc is the larger of their
    # roots (regula falsi on log Cc), a hair above it.
    set cc [Root [list apply {{gm1 gm5 c1 c2 cl p3 rzmode pmt cc} {
        expr {[opamp7t::PmAt $gm1 $gm5 $c1 $c2 $cl $p3 $rzmode $cc] - $pmt}
    }} $gm1 $gm5 $c1 $c2 $cl $p3 $rzmode $pmt] $lo $hi]
    if {$ratio > 0} {
        set cc [expr {max($cc, [Root [list apply {{gm1 gm5 c1 c2 ratio cc} {
            expr {log([opamp7t::p2_full $gm5 $cc $c1 $c2] / ($ratio * [opamp7t::gb $gm1 $cc]))}
        }} $gm1 $gm5 $c1 $c2 $ratio] $lo $hi])}]
    }
    set cc [expr {min($hi, $cc * 1.0002)}]
    while {![CcOk $gm1 $gm5 $c1 $c2 $cl $p3 $rzmode $cc $pmt $ratio] && $cc < $hi} {
        set cc [expr {min($hi, $cc * 1.001)}]
    }
    return $cc
}

# opamp7t::Root fn lo hi -- where fn (a command prefix taking x last) rises
#   through zero between lo and hi (positive), by regula falsi (Illinois)
#   on log x, to 0.01 %; lo or hi when fn does not change sign there.
proc opamp7t::Root {fn lo hi} {
    set xa [expr {log($lo)}]; set xb [expr {log($hi)}]
    set ya [{*}$fn $lo]; set yb [{*}$fn $hi]
    if {$ya >= 0} { return $lo }
    if {$yb <= 0} { return $hi }
    lassign [util::falsi [list apply {{fn x} { {*}$fn [expr {exp($x)}] }} $fn] $xa $ya $xb $yb] xa ya xb yb
    return [expr {exp($xb)}]
}

# opamp7t::CcOk ... -- Cc gives the phase margin and keeps p2 at least ratio
#   times GB (a zero placed on p2 cancels it only roughly, over corners).
proc opamp7t::CcOk {gm1 gm5 c1 c2 cl p3 rzmode cc pmt ratio} {
    if {[PmAt $gm1 $gm5 $c1 $c2 $cl $p3 $rzmode $cc] < $pmt} { return 0 }
    return [expr {[p2_full $gm5 $cc $c1 $c2] >= $ratio * [gb $gm1 $cc]}]
}

proc opamp7t::PmAt {gm1 gm5 c1 c2 cl p3 rzmode cc} {
    return [lindex [LoopAt $gm1 $gm5 $c1 $c2 $cl $p3 $rzmode $cc] 1]
}

# opamp7t::LoopAt ... -- {wc pm} of the loop for a Cc (see crossing).
proc opamp7t::LoopAt {gm1 gm5 c1 c2 cl p3 rzmode cc} {
    set rz [rz_for $rzmode $gm5 $cc $cl]
    set p4 [expr {$rz > 0 ? 1.0 / ($rz * $c1) : "Inf"}]
    return [crossing [gb $gm1 $cc] [p2_full $gm5 $cc $c1 $c2] $p3 [zero $gm5 $cc $rz] $p4]
}

# opamp7t::CcDevice cc -- Cc (F) as a square MiM, or several in parallel
#   when larger than the largest; the device dict.
proc opamp7t::CcDevice {cc} {
    set mim [tech::get passives cap_mim_m3_1]
    set ca [dict get $mim ca_f_um2]; set dw [dict get $mim dw_um]
    set side [expr {sqrt($cc / $ca) - $dw}]
    set mult 1
    while {$side > [dict get $mim max_w_um]} {
        incr mult
        set side [expr {sqrt($cc / $mult / $ca) - $dw}]
    }
    set side [expr {max([device::grid $side], [dict get $mim min_w_um])}]
    return [list type cap_mim_m3_1 w $side l $side mult $mult \
        c [expr {$mult * $ca * ($side + $dw) * ($side + $dw)}]]
}

# opamp7t::Round s design -- devices on the grid, fingers and multipliers.
#   PMOS sources share one unit finger carrying ibias: nf7 = 1, nf8 and nf6
#   the current ratios. Returns the sizes dict.
proc opamp7t::Round {s d} {
    set ctx [Context $s]
    dict with ctx {}
    set fmax [tech::get rules finger_max_um]
    dict with d {}
    set p7 [device::at pfet_01v8 $corner $temp $l6 $g6 0.9]
    set wunit [device::grid [expr {$ibias / [dict get $p7 id_w]}]]
    # Round the currents up: never below what the noise and slew asked for.
    set nf8 [expr {max(2, int(ceil(2 * $i1 / $ibias - 1e-6)))}]
    set nf6 [expr {max(1, int(ceil($i5 / $ibias - 1e-6)))}]
    # The pair and the load are the layout's matched rows (ABBA, units of
    # two fingers): fingers in fours, each inside a bin of the model, as
    # the layout draws them (rows), so sizes, schematic and layout agree.
    lassign [device::matched_fingers pfet_01v8 $w1 $l1 $fmax 4] nf1 wf1
    lassign [device::matched_fingers nfet_01v8 $w3 $l3 $fmax 4] nf3 wf3
    # The tail's rounding up must not eat the second stage's slew current.
    set nf6 [expr {max($nf6, int(ceil(($i5 + $nf8 * $ibias - 2 * $i1) / $ibias - 1e-6)))}]
    set i5r [expr {$nf6 * $ibias}]
    lassign [device::fingers [expr {$w5 * $i5r / $i5}] $fmax] nf5 wf5
    set devices [dict create \
        M1 [list type pfet_01v8 w [expr {$nf1 * $wf1}] l $l1 nf $nf1 role pair] \
        M2 [list type pfet_01v8 w [expr {$nf1 * $wf1}] l $l1 nf $nf1 role pair] \
        M3 [list type nfet_01v8 w [expr {$nf3 * $wf3}] l $l3 nf $nf3 role load] \
        M4 [list type nfet_01v8 w [expr {$nf3 * $wf3}] l $l3 nf $nf3 role load] \
        M5 [list type nfet_01v8 w [expr {$nf5 * $wf5}] l $l5 nf $nf5 role driver] \
        M6 [list type pfet_01v8 w [expr {$nf6 * $wunit}] l $l6 nf $nf6 role source2] \
        M7 [list type pfet_01v8 w $wunit l $l6 nf 1 role bias] \
        M8 [list type pfet_01v8 w [expr {$nf8 * $wunit}] l $l6 nf $nf8 role tail]]
    dict set devices Cc [CcDevice $cc]
    if {$rz > 0} {
        # Below what one xhigh_po strip can be (a fast second stage's
        # 1/gm5), strips of m times the value in parallel.
        set mult 1
        while {[catch {device::res_size [expr {$rz * $mult}] Rz} wl]} {
            if {[incr mult] > 20} { util::die "infeasible: Rz [util::fmt $rz 3] ohm needs more than 20 xhigh_po strips in parallel" INFEASIBLE }
        }
        lassign $wl w l
        dict set devices Rz [list type res_xhigh_po w $w l $l mult $mult r $rz]
    }
    return [dict create block opamp7t devices $devices \
        bias [dict create ibias $ibias itail [expr {$nf8 * $ibias}] i5 $i5r] \
        choices [dict create rz [expr {[dict exists $d rzmode] ? [dict get $d rzmode] : $rzmode}] corner $corner temp $temp \
            cc_min_pm $cc_min_pm gmid_pair $g1 gmid_load $g3 gmid_src $g6 gmid_drv $g5]]
}


# ---------------------------------------------------------------- predict


# opamp7t::Src sizes name vsg vsd corner temp -- the current (A) of a PMOS
#   source of the bias mirror at its gate voltage vsg and its VSD. Under the
#   tables' VDS range (the tail at a low supply leaves saturation) the
#   current at the lowest VDS is scaled by the triode factor
#   1 - (1 - VSD/VDSsat)^2, so a starved tail shows in every row.
proc opamp7t::Src {sizes name vsg vsd corner temp} {
    set d [dict get $sizes devices $name]
    set vsg [expr {$vsg + [device::vshift $sizes $name $corner]}]
    set r [lut::dc_at_vgs pfet_01v8 $corner $temp [dict get $d l] $vsg [device::clamp $vsd] 0 \
        [expr {double([dict get $d w]) / [dict get $d nf]}]]
    set i [expr {[dict get $r id_w] * [dict get $d w]}]
    set vmin [lindex [tech::get lut vds] 0]
    if {$vsd < $vmin} {
        set vds [dict get $r vdsat]
        set x [expr {max(0.0, min(1.0, $vsd / $vds))}]
        set i [expr {$i * min(1.0, (1 - pow(1 - $x, 2)) / (1 - pow(1 - min(1.0, $vmin / $vds), 2)))}]
    }
    return $i
}

# opamp7t::Bias s sizes corner temp vdd -- the DC operating point at one
#   condition, in unity feedback with both inputs at vcm: the bias diode M7
#   at ibias, the tail M8 and the second-stage source M6 mirrored at their
#   own VSD (the tail's VSD is VDD - vcm - VSG1, so the tail current falls
#   with the supply), the pair at half the tail current, the load at its VGS,
#   M5 at the second stage's current with the output at vcm. Returns a dict
#   of device operating points (see device::op) and itail, i5, vtail, vsg.
proc opamp7t::Bias {s sizes corner temp vdd} {
    set vcm [spec::param $s vcm]
    set ibias [dict get $sizes bias ibias]
    set M7 [device::op $sizes M7 $ibias $corner $temp 0.9]
    set M7 [device::op $sizes M7 $ibias $corner $temp [dict get $M7 vgs]]
    set M7 [device::op $sizes M7 $ibias $corner $temp [dict get $M7 vgs]]
    set vsg [dict get $M7 vgs]
    set i5 [Src $sizes M6 $vsg [expr {$vdd - $vcm}] $corner $temp]
    set itail [Src $sizes M8 $vsg [expr {$vdd - $vcm - 1.0}] $corner $temp]
    set vgs3 0.7; set vsd1 0.7
    for {set k 0} {$k < 6} {incr k} {
        set i1 [expr {$itail / 2.0}]
        set M3 [device::op $sizes M3 $i1 $corner $temp $vgs3]
        set vgs3 [dict get $M3 vgs]
        set M1 [device::op $sizes M1 $i1 $corner $temp $vsd1]
        set vtail [expr {$vcm + [dict get $M1 vgs]}]
        set vsd1 [expr {$vtail - $vgs3}]
        set new [Src $sizes M8 $vsg [expr {$vdd - $vtail}] $corner $temp]
        set itail [expr {0.5 * ($itail + $new)}]
    }
    set i1 [expr {$itail / 2.0}]
    set M8 [device::op $sizes M8 $itail $corner $temp [expr {$vdd - $vtail}]]
    # Under the tables' VDS the tail's output conductance is the triode
    # slope of Src's factor: 2 Isat (1 - VSD/VDSsat)/VDSsat.
    set vsd8 [expr {$vdd - $vtail}]
    if {$vsd8 < [lindex [tech::get lut vds] 0]} {
        set vds [dict get $M8 vdsat]
        set x [expr {max(0.0, min(1.0, $vsd8 / $vds))}]
        set isat [expr {$itail / max(1e-3, 1 - pow(1 - $x, 2))}]
        dict set M8 go [expr {max([dict get $M8 go], 2 * $isat * (1 - $x) / $vds)}]
    }
    return [dict create M1 $M1 M3 $M3 M7 $M7 M8 $M8 \
        M5 [device::op $sizes M5 $i5 $corner $temp $vcm] \
        M6 [device::op $sizes M6 $i5 $corner $temp [expr {$vdd - $vcm}]] \
        itail $itail i1 $i1 i5 $i5 vtail $vtail vsg $vsg vsd8 $vsd8]
}

# ---------------------------------------------------------------- DC transfer

# opamp7t::Dc s sizes corner temp vdd ?fine? -- the DC bench's circuits solved on
#   the devices' I-V curves (device::iv: the tables' points down into
#   triode), each figure by the bench's own criterion (benches/dc.ctl):
#   swing_lo and swing_hi where the output's input error (xout: inp at vcm,
#   inn the output less a level shift) has moved elim from its value with
#   the output at 0.9 V; icmr_lo where the input error of xin (the output
#   held at 0.9 V, the input walked) has moved elim from its value at vcm;
#   icmr_hi where xin's supply current has fallen by idrop (10 % of the
#   sized tail current). Also the follower at vcm (inn on out, as the
#   loop-gain, rejection and noise benches hold it): op, a dict of the node
#   voltages (vb vt v1 v2 out) and currents (i1 i2 i5 i6 i8). A figure the
#   walk does not reach by the bench's sweep's end is that end, and named
#   in 'open'.
proc opamp7t::Dc {s sizes corner temp vdd {fine 1}} {
    set vcm [spec::param $s vcm]
    set c [dict create vdd $vdd]
    foreach n {M1 M2 M3 M4 M5 M6 M7 M8} { dict set c $n [device::iv $sizes $n $corner $temp] }
    # The bias diode at ibias.
    set ib [dict get $sizes bias ibias]
    set vb 0.8
    for {set k 0} {$k < 60} {incr k} {
        lassign [device::ids [dict get $c M7] $vb $vb] i g d
        set dv [expr {($ib - $i) / ($g + $d)}]
        set dv [expr {max(-0.1, min(0.1, $dv))}]
        set vb [expr {$vb + $dv}]
        if {abs($dv) < 1e-10} { break }
    }
    dict set c vb $vb
    set elim 0.0002
    set idrop [expr {0.1 * [dict get $sizes bias itail]}]
    # The follower at vcm.
    set x [list [expr {$vcm + 1.0}] 0.6 $vcm]
    set op [DcHold $c $vcm $vcm 1 x]
    dict set op vb $vb
    dict set op vip $vcm
    # xout: the output walked from 0.9 V; xin: the input walked from vcm.
    set x0 [list [expr {$vcm + 1.0}] 0.6 $vcm]
    set x $x0
    set ref [DcOut $c $vcm 0.9 x]
    set xr $x
    set out [dict create op $op open {}]
    foreach {row end} [list swing_lo 0.0 swing_hi $vdd] {
        set ::opamp7t::dcx $xr
        set fn [list apply {{c vcm ref elim v} {
            return [expr {abs([dict get [opamp7t::DcOut $c $vcm $v ::opamp7t::dcx] e] - [dict get $ref e]) - $elim}]
        }} $c $vcm $ref $elim]
        lassign [DcEdge $fn 0.9 $end $fine] v hit
        dict set out $row $v
        if {!$hit} { dict lappend out open $row }
    }
    set x $x0
    set ref [DcHold $c $vcm -0.9 0 x]
    set xr $x
    foreach {row end} [list icmr_lo -0.4 icmr_hi [expr {min(1.2, $vdd)}]] {
        set ::opamp7t::dcx $xr
        if {$row eq "icmr_lo"} {
            set fn [list apply {{c ref elim v} {
                return [expr {abs([dict get [opamp7t::DcHold $c $v -0.9 0 ::opamp7t::dcx] e] - [dict get $ref e]) - $elim}]
            }} $c $ref $elim]
        } else {
            set fn [list apply {{c ref idrop v} {
                return [expr {[dict get $ref idd] - [dict get [opamp7t::DcHold $c $v -0.9 0 ::opamp7t::dcx] idd] - $idrop}]
            }} $c $ref $idrop]
        }
        lassign [DcEdge $fn $vcm $end $fine] v hit
        dict set out $row $v
        if {!$hit} { dict lappend out open $row }
    }
    return $out
}

# opamp7t::DcBias sizes op corner temp vdd -- the operating points (as
#   Bias gives them) at the follower's DC solution op (Dc): each device
#   from the tables at its own current and VDS there (M2 and M4 at n2's
#   voltage, the tail's current where M8 meets the pair); its output
#   conductance go the I-V curve's slope at its own VGS and VDS (the
#   tail's in triode at the supply's bottom, beyond the tables' VDS), and
#   its gm the curve's too where its VDS lies under the tables'. M2's and
#   M4's gm are M1's and M3's times the curves' ratio of gm at the two
#   points: their difference sets the common-mode gain with the tail's go,
#   and the tables' gm at each current alone differ by 1 to 2 % where
#   ngspice's agree to 0.1 %.
proc opamp7t::DcBias {sizes op corner temp vdd} {
    dict with op {}
    set ib [dict get $sizes bias ibias]
    set pts [list M1 $i1 [expr {$vt - $out}] [expr {$vt - $v1}] M2 $i2 [expr {$vt - $vip}] [expr {$vt - $v2}] \
                  M3 $i1 $v1 $v1 M4 $i2 $v1 $v2 M5 $i6 $v2 $out M6 $i6 $vb [expr {$vdd - $out}] \
                  M7 $ib $vb $vb M8 $i8 $vb [expr {$vdd - $vt}]]
    set vmin [lindex [tech::get lut vds] 0]
    set b {}
    foreach {n i vg vd} $pts {
        set c [device::iv $sizes [expr {$n eq "M2" ? "M1" : $n eq "M4" ? "M3" : $n}] $corner $temp]
        set iv($n) [device::ids $c $vg $vd]
        if {$n ni {M2 M4}} {
            set r [device::op $sizes $n $i $corner $temp $vd]
            if {$vd < $vmin} { dict set r gm [lindex $iv($n) 1] }
            dict set b $n $r
        }
    }
    foreach {n m} {M2 M1 M4 M3} {
        set r [dict get $b $m]
        dict set r gm [expr {[dict get $r gm] * [lindex $iv($n) 1] / [lindex $iv($m) 1]}]
        dict set b $n $r
    }
    foreach {n i vg vd} $pts { dict set b $n go [lindex $iv($n) 2] }
    dict set b itail $i8
    dict set b i1 [expr {0.5 * $i8}]
    dict set b i5 $i6
    dict set b vtail $vt
    dict set b vsg $vb
    dict set b vsd8 [expr {$vdd - $vt}]
    return $b
}

# opamp7t::DcEdge fn x0 end ?fine? -- {x hit}: walking from x0 towards end
#   in steps of 50 mV, the first x where fn (the criterion, negative
#   inside) reaches 0, found to 0.4 mV between the last step inside and
#   the first outside (bisection, then the line between them); {end 0} if
#   fn stays negative (fine 0, the search's rounds: 100 mV steps, 2 mV).
#   fn takes x; its state (the last solution, a start for the next) is
#   its own.
proc opamp7t::DcEdge {fn x0 end {fine 1}} {
    set dir [expr {$end > $x0 ? 1 : -1}]
    set a $x0; set fa [{*}$fn $x0]
    set b ""
    set st [expr {$fine ? 0.05 : 0.1}]
    set n [expr {int(ceil(abs($end - $x0) / $st))}]
    for {set k 1} {$k <= $n} {incr k} {
        set v [expr {$k == $n ? $end : $x0 + $dir * $st * $k}]
        set fv [{*}$fn $v]
        if {$fv >= 0} { set b $v; set fb $fv; break }
        set a $v; set fa $fv
    }
    if {$b eq ""} { return [list $end 0] }
    while {abs($b - $a) > ($fine ? 4e-4 : 2e-3)} {
        set m [expr {0.5 * ($a + $b)}]
        set fm [{*}$fn $m]
        if {$fm >= 0} { set b $m; set fb $fm } else { set a $m; set fa $fm }
    }
    return [list [expr {$a + ($b - $a) * (-$fa) / ($fb - $fa)}] 1]
}

# opamp7t::DcOut c vip vout xVar -- xout at output vout (inp at vip): n2
#   where M5 carries M6's current, then the first stage (DcS1) with n2
#   there. Returns a dict: e (inp less inn) and the node voltages.
proc opamp7t::DcOut {c vip vout xVar} {
    upvar 1 $xVar x
    set v2 [DcV2 $c $vout [lindex $x 1]]
    set r [DcS1 $c $vip $v2 x]
    dict set r out $vout
    dict set r v2 $v2
    dict set r e [expr {$vip - [lindex $x 2]}]
    return $r
}

# opamp7t::DcHold c vip off follow xVar -- the amplifier in a loop that
#   holds inn at vip + off + ... : follow 1, inn is the output (off 0: the
#   follower); follow 0, inn = vip + out + off (xin: off = -0.9 holds the
#   output at 0.9 V less the input error). Returns DcOut's dict plus idd
#   (M6, M7 and M8's currents).
proc opamp7t::DcHold {c vip off follow xVar} {
    upvar 1 $xVar x
    # The output's share of the input error is its change over both
    # stages' gain: the last solution's error places it (a second pass
    # where it moved more than 10 uV).
    set e [expr {[llength $x] > 3 ? [lindex $x 3] : 0.0}]
    for {set k 0} {$k < 4} {incr k} {
        set vout [expr {$follow ? $vip - $e : -$off - $e}]
        set r [DcOut $c $vip $vout x]
        set de [expr {[dict get $r e] - $e}]
        set e [dict get $r e]
        if {abs($de) < 1e-5} { break }
    }
    lset x 3 $e
    set vdd [dict get $c vdd]
    set i6 [lindex [device::ids [dict get $c M6] [dict get $c vb] [expr {$vdd - $vout}]] 0]
    dict set r i6 $i6
    dict set r idd [expr {$i6 + [dict get $r i8] + [lindex [device::ids [dict get $c M7] [dict get $c vb] [dict get $c vb]] 0]}]
    return $r
}

# opamp7t::DcV2 c vout v0 -- n2's voltage where M5 (at VDS vout) carries
#   M6's current (its VSD vdd - vout), by Newton from v0.
proc opamp7t::DcV2 {c vout v0} {
    set vdd [dict get $c vdd]
    set i6 [lindex [device::ids [dict get $c M6] [dict get $c vb] [expr {$vdd - $vout}]] 0]
    set v $v0
    for {set k 0} {$k < 60} {incr k} {
        lassign [device::ids [dict get $c M5] $v $vout] i g
        set dv [expr {($i6 - $i) / $g}]
        set dv [expr {$dv > 0.1 ? 0.1 : $dv < -0.1 ? -0.1 : $dv}]
        set v [expr {$v + $dv}]
        if {abs($dv) < 1e-10} { return $v }
    }
    return $v
}

# opamp7t::DcS1 c vip v2 xVar -- the first stage with inp at vip and n2 at
#   v2: Newton on x = {vt v1 vinn} (the tail, the mirror's diode, the
#   inverting input) from x: the tail's KCL (M8 against M1 and M2), n1's
#   (M1 against M3's diode), n2's (M2 against M4's copy). Returns a dict of
#   vt v1 and the currents i1 i2 i8.
proc opamp7t::DcS1 {c vip v2 xVar} {
    upvar 1 $xVar x
    lassign $x vt v1 vn
    set vdd [dict get $c vdd]
    set vb [dict get $c vb]
    foreach n {M1 M2 M3 M4 M8} { set $n [dict get $c $n] }
    for {set k 0} {$k < 80} {incr k} {
        lassign [device::ids $M8 $vb [expr {$vdd - $vt}]] i8 - d8
        lassign [device::ids $M1 [expr {$vt - $vn}] [expr {$vt - $v1}]] i1 g1 d1
        lassign [device::ids $M2 [expr {$vt - $vip}] [expr {$vt - $v2}]] i2 g2 d2
        lassign [device::ids $M3 $v1 $v1] i3 g3 d3
        lassign [device::ids $M4 $v1 $v2] i4 g4
        set f1 [expr {$i8 - $i1 - $i2}]
        set f2 [expr {$i1 - $i3}]
        set f3 [expr {$i2 - $i4}]
        # J dx = -f.
        set a11 [expr {-$d8 - $g1 - $d1 - $g2 - $d2}]; set a12 $d1; set a13 $g1
        set a21 [expr {$g1 + $d1}]; set a22 [expr {-$d1 - $g3 - $d3}]; set a23 [expr {-$g1}]
        set a31 [expr {$g2 + $d2}]; set a32 [expr {-$g4}]; set a33 0.0
        set det [expr {$a11 * ($a22 * $a33 - $a23 * $a32) - $a12 * ($a21 * $a33 - $a23 * $a31) + $a13 * ($a21 * $a32 - $a22 * $a31)}]
        set b1 [expr {-$f1}]; set b2 [expr {-$f2}]; set b3 [expr {-$f3}]
        set dx1 [expr {($b1 * ($a22 * $a33 - $a23 * $a32) - $a12 * ($b2 * $a33 - $a23 * $b3) + $a13 * ($b2 * $a32 - $a22 * $b3)) / $det}]
        set dx2 [expr {($a11 * ($b2 * $a33 - $a23 * $b3) - $b1 * ($a21 * $a33 - $a23 * $a31) + $a13 * ($a21 * $b3 - $b2 * $a31)) / $det}]
        set dx3 [expr {($a11 * ($a22 * $b3 - $b2 * $a32) - $a12 * ($a21 * $b3 - $b2 * $a31) + $b1 * ($a21 * $a32 - $a22 * $a31)) / $det}]
        set m [expr {abs($dx1)}]
        if {abs($dx2) > $m} { set m [expr {abs($dx2)}] }
        if {abs($dx3) > $m} { set m [expr {abs($dx3)}] }
        set damp [expr {$m > 0.1 ? 0.1 / $m : ($k > 40 ? 0.5 : 1.0)}]
        set vt [expr {$vt + $damp * $dx1}]
        set v1 [expr {$v1 + $damp * $dx2}]
        set vn [expr {$vn + $damp * $dx3}]
        if {$m < 1e-10} { break }
    }
    set x [lreplace $x 0 2 $vt $v1 $vn]
    return [dict create vt $vt v1 $v1 i1 $i1 i2 $i2 i8 $i8 iters $k]
}

# ---------------------------------------------------------------- full model

# opamp7t::Circuit sizes b cl -- the small-signal circuit of the sized
#   amplifier at the operating point b (see Bias), wired as the loop-gain
#   bench is (a Tian probe between out and inn: vprobe from inn to out,
#   iprobe into inn), with vin on inp and the supplies as sources, every ac
#   value 0 (ssm::solve overrides them): each device's gm (at the
#   terminals), gds, gmb, Cgs, Cgd, Cgb (Cgg less the two), Cdb and Csb
#   (junctions shared by the fingers), its transcapacitance Cm, from the
#   tables (per width, times its width), Cc, Rz and CL. Returns the ssm element list.
proc opamp7t::Circuit {sizes b cl} {
    set conn {M1 {n1 inn tail tail} M2 {n2 inp tail tail} M3 {n1 n1 vss vss}
              M4 {n2 n1 vss vss} M5 {out n2 vss vss} M6 {out bias vdd vdd}
              M7 {bias bias vdd vdd} M8 {tail bias vdd vdd}}
    set e {}
    dict for {m nodes} $conn {
        lassign $nodes d g so bu
        set op [dict get $b [expr {[dict exists $b $m] ? $m : $m eq "M2" ? "M1" : "M3"}]]
        set w [dict get $op w]
        # The terminals' gm (series resistance degenerates short devices).
        lappend e [list vccs gm$m $d $so $g $so [expr {[dict get $op gm] * [dict get $op gmt_gm]}]] \
                  [list g gds$m $d $so [dict get $op go]]
        if {$bu ne $so} {
            lappend e [list vccs gmb$m $d $so $bu $so [expr {[dict get $op gmb_gm] * [dict get $op gm]}]]
        }
        # The transcapacitance Cm (the drain charge follows the gate): the
        # drain current is (gm - j w Cm) vgs.
        set cm [expr {[dict get $op cm_w] * $w}]
        if {$cm != 0} { lappend e [list tcap tc$m $d $so $g $so [expr {-$cm}]] }
        # Cgb is what Cgg (the AC gate capacitance) holds beyond Cgs and Cgd.
        dict set op cgb_w [expr {max(0.0, [dict get $op cgg_w] - [dict get $op cgs_w] - [dict get $op cgd_w])}]
        # The tables' junctions are one finger's; nf fingers share the inner
        # diffusions (the schematic's ad, as: int((nf+1)/2) and int((nf+2)/2)
        # of nf finger widths).
        set nf [dict get $sizes devices $m nf]
        dict set op cdb_w [expr {[dict get $op cdb_w] * int(($nf + 1) / 2) / double($nf)}]
        dict set op csb_w [expr {[dict get $op csb_w] * int(($nf + 2) / 2) / double($nf)}]
        foreach {col a z} {cgs_w g so cgd_w g d cgb_w g bu cdb_w d bu csb_w so bu} {
            set x [expr {[dict get $op $col] * $w}]
            if {[set $a] ne [set $z] && $x > 0} { lappend e [list c c$col$m [set $a] [set $z] $x] }
        }
    }
    set cc [dict get $sizes devices Cc c]
    if {[dict exists $sizes devices Rz]} {
        lappend e [list r rz n2 nz [dict get $sizes devices Rz r]] [list c cc nz out $cc]
    } else {
        lappend e [list c cc n2 out $cc]
    }
    lappend e [list c cl out 0 $cl] \
        [list v vin inp 0 0 0] [list v vprobe inn out 0 0] [list i iprobe 0 inn 0] \
        [list v vvdd vdd 0 0 0] [list v vvss vss 0 0 0] [list i iib bias 0 0]
    return $e
}

# opamp7t::Full s sizes b T -- the full model's figures at one condition:
#   dict a0 (dB), gb_hz, pm (deg), noise_1mhz (V/rtHz), noise_int (Vrms,
#   10 Hz to 100 kHz), cmrr, psrr_vdd, psrr_vss (dB at 1 kHz), as the
#   benches measure them (loop gain by the Tian probe; noise of the
#   follower, input-referred; rejection of the follower). fgb: the
#   lecture's GB (Hz), to bracket the crossing (0: search 1 kHz to 10 GHz).
proc opamp7t::Full {s sizes b T {fgb 0}} {
    set ckt [ssm::compile [Circuit $sizes $b [spec::param $s cl]]]
    set lg [list ssm::loop_gain $ckt vprobe iprobe]
    set a0 [ssm::db [{*}$lg 1.0]]
    set u ""
    if {$fgb > 0} { catch {ssm::unity_of $lg [expr {$fgb / 8}] [expr {$fgb * 8}]} u }
    if {![dict exists $u f_hz]} { set u [ssm::unity_of $lg 1e3 1e10] }
    set out [dict create a0 $a0 gb_hz [dict get $u f_hz] pm [expr {180 + [dict get $u phase_deg]}]]
    # Rejection at the spec's f_rr, the benches' way: 1/|v(out)| per unit source.
    set frr [spec::param $s f_rr]
    set cm [ssm::solve $ckt $frr {vin 1 vprobe 1}]
    dict set out cmrr [expr {-[ssm::db [dict get $cm out]]}]
    dict set out psrr_vdd [expr {-[ssm::db [dict get [ssm::solve $ckt $frr {vvdd 1}] out]]}]
    dict set out psrr_vss [expr {-[ssm::db [dict get [ssm::solve $ckt $frr {vvss 1}] out]]}]
    # Noise of the follower: every device's drain current noise (thermal
    # 4kT gamma gm, flicker gm^2 kf_area/(W L f^ef)) and Rz's 4kT/R, to the
    # output, over the gain from vin.
    set kT [expr {[tech::kB] * $T}]
    set src {}
    foreach {m d so} {M1 n1 tail M2 n2 tail M3 n1 vss M4 n2 vss M5 out vss M6 out vdd M7 bias vdd M8 tail vdd} {
        set op [dict get $b [expr {[dict exists $b $m] ? $m : $m eq "M2" ? "M1" : "M3"}]]
        set gm [dict get $op gm]
        lappend src [list $d $so [expr {4 * $kT * [dict get $op gamma] * $gm}] \
            [expr {$gm * $gm * [dict get $op kf_area] / [dict get $op a]}] [dict get $op ef]]
    }
    if {[dict exists $sizes devices Rz]} {
        lappend src [list n2 nz [expr {4 * $kT / [dict get $sizes devices Rz r]}] 0 1]
    }
    set inoise [list apply {{ckt src f} {
        # One transposed solve gives every source's transfer to out.
        set x [ssm::adjoint [ssm::factor $ckt $f] out]
        set g [ssm::mag [dict get $x vin]]
        set sum 0.0
        foreach s $src {
            lassign $s np nn th fl ef
            set h [ssm::mag [ssm::csub [dict get $x $nn] [dict get $x $np]]]
            set sum [expr {$sum + $h * $h * ($th + $fl / pow($f, $ef))}]
        }
        return [expr {$sum / ($g * $g)}]
    }} $ckt $src]
    dict set out noise_1mhz [expr {sqrt([{*}$inoise [spec::param $s f_spot]])}]
    # The spec's band f_int_lo to f_int_hi: trapezoids in log f, 3 points
    # a decade (12 over the brief's four decades).
    set p 0.0
    set flo [expr {double([spec::param $s f_int_lo])}]
    set nk [expr {max(1, int(ceil(3 * log10([spec::param $s f_int_hi] / $flo) - 1e-9)))}]
    set f0 $flo; set s0 [{*}$inoise $f0]
    for {set k 1} {$k <= $nk} {incr k} {
        set f1 [expr {$flo * pow([spec::param $s f_int_hi] / $flo, double($k) / $nk)}]
        set s1 [{*}$inoise $f1]
        set p [expr {$p + 0.5 * ($s0 * $f0 + $s1 * $f1) * log($f1 / $f0)}]
        set f0 $f1; set s0 $s1
    }
    dict set out noise_int [expr {sqrt($p)}]
    return $out
}

# opamp7t::Area s sizes -- the predicted area (mm2): gates, MiM and
#   resistor, times the layout overhead (choice area_overhead).
proc opamp7t::Area {s sizes} {
    set rz [expr {[dict exists $sizes devices Rz] ? [dict get $sizes devices Rz r] : 0.0}]
    set ag 0
    foreach n {M1 M2 M3 M4 M5 M6 M7 M8} {
        set d [dict get $sizes devices $n]
        set ag [expr {$ag + [dict get $d w] * [dict get $d l]}]
    }
    set mim [tech::get passives cap_mim_m3_1]
    set dwc [dict get $mim dw_um]
    set dcc [dict get $sizes devices Cc]
    set amim [expr {[dict get $dcc mult] * pow([dict get $dcc w] + $dwc + 2, 2)}]
    set ares 0
    if {$rz > 0} {
        set dr [dict get $sizes devices Rz]
        set ares [expr {[dict get $dr mult] * ([dict get $dr w] + 2) * ([dict get $dr l] + 4)}]
    }
    set area [expr {[spec::choice $s area_overhead 4] * ($ag + $amim + $ares) * 1e-6}]
    return $area
}

# opamp7t::predict spec sizes ?corner? ?temp? ?vdd? -- every spec row's
#   predicted value, in the row's unit, from the sizes through the tables at
#   one condition (default: the design corner and temperature, the spec's
#   vdd). Returns a dict row -> value, plus internals under 'detail'.
#   mode fast: the lecture's figures alone, no details (the search's fast
#   model: no small-signal circuit, no large-signal steps); mode search:
#   the full model with the step bench's settling in steps of a fortieth
#   of the closed loop's time constant (an eightieth, a third of the
#   fastest node's and at most 1 ns in full: within 3 % of ngspice where
#   a thirtieth read 15 %) and the slew bench's in fiftieths, for the
#   search's rounds.
#   InvertEdge and FollowerEdge in the time domain, Dc and Full: see
#   there.
proc opamp7t::predict {s sizes {corner ""} {temp ""} {vdd ""} {mode full}} {
    variable pi
    if {$corner eq ""} { set corner [dict get $sizes choices corner] }
    if {$temp eq ""} { set temp [dict get $sizes choices temp] }
    if {$vdd eq ""} { set vdd [spec::param $s vdd] }
    set T [expr {$temp + 273.15}]
    set cl [spec::param $s cl]
    set vcm [spec::param $s vcm]
    set beta [spec::param $s beta]
    set cdr [tech::get rules cdrain_f_um]
    set sm [tech::get rules swing_margin_v]
    set ibias [dict get $sizes bias ibias]
    if {$mode ni {fast search full}} { util::die "predict: mode is fast, search or full, not '$mode'" BADARG }
    if {$mode eq "fast"} {
        set b [Bias $s $sizes $corner $temp $vdd]
    } else {
        # The full model's operating point: the DC bench's circuits solved
        # on the devices' I-V curves (Dc), the devices at the follower's.
        set dc [Dc $s $sizes $corner $temp $vdd [expr {$mode ne "search"}]]
        set b [DcBias $sizes [dict get $dc op] $corner $temp $vdd]
    }
    foreach n {M1 M3 M5 M6 M7 M8} { set $n [dict get $b $n] }
    set itail [dict get $b itail]
    set i5 [dict get $b i5]
    set i1 [dict get $b i1]
    set gm1 [dict get $M1 gm]; set gm3 [dict get $M3 gm]; set gm5 [dict get $M5 gm]
    set go2 [dict get $M1 go]; set go4 [dict get $M3 go]
    set go5 [dict get $M5 go]; set go6 [dict get $M6 go]; set go8 [dict get $M8 go]
    set cc [dict get $sizes devices Cc c]
    set rz [expr {[dict exists $sizes devices Rz] ? [dict get $sizes devices Rz r] : 0.0}]
    set w1 [dict get $M1 w]; set w3 [dict get $M3 w]
    set c1 [expr {[dict get $M5 cgg] + $cdr * ($w1 + $w3)}]
    set c2 [expr {$cl + $cdr * ([dict get $M5 w] + [dict get $M6 w]) + 0.5 * [dict get $M1 cgg]}]
    set p3 [expr {$gm3 / (2 * [dict get $M3 cgg] + $cdr * ($w1 + $w3))}]
    set a02 [expr {$gm5 / ($go5 + $go6)}]
    set a0v [a0 $gm1 $go2 $go4 $gm5 $go5 $go6]
    set wp1 [p1 $go2 $go4 $cc $a02]
    set wgb [expr {$beta * [gb $gm1 $cc]}]
    set wp2 [p2_full $gm5 $cc $c1 $c2]
    set z [zero $gm5 $cc $rz]
    set p4 [expr {$rz > 0 ? 1.0 / ($rz * $c1) : "Inf"}]
    # GB is the unity loop-gain crossing (beta GB of the lecture, lowered by
    # the poles near it); PM is taken there.
    lassign [crossing $wgb $wp2 $p3 $z $p4 [expr {$beta * $a0v}]] wc pmv
    set wgb_lecture $wgb
    set wgb $wc
    set ratio [expr {$gm3 / $gm1}]
    set sth [noise_thermal $T [dict get $M1 gamma] $gm1 [dict get $M3 gamma] $gm3]
    set kfl [flicker_terms [dict get $M1 kf_area] [dict get $M1 a] [dict get $M1 ef] \
        [dict get $M3 kf_area] [dict get $M3 a] [dict get $M3 ef] $ratio]
    set n1m [expr {sqrt($sth + [flicker_at $kfl [spec::param $s f_spot]])}]
    set nint [noise_integrated $sth $kfl [spec::param $s f_int_lo] [spec::param $s f_int_hi]]
    set os [offset_sigma [mismatch::avt pfet_01v8] [dict get $M1 a] [mismatch::avt nfet_01v8] [dict get $M3 a] $ratio]
    # Rejection at f_rr: the differential gain rolls off past p1, the
    # common-mode and supply gains are taken flat (estimates).
    set roll [expr {sqrt(1 + pow([spec::param $s f_rr] * 2 * $pi / $wp1, 2))}]
    set cmrr [expr {$gm1 / ($go2 + $go4) * 2 * $gm3 / $go8 / $roll}]
    set psp [expr {$a0v * ($go5 + $go6) / $go6 / $roll}]
    set psn [expr {$a0v * ($go5 + $go6) / $go5 / $roll}]
    set sr [slew $itail $cc $i5 $cl]
    # While slewing one side of the pair carries the whole tail: its VSG
    # rises and the tail's VSD falls (out of saturation at -40 C), so the
    # current that charges Cc is what the tail gives there.
    set isl [SlewTail $s $sizes $b $corner $temp $vdd]
    set srl [slew $isl $cc $i5 $cl]
    set idd [expr {$itail + $i5 + $ibias}]
    set area [Area $s $sizes]
    # The swing and the input range where the device leaves saturation
    # (the search keeps swing_margin_v inside them; the prediction does not).
    set swlo [dict get $M5 vdsat]
    set swhi [expr {$vdd - [dict get $M6 vdsat]}]
    set iclo [expr {[dict get $M3 vgs] + [dict get $M1 vdsat] - [dict get $M1 vgs]}]
    # The dc bench ends the range where the tail's current has fallen 10 %:
    # a little inside saturation's edge (3/4 of VDS(sat) against the bench
    # over the corners).
    set ichi [expr {$vdd - 0.75 * [dict get $M8 vdsat] - [dict get $M1 vgs]}]
    set step [spec::param $s step]
    set tol [spec::param $s settle_tol]
    # Settling in the step bench's feedback (beta_step): slew until the
    # error is within SR/w, then exponential at w = beta_step GB.
    set bstep [expr {[dict exists $s params beta_step] ? [spec::param $s beta_step] : $beta}]
    set wst [expr {$bstep * [gb $gm1 $cc]}]
    set tset [StepTime $step $sr $wst $tol]
    # The bench's slew is 60 % of the step over the 20 %-80 % time, which
    # at these GBs is mostly the linear tail.
    set srb [expr {0.6 * $step / ([StepTime $step $sr $wst 0.2] - [StepTime $step $sr $wst 0.8])}]
    set out [dict create \
        a0 [expr {20 * log10($a0v)}] \
        gb [expr {$wgb / 2 / $pi / 1e6}] \
        pm $pmv \
        noise_1mhz [expr {$n1m * 1e9}] \
        noise_int [expr {$nint * 1e6}] \
        offset [expr {$os * 1e3}] \
        cmrr [expr {20 * log10($cmrr)}] \
        psrr_vdd [expr {20 * log10($psp)}] \
        psrr_vss [expr {20 * log10($psn)}] \
        slew [expr {$srb / 1e6}] \
        idd [expr {$idd * 1e6}] \
        area $area \
        swing_lo $swlo swing_hi $swhi icmr_lo $iclo icmr_hi $ichi \
        settle [expr {$tset * 1e9}]]
    if {$mode eq "fast"} {
        # The fast model (the search ranks its moves by it): the lecture's
        # figures, the slew from the slewing tail current, settling by
        # StepTime.
        dict set out slew [expr {$srl / 1e6}]
        return $out
    }
    # The full model replaces the lecture's figures where it has its own;
    # the lecture's stay in detail (the datasheet prints both).
    set lecture {}
    # The swing and the input range from the DC bench's circuits by its
    # criteria (Dc).
    foreach row {swing_lo swing_hi icmr_lo icmr_hi} {
        dict set lecture $row [dict get $out $row]
        dict set out $row [dict get $dc $row]
    }
    set full [Full $s $sizes $b $T [expr {$wgb_lecture / 2 / $pi}]]
    foreach {row key k} {a0 a0 1 gb gb_hz 1e-6 pm pm 1 noise_1mhz noise_1mhz 1e9
                         noise_int noise_int 1e6 cmrr cmrr 1 psrr_vdd psrr_vdd 1 psrr_vss psrr_vss 1} {
        dict set lecture $row [dict get $out $row]
        dict set out $row [expr {[dict get $full $key] * $k}]
    }
    dict set lecture slew [expr {$sr / 1e6}]
    dict set lecture settle [dict get $out settle]
    # The step bench in the large signal (StepSim): M5 must first let go of
    # the output while the pair swings n2 through Cc, and overshoots. Its
    # settling is the settle row's; the slew row's is the slew bench's, the
    # follower's step between slew_lo and slew_hi.
    set st [StepSim $s $sizes $b $corner $temp $vdd invert [expr {$mode eq "search" ? 40 : 80}]]
    set sf [StepSim $s $sizes $b $corner $temp $vdd follower [expr {$mode eq "search" ? 50 : 80}]]
    dict set out slew [expr {[dict get $sf slew] / 1e6}]
    dict set out settle [expr {[dict get $st settle] * 1e9}]
    set warn {}
    foreach n {M1 M3 M5 M6 M7 M8} {
        set w [dict get [set $n] warning]
        if {$w ne ""} { lappend warn "$n: $w" }
    }
    dict set out detail [dict create lecture $lecture itail $itail i5 $i5 gm1 $gm1 gm3 $gm3 gm5 $gm5 go2 $go2 go4 $go4 \
        go5 $go5 go6 $go6 go8 $go8 c1 $c1 c2 $c2 cc $cc rz $rz \
        p1_hz [expr {$wp1 / 2 / $pi}] p2_hz [expr {$wp2 / 2 / $pi}] \
        p2_lecture_hz [expr {[p2 $gm5 $cl] / 2 / $pi}] gb_lecture_hz [expr {$wgb_lecture / 2 / $pi}] \
        p3_hz [expr {$p3 / 2 / $pi}] z_hz [expr {$z eq "Inf" ? "Inf" : $z / 2 / $pi}] \
        p4_hz [expr {$p4 eq "Inf" ? "Inf" : $p4 / 2 / $pi}] \
        vgs1 [dict get $M1 vgs] vgs3 [dict get $M3 vgs] vgs5 [dict get $M5 vgs] \
        gmid1 [dict get $M1 gm_id] gmid3 [dict get $M3 gm_id] gmid5 [dict get $M5 gm_id] \
        gmid6 [dict get $M6 gm_id] gamma1 [dict get $M1 gamma] gamma3 [dict get $M3 gamma] \
        sth $sth kfl $kfl warnings $warn \
        sys_offset_mv [expr {([dict get $M5 vgs] - [dict get $M3 vgs]) * ($go2 + $go4) / $gm1 * 1e3}] \
        vdsat5 [dict get $M5 vdsat] \
        slew_rise [expr {[dict get $sf slew_rise] / 1e6}] slew_fall [expr {[dict get $sf slew_fall] / 1e6}] \
        slew_peak_rise [expr {[dict get $sf peak_rise] / 1e6}] slew_peak_fall [expr {[dict get $sf peak_fall] / 1e6}] \
        step_slew [expr {[dict get $st slew] / 1e6}] step_slew_rise [expr {[dict get $st slew_rise] / 1e6}] \
        step_slew_fall [expr {[dict get $st slew_fall] / 1e6}]]
    return $out
}
