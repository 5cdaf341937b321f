# tech.tcl -- technology data: PDK paths, corners, devices, grids.
#
# The data live in tech/sky130a.tech; nothing here names a corner or a device.

namespace eval tech {
    namespace export load get pdk_dir lib_path device corners temps need_tools
    variable data {}
}

# tech::load ?path? -- read the technology file once; returns its dict.
proc tech::load {{path {}}} {
    variable data
    if {$path eq "" && [dict size $data]} { return $data }
    if {$path eq ""} { set path [file join [util::root] tech sky130a.tech] }
    set data [util::read_data $path]
    return $data
}

# tech::get key ?key ...? -- a value of the technology file.
proc tech::get {args} {
    set d [load]
    if {![dict exists $d {*}$args]} {
        util::die "technology file has no entry '[join $args /]'"
    }
    return [dict get $d {*}$args]
}

# tech::pdk_dir -- $PDK_ROOT/<pdk>, checked: an error in one line naming
#   the kit folder that is not there (or PDK_ROOT unset).
proc tech::pdk_dir {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        util::die "PDK_ROOT is not set: point it at the folder holding [get pdk]" NOPDK
    }
    set dir [file join $::env(PDK_ROOT) [get pdk]]
    if {![file isdirectory $dir]} {
        util::die "PDK not found: $dir does not exist" NOPDK
    }
    return $dir
}

# tech::need_tools names -- check, at a command's start and before any
#   work, that each outside tool it runs (ngspice, xschem, magic,
#   klayout, netgen, gnuplot) is on PATH with the watchdog (util::tool),
#   then that the kit is there (pdk_dir): the first missing one is an
#   error in one line naming it. Returns the names.
proc tech::need_tools {names} {
    foreach name $names { util::tool $name }
    pdk_dir
    return $names
}

# tech::lib_path -- the combined model library, checked.
proc tech::lib_path {} {
    set p [file join [pdk_dir] [get lib]]
    if {![file readable $p]} { util::die "model library not found: $p" NOPDK }
    return $p
}

# tech::spiceinit_path -- the kit's ngspice init file (ngbehavior=hsa).
proc tech::spiceinit_path {} {
    set p [file join [pdk_dir] [get spiceinit]]
    if {![file readable $p]} { util::die "ngspice init file not found: $p" NOPDK }
    return $p
}

# tech::models_hash -- content hash of the model files (keys the tables).
proc tech::models_hash {} {
    set dir [file dirname [lib_path]]
    set paths {}
    foreach f [get model_files] { lappend paths [file join $dir $f] }
    return [util::hash_files $paths]
}

# tech::device name
#   Normalize a device name (short 'nfet_01v8' or the kit's full name) to
#   the short key of the technology file. Unknown names are an error.
proc tech::device {name} {
    set devs [get devices]
    if {[dict exists $devs $name]} { return $name }
    dict for {key d} $devs {
        if {[dict get $d model] eq $name} { return $key }
    }
    util::die "unknown device '$name': known are [join [dict keys $devs] {, }]" BADDEV
}

# tech::corner name -- check a corner name against the technology file.
proc tech::corner {name} {
    if {$name ni [get corners]} {
        util::die "unknown corner '$name': known are [join [get corners] {, }]" BADCORNER
    }
    return $name
}

# tech::corners ?short? / tech::temps ?short? -- the lists to run.
proc tech::corners {{short 0}} {
    return [get [expr {$short ? "ci_corners" : "corners"}]]
}
proc tech::temps {{short 0}} {
    return [get [expr {$short ? "ci_temps" : "temps"}]]
}

# tech::kB -- Boltzmann's constant (J/K), for every noise equation.
proc tech::kB {} { return 1.380649e-23 }

# tech::delvto device corner w l -- the threshold shift (V) the kit's
#   subcircuit of device (its model) adds at corner for a device of total
#   width w and length l (um): its 'delvto' expression, the corner's
#   sw_vth0 of that model times three geometry factors in l, w and w l
#   (the mismatch terms are zero outside Monte Carlo). The tables are
#   characterized on one finger, whose w is not a sized device's total: a
#   14-finger pfet at sf carries 2.8 % more than 14 single fingers. 0 where
#   the kit has no such expression. Memoized.
proc tech::delvto {device corner w l} {
    variable dvcache
    set model [dict get [tech::get devices [device $device]] model]
    if {![info exists dvcache($model,$corner)]} {
        set dvcache($model,$corner) [DelvtoTerms $model $corner]
    }
    set t $dvcache($model,$corner)
    if {![llength $t]} { return 0.0 }
    lassign $t sw a1 a2 a3 b1 b2 b3 c1 c2 c3
    return [expr {$sw * ($a1 * $a2 / $l + $a3) * ($b1 * $b2 / $w + $b3) * ($c1 * $c2 / ($w * $l) + $c3)}]
}

# tech::DelvtoTerms model corner -- {sw a1 a2 a3 b1 b2 b3 c1 c2 c3} of the
#   kit's delvto expression for model at corner (see tech::delvto), read
#   from the model files the corner's library section includes; {} if
#   there is none.
proc tech::DelvtoTerms {model corner} {
    set files {}
    set cf 1.0
    foreach line [lut::LibSection $corner] {
        if {[regexp -nocase {^\s*\.include\s+"([^"]+)"} $line - p]} { lappend files $p }
        regexp -nocase {^\s*\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)} $line - cf
    }
    set geo ""; set sw ""
    foreach p $files {
        if {![file readable $p]} { continue }
        set f [open $p r]; set text [read $f]; close $f
        if {$geo eq ""} {
            set i [string first ".subckt  $model " $text]
            if {$i < 0} { set i [string first ".subckt $model " $text] }
            if {$i >= 0} {
                set j [string first ".ends" $text $i]
                set body [string range $text $i $j]
                set re {delvto\s*=\s*\{[^*]*\*\(N\*N/l\+N\)\*\(N\*N/w\+N\)\*\(N\*N/\((?:w\*l|l\*w)\)\+N\)}
                set re [string map {N {([-+0-9.eE]+)}} $re]
                if {[regexp $re $body - a1 a2 a3 b1 b2 b3 c1 c2 c3]} {
                    set geo [list $a1 $a2 $a3 $b1 $b2 $b3 $c1 $c2 $c3]
                }
            }
        }
        set re {\.param\s+sw_vth0_M\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}
        if {$sw eq "" && [regexp [string map [list M $model] $re] $text - s0 s1]} {
            set sw [expr {$s0 + $cf * $s1}]
        }
    }
    if {$geo eq "" || $sw eq ""} { return {} }
    return [list $sw {*}$geo]
}
