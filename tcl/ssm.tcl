# ssm.tcl -- linear small-signal circuits: modified nodal analysis over
# frequency, in pure Tcl (no block is named here).
#
# A circuit is a list of elements; node "0" is ground, other nodes are any
# strings. Elements (values in ohm, S, F, A, V):
#   {r name n1 n2 ohm}          resistor
#   {g name n1 n2 S}            conductance
#   {c name n1 n2 F}            capacitor
#   {vccs name np nn cp cn gm}  SPICE G-element: a current gm (v(cp) - v(cn))
#                               flows from np through the element to nn (out
#                               of node np, into node nn)
#   {tcap name np nn cp cn C}   transcapacitance: as vccs with gm = j w C (a
#                               MOSFET's non-reciprocal Cdg - Cgd)
#   {v name np nn dc ac}        independent voltage source, v(np) - v(nn) =
#                               ac (dc is ignored); its branch current is an
#                               unknown, SPICE's i(V): from np through the
#                               source to nn
#   {i name np nn ac}           independent current source, SPICE convention:
#                               ac flows from np through the source to nn
# An ac value is a number or a complex {re im}.
#
# Complex numbers are {re im} lists. A solution is a dict: each node (and
# "0") -> its voltage, each voltage source's name -> its branch current.
#
# ssm::compile prepares the static stamps once (Y = G + j 2 pi f C), so the
# many solves of a sizing loop only factor and substitute. The factor is
# complex Gaussian elimination on real/imaginary double pairs: by
# straight-line code generated for the circuit's structure and a row order
# chosen once (ssm::Generate, shared by circuits of the same structure),
# falling back to partial pivoting at the frequency when a pivot of that
# order is too small. One solve of an 8-node op amp takes about 0.11 ms
# (0.28 ms by partial pivoting alone); tcllib's math::linearalgebra is
# neither needed nor installed.

namespace eval ssm {
    namespace export compile factor solve_rhs solve_at adjoint solve transfer noise_gain \
        loop_gain sweep sweep_of unity unity_of mag db phase_deg \
        cadd csub cmul cdiv
    variable pi [expr {acos(-1)}]
    # A pivot below this fraction of its column's largest entry (before
    # elimination) is taken as zero: a node with no path to ground.
    variable singular 1e-13
    # The fast path (see ssm::Generate) on; tests turn it off to compare.
    variable fast 1
    # Generated factor and substitution code, by circuit structure.
    variable code
    array set code {}
    # loop_gain's excitations, by circuit sources and probes.
    variable probes
    array set probes {}
}

# ssm::compile elements
#   Check an element list and stamp it. Returns the prepared circuit (a
#   dict: n, names (the unknowns: nodes, then voltage-source branches),
#   index (name -> unknown), G and C (flat n*n row-major lists), src (name ->
#   {kind rows ac ?np nn?}), elements). Errors (util::die, code SSM) name the element.
proc ssm::compile {elements} {
    set arity {r 5 g 5 c 5 vccs 7 tcap 7 v 6 i 5}
    set index {}
    set names {}
    set seen {}
    # Unknowns: nodes in order of appearance, then the voltage sources.
    foreach e $elements {
        lassign $e kind name
        if {![dict exists $arity $kind]} {
            util::die "ssm: element '$e': unknown kind '$kind' (r g c vccs tcap v i)" SSM
        }
        if {[llength $e] != [dict get $arity $kind]} {
            util::die "ssm: element '$e': $kind needs [expr {[dict get $arity $kind] - 2}] fields after the name" SSM
        }
        if {[dict exists $seen $name]} { util::die "ssm: element name '$name' used twice" SSM }
        dict set seen $name $kind
        set nodes [lrange $e 2 [expr {$kind in {vccs tcap} ? 5 : 3}]]
        foreach nd $nodes {
            if {$nd ne "0" && ![dict exists $index $nd]} {
                dict set index $nd [llength $names]
                lappend names $nd
            }
        }
    }
    foreach e $elements {
        lassign $e kind name
        if {$kind ne "v"} { continue }
        if {[dict exists $index $name]} {
            util::die "ssm: voltage source '$name' has the name of a node" SSM
        }
        dict set index $name [llength $names]
        lappend names $name
    }
    set n [llength $names]
    set G [lrepeat [expr {$n * $n}] 0.0]
    set C $G
    set src {}
    foreach e $elements {
        lassign $e kind name
        set ix {}
        foreach nd [lrange $e 2 [expr {$kind in {vccs tcap} ? 5 : 3}]] {
            lappend ix [expr {$nd eq "0" ? -1 : [dict get $index $nd]}]
        }
        set val [lindex $e end]
        if {$kind in {v i}} {
            set val [Complex $val "element '$e'"]
        } elseif {![string is double -strict $val]} {
            util::die "ssm: element '$e': value '$val' is not a number" SSM
        }
        switch -- $kind {
            r {
                if {$val == 0} { util::die "ssm: element '$e': zero resistance" SSM }
                Stamp2 G {*}$ix [expr {1.0 / $val}]
            }
            g { Stamp2 G {*}$ix $val }
            c { Stamp2 C {*}$ix $val }
            vccs - tcap {
                lassign $ix np nn cp cn
                set M [expr {$kind eq "vccs" ? "G" : "C"}]
                foreach {r s} [list $np 1.0 $nn -1.0] {
                    if {$r < 0} { continue }
                    Add $M $r $cp $n [expr {$s * $val}]
                    Add $M $r $cn $n [expr {-$s * $val}]
                }
            }
            v {
                lassign $ix np nn
                set k [dict get $index $name]
                foreach {r s} [list $np 1.0 $nn -1.0] {
                    Add G $r $k $n $s
                    Add G $k $r $n $s
                }
                dict set src $name [list v $k $val {*}[lrange $e 2 3]]
            }
            i { dict set src $name [list i $ix $val] }
        }
    }
    # Non-zero C entries, and each column's largest |G| and |C| (the pivots'
    # yardstick).
    set cnz {}
    set gcol [lrepeat $n 0.0]
    set ccol $gcol
    set k 0
    foreach g $G c $C {
        set j [expr {$k % $n}]
        if {$c != 0.0} { lappend cnz $k $c }
        if {abs($g) > [lindex $gcol $j]} { lset gcol $j [expr {abs($g)}] }
        if {abs($c) > [lindex $ccol $j]} { lset ccol $j [expr {abs($c)}] }
        incr k
    }
    set ckt [dict create n $n names $names index $index G $G C $C cnz $cnz \
        gcol $gcol ccol $ccol src $src elements $elements]
    return [Prepare_fast $ckt]
}

