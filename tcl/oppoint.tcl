# oppoint.tcl -- a bench's operating point, checked before its figures
# count. ngspice can settle on a point that is no equilibrium of the circuit
# (gmin stepping that ends on a false solution: an output at the rail, a
# first-stage node below ground), and the analyses that follow then measure
# nothing. Each bench's control script marks, with a comment line
#     * adpole:oppoint op     (after an 'op': the point the AC, noise or DC
#                              analyses linearize about)
#     * adpole:oppoint tran   (after the transient it measures: its first
#                              time point, the point the run starts from)
# where the point it measures from is current; the tool replaces the mark by
# 'print' lines that write every node's voltage there to op.txt. After the
# run the point is judged: every node within its rails (an instance's own
# nodes within the nets on its supply pins, the bench's within the widest
# of them), and the block's own checks (its contract's opcheck: an
# amplifier's inputs held together by its loop, its output and first stage
# where the circuit puts them). A missing mark, a missing or garbled op.txt,
# a node a check names that the run did not print: each is an error, never
# a pass. The tolerances are the tech file's (opcheck).

namespace eval oppoint {
    namespace export nodes insert read judge tol
}

# oppoint::tol key -- a tolerance of the tech file's opcheck section (V).
proc oppoint::tol {key} {
    set t [tech::get opcheck]
    if {![dict exists $t $key]} { util::die "tech file: opcheck has no '$key'" BADTECH }
    return [dict get $t $key]
}

# oppoint::Lines text -- the netlist's lines with '+' continuations joined,
#   comments and the control section left out.
proc oppoint::Lines {text} {
    set out {}
    set ctl 0
    foreach line [split $text \n] {
        set t [string trim $line]
        if {[string match -nocase .control* $t]} { set ctl 1; continue }
        if {[string match -nocase .endc* $t]} { set ctl 0; continue }
        if {$ctl || $t eq "" || [string index $t 0] eq "*"} { continue }
        if {[string index $t 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $t 1 end]"
            continue
        }
        lappend out $t
    }
    return $out
}

# oppoint::Terminals line -- the nets an element line connects, by its kind
#   (the first letter): two for R, C, L, V, I; four for E, G (their control
#   pair too); two for F, H; a subcircuit's all but its last word (the
#   subcircuit's name, parameters left out); four for M. Other kinds are
#   not expected in a bench and are an error.
proc oppoint::Terminals {line} {
    set w [regexp -all -inline {\S+} $line]
    set k [string tolower [string index [lindex $w 0] 0]]
    switch -- $k {
        r - c - l - v - i - f - h - d { return [lrange $w 1 2] }
        e - g { return [lrange $w 1 4] }
        m { return [lrange $w 1 4] }
        b { return [lrange $w 1 2] }
        x {
            set n {}
            foreach x [lrange $w 1 end] {
                if {[string first = $x] >= 0} { break }
                lappend n $x
            }
            return [lrange $n 0 end-1]
        }
        default { util::die "oppoint: an element of kind '$k' in a bench netlist: $line" BADNET }
    }
}

# oppoint::nodes netlist -- the node names ngspice gives the netlist's
#   nets (lower case): the top level's, and each instance's own nets of the
#   subcircuits the netlist defines (x1.n2; nested ones x1.x2.n), the
#   kit's devices (defined in its library) not entered. Ground (0) is left
#   out.
proc oppoint::nodes {netlist} {
    set f [open $netlist]; set text [::read $f]; close $f
    set subs {}
    set top {}
    set cur ""
    foreach line [Lines $text] {
        set w [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt"} {
            set cur [string tolower [lindex $w 1]]
            set ports {}
            foreach p [lrange $w 2 end] {
                if {[string first = $p] >= 0} { break }
                lappend ports [string tolower $p]
            }
            dict set subs $cur [dict create ports $ports lines {}]
            continue
        }
        if {$head eq ".ends"} { set cur ""; continue }
        if {[string index $head 0] eq "."} { continue }
        if {$cur eq ""} { lappend top $line } else { dict with subs $cur { lappend lines $line } }
    }
    return [lsort -unique [Walk $top $subs "" {}]]
}

# oppoint::Walk lines subs prefix ports -- the nets of lines, prefixed,
#   without a subcircuit's own ports (the caller's nets), entering the
#   instances of subs.
proc oppoint::Walk {lines subs prefix ports} {
    set out {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        set t [lmap x [Terminals $line] { string tolower $x }]
        foreach n $t {
            if {$n in {0 gnd} || $n in $ports} { continue }
            lappend out $prefix$n
        }
        if {[string tolower [string index [lindex $w 0] 0]] eq "x"} {
            set name [string tolower [lindex $w 0]]
            set sub [string tolower [lindex $w [llength $t]+1]]
            if {[dict exists $subs $sub]} {
                lappend out {*}[Walk [dict get $subs $sub lines] $subs $prefix$name. [dict get $subs $sub ports]]
            }
        }
    }
    return $out
}

