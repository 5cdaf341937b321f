# bod.tcl -- the brown-out monitor: a 7T stage (the op amp's topology, no
# compensation) used as a comparator, with resistive hysteresis, an
# res_xhigh_po supply divider, an external reference pin and two output
# inverters; sized by the same engine's tables, written as an xschem
# schematic and checked by its benches.
#
# Circuit (pins vdd, vss, vref, out; out low = brown-out):
#   divider   Rtop vdd-tap, Rbot tap-vss: tap = k vdd
#   reference Rin vref-ref, Rh fb-ref: ref = (1-r) vref + r fb, r = Rin/(Rin+Rh)
#   stage     M1 at ref, M2 at tap: when tap < ref, M2 out-pulls the mirror,
#             n2 rises, M5 pulls s low (brown-out)
#   buffers   sb = not s, out = not sb, fb = not out (high in a brown-out,
#             drives Rh; sb stays unloaded, so at 1 V its weak pfet still
#             holds out low)
#   bias      M7 diode with Rb to vss: ibias = (vdd - VSG7)/Rb
#   hold      Rs from s to vss: until M6 carries 2 (vdd - VSG7)/Rb with
#             Rs > vdd/2 (vdd above about 1.1 V), s stays low: out low
# Falling trip (fb = 0): vdd_f = (1-r) vref / k. Rising trip (fb = vdd):
# vdd_r = (1-r) vref / (k - r). Hysteresis vdd_r - vdd_f = vdd_f r/(k - r).
# Power-up: below about 1.1 V the bias starves M6 and Rs holds s low; above
# it the pair runs, and while the mirror's gate (n1, large for matching)
# still lags, M2 pulls n2 up and s down. Both are the brown-out state: out
# is held low until the comparator decides.

namespace eval bod {
    namespace export size predict divider trips
}

# bod::divider vref vf h -- {k r}: the tap ratio and the hysteresis ratio for
#   a falling trip vf and a hysteresis h (exact, from the two trip equations).
proc bod::divider {vref vf h} {
    # h = vf r/(k - r) and vf k = (1-r) vref.
    # k = (1-r) vref/vf; r (1 + vf/h) = k  =>  r = vref/(vf (1 + vf/h) + vref).
    set r [expr {$vref / ($vf * (1.0 + $vf / $h) + $vref)}]
    set k [expr {(1.0 - $r) * $vref / $vf}]
    return [list $k $r]
}

# bod::trips vref rtop rbot rin rh -- {fall rise}: the trip points of a
#   divider and hysteresis network with an ideal comparator.
proc bod::trips {vref rtop rbot rin rh} {
    set k [expr {$rbot / ($rtop + $rbot)}]
    set r [expr {$rin / ($rin + $rh)}]
    if {$k <= $r} { return [list [expr {(1 - $r) * $vref / $k}] Inf] }
    return [list [expr {(1 - $r) * $vref / $k}] [expr {(1 - $r) * $vref / ($k - $r)}]]
}

