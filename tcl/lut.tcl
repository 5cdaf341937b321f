# lut.tcl -- gm/ID lookup tables for the kit's 1.8 V MOSFETs.
#
# An ngspice process holds the devices, lengths, VDS and VSB of the grid (all
# of them, or a share: see characterize) at one corner and runs every
# temperature in turn ('option temp' in the control block; the results equal
# a run with '.temp' alone). At each temperature it runs
#   - a DC sweep of VGS, saving the devices' operating-point quantities;
#   - at each VGS of the sweep, an AC analysis at f_ac_hz (the gate current of
#     each device gives Cgg including overlap and fringe capacitance, which the
#     operating-point cgg leaves out) and one noise analysis at f_noise_hz
#     and f_noise2_hz (each device's channel thermal and flicker drain-current
#     densities).
# The deck holds the model library's section of the corner, its include paths
# made absolute, instead of '.lib file corner': ngspice reads every section
# of a .lib file (some 30 corners, each including the 2 MB FET models), 4.5 s
# per process; the one section reads in 0.3 s and gives the same numbers.
#
# The table device is one finger of w_um carrying the schematics' diffusion
# geometry (tech diff_ext_um e: ad = as = w e, pd = ps = 2 (w + e),
# nrd = nrs = e / w, as the kit's xschem symbols compute them for nf = 1), so
# its junction capacitances and source/drain resistance are the benches'.
#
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
#   cgs_w cgd_w          gate-source and gate-drain capacitance per width,
#                        overlap and fringe included (F/um)
#   cdb_w csb_w          drain-bulk and source-bulk capacitance per width:
#                        junction (of the diffusion above) plus intrinsic
#   gmt_gm               the transconductance seen at the terminals (the AC
#                        drain current over the gate voltage, at f_ac_hz)
#                        over the operating point's gm: below 1 where the
#                        source/drain series resistance degenerates a short
#                        device (a 7T's M5 sets its Miller zero with it)
#   cm_w                 the transcapacitance per width, Cm = Cdg - Cgd
#                        (BSIM4's cgd - cdg, intrinsic: the overlaps are
#                        reciprocal): the drain charge follows the gate more
#                        than the gate charge follows the drain, so the drain
#                        current is (gm - j w Cm) vgs; in saturation Cm is a
#                        third of Cgg, a lag of w Cm/gm (degrees at GB for a
#                        long mirror or pair)
#
# The four capacitances are the reciprocal two-terminal capacitances of a
# small-signal model, each the charge on one terminal moved by the voltage of
# the other: Cgs = -dQg/dVs, Cgd = -dQg/dVd, Cdb = -dQb/dVd, Csb = -dQb/dVs.
# They come from BSIM4's operating-point quantities of the DC sweep (no
# analysis added), as ngspice 45 exposes them for the kit's models (capmod 2,
# rbodymod 1, no gate current):
#   cgs = dQg/dVs, cgd = dQg/dVd, cbs, cbd  intrinsic only (signed);
#   cgso, cgdo     the overlap capacitances (fringe included, bias-dependent
#                  where the model's cgsl/cgdl are set);
#   capbs, capbd   the source and drain junctions (area and perimeter);
# so cgs_w = (cgso - cgs)/W, cgd_w = (cgdo - cgd)/W, cdb_w = (capbd - cbd)/W,
# csb_w = (capbs - cbs)/W. (cgg, cdd and css alone would not do: cgg leaves
# the overlaps out, and in saturation the channel-charge partition makes
# css - cgs negative, no capacitor.) An AC analysis that drives the drain or
# the source and reads the gate and bulk currents gives the same within 0.1 %
# in weak and moderate inversion and 2 % in strong inversion (there the
# terminals see the channel through the source/drain series resistance, which
# the op quantities leave out); tests/lut.test checks the tables that way.
# Cgd is not signed by hand: where the model's intrinsic Cgd is negative
# (the short pfet in saturation at high VDS: the gate charge grows with
# |VDS|) it cancels the overlap, and the column holds the small, possibly
# negative, sum (within 0.5 % of Cgg of zero there; the AC gate current
# agrees to that). The diffusion is one finger's: a device of nf > 1 fingers shares inner
# diffusions, so its drain junction per width is smaller (about half for an
# even nf).

namespace eval lut {
    namespace export characterize lookup inverse at_vgs dc_at_vgs load table_path plot \
        curve_keys curve_rows
    variable version 6
    variable columns {l_um vds vsb vgs id_w gm_id gds_id gm_gds ft vth vdsat
        cgg_w cggop_w gmb_gm gamma kf_area ef cgs_w cgd_w cdb_w csb_w gmt_gm cm_w}
    # The narrow fingers' tables (DC sweep only): the operating point's
    # quantities; the rest comes from the table finger (see lut::Point).
    variable dccolumns {l_um vds vsb vgs id_w gm_id gds_id gm_gds vth vdsat gmb_gm}
    # ... from these operating-point quantities alone (each one saved
    # costs the DC sweep time: 0.5 s against 0.9 s for 48 fingers).
    variable opq_narrow {id gm gds gmbs vth vdsat}
    variable dcflags
    # Columns interpolated on a log scale (they vary exponentially).
    variable logcols {id_w ft}
    # 1 per column of columns kept on a log scale (lut::Mix).
    variable logflags [lmap c $columns { expr {$c in $logcols} }]
    set dcflags [lmap c $dccolumns { expr {$c in $logcols} }]
    # The DC sweep's operating-point quantities, in the order of the dc files.
    variable opq {id gm gds gmbs vth vdsat cgg cgs cgd cbs cbd cgso cgdo capbs capbd cdg}
    variable cache
    array set cache {}
    # Interpolated points already asked for (lut::Point, lut::dc_at_vgs),
    # and the I-V curves (lut::iv, about 150 kB each).
    variable memo
    array set memo {}
    variable ivmemo
    array set ivmemo {}
    # The memos are keyed by continuous values (a search's lengths, VDS,
    # gm/ID): each is emptied when it holds more than its count of entries
    # (lut::Keep, util::keep). An entry is a pure
    # function of its key and the tables, so a memo emptied only costs the
    # points again, never a different number (tests/search.test,
    # same-sizes-any-process: the same sizes after other specs filled them). The
    # committed op amp's sizing, unbounded, reached memo 15.6k entries (2 to
    # 3 kB each), colcache 3.2k (a curve's column), ivmemo 194, and
    # device::memo 3.8k points and device::ivmemo 90 curves: the counts
    # below hold its peak near 360 MB with the same time.
    variable keep_max
    array set keep_max {memo 6000 colcache 1500 ivmemo 60}
    # The first bytes of a packed table file (lut::WritePacked); another
    # version of the format has other ones.
    variable packmagic "adpole packed 3\n"
    # The columns an I-V table is packed with (lut::iv reads these alone):
    # 4 of its 11.
    variable ivcolumns {vgs id_w gm_id gds_id}
    # Per device: the margin below Vth under which a point is warned about
    # ("" for none: lut::Result).
    variable weak
    array set weak {}
    variable axes
    array set axes {}
    variable colcache
    array set colcache {}
    variable libsec
    array set libsec {}
    # Instances per ngspice process. ngspice's time per instance grows with
    # the instances of the deck (name look-ups of saved vectors and device
    # quantities): the 117 of one corner took 10.3 s for one temperature in
    # one process, 5.7 s in four, 5.4 s in eight (one core, ngspice 45); a
    # process costs 0.3 to 0.6 s to read the model and set up.
    variable share_insts 20
    # Narrow fingers per DC-only process.
    variable share_narrow 96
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

# lut::key -- what a table depends on: the model files, the grid, the devices,
# the diffusion geometry and this file's deck version. Tables with another
# key are rebuilt.
proc lut::key {} {
    variable version
    variable key
    if {![info exists key]} {
        set key [util::hash_string [list $version [tech::models_hash] [grid] \
            [tech::get devices] [tech::get diff_ext_um]]]
    }
    return $key
}

# lut::table_path device corner temp ?wn? -- a table's file; wn: a narrow
#   finger's width (um), that finger's table.
proc lut::table_path {device corner temp {wn ""}} {
    set w ""
    if {[string match iv* $wn]} {
        set w _iv
        set wn [string range $wn 2 end]
    }
    if {$wn ne ""} { append w "_w[string map {. p} [format %g $wn]]" }
    return [file join [util::build_dir lut $device] ${corner}_${temp}$w.lut]
}

# ---------------------------------------------------------------- deck

# lut::Instances ?only? -- list of {inst device type li vi bi l vds vsb w wi}
# for the grid: the table finger w_um (wi "") and, at VSB 0, each narrow
# finger of w_narrow_um (wi its index: DC only); only: list of {device l_um}
# pairs to keep (empty: all).
proc lut::Instances {{only {}}} {
    set g [grid]
    set ws [list [list [dict get $g w_um] ""]]
    set k 0
    foreach wn [Narrow] { lappend ws [list $wn $k]; incr k }
    set out {}
    set wt [dict get $g w_um]
    dict for {dev d} [tech::get devices] {
        set t [dict get $d type]
        set li 0
        foreach l [dict get $g l_um] {
            # The I-V table's points (wi iv): the table finger at VSB 0
            # over vds_iv (DC only), each drain on a source of its own.
            # Every finger width of the grid, as the model's W bins differ
            # in the triode region (a 5 um finger's gds at VDS 0.16 V is
            # 1.4 times the 10 um one's per width, its current 1.14).
            if {![llength $only] || [list $dev $l] in $only} {
                foreach wk $ws {
                    lassign $wk w wn
                    set tag [expr {$wn eq "" ? "iv" : "iv[lindex [Narrow] $wn]"}]
                    set vi 0
                    foreach vds [IvVds] {
                        lappend out [list x${t}_${li}_iv${vi}[expr {$wn eq "" ? "" : "_w$wn"}] $dev $t $li iv$vi 0 $l $vds 0 $w $tag]
                        incr vi
                    }
                }
            }
            set vi 0
            foreach vds [dict get $g vds] {
                set bi 0
                foreach vsb [dict get $d vsb] {
                    if {[llength $only] && [list $dev $l] ni $only} { incr bi; continue }
                    foreach wk $ws {
                        lassign $wk w wi
                        # Narrow fingers at VSB 0 only (sized devices'
                        # sources sit on their bulk).
                        if {$wi ne "" && $vsb != 0} { continue }
                        set x x${t}_${li}_${vi}_${bi}[expr {$wi eq "" ? "" : "_w$wi"}]
                        lappend out [list $x $dev $t $li $vi $bi $l $vds $vsb $w $wi]
                    }
                    incr bi
                }
                incr vi
            }
            incr li
        }
    }
    return $out
}

# lut::IvVds -- the I-V table's VDS values (grid vds_iv: down into the
#   triode region, where the main grid's vds does not reach; none, no
#   I-V table).
proc lut::IvVds {} {
    set g [grid]
    if {![dict exists $g vds_iv]} { return {} }
    return [lsort -real [dict get $g vds_iv]]
}

# lut::Quantities inst -- the operating-point quantities the DC sweep
#   saves of an instance (lut::Instances): opq, or opq_narrow for a narrow
#   finger.
proc lut::Quantities {inst} {
    variable opq
    variable opq_narrow
    return [expr {[lindex $inst 10] eq "" ? $opq : $opq_narrow}]
}

# lut::Narrow -- the narrow fingers' widths (um) of the grid (w_narrow_um:
#   the lower edges of the model's narrower W bins), below w_um.
proc lut::Narrow {} {
    set g [grid]
    if {![dict exists $g w_narrow_um]} { return {} }
    return [lsort -real [dict get $g w_narrow_um]]
}

# lut::Groups insts ?main? -- dict group -> instance names: the instances of
# one device type and length (one data file per group and analysis); main:
# the table fingers only (the AC and noise analyses'), not the narrow ones.
proc lut::Groups {insts {main 0}} {
    set groups {}
    foreach inst $insts {
        lassign $inst x dev t li - - - - - - wi
        if {$main && $wi ne ""} { continue }
        dict lappend groups $t$li $x
    }
    return $groups
}

# lut::LibSection corner -- the lines of the model library's section for
# corner, its .include and .lib paths made absolute (cached).
proc lut::LibSection {corner} {
    variable libsec
    if {[info exists libsec($corner)]} { return $libsec($corner) }
    set lib [tech::lib_path]
    set dir [file dirname $lib]
    set f [open $lib r]; set text [read $f]; close $f
    set in 0
    set out {}
    foreach line [split $text \n] {
        if {!$in} {
            if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line - s] && $s eq $corner} { set in 1 }
            continue
        }
        if {[regexp -nocase {^\s*\.endl} $line]} { set in 2; break }
        if {[regexp -nocase {^\s*(\.include|\.inc|\.lib)\s+"?([^"\s]+)"?(.*)$} $line - cmd p rest]} {
            set line "$cmd \"[file join $dir $p]\"$rest"
        }
        lappend out $line
    }
    if {$in != 2} { util::die "$lib: no section '$corner' (or no .endl)" NOPDK }
    set libsec($corner) $out
    return $out
}