# ssm::Prepare_fast ckt -- the circuit with its fast path: a row order
#   taken from a factorization with partial pivoting at a frequency typical
#   of its nodes (the median over nodes of G/(2 pi C)), and straight-line
#   factor and substitution code for that order and the circuit's sparsity
#   (ssm::Generate; shared by every circuit of the same structure, so a
#   sizing loop that rebuilds a circuit with new values generates it once).
#   A circuit that cannot be factored there keeps the general routine only.
proc ssm::Prepare_fast {ckt} {
    variable pi
    variable code
    set n [dict get $ckt n]
    set poles {}
    foreach g [dict get $ckt gcol] c [dict get $ckt ccol] {
        if {$g > 0 && $c > 0} { lappend poles [expr {$g / (2.0 * $pi * $c)}] }
    }
    set fref 1.0
    if {[llength $poles]} { set fref [lindex [lsort -real $poles] [expr {[llength $poles] / 2}]] }
    if {[catch {Factor_full $ckt $fref} fact]} { return $ckt }
    set rows {}
    for {set k 0} {$k < $n} {incr k} { lappend rows $k }
    set k 0
    foreach p [dict get $fact perm] {
        set t [lindex $rows $k]; lset rows $k [lindex $rows $p]; lset rows $p $t
        incr k
    }
    set G [dict get $ckt G]
    set C [dict get $ckt C]
    set gpat {}; set gval {}; set cpat {}; set cval {}
    for {set i 0} {$i < $n} {incr i} {
        set base [expr {[lindex $rows $i] * $n}]
        for {set j 0} {$j < $n} {incr j} {
            set g [lindex $G [expr {$base + $j}]]
            set c [lindex $C [expr {$base + $j}]]
            if {$g != 0.0} { lappend gpat ${i}_$j; lappend gval $g }
            if {$c != 0.0} { lappend cpat ${i}_$j; lappend cval $c }
        }
    }
    set key [list $n $rows $gpat $cpat]
    if {![info exists code($key)]} { set code($key) [Generate $n $rows $gpat $cpat] }
    dict set ckt lu $code($key)
    dict set ckt gval $gval
    dict set ckt cval $cval
    return $ckt
}

