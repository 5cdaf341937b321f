* opamp7t_tb-slew: the unity-gain follower (inn tied to out) driving CL, as
* the brief judges the op amp; inp steps from @VOLO@ V to @VOHI@ V and back.
* Slew between 20 % and 80 % of the step on each edge; each edge's peak
* dV/dt beside it. An edge whose output never crosses 20 % or 80 % writes
* the token no_event for its figures (tcl/bench.tcl), a failed measurement
* that fails the row; tr20, tr80, tf80 and tf20 are preset only to tell
* whether meas set them (a set one lies after its input edge).
.control
tran @TSTEP@ @TSTOP@
* A false operating point. ngspice's gmin stepping can settle the
* amplifier on a solution that is none (hs1m's design of a2763e6 at tt
* -40 C 1.8 V, before the follower's output hint of opamp7t::prelude: the
* tail at 2.8 V, n2 at 3.9 V, Rz's inner nodes at -4.9e15 V, 45 mA from
* the supply, the output at 7 mV under an input at 0.15 V); the run then
* stopped at 2.5 ps ('timestep too small' at M5's body). Where the run
* stops short, or starts with the output more than @OPTOL@ V off @VOLO@ V
* (offsets are millivolts), the bench says so in the log (adpole_retry)
* and runs again from an operating point found by source stepping
* (option gminsteps=0), which found the true point there; a second stop
* is an error.
let tend = time[length(time)-1]
let vout0 = v(out)[0]
if tend lt 0.999999 * @TSTOP@ | abs(vout0 - @VOLO@) gt @OPTOL@
  echo adpole_retry: slew bench stopped at $&tend s or started off (output $&vout0 V): a false operating point solved again by source stepping
  option gminsteps=0
  tran @TSTEP@ @TSTOP@
  let tend = time[length(time)-1]
  if tend lt 0.999999 * @TSTOP@
    echo Error: slew bench: the run stopped again at $&tend s
  end
end
* The point the kept run started from (its first time point), checked by
* the tool (tcl/oppoint.tcl).
* adpole:oppoint tran
let vl = @VOLO@
let vh = @VOHI@
let v20 = vl + 0.2*(vh - vl)
let v80 = vl + 0.8*(vh - vl)
* Each edge's crossings after its own input edge (a ringing rise can fall
* back through v80 before the falling edge).
let tr20 = 0
let tr80 = 0
let tf80 = 0
let tf20 = 0
meas tran tr20 when v(out)=v20 rise=1 from=@TEDGE1@
meas tran tr80 when v(out)=v80 rise=1 from=@TEDGE1@
meas tran tf80 when v(out)=v80 fall=1 from=@TEDGE2@
meas tran tf20 when v(out)=v20 fall=1 from=@TEDGE2@
if tr20 > 0 & tr80 > 0
  let sr_rise = 0.6*(vh - vl)/(tr80 - tr20)
  echo slew_rise_vps $&sr_rise > results.txt
else
  echo slew_rise_vps no_event > results.txt
end
if tf80 > 0 & tf20 > 0
  let sr_fall = 0.6*(vh - vl)/(tf20 - tf80)
  echo slew_fall_vps $&sr_fall >> results.txt
else
  echo slew_fall_vps no_event >> results.txt
end
* The steepest dV/dt of each edge between its 20 % and 80 % crossings: the
* input edge itself couples through the pair's gate capacitance into the
* output (22 mV in 1 ns at tt, 37 V/us), which is no slew.
let dvdt = deriv(v(out))
if tr20 > 0 & tr80 > 0
  meas tran pk_r max dvdt from=tr20 to=tr80
  let pkr = pk_r
  echo slew_rise_peak_vps $&pkr >> results.txt
else
  echo slew_rise_peak_vps no_event >> results.txt
end
if tf80 > 0 & tf20 > 0
  meas tran pk_f min dvdt from=tf80 to=tf20
  let pkf = -pk_f
  echo slew_fall_peak_vps $&pkf >> results.txt
else
  echo slew_fall_peak_vps no_event >> results.txt
end
wrdata slew.dat v(out) v(inp)
echo adpole_done > done.flag
.endc
