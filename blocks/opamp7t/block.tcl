# block.tcl -- the 7T op amp's contract with the core (tcl/block.tcl): pins,
# benches and the rows each measures, spec terms, bench elements, views,
# plots, and the layout's inputs. The sizing and the equations are in
# size.tcl; the Magic layout generator in layout.tcl.
#
# Benches (xschem/opamp7t_tb-<name>.sch): loopgain (Tian probe; A0, GB, PM,
# supply current, DC cross-check of A0), noise, psrr, cmrr, slew (the
# unity-gain follower driving CL, a step on inp between slew_lo and slew_hi:
# the brief's condition), step (inverting gain -1 on the spec's network,
# cin = cf = step_cf beside rin = rf = step_rdc, with CL: settling,
# overshoot, and its own slew beside the follower's), mc (offset: N copies in one netlist
# on the mismatch library), dc (output swing, input common-mode range).

source [file join [file dirname [info script]] size.tcl]

namespace eval opamp7t {
    namespace export pins benches terms elements run_params devices opcheck prelude \
        post plots agreement note describe layout_sizes matched rows loads
}

# opamp7t::pins -- the block's pins: {name dir side}.
proc opamp7t::pins {} {
    return {{inp in left} {inn in left} {out out right} {vdd inout top}
            {vss inout bottom} {ibias inout bottom}}
}

# opamp7t::benches -- each bench and the rows it measures: row -> {result
#   key, factor to the row's unit}.
proc opamp7t::benches {} {
    return {
        loopgain {rows {a0 {a0_db 1} gb {gb_hz 1e-6} pm {pm_deg 1} idd {idd_a 1e6}}}
        noise    {rows {noise_1mhz {noise_1m_v 1e9} noise_int {noise_int_v 1e6}}}
        psrr     {rows {psrr_vdd {psrr_vdd_db 1} psrr_vss {psrr_vss_db 1}}}
        cmrr     {rows {cmrr {cmrr_db 1}}}
        slew     {rows {slew {slew_vps 1e-6}}}
        step     {rows {settle {settle_s 1e9}}}
        mc       {library mismatch rows {offset {offset_sigma_v 1e3}}}
        dc       {rows {swing_lo {swing_lo_v 1} swing_hi {swing_hi_v 1} icmr_lo {icmr_lo_v 1} icmr_hi {icmr_hi_v 1}}}
        layout   {rows {area {area_mm2 1}}}
    }
}

