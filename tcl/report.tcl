# report.tcl -- figures.csv, datasheet.md and plots of a block's benches.

namespace eval report {
    namespace export figures_csv datasheet plots
}

# report::figures_csv checks path -- one line per row and condition.
proc report::figures_csv {checks path} {
    set s "figure,corner,temperature,vdd,brief,limit,predicted,measured,margin,pass\n"
    foreach c $checks {
        set line {}
        foreach k {row corner temp vdd brief limit predicted measured margin pass} {
            set v [dict get $c $k]
            if {$k eq "limit"} { set v "[expr {[dict get $c kind] eq "min" ? ">=" : "<="}]$v" }
            if {$k eq "pass" && [Known $c]} { set v "FAIL (known gap, issue [dict get $c known])" }
            if {[string is double -strict $v] && $k in {predicted measured margin}} {
                set v [format %.5g $v]
            }
            lappend line $v
        }
        append s [join $line ,]\n
    }
    util::write_atomic $path $s
}

# report::Known c -- 1 when a check is a miss listed in KNOWN_GAPS.md.
proc report::Known {c} {
    return [expr {[dict exists $c known] && [dict get $c known] ne ""}]
}

# report::Worst checks row -- the check with the least margin for a row: a
#   FAIL without a margin (a failed measurement, "no crossing") lies below
#   any number, the first such check wins; a check not measured (pending)
#   is none. "" when the row has no measured check.
proc report::Worst {checks row} {
    set w ""
    foreach c $checks {
        if {[dict get $c row] ne $row} { continue }
        if {[dict get $c margin] eq ""} {
            if {[dict get $c pass] ne "FAIL"} { continue }
            if {$w eq "" || [dict get $w margin] ne ""} { set w $c }
            continue
        }
        if {$w eq "" || ([dict get $w margin] ne "" && [dict get $c margin] < [dict get $w margin])} { set w $c }
    }
    return $w
}

