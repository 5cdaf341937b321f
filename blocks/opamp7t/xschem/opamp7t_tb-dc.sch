v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=vvdd value="dc \{vdd\}"}
C {lab_pin.sym} 0 -30 0 0 {name=l_vvdd_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l_vvdd_1 sig_type=std_logic lab=0}
C {vsource.sym} 160 0 0 0 {name=vvss value="dc 0"}
C {lab_pin.sym} 160 -30 0 0 {name=l_vvss_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 30 0 0 {name=l_vvss_1 sig_type=std_logic lab=0}
C {isource.sym} 320 0 0 0 {name=iibo value="dc \{ibias\}"}
C {lab_pin.sym} 320 -30 0 0 {name=l_iibo_0 sig_type=std_logic lab=ibo}
C {lab_pin.sym} 320 30 0 0 {name=l_iibo_1 sig_type=std_logic lab=0}
C {isource.sym} 480 0 0 0 {name=iibi value="dc \{ibias\}"}
C {lab_pin.sym} 480 -30 0 0 {name=l_iibi_0 sig_type=std_logic lab=ibi}
C {lab_pin.sym} 480 30 0 0 {name=l_iibi_1 sig_type=std_logic lab=0}
C {vsource.sym} 640 0 0 0 {name=vin value="dc \{vcm\}"}
C {lab_pin.sym} 640 -30 0 0 {name=l_vin_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 30 0 0 {name=l_vin_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 800 0 0 0 {name=xout}
C {lab_pin.sym} 700 -40 0 0 {name=l_xout_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 700 40 0 0 {name=l_xout_1 sig_type=std_logic lab=inn_o}
C {lab_pin.sym} 900 0 0 0 {name=l_xout_2 sig_type=std_logic lab=out_o}
C {lab_pin.sym} 800 -80 0 0 {name=l_xout_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 80 0 0 {name=l_xout_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 80 0 0 {name=l_xout_5 sig_type=std_logic lab=ibo}
C {vsource.sym} 960 0 0 0 {name=vsh value="dc 0.5 pwl(0 0.5 1 0.5)"}
C {lab_pin.sym} 960 -30 0 0 {name=l_vsh_0 sig_type=std_logic lab=out_o}
C {lab_pin.sym} 960 30 0 0 {name=l_vsh_1 sig_type=std_logic lab=inn_o}
C {vsource.sym} 1120 0 0 0 {name=vin2 value="dc \{vcm\} pwl(0 \{vcm\} 1 \{vcm\})"}
C {lab_pin.sym} 1120 -30 0 0 {name=l_vin2_0 sig_type=std_logic lab=in2}
C {lab_pin.sym} 1120 30 0 0 {name=l_vin2_1 sig_type=std_logic lab=0}
C {vsource.sym} 1280 0 0 0 {name=v09 value="dc 0.9"}
C {lab_pin.sym} 1280 -30 0 0 {name=l_v09_0 sig_type=std_logic lab=n09}
C {lab_pin.sym} 1280 30 0 0 {name=l_v09_1 sig_type=std_logic lab=0}
C {vsource.sym} 1440 0 0 0 {name=vvddi value="dc \{vdd\}"}
C {lab_pin.sym} 1440 -30 0 0 {name=l_vvddi_0 sig_type=std_logic lab=vdd_i}
C {lab_pin.sym} 1440 30 0 0 {name=l_vvddi_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 1600 0 0 0 {name=xin}
C {lab_pin.sym} 1500 -40 0 0 {name=l_xin_0 sig_type=std_logic lab=in2}
C {lab_pin.sym} 1500 40 0 0 {name=l_xin_1 sig_type=std_logic lab=inn_i}
C {lab_pin.sym} 1700 0 0 0 {name=l_xin_2 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 1600 -80 0 0 {name=l_xin_3 sig_type=std_logic lab=vdd_i}
C {lab_pin.sym} 1560 80 0 0 {name=l_xin_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 80 0 0 {name=l_xin_5 sig_type=std_logic lab=ibi}
C {vcvs.sym} 1760 0 0 0 {name=eshift value=1}
C {lab_pin.sym} 1760 -30 0 0 {name=l_eshift_0 sig_type=std_logic lab=inn_i}
C {lab_pin.sym} 1760 30 0 0 {name=l_eshift_1 sig_type=std_logic lab=out_i}
C {lab_pin.sym} 1720 -20 0 0 {name=l_eshift_2 sig_type=std_logic lab=in2}
C {lab_pin.sym} 1720 20 0 0 {name=l_eshift_3 sig_type=std_logic lab=n09}
C {code_shown.sym} 0 300 0 0 {name=models only_toplevel=false value=".include corner.spice"}
C {code_shown.sym} 400 300 0 0 {name=control only_toplevel=false value=".nodeset v(xout.tail)=1.5 v(xout.n1)=0.8 v(xout.n2)=0.8
.nodeset v(xin.tail)=1.5 v(xin.n1)=0.8 v(xin.n2)=0.8
* opamp7t_tb-dc: output swing and input common-mode range.
* xout: inp at vcm, inn = v(out) - vsh (ideal level shift), so the loop
* sets v(out) = vcm + vsh with the inputs held at vcm: sweeping vsh walks
* the output to each rail. The swing ends where the input error
* e = v(inp) - v(inn) has moved 0.0002 V from its value at 0.9 V (the
* amplifier has lost most of its gain there).
* xin: inn = v(in2) + v(out) - 0.9, so v(out) stays at 0.9 V while vin2
* walks the input common mode. The range ends below where the input
* error has moved 0.0002 V from its value at vcm, above where xin's own
* supply current (vvddi) has fallen by 7.5e-06 A (10 % of the tail
* current) from its value at 0.2 V (the spec's icmr_ref, low in the
* range, where the tail has its largest VSD and conducts): M7 and M6 hold
* still (out_i stays at 0.9 V), so that is the tail leaving saturation. Not
* from its value at vcm: where the tail is already starved there, the top
* read high (sf -40 C 1.62 V: issue 45's design of c674493 read 0.425 V
* from vcm, its window 0.280 V from 0.2 V; the committed one 0.418 and
* 0.369 V). The top is walked up from 0.2 V, so a top under vcm is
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
*   1. quasi-static ramps of vsh and vin2 over 1e-3 s, down then up
*      (both amplifiers at once; they are separate circuits), each measure
*      held against its value at the start (the operating point at the
*      middle, as in the DC pass; vin2's ramp up starts at 0.2 V, its
*      supply current's reference). The loop follows a ramp with an error of
*      slope / (2 pi GB), some 6 uV against the 200 uV criterion, which
*      moves a crossing by well under a millivolt where the error grows
*      fast. A ramp that never crosses puts its window at the end.
*   2. DC: the reference at the middle (op), xin's at 0.2 V (op), then a sweep of 0.003 V steps
*      from twice 0.012 V inside each bracket to twice 0.012 V beyond it
*      (clipped at the sweep's end; the top's window an op a point, each
*      checked, see below): near the rail the ramp's output lags
*      its DC value and the DC crossing can lie 10 mV or more from the
*      bracket, either way (a 10 pF design's swing top 10.5 mV beyond at
*      tt -40 C, a 1 mA design's input range top before it at tt -40 C,
*      where windows of 0.012 V missed). The tool finds the crossing in these sweeps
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
* error past 0.05 V, the bench says so in the log (adpole_retry) and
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
alter @vsh[pwl] = [ 0 0.5 1e-3 -0.4 ]
alter @vin2[pwl] = [ 0 0.4 1e-3 -0.4 ]
tran 2e-6 1e-3
let eo = v(inp) - v(inn_o)
let ei = v(in2) - v(inn_i)
meas tran eo0 find eo at=0
meas tran ei0 find ei at=0
let tend = time[length(time)-1]
if tend lt 0.999999 * 1e-3 | abs(eo0) gt 0.05 | abs(ei0) gt 0.05
  echo adpole_retry: dc ramps down stopped at $&tend s or started off (input errors $&eo0 and $&ei0 V): a false operating point, solved again by source stepping
  option gminsteps=0
  tran 2e-6 1e-3
  option gminsteps=1
  let eo = v(inp) - v(inn_o)
  let ei = v(in2) - v(inn_i)
  meas tran eo0 find eo at=0
  meas tran ei0 find ei at=0
  let tend = time[length(time)-1]
  if tend lt 0.999999 * 1e-3
    echo Error: dc bench: the ramps down stopped again at $&tend s
  end
end
let deo = abs(eo - eo0)
let dei = abs(ei - ei0)
let t1 = 1e-3
let t2 = 1e-3
meas tran t1 when deo=0.0002 cross=1
meas tran t2 when dei=0.0002 cross=1
let c1 = 0.5 + (-0.4 - 0.5) * t1 / 1e-3
let c2 = 0.4 + (-0.4 - 0.4) * t2 / 1e-3
let a1 = min(c1 + 2*0.012, 0.5)
let b1 = max(c1 - 2*0.012, -0.4)
let a2 = min(c2 + 2*0.012, 0.4)
let b2 = max(c2 - 2*0.012, -0.4)
set sw_lo_a = $&a1
set sw_lo_b = $&b1
set ic_lo_a = $&a2
set ic_lo_b = $&b2
* ---- pass 1: ramps up (swing high, input range high: vin2 from icmr_ref)
alter @vsh[pwl] = [ 0 0.5 1e-3 1.58 ]
alter @vin2[pwl] = [ 0 0.2 1e-3 1.98 ]
tran 2e-6 1e-3
let eo = v(inp) - v(inn_o)
let it = -i(vvddi)
let ei = v(in2) - v(inn_i)
meas tran eo0 find eo at=0
meas tran it0 find it at=0
meas tran ei0 find ei at=0
let tend = time[length(time)-1]
if tend lt 0.999999 * 1e-3 | abs(eo0) gt 0.05 | abs(ei0) gt 0.05
  echo adpole_retry: dc ramps up stopped at $&tend s or started off (input errors $&eo0 and $&ei0 V): a false operating point, solved again by source stepping
  option gminsteps=0
  tran 2e-6 1e-3
  option gminsteps=1
  let eo = v(inp) - v(inn_o)
  let it = -i(vvddi)
  meas tran eo0 find eo at=0
  meas tran it0 find it at=0
  let tend = time[length(time)-1]
  if tend lt 0.999999 * 1e-3
    echo Error: dc bench: the ramps up stopped again at $&tend s
  end
end
let deo = abs(eo - eo0)
let dit = it0 - it
let t1 = 1e-3
let t2 = 1e-3
meas tran t1 when deo=0.0002 cross=1
meas tran t2 when dit=7.5e-06 cross=1
let c1 = 0.5 + (1.58 - 0.5) * t1 / 1e-3
let c2 = 0.2 + (1.98 - 0.2) * t2 / 1e-3
let a1 = max(c1 - 2*0.012, 0.5)
let b1 = min(c1 + 2*0.012, 1.58)
let a2 = max(c2 - 2*0.012, 0.2)
let b2 = min(c2 + 2*0.012, 1.98)
set sw_hi_a = $&a1
set sw_hi_b = $&b1
set ic_hi_a = $&a2
set ic_hi_b = $&b2
* ---- pass 2: DC at the middle, then the four windows
* An op solved by source stepping takes vin2 at its pwl's first value, not
* at its dc value (seen at fs 27 C 1.98 V: a point of the top's window
* solved again so read the supply current at 0.2 V, the ramp up's start):
* each op below sets both.
alter @vin2[pwl] = [ 0 0.4 1e-3 0.4 ]
op
let eo = v(inp) - v(inn_o)
let ei = v(in2) - v(inn_i)
if abs(eo) gt 0.05 | abs(ei) gt 0.05
  echo adpole_retry: dc operating point at the middle off (input errors $&eo and $&ei V): solved again by source stepping
  option gminsteps=0
  op
  option gminsteps=1
  let eo = v(inp) - v(inn_o)
  let ei = v(in2) - v(inn_i)
  if abs(eo) gt 0.05 | abs(ei) gt 0.05
    echo Error: dc bench: a false operating point at the middle (input errors $&eo and $&ei V past 0.05 V)
  end
end
* The middle's operating point, the reference of the figures, checked by
* the tool (tcl/oppoint.tcl).
* adpole:oppoint op
echo ref_sw $&eo > results.txt
echo ref_ic $&ei >> results.txt
* xin at icmr_ref: the reference supply current of the input range's top.
alter @vin2[dc] = 0.2
alter @vin2[pwl] = [ 0 0.2 1e-3 0.2 ]
op
let ei = v(in2) - v(inn_i)
if abs(ei) gt 0.05
  echo adpole_retry: dc operating point at icmr_ref off (input error $&ei V): solved again by source stepping
  option gminsteps=0
  op
  option gminsteps=1
  let ei = v(in2) - v(inn_i)
  if abs(ei) gt 0.05
    echo Error: dc bench: a false operating point at icmr_ref (input error $&ei V past 0.05 V)
  end
end
let it = -i(vvddi)
alter @vin2[dc] = 0.4
alter @vin2[pwl] = [ 0 0.4 1e-3 0.4 ]
echo icmr_ref 0.2 >> results.txt
echo ref_ic_at_ref $&ei >> results.txt
echo ref_it $&it >> results.txt
echo elim 0.0002 >> results.txt
echo idrop 7.5e-06 >> results.txt
echo end_sw_lo -0.4 >> results.txt
echo end_sw_hi 1.58 >> results.txt
echo end_ic_lo -0.4 >> results.txt
echo end_ic_hi 1.98 >> results.txt
dc vsh $sw_lo_a $sw_lo_b -0.003
let eo = v(inp) - v(inn_o)
wrdata sw_lo.dat v(out_o) eo
dc vsh $sw_hi_a $sw_hi_b 0.003
let eo = v(inp) - v(inn_o)
wrdata sw_hi.dat v(out_o) eo
dc vin2 $ic_lo_a $ic_lo_b -0.003
let ei = v(in2) - v(inn_i)
wrdata ic_lo.dat v(in2) ei
* The top's window: one op a point, from ic_hi_a in 0.003 V steps, the
* last at ic_hi_b (the sweep's end when the window reaches it). A DC sweep
* landed on a false solution there and kept it to the window's end (fs 27
* C 1.98 V: from 0.9017 V, xin's output at the rail, its input error
* -1.08 V, 77 uA), which read as the top; each point here whose input
* error is past 0.05 V is solved again by source stepping (a sweep's
* points cannot be), and one still past it is an error.
let icn = ceil(($ic_hi_b - $ic_hi_a) / 0.003 - 1e-6) + 1
set icn = "$&icn"
set icv = $ic_hi_a
echo ic_hi window: v(in2) and the supply current of xin > ic_hi.dat
repeat $icn
  alter @vin2[dc] = $icv
  alter @vin2[pwl] = [ 0 $icv 1e-3 $icv ]
  op
  let ei = v(in2) - v(inn_i)
  if abs(ei) gt 0.05
    echo adpole_retry: dc window of icmr_hi: a false operating point at $icv V (input error $&ei V), solved again by source stepping
    option gminsteps=0
    op
    option gminsteps=1
    let ei = v(in2) - v(inn_i)
    if abs(ei) gt 0.05
      echo Error: dc bench: a false operating point at $icv V in the window of icmr_hi (input error $&ei V past 0.05 V)
    end
  end
  let it = -i(vvddi)
  echo $icv $icv $icv $&it >> ic_hi.dat
  let icx = min($icv + 0.003, $ic_hi_b)
  set icv = "$&icx"
end
echo adpole_done > done.flag
.endc
"}
