# toolgates.test -- the layout tools' gates fail closed (issue 44): Magic's
# DRC, KLayout's DRC, netgen's LVS, the extraction, the layout check, the
# layout's picture and gnuplot's plots. Each gate is fed a removed or
# garbled input (a synthetic file, or a stand-in tool from tests/cases/tool-*
# put first on PATH) and must fail with a message naming the check, the
# file and the cause; beside each, the parser is fed a good synthetic
# output and passes. No flow runs here: the real tools' good runs are
# layout.test's.
source [file join [file dirname [info script]] helpers.tcl]

# case name -- the folder of a stand-in tool (tests/cases/<name>).
proc case {name} { return [file join $::top tests cases $name] }

# withenv vars body -- run body in the caller with the environment
#   variables of vars (a dict; PATH's value is put before the PATH there
#   is) set, and auto_execok's memo emptied; both put back afterwards.
proc withenv {vars body} {
    set saved {}
    dict for {k v} $vars {
        dict set saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 ""]}]
        if {$k eq "PATH"} { set v $v:$::env(PATH) }
        set ::env($k) $v
    }
    array unset ::auto_execs
    try {
        return [uplevel 1 $body]
    } finally {
        dict for {k s} $saved {
            if {[lindex $s 0]} { set ::env($k) [lindex $s 1] } else { unset ::env($k) }
        }
        array unset ::auto_execs
    }
}

# stub name -- a test folder holding a placeholder layout of opamp7t: an
#   empty Magic cell (opamp7t.mag, which the real Magic loads) and a GDS
#   placeholder (opamp7t.gds, read by no tool here). Also holds the tables'
#   link, for commands run with ADPOLE_BUILD there.
proc stub {name} {
    set d [testdir toolgates-$name]
    set f [open [file join $d opamp7t.mag] w]
    puts -nonewline $f "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n"
    close $f
    set f [open [file join $d opamp7t.gds] w]; puts $f "placeholder, not a GDS"; close $f
    file link -symbolic [file join $d lut] [file join $::top build lut]
    return $d
}

# cli tools vars args -- the command line (adpole args) with the stand-in
#   folders tools first on PATH and the environment vars (a dict), its
#   build folder the first --dir's; {exitcode output}.
proc cli {tools vars args} {
    set d [lindex $args [expr {[lsearch -exact $args --dir] + 1}]]
    set path [join [lmap t $tools { case $t }] :]
    set vars [dict merge [dict create ADPOLE_BUILD $d] $vars]
    if {$path ne ""} { dict set vars PATH $path }
    withenv $vars { adpole {*}$args }
}