# bod::size s ?opts? -- sizes dict {block devices bias choices} for spec s
#   (opts, the corrections of adpole size --verify, are not used: the
#   monitor's equations take no corrections).
proc bod::size {s {opts {}}} {
    spec::require $s {trip_fall hyst_min hyst_max idd noise trip_sigma}
    set corner [spec::choice $s corner]
    set temp [spec::choice $s temp]
    set vref [spec::param $s vref]
    set vdd [spec::param $s vdd]
    set vf [dict get [spec::row $s trip_fall] brief]
    set h [spec::choice $s hyst]
    if {$h * 1e3 < [spec::limit $s hyst_min] || $h * 1e3 > [spec::limit $s hyst_max]} {
        util::die "choice hyst [util::fmt $h 3] V lies outside the hysteresis rows" INFEASIBLE
    }
    lassign [divider $vref $vf $h] k r
    set rtot [expr {$vdd / [spec::choice $s idiv]}]
    set rbot [expr {$k * $rtot}]
    set rtop [expr {$rtot - $rbot}]
    set rin [spec::choice $s rin]
    set rh [expr {$rin * (1 - $r) / $r}]

    # Bias: M7 at gm/ID gmid_src; Rb sets ibias at the falling trip.
    set ib [spec::choice $s ibias]
    set ls [spec::choice $s l_src]
    set p7 [device::at pfet_01v8 $corner $temp $ls [spec::choice $s gmid_src] 0.9]
    set wunit [device::grid [expr {$ib / [dict get $p7 id_w]}]]
    set p7 [lut::inverse pfet_01v8 $corner $temp $ls [expr {$ib / $wunit}] 0.9]
    set vsg7 [dict get $p7 vgs]
    if {$vf - $vsg7 < 0.1} {
        util::die "bias: VSG of M7 ([util::fmt $vsg7 3] V) leaves no room for Rb at the trip ([util::fmt $vf 3] V)" INFEASIBLE
    }
    set rb [expr {($vf - $vsg7) / $ib}]
    set nt [spec::choice $s tail_units]
    set n6 [spec::choice $s stage2_units]
    set i1 [expr {$nt * $ib / 2.0}]
    set i5 [expr {$n6 * $ib}]

    # Pair and load: from their gm/ID, then widened until their mismatch
    # meets the trip sigma (referred to the input: times k). The pair takes
    # 70 % of the variance.
    set sig [expr {[spec::choice $s trip_sigma] * $k}]
    set l1 [spec::choice $s l_pair]
    set l3 [spec::choice $s l_load]
    set a1 [mismatch::avt pfet_01v8]
    set a3 [mismatch::avt nfet_01v8]
    set p1 [device::at pfet_01v8 $corner $temp $l1 [spec::choice $s gmid_pair] 0.9]
    set n3 [device::at nfet_01v8 $corner $temp $l3 [spec::choice $s gmid_load] 0.6]
    set w1 [expr {max($i1 / [dict get $p1 id_w], 2 * $a1 * $a1 / (0.7 * $sig * $sig * $l1))}]
    set w3 [expr {$i1 / [dict get $n3 id_w]}]
    # Widening moves both towards weak inversion, which raises gm3/gm1 (the
    # load's share of the offset): iterate at the actual current densities.
    for {set it 0} {$it < 8} {incr it} {
        set p1 [lut::inverse pfet_01v8 $corner $temp $l1 [expr {$i1 / $w1}] 0.9]
        set n3 [lut::inverse nfet_01v8 $corner $temp $l3 [expr {$i1 / $w3}] 0.6]
        set ratio [expr {[dict get $n3 gm_id] / [dict get $p1 gm_id]}]
        set w3 [expr {max($i1 / [dict get $n3 id_w], $w3, 2 * $a3 * $a3 * $ratio * $ratio / (0.3 * $sig * $sig * $l3))}]
    }
    set fmax [tech::get rules finger_max_um]
    lassign [device::fingers $w1 $fmax 1] nf1 wf1
    lassign [device::fingers $w3 $fmax 1] nf3 wf3
    set w3r [expr {$nf3 * $wf3}]
    # M5 at the load's current density per square (W/L): little systematic
    # offset; short (l_drv), so n2 carries little capacitance and the stage
    # decides fast.
    set l5 [spec::choice $s l_drv]
    lassign [device::fingers [expr {$w3r * $i5 / $i1 * $l5 / $l3}] $fmax] nf5 wf5
    set inv [spec::choice $s inv]
    set devices [dict create \
        M1 [list type pfet_01v8 w [expr {$nf1 * $wf1}] l $l1 nf $nf1 role pair] \
        M2 [list type pfet_01v8 w [expr {$nf1 * $wf1}] l $l1 nf $nf1 role pair] \
        M3 [list type nfet_01v8 w $w3r l $l3 nf $nf3 role load] \
        M4 [list type nfet_01v8 w $w3r l $l3 nf $nf3 role load] \
        M5 [list type nfet_01v8 w [expr {$nf5 * $wf5}] l $l5 nf $nf5 role driver] \
        M6 [list type pfet_01v8 w [expr {$n6 * $wunit}] l $ls nf $n6 role source2] \
        M7 [list type pfet_01v8 w $wunit l $ls nf 1 role bias] \
        M8 [list type pfet_01v8 w [expr {$nt * $wunit}] l $ls nf $nt role tail] \
        MN9 [list type nfet_01v8 w [dict get $inv wn] l [dict get $inv l] nf 1 role inverter] \
        MP9 [list type pfet_01v8 w [dict get $inv wp] l [dict get $inv l] nf 1 role inverter] \
        MN10 [list type nfet_01v8 w [dict get $inv wn] l [dict get $inv l] nf 1 role inverter] \
        MP10 [list type pfet_01v8 w [dict get $inv wp] l [dict get $inv l] nf 1 role inverter] \
        MN11 [list type nfet_01v8 w [dict get $inv wn] l [dict get $inv l] nf 1 role inverter] \
        MP11 [list type pfet_01v8 w [dict get $inv wp] l [dict get $inv l] nf 1 role inverter]]
    set wd [spec::choice $s w_div]
    set ws [dict get [tech::get passives res_xhigh_po] widths_um]
    set rs [expr {[spec::choice $s rs_ratio] * $rb}]
    foreach {name rv} [list Rtop $rtop Rbot $rbot Rin $rin Rh $rh Rb $rb Rs $rs] {
        # The divider and the hysteresis pair set the trips: wide resistors
        # match better.
        lassign [device::res_size $rv $name [expr {$name in {Rtop Rbot Rin Rh} ? [lmap x $ws { expr {$x >= $wd ? $x : [continue]} }] : $ws}]] w l
        dict set devices $name [list type res_xhigh_po w $w l $l mult 1 r $rv]
    }
    return [dict create block bod devices $devices \
        bias [dict create ibias $ib itail [expr {$nt * $ib}] i5 $i5] \
        choices [dict create corner $corner temp $temp k $k r $r vref $vref vsg7 $vsg7]]
}

