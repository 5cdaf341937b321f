# bench/ssm.tcl -- wall time of the small-signal solver on the 8-node
# amplifier of tests/ssm.test (tests/cases/ssm/amp.tcl): one solve at one
# frequency, its factoring, and a solve of a factored matrix for another
# right-hand side, each the mean of 500 (the sizing solves such a circuit
# many times; the aim is well under 1 ms a solve). Prints the times; judges
# none (make test judges counts, never seconds).
set top [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $top tcl]
package require adpole
source [file join $top tests cases ssm amp.tcl]
set ampc [ssm::compile $amp]
ssm::solve $ampc 1e6
set us [lindex [time {ssm::solve $ampc 1e6} 500] 0]
set f1 [lindex [time {ssm::factor $ampc 1e6} 500] 0]
set fact [ssm::factor $ampc 1e6]
set s1 [lindex [time {ssm::solve_rhs $fact {n1 -1 tail 1}} 500] 0]
puts [format "bench ssm: 8-node amp at 1 MHz: solve %.0f us, factor %.0f us, solve_rhs %.0f us (mean of 500, one core)" $us $f1 $s1]
