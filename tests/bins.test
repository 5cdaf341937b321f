# bins.test -- the kit's model bins: the committed file is what the model
# files give today, the rule bins::check applies is ngspice's (probed with
# one-device decks), the committed designs lie in bins, planted misses are
# named, bins::fit skips a planted gap, and the error paths.
source [file join [file dirname [info script]] helpers.tcl]

set committed [bins::path]
set fets [tech::get devices]
set op [util::read_data [sizespath opamp7t]]

# readtext path -- a file's text.
proc readtext {path} {
    set f [open $path]; set t [read $f]; close $f
    return $t
}

# range dev -- {lmin lmax wmin wmax} (um) over the device's committed bins.
proc range {dev} {
    return [bins::Range [lindex [bins::Bins $dev] 2]]
}

# errline script -- {message errorcode} of a script that must fail.
proc errline {script} {
    if {![catch {uplevel 1 $script} m]} { return "no error: $m" }
    return [list $m $::errorCode]
}

# ------------------------------------------------------------ the data file
test bins-fresh {the committed file equals a fresh generation from the kit's model files} -body {
    set p [file join [testdir bins-fresh] sky130a_bins.tcl]
    bins::generate $p
    list [expr {[readtext $p] eq [readtext $committed]}] [glob -nocomplain $p.tmp*]
} -result {1 {}}

