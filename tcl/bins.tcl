# bins.tcl -- the model bins of the kit's FETs: every sized device must lie
# in one, or ngspice stops with "could not find a valid modelname".
#
# The kit's sky130_fd_pr__nfet_01v8 is a subcircuit whose one M line names a
# binned card (nshort_model); ngspice picks the card <card>.<N> whose
# lmin..lmax and wmin..wmax hold the instance's L and W (inpgmod.c,
# INPgetModBin). Under the kit's ngbehavior=hsa W is the finger width, w/nf.
# Probed on ngspice 45 with the kit (a one-device deck per point): a bin
# holds lmin <= L < lmax and wmin <= W/nf < wmax (W 0.42 um is in, L 20.2
# um and W 1010 um are out), and a value a hair from an edge counts as on
# it (W 0.4199999999 um is in, 0.4199999 um out; L 20.199999999 um is out).
# bins::check takes a relative 1e-9 for that hair, far below the 0.01 um
# layout grid.
#
# tech/sky130a_bins.tcl holds the bins, read once from the model files by
# bins::generate; bins::load reads it, bins::check, bins::fit and
# bins::check_sizes use it.

namespace eval bins {
    namespace export generate load check fit check_sizes gaps min_width
    variable data {}
    # The file data came from ("" until read).
    variable from {}
    # The hair at a bin edge (relative), see the header.
    variable rel_tol 1e-9
}

# bins::path -- the committed bins file.
proc bins::path {} {
    return [file join [util::root] tech sky130a_bins.tcl]
}

# bins::generate ?path?
#   Read the kit's model files (the combined library of tech/sky130a.tech,
#   section of the first corner, and the files it includes) and write the
#   bins of every FET of the technology file to path (default
#   tech/sky130a_bins.tcl), through a temporary file and a rename.
#   Returns path.
proc bins::generate {{path {}}} {
    if {$path eq ""} { set path [path] }
    set lib [tech::lib_path]
    set corner [lindex [tech::get corners] 0]
    set files [Includes $lib $corner]
    set used {}
    set devs {}
    dict for {short d} [tech::get devices] {
        set model [dict get $d model]
        lassign [Card $model $files] card where
        lassign [Cards $card $files] bins from
        if {![llength $bins]} {
            util::die "$where: no binned cards $card.<N> for $model" NOBINS
        }
        dict set devs $model [dict create card $card bins $bins]
        foreach f [concat $where $from] {
            if {$f ni $used} { lappend used $f }
        }
    }
    set dir [file dirname $lib]
    set rel [lmap f $used { Rel $dir $f }]
    set pdk [tech::get pdk]
    set text "# Model bins of the kit's FETs (generated: do not edit).\n"
    append text "# From \$PDK_ROOT/$pdk/[tech::get lib] (section $corner) and\n"
    append text "# [join $rel {, }] (beside it), by bins::generate.\n"
    append text "# Regenerate from the repository's top folder:\n"
    append text "#   echo 'lappend auto_path tcl; package require adpole; bins::generate' | tclsh\n"
    append text "# Per kit model: the binned card its subcircuit names, and one\n"
    append text "# {lmin_um lmax_um wmin_um wmax_um} per card <card>.1, .2, ... in order;\n"
    append text "# W is the finger width (w/nf). A bin holds lmin <= L < lmax and\n"
    append text "# wmin <= W < wmax (see tcl/bins.tcl). 'bins_as M': the same bins as M's.\n\n"
    append text "devices {\n"
    set seen {}
    dict for {model d} $devs {
        append text "    $model {\n        card [dict get $d card]\n"
        set bins [dict get $d bins]
        if {[dict exists $seen $bins]} {
            append text "        bins_as [dict get $seen $bins]\n    \}\n"
            continue
        }
        dict set seen $bins $model
        append text "        bins {\n"
        foreach b $bins { append text "            {$b}\n" }
        append text "        }\n    }\n"
    }
    append text "}\n"
    util::write_atomic $path $text
    return $path
}

