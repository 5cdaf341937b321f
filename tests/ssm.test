# ssm.test -- the small-signal solver: analytic circuits, the fast path
# against the general routine, an independent check against ngspice (with
# its planted fault) and the error paths. The time of one solve is
# bench/ssm.tcl's (make bench): tests judge counts, never seconds.
source [file join [file dirname [info script]] helpers.tcl]

set pi [expr {acos(-1)}]

# A list of numbers, each within a relative tolerance: -result {list tol}.
customMatch rellist {apply {{exp act} {
    lassign $exp want tol
    if {[llength $want] != [llength $act]} { return 0 }
    foreach w $want a $act { if {![relmatch [list $w $tol] $a]} { return 0 } }
    return 1
}}}

# near a b tol -- 1 when the complex a is within tol (relative) of b.
proc near {a b tol} {
    return [expr {[ssm::mag [ssm::csub $a $b]] <= $tol * [ssm::mag $b]}]
}

# rc r c -- a source vin driving R into C at out.
proc rc {r c} {
    return [list {v vin a 0 0 1} [list r r a out $r] [list c c out 0 $c]]
}

# lowpass a r c -- a / (1 + j f/fp) from vin to out: a VCCS of a/r into r,
#   buffered by a VCCS of 1/r into r || c (fp = 1/(2 pi r c)).
proc lowpass {a r c} {
    return [list {v vin in 0 0 1} [list vccs ga 0 x in 0 [expr {$a / $r}]] \
        [list r r1 x 0 $r] [list vccs gb 0 out x 0 [expr {1.0 / $r}]] \
        [list r r2 out 0 $r] [list c c2 out 0 $c]]
}

# The two-stage Miller amplifier of ideal stages: gm1 into R1 || C1, gm2
# into R2 || C2, Cc from n1 to out; H = gm1 gm2 (1 - s Cc/gm2) / D(s),
# D = G1 G2 + s (G1 (C2 + Cc) + G2 (C1 + Cc) + gm2 Cc)
#     + s^2 (C1 C2 + Cc (C1 + C2)).
set ts {gm1 1e-4 r1 1e6 c1 1e-13 gm2 1e-3 r2 1e5 c2 2e-12 cc 1e-12}
proc twostage {p} {
    dict with p {}
    return [list {v vin in 0 0 1} [list vccs gm1 n1 0 in 0 $gm1] \
        [list r r1 n1 0 $r1] [list c c1 n1 0 $c1] [list vccs gm2 out 0 n1 0 $gm2] \
        [list r r2 out 0 $r2] [list c c2 out 0 $c2] [list c cc n1 out $cc]]
}
proc twostage_h {p f} {
    dict with p {}
    set s [list 0.0 [expr {2 * $::pi * $f}]]
    set g1 [expr {1.0 / $r1}]; set g2 [expr {1.0 / $r2}]
    set num [ssm::cmul [list [expr {$gm1 * $gm2}] 0] \
        [ssm::csub {1 0} [ssm::cmul $s [list [expr {$cc / $gm2}] 0]]]]
    set b1 [expr {$g1 * ($c2 + $cc) + $g2 * ($c1 + $cc) + $gm2 * $cc}]
    set b2 [expr {$c1 * $c2 + $cc * ($c1 + $c2)}]
    set den [ssm::cadd [list [expr {$g1 * $g2}] 0] \
        [ssm::cadd [ssm::cmul $s [list $b1 0]] [ssm::cmul [ssm::cmul $s $s] [list $b2 0]]]]
    return [ssm::cdiv $num $den]
}

# A device-level two-stage op amp (tests/cases/ssm/amp.tcl, which
# bench/ssm.tcl times too).
source [file join $::top tests cases ssm amp.tcl]
set ampc [ssm::compile $amp]

# elem elements name -- the element called name.
proc elem {elements name} {
    foreach e $elements { if {[lindex $e 1] eq $name} { return $e } }
    error "no element $name"
}

# ---- analytic checks

