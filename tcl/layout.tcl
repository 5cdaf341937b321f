# layout.tcl -- a block's layout and its sign-off: Magic draws it (the
# block's layout.tcl generator), Magic's full DRC deck and the kit's KLayout
# deck check it, netgen compares it with the xschem netlist, Magic extracts
# it with parasitic capacitance for the post-layout benches, and a layout
# check of our own looks for each matched row's guard ring, dummies and
# common centroid. Every step takes the cell name (the block's name).
#
# Everything is written to a folder in build/: the cells (.mag), the GDS,
# the extraction and the reports. Nothing here is committed.

namespace eval layout {
    namespace export draw drc klayout_drc extract extracts_resistance lvs check png
}

# layout::Magic dir script ?name? -- run a Magic Tcl script in dir, batch,
#   with the kit's magicrc, under the watchdog (util::tool_run); the script
#   ends by printing ADPOLE-OK. Writes dir/<name>.log; returns Magic's
#   output. A non-zero exit, a missing OK or an ADPOLE-ERROR line is an
#   error naming the step (name) and the run folder; a run the watchdog
#   stopped or a signal ended too (util::tool_run).
proc layout::Magic {dir script {name run}} {
    util::tool magic
    set rc [file join [tech::pdk_dir] libs.tech magic sky130A.magicrc]
    if {![file readable $rc]} { util::die "Magic's sky130A rc not found: $rc" NOPDK }
    file mkdir $dir
    set path [file join $dir $name.tcl]
    set body "cd [list [file normalize $dir]]\nif \{\[catch \{\n$script\n\} e\]\} \{ puts \"ADPOLE-ERROR \$e\" \} else \{ puts ADPOLE-OK \}\nquit -noprompt\n"
    util::write_atomic $path $body
    set where "$name, run folder $dir"
    # An earlier run's log never stands for this one's (a run the
    # watchdog stops writes none).
    set log [file join $dir $name.log]
    file delete -force $log
    lassign [util::tool_run magic $where -dnull -noconsole -rcfile $rc $path < /dev/null 2>@1] status out
    util::write_atomic $log $out
    if {$status != 0} { util::die "magic ($where) exited with status $status: [Last $out] (log $log)" MAGIC }
    if {[regexp -line {^ADPOLE-ERROR (.*)$} $out - msg]} { util::die "magic ($where): $msg" MAGIC }
    if {![regexp -line {^ADPOLE-OK$} $out]} {
        util::die "magic ($where) stopped early: [Last $out] (log $log)" MAGIC
    }
    return $out
}

# layout::Last out -- the last line of a tool's output that is not blank,
#   for a message ("no output" when there is none).
proc layout::Last {out} {
    foreach line [lreverse [split $out \n]] {
        if {[string trim $line] ne ""} { return [string trim $line] }
    }
    return "no output"
}

# layout::draw cell sizes dir -- draw the block into dir with its
#   generator (lay::build cell sizes, in Magic): hierarchical cells
#   (<cell>_h and the generated devices), the flat cell <cell>.mag and
#   <cell>.gds. Returns dict {area_um2 w_um h_um}.
proc layout::draw {cell sizes dir} {
    set src [block::path $cell layout]
    if {![file exists $src]} { util::die "block $cell has no layout generator ($src)" NOLAYOUT }
    if {[block::has $cell layout_sizes]} { set sizes [block::call $cell layout_sizes $sizes] }
    # Magic and the kit first: the folder is not emptied for a run that
    # cannot start.
    util::tool magic
    tech::pdk_dir
    file delete -force $dir
    file mkdir $dir
    Magic $dir [format {source %s
lay::build %s {%s}
} [list $src] $cell $sizes] draw
    set out [Magic $dir [string map [list @C@ $cell] {
load @C@_h
select top cell
flatten @C@
load @C@
select top cell
puts "ADPOLE-BBOX [box values]"
save
gds write @C@.gds
}] flatten]
    return [Area $out]
}