# report::datasheet s checks runs path ?plots? ?note? -- the datasheet: one
#   table of brief figure, limit, prediction and measurement per condition,
#   worst case bold ('-' where the row's conditions do not judge it); the
#   agreement of prediction and simulation; plots.
proc report::datasheet {s checks runs path {plots {}} {note ""}} {
    set conds {}
    foreach r $runs {
        lappend conds "[dict get $r corner] [dict get $r temp]C [dict get $r vdd]V"
    }
    set md "# [dict get $s block]: datasheet\n\n"
    append md "Written by `adpole bench [dict get $s block]` from `[file tail [dict get $s path]]` and "
    append md "`sizes.tcl`. Measured figures are what ngspice printed on "
    append md "this run (a row of the layout: what Magic printed for the layout it drew from the same sizes); predictions are the sizing equations on the gm/ID tables at the same corner. "
    append md "Worst case in bold. $note\n\n"
    # Beside each row its bench's configuration and load, as the spec
    # sets them (the block's loads), or the bench's name.
    set loads [expr {[block::has [dict get $s block] loads] ? [block::call [dict get $s block] loads $s] : {}}]
    set tbl [Header $conds {} {worst pass} {{bench: configuration, load}}]
    set failed {}
    set pendrows {}
    foreach row [dict get $s rows] {
        set rd [spec::row $s $row]
        set kind [expr {[dict get $rd kind] eq "min" ? ">=" : "<="}]
        set pt [PredAt $checks $row tt [spec::param $s vdd]]
        set bn [dict get $rd bench]
        set load [expr {[dict exists $loads $bn] ? "$bn: [dict get $loads $bn]" : $bn}]
        append tbl "| $row | [dict get $rd unit] | [dict get $rd brief] | $kind[dict get $rd limit] | $load | [util::fmt $pt 4] |"
        set worst [Worst $checks $row]
        set allpass 1
        set allknown 1
        set pending 0
        foreach r $runs {
            if {![spec::judged $s $row $r]} { append tbl " - |"; continue }
            set c [Find $checks $row [dict get $r corner] [dict get $r temp] [dict get $r vdd]]
            set m [dict get $c measured]
            if {$m eq ""} { append tbl " pending |"; set pending 1; continue }
            set txt [util::fmt $m 4]
            if {$worst ne "" && $c eq $worst} { set txt "**$txt**" }
            if {[dict get $c pass] eq "FAIL"} {
                set allpass 0
                if {[Known $c]} { append txt " FAIL (known gap)" } else { append txt " FAIL"; set allknown 0 }
            }
            append tbl " $txt |"
        }
        # The worst figure and its condition (corner, temperature, supply);
        # a failed measurement by its text ("no crossing FAIL").
        set wtxt -
        if {$worst ne ""} {
            set wm [dict get $worst measured]
            set wtxt [expr {$wm eq "" ? "not measured" : [util::fmt $wm 4]}][expr {[dict get $worst margin] eq "" ? " FAIL" : ""}]
            append wtxt " ([dict get $worst corner] [dict get $worst temp]C [dict get $worst vdd]V)"
        }
        set ptxt [expr {$allpass ? ($pending ? "pending" : "pass") : ($allknown ? "FAIL (known gap)" : "FAIL")}]
        append tbl " $wtxt | $ptxt |\n"
        if {!$allpass} { lappend failed [expr {$allknown ? "$row (known gap)" : $row}] }
        if {$pending} { lappend pendrows $row }
    }
    append md [Verdict $failed $pendrows] $tbl
    set ag [bench::agreement $s $runs]
    if {[llength $ag]} {
        append md "\n## Prediction tolerances\n\nThe spec's agree lines: each row's prediction against ngspice wherever the line's conditions reach; past its tolerance, the run fails.\n\n"
        append md "| row | tolerance | conditions | worst error | at | predicted / measured there | pass |\n|---|---|---|---|---|---|---|\n"
        dict for {row a} [dict get $s agree] {
            set worst ""; set allpass 1
            foreach x $ag {
                if {[dict get $x row] ne $row} { continue }
                if {[dict get $x pass] eq "FAIL"} { set allpass 0 }
                if {![string is double -strict [dict get $x error]]} { if {[dict get $x pass] eq "FAIL"} { set worst $x }; continue }
                if {$worst eq "" || ([string is double -strict [dict get $worst error]] && [dict get $x error] > [dict get $worst error])} { set worst $x }
            }
            set cond [expr {[dict get $a conditions] eq "" ? "all" : [dict get $a conditions]}]
            if {$worst eq ""} { append md "| $row | [dict get $a tol] [dict get $a unit] | $cond | - | - | - | pending |\n"; continue }
            append md "| $row | [dict get $a tol] [dict get $a unit] | $cond | [util::fmt [dict get $worst error] 3] [dict get $a unit] | [dict get $worst corner] [dict get $worst temp]C [dict get $worst vdd]V | [util::fmt [dict get $worst predicted] 4] / [util::fmt [dict get $worst measured] 4] | [expr {$allpass ? "pass" : "FAIL"}] |\n"
        }
    }
    set name [dict get $s block]
    if {[block::has $name agreement]} {
        set ag [block::call $name agreement]
        set rows [dict get $ag rows]
        append md "\n## Prediction against simulation\n\n[dict get $ag note]\n\n"
        append md "| condition |[join [lmap k $rows { string cat " $k lecture / model / ngspice ([dict get [spec::row $s $k] unit])" }] { |}] |\n|---|[string repeat ---| [llength $rows]]\n"
        foreach r $runs {
            set row "| [dict get $r corner] [dict get $r temp]C [dict get $r vdd]V |"
            foreach k $rows {
                set c [Find $checks $k [dict get $r corner] [dict get $r temp] [dict get $r vdd]]
                set lec -
                if {[dict exists $r predicted detail lecture $k]} { set lec [util::fmt [dict get $r predicted detail lecture $k] 4] }
                append row " $lec / [util::fmt [dict get $c predicted] 4] / [util::fmt [dict get $c measured] 4] |"
            }
            append md $row\n
        }
    }
    if {[llength $plots]} {
        append md "\n## Plots (tt)\n\n"
        foreach p $plots {
            set name [file rootname [file tail $p]]
            append md "!\[$name\]([file tail $p])\n"
        }
    }
    util::write_atomic $path $md
}