# lut::Geometry w -- the instance parameters of a finger of w um with the
# schematics' diffusion geometry (see the header).
proc lut::Geometry {w} {
    set e [tech::get diff_ext_um]
    set a [format %.6g [expr {$w * $e}]]
    set p [format %.6g [expr {2 * ($w + $e)}]]
    set n [format %.6g [expr {$e / double($w)}]]
    return "ad=$a as=$a pd=$p ps=$p nrd=$n nrs=$n"
}

# lut::deck corner temps ?only? ?insts? -- the characterization deck (text):
# every temperature of temps in turn, file names prefixed t<index>_. only as
# for lut::Instances (the benchmark's one-process-per-point way); insts: the
# instances themselves (a share of the grid), overriding only.
proc lut::deck {corner temps {only {}} {insts {}}} {
    variable opq
    set g [grid]
    set w [dict get $g w_um]
    set fac [dict get $g f_ac_hz]
    set fn [dict get $g f_noise_hz]
    set fn2 [dict get $g f_noise2_hz]
    if {$fn2 <= $fn} { util::die "lut grid: f_noise2_hz must lie above f_noise_hz" BADTECH }
    set devs [tech::get devices]
    if {![llength $insts]} { set insts [Instances $only] }
    set groups [Groups $insts]
    set mains [Groups $insts 1]
    set lines {}
    lappend lines "* adpole lut deck: corner $corner, temperatures [join $temps {, }] C"
    lappend lines "* the library's '$corner' section (see lut.tcl)"
    lappend lines {*}[LibSection $corner]
    lappend lines ".temp [lindex $temps 0]" ".option savecurrents=0"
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
        set vi 0
        foreach vds [IvVds] {
            lappend lines "vd${t}iv$vi d${t}iv$vi 0 [expr {$s * $vds}]"
            incr vi
        }
        set bi 0
        foreach vsb [dict get $d vsb] {
            lappend lines "vb${t}$bi b${t}$bi 0 [expr {-$s * $vsb}]"
            incr bi
        }
    }
    set model {}
    foreach inst $insts {
        lassign $inst x dev t li vi bi l vds vsb wx wi
        if {$wx eq ""} { set wx $w }
        set mod [dict get $devs $dev model]
        dict set model $x $mod
        lappend lines "$x dd$x gg$x 0 b${t}$bi $mod w=$wx l=$l nf=1 [Geometry $wx]"
        lappend lines "vg$x g$t gg$x 0" "vm$x d${t}$vi dd$x 0"
        if {$wi eq ""} { lappend lines "f$x nout 0 vm$x 1" }
    }
    lappend lines "rout nout 0 1"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    set k 0
    foreach temp $temps {
        set p t${k}_
        lappend lines "* temperature $temp C" "option temp=$temp"
        if {$k} { lappend lines "destroy all" "delete all" }
        # ngspice control lines have a length limit: save in chunks, one
        # line an instance, and its data file after the sweep.
        set writes {}
        foreach inst $insts {
            set x [lindex $inst 0]
            set m @m.$x.m[dict get $model $x]
            set vecs [lmap q [Quantities $inst] { string cat $m "\[$q\]" }]
            lappend lines "save [join $vecs]"
            lappend writes "wrdata ${p}dc_$x.txt [join $vecs]"
        }
        lappend lines "dc vgn [dict get $g vgs_min] [dict get $g vgs_max] [dict get $g vgs_step]" {*}$writes
        # A deck of narrow fingers alone: the DC sweep is all.
        if {![dict size $mains]} {
            lappend lines "destroy all"
            incr k
            continue
        }
        # Keep only what the loop reads: the analyses then hold a few hundred
        # vectors instead of thousands, and name lookups stay fast.
        lappend lines "destroy all" "delete all" "save nout onoise_spectrum onoise_total"
        foreach x [concat {*}[dict values $mains]] {
            set n onoise.m.$x.m[dict get $model $x]
            lappend lines "save vg$x#branch vm$x#branch $n.id $n.1overf"
        }
        lappend lines "set appendwrite"
        lappend lines "foreach v [vgs_points]"
        lappend lines "  alter vgn dc = \$v" "  ac lin 1 $fac $fac"
        # The gate currents as they are (complex; Cgg from their imaginary
        # parts in Rows): a 'let' per device cost more than the analysis.
        dict for {gr xs} $mains {
            set vecs {}
            foreach x $xs { lappend vecs vg$x#branch vm$x#branch }
            lappend lines "  wrdata ${p}ac_$gr.txt [join $vecs]"
        }
        # One noise analysis at both frequencies: the flicker density's slope
        # between them gives the exponent ef.
        # (Two points: ngspice also integrates, into plot noise2, which needs
        # onoise_total saved; the densities are in noise1.)
        lappend lines "  noise v(nout) vgn lin 2 $fn $fn2 1" "  setplot noise1"
        dict for {gr xs} $mains {
            set vecs {}
            foreach x $xs {
                set n onoise.m.$x.m[dict get $model $x]
                lappend vecs $n.id $n.1overf
            }
            lappend lines "  wrdata ${p}ns_$gr.txt [join $vecs]"
        }
        lappend lines "  destroy all" "end"
        incr k
    }
    lappend lines "echo adpole_done > done.flag" ".endc" ".end"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------- parse

# lut::ReadColumns path ncols -- the rows of a wrdata file: lines of ncols
#   finite numbers each. Its header (the vectors' names, with wr_vecnames
#   set: a first line whose first field is not a number) comes again before
#   each analysis appended (appendwrite). A file missing, a row of another
#   count, a value that is not a finite number (inf, nan), or a line that
#   is neither a row nor the header is an error naming the file (and
#   line). A file with no row gives {}: each caller checks the count it
#   expects (lut::Rows and lut::NarrowRows one row a VGS point, the op
#   amp's DC windows at least one) and names the file.
proc lut::ReadColumns {path ncols} {
    if {![file readable $path]} {
        util::die "ngspice wrote no $path" NGSPICE
    }
    set f [open $path r]
    set text [read $f]
    close $f
    set rows {}
    set n 0
    set head ""
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[catch {llength $line}] || ![string is double -strict [lindex $line 0]]} {
            if {![llength $rows] && $head eq ""} { set head $line; continue }
            if {$head ne "" && $line eq $head} { continue }
            util::die "$path:$n: neither a row of numbers nor the header: '[string range $line 0 60]'" NGSPICE
        }
        if {[llength $line] != $ncols} {
            util::die "$path:$n: expected $ncols columns, found [llength $line] (a cut or damaged file)" NGSPICE
        }
        foreach x $line {
            if {![util::finite $x]} { util::die "$path:$n: '$x' is not a finite number" NGSPICE }
        }
        lappend rows $line
    }
    return $rows
}

