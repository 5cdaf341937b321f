# opamp7t_bench.test -- the op amp's views and benches: the short form over
# tt, ss and ff holds every row, predictions agree with ngspice, and planted
# faults fail the rows they should.
source [file join [file dirname [info script]] helpers.tcl]

set s [spec::read [specpath opamp7t]]
set design [device::read_sizes [sizespath opamp7t]]

# ---------------------------------------------------------------- views
test views-committed {blocks/opamp7t/xschem holds what the tool writes for the design: the block and every bench} -body {
    set d [testdir views]
    bench::write_benches $s $design $d
    set out {}
    foreach f [lsort [glob -tails -directory [file join $::top blocks opamp7t xschem] *]] {
        set a [open [file join $d $f]]; set x [read $a]; close $a
        set b [open [file join $::top blocks opamp7t xschem $f]]; set y [read $b]; close $b
        lappend out [expr {$x eq $y}]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

test views-no-ideal {the block's netlist holds only kit devices (no ideal element)} -body {
    set d [testdir views-net]
    xschem::block_views opamp7t $design $d
    xschem::symdir [file normalize $d]
    set net [xschem::netlist [file join $d opamp7t.sch] $d opamp7t.spice $d]
    set f [open $net]; set text [read $f]; close $f
    set bad {}
    foreach line [split $text \n] {
        if {[regexp {^[A-Za-z]} $line] && ![regexp {^X\S+ .* sky130_fd_pr__(nfet_01v8|pfet_01v8|cap_mim_m3_1|res_xhigh_po_\d+p\d+) } $line]} {
            lappend bad [lindex $line 0]
        }
    }
    set bad
} -result {}

# ---------------------------------------------------------------- short form
set runs [bench::run $s $design [testdir bench-short] {form short}]
set checks [bench::check $s $runs]

test short-conditions {the short form runs tt, ss and ff at 27 C and 1.8 V} -body {
    set c {}
    foreach r $runs { lappend c [list [dict get $r corner] [dict get $r temp] [dict get $r vdd]] }
    set c
} -result {{tt 27 1.8} {ss 27 1.8} {ff 27 1.8}}

test short-all-pass {every row passes at tt, ss and ff (area waits for the layout)} -body {
    set bad {}
    foreach c $checks {
        if {[dict get $c pass] eq "pass"} { continue }
        if {[dict get $c row] eq "area" && [dict get $c pass] eq "pending"} { continue }
        lappend bad "[dict get $c row]@[dict get $c corner]=[util::fmt [dict get $c measured]]"
    }
    set bad
} -result {}

proc at {row corner what} {
    foreach c $::checks {
        if {[dict get $c row] eq $row && [dict get $c corner] eq $corner} { return [dict get $c $what] }
    }
    error "no $row at $corner"
}

test agree-tt {tt 27 C: every prediction tolerance of the spec holds (GB 20 %, PM 8 deg, A0 4 dB: the brief's acceptance; the swing's and input range's edges 20 mV, CMRR and PSRR 3 dB, slew 10 %, settling 15 %)} -body {
    lmap a [bench::agreement $s $runs] { list [dict get $a row] [dict get $a corner] [dict get $a pass] }
} -result {{gb tt pass} {pm tt pass} {a0 tt pass} {swing_lo tt pass} {swing_hi tt pass} {icmr_lo tt pass} {icmr_hi tt pass} {cmrr tt pass} {psrr_vdd tt pass} {psrr_vss tt pass} {slew tt pass} {settle tt pass}}

# planted row factor add ?run? ?spec? -- a run (default the tt run) with its
#   prediction of row set to the measured figure times factor plus add; the
#   agreement's verdict (spec default the block's).
proc planted {row factor add {r ""} {s ""}} {
    if {$r eq ""} { set r [lindex $::runs 0] }
    if {$s eq ""} { set s $::s }
    set m [bench::measured $s [dict get $r results] $row]
    dict set r predicted $row [expr {$m * $factor + $add}]
    foreach a [bench::agreement $s [list $r]] { if {[dict get $a row] eq $row} { return [dict get $a pass] } }
}

test agree-edges {a prediction just past each tolerance fails, just inside passes} -body {
    list [planted gb 1.201 0] [planted gb 1.199 0] [planted gb 0.799 0] \
        [planted pm 1 8.01] [planted pm 1 -7.99] [planted a0 1 -4.01] [planted a0 1 3.99]
} -result {FAIL pass FAIL FAIL pass FAIL pass}

test agree-edges-dc-large {the DC and large-signal rows: a prediction just past each tolerance fails on each side, just inside passes} -body {
    set out {}
    foreach row {swing_lo swing_hi icmr_lo icmr_hi} {
        lappend out $row [planted $row 1 0.0201] [planted $row 1 -0.0201] [planted $row 1 0.0199] [planted $row 1 -0.0199]
    }
    foreach row {cmrr psrr_vdd psrr_vss} {
        lappend out $row [planted $row 1 3.01] [planted $row 1 -3.01] [planted $row 1 2.99] [planted $row 1 -2.99]
    }
    lappend out slew [planted slew 1.101 0] [planted slew 0.899 0] [planted slew 1.099 0] [planted slew 0.901 0]
    lappend out settle [planted settle 1.151 0] [planted settle 0.849 0] [planted settle 1.149 0] [planted settle 0.851 0]
} -result {swing_lo FAIL FAIL pass pass swing_hi FAIL FAIL pass pass icmr_lo FAIL FAIL pass pass icmr_hi FAIL FAIL pass pass cmrr FAIL FAIL pass pass psrr_vdd FAIL FAIL pass pass psrr_vss FAIL FAIL pass pass slew FAIL FAIL pass pass settle FAIL FAIL pass pass}

# ---------------------------------------------------------------- an extreme condition
# sf -40 C at 1.62 V: the tail leaves saturation (in triode at vcm), the
# pair's range collapses; the DC, rejection, slew and step benches there.
set xbenches {dc cmrr psrr slew step}
set xruns [bench::run $s $design [testdir bench-sf-40] [dict create conditions {{sf -40 1.62}} benches $xbenches]]
# The spec with every agree line reaching every condition.
set xs $s
dict for {row a} [dict get $s agree] { dict set xs agree $row conditions {} }

test agree-extreme {sf -40 C 1.62 V: the DC and large-signal rows' predictions within the agree lines' tolerances (20 mV, 3 dB, slew 10 %, settling 15 %)} -body {
    set out {}
    foreach a [bench::agreement $xs $xruns] {
        if {[dict get $a pass] eq "pending"} { continue }
        lappend out [list [dict get $a row] [dict get $a pass]]
    }
    set out
} -result {{swing_lo pass} {swing_hi pass} {icmr_lo pass} {icmr_hi pass} {cmrr pass} {psrr_vdd pass} {psrr_vss pass} {slew pass} {settle pass}}

test agree-extreme-edges {sf -40 C 1.62 V: a prediction just past each tolerance fails there} -body {
    set r [lindex $xruns 0]
    list [planted swing_hi 1 -0.0201 $r $xs] [planted icmr_lo 1 0.0201 $r $xs] [planted cmrr 1 3.01 $r $xs] \
        [planted psrr_vdd 1 -3.01 $r $xs] [planted slew 1.101 0 $r $xs] [planted settle 0.849 0 $r $xs] \
        [planted icmr_hi 1 0.0199 $r $xs]
} -result {FAIL FAIL FAIL FAIL FAIL FAIL pass}

# The input range's top from a reference that is on (issue 45): xin's supply
# current against its value at icmr_ref, low in the range, not at vcm.

# refatvcm path -- A DELIBERATE TEST FAULT, applied to a copy of the DC
#   bench's netlist only: its control script takes the input range's top's
#   reference at vcm (0.4 V) again, as the bench did before issue 45: every
#   0.2 of the script (icmr_ref: the ramp up's start, the bracket's base,
#   the reference's op, the written icmr_ref) becomes 0.4.
proc refatvcm {path} {
    set f [open $path]; set t [read $f]; close $f
    set a [string first "\n.control" $t]; set b [string first "\n.endc" $t]
    set ctl [string range $t $a $b]
    if {[regsub -all {\m0\.2\M} $ctl 0.4 ctl] < 6} { error "refatvcm: the deck's icmr_ref not found in $path" }
    util::write_atomic $path [string replace $t $a $b $ctl]
}

test icmr-hi-starved {issue 45's committed design (tests/cases/starved/99f4f4a.sizes.tcl) at sf -40 C 1.62 V, the tail carrying less at vcm than at icmr_ref: the top, from the supply current at icmr_ref, lies under vcm and above icmr_ref; the deck planted to take its reference at vcm (refatvcm) reads it above vcm} -body {
    set old [device::read_sizes [file join $::top tests cases starved 99f4f4a.sizes.tcl] opamp7t]
    set r [dict get [lindex [bench::run $s $old [testdir icmr-starved] [dict create conditions {{sf -40 1.62}} benches dc]] 0] results dc]
    set vcm [spec::param $s vcm]
    set d [testdir icmr-refatvcm]
    set p [dict get [lindex [bench::run $s $old $d [dict create conditions {{sf -40 1.62}} benches dc edit refatvcm]] 0] results dc]
    list [dict get $r icmr_ref] [expr {[dict get $r icmr_hi_v] < $vcm}] [expr {[dict get $r icmr_hi_v] > [dict get $r icmr_ref]}] \
        [dict get $p icmr_ref] [expr {[dict get $p icmr_hi_v] > $vcm}]
} -result {0.2 1 1 0.4 1}

test icmr-hi-ref-under-bottom {issue 45's design (tests/cases/starved) at sf -40 C 1.62 V, its tail starved at vcm: the DC bench takes the reference at icmr_ref (under the range's bottom by the 0.2 mV criterion, the tail whole there) and the top shrinks under vcm (0.425 V from a reference at vcm), within 20 mV of the full model} -body {
    set z [device::read_sizes [file join $::top tests cases starved c674493.sizes.tcl] opamp7t]
    set r [lindex [bench::run $s $z [testdir icmr-under] [dict create conditions {{sf -40 1.62}} benches dc]] 0]
    set m [dict get $r results dc icmr_hi_v]
    set p [dict get $r predicted icmr_hi]
    puts "icmr-hi-ref-under-bottom: issue 45's design at sf -40 C 1.62 V: icmr_hi $m V (model $p V)"
    list [expr {$m < [spec::param $s vcm]}] [expr {abs($m - $p) < 0.02}]
} -result {1 1}

# sweepwindow path -- A DELIBERATE TEST FAULT, applied to a copy of the DC
#   bench's netlist only: the top's window is one DC sweep again, as it
#   was before issue 45 (no point checked, none solved again).
proc sweepwindow {path} {
    set f [open $path]; set t [read $f]; close $f
    set a [string first "let icn = " $t]; set b [string first "echo adpole_done" $t]
    if {$a < 0 || $b < $a} { error "sweepwindow: the top's window not found in $path" }
    util::write_atomic $path [string replace $t $a $b-1 "dc vin2 \$ic_hi_a \$ic_hi_b 0.003\nlet it = -i(vvddi)\nwrdata ic_hi.dat v(in2) it\n"]
}

test icmr-hi-window-false-point {issue 45's committed design (tests/cases/starved/99f4f4a.sizes.tcl; issue 23's design meets no false point there) at fs 27 C 1.98 V: a point of the top's window lands on a false solution (xin's output at the rail) and is solved again by source stepping, the top within 2 mV of the full model's; the deck planted to measure the window by one DC sweep again (sweepwindow) keeps the false solution to the window's end and reads it as the top, 18 mV under} -body {
    set out {}
    set old [device::read_sizes [file join $::top tests cases starved 99f4f4a.sizes.tcl] opamp7t]
    foreach {name edit} {true "" planted sweepwindow} {
        set d [testdir icmr-window-$name]
        set o [dict create conditions {{fs 27 1.98}} benches dc fresh 1]
        if {$edit ne ""} { dict set o edit $edit }
        set r [lindex [bench::run $s $old $d $o] 0]
        set f [open [file join $d run dc_fs_27_1.98 dc_fs_27_1.98.log]]; set log [read $f]; close $f
        set dv [expr {[dict get $r results dc icmr_hi_v] - [dict get $r predicted icmr_hi]}]
        lappend out [regexp {adpole_retry: dc window of icmr_hi: a false operating point} $log] [expr {abs($dv) < 0.002}]
    }
    set out
} -result {1 1 0 0}

