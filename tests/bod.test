# bod.test -- the brown-out monitor: its equations, sizing, views, the
# short form over tt, ss and ff, and planted faults that fail the rows they
# name.
source [file join [file dirname [info script]] helpers.tcl]

lut::characterize -corners {tt ss ff} -temps 27
set specpath [specpath bod]
set s [spec::read $specpath]
set design [device::read_sizes [sizespath bod]]

# ---------------------------------------------------------------- equations
test eq-divider-trips {the divider ratios give back the trip points they were made for} -body {
    lassign [bod::divider 0.2 1.55 0.045] k r
    # Any total resistance: Rbot/(Rtop+Rbot) = k; Rin/(Rin+Rh) = r.
    set rbot [expr {$k * 1e6}]; set rtop [expr {1e6 - $rbot}]
    set rh [expr {1e4 * (1 - $r) / $r}]
    lassign [bod::trips 0.2 $rtop $rbot 1e4 $rh] vf vr
    list [format %.6f $vf] [format %.6f [expr {$vr - $vf}]]
} -result {1.550000 0.045000}

test eq-trips-closed-form {trip points of a network whose trips are worked out in closed form in the comment below} -body {
    # k = 1/8, r = 1/101: vf = (100/101) 0.2 * 8 = 1.58416;
    # vr = (100/101) 0.2 / (1/8 - 1/101) = 1.72043.
    lassign [bod::trips 0.2 7e5 1e5 1e4 1e6] vf vr
    list [format %.5f $vf] [format %.5f $vr]
} -result {1.58416 1.72043}

test eq-no-hysteresis-loop {a feedback ratio above the tap ratio never releases} -body {
    lindex [bod::trips 0.2 7e5 1e5 1e6 1e4] 1
} -result Inf

# ---------------------------------------------------------------- sizing
test size-committed {the committed sizes are what the tool writes for the committed spec} -body {
    set p [file join [testdir bodsize] sizes.tcl]
    device::write_sizes [bod::size $s] $p bod.spec
    set a [open $p]; set x [read $a]; close $a
    set b [open [sizespath bod]]; set y [read $b]; close $b
    expr {$x eq $y}
} -result 1

test size-meets-spec {the predictions pass every row the model predicts at tt; the output's levels and power-up have no model (never a number, never a pass)} -body {
    set p [bod::predict $s $design]
    set bad {}
    set none {}
    foreach r [dict get $s rows] {
        if {[dict get $p $r] eq [block::nomodel]} { lappend none $r; continue }
        if {![spec::pass [spec::row $s $r] [dict get $p $r]]} { lappend bad $r }
    }
    list $bad $none
} -result {{} {out_low out_high powerup_max}}


test err-hyst-outside {a hysteresis target outside the rows is named} -body {
    bod::size [spec::read [variant $::specpath hyst [list "choice hyst         45e-3" "choice hyst         80e-3"]]]
} -returnCodes error -match glob -result {choice hyst 0.08 V lies outside the hysteresis rows}

test err-bias-room {a trip too low for the bias diode is named} -body {
    bod::size [spec::read [variant $::specpath lowtrip [list "row trip_fall   1.55   1.58" "row trip_fall   1.1    1.58" \
        "row trip_fall_lo 1.55  1.52" "row trip_fall_lo 1.1   1.52"]]]
} -returnCodes error -match glob -result {bias: VSG of M7 (* V) leaves no room for Rb at the trip (1.1 V)}

# ---------------------------------------------------------------- views
test views-committed {blocks/bod/xschem holds what the tool writes for the design: the block and every bench} -body {
    set d [testdir bodviews]
    bench::write_benches $s $design $d
    set out {}
    foreach f [lsort [glob -tails -directory [file join $::top blocks bod xschem] *]] {
        set a [open [file join $d $f]]; set x [read $a]; close $a
        set b [open [file join $::top blocks bod xschem $f]]; set y [read $b]; close $b
        lappend out [expr {$x eq $y}]
    }
    set out
} -result {1 1 1 1 1 1 1}

