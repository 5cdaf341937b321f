# brief.tcl -- the user's brief (../shared/reference/mission.md) read from
# its own lines, and what the tool uses held against it (sourced by
# brief.test). The brief is the authority: a row, a unit, a kind, a limit,
# a bench condition, a corner list, a Monte Carlo count or a prediction
# tolerance that differs from it, or eases it, is a finding that names the
# item; so is a block, bench, check or fault the brief names that is
# neither built nor listed in KNOWN_GAPS.md.
#
# What is read where:
#   the brief   mission.md, its quoted lines (requirements 3 to 6, the
#               acceptance list, the later releases, the CI paragraph);
#   the specs   blocks/<block>/<block>.spec (spec::read);
#   the benches the netlists the tool writes for them (bench::write_benches,
#               xschem), so that a bench edited by hand is caught too.
# Non-ASCII characters of the brief are written here as \u escapes (the
# file is sourced in the system encoding, which CI may not set to UTF-8).

namespace eval brief {
    # The brief's names of its figures -> spec rows, per block. A figure of
    # the brief that has no name here is a finding: the map follows the brief.
    variable rows {
        opamp7t {
            A0 a0  GB gb  {phase margin} pm  {input noise} noise_1mhz
            {integrated noise} noise_int  {offset sigma} offset  CMRR cmrr
            PSRR {psrr_vdd psrr_vss}  {slew rate} slew  {supply current} idd
            area area
        }
        bod {
            {falling trip} {trip_fall_lo trip_fall}  hysteresis {hyst_min hyst_max}
            {input-referred rms noise} noise  {supply current} idd
        }
    }
    # The brief's units -> the specs'.
    variable units [list dB dB MHz MHz \u00b0 deg nV/\u221aHz nV/rtHz \u00b5Vrms uVrms \
        mV mV V/\u00b5s V/us \u00b5A uA mm\u00b2 mm2 V V]
    # The acceptance list's names: prediction tolerances and Monte Carlo rows.
    variable tolrows {GB gb {phase margin} pm A0 a0}
    variable mcrows {offset {opamp7t offset} {trip point} {bod trip_sigma trip_mc_worst}}
    # The benches that measure the op amp's brief rows must run it as the
    # brief does (CL, unity feedback): the rows' benches, read from the spec.
    # Fractions in words.
    variable fractions {half 2 third 3 quarter 4 fifth 5 tenth 10}
    # Every bench's loads and feedback elements, written here apart from the
    # blocks' bench code: per block, per bench (* the others), per pin of
    # each instance of the block, the R, C and L elements on that pin's net
    # as {letter param other}: the element's value is the spec's param
    # (none where the param is 0), its other end the instance's pin other
    # (0: ground, *: a net of no pin). The op amp's step bench: inverting
    # gain -1, the input's and the feedback's resistor and capacitor the
    # spec's step network; its DC bench drives no load.
    variable loads {
        opamp7t {
            step {out {{C cl 0} {R step_rdc inn} {C step_cf inn}}
                  inn {{R step_rdc out} {C step_cf out} {R step_rdc *} {C step_cf *}}}
            dc   {out {}}
            *    {out {{C cl 0}}}
        }
        bod {
            *    {out {{C cl 0}}}
        }
    }
}

# brief::locate top -- the brief's path: shared/reference/mission.md beside
#   the checkout (as CI lays it out), else beside the repository this one
#   was cloned from (a clean clone made on the workplace for a check). An
#   error naming both places when neither holds it.
proc brief::locate {top} {
    set rel [file join shared reference mission.md]
    set tried [list [file join [file dirname $top] $rel]]
    if {![catch {exec git -C $top config --get remote.origin.url} url] && [file isdirectory $url]} {
        lappend tried [file join [file dirname [file normalize $url]] $rel]
    }
    foreach p $tried { if {[file readable $p]} { return $p } }
    error "brief: no mission.md at [join $tried { or }]"
}

# brief::lines path -- the brief's quoted lines ('> ' taken off), read as UTF-8.
proc brief::lines {path} {
    set f [open $path]
    fconfigure $f -encoding utf-8
    set text [read $f]
    close $f
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^>\s?(.*)$} $l - x]} { lappend out [string trimright $x] }
    }
    if {![llength $out]} { error "$path: no quoted lines (the brief is quoted with '>')" }
    return $out
}

