# all.tcl -- run every tests/*.test in its own tclsh and total the results.
# Prints each file's wall time and the whole run's (with the cores it had),
# writes them to build/tests/times.txt (make bench shows them), and ends
# with 'N passed, N failed'; exits 1 if any test failed or a file crashed.
#
# The run's simulations share one cache (build/tests/cache, emptied here
# first): a bench run that two tests need is simulated once (see
# bench::run_all). A test that needs a fresh run asks for it.
set dir [file dirname [file normalize [info script]]]
set top [file dirname $dir]
set files [lsort [glob -directory $dir *.test]]
if {[llength $argv]} {
    set keep {}
    foreach f $files {
        foreach pat $argv { if {[string match $pat [file tail $f]]} { lappend keep $f } }
    }
    set files [lsort -unique $keep]
}
set cache [file join $top build tests cache]
file delete -force $cache
file mkdir $cache
set env(ADPOLE_CACHE) $cache
if {[catch {exec nproc} cores]} { set cores ? }

# The test cases KNOWN_GAPS.md lists as failing ('Tests that fail'): each
# stays in and runs; its failure is counted apart and does not fail the
# run, but a listed test that passes, or is not run where its file runs,
# does (take its line out). A malformed list fails the run.
lappend auto_path [file join $top tcl]
package require adpole
set listed {}
if {[catch {spec::failing_tests [file join $top KNOWN_GAPS.md]} listed]} {
    puts "all.tcl: $listed"
    set listed {}
    set badlist 1
} else { set badlist 0 }
set known {}
# An entry naming a test file there is not would never be checked: it
# fails the run.
foreach e $listed {
    if {![file exists [file join $dir [dict get $e file]]]} {
        puts "all.tcl: [file join $top KNOWN_GAPS.md]:[dict get $e line]: 'Tests that fail' names [dict get $e file], no file of tests/"
        incr badlist
    }
}

set t00 [clock milliseconds]
set passed 0; set failed $badlist; set crashed {}
set times {}
foreach f $files {
    puts "==== [file tail $f]"
    flush stdout
    set t0 [clock milliseconds]
    set ch [open |[list [info nameofexecutable] $f 2>@1] r]
    set seen 0
    set fails {}
    while {[gets $ch line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^==== (\S+) FAILED$} $line - tn]} { lappend fails $tn }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line - t p s fl]} {
            incr passed $p; incr failed $fl; set seen 1
        }
    }
    foreach e $listed {
        if {[dict get $e file] ne [file tail $f]} { continue }
        if {[dict get $e test] in $fails} {
            incr failed -1
            lappend known "[dict get $e file] [dict get $e test]: [dict get $e what] (issue [dict get $e issue])"
        } else {
            puts "==== [dict get $e test]: listed in KNOWN_GAPS.md as failing, but it did not fail: take its line out"
            incr failed
        }
    }
    if {[catch {close $ch}] || !$seen} {
        if {!$seen} { lappend crashed [file tail $f]; incr failed }
    }
    lappend times [format "%-16s %7.1f min" [file tail $f] [expr {([clock milliseconds] - $t0) / 60000.0}]]
}
lappend times [format "%-16s %7.1f min on %s cores" total [expr {([clock milliseconds] - $t00) / 60000.0}] $cores]
set tf [file join $top build tests times.txt]
set f [open $tf.tmp w]; puts $f [join $times \n]; close $f
file rename -force $tf.tmp $tf
puts "==== times"
foreach line $times { puts $line }
if {[llength $crashed]} { puts "crashed (counted as one failure each): $crashed" }
if {[llength $known]} {
    puts "failing as KNOWN_GAPS.md lists (not counted as failed):"
    foreach k $known { puts "  $k" }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
