* A deliberate test fault (tests/figgates.test): the monitor's dip control script as it was at b0496ae, its presets reaching results.txt.
* bod_tb-dip: power-up to the nominal supply, then a 1 us dip to 100 mV
* below @TRIPF@ V, 20 us there, and back. Delay from vdd crossing @TRIPF@ V
* to out below vdd/2 (never: 1 s); out after the dip (release).
.control
tran 20n 300u
* The point the kept run started from (its first time point), checked by
* the tool (tcl/oppoint.tcl).
* adpole:oppoint tran
let d = v(out) - 0.5*v(vdd)
let tvf = 0
let tof = 1
meas tran tvf when v(vdd)=@TRIPF@ fall=1 from=150u
meas tran tof when d=0 fall=1 from=150u
let dl = tof - tvf
echo delay_s $&dl > results.txt
meas tran oend find v(out) at=295u
echo out_after_v $&oend >> results.txt
wrdata dip.dat v(vdd) v(out)
echo adpole_done > done.flag
.endc
