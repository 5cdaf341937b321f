# plot.tcl -- PNG plots through gnuplot.
namespace eval plot {
    namespace export gnuplot lut draw run_parts
}

# plot::gnuplot script ?png? -- run a gnuplot script (text) under the
#   watchdog (util::tool_run); errors in one line. With png, the script
#   writes its picture to png.tmp ('set output'), which becomes png only
#   when gnuplot exits 0 and png.tmp is a PNG picture (IsPng); else it is
#   removed: a failed plot leaves neither a half picture nor a .tmp file.
#   A non-zero exit, or a picture missing or not a PNG, is an error
#   'gnuplot failed: ...' naming the picture (a watchdog's kill or a
#   signal: util::tool_run's error).
proc plot::gnuplot {script {png ""}} {
    if {[auto_execok gnuplot] eq ""} {
        util::die "gnuplot not found on PATH (run 'make deps')" NOTOOL
    }
    set f [file tempfile tmp]
    puts $f $script
    close $f
    set what [expr {$png eq "" ? "script" : $png}]
    try {
        lassign [util::tool_run gnuplot "plot $what" $tmp 2>@1] status msg
        if {$status != 0} {
            util::die "gnuplot failed: $what: exited with status $status: [Last $msg]" GNUPLOT
        }
        if {$png ne ""} {
            if {![file exists $png.tmp]} { util::die "gnuplot failed: $what: wrote no picture ($png.tmp)" GNUPLOT }
            if {![IsPng $png.tmp]} {
                util::die "gnuplot failed: $what: $png.tmp is not a PNG picture ([file size $png.tmp] bytes)" GNUPLOT
            }
        }
    } on error {m opts} {
        if {$png ne ""} { file delete -force $png.tmp }
        return -options $opts $m
    } finally {
        file delete $tmp
    }
    if {$png ne ""} { file rename -force $png.tmp $png }
}

# plot::IsPng path -- 1 when the file begins with the PNG signature and
#   holds more than it.
proc plot::IsPng {path} {
    if {![file isfile $path] || [file size $path] <= 8} { return 0 }
    set f [open $path rb]
    set head [read $f 8]
    close $f
    return [expr {$head eq "\x89PNG\r\n\x1a\n"}]
}

# plot::Last out -- the last line of gnuplot's output that is not blank
#   (its error), or "no output".
proc plot::Last {out} {
    foreach line [lreverse [split $out \n]] {
        if {[string trim $line] ne ""} { return [string trim $line] }
    }
    return "no output"
}

# plot::lut corner temp vds outdir -- three PNGs per device at VSB = 0:
#   gm/ID vs ID/W, gm/gds vs gm/ID and fT vs gm/ID, one curve per length.
#   Returns the files written.
proc plot::lut {corner temp vds outdir} {
    file mkdir $outdir
    set files {}
    set ls [lindex [dict get [tech::get lut] l_um]]
    set show {}
    foreach l $ls { if {$l in {0.15 0.25 0.5 1 2 4 8}} { lappend show $l } }
    foreach dev [dict keys [tech::get devices]] {
        set dat [file join [util::build_dir plot] ${dev}_${corner}_$temp.dat]
        set s ""
        foreach l $show {
            append s "# L=$l\n"
            foreach r [lut::curve $dev $corner $temp $l $vds 0] {
                lassign $r - - - vgs id_w gm_id - gm_gds ft
                # Leave out the off region (below 0.1 nA/um).
                if {$id_w < 1e-10} { continue }
                append s "$id_w $gm_id $gm_gds $ft\n"
            }
            append s "\n\n"
        }
        util::write_atomic $dat $s
        set base [file join $outdir ${dev}_${corner}_$temp]
        set plots {
            idw  {set logscale x; set format x '%.0e'; set xlabel "ID/W (A/um)"; set ylabel "gm/ID (1/V)"} 1:2
            gmgds {set xlabel "gm/ID (1/V)"; set ylabel "gm/gds (V/V)"; set logscale y} 2:3
            ft   {set xlabel "gm/ID (1/V)"; set ylabel "fT (Hz)"; set logscale y; set format y '%.0e'} 2:4
        }
        foreach {name setup cols} $plots {
            set png ${base}_$name.png
            set cmd "set terminal pngcairo size 640,420\nset output '$png.tmp'\n"
            append cmd "set grid\nset key outside right\nset termoption noenhanced\n"
            append cmd "set format x '%g'\nset format y '%g'\n$setup\n"
            append cmd "set title '$dev $corner ${temp}C VDS=$vds V VSB=0 W=[tech::get lut w_um] um'\n"
            set parts {}
            set i 0
            foreach l $show {
                lappend parts "'$dat' index $i using $cols with lines title 'L=$l'"
                incr i
            }
            append cmd "plot [join $parts {, }]\n"
            gnuplot $cmd $png
            lappend files $png
        }
    }
    return $files
}

