# cli.tcl -- the subcommands of bin/adpole.
#
# Each subcommand parses '--name value' options against a dict of defaults.
# A user error prints one line 'adpole: <cause>' on stderr and exits 1.

namespace eval cli {
    namespace export main
    variable usage {usage: adpole <command> [options]
BLOCK is a block's name (a folder of blocks/; 'adpole blocks' lists them) or
the path of a spec file, whose 'block' line names its block.
  characterize [--corners "tt ss"] [--temps "27"] [--short] [--force] [--jobs N]
        build the gm/ID tables (build/lut/)
  lut DEVICE --corner C --temp T --l L_um (--gmid G | --id_w A_per_um) [--vds V] [--vsb V] [--w finger_um]
        interpolated table quantities as key=value lines
  plot-lut [--corner tt] [--temp 27] [--vds 0.9] [--out build/lut/plots]
        PNG plots of the tables
  blocks [--layout]
        the blocks there are (with --layout: those with a layout generator)
  size BLOCK [--design] [--verify] [--rounds 3] [--trace] [--listed] [--from FILE]
        size the block for its spec: every row at every condition of its
        operating range; writes build/<block>/sizes.tcl (and the committed
        blocks/<block>/sizes.tcl with --design). A row out of reach: the
        design that meets every other row it can is still written (build/
        only), each row, its conditions and its best figure printed: with
        the bound that proves no sizing meets it, 'out of reach', exit 1;
        where some row has no such proof, 'not found', exit 4 (a refusal
        before any sizing, 'infeasible', is a proof: exit 1). A row the
        model does not predict, or predicts as 'no model', is not judged:
        exit 1 naming it unless KNOWN_GAPS.md lists it under 'Rows not
        judged' (verdict size), and a listed row now predicted fails too.
        --listed
        (make size): exit 0 when the
        block's committed design misses, by the model over the range, only
        where KNOWN_GAPS.md lists it, else 1 naming the misses. --verify simulates
        those of the loop-gain, noise, slew and step benches the spec uses (no
        other bench) at tt 27 C and the nominal supply and at each of their
        rows' predicted worst conditions (no other condition), and re-sizes
        with ngspice's corrections until those rows pass there (a refusal's
        design too: the rows out of reach stay refused); --trace prints
        the search's rounds; --from starts the search at a sized design
  explore BLOCK --sweep idd|cl|gb [--points 7] [--span 4] [--sizes FILE] [--out build/<block>/explore]
        the frontier: the best noise at 1 MHz against the supply-current
        limit (idd: for the op amp, the design's choices with its currents
        and Cc solved again at each limit, the noise's and GB's binding
        conditions named), or the least supply current against the load
        (cl) or GB (each point sized), over span times either side of the
        spec's figure; a table and a PNG, infeasible points marked
  explore BLOCK --sweep CHOICE [--rows "icmr_lo icmr_hi"] [--sizes FILE] [--out build/<block>/explore]
        a designer's choice swept over its range (the spec's list, else the
        tech file's; the op amp's: gmid_pair, gmid_load, gmid_src, l_pair,
        l_load, l_drv, l_src) from a sized design, the other choices kept:
        at each value the currents and Cc solved again for the spec's goals
        by the sizing's solver and the design judged by the full model at
        every condition of the operating range. One line per value: each
        row of --rows (default: the rows the design misses, else icmr_lo
        icmr_hi swing_hi) at its worst and where, the supply current, the
        rows missing their limits ('no design' and why where none can be
        drawn); explore-CHOICE.dat and .png
  schematic BLOCK [--sizes FILE] [--dir build/<block>/xschem]
        write <block>.sch, <block>.sym and the benches <block>_tb-*.sch
        ('make schematic' writes the committed views: --dir blocks/<block>/xschem)
  bench BLOCK [--form short|full] [--sizes FILE] [--mc N] [--process 0] [--seed S]
              [--out build/<block>/report] [--update-gaps]
        run the benches the spec's rows name over its conditions; figures.csv,
        datasheet.md, plots; --process N adds N process Monte Carlo samples
        (process.md). The layout's rows (the area) are judged on the layout
        drawn from the sizes into the work folder. Exits 1 if a figure fails
        that KNOWN_GAPS.md does not list, or a listed gap no longer misses,
        or a row is pending (not judged) and not listed under 'Rows not
        judged' (verdict bench), or a listed one was judged; --update-gaps writes the
        measured ranges into KNOWN_GAPS.md. Sizes: the block's committed ones
        for a block name, build/<block>/sizes.tcl (adpole size) for a spec path
  predict BLOCK [--sizes FILE] [--form short|full]
        the block's model (its predict) on a design at every condition of
        the spec's form (default full; no simulation): per row its limit,
        the worst predicted figure and where, PASS/FAIL and the margin.
        Exits 1 if a row fails anywhere, or is not predicted (or 'no
        model') and KNOWN_GAPS.md does not list it as size does. Sizes as for bench
  layout BLOCK [--sizes FILE] [--dir build/<block>/layout]
        draw the block in Magic: <block>.mag and <block>.gds; prints the area
  drc BLOCK [--dir build/<block>/layout]
        Magic drc(full) and the kit's KLayout deck on a drawn layout
  lvs BLOCK [--sizes FILE] [--dir build/<block>/layout]
        extraction, netgen LVS against the schematic, and the layout check
  check-layout BLOCK [--dir build/<block>/layout]
        the matched rows' common centroid, dummies and guard ring
  pex BLOCK [--sizes FILE] [--dir build/<block>/layout] [--form short|full]
        extraction with parasitic capacitance; the benches on it beside the
        schematic's
  signoff BLOCK [--sizes FILE] [--dir build/<block>/layout] [--out build/<block>/report] [--form short|full]
        layout, DRC, LVS, layout check, extraction and the post-layout benches;
        adds the post-layout section to the datasheet; exits 1 on any error,
        and on a row pending (not judged) that KNOWN_GAPS.md does not list
        under 'Rows not judged' (verdict signoff, pex's too)
  regress [--dir tests/cases/specs] [--form full] [--verify 1] [--own 1] [--out reports/regress.md]
        size every spec in --dir (and each block's own, unless --own 0; with --verify 1,
        as size --verify: four benches at a few conditions) and bench its design (a refusal's best) over
        its form; each refusal's bounds checked in ngspice against every
        design of the suite. Prints the fraction of specs sized and passing
        every row, or refused only on rows with a proof ngspice confirms;
        writes the table; exits 1 if a spec that does neither is not listed
        in KNOWN_GAPS.md (or a listed one now counts), or a bound is beaten}
}

# cli::Options argv defaults flags -- parse '--key value' (and bare --flag for
# names in flags) into a dict merged over defaults. Unknown options are errors.
proc cli::Options {argv defaults {flags {}}} {
    set opt $defaults
    while {[llength $argv]} {
        set argv [lassign $argv k]
        if {![regexp {^--(.+)$} $k - name]} {
            util::die "unexpected argument '$k'" USAGE
        }
        if {$name in $flags} { dict set opt $name 1; continue }
        if {![dict exists $defaults $name]} {
            util::die "unknown option '$k'" USAGE
        }
        if {![llength $argv]} { util::die "option '$k' needs a value" USAGE }
        set argv [lassign $argv v]
        dict set opt $name $v
    }
    return $opt
}

# cli::Number opt name -- a numeric option, checked.
proc cli::Number {opt name} {
    set v [dict get $opt $name]
    if {![string is double -strict $v]} {
        util::die "option --$name needs a number, got '$v'" USAGE
    }
    return $v
}

# cli::Count opt name least -- a whole-number option of at least least.
# cli::McOpt opt s -- {copies seed} of the Monte Carlo benches: --mc and
#   --seed where given (whole numbers, at least 2 and 0), else the spec's
#   mc_copies and mc_seed.
proc cli::McOpt {opt s} {
    foreach {k least} {mc 2 seed 0} {
        if {[dict exists $opt $k] && [dict get $opt $k] ne ""} { Count $opt $k $least }
    }
    set n [expr {[dict exists $opt mc] ? [dict get $opt mc] : ""}]
    set seed [expr {[dict exists $opt seed] ? [dict get $opt seed] : ""}]
    return [bench::mc_count $s [bench::used $s] $n $seed]
}

proc cli::Count {opt name least} {
    set v [dict get $opt $name]
    if {![string is integer -strict $v] || $v < $least} {
        util::die "option --$name needs a whole number of at least $least, got '$v'" USAGE
    }
    return $v
}

proc cli::characterize {argv} {
    set opt [Options $argv {corners {} temps {} jobs 0 short 0 force 0} {short force}]
    tech::need_tools {ngspice}
    set short [dict get $opt short]
    set corners [dict get $opt corners]
    if {$corners eq ""} { set corners [tech::corners $short] }
    set temps [dict get $opt temps]
    if {$temps eq ""} { set temps [tech::temps $short] }
    set t0 [clock milliseconds]
    set tables [lut::characterize -corners $corners -temps $temps \
        -force [dict get $opt force] -jobs [Number $opt jobs]]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts "characterize: [llength $tables] tables ([llength $corners] corners x [llength $temps] temperatures) in [format %.1f $dt] s"
}

proc cli::lut {argv} {
    if {![llength $argv] || [string match --* [lindex $argv 0]]} {
        util::die "lut needs a device name first (nfet_01v8 or pfet_01v8)" USAGE
    }
    set argv [lassign $argv dev]
    set opt [Options $argv {corner tt temp 27 l {} gmid {} id_w {} vds 0.9 vsb 0 w {}}]
    if {[dict get $opt l] eq ""} { util::die "lut needs --l (um)" USAGE }
    set have [expr {([dict get $opt gmid] ne "") + ([dict get $opt id_w] ne "")}]
    if {$have != 1} { util::die "lut needs exactly one of --gmid and --id_w" USAGE }
    set args [list $dev [dict get $opt corner] [Number $opt temp] [Number $opt l]]
    # --w: a finger width (um) other than the table finger's.
    set wf [expr {[dict get $opt w] eq "" ? "" : [Number $opt w]}]
    if {$wf ne "" && $wf <= 0} { util::die "lut: --w must be a positive finger width (um)" USAGE }
    if {[dict get $opt gmid] ne ""} {
        set r [lut::lookup {*}$args [Number $opt gmid] [Number $opt vds] [Number $opt vsb] $wf]
    } else {
        set r [lut::inverse {*}$args [Number $opt id_w] [Number $opt vds] [Number $opt vsb] $wf]
    }
    dict for {k v} $r {
        if {$k eq "warning"} { continue }
        puts "$k=[util::fmt $v 5]"
    }
    if {[dict get $r warning] ne ""} {
        puts stderr "adpole: warning: [dict get $r warning]"
    }
}

proc cli::plot-lut {argv} {
    set opt [Options $argv [dict create corner tt temp 27 vds 0.9 \
        out [file join [util::build_dir lut] plots]]]
    tech::need_tools {gnuplot}
    foreach f [plot::lut [dict get $opt corner] [Number $opt temp] \
                   [Number $opt vds] [dict get $opt out]] {
        puts "wrote $f"
    }
}


# cli::Target cmd argv -- {block specpath argv}: the command's first word
#   names a block or a spec file.
proc cli::Target {cmd argv} {
    if {![llength $argv] || [string match --* [lindex $argv 0]]} {
        util::die "$cmd needs a block or a spec file (blocks: [join [block::names] {, }])" USAGE
    }
    set argv [lassign $argv arg]
    lassign [block::resolve $arg] block spec
    return [list $block $spec $argv]
}

# cli::SizesFor block spec -- the default sizes of a command: the block's
#   committed sizes for its own spec, build/<block>/sizes.tcl (written by
#   'adpole size SPEC') for another spec.
proc cli::SizesFor {block spec} {
    if {[file normalize $spec] eq [file normalize [block::path $block spec]]} {
        return [block::path $block sizes]
    }
    return [file join [util::build_dir $block] sizes.tcl]
}

# cli::Load block opt -- {s sizes} from the options spec and sizes (a
#   missing sizes file names the command that writes it).
proc cli::Load {block opt} {
    set s [spec::read [dict get $opt spec]]
    set p [dict get $opt sizes]
    if {![file exists $p]} { util::die "$p: no sizes file (run adpole size [dict get $opt spec])" BADSIZES }
    return [list $s [device::read_sizes $p $block]]
}

proc cli::blocks {argv} {
    set opt [Options $argv {layout 0} layout]
    foreach b [block::names [expr {[dict get $opt layout] ? "layout" : ""}]] { puts $b }
}

proc cli::size {argv} {
    lassign [Target size $argv] block path argv
    set opt [Options $argv {design 0 verify 0 rounds 3 trace 0 listed 0 from ""} {design verify trace listed}]
    if {[dict get $opt verify]} { tech::need_tools {xschem ngspice} }
    set s [spec::read $path]
    # The rows the model leaves unjudged that KNOWN_GAPS.md lists: read
    # (and a garbled list refused) before any sizing.
    set listed [spec::unjudged_for $s size]
    set t0 [clock milliseconds]
    set sopt [dict create trace [dict get $opt trace]]
    if {[dict get $opt from] ne ""} {
        if {![file exists [dict get $opt from]]} { util::die "[dict get $opt from]: no sizes file to start from" BADSIZES }
        dict set sopt from [device::read_sizes [dict get $opt from] $block]
    }
    # A row out of reach still gives the design that meets every other row
    # with the least shortfall on it: written under build/, exit 1.
    set reach ""
    set misses {}
    if {[catch {block::call $block size $s $sopt} sizes o]} {
        if {[lindex [dict get $o -errorcode] 1] ni {OUTOFREACH NOTFOUND} || ![dict exists $o -design]} { return -options $o $sizes }
        set reach $sizes
        set reachcode [lindex [dict get $o -errorcode] 1]
        set misses [dict get $o -misses]
        set sizes [dict get $o -design]
    }
    # --verify simulates the design written, a refusal's too (the design
    # that meets every other row it can): its rows that miss in ngspice are
    # the model's to correct, whatever rows stay out of its reach.
    if {[dict get $opt verify]} {
        set v [Verify $block $s $sizes [Number $opt rounds] [expr {$reach eq "" ? {} : [list reach $reach code $reachcode misses $misses]}]]
        set sizes [dict get $v sizes]
        set reach ""
        if {[dict exists $v reach]} {
            set reach [dict get $v reach]; set reachcode [dict get $v code]; set misses [dict get $v misses]
        }
    }
    set c [dict get $sizes choices]
    set pred [block::call $block predict $s $sizes [dict get $c corner] [dict get $c temp]]
    puts "adpole size: $block from $path at [dict get $c corner] [dict get $c temp]C\n"
    puts [device::table $sizes]
    puts ""
    if {[block::has $block describe]} {
        foreach line [block::call $block describe $s $sizes $pred] { puts $line }
        puts ""
    }
    # A row not predicted, or predicted as 'no model', is not judged: a
    # failure unless KNOWN_GAPS.md lists it (verdict size).
    if {[dict exists $sizes worst]} {
        lassign [report::worst $s $pred [dict get $sizes worst] $listed] text fails unjudged
        puts "Every row predicted at every condition it is judged at ([dict get $c rounds] search rounds):\n"
        puts $text
        set thin [lmap {r w} [dict get $sizes worst] { expr {[dict exists $w goal] && [dict get $w pass] && ![dict get $w goal] ? $r : [continue]} }]
        if {[llength $thin]} { puts "\nMet, but inside the spec's margin at the worst condition: [join $thin {, }]" }
    } else {
        lassign [report::prediction $s $pred $listed] text fails unjudged
        puts $text
    }
    set judged [lmap r [dict get $s rows] { expr {[dict exists $unjudged $r] ? [continue] : $r} }]
    set nj [NotJudged size $unjudged $judged $listed]
    set why [expr {[llength $fails] ? [list "predicted rows fail: [join $fails {, }]"] : {}}]
    lappend why {*}$nj
    if {[llength $why] && $reach eq ""} {
        util::die "$block: [join $why {; }] (no sizes written)" [expr {[llength $fails] ? "PREDFAIL" : "NOTJUDGED"}]
    }
    set out [file join [util::build_dir $block] sizes.tcl]
    device::write_sizes $sizes $out $path
    puts "\nwrote $out"
    puts "sized in [expr {[clock milliseconds] - $t0}] ms"
    if {[dict get $opt listed] && [llength $nj]} { util::die "$block: [join $nj {; }]" NOTJUDGED }
    if {[dict get $opt listed]} {
        # make size: the committed design's predicted misses over the range
        # are those KNOWN_GAPS.md, the one list of unmet figures, lists.
        set un [Unlisted $s [CommittedMisses $block $s]]
        if {[llength $un]} {
            util::die "$block: the committed design misses where KNOWN_GAPS.md does not list it: [join $un {, }]" UNLISTED
        }
        puts "\n$block: the committed design ([block::path $block sizes]) misses, by the model, only where KNOWN_GAPS.md lists"
        if {$reach ne ""} { puts "the search's design: $reach" }
        return
    }
    if {$reach ne ""} {
        util::die "$reach (the design that meets every other row it can is $out)[expr {[llength $nj] ? "; $block: [join $nj {; }]" : ""}]" $reachcode
    }
    if {[dict get $opt design]} {
        set d [block::path $block sizes]
        device::write_sizes $sizes $d [file tail $path]
        puts "wrote $d"
    }
}

# cli::CommittedMisses block s -- the block's committed design predicted at
#   every condition of the spec's range: row -> the conditions where it
#   misses its limit.
proc cli::CommittedMisses {block s} {
    set z [device::read_sizes [block::path $block sizes] $block]
    set out {}
    foreach c [bench::conditions $s full] {
        set run [dict create corner [lindex $c 0] temp [lindex $c 1] vdd [lindex $c 2]]
        if {[catch {block::call $block predict $s $z {*}$c} p]} {
            foreach row [dict get $s rows] { dict lappend out $row $c }
            continue
        }
        foreach row [dict get $s rows] {
            if {![dict exists $p $row] || [dict get $p $row] eq [block::nomodel] || ![spec::judged $s $row $run]} { continue }
            if {![spec::pass [spec::row $s $row] [dict get $p $row]]} { dict lappend out $row $c }
        }
    }
    return $out
}

# cli::Unlisted s misses -- the misses (row -> conditions) that no known gap
#   of KNOWN_GAPS.md covers: list of 'row corner temp vdd'.
proc cli::Unlisted {s misses} {
    set gaps [spec::gaps $s]
    set out {}
    dict for {row conds} $misses {
        foreach c $conds {
            set run [dict create corner [lindex $c 0] temp [lindex $c 1] vdd [lindex $c 2]]
            set hit 0
            foreach g $gaps {
                if {[dict get $g row] eq $row && [spec::gap_matches $g $run]} { set hit 1; break }
            }
            if {!$hit} { lappend out "$row [join $c { }]" }
        }
    }
    return $out
}

# cli::NotJudged verdict unjudged judged listed -- a verdict's rows not
#   judged against KNOWN_GAPS.md's 'Rows not judged' (spec::unjudged):
#   unjudged, row -> what leaves it unjudged (no model, not predicted,
#   pending at N of M conditions); judged, the rows the verdict judged;
#   listed, row -> entry, the rows listed for this verdict (verdict: size,
#   bench or signoff). Returns the verdict's failures, one line each: the
#   rows not judged that are not listed, in one line naming them, and each
#   listed row the verdict judged (a stale line: take it out). [] when
#   there is none.
proc cli::NotJudged {verdict unjudged judged listed} {
    set out {}
    set un {}
    dict for {row what} $unjudged {
        if {![dict exists $listed $row]} { lappend un "$row ($what)" }
    }
    if {[llength $un]} {
        lappend out "rows not judged by $verdict and not listed in KNOWN_GAPS.md ('Rows not judged'): [join $un {, }]"
    }
    dict for {row e} $listed {
        if {$row in $judged && ![dict exists $unjudged $row]} {
            lappend out "KNOWN_GAPS.md line [dict get $e line] lists $row as not judged by $verdict, but $verdict judges it now: take the line out"
        }
    }
    return $out
}

# cli::explore argv -- the frontier of a spec: each point of the swept
#   figure is sized (with the model, over the whole operating range). For
#   idd the figure is the best noise at 1 MHz within that current (a
#   bisection on the noise limit); for cl and gb, the least supply current
#   (the current limit lifted). Writes <out>/explore-<sweep>.dat and .png.
proc cli::explore {argv} {
    lassign [Target explore $argv] block path argv
    set opt [Options $argv [dict create sweep "" points "" span "" rows "" sizes "" \
        out [file join [util::build_dir $block] explore]]]
    tech::need_tools {gnuplot}
    set s [spec::read $path]
    set sweep [dict get $opt sweep]
    if {$sweep ni {idd cl gb}} { return [ExploreChoice $block $path $s $opt] }
    if {[dict get $opt rows] ne ""} { util::die "explore: --rows goes with a choice sweep, not --sweep $sweep" USAGE }
    foreach {k v} {points 7 span 4} { if {[dict get $opt $k] eq ""} { dict set opt $k $v } }
    set n [expr {int([Number $opt points])}]
    set span [Number $opt span]
    if {$n < 2 || $span <= 1} { util::die "explore: --points must be 2 or more and --span above 1" USAGE }
    switch -- $sweep {
        idd { set need {idd noise_1mhz}; set x0 [spec::limit $s idd] }
        gb  { set need {gb idd}; set x0 [spec::limit $s gb] }
        cl  { set need {idd}; set x0 [spec::param $s cl] }
    }
    spec::require $s $need
    set unit [expr {$sweep eq "cl" ? "F" : [dict get $s row,$sweep unit]}]
    set fig [expr {$sweep eq "idd" ? "noise_1mhz" : "idd"}]
    set funit [dict get $s row,$fig unit]
    if {$sweep ne "idd" || [info commands ::${block}::frontier] eq ""} {
        puts [format "%-12s %-14s %s" "$sweep ($unit)" "$fig ($funit)" "worst at"]
    }
    set dat ""
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$x0 / $span * pow($span * $span, $i / double($n - 1))}] }
    if {$sweep eq "idd" && [info commands ::${block}::frontier] ne ""} {
        # The block's frontier at its binding condition: the committed
        # design's choices (or --sizes), the currents and Cc solved again
        # for each limit, the noise's and GB's binding conditions named.
        block::load $block
        set sp [expr {[dict get $opt sizes] eq "" ? [SizesFor $block $path] : [dict get $opt sizes]}]
        set sizes [lindex [Load $block [dict create spec $path sizes $sp]] 1]
        puts [format "%-12s %-14s %-18s %-12s %s" "idd (uA)" "noise_1mhz" "binding at" "gb (MHz)" "binding at"]
        foreach row [block::call $block frontier $s $sizes $xs] {
            lassign $row x v where g gwhere
            puts [format "%-12s %-14s %-18s %-12s %s" [util::fmt $x 4] [expr {$v eq "" ? "infeasible" : [util::fmt $v 4]}] \
                [join $where { }] [expr {$g eq "" ? "" : [util::fmt $g 4]}] [join $gwhere { }]]
            append dat [expr {$v eq "" ? "$x NaN 1\n" : "$x $v NaN\n"}]
        }
        set n 0
    }
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $xs $i]
        set t [Vary $s $sweep $x]
        if {$sweep eq "idd"} {
            lassign [BestNoise $block $t] v where
        } else {
            dict set t row,idd limit [expr {100 * [spec::limit $s idd]}]
            set v ""; set where ""
            if {![catch {block::call $block size $t} z o]} {
                set w [dict get $z worst idd]
                set v [dict get $w value]; set where "[dict get $w corner] [dict get $w temp]C [dict get $w vdd]V"
            } elseif {[lindex [dict get $o -errorcode] 1] ni {INFEASIBLE OUTOFREACH NOTFOUND}} {
                return -options $o $z
            }
        }
        puts [format "%-12s %-14s %s" [util::fmt $x 4] [expr {$v eq "" ? "infeasible" : [util::fmt $v 4]}] $where]
        # (expr cannot give NaN: the words are written as they are.)
        append dat [expr {$v eq "" ? "$x NaN 1\n" : "$x $v NaN\n"}]
    }
    file mkdir [dict get $opt out]
    set d [file join [dict get $opt out] explore-$sweep.dat]
    util::write_atomic $d "# $sweep $fig infeasible\n$dat"
    # Infeasible points sit on the x axis's line at the spec's limit.
    set lim [spec::limit $s $fig]
    # The figure's axis from zero to past the limit, so the limit line and
    # the infeasible points on it show.
    set ys [list $lim]
    foreach line [split $dat \n] { if {[string is double -strict [lindex $line 1]] && [lindex $line 1] ne "NaN"} { lappend ys [lindex $line 1] } }
    set png [plot::draw [dict create name explore-$sweep kind lines data $d log x \
        yrange [list 0 [expr {1.15 * [tcl::mathfunc::max {*}$ys]}]] \
        title "[dict get $s block]: $fig against $sweep ([file tail $path]; at the binding condition)" \
        xlabel "$sweep ($unit)" ylabel "$fig ($funit)" \
        curves [list [list 1:2 "feasible: best $fig" linespoints] [list "1:(\$3*$lim)" "infeasible: no design" points]] \
        lines [list [list $lim "$fig limit [expr {[dict get $s row,$fig kind] eq "min" ? ">=" : "<="}] $lim $funit (brief [dict get $s row,$fig brief])"]]] \
        [dict get $opt out]]
    puts "wrote $d\nwrote $png"
}

