# bodbench.tcl -- the brown-out monitor's benches (xschem bod_tb-<name>.sch):
#   ramp   power-up from 0 V (100 us), then slow ramps (1 ms) from vdd_max
#          down to vdd_low and back: trip points, hysteresis, supply current
#          in both states, output levels, out held low during power-up
#   fast   the same with 1 us ramps: delay of the assertion and the release
#   dip    a 1 us dip to 100 mV below the trip and back: assertion delay
#   noise  out held at vdd/2 by a slow servo on vref (bench only), vdd at
#          the trip: output rms noise 10 Hz - 10 MHz over the DC gain from vdd
#   mc     30 copies on the mismatch library sharing one slow ramp down:
#          the falling trips' mean, sigma and worst distance from 1.55 V
# An event that never happens (no trip) leaves a preset result that fails
# its row (a trip of 0 V, a delay of 1 s).

namespace eval bodbench {
    namespace export benches run
    variable rowmap {
        trip_fall     {ramp trip_fall_v 1}
        trip_fall_lo  {ramp trip_fall_v 1}
        hyst_max      {ramp hyst_v 1e3}
        hyst_min      {ramp hyst_v 1e3}
        noise         {noise noise_v 1e3}
        idd           {ramp idd_a 1e6}
        trip_rise     {ramp trip_rise_v 1}
        trip_sigma    {mc trip_sigma_v 1e3}
        trip_mc_worst {mc trip_worst_v 1e3}
        delay_dip     {dip delay_s 1e6}
        delay_fast    {fast delay_s 1e6}
        release_fast  {fast release_s 1e6}
        out_low       {ramp out_low_v 1}
        out_high      {ramp out_high_v 1}
        powerup_max   {ramp powerup_max_v 1}
    }
}

proc bodbench::benches {} { return {ramp fast dip noise mc} }

# bodbench::measured results row -- a row's value (row units) or "".
proc bodbench::measured {results row} {
    variable rowmap
    if {![dict exists $rowmap $row]} { return "" }
    lassign [dict get $rowmap $row] b key scale
    if {![dict exists $results $b $key]} { return "" }
    return [expr {[dict get $results $b $key] * $scale}]
}

# bodbench::Pwl points -- a pwl source value from {t v ...} (s, V).
proc bodbench::Pwl {points} {
    set p {}
    foreach {t v} $points { lappend p [format %.6g $t] [format %.6g $v] }
    return "pwl([join $p { }])"
}

# bodbench::elements b s ?n? -- {elements fields} of one bench.
proc bodbench::elements {b s {n 30}} {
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
            set w [Pwl [list 0 0 100e-6 $vmax 300e-6 $vmax 1.3e-3 $vlow 1.4e-3 $vlow 2.4e-3 $vmax 2.5e-3 $vmax]]
            set e [list [list vsource.sym "name=vvdd value=\"$w\"" {p vdd m 0}] $vss $vref $blk $cl]
            dict set f TPU [expr {100e-6 * $trip / $vmax}]
        }
        fast {
            set w [Pwl [list 0 0 100e-6 $vmax 200e-6 $vmax 201e-6 $vlow 230e-6 $vlow 231e-6 $vmax 280e-6 $vmax]]
            set e [list [list vsource.sym "name=vvdd value=\"$w\"" {p vdd m 0}] $vss $vref $blk $cl]
        }
        dip {
            set lo [expr {$trip - [spec::param $s dip]}]
            set w [Pwl [list 0 0 100e-6 $vnom 200e-6 $vnom 201e-6 $lo 221e-6 $lo 222e-6 $vnom 300e-6 $vnom]]
            set e [list [list vsource.sym "name=vvdd value=\"$w\"" {p vdd m 0}] $vss $vref $blk $cl]
        }
        noise {
            # Servo (bench only): vref = vref0 + 0.01 lp(v(out) - vdd/2),
            # with a pole far below 10 Hz, so it sets the operating point
            # and leaves the noise band alone.
            set e [list \
                [list vsource.sym "name=vvdd value=\"dc $trip ac 1\"" {p vdd m 0}] $vss \
                [list vsource.sym "name=vref0 value=\"dc \{vref\}\"" {p vr0 m 0}] \
                [list res.sym "name=rm1 value=1G m=1" {P vdd M mid}] \
                [list res.sym "name=rm2 value=1G m=1" {P mid M 0}] \
                [list vcvs.sym "name=eerr value=1" {p err m 0 cp out cm mid}] \
                [list res.sym "name=rlp value=1G m=1" {P err M lp}] \
                [list capa.sym "name=clp value=1 m=1" {p lp m 0}] \
                [list vcvs.sym "name=eref value=0.01" {p vref m vr0 cp lp cm 0}] \
                $blk $cl]
        }
        mc {
            # 1 ms per (vdd_max - vdd_low), as the slow ramp.
            set slope [expr {($vmax - $vlow) / 1e-3}]
            set w [Pwl [list 0 0 50e-6 $vnom 100e-6 $vnom [expr {100e-6 + ($vnom - $vlow) / $slope}] $vlow 1.2e-3 $vlow]]
            set e [list [list vsource.sym "name=vvdd value=\"$w\"" {p vdd m 0}] $vss $vref]
            set collect {}
            for {set k 0} {$k < $n} {incr k} {
                lappend e [list bod.sym "name=x$k" [dict create vdd vdd vss vss vref vref out o$k]] \
                    [list capa.sym "name=cl$k value=\{cl\} m=1" [dict create p o$k m 0]]
                lappend collect "let dq$k = v(o$k) - 0.5*v(vdd)" "let tq$k = 0" \
                    "meas tran tq$k when dq$k=0 fall=1 from=100u" "if tq$k > 0" \
                    "let tr\[$k\] = $vnom - (tq$k - 100e-6) * $slope" "end"
            }
            dict set f N $n
            dict set f COLLECT [join $collect \n]
        }
        default { util::die "unknown bench '$b'" NOBENCH }
    }
    return [list $e $f]
}