# ssm::Generate n rows gpat cpat -- {factor substitute}: two lambdas for
#   apply, straight-line code over scalar variables for one structure
#   (rows: the row order; gpat, cpat: the non-zero entries i_j of G and C
#   in that order). Imaginary parts known to be zero are left out.
#   factor {w gval cval gcol ccol} returns the factor's values, or {} when a
#   pivot is below 1e-3 of an entry under it (SPICE's pivrel) or is zero by
#   ssm's singular test: the general routine then pivots afresh.
#   substitute {v br bi} returns {xr xi}, the solution's two lists.
proc ssm::Generate {n rows gpat cpat} {
    variable singular
    set tiny [expr {$singular * $singular}]
    set f {}
    # ent: entry -> 1 when its imaginary part may be non-zero.
    set ent {}
    foreach e $gpat { dict set ent $e 0 }
    foreach e $cpat { dict set ent $e 1 }
    if {[llength $gpat]} { append f "lassign \$g R[join $gpat { R}]\n" }
    if {[llength $cpat]} { append f "lassign \$c C[join $cpat { C}]\n" }
    foreach e $cpat {
        if {$e ni $gpat} { append f "set R$e 0.0\n" }
        append f "set I$e \[expr {\$w * \$C$e}\]\n"
    }
    set idx {}
    for {set k 0} {$k < $n} {incr k} { lappend idx $k }
    append f "lassign \$gc g[join $idx { g}]\nlassign \$cc c[join $idx { c}]\n"
    for {set k 0} {$k < $n} {incr k} {
        set kk ${k}_$k
        if {![dict exists $ent $kk]} { append f "return {}\n"; break }
        set pc [dict get $ent $kk]
        append f "set d \[expr {\$R$kk * \$R$kk[expr {$pc ? " + \$I$kk * \$I$kk" : ""}]}\]\n"
        set below {}
        set right {}
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {[dict exists $ent ${i}_$k]} { lappend below $i }
            if {[dict exists $ent ${k}_$i]} { lappend right $i }
        }
        set test "\$d == 0.0 || \$d <= $tiny * (\$g$k * \$g$k + \$w * \$w * \$c$k * \$c$k)"
        foreach i $below {
            set e ${i}_$k
            append test " || \$R$e * \$R$e[expr {[dict get $ent $e] ? " + \$I$e * \$I$e" : ""}] > 1e6 * \$d"
        }
        append f "if {$test} { return {} }\n"
        if {$pc} {
            append f "set P$k \[expr {\$R$kk / \$d}\]\nset Q$k \[expr {-\$I$kk / \$d}\]\n"
        } else {
            append f "set P$k \[expr {1.0 / \$R$kk}\]\n"
        }
        foreach i $below {
            set e ${i}_$k
            set xc [dict get $ent $e]
            if {$xc && $pc} {
                append f "set t \[expr {\$R$e * \$P$k - \$I$e * \$Q$k}\]\n"
                append f "set I$e \[expr {\$R$e * \$Q$k + \$I$e * \$P$k}\]\nset R$e \$t\n"
            } elseif {$xc} {
                append f "set R$e \[expr {\$R$e * \$P$k}\]\nset I$e \[expr {\$I$e * \$P$k}\]\n"
            } elseif {$pc} {
                append f "set I$e \[expr {\$R$e * \$Q$k}\]\nset R$e \[expr {\$R$e * \$P$k}\]\n"
            } else {
                append f "set R$e \[expr {\$R$e * \$P$k}\]\n"
            }
            set lc [expr {$xc || $pc}]
            dict set ent $e $lc
            foreach j $right {
                set u ${k}_$j
                set t ${i}_$j
                set uc [dict get $ent $u]
                set pr "\$R$e * \$R$u[expr {$lc && $uc ? " - \$I$e * \$I$u" : ""}]"
                set pi {}
                if {$lc} { lappend pi "\$I$e * \$R$u" }
                if {$uc} { lappend pi "\$R$e * \$I$u" }
                set pi [join $pi " + "]
                if {[dict exists $ent $t]} {
                    set tc [dict get $ent $t]
                    append f "set R$t \[expr {\$R$t - ($pr)}\]\n"
                    if {$pi ne ""} {
                        append f "set I$t \[expr {[expr {$tc ? "\$I$t " : ""}]- ($pi)}\]\n"
                    }
                } else {
                    set tc 0
                    append f "set R$t \[expr {-($pr)}\]\n"
                    if {$pi ne ""} { append f "set I$t \[expr {-($pi)}\]\n" }
                }
                dict set ent $t [expr {$tc || $lc || $uc}]
            }
        }
    }
    # The factor's values, in an order the substitution shares.
    set names {}
    foreach e [lsort -dictionary [dict keys $ent]] {
        lassign [split $e _] i j
        if {$i == $j} { continue }
        lappend names R$e
        if {[dict get $ent $e]} { lappend names I$e }
    }
    for {set k 0} {$k < $n} {incr k} {
        lappend names P$k
        if {[dict get $ent ${k}_$k]} { lappend names Q$k }
    }
    append f "return \[list \$[join $names { $}]\]\n"
    # Substitution: forward through L (unit diagonal), back through U.
    set s "lassign \$v [join $names]\nlassign \$br b[join $idx { b}]\nlassign \$bi c[join $idx { c}]\n"
    for {set i 0} {$i < $n} {incr i} {
        set r [lindex $rows $i]
        set js {}
        for {set j 0} {$j < $i} {incr j} { lappend js $j }
        lassign [Terms $ent $i $js y "\$b$r" "\$c$r"] er ei
        append s "set yr$i \[expr {$er}\]\nset yi$i \[expr {$ei}\]\n"
    }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set js {}
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { lappend js $j }
        lassign [Terms $ent $i $js x "\$yr$i" "\$yi$i"] er ei
        append s [Pivot $ent $i $er $ei x]
    }
    set xr {}; set xi {}
    foreach i $idx { lappend xr "\$xr$i"; lappend xi "\$xi$i" }
    append s "return \[list \[list [join $xr]\] \[list [join $xi]\]\]\n"
    # Transposed: Y^T x = b with P Y = L U is U^T L^T (P x) = b: forward
    # through U^T (U's column i, times the pivot's inverse), back through
    # L^T (unit diagonal), then x(rows(i)) = z(i).
    set a "lassign \$v [join $names]\nlassign \$br b[join $idx { b}]\nlassign \$bi c[join $idx { c}]\n"
    for {set i 0} {$i < $n} {incr i} {
        set er "\$b$i"; set ei "\$c$i"
        for {set j 0} {$j < $i} {incr j} {
            set e ${j}_$i
            if {![dict exists $ent $e]} { continue }
            append er " - \$R$e * \$wr$j"; append ei " - \$R$e * \$wi$j"
            if {[dict get $ent $e]} { append er " + \$I$e * \$wi$j"; append ei " - \$I$e * \$wr$j" }
        }
        append a [Pivot $ent $i $er $ei w]
    }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set er "\$wr$i"; set ei "\$wi$i"
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set e ${j}_$i
            if {![dict exists $ent $e]} { continue }
            append er " - \$R$e * \$zr$j"; append ei " - \$R$e * \$zi$j"
            if {[dict get $ent $e]} { append er " + \$I$e * \$zi$j"; append ei " - \$I$e * \$zr$j" }
        }
        append a "set zr$i \[expr {$er}\]\nset zi$i \[expr {$ei}\]\n"
    }
    set zr [lrepeat $n ""]; set zi [lrepeat $n ""]
    foreach i $idx {
        lset zr [lindex $rows $i] "\$zr$i"; lset zi [lindex $rows $i] "\$zi$i"
    }
    append a "return \[list \[list [join $zr]\] \[list [join $zi]\]\]\n"
    return [list [list {w g c gc cc} $f ssm] [list {v br bi} $s ssm] [list {v br bi} $a ssm]]
}