test agree-slew {tt, ss, ff: slew at unity feedback (the slew bench) predicted within 10 % of ngspice} -body {
    set bad {}
    foreach corner {tt ss ff} {
        set p [at slew $corner predicted]; set m [at slew $corner measured]
        if {abs($p / $m - 1) > 0.10} { lappend bad "$corner [util::fmt $p 4] / [util::fmt $m 4] V/us" }
    }
    set bad
} -result {}

test slew-both-benches {the slew row is the slew bench's slower edge; the step bench still writes its own slew beside it} -body {
    set r [dict get [lindex $runs 0] results]
    set sl [dict get $r slew]
    list [expr {[dict get $sl slew_vps] == min([dict get $sl slew_rise_vps], [dict get $sl slew_fall_vps])}] \
        [expr {abs([at slew tt measured] - [dict get $sl slew_vps] * 1e-6) < 1e-9}] \
        [llength [lmap k {slew_rise_peak_vps slew_fall_peak_vps} { expr {[dict get $sl $k] > 0 ? 1 : [continue]} }]] \
        [llength [lmap k {slew_rise_vps slew_fall_vps settle_rise_s settle_fall_s} { expr {[dict exists $r step $k] ? 1 : [continue]} }]]
} -result {1 1 2 4}

test slew-step-inside {the slew bench's step lies inside the ranges the DC bench measures at tt, ss and ff: above the output swing's bottom and the input range's, at or under the input range's top} -body {
    set bad {}
    foreach r $runs {
        set dc [dict get $r results dc]
        set lo [spec::param $s slew_lo]; set hi [spec::param $s slew_hi]
        if {$lo <= [dict get $dc swing_lo_v] || $lo <= [dict get $dc icmr_lo_v] || $hi > [dict get $dc icmr_hi_v]} {
            lappend bad "[dict get $r corner]: $lo-$hi V against swing_lo [dict get $dc swing_lo_v], input [dict get $dc icmr_lo_v] to [dict get $dc icmr_hi_v]"
        }
    }
    set bad
} -result {}