# lut::Rows workdir k temp insts -- table rows per instance (dict x -> list
# of lines, the columns formatted) from the files of temperature index k of
# a finished run.
proc lut::Rows {workdir k temp insts} {
    variable opq
    set kB [tech::kB]
    set g [grid]
    set w [dict get $g w_um]
    set fac [dict get $g f_ac_hz]
    set fn [dict get $g f_noise_hz]
    set fn2 [dict get $g f_noise2_hz]
    set vgs [vgs_points]
    set nv [llength $vgs]
    set T [expr {$temp + 273.15}]
    set twopi [expr {2 * acos(-1)}]
    set p t${k}_
    variable columns
    set fmt [join [lrepeat [llength $columns] %.6g]]
    # AC files: one row per VGS, the frequency and each device's gate and
    # drain currents (re, im each).
    # Noise files: two rows per VGS (f_noise_hz, f_noise2_hz), the scale and
    # each device's thermal and flicker densities.
    set cgdata {}
    set nsdata {}
    dict for {gr xs} [Groups $insts 1] {
        set path [file join $workdir ${p}ac_$gr.txt]
        set rows [ReadColumns $path [expr {1 + 4 * [llength $xs]}]]
        if {[llength $rows] != $nv} {
            util::die "$path: [llength $rows] rows, expected $nv (one a VGS point): a cut or damaged file" NGSPICE
        }
        foreach r $rows {
            set i 1
            foreach x $xs {
                # Gate current (re im), then drain current (re im).
                dict lappend cgdata $x [list [expr {abs([lindex $r $i+1]) / ($twopi * $fac)}] \
                    [expr {abs([lindex $r $i+2])}]]
                incr i 4
            }
        }
        set path [file join $workdir ${p}ns_$gr.txt]
        set rows [ReadColumns $path [expr {1 + 2 * [llength $xs]}]]
        if {[llength $rows] != 2 * $nv} {
            util::die "$path: [llength $rows] rows, expected [expr {2 * $nv}] (two a VGS point): a cut or damaged file" NGSPICE
        }
        foreach {r1 r2} $rows {
            set i 1
            foreach x $xs {
                dict lappend nsdata $x [list [lindex $r1 $i] [lindex $r1 $i+1] [lindex $r2 $i+1]]
                incr i 2
            }
        }
    }
    set out {}
    foreach inst $insts {
        lassign $inst x dev t li vi bi l vds vsb wx wi
        if {$wi ne ""} {
            dict set out $x [NarrowRows $workdir $p $x $temp $l $vds $vsb $wx]
            continue
        }
        set dc [ReadColumns [file join $workdir ${p}dc_$x.txt] [expr {1 + [llength $opq]}]]
        set cgs [expr {[dict exists $cgdata $x] ? [dict get $cgdata $x] : {}}]
        set ns [expr {[dict exists $nsdata $x] ? [dict get $nsdata $x] : {}}]
        if {[llength $dc] != $nv || [llength $cgs] != $nv || [llength $ns] != $nv} {
            util::die "ngspice run in $workdir: $x at ${temp}C has [llength $dc] DC, [llength $cgs] AC and [llength $ns] noise points, expected $nv" NGSPICE
        }
        set rows {}
        foreach drow $dc cgt $cgs nrow $ns v $vgs {
            lassign $cgt cg gmt
            lassign $drow - id gm gds gmbs vth vdsat cggop cgsi cgdi cbs cbd cgso cgdo capbs capbd cdgi
            lassign $nrow sth sfl sfl2
            # Flicker density falls as 1/f^ef (ef is not 1 in these models).
            set ef [expr {$sfl > 0 && $sfl2 > 0 ? 2 * log($sfl / $sfl2) / log(double($fn2) / $fn) : 1.0}]
            set id [expr {abs($id)}]; set gm [expr {abs($gm)}]
            set gds [expr {abs($gds)}]; set gmbs [expr {abs($gmbs)}]
            if {$id <= 0 || $gm <= 0 || $gds <= 0 || $cg <= 0} {
                util::die "ngspice run in $workdir: $x at VGS=$v gave a non-positive ID, gm, gds or Cgg" NGSPICE
            }
            # Signs as ngspice gives them for both types (see the header).
            set caps [list [expr {$cgso - $cgsi}] [expr {$cgdo - $cgdi}] \
                [expr {$capbd - $cbd}] [expr {$capbs - $cbs}]]
            # Only Cgs must be positive: see the header for Cgd, and without
            # junctions the intrinsic Csb dips below zero in deep triode.
            if {[lindex $caps 0] <= 0} {
                util::die "ngspice run in $workdir: $x at VGS=$v gave a non-positive Cgs ($caps)" NGSPICE
            }
            lappend rows [format $fmt $l $vds $vsb $v \
                [expr {$id / $w}] [expr {$gm / $id}] [expr {$gds / $id}] \
                [expr {$gm / $gds}] [expr {$gm / ($twopi * $cg)}] \
                [expr {abs($vth)}] [expr {abs($vdsat)}] [expr {$cg / $w}] \
                [expr {abs($cggop) / $w}] [expr {$gmbs / $gm}] \
                [expr {$sth * $sth / (4 * $kB * $T * $gm)}] \
                [expr {$sfl * $sfl * pow($fn, $ef) * $w * $l / ($gm * $gm)}] $ef \
                {*}[lmap c $caps { expr {$c / $w} }] [expr {$gmt / $gm}] \
                [expr {($cgdi - $cdgi) / $w}]]
        }
        dict set out $x $rows
    }
    return $out
}

# lut::NarrowRows workdir p x temp l vds vsb w -- the rows (formatted lines
#   of dccolumns) of a narrow finger x of w um: its DC sweep's operating
#   points alone.
proc lut::NarrowRows {workdir p x temp l vds vsb w} {
    variable opq_narrow
    variable dccolumns
    set fmt [join [lrepeat [llength $dccolumns] %.6g]]
    set vgs [vgs_points]
    set dc [ReadColumns [file join $workdir ${p}dc_$x.txt] [expr {1 + [llength $opq_narrow]}]]
    if {[llength $dc] != [llength $vgs]} {
        util::die "ngspice run in $workdir: $x at ${temp}C has [llength $dc] DC points, expected [llength $vgs]" NGSPICE
    }
    set rows {}
    foreach drow $dc v $vgs {
        lassign $drow - id gm gds gmbs vth vdsat
        set id [expr {abs($id)}]; set gm [expr {abs($gm)}]
        set gds [expr {abs($gds)}]; set gmbs [expr {abs($gmbs)}]
        if {$id <= 0 || $gm <= 0 || $gds <= 0} {
            util::die "ngspice run in $workdir: $x at VGS=$v gave a non-positive ID, gm or gds" NGSPICE
        }
        lappend rows [format $fmt $l $vds $vsb $v \
            [expr {$id / $w}] [expr {$gm / $id}] [expr {$gds / $id}] [expr {$gm / $gds}] \
            [expr {abs($vth)}] [expr {abs($vdsat)}] [expr {$gmbs / $gm}]]
    }
    return $rows
}