# cli::ExploreChoice block path s opt -- explore's sweep of one of the
#   designer's choices (--sweep a choice the block's sweep takes, its
#   sweepable): the design (--sizes, else as SizesFor) with that choice at
#   each value of its range, the other choices kept and the currents and
#   Cc solved again, each judged by the block's full model at every
#   condition of the operating range (the block's sweep). One line per
#   value: each row of --rows (default: the rows the design misses, else
#   icmr_lo icmr_hi swing_hi where the spec has them) at its worst and
#   where, the supply current at its worst, and the rows missing their
#   limits anywhere; 'no design' with the reason where the choices or the
#   solved currents cannot be drawn. Writes <out>/explore-<choice>.dat and
#   .png. Bad input (an unknown choice or row, a block without the sweep,
#   sizes without a point) fails in one line before any run.
proc cli::ExploreChoice {block path s opt} {
    variable swept
    set sweep [dict get $opt sweep]
    set names [expr {[block::has $block sweep] ? [block::call $block sweepable] : {}}]
    if {![llength $names]} {
        util::die "explore: --sweep must be idd, cl or gb, not '$sweep' (block $block has no choice sweep)" USAGE
    }
    if {$sweep ni $names} {
        util::die "explore: --sweep must be idd, cl, gb or one of block ${block}'s choices ([join $names {, }]), not '$sweep'" USAGE
    }
    foreach k {points span} {
        if {[dict get $opt $k] ne ""} { util::die "explore: --$k goes with --sweep idd, cl or gb (a choice sweeps the values of its range)" USAGE }
    }
    set rows [dict get $opt rows]
    if {[catch {llength $rows}]} { util::die "explore: --rows is not a list of row names: '$rows'" USAGE }
    foreach r $rows {
        if {![dict exists $s row,$r]} { util::die "explore: --rows: the spec has no row '$r' (rows: [join [dict get $s rows] {, }])" USAGE }
    }
    if {[llength [lsort -unique $rows]] != [llength $rows]} { util::die "explore: --rows names a row twice: '$rows'" USAGE }
    set sp [expr {[dict get $opt sizes] eq "" ? [SizesFor $block $path] : [dict get $opt sizes]}]
    set sizes [lindex [Load $block [dict create spec $path sizes $sp]] 1]
    CheckSizes $block $sp $sizes
    set t0 [clock milliseconds]
    set swept [dict create s $s rows $rows sweep $sweep sizes $sp dat "" t0 $t0]
    set pts [block::call $block sweep $s $sizes $sweep cli::ChoiceStep]
    set rows [dict get $swept rows]
    # The data file: one line per value, the rows' worst figures (NaN where
    # there is no design), 1 where the design misses rows other than these
    # (else NaN), 1 where there is no design (else NaN).
    file mkdir [dict get $opt out]
    set d [file join [dict get $opt out] explore-$sweep.dat]
    util::write_atomic $d "# $sweep [join $rows { }] others nodesign\n# others: 1 where the value's design misses rows other than these; nodesign: 1 where there is no design\n[dict get $swept dat]"
    # One panel per row: its worst against the choice, its limit, the
    # values whose design misses other rows marked on it, and the values
    # with no design on its limit.
    set n [llength $rows]
    set panels {}
    set i 2
    foreach r $rows {
        set rd [spec::row $s $r]
        set lim [dict get $rd limit]
        lappend panels [list "$r, worst ([dict get $rd unit])" [list \
            [list 1:$i "$r: worst over the range" linespoints] \
            [list "1:(\$[expr {$n + 2}]*\$$i)" "misses other rows" "points pt 6 ps 1.8"] \
            [list "1:(\$[expr {$n + 3}]*$lim)" "no design (on the limit)" "points pt 5 ps 1.4"]] \
            [list [list $lim "limit [expr {[dict get $rd kind] eq "min" ? ">=" : "<="}] $lim [dict get $rd unit]"]]]
        incr i
    }
    set png [plot::draw [dict create name explore-$sweep kind panels data $d xlabel $sweep panels $panels \
        title "[dict get $s block]: the worst over the range against $sweep ([file tail $path], from [file tail $sp])"] \
        [dict get $opt out]]
    puts "explored in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s\nwrote $d\nwrote $png"
    return $pts
}

