# lut.tcl -- gm/ID lookup tables for the kit's 1.8 V MOSFETs.
#
# One ngspice process per (corner, temperature) holds every device, length,
# VDS and VSB of the grid, so the models are parsed once per corner. It runs
#   - a DC sweep of VGS, saving the devices' operating-point quantities;
#   - at each VGS of the sweep, an AC analysis at f_ac_hz (the gate current of
#     each device gives Cgg including overlap and fringe capacitance, which the
#     operating-point cgg leaves out) and a noise analysis at f_noise_hz (each
#     device's channel thermal and flicker drain-current densities).
# A table file holds one device at one corner and temperature:
#   build/lut/<device>/<corner>_<temp>.lut
# Format: '# key value' header lines, a '# columns ...' line, whitespace
# separated rows, and a final '# end <rows>' line (a truncated file has none).
# All quantities are magnitudes (pfet too) per finger of width w_um:
#   l_um vds vsb vgs     bias (V), length (um)
#   id_w                 drain current per width (A/um)
#   gm_id gds_id gm_gds  (1/V, 1/V, V/V)
#   ft                   gm/(2 pi Cgg), Cgg from the AC gate current (Hz)
#   vth vdsat            (V)
#   cgg_w cggop_w        Cgg per width from AC and from the op point (F/um)
#   gmb_gm               body-effect ratio
#   gamma                channel thermal noise factor, Sid = 4kT gamma gm
#   kf_area ef           gate-referred flicker: Svg(f) = kf_area/(W L f^ef)
#                        (V^2 um^2 at 1 Hz); ef from the flicker density at
#                        f_noise_hz and f_noise2_hz

namespace eval lut {
    namespace export characterize lookup inverse load table_path plot
    variable version 2
    variable columns {l_um vds vsb vgs id_w gm_id gds_id gm_gds ft vth vdsat
        cgg_w cggop_w gmb_gm gamma kf_area ef}
    # Columns interpolated on a log scale (they vary exponentially).
    variable logcols {id_w ft}
    variable cache
    array set cache {}
    variable axes
    array set axes {}
    variable colcache
    array set colcache {}
    variable q 1.602176634e-19
}

# ---------------------------------------------------------------- grid

# lut::grid -- the characterization grid (dict) of the technology file.
proc lut::grid {} {
    return [tech::get lut]
}

# lut::vgs_points -- the VGS values of the sweep.
proc lut::vgs_points {} {
    set g [grid]
    set lo [dict get $g vgs_min]; set hi [dict get $g vgs_max]
    set st [dict get $g vgs_step]
    set n [expr {int(round(($hi - $lo) / $st))}]
    set pts {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend pts [format %.6g [expr {$lo + $i * $st}]]
    }
    return $pts
}

# lut::key -- what a table depends on: the model files, the grid, the devices
# and this file's deck version. Tables with another key are rebuilt.
proc lut::key {} {
    variable version
    variable key
    if {![info exists key]} {
        set key [util::hash_string [list $version [tech::models_hash] [grid] [tech::get devices]]]
    }
    return $key
}

# lut::table_path device corner temp
proc lut::table_path {device corner temp} {
    return [file join [util::build_dir lut $device] ${corner}_${temp}.lut]
}

# ---------------------------------------------------------------- deck

# lut::Instances ?only? -- list of {inst device type li vi bi l vds vsb} for
# the grid; only: list of {device l_um} pairs to keep (empty: all).
proc lut::Instances {{only {}}} {
    set g [grid]
    set out {}
    dict for {dev d} [tech::get devices] {
        set t [dict get $d type]
        set li 0
        foreach l [dict get $g l_um] {
            set vi 0
            foreach vds [dict get $g vds] {
                set bi 0
                foreach vsb [dict get $d vsb] {
                    if {[llength $only] && [list $dev $l] ni $only} { incr bi; continue }
                    lappend out [list x${t}_${li}_${vi}_${bi} $dev $t $li $vi $bi $l $vds $vsb]
                    incr bi
                }
                incr vi
            }
            incr li
        }
    }
    return $out
}

