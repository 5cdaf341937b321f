# bench.tcl -- xschem test benches: write, netlist, run over corners, read.
#
# A bench is an xschem schematic holding the block's symbol, ideal sources
# and loads, a code block that includes corner.spice (written per run: model
# library section, temperature, parameters) and a code block with the
# ngspice control script, taken from benches/<name>.ctl with @KEY@ fields
# filled in. The control script writes 'key value' lines to results.txt and
# ends with 'echo adpole_done > done.flag'.

namespace eval bench {
    namespace export write run_all read_results corner_file
}

# bench::control name subst -- the control script of benches/<name>.ctl with
#   the @KEY@ fields of the dict subst filled in; a field left over is an error.
proc bench::control {name subst} {
    set p [file join [util::root] benches $name.ctl]
    if {![file readable $p]} { util::die "bench template not found: $p" NOBENCH }
    set f [open $p]; set text [read $f]; close $f
    set map {}
    dict for {k v} $subst { lappend map @$k@ $v }
    set text [string map $map $text]
    if {[regexp {@[A-Z0-9_]+@} $text left]} {
        util::die "$p: field $left has no value" NOBENCH
    }
    return $text
}

# bench::write path elements ctl -- a bench schematic: elements is a list of
#   {sym props nets}, placed left to right; ctl the control text.
proc bench::write {path elements ctl} {
    set lines {}
    set x 0
    foreach e $elements {
        lassign $e sym props nets
        lappend lines {*}[xschem::instance $sym $x 0 $props $nets]
        incr x 160
    }
    lappend lines {*}[xschem::code 0 300 models ".include corner.spice"]
    lappend lines {*}[xschem::code 400 300 control $ctl]
    xschem::write_sch $path $lines
    return $path
}

# bench::corner_file corner temp params ?seed? -- text of corner.spice.
proc bench::corner_file {corner temp params {seed ""}} {
    set s "* corner.spice: written by adpole for one run\n"
    append s ".lib \"[tech::lib_path]\" $corner\n.temp $temp\n"
    dict for {k v} $params { append s ".param $k=$v\n" }
    if {$seed ne ""} { append s ".option seed=$seed\n" }
    return $s
}

# bench::run_all runs ?jobs? -- runs: list of dicts {name netlist dir corner
#   temp params seed fresh}. Each gets its folder with corner.spice and a
#   copy of the netlist; all run in parallel. Returns dict name -> results
#   dict.
#   Within one session that names a cache folder ($ADPOLE_CACHE: 'make test'
#   sets one for its run and empties it first), a run whose deck, corner
#   file, init file, models and ngspice are those of a run already made
#   takes that run's outputs instead of simulating again; a run with fresh 1
#   always simulates. Without $ADPOLE_CACHE every run simulates.
proc bench::run_all {runs {jobs 0}} {
    set list {}
    set keys {}
    set hits {}
    foreach r $runs {
        set dir [dict get $r dir]
        file delete -force $dir
        file mkdir $dir
        set seed [expr {[dict exists $r seed] ? [dict get $r seed] : ""}]
        set corner [corner_file [dict get $r corner] [dict get $r temp] [dict get $r params] $seed]
        util::write_atomic [file join $dir corner.spice] $corner
        set f [open [dict get $r netlist]]; set deck [read $f]; close $f
        set name [dict get $r name]
        set c [CacheDir $deck $corner]
        set fresh [expr {[dict exists $r fresh] && [dict get $r fresh]}]
        if {$c ne "" && !$fresh && [file exists [file join $c done.flag]]} {
            foreach p [glob -nocomplain -directory $c *] { file copy -force $p $dir }
            lappend hits $name
            continue
        }
        dict set keys $name $c
        lappend list [list $name $deck $dir]
    }
    if {[llength $list]} { ngspice::run_many $list $jobs }
    dict for {name c} $keys {
        if {$c ne ""} { CacheStore [lindex [lsearch -index 0 -inline $list $name] 2] $c }
    }
    if {[llength $hits]} {
        puts "bench: [llength $hits] of [llength $runs] runs taken from this session's cache ($::env(ADPOLE_CACHE))"
    }
    set out {}
    foreach r $runs {
        dict set out [dict get $r name] [read_results [file join [dict get $r dir] results.txt]]
    }
    return $out
}

# bench::CacheDir deck corner -- the cache folder of a run, or "" when no
#   cache is set. The key: the deck, the corner file, the init file, the
#   models (lut::key) and the ngspice version.
proc bench::CacheDir {deck corner} {
    variable ngversion
    if {![info exists ::env(ADPOLE_CACHE)] || $::env(ADPOLE_CACHE) eq ""} { return "" }
    if {![info exists ngversion]} {
        catch {exec ngspice --version} v
        set ngversion [lindex [regexp -inline {ngspice-\S+} $v] 0]
    }
    set f [open [tech::spiceinit_path]]; set init [read $f]; close $f
    # xschem's path comments name the work folder, not the circuit.
    regsub -all -line {^\*\* (sch|sym)_path: .*$} $deck {} deck
    set key [util::hash_string [list $deck $corner $init [lut::key] $ngversion]]
    return [file join $::env(ADPOLE_CACHE) $key]
}

# bench::CacheStore dir cachedir -- keep a finished run's outputs (not its
#   deck copy) under cachedir, written whole or not at all.
proc bench::CacheStore {dir c} {
    if {[file exists $c]} { return }
    set tmp $c.tmp[pid]
    file delete -force $tmp
    file mkdir $tmp
    foreach p [glob -nocomplain -directory $dir *] {
        if {[file extension $p] in {.sp .log}} { continue }
        file copy $p $tmp
    }
    if {[catch {file rename $tmp $c}]} { file delete -force $tmp }
}

# bench::read_results path -- dict of the 'key value' lines; a value that
#   is not a number is an error naming the file.
proc bench::read_results {path} {
    if {![file readable $path]} { util::die "bench wrote no results: $path" NGSPICE }
    set f [open $path]; set text [read $f]; close $f
    set d {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        lassign $line k v
        if {![string is double -strict $v]} {
            util::die "$path: '$k' has no number ('$v'): its measurement failed" NGSPICE
        }
        dict set d $k $v
    }
    return $d
}
