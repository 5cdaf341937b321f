# device.tcl -- device helpers every block shares: table points of a device
# (at a gm/ID, or at its current as sized), finger and grid rounding,
# resistor sizing, the kit's model and symbol names and xschem properties of
# a sized device, and the sizes file (read, write, print).
#
# A sizes dict: {block NAME devices {name {type T w W l L nf N ...} ...}
# bias {...} choices {...}}; w and l in um, c in F, r in ohm.

namespace eval device {
    namespace export at clamp fingers matched_fingers grid op res_size res_kit props model ids_vgs \
        write_sizes read_sizes table forget
    # The table points of device::at, and the sized devices' curves of
    # device::iv (about 150 kB each).
    variable memo
    array set memo {}
    variable ivmemo
    array set ivmemo {}
    variable opmemo
    array set opmemo {}
    # Both are keyed by continuous values (a search's lengths, widths, VDS)
    # and emptied when they hold more than their count of entries
    # (device::Keep, util::keep). An entry is a pure
    # function of its key and the tables, so an emptied memo only costs
    # the points again, never a different number (see lut.tcl's header).
    variable keep_max
    array set keep_max {memo 20000 ivmemo 40 opmemo 20000}
}

# device::forget -- empty the memos (the tables or the kit changed), and
#   ivsolve's grids made from the curves.
proc device::forget {} {
    foreach m {memo ivmemo opmemo} { util::unkeep ::device::$m }
    ivsolve::forget
}

# device::Keep var key value -- value, stored in this namespace's memo var
#   (memo or ivmemo) under key, bounded by keep_max (util::keep).
proc device::Keep {var key value} {
    variable keep_max
    return [util::keep ::device::$var $keep_max($var) $key $value]
}

# device::at dev corner temp l gmid vds -- the table point of a device at a
#   gm/ID (VSB 0), VDS clamped to the table; memoized.
proc device::at {dev corner temp l gmid vds} {
    variable memo
    # Keyed by the VDS asked for (the hand sizing asks a million times).
    set k [list $dev $corner $temp $l $gmid $vds]
    if {[info exists memo($k)]} { return $memo($k) }
    return [Keep memo $k [lut::lookup $dev $corner $temp $l $gmid [clamp $vds] 0]]
}

# device::clamp vds -- vds within the tables' VDS range.
proc device::clamp {vds} {
    set v [dict get [tech::load] lut vds]
    return [expr {min(max($vds, [lindex $v 0]), [lindex $v end])}]
}

# device::fingers w wmax ?even? -- {nf wf}: fingers of at most wmax um on
#   the grid, and no narrower than the tables' model bin (finger_min_um)
#   while the width allows: the kit's models are binned in W, and noise and
#   current density change from bin to bin. even: an even count, if that
#   keeps the fingers in the bin.
proc device::fingers {w wmax {even 0}} {
    set wmin [tech::get rules finger_min_um]
    set nf [expr {max(1, int(ceil($w / double($wmax) - 1e-9)))}]
    if {$even && $nf % 2 && $w / ($nf + 1) >= $wmin} { incr nf }
    while {$nf > 1 && $w / $nf < $wmin} { incr nf -1 }
    set wf [grid [expr {$w / $nf}]]
    return [list $nf $wf]
}

# device::matched_fingers type w l wmax unit -- {nf wf} of a matched row's
#   device (common-centroid: nf a multiple of unit, 4 for ABBA with two
#   fingers a unit): device::fingers' count rounded up to the multiple, the
#   finger width on the grid; where that finger lies in no bin of the
#   kit's model (too narrow), fewer fingers (at least unit), then the least
#   finger width a bin holds at l (the device grows: the prediction uses
#   the rounded sizes).
proc device::matched_fingers {type w l wmax unit} {
    lassign [fingers $w $wmax] nf
    set nf [expr {$unit * int(ceil($nf / double($unit) - 1e-9))}]
    set wf [grid [expr {$w / $nf}]]
    while {$nf > $unit && [bins::check $type $wf $l] ne ""} {
        incr nf -$unit
        set wf [grid [expr {$w / $nf}]]
    }
    if {[bins::check $type $wf $l] ne ""} {
        set wmin [bins::min_width $type $l]
        if {$wf < $wmin} { set wf [expr {[tech::get grid_um] * ceil($wmin / [tech::get grid_um] - 1e-9)}] }
    }
    return [list $nf $wf]
}

