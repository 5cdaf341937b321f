# brief.test -- the user's brief (../shared/reference/mission.md) read from
# its own lines and held against what the tool uses (tests/brief.tcl): every
# row of its tables in the block's spec with its figure, kind, unit and a
# limit as strict; the conditions the bench decks really run (noise at
# 1 MHz and over 10 Hz to 100 kHz, CMRR and PSRR at 1 kHz, CL 2 pF at unity
# feedback, 1.8 V; the monitor's ramps, dip and power-up); every bench's
# loads and feedback elements against the spec's params (CL, the op amp's
# step network: brief.tcl's loads table); CI's corners, the
# Monte Carlo count and the prediction tolerances; and every block, bench,
# check and fault it names either built or listed in KNOWN_GAPS.md. Each
# easing is planted in a copy of the spec or of a written bench deck and
# must fail, naming the item.
source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] brief.tcl]

set briefpath [brief::locate $::top]
set b [brief::parse $briefpath]
set op [specpath opamp7t]
set bd [specpath bod]

# audit block spec ?edit? -- the findings of a spec file and the decks the
#   tool writes for it (with the committed sizes); edit, a command given
#   the dict bench -> deck text, plants a fault in a copy of the decks.
proc audit {block spec {edit ""}} {
    set s [spec::read $spec]
    set d [brief::decks $s [device::read_sizes [sizespath $block]] [testdir brief-[file tail [file dirname $spec]]-$block]]
    if {$edit ne ""} { set d [{*}$edit $d] }
    return [brief::audit $::b $block $s $d]
}

# ---------------------------------------------------------------- the brief read
test brief-read-opamp {the op amp's table, supply, load and feedback as the brief gives them} -body {
    set o [dict get $b opamp7t]
    list [dict get $o vdd] [dict get $o cl_f] [dict get $o feedback] \
        [lmap f [dict get $o figures] { list [dict get $f name] [dict get $f kind] [dict get $f value] }]
} -result {1.8 2e-12 unity {{A0 min 70.0} {GB min 20.0} {{phase margin} min 60.0} {{input noise} max 15.0} {{integrated noise} max 25.0} {{offset sigma} max 2.0} {CMRR min 60.0} {PSRR min 60.0} {{slew rate} min 10.0} {{supply current} max 200.0} {area max 0.02}}}

test brief-read-conditions {the brief's noise frequency and band, the rejection frequency} -body {
    set out {}
    foreach f [dict get $b opamp7t figures] {
        if {[llength [dict get $f cond]]} { lappend out [list [dict get $f name] [dict get $f cond]] }
    }
    set out
} -result {{{input noise} {at_hz 1000000.0}} {{integrated noise} {band_hz {10.0 100000.0}}} {CMRR {at_hz 1000.0}} {PSRR {at_hz 1000.0}}}

test brief-read-monitor {the monitor's targets (a tenth of the hysteresis is 3 mV), ramps, dip, power-up} -body {
    set m [dict get $b bod]
    list [lmap f [dict get $m figures] { list [dict get $f name] [dict get $f kind] [dict get $f value] }] \
        [dict get $m ramps_s] [dict get $m dip] [dict get $m powerup]
} -result {{{{falling trip} at 1.55} {hysteresis band {30.0 60.0}} {{input-referred rms noise} max 3.0} {{supply current} max 5.0}} {1e-6 0.001} 1 1}

test brief-read-acceptance {the acceptance list: corners, Monte Carlo count and rows, tolerances at tt} -body {
    set a [dict get $b acceptance]
    list [dict get $a corners] [dict get $a mc] [dict get $a mcfor] [dict get $a tolcorner] [dict get $a tol]
} -result [list {tt ss ff} 30 {offset {trip point}} tt [list GB {20.0 %} {phase margin} [list 8.0 \u00b0] A0 {4.0 dB}]]

test brief-read-unknown {a brief target the reader cannot parse is an error naming it} -body {
    set p [file join [testdir brief-bad] mission.md]
    set f [open $briefpath]; fconfigure $f -encoding utf-8; set t [read $f]; close $f
    set f [open $p w]; fconfigure $f -encoding utf-8
    puts -nonewline $f [string map [list "> - GB \u2265 20 MHz" "> - GB somewhere near 20 MHz"] $t]; close $f
    list [catch {brief::parse $p} m] $m
} -result {1 {brief: cannot read the target 'GB somewhere near 20 MHz'}}

test brief-missing {no brief beside the checkout nor beside its origin is an error naming both places} -body {
    set d [testdir brief-none]
    # A repository of its own, with no origin.
    exec git init -q [file join $d c]
    list [catch {brief::locate [file join $d c]} m] $m
} -match glob -result {1 {brief: no mission.md at */brief-none/shared/reference/mission.md}}

