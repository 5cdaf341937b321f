# block.tcl -- the brown-out monitor's contract with the core (tcl/block.tcl):
# pins, benches and the rows each measures, spec terms, bench elements,
# views and plots. The sizing and the equations are in size.tcl.
#
# Benches (xschem/bod_tb-<name>.sch):
#   ramp   power-up from 0 V (t_powerup), then slow ramps (t_slow) from vdd_max
#          down to vdd_low and back: trip points, hysteresis, supply current
#          in both states, output levels, out held low during power-up
#   fast   the same with fast ramps (t_fast): delay of the assertion and the release
#   dip    a 1 us dip to 100 mV below the trip and back: assertion delay
#   noise  vdd at the trip, out held at vdd/2 by a slow servo on vref and
#          fb low (the hysteresis' state at the falling trip; bench only):
#          the spec row noise as its reason defines it, the output's rms
#          noise over the band noise_flo - noise_fhi (params) over the DC
#          gain from vdd (benches/noise.ctl says why fb is held)
#   mc     30 copies on the mismatch library sharing one slow ramp down:
#          the falling trips' mean, sigma and worst distance from 1.55 V
# A result whose event never happens (no trip, no crossing) is written as
# the token no_event (tcl/bench.tcl), read as the failed measurement "no
# event" that fails its rows; no preset stands for a figure.


source [file join [file dirname [info script]] size.tcl]

namespace eval bod {
    namespace export pins benches terms elements run_params devices opcheck plots note post loads
}

# bod::pins -- the block's pins: {name dir side}.
proc bod::pins {} {
    return {{vref in left} {out out right} {vdd inout top} {vss inout bottom}}
}

# bod::benches -- each bench and the rows it measures: row -> {result key,
#   factor to the row's unit}.
proc bod::benches {} {
    return {
        ramp  {rows {trip_fall {trip_fall_v 1} trip_fall_lo {trip_fall_v 1} hyst_max {hyst_v 1e3}
                     hyst_min {hyst_v 1e3} idd {idd_a 1e6} trip_rise {trip_rise_v 1}
                     out_low {out_low_v 1} out_high {out_high_v 1} powerup_max {powerup_max_v 1}}}
        fast  {rows {delay_fast {delay_s 1e6} release_fast {release_s 1e6}}}
        dip   {rows {delay_dip {delay_s 1e6}}}
        noise {rows {noise {noise_v 1e3}}}
        mc    {library mismatch rows {trip_sigma {trip_sigma_v 1e3} trip_mc_worst {trip_worst_v 1e3}}}
    }
}

# bod::terms -- the spec's params this block needs, and its choices.
proc bod::terms {} {
    return {
        params {vdd vdd_max vdd_low vref dip cl noise_flo noise_fhi t_slow t_fast t_powerup mc_copies mc_seed}
        choices {
            hyst number idiv number rin number ibias number tail_units number
            stage2_units number gmid_pair number gmid_load number gmid_src number
            l_pair number l_load number l_src number l_drv number w_div number
            trip_sigma number rs_ratio number inv dict corner {tt ss ff sf fs} temp number
        }
    }
}

# bod::run_params s sizes -- the .param values of every run.
proc bod::run_params {s sizes} {
    return [dict create vref [spec::param $s vref] cl [spec::param $s cl]]
}

# bod::Pwl points -- a pwl source value from {t v ...} (s, V).
proc bod::Pwl {points} {
    set p {}
    foreach {t v} $points { lappend p [format %.6g $t] [format %.6g $v] }
    return "pwl([join $p { }])"
}

# bod::opcheck bench s sizes elements -- the checks of a bench's operating
#   point (tcl/oppoint.tcl): each monitor instance between the nets on its
#   vdd and vss pins (and its vref pin's, driven from outside). The noise
#   bench's servo holds the output at half the supply (within loop_v); the
#   transient benches start from a supply of 0 V, where every node lies at
#   ground or at the reference pin's voltage, within the rails' margin.
proc bod::opcheck {b s sizes elements} {
    set lv [oppoint::tol loop_v]
    set rails {}; set checks {}
    foreach e [lsearch -all -inline -index 0 $elements bod.sym] {
        lassign $e - props nets
        regexp {name=(\S+)} $props - x
        set x [string tolower $x]
        # The reference pin is driven from outside: at power-up it stands
        # above the supply, and the nodes it feeds (Rin's, the pair's gate)
        # with it.
        lappend rails [list $x [list [dict get $nets vdd] [dict get $nets vref]] [dict get $nets vss]]
        # The servo's reference, vdd/2, is the bench's net mid.
        if {$b eq "noise"} {
            lappend checks [list "$x's output held at half the supply (the servo's mid)" [dict get $nets out] mid -$lv $lv]
        }
    }
    return [dict create rails $rails checks $checks]
}