# brief::si value unit -- {value base}: a figure in Hz, F, s or V with an SI
#   prefix (MHz, kHz, pF, \u00b5s, ms) in the base unit.
proc brief::si {value unit} {
    set pre [dict create G 1e9 M 1e6 k 1e3 m 1e-3 \u00b5 1e-6 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    foreach base {Hz F s V} {
        if {$unit eq $base} { return [list [expr {double($value)}] $base] }
        set n [string length $base]
        if {[string length $unit] == $n + 1 && [string range $unit 1 end] eq $base
                && [dict exists $pre [string index $unit 0]]} {
            return [list [expr {$value * [dict get $pre [string index $unit 0]]}] $base]
        }
    }
    error "brief: unit '$unit' is not Hz, F, s or V with a prefix"
}

# brief::spice text -- a SPICE number (1k, 100Meg, 1e6, 2.5u) as a double;
#   "" when it is not one.
proc brief::spice {text} {
    set t [string tolower [string trim $text]]
    if {[string is double -strict $t]} { return [expr {double($t)}] }
    foreach {suf m} {meg 1e6 g 1e9 t 1e12 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {[regexp "^(\[-+0-9.eE\]+)$suf\[a-z\]*$" $t - v] && [string is double -strict $v]} {
            return [expr {$v * $m}]
        }
    }
    return ""
}

# brief::Split text ?and? -- the names of 'A, B and C' (or 'A and B'); with
#   and 0, of 'A, B, and C' only at the commas (names that hold 'and').
proc brief::Split {text {and 1}} {
    set m [list ", and " \x01 ", " \x01]
    if {$and} { lappend m " and " \x01 }
    set t [string map $m $text]
    return [lmap x [split $t \x01] { string trim $x }]
}

# brief::parse path -- the brief as a dict:
#   opamp7t {vdd cl_f feedback figures}, bod {figures ramps_s dip powerup},
#   figures: list of dicts {name kind value unit cond} (kind min, max or
#   at; cond: at_hz, band_hz); acceptance {corners mc mcfor tol}
#   (tol: name -> {value unit}); items: the blocks, benches, checks and
#   faults it names, as {where text}.
proc brief::parse {path} {
    set L [lines $path]
    set text [join $L \n]
    set b [dict create]
    # Sections: a line '3. ...' opens requirement 3; 'Acceptance:' and the
    # paragraphs after it follow.
    set sec ""
    set bullets {}
    set para {}
    foreach l $L {
        if {[regexp {^(\d+)\. } $l - n]} { set sec $n }
        if {$l eq "Acceptance:"} { set sec acceptance }
        if {[regexp {^- (.*)$} $l - x]} { dict lappend bullets $sec $x; continue }
        if {[regexp {^\s+- (.*)$} $l - x]} { dict lappend bullets $sec/sub $x; continue }
        if {$l ne ""} { dict lappend para $sec $l }
    }
    foreach need {3 4 6 acceptance} {
        if {![dict exists $bullets $need]} { error "brief: no list under requirement '$need'" }
    }
    foreach need {5 6} {
        if {![dict exists $para $need]} { error "brief: no text under requirement $need" }
    }
    # Requirement 3: the op amp's supply, load, feedback and table.
    if {![regexp {op amp at ([0-9.]+) V\.} $text - vdd]} { error "brief: no op amp supply" }
    if {![regexp {drives CL = ([0-9.]+) (\S+) at (\w+) feedback} $text - clv clu fb]} { error "brief: no load" }
    dict set b opamp7t vdd [expr {double($vdd)}]
    dict set b opamp7t cl_f [lindex [si $clv $clu] 0]
    dict set b opamp7t feedback $fb
    dict set b opamp7t figures [Figures [dict get $bullets 3]]
    # Requirement 6: the monitor's targets and benches.
    dict set b bod figures [Figures [dict get $bullets 6]]
    set p6 [join [dict get $para 6] " "]
    if {![regexp {ramps \(([0-9.]+) (\S+) and ([0-9.]+) ([^ )]+)\)} $p6 - a au c cu]} { error "brief: no ramp times" }
    dict set b bod ramps_s [list [lindex [si $a $au] 0] [lindex [si $c $cu] 0]]
    dict set b bod dip [regexp {a dip below the trip point} $p6]
    dict set b bod powerup [regexp {power-up with the output held low} $p6]
    # Acceptance.
    set acc [dict get $bullets acceptance]
    set tol {}
    set corners {}; set mc ""; set mcfor {}
    foreach x $acc {
        if {[regexp {agree with ngspice at (\w+): (.*)\.$} $x - c items]} {
            dict set b acceptance tolcorner $c
            foreach it [split $items ,] {
                if {![regexp {^\s*(.+) within ([0-9.]+) ?([^ ]+)$} $it - n v u]} { error "brief: tolerance '$it'" }
                dict set tol [string trim $n] [list [expr {double($v)}] $u]
            }
        }
        if {[regexp {passes at (.*), with ([0-9]+) fixed-seed Monte Carlo runs for ([^;.]+)} $x - cs mc f]} {
            set corners [Split $cs]
            set mcfor [Split $f]
        }
    }
    if {![dict size $tol] || $mc eq ""} { error "brief: no acceptance tolerances or Monte Carlo count" }
    dict set b acceptance tol $tol
    dict set b acceptance corners $corners
    dict set b acceptance mc $mc
    dict set b acceptance mcfor $mcfor
    # The items the brief names: blocks, benches, checks and faults.
    set items {}
    if {[regexp {proved on two real blocks: the (.+), and a (.+) built around it\.} $text - x y]} {
        lappend items [list blocks $x] [list blocks $y]
    }
    foreach x [dict get $bullets 4] { lappend items [list benches $x] }
    set p5 [join [dict get $para 5] " "]
    if {[regexp {Magic Tcl\. (.*?)\. Add (.*?)\.} $p5 - lay chk]} {
        foreach x [Split $lay 0] { lappend items [list layout $x] }
        lappend items [list layout "Add $chk"]
    }
    foreach x [Split [lindex [regexp -inline {Benches cover ([^.]*)\.} $p6] 1] 0] { lappend items [list monitor $x] }
    if {[regexp {Later releases add ([^.]*)\.} $text - x]} {
        foreach y [Split $x 0] { lappend items [list later $y] }
    }
    foreach x $acc {
        if {[regexp {^Extracted layout} $x]} { lappend items [list acceptance $x] }
    }
    foreach x [dict get $bullets acceptance/sub] { lappend items [list faults [string trimright $x ";."]] }
    if {[regexp {CI also plants faults \(([^)]*)\)} $text - x]} {
        foreach y [Split $x 0] { lappend items [list ci $y] }
    }
    dict set b items $items
    return $b
}