# device::grid x -- x (um) on the layout grid, at least one grid step.
proc device::grid {x} {
    set g [tech::get grid_um]
    return [expr {max($g, round($x / $g) * $g)}]
}

# device::res_size r ?name? ?widths? -- {w l} (um) of an res_xhigh_po of r
#   ohm: the narrowest of the widths (default: the kit's) whose length is at
#   least the minimum. The strip as the kit's model file draws it
#   (device::res_kit): R = body + 2 head, body = rsh (l - dl)/we, head =
#   rhead_ohm_um/(we + rhead_w_um), we = w - dw - crowd_um max(crowd_w_um -
#   w, 0); l on the layout grid.
proc device::res_size {r {name R} {widths ""}} {
    set res [tech::get passives res_xhigh_po]
    set rsh [dict get $res rsh_ohm]
    if {$widths eq ""} { set widths [dict get $res widths_um] }
    foreach w $widths {
        set we [expr {$w - [dict get $res dw_um] - [dict get $res crowd_um] * max([dict get $res crowd_w_um] - $w, 0.0)}]
        set head [expr {[dict get $res rhead_ohm_um] / ($we + [dict get $res rhead_w_um])}]
        set l [expr {($r - 2 * $head) * $we / $rsh + [dict get $res dl_um]}]
        if {$l >= [dict get $res min_l_um]} { break }
    }
    if {$l < [dict get $res min_l_um]} {
        util::die "$name [util::fmt $r 3] ohm is too small for res_xhigh_po" INFEASIBLE
    }
    return [list $w [grid $l]]
}

# device::res_kit d -- one strip of a sized res_xhigh_po (dict with w, l in
#   um) as the kit's model file draws it at zero bias and the nominal sheet
#   resistance: dict body (ohm, the strip between its heads: the part that
#   ngspice gives no thermal noise) and head (ohm, each of its two heads).
#   body = rsh (l - dl)/(weff - c), head = rhead_ohm_um/(weff - c +
#   rhead_w_um), weff = w - dw, c = crowd_um max(crowd_w_um - w, 0) (tech
#   file). The kit's five corners keep the resistors nominal, and ngspice
#   applies the model's temperature coefficients to the heads only.
proc device::res_kit {d} {
    set res [tech::get passives res_xhigh_po]
    set w [dict get $d w]
    set c [expr {[dict get $res crowd_um] * max([dict get $res crowd_w_um] - $w, 0.0)}]
    set we [expr {$w - [dict get $res dw_um] - $c}]
    return [dict create \
        body [expr {[dict get $res rsh_ohm] * ([dict get $d l] - [dict get $res dl_um]) / $we}] \
        head [expr {[dict get $res rhead_ohm_um] / ($we + [dict get $res rhead_w_um])}]]
}

# device::op sizes name id corner temp vds -- a sized device's table point
#   at its current id, for its finger width (w/nf: see lut::Point): the
#   table's quantities plus gm, go, cgg, a (gate area, um2) and w.
proc device::op {sizes name id corner temp vds} {
    variable opmemo
    set d [dict get $sizes devices $name]
    # Memoized by the device (type, W, L, fingers) and its bias: a design
    # that differs in one device finds the others' points here.
    set k [list $d $id $corner $temp $vds]
    if {[info exists opmemo($k)]} { return $opmemo($k) }
    set w [dict get $d w]
    set nf [expr {[dict exists $d nf] ? [dict get $d nf] : 1}]
    set r [lut::inverse [dict get $d type] $corner $temp [dict get $d l] \
        [expr {$id / $w}] [clamp $vds] 0 [expr {double($w) / $nf}]]
    dict set r gm [expr {[dict get $r gm_id] * $id}]
    dict set r go [expr {[dict get $r gm_id] * $id / [dict get $r gm_gds]}]
    dict set r cgg [expr {[dict get $r cgg_w] * $w}]
    dict set r a [expr {$w * [dict get $d l]}]
    dict set r w $w
    return [Keep opmemo $k $r]
}