# layout::bbox dir cell -- the drawn cell's bounding box: dict {area_um2
#   w_um h_um}.
proc layout::bbox {dir cell} {
    return [Area [Magic $dir "load $cell\nselect top cell\nputs \"ADPOLE-BBOX \[box values\]\"" bbox]]
}

# layout::Area out -- dict {area_um2 w_um h_um} from Magic's ADPOLE-BBOX line.
proc layout::Area {out} {
    if {![regexp -line {^ADPOLE-BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $out - x1 y1 x2 y2]} {
        util::die "magic printed no bounding box" MAGIC
    }
    set w [expr {($x2 - $x1) / 200.0}]
    set h [expr {($y2 - $y1) / 200.0}]
    return [dict create area_um2 [expr {$w * $h}] w_um $w h_um $h]
}

# layout::drc dir cell -- Magic's full DRC (drc(full)) on the flat cell:
#   dict {count N why {rule count ...}} (DrcCount on Magic's output, whose
#   log is dir/drc.log).
proc layout::drc {dir cell} {
    set out [Magic $dir [format {
load %s
select top cell
box grow c 400
drc style drc(full)
drc check
drc catchup
puts "ADPOLE-DRC [drc list count total]"
foreach {why boxes} [drc listall why] { puts "ADPOLE-WHY [llength $boxes] $why" }
} $cell] drc]
    return [DrcCount $out [file join $dir drc.log]]
}

# layout::DrcCount out log -- Magic DRC's figures from the output (out) of
#   layout::drc's script, whose log is log: dict {count N why {rule count
#   ...}}, N from the one 'ADPOLE-DRC <n>' line, the rules from the
#   'ADPOLE-WHY <boxes> <rule>' lines. An error naming the log when the
#   count line is missing, repeated or not a whole number, when an
#   ADPOLE-WHY line cannot be read, or when the count is 0 while rules
#   list error boxes (undecided).
proc layout::DrcCount {out log} {
    set counts [regexp -all -line -inline {^ADPOLE-DRC(.*)$} $out]
    if {![llength $counts]} {
        util::die "Magic DRC: no count line (ADPOLE-DRC) in $log: the check did not run" MAGIC
    }
    if {[llength $counts] > 2} {
        util::die "Magic DRC: [expr {[llength $counts] / 2}] count lines (ADPOLE-DRC) in $log: undecided" MAGIC
    }
    set n [string trim [lindex $counts 1]]
    if {![regexp {^\d+$} $n]} {
        util::die "Magic DRC: the count '$n' in $log is not a whole number" MAGIC
    }
    set n [scan $n %d]
    set why {}
    set boxes 0
    foreach line [regexp -all -line -inline {^ADPOLE-WHY.*$} $out] {
        if {![regexp {^ADPOLE-WHY (\d+) (\S.*)$} $line - k r]} {
            util::die "Magic DRC: a line of $log not read: '$line'" MAGIC
        }
        set k [scan $k %d]
        lappend why $r $k
        incr boxes $k
    }
    if {$n == 0 && $boxes > 0} {
        util::die "Magic DRC: the count is 0 but $log lists $boxes error boxes ([join [dict keys $why] {; }]): undecided" MAGIC
    }
    return [dict create count $n why $why]
}

# layout::klayout_drc gds report cell -- the kit's KLayout deck (sky130A_mr.drc)
#   with FEOL, BEOL and off-grid rules; density and fill belong to a
#   finished tile and live in another deck, not run here. KLayout runs
#   under the watchdog; it exits 0 whether or not the layout has errors,
#   so a non-zero exit is an error naming the run folder. Returns dict
#   {count N why {rule count ...}} (ReadLyrdb on the report).
proc layout::klayout_drc {gds report cell} {
    util::tool klayout
    set deck [file join [tech::pdk_dir] libs.tech klayout drc sky130A_mr.drc]
    if {![file readable $deck]} { util::die "KLayout deck not found: $deck" NOPDK }
    if {![file readable $gds]} { util::die "KLayout DRC: no GDS $gds (run adpole layout $cell)" NOLAYOUT }
    file delete -force $report
    set where "DRC, run folder [file dirname $report]"
    lassign [util::tool_run klayout $where -b -r $deck -rd input=[file normalize $gds] -rd top_cell=$cell \
        -rd report=[file normalize $report] -rd feol=1 -rd beol=1 -rd offgrid=1 \
        -rd thr=[util::nproc] 2>@1] status out
    if {$status != 0} { util::die "klayout ($where) exited with status $status: [Last $out]" KLAYOUT }
    if {![file exists $report]} { util::die "KLayout DRC: klayout wrote no report $report: [Last $out]" KLAYOUT }
    return [ReadLyrdb $report $cell]
}

# layout::ReadLyrdb report -- the errors of a KLayout report database (a
#   .lyrdb): dict {count N why {rule count ...}}, one per <item> of its
#   <items> section, by the item's <category>. The report must be whole:
#   an error naming it when it is missing or empty, lacks its closing
#   </report-database> or its <items> section, or holds an item that is
#   not closed, has no category, or text between items; and, given the
#   cell checked, when its <top-cell> names another (or none).
proc layout::ReadLyrdb {report {cell ""}} {
    if {![file readable $report]} { util::die "KLayout DRC: no report $report" KLAYOUT }
    set f [open $report]; set x [read $f]; close $f
    if {[string trim $x] eq ""} { util::die "KLayout DRC: the report $report is empty" KLAYOUT }
    if {![regexp {<report-database>} $x]} {
        util::die "KLayout DRC: $report is not a report database (no <report-database>)" KLAYOUT
    }
    if {![regexp {</report-database>\s*$} $x]} {
        util::die "KLayout DRC: the report $report is cut short (no closing </report-database>)" KLAYOUT
    }
    if {$cell ne "" && (![regexp {<top-cell>([^<]*)</top-cell>} $x - top] || $top ne $cell)} {
        set top [expr {[info exists top] ? "'$top'" : "none"}]
        util::die "KLayout DRC: the report $report is of top cell $top, not $cell" KLAYOUT
    }
    if {[regexp {<items\s*/>} $x]} {
        set items ""
    } elseif {![regexp {<items>(.*?)</items>} $x - items]} {
        util::die "KLayout DRC: the report $report has no <items> section" KLAYOUT
    }
    set c [dict create]
    set n 0
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $items] {
        incr n
        if {[regexp {<item>} $body]} { util::die "KLayout DRC: item $n of $report is not closed" KLAYOUT }
        if {![regexp {<category>'?([^<']+)'?</category>} $body - cat]} {
            util::die "KLayout DRC: item $n of $report has no category" KLAYOUT
        }
        dict incr c $cat
    }
    set rest [regsub -all {<item>.*?</item>} $items ""]
    if {[string trim $rest] ne ""} {
        set what [string range [regsub -all {\s+} [string trim $rest] " "] 0 40]
        util::die "KLayout DRC: the <items> section of $report holds text outside an item: '$what'" KLAYOUT
    }
    return [dict create count $n why $c]
}

