# xschem.tcl -- write xschem schematics and symbols, and netlist them.
#
# A schematic is written as instances placed on a grid, each pin tied to its
# net by a lab_pin label at the pin (no wires): the symbol files are read for
# their pin positions. Netlisting runs 'xschem -n -s -q -x' with the kit's
# xschemrc, so benches, block and LVS share one source.

namespace eval xschem {
    namespace export find_sym sym_pins instance write_sch write_symbol netlist
    variable pins
    array set pins {}
    # Where the project's own symbols are looked up first (a copy's views
    # when checking a planted fault); "" means xschem/ of the repository.
    variable symdir ""
}

# xschem::symdir ?dir? -- get or set the folder of our own symbols.
proc xschem::symdir {args} {
    variable symdir
    variable pins
    if {[llength $args]} {
        set symdir [lindex $args 0]
        # Our own symbols may differ from folder to folder.
        foreach k [array names pins] { if {![string match */* $k]} { unset pins($k) } }
    }
    if {$symdir eq ""} { return [file join [util::root] xschem] }
    return $symdir
}

# xschem::libdirs -- the folders searched for symbols, as the kit's
#   xschemrc: our own, the kit's and xschem's own library (its devices:
#   sources, capacitors, labels), found beside the xschem program on PATH
#   (through any links to it). No xschem on PATH is an error naming it.
proc xschem::libdirs {} {
    set dirs [list [symdir]]
    lappend dirs [file join [tech::pdk_dir] libs.tech xschem]
    util::tool xschem
    set exe [file normalize [lindex [auto_execok xschem] 0]]
    for {set i 0} {$i < 20 && [file type $exe] eq "link"} {incr i} {
        set exe [file normalize [file join [file dirname $exe] [file readlink $exe]]]
    }
    set share [file join [file dirname [file dirname $exe]] share xschem xschem_library]
    lappend dirs [file join $share devices] $share
    return $dirs
}

# xschem::find_sym name -- path of a symbol (e.g. sky130_fd_pr/pfet_01v8.sym).
proc xschem::find_sym {name} {
    foreach d [libdirs] {
        set p [file join $d $name]
        if {[file readable $p]} { return $p }
    }
    util::die "xschem symbol not found: $name (searched [join [libdirs] {, }])" NOSYM
}

# xschem::sym_pins name -- list of {pin x y} (pin centres) of a symbol.
proc xschem::sym_pins {name} {
    variable pins
    if {[info exists pins($name)]} { return $pins($name) }
    set f [open [find_sym $name]]
    set text [read $f]
    close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}} $line - x1 y1 x2 y2 attrs]} {
            if {[regexp {name=(\S+)} $attrs - pn]} {
                lappend out [list $pn [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            }
        }
    }
    set pins($name) $out
    return $out
}

# xschem::Num x -- a coordinate as xschem writes it.
proc xschem::Num {x} {
    if {$x == int($x)} { return [expr {int($x)}] }
    return $x
}

# xschem::instance sym x y props nets
#   Lines placing symbol sym at (x, y) with the property string props, and a
#   lab_pin on each pin named in the dict nets (pin -> net).
proc xschem::instance {sym x y props nets} {
    # Braces inside property values are escaped, as xschem writes them.
    set eprops [string map [list \{ \\\{ \} \\\}] $props]
    set lines [list "C {$sym} [Num $x] [Num $y] 0 0 {$eprops}"]
    set i 0
    set known {}
    foreach p [sym_pins $sym] {
        lassign $p pn px py
        lappend known $pn
        if {![dict exists $nets $pn]} { continue }
        set lab [regsub -all {[^A-Za-z0-9_]} [lindex [regexp -inline {name=(\S+)} $props] 1] _]
        lappend lines "C {lab_pin.sym} [Num [expr {$x + $px}]] [Num [expr {$y + $py}]] 0 0 {name=l_${lab}_$i sig_type=std_logic lab=[dict get $nets $pn]}"
        incr i
    }
    dict for {pn net} $nets {
        if {$pn ni $known} { util::die "symbol $sym has no pin '$pn'" BADPIN }
    }
    return $lines
}

# xschem::pin kind x y net -- a block pin (ipin, opin or iopin).
proc xschem::pin {kind x y net} {
    return [list "C {$kind.sym} [Num $x] [Num $y] 0 0 {name=p_$net lab=$net}"]
}

# xschem::code x y name text ?shown? -- a netlist code block.
proc xschem::code {x y name text {shown 1}} {
    set sym [expr {$shown ? "code_shown.sym" : "code.sym"}]
    set esc [string map [list \\ \\\\ \{ \\\{ \} \\\}] $text]
    return [list "C {$sym} [Num $x] [Num $y] 0 0 {name=$name only_toplevel=false value=\"$esc\"}"]
}

# xschem::write_sch path lines -- a schematic file (atomic).
proc xschem::write_sch {path lines} {
    set head "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    util::write_atomic $path $head[join $lines \n]\n
}

# xschem::write_symbol path name pins
#   A box symbol for a subcircuit. pins: list of {name dir side} with side
#   left/right/top/bottom; returns path.
proc xschem::write_symbol {path name pins} {
    set s "v {xschem version=3.4.5 file_version=1.2}\n"
    append s "G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    set bySide {}
    foreach p $pins { dict lappend bySide [lindex $p 2] $p }
    set w 80; set h 60
    append s "P 4 5 -$w -$h $w -$h $w $h -$w $h -$w -$h {}\n"
    dict for {side ps} $bySide {
        set n [llength $ps]
        set i 0
        foreach p $ps {
            lassign $p pn dir
            set t [expr {$n == 1 ? 0 : -40 + 80.0 * $i / ($n - 1)}]
            switch $side {
                left   { set x [expr {-$w - 20}]; set y $t; set lx [expr {-$w}]; set ly $y }
                right  { set x [expr {$w + 20}]; set y $t; set lx $w; set ly $y }
                top    { set x [expr {$t}]; set y [expr {-$h - 20}]; set lx $x; set ly -$h }
                bottom { set x [expr {$t}]; set y [expr {$h + 20}]; set lx $x; set ly $h }
            }
            set x [Num $x]; set y [Num $y]
            append s "L 4 $x $y [Num $lx] [Num $ly] {}\n"
            append s "B 5 [Num [expr {$x - 2.5}]] [Num [expr {$y - 2.5}]] [Num [expr {$x + 2.5}]] [Num [expr {$y + 2.5}]] {name=$pn dir=$dir}\n"
            append s "T {$pn} [Num [expr {($x + $lx) / 2.0}]] [Num [expr {$y - 12}]] 0 0 0.2 0.2 {}\n"
            incr i
        }
    }
    append s "T {@symname} -30 -10 0 0 0.3 0.3 {}\nT {@name} -30 10 0 0 0.2 0.2 {}\n"
    util::write_atomic $path $s
    return $path
}

# xschem::block_views name sizes dir -- a block's schematic and symbol,
#   dir/<name>.sch and dir/<name>.sym, from its devices (block contract:
#   devices, pins). Returns the schematic's path.
proc xschem::block_views {name sizes dir} {
    file mkdir $dir
    set lines {}
    set x 0
    foreach dev [block::call $name devices $sizes] {
        lassign $dev dn d nets
        # A device whose multiplier ngspice ignores (tech: m_ignored) is
        # written as mult instances in parallel: dn, dn_2, ...
        set copies 1
        set pass [tech::get passives]
        if {[dict exists $d mult] && [dict get $d mult] > 1 && [dict exists $pass [dict get $d type] m_ignored]
            && [dict get $pass [dict get $d type] m_ignored]} {
            set copies [dict get $d mult]
            dict set d mult 1
        }
        for {set k 1} {$k <= $copies} {incr k} {
            set nm [expr {$k == 1 ? $dn : "${dn}_$k"}]
            lappend lines {*}[instance sky130_fd_pr/[device::model $d].sym $x 0 [device::props $nm $d] $nets]
            incr x 200
        }
    }
    set y 200
    set pins [block::call $name pins]
    foreach p $pins {
        lassign $p pn pdir
        lappend lines {*}[pin [dict get {in ipin out opin inout iopin} $pdir] 0 $y $pn]
        incr y 40
    }
    set sch [file join $dir $name.sch]
    write_sch $sch $lines
    write_symbol [file join $dir $name.sym] $name $pins
    return $sch
}

# xschem::netlist sch outdir ?name? ?symdir? ?subckt? -- netlist a
#   schematic with the kit's xschemrc, under the watchdog (util::tool_run);
#   returns the netlist path. subckt 1: the block as a subcircuit with its
#   pins (the LVS reference). xschem's messages go to <netlist>.log
#   beside it. A good netlisting exits 0 with no error in the log (the
#   benches and the LVS reference of the committed op amp, xschem 3.4.7).
#   Any other exit (3.4.7 exits 10 when its log holds an error: a missing
#   symbol, an undriven net; it still writes a netlist), a kill by the
#   watchdog or a signal, or a netlist that is not whole (Whole) is an
#   error naming the schematic or the file, and the partial netlist is
#   removed: it is never used. One error is a bench's own (Accepted).
proc xschem::netlist {sch outdir {name ""} {symdir ""} {subckt 0}} {
    util::tool xschem
    if {$name eq ""} { set name [file rootname [file tail $sch]].spice }
    file mkdir $outdir
    set out [file join $outdir $name]
    set log $out.log
    file delete -force $out $log
    set rc [file join [tech::pdk_dir] libs.tech xschem xschemrc]
    # Our own symbols (<block>.sym) come from symdir.
    if {$symdir eq ""} { set symdir [symdir] }
    set tcl "set XSCHEM_LIBRARY_PATH \"[file normalize $symdir]:\$XSCHEM_LIBRARY_PATH\""
    # As a subcircuit with its pins (the LVS reference).
    if {$subckt} { append tcl "; set top_subckt 1; set lvs_netlist 1" }
    set sch [file normalize $sch]
    lassign [util::tool_run xschem "netlisting $sch into [file normalize $outdir]" -n -s -q -x \
        -l [file normalize $log] --rcfile $rc --tcl $tcl -o [file normalize $outdir] -N $name $sch 2>@1] status msg
    set problems {}
    if {[file readable $log]} {
        set f [open $log]; set text [read $f]; close $f
        # Its lines on where it starts, and one naming each schematic it
        # reads, are the log of a good run: every other line is a problem.
        foreach line [split $text \n] {
            if {[string trim $line] eq "" || [regexp {^(Using run time directory |Sourcing .* init file$|-{5,})} $line]} { continue }
            lappend problems [string trim $line]
        }
    }
    if {$status != 0 && !($status == 10 && [llength $problems] && [Accepted $problems $out])} {
        file delete -force $out
        set why [expr {[llength $problems] ? [lindex $problems 0] : [lindex [split [string trim [regsub {child process exited abnormally$} $msg {}]] \n] end]}]
        util::die "xschem could not netlist $sch: it exited with status $status[expr {$why eq "" ? "" : " ($why)"}][expr {[file exists $log] ? "; log $log" : ""}]" XSCHEM
    }
    if {![file exists $out]} { util::die "xschem wrote no netlist for $sch[expr {[file exists $log] ? " (log $log)" : ""}]" XSCHEM }
    if {[set why [Whole $out $subckt]] ne ""} {
        file delete -force $out
        util::die "xschem's netlist $out of $sch is not whole: $why" XSCHEM
    }
    return $out
}

# xschem::Accepted problems path -- 1 when every line of xschem's log
#   that names a problem is 'Error: undriven node: X.Y', a net Y inside
#   the instance X that a bench reaches by its hierarchical name, and the
#   netlist at path has that instance and its cell's .subckt has that net
#   (the noise benches inject a resistor's noise current between x1.n2
#   and x1.nz: xschem sees those nets from the top level with one
#   connection each, and ngspice resolves them inside x1). Any other line
#   (a symbol not found, a top-level net undriven) is not.
proc xschem::Accepted {problems path} {
    if {![file readable $path]} { return 0 }
    set f [open $path]; set text [string tolower [read $f]]; close $f
    foreach p $problems {
        if {![regexp {^Error: undriven node: ([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} [string trim $p] - inst net]} { return 0 }
        set inst [string tolower $inst]; set net [string tolower $net]
        # The instance's line: its last word that is not name=value is its cell.
        if {![regexp -line "^[regsub -all {\W} $inst {\\&}]\\s+(.*)\$" $text - rest]
            || ![regexp {(\S+)\s*$} [regsub -all {\S+=\S+} $rest {}] - cell]} { return 0 }
        # The cell's .subckt, from its line to the next .ends.
        set body ""
        set lines [split $text \n]
        set i [lsearch -regexp $lines "^\\.subckt\\s+[regsub -all {\W} $cell {\\&}](\\s|\$)"]
        if {$i >= 0} {
            set j [lsearch -start $i -regexp $lines {^\.ends}]
            if {$j > $i} { set body [join [lrange $lines $i $j] \n] }
        }
        if {![regexp "\\m[regsub -all {\W} $net {\\&}]\\M" $body]} { return 0 }
    }
    return 1
}

# xschem::Whole path subckt -- "" when the netlist at path is whole, else
#   what it lacks: a bench's (subckt 0) ends with '.end' (its last line
#   that is not blank); the LVS reference's (subckt 1) opens a '.subckt'
#   and ends with its '.ends' (or a '.end' after it).
proc xschem::Whole {path subckt} {
    set f [open $path]; set text [read $f]; close $f
    set lines [lmap l [split $text \n] { expr {[string trim $l] eq "" ? [continue] : [string trim $l]} }]
    if {![llength $lines]} { return "it is empty" }
    set last [string tolower [lindex $lines end]]
    if {!$subckt} {
        if {$last ne ".end"} { return "no final .end line (a cut or partial netlist)" }
        return ""
    }
    set open [lsearch -regexp $lines {(?i)^\.subckt\s}]
    if {$open < 0} { return "no .subckt line" }
    if {$last eq ".end" && [llength $lines] > 1} { set last [string tolower [lindex $lines end-1]] }
    if {$last ne ".ends" && ![string match ".ends *" $last]} { return "no final .ends line (a cut or partial netlist)" }
    return ""
}