# opamp7t::terms -- the spec's params this block needs, and its choices.
proc opamp7t::terms {} {
    return {
        params {vdd cl beta vcm icmr_ref step step_cf step_rdc settle_tol slew_lo slew_hi f_spot f_int_lo f_int_hi f_rr mc_copies mc_seed}
        choices {
            gmid_pair numbers gmid_load numbers gmid_src numbers
            l_pair numbers l_load numbers l_drv numbers l_src numbers
            ibias number p2_over_gb number p3_over_gb number rz {none cancel lhp #}
            margin_noise number margin_gb number margin_pm number margin_a0 number
            margin_other number margin_idd number area_overhead number corner {tt ss ff sf fs} temp number
            rounds number restarts number cost {current area} weight_designer number
        }
    }
}

# opamp7t::run_params s sizes -- the .param values of every run.
proc opamp7t::run_params {s sizes} {
    return [dict create vcm [spec::param $s vcm] ibias [dict get $sizes bias ibias] cl [spec::param $s cl]]
}

# opamp7t::Supplies ?tag? -- the bench's supply and bias elements.
proc opamp7t::Supplies {{tag ""}} {
    return [list \
        [list vsource.sym "name=vvdd$tag value=\"dc \{vdd\} ac 0\"" [dict create p vdd m 0]] \
        [list vsource.sym "name=vvss$tag value=\"dc 0 ac 0\"" [dict create p vss m 0]] \
        [list isource.sym "name=iib$tag value=\"dc \{ibias\}\"" [dict create p ibias$tag m 0]]]
}

# opamp7t::Amp name nets -- the op amp instance.
proc opamp7t::Amp {name nets} {
    return [list opamp7t.sym "name=$name" $nets]
}

# opamp7t::elements bench s sizes ?n? -- the elements and the control
#   fields of one bench for spec s and the design's sizes (n: Monte Carlo
#   copies).
proc opamp7t::elements {b s sizes {n 30}} {
    set vcm [spec::param $s vcm]
    set amp {inp inp inn inn out out vdd vdd vss vss ibias ibias}
    set cl [list capa.sym "name=cl value=\{cl\} m=1" {p out m 0}]
    set vin [list vsource.sym "name=vin value=\"dc \{vcm\} ac 0\"" {p inp m 0}]
    set e [Supplies]
    set f [dict create PPD 20 VCM $vcm FSPOT [spec::param $s f_spot] \
        FLO [spec::param $s f_int_lo] FHI [spec::param $s f_int_hi] FRR [spec::param $s f_rr]]
    # The dc, slew and step benches take an operating point whose input
    # error (dc) or output off its level at the start (slew, step) is past
    # 50 mV for a false one, and solve it again by source stepping: offsets
    # are millivolts, the false points seen read 0.14 to 0.9 V (the benches'
    # control scripts).
    dict set f OPTOL 0.05
    switch -- $b {
        loopgain {
            lappend e [Amp x1 $amp] $cl \
                [list vsource.sym "name=vin value=\"dc \{vcm\}\"" {p inp m 0}] \
                [list vsource.sym "name=vprobe value=\"dc 0 ac 1\"" {p inn m out}] \
                [list isource.sym "name=iprobe value=\"dc 0 ac 0\"" {p 0 m inn}]
        }
        noise {
            # Rz's thermal noise, which ngspice leaves out of the kit's
            # resistor body: a noise-only source beside each strip
            # (bench::res_noise; noise.ctl's header).
            set conn [dict replace $amp inn out]
            lassign [bench::res_noise opamp7t $sizes x1 $conn] rn names
            lappend e [Amp x1 $conn] $cl \
                [list vsource.sym "name=vin value=\"dc \{vcm\} ac 1\"" {p inp m 0}] {*}$rn
            set sq [join [concat 0 [lmap n $names { string cat "onoise_$n * onoise_$n" }]] " + "]
            dict set f RSPOT "let rz = sqrt($sq) / abs(onoise_spectrum / inoise_spectrum)"
            set sq [join [concat 0 [lmap n $names { string cat "inoise_total_$n * inoise_total_$n" }]] " + "]
            dict set f RINT "let rz = sqrt($sq)"
        }
        psrr {
            set e [list \
                [list vsource.sym "name=vvdd value=\"dc \{vdd\} ac 1\"" {p vdd m 0}] \
                [list vsource.sym "name=vvss value=\"dc 0 ac 0\"" {p vss m 0}] \
                [list isource.sym "name=iib value=\"dc \{ibias\}\"" {p ibias m 0}]]
            lappend e [Amp x1 [dict replace $amp inn out]] $cl $vin
        }
        cmrr {
            lappend e [Amp x1 $amp] $cl \
                [list vsource.sym "name=vin value=\"dc \{vcm\} ac 1\"" {p inp m 0}] \
                [list vsource.sym "name=vcmfb value=\"dc 0 ac 1\"" {p inn m out}]
        }
        slew {
            # The unity-gain follower (inn is the output) with CL; inp steps
            # from slew_lo to slew_hi and back, each level held h: 1 us,
            # five times the settling limit for a slower amplifier, or ten
            # times the step's time at the slew limit, so both edges
            # settle inside the run.
            set lo [spec::param $s slew_lo]; set hi [spec::param $s slew_hi]
            set h 1e-6
            if {[dict exists $s row,settle]} { set h [expr {max($h, 5e-9 * [spec::limit $s settle])}] }
            set h [expr {max($h, 10 * ($hi - $lo) / (1e6 * [spec::limit $s slew]))}]
            set ns [expr {$h * 1e9}]
            lappend e [Amp x1 [dict replace $amp inn out]] $cl \
                [list vsource.sym "name=vin value=\"pulse($lo $hi 100n 1n 1n [Ns $ns] [Ns [expr {2 * $ns}]])\"" {p inp m 0}]
            dict set f VOLO $lo
            dict set f VOHI $hi
            dict set f TSTEP [Ns [expr {$ns / 4000}]]
            dict set f TSTOP [Ns [expr {100 + 2 * $ns}]]
            dict set f TEDGE1 100n
            dict set f TEDGE2 [Ns [expr {101 + $ns}]]
        }
        step {
            lassign [StepNet $s] rdc cf
            set lo 0.35; set hi [expr {$lo + [spec::param $s step]}]
            # Inverting gain -1 about vcm: v(out) = 2 vcm - v(vin).
            set vinlo [expr {2 * $vcm - $lo}]; set vinhi [expr {2 * $vcm - $hi}]
            # Each level is held h: 1 us, or five times the settling limit
            # for a slower amplifier, so both edges settle inside the run.
            set h 1e-6
            if {[dict exists $s row,settle]} { set h [expr {max($h, 5e-9 * [spec::limit $s settle])}] }
            set ns [expr {$h * 1e9}]
            lappend e [Amp x1 [dict replace $amp inp ref]] $cl \
                [list vsource.sym "name=vref value=\"dc \{vcm\}\"" {p ref m 0}] \
                [list vsource.sym "name=vin value=\"pulse($vinlo $vinhi 100n 1n 1n [Ns $ns] [Ns [expr {2 * $ns}]])\"" {p vin m 0}] \
                [list res.sym "name=rin value=[format %g $rdc] m=1" {P vin M inn}] \
                [list res.sym "name=rf value=[format %g $rdc] m=1" {P inn M out}]
            # The capacitors beside them (none where step_cf is 0: the
            # resistors alone).
            if {$cf > 0} {
                lappend e [list capa.sym "name=cin value=[format %g $cf] m=1" {p vin m inn}] \
                    [list capa.sym "name=cf value=[format %g $cf] m=1" {p inn m out}]
            }
            dict set f VOLO $lo
            dict set f VOHI $hi
            dict set f TOL [spec::param $s settle_tol]
            dict set f TSTEP [Ns [expr {$ns / 2000}]]
            dict set f TSTOP [Ns [expr {100 + 2 * $ns}]]
            dict set f TEDGE1 100n
            dict set f TMIDM [Ns [expr {100 + $ns - 10}]]
            dict set f TEDGE2 [Ns [expr {101 + $ns}]]
            dict set f TENDM [Ns [expr {100 + 2 * $ns - 10}]]
        }
        mc {
            set e [list [list vsource.sym "name=vvdd value=\"dc \{vdd\}\"" {p vdd m 0}] \
                [list vsource.sym "name=vvss value=\"dc 0\"" {p vss m 0}] \
                [list vsource.sym "name=vin value=\"dc \{vcm\}\"" {p inp m 0}]]
            set collect {}
            for {set k 0} {$k < $n} {incr k} {
                lappend e [list isource.sym "name=iib$k value=\"dc \{ibias\}\"" [dict create p ib$k m 0]] \
                    [Amp x$k [dict create inp inp inn o$k out o$k vdd vdd vss vss ibias ib$k]] \
                    [list capa.sym "name=cl$k value=\{cl\} m=1" [dict create p o$k m 0]]
                lappend collect "let os\[$k\] = v(o$k) - v(inp)"
            }
            dict set f N $n
            dict set f COLLECT [join $collect \n]
        }
        dc {
            # xout: output walked by the level shift vsh; xin: input walked.
            # The ramps of the control script replace the two pwl.
            set shmid [expr {0.9 - $vcm}]
            set e [list \
                [list vsource.sym "name=vvdd value=\"dc \{vdd\}\"" {p vdd m 0}] \
                [list vsource.sym "name=vvss value=\"dc 0\"" {p vss m 0}] \
                [list isource.sym "name=iibo value=\"dc \{ibias\}\"" {p ibo m 0}] \
                [list isource.sym "name=iibi value=\"dc \{ibias\}\"" {p ibi m 0}] \
                [list vsource.sym "name=vin value=\"dc \{vcm\}\"" {p inp m 0}] \
                [Amp xout {inp inp inn inn_o out out_o vdd vdd vss vss ibias ibo}] \
                [list vsource.sym "name=vsh value=\"dc $shmid pwl(0 $shmid 1 $shmid)\"" {p out_o m inn_o}] \
                [list vsource.sym "name=vin2 value=\"dc \{vcm\} pwl(0 \{vcm\} 1 \{vcm\})\"" {p in2 m 0}] \
                [list vsource.sym "name=v09 value=\"dc 0.9\"" {p n09 m 0}] \
                [list vsource.sym "name=vvddi value=\"dc \{vdd\}\"" {p vdd_i m 0}] \
                [Amp xin {inp in2 inn inn_i out out_i vdd vdd_i vss vss ibias ibi}] \
                [list vcvs.sym "name=eshift value=1" {p inn_i m out_i cp in2 cm n09}]]
            # Ramps of 1 ms bracket the crossings; the DC windows of
            # 24 mV either side of the bracket, 3 mV steps, measure them (benches/dc.ctl).
            dict set f SHMID $shmid
            dict set f SHLO [expr {-$vcm}]
            # Up to the highest supply of the spec's conditions: the swing's
            # sweep must pass the top rail at every supply, or it would stop
            # before the amplifier does (at 1.98 V it stopped at 1.8 V).
            set vmax [tcl::mathfunc::max {*}[dict get $s operating vdd] {*}[dict get $s short vdd]]
            dict set f SHHI [expr {$vmax - $vcm}]
            dict set f ICLO -0.4
            # The input range's top walked up to the highest supply too (up
            # to 1.2 V until issue 23, whose design's top lies above it at
            # fs 125 C 1.98 V: no crossing there).
            dict set f ICHI $vmax
            dict set f ELIM 0.0002
            dict set f IDROP [format %.4g [expr {0.1 * [dict get $sizes bias itail]}]]
            # The input range's top: xin's supply current against its value
            # at icmr_ref (IcmrRef), where the tail conducts, not at vcm.
            dict set f ICREF [IcmrRef $s]
            dict set f TRAMP 1e-3
            dict set f TSTEP 2e-6
            dict set f WIN 0.012
            dict set f FSTEP 0.003
        }
        default { util::die "opamp7t has no bench '$b'" NOBENCH }
    }
    return [list $e $f]
}

# opamp7t::opcheck bench s sizes elements -- the checks of a bench's
#   operating point (tcl/oppoint.tcl): each op amp instance between the
#   nets on its vdd and vss pins; in every bench each instance is in a
#   closed loop, so its inputs lie within loop_v of each other (its offset,
#   millivolts) and its output where the bench puts it (the follower's at
#   its input, the step bench's at its low level, the DC bench's at 0.9 V);
#   its first stage on: the tail above each input by on_v or more (the
#   pair conducts), the mirror's diode n1 and M5's gate n2 above vss by
#   on_v or more (the load and the output stage conduct).
proc opamp7t::opcheck {b s sizes elements} {
    set lv [oppoint::tol loop_v]
    set on [oppoint::tol on_v]
    set amps [lsearch -all -inline -index 0 $elements opamp7t.sym]
    lassign [elements $b $s $sizes [llength $amps]] - f
    set rails {}; set checks {}
    foreach e $amps {
        lassign $e - props nets
        regexp {name=(\S+)} $props - x
        set x [string tolower $x]
        foreach p {inp inn out vdd vss} { set $p [dict get $nets $p] }
        lappend rails [list $x $vdd $vss]
        lappend checks [list "$x's inputs (its loop holds them)" $inp $inn -$lv $lv]
        switch -- $b {
            slew - step {
                set lvl [dict get $f VOLO]
                lappend checks [list "$x's output at the step's low level $lvl V" $out "" [expr {$lvl - $lv}] [expr {$lvl + $lv}]]
            }
            dc {
                lappend checks [list "$x's output at the middle, 0.9 V" $out "" [expr {0.9 - $lv}] [expr {0.9 + $lv}]]
            }
            default {
                lappend checks [list "$x's output at its input (a follower)" $out $inp -$lv $lv]
            }
        }
        foreach i [lsort -unique [list $inp $inn]] {
            lappend checks [list "$x's input pair on (its tail above $i)" $x.tail $i $on Inf]
        }
        lappend checks [list "$x's load on (its diode n1 above vss)" $x.n1 $vss $on Inf]
        lappend checks [list "$x's output stage on (M5's gate n2 above vss)" $x.n2 $vss $on Inf]
    }
    return [dict create rails $rails checks $checks]
}

# opamp7t::loads s -- each bench's configuration and load as the spec sets
#   them (elements writes them): bench -> one line, for the datasheet.
proc opamp7t::loads {s} {
    set cl "CL [util::si [spec::param $s cl] F]"
    lassign [StepNet $s] rdc cf
    set vcm "inp at vcm [spec::param $s vcm] V"
    if {$cf > 0} {
        set net "cin = cf = [util::si $cf F], each beside [util::si $rdc ohm] (DC paths)"
    } else {
        set net "rin = rf = [util::si $rdc ohm]"
    }
    return [dict create \
        loopgain "unity feedback through the Tian probe (inn on out), $vcm, $cl" \
        noise    "unity-gain follower, $vcm, $cl" \
        psrr     "unity-gain follower, $vcm, $cl" \
        cmrr     "unity-gain follower, the common-mode source on inp and in series with inn, $cl" \
        slew     "unity-gain follower, inp stepped [spec::param $s slew_lo] V to [spec::param $s slew_hi] V, $cl" \
        step     "inverting gain -1 about vcm: $net, $cl; a [spec::param $s step] V output step from 0.35 V" \
        mc       "[spec::param $s mc_copies] unity-gain followers on the mismatch library, $vcm, $cl each" \
        dc       "no load: the output walked through a level shift at unity feedback (swing), inp walked from vcm [spec::param $s vcm] V (input range)" \
        layout   "the bounding box of the layout Magic draws from the sizes"]
}

# opamp7t::Ns ns -- a time in ns as SPICE text: 1.09u for 1090, 0.5n for 0.5.
proc opamp7t::Ns {ns} {
    if {$ns >= 1000} { return [format %gu [expr {$ns / 1000.0}]] }
    return [format %gn $ns]
}

# opamp7t::prelude s elements -- text before the control script: .nodeset hints for each op amp
#   instance's internal nodes: without them ngspice can settle on a false
#   solution above the rails (seen at VDD = 1.98 V), the output at the
#   common mode. The hints only start the
#   Newton iteration; they do not hold the nodes.
proc opamp7t::prelude {s elements} {
    set vcm [spec::param $s vcm]
    set tail [format %.3g [expr {$vcm + 1.1}]]
    set sets {}
    foreach e $elements {
        lassign $e sym props nets
        if {$sym ne "opamp7t.sym"} { continue }
        regexp {name=(\S+)} $props - inst
        set g "v($inst.tail)=$tail v($inst.n1)=0.8 v($inst.n2)=0.8"
        # A follower's output too, at the common mode: with it free, the
        # loop-gain bench at sf 27 C 1.98 V settled on a false solution (the
        # tail at 2.43 V, 5.4 mA from the supply) for issue 42's design.
        # Only a follower's (inn on out, directly or through the probe's
        # 0 V source): the DC bench holds its outputs elsewhere, where the
        # same hint led its sweeps to false solutions.
        if {[Follower $e $elements]} { append g " v([dict get $nets out])=[format %.3g $vcm]" }
        lappend sets $g
    }
    set lines {}
    foreach g $sets { lappend lines ".nodeset $g" }
    return [join $lines \n]
}

# opamp7t::Follower e elements -- 1 when the op amp instance e is a
#   follower in the bench's elements: its inn and out one net, or joined by
#   a voltage source of 0 V dc.
proc opamp7t::Follower {e elements} {
    lassign $e - - nets
    if {![dict exists $nets out] || ![dict exists $nets inn]} { return 0 }
    set o [dict get $nets out]; set n [dict get $nets inn]
    if {$o in {0 gnd}} { return 0 }
    if {$o eq $n} { return 1 }
    foreach x $elements {
        lassign $x sym props pn
        if {$sym ne "vsource.sym" || ![dict exists $pn p] || ![dict exists $pn m]} { continue }
        if {[lsort [list [dict get $pn p] [dict get $pn m]]] eq [lsort [list $o $n]] && [regexp {value="dc 0[ "]} $props]} { return 1 }
    }
    return 0
}