# bins::Rel dir path -- path relative to dir (dir's own files and below).
proc bins::Rel {dir path} {
    set d [file split [file normalize $dir]]
    set p [file split [file normalize $path]]
    if {[lrange $p 0 [llength $d]-1] eq $d} {
        return [file join {*}[lrange $p [llength $d] end]]
    }
    return $path
}

# bins::Includes lib section -- the files section's .include lines name
#   (absolute paths, in order).
proc bins::Includes {lib section} {
    set dir [file dirname $lib]
    set in 0
    set files {}
    foreach line [split [Read $lib] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $line - s]} { set in [expr {$s eq $section}] }
        if {[regexp -nocase {^\.endl\b} $line]} { set in 0 }
        if {$in && [regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line - f]} {
            lappend files [file join $dir $f]
        }
    }
    if {![llength $files]} { util::die "$lib: no section '$section' with .include lines" NOBINS }
    return $files
}

# bins::Read path -- a file's text.
proc bins::Read {path} {
    if {[catch {open $path r} f]} { util::die "$path: cannot read file" NOPDK }
    set text [read $f]
    close $f
    return $text
}

# bins::Statements text -- the SPICE statements of text: comment lines
#   dropped, '+' continuations joined, lower case.
proc bins::Statements {text} {
    set out {}
    foreach line [split [string tolower $text] \n] {
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} { continue }
        if {[regexp {^\s*\+(.*)$} $line - rest] && [llength $out]} {
            lset out end "[lindex $out end] $rest"
        } else {
            lappend out [string trim $line]
        }
    }
    return $out
}

# bins::Card model files -- {card file}: the card the subcircuit model's M
#   line names, and the file that defines the subcircuit.
proc bins::Card {model files} {
    set model [string tolower $model]
    foreach f $files {
        set text [Read $f]
        if {[string first ".subckt" $text] < 0 || [string first $model [string tolower $text]] < 0} { continue }
        set in 0
        foreach s [Statements $text] {
            if {[regexp {^\.subckt\s+(\S+)} $s - name]} { set in [expr {$name eq $model}]; continue }
            if {[regexp {^\.ends} $s]} { set in 0; continue }
            if {$in && [regexp {^m\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+([^\s=]+)} $s - card]} {
                return [list $card $f]
            }
        }
    }
    util::die "no subcircuit $model with an M line in the kit's model files" NOBINS
}

# bins::Cards card files -- {bins used}: the {lmin lmax wmin wmax} (um) of
#   the cards card.1, card.2, ... in the files, in order of their number
#   (which must run 1..n: messages name a bin by it), and the files that
#   hold them.
proc bins::Cards {card files} {
    set found {}
    set used {}
    foreach f $files {
        set text [Read $f]
        if {[string first "$card." $text] < 0} { continue }
        foreach s [Statements $text] {
            if {![regexp {^\.model\s+(\S+)\s+\S+(.*)$} $s - name params]} { continue }
            if {![regexp {^(.+)\.(\d+)$} $name - base n] || $base ne $card} { continue }
            regsub -all {\s*=\s*} $params { = } params
            set b {}
            foreach key {lmin lmax wmin wmax} {
                set i [lsearch -exact $params $key]
                set v [lindex $params $i+2]
                if {$i < 0 || [lindex $params $i+1] ne "=" || ![string is double -strict $v]} {
                    util::die "$f: card $name has no numeric $key" NOBINS
                }
                # Metres to um, without the binary noise of the product.
                lappend b [format %.9g [expr {$v * 1e6}]]
            }
            lappend found [list [scan $n %d] $b]
            if {$f ni $used} { lappend used $f }
        }
    }
    set found [lsort -integer -index 0 $found]
    set i 0
    foreach x $found {
        if {[lindex $x 0] != [incr i]} {
            util::die "[join $used {, }]: cards of $card are not numbered 1 to [llength $found]" NOBINS
        }
    }
    return [list [lmap x $found { lindex $x 1 }] $used]
}

