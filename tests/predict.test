# predict.test -- 'adpole predict': the block's model on a design at every
# condition of a form, the worst figure of each row and its verdict; the
# worst taken the right way for min and max rows; a planted fault that
# fails a row; the error paths. Every run here is the short form (three
# conditions, about a second).
source [file join [file dirname [info script]] helpers.tcl]

# The tables the model reads (built once; quick when they are there).
lut::characterize
block::load opamp7t
set specpath [specpath opamp7t]
set s [spec::read $specpath]
set z [device::read_sizes [sizespath opamp7t] opamp7t]
set short [bench::conditions $s short]

# rowline out name -- the table's line of a row as its fields: {row unit
#   limit worst corner temp vdd result margin}; "" when it has none.
proc rowline {out name} {
    foreach line [split $out \n] {
        if {[lindex $line 0] eq $name && [llength $line] == 9} { return $line }
    }
    return ""
}

# The committed design over the short form, run once for the tests below.
set committed [adpole predict opamp7t --form short]

test predict-every-row {the committed design on the short form: every row of the spec with a number, a condition of the form, PASS, exit 0} -body {
    lassign $::committed code out
    set bad {}
    foreach r [dict get $::s rows] {
        set l [rowline $out $r]
        lassign $l - unit lim worst corner temp vdd res
        set kind [expr {[dict get $::s row,$r kind] eq "min" ? ">=" : "<="}]
        if {$l eq "" || $unit ne [dict get $::s row,$r unit] || $lim ne "$kind[dict get $::s row,$r limit]"
            || ![string is double -strict $worst] || [list $corner $temp $vdd] ni $::short || $res ne "PASS"} {
            lappend bad $r
        }
    }
    list $code $bad [string match "*opamp7t: every row passes at every condition of the short form*" $out]
} -result {0 {} 1}

# The worst of a min row is the least over the conditions, of a max row the
# most: the figures computed here from the block's model at each condition,
# with min and max at different conditions (a swapped min/max or a
# "first wins" loop prints the other condition and a figure 1e-3 off).
test predict-worst-min-max {gb's worst is the least of the model's figures over the short form, noise_1mhz's the most, each at its condition} -body {
    set out [lindex $::committed 1]
    set res {}
    foreach {r pick} {gb min noise_1mhz max} {
        set vals {}
        foreach c $::short {
            lappend vals [list [dict get [opamp7t::predict $::s $::z {*}$c full] $r] $c]
        }
        set sorted [lsort -real -index 0 $vals]
        lassign [expr {$pick eq "min" ? [lindex $sorted 0] : [lindex $sorted end]}] want wc
        lassign [expr {$pick eq "min" ? [lindex $sorted end] : [lindex $sorted 0]}] other oc
        lassign [rowline $out $r] - - - got corner temp vdd
        # The two ends apart by more than the tolerance, at two conditions:
        # the test can tell them apart.
        lappend res $r [expr {abs($other / $want - 1) > 1e-3 && $wc ne $oc}] \
            [relmatch [list $want 6e-4] $got] [expr {[list $corner $temp $vdd] eq $wc}]
    }
    set res
} -result {gb 1 1 1 noise_1mhz 1 1 1}

test predict-worst-both-orders {PredictWorst: the least margin wins in either order of the conditions; no prediction is worst} -body {
    set a [list {tt 27 1.8} {gb 25 noise_1mhz 14} {ss 27 1.8} {gb 21 noise_1mhz 13} {ff 27 1.8} {gb 23 noise_1mhz 16}]
    set b [list {ff 27 1.8} {gb 23 noise_1mhz 16} {ss 27 1.8} {gb 21 noise_1mhz 13} {tt 27 1.8} {gb 25 noise_1mhz 14}]
    set c [list {tt 27 1.8} {gb 25 noise_1mhz 14} {ss 27 1.8} {} {ff 27 1.8} {gb 19 noise_1mhz 13}]
    set out {}
    foreach preds [list $a $b $c] {
        set w [lindex [cli::PredictWorst $::s $preds] 0]
        foreach r {gb noise_1mhz} {
            lappend out [dict get $w $r value] [dict get $w $r cond] [dict get $w $r pass]
        }
    }
    set out
} -result {21 {ss 27 1.8} 1 16 {ff 27 1.8} 0 21 {ss 27 1.8} 1 16 {ff 27 1.8} 0 {} {ss 27 1.8} 0 {} {ss 27 1.8} 0}