# ssm::Pivot ent i er ei v -- code setting v r$i and v i$i (real and
#   imaginary) to (er + j ei) times the pivot's inverse P$i + j Q$i (Q$i
#   only where the pivot may be complex).
proc ssm::Pivot {ent i er ei v} {
    if {[dict get $ent ${i}_$i]} {
        return "set sr \[expr {$er}\]\nset si \[expr {$ei}\]\nset ${v}r$i \[expr {\$sr * \$P$i - \$si * \$Q$i}\]\nset ${v}i$i \[expr {\$sr * \$Q$i + \$si * \$P$i}\]\n"
    }
    return "set ${v}r$i \[expr {($er) * \$P$i}\]\nset ${v}i$i \[expr {($ei) * \$P$i}\]\n"
}

# ssm::Terms ent i js y er ei -- {er ei}: the expressions er and ei less
#   the complex products of row i's entries (R, I) in columns js by the
#   variables yr<j>, yi<j> (y names the variable family), imaginary parts
#   known to be zero left out.
proc ssm::Terms {ent i js y er ei} {
    foreach j $js {
        set e ${i}_$j
        if {![dict exists $ent $e]} { continue }
        append er " - \$R$e * \$${y}r$j"
        append ei " - \$R$e * \$${y}i$j"
        if {[dict get $ent $e]} {
            append er " + \$I$e * \$${y}i$j"
            append ei " - \$I$e * \$${y}r$j"
        }
    }
    return [list $er $ei]
}

# ssm::Add var r c n x -- add x to entry (r, c) of the flat n*n matrix in
#   the caller's var (a row or column of ground, -1, is skipped).
proc ssm::Add {var r c n x} {
    upvar 1 $var m
    if {$r < 0 || $c < 0} { return }
    set k [expr {$r * $n + $c}]
    lset m $k [expr {[lindex $m $k] + $x}]
}

# ssm::Stamp2 var a b y -- stamp an admittance y between unknowns a and b.
proc ssm::Stamp2 {var a b y} {
    upvar 1 $var m
    set n [expr {int(sqrt([llength $m]))}]
    Add m $a $a $n $y
    Add m $b $b $n $y
    Add m $a $b $n [expr {-$y}]
    Add m $b $a $n [expr {-$y}]
}

# ssm::Complex x what -- x (a number or {re im}) as {re im} doubles.
proc ssm::Complex {x what} {
    lassign $x re im
    if {$im eq ""} { set im 0.0 }
    if {[llength $x] > 2 || ![string is double -strict $re] || ![string is double -strict $im]} {
        util::die "ssm: $what: '$x' is not a number or a complex {re im}" SSM
    }
    return [list [expr {double($re)}] [expr {double($im)}]]
}

# ssm::factor ckt f_hz
#   LU factorization (partial pivoting) of Y = G + j 2 pi f C of a compiled
#   circuit at f_hz. Returns a factor (a dict) for ssm::solve_rhs, which
#   serves any number of right-hand sides at that frequency. A matrix with a
#   zero pivot (a node with no path to ground at this frequency, e.g. one
#   held by capacitors alone at 0 Hz) is refused naming the unknown.
proc ssm::factor {ckt f_hz} {
    variable pi
    variable fast
    if {$fast && [dict exists $ckt lu]} {
        lassign [dict get $ckt lu] flam slam tlam
        set v [apply $flam [expr {2.0 * $pi * $f_hz}] [dict get $ckt gval] \
            [dict get $ckt cval] [dict get $ckt gcol] [dict get $ckt ccol]]
        if {[llength $v]} {
            return [dict create mode fast n [dict get $ckt n] sub $slam tsub $tlam v $v \
                names [dict get $ckt names] index [dict get $ckt index] f_hz $f_hz]
        }
    }
    return [Factor_full $ckt $f_hz]
}