# bins::load ?path?
#   Read the bins file once (default tech/sky130a_bins.tcl); a path reads
#   that file instead (tests). Returns the dict model -> {card bins}.
proc bins::load {{path {}}} {
    variable data
    variable from
    if {$path eq "" && $from ne ""} { return $data }
    if {$path eq ""} { set path [path] }
    set d [util::read_data $path]
    if {![dict exists $d devices]} { util::die "$path: no 'devices' entry" NOBINS }
    set devs [dict get $d devices]
    dict for {model m} $devs {
        if {![dict exists $m bins_as]} { continue }
        set other [dict get $m bins_as]
        if {![dict exists $devs $other bins]} {
            util::die "$path: $model has its bins as $other, which has none" NOBINS
        }
        dict set devs $model bins [dict get $devs $other bins]
        dict unset devs $model bins_as
    }
    set data $devs
    set from $path
    return $data
}

# bins::Bins device -- {model card bins} of a device (short or kit name).
proc bins::Bins {device} {
    variable from
    set model [tech::get devices [tech::device $device] model]
    set d [load]
    if {![dict exists $d $model]} {
        util::die "no bins of $model in $from: regenerate it (bins::generate)" NOBINS
    }
    return [list $model [dict get $d $model card] [dict get $d $model bins]]
}

# bins::In x lo hi -- lo <= x < hi, with ngspice's edge tolerance.
proc bins::In {x lo hi} {
    variable rel_tol
    return [expr {$x >= $lo * (1 - $rel_tol) && $x < $hi * (1 - $rel_tol)}]
}

# bins::Holds bin wf l -- is (wf, l) (um) in the bin {lmin lmax wmin wmax}?
proc bins::Holds {bin wf l} {
    lassign $bin l0 l1 w0 w1
    return [expr {[In $l $l0 $l1] && [In $wf $w0 $w1]}]
}

# bins::Number x -- a positive number, or a one-line error naming what.
proc bins::Number {x what} {
    if {![string is double -strict $x] || $x <= 0} {
        util::die "$what must be a positive number, not '$x'" BADARG
    }
    return $x
}

# bins::check device wf_um l_um
#   "" if a finger of wf_um by l_um lies in a bin of the device's model;
#   otherwise one line naming the two nearest bins (distance in log W and
#   log L) and the model's range.
proc bins::check {device wf_um l_um} {
    Number $wf_um "finger width"
    Number $l_um "length"
    lassign [Bins $device] model card bins
    set near {}
    set i 0
    foreach b $bins {
        incr i
        if {[Holds $b $wf_um $l_um]} { return "" }
        lassign $b l0 l1 w0 w1
        set dl [expr {$l_um < $l0 ? log(double($l0) / $l_um) : ($l_um >= $l1 ? log(double($l_um) / $l1) + 1e-12 : 0)}]
        set dw [expr {$wf_um < $w0 ? log(double($w0) / $wf_um) : ($wf_um >= $w1 ? log(double($wf_um) / $w1) + 1e-12 : 0)}]
        lappend near [list [expr {hypot($dl, $dw)}] "$card.$i (L $l0-$l1 W $w0-$w1)"]
    }
    set near [lmap x [lrange [lsort -real -index 0 $near] 0 1] { lindex $x 1 }]
    lassign [Range $bins] lmin lmax wmin wmax
    return "W/nf [util::fmt $wf_um] um L [util::fmt $l_um] um lies in no bin of $model\
        (L $lmin to below $lmax um, W/nf $wmin to below $wmax um): nearest [join $near {, }]"
}

# bins::min_width device l_um -- the least finger width (um) a bin of the
#   device's model holds at l_um; dies (NOBIN) when no bin holds l_um.
proc bins::min_width {device l_um} {
    lassign [Bins $device] model card bins
    set ws {}
    foreach b $bins {
        if {[In $l_um [lindex $b 0] [lindex $b 1]]} { lappend ws [lindex $b 2] }
    }
    if {![llength $ws]} { util::die "$model: L [util::fmt $l_um] um lies in no bin" NOBIN }
    return [tcl::mathfunc::min {*}$ws]
}