test predict-jobs-1 {ADPOLE_JOBS=1 (no worker): the same table} -body {
    set ::env(ADPOLE_JOBS) 1
    try { lassign [adpole predict opamp7t --form short] code out } finally { unset ::env(ADPOLE_JOBS) }
    set rows [lmap r [dict get $::s rows] { rowline $out $r }]
    list $code [expr {$rows eq [lmap r [dict get $::s rows] { rowline [lindex $::committed 1] $r }]}]
} -result {0 1}

# A planted fault: a copy of the committed sizes with Cc halved (the
# compensation too small for the phase margin).
test predict-fault-half-cc {Cc halved: pm FAIL with a negative margin, the rows beside it still pass, exit 1 naming pm} -body {
    set d [testdir predict-half-cc]
    set zz $::z
    dict set zz devices Cc c [expr {[dict get $::z devices Cc c] / 2.0}]
    set p [file join $d sizes.tcl]
    device::write_sizes $zz $p
    lassign [adpole predict opamp7t --form short --sizes $p] code out
    lassign [rowline $out pm] - - - pm - - - pmres pmmargin
    list $code $pmres [expr {$pmmargin < 0}] [lindex [rowline $out a0] 7] [lindex [rowline $out gb] 7] \
        [regexp {adpole: opamp7t: predicted rows fail: ([a-z_0-9]+, )*pm(, [a-z_0-9]+)*$} [string trim $out]] \
        [string match "*opamp7t: pm fails at 3 of 3 conditions*" $out]
} -result {1 FAIL 1 PASS PASS 1 1}

# ---------------------------------------------------------------- errors
# Bad input: one line naming the cause, exit 1, before any prediction.
test predict-err-no-sizes {a missing sizes file is named} -body {
    adpole predict opamp7t --form short --sizes /nonexistent/sizes.tcl
} -match glob -result {1 {adpole: /nonexistent/sizes.tcl: no sizes file (run adpole size *opamp7t.spec)}}

test predict-err-garbled {a sizes file with unbalanced braces is named} -body {
    set p [file join [testdir predict-garbled] sizes.tcl]
    set f [open $p w]; puts $f "block opamp7t\ndevices \{\n    M1 \{type pfet_01v8 w 1"; close $f
    lassign [adpole predict opamp7t --form short --sizes $p] code out
    list $code [llength [split $out \n]] [string match "adpole: $p: unbalanced braces or quotes" $out]
} -result {1 1 1}

test predict-err-bad-number {a device's width that is not a number is named (device and field)} -body {
    set p [file join [testdir predict-badnumber] sizes.tcl]
    set zz $::z
    dict set zz devices M5 w abc
    set f [open $p w]; puts $f "block opamp7t\ndevices {[dict get $zz devices]}\nbias {[dict get $zz bias]}\nchoices {[dict get $zz choices]}"; close $f
    lassign [adpole predict opamp7t --form short --sizes $p] code out
    list $code [llength [split $out \n]] [string match "adpole: $p: device M5: w is 'abc', not a number above 0" $out]
} -result {1 1 1}

test predict-err-form {an unknown form is refused} -body {
    adpole predict opamp7t --form nosuch
} -result {1 {adpole: --form is short or full, not 'nosuch'}}

test predict-err-other-block {sizes of another block are refused} -body {
    adpole predict opamp7t --form short --sizes [sizespath bod]
} -match glob -result {1 {adpole: */blocks/bod/sizes.tcl: sizes of block bod, not opamp7t}}

test predict-err-no-spec {a missing spec file is named} -body {
    adpole predict /nonexistent/opamp7t.spec --form short
} -result {1 {adpole: /nonexistent/opamp7t.spec: cannot read spec file}}

cleanupTests
