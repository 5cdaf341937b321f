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
* The operating point the analyses start from, checked by the tool (tcl/oppoint.tcl).
* adpole:oppoint op
let out_v = v(out)
echo out_v $&out_v > results.txt
ac dec 50 @FLO@ @FHI@
let g = abs(v(out))
let g0 = g[0]
let servo_rel = abs(v(vref)[0]) / abs(v(x1.tap)[0])
let gdb = db(g / g0)
let bw = @FHI@
meas ac bw when gdb=-3 fall=1
echo gain_vv $&g0 >> results.txt
echo servo_rel $&servo_rel >> results.txt
echo bw_hz $&bw >> results.txt
* The integrated plot is current after a swept noise run; ac1 is the AC
* plot above.
noise v(out) vvdd dec 50 @FLO@ @FHI@
let vout_rms_v = onoise_total
let gain_vv = ac1.g0
let noise_v = vout_rms_v / gain_vv
echo vout_rms_v $&vout_rms_v >> results.txt
echo noise_v $&noise_v >> results.txt
print noise_v vout_rms_v gain_vv > noise.txt
noise v(out) vvdd dec 50 @FLO@ $&ac1.bw
let noise_bw_v = inoise_total
echo noise_bw_v $&noise_bw_v >> results.txt
echo adpole_done > done.flag
.endc
