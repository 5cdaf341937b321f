# spec.tcl -- spec tables: the datasheet and the test plan of a block.
#
# A spec file is line-oriented; each line is a Tcl list, '#' starts a comment:
#   block NAME
#   param NAME VALUE UNIT {description}            conditions of the block
#   choice NAME VALUE {description}                a designer's choices
#   operating {corners {...} temps {...} vdd {...}}  the full form
#   short {corners {...} temps {...} vdd {...}}      what CI runs
#   row NAME BRIEF LIMIT UNIT KIND BENCH {CONDITIONS} {REASON}
#   agree ROW TOL UNIT {CONDITIONS} {REASON}       a prediction tolerance
#   gapconds {{corner temp vdd} ...}               CI's conditions inside the known gaps
# KIND is min (measured >= limit) or max (measured <= limit). BENCH is the
# block's bench that measures the row. CONDITIONS say where the row is
# judged: 'all' (every condition of the form run), 'layout' (every
# condition, measured on the layout by the sign-off), or a dict narrowing
# the form, e.g. {corners {tt ss} temps {27} vdd {1.8}}. BRIEF is the
# brief's figure ('-' for rows the brief does not give). REASON says why the
# limit is what it is; a revision of the brief's figure must say it here.
# Every limit holds over the whole operating range. A figure not yet met is
# listed in KNOWN_GAPS.md at the top (spec::gaps), still simulated and shown
# as FAIL (known gap).
# An agree line is a tolerance on the prediction of a row against ngspice,
# enforced by 'adpole bench' wherever its conditions column reaches: UNIT %
# is relative (|predicted / measured - 1| * 100), any other unit must be the
# row's and is absolute (|predicted - measured|). gapconds names the
# conditions CI simulates beside the short form, at least one inside each of
# the block's known gaps, so that a gap that no longer misses fails CI.

namespace eval spec {
    namespace export read row rows param choice pass margin
}

