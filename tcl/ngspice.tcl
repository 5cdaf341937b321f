# ngspice.tcl -- drive ngspice in batch mode.
#
# A run is a deck in a work folder. The kit's init file is copied beside it as
# .spiceinit (ngbehavior=hsa), with one OpenMP thread (see prepare). Decks end their control block with
# 'echo adpole_done > done.flag'; a run without the flag, with a non-zero exit
# or with an error line in its log has failed, and the first such line is
# reported.
#
# A run is bounded by count where ngspice allows it: each DC point, sweep
# point and transient time point by ngspice's iteration limits (itl1 100,
# itl2 50, itl4 10: its defaults, which no deck of the project raises,
# tests/readgates.test), a transient by its stop time and the smallest
# step ngspice takes ('timestep too small' stops a run that cannot
# advance); ngspice 45 has no total count of time points (given itl5, it
# prints "option itl5 is currently unsupported"). Against a hang every run is under the watchdog
# (util::tool): killed, it fails naming its run folder.

namespace eval ngspice {
    namespace export run run_many check_tool
    variable jobs_state
    # Log lines that mean the run did not give trustworthy results.
    # (ngspice's "gmin stepping failed" and "source stepping failed" are
    # warnings when another aid then converges; a run that does not converge
    # says "no convergence" or leaves its measurements empty.)
    variable fatal {
        {^\s*Error[: ]}
        {no convergence}
        {[Tt]imestep too small}
        {simulation\(s\) aborted}
        {could not find a valid modelname}
        {[Uu]nknown subckt}
        {Cannot find}
    }
}

# Error lines that are not a failure of the run: ngspice's convergence aids
# (gmin stepping) trying extreme points, and a 'meas ... when' whose event
# never happens ("Error: measure  tf  when(WHEN) : out of interval"). The
# bench then writes the token no_event for each result that depends on it
# (bench.tcl's header), a failed measurement that fails its rows; a bench
# that echoes the vector meas did not set stops the run ("Error: &tf: no
# such variable"). Any other measure out of its interval (a 'find ... at='
# past the run, a trig/targ) is a bench's error and fails the run.
set ngspice::benign {out of range for \^$|^Error: measure\s+\S+\s+when\(WHEN\) : out of interval}

# ngspice::check_tool -- error unless ngspice can run: on PATH, with the
#   watchdog (util::tool).
proc ngspice::check_tool {} {
    util::tool ngspice
}

# ngspice::prepare deck workdir ?name?
#   Write deck text to workdir/name.sp with .spiceinit beside it: the kit's,
#   and one OpenMP thread per ngspice. The tool runs one ngspice per core;
#   ngspice (built with OpenMP) otherwise starts a thread per core for its
#   device loads, and threads of several processes sharing the cores spin
#   at each load's barrier waiting for each other: two processes on two
#   cores each ran 25 times slower (164 s against 6 s for one DC bench;
#   OMP_NUM_THREADS does not reach it, ngspice's num_threads does).
#   Returns the deck path.
proc ngspice::prepare {deck workdir {name deck}} {
    file mkdir $workdir
    set f [open [tech::spiceinit_path]]; set init [read $f]; close $f
    append init "\n* adpole: one thread per ngspice (parallel runs are separate processes)\nset num_threads=1\n"
    util::write_atomic [file join $workdir .spiceinit] $init
    file delete -force [file join $workdir done.flag]
    set path [file join $workdir $name.sp]
    util::write_atomic $path $deck
    return $path
}

# ngspice::run deck workdir ?name?
#   Run one deck (text) in batch in workdir; returns the log path or raises
#   a one-line error naming the cause.
proc ngspice::run {deck workdir {name deck}} {
    set res [run_many [list [list $name $deck $workdir]] 1]
    return [dict get $res $name]
}

