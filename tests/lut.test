# lut.test -- gm/ID tables: agreement with direct simulation, physical
# sanity, and the error paths (bad tables, names, failing ngspice).
source [file join [file dirname [info script]] helpers.tcl]

# Every table (reused when up to date; about 40 s on 2 cores when not).
lut::characterize

# direct_job dev corner l vgs ?vds? ?tag? -- the run of a sized device (two
# 10 um fingers, the diffusion geometry the schematics give two fingers) in
# a deck of its own, op point and the AC gate current, as a job of
# ngspice::run_many: {name deck folder} (tag names the folder: several run
# at once). direct_read folder -- its dict id_w gm_id gm_gds ft once it ran.
proc direct_job {dev corner l vgs {vds 0.9} {tag ""}} {
    set model [tech::get devices $dev model]
    set s [expr {[tech::get devices $dev type] eq "n" ? 1 : -1}]
    set wd [testdir direct_${dev}_${corner}_$l$tag]
    set deck "* direct check\n.lib \"[tech::lib_path]\" $corner\n.temp 27\n"
    append deck "vg g 0 [expr {$s * $vgs}] ac 1\nvd d 0 [expr {$s * $vds}]\n"
    set e [tech::get diff_ext_um]
    set geo "ad=[expr {10 * $e}] as=[expr {2 * 10 * $e}] pd=[expr {2 * (10 + $e)}] ps=[expr {4 * (10 + $e)}] nrd=[expr {$e / 20}] nrs=[expr {$e / 20}]"
    append deck "vsense g gi 0\nxm d gi 0 0 $model w=20 l=$l nf=2 $geo\n"
    append deck ".control\nsave all @m.xm.m$model\[id\] @m.xm.m$model\[gm\] @m.xm.m$model\[gds\]\n"
    append deck "op\nwrdata op.txt @m.xm.m$model\[id\] @m.xm.m$model\[gm\] @m.xm.m$model\[gds\]\n"
    append deck "ac lin 1 1e6 1e6\nlet cg = abs(imag(i(vsense)))/(2*pi*1e6)\nwrdata cg.txt cg\n"
    append deck "echo adpole_done > done.flag\n.endc\n.end\n"
    return [list [file tail $wd] $deck $wd]
}
proc direct_read {wd} {
    set f [open [file join $wd op.txt]]; set op [lindex [split [string trim [read $f]] \n] end]; close $f
    set f [open [file join $wd cg.txt]]; set cg [lindex [split [string trim [read $f]] \n] end]; close $f
    lassign $op - id - gm - gds
    set cg [lindex $cg 1]
    set id [expr {abs($id)}]; set gm [expr {abs($gm)}]; set gds [expr {abs($gds)}]
    return [dict create id_w [expr {$id / 20.0}] gm_id [expr {$gm / $id}] \
        gm_gds [expr {$gm / $gds}] ft [expr {$gm / (2 * acos(-1) * $cg)}]]
}

# Agreement: ID/W and gm/ID within 3 %, gm/gds and fT within 5 %. The
# points' runs at once (and the planted case's below).
set tol {id_w 0.03 gm_id 0.03 gm_gds 0.05 ft 0.05}
set agree {}
set jobs {}
foreach dev {nfet_01v8 pfet_01v8} {
    foreach corner {tt ss} {
        foreach l {0.15 0.5 2} {
            foreach gmid {8 14} {
                set r [lut::lookup $dev $corner 27 $l $gmid]
                set job [direct_job $dev $corner $l [dict get $r vgs] 0.9 _$gmid]
                lappend jobs $job
                dict set agree $dev $corner $l $gmid [list $r [lindex $job 2]]
            }
        }
    }
}
set planted_r [lut::lookup nfet_01v8 ss 27 0.5 14]
set job [direct_job nfet_01v8 tt 0.5 [dict get $planted_r vgs] 0.9 _planted]
lappend jobs $job
set planted_wd [lindex $job 2]
ngspice::run_many $jobs
foreach dev {nfet_01v8 pfet_01v8} {
    foreach corner {tt ss} {
        foreach l {0.15 0.5 2} {
            foreach gmid {8 14} {
                lassign [dict get $agree $dev $corner $l $gmid] r wd
                set d [direct_read $wd]
                dict for {q t} $tol {
                    test lut-agree-$dev-$corner-$l-$gmid-$q \
                        "$dev $corner L=$l gm/ID=$gmid: table $q agrees with ngspice" \
                        -body [list dict get $d $q] \
                        -match rel -result [list [dict get $r $q] $t]
                }
            }
        }
    }
}

# The agreement check can fail: the ss table does not describe a tt device.
test lut-agree-planted {a table of the wrong corner fails the ID/W check} -body {
    set d [direct_read $planted_wd]
    expr {abs([dict get $d id_w] / [dict get $planted_r id_w] - 1) > 0.03}
} -result 1