test ssm-rc-pole {RC low-pass: |H| = 1/sqrt(2) at 1/(2 pi R C)} -body {
    set r 1e4; set c 1e-9
    ssm::mag [ssm::transfer [ssm::compile [rc $r $c]] [expr {1 / (2 * $pi * $r * $c)}] vin out]
} -match rel -result [list [expr {sqrt(0.5)}] 1e-12]

test ssm-rc-phase {RC low-pass: -45 deg at the pole, -atan(10) a decade above} -body {
    set r 1e4; set c 1e-9
    set ckt [ssm::compile [rc $r $c]]
    set fp [expr {1 / (2 * $pi * $r * $c)}]
    list [ssm::phase_deg [ssm::transfer $ckt $fp vin out]] \
        [ssm::phase_deg [ssm::transfer $ckt [expr {10 * $fp}] vin out]]
} -match rellist -result [list [list -45.0 [expr {-atan(10) * 180 / $pi}]] 1e-12]

test ssm-rc-current {RC low-pass: i(vin) = -1/(R + 1/(j w C)) (SPICE sign: into np)} -body {
    set r 1e4; set c 1e-9; set f 3e4
    set z [list $r [expr {-1 / (2 * $pi * $f * $c)}]]
    near [ssm::transfer [ssm::compile [rc $r $c]] $f vin vin] \
        [ssm::cdiv {-1 0} $z] 1e-12
} -result 1

test ssm-vccs-stage {VCCS stage: gain -gm R (SPICE G: gm v(in) flows out of np)} -body {
    set gm 2e-3; set r 5e4
    set ckt [ssm::compile [list {v vin in 0 0 1} [list vccs g1 out 0 in 0 $gm] [list r r1 out 0 $r]]]
    near [ssm::transfer $ckt 1e3 vin out] [list [expr {-$gm * $r}] 0.0] 1e-12
} -result 1

test ssm-current-source {I source: SPICE convention, ac flows from np through it to nn} -body {
    set r 2e3; set i 1e-3
    set ckt [ssm::compile [list [list i iin 0 a $i] [list r r a 0 $r]]]
    near [dict get [ssm::solve $ckt 1e3] a] [list [expr {$i * $r}] 0.0] 1e-12
} -result 1

test ssm-twostage-dc {two-stage: DC gain gm1 gm2 R1 R2} -body {
    dict with ts {}
    near [ssm::transfer [ssm::compile [twostage $ts]] 0 vin out] \
        [list [expr {$gm1 * $gm2 * $r1 * $r2}] 0.0] 1e-9
} -result 1

test ssm-twostage-exact {two-stage: the closed form with its RHP zero, 1 Hz to 10 GHz} -body {
    set ckt [ssm::compile [twostage $ts]]
    set bad {}
    foreach f [ssm::Freqs 1 1e10 3] {
        if {![near [ssm::transfer $ckt $f vin out] [twostage_h $ts $f] 1e-9]} { lappend bad $f }
    }
    set bad
} -result {}

test ssm-twostage-gb {two-stage: unity-gain frequency near gm1/(2 pi Cc), exact to 0.1 %} -body {
    set ckt [ssm::compile [twostage $ts]]
    set u [dict get [ssm::unity $ckt vin out 1 1e10] f_hz]
    set exact [dict get [ssm::unity_of [list twostage_h $ts] 1 1e10] f_hz]
    set approx [expr {[dict get $ts gm1] / (2 * $pi * [dict get $ts cc])}]
    list [expr {abs($u / $exact - 1) < 1e-3}] [expr {abs($u / $approx - 1) < 0.05}]
} -result {1 1}

test ssm-twostage-rhp {two-stage, C1 = C2 = 0: RHP zero gm2/Cc takes the phase to -180 and |H| to gm1/(G1 + G2 + gm2)} -body {
    set p [dict merge $ts {c1 0 c2 0}]
    set ckt [ssm::compile [twostage $p]]
    dict with p {}
    set z [expr {$gm2 / (2 * $pi * $cc)}]
    lassign [lindex [ssm::sweep $ckt 1 [expr {1e4 * $z}] 5 vin out] end] f db ph
    list [expr {pow(10, $db / 20) * (1 / $r1 + 1 / $r2 + $gm2) / $gm1}] $ph
} -match rellist -result {{1.0 -180.0} 1e-3}

