# size_one.tcl in out -- size one spec (a spec dict, as spec::read gives
# it, in file in) with one process, and write {code result errorcode
# design} to out (design: the out-of-reach design, or ""). tests/helpers.tcl
# (sizeall) runs several at once, one per core.
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole
lassign $argv in out
set f [open $in]; set s [read $f]; close $f
block::load opamp7t
set code [catch {block::call [dict get $s block] size $s} z o]
set ec [expr {$code ? [dict get $o -errorcode] : ""}]
set design [expr {$code && [dict exists $o -design] ? [dict get $o -design] : ""}]
set f [open $out.tmp w]; puts -nonewline $f [list $code $z $ec $design]; close $f
file rename -force $out.tmp $out