# lut::Format device corner temp rows key ?wn? -- table file text; rows: the
# formatted lines of lut::Rows; wn: a narrow finger's table (dccolumns).
proc lut::Format {device corner temp rows key {wn ""}} {
    variable columns
    variable dccolumns
    set g [grid]
    set s "# adpole lut\n"
    append s "# device [tech::get devices $device model]\n"
    set wx [expr {[string match iv* $wn] ? [string range $wn 2 end] : $wn}]
    append s "# corner $corner\n# temp $temp\n# w_um [expr {$wx eq "" ? [dict get $g w_um] : $wx}]\n"
    append s "# key $key\n"
    append s "# columns [join [expr {$wn eq "" ? $columns : $dccolumns}]]\n"
    append s [join $rows \n] \n
    append s "# end [llength $rows]\n"
    return $s
}

# ---------------------------------------------------------------- characterize

# lut::Shares insts n -- the instances split into at most n shares of about
# equal size, a group (device type and length) never split.
proc lut::Shares {insts n} {
    set groups [Groups $insts]
    set n [expr {max(1, min($n, [dict size $groups]))}]
    # Largest group first onto the least loaded share.
    set sizes {}
    dict for {gr xs} $groups { lappend sizes [list $gr [llength $xs]] }
    set load [lrepeat $n 0]
    set share [lrepeat $n {}]
    foreach gs [lsort -integer -decreasing -index 1 $sizes] {
        lassign $gs gr sz
        set best 0
        for {set i 1} {$i < $n} {incr i} {
            if {[lindex $load $i] < [lindex $load $best]} { set best $i }
        }
        lset load $best [expr {[lindex $load $best] + $sz}]
        lset share $best [concat [lindex $share $best] [dict get $groups $gr]]
    }
    # Each share in grid order.
    set out {}
    foreach s $share {
        set keep {}
        foreach inst $insts {
            if {[lindex $inst 0] in $s} { lappend keep $inst }
        }
        lappend out $keep
    }
    return $out
}

# lut::SharesPerCorner ninst ncorners jobs -- how many processes each
# corner's grid of ninst instances is split into: shares of about
# share_insts instances, and at least one process per job slot.
proc lut::SharesPerCorner {ninst ncorners jobs} {
    variable share_insts
    return [expr {max(int(ceil($ninst / double($share_insts))),
        int(ceil($jobs / double($ncorners))))}]
}

# lut::characterize ?-corners list? ?-temps list? ?-force 0|1? ?-jobs N?
#   Build the tables for every device at each corner and temperature. Each
#   ngspice process runs one corner's temperatures in turn (the model read
#   once) for a share of the grid of about share_insts instances (more
#   shares when the corners alone would leave job slots idle); up to N
#   processes at once (default: the cores). Tables whose key matches are
#   reused; a corner runs the temperatures whose tables are not. Returns
#   the list of table files. Writes build/lut/<device>/<corner>_<temp>.lut;
#   the processes' folders build/lut/work/lut_<corner>_<temps>_p<i>/ are
#   emptied out once every table is written (kept when a run fails).
proc lut::characterize {args} {
    set opt [dict merge [dict create -corners [tech::corners] \
        -temps [tech::temps] -force 0 -jobs 0] $args]
    ngspice::check_tool
    set key [key]
    set devices [dict keys [tech::get devices]]
    set jobs [dict get $opt -jobs]
    if {$jobs <= 0} { set jobs [util::nproc] }
    set tables {}
    set todo {}
    foreach c [dict get $opt -corners] {
        tech::corner $c
        foreach t [dict get $opt -temps] {
            if {![string is double -strict $t]} {
                util::die "temperature '$t' is not a number" BADTEMP
            }
            foreach d $devices {
                foreach wn [concat [list ""] [Narrow] [expr {[llength [IvVds]] ? [concat iv [lmap w [Narrow] { string cat iv $w }]] : ""}]] {
                    set p [table_path $d $c $t $wn]
                    if {$wn eq ""} { lappend tables $p }
                    if {[dict get $opt -force] || [TableKey $p] ne $key} {
                        if {![dict exists $todo $c] || $t ni [dict get $todo $c]} {
                            dict lappend todo $c $t
                        }
                    }
                }
            }
        }
    }
    if {![dict size $todo]} { return $tables }
    set insts [Instances]
    # The table fingers in shares (their AC and noise loops are the work);
    # the narrow fingers in decks of their own, a DC sweep each: in the
    # table fingers' decks they would enlarge every AC and noise analysis.
    set mains {}; set narrows {}
    foreach inst $insts {
        if {[lindex $inst 10] eq ""} { lappend mains $inst } else { lappend narrows $inst }
    }
    set shares [Shares $mains [SharesPerCorner [llength $mains] [dict size $todo] $jobs]]
    if {[llength $narrows]} {
        variable share_narrow
        lappend shares {*}[Shares $narrows [expr {int(ceil([llength $narrows] / double($share_narrow)))}]]
    }
    set runs {}
    dict for {c temps} $todo {
        set i 0
        foreach share $shares {
            set name lut_${c}_[join $temps _]
            if {[llength $shares] > 1} { append name _p$i }
            # A fresh folder: the deck appends to its data files.
            set wd [util::build_dir lut work $name]
            file delete -force $wd
            lappend runs [list $name [deck $c $temps {} $share] $wd]
            dict set meta $name [list $c $temps $share]
            incr i
        }
    }
    # Rows per (corner, temperature): each run's read as it ends, while the
    # others simulate.
    variable rowsread {}
    set read [list apply {{meta runs name} {
        variable rowsread
        set workdir [lindex [lsearch -inline -index 0 $runs $name] 2]
        lassign [dict get $meta $name] c temps share
        set k 0
        foreach t $temps {
            dict for {x rows} [Rows $workdir $k $t $share] {
                dict set rowsread [list $c $t] $x $rows
            }
            incr k
        }
    } lut} $meta $runs]
    ngspice::run_many $runs $jobs $read
    set byct $rowsread
    set rowsread {}
    dict for {ct byx} $byct {
        lassign $ct c t
        set rows {}
        foreach inst $insts {
            lassign $inst x dev - - - - - - - wx wi
            dict lappend rows [list $dev [expr {$wi eq "" ? "" : [string match iv* $wi] ? $wi : $wx}]] {*}[dict get $byx $x]
        }
        dict for {dw r} $rows {
            lassign $dw d wn
            util::write_atomic [table_path $d $c $t $wn] [Format $d $c $t $r $key $wn]
        }
    }
    # Every table written from rows checked as they were read (lut::Rows):
    # the runs' raw output (590 MB for the whole grid), this build's and
    # any earlier one's, is read no more. (A failed run's folder stays,
    # for its log: util::die above returns before this.)
    foreach d [glob -nocomplain -types d -directory [util::build_dir lut work] lut_*] {
        file delete -force $d
    }
    return $tables
}

