# spec.test -- the spec file drives the benches: every bad input a spec can
# hold is refused when it is read, naming the file and line; the block
# registry and its contract; a throw-away block added in a copy of the
# repository runs through the core untouched.
source [file join [file dirname [info script]] helpers.tcl]

set op [specpath opamp7t]
set bd [specpath bod]
# The throw-away block below borrows this checkout's tables (tt, 27 C):
# build them here, so the file runs alone on a fresh clone too.
lut::characterize -corners tt -temps 27

# ---------------------------------------------------------------- read-time
test spec-unknown-bench {a row whose bench the block does not have is refused at read, with file and line} -body {
    list [catch {spec::read [variant $op nobench {{max  step      all} {max  stepp     all}}]} m] $m
} -match glob -result {1 {*/opamp7t.spec:*: row settle: block opamp7t has no bench 'stepp' (benches: loopgain, noise, psrr, cmrr, slew, step, mc, dc, layout)}}

test spec-unknown-row {a row no bench of the block measures is refused at read (not after two minutes of simulation)} -body {
    # No bench work folder appears: nothing was simulated.
    set w [file join $::top build opamp7t bench]
    set before [lsort [glob -nocomplain -directory $w *]]
    set r [adpole bench [variant $op norow {{row settle } {row settled } {agree settle } {agree settled }}]]
    list {*}$r [expr {[lsort [glob -nocomplain -directory $w *]] eq $before}]
} -match glob -result {1 {adpole: */opamp7t.spec:*: row settled: bench step does not measure row 'settled' (it measures: settle)} 1}

test spec-step-network-missing {a spec without the step bench's network (param step_cf or step_rdc) is refused at read in one line naming the param: no default in code} -body {
    set out {}
    foreach {name line} {nocf {param step_cf  2e-12 } nordc {param step_rdc 1e9 }} {
        lappend out [catch {spec::read [variant $op $name [list $line "# $line"]]} m] $m
    }
    set out
} -match glob -result {1 {*nocf/opamp7t.spec: block opamp7t needs param 'step_cf'} 1 {*nordc/opamp7t.spec: block opamp7t needs param 'step_rdc'}}

test spec-wrong-bench {a row given to a bench that does not measure it is refused} -body {
    list [catch {spec::read [variant $op wrongbench {{uVrms     max  noise } {uVrms     max  cmrr  }}]} m] $m
} -match glob -result {1 {*/opamp7t.spec:*: row noise_int: bench cmrr does not measure row 'noise_int' (it measures: cmrr)}}

test spec-choice-not-number {a non-numeric choice is refused at read with its line} -body {
    list [catch {spec::read [variant $op choice {{choice ibias        7.5e-6 } {choice ibias        five }}]} m] $m
} -match glob -result {1 {*/opamp7t.spec:*: choice ibias: 'five' is not a finite number}}