# opamp7t::post bench dir results -- the figures a bench's files give: the
#   DC bench's limits from its sweeps; the slew bench's slew (the slower
#   edge); the step's slew (the slower edge, a figure beside the slew
#   bench's, no row) and settling (the later edge). An edge whose
#   measurement failed ("no event": its crossing never happened) makes the
#   figure that failed measurement (Edges).
proc opamp7t::post {b dir results} {
    switch -- $b {
        dc { return [DcLimits $dir $results] }
        slew {
            dict set results slew_vps [Edges min $results slew_rise_vps slew_fall_vps]
        }
        step {
            dict set results slew_vps [Edges min $results slew_rise_vps slew_fall_vps]
            dict set results settle_s [Edges max $results settle_rise_s settle_fall_s]
        }
    }
    return $results
}

# opamp7t::Edges fn results a b -- fn (min or max) of the results a and b;
#   the first of them that is not a number (a failed measurement) when
#   there is one.
proc opamp7t::Edges {fn results a b} {
    foreach k [list $a $b] {
        set v [dict get $results $k]
        if {![string is double -strict $v]} { return $v }
    }
    return [tcl::mathfunc::$fn [dict get $results $a] [dict get $results $b]]
}

# opamp7t::DcLimits dir results -- swing and input range from the DC
#   bench's windows (benches/dc.ctl). Each window is a DC sweep going out
#   across one crossing: the input error has moved elim from its value at
#   the middle (ref_sw, ref_ic), or the supply current of the input sweep's
#   amplifier has fallen by idrop, 10 % of the tail current, from its value
#   at icmr_ref (ref_it: low in the range, where the tail conducts; not at
#   vcm, where a tail already starved read the top high): all else in that
#   amplifier holds still, so that is the tail leaving saturation. The
#   limit is where the criterion is crossed, interpolated between the last
#   point inside and the first outside; it must hold at two points running
#   (a lone point where the sweep jumped to a false solution and back is
#   not a limit). A window that reaches the sweep's end without a crossing
#   gives "no crossing", a failed measurement (not the sweep's end as a
#   limit); a window that starts past the criterion or ends before it is an
#   error: the ramp's bracket missed. A reference missing or not a finite
#   number, or one where the amplifier does not work (xin's input error at
#   icmr_ref loop_v or more: its loop no longer holds the inputs; under the
#   input range's bottom by the 0.2 mV criterion the tail still carries its
#   whole current, and the reference holds), is an error naming
#   results.txt.
proc opamp7t::DcLimits {dir results} {
    set rpath [file join $dir results.txt]
    foreach k {ref_sw ref_ic ref_it icmr_ref ref_ic_at_ref elim idrop end_sw_lo end_sw_hi end_ic_lo end_ic_hi} {
        if {![dict exists $results $k]} { util::die "$rpath: no '$k' (the DC bench's reference)" NGSPICE }
        set v [dict get $results $k]
        if {![string is double -strict $v] || [catch {expr {abs($v) < Inf}} fin] || !$fin} {
            util::die "$rpath: '$k' is not a finite number ('$v')" NGSPICE
        }
    }
    set de [expr {abs([dict get $results ref_ic_at_ref])}]
    if {$de >= [oppoint::tol loop_v]} {
        util::die "$rpath: icmr_ref [dict get $results icmr_ref] V lies outside the amplifier's working range: xin's input error there is [format %.4g [expr {$de * 1e3}]] mV, past [format %.4g [expr {1e3 * [oppoint::tol loop_v]}]] mV; the input range's top needs its reference where the input stage conducts" NGSPICE
    }
    set d $results
    foreach {key file rule ref end} {
        swing_lo_v sw_lo e ref_sw end_sw_lo  swing_hi_v sw_hi e ref_sw end_sw_hi
        icmr_lo_v  ic_lo e ref_ic end_ic_lo  icmr_hi_v  ic_hi i ref_it end_ic_hi
    } {
        set y0 [dict get $results $ref]
        set lim [dict get $results [expr {$rule eq "e" ? "elim" : "idrop"}]]
        # wrdata columns: sweep value, x, sweep value, measure. dist >= 0 is
        # outside the limit.
        set pts {}
        set path [file join $dir $file.dat]
        foreach r [lut::ReadColumns $path 4] {
            lassign $r sw x - y
            set dist [expr {$rule eq "e" ? abs($y - $y0) - $lim : ($y0 - $y) - $lim}]
            lappend pts [list $sw $x $dist]
        }
        if {![llength $pts]} { util::die "$path: the DC window holds no point" NGSPICE }
        # The sweep runs outward from inside the range: a first point or
        # two past the criterion followed by two inside are false
        # solutions of a DC point solved afresh (a 1 mA design at ff 125 C
        # read 0.89 V of input error at the first, then 0.48 mV; a 2 mA one
        # at sf 125 C put its output at 1.89 V, then 0.01 V, then 0.24 V)
        # and are passed over. Past the criterion from the start, with no
        # two points inside after: the window began beyond the crossing.
        set j 0
        while {$j < [llength $pts] - 1 && ([lindex $pts $j 2] >= 0 || [lindex $pts $j+1 2] >= 0)} { incr j }
        if {$j > 0 && $j < [llength $pts] - 1} { set pts [lrange $pts $j end] }
        if {[lindex $pts 0 2] >= 0} {
            util::die "$path: the DC window starts past the $key criterion (the ramp's bracket missed)" NGSPICE
        }
        set hit ""
        for {set k 1} {$k < [llength $pts] - 1} {incr k} {
            if {[lindex $pts $k 2] >= 0 && [lindex $pts $k+1 2] >= 0} {
                lassign [lindex $pts $k-1] - xa da
                lassign [lindex $pts $k] - xb db
                set hit [expr {$xa + ($xb - $xa) * (-$da) / ($db - $da)}]
                break
            }
        }
        if {$hit eq ""} {
            lassign [lindex $pts end] sw x
            if {abs($sw - [dict get $results $end]) > 1e-6} {
                util::die "$path: no $key crossing in the DC window, which stops short of the sweep's end (the ramp's bracket missed)" NGSPICE
            }
            # Not reached: the sweep ended first. No figure.
            set hit "no crossing"
        }
        dict set d $key $hit
    }
    return $d
}