test views-no-ideal {the block's netlist holds only kit devices, its bias drawn inside} -body {
    set d [testdir bodviews-net]
    xschem::block_views bod $design $d
    xschem::symdir [file normalize $d]
    set net [xschem::netlist [file join $d bod.sch] $d bod.spice $d 1]
    set f [open $net]; set text [read $f]; close $f
    set bad {}
    foreach line [split $text \n] {
        if {[regexp {^[A-Za-z]} $line] && ![regexp {^X\S+ .* sky130_fd_pr__(nfet_01v8|pfet_01v8|res_xhigh_po_\d+p\d+) } $line]} {
            lappend bad [lindex $line 0]
        }
    }
    list $bad [regexp -line {^\.subckt bod vref out vdd vss$} $text]
} -result {{} 1}

# ---------------------------------------------------------------- short form
set runs [bench::run $s $design [testdir bod-short] {form short}]
set checks [bench::check $s $runs]

test short-all-pass {every row passes at tt, ss and ff} -body {
    set bad {}
    foreach c $checks {
        if {[dict get $c pass] ne "pass"} {
            lappend bad "[dict get $c row] [dict get $c corner] [util::fmt [dict get $c measured] 4]"
        }
    }
    set bad
} -result {}

# ---------------------------------------------------------------- no model
# The rows the monitor's model does not predict: shown as 'no model' by
# every consumer of the predictions, never as a number, never a pass.
set nomodel {out_low out_high powerup_max}

test nomodel-reports {the datasheet's and figures.csv's prediction of the output's levels and power-up reads 'no model'; the trip's a number} -body {
    set d [testdir bod-nomodel]
    report::datasheet $s $checks $runs [file join $d datasheet.md]
    report::figures_csv $checks [file join $d figures.csv]
    set f [open [file join $d datasheet.md]]; set md [read $f]; close $f
    set f [open [file join $d figures.csv]]; set csv [split [read $f] \n]; close $f
    set out {}
    foreach r [list {*}$nomodel trip_fall] {
        regexp -line "^\\| $r \\|.*\$" $md line
        # Columns: row, unit, brief, limit, the bench's configuration and
        # load, the prediction.
        set ds [string trim [lindex [split $line |] 6]]
        set cs [lsort -unique [lmap l $csv { expr {[string match "$r,*" $l] ? [lindex [split $l ,] 6] : [continue]} }]]
        if {$r eq "trip_fall"} {
            set ds [string is double -strict $ds]
            set cs [expr {[llength $cs] && [llength [lmap v $cs { expr {[string is double -strict $v] ? [continue] : $v} }]] == 0}]
        }
        lappend out $r $ds [join $cs ";"]
    }
    set out
} -result {out_low {no model} {no model} out_high {no model} {no model} powerup_max {no model} {no model} trip_fall 1 1}

test nomodel-agreement {an agree line on a row with no model (planted in a copy of the spec) fails at every run, never passes} -body {
    set v [spec::read [variant $::specpath agreenomodel [list "agree trip_fall " "agree out_low 0.05 V {corners {tt} temps {27}} {a planted tolerance on a row with no model}\nagree trip_fall "]]]
    lmap a [bench::agreement $v $runs] { expr {[dict get $a row] eq "out_low" ? [list [dict get $a predicted] [dict get $a pass]] : [continue]} }
} -result {{{no model} FAIL}}

test nomodel-predict {adpole predict bod: the rows with no model named as such, not judged, no line with a figure for them; exit 0} -body {
    lassign [adpole predict bod --form short] code out
    set lines [lmap l [split $out \n] { expr {[lindex $l 0] in $::nomodel ? $l : [continue]} }]
    list $code $lines [string match "*\nno model (the block's model does not predict them; not judged): out_low, out_high, powerup_max\n*" $out]
} -result {0 {} 1}

