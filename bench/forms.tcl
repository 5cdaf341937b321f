# bench/forms.tcl -- wall time of each block's bench set: the short form
# (CI) and the full form (every corner, temperature and supply of its
# spec), run into build/bench/<block>-<form>.
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole
lut::characterize
foreach b [block::names] {
    set s [spec::read [block::path $b spec]]
    set z [device::read_sizes [block::path $b sizes] $b]
    foreach form {short full} {
        set t0 [clock milliseconds]
        set runs [bench::run $s $z [file join $top build bench $b-$form] [dict create form $form]]
        set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
        puts [format "bench forms: %s %s form, %d conditions x %d benches on %d jobs: %.1f s" \
            $b $form [llength $runs] [llength [bench::used $s]] [util::nproc] $dt]
    }
}