test a0-dc-crosscheck {the open-loop DC transfer agrees with the Tian loop gain within 1 dB} -body {
    set r [dict get [lindex $runs 0] results loopgain]
    expr {abs([dict get $r a0_dc_db] - [dict get $r a0_db]) <= 1}
} -result 1

# ---------------------------------------------------------------- resistor noise
# ngspice gives the kit's res_xhigh_po body no thermal noise; the noise
# bench adds Rz's beside it (bench::res_noise, noise.ctl).
set opconn {inp inp inn out out out vdd vdd vss vss ibias ibias}
set noisedeck [file join $::top build tests bench-short netlist opamp7t_tb-noise.spice]

test noise-rz-source {the noise deck the tool writes holds one noise source per strip of Rz, across x1.n2 and x1.nz, Rn = R^2/Rbody} -body {
    set f [open $noisedeck]; set text [read $f]; close $f
    list [regexp -line {^frn_rz x1.n2 x1.nz vrn_rz 1$} $text] [rsource_problems $noisedeck opamp7t $design $opconn]
} -result {1 {}}

test noise-rz-source-missing {a copy of the noise deck without Rz's source (a deliberate test fault) is caught, naming Rz} -body {
    set p [file join [testdir rz-source-missing] opamp7t_tb-noise.spice]
    file copy $noisedeck $p
    patch $p {^frn_rz .*\n} {}
    rsource_problems $p opamp7t $design $opconn
} -result {{Rz: no source}}

