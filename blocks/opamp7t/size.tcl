# size.tcl -- sizing of the PMOS-input Miller-compensated two-stage (7T)
# op amp, after the EE 435 lecture on two-stage op amp design.
#
# Devices (the lecture's names): M1/M2 PMOS input pair, M3/M4 NMOS mirror
# load, M5 NMOS common-source driver, M6 PMOS current source of the second
# stage, M8 PMOS tail, M7 PMOS bias diode fed by the ibias pin, Cc Miller
# capacitor (cap_mim_m3_1), Rz optional nulling resistor (res_xhigh_po).
#
# The files of this folder, by concern (each sourced here):
#   equations.tcl  the lecture's equations, plain procs in SI units
#   procedure.tcl  opamp7t::size: the rows' goals, the rounds, the verdict
#   designer.tcl   the designer's procedure at the worst condition
#   space.tcl      the free variables, their ranges, a point realized as sizes
#   model.tcl      the full model and opamp7t::predict
#   large.tcl      the large-signal model (slew and step benches in time)
#   refusal.tcl    what a refusal says

namespace eval opamp7t {
    namespace export a0 p1 p2 p2_full gb zero rz_for pm noise_thermal \
        noise_flicker flicker_terms flicker_at noise_integrated offset_sigma slew gm1_for_noise \
        size predict
    variable pi [expr {acos(-1)}]
    # Choice sets solved (TryNew) in this process: a refusal names how
    # many one sizing tried.
    variable solved 0
}

apply {{dir} {
    foreach f {equations procedure designer space model large bounds refusal} { uplevel #0 [list source [file join $dir $f.tcl]] }
}} [file dirname [info script]]