# cli::ChoiceStep what d -- the block's sweep reports (see ExploreChoice):
#   'start' with the design's own judgement (the default rows chosen, the
#   header printed), 'point' with each value's (its line printed, its
#   data line kept).
proc cli::ChoiceStep {what d} {
    variable swept
    set s [dict get $swept s]
    set sweep [dict get $swept sweep]
    if {$what eq "start"} {
        set rows [dict get $swept rows]
        lassign [ChoiceCells $s {} [dict get $d preds]] - - misses
        if {![llength $rows]} {
            set rows [expr {[llength $misses] ? $misses : [lmap r {icmr_lo icmr_hi swing_hi} { expr {[dict exists $s row,$r] ? $r : [continue]} }]}]
            if {![llength $rows]} { util::die "explore: the design misses no row and the spec has none of icmr_lo, icmr_hi, swing_hi: name the rows (--rows)" USAGE }
            dict set swept rows $rows
        }
        set vals [dict get $d values]
        set x [dict get $d point]
        puts "explore [dict get $s block]: $sweep over [llength $vals] values ([join $vals { }]), from [dict get $swept sizes] ($sweep [dict get $x [dict get $d var]]): the other choices kept, the currents and Cc solved again for the spec's goals, each design judged by the full model at every condition of the operating range"
        set hdr [format "%-10s" $sweep]
        foreach r [concat $rows idd] {
            if {$r eq "idd" && ![dict exists $s row,idd]} { continue }
            append hdr [format " %-12s %-13s" "$r ([dict get $s row,$r unit])" "worst at"]
        }
        puts "$hdr rows missing their limits"
        # The design itself, as it is (its currents and Cc not solved again).
        puts [lindex [ChoiceLine $s $rows [dict create value "design" preds [dict get $d preds] nopoint [dict get $d nopoint]]] 0]
        return
    }
    lassign [ChoiceLine $s [dict get $swept rows] $d] text dat
    puts $text
    flush stdout
    dict append swept dat "$dat\n"
}

# cli::ChoiceCells s rows preds -- a design's figures over the range
#   (preds: {cond pred ...}, "" where it has no operating point), each at
#   its worst (PredictWorst: the least margin): {cells idd misses}, cells
#   one {value cond} per row of rows ({- -} when the row is not
#   predicted), idd the supply current's (or {}), misses the rows that
#   miss their limits somewhere (the spec's order).
proc cli::ChoiceCells {s rows preds} {
    set worst [lindex [PredictWorst $s $preds] 0]
    set cells [lmap r $rows { expr {[dict exists $worst $r] ? [list [dict get $worst $r value] [dict get $worst $r cond]] : {- -}} }]
    set idd [expr {[dict exists $worst idd] ? [list [dict get $worst idd value] [dict get $worst idd cond]] : {}}]
    set misses [lmap r [dict get $s rows] { expr {[dict exists $worst $r] && ![dict get $worst $r pass] ? $r : [continue]} }]
    return [list $cells $idd $misses]
}