# device::props name d -- the xschem property string of a sized device.
proc device::props {name d} {
    set fmt {%.6g}
    switch -glob -- [dict get $d type] {
        *fet_01v8 {
            set e [format %g [tech::get diff_ext_um]]
            return [format "name=%s L=%s W=%s nf=%d mult=1 ad=\"'int((nf+1)/2) * W/nf * %s'\" pd=\"'2*int((nf+1)/2) * (W/nf + %s)'\" as=\"'int((nf+2)/2) * W/nf * %s'\" ps=\"'2*int((nf+2)/2) * (W/nf + %s)'\" nrd=\"'%s / W'\" nrs=\"'%s / W'\" sa=0 sb=0 sd=0 model=%s spiceprefix=X" \
                $name [format $fmt [dict get $d l]] [format $fmt [dict get $d w]] [dict get $d nf] $e $e $e $e $e $e [dict get $d type]]
        }
        cap_mim_m3_1 {
            return "name=$name model=cap_mim_m3_1 W=[format $fmt [dict get $d w]] L=[format $fmt [dict get $d l]] MF=[dict get $d mult] spiceprefix=X"
        }
        res_xhigh_po {
            return "name=$name L=[format $fmt [dict get $d l]] model=[model $d] spiceprefix=X mult=[dict get $d mult]"
        }
    }
    util::die "no schematic symbol for device type [dict get $d type]" BADSIZES
}

# device::model d -- the kit's device (and symbol) name of a sized device:
#   an xhigh_po resistor names its fixed width (res_xhigh_po_2p85), as the
#   layout extracts it.
proc device::model {d} {
    set t [dict get $d type]
    if {$t eq "res_xhigh_po"} {
        return ${t}_[string map {. p} [format %.2f [dict get $d w]]]
    }
    return $t
}

# device::write_sizes sizes path ?specpath? -- the sizes as a Tcl data file
#   (written atomically); a MOSFET outside every bin of the kit's model
#   (bins::check_sizes) is an error and nothing is written.
proc device::write_sizes {sizes path {specpath ""}} {
    # Every MOSFET in a bin of the kit's model, or nothing is written.
    bins::check_sizes $sizes
    set s "# Sizes of block [dict get $sizes block], written by 'adpole size $specpath'.\n"
    append s "# Units: um for w and l, F for c, ohm for r, A for currents.\n"
    append s "block [dict get $sizes block]\n"
    append s "devices {\n"
    dict for {n d} [dict get $sizes devices] {
        set fd {}
        dict for {k v} $d {
            if {[string is double -strict $v] && ![string is integer -strict $v]} {
                set v [format %.6g $v]
            }
            lappend fd $k $v
        }
        append s "    $n {$fd}\n"
    }
    append s "}\n"
    foreach k {bias choices} {
        set fd {}
        dict for {kk v} [dict get $sizes $k] {
            if {[string is double -strict $v]} { set v [format %.6g $v] }
            lappend fd $kk $v
        }
        append s "$k {$fd}\n"
    }
    util::write_atomic $path $s
}

# device::read_sizes path ?block? -- the sizes dict of a file written above;
#   with block, a file of another block is an error.
proc device::read_sizes {path {block ""}} {
    set d [util::read_data $path]
    foreach k {block devices bias choices} {
        if {![dict exists $d $k]} { util::die "$path: no '$k' in sizes file" BADSIZES }
    }
    if {$block ne "" && [dict get $d block] ne $block} {
        util::die "$path: sizes of block [dict get $d block], not $block" BADSIZES
    }
    return $d
}

# device::table sizes -- one line per device: type, W, L, fingers (or the
#   value of a capacitor or resistor).
proc device::table {sizes} {
    set lines [list [format "%-4s %-13s %8s %6s %3s" dev type W(um) L(um) nf]]
    dict for {n d} [dict get $sizes devices] {
        switch -glob -- [dict get $d type] {
            *fet* { lappend lines [format "%-4s %-13s %8.2f %6.2f %3d" $n [dict get $d type] [dict get $d w] [dict get $d l] [dict get $d nf]] }
            cap*  { lappend lines [format "%-4s %-13s %8.2f %6.2f  x%d  C = %s pF" $n [dict get $d type] [dict get $d w] [dict get $d l] [dict get $d mult] [util::fmt [expr {[dict get $d c] * 1e12}] 4]] }
            res*  { lappend lines [format "%-4s %-13s %8.2f %6.2f  x%d  R = %s ohm" $n [dict get $d type] [dict get $d w] [dict get $d l] [dict get $d mult] [util::fmt [dict get $d r] 4]] }
        }
    }
    return [join $lines \n]
}

