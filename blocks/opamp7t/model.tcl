# model.tcl -- the full model of the 7T op amp: the operating point from the
# DC bench's circuits on the I-V tables (their KCL here, the numeric kernels
# in tcl/ivsolve.tcl), the small-signal circuit (loop gain, rejection,
# noise), the area, and opamp7t::predict.

# opamp7t::StepNet s -- the step bench's feedback network from the spec:
#   {rdc cf}, each of the two resistors (ohm, param step_rdc) and each of
#   the two capacitors beside them (F, param step_cf; 0: none), the input's
#   from the source to inn and the feedback's from the output to inn.
proc opamp7t::StepNet {s} {
    return [list [spec::param $s step_rdc] [spec::param $s step_cf]]
}

# opamp7t::IcmrRef s -- the input common mode (V, param icmr_ref) where the
#   DC bench and the full model (Dc) take xin's reference supply current
#   for the input range's top: low in the range, where the tail has its
#   largest VSD and conducts, not at vcm (where a tail already starved
#   reads the top high). Refused (one line naming the spec) at or above
#   vcm, or at or under the icmr_lo row's limit (a design that meets that
#   row may have its bottom there): it must lie inside the range the spec
#   asks for, under the benches' common mode. Dc refuses one under a
#   design's own bottom.
proc opamp7t::IcmrRef {s} {
    set v [spec::param $s icmr_ref]
    set vcm [spec::param $s vcm]
    set path [dict get $s path]
    if {$v >= $vcm} {
        util::die "$path: param icmr_ref $v V lies at or above vcm $vcm V: the input range's top takes its reference supply current low in the range, under the benches' common mode" BADSPEC
    }
    if {[dict exists $s row,icmr_lo] && [dict get $s row,icmr_lo kind] eq "max" && $v <= [spec::limit $s icmr_lo]} {
        util::die "$path: param icmr_ref $v V lies at or under the input range's bottom the spec allows (row icmr_lo, at most [spec::limit $s icmr_lo] V): the reference must lie inside the range" BADSPEC
    }
    return $v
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
    variable biasfirst
    set vcm [spec::param $s vcm]
    # The bias network and the first stage do not see M5: memoized by the
    # other devices (the procedure's moves of M5's length find them here).
    set key [list [dict remove [dict get $sizes devices] M5 Cc Rz] [dict get $sizes bias ibias] $vcm $corner $temp $vdd]
    if {![info exists biasfirst($key)]} {
        if {[array size biasfirst] > 2000} { array unset biasfirst }
        set biasfirst($key) [BiasFirst $s $sizes $corner $temp $vdd]
    }
    set b $biasfirst($key)
    return [dict replace $b M5 [device::op $sizes M5 [dict get $b i5] $corner $temp $vcm]]
}

proc opamp7t::BiasFirst {s sizes corner temp vdd} {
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
        set was $itail
        set itail [expr {0.5 * ($itail + $new)}]
        if {abs($itail - $was) < 1e-5 * $itail} { break }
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
        M6 [device::op $sizes M6 $i5 $corner $temp [expr {$vdd - $vcm}]] \
        itail $itail i1 $i1 i5 $i5 vtail $vtail vsg $vsg vsd8 $vsd8]
}

