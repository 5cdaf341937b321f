# bench/reach.tcl ?--spec FILE? ?--sizes FILE? ?--out FILE? ?--analysis? --
# issue 23's designer rows of the op amp that a design may leave unmet:
# icmr_lo (the input range's bottom), icmr_hi (its top) and swing_hi (the
# output's top). The rows covered are those the design misses by the full
# model's worst over the spec's operating range (opamp7t::Dc at each
# condition; reach::Binding, reach::Missed); a row it meets is one line.
# For each row covered:
#   - an analysis of what any sizing within the spec's ranges
#     (opamp7t::Ranges) reaches at the row's binding condition, from the
#     tables (lut::lookup, lut::inverse, the I-V curves of device::iv and
#     device::ids) and the full model's DC walk (opamp7t::Dc, DcHold), each
#     figure with its equation. icmr_lo and icmr_hi are the two ends of one
#     window (reach::Window): each is bounded against the other's limit,
#     and the window's width (icmr_hi's limit less icmr_lo's) set beside
#     the widest the analysis allows;
#   - three attempts from the design's point (the sizes file's 'choices
#     point'): one or two choices changed, the currents kept, Cc sized
#     again for the design's phase-margin target (opamp7t::FromSizes,
#     opamp7t::Realize with pmt), written to build/reach/<attempt>/sizes.tcl
#     and simulated in ngspice by the tool's runner (bench::run) with the
#     benches dc, loopgain, cmrr and psrr at the row's binding condition
#     (for either end of the input range also the other end's) and tt 27 C
#     at the nominal supply; the design itself, as its sizes file holds
#     it, beside them as the reference.
# Writes blocks/opamp7t/reports/reach.md (--out), whole or not at all. The
# binding conditions are the full model's worst over the spec's operating
# range on the design. --analysis: the analyses alone, printed (and written
# to --out only where --out is given); no simulation. Bad input (a spec or
# sizes file that cannot be read, a sizes file without a point, a missing
# table, a choice outside its range) is one line and exit 1, before any
# simulation; a bench result that is not a finite number is an error, not
# a figure. Tables already built (never rebuilt here); ADPOLE_JOBS ngspice
# runs at once, one thread each.
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole
block::load opamp7t