# brief::Figures bullets -- the figures of a target list (see parse).
proc brief::Figures {bullets} {
    variable fractions
    set out {}
    set ge \u2265; set le \u2264
    foreach x $bullets {
        set cond {}
        if {[regexp "^(\[^$ge$le\]+) ($ge|$le) (\[0-9.\]+) ?(\[^ \]+)( at (\[0-9.\]+) (\[^ \]+))?\$" $x - name rel v u - av au]} {
            set name [string trim $name]
            if {$av ne ""} { dict set cond at_hz [lindex [si $av $au] 0] }
            if {[regexp {^(.+) from ([0-9.]+) (\S+) to ([0-9.]+) (\S+)$} $name - n2 a1 u1 a2 u2]} {
                set name $n2
                dict set cond band_hz [list [lindex [si $a1 $u1] 0] [lindex [si $a2 $u2] 0]]
            }
            foreach n [Split $name] {
                lappend out [dict create name $n kind [expr {$rel eq $ge ? "min" : "max"}] \
                    value [expr {double($v)}] unit $u cond $cond]
            }
        } elseif {[regexp {^(.+) below one (\w+) of the (.+)$} $x - name frac of]} {
            if {![dict exists $fractions $frac]} { error "brief: fraction '$frac'" }
            lappend out [dict create name $name kind max of $of div [dict get $fractions $frac] cond {}]
        } elseif {[regexp {^(.+) of ([0-9.]+) to ([0-9.]+) ([^ ]+)$} $x - name lo hi u]} {
            lappend out [dict create name $name kind band value [list [expr {double($lo)}] [expr {double($hi)}]] unit $u cond {}]
        } elseif {[regexp {^(.+) at ([0-9.]+) ([^ ]+)$} $x - name v u]} {
            lappend out [dict create name $name kind at value [expr {double($v)}] unit $u cond {}]
        } else {
            error "brief: cannot read the target '$x'"
        }
    }
    # 'one tenth of the hysteresis': of its smallest value.
    set res {}
    foreach f $out {
        if {[dict exists $f of]} {
            set ref ""
            foreach g $out { if {[dict get $g name] eq [dict get $f of]} { set ref $g } }
            if {$ref eq ""} { error "brief: '[dict get $f of]' is no figure of the list" }
            dict set f value [expr {[lindex [dict get $ref value] 0] / double([dict get $f div])}]
            dict set f unit [dict get $ref unit]
            dict unset f of; dict unset f div
        }
        lappend res $f
    }
    return $res
}

# ---------------------------------------------------------------- decks

# brief::decks s sizes dir -- the netlists the tool writes for each bench
#   of the spec: dict bench -> netlist text.
proc brief::decks {s sizes dir} {
    set name [dict get $s block]
    set schs [bench::write_benches $s $sizes [file join $dir xschem]]
    set out {}
    dict for {b p} $schs {
        set net [xschem::netlist $p [file join $dir netlist] "" [file join $dir xschem]]
        set f [open $net]; dict set out $b [read $f]; close $f
    }
    return $out
}

# brief::Lines text -- a netlist's lines, continuation lines joined.
proc brief::Lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {[string index $l 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else {
            lappend out $l
        }
    }
    return $out
}

# brief::Instances text cell -- each instance of subcircuit cell in a
#   deck's top level (before the first .subckt): dict pin -> net per
#   instance, the pins named from the deck's .subckt line.
proc brief::Instances {text cell} {
    set ls [Lines $text]
    set pins ""
    foreach l $ls { if {[regexp -nocase "^\\.subckt $cell (.*)$" $l - p]} { set pins $p } }
    if {$pins eq ""} { return {} }
    set out {}
    foreach l $ls {
        if {[regexp -nocase {^\.subckt } $l]} { break }
        set t [regexp -all -inline {\S+} $l]
        if {[regexp -nocase {^x} $l] && [lindex $t end] eq $cell && [llength $t] == [llength $pins] + 2} {
            set d {}
            foreach p $pins n [lrange $t 1 end-1] { dict set d $p $n }
            lappend out $d
        }
    }
    return $out
}

# brief::TopElements text -- the top level's element lines (before the
#   first .subckt), as lists.
proc brief::TopElements {text} {
    set out {}
    foreach l [Lines $text] {
        if {[regexp -nocase {^\.subckt } $l]} { break }
        if {[regexp {^[A-Za-z]} $l]} { lappend out [regexp -all -inline {\S+} $l] }
    }
    return $out
}

# brief::Unity text inn out -- 1 when nets inn and out are one, or joined by
#   voltage sources whose DC value is 0 (a Tian probe, a CMRR injection).
proc brief::Unity {text inn out} {
    if {$inn eq $out} { return 1 }
    foreach e [TopElements $text] {
        if {![regexp -nocase {^v} $e]} { continue }
        lassign $e - a c
        if {[lsort [list $a $c]] ne [lsort [list $inn $out]]} { continue }
        if {[regexp -nocase {\mdc\s+0(\s|$)} $e] && ![regexp -nocase {pulse|pwl|sin} $e]} { return 1 }
    }
    return 0
}

# brief::OutLoads text out -- the elements on net out other than the op amp
#   and voltage sources: {name value} each.
proc brief::OutLoads {text out} {
    set res {}
    foreach e [TopElements $text] {
        set nm [lindex $e 0]
        if {[regexp -nocase {^[vx]} $nm]} { continue }
        if {[lsearch -exact [lrange $e 1 2] $out] < 0} { continue }
        lappend res [list $nm [lindex $e 3] [lrange $e 1 2]]
    }
    return $res
}