# ---------------------------------------------------------------- views

# opamp7t::devices sizes -- each device of the schematic with its nets:
#   {name device nets}. M1's gate is the inverting input: its drain is the
#   mirror's diode side. The matched rows' dummies follow (see rows).
proc opamp7t::devices {sizes} {
    set nz [expr {[dict exists $sizes devices Rz] ? "nz" : "n2"}]
    set conn [dict create \
        M1 {D n1 G inn S tail B tail} \
        M2 {D n2 G inp S tail B tail} \
        M3 {D n1 G n1 S vss B vss} \
        M4 {D n2 G n1 S vss B vss} \
        M5 {D out G n2 S vss B vss} \
        M6 {D out G ibias S vdd B vdd} \
        M7 {D ibias G ibias S vdd B vdd} \
        M8 {D tail G ibias S vdd B vdd} \
        Rz {P n2 M nz B vss} \
        Cc [list c0 $nz c1 out]]
    set out {}
    foreach name {M1 M2 M3 M4 M5 M6 M7 M8 Rz Cc} {
        if {![dict exists $sizes devices $name]} { continue }
        lappend out [list $name [dict get $sizes devices $name] [dict get $conn $name]]
    }
    # The two end fingers of a matched row sit in parallel (gate, source,
    # drain and bulk on the row's common source).
    foreach {row name} {pair MD1 load MD2} {
        set r [dict get [rows $sizes] $row]
        set n [dict get $r net]
        lappend out [list $name [dict create type [dict get $r type] w [expr {2 * [dict get $r fw]}] \
            l [dict get $r l] nf 2 role dummy] [list D $n G $n S $n B $n]]
    }
    return $out
}

