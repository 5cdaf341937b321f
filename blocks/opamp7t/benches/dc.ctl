* opamp7t_tb-dc: output swing and input common-mode range.
* xout: inp at vcm, inn = v(out) - vsh (ideal level shift), so the loop
* sets v(out) = vcm + vsh with the inputs held at vcm: sweeping vsh walks
* the output to each rail. The swing ends where the input error
* e = v(inp) - v(inn) has moved @ELIM@ V from its value at 0.9 V (the
* amplifier has lost most of its gain there).
* xin: inn = v(in2) + v(out) - 0.9, so v(out) stays at 0.9 V while vin2
* walks the input common mode. The range ends below where the input
* error has moved @ELIM@ V from its value at vcm, above where xin's own
* supply current (vvddi) has fallen by @IDROP@ A (10 % of the tail
* current) from its value at @ICREF@ V (the spec's icmr_ref, low in the
* range, where the tail has its largest VSD and conducts): M7 and M6 hold
* still (out_i stays at 0.9 V), so that is the tail leaving saturation. Not
* from its value at vcm: where the tail is already starved there, the top
* read high (sf -40 C 1.62 V: issue 45's design of c674493 read 0.425 V
* from vcm, its window 0.280 V from 0.2 V; the committed one 0.418 and
* 0.369 V). The top is walked up from @ICREF@ V, so a top under vcm is
* found; xin's input error at the reference is written beside it, and the
* tool refuses a reference outside the range (under its bottom).
* No device is probed by name, so the extracted netlist runs the same bench.
*
* Speed. The kit needs ngspice's HSPICE compatibility (ngbehavior=hsa),
* and in that mode a DC sweep solves every point from scratch (a full
* operating point: junction initialisation, then gmin stepping, some 380
* Newton iterations here) instead of starting from the previous point. Each
* point costs as much as an 'op', and in proportion to the number of
* devices: the extraction has one device per finger (86 against 12), hence
* its sweeps ran six times longer. So the bench brackets each crossing
* with a transient ramp, where every time point starts from the last one,
* and measures it with a DC sweep only over a window around the bracket:
*   1. quasi-static ramps of vsh and vin2 over @TRAMP@ s, down then up
*      (both amplifiers at once; they are separate circuits), each measure
*      held against its value at the start (the operating point at the
*      middle, as in the DC pass; vin2's ramp up starts at @ICREF@ V, its
*      supply current's reference). The loop follows a ramp with an error of
*      slope / (2 pi GB), some 6 uV against the 200 uV criterion, which
*      moves a crossing by well under a millivolt where the error grows
*      fast. A ramp that never crosses puts its window at the end.
*   2. DC: the reference at the middle (op), xin's at @ICREF@ V (op), then a sweep of @FSTEP@ V steps
*      from twice @WIN@ V inside each bracket to twice @WIN@ V beyond it
*      (clipped at the sweep's end; the top's window an op a point, each
*      checked, see below): near the rail the ramp's output lags
*      its DC value and the DC crossing can lie 10 mV or more from the
*      bracket, either way (a 10 pF design's swing top 10.5 mV beyond at
*      tt -40 C, a 1 mA design's input range top before it at tt -40 C,
*      where windows of @WIN@ V missed). The tool finds the crossing in these sweeps
*      (ngspice's meas misreads descending sweeps); a crossing outside a
*      window is an error, not a figure.
* A false operating point. ngspice's gmin stepping can settle both
* amplifiers on a solution that is none (cl5p's design of a2763e6 at tt
* 125 C 1.8 V: the tails at 3.2 and 1.2 V, n2 at 4.3 and -1.9 V, Rz's
* inner nodes at 3e15 V, 20 mA from the supply, input errors of 0.88 and
* -0.90 V); each ramp then stopped at its first step ('timestep too
* small', trouble with xin.n2), and a sweep from there measures nothing.
* An amplifier in its loop at the middle holds its inputs within its
* offset, millivolts: where a ramp stops short, or starts with an input
* error past @OPTOL@ V, the bench says so in the log (adpole_retry) and
* solves it again from source stepping instead (option gminsteps=0),
* which found the true point there (input errors 0.15 mV; the figures
* within 0.4 mV of the model's). The middle's operating point (pass 2) is
* held to the same test; one still past it is an error. The sweeps keep
* ngspice's dynamic gmin stepping (gminsteps=1, its default): within a DC
* sweep, source stepping solves the circuit at the swept source's own DC
* value (an input range's window read the middle's supply current at
* every point past 0.36 V), a point that looks inside wherever it lies.
* Tolerances, from the 0.2 mV criterion: reltol 1e-6 puts each input node
* within 0.4 uV (0.2 % of it), vntol 1e-9 V is far below, abstol 1e-12 A
* is 1e-7 of the supply-current step. The ramps run at the same tolerances
* (10 % more iterations than at reltol 1e-4): at 1e-4 their starting point
* was 13 uV off the DC one (ss 125 C 1.62 V), which moved a bracket 13 mV.
.control
option reltol=1e-6 vntol=1e-9 abstol=1e-12
* ---- pass 1: ramps down (swing low, input range low)
alter @vsh[pwl] = [ 0 @SHMID@ @TRAMP@ @SHLO@ ]
alter @vin2[pwl] = [ 0 @VCM@ @TRAMP@ @ICLO@ ]
tran @TSTEP@ @TRAMP@
let eo = v(inp) - v(inn_o)
let ei = v(in2) - v(inn_i)
meas tran eo0 find eo at=0
meas tran ei0 find ei at=0
let tend = time[length(time)-1]
if tend lt 0.999999 * @TRAMP@ | abs(eo0) gt @OPTOL@ | abs(ei0) gt @OPTOL@
  echo adpole_retry: dc ramps down stopped at $&tend s or started off (input errors $&eo0 and $&ei0 V): a false operating point, solved again by source stepping
  option gminsteps=0
  tran @TSTEP@ @TRAMP@
  option gminsteps=1
  let eo = v(inp) - v(inn_o)
  let ei = v(in2) - v(inn_i)
  meas tran eo0 find eo at=0
  meas tran ei0 find ei at=0
  let tend = time[length(time)-1]
  if tend lt 0.999999 * @TRAMP@
    echo Error: dc bench: the ramps down stopped again at $&tend s
  end
end
let deo = abs(eo - eo0)
let dei = abs(ei - ei0)
let t1 = @TRAMP@
let t2 = @TRAMP@
meas tran t1 when deo=@ELIM@ cross=1
meas tran t2 when dei=@ELIM@ cross=1
let c1 = @SHMID@ + (@SHLO@ - @SHMID@) * t1 / @TRAMP@
let c2 = @VCM@ + (@ICLO@ - @VCM@) * t2 / @TRAMP@
let a1 = min(c1 + 2*@WIN@, @SHMID@)
let b1 = max(c1 - 2*@WIN@, @SHLO@)
let a2 = min(c2 + 2*@WIN@, @VCM@)
let b2 = max(c2 - 2*@WIN@, @ICLO@)
set sw_lo_a = $&a1
set sw_lo_b = $&b1
set ic_lo_a = $&a2
set ic_lo_b = $&b2
* ---- pass 1: ramps up (swing high, input range high: vin2 from icmr_ref)
alter @vsh[pwl] = [ 0 @SHMID@ @TRAMP@ @SHHI@ ]
alter @vin2[pwl] = [ 0 @ICREF@ @TRAMP@ @ICHI@ ]
tran @TSTEP@ @TRAMP@
let eo = v(inp) - v(inn_o)
let it = -i(vvddi)
let ei = v(in2) - v(inn_i)
meas tran eo0 find eo at=0
meas tran it0 find it at=0
meas tran ei0 find ei at=0
let tend = time[length(time)-1]
if tend lt 0.999999 * @TRAMP@ | abs(eo0) gt @OPTOL@ | abs(ei0) gt @OPTOL@
  echo adpole_retry: dc ramps up stopped at $&tend s or started off (input errors $&eo0 and $&ei0 V): a false operating point, solved again by source stepping
  option gminsteps=0
  tran @TSTEP@ @TRAMP@
  option gminsteps=1
  let eo = v(inp) - v(inn_o)
  let it = -i(vvddi)
  meas tran eo0 find eo at=0
  meas tran it0 find it at=0
  let tend = time[length(time)-1]
  if tend lt 0.999999 * @TRAMP@
    echo Error: dc bench: the ramps up stopped again at $&tend s
  end
end
let deo = abs(eo - eo0)
let dit = it0 - it
let t1 = @TRAMP@
let t2 = @TRAMP@
meas tran t1 when deo=@ELIM@ cross=1
meas tran t2 when dit=@IDROP@ cross=1
let c1 = @SHMID@ + (@SHHI@ - @SHMID@) * t1 / @TRAMP@
let c2 = @ICREF@ + (@ICHI@ - @ICREF@) * t2 / @TRAMP@
let a1 = max(c1 - 2*@WIN@, @SHMID@)
let b1 = min(c1 + 2*@WIN@, @SHHI@)
let a2 = max(c2 - 2*@WIN@, @ICREF@)
let b2 = min(c2 + 2*@WIN@, @ICHI@)
set sw_hi_a = $&a1
set sw_hi_b = $&b1
set ic_hi_a = $&a2
set ic_hi_b = $&b2
* ---- pass 2: DC at the middle, then the four windows
* An op solved by source stepping takes vin2 at its pwl's first value, not
* at its dc value (seen at fs 27 C 1.98 V: a point of the top's window
* solved again so read the supply current at 0.2 V, the ramp up's start):
* each op below sets both.
alter @vin2[pwl] = [ 0 @VCM@ @TRAMP@ @VCM@ ]
op
let eo = v(inp) - v(inn_o)
let ei = v(in2) - v(inn_i)
if abs(eo) gt @OPTOL@ | abs(ei) gt @OPTOL@
  echo adpole_retry: dc operating point at the middle off (input errors $&eo and $&ei V): solved again by source stepping
  option gminsteps=0
  op
  option gminsteps=1
  let eo = v(inp) - v(inn_o)
  let ei = v(in2) - v(inn_i)
  if abs(eo) gt @OPTOL@ | abs(ei) gt @OPTOL@
    echo Error: dc bench: a false operating point at the middle (input errors $&eo and $&ei V past @OPTOL@ V)
  end
end
* The middle's operating point, the reference of the figures, checked by
* the tool (tcl/oppoint.tcl).
* adpole:oppoint op
echo ref_sw $&eo > results.txt
echo ref_ic $&ei >> results.txt
* xin at icmr_ref: the reference supply current of the input range's top.
alter @vin2[dc] = @ICREF@
alter @vin2[pwl] = [ 0 @ICREF@ @TRAMP@ @ICREF@ ]
op
let ei = v(in2) - v(inn_i)
if abs(ei) gt @OPTOL@
  echo adpole_retry: dc operating point at icmr_ref off (input error $&ei V): solved again by source stepping
  option gminsteps=0
  op
  option gminsteps=1
  let ei = v(in2) - v(inn_i)
  if abs(ei) gt @OPTOL@
    echo Error: dc bench: a false operating point at icmr_ref (input error $&ei V past @OPTOL@ V)
  end
end
let it = -i(vvddi)
alter @vin2[dc] = @VCM@
alter @vin2[pwl] = [ 0 @VCM@ @TRAMP@ @VCM@ ]
echo icmr_ref @ICREF@ >> results.txt
echo ref_ic_at_ref $&ei >> results.txt
echo ref_it $&it >> results.txt
echo elim @ELIM@ >> results.txt
echo idrop @IDROP@ >> results.txt
echo end_sw_lo @SHLO@ >> results.txt
echo end_sw_hi @SHHI@ >> results.txt
echo end_ic_lo @ICLO@ >> results.txt
echo end_ic_hi @ICHI@ >> results.txt
dc vsh $sw_lo_a $sw_lo_b -@FSTEP@
let eo = v(inp) - v(inn_o)
wrdata sw_lo.dat v(out_o) eo
dc vsh $sw_hi_a $sw_hi_b @FSTEP@
let eo = v(inp) - v(inn_o)
wrdata sw_hi.dat v(out_o) eo
dc vin2 $ic_lo_a $ic_lo_b -@FSTEP@
let ei = v(in2) - v(inn_i)
wrdata ic_lo.dat v(in2) ei
* The top's window: one op a point, from ic_hi_a in @FSTEP@ V steps, the
* last at ic_hi_b (the sweep's end when the window reaches it). A DC sweep
* landed on a false solution there and kept it to the window's end (fs 27
* C 1.98 V: from 0.9017 V, xin's output at the rail, its input error
* -1.08 V, 77 uA), which read as the top; each point here whose input
* error is past @OPTOL@ V is solved again by source stepping (a sweep's
* points cannot be), and one still past it is an error.
let icn = ceil(($ic_hi_b - $ic_hi_a) / @FSTEP@ - 1e-6) + 1
set icn = "$&icn"
set icv = $ic_hi_a
echo ic_hi window: v(in2) and the supply current of xin > ic_hi.dat
repeat $icn
  alter @vin2[dc] = $icv
  alter @vin2[pwl] = [ 0 $icv @TRAMP@ $icv ]
  op
  let ei = v(in2) - v(inn_i)
  if abs(ei) gt @OPTOL@
    echo adpole_retry: dc window of icmr_hi: a false operating point at $icv V (input error $&ei V), solved again by source stepping
    option gminsteps=0
    op
    option gminsteps=1
    let ei = v(in2) - v(inn_i)
    if abs(ei) gt @OPTOL@
      echo Error: dc bench: a false operating point at $icv V in the window of icmr_hi (input error $&ei V past @OPTOL@ V)
    end
  end
  let it = -i(vvddi)
  echo $icv $icv $icv $&it >> ic_hi.dat
  let icx = min($icv + @FSTEP@, $ic_hi_b)
  set icv = "$&icx"
end
echo adpole_done > done.flag
.endc
