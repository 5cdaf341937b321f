v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=vvdd value="dc 1.55 ac 1"}
C {lab_pin.sym} 0 -30 0 0 {name=l_vvdd_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l_vvdd_1 sig_type=std_logic lab=0}
C {vsource.sym} 160 0 0 0 {name=vvss value="dc 0"}
C {lab_pin.sym} 160 -30 0 0 {name=l_vvss_0 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 30 0 0 {name=l_vvss_1 sig_type=std_logic lab=0}
C {vsource.sym} 320 0 0 0 {name=vref0 value="dc \{vref\}"}
C {lab_pin.sym} 320 -30 0 0 {name=l_vref0_0 sig_type=std_logic lab=vr0}
C {lab_pin.sym} 320 30 0 0 {name=l_vref0_1 sig_type=std_logic lab=0}
C {res.sym} 480 0 0 0 {name=rm1 value=1G m=1}
C {lab_pin.sym} 480 -30 0 0 {name=l_rm1_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 30 0 0 {name=l_rm1_1 sig_type=std_logic lab=mid}
C {res.sym} 640 0 0 0 {name=rm2 value=1G m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l_rm2_0 sig_type=std_logic lab=mid}
C {lab_pin.sym} 640 30 0 0 {name=l_rm2_1 sig_type=std_logic lab=0}
C {vcvs.sym} 800 0 0 0 {name=eerr value=1}
C {lab_pin.sym} 800 -30 0 0 {name=l_eerr_0 sig_type=std_logic lab=err}
C {lab_pin.sym} 800 30 0 0 {name=l_eerr_1 sig_type=std_logic lab=0}
C {lab_pin.sym} 760 -20 0 0 {name=l_eerr_2 sig_type=std_logic lab=out}
C {lab_pin.sym} 760 20 0 0 {name=l_eerr_3 sig_type=std_logic lab=mid}
C {res.sym} 960 0 0 0 {name=rlp value=1G m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l_rlp_0 sig_type=std_logic lab=err}
C {lab_pin.sym} 960 30 0 0 {name=l_rlp_1 sig_type=std_logic lab=lp}
C {capa.sym} 1120 0 0 0 {name=clp value=1 m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l_clp_0 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1120 30 0 0 {name=l_clp_1 sig_type=std_logic lab=0}
C {vcvs.sym} 1280 0 0 0 {name=eref value=0.01}
C {lab_pin.sym} 1280 -30 0 0 {name=l_eref_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1280 30 0 0 {name=l_eref_1 sig_type=std_logic lab=vr0}
C {lab_pin.sym} 1240 -20 0 0 {name=l_eref_2 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1240 20 0 0 {name=l_eref_3 sig_type=std_logic lab=0}
C {bod.sym} 1440 0 0 0 {name=x1}
C {lab_pin.sym} 1340 0 0 0 {name=l_x1_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1540 0 0 0 {name=l_x1_1 sig_type=std_logic lab=out}
C {lab_pin.sym} 1440 -80 0 0 {name=l_x1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1440 80 0 0 {name=l_x1_3 sig_type=std_logic lab=vss}
C {capa.sym} 1600 0 0 0 {name=cl value=\{cl\} m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l_cl_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 1600 30 0 0 {name=l_cl_1 sig_type=std_logic lab=0}
C {code_shown.sym} 0 300 0 0 {name=models only_toplevel=false value=".include corner.spice"}
C {code_shown.sym} 400 300 0 0 {name=control only_toplevel=false value="* bod_tb-noise: vdd at 1.55 V (ac source), out held at vdd/2 by the
* bench's slow servo on vref. Input-referred rms noise (referred to vdd):
* the input-referred density integrated from 10 Hz to the comparator's
* -3 dB bandwidth (from vdd to out); noise above it does not reach the
* decision. Also the DC gain and the bandwidth.
.control
op
ac dec 20 10 100Meg
let g = abs(v(out))
let g0 = g[0]
let gdb = db(g/g0)
let f3 = 1e8
meas ac f3 when gdb=-3 fall=1
echo gain_vv $&g0 > results.txt
echo bw_hz $&f3 >> results.txt
let fstop = f3
noise v(out) vvdd dec 20 10 $&fstop
let vn = inoise_total
echo noise_v $&vn >> results.txt
echo adpole_done > done.flag
.endc
"}