# opamp7t::rows sizes -- the layout's matched rows, which the schematic
#   mirrors with their dummies: dict pair|load -> {device units fw l type
#   net}: units of two fingers per device (an even number, for ABBA), the
#   finger width, and the net the end dummies are tied to (the row's
#   common source).
proc opamp7t::rows {sizes} {
    set out {}
    foreach {row name net} {pair M1 tail load M3 vss} {
        set d [dict get $sizes devices $name]
        # ABBA needs an even number of units per device: fingers in fours.
        set nf [expr {4 * int(ceil([dict get $d nf] / 4.0))}]
        dict set out $row [dict create device $name units [expr {$nf / 2}] \
            fw [expr {[dict get $d w] / $nf}] l [dict get $d l] type [dict get $d type] net $net]
    }
    return $out
}

# opamp7t::layout_sizes sizes -- what layout.tcl's generator receives: the
#   sizes with the matched rows' plan (key rows).
proc opamp7t::layout_sizes {sizes} {
    return [dict merge $sizes [dict create rows [rows $sizes]]]
}

# opamp7t::matched -- the layout check's matched row: the input pair (gates
#   inp and inn), common-centroid, with a dummy at each end and a guard ring.
proc opamp7t::matched {} {
    return {{name {input pair} gates {inp inn}}}
}