# report::Verdict failed pending -- the datasheet's line above its table:
#   "Every limit holds over every condition." only when no row fails and
#   none is pending; else the rows that fail somewhere (failed: names, a
#   known gap's marked so) and those not measured on this run (pending:
#   not judged, which fails adpole bench unless KNOWN_GAPS.md lists the
#   row under 'Rows not judged', cli::Verdict).
proc report::Verdict {failed pending} {
    if {![llength $failed] && ![llength $pending]} {
        return "Every limit holds over every condition.\n\n"
    }
    set out ""
    if {[llength $failed]} {
        append out "Rows that fail at some condition: [join $failed {, }]. A miss reads FAIL; FAIL (known gap) "
        append out "marks a miss listed in KNOWN_GAPS.md with its reason and issue: it still fails "
        append out "its row. "
    } else {
        append out "No row fails where it was measured. "
    }
    if {[llength $pending]} {
        append out "Not measured on this run (pending): [join $pending {, }]; a row not judged fails the run unless KNOWN_GAPS.md lists it under 'Rows not judged'."
    }
    return "[string trimright $out]\n\n"
}

# report::Match checks row corner ?temp? ?vdd? -- the checks of a row at a
#   corner (and temperature, supply when given).
proc report::Match {checks row corner {temp ""} {vdd ""}} {
    set out {}
    foreach c $checks {
        if {[dict get $c row] ne $row || [dict get $c corner] ne $corner} { continue }
        if {$temp ne "" && [dict get $c temp] != $temp} { continue }
        if {$vdd ne "" && [dict get $c vdd] != $vdd} { continue }
        lappend out $c
    }
    return $out
}

proc report::Find {checks row corner temp vdd} {
    set m [Match $checks $row $corner $temp $vdd]
    if {[llength $m]} { return [lindex $m 0] }
    return [dict create measured "" predicted "" pass pending margin ""]
}

# report::PredAt checks row corner ?vdd? -- the prediction at the corner's
#   nominal condition: 27 C at the nominal supply vdd when run, else 27 C,
#   else the first (the supply was left out: the column showed 1.62 V's).
proc report::PredAt {checks row corner {vdd ""}} {
    set m [Match $checks $row $corner 27 $vdd]
    if {![llength $m]} { set m [Match $checks $row $corner 27] }
    if {![llength $m]} { set m [Match $checks $row $corner] }
    if {![llength $m]} { return "" }
    return [dict get [lindex $m 0] predicted]
}


# report::postlayout s pre post lay ?listed? -- the sign-off page: layout
#   figures, then each row's pre- and post-layout measurement per condition
#   (the extracted netlist in place of the schematic's) and its post-layout
#   verdict: FAIL where it misses, and where it is pending somewhere (not
#   judged) "not judged (listed in KNOWN_GAPS.md, issue N)" when listed
#   (row -> entry, spec::unjudged_for s signoff) holds it, else "not
#   judged: FAIL". Returns the markdown.
proc report::postlayout {s pre post lay {listed {}}} {
    set md "## Post-layout (extracted)\n\n"
    append md "Written by `adpole signoff [dict get $s block]`: the layout drawn by Magic from the sizes, checked, "
    append md "extracted with parasitic capacitance (Magic, coupling included; no wiring resistance), "
    append md "and the benches re-run on the extraction.\n\n"
    foreach line [layout::summary $lay $s] { append md "- $line\n" }
    set conds {}
    foreach c $post { lappend conds [list [dict get $c corner] [dict get $c temp] [dict get $c vdd]] }
    set conds [lsort -unique $conds]
    append md \n[Header [lmap c $conds { join $c { } }] " pre / post" {{post pass}}]
    foreach row [dict get $s rows] {
        set rd [spec::row $s $row]
        set kind [expr {[dict get $rd kind] eq "min" ? ">=" : "<="}]
        append md "| $row | [dict get $rd unit] | [dict get $rd brief] | $kind[dict get $rd limit] | [util::fmt [PredAt $post $row tt [spec::param $s vdd]] 4] |"
        set ok pass
        set pend 0
        foreach c $conds {
            lassign $c corner temp vdd
            set a [Find $pre $row $corner $temp $vdd]
            set b [Find $post $row $corner $temp $vdd]
            # A condition the row's conditions column leaves out: no check.
            if {![dict exists $b row]} { append md " - |"; continue }
            set txt "[util::fmt [dict get $a measured] 4] / [util::fmt [dict get $b measured] 4]"
            if {[dict get $b pass] eq "FAIL"} { append txt " FAIL"; set ok FAIL }
            if {[dict get $b pass] eq "pending"} { set pend 1 }
            append md " $txt |"
        }
        if {$pend} { set ok [expr {$ok eq "FAIL" ? "FAIL; " : ""}][NotJudged $listed $row] }
        append md " $ok |\n"
    }
    return $md
}

