# opampbench.tcl -- the op amp's benches, run over corners, held against the
# spec table: figures.csv and datasheet.md.
#
# Benches (xschem/opamp_tb-<name>.sch): loopgain (Tian probe; A0, GB, PM,
# supply current, DC cross-check of A0), noise, psrr, cmrr, step (inverting
# gain -1: slew, settling, overshoot), mc (offset: N copies in one netlist on
# the mismatch library), dc (output swing, input common-mode range).

namespace eval opampbench {
    namespace export benches write_benches run check
    # Spec row <- bench result (scale to the row's unit).
    variable rowmap {
        a0         {loopgain a0_db 1}
        gb         {loopgain gb_hz 1e-6}
        pm         {loopgain pm_deg 1}
        idd        {loopgain idd_a 1e6}
        noise_1mhz {noise noise_1m_v 1e9}
        noise_int  {noise noise_int_v 1e6}
        offset     {mc offset_sigma_v 1e3}
        cmrr       {cmrr cmrr_db 1}
        psrr_vdd   {psrr psrr_vdd_db 1}
        psrr_vss   {psrr psrr_vss_db 1}
        slew       {step slew 1e-6}
        settle     {step settle 1e9}
        swing_lo   {dc swing_lo_v 1}
        swing_hi   {dc swing_hi_v 1}
        icmr_lo    {dc icmr_lo_v 1}
        icmr_hi    {dc icmr_hi_v 1}
        area       {layout area_mm2 1}
    }
}

# opampbench::benches -- the bench names.
proc opampbench::benches {} {
    return {loopgain noise psrr cmrr step mc dc}
}

# opampbench::Supplies ?copy? -- the bench's supply and bias elements.
proc opampbench::Supplies {{tag ""}} {
    return [list \
        [list vsource.sym "name=vvdd$tag value=\"dc \{vdd\} ac 0\"" [dict create p vdd m 0]] \
        [list vsource.sym "name=vvss$tag value=\"dc 0 ac 0\"" [dict create p vss m 0]] \
        [list isource.sym "name=iib$tag value=\"dc \{ibias\}\"" [dict create p ibias$tag m 0]]]
}

# opampbench::Amp name nets -- the op amp instance.
proc opampbench::Amp {name nets} {
    return [list opamp.sym "name=$name" $nets]
}