# cli::ChoiceLine s rows pt -- one value of a choice sweep (the block's
#   sweep's point dict) as {text dat}: the printed line and the data
#   file's (see ExploreChoice).
proc cli::ChoiceLine {s rows pt} {
    set v [dict get $pt value]
    set nan [lrepeat [llength $rows] NaN]
    if {[dict exists $pt error]} {
        return [list [format "%-10s no design: %s" $v [dict get $pt error]] "$v [join $nan { }] NaN 1"]
    }
    lassign [ChoiceCells $s $rows [dict get $pt preds]] cells idd misses
    set text [format "%-10s" $v]
    set dat $v
    foreach c $cells {
        lassign $c x where
        append text [format " %-12s %-13s" [expr {[IsNumber $x] ? [util::fmt $x 4] : ($x eq "" ? "none" : $x)}] [join $where { }]]
        # (expr cannot give NaN: the word is written as it is.)
        append dat " [if {[IsNumber $x]} { set x } else { set _ NaN }]"
    }
    if {[llength $idd]} {
        lassign $idd x where
        append text [format " %-12s %-13s" [expr {[IsNumber $x] ? [util::fmt $x 4] : "none"}] [join $where { }]]
    }
    append text " [expr {[llength $misses] ? [join $misses {, }] : "all rows met"}]"
    if {[dict exists $pt nopoint] && [llength [dict get $pt nopoint]]} {
        append text " (no operating point at [join [lmap {c m} [dict get $pt nopoint] { join $c { } }] {, }])"
    }
    set others [lmap r $misses { expr {$r in $rows ? [continue] : $r} }]
    append dat " [if {[llength $others]} { set _ 1 } else { set _ NaN }] NaN"
    return [list $text $dat]
}

# cli::Vary s sweep x -- the spec with the swept figure set to x.
proc cli::Vary {s sweep x} {
    if {$sweep eq "cl"} {
        dict set s params cl [lreplace [dict get $s params cl] 0 0 $x]
    } else {
        dict set s row,$sweep limit $x
    }
    return $s
}

# cli::BestNoise block s -- {noise where}: the least noise_1mhz limit the
#   block can be sized for within the spec's current, by bisection in log
#   between an eighth and eight times the spec's limit ({"" ""} if none).
proc cli::BestNoise {block s} {
    set lim [spec::limit $s noise_1mhz]
    set lo [expr {$lim / 8.0}]; set hi [expr {$lim * 8.0}]
    set best ""
    for {set k 0} {$k < 7} {incr k} {
        set mid [expr {$k == 0 ? $hi : sqrt($lo * $hi)}]
        dict set s row,noise_1mhz limit $mid
        if {[catch {block::call $block size $s} z o]} {
            if {[lindex [dict get $o -errorcode] 1] ni {INFEASIBLE OUTOFREACH NOTFOUND}} { return -options $o $z }
            if {$k == 0} { return {"" ""} }
            set lo $mid
        } else {
            set best $z
            set hi $mid
        }
    }
    set w [dict get $best worst noise_1mhz]
    return [list [dict get $w value] "[dict get $w corner] [dict get $w temp]C [dict get $w vdd]V"]
}

# cli::Verify block s sizes rounds ?refusal? -- simulate the model's design:
#   the loop-gain, noise, slew and step benches at the condition where each
#   of their rows is predicted worst (and tt 27C at the spec's supply). Rows
#   that miss in simulation are handed back to the block's sizing as
#   corrections ({measured predicted} at the miss) and the design is sized
#   again, at most rounds times; each round is printed. refusal: {reach msg
#   code c misses m} when the design is a refusal's (the one that meets
#   every other row it can); a sizing again that refuses gives its design
#   and its refusal. Returns {sizes z} with the last refusal's reach, code
#   and misses where there is one; a row still missing in simulation (not
#   a known gap) is an error naming it, and so at once is a miss that no
#   ratio corrects (its measurement failed, or it has no prediction),
#   naming the row, the condition and the cause.
proc cli::Verify {block s sizes rounds {refusal {}}} {
    set want {loopgain noise slew step}
    set benches [lmap b $want { expr {$b in [bench::used $s] ? $b : [continue]} }]
    set rows [lmap r [dict get $s rows] { expr {[dict get $s row,$r bench] in $benches ? $r : [continue]} }]
    set corr {}
    for {set round 1} {1} {incr round} {
        set conds [list [list tt 27 [spec::param $s vdd]]]
        foreach r $rows {
            if {![dict exists $sizes worst $r]} { continue }
            set w [dict get $sizes worst $r]
            lappend conds [list [dict get $w corner] [dict get $w temp] [dict get $w vdd]]
        }
        set conds [lsort -unique $conds]
        set work [file join [util::build_dir $block verify] round$round]
        file delete -force $work
        puts "verify round $round: [join $benches {, }] at [llength $conds] condition[expr {[llength $conds] == 1 ? "" : "s"}] ([join [lmap c $conds { join $c / }] {, }])"
        set runs [bench::run $s $sizes $work [dict create conditions $conds benches $benches]]
        set checks [lmap c [bench::check $s $runs] { expr {[dict get $c row] in $rows ? $c : [continue]} }]
        foreach c $checks {
            puts [format "  %-11s %-16s predicted %10s simulated %10s  %s" [dict get $c row] \
                "[dict get $c corner] [dict get $c temp]C [dict get $c vdd]V" [util::fmt [dict get $c predicted] 4] \
                [util::fmt [dict get $c measured] 4] [dict get $c pass]]
        }
        set miss [VerifyMisses $s $checks]
        # A miss without a figure or a prediction: no ratio corrects it.
        set stuck {}
        dict for {r x} $miss {
            if {[dict get $x mp] eq ""} { lappend stuck "$r at [dict get $x at]: [dict get $x cause]: no correction" }
        }
        if {[llength $stuck]} { util::die "verify: [join $stuck {; }]" VERIFY }
        if {![dict size $miss]} {
            set skipped [lmap b [bench::used $s] { expr {$b ni $benches ? $b : [continue]} }]
            puts "verify: the rows of [join $benches {, }] pass in simulation at [expr {[llength $conds] == 1 ? "the condition" : "the [llength $conds] conditions"}] above (round $round);\n  not run: [expr {[llength $skipped] ? "the benches [join $skipped {, }], and " : ""}]every other condition\n"
            return [dict merge $refusal [dict create sizes $sizes]]
        }
        if {$round >= $rounds} {
            util::die "verify: [join [dict keys $miss] {, }] still miss in simulation after $rounds rounds" VERIFY
        }
        dict for {r x} $miss { dict set corr $r [dict get $x mp] }
        puts "  corrections: [join [lmap {r x} $corr { format "%s x%.3g" $r [expr {[lindex $x 0] / double([lindex $x 1])}] }] {, }]"
        set refusal {}
        if {[catch {block::call $block size $s [dict create corrections $corr]} z o]} {
            if {[lindex [dict get $o -errorcode] 1] ni {OUTOFREACH NOTFOUND} || ![dict exists $o -design]} { return -options $o $z }
            set refusal [dict create reach $z code [lindex [dict get $o -errorcode] 1] misses [dict get $o -misses]]
            set sizes [dict get $o -design]
        } else {
            set sizes $z
        }
    }
}

proc cli::schematic {argv} {
    lassign [Target schematic $argv] block spec argv
    tech::need_tools {xschem}
    set opt [Options $argv [dict create sizes [SizesFor $block $spec] \
        dir [util::build_dir $block xschem] spec $spec]]
    lassign [Load $block $opt] s sizes
    set dir [dict get $opt dir]
    dict for {b p} [bench::write_benches $s $sizes $dir] { puts "wrote $p" }
    puts "wrote [file join $dir $block.sch] [file join $dir $block.sym]"
    set net [xschem::netlist [file join $dir $block.sch] [util::build_dir $block netlist] "" $dir]
    puts "netlisted $net"
}

proc cli::bench {argv} {
    lassign [Target bench $argv] block spec argv
    tech::need_tools [BenchTools $block]
    set opt [Options $argv [dict create form short mc "" seed "" process 0 \
        sizes [SizesFor $block $spec] spec $spec \
        out [util::build_dir $block report] work "" update-gaps 0] update-gaps]
    # Every check of the options before any simulation.
    if {[dict get $opt form] ni {short full}} { util::die "--form is short or full" USAGE }
    set np [Count $opt process 0]
    lassign [Load $block $opt] s sizes
    # KNOWN_GAPS.md lists the committed design's misses: another design's
    # are plain misses.
    if {[file normalize [dict get $opt sizes]] ne [file normalize [block::path $block sizes]]} { dict set s gaps "" }
    # The rows the benches leave unjudged that KNOWN_GAPS.md lists: read
    # (and a garbled list refused) before any simulation.
    spec::unjudged_for $s bench
    lassign [McOpt $opt $s] n seed
    dict set opt mc $n
    dict set opt seed $seed
    set work [dict get $opt work]
    if {$work eq ""} { set work [WorkDir $block $opt] }
    Lock $work
    set t0 [clock milliseconds]
    set area [BenchLayout $block $s $sizes [file join $work layout]]
    set runs [bench::run $s $sizes $work [dict create form [dict get $opt form] n $n seed $seed]]
    if {$area ne ""} { set runs [WithLayout $runs $area] }
    set checks [bench::check $s $runs]
    set out [dict get $opt out]
    file mkdir $out
    report::figures_csv $checks [file join $out figures.csv]
    set plots {}
    if {[block::has $block plots]} {
        foreach p [block::call $block plots $s [bench::nominal $s $runs]] {
            lappend plots [plot::draw $p $out]
        }
    }
    set note "Form: [dict get $opt form]; Monte Carlo rows from $n copies (seed $seed)."
    if {[block::has $block note]} { append note " [block::call $block note $s]" }
    report::datasheet $s $checks $runs [file join $out datasheet.md] $plots $note
    set fails [Verdict $block $checks [llength $runs] $t0 $out $s [dict get $opt update-gaps] [bench::agreement $s $runs]]
    if {$np > 0} {
        set t1 [clock milliseconds]
        set pruns [bench::process $s $sizes [file join $work process] $np $seed]
        set st [bench::stats $s [bench::check $s $pruns]]
        set md [report::process $s $st $np $seed]
        util::write_atomic [file join $out process.md] $md
        dict for {row v} $st { incr fails [dict get $v fails] }
        foreach {row why} [report::ProcessLeftOut $s $st] {
            if {$why eq "not measured"} { incr fails; puts "bench $block: process Monte Carlo: $row not measured in any sample" }
        }
        puts [string trimright $md]
        puts "bench $block: process Monte Carlo, $np samples, [expr {([clock milliseconds] - $t1) / 1000.0}] s; wrote [file join $out process.md]"
    }
    if {$fails} { util::die "$fails failures: figures past their limits (not known gaps), predictions past their tolerance, rows not judged that KNOWN_GAPS.md does not list, or its stale lines (known gaps that no longer miss, rows listed as not judged that were judged)" SPECFAIL }
}

