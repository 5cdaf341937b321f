v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=vvdd value="pwl(0 0 0.0001 1.8 0.0002 1.8 0.000201 1.45 0.000221 1.45 0.000222 1.8 0.0003 1.8)"}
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
C {code_shown.sym} 400 300 0 0 {name=control only_toplevel=false value="* bod_tb-dip: power-up to the nominal supply, then a 1 us dip to 100 mV
* below 1.55 V, 20 us there, and back. Delay from vdd crossing 1.55 V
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
meas tran tvf when v(vdd)=1.55 fall=1 from=150u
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
"}