# layout::ExtractScript -- the Magic script of the extraction (@C@ is the
#   cell): devices for LVS, then parasitic capacitance to substrate and
#   between nets for the post-layout benches. No wiring resistance yet
#   (extresist): see layout::extracts_resistance and KNOWN_GAPS.md.
proc layout::ExtractScript {} {
    return {
load @C@
select top cell
extract do capacitance
extract do coupling
extract all
ext2spice lvs
ext2spice -o @C@_lvs.spice
ext2spice default
ext2spice cthresh 0
ext2spice -o @C@_pex.spice
}
}

# layout::extracts_resistance -- 1 when the sign-off's extraction takes
#   the wiring resistance (Magic's extresist in the extraction script).
proc layout::extracts_resistance {} {
    return [regexp -line {^\s*extresist\M} [ExtractScript]]
}

# layout::extract dir cell -- extract the flat cell: <cell>_lvs.spice
#   (devices only, for LVS) and <cell>_pex.spice (with parasitic
#   capacitance to substrate and between nets, for the post-layout benches),
#   and <cell>.ext (layout::check reads it). The files of an earlier
#   extraction are removed first; each netlist must hold the cell's
#   .subckt with devices in it (SpiceCell), else an error naming it.
#   Returns the two netlists' paths.
proc layout::extract {dir cell} {
    if {![file exists [file join $dir $cell.mag]]} { util::die "no layout in $dir (run adpole layout $cell)" NOLAYOUT }
    set nets [list [file join $dir ${cell}_lvs.spice] [file join $dir ${cell}_pex.spice]]
    file delete -force {*}$nets [file join $dir $cell.ext]
    Magic $dir [string map [list @C@ $cell] [ExtractScript]] extract
    foreach f $nets { SpiceCell $f $cell }
    return $nets
}

