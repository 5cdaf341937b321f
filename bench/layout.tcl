# bench/layout.tcl -- wall time of the op amp's layout sign-off: drawing,
# Magic DRC, KLayout DRC, extraction and LVS (goal: under 5 minutes on 2
# cores), into build/bench/layout.
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole
set z [opamp7t::read_sizes [file join $top design opamp sizes.tcl]]
set t0 [clock milliseconds]
set r [layout::signoff $z [file join $top build bench layout]]
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
foreach line [layout::summary $r] { puts "bench layout: $line" }
puts [format "bench layout: layout, DRC (Magic, KLayout), extraction and LVS on %d jobs: %.1f s (goal 300 s)" [util::nproc] $dt]
