# device.tcl -- device helpers every block shares: table points of a device
# (at a gm/ID, or at its current as sized), finger and grid rounding,
# resistor sizing, the kit's model and symbol names and xschem properties of
# a sized device, and the sizes file (read, write, print).
#
# A sizes dict: {block NAME devices {name {type T w W l L nf N ...} ...}
# bias {...} choices {...}}; w and l in um, c in F, r in ohm.

namespace eval device {
    namespace export at clamp fingers matched_fingers grid op res_size props model \
        write_sizes read_sizes table
    variable memo
    array set memo {}
}

# device::at dev corner temp l gmid vds -- the table point of a device at a
#   gm/ID (VSB 0), VDS clamped to the table; memoized.
proc device::at {dev corner temp l gmid vds} {
    variable memo
    set vds [clamp $vds]
    set k [list $dev $corner $temp $l $gmid $vds]
    if {![info exists memo($k)]} {
        set memo($k) [lut::lookup $dev $corner $temp $l $gmid $vds 0]
    }
    return $memo($k)
}

# device::clamp vds -- vds within the tables' VDS range.
proc device::clamp {vds} {
    set v [tech::get lut vds]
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
#   least the minimum.
#   The kit's model (tech file): R = rsh (l - dl)/weff + rhead, rhead =
#   rhead_ohm_um/(weff + rhead_w_um), weff = w - dw.
proc device::res_size {r {name R} {widths ""}} {
    set res [tech::get passives res_xhigh_po]
    set rsh [dict get $res rsh_ohm]
    if {$widths eq ""} { set widths [dict get $res widths_um] }
    foreach w $widths {
        set weff [expr {$w - [dict get $res dw_um]}]
        set rhead [expr {[dict get $res rhead_ohm_um] / ($weff + [dict get $res rhead_w_um])}]
        set l [expr {($r - $rhead) * $weff / $rsh + [dict get $res dl_um]}]
        if {$l >= [dict get $res min_l_um]} { break }
    }
    if {$l < [dict get $res min_l_um]} {
        util::die "$name [util::fmt $r 3] ohm is too small for res_xhigh_po" INFEASIBLE
    }
    return [list $w [grid $l]]
}

# device::op sizes name id corner temp vds -- a sized device's table point
#   at its current id, for its finger width (w/nf: see lut::Point): the
#   table's quantities plus gm, go, cgg, a (gate area, um2) and w.
proc device::op {sizes name id corner temp vds} {
    set d [dict get $sizes devices $name]
    set w [dict get $d w]
    set nf [expr {[dict exists $d nf] ? [dict get $d nf] : 1}]
    set r [lut::inverse [dict get $d type] $corner $temp [dict get $d l] \
        [expr {$id / $w}] [clamp $vds] 0 [expr {double($w) / $nf}]]
    dict set r gm [expr {[dict get $r gm_id] * $id}]
    dict set r go [expr {[dict get $r gm_id] * $id / [dict get $r gm_gds]}]
    dict set r cgg [expr {[dict get $r cgg_w] * $w}]
    dict set r a [expr {$w * [dict get $d l]}]
    dict set r w $w
    return $r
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