# lut::deck corner temp ?only? -- the characterization deck (text); only as
# for lut::Instances (the benchmark's one-process-per-device-and-length way).
proc lut::deck {corner temp {only {}}} {
    set g [grid]
    set w [dict get $g w_um]
    set fac [dict get $g f_ac_hz]
    set fn [dict get $g f_noise_hz]
    set fn2 [dict get $g f_noise2_hz]
    set devs [tech::get devices]
    set lines {}
    lappend lines "* adpole lut deck: corner $corner, temperature $temp C"
    lappend lines ".lib \"[tech::lib_path]\" $corner"
    lappend lines ".temp $temp" ".option savecurrents=0"
    lappend lines "vgn gn 0 0 ac 1" "egp gp 0 gn 0 -1"
    # Shared drain and bulk nodes; pfet nodes are negative (source at 0).
    dict for {dev d} $devs {
        set t [dict get $d type]
        set s [expr {$t eq "n" ? 1 : -1}]
        set vi 0
        foreach vds [dict get $g vds] {
            lappend lines "vd${t}$vi d${t}$vi 0 [expr {$s * $vds}]"
            incr vi
        }
        set bi 0
        foreach vsb [dict get $d vsb] {
            lappend lines "vb${t}$bi b${t}$bi 0 [expr {-$s * $vsb}]"
            incr bi
        }
    }
    set saves {}
    foreach inst [Instances $only] {
        lassign $inst x dev t li vi bi l vds vsb
        set model [dict get $devs $dev model]
        lappend lines "$x dd$x gg$x 0 b${t}$bi $model w=$w l=$l nf=1"
        lappend lines "vg$x g$t gg$x 0" "vm$x d${t}$vi dd$x 0" "f$x nout 0 vm$x 1"
        set m @m.$x.m$model
        foreach p {id gm gds gmbs vth vdsat cgg} { lappend saves "$m\[$p\]" }
    }
    lappend lines "rout nout 0 1"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    # ngspice control lines have a length limit: save in chunks.
    lappend lines "save all"
    for {set i 0} {$i < [llength $saves]} {incr i 7} {
        lappend lines "save [join [lrange $saves $i [expr {$i + 6}]]]"
    }
    lappend lines "dc vgn [dict get $g vgs_min] [dict get $g vgs_max] [dict get $g vgs_step]"
    foreach inst [Instances $only] {
        lassign $inst x dev
        set m @m.$x.m[dict get $devs $dev model]
        lappend lines "wrdata dc_$x.txt $m\[id\] $m\[gm\] $m\[gds\] $m\[gmbs\] $m\[vth\] $m\[vdsat\] $m\[cgg\]"
    }
    # One wrdata per VGS and length (file writes are the slow part).
    # Keep only what the loop reads: the analyses then hold a few hundred
    # vectors instead of thousands, and name lookups stay fast.
    lappend lines "destroy all" "delete all" "save nout onoise_spectrum"
    foreach inst [Instances $only] {
        lassign $inst x dev
        set n onoise.m.$x.m[dict get $devs $dev model]
        lappend lines "save vg$x#branch $n.id $n.1overf"
    }
    lappend lines "set appendwrite"
    lappend lines "foreach v [vgs_points]"
    lappend lines "  alter vgn dc = \$v" "  ac lin 1 $fac $fac"
    foreach inst [Instances $only] {
        set x [lindex $inst 0]
        lappend lines "  let cg_$x = abs(imag(i(vg$x)))/(2*pi*$fac)"
    }
    lappend lines "  noise v(nout) vgn lin 1 $fn $fn 1" "  setplot noise1"
    set groups {}
    foreach inst [Instances $only] {
        lassign $inst x dev t li
        set n onoise.m.$x.m[dict get $devs $dev model]
        dict lappend groups $t$li ac1.cg_$x $n.id $n.1overf
    }
    dict for {g vecs} $groups {
        lappend lines "  wrdata ac_$g.txt [join $vecs]"
    }
    # Flicker again at f_noise2_hz: its slope gives the exponent ef.
    lappend lines "  noise v(nout) vgn lin 1 $fn2 $fn2 1" "  setplot noise2"
    set groups {}
    foreach inst [Instances $only] {
        lassign $inst x dev t li
        dict lappend groups $t$li onoise.m.$x.m[dict get $devs $dev model].1overf
    }
    dict for {g vecs} $groups {
        lappend lines "  wrdata fl_$g.txt [join $vecs]"
    }
    lappend lines "  destroy all" "end"
    lappend lines "echo adpole_done > done.flag" ".endc" ".end"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------- parse

# lut::ReadColumns path ncols -- numeric rows of a wrdata file (header lines
# skipped); each row is checked for ncols numbers.
proc lut::ReadColumns {path ncols} {
    if {![file readable $path]} {
        util::die "ngspice wrote no $path" NGSPICE
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || ![string is double -strict [lindex $line 0]]} { continue }
        if {[llength $line] != $ncols} {
            util::die "$path: expected $ncols columns, found [llength $line]" NGSPICE
        }
        lappend rows $line
    }
    return $rows
}

