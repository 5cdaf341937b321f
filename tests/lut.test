# lut.test -- gm/ID tables: agreement with direct simulation, physical
# sanity, and the error paths (bad tables, names, failing ngspice).
source [file join [file dirname [info script]] helpers.tcl]

# Every table (reused when up to date; about 90 s on 2 cores when not).
lut::characterize

# direct dev corner l vgs ?vds? -- simulate a sized device (two 10 um fingers)
# in a deck of its own: op point and the AC gate current. Returns a dict
# id_w gm_id gm_gds ft.
proc direct {dev corner l vgs {vds 0.9}} {
    set model [tech::get devices $dev model]
    set s [expr {[tech::get devices $dev type] eq "n" ? 1 : -1}]
    set wd [testdir direct_${dev}_${corner}_$l]
    set deck "* direct check\n.lib \"[tech::lib_path]\" $corner\n.temp 27\n"
    append deck "vg g 0 [expr {$s * $vgs}] ac 1\nvd d 0 [expr {$s * $vds}]\n"
    append deck "vsense g gi 0\nxm d gi 0 0 $model w=20 l=$l nf=2\n"
    append deck ".control\nsave all @m.xm.m$model\[id\] @m.xm.m$model\[gm\] @m.xm.m$model\[gds\]\n"
    append deck "op\nwrdata op.txt @m.xm.m$model\[id\] @m.xm.m$model\[gm\] @m.xm.m$model\[gds\]\n"
    append deck "ac lin 1 1e6 1e6\nlet cg = abs(imag(i(vsense)))/(2*pi*1e6)\nwrdata cg.txt cg\n"
    append deck "echo adpole_done > done.flag\n.endc\n.end\n"
    ngspice::run $deck $wd direct
    set f [open [file join $wd op.txt]]; set op [lindex [split [string trim [read $f]] \n] end]; close $f
    set f [open [file join $wd cg.txt]]; set cg [lindex [split [string trim [read $f]] \n] end]; close $f
    lassign $op - id - gm - gds
    set cg [lindex $cg 1]
    set id [expr {abs($id)}]; set gm [expr {abs($gm)}]; set gds [expr {abs($gds)}]
    return [dict create id_w [expr {$id / 20.0}] gm_id [expr {$gm / $id}] \
        gm_gds [expr {$gm / $gds}] ft [expr {$gm / (2 * acos(-1) * $cg)}]]
}

# Agreement: ID/W and gm/ID within 3 %, gm/gds and fT within 5 %.
set tol {id_w 0.03 gm_id 0.03 gm_gds 0.05 ft 0.05}
foreach dev {nfet_01v8 pfet_01v8} {
    foreach corner {tt ss} {
        foreach l {0.15 0.5 2} {
            foreach gmid {8 14} {
                set r [lut::lookup $dev $corner 27 $l $gmid]
                set d [direct $dev $corner $l [dict get $r vgs]]
                dict for {q t} $tol {
                    test lut-agree-$dev-$corner-$l-$gmid-$q \
                        "$dev $corner L=$l gm/ID=$gmid: table $q agrees with ngspice" \
                        -body [list dict get $d $q] \
                        -match rel -result [list [dict get $r $q] $t]
                }
            }
        }
    }
}

# The agreement check can fail: the ss table does not describe a tt device.
test lut-agree-planted {a table of the wrong corner fails the ID/W check} -body {
    set r [lut::lookup nfet_01v8 ss 27 0.5 14]
    set d [direct nfet_01v8 tt 0.5 [dict get $r vgs]]
    expr {abs([dict get $d id_w] / [dict get $r id_w] - 1) > 0.03}
} -result 1

# Interpolation between grid lengths lands between the neighbours.
test lut-interp-l {fT at L=0.7 lies between L=0.5 and L=1} -body {
    set a [dict get [lut::lookup nfet_01v8 tt 27 0.5 12] ft]
    set b [dict get [lut::lookup nfet_01v8 tt 27 0.7 12] ft]
    set c [dict get [lut::lookup nfet_01v8 tt 27 1 12] ft]
    expr {$a > $b && $b > $c}
} -result 1

test lut-inverse {the ID/W lookup inverts the gm/ID lookup} -body {
    set r [lut::lookup pfet_01v8 tt 27 1 12]
    dict get [lut::inverse pfet_01v8 tt 27 1 [dict get $r id_w]] gm_id
} -match rel -result {12 0.005}

# Physical sanity: gm/ID <= q/(n k T) with n >= 1, at every temperature held.
foreach dev {nfet_01v8 pfet_01v8} {
    foreach corner [tech::corners] {
        foreach temp [tech::temps] {
            test lut-gmid-limit-$dev-$corner-$temp "$dev $corner ${temp}C: gm/ID below q/kT" -body {
                set t [lut::load $dev $corner $temp]
                set lim [expr {$lut::q / ([tech::kB] * ($temp + 273.15))}]
                set worst 0
                dict for {k rows} [dict get $t curves] {
                    foreach r $rows { set worst [expr {max($worst, [lindex $r 5])}] }
                }
                expr {$worst > 0.5 * $lim && $worst <= $lim}
            } -result 1
        }
    }
}

