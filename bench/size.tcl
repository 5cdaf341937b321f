# bench/size.tcl -- time and peak memory of sizing each block's committed
# spec and every spec of the suite (tests/cases/specs), one process each
# on one core (taskset to the first processor this process may use; no
# worker), tables already built. Goal: 30 s and 400 MB a spec. With
# $ADPOLE_BASE naming another checkout (an older commit, its own tables
# built), the same specs sized by its code too, and the ratios.
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole
lut::characterize
mismatch::sigmas
set cpu 0
if {![catch {exec taskset -p [pid]} aff] && [regexp {: ([0-9a-f]+)$} $aff - mask]} {
    scan $mask %x m
    while {$m && !($m & 1)} { set m [expr {$m >> 1}]; incr cpu }
}
set one [expr {[auto_execok taskset] ne "" ? [list taskset -c $cpu] : {}}]
set base [expr {[info exists ::env(ADPOLE_BASE)] ? $::env(ADPOLE_BASE) : ""}]
set targets [lmap b [block::names] { expr {[block::has $b size] ? [block::path $b spec] : [continue]} }]
lappend targets {*}[lsort [glob -directory [file join $top tests cases specs] *.spec]]
proc run {code path} {
    global one top
    set env ""
    if {$code ne $top} { set env [list env ADPOLE_BUILD=[file join $code build]] }
    if {[catch {exec {*}$env {*}$one tclsh [file join $top bench sizeproc.tcl] $code $path 2>@1} out]} {
        return [list ? ? "failed: [lindex [split $out \n] end]"]
    }
    return [split [lindex [split $out \n] end]]
}
foreach p $targets {
    lassign [run $top $p] t m how
    set line [format "bench size: %-14s %7s s %6s MB  %s" [file tail $p] $t $m [lrange $how 0 end]]
    if {$base ne ""} {
        lassign [run $base $p] tb mb hb
        append line [format "  | base %7s s %6s MB  x%s time, x%s memory" $tb $mb \
            [expr {[string is double -strict $tb] && [string is double -strict $t] && $t > 0 ? [format %.1f [expr {$tb / $t}]] : "?"}] \
            [expr {[string is double -strict $mb] && [string is double -strict $m] && $m > 0 ? [format %.1f [expr {double($mb) / $m}]] : "?"}]]
    }
    puts "$line (goal 30 s, 400 MB)"
}
