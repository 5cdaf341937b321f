# bounds.tcl -- what no sizing of the 7T op amp can beat at a condition:
# bounds computed from the devices' tables at their extremes over the
# spec's ranges (every gm/ID and L of the tech file's search section or the
# spec's choices, every Rz mode) and from the spec's budget (the idd row's
# limit), never from a design. A row the design misses is refused with a
# proof only where its bound misses the limit too; elsewhere it is "not
# found" (procedure.tcl).
#
# Every bound names its equation and its inputs. The devices at a
# condition: a choice (gm/ID, L) fixes the current density at the design
# corner (the sizes scale W with the current at that density); at another
# condition the same density gives the device's gm/ID, VSG, fT, gamma and
# gm/gds there (lut::inverse). The extremes below are over the choices
# and over the tables' VDS points up to the supply.

# opamp7t::Extremes s corner temp vdd -- the tables' extremes over the
#   spec's ranges at one condition (a dict; memoized by ranges, design
#   corner and condition):
#   g1       the pair's highest gm/ID there
#   vsg1     the pair's least VSG less ln(1/0.9)/gm_id (its VSG at 90 % of
#            its current, the input range's top criterion)
#   nf1      the least 2 gamma1/g1 + 2 min(gamma3 g3)/g1^2 (the thermal
#            noise floor per unit current, 1/A: S = 4kT nf1 / i1)
#   a1, a5   the pair's and M5's highest gm/gds (intrinsic gains)
#   g5, w5t  M5's highest gm/ID and 2 pi fT (M5 at the load's VGS: its
#            density from the load's choice and its own L)
#   lam6     the sources' highest gds/ID (1/V)
proc opamp7t::Extremes {s corner temp vdd} {
    variable extremes
    set sp [Ranges $s]
    set dc [spec::choice $s corner]; set dt [spec::choice $s temp]
    set key [list $sp $dc $dt $corner $temp $vdd]
    if {[info exists extremes($key)]} { return $extremes($key) }
    set vdsl [lmap v [dict get [tech::load] lut vds] { expr {$v <= $vdd ? $v : [continue]} }]
    # One device at condition c with the density a choice gives at the
    # design corner; {} where the tables do not reach it.
    # A point the tables do not reach (RANGE) is left out; any other error
    # (no tables) is raised (Reach).
    set at {{dev g l vds} {
        upvar 1 dc dc dt dt corner corner temp temp
        if {[opamp7t::Reach {lut::lookup $dev $dc $dt $l $g $vds} d0]} { return {} }
        if {[opamp7t::Reach {lut::inverse $dev $corner $temp $l [dict get $d0 id_w] $vds} d]} { return {} }
        return $d
    }}
    set g1 0.0; set vsg1 Inf; set a1 0.0; set nf1 Inf; set a5 0.0; set g5 0.0; set w5t 0.0; set lam6 0.0
    # The load's least gamma g3 (its share of the first stage's noise).
    set gg3 Inf
    foreach g [dict get $sp g3] {
        foreach l [dict get $sp l3] {
            foreach v $vdsl {
                set d [apply $at nfet_01v8 $g $l $v]
                if {$d eq ""} { continue }
                set gg3 [expr {min($gg3, [dict get $d gamma] * [dict get $d gm_id])}]
            }
        }
    }
    foreach g [dict get $sp g1] {
        foreach l [dict get $sp l1] {
            foreach v $vdsl {
                set d [apply $at pfet_01v8 $g $l $v]
                if {$d eq ""} { continue }
                set gi [dict get $d gm_id]
                set g1 [expr {max($g1, $gi)}]
                set a1 [expr {max($a1, [dict get $d gm_gds])}]
                set vsg1 [expr {min($vsg1, [dict get $d vgs] - log(1 / 0.9) / $gi)}]
                set nf1 [expr {min($nf1, 2 * [dict get $d gamma] / $gi + 2 * $gg3 / ($gi * $gi))}]
            }
        }
    }
    # M5 at the load's VGS (design corner), at its own L: its density
    # rises with that VGS, so its gm/ID is highest at the load's least VGS
    # and its fT at the greatest; both ends and the middle are taken.
    set vgs3 {}
    foreach g [dict get $sp g3] {
        foreach l3 [dict get $sp l3] {
            if {![Reach {lut::lookup nfet_01v8 $dc $dt $l3 $g 0.9} d3]} { lappend vgs3 [dict get $d3 vgs] }
        }
    }
    if {![llength $vgs3]} { util::die "the tables reach no load device of the ranges at $dc $dt" RANGE }
    set vgs3 [lsort -real $vgs3]
    set vgs3 [lsort -real -unique [list [lindex $vgs3 0] [lindex $vgs3 [expr {[llength $vgs3] / 2}]] [lindex $vgs3 end]]]
    foreach vg $vgs3 {
        foreach l [dict get $sp l5] {
            foreach v $vdsl {
                if {[Reach {lut::at_vgs nfet_01v8 $dc $dt $l $vg $v} d0]} { continue }
                if {[Reach {lut::inverse nfet_01v8 $corner $temp $l [dict get $d0 id_w] $v} d]} { continue }
                set g5 [expr {max($g5, [dict get $d gm_id])}]
                set a5 [expr {max($a5, [dict get $d gm_gds])}]
                set w5t [expr {max($w5t, 2 * acos(-1) * [dict get $d ft])}]
            }
        }
    }
    foreach g [dict get $sp g6] {
        foreach l [dict get $sp l6] {
            foreach v $vdsl {
                set d [apply $at pfet_01v8 $g $l $v]
                if {$d eq ""} { continue }
                set lam6 [expr {max($lam6, [dict get $d gds_id])}]
            }
        }
    }
    if {$g1 == 0 || $g5 == 0} {
        util::die "the tables reach no device of the ranges at $corner $temp $vdd" RANGE
    }
    if {[array size extremes] > 2000} { array unset extremes }
    return [set extremes($key) [dict create g1 $g1 vsg1 $vsg1 nf1 $nf1 a1 $a1 a5 $a5 g5 $g5 w5t $w5t lam6 $lam6]]
}