# device::iv sizes name corner temp -- the large-signal curve of a sized
#   device: the I-V tables (lut::iv) of the two finger widths around its
#   own (the model's W bins differ in the triode region), interpolated in
#   1/W as lut::Point does, times its width. A dict: vg0 dvg n (the VGS
#   grid), vds (the axis), id and gds (per VDS, lists along VGS; A, S).
#   Magnitudes (the pfet's VSG and VSD). Memoized. See device::ids.
proc device::iv {sizes name corner temp} {
    variable ivmemo
    set d [dict get $sizes devices $name]
    set k [list [dict get $d type] [dict get $d l] [dict get $d w] [dict get $d nf] $corner $temp]
    if {[info exists ivmemo($k)]} { return $ivmemo($k) }
    set type [dict get $d type]
    set w [dict get $d w]
    set wf [expr {double($w) / [dict get $d nf]}]
    set wt [tech::get lut w_um]
    lassign [lut::Widths $wf [lut::Narrow] $wt] wa wb f
    set ta [lut::iv $type $corner $temp [dict get $d l] [expr {$wa == $wt ? "" : $wa}]]
    set vg [dict get $ta vgs]
    if {$wb == $wa || $f == 0} {
        foreach q {id gds gm} {
            set $q [lmap col [dict get $ta $q] { lmap x $col { expr {$x * $w} } }]
        }
    } else {
        set tb [lut::iv $type $corner $temp [dict get $d l] [expr {$wb == $wt ? "" : $wb}]]
        set id {}; set gds {}; set gm {}
        foreach ia [dict get $ta id] ib [dict get $tb id] ga [dict get $ta gds] gb [dict get $tb gds] \
                ma [dict get $ta gm] mb [dict get $tb gm] {
            set ci {}; set cg {}; set cm {}
            foreach x $ia y $ib p $ga q $gb u $ma v $mb {
                set i [expr {exp(log($x) + $f * (log($y) - log($x)))}]
                lappend ci [expr {$i * $w}]
                lappend cg [expr {$i * $w * ((1 - $f) * $p / $x + $f * $q / $y)}]
                lappend cm [expr {$i * $w * ((1 - $f) * $u / $x + $f * $v / $y)}]
            }
            lappend id $ci; lappend gds $cg; lappend gm $cm
        }
    }
    set c [dict create vg0 [lindex $vg 0] dvg [expr {([lindex $vg end] - [lindex $vg 0]) / ([llength $vg] - 1)}] \
        n [llength $vg] vds [dict get $ta vds] id $id gds $gds gm $gm vsh [vshift $sizes $name $corner]]
    # The same, in one list for device::ids.
    dict set c grid [list [dict get $c vg0] [dict get $c dvg] [dict get $c n] [dict get $c vsh] \
        [dict get $c vds] $id $gds $gm]
    return [Keep ivmemo $k $c]
}

# device::vshift sizes name corner -- the VGS (V, magnitude) the tables'
#   finger needs to carry what a sized device carries at its own: the
#   kit's threshold shift at a corner scales with the device's total width
#   (tech::delvto), the tables' finger is one finger of the device's.
proc device::vshift {sizes name corner} {
    set d [dict get $sizes devices $name]
    set w [dict get $d w]
    set nf [expr {[dict exists $d nf] ? [dict get $d nf] : 1}]
    if {$nf == 1} { return 0.0 }
    set type [dict get $d type]
    set l [dict get $d l]
    set dv [expr {[tech::delvto $type $corner $w $l] - [tech::delvto $type $corner [expr {double($w) / $nf}] $l]}]
    # The pfet's threshold is negative: a larger delvto lowers |Vth|.
    return [expr {[dict get [tech::get devices [tech::device $type]] type] eq "p" ? $dv : -$dv}]
}

# device::Hermite vds vd -- {j s h h00 h10 h01 h11}: the segment of the
#   axis vds (ascending) that holds vd (vds(j) to vds(j+1), h long, s the
#   fraction along it) and the cubic Hermite basis there (values: h00 and
#   h01; slopes, times h: h10 and h11).
proc device::Hermite {vds vd} {
    set j 0
    while {[lindex $vds $j+1] < $vd} { incr j }
    set a [lindex $vds $j]
    set h [expr {[lindex $vds $j+1] - $a}]
    set s [expr {($vd - $a) / $h}]
    set s2 [expr {$s * $s}]; set s3 [expr {$s2 * $s}]
    return [list $j $s $h [expr {2*$s3 - 3*$s2 + 1}] [expr {($s3 - 2*$s2 + $s) * $h}] \
        [expr {-2*$s3 + 3*$s2}] [expr {($s3 - $s2) * $h}]]
}