# ssm::Factor_full ckt f_hz -- ssm::factor by the general routine: Gaussian
#   elimination with partial pivoting at this frequency, zeros skipped.
proc ssm::Factor_full {ckt f_hz} {
    variable pi
    variable singular
    set n [dict get $ckt n]
    set w [expr {2.0 * $pi * $f_hz}]
    set ar [dict get $ckt G]
    set ai [lrepeat [expr {$n * $n}] 0.0]
    foreach {k c} [dict get $ckt cnz] { lset ai $k [expr {$w * $c}] }
    # Each column's scale (squared), the pivot's yardstick.
    set scale [lmap g [dict get $ckt gcol] c [dict get $ckt ccol] {
        expr {$g * $g + $w * $w * $c * $c}
    }]
    set perm {}
    set inv {}
    for {set k 0} {$k < $n} {incr k} {
        # Pivot: the largest |a(i,k)| for i >= k.
        set p $k
        set best -1.0
        for {set i $k} {$i < $n} {incr i} {
            set ik [expr {$i * $n + $k}]
            set xr [lindex $ar $ik]
            set xi [lindex $ai $ik]
            set m [expr {$xr * $xr + $xi * $xi}]
            if {$m > $best} { set best $m; set p $i }
        }
        if {$best <= $singular * $singular * [lindex $scale $k] || $best == 0.0} {
            set what [lindex [dict get $ckt names] $k]
            set kind [expr {[dict exists $ckt src $what] ? "voltage source" : "node"}]
            util::die "ssm: singular matrix at [util::fmt $f_hz] Hz: $kind '$what' has no path to ground or is fixed twice" SINGULAR
        }
        lappend perm $p
        if {$p != $k} {
            set a [expr {$k * $n}]
            set b [expr {$p * $n}]
            set e [expr {$a + $n - 1}]
            set rowr [lrange $ar $a $e]
            set rowi [lrange $ai $a $e]
            set ar [lreplace $ar $a $e {*}[lrange $ar $b [expr {$b + $n - 1}]]]
            set ai [lreplace $ai $a $e {*}[lrange $ai $b [expr {$b + $n - 1}]]]
            set ar [lreplace $ar $b [expr {$b + $n - 1}] {*}$rowr]
            set ai [lreplace $ai $b [expr {$b + $n - 1}] {*}$rowi]
        }
        set kk [expr {$k * $n + $k}]
        set pr [lindex $ar $kk]
        set pv [lindex $ai $kk]
        set d [expr {$pr * $pr + $pv * $pv}]
        set ir [expr {$pr / $d}]
        set ii [expr {-$pv / $d}]
        lappend inv $ir $ii
        # The pivot row's non-zero entries right of the diagonal.
        set cols {}
        for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
            set kj [expr {$k * $n + $j}]
            set ur [lindex $ar $kj]
            set ui [lindex $ai $kj]
            if {$ur != 0.0 || $ui != 0.0} { lappend cols $j $ur $ui }
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set ik [expr {$i * $n + $k}]
            set xr [lindex $ar $ik]
            set xi [lindex $ai $ik]
            if {$xr == 0.0 && $xi == 0.0} { continue }
            set lr [expr {$xr * $ir - $xi * $ii}]
            set li [expr {$xr * $ii + $xi * $ir}]
            lset ar $ik $lr
            lset ai $ik $li
            set row [expr {$i * $n}]
            foreach {j ur ui} $cols {
                set ij [expr {$row + $j}]
                lset ar $ij [expr {[lindex $ar $ij] - ($lr * $ur - $li * $ui)}]
                lset ai $ij [expr {[lindex $ai $ij] - ($lr * $ui + $li * $ur)}]
            }
        }
    }
    return [dict create mode full n $n ar $ar ai $ai perm $perm inv $inv \
        names [dict get $ckt names] index [dict get $ckt index] f_hz $f_hz]
}

# ssm::solve_rhs fact rhs
#   Solve a factored circuit for one excitation. rhs: a dict of node ->
#   current (A, number or {re im}) injected into that node, and voltage
#   source -> its voltage; names not given are 0, "0" is ignored. Returns the
#   solution dict (node -> voltage, voltage source -> branch current, and
#   "0" -> {0.0 0.0}). An unknown name is refused.
proc ssm::solve_rhs {fact rhs} {
    lassign [Vectors $fact $rhs] xr xi
    set res [dict create 0 {0.0 0.0}]
    foreach name [dict get $fact names] r $xr i $xi {
        dict set res $name [list $r $i]
    }
    return $res
}

# ssm::solve_at fact rhs name -- one value {re im} of solve_rhs's solution
#   (a node's voltage or a voltage source's branch current), without the
#   whole dict: for the many solves of a noise integration.
proc ssm::solve_at {fact rhs name} {
    if {$name eq "0"} { return {0.0 0.0} }
    set index [dict get $fact index]
    if {![dict exists $index $name]} {
        util::die "ssm: no node or voltage source '$name' in the circuit" SSM
    }
    set k [dict get $index $name]
    lassign [Vectors $fact $rhs] xr xi
    return [list [lindex $xr $k] [lindex $xi $k]]
}

# ssm::Vectors fact rhs -- {xr xi}: the solution's real and imaginary
#   parts, in the order of the unknowns (see solve_rhs for rhs).
proc ssm::Vectors {fact rhs} {
    set n [dict get $fact n]
    set index [dict get $fact index]
    set br [lrepeat $n 0.0]
    set bi $br
    dict for {name x} $rhs {
        if {$name eq "0"} { continue }
        if {![dict exists $index $name]} {
            util::die "ssm: no node or voltage source '$name' in the circuit" SSM
        }
        lassign [Complex $x "value of '$name'"] xr xi
        set k [dict get $index $name]
        lset br $k [expr {[lindex $br $k] + $xr}]
        lset bi $k [expr {[lindex $bi $k] + $xi}]
    }
    if {[dict get $fact mode] eq "fast"} {
        return [apply [dict get $fact sub] [dict get $fact v] $br $bi]
    }
    return [Substitute $fact $br $bi]
}