# bod::Op sizes name id corner temp vds -- device::op (a device's table
#   point at its current).
interp alias {} bod::Op {} device::op

# bod::R sizes name -- a resistor's value (ohm) as sized.
proc bod::R {sizes name} { return [dict get $sizes devices $name r] }

# bod::BandPower white flicker poles f1_hz f2_hz -- the power (V^2) of a
#   density white + sum K/f^ef (flicker: {{K ef} ...}, V^2/Hz at 1 Hz)
#   through real poles (Hz) of unit gain at DC, integrated from f1_hz to
#   f2_hz: the trapezoid rule in log f, 200 points a decade.
proc bod::BandPower {white flicker poles f1 f2} {
    set n [expr {max(2, int(ceil(200 * log10(double($f2) / $f1))))}]
    set step [expr {log(double($f2) / $f1) / $n}]
    set sum 0.0
    for {set i 0} {$i <= $n} {incr i} {
        set f [expr {$f1 * exp($i * $step)}]
        set d $white
        foreach term $flicker {
            lassign $term kfl ef
            set d [expr {$d + $kfl / pow($f, $ef)}]
        }
        foreach p $poles { set d [expr {$d / (1.0 + ($f / $p) ** 2)}] }
        # The integrand in log f: S(f) f.
        set y [expr {$d * $f * (($i == 0 || $i == $n) ? 0.5 : 1.0)}]
        set sum [expr {$sum + $y}]
    }
    return [expr {$sum * $step}]
}

