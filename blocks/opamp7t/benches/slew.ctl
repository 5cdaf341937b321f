* opamp7t_tb-slew: the unity-gain follower (inn tied to out) driving CL, as
* the brief judges the op amp; inp steps from @VOLO@ V to @VOHI@ V and back.
* Slew between 20 % and 80 % of the step on each edge; each edge's peak
* dV/dt beside it.
.control
tran @TSTEP@ @TSTOP@
let vl = @VOLO@
let vh = @VOHI@
let v20 = vl + 0.2*(vh - vl)
let v80 = vl + 0.8*(vh - vl)
* Each edge's crossings after its own input edge (a ringing rise can fall
* back through v80 before the falling edge).
meas tran tr20 when v(out)=v20 rise=1 from=@TEDGE1@
meas tran tr80 when v(out)=v80 rise=1 from=@TEDGE1@
meas tran tf80 when v(out)=v80 fall=1 from=@TEDGE2@
meas tran tf20 when v(out)=v20 fall=1 from=@TEDGE2@
let sr_rise = 0.6*(vh - vl)/(tr80 - tr20)
let sr_fall = 0.6*(vh - vl)/(tf20 - tf80)
echo slew_rise_vps $&sr_rise > results.txt
echo slew_fall_vps $&sr_fall >> results.txt
* The steepest dV/dt of each edge between its 20 % and 80 % crossings: the
* input edge itself couples through the pair's gate capacitance into the
* output (22 mV in 1 ns at tt, 37 V/us), which is no slew.
let dvdt = deriv(v(out))
meas tran pk_r max dvdt from=tr20 to=tr80
meas tran pk_f min dvdt from=tf80 to=tf20
let pkr = pk_r
let pkf = -pk_f
echo slew_rise_peak_vps $&pkr >> results.txt
echo slew_fall_peak_vps $&pkf >> results.txt
wrdata slew.dat v(out) v(inp)
echo adpole_done > done.flag
.endc