# brief::Pwl text source -- the {t v ...} points of a source's pwl, or {}.
proc brief::Pwl {text source} {
    foreach e [TopElements $text] {
        if {[string tolower [lindex $e 0]] ne [string tolower $source]} { continue }
        if {[regexp -nocase {pwl\s*\(([^)]*)\)} $e - pts]} {
            return [lmap x $pts { spice $x }]
        }
    }
    return {}
}

# brief::Crossings pts level -- the segments of a pwl that cross level:
#   {dir duration} each (dir fall or rise).
proc brief::Crossings {pts level} {
    set out {}
    for {set k 0} {$k + 3 < [llength $pts]} {incr k 2} {
        lassign [lrange $pts $k [expr {$k + 3}]] t0 v0 t1 v1
        if {$v0 > $level && $v1 < $level} { lappend out [list fall [expr {$t1 - $t0}]] }
        if {$v0 < $level && $v1 > $level} { lappend out [list rise [expr {$t1 - $t0}]] }
    }
    return $out
}

# ---------------------------------------------------------------- audit

# brief::audit b block s decks -- the findings of one block's spec and bench
#   decks against the parsed brief b: a list of lines 'ITEM: what'.
proc brief::audit {b block s decks} {
    variable rows
    variable units
    variable tolrows
    variable mcrows
    set out {}
    set map [dict get $rows $block]
    set briefrows {}
    # Every figure of the brief: its rows, brief column, kind, unit, limit.
    foreach f [dict get $b $block figures] {
        set n [dict get $f name]
        if {![dict exists $map $n]} { lappend out "$n: the brief's figure has no row in brief.tcl's map"; continue }
        set rs [dict get $map $n]
        set unit [dict get $f unit]
        if {![dict exists $units $unit]} { lappend out "$n: the brief's unit '$unit' is not in brief.tcl's units"; continue }
        set u [dict get $units $unit]
        switch -- [dict get $f kind] {
            min - max { set want [list [list [lindex $rs 0] [dict get $f kind] [dict get $f value]]] }
            band { set want [list [list [lindex $rs 0] min [lindex [dict get $f value] 0]] [list [lindex $rs 1] max [lindex [dict get $f value] 1]]] }
            at { set want [list [list [lindex $rs 0] min [dict get $f value]] [list [lindex $rs 1] max [dict get $f value]]] }
        }
        foreach w $want {
            lassign $w r kind val
            lappend briefrows $r
            if {$r ni [dict get $s rows]} { lappend out "$r: the brief's '$n' is not a row of [dict get $s block]'s spec"; continue }
            set rd [spec::row $s $r]
            if {[dict get $rd brief] eq "-" || abs([dict get $rd brief] - $val) > 1e-9 * abs($val)} {
                lappend out "$r: brief column [dict get $rd brief], the brief says $val $u ('$n')"
            }
            if {[dict get $rd kind] ne $kind} { lappend out "$r: kind [dict get $rd kind], the brief's '$n' makes it $kind" }
            if {[dict get $rd unit] ne $u} { lappend out "$r: unit [dict get $rd unit], the brief's is $u" }
            set lim [dict get $rd limit]
            if {[dict get $f kind] eq "at"} {
                # A band around the brief's figure: each edge on its side of it.
                set bad [expr {$kind eq "min" ? $lim > $val : $lim < $val}]
                if {$bad} { lappend out "$r: limit $lim $u puts the brief's $val $u ('$n') outside the band" }
            } elseif {($kind eq "min" && $lim < $val) || ($kind eq "max" && $lim > $val)} {
                lappend out "$r: limit $lim $u is looser than the brief's $val $u ('$n')"
            }
            if {$lim != $val && [string trim [dict get $rd reason]] eq ""} {
                lappend out "$r: limit $lim differs from the brief's $val with no reason"
            }
            # Judged at the brief's corners (tt, ss, ff at least).
            foreach c [dict get $b acceptance corners] {
                if {![spec::judged $s $r [dict create corner $c temp 27 vdd [spec::param $s vdd]]]} {
                    lappend out "$r: not judged at $c, where the brief's table must pass"
                }
            }
        }
    }
    # The short form (CI) holds the brief's corners.
    foreach c [dict get $b acceptance corners] {
        if {$c ni [dict get $s short corners]} { lappend out "short form: no corner $c (brief: every row passes at [join [dict get $b acceptance corners] {, }])" }
    }
    # Monte Carlo: the brief's count, fixed seed, on the rows it names.
    set mcn [dict get $b acceptance mc]
    foreach name [dict get $b acceptance mcfor] {
        if {![dict exists $mcrows $name]} { lappend out "$name: the brief's Monte Carlo row has no entry in brief.tcl"; continue }
        set rs [lassign [dict get $mcrows $name] mb]
        if {$mb ne $block} { continue }
        if {![dict exists $s params mc_copies] || ![dict exists $s params mc_seed]} {
            lappend out "$name: the spec has no mc_copies and mc_seed"; continue
        }
        set n [spec::param $s mc_copies]
        if {$n < $mcn} { lappend out "$name: $n Monte Carlo copies, the brief's is $mcn" }
        if {![string is integer -strict [spec::param $s mc_seed]]} { lappend out "$name: seed '[spec::param $s mc_seed]' is not fixed" }
        foreach r $rs {
            set bn [dict get [spec::row $s $r] bench]
            set lib [block::call [dict get $s block] benches]
            if {![dict exists $lib $bn library] || [dict get $lib $bn library] ne "mismatch"} {
                lappend out "$r: bench $bn is not a mismatch Monte Carlo"
                continue
            }
            if {[dict exists $decks $bn]} {
                set k [llength [Instances [dict get $decks $bn] [dict get $s block]]]
                if {$k < $mcn} { lappend out "$r: the $bn deck holds $k copies, the brief's is $mcn" }
            }
        }
    }
    lappend out {*}[AuditLoads $block $s $decks]
    if {$block eq "opamp7t"} { lappend out {*}[AuditOpamp $b $s $decks $briefrows] }
    if {$block eq "bod"} { lappend out {*}[AuditMonitor $b $s $decks] }
    return $out
}

