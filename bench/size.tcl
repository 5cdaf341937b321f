# bench/size.tcl -- wall time of 'adpole size' on each block's committed
# spec, tables already built (goal: under 2 s).
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole
lut::characterize -corners tt -temps 27
mismatch::sigmas
foreach b [block::names] {
    set t0 [clock milliseconds]
    exec tclsh [file join $top bin adpole] size $b
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts [format "bench size: adpole size %s (whole command, tables built): %.2f s (goal < 2 s)" $b $dt]
}