# bod::elements b s sizes ?n? -- {elements fields} of one bench.
proc bod::elements {b s sizes {n 30}} {
    set vmax [spec::param $s vdd_max]
    set vlow [spec::param $s vdd_low]
    set vnom [spec::param $s vdd]
    set trip [dict get [spec::row $s trip_fall] brief]
    set tripr [expr {$trip + [spec::choice $s hyst]}]
    set blk [list bod.sym "name=x1" {vdd vdd vss vss vref vref out out}]
    set cl [list capa.sym "name=cl value=\{cl\} m=1" {p out m 0}]
    set vss [list vsource.sym "name=vvss value=\"dc 0\"" {p vss m 0}]
    set vref [list vsource.sym "name=vvref value=\"dc \{vref\}\"" {p vref m 0}]
    set f [dict create TRIPF $trip TRIPR $tripr VMAX $vmax]
    switch -- $b {
        ramp {
            # Power-up in t_powerup, 200 us at vdd_max, down to vdd_low in
            # t_slow, 100 us there, up in t_slow, 100 us at vdd_max.
            set tpu [spec::param $s t_powerup]
            set ts [spec::param $s t_slow]
            set t1 [expr {$tpu + 200e-6}]; set t2 [expr {$t1 + $ts}]
            set t3 [expr {$t2 + 100e-6}]; set t4 [expr {$t3 + $ts}]; set t5 [expr {$t4 + 100e-6}]
            set w [Pwl [list 0 0 $tpu $vmax $t1 $vmax $t2 $vlow $t3 $vlow $t4 $vmax $t5 $vmax]]
            set e [list [list vsource.sym "name=vvdd value=\"$w\"" {p vdd m 0}] $vss $vref $blk $cl]
            dict set f TPU [expr {$tpu * $trip / $vmax}]
            foreach {k t} [list TSTOP $t5 TDOWN $t1 TUP $t2 TGA [expr {$t1 - 50e-6}] TGB [expr {$t1 - 10e-6}] \
                    TBA [expr {$t2 + 20e-6}] TBB [expr {$t2 + 80e-6}] TLOW [expr {$t2 + 50e-6}] THIGH [expr {$t1 - 20e-6}]] {
                dict set f $k [format %.6g $t]
            }
        }
        fast {
            # Power-up, 100 us at vdd_max, down to vdd_low in t_fast, 29 us
            # there, up in t_fast, 49 us at vdd_max.
            set tpu [spec::param $s t_powerup]
            set tf [spec::param $s t_fast]
            set ta [expr {$tpu + 100e-6}]; set tb [expr {$ta + $tf}]
            set tc [expr {$tb + 29e-6}]; set td [expr {$tc + $tf}]; set te [expr {$td + 49e-6}]
            set w [Pwl [list 0 0 $tpu $vmax $ta $vmax $tb $vlow $tc $vlow $td $vmax $te $vmax]]
            set e [list [list vsource.sym "name=vvdd value=\"$w\"" {p vdd m 0}] $vss $vref $blk $cl]
            foreach {k t} [list TSTOP $te TFROM [expr {$tpu + 50e-6}] TUPEND $td] { dict set f $k [format %.6g $t] }
        }
        dip {
            set lo [expr {$trip - [spec::param $s dip]}]
            set w [Pwl [list 0 0 100e-6 $vnom 200e-6 $vnom 201e-6 $lo 221e-6 $lo 222e-6 $vnom 300e-6 $vnom]]
            set e [list [list vsource.sym "name=vvdd value=\"$w\"" {p vdd m 0}] $vss $vref $blk $cl]
        }
        noise {
            # Servo (bench only): vref = vref0 + lp(v(out) - vdd/2), lp a
            # pole far below the band's bottom (noise.ctl), so it sets the
            # operating point and leaves the noise band alone. vfb holds
            # the hysteresis in its state at the falling trip (fb low) on
            # the block's net fb (ngspice names it x1.fb): with out at
            # vdd/2 the third inverter would close the latch's loop.
            dict set f FLO [spec::param $s noise_flo]
            dict set f FHI [spec::param $s noise_fhi]
            # Each res_xhigh_po's thermal noise, which ngspice leaves out of
            # the kit's resistor body: a noise-only source beside it
            # (bench::res_noise; noise.ctl's header).
            lassign [bench::res_noise bod $sizes x1 {vdd vdd vss vss vref vref out out}] rn names
            dict set f RNOISE [RnoiseLines $names]
            set e [list \
                [list vsource.sym "name=vvdd value=\"dc $trip ac 1\"" {p vdd m 0}] $vss \
                [list vsource.sym "name=vref0 value=\"dc \{vref\}\"" {p vr0 m 0}] \
                [list res.sym "name=rm1 value=1G m=1" {P vdd M mid}] \
                [list res.sym "name=rm2 value=1G m=1" {P mid M 0}] \
                [list vcvs.sym "name=eerr value=1" {p err m 0 cp out cm mid}] \
                [list res.sym "name=rlp value=1G m=1" {P err M lp}] \
                [list capa.sym "name=clp value=1k m=1" {p lp m 0}] \
                [list vcvs.sym "name=eref value=1" {p vref m vr0 cp lp cm 0}] \
                [list vsource.sym "name=vfb value=\"dc 0\"" {p x1.fb m 0}] \
                $blk $cl {*}$rn]
        }
        mc {
            # t_slow per (vdd_max - vdd_low), as the slow ramp.
            set slope [expr {($vmax - $vlow) / [spec::param $s t_slow]}]
            set w [Pwl [list 0 0 50e-6 $vnom 100e-6 $vnom [expr {100e-6 + ($vnom - $vlow) / $slope}] $vlow 1.2e-3 $vlow]]
            set e [list [list vsource.sym "name=vvdd value=\"$w\"" {p vdd m 0}] $vss $vref]
            set collect {}
            for {set k 0} {$k < $n} {incr k} {
                lappend e [list bod.sym "name=x$k" [dict create vdd vdd vss vss vref vref out o$k]] \
                    [list capa.sym "name=cl$k value=\{cl\} m=1" [dict create p o$k m 0]]
                lappend collect "let dq$k = v(o$k) - 0.5*v(vdd)" "let tq$k = 0" \
                    "meas tran tq$k when dq$k=0 fall=1 from=100u" "if tq$k > 0" \
                    "meas tran vq$k find v(vdd) at=tq$k" "let tr\[$k\] = vq$k" "end"
            }
            dict set f N $n
            dict set f COLLECT [join $collect \n]
        }
        default { util::die "bod has no bench '$b'" NOBENCH }
    }
    return [list $e $f]
}