# opamp7t::Dc s sizes corner temp vdd ?fine? -- the DC bench's circuits solved on
#   the devices' I-V curves (device::iv: the tables' points down into
#   triode), each figure by the bench's own criterion (benches/dc.ctl):
#   swing_lo and swing_hi where the output's input error (xout: inp at vcm,
#   inn the output less a level shift) has moved elim from its value with
#   the output at 0.9 V; icmr_lo where the input error of xin (the output
#   held at 0.9 V, the input walked) has moved elim from its value at vcm;
#   icmr_hi where xin's supply current has fallen by idrop (10 % of the
#   sized tail current) from its value at icmr_ref (IcmrRef: low in the
#   range, where the tail conducts), walked up from there, so that a top
#   under vcm is found. A reference under the design's input range (xin's
#   input error there moved elim from its value at vcm, the bottom's
#   criterion) is an error (BADREF) naming it and the condition. Also the follower at vcm (inn on out, as the
#   loop-gain, rejection and noise benches hold it): op, a dict of the node
#   voltages (vb vt v1 v2 out) and currents (i1 i2 i5 i6 i8). A figure the
#   walk does not reach by the bench's sweep's end is that end, and named
#   in 'open'. Each figure's walk: ivsolve::edge. rows: the walks to take
#   (default all four, with the follower; fewer and no follower for the
#   designer's procedure, which needs the ends alone).
proc opamp7t::Dc {s sizes corner temp vdd {fine 1} {rows {swing_lo swing_hi icmr_lo icmr_hi}}} {
    set vcm [spec::param $s vcm]
    # The bias diode at ibias.
    set ib [dict get $sizes bias ibias]
    set vb [ivsolve::vgs_at [device::iv $sizes M7 $corner $temp] $ib 0 0.8 1]
    set c [DcCurves $sizes $corner $temp $vdd $vb]
    set elim 0.0002
    set idrop [expr {0.1 * [dict get $sizes bias itail]}]
    # The follower at vcm (not where only some walks are asked for: rows).
    set op {}
    if {[llength $rows] == 4} {
        set x [list [expr {$vcm + 1.0}] 0.6 $vcm]
        set op [DcHold $c $vcm $vcm 1 x]
        dict set op vb $vb
        dict set op vip $vcm
    }
    # xout: the output walked from 0.9 V; xin: the input walked from vcm.
    set x0 [list [expr {$vcm + 1.0}] 0.6 $vcm]
    set x $x0
    set out [dict create op $op open {}]
    if {"swing_lo" in $rows || "swing_hi" in $rows} {
        set ref [DcOut $c $vcm 0.9 x]
    }
    set xr $x
    foreach {row end} [list swing_lo 0.0 swing_hi $vdd] {
        if {$row ni $rows} { continue }
        set ::opamp7t::dcx $xr
        set fn [list apply {{c vcm ref elim v} {
            return [expr {abs([dict get [opamp7t::DcOut $c $vcm $v ::opamp7t::dcx] e] - [dict get $ref e]) - $elim}]
        }} $c $vcm $ref $elim]
        lassign [ivsolve::edge $fn 0.9 $end $fine] v hit
        dict set out $row $v
        if {!$hit} { dict lappend out open $row }
    }
    set x $x0
    if {"icmr_lo" in $rows || "icmr_hi" in $rows} {
        set ref [DcHold $c $vcm -0.9 0 x]
    }
    set xr $x
    # The top's reference: xin at icmr_ref, from the solution at vcm.
    if {"icmr_hi" in $rows} {
        set icref [IcmrRef $s]
        set xt $xr
        set reft [DcHold $c $icref -0.9 0 xt]
        # Where the loop no longer holds xin's inputs together (its input
        # error past an offset's, loop_v), the input stage does not work
        # there and its supply current is no reference. Under the input
        # range's bottom (the mirror leaving saturation: the 0.2 mV
        # criterion) the tail still carries its whole current, and the
        # reference holds.
        set de [expr {abs([dict get $reft e])}]
        if {$de >= [oppoint::tol loop_v]} {
            util::die "icmr_ref $icref V lies outside the amplifier's working range at $corner $temp $vdd: xin's input error there is [format %.4g [expr {$de * 1e3}]] mV, past [format %.4g [expr {1e3 * [oppoint::tol loop_v]}]] mV; the input range's top needs its reference where the input stage conducts" BADREF
        }
    }
    # The top walked up to the supply (up to 1.2 V until issue 23, whose
    # design's top lies above it at fs 125 C 1.98 V: no crossing there).
    foreach {row end} [list icmr_lo -0.4 icmr_hi $vdd] {
        if {$row ni $rows} { continue }
        if {$row eq "icmr_lo"} {
            set ::opamp7t::dcx $xr
            set fn [list apply {{c ref elim v} {
                return [expr {abs([dict get [opamp7t::DcHold $c $v -0.9 0 ::opamp7t::dcx] e] - [dict get $ref e]) - $elim}]
            }} $c $ref $elim]
            set from $vcm
        } else {
            set ::opamp7t::dcx $xt
            set fn [list apply {{c ref idrop v} {
                return [expr {[dict get $ref idd] - [dict get [opamp7t::DcHold $c $v -0.9 0 ::opamp7t::dcx] idd] - $idrop}]
            }} $c $reft $idrop]
            set from $icref
        }
        lassign [ivsolve::edge $fn $from $end $fine] v hit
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
#   M6's current (its VSD vdd - vout), by Newton from v0 (ivsolve::vgs_at).
proc opamp7t::DcV2 {c vout v0} {
    set vdd [dict get $c vdd]
    set i6 [lindex [device::ids [dict get $c M6] [dict get $c vb] [expr {$vdd - $vout}]] 0]
    return [ivsolve::vgs_at [dict get $c M5] $i6 $vout $v0]
}

# opamp7t::DcS1 c vip v2 xVar -- the first stage with inp at vip and n2 at
#   v2: Newton on x = {vt v1 vinn} (the tail, the mirror's diode, the
#   inverting input) from x: the tail's KCL (M8 against M1 and M2), n1's
#   (M1 against M3's diode), n2's (M2 against M4's copy); each step solved
#   and damped by ivsolve::solve3 and ivsolve::damp. Returns a dict of vt v1
#   and the currents i1 i2 i8.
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
        set dx [ivsolve::solve3 [list $a11 $a12 $a13 $a21 $a22 $a23 $a31 $a32 $a33] \
            [list [expr {-$f1}] [expr {-$f2}] [expr {-$f3}]]]
        # A singular first stage (M1 cut off, its current and gm denormal:
        # the walk has left every solution) has no operating point there.
        if {![llength $dx]} { util::die "DC: the first stage has no operating point at vip [util::fmt $vip 3] V (singular Jacobian)" NOOP }
        lassign $dx dx1 dx2 dx3
        # Each node moves 0.1 V at most a step (half a step past 40).
        lassign [ivsolve::damp $dx 0.1 $k 40] m damp
        if {!($m < 1e300)} { util::die "DC: the first stage has no operating point at vip [util::fmt $vip 3] V (the Newton step overflows)" NOOP }
        # The nodes stay within a volt of the rails.
        set vt [expr {min($vdd + 1.0, max(-1.0, $vt + $damp * $dx1))}]
        set v1 [expr {min($vdd + 1.0, max(-1.0, $v1 + $damp * $dx2))}]
        set vn [expr {min($vdd + 1.0, max(-1.0, $vn + $damp * $dx3))}]
        if {$m < 1e-10} { break }
    }
    set x [lreplace $x 0 2 $vt $v1 $vn]
    return [dict create vt $vt v1 $v1 i1 $i1 i2 $i2 i8 $i8 iters $k]
}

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
    set rzsrc {}
    if {[dict exists $sizes devices Rz]} {
        set rzsrc [list [list n2 nz [expr {4 * $kT / [dict get $sizes devices Rz r]}] 0 1]]
    }
    lappend src {*}$rzsrc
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
    # Rz's own part at f_spot (predict's detail; the noise bench writes
    # ngspice's, noise_rz_1m_v).
    dict set out noise_rz_1mhz [expr {[llength $rzsrc] ? sqrt([{*}[lreplace $inoise end end $rzsrc] [spec::param $s f_spot]]) : 0.0}]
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