# device::ids_vgs c vgs vd -- the currents of device::ids (its first
#   number) at each VGS of the list vgs and one VDS vd: a curve's grid
#   along VGS (the same numbers, the VDS's part worked out once).
proc device::ids_vgs {c vgs vd} {
    if {$vd < 0} { return [lmap v $vgs { lindex [ids $c $v $vd] 0 }] }
    lassign [dict get $c grid] vg0 dvg n vsh vds id gds gm
    set last [expr {[llength $vds] - 1}]
    # Each VGS point's current and gm at vd, as device::ids has them.
    if {$vd <= [lindex $vds 0]} {
        set v0 [lindex $vds 0]
        set ys [lmap y [lindex $id 0] { expr {$y * $vd / $v0} }]
        set ms [lmap y [lindex $gm 0] { expr {$y * $vd / $v0} }]
    } elseif {$vd >= [lindex $vds $last]} {
        set v0 [lindex $vds $last]
        set ys [lmap y [lindex $id $last] g [lindex $gds $last] { expr {$y + $g * ($vd - $v0)} }]
        set ms [lindex $gm $last]
    } else {
        lassign [Hermite $vds $vd] j s h h00 h10 h01 h11
        set ys [lmap ya [lindex $id $j] yb [lindex $id $j+1] ga [lindex $gds $j] gb [lindex $gds $j+1] {
            expr {$h00 * $ya + $h10 * $ga + $h01 * $yb + $h11 * $gb}
        }]
        set ms [lmap ma [lindex $gm $j] mb [lindex $gm $j+1] { expr {$ma + $s * ($mb - $ma)} }]
    }
    set out {}
    foreach vg $vgs {
        set x [expr {($vg + $vsh - $vg0) / $dvg}]
        set k [expr {int(floor($x))}]
        if {$k < 0} { set k 0 } elseif {$k > $n - 2} { set k [expr {$n - 2}] }
        set f [expr {$x - $k}]
        lassign [lrange $ys $k $k+1] i0 i1
        lassign [lrange $ms $k $k+1] m0 m1
        if {$i0 > 0 && $i1 > 0 && $m0 > 0 && $m1 > 0 && $f >= 0 && $f <= 1} {
            set y0 [expr {log($i0)}]; set y1 [expr {log($i1)}]
            set s1 [expr {$m0 / $i0 * $dvg}]; set s2 [expr {$m1 / $i1 * $dvg}]
            set f2 [expr {$f * $f}]; set f3 [expr {$f2 * $f}]
            set y [expr {(2*$f3 - 3*$f2 + 1) * $y0 + ($f3 - 2*$f2 + $f) * $s1 + (-2*$f3 + 3*$f2) * $y1 + ($f3 - $f2) * $s2}]
            lappend out [expr {exp($y)}]
        } elseif {$i0 > 0 && $i1 > 0} {
            set r [expr {log($i1 / $i0)}]
            lappend out [expr {$i0 * exp($f * $r)}]
        } else {
            lappend out [expr {$i0 + $f * ($i1 - $i0)}]
        }
    }
    return $out
}

