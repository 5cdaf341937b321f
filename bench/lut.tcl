# bench/lut.tcl -- wall time of the full characterization, and of the naive
# way (one ngspice process per point: device, length, corner and
# temperature) measured on a sample in the same run and scaled to the full
# grid; and what reading the model costs a process with '.lib' against the
# library section the decks hold. Works in build/bench/lut/ (tables there are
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

# Naive sample: every device at three lengths, tt 27 C, one process each
# (the table fingers; the narrow ones' DC decks are left out of the count).
set sample {}
foreach dev $devices {
    foreach l [list [lindex $lengths 0] [lindex $lengths 6] [lindex $lengths end]] {
        set insts [lmap i [lut::Instances [list [list $dev $l]]] { expr {[lindex $i 10] eq "" ? $i : [continue]} }]
        lappend sample [list naive_${dev}_$l [lut::deck tt 27 {} $insts] \
            [util::build_dir bench naive ${dev}_$l]]
    }
}
set t0 [clock milliseconds]
ngspice::run_many $sample $jobs
set st [expr {([clock milliseconds] - $t0) / 1000.0}]
set nfull [expr {[llength $devices] * [llength $lengths] * [llength $corners] * [llength $temps]}]
set naive [expr {$st / [llength $sample] * $nfull}]

# Reading the model: the first sample deck alone, with its library section
# and with '.lib' in its place.
lassign [lindex $sample 0] - deck
set section [join [lut::LibSection tt] \n]
if {[string first $section $deck] < 0} { error "bench lut: the deck does not hold the tt section" }
set read {}
foreach {how text} [list section $deck lib [string map [list $section ".lib \"[tech::lib_path]\" tt"] $deck]] {
    set t0 [clock milliseconds]
    ngspice::run $text [util::build_dir bench read $how] read_$how
    dict set read $how [expr {([clock milliseconds] - $t0) / 1000.0}]
}

puts [format "bench lut: full characterization (%d devices x %d corners x %d temperatures, %d lengths, %d VDS; %d narrow fingers DC only) on %d jobs: %.1f s (goal < 60 s on 2 cores)" \
    [llength $devices] [llength $corners] [llength $temps] [llength $lengths] \
    [llength [tech::get lut vds]] [llength [lut::Narrow]] $jobs $full]
puts [format "bench lut: naive way, one ngspice per point (device, length, corner, temperature): %d processes sampled in %.1f s, scaled to %d processes: %.1f s" \
    [llength $sample] $st $nfull $naive]
puts [format "bench lut: naive / characterize = %.1f" [expr {$naive / $full}]]
puts [format "bench lut: one sample deck with the library section %.1f s, with '.lib' %.1f s (ngspice reads every section of a .lib file)" \
    [dict get $read section] [dict get $read lib]]
set naivelib [expr {$naive + $nfull * ([dict get $read lib] - [dict get $read section]) / $jobs}]
puts [format "bench lut: naive way with '.lib' (the model read as the decks read it before): %.0f s, / characterize = %.0f" \
    $naivelib [expr {$naivelib / $full}]]

# The tables in memory: every table this characterization wrote (every
# corner, temperature and finger, the I-V ones too) read packed into this
# process; the packed bytes and the process's resident memory after.
proc rss_mb {} {
    set f [open /proc/self/status]; set st [read $f]; close $f
    if {![regexp {VmRSS:\s+(\d+)} $st - kb]} { error "bench lut: no VmRSS in /proc/self/status" }
    return [expr {$kb / 1024}]
}
lut::forget
set r0 [rss_mb]
set bytes 0
set n 0
foreach dev $devices {
    foreach c $corners {
        foreach t $temps {
            foreach wn [concat [list "" iv] [lut::Narrow] [lmap w [lut::Narrow] { string cat iv $w }]] {
                incr bytes [string length [dict get [lut::load $dev $c $t $wn] blob]]
                incr n
            }
        }
    }
}
puts [format "bench lut: all %d tables packed in memory: %.0f MB of numbers, this process %d MB resident (%d MB before reading them)" \
    $n [expr {$bytes / 1e6}] [rss_mb] $r0]
