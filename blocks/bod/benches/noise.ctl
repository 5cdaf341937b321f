* bod_tb-noise: vdd at @TRIPF@ V (ac source), out held at vdd/2 by the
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
