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
C {capa.sym} 1120 0 0 0 {name=clp value=1k m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l_clp_0 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1120 30 0 0 {name=l_clp_1 sig_type=std_logic lab=0}
C {vcvs.sym} 1280 0 0 0 {name=eref value=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l_eref_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1280 30 0 0 {name=l_eref_1 sig_type=std_logic lab=vr0}
C {lab_pin.sym} 1240 -20 0 0 {name=l_eref_2 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1240 20 0 0 {name=l_eref_3 sig_type=std_logic lab=0}
C {vsource.sym} 1440 0 0 0 {name=vfb value="dc 0"}
C {lab_pin.sym} 1440 -30 0 0 {name=l_vfb_0 sig_type=std_logic lab=x1.fb}
C {lab_pin.sym} 1440 30 0 0 {name=l_vfb_1 sig_type=std_logic lab=0}
C {bod.sym} 1600 0 0 0 {name=x1}
C {lab_pin.sym} 1500 0 0 0 {name=l_x1_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1700 0 0 0 {name=l_x1_1 sig_type=std_logic lab=out}
C {lab_pin.sym} 1600 -80 0 0 {name=l_x1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 80 0 0 {name=l_x1_3 sig_type=std_logic lab=vss}
C {capa.sym} 1760 0 0 0 {name=cl value=\{cl\} m=1}
C {lab_pin.sym} 1760 -30 0 0 {name=l_cl_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 1760 30 0 0 {name=l_cl_1 sig_type=std_logic lab=0}
C {code_shown.sym} 0 300 0 0 {name=models only_toplevel=false value=".include corner.spice"}
C {code_shown.sym} 400 300 0 0 {name=control only_toplevel=false value="* bod_tb-noise: vdd at 1.55 V (ac source), out held at vdd/2 by the
* bench's slow servo on vref, fb held low (vfb). The spec row noise as
* written there: input-referred rms noise = the output's rms noise
* integrated over the band 10 Hz to 10e6 Hz (params noise_flo,
* noise_fhi), divided by the DC gain from vdd to out.
* fb low is the hysteresis' state at the falling trip (out high, the third
* inverter's nfet on). Left to the third inverter with out at vdd/2, fb
* closes the positive loop through Rh at a loop gain in the thousands (tt
* 27 C): out at vdd/2 is then the latch's unstable balance (released in a
* transient, out runs to a rail within 10 us), its small-signal gain is
* -k/(r gfb) with the third inverter's weak gain gfb (21 to 2800 over the
* full form, against 2.4e6 to 4.4e6 with fb held) and its band the
* latch's; the figure would be 1 to 84 mV as the inverter's threshold falls
* near or far from vdd/2.
* The DC gain is the AC gain at the band's bottom. A DC transfer (tf, or a
* small DC step of vdd) would hold the servo, which divides the gain by one
* plus its loop gain (some 3e7 at DC). Its filter (1 G into 1 kF) brings
* that loop gain below one near 5e-6 Hz and to about 5e-7 at 10 Hz; the
* comparator's own first pole lies above 10 kHz. At the band's bottom the
* gain is the block's DC gain to a part in a million: servo_rel, the
* servo's reply on vref over the signal on the tap there, says so.
* Results: noise_v (the figure), vout_rms_v (output rms over the band),
* gain_vv (|v(out)/v(vdd)| at the band's bottom), out_v (out's DC level),
* servo_rel, bw_hz (-3 dB of the gain, the band's top if it has none) and
* noise_bw_v (the figure of earlier releases: the input-referred density
* integrated from the band's bottom to bw_hz). echo prints 6 digits:
* noise.txt holds noise_v, vout_rms_v and gain_vv at 12 (bod::post takes
* them).
.control
set numdgt=12
op
let out_v = v(out)
echo out_v $&out_v > results.txt
ac dec 50 10 10e6
let g = abs(v(out))
let g0 = g[0]
let servo_rel = abs(v(vref)[0]) / abs(v(x1.tap)[0])
let gdb = db(g / g0)
let bw = 10e6
meas ac bw when gdb=-3 fall=1
echo gain_vv $&g0 >> results.txt
echo servo_rel $&servo_rel >> results.txt
echo bw_hz $&bw >> results.txt
* The integrated plot is current after a swept noise run; ac1 is the AC
* plot above.
noise v(out) vvdd dec 50 10 10e6
let vout_rms_v = onoise_total
let gain_vv = ac1.g0
let noise_v = vout_rms_v / gain_vv
echo vout_rms_v $&vout_rms_v >> results.txt
echo noise_v $&noise_v >> results.txt
print noise_v vout_rms_v gain_vv > noise.txt
noise v(out) vvdd dec 50 10 $&ac1.bw
let noise_bw_v = inoise_total
echo noise_bw_v $&noise_bw_v >> results.txt
echo adpole_done > done.flag
.endc
"}
