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
    set lo [expr {$gb / 1e3}]; set hi [expr {$gb * 10}]
    for {set i 0} {$i < 24} {incr i} {
        set w [expr {sqrt($lo * $hi)}]
        if {[Mag $w $gb $p2 $p3 $z $p4 $a0] > 1} { set lo $w } else { set hi $w }
    }
    set w [expr {sqrt($lo * $hi)}]
    set r2d [expr {180.0 / acos(-1)}]
    set ph [expr {-atan($w * $a0 / $gb) - atan($w / $p2)}]
    if {$p3 ne "Inf"} { set ph [expr {$ph - atan($w / $p3) + atan($w / (2.0 * $p3))}] }
    if {$z ne "Inf"} { set ph [expr {$ph - atan($w / $z)}] }
    if {$p4 ne "Inf"} { set ph [expr {$ph - atan($w / $p4)}] }
    return [list $w [expr {180.0 + $ph * $r2d}]]
}

proc opamp7t::Mag {w gb p2 p3 z p4 a0} {
    set m [expr {$a0 / sqrt(1 + pow($w * $a0 / $gb, 2)) / sqrt(1 + pow($w / $p2, 2))}]
    if {$p3 ne "Inf"} { set m [expr {$m * sqrt(1 + pow($w / (2.0 * $p3), 2)) / sqrt(1 + pow($w / $p3, 2))}] }
    if {$z ne "Inf"} { set m [expr {$m * sqrt(1 + pow($w / $z, 2))}] }
    if {$p4 ne "Inf"} { set m [expr {$m / sqrt(1 + pow($w / $p4, 2))}] }
    return $m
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

# opamp7t::Targets spec -- the design targets (SI) with the margins applied.
proc opamp7t::Targets {s} {
    set mo [spec::choice $s margin_other]
    set t [dict create]
    dict set t s_noise [expr {pow([spec::choice $s margin_noise] * [spec::limit $s noise_1mhz] * 1e-9, 2)}]
    dict set t noise_int [expr {$mo * [spec::limit $s noise_int] * 1e-6}]
    dict set t offset [expr {$mo * [spec::limit $s offset] * 1e-3}]
    dict set t gb [expr {2 * acos(-1) * [spec::choice $s margin_gb] * [spec::limit $s gb] * 1e6}]
    dict set t pm [expr {[spec::limit $s pm] + [spec::choice $s margin_pm]}]
    dict set t a0 [expr {[spec::limit $s a0] + [spec::choice $s margin_a0]}]
    dict set t slew [expr {[spec::limit $s slew] * 1e6 / $mo}]
    dict set t idd [expr {$mo * [spec::limit $s idd] * 1e-6}]
    dict set t p2_over_gb [spec::choice $s p2_over_gb 0]
    dict set t p3_over_gb [spec::choice $s p3_over_gb 2]
    return $t
}

# opamp7t::size spec -- choose the sizes for a spec (dict from spec::read).
#   Returns a sizes dict (see device::write_sizes). An infeasible spec raises one line
#   naming the binding constraint.
proc opamp7t::size {s} {
    variable pi
    spec::require $s {a0 gb pm noise_1mhz noise_int offset cmrr psrr_vdd psrr_vss slew idd area}
    set vdd [spec::param $s vdd]
    set cl [spec::param $s cl]
    set vcm [spec::param $s vcm]
    if {$cl <= 0} { util::die "[dict get $s path]: load capacitance cl must be positive, got $cl" BADSPEC }
    if {$vdd <= 0} { util::die "[dict get $s path]: vdd must be positive, got $vdd" BADSPEC }
    set corner [spec::choice $s corner]
    set temp [spec::choice $s temp]
    set T [expr {$temp + 273.15}]
    set g1 [spec::choice $s gmid_pair]
    set g3list [spec::choice $s gmid_load]
    set t [Targets $s]
    set avt_p [mismatch::avt pfet_01v8]
    set avt_n [mismatch::avt nfet_01v8]

    # Stage 1: for each pair length, load length and load gm/ID, gm1 from
    # the thermal floor, then the gate areas from flicker noise and offset.
    set stage1 {}
    set why1 ""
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
            set gam1 [dict get $p1 gamma]; set gam3 [dict get $n3 gamma]
            # Leave a tenth of the density for flicker noise at 1 MHz.
            set gm1 [gm1_for_noise $T $gam1 $gam3 $ratio [expr {0.9 * [dict get $t s_noise]}]]
            set i1 [expr {$gm1 / $g1}]
            set w1 [expr {$i1 / [dict get $p1 id_w]}]
            set w3 [expr {$i1 / [dict get $n3 id_w]}]
            set a1 [expr {$w1 * $l1}]; set a3 [expr {$w3 * $l3}]
            set kfl [flicker_terms [dict get $p1 kf_area] $a1 [dict get $p1 ef] \
                [dict get $n3 kf_area] $a3 [dict get $n3 ef] $ratio]
            set fl1m [flicker_at $kfl 1e6]
            set sth [noise_thermal $T $gam1 $gm1 $gam3 [expr {$ratio * $gm1}]]
            set nint [noise_integrated $sth $kfl 10 1e5]
            set os [offset_sigma $avt_p $a1 $avt_n $a3 $ratio]
            # At fixed gm/ID and lengths, the thermal density, the flicker
            # (areas grow with the current) and the offset variance all fall
            # as 1/I1: scale the current up to the most demanding of the three.
            set k [expr {max(1.0, ($sth + $fl1m) / [dict get $t s_noise],
                pow($nint / [dict get $t noise_int], 2), pow($os / [dict get $t offset], 2))}]
            set gm1 [expr {$gm1 * $k}]; set i1 [expr {$i1 * $k}]
            set w1 [expr {$w1 * $k}]; set w3 [expr {$w3 * $k}]
            set a1 [expr {$a1 * $k}]; set a3 [expr {$a3 * $k}]
            lappend stage1 [list [expr {$a1 + $a3}] $l1 $l3 $gm1 $i1 $w1 $w3 $g3]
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
    foreach c1 $stage1 {
        lassign $c1 - l1 l3 gm1 i1 w1 w3 g3
        foreach l6 [spec::choice $s l_src] {
            foreach l5 [spec::choice $s l_drv $l3] {
                set r [Stage2 $s $t $l1 $l3 $l5 $l6 $gm1 $i1 $w1 $w3 $g3]
                if {[dict get $r ok]} {
                    set sizes [Round $s [dict get $r design]]
                    return $sizes
                }
                lappend why2 [dict get $r why]
            }
        }
    }
    # Name the constraint that bound the most candidates.
    set count {}
    foreach w $why2 { regsub -all {[0-9.]+} $w # k; dict incr count $k; dict set first $k $w }
    set best [lindex [lsort -stride 2 -index 1 -integer -decreasing $count] 0]
    util::die "infeasible: [dict get $first $best]" INFEASIBLE
}

proc opamp7t::ByCost {a b} {
    set ia [expr {round([lindex $a 4] * 1e6)}]; set ib [expr {round([lindex $b 4] * 1e6)}]
    if {$ia != $ib} { return [expr {$ia < $ib ? -1 : 1}] }
    return [expr {[lindex $a 0] < [lindex $b 0] ? -1 : [lindex $a 0] > [lindex $b 0]}]
}

# opamp7t::Context s -- the spec's conditions and choices the sizing steps
#   share: vdd cl vcm corner temp g1 g6 ibias rzmode cdr.
proc opamp7t::Context {s} {
    return [dict create vdd [spec::param $s vdd] cl [spec::param $s cl] \
        vcm [spec::param $s vcm] corner [spec::choice $s corner] \
        temp [spec::choice $s temp] g1 [spec::choice $s gmid_pair] \
        g6 [spec::choice $s gmid_src] ibias [spec::choice $s ibias] \
        rzmode [spec::choice $s rz] cdr [tech::get rules cdrain_f_um]]
}

# opamp7t::Stage2 ... -- the second stage and Cc for one choice of lengths.
#   Returns {ok 0 why ...} or {ok 1 design {...}}.
proc opamp7t::Stage2 {s t l1 l3 l5 l6 gm1 i1 w1 w3 g3} {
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
    if {[catch {lut::at_vgs nfet_01v8 $corner $temp $l5 $vgs3 [device::clamp $vcm] 0} n5]} {
        return [dict create ok 0 why "M5 at L $l5 um cannot sit at VGS [util::fmt $vgs3 3] V: $n5"]
    }
    set g5 [dict get $n5 gm_id]
    set sm [tech::get rules swing_margin_v]
    if {[dict exists $s row,swing_lo] &&
        [dict get $n5 vdsat] + $sm > [spec::limit $s swing_lo]} {
        return [dict create ok 0 why "output swing: M5 at the load's VGS [util::fmt $vgs3 3] V has VDS(sat) [util::fmt [dict get $n5 vdsat] 3] V, above the swing_lo limit [spec::limit $s swing_lo] V less [util::fmt $sm 2] V"]
    }
    set p6 [device::at pfet_01v8 $corner $temp $l6 $g6 [expr {$vdd - $vcm}]]
    set p1 [device::at pfet_01v8 $corner $temp $l1 $g1 0.7]
    set gm3 [expr {$g3 * $i1}]
    set cgg3 [expr {[dict get $n3 cgg_w] * $w3}]
    set p3 [expr {$gm3 / (2 * $cgg3 + $cdr * ($w1 + $w3))}]
    set go2 [expr {$gm1 / [dict get $p1 gm_gds]}]
    set go4 [expr {$gm3 / [dict get $n3 gm_gds]}]
    # Slew sets the least second-stage current.
    set i5 [expr {$itail + [dict get $t slew] * $cl}]
    # Budget with the currents as Round will make them (multiples of ibias).
    set itail [expr {$ibias * ceil($itail / $ibias - 1e-6)}]
    set imax [expr {$ibias * floor(([dict get $t idd] - $itail - $ibias) / $ibias + 1e-6)}]
    if {$imax <= 0} {
        return [dict create ok 0 why "the input pair alone (2 x [util::fmt [expr {$i1 * 1e6}] 3] uA for the noise target) exceeds the supply-current budget"]
    }
    set gbt [dict get $t gb]
    set p2need [expr {$gbt / tan((90.0 - [dict get $t pm]) * $pi / 180)}]
    set gbwhy "GB [util::fmt [expr {$gbt / 2 / $pi / 1e6}] 3] MHz with [util::fmt [dict get $t pm] 3] deg needs p2 above [util::fmt [expr {$p2need / 2 / $pi / 1e6}] 3] MHz: gm5/CL exceeds what [util::fmt [expr {[spec::limit $s idd]}] 3] uA allows"
    # With p2 out of the way the mirror pole alone may leave too little; and
    # a mirror pole near GB makes PM hang on its doublet: keep it above.
    if {$p3 < [dict get $t p3_over_gb] * $gbt} {
        return [dict create ok 0 why "the mirror pole at [util::fmt [expr {$p3 / 2 / $pi / 1e6}] 3] MHz (load W [util::fmt $w3 3] um, L $l3 um) is below [dict get $t p3_over_gb] x GB"]
    }
    if {[pm $gbt Inf $p3] < [dict get $t pm]} {
        return [dict create ok 0 why "the mirror pole at [util::fmt [expr {$p3 / 2 / $pi / 1e6}] 3] MHz (load W [util::fmt $w3 3] um, L $l3 um) leaves less than [dict get $t pm] deg at GB [util::fmt [expr {$gbt / 2 / $pi / 1e6}] 3] MHz"]
    }
    # The least second-stage current that fits, by bisection (more current
    # only raises p2): between the slew minimum and the budget.
    if {$i5 > $imax || ![Stage2Fits $t $gm1 $imax $g5 $n5 $p6 $w1 $w3 $cl $cdr $p3 $rzmode $gbt]} {
        return [dict create ok 0 why $gbwhy]
    }
    if {![Stage2Fits $t $gm1 $i5 $g5 $n5 $p6 $w1 $w3 $cl $cdr $p3 $rzmode $gbt]} {
        set lo $i5; set hi $imax
        while {$hi - $lo > 0.02 * $ibias} {
            set mid [expr {($lo + $hi) / 2}]
            if {[Stage2Fits $t $gm1 $mid $g5 $n5 $p6 $w1 $w3 $cl $cdr $p3 $rzmode $gbt]} { set hi $mid } else { set lo $mid }
        }
        set i5 $hi
    }
    lassign [Stage2Nodes $i5 $g5 $n5 $p6 $w1 $w3 $cl $cdr] gm5 w5 w6 c1 c2
    set cc [CcForPm $t $gm1 $gm5 $c1 $c2 $cl $p3 $rzmode]
    set go5 [expr {$gm5 / [dict get $n5 gm_gds]}]
    set go6 [expr {$g6 * $i5 / [dict get $p6 gm_gds]}]
    set a0 [expr {20 * log10([a0 $gm1 $go2 $go4 $gm5 $go5 $go6])}]
    if {$a0 < [dict get $t a0]} {
        return [dict create ok 0 why "A0 [util::fmt $a0 3] dB below [dict get $t a0] dB at the longest lengths"]
    }
    set rz [rz_for $rzmode $gm5 $cc $cl]
    return [dict create ok 1 design [dict create l1 $l1 l3 $l3 l5 $l5 l6 $l6 i1 $i1 g3 $g3 g5 $g5 \
        i5 $i5 w1 $w1 w3 $w3 w5 $w5 cc $cc rz $rz cc_min_pm [CcForPm $t $gm1 $gm5 $c1 $c2 $cl $p3 $rzmode [spec::limit $s pm]]]]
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
    for {set i 0} {$i < 24} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[CcOk $gm1 $gm5 $c1 $c2 $cl $p3 $rzmode $mid $pmt $ratio]} { set hi $mid } else { set lo $mid }
    }
    return $hi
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
    lassign [device::fingers $w1 $fmax 1] nf1 wf1
    lassign [device::fingers $w3 $fmax 1] nf3 wf3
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
    # Cc: a square MiM (or several in parallel when larger than the maximum).
    set mim [tech::get passives cap_mim_m3_1]
    set ca [dict get $mim ca_f_um2]; set dw [dict get $mim dw_um]
    set side [expr {sqrt($cc / $ca) - $dw}]
    set mult 1
    while {$side > [dict get $mim max_w_um]} {
        incr mult
        set side [expr {sqrt($cc / $mult / $ca) - $dw}]
    }
    set side [device::grid $side]
    dict set devices Cc [list type cap_mim_m3_1 w $side l $side mult $mult \
        c [expr {$mult * $ca * ($side + $dw) * ($side + $dw)}]]
    if {$rz > 0} {
        lassign [device::res_size $rz Rz] w l
        dict set devices Rz [list type res_xhigh_po w $w l $l mult 1 r $rz]
    }
    return [dict create block opamp7t devices $devices \
        bias [dict create ibias $ibias itail [expr {$nf8 * $ibias}] i5 $i5r] \
        choices [dict create rz [spec::choice $s rz] corner $corner temp $temp \
            cc_min_pm $cc_min_pm gmid_load $g3 gmid_drv $g5]]
}


