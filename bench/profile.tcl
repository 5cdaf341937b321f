# bench/profile.tcl ?spec? -- where the time of one sizing goes: the
# committed op amp's spec (or the one given) sized in this one process
# with no worker (one core), each listed step timed where it is called
# (wall time including what it calls, so the lines overlap: the model
# evaluations by kind, the large-signal and DC parts of the full model,
# the table look-ups, the search's steps). Tables already built.
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole
set ::env(ADPOLE_JOBS) 1
lut::characterize
mismatch::sigmas
block::load opamp7t
set path [expr {[llength $argv] ? [lindex $argv 0] : [block::path opamp7t spec]}]

# What is timed: {label proc ?argument index that splits it by value?}.
set steps {
    {"sizing, whole"                         ::opamp7t::size}
    {"procedure: fast designs (Design)"      ::opamp7t::Design}
    {"  choices descended (Descend)"         ::opamp7t::Descend}
    {"  a choice set's operating points (Ref)" ::opamp7t::Ref}
    {"  currents and Cc solved (Solve)"      ::opamp7t::Solve}
    {"  scaled fast model (Scaled)"          ::opamp7t::Scaled}
    {"  the lecture's figures (Lecture)"     ::opamp7t::Lecture}
    {"full model judged, level"              ::search::Eval 3}
    {"prediction, mode"                      ::opamp7t::predict 5}
    {"  full: DC bench's walks"              ::opamp7t::Dc}
    {"  full and rounds: follower's edges"   ::opamp7t::FollowerEdge}
    {"  step: inverted edges"                ::opamp7t::InvertEdge}
    {"  step: device grids"                  ::opamp7t::StepGrids}
    {"  small-signal circuit (loop, noise)"  ::opamp7t::Full}
    {"  step bench in time, mode"            ::opamp7t::StepSim 6}
    {"  operating point, fast (Bias)"        ::opamp7t::Bias}
    {"  sizes from a point (Realize)"        ::opamp7t::Realize}
    {"table: device op at a current"         ::device::op}
    {"table: device I-V curve"               ::device::iv}
    {"table: point at a gm/ID"               ::device::at}
    {"table: interpolated point"             ::lut::Point}
    {"table: operating point at a VGS"       ::lut::dc_at_vgs}
}
array set T {}; array set N {}
foreach st $steps {
    lassign $st label p idx
    if {![llength [info procs $p]]} { puts stderr "bench profile: no proc $p (the list names a step the code no longer has)"; exit 1 }
    rename $p ${p}__timed
    proc $p args [string map [list @P@ $p @L@ [list $label] @I@ [expr {$idx eq "" ? -1 : $idx}]] {
        set k @L@
        if {@I@ >= 0} { append k " " [lindex $args @I@] }
        set t0 [clock microseconds]
        set code [catch {uplevel 1 [list @P@__timed {*}$args]} r o]
        incr ::T($k) [expr {[clock microseconds] - $t0}]
        incr ::N($k)
        return -options $o $r
    }]
}
set s [spec::read $path]
set t0 [clock milliseconds]
set code [catch {opamp7t::size $s {}} r o]
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
puts [format "bench profile: adpole size %s on one core: %.1f s (%s)" [file tail $path] $dt \
    [expr {$code ? [lindex [dict get $o -errorcode] 1] : "sized"}]]
puts [format "%-44s %9s %8s %10s" step "s" calls "ms/call"]
foreach k [lsort [array names T]] { lappend rows [list $k $T($k) $N($k)] }
foreach e [lsort -integer -decreasing -index 1 $rows] {
    lassign $e k t n
    puts [format "%-44s %9.2f %8d %10.3f" $k [expr {$t / 1e6}] $n [expr {$t / 1000.0 / $n}]]
}
