# bench/layout.tcl -- wall time of each laid-out block's sign-off: drawing,
# Magic DRC, KLayout DRC, extraction and LVS (goal: under 5 minutes on 2
# cores), into build/bench/layout-<block>.
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole
foreach b [block::names layout] {
    set z [device::read_sizes [block::path $b sizes] $b]
    set t0 [clock milliseconds]
    set r [layout::signoff $b $z [file join $top build bench layout-$b]]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    foreach line [layout::summary $r] { puts "bench layout: $b: $line" }
    puts [format "bench layout: %s: layout, DRC (Magic, KLayout), extraction and LVS on %d jobs: %.1f s (goal 300 s)" $b [util::nproc] $dt]
}