test ssm-unity {unity: a/(1 + j f/fp) crosses 1 at fp sqrt(a^2 - 1), phase -atan(sqrt(a^2 - 1))} -body {
    set a 300.0; set r 1e5; set c 1e-12
    set u [ssm::unity [ssm::compile [lowpass $a $r $c]] vin out 1 1e12]
    set x [expr {sqrt($a ** 2 - 1)}]
    list [expr {[dict get $u f_hz] * 2 * $pi * $r * $c / $x}] \
        [expr {[dict get $u phase_deg] / (-atan($x) * 180 / $pi)}]
} -match rellist -result {{1.0 1.0} 1e-3}

test ssm-unity-phase {unity: the phase stays continuous past -180 (three poles)} -body {
    # Three buffered low-passes of 10 each: 1000/(1 + j f/fp)^3.
    # Three buffered low-passes of gain gm r each: (gm r)^3/(1 + j f/fp)^3.
    set gm 1e-4; set r 1e5; set c 1e-12
    set els {{v vin in 0 0 1}}
    set prev in
    foreach k {1 2 3} {
        lappend els [list vccs ga$k 0 x$k $prev 0 $gm] [list r ra$k x$k 0 $r] \
            [list c ca$k x$k 0 $c]
        set prev x$k
    }
    set u [ssm::unity [ssm::compile $els] vin x3 1 1e12]
    set x [expr {sqrt(($gm * $r) ** 2 - 1)}]
    list [expr {[dict get $u f_hz] * 2 * $pi * $r * $c / $x}] \
        [expr {[dict get $u phase_deg] / (-3 * atan($x) * 180 / $pi)}] \
        [expr {[dict get $u phase_deg] < -180}]
} -match rellist -result {{1.0 1.0 1} 1e-3}

# The ideal loop: a VCCS gm from inp into R || CL at out, fed back to inp
# (Cin on inp) through a Tian probe. Return ratio of gm: T = gm Z,
# Z = R || 1/(j w (CL + Cin)).
set loop {gm 1e-3 r 1e5 cl 1e-12 cin 2e-13}
proc loopckt {p} {
    dict with p {}
    return [list [list vccs gm out 0 inp 0 $gm] [list r r out 0 $r] [list c cl out 0 $cl] \
        [list c cin inp 0 $cin] {v vprobe inp out 0 0} {i iprobe 0 inp 0}]
}
proc loop_t {p f} {
    dict with p {}
    return [ssm::cdiv [list [expr {$gm * $r}] 0] [list 1 [expr {2 * $::pi * $f * $r * ($cl + $cin)}]]]
}

test ssm-loop-gain {loop_gain (Tian): the return ratio gm Z at 1 kHz to 10 GHz} -body {
    set ckt [ssm::compile [loopckt $loop]]
    set bad {}
    foreach f [ssm::Freqs 1e3 1e10 2] {
        if {![near [ssm::loop_gain $ckt vprobe iprobe $f] [loop_t $loop $f] 1e-9]} { lappend bad $f }
    }
    set bad
} -result {}

test ssm-unity-loop {unity_of a loop gain: crossing at fp sqrt((gm R)^2 - 1)} -body {
    set ckt [ssm::compile [loopckt $loop]]
    set u [dict get [ssm::unity_of [list ssm::loop_gain $ckt vprobe iprobe] 1 1e12] f_hz]
    dict with loop {}
    expr {$u * 2 * $pi * $r * ($cl + $cin) / sqrt(($gm * $r) ** 2 - 1)}
} -match rel -result {1.0 1e-3}