# device::ids c vgs vds -- {id gm gds} of the curve c (device::iv) at
#   VGS and VDS (magnitudes; a negative VDS swaps drain and source): along
#   VDS a cubic through the table's points with their own gds (Hermite:
#   the model's derivative at each point, so the triode region's curve is
#   the model's between points 30 to 400 mV apart), along VGS a cubic in
#   log ID with the tables' gm/ID (gm linear along VDS between the
#   points); below the first VDS point straight to zero, past the last
#   straight on with its gds. A VGS off the sweep: linear in log ID.
proc device::ids {c vg vd} {
    if {$vd < 0} {
        lassign [ids $c [expr {$vg - $vd}] [expr {-$vd}]] i gm gd
        return [list [expr {-$i}] [expr {-$gm}] [expr {$gm + $gd}]]
    }
    # (The inner loop of every large-signal solution: written out, each
    # number from the same expression as a loop over the two VGS points.)
    lassign [dict get $c grid] vg0 dvg n vsh vds id gds gm
    set x [expr {($vg + $vsh - $vg0) / $dvg}]
    set k [expr {int(floor($x))}]
    if {$k < 0} { set k 0 } elseif {$k > $n - 2} { set k [expr {$n - 2}] }
    set k1 [expr {$k + 1}]
    set f [expr {$x - $k}]
    set last [expr {[llength $vds] - 1}]
    if {$vd <= [lindex $vds 0]} {
        set v0 [lindex $vds 0]
        set ra [lindex $id 0]; set rm [lindex $gm 0]
        set y [lindex $ra $k]
        set i0 [expr {$y * $vd / $v0}]; set g0 [expr {$y / $v0}]; set m0 [expr {[lindex $rm $k] * $vd / $v0}]
        set y [lindex $ra $k1]
        set i1 [expr {$y * $vd / $v0}]; set g1 [expr {$y / $v0}]; set m1 [expr {[lindex $rm $k1] * $vd / $v0}]
    } elseif {$vd >= [lindex $vds $last]} {
        set v0 [lindex $vds $last]
        set ra [lindex $id $last]; set rg [lindex $gds $last]; set rm [lindex $gm $last]
        set g0 [lindex $rg $k]
        set i0 [expr {[lindex $ra $k] + $g0 * ($vd - $v0)}]; set m0 [lindex $rm $k]
        set g1 [lindex $rg $k1]
        set i1 [expr {[lindex $ra $k1] + $g1 * ($vd - $v0)}]; set m1 [lindex $rm $k1]
    } else {
        lassign [Hermite $vds $vd] j s h h00 h10 h01 h11
        set s2 [expr {$s * $s}]
        set d00 [expr {(6*$s2 - 6*$s) / $h}]; set d10 [expr {3*$s2 - 4*$s + 1}]
        set d01 [expr {(-6*$s2 + 6*$s) / $h}]; set d11 [expr {3*$s2 - 2*$s}]
        lassign [lrange $id $j $j+1] ia ib
        lassign [lrange $gds $j $j+1] ga gb
        lassign [lrange $gm $j $j+1] ma mb
        lassign [lrange $ia $k $k1] ya0 ya1; lassign [lrange $ib $k $k1] yb0 yb1
        lassign [lrange $ga $k $k1] ga0 ga1; lassign [lrange $gb $k $k1] gb0 gb1
        lassign [lrange $ma $k $k1] ma0 ma1; lassign [lrange $mb $k $k1] mb0 mb1
        set i0 [expr {$h00 * $ya0 + $h10 * $ga0 + $h01 * $yb0 + $h11 * $gb0}]
        set g0 [expr {$d00 * $ya0 + $d10 * $ga0 + $d01 * $yb0 + $d11 * $gb0}]
        set m0 [expr {$ma0 + $s * ($mb0 - $ma0)}]
        set i1 [expr {$h00 * $ya1 + $h10 * $ga1 + $h01 * $yb1 + $h11 * $gb1}]
        set g1 [expr {$d00 * $ya1 + $d10 * $ga1 + $d01 * $yb1 + $d11 * $gb1}]
        set m1 [expr {$ma1 + $s * ($mb1 - $ma1)}]
    }
    if {$i0 > 0 && $i1 > 0 && $m0 > 0 && $m1 > 0 && $f >= 0 && $f <= 1} {
        # Along VGS a cubic in log ID through both points with their own
        # gm/ID (exact in weak inversion, where log ID is a line).
        set y0 [expr {log($i0)}]; set y1 [expr {log($i1)}]
        set s1 [expr {$m0 / $i0 * $dvg}]; set s2 [expr {$m1 / $i1 * $dvg}]
        set f2 [expr {$f * $f}]; set f3 [expr {$f2 * $f}]
        set y [expr {(2*$f3 - 3*$f2 + 1) * $y0 + ($f3 - 2*$f2 + $f) * $s1 + (-2*$f3 + 3*$f2) * $y1 + ($f3 - $f2) * $s2}]
        set dy [expr {((6*$f2 - 6*$f) * $y0 + (3*$f2 - 4*$f + 1) * $s1 + (-6*$f2 + 6*$f) * $y1 + (3*$f2 - 2*$f) * $s2) / $dvg}]
        set i [expr {exp($y)}]
        return [list $i [expr {$i * $dy}] [expr {$i * ((1 - $f) * $g0 / $i0 + $f * $g1 / $i1)}]]
    }
    if {$i0 > 0 && $i1 > 0} {
        set r [expr {log($i1 / $i0)}]
        set i [expr {$i0 * exp($f * $r)}]
        return [list $i [expr {$i * ((1 - $f) * $m0 / $i0 + $f * $m1 / $i1)}] [expr {$i * ((1 - $f) * $g0 / $i0 + $f * $g1 / $i1)}]]
    }
    return [list [expr {$i0 + $f * ($i1 - $i0)}] [expr {$m0 + $f * ($m1 - $m0)}] [expr {$g0 + $f * ($g1 - $g0)}]]
}