# ---------------------------------------------------------------- the committed blocks
test brief-opamp {the op amp's spec and bench decks hold every row and condition of the brief} -body {
    audit opamp7t $op
} -result {}

test brief-monitor {the monitor's spec and bench decks hold every target and bench of the brief} -body {
    audit bod $bd
} -result {}

test brief-built {every block, bench, check and fault the brief names is built or listed in KNOWN_GAPS.md, and no listed one is built} -body {
    brief::built $b [spec::unbuilt [file join $::top KNOWN_GAPS.md]]
} -result {}

# probe_copy name old new -- brief::Test's verdict on the guard-ring fault
#   test in a copy of tests/*.test whose layout.test has old replaced by new.
proc probe_copy {name old new} {
    set d [testdir brief-probe-$name]
    foreach f [glob -directory [file join $::top tests] *.test] { file copy $f $d }
    set p [file join $d layout.test]
    set f [open $p]; set text [read $f]; close $f
    if {[string first $old $text] < 0} { error "probe_copy $name: '$old' not in layout.test" }
    set f [open $p w]; puts -nonewline $f [string map [list $old $new] $text]; close $f
    return [brief::Test fault-guard-ring {*no guard ring*} $d]
}

test brief-test-probe {a fault test counts as built only when it runs and expects the failure the item names: a copy where it expects nothing, expects 1, is skipped by a constraint, or is gone does not} -body {
    set ring "\} -result {{input pair: no guard ring}}"
    list [brief::Test fault-guard-ring {*no guard ring*}] [probe_copy same $ring $ring] \
        [probe_copy empty $ring "\} -result {}"] [probe_copy one $ring "\} -result 1"] \
        [probe_copy skipped $ring "\} -constraints knownBug -result {{input pair: no guard ring}}"] \
        [probe_copy gone "test fault-guard-ring " "test fault-guard-rings "]
} -result {1 1 0 0 0 0}