# ---------------------------------------------------------------- capacitances

# Capacitance check: one netlist per corner, a device per check point (7 um,
# one finger, the schematics' diffusion geometry: not the table's 10 um),
# the model read with '.lib' as the benches do. Its AC currents give the
# capacitances directly: the drain driven, the gate current is Cgd and the
# bulk current Cdb; the source driven, Cgs and Csb. points: list of
# {dev l vgs vds}. Returns one dict per point: cgs_w cgd_w cdb_w csb_w (F/um).
proc direct_caps {corner points {w 7}} {
    set e [tech::get diff_ext_um]
    set geo "ad=[expr {$w * $e}] as=[expr {$w * $e}] pd=[expr {2 * ($w + $e)}] ps=[expr {2 * ($w + $e)}] nrd=[expr {$e / $w}] nrs=[expr {$e / $w}]"
    set deck "* capacitance check\n.lib \"[tech::lib_path]\" $corner\n.temp 27\n"
    set k 0
    foreach p $points {
        lassign $p dev l vgs vds
        set s [expr {[tech::get devices $dev type] eq "n" ? 1 : -1}]
        append deck "vg$k g$k 0 [expr {$s * $vgs}]\nvd$k d$k 0 [expr {$s * $vds}] ac 1\n"
        append deck "vs$k s$k 0 0\nvb$k b$k 0 0\n"
        append deck "xm$k d$k g$k s$k b$k [tech::get devices $dev model] w=$w l=$l nf=1 $geo\n"
        incr k
    }
    set f 1e6
    append deck ".control\nset wr_singlescale\nac lin 1 $f $f\n"
    set swap {}
    for {set i 0} {$i < $k} {incr i} {
        append deck "wrdata d$i.txt i(vg$i) i(vb$i)\n"
        append swap "alter vd$i ac = 0\nalter vs$i ac = 1\n"
    }
    append deck $swap "ac lin 1 $f $f\n"
    for {set i 0} {$i < $k} {incr i} { append deck "wrdata s$i.txt i(vg$i) i(vb$i)\n" }
    append deck "echo adpole_done > done.flag\n.endc\n.end\n"
    set wd [testdir direct_caps_$corner]
    ngspice::run $deck $wd caps
    set out {}
    for {set i 0} {$i < $k} {incr i} {
        set d {}
        foreach {file g b} [list d$i.txt cgd_w cdb_w s$i.txt cgs_w csb_w] {
            set h [open [file join $wd $file]]
            set r [lindex [split [string trim [read $h]] \n] end]
            close $h
            # Columns: frequency, then re and im of each current. A source's
            # current (into its + node) is minus the device terminal's: the
            # drain (source) driven, it is +j w Cgd (Cgs) at the gate and
            # +j w Cdb (Csb) at the bulk.
            dict set d $g [expr {[lindex $r 2] / (2 * acos(-1) * $f * $w)}]
            dict set d $b [expr {[lindex $r 4] / (2 * acos(-1) * $f * $w)}]
        }
        lappend out $d
    }
    return $out
}

# Capacitance matcher: -result {table reltol floor}: within reltol of the
# direct value, or within floor (F/um) of it (for a Cgd near zero).
proc capmatch {expected actual} {
    lassign $expected want tol floor
    if {![string is double -strict $actual]} { return 0 }
    return [expr {abs($want - $actual) <= max($tol * abs($actual), $floor)}]
}
customMatch cap capmatch

# Tolerance: 5 % (the op-point quantities leave out the source/drain series
# resistance, which the terminals see: up to 4.2 % on Cgs at L = 0.15 and
# gm/ID = 8), or 0.004 fF/um where the short pfet's Cgd is near zero (0.0085
# fF/um at L = 0.15, gm/ID = 8 in tt, 0.003 fF/um from the AC value; its
# Cgg is 2.7 fF/um).
set captol 0.05
set capfloor 4e-18
set capq {cgs_w cgd_w cdb_w csb_w}
set cappoints {}
foreach dev {nfet_01v8 pfet_01v8} {
    foreach l {0.15 0.5 2} {
        foreach gmid {8 14} { lappend cappoints [list $dev $l $gmid] }
    }
}
proc cap_lookups {corner} {
    set out {}
    foreach p $::cappoints {
        lassign $p dev l gmid
        lappend out [lut::lookup $dev $corner 27 $l $gmid 0.9]
    }
    return $out
}
proc cap_direct {corner tables} {
    set pts {}
    foreach p $::cappoints r $tables {
        lappend pts [list [lindex $p 0] [lindex $p 1] [dict get $r vgs] 0.9]
    }
    return [direct_caps $corner $pts]
}
set capdirect {}
foreach corner {tt ss} {
    set tables [cap_lookups $corner]
    set directs [cap_direct $corner $tables]
    dict set capdirect $corner $directs
    foreach p $cappoints r $tables d $directs {
        lassign $p dev l gmid
        foreach q $capq {
            test lut-cap-$dev-$corner-$l-$gmid-$q \
                "$dev $corner L=$l gm/ID=$gmid: table $q agrees with a 7 um device's AC currents" \
                -body [list dict get $d $q] -match cap \
                -result [list [dict get $r $q] $captol $capfloor]
        }
    }
}