# brief::AuditLoads block s decks -- every bench deck's loads and feedback
#   elements against the spec's params (the loads table above): for each
#   instance of the block and each pin the table names, the R, C and L
#   elements on its net, each matched to one the table wants by letter,
#   value (a {param} of the deck read from the spec, or a SPICE number,
#   within 1e-9) and its other end. An element the table does not want, or
#   one it wants and the deck lacks, is a finding naming the bench.
proc brief::AuditLoads {block s decks} {
    variable loads
    set out {}
    set cell [dict get $s block]
    dict for {bn d} $decks {
        set want [expr {[dict exists $loads $block $bn] ? [dict get $loads $block $bn] : [dict get $loads $block *]}]
        set insts [Instances $d $cell]
        if {![llength $insts]} { lappend out "loads: bench $bn holds no $cell"; continue }
        foreach i $insts {
            dict for {pin list} $want {
                set net [dict get $i $pin]
                # The table's wants, with their values from the spec.
                set ws {}
                foreach w $list {
                    lassign $w letter param other
                    if {![dict exists $s params $param]} { lappend out "loads: bench $bn: the spec has no param $param"; continue }
                    set v [spec::param $s $param]
                    if {$v == 0} { continue }
                    lappend ws [list $letter $param $v $other]
                }
                set all [join [lmap w $ws { lassign $w wl wp wv wo; format "%s %s %g to %s" $wl $wp $wv [Far $wo] }] {, }]
                foreach e [TopElements $d] {
                    set nm [lindex $e 0]
                    set letter [string toupper [string index $nm 0]]
                    if {$letter ni {R C L}} { continue }
                    lassign [lrange $e 1 3] a c val
                    if {$a ne $net && $c ne $net} { continue }
                    set far [expr {$a eq $net ? $c : $a}]
                    set fpin [expr {$far in {0 gnd GND} ? 0 : "*"}]
                    dict for {p n} $i { if {$n eq $far} { set fpin $p } }
                    set v [expr {[regexp {^\{(\w+)\}$} $val - pn] ? ([dict exists $s params $pn] ? [spec::param $s $pn] : "") : [spice $val]}]
                    set hit -1
                    set k 0
                    foreach w $ws {
                        lassign $w wl - wv wo
                        if {$wl eq $letter && $wo eq $fpin && $v ne "" && abs($v - $wv) <= 1e-9 * abs($wv)} { set hit $k; break }
                        incr k
                    }
                    if {$hit < 0} {
                        lappend out "loads: bench $bn: $nm $val from $cell's $pin to [expr {$fpin eq "*" ? $far : [Far $fpin]}] is none of the spec's there ([expr {$all eq "" ? "none" : $all}])"
                        continue
                    }
                    set ws [lreplace $ws $hit $hit]
                }
                foreach w $ws {
                    lassign $w wl wp wv wo
                    lappend out "loads: bench $bn: no $wl of $wp ([format %g $wv]) from $cell's $pin to [Far $wo]"
                }
            }
        }
    }
    return $out
}

# brief::Far other -- the words for an element's other end in the loads
#   table: ground, a net of no pin, or the instance's pin.
proc brief::Far {other} {
    return [expr {$other eq "*" ? "a net of no pin" : $other eq 0 ? "ground" : "its $other"}]
}