test ssm-sweep {sweep: 'dec' points, each the transfer's dB and phase} -body {
    set ckt [ssm::compile [twostage $ts]]
    set sw [ssm::sweep $ckt 10 1e7 4 vin out]
    set bad {}
    foreach row $sw {
        lassign $row f db ph
        set h [twostage_h $ts $f]
        # The sweep's phase is unwrapped: compare modulo 360.
        set dph [expr {fmod($ph - [ssm::phase_deg $h] + 540.0, 360.0) - 180.0}]
        if {abs($db - [ssm::db $h]) > 1e-9 || abs($dph) > 1e-9} { lappend bad $f }
    }
    list [llength $sw] [expr {[lindex $sw end 0] / 1e7}] $bad
} -result {25 1.0 {}}

# ---- noise transfers and the reuse of one factorization

test ssm-noise-gain {noise_gain = the transfer of an explicit unit current source, every branch of the amp} -body {
    set bad {}
    foreach e $amp {
        lassign $e kind name n1 n2
        if {$kind ni {g vccs r}} { continue }
        set ckt [ssm::compile [concat $amp [list [list i inoise $n1 $n2 0]]]]
        foreach f {10 1e5 1e8} {
            set want [ssm::transfer $ckt $f inoise out]
            if {![near [ssm::noise_gain $ampc $f $n1 $n2 out] $want 1e-9]} { lappend bad $name@$f }
        }
    }
    set bad
} -result {}

test ssm-factor-reuse {one factor serves every device's injection (solve_rhs {np -1 nn 1})} -body {
    set fact [ssm::factor $ampc 1e6]
    set bad {}
    foreach e $amp {
        lassign $e kind name n1 n2
        if {$kind ni {g vccs r}} { continue }
        set got [dict get [ssm::solve_rhs $fact [list $n1 -1 $n2 1]] out]
        if {![near $got [ssm::noise_gain $ampc 1e6 $n1 $n2 out] 1e-12]} { lappend bad $name }
    }
    set bad
} -result {}

# adjoint_vs_direct fast -- every excitation's transfer to out (each node's
# injected current, each voltage source) by the transposed solve against one
# direct solve each; the worst relative difference over 10 Hz to 1 GHz.
proc adjoint_vs_direct {fast} {
    set ssm::fast $fast
    set worst 0.0
    try {
        foreach f {10 1e4 1e6 1e8 1e9} {
            set fact [ssm::factor $::ampc_ $f]
            set x [ssm::adjoint $fact out]
            foreach name [dict get $fact names] {
                set want [dict get [ssm::solve_rhs $fact [list $name 1]] out]
                set d [ssm::mag [ssm::csub [dict get $x $name] $want]]
                set worst [expr {max($worst, $d / max([ssm::mag $want], 1e-30))}]
            }
        }
    } finally { set ssm::fast 1 }
    return $worst
}
set ampc_ $ampc

test ssm-adjoint {the transposed solve gives every excitation's transfer to out, as one direct solve each does (generated and general routines)} -body {
    list [expr {[adjoint_vs_direct 1] < 1e-9}] [expr {[adjoint_vs_direct 0] < 1e-9}] \
        [dict get [ssm::adjoint [ssm::factor $ampc 1e6] out] 0]
} -result {1 1 {0.0 0.0}}

test ssm-adjoint-name {the transposed solve refuses a name the circuit does not have} -body {
    ssm::adjoint [ssm::factor $ampc 1e6] nowhere
} -returnCodes error -result {ssm: no node or voltage source 'nowhere' in the circuit}

test ssm-solve-at {solve_at gives one value of solve_rhs's solution} -body {
    set fact [ssm::factor $ampc 3e6]
    near [ssm::solve_at $fact {n1 -1 tail 1} out] [dict get [ssm::solve_rhs $fact {n1 -1 tail 1}] out] 1e-15
} -result 1

test ssm-override {source overrides: solve with vin 0 and vprobe 1 equals the transfer from vprobe} -body {
    set r [ssm::solve $ampc 1e6 {vin 0 vprobe 1}]
    near [dict get $r out] [ssm::transfer $ampc 1e6 vprobe out] 1e-12
} -result 1

