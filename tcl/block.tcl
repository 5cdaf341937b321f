# block.tcl -- the block registry. A block is a folder blocks/<name>/ that
# holds everything that is one block's:
#   <name>.spec     its spec table (spec.tcl)
#   sizes.tcl       its signed-off sizes (device::write_sizes)
#   block.tcl       its contract, in namespace ::<name> (below); it sources
#                   its own other files (sizing, equations)
#   benches/*.ctl   the ngspice control scripts of its benches
#   layout.tcl      its Magic Tcl layout generator (when it has a layout)
#   xschem/         its committed views; reports/ its committed reports
# The core reaches a block only through this contract, after Magic's device
# generators (defaults, check, then the work):
#   pins                      {{name dir side} ...}
#   benches                   dict bench -> {rows {row {key scale} ...}
#                             ?library mismatch?}: the rows each bench can
#                             measure (result key, factor to the row's unit);
#                             a mismatch bench runs on <corner>_mm. Bench
#                             'layout' is measured by the sign-off.
#   terms                     {params {name ...} choices {name kind ...}}:
#                             the spec's params the block needs and its
#                             choices, kind number, numbers, word, dict or
#                             the list of the words allowed (one of them, or a
#                             list of them: a range the sizing searches; '#'
#                             among them allows a number, not negative)
#   elements bench s sizes n  {elements fields}: the bench's xschem elements
#                             ({sym props nets}) and its control fields
#   run_params s sizes        .param values of every run (vdd comes from
#                             the condition)
#   devices sizes             {{name device nets} ...}: the schematic
#   size s ?opts?             the sizes dict for a spec (opts: corrections
#                             from simulation, row -> {measured predicted})
#   predict s sizes corner temp vdd   dict row -> predicted value at a condition;
#                             a row the model does not predict maps to
#                             [block::nomodel] ("no model": shown as such,
#                             never a number, never judged a pass)
#   opcheck bench s sizes elements    the checks of the bench's operating
#                             point (tcl/oppoint.tcl): {rails {{inst hi lo}
#                             ...} checks {{what a b lo hi} ...}}: each
#                             instance's supply nets, and the node voltage
#                             differences the circuit holds in a band (its
#                             control script marks the point: '* adpole:
#                             oppoint op|tran')
# and may define:
#   describe s sizes pred     lines 'adpole size' prints above the table
#   prelude s elements        text put before a bench's control script
#   post bench dir results    results completed from a finished run's files
#   plots s run               plots of the nominal run (plot::draw specs)
#   agreement                 {rows note}: rows whose prediction the datasheet
#                             sets beside ngspice per condition
#   note s                    the datasheet's note
#   loads s                   dict bench -> one line: its configuration and
#                             load as the spec sets them (the datasheet
#                             prints it beside each row)
#   layout_sizes sizes        the dict layout.tcl's generator receives
#   matched                   the layout check's matched rows
#   frontier s sizes budgets  explore --sweep idd: the frontier at each
#                             supply-current limit
#   sweepable                 the choices sweep takes (explore --sweep CHOICE)
#   sweep s sizes choice ?each?   explore --sweep CHOICE: a design with the
#                             choice at each value of its range, solved and
#                             judged over the range (figures per condition)
# No core file names a block.

namespace eval block {
    namespace export names load call has dir resolve
    variable loaded {}
    variable required {pins benches terms elements run_params devices size predict opcheck}
}

# block::nomodel -- the prediction of a row the block's model does not
#   predict: "no model", a non-number the reports print as it is; a check
#   or an agreement never counts it a pass (spec::pass and bench::agreement
#   take no non-number), and the sizing's and predict's verdicts leave the
#   row unjudged, naming it.
proc block::nomodel {} { return "no model" }

# block::dir name -- the block's folder.
proc block::dir {name} { return [file join [util::root] blocks $name] }

# block::names ?with? -- the blocks there are (folders with a block.tcl);
#   with 'layout', those with a layout generator.
proc block::names {{with ""}} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory [file join [util::root] blocks] */block.tcl]] {
        set d [file dirname $f]
        if {$with eq "layout" && ![file exists [file join $d layout.tcl]]} { continue }
        lappend out [file tail $d]
    }
    return $out
}

# block::load name -- source the block's contract once and check it: a
#   block that lacks a required proc is an error naming the file.
proc block::load {name} {
    variable loaded
    variable required
    if {$name in $loaded} { return $name }
    if {![regexp {^[a-z][a-z0-9_]*$} $name] || ![file exists [file join [dir $name] block.tcl]]} {
        util::die "no block '$name' (blocks: [join [names] {, }])" NOBLOCK
    }
    set path [file join [dir $name] block.tcl]
    uplevel #0 [list source $path]
    foreach p $required {
        if {[info commands ::${name}::$p] eq ""} {
            util::die "$path: block $name does not define '$p' (the contract: tcl/block.tcl)" BADBLOCK
        }
    }
    lappend loaded $name
    return $name
}

