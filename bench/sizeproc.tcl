# bench/sizeproc.tcl top spec ?out? -- size one spec with the code of the
# checkout at top (this one's, or an older one's for a comparison: its own
# build/ and tables), in this one process with no worker, and print one
# line: seconds, peak resident memory (MB, VmHWM) and the outcome. With
# out, the result ({code sizes-or-message design}: the sizes dict, or the
# error's message and the out-of-reach design) is written there.
lassign $argv top path out
lappend auto_path [file join $top tcl]
package require adpole
set ::env(ADPOLE_JOBS) 1
lut::characterize
mismatch::sigmas
set s [spec::read $path]
block::load [dict get $s block]
set t0 [clock milliseconds]
set code [catch {block::call [dict get $s block] size $s} r o]
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
set f [open /proc/self/status]; set st [read $f]; close $f
set hwm ?
regexp {VmHWM:\s+(\d+)} $st - hwm
if {$hwm ne "?"} { set hwm [expr {$hwm / 1024}] }
set how [expr {$code ? [lindex [dict get $o -errorcode] 1] : "sized"}]
if {$code && [regexp {^[^:]*: ([^;:]*)} $r - first]} { append how " ([string range $first 0 60])" }
if {$out ne ""} {
    set design [expr {$code && [dict exists $o -design] ? [dict get $o -design] : ""}]
    set f [open $out.tmp w]; puts -nonewline $f [list $code $r $design]; close $f
    file rename -force $out.tmp $out
}
puts "$dt $hwm $how"