# brief::AuditOpamp b s decks briefrows -- the op amp's conditions: supply,
#   load and feedback of every brief row's bench, the noise frequency and
#   band, the rejection frequency, the prediction tolerances.
proc brief::AuditOpamp {b s decks briefrows} {
    variable tolrows
    set out {}
    set ob [dict get $b opamp7t]
    if {[spec::param $s vdd] != [dict get $ob vdd]} { lappend out "VDD: param vdd [spec::param $s vdd] V, the brief's [dict get $ob vdd] V" }
    if {[dict get $s short vdd] ne [list [dict get $ob vdd]] && [lsort -real [dict get $s short vdd]] != [dict get $ob vdd]} {
        lappend out "VDD: the short form's supply [dict get $s short vdd], the brief's [dict get $ob vdd] V"
    }
    if {abs([spec::param $s cl] - [dict get $ob cl_f]) > 1e-18} { lappend out "CL: param cl [spec::param $s cl] F, the brief's [dict get $ob cl_f] F" }
    if {[dict get $ob feedback] eq "unity" && [spec::param $s beta] != 1} { lappend out "feedback: param beta [spec::param $s beta], the brief's unity" }
    set cell [dict get $s block]
    set done {}
    foreach r $briefrows {
        if {![dict exists $s row,$r]} { continue }
        set bn [dict get $s row,$r bench]
        if {$bn eq "layout" || $bn in $done} { continue }
        lappend done $bn
        if {![dict exists $decks $bn]} { lappend out "$r: no deck for bench $bn"; continue }
        set d [dict get $decks $bn]
        set insts [Instances $d $cell]
        if {![llength $insts]} { lappend out "$r: bench $bn holds no $cell"; continue }
        foreach i $insts {
            set o [dict get $i out]
            if {![Unity $d [dict get $i inn] $o]} {
                lappend out "feedback: bench $bn ($r) does not run $cell at unity feedback (inn [dict get $i inn], out $o)"
                break
            }
            set loads [OutLoads $d $o]
            set caps [lsearch -all -inline -regexp $loads {^[cC]}]
            if {[llength $loads] != 1 || [llength $caps] != 1} {
                lappend out "CL: bench $bn ($r) loads $cell's output with [llength $loads] elements ([join [lmap x $loads { lindex $x 0 }] {, }]), the brief's load is CL alone"
                break
            }
            set v [lindex $caps 0 1]
            set cv [expr {$v eq "{cl}" ? [spec::param $s cl] : [spice $v]}]
            if {$cv eq "" || abs($cv - [dict get $ob cl_f]) > 1e-18} {
                lappend out "CL: bench $bn ($r) loads $cell with $v, the brief's CL is [dict get $ob cl_f] F"
                break
            }
        }
    }
    # Noise: the density at the brief's frequency, the rms over its band.
    foreach f [dict get $ob figures] {
        set c [dict get $f cond]
        set n [dict get $f name]
        if {![dict exists [dict get $::brief::rows opamp7t] $n]} { continue }
        foreach r [dict get $::brief::rows opamp7t $n] {
            if {![dict exists $s row,$r]} { continue }
            set bn [dict get $s row,$r bench]
            if {![dict exists $decks $bn]} { continue }
            set d [dict get $decks $bn]
            if {[dict exists $c band_hz]} {
                lassign [dict get $c band_hz] lo hi
                if {![regexp {noise\s+v\(\S+\)\s+\S+\s+dec\s+\S+\s+(\S+)\s+(\S+)(?:\s+\d+)?[ \t]*\nlet \S+ = inoise_total} $d - a z]} {
                    lappend out "$r: the $bn deck integrates no noise (no 'noise ... dec' before inoise_total)"
                } elseif {abs([spice $a] - $lo) > 1e-9 * $lo || abs([spice $z] - $hi) > 1e-9 * $hi} {
                    lappend out "$r: the $bn deck integrates from $a to $z Hz, the brief's band is $lo to $hi Hz"
                }
                foreach {p v} [list f_int_lo $lo f_int_hi $hi] {
                    if {![dict exists $s params $p] || abs([spec::param $s $p] - $v) > 1e-9 * $v} {
                        lappend out "$r: param $p [expr {[dict exists $s params $p] ? [format %g [spec::param $s $p]] : "missing"}], the brief's [format %g $v] Hz"
                    }
                }
            } elseif {[dict exists $c at_hz]} {
                set fz [dict get $c at_hz]
                set key [lindex [dict get [block::bench_rows [dict get $s block] $bn] $r] 0]
                set at [AtFrequency $d $key]
                if {$at eq ""} {
                    lappend out "$r: cannot find at which frequency the $bn deck measures $key"
                } elseif {abs($at - $fz) > 1e-9 * $fz} {
                    lappend out "$r: the $bn deck measures at [util::fmt $at 4] Hz, the brief's is $fz Hz"
                }
                set p [expr {$r eq "noise_1mhz" ? "f_spot" : "f_rr"}]
                if {![dict exists $s params $p] || abs([spec::param $s $p] - $fz) > 1e-9 * $fz} {
                    lappend out "$r: param $p [expr {[dict exists $s params $p] ? [format %g [spec::param $s $p]] : "missing"}], the brief's [format %g $fz] Hz"
                }
            }
        }
    }
    # Prediction tolerances: at least as tight as the brief's, at its corner.
    set tc [dict get $b acceptance tolcorner]
    dict for {n t} [dict get $b acceptance tol] {
        if {![dict exists $tolrows $n]} { lappend out "$n: the brief's tolerance has no row in brief.tcl"; continue }
        set r [dict get $tolrows $n]
        lassign $t v u
        set u [expr {$u eq "\u00b0" ? "deg" : $u}]
        if {![dict exists $s agree $r]} { lappend out "$r: no agree line (brief: $n within $v $u at $tc)"; continue }
        set a [dict get $s agree $r]
        if {[dict get $a unit] ne $u} { lappend out "$r: tolerance in [dict get $a unit], the brief's in $u"; continue }
        if {[dict get $a tol] > $v} { lappend out "$r: tolerance [dict get $a tol] $u is looser than the brief's $v $u" }
        if {![spec::within [dict get $a conditions] [dict create corner $tc temp 27 vdd [spec::param $s vdd]]]} {
            lappend out "$r: the agree line does not reach $tc (brief: at $tc)"
        }
    }
    return $out
}

# brief::AtFrequency deck key -- the frequency (Hz) at which a deck
#   measures the result key: the 'meas ... at=F' that the echo of key
#   names, or the single-point noise run before the 'let' that the echo
#   names. "" when neither is found.
proc brief::AtFrequency {d key} {
    if {![regexp "echo $key \\\$&(\\S+)" $d - var]} { return "" }
    if {[regexp "meas\\s+ac\\s+$var\\s+find\\s+\\S+\\s+at=(\\S+)" $d - f]} { return [spice $f] }
    if {[regexp "noise\\s+v\\(\\S+\\)\\s+\\S+\\s+lin\\s+1\\s+(\\S+)\\s+(\\S+)(?:\\s+\\d+)?\[ \\t\]*\\nlet $var = inoise_spectrum" $d - f g]} {
        if {[spice $f] != [spice $g]} { return "" }
        return [spice $f]
    }
    return ""
}

