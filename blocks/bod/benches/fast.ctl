* bod_tb-fast: power-up, then a fast ramp (the spec's t_fast) from @VMAX@ V
* down to vdd_low, 29 us there, and a fast ramp back (ending at @TUPEND@ s). Delay: from vdd crossing @TRIPF@ V
* (falling) to out below vdd/2; release: from vdd crossing @TRIPR@ V
* (rising, on the way back) to out above vdd/2. Where a crossing never
* happens, the figure that needs it is the token no_event (tcl/bench.tcl),
* a failed measurement that fails its row; tvf, tof, tvr and tor are
* preset only to tell whether meas set them (a set one lies after the
* power-up).
.control
tran 20n @TSTOP@
* The point the kept run started from (its first time point), checked by
* the tool (tcl/oppoint.tcl).
* adpole:oppoint tran
let d = v(out) - 0.5*v(vdd)
let tvf = 0
let tof = 0
let tvr = 0
let tor = 0
meas tran tvf when v(vdd)=@TRIPF@ fall=1
meas tran tof when d=0 fall=1 from=@TFROM@
meas tran tvr when v(vdd)=@TRIPR@ rise=1 from=@TFROM@
meas tran tor when d=0 rise=1 from=@TUPEND@
if tvf > 0 & tof > 0
  let dl = tof - tvf
  echo delay_s $&dl > results.txt
else
  echo delay_s no_event > results.txt
end
if tvr > 0 & tor > 0
  let rl = tor - tvr
  echo release_s $&rl >> results.txt
else
  echo release_s no_event >> results.txt
end
wrdata fast.dat v(vdd) v(out)
echo adpole_done > done.flag
.endc
