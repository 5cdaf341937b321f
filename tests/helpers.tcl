# helpers.tcl -- shared set-up of the tcltest suites.
package require tcltest 2.5
namespace import ::tcltest::*
set ::top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::top tcl]
package require adpole

# Relative-tolerance matcher: -result {expected reltol}.
proc relmatch {expected actual} {
    lassign $expected want tol
    if {![string is double -strict $actual]} { return 0 }
    if {$want == 0} { return [expr {abs($actual) <= $tol}] }
    return [expr {abs($actual - $want) <= $tol * abs($want)}]
}
customMatch rel relmatch

# testdir name -- a fresh work folder under build/tests/ (kept afterwards).
proc testdir {name} {
    set d [file join $::top build tests $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# adpole args -- run the command line; returns {exitcode output}.
proc adpole {args} {
    set code 0
    if {[catch {exec tclsh [file join $::top bin adpole] {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $code $out]
}

# adpole_start name args -- the command line started in the background in
#   a build folder of its own (build/tests/<name>, the tables linked in);
#   adpole_finish gives its {exitcode output}, as adpole does.
proc adpole_start {name args} {
    set d [testdir $name]
    file link -symbolic [file join $d lut] [file join $::top build lut]
    return [open |[list env ADPOLE_BUILD=$d [info nameofexecutable] [file join $::top bin adpole] {*}$args 2>@1] r]
}
proc adpole_finish {ch} {
    set out [string trimright [read $ch] \n]
    set code 0
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $code $out]
}

# specpath block -- the committed spec of a block; sizespath block, its sizes.
proc specpath {block} { return [file join $::top blocks $block $block.spec] }
proc sizespath {block} { return [file join $::top blocks $block sizes.tcl] }

# variant path name edits -- a copy of the spec file path with string edits
#   ({old new ...}; each old must be there) in a test folder; its path.
proc variant {path name edits} {
    set f [open $path]; set text [read $f]; close $f
    foreach {old new} $edits {
        set i [string first $old $text]
        if {$i < 0} { error "variant $name: '$old' not in [file tail $path]" }
        set text [string replace $text $i [expr {$i + [string length $old] - 1}] $new]
    }
    set p [file join [testdir spec-$name] [file tail $path]]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}

# shortform s -- a spec (read) judged over its short form alone (the
#   conditions CI simulates): the tests of the search's logic (its
#   monotonic walk, its directions) and of explore size over it; the
#   suite sizes every spec over its whole operating range.
proc shortform {s} {
    dict set s operating [dict get $s short]
    return $s
}

# shortpath path name -- shortform on a spec file: a copy whose operating
#   line is its short one.
proc shortpath {path name} {
    set f [open $path]; set text [read $f]; close $f
    if {![regexp -line {^short\s+(.*)$} $text - short] || ![regsub -line {^operating\s+.*$} $text "operating $short" text]} {
        error "shortpath $name: no operating and short lines in [file tail $path]"
    }
    set p [file join [testdir spec-$name] [file tail $path]]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}

# sizeall specs -- size each spec (spec dicts) in a process of its own,
#   one process per core (util::nproc) at a time, each with one worker
#   (the search takes the same path on any machine: search.test); a list
#   of {code result errorcode design sizes bounds} in the specs' order
#   (code 0: result the sizes; else the error's message, its errorcode
#   and the design written for a refused row, or ""; sizes: the text of
#   the design's sizes file as tests/size_one.tcl writes it, or "";
#   bounds: a refusal's bounds, row -> {cond value kind proved eq needs}). Size once, judge many: within
#   one run of the tests (the cache folder $ADPOLE_CACHE, emptied by
#   tests/all.tcl; see SizeCache), a spec dict sized before (the same
#   text, its path included) is not sized again: its result is read from
#   the cache. The processes start in the specs' order: a file sizes every
#   spec it needs in one call first, the longest first, so that both cores
#   stay busy to the end; its tests then read the cache.
proc sizeall {specs} {
    set d [testdir sizeall-[pid]-[incr ::sizeall_n]]
    # One process per core, and no more than the memory holds (par's
    # worker_mb each: a sizing is one such process).
    set n [util::nproc]
    if {[set mb [par::AvailableMB]] ne ""} { set n [expr {max(1, min($n, int($mb / $::par::worker_mb)))}] }
    set todo {}
    set i 0
    set cached {}
    foreach s $specs {
        set f [open [file join $d $i.spec] w]; puts -nonewline $f $s; close $f
        set c [SizeCache $s]
        if {$c ne "" && [file exists $c]} {
            file copy -force $c [file join $d $i.res]
            if {[file exists $c.sizes]} { file copy -force $c.sizes [file join $d $i.res.sizes] }
        } else {
            lappend todo $i
            if {$c ne ""} { dict set cached $i $c }
        }
        incr i
    }
    set ::sizeall_run 0
    set out {}
    set saved [expr {[info exists ::env(ADPOLE_JOBS)] ? $::env(ADPOLE_JOBS) : ""}]
    set ::env(ADPOLE_JOBS) 1
    try {
        while {[llength $todo] || $::sizeall_run} {
            while {[llength $todo] && $::sizeall_run < $n} {
                set todo [lassign $todo k]
                set ch [open |[list [info nameofexecutable] [file join $::top tests size_one.tcl] \
                    [file join $d $k.spec] [file join $d $k.res] 2>@1] r]
                fconfigure $ch -blocking 0
                set ::sizeall_log($k) ""
                fileevent $ch readable [list sizeall_read $ch $k]
                incr ::sizeall_run
            }
            vwait ::sizeall_run
        }
    } finally {
        if {$saved eq ""} { unset ::env(ADPOLE_JOBS) } else { set ::env(ADPOLE_JOBS) $saved }
    }
    for {set k 0} {$k < $i} {incr k} {
        set r [file join $d $k.res]
        if {![file exists $r]} {
            lappend out [list 1 "sizing process failed: [string trim $::sizeall_log($k)]" {ADPOLE CRASH} ""]
            continue
        }
        if {[dict exists $cached $k]} {
            if {[file exists $r.sizes]} { file copy -force $r.sizes [dict get $cached $k].sizes }
            file copy -force $r [dict get $cached $k]
        }
        set f [open $r]; set res [read $f]; close $f
        set sizes ""
        if {[file exists $r.sizes]} { set f [open $r.sizes]; set sizes [read $f]; close $f }
        lassign $res code z ec design bounds
        lappend out [list $code $z $ec $design $sizes $bounds]
    }
    return $out
}

# SizeCache s -- the cache file of a spec dict's sizing result in this
#   run's cache folder ($ADPOLE_CACHE/sizes, keyed by the dict's text; a
#   test file run alone, without it: a folder of this process's own).
proc SizeCache {s} {
    if {[info exists ::env(ADPOLE_CACHE)] && $::env(ADPOLE_CACHE) ne ""} {
        set dir [file join $::env(ADPOLE_CACHE) sizes]
    } else {
        set dir [file join $::top build tests sizecache-[pid]]
    }
    file mkdir $dir
    return [file join $dir [util::hash_string $s].res]
}
proc sizeall_read {ch k} {
    append ::sizeall_log($k) [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        catch {close $ch}
        incr ::sizeall_run -1
    }
}

# patch path re sub -- plant a fault in a copy of a real netlist: replace the
#   one line matching re (regsub -line) by sub; an re that matches no line,
#   or more than one, is an error.
proc patch {path re sub} {
    set f [open $path]; set text [read $f]; close $f
    set n [regsub -all -line $re $text $sub text]
    if {$n != 1} { error "patch: '$re' matches $n lines of $path" }
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# beaten s row b pred -- 1 when a design's prediction (opamp7t::predict's
#   dict) beats a refusal's bound b on row ({value kind needs ...}: kind
#   max, the figure may be at most value; min, at least), at the bound's
#   condition, while it meets there the rows the bound assumes met (needs:
#   idd within its limit, pm at its limit). The vcm bound is one on the
#   input range's top (icmr_hi). A figure that is no number beats nothing.
proc beaten {s row b pred} {
    foreach n [dict get $b needs] {
        if {![dict exists $pred $n] || ![string is double -strict [dict get $pred $n]] ||
            ![spec::pass [spec::row $s $n] [dict get $pred $n]]} { return 0 }
    }
    set r [expr {$row eq "vcm" ? "icmr_hi" : $row}]
    if {![dict exists $pred $r]} { return 0 }
    set v [dict get $pred $r]
    if {![string is double -strict $v]} { return 0 }
    expr {[dict get $b kind] eq "max" ? $v > [dict get $b value] : $v < [dict get $b value]}
}

# rsource_problems netlist block sizes conn -- what a noise deck lacks
#   against the block's res_xhigh_po (bench::res_noise): each strip (dn,
#   dn_2, ... for parallel strips) needs an isolated loop of rn_<strip> and
#   a 0 V source vrn_<strip>, and a unity CCCS frn_<strip> controlled by it
#   across the resistor's two nets (x1.<net> inside the block; a pin's net
#   through conn, pin -> the bench's net), with Rn = R^2/Rbody
#   (device::res_kit, 1e-5). A source for no resistor is named too.
proc rsource_problems {netlist block sizes conn} {
    set f [open $netlist]; set text [read $f]; close $f
    set src {}
    foreach line [split $text \n] {
        if {[regexp {^frn_(\S+) (\S+) (\S+) vrn_(\S+) 1$} $line - t p m c]} { dict set src $t f [list $p $m $c] }
        if {[regexp {^rn_(\S+) (\S+) 0 (\S+) m=1$} $line - t n v]} { dict set src $t r [list $n $v] }
        if {[regexp {^vrn_(\S+) (\S+) 0 dc 0$} $line - t n]} { dict set src $t v $n }
    }
    set out {}
    foreach dev [block::call $block devices $sizes] {
        lassign $dev name d nets
        if {[dict get $d type] ne "res_xhigh_po"} { continue }
        set ends [lmap p {P M} { set n [dict get $nets $p]; expr {[dict exists $conn $n] ? [dict get $conn $n] : "x1.$n"} }]
        set k [device::res_kit $d]
        set want [expr {([dict get $k body] + 2 * [dict get $k head]) ** 2 / [dict get $k body]}]
        for {set c 1} {$c <= max(1, [dict get $d mult])} {incr c} {
            set sn [expr {$c == 1 ? $name : "${name}_$c"}]
            set t [string tolower $sn]
            if {![dict exists $src $t f] || ![dict exists $src $t r] || ![dict exists $src $t v]} {
                lappend out "$sn: no source"; dict unset src $t; continue
            }
            lassign [dict get $src $t f] p m ctl
            lassign [dict get $src $t r] rnode rv
            if {[list $p $m] ne $ends} { lappend out "$sn: across $p $m, not $ends" }
            # (The circuit's lines alone: the control script prints every
            # node's voltage for the operating point's check.)
            if {$ctl ne $t || $rnode ne [dict get $src $t v] || [regexp -all -line "\\m$rnode\\M" [regsub {(?s)\n\.control\n.*?\n\.endc} $text {}]] != 2} {
                lappend out "$sn: its loop is not rn_$t and vrn_$t alone"
            }
            if {abs($rv / $want - 1) > 1e-5} { lappend out "$sn: Rn $rv, not $want" }
            dict unset src $t
        }
    }
    foreach t [dict keys $src] { lappend out "$t: a source for no resistor" }
    return $out
}
