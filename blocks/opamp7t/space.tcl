# space.tcl -- the free variables of the 7T op amp and their ranges: a
# point (gm/ID and L of each device, the currents, Cc's phase margin, Rz's
# mode), the moves between points, and a point realized as sizes.

# opamp7t::Tops s conds space -- at each condition the highest output top
#   and input-range top the fast model gives any point of the space, from
#   the devices' tables alone, as its equations take them (VSD(sat): no
#   proof, the DC bench's walks reach past it; bounds.tcl holds the bounds
#   a refusal proves with): VDD less M6's VSD(sat) (the least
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

# opamp7t::Unreachable s conds space -- the rows the fast model's tops
#   (Tops) put out of every point's reach at some condition: swing_hi and
#   icmr_hi; and the rows a bound proves out of reach (Proved). The
#   procedure sets them aside from the start (its order of work; the full
#   model still judges them, and the refusal gives the proofs).
proc opamp7t::Unreachable {s conds space} {
    set tops [Tops $s $conds $space]
    set out [Proved $s $conds]
    foreach row {swing_hi icmr_hi} {
        if {![dict exists $s row,$row]} { continue }
        foreach c $conds {
            lassign $c corner temp vdd
            if {![spec::judged $s $row [dict create corner $corner temp $temp vdd $vdd]]} { continue }
            if {[dict get $tops $c $row] < [spec::limit $s $row]} { lappend out $row; break }
        }
    }
    return [lsort -unique $out]
}

# opamp7t::Proved s conds -- the rows whose bound (Proof, bounds.tcl) lies
#   past the limit at some condition where the row is judged: no sizing
#   within the ranges and the budget meets them.
proc opamp7t::Proved {s conds} {
    set out {}
    foreach row {noise_1mhz noise_int a0 slew settle icmr_hi gb} {
        if {![dict exists $s row,$row]} { continue }
        set on [lmap c $conds { expr {[spec::judged $s $row [dict create corner [lindex $c 0] temp [lindex $c 1] vdd [lindex $c 2]]] ? $c : [continue]} }]
        if {![llength $on]} { continue }
        set p [Proof $s $row $on]
        if {$p ne "" && [dict get $p proved]} { lappend out $row }
    }
    return $out
}

# opamp7t::VcmCheck s conds -- refuse, before any search, a bench common
#   mode that no sizing holds inside the input range: vcm above the input
#   range's top that no sizing within the ranges beats (VcmProof, the
#   icmr_hi bound of bounds.tcl) at some condition. One line naming vcm,
#   the condition, the top and its equation.
proc opamp7t::VcmCheck {s conds} {
    set vcm [spec::param $s vcm]
    set p [VcmProof $s $conds]
    if {[dict get $p proved]} {
        util::die "infeasible: vcm [util::fmt $vcm 3] V (param vcm, the benches' common mode) lies above the input range's top at [join [dict get $p cond] { }]: at most [util::fmt [dict get $p top] 3] V for any sizing within the ranges ([dict get $p eq])" INFEASIBLE
    }
}

# opamp7t::FromSizes s sizes -- the point of a sized design (a sizes file
#   read back): its lengths, currents and Rz mode; the gm/ID of the pair,
#   the load and the sources from its choices (the spec's first value where
#   the file has none), and the phase margin its Cc gives at the design
#   corner by the lecture's poles (the margin Realize sizes Cc for). The
#   currents are kept in amperes: in units of the spec's ibias where the
#   file's differs (a design sized for another reference current).
proc opamp7t::FromSizes {s z} {
    set c [dict get $z choices]
    foreach {key ch} {gmid_pair gmid_pair gmid_load gmid_load gmid_src gmid_src} {
        if {![dict exists $c $key]} { dict set z choices $key [lindex [spec::choice $s $ch] 0] }
    }
    set p [predict $s $z [spec::choice $s corner] [spec::choice $s temp] [spec::param $s vdd] fast]
    set x [Point $z [expr {int(floor([dict get $p pm]))}]]
    set ib [spec::choice $s ibias]
    foreach {v key lo} {k itail 2 m i5 1} {
        dict set x $v [expr {max($lo, int(round([dict get $z bias $key] / $ib)))}]
    }
    return $x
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

# opamp7t::Moves space x -- the moves from a point (search::run's, where
#   the procedure's design still falls short): the tail's and the second
#   stage's currents (in ibias units) up and down by a small and a large
#   step, both together, their split, Cc up and down (or the phase margin
#   it is sized for, by 1 and 4 degrees), each other choice and Rz to its
#   neighbours in its range (space: Ranges). A list of {label point}.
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
    # Cc: up and down by a small and a large step (a point of the
    # designer's procedure carries Cc itself), or the phase margin it is
    # sized for at the design corner.
    if {[dict exists $x cc]} {
        set c [dict get $x cc]
        foreach f {1.04 1.15 0.96 0.87} {
            lappend out [list "cc [util::fmt $c 3] -> [util::fmt [expr {$c * $f}] 3] F" [dict replace $x cc [expr {$c * $f}]]]
        }
    } else {
        set p [dict get $x pmt]
        foreach d {1 4 -1 -4} {
            set p2 [expr {$p + $d}]
            if {$p2 >= 30 && $p2 <= 85} { lappend out [list "pmt $p -> $p2 deg" [dict replace $x pmt $p2]] }
        }
    }
    foreach v {g1 l1 g3 l3 l5 l6 g6} {
        set vals [dict get $space $v]
        set i [lsearch -real $vals [dict get $x $v]]
        if {$i < 0} { continue }
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            if {$j < 0 || $j >= [llength $vals]} { continue }
            lappend out [list "$v [dict get $x $v] -> [lindex $vals $j]" [dict replace $x $v [lindex $vals $j]]]
        }
    }
    # Rz: its neighbours in its range.
    set vals [dict get $space rz]
    set i [lsearch -exact $vals [dict get $x rz]]
    foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
        if {$i < 0 || $j < 0 || $j >= [llength $vals]} { continue }
        lappend out [list "rz [dict get $x rz] -> [lindex $vals $j]" [dict replace $x rz [lindex $vals $j]]]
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
    if {![dict exists $x cc]} {
        set cc [CcForPm [dict create p2_over_gb [spec::choice $s p2_over_gb 0] pm $pmt] $gm1 $gm5 $c1 $c2 $cle $p3 $rz]
        if {$cc eq ""} { util::die "no Cc up to 50 pF gives $pmt deg" RANGE }
    }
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