test nomodel-size-verify {adpole size bod --verify: 'no model' printed for the output's rows, not judged and listed so in KNOWN_GAPS.md ('Rows not judged'); verify names what it simulated and what it did not; exit 0} -body {
    lassign [adpole_finish [adpole_start bod-size-verify size bod --verify]] code out
    set lines [lmap l [split $out \n] { expr {[lindex $l 0] in $::nomodel ? [string match "*no model*: not judged (listed in KNOWN_GAPS.md, issue 29)" $l] : [continue]} }]
    list $code $lines [regexp -line {^verify round 1: noise at 1 condition \(tt/27/1.8\)$} $out] \
        [string match "*\nverify: the rows of noise pass in simulation at the condition above (round 1);\n  not run: the benches ramp, fast, dip, mc, and every other condition\n*" $out]
} -result {0 {1 1 1} 1 1}

# noise_band netlist -- the noise bench's bands as its netlist runs them:
#   {ac-start ac-stop noise-start noise-stop}, the AC sweep and the first
#   noise analysis (the figure's).
proc noise_band {netlist} {
    set f [open $netlist]; set text [read $f]; close $f
    if {![regexp -line {^ac dec \d+ (\S+) (\S+)$} $text - a1 a2]} { error "$netlist: no AC sweep" }
    if {![regexp -line {^noise v\(out\) vvdd dec \d+ (\S+) (\S+)(?: 1)?$} $text - n1 n2]} { error "$netlist: no noise analysis" }
    return [list $a1 $a2 $n1 $n2]
}

# same_numbers a b -- 1 when two lists of numbers agree (1e-9 relative).
proc same_numbers {a b} {
    foreach x $a y $b {
        if {![string is double -strict $x] || abs($x - $y) > 1e-9 * abs($y)} { return 0 }
    }
    return 1
}

test noise-band-spec {the noise bench runs the spec's band (noise_flo to noise_fhi), read from its netlist; a spec with another band moves it} -body {
    set lo [spec::param $s noise_flo]; set hi [spec::param $s noise_fhi]
    set ok [same_numbers [noise_band [file join $::top build tests bod-short netlist bod_tb-noise.spice]] [list $lo $hi $lo $hi]]
    # Another band: the bench must follow the spec, not a typed figure.
    set v [spec::read [variant $::specpath noiseband [list "param noise_flo 10 " "param noise_flo 20 " \
        "param noise_fhi 10e6 " "param noise_fhi 5e6 "]]]
    set d [testdir bodnoiseband]
    set sch [dict get [bench::write_benches $v $design $d 30 noise] noise]
    set net [xschem::netlist $sch [file join $d netlist] "" $d]
    list $ok [same_numbers [noise_band $net] {20 5e6 20 5e6}]
} -result {1 1}

# spectrum_noise run -- the noise row's figure at a run, computed apart
#   from its deck's formula: the bench's netlist, its control block
#   replaced, simulated again at the run's condition (its corner file),
#   writing the output's noise density and the gain over the spec's band
#   (wrdata); here the density's square integrated over the band
#   (trapezoid in log f) and its root over the gain at the band's bottom.
proc spectrum_noise {run} {
    set c [dict get $run corner]
    set rdir [file join [dict get $run dir] noise_${c}_[dict get $run temp]_[dict get $run vdd]]
    set f [open [file join [file dirname [dict get $run dir]] netlist bod_tb-noise.spice]]; set net [read $f]; close $f
    set lo [spec::param $::s noise_flo]; set hi [spec::param $::s noise_fhi]
    set ctl ".control\nop\nac dec 50 $lo $hi\nlet g = abs(v(out))\nwrdata gain.txt g\nnoise v(out) vvdd dec 50 $lo $hi\nsetplot noise1\nwrdata onoise.txt onoise_spectrum\necho adpole_done > done.flag\n.endc"
    if {![regsub {\.control\n.*\n\.endc} $net $ctl deck]} { error "bod_tb-noise.spice: no control block" }
    set d [testdir bod-noise-spectrum-$c]
    file copy [file join $rdir corner.spice] $d
    ngspice::run $deck $d spectrum
    set f [open [file join $d gain.txt]]; set g [lindex [gets $f] 1]; close $f
    set f [open [file join $d onoise.txt]]; set pts [lmap l [split [string trim [read $f]] \n] { lrange $l 0 1 }]; close $f
    set sum 0.0
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
        lassign $a f1 s1; lassign $b f2 s2
        set sum [expr {$sum + 0.5 * ($s1 * $s1 * $f1 + $s2 * $s2 * $f2) * log($f2 / $f1)}]
    }
    return [expr {sqrt($sum) / $g}]
}