# opamp7t::Budget s -- the current (A) the rows may spend in the pair and
#   the second stage: the idd row's limit less the bias branch (ibias).
proc opamp7t::Budget {s} {
    return [expr {[spec::limit $s idd] * 1e-6 - [spec::choice $s ibias]}]
}

# opamp7t::Bounds s row corner temp vdd -- the bound on a row at a
#   condition that no sizing within the ranges and the budget beats: a dict
#   {value kind eq inputs needs} (kind max: the row's figure is at most
#   value; min: at least), eq the equation and where it comes from, inputs
#   its figures, needs the rows the bound assumes met at that condition
#   (idd: within its limit; pm: at its limit). {} for a row without one.
proc opamp7t::Bounds {s row corner temp vdd} {
    set x [Extremes $s $corner $temp $vdd]
    dict with x {}
    set T [expr {$temp + 273.15}]
    set kT [expr {1.380649e-23 * $T}]
    set ut [expr {$kT / 1.602176634e-19}]
    set I [Budget $s]
    set cl [spec::param $s cl]
    set f {util::fmt}
    set ilim [spec::limit $s idd]
    switch -- $row {
        noise_1mhz - noise_int {
            # The pair's and the load's channel noise referred to the input,
            # 8kT/gm1 (gamma1 + gamma3 gm3/gm1) (the lecture's input stage;
            # equations.tcl, noise_thermal), at the pair's highest gm/ID
            # and the load's least gamma gm/ID, with the whole budget in the
            # pair (i1 = I/2): S >= 4kT nf1 / (I/2). Flicker noise and the
            # second stage only add to it; the integrated band's density
            # is at least the density at 1 MHz.
            if {$I <= 0} { return {} }
            set S [expr {4 * $kT * $nf1 / ($I / 2)}]
            set what "the pair's and the load's channel noise 8kT/gm1 (gamma1 + gamma3 gm3/gm1) (EE 435 Lecture 14, the 7T op amp) with the whole budget in the pair (i1 = ([util::fmt $ilim 4] uA - ibias)/2 = [{*}$f [expr {$I / 2 * 1e6}] 4] uA), at its highest gm/ID ([{*}$f $g1 3]) and the load's least gamma gm/ID: 4kT x [{*}$f $nf1 4] /V over i1"
            if {$row eq "noise_1mhz"} {
                set v [expr {sqrt($S) * 1e9}]
                return [dict create value $v kind min needs idd eq "noise >= $what"]
            }
            set bw [expr {[spec::param $s f_int_hi] - [spec::param $s f_int_lo]}]
            set v [expr {sqrt($S * $bw) * 1e6}]
            return [dict create value $v kind min needs idd eq "integrated noise >= that density over the band ([{*}$f $bw 4] Hz): $what"]
        }
        a0 {
            # A0 = gm1/(gds2 + gds4) x gm5/(gds5 + gds6) (EE 435 Lecture
            # 14, Basic Two-Stage Miller Compensated Op Amp) < (gm1/gds2)
            # (gm5/gds5), each at its highest over the ranges.
            set v [expr {20 * log10($a1 * $a5)}]
            return [dict create value $v kind max needs {} eq "A0 = gm1/(gds2+gds4) gm5/(gds5+gds6) (EE 435 Lecture 14, Basic Two-Stage Miller Compensated Op Amp) < the pair's highest gm/gds [{*}$f $a1 4] times M5's [{*}$f $a5 4]"]
        }
        slew {
            # The follower's rising edge: M6 charges CL (and Cc) with at
            # most its current, the budget less the bias branch, raised by
            # its output conductance where the edge starts below vcm.
            set dv [expr {max(0.0, [spec::param $s vcm] - [spec::param $s slew_lo])}]
            set i6 [expr {$I * (1 + $lam6 * $dv)}]
            set v [expr {$i6 / $cl * 1e-6}]
            return [dict create value $v kind max needs idd eq "slew <= the rising edge's I6/CL: M6's current at most the budget less ibias ([{*}$f [expr {$I * 1e6}] 4] uA), raised by its highest gds/ID [{*}$f $lam6 3] /V over [{*}$f $dv 3] V, into CL [{*}$f $cl 3] F"]
        }
        settle {
            # The step bench's resistors (the spec's step_rdc) load the
            # output; where they draw more than M6 can source, the inverted
            # edge never reaches its 80 % point (large.tcl). Its capacitors
            # draw no current at rest.
            set r [lindex [StepNet $s] 0]
            set ifb [expr {2 * (0.35 + [spec::param $s step] - [spec::param $s vcm]) / (2 * $r)}]
            set dv [expr {max(0.0, [spec::param $s vcm] - 0.35)}]
            set i6 [expr {$I * (1 + $lam6 * 1.0)}]
            if {$ifb <= $i6} { return {} }
            return [dict create value Inf kind min needs idd eq "settle never: the step bench's resistors ([{*}$f $r 3] ohm each, param step_rdc) draw [{*}$f [expr {$ifb * 1e6}] 3] uA from the output, more than M6 can source within the budget ([{*}$f [expr {$i6 * 1e6}] 3] uA, with its output conductance)"]
        }
        icmr_hi {
            # The input range's top: the tail leaves saturation where its
            # current has fallen 10 % from its current at icmr_ref (the DC
            # bench's and Dc's reference, low in the range, where the tail
            # is saturated: I = Isat (1 - exp(-VSD/Ut)) in weak inversion),
            # which needs VSD8 >= Ut ln 10 at the least (more in strong),
            # and the pair's VSG at 90 % of its current. (From a reference
            # at vcm, where the tail may already be starved, the top read
            # above this.)
            set v [expr {$vdd - $ut * log(10) - $vsg1}]
            return [dict create value $v kind max needs {} eq "icmr_hi <= VDD - VSD8 - VSG1 at the criterion (the tail's current 10 % down from its current at icmr_ref, where it is saturated: VSD8 >= Ut ln 10 = [{*}$f [expr {$ut * log(10)}] 3] V) with the pair's least VSG at 90 % of its current over the ranges, [{*}$f $vsg1 4] V"]
        }
        swing_hi - swing_lo {
            # The DC bench's criterion: the input error moves elim. Its node
            # 1 then moves at most a1 elim, so M5's current changes by at
            # most exp(g5 a1 elim); the output device (M6 at the top, M5 at
            # the bottom) keeps at least r = exp(-g5 a1 elim) of its
            # current, which needs VSD >= Ut ln(1/(1-r)) (weak inversion,
            # the least).
            set elim 0.0002
            set r [expr {exp(-$g5 * $a1 * $elim)}]
            set vsd [expr {$ut * log(1 / (1 - $r))}]
            set how "the output device keeps exp(-g5 a1 elim) = [{*}$f $r 3] of its current at the DC bench's criterion (elim [{*}$f $elim 3] V, the pair's highest gm/gds [{*}$f $a1 4], M5's highest gm/ID [{*}$f $g5 3]): VDS >= Ut ln(1/(1-r)) = [{*}$f $vsd 3] V"
            if {$row eq "swing_hi"} {
                return [dict create value [expr {$vdd - $vsd}] kind max needs {} eq "swing_hi <= VDD - VSD6: $how"]
            }
            return [dict create value $vsd kind min needs {} eq "swing_lo >= VDS5: $how"]
        }
        gb { return [GbBound $s $corner $temp $vdd] }
        default { return {} }
    }
}

