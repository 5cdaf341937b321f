# oppoint.test -- a bench's operating point is checked before its figures
# count (tcl/oppoint.tcl, each block's opcheck): the nodes ngspice prints,
# the reader that fails closed, the judge at each side of each tolerance,
# one bad item among many, and a false point planted in a copy of the tool
# that a real bench run must refuse, naming the node.
source [file join [file dirname [info script]] helpers.tcl]

set rail [tech::get opcheck rail_v]
set loopv [tech::get opcheck loop_v]
set onv [tech::get opcheck on_v]

# opfile name lines -- an op.txt in a test folder; its path.
proc opfile {name lines} {
    set p [file join [testdir op-$name] op.txt]
    set f [open $p w]; puts $f [join $lines \n]; close $f
    return $p
}

# ---------------------------------------------------------------- nodes
test nodes-subckt {the nodes ngspice names: the top level's and an instance's own nets (x1.n), the kit's devices not entered, ground left out} -body {
    set p [file join [testdir op-nodes] n.spice]
    set f [open $p w]
    puts $f "* t\nx1 a b vdd 0 blk\nvvdd vdd 0 dc 1.8\nr1 a 0 1k\nc1 b 0\n+ 1p\n.subckt blk p q vdd vss\nXM1 n1 p vss vss sky130_fd_pr__nfet_01v8 L=1 W=1\nxr n1 q vss sky130_fd_pr__res_xhigh_po_0p35 L=5\nx2 n1 q inner\n.ends\n.subckt inner a b\nr9 a m 1k\nr8 m b 1k\n.ends\n.control\nlet zz = 1\n.endc\n.end"
    close $f
    oppoint::nodes $p
} -result {a b vdd x1.n1 x1.x2.m}