# oppoint::insert netlist -- replace the control script's mark by the lines
#   that print every node's voltage at the point it measures from to
#   op.txt (a tran's first point: v(n)[0]). A netlist without exactly one
#   mark is an error naming it (its point could not be checked).
proc oppoint::insert {netlist} {
    set f [open $netlist]; set text [::read $f]; close $f
    set marks [regexp -all -line -inline {^\* adpole:oppoint (op|tran)\s*$} $text]
    if {[llength $marks] != 2} {
        util::die "$netlist: the control script has [expr {[llength $marks] / 2}] '* adpole:oppoint op|tran' lines, not one: its operating point cannot be checked" NOBENCH
    }
    set idx [expr {[lindex $marks 1] eq "tran" ? "\[0\]" : ""}]
    set lines {}
    set redirect >
    set chunk {}
    foreach n [nodes $netlist] {
        # ngspice's print reads a name with characters outside these as an
        # expression; such a net (none in the schematic's netlists) is
        # printed quoted.
        lappend chunk [expr {[regexp {^[a-z0-9_.]+$} $n] ? "v($n)$idx" : "v(\"$n\")$idx"}]
        if {[llength $chunk] == 16} {
            lappend lines "print [join $chunk] $redirect op.txt"; set redirect >>; set chunk {}
        }
    }
    if {[llength $chunk]} { lappend lines "print [join $chunk] $redirect op.txt" }
    regsub -line {^\* adpole:oppoint (op|tran)\s*$} $text [string map {\\ \\\\ & \\&} [join $lines \n]] text
    util::write_atomic $netlist $text
}

# oppoint::read path -- dict node -> voltage of a run's op.txt ('name =
#   value' lines of ngspice's print; v(n) or v(n)[0] names). A missing or
#   empty file, a line that is not one of those, a value that is not a
#   finite number: an error naming the file.
proc oppoint::read {path} {
    if {![file readable $path]} { util::die "$path: no operating point written (the bench's point cannot be checked)" NGSPICE }
    set f [open $path]; set text [::read $f]; close $f
    set d {}
    set k 0
    foreach line [split $text \n] {
        incr k
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*v\("?([^")]+)"?\)(\[0\])?\s*=\s*(\S+)\s*$} $line - n - v]} {
            util::die "$path:$k: not an operating-point line: '[string trim $line]'" NGSPICE
        }
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            util::die "$path:$k: node $n has no finite voltage ('$v')" NGSPICE
        }
        dict set d [string tolower $n] $v
    }
    if {![dict size $d]} { util::die "$path: no node in the operating point" NGSPICE }
    return $d
}

# oppoint::Num x -- a band's end as text: 4 digits, or Inf.
proc oppoint::Num {x} {
    if {[string is double -strict $x] && abs($x) < Inf} { return [format %.4g $x] }
    return $x
}

# oppoint::judge ops spec -- the findings at one operating point (empty
#   when it is a true one). ops: dict node -> V (read). spec, from the
#   block's opcheck: {rails {{inst hi lo} ...} checks {{what a b lo hi}
#   ...}}: each instance's own nodes (inst.*) lie between v(lo) - rail_v
#   and v(hi) + rail_v (hi and lo may be lists of nets: the greatest of
#   hi's, the least of lo's; a pin the bench drives from outside, such as
#   a reference pin while the supply is still at 0 V, widens them), the bench's own nodes between the least lo and the
#   greatest hi (same margin); each check's v(a) - v(b) (b "" for ground)
#   lies in [lo, hi]. A node a check or a rail names that ops lacks is a
#   finding (the check could not run), as is a spec with no rails.
proc oppoint::judge {ops spec} {
    set tol [tol rail_v]
    set out {}
    set V [list apply {{ops n} {
        if {$n eq "" || $n in {0 gnd}} { return 0.0 }
        set n [string tolower $n]
        if {![dict exists $ops $n]} { return "" }
        return [dict get $ops $n]
    }} $ops]
    set rails {}
    foreach r [dict get $spec rails] {
        lassign $r inst hi lo
        set vh [lmap n $hi { {*}$V $n }]; set vl [lmap n [expr {$lo eq "" ? {{}} : $lo}] { {*}$V $n }]
        if {"" in $vh || "" in $vl || ![llength $vh]} {
            lappend out "the rails of $inst ([join $hi /], [join $lo /]) are not in the operating point"
            continue
        }
        set vh [tcl::mathfunc::max {*}$vh]; set vl [tcl::mathfunc::min {*}$vl]
        lappend rails [list [string tolower $inst] $vh $vl]
    }
    if {![llength $rails]} {
        lappend out "no rails to judge the operating point against"
        return $out
    }
    set gh [tcl::mathfunc::max {*}[lmap r $rails { lindex $r 1 }]]
    set gl [tcl::mathfunc::min {*}[lmap r $rails { lindex $r 2 }]]
    dict for {n v} $ops {
        set hi $gh; set lo $gl; set who "the bench's rails"
        foreach r $rails {
            lassign $r inst vh vl
            if {[string match $inst.* $n]} { set hi $vh; set lo $vl; set who "$inst's rails" }
        }
        if {$v > $hi + $tol || $v < $lo - $tol} {
            lappend out [format "node %s at %.4g V lies outside %s (%.4g to %.4g V, %g V margin)" $n $v $who $lo $hi $tol]
        }
    }
    foreach c [dict get $spec checks] {
        lassign $c what a b lo hi
        set va [{*}$V $a]; set vb [{*}$V $b]
        if {$va eq "" || $vb eq ""} {
            lappend out "$what: node [expr {$va eq "" ? $a : $b}] is not in the operating point"
            continue
        }
        set x [expr {$va - $vb}]
        if {$x < $lo || $x > $hi} {
            set d [expr {$b eq "" ? "v($a)" : "v($a) - v($b)"}]
            lappend out [format "%s: %s = %.4g V lies outside %s to %s V" $what $d $x [Num $lo] [Num $hi]]
        }
    }
    return $out
}