# rz_problems runs -- where ngspice's part of Rz's added sources in the
#   density at f_spot (noise_rz_1m_v) and the full model's (predict's
#   detail noise_rz_1mhz, nV/rtHz) differ by more than 5 %. The model
#   draws Rz at the sizes' r with 4kT/r across it, the bench the body's
#   4kT Rbody in series (device::res_kit): far below Cc's impedance at
#   f_spot, Rz's noise reaches the input as a voltage in series with Cc,
#   so the model's is scaled by sqrt(Rbody/r).
proc rz_problems {runs} {
    set d [dict get $::design devices Rz]
    set k [expr {sqrt([dict get [device::res_kit $d] body] / [dict get $d r])}]
    set bad {}
    foreach r $runs {
        set m [dict get $r results noise noise_rz_1m_v]
        set p [expr {[dict get $r predicted detail noise_rz_1mhz] * 1e-9 * $k}]
        if {abs($m / $p - 1) > 0.05} { lappend bad "[dict get $r corner]: ngspice [util::fmt $m 4], model [util::fmt $p 4] V/rtHz" }
    }
    return $bad
}

test noise-rz-model {Rz's part of the density at f_spot: ngspice's, from the added sources, agrees with the full model's at tt, ss and ff (5 %)} -body {
    list [llength $runs] [rz_problems $runs]
} -result {3 {}}

# no_rz_source path -- a deliberate test fault: the noise deck's injected
#   Rz noise removed (its frn_ line).
proc no_rz_source {path} { patch $path {^frn_rz .*\n} {} }

test noise-rz-removed {without the added source (a deliberate test fault) ngspice's Rz part falls away and the comparison with the model fails} -body {
    set r [bench::run $::s $design [testdir rz-removed] {conditions {{tt 27 1.8}} benches noise edit no_rz_source}]
    list [dict get [lindex $r 0] corner] [expr {[dict get [lindex $r 0] results noise noise_rz_1m_v] < 1e-3 * [dict get [lindex $runs 0] results noise noise_rz_1m_v]}] \
        [llength [rz_problems $r]]
} -result {tt 1 1}

