* opamp7t_tb-step: inverting gain -1 (rin = rf, and cin = cf beside them:
* the spec's step_rdc and step_cf), inputs at vcm, CL on the output; vin
* steps so that v(out) goes from @VOLO@ V to @VOHI@ V and back. Slew between
* 20 % and 80 % of the step; settling to @TOL@ of the step from the input
* edge. A figure whose crossing never happens (the output never reaches
* 20 % or 80 %, or never enters the band) is the token no_event
* (tcl/bench.tcl), a failed measurement that fails its row; tr20, tr80,
* tf80, tf20, tsr and tsf are preset only to tell whether meas set them (a
* set one lies after its input edge).
.control
tran @TSTEP@ @TSTOP@
* A false operating point. ngspice's gmin stepping can settle the
* amplifier on a solution that is none (the slew bench's follower with
* hs1m's design of a2763e6 at tt -40 C 1.8 V, before its output hint of
* opamp7t::prelude, which this inverting stage does not get: the tail at
* 2.8 V, n2 at 3.9 V, Rz's inner nodes at -4.9e15 V, 45 mA from the
* supply, the output at 7 mV under an input at 0.15 V; the run stopped at
* 2.5 ps, 'timestep too small' at M5's body). Where the run
* stops short, or starts with the output more than @OPTOL@ V off @VOLO@ V
* (offsets are millivolts), the bench says so in the log (adpole_retry)
* and runs again from an operating point found by source stepping
* (option gminsteps=0), which found the true point there; a second stop
* is an error.
let tend = time[length(time)-1]
let vout0 = v(out)[0]
if tend lt 0.999999 * @TSTOP@ | abs(vout0 - @VOLO@) gt @OPTOL@
  echo adpole_retry: step bench stopped at $&tend s or started off (output $&vout0 V): a false operating point solved again by source stepping
  option gminsteps=0
  tran @TSTEP@ @TSTOP@
  let tend = time[length(time)-1]
  if tend lt 0.999999 * @TSTOP@
    echo Error: step bench: the run stopped again at $&tend s
  end
end
* The point the kept run started from (its first time point), checked by
* the tool (tcl/oppoint.tcl).
* adpole:oppoint tran
let vl = @VOLO@
let vh = @VOHI@
let v20 = vl + 0.2*(vh - vl)
let v80 = vl + 0.8*(vh - vl)
* Each edge's crossings after its own input edge: a ringing rise can
* fall back through v80 before the falling edge (40 % overshoot did, and
* the falling slew read 0.3 V/us).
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
let band = @TOL@*(vh - vl)
meas tran vfin_r find v(out) at=@TMIDM@
meas tran vfin_f find v(out) at=@TENDM@
let er = abs(v(out) - vfin_r)
let tsr = 0
meas tran tsr when er=band fall=last from=@TEDGE1@ to=@TMIDM@
let ef = abs(v(out) - vfin_f)
let tsf = 0
meas tran tsf when ef=band fall=last from=@TEDGE2@ to=@TENDM@
if tsr > 0
  let ts_r = tsr - @TEDGE1@
  echo settle_rise_s $&ts_r >> results.txt
else
  echo settle_rise_s no_event >> results.txt
end
if tsf > 0
  let ts_f = tsf - @TEDGE2@
  echo settle_fall_s $&ts_f >> results.txt
else
  echo settle_fall_s no_event >> results.txt
end
meas tran vmax max v(out) from=@TEDGE1@ to=@TMIDM@
let ov = (vmax - vfin_r)/(vh - vl)
echo overshoot $&ov >> results.txt
wrdata step.dat v(out) v(vin)
echo adpole_done > done.flag
.endc
