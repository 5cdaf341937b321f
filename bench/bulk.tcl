# bench/bulk.tcl -- the op amp's input range with the pair's bulk on vdd.
#
#   tclsh bench/bulk.tcl ?SIZES ...? ?--out FILE?
#
# A study, not a design the tool draws: the op amp's pair sits in an n-well
# tied to its common source (the tail), as block.tcl connects it. Tied to
# vdd instead, the pair's threshold rises with its source-bulk voltage,
# VDD - V(tail): at the input range's bottom (fs 125 C 1.98 V, the tail
# near 0.8 V) by a body effect of over 1 V of VSB, at its top (sf -40 C
# 1.62 V, the tail near VDD - VSD8) by almost none. The bottom falls far
# more than the top: the window the two ends bind each other in
# (blocks/opamp7t/reports, 'Reach of icmr_lo and icmr_hi') widens.
#
# Each sizes file (default: the committed design) is simulated by the
# tool's runner (bench::run, every run afresh) with the benches dc and
# loopgain at the two ends' binding conditions and at tt 27 C 1.8 V, once
# as drawn and once with M1's and M2's bulk moved from tail to vdd in the
# netlist (bench::run's edit: each bench's netlist after xschem wrote it).
# The figures are read back from the runs' results as bench/reach.tcl
# reads them (reach::Collect, fail-closed); the table holds ngspice's
# figures only: the tool's model knows the drawn bulk only, and predicts
# nothing here. The supply current's row and the layout are the drawn
# design's: the study moves no device.
set top [file dirname [file dirname [file normalize [info script]]]]
# reach.tcl runs its own main only when it is the script run: sourced here
# under another name.
set argv0_saved [expr {[info exists ::argv0] ? $::argv0 : ""}]
set ::argv0 [file join $top bench bulk-sourcing]
source [file join $top bench reach.tcl]
set ::argv0 $argv0_saved

namespace eval bulk {
    variable conds {{fs 125 1.98} {sf -40 1.62} {tt 27 1.8}}
    variable rows {icmr_lo icmr_hi a0 gb pm swing_lo swing_hi idd}
    variable benches {dc loopgain}
}

# bulk::OnVdd path -- the netlist at path with the pair's bulk (M1, M2:
#   'XM1 d g tail tail ...') on vdd; exactly two lines must change.
proc bulk::OnVdd {path} {
    set f [open $path]; set t [read $f]; close $f
    set out {}
    set n 0
    foreach line [split $t \n] {
        if {[regexp -nocase {^(xm[12]) (\S+) (\S+) (tail) (tail) (.*)$} $line -> i d g s b rest]} {
            set line "$i $d $g $s vdd $rest"
            incr n
        }
        lappend out $line
    }
    if {$n != 2} { util::die "$path: $n lines of the pair's bulk on tail, not 2: the netlist is not the drawn op amp's" NGSPICE }
    set f [open $path w]; puts -nonewline $f [join $out \n]; close $f
}

proc bulk::Main {argv} {
    set cmd [string trim "tclsh bench/bulk.tcl [join $argv { }]"]
    variable conds
    variable rows
    variable benches
    set files {}
    set out ""
    while {[llength $argv]} {
        set argv [lassign $argv a]
        if {$a eq "--out"} {
            if {![llength $argv]} { util::die "--out needs a value" USAGE }
            set argv [lassign $argv out]
        } elseif {[string match -* $a]} {
            util::die "unknown argument '$a' (bench/bulk.tcl ?SIZES ...? ?--out FILE?)" USAGE
        } else {
            if {![file readable $a]} { util::die "$a: no such sizes file" USAGE }
            lappend files $a
        }
    }
    if {![llength $files]} { set files [list [block::path opamp7t sizes]] }
    set s [spec::read [block::path opamp7t spec]]
    dict set s gaps ""
    reach::Tables $conds
    set commit [string trim [exec git -C [util::root] rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git -C [util::root] status --porcelain --untracked-files=no]] ne ""}]
    set l {}
    lappend l "# The op amp's input range with the pair's bulk on vdd (a study)" ""
    lappend l "Written by `$cmd` at [expr {$dirty ? "$commit with uncommitted changes" : $commit}]. ngspice's figures (benches dc and loopgain, bench::run, every run afresh); 'source': the pair's bulk on its common source, as drawn; 'vdd': moved to vdd in the netlist. FAIL: past the spec's limit; 'no crossing': the DC bench's window reached its sweep's end (-0.4 V) without the criterion, the bottom lies under it. No model figure: the tool models the drawn bulk only." ""
    lappend l "| sizes | bulk | condition | [join $rows { | }] |"
    lappend l "|[string repeat ---| [expr {[llength $rows] + 3}]]"
    set k 0
    foreach zp $files {
        set z [device::read_sizes $zp opamp7t]
        foreach mode {source vdd} {
            set work [util::build_dir bulk [incr k]-$mode]
            file delete -force $work
            set o [dict create benches $benches conditions $conds fresh 1]
            if {$mode eq "vdd"} { dict set o edit bulk::OnVdd }
            bench::run $s $z $work $o
            set m [reach::Collect $s $work $conds $benches]
            foreach c $conds {
                set cells {}
                foreach r $rows {
                    set v [dict get $m $c $r]
                    if {![string is double -strict $v]} { lappend cells $v; continue }
                    set row [spec::row $s $r]
                    set cell [util::fmt $v 4]
                    if {![spec::pass $row $v]} { append cell " FAIL" }
                    lappend cells $cell
                }
                lappend l "| [reach::Rel $zp] | $mode | [reach::C $c] | [join $cells { | }] |"
            }
        }
    }
    set text [join $l \n]\n
    if {$out eq ""} { puts -nonewline $text } else { util::write_atomic $out $text; puts "bulk: wrote $out" }
}

if {$argv0_saved ne "" && [file normalize $argv0_saved] eq [file normalize [info script]]} {
    if {[catch {bulk::Main $::argv} msg o]} {
        if {[lindex [dict get $o -errorcode] 0] eq "ADPOLE"} { puts stderr "bulk: $msg"; exit 1 }
        puts stderr [dict get $o -errorinfo]
        exit 3
    }
}