test dut-missing-node {an extraction without the net Rz's noise source names (a deliberate test fault: n2 renamed in a copy of the block's netlist) is refused before any run, naming the node} -body {
    set f [open $noisedeck]; set text [read $f]; close $f
    regexp {\n(\.subckt opamp7t .*?\n\.ends)} $text - sub
    set d [testdir dut-missing-node]
    set dut [file join $d opamp7t_dut.spice]
    set f [open $dut w]; puts $f [regsub -all {\mn2\M} $sub n2x]; close $f
    bench::run $::s $design [file join $d run] [dict create conditions {{tt 27 1.8}} benches noise dut $dut]
} -returnCodes error -match glob -result {*opamp7t_dut.spice: the bench names node x1.n2, which its .subckt opamp7t does not have*}

# ---------------------------------------------------------------- command line
# The committed reports, to show that no ad-hoc run touches them.
proc committed {} {
    set out {}
    foreach f [lsort [glob -directory [file join $::top blocks opamp7t reports] *]] {
        set h [open $f]; fconfigure $h -translation binary; lappend out [read $h]; close $h
    }
    return $out
}
set before [committed]

test cli-mc-refused {bench --mc of 0 or less is refused before any simulation, and writes nothing} -body {
    set a [adpole bench opamp7t --mc -5]
    set b [adpole bench opamp7t --mc 0]
    set tmps [glob -nocomplain -directory [file join $::top blocks opamp7t reports] *.tmp*]
    list $a $b $tmps [expr {[committed] eq $before}]
} -result {{1 {adpole: option --mc needs a whole number of at least 2, got '-5'}} {1 {adpole: option --mc needs a whole number of at least 2, got '0'}} {} 1}

test cli-bench-default-out {an ad-hoc bench writes its reports under build/, never over the committed ones} -body {
    set out [file join $::top build opamp7t report]
    file delete -force $out
    lassign [adpole bench opamp7t] code text
    list $code [file exists [file join $out figures.csv]] [file exists [file join $out datasheet.md]] \
        [expr {[committed] eq $before}]
} -result {0 1 1 1}

test cli-bench-lock {a second run of the same spec, sizes and form is refused while the first holds its folder} -body {
    set opt [dict create spec [specpath opamp7t] \
        sizes [sizespath opamp7t] form short mc 30 seed 1 process 0]
    set w [cli::WorkDir opamp7t $opt]
    set f [open [file join $w LOCK] w]; puts $f [pid]; close $f
    set r [adpole bench opamp7t]
    file delete [file join $w LOCK]
    set r
} -match glob -result "1 {adpole: another run (pid [pid]) is working in */build/opamp7t/bench/* on the same spec, sizes and form; wait for it to end}"

test cli-bench-lock-stale {a lock left by a process that has ended is taken over} -body {
    set d [testdir lock-stale]
    set f [open [file join $d LOCK] w]; puts $f 999999999; close $f
    cli::Lock $d
    set f [open [file join $d LOCK]]; set who [string trim [read $f]]; close $f
    file delete [file join $d LOCK]
    unset ::cli::locked
    expr {$who == [pid]}
} -result 1

test cli-workdir-per-spec {two specs benched side by side get two work folders} -body {
    set o1 [dict create spec [specpath opamp7t] sizes [sizespath opamp7t] form short]
    set p [file join [testdir spec-copy] opamp7t.spec]
    set f [open [dict get $o1 spec]]; set t [read $f]; close $f
    set f [open $p w]; puts $f [string map {"param cl      2e-12" "param cl      3e-12"} $t]; close $f
    expr {[cli::WorkDir opamp7t $o1] ne [cli::WorkDir opamp7t [dict replace $o1 spec $p]]}
} -result 1

test plot-no-tmp {a failed plot leaves neither a picture nor a .tmp file} -body {
    set d [testdir plot-fail]
    set png [file join $d bad.png]
    set r [catch {plot::gnuplot "set terminal pngcairo\nset output '$png.tmp'\nplot no_such_function(x)" $png} m]
    list $r [string match "gnuplot failed:*" $m] [glob -nocomplain -directory $d *]
} -result {1 1 {}}