# ---------------------------------------------------------------- planted easings
test ease-gb-limit {GB limit 19.9 MHz in a copy of the spec fails, naming gb} -body {
    audit opamp7t [variant $op gb199 {{row gb          20     20 } {row gb          20     19.9 }}]
} -result {{gb: limit 19.9 MHz is looser than the brief's 20.0 MHz ('GB')}}

test ease-gb-stricter {GB limit 20.1 MHz (stricter, with its reason) passes} -body {
    audit opamp7t [variant $op gb201 {{row gb          20     20 } {row gb          20     20.1 }}]
} -result {}

test ease-noise-band {the integrated noise band 10 Hz to 50 kHz in a copy of the spec fails, naming noise_int} -body {
    audit opamp7t [variant $op band50k {{param f_int_hi 100e3 } {param f_int_hi 50e3 }}]
} -result {{noise_int: the noise deck integrates from 10 to 50e3 Hz, the brief's band is 10.0 to 100000.0 Hz} {noise_int: param f_int_hi 50000, the brief's 100000 Hz}}

test ease-cmrr-100hz {CMRR at 100 Hz in a copy of the written cmrr deck fails, naming cmrr} -body {
    audit opamp7t $op {apply {d {
        dict set d cmrr [string map {"find c at=1e3" "find c at=100"} [dict get $d cmrr]]
    }}}
} -result {{cmrr: the cmrr deck measures at 100 Hz, the brief's is 1000.0 Hz}}

test ease-noise-spot {the noise density at 100 kHz in a copy of the written noise deck fails, naming noise_1mhz} -body {
    audit opamp7t $op {apply {d {
        dict set d noise [string map {"lin 1 1e6 1e6" "lin 1 100e3 100e3"} [dict get $d noise]]
    }}}
} -result {{noise_1mhz: the noise deck measures at 1e+05 Hz, the brief's is 1000000.0 Hz}}

test ease-cl {CL 1.9 pF in a copy of the spec fails, naming CL} -body {
    lindex [audit opamp7t [variant $op cl19 {{param cl      2e-12 } {param cl      1.9e-12 }}]] 0
} -result {CL: param cl 1.9e-12 F, the brief's 2e-12 F}

test ease-feedback {a bench of a brief row whose op amp is not at unity feedback fails, naming it} -body {
    audit opamp7t $op {apply {d {
        dict set d noise [string map {"x1 inp out out " "x1 inp inn out "} [dict get $d noise]]
    }}}
} -match glob -result {{feedback: bench noise (noise_1mhz) does not run opamp7t at unity feedback (inn inn, out out)}}

test ease-load {a resistor on the output of a brief row's bench fails, naming CL} -body {
    audit opamp7t $op {apply {d {
        dict set d psrr [string map [list "\ncl out 0 \{cl\} m=1\n" "\ncl out 0 \{cl\} m=1\nrload out 0 10k\n"] [dict get $d psrr]]
    }}}
} -result {{loads: bench psrr: rload 10k from opamp7t's out to ground is none of the spec's there (C cl 2e-12 to ground)} {CL: bench psrr (psrr_vdd) loads opamp7t's output with 2 elements (cl, rload), the brief's load is CL alone}}

# ---------------------------------------------------------------- every bench's load
# deckof block spec bench -- the deck the tool writes for a bench of a spec
#   (the committed sizes): its element lines on the named nets.
proc deckof {block spec bench} {
    set s [spec::read $spec]
    set d [brief::decks $s [device::read_sizes [sizespath $block]] [testdir brief-deck-[file tail [file dirname $spec]]-$block]]
    return [lsort [lmap e [brief::TopElements [dict get $d $bench]] { expr {[regexp {^[rcRC]} [lindex $e 0]] ? [join [lrange $e 0 3]] : [continue]} }]]
}

test loads-step-committed {the step deck of the committed spec: cin and cf of step_cf, rin and rf of step_rdc beside them, CL} -body {
    deckof opamp7t $op step
} -result {{cf inn out 2e-12} {cin vin inn 2e-12} {cl out 0 {cl}} {rf inn out 1e+09} {rin vin inn 1e+09}}

test loads-step-follows-spec {a copy of the spec with step_cf 3 pF and step_rdc 500 Mohm: the written step deck holds them, and the audit passes} -body {
    set p [variant $op cf3p {{param step_cf  2e-12 } {param step_cf  3e-12 } {param step_rdc 1e9 } {param step_rdc 5e8 }}]
    list [deckof opamp7t $p step] [audit opamp7t $p]
} -result {{{cf inn out 3e-12} {cin vin inn 3e-12} {cl out 0 {cl}} {rf inn out 5e+08} {rin vin inn 5e+08}} {}}

test loads-step-resistors-alone {a copy of the spec with step_cf 0 and step_rdc 10 kohm: the deck holds the resistors alone, and the audit passes} -body {
    set p [variant $op r10k {{param step_cf  2e-12 } {param step_cf  0 } {param step_rdc 1e9 } {param step_rdc 10e3 }}]
    list [deckof opamp7t $p step] [audit opamp7t $p]
} -result {{{cl out 0 {cl}} {rf inn out 10000} {rin vin inn 10000}} {}}

test loads-step-cf-edited {a step deck whose cf is edited to 2.1 pF fails, naming the bench and the element} -body {
    audit opamp7t $op {apply {d {
        dict set d step [string map {"cf inn out 2e-12" "cf inn out 2.1e-12"} [dict get $d step]]
    }}}
} -result {{loads: bench step: cf 2.1e-12 from opamp7t's out to its inn is none of the spec's there (C cl 2e-12 to ground, R step_rdc 1e+09 to its inn, C step_cf 2e-12 to its inn)} {loads: bench step: no C of step_cf (2e-12) from opamp7t's out to its inn} {loads: bench step: cf 2.1e-12 from opamp7t's inn to its out is none of the spec's there (R step_rdc 1e+09 to its out, C step_cf 2e-12 to its out, R step_rdc 1e+09 to a net of no pin, C step_cf 2e-12 to a net of no pin)} {loads: bench step: no C of step_cf (2e-12) from opamp7t's inn to its out}}

test loads-step-rin-edited {a step deck whose rin is 10 kohm fails, naming it} -body {
    audit opamp7t $op {apply {d {
        dict set d step [string map {"rin vin inn 1e+09" "rin vin inn 10k"} [dict get $d step]]
    }}}
} -result {{loads: bench step: rin 10k from opamp7t's inn to vin is none of the spec's there (R step_rdc 1e+09 to its out, C step_cf 2e-12 to its out, R step_rdc 1e+09 to a net of no pin, C step_cf 2e-12 to a net of no pin)} {loads: bench step: no R of step_rdc (1e+09) from opamp7t's inn to a net of no pin}}

test loads-step-cap-missing {a step deck without cin fails, naming the missing capacitor} -body {
    audit opamp7t $op {apply {d {
        dict set d step [string map {"cin vin inn 2e-12 m=1\n" ""} [dict get $d step]]
    }}}
} -result {{loads: bench step: no C of step_cf (2e-12) from opamp7t's inn to a net of no pin}}

test loads-step-cf-to-ground {a step deck whose cf goes from the output to ground (no feedback) fails} -body {
    audit opamp7t $op {apply {d {
        dict set d step [string map {"cf inn out 2e-12" "cf 0 out 2e-12"} [dict get $d step]]
    }}}
} -result {{loads: bench step: cf 2e-12 from opamp7t's out to ground is none of the spec's there (C cl 2e-12 to ground, R step_rdc 1e+09 to its inn, C step_cf 2e-12 to its inn)} {loads: bench step: no C of step_cf (2e-12) from opamp7t's out to its inn} {loads: bench step: no C of step_cf (2e-12) from opamp7t's inn to its out}}

test loads-mc-one-copy {one Monte Carlo copy of 30 with its CL edited to 2.2 pF fails, naming it (and against the brief's CL)} -body {
    audit opamp7t $op {apply {d {
        dict set d mc [string map {"cl7 o7 0 {cl}" "cl7 o7 0 2.2p"} [dict get $d mc]]
    }}}
} -result {{loads: bench mc: cl7 2.2p from opamp7t's out to ground is none of the spec's there (C cl 2e-12 to ground)} {loads: bench mc: no C of cl (2e-12) from opamp7t's out to ground} {CL: bench mc (offset) loads opamp7t with 2.2p, the brief's CL is 2e-12 F}}

test loads-dc-none {a capacitor on the DC bench's output fails: that bench drives no load} -body {
    audit opamp7t $op {apply {d {
        dict set d dc [string map [list "\neshift " "\ncx out_o 0 1p\neshift "] [dict get $d dc]]
    }}}
} -result {{loads: bench dc: cx 1p from opamp7t's out to ground is none of the spec's there (none)}}

test loads-monitor-cl {the monitor: a dip deck with CL 60 fF, or a resistor on out in the ramp deck, fails naming the bench} -body {
    audit bod $bd {apply {d {
        dict set d dip [string map {"cl out 0 {cl}" "cl out 0 60f"} [dict get $d dip]]
        dict set d ramp [string map [list "\ncl out 0 \{cl\} m=1\n" "\ncl out 0 \{cl\} m=1\nrx out 0 1Meg\n"] [dict get $d ramp]]
    }}}
} -result {{loads: bench ramp: rx 1Meg from bod's out to ground is none of the spec's there (C cl 5e-14 to ground)} {loads: bench dip: cl 60f from bod's out to ground is none of the spec's there (C cl 5e-14 to ground)} {loads: bench dip: no C of cl (5e-14) from bod's out to ground}}

test loads-monitor-follows-spec {a copy of the monitor's spec with cl 100 fF: every deck holds {cl}, read as the spec's, and the audit passes} -body {
    audit bod [variant $bd cl100f {{param cl       50e-15 } {param cl       100e-15 }}]
} -result {}

test ease-mc-29 {29 Monte Carlo copies in a copy of the spec fail, naming offset} -body {
    audit opamp7t [variant $op mc29 {{param mc_copies 30 } {param mc_copies 29 }}]
} -result {{offset: 29 Monte Carlo copies, the brief's is 30} {offset: the mc deck holds 29 copies, the brief's is 30}}

test ease-mc-31 {31 Monte Carlo copies (more than the brief's) pass} -body {
    audit opamp7t [variant $op mc31 {{param mc_copies 30 } {param mc_copies 31 }}]
} -result {}

test ease-short-corner {a short form without ff fails, naming the corner} -body {
    audit opamp7t [variant $op noff [list "short     \{corners \{tt ss ff\}" "short     \{corners \{tt ss\}"]]
} -result {{short form: no corner ff (brief: every row passes at tt, ss, ff)}}

test ease-tolerance-21 {a GB tolerance of 21 % in a copy of the spec fails, naming gb} -body {
    audit opamp7t [variant $op tol21 {{agree gb   20  %} {agree gb   21  %}}]
} -result {{gb: tolerance 21 % is looser than the brief's 20.0 %}}

test ease-tolerance-inside {a GB tolerance of 19.9 % passes} -body {
    audit opamp7t [variant $op tol199 {{agree gb   20  %} {agree gb   19.9 %}}]
} -result {}

test ease-unit-kind {a row with another unit or kind than the brief's fails, naming it} -body {
    audit opamp7t [variant $op unitkind {{row noise_1mhz  15     15     nV/rtHz   max} {row noise_1mhz  15     15     uV/rtHz   min}}]
} -result {{noise_1mhz: kind min, the brief's 'input noise' makes it max} {noise_1mhz: unit uV/rtHz, the brief's is nV/rtHz}}

test ease-hyst-25 {a hysteresis band of 25 to 60 mV in a copy of the monitor's spec fails, naming hyst_min} -body {
    audit bod [variant $bd hyst25 {{row hyst_min    30     30 } {row hyst_min    30     25 }}]
} -result {{hyst_min: limit 25 mV is looser than the brief's 30.0 mV ('hysteresis')}}

test ease-trip-band {a falling-trip band that leaves out 1.55 V fails, naming trip_fall} -body {
    audit bod [variant $bd trip {{row trip_fall   1.55   1.58 } {row trip_fall   1.55   1.54 }}]
} -result {{trip_fall: limit 1.54 V puts the brief's 1.55 V ('falling trip') outside the band}}

test ease-monitor-noise {a monitor noise limit above a tenth of the hysteresis fails, naming noise} -body {
    audit bod [variant $bd noise {{row noise       3      3 } {row noise       3      3.1 }}]
} -result {{noise: limit 3.1 mV is looser than the brief's 3.0 mV ('input-referred rms noise')}}

test ease-ramp-2us {a fast ramp of 2 us in a copy of the monitor's spec fails, naming the ramps} -body {
    audit bod [variant $bd ramp2u {{param t_fast   1e-6 } {param t_fast   2e-6 }}]
} -result {{ramps: no bench ramps the supply through the trip in 1e-06 s both ways (brief)}}

test ease-dip {a dip that stays above the trip in a copy of the written dip deck fails, naming the dip} -body {
    audit bod $bd {apply {d {
        dict set d dip [string map {" 1.45 " " 1.6 "} [dict get $d dip]]
    }}}
} -result {{dip: the dip bench's supply does not dip below the trip (1.55 V) and come back}}

test ease-mc-monitor {29 Monte Carlo copies of the monitor fail, naming the trip rows} -body {
    audit bod [variant $bd mc29 {{param mc_copies 30 } {param mc_copies 29 }}]
} -result {{trip point: 29 Monte Carlo copies, the brief's is 30} {trip_sigma: the mc deck holds 29 copies, the brief's is 30} {trip_mc_worst: the mc deck holds 29 copies, the brief's is 30}}

# ---------------------------------------------------------------- built or listed
# gapsfile edit -- a copy of KNOWN_GAPS.md with a string edit; its entries.
proc gapsfile {name old new} {
    set f [open [file join $::top KNOWN_GAPS.md]]; set t [read $f]; close $f
    if {[string first $old $t] < 0} { error "'$old' not in KNOWN_GAPS.md" }
    set p [file join [testdir brief-gaps-$name] KNOWN_GAPS.md]
    set f [open $p w]; puts -nonewline $f [string map [list $old $new] $t]; close $f
    return [spec::unbuilt $p]
}

test built-missing-entry {an unbuilt item whose line is taken out of KNOWN_GAPS.md fails, naming it} -body {
    brief::built $b [gapsfile noref "| block | vref | on-chip reference |" "| block | vrefx | on-chip reference |"]
} -result {{block / vref / on-chip reference: not built, and KNOWN_GAPS.md does not list it ('later an on-chip reference for the monitor')} {block / vrefx / on-chip reference: KNOWN_GAPS.md lists it, but it is no item of the brief's}}

test built-stale-entry {a listed item that is built fails (its line must go)} -body {
    brief::built $b [gapsfile stale "| layout | bod | monitor layout |" "| block | opamp7t | op amp | the op amp | 1 |\n| layout | bod | monitor layout |"]
} -result {{block / opamp7t / op amp: built, yet KNOWN_GAPS.md still lists it: take its line out}}

test built-unprobed {an item the brief names that the map does not know fails} -body {
    set b2 $b
    dict lappend b2 items {later a bandgap with curvature correction}
    brief::built $b2 [spec::unbuilt [file join $::top KNOWN_GAPS.md]]
} -result {{'later a bandgap with curvature correction': the brief names it and brief.tcl has no probe for it}}

test built-bad-entry {a Not built yet line of another kind, or without its issue, is refused naming the line} -body {
    list [catch {gapsfile kind "| layout | bod | monitor layout |" "| gizmo | bod | monitor layout |"} m] $m \
        [catch {gapsfile noissue "nothing checks it today | 26 |" "nothing checks it today | |"} m2] $m2
} -match glob -result {1 {*KNOWN_GAPS.md:*: kind 'gizmo' is not block, layout, extraction, check, bench or fault} 1 {*KNOWN_GAPS.md:*: an entry needs its block, item, what is missing and its issue number}}

cleanupTests