test ssm-superposition {overrides add: vin 2 with vprobe {0 1} = 2 H(vin) + j H(vprobe)} -body {
    set r [ssm::solve $ampc 2e5 {vin 2 vprobe {0 1}}]
    set want [ssm::cadd [ssm::cmul {2 0} [ssm::transfer $ampc 2e5 vin n2]] \
        [ssm::cmul {0 1} [ssm::transfer $ampc 2e5 vprobe n2]]]
    near [dict get $r n2] $want 1e-9
} -result 1

# ---- the fast path (generated code) against the general routine

# fast_vs_full ckt freqs -- the largest relative difference of any value.
proc fast_vs_full {ckt freqs} {
    set worst 0.0
    foreach f $freqs {
        set ssm::fast 1
        set a [ssm::solve $ckt $f]
        set ssm::fast 0
        set b [ssm::solve $ckt $f]
        set ssm::fast 1
        set scale 0.0
        dict for {k v} $b { set scale [expr {max($scale, [ssm::mag $v])}] }
        dict for {k v} $b {
            set d [ssm::mag [ssm::csub [dict get $a $k] $v]]
            set worst [expr {max($worst, $d / max([ssm::mag $v], 1e-12 * $scale))}]
        }
    }
    return $worst
}

test ssm-fast-amp {fast path = general routine on the amp, 0 Hz to 100 GHz} -body {
    set modes {}
    foreach f {0 1e3 1e9} { lappend modes [dict get [ssm::factor $ampc $f] mode] }
    list $modes [expr {[fast_vs_full $ampc [concat 0 [ssm::Freqs 1 1e11 2]]] < 1e-9}]
} -result {{fast fast fast} 1}

test ssm-fast-fallback {a pivot order that fails at low f falls back to partial pivoting, same answer} -body {
    # Node a: 1 nS || 1 pF, its voltage drives 1 mS into b: the largest
    # entry of a's column is C at high f but gm at low f.
    set ckt [ssm::compile {{i iin 0 a 1e-6} {g ga a 0 1e-9} {c ca a 0 1e-12}
        {vccs gm b 0 a 0 1e-3} {g gb b 0 1e-3} {c cb b 0 1e-15}}]
    set modes {}
    foreach f {1 1e12} { lappend modes [dict get [ssm::factor $ckt $f] mode] }
    list $modes [expr {[fast_vs_full $ckt {1 1e12}] < 1e-12}]
} -result {{full fast} 1}

# ---- errors

test ssm-singular {a floating node is refused, naming it} -body {
    ssm::solve [ssm::compile {{v vin a 0 0 1} {r r1 a 0 1e3} {r r2 b c 1e3}}] 1e3
} -returnCodes error -match glob -result {ssm: singular matrix at 1000 Hz: node '?' has no path to ground*}

test ssm-singular-dc {a node held by capacitors alone is singular at 0 Hz, and solves above} -body {
    set ckt [ssm::compile {{v vin a 0 0 1} {c c1 a b 1e-12} {c c2 b 0 1e-12}}]
    set ok [near [dict get [ssm::solve $ckt 1e3] b] {0.5 0} 1e-12]
    list $ok [catch {ssm::solve $ckt 0} msg] $msg $::errorCode
} -result {1 1 {ssm: singular matrix at 0 Hz: node 'b' has no path to ground or is fixed twice} {ADPOLE SINGULAR}}

test ssm-unknown-source {an override of a source the circuit does not have is refused} -body {
    ssm::solve $ampc 1e3 {vin 1 vprob 1}
} -returnCodes error -result {ssm: no source 'vprob' in the circuit (sources: iprobe, vin, vprobe)}

test ssm-unknown-node {a transfer to a node the circuit does not have is refused} -body {
    ssm::transfer $ampc 1e3 vin outt
} -returnCodes error -result {ssm: no node or voltage source 'outt' in the circuit}

test ssm-unknown-inject {an injection at a node the circuit does not have is refused} -body {
    ssm::noise_gain $ampc 1e3 n9 0 out
} -returnCodes error -result {ssm: no node or voltage source 'n9' in the circuit}