# spec::read path -- parse a spec file; returns a dict:
#   block, params {name {value unit desc}}, choices {name value},
#   operating, short, rows (ordered list of names), row,<name> dicts, gaps
#   (the known-gaps file, KNOWN_GAPS.md at the top). The gaps are the
#   committed designs' measured misses: the benches mark them on a block's
#   committed sizes only (cli::bench), and sizing never reads them (every
#   row is sized for at every condition, whatever the spec's path).
proc spec::read {path} {
    if {![file readable $path]} { util::die "$path: cannot read spec file" BADSPEC }
    set f [open $path r]
    set text [::read $f]
    close $f
    set s [dict create path $path block "" blockline 0 params {} choices {} choiceline {} \
        operating {} short {} rows {} agree {} gapconds {} \
        gaps [file join [util::root] KNOWN_GAPS.md]]
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![info complete $line] || [catch {llength $line}]} {
            util::die "$path:$n: unbalanced braces or quotes" BADSPEC
        }
        set args [lassign $line kw]
        switch -- $kw {
            block {
                Want $path $n $line 1
                dict set s block [lindex $args 0]
                dict set s blockline $n
            }
            param {
                if {[llength $args] < 3} { util::die "$path:$n: param needs NAME VALUE UNIT" BADSPEC }
                lassign $args name value unit desc
                Number $path $n $name $value
                dict set s params $name [list $value $unit $desc]
            }
            choice {
                if {[llength $args] < 2} { util::die "$path:$n: choice needs NAME VALUE" BADSPEC }
                dict set s choices [lindex $args 0] [lindex $args 1]
                dict set s choicewhy [lindex $args 0] [lindex $args 2]
                dict set s choiceline [lindex $args 0] $n
            }
            operating - short {
                Want $path $n $line 1
                set form [lindex $args 0]
                if {[catch {dict size $form}]} { util::die "$path:$n: '$kw' is not a dict of corners, temps and vdd" BADSPEC }
                dict for {k v} $form {
                    if {$k ni {corners temps vdd}} { util::die "$path:$n: '$kw': unknown key '$k' (corners, temps, vdd)" BADSPEC }
                    if {[catch {llength $v} vn] || $vn == 0} { util::die "$path:$n: '$kw': $k is empty" BADSPEC }
                    if {$k ne "corners"} {
                        foreach x $v { Number $path $n "$kw $k" $x }
                    }
                }
                dict set s $kw $form
                dict set s ${kw}line $n
            }
            row {
                Want $path $n $line 8
                lassign $args name brief limit unit kind bench cond reason
                if {$brief ne "-"} { Number $path $n "$name brief figure" $brief }
                Number $path $n "$name limit" $limit
                if {$kind ni {min max}} {
                    util::die "$path:$n: row $name: kind must be min or max, not '$kind'" BADSPEC
                }
                if {$brief ne "-" && $limit != $brief && [string trim $reason] eq ""} {
                    util::die "$path:$n: row $name: a limit that differs from the brief needs a reason" BADSPEC
                }
                set cond [Conditions $path $n $name $cond]
                if {$name in [dict get $s rows]} {
                    util::die "$path:$n: row $name given twice" BADSPEC
                }
                dict lappend s rows $name
                dict set s row,$name [dict create name $name brief $brief limit $limit \
                    unit $unit kind $kind bench $bench conditions $cond reason $reason line $n]
            }
            agree {
                Want $path $n $line 5
                lassign $args name tol unit cond reason
                Number $path $n "agree $name tolerance" $tol
                if {$tol <= 0} { util::die "$path:$n: agree $name: the tolerance must be above 0" BADSPEC }
                if {[dict exists $s agree $name]} { util::die "$path:$n: agree $name given twice" BADSPEC }
                dict set s agree $name [dict create row $name tol $tol unit $unit \
                    conditions [Conditions $path $n "agree $name" $cond] reason $reason line $n]
            }
            gapconds {
                Want $path $n $line 1
                if {[catch {llength [lindex $args 0]}]} { util::die "$path:$n: gapconds: not a list of 'corner temp vdd'" BADSPEC }
                foreach c [lindex $args 0] {
                    if {[catch {llength $c} cn] || $cn != 3 || ![util::finite [lindex $c 1]] || ![util::finite [lindex $c 2]]} {
                        util::die "$path:$n: gapconds: '$c' is not 'corner temp vdd'" BADSPEC
                    }
                }
                dict set s gapconds [lindex $args 0]
                dict set s gapline $n
            }
            default {
                util::die "$path:$n: unknown keyword '$kw'" BADSPEC
            }
        }
    }
    if {[dict get $s block] eq ""} { util::die "$path: no 'block' line" BADSPEC }
    foreach kw {operating short} {
        if {![llength [dict get $s $kw]]} { util::die "$path: no '$kw' line" BADSPEC }
        foreach k {corners temps vdd} {
            if {![dict exists $s $kw $k]} { util::die "$path: '$kw' needs $k" BADSPEC }
        }
    }
    dict for {name a} [dict get $s agree] {
        set where "$path:[dict get $a line]: agree $name"
        if {$name ni [dict get $s rows]} { util::die "$where: no row '$name'" BADSPEC }
        set ru [dict get $s row,$name unit]
        if {[dict get $a unit] ni [list % $ru]} {
            util::die "$where: unit '[dict get $a unit]' is neither % nor the row's ($ru)" BADSPEC
        }
    }
    block::check_spec $s
    return $s
}

# spec::Conditions path n row cond -- a row's conditions column: {} for
#   every condition (all, layout), or a dict narrowing corners, temps, vdd.
proc spec::Conditions {path n row cond} {
    if {$cond in {all layout}} { return {} }
    if {[llength $cond] % 2 == 0 && [llength $cond] > 0} {
        set ok 1
        dict for {k v} $cond { if {$k ni {corners temps vdd} || ![llength $v]} { set ok 0 } }
        if {$ok} { return $cond }
    }
    util::die "$path:$n: row $row: conditions '$cond' are not all, layout or {corners {...} temps {...} vdd {...}}" BADSPEC
}

# spec::judged s row run -- 1 when the row is judged at the run's condition
#   (its conditions column).
proc spec::judged {s row run} {
    return [within [dict get $s row,$row conditions] $run]
}

# spec::within cond run -- 1 when the run's corner, temp and vdd lie inside
#   a conditions dict ({} is everywhere).
proc spec::within {cond run} {
    foreach {k rk} {corners corner temps temp vdd vdd} {
        if {![dict exists $cond $k]} { continue }
        set v [dict get $run $rk]
        set hit 0
        foreach x [dict get $cond $k] {
            if {$x eq $v || ([string is double -strict $x] && [string is double -strict $v] && $x == $v)} { set hit 1 }
        }
        if {!$hit} { return 0 }
    }
    return 1
}