# ---------------------------------------------------------------- reports

# opamp7t::plots s run -- the plots of one condition's bench data (specs for
#   plot::draw): Bode of the loop gain with PM marked, noise density, the
#   follower's slew step, the inverting step, offset histogram.
proc opamp7t::plots {s run} {
    lassign [plot::run_parts $run] d tag cond r
    set out {}
    if {[dict exists $r loopgain]} {
        set gb [dict get $r loopgain gb_hz]
        set pm [dict get $r loopgain pm_deg]
        lappend out [dict create name opamp7t_loopgain kind bode data [file join $d loopgain_$tag loopgain.dat] \
            title "Loop gain (Tian probe), $cond: GB [format %.1f [expr {$gb / 1e6}]] MHz, PM [format %.1f $pm] deg" \
            fc $gb pm $pm]
    }
    if {[dict exists $r noise]} {
        set lim [expr {[spec::limit $s noise_1mhz] * 1e-9}]
        lappend out [dict create name opamp7t_noise kind lines data [file join $d noise_$tag noise.dat] \
            title "Input-referred noise, unity-gain follower, $cond" log xy \
            xlabel {f (Hz)} ylabel {input noise (V/rtHz)} curves {{1:2 {}}} \
            lines [list [list $lim "[spec::limit $s noise_1mhz] nV/rtHz"]]]
    }
    # wrdata writes time and value for each vector: v(out) in column 2,
    # the input in column 4.
    if {[dict exists $r slew]} {
        set m [dict get $r slew]
        lappend out [dict create name opamp7t_slew kind lines data [file join $d slew_$tag slew.dat] \
            title [format "Slew, unity-gain follower, CL %g pF, %s: rising %.1f, falling %.1f V/us (20-80 %%)" \
                [expr {[spec::param $s cl] * 1e12}] $cond [expr {[dict get $m slew_rise_vps] / 1e6}] \
                [expr {[dict get $m slew_fall_vps] / 1e6}]] xlabel {t (us)} ylabel V \
            curves {{($1*1e6):2 out} {($1*1e6):4 inp}}]
    }
    if {[dict exists $r step]} {
        lappend out [dict create name opamp7t_step kind lines data [file join $d step_$tag step.dat] \
            title "Step, inverting gain -1, $cond" xlabel {t (us)} ylabel V \
            curves {{($1*1e6):2 out} {($1*1e6):4 vin}}]
    }
    if {[dict exists $r mc]} {
        set sig [dict get $r mc offset_sigma_v]
        lappend out [dict create name opamp7t_offset kind histogram data [file join $d mc_$tag mc.dat] \
            title [format "Offset, %s_mm Monte Carlo: sigma %.3f mV" [dict get $run corner] [expr {$sig * 1e3}]] \
            xlabel {offset (mV)} x {$1*1e3} bin [expr {max($sig * 1e3 / 3, 0.01)}]]
    }
    return $out
}

