* bod_tb-noise: vdd at @TRIPF@ V (ac source), out held at vdd/2 by the
* bench's slow servo on vref. Input-referred rms noise: the output rms from
* 10 Hz to 10 MHz over the DC gain from vdd to out (at 10 Hz).
.control
op
ac lin 1 10 10
let g = abs(v(out))
noise v(out) vvdd dec 20 10 10Meg
let on = onoise_total
let vn = on / ac1.g
let gg = ac1.g
echo gain_vv $&gg > results.txt
echo noise_out_v $&on >> results.txt
echo noise_v $&vn >> results.txt
echo adpole_done > done.flag
.endc
