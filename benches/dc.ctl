* opamp_tb-dc: output swing and input common-mode range.
* xout: inp at vcm, inn = v(out) - vsh (ideal level shift), so the loop
* sets v(out) = vcm + vsh with the inputs held at vcm: sweeping vsh walks
* the output to each rail. The swing ends where the input error
* e = v(inp) - v(inn) has moved @ELIM@ V from its value at 0.9 V (the
* amplifier has lost most of its gain there).
* xin: inn = v(in2) + v(out) - 0.9, so v(out) stays at 0.9 V while vin2
* walks the input common mode. The range ends below where the input
* error has moved @ELIM@ V from its value at vcm, above where xin's own
* supply current (vvddi) has fallen by 10 % of the tail current: M7 and M6
* hold still (out_i stays at 0.9 V), so that is the tail leaving saturation.
* No device is probed by name, so the extracted netlist runs the same bench.
* Each sweep starts in the middle and goes out; the sweeps are written to
* sw_lo.dat, sw_hi.dat, ic_lo.dat, ic_hi.dat (x, measure) and the tool
* finds the first crossing (ngspice's meas misreads descending sweeps).
.control
option reltol=1e-6 vntol=1e-12 abstol=1e-15
dc vsh @SHMID@ @SHLO@ -0.005
let verr = v(inp) - v(inn_o)
wrdata sw_lo.dat v(out_o) verr
dc vsh @SHMID@ @SHHI@ 0.005
let verr = v(inp) - v(inn_o)
wrdata sw_hi.dat v(out_o) verr
dc vin2 @VCM@ -0.4 -0.005
let ei = v(in2) - v(inn_i)
wrdata ic_lo.dat v(in2) ei
dc vin2 @VCM@ 1.2 0.005
let it = -i(vvddi)
wrdata ic_hi.dat v(in2) it
echo elim @ELIM@ > results.txt
echo adpole_done > done.flag
.endc