test noise-definition {the noise row's figure (noise_v) is the output's noise density integrated over the band here, from the bench's netlist simulated again, over the gain at the band's bottom (0.5 %), at tt, ss and ff} -body {
    set bad {}
    foreach r $runs {
        set want [spectrum_noise $r]
        set got [dict get $r results noise noise_v]
        if {abs($got / $want - 1) > 5e-3} { lappend bad "[dict get $r corner]: [util::fmt $got 5] vs [util::fmt $want 5] V" }
    }
    list [llength $runs] $bad
} -result {3 {}}

test noise-servo {the servo holds out at vdd/2 (5 mV) and leaves the band's bottom alone (its reply under 1e-4 of the signal)} -body {
    set half [expr {[dict get [spec::row $s trip_fall] brief] / 2.0}]
    set bad {}
    foreach r $runs {
        set x [dict get $r results noise]
        if {abs([dict get $x out_v] - $half) > 5e-3 || [dict get $x servo_rel] > 1e-4} {
            lappend bad "[dict get $r corner]: out [dict get $x out_v] V, servo [dict get $x servo_rel]"
        }
    }
    set bad
} -result {}

test agree-tt {predicted trips, hysteresis and noise agree with ngspice at tt within the spec's tolerances (agree lines: 15 mV, 15 mV, 10 mV, 15 %)} -body {
    lmap a [bench::agreement $s $runs] { list [dict get $a row] [dict get $a corner] [dict get $a tol] [dict get $a pass] }
} -result {{trip_fall tt 0.015 pass} {trip_rise tt 0.015 pass} {hyst_max tt 10 pass} {noise tt 15 pass}}

# ---------------------------------------------------------------- resistor noise
# ngspice gives the kit's res_xhigh_po body no thermal noise; the noise
# bench adds it beside each resistor (bench::res_noise, noise.ctl).

test res-kit-ngspice {device::res_kit's strips (body and two heads) read what ngspice's V/I of the kit's device reads, for the monitor's six resistors and the op amp's Rz (0.1 %)} -body {
    set rs [dict get $design devices]
    dict set rs Rz [dict get [device::read_sizes [sizespath opamp7t]] devices Rz]
    set lines [list "* res_kit check" ".lib \"[tech::lib_path]\" tt" ".temp 27"]
    set ctl {}
    dict for {n d} $rs {
        if {[dict get $d type] ne "res_xhigh_po"} { continue }
        lappend lines "x$n a$n 0 0 sky130_fd_pr__[device::model $d] L=[dict get $d l] mult=1 m=1" "v$n a$n 0 dc 0.001"
        lappend ctl "let r$n = -0.001 / i(v$n)" "echo $n \$&r$n >> r.txt"
    }
    lappend lines .control op {*}$ctl "echo adpole_done > done.flag" .endc .end
    set d [testdir res-kit]
    ngspice::run [join $lines \n] $d
    set bad {}
    foreach {n v} [bench::read_results [file join $d r.txt]] {
        set k [device::res_kit [dict get $rs $n]]
        set want [expr {[dict get $k body] + 2 * [dict get $k head]}]
        if {abs($v / $want - 1) > 1e-3} { lappend bad "$n: ngspice $v, res_kit $want" }
    }
    list [llength [dict keys $rs R*]] $bad
} -result {7 {}}