# ssm::adjoint fact name -- the solution of the transposed system Y^T x =
#   e(name) at the factor's frequency: x(k) is the transfer from unit
#   excitation k (a current injected into node k, or voltage source k at
#   1 V) to the value of name (a node's voltage or a source's branch
#   current). One solve gives what solve_rhs would need one solve per
#   excitation for (every device's noise to one output: the transfer of
#   {np -1 nn 1} is x(nn) - x(np)). Returns a dict unknown -> {re im},
#   "0" -> {0.0 0.0}.
proc ssm::adjoint {fact name} {
    set index [dict get $fact index]
    if {![dict exists $index $name]} {
        util::die "ssm: no node or voltage source '$name' in the circuit" SSM
    }
    set n [dict get $fact n]
    set br [lrepeat $n 0.0]
    set bi $br
    lset br [dict get $index $name] 1.0
    if {[dict get $fact mode] eq "fast"} {
        lassign [apply [dict get $fact tsub] [dict get $fact v] $br $bi] xr xi
    } else {
        lassign [Transposed $fact $br $bi] xr xi
    }
    set res [dict create 0 {0.0 0.0}]
    foreach nm [dict get $fact names] r $xr i $xi {
        dict set res $nm [list $r $i]
    }
    return $res
}

# ssm::Transposed fact br bi -- {xr xi}: the solution of (P^T L U)^T x = b
#   by the general routine's factor (see Substitute): forward through U^T,
#   back through L^T, then the row swaps undone in reverse order.
proc ssm::Transposed {fact br bi} {
    dict with fact {}
    for {set i 0} {$i < $n} {incr i} {
        set sr [lindex $br $i]; set si [lindex $bi $i]
        for {set j 0} {$j < $i} {incr j} {
            set ur [lindex $ar [expr {$j * $n + $i}]]; set ui [lindex $ai [expr {$j * $n + $i}]]
            if {$ur == 0.0 && $ui == 0.0} { continue }
            set yr [lindex $br $j]; set yi [lindex $bi $j]
            set sr [expr {$sr - ($ur * $yr - $ui * $yi)}]
            set si [expr {$si - ($ur * $yi + $ui * $yr)}]
        }
        set pr [lindex $inv [expr {2 * $i}]]
        set pv [lindex $inv [expr {2 * $i + 1}]]
        lset br $i [expr {$sr * $pr - $si * $pv}]
        lset bi $i [expr {$sr * $pv + $si * $pr}]
    }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sr [lindex $br $i]; set si [lindex $bi $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set lr [lindex $ar [expr {$j * $n + $i}]]; set li [lindex $ai [expr {$j * $n + $i}]]
            if {$lr == 0.0 && $li == 0.0} { continue }
            set yr [lindex $br $j]; set yi [lindex $bi $j]
            set sr [expr {$sr - ($lr * $yr - $li * $yi)}]
            set si [expr {$si - ($lr * $yi + $li * $yr)}]
        }
        lset br $i $sr
        lset bi $i $si
    }
    for {set k [expr {[llength $perm] - 1}]} {$k >= 0} {incr k -1} {
        set p [lindex $perm $k]
        if {$p != $k} {
            set t [lindex $br $k]; lset br $k [lindex $br $p]; lset br $p $t
            set t [lindex $bi $k]; lset bi $k [lindex $bi $p]; lset bi $p $t
        }
    }
    return [list $br $bi]
}

# ssm::Substitute fact br bi -- {xr xi}: the solution of LU x = P b.
proc ssm::Substitute {fact br bi} {
    dict with fact {}
    # Row swaps, in the order the factorization made them.
    set k 0
    foreach p $perm {
        if {$p != $k} {
            set t [lindex $br $k]; lset br $k [lindex $br $p]; lset br $p $t
            set t [lindex $bi $k]; lset bi $k [lindex $bi $p]; lset bi $p $t
        }
        incr k
    }
    # Forward: unit lower triangle.
    for {set i 1} {$i < $n} {incr i} {
        lassign [Less [lindex $br $i] [lindex $bi $i] $ar $ai $br $bi [expr {$i * $n}] 0 $i] sr si
        lset br $i $sr
        lset bi $i $si
    }
    # Backward: upper triangle, times the pivots' inverses.
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        lassign [Less [lindex $br $i] [lindex $bi $i] $ar $ai $br $bi [expr {$i * $n}] \
            [expr {$i + 1}] $n] sr si
        set pr [lindex $inv [expr {2 * $i}]]
        set pv [lindex $inv [expr {2 * $i + 1}]]
        lset br $i [expr {$sr * $pr - $si * $pv}]
        lset bi $i [expr {$sr * $pv + $si * $pr}]
    }
    return [list $br $bi]
}

# ssm::Less sr si ar ai br bi row from to -- {sr si} less the sum over
#   columns from..to-1 of the matrix entries at offset row times b.
proc ssm::Less {sr si ar ai br bi row from to} {
    for {set j $from} {$j < $to} {incr j} {
        set mr [lindex $ar [expr {$row + $j}]]
        set mi [lindex $ai [expr {$row + $j}]]
        if {$mr == 0.0 && $mi == 0.0} { continue }
        set yr [lindex $br $j]
        set yi [lindex $bi $j]
        set sr [expr {$sr - ($mr * $yr - $mi * $yi)}]
        set si [expr {$si - ($mr * $yi + $mi * $yr)}]
    }
    return [list $sr $si]
}