foreach dev {nfet_01v8 pfet_01v8} {
    test lut-ft-falls-$dev "$dev: fT falls with L at gm/ID = 10" -body {
        set prev Inf
        set bad {}
        foreach l [tech::get lut l_um] {
            set ft [dict get [lut::lookup $dev tt 27 $l 10] ft]
            if {$ft >= $prev} { lappend bad $l }
            set prev $ft
        }
        set bad
    } -result {}
}

test lut-pfet-weak-warn {a pfet request in deep weak inversion is warned about} -body {
    dict get [lut::lookup pfet_01v8 tt 27 0.15 22] warning
} -match glob -result {*not physical in deep weak inversion*}

test lut-no-warn {a moderate-inversion request is not warned about} -body {
    dict get [lut::lookup pfet_01v8 tt 27 0.5 12] warning
} -result {}

# ---------------------------------------------------------------- errors

test lut-err-device {an unknown device is named} -body {
    adpole lut nfet_99 --l 1 --gmid 10
} -result {1 {adpole: unknown device 'nfet_99': known are nfet_01v8, pfet_01v8}}

test lut-err-corner {an unknown corner is named} -body {
    adpole lut nfet_01v8 --corner xx --l 1 --gmid 10
} -result {1 {adpole: unknown corner 'xx': known are tt, ss, ff, sf, fs}}

test lut-err-range {an unreachable gm/ID fails with the range} -body {
    adpole lut nfet_01v8 --l 1 --gmid 80
} -match glob -result {1 {adpole: gm_id = 80 is outside what the device reaches at nfet_01v8 L=1 *}}

test lut-err-l {a length outside the table fails} -body {
    adpole lut nfet_01v8 --l 20 --gmid 10
} -result {1 {adpole: L (um) = 20 is outside the table (0.15 to 8)}}

test lut-cli {the command line prints key=value lines} -body {
    lassign [adpole lut nfet_01v8 --corner tt --temp 27 --l 0.5 --gmid 15] code out
    list $code [regexp -line {^gm_id=15$} $out] [regexp -line {^ft=[0-9.e+]+$} $out] \
        [regexp -line {^gamma=} $out] [regexp -line {^kf_area=} $out]
} -result {0 1 1 1 1}

# A copy of a good table, damaged, in a build folder of its own.
proc damaged {how} {
    set src [lut::table_path nfet_01v8 tt 27]
    set b [testdir lut-bad-$how]
    set dst [file join $b lut nfet_01v8 tt_27.lut]
    file mkdir [file dirname $dst]
    set f [open $src]; set text [read $f]; close $f
    switch $how {
        truncated { set text [string range $text 0 [expr {[string length $text] / 2}]] }
        malformed { regsub {\n0\.5 0\.9 0 0\.5 \S+} $text "\n0.5 0.9 0 0.5 abc" text }
        noend     { regsub {# end \d+\n$} $text "" text }
    }
    set f [open $dst w]; puts -nonewline $f $text; close $f
    return $b
}

foreach {how pat} {
    truncated {1 {adpole: */nfet_01v8/tt_27.lut:*: re-run adpole characterize}}
    malformed {1 {adpole: */nfet_01v8/tt_27.lut:*: 'abc' is not a number (a damaged table): re-run adpole characterize}}
    noend     {1 {adpole: */nfet_01v8/tt_27.lut: truncated table (no end line): re-run adpole characterize}}
} {
    test lut-err-$how "a $how table gives a clear error" -body {
        set env(ADPOLE_BUILD) [damaged $how]
        try { adpole lut nfet_01v8 --l 1 --gmid 10 } finally { unset env(ADPOLE_BUILD) }
    } -match glob -result $pat
}

# A failing ngspice (stand-ins on PATH): one line, no table left behind.
foreach {case pat} {
    fake-ngspice-fail   {1 {adpole: ngspice run 'lut_tt_27' failed: ngspice exited with status 1}}
    fake-ngspice-noconv {1 {adpole: ngspice run 'lut_tt_27' failed: *no convergence}}
} {
    test lut-err-$case "characterize with $case fails cleanly" -body {
        set b [testdir lut-$case]
        set env(ADPOLE_BUILD) $b
        set oldpath $env(PATH)
        set env(PATH) [file join $::top tests cases $case]:$env(PATH)
        try {
            set r [adpole characterize --corners tt --temps 27]
        } finally {
            set env(PATH) $oldpath
            unset env(ADPOLE_BUILD)
        }
        list {*}$r [glob -nocomplain -directory $b -- lut/*/*.lut]
    } -match glob -result [concat $pat {{}}]
}

test lut-err-nongspice {no ngspice on PATH is named} -body {
    set oldpath $env(PATH)
    set env(PATH) /nonexistent
    try {
        list [catch {exec [info nameofexecutable] [file join $::top bin adpole] characterize 2>@1} m] $m
    } finally { set env(PATH) $oldpath }
} -match glob -result {1 {adpole: ngspice not found on PATH
child process exited abnormally}}

cleanupTests
