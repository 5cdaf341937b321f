# ivsolve.tcl -- the numeric kernels of large-signal solutions on the
# devices' I-V tables, for any block's DC solver and step simulator (no
# block is named here): a block writes its own circuit's equations (the
# KCL at its nodes, its benches' circuits and criteria) and calls these.
#
# Curves and grids:
#   a curve c          device::iv's dict of a sized device (device::ids reads
#                      it: {id gm gds} at any VGS and VDS, magnitudes)
#   a 1-D curve        two sorted lists {xs ys}: a current along one voltage
#                      (interp1, on_curve; built by iv_curve, src_curve)
#   a grid             {vgs vds ids}: a curve c tabulated along VGS at each
#                      VDS of a short list (grid2, grid2_memo; read by on2)
#   kVar               the name of the caller's variable that holds the last
#                      segment's index: a state moves little a step, so the
#                      search walks from there (on_curve, on2)
# Solvers:
#   edge               the walk of a figure to its criterion's edge (a DC
#                      bench's sweep, bisected between the last point inside
#                      and the first outside)
#   vgs_at             a device's VGS at a current, by damped Newton
#   solve3, damp       a Newton step of three nodes: the linear solve and
#                      its damping
#   miller_coef,       backward Euler of a Miller-compensated stage: its
#   miller_step        input and output nodes and the series Rz-Cc between
#                      them stepped together, the driver linearized
# Step measures (a waveform sampled every dt): cross, still, settle.
# Units: V, A, S, F, s, ohm.

namespace eval ivsolve {
    namespace export interp1 on_curve span axis grid2 grid2_memo on2 iv_curve curves src_curve \
        cap edge vgs_at solve3 damp miller_coef miller_step cross still settle forget
    # grid2_memo's grids: tag -> {key grid}, the last one of each tag.
    variable g2memo
    array set g2memo {}
}

# ivsolve::forget -- empty grid2_memo's grids (the tables or the kit
#   changed; device::forget calls it).
proc ivsolve::forget {} {
    variable g2memo
    array unset g2memo
}

