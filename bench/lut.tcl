# bench/lut.tcl -- wall time of the full characterization, and of the naive
# way (one ngspice process per device and length) measured on a sample in the
# same run and scaled to the full grid. Works in build/bench/lut/ (tables there are
# always rebuilt; the project's own tables are not touched).
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole

set jobs [util::nproc]
set env(ADPOLE_BUILD) [file join $top build bench lut]
file delete -force $env(ADPOLE_BUILD)
set corners [tech::corners]
set temps [tech::temps]
set devices [dict keys [tech::get devices]]
set lengths [tech::get lut l_um]

set t0 [clock milliseconds]
lut::characterize -force 1 -jobs $jobs
set full [expr {([clock milliseconds] - $t0) / 1000.0}]

# Naive sample: every device at three lengths, tt 27 C, one process each.
set sample {}
foreach dev $devices {
    foreach l [list [lindex $lengths 0] [lindex $lengths 6] [lindex $lengths end]] {
        lappend sample [list naive_${dev}_$l [lut::deck tt 27 [list [list $dev $l]]] \
            [util::build_dir bench naive ${dev}_$l]]
    }
}
set t0 [clock milliseconds]
ngspice::run_many $sample $jobs
set st [expr {([clock milliseconds] - $t0) / 1000.0}]
set nfull [expr {[llength $devices] * [llength $lengths] * [llength $corners] * [llength $temps]}]
set naive [expr {$st / [llength $sample] * $nfull}]

puts [format "bench lut: full characterization (%d devices x %d corners x %d temperatures, %d lengths) on %d jobs: %.1f s (goal < 120 s on 2 cores)" \
    [llength $devices] [llength $corners] [llength $temps] [llength $lengths] $jobs $full]
puts [format "bench lut: naive way, one ngspice per device and length: %d processes sampled in %.1f s, scaled to %d processes: %.1f s" \
    [llength $sample] $st $nfull $naive]
puts [format "bench lut: naive / one-process-per-corner = %.1f" [expr {$naive / $full}]]
