# mismatch.tcl -- Pelgrom coefficients from a Monte Carlo of single devices.
#
# The kit's mismatch library (tt_mm) draws each instance's threshold shift
# independently, so one ngspice run holding N copies of a device gives N
# samples. sigma(Vth) of one device is measured at a few geometries and
# avt = sigma * sqrt(W L) (mV um); the largest over the geometries is kept.
# The pair mismatch is then sigma(dVth) = sqrt(2) avt / sqrt(W L).

namespace eval mismatch {
    namespace export avt
    variable cache
    array set cache {}
}

# mismatch::deck -- the Monte Carlo deck for every device and geometry.
proc mismatch::deck {} {
    set m [tech::get mismatch]
    set n [dict get $m runs]
    set lines [list "* adpole mismatch deck" \
        ".lib \"[tech::lib_path]\" [dict get $m lib_corner]" \
        "vgn gn 0 [dict get $m vgs]" "vdn dn 0 [dict get $m vds]" \
        "vgp gp 0 [expr {-[dict get $m vgs]}]" "vdp dp 0 [expr {-[dict get $m vds]}]" \
        ".option seed=[dict get $m seed]"]
    set ctl {}
    set names {}
    dict for {dev d} [tech::get devices] {
        set t [dict get $d type]
        set model [dict get $d model]
        set gi 0
        foreach geo [dict get $m geometries] {
            lassign $geo w l
            set g ${t}$gi
            lappend ctl "let v_$g = vector($n)"
            for {set i 0} {$i < $n} {incr i} {
                lappend lines "x${g}_$i d$t g$t 0 0 $model w=$w l=$l nf=1"
                lappend ctl "let v_$g\[$i\] = @m.x${g}_$i.m$model\[vth\]"
            }
            lappend ctl "let s_$g = sqrt(mean((v_$g-mean(v_$g))^2)*$n/($n-1))"
            lappend names s_$g
            incr gi
        }
    }
    lappend lines ".control" "op" {*}$ctl
    set subst {}
    foreach s $names { lappend subst "\$&$s" }
    lappend lines "echo \"[join $subst]\" > sigma.txt"
    lappend lines "echo adpole_done > done.flag" ".endc" ".end"
    return [join $lines \n]\n
}

# mismatch::avt device -- Pelgrom coefficient (V um) of one device's Vth, from
# the Monte Carlo (cached in build/lut/mismatch.txt, keyed like the tables).
proc mismatch::avt {device} {
    variable cache
    set device [tech::device $device]
    if {![info exists cache(all)]} { set cache(all) [Load] }
    return [dict get $cache(all) $device avt]
}

# mismatch::sigmas -- dict device -> {geometries sigmas avt}.
proc mismatch::sigmas {} {
    variable cache
    if {![info exists cache(all)]} { set cache(all) [Load] }
    return $cache(all)
}

proc mismatch::Load {} {
    set path [file join [util::build_dir lut] mismatch.txt]
    set key [util::hash_string [list [lut::key] [tech::get mismatch]]]
    if {[file readable $path]} {
        set d [util::read_data $path]
        if {[dict exists $d key] && [dict get $d key] eq $key} {
            # The fit as written: per device one sigma per geometry and
            # the avt, each a finite number above 0, else the file is
            # damaged.
            set ng [llength [dict get [tech::get mismatch] geometries]]
            if {![dict exists $d devices] || [catch {dict size [dict get $d devices]} nd] || !$nd} {
                util::die "$path: no devices in the mismatch fit (a damaged file): delete it and run again" BADLUT
            }
            dict for {dev x} [dict get $d devices] {
                if {[catch {dict get $x sigmas} sg] || [catch {dict get $x avt} avt] || [llength $sg] != $ng} {
                    util::die "$path: $dev's mismatch fit lacks its $ng sigmas or its avt (a damaged file): delete it and run again" BADLUT
                }
                foreach v [concat $sg [list $avt]] {
                    if {![util::finite $v] || $v <= 0} {
                        util::die "$path: $dev's mismatch fit holds '$v', not a finite number above 0 (a damaged file): delete it and run again" BADLUT
                    }
                }
            }
            return [dict get $d devices]
        }
    }
    set wd [util::build_dir lut work mismatch]
    file delete -force $wd
    ngspice::run [deck] $wd mismatch
    if {![file readable [file join $wd sigma.txt]]} { util::die "mismatch Monte Carlo wrote no [file join $wd sigma.txt]" NGSPICE }
    set f [open [file join $wd sigma.txt]]
    set sig [string trim [::read $f]]
    close $f
    set m [tech::get mismatch]
    set geos [dict get $m geometries]
    set out {}
    set i 0
    dict for {dev d} [tech::get devices] {
        set ss {}
        set avt 0
        foreach geo $geos {
            set s [lindex $sig $i]
            if {![util::finite $s] || $s <= 0} {
                util::die "mismatch Monte Carlo gave no sigma for $dev $geo ('$s' in [file join $wd sigma.txt])" NGSPICE
            }
            lassign $geo w l
            lappend ss $s
            set avt [expr {max($avt, $s * sqrt($w * $l))}]
            incr i
        }
        dict set out $dev [dict create geometries $geos sigmas $ss avt $avt]
    }
    util::write_atomic $path "# Pelgrom fit from tt_mm Monte Carlo ([dict get $m runs] devices per geometry)\nkey $key\ndevices [list $out]\n"
    return $out
}
