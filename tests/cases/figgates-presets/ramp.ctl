* A deliberate test fault (tests/figgates.test): the monitor's ramp control script as it was at b0496ae, its presets reaching results.txt.
* bod_tb-ramp: power-up from 0 V to @VMAX@ V, then slow ramps (the spec's
* t_slow) down to vdd_low (from @TDOWN@ s) and back (from @TUP@ s). out
* crosses vdd/2: falling trip (first fall after power-up), rising trip
* (first rise on the way back up).
* Supply current averaged in the good state (at @VMAX@ V) and in
* the brown-out state (at vdd_low); out levels there; the largest out before
* vdd reaches @TRIPF@ V on the way up.
.control
tran 0.5u @TSTOP@
* The point the kept run started from (its first time point), checked by
* the tool (tcl/oppoint.tcl).
* adpole:oppoint tran
let d = v(out) - 0.5*v(vdd)
let tf = 0
let tr = 0
let vf = 0
let vr = 10
meas tran tf when d=0 fall=1 from=@TDOWN@
meas tran tr when d=0 rise=1 from=@TUP@
if tf > 0
  meas tran vf find v(vdd) at=tf
end
if tr > 0
  meas tran vr find v(vdd) at=tr
end
let hy = vr - vf
echo trip_fall_v $&vf > results.txt
echo trip_rise_v $&vr >> results.txt
echo hyst_v $&hy >> results.txt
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