# The check can fail: a copy of the tt tables with one column scaled by 1.25
# misses at every point (the same matcher, the same direct values) but where
# the column lies within the floor (the short pfet's Cgd at gm/ID = 8).
proc scaled_tables {col factor} {
    set b [testdir lut-scaled-$col]
    foreach dev {nfet_01v8 pfet_01v8} {
        set src [lut::table_path $dev tt 27]
        set dst [file join $b lut $dev tt_27.lut]
        file mkdir [file dirname $dst]
        set ci [lsearch -exact $lut::columns $col]
        set f [open $src]; set lines [split [read $f] \n]; close $f
        set out {}
        foreach line $lines {
            if {$line ne "" && ![string match #* $line]} {
                lset line $ci [expr {[lindex $line $ci] * $factor}]
            }
            lappend out $line
        }
        set f [open $dst w]; puts -nonewline $f [join $out \n]; close $f
    }
    return $b
}
# (tt's direct values, as the check above ran them.)
set ttdirect [dict get $capdirect tt]
foreach col {cgd_w cdb_w} {
    test lut-cap-planted-$col "a table copy with $col scaled by 1.25 fails the capacitance check at every point" -body {
        set env(ADPOLE_BUILD) [scaled_tables $col 1.25]
        lut::forget
        try {
            set pass {}
            foreach p $cappoints r [cap_lookups tt] d $ttdirect {
                if {[capmatch [list [dict get $r $col] $captol $capfloor] [dict get $d $col]]} {
                    lappend pass $p
                }
            }
        } finally { unset env(ADPOLE_BUILD); lut::forget }
        set pass
    } -result [dict get {cgd_w {{pfet_01v8 0.15 8}} cdb_w {}} $col]
}

# ---------------------------------------------------------------- narrow fingers

# A sized finger narrower than the table's lies in another W bin of the
# model: its operating point comes from the narrow tables, interpolated in
# 1/W between the bin edges. Checked against a deck of its own (one finger
# per point, the schematics' diffusion geometry) at widths inside the bins,
# off the VDS grid (0.3 and 0.7 V): ID/W and gm/ID within 2 %, gm/gds within
# 10 % (the monotone cubic along VDS between 0.25, 0.5, 0.9 and 1.5 V: 9 %
# for the 4 um nfet at L = 4 um and 0.3 V, where gds falls steeply out of
# triode; 2 % or better at the others).
proc direct_op {corner points} {
    set e [tech::get diff_ext_um]
    set deck "* narrow-finger check\n.lib \"[tech::lib_path]\" $corner\n.temp 27\n"
    set k 0
    set saves {}
    foreach p $points {
        lassign $p dev l w vgs vds
        set s [expr {[tech::get devices $dev type] eq "n" ? 1 : -1}]
        set model [tech::get devices $dev model]
        set geo "ad=[expr {$w * $e}] as=[expr {$w * $e}] pd=[expr {2 * ($w + $e)}] ps=[expr {2 * ($w + $e)}] nrd=[expr {$e / $w}] nrs=[expr {$e / $w}]"
        append deck "vg$k g$k 0 [expr {$s * $vgs}]\nvd$k d$k 0 [expr {$s * $vds}]\n"
        append deck "xm$k d$k g$k 0 0 $model w=$w l=$l nf=1 $geo\n"
        foreach q {id gm gds} { lappend saves "@m.xm$k.m$model\[$q\]" }
        incr k
    }
    append deck ".control\nsave [join $saves]\nop\nwrdata op.txt [join $saves]\n"
    append deck "echo adpole_done > done.flag\n.endc\n.end\n"
    set wd [testdir direct_op_$corner]
    ngspice::run $deck $wd op
    set f [open [file join $wd op.txt]]; set r [lindex [split [string trim [read $f]] \n] end]; close $f
    set out {}
    set i 1
    foreach p $points {
        lassign $p dev l w
        set id [expr {abs([lindex $r $i])}]; set gm [expr {abs([lindex $r $i+2])}]; set gds [expr {abs([lindex $r $i+4])}]
        lappend out [dict create id_w [expr {$id / $w}] gm_id [expr {$gm / $id}] gm_gds [expr {$gm / $gds}]]
        incr i 6
    }
    return $out
}
set narrowpoints {}
foreach dev {nfet_01v8 pfet_01v8} {
    foreach {l w} {0.5 0.5 0.5 2 4 4 1 8 0.25 3.5} {
        foreach {vgs vds} {0.75 0.3 0.9 0.7} { lappend narrowpoints [list $dev $l $w $vgs $vds] }
    }
}
set narrowdirect [direct_op tt $narrowpoints]
# narrow_misses points direct ?wf? -- the points whose lookup (at the
#   finger's width, or at wf for every point: "" is the table finger) misses
#   ngspice's: {dev l w vgs vds quantity table ngspice} each.
proc narrow_misses {points direct {wf -}} {
    set out {}
    foreach p $points d $direct {
        lassign $p dev l w vgs vds
        set r [lut::at_vgs $dev tt 27 $l $vgs $vds 0 [expr {$wf eq "-" ? $w : $wf}]]
        foreach {q tol} {id_w 0.02 gm_id 0.02 gm_gds 0.1} {
            if {abs([dict get $r $q] / [dict get $d $q] - 1) > $tol} {
                lappend out [list $dev $l $w $vgs $vds $q [util::fmt [dict get $r $q] 4] [util::fmt [dict get $d $q] 4]]
            }
        }
    }
    return $out
}

test lut-widths {a finger's place between the tables' widths, in 1/W: 2 um is three quarters of the way from 1 to 3; wider than the table finger or narrower than the narrowest, that table alone} -body {
    set n {0.42 0.55 1 3 5 7}
    list [lmap x [lut::Widths 2 $n 10] { format %.4g $x }] [lut::Widths 12 $n 10] [lut::Widths 0.3 $n 10]
} -result {{1 3 0.75} {10 10 0.0} {0.42 0.42 0.0}}

test lut-narrow-agree {a narrow finger's lookup agrees with ngspice (ID/W, gm/ID 2 %, gm/gds 10 %; 0.5 to 8 um, VDS off the grid)} -body {
    narrow_misses $narrowpoints $narrowdirect
} -result {}

test lut-narrow-planted-wide {the table finger's figures (10 um) miss the narrow fingers' (the check can fail)} -body {
    expr {[llength [narrow_misses $narrowpoints $narrowdirect ""]] >= 8}
} -result 1

test lut-narrow-planted-table {a 3 um table copy with ID/W scaled by 1.1 fails the check where it is used} -body {
    set b [testdir lut-narrow-scaled]
    foreach dev {nfet_01v8 pfet_01v8} {
        file mkdir [file join $b lut $dev]
        foreach f [glob -directory [file dirname [lut::table_path $dev tt 27]] tt_27*.lut] {
            set tail [file tail $f]
            set h [open $f]; set lines [split [read $h] \n]; close $h
            if {$tail eq "tt_27_w3.lut"} {
                set lines [lmap line $lines {
                    expr {$line eq "" || [string match #* $line] ? $line : [lreplace $line 4 4 [expr {[lindex $line 4] * 1.1}]]}
                }]
            }
            set h [open [file join $b lut $dev $tail] w]; puts -nonewline $h [join $lines \n]; close $h
        }
    }
    set env(ADPOLE_BUILD) $b
    lut::forget
    try {
        set miss [narrow_misses $narrowpoints $narrowdirect]
    } finally { unset env(ADPOLE_BUILD); lut::forget }
    # The 2 um finger (between 1 and 3), 3.5 and 4 (between 3 and 5) use
    # the 3 um table; the 0.5 and 8 um ones do not.
    lsort -unique -real [lmap m $miss { lindex $m 2 }]
} -result {2 3.5 4}

# ---------------------------------------------------------------- I-V tables

# The large-signal curves (lut::iv, device::iv, device::ids): a sized
# device's current and output conductance at its own VGS and VDS, down into
# triode, against a deck of the devices themselves (their fingers and the
# schematics' geometry, nf > 1 included) at VDS off the I-V grid. ID within
# 1 % (0.36 % seen: tt 27 C and sf -40 C, where the kit's threshold shift
# scales with the total width, tech::delvto), gds within 20 % (the cubic's
# slope between the grid's points: 3 to 15 % low in triode).
proc direct_iv {corner temp points} {
    set e [tech::get diff_ext_um]
    set deck "* I-V check\n.lib \"[tech::lib_path]\" $corner\n.temp $temp\n"
    set k 0
    set saves {}
    foreach p $points {
        lassign $p dev l w nf vgs vds
        set s [expr {[tech::get devices $dev type] eq "n" ? 1 : -1}]
        set model [tech::get devices $dev model]
        set wf [expr {double($w) / $nf}]
        set geo "ad=[expr {int(($nf + 1) / 2) * $wf * $e}] as=[expr {int(($nf + 2) / 2) * $wf * $e}] pd=[expr {2 * int(($nf + 1) / 2) * ($wf + $e)}] ps=[expr {2 * int(($nf + 2) / 2) * ($wf + $e)}] nrd=[expr {$e / $w}] nrs=[expr {$e / $w}]"
        append deck "vg$k g$k 0 [expr {$s * $vgs}]\nvd$k d$k 0 [expr {$s * $vds}]\n"
        append deck "xm$k d$k g$k 0 0 $model w=$w l=$l nf=$nf $geo\n"
        foreach q {id gds} { lappend saves "@m.xm$k.m$model\[$q\]" }
        incr k
    }
    append deck ".control\nsave [join $saves]\nop\nwrdata op.txt [join $saves]\n"
    append deck "echo adpole_done > done.flag\n.endc\n.end\n"
    set wd [testdir direct_iv_${corner}_$temp]
    ngspice::run $deck $wd op
    set f [open [file join $wd op.txt]]; set r [lindex [split [string trim [read $f]] \n] end]; close $f
    set out {}
    set i 1
    foreach p $points {
        lappend out [list [expr {abs([lindex $r $i])}] [expr {abs([lindex $r $i+2])}]]
        incr i 4
    }
    return $out
}
set ivpoints {}
foreach dev {nfet_01v8 pfet_01v8} {
    foreach {l w nf} {0.5 10 1  1 3 1  0.7 71.54 14  2.8 9.91 1  0.25 8.97 1  1.4 122.22 14} {
        foreach {vgs vds} {0.8 0.03 0.9 0.08 1.1 0.12 0.75 0.3 1.0 0.6} { lappend ivpoints [list $dev $l $w $nf $vgs $vds] }
    }
}
set ivdirect {}
foreach {c t} {tt 27 sf -40} { dict set ivdirect $c [direct_iv $c $t $ivpoints] }
# iv_misses corner temp ?edit? -- the points whose curve misses ngspice's
#   (ID 1 %, gds 20 %): {dev l w nf vgs vds quantity curve ngspice}; edit: a
#   command applied to each device's curve first (a planted fault).
proc iv_misses {corner temp {edit ""}} {
    set out {}
    foreach p $::ivpoints d [dict get $::ivdirect $corner] {
        lassign $p dev l w nf vgs vds
        set sizes [dict create devices [dict create X [dict create type $dev w $w l $l nf $nf]]]
        set c [device::iv $sizes X $corner $temp]
        if {$edit ne ""} { set c [{*}$edit $c] }
        lassign [device::ids $c $vgs $vds] i - g
        foreach q {id gds} m $d v [list $i $g] tol {0.01 0.2} {
            if {abs($v / $m - 1) > $tol} { lappend out [list $dev $l $w $nf $vgs $vds $q [util::fmt $v 4] [util::fmt $m 4]] }
        }
    }
    return $out
}

test lut-iv-agree {the devices' I-V curves agree with ngspice at tt 27 C and sf -40 C (ID 1 %, gds 20 %; triode to saturation, VDS off the grid, 3 to 122 um, nf up to 14)} -body {
    concat [iv_misses tt 27] [iv_misses sf -40]
} -result {}

test lut-iv-planted-corner {the tt curves for sf devices at -40 C miss (the check can fail)} -body {
    set n 0
    foreach p $ivpoints d [dict get $ivdirect sf] {
        lassign $p dev l w nf vgs vds
        set sizes [dict create devices [dict create X [dict create type $dev w $w l $l nf $nf]]]
        lassign [device::ids [device::iv $sizes X tt -40] $vgs $vds] i
        if {abs($i / [lindex $d 0] - 1) > 0.01} { incr n }
    }
    expr {$n >= 20}
} -result 1

test lut-iv-planted-delvto {without the kit's width-scaled threshold shift the 14-finger devices miss at sf (ID 2 to 3 % off)} -body {
    set miss [iv_misses sf -40 {apply {{c} { dict set c grid [lreplace [dict get $c grid] 3 3 0.0]; return $c }}}]
    lsort -unique [lmap m $miss { expr {[lindex $m 6] eq "id" ? [lindex $m 3] : [continue]} }]
} -result 14

test lut-delvto-kit {tech::delvto reads the kit's threshold shift: zero at tt, the pfet's sf shift -37 mV times its geometry factors, the sign of ss opposite to ff's} -body {
    list [tech::delvto pfet_01v8 tt 71.54 0.7] \
        [format %.5f [tech::delvto pfet_01v8 sf 71.54 0.7]] \
        [format %.5f [expr {-0.037 * (0.0230 * 8 / 0.7 + 0.9770) * (0.028 * 7 / 71.54 + 0.972) * (0.0005 * 56 / (71.54 * 0.7) + 0.9995)}]] \
        [expr {[tech::delvto nfet_01v8 ss 10 1] == -[tech::delvto nfet_01v8 ff 10 1] && [tech::delvto nfet_01v8 ss 10 1] > 0}]
} -result {0.0 -0.04472 -0.04472 1}

# ---------------------------------------------------------------- one process, every temperature

# The tables were built one process per corner share, the temperatures in
# turn ('option temp'). A run at 125 C alone gives the same table, and the
# temperature does reach the model (ID/W at 125 C is not the 27 C one).
test lut-temps-one-process {the 125 C table of a three-temperature run equals a 125 C run alone} -body {
    set b [testdir lut-temp-alone]
    set env(ADPOLE_BUILD) $b
    try { lut::characterize -corners ff -temps 125 } finally { unset env(ADPOLE_BUILD) }
    # The worst relative difference over every number of the two tables.
    set worst 0.0
    foreach p [list [lut::table_path nfet_01v8 ff 125] [file join $b lut nfet_01v8 ff_125.lut]] v {all alone} {
        set f [open $p]; set $v [lsearch -all -inline -not -glob [split [read $f] \n] #*]; close $f
    }
    if {[llength $all] != [llength $alone]} { return "[llength $all] rows against [llength $alone]" }
    foreach ra $all rb $alone {
        foreach a $ra b $rb {
            if {$a != $b} { set worst [expr {max($worst, abs($a - $b) / max(abs($a), abs($b)))}] }
        }
    }
    set worst
} -match rel -result {0 1e-5}

test lut-temps-differ {the temperature reaches the model: ID/W at 125 C differs from 27 C by over 10 %} -body {
    set a [dict get [lut::at_vgs nfet_01v8 ff 27 1 0.5] id_w]
    set b [dict get [lut::at_vgs nfet_01v8 ff 125 1 0.5] id_w]
    expr {abs($b / $a - 1) > 0.1}
} -result 1

# ---------------------------------------------------------------- the library section

# The decks hold the corner's section of the model library instead of
# '.lib': the same device gives the same operating point both ways, and the
# check tells two corners apart.
proc op_with {libtext} {
    set model [tech::get devices nfet_01v8 model]
    set m @m.xm.m$model
    set deck "* library check\n$libtext\n.temp 27\nvg g 0 0.7\nvd d 0 0.9\n"
    append deck "xm d g 0 0 $model w=10 l=0.5 nf=1\n"
    append deck ".control\nop\nwrdata op.txt $m\[id\] $m\[gm\] $m\[cgg\]\necho adpole_done > done.flag\n.endc\n.end\n"
    set wd [testdir lut-libsection-[util::hash_string $libtext]]
    ngspice::run $deck $wd op
    set f [open [file join $wd op.txt]]; set r [lindex [split [string trim [read $f]] \n] end]; close $f
    return [list [lindex $r 1] [lindex $r 3] [lindex $r 5]]
}
set oplib [op_with ".lib \"[tech::lib_path]\" tt"]
test lut-libsection {the tt section as the decks hold it gives the op point of '.lib ... tt'} -body {
    op_with [join [lut::LibSection tt] \n]
} -result $oplib
test lut-libsection-planted {the ss section does not} -body {
    expr {[op_with [join [lut::LibSection ss] \n]] eq $oplib}
} -result 0
test lut-libsection-missing {a corner the library does not hold is named} -body {
    lut::LibSection xx
} -returnCodes error -match glob -result {*sky130.lib.spice: no section 'xx'*}

# Interpolation between grid lengths lands between the neighbours.
test lut-interp-l {fT at L=0.7 lies between L=0.5 and L=1} -body {
    set a [dict get [lut::lookup nfet_01v8 tt 27 0.5 12] ft]
    set b [dict get [lut::lookup nfet_01v8 tt 27 0.7 12] ft]
    set c [dict get [lut::lookup nfet_01v8 tt 27 1 12] ft]
    expr {$a > $b && $b > $c}
} -result 1

test lut-inverse {the ID/W lookup inverts the gm/ID lookup} -body {
    set r [lut::lookup pfet_01v8 tt 27 1 12]
    dict get [lut::inverse pfet_01v8 tt 27 1 [dict get $r id_w]] gm_id
} -match rel -result {12 0.005}

# Physical sanity: gm/ID <= q/(n k T) with n >= 1, at every temperature held.
foreach dev {nfet_01v8 pfet_01v8} {
    foreach corner [tech::corners] {
        foreach temp [tech::temps] {
            test lut-gmid-limit-$dev-$corner-$temp "$dev $corner ${temp}C: gm/ID below q/kT" -body {
                set t [lut::load $dev $corner $temp]
                set lim [expr {$lut::q / ([tech::kB] * ($temp + 273.15))}]
                set worst 0
                foreach k [lut::curve_keys $t] {
                    foreach r [lut::curve_rows $t $k] { set worst [expr {max($worst, [lindex $r 5])}] }
                }
                expr {$worst > 0.5 * $lim && $worst <= $lim}
            } -result 1
        }
    }
}

foreach dev {nfet_01v8 pfet_01v8} {
    test lut-ft-falls-$dev "$dev: fT falls with L at gm/ID = 10" -body {
        set prev Inf
        set bad {}
        foreach l [tech::get lut l_um] {
            set ft [dict get [lut::lookup $dev tt 27 $l 10] ft]
            if {$ft >= $prev} { lappend bad $l }
            set prev $ft
        }
        set bad
    } -result {}
}

test lut-pfet-weak-warn {a pfet request in deep weak inversion is warned about} -body {
    dict get [lut::lookup pfet_01v8 tt 27 0.15 22] warning
} -match glob -result {*not physical in deep weak inversion*}

test lut-no-warn {a moderate-inversion request is not warned about} -body {
    dict get [lut::lookup pfet_01v8 tt 27 0.5 12] warning
} -result {}

# ---------------------------------------------------------------- errors

test lut-err-device {an unknown device is named} -body {
    adpole lut nfet_99 --l 1 --gmid 10
} -result {1 {adpole: unknown device 'nfet_99': known are nfet_01v8, pfet_01v8}}

test lut-err-corner {an unknown corner is named} -body {
    adpole lut nfet_01v8 --corner xx --l 1 --gmid 10
} -result {1 {adpole: unknown corner 'xx': known are tt, ss, ff, sf, fs}}

test lut-err-range {an unreachable gm/ID fails with the range} -body {
    adpole lut nfet_01v8 --l 1 --gmid 80
} -match glob -result {1 {adpole: gm_id = 80 is outside what the device reaches at nfet_01v8 L=1 *}}

test lut-err-l {a length outside the table fails} -body {
    adpole lut nfet_01v8 --l 20 --gmid 10
} -result {1 {adpole: L (um) = 20 is outside the table (0.15 to 8)}}

test lut-work-emptied {once the tables are written, the runs' folders under build/lut/work are gone (lut::characterize, run at this file's start)} -body {
    llength [glob -nocomplain -types d -directory [util::build_dir lut work] lut_*]
} -result 0

test lut-cli {the command line prints key=value lines} -body {
    lassign [adpole lut nfet_01v8 --corner tt --temp 27 --l 0.5 --gmid 15] code out
    list $code [regexp -line {^gm_id=15$} $out] [regexp -line {^ft=[0-9.e+]+$} $out] \
        [regexp -line {^gamma=} $out] [regexp -line {^kf_area=} $out]
} -result {0 1 1 1 1}

# The packed copy beside a table (<table>.parsed): one of another format
# (the lists of before), or damaged, is read from the table again and
# rewritten; the numbers are the table's. Each case damages the copy a
# first load wrote, in a build folder of its own; the iv cases an I-V
# table's (packed without the key's columns: its curves' keys are held by
# the CRC alone).
proc packed_case {how} {
    set wn [expr {[string match iv* $how] ? "iv" : ""}]
    set b [testdir lut-packed-$how]
    set dst [file join $b lut nfet_01v8 [file tail [lut::table_path nfet_01v8 tt 27 $wn]]]
    file mkdir [file dirname $dst]
    file copy [lut::table_path nfet_01v8 tt 27 $wn] $dst
    set fcols [expr {$wn eq "" ? $lut::columns : $lut::dccolumns}]
    set cols [expr {$wn eq "" ? $lut::columns : $lut::ivcolumns}]
    # What a reader sees: a point of the table, or an I-V curve.
    set probe [expr {$wn eq "" ? {lut::lookup nfet_01v8 tt 27 0.5 12 0.7} : {lut::iv nfet_01v8 tt 27 0.5}}]
    set ::env(ADPOLE_BUILD) $b
    lut::forget
    try {
        lut::load nfet_01v8 tt 27 $wn
        set f [open $dst.parsed rb]; set data [read $f]; close $f
        set n [string length $data]
        switch $how {
            lists     { set data [list [list [file size $dst] [file mtime $dst]] {} {{0.15 0.25 0} {{0.15 0.25 0 0}}}] }
            byte      { set data [string replace $data end-100 end-100 [binary format c [expr {([scan [string index $data end-100] %c] + 1) % 256}]]] }
            truncated { set data [string range $data 0 [expr {$n - 9}]] }
            index     { regsub {\{(\d+) 73\}} $data "{\\1 72}" data }
            stamp     { regsub {^(adpole packed 3\n\{)\d+} $data {\1 1} data }
            empty     { set data "" }
            ivkey     { if {![regsub {\{0\.15 0\.02 0\}} $data {{0.15 0.03 0}} data]} { error "no key to rename" } }
            ivbyte    { set data [string replace $data end-100 end-100 [binary format c [expr {([scan [string index $data end-100] %c] + 1) % 256}]]] }
        }
        set f [open $dst.parsed wb]; puts -nonewline $f $data; close $f
        set detected [catch {lut::ReadPacked $dst.parsed [list [file size $dst] [file mtime $dst]] $fcols $cols}]
        lut::forget
        set r [eval $probe]
        set again [catch {lut::ReadPacked $dst.parsed [list [file size $dst] [file mtime $dst]] $fcols $cols}]
    } finally { unset ::env(ADPOLE_BUILD); lut::forget }
    return [list $detected $again [expr {$r eq [eval $probe]}]]
}
foreach how {lists byte truncated index stamp empty ivkey ivbyte} {
    test lut-packed-$how "a .parsed copy damaged ($how) is detected, rebuilt from the table, and the numbers are the table's" -body {
        packed_case $how
    } -result {1 0 1}
}

test lut-packed-rows {the packed table holds the table file's numbers, row by row (a curve read back equals its lines)} -body {
    set p [lut::table_path pfet_01v8 ss 125 3]
    set f [open $p]; set lines [lsearch -all -inline -regexp [split [read $f] \n] {^0\.7 0\.5 0 }]; close $f
    set rows [lut::curve_rows [lut::load pfet_01v8 ss 125 3] {0.7 0.5 0}]
    list [llength $rows] [expr {[llength $lines] == [llength $rows]}] \
        [llength [lmap a [concat {*}$lines] b [concat {*}$rows] { expr {$a == $b ? [continue] : "$a $b"} }]]
} -result {73 1 0}

test lut-packed-iv-rows {an I-V table is packed with the columns lut::iv reads (ivcolumns), each the table file's number} -body {
    set p [lut::table_path nfet_01v8 ff -40 iv]
    set f [open $p]; set text [read $f]; close $f
    regexp -line {^# columns (.*)$} $text - fcols
    set t [lut::load nfet_01v8 ff -40 iv]
    set key [lindex [lut::curve_keys $t] end]
    set lines [lsearch -all -inline -regexp [split $text \n] "^[join $key { }] "]
    set rows [lut::curve_rows $t $key]
    set cis [lmap c $lut::ivcolumns { lsearch -exact $fcols $c }]
    set bad 0
    foreach l $lines r $rows {
        foreach c $cis v $r { if {[lindex $l $c] != $v} { incr bad } }
    }
    list [dict get $t columns] [expr {[llength $lines] == [llength $rows] && [llength $rows] > 10}] $bad
} -result [list $lut::ivcolumns 1 0]

# A copy of a good table, damaged, in a build folder of its own.
proc damaged {how} {
    set src [lut::table_path nfet_01v8 tt 27]
    set b [testdir lut-bad-$how]
    set dst [file join $b lut nfet_01v8 tt_27.lut]
    file mkdir [file dirname $dst]
    set f [open $src]; set text [read $f]; close $f
    switch $how {
        truncated { set text [string range $text 0 [expr {[string length $text] / 2}]] }
        malformed { regsub {\n0\.5 0\.9 0 0\.5 \S+} $text "\n0.5 0.9 0 0.5 abc" text }
        noend     { regsub {# end \d+\n$} $text "" text }
    }
    set f [open $dst w]; puts -nonewline $f $text; close $f
    return $b
}

foreach {how pat} {
    truncated {1 {adpole: */nfet_01v8/tt_27.lut:*: re-run adpole characterize --force}}
    malformed {1 {adpole: */nfet_01v8/tt_27.lut:*: 'abc' is not a number (a damaged table): re-run adpole characterize --force}}
    noend     {1 {adpole: */nfet_01v8/tt_27.lut: truncated table (no end line): re-run adpole characterize --force}}
} {
    test lut-err-$how "a $how table gives a clear error" -body {
        set env(ADPOLE_BUILD) [damaged $how]
        try { adpole lut nfet_01v8 --l 1 --gmid 10 } finally { unset env(ADPOLE_BUILD) }
    } -match glob -result $pat
}

# A failing ngspice (stand-ins on PATH): one line, no table left behind.
foreach {case pat} {
    fake-ngspice-fail   {1 {adpole: ngspice run 'lut_tt_27_p0' failed: ngspice exited with status 1 (run folder *)}}
    fake-ngspice-noconv {1 {adpole: ngspice run 'lut_tt_27_p0' failed: *no convergence}}
} {
    test lut-err-$case "characterize with $case fails cleanly" -body {
        set b [testdir lut-$case]
        set env(ADPOLE_BUILD) $b
        set oldpath $env(PATH)
        set env(PATH) [file join $::top tests cases $case]:$env(PATH)
        try {
            set r [adpole characterize --corners tt --temps 27]
        } finally {
            set env(PATH) $oldpath
            unset env(ADPOLE_BUILD)
        }
        list {*}$r [glob -nocomplain -directory $b -- lut/*/*.lut]
    } -match glob -result [concat $pat {{}}]
}

test lut-err-nongspice {no ngspice on PATH is named} -body {
    set oldpath $env(PATH)
    set env(PATH) /nonexistent
    try {
        list [catch {exec [info nameofexecutable] [file join $::top bin adpole] characterize 2>@1} m] $m
    } finally { set env(PATH) $oldpath }
} -match glob -result {1 {adpole: ngspice not found on PATH
child process exited abnormally}}

cleanupTests