# lut::Rows workdir corner temp -- table rows per device from a finished run.
proc lut::Rows {workdir temp} {
    set kB [tech::kB]
    set g [grid]
    set w [dict get $g w_um]
    set fn [dict get $g f_noise_hz]
    set fn2 [dict get $g f_noise2_hz]
    set vgs [vgs_points]
    set T [expr {$temp + 273.15}]
    # AC/noise files: one per device type and length, one row per VGS,
    # holding {cg th fl} for each instance of the group in deck order.
    set groups {}
    foreach inst [Instances] {
        lassign $inst x dev t li
        dict lappend groups $t$li $x
    }
    set acdata {}
    set fldata {}
    dict for {g xs} $groups {
        set rows [ReadColumns [file join $workdir ac_$g.txt] [expr {1 + 3 * [llength $xs]}]]
        foreach r $rows {
            set i 1
            foreach x $xs {
                dict lappend acdata $x [linsert [lrange $r $i [expr {$i + 2}]] 0 0]
                incr i 3
            }
        }
        set rows [ReadColumns [file join $workdir fl_$g.txt] [expr {1 + [llength $xs]}]]
        foreach r $rows {
            set i 1
            foreach x $xs { dict lappend fldata $x [lindex $r $i]; incr i }
        }
    }
    set out {}
    foreach inst [Instances] {
        lassign $inst x dev t li vi bi l vds vsb
        set dc [ReadColumns [file join $workdir dc_$x.txt] 8]
        set ac [dict get $acdata $x]
        set fl2 [dict get $fldata $x]
        if {[llength $dc] != [llength $vgs] || [llength $ac] != [llength $vgs] ||
            [llength $fl2] != [llength $vgs]} {
            util::die "ngspice run in $workdir: $x has [llength $dc] DC and [llength $ac] AC points, expected [llength $vgs]" NGSPICE
        }
        foreach drow $dc arow $ac sfl2 $fl2 v $vgs {
            lassign $drow vg id gm gds gmbs vth vdsat cggop
            lassign $arow - cg sth sfl
            # Flicker density falls as 1/f^ef (ef is not 1 in these models).
            set ef [expr {$sfl > 0 && $sfl2 > 0 ? 2 * log($sfl / $sfl2) / log(double($fn2) / $fn) : 1.0}]
            set id [expr {abs($id)}]; set gm [expr {abs($gm)}]
            set gds [expr {abs($gds)}]; set gmbs [expr {abs($gmbs)}]
            if {$id <= 0 || $gm <= 0 || $gds <= 0 || $cg <= 0} {
                util::die "ngspice run in $workdir: $x at VGS=$v gave a non-positive ID, gm, gds or Cgg" NGSPICE
            }
            dict lappend out $dev [list $l $vds $vsb $v \
                [expr {$id / $w}] [expr {$gm / $id}] [expr {$gds / $id}] \
                [expr {$gm / $gds}] [expr {$gm / (2 * acos(-1) * $cg)}] \
                [expr {abs($vth)}] [expr {abs($vdsat)}] [expr {$cg / $w}] \
                [expr {abs($cggop) / $w}] [expr {$gmbs / $gm}] \
                [expr {$sth * $sth / (4 * $kB * $T * $gm)}] \
                [expr {$sfl * $sfl * pow($fn, $ef) * $w * $l / ($gm * $gm)}] $ef]
        }
    }
    return $out
}

