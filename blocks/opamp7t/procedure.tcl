# procedure.tcl -- the sizing procedure of the 7T op amp: the rows' goals
# over the operating range, the hand sizing that starts it, and opamp7t::size.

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

proc opamp7t::ByCost {a b} {
    set ia [expr {round([lindex $a 4] * 1e6)}]; set ib [expr {round([lindex $b 4] * 1e6)}]
    if {$ia != $ib} { return [expr {$ia < $ib ? -1 : 1}] }
    return [expr {[lindex $a 0] < [lindex $b 0] ? -1 : [lindex $a 0] > [lindex $b 0]}]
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