# put path text -- write a synthetic file; its path.
proc put {path text} {
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

# ---------------------------------------------------------------- Magic DRC

test magic-drc-no-count {adpole drc with a Magic that prints only its OK line (no count line) fails naming drc.log} -body {
    set d [stub magic-okonly]
    lassign [cli tool-magic-okonly {} drc opamp7t --dir $d] code out
    list $code [expr {$out eq "adpole: Magic DRC: no count line (ADPOLE-DRC) in $d/drc.log: the check did not run"}] $out
} -match glob -result {1 1 *}

test magic-drc-exit1 {adpole drc with a Magic that exits 1 fails naming magic, the step, the run folder and its last line} -body {
    set d [stub magic-exit1]
    lassign [cli tool-magic-exit1 {} drc opamp7t --dir $d] code out
    list $code [expr {$out eq "adpole: magic (drc, run folder $d) exited with status 1: magic stand-in: simulated crash (log $d/drc.log)"}] $out
} -match glob -result {1 1 *}

test magic-drc-hang {adpole drc with a Magic that sleeps past the watchdog (ADPOLE_WATCHDOG 2) fails as killed, naming the run folder} -body {
    set d [stub magic-hang]
    lassign [cli tool-magic-hang {ADPOLE_WATCHDOG 2} drc opamp7t --dir $d] code out
    list $code [expr {$out eq "adpole: magic (drc, run folder $d) did not finish within the watchdog's 2 s and was killed: the check fails"}] $out
} -match glob -result {1 1 *}

test magic-drc-garbled {Magic DRC's output garbled: each is an error naming the log} -body {
    set r {}
    foreach out {
        "ADPOLE-OK"
        "ADPOLE-DRC \nADPOLE-OK"
        "ADPOLE-DRC x\nADPOLE-OK"
        "ADPOLE-DRC -1\nADPOLE-OK"
        "ADPOLE-DRC 1.5\nADPOLE-OK"
        "ADPOLE-DRC 0\nADPOLE-DRC 3\nADPOLE-OK"
        "ADPOLE-DRC 2\nADPOLE-WHY seven Metal3 spacing\nADPOLE-OK"
        "ADPOLE-DRC 0\nADPOLE-WHY 7 Metal3 spacing < 0.3um (met3.2)\nADPOLE-OK"
    } {
        lappend r [list [catch {layout::DrcCount $out D/drc.log} m] $m]
    }
    join $r \n
} -result [join {
    {1 {Magic DRC: no count line (ADPOLE-DRC) in D/drc.log: the check did not run}}
    {1 {Magic DRC: the count '' in D/drc.log is not a whole number}}
    {1 {Magic DRC: the count 'x' in D/drc.log is not a whole number}}
    {1 {Magic DRC: the count '-1' in D/drc.log is not a whole number}}
    {1 {Magic DRC: the count '1.5' in D/drc.log is not a whole number}}
    {1 {Magic DRC: 2 count lines (ADPOLE-DRC) in D/drc.log: undecided}}
    {1 {Magic DRC: a line of D/drc.log not read: 'ADPOLE-WHY seven Metal3 spacing'}}
    {1 {Magic DRC: the count is 0 but D/drc.log lists 7 error boxes (Metal3 spacing < 0.3um (met3.2)): undecided}}
} \n]

test magic-drc-good {Magic DRC's parser on good output: a count of 0 without rules passes; a count of 2 with its rules is read} -body {
    list [layout::DrcCount "ADPOLE-DRC 0\nADPOLE-OK" D/drc.log] \
        [layout::DrcCount "ADPOLE-DRC 2\nADPOLE-WHY 7 Metal3 spacing < 0.3um (met3.2)\nADPOLE-WHY 1 Poly width < 0.15um (poly.1a)\nADPOLE-OK" D/drc.log]
} -result {{count 0 why {}} {count 2 why {{Metal3 spacing < 0.3um (met3.2)} 7 {Poly width < 0.15um (poly.1a)} 1}}}

# ---------------------------------------------------------------- KLayout DRC
# The real Magic checks the stub's empty cell (0 errors), then the
# stand-in KLayout runs.

test klayout-drc-exit1 {adpole drc with a KLayout that writes an empty report and exits 1 fails on its exit status, naming klayout and the run folder} -body {
    set d [stub klayout-exit1]
    lassign [cli tool-klayout-empty-exit1 {} drc opamp7t --dir $d] code out
    list $code [expr {$out eq "adpole: klayout (DRC, run folder $d) exited with status 1: klayout stand-in: simulated crash after opening the report"}] $out \
        [file size [file join $d klayout.lyrdb]]
} -match glob -result {1 1 * 0}

test klayout-drc-hang {a KLayout that sleeps past the watchdog (ADPOLE_WATCHDOG 2) fails the DRC as killed, naming klayout and the run folder} -body {
    set d [testdir toolgates-klayout-hang]
    put $d/opamp7t.gds "placeholder"
    withenv [dict create PATH [case tool-klayout-hang] ADPOLE_WATCHDOG 2] {
        set c [catch {layout::klayout_drc $d/opamp7t.gds $d/klayout.lyrdb opamp7t} m]
    }
    list $c [string map [list $d D] $m]
} -result {1 {klayout (DRC, run folder D) did not finish within the watchdog's 2 s and was killed: the check fails}}

test klayout-drc-truncated {adpole drc with a KLayout that exits 0 leaving a report cut short fails naming the report} -body {
    set d [stub klayout-truncated]
    lassign [cli tool-klayout-truncated {} drc opamp7t --dir $d] code out
    list $code [expr {$out eq "adpole: KLayout DRC: the report $d/klayout.lyrdb is cut short (no closing </report-database>)"}] $out
} -match glob -result {1 1 *}

# lyrdb items -- a report database as KLayout writes it, with the given
#   <items> section's body.
proc lyrdb {items} {
    return "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <description>SKY130 DRC runset</description>\n <top-cell>opamp7t</top-cell>\n <categories>\n  <category>\n   <name>m3.2</name>\n   <description>m3.2 : min. metal3 spacing : 0.3um</description>\n  </category>\n </categories>\n <items>\n$items </items>\n</report-database>\n"
}
# item cat -- one item of a report database, of category cat.
proc item {cat} {
    return "  <item>\n   <tags/>\n   <category>'$cat'</category>\n   <cell>opamp7t</cell>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (0,0;0,1)/(0.2,1;0.2,0)</value>\n   </values>\n  </item>\n"
}

test klayout-drc-garbled {KLayout's report missing, empty, cut short or malformed: each is an error naming it} -body {
    set d [testdir toolgates-lyrdb]
    set full [lyrdb [item m3.2]]
    set r {}
    lappend r [list [catch {layout::ReadLyrdb $d/none.lyrdb} m] [string map [list $d D] $m]]
    foreach {name text} [list \
            empty "" \
            blank "\n  \n" \
            noroot "<?xml version=\"1.0\"?>\n" \
            cut [string range $full 0 [string first </items> $full]-1] \
            noitems [regsub {<items>.*</items>\n} $full ""] \
            unclosed [lyrdb "  <item>\n   <category>'m3.2'</category>\n[item li.3]"] \
            nocat [lyrdb "  <item>\n   <cell>opamp7t</cell>\n  </item>\n"] \
            emptycat [lyrdb "  <item>\n   <category>''</category>\n  </item>\n"] \
            stray [lyrdb "[item m3.2]  <item>\n   <category>'li.3'</category>\n"]] {
        lappend r [list [catch {layout::ReadLyrdb [put $d/$name.lyrdb $text]} m] [string map [list $d D] $m]]
    }
    join $r \n
} -result [join {
    {1 {KLayout DRC: no report D/none.lyrdb}}
    {1 {KLayout DRC: the report D/empty.lyrdb is empty}}
    {1 {KLayout DRC: the report D/blank.lyrdb is empty}}
    {1 {KLayout DRC: D/noroot.lyrdb is not a report database (no <report-database>)}}
    {1 {KLayout DRC: the report D/cut.lyrdb is cut short (no closing </report-database>)}}
    {1 {KLayout DRC: the report D/noitems.lyrdb has no <items> section}}
    {1 {KLayout DRC: item 1 of D/unclosed.lyrdb is not closed}}
    {1 {KLayout DRC: item 1 of D/nocat.lyrdb has no category}}
    {1 {KLayout DRC: item 1 of D/emptycat.lyrdb has no category}}
    {1 {KLayout DRC: the <items> section of D/stray.lyrdb holds text outside an item: '<item> <category>'li.3'</category>'}}
} \n]

test klayout-drc-topcell {a KLayout report of another top cell, or of none, is an error naming it; of the cell checked it is read} -body {
    set d [testdir toolgates-lyrdb-top]
    set r {}
    foreach {name text} [list other [string map {<top-cell>opamp7t <top-cell>bod} [lyrdb [item m3.2]]] \
            none [regsub {<top-cell>[^\n]*\n} [lyrdb [item m3.2]] ""] same [lyrdb [item m3.2]]] {
        lappend r [list [catch {layout::ReadLyrdb [put $d/$name.lyrdb $text] opamp7t} m] [string map [list $d D] $m]]
    }
    join $r \n
} -result [join {
    {1 {KLayout DRC: the report D/other.lyrdb is of top cell 'bod', not opamp7t}}
    {1 {KLayout DRC: the report D/none.lyrdb is of top cell none, not opamp7t}}
    {0 {count 1 why {m3.2 1}}}
} \n]

test klayout-drc-good {KLayout's report parser on whole reports: 0 items, and 2 items in two categories, counted} -body {
    set d [testdir toolgates-lyrdb-good]
    list [layout::ReadLyrdb [put $d/zero.lyrdb [lyrdb ""]]] \
        [layout::ReadLyrdb [put $d/two.lyrdb [lyrdb "[item m3.2][item li.3]"]]] \
        [layout::ReadLyrdb [put $d/selfclosed.lyrdb [regsub {<items>.*</items>} [lyrdb ""] {<items/>}]]]
} -result {{count 0 why {}} {count 2 why {m3.2 1 li.3 1}} {count 0 why {}}}

# ---------------------------------------------------------------- netgen LVS
# layout::lvs in this process, on two synthetic netlists, with a stand-in
# netgen first on PATH.

# lvsdir name -- a test folder with two small netlists of opamp7t.
proc lvsdir {name} {
    set d [testdir toolgates-$name]
    put $d/lay.spice ".subckt opamp7t a b c\nX0 a b c c sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n"
    put $d/sch.spice ".subckt opamp7t a b c\nXM1 a b c c sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n"
    return $d
}

test netgen-hang {a netgen that sleeps past the watchdog (ADPOLE_WATCHDOG 2) fails LVS as killed, naming netgen and the run folder} -body {
    set d [lvsdir netgen-hang]
    withenv [dict create PATH [case tool-netgen-hang] ADPOLE_WATCHDOG 2] {
        set c [catch {layout::lvs $d/lay.spice $d/sch.spice $d/lvs.out opamp7t} m]
    }
    list $c [string map [list $d D] $m]
} -result {1 {netgen (LVS, run folder D) did not finish within the watchdog's 2 s and was killed: the check fails}}

test netgen-silent {a netgen that prints nothing and writes no report fails LVS naming the report} -body {
    set d [lvsdir netgen-silent]
    withenv [dict create PATH [case tool-netgen-silent]] {
        list [catch {layout::lvs $d/lay.spice $d/sch.spice $d/lvs.out opamp7t} m] [expr {$m eq "netgen LVS: netgen wrote no report $d/lvs.out: no output"}] $m
    }
} -match glob -result {1 1 *}

test netgen-nofinal {a netgen whose report has no 'Final result:' line fails LVS naming the report} -body {
    set d [lvsdir netgen-nofinal]
    withenv [dict create PATH [case tool-netgen-nofinal]] {
        list [catch {layout::lvs $d/lay.spice $d/sch.spice $d/lvs.out opamp7t} m] [expr {$m eq "netgen LVS: the report $d/lvs.out has no 'Final result:' line: netgen did not finish"}] $m
    }
} -match glob -result {1 1 *}

test netgen-garbage {a netgen that prints garbage and exits 1 fails LVS naming netgen, the run folder and its last line} -body {
    set d [lvsdir netgen-garbage]
    withenv [dict create PATH [case tool-netgen-garbage]] {
        list [catch {layout::lvs $d/lay.spice $d/sch.spice $d/lvs.out opamp7t} m] [expr {$m eq "netgen (LVS, run folder $d) exited with status 1: qzx ~~ |||"}] $m
    }
} -match glob -result {1 1 *}

test netgen-report-garbled {netgen's report missing, empty, without its one 'Final result:' line, or with an empty one: each is an error naming it} -body {
    set d [testdir toolgates-lvsreport]
    set r {}
    lappend r [list [catch {layout::ReadLvs $d/none.out} m] [string map [list $d D] $m]]
    foreach {name text} {
        empty ""
        nofinal "Contents of circuit 1:  Circuit: opamp7t\nCircuits match uniquely.\n"
        two "Final result: Circuits match uniquely.\nFinal result: Netlists do not match.\n"
        blank "Cell pin lists are equivalent.\n\nFinal result: \n.\n"
    } {
        lappend r [list [catch {layout::ReadLvs [put $d/$name.out $text]} m] [string map [list $d D] $m]]
    }
    join $r \n
} -result [join {
    {1 {netgen LVS: no report D/none.out}}
    {1 {netgen LVS: the report D/empty.out is empty}}
    {1 {netgen LVS: the report D/nofinal.out has no 'Final result:' line: netgen did not finish}}
    {1 {netgen LVS: the report D/two.out has 2 'Final result:' lines: undecided}}
    {1 {netgen LVS: the 'Final result:' line of D/blank.out says nothing: undecided}}
} \n]

test netgen-report-good {netgen's report parser: 'Circuits match uniquely.' is a match; 'Netlists do not match.' and property errors are not (no error)} -body {
    set d [testdir toolgates-lvsreport-good]
    list [layout::ReadLvs [put $d/match.out "Circuit 1 contains 6 devices.\nCell pin lists are equivalent.\n\nFinal result: Circuits match uniquely.\n.\n"]] \
        [layout::ReadLvs [put $d/nomatch.out "Netlists do not match.\n\nFinal result: Netlists do not match.\n"]] \
        [layout::ReadLvs [put $d/props.out "Property errors were found.\n\nFinal result: Circuits match uniquely.\n"]]
} -result {{match 1 result {Circuits match uniquely.} props 0} {match 0 result {Netlists do not match.} props 0} {match 0 result {Circuits match uniquely.} props 1}}

test lvs-findings-missing {the findings of a report that is not there: an error naming it} -body {
    set d [testdir toolgates-findings]
    list [catch {layout::lvs_findings $d/lvs.out} m] [string map [list $d D] $m]
} -result {1 {LVS findings: no netgen report D/lvs.out (run adpole lvs)}}

# ---------------------------------------------------------------- extraction and layout check

test extract-nosubckt {adpole check-layout with a Magic whose netlists lack the cell's .subckt fails naming the netlist} -body {
    set d [stub magic-nosubckt]
    lassign [cli tool-magic-nosubckt {} check-layout opamp7t --dir $d] code out
    list $code [expr {$out eq "adpole: extraction: $d/opamp7t_lvs.spice has no '.subckt opamp7t'"}] $out
} -match glob -result {1 1 *}

test check-nodevice {adpole check-layout with a Magic whose .ext holds no device fails naming the .ext} -body {
    set d [stub magic-nodevice]
    lassign [cli tool-magic-nodevice {} check-layout opamp7t --dir $d] code out
    list $code [expr {$out eq "adpole: layout check: the extraction $d/opamp7t.ext holds no transistor ('device msubckt' line)"}] $out
} -match glob -result {1 1 *}

test extract-garbled {an extracted netlist missing, without the cell's .subckt, cut short, or without a device: each is an error naming it} -body {
    set d [testdir toolgates-spice]
    set r {}
    lappend r [list [catch {layout::SpiceCell $d/none.spice opamp7t} m] [string map [list $d D] $m]]
    foreach {name text} {
        empty ""
        other ".subckt other a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
        cut ".subckt opamp7t a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1\n"
        nodev ".subckt opamp7t a b\nC0 a b 1f\n.ends\n"
    } {
        lappend r [list [catch {layout::SpiceCell [put $d/$name.spice $text] opamp7t} m] [string map [list $d D] $m]]
    }
    join $r \n
} -result [join {
    {1 {extraction: magic wrote no D/none.spice}}
    {1 {extraction: D/empty.spice has no '.subckt opamp7t'}}
    {1 {extraction: D/other.spice has no '.subckt opamp7t'}}
    {1 {extraction: D/cut.spice is cut short ('.subckt opamp7t' without its .ends)}}
    {1 {extraction: D/nodev.spice has no device in '.subckt opamp7t'}}
} \n]

test extract-good {an extracted netlist with the cell's .subckt and its devices is read: the count of devices} -body {
    set d [testdir toolgates-spice-good]
    layout::SpiceCell [put $d/good.spice "* opamp7t\n.subckt opamp7t vdd vss out\nX0 vdd vss out vdd sky130_fd_pr__pfet_01v8 w=1 l=1\nX1 out vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\nC0 out vss 1f\n.ends\n"] opamp7t
} -result 2

# ext lines -- a synthetic .ext of opamp7t with the given device lines.
proc ext {lines} {
    return "timestamp 0\nversion 8.3\ntech sky130A\nstyle ngspice()\nscale 1000 1 500000\n[join $lines \n]\n"
}

test check-garbled {the layout check without its .ext or .mag, with an .ext without a device, or with a FET line it cannot read: each is an error naming the file} -body {
    set d [testdir toolgates-check]
    set r {}
    lappend r [list [catch {layout::check $d opamp7t} m] [string map [list $d D] $m]]
    put $d/opamp7t.ext [ext {}]
    lappend r [list [catch {layout::check $d opamp7t} m] [string map [list $d D] $m]]
    put $d/opamp7t.mag "magic\ntech sky130A\n<< end >>\n"
    lappend r [list [catch {layout::check $d opamp7t} m] [string map [list $d D] $m]]
    put $d/opamp7t.ext [ext {{device msubckt sky130_fd_pr__pfet_01v8 0 0 1 1 l=two w=400 "vdd" "inp" 400 0 "tail" 400 "n2" 400}}]
    lappend r [list [catch {layout::check $d opamp7t} m] [string map [list $d D] $m]]
    put $d/opamp7t.ext [ext {{device msubckt sky130_fd_pr__pfet_01v8 0 0 1 1 l=200 w=400 "vdd" "inp" 400 0}}]
    lappend r [list [catch {layout::check $d opamp7t} m] [string map [list $d D] $m]]
    join $r \n
} -result [join {
    {1 {layout check: no extraction D/opamp7t.ext (run the extraction first)}}
    {1 {layout check: no layout D/opamp7t.mag (run adpole layout opamp7t)}}
    {1 {layout check: the extraction D/opamp7t.ext holds no transistor ('device msubckt' line)}}
    {1 {layout check: line 6 of D/opamp7t.ext, a device, not read: 'device msubckt sky130_fd_pr__pfet_01v8 0 0 1 1 l=two w=400 "v'}}
    {1 {layout check: line 6 of D/opamp7t.ext, a device, has 2 terminals, not 4}}
} \n]

test check-good {the layout check reads a synthetic .ext of two FETs (neither gate on the pair's nets) and reports the pair as not found: a failure it names, not an error} -body {
    set d [testdir toolgates-check-good]
    put $d/opamp7t.mag "magic\ntech sky130A\n<< end >>\n"
    put $d/opamp7t.ext [ext {
        {device msubckt sky130_fd_pr__pfet_01v8 0 0 1 1 l=200 w=400 "vdd" "n1" 400 0 "vdd" 400 0,0 "n1" 400 0,0}
        {device msubckt sky130_fd_pr__nfet_01v8 400 0 401 1 l=200 w=400 "vss" "n1" 400 0 "vss" 400 0,0 "out" 400 0,0}
    }]
    list [llength [layout::Devices $d/opamp7t.ext]] [dict get [layout::check $d opamp7t] problems]
} -result {2 {{input pair not found (no devices with gates on inp and inn)}}}

test check-nomatched {the layout check of a cell whose block names no matched row (the monitor's contract has none) is a problem naming it, not a clean layout} -body {
    set d [testdir toolgates-check-nomatched]
    put $d/bod.mag "magic\ntech sky130A\n<< end >>\n"
    put $d/bod.ext [ext {
        {device msubckt sky130_fd_pr__pfet_01v8 0 0 1 1 l=200 w=400 "vdd" "n1" 400 0 "vdd" 400 0,0 "n1" 400 0,0}
    }]
    dict get [layout::check $d bod] problems
} -result {{bod names no matched row (its contract's matched): the layout check has nothing to check}}

# ---------------------------------------------------------------- pictures

test png-nopicture {the layout's picture with a KLayout that writes none and exits 0 fails naming the file, and leaves no picture} -body {
    set d [testdir toolgates-png]
    put $d/x.gds "placeholder"
    withenv [dict create PATH [case tool-klayout-nopicture]] {
        list [catch {layout::png $d/x.gds $d/layout.png} m] [string map [list $d D] $m] [glob -nocomplain -directory $d *.png]
    }
} -result {1 {layout picture: klayout wrote no D/layout.png.tmp.png: no output} {}}

test gnuplot-nopicture {a gnuplot that exits 0 without the picture fails naming it} -body {
    set d [testdir toolgates-gnuplot]
    withenv [dict create PATH [case tool-gnuplot-nopicture]] {
        list [catch {plot::gnuplot "set terminal pngcairo\nset output '$d/a.png.tmp'\nplot x" $d/a.png} m] [string map [list $d D] $m] [glob -nocomplain -directory $d *]
    }
} -result {1 {gnuplot failed: D/a.png: wrote no picture (D/a.png.tmp)} {}}

test gnuplot-hang {a gnuplot that sleeps past the watchdog (ADPOLE_WATCHDOG 2) fails the plot as killed, naming gnuplot; no picture} -body {
    set d [testdir toolgates-gnuplot-hang]
    withenv [dict create PATH [case tool-gnuplot-hang] ADPOLE_WATCHDOG 2] {
        set c [catch {plot::gnuplot "set terminal pngcairo\nset output '$d/a.png.tmp'\nplot x" $d/a.png} m]
    }
    list $c [string map [list $d D] $m] [glob -nocomplain -directory $d *.png]
} -match glob -result {1 {gnuplot (* D/a.png*) did not finish within the watchdog's 2 s and was killed: the check fails} {}}

test gnuplot-exit1 {the real gnuplot on a script with an error exits 1: the plot fails naming the picture and gnuplot's error} -body {
    set d [testdir toolgates-gnuplot-exit1]
    list [catch {plot::gnuplot "set terminal pngcairo\nset output '$d/a.png.tmp'\nplot no_such_function(x)" $d/a.png} m] [string map [list $d D] $m] [glob -nocomplain -directory $d *]
} -match glob -result {1 {gnuplot failed: D/a.png: exited with status 1: * undefined function: no_such_function} {}}

test gnuplot-notpng {a picture that is not a PNG (gnuplot's dumb terminal writing text) fails naming it} -body {
    set d [testdir toolgates-gnuplot-notpng]
    list [catch {plot::gnuplot "set terminal dumb\nset output '$d/a.png.tmp'\nplot x" $d/a.png} m] [string map [list $d D] $m] [glob -nocomplain -directory $d *]
} -match glob -result {1 {gnuplot failed: D/a.png: D/a.png.tmp is not a PNG picture (* bytes)} {}}

test plot-nodata {a plot whose data file is missing or empty cannot be drawn: an error naming it} -body {
    set d [testdir toolgates-plotdata]
    set spec [dict create name p kind lines data $d/none.dat title t xlabel x ylabel y curves {{1:2 {}}}]
    set r {}
    lappend r [list [catch {plot::draw $spec $d} m] [string map [list $d D] $m]]
    put $d/empty.dat ""
    lappend r [list [catch {plot::draw [dict replace $spec data $d/empty.dat] $d} m] [string map [list $d D] $m]]
    join $r \n
} -result [join {
    {1 {plot p: no data file D/none.dat}}
    {1 {plot p: the data file D/empty.dat is empty}}
} \n]

test plot-good {a plot of a good data file through the real gnuplot: the picture is a PNG, no .tmp left} -body {
    set d [testdir toolgates-plot-good]
    put $d/a.dat "1 2\n2 3\n3 5\n"
    set png [plot::draw [dict create name a kind lines data $d/a.dat title t xlabel x ylabel y curves {{1:2 {}}}] $d]
    list [file tail $png] [plot::IsPng $png] [lsort [glob -nocomplain -tails -directory $d *]]
} -result {a.png 1 {a.dat a.png}}

cleanupTests