# layout::SpiceCell path cell -- the number of devices (X or M lines) in
#   the .subckt cell of an extracted netlist; an error naming the file
#   when it is missing, has no .subckt cell ... .ends, or no device in it.
proc layout::SpiceCell {path cell} {
    if {![file readable $path]} { util::die "extraction: magic wrote no $path" MAGIC }
    set f [open $path]; set x [read $f]; close $f
    set on 0; set done 0; set n 0
    foreach line [split $x \n] {
        if {!$on && [regexp -nocase {^\.subckt\s+(\S+)} $line - c] && $c eq $cell} { set on 1; continue }
        if {$on && [regexp -nocase {^\.ends\M} $line]} { set done 1; break }
        if {$on && [regexp -nocase {^[xm]\S*\s} $line]} { incr n }
    }
    if {!$on} { util::die "extraction: $path has no '.subckt $cell'" MAGIC }
    if {!$done} { util::die "extraction: $path is cut short ('.subckt $cell' without its .ends)" MAGIC }
    if {!$n} { util::die "extraction: $path has no device in '.subckt $cell'" MAGIC }
    return $n
}

# layout::lvs layoutnet schnet report cell -- netgen with the kit's setup,
#   under the watchdog. netgen exits 0 whether or not the netlists match,
#   so a non-zero exit is an error naming the run folder (the report's),
#   as is a report that is missing, empty or without its one 'Final
#   result:' line (ReadLvs), or an output without netgen's closing 'LVS
#   Done.'. Returns dict {match 0|1 result LINE props N}.
proc layout::lvs {layoutnet schnet report cell} {
    util::tool netgen
    set setup [file join [tech::pdk_dir] libs.tech netgen sky130A_setup.tcl]
    if {![file readable $setup]} { util::die "netgen's sky130A setup not found: $setup" NOPDK }
    foreach n [list $layoutnet $schnet] {
        if {![file readable $n]} { util::die "netgen LVS: no netlist $n" NETGEN }
    }
    file delete -force $report
    set where "LVS, run folder [file dirname $report]"
    lassign [util::tool_run netgen $where -batch lvs [list $layoutnet $cell] [list $schnet $cell] $setup $report 2>@1] status out
    if {$status != 0} { util::die "netgen ($where) exited with status $status: [Last $out]" NETGEN }
    if {![file exists $report]} { util::die "netgen LVS: netgen wrote no report $report: [Last $out]" NETGEN }
    set r [ReadLvs $report]
    if {![regexp -line {^LVS Done\.$} $out]} {
        util::die "netgen ($where) did not finish: no 'LVS Done.' in its output: [Last $out]" NETGEN
    }
    return $r
}