# opamp7t::Lecture s b cc rz T vdd isl -- the lecture's figures of every
#   row at one condition from an operating point b (Bias: the devices' small-
#   signal parameters there), Cc (F), Rz (ohm), the temperature T (K), the
#   supply and the slewing tail current isl (SlewTail): the fast model (see
#   predict), with the slew from isl. Returns row -> value and _aux (the
#   poles, GB before the crossing, the noise terms, the slew rate) for
#   predict's detail. No area (a function of the sizes, not the point).
proc opamp7t::Lecture {s b cc rz T vdd isl} {
    variable pi
    set cl [spec::param $s cl]
    set beta [spec::param $s beta]
    set cdr [tech::get rules cdrain_f_um]
    set ibias [dict get $b ibias]
    foreach n {M1 M3 M5 M6 M7 M8} { set $n [dict get $b $n] }
    set itail [dict get $b itail]
    set i5 [dict get $b i5]
    set i1 [dict get $b i1]
    set gm1 [dict get $M1 gm]; set gm3 [dict get $M3 gm]; set gm5 [dict get $M5 gm]
    set go2 [dict get $M1 go]; set go4 [dict get $M3 go]
    set go5 [dict get $M5 go]; set go6 [dict get $M6 go]; set go8 [dict get $M8 go]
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
    set srl [slew $isl $cc $i5 $cl]
    set idd [expr {$itail + $i5 + $ibias}]
    # The swing and the input range where the device leaves saturation
    # (the search keeps swing_margin_v inside them; the prediction does not).
    set swlo [dict get $M5 vdsat]
    set swhi [expr {$vdd - [dict get $M6 vdsat]}]
    set iclo [expr {[dict get $M3 vgs] + [dict get $M1 vdsat] - [dict get $M1 vgs]}]
    # The dc bench ends the range where the tail's current has fallen 10 %:
    # a little inside saturation's edge (3/4 of VDS(sat) against the bench
    # over the corners, when it took its reference at vcm; against its top
    # from icmr_ref this reads 13 to 24 mV high over the committed op amp's
    # 45 conditions, issue 45: the search's fast model, whose DC ends the
    # full model's walks correct where they bind).
    set ichi [expr {$vdd - 0.75 * [dict get $M8 vdsat] - [dict get $M1 vgs]}]
    set step [spec::param $s step]
    set tol [spec::param $s settle_tol]
    # Settling in the step bench's feedback (the spec's network, StepNet):
    # slew until the error is within SR/w, then exponential at w = beta GB,
    # beta the capacitors' cf/(2 cf + Cgg1) where there are any (the DC
    # resistors are open at the loop's speed; M1's gate at inn), the
    # resistors' 1/2 otherwise; the output slews into CL and cf in series
    # with cf + Cgg1.
    lassign [StepNet $s] rdc cf
    set cg1 [dict get $M1 cgg]
    set bstep [expr {$cf > 0 ? $cf / (2 * $cf + $cg1) : 0.5}]
    set srs [slew $itail $cc $i5 [expr {$cl + $cf * ($cf + $cg1) / (2 * $cf + $cg1)}]]
    set wst [expr {$bstep * [gb $gm1 $cc]}]
    set tset [StepTime $step $srs $wst $tol]
    # At the step's top (0.35 V plus the step, large.tcl) the bench's
    # resistors draw (top - vcm)/step_rdc from the output, which M6 must
    # source: a second stage with less never gets there (the full model's
    # edge never reaches its 80 % point).
    if {$i5 <= (0.35 + $step - [spec::param $s vcm]) / $rdc} { set tset Inf }
    # The bench's slew is 60 % of the step over the 20 %-80 % time, which
    # at these GBs is mostly the linear tail.
    set srb [expr {0.6 * $step / ([StepTime $step $srs $wst 0.2] - [StepTime $step $srs $wst 0.8])}]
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
        swing_lo $swlo swing_hi $swhi icmr_lo $iclo icmr_hi $ichi \
        settle [expr {$tset * 1e9}]]
    # The slew bench's figure: the follower's step from slew_lo to slew_hi
    # (a step of a few tenths of a volt), 60 % of it over its 20-80 % time,
    # slewing at the slewing tail's rate until the error is within SR/w,
    # then exponential at w = beta GB: at these GBs mostly the linear part.
    set vst [expr {[dict exists $s params slew_hi] && [dict exists $s params slew_lo] ?
        [spec::param $s slew_hi] - [spec::param $s slew_lo] : $step}]
    if {$srl > 0 && $vst > 0} {
        set srl [expr {0.6 * $vst / ([StepTime $vst $srl $wgb_lecture 0.2] - [StepTime $vst $srl $wgb_lecture 0.8])}]
    }
    dict set out slew [expr {$srl / 1e6}]
    dict set out _aux [dict create wgb_lecture $wgb_lecture wp1 $wp1 wp2 $wp2 z $z p3 $p3 p4 $p4 \
        sth $sth kfl $kfl c1 $c1 c2 $c2 gm1 $gm1 gm3 $gm3 gm5 $gm5 i1 $i1 sr $sr]
    return $out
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
    dict set b ibias $ibias
    set isl [SlewTail $s $sizes $b $corner $temp $vdd]
    set rz [expr {[dict exists $sizes devices Rz] ? [dict get $sizes devices Rz r] : 0.0}]
    set out [Lecture $s $b [dict get $sizes devices Cc c] $rz $T $vdd $isl]
    dict set out area [Area $s $sizes]
    dict with out _aux {}
    dict unset out _aux
    foreach n {M1 M3 M5 M6 M7 M8} { set $n [dict get $b $n] }
    set itail [dict get $b itail]
    set i5 [dict get $b i5]
    set go2 [dict get $M1 go]; set go4 [dict get $M3 go]
    set go5 [dict get $M5 go]; set go6 [dict get $M6 go]; set go8 [dict get $M8 go]
    set cc [dict get $sizes devices Cc c]
    if {$mode eq "fast"} {
        # The fast model (the search ranks its moves by it): the lecture's
        # figures, the slew from the slewing tail current, settling by
        # StepTime.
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
        step_slew_fall [expr {[dict get $st slew_fall] / 1e6}] \
        noise_rz_1mhz [expr {[dict get $full noise_rz_1mhz] * 1e9}]]
    return $out
}
