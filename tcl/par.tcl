# par.tcl -- independent Tcl work shared with worker processes: tclsh
# children that load this package (parworker.tcl) and run the commands they
# are sent. A sizing predicts its design at every condition of the spec's
# range (45 of them), each prediction independent of the others: with two
# cores, half go to a worker while this process does the other half.
#
# Workers live as long as this process (their stdin is a pipe from it: they
# end when it does) and are started on first use. Messages are a byte count
# on a line, then that many bytes of UTF-8: a Tcl list.

namespace eval par {
    namespace export map warm workers
    # Live workers (channels), and the setup scripts each has run.
    variable pool {}
    variable done
    array set done {}
    # Setup scripts sent to a worker whose answers are still to be read.
    variable pending
    array set pending {}
    variable nworkers ""
    # Memory (MB) the machine must have available per worker: a worker is
    # a process like the sizing's own, which peaks under 400 MB (the
    # packed tables its conditions read and its bounded memos: lut.tcl,
    # device.tcl); the rest is headroom for the ngspice and tool processes
    # beside it.
    variable worker_mb 500
    # Where the memory available is read (tests point it at a file of their own).
    variable meminfo /proc/meminfo
}

# par::workers -- how many worker processes map uses: one less than the
#   processors (util::nproc), at most 7, and at most one per worker_mb of
#   the memory available (MemAvailable of /proc/meminfo; unreadable: the
#   processors alone). $ADPOLE_JOBS sets the processors, and then the
#   count, alone.
proc par::workers {} {
    variable nworkers
    variable worker_mb
    variable meminfo
    if {$nworkers eq ""} {
        set n [expr {min(7, max(0, [util::nproc] - 1))}]
        set jobs [expr {[info exists ::env(ADPOLE_JOBS)] && [string is integer -strict $::env(ADPOLE_JOBS)]}]
        if {!$jobs && [set mb [AvailableMB $meminfo]] ne ""} {
            set n [expr {min($n, int($mb / $worker_mb))}]
        }
        set nworkers $n
    }
    return $nworkers
}

# par::AvailableMB ?path? -- the memory available for new processes (MB:
#   MemAvailable of path, default /proc/meminfo), "" if it cannot be read.
proc par::AvailableMB {{path /proc/meminfo}} {
    if {[catch {
        set f [open $path r]
        try { set text [read $f] } finally { close $f }
    }]} { return "" }
    if {![regexp -line {^MemAvailable:\s+(\d+)\s+kB\s*$} $text - kb]} { return "" }
    return [expr {$kb / 1024.0}]
}

# par::map setup cmds -- run every command of cmds (each a list, run at the
#   global level) and return one {code result errorcode} per command, in
#   order (code: 0 or 1, as catch gives it). setup: a script every worker
#   runs once before its first command of this kind (e.g. loading a block);
#   this process must have run it already. The commands are shared round
#   robin among this process and the workers; with no worker (one
#   processor) or one command they all run here.
proc par::map {setup cmds} {
    set k [expr {min([workers], [llength $cmds] - 1)}]
    if {$k <= 0} { return [Run $cmds] }
    # The workers see this process's tables and kit (they may have been
    # started under other settings).
    set chans [Pool $k [Setup $setup]]
    # Contiguous shares (neighbouring commands tend to share data: the
    # conditions of one corner its tables), this process's first.
    set n [expr {$k + 1}]
    set m [llength $cmds]
    set parts {}
    for {set j 0} {$j < $n} {incr j} {
        lappend parts [lrange $cmds [expr {$j * $m / $n}] [expr {($j + 1) * $m / $n - 1}]]
    }
    set j 0
    foreach ch $chans { Send $ch [list par::Run [lindex $parts [incr j]]] }
    set out [Run [lindex $parts 0]]
    foreach ch $chans {
        lassign [Receive $ch] code r
        if {$code} { util::die "par: a worker failed: $r" PAR }
        lappend out {*}$r
    }
    return $out
}

# par::warm setup -- start the workers map will use and send them setup
#   without waiting (their start and setup overlap this process's work).
proc par::warm {setup} {
    variable pool
    variable pending
    set setup [Setup $setup]
    while {[llength $pool] < [workers]} { lappend pool [Start] }
    foreach ch $pool {
        if {[Has $ch $setup]} { continue }
        Send $ch $setup
        lappend pending($ch) $setup
    }
}

# par::Setup setup -- setup after the environment the workers must share.
proc par::Setup {setup} {
    set env {}
    foreach v {ADPOLE_BUILD PDK_ROOT} {
        lappend env $v [expr {[info exists ::env($v)] ? $::env($v) : ""}]
    }
    return [list par::Env $env]\n$setup
}

# par::Has ch setup -- the worker has run setup, or has it pending.
proc par::Has {ch setup} {
    variable done
    variable pending
    return [expr {([info exists done($ch)] && $setup in $done($ch)) ||
                  ([info exists pending($ch)] && $setup in $pending($ch))}]
}

# par::Run cmds -- {code result errorcode} of each command, here.
proc par::Run {cmds} {
    set out {}
    foreach c $cmds {
        set code [catch {uplevel #0 $c} r o]
        lappend out [list [expr {$code ? 1 : 0}] $r \
            [expr {[dict exists $o -errorcode] ? [dict get $o -errorcode] : ""}]]
    }
    return $out
}

# par::Env vars -- set (or, when empty, unset) the environment variables of
#   the dict vars; the cached tables and points are dropped when one changes.
proc par::Env {vars} {
    set changed 0
    foreach {k v} $vars {
        set now [expr {[info exists ::env($k)] ? $::env($k) : ""}]
        if {$now eq $v} { continue }
        if {$v eq ""} { unset ::env($k) } else { set ::env($k) $v }
        set changed 1
    }
    if {$changed} {
        lut::forget
        device::forget
    }
}

# par::Pool k setup -- k live workers that have run setup.
proc par::Pool {k setup} {
    variable pool
    variable done
    variable pending
    while {[llength $pool] < $k} { lappend pool [Start] }
    set chans [lrange $pool 0 [expr {$k - 1}]]
    foreach ch $chans {
        if {![Has $ch $setup]} {
            Send $ch $setup
            lappend pending($ch) $setup
        }
    }
    # The answers of every setup sent (in the order sent).
    foreach ch $chans {
        if {![info exists pending($ch)]} { continue }
        foreach p $pending($ch) {
            lassign [Receive $ch] code r
            if {$code} { util::die "par: a worker's setup failed: $r" PAR }
            lappend done($ch) $p
        }
        unset pending($ch)
    }
    return $chans
}

# par::Start -- a new worker's channel.
proc par::Start {} {
    set script [file join $::adpole::dir parworker.tcl]
    set ch [open |[list [info nameofexecutable] $script 2>@stderr] r+]
    fconfigure $ch -translation binary -buffering full
    return $ch
}

# par::Send ch msg / par::Receive ch -- one message each way.
proc par::Send {ch msg} {
    set b [encoding convertto utf-8 $msg]
    puts -nonewline $ch "[string length $b]\n$b"
    flush $ch
}

proc par::Receive {ch} {
    if {[gets $ch n] < 0 || ![string is integer -strict $n]} {
        util::die "par: a worker ended without an answer" PAR
    }
    return [encoding convertfrom utf-8 [read $ch $n]]
}