# ---------------------------------------------------------------- faults
# fault name edit benches -- run the named benches at tt on a copy of the
# design with the edit applied; returns the checks (rows at tt).
proc fault {name edit benches} {
    set z $::design
    foreach {dev key factor} $edit {
        dict set z devices $dev $key [expr {[dict get $z devices $dev $key] * $factor}]
    }
    set d [testdir fault-$name]
    device::write_sizes $z [file join $d sizes.tcl]
    set r [bench::run $::s $z $d [dict create conditions {{tt 27 1.8}} benches $benches]]
    return [bench::check $::s $r]
}
# fails checks row -- the row when its check fails, else "" (the fault
#   tests' results name the row that catches the fault).
proc fails {checks row} {
    foreach c $checks {
        if {[dict get $c row] eq $row} { return [expr {[dict get $c pass] eq "FAIL" ? $row : ""}] }
    }
    error "no row $row"
}

test fault-cc-half {halving Cc fails the phase-margin limit} -body {
    # C = mult ca (side + dw)^2: a side that halves C.
    set dw [tech::get passives cap_mim_m3_1 dw_um]
    set w [dict get $design devices Cc w]
    set f [expr {(($w + $dw) / sqrt(2) - $dw) / $w}]
    set c [fault cc-half [list Cc w $f Cc l $f] loopgain]
    fails $c pm
} -result pm

# The pair runs in weak inversion (issue 23's design: gm/ID 17.25 at
# tt 27 C), where its gm follows its current more than its width: a quarter
# width moves the density at 1 MHz from 11.5 to 13.1 nV/rtHz at tt 27 C
# 1.8 V and from 14.2 to 16.8 at tt 125 C 1.8 V, where the row binds (the
# full model, opamp7t::predict). The spec judges the row at every
# condition: the fault is benched at both and must fail at 125 C.
test fault-pair-narrow {shrinking the input pair to a quarter width fails the noise limit at 125 C, where the row binds} -body {
    set z $::design
    foreach m {M1 M2} { dict set z devices $m w [expr {[dict get $z devices $m w] * 0.25}] }
    set d [testdir fault-pair-narrow]
    set r [bench::run $::s $z $d [dict create conditions {{tt 27 1.8} {tt 125 1.8}} benches noise]]
    # The row that fails at some condition (fails: at the first check of
    # the row; here the checks of 125 C).
    fails [lmap c [bench::check $::s $r] { expr {[dict get $c temp] == 125 ? $c : [continue]} }] noise_1mhz
} -result noise_1mhz

# At unity feedback no feedback resistors load the output: a quarter-width
# M6 still gives 10.8 V/us (ngspice, tt), so the slew fault is in the tail:
# the slew is held by Itail/Cc.
test fault-m8-quarter {the tail source at a quarter width fails the slew limit at unity feedback} -body {
    set c [fault m8-quarter [list M8 w 0.25] {loopgain slew}]
    fails $c slew
} -result slew

test process-mc-varies {process samples differ from each other and from tt, and are named by seed} -body {
    set pr [bench::process $s $design [testdir process] 3 1 {benches loopgain}]
    set gbs [lmap r $pr { dict get $r results loopgain gb_hz }]
    set tt [dict get [lindex $runs 0] results loopgain gb_hz]
    list [lmap r $pr { dict get $r seed }] [llength [lsort -unique -real $gbs]] [expr {$tt ni $gbs}]
} -result {{2 3 4} 3 1}

test process-stats {the process statistics count the samples past a limit} -body {
    set st [bench::stats $s [list \
        [dict create row gb measured 19.0 pass FAIL] [dict create row gb measured 21.0 pass pass] \
        [dict create row gb measured 23.0 pass pass]]]
    set g [dict get $st gb]
    list [dict get $g n] [dict get $g fails] [dict get $g mean] [format %.3f [dict get $g sigma]] [dict get $g min]
} -result {3 1 21.0 2.000 19.0}

# ---------------------------------------------------------------- DC bench
# The DC bench brackets each crossing with a ramp and measures it in a DC
# window; the limits are read from the window (opamp7t::DcLimits). The
# checks below plant faults in copies of the tt run's real output.
set dcdir [file join $::top build tests bench-short run dc_tt_27_1.8]
set dcres [bench::read_results [file join $dcdir results.txt]]

# dccopy name edit -- a copy of the tt DC run, with sw_lo.dat's rows
#   filtered by the command edit (given the list of rows; returns rows).
proc dccopy {name edit} {
    set d [testdir dc-$name]
    foreach f [glob -directory $::dcdir *.dat results.txt] { file copy $f $d }
    set rows [lut::ReadColumns [file join $d sw_lo.dat] 4]
    set f [open [file join $d sw_lo.dat] w]
    foreach r [{*}$edit $rows] { puts $f $r }
    close $f
    return $d
}
# The index of the first row of sw_lo.dat outside the swing criterion.
proc firstout {rows} {
    set y0 [dict get $::dcres ref_sw]
    set k 0
    foreach r $rows {
        if {abs([lindex $r 3] - $y0) >= [dict get $::dcres elim]} { return $k }
        incr k
    }
    error "no row outside"
}

