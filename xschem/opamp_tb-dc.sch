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
C {opamp.sym} 800 0 0 0 {name=xout}
C {lab_pin.sym} 700 -40 0 0 {name=l_xout_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 700 40 0 0 {name=l_xout_1 sig_type=std_logic lab=inn_o}
C {lab_pin.sym} 900 0 0 0 {name=l_xout_2 sig_type=std_logic lab=out_o}
C {lab_pin.sym} 800 -80 0 0 {name=l_xout_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 80 0 0 {name=l_xout_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 80 0 0 {name=l_xout_5 sig_type=std_logic lab=ibo}
C {vsource.sym} 960 0 0 0 {name=vsh value="dc 0.5"}
C {lab_pin.sym} 960 -30 0 0 {name=l_vsh_0 sig_type=std_logic lab=out_o}
C {lab_pin.sym} 960 30 0 0 {name=l_vsh_1 sig_type=std_logic lab=inn_o}
C {vsource.sym} 1120 0 0 0 {name=vin2 value="dc \{vcm\}"}
C {lab_pin.sym} 1120 -30 0 0 {name=l_vin2_0 sig_type=std_logic lab=in2}
C {lab_pin.sym} 1120 30 0 0 {name=l_vin2_1 sig_type=std_logic lab=0}
C {vsource.sym} 1280 0 0 0 {name=v09 value="dc 0.9"}
C {lab_pin.sym} 1280 -30 0 0 {name=l_v09_0 sig_type=std_logic lab=n09}
C {lab_pin.sym} 1280 30 0 0 {name=l_v09_1 sig_type=std_logic lab=0}
C {vsource.sym} 1440 0 0 0 {name=vvddi value="dc \{vdd\}"}
C {lab_pin.sym} 1440 -30 0 0 {name=l_vvddi_0 sig_type=std_logic lab=vdd_i}
C {lab_pin.sym} 1440 30 0 0 {name=l_vvddi_1 sig_type=std_logic lab=0}
C {opamp.sym} 1600 0 0 0 {name=xin}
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
* opamp_tb-dc: output swing and input common-mode range.
* xout: inp at vcm, inn = v(out) - vsh (ideal level shift), so the loop
* sets v(out) = vcm + vsh with the inputs held at vcm: sweeping vsh walks
* the output to each rail. The swing ends where the input error
* e = v(inp) - v(inn) has moved 0.0002 V from its value at 0.9 V (the
* amplifier has lost most of its gain there).
* xin: inn = v(in2) + v(out) - 0.9, so v(out) stays at 0.9 V while vin2
* walks the input common mode. The range ends below where the input
* error has moved 0.0002 V from its value at vcm, above where xin's own
* supply current (vvddi) has fallen by 10 % of the tail current: M7 and M6
* hold still (out_i stays at 0.9 V), so that is the tail leaving saturation.
* No device is probed by name, so the extracted netlist runs the same bench.
* Each sweep starts in the middle and goes out; the sweeps are written to
* sw_lo.dat, sw_hi.dat, ic_lo.dat, ic_hi.dat (x, measure) and the tool
* finds the first crossing (ngspice's meas misreads descending sweeps).
.control
option reltol=1e-6 vntol=1e-12 abstol=1e-15
dc vsh 0.5 -0.4 -0.005
let verr = v(inp) - v(inn_o)
wrdata sw_lo.dat v(out_o) verr
dc vsh 0.5 1.4 0.005
let verr = v(inp) - v(inn_o)
wrdata sw_hi.dat v(out_o) verr
dc vin2 0.4 -0.4 -0.005
let ei = v(in2) - v(inn_i)
wrdata ic_lo.dat v(in2) ei
dc vin2 0.4 1.2 0.005
let it = -i(vvddi)
wrdata ic_hi.dat v(in2) it
echo elim 0.0002 > results.txt
echo adpole_done > done.flag
.endc
"}