# ssm::Rhs ckt sources -- the solve_rhs dict of the circuit's sources with
#   their ac values, overridden by the dict sources (name -> ac); a name
#   that is no source is refused.
proc ssm::Rhs {ckt sources} {
    set src [dict get $ckt src]
    dict for {name x} $sources {
        if {![dict exists $src $name]} {
            set all [lsort [dict keys $src]]
            util::die "ssm: no source '$name' in the circuit (sources: [join $all {, }])" SSM
        }
        dict set src $name [lreplace [dict get $src $name] 2 2 \
            [Complex $x "ac of source '$name'"]]
    }
    set rhs {}
    dict for {name s} $src {
        lassign $s kind rows val
        if {$kind eq "v"} {
            dict set rhs $name $val
            continue
        }
        lassign $val xr xi
        lassign $rows np nn
        set names [dict get $ckt names]
        # SPICE: the current leaves np through the source and enters nn.
        foreach ix [list $np $nn] s {-1.0 1.0} {
            if {$ix < 0} { continue }
            set nd [lindex $names $ix]
            set old {0.0 0.0}
            if {[dict exists $rhs $nd]} { set old [dict get $rhs $nd] }
            dict set rhs $nd [list [expr {[lindex $old 0] + $s * $xr}] \
                [expr {[lindex $old 1] + $s * $xi}]]
        }
    }
    return $rhs
}

# ssm::solve ckt f_hz ?sources?
#   Solve a compiled circuit at f_hz. sources: a dict name -> ac overriding
#   the ac values of named v and i sources (the others keep theirs). Returns
#   the solution dict (node -> voltage {re im}, voltage source -> branch
#   current {re im}, "0" -> {0.0 0.0}).
proc ssm::solve {ckt f_hz {sources {}}} {
    return [solve_rhs [factor $ckt $f_hz] [Rhs $ckt $sources]]
}

# ssm::Only ckt source -- overrides setting source to 1 and every other to 0.
proc ssm::Only {ckt source} {
    set over {}
    foreach name [dict keys [dict get $ckt src]] { dict set over $name 0.0 }
    if {![dict exists $over $source]} {
        set all [lsort [dict keys $over]]
        util::die "ssm: no source '$source' in the circuit (sources: [join $all {, }])" SSM
    }
    dict set over $source 1.0
    return $over
}

# ssm::Get res name -- one value of a solution; an unknown name is refused.
proc ssm::Get {res name} {
    if {![dict exists $res $name]} {
        util::die "ssm: no node or voltage source '$name' in the circuit" SSM
    }
    return [dict get $res $name]
}

# ssm::transfer ckt f_hz source node
#   The complex transfer {re im} from a source (ac 1, every other source 0)
#   to the voltage of node, or to the branch current of a voltage source.
proc ssm::transfer {ckt f_hz source node} {
    return [Get [solve $ckt $f_hz [Only $ckt $source]] $node]
}

# ssm::noise_gain ckt f_hz np nn node
#   The transfer {re im} (V/A) from a unit current flowing from np through
#   an added source to nn (SPICE's I-source convention) to v(node): times a
#   device's noise current density, its contribution at node. For many
#   devices at one frequency, factor once and call ssm::solve_rhs with
#   {np -1 nn 1} for each.
proc ssm::noise_gain {ckt f_hz np nn node} {
    set rhs [dict create $np -1.0]
    dict set rhs $nn [expr {$nn eq $np ? 0.0 : 1.0}]
    return [Get [solve_rhs [factor $ckt $f_hz] $rhs] $node]
}

# ssm::loop_gain ckt vprobe iprobe f_hz
#   Loop gain T {re im} at f_hz by a Tian probe (Middlebrook's general
#   feedback theorem): vprobe is a voltage source inserted in the loop, its
#   np on the side that the loop drives into (b), its nn on the side that
#   drives it (a); iprobe is a current source injecting into b (its nn).
#   With vprobe at 1: Tv = -v(a)/v(b); with iprobe at 1: Ti = i/(1 - i),
#   i = i(vprobe); T = (Tv Ti - 1)/(Tv + Ti + 2). One factorization serves
#   both. Positive T at low frequency is negative feedback (phase margin =
#   180 + phase at |T| = 1). f_hz comes last so that
#   [list ssm::loop_gain $ckt vprobe iprobe] is a function for unity_of.
proc ssm::loop_gain {ckt vprobe iprobe f_hz} {
    variable probes
    # The two excitations, made once per circuit structure and probe pair.
    set key [list [dict get $ckt names] [dict get $ckt src] $vprobe $iprobe]
    if {![info exists probes($key)]} {
        foreach {s kind} [list $vprobe v $iprobe i] {
            if {![dict exists $ckt src $s] || [lindex [dict get $ckt src $s] 0] ne $kind} {
                util::die "ssm: loop_gain: '$s' is not a $kind source of the circuit" SSM
            }
        }
        lassign [dict get $ckt src $vprobe] - - - b a
        set probes($key) [list $a $b [Rhs $ckt [Only $ckt $vprobe]] [Rhs $ckt [Only $ckt $iprobe]]]
    }
    lassign $probes($key) a b rhsv rhsi
    set fact [factor $ckt $f_hz]
    lassign [Vectors $fact $rhsv] xr xi
    set index [dict get $fact index]
    set ka [dict get $index $a]; set kb [dict get $index $b]
    set tv [cdiv [list [expr {-[lindex $xr $ka]}] [expr {-[lindex $xi $ka]}]] \
        [list [lindex $xr $kb] [lindex $xi $kb]]]
    set i [solve_at $fact $rhsi $vprobe]
    set ti [cdiv $i [csub {1.0 0.0} $i]]
    return [cdiv [csub [cmul $tv $ti] {1.0 0.0}] [cadd [cadd $tv $ti] {2.0 0.0}]]
}