test res-size-ngspice {device::res_size's strip for a value reads that value in ngspice (both heads counted), at each of the kit's widths, within half a grid step of length (and 0.1 %)} -body {
    set lines [list "* res_size check" ".lib \"[tech::lib_path]\" tt" ".temp 27"]
    set ctl {}
    set want {}
    foreach {w r} {5.73 500 2.85 1500 1.41 2200 0.69 5000 0.35 20000} {
        lassign [device::res_size $r R [list $w]] w l
        set n [string map {. p} $w]
        set d [dict create type res_xhigh_po w $w l $l]
        # Half a grid step of length, in ohms: rsh grid / 2 over the strip's
        # width as the model narrows it (device::res_kit's body per um).
        set perum [expr {[dict get [device::res_kit [dict create w $w l 2.0]] body] - [dict get [device::res_kit [dict create w $w l 1.0]] body]}]
        dict set want $n [list $r [expr {$perum * [tech::get grid_um] / 2}]]
        lappend lines "x$n a$n 0 0 sky130_fd_pr__[device::model $d] L=$l mult=1 m=1" "v$n a$n 0 dc 0.001"
        lappend ctl "let r$n = -0.001 / i(v$n)" "echo $n \$&r$n >> r.txt"
    }
    lappend lines .control op {*}$ctl "echo adpole_done > done.flag" .endc .end
    set d [testdir res-size]
    ngspice::run [join $lines \n] $d
    set bad {}
    set got [bench::read_results [file join $d r.txt]]
    dict for {n rw} $want {
        lassign $rw r step
        if {![dict exists $got $n]} { lappend bad "$n: no reading"; continue }
        set v [dict get $got $n]
        if {abs($v - $r) > $step + 1e-3 * $r} { lappend bad "$n: ngspice $v for $r" }
    }
    set bad
} -result {}

# The noise bench's block instance: pin -> the bench's net.
set bodconn {vdd vdd vss vss vref vref out out}

test noise-rsources {the noise deck the tool writes holds one noise source per res_xhigh_po of the block's devices, across its nets, Rn = R^2/Rbody} -body {
    rsource_problems [file join $::top build tests bod-short netlist bod_tb-noise.spice] bod $design $bodconn
} -result {}

test noise-rsources-one-missing {a copy of the noise deck without Rbot's source (a deliberate test fault) is caught, naming Rbot alone} -body {
    set p [file join [testdir bod-rsource-missing] bod_tb-noise.spice]
    file copy [file join $::top build tests bod-short netlist bod_tb-noise.spice] $p
    patch $p {^frn_rbot .*\n} {}
    rsource_problems $p bod $design $bodconn
} -result {{Rbot: no source}}

# hand_rnoise dir temp -- the hand figure (V rms, referred to vdd) of the
#   added sources of the divider and of Rin/Rh: at the tap the open-circuit
#   noise 4kT (Rbody_top (Rbot/(Rtop+Rbot))^2 + Rbody_bot (Rtop/(Rtop+
#   Rbot))^2), at ref the same of Rin and Rh (vref ideal, fb held at 0),
#   through the comparator as the tap's signal is: over the band's noise
#   bandwidth B = integral of |g(f)/g(0)|^2 df, g the bench's AC gain from
#   vdd (gain.dat, trapezoids in log f), and referred to vdd by k. No
#   capacitor limits the band before the comparator does (its -3 dB near
#   20 kHz; the tap's Thevenin 200 kohm with the pair's gates sits higher).
proc hand_rnoise {dir temp} {
    foreach n {Rtop Rbot Rin Rh} {
        set k [device::res_kit [dict get $::design devices $n]]
        set b($n) [dict get $k body]
        set r($n) [expr {[dict get $k body] + 2 * [dict get $k head]}]
    }
    set kdiv [expr {$r(Rbot) / ($r(Rtop) + $r(Rbot))}]
    set rth [expr {$b(Rtop) * $kdiv ** 2 + $b(Rbot) * (1 - $kdiv) ** 2 +
                   ($b(Rin) * $r(Rh) ** 2 + $b(Rh) * $r(Rin) ** 2) / ($r(Rin) + $r(Rh)) ** 2}]
    set pts [lut::ReadColumns [file join $dir gain.dat] 2]
    if {[llength $pts] < 100} { error "$dir/gain.dat: [llength $pts] points" }
    set g0 [lindex $pts 0 1]
    set bw 0.0
    foreach a [lrange $pts 0 end-1] c [lrange $pts 1 end] {
        lassign $a f1 g1; lassign $c f2 g2
        set bw [expr {$bw + 0.5 * (($g1 / $g0) ** 2 * $f1 + ($g2 / $g0) ** 2 * $f2) * log($f2 / $f1)}]
    }
    return [expr {sqrt(4 * [tech::kB] * ($temp + 273.15) * $rth * $bw) / $kdiv}]
}