# layout::ReadLvs report -- netgen's verdict in its report: dict {match
#   0|1 result LINE props N}: the text of the 'Final result:' line, the
#   property errors counted; match 1 only for 'Circuits match uniquely'
#   without property errors. An error naming the report when it is
#   missing or empty, or has no 'Final result:' line, more than one, or
#   one with no text.
proc layout::ReadLvs {report} {
    if {![file readable $report]} { util::die "netgen LVS: no report $report" NETGEN }
    set f [open $report]; set x [read $f]; close $f
    if {[string trim $x] eq ""} { util::die "netgen LVS: the report $report is empty" NETGEN }
    set finals [regexp -all -line -inline {^Final result:(.*)$} $x]
    if {![llength $finals]} { util::die "netgen LVS: the report $report has no 'Final result:' line: netgen did not finish" NETGEN }
    if {[llength $finals] > 2} {
        util::die "netgen LVS: the report $report has [expr {[llength $finals] / 2}] 'Final result:' lines: undecided" NETGEN
    }
    set line [string trim [lindex $finals 1]]
    if {$line eq ""} { util::die "netgen LVS: the 'Final result:' line of $report says nothing: undecided" NETGEN }
    set props [regexp -all {Property errors were found|property mismatch} $x]
    set match [expr {[string match "Circuits match uniquely*" $line] && !$props}]
    return [dict create match $match result $line props $props]
}

# layout::lvs_findings report -- what netgen's report names: the nets that
#   do not match, as {layout schematic} pairs ("-" for no matching net), and
#   the property errors, as {device property layout schematic}. Returns dict
#   {nets {...} props {...}}.
proc layout::lvs_findings {report} {
    if {![file readable $report]} { util::die "LVS findings: no netgen report $report (run adpole lvs)" NETGEN }
    set f [open $report]; set x [read $f]; close $f
    set nets {}
    set on 0
    foreach line [split $x \n] {
        if {[string match "NET mismatches*" $line]} { set on 1; continue }
        if {$on && [string match "Netlists do not match*" $line]} { set on 0 }
        if {!$on || ![regexp {^(.*)\|(.*)$} $line - l r]} { continue }
        set l [string trim $l]; set r [string trim $r]
        set a [expr {[regexp {^Net: (\S+)} $l - n] ? $n : ($l eq "(no matching net)" ? "-" : "")}]
        set b [expr {[regexp {^Net: (\S+)} $r - n] ? $n : ($r eq "(no matching net)" ? "-" : "")}]
        if {$a ne "" && $b ne ""} { lappend nets [list $a $b] }
    }
    set props {}
    set dev ""
    foreach line [split $x \n] {
        if {[regexp {^\S+ vs\. \S+:(\S+):$} $line - dev]} { continue }
        if {$dev ne "" && [regexp {^\s+(\S+) circuit1: (\S+)\s+circuit2: (\S+)} $line - prop a b]} {
            lappend props [list $dev $prop $a $b]
        }
    }
    return [dict create nets $nets props $props]
}

# layout::schematic_netlist cell sizes dir -- the xschem netlist of the
#   block as a subcircuit (the LVS reference).
proc layout::schematic_netlist {cell sizes dir} {
    set xdir [file join $dir xschem]
    xschem::block_views $cell $sizes $xdir
    return [xschem::netlist [file join $xdir $cell.sch] $dir ${cell}_sch.spice $xdir 1]
}

