* bod_tb-ramp: power-up from 0 V to @VMAX@ V, then slow ramps (the spec's
* t_slow) down to vdd_low (from @TDOWN@ s) and back (from @TUP@ s). out
* crosses vdd/2: falling trip (first fall after power-up), rising trip
* (first rise on the way back up).
* Supply current averaged in the good state (at @VMAX@ V) and in
* the brown-out state (at vdd_low); out levels there; the largest out before
* vdd reaches @TRIPF@ V on the way up.
* A trip that never happens (out never crosses vdd/2 after the ramp's
* start) writes the token no_event for its trip and for the hysteresis,
* which needs both (tcl/bench.tcl): a failed measurement that fails their
* rows. tf and tr are preset only to tell whether meas set them (a set
* one lies after @TDOWN@ s, @TUP@ s); no preset reaches results.txt.
.control
tran 0.5u @TSTOP@
* The point the kept run started from (its first time point), checked by
* the tool (tcl/oppoint.tcl).
* adpole:oppoint tran
let d = v(out) - 0.5*v(vdd)
let tf = 0
let tr = 0
meas tran tf when d=0 fall=1 from=@TDOWN@
meas tran tr when d=0 rise=1 from=@TUP@
if tf > 0
  meas tran vf find v(vdd) at=tf
  echo trip_fall_v $&vf > results.txt
else
  echo trip_fall_v no_event > results.txt
end
if tr > 0
  meas tran vr find v(vdd) at=tr
  echo trip_rise_v $&vr >> results.txt
else
  echo trip_rise_v no_event >> results.txt
end
if tf > 0 & tr > 0
  let hy = vr - vf
  echo hyst_v $&hy >> results.txt
else
  echo hyst_v no_event >> results.txt
end
meas tran ig avg i(vvdd) from=@TGA@ to=@TGB@
meas tran ib avg i(vvdd) from=@TBA@ to=@TBB@
let idd = max(-ig, -ib)
echo idd_a $&idd >> results.txt
meas tran ol find v(out) at=@TLOW@
meas tran oh find v(out) at=@THIGH@
let ohd = @VMAX@ - oh
echo out_low_v $&ol >> results.txt
echo out_high_v $&ohd >> results.txt
meas tran pmax max v(out) from=0 to=@TPU@
echo powerup_max_v $&pmax >> results.txt
wrdata ramp.dat v(vdd) v(out)
echo adpole_done > done.flag
.endc