test bins-header {the header names the model files and the command that regenerates it} -body {
    readtext $committed
} -match glob -result {*From $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (section tt)*continuous/models_fet.spice*bins::generate' | tclsh*}

test bins-count {one bin per .model <card>.<N> line of the kit's models_fet.spice, for each FET} -body {
    set text [string tolower [readtext [file join [file dirname [tech::lib_path]] continuous models_fet.spice]]]
    set out {}
    dict for {short d} $fets {
        lassign [bins::Bins $short] model card bins
        set n [llength [regexp -all -inline -line "^\\.model\\s+[string map {. \\.} $card]\\.\\d+\\s" $text]]
        lappend out [expr {$n > 0 && $n == [llength $bins]}]
    }
    set out
} -result {1 1}

test bins-no-gaps {the kit's bins tile their range: no hole in (W/nf, L)} -body {
    lmap dev [dict keys $fets] { bins::gaps $dev }
} -result {{} {}}

# ------------------------------------------------- the rule is ngspice's
# probe points -- for each {dev w l nf}: 1 if ngspice finds a model bin for
#   the one device, 0 if it says "could not find a valid modelname" (all
#   decks at once; any other failure is an error).
proc probe {points} {
    set jobs {}
    set i 0
    foreach p $points {
        lassign $p dev w l nf
        set model [tech::get devices $dev model]
        set deck "* bin probe\n.lib \"[tech::lib_path]\" tt\nvd d 0 0.9\n"
        append deck "xm d d 0 0 $model w=$w l=$l nf=$nf\n"
        append deck ".control\nop\necho adpole_done > done.flag\n.endc\n.end\n"
        lappend jobs [list p[incr i] $deck [testdir bins-probe/$i]]
    }
    catch {ngspice::run_many $jobs}
    lmap j $jobs {
        lassign $j name - wd
        set log [readtext [file join $wd $name.log]]
        if {[file exists [file join $wd done.flag]]} { expr 1 } elseif {[string match "*could not find a valid modelname*" $log]} {
            expr 0 } else { error "probe $name failed otherwise: $log" }
    }
}

test bins-ngspice {bins::check agrees with ngspice at the edges of the range and with W taken per finger} -body {
    set points {}
    foreach dev [dict keys $fets] {
        lassign [range $dev] lmin lmax wmin wmax
        set lmid [expr {sqrt($lmin * $lmax)}]
        # {w l nf}: edges (lower in, upper out), just past them, W/nf.
        foreach p [list [list $wmin $lmin 1] [list [expr {$wmin * 0.999}] $lmid 1] \
                       [list [expr {$wmin * 2}] $lmax 1] [list [expr {$wmin * 2}] [expr {$lmax * 0.999}] 1] \
                       [list [expr {$lmax * 0.999}] [expr {$lmin * 0.999}] 1] \
                       [list [expr {$wmin * 2}] $lmid 2] [list [expr {$wmin * 2}] $lmid 3]] {
            lappend points [list $dev {*}$p]
        }
    }
    set mine [lmap p $points {
        lassign $p dev w l nf
        expr {[bins::check $dev [expr {double($w) / $nf}] $l] eq ""}
    }]
    # Our verdicts, and the points where ngspice disagrees.
    list $mine [lmap p $points m $mine n [probe $points] { if {$m != $n} { set p } else continue }]
} -result {{1 0 0 1 0 1 0 1 0 0 1 0 1 0} {}}

# ------------------------------------------------------ committed designs
test bins-opamp7t {every MOSFET of the committed op amp lies in a bin of its model} -body {
    set n 0
    dict for {name d} [dict get $op devices] {
        if {[dict exists $fets [dict get $d type]]} { incr n }
    }
    list [expr {$n > 0}] [expr {[bins::check_sizes $op] == $n}]
} -result {1 1}

test bins-bod {every MOSFET of the committed brown-out monitor lies in a bin} -body {
    expr {[bins::check_sizes [util::read_data [sizespath bod]]] > 0}
} -result 1

# ------------------------------------------------------------ planted misses
test bins-plant-narrow {M3 with its finger below the narrowest bin is named} -body {
    lassign [range nfet_01v8] lmin lmax wmin
    set s $op
    dict set s devices M3 w [expr {$wmin * 0.9}]
    dict set s devices M3 nf 1
    errline { bins::check_sizes $s }
} -match glob -result [list "M3: W/nf * um L [dict get $op devices M3 l] um lies in no bin of sky130_fd_pr__nfet_01v8 (L * to below * um, W/nf * to below * um): nearest nshort_model.*, nshort_model.*" {ADPOLE NOBIN}]

test bins-plant-fingers {M6 cut into so many fingers that W/nf falls below the bins is named (W per finger, not total)} -body {
    lassign [range pfet_01v8] lmin lmax wmin
    set s $op
    set w [dict get $op devices M6 w]
    dict set s devices M6 nf [expr {int(ceil($w / ($wmin * 0.9)))}]
    list [expr {$w >= $wmin}] {*}[errline { bins::check_sizes $s }]
} -match glob -result {1 {M6: W/nf * lies in no bin of sky130_fd_pr__pfet_01v8 *} {ADPOLE NOBIN}}

test bins-plant-long {M5 longer than the longest bin is named, with the long bins nearest} -body {
    lassign [range nfet_01v8] lmin lmax
    set s $op
    dict set s devices M5 l [expr {$lmax * 1.2}]
    set why [lindex [errline { bins::check_sizes $s }] 0]
    list [string match "M5: W/nf * lies in no bin of sky130_fd_pr__nfet_01v8 *" $why] \
        [regexp -all "\\(L \[0-9.\]+-$lmax W" $why]
} -result {1 2}

test bins-plant-upper-edge {a finger exactly at the longest bin's lmax is out (lmin <= L < lmax)} -body {
    lassign [range pfet_01v8] lmin lmax wmin
    set s $op
    dict set s devices M7 l $lmax
    lindex [errline { bins::check_sizes $s }] 0
} -match glob -result {M7: * lies in no bin of sky130_fd_pr__pfet_01v8 *}

# A gap planted in a copy of the bins: the nfet bin at the middle of the
# list taken out.
proc plant_gap {} {
    set d [bins::load $::committed]
    set model [tech::get devices nfet_01v8 model]
    set bins [dict get $d $model bins]
    set i [expr {[llength $bins] / 2}]
    set hole [lindex $bins $i]
    dict set d $model bins [lreplace $bins $i $i]
    set p [file join [testdir bins-gap] sky130a_bins.tcl]
    set f [open $p w]; puts $f [list devices $d]; close $f
    bins::load $p
    return $hole
}

test bins-gap-found {gaps finds a bin planted out, and check names the bins beside the hole} -setup {
    set hole [plant_gap]
} -body {
    lassign $hole l0 l1 w0 w1
    set why [bins::check nfet_01v8 [expr {($w0 + $w1) / 2.0}] [expr {($l0 + $l1) / 2.0}]]
    list [expr {[bins::gaps nfet_01v8] eq [list $hole]}] [string match "W/nf * lies in no bin of *: nearest nshort_model.*, nshort_model.*" $why] \
        [expr {[bins::gaps pfet_01v8] eq ""}]
} -cleanup {
    bins::load $committed
} -result {1 1 1}

test bins-fit-skips-gap {fit takes more fingers when the fewest would land in the hole} -setup {
    set hole [plant_gap]
} -body {
    lassign $hole l0 l1 w0 w1
    set wf0 [expr {($w0 + $w1) / 2.0}]
    set l [expr {($l0 + $l1) / 2.0}]
    # Two fingers of wf0 would fit the width limit but lie in the hole.
    lassign [bins::fit nfet_01v8 [expr {2 * $wf0}] $l $w1] nf wf
    list [expr {$nf > 2}] [bins::check nfet_01v8 $wf $l] [expr {$wf <= $w1}]
} -cleanup {
    bins::load $committed
} -result {1 {} 1}

# ---------------------------------------------------------------- fit
test bins-fit {fit: the fewest fingers of at most wmax, each on the grid and inside a bin} -body {
    set g [tech::get grid_um]
    set out {}
    foreach dev [dict keys $fets] {
        lassign [range $dev] lmin lmax wmin
        foreach {w l wmax} [list [dict get $op devices M1 w] [dict get $op devices M1 l] [tech::get rules finger_max_um] \
                                 [expr {$wmin * 2}] $lmin $wmin \
                                 [expr {$wmin * 1.5}] [expr {$lmax / 2}] [tech::get rules finger_max_um]] {
            lassign [bins::fit $dev $w $l $wmax] nf wf
            set fewer [expr {$nf == 1 || $w / ($nf - 1) > $wmax + 1e-9 || [bins::check $dev [device::grid [expr {$w / ($nf - 1)}]] $l] ne ""}]
            lappend out [expr {[bins::check $dev $wf $l] eq "" && $wf <= $wmax && $fewer
                && abs($wf / $g - round($wf / $g)) < 1e-6}]
        }
    }
    set out
} -result {1 1 1 1 1 1}

test bins-fit-count {fit splits the op amp's M1 into as many fingers as its width over the largest finger asks} -body {
    set w [dict get $op devices M1 w]
    set wmax [tech::get rules finger_max_um]
    expr {[lindex [bins::fit pfet_01v8 $w [dict get $op devices M1 l] $wmax] 0] == int(ceil($w / $wmax))}
} -result 1

# ------------------------------------------------------------ error paths
test bins-fit-too-narrow {a largest finger narrower than every bin is infeasible, in one line} -body {
    lassign [range nfet_01v8] lmin lmax wmin
    errline { bins::fit nfet_01v8 [expr {$wmin * 3}] 1 [expr {$wmin * 0.9}] }
} -match glob -result {{sky130_fd_pr__nfet_01v8: no finger count splits W * um into fingers of at most * um inside a bin at L 1 um (W/nf from * um)} {ADPOLE INFEASIBLE}}

test bins-fit-too-small {a total width below the narrowest bin is infeasible} -body {
    lassign [range pfet_01v8] lmin lmax wmin
    lindex [errline { bins::fit pfet_01v8 [expr {$wmin / 2}] 1 10 }] 1
} -result {ADPOLE INFEASIBLE}

test bins-fit-too-long {a length beyond every bin is infeasible, naming the range} -body {
    lassign [range pfet_01v8] lmin lmax
    errline { bins::fit pfet_01v8 10 [expr {$lmax * 2}] 10 }
} -match glob -result {{sky130_fd_pr__pfet_01v8: L * um lies in no bin (L * to below * um)} {ADPOLE INFEASIBLE}}

test bins-bad-number {a width that is not a positive number is refused} -body {
    list [errline { bins::fit nfet_01v8 -1 1 10 }] [errline { bins::check nfet_01v8 1 wide }]
} -result {{{total width must be a positive number, not '-1'} {ADPOLE BADARG}} {{length must be a positive number, not 'wide'} {ADPOLE BADARG}}}

test bins-unknown-device {a device the technology file does not know is refused} -body {
    lindex [errline { bins::check nfet_99v9 1 1 }] 0
} -match glob -result {unknown device 'nfet_99v9'*}

test bins-sizes-no-width {a MOSFET without a width in the sizes is refused by name} -body {
    set s $op
    dict unset s devices M2 w
    errline { bins::check_sizes $s }
} -result {{M2: no 'w' in its sizes} {ADPOLE NOBIN}}

test bins-sizes-bad-nf {a finger count that is not a positive integer is refused by name} -body {
    set s $op
    dict set s devices M4 nf 0
    lindex [errline { bins::check_sizes $s }] 0
} -result {M4: nf must be a positive integer, not '0'}

test bins-missing-model {a bins file without the device's model asks for regeneration} -setup {
    set p [file join [testdir bins-missing] sky130a_bins.tcl]
    set f [open $p w]; puts $f {devices {}}; close $f
    bins::load $p
} -body {
    errline { bins::check nfet_01v8 1 1 }
} -cleanup {
    bins::load $committed
} -match glob -result {{no bins of sky130_fd_pr__nfet_01v8 in *: regenerate it (bins::generate)} {ADPOLE NOBINS}}

test bins-bins-as-nothing {a bins file whose model takes its bins from one without any is refused, naming both} -body {
    set p [file join [testdir bins-as] sky130a_bins.tcl]
    set f [open $p w]; puts $f {devices {a {card x bins_as b} b {card y}}}; close $f
    list [errline { bins::load $p }] [expr {[bins::check nfet_01v8 1 1] eq ""}]
} -match glob -result {{{*/sky130a_bins.tcl: a has its bins as b, which has none} {ADPOLE NOBINS}} 1}

test bins-no-section {generating from a library without the section is refused, naming the file} -body {
    set p [file join [testdir bins-nosection] lib.spice]
    set f [open $p w]; puts $f ".lib xx\n.include a.spice\n.endl xx"; close $f
    errline { bins::Includes $p tt }
} -match glob -result {{*/lib.spice: no section 'tt' with .include lines} {ADPOLE NOBINS}}

test bins-min-width {the least finger width a bin holds at a length (the narrowest bin's edge)} -body {
    list [bins::min_width nfet_01v8 6] [bins::min_width pfet_01v8 0.5]
} -result {0.42 0.42}

test matched-fingers {a matched row's device in fours of fingers inside a bin: wide ones rounded up to four, a narrow one widened to the narrowest bin} -body {
    set out {}
    foreach {type w l} {pfet_01v8 122.22 1.4 nfet_01v8 9.91 2.8 nfet_01v8 0.47 6} {
        lassign [device::matched_fingers $type $w $l 10 4] nf wf
        lappend out [list $nf [format %.2f $wf] [bins::check $type $wf $l]]
    }
    set out
} -result {{16 7.64 {}} {4 2.48 {}} {4 0.42 {}}}

cleanupTests