# opamp7t::GbBound s corner temp vdd -- the highest unity-gain frequency
#   (MHz) any sizing can reach with the phase margin at its limit, within
#   the budget: the lecture's two-stage loop with Miller compensation and
#   its nulling resistor, L(s) = gm1/(s Cc) (1 + s/z)/((1 + s/p2)(1 +
#   s/p4)) with p2 = gm5/CL (its highest: the nodes' capacitances only lower
#   it), z = gm5/((f - 1) Cc) for Rz = f/gm5 (f = 0: none; 1: cancel; lhp:
#   1 + CL/Cc; the range's factors), p4 = 1/(Rz C1) with C1 at least M5's
#   gate (gm5/(2 pi fT5)); A0 and the mirror pole dropped (both only take
#   phase). gm1 = g1 i1 and gm5 = g5 i5 at their highest gm/ID, 2 i1 + i5
#   the budget. The unity-gain frequency and the margin are solved on that
#   L over a grid of the split i5/(2 i1 + i5), Cc and the Rz modes; the
#   bound is the highest that keeps the margin, raised by the grid's step.
proc opamp7t::GbBound {s corner temp vdd} {
    variable gbbound
    set x [Extremes $s $corner $temp $vdd]
    set I [Budget $s]
    set cl [spec::param $s cl]
    set pml [spec::limit $s pm]
    set modes [dict get [Ranges $s] rz]
    set key [list $x $I $cl $pml $modes]
    if {[info exists gbbound($key)]} { return $gbbound($key) }
    if {$I <= 0} { return {} }
    dict with x {}
    set best 0.0; set at {}
    # Cc from 1 fF to 100 pF, 24 points a decade; the split in 5 % steps.
    set ccs {}
    for {set k 0} {$k <= 120} {incr k} { lappend ccs [expr {1e-15 * pow(10, $k / 24.0)}] }
    foreach frac {0.02 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 0.98} {
        set i5 [expr {$frac * $I}]
        set gm5 [expr {$g5 * $i5}]
        set gm1 [expr {$g1 * (1 - $frac) * $I / 2}]
        set p2 [expr {$gm5 / $cl}]
        foreach m $modes {
            foreach cc $ccs {
                switch -- $m {
                    none { set fz 0.0 }
                    cancel { set fz 1.0 }
                    lhp { set fz [expr {1 + $cl / $cc}] }
                    default { set fz $m }
                }
                set wu [Crossing $gm1 $cc $gm5 $p2 $fz $w5t]
                if {$wu eq "" || $wu <= $best} { continue }
                if {[LoopPm $gm1 $cc $gm5 $p2 $fz $w5t $wu] >= $pml} { set best $wu; set at [list $frac $m $cc] }
            }
        }
    }
    # The grid's step in Cc (10 ^ (1/24), 10 %) and in the split bound the
    # frequency the continuum reaches between its points.
    set v [expr {$best / (2 * acos(-1)) * 1e-6 * pow(10, 1 / 24.0) * 1.05}]
    lassign $at fr m cc
    set f {util::fmt}
    set out [dict create value $v kind max needs {idd pm} eq "GB <= the unity-gain frequency of gm1/(s Cc) (1 + s/z)/((1 + s/p2)(1 + s/p4)) (EE 435 Lecture 14, Pole Analysis of Internally Miller-Compensated Two-Stage Op Amps, with the nulling resistor's zero z and pole p4 = 1/(Rz C1)) that keeps PM >= $pml deg, over the split of the budget [{*}$f [expr {$I * 1e6}] 4] uA, Cc and Rz ([join $modes {, }]) at the highest gm/ID of the pair ([{*}$f $g1 3]) and of M5 ([{*}$f $g5 3]), p2 = gm5/CL (CL [{*}$f $cl 3] F) and C1 at M5's gate alone (fT [{*}$f [expr {$w5t / 2 / acos(-1) * 1e-9}] 3] GHz); the best at i5 = [{*}$f $fr 2] of the budget, Rz $m, Cc [{*}$f $cc 3] F, raised by the grid's step (x[{*}$f [expr {pow(10, 1 / 24.0) * 1.05}] 3])"]
    if {[array size gbbound] > 500} { array unset gbbound }
    return [set gbbound($key) $out]
}