# ivsolve::interp1 xs ys x -- linear interpolation in a sorted table (ends
#   held).
proc ivsolve::interp1 {xs ys x} {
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

# ivsolve::on_curve xs ys x kVar -- {y dy/dx} on a piecewise-linear curve
#   (ends held, slope 0 there); the segment's index kept in kVar and walked
#   from there (a state moves little a step).
proc ivsolve::on_curve {xs ys x kVar} {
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

# ivsolve::span a z v n -- n values from a v to z v (V).
proc ivsolve::span {a z v n} {
    set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [expr {$v * ($a + ($z - $a) * $k / ($n - 1.0))}] }
    return $out
}

# ivsolve::axis v0 -- a device's VGS axis (V) about its rest v0: 0.3 to 1.5
#   times it in 21 steps, and 4 mV apart within 6 % of it (the small
#   signal's gm at rest is the curve's slope between two points: 30 mV
#   apart it was 30 % off in moderate inversion, and a settling rang).
proc ivsolve::axis {v0} {
    return [lsort -real -unique [concat [span 0.3 1.5 $v0 21] [span 0.94 1.06 $v0 25]]]
}

# ivsolve::grid2 c vgs vds -- {vgs vds ids}: the curve c (device::iv) along
#   vgs at each VDS of vds (ids: a list of currents per VDS).
proc ivsolve::grid2 {c vgs vds} {
    set ids {}
    foreach x $vds { lappend ids [device::ids_vgs $c $vgs $x] }
    return [list $vgs $vds $ids]
}

# ivsolve::grid2_memo tag key c vgs vds -- grid2, the last one of each tag
#   kept with its key (the device and the condition, which fix c: a
#   bench's two edges share their devices' grids, and so do two benches
#   that ask under the same tag).
proc ivsolve::grid2_memo {tag key c vgs vds} {
    variable g2memo
    set k [list $key $vgs $vds]
    if {[info exists g2memo($tag)] && [lindex $g2memo($tag) 0] eq $k} { return [lindex $g2memo($tag) 1] }
    set g [grid2 $c $vgs $vds]
    set g2memo($tag) [list $k $g]
    return $g
}

# ivsolve::on2 g vg vd kVar -- {i di/dvgs di/dvds} on a grid2: along VGS
#   as on_curve (its segment index in kVar, the VDS segment's in kVar's
#   name with j), linear in VDS between the curves around vd (straight on
#   past the last).
proc ivsolve::on2 {g vg vd kVar} {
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
    # Both curves along VGS as on_curve takes each (they share the VGS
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

# ivsolve::iv_curve sizes name v0 vds i0 corner temp -- {vgs ids}: a sized
#   device's current against its VGS from 0.3 to 1.5 times v0 (41 points,
#   at VDS vds, from the tables of its type at its finger width; magnitudes
#   for the pfet), scaled so that it carries i0 at v0 (its current at rest
#   in the circuit).
proc ivsolve::iv_curve {sizes name v0 vds i0 corner temp} {
    set d [dict get $sizes devices $name]
    set wf [expr {double([dict get $d w]) / [dict get $d nf]}]
    set vg {}; set ig {}
    for {set k 0} {$k <= 40} {incr k} {
        set v [expr {$v0 * (0.3 + 1.2 * $k / 40.0)}]
        if {[catch {lut::id_at_vgs [dict get $d type] $corner $temp [dict get $d l] $v [device::clamp $vds] 0 $wf} p]} { continue }
        lappend vg $v; lappend ig [expr {$p * [dict get $d w]}]
    }
    set s [expr {$i0 / [interp1 $vg $ig $v0]}]
    return [list $vg [lmap x $ig { expr {$x * $s} }]]
}

# ivsolve::curves sizes names corner temp -- a dict: each named device's
#   curve (device::iv) at the condition.
proc ivsolve::curves {sizes names corner temp} {
    set c {}
    foreach n $names { dict set c $n [device::iv $sizes $n $corner $temp] }
    return $c
}

# ivsolve::src_curve c vg vtop xs -- {xs ids}: the current (A) of a
#   current source, the curve c with its gate at vg (a VSG or VGS) and its
#   source at vtop, along its drain node's voltage xs (its VDS vtop - x).
proc ivsolve::src_curve {c vg vtop xs} {
    return [list $xs [lmap x $xs { lindex [device::ids $c $vg [expr {$vtop - $x}]] 0 }]]
}

# ivsolve::cap b sizes name col -- one capacitance (F) of a sized device at
#   its operating point: b name holds device::op's dict (per-width values,
#   w); col cgs_w, cgd_w, cdb_w (its drain junction: nf fingers share the
#   inner diffusions, int((nf+1)/2) of nf finger widths) or cgb_w (what
#   Cgg holds beyond Cgs and Cgd).
proc ivsolve::cap {b sizes name col} {
    set nf [dict get $sizes devices $name nf]
    if {$col eq "cgb_w"} {
        return [expr {max(0.0, ([dict get $b $name cgg_w] - [dict get $b $name cgs_w] - [dict get $b $name cgd_w]) * [dict get $b $name w])}]
    }
    set x [expr {[dict get $b $name $col] * [dict get $b $name w]}]
    if {$col eq "cdb_w"} { set x [expr {$x * int(($nf + 1) / 2) / double($nf)}] }
    return $x
}

# ivsolve::edge fn x0 end ?fine? -- {x hit}: walking from x0 towards end
#   in steps of 50 mV, the first x where fn (the criterion, negative
#   inside) reaches 0, found to 0.4 mV between the last step inside and
#   the first outside (bisection, then the line between them); {end 0} if
#   fn stays negative (fine 0, a search's rounds: 100 mV steps, 2 mV).
#   fn takes x; its state (the last solution, a start for the next) is
#   its own.
proc ivsolve::edge {fn x0 end {fine 1}} {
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

# ivsolve::vgs_at c i vd v ?diode? ?lim? ?n? ?tol? -- the VGS (V) where the
#   curve c (device::iv) carries i (A) at VDS vd (diode 1: VDS = VGS, vd
#   unused), by Newton from v: each step (i - ids) over the slope (gm, a
#   diode's gm + gds) held within lim (V), at most n steps, done when a
#   step is under tol.
proc ivsolve::vgs_at {c i vd v {diode 0} {lim 0.1} {n 60} {tol 1e-10}} {
    set mlim [expr {-$lim}]
    for {set k 0} {$k < $n} {incr k} {
        if {$diode} {
            lassign [device::ids $c $v $v] ik g d
            set dv [expr {($i - $ik) / ($g + $d)}]
        } else {
            lassign [device::ids $c $v $vd] ik g
            set dv [expr {($i - $ik) / $g}]
        }
        set dv [expr {$dv > $lim ? $lim : $dv < $mlim ? $mlim : $dv}]
        set v [expr {$v + $dv}]
        if {abs($dv) < $tol} { break }
    }
    return $v
}

# ivsolve::solve3 a b -- {x1 x2 x3}: the 3 x 3 system a x = b by Cramer's
#   rule (a: the nine entries row by row; b: three), or {} where a is
#   singular (its determinant not above 1e-200 in magnitude: a Newton
#   step's Jacobian where a device is cut off and its current denormal).
proc ivsolve::solve3 {a b} {
    lassign $a a11 a12 a13 a21 a22 a23 a31 a32 a33
    lassign $b b1 b2 b3
    set det [expr {$a11 * ($a22 * $a33 - $a23 * $a32) - $a12 * ($a21 * $a33 - $a23 * $a31) + $a13 * ($a21 * $a32 - $a22 * $a31)}]
    if {!(abs($det) > 1e-200)} { return {} }
    set dx1 [expr {($b1 * ($a22 * $a33 - $a23 * $a32) - $a12 * ($b2 * $a33 - $a23 * $b3) + $a13 * ($b2 * $a32 - $a22 * $b3)) / $det}]
    set dx2 [expr {($a11 * ($b2 * $a33 - $a23 * $b3) - $b1 * ($a21 * $a33 - $a23 * $a31) + $a13 * ($a21 * $b3 - $b2 * $a31)) / $det}]
    set dx3 [expr {($a11 * ($a22 * $b3 - $b2 * $a32) - $a12 * ($a21 * $b3 - $b2 * $a31) + $b1 * ($a21 * $a32 - $a22 * $a31)) / $det}]
    return [list $dx1 $dx2 $dx3]
}

# ivsolve::damp dx lim k slow -- {m f}: a Newton step dx (a list, V) damped
#   to its largest entry's magnitude m at most lim: the factor f to apply
#   (lim / m; 1, or 0.5 once past slow iterations k, where it is smaller).
proc ivsolve::damp {dx lim k slow} {
    set m [expr {abs([lindex $dx 0])}]
    foreach x [lrange $dx 1 end] {
        if {abs($x) > $m} { set m [expr {abs($x)}] }
    }
    return [list $m [expr {$m > $lim ? $lim / $m : ($k > $slow ? 0.5 : 1.0)}]]
}

# ivsolve::miller_coef dt c1 c2 cc rz -- {a1 a2 a3 ge}: miller_step's
#   coefficients for a step dt (s): C1/dt and C2/dt (the stage's input and
#   output nodes), Cc/dt, and ge, Rz and Cc in series over the step (S; Rz
#   0: Cc alone).
proc ivsolve::miller_coef {dt c1 c2 cc rz} {
    set gz [expr {1.0 / max($rz, 1e-3)}]
    set a3 [expr {$cc / $dt}]
    list [expr {$c1 / $dt}] [expr {$c2 / $dt}] $a3 [expr {$gz * $a3 / ($a3 + $gz)}]
}

# ivsolve::miller_step a1 a2 ge gm go va vb q ia ib vmax -- {va vb iz}: one
#   backward-Euler step of a Miller-compensated stage: its input node va
#   (C1), its output vb (C2) and Cc from va to vb through Rz (Cc's voltage
#   q) stepped together (miller_coef's a1 a2 ge), the driver
#   linearized about the last step (gm: its current out of vb along va; go
#   the output's own conductance), ia and ib the other currents into va and
#   vb at the last step; the nodes held between 0 and vmax, iz Cc's current.
proc ivsolve::miller_step {a1 a2 ge gm go va vb q ia ib vmax} {
    set m11 [expr {$a1 + $ge}]; set m12 [expr {-$ge}]
    set m21 [expr {$gm - $ge}]; set m22 [expr {$a2 + $go + $ge}]
    set r1 [expr {$a1 * $va + $ia + $ge * $q}]
    set r2 [expr {($a2 + $go) * $vb + $ib + $gm * $va - $ge * $q}]
    set det [expr {$m11 * $m22 - $m12 * $m21}]
    set x [expr {($r1 * $m22 - $m12 * $r2) / $det}]
    set y [expr {($m11 * $r2 - $m21 * $r1) / $det}]
    # (Each held between 0 and vmax.)
    return [list [expr {$x > $vmax ? $vmax : $x > 0.0 ? $x : 0.0}] [expr {$y > $vmax ? $vmax : $y > 0.0 ? $y : 0.0}] [expr {$ge * ($x - $y - $q)}]]
}

# ivsolve::cross t dt f fp level -- the time (s) a step's fraction crossed
#   level between the last sample (fraction fp) and this one (f, at t;
#   dt apart), on the line between them.
proc ivsolve::cross {t dt f fp level} {
    return [expr {$t - $dt * ($f - $level) / ($f - $fp)}]
}

# ivsolve::still ys n w -- 1 if the last n samples of ys lie within w (V)
#   of one another.
proc ivsolve::still {ys n w} {
    set y [lrange $ys end-[expr {$n - 1}] end]
    return [expr {[tcl::mathfunc::max {*}$y] - [tcl::mathfunc::min {*}$y] < $w}]
}

# ivsolve::settle ys t0 dt band span -- {ts peak}: a step's settling and
#   overshoot from its samples ys (V; the first at t0, dt apart, s), its
#   final value the last: ts the time of the last sample outside band (V)
#   about it (t0 if none), peak the largest excess past it over span (the
#   step, V; 0 if none).
proc ivsolve::settle {ys t0 dt band span} {
    set fin [lindex $ys end]
    set ts $t0; set peak 0.0
    set k 0
    foreach y $ys {
        if {abs($y - $fin) > $band} { set ts [expr {$t0 + $k * $dt}] }
        set p [expr {($y - $fin) / $span}]
        if {$p > $peak} { set peak $p }
        incr k
    }
    return [list $ts $peak]
}