# bod::loads s -- each bench's configuration and load as the spec sets
#   them (elements writes them): bench -> one line, for the datasheet.
proc bod::loads {s} {
    set cl "CL [util::si [spec::param $s cl] F] on out"
    set ref "vref [spec::param $s vref] V"
    set r "[spec::param $s vdd_max] V to [spec::param $s vdd_low] V and back"
    return [dict create \
        ramp  "vdd from 0 V in [util::si [spec::param $s t_powerup] s], then $r in [util::si [spec::param $s t_slow] s], $ref, $cl" \
        fast  "vdd $r in [util::si [spec::param $s t_fast] s], $ref, $cl" \
        dip   "vdd dips [spec::param $s dip] V below the falling trip for 20 us, $ref, $cl" \
        noise "vdd at the falling trip, out held at vdd/2 by a slow servo on vref (1 Gohm, 1 kF), fb held low, $cl" \
        mc    "[spec::param $s mc_copies] copies on the mismatch library sharing one slow ramp down, $ref, $cl each"]
}

# bod::RnoiseLines names -- the noise control script's lines that write
#   each added resistor source's part of the figure (rnoise_<name>_v: its
#   output rms over the band over the gain, from the integrated plot of a
#   noise run with per-device contributions) and their sum in power
#   (noise_r_v).
proc bod::RnoiseLines {names} {
    set l [list "let rsq = 0"]
    foreach n $names {
        lappend l "let rn = onoise_total_$n / gain_vv" "echo rnoise_[string range $n 3 end]_v \$&rn >> results.txt" \
            "let rsq = rsq + rn * rn"
    }
    lappend l "let noise_r_v = sqrt(rsq)" "echo noise_r_v \$&noise_r_v >> results.txt"
    return [join $l \n]
}

# bod::devices sizes -- each device with its nets: the 7T core (M1-M8, no
#   Cc or Rz) with ref on M1, tap on M2, s as the stage output and ib as the
#   bias; then the inverters and the resistors.
proc bod::devices {sizes} {
    set conn {
        M1 {D n1 G ref S tail B tail}
        M2 {D n2 G tap S tail B tail}
        M3 {D n1 G n1 S vss B vss}
        M4 {D n2 G n1 S vss B vss}
        M5 {D s G n2 S vss B vss}
        M6 {D s G ib S vdd B vdd}
        M7 {D ib G ib S vdd B vdd}
        M8 {D tail G ib S vdd B vdd}
        MN9 {D sb G s S vss B vss}
        MP9 {D sb G s S vdd B vdd}
        MN10 {D out G sb S vss B vss}
        MP10 {D out G sb S vdd B vdd}
        MN11 {D fb G out S vss B vss}
        MP11 {D fb G out S vdd B vdd}
        Rtop {P vdd M tap B vss}
        Rbot {P tap M vss B vss}
        Rin {P vref M ref B vss}
        Rh {P fb M ref B vss}
        Rb {P ib M vss B vss}
        Rs {P s M vss B vss}
    }
    set out {}
    dict for {name d} [dict get $sizes devices] {
        lappend out [list $name $d [dict get $conn $name]]
    }
    return $out
}