test spec-choice-list {a list of numbers with a word in it is refused} -body {
    list [catch {spec::read [variant $op choices {{choice ibias        7.5e-6 } {choice l_pair       {0.5 0.7 one 1.4 2} {a test's list}
choice ibias        7.5e-6 }}]} m] $m
} -match glob -result {1 {*/opamp7t.spec:*: choice l_pair: '0.5 0.7 one 1.4 2' is not a list of finite numbers}}

test spec-choice-word {a choice outside its words is refused} -body {
    list [catch {spec::read [variant $op rz {{choice ibias        7.5e-6 } {choice rz           cancle {a test's word}
choice ibias        7.5e-6 }}]} m] $m
} -match glob -result {1 {*/opamp7t.spec:*: choice rz: 'cancle' is not one of: none, cancel, lhp or a finite number (not negative)}}

test spec-choice-unknown {a choice the block does not know (a misspelt name) is refused} -body {
    list [catch {spec::read [variant $op chname {{choice ibias        7.5e-6 } {choice gmid_piar    14 {a test's name}
choice ibias        7.5e-6 }}]} m] $m
} -match glob -result {1 {*/opamp7t.spec:*: choice gmid_piar: block opamp7t has no such choice*}}

test spec-param-not-number {a non-numeric param is refused at read with its line} -body {
    list [catch {spec::read [variant $bd param {{param vref     0.2 } {param vref     0.2V }}]} m] $m
} -match glob -result {1 {*/bod.spec:*: vref: '0.2V' is not a number}}

test spec-param-missing {a param the block needs is refused at read when missing} -body {
    list [catch {spec::read [variant $bd noparam {{param vdd_low } {#param vdd_low }}]} m] $m
} -match glob -result {1 {*/bod.spec: block bod needs param 'vdd_low'}}

test spec-unknown-keyword {an unknown keyword is refused with its line} -body {
    list [catch {spec::read [variant $op kw {{param vdd } {parm vdd }}]} m] $m
} -match glob -result {1 {*/opamp7t.spec:*: unknown keyword 'parm'}}

test spec-bad-conditions {conditions that are not all, layout or a narrowing dict are refused} -body {
    list [catch {spec::read [variant $op cond {{max  step      all} {max  step      {all corners}}}]} m] $m
} -match glob -result {1 {*/opamp7t.spec:*: row settle: conditions 'all corners' are not all, layout or {corners {...} temps {...} vdd {...}}}}

test spec-agree-unit {a tolerance in neither % nor the row's unit is refused with its line} -body {
    list [catch {spec::read [variant $op agreeunit {{agree pm   8   deg} {agree pm   8   dB }}]} m] $m
} -match glob -result {1 {*/opamp7t.spec:*: agree pm: unit 'dB' is neither % nor the row's (deg)}}

test spec-agree-row {a tolerance on a row the spec does not have is refused} -body {
    list [catch {spec::read [variant $op agreerow {{agree a0   4   dB} {agree a1   4   dB}}]} m] $m
} -match glob -result {1 {*/opamp7t.spec:*: agree a1: no row 'a1'}}

test spec-agree-zero {a tolerance of 0 or below is refused} -body {
    list [catch {spec::read [variant $op agreezero {{agree gb   20  %} {agree gb   0   %}}]} m] $m
} -match glob -result {1 {*/opamp7t.spec:*: agree gb: the tolerance must be above 0}}

test spec-gapconds-bad {a gap condition that is not 'corner temp vdd' is refused} -body {
    list [catch {spec::read [variant $op gapbad {{{sf -40 1.62}} {{sf -40}}}]} m] $m
} -match glob -result {1 {*/opamp7t.spec:*: gapconds: 'sf -40' is not 'corner temp vdd'}}

test spec-mc-missing {a spec without its Monte Carlo count is refused at read} -body {
    list [catch {spec::read [variant $op nomc {{param mc_copies } {#param mc_copies }}]} m] $m
} -match glob -result {1 {*/opamp7t.spec: block opamp7t needs param 'mc_copies'}}

test spec-unknown-block {a spec of a block there is not is refused with its line} -body {
    list [catch {spec::read [variant $op block {{block opamp7t} {block opamp9t}}]} m] $m
} -match glob -result {1 {*/opamp7t.spec:*: no block 'opamp9t' (blocks: bod, opamp7t)}}

test cli-unknown-block {a command on a block there is not names the blocks there are} -body {
    adpole bench opamp9t
} -result {1 {adpole: no block 'opamp9t' (blocks: bod, opamp7t)}}

# ---------------------------------------------------------------- conditions
test conditions-judged {a row is judged only where its conditions column says} -body {
    set s [spec::read [variant $op narrow {{max  step      all} {max  step      {corners {tt ff} vdd {1.8}}}}]]
    set out {}
    foreach {corner vdd} {tt 1.8 ss 1.8 ff 1.8 tt 1.62} {
        set run [dict create corner $corner temp 27 vdd $vdd predicted {} \
            results [dict create slew [dict create slew_vps 1.5e7] step [dict create settle_s 3e-7]]]
        set judged {}
        foreach c [bench::check $s [list $run]] {
            if {[dict get $c pass] ne "pending"} { lappend judged [dict get $c row] }
        }
        lappend out [lsort $judged]
    }
    set out
} -result {{settle slew} slew {settle slew} slew}

test conditions-datasheet {the datasheet shows '-' where a row is not judged} -body {
    set s [spec::read [variant $op narrow2 {{max  step      all} {max  step      {corners {tt}}}}]]
    set runs {}
    foreach corner {tt ss} {
        lappend runs [dict create corner $corner temp 27 vdd 1.8 predicted {} dir "" \
            results [dict create step [dict create slew_vps 1.5e7 settle_s 3e-7]]]
    }
    set p [file join [testdir narrow-ds] datasheet.md]
    report::datasheet $s [bench::check $s $runs] $runs $p
    set f [open $p]; set text [read $f]; close $f
    regexp -line {^\| settle \|.*$} $text line
    lrange [split $line |] end-4 end-1
} -result {{ **300** FAIL } { - } { 300 (tt 27C 1.8V) } { FAIL }}

# verdict name slew settle -- the line above the datasheet's table for the
#   spec's slew and settle rows alone, at tt and ss 27 C 1.8 V; slew and
#   settle: {tt ss} figures (V/us, ns), "" for a bench not run.
proc verdict {name slew settle} {
    set s [spec::read $::op]
    dict set s rows {slew settle}
    dict set s agree {}
    dict set s gaps ""
    set runs {}
    foreach corner {tt ss} sl $slew st $settle {
        set res {}
        if {$sl ne ""} { dict set res slew slew_vps [expr {$sl * 1e6}] }
        if {$st ne ""} { dict set res step settle_s [expr {$st * 1e-9}] }
        lappend runs [dict create corner $corner temp 27 vdd 1.8 predicted {} dir "" results $res]
    }
    set p [file join [testdir verdict-$name] datasheet.md]
    report::datasheet $s [bench::check $s $runs] $runs $p
    set f [open $p]; set text [read $f]; close $f
    regexp -line {^(Every limit|Rows that fail|No row fails).*$} $text line
    return $line
}

test datasheet-all-pass {every row passing at every condition: the datasheet says every limit holds} -body {
    verdict allpass {15 14} {150 160}
} -result {Every limit holds over every condition.}

test datasheet-one-fails {one row failing at one condition among passing ones: the datasheet names it, never 'every limit holds'} -body {
    list [verdict settlefails {15 14} {150 201}] [verdict slewfails {9.9 14} {150 160}]
} -result {{Rows that fail at some condition: settle. A miss reads FAIL; FAIL (known gap) marks a miss listed in KNOWN_GAPS.md with its reason and issue: it still fails its row.} {Rows that fail at some condition: slew. A miss reads FAIL; FAIL (known gap) marks a miss listed in KNOWN_GAPS.md with its reason and issue: it still fails its row.}}

test datasheet-pending {a row its run did not measure is named pending, never 'every limit holds', and said to fail the run unless listed} -body {
    verdict pending {15 14} {{} {}}
} -result {No row fails where it was measured. Not measured on this run (pending): settle; a row not judged fails the run unless KNOWN_GAPS.md lists it under 'Rows not judged'.}

test loads-datasheet {the datasheet prints beside each row its bench's configuration and load, from the spec's params: a copy with step_cf 3 pF and cl 2.5 pF reads them} -body {
    set out {}
    foreach {name edits} {committed {} cf3p {{param step_cf  2e-12 } {param step_cf  3e-12 } {param cl      2e-12 } {param cl      2.5e-12 }}} {
        set s [spec::read [expr {$name eq "committed" ? $op : [variant $op $name $edits]}]]
        set runs [list [dict create corner tt temp 27 vdd 1.8 predicted {} dir "" \
            results [dict create step [dict create slew_vps 1.5e7 settle_s 1.3e-7] slew [dict create slew_vps 1.5e7]]]]
        set p [file join [testdir loads-ds-$name] datasheet.md]
        report::datasheet $s [bench::check $s $runs] $runs $p
        set f [open $p]; set text [read $f]; close $f
        foreach row {settle slew area} {
            regexp -line "^\\| $row \\|.*$" $text line
            lappend out [string trim [lindex [split $line |] 5]]
        }
    }
    set out
} -result {{step: inverting gain -1 about vcm: cin = cf = 2 pF, each beside 1 Gohm (DC paths), CL 2 pF; a 0.5 V output step from 0.35 V} {slew: unity-gain follower, inp stepped 0.21 V to 0.45 V, CL 2 pF} {layout: the bounding box of the layout Magic draws from the sizes} {step: inverting gain -1 about vcm: cin = cf = 3 pF, each beside 1 Gohm (DC paths), CL 2.5 pF; a 0.5 V output step from 0.35 V} {slew: unity-gain follower, inp stepped 0.21 V to 0.45 V, CL 2.5 pF} {layout: the bounding box of the layout Magic draws from the sizes}}

# ---------------------------------------------------------------- registry
test registry-blocks {the registry lists the block folders, and those with a layout} -body {
    list [block::names] [block::names layout]
} -result {{bod opamp7t} opamp7t}

test registry-contract {a block that lacks a proc of the contract is refused, naming its file and the proc} -body {
    set d [testdir contract]
    foreach f {bin tcl tech} { file copy [file join $::top $f] $d }
    file mkdir [file join $d blocks half]
    set f [open [file join $d blocks half block.tcl] w]
    puts $f "namespace eval half {}\nproc half::pins {} { return {} }"
    close $f
    catch {exec tclsh [file join $d bin adpole] bench half 2>@1} m
    set m
} -match glob -result {adpole: */blocks/half/block.tcl: block half does not define 'benches' (the contract: tcl/block.tcl)*}

test core-names-no-block {no core file names a block} -body {
    set hits {}
    foreach f [glob -directory [file join $::top tcl] *.tcl] {
        set h [open $f]; set text [read $h]; close $h
        foreach b [block::names] {
            if {[regexp "\\m${b}(::|\\M)" $text]} { lappend hits "[file tail $f]: $b" }
        }
    }
    set hits
} -result {}

# throwaway -- a copy of the repository's code (no blocks but a new one:
#   a resistor divider with one row and one bench), its tables borrowed.
proc throwaway {} {
    set d [testdir throwaway]
    foreach f {bin tcl tech KNOWN_GAPS.md} { file copy [file join $::top $f] $d }
    file mkdir [file join $d build]
    file link -symbolic [file join $d build lut] [file join $::top build lut]
    set b [file join $d blocks divider]
    file mkdir [file join $b benches]
    set f [open [file join $b block.tcl] w]
    puts $f {# A throw-away block: two res_xhigh_po in series across the supply.
namespace eval divider {}
proc divider::pins {} { return {{top in left} {mid out right} {bot inout bottom}} }
proc divider::benches {} { return {op {rows {ratio {ratio 1}}}} }
proc divider::terms {} { return {params {vdd} choices {corner {tt} temp number}} }
proc divider::elements {b s sizes n} {
    return [list [list [list vsource.sym "name=vtop value=\"dc \{vdd\}\"" {p top m 0}] \
        [list divider.sym name=x1 {top top mid mid bot 0}]] {}]
}
proc divider::run_params {s sizes} { return {} }
proc divider::opcheck {b s sizes elements} { return {rails {{x1 top ""}} checks {}} }
proc divider::devices {sizes} {
    return [list [list R1 [dict get $sizes devices R1] {P top M mid B bot}] \
                 [list R2 [dict get $sizes devices R2] {P mid M bot B bot}]]
}
proc divider::size {s} { util::die "divider: sized by hand" INFEASIBLE }
proc divider::predict {s sizes corner temp vdd} {
    set r1 [dict get $sizes devices R1 r]; set r2 [dict get $sizes devices R2 r]
    return [dict create ratio [expr {double($r2) / ($r1 + $r2)}]]
}}
    close $f
    set f [open [file join $b benches op.ctl] w]
    puts $f ".control\nop\n* adpole:oppoint op\nlet r = v(mid)/v(top)\necho ratio \$&r > results.txt\necho adpole_done > done.flag\n.endc"
    close $f
    set f [open [file join $b divider.spec] w]
    puts $f "block divider\nparam vdd 1.8 V {supply}\noperating {corners {tt} temps {27} vdd {1.8}}\nshort {corners {tt} temps {27} vdd {1.8}}"
    puts $f "row ratio - 0.3 - min op all {the tap at least 0.3 of the supply}"
    close $f
    set devs {}
    foreach {n r} {R1 20e3 R2 10e3} {
        lassign [device::res_size $r $n {1.41}] w l
        dict set devs $n [dict create type res_xhigh_po w $w l $l mult 1 r $r]
    }
    device::write_sizes [dict create block divider devices $devs bias {} choices {corner tt temp 27}] [file join $b sizes.tcl]
    return $d
}

test throwaway-block {a block folder added to a copy runs 'bench' through the registry, and its row fails as ngspice says} -body {
    set d [throwaway]
    set core [util::hash_files [glob -directory [file join $d tcl] *]]
    catch {exec tclsh [file join $d bin adpole] bench divider 2>@1} out
    set row [lsearch -inline -regexp [split $out \n] {^ratio }]
    # ngspice gives about 1/3 (the resistors' heads aside): the limit 0.3 passes.
    set ok [regexp {^ratio\s+tt\s+27\s+1.8\s+-\s+>=0.3\s+0.3333\s+(\S+)\s+pass$} $row - m]
    set f [open [file join $d blocks divider divider.spec] a]; puts $f ""; close $f
    # The same block with a limit above what ngspice measures fails.
    set f [open [file join $d blocks divider divider.spec]]; set t [read $f]; close $f
    set f [open [file join $d blocks divider divider.spec] w]; puts -nonewline $f [string map {{min op all} {min op all} { - 0.3 - } { - 0.4 - }} $t]; close $f
    set rc [catch {exec tclsh [file join $d bin adpole] bench divider 2>@1} out2]
    list $ok [expr {abs($m - 1/3.0) < 0.01}] [expr {$core eq [util::hash_files [glob -directory [file join $::top tcl] *]]}] \
        $rc [string match "*ratio *0.3333 * FAIL*" $out2]
} -result {1 1 1 1 1}

cleanupTests