# bins::Range bins -- {lmin lmax wmin wmax} (um) over all bins.
proc bins::Range {bins} {
    set cols [lmap k {0 1 2 3} { lmap b $bins { lindex $b $k } }]
    return [list [tcl::mathfunc::min {*}[lindex $cols 0]] [tcl::mathfunc::max {*}[lindex $cols 1]] \
        [tcl::mathfunc::min {*}[lindex $cols 2]] [tcl::mathfunc::max {*}[lindex $cols 3]]]
}

# bins::fit device w_total_um l_um wmax_um
#   {nf wf}: the fewest fingers of at most wmax_um each, the finger width
#   on the layout grid (tech grid_um), whose finger lies in a bin of the
#   device's model at l_um. Dies (INFEASIBLE) with one line if none does.
proc bins::fit {device w_total_um l_um wmax_um} {
    Number $w_total_um "total width"
    Number $l_um "length"
    Number $wmax_um "largest finger width"
    lassign [Bins $device] model card bins
    set at [lmap b $bins { if {[In $l_um [lindex $b 0] [lindex $b 1]]} { set b } else continue }]
    if {![llength $at]} {
        lassign [Range $bins] lmin lmax
        util::die "$model: L [util::fmt $l_um] um lies in no bin (L $lmin to below $lmax um)" INFEASIBLE
    }
    set wlo [tcl::mathfunc::min {*}[lmap b $at { lindex $b 2 }]]
    set nf [expr {max(1, int(ceil($w_total_um / double($wmax_um) - 1e-9)))}]
    while 1 {
        set wf [device::grid [expr {double($w_total_um) / $nf}]]
        if {$wf < $wlo * (1 - 1e-9)} { break }
        if {$wf <= $wmax_um * (1 + 1e-9) && [check $device $wf $l_um] eq ""} {
            return [list $nf $wf]
        }
        incr nf
    }
    util::die "$model: no finger count splits W [util::fmt $w_total_um] um into fingers of at most\
        [util::fmt $wmax_um] um inside a bin at L [util::fmt $l_um] um (W/nf from [util::fmt $wlo] um)" INFEASIBLE
}

# bins::check_sizes sizes
#   Check every MOSFET of a sizes dict (device.tcl's format; finger width
#   w/nf): dies (NOBIN) naming the first device outside every bin. Other
#   devices (capacitors, resistors) are skipped. Returns the count checked.
proc bins::check_sizes {sizes} {
    set fets [tech::get devices]
    set n 0
    dict for {name d} [dict get $sizes devices] {
        set type [dict get $d type]
        if {![dict exists $fets $type]} { continue }
        foreach k {w l} {
            if {![dict exists $d $k]} { util::die "$name: no '$k' in its sizes" NOBIN }
        }
        set nf [expr {[dict exists $d nf] ? [dict get $d nf] : 1}]
        if {![string is integer -strict $nf] || $nf < 1} {
            util::die "$name: nf must be a positive integer, not '$nf'" NOBIN
        }
        set why [check $type [expr {[Number [dict get $d w] "$name: w"] / double($nf)}] [dict get $d l]]
        if {$why ne ""} { util::die "$name: $why" NOBIN }
        incr n
    }
    return $n
}

# bins::gaps device
#   The holes in the device's bins: cells {l0 l1 w0 w1} (um) of the grid
#   that every bin edge draws over the model's range that no bin covers.
#   Empty if the bins tile their range.
proc bins::gaps {device} {
    lassign [Bins $device] model card bins
    set ls [lsort -real -unique [concat {*}[lmap b $bins { lrange $b 0 1 }]]]
    set ws [lsort -real -unique [concat {*}[lmap b $bins { lrange $b 2 3 }]]]
    set out {}
    foreach l0 [lrange $ls 0 end-1] l1 [lrange $ls 1 end] {
        foreach w0 [lrange $ws 0 end-1] w1 [lrange $ws 1 end] {
            set lm [expr {($l0 + $l1) / 2.0}]
            set wm [expr {($w0 + $w1) / 2.0}]
            set hit 0
            foreach b $bins { if {[Holds $b $wm $lm]} { set hit 1; break } }
            if {!$hit} { lappend out [list $l0 $l1 $w0 $w1] }
        }
    }
    return $out
}
