# large.tcl -- the large-signal model of the 7T op amp: the slew and step
# benches integrated in time on the devices' I-V tables (the circuit's
# nodes here; the curves, grids, backward-Euler step of the Miller stage and
# the step's measures are tcl/ivsolve.tcl's).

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
#   invert (the step bench): the inverting gain -1 (the spec's network:
#   rin = rf = step_rdc, each with step_cf beside it, inp at vcm), the
#   output stepping by the spec's step from 0.35 V (see InvertEdge). mode
#   follower (the slew bench): the unity-gain follower, inn the output,
#   inp stepping between slew_lo and slew_hi, no network (see
#   FollowerEdge). In both, n1 (the mirror's diode, both gates) takes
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
    # The inverting input: rin and cin from vin, rf and cf from the output
    # (InvertEdge).
    lassign [StepNet $s] r cf
    set rz [expr {[dict exists $sizes devices Rz] ? [dict get $sizes devices Rz r] : 0.0}]
    # The nodes' capacitances from the tables (a rule of thumb, 2 Cgg3 and
    # 0.6 fF/um of junction, put n1's 20 % high: the diode's Cgd counted,
    # the fingers' shared junctions not; the settling rang 20 % long at
    # -40 C): n1 (the mirror's diode: its pole and the zero at twice it
    # leave the slow tail of a 0.1 % settling) the mirror's Cgs and Cgb,
    # M4's Cgd, M3's junction (M1's to the tail and its Cgd to inn are the
    # edges' own); n2 M5's Cgs and Cgb, M4's junction, M2's and M4's Cgd
    # and M5's; the output CL, M5's and M6's junctions and M6's Cgd.
    set cap [list ivsolve::cap $b $sizes]
    set cn1 [expr {[{*}$cap M3 cgs_w] + [{*}$cap M3 cgb_w] + [{*}$cap M4 cgs_w] + [{*}$cap M4 cgb_w] \
        + [{*}$cap M4 cgd_w] + [{*}$cap M3 cdb_w]}]
    set c1 [expr {[{*}$cap M5 cgs_w] + [{*}$cap M5 cgb_w] + [{*}$cap M4 cdb_w] + [{*}$cap M2 cgd_w] \
        + [{*}$cap M4 cgd_w] + [{*}$cap M5 cgd_w]}]
    set c2 [expr {$cl + [{*}$cap M5 cdb_w] + [{*}$cap M6 cdb_w] + [{*}$cap M6 cgd_w]}]
    if {$mode eq "follower"} {
        # M3's diode current against its VGS (at its bias VDS), half the
        # tail's current at rest; M4 copies it to n2.
        set v3 [dict get $b M3 vgs]
        lassign [ivsolve::iv_curve $sizes M3 $v3 $v3 [dict get $b i1] $corner $temp] wg jg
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
    set nodes [dict create c1 $c1 c2 $c2 cc $cc cn1 $cn1 rz $rz vdd $vdd r $r cf $cf res $res]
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
#   the output) at rest at y0, inp stepped to y1 from t = 0 in 1 ns (the
#   bench's pulse). Returns {sr pk}: the 20-80 % slew (V/s; 0 when the
#   output never reaches 80 %) and the steepest dV/dt between the two
#   crossings. nodes: c1 c2 cc cn1 rz i6 vdd (see StepSim); mirror: M3's
#   {vgs ids} curve.
#   The tail is a node of its own: M8's current at its VSD (Src, so a
#   starved tail shows) against M1's and M2's, each along the pair's table
#   curve at its VSG (not tanh: the pair's gates move apart by the whole
#   step, a few tenths of a volt). Each gate couples to the tail through
#   its Cgs and Cgb: the output (M1's gate) carries M1's, and when the tail
#   follows the output (rising: M1 conducts) the tail's junctions and M2's
#   gate charge from the tail current, which Cc then lacks; when it stays
#   (falling: M2 at the fixed input conducts) M1's gate charge does. Its
#   junctions are M8's drain and the pair's drains (the pair's bulk is the
#   tail). The pair's drains follow the tail through those junctions and
#   their gates through their Cgd: as the input's edge runs, n2 first moves
#   with it and with the tail, against M2's current (rising: n2 is pushed
#   up while M2 lets go, M5 turns on and the output dips for the first
#   2 ns before the mirror's current pulls n2 down, as ngspice's follower
#   does; an input jumping at t = 0 onto the tail and the output alone
#   raised the output 33 mV at once, and the rising edge read 11.5 % slow
#   at tt 27 C 1.8 V, 13.83 / 15.63 V/us at 09c1c45: its 20-80 % window
#   held a slow start the bench's has not). The pair's drain currents lag
#   by their transcapacitance; M4 copies M3 at its own VDS; M5's curve is
#   taken at VDS the step's middle
#   (the output is its drain), M5 and M6 move with the output by their
#   output conductance; the bias node (the gates of M6, M7, M8) is pushed
#   by the output and the tail through M6's and M8's Cgd. Against ngspice's
#   slew bench on the committed design of 09c1c45 (bench::run's slew bench
#   at each condition against StepSim's follower, res 80, with this
#   model; V/us, model / ngspice): tt 27 C 1.8 V rising 14.66 / 15.63
#   (-6.2 %), falling 15.10 / 16.19 (-6.7 %); ss and ff 27 C 1.8 V the
#   rising edge (the slower) 14.64 / 15.61 and 14.70 / 15.66; fs 125 C
#   1.62 V rising 14.02 / 14.64 (-4.2 %), falling 13.22 / 14.12 (-6.3 %,
#   the slower); sf -40 C 1.62 V rising 15.23 / 15.81 (-3.7 %, the slower),
#   falling 18.05 / 21.44 (-15.8 %: ngspice's output drops 72 % of the
#   step in 2 ns, rings back and crosses 80 % at 8 ns; the model's first
#   drop stops at 63 %). The time step itself: a quarter of it moved the
#   rising edges 2 to 3 % up, the falling ones 1 to 3 % down.
proc opamp7t::FollowerEdge {s sizes b corner temp nodes mirror y0 y1} {
    dict with nodes {}
    lassign $mirror wg jg
    set M1 [dict get $b M1]
    set v3 [dict get $b M3 vgs]
    # The pair's curve at its VSD at rest, carrying half the tail at rest.
    set v0 [dict get $M1 vgs]
    lassign [ivsolve::iv_curve $sizes M1 $v0 [expr {[dict get $b vtail] - $v3}] [dict get $b i1] $corner $temp] pg pc
    # ... and along its I-V curves at its own VSD while the edge runs (n2
    # cannot rise past the tail: at 125 C the pair's VSG is low, M2 leaves
    # saturation as n2 rises, and M5's drive on a falling edge is cut).
    set pair [ivsolve::grid2_memo pair [list [dict get $sizes devices M1] $corner $temp] [device::iv $sizes M1 $corner $temp] [ivsolve::axis $v0] {0.0 0.05 0.1 0.2 0.3 0.45 0.6 0.8 1.0 1.3 1.6}]
    set ka 0
    set k1s [expr {[dict get $b i1] / [lindex [ivsolve::on2 $pair $v0 [expr {[dict get $b vtail] - $v3}] ka] 0]}]
    # M8 against the tail's voltage, over the tail's reach.
    set tg {}
    set a [expr {min($y0, $y1) + 0.6 * $v0}]
    set z [expr {max($y0, $y1) + 1.4 * $v0}]
    for {set k 0} {$k <= 16} {incr k} { lappend tg [expr {$a + ($z - $a) * $k / 16.0}] }
    lassign [ivsolve::src_curve [device::iv $sizes M8 $corner $temp] [dict get $b vsg] $vdd $tg] tg tc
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
    set m5 [ivsolve::grid2_memo m5 [list [dict get $sizes devices M5] $corner $temp] [device::iv $sizes M5 $corner $temp] [ivsolve::axis $v5] $x5]
    # Scaled to carry I6 at rest at vcm (the curves' current and the
    # operating point's agree to a fraction of a percent).
    set k5 0
    set k5s [expr {$i6 / [lindex [ivsolve::on2 $m5 $v5 [spec::param $s vcm] k5] 0]}]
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
    set ct [expr {[ivsolve::cap $b $sizes M8 cdb_w] + 2 * [ivsolve::cap $b $sizes M1 cdb_w]}]
    set ctot [expr {$ct + 2 * $cgt}]
    # The pair's transcapacitance: a drain's current lags its VSG by Cm
    # dVSG/dt (M1 turning on as the output falls gives n1 less at first).
    set cm [expr {[dict get $M1 cm_w] * [dict get $M1 w]}]
    set c2f [expr {$c2 + $cgt}]
    # Rest at y0: the tail where the pair carries M8's current, n1 where M3
    # carries M1's half, n2 where M5 carries I6.
    set vt [expr {$y0 + $v0}]
    for {set k 0} {$k < 6} {incr k} {
        set vt [expr {$y0 + [ivsolve::interp1 $pc $pg [expr {0.5 * [ivsolve::interp1 $tg $tc $vt]}]]}]
    }
    set v1 [ivsolve::interp1 $jg $wg [expr {0.5 * [ivsolve::interp1 $tg $tc $vt]}]]
    set vn $v5
    for {set k 0} {$k < 30} {incr k} {
        lassign [ivsolve::on2 $m5 $vn $y0 k5] i5 g5
        set gk [expr {$k5s * $g5}]
        set dv [expr {($i6 - $go6 * ($y0 - $vcm) - $k5s * $i5) / ($gk > 1e-9 ? $gk : 1e-9)}]
        set vn [expr {$vn + ($dv > 0.05 ? 0.05 : $dv < -0.05 ? -0.05 : $dv)}]
        if {abs($dv) < 1e-7} { break }
    }
    set vo $y0; set q [expr {$vn - $vo}]; set vb 0.0
    # The pair's drains couple to the tail (their bulk) by their
    # junctions, each to its gate by its Cgd (M2's is in C1): the input's
    # edge and the tail's jump reach n2 directly, and n2 rising turns M5 on
    # and pulls the output down before the mirror's current arrives.
    set cdb1 [ivsolve::cap $b $sizes M1 cdb_w]
    set cgd1 [expr {[dict get $M1 cgd_w] * [dict get $M1 w]}]
    # Time step from the closed loop's speed, fine enough for the 20-80 %
    # window (the crossings interpolated between steps); the search's
    # rounds (res 50) a fiftieth (within 2 % of the full model's step).
    set gm1 [dict get $M1 gm]
    set tau [expr {$cc / ($gm1 * 0.5)}]
    set dt [expr {$res >= 80 ? min($tau / 50.0, max(0.25e-9, $tau / 150.0)) : $tau / double($res)}]
    # n2, the output and Cc (through Rz) stepped backward together, M5
    # linearized about the last step (see InvertEdge).
    lassign [ivsolve::miller_coef $dt [expr {$c1 + $cdb1}] $c2f $cc $rz] a1 a2 a3 ge
    set tend [expr {max(60 * $tau, 4 * abs($y1 - $y0) * $cc / [ivsolve::interp1 $tg $tc $vt])}]
    set span [expr {$y1 - $y0}]
    set t 0.0; set f 0.0; set t20 ""; set t80 ""; set pk 0.0; set dvo 0.0
    set ka 0; set kb 0; set kt 0; set k3 0; set k5 0
    set vin $y0
    while {$t < $tend} {
        # The input's edge in 1 ns, as the bench's pulse: M2's gate moves
        # the tail through its Cgs and Cgb, n2 through its Cgd.
        set vip $vin
        set vin [expr {$t + $dt >= 1e-9 ? $y1 : $y0 + $span * ($t + $dt) / 1e-9}]
        set dvi [expr {($vin - $vip) / $dt}]
        # The tail stepped backward: its pole (Ct over the pair's gm) is
        # faster than the step.
        lassign [ivsolve::on2 $pair [expr {$vt - $vo}] [expr {$vt - $v1}] ka] ia ga
        lassign [ivsolve::on2 $pair [expr {$vt - $vin}] [expr {$vt - $vn}] kb] ib gb
        set ia [expr {$k1s * $ia}]; set ga [expr {$k1s * $ga}]
        set ib [expr {$k1s * $ib}]; set gb [expr {$k1s * $gb}]
        lassign [ivsolve::on_curve $tg $tc $vt kt] i8 g8
        set i8 [expr {$i8 - $gm8 * $vb}]
        set vtn [expr {$vt + $dt * ($i8 - $ia - $ib + $cgt * ($dvo + $dvi)) / ($ctot + $dt * ($ga + $gb - $g8))}]
        set dvt [expr {($vtn - $vt) / $dt}]
        set vt $vtn
        set ia [expr {$k1s * [lindex [ivsolve::on2 $pair [expr {$vt - $vo}] [expr {$vt - $v1}] ka] 0]}]
        set ib [expr {$k1s * [lindex [ivsolve::on2 $pair [expr {$vt - $vin}] [expr {$vt - $vn}] kb] 0]}]
        set ia [expr {$ia - $cm * ($dvt - $dvo)}]
        set ib [expr {$ib - $cm * ($dvt - $dvi)}]
        # n1 stepped backward; n2 takes M2's current less M4's copy. Each
        # follows the tail through its drain's junction, n1 the output
        # through M1's Cgd, n2 the input through M2's.
        lassign [ivsolve::on_curve $wg $jg $v1 k3] i3 g3
        set in2 [expr {$ib - $i3 * (1 + $l4 * ($vn - $v1)) + $cdb1 * $dvt + $cgd1 * $dvi}]
        set v1 [expr {$v1 + ($ia - $i3 + $cdb1 * $dvt + $cgd1 * $dvo) * $dt / ($cn1 + $cdb1 + $cgd1 + $g3 * $dt)}]
        if {!($v1 > 0.0)} { set v1 0.0 }
        lassign [ivsolve::on2 $m5 $vn $vo k5] i5 g5m g5d
        set i5 [expr {$k5s * $i5}]; set g5m [expr {$k5s * $g5m}]
        set g5o [expr {$k5s * $g5d + $go6}]
        # The output: M6 less M5, and M1's gate charge as the tail moves.
        set iout [expr {$i6 - $go6 * ($vo - $vcm) - $gm6 * $vb - $i5 + $cgt * $dvt}]
        lassign [ivsolve::miller_step $a1 $a2 $ge $g5m $g5o $vn $vo $q $in2 $iout $vdd] vn von iz
        set dvo [expr {($von - $vo) / $dt}]
        set vo $von
        set vb [expr {($vb + $dt * ($cd6 * $dvo + $cd8 * $dvt) / $cb) / (1 + $dt * $g7 / $cb)}]
        set q [expr {$q + $dt * $iz / $cc}]
        set t [expr {$t + $dt}]
        set fp $f
        set f [expr {($vo - $y0) / $span}]
        if {$t20 eq "" && $f >= 0.2} { set t20 [ivsolve::cross $t $dt $f $fp 0.2] }
        if {$t20 ne "" && $t80 eq "" && $fp >= 0.2 && $dvo / $span > $pk} { set pk [expr {$dvo / $span}] }
        if {$f >= 0.8} { set t80 [ivsolve::cross $t $dt $f $fp 0.8]; break }
    }
    if {$t80 eq ""} { return {0.0 0.0} }
    return [list [expr {0.6 * abs($span) / ($t80 - $t20)}] [expr {$pk * abs($span)}]]
}

# opamp7t::StepGrids sizes b corner temp vdd vcm lo hi -- the devices'
#   large-signal curves for the step bench between output levels lo and
#   hi, from their I-V tables (device::iv): a dict of grids for
#   the pair (M1, M2) and M4 and M5 along VGS at several VDS (ivsolve::on2
#   reads them), and of curves {x i} for M3's diode (along its VGS), M8 (along the tail's
#   voltage, at the bias node's rest) and M6 (along the output's).
proc opamp7t::StepGrids {sizes b corner temp vdd vcm lo hi} {
    set vb [dict get $b vsg]
    set g {}
    set v0 [dict get $b M1 vgs]
    set c [device::iv $sizes M1 $corner $temp]
    # (The slew model's pair grid is the same one: ivsolve::grid2_memo.)
    dict set g pair [ivsolve::grid2_memo pair [list [dict get $sizes devices M1] $corner $temp] $c [ivsolve::axis $v0] {0.0 0.05 0.1 0.2 0.3 0.45 0.6 0.8 1.0 1.3 1.6}]
    set v3 [dict get $b M3 vgs]
    set c [device::iv $sizes M3 $corner $temp]
    set xs [ivsolve::axis $v3]
    dict set g m3 [list $xs [lmap v $xs { lindex [device::ids $c $v $v] 0 }]]
    dict set g m4 [ivsolve::grid2 $c $xs {0.0 0.1 0.25 0.45 0.65 0.85 1.1 1.4}]
    set c [device::iv $sizes M5 $corner $temp]
    set x5 [list 0.0 0.05 0.1 [expr {max(0.15, $lo - 0.1)}] $lo [expr {0.5 * ($lo + $hi)}] $hi [expr {$hi + 0.1}] [expr {$hi + 0.3}]]
    dict set g m5 [ivsolve::grid2 $c [ivsolve::axis [dict get $b M5 vgs]] [lsort -real -unique $x5]]
    dict set g m8 [ivsolve::src_curve [device::iv $sizes M8 $corner $temp] $vb $vdd [ivsolve::span 0.3 1.3 [dict get $b vtail] 41]]
    dict set g m6 [ivsolve::src_curve [device::iv $sizes M6 $corner $temp] $vb $vdd [ivsolve::span 0.0 1.0 $vdd 41]]
    dict set g c [DcCurves $sizes $corner $temp $vdd $vb]
    return $g
}

# opamp7t::DcCurves sizes corner temp vdd vb -- the dict Dc's solvers take:
#   each device's I-V curve, the supply and the bias node's VSG vb.
proc opamp7t::DcCurves {sizes corner temp vdd vb} {
    return [dict merge [dict create vdd $vdd vb $vb] [ivsolve::curves $sizes {M1 M2 M3 M4 M5 M6 M7 M8} $corner $temp]]
}

# opamp7t::InvertEdge s sizes b corner temp nodes grids y0 y1 -- one edge
#   of the step bench in the large signal: inverting gain -1, rin (and cin
#   beside it) from the input and rf (and cf) from the output to inn (M1's
#   gate), inp (M2's) at vcm;
#   the output at rest at y0 (the circuit's DC solution there on the I-V
#   curves, the input where rin and rf balance), the input stepped at
#   t = 0 (in 1 ns, as the bench's pulse) by the step. Returns {sr ts pk}:
#   the 20-80 % slew (V/s), the settling time to the spec's band about the
#   output's final value (s, as the bench measures it; the run's end where
#   it does not settle) and the overshoot (a fraction of the step). nodes:
#   c1 c2 cc cn1 rz vdd r cf (see StepSim); grids: StepGrids'. Every device
#   along its I-V curves at its own VGS and VDS (the pair in triode as
#   one side takes the tail, M8 at the tail's VSD: in triode at the
#   supply's bottom, where the tail no longer holds the pair's current and
#   the input's swing reaches the mirror's side alone); the tail and inn
#   nodes of their own (inn: the two resistors, the two capacitors and M1's
#   gate capacitance, its Cgs and Cgb to the tail; the output loaded by cf
#   and the input's edge coupled in through cin), the pair's
#   transcapacitance, the bias node pushed through M6's and M8's Cgd; n2,
#   the output and Cc through Rz stepped backward together.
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
        set vn [ivsolve::vgs_at [dict get $c M5] $want $y0 $vn 0 0.1 40 1e-9]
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
    set ct [expr {[ivsolve::cap $b $sizes M8 cdb_w] + 2 * [ivsolve::cap $b $sizes M1 cdb_w]}]
    set ctot [expr {$ct + 2 * $cgt}]
    set cm [expr {[dict get $M1 cm_w] * [dict get $M1 w]}]
    set cin [expr {$cgt + $cgd1}]
    # The pair's drains couple to the tail (its bulk) by their junctions,
    # M1's to inn by its Cgd: n1 and n2 follow the tail's and inn's swings
    # in part.
    set cdb1 [ivsolve::cap $b $sizes M1 cdb_w]
    set cgd1c $cgd1
    set gm1 [dict get $M1 gm]
    # The closed loop's time constant at the network's feedback factor:
    # the capacitors' cf/(2 cf + cin) where there are any (rdc is open at
    # the loop's speed), the resistors' 1/2 otherwise.
    set bnet [expr {$cf > 0 ? $cf / (2 * $cf + $cin) : 0.5}]
    set tau [expr {$cc / ($gm1 * $bnet)}]
    # The step: an eightieth of the closed loop's time constant (a
    # fortieth read a 10 pF design's settling 15 % long, the committed op
    # amp's at -40 C 20 % long: the ringing's band crossings), and a third
    # of the fastest node's the loop goes through (inn between the
    # resistors, the mirror's diode, the output against M5's gm), at most
    # 1 ns (a 20 uA design's microseconds in a thousand steps, not four).
    set tin [expr {0.5 * $r * $cin}]
    set t3 [expr {$cn1 / [dict get $b M3 gm]}]
    set t2 [expr {($c2 + $cf * ($cf + $cin) / (2 * $cf + $cin)) / [dict get $b M5 gm]}]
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
    # faster than the step (ivsolve::miller_coef, ivsolve::miller_step).
    # The output carries the share of cf that inn does not follow within
    # the step (InnShare).
    set bf [InnShare $cin $cf $r $dt]
    lassign [ivsolve::miller_coef $dt [expr {$c1 + $cdb1}] [expr {$c2 + $cf * (1 - $bf)}] $cc $rz] a1 a2 a3 ge
    set span [expr {$y1 - $y0}]
    set tend [expr {max(60 * $tau, 4 * abs($span) * $cc / (2 * [dict get $b i1]))}]
    set quiet [expr {($fine ? 5 : 4) * $tau}]
    set t 0.0; set f 0.0; set t20 ""; set t80 ""
    set ys {}; set nq [expr {max(10, int($quiet / $dtf))}]; set nf 0
    set band [expr {$tol * abs($span)}]
    set dvi 0.0; set dvt 0.0; set up $u0
    set ka 0; set kb 0; set kt 0; set k3 0; set k4 0; set k5 0; set k6 0
    while {$t < $tend} {
        if {$t80 ne "" && $dt > $dtf} {
            set dt $dtf
            set bf [InnShare $cin $cf $r $dt]
            lassign [ivsolve::miller_coef $dt [expr {$c1 + $cdb1}] [expr {$c2 + $cf * (1 - $bf)}] $cc $rz] a1 a2 a3 ge
        }
        set u [expr {$t >= 1e-9 ? $u1 : $u0 + ($u1 - $u0) * $t / 1e-9}]
        # The tail stepped backward (its pole is faster than the step);
        # M1's gate moving brings its charge.
        lassign [ivsolve::on2 $pair [expr {$vt - $vi}] [expr {$vt - $v1}] ka] ia ga da
        lassign [ivsolve::on2 $pair [expr {$vt - $vcm}] [expr {$vt - $vn}] kb] ib gb db
        lassign [ivsolve::on_curve $t8 $j8 $vt kt] i8 g8
        set i8 [expr {$i8 - $gm8 * $vb}]
        set vtn [expr {$vt + $dt * ($i8 - $ia - $ib + $cgt * $dvi) / ($ctot + $dt * ($ga + $gb - $g8))}]
        set dvt [expr {($vtn - $vt) / $dt}]
        set vt $vtn
        # inn: the resistors and the capacitors against M1's gate
        # capacitance (its Cgs and Cgb to the moving tail), stepped
        # backward at the output's last value; the input's edge comes in
        # through cin. The output's own step moves it by bf of that step
        # (below).
        set cn [expr {$cin + 2 * $cf}]
        set vin [expr {($cn * $vi / $dt + $cgt * $dvt + $cf * ($u - $up) / $dt + ($u + $vo) / $r) / ($cn / $dt + 2.0 / $r)}]
        set up $u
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
        lassign [ivsolve::on_curve $w3 $j3 $v1 k3] i3 g3
        lassign [ivsolve::on2 $m4 $v1 $vn k4] i4
        set in2 [expr {$ib - $i4 + $cdb1 * $dvt}]
        set v1 [expr {$v1 + ($ia - $i3 + $cdb1 * $dvt + $cgd1c * $dvi) * $dt / ($cn1 + $cdb1 + $cgd1c + $g3 * $dt)}]
        if {!($v1 > 0.0)} { set v1 0.0 }
        # The output: M6 less M5, rf's current, and cf's as inn moves.
        lassign [ivsolve::on2 $m5 $vn $vo k5] i5 g5m g5d
        lassign [ivsolve::on_curve $t6 $j6 $vo k6] i6 g6
        set iout [expr {$i6 - $gm6 * $vb - $i5 - ($vo - $vi) / $r + $cf * $dvi}]
        set g5o [expr {$g5d - $g6 + 1.0 / $r}]
        lassign [ivsolve::miller_step $a1 $a2 $ge $g5m $g5o $vn $vo $q $in2 $iout $vdd] vn von iz
        set dvo [expr {($von - $vo) / $dt}]
        set vo $von
        # inn follows the output's step through cf.
        set vi [expr {$vi + $bf * $dvo * $dt}]
        set dvi [expr {$dvi + $bf * $dvo}]
        set vb [expr {($vb + $dt * ($cd6 * $dvo + $cd8 * $dvt) / $cb) / (1 + $dt * $g7 / $cb)}]
        set q [expr {$q + $dt * $iz / $cc}]
        set t [expr {$t + $dt}]
        set fp $f
        set f [expr {($vo - $y0) / $span}]
        if {$t20 eq "" && $f >= 0.2} { set t20 [ivsolve::cross $t $dt $f $fp 0.2] }
        if {$t80 eq "" && $f >= 0.8} { set t80 [ivsolve::cross $t $dt $f $fp 0.8] }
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
        if {$nf >= $nq && $nf % ($nq / 4) == 0 && [ivsolve::still $ys $nq [expr {0.25 * $band}]]} { break }
    }
    # An edge that never reaches its 80 % point within the run (the output
    # stage cannot source the feedback network's current: the bench's own
    # measures find no crossing) never settles: Inf, not the run's end
    # (which read a 28 uA design with 2 k step resistors as settled).
    if {$t80 eq "" || !$nf} { return [list 0.0 Inf 0.0] }
    lassign [ivsolve::settle $ys $t0f $dtf $band $span] ts peak
    return [list [expr {0.6 * abs($span) / ($t80 - $t20)}] $ts $peak]
}

# opamp7t::InnShare cin cf r dt -- the share of the output's move in one
#   backward-Euler step (dt, s) that inn follows through cf (F; 0: none),
#   inn also held by its own capacitance cin (M1's gate), the input's cf
#   and the two resistors r (ohm): cf/dt over inn's whole conductance in
#   that step. The output sees cf (1 - share) in that step.
proc opamp7t::InnShare {cin cf r dt} {
    return [expr {$cf / $dt / (($cin + 2 * $cf) / $dt + 2.0 / $r)}]
}