# bench_rnoise results -- the bench's part of the same four sources (V rms,
#   referred to vdd): ngspice's per-device contributions, in power.
proc bench_rnoise {x} {
    set p 0.0
    foreach n {rtop rbot rin rh} { set p [expr {$p + [dict get $x rnoise_${n}_v] ** 2}] }
    return [expr {sqrt($p)}]
}

test noise-resistors-hand {the bench's part of the divider's and Rin/Rh's noise agrees with the hand figure at tt, ss and ff (3 %: a factor of 2 in power is 41 %)} -body {
    set bad {}
    foreach r $runs {
        set x [dict get $r results noise]
        set h [hand_rnoise [file join [dict get $r dir] noise_[dict get $r corner]_[dict get $r temp]_[dict get $r vdd]] [dict get $r temp]]
        set m [bench_rnoise $x]
        if {abs($m / $h - 1) > 0.03} { lappend bad "[dict get $r corner]: bench [util::fmt $m 4] V, hand [util::fmt $h 4] V" }
    }
    list [llength $runs] $bad
} -result {3 {}}

# no_rsources path -- a deliberate test fault: the noise deck's injected
#   resistor noise removed (every frn_ line).
proc no_rsources {path} {
    set f [open $path]; set text [read $f]; close $f
    if {[regsub -all -line {^frn_.*\n} $text {} text] != 6} { error "no_rsources: not six sources in $path" }
    set f [open $path w]; puts -nonewline $f $text; close $f
}

test noise-rsources-removed {without the added sources (a deliberate test fault) the hand comparison fails and the figure falls to the one without the resistor bodies (1 %)} -body {
    set r [lindex [bench::run $::s $design [testdir bod-rsources-removed] \
        {conditions {{tt 27 1.8}} benches noise edit no_rsources}] 0]
    set x [dict get $r results noise]
    set t [dict get [lindex $runs 0] results noise]
    set h [hand_rnoise [file join [dict get $r dir] noise_tt_27_1.8] 27]
    set without [expr {sqrt([dict get $t noise_v] ** 2 - [dict get $t noise_r_v] ** 2)}]
    list [dict get [lindex $runs 0] corner] [expr {abs([bench_rnoise $x] / $h - 1) > 0.03}] \
        [expr {abs([dict get $x noise_v] / $without - 1) < 0.01}] [expr {[dict get $t noise_v] > 1.05 * [dict get $x noise_v]}]
} -result {tt 1 1 1}

# ---------------------------------------------------------------- faults

# faulted sizes name edits -- a copy of the design: edits {device {key
#   factor ...}} scale a device's w or r (resistor lengths follow).
proc faulted {edits} {
    set z $::design
    dict for {dev kv} $edits {
        foreach {k f} $kv {
            set d [dict get $z devices $dev]
            dict set d $k [expr {[dict get $d $k] * $f}]
            if {$k eq "r"} { dict set d l [lindex [device::res_size [dict get $d r] $dev [list [dict get $d w]]] 1] }
            if {$k eq "w" && [dict get $d nf] > 1} { dict set d nf 1 }
            dict set z devices $dev $d
        }
    }
    return $z
}

# fails name sizes benches rows ?edit? -- run the benches at tt on a faulted
#   copy; the rows among rows that fail.
proc fails {name sizes benches rows {edit ""}} {
    set r [bench::run $::s $sizes [testdir bodfault-$name] [dict create conditions {{tt 27 1.8}} benches $benches edit $edit]]
    set out {}
    foreach c [bench::check $::s $r] {
        if {[dict get $c row] in $rows && [dict get $c pass] eq "FAIL"} { lappend out [dict get $c row] }
    }
    return $out
}