# lut::Format device corner temp rows key -- table file text.
proc lut::Format {device corner temp rows key} {
    variable columns
    set g [grid]
    set s "# adpole lut\n"
    append s "# device [tech::get devices $device model]\n"
    append s "# corner $corner\n# temp $temp\n# w_um [dict get $g w_um]\n"
    append s "# key $key\n"
    append s "# columns [join $columns]\n"
    foreach r $rows {
        set fr {}
        foreach x $r { lappend fr [format %.6g $x] }
        append s [join $fr " "] \n
    }
    append s "# end [llength $rows]\n"
    return $s
}

# ---------------------------------------------------------------- characterize

# lut::characterize ?-corners list? ?-temps list? ?-force 0|1? ?-jobs N?
#   Build the tables for every device at each corner and temperature, one
#   ngspice per (corner, temperature), up to N at once. Tables whose key
#   matches are reused. Returns the list of table files.
proc lut::characterize {args} {
    set opt [dict merge [dict create -corners [tech::corners] \
        -temps [tech::temps] -force 0 -jobs 0] $args]
    ngspice::check_tool
    set key [key]
    set devices [dict keys [tech::get devices]]
    set jobs {}
    set tables {}
    foreach c [dict get $opt -corners] {
        tech::corner $c
        foreach t [dict get $opt -temps] {
            if {![string is double -strict $t]} {
                util::die "temperature '$t' is not a number" BADTEMP
            }
            set fresh 1
            foreach d $devices {
                set p [table_path $d $c $t]
                lappend tables $p
                if {[dict get $opt -force] || [TableKey $p] ne $key} { set fresh 0 }
            }
            if {!$fresh} {
                # A fresh folder: the deck appends to its data files.
                set wd [util::build_dir lut work ${c}_$t]
                file delete -force $wd
                lappend jobs [list lut_${c}_$t [deck $c $t] $wd]
            }
        }
    }
    if {[llength $jobs]} {
        ngspice::run_many $jobs [dict get $opt -jobs]
    }
    foreach job $jobs {
        lassign $job name - workdir
        regexp {^lut_(.+)_(-?[0-9.]+)$} $name - c t
        set rows [Rows $workdir $t]
        foreach d $devices {
            util::write_atomic [table_path $d $c $t] \
                [Format $d $c $t [dict get $rows $d] $key]
        }
    }
    return $tables
}