# opamp7t::agreement -- the rows whose prediction the datasheet sets beside
#   ngspice at each condition, and the acceptance it states.
proc opamp7t::agreement {} {
    return {rows {a0 gb pm noise_1mhz slew cmrr psrr_vdd psrr_vss swing_lo swing_hi icmr_lo icmr_hi settle} note {The lecture's equations (two poles, GB = gm1/Cc; the swing and input range at the devices' VDS(sat); the rejections from the devices' output conductances; slewing then one time constant for the settling), the full model and ngspice. The full model: the DC bench's circuits solved on the devices' I-V tables down into triode (the operating point, the swing and input range by the bench's criteria), then every device's gm, gds, gmb and capacitances at that point solved over frequency (loop gain, noise, rejections), and the step and slew benches integrated in time in the large signal. The slew column is the slew bench's 20-80 % figure (the unity-gain follower with CL, a step between slew_lo and slew_hi, the slower edge); the lecture's is min(Itail/Cc, (I6 - Itail)/CL). A tolerance is enforced only where the spec's agree lines reach (the section 'Prediction tolerances' above names each with its conditions: GB, phase margin and A0 at tt, the other rows at tt 27 C and the nominal supply; noise has none); there a prediction past it fails the run. At every other condition this table shows the disagreement as measured and no tolerance is claimed.}}
}

