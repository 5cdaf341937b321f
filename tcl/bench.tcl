# bench.tcl -- xschem test benches of any block: write, netlist, run over
# the spec's conditions, read, and hold against the spec table. One runner
# and one checker for every block; a block gives its benches through its
# contract (block.tcl).
#
# A bench is an xschem schematic holding the block's symbol, ideal sources
# and loads, a code block that includes corner.spice (written per run: model
# library section, temperature, parameters) and a code block with the
# ngspice control script, taken from blocks/<block>/benches/<bench>.ctl with
# @KEY@ fields filled in. The control script writes 'key value' lines to
# results.txt and ends with 'echo adpole_done > done.flag'. A value is a
# number, or the token no_event where the result depends on an event that
# did not happen (a 'meas ... when' that found no crossing: ngspice's
# "measure ... out of interval"); the script tests whether its meas set
# the vector (a flag preset only for that test) and writes the token in
# the other branch, so that no preset ever stands for a figure.
# read_results reads the token as the failed measurement "no event", which
# fails every row that reads it (spec::pass).

namespace eval bench {
    namespace export write run_all read_results corner_file run check \
        conditions nominal process stats write_benches agreement gap_status mc_count
}

# bench::control block name subst -- the control script of the block's
#   bench name with the @KEY@ fields of the dict subst filled in; a field
#   left over is an error.
proc bench::control {block name subst} {
    set p [block::path $block bench $name]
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
    # Without ngspice's version the key cannot tell its runs apart from
    # another version's: no cache, every run simulates.
    if {$ngversion eq ""} { return "" }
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

# bench::read_results path -- dict of the 'key value' lines. A value is a
#   finite decimal number, or the token no_event (the bench's event did not
#   happen, see the file's header), read as the failed measurement "no
#   event". Any other value (not a number, inf, nan, 1e999) is an error
#   naming the file and the key; an empty file, a line of other than two
#   words and a key written twice are errors naming the file and the line.
proc bench::read_results {path} {
    if {![file readable $path]} { util::die "bench wrote no results: $path" NGSPICE }
    set f [open $path]; set text [read $f]; close $f
    set d {}
    set at {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} { continue }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            set nw [llength $words]
            util::die "$path:$n: '[string trim $line]' is not one 'key value' pair ($nw word[expr {$nw == 1 ? "" : "s"}])" NGSPICE
        }
        lassign $words k v
        if {[dict exists $at $k]} {
            util::die "$path:$n: '$k' written twice (first on line [dict get $at $k])" NGSPICE
        }
        dict set at $k $n
        if {$v eq "no_event"} {
            set v "no event"
        } elseif {[regexp -nocase {^[-+]?(?:inf|nan|\d\.#)} $v]
                  || ([string is double -strict $v] && ![util::finite $v])} {
            util::die "$path: '$k' is not a finite number ('$v')" NGSPICE
        } elseif {![regexp {^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$} $v]} {
            util::die "$path: '$k' has no number ('$v'): its measurement failed" NGSPICE
        }
        dict set d $k $v
    }
    if {![dict size $d]} { util::die "$path: empty: the bench wrote no 'key value' line" NGSPICE }
    return $d
}

# bench::conditions s form -- list of {corner temp vdd} for the form
#   (short: CI; full: make).
proc bench::conditions {s form} {
    set c [dict get $s [expr {$form eq "short" ? "short" : "operating"}]]
    set out {}
    foreach corner [dict get $c corners] {
        foreach temp [dict get $c temps] {
            foreach vdd [dict get $c vdd] {
                lappend out [list $corner $temp $vdd]
            }
        }
    }
    return $out
}

# bench::used s -- the benches the spec's rows name, in the block's order
#   (the layout's figures come from the sign-off, not from a bench run).
proc bench::used {s} {
    set want [lsort -unique [lmap r [dict get $s rows] { dict get $s row,$r bench }]]
    set out {}
    foreach b [dict keys [block::call [dict get $s block] benches]] {
        if {$b in $want && $b ne "layout"} { lappend out $b }
    }
    return $out
}

# bench::write_benches s sizes dir ?n? ?benches? -- the block's views
#   (<block>.sch, .sym) and every bench schematic <block>_tb-<bench>.sch in
#   dir (n Monte Carlo copies: default the spec's mc_copies). Returns dict
#   bench -> path.
proc bench::write_benches {s sizes dir {n ""} {benches ""}} {
    set name [dict get $s block]
    if {$benches eq ""} { set benches [used $s] }
    if {$n eq ""} { set n [lindex [mc_count $s $benches "" ""] 0] }
    xschem::block_views $name $sizes $dir
    xschem::symdir [file normalize $dir]
    set out {}
    foreach b $benches {
        lassign [block::call $name elements $b $s $sizes $n] e f
        set pre [expr {[block::has $name prelude] ? "[block::call $name prelude $s $e]\n" : ""}]
        set p [file join $dir ${name}_tb-$b.sch]
        write $p $e $pre[control $name $b $f]
        dict set out $b $p
    }
    return $out
}

# bench::run s sizes workdir ?options? -- write the views and benches into
#   workdir/xschem, netlist them, run them at the conditions. Options
#   (dict): form short|full (CI's short form or the full operating range),
#   conditions (list of {corner temp vdd ?seed?}, overrides form), benches
#   (default: those the spec's rows name), n (Monte Carlo copies; default
#   the spec's param mc_copies), seed (default the spec's mc_seed),
#   jobs, dut (a netlist holding the block's .subckt, e.g. the layout's
#   extraction, simulated in place of the schematic's), edit (a command
#   given each bench netlist's path, to plant a fault in a copy), fresh (1:
#   simulate even where this session's cache holds the run, see run_all).
#   Returns a list of dicts {corner temp vdd seed results predicted dir}.
proc bench::run {s sizes workdir {options {}}} {
    set name [dict get $s block]
    set o [dict merge [dict create form short conditions {} benches [used $s] \
        n "" seed "" jobs 0 dut "" edit "" fresh 0] $options]
    set bl [dict get $o benches]
    lassign [mc_count $s $bl [dict get $o n] [dict get $o seed]] n seed
    dict set o n $n
    dict set o seed $seed
    set xdir [file join $workdir xschem]
    set schs [write_benches $s $sizes $xdir [dict get $o n] $bl]
    set nets {}
    foreach b $bl {
        dict set nets $b [xschem::netlist [dict get $schs $b] [file join $workdir netlist] "" $xdir]
        if {[dict get $o dut] ne ""} { SwapDut [dict get $nets $b] [dict get $o dut] $name }
        if {[dict get $o edit] ne ""} { {*}[dict get $o edit] [dict get $nets $b] }
        # The point each bench measures from, printed for the check below
        # (oppoint.tcl): after the block is swapped and any edit made, so
        # the nodes are those simulated.
        oppoint::insert [dict get $nets $b]
    }
    set conds [dict get $o conditions]
    if {![llength $conds]} { set conds [conditions $s [dict get $o form]] }
    set benches [block::call $name benches]
    set runs {}
    foreach c $conds {
        lassign $c corner temp vdd seed
        set params [dict merge [dict create vdd $vdd] [block::call $name run_params $s $sizes]]
        foreach b $bl {
            set mm [expr {[dict exists $benches $b library] && [dict get $benches $b library] eq "mismatch"}]
            set rn [RunName $b $c]
            set r [dict create name $rn netlist [dict get $nets $b] \
                dir [file join $workdir run $rn] corner [expr {$mm ? "${corner}_mm" : $corner}] \
                temp $temp params $params fresh [dict get $o fresh]]
            dict set r bench $b
            if {$mm} { dict set r seed [dict get $o seed] }
            if {$seed ne ""} { dict set r seed $seed }
            lappend runs $r
        }
    }
    set res [run_all $runs [dict get $o jobs]]
    # Every run's operating point before its figures count: a false one
    # (a node past its rails, an amplifier's inputs apart, a first stage
    # off) fails the run, naming the node.
    set bad {}
    set els {}
    foreach r $runs {
        set b [dict get $r bench]
        if {![dict exists $els $b]} {
            dict set els $b [block::call $name opcheck $b $s $sizes [lindex [block::call $name elements $b $s $sizes $n] 0]]
        }
        foreach m [oppoint::judge [oppoint::read [file join [dict get $r dir] op.txt]] [dict get $els $b]] {
            lappend bad "[dict get $r name]: $m"
        }
    }
    if {[llength $bad]} {
        set more [expr {[llength $bad] > 6 ? " (and [expr {[llength $bad] - 6}] more)" : ""}]
        util::die "a false operating point: [join [lrange $bad 0 5] {; }]$more" FALSEPOINT
    }
    if {[block::has $name post]} {
        foreach r $runs {
            dict set res [dict get $r name] [block::call $name post [dict get $r bench] [dict get $r dir] \
                [dict get $res [dict get $r name]]]
        }
    }
    set out {}
    foreach c $conds {
        lassign $c corner temp vdd seed
        set rd {}
        foreach b $bl { dict set rd $b [dict get $res [RunName $b $c]] }
        # A process sample (corner mc) is predicted at tt.
        set pc [expr {$corner in [tech::corners] ? $corner : "tt"}]
        lut::characterize -corners $pc -temps $temp
        lappend out [dict create corner $corner temp $temp vdd $vdd seed $seed results $rd \
            predicted [block::call $name predict $s $sizes $pc $temp $vdd] dir [file join $workdir run]]
    }
    return $out
}

# bench::mc_count s benches n seed -- {copies seed} of the Monte Carlo
#   benches: n and seed where given, else the spec's params mc_copies and
#   mc_seed (the brief's fixed-seed count, written once in the spec). A run
#   with no mismatch bench needs neither ({30 1} stand in, unused).
proc bench::mc_count {s benches n seed} {
    set all [block::call [dict get $s block] benches]
    set mm 0
    foreach b $benches {
        if {[dict exists $all $b library] && [dict get $all $b library] eq "mismatch"} { set mm 1 }
    }
    if {$n eq ""} { set n [expr {$mm ? [spec::param $s mc_copies] : 30}] }
    if {$seed eq ""} { set seed [expr {$mm ? [spec::param $s mc_seed] : 1}] }
    return [list [expr {int($n)}] [expr {int($seed)}]]
}

# bench::RunName bench cond -- a run's name: bench_corner_temp_vdd, and
#   _s<seed> for a process sample.
proc bench::RunName {b c} {
    lassign $c corner temp vdd seed
    return ${b}_${corner}_${temp}_$vdd[expr {$seed eq "" ? "" : "_s$seed"}]
}

# bench::SwapDut netlist dut cell -- replace the body of .subckt cell in a
#   bench netlist by the one in dut, keeping the bench's pin order.
proc bench::SwapDut {netlist dut cell} {
    set f [open $dut]; set d [read $f]; close $f
    set re "\\n\\.subckt $cell (\[^\\n\]*)\\n(.*?)\\n\\.ends"
    if {![regexp -nocase $re \n$d - dpins body]} {
        util::die "$dut: no .subckt $cell" BADNET
    }
    set f [open $netlist]; set n [read $f]; close $f
    if {![regexp -nocase -indices $re $n - pins b]} {
        util::die "$netlist: no .subckt $cell to replace" BADNET
    }
    set bpins [string range $n {*}$pins]
    if {[lsort [string trim $bpins]] ne [lsort [string trim $dpins]]} {
        util::die "$dut: pins '[string trim $dpins]' differ from the bench's '[string trim $bpins]'" BADNET
    }
    set n [string replace $n {*}$b $body]
    # Every node the bench names inside the block (x1.fb, v(x1.n2) of a
    # .nodeset, the noise sources' x1.nz) must be one of the new body's: a
    # name it lacks would be a new node of the bench's own, a source on it
    # holding nothing (silently) or a singular matrix.
    set own [regexp -all -inline {\S+} [string tolower "$dpins [regsub -all -line {^\*.*$} $body {}]"]]
    foreach {inst node} [Named $n $cell] {
        if {$node ni $own} {
            util::die "$dut: the bench names node $inst.$node, which its .subckt $cell does not have (an internal net the layout does not label?)" BADNET
        }
    }
    util::write_atomic $netlist $n
}

# bench::Named netlist cell -- {instance node ...}: the nodes inside the
#   instances of cell that the bench's top level names (inst.node in its
#   element and dot lines, outside .subckt and .control blocks).
proc bench::Named {text cell} {
    set top {}
    set skip 0
    foreach line [split $text \n] {
        set l [string tolower [string trim $line]]
        if {[regexp {^\.(subckt|control)\M} $l]} { set skip 1 }
        if {!$skip && $l ne "" && [string index $l 0] ne "*"} { lappend top $l }
        if {[regexp {^\.(ends|endc)\M} $l]} { set skip 0 }
    }
    set insts {}
    foreach l $top {
        # An instance line: its last word that is not name=value is the cell.
        if {[regexp {^x\S*} $l inst] && [regexp {(\S+)\s*$} [regsub -all {\S+=\S+} $l {}] - last]
            && $last eq [string tolower $cell]} {
            lappend insts $inst
        }
    }
    set found {}
    foreach l $top {
        foreach {- inst node} [regexp -all -inline {(?:^|[\s(])(x[^\s.()=,]*)\.([^\s()=,]+)} $l] {
            if {$inst in $insts} { dict set found $inst.$node [list $inst $node] }
        }
    }
    set out {}
    dict for {- p} $found { lappend out {*}$p }
    return $out
}

# bench::res_noise block sizes inst conn -- the noise bench's sources for
#   the kit's res_xhigh_po, whose body ngspice gives no thermal noise (the
#   kit writes it as a resistance that depends on its voltage, a
#   behavioural source in ngspice; only its two heads keep theirs). Beside
#   each strip of each res_xhigh_po of the block's devices (instance inst,
#   its pins on the bench's nets conn: pin -> net), an isolated loop of an
#   ideal resistor rn_<strip> and a 0 V source vrn_<strip>, whose current a
#   unity CCCS frn_<strip> injects between the strip's two terminals
#   (inst.<net> for an internal net): no DC current, and a noise current of
#   4kT/Rn at the circuit's temperature. Rn = R^2/Rbody, R = Rbody + 2
#   Rhead the strip's drawn value (device::res_kit), so the open-circuit
#   noise across it is the body's 4kT Rbody, which with the heads' own makes
#   4kT R. Returns {elements names}: the elements and the rn_ names (the
#   names of their contributions in ngspice's noise analysis).
proc bench::res_noise {block sizes inst conn} {
    set pins [lmap p [block::call $block pins] { lindex $p 0 }]
    set pass [tech::get passives res_xhigh_po]
    set e {}
    set names {}
    foreach dev [block::call $block devices $sizes] {
        lassign $dev dn d nets
        if {[dict get $d type] ne "res_xhigh_po"} { continue }
        set k [device::res_kit $d]
        set rb [dict get $k body]
        set rn [expr {($rb + 2 * [dict get $k head]) ** 2 / $rb}]
        set ends {}
        foreach p {P M} {
            set net [dict get $nets $p]
            lappend ends [expr {$net in $pins ? [dict get $conn $net] : "$inst.$net"}]
        }
        # Parallel strips are instances of their own (xschem::block_views).
        set copies [expr {[dict exists $d mult] && [dict get $pass m_ignored] ? max(1, [dict get $d mult]) : 1}]
        for {set c 1} {$c <= $copies} {incr c} {
            set t [string tolower [expr {$c == 1 ? $dn : "${dn}_$c"}]]
            lappend e [list vsource.sym "name=vrn_$t value=\"dc 0\"" [dict create p nrn_$t m 0]] \
                [list res.sym "name=rn_$t value=[format %.6g $rn] m=1" [dict create P nrn_$t M 0]] \
                [list cccs.sym "name=frn_$t vnam=vrn_$t value=1" [dict create p [lindex $ends 0] m [lindex $ends 1]]]
            lappend names rn_$t
        }
    }
    return [list $e $names]
}

# bench::process s sizes workdir n ?seed? ?options? -- process Monte Carlo:
#   n runs of the benches (all but the mismatch ones) on the kit's 'mc'
#   library (global process variation), seeds seed+1 .. seed+n, at 27 C and
#   the nominal supply. options as for run (benches may be narrowed).
#   Returns the runs, as run does.
proc bench::process {s sizes workdir n {seed 1} {options {}}} {
    set conds {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend conds [list mc 27 [spec::param $s vdd] [expr {$seed + $k}]]
    }
    set benches [block::call [dict get $s block] benches]
    set bl {}
    foreach b [used $s] {
        if {![dict exists $benches $b library] || [dict get $benches $b library] ne "mismatch"} { lappend bl $b }
    }
    set o [dict merge [dict create benches $bl] $options [dict create conditions $conds]]
    return [run $s $sizes $workdir $o]
}

# bench::stats s checks -- per row over process samples: dict row ->
#   {n mean sigma min max fails failed}. n counts every judged sample, a
#   failed measurement (a measured value that is not a number, "no event",
#   "no crossing") among them, and fails every FAIL, the failed
#   measurements with them (failed counts those alone); mean, sigma, min
#   and max are over the numeric values ("" where there is none: a row
#   whose every measurement failed is still there). A check not measured
#   (pending, measured "") is no sample.
proc bench::stats {s checks} {
    set out {}
    foreach row [dict get $s rows] {
        set v {}
        set n 0
        set fails 0
        set failed 0
        foreach c $checks {
            if {[dict get $c row] ne $row || [dict get $c measured] eq ""} { continue }
            incr n
            set m [dict get $c measured]
            if {[string is double -strict $m]} {
                lappend v $m
                if {[dict get $c pass] eq "FAIL"} { incr fails }
            } else {
                incr failed
                incr fails
            }
        }
        if {!$n} { continue }
        set st [dict create n $n mean "" sigma "" min "" max "" fails $fails failed $failed]
        if {[llength $v]} {
            set k [llength $v]
            set m [expr {[tcl::mathop::+ {*}$v] / double($k)}]
            set ss 0.0
            foreach x $v { set ss [expr {$ss + ($x - $m) ** 2}] }
            dict set st mean $m
            dict set st sigma [expr {$k > 1 ? sqrt($ss / ($k - 1)) : 0.0}]
            dict set st min [tcl::mathfunc::min {*}$v]
            dict set st max [tcl::mathfunc::max {*}$v]
        }
        dict set out $row $st
    }
    return $out
}

# bench::measured s results row -- a row's measured value (in the row's
#   unit) from the results of the bench its spec row names; "" when that
#   bench was not run. A failed measurement ("no crossing") is passed on.
proc bench::measured {s results row} {
    set b [dict get $s row,$row bench]
    if {![dict exists $results $b]} { return "" }
    lassign [dict get [block::bench_rows [dict get $s block] $b] $row] key scale
    if {![dict exists $results $b $key]} {
        util::die "bench $b gave no '$key' for row $row" NGSPICE
    }
    set v [dict get $results $b $key]
    if {![string is double -strict $v]} { return $v }
    return [expr {$v * $scale}]
}

# bench::check s runs -- the table of figures: list of dicts {row corner
#   temp vdd brief limit kind unit predicted measured margin pass known},
#   one per row at each run where its conditions column judges it. pass is
#   pass, FAIL (every miss, wherever it is) or pending (its bench was not
#   run: the row is not judged there, which the bench's and the
#   sign-off's verdicts count a failure unless KNOWN_GAPS.md lists the row
#   under 'Rows not judged', cli::Unjudged); known is the issue of the
#   known gap (KNOWN_GAPS.md, spec::gaps) that lists a miss, else "".
proc bench::check {s runs} {
    set gaps [spec::gaps $s]
    set out {}
    foreach run $runs {
        foreach row [dict get $s rows] {
            if {![spec::judged $s $row $run]} { continue }
            set rd [spec::row $s $row]
            set m [measured $s [dict get $run results] $row]
            set p [expr {[dict exists $run predicted $row] ? [dict get $run predicted $row] : ""}]
            set known ""
            if {$m eq ""} {
                set margin ""; set pass pending
            } else {
                set margin [expr {[string is double -strict $m] ? [spec::margin $rd $m] : ""}]
                set pass [expr {[spec::pass $rd $m] ? "pass" : "FAIL"}]
                if {$pass eq "FAIL"} {
                    foreach g $gaps {
                        if {[dict get $g row] eq $row && [spec::gap_matches $g $run]} {
                            set known [dict get $g issue]; break
                        }
                    }
                }
            }
            lappend out [dict create row $row corner [dict get $run corner] \
                temp [dict get $run temp] vdd [dict get $run vdd] \
                brief [dict get $rd brief] limit [dict get $rd limit] \
                kind [dict get $rd kind] unit [dict get $rd unit] \
                predicted $p measured $m margin $margin pass $pass known $known]
        }
    }
    return $out
}

# bench::agreement s runs -- the spec's prediction tolerances (agree lines)
#   at each run their conditions reach: list of dicts {row corner temp vdd
#   predicted measured error tol unit pass}. error is |predicted/measured
#   - 1| in % for a tolerance in %, else |predicted - measured| in the
#   row's unit; pass is pass, FAIL (past the tolerance, or no prediction
#   where ngspice measured) or pending (the bench was not run).
proc bench::agreement {s runs} {
    set out {}
    foreach run $runs {
        dict for {row a} [dict get $s agree] {
            if {![spec::within [dict get $a conditions] $run]} { continue }
            set m [measured $s [dict get $run results] $row]
            set p [expr {[dict exists $run predicted $row] ? [dict get $run predicted $row] : ""}]
            set err ""
            if {$m eq ""} {
                set pass pending
            } elseif {![string is double -strict $m] || ![string is double -strict $p]} {
                set pass FAIL
            } else {
                if {[dict get $a unit] eq "%"} {
                    set err [expr {$m == 0 ? Inf : 100.0 * abs($p / $m - 1)}]
                } else {
                    set err [expr {abs($p - $m)}]
                }
                set pass [expr {$err <= [dict get $a tol] ? "pass" : "FAIL"}]
            }
            lappend out [dict create row $row corner [dict get $run corner] temp [dict get $run temp] \
                vdd [dict get $run vdd] predicted $p measured $m error $err \
                tol [dict get $a tol] unit [dict get $a unit] pass $pass]
        }
    }
    return $out
}

# bench::gap_status s checks -- each known gap of the spec's block against
#   a run's checks: list of dicts {gap reached misses predicted stale}.
#   A gap is judged only at the checks it covers alone: a check that
#   another gap of the same row covers too (overlapping patterns: 125 C and
#   1.62 V both reach 125 C at 1.62 V) cannot keep it alive, since the other
#   gap may be why it misses there. reached: some check lies in that
#   region; misses: the measured figures that fail there (predictions
#   beside); stale: reached and none fails, so the list must be cut.
proc bench::gap_status {s checks} {
    set gaps [spec::gaps $s]
    set out {}
    foreach g $gaps {
        set reached 0
        set alive 0
        set hit {}
        set pred {}
        foreach c $checks {
            if {[dict get $c row] ne [dict get $g row] || ![spec::gap_matches $g $c]} { continue }
            set shared 0
            foreach o $gaps {
                if {$o ne $g && [dict get $o row] eq [dict get $g row] && [spec::gap_matches $o $c]} { set shared 1 }
            }
            if {$shared || [dict get $c pass] eq "pending"} { continue }
            set reached 1
            if {[dict get $c pass] ne "FAIL"} { continue }
            # A failed measurement ("no crossing") is a miss without a figure.
            set alive 1
            if {[string is double -strict [dict get $c measured]]} {
                lappend hit [dict get $c measured]
                if {[string is double -strict [dict get $c predicted]]} { lappend pred [dict get $c predicted] }
            }
        }
        lappend out [dict create gap $g reached $reached misses $hit predicted $pred \
            stale [expr {$reached && !$alive}]]
    }
    return $out
}

# bench::nominal s runs -- the run at the nominal condition (tt, 27 C, the
#   spec's vdd) when there is one, else the first.
proc bench::nominal {s runs} {
    foreach r $runs {
        if {[dict get $r corner] eq "tt" && [dict get $r temp] == 27 &&
            [dict get $r vdd] == [spec::param $s vdd]} { return $r }
    }
    return [lindex $runs 0]
}
