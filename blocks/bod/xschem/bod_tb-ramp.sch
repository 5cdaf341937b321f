v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=vvdd value="pwl(0 0 0.0001 1.98 0.0003 1.98 0.0013 1.4 0.0014 1.4 0.0024 1.98 0.0025 1.98)"}
C {lab_pin.sym} 0 -30 0 0 {name=l_vvdd_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l_vvdd_1 sig_type=std_logic lab=0}
C {vsource.sym} 160 0 0 0 {name=vvss value="dc 0"}
C {lab_pin.sym} 160 -30 0 0 {name=l_vvss_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 30 0 0 {name=l_vvss_1 sig_type=std_logic lab=0}
C {vsource.sym} 320 0 0 0 {name=vvref value="dc \{vref\}"}
C {lab_pin.sym} 320 -30 0 0 {name=l_vvref_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 30 0 0 {name=l_vvref_1 sig_type=std_logic lab=0}
C {bod.sym} 480 0 0 0 {name=x1}
C {lab_pin.sym} 380 0 0 0 {name=l_x1_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 580 0 0 0 {name=l_x1_1 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 -80 0 0 {name=l_x1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 80 0 0 {name=l_x1_3 sig_type=std_logic lab=vss}
C {capa.sym} 640 0 0 0 {name=cl value=\{cl\} m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l_cl_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 30 0 0 {name=l_cl_1 sig_type=std_logic lab=0}
C {code_shown.sym} 0 300 0 0 {name=models only_toplevel=false value=".include corner.spice"}
C {code_shown.sym} 400 300 0 0 {name=control only_toplevel=false value="* bod_tb-ramp: power-up from 0 V to 1.98 V, then slow ramps (the spec's
* t_slow) down to vdd_low (from 0.0003 s) and back (from 0.0013 s). out
* crosses vdd/2: falling trip (first fall after power-up), rising trip
* (first rise on the way back up).
* Supply current averaged in the good state (at 1.98 V) and in
* the brown-out state (at vdd_low); out levels there; the largest out before
* vdd reaches 1.55 V on the way up.
* A trip that never happens (out never crosses vdd/2 after the ramp's
* start) writes the token no_event for its trip and for the hysteresis,
* which needs both (tcl/bench.tcl): a failed measurement that fails their
* rows. tf and tr are preset only to tell whether meas set them (a set
* one lies after 0.0003 s, 0.0013 s); no preset reaches results.txt.
.control
tran 0.5u 0.0025
* The point the kept run started from (its first time point), checked by
* the tool (tcl/oppoint.tcl).
* adpole:oppoint tran
let d = v(out) - 0.5*v(vdd)
let tf = 0
let tr = 0
meas tran tf when d=0 fall=1 from=0.0003
meas tran tr when d=0 rise=1 from=0.0013
if tf > 0
  meas tran vf find v(vdd) at=tf
  echo trip_fall_v $&vf > results.txt
else
  echo trip_fall_v no_event > results.txt
end
if tr > 0
  meas tran vr find v(vdd) at=tr
  echo trip_rise_v $&vr >> results.txt
else
  echo trip_rise_v no_event >> results.txt
end
if tf > 0 & tr > 0
  let hy = vr - vf
  echo hyst_v $&hy >> results.txt
else
  echo hyst_v no_event >> results.txt
end
meas tran ig avg i(vvdd) from=0.00025 to=0.00029
meas tran ib avg i(vvdd) from=0.00132 to=0.00138
let idd = max(-ig, -ib)
echo idd_a $&idd >> results.txt
meas tran ol find v(out) at=0.00135
meas tran oh find v(out) at=0.00028
let ohd = 1.98 - oh
echo out_low_v $&ol >> results.txt
echo out_high_v $&ohd >> results.txt
meas tran pmax max v(out) from=0 to=7.828282828282828e-5
echo powerup_max_v $&pmax >> results.txt
wrdata ramp.dat v(vdd) v(out)
echo adpole_done > done.flag
.endc
"}