# report::section path marker text -- put text into a markdown file between
#   <!-- marker --> and <!-- /marker --> (replacing what was there, or
#   appended at the end).
proc report::section {path marker text} {
    set old ""
    if {[file exists $path]} { set f [open $path]; set old [read $f]; close $f }
    set open "<!-- $marker -->"
    set close "<!-- /$marker -->"
    set block "$open\n$text\n$close\n"
    set i [string first $open $old]
    set j [string first $close $old]
    if {$i >= 0 && $j > $i} {
        set new [string replace $old $i [expr {$j + [string length $close]}] [string trimright $block \n]]
    } else {
        set new "[string trimright $old \n]\n\n$block"
    }
    util::write_atomic $path $new
}

# report::process s stats n seed -- the process Monte Carlo table.
proc report::process {s stats n seed} {
    set md "# [dict get $s block]: process Monte Carlo\n\n"
    append md "$n samples of the kit's `mc` library (global process variation), seeds [expr {$seed + 1}] to [expr {$seed + $n}], "
    append md "27 C, [spec::param $s vdd] V; every bench but the mismatch one. Written by `adpole bench [dict get $s block] --process $n`.\n\n"
    append md "| row | unit | brief | limit | mean | sigma | min | max | fails |\n|---|---|---|---|---|---|---|---|---|\n"
    dict for {row v} $stats {
        set rd [spec::row $s $row]
        set kind [expr {[dict get $rd kind] eq "min" ? ">=" : "<="}]
        append md "| $row | [dict get $rd unit] | [dict get $rd brief] | $kind[dict get $rd limit] |"
        foreach k {mean sigma min max} {
            set x [dict get $v $k]
            append md " [expr {$x eq "" ? "-" : [util::fmt $x 4]}] |"
        }
        append md " [dict get $v fails] of [dict get $v n][expr {[dict get $v failed] ? " ([dict get $v failed] failed measurements)" : ""}] |\n"
    }
    set out [ProcessLeftOut $s $stats]
    if {[llength $out]} {
        append md "\nNot in this table: [join [lmap {row why} $out { string cat "$row ($why)" }] {; }].\n"
    }
    return $md
}

# report::ProcessLeftOut s stats -- the rows the process Monte Carlo's
#   table (stats: bench::stats) leaves out, each with why: {row why ...}.
#   A row of the mismatch bench has its own Monte Carlo in the table of
#   figures, and the layout's area does not change with a process sample;
#   any other row left out was not measured ("not measured": a failure of
#   the process verdict, see cli::bench).
proc report::ProcessLeftOut {s stats} {
    set benches [block::call [dict get $s block] benches]
    set out {}
    foreach row [dict get $s rows] {
        if {[dict exists $stats $row]} { continue }
        set b [dict get $s row,$row bench]
        if {[dict exists $benches $b library] && [dict get $benches $b library] eq "mismatch"} {
            lappend out $row "its bench $b is the mismatch Monte Carlo, in the table of figures"
        } elseif {$b eq "layout"} {
            lappend out $row "the layout's figure, which a process sample does not change"
        } else {
            lappend out $row "not measured"
        }
    }
    return $out
}


# report::Header conds suffix tail ?lead? -- a table head: row, unit, brief,
#   limit, the lead columns, prediction, one column per condition (with
#   suffix), then the tail columns.
proc report::Header {conds suffix tail {lead {}}} {
    set cols [list row unit brief limit {*}$lead "predicted (tt 27C, nominal supply)"]
    foreach c $conds { lappend cols $c$suffix }
    lappend cols {*}$tail
    return "| [join $cols { | }] |\n|[string repeat ---| [llength $cols]]\n"
}