namespace eval reach {
    # The benches each attempt runs: the DC bench (the swing and the input
    # range), the loop gain (A0, GB, PM, the supply current) and the
    # rejections (the rows the input range's top carries at -40 C).
    variable benches {dc loopgain cmrr psrr}
    # The rows this script may cover (a designer row the design misses by
    # the full model's worst over the operating range is covered; one it
    # meets is one line), in the report's order, with their sections'
    # titles.
    variable rows {icmr_lo icmr_hi swing_hi}
    variable titles {
        icmr_lo {the input range's bottom against its top}
        icmr_hi {the input range's top against its bottom}
        swing_hi {the output's top}
    }
    # The attempts from the design's point, per row: {label what moves}; a
    # move is var -> a value of its range, +N or -N (steps along its
    # range), max or min (its range's end), or 'least_vgs3' for the load's
    # gm/ID and L whose VGS is the least at the bottom's condition (the
    # window's analysis, reach::Window). Labels are unique (build/reach/
    # <label>).
    variable attempts {
        icmr_lo {
            {lo1 {the pair's gm/ID one step down its range (the input range shifted down: the bottom falls, and the top with it)} {g1 -1}}
            {lo2 {the load at the gm/ID and L of the least VGS3 over the ranges (the bottom's VGS3 term)} {g3 least_vgs3 l3 least_vgs3}}
            {lo3 {the sources two steps longer (the tail's output resistance: the bottom's criterion drifts less)} {l6 +2}}
        }
        icmr_hi {
            {hi1 {the pair's gm/ID one step up its range (its VSG1 falls: the input range shifted up, the top rises and the bottom with it)} {g1 +1}}
            {hi2 {the pair one step shorter (its VSG1 at the top's condition)} {l1 -1}}
            {hi3 {the sources' gm/ID one step up (the tail's VSD8: M8 deeper in weak inversion)} {g6 +1}}
        }
        swing_hi {
            {sw1 {the sources' gm/ID one step up (M6 deeper in weak inversion)} {g6 +1}}
            {sw2 {the load at its longest (the first stage's gain)} {l3 max}}
            {sw3 {the sources one step longer (M6's output resistance)} {l6 +1}}
        }
    }
    # The choices a point's variables stand for (opamp7t::Ranges).
    variable names {g1 gmid_pair l1 l_pair g3 gmid_load l3 l_load l5 l_drv l6 l_src g6 gmid_src rz rz}
}

# reach::Refuse msg -- bad input: one line on stderr, exit 1.
proc reach::Refuse {msg} {
    puts stderr "reach: $msg"
    exit 1
}

# reach::Ut temp -- the thermal voltage kT/q (V) at temp (C).
proc reach::Ut {temp} {
    return [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
}

# reach::Point s sizes path -- the design's point: the sizes file's
#   'choices point' without its Cc, with the phase margin its Cc gives at
#   the design corner (opamp7t::FromSizes: the target Realize sizes Cc
#   for). A file without a point, or a point missing a variable, is an
#   error naming the file.
proc reach::Point {s z path} {
    if {![dict exists $z choices point]} {
        util::die "$path: no 'point' in its choices (the design's free variables; 'adpole size' writes it)" BADSIZES
    }
    set x [dict get $z choices point]
    if {[catch {dict size $x}]} { util::die "$path: its choices' point is not a list of variables and values" BADSIZES }
    foreach v {g1 l1 g3 l3 l5 l6 g6 rz k m} {
        if {![dict exists $x $v]} { util::die "$path: its choices' point has no '$v'" BADSIZES }
        if {$v ne "rz" && ![string is double -strict [dict get $x $v]]} {
            util::die "$path: its choices' point gives $v '[dict get $x $v]', not a number" BADSIZES
        }
    }
    set pmt [dict get [opamp7t::FromSizes $s $z] pmt]
    return [dict replace [dict remove $x cc pmt] pmt $pmt]
}

# reach::Fields s sizes -- the DC bench's criteria, as its control script
#   takes them (opamp7t::elements dc): elim (V, the input error's move),
#   drop (the tail current's fall, a fraction of the sized tail current)
#   and vref (V, the output where the swing's walks start).
proc reach::Fields {s z} {
    set f [lindex [opamp7t::elements dc $s $z] 1]
    return [dict create elim [dict get $f ELIM] \
        drop [expr {[dict get $f IDROP] / [dict get $z bias itail]}] \
        vref [expr {[dict get $f SHMID] + [spec::param $s vcm]}]]
}

# reach::Binding s sizes -- each row of reach::rows at its worst over the
#   spec's operating range by the full model's DC walks (opamp7t::Dc) on
#   the design: row -> {cond value margin}. A figure that is not a finite
#   number is an error naming the row and the condition.
proc reach::Binding {s z} {
    variable rows
    set out {}
    foreach c [bench::conditions $s full] {
        set d [opamp7t::Dc $s $z {*}$c 1 $rows]
        foreach row $rows {
            set v [dict get $d $row]
            if {![string is double -strict $v] || [catch {expr {abs($v) < Inf}} fin] || !$fin} {
                util::die "the full model's $row at [join $c { }] is '$v', not a finite number" MODEL
            }
            set m [spec::margin [spec::row $s $row] $v]
            if {![dict exists $out $row] || $m < [dict get $out $row margin]} {
                dict set out $row [dict create cond $c value $v margin $m]
            }
        }
    }
    return $out
}

# reach::Missed s bind -- the rows of reach::rows (in that order) the
#   design misses: those whose worst figure (bind: Binding's, row -> {cond
#   value ...}) fails its spec row (spec::pass; a figure at the limit
#   passes, one that is not a number fails). A row without a figure in
#   bind is an error.
proc reach::Missed {s bind} {
    variable rows
    set out {}
    foreach row $rows {
        if {![dict exists $bind $row value]} { util::die "no worst figure of $row over the operating range" MODEL }
        if {![spec::pass [spec::row $s $row] [dict get $bind $row value]]} { lappend out $row }
    }
    return $out
}

# reach::Curve type l corner temp -- the I-V curve (device::iv) of one
#   table finger of type and length l (um): the device any choice of that
#   length draws, per finger.
proc reach::Curve {type l corner temp} {
    set z [dict create devices [dict create D [dict create type $type w [tech::get lut w_um] l $l nf 1]]]
    return [device::iv $z D $corner $temp]
}

# reach::Vdsl vdd -- the tables' VDS points up to vdd.
proc reach::Vdsl {vdd} {
    return [lmap v [dict get [tech::load] lut vds] { expr {$v <= $vdd ? $v : [continue]} }]
}

# reach::LoadVgs s cond -- the load's VGS (a diode at its current density
#   of the design corner, VDS = VGS) at cond for every gm/ID and L of the
#   ranges: a list of {vgs g3 l3} (the tables' reach only), least first.
proc reach::LoadVgs {s cond} {
    lassign $cond corner temp vdd
    set sp [opamp7t::Ranges $s]
    set dc [spec::choice $s corner]; set dt [spec::choice $s temp]
    set out {}
    foreach g [dict get $sp g3] {
        foreach l [dict get $sp l3] {
            # The density as Realize draws the load: at gm/ID g, VDS its VGS.
            if {[opamp7t::Reach {lut::lookup nfet_01v8 $dc $dt $l $g 0.7} d0]} { continue }
            if {[opamp7t::Reach {lut::lookup nfet_01v8 $dc $dt $l $g [device::clamp [dict get $d0 vgs]]} d0]} { continue }
            set iw [dict get $d0 id_w]
            if {[opamp7t::Reach {lut::inverse nfet_01v8 $corner $temp $l $iw 0.7} d]} { continue }
            if {[opamp7t::Reach {lut::inverse nfet_01v8 $corner $temp $l $iw [device::clamp [dict get $d vgs]]} d]} { continue }
            lappend out [list [dict get $d vgs] $g $l]
        }
    }
    if {![llength $out]} { util::die "the tables reach no load device of the ranges at [join $cond { }]" RANGE }
    return [lsort -real -index 0 $out]
}

# reach::DesignBottom s sizes cond -- the design's input range's bottom at
#   cond by the full model (opamp7t::Dc) and the first stage there (xin
#   walked down from vcm by DcHold, as Dc walks it): dict bottom, vsd1
#   (M1's VSD: the tail less the mirror's diode), vsg1 (the tail less
#   inn), vgs3 (the diode), e (the input error's move from vcm), i1 (M1's
#   current), i1ref (at vcm).
proc reach::DesignBottom {s z cond} {
    lassign $cond corner temp vdd
    set vcm [spec::param $s vcm]
    set ib [dict get $z bias ibias]
    set vb [ivsolve::vgs_at [device::iv $z M7 $corner $temp] $ib 0 0.8 1]
    set c [opamp7t::DcCurves $z $corner $temp $vdd $vb]
    set bottom [dict get [opamp7t::Dc $s $z $corner $temp $vdd 1 icmr_lo] icmr_lo]
    set x [list [expr {$vcm + 1.0}] 0.6 $vcm]
    set ref [opamp7t::DcHold $c $vcm -0.9 0 x]
    set n [expr {max(1, int(ceil(($vcm - $bottom) / 0.05)))}]
    for {set k 1} {$k <= $n} {incr k} {
        set v [expr {$k == $n ? $bottom : $vcm - 0.05 * $k}]
        set r [opamp7t::DcHold $c $v -0.9 0 x]
    }
    set vt [dict get $r vt]; set v1 [dict get $r v1]
    return [dict create bottom $bottom vsd1 [expr {$vt - $v1}] vsg1 [expr {$vt - [lindex $x 2]}] \
        vgs3 $v1 e [expr {[dict get $r e] - [dict get $ref e]}] i1 [dict get $r i1] i1ref [dict get $ref i1]]
}

# reach::Window s sizes bind -- the input range's window, its two ends
#   bound each against the other (bind: reach::Binding; the bottom at
#   icmr_lo's binding condition, the top at icmr_hi's). The top is VDD -
#   VSD8 - VSG1(top's condition), the pair at (1 - drop) of its current
#   (the DC bench's criterion) and VSD8 at least Ut ln(1/drop) (weak
#   inversion's I = Isat (1 - exp(-VSD/Ut)), the least any tail needs);
#   the bottom is VGS3 + VSD1 - VSG1(bottom's condition), the same pair
#   device at the same current density (W, L and current), M1 at VSD1 (its
#   VSG from its I-V curve there) and VGS3 the least over the load's
#   ranges: bottom = top - [VDD - VSD8 - VGS3 - VSD1 - dVSG1]. Every pair
#   choice (gm/ID, L, and the VDS its density is taken at) with its top
#   (cands); VSD1 is the design's at its own bottom's criterion
#   (DesignBottom), and each choice's bottom there (Bottom). Returns a dict
#   of every figure; IcmrLo and IcmrHi read it each way.
proc reach::Window {s z bind} {
    set sp [opamp7t::Ranges $s]
    set dc [spec::choice $s corner]; set dt [spec::choice $s temp]
    set cb [dict get $bind icmr_lo cond]
    set ct [dict get $bind icmr_hi cond]
    lassign $cb corb tmpb vddb
    lassign $ct cort tmpt vddt
    set lhi [spec::limit $s icmr_hi]
    set llo [spec::limit $s icmr_lo]
    set fl [Fields $s $z]
    set drop [dict get $fl drop]
    set ut [Ut $tmpt]
    set vsd8 [expr {$ut * log(1 / $drop)}]
    set loads [LoadVgs $s $cb]
    lassign [lindex $loads 0] vgs3 g3min l3min
    set des [DesignBottom $s $z $cb]
    # Every pair choice at its density as Realize draws it (at the design
    # corner, gm/ID g at VDS vcm + VSG1 - VGS3, the load's VGS there: its
    # least and its greatest over the load's ranges), and the top's VSG at
    # (1 - drop) of that density (the least over the tables' VDS: its most
    # favourable).
    set vcm [spec::param $s vcm]
    set g3d [lmap v [LoadVgs $s [list $dc $dt [spec::param $s vdd]]] { lindex $v 0 }]
    set g3d [lsort -real -unique [list [lindex $g3d 0] [lindex $g3d end]]]
    set cands {}
    foreach g [dict get $sp g1] {
        foreach l [dict get $sp l1] {
            if {[opamp7t::Reach {lut::lookup pfet_01v8 $dc $dt $l $g 0.7} p0]} { continue }
            foreach vg3 $g3d {
                set vd [device::clamp [expr {$vcm + [dict get $p0 vgs] - $vg3}]]
                if {[opamp7t::Reach {lut::lookup pfet_01v8 $dc $dt $l $g $vd} d0]} { continue }
                set iw [dict get $d0 id_w]
                set vsgt Inf
                foreach v [Vdsl $vddt] {
                    if {[opamp7t::Reach {lut::inverse pfet_01v8 $cort $tmpt $l [expr {(1 - $drop) * $iw}] $v} d]} { continue }
                    set vsgt [expr {min($vsgt, [dict get $d vgs])}]
                }
                if {$vsgt == Inf} { continue }
                set topv [expr {$vddt - $vsd8 - $vsgt}]
                lappend cands [dict create g1 $g l1 $l vds $vd id_w $iw vsgt $vsgt top $topv]
            }
        }
    }
    if {![llength $cands]} { util::die "the tables reach no pair device of the ranges at [join $ct { }]" RANGE }
    set vsd1 [dict get $des vsd1]
    set cands [lmap c $cands { Bottom $c $vsd1 $cb $vgs3 }]
    # The widest window (top - bottom) over every choice at the design's
    # VSD1: the least dVSG1 (the first of equals).
    set wide ""
    foreach c $cands {
        if {$wide eq "" || [dict get $c top] - [dict get $c bottom] > [dict get $wide top] - [dict get $wide bottom]} { set wide $c }
    }
    return [dict create cb $cb ct $ct lhi $lhi llo $llo drop $drop elim [dict get $fl elim] ut $ut vsd8 $vsd8 vgs3 $vgs3 \
        g3 $g3min l3 $l3min loads $loads design $des top_design [DesignInTop $s $z $ct] ncand [llength $cands] \
        topmax [tcl::mathfunc::max {*}[lmap c $cands { dict get $c top }]] \
        bottommin [tcl::mathfunc::min {*}[lmap c $cands { dict get $c bottom }]] \
        need [expr {$lhi - $llo}] wide $wide both [llength [lmap c $cands { expr {[dict get $c top] >= $lhi && [dict get $c bottom] <= $llo ? 1 : [continue]} }]] \
        cands $cands]
}

# reach::IcmrLo w -- the input range's bottom that no sizing within the
#   ranges beats while its top reaches icmr_hi's limit at the top's binding
#   condition (w: reach::Window). A pair choice is admissible where its top
#   reaches the limit; the bound is the least bottom over the admissible
#   ones at the design's VSD1; vsd1_star is the VSD1 at which the bound
#   meets icmr_lo's limit. Returns w (less its choices) with those figures.
proc reach::IcmrLo {w} {
    set cb [dict get $w cb]; set vgs3 [dict get $w vgs3]
    set lhi [dict get $w lhi]; set llo [dict get $w llo]
    set adm [lmap c [dict get $w cands] { expr {[dict get $c top] >= $lhi ? $c : [continue]} }]
    set out [dict merge [dict remove $w cands] [dict create nadm [llength $adm]]]
    if {![llength $adm]} { return $out }
    set vsd1 [dict get $w design vsd1]
    set b [Least $adm $vsd1 $cb $vgs3]
    dict set out bound $b
    # The least dVSG over the admissible choices (at the design's VSD1).
    dict set out dvsg_min [tcl::mathfunc::min {*}[lmap c $adm { dict get $c dvsg }]]
    # Per pair length, the admissible choice with the least bottom.
    set perl {}
    foreach l [lsort -real -unique [lmap c $adm { dict get $c l1 }]] {
        dict set perl $l [Least [lmap c $adm { expr {[dict get $c l1] == $l ? $c : [continue]} }] $vsd1 $cb $vgs3]
    }
    dict set out perl $perl
    # The VSD1 where the bound meets the limit: the bound rises with VSD1
    # (VSD1 itself, and VSG1 falls as M1 leaves triode); bisection.
    set f [list apply {{adm cb vgs3 llo v} {
        expr {[dict get [reach::Least $adm $v $cb $vgs3] bottom] > $llo}
    }} $adm $cb $vgs3 $llo]
    dict set out vsd1_star [Star $f]
    return $out
}

# reach::IcmrHi w -- the input range's top that no sizing within the ranges
#   beats while its bottom meets icmr_lo's limit at the bottom's binding
#   condition, M1 at the design's VSD1 there (w: reach::Window; the same
#   analysis as IcmrLo's, read the other way). A pair choice is admissible
#   where its bottom meets the limit; the bound is the highest top over
#   the admissible ones; proved where it lies under icmr_hi's limit (a
#   proof about the pair of rows, at the design's VSD1); alone where no
#   choice's top reaches the limit at all (icmr_hi alone, at any VSD1);
#   vsd1_star is the VSD1 at which the bound meets icmr_hi's limit.
#   Returns w (less its choices) with those figures.
proc reach::IcmrHi {w} {
    set cb [dict get $w cb]; set vgs3 [dict get $w vgs3]
    set lhi [dict get $w lhi]; set llo [dict get $w llo]
    set adm [lmap c [dict get $w cands] { expr {[dict get $c bottom] <= $llo ? $c : [continue]} }]
    set out [dict merge [dict remove $w cands] [dict create nadm [llength $adm] \
        alone [expr {[dict get $w topmax] < $lhi}]]]
    set f [list apply {{cands cb vgs3 llo lhi v} {
        expr {[reach::Highest $cands $v $cb $vgs3 $llo] < $lhi}
    }} [dict get $w cands] $cb $vgs3 $llo $lhi]
    dict set out vsd1_star [Star $f]
    if {![llength $adm]} { dict set out proved 1; return $out }
    set b [lindex $adm 0]
    foreach c $adm { if {[dict get $c top] > [dict get $b top]} { set b $c } }
    dict set out bound $b
    dict set out proved [expr {[dict get $b top] < $lhi}]
    # Per pair length, the admissible choice with the highest top.
    set perl {}
    foreach c $adm {
        set l [dict get $c l1]
        if {![dict exists $perl $l] || [dict get $c top] > [dict get $perl $l top]} { dict set perl $l $c }
    }
    dict set out perl [lsort -real -stride 2 -index 0 $perl]
    return $out
}

# reach::Highest cands vsd1 cond vgs3 llo -- the highest top (V) of the
#   choices cands (Window's) whose bottom at cond, M1 at VSD vsd1, meets
#   llo; -Inf where none does.
proc reach::Highest {cands vsd1 cond vgs3 llo} {
    set t -Inf
    foreach c $cands {
        if {[dict get $c top] <= $t} { continue }
        if {[dict get [Bottom $c $vsd1 $cond $vgs3] bottom] <= $llo} { set t [dict get $c top] }
    }
    return $t
}

# reach::Star f -- the VSD1 (V) in 5 to 600 mV at which the analysis turns
#   from meeting a limit to missing it (f: a command taking VSD1, true
#   where the bound lies past the limit; it rises with VSD1): {at v},
#   {below 0.005} (past for every VSD1 down to 5 mV) or {above 0.6}
#   (inside up to 600 mV). Bisection, 30 steps.
proc reach::Star {f} {
    set lo 0.005; set hi 0.6
    if {[{*}$f $lo]} { return [list below $lo] }
    if {![{*}$f $hi]} { return [list above $hi] }
    for {set k 0} {$k < 30} {incr k} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[{*}$f $mid]} { set hi $mid } else { set lo $mid }
    }
    return [list at [expr {0.5 * ($lo + $hi)}]]
}

# reach::DesignInTop s sizes cond -- the design's input range's top at
#   cond by the full model (opamp7t::Dc) and the first stage there (xin
#   walked up from the top's reference, icmr_ref, by DcHold, as Dc walks
#   it): dict top, vsd8 (the tail's VSD), vsg1 (the tail less inn) and q8
#   (the tail's current there over its current at the reference).
proc reach::DesignInTop {s z cond} {
    lassign $cond corner temp vdd
    set vcm [spec::param $s vcm]
    set ib [dict get $z bias ibias]
    set vb [ivsolve::vgs_at [device::iv $z M7 $corner $temp] $ib 0 0.8 1]
    set c [opamp7t::DcCurves $z $corner $temp $vdd $vb]
    set top [dict get [opamp7t::Dc $s $z $corner $temp $vdd 1 icmr_hi] icmr_hi]
    set x [list [expr {$vcm + 1.0}] 0.6 $vcm]
    opamp7t::DcHold $c $vcm -0.9 0 x
    set icref [opamp7t::IcmrRef $s]
    set ref [opamp7t::DcHold $c $icref -0.9 0 x]
    set n [expr {max(1, int(ceil(abs($top - $icref) / 0.05)))}]
    set r $ref
    for {set k 1} {$k <= $n} {incr k} {
        set v [expr {$k == $n ? $top : $icref + 0.05 * $k * ($top >= $icref ? 1 : -1)}]
        set r [opamp7t::DcHold $c $v -0.9 0 x]
    }
    set vt [dict get $r vt]
    return [dict create top $top vsd8 [expr {$vdd - $vt}] vsg1 [expr {$vt - [lindex $x 2]}] \
        q8 [expr {[dict get $r i8] / [dict get $ref i8]}]]
}

# reach::Bottom c vsd1 cond vgs3 -- the bottom (V) of an admissible pair
#   choice c (IcmrLo's) at cond with M1 at VSD vsd1 and the load's VGS
#   vgs3: c with bottom, vsgb (M1's VSG from its I-V curve at its density
#   and vsd1) and dvsg (the top's VSG less it).
proc reach::Bottom {c vsd1 cond vgs3} {
    lassign $cond corner temp
    set cv [Curve pfet_01v8 [dict get $c l1] $corner $temp]
    set vsgb [ivsolve::vgs_at $cv [expr {[dict get $c id_w] * [tech::get lut w_um]}] $vsd1 0.7]
    return [dict merge $c [dict create bottom [expr {$vgs3 + $vsd1 - $vsgb}] vsgb $vsgb \
        dvsg [expr {[dict get $c vsgt] - $vsgb}]]]
}

# reach::Least cands vsd1 cond vgs3 -- the choice of cands with the least
#   bottom (Bottom; the first of equals).
proc reach::Least {cands vsd1 cond vgs3} {
    set best ""
    foreach c $cands {
        set b [Bottom $c $vsd1 $cond $vgs3]
        if {$best eq "" || [dict get $b bottom] < [dict get $best bottom]} { set best $b }
    }
    return $best
}

# reach::DesignTop s sizes cond vtop -- the design's output walked from the
#   DC bench's reference (0.9 V) to vtop by the full model (xout: DcOut in
#   10 mV steps, as Dc walks it): dict e (the input error's move), dv2
#   (n2's move, down), q6 (M6's current at vtop over its current at the
#   reference) and a1 (n2's move over the input error's: the first stage's
#   gain there).
proc reach::DesignTop {s z cond vtop vref} {
    lassign $cond corner temp vdd
    set vcm [spec::param $s vcm]
    set ib [dict get $z bias ibias]
    set vb [ivsolve::vgs_at [device::iv $z M7 $corner $temp] $ib 0 0.8 1]
    set c [opamp7t::DcCurves $z $corner $temp $vdd $vb]
    set x [list [expr {$vcm + 1.0}] 0.6 $vcm]
    set ref [opamp7t::DcOut $c $vcm $vref x]
    set n [expr {max(1, int(ceil(($vtop - $vref) / 0.01)))}]
    for {set k 1} {$k <= $n} {incr k} {
        set v [expr {$k == $n ? $vtop : $vref + 0.01 * $k}]
        set r [opamp7t::DcOut $c $vcm $v x]
    }
    set i6a [lindex [device::ids [dict get $c M6] $vb [expr {$vdd - $vref}]] 0]
    set i6b [lindex [device::ids [dict get $c M6] $vb [expr {$vdd - $vtop}]] 0]
    set de [expr {[dict get $r e] - [dict get $ref e]}]
    set dv2 [expr {[dict get $ref v2] - [dict get $r v2]}]
    return [dict create e $de dv2 $dv2 q6 [expr {$i6b / $i6a}] a1 [expr {abs($de) > 0 ? abs($dv2 / $de) : Inf}]]
}

# reach::SwingHi s sizes bind -- the least input error any sizing within
#   the ranges moves by (from its value with the output at the DC bench's
#   reference, 0.9 V) when the output reaches swing_hi's limit at the row's
#   binding condition. M6 at its bias (the diode M7's VSG at ibias, one
#   finger at the density of its gm/ID and L) keeps q6 = I6(VDD - limit) /
#   I6(VDD - 0.9) of its current (its I-V curve: the triode and the
#   channel-length modulation), the greatest over the sources' choices; M5
#   (at its density of the load's VGS, as Realize draws it) must carry q6
#   of its current at the limit instead of all of it at 0.9 V, which
#   lowers n2 by dV2 (M5's I-V curve, its own channel-length modulation
#   included), the least over its lengths and the loads' VGS; the first
#   stage turns dV2 into the input error dV2/A1, A1 = gm1/(gds2 + gds4) at
#   most 1/(1/(gm/gds)1 + (gds/ID)3/(gm/ID)1) with each at its most
#   favourable over the ranges and the tables' VDS. The row is out of reach
#   where that error exceeds the criterion. Returns a dict of every figure.
proc reach::SwingHi {s z bind} {
    set sp [opamp7t::Ranges $s]
    set dc [spec::choice $s corner]; set dt [spec::choice $s temp]
    set cs [dict get $bind swing_hi cond]
    lassign $cs cor tmp vdd
    set lim [spec::limit $s swing_hi]
    set vcm [spec::param $s vcm]
    set fl [Fields $s $z]
    set elim [dict get $fl elim]
    set vref [dict get $fl vref]
    set ut [Ut $tmp]
    set vsdt [expr {$vdd - $lim}]
    set vsdr [expr {$vdd - $vref}]
    set wt [tech::get lut w_um]
    # M6: the sources' choices.
    set q6 0.0; set at6 {}
    foreach g [dict get $sp g6] {
        foreach l [dict get $sp l6] {
            if {[opamp7t::Reach {lut::lookup pfet_01v8 $dc $dt $l $g 0.9} d0]} { continue }
            set cv [Curve pfet_01v8 $l $cor $tmp]
            set i0 [expr {[dict get $d0 id_w] * $wt}]
            set vsg [ivsolve::vgs_at $cv $i0 0 0.8 1]
            set ia [lindex [device::ids $cv $vsg $vsdr] 0]
            set ib [lindex [device::ids $cv $vsg $vsdt] 0]
            set q [expr {$ib / $ia}]
            if {$q > $q6} { set q6 $q; set at6 [list $g $l $vsg] }
        }
    }
    if {$q6 == 0} { util::die "the tables reach no source device of the ranges at [join $cs { }]" RANGE }
    # M5 at the load's VGS of each load choice (design corner), each length.
    set dv2 Inf; set at5 {}
    foreach lv [LoadVgs $s [list $dc $dt [spec::param $s vdd]]] {
        lassign $lv vg3 g3 l3
        foreach l [dict get $sp l5] {
            if {[opamp7t::Reach {lut::at_vgs nfet_01v8 $dc $dt $l $vg3 [device::clamp $vcm]} d5]} { continue }
            set cv [Curve nfet_01v8 $l $cor $tmp]
            set i5 [expr {[dict get $d5 id_w] * $wt}]
            set va [ivsolve::vgs_at $cv $i5 $vref 0.7]
            set vb [ivsolve::vgs_at $cv [expr {$q6 * $i5}] $lim $va]
            set vc [ivsolve::vgs_at $cv $i5 $lim $va]
            if {$va - $vb < $dv2} {
                set dv2 [expr {$va - $vb}]
                set at5 [dict create l5 $l g3 $g3 l3 $l3 vgs3 $vg3 gmid5 [dict get $d5 gm_id] clm [expr {$va - $vc}] m6 [expr {$vc - $vb}]]
            }
        }
    }
    if {$dv2 == Inf} { util::die "the tables reach no driver device of the ranges at [join $cs { }]" RANGE }
    # The first stage's gain: the pair's highest gm/gds and gm/ID, the
    # load's least gds/ID, at the condition (each at its design-corner
    # density), over the tables' VDS.
    set a1 0.0; set g1 0.0; set lam3 Inf
    foreach g [dict get $sp g1] {
        foreach l [dict get $sp l1] {
            foreach v [Vdsl $vdd] {
                if {[opamp7t::Reach {lut::lookup pfet_01v8 $dc $dt $l $g $v} d0]} { continue }
                if {[opamp7t::Reach {lut::inverse pfet_01v8 $cor $tmp $l [dict get $d0 id_w] $v} d]} { continue }
                set a1 [expr {max($a1, [dict get $d gm_gds])}]
                set g1 [expr {max($g1, [dict get $d gm_id])}]
            }
        }
    }
    foreach g [dict get $sp g3] {
        foreach l [dict get $sp l3] {
            foreach v [Vdsl $vdd] {
                if {[opamp7t::Reach {lut::lookup nfet_01v8 $dc $dt $l $g $v} d0]} { continue }
                if {[opamp7t::Reach {lut::inverse nfet_01v8 $cor $tmp $l [dict get $d0 id_w] $v} d]} { continue }
                set lam3 [expr {min($lam3, [dict get $d gds_id])}]
            }
        }
    }
    if {$a1 == 0 || $lam3 == Inf} { util::die "the tables reach no first-stage device of the ranges at [join $cs { }]" RANGE }
    set gain [expr {1.0 / (1.0 / $a1 + $lam3 / $g1)}]
    set e [expr {$dv2 / $gain}]
    set a0 [opamp7t::Bounds $s a0 {*}$cs]
    return [dict create cs $cs lim $lim vref $vref elim $elim ut $ut vsdt $vsdt vsdr $vsdr \
        wi [expr {1 - exp(-$vsdt / $ut)}] q6 $q6 at6 $at6 dv2 $dv2 at5 $at5 a1 $a1 g1 $g1 lam3 $lam3 \
        gain $gain e $e proved [expr {$e > $elim}] a0 [dict get $a0 value] \
        drift [expr {($lim - $vref) / pow(10, [dict get $a0 value] / 20.0)}] \
        design [DesignTop $s $z $cs $lim $vref]]
}

# reach::Move s x moves w -- the point x with an attempt's moves applied
#   (var -> how, see the attempts' table; w: the window's analysis,
#   reach::Window, whose least-VGS3 load 'least_vgs3' takes, "" where it
#   was not run): {point text}. A value outside its range, or a step past
#   its end, is an error.
proc reach::Move {s x moves w} {
    variable names
    set sp [opamp7t::Ranges $s]
    set text {}
    dict for {v how} $moves {
        set vals [dict get $sp $v]
        set now [dict get $x $v]
        if {$how eq "least_vgs3"} {
            if {$w eq ""} { util::die "$v least_vgs3: the window's analysis was not run" RANGE }
            set to [dict get $w [expr {$v eq "g3" ? "g3" : "l3"}]]
        } elseif {$how in {max min}} {
            set to [lindex $vals [expr {$how eq "max" ? "end" : 0}]]
        } elseif {[regexp {^[+-]\d+$} $how]} {
            set i [lsearch -real $vals $now]
            if {$i < 0} { util::die "the point's $v [util::fmt $now] is not in its range ([join $vals {, }]): no step along it" RANGE }
            set j [expr {$i + $how}]
            if {$j < 0 || $j >= [llength $vals]} { util::die "$v [util::fmt $now] has no value $how steps along its range ([join $vals {, }])" RANGE }
            set to [lindex $vals $j]
        } else {
            if {[lsearch -real $vals $how] < 0} { util::die "$v $how is not in its range ([join $vals {, }])" RANGE }
            set to $how
        }
        dict set x $v $to
        lappend text [expr {$to == $now ? "[dict get $names $v] [util::fmt $now] (kept)" : "[dict get $names $v] [util::fmt $now] -> [util::fmt $to]"}]
    }
    return [list $x [join $text {, }]]
}

# reach::Collect s work conds benches -- the figures of the runs the tool's
#   runner wrote under work (bench::run's run/<bench>_<cond> folders): cond
#   -> row -> value in the row's unit, for every row the benches measure.
#   Each bench's results.txt is read (bench::read_results) and
#   post-processed as the runner does (the block's post); a figure missing,
#   not a number or not finite (a failed measurement, nan, inf) is an error
#   naming the file and the row, never a figure. The one failed measurement
#   passed on is the DC bench's 'no crossing' (its window reached the
#   sweep's end: the limit lies past it), as the value "no crossing".
proc reach::Collect {s work conds benches} {
    set block [dict get $s block]
    set out {}
    foreach c $conds {
        foreach b $benches {
            set dir [file join $work run [bench::RunName $b $c]]
            set path [file join $dir results.txt]
            set r [bench::read_results $path]
            if {[block::has $block post]} { set r [block::call $block post $b $dir $r] }
            dict for {row kv} [block::bench_rows $block $b] {
                if {![dict exists $s row,$row]} { continue }
                lassign $kv key scale
                if {![dict exists $r $key]} { util::die "$path: no '$key' (row $row)" NGSPICE }
                set v [dict get $r $key]
                # The DC bench's window that reaches its sweep's end without
                # the criterion (opamp7t::DcLimits): the limit lies past the
                # end, a failed measurement the datasheet shows as such.
                if {$b eq "dc" && $v eq "no crossing"} { dict set out $c $row $v; continue }
                if {![string is double -strict $v] || [catch {expr {abs($v) < Inf}} fin] || !$fin} {
                    util::die "$path: row $row: '$key' is '$v', not a finite number: no figure" NGSPICE
                }
                dict set out $c $row [expr {$v * $scale}]
            }
        }
    }
    return $out
}

# reach::Simulate s sizes work conds -- the benches at conds by the tool's
#   runner (every run simulated afresh), the figures read back (Collect):
#   dict meas (cond -> row -> ngspice's figure) and pred (cond -> row ->
#   the full model's, as the runner predicts it).
proc reach::Simulate {s z work conds} {
    variable benches
    set runs [bench::run $s $z $work [dict create benches $benches conditions $conds fresh 1]]
    set pred {}
    foreach r $runs {
        dict set pred [list [dict get $r corner] [dict get $r temp] [dict get $r vdd]] [dict get $r predicted]
    }
    return [dict create meas [Collect $s $work $conds $benches] pred $pred]
}

# ---------------------------------------------------------------- report

proc reach::C {c} { lassign $c k t v; return "$k $t C $v V" }
proc reach::V {x {d 4}} { return [util::fmt $x $d] }
proc reach::Mv {x {d 3}} { return [util::fmt [expr {$x * 1e3}] $d] }

# reach::TermsText s a -- the window's terms (a: IcmrLo's or IcmrHi's
#   dict, both carry Window's figures): the equations and the table of
#   the terms the two ends share (markdown lines).
proc reach::TermsText {s a} {
    set l {}
    set d [dict get $a design]
    set sp [opamp7t::Ranges $s]
    lappend l "The bottom (icmr_lo) binds at [C [dict get $a cb]] and the top (icmr_hi) at [C [dict get $a ct]] (the full model's worst over the operating range on the design, opamp7t::Dc). Over the ranges of opamp7t::Ranges (gm/ID of the pair [join [dict get $sp g1] {, }]; L [join [dict get $sp l1] {, }] um; the load's gm/ID [join [dict get $sp g3] {, }], L [join [dict get $sp l3] {, }] um), each device at the current density its choice gives at the design corner ([spec::choice $s corner] [spec::choice $s temp] C) and the same density at the other conditions (lut::lookup, lut::inverse):" ""
    lappend l "- top = VDD - VSD8 - VSG1([C [dict get $a ct]]), the pair at [V [expr {1 - [dict get $a drop]}] 3] of its current (the DC bench's criterion: the supply current [V [expr {100 * [dict get $a drop]}] 3] % of the tail's down). VSD8 >= Ut ln(1/[V [dict get $a drop] 3]) = [Mv [dict get $a vsd8]] mV at [lindex [dict get $a ct] 1] C (weak inversion's I = Isat (1 - exp(-VSD/Ut)): no tail keeps its current with less)."
    lappend l "- bottom = VGS3([C [dict get $a cb]]) + VSD1 - VSG1([C [dict get $a cb]]) for the same pair device (W, L, current), VSG1 from M1's I-V curve at VSD1 (device::iv, ivsolve::vgs_at)."
    lappend l "- so bottom = top - \[VDD - VSD8 - VGS3 - VSD1 - dVSG1\], dVSG1 = VSG1([C [dict get $a ct]]) - VSG1([C [dict get $a cb]]) at the pair's density: each end bounds the other." ""
    lappend l "| term | figure | from |" "|---|---|---|"
    lappend l "| VSD8, least | [Mv [dict get $a vsd8]] mV | Ut ln(1/[V [dict get $a drop] 3]), Ut = [Mv [dict get $a ut]] mV |"
    lappend l "| VGS3 at [C [dict get $a cb]], least over the load's ranges | [V [dict get $a vgs3]] V | gm/ID [V [dict get $a g3]], L [V [dict get $a l3]] um (a diode at its density) |"
    lappend l "| VSD1 at the bottom's criterion | [Mv [dict get $d vsd1]] mV | the design's DC walk (DcHold) to its bottom, [V [dict get $d bottom]] V, at [C [dict get $a cb]]: VGS3 [V [dict get $d vgs3]] V, VSG1 [V [dict get $d vsg1]] V |"
    set dt [dict get $a top_design]
    lappend l "| the design's top, by the full model | [V [dict get $dt top]] V | its DC walk (DcHold) up from icmr_ref at [C [dict get $a ct]]: VSD8 [Mv [dict get $dt vsd8]] mV, VSG1 [V [dict get $dt vsg1]] V, the tail at [V [dict get $dt q8] 3] of its current at icmr_ref |"
    lappend l "| pair choices (gm/ID, L; the density at the load's least and greatest VGS) | [dict get $a ncand] | the highest top over all: [V [dict get $a topmax]] V; the least bottom over all (at the design's VSD1): [V [dict get $a bottommin]] V |"
    return $l
}

# reach::ChoiceTable a -- the table of a's per-length choices (perl: L ->
#   the choice kept for that length, with its top and bottom).
proc reach::ChoiceTable {a} {
    set l {}
    lappend l "| L (um) | gm/ID | VDS of its density at the design corner (V) | top at [C [dict get $a ct]] (V) | VSG1 there (V) | VSG1 at [C [dict get $a cb]] (V) | dVSG1 (mV) | bottom (V) |" "|---|---|---|---|---|---|---|---|"
    dict for {len c} [dict get $a perl] {
        lappend l "| [V $len] | [V [dict get $c g1]] | [V [dict get $c vds]] | [V [dict get $c top]] | [V [dict get $c vsgt]] | [V [dict get $c vsgb]] | [Mv [dict get $c dvsg]] | [V [dict get $c bottom]] |"
    }
    return $l
}

# reach::IcmrLoText s a ?terms? -- the icmr_lo analysis's section
#   (markdown lines; a: IcmrLo's dict); terms: 1 (the default) where the
#   window's terms are written here (icmr_lo's section comes first of the
#   two ends'), 0 where they are not.
proc reach::IcmrLoText {s a {terms 1}} {
    set l {}
    set d [dict get $a design]
    lappend l "## icmr_lo: the input range's bottom against its top" ""
    if {$terms} { lappend l {*}[TermsText $s $a] }
    lappend l "" "A pair choice is admissible where its top reaches icmr_hi's limit, [V [dict get $a lhi]] V, at [C [dict get $a ct]]: [dict get $a nadm] of [dict get $a ncand]. The bound is the least bottom over the admissible choices." ""
    if {![dict exists $a bound]} {
        lappend l "No pair choice within the ranges reaches icmr_hi's limit at [C [dict get $a ct]] (the highest top [V [dict get $a topmax]] V): the top itself is out of reach there, and no bound on the bottom follows from it." ""
        return $l
    }
    set b [dict get $a bound]
    lappend l "The least dVSG1 over the admissible choices, at the design's VSD1: [Mv [dict get $a dvsg_min]] mV. The least bottom of the admissible choices, per pair length (at the design's VSD1, [Mv [dict get $d vsd1]] mV):" ""
    lappend l {*}[ChoiceTable $a]
    set bv [dict get $b bottom]
    set llo [dict get $a llo]
    set gap [expr {$bv - $llo}]
    lappend l "" "**Bound:** bottom >= [V $bv] V at [C [dict get $a cb]] for every sizing within the ranges whose top reaches [V [dict get $a lhi]] V at [C [dict get $a ct]] and whose M1 sits at VSD1 >= [Mv [dict get $d vsd1]] mV at the bottom's criterion (the design's): [Mv [expr {abs($gap)}]] mV [expr {$gap > 0 ? "past" : "inside"}] icmr_lo's limit of [V $llo] V (the pair at gm/ID [V [dict get $b g1]], L [V [dict get $b l1]] um; its top [V [dict get $b top]] V)."
    lassign [dict get $a vsd1_star] how vs
    switch -- $how {
        at { set st "The bound meets the limit at VSD1 = [Mv $vs] mV: a sizing whose bottom's criterion leaves M1 less VSD than that may reach the limit." }
        below { set st "The bound lies past the limit for every VSD1 down to [Mv $vs] mV." }
        above { set st "The bound lies inside the limit for every VSD1 up to [Mv $vs] mV." }
    }
    lappend l "" $st ""
    if {$gap > 0} {
        lappend l "**Verdict:** out of reach for every sizing whose top reaches icmr_hi's limit and whose M1 leaves the criterion at the design's VSD1 or more: a proof about the pair of rows, not about icmr_lo alone (the least bottom over every choice, the top left free, is [V [dict get $a bottommin]] V). VSD1 is not a table's figure: it is where the input error has moved [Mv [dict get $a elim]] mV as M1 enters triode, and the sizing moves it (the offset between n1 and n2 with the output held at 0.9 V, the tail's drift along the walk). The analysis does not prove the row out of reach for every sizing within the ranges; the attempts below move VSD1's causes."
    } else {
        lappend l "**Verdict:** the bound lies inside the limit: the analysis does not prove icmr_lo out of reach."
    }
    lappend l ""
    return $l
}

# reach::IcmrHiText s a terms -- the icmr_hi analysis's section (a:
#   IcmrHi's dict); terms: 1 where the window's terms are written here
#   (icmr_lo's section is not in the report), else 0 (they are, above).
proc reach::IcmrHiText {s a terms} {
    set l {}
    set d [dict get $a design]
    set lhi [dict get $a lhi]; set llo [dict get $a llo]
    lappend l "## icmr_hi: the input range's top against its bottom" ""
    if {$terms} {
        lappend l {*}[TermsText $s $a]
    } else {
        lappend l "The same analysis as the section 'icmr_lo: the input range's bottom against its top' (its terms and its figures), read the other way: the top, at [C [dict get $a ct]], bounded by the bottom, at [C [dict get $a cb]]."
    }
    lappend l "" "A pair choice is admissible where its bottom meets icmr_lo's limit, [V $llo] V, at [C [dict get $a cb]] with M1 at the design's VSD1 ([Mv [dict get $d vsd1]] mV, and the load at its least VGS3): [dict get $a nadm] of [dict get $a ncand]. The bound is the highest top over the admissible choices; the top does not depend on VSD1, the admission does." ""
    if {![dict exists $a bound]} {
        lappend l "**Bound:** none: no pair choice within the ranges has its bottom meet [V $llo] V at [C [dict get $a cb]] with M1 at the design's VSD1 (the least bottom [V [dict get $a bottommin]] V)."
        if {[dict get $a alone]} {
            lappend l "" "**Verdict:** proved out of reach: no pair choice within the ranges reaches [V $lhi] V at [C [dict get $a ct]] at all (the highest top [V [dict get $a topmax]] V, VSD8 at its least), whatever its bottom and VSD1: a proof about icmr_hi alone. At the design's VSD1 the bottom is out of reach too." ""
        } else {
            lappend l "" "**Verdict:** at the design's VSD1 the bottom itself is out of reach, so no sizing meets both rows there: this proves the pair (icmr_lo and icmr_hi together) out of reach only at the design's VSD1, not icmr_hi alone (the highest top over every choice is [V [dict get $a topmax]] V)." ""
        }
        return $l
    }
    set b [dict get $a bound]
    lappend l "The highest top of the admissible choices, per pair length:" ""
    lappend l {*}[ChoiceTable $a]
    set bv [dict get $b top]
    set gap [expr {$lhi - $bv}]
    lappend l "" "**Bound:** top <= [V $bv] V at [C [dict get $a ct]] for every sizing within the ranges whose bottom meets [V $llo] V at [C [dict get $a cb]] with M1 at VSD1 >= [Mv [dict get $d vsd1]] mV at the bottom's criterion (the design's): [Mv [expr {abs($gap)}]] mV [expr {$gap > 0 ? "past" : "inside"}] icmr_hi's limit of [V $lhi] V (the pair at gm/ID [V [dict get $b g1]], L [V [dict get $b l1]] um; its bottom [V [dict get $b bottom]] V). The design's own top is [V [dict get $a top_design top]] V (its VSD8 [Mv [dict get $a top_design vsd8]] mV against the least, [Mv [dict get $a vsd8]] mV)."
    lassign [dict get $a vsd1_star] how vs
    switch -- $how {
        at { set st "The bound meets the limit at VSD1 = [Mv $vs] mV: with more VSD1 than that at the bottom's criterion, the analysis leaves no sizing within the ranges that meets both rows; with less, it does not bound the top under the limit." }
        below { set st "The bound lies past the limit for every VSD1 down to [Mv $vs] mV." }
        above { set st "The bound lies inside the limit for every VSD1 up to [Mv $vs] mV." }
    }
    lappend l "" $st ""
    if {[dict get $a alone]} {
        lappend l "**Verdict:** proved out of reach: no pair choice within the ranges reaches [V $lhi] V at [C [dict get $a ct]] at all (the highest top [V [dict get $a topmax]] V, VSD8 at its least), whatever its bottom and VSD1. This is a proof about icmr_hi alone."
    } elseif {$gap > 0} {
        lappend l "**Verdict:** the bound lies past the limit: no sizing within the ranges meets icmr_hi while its bottom meets icmr_lo with M1 at the design's VSD1 or more. This proves the pair (icmr_lo and icmr_hi together) out of reach, only at the design's VSD1; it does not prove icmr_hi alone out of reach (the highest top over every choice, the bottom left free, is [V [dict get $a topmax]] V)."
    } else {
        lappend l "**Verdict:** the bound lies inside the limit: the analysis does not prove icmr_hi out of reach (neither alone, the highest top over every choice being [V [dict get $a topmax]] V, nor with icmr_lo at the design's VSD1). Each term is at its most favourable (VSD8 at its least, VSG1 at its least over the tables' VDS): a sizing that holds them all at once is not shown to exist."
    }
    lappend l ""
    return $l
}

# reach::WindowText a -- the window's paragraph (a: IcmrLo's or IcmrHi's
#   dict): what icmr_hi less icmr_lo needs, the widest the analysis allows
#   at the design's VSD1, and whether both rows can be met.
proc reach::WindowText {a} {
    set w [dict get $a wide]
    set wv [expr {[dict get $w top] - [dict get $w bottom]}]
    set need [dict get $a need]
    set l {}
    lappend l "**Window:** top - bottom = VDD - VSD8 - VGS3 - VSD1 - dVSG1 needs [V $need] V (icmr_hi's limit [V [dict get $a lhi]] V less icmr_lo's [V [dict get $a llo]] V). The widest the analysis allows over every pair choice at the design's VSD1 ([Mv [dict get $a design vsd1]] mV) is [V $wv] V (the least dVSG1, [Mv [dict get $w dvsg]] mV: gm/ID [V [dict get $w g1]], L [V [dict get $w l1]] um; top [V [dict get $w top]] V, bottom [V [dict get $w bottom]] V), [Mv [expr {abs($wv - $need)}]] mV [expr {$wv >= $need ? "wider than" : "short of"}] it."
    set n [dict get $a both]
    if {$wv < $need || $n == 0} {
        lappend l "" "The two rows cannot both be met: [expr {$wv < $need ? "no pair choice's window is wide enough" : "no pair choice places its window over both limits"}] at the design's VSD1. This is a proof only about the pair (not about each row alone) and only at the design's VSD1." ""
    } else {
        lappend l "" "The window is wide enough and [expr {$n == 1 ? "one pair choice places" : "$n pair choices place"}] it over both limits at the design's VSD1 (a window wide enough is needed, not sufficient: the admissible choices above): the analysis does not show that the two rows cannot both be met." ""
    }
    return $l
}

# reach::MetText s row bind -- the section of a row the design meets (one
#   line under its heading).
proc reach::MetText {s row bind} {
    variable titles
    set rd [spec::row $s $row]
    return [list "## $row: [dict get $titles $row]" "" "Met by the design: [V [dict get $bind $row value]] [dict get $rd unit] at [C [dict get $bind $row cond]] (limit [Lim $s $row]; the full model's worst over the operating range); no analysis, no attempts." ""]
}

# reach::SwingHiText a -- the swing_hi analysis's section.
proc reach::SwingHiText {s a} {
    set l {}
    set d [dict get $a design]
    set at5 [dict get $a at5]
    lassign [dict get $a at6] g6 l6 vsg6
    set cs [C [dict get $a cs]]
    lappend l "## swing_hi: the output's top" ""
    lappend l "The top binds at $cs (the full model's worst over the operating range on the design). At the limit, [V [dict get $a lim]] V, M6 is left VSD = [Mv [dict get $a vsdt]] mV = [V [expr {[dict get $a vsdt] / [dict get $a ut]}] 3] Ut (Ut = [Mv [dict get $a ut]] mV); in weak inversion I = Isat (1 - exp(-VSD/Ut)) is [V [expr {100 * [dict get $a wi]}] 3] % of Isat. The DC bench's criterion is the input error moved [Mv [dict get $a elim]] mV from its value with the output at [V [dict get $a vref] 3] V: the loop must lower n2 until M5 carries M6's current at the limit instead of its current at [V [dict get $a vref] 3] V, both along their I-V curves (channel-length modulation included: the drift of the output over A0), and the first stage gives that move of n2 for an input error of dV2/A1." ""
    lappend l "e >= dV2 / A1, dV2 = VGS5(I5, VDS [V [dict get $a vref] 3] V) - VGS5(q6 I5, VDS [V [dict get $a lim]] V), q6 = I6(VSD [Mv [dict get $a vsdt]] mV) / I6(VSD [Mv [dict get $a vsdr]] mV) at M6's bias, A1 = gm1/(gds2 + gds4) <= 1 / (1/(gm/gds)1 + (gds/ID)3 / (gm/ID)1):" ""
    lappend l "| term | figure (most favourable over the ranges) | from |" "|---|---|---|"
    lappend l "| q6 | [V [dict get $a q6]] | M6's I-V curve (device::iv, device::ids) at the bias diode's VSG [V $vsg6] V; gm/ID [V $g6], L [V $l6] um |"
    lappend l "| dV2 | [Mv [dict get $a dv2]] mV | M5's I-V curve, L [V [dict get $at5 l5]] um at the load's VGS [V [dict get $at5 vgs3]] V (load gm/ID [V [dict get $at5 g3]], L [V [dict get $at5 l3]] um): [Mv [dict get $at5 m6]] mV for M6's lost current, [Mv [dict get $at5 clm]] mV for M5's own VDS from [V [dict get $a vref] 3] to [V [dict get $a lim]] V |"
    lappend l "| (gm/gds)1, highest | [V [dict get $a a1]] | the pair at $cs, over its gm/ID, L and the tables' VDS |"
    lappend l "| (gm/ID)1, highest | [V [dict get $a g1]] /V | the same |"
    lappend l "| (gds/ID)3, least | [V [dict get $a lam3]] /V | the load at $cs |"
    lappend l "| A1, highest | [V [dict get $a gain]] | 1 / (1/(gm/gds)1 + (gds/ID)3 / (gm/ID)1) |"
    lappend l "| best A0 (the a0 row's bound at $cs) | [V [dict get $a a0]] dB | [Mv [dict get $a drift]] mV of input error for the output's [V [expr {[dict get $a lim] - [dict get $a vref]}] 3] V over it (part of dV2/A1) |"
    lappend l "| the design's own, by the full model | e [Mv [dict get $d e]] mV | its walk (DcOut) from [V [dict get $a vref] 3] V to the limit: q6 [V [dict get $d q6]], dV2 [Mv [dict get $d dv2]] mV, A1 [V [dict get $d a1]] |"
    set e [dict get $a e]
    lappend l "" "**Bound:** the least input error at [V [dict get $a lim]] V over the ranges is [Mv $e] mV, against the criterion's [Mv [dict get $a elim]] mV."
    if {[dict get $a proved]} {
        lappend l "" "**Verdict:** every sizing within the ranges has passed the criterion before the output reaches [V [dict get $a lim]] V at $cs: swing_hi is out of reach there ([Mv [expr {$e - [dict get $a elim]}]] mV past the criterion)." ""
    } else {
        lappend l "" "**Verdict:** the least error lies [Mv [expr {[dict get $a elim] - $e}]] mV inside the criterion: the analysis does not prove swing_hi out of reach. (Each term at its own most favourable choice: a sizing that holds them all at once is not shown to exist either.)" ""
    }
    return $l
}

# reach::AttemptText s row conds tries -- the attempts' table of a row
#   (conds: its conditions, the binding first; tries: the reference, then
#   the attempts) and the figures of every run.
proc reach::AttemptText {s row conds tries} {
    set cb [lindex $conds 0]
    set l {}
    set unit [dict get [spec::row $s $row] unit]
    lappend l "### $row" ""
    lappend l "Simulated at [join [lmap c $conds { C $c }] {; }]. The row's figure at its binding condition, [C $cb]; beside each ngspice figure, in brackets, the full model's."
    lappend l ""
    lappend l "| attempt | what changed | Cc (pF) | supply current: sized; ngspice at tt 27 C [spec::param $s vdd] V (uA) | $row at [C $cb] ($unit, limit [V [spec::limit $s $row]]) | other rows past their limits, ngspice (model), where |" "|---|---|---|---|---|---|"
    set ref [lindex $tries 0]
    set nom [list tt 27 [spec::param $s vdd]]
    foreach t $tries {
        set m [dict get $t sim meas]; set p [dict get $t sim pred]
        set z [dict get $t sizes]
        set b [dict get $z bias]
        set sized [expr {1e6 * ([dict get $b itail] + [dict get $b i5] + [dict get $b ibias])}]
        set past [expr {$t eq $ref ? {} : [Past $s $row $conds $t $ref]}]
        set v [dict get $m $cb $row]
        set mark [expr {![string is double -strict $v] ? "" : [spec::pass [spec::row $s $row] $v] ? "pass" : "FAIL"}]
        lappend l "| [dict get $t label] | [dict get $t what] | [V [expr {[dict get $z devices Cc c] * 1e12}] 3] | [V $sized] ; [V [dict get $m $nom idd]] | **[V $v]** ([V [dict get $p $cb $row]]) $mark | [expr {$t eq $ref ? "(reference)" : [llength $past] ? [join $past {; }] : "none"}] |"
    }
    lassign [Best $s $row $cb $tries] met best
    if {$best ne ""} {
        lassign $best bl bm bv
        lappend l "" "In ngspice at [C $cb], [expr {[llength $met] ? "[join $met {, }] [expr {[llength $met] > 1 ? "meet" : "meets"}] $row" : "no attempt meets $row"}]; the best, [V $bv] $unit ($bl), lies [V [expr {abs($bm)}] 3] $unit [expr {$bm >= 0 ? "inside" : "past"}] the limit."
    }
    lappend l "" "Every figure simulated (ngspice, the model in brackets; FAIL past the row's limit; 'no crossing': the DC bench's window reached its sweep's end without the criterion, the limit lies past that end, a failed measurement in the tool's datasheet):" ""
    set rows {a0 gb pm idd swing_lo swing_hi icmr_lo icmr_hi cmrr psrr_vdd psrr_vss}
    set rows [lmap r $rows { expr {[dict exists $s row,$r] ? $r : [continue]} }]
    lappend l "| attempt | condition | [join [lmap r $rows { string cat $r " (" [dict get [spec::row $s $r] unit] ")" }] { | }] |"
    lappend l "|---|---|[string repeat ---| [llength $rows]]"
    foreach t $tries {
        foreach c $conds {
            set cells {}
            foreach r $rows {
                set v [dict get $t sim meas $c $r]
                set mk [expr {![string is double -strict $v] || [spec::pass [spec::row $s $r] $v] ? "" : " FAIL"}]
                lappend cells "[V $v] ([V [dict get $t sim pred $c $r]])$mk"
            }
            lappend l "| [dict get $t label] | [C $c] | [join $cells { | }] |"
        }
    }
    lappend l ""
    return $l
}

# reach::Past s row conds t ref -- the rows other than row that fail on
#   the attempt t at a condition of conds (ngspice's figures) and there
#   either pass on the reference ref, or fail on it by less (further past
#   on the attempt): a list of 'row figure (model) at cond', the latter
#   with 'further past (the design's figure)'.
proc reach::Past {s row conds t ref} {
    set m [dict get $t sim meas]; set p [dict get $t sim pred]
    set past {}
    foreach c $conds {
        foreach r [dict keys [dict get $m $c]] {
            if {$r eq $row} { continue }
            set rd [spec::row $s $r]
            set v [dict get $m $c $r]
            set was [dict get $ref sim meas $c $r]
            if {![string is double -strict $v] || ![string is double -strict $was]} { continue }
            if {[spec::pass $rd $v]} { continue }
            if {[spec::pass $rd $was]} {
                lappend past "$r [V $v] ([V [dict get $p $c $r]]) at [C $c]"
            } elseif {[spec::margin $rd $v] < [spec::margin $rd $was]} {
                lappend past "$r [V $v] ([V [dict get $p $c $r]]) at [C $c] further past (the design's [V $was])"
            }
        }
    }
    return $past
}

# reach::Best s row cond tries -- {met best} of the attempts (tries less
#   the reference, the first) at cond: met, the labels of those whose
#   ngspice figure meets the row; best, {label margin value} of the one
#   with the greatest margin ("" where none has a figure).
proc reach::Best {s row cond tries} {
    set rd [spec::row $s $row]
    set met {}; set best ""
    foreach t [lrange $tries 1 end] {
        set v [dict get $t sim meas $cond $row]
        if {![string is double -strict $v]} { continue }
        if {[spec::pass $rd $v]} { lappend met [dict get $t label] }
        if {$best eq "" || [spec::margin $rd $v] > [lindex $best 1]} { set best [list [dict get $t label] [spec::margin $rd $v] $v] }
    }
    return [list $met $best]
}

# reach::Summary s bind missed an tries conds -- the report's summary
#   lines: each row of reach::rows, met (its worst figure) or missed (its
#   analysis's bound and verdict, an: row -> the analysis's dict, and its
#   attempts' outcome in ngspice, tries: row -> the attempts, the
#   reference first; conds: row -> its conditions, the binding first); the
#   window where either end is missed.
proc reach::Summary {s bind missed an tries conds} {
    variable rows
    set l [list "## Summary" ""]
    foreach row $rows {
        set rd [spec::row $s $row]
        set unit [dict get $rd unit]
        if {$row ni $missed} {
            lappend l "- **$row** (limit [V [spec::limit $s $row]] $unit): met by the design, [V [dict get $bind $row value]] $unit at [C [dict get $bind $row cond]] (the full model's worst over the operating range); no attempts."
            continue
        }
        set a [dict get $an $row]
        switch -- $row {
            icmr_lo {
                if {[dict exists $a bound]} {
                    set bv [dict get $a bound bottom]
                    set gap [expr {$bv - [dict get $a llo]}]
                    set what "bound [V $bv] V at [C [dict get $a cb]] with the top at icmr_hi's limit and M1 at the design's VSD1 ([Mv [dict get $a design vsd1]] mV), [Mv [expr {abs($gap)}]] mV [expr {$gap > 0 ? "past" : "inside"}] the limit: [expr {$gap > 0 ? "the pair (with icmr_hi) out of reach at the design's VSD1; icmr_lo alone not proved" : "not proved out of reach"}]"
                } else {
                    set what "no sizing within the ranges reaches icmr_hi's limit at [C [dict get $a ct]]: no bound on the bottom follows; not proved out of reach"
                }
            }
            icmr_hi {
                if {[dict exists $a bound]} {
                    set bv [dict get $a bound top]
                    set gap [expr {[dict get $a lhi] - $bv}]
                    set what "bound [V $bv] V at [C [dict get $a ct]] with the bottom at icmr_lo's limit and M1 at the design's VSD1 ([Mv [dict get $a design vsd1]] mV), [Mv [expr {abs($gap)}]] mV [expr {$gap > 0 ? "past" : "inside"}] the limit: "
                } else {
                    set what "no pair choice's bottom meets icmr_lo's limit at the design's VSD1: "
                }
                append what [expr {[dict get $a alone] ? "proved out of reach (icmr_hi alone: the highest top over every choice [V [dict get $a topmax]] V)" :
                    [dict get $a proved] ? "the pair (with icmr_lo) out of reach at the design's VSD1; icmr_hi alone not proved (the highest top over every choice [V [dict get $a topmax]] V)" :
                    "not proved out of reach"}]
            }
            swing_hi {
                set what "the least input error at the limit [Mv [dict get $a e]] mV against the criterion's [Mv [dict get $a elim]] mV: [expr {[dict get $a proved] ? "out of reach" : "not proved out of reach"}]"
            }
        }
        set cb [lindex [dict get $conds $row] 0]
        set list [dict get $tries $row]
        lassign [Best $s $row $cb $list] met best
        set sim "the design [V [dict get [lindex $list 0] sim meas $cb $row]] $unit"
        foreach t [lrange $list 1 end] {
            append sim "; [dict get $t label] [V [dict get $t sim meas $cb $row]]"
        }
        if {$best ne ""} {
            lassign $best bl bm bv
            append sim "; [expr {[llength $met] ? "[join $met {, }] [expr {[llength $met] > 1 ? "meet" : "meets"}] it" : "no attempt meets it"}], the best [V $bv] ($bl)"
            foreach t [lrange $list 1 end] {
                if {[dict get $t label] ni $met} { continue }
                set past [Past $s $row [dict get $conds $row] $t [lindex $list 0]]
                append sim "; [dict get $t label] [expr {[llength $past] ? "takes [join $past {, }] past their limits" : "takes no other row past its limit"}]"
            }
        }
        # The window's other end, at its own binding condition: the two
        # ends move together.
        if {$row in {icmr_lo icmr_hi}} {
            set other [expr {$row eq "icmr_lo" ? "icmr_hi" : "icmr_lo"}]
            set co [dict get $bind $other cond]
            set od [spec::row $s $other]
            set figs {}; set both {}
            foreach t $list {
                set v [dict get $t sim meas $co $other]
                lappend figs "[expr {$t eq [lindex $list 0] ? "the design" : [dict get $t label]}] [V $v]"
                if {$t ne [lindex $list 0] && [spec::pass $od $v] && [spec::pass $rd [dict get $t sim meas $cb $row]]} {
                    lappend both [dict get $t label]
                }
            }
            append sim "; the other end, $other at [C $co]: [join $figs {, }]; [expr {[llength $both] ? "[join $both {, }] [expr {[llength $both] > 1 ? "meet" : "meets"}] both rows there" : "no attempt meets both rows there"}]"
        }
        lappend l "- **$row** (limit [V [spec::limit $s $row]] $unit, at [C $cb]; the design by the full model [V [dict get $bind $row value]] $unit): analysis, $what. ngspice at [C $cb]: $sim."
    }
    foreach row {icmr_hi icmr_lo} {
        if {$row in $missed} {
            set a [dict get $an $row]
            set w [dict get $a wide]
            set wv [expr {[dict get $w top] - [dict get $w bottom]}]
            lappend l "- **window** (icmr_hi less icmr_lo): needs [V [dict get $a need]] V; the widest the analysis allows at the design's VSD1 is [V $wv] V; [expr {[dict get $a both] ? "[dict get $a both] pair choice(s) place it over both limits there: both rows not shown to be out of reach together" : "no pair choice meets both limits there: the two rows cannot both be met (a proof about the pair only, at the design's VSD1)"}]."
            break
        }
    }
    lappend l ""
    return $l
}

# ---------------------------------------------------------------- main

proc reach::Main {argv} {
    variable attempts
    variable rows
    set opt [dict create spec [block::path opamp7t spec] sizes [block::path opamp7t sizes] out "" analysis 0]
    set args $argv
    while {[llength $args]} {
        set args [lassign $args a]
        switch -- $a {
            --spec - --sizes - --out {
                if {![llength $args]} { Refuse "$a needs a value" }
                set args [lassign $args v]
                dict set opt [string range $a 2 end] $v
            }
            --analysis { dict set opt analysis 1 }
            default { Refuse "unknown argument '$a' (bench/reach.tcl ?--spec FILE? ?--sizes FILE? ?--out FILE? ?--analysis?)" }
        }
    }
    set out [dict get $opt out]
    if {$out eq "" && ![dict get $opt analysis]} { set out [file join [util::root] blocks opamp7t reports reach.md] }
    set s [spec::read [dict get $opt spec]]
    if {[dict get $s block] ne "opamp7t"} { util::die "[dict get $opt spec]: a spec of block [dict get $s block], not opamp7t" BADSPEC }
    foreach r {icmr_lo icmr_hi swing_hi} { spec::row $s $r }
    # Sizes of another design are not the committed one's: no known gaps.
    dict set s gaps ""
    set zp [dict get $opt sizes]
    set z [device::read_sizes $zp opamp7t]
    set x [Point $s $z $zp]
    set commit [string trim [exec git -C [util::root] rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C [util::root] status --porcelain --untracked-files=no]] ne ""}]
    set cmd [string trim "tclsh bench/reach.tcl [join $argv { }]"]
    # The rows the design misses (the full model's worst over the
    # operating range), and their analyses (tables and the model; no
    # simulation). The window's ends are analysed together.
    set bind [Binding $s $z]
    set missed [Missed $s $bind]
    set an {}
    set w ""
    if {"icmr_lo" in $missed || "icmr_hi" in $missed} { set w [Window $s $z $bind] }
    if {"icmr_lo" in $missed} { dict set an icmr_lo [IcmrLo $w] }
    if {"icmr_hi" in $missed} { dict set an icmr_hi [IcmrHi $w] }
    if {"swing_hi" in $missed} { dict set an swing_hi [SwingHi $s $z $bind] }
    # Every attempt realized (and checked) before any simulation.
    set tries {}
    foreach row $missed {
        foreach a [dict get $attempts $row] {
            lassign $a label what moves
            lassign [Move $s $x $moves $w] xa text
            if {[catch {opamp7t::Realize $s $xa} za o]} {
                if {[lindex [dict get $o -errorcode] 0] ne "ADPOLE"} { return -options $o $za }
                util::die "attempt $label ($text): no design at that point: $za" RANGE
            }
            dict set za choices point $xa
            dict lappend tries $row [dict create label $label what "$text: $what" sizes $za point $xa]
        }
    }
    set lines [list "# Reach of [expr {[llength $missed] ? [Words $missed] : "icmr_lo, icmr_hi and swing_hi: all met"}] (issue 23)" ""]
    lappend lines "Written by `$cmd` at [expr {$dirty ? "$commit with uncommitted changes" : $commit}]: spec [Rel [dict get $opt spec]], sizes [Rel $zp] (the design's point: [join [lmap {k v} $x { string cat $k " " [util::fmt $v 6] }] {, }]; its Cc sized for a phase margin of [dict get $x pmt] deg at the design corner by the lecture's poles, opamp7t::FromSizes). Tables: [Rel [util::build_dir lut]] (key [lut::key]). Each figure below was computed by bench/reach.tcl from the tables, the full model or ngspice's runs of that command; none is typed in." ""
    lappend lines "Rows covered: those of [Words $rows] the design misses by the full model's worst over the spec's operating range (opamp7t::Dc at each of its [llength [bench::conditions $s full]] conditions): [join [lmap r $rows { string cat $r " " [V [dict get $bind $r value]] " " [dict get [spec::row $s $r] unit] " at " [C [dict get $bind $r cond]] " (limit " [Lim $s $r] ", " [expr {$r in $missed ? "missed" : "met"}] ")" }] {; }]." ""
    set head [llength $lines]
    set terms 1
    foreach row $rows {
        if {$row ni $missed} {
            lappend lines {*}[MetText $s $row $bind]
            continue
        }
        switch -- $row {
            icmr_lo { lappend lines {*}[IcmrLoText $s [dict get $an $row]]; set terms 0 }
            icmr_hi { lappend lines {*}[IcmrHiText $s [dict get $an $row] $terms] }
            swing_hi { lappend lines {*}[SwingHiText $s [dict get $an $row]] }
        }
        # The window, after the last of its ends' sections.
        if {$row eq "icmr_hi" || ($row eq "icmr_lo" && "icmr_hi" ni $missed)} {
            lappend lines {*}[WindowText [dict get $an $row]]
        }
    }
    if {![llength $missed]} {
        lappend lines "## Attempts" "" "None: the design meets every row of the three." ""
        set lines [linsert $lines $head {*}[Summary $s $bind $missed $an {} {}]]
        set text [join $lines \n]
        if {$out ne ""} { util::write_atomic $out $text; puts "reach: wrote $out" } else { puts $text }
        return
    }
    if {[dict get $opt analysis]} {
        lappend lines "## Attempts" "" "Not run (--analysis)." ""
        set text [join $lines \n]
        if {$out ne ""} { util::write_atomic $out $text } else { puts $text }
        return
    }
    # The attempts in ngspice: each row at its binding condition first,
    # the window's other end's (the two ends bound each other), and tt 27 C
    # at the nominal supply.
    set nom [list tt 27 [spec::param $s vdd]]
    set conds {}
    foreach row $missed {
        set cl [list [dict get $bind $row cond]]
        switch -- $row {
            icmr_lo { lappend cl [dict get $bind icmr_hi cond] }
            icmr_hi { lappend cl [dict get $bind icmr_lo cond] }
        }
        dict set conds $row [Unique [concat $cl [list $nom]]]
    }
    set all [Unique [concat {*}[dict values $conds]]]
    Tables $all
    set wd [util::build_dir reach]
    set t0 [clock milliseconds]
    set refsim [Simulate $s $z [file join $wd ref work] $all]
    set ref [dict create label ref what "the design itself, as its sizes file holds it ([Rel $zp])" sizes $z sim $refsim]
    lappend lines "## Attempts (ngspice)" ""
    lappend lines "Each attempt starts from the design's point, changes the choices named, keeps the currents (k, m: the tail and the second stage in ibias units) and sizes Cc again for the design's phase-margin target (opamp7t::Realize), and is written to build/reach/<attempt>/sizes.tcl. The tool's runner (bench::run) simulates the benches [join $::reach::benches {, }] in ngspice (one thread a run, every run afresh) at the row's binding condition, for icmr_lo and icmr_hi also the other end's binding condition (the two ends bound each other), and at tt 27 C [spec::param $s vdd] V; the figures are read back from the runs' results (fail-closed) and the full model's predictions (opamp7t::predict, as the runner gives them) set beside. 'past their limits': rows that pass on the design itself (ref) at that condition and fail on the attempt, or fail on both and lie further past on the attempt ('further past', the design's figure beside)." ""
    set done {}
    foreach row $missed {
        set list [list $ref]
        foreach t [dict get $tries $row] {
            set d [file join $wd [dict get $t label]]
            device::write_sizes [dict get $t sizes] [file join $d sizes.tcl] [dict get $opt spec]
            dict set t sim [Simulate $s [dict get $t sizes] [file join $d work] [dict get $conds $row]]
            lappend list $t
        }
        dict set done $row $list
        lappend lines {*}[AttemptText $s $row [dict get $conds $row] $list]
    }
    lappend lines "Simulation time: [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s on [util::nproc] jobs." ""
    set lines [linsert $lines $head {*}[Summary $s $bind $missed $an $done $conds]]
    util::write_atomic $out [join $lines \n]
    puts "reach: wrote $out"
}

# reach::Lim s row -- a row's limit with its sense and unit: ">= 0.45 V".
proc reach::Lim {s row} {
    set rd [spec::row $s $row]
    return "[expr {[dict get $rd kind] eq "min" ? ">=" : "<="}] [V [dict get $rd limit]] [dict get $rd unit]"
}

# reach::Words list -- a, b and c.
proc reach::Words {list} {
    if {[llength $list] < 2} { return [join $list] }
    return "[join [lrange $list 0 end-1] {, }] and [lindex $list end]"
}

# reach::Tables conds -- every table the runner's predictions read at conds
#   (each device, finger and I-V table of their corners and temperatures,
#   as lut::characterize lists them) present and of the current key: a
#   missing or stale one is an error naming it, before any simulation
#   (bench::run would build it; this script never builds tables).
proc reach::Tables {conds} {
    set key [lut::key]
    set wns [concat [list ""] [lut::Narrow] [concat iv [lmap w [lut::Narrow] { string cat iv $w }]]]
    foreach c $conds {
        lassign $c corner temp
        foreach d [dict keys [tech::get devices]] {
            foreach wn $wns {
                set p [lut::table_path $d $corner $temp $wn]
                if {[lut::TableKey $p] ne $key} {
                    util::die "$p: missing, or not of the current tables' key: run 'adpole characterize' (bench/reach.tcl builds no table)" NOTABLE
                }
            }
        }
    }
}

# reach::Rel path -- path relative to the repository's root where it lies
#   inside it (the report names no machine's folders), else as given.
proc reach::Rel {path} {
    set p [file split [file normalize $path]]
    set r [file split [file normalize [util::root]]]
    if {[lrange $p 0 [llength $r]-1] eq $r && [llength $p] > [llength $r]} {
        return [file join {*}[lrange $p [llength $r] end]]
    }
    return $path
}

# reach::Unique conds -- the conditions in order, each once.
proc reach::Unique {conds} {
    set out {}
    foreach c $conds {
        set c [list [lindex $c 0] [expr {[lindex $c 1]}] [expr {[lindex $c 2]}]]
        if {$c ni $out} { lappend out $c }
    }
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {reach::Main $::argv} msg o]} {
        if {[lindex [dict get $o -errorcode] 0] eq "ADPOLE"} { reach::Refuse $msg }
        puts stderr [dict get $o -errorinfo]
        exit 3
    }
}
