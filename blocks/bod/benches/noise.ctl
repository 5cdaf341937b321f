* bod_tb-noise: vdd at @TRIPF@ V (ac source), out held at vdd/2 by the
* bench's slow servo on vref, fb held low (vfb). The spec row noise as
* written there: input-referred rms noise = the output's rms noise
* integrated over the band @FLO@ Hz to @FHI@ Hz (params noise_flo,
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
ac dec 50 @FLO@ @FHI@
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
noise v(out) vvdd dec 50 @FLO@ @FHI@ 1
let vout_rms_v = onoise_total
let gain_vv = ac1.g0
let noise_v = vout_rms_v / gain_vv
echo vout_rms_v $&vout_rms_v >> results.txt
echo noise_v $&noise_v >> results.txt
@RNOISE@
print noise_v vout_rms_v gain_vv > noise.txt
if ac1.bw > 0
  noise v(out) vvdd dec 50 @FLO@ $&ac1.bw
  let noise_bw_v = inoise_total
  echo noise_bw_v $&noise_bw_v >> results.txt
else
  echo noise_bw_v no_event >> results.txt
end
echo adpole_done > done.flag
.endc