test ssm-bad-element {an unknown element kind, a wrong field count, a non-number} -body {
    foreach e {{l l1 a 0 1e-9} {r r1 a 0} {c c1 a 0 1p}} {
        catch {ssm::compile [list {v vin a 0 0 1} $e]} msg
        lappend out $msg
    }
    set out
} -result {{ssm: element 'l l1 a 0 1e-9': unknown kind 'l' (r g c vccs tcap v i)} {ssm: element 'r r1 a 0': r needs 3 fields after the name} {ssm: element 'c c1 a 0 1p': value '1p' is not a number}}

test ssm-no-crossing {unity without a crossing in the range is refused} -body {
    ssm::unity [ssm::compile [rc 1e3 1e-9]] vin out 1 1e9
} -returnCodes error -result {ssm: the magnitude does not cross 1 between 1 and 1e+09 Hz}

test ssm-loop-gain-probe {loop_gain with a probe that is not a voltage source is refused} -body {
    ssm::loop_gain $ampc iprobe iprobe 1e3
} -returnCodes error -result {ssm: loop_gain: 'iprobe' is not a v source of the circuit}

# ---- independent check: the same element lists simulated by ngspice

# spice_deck elements runs freqs -- an ngspice deck of the element list:
#   for each run (a dict source -> ac), an .ac at freqs' decades written to
#   run<k>.txt with every node voltage and voltage-source current.
proc spice_deck {elements runs fstart fstop} {
    set deck "* ssm check\n"
    set nodes {}
    set vs {}
    foreach e $elements {
        set rest [lassign $e kind name]
        switch -- $kind {
            r { append deck "r_$name [lrange $rest 0 1] [lindex $rest 2]\n" }
            g { append deck "r_$name [lrange $rest 0 1] [expr {1.0 / [lindex $rest 2]}]\n" }
            c { append deck "c_$name [lrange $rest 0 1] [lindex $rest 2]\n" }
            vccs { append deck "g_$name [lrange $rest 0 3] [lindex $rest 4]\n" }
            v { append deck "v_$name [lrange $rest 0 1] dc 0 ac [lindex $rest 3]\n"; lappend vs $name }
            i { append deck "i_$name [lrange $rest 0 1] dc 0 ac [lindex $rest 2]\n" }
        }
        foreach nd [lrange $rest 0 [expr {$kind eq "vccs" ? 3 : 1}]] {
            if {$nd ne "0" && $nd ni $nodes} { lappend nodes $nd }
        }
    }
    set vecs [concat [lmap nd $nodes {string cat "v($nd)"}] [lmap s $vs {string cat "i(v_$s)"}]]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    set k 0
    foreach run $runs {
        dict for {s x} $run {
            append deck "alter @[string index [lindex [elem $elements $s] 0] 0]_$s\[acmag\] = $x\n"
        }
        append deck "ac dec 1 $fstart $fstop\nwrdata run[incr k].txt [join $vecs]\n"
    }
    append deck "echo adpole_done > done.flag\n.endc\n.end\n"
    return [list $deck [concat $nodes $vs]]
}

# sweep_points fstart fstop -- the frequencies of 'ac dec 1 fstart fstop'
#   (decades apart, both ends).
proc sweep_points {fstart fstop} {
    return [expr {int(round(log10(double($fstop) / $fstart))) + 1}]
}

# spice_results dir keys k n -- {f {key {re im} ...} ...} of run<k>.txt:
#   its names line, then n rows (the sweep's frequencies), each the
#   frequency and a re/im pair a key, every value a finite number
#   (lut::ReadColumns). A file missing, empty, cut (fewer rows, a row of
#   fewer columns) or garbled is an error naming it (and the line): never
#   fewer points compared.
proc spice_results {dir keys k n} {
    set p [file join $dir run$k.txt]
    set rows [lut::ReadColumns $p [expr {1 + 2 * [llength $keys]}]]
    if {[llength $rows] != $n} {
        error "$p: [llength $rows] frequencies, expected $n (the sweep's): a cut or empty data file"
    }
    set out {}
    foreach row $rows {
        set row [lassign $row freq]
        set vals {}
        foreach key $keys {re im} $row { dict set vals $key [list $re $im] }
        lappend out $freq $vals
    }
    return $out
}