# brief::AuditMonitor b s decks -- the monitor's benches: the ramp times,
#   the dip below the trip, power-up from 0 V with out held low.
proc brief::AuditMonitor {b s decks} {
    set out {}
    set mb [dict get $b bod]
    set trip ""
    foreach f [dict get $mb figures] { if {[dict get $f kind] eq "at"} { set trip [dict get $f value] } }
    if {$trip eq ""} { return [list "falling trip: the brief gives none"] }
    # Each ramp time of the brief: a deck whose supply falls through the
    # trip in that time and rises back through it in that time.
    foreach t [dict get $mb ramps_s] {
        set ok 0
        dict for {bn d} $decks {
            # The dip is a bench of its own in the brief, not a ramp.
            if {$bn eq "dip"} { continue }
            set c [Crossings [Pwl $d vvdd] $trip]
            set fall 0; set rise 0
            foreach x $c {
                lassign $x dir dt
                if {abs($dt - $t) <= 1e-6 * $t} { if {$dir eq "fall"} { set fall 1 } else { set rise 1 } }
            }
            if {$fall && $rise} { set ok 1 }
        }
        if {!$ok} { lappend out "ramps: no bench ramps the supply through the trip in [util::fmt $t 3] s both ways (brief)" }
    }
    if {[dict get $mb dip]} {
        if {![dict exists $decks dip]} {
            lappend out "dip: no dip bench"
        } else {
            set pts [Pwl [dict get $decks dip] vvdd]
            set vs [lmap {t v} $pts { set v }]
            if {[llength $vs] < 2 || [tcl::mathfunc::min {*}[lrange $vs 1 end]] >= $trip || [lindex $vs end] <= $trip} {
                lappend out "dip: the dip bench's supply does not dip below the trip ($trip V) and come back"
            }
        }
    }
    if {[dict get $mb powerup]} {
        if {![dict exists $s row,powerup_max] || [dict get $s row,powerup_max kind] ne "max"} {
            lappend out "power-up: no row holds out low during power-up (powerup_max, max)"
        } else {
            set bn [dict get $s row,powerup_max bench]
            set pts [expr {[dict exists $decks $bn] ? [Pwl [dict get $decks $bn] vvdd] : {}}]
            if {[llength $pts] < 4 || [lindex $pts 0] != 0 || [lindex $pts 1] != 0 || [lindex $pts 3] <= $trip} {
                lappend out "power-up: bench $bn does not start the supply from 0 V and raise it past the trip"
            }
        }
    }
    return $out
}

# ---------------------------------------------------------------- built or listed

# brief::items -- how each item the brief names is known to be built: a
#   list of {pattern {{probe entry} ...}}. The pattern is a glob on the
#   item's text; each probe a script that returns 1 when that part is
#   built; each entry {kind block item} the KNOWN_GAPS.md line (Not built
#   yet) that must stand while it is not. An item the brief names that no
#   pattern matches is a finding.
proc brief::items {} {
    return {
        {{blocks op amp} {{{expr {"opamp7t" in [block::names]}} {block opamp7t {op amp}}}}}
        {{blocks brown-out monitor} {{{expr {"bod" in [block::names]}} {block bod {brown-out monitor}}}}}
        {{benches loop gain by a Tian probe} {{{brief::Bench opamp7t loopgain} {bench opamp7t loopgain}}}}
        {{benches .noise} {{{brief::Bench opamp7t noise} {bench opamp7t noise}}}}
        {{benches PSRR and CMRR} {{{expr {[brief::Bench opamp7t psrr] && [brief::Bench opamp7t cmrr]}} {bench opamp7t {psrr, cmrr}}}}}
        {{benches a large-signal step for slew and settling} {{{brief::Bench opamp7t step} {bench opamp7t step}}}}
        {{benches offset Monte Carlo} {{{brief::Bench opamp7t mc} {bench opamp7t mc}}}}
        {{layout Lay the input pair out as common centroid with dummies} {{{expr {"opamp7t" in [block::names layout] && [brief::Test fault-dummies {*no dummy finger*}] && [brief::Test fault-centroid {*not common-centroid*}]}} {check opamp7t {common centroid}}}}}
        {{layout put a guard ring around the pair} {{{expr {"opamp7t" in [block::names layout] && [brief::Test fault-guard-ring {*no guard ring*}]}} {check opamp7t {guard ring}}}}}
        {{layout place the Cc MiM beside the output stage} {{{expr {[block::has opamp7t placement]}} {check opamp7t {Cc beside the output stage}}}}}
        {{layout Add a layout check*} {{{expr {[brief::Test fault-guard-ring {*no guard ring*}] && [brief::Test fault-dummies {*no dummy finger*}]}} {check opamp7t {layout check}}}}}
        {{monitor slow and fast supply ramps*} {{{expr {[brief::Bench bod ramp] && [brief::Bench bod fast]}} {bench bod ramps}}}}
        {{monitor a dip below the trip point} {{{brief::Bench bod dip} {bench bod dip}}}}
        {{monitor power-up with the output held low} {{{expr {[brief::Bench bod ramp] && [brief::Test fault-loaded-sb powerup_max]}} {bench bod power-up}}}}
        {{later an on-chip reference for the monitor} {
            {{expr {"vref" in [block::names]}} {block vref {on-chip reference}}}
            {{expr {"vref" in [block::names layout]}} {layout vref {reference layout}}}}}
        {{later a folded-cascode first stage*} {
            {{expr {"opamp_fc" in [block::names]}} {block opamp_fc {folded-cascode first stage}}}
            {{expr {"opamp_fc" in [block::names layout]}} {layout opamp_fc {folded-cascode layout}}}}}
        {{later layout of the monitor} {{{expr {"bod" in [block::names layout]}} {layout bod {monitor layout}}}}}
        {{acceptance Extracted layout re-simulates*} {
            {{brief::Test post-all-pass {}} {extraction opamp7t {post-layout benches}}}
            {{layout::extracts_resistance} {extraction opamp7t {wiring resistance}}}
            {{expr {"bod" in [block::names layout]}} {extraction bod {monitor after extraction}}}}}
        {{faults halving Cc*} {{{brief::Test fault-cc-half pm} {fault opamp7t {Cc halved}}}}}
        {{faults shrinking the input pair width*} {{{brief::Test fault-pair-narrow noise_1mhz} {fault opamp7t {pair narrowed}}}}}
        {{faults shorting the hysteresis resistor*} {{{brief::Test fault-rh-short {hyst_*}} {fault bod {Rh shorted}}}}}
        {{faults deleting the guard ring*} {{{brief::Test fault-guard-ring {*no guard ring*}} {fault opamp7t {guard ring deleted}}}}}
        {{faults a cut spacing fails DRC} {{{brief::Test fault-spacing {*Metal3 spacing*}} {fault opamp7t {spacing cut}}}}}
        {{faults a shorted tail node fails LVS} {{{brief::Test fault-short-tail {*Netlists do not match*tail*}} {fault opamp7t {tail shorted}}}}}
        {{ci a key device mis-sized} {{{expr {[brief::Test fault-m8-quarter slew] && [brief::Test fault-missize {*M1 w*}]}} {fault opamp7t {device mis-sized}}}}}
        {{ci a net shorted or opened in the layout} {
            {{expr {[brief::Test fault-short-tail {*Netlists do not match*tail*}] && [brief::Test fault-open-out {*Netlists do not match*out*}]}} {fault opamp7t {net shorted, net opened}}}
            {{expr {"bod" in [block::names layout]}} {fault bod {monitor layout faults}}}}}
        {{ci a spacing cut} {{{brief::Test fault-spacing {*Metal3 spacing*}} {fault opamp7t {spacing cut}}}}}
    }
}