# report::worst s pred worst ?listed? -- the table 'adpole size' prints for
#   a design sized over the operating range: row, unit, brief figure,
#   limit, the prediction at the design corner, the worst prediction over
#   the row's conditions and where, its margin and verdict (FAIL, or FAIL
#   (known gap) for a miss listed in KNOWN_GAPS.md). worst: row -> {value
#   corner temp vdd pass known}. A row worst does not hold ("not
#   predicted") or predicted as [block::nomodel] ("no model") is not
#   judged: its verdict reads "not judged (listed in KNOWN_GAPS.md, issue
#   N)" when listed (row -> entry, spec::unjudged_for s size), else
#   "not judged: FAIL". Returns {text fails unjudged}: fails, the rows that
#   miss and are not known gaps; unjudged, row -> what (not predicted, no
#   model) for every row not judged, listed or not (cli::NotJudged judges
#   the list).
proc report::worst {s pred worst {listed {}}} {
    set lines {}
    set hdr [format "%-11s %-8s %7s %8s %10s %10s  %-16s %8s  %s" row unit brief limit design worst "worst at" margin verdict]
    lappend lines $hdr [string repeat - [string length $hdr]]
    set fails {}
    set unjudged {}
    foreach name [dict get $s rows] {
        set row [spec::row $s $name]
        set kind [expr {[dict get $row kind] eq "min" ? ">=" : "<="}]
        set p [expr {[dict exists $pred $name] ? [dict get $pred $name] : ""}]
        if {![dict exists $worst $name] || $p eq [block::nomodel]} {
            set what [expr {$p eq [block::nomodel] ? "no model" : "not predicted"}]
            dict set unjudged $name $what
            lappend lines [format "%-11s %-8s %7s %8s %10s %10s  %-16s %8s  %s" $name [dict get $row unit] \
                [dict get $row brief] $kind[dict get $row limit] [util::fmt $p 4] - - - \
                "$what: [NotJudged $listed $name]"]
            continue
        }
        set w [dict get $worst $name]
        set v [dict get $w value]
        set verdict pass
        if {![dict get $w pass]} {
            if {[dict get $w known]} { set verdict "FAIL (known gap)" } else { set verdict FAIL; lappend fails $name }
        }
        lappend lines [format "%-11s %-8s %7s %8s %10s %10s  %-16s %8s  %s" $name [dict get $row unit] \
            [dict get $row brief] $kind[dict get $row limit] [util::fmt $p 4] [util::fmt $v 4] \
            "[dict get $w corner] [dict get $w temp]C [dict get $w vdd]V" [util::fmt [spec::margin $row $v] 3] $verdict]
    }
    return [list [join $lines \n] $fails $unjudged]
}

# report::NotJudged listed row -- the verdict of a row not judged: "not
#   judged (listed in KNOWN_GAPS.md, issue N)" when listed (row -> entry)
#   holds it, else "not judged: FAIL".
proc report::NotJudged {listed row} {
    if {[dict exists $listed $row]} {
        return "not judged (listed in KNOWN_GAPS.md, issue [dict get $listed $row issue])"
    }
    return "not judged: FAIL"
}

# report::prediction s pred ?listed? -- the table 'adpole size' prints for a
#   design predicted at its design corner: row, unit, brief figure, limit,
#   predicted, margin; FAILS on a predicted miss or a figure that is not a
#   number. A row pred does not hold ("not predicted") or predicts as
#   [block::nomodel] ("no model") is not judged, marked as report::worst
#   marks it (listed: row -> entry). Returns {text fails unjudged}, as
#   report::worst.
proc report::prediction {s pred {listed {}}} {
    set lines {}
    set hdr [format "%-13s %-9s %8s %8s %10s %9s" row unit brief limit predicted margin]
    lappend lines $hdr [string repeat - [string length $hdr]]
    set fails {}
    set unjudged {}
    foreach name [dict get $s rows] {
        set row [spec::row $s $name]
        set v [expr {[dict exists $pred $name] ? [dict get $pred $name] : ""}]
        set kind [expr {[dict get $row kind] eq "min" ? ">=" : "<="}]
        set ok [string is double -strict $v]
        set line [format "%-13s %-9s %8s %8s %10s %9s" $name [dict get $row unit] \
            [dict get $row brief] "$kind[dict get $row limit]" [util::fmt $v 4] \
            [expr {$ok ? [util::fmt [spec::margin $row $v] 3] : "-"}]]
        if {![dict exists $pred $name] || $v eq [block::nomodel]} {
            set what [expr {$v eq [block::nomodel] ? "no model" : "not predicted"}]
            dict set unjudged $name $what
            append line "  $what: [NotJudged $listed $name]"
        } elseif {![spec::pass $row $v]} {
            append line [expr {$ok ? "  FAILS" : "  FAILS (no figure)"}]
            lappend fails $name
        }
        lappend lines $line
    }
    return [list [join $lines \n] $fails $unjudged]
}