# opamp7t::Schematic sizes -- the sizes with every device the schematic
#   holds (the matched rows' dummies too), for the model-bin check.
proc opamp7t::Schematic {sizes} {
    foreach dev [devices $sizes] {
        lassign $dev name d
        dict set sizes devices $name $d
    }
    return $sizes
}

# opamp7t::Context s -- the spec's conditions and choices the sizing steps
#   share: vdd cl vcm corner temp ibias rzmode cdr (the gm/ID of the pair
#   and the sources are searched: see Search).
proc opamp7t::Context {s} {
    return [dict create vdd [spec::param $s vdd] cl [spec::param $s cl] \
        vcm [spec::param $s vcm] corner [spec::choice $s corner] \
        temp [spec::choice $s temp] ibias [spec::choice $s ibias] \
        rzmode [lindex [spec::choice $s rz cancel] 0] cdr [tech::get rules cdrain_f_um]]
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
#   PMOS sources share one unit carrying ibias, of u equal fingers each no
#   wider than the tech file's finger_src_max_um: nf7 = u, nf8 and nf6 u
#   times the current ratios. Returns the sizes dict.
proc opamp7t::Round {s d} {
    set ctx [Context $s]
    dict with ctx {}
    set fmax [tech::get rules finger_max_um]
    dict with d {}
    set p7 [device::at pfet_01v8 $corner $temp $l6 $g6 0.9]
    # The unit (ibias at the sources' density) in u fingers: the layout
    # stacks the sources' rows, each as tall as its finger (at gm/ID 17 the
    # unit is 57 um wide, and three rows of it stood 177 um tall, the
    # block 0.032 mm2 against the area row's 0.02).
    set wunit [expr {$ibias / [dict get $p7 id_w]}]
    set u [expr {max(1, int(ceil($wunit / [tech::get rules finger_src_max_um] - 1e-9)))}]
    set wunit [device::grid [expr {$wunit / $u}]]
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
        M6 [list type pfet_01v8 w [expr {$u * $nf6 * $wunit}] l $l6 nf [expr {$u * $nf6}] role source2] \
        M7 [list type pfet_01v8 w [expr {$u * $wunit}] l $l6 nf $u role bias] \
        M8 [list type pfet_01v8 w [expr {$u * $nf8 * $wunit}] l $l6 nf [expr {$u * $nf8}] role tail]]
    dict set devices Cc [CcDevice $cc]
    if {$rz > 0} {
        # Below what one xhigh_po strip can be (a fast second stage's
        # 1/gm5), strips of m times the value in parallel.
        set mult 1
        # No 0.35 um strip: the kit's model narrows its narrowest xhigh_po
        # by current crowding and gives it the largest spread (end
        # resistance and Pelgrom terms over w), and Rz sets the zero and its
        # own pole.
        set ws [lmap w [dict get [tech::get passives res_xhigh_po] widths_um] { expr {$w >= 0.69 ? $w : [continue]} }]
        while {[catch {device::res_size [expr {$rz * $mult}] Rz $ws} wl]} {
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
