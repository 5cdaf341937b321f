# figgates.test -- the path of a bench's figures from ngspice to the
# verdict fails closed (issue 44): the results reader (bench::read_results),
# the control scripts' events that did not happen (the token no_event, never
# a preset; a static check of every .ctl and one real ramp run of the
# monitor that never trips), ngspice's benign error lines, the process
# statistics (bench::stats), --verify's misses (cli::VerifyMisses,
# cli::Verify) and the datasheet's worst column (report::Worst). Each gate
# is fed a garbled or missing input and must fail, naming the cause; its
# good input must still pass.
source [file join [file dirname [info script]] helpers.tcl]

set s [spec::read [specpath opamp7t]]
set bs [spec::read [specpath bod]]

# ---------------------------------------------------------------- results reader

# results name text -- a results.txt holding text in a test folder; its path.
proc results {name text} {
    set p [file join [testdir figgates-results-$name] results.txt]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}

# reads name text -- bench::read_results on such a file: {0 dict} or {1
#   message}, the folder written D.
proc reads {name text} {
    set p [results $name $text]
    set code [catch {bench::read_results $p} m]
    return [list $code [string map [list [file dirname $p] D] $m]]
}

test results-good {a good results.txt reads every key: numbers as written, the token no_event as the failed measurement "no event", blank lines passed over} -body {
    reads good "trip_fall_v 1.54329e+00\n\nhyst_v no_event\nidd_a -3.1E-06\nn 12\n"
} -result {0 {trip_fall_v 1.54329e+00 hyst_v {no event} idd_a -3.1E-06 n 12}}

test results-not-finite {a value that is no finite number (inf, -inf, nan, Inf, NaN, 1e999, -1e999, +inf, -nan) is an error naming the file and the key} -body {
    set out {}
    foreach v {inf -inf nan Inf NaN 1e999 -1e999 +inf -nan} {
        lappend out [reads nonfinite "a_v 1.0\ntrip_fall_v $v\n"]
    }
    set out
} -result {{1 {D/results.txt: 'trip_fall_v' is not a finite number ('inf')}} {1 {D/results.txt: 'trip_fall_v' is not a finite number ('-inf')}} {1 {D/results.txt: 'trip_fall_v' is not a finite number ('nan')}} {1 {D/results.txt: 'trip_fall_v' is not a finite number ('Inf')}} {1 {D/results.txt: 'trip_fall_v' is not a finite number ('NaN')}} {1 {D/results.txt: 'trip_fall_v' is not a finite number ('1e999')}} {1 {D/results.txt: 'trip_fall_v' is not a finite number ('-1e999')}} {1 {D/results.txt: 'trip_fall_v' is not a finite number ('+inf')}} {1 {D/results.txt: 'trip_fall_v' is not a finite number ('-nan')}}}

test results-largest-finite {the largest finite numbers on either side of the overflow read as numbers (1e308, -1e308), the smallest too (1e-320)} -body {
    reads finite "a 1e308\nb -1e308\nc 1e-320\n"
} -result {0 {a 1e308 b -1e308 c 1e-320}}

