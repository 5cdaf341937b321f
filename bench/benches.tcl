# bench/benches.tcl -- wall time of each op amp bench at each condition of
# the short form (tt, ss, ff at 27 C), on the schematic and on the layout's
# extraction, one ngspice at a time (so each time is one run's own), into
# build/bench/benches. Then the time of each test file, from the last
# 'make test' (build/tests/times.txt, written by tests/all.tcl).
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole
set s [spec::read [file join $top spec opamp.spec]]
set z [opamp7t::read_sizes [file join $top design opamp sizes.tcl]]
set work [file join $top build bench benches]
file delete -force $work
lut::characterize -corners {tt ss ff} -temps 27
set lay [file join $work layout]
layout::draw $z $lay
lassign [layout::extract $lay] - pex

set conds [opampbench::conditions $s short]
set rows {}
foreach view {schematic extracted} {
    set dut [expr {$view eq "extracted" ? $pex : ""}]
    foreach b [opampbench::benches] {
        foreach c $conds {
            set d [file join $work $view-$b-[join $c _]]
            set t0 [clock milliseconds]
            opampbench::run $s $z $d [dict create conditions [list $c] benches $b jobs 1 dut $dut]
            set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
            puts [format "bench benches: %-9s %-8s %-14s %6.1f s" $view $b [join $c " "] $dt]
            flush stdout
            dict lappend rows $view,$b $dt
        }
    }
}
puts "bench benches: seconds per condition (one ngspice at a time, [llength $conds] conditions)"
puts [format "bench benches: %-9s %10s %10s" bench schematic extracted]
foreach b [opampbench::benches] {
    set m {}
    foreach view {schematic extracted} {
        set v [dict get $rows $view,$b]
        lappend m [format %.1f [expr {[tcl::mathop::+ {*}$v] / [llength $v]}]]
    }
    puts [format "bench benches: %-9s %10s %10s" $b {*}$m]
}
set tf [file join $top build tests times.txt]
if {[file readable $tf]} {
    set f [open $tf]; set text [read $f]; close $f
    foreach line [split [string trim $text] \n] { puts "bench tests: $line" }
} else {
    puts "bench tests: no build/tests/times.txt (run make test first)"
}