# brief::Bench block bench -- 1 when the block has the bench.
proc brief::Bench {block b} {
    if {$block ni [block::names]} { return 0 }
    return [dict exists [block::call $block benches] $b]
}

# brief::Test name pattern ?dir? -- 1 when a test of that name in
#   dir/*.test (default tests/) runs unconditionally (no -constraints) and
#   expects the outcome the item names: its -result matches the glob
#   pattern (a fault's failing row, rule, net or message; "" for a test that
#   expects no failure at all). A test that is missing, skipped, or expects
#   something else (say, -result 1 or {} where the fault must be named)
#   does not count. Make test runs every test file, so such a test fails
#   there when the fault is not caught.
proc brief::Test {name pattern {dir ""}} {
    variable tests
    if {$dir eq ""} { set dir [file join $::top tests] }
    if {![info exists tests($dir)]} {
        set tests($dir) {}
        foreach f [glob -directory $dir *.test] {
            set h [open $f]; set text [read $h]; close $h
            set lines [split $text \n]
            for {set i 0} {$i < [llength $lines]} {incr i} {
                if {![regexp {^test (\S+) } [lindex $lines $i] - n]} { continue }
                set cmd [lindex $lines $i]
                while {![info complete $cmd\n] && $i < [llength $lines] - 1} { append cmd \n [lindex $lines [incr i]] }
                dict set tests($dir) $n $cmd
            }
        }
    }
    if {![dict exists $tests($dir) $name]} { return 0 }
    set cmd [dict get $tests($dir) $name]
    if {[catch {llength $cmd} n] || $n < 3 || ($n - 3) % 2} { return 0 }
    set opts [lrange $cmd 3 end]
    if {[dict exists $opts -constraints] || ![dict exists $opts -result]} { return [expr {$pattern eq "" && ![dict exists $opts -constraints]}] }
    return [string match $pattern [dict get $opts -result]]
}

# brief::built b entries -- the findings of the items of the parsed brief b
#   against the Not built yet entries of KNOWN_GAPS.md (spec::unbuilt).
proc brief::built {b entries} {
    set out {}
    set keys [lmap e $entries { list [dict get $e kind] [dict get $e block] [dict get $e item] }]
    set used {}
    foreach it [dict get $b items] {
        set txt [join $it " "]
        set m ""
        foreach rec [items] { if {[string match [lindex $rec 0] $txt]} { set m $rec; break } }
        if {$m eq ""} { lappend out "'$txt': the brief names it and brief.tcl has no probe for it"; continue }
        foreach pe [lindex $m 1] {
            lassign $pe probe entry
            set ok [uplevel #0 $probe]
            set listed [expr {$entry in $keys}]
            if {$listed} { lappend used $entry }
            if {!$ok && !$listed} { lappend out "[join $entry { / }]: not built, and KNOWN_GAPS.md does not list it ('$txt')" }
            if {$ok && $listed} { lappend out "[join $entry { / }]: built, yet KNOWN_GAPS.md still lists it: take its line out" }
        }
    }
    foreach k $keys {
        if {$k ni $used} { lappend out "[join $k { / }]: KNOWN_GAPS.md lists it, but it is no item of the brief's" }
    }
    return $out
}