proc DcLimitsAt {d} { opamp7t::DcLimits $d $::dcres }

test dc-window-crossing {swing_lo lies between the window's last point inside and first outside} -body {
    set rows [lut::ReadColumns [file join $dcdir sw_lo.dat] 4]
    set k [firstout $rows]
    set lo [dict get [DcLimitsAt $dcdir] swing_lo_v]
    list [expr {$k >= 1}] [expr {$lo <= [lindex $rows $k-1 1] && $lo >= [lindex $rows $k 1]}]
} -result {1 1}

test dc-window-late {a window that starts past the criterion is an error, not a figure} -body {
    set d [dccopy late {apply {rows { lrange $rows [firstout $rows] end }}}]
    list [catch {DcLimitsAt $d} m] $m
} -match glob -result {1 {*sw_lo.dat: the DC window starts past the swing_lo_v criterion*}}

test dc-window-lone-first {a lone false solution at the window's first point is passed over: the crossing is the same} -body {
    set d [dccopy lonefirst {apply {rows { lset rows 0 3 0.89; set rows }}}]
    expr {[dict get [DcLimitsAt $d] swing_lo_v] == [dict get [DcLimitsAt $::dcdir] swing_lo_v]}
} -result 1

test dc-window-false-start {two false solutions at a window's start, then the sweep inside: passed over, the crossing the same} -body {
    set d [dccopy falsestart {apply {rows { lset rows 0 3 -1.64; lset rows 1 3 0.23; set rows }}}]
    expr {[dict get [DcLimitsAt $d] swing_lo_v] == [dict get [DcLimitsAt $::dcdir] swing_lo_v]}
} -result 1

