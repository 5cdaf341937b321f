v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=vvdd value="dc \{vdd\} ac 0"}
C {lab_pin.sym} 0 -30 0 0 {name=l_vvdd_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l_vvdd_1 sig_type=std_logic lab=0}
C {vsource.sym} 160 0 0 0 {name=vvss value="dc 0 ac 0"}
C {lab_pin.sym} 160 -30 0 0 {name=l_vvss_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 30 0 0 {name=l_vvss_1 sig_type=std_logic lab=0}
C {isource.sym} 320 0 0 0 {name=iib value="dc \{ibias\}"}
C {lab_pin.sym} 320 -30 0 0 {name=l_iib_0 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l_iib_1 sig_type=std_logic lab=0}
C {opamp7t.sym} 480 0 0 0 {name=x1}
C {lab_pin.sym} 380 -40 0 0 {name=l_x1_0 sig_type=std_logic lab=ref}
C {lab_pin.sym} 380 40 0 0 {name=l_x1_1 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 0 0 0 {name=l_x1_2 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 -80 0 0 {name=l_x1_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 80 0 0 {name=l_x1_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 80 0 0 {name=l_x1_5 sig_type=std_logic lab=ibias}
C {capa.sym} 640 0 0 0 {name=cl value=\{cl\} m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l_cl_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 30 0 0 {name=l_cl_1 sig_type=std_logic lab=0}
C {vsource.sym} 800 0 0 0 {name=vref value="dc \{vcm\}"}
C {lab_pin.sym} 800 -30 0 0 {name=l_vref_0 sig_type=std_logic lab=ref}
C {lab_pin.sym} 800 30 0 0 {name=l_vref_1 sig_type=std_logic lab=0}
C {vsource.sym} 960 0 0 0 {name=vin value="pulse(0.45000000000000007 -0.04999999999999993 100n 1n 1n 1u 2u)"}
C {lab_pin.sym} 960 -30 0 0 {name=l_vin_0 sig_type=std_logic lab=vin}
C {lab_pin.sym} 960 30 0 0 {name=l_vin_1 sig_type=std_logic lab=0}
C {res.sym} 1120 0 0 0 {name=rin value=1e+09 m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l_rin_0 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1120 30 0 0 {name=l_rin_1 sig_type=std_logic lab=inn}
C {res.sym} 1280 0 0 0 {name=rf value=1e+09 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l_rf_0 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1280 30 0 0 {name=l_rf_1 sig_type=std_logic lab=out}
C {capa.sym} 1440 0 0 0 {name=cin value=2e-12 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l_cin_0 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1440 30 0 0 {name=l_cin_1 sig_type=std_logic lab=inn}
C {capa.sym} 1600 0 0 0 {name=cf value=2e-12 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l_cf_0 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1600 30 0 0 {name=l_cf_1 sig_type=std_logic lab=out}
C {code_shown.sym} 0 300 0 0 {name=models only_toplevel=false value=".include corner.spice"}
C {code_shown.sym} 400 300 0 0 {name=control only_toplevel=false value=".nodeset v(x1.tail)=1.5 v(x1.n1)=0.8 v(x1.n2)=0.8
* opamp7t_tb-step: inverting gain -1 (rin = rf, and cin = cf beside them:
* the spec's step_rdc and step_cf), inputs at vcm, CL on the output; vin
* steps so that v(out) goes from 0.35 V to 0.85 V and back. Slew between
* 20 % and 80 % of the step; settling to 0.001 of the step from the input
* edge. A figure whose crossing never happens (the output never reaches
* 20 % or 80 %, or never enters the band) is the token no_event
* (tcl/bench.tcl), a failed measurement that fails its row; tr20, tr80,
* tf80, tf20, tsr and tsf are preset only to tell whether meas set them (a
* set one lies after its input edge).
.control
tran 0.5n 2.1u
* A false operating point. ngspice's gmin stepping can settle the
* amplifier on a solution that is none (the slew bench's follower with
* hs1m's design of a2763e6 at tt -40 C 1.8 V, before its output hint of
* opamp7t::prelude, which this inverting stage does not get: the tail at
* 2.8 V, n2 at 3.9 V, Rz's inner nodes at -4.9e15 V, 45 mA from the
* supply, the output at 7 mV under an input at 0.15 V; the run stopped at
* 2.5 ps, 'timestep too small' at M5's body). Where the run
* stops short, or starts with the output more than 0.05 V off 0.35 V
* (offsets are millivolts), the bench says so in the log (adpole_retry)
* and runs again from an operating point found by source stepping
* (option gminsteps=0), which found the true point there; a second stop
* is an error.
let tend = time[length(time)-1]
let vout0 = v(out)[0]
if tend lt 0.999999 * 2.1u | abs(vout0 - 0.35) gt 0.05
  echo adpole_retry: step bench stopped at $&tend s or started off (output $&vout0 V): a false operating point solved again by source stepping
  option gminsteps=0
  tran 0.5n 2.1u
  let tend = time[length(time)-1]
  if tend lt 0.999999 * 2.1u
    echo Error: step bench: the run stopped again at $&tend s
  end
end
* The point the kept run started from (its first time point), checked by
* the tool (tcl/oppoint.tcl).
* adpole:oppoint tran
let vl = 0.35
let vh = 0.85
let v20 = vl + 0.2*(vh - vl)
let v80 = vl + 0.8*(vh - vl)
* Each edge's crossings after its own input edge: a ringing rise can
* fall back through v80 before the falling edge (40 % overshoot did, and
* the falling slew read 0.3 V/us).
let tr20 = 0
let tr80 = 0
let tf80 = 0
let tf20 = 0
meas tran tr20 when v(out)=v20 rise=1 from=100n
meas tran tr80 when v(out)=v80 rise=1 from=100n
meas tran tf80 when v(out)=v80 fall=1 from=1.101u
meas tran tf20 when v(out)=v20 fall=1 from=1.101u
if tr20 > 0 & tr80 > 0
  let sr_rise = 0.6*(vh - vl)/(tr80 - tr20)
  echo slew_rise_vps $&sr_rise > results.txt
else
  echo slew_rise_vps no_event > results.txt
end
if tf80 > 0 & tf20 > 0
  let sr_fall = 0.6*(vh - vl)/(tf20 - tf80)
  echo slew_fall_vps $&sr_fall >> results.txt
else
  echo slew_fall_vps no_event >> results.txt
end
let band = 0.001*(vh - vl)
meas tran vfin_r find v(out) at=1.09u
meas tran vfin_f find v(out) at=2.09u
let er = abs(v(out) - vfin_r)
let tsr = 0
meas tran tsr when er=band fall=last from=100n to=1.09u
let ef = abs(v(out) - vfin_f)
let tsf = 0
meas tran tsf when ef=band fall=last from=1.101u to=2.09u
if tsr > 0
  let ts_r = tsr - 100n
  echo settle_rise_s $&ts_r >> results.txt
else
  echo settle_rise_s no_event >> results.txt
end
if tsf > 0
  let ts_f = tsf - 1.101u
  echo settle_fall_s $&ts_f >> results.txt
else
  echo settle_fall_s no_event >> results.txt
end
meas tran vmax max v(out) from=100n to=1.09u
let ov = (vmax - vfin_r)/(vh - vl)
echo overshoot $&ov >> results.txt
wrdata step.dat v(out) v(vin)
echo adpole_done > done.flag
.endc
"}
