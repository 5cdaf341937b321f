# util.tcl -- small helpers shared by the adpole namespaces.
#
# Errors raised for the user carry the errorcode {ADPOLE ...} and a one-line
# message naming the cause; bin/adpole prints the message and exits 1.

namespace eval util {
    namespace export die root read_data write_atomic hash_files hash_string \
        build_dir nproc fmt si falsi keep unkeep tool watchdog finite
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # The entries each memo of util::keep holds (by the memo's name).
    variable held
    array set held {}
}

# util::keep arr max key value -- value, stored in the memo arr (an array,
#   its name fully qualified) under key (a key it does not hold); the memo
#   is emptied first when it holds max entries. A memo bounded by count:
#   where each entry is a function of its key alone, emptying it costs the
#   entries again, never a different number.
proc util::keep {arr max key value} {
    variable held
    upvar #0 $arr a
    if {![info exists held($arr)] || $held($arr) >= $max} {
        array unset a
        set held($arr) 0
    }
    incr held($arr)
    return [set a($key) $value]
}

# util::unkeep arr -- empty a memo of util::keep.
proc util::unkeep {arr} {
    variable held
    upvar #0 $arr a
    array unset a
    set held($arr) 0
}

# util::die msg ?code?
#   Raise a user-facing error: one line, errorcode {ADPOLE code}.
proc util::die {msg {code ERROR}} {
    return -code error -errorcode [list ADPOLE $code] $msg
}

# util::watchdog -- the seconds one run of an outside tool (ngspice,
#   magic, klayout, netgen, xschem, gnuplot) may take before it is killed
#   and its check fails: a guard against a hang, far past any run the
#   project makes (the limits of a run are its own counts: ngspice's
#   iteration and time-point limits). $ADPOLE_WATCHDOG (a whole number of
#   seconds, at least 1) sets it; default 1800.
proc util::watchdog {} {
    if {![info exists ::env(ADPOLE_WATCHDOG)] || $::env(ADPOLE_WATCHDOG) eq ""} { return 1800 }
    set w $::env(ADPOLE_WATCHDOG)
    if {![string is integer -strict $w] || $w < 1} {
        die "ADPOLE_WATCHDOG is '$w', not a whole number of seconds of at least 1" USAGE
    }
    return $w
}

# util::tool name -- the command prefix that runs the outside tool name
#   under the watchdog (coreutils' timeout: SIGTERM after watchdog seconds,
#   SIGKILL 10 s later); an error naming the tool when it is not on PATH.
proc util::tool {name} {
    if {[auto_execok $name] eq ""} { die "$name not found on PATH" NOTOOL }
    if {[auto_execok timeout] eq ""} { die "timeout (coreutils) not found on PATH: no watchdog for $name" NOTOOL }
    return [list timeout -k 10 [watchdog] $name]
}

# util::tool_run name where args -- run the outside tool name (util::tool)
#   with args (exec's, e.g. ending in 2>@1); where names the run (its
#   folder) in the messages. Returns {status output}: status the tool's
#   exit status (0 when it ended well). A run the watchdog stopped, or one
#   ended by a signal, is an error naming the tool and where.
proc util::tool_run {name where args} {
    set cmd [tool $name]
    set status 0
    if {[catch {exec {*}$cmd {*}$args} out opts]} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set status [lindex $ec 2] }
            CHILDKILLED { die "$name ($where) was killed by signal [lindex $ec 2]" TOOLFAIL }
            default { die "$name ($where) could not run: [lindex [split [string trim $out] \n] end]" TOOLFAIL }
        }
        regsub {(^|\n)child process exited abnormally$} $out {} out
    }
    if {$status == 124 || $status == 137} {
        die "$name ($where) did not finish within the watchdog's [watchdog] s and was killed: the check fails" TIMEOUT
    }
    return [list $status $out]
}

# util::root -- the repository's top folder.
proc util::root {} {
    variable root
    return $root
}

# util::build_dir ?sub ...? -- a folder under build/ (created). Honours
#   $ADPOLE_BUILD so tests can work in folders of their own.
proc util::build_dir {args} {
    if {[info exists ::env(ADPOLE_BUILD)] && $::env(ADPOLE_BUILD) ne ""} {
        set dir [file join $::env(ADPOLE_BUILD) {*}$args]
    } else {
        set dir [file join [root] build {*}$args]
    }
    file mkdir $dir
    return $dir
}