# cli::predict argv -- 'adpole predict BLOCK [--sizes FILE] [--form short|full]':
#   the block's prediction (its contract's predict: the full model) of a
#   design at every condition of the spec's form, shared among the par
#   workers; one line per row the prediction gives: limit, the worst
#   figure over the conditions where the row is judged and that condition,
#   PASS/FAIL (spec::pass) and the margin (spec::margin, the row's unit).
#   Every check of the input comes before the first prediction. Exits 1
#   (PREDFAIL) naming the rows that fail at some condition, and
#   (NOTJUDGED) the rows not predicted or with no model that KNOWN_GAPS.md
#   does not list under 'Rows not judged' for size (each listed one
#   printed: not judged, listed, issue N) and the listed ones that are
#   predicted (cli::NotJudged).
proc cli::predict {argv} {
    lassign [Target predict $argv] block spec argv
    set opt [Options $argv [dict create form full sizes [SizesFor $block $spec] spec $spec]]
    if {[dict get $opt form] ni {short full}} { util::die "--form is short or full, not '[dict get $opt form]'" USAGE }
    if {![block::has $block predict]} { util::die "block $block has no predict (the contract: tcl/block.tcl)" BADBLOCK }
    lassign [Load $block $opt] s sizes
    CheckSizes $block [dict get $opt sizes] $sizes
    set listed [spec::unjudged_for $s size]
    set form [dict get $opt form]
    set conds [bench::conditions $s $form]
    set t0 [clock milliseconds]
    set cmds [lmap c $conds { list block::call $block predict $s $sizes {*}$c }]
    set preds {}
    set nopoint {}
    foreach c $conds r [par::map [list block::load $block] $cmds] {
        lassign $r code p ec
        if {$code} {
            # An ADPOLE error is the model's word that the design has no
            # operating point there: every row judged there fails.
            if {[lindex $ec 0] ne "ADPOLE"} { return -code error -errorcode $ec $p }
            lappend nopoint $c $p
            set p ""
        }
        lappend preds $c $p
    }
    set ms [expr {[clock milliseconds] - $t0}]
    lassign [PredictWorst $s $preds] worst unpredicted nomodel
    puts "adpole predict: $block from [dict get $opt spec], sizes [dict get $opt sizes]"
    puts "predicted by ${block}::predict (the block's model) at [llength $conds] conditions ($form form) in $ms ms\n"
    set wn [tcl::mathfunc::max 11 {*}[lmap n [dict keys $worst] { string length $n }]]
    set fmt "%-${wn}s %-8s %10s %10s  %-16s %-6s %9s"
    set hdr [format $fmt row unit limit worst "worst at" result margin]
    puts $hdr
    puts [string repeat - [string length $hdr]]
    set fails {}
    dict for {name w} $worst {
        set row [spec::row $s $name]
        set kind [expr {[dict get $row kind] eq "min" ? ">=" : "<="}]
        set v [dict get $w value]
        set ok [IsNumber $v]
        set res [expr {[dict get $w pass] ? "PASS" : "FAIL"}]
        if {![dict get $w pass]} { lappend fails $name }
        puts [format $fmt $name [dict get $row unit] $kind[dict get $row limit] [expr {$ok ? [util::fmt $v 4] : "-"}] \
            [join [dict get $w cond] { }] $res [expr {$ok ? [util::fmt [spec::margin $row $v] 3] : "-"}]]
    }
    if {[llength $unpredicted] || [llength $nomodel] || [llength $nopoint]} { puts "" }
    if {[llength $unpredicted]} { puts "not predicted (left out): [join $unpredicted {, }]" }
    if {[llength $nomodel]} { puts "no model (the block's model does not predict them; not judged): [join $nomodel {, }]" }
    foreach {c msg} $nopoint { puts "no prediction at [join $c { }]: $msg" }
    # A row not predicted or with no model is not judged: a failure unless
    # KNOWN_GAPS.md lists it (verdict size).
    set unjudged {}
    foreach r $unpredicted { dict set unjudged $r "not predicted" }
    foreach r $nomodel { dict set unjudged $r "no model" }
    foreach r [dict get $s rows] {
        if {[dict exists $unjudged $r] && [dict exists $listed $r]} { puts "  $r: [report::NotJudged $listed $r]" }
    }
    set nj [NotJudged size $unjudged [dict keys $worst] $listed]
    if {![llength $fails] && ![llength $nj]} {
        puts "\n$block: every row [expr {[dict size $unjudged] ? "judged " : ""}]passes at every condition of the $form form"
        return
    }
    puts ""
    foreach name $fails {
        set w [dict get $worst $name]
        set v [dict get $w value]
        set v [expr {[IsNumber $v] ? "[util::fmt $v 4] [dict get [spec::row $s $name] unit]" : "no figure"}]
        puts "$block: $name fails at [llength [dict get $w failing]] of [dict get $w judged] conditions, worst $v at [join [dict get $w cond] { }]"
    }
    set why [expr {[llength $fails] ? [list "predicted rows fail: [join $fails {, }]"] : {}}]
    util::die "$block: [join [concat $why $nj] {; }]" [expr {[llength $fails] ? "PREDFAIL" : "NOTJUDGED"}]
}

# cli::PredictWorst s preds -- {worst unpredicted nomodel} of the predictions
#   preds (a list {cond pred ...}; pred a row -> value dict, or "" where
#   the model has no operating point). worst: row -> {value cond pass
#   judged failing}, in the spec's order, for each row some prediction
#   gives: the value with the least margin over the conditions where the
#   row is judged (spec::judged; a value that is not a number, or no
#   prediction, is worse than any number), its condition, whether it
#   passes (spec::pass), the number of conditions judged and those that
#   fail. unpredicted: the rows no prediction gives (e.g. a figure of
#   the layout the model does not estimate); nomodel: the rows a
#   prediction gives as [block::nomodel] (neither judged nor in worst).
proc cli::PredictWorst {s preds} {
    set worst {}
    set unpredicted {}
    set nomodel {}
    foreach name [dict get $s rows] {
        set row [spec::row $s $name]
        set given 0
        set none 0
        foreach {c p} $preds {
            if {$p eq "" || ![dict exists $p $name]} { continue }
            if {[dict get $p $name] eq [block::nomodel]} { set none 1 } elseif {[dict get $p $name] ne ""} { set given 1 }
        }
        if {$none} { lappend nomodel $name; continue }
        if {!$given} { lappend unpredicted $name; continue }
        set w ""
        set judged 0
        set failing {}
        foreach {c p} $preds {
            lassign $c corner temp vdd
            if {![spec::judged $s $name [dict create corner $corner temp $temp vdd $vdd]]} { continue }
            incr judged
            set v [expr {$p ne "" && [dict exists $p $name] ? [dict get $p $name] : ""}]
            set pass [spec::pass $row $v]
            if {!$pass} { lappend failing $c }
            # The least margin is the worst, either kind (the first of
            # equals); not a number is worse than any.
            set m [expr {[IsNumber $v] ? [spec::margin $row $v] : "-Inf"}]
            if {$w eq "" || $m < [dict get $w margin]} {
                set w [dict create value $v cond $c pass $pass margin $m]
            }
        }
        if {$w eq ""} { lappend unpredicted $name; continue }
        dict set w judged $judged
        dict set w failing $failing
        dict set worst $name $w
    }
    return [list $worst $unpredicted $nomodel]
}

# cli::IsNumber v -- 1 when v is a number (NaN is not).
proc cli::IsNumber {v} {
    return [expr {[string is double -strict $v] && $v == $v}]
}

# cli::CheckSizes block path sizes -- sizes (read from path) hold what the
#   block's committed design holds: each device, bias and choice, and a
#   number (a device's or bias' above 0) wherever that design has one; an
#   error naming the file and the entry otherwise (a garbled file fails
#   here, not in the model).
proc cli::CheckSizes {block path sizes} {
    set ref [device::read_sizes [block::path $block sizes] $block]
    dict for {n d} [dict get $ref devices] {
        if {![dict exists $sizes devices $n]} {
            # A resistor a design may go without (Rz: none) need not be there.
            if {[string match R* $n]} { continue }
            util::die "$path: no device $n of block $block" BADSIZES
        }
        set g [dict get $sizes devices $n]
        if {[llength $g] % 2} { util::die "$path: device $n is not a list of names and values" BADSIZES }
        dict for {k v} $d {
            if {![dict exists $g $k]} { util::die "$path: device $n has no $k" BADSIZES }
            set x [dict get $g $k]
            if {[string is double -strict $v] && (![string is double -strict $x] || $x <= 0)} {
                util::die "$path: device $n: $k is '$x', not a number above 0" BADSIZES
            }
        }
    }
    # The choices are words or numbers as the design has them (Rz's mode
    # or factor): only the bias is held to numbers.
    foreach part {bias} {
        set g [dict get $sizes $part]
        if {[llength $g] % 2} { util::die "$path: $part is not a list of names and values" BADSIZES }
        dict for {k v} [dict get $ref $part] {
            if {![dict exists $g $k]} { util::die "$path: $part has no $k" BADSIZES }
            set x [dict get $g $k]
            if {[string is double -strict $v] && (![string is double -strict $x] || ($part eq "bias" && $x <= 0))} {
                util::die "$path: $part $k is '$x', not a number[expr {$part eq "bias" ? " above 0" : ""}]" BADSIZES
            }
        }
    }
}

# cli::LayoutOpt cmd argv ?extra? -- {block opt} of a layout command (extra:
#   more options and their defaults; out defaults to build/<block>/report).
proc cli::LayoutOpt {cmd argv {extra {}}} {
    lassign [Target $cmd $argv] block spec argv
    if {$block ni [block::names layout]} { util::die "block $block has no layout generator" NOLAYOUT }
    if {[dict exists $extra out]} { dict set extra out [util::build_dir $block report] }
    set opt [Options $argv [dict merge [dict create sizes [SizesFor $block $spec] spec $spec \
        dir [util::build_dir $block layout]] $extra]]
    return [list $block $opt]
}

proc cli::layout {argv} {
    lassign [LayoutOpt layout $argv] block opt
    tech::need_tools {magic}
    lassign [Load $block $opt] s sizes
    set r [layout::draw $block $sizes [dict get $opt dir]]
    puts [format "layout %s: %.1f x %.1f um = %.5f mm2; wrote %s" $block [dict get $r w_um] [dict get $r h_um] \
        [expr {[dict get $r area_um2] * 1e-6}] [file join [dict get $opt dir] $block.mag]]
}

# cli::Drawn block dir -- dir holds the block's drawn layout, or an error
#   naming the command that draws it.
proc cli::Drawn {block dir} {
    if {![file exists [file join $dir $block.mag]]} { util::die "no layout in $dir (run adpole layout $block)" NOLAYOUT }
}

proc cli::drc {argv} {
    lassign [LayoutOpt drc $argv] block opt
    tech::need_tools {magic klayout}
    set dir [dict get $opt dir]
    Drawn $block $dir
    set m [layout::drc $dir $block]
    set k [layout::klayout_drc [file join $dir $block.gds] [file join $dir klayout.lyrdb] $block]
    puts "drc $block: Magic drc(full) [dict get $m count] errors[expr {[dict get $m count] ? " [dict get $m why]" : ""}]"
    puts "drc $block: KLayout sky130A_mr.drc (feol beol offgrid) [dict get $k count] errors[expr {[dict get $k count] ? " [dict get $k why]" : ""}]"
    if {[dict get $m count] || [dict get $k count]} { util::die "DRC errors in $dir" DRC }
}