test dc-window-short {a window that ends before the crossing, short of the rail, is an error} -body {
    set d [dccopy short {apply {rows { lrange $rows 0 [firstout $rows]-1 }}}]
    list [catch {DcLimitsAt $d} m] $m
} -match glob -result {1 {*sw_lo.dat: no swing_lo_v crossing in the DC window, which stops short of the sweep's end*}}

test dc-window-rail {a window that reaches the sweep's end without a crossing is a failed measurement, not a limit} -body {
    set d [dccopy rail {apply {rows { lrange $rows 0 [firstout $rows]-1 }}}]
    # The window's last point is the sweep's end.
    set r [dict replace $::dcres end_sw_lo [lindex [lut::ReadColumns [file join $d sw_lo.dat] 4] end 0]]
    set lim [opamp7t::DcLimits $d $r]
    set v [dict get $lim swing_lo_v]
    set pred {}
    foreach row [dict get $::s rows] { dict set pred $row "" }
    set run [dict create corner tt temp 27 vdd 1.8 predicted $pred results [dict create dc $lim]]
    foreach c [bench::check $::s [list $run]] {
        if {[dict get $c row] eq "swing_lo"} { set pass [dict get $c pass] }
    }
    list $v $pass
} -result {{no crossing} FAIL}

test spiceinit-one-thread {each run's .spiceinit keeps the kit's compatibility mode and asks one OpenMP thread} -body {
    set d [testdir spiceinit]
    ngspice::prepare "* empty\n.end\n" $d
    set f [open [file join $d .spiceinit]]
    set text [read $f]; close $f
    list [regexp -line {^set ngbehavior=hsa} $text] [regexp -line {^set num_threads=1$} $text]
} -result {1 1}

# A deck that runs a stopped analysis again says so ('adpole_retry:'); its
# first try's stop is then no failure, a second stop (the deck's 'Error:'
# line) or any other error still is. The log's lines in either order:
# ngspice's errors reach it on stderr, the deck's echo on stdout.
test diagnose-retry {a stop before a retry is passed over; without the retry line, or with the deck's Error line or another error, the run fails} -body {
    set d [testdir diagnose]
    set flag [file join $d done.flag]
    set f [open $flag w]; close $f
    set stop "doAnalyses: TRAN:  Timestep too small; time = 2e-08, timestep = 2.5e-18: trouble with node \"xin.n2\"\n\ntran simulation(s) aborted"
    set retry "adpole_retry: dc ramps down stopped at 2E-08 s: solved again by source stepping"
    set out {}
    foreach log [list $stop "$stop\n$retry" "$retry\n$stop" \
            "$stop\n$retry\nError: dc bench: the ramps down stopped again at 2E-08 s" \
            "$stop\n$retry\nWarning: singular matrix:  check node xin.n2\n\nno convergence in operating point"] {
        lappend out [ngspice::Diagnose $log 0 $flag]
    }
    set out
} -match glob -result {{doAnalyses: TRAN:  Timestep too small;*} {} {} {Error: dc bench: the ramps down stopped again*} {no convergence*}}

# ---------------------------------------------------------------- retries
# Designs whose benches stopped or missed before the decks retried
# (tests/cases/bench-retry): each bench at the condition where it did.
set rcases [file join $::top tests cases bench-retry]

# retryrun name spec sizes bench cond ?edit? -- one bench of a case design
#   at one condition: {results dir log}.
proc retryrun {name spec sizes bench cond {edit ""}} {
    set sp [spec::read [file join $::rcases $spec.spec]]
    set sz [device::read_sizes [file join $::rcases $sizes.sizes.tcl] opamp7t]
    set d [testdir retry-$name]
    set o [dict create conditions [list $cond] benches $bench]
    if {$edit ne ""} { dict set o edit $edit }
    set r [lindex [bench::run $sp $sz $d $o] 0]
    set rn ${bench}_[join $cond _]
    set dir [file join $d run $rn]
    set f [open [file join $dir $rn.log]]; set log [read $f]; close $f
    return [list [dict get $r results $bench] $dir $log]
}

test retry-dc-false-op {cl5p's design of a2763e6 at tt 125 C 1.8 V: the ramps start from a false operating point and stop; solved again by source stepping, the middle's input errors are an offset's} -body {
    lassign [retryrun falseop cl5p cl5p-a2763e6 dc {tt 125 1.8}] r dir log
    set figs {}
    foreach k {swing_lo_v swing_hi_v icmr_lo_v icmr_hi_v} { lappend figs [string is double -strict [dict get $r $k]] }
    list [regexp {adpole_retry: dc ramps down stopped at 2E-08 s} $log] [regexp {Timestep too small} $log] \
        [expr {abs([dict get $r ref_sw]) < 1e-3 && abs([dict get $r ref_ic]) < 1e-3}] $figs
} -result {1 1 1 {1 1 1 1}}

# The follower's output hint taken out of a bench netlist (the slew bench
# as it was at a2763e6).
proc nohint {path} {
    set f [open $path]; set t [read $f]; close $f
    regsub -all -line {^(\.nodeset [^\n]*) v\(out\)=[0-9.eE+-]+} $t {\1} t
    util::write_atomic $path $t
}

test retry-slew-false-op {hs1m's design of a2763e6 at tt -40 C 1.8 V, the slew bench without its output hint: a false operating point stops the run; solved again by source stepping, the slew within 0.1 % of the hinted bench's} -body {
    lassign [retryrun slew-hint hs1m hs1m-a2763e6 slew {tt -40 1.8}] r0 - log0
    lassign [retryrun slew-nohint hs1m hs1m-a2763e6 slew {tt -40 1.8} nohint] r dir log
    list [regexp {adpole_retry} $log0] [regexp {adpole_retry: slew bench stopped at 2.5082E-12 s} $log] \
        [expr {abs([dict get $r slew_vps] / [dict get $r0 slew_vps] - 1) < 1e-3}]
} -result {0 1 1}

# ---------------------------------------------------------------- cache
test cache-reuse {a run made earlier in the session is taken from the cache; fresh and a changed deck simulate} -body {
    set keep [expr {[info exists ::env(ADPOLE_CACHE)] ? $::env(ADPOLE_CACHE) : ""}]
    set ::env(ADPOLE_CACHE) [testdir cache-own]
    set o {conditions {{tt 27 1.8}} benches cmrr}
    set logs {}
    set res {}
    set half $design
    dict set half devices M6 w [expr {0.5 * [dict get $design devices M6 w]}]
    foreach {name opts sizes} [list a $o $design b $o $design \
            c [dict merge $o {fresh 1}] $design d $o $half] {
        set d [testdir cache-$name]
        set r [bench::run $s $sizes $d $opts]
        lappend logs [file exists [file join $d run cmrr_tt_27_1.8 cmrr_tt_27_1.8.log]]
        lappend res [dict get [lindex $r 0] results cmrr cmrr_db]
    }
    set ::env(ADPOLE_CACHE) $keep
    list $logs [expr {[lindex $res 0] == [lindex $res 1] && [lindex $res 0] == [lindex $res 2]}] \
        [expr {[lindex $res 3] != [lindex $res 0]}]
} -result {{1 0 1 1} 1 1}

cleanupTests
