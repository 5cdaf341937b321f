# bench/size.tcl -- wall time of 'adpole size' on each block's committed
# spec and on every spec of the suite (tests/cases/specs), tables already
# built (goal: under 2 s each), with the cores it had; a spec refused or out
# of reach prints the row it names first.
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole
lut::characterize
mismatch::sigmas
if {[catch {exec nproc} cores]} { set cores ? }
set targets [block::names]
lappend targets {*}[lsort [glob -directory [file join $top tests cases specs] *.spec]]
foreach b $targets {
    set t0 [clock milliseconds]
    # An infeasible spec of the suite exits 1 on purpose: its time counts.
    set rc [catch {exec tclsh [file join $top bin adpole] size $b 2>@1} out]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    # A refusal's line: its first clause (the row named first).
    set why ""
    if {$rc && [regexp -line {^adpole: ([^;]*)} $out - why]} { set why " (refused: $why)" }
    puts [format "bench size: adpole size %s (whole command, tables built, %s cores): %.2f s (goal < 2 s)%s" \
        [file tail $b] $cores $dt $why]
}
