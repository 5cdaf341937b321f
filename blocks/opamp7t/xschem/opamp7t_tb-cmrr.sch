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
C {lab_pin.sym} 380 -40 0 0 {name=l_x1_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 380 40 0 0 {name=l_x1_1 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 0 0 0 {name=l_x1_2 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 -80 0 0 {name=l_x1_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 80 0 0 {name=l_x1_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 80 0 0 {name=l_x1_5 sig_type=std_logic lab=ibias}
C {capa.sym} 640 0 0 0 {name=cl value=\{cl\} m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l_cl_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 30 0 0 {name=l_cl_1 sig_type=std_logic lab=0}
C {vsource.sym} 800 0 0 0 {name=vin value="dc \{vcm\} ac 1"}
C {lab_pin.sym} 800 -30 0 0 {name=l_vin_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 800 30 0 0 {name=l_vin_1 sig_type=std_logic lab=0}
C {vsource.sym} 960 0 0 0 {name=vcmfb value="dc 0 ac 1"}
C {lab_pin.sym} 960 -30 0 0 {name=l_vcmfb_0 sig_type=std_logic lab=inn}
C {lab_pin.sym} 960 30 0 0 {name=l_vcmfb_1 sig_type=std_logic lab=out}
C {code_shown.sym} 0 300 0 0 {name=models only_toplevel=false value=".include corner.spice"}
C {code_shown.sym} 400 300 0 0 {name=control only_toplevel=false value=".nodeset v(x1.tail)=1.5 v(x1.n1)=0.8 v(x1.n2)=0.8 v(out)=0.4
* opamp7t_tb-cmrr: unity-gain follower with the same AC source at inp and in
* series between out and inn (vcmfb): both inputs move together and
* v(out)/v(cm) = Acm/(1 + Adm), so CMRR = 1/|v(out)/v(cm)|, at the spec's
* f_rr (1e3 Hz).
.control
op
* The operating point the analyses start from, checked by the tool (tcl/oppoint.tcl).
* adpole:oppoint op
ac dec 20 1 100Meg
let c = -db(v(out)/v(inp))
meas ac cmrr find c at=1e3
echo cmrr_db $&cmrr > results.txt
echo adpole_done > done.flag
.endc
"}