# plot::draw spec outdir -- one PNG from a plot spec a block gives (its
#   plots proc), named outdir/<name>.png. A block asks for a plot of a
#   bench that ran, so a spec whose data file is missing or empty is an
#   error naming it (the plot cannot be drawn). Keys: name kind data
#   title, and by kind:
#     lines      xlabel ylabel curves {{using title ?style?} ...} ?log x|xy?
#                (style: lines, points, linespoints)
#                ?lines {{value title} ...}? (horizontal lines) ?key? ?xrange {lo hi}?
#     panels     xlabel panels {{ylabel curves ?lines?} ...}: one panel each,
#                stacked, sharing the x axis (curves and lines as above)
#     bode       fc pm: gain and phase (columns 2, 3) against f, with the
#                crossing and the phase margin marked
#     histogram  xlabel x (the column expression) bin (width)
#   Returns the file written.
proc plot::draw {spec outdir} {
    set data [dict get $spec data]
    if {![file readable $data]} { util::die "plot [dict get $spec name]: no data file $data" NODATA }
    if {[file size $data] == 0} { util::die "plot [dict get $spec name]: the data file $data is empty" NODATA }
    file mkdir $outdir
    set png [file join $outdir [dict get $spec name].png]
    set title [string map {' ''} [dict get $spec title]]
    set opt [dict merge {log "" lines {} key "" xrange {} yrange {}} $spec]
    switch -- [dict get $spec kind] {
        bode {
            set fc [dict get $spec fc]; set pm [dict get $spec pm]
            set g "set terminal pngcairo size 640,480\nset output '$png.tmp'
set multiplot layout 2,1 title '$title'
set logscale x; set grid; set format x '%.0e'; set xrange \[1:1e10\]
set ylabel '|T| (dB)'; set arrow 1 from $fc, graph 0 to $fc, graph 1 nohead dt 2
plot '$data' using 1:2 with lines notitle
set ylabel 'phase (deg)'; set xlabel 'f (Hz)'
set label 1 sprintf('PM %.1f deg', $pm) at $fc, [expr {$pm - 180 + 20}]
plot '$data' using 1:3 with lines notitle, [expr {-180 + $pm}] with lines dt 3 notitle
unset multiplot"
        }
        lines {
            set g "set terminal pngcairo size 720,440\nset output '$png.tmp'\nset grid\nset termoption noenhanced\n"
            if {[dict get $opt log] ne ""} {
                append g "set logscale [dict get $opt log]\n"
                foreach ax [split [dict get $opt log] ""] { append g "set format $ax '%.0e'\n" }
            }
            if {[dict get $opt key] ne ""} { append g "set key [dict get $opt key]\n" }
            foreach ax {x y} {
                if {[llength [dict get $opt ${ax}range]]} { append g "set ${ax}range \[[join [dict get $opt ${ax}range] :]\]\n" }
            }
            append g "set xlabel '[dict get $spec xlabel]'; set ylabel '[dict get $spec ylabel]'\nset title '$title'\n"
            append g [Plot $data [dict get $spec curves] [dict get $opt lines]]
        }
        panels {
            set np [llength [dict get $spec panels]]
            set g "set terminal pngcairo size 800,[expr {60 + 300 * $np}]\nset output '$png.tmp'\nset termoption noenhanced\n"
            append g "set multiplot layout $np,1 title '$title'\nset grid\nset key below\nset offsets graph 0.03, graph 0.03, graph 0.05, graph 0.05\n"
            append g "set xlabel '[dict get $spec xlabel]'\n"
            foreach pn [dict get $spec panels] {
                lassign $pn yl curves lines
                append g "set ylabel '[string map {' ''} $yl]'\n[Plot $data $curves $lines]\n"
            }
            append g "unset multiplot"
        }
        histogram {
            set g "set terminal pngcairo size 640,420\nset output '$png.tmp'
set grid; set xlabel '[dict get $spec xlabel]'; set ylabel 'runs'; set style fill solid 0.5
bw = [dict get $spec bin]
bin(x) = bw * floor(x / bw)
set title '$title'
plot '$data' using (bin([dict get $spec x])):(1) smooth frequency with boxes notitle"
        }
        default { util::die "plot [dict get $spec name]: no plot kind '[dict get $spec kind]'" BADPLOT }
    }
    gnuplot $g $png
    return $png
}

# plot::Plot data curves lines -- gnuplot's plot command of a lines plot:
#   the data file's curves ({using title ?style?} each) and horizontal
#   lines ({value title} each).
proc plot::Plot {data curves lines} {
    set items {}
    set first 1
    foreach c $curves {
        lassign $c using ct style
        if {$style eq ""} { set style lines }
        set src [expr {$first ? "'$data'" : "''"}]
        set first 0
        lappend items "$src using $using with $style [expr {$ct eq "" ? "notitle" : "title '[string map {' ''} $ct]'"}]"
    }
    set dt 2
    foreach l $lines {
        lassign $l v lt
        lappend items "$v with lines dt $dt title '[string map {' ''} $lt]'"
        incr dt
    }
    return "plot [join $items {, }]"
}

# plot::run_parts run -- what a block's plots of one bench run (bench::run's
#   dict) are made of: {dir tag cond results}: its folder, the condition's
#   tag in the runs' folder names (corner_temp_vdd), the condition as a
#   title says it (corner and temperature), the measured results.
proc plot::run_parts {run} {
    return [list [dict get $run dir] \
        "[dict get $run corner]_[dict get $run temp]_[dict get $run vdd]" \
        "[dict get $run corner] [dict get $run temp]C" [dict get $run results]]
}