proc cli::lvs {argv} {
    lassign [LayoutOpt lvs $argv] block opt
    tech::need_tools {magic netgen xschem}
    lassign [Load $block $opt] s sizes
    set dir [dict get $opt dir]
    Drawn $block $dir
    lassign [layout::extract $dir $block] lvsnet
    set r [layout::lvs $lvsnet [layout::schematic_netlist $block $sizes $dir] [file join $dir lvs.out] $block]
    puts "lvs $block: [dict get $r result][expr {[dict get $r props] ? " ([dict get $r props] property errors)" : ""}]; report [file join $dir lvs.out]"
    set f [layout::lvs_findings [file join $dir lvs.out]]
    foreach n [dict get $f nets] { puts "lvs $block: net mismatch: layout [lindex $n 0], schematic [lindex $n 1]" }
    foreach p [dict get $f props] { puts "lvs $block: property [lrange $p 0 1]: layout [lindex $p 2], schematic [lindex $p 3]" }
    set c [layout::check $dir $block]
    foreach p [dict get $c problems] { puts "lvs $block: layout check: $p" }
    if {![dict get $r match]} { util::die "LVS: the layout does not match the schematic" LVS }
    if {[llength [dict get $c problems]]} { util::die "[llength [dict get $c problems]] layout check failures" LAYOUTCHECK }
}

proc cli::check-layout {argv} {
    lassign [LayoutOpt check-layout $argv] block opt
    tech::need_tools {magic}
    set dir [dict get $opt dir]
    Drawn $block $dir
    layout::extract $dir $block
    set c [layout::check $dir $block]
    if {[llength [dict get $c problems]]} {
        foreach p [dict get $c problems] { puts "check-layout: $p" }
        util::die "[llength [dict get $c problems]] layout check failures" LAYOUTCHECK
    }
    puts [format "check-layout: matched rows common-centroid (centroids %.3f um apart), dummies at both ends, guard ring closed" \
        [dict get $c centroid_dx_um]]
}