# compare_spice ssm_elements spice_elements runs dir -- ngspice run on
#   spice_elements (spice_deck, 100 Hz to 1 GHz) and compare_files on its
#   data files.
proc compare_spice {ssm_elements spice_elements runs dir} {
    lassign [spice_deck $spice_elements $runs 1e2 1e9] deck keys
    ngspice::run $deck $dir ssm
    return [compare_files $ssm_elements $keys $runs $dir [sweep_points 1e2 1e9]]
}

# compare_files ssm_elements keys runs dir n -- the values where ssm (on
#   ssm_elements) and ngspice's data files in dir (n frequencies a run)
#   differ: magnitude by more than 1e-3 relative or phase by more than
#   1e-3 rad; values below 1e-9 of their run's largest of their kind
#   (voltage, current) compare absolutely (within 1e-12 of that largest).
#   Returns a dict: bad (a list of "run key f") and compared (the values
#   compared, each a key at a frequency of a run).
proc compare_files {ssm_elements keys runs dir n} {
    set ckt [ssm::compile $ssm_elements]
    set bad {}
    set compared 0
    set k 0
    foreach run $runs {
        incr k
        # Every source not named in a run is at 0, as in the deck's alters.
        foreach {f vals} [spice_results $dir $keys $k $n] {
            set res [ssm::solve $ckt $f $run]
            # Scales: the largest voltage, the largest current.
            set scale {v 0.0 i 0.0}
            dict for {key v} $vals {
                set q [expr {[dict exists $ckt src $key] ? "i" : "v"}]
                dict set scale $q [expr {max([dict get $scale $q], [ssm::mag $v])}]
            }
            dict for {key v} $vals {
                set z [dict get $res $key]
                set m [ssm::mag $v]
                set top [dict get $scale [expr {[dict exists $ckt src $key] ? "i" : "v"}]]
                if {$m < 1e-9 * $top} {
                    set ok [expr {[ssm::mag [ssm::csub $z $v]] <= 1e-12 * $top}]
                } else {
                    set dph [expr {fmod([ssm::phase_deg $z] - [ssm::phase_deg $v] + 540.0, 360.0) - 180.0}]
                    set ok [expr {abs([ssm::mag $z] / $m - 1) <= 1e-3 && abs($dph) * $::pi / 180 <= 1e-3}]
                }
                if {!$ok} { lappend bad "$k $key $f" }
                incr compared
            }
        }
    }
    return [dict create bad $bad compared $compared]
}

# Three excitations of the amp: the input, then the Tian probe's two.
set runs {{vin 1 vprobe 0 iprobe 0} {vin 0 vprobe 1 iprobe 0} {vin 0 vprobe 0 iprobe 1}}

# The values each comparison must compare: three runs, each at the
# sweep's 8 frequencies (100 Hz to 1 GHz, a decade apart), each the amp's
# node voltages and source currents.
set ampkeys [lindex [spice_deck $amp $runs 1e2 1e9] 1]
set want [expr {[llength $runs] * [sweep_points 1e2 1e9] * [llength $ampkeys]}]

test ssm-ngspice {ssm = ngspice 45 on the 8-node amp, three excitations, 100 Hz to 1 GHz: every value of the 24 frequencies compared} -body {
    set r [compare_spice $amp $amp $runs [testdir ssm-ngspice]]
    list [dict get $r bad] [expr {[dict get $r compared] == $want && $want >= 3 * 8 * 8}]
} -result {{} 1}