# opamp7t::LoopMag gm1 cc gm5 p2 fz w5t w -- |L(jw)| of GbBound's loop.
proc opamp7t::LoopMag {gm1 cc gm5 p2 fz w5t w} {
    set m [expr {$gm1 / ($w * $cc) / sqrt(1 + ($w / $p2) ** 2)}]
    if {$fz != 1.0} {
        set z [expr {$gm5 / (abs($fz - 1) * $cc)}]
        set m [expr {$m * sqrt(1 + ($w / $z) ** 2)}]
    }
    if {$fz > 0} { set m [expr {$m / sqrt(1 + ($w * $fz / $w5t) ** 2)}] }
    return $m
}

# opamp7t::LoopPm gm1 cc gm5 p2 fz w5t w -- 180 + the phase (deg) of
#   GbBound's loop at w: 90 - atan(w/p2) -/+ atan(w/|z|) (right or left
#   half-plane zero) - atan(w/p4).
proc opamp7t::LoopPm {gm1 cc gm5 p2 fz w5t w} {
    set d [expr {180 / acos(-1)}]
    set pm [expr {90 - atan($w / $p2) * $d}]
    if {$fz != 1.0} {
        set z [expr {$gm5 / (abs($fz - 1) * $cc)}]
        set pm [expr {$pm + ($fz > 1 ? 1 : -1) * atan($w / $z) * $d}]
    }
    if {$fz > 0} { set pm [expr {$pm - atan($w * $fz / $w5t) * $d}] }
    return $pm
}

# opamp7t::Crossing gm1 cc gm5 p2 fz w5t -- the highest w (rad/s) where
#   GbBound's |L| crosses 1 (bisection on a log scale between 1 rad/s and
#   1e13; {} when it stays above).
proc opamp7t::Crossing {gm1 cc gm5 p2 fz w5t} {
    set hi 1e13
    if {[LoopMag $gm1 $cc $gm5 $p2 $fz $w5t $hi] >= 1} { return {} }
    set lo 1.0
    for {set k 0} {$k < 60} {incr k} {
        set w [expr {sqrt($lo * $hi)}]
        if {[LoopMag $gm1 $cc $gm5 $p2 $fz $w5t $w] >= 1} { set lo $w } else { set hi $w }
        if {$hi / $lo < 1.0001} { break }
    }
    return $hi
}