# cli::PostLayout block s sizes opt pexnet area -- the benches on the
#   schematic and on the extraction (pexnet), with the layout's area among
#   the results. Returns {pre post seconds}: the checks of each.
proc cli::PostLayout {block s sizes opt pexnet area} {
    lassign [McOpt $opt $s] n seed
    set o [dict create form [dict get $opt form] n $n seed $seed]
    set work [util::build_dir $block signoff]
    set t0 [clock milliseconds]
    set checks {}
    foreach {k dut} [list pre "" post $pexnet] {
        set runs [bench::run $s $sizes [file join $work $k] [dict merge $o [dict create dut $dut]]]
        dict set checks $k [bench::check $s [WithLayout $runs $area]]
    }
    return [list [dict get $checks pre] [dict get $checks post] [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# cli::BenchTools block -- the outside tools adpole bench runs on a block:
#   xschem and ngspice; gnuplot for the block's plots; Magic where it has
#   a layout (the area row's figure, BenchLayout).
proc cli::BenchTools {block} {
    set t {xschem ngspice}
    if {[block::has $block plots]} { lappend t gnuplot }
    if {$block in [block::names layout]} { lappend t magic }
    return $t
}

# cli::BenchLayout block s sizes dir -- the area (mm2) of the layout drawn
#   from the sizes into dir (layout::draw) for the spec's layout rows
#   (bench layout), so that adpole bench judges them as the sign-off does;
#   "" when the spec has no such row or the block no layout generator
#   (the rows then stay pending: not judged). Prints what it drew.
proc cli::BenchLayout {block s sizes dir} {
    set lrows [lmap r [dict get $s rows] { expr {[dict get $s row,$r bench] eq "layout" ? $r : [continue]} }]
    if {![llength $lrows] || $block ni [block::names layout]} { return "" }
    set lay [layout::draw $block $sizes $dir]
    set area [expr {[dict get $lay area_um2] * 1e-6}]
    puts [format "bench %s: layout drawn from the sizes for %s: %.1f x %.1f um = %.5f mm2 (%s)" $block [join $lrows {, }] \
        [dict get $lay w_um] [dict get $lay h_um] $area $dir]
    return $area
}

# cli::WithLayout runs area -- the runs with the layout's figures among
#   their results (bench layout: area_mm2, the drawn cell's bounding box in
#   mm2), as the spec's layout rows read them.
proc cli::WithLayout {runs area} {
    set lay [dict create layout [dict create area_mm2 $area]]
    return [lmap r $runs { dict set r results [dict merge [dict get $r results] $lay] }]
}

# cli::PostFails block s checks -- the post-layout verdict's failures,
#   each printed: the misses not listed as known gaps, the rows pending
#   (not judged) that KNOWN_GAPS.md does not list for the sign-off, and
#   the rows it lists that were judged (cli::NotJudged). Returns their
#   number.
proc cli::PostFails {block s checks} {
    set fails 0
    foreach c $checks {
        if {[dict get $c pass] eq "FAIL" && ![report::Known $c]} {
            incr fails
            puts "$block: post-layout [dict get $c row] at [dict get $c corner] [dict get $c temp] C [dict get $c vdd] V: [util::fmt [dict get $c measured] 4] against [dict get $c limit] FAIL"
        }
    }
    foreach line [Unjudged $block $s $checks signoff] {
        incr fails
        puts "$block: post-layout: $line"
    }
    return $fails
}

# cli::Unjudged block s checks verdict -- the rows pending in checks
#   (bench::check: their bench not run, so not judged) against the entries
#   KNOWN_GAPS.md lists for the verdict (bench or signoff): each listed one
#   printed, not judged (listed in KNOWN_GAPS.md, issue N); returns the
#   verdict's failures (cli::NotJudged), one line each.
proc cli::Unjudged {block s checks verdict} {
    set listed [expr {$s eq "" ? {} : [spec::unjudged_for $s $verdict]}]
    set pend {}; set all {}
    foreach c $checks {
        dict incr all [dict get $c row]
        if {[dict get $c pass] eq "pending"} { dict incr pend [dict get $c row] }
    }
    set unjudged {}
    dict for {row k} $pend {
        dict set unjudged $row "pending at $k of [dict get $all $row] conditions"
        if {[dict exists $listed $row]} {
            puts "$verdict $block: $row pending at $k of [dict get $all $row] conditions: [report::NotJudged $listed $row]"
        }
    }
    return [NotJudged $verdict $unjudged [dict keys $all] $listed]
}

proc cli::pex {argv} {
    lassign [LayoutOpt pex $argv {form short mc "" seed ""}] block opt
    tech::need_tools {magic xschem ngspice}
    if {[dict get $opt form] ni {short full}} { util::die "--form is short or full" USAGE }
    lassign [Load $block $opt] s sizes
    McOpt $opt $s
    spec::unjudged_for $s signoff
    set dir [dict get $opt dir]
    Drawn $block $dir
    lassign [layout::extract $dir $block] - pexnet
    set bb [layout::bbox $dir $block]
    lassign [PostLayout $block $s $sizes $opt $pexnet [expr {[dict get $bb area_um2] * 1e-6}]] pre post sec
    puts [format "%-13s %-8s %-6s %-5s %10s %10s  %s" row corner temp vdd pre post result]
    foreach c $post {
        set a [report::Find $pre [dict get $c row] [dict get $c corner] [dict get $c temp] [dict get $c vdd]]
        puts [format "%-13s %-8s %-6s %-5s %10s %10s  %s" [dict get $c row] [dict get $c corner] [dict get $c temp] \
            [dict get $c vdd] [util::fmt [dict get $a measured] 4] [util::fmt [dict get $c measured] 4] [dict get $c pass]]
    }
    puts "pex $block: benches (pre- and post-layout, [dict get $opt form] form) $sec s"
    set fails [PostFails $block $s $post]
    if {$fails} { util::die "$fails post-layout failures: figures past their limits (not known gaps), rows not judged that KNOWN_GAPS.md does not list, or its stale lines" SPECFAIL }
}

proc cli::signoff {argv} {
    lassign [LayoutOpt signoff $argv {form short mc "" seed "" out ""}] block opt
    tech::need_tools {magic klayout netgen xschem ngspice}
    if {[dict get $opt form] ni {short full}} { util::die "--form is short or full" USAGE }
    lassign [Load $block $opt] s sizes
    McOpt $opt $s
    # The rows KNOWN_GAPS.md lists as not judged by the sign-off: read (a
    # garbled list refused) before the layout and the benches.
    set listed [spec::unjudged_for $s signoff]
    set lay [layout::signoff $block $sizes [dict get $opt dir]]
    foreach line [layout::summary $lay $s] { puts "signoff: $line" }
    file mkdir [dict get $opt out]
    layout::png [dict get $lay gds] [file join [dict get $opt out] layout.png]
    if {![layout::clean $lay]} { util::die "layout is not clean (DRC, LVS or layout check)" SIGNOFF }
    lassign [PostLayout $block $s $sizes $opt [dict get $lay pexnet] [expr {[dict get $lay area_um2] * 1e-6}]] pre post sim
    dict set lay times benches $sim
    set md [report::postlayout $s $pre $post $lay $listed]
    report::section [file join [dict get $opt out] datasheet.md] post-layout $md
    set fails [PostFails $block $s $post]
    puts "signoff: benches (pre- and post-layout, [dict get $opt form] form) $sim s; wrote [file join [dict get $opt out] datasheet.md]"
    if {$fails} { util::die "$fails post-layout failures: figures past their limits (not known gaps), rows not judged that KNOWN_GAPS.md does not list, or its stale lines" SPECFAIL }
}

# cli::regress argv -- make regress: every spec of the suite (--dir) and
#   each block's own, sized over its whole range and its design (or a
#   refusal's best) benched in ngspice at every condition of the form. A
#   spec counts when it is sized and passes every row in ngspice (a block's
#   own spec: every miss listed in KNOWN_GAPS.md), or is refused only on
#   rows with a proof that ngspice confirms: its design misses the row at
#   the bound's condition, and no design of the suite (nor a block's own
#   committed one) benched under that spec there beats the bound. Prints
#   and writes (--out) the fraction, and per spec the outcome, the sizing's
#   time, the rows passing and each printed bound beside the best figure any
#   design reached at its condition. A suite spec that does not count must
#   be listed in KNOWN_GAPS.md ('Suite specs not met', form full): exit 1
#   names those that are not, and listed ones that now count.
proc cli::regress {argv} {
    set opt [Options $argv [dict create dir [file join [util::root] tests cases specs] form full mc "" \
        verify 1 own 1 out [file join [util::root] reports regress.md]]]
    if {[dict get $opt form] ni {short full}} { util::die "--form is short or full" USAGE }
    if {[dict get $opt own] ni {0 1}} { util::die "--own is 0 or 1" USAGE }
    if {[dict get $opt mc] ne ""} { Count $opt mc 2 }
    tech::need_tools {xschem ngspice magic}
    set specs {}
    if {[dict get $opt own]} {
        foreach b [block::names] { lappend specs [block::path $b spec] }
    }
    lappend specs {*}[lsort [glob -nocomplain -directory [dict get $opt dir] *.spec]]
    set gapsfile [file join [util::root] KNOWN_GAPS.md]
    set listed {}
    foreach g [spec::suite_gaps $gapsfile] {
        if {[dict get $g form] eq [dict get $opt form]} { dict set listed [dict get $g spec] $g }
    }
    # Every spec sized and benched (res: name -> dict), the designs kept
    # for the bound rule (name -> {spec sizes}).
    set res {}
    set designs {}
    foreach p $specs {
        set s [spec::read $p]
        set block [dict get $s block]
        set name [file rootname [file tail $p]]
        set own [expr {[file normalize $p] eq [file normalize [block::path $block spec]]}]
        set work [util::build_dir regress $name]
        # KNOWN_GAPS.md lists the blocks' own specs' misses only.
        if {!$own} { dict set s gaps "" }
        set t0 [clock milliseconds]
        set r [dict create spec $s own $own block $block outcome sized msg "" bounds {} design "" checks {} note ""]
        if {[catch {block::call $block size $s} sizes o]} {
            if {[lindex [dict get $o -errorcode] 0] ne "ADPOLE"} { return -options $o $sizes }
            switch -- [lindex [dict get $o -errorcode] 1] {
                OUTOFREACH - INFEASIBLE { dict set r outcome proof }
                NOTFOUND { dict set r outcome notfound }
                default { dict set r outcome error }
            }
            dict set r msg $sizes
            if {[dict exists $o -bounds]} { dict set r bounds [dict get $o -bounds] }
            if {[dict exists $o -design]} { dict set r design [dict get $o -design] }
        } else {
            if {[dict get $opt verify] && [block::has $block predict] && [catch {Verify $block $s $sizes 3} v o]} {
                if {[lindex [dict get $o -errorcode] 0] ne "ADPOLE"} { return -options $o $v }
                puts "regress: $name: $v"
            } elseif {[dict get $opt verify]} {
                # A sizing again that refused (the corrections put a row
                # out of reach): its design, refused as it says.
                set sizes [dict get $v sizes]
                if {[dict exists $v reach]} {
                    dict set r outcome [expr {[dict get $v code] eq "NOTFOUND" ? "notfound" : "proof"}]
                    dict set r msg [dict get $v reach]
                }
            }
            dict set r design $sizes
        }
        dict set r time [expr {([clock milliseconds] - $t0) / 1000.0}]
        puts "regress: $name: [dict get $r outcome] in [format %.0f [dict get $r time]] s[expr {[dict get $r msg] ne "" ? ": [dict get $r msg]" : ""}]"
        set z [dict get $r design]
        if {$z ne ""} {
            device::write_sizes $z [file join $work sizes.tcl] $p
            set n [lindex [McOpt $opt $s] 0]
            # The area row is judged on the layout drawn from the sizes,
            # as adpole bench judges it.
            if {[catch {
                set area [BenchLayout [dict get $s block] $s $z [file join $work layout]]
                set runs [bench::run $s $z $work [dict create form [dict get $opt form] n $n]]
                if {$area ne ""} { set runs [WithLayout $runs $area] }
                set runs
            } runs o]} {
                if {[lindex [dict get $o -errorcode] 0] ne "ADPOLE"} { return -options $o $runs }
                dict set r note "bench failed: $runs"
                puts "regress: $name: bench failed: $runs"
            } else {
                dict set r checks [bench::check $s $runs]
                dict set designs $name [list $s $z]
            }
        }
        dict set res $name $r
    }
    # The committed designs of the blocks take part in the bound rule too.
    foreach b [block::names] {
        if {![dict exists $designs $b] && [file exists [block::path $b sizes]]} {
            dict set designs $b [list [spec::read [block::path $b spec]] [device::read_sizes [block::path $b sizes] $b]]
        }
    }
    # The bound rule in ngspice: every design benched under the refused
    # spec at each bound's condition (the row's bench and the loop gain's,
    # for the rows the bound needs met).
    set bad 0
    set lines {}
    set table {}
    set ncount 0
    dict for {name r} $res {
        set s [dict get $r spec]
        set bl {}
        set confirmed 1
        dict for {row b} [dict get $r bounds] {
            set cond [dict get $b cond]
            set mrow [expr {$row eq "vcm" ? "icmr_hi" : $row}]
            set benches [lsort -unique [list [dict get $s row,$mrow bench] loopgain]]
            set best ""; set bestby ""; set beaten {}
            dict for {dn dz} $designs {
                lassign $dz ds z
                if {[dict get $ds block] ne [dict get $s block]} { continue }
                set w [util::build_dir regress $name bound-$row-$dn]
                if {[catch {bench::run $s $z $w [dict create conditions [list $cond] benches $benches]} runs o]} {
                    if {[lindex [dict get $o -errorcode] 0] ne "ADPOLE"} { return -options $o $runs }
                    puts "regress: $name: bound $row: $dn could not be benched: $runs"
                    set confirmed 0
                    continue
                }
                set fig [BoundFigure $s $row $b [bench::check $s $runs]]
                if {$fig eq ""} { continue }
                lassign $fig v met
                if {$best eq "" || ([dict get $b kind] eq "max" ? $v > $best : $v < $best)} { set best $v; set bestby $dn }
                if {$met && ([dict get $b kind] eq "max" ? $v > [dict get $b value] : $v < [dict get $b value])} {
                    lappend beaten "$dn [util::fmt $v 4]"
                }
            }
            # The refused design misses the row there (in ngspice).
            set misses 0
            foreach c [dict get $r checks] {
                if {[dict get $c row] eq $mrow && [list [dict get $c corner] [dict get $c temp] [dict get $c vdd]] eq $cond
                    && [dict get $c pass] eq "FAIL"} { set misses 1 }
            }
            if {$row eq "vcm"} {
                set vcm [spec::param $s vcm]
                foreach c [dict get $r checks] {
                    if {[dict get $c row] eq "icmr_hi" && [list [dict get $c corner] [dict get $c temp] [dict get $c vdd]] eq $cond
                        && [string is double -strict [dict get $c measured]] && [dict get $c measured] < $vcm} { set misses 1 }
                }
            }
            if {[llength $beaten]} { incr bad; set confirmed 0 }
            if {[dict get $b proved] && (!$misses || [llength $beaten])} { set confirmed 0 }
            set op [expr {[dict get $b kind] eq "max" ? "<=" : ">="}]
            lappend bl "$row $op [util::fmt [dict get $b value] 4] at [join $cond { }][expr {[dict get $b proved] ? " (proof)" : ""}]: best [expr {$best eq "" ? "none measured" : "[util::fmt $best 4] ($bestby)"}][expr {[llength $beaten] ? ", BEATEN by [join $beaten {, }]" : ""}][expr {[dict get $b proved] && !$misses ? ", the refused design meets it in ngspice" : ""}]"
        }
        # Rows passing in ngspice, and the misses (a block's own: unlisted).
        # A row not judged (pending: its bench not run) is a miss unless
        # KNOWN_GAPS.md lists it as not judged by bench.
        set npass 0; set nall 0; set miss {}
        set unj [spec::unjudged_for $s bench]
        foreach c [dict get $r checks] {
            if {[dict get $c pass] in {pass FAIL}} { incr nall }
            if {[dict get $c pass] eq "pass"} { incr npass }
            if {[dict get $c pass] eq "FAIL" && ![report::Known $c]} { lappend miss [dict get $c row] }
            if {[dict get $c pass] eq "pending" && ![dict exists $unj [dict get $c row]]} { lappend miss "[dict get $c row] (not judged)" }
        }
        set miss [lsort -unique $miss]
        # A block's own spec: its design benched with every miss listed
        # in KNOWN_GAPS.md, whatever the sizing's outcome.
        set outc [expr {[dict get $r own] ? "sized" : [dict get $r outcome]}]
        switch -- $outc {
            sized { set counts [expr {[dict get $r note] eq "" && ![llength $miss] && $nall > 0}] }
            proof { set counts [expr {[dict get $r note] eq "" && $confirmed}] }
            default { set counts 0 }
        }
        incr ncount $counts
        set verdict [expr {$counts ? ($outc eq "sized" ? "meets every row[expr {[dict get $r own] ? " but those KNOWN_GAPS.md lists" : ""}]" : "refused with a proof ngspice confirms") :
            "neither: [dict get $r outcome][expr {[llength $miss] ? ", misses [join $miss {, }]" : ""}][expr {[dict get $r note] ne "" ? ", [dict get $r note]" : ""}]"}]
        if {![dict get $r own]} {
            if {!$counts && ![dict exists $listed $name]} { incr bad; append verdict " (not listed in KNOWN_GAPS.md)" }
            if {$counts && [dict exists $listed $name]} { incr bad; append verdict " (listed in KNOWN_GAPS.md: take its line out)" }
            if {!$counts && [dict exists $listed $name]} { append verdict " (listed in KNOWN_GAPS.md)" }
        } elseif {!$counts} {
            incr bad
        }
        lappend lines [format "%-24s %-9s %s" $name [dict get $r outcome] $verdict]
        lappend table [list $name [dict get $r outcome] [format "%.0f s" [dict get $r time]] "$npass of $nall" \
            [expr {[llength [dict get $r checks]] ? [Agreement [dict get $r checks]] : "-"}] \
            [expr {[llength $bl] ? [join $bl "; "] : "-"}] $verdict]
    }
    set frac "$ncount of [dict size $res] specs sized and passing every row in ngspice, or refused only on rows with a proof ngspice confirms"
    puts "\n[format "%-24s %-9s %s" spec outcome result]"
    foreach l $lines { puts $l }
    puts "\nregress: $frac"
    set md "# Regression over the specification suite\n\nWritten by `adpole regress` (make regress): every spec of [file tail [dict get $opt dir]]/[expr {[dict get $opt own] ? " and each block's own" : ""}], sized over its whole range"
    append md "[expr {[dict get $opt verify] ? " (a sized one with --verify)" : ""}] and its design, or a refusal's best, benched in ngspice at every condition of its [dict get $opt form] form; "
    append md "each bound a refusal printed beside the best figure any design of the suite (or a block's committed one) reached in ngspice at its condition, benched under that spec. "
    append md "Time: the sizing on this run's workers.\n\n$frac.\n\n"
    append md "Model / ngspice: the worst prediction error of the full model over the conditions (GB and noise in %, PM in deg, A0 in dB), and the worst-case figures.\n\n"
    append md "| spec | outcome | sizing | checks passing | model / ngspice | bounds: bound at its condition, best figure in ngspice | result |\n|---|---|---|---|---|---|---|\n"
    foreach t $table { append md "| [join [lmap c $t { string map {| /} $c }] { | }] |\n" }
    util::write_atomic [dict get $opt out] $md
    puts "wrote [dict get $opt out]"
    if {$bad} { util::die "$bad specs or bounds fail the regression: a spec that neither meets every row nor is refused with a confirmed proof and is not listed in KNOWN_GAPS.md, a listed one that now counts, or a bound a design beats" SPECFAIL }
}

# cli::BoundFigure s row b checks -- a design's figure for a bound's row
#   ({value kind needs cond ...}) from its checks (bench::check) at the
#   bound's condition: {value met}, met 1 when it meets there the rows the
#   bound needs (idd, pm); the vcm bound's figure is the input range's top.
#   {} when the figure is not a number or was not measured there.
proc cli::BoundFigure {s row b checks} {
    set mrow [expr {$row eq "vcm" ? "icmr_hi" : $row}]
    set v ""; set met 1
    foreach c $checks {
        if {[list [dict get $c corner] [dict get $c temp] [dict get $c vdd]] ne [dict get $b cond]} { continue }
        set r [dict get $c row]
        if {$r eq $mrow && [string is double -strict [dict get $c measured]]} { set v [dict get $c measured] }
        if {$r in [dict get $b needs] && [dict get $c pass] ne "pass"} { set met 0 }
    }
    if {$v eq ""} { return {} }
    return [list $v $met]
}

# cli::VerifyMisses s checks -- the misses of simulated checks (bench::check)
#   that --verify corrects: row -> {margin mp {measured predicted}}, the
#   worst miss of each row. A miss it cannot correct from a ratio, a FAIL
#   whose measurement failed (not a number: "no crossing", "no event") or
#   that has no prediction (not a number), is the row's entry whatever its
#   other misses, the first such one: {margin m mp "" at "corner tempC
#   vddV" cause text} (margin "" for a failed measurement). A known gap's
#   miss is left out.
proc cli::VerifyMisses {s checks} {
    set miss {}
    foreach c $checks {
        set r [dict get $c row]
        if {[dict get $c pass] ne "FAIL" || [report::Known $c]} { continue }
        set m [dict get $c measured]; set p [dict get $c predicted]
        set at "[dict get $c corner] [dict get $c temp]C [dict get $c vdd]V"
        if {![string is double -strict $m]} {
            if {![dict exists $miss $r] || [dict get $miss $r mp] ne ""} {
                dict set miss $r [dict create margin "" mp "" at $at \
                    cause [expr {$m eq "" ? "not measured (its bench did not run)" : "the measurement failed ('$m')"}]]
            }
            continue
        }
        set margin [spec::margin [spec::row $s $r] $m]
        if {![string is double -strict $p]} {
            if {![dict exists $miss $r] || [dict get $miss $r mp] ne ""} {
                dict set miss $r [dict create margin $margin mp "" at $at \
                    cause "no prediction[expr {$p eq "" ? "" : " ('$p')"}] beside the simulated [util::fmt $m 4] [dict get [spec::row $s $r] unit]"]
            }
            continue
        }
        if {[dict exists $miss $r] && [dict get $miss $r mp] eq ""} { continue }
        if {![dict exists $miss $r] || $margin < [dict get $miss $r margin]} {
            dict set miss $r [dict create margin $margin mp [list $m $p]]
        }
    }
    return $miss
}

# cli::Agreement checks -- the worst error of the prediction against the
#   measurement for gb, pm, a0 and noise_1mhz over the checks, and their
#   worst simulated figures, as text.
proc cli::Agreement {checks} {
    set out {}
    foreach {row how} {gb pct pm diff a0 diff noise_1mhz pct} {
        set e ""; set worst ""
        foreach c $checks {
            if {[dict get $c row] ne $row} { continue }
            set p [dict get $c predicted]; set m [dict get $c measured]
            if {![string is double -strict $p] || ![string is double -strict $m] || $m == 0} { continue }
            set x [expr {$how eq "pct" ? 100.0 * ($p / $m - 1) : $p - $m}]
            if {$e eq "" || abs($x) > abs($e)} { set e $x }
            if {$worst eq "" || ([dict get $c kind] eq "min" ? $m < $worst : $m > $worst)} { set worst $m }
        }
        if {$e eq ""} { continue }
        lappend out "$row [format %+.3g $e][expr {$how eq "pct" ? "%" : ""}] (worst [util::fmt $worst 4])"
    }
    return [join $out "; "]
}

# cli::WorkDir block opt -- the work folder of a bench run, named by a hash
#   of what it simulates (the spec's and sizes' texts, form, copies, seed,
#   samples): two runs of different specs or designs side by side never
#   share one.
proc cli::WorkDir {block opt} {
    set parts {}
    foreach k {spec sizes} {
        set p [dict get $opt $k]
        if {![file readable $p]} { util::die "$p: cannot read file" USAGE }
        set f [open $p]; lappend parts [read $f]; close $f
    }
    foreach k {form mc seed process} {
        if {[dict exists $opt $k]} { lappend parts $k=[dict get $opt $k] }
    }
    return [util::build_dir $block bench [string range [util::hash_string $parts] 0 11]]
}

# cli::Lock dir -- hold dir for this process until it exits: a second run
#   of the same spec, sizes and form while the first is running is refused
#   (they would overwrite each other's decks and results). A lock left by a
#   process that has ended is taken over.
proc cli::Lock {dir} {
    file mkdir $dir
    set lock [file join $dir LOCK]
    if {![catch {open $lock {WRONLY CREAT EXCL}} f]} {
        puts $f [pid]; close $f
    } else {
        set ch [open $lock]; set other [string trim [read $ch]]; close $ch
        if {[string is integer -strict $other] && [file exists /proc/$other]} {
            util::die "another run (pid $other) is working in $dir on the same spec, sizes and form; wait for it to end" BUSY
        }
        set f [open $lock w]; puts $f [pid]; close $f
    }
    set ::cli::locked $lock
}

# cli::Verdict block checks nruns t0 out ?s? ?update? ?agree? -- the table
#   of figures on stdout, the prediction tolerances (bench::agreement),
#   the rows not judged, then the known gaps this run touched, each with
#   the range it measured. Returns the number of failures: misses not
#   listed in KNOWN_GAPS.md, predictions past their tolerance, rows
#   pending (not judged) that it does not list under 'Rows not judged'
#   for the bench and rows it lists there that this run judged
#   (cli::Unjudged; without s nothing is listed), and listed gaps that no
#   longer miss where they reach (the list must be cut when a figure is
#   met). update 1 writes the measured ranges into KNOWN_GAPS.md's
#   measured column.
proc cli::Verdict {block checks nruns t0 out {s ""} {update 0} {agree {}}} {
    set fails 0
    set known 0
    puts [format "%-13s %-8s %-6s %-5s %7s %9s %10s %10s  %s" row corner temp vdd brief limit predicted measured result]
    foreach c $checks {
        set lim "[expr {[dict get $c kind] eq "min" ? ">=" : "<="}][dict get $c limit]"
        set res [dict get $c pass]
        if {$res eq "FAIL" && [report::Known $c]} { set res "FAIL (known gap, issue [dict get $c known])"; incr known }
        puts [format "%-13s %-8s %-6s %-5s %7s %9s %10s %10s  %s" [dict get $c row] \
            [dict get $c corner] [dict get $c temp] [dict get $c vdd] [dict get $c brief] $lim \
            [util::fmt [dict get $c predicted] 4] [util::fmt [dict get $c measured] 4] $res]
        if {[dict get $c pass] eq "FAIL" && ![report::Known $c]} { incr fails }
    }
    puts "bench $block: $nruns conditions, [expr {([clock milliseconds] - $t0) / 1000.0}] s; wrote [file join $out datasheet.md]"
    if {$fails} { puts "bench $block: $fails figures fail their limits and are not in KNOWN_GAPS.md" }
    if {[llength $agree]} {
        set bad 0
        puts [format "%-13s %-8s %-6s %-5s %10s %10s %9s %9s  %s" "prediction" corner temp vdd predicted measured error tolerance result]
        foreach a $agree {
            puts [format "%-13s %-8s %-6s %-5s %10s %10s %9s %9s  %s" [dict get $a row] [dict get $a corner] \
                [dict get $a temp] [dict get $a vdd] [util::fmt [dict get $a predicted] 4] \
                [util::fmt [dict get $a measured] 4] [util::fmt [dict get $a error] 3] \
                "[dict get $a tol] [dict get $a unit]" [dict get $a pass]]
            if {[dict get $a pass] eq "FAIL"} { incr bad }
        }
        if {$bad} { puts "bench $block: $bad predictions lie past their tolerance (the spec's agree lines)" }
        incr fails $bad
    }
    # A row pending (its bench not run) is not judged: a failure unless
    # KNOWN_GAPS.md lists it for the bench.
    foreach line [Unjudged $block $s $checks bench] {
        puts "bench $block: $line"
        incr fails
    }
    if {$s ne ""} { incr fails [Gaps $block $s $checks $update] }
    return $fails
}

# cli::Gaps block s checks update -- each known gap of the block that this
#   run's conditions reach (bench::gap_status: where it alone covers them):
#   the range measured there, or a failure when it no longer misses.
#   Returns the number of such stale gaps.
proc cli::Gaps {block s checks update} {
    set stale 0
    set cells {}
    foreach st [bench::gap_status $s $checks] {
        if {![dict get $st reached]} { continue }
        set g [dict get $st gap]
        set what "[dict get $g row] at [dict get $g cond]"
        if {[dict get $st stale]} {
            puts "bench $block: known gap '$what' (KNOWN_GAPS.md line [dict get $g line]) no longer misses where it alone reaches: take it out of the list"
            incr stale
            continue
        }
        set hit [dict get $st misses]
        if {![llength $hit]} { continue }
        set pred [dict get $st predicted]
        set rd [spec::row $s [dict get $g row]]
        set lim "[expr {[dict get $rd kind] eq "min" ? ">=" : "<="}] [dict get $rd limit] [dict get $rd unit] (brief [dict get $rd brief])"
        set m "[Range $hit] ([llength $hit] conditions; predicted [expr {[llength $pred] ? [Range $pred] : "-"}])"
        puts "bench $block: known gap '$what': measured $m against $lim (issue [dict get $g issue])"
        dict set cells [dict get $g line] [list $m $lim]
    }
    if {$update && [dict size $cells]} { WriteGapRanges [dict get $s gaps] $cells }
    return $stale
}

# cli::Range values -- "lo to hi" (or one value), 5 digits.
proc cli::Range {values} {
    set lo [util::fmt [tcl::mathfunc::min {*}$values] 5]
    set hi [util::fmt [tcl::mathfunc::max {*}$values] 5]
    return [expr {$lo eq $hi ? $lo : "$lo to $hi"}]
}

# cli::WriteGapRanges path cells -- the measured and limit columns of
#   KNOWN_GAPS.md's lines (dict line -> {measured limit}), from this run and
#   the spec; the rest of the file as it is.
proc cli::WriteGapRanges {path cells} {
    set f [open $path]; set lines [split [read $f] \n]; close $f
    dict for {n mc} $cells {
        set row [split [lindex $lines $n-1] |]
        lset row 4 " [lindex $mc 0] "
        lset row 5 " [lindex $mc 1] "
        lset lines $n-1 [join $row |]
    }
    util::write_atomic $path [join $lines \n]
}

# cli::main argv -- dispatch; user errors become one line and exit 1.
proc cli::main {argv} {
    variable usage
    set argv [lassign $argv cmd]
    if {$cmd in {"" -h --help help}} { puts $usage; exit [expr {$cmd eq ""}] }
    if {[info commands ::cli::$cmd] eq "" || ![regexp {^[a-z]} $cmd] || $cmd eq "main"} {
        puts stderr "adpole: unknown command '$cmd'\n$usage"
        exit 2
    }
    set failed [catch {$cmd $argv} msg opts]
    if {[info exists ::cli::locked]} { file delete $::cli::locked }
    if {$failed} {
        if {[lindex [dict get $opts -errorcode] 0] eq "ADPOLE"} {
            puts stderr "adpole: $msg"
            # Not found (no design meets every row, and no bound proves one
            # out of reach) exits 4; every other refusal and user error 1.
            exit [expr {[lindex [dict get $opts -errorcode] 1] eq "NOTFOUND" ? 4 : 1}]
        }
        puts stderr "adpole: internal error: $msg\n[dict get $opts -errorinfo]"
        exit 3
    }
    exit 0
}