# opampbench::elements bench s sizes ?n? -- the elements and the control
#   fields of one bench for spec s and the design's sizes (n: Monte Carlo
#   copies).
proc opampbench::elements {b s sizes {n 30}} {
    set vcm [spec::param $s vcm]
    set amp {inp inp inn inn out out vdd vdd vss vss ibias ibias}
    set cl [list capa.sym "name=cl value=\{cl\} m=1" {p out m 0}]
    set vin [list vsource.sym "name=vin value=\"dc \{vcm\} ac 0\"" {p inp m 0}]
    set e [Supplies]
    set f [dict create PPD 20 VCM $vcm]
    switch -- $b {
        loopgain {
            lappend e [Amp x1 $amp] $cl \
                [list vsource.sym "name=vin value=\"dc \{vcm\}\"" {p inp m 0}] \
                [list vsource.sym "name=vprobe value=\"dc 0 ac 1\"" {p inn m out}] \
                [list isource.sym "name=iprobe value=\"dc 0 ac 0\"" {p 0 m inn}]
        }
        noise {
            lappend e [Amp x1 [dict replace $amp inn out]] $cl \
                [list vsource.sym "name=vin value=\"dc \{vcm\} ac 1\"" {p inp m 0}]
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
        step {
            set lo 0.35; set hi [expr {$lo + [spec::param $s step]}]
            # Inverting gain -1 about vcm: v(out) = 2 vcm - v(vin).
            set vinlo [expr {2 * $vcm - $lo}]; set vinhi [expr {2 * $vcm - $hi}]
            lappend e [Amp x1 [dict replace $amp inp ref]] $cl \
                [list vsource.sym "name=vref value=\"dc \{vcm\}\"" {p ref m 0}] \
                [list vsource.sym "name=vin value=\"pulse($vinlo $vinhi 100n 1n 1n 1u 2u)\"" {p vin m 0}] \
                [list res.sym "name=rin value=10k m=1" {P vin M inn}] \
                [list res.sym "name=rf value=10k m=1" {P inn M out}]
            dict set f VOLO $lo
            dict set f VOHI $hi
            dict set f TOL [spec::param $s settle_tol]
            dict set f TSTEP 0.5n
            dict set f TSTOP 2.1u
            dict set f TEDGE1 100n
            dict set f TMIDM 1.09u
            dict set f TEDGE2 1.101u
            dict set f TENDM 2.09u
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
            # +-12 mV in 3 mV steps measure them (benches/dc.ctl).
            dict set f SHMID $shmid
            dict set f SHLO [expr {-$vcm}]
            # Up to the highest supply of the spec's conditions: the swing's
            # sweep must pass the top rail at every supply, or it would stop
            # before the amplifier does (at 1.98 V it stopped at 1.8 V).
            set vmax [tcl::mathfunc::max {*}[dict get $s operating vdd] {*}[dict get $s short vdd]]
            dict set f SHHI [expr {$vmax - $vcm}]
            dict set f ICLO -0.4
            dict set f ICHI 1.2
            dict set f ELIM 0.0002
            dict set f IDROP [format %.4g [expr {0.1 * [dict get $sizes bias itail]}]]
            dict set f TRAMP 1e-3
            dict set f TSTEP 2e-6
            dict set f WIN 0.012
            dict set f FSTEP 0.003
        }
        default { util::die "unknown bench '$b'" NOBENCH }
    }
    return [list $e $f]
}

# opampbench::Nodesets s elements -- .nodeset hints for each op amp
#   instance's internal nodes: without them ngspice can settle on a false
#   solution above the rails (seen at VDD = 1.98 V). The hints only start the
#   Newton iteration; they do not hold the nodes.
proc opampbench::Nodesets {s elements} {
    set vcm [spec::param $s vcm]
    set tail [format %.3g [expr {$vcm + 1.1}]]
    set sets {}
    foreach e $elements {
        lassign $e sym props
        if {$sym ne "opamp.sym"} { continue }
        regexp {name=(\S+)} $props - inst
        lappend sets "v($inst.tail)=$tail v($inst.n1)=0.8 v($inst.n2)=0.8"
    }
    set lines {}
    foreach g $sets { lappend lines ".nodeset $g" }
    return [join $lines \n]
}

# opampbench::write_benches s sizes dir ?n? -- write every bench schematic
#   for the design into dir (beside opamp.sch and opamp.sym). Returns dict
#   bench -> path.
proc opampbench::write_benches {s sizes dir {n 30}} {
    set out {}
    foreach b [benches] {
        lassign [elements $b $s $sizes $n] e f
        set p [file join $dir opamp_tb-$b.sch]
        bench::write $p $e [Nodesets $s $e]\n[bench::control $b $f]
        dict set out $b $p
    }
    return $out
}

# opampbench::conditions s form -- list of {corner temp vdd} for the form
#   (short: CI; full: make).
proc opampbench::conditions {s form} {
    set c [dict get $s [expr {$form eq "short" ? "short" : "operating"}]]
    set out {}
    foreach corner [dict get $c corners] {
        foreach temp [dict get $c temps] {
            foreach vdd [dict get $c vdd] {
                lappend out [list $corner $temp $vdd]
            }
        }
    }
    return $out
}

# opampbench::run s sizes workdir ?options?
#   Write the views and benches into workdir/xschem, netlist them, run the
#   benches at the conditions. Options (dict): form short|full (CI's short
#   form or the full operating range), conditions (list of {corner temp vdd},
#   overrides form), benches (default all), n (Monte Carlo copies), seed,
#   jobs, dut (a netlist holding .subckt opamp, e.g. the layout's extraction,
#   simulated in place of the schematic's), fresh (1: simulate even where
#   this session's cache holds the run, see bench::run_all). Returns a list
#   of dicts {corner temp vdd results predicted}.
proc opampbench::run {s sizes workdir {options {}}} {
    set o [dict merge [dict create form short conditions {} benches [benches] \
        n 30 seed 1 jobs 0 dut "" fresh 0] $options]
    set bl [dict get $o benches]
    set xdir [file join $workdir xschem]
    opamp7t::schematic $sizes $xdir
    xschem::symdir [file normalize $xdir]
    set schs [write_benches $s $sizes $xdir [dict get $o n]]
    set nets {}
    foreach b $bl {
        dict set nets $b [xschem::netlist [dict get $schs $b] [file join $workdir netlist] "" $xdir]
        if {[dict get $o dut] ne ""} { SwapDut [dict get $nets $b] [dict get $o dut] }
    }
    set conds [dict get $o conditions]
    if {![llength $conds]} { set conds [conditions $s [dict get $o form]] }
    set runs {}
    foreach c $conds {
        lassign $c corner temp vdd seed
        set params [dict create vdd $vdd vcm [spec::param $s vcm] \
            ibias [dict get $sizes bias ibias] cl [spec::param $s cl]]
        foreach b $bl {
            set lib [expr {$b eq "mc" ? "${corner}_mm" : $corner}]
            set name [RunName $b $c]
            set r [dict create name $name netlist [dict get $nets $b] \
                dir [file join $workdir run $name] corner $lib temp $temp params $params \
                fresh [dict get $o fresh]]
            if {$b eq "mc"} { dict set r seed [dict get $o seed] }
            if {$seed ne ""} { dict set r seed $seed }
            lappend runs $r
        }
    }
    set res [bench::run_all $runs [dict get $o jobs]]
    # The DC bench's limits come from its sweeps.
    foreach r $runs {
        if {[string match dc_* [dict get $r name]]} {
            dict set res [dict get $r name] [DcLimits [dict get $r dir] \
                [dict get $res [dict get $r name]]]
        }
    }
    set out {}
    foreach c $conds {
        lassign $c corner temp vdd seed
        set rd {}
        foreach b $bl { dict set rd $b [dict get $res [RunName $b $c]] }
        # A process sample (corner mc) is predicted at tt.
        set pc [expr {$corner in [tech::corners] ? $corner : "tt"}]
        lut::characterize -corners $pc -temps $temp
        set pred [opamp7t::predict $s $sizes $pc $temp]
        lappend out [dict create corner $corner temp $temp vdd $vdd seed $seed results $rd \
            predicted $pred dir [file join $workdir run]]
    }
    return $out
}

# opampbench::RunName bench cond -- a run's name: bench_corner_temp_vdd, and
#   _s<seed> for a process sample.
proc opampbench::RunName {b c} {
    lassign $c corner temp vdd seed
    return ${b}_${corner}_${temp}_$vdd[expr {$seed eq "" ? "" : "_s$seed"}]
}

# opampbench::process s sizes workdir n ?seed? ?options? -- process Monte
#   Carlo: n runs of the benches (all but the mismatch bench) on the kit's
#   'mc' library (global process variation), seeds seed+1 .. seed+n, at 27 C
#   and the nominal supply. options as for run (benches may be narrowed).
#   Returns the runs, as run does.
proc opampbench::process {s sizes workdir n {seed 1} {options {}}} {
    set conds {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend conds [list mc 27 [spec::param $s vdd] [expr {$seed + $k}]]
    }
    set bl [lsearch -all -inline -not -exact [benches] mc]
    set o [dict merge [dict create benches $bl] $options [dict create conditions $conds]]
    return [run $s $sizes $workdir $o]
}

# opampbench::stats s checks -- per row over process samples: dict row ->
#   {n mean sigma min max fails}.
proc opampbench::stats {s checks} {
    set out {}
    foreach row [dict get $s rows] {
        set v {}
        set fails 0
        foreach c $checks {
            if {[dict get $c row] ne $row || [dict get $c measured] eq ""} { continue }
            lappend v [dict get $c measured]
            if {[dict get $c pass] eq "FAIL"} { incr fails }
        }
        if {![llength $v]} { continue }
        set n [llength $v]
        set m [expr {[tcl::mathop::+ {*}$v] / double($n)}]
        set ss 0.0
        foreach x $v { set ss [expr {$ss + ($x - $m) ** 2}] }
        set sd [expr {$n > 1 ? sqrt($ss / ($n - 1)) : 0.0}]
        dict set out $row [dict create n $n mean $m sigma $sd \
            min [tcl::mathfunc::min {*}$v] max [tcl::mathfunc::max {*}$v] fails $fails]
    }
    return $out
}

# opampbench::SwapDut netlist dut -- replace the body of .subckt opamp in a
#   bench netlist by the one in dut, keeping the bench's pin order.
proc opampbench::SwapDut {netlist dut} {
    set f [open $dut]; set d [read $f]; close $f
    if {![regexp -nocase {\n\.subckt opamp ([^\n]*)\n(.*?)\n\.ends} \n$d - dpins body]} {
        util::die "$dut: no .subckt opamp" BADNET
    }
    set f [open $netlist]; set n [read $f]; close $f
    if {![regexp -nocase -indices {\n\.subckt opamp ([^\n]*)\n(.*?)\n\.ends} $n - pins b]} {
        util::die "$netlist: no .subckt opamp to replace" BADNET
    }
    set bpins [string range $n {*}$pins]
    if {[lsort [string trim $bpins]] ne [lsort [string trim $dpins]]} {
        util::die "$dut: pins '[string trim $dpins]' differ from the bench's '[string trim $bpins]'" BADNET
    }
    set n [string replace $n {*}$b $body]
    util::write_atomic $netlist $n
}

# opampbench::DcLimits dir results -- swing and input range from the DC
#   bench's windows (benches/dc.ctl). Each window is a DC sweep going out
#   from the middle across one crossing: the input error has moved elim from
#   its value at the middle (ref_sw, ref_ic), or the supply current of the
#   input sweep's amplifier has fallen by idrop, 10 % of the tail current,
#   from its value at the middle (ref_it): all else in that amplifier holds
#   still, so that is the tail leaving saturation. The limit is where the
#   criterion is crossed, interpolated between the last point inside and
#   the first outside; it must hold at two points running (a lone point
#   where the sweep jumped to a false solution and back is not a limit).
#   A window that reaches the sweep's end without a crossing gives "no
#   crossing", a failed measurement (not the sweep's end as a limit); a
#   window that starts past the criterion or ends before it is an error:
#   the ramp's bracket missed.
proc opampbench::DcLimits {dir results} {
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
        foreach r [lut::ReadColumns [file join $dir $file.dat] 4] {
            lassign $r sw x - y
            set dist [expr {$rule eq "e" ? abs($y - $y0) - $lim : ($y0 - $y) - $lim}]
            lappend pts [list $sw $x $dist]
        }
        set path [file join $dir $file.dat]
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

# opampbench::measured results row -- a row's measured value from the bench
#   results (in the row's unit); "" when no bench gives it.
proc opampbench::measured {results row} {
    variable rowmap
    if {![dict exists $rowmap $row]} { return "" }
    lassign [dict get $rowmap $row] b key scale
    if {![dict exists $results $b]} { return "" }
    set r [dict get $results $b]
    switch -- $key {
        slew   { set v [expr {min([dict get $r slew_rise_vps], [dict get $r slew_fall_vps])}] }
        settle { set v [expr {max([dict get $r settle_rise_s], [dict get $r settle_fall_s])}] }
        default { set v [dict get $r $key] }
    }
    # A failed measurement ("no crossing") is passed on as it is.
    if {![string is double -strict $v]} { return $v }
    return [expr {$v * $scale}]
}

# opampbench::check s runs -- the table of figures: list of dicts {row corner
#   temp vdd brief limit predicted measured margin pass known}. pass is pass,
#   FAIL (every miss, wherever it is) or pending (no bench gives it); known
#   is the issue of the known gap (KNOWN_GAPS.md, spec::gaps) that lists a
#   miss, else "". measure: the command giving a row's measured value from a
#   run's results (the block's own, for other blocks than the op amp).
proc opampbench::check {s runs {measure opampbench::measured}} {
    set gaps [spec::gaps $s]
    set out {}
    foreach run $runs {
        foreach row [dict get $s rows] {
            set rd [spec::row $s $row]
            set m [{*}$measure [dict get $run results] $row]
            set p [dict get $run predicted $row]
            set known ""
            if {$m eq ""} {
                set margin ""; set pass pending
            } else {
                set margin [expr {[string is double -strict $m] ? [spec::margin $rd $m] : ""}]
                set pass [expr {[spec::pass $rd $m] ? "pass" : "FAIL"}]
                if {$pass eq "FAIL"} {
                    foreach g $gaps {
                        if {[dict get $g row] eq $row && [spec::gap_matches $g $run]} {
                            set known [dict get $g issue]; break
                        }
                    }
                }
            }
            lappend out [dict create row $row corner [dict get $run corner] \
                temp [dict get $run temp] vdd [dict get $run vdd] \
                brief [dict get $rd brief] limit [dict get $rd limit] \
                kind [dict get $rd kind] unit [dict get $rd unit] \
                predicted $p measured $m margin $margin pass $pass known $known]
        }
    }
    return $out
}