# ssm::sweep ckt fstart fstop points_per_decade source node
#   Transfer from source to node over a log sweep (SPICE's 'dec': fstart,
#   then points_per_decade per decade up to fstop). Returns a list of
#   {f_hz mag_db phase_deg}, the phase continuous from the first point.
proc ssm::sweep {ckt fstart fstop points_per_decade source node} {
    return [sweep_of [list ssm::Transfer_at $ckt $source $node] \
        $fstart $fstop $points_per_decade]
}

# ssm::Transfer_at ckt source node f_hz -- transfer with f last (a function).
proc ssm::Transfer_at {ckt source node f_hz} {
    return [transfer $ckt $f_hz $source $node]
}

# ssm::sweep_of fn fstart fstop points_per_decade
#   As ssm::sweep for any function: fn is a command prefix that, given
#   f_hz, returns a complex {re im}.
proc ssm::sweep_of {fn fstart fstop points_per_decade} {
    if {!($fstart > 0 && $fstop >= $fstart && $points_per_decade > 0)} {
        util::die "ssm: sweep needs 0 < fstart <= fstop and points per decade > 0" SSM
    }
    set out {}
    set last ""
    foreach f [Freqs $fstart $fstop $points_per_decade] {
        set z [{*}$fn $f]
        set last [Unwrap [phase_deg $z] $last]
        lappend out [list $f [db $z] $last]
    }
    return $out
}

# ssm::Freqs fstart fstop ppd -- the frequencies of a 'dec' sweep.
proc ssm::Freqs {fstart fstop ppd} {
    set m [expr {int(floor(log10($fstop / double($fstart)) * $ppd + 1e-9))}]
    set fs {}
    for {set k 0} {$k <= $m} {incr k} {
        lappend fs [expr {$fstart * pow(10.0, $k / double($ppd))}]
    }
    return $fs
}

# ssm::Unwrap ph prev -- ph (deg) plus the multiple of 360 nearest prev.
proc ssm::Unwrap {ph prev} {
    if {$prev eq ""} { return $ph }
    return [expr {$ph - 360.0 * round(($ph - $prev) / 360.0)}]
}

# ssm::unity ckt source node fmin fmax
#   Where |transfer(source -> node)| first crosses 1 between fmin and fmax
#   (Hz). Returns a dict f_hz, phase_deg (see ssm::unity_of).
proc ssm::unity {ckt source node fmin fmax} {
    return [unity_of [list ssm::Transfer_at $ckt $source $node] $fmin $fmax]
}

# ssm::unity_of fn fmin fmax
#   Where |fn(f)| first crosses 1 between fmin and fmax (Hz); fn is a
#   command prefix that, given f_hz, returns a complex {re im} (e.g.
#   [list ssm::loop_gain $ckt vprobe iprobe]). A scan at 10 points per
#   decade brackets the first crossing, regula falsi (Illinois) on log|fn|
#   against log f narrows it to 0.01 %. Returns a dict f_hz and phase_deg (continuous from fmin along
#   the scan, so a phase past -180 stays below -180). No crossing is
#   refused.
proc ssm::unity_of {fn fmin fmax} {
    set prev ""
    set ph ""
    foreach f [Freqs $fmin $fmax 10] {
        set z [{*}$fn $f]
        set above [expr {[mag $z] >= 1.0}]
        set ph [Unwrap [phase_deg $z] $ph]
        if {$prev ne "" && $above != [lindex $prev 1]} {
            # Regula falsi (Illinois) on log|fn| against log f: |fn| is
            # near a power of f there, so a few steps narrow the bracket.
            set ph0 [lindex $prev 2]
            set xa [expr {log([lindex $prev 0])}]; set ya [expr {log(max([lindex $prev 3], 1e-300))}]
            set xb [expr {log($f)}]; set yb [expr {log(max([mag $z], 1e-300))}]
            lassign [util::falsi [list apply {{fn x} {
                expr {log(max([ssm::mag [{*}$fn [expr {exp($x)}]]], 1e-300))}
            }} $fn] $xa $ya $xb $yb] xa ya xb yb
            set f [expr {exp($xa - $ya * ($xb - $xa) / (($yb - $ya) == 0 ? 1 : ($yb - $ya)))}]
            if {$xb == $xa} { set f [expr {exp($xa)}] }
            return [dict create f_hz $f phase_deg [Unwrap [phase_deg [{*}$fn $f]] $ph0]]
        }
        set prev [list $f $above $ph [mag $z]]
    }
    util::die "ssm: the magnitude does not cross 1 between [util::fmt $fmin] and [util::fmt $fmax] Hz" NOCROSS
}

# Complex helpers on {re im} lists.
# ssm::mag z -- |z|.
proc ssm::mag {z} {
    lassign $z r i
    return [expr {hypot($r, $i)}]
}

# ssm::db z -- 20 log10 |z|.
proc ssm::db {z} {
    return [expr {20.0 * log10([mag $z])}]
}

# ssm::phase_deg z -- arg z in degrees, (-180, 180].
proc ssm::phase_deg {z} {
    variable pi
    lassign $z r i
    return [expr {atan2($i, $r) * 180.0 / $pi}]
}

# ssm::cadd a b, ssm::csub a b, ssm::cmul a b, ssm::cdiv a b -- a+b, a-b,
#   a*b, a/b.
proc ssm::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc ssm::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc ssm::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ssm::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