# short_rh path -- the hysteresis resistor of the block replaced by a short.
proc short_rh {path} { patch $path {^XRh (\S+) (\S+) \S+ .*$} {Vshort_rh \1 \2 0} }

test fault-rh-short {shorting the hysteresis resistor fails the hysteresis limit} -body {
    fails rhshort $design ramp {hyst_max hyst_min} short_rh
} -match glob -result {hyst_*}

test fault-rtop-half {halving the divider's top resistor moves the trip out of its limit: under vdd_low (0.87 V by bod::trips), so the monitor never trips on the ramp and both edges of the trip band fail (the falling trip no longer reads its 0 V preset, which passed trip_fall)} -body {
    fails rtophalf [faulted {Rtop {r 0.5}}] ramp {trip_fall trip_fall_lo}
} -result {trip_fall trip_fall_lo}

test fault-pair-small {the pair at 1/32 of its width fails the trip sigma and raises the noise} -body {
    set z [faulted {M1 {w 0.03125} M2 {w 0.03125}}]
    set f [fails pairsmall $z {mc noise} {noise trip_sigma}]
    set r [bench::run $::s $z [testdir bodfault-pairsmall2] {conditions {{tt 27 1.8}} benches noise}]
    set n [dict get [lindex $r 0] results noise noise_v]
    list $f [expr {$n > 1.5 * [dict get [lindex $::runs 0] results noise noise_v]}]
} -result {trip_sigma 1}

# hold_o2 path -- copy 2's output held at the supply by a controlled source
#   (the inverter beside it cannot pull it down): that copy never trips.
proc hold_o2 {path} { patch $path {^cl2 o2 0 .*$} {ehold2 o2 0 vdd 0 1} }

test mc-untripped-copy {a copy that never trips (a deliberate test fault: copy 2's output held at the supply in a copy of the deck) reads 0 V in the per-copy trips, not its index, and fails trip_mc_worst; the other copies read their trips} -body {
    set r [lindex [bench::run $::s $design [testdir bodfault-untripped] [dict create conditions {{tt 27 1.8}} benches mc n 4 edit hold_o2]] 0]
    set f [open [file join [dict get $r dir] [bench::RunName mc {tt 27 1.8}] mc.dat]]; set lines [lrange [split [string trim [read $f]] \n] 1 end]; close $f
    set out [list [llength $lines] [lindex $lines 2]]
    foreach k {0 1 3} { lappend out [expr {abs([lindex $lines $k] - 1.55) < 0.05}] }
    foreach c [bench::check $::s [list $r]] {
        if {[dict get $c row] eq "trip_mc_worst"} { lappend out [dict get $c pass] }
    }
    set out
} -result {4 0 1 1 1 FAIL}

test fault-noise-limit {a noise limit below the measured noise (half of it) fails the noise row} -body {
    set lim [format %.3g [expr {0.5e3 * [dict get [lindex $runs 0] results noise noise_v]}]]
    set v [spec::read [variant $::specpath tightnoise [list "row noise       3      3 " "row noise       3      $lim "]]]
    set out {}
    foreach c [bench::check $v [list [lindex $runs 0]]] {
        if {[dict get $c row] eq "noise"} { lappend out [dict get $c pass] }
    }
    set out
} -result FAIL

test fault-bias-strong {Rb at a quarter (four times the bias) fails the supply current} -body {
    fails biasstrong [faulted {Rb {r 0.25} Rs {r 0.25}}] ramp idd
} -result idd

test fault-bias-weak {Rb eight times larger (an eighth of the bias) fails the dip delay} -body {
    fails biasweak [faulted {Rb {r 8} Rs {r 8}}] dip delay_dip
} -result delay_dip

# rh_from_sb path -- Rh driven from sb (the first inverter's output, the
#   same polarity as fb) instead of the third inverter.
proc rh_from_sb {path} { patch $path {^(XRh \S+) fb } {\1 sb } }

test fault-loaded-sb {Rh loading sb (no third inverter): out goes high during power-up} -body {
    fails loadedsb $design ramp powerup_max rh_from_sb
} -result powerup_max

cleanupTests
