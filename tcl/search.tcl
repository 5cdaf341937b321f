# search.tcl -- a block's sizing judged by its own prediction at every
# condition of its operating range (no condition is exempt, whatever
# KNOWN_GAPS.md says): goals, shortfalls, the verdict over the range
# (judge), and the predictions of designs at conditions in workers (Eval).
# A block's sizing procedure uses them (its designer's procedure).
#
# Shortfalls are in natural-log units: a ratio for figures that scale, a
# difference for dB (8.686 dB a neper), degrees (10 deg a unit) and volts
# (0.2 V a unit); positive misses, zero meets.

namespace eval search {
    namespace export goal shortfall judge
    # Predictions of the running search: {design condition model} ->
    # {code result errorcode}, for the predict command cachefor (see Eval).
    variable cache
    array set cache {}
    variable cachefor
}

# search::goal kind target unit -- a goal {kind target unit}.
proc search::goal {kind target unit} { return [list $kind $target $unit] }

# search::shortfall goal v -- how far v falls short of goal (see above):
#   positive a miss, <= 0 met. A value that is not a number misses by 5.
proc search::shortfall {goal v} {
    lassign $goal kind t unit
    if {![string is double -strict $v]} { return 5.0 }
    switch -- $unit {
        dB      { set d [expr {($t - $v) / 8.686}] }
        deg     { set d [expr {($t - $v) / 10.0}] }
        V       { set d [expr {($t - $v) / 0.2}] }
        default {
            if {$t > 0 && $v > 0} {
                set d [expr {log(double($t) / $v)}]
            } elseif {$t > 0} {
                set d [expr {$kind eq "min" ? 5.0 : -5.0}]
            } else {
                set d [expr {$t - $v}]
            }
        }
    }
    return [expr {$kind eq "min" ? $d : -$d}]
}

# search::judge goals preds ?omit? -- the worst shortfall of a design over
#   its predictions (list of {cond pred}; pred a row -> value dict, or
#   {error msg} when the design has no operating point there). Returns a
#   dict: phi (the worst shortfall of the rows not in omit), off (the sum
#   of the worst shortfalls of the rows in omit, each at least 0), worst
#   (row -> {value sh corner temp vdd}) and cond (the condition of phi).
proc search::judge {goals preds {omit {}}} {
    set worst {}
    foreach cp $preds {
        lassign $cp cond pred
        lassign $cond corner temp vdd
        if {[lindex $pred 0] eq "error"} {
            # No operating point: every row misses there.
            dict for {row g} $goals {
                if {![dict exists $g conds] || $cond in [dict get $g conds]} {
                    Worse worst $row [dict create value [lindex $pred 1] sh 5.0 corner $corner temp $temp vdd $vdd]
                }
            }
            continue
        }
        dict for {row g} $goals {
            if {[dict exists $g conds] && $cond ni [dict get $g conds]} { continue }
            if {![dict exists $pred $row]} { continue }
            set v [dict get $pred $row]
            set sh [shortfall [dict get $g goal] $v]
            if {[dict exists $g weight]} { set sh [expr {$sh * [dict get $g weight]}] }
            Worse worst $row [dict create value $v sh $sh corner $corner temp $temp vdd $vdd]
        }
    }
    return [Rejudge [dict create worst $worst] $omit]
}

proc search::Worse {var row w} {
    upvar 1 $var worst
    if {![dict exists $worst $row] || [dict get $w sh] > [dict get $worst $row sh]} {
        dict set worst $row $w
    }
}

# search::Rejudge e omit -- judge's dict recomputed from its worst
#   entries with another set of rows set aside.
proc search::Rejudge {e omit} {
    set phi -Inf; set off 0.0; set at {}
    dict for {row w} [dict get $e worst] {
        set sh [dict get $w sh]
        if {$row in $omit} {
            set off [expr {$off + max(0.0, $sh)}]
        } elseif {$sh > $phi} {
            set phi $sh; set at [list $row [dict get $w corner] [dict get $w temp] [dict get $w vdd]]
        }
    }
    if {$phi eq "-Inf"} { set phi -5.0 }
    dict set e phi $phi; dict set e off $off; dict set e at $at
    return $e
}

# search::Eval ctx designs conds ?full? ?omit? -- judge every design (sizes)
#   over conds by the full model (full 1) or the fast one; one judge dict
#   per design, with its predictions under preds.
proc search::Eval {ctx designs conds {full 1} {omit {}}} {
    variable cache
    # Each prediction once a run (the same design is judged again as the
    # active conditions grow, and at the point every move starts from).
    # Keyed by the design, condition and model; the predict command's own
    # part (the spec, its corrections: tens of kB a key) names the cache
    # (cachefor), emptied when it changes.
    variable cachefor
    set pre [dict get $ctx predict]
    if {![info exists cachefor] || $cachefor ne $pre} {
        array unset cache
        set cachefor $pre
    }
    set keys {}
    foreach z $designs {
        foreach c $conds {
            set k [list $z {*}$c $full]
            if {![info exists cache($k)]} { lappend keys $k }
        }
    }
    set keys [lsort -unique $keys]
    if {[llength $keys]} {
        set cmds [lmap k $keys { list {*}$pre {*}$k }]
        foreach k $keys r [par::map [dict get $ctx setup] $cmds] { set cache($k) $r }
    }
    set out {}
    foreach z $designs {
        set preds {}
        foreach c $conds {
            lassign $cache([list $z {*}$c $full]) code p ec
            if {$code} {
                if {[lindex $ec 0] ne "ADPOLE"} { return -code error -errorcode $ec $p }
                set p [list error $p]
            }
            lappend preds [list $c $p]
        }
        set e [judge [dict get $ctx goals] $preds $omit]
        dict set e preds $preds
        lappend out $e
    }
    return $out
}
