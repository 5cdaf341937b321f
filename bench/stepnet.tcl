# bench/stepnet.tcl ?--cf "F ..."? ?--form short|full|extremes? ?spec? --
# the op amp's step bench alone on its committed sizes, at each value of the
# spec's step_cf (a copy of the spec per value in build/stepnet/, the rest
# of the spec as it is), at the form's conditions ('extremes': tt, ss and
# ff at 27 C 1.8 V, sf -40 C 1.62 V and fs 125 C 1.62 V): a markdown table
# of ngspice's settling (the later edge's, ns) beside the full model's, and
# each value's worst. Tables already built; ADPOLE_JOBS cores.
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole
# Bad input: one line and exit 1, before any run.
proc refuse {msg} { puts stderr $msg; exit 1 }
set opt [dict create cf "" form extremes]
set args $argv
set path [block::path opamp7t spec]
while {[llength $args]} {
    set args [lassign $args a]
    switch -- $a {
        --cf { set args [lassign $args v]; dict set opt cf $v }
        --form { set args [lassign $args v]; dict set opt form $v }
        default { set path $a }
    }
}
if {[catch {spec::read $path} s0]} { refuse $s0 }
set cfs [dict get $opt cf]
if {$cfs eq ""} { set cfs [list [spec::param $s0 step_cf]] }
foreach v $cfs {
    if {![string is double -strict $v] || $v < 0} { refuse "stepnet: --cf takes capacitances in F, not '$v'" }
}
switch -- [dict get $opt form] {
    extremes { set conds {{tt 27 1.8} {ss 27 1.8} {ff 27 1.8} {sf -40 1.62} {fs 125 1.62}} }
    short - full { set conds [bench::conditions $s0 [dict get $opt form]] }
    default { refuse "stepnet: --form is short, full or extremes" }
}
set z [device::read_sizes [block::path opamp7t sizes]]
set f [open $path]; set text [read $f]; close $f
if {![regexp -line {^param step_cf\s+\S+} $text old]} { refuse "$path: no 'param step_cf' line" }
puts "| step_cf | condition | ngspice settle (ns) | model (ns) | model error |"
puts "|---|---|---|---|---|"
set summary {}
foreach cf $cfs {
    set d [util::build_dir stepnet cf$cf]
    set p [file join $d opamp7t.spec]
    set g [open $p w]; puts -nonewline $g [string map [list $old "param step_cf $cf"] $text]; close $g
    set s [spec::read $p]
    set runs [bench::run $s $z [file join $d work] [dict create benches step conditions $conds fresh 1]]
    set worst ""; set werr 0.0
    foreach r $runs {
        set m [expr {[dict get $r results step settle_s] * 1e9}]
        set pr [dict get $r predicted settle]
        set e [expr {$pr / $m - 1}]
        set c "[dict get $r corner] [dict get $r temp] C [dict get $r vdd] V"
        puts [format "| %s | %s | %.1f | %.1f | %+.1f %% |" [util::si $cf F] $c $m $pr [expr {100 * $e}]]
        if {$worst eq "" || $m > [lindex $worst 0]} { set worst [list $m $c] }
        if {abs($e) > abs($werr)} { set werr $e }
    }
    lappend summary [format "step_cf %s: ngspice's longest settling %.1f ns at %s; the model's largest error %+.1f %%" \
        [util::si $cf F] {*}$worst [expr {100 * $werr}]]
}
puts ""
foreach l $summary { puts "- $l" }
