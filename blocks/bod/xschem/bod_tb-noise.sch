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
C {vsource.sym} 1920 0 0 0 {name=vrn_rtop value="dc 0"}
C {lab_pin.sym} 1920 -30 0 0 {name=l_vrn_rtop_0 sig_type=std_logic lab=nrn_rtop}
C {lab_pin.sym} 1920 30 0 0 {name=l_vrn_rtop_1 sig_type=std_logic lab=0}
C {res.sym} 2080 0 0 0 {name=rn_rtop value=1.56872e+06 m=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l_rn_rtop_0 sig_type=std_logic lab=nrn_rtop}
C {lab_pin.sym} 2080 30 0 0 {name=l_rn_rtop_1 sig_type=std_logic lab=0}
C {cccs.sym} 2240 0 0 0 {name=frn_rtop vnam=vrn_rtop value=1}
C {lab_pin.sym} 2240 -30 0 0 {name=l_frn_rtop_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 30 0 0 {name=l_frn_rtop_1 sig_type=std_logic lab=x1.tap}
C {vsource.sym} 2400 0 0 0 {name=vrn_rbot value="dc 0"}
C {lab_pin.sym} 2400 -30 0 0 {name=l_vrn_rbot_0 sig_type=std_logic lab=nrn_rbot}
C {lab_pin.sym} 2400 30 0 0 {name=l_vrn_rbot_1 sig_type=std_logic lab=0}
C {res.sym} 2560 0 0 0 {name=rn_rbot value=231559 m=1}
C {lab_pin.sym} 2560 -30 0 0 {name=l_rn_rbot_0 sig_type=std_logic lab=nrn_rbot}
C {lab_pin.sym} 2560 30 0 0 {name=l_rn_rbot_1 sig_type=std_logic lab=0}
C {cccs.sym} 2720 0 0 0 {name=frn_rbot vnam=vrn_rbot value=1}
C {lab_pin.sym} 2720 -30 0 0 {name=l_frn_rbot_0 sig_type=std_logic lab=x1.tap}
C {lab_pin.sym} 2720 30 0 0 {name=l_frn_rbot_1 sig_type=std_logic lab=vss}
C {vsource.sym} 2880 0 0 0 {name=vrn_rin value="dc 0"}
C {lab_pin.sym} 2880 -30 0 0 {name=l_vrn_rin_0 sig_type=std_logic lab=nrn_rin}
C {lab_pin.sym} 2880 30 0 0 {name=l_vrn_rin_1 sig_type=std_logic lab=0}
C {res.sym} 3040 0 0 0 {name=rn_rin value=10142.5 m=1}
C {lab_pin.sym} 3040 -30 0 0 {name=l_rn_rin_0 sig_type=std_logic lab=nrn_rin}
C {lab_pin.sym} 3040 30 0 0 {name=l_rn_rin_1 sig_type=std_logic lab=0}
C {cccs.sym} 3200 0 0 0 {name=frn_rin vnam=vrn_rin value=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l_frn_rin_0 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3200 30 0 0 {name=l_frn_rin_1 sig_type=std_logic lab=x1.ref}
C {vsource.sym} 3360 0 0 0 {name=vrn_rh value="dc 0"}
C {lab_pin.sym} 3360 -30 0 0 {name=l_vrn_rh_0 sig_type=std_logic lab=nrn_rh}
C {lab_pin.sym} 3360 30 0 0 {name=l_vrn_rh_1 sig_type=std_logic lab=0}
C {res.sym} 3520 0 0 0 {name=rn_rh value=2.74708e+06 m=1}
C {lab_pin.sym} 3520 -30 0 0 {name=l_rn_rh_0 sig_type=std_logic lab=nrn_rh}
C {lab_pin.sym} 3520 30 0 0 {name=l_rn_rh_1 sig_type=std_logic lab=0}
C {cccs.sym} 3680 0 0 0 {name=frn_rh vnam=vrn_rh value=1}
C {lab_pin.sym} 3680 -30 0 0 {name=l_frn_rh_0 sig_type=std_logic lab=x1.fb}
C {lab_pin.sym} 3680 30 0 0 {name=l_frn_rh_1 sig_type=std_logic lab=x1.ref}
C {vsource.sym} 3840 0 0 0 {name=vrn_rb value="dc 0"}
C {lab_pin.sym} 3840 -30 0 0 {name=l_vrn_rb_0 sig_type=std_logic lab=nrn_rb}
C {lab_pin.sym} 3840 30 0 0 {name=l_vrn_rb_1 sig_type=std_logic lab=0}
C {res.sym} 4000 0 0 0 {name=rn_rb value=1.94165e+06 m=1}
C {lab_pin.sym} 4000 -30 0 0 {name=l_rn_rb_0 sig_type=std_logic lab=nrn_rb}
C {lab_pin.sym} 4000 30 0 0 {name=l_rn_rb_1 sig_type=std_logic lab=0}
C {cccs.sym} 4160 0 0 0 {name=frn_rb vnam=vrn_rb value=1}
C {lab_pin.sym} 4160 -30 0 0 {name=l_frn_rb_0 sig_type=std_logic lab=x1.ib}
C {lab_pin.sym} 4160 30 0 0 {name=l_frn_rb_1 sig_type=std_logic lab=vss}
C {vsource.sym} 4320 0 0 0 {name=vrn_rs value="dc 0"}
C {lab_pin.sym} 4320 -30 0 0 {name=l_vrn_rs_0 sig_type=std_logic lab=nrn_rs}
C {lab_pin.sym} 4320 30 0 0 {name=l_vrn_rs_1 sig_type=std_logic lab=0}
C {res.sym} 4480 0 0 0 {name=rn_rs value=2.9124e+06 m=1}
C {lab_pin.sym} 4480 -30 0 0 {name=l_rn_rs_0 sig_type=std_logic lab=nrn_rs}
C {lab_pin.sym} 4480 30 0 0 {name=l_rn_rs_1 sig_type=std_logic lab=0}
C {cccs.sym} 4640 0 0 0 {name=frn_rs vnam=vrn_rs value=1}
C {lab_pin.sym} 4640 -30 0 0 {name=l_frn_rs_0 sig_type=std_logic lab=x1.s}
C {lab_pin.sym} 4640 30 0 0 {name=l_frn_rs_1 sig_type=std_logic lab=vss}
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
* The resistors' thermal noise: the kit writes the res_xhigh_po body as a
* resistance that depends on the voltage across it, which ngspice makes a
* behavioural source with no noise (only the two heads keep theirs: a
* 147 kohm part, 0.35 by 20 um, shows 1.93 nV/rtHz, the heads' 224 ohm,
* against 49 for its value). The bench's noise-equivalent model adds it:
* beside each resistor (Rtop, Rbot, Rin, Rh, Rb, Rs) a loop of an ideal
* resistor rn_<name> and a 0 V source, whose current a unity CCCS
* frn_<name> injects between the resistor's two nets (x1.tap, x1.ref, ...
* inside the block): no DC current, a noise current 4kT/Rn at the run's
* temperature. Rn = R^2/Rbody from the drawn value (the sizes' W and L
* through the kit's model: the body and its two heads, R = Rbody + 2
* Rhead), so the open-circuit noise across the resistor is the body's
* 4kT Rbody, and with the heads' 4kT R. Why the drawn value: it is the
* value ngspice simulates at every run of this bench: the kit keeps the
* resistors nominal in all five corners, and ngspice applies the model's
* temperature coefficients to the heads only (a 147 kohm part reads the
* same V/I at -40, 27 and 125 C within its heads' 39 ohm); the operating
* point cannot give it for a resistor without current. Left out: the
* heads' temperature coefficient in Rn (under 0.1 % of these resistors)
* and a process sample's sheet resistance (corner mc: Rn stays nominal).
* rnoise_<rn name>_v: each added source's part of the figure, from
* ngspice's per-device contributions; noise_r_v their sum in power (the
* resistor bodies' part of the figure). gain.dat: |v(out)/v(vdd)| over the
* band (a test's hand figure integrates it).
* Results: noise_v (the figure), vout_rms_v (output rms over the band),
* gain_vv (|v(out)/v(vdd)| at the band's bottom), out_v (out's DC level),
* servo_rel, bw_hz (-3 dB of the gain) and noise_bw_v (the figure of
* earlier releases: the input-referred density integrated from the band's
* bottom to bw_hz); where the gain does not fall 3 dB within the band both
* are the token no_event (tcl/bench.tcl; bw is preset only to tell whether
* meas set it). echo prints 6 digits:
* noise.txt holds noise_v, vout_rms_v and gain_vv at 12 (bod::post takes
* them).
.control
set numdgt=12
op
* The operating point the analyses start from, checked by the tool (tcl/oppoint.tcl).
* adpole:oppoint op
let out_v = v(out)
echo out_v $&out_v > results.txt
ac dec 50 10 10e6
let g = abs(v(out))
let g0 = g[0]
let servo_rel = abs(v(vref)[0]) / abs(v(x1.tap)[0])
let gdb = db(g / g0)
let bw = 0
wrdata gain.dat g
meas ac bw when gdb=-3 fall=1
echo gain_vv $&g0 >> results.txt
echo servo_rel $&servo_rel >> results.txt
if bw > 0
  let bw_hz = bw
  echo bw_hz $&bw_hz >> results.txt
else
  echo bw_hz no_event >> results.txt
end
* The integrated plot is current after a swept noise run; ac1 is the AC
* plot above.
* The trailing 1: every device's contribution, integrated (onoise_total_<device>).
noise v(out) vvdd dec 50 10 10e6 1
let vout_rms_v = onoise_total
let gain_vv = ac1.g0
let noise_v = vout_rms_v / gain_vv
echo vout_rms_v $&vout_rms_v >> results.txt
echo noise_v $&noise_v >> results.txt
let rsq = 0
let rn = onoise_total_rn_rtop / gain_vv
echo rnoise_rtop_v $&rn >> results.txt
let rsq = rsq + rn * rn
let rn = onoise_total_rn_rbot / gain_vv
echo rnoise_rbot_v $&rn >> results.txt
let rsq = rsq + rn * rn
let rn = onoise_total_rn_rin / gain_vv
echo rnoise_rin_v $&rn >> results.txt
let rsq = rsq + rn * rn
let rn = onoise_total_rn_rh / gain_vv
echo rnoise_rh_v $&rn >> results.txt
let rsq = rsq + rn * rn
let rn = onoise_total_rn_rb / gain_vv
echo rnoise_rb_v $&rn >> results.txt
let rsq = rsq + rn * rn
let rn = onoise_total_rn_rs / gain_vv
echo rnoise_rs_v $&rn >> results.txt
let rsq = rsq + rn * rn
let noise_r_v = sqrt(rsq)
echo noise_r_v $&noise_r_v >> results.txt
print noise_v vout_rms_v gain_vv > noise.txt
if ac1.bw > 0
  noise v(out) vvdd dec 50 10 $&ac1.bw
  let noise_bw_v = inoise_total
  echo noise_bw_v $&noise_bw_v >> results.txt
else
  echo noise_bw_v no_event >> results.txt
end
echo adpole_done > done.flag
.endc
"}