# ngspice::run_many jobs ?maxpar? ?done?
#   jobs: list of {name deck workdir}. Runs up to maxpar ngspice processes at
#   once. Returns a dict name -> log path. If any run fails, raises the first
#   failure (by job order) as a one-line error. done: a command prefix called
#   with the name of each run that ends well, as it ends, while the others
#   go on (its outputs read while the cores simulate); an error it raises
#   ends the whole after the running ones finish.
proc ngspice::run_many {jobs {maxpar 0} {done ""}} {
    variable jobs_state
    check_tool
    if {$maxpar <= 0} { set maxpar [util::nproc] }
    set queue {}
    foreach j $jobs {
        lassign $j name deck workdir
        lappend queue [list $name [prepare $deck $workdir $name] $workdir]
    }
    array unset jobs_state
    set jobs_state(running) 0
    set jobs_state(left) [llength $queue]
    set logs {}
    set order {}
    while {[llength $queue] || $jobs_state(running)} {
        while {[llength $queue] && $jobs_state(running) < $maxpar} {
            set queue [lassign $queue job]
            lassign $job name path workdir
            lappend order $name
            dict set logs $name [file join $workdir $name.log]
            Start $name $path $workdir
        }
        vwait [namespace current]::jobs_state(running)
        if {$done ne ""} {
            foreach name $order {
                if {[info exists jobs_state(err,$name)] && ![info exists jobs_state(done,$name)]} {
                    set jobs_state(done,$name) 1
                    if {$jobs_state(err,$name) eq "" && ![info exists failed]} {
                        if {[catch {{*}$done $name} m o]} { set failed [list $m $o]; set queue {} }
                    }
                }
            }
        }
    }
    if {[info exists failed]} { return -options [lindex $failed 1] [lindex $failed 0] }
    foreach name $order {
        if {$jobs_state(err,$name) ne ""} {
            util::die "ngspice run '$name' failed: $jobs_state(err,$name)" NGSPICE
        }
    }
    return $logs
}

proc ngspice::Start {name path workdir} {
    variable jobs_state
    set log [file join $workdir $name.log]
    # Under the watchdog (util::tool): a run that hangs is killed and fails.
    set cmd [list | sh -c "cd [list $workdir] && exec [util::tool ngspice] -b [list [file tail $path]] 2>&1"]
    set ch [open $cmd r]
    fconfigure $ch -blocking 0 -buffering line
    set jobs_state(out,$name) ""
    incr jobs_state(running)
    fileevent $ch readable [list [namespace current]::Read $ch $name $workdir $log]
}

proc ngspice::Read {ch name workdir log} {
    variable jobs_state
    append jobs_state(out,$name) [read $ch]
    if {![eof $ch]} { return }
    fconfigure $ch -blocking 1
    set code 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] }
        if {[lindex $ec 0] eq "CHILDKILLED"} { set code "killed by signal [lindex $ec 2]" }
        if {$code eq "0"} { set code "ended in an error: $msg" }
    }
    set out $jobs_state(out,$name)
    unset jobs_state(out,$name)
    set f [open $log w]; puts -nonewline $f $out; close $f
    set jobs_state(err,$name) [Diagnose $out $code [file join $workdir done.flag]]
    incr jobs_state(running) -1
}

# A deck that finds one of its analyses stopped (a transient's 'timestep
# too small', with ngspice's 'simulation(s) aborted' after it) and runs it
# again another way says so in its log with a line starting 'adpole_retry:'
# (the bench's control script, with the reason in its comment). Such a
# deck checks the analysis it ran again and writes an 'Error:' line where
# that stops too; so in its log the stops are the first try's, not a
# failure of the run, while every other error line still is. (ngspice
# writes its errors to stderr and the deck's echo to stdout, which reach
# the log in no reliable order: the retry line counts wherever it lies.)
set ngspice::retried {[Tt]imestep too small|simulation\(s\) aborted}

# ngspice::Diagnose output exitcode flagpath -- "" when the run is good,
# else the first line naming what went wrong.
proc ngspice::Diagnose {out code flag} {
    variable fatal
    variable benign
    variable retried
    set lines [split $out \n]
    set retry [expr {[lsearch -regexp $lines {^adpole_retry:}] >= 0}]
    foreach line $lines {
        if {[regexp -- $benign $line]} { continue }
        if {$retry && [regexp -- $retried $line]} { continue }
        foreach re $fatal {
            if {[regexp -- $re $line]} { return [string trim $line] }
        }
    }
    if {$code in {124 137}} {
        return "ngspice did not finish within the watchdog's [util::watchdog] s and was killed (run folder [file dirname $flag])"
    }
    if {$code ne "0"} {
        set how [expr {[string is integer -strict $code] ? "exited with status $code" : $code}]
        return "ngspice $how (run folder [file dirname $flag])"
    }
    if {![file exists $flag]} {
        return "ngspice stopped before the end of its control block (run folder [file dirname $flag])"
    }
    return ""
}
