* A deliberate test fault (tests/figgates.test): the monitor's mc control script as it was at b0496ae, its presets reaching results.txt.
* bod_tb-mc: @N@ copies on the mismatch library share one slow ramp down
* (from the nominal supply to vdd_low): each copy's falling trip is vdd
* where its out crosses vdd/2 (0 V if it never does). Mean, sigma and the
* largest distance from @TRIPF@ V. The ramp is linear, so the trip is read
* off the crossing time.
* Gear integration: under the default trapezoidal rule one copy of the
* monitor re-sized with both resistor heads counted (fs 125 C) left its ref
* node at -5.16 kV from the power-up on, a false solution of the kit's
* xhigh_po model, whose voltage coefficients turn its resistance negative
* at kilovolts; the copy never tripped. With method=gear every copy trips
* (ngspice 45 on that deck).
.control
option method=gear
tran 1u 1.2m
* The point the kept run started from (its first time point), checked by
* the tool (tcl/oppoint.tcl).
* adpole:oppoint tran
* vector() counts 0, 1, 2...: zeroed, so a copy that never trips reads 0 V.
let tr = vector(@N@) * 0
@COLLECT@
let m = mean(tr)
let s = sqrt(mean((tr-m)^2)*@N@/(@N@-1))
let w = vecmax(abs(tr - @TRIPF@))
echo trip_mean_v $&m > results.txt
echo trip_sigma_v $&s >> results.txt
echo trip_worst_v $&w >> results.txt
echo * falling trips (V), one per copy > mc.dat
let k = 0
while k < @N@
  let x = tr[k]
  echo $&x >> mc.dat
  let k = k + 1
end
echo adpole_done > done.flag
.endc