# util::read_data path
#   Read a plain data file: a Tcl key/value list, comment lines start with #.
#   Returns a dict. Errors name the file (and line where it can be known).
proc util::read_data {path} {
    if {![file readable $path]} {
        die "$path: cannot read file"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set clean {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*#} $line]} { append clean \n; continue }
        append clean $line \n
    }
    if {![info complete $clean]} {
        die "$path: unbalanced braces or quotes"
    }
    if {[catch {llength $clean} len] || $len % 2} {
        die "$path: not a list of key/value pairs"
    }
    return [dict create {*}$clean]
}

# util::write_atomic path content
#   Write content to path through a temporary file in the same folder and a
#   rename, so a reader never sees half a file. Returns path.
proc util::write_atomic {path content} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    if {[catch {puts -nonewline $f $content; close $f} err]} {
        catch {close $f}
        file delete -force $tmp
        die "$path: cannot write: $err"
    }
    file rename -force $tmp $path
    return $path
}

# util::hash_files paths -- sha1 of the files' contents (coreutils sha1sum).
proc util::hash_files {paths} {
    foreach p $paths {
        if {![file readable $p]} { die "$p: missing file" }
    }
    set out [exec sha1sum {*}$paths]
    set sums {}
    foreach line [split $out \n] { lappend sums [lindex $line 0] }
    return [hash_string [join $sums]]
}

# util::hash_string s -- sha1 of a string, hex.
proc util::hash_string {s} {
    set f [file tempfile tmp]
    fconfigure $f -translation binary
    puts -nonewline $f $s
    close $f
    set h [lindex [exec sha1sum $tmp] 0]
    file delete $tmp
    return $h
}

# util::nproc -- processor count, for parallel ngspice runs ($ADPOLE_JOBS wins).
proc util::nproc {} {
    if {[info exists ::env(ADPOLE_JOBS)] && [string is integer -strict $::env(ADPOLE_JOBS)]} {
        return [expr {max(1, $::env(ADPOLE_JOBS))}]
    }
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 2 }
    return $n
}

# util::finite x -- 1 when x is a finite number: not inf, nan or a
#   number past the doubles' range (which Tcl reads as inf).
proc util::finite {x} {
    if {![string is double -strict $x] || [string match -nocase *n* $x]} { return 0 }
    if {[string match -nocase *e* $x] && abs($x) > 1.7976931348623157e308} { return 0 }
    return 1
}

# util::fmt x ?digits? -- engineering-friendly number: %.4g by default.
proc util::fmt {x {digits 4}} {
    if {![string is double -strict $x]} { return $x }
    return [format %.${digits}g $x]
}

# util::si x unit -- a value with an SI prefix: 2 pF for 2e-12 F, 1 Gohm
#   for 1e9 ohm, 0 F for 0 (up to 4 digits).
proc util::si {x unit} {
    if {![string is double -strict $x]} { return "$x $unit" }
    if {$x == 0} { return "0 $unit" }
    foreach {p e} {T 12 G 9 M 6 k 3 {} 0 m -3 u -6 n -9 p -12 f -15} {
        if {abs($x) >= (1 - 1e-9) * pow(10, $e)} { break }
    }
    return "[format %.4g [expr {$x / pow(10, $e)}]] $p$unit"
}

# util::falsi fn xa ya xb yb ?tol? -- narrow a bracket of a sign change of
#   fn (a command prefix taking x last; ya = fn(xa) and yb = fn(xb) of
#   opposite signs) by regula falsi with the Illinois step (the end kept
#   twice has its value halved), to tol in x or an exact zero. Returns the
#   bracket {xa ya xb yb}, each end with the sign it began with; at a zero
#   both ends are that x.
proc util::falsi {fn xa ya xb yb {tol 1e-4}} {
    set keep 0
    for {set i 0} {$i < 80 && abs($xb - $xa) > $tol} {incr i} {
        set x [expr {$xa - $ya * ($xb - $xa) / ($yb - $ya)}]
        # Inside the bracket, and not on an end.
        set e [expr {1e-6 * ($xb - $xa)}]
        set x [expr {$e > 0 ? min(max($x, $xa + $e), $xb - $e) : min(max($x, $xb - $e), $xa + $e)}]
        set y [{*}$fn $x]
        if {$y == 0} { return [list $x $y $x $y] }
        if {($y > 0) == ($ya > 0)} {
            set xa $x; set ya $y
            if {$keep == -1} { set yb [expr {$yb / 2}] }
            set keep -1
        } else {
            set xb $x; set yb $y
            if {$keep == 1} { set ya [expr {$ya / 2}] }
            set keep 1
        }
    }
    return [list $xa $ya $xb $yb]
}
