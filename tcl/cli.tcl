# cli.tcl -- the subcommands of bin/adpole.
#
# Each subcommand parses '--name value' options against a dict of defaults.
# A user error prints one line 'adpole: <cause>' on stderr and exits 1.

namespace eval cli {
    namespace export main
    variable usage {usage: adpole <command> [options]
  characterize [--corners "tt ss"] [--temps "27"] [--short] [--force] [--jobs N]
        build the gm/ID tables (build/lut/)
  lut DEVICE --corner C --temp T --l L_um (--gmid G | --id_w A_per_um) [--vds V] [--vsb V]
        interpolated table quantities as key=value lines
  size [SPEC] [--design]
        size the block of a spec (spec/opamp.spec, spec/bod.spec); writes
        build/<block>/sizes.tcl (and design/<block>/sizes.tcl with --design)
  schematic [opamp|bod] [--sizes design/<block>/sizes.tcl] [--dir build/<block>/xschem]
        write <block>.sch, <block>.sym and the benches <block>_tb-*.sch
        ('make schematic' writes the committed views: --dir xschem)
  bench opamp [--form short|full] [--sizes FILE] [--mc 30] [--process 0] [--seed 1] [--out build/opamp/report]
        run every bench over the corners; figures.csv, datasheet.md, plots;
        --process N adds N process Monte Carlo samples (kit's mc library):
        process.md; exits 1 if a figure fails that KNOWN_GAPS.md does not
        list, or a listed gap no longer misses; --update-gaps writes the
        measured ranges into KNOWN_GAPS.md. Reports go under build/ unless
        --out says otherwise ('make sim' writes reports/opamp)
  bench bod [--form short|full] [--sizes FILE] [--mc 30] [--out build/bod/report]
        the brown-out monitor's benches; figures.csv, datasheet.md, plots
  plot-lut [--corner tt] [--temp 27] [--vds 0.9] [--out build/lut/plots]
        PNG plots of the tables
  layout opamp [--sizes FILE] [--dir build/opamp/layout]
        draw the op amp in Magic: opamp.mag and opamp.gds in --dir; prints the area
  check-layout [--dir build/opamp/layout]
        the pair's common centroid, dummies and guard ring on a drawn layout;
        exits 1 naming what is wrong
  signoff opamp [--sizes FILE] [--dir build/opamp/layout] [--out build/opamp/report] [--form short|full]
        layout, Magic and KLayout DRC, LVS, layout check, extraction, and the
        benches on the extracted netlist beside the schematic's; exits 1 on
        any error}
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
proc cli::Count {opt name least} {
    set v [dict get $opt $name]
    if {![string is integer -strict $v] || $v < $least} {
        util::die "option --$name needs a whole number of at least $least, got '$v'" USAGE
    }
    return $v
}

proc cli::characterize {argv} {
    set opt [Options $argv {corners {} temps {} jobs 0 short 0 force 0} {short force}]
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
    set opt [Options $argv {corner tt temp 27 l {} gmid {} id_w {} vds 0.9 vsb 0}]
    if {[dict get $opt l] eq ""} { util::die "lut needs --l (um)" USAGE }
    set have [expr {([dict get $opt gmid] ne "") + ([dict get $opt id_w] ne "")}]
    if {$have != 1} { util::die "lut needs exactly one of --gmid and --id_w" USAGE }
    set args [list $dev [dict get $opt corner] [Number $opt temp] [Number $opt l]]
    if {[dict get $opt gmid] ne ""} {
        set r [lut::lookup {*}$args [Number $opt gmid] [Number $opt vds] [Number $opt vsb]]
    } else {
        set r [lut::inverse {*}$args [Number $opt id_w] [Number $opt vds] [Number $opt vsb]]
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
    foreach f [plot::lut [dict get $opt corner] [Number $opt temp] \
                   [Number $opt vds] [dict get $opt out]] {
        puts "wrote $f"
    }
}

proc cli::size {argv} {
    set path [file join [util::root] spec opamp.spec]
    if {[llength $argv] && ![string match --* [lindex $argv 0]]} {
        set argv [lassign $argv path]
    }
    set opt [Options $argv {design 0} {design}]
    set s [spec::read $path]
    set t0 [clock milliseconds]
    if {[dict get $s block] eq "bod"} { return [SizeBod $s $path $opt $t0] }
    set sizes [opamp7t::size $s]
    set pred [opamp7t::predict $s $sizes]
    set out [file join [util::build_dir opamp] sizes.tcl]
    opamp7t::write_sizes $sizes $out $path
    puts "adpole size: [dict get $s block] from $path at [dict get $sizes choices corner] [dict get $sizes choices temp]C"
    puts ""
    DeviceTable $sizes
    set b [dict get $sizes bias]
    set det [dict get $pred detail]
    puts "\nibias [util::fmt [expr {[dict get $b ibias] * 1e6}]] uA, tail [util::fmt [expr {[dict get $b itail] * 1e6}]] uA, second stage [util::fmt [expr {[dict get $b i5] * 1e6}]] uA"
    puts "gm1 [util::fmt [expr {[dict get $det gm1] * 1e6}]] uS, gm3/gm1 [util::fmt [expr {[dict get $det gm3] / [dict get $det gm1]}] 3], gm5 [util::fmt [expr {[dict get $det gm5] * 1e6}]] uS"
    puts "poles: p1 [util::fmt [dict get $det p1_hz] 3] Hz, p2 [util::fmt [expr {[dict get $det p2_hz] / 1e6}] 3] MHz (gm5/CL [util::fmt [expr {[dict get $det p2_lecture_hz] / 1e6}] 3] MHz), mirror p3 [util::fmt [expr {[dict get $det p3_hz] / 1e6}] 3] MHz, Rz pole [expr {[dict get $det p4_hz] eq "Inf" ? "none" : "[util::fmt [expr {[dict get $det p4_hz] / 1e6}] 3] MHz"}], zero [expr {[dict get $det z_hz] eq "Inf" ? "at infinity (Rz = 1/gm5)" : "[util::fmt [expr {[dict get $det z_hz] / 1e6}] 3] MHz"}]"
    set ccmin [dict get $sizes choices cc_min_pm]
    set cc [dict get $det cc]
    puts "Cc [util::fmt [expr {$cc * 1e12}] 4] pF for PM [util::fmt [expr {[spec::limit $s pm] + [spec::choice $s margin_pm]}] 3] deg; the least Cc for the [spec::limit $s pm] deg limit is [util::fmt [expr {$ccmin * 1e12}] 4] pF: chosen Cc is [format %.0f [expr {($cc / $ccmin - 1) * 100}]] % above it"
    puts "M5 at the load's VGS: gm/ID [util::fmt [dict get $det gmid5] 3], VDS(sat) [util::fmt [dict get $det vdsat5] 3] V; systematic offset (VGS5 - VGS3)/A1 = [util::fmt [dict get $det sys_offset_mv] 2] mV"
    foreach w [dict get $det warnings] { puts "warning: $w" }
    puts ""
    Written $s $sizes $pred $path $opt $t0
}

# cli::Written s sizes pred path opt t0 -- the prediction table, then the
#   sizes written to build/<block>/ (and design/<block>/ with --design).
proc cli::Written {s sizes pred path opt t0} {
    puts [opamp7t::report $s $pred]
    set out [file join [util::build_dir [dict get $s block]] sizes.tcl]
    opamp7t::write_sizes $sizes $out $path
    puts "\nwrote $out"
    if {[dict get $opt design]} {
        set d [file join [util::root] design [dict get $s block] sizes.tcl]
        file mkdir [file dirname $d]
        opamp7t::write_sizes $sizes $d [file tail $path]
        puts "wrote $d"
    }
    puts "sized in [expr {[clock milliseconds] - $t0}] ms"
}

# cli::DeviceTable sizes -- one line per device.
proc cli::DeviceTable {sizes} {
    puts [format "%-4s %-13s %8s %6s %3s" dev type W(um) L(um) nf]
    dict for {n d} [dict get $sizes devices] {
        switch -glob -- [dict get $d type] {
            *fet* { puts [format "%-4s %-13s %8.2f %6.2f %3d" $n [dict get $d type] [dict get $d w] [dict get $d l] [dict get $d nf]] }
            cap*  { puts [format "%-4s %-13s %8.2f %6.2f  x%d  C = %s pF" $n [dict get $d type] [dict get $d w] [dict get $d l] [dict get $d mult] [util::fmt [expr {[dict get $d c] * 1e12}] 4]] }
            res*  { puts [format "%-4s %-13s %8.2f %6.2f  x%d  R = %s ohm" $n [dict get $d type] [dict get $d w] [dict get $d l] [dict get $d mult] [util::fmt [dict get $d r] 4]] }
        }
    }
}

# cli::SizeBod s path opt t0 -- size the brown-out monitor.
proc cli::SizeBod {s path opt t0} {
    set sizes [bod::size $s]
    set pred [bod::predict $s $sizes]
    set c [dict get $sizes choices]
    puts "adpole size: bod from $path at [dict get $c corner] [dict get $c temp]C"
    puts ""
    DeviceTable $sizes
    set b [dict get $sizes bias]
    puts "\nibias [util::fmt [expr {[dict get $b ibias] * 1e6}]] uA at the trip (VSG7 [util::fmt [dict get $c vsg7] 3] V), tail [util::fmt [expr {[dict get $b itail] * 1e6}]] uA, second stage [util::fmt [expr {[dict get $b i5] * 1e6}]] uA"
    puts "divider k = [util::fmt [dict get $c k] 4], hysteresis ratio r = Rin/(Rin+Rh) = [util::fmt [dict get $c r] 4]"
    puts "vref [dict get $c vref] V (nominal, external): falling trip = (1-r) vref/k, so d(trip)/d(vref) = [util::fmt [expr {(1 - [dict get $c r]) / [dict get $c k]}] 4] V/V; the reference's output resistance adds to Rin"
    puts ""
    Written $s $sizes $pred $path $opt $t0
}

proc cli::schematic {argv} {
    set block opamp
    if {[llength $argv] && ![string match --* [lindex $argv 0]]} { set argv [lassign $argv block] }
    if {$block ni {opamp bod}} { util::die "schematic: no block '$block' (opamp or bod)" USAGE }
    set opt [Options $argv [dict create sizes [file join [util::root] design $block sizes.tcl] \
        dir [util::build_dir $block xschem] spec [file join [util::root] spec $block.spec]]]
    set s [spec::read [dict get $opt spec]]
    set sizes [opamp7t::read_sizes [dict get $opt sizes]]
    set dir [dict get $opt dir]
    set ns [expr {$block eq "opamp" ? "opamp7t" : "bod"}]
    set nb [expr {$block eq "opamp" ? "opampbench" : "bodbench"}]
    puts "wrote [${ns}::schematic $sizes $dir]"
    xschem::symdir [file normalize $dir]
    dict for {b p} [${nb}::write_benches $s $sizes $dir] { puts "wrote $p" }
    set net [xschem::netlist [file join $dir $block.sch] [util::build_dir $block netlist] "" $dir]
    puts "netlisted $net"
}

proc cli::bench {argv} {
    if {[lindex $argv 0] eq "bod"} { return [BenchBod [lrange $argv 1 end]] }
    if {[lindex $argv 0] ne "opamp"} { util::die "bench needs a block: opamp or bod" USAGE }
    lassign [BenchRun opamp [lrange $argv 1 end] {process 0}] opt s sizes runs checks out t0
    set np [Count $opt process 0]
    # Plots at the nominal condition (tt, 27 C, nominal supply) when run.
    set nom [lindex $runs 0]
    foreach r $runs {
        if {[dict get $r corner] eq "tt" && [dict get $r temp] == 27 &&
            [dict get $r vdd] == [spec::param $s vdd]} { set nom $r }
    }
    set plots [report::plots $nom $out]
    report::datasheet $s $checks $runs [file join $out datasheet.md] $plots \
        "Form: [dict get $opt form]; offset from [dict get $opt mc] Monte Carlo copies (seed [dict get $opt seed]). Area: see the post-layout section (adpole signoff)."
    set fails [Verdict opamp $checks [llength $runs] $t0 $out $s [dict get $opt update-gaps]]
    if {$np > 0} {
        set t1 [clock milliseconds]
        set pruns [opampbench::process $s $sizes [file join [dict get $opt work] process] $np [Number $opt seed]]
        set st [opampbench::stats $s [opampbench::check $s $pruns]]
        set md [report::process $s $st $np [Number $opt seed]]
        util::write_atomic [file join $out process.md] $md
        dict for {row v} $st { incr fails [dict get $v fails] }
        puts [string trimright $md]
        puts "bench opamp: process Monte Carlo, $np samples, [expr {([clock milliseconds] - $t1) / 1000.0}] s; wrote [file join $out process.md]"
    }
    if {$fails} { util::die "$fails figures fail their limits (not known gaps) or known gaps no longer miss" SPECFAIL }
}

proc cli::layout {argv} {
    if {[lindex $argv 0] ne "opamp"} { util::die "layout needs a block: opamp" USAGE }
    set opt [Options [lrange $argv 1 end] [dict create \
        sizes [file join [util::root] design opamp sizes.tcl] \
        dir [util::build_dir opamp layout]]]
    set r [layout::draw [opamp7t::read_sizes [dict get $opt sizes]] [dict get $opt dir]]
    puts [format "layout opamp: %.1f x %.1f um = %.5f mm2; wrote %s" [dict get $r w_um] [dict get $r h_um] \
        [expr {[dict get $r area_um2] * 1e-6}] [file join [dict get $opt dir] opamp.mag]]
}

proc cli::check-layout {argv} {
    set opt [Options $argv [dict create dir [util::build_dir opamp layout]]]
    set dir [dict get $opt dir]
    if {![file exists [file join $dir opamp.mag]]} { util::die "no layout in $dir (run adpole layout opamp)" NOLAYOUT }
    layout::extract $dir
    set c [layout::check $dir]
    if {[llength [dict get $c problems]]} {
        foreach p [dict get $c problems] { puts "check-layout: $p" }
        util::die "[llength [dict get $c problems]] layout check failures" LAYOUTCHECK
    }
    puts [format "check-layout: pair common-centroid (centroids %.3f um apart), dummies at both ends, guard ring closed" \
        [dict get $c centroid_dx_um]]
}

proc cli::signoff {argv} {
    if {[lindex $argv 0] ne "opamp"} { util::die "signoff needs a block: opamp" USAGE }
    set opt [Options [lrange $argv 1 end] [dict create form short mc 30 seed 1 \
        sizes [file join [util::root] design opamp sizes.tcl] \
        spec [file join [util::root] spec opamp.spec] \
        dir [util::build_dir opamp layout] out [util::build_dir opamp report]]]
    set n [Count $opt mc 2]
    set seed [Count $opt seed 0]
    set s [spec::read [dict get $opt spec]]
    set sizes [opamp7t::read_sizes [dict get $opt sizes]]
    set lay [layout::signoff $sizes [dict get $opt dir]]
    foreach line [layout::summary $lay $s] { puts "signoff: $line" }
    file mkdir [dict get $opt out]
    layout::png [dict get $lay gds] [file join [dict get $opt out] layout.png]
    if {![layout::clean $lay]} { util::die "layout is not clean (DRC, LVS or layout check)" SIGNOFF }
    set area [dict create layout [dict create area_mm2 [expr {[dict get $lay area_um2] * 1e-6}]]]
    set o [dict create form [dict get $opt form] n $n seed $seed]
    set work [util::build_dir opamp signoff]
    set t0 [clock milliseconds]
    set checks {}
    foreach {k dut} [list pre "" post [dict get $lay pexnet]] {
        set runs [opampbench::run $s $sizes [file join $work $k] [dict merge $o [dict create dut $dut]]]
        set rr {}
        foreach r $runs { dict set r results [dict merge [dict get $r results] $area]; lappend rr $r }
        dict set checks $k [opampbench::check $s $rr]
    }
    set sim [expr {([clock milliseconds] - $t0) / 1000.0}]
    dict set lay times benches $sim
    set md [report::postlayout $s [dict get $checks pre] [dict get $checks post] $lay]
    report::section [file join [dict get $opt out] datasheet.md] post-layout $md
    set fails 0
    foreach c [dict get $checks post] {
        if {[dict get $c pass] eq "FAIL" && ![report::Known $c]} {
            incr fails
            puts "signoff: post-layout [dict get $c row] at [dict get $c corner] [dict get $c temp] C [dict get $c vdd] V: [util::fmt [dict get $c measured] 4] against [dict get $c limit] FAIL"
        }
    }
    puts "signoff: benches (pre- and post-layout, [dict get $opt form] form) $sim s; wrote [file join [dict get $opt out] datasheet.md]"
    if {$fails} { util::die "$fails post-layout figures fail their limits" SPECFAIL }
}

# cli::BenchBod argv -- the brown-out monitor's benches over the corners.
proc cli::BenchBod {argv} {
    lassign [BenchRun bod $argv] opt s sizes runs checks out t0
    set nom [lindex $runs 0]
    foreach r $runs { if {[dict get $r corner] eq "tt" && [dict get $r temp] == 27} { set nom $r } }
    set plots [report::bod_plots $s $nom $out]
    report::datasheet $s $checks $runs [file join $out datasheet.md] $plots \
        "Form: [dict get $opt form]; trip spread from [dict get $opt mc] Monte Carlo copies (seed [dict get $opt seed]). vref [spec::param $s vref] V (ideal, external)."
    set fails [Verdict bod $checks [llength $runs] $t0 $out $s [dict get $opt update-gaps]]
    if {$fails} { util::die "$fails figures fail their limits (not known gaps) or known gaps no longer miss" SPECFAIL }
}

# cli::BenchRun block argv ?extra? -- parse a bench command's options, run
#   the block's benches and write figures.csv. Returns {opt s sizes runs
#   checks out t0}.
proc cli::BenchRun {block argv {extra {}}} {
    set opt [Options $argv [dict merge [dict create form short mc 30 seed 1 \
        sizes [file join [util::root] design $block sizes.tcl] \
        spec [file join [util::root] spec $block.spec] \
        out [util::build_dir $block report] work "" update-gaps 0] $extra] update-gaps]
    if {[dict get $opt form] ni {short full}} { util::die "--form is short or full" USAGE }
    # Every check of the options before any simulation.
    set n [Count $opt mc 2]
    set seed [Count $opt seed 0]
    if {[dict exists $extra process]} { Count $opt process 0 }
    set s [spec::read [dict get $opt spec]]
    set sizes [opamp7t::read_sizes [dict get $opt sizes]]
    set work [dict get $opt work]
    if {$work eq ""} { set work [WorkDir $block $opt] }
    Lock $work
    dict set opt work $work
    set t0 [clock milliseconds]
    set ns [expr {$block eq "opamp" ? "opampbench" : "bodbench"}]
    set runs [${ns}::run $s $sizes $work [dict create \
        form [dict get $opt form] n $n seed $seed]]
    set checks [${ns}::check $s $runs]
    set out [dict get $opt out]
    file mkdir $out
    report::figures_csv $checks [file join $out figures.csv]
    return [list $opt $s $sizes $runs $checks $out $t0]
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

# cli::Verdict block checks nruns t0 out ?s? ?update? -- the table of figures
#   on stdout, then the known gaps this run touched, each with the range it
#   measured. Returns the number of failures: misses not listed in
#   KNOWN_GAPS.md, and listed gaps that no longer miss anywhere they cover
#   (the list must be cut when a figure is met). update 1 writes the
#   measured ranges into KNOWN_GAPS.md's measured column.
proc cli::Verdict {block checks nruns t0 out {s ""} {update 0}} {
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
    if {$s ne ""} { incr fails [Gaps $block $s $checks $update] }
    return $fails
}

# cli::Gaps block s checks update -- each known gap of the block that this
#   run's conditions reach: the range measured there, or a failure when it
#   no longer misses. Returns the number of such stale gaps.
proc cli::Gaps {block s checks update} {
    set stale 0
    set cells {}
    foreach g [spec::gaps $s] {
        set hit {}
        set pred {}
        set reached 0
        foreach c $checks {
            if {[dict get $c row] ne [dict get $g row] || ![spec::gap_matches $g $c]} { continue }
            set reached 1
            if {[dict get $c pass] eq "FAIL" && [string is double -strict [dict get $c measured]]} {
                lappend hit [dict get $c measured]
                if {[string is double -strict [dict get $c predicted]]} { lappend pred [dict get $c predicted] }
            }
        }
        if {!$reached} { continue }
        set what "[dict get $g row] at [dict get $g cond]"
        if {![llength $hit]} {
            puts "bench $block: known gap '$what' (KNOWN_GAPS.md line [dict get $g line]) no longer misses: take it out of the list"
            incr stale
            continue
        }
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
    if {[info commands ::cli::$cmd] eq "" || $cmd in {main Options Number}} {
        puts stderr "adpole: unknown command '$cmd'\n$usage"
        exit 2
    }
    set failed [catch {$cmd $argv} msg opts]
    if {[info exists ::cli::locked]} { file delete $::cli::locked }
    if {$failed} {
        if {[lindex [dict get $opts -errorcode] 0] eq "ADPOLE"} {
            puts stderr "adpole: $msg"
            exit 1
        }
        puts stderr "adpole: internal error: $msg\n[dict get $opts -errorinfo]"
        exit 3
    }
    exit 0
}
