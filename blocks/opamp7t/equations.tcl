# equations.tcl -- the lecture's equations for the 7T op amp, as plain procs
# in SI units (rad/s for poles): A0, p1, p2, GB, the right-half-plane zero
# and the nulling resistor, the phase margin and the crossing, the noise
# (thermal floor, flicker, integrated), the offset, the slew rate, the
# settling time, and Cc for a phase margin (EE 435 Lecture 14 Two-Stage Op
# Amp Design, "Pole Analysis of Internally Miller-Compensated Two-Stage Op
# Amps" and "Basic Two-Stage Miller Compensated Op Amp").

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
        default {
            # A number f: Rz = f/gm5 (1 cancels the zero, above 1 moves it
            # into the left half-plane, towards p2).
            if {[string is double -strict $mode] && $mode >= 0} { return [expr {$mode / $gm5}] }
            util::die "unknown Rz mode '$mode': use none, cancel, lhp or a factor f (Rz = f/gm5)" BADSPEC
        }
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
