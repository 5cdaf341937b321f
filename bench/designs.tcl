# bench/designs.tcl ?tag ...? -- the designs bench/size.tcl wrote
# (build/bench/size/<tag>/<spec>.res; tags this and base by default), one
# markdown table: per spec and tag the outcome, the supply current at the
# design corner (the tail, the second stage and the bias) and each row's
# worst margin over the range (in the row's unit, positive passes: the
# prediction of the search's final judgement by the full model).
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole
set tags [expr {[llength $argv] ? $argv : {this base}}]
set dir [util::build_dir bench size]
set specs {}
foreach t $tags {
    foreach f [glob -nocomplain -directory [file join $dir $t] *.res] { dict set specs [file rootname [file tail $f]] 1 }
}
if {![dict size $specs]} { puts stderr "bench designs: no results in $dir (run bench/size.tcl first)"; exit 1 }
set rows {}
foreach name [lsort [dict keys $specs]] {
    set p [expr {[file exists [file join $top tests cases specs $name.spec]] ?
        [file join $top tests cases specs $name.spec] : [block::path $name spec]}]
    set s [spec::read $p]
    foreach t $tags {
        set f [file join $dir $t $name.res]
        if {![file exists $f]} { lappend rows [list $name $t "no result" "" ""]; continue }
        set h [open $f]; lassign [read $h] code r design; close $h
        set z [expr {$code ? $design : $r}]
        set how [expr {$code ? ($design eq "" ? "refused" : "out of reach") : "sized"}]
        if {$z eq "" || ![dict exists $z worst]} { lappend rows [list $name $t $how "" ""]; continue }
        set b [dict get $z bias]
        set idd [format %.1f [expr {1e6 * ([dict get $b itail] + [dict get $b i5] + [dict get $b ibias])}]]
        set m {}
        dict for {row w} [dict get $z worst] {
            if {![dict exists $s row,$row]} { continue }
            lappend m "$row [util::fmt [spec::margin [spec::row $s $row] [dict get $w value]] 3]"
        }
        lappend rows [list $name $t $how $idd [join $m {, }]]
    }
}
puts "| spec | code | outcome | supply current (uA) | worst margin per row (row's unit; negative misses) |"
puts "|---|---|---|---|---|"
foreach r $rows { puts "| [join $r { | }] |" }