test insert-marks {the mark becomes print lines to op.txt (a tran's first point: [0]); none, or two, is an error naming the netlist} -body {
    set d [testdir op-insert]
    set out {}
    foreach {name ctl} {op "* adpole:oppoint op" tran "* adpole:oppoint tran" none "" two "* adpole:oppoint op\n* adpole:oppoint tran"} {
        set p [file join $d $name.spice]
        set f [open $p w]; puts $f "* t\nr1 a b 1k\nr2 b 0 1k\nva a 0 dc 1\n.control\nop\n$ctl\n.endc\n.end"; close $f
        if {[catch {oppoint::insert $p} m]} { lappend out [string match "*$name.spice: the control script has * not one*" $m]; continue }
        set f [open $p]; set t [read $f]; close $f
        lappend out [regexp -line -inline {^print .*$} $t]
    }
    set out
} -result {{{print v(a) v(b) > op.txt}} {{print v(a)[0] v(b)[0] > op.txt}} 1 1}

# ---------------------------------------------------------------- reader
test read-ok {both forms of ngspice's print are read, names in lower case} -body {
    oppoint::read [opfile ok {{v(out) = 9.000000e-01} {v(X1.n2)[0] = 7.3e-01}}]
} -result {out 9.000000e-01 x1.n2 7.3e-01}

test read-fails-closed {a missing or empty file, a garbled line, nan or inf: each an error naming the file, never a point} -body {
    set out {}
    lappend out [catch {oppoint::read [file join [testdir op-missing] op.txt]} m] [string match "*op.txt: no operating point written*" $m]
    foreach {name lines pat} {
        empty {} "*op.txt: no node in the operating point"
        garbled {{v(out) = 0.9} {Error: no such vector x1.tail}} "*op.txt:2: not an operating-point line*"
        nan {{v(out) = nan}} "*op.txt:1: node out has no finite voltage*"
        inf {{v(out)[0] = inf}} "*op.txt:1: node out has no finite voltage*"
        word {{v(out) = x}} "*op.txt:1: node out has no finite voltage*"
    } {
        lappend out [catch {oppoint::read [opfile $name $lines]} m] [string match $pat $m]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------- judge
# A point of two instances (x1 between vdd and vss, x2 between vdd2 and
# 0) and a bench node; the value of one node replaced.
proc point {args} {
    set p {vdd 1.8 vss 0 vdd2 1.2 in 0.4 x1.t 1.4 x2.t 1.0 out 0.4}
    foreach {k v} $args { dict set p $k $v }
    return $p
}
set rails {rails {{x1 vdd vss} {x2 vdd2 ""}} checks {}}
test judge-rails-edges {each node just past its own instance's rails fails, just inside passes; the bench's nodes against the widest rails} -body {
    set out {}
    foreach {node v} [list x1.t [expr {1.8 + $rail + 1e-3}] x1.t [expr {1.8 + $rail - 1e-3}] \
            x1.t [expr {-$rail - 1e-3}] x1.t [expr {-$rail + 1e-3}] \
            x2.t [expr {1.2 + $rail + 1e-3}] x2.t [expr {1.2 + $rail - 1e-3}] \
            out [expr {1.8 + $rail + 1e-3}] out [expr {1.8 + $rail - 1e-3}] \
            out [expr {-$rail - 1e-3}] out [expr {-$rail + 1e-3}]] {
        lappend out [llength [oppoint::judge [point $node $v] $rails]]
    }
    set out
} -result {1 0 1 0 1 0 1 0 1 0}

test judge-names-node {a finding names the node, its voltage and whose rails} -body {
    oppoint::judge [point x1.t -1.28] $rails
} -result {{node x1.t at -1.28 V lies outside x1's rails (0 to 1.8 V, 0.05 V margin)}}

test judge-check-edges {a check's difference just past each end of its band fails, just inside passes; a node it names that the point lacks is a finding} -body {
    set c [dict create rails {{x1 vdd vss}} checks [list [list "x1's inputs" in out -$loopv $loopv]]]
    set out {}
    foreach d [list [expr {$loopv + 1e-4}] [expr {$loopv - 1e-4}] [expr {-$loopv - 1e-4}] [expr {-$loopv + 1e-4}]] {
        lappend out [llength [oppoint::judge [point out [expr {0.4 - $d}]] $c]]
    }
    set c [dict create rails {{x1 vdd vss}} checks [list [list "x1 on" x1.t in $onv Inf]]]
    foreach v [list [expr {0.4 + $onv - 1e-4}] [expr {0.4 + $onv + 1e-4}]] {
        lappend out [llength [oppoint::judge [point x1.t $v] $c]]
    }
    set c [dict create rails {{x1 vdd vss}} checks {{"x1 on" x1.tail in 0.1 Inf}}]
    lappend out [oppoint::judge [point] $c]
    set out
} -result {1 0 1 0 1 0 {{x1 on: node x1.tail is not in the operating point}}}

test judge-no-rails {a check with no rails, or rails the point lacks, cannot judge: a finding, never a pass} -body {
    list [oppoint::judge [point] {rails {} checks {}}] [oppoint::judge [point] {rails {{x1 vdda vss}} checks {}}]
} -result {{{no rails to judge the operating point against}} {{the rails of x1 (vdda, vss) are not in the operating point} {no rails to judge the operating point against}}}

test judge-widest-rails {the bench's own nodes lie within the greatest top and the least bottom of its instances' rails, in either order} -body {
    set out {}
    foreach r [list {{x1 vdd vss} {x2 vdd2 ""}} {{x2 vdd2 ""} {x1 vdd vss}}] {
        # 1.5 V: inside x1's 1.8 V, past x2's 1.2 V.
        lappend out [llength [oppoint::judge [point out 1.5] [dict create rails $r checks {}]]]
        lappend out [llength [oppoint::judge [point out 1.9] [dict create rails $r checks {}]]]
    }
    set out
} -result {0 1 0 1}

# ---------------------------------------------------------------- the op amp's checks
set s [spec::read [specpath opamp7t]]
set design [device::read_sizes [sizespath opamp7t] opamp7t]

# The mc bench's point (30 copies) from a real run at tt, with one copy's
# output moved: that copy alone is named.
test opamp-mc-one-bad {the offset bench's 30 copies: the real point passes; one copy's output 60 mV off its input is named alone, 40 mV off passes} -body {
    set d [testdir op-mc]
    set r [bench::run $s $design $d {conditions {{tt 27 1.8}} benches mc}]
    set ops [oppoint::read [file join $d run mc_tt_27_1.8 op.txt]]
    lassign [opamp7t::elements mc $s $design 30] e
    set c [opamp7t::opcheck mc $s $design $e]
    set in [dict get $ops inp]
    list [oppoint::judge $ops $c] \
        [oppoint::judge [dict replace $ops o17 [expr {$in + 0.06}]] $c] \
        [llength [oppoint::judge [dict replace $ops o17 [expr {$in + 0.04}]] $c]]
} -match glob -result {{} {{x17's inputs (its loop holds them): v(inp) - v(o17) = -0.06* V lies outside -0.05 to 0.05 V} {x17's output at its input (a follower): v(o17) - v(inp) = 0.06* V lies outside -0.05 to 0.05 V}} 0}

test opamp-checks-every-bench {every op amp bench checks each instance's rails, its loop, its output and its first stage (tail, n1, n2)} -body {
    set out {}
    foreach b {loopgain noise psrr cmrr slew step dc} {
        lassign [opamp7t::elements $b $s $design 30] e
        set c [opamp7t::opcheck $b $s $design $e]
        lappend out $b [llength [dict get $c rails]] [lsort -unique [lmap k [dict get $c checks] { lindex [split [lindex $k 1] .] end }]]
    }
    set out
} -result {loopgain 1 {inp n1 n2 out tail} noise 1 {inp n1 n2 out tail} psrr 1 {inp n1 n2 out tail} cmrr 1 {inp n1 n2 out tail} slew 1 {inp n1 n2 out tail} step 1 {n1 n2 out ref tail} dc 2 {in2 inp n1 n2 out_i out_o tail}}

# ---------------------------------------------------------------- the monitor's checks
test bod-powerup-rails {the monitor at power-up (supply 0 V): nodes at the reference pin's 0.2 V pass, a node just past it fails; the noise bench's output just past half the supply fails, just inside passes} -body {
    set bs [spec::read [specpath bod]]
    set bz [device::read_sizes [sizespath bod] bod]
    lassign [bod::elements ramp $bs $bz] e
    set c [bod::opcheck ramp $bs $bz $e]
    set p {vdd 0 vss 0 vref 0.2 out 0 x1.ref 0.2 x1.tap 0}
    set out [list [oppoint::judge $p $c] [llength [oppoint::judge [dict replace $p x1.ref [expr {0.2 + $rail + 1e-3}]] $c]] \
        [llength [oppoint::judge [dict replace $p x1.ref [expr {0.2 + $rail - 1e-3}]] $c]]]
    lassign [bod::elements noise $bs $bz] e
    set c [bod::opcheck noise $bs $bz $e]
    foreach d [list [expr {$loopv + 1e-3}] [expr {$loopv - 1e-3}] [expr {-$loopv - 1e-3}]] {
        lappend out [llength [oppoint::judge [dict create vdd 1.55 vss 0 vref 0.2 mid 0.775 out [expr {0.775 + $d}]] $c]]
    }
    set out
} -result {{} 1 0 1 0 1}

# ---------------------------------------------------------------- planted
# toolcopy name -- a copy of the tool (code, blocks, tech, gaps) with the
#   tables linked in.
proc toolcopy {name} {
    set d [testdir $name]
    foreach f {bin tcl tech blocks KNOWN_GAPS.md} { file copy [file join $::top $f] $d }
    file mkdir [file join $d build]
    file link -symbolic [file join $d build lut] [file join $::top build lut]
    return $d
}
# slewrun dir -- the slew bench of the committed design at tt 27 C 1.8 V
#   by the copy's code, in a process of its own: its error or 'ok'.
proc slewrun {d} {
    set p [file join $d run.tcl]
    set f [open $p w]
    puts $f [string map [list @D@ $d] {
        lappend auto_path @D@/tcl
        package require adpole
        set s [spec::read @D@/blocks/opamp7t/opamp7t.spec]
        set z [device::read_sizes @D@/blocks/opamp7t/sizes.tcl opamp7t]
        if {[catch {bench::run $s $z @D@/build/w {conditions {{tt 27 1.8}} benches slew fresh 1}} m]} { puts $m } else { puts ok }
    }]
    close $f
    return [exec tclsh $p 2>@1]
}

test false-point-planted {a copy whose slew bench starts with M5's gate held at 0 V (tests/cases/oppoint/false-point.patch) fails, naming the nodes; the copy without it passes} -body {
    set d [toolcopy op-false]
    set ok [slewrun $d]
    exec patch -s -p1 -d $d -i [file join $::top tests cases oppoint false-point.patch]
    set m [slewrun $d]
    list $ok [string match "a false operating point: slew_tt_27_1.8: *" $m] \
        [string match "*x1's output stage on (M5's gate n2 above vss): v(x1.n2) - v(vss) = 0 V lies outside 0.1 to Inf V*" $m] \
        [string match "*x1's output at the step's low level 0.21 V: v(out) = 1.* V lies outside*" $m]
} -result {ok 1 1 1}

cleanupTests