# ---------------------------------------------------------------- predict


# opamp7t::predict spec sizes ?corner? ?temp? -- every spec row's predicted
#   value, in the row's unit, from the sizes through the tables. Returns a
#   dict row -> value, plus internals under 'detail'.
proc opamp7t::predict {s sizes {corner ""} {temp ""}} {
    variable pi
    if {$corner eq ""} { set corner [dict get $sizes choices corner] }
    if {$temp eq ""} { set temp [dict get $sizes choices temp] }
    set T [expr {$temp + 273.15}]
    set vdd [spec::param $s vdd]
    set cl [spec::param $s cl]
    set vcm [spec::param $s vcm]
    set beta [spec::param $s beta]
    set cdr [tech::get rules cdrain_f_um]
    set sm [tech::get rules swing_margin_v]
    set ibias [dict get $sizes bias ibias]
    set itail [dict get $sizes bias itail]
    set i5 [dict get $sizes bias i5]
    set i1 [expr {$itail / 2.0}]
    set M3 [device::op $sizes M3 $i1 $corner $temp 0.7]
    set M1 [device::op $sizes M1 $i1 $corner $temp [expr {$vcm + 1.0 - [dict get $M3 vgs]}]]
    set M1 [device::op $sizes M1 $i1 $corner $temp [expr {$vcm + [dict get $M1 vgs] - [dict get $M3 vgs]}]]
    set M3 [device::op $sizes M3 $i1 $corner $temp [dict get $M3 vgs]]
    set M5 [device::op $sizes M5 $i5 $corner $temp $vcm]
    set M6 [device::op $sizes M6 $i5 $corner $temp [expr {$vdd - $vcm}]]
    set M8 [device::op $sizes M8 $itail $corner $temp [expr {$vdd - $vcm - [dict get $M1 vgs]}]]
    set M7 [device::op $sizes M7 $ibias $corner $temp 0.9]
    set M7 [device::op $sizes M7 $ibias $corner $temp [dict get $M7 vgs]]
    set gm1 [dict get $M1 gm]; set gm3 [dict get $M3 gm]; set gm5 [dict get $M5 gm]
    set go2 [dict get $M1 go]; set go4 [dict get $M3 go]
    set go5 [dict get $M5 go]; set go6 [dict get $M6 go]; set go8 [dict get $M8 go]
    set cc [dict get $sizes devices Cc c]
    set rz [expr {[dict exists $sizes devices Rz] ? [dict get $sizes devices Rz r] : 0.0}]
    set w1 [dict get $M1 w]; set w3 [dict get $M3 w]
    set c1 [expr {[dict get $M5 cgg] + $cdr * ($w1 + $w3)}]
    set c2 [expr {$cl + $cdr * ([dict get $M5 w] + [dict get $M6 w])}]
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
    set n1m [expr {sqrt($sth + [flicker_at $kfl 1e6])}]
    set nint [noise_integrated $sth $kfl 10 1e5]
    set os [offset_sigma [mismatch::avt pfet_01v8] [dict get $M1 a] [mismatch::avt nfet_01v8] [dict get $M3 a] $ratio]
    # Rejection at 1 kHz: the differential gain rolls off past p1, the
    # common-mode and supply gains are taken flat (estimates).
    set roll [expr {sqrt(1 + pow(1e3 * 2 * $pi / $wp1, 2))}]
    set cmrr [expr {$gm1 / ($go2 + $go4) * 2 * $gm3 / $go8 / $roll}]
    set psp [expr {$a0v * ($go5 + $go6) / $go6 / $roll}]
    set psn [expr {$a0v * ($go5 + $go6) / $go5 / $roll}]
    set sr [slew $itail $cc $i5 $cl]
    set idd [expr {$itail + $i5 + $ibias}]
    # Area: gates, MiM and resistor, times the layout overhead.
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
        set ares [expr {([dict get $dr w] + 2) * ([dict get $dr l] + 4)}]
    }
    set area [expr {[spec::choice $s area_overhead 4] * ($ag + $amim + $ares) * 1e-6}]
    set swlo [expr {[dict get $M5 vdsat] + $sm}]
    set swhi [expr {$vdd - [dict get $M6 vdsat] - $sm}]
    set iclo [expr {[dict get $M3 vgs] + [dict get $M1 vdsat] + $sm - [dict get $M1 vgs]}]
    set ichi [expr {$vdd - [dict get $M8 vdsat] - $sm - [dict get $M1 vgs]}]
    set step [spec::param $s step]
    set tol [spec::param $s settle_tol]
    # Settling in the step bench's feedback (beta_step): slew until the
    # error is within SR/w, then exponential at w = beta_step GB.
    set bstep [expr {[dict exists $s params beta_step] ? [spec::param $s beta_step] : $beta}]
    set wst [expr {$bstep * [gb $gm1 $cc]}]
    set vlin [expr {$sr / $wst}]
    set tsl [expr {max(0.0, $step - $vlin) / $sr}]
    set tset [expr {$tsl + log(min($step, $vlin) / ($tol * $step)) / $wst}]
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
        slew [expr {$sr / 1e6}] \
        idd [expr {$idd * 1e6}] \
        area $area \
        swing_lo $swlo swing_hi $swhi icmr_lo $iclo icmr_hi $ichi \
        settle [expr {$tset * 1e9}]]
    set warn {}
    foreach n {M1 M3 M5 M6 M7 M8} {
        set w [dict get [set $n] warning]
        if {$w ne ""} { lappend warn "$n: $w" }
    }
    dict set out detail [dict create gm1 $gm1 gm3 $gm3 gm5 $gm5 go2 $go2 go4 $go4 \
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
        vdsat5 [dict get $M5 vdsat]]
    return $out
}