# layout::ReadRects path layers -- rects of the given layers in a .mag file,
#   in um.
proc layout::ReadRects {path layers} {
    set f [open $path]
    set out {}
    set on 0
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line - l]} { set on [expr {$l in $layers}]; continue }
        if {$on && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line - a b c d]} {
            lappend out [list [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
    }
    close $f
    return $out
}

# layout::Devices extfile -- the FETs of an extracted flat cell: list of
#   {type x1 y1 x2 y2 gate source drain}: the channel (um) and the
#   terminals' node names. A FET line ('device msubckt') that cannot be
#   read is an error naming the file and the line.
proc layout::Devices {extfile} {
    set f [open $extfile]; set x [read $f]; close $f
    set out {}
    set i 0
    foreach line [split $x \n] {
        incr i
        if {![string match "device msubckt *" $line]} { continue }
        if {![regexp {^device msubckt (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ l=(\d+) w=(\d+) (.*)$} $line - type a b l w rest]} {
            util::die "layout check: line $i of $extfile, a device, not read: '[string range $line 0 60]'" LAYOUTCHECK
        }
        # The position is the channel's lower-left corner.
        set c [expr {$a + $l}]; set d [expr {$b + $w}]
        set terms [regexp -all -inline {"[^"]*"} $rest]
        if {[llength $terms] < 4} {
            util::die "layout check: line $i of $extfile, a device, has [llength $terms] terminals, not 4" LAYOUTCHECK
        }
        set t {}
        foreach q $terms { lappend t [string trim $q \"] }
        # Terminal order: substrate, gate, then source/drain.
        lappend out [list $type [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}] \
            [lindex $t 1] [lindex $t 2] [lindex $t 3]]
    }
    return $out
}

# layout::check dir cell -- the layout check of each matched row the block
#   names (its contract's matched: {name gates {A B}}): the devices with
#   gates on A and on B must be common-centroid (centroids within one grid
#   step, 5 nm), with a dummy finger at each end of their row (gate, source
#   and drain on one net), and an unbroken n-tap guard ring around them.
#   Needs the extraction (<cell>.ext) and the layout (<cell>.mag): either
#   missing, or an extraction without a transistor, is an error naming
#   the file; a block that names no matched row is a problem. Returns a
#   list of problems (empty when clean) and the
#   figures of the first row: dict {problems {...} centroid_dx_um X
#   fingers {A nA B nB}}.
proc layout::check {dir cell} {
    set ext [file join $dir $cell.ext]
    set mag [file join $dir $cell.mag]
    if {![file exists $ext]} { util::die "layout check: no extraction $ext (run the extraction first)" NOLAYOUT }
    if {![file exists $mag]} { util::die "layout check: no layout $mag (run adpole layout $cell)" NOLAYOUT }
    set devs [Devices $ext]
    if {![llength $devs]} { util::die "layout check: the extraction $ext holds no transistor ('device msubckt' line)" LAYOUTCHECK }
    set out ""
    set matched [expr {[block::has $cell matched] ? [block::call $cell matched] : {}}]
    foreach m $matched {
        set r [CheckRow $dir $cell $devs [dict get $m name] {*}[dict get $m gates]]
        if {$out eq ""} { set out $r } else { dict lappend out problems {*}[dict get $r problems] }
    }
    # A block that names no matched row leaves the check nothing to
    # check: a problem, never a clean layout.
    if {$out eq ""} {
        set out [dict create problems [list "$cell names no matched row (its contract's matched): the layout check has nothing to check"] \
            centroid_dx_um "" fingers {}]
    }
    return $out
}

# layout::CheckRow dir cell devs what ga gb -- the check of one matched row
#   (gates ga and gb), named what in the problems.
proc layout::CheckRow {dir cell devs what ga gb} {
    set a {}; set b {}
    foreach d $devs {
        lassign $d type x1 y1 x2 y2 g
        if {$g eq $gb} { lappend a [list $x1 $y1 $x2 $y2] }
        if {$g eq $ga} { lappend b [list $x1 $y1 $x2 $y2] }
    }
    set problems {}
    if {![llength $a] || ![llength $b]} {
        return [dict create problems [list "$what not found (no devices with gates on $ga and $gb)"] \
            centroid_dx_um "" fingers {}]
    }
    set cx [dict create]
    foreach {k list} [list A $a B $b] {
        set sx 0; set sy 0
        foreach r $list { lassign $r x1 y1 x2 y2; set sx [expr {$sx + ($x1 + $x2) / 2.0}]; set sy [expr {$sy + ($y1 + $y2) / 2.0}] }
        dict set cx $k [list [expr {$sx / [llength $list]}] [expr {$sy / [llength $list]}]]
    }
    lassign [dict get $cx A] ax ay
    lassign [dict get $cx B] bx by
    set dx [expr {hypot($ax - $bx, $ay - $by)}]
    if {$dx > 0.005} {
        lappend problems [format "%s not common-centroid: centroids %.3f um apart (%s at %.3f, %.3f; %s at %.3f, %.3f)" $what $dx $gb $ax $ay $ga $bx $by]
    }
    # The row's extent, and the devices that share its y range.
    set all [concat $a $b]
    lassign [Box $all] px1 py1 px2 py2
    set left ""; set right ""
    foreach d $devs {
        lassign $d type x1 y1 x2 y2 g s dr
        if {$y1 >= $py2 || $y2 <= $py1 || $g in [list $ga $gb]} { continue }
        set dummy [expr {$g eq $s && $s eq $dr}]
        if {$x2 <= $px1 && $dummy} { set left $d }
        if {$x1 >= $px2 && $dummy} { set right $d }
    }
    if {$left eq ""} { lappend problems "$what: no dummy finger at the left end of its row" }
    if {$right eq ""} { lappend problems "$what: no dummy finger at the right end of its row" }
    # Guard ring: n-tap on all four sides, each side unbroken.
    set taps [ReadRects [file join $dir $cell.mag] {nsubdiffcont nsubdiff}]
    set near {}
    foreach r $taps {
        lassign $r x1 y1 x2 y2
        if {$x2 > $px1 - 4 && $x1 < $px2 + 4 && $y2 > $py1 - 4 && $y1 < $py2 + 4} { lappend near $r }
    }
    set sides {}
    foreach {side test lo hi} [list \
            left   {$x2 <= $px1} $py1 $py2 \
            right  {$x1 >= $px2} $py1 $py2 \
            bottom {$y2 <= $py1} $px1 $px2 \
            top    {$y1 >= $py2} $px1 $px2] {
        set iv {}
        foreach r $near {
            lassign $r x1 y1 x2 y2
            if {[expr $test]} {
                lappend iv [expr {$side in {left right} ? [list $y1 $y2] : [list $x1 $x2]}]
            }
        }
        set gap [Gap $iv $lo $hi]
        if {$gap ne ""} { lappend sides "$side ($gap)" }
    }
    if {[llength $sides] == 4} {
        lappend problems "$what: no guard ring"
    } elseif {[llength $sides]} {
        lappend problems "$what: guard ring broken on the [join $sides {, }] side"
    }
    return [dict create problems $problems centroid_dx_um $dx fingers [list $gb [llength $a] $ga [llength $b]]]
}

proc layout::Box {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# layout::Gap intervals lo hi -- "" when the intervals cover lo..hi, else
#   where the first gap starts.
proc layout::Gap {iv lo hi} {
    set at $lo
    foreach i [lsort -real -index 0 $iv] {
        lassign $i a b
        if {$a > $at + 1e-6} { break }
        set at [expr {max($at, $b)}]
    }
    if {$at >= $hi - 1e-6} { return "" }
    return [format "uncovered from %.2f um" $at]
}

# layout::png gds png -- a picture of the layout through KLayout (under
#   the watchdog), written to png.tmp.png and renamed to png when KLayout
#   ends well and the file is a PNG (plot::IsPng); else an error naming
#   the file, with no picture left. Returns png.
proc layout::png {gds png} {
    util::tool klayout
    set lyp [file join [tech::pdk_dir] libs.tech klayout tech sky130A.lyp]
    set py [file join [util::root] tcl png.py]
    set tmp $png.tmp.png
    file delete -force $tmp
    set where "layout picture, run folder [file dirname $png]"
    try {
        lassign [util::tool_run klayout $where -zz -rd gds=[file normalize $gds] -rd png=[file normalize $tmp] \
            -rd lyp=$lyp -r $py 2>@1] status out
        if {$status != 0} { util::die "klayout ($where) exited with status $status: [Last $out]" KLAYOUT }
        if {![file exists $tmp]} { util::die "layout picture: klayout wrote no $tmp: [Last $out]" KLAYOUT }
        if {![plot::IsPng $tmp]} { util::die "layout picture: $tmp is not a PNG picture ([file size $tmp] bytes)" KLAYOUT }
    } on error {msg opts} {
        file delete -force $tmp
        return -options $opts $msg
    }
    file rename -force $tmp $png
    return $png
}

# layout::signoff cell sizes dir -- draw, DRC (Magic and KLayout), extract,
#   LVS and the layout check, each timed.
#   Returns dict {area_um2 w_um h_um drc klayout lvs check times lvsnet
#   pexnet gds}.
proc layout::signoff {cell sizes dir} {
    set t [clock milliseconds]
    set times {}
    set r [draw $cell $sizes $dir]
    dict set times draw [expr {([clock milliseconds] - $t) / 1000.0}]
    set t [clock milliseconds]
    dict set r drc [drc $dir $cell]
    dict set times drc [expr {([clock milliseconds] - $t) / 1000.0}]
    set t [clock milliseconds]
    dict set r klayout [klayout_drc [file join $dir $cell.gds] [file join $dir klayout.lyrdb] $cell]
    dict set times klayout [expr {([clock milliseconds] - $t) / 1000.0}]
    set t [clock milliseconds]
    lassign [extract $dir $cell] lvsnet pexnet
    dict set times extract [expr {([clock milliseconds] - $t) / 1000.0}]
    set t [clock milliseconds]
    dict set r lvs [lvs $lvsnet [schematic_netlist $cell $sizes $dir] [file join $dir lvs.out] $cell]
    dict set times lvs [expr {([clock milliseconds] - $t) / 1000.0}]
    dict set r check [check $dir $cell]
    dict set r times $times
    dict set r lvsnet $lvsnet
    dict set r pexnet $pexnet
    dict set r gds [file join $dir $cell.gds]
    return $r
}

# layout::clean r -- 1 when DRC (both decks), LVS and the layout check pass.
proc layout::clean {r} {
    return [expr {[dict get $r drc count] == 0 && [dict get $r klayout count] == 0 &&
        [dict get $r lvs match] && ![llength [dict get $r check problems]]}]
}

# layout::summary r ?s? -- the sign-off lines printed and written (with the
#   spec's area row when s is given).
proc layout::summary {r {s ""}} {
    set l {}
    set lim ""
    if {$s ne "" && "area" in [dict get $s rows]} {
        set a [spec::row $s area]
        set lim "; limit <= [dict get $a limit] mm2, brief [dict get $a brief]"
    }
    lappend l [format "area: %.1f x %.1f um = %.5f mm2 (bounding box%s)" [dict get $r w_um] [dict get $r h_um] [expr {[dict get $r area_um2] * 1e-6}] $lim]
    lappend l "Magic DRC (drc(full)): [dict get $r drc count] errors[expr {[dict get $r drc count] ? " [dict get $r drc why]" : ""}]"
    lappend l "KLayout DRC (sky130A_mr.drc, feol beol offgrid; density and fill not run): [dict get $r klayout count] errors[expr {[dict get $r klayout count] ? " [dict get $r klayout why]" : ""}]"
    lappend l "LVS (netgen, sky130A_setup.tcl): [dict get $r lvs result][expr {[dict get $r lvs props] ? " ([dict get $r lvs props] property errors)" : ""}]"
    set c [dict get $r check]
    if {[llength [dict get $c problems]]} {
        foreach p [dict get $c problems] { lappend l "layout check: $p" }
    } else {
        lappend l [format "layout check: matched rows common-centroid (centroids %.3f um apart; %s fingers), dummies at both ends, guard ring closed" \
            [dict get $c centroid_dx_um] [dict get $c fingers]]
    }
    set t {}
    dict for {k v} [dict get $r times] { lappend t "$k [format %.1f $v] s" }
    lappend l "times: [join $t {, }]"
    return $l
}