# bodbench::write_benches s sizes dir ?n? -- every bench schematic; dict
#   b -> path (the monitor's benches do not depend on its sizes).
proc bodbench::write_benches {s sizes dir {n 30}} {
    set out {}
    foreach b [benches] {
        lassign [elements $b $s $n] e f
        set p [file join $dir bod_tb-$b.sch]
        bench::write $p $e [bench::control bod_$b $f]
        dict set out $b $p
    }
    return $out
}

# bodbench::run s sizes workdir ?options? -- views, benches and runs, as
#   opampbench::run (options: form, conditions, benches, n, seed, jobs;
#   edit: a command given each bench netlist's path after netlisting, to
#   plant a fault in a copy; fresh: as opampbench::run).
#   Returns a list of dicts {corner temp vdd results predicted}.
proc bodbench::run {s sizes workdir {options {}}} {
    set o [dict merge [dict create form short conditions {} benches [benches] n 30 seed 1 jobs 0 edit "" fresh 0] $options]
    set xdir [file join $workdir xschem]
    bod::schematic $sizes $xdir
    xschem::symdir [file normalize $xdir]
    set schs [write_benches $s $sizes $xdir [dict get $o n]]
    set nets {}
    foreach b [dict get $o benches] {
        dict set nets $b [xschem::netlist [dict get $schs $b] [file join $workdir netlist] "" $xdir]
        if {[dict get $o edit] ne ""} { {*}[dict get $o edit] [dict get $nets $b] }
    }
    set conds [dict get $o conditions]
    if {![llength $conds]} { set conds [opampbench::conditions $s [dict get $o form]] }
    set runs {}
    foreach c $conds {
        lassign $c corner temp vdd
        set params [dict create vref [spec::param $s vref] cl [spec::param $s cl]]
        foreach b [dict get $o benches] {
            set name [opampbench::RunName $b $c]
            set r [dict create name $name netlist [dict get $nets $b] dir [file join $workdir run $name] \
                corner [expr {$b eq "mc" ? "${corner}_mm" : $corner}] temp $temp params $params \
                fresh [dict get $o fresh]]
            if {$b eq "mc"} { dict set r seed [dict get $o seed] }
            lappend runs $r
        }
    }
    set res [bench::run_all $runs [dict get $o jobs]]
    set out {}
    foreach c $conds {
        lassign $c corner temp vdd
        set rd {}
        foreach b [dict get $o benches] { dict set rd $b [dict get $res [opampbench::RunName $b $c]] }
        lut::characterize -corners $corner -temps $temp
        lappend out [dict create corner $corner temp $temp vdd $vdd results $rd \
            predicted [bod::predict $s $sizes $corner $temp] dir [file join $workdir run]]
    }
    return $out
}

# bodbench::check s runs -- the table of figures, as opampbench::check.
proc bodbench::check {s runs} {
    return [opampbench::check $s $runs bodbench::measured]
}