# block::has name proc -- 1 when the block defines proc.
proc block::has {name proc} {
    load $name
    return [expr {[info commands ::${name}::$proc] ne ""}]
}

# block::call name proc args -- call the block's proc.
proc block::call {name proc args} {
    load $name
    return [::${name}::$proc {*}$args]
}

# block::resolve arg -- {name specpath} from a block name or a spec file's
#   path (a path names its block in its 'block' line).
proc block::resolve {arg} {
    if {[file exists $arg] && [file isfile $arg]} {
        set s [spec::read $arg]
        return [list [dict get $s block] [file normalize $arg]]
    }
    if {[string match *.spec $arg] || [string match */* $arg]} {
        util::die "$arg: cannot read spec file" BADSPEC
    }
    load $arg
    return [list $arg [file join [dir $arg] $arg.spec]]
}

# block::path name what -- a committed file of the block: spec, sizes,
#   xschem (folder), reports (folder), layout (generator), bench BENCH
#   (control script).
proc block::path {name what args} {
    set d [dir $name]
    switch -- $what {
        spec    { return [file join $d $name.spec] }
        sizes   { return [file join $d sizes.tcl] }
        xschem  { return [file join $d xschem] }
        reports { return [file join $d reports] }
        layout  { return [file join $d layout.tcl] }
        bench   { return [file join $d benches [lindex $args 0].ctl] }
    }
    error "block::path: no '$what'"
}

# block::bench_rows name bench -- dict row -> {key scale} of a bench; ""
#   when the block has no such bench.
proc block::bench_rows {name bench} {
    set b [call $name benches]
    if {![dict exists $b $bench]} { return "" }
    return [dict get $b $bench rows]
}

# block::check_spec s -- the spec against its block's contract, before any
#   simulation: each row's bench is one the block has and measures that
#   row; each choice is one the block knows, of its kind; each param the
#   block needs is there. Errors name the file and line.
proc block::check_spec {s} {
    set name [dict get $s block]
    set path [dict get $s path]
    if {$name ni [names]} {
        util::die "$path:[dict get $s blockline]: no block '$name' (blocks: [join [names] {, }])" BADSPEC
    }
    set benches [call $name benches]
    foreach row [dict get $s rows] {
        set rd [dict get $s row,$row]
        set b [dict get $rd bench]
        set where "$path:[dict get $rd line]: row $row"
        if {![dict exists $benches $b]} {
            util::die "$where: block $name has no bench '$b' (benches: [join [dict keys $benches] {, }])" BADSPEC
        }
        if {![dict exists $benches $b rows $row]} {
            set can [dict keys [dict get $benches $b rows]]
            util::die "$where: bench $b does not measure row '$row' (it measures: [join $can {, }])" BADSPEC
        }
    }
    set terms [call $name terms]
    foreach p [dict get $terms params] {
        if {![dict exists $s params $p]} { util::die "$path: block $name needs param '$p'" BADSPEC }
    }
    dict for {c v} [dict get $s choices] {
        set where "$path:[dict get $s choiceline $c]: choice $c"
        if {![dict exists $terms choices $c]} {
            util::die "$where: block $name has no such choice (choices: [join [dict keys [dict get $terms choices]] {, }])" BADSPEC
        }
        set kind [dict get $terms choices $c]
        switch -- $kind {
            number { set ok [util::finite $v] }
            numbers {
                set ok [expr {[llength $v] > 0}]
                foreach x $v { if {![util::finite $x]} { set ok 0 } }
            }
            dict {
                set ok [expr {[llength $v] % 2 == 0}]
                foreach {k x} $v { if {![util::finite $x]} { set ok 0 } }
            }
            word { set ok [expr {[llength $v] == 1}] }
            default {
                # One of the set's words, or a list of them (a range the
                # sizing searches).
                set ok [expr {[llength $v] > 0}]
                foreach x $v {
                    # '#' in the set: a number (not negative) too.
                    if {$x ni $kind && !("#" in $kind && [util::finite $x] && $x >= 0)} { set ok 0 }
                }
            }
        }
        if {!$ok} {
            set want [expr {[dict exists {number 1 numbers 1 dict 1 word 1} $kind]
                ? [dict get {number {a finite number} numbers {a list of finite numbers} dict {a list of names and finite numbers} word {one word}} $kind]
                : "one of: [join [lsearch -all -inline -not -exact $kind #] {, }][expr {"#" in $kind ? " or a finite number (not negative)" : ""}]"}]
            util::die "$where: '$v' is not $want" BADSPEC
        }
    }
}