test ssm-ngspice-tian {loop gain from ngspice's two probe runs = ssm::loop_gain} -body {
    set dir [testdir ssm-ngspice-tian]
    lassign [spice_deck $amp [lrange $runs 1 2] 1e2 1e9] deck keys
    ngspice::run $deck $dir ssm
    set bad {}
    set n [sweep_points 1e2 1e9]
    set compared 0
    foreach {f rv} [spice_results $dir $keys 1 $n] {f2 ri} [spice_results $dir $keys 2 $n] {
        incr compared
        set tv [ssm::cdiv [ssm::csub {0 0} [dict get $rv out]] [dict get $rv inp]]
        set i [dict get $ri vprobe]
        set ti [ssm::cdiv $i [ssm::csub {1 0} $i]]
        set t [ssm::cdiv [ssm::csub [ssm::cmul $tv $ti] {1 0}] [ssm::cadd [ssm::cadd $tv $ti] {2 0}]]
        if {![near [ssm::loop_gain $ampc vprobe iprobe $f] $t 1e-3]} { lappend bad $f }
    }
    list $bad $compared
} -result {{} 8}

test ssm-ngspice-fault {planted fault: Cc 1 % larger in the copy fed to ssm is caught at out} -body {
    set faulty [lmap e $amp {
        expr {[lindex $e 1] eq "cc" ? [lreplace $e end end [expr {1.01 * [lindex $e end]}]] : $e}
    }]
    set r [compare_spice $faulty $amp $runs [testdir ssm-ngspice-fault]]
    set bad [dict get $r bad]
    list [expr {[llength $bad] > 0}] [expr {[lsearch -glob $bad "1 out *"] >= 0}] [expr {[dict get $r compared] == $want}]
} -result {1 1 1}

# The comparison on ngspice's data files garbled after the run: one run's
# file emptied, cut to its first rows, or cut inside a row. Each fails
# naming the file, never comparing fewer points.
foreach {how pat} {
    empty  {1 {*/run2.txt: 0 frequencies, expected 8 (the sweep's): a cut or empty data file}}
    rows   {1 {*/run2.txt: 3 frequencies, expected 8 (the sweep's): a cut or empty data file}}
    midrow {1 {*/run2.txt:5: expected * columns, found * (a cut or damaged file)}}
    nan    {1 {*/run2.txt:3: 'nan' is not a finite number}}
    gone   {1 {ngspice wrote no */run2.txt}}
} {
    test ssm-ngspice-data-$how "a data file of the comparison garbled ($how): the comparison fails naming it" -body {
        set dir [testdir ssm-ngspice-data-$how]
        lassign [spice_deck $amp $runs 1e2 1e9] deck keys
        ngspice::run $deck $dir ssm
        set p [file join $dir run2.txt]
        set f [open $p]; set lines [split [string trimright [read $f] \n] \n]; close $f
        switch $how {
            empty  { set text "" }
            rows   { set text [join [lrange $lines 0 3] \n]\n }
            midrow { set text [join [lrange $lines 0 3] \n]\n[string range [lindex $lines 4] 0 40] }
            nan    { lset lines 2 [lreplace [lindex $lines 2] 3 3 nan]; set text [join $lines \n]\n }
        }
        if {$how eq "gone"} { file delete $p } else { set f [open $p w]; puts -nonewline $f $text; close $f }
        list [catch {compare_files $amp $keys $runs $dir [sweep_points 1e2 1e9]} m] $m
    } -match glob -result $pat
}

test ssm-tcap {a transcapacitance C: the current j w C v(in), as a VCCS of that value would give at one frequency} -body {
    set f 3e6
    set w [expr {2 * acos(-1) * $f}]
    set a [ssm::compile {{v vin in 0 0 1} {tcap t1 out 0 in 0 2e-12} {r rl out 0 1e3}}]
    set b [ssm::compile {{v vin in 0 0 1} {r rl out 0 1e3}}]
    # -j w C R: magnitude w C R, phase -90 deg.
    set h [ssm::transfer $a $f vin out]
    list [expr {abs([ssm::mag $h] / ($w * 2e-12 * 1e3) - 1) < 1e-9}] [expr {abs([ssm::phase_deg $h] + 90) < 1e-6}] \
        [ssm::mag [ssm::transfer $b $f vin out]]
} -result {1 1 0.0}

cleanupTests