# bod::plots s run -- the plots of one condition (specs for plot::draw): the
#   slow ramp with the trip points marked, the fast ramp and the dip, and the
#   Monte Carlo histogram of the falling trip.
proc bod::plots {s run} {
    lassign [plot::run_parts $run] d tag cond r
    set out {}
    if {[dict exists $r ramp]} {
        set vf [dict get $r ramp trip_fall_v]
        set vr [dict get $r ramp trip_rise_v]
        lappend out [dict create name bod_ramp kind lines data [file join $d ramp_$tag ramp.dat] \
            title [format "Slow ramps (1 ms), %s: falling trip %.4f V, rising trip %.4f V" $cond $vf $vr] \
            xlabel {t (ms)} ylabel V key {bottom right} curves {{($1*1e3):2 vdd} {($1*1e3):4 out}} \
            lines [list [list $vf {falling trip}] [list $vr {rising trip}]]]
    }
    set trip [dict get [spec::row $s trip_fall] brief]
    foreach {b title} {fast {Fast ramps (1 us)} dip {Dip to 100 mV below the trip}} {
        if {![dict exists $r $b]} { continue }
        lappend out [dict create name bod_$b kind lines data [file join $d ${b}_$tag $b.dat] \
            title "$title, $cond: delay [util::fmt [expr {[dict get $r $b delay_s] * 1e6}] 3] us" \
            xlabel {t (us)} ylabel V key {bottom right} xrange {150 280} \
            curves {{($1*1e6):2 vdd} {($1*1e6):4 out}} lines [list [list $trip trip]]]
    }
    if {[dict exists $r mc]} {
        set sig [dict get $r mc trip_sigma_v]
        lappend out [dict create name bod_trip_mc kind histogram data [file join $d mc_$tag mc.dat] \
            title [format "Falling trip, %s_mm Monte Carlo: sigma %.1f mV" [dict get $run corner] [expr {$sig * 1e3}]] \
            xlabel {falling trip (V)} x {$1} bin [expr {max($sig / 3, 1e-4)}]]
    }
    return $out
}

# bod::note s -- the datasheet's note.
proc bod::note {s} {
    return "vref [spec::param $s vref] V (ideal, external)."
}

# bod::post b dir results -- the noise bench's figures at the 12 digits of
#   its noise.txt ('[plot.]name = value' lines of ngspice's print) in place
#   of the 6 that echo writes to results.txt; other benches as they are.
proc bod::post {b dir results} {
    if {$b ne "noise"} { return $results }
    set path [file join $dir noise.txt]
    if {![file readable $path]} { util::die "bench noise wrote no $path" NGSPICE }
    set f [open $path]; set text [read $f]; close $f
    foreach key {noise_v vout_rms_v gain_vv} {
        if {![regexp -line "^(?:\\S+\\.)?$key = (\\S+)\$" $text - v] || ![string is double -strict $v]} {
            util::die "$path: no number for '$key': its measurement failed" NGSPICE
        }
        dict set results $key $v
    }
    return $results
}

# bod::describe s sizes pred -- what 'adpole size' prints about the design
#   beside the device table.
proc bod::describe {s sizes pred} {
    set c [dict get $sizes choices]
    set b [dict get $sizes bias]
    return [list \
        "ibias [util::fmt [expr {[dict get $b ibias] * 1e6}]] uA at the trip (VSG7 [util::fmt [dict get $c vsg7] 3] V), tail [util::fmt [expr {[dict get $b itail] * 1e6}]] uA, second stage [util::fmt [expr {[dict get $b i5] * 1e6}]] uA" \
        "divider k = [util::fmt [dict get $c k] 4], hysteresis ratio r = Rin/(Rin+Rh) = [util::fmt [dict get $c r] 4]" \
        "vref [dict get $c vref] V (nominal, external): falling trip = (1-r) vref/k, so d(trip)/d(vref) = [util::fmt [expr {(1 - [dict get $c r]) / [dict get $c k]}] 4] V/V; the reference's output resistance adds to Rin"]
}