proc spec::Want {path n line count} {
    if {[llength $line] - 1 != $count} {
        util::die "$path:$n: '[lindex $line 0]' needs $count fields, found [expr {[llength $line] - 1}]" BADSPEC
    }
}

# spec::Number path n what value -- an error naming the file and line
#   unless value is a finite number (inf, nan and numbers past the
#   doubles' range, which Tcl reads as inf, are not: an infinite limit
#   would pass every figure).
proc spec::Number {path n what value} {
    if {![util::finite $value]} {
        util::die "$path:$n: $what: '$value' is not [expr {[string is double -strict $value] ? "a finite number" : "a number"}]" BADSPEC
    }
}

# spec::row s name -- a row's dict; a missing row is an error naming the file.
proc spec::row {s name} {
    if {![dict exists $s row,$name]} {
        util::die "[dict get $s path]: missing row '$name'" BADSPEC
    }
    return [dict get $s row,$name]
}

# spec::limit s name -- a row's limit.
proc spec::limit {s name} { return [dict get [row $s $name] limit] }

# spec::param s name -- a param's value; missing is an error.
proc spec::param {s name} {
    if {![dict exists $s params $name]} {
        util::die "[dict get $s path]: missing param '$name'" BADSPEC
    }
    return [lindex [dict get $s params $name] 0]
}

# spec::choice s name ?default? -- a choice's value.
proc spec::choice {s name args} {
    if {[dict exists $s choices $name]} { return [dict get $s choices $name] }
    if {[llength $args]} { return [lindex $args 0] }
    util::die "[dict get $s path]: missing choice '$name'" BADSPEC
}

# spec::choice_reason s name -- the reason the spec gives beside a choice
#   ("" when it gives none or has no such choice).
proc spec::choice_reason {s name} {
    if {[dict exists $s choicewhy $name]} { return [dict get $s choicewhy $name] }
    return ""
}

# spec::require s names -- error naming the first missing row.
proc spec::require {s names} {
    foreach n $names { row $s $n }
}