# bod::NoiseBias sizes corner temp vdd -- the noise bench's operating
#   point, by hand: dict ib (A), vs (V) and the output inverters' small
#   signal at vs (gm, g: their sum over the nfet and the pfet, S; cgg, cgd,
#   cdb: F). vdd is at the trip there, so the bias follows from the loop
#   ib = (vdd - VSG7(ib))/Rb (a few rounds of substitution), not from the
#   design's ibias. out is held at vdd/2, so each inverter sits at its
#   threshold vs, where its nfet and pfet currents are equal, both at VDS
#   vdd/2 (bisection on the tables' DC quantities): s is at vs, and Rs draws
#   vs/Rs of M6's current.
proc bod::NoiseBias {sizes corner temp vdd} {
    set ib [dict get $sizes bias ibias]
    set rb [R $sizes Rb]
    for {set it 0} {$it < 6} {incr it} {
        set vsg7 [dict get [Op $sizes M7 $ib $corner $temp 1.0] vgs]
        set ib [expr {max(1e-9, ($vdd - $vsg7) / $rb)}]
    }
    set n [dict get $sizes devices MN9]
    set p [dict get $sizes devices MP9]
    set vds [device::clamp [expr {$vdd / 2.0}]]
    set lo 0.0; set hi $vdd
    for {set it 0} {$it < 40} {incr it} {
        set vs [expr {($lo + $hi) / 2.0}]
        set in [expr {[dict get [lut::dc_at_vgs nfet_01v8 $corner $temp [dict get $n l] $vs $vds 0 [dict get $n w]] id_w] * [dict get $n w]}]
        set ip [expr {[dict get [lut::dc_at_vgs pfet_01v8 $corner $temp [dict get $p l] [expr {$vdd - $vs}] $vds 0 [dict get $p w]] id_w] * [dict get $p w]}]
        if {$in > $ip} { set hi $vs } else { set lo $vs }
    }
    set out [dict create ib $ib vs $vs gm 0.0 g 0.0 cgg 0.0 cgd 0.0 cdb 0.0]
    foreach {type d vgs} [list nfet_01v8 $n $vs pfet_01v8 $p [expr {$vdd - $vs}]] {
        set q [lut::at_vgs $type $corner $temp [dict get $d l] $vgs $vds 0 [dict get $d w]]
        set w [dict get $d w]
        set id [expr {[dict get $q id_w] * $w}]
        dict set out gm [expr {[dict get $out gm] + [dict get $q gm_id] * $id}]
        dict set out g [expr {[dict get $out g] + [dict get $q gds_id] * $id}]
        foreach c {cgg cgd cdb} { dict set out $c [expr {[dict get $out $c] + [dict get $q ${c}_w] * $w}] }
    }
    return $out
}

