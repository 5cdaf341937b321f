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

test eq-trips-hand {trip points of a hand-worked network} -body {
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
        set ds [string trim [lindex [split $line |] 5]]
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

test nomodel-size-verify {adpole size bod --verify: 'no model' printed for the output's rows, not judged; verify names what it simulated and what it did not; exit 0} -body {
    lassign [adpole_finish [adpole_start bod-size-verify size bod --verify]] code out
    set lines [lmap l [split $out \n] { expr {[lindex $l 0] in $::nomodel ? [string match "*no model*(not judged)" $l] : [continue]} }]
    list $code $lines [regexp -line {^verify round 1: noise at 1 condition \(tt/27/1.8\)$} $out] \
        [string match "*\nverify: the rows of noise pass in simulation at the condition above (round 1);\n  not run: the benches ramp, fast, dip, mc, and every other condition\n*" $out]
} -result {0 {1 1 1} 1 1}

# noise_band netlist -- the noise bench's bands as its netlist runs them:
#   {ac-start ac-stop noise-start noise-stop}, the AC sweep and the first
#   noise analysis (the figure's).
proc noise_band {netlist} {
    set f [open $netlist]; set text [read $f]; close $f
    if {![regexp -line {^ac dec \d+ (\S+) (\S+)$} $text - a1 a2]} { error "$netlist: no AC sweep" }
    if {![regexp -line {^noise v\(out\) vvdd dec \d+ (\S+) (\S+)$} $text - n1 n2]} { error "$netlist: no noise analysis" }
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

test fault-rtop-half {halving the divider's top resistor moves the trip out of its limit} -body {
    fails rtophalf [faulted {Rtop {r 0.5}}] ramp {trip_fall trip_fall_lo}
} -result trip_fall_lo

test fault-pair-small {the pair at 1/32 of its width fails the trip sigma and raises the noise} -body {
    set z [faulted {M1 {w 0.03125} M2 {w 0.03125}}]
    set f [fails pairsmall $z {mc noise} {noise trip_sigma}]
    set r [bench::run $::s $z [testdir bodfault-pairsmall2] {conditions {{tt 27 1.8}} benches noise}]
    set n [dict get [lindex $r 0] results noise noise_v]
    list $f [expr {$n > 1.5 * [dict get [lindex $::runs 0] results noise noise_v]}]
} -result {trip_sigma 1}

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