# spec::gaps s -- the known gaps of the spec's block: the rows of the table
#   under '## Figures not met' in its gaps file (KNOWN_GAPS.md: block | row |
#   condition | measured | limit | why | issue), as dicts {row cond why
#   issue line}. condition is 'corner temp vdd', each a glob pattern
#   ('* 125 *'). A row the spec does not have, a condition that is not
#   three words or a gap without a reason or an issue is an error naming
#   the file and line.
proc spec::gaps {s} {
    set path [dict get $s gaps]
    # "" is no gaps file (another design's benches: its misses are plain
    # misses); a gaps file named that is not there is an error (GapTable).
    if {$path eq ""} { return {} }
    set out {}
    foreach {n cells} [GapTable $path "Figures not met" 7 "block, row, condition, measured, limit, why, issue"] {
        lassign $cells block row cond - - why issue
        if {$block ne [dict get $s block]} { continue }
        if {$row ni [dict get $s rows]} { util::die "$path:$n: block $block has no row '$row'" BADGAPS }
        if {[catch {llength $cond} cn] || $cn != 3} { util::die "$path:$n: condition '$cond' is not 'corner temp vdd'" BADGAPS }
        if {$why eq "" || ![regexp {^#?\d+$} $issue]} { util::die "$path:$n: a gap needs its reason and its issue number" BADGAPS }
        lappend out [dict create row $row cond $cond why $why issue [string trimleft $issue #] line $n]
    }
    return $out
}

# spec::unjudged s -- the rows of the spec's block that a verdict does not
#   judge, as KNOWN_GAPS.md lists them under '## Rows not judged' (block |
#   row | verdict | reason | issue): dicts {row verdict why issue line}.
#   verdict is size (the block's model: adpole size and adpole predict),
#   bench (adpole bench) or signoff (the post-layout benches: adpole
#   signoff and pex). A row a verdict leaves unjudged (not predicted, no
#   model, pending) fails that verdict unless it is listed here for it,
#   and a listed row the verdict judges fails it too (the line is stale).
#   The file: the spec's gaps file, or KNOWN_GAPS.md at the top when that
#   is "" (adpole bench on a design other than the committed one: its
#   misses are not known gaps, but a row the tool cannot judge is not
#   judged whatever the design). A file without the section, an entry
#   with another number of cells, a verdict other than the three, an
#   entry without its block, row, reason or issue number, a row the spec
#   does not have (its own block's entries; another block's are left
#   out, as spec::gaps leaves them: a name that is no block's lists
#   nothing, so its rows still fail) or a row listed twice for one
#   verdict is an error naming the file and line.
proc spec::unjudged {s} {
    set path [dict get $s gaps]
    if {$path eq ""} { set path [file join [util::root] KNOWN_GAPS.md] }
    set out {}
    set seen {}
    foreach {n cells} [GapTable $path "Rows not judged" 5 "block, row, verdict, reason, issue"] {
        lassign $cells block row verdict why issue
        if {$verdict ni {size bench signoff}} {
            util::die "$path:$n: verdict '$verdict' is not size, bench or signoff" BADGAPS
        }
        if {$block eq "" || $row eq "" || $why eq "" || ![regexp {^#?\d+$} $issue]} {
            util::die "$path:$n: a row not judged needs its block, its row, its reason and its issue number" BADGAPS
        }
        if {$block ne [dict get $s block]} { continue }
        if {$row ni [dict get $s rows]} { util::die "$path:$n: block $block has no row '$row'" BADGAPS }
        if {[dict exists $seen $row,$verdict]} {
            util::die "$path:$n: row $row is listed for $verdict twice (line [dict get $seen $row,$verdict])" BADGAPS
        }
        dict set seen $row,$verdict $n
        lappend out [dict create row $row verdict $verdict why $why issue [string trimleft $issue #] line $n]
    }
    return $out
}

# spec::unjudged_for s verdict -- spec::unjudged's entries of one verdict:
#   a dict row -> entry.
proc spec::unjudged_for {s verdict} {
    set out {}
    foreach e [unjudged $s] {
        if {[dict get $e verdict] eq $verdict} { dict set out [dict get $e row] $e }
    }
    return $out
}

# spec::unbuilt path -- the entries under '## Not built yet' in a gaps file
#   (KNOWN_GAPS.md: kind | block | item | what is missing | issue): every
#   block, bench, check or fault of the brief that is not built yet, as
#   dicts {kind block item missing issue line}. kind is block, layout,
#   extraction, check, bench or fault. A malformed entry is an error naming
#   the file and line.
proc spec::unbuilt {path} {
    set out {}
    foreach {n cells} [GapTable $path "Not built yet" 5 "kind, block, item, what is missing, issue"] {
        lassign $cells kind block item missing issue
        if {$kind ni {block layout extraction check bench fault}} {
            util::die "$path:$n: kind '$kind' is not block, layout, extraction, check, bench or fault" BADGAPS
        }
        if {$block eq "" || $item eq "" || $missing eq "" || ![regexp {^#?\d+$} $issue]} {
            util::die "$path:$n: an entry needs its block, item, what is missing and its issue number" BADGAPS
        }
        lappend out [dict create kind $kind block $block item $item missing $missing \
            issue [string trimleft $issue #] line $n]
    }
    return $out
}

# spec::suite_gaps path -- the entries under '## Suite specs not met' in a
#   gaps file (KNOWN_GAPS.md: spec | form | outcome | figures | issue): the
#   suite's specs (tests/cases/specs) that are neither sized to pass every
#   row nor refused only on rows with a proof, over a form (short: CI's
#   sizing, the spec's short form; full: make regress, sized and benched
#   in ngspice over the whole range), as dicts {spec form outcome figures
#   issue line}. A malformed entry is an error naming the file and line.
proc spec::suite_gaps {path} {
    set out {}
    foreach {n cells} [GapTable $path "Suite specs not met" 5 "spec, form, outcome, figures, issue"] {
        lassign $cells name form outcome figures issue
        if {$form ni {short full}} { util::die "$path:$n: form '$form' is not short or full" BADGAPS }
        if {$name eq "" || $outcome eq "" || $figures eq "" || ![regexp {^#?\d+$} $issue]} {
            util::die "$path:$n: an entry needs its spec, outcome, figures and issue number" BADGAPS
        }
        lappend out [dict create spec $name form $form outcome $outcome figures $figures \
            issue [string trimleft $issue #] line $n]
    }
    return $out
}

# spec::failing_tests path -- the entries under '## Tests that fail' in a
#   gaps file (KNOWN_GAPS.md: file | test | what fails | issue): test cases
#   that fail and stay in, each listed with what fails and the issue that
#   carries it, as dicts {file test what issue line}. tests/all.tcl counts
#   such a failure apart (it does not fail the run) and fails the run when
#   a listed test passes or is not run. A malformed entry is an error
#   naming the file and line.
proc spec::failing_tests {path} {
    set out {}
    foreach {n cells} [GapTable $path "Tests that fail" 4 "file, test, what fails, issue"] {
        lassign $cells file test what issue
        if {![regexp {^[A-Za-z0-9_]+\.test$} $file] || ![regexp {^[A-Za-z0-9_.-]+$} $test] || $what eq "" || ![regexp {^#?\d+$} $issue]} {
            util::die "$path:$n: an entry needs a test file, a test name, what fails and an issue number" BADGAPS
        }
        lappend out [dict create file $file test $test what $what issue [string trimleft $issue #] line $n]
    }
    return $out
}

# spec::GapTable path heading ncells what -- {line cells ...} of the table
#   under '## heading' of a gaps file (its header and rule lines left out).
#   what names the cells, ', ' between them: the table's header line must
#   be those names, with its rule line after it. A file that cannot be
#   read, without that section, with a table whose header is not those
#   names (a missing header would make the first entry a header), a line
#   of the table that does not end in '|', or an entry with another number
#   of cells, is an error naming the file and line.
proc spec::GapTable {path heading ncells what} {
    if {![file readable $path]} { util::die "$path: cannot read the gaps file" BADGAPS }
    set f [open $path]; set text [::read $f]; close $f
    set names [split [string map {", " \x1f} $what] \x1f]
    set out {}
    set in 0; set seen 0; set n 0; set state none
    foreach line [split $text \n] {
        incr n
        if {[regexp {^##\s+(.*?)\s*$} $line - h]} {
            set in [expr {$h eq $heading}]
            if {$in} { set seen 1; set state head }
            continue
        }
        if {!$in || ![string match |* [string trim $line]]} { continue }
        if {![regexp {^\s*\|(.*)\|\s*$} $line - body]} {
            util::die "$path:$n: a line of the '$heading' table that does not end in '|'" BADGAPS
        }
        set cells [lmap c [split $body |] { string trim $c }]
        switch -- $state {
            head {
                if {$cells ne $names} {
                    util::die "$path:$n: the '$heading' table's header is '[join $cells { | }]', not '[join $names { | }]' (a table without its header?)" BADGAPS
                }
                set state rule
                continue
            }
            rule {
                if {![regexp {^:?-+:?$} [lindex $cells 0]]} {
                    util::die "$path:$n: the '$heading' table's header needs its rule line (|---|) after it" BADGAPS
                }
                set state rows
                continue
            }
        }
        if {[llength $cells] != $ncells} { util::die "$path:$n: an entry of '$heading' needs $ncells cells ($what)" BADGAPS }
        lappend out $n $cells
    }
    if {!$seen} { util::die "$path: no '## $heading' section" BADGAPS }
    if {$state eq "head"} { util::die "$path: the '## $heading' section has no table (its header line '| [join $names { | }] |')" BADGAPS }
    return $out
}

# spec::gap_matches gap check -- 1 if the gap's condition covers the check's
#   (or run's) corner, temperature and supply.
proc spec::gap_matches {gap c} {
    foreach pat [dict get $gap cond] k {corner temp vdd} {
        set v [dict get $c $k]
        if {![string match $pat $v] && !([string is double -strict $pat] && [string is double -strict $v] && $pat == $v)} {
            return 0
        }
    }
    return 1
}

# spec::pass row value -- 1 if value meets the row's limit.
proc spec::pass {row value} {
    if {![string is double -strict $value]} { return 0 }
    if {[dict get $row kind] eq "min"} {
        return [expr {$value >= [dict get $row limit]}]
    }
    return [expr {$value <= [dict get $row limit]}]
}

# spec::margin row value -- signed margin in the row's unit (positive passes).
proc spec::margin {row value} {
    if {[dict get $row kind] eq "min"} {
        return [expr {$value - [dict get $row limit]}]
    }
    return [expr {[dict get $row limit] - $value}]
}