# bod::predict s sizes ?corner? ?temp? ?vdd? -- dict row -> predicted value
#   (in the rows' units). The monitor's equations do not depend on the
#   supply (the trip is set by vref and the divider), so vdd is not used.
#   The output's levels and its power-up (out_low, out_high, powerup_max)
#   have no model: [block::nomodel].
proc bod::predict {s sizes {corner ""} {temp ""} {vdd ""}} {
    set kB [tech::kB]
    if {$corner eq ""} { set corner [dict get $sizes choices corner] }
    if {$temp eq ""} { set temp [dict get $sizes choices temp] }
    set T [expr {$temp + 273.15}]
    set vref [spec::param $s vref]
    lassign [trips $vref [R $sizes Rtop] [R $sizes Rbot] [R $sizes Rin] [R $sizes Rh]] vf vr
    set k [expr {[R $sizes Rbot] / ([R $sizes Rtop] + [R $sizes Rbot])}]
    set ib [dict get $sizes bias ibias]
    set i1 [expr {[dict get $sizes bias itail] / 2.0}]
    set i5 [dict get $sizes bias i5]
    set nb [expr {1 + ([dict get $sizes bias itail] + $i5) / $ib}]
    set M7 [Op $sizes M7 $ib $corner $temp 1.0]
    set vsg7 [dict get $M7 vgs]
    set rb [R $sizes Rb]
    set rtot [expr {[R $sizes Rtop] + [R $sizes Rbot]}]
    set vmax [spec::param $s vdd_max]
    set vlow [spec::param $s vdd_low]
    set good [expr {$nb * ($vmax - $vsg7) / $rb + $vmax / $rtot + $vmax / [R $sizes Rs]}]
    set bad [expr {$nb * max(0, $vlow - $vsg7) / $rb + $vlow / $rtot + ($vlow - $vref) / ([R $sizes Rin] + [R $sizes Rh])}]
    # Offset: Pelgrom on the pair and the load, referred to vdd through k.
    set M1 [Op $sizes M1 $i1 $corner $temp 0.9]
    set M3 [Op $sizes M3 $i1 $corner $temp 0.6]
    set M5 [Op $sizes M5 $i5 $corner $temp 0.9]
    set d1 [dict get $sizes devices M1]; set d3 [dict get $sizes devices M3]
    set ratio [expr {[dict get $M3 gm] / [dict get $M1 gm]}]
    set sin [expr {sqrt(2 * ([mismatch::avt pfet_01v8] ** 2) / ([dict get $d1 w] * [dict get $d1 l]) +
                        2 * ([mismatch::avt nfet_01v8] ** 2) * $ratio * $ratio / ([dict get $d3 w] * [dict get $d3 l]))}]
    # Noise: the spec row's definition (output rms over the band noise_flo
    # to noise_fhi, over the DC gain from vdd), as the bench takes it: vdd
    # at the falling trip, out held at vdd/2, the hysteresis held in its
    # state at the falling trip (fb low), so Rh returns to ground and no
    # loop closes. The output's noise over the DC gain is the input-referred
    # density shaped by the response from the input to out: S(f)
    # |H(f)/H(0)|^2 integrated over the band, S referred to vdd through k.
    # The devices at the bench's operating point (NoiseBias: the bias at the
    # trip; M5's current less what Rs draws at the inverters' threshold).
    # S: the first stage at the pair's gates, thermal 8kT/gm1 (gamma1 +
    # gamma3 gm3/gm1) and flicker 2 kf1/(W1 L1 f^ef1) + 2 (gm3/gm1)^2
    # kf3/(W3 L3 f^ef3) (kf_area and ef from the tables), and the
    # resistors' thermal noise at the two gates, 4kT (Rtop || Rbot) and 4kT
    # (Rin || Rh) (ngspice gives the kit's res_xhigh_po body, a
    # voltage-dependent resistance, none: the noise bench adds it beside
    # each resistor, bench::res_noise). H: four poles, at n2 (M5's gate-drain capacitance
    # multiplied by the second stage's gain, Miller), at s (the first
    # inverter's, likewise), at sb (the second inverter's) and at out (cl
    # and the third inverter's gates). The inverters at their threshold run
    # on little current when cold: at -40 C their poles (tens of kHz) narrow
    # the band as much as n2's. The tail, the bias and the later stages add
    # under 1 % of the noise (ngspice's per-device contributions, tt 27 C).
    set cdr [tech::get rules cdrain_f_um]
    set cn2 [expr {[dict get $M5 cgg_w] * [dict get $sizes devices M5 w] + $cdr * ([dict get $d1 w] + [dict get $d3 w])}]
    set cs [expr {8e-15 * ([dict get $sizes devices MN9 w] + [dict get $sizes devices MP9 w]) * [dict get $sizes devices MN9 l] +
                  $cdr * ([dict get $sizes devices M5 w] + [dict get $sizes devices M6 w])}]
    set nb [NoiseBias $sizes $corner $temp $vf]
    set ibn [dict get $nb ib]
    set vsn [dict get $nb vs]
    set in1 [expr {[dict get $sizes bias itail] / $ib * $ibn / 2.0}]
    set in6 [expr {$i5 / $ib * $ibn}]
    set in5 [expr {max(0.05 * $in6, $in6 - $vsn / [R $sizes Rs])}]
    set N1 [Op $sizes M1 $in1 $corner $temp 0.9]
    set N3 [Op $sizes M3 $in1 $corner $temp 0.6]
    set N5 [Op $sizes M5 $in5 $corner $temp $vsn]
    set N6 [Op $sizes M6 $in6 $corner $temp [expr {$vf - $vsn}]]
    set gs [expr {[dict get $N5 go] + [dict get $N6 go] + 1.0 / [R $sizes Rs]}]
    set cmil [expr {[dict get $N5 cgd_w] * [dict get $sizes devices M5 w] * [dict get $N5 gm] / $gs}]
    set ainv [expr {[dict get $nb gm] / [dict get $nb g]}]
    set twopi [expr {2 * acos(-1)}]
    set poles [list \
        [expr {([dict get $N1 go] + [dict get $N3 go]) / ($twopi * ($cn2 + $cmil))}] \
        [expr {$gs / ($twopi * ($cs + [dict get $nb cgd] * $ainv))}] \
        [expr {[dict get $nb g] / ($twopi * ([dict get $nb cgg] + [dict get $nb cgd] * $ainv + [dict get $nb cdb]))}] \
        [expr {[dict get $nb g] / ($twopi * ([spec::param $s cl] + [dict get $nb cgg] + [dict get $nb cdb]))}]]
    set r13 [expr {[dict get $N3 gm] / [dict get $N1 gm]}]
    set sth [expr {8.0 * $kB * $T / [dict get $N1 gm] * ([dict get $N1 gamma] + [dict get $N3 gamma] * $r13)}]
    set rtap [expr {1.0 / (1.0 / [R $sizes Rtop] + 1.0 / [R $sizes Rbot])}]
    set rref [expr {1.0 / (1.0 / [R $sizes Rin] + 1.0 / [R $sizes Rh])}]
    set white [expr {$sth + 4 * $kB * $T * ($rtap + $rref)}]
    set flicker [list \
        [list [expr {2 * [dict get $N1 kf_area] / ([dict get $d1 w] * [dict get $d1 l])}] [dict get $N1 ef]] \
        [list [expr {2 * $r13 ** 2 * [dict get $N3 kf_area] / ([dict get $d3 w] * [dict get $d3 l])}] [dict get $N3 ef]]]
    set vn [expr {sqrt([BandPower $white $flicker $poles \
        [spec::param $s noise_flo] [spec::param $s noise_fhi]]) / $k}]
    # Delay after the supply crosses a trip by an overdrive dv: the pair's
    # current step gm1 k dv (small signal, at most the tail current) moves
    # n2 across M5's VGS, then the second stage moves s over half the
    # supply into the inverter with its current.
    set vgs5 [dict get $M5 vgs]
    set delay [lmap dv [list [spec::param $s dip] [expr {$vf - [spec::param $s vdd_low]}] \
                           [expr {[spec::param $s vdd_max] - $vr}]] {
        set di [expr {min([dict get $M1 gm] * $k * $dv, 2 * $i1)}]
        expr {($cn2 * $vgs5 / $di + $cs * $vf / 2 / $i5) * 1e6}
    }]
    return [dict create trip_fall $vf trip_fall_lo $vf hyst_max [expr {($vr - $vf) * 1e3}] \
        hyst_min [expr {($vr - $vf) * 1e3}] noise [expr {$vn * 1e3}] idd [expr {max($good, $bad) * 1e6}] \
        trip_rise $vr trip_sigma [expr {$sin / $k * 1e3}] trip_mc_worst [expr {3 * $sin / $k * 1e3}] \
        delay_dip [lindex $delay 0] delay_fast [lindex $delay 1] release_fast [lindex $delay 2] \
        out_low [block::nomodel] out_high [block::nomodel] powerup_max [block::nomodel] area ""]
}
