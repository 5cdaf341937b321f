# bench/benches.tcl -- wall time of each block's benches at each condition
# of its short form, on the schematic and (for a laid-out block) on the
# layout's extraction, one ngspice at a time (so each time is one run's own), into
# build/bench/benches. Then the time of each test file, from the last
# 'make test' (build/tests/times.txt, written by tests/all.tcl).
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole
lut::characterize -corners {tt ss ff} -temps 27
foreach blk [block::names] {
    set s [spec::read [block::path $blk spec]]
    set z [device::read_sizes [block::path $blk sizes] $blk]
    set work [file join $top build bench benches $blk]
    file delete -force $work
    set views schematic
    if {$blk in [block::names layout]} {
        set lay [file join $work layout]
        layout::draw $blk $z $lay
        lassign [layout::extract $lay $blk] - pex
        lappend views extracted
    }
    set conds [bench::conditions $s short]
    set rows {}
    foreach view $views {
        set dut [expr {$view eq "extracted" ? $pex : ""}]
        foreach b [bench::used $s] {
            foreach c $conds {
                set d [file join $work $view-$b-[join $c _]]
                set t0 [clock milliseconds]
                bench::run $s $z $d [dict create conditions [list $c] benches $b jobs 1 dut $dut]
                set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
                puts [format "bench benches: %-8s %-9s %-8s %-14s %6.1f s" $blk $view $b [join $c " "] $dt]
                flush stdout
                dict lappend rows $view,$b $dt
            }
        }
    }
    puts "bench benches: $blk, seconds per condition (one ngspice at a time, [llength $conds] conditions)"
    puts [format "bench benches: %-9s %10s %10s" bench {*}$views]
    foreach b [bench::used $s] {
        set m {}
        foreach view $views {
            set v [dict get $rows $view,$b]
            lappend m [format %.1f [expr {[tcl::mathop::+ {*}$v] / [llength $v]}]]
        }
        puts [format "bench benches: %-9s %10s %10s" $b {*}$m]
    }
}
set tf [file join $top build tests times.txt]
if {[file readable $tf]} {
    set f [open $tf]; set text [read $f]; close $f
    foreach line [split [string trim $text] \n] { puts "bench tests: $line" }
} else {
    puts "bench tests: no build/tests/times.txt (run make test first)"
}
