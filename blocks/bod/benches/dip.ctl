* bod_tb-dip: power-up to the nominal supply, then a 1 us dip to 100 mV
* below @TRIPF@ V, 20 us there, and back. Delay from vdd crossing @TRIPF@ V
* to out below vdd/2; out after the dip (release). Where either crossing
* never happens the delay is the token no_event (tcl/bench.tcl), a failed
* measurement that fails its row; tvf and tof are preset only to tell
* whether meas set them (a set one lies after 150 us).
.control
tran 20n 300u
* The point the kept run started from (its first time point), checked by
* the tool (tcl/oppoint.tcl).
* adpole:oppoint tran
let d = v(out) - 0.5*v(vdd)
let tvf = 0
let tof = 0
meas tran tvf when v(vdd)=@TRIPF@ fall=1 from=150u
meas tran tof when d=0 fall=1 from=150u
if tvf > 0 & tof > 0
  let dl = tof - tvf
  echo delay_s $&dl > results.txt
else
  echo delay_s no_event > results.txt
end
meas tran oend find v(out) at=295u
echo out_after_v $&oend >> results.txt
wrdata dip.dat v(vdd) v(out)
echo adpole_done > done.flag
.endc