# opamp7t::note s -- the datasheet's note.
proc opamp7t::note {s} {
    return "Area: see the post-layout section (adpole signoff)."
}

# opamp7t::describe s sizes pred -- what 'adpole size' prints about the
#   design beside the device table: currents, gm, poles, Cc, M5.
proc opamp7t::describe {s sizes pred} {
    set b [dict get $sizes bias]
    set det [dict get $pred detail]
    set l {}
    lappend l "ibias [util::fmt [expr {[dict get $b ibias] * 1e6}]] uA, tail [util::fmt [expr {[dict get $b itail] * 1e6}]] uA, second stage [util::fmt [expr {[dict get $b i5] * 1e6}]] uA"
    lappend l "gm1 [util::fmt [expr {[dict get $det gm1] * 1e6}]] uS, gm3/gm1 [util::fmt [expr {[dict get $det gm3] / [dict get $det gm1]}] 3], gm5 [util::fmt [expr {[dict get $det gm5] * 1e6}]] uS"
    lappend l "poles: p1 [util::fmt [dict get $det p1_hz] 3] Hz, p2 [util::fmt [expr {[dict get $det p2_hz] / 1e6}] 3] MHz (gm5/CL [util::fmt [expr {[dict get $det p2_lecture_hz] / 1e6}] 3] MHz), mirror p3 [util::fmt [expr {[dict get $det p3_hz] / 1e6}] 3] MHz, Rz pole [expr {[dict get $det p4_hz] eq "Inf" ? "none" : "[util::fmt [expr {[dict get $det p4_hz] / 1e6}] 3] MHz"}], zero [expr {[dict get $det z_hz] eq "Inf" ? "at infinity (Rz = 1/gm5)" : "[util::fmt [expr {[dict get $det z_hz] / 1e6}] 3] MHz"}]"
    set ccmin [dict get $sizes choices cc_min_pm]
    set cc [dict get $det cc]
    lappend l "Cc [util::fmt [expr {$cc * 1e12}] 4] pF for PM [util::fmt [expr {[spec::limit $s pm] + [spec::choice $s margin_pm]}] 3] deg; the least Cc for the [spec::limit $s pm] deg limit is [util::fmt [expr {$ccmin * 1e12}] 4] pF: chosen Cc is [format %.0f [expr {($cc / $ccmin - 1) * 100}]] % above it"
    lappend l "M5 at the load's VGS: gm/ID [util::fmt [dict get $det gmid5] 3], VDS(sat) [util::fmt [dict get $det vdsat5] 3] V; systematic offset (VGS5 - VGS3)/A1 = [util::fmt [dict get $det sys_offset_mv] 2] mV"
    foreach w [dict get $det warnings] { lappend l "warning: $w" }
    return $l
}