test results-not-number {a value that is no decimal number (a word, a number with garbage after it, a hex number, an empty echo's '$&x') is an error naming the file and the key} -body {
    set out {}
    foreach v {x 1.9e-4x 0x10 {$&vf} 1,5} {
        lappend out [reads garbled "trip_fall_v $v\n"]
    }
    set out
} -result {{1 {D/results.txt: 'trip_fall_v' has no number ('x'): its measurement failed}} {1 {D/results.txt: 'trip_fall_v' has no number ('1.9e-4x'): its measurement failed}} {1 {D/results.txt: 'trip_fall_v' has no number ('0x10'): its measurement failed}} {1 {D/results.txt: 'trip_fall_v' has no number ('$&vf'): its measurement failed}} {1 {D/results.txt: 'trip_fall_v' has no number ('1,5'): its measurement failed}}}

test results-empty {an empty results.txt, and one of blank lines, is an error naming the file; a missing one names its path} -body {
    set p [file join [testdir figgates-results-missing] results.txt]
    list [reads empty ""] [reads blank "\n  \n\n"] [list [catch {bench::read_results $p} m] [string map [list [file dirname $p] D] $m]]
} -result {{1 {D/results.txt: empty: the bench wrote no 'key value' line}} {1 {D/results.txt: empty: the bench wrote no 'key value' line}} {1 {bench wrote no results: D/results.txt}}}

test results-words {a line of one word (an echo of a vector meas did not set: 'trip_fall_v' alone), or of three, is an error naming the file and the line; an open brace is read as a character, not a list} -body {
    set ob [format %c 123]
    list [reads oneword "idd_a 3e-06\ntrip_fall_v\n"] [reads threewords "idd_a 3e-06\n\nslew_vps 1.2e7 1.3e7\n"] \
        [expr {[reads brace "idd_a ${ob}3e-06\n"] eq [list 1 "D/results.txt: 'idd_a' has no number ('${ob}3e-06'): its measurement failed"]}]
} -result {{1 {D/results.txt:2: 'trip_fall_v' is not one 'key value' pair (1 word)}} {1 {D/results.txt:3: 'slew_vps 1.2e7 1.3e7' is not one 'key value' pair (3 words)}} 1}

test results-twice {a key written twice (a bench that appends to an old file) is an error naming the file and both lines, whatever the values} -body {
    list [reads twice "gb_hz 1.9e7\npm_deg 61\ngb_hz 1.9e7\n"] [reads twicetoken "gb_hz no_event\ngb_hz 2e7\n"]
} -result {{1 {D/results.txt:3: 'gb_hz' written twice (first on line 1)}} {1 {D/results.txt:2: 'gb_hz' written twice (first on line 1)}}}

test results-token-fails-rows {the token reaches bench::check as a failed measurement: the rows reading it FAIL with no margin, the others pass} -body {
    set r [lindex [reads token "trip_fall_v no_event\ntrip_rise_v 1.595\nhyst_v no_event\nidd_a 3e-06\nout_low_v 0\nout_high_v 0\npowerup_max_v 0.01\n"] 1]
    set run [dict create corner tt temp 27 vdd 1.8 predicted {} results [dict create ramp $r]]
    set out {}
    foreach c [bench::check $::bs [list $run]] {
        if {[dict get $c pass] eq "pending"} { continue }
        lappend out [list [dict get $c row] [dict get $c measured] [dict get $c margin] [dict get $c pass]]
    }
    lmap x $out { lreplace $x 2 2 [expr {[lindex $x 2] eq "" ? "-" : "m"}] }
} -result {{trip_fall {no event} - FAIL} {trip_fall_lo {no event} - FAIL} {hyst_max {no event} - FAIL} {hyst_min {no event} - FAIL} {idd 3.0 m pass} {trip_rise 1.595 m pass} {out_low 0 m pass} {out_high 0 m pass} {powerup_max 0.01 m pass}}

test post-edges-failed {the op amp's slew and settling (opamp7t::post: the slower and the later edge) take an edge's failed measurement, in either edge, and fail their rows; two numbers give the slower and the later} -body {
    set out {}
    foreach {rise fall} [list "no event" 1.2e7 1.2e7 "no event" 1.2e7 1.1e7] {
        set sl [opamp7t::post slew "" [dict create slew_rise_vps $rise slew_fall_vps $fall]]
        set st [opamp7t::post step "" [dict create slew_rise_vps 1.2e7 slew_fall_vps 1.3e7 settle_rise_s [expr {$rise eq "no event" ? $rise : 1.5e-7}] settle_fall_s [expr {$fall eq "no event" ? $fall : 1.4e-7}]]]
        set run [dict create corner tt temp 27 vdd 1.8 predicted {} results [dict create slew $sl step $st]]
        foreach c [bench::check $::s [list $run]] {
            if {[dict get $c row] in {slew settle}} { lappend out "[dict get $c row] [dict get $c measured] [dict get $c pass]" }
        }
    }
    set out
} -result {{slew no event FAIL} {settle no event FAIL} {slew no event FAIL} {settle no event FAIL} {slew 11.0 pass} {settle 150.0 pass}}

# ---------------------------------------------------------------- presets
# A result of a control script is never a preset: a vector written to
# results.txt ('echo key $&x > or >> results.txt') is never given a
# constant by 'let' anywhere in the script. A flag (a vector given a
# constant and then set by meas, or by a let under an 'if', which may not
# happen) reaches a result only under an 'if' that tests it; a number
# written as a result (in a template; a filled-in script writes its fields'
# numbers) is a preset too. presets reads a script and returns what it
# finds, one line each.

# Names proc: the vectors an expression names (a plot's prefix dropped,
# fields, numbers, functions and the comparison words left out).
proc ctl_names {expr} {
    regsub -all {@[A-Z0-9_]+@} $expr { } expr
    set out {}
    foreach t [regexp -all -inline {[A-Za-z_]\w*(?:\.[A-Za-z_]\w*)*(?:\s*\()?|[\d.][\w.]*} $expr] {
        if {![regexp {^[A-Za-z_]} $t] || [string match *( $t]} { continue }
        set t [lindex [split $t .] end]
        if {$t in {gt lt ge le eq ne and or not}} { continue }
        lappend out $t
    }
    return $out
}

# presets text ?filled? -- the presets of a control script that reach its
#   results: list of "key: ..." lines (empty when none). filled: 1 for a
#   script whose fields are filled in (numbers written as results are then
#   its settings).
proc presets {text {filled 0}} {
    set st {}
    set stack {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "*"} { continue }
        set guards {}
        set cond 0
        foreach e $stack {
            lassign $e kind g
            if {$kind in {if else}} { set cond 1 }
            if {$kind eq "if"} { lappend guards {*}$g }
        }
        if {[regexp {^if\s+(.*)$} $l - c]} { lappend stack [list if [ctl_names $c]]; continue }
        if {$l eq "else"} { lset stack end [list else {}]; continue }
        if {[regexp {^(while|repeat|dowhile|foreach)\M} $l]} { lappend stack [list loop {}]; continue }
        if {$l eq "end"} { set stack [lrange $stack 0 end-1]; continue }
        if {[regexp {^let\s+([A-Za-z_]\w*)(\[[^\]]*\])?\s*=\s*(.*)$} $l - v idx rhs]} {
            lappend st [dict create line $n text $l kind let name $v idx $idx rhs $rhs uses [ctl_names $rhs] guards $guards cond $cond]
        } elseif {[regexp {^meas\s+\S+\s+([A-Za-z_]\w*)\s+(.*)$} $l - v rest]} {
            lappend st [dict create line $n text $l kind meas name $v uses [ctl_names $rest] guards $guards cond $cond]
        } elseif {[regexp {results\.txt} $l]} {
            if {![regexp {^echo\s+(\S+)\s+(\S+)\s*>>?\s*results\.txt$} $l - k v]} {
                lappend st [dict create line $n text $l kind badresult]
            } else {
                lappend st [dict create line $n text $l kind result key $k value $v]
            }
        }
    }
    # Constants: a let whose right side names no vector.
    set const {}
    foreach x $st {
        if {[dict get $x kind] eq "let" && [dict get $x idx] eq "" && ![llength [dict get $x uses]]
            && ![dict exists $const [dict get $x name]]} {
            dict set const [dict get $x name] $x
        }
    }
    # Flags: a constant set again by meas, or by a let that may not run.
    set flags {}
    foreach x $st {
        set v [expr {[dict exists $x name] ? [dict get $x name] : ""}]
        if {![dict exists $const $v] || $x eq [dict get $const $v]} { continue }
        if {[dict get $x kind] eq "meas" || ([dict get $x kind] eq "let" && [dict get $x cond] && $v ni [dict get $x uses])} {
            dict set flags $v 1
        }
    }
    # Taint, in order: a vector set from a flag, or from a tainted one,
    # outside an 'if' that tests it.
    set taint {}
    set out {}
    foreach x $st {
        switch -- [dict get $x kind] {
            let - meas {
                set v [dict get $x name]
                set bad {}
                foreach u [dict get $x uses] {
                    if {([dict exists $flags $u] || [dict exists $taint $u]) && $u ni [dict get $x guards]} { lappend bad $u }
                }
                if {[llength $bad]} {
                    dict set taint $v [list [lindex $bad 0] [dict get $x line] [dict get $x text]]
                } elseif {[dict exists $taint $v] && ![dict get $x cond] && [dict get $x kind] eq "let" && [dict get $x idx] eq ""} {
                    dict unset taint $v
                }
            }
            badresult {
                lappend out "line [dict get $x line]: '[dict get $x text]' writes results.txt but not as 'echo key value'"
            }
            result {
                set k [dict get $x key]
                set val [dict get $x value]
                if {[regexp {^\$&([A-Za-z_]\w*)$} $val - v]} {
                    if {[dict exists $const $v]} {
                        set c [dict get $const $v]
                        lappend out "$k: $v is preset (line [dict get $c line]: [dict get $c text])"
                    } elseif {[dict exists $taint $v]} {
                        lassign [dict get $taint $v] u ln t
                        lappend out "$k: $v takes the preset $u outside a test of it (line $ln: $t)"
                    }
                } elseif {$val eq "no_event" || [regexp {^@[A-Z0-9_]+@$} $val]} {
                } elseif {[string is double -strict $val]} {
                    if {!$filled} { lappend out "$k: the number $val written as a result (line [dict get $x line])" }
                } else {
                    lappend out "$k: '$val' is not a vector, a field or no_event (line [dict get $x line])"
                }
            }
        }
    }
    return $out
}

# ctl path -- a file's text.
proc ctl {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# filled block bench text -- a control script's text with the fields the
#   block's committed design gives its bench filled in (4 Monte Carlo
#   copies).
proc filled {block bench text} {
    set s [spec::read [specpath $block]]
    set z [device::read_sizes [sizespath $block]]
    lassign [block::call $block elements $bench $s $z 4] - f
    set map {}
    dict for {k v} $f { lappend map @$k@ $v }
    return [string map $map $text]
}

set planted [file join $::top tests cases figgates-presets]

test presets-none {no control script of any block writes a preset as a result, as written and with its fields filled in for the committed design} -body {
    set out {}
    set n 0
    foreach p [lsort [glob [file join $::top blocks * benches *.ctl]]] {
        set block [lindex [file split $p] end-2]
        set bench [file rootname [file tail $p]]
        incr n
        foreach m [presets [ctl $p]] { lappend out "$block/$bench: $m" }
        foreach m [presets [filled $block $bench [ctl $p]] 1] { lappend out "$block/$bench filled: $m" }
    }
    list $n $out
} -result {13 {}}

test presets-planted-ramp {the monitor's ramp script before issue 44 (a deliberate copy, tests/cases/figgates-presets): its presets vf = 0 and vr = 10 reach the trips, and the hysteresis takes them} -body {
    presets [ctl [file join $planted ramp.ctl]]
} -result {{trip_fall_v: vf is preset (line 17: let vf = 0)} {trip_rise_v: vr is preset (line 18: let vr = 10)} {hyst_v: hy takes the preset vr outside a test of it (line 27: let hy = vr - vf)}}

test presets-planted-dip {the dip script before issue 44 (a deliberate copy): the delay takes the crossing times' presets (0 s and 1 s)} -body {
    presets [ctl [file join $planted dip.ctl]]
} -result {{delay_s: dl takes the preset tof outside a test of it (line 15: let dl = tof - tvf)}}

test presets-planted-mc {the monitor's Monte Carlo script before issue 44 (a deliberate copy), filled in: a copy that never trips keeps its 0 V in the mean, sigma and worst distance} -body {
    presets [filled bod mc [ctl [file join $planted mc.ctl]]] 1
} -match glob -result {{trip_mean_v: m takes the preset tr outside a test of it (line *: let m = mean(tr))} {trip_sigma_v: s takes the preset tr outside a test of it (line *: let s = sqrt(mean((tr-m)^2)*4/(4-1)))} {trip_worst_v: w takes the preset tr outside a test of it (line *: let w = vecmax(abs(tr - 1.55)))}}

test presets-planted-forms {each other form a preset takes is found: a number written as a result, a line writing results.txt that is no 'echo key value', a word that is no vector; a guarded copy of a flag is none} -body {
    presets [join {
        "let t = 0"
        "meas tran t when v(a)=1 rise=1"
        "if t > 0"
        "  let tc = t"
        "  echo t_s $&tc > results.txt"
        "else"
        "  echo t_s no_event > results.txt"
        "end"
        "echo delay_s 1 >> results.txt"
        "echo a b c >> results.txt"
        "echo x_v none >> results.txt"
        "let u = t"
        "echo u_s $&u >> results.txt"
    } \n]
} -result {{delay_s: the number 1 written as a result (line 9)} {line 10: 'echo a b c >> results.txt' writes results.txt but not as 'echo key value'} {x_v: 'none' is not a vector, a field or no_event (line 11)} {u_s: u takes the preset t outside a test of it (line 12: let u = t)}}

# ---------------------------------------------------------------- ngspice's error lines

# diagnose name out -- ngspice::Diagnose on a run's output (exit 0, the
#   done flag written).
proc diagnose {name out} {
    set d [testdir figgates-diag-$name]
    close [open [file join $d done.flag] w]
    ngspice::Diagnose $out 0 [file join $d done.flag]
}

test benign-when-only {a 'meas ... when' whose event never happens is no failure of the run (the bench writes no_event); any other measure out of its interval (find at a point past the run, trig/targ) and an echo of a vector meas did not set fail it, naming the line} -body {
    list [diagnose when "No. of Data Rows : 1008\nError: measure  tf  when(WHEN) : out of interval\n meas tran tf when d=0 fall=1 failed!\n"] \
        [diagnose find "Error: measure  fa  find(AT) : out of interval\n"] \
        [diagnose targ "Error: measure  tt  trig(TARG) : out of interval\n"] \
        [diagnose novar "Error: measure  tg  when(WHEN) : out of interval\nError: &tg: no such variable.\n"]
} -result {{} {Error: measure  fa  find(AT) : out of interval} {Error: measure  tt  trig(TARG) : out of interval} {Error: &tg: no such variable.}}

# ---------------------------------------------------------------- the monitor that never trips

# hold_out path -- a deliberate test fault: the bench's out held at the
#   supply by a controlled source in place of its load (the monitor's
#   inverter cannot pull it down): the monitor never trips.
proc hold_out {path} { patch $path {^cl out 0 .*$} {ehold out 0 vdd 0 1} }

test ramp-never-trips {a monitor that never trips (a deliberate test fault: out held at the supply in a copy of the ramp deck, one real run at tt 27 C 1.8 V): ngspice's meas finds no crossing, the ramp script writes no_event for both trips and the hysteresis, and their five rows FAIL with no margin} -body {
    set r [lindex [bench::run $::bs [device::read_sizes [sizespath bod]] [testdir figgates-untripped] \
        [dict create conditions {{tt 27 1.8}} benches ramp edit hold_out fresh 1]] 0]
    set d [file join [dict get $r dir] [bench::RunName ramp {tt 27 1.8}]]
    set f [open [file join $d results.txt]]; set raw [read $f]; close $f
    set f [open [file join $d ramp_tt_27_1.8.log]]; set log [read $f]; close $f
    set out [list [regexp -all -line {^Error: measure\s+t[fr]\s+when\(WHEN\) : out of interval} $log]]
    foreach k {trip_fall_v trip_rise_v hyst_v} {
        regexp -line "^$k (.*)\$" $raw - v
        lappend out "$k $v [dict get $r results ramp $k]"
    }
    foreach c [bench::check $::bs [list $r]] {
        if {[dict get $c row] in {trip_fall trip_fall_lo trip_rise hyst_max hyst_min}} {
            lappend out "[dict get $c row] [dict get $c pass] '[dict get $c margin]'"
        }
    }
    set out
} -result {2 {trip_fall_v no_event no event} {trip_rise_v no_event no event} {hyst_v no_event no event} {trip_fall FAIL ''} {trip_fall_lo FAIL ''} {hyst_max FAIL ''} {hyst_min FAIL ''} {trip_rise FAIL ''}}

# ---------------------------------------------------------------- process statistics

# chk row measured pass -- a check as bench::check gives it, for stats.
proc chk {row m pass} { dict create row $row measured $m pass $pass }

test stats-failed-counts {a failed measurement among process samples counts in n and as a fail (before, left out: fails 0 let 'bench --process' exit 0); mean, sigma, min and max over the numbers, the same in both orders} -body {
    set l [list [chk gb 21.0 pass] [chk gb 19.0 FAIL] [chk gb "no crossing" FAIL] [chk gb 23.0 pass]]
    set out {}
    foreach checks [list $l [lreverse $l]] {
        set g [dict get [bench::stats $::s $checks] gb]
        lappend out [list [dict get $g n] [dict get $g fails] [dict get $g failed] [dict get $g mean] \
            [format %.3f [dict get $g sigma]] [dict get $g min] [dict get $g max]]
    }
    set out
} -result {{4 2 1 21.0 2.000 19.0 23.0} {4 2 1 21.0 2.000 19.0 23.0}}

test stats-only-failed {a row whose every sample failed its measurement is still there, every sample a fail, no figure; a row not measured (pending) is none} -body {
    set st [bench::stats $::s [list [chk pm "no event" FAIL] [chk pm "no event" FAIL] [chk gb "" pending] [chk a0 80.0 pass]]]
    list [dict keys $st] [dict get $st pm]
} -result {{a0 pm} {n 2 mean {} sigma {} min {} max {} fails 2 failed 2}}

test stats-good {numbers alone: n, fails 0, min and max not swapped in either order} -body {
    set l [list [chk gb 25.0 pass] [chk gb 21.0 pass] [chk gb 22.0 pass]]
    lmap checks [list $l [lreverse $l]] {
        set g [dict get [bench::stats $::s $checks] gb]
        list [dict get $g n] [dict get $g fails] [dict get $g min] [dict get $g max]
    }
} -result {{3 0 21.0 25.0} {3 0 21.0 25.0}}

# ---------------------------------------------------------------- --verify

# vc row corner temp vdd pass measured predicted ?known? -- a simulated check.
proc vc {row cond pass m p {known ""}} {
    lassign $cond corner temp vdd
    dict create row $row corner $corner temp $temp vdd $vdd pass $pass measured $m predicted $p known $known
}

test verify-misses-failed {a FAIL with no number is the row's miss, never dropped, whatever numeric misses it has, in either order; the first of two wins} -body {
    set a [vc icmr_hi {tt 27 1.8} FAIL 0.61 0.66]
    set b [vc icmr_hi {sf -40 1.62} FAIL "no crossing" 0.64]
    set c [vc icmr_hi {ss 125 1.62} FAIL "no event" 0.62]
    list [cli::VerifyMisses $::s [list $a $b $c]] [cli::VerifyMisses $::s [list $c $b $a]]
} -result {{icmr_hi {margin {} mp {} at {sf -40C 1.62V} cause {the measurement failed ('no crossing')}}} {icmr_hi {margin {} mp {} at {ss 125C 1.62V} cause {the measurement failed ('no event')}}}}

test verify-misses-unpredicted {a FAIL with no prediction is a miss that names the figure; a known gap's miss, with or without a number, is left out; a numeric miss keeps its correction} -body {
    cli::VerifyMisses $::s [list [vc gb {tt 27 1.8} FAIL 19.5 ""] [vc pm {ss 125 1.62} FAIL "no event" 61 13] \
        [vc settle {tt 27 1.8} FAIL 312.5 65.2 13] [vc slew {ff 27 1.8} FAIL 9.0 10.5] [vc a0 {tt 27 1.8} pass 80 81]]
} -result {gb {margin -0.5 mp {} at {tt 27C 1.8V} cause {no prediction beside the simulated 19.5 MHz}} slew {margin -1.0 mp {9.0 10.5}}}

test verify-misses-good {passing checks are no miss} -body {
    cli::VerifyMisses $::s [list [vc gb {tt 27 1.8} pass 21.0 20.5] [vc pm {tt 27 1.8} pass 63 64]]
} -result {}

# verify checks -- cli::Verify of the committed spec in an interpreter of its
#   own, the runner, the checks (one list per round) and the sizing stubbed:
#   {code message-or-sizes-keys output}.
proc verify {checks} {
    set i [interp create]
    $i eval [list set auto_path $::auto_path]
    $i eval {package require adpole; block::load opamp7t}
    $i eval [list set ::checks $checks]
    $i eval {
        proc bench::used {s} { return {loopgain noise slew step} }
        proc bench::run {s z dir opts} { return {} }
        proc bench::check {s runs} { set c [lindex $::checks 0]; set ::checks [lrange $::checks 1 end]; return $c }
        proc block::call {block what s opts} { return {choices {} worst {}} }
        set ::out ""
        rename puts real_puts
        proc puts {args} { append ::out [lindex $args end] \n }
    }
    set code [catch {$i eval [list cli::Verify opamp7t $::s {choices {} worst {}} 3]} m]
    set out [$i eval {set ::out}]
    interp delete $i
    return [list $code [expr {$code ? $m : [dict keys $m]}] $out]
}

test verify-failed-measurement {--verify stops on a row whose measurement failed, naming the row, the condition and the cause, never printing that the rows pass} -body {
    lassign [verify [list [list [vc gb {tt 27 1.8} pass 21.0 20.5] [vc pm {ss 125 1.62} FAIL "no event" 61.2]]]] code m out
    list $code $m [string match "*pass in simulation*" $out]
} -result {1 {verify: pm at ss 125C 1.62V: the measurement failed ('no event'): no correction} 0}

test verify-unpredicted {--verify stops on a miss with no prediction, naming it} -body {
    lassign [verify [list [list [vc settle {tt 27 1.8} FAIL 212.0 ""]]]] code m out
    list $code $m
} -result {1 {verify: settle at tt 27C 1.8V: no prediction beside the simulated 212 ns: no correction}}

test verify-good {--verify with every row passing returns the design and says so} -body {
    lassign [verify [list [list [vc gb {tt 27 1.8} pass 21.0 20.5]]]] code m out
    list $code $m [string match "*verify: the rows of loopgain, noise, slew, step pass in simulation*" $out]
} -result {0 sizes 1}

# ---------------------------------------------------------------- worst case

# wc cond measured margin pass -- a check of row gb for report::Worst.
proc wc {cond m margin pass} {
    lassign $cond corner temp vdd
    dict create row gb corner $corner temp $temp vdd $vdd measured $m margin $margin pass $pass
}

test worst-order {the least margin wins over unequal margins, in either order} -body {
    set l [list [wc {tt 27 1.8} 21.0 1.0 pass] [wc {ss 125 1.62} 20.2 0.2 pass] [wc {ff -40 1.98} 24.0 4.0 pass]]
    list [dict get [report::Worst $l gb] corner] [dict get [report::Worst [lreverse $l] gb] corner]
} -result {ss ss}

test worst-failed-measurement {one failed measurement among passing checks and numeric misses is the worst, wherever it lies; a pending check is none} -body {
    set f [wc {sf -40 1.62} "no crossing" "" FAIL]
    set l [list [wc {tt 27 1.8} 21.0 1.0 pass] [wc {ss 125 1.62} 18.0 -2.0 FAIL] [wc {ff 27 1.8} "" "" pending]]
    set out {}
    foreach k {0 1 2 3} {
        lappend out [dict get [report::Worst [linsert $l $k $f] gb] corner] [dict get [report::Worst [lreverse [linsert $l $k $f]] gb] corner]
    }
    lappend out [dict get [report::Worst $l gb] corner] [report::Worst [list [wc {ff 27 1.8} "" "" pending]] gb]
} -result {sf sf sf sf sf sf sf sf ss {}}

# worstcol name settle -- the datasheet's worst column of the settle row
#   over tt and ss 27 C 1.8 V (settle figures in ns, or a failed
#   measurement's text), and that row's cells.
proc worstcol {name settle} {
    set s $::s
    dict set s rows {slew settle}
    dict set s agree {}
    dict set s gaps ""
    set runs {}
    foreach corner {tt ss} st $settle {
        set v [expr {[string is double -strict $st] ? $st * 1e-9 : $st}]
        lappend runs [dict create corner $corner temp 27 vdd 1.8 predicted {} dir "" \
            results [dict create step [dict create settle_s $v slew_vps 1.5e7]]]
    }
    set p [file join [testdir figgates-worst-$name] datasheet.md]
    report::datasheet $s [bench::check $s $runs] $runs $p
    set f [open $p]; set text [read $f]; close $f
    regexp -line {^\| settle \|.*$} $text line
    lmap x [lrange [split $line |] end-4 end-1] { string trim $x }
}

test worst-column-failed {the datasheet's worst column shows a failed measurement (its text, FAIL, its condition) over a passing figure, in either order} -body {
    list [worstcol failed-second {150 "no event"}] [worstcol failed-first {"no event" 150}]
} -result {{150 {**no event** FAIL} {no event FAIL (ss 27C 1.8V)} FAIL} {{**no event** FAIL} 150 {no event FAIL (tt 27C 1.8V)} FAIL}}

test worst-column-good {the worst column shows the larger settling of two passing figures, with its condition, in either order} -body {
    list [worstcol good-a {150 180}] [worstcol good-b {180 150}]
} -result {{150 **180** {180 (ss 27C 1.8V)} pass} {**180** 150 {180 (tt 27C 1.8V)} pass}}

cleanupTests