# lut::TableKey path -- the key in a table's header, "" if none/unreadable.
proc lut::TableKey {path} {
    if {![file readable $path]} { return "" }
    set f [open $path r]
    set key ""
    while {[gets $f line] >= 0} {
        if {[regexp {^# key (\S+)} $line - key]} { break }
        if {![string match #* $line]} { break }
    }
    close $f
    return $key
}

# ---------------------------------------------------------------- load

# lut::load device corner temp
#   Read and check a table (cached). Returns a dict: device corner temp w_um
#   and curves: {l vds vsb} -> list of rows (sorted by VGS).
proc lut::load {device corner temp} {
    variable cache
    variable columns
    if {[info exists cache([list $device $corner $temp])]} {
        return $cache([list $device $corner $temp])
    }
    set device [tech::device $device]
    tech::corner $corner
    set p [table_path $device $corner $temp]
    if {![file exists $p]} {
        util::die "no table for $device at $corner ${temp}C: run 'adpole characterize' first ($p)" NOTABLE
    }
    set f [open $p r]
    set text [read $f]
    close $f
    set hdr {}
    set curves {}
    set n 0
    set ln 0
    set end -1
    set ncol [llength $columns]
    foreach line [split $text \n] {
        incr ln
        if {$line eq ""} { continue }
        if {[regexp {^# (\S+) ?(.*)$} $line - k v]} {
            if {$k eq "end"} { set end $v } else { dict set hdr $k $v }
            continue
        }
        if {$end >= 0} { util::die "$p:$ln: data after the end line" BADTABLE }
        if {$n == 0 && (![dict exists $hdr columns] || [dict get $hdr columns] ne [join $columns])} {
            util::die "$p: stale or foreign table (its columns are not this version's): run 'adpole characterize'" BADTABLE
        }
        if {[catch {llength $line} len] || $len != $ncol} {
            util::die "$p:$ln: expected $ncol columns (a truncated or damaged table): re-run adpole characterize" BADTABLE
        }
        foreach x $line {
            if {![string is double -strict $x]} {
                util::die "$p:$ln: '$x' is not a number (a damaged table): re-run adpole characterize" BADTABLE
            }
        }
        dict lappend curves [lrange $line 0 2] $line
        incr n
    }
    if {![dict exists $hdr columns] || [dict get $hdr columns] ne [join $columns]} {
        util::die "$p: not an adpole table (missing or different columns line)" BADTABLE
    }
    if {$end < 0} { util::die "$p: truncated table (no end line): re-run adpole characterize" BADTABLE }
    if {$end != $n} { util::die "$p: truncated table ($n rows, end line says $end): re-run adpole characterize" BADTABLE }
    if {$n == 0} { util::die "$p: empty table" BADTABLE }
    if {![dict exists $hdr key] || [dict get $hdr key] ne [key]} {
        util::die "$p: stale table (model files or grid changed): run 'adpole characterize'" BADTABLE
    }
    set t [dict create device $device corner $corner temp $temp \
        w_um [dict get $hdr w_um] curves $curves path $p]
    set cache([list $device $corner $temp]) $t
    return $t
}

# lut::forget -- drop cached tables (after a rebuild).
proc lut::forget {} {
    variable cache
    variable axes
    variable colcache
    array unset cache
    array unset axes
    array unset colcache
}

# ---------------------------------------------------------------- lookup

# lut::Col name -- index of a column.
proc lut::Col {name} {
    variable columns
    set i [lsearch -exact $columns $name]
    if {$i < 0} { util::die "unknown table quantity '$name'" BADARG }
    return $i
}

# lut::Axis table index -- sorted distinct values of column index (0..2).
proc lut::Axis {table index} {
    variable axes
    set k [list [dict get $table path] $index]
    if {[info exists axes($k)]} { return $axes($k) }
    set vals {}
    foreach c [dict keys [dict get $table curves]] { lappend vals [lindex $c $index] }
    set axes($k) [lsort -real -unique $vals]
    return $axes($k)
}

# lut::Bracket axis x name -- {x0 x1 frac} for linear interpolation; errors
# when x lies outside the axis.
proc lut::Bracket {axis x name} {
    set lo [lindex $axis 0]; set hi [lindex $axis end]
    if {$x < $lo - 1e-9 || $x > $hi + 1e-9} {
        util::die "$name = $x is outside the table ($lo to $hi)" RANGE
    }
    for {set i 0} {$i < [llength $axis] - 1} {incr i} {
        set a [lindex $axis $i]; set b [lindex $axis $i+1]
        if {abs($x - $a) < 1e-9} { return [list $a $a 0.0] }
        if {abs($x - $b) < 1e-9} { return [list $b $b 0.0] }
        if {$x < $b} {
            return [list $a $b [expr {$b == $a ? 0.0 : ($x - $a) / double($b - $a)}]]
        }
    }
    return [list $hi $hi 0.0]
}

# lut::Mix r0 r1 frac -- interpolate two rows (log scale where needed).
proc lut::Mix {r0 r1 frac} {
    variable columns
    variable logcols
    set out {}
    foreach a $r0 b $r1 c $columns {
        if {$c in $logcols && $a > 0 && $b > 0} {
            lappend out [expr {exp(log($a) + $frac * (log($b) - log($a)))}]
        } else {
            lappend out [expr {$a + $frac * ($b - $a)}]
        }
    }
    return $out
}

# lut::OnCurve rows col target what -- the row at which column col takes
# target, interpolated along VGS. Where the curve takes the value more than
# once (gm/ID falls with VGS in moderate and strong inversion, and the pfet
# model's gm/ID is not monotonic in weak inversion), the crossing at the
# highest VGS is taken: the one a designer means.
proc lut::OnCurve {rows col target what} {
    variable colcache
    set ci [Col $col]
    set ck [list $what $ci]
    if {![info exists colcache($ck)]} {
        set vals {}
        foreach r $rows { lappend vals [lindex $r $ci] }
        # The monotonic run that ends at the highest VGS: searched by
        # bisection (the crossing at the highest VGS lies in it if anywhere).
        set n [llength $vals]
        set s [expr {$n - 1}]
        if {$n > 1} {
            set up [expr {[lindex $vals end] > [lindex $vals end-1]}]
            while {$s > 0} {
                set a [lindex $vals $s-1]; set b [lindex $vals $s]
                if {($up && $a > $b) || (!$up && $a < $b)} { break }
                incr s -1
            }
        }
        set colcache($ck) [list $vals [tcl::mathfunc::min {*}$vals] \
            [tcl::mathfunc::max {*}$vals] $s]
    }
    lassign $colcache($ck) vals lo hi s
    if {$target < $lo || $target > $hi} {
        util::die "$col = $target is outside what the device reaches at $what ([util::fmt $lo] to [util::fmt $hi])" RANGE
    }
    # Bisection in the final monotonic run.
    set a [lindex $vals $s]; set b [lindex $vals end]
    if {$s < [llength $vals] - 1 && $target >= min($a, $b) && $target <= max($a, $b)} {
        set i $s; set j [expr {[llength $vals] - 1}]
        set up [expr {$b > $a}]
        while {$j - $i > 1} {
            set m [expr {($i + $j) / 2}]
            set v [lindex $vals $m]
            if {($up && $v <= $target) || (!$up && $v >= $target)} { set i $m } else { set j $m }
        }
        set a [lindex $vals $i]; set b [lindex $vals $j]
        if {$a == $b} { return [lindex $rows $i] }
        if {$col eq "id_w" && $a > 0 && $b > 0} {
            set f [expr {(log($target) - log($a)) / (log($b) - log($a))}]
        } else {
            set f [expr {($target - $a) / double($b - $a)}]
        }
        return [Mix [lindex $rows $i] [lindex $rows $j] $f]
    }
    for {set i [expr {[llength $rows] - 2}]} {$i >= 0} {incr i -1} {
        set a [lindex $vals $i]; set b [lindex $vals $i+1]
        if {$target < min($a, $b) || $target > max($a, $b)} { continue }
        if {$a == $b} { return [lindex $rows $i] }
        if {$col eq "id_w" && $a > 0 && $b > 0} {
            set f [expr {(log($target) - log($a)) / (log($b) - log($a))}]
        } else {
            set f [expr {($target - $a) / double($b - $a)}]
        }
        return [Mix [lindex $rows $i] [lindex $rows $i+1] $f]
    }
    util::die "$col = $target not found at $what" RANGE
}

# lut::At table l vds vsb col target -- interpolate over the grid in L, VDS
# and VSB around the point where col = target.
proc lut::At {table l vds vsb col target} {
    set curves [dict get $table curves]
    lassign [Bracket [Axis $table 0] $l "L (um)"] l0 l1 fl
    lassign [Bracket [Axis $table 1] $vds "VDS (V)"] v0 v1 fv
    lassign [Bracket [Axis $table 2] $vsb "VSB (V)"] b0 b1 fb
    set byl {}
    foreach ll [list $l0 $l1] {
        set byv {}
        foreach vv [list $v0 $v1] {
            set byb {}
            foreach bb [list $b0 $b1] {
                set what "[dict get $table device] L=$ll VDS=$vv VSB=$bb ([dict get $table corner] [dict get $table temp]C)"
                lappend byb [OnCurve [dict get $curves [list $ll $vv $bb]] $col $target $what]
            }
            lappend byv [Mix {*}$byb $fb]
        }
        lappend byl [Mix {*}$byv $fv]
    }
    set row [Mix {*}$byl $fl]
    lset row 0 $l
    return $row
}

# lut::Result table row -- dict of a row, plus warnings.
proc lut::Result {table row} {
    variable columns
    set d {}
    foreach c $columns x $row { dict set d $c $x }
    set dev [dict get $table device]
    set d [dict merge [dict create device $dev corner [dict get $table corner] \
        temp [dict get $table temp]] $d]
    set warn ""
    if {[dict exists [tech::get devices $dev] weak_warn]} {
        set margin [tech::get weak_warn_v]
        if {[dict get $d vgs] < [dict get $d vth] - $margin} {
            set warn "$dev model is not physical in deep weak inversion: VGS [util::fmt [dict get $d vgs]] V lies more than $margin V below Vth [util::fmt [dict get $d vth]] V"
        }
    }
    dict set d warning $warn
    return $d
}

# lut::lookup device corner temp l_um gm_id ?vds? ?vsb?
#   Quantities at the given gm/ID (1/V), interpolated. Returns a dict with the
#   table's columns plus 'warning' (empty unless the point is suspect).
proc lut::lookup {device corner temp l_um gm_id {vds 0.9} {vsb 0}} {
    set t [load $device $corner $temp]
    return [Result $t [At $t $l_um $vds $vsb gm_id $gm_id]]
}

# lut::inverse device corner temp l_um id_w ?vds? ?vsb?
#   Quantities at the given ID/W (A/um), interpolated.
proc lut::inverse {device corner temp l_um id_w {vds 0.9} {vsb 0}} {
    set t [load $device $corner $temp]
    return [Result $t [At $t $l_um $vds $vsb id_w $id_w]]
}

# lut::at_vgs device corner temp l_um vgs ?vds? ?vsb?
#   Quantities at the given VGS (V), interpolated.
proc lut::at_vgs {device corner temp l_um vgs {vds 0.9} {vsb 0}} {
    set t [load $device $corner $temp]
    return [Result $t [At $t $l_um $vds $vsb vgs $vgs]]
}

# lut::curve device corner temp l vds vsb -- the rows of one grid curve.
proc lut::curve {device corner temp l vds vsb} {
    set t [load $device $corner $temp]
    set k [list $l $vds $vsb]
    foreach key [dict keys [dict get $t curves]] {
        if {abs([lindex $key 0] - $l) < 1e-9 && abs([lindex $key 1] - $vds) < 1e-9
            && abs([lindex $key 2] - $vsb) < 1e-9} {
            return [dict get $t curves $key]
        }
    }
    util::die "no curve L=$l VDS=$vds VSB=$vsb in the $device table" RANGE
}