# lut::TableKey path -- the key in a table's header; "" if none, if the
#   file cannot be read, or if it does not end with its '# end N' line (a
#   cut table: characterize writes it again).
proc lut::TableKey {path} {
    if {![file readable $path]} { return "" }
    set f [open $path r]
    set key ""
    while {[gets $f line] >= 0} {
        if {[regexp {^# key (\S+)} $line - key]} { break }
        if {![string match #* $line]} { break }
    }
    if {$key ne ""} {
        seek $f [expr {max(0, [file size $path] - 64)}]
        set tail [read $f]
        if {![regexp {\n# end \d+\n?$} $tail]} { set key "" }
    }
    close $f
    return $key
}

# ---------------------------------------------------------------- load

# lut::load device corner temp ?wn?
#   Read and check a table (cached). Returns a dict: device corner temp w_um
#   path columns (those packed: an I-V table's, ivcolumns) flags, and the
#   curves packed: blob (a byte string: every
#   curve's rows, sorted by VGS, one row after another, each row's columns
#   as doubles, binary format d*), ncol (columns a row) and index: {l vds
#   vsb} (as the file writes them) -> {offset rows}, offset in bytes into
#   blob. lut::curve_keys, lut::curve_rows, lut::Row and lut::Columns read
#   them. wn: the narrow finger's table of that width (columns dccolumns).
#   (As lists of numbers a table took about 80 bytes a number, every
#   table 600 MB; packed, 8.)
#   The first read of a table file checks every field and writes the packed
#   table beside it (<table>.parsed, keyed by the file's size and time);
#   later processes read that (ReadPacked: a .parsed of another format, or
#   damaged, is read from the table again).
proc lut::load {device corner temp {wn ""}} {
    variable cache
    variable columns
    variable dccolumns
    set ck [list $device $corner $temp $wn]
    if {[info exists cache($ck)]} { return $cache($ck) }
    set device [tech::device $device]
    tech::corner $corner
    set p [table_path $device $corner $temp $wn]
    if {![file exists $p]} {
        util::die "no table for $device[expr {$wn eq "" ? "" : " (finger $wn um)"}] at $corner ${temp}C: run 'adpole characterize' first ($p)" NOTABLE
    }
    variable ivcolumns
    set fcols [expr {$wn eq "" ? $columns : $dccolumns}]
    set cols [expr {[string match iv* $wn] ? $ivcolumns : $fcols}]
    set stamp [list [file size $p] [file mtime $p]]
    if {![file exists $p.parsed] || [catch {ReadPacked $p.parsed $stamp $fcols $cols} packed]} {
        lassign [Parse $p $fcols] hdr curves
        lassign [Pack $curves [lmap c $cols { Col $c $fcols }]] index blob
        unset curves
        WritePacked $p.parsed $stamp $hdr $cols $index $blob
    } else {
        lassign $packed hdr index blob
        unset packed
    }
    if {![dict exists $hdr key] || [dict get $hdr key] ne [key]} {
        util::die "$p: stale table (model files or grid changed): run 'adpole characterize'" BADTABLE
    }
    # The table is the one asked for: its device, corner and temperature.
    set want [dict create device [tech::get devices $device model] corner $corner temp $temp]
    dict for {k v} $want {
        if {![dict exists $hdr $k] || ([dict get $hdr $k] ne $v && !($k eq "temp" && [util::finite [dict get $hdr $k]] && [dict get $hdr $k] == $v))} {
            util::die "$p: the table's header says $k '[expr {[dict exists $hdr $k] ? [dict get $hdr $k] : ""}]', not '$v' (a table of another $k in its place): re-run adpole characterize --force" BADTABLE
        }
    }
    set t [dict create device $device corner $corner temp $temp \
        w_um [dict get $hdr w_um] path $p columns $cols flags [Flags $cols] \
        ncol [llength $cols] index $index blob $blob]
    set cache($ck) $t
    return $t
}

# lut::Pack curves cis -- {index blob} (see lut::load) of the curves of
#   lut::Parse ({l vds vsb} -> list of rows), in their order, each row's
#   columns of indices cis alone.
proc lut::Pack {curves cis} {
    set index {}
    set all {}
    set off 0
    set ncol [llength $cis]
    dict for {k rows} $curves {
        dict set index $k [list $off [llength $rows]]
        foreach r $rows { foreach c $cis { lappend all [lindex $r $c] } }
        incr off [expr {8 * $ncol * [llength $rows]}]
    }
    return [list $index [binary format d* $all]]
}

# lut::WritePacked path stamp hdr cols index blob -- the packed table file
#   (written through a temporary file and a rename): packmagic, one line
#   (UTF-8) with the Tcl list {stamp hdr cols rows crc index} (stamp: the
#   table file's size and time; cols: the columns packed; rows: the rows
#   in blob; crc: the CRC-32 of blob, then of index), then blob as it is.
proc lut::WritePacked {path stamp hdr cols index blob} {
    variable packmagic
    set rows [expr {[string length $blob] / (8 * [llength $cols])}]
    # (cols as a list of its own: columns' value spans lines.)
    set line [list $stamp $hdr [list {*}$cols] $rows [Crc $blob $index] $index]
    set tmp $path.tmp[pid]
    if {[catch {
        set f [open $tmp w]
        fconfigure $f -translation binary
        puts -nonewline $f [encoding convertto utf-8 "$packmagic$line\n"]
        puts -nonewline $f $blob
        close $f
    } err]} {
        catch {close $f}
        file delete -force $tmp
        util::die "$path: cannot write: $err"
    }
    file rename -force $tmp $path
    return $path
}

# lut::Crc blob index -- the CRC-32 of a packed table's blob, then of its
#   index (as UTF-8).
proc lut::Crc {blob index} {
    return [zlib crc32 [encoding convertto utf-8 $index] [zlib crc32 $blob]]
}

# lut::ReadPacked path stamp fcols cols -- {hdr index blob} of a packed
#   table file (lut::WritePacked) of the table whose size and time are
#   stamp and whose columns are fcols, packed with the columns cols. An
#   error (caught by lut::load, which reads the table itself then) unless
#   every part holds: the format's first bytes, the stamp, the columns
#   (the file's and those packed), the blob's length, the CRC-32 of blob
#   and index, an index whose curves follow one another through the whole
#   blob, each curve's first row on its key where the key's columns are
#   packed. Nothing in the file is trusted before that.
proc lut::ReadPacked {path stamp fcols cols} {
    variable packmagic
    set f [open $path r]
    try {
        fconfigure $f -translation binary
        if {[read $f [string length $packmagic]] ne $packmagic} { error "not a packed table" }
        if {[gets $f line] < 0} { error "no header line" }
        set blob [read $f]
    } finally {
        close $f
    }
    set line [encoding convertfrom utf-8 $line]
    if {[catch {llength $line} n] || $n != 6} { error "bad header line" }
    lassign $line st hdr pcols rows crc index
    if {$st ne $stamp} { error "stale" }
    set nc [llength $cols]
    if {$pcols ne [list {*}$cols] || ![string is integer -strict $rows] || $rows <= 0} {
        error "bad counts"
    }
    if {[catch {dict get $hdr columns} hc] || $hc ne [join $fcols] || ![dict exists $hdr w_um]} {
        error "bad header"
    }
    if {[string length $blob] != 8 * $nc * $rows || [catch {Crc $blob $index} c] || $c != $crc} { error "bad data" }
    set keyed [expr {[lrange $cols 0 2] eq {l_um vds vsb}}]
    if {[catch {dict size $index} nk] || $nk == 0} { error "bad index" }
    set at 0
    dict for {k v} $index {
        if {[catch {llength $k} kn] || $kn != 3 || [catch {lassign $v off n}] || [llength $v] != 2
            || ![string is integer -strict $off] || ![string is integer -strict $n]
            || $off != $at || $n <= 0} {
            error "bad index"
        }
        foreach b $k { if {![string is double -strict $b]} { error "bad index" } }
        if {$keyed} {
            binary scan $blob @${off}d3 first
            foreach a $first b $k { if {$a != $b} { error "bad index" } }
        }
        incr at [expr {8 * $nc * $n}]
    }
    if {$at != [string length $blob]} { error "bad index" }
    return [list $hdr $index $blob]
}

# lut::Parse p columns -- {hdr curves} of a table file of those columns,
#   every line and field checked (a truncated or damaged table names the
#   fix): a file that cannot be read or is empty, a header without its
#   device, corner, temp, w_um, key or columns line, a row of another
#   count or with a value that is not a finite number (inf, nan), data
#   after the end line, no end line or an end line that does not count
#   the rows is an error naming the file (and line).
proc lut::Parse {p columns} {
    if {![file readable $p]} { util::die "$p: cannot read the table" BADTABLE }
    set f [open $p r]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} { util::die "$p: empty table file: re-run adpole characterize --force" BADTABLE }
    set hdr {}
    set curves {}
    set n 0
    set ln 0
    set end -1
    set ncol [llength $columns]
    foreach line [split $text \n] {
        incr ln
        if {$line eq ""} { continue }
        if {[string index $line 0] eq "#" && [regexp {^# (\S+) ?(.*)$} $line - k v]} {
            if {$k eq "end"} {
                if {![string is integer -strict $v] || $v < 0} { util::die "$p:$ln: '# end $v' is not a count of rows" BADTABLE }
                set end $v
            } else { dict set hdr $k $v }
            continue
        }
        if {$end >= 0} { util::die "$p:$ln: data after the end line" BADTABLE }
        if {$n == 0} {
            if {![dict exists $hdr columns] || [dict get $hdr columns] ne [join $columns]} {
                util::die "$p: stale or foreign table (its columns are not this version's): run 'adpole characterize'" BADTABLE
            }
            foreach k {device corner temp w_um key} {
                if {![dict exists $hdr $k] || [dict get $hdr $k] eq ""} {
                    util::die "$p: no '# $k' line in the table's header (a damaged table): re-run adpole characterize --force" BADTABLE
                }
            }
            if {![util::finite [dict get $hdr w_um]] || [dict get $hdr w_um] <= 0} {
                util::die "$p: '# w_um [dict get $hdr w_um]' is not a finger width (a damaged table): re-run adpole characterize --force" BADTABLE
            }
        }
        if {[catch {llength $line} len] || $len != $ncol} {
            util::die "$p:$ln: expected $ncol columns (a truncated or damaged table): re-run adpole characterize --force" BADTABLE
        }
        foreach x $line {
            if {![string is double -strict $x]} {
                util::die "$p:$ln: '$x' is not a number (a damaged table): re-run adpole characterize --force" BADTABLE
            }
            if {![util::finite $x]} {
                util::die "$p:$ln: '$x' is not a finite number (a damaged table): re-run adpole characterize --force" BADTABLE
            }
        }
        dict lappend curves [lrange $line 0 2] $line
        incr n
    }
    if {![dict exists $hdr columns] || [dict get $hdr columns] ne [join $columns]} {
        util::die "$p: not an adpole table (missing or different columns line)" BADTABLE
    }
    if {$end < 0} { util::die "$p: truncated table (no end line): re-run adpole characterize --force" BADTABLE }
    if {$end != $n} { util::die "$p: truncated table ($n rows, end line says $end): re-run adpole characterize --force" BADTABLE }
    if {$n == 0} { util::die "$p: empty table" BADTABLE }
    return [list $hdr $curves]
}

# lut::forget -- drop cached tables and every memo (after a rebuild).
proc lut::forget {} {
    variable cache
    variable axes
    array unset cache
    array unset axes
    foreach m {colcache memo ivmemo} { util::unkeep ::lut::$m }
}

# lut::Keep var key value -- value, stored in this namespace's memo var
#   under key, bounded by keep_max (util::keep).
proc lut::Keep {var key value} {
    variable keep_max
    return [util::keep ::lut::$var $keep_max($var) $key $value]
}

# ---------------------------------------------------------------- packed curves

# lut::curve_keys table -- the {l vds vsb} of every curve of a table (lut::load).
proc lut::curve_keys {table} {
    return [dict keys [dict get $table index]]
}

# lut::curve_rows table key -- the rows (lists of numbers, by VGS) of the
#   curve key of a table (lut::load), from one scan of the curve.
proc lut::curve_rows {table key} {
    lassign [dict get $table index $key] off n
    set nc [dict get $table ncol]
    binary scan [dict get $table blob] @${off}d[expr {$n * $nc}] all
    set rows {}
    for {set i 0} {$i < $n * $nc} {incr i $nc} {
        lappend rows [lrange $all $i [expr {$i + $nc - 1}]]
    }
    return $rows
}

# lut::Row table key i -- row i (0: the lowest VGS) of the curve key.
proc lut::Row {table key i} {
    lassign [dict get $table index $key] off
    set nc [dict get $table ncol]
    binary scan [dict get $table blob] @[expr {$off + 8 * $nc * $i}]d$nc row
    return $row
}

# lut::Pair table key i -- rows i and i + 1 of the curve key, in one scan.
proc lut::Pair {table key i} {
    lassign [dict get $table index $key] off
    set nc [dict get $table ncol]
    binary scan [dict get $table blob] @[expr {$off + 8 * $nc * $i}]d${nc}d$nc a b
    return [list $a $b]
}

# lut::Columns table key cis -- the columns of indices cis (a list of
#   lists along VGS) of the curve key, from one scan of the curve.
proc lut::Columns {table key cis} {
    lassign [dict get $table index $key] off n
    set nc [dict get $table ncol]
    binary scan [dict get $table blob] @${off}d[expr {$n * $nc}] all
    set out {}
    foreach ci $cis {
        set col {}
        for {set i $ci} {$i < $n * $nc} {incr i $nc} { lappend col [lindex $all $i] }
        lappend out $col
    }
    return $out
}

# ---------------------------------------------------------------- lookup

# lut::Col name ?columns? -- index of a column (of the table finger's
#   columns unless given).
proc lut::Col {name {cols ""}} {
    variable columns
    if {$cols eq ""} { set cols $columns }
    set i [lsearch -exact $cols $name]
    if {$i < 0} { util::die "unknown table quantity '$name'" BADARG }
    return $i
}

# lut::Flags columns -- 1 per column kept on a log scale (lut::Mix).
proc lut::Flags {cols} {
    variable logcols
    return [lmap c $cols { expr {$c in $logcols} }]
}

# lut::Axis table index -- sorted distinct values of column index (0..2).
proc lut::Axis {table index} {
    variable axes
    set k [list [dict get $table path] $index]
    if {[info exists axes($k)]} { return $axes($k) }
    set vals {}
    foreach c [curve_keys $table] { lappend vals [lindex $c $index] }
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

# lut::Mix r0 r1 frac ?flags? -- interpolate two rows (log scale where
#   flags, default the table finger's columns' lut::Flags, say). At frac 0
#   the first row itself.
proc lut::Mix {r0 r1 frac {flags ""}} {
    variable logflags
    if {$frac == 0} { return $r0 }
    if {$flags eq ""} { set flags $logflags }
    set out {}
    foreach a $r0 b $r1 lg $flags {
        if {$lg && $a > 0 && $b > 0} {
            lappend out [expr {exp(log($a) + $frac * (log($b) - log($a)))}]
        } else {
            lappend out [expr {$a + $frac * ($b - $a)}]
        }
    }
    return $out
}

# lut::OnCurve table key col target what ?cols? ?flags? -- the row at
# which column col takes target, interpolated along VGS, on the curve key
# of the table (what: the curve's name, for messages and the column's
# memo). Where the curve takes the value more than
# once (gm/ID falls with VGS in moderate and strong inversion, and the pfet
# model's gm/ID is not monotonic in weak inversion), the crossing at the
# highest VGS is taken: the one a designer means.
proc lut::OnCurve {table key col target what {cols ""} {flags ""}} {
    variable colcache
    set ci [Col $col $cols]
    if {$flags eq "" && $cols ne ""} { set flags [Flags $cols] }
    set ck [list $what $ci]
    if {[info exists colcache($ck)]} {
        lassign $colcache($ck) vals lo hi s
    } else {
        set vals [lindex [Columns $table $key [list $ci]] 0]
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
        lassign [Keep colcache $ck [list $vals [tcl::mathfunc::min {*}$vals] \
            [tcl::mathfunc::max {*}$vals] $s]] vals lo hi s
    }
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
        if {$a == $b} { return [Row $table $key $i] }
        if {$col eq "id_w" && $a > 0 && $b > 0} {
            set f [expr {(log($target) - log($a)) / (log($b) - log($a))}]
        } else {
            set f [expr {($target - $a) / double($b - $a)}]
        }
        # (j is i + 1: the bisection ends on neighbours.)
        return [Mix {*}[Pair $table $key $i] $f $flags]
    }
    for {set i [expr {[llength $vals] - 2}]} {$i >= 0} {incr i -1} {
        set a [lindex $vals $i]; set b [lindex $vals $i+1]
        if {$target < min($a, $b) || $target > max($a, $b)} { continue }
        if {$a == $b} { return [Row $table $key $i] }
        if {$col eq "id_w" && $a > 0 && $b > 0} {
            set f [expr {(log($target) - log($a)) / (log($b) - log($a))}]
        } else {
            set f [expr {($target - $a) / double($b - $a)}]
        }
        return [Mix {*}[Pair $table $key $i] $f $flags]
    }
    util::die "$col = $target not found at $what" RANGE
}

# lut::At table l vds vsb col target -- interpolate over the grid in L, VDS
# and VSB around the point where col = target.
proc lut::At {table l vds vsb col target {keep ""}} {
    variable columns
    set cols [dict get $table columns]
    set flags [dict get $table flags]
    # keep: the indices of the columns wanted alone (each column is
    # interpolated on its own: the same numbers as in the whole row).
    set mflags [expr {$keep eq "" ? $flags : [lmap i $keep { lindex $flags $i }]}]
    lassign [Bracket [Axis $table 0] $l "L (um)"] l0 l1 fl
    set vaxis [Axis $table 1]
    lassign [Bracket $vaxis $vds "VDS (V)"] v0 v1 fv
    lassign [Bracket [Axis $table 2] $vsb "VSB (V)"] b0 b1 fb
    # A coordinate on a grid point (frac 0) needs one side only; off the
    # VDS grid, every VDS of the grid (a monotone cubic along VDS: gds
    # falls steeply out of triode, and a straight line between two grid
    # points overstates it, 4 % for M5 at 0.3 V against 2 %).
    set ls [expr {$fl == 0 ? [list $l0] : [list $l0 $l1]}]
    set vs [expr {$fv == 0 ? [list $v0] : $vaxis}]
    set bs [expr {$fb == 0 ? [list $b0] : [list $b0 $b1]}]
    set dev [dict get $table device]
    if {$cols ne $columns} { append dev " W=[dict get $table w_um]" }
    set byl {}
    foreach ll $ls {
        set byv {}
        foreach vv $vs {
            set byb {}
            foreach bb $bs {
                set what "$dev L=$ll VDS=$vv VSB=$bb ([dict get $table corner] [dict get $table temp]C)"
                set r [OnCurve $table [list $ll $vv $bb] $col $target $what $cols $flags]
                lappend byb [expr {$keep eq "" ? $r : [lmap i $keep { lindex $r $i }]}]
            }
            lappend byv [Mix [lindex $byb 0] [lindex $byb end] $fb $mflags]
        }
        lappend byl [expr {$fv == 0 ? [lindex $byv 0] : [AlongVds $vs $byv $vds $mflags]}]
    }
    if {$keep ne ""} {
        # (l_um, where kept, is the length asked for, as below.)
        set row [Mix [lindex $byl 0] [lindex $byl end] $fl $mflags]
        if {[set p [lsearch -exact $keep 0]] >= 0} { lset row $p $l }
        return $row
    }
    set row [Mix [lindex $byl 0] [lindex $byl end] $fl $flags]
    lset row 0 $l
    return $row
}

# lut::AlongVds xs rows x flags -- the row at x from rows at the grid's
#   VDS values xs: each column by a monotone cubic (Fritsch-Carlson, as
#   MATLAB's pchip) through its values, on a log scale where flags say.
proc lut::AlongVds {xs rows x flags} {
    set n [llength $xs]
    if {$n == 4} { return [Along4 $xs $rows $x $flags] }
    if {$n < 3} {
        lassign [Bracket $xs $x "VDS (V)"] a b f
        return [Mix [lindex $rows [lsearch -exact -real $xs $a]] [lindex $rows [lsearch -exact -real $xs $b]] $f $flags]
    }
    set out {}
    set ci 0
    foreach lg $flags {
        set ys [lmap r $rows { lindex $r $ci }]
        set logy [expr {$lg && [tcl::mathfunc::min {*}$ys] > 0}]
        if {$logy} { set ys [lmap y $ys { expr {log($y)} }] }
        set y [Pchip $xs $ys $x]
        lappend out [expr {$logy ? exp($y) : $y}]
        incr ci
    }
    return $out
}

# lut::Along4 xs rows x flags -- AlongVds for a grid of four VDS values
#   (the tables'), every column in one pass: the same interpolant as Pchip,
#   with the segment and its Hermite basis shared by the columns.
proc lut::Along4 {xs rows x flags} {
    lassign $xs x0 x1 x2 x3
    set h0 [expr {$x1 - $x0}]; set h1 [expr {$x2 - $x1}]; set h2 [expr {$x3 - $x2}]
    set k [expr {$x <= $x1 ? 0 : ($x <= $x2 ? 1 : 2)}]
    set hk [lindex [list $h0 $h1 $h2] $k]
    set s [expr {($x - [lindex $xs $k]) / $hk}]
    set b00 [expr {2*$s*$s*$s - 3*$s*$s + 1}]; set b10 [expr {($s*$s*$s - 2*$s*$s + $s) * $hk}]
    set b01 [expr {-2*$s*$s*$s + 3*$s*$s}]; set b11 [expr {($s*$s*$s - $s*$s) * $hk}]
    # Interior slopes' weights (Fritsch-Carlson) at x1 and x2.
    set a1 [expr {2 * $h1 + $h0}]; set c1 [expr {$h1 + 2 * $h0}]
    set a2 [expr {2 * $h2 + $h1}]; set c2 [expr {$h2 + 2 * $h1}]
    lassign $rows r0 r1 r2 r3
    set out {}
    foreach y0 $r0 y1 $r1 y2 $r2 y3 $r3 lg $flags {
        set logy [expr {$lg && $y0 > 0 && $y1 > 0 && $y2 > 0 && $y3 > 0}]
        if {$logy} {
            set y0 [expr {log($y0)}]; set y1 [expr {log($y1)}]
            set y2 [expr {log($y2)}]; set y3 [expr {log($y3)}]
        }
        set d0 [expr {($y1 - $y0) / $h0}]; set d1 [expr {($y2 - $y1) / $h1}]; set d2 [expr {($y3 - $y2) / $h2}]
        set m1 [expr {$d0 * $d1 <= 0 ? 0.0 : ($a1 + $c1) / ($a1 / $d0 + $c1 / $d1)}]
        set m2 [expr {$d1 * $d2 <= 0 ? 0.0 : ($a2 + $c2) / ($a2 / $d1 + $c2 / $d2)}]
        switch $k {
            0 {
                set e [expr {((2 * $h0 + $h1) * $d0 - $h0 * $d1) / ($h0 + $h1)}]
                if {$e * $d0 <= 0} { set e 0.0 } elseif {$d0 * $d1 < 0 && abs($e) > abs(3 * $d0)} { set e [expr {3 * $d0}] }
                set y [expr {$b00 * $y0 + $b10 * $e + $b01 * $y1 + $b11 * $m1}]
            }
            1 { set y [expr {$b00 * $y1 + $b10 * $m1 + $b01 * $y2 + $b11 * $m2}] }
            2 {
                set e [expr {((2 * $h2 + $h1) * $d2 - $h2 * $d1) / ($h2 + $h1)}]
                if {$e * $d2 <= 0} { set e 0.0 } elseif {$d2 * $d1 < 0 && abs($e) > abs(3 * $d2)} { set e [expr {3 * $d2}] }
                set y [expr {$b00 * $y2 + $b10 * $m2 + $b01 * $y3 + $b11 * $e}]
            }
        }
        lappend out [expr {$logy ? exp($y) : $y}]
    }
    return $out
}

# lut::Pchip xs ys x -- the monotone piecewise-cubic Hermite interpolant
#   through (xs, ys) at x (xs increasing, at least 3 points): slopes the
#   weighted harmonic mean of the neighbouring secants (0 where they differ
#   in sign), the ends' by the three-point rule, kept shape-preserving.
proc lut::Pchip {xs ys x} {
    set n [llength $xs]
    set h {}; set d {}
    for {set k 0} {$k < $n - 1} {incr k} {
        set hk [expr {[lindex $xs $k+1] - [lindex $xs $k]}]
        lappend h $hk
        lappend d [expr {([lindex $ys $k+1] - [lindex $ys $k]) / $hk}]
    }
    set m [lrepeat $n 0.0]
    for {set k 1} {$k < $n - 1} {incr k} {
        set d0 [lindex $d $k-1]; set d1 [lindex $d $k]
        if {$d0 * $d1 <= 0} { continue }
        set h0 [lindex $h $k-1]; set h1 [lindex $h $k]
        set w1 [expr {2 * $h1 + $h0}]; set w2 [expr {$h1 + 2 * $h0}]
        lset m $k [expr {($w1 + $w2) / ($w1 / $d0 + $w2 / $d1)}]
    }
    foreach {k h0 h1 d0 d1} [list 0 [lindex $h 0] [lindex $h 1] [lindex $d 0] [lindex $d 1] \
        [expr {$n - 1}] [lindex $h end] [lindex $h end-1] [lindex $d end] [lindex $d end-1]] {
        set e [expr {((2 * $h0 + $h1) * $d0 - $h0 * $d1) / ($h0 + $h1)}]
        if {$e * $d0 <= 0} {
            set e 0.0
        } elseif {$d0 * $d1 < 0 && abs($e) > abs(3 * $d0)} {
            set e [expr {3 * $d0}]
        }
        lset m $k $e
    }
    set k 0
    while {$k < $n - 2 && $x > [lindex $xs $k+1]} { incr k }
    set hk [lindex $h $k]
    set s [expr {($x - [lindex $xs $k]) / $hk}]
    return [expr {(2*$s*$s*$s - 3*$s*$s + 1) * [lindex $ys $k] + ($s*$s*$s - 2*$s*$s + $s) * $hk * [lindex $m $k]
        + (-2*$s*$s*$s + 3*$s*$s) * [lindex $ys $k+1] + ($s*$s*$s - $s*$s) * $hk * [lindex $m $k+1]}]
}

# lut::Result table row -- dict of a row, plus warnings.
proc lut::Result {table row} {
    variable columns
    variable weak
    set dev [dict get $table device]
    set d [dict create device $dev corner [dict get $table corner] temp [dict get $table temp]]
    foreach c $columns x $row { dict set d $c $x }
    if {![info exists weak($dev)]} {
        set weak($dev) [expr {[dict exists [tech::get devices $dev] weak_warn] ? [tech::get weak_warn_v] : ""}]
    }
    set warn ""
    set margin $weak($dev)
    if {$margin ne "" && [dict get $d vgs] < [dict get $d vth] - $margin} {
        set warn "$dev model is not physical in deep weak inversion: VGS [util::fmt [dict get $d vgs]] V lies more than $margin V below Vth [util::fmt [dict get $d vth]] V"
    }
    dict set d warning $warn
    return $d
}

# lut::lookup device corner temp l_um gm_id ?vds? ?vsb? ?wf?
#   Quantities at the given gm/ID (1/V), interpolated. Returns a dict with the
#   table's columns plus 'warning' (empty unless the point is suspect).
#   wf: the finger width (um) of a sized device (default: the table
#   finger's, w_um); see lut::Point.
proc lut::lookup {device corner temp l_um gm_id {vds 0.9} {vsb 0} {wf ""}} {
    return [Point gm_id $device $corner $temp $l_um $gm_id $vds $vsb $wf]
}

# lut::inverse device corner temp l_um id_w ?vds? ?vsb? ?wf?
#   Quantities at the given ID/W (A/um), interpolated.
proc lut::inverse {device corner temp l_um id_w {vds 0.9} {vsb 0} {wf ""}} {
    return [Point id_w $device $corner $temp $l_um $id_w $vds $vsb $wf]
}

# lut::at_vgs device corner temp l_um vgs ?vds? ?vsb? ?wf?
#   Quantities at the given VGS (V), interpolated.
proc lut::at_vgs {device corner temp l_um vgs {vds 0.9} {vsb 0} {wf ""}} {
    return [Point vgs $device $corner $temp $l_um $vgs $vds $vsb $wf]
}

# lut::Point col device corner temp l_um x vds vsb ?wf? -- the interpolated
#   point where column col takes x; memoized (a sizing search asks for the
#   same points round after round; lut::Keep bounds the memo, lut::forget
#   empties it).
#   A finger narrower than the table finger (wf below w_um) lies in another
#   of the model's W bins: its operating-point quantities (dccolumns) come
#   from the narrow fingers' tables that bracket wf, interpolated in 1/W
#   (the model's bin parameters are linear in 1/W, and continuous at the
#   bins' edges, where the narrow tables sit: 0.2 % from ngspice at W = 2
#   between 1 and 3); the capacitances per width, the noise and the
#   terminals' gm from the table finger at the same gm/ID (VSB 0 only:
#   elsewhere the table finger's).
proc lut::Point {col device corner temp l_um x vds vsb {wf ""}} {
    variable memo
    variable dccolumns
    variable dcflags
    set k [list $col $device $corner $temp $l_um $x $vds $vsb $wf]
    if {[info exists memo($k)]} { return $memo($k) }
    set t [load $device $corner $temp]
    set wt [dict get $t w_um]
    set narrow [Narrow]
    if {$wf eq "" || $wf >= $wt * (1 - 1e-9) || ![llength $narrow] || $vsb != 0} {
        return [Keep memo $k [Result $t [At $t $l_um $vds $vsb $col $x]]]
    }
    # The two widths around wf (the smallest table below it: clamped).
    lassign [Widths $wf $narrow $wt] wa wb f
    set ra [DcRow $device $corner $temp $wa $l_um $vds $vsb $col $x]
    if {$wb != $wa} {
        set ra [Mix $ra [DcRow $device $corner $temp $wb $l_um $vds $vsb $col $x] $f $dcflags]
    }
    set dc {}
    foreach c $dccolumns v $ra { dict set dc $c $v }
    # The rest at the narrow finger's gm/ID (its VGS where the table finger
    # does not reach that gm/ID).
    if {[catch {At $t $l_um $vds $vsb gm_id [dict get $dc gm_id]} row]} {
        set row [At $t $l_um $vds $vsb vgs [dict get $dc vgs]]
    }
    set r [dict merge [Result $t $row] $dc]
    dict set r ft [expr {[dict get $r gm_id] * [dict get $r id_w] / (2 * acos(-1) * [dict get $r cgg_w])}]
    # Result's warning, from the narrow finger's VGS and Vth.
    set rr [Result $t [lmap c [dict get $t columns] { dict get $r $c }]]
    dict set r warning [dict get $rr warning]
    return [Keep memo $k $r]
}

# lut::dc_at_vgs device corner temp l_um vgs vds vsb wf -- the operating
#   point's quantities alone (dccolumns: ID/W, gm/ID, gds, Vth, VDS(sat),
#   ...) at the given VGS, for a finger of wf um (see lut::Point): what a
#   current source or a large-signal curve needs, without the AC and noise
#   quantities' lookup. Memoized.
proc lut::dc_at_vgs {device corner temp l_um vgs vds vsb wf} {
    variable memo
    variable dccolumns
    set k [list dc $device $corner $temp $l_um $vgs $vds $vsb $wf]
    if {[info exists memo($k)]} { return $memo($k) }
    set d {}
    foreach c $dccolumns v [VgsRow $device $corner $temp $l_um $vgs $vds $vsb $wf $dccolumns] { dict set d $c $v }
    return [Keep memo $k $d]
}

# lut::id_at_vgs device corner temp l_um vgs vds vsb wf -- ID/W alone at
#   the given VGS: dc_at_vgs's id_w (the same number: each column is
#   interpolated on its own), without the other columns' work (a
#   large-signal curve asks for 41 points). Memoized.
proc lut::id_at_vgs {device corner temp l_um vgs vds vsb wf} {
    variable memo
    set k [list id $device $corner $temp $l_um $vgs $vds $vsb $wf]
    if {[info exists memo($k)]} { return $memo($k) }
    return [Keep memo $k [lindex [VgsRow $device $corner $temp $l_um $vgs $vds $vsb $wf id_w] 0]]
}

# lut::VgsRow device corner temp l_um vgs vds vsb wf names -- the columns
#   names (of dccolumns) at the given VGS for a finger of wf um: the table
#   finger's, or the narrow fingers' tables around wf interpolated in 1/W.
proc lut::VgsRow {device corner temp l_um vgs vds vsb wf names} {
    variable dccolumns
    variable dcflags
    set t [load $device $corner $temp]
    set wt [dict get $t w_um]
    set narrow [Narrow]
    if {$wf eq "" || $wf >= $wt * (1 - 1e-9) || ![llength $narrow] || $vsb != 0} {
        return [DcRow $device $corner $temp $wt $l_um $vds $vsb vgs $vgs $names]
    }
    lassign [Widths $wf $narrow $wt] wa wb f
    set row [DcRow $device $corner $temp $wa $l_um $vds $vsb vgs $vgs $names]
    if {$wb != $wa} {
        set row [Mix $row [DcRow $device $corner $temp $wb $l_um $vds $vsb vgs $vgs $names] $f \
            [lmap c $names { lindex $dcflags [Col $c $dccolumns] }]]
    }
    return $row
}

# lut::Widths wf narrow wt -- {wa wb f}: the tables' finger widths around
#   wf (the narrow ones, then the table finger's wt; below the narrowest,
#   that one alone) and wf's place between them in 1/W.
proc lut::Widths {wf narrow wt} {
    set ws [concat $narrow [list $wt]]
    set wa [lindex $ws 0]; set wb $wa
    foreach w $ws {
        if {$w <= $wf * (1 + 1e-9)} { set wa $w } else { set wb $w; break }
    }
    if {$wb <= $wa} { return [list $wa $wa 0.0] }
    return [list $wa $wb [expr {(1.0 / $wf - 1.0 / $wa) / (1.0 / $wb - 1.0 / $wa)}]]
}

# lut::DcRow device corner temp w l vds vsb col x ?names? -- the
#   operating-point row of a finger of w um (a narrow table's, or the table
#   finger's) where col takes x: the columns names (default dccolumns), in
#   that order.
proc lut::DcRow {device corner temp w l vds vsb col x {names ""}} {
    variable dccolumns
    if {$names eq ""} { set names $dccolumns }
    set t [load $device $corner $temp]
    if {$w != [dict get $t w_um]} { set t [load $device $corner $temp $w] }
    set cols [dict get $t columns]
    return [At $t $l $vds $vsb $col $x [lmap c $names { Col $c $cols }]]
}

# lut::curve device corner temp l vds vsb -- the rows of one grid curve
#   (lists of numbers, by VGS).
proc lut::curve {device corner temp l vds vsb} {
    set t [load $device $corner $temp]
    foreach key [curve_keys $t] {
        if {abs([lindex $key 0] - $l) < 1e-9 && abs([lindex $key 1] - $vds) < 1e-9
            && abs([lindex $key 2] - $vsb) < 1e-9} {
            return [curve_rows $t $key]
        }
    }
    util::die "no curve L=$l VDS=$vds VSB=$vsb in the $device table" RANGE
}

# ---------------------------------------------------------------- I-V

# lut::iv device corner temp l ?wn? -- the I-V table (grid vds_iv, VSB 0)
#   of the table finger (wn: of the narrow finger of wn um) at length l
#   (um; between the grid's lengths, log ID and gds/ID interpolated in L):
#   a dict vgs (the sweep's values), vds (the axis) and, per VDS, id, gds
#   and gm (lists along VGS, per um of width). Memoized.
proc lut::iv {device corner temp l {wn ""}} {
    variable ivmemo
    set k [list $device $corner $temp $l $wn]
    if {[info exists ivmemo($k)]} { return $ivmemo($k) }
    if {![llength [IvVds]]} { util::die "the technology's lut grid has no vds_iv: no I-V table" BADTECH }
    set t [load $device $corner $temp iv$wn]
    lassign [Bracket [Axis $t 0] $l "L (um)"] l0 l1 fl
    set tc [dict get $t columns]
    set ci [Col id_w $tc]; set cg [Col gds_id $tc]; set cv [Col vgs $tc]
    set cm [Col gm_id $tc]
    set vds [Axis $t 1]
    set ids {}; set gds {}; set gms {}
    set vg {}
    foreach v $vds {
        set ya {}; set ga {}; set ma {}
        foreach ll [lsort -unique -real [list $l0 $l1]] {
            lassign [Columns $t [list $ll $v 0] [list $ci $cg $cm $cv]] yc gc mc vg
            lappend ya $yc; lappend ga $gc; lappend ma $mc
        }
        # ID in log between the lengths, gds and gm as fractions of it.
        if {[llength $ya] == 1} {
            set y [lindex $ya 0]; set g [lindex $ga 0]; set m [lindex $ma 0]
        } else {
            lassign $ya a b
            set y [lmap x $a z $b { expr {exp(log($x) + $fl * (log($z) - log($x)))} }]
            set g [lmap x [lindex $ga 0] z [lindex $ga 1] { expr {$x + $fl * ($z - $x)} }]
            set m [lmap x [lindex $ma 0] z [lindex $ma 1] { expr {$x + $fl * ($z - $x)} }]
        }
        lappend ids $y
        lappend gds [lmap i $y x $g { expr {$i * $x} }]
        lappend gms [lmap i $y x $m { expr {$i * $x} }]
    }
    return [Keep ivmemo $k [dict create vgs $vg vds $vds id $ids gds $gds gm $gms]]
}
