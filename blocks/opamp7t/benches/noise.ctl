* opamp7t_tb-noise: input-referred noise of the unity-gain follower
* (inoise = output noise over the closed-loop gain): the spectrum, spot
* densities at 10 Hz, 1 kHz and the spec's f_spot (@FSPOT@ Hz), and the rms
* over the spec's band f_int_lo to f_int_hi (@FLO@ to @FHI@ Hz).
* (A swept noise run leaves its integrated plot current, a one-point run
* its spectral plot.)
* Rz's thermal noise: the kit writes the res_xhigh_po body as a resistance
* that depends on the voltage across it, which ngspice makes a behavioural
* source with no noise (only the two heads keep theirs: 90 of the 885 ohm
* of a 2.85 by 1.17 um strip). The bench's noise-equivalent model adds it:
* beside each strip of Rz a loop of an ideal resistor rn_<strip> and a 0 V
* source, whose current a unity CCCS frn_<strip> injects between Rz's two
* nets inside the block (x1.n2, x1.nz; the layout labels both, so the
* extraction has them too, and a netlist without them is refused before
* the run): no DC current, a noise current 4kT/Rn at the run's
* temperature. Rn = R^2/Rbody from the drawn value (the sizes' W and L
* through the kit's model: the body and its two heads, R = Rbody + 2
* Rhead), so the open-circuit noise across Rz is the body's 4kT Rbody,
* and with the heads' 4kT R. Why the drawn value: Rz carries no DC current
* (it is in series with Cc), so the operating point cannot give it; and it
* is the value ngspice simulates at every run: the kit keeps the resistors
* nominal in all five corners, and ngspice applies the model's temperature
* coefficients to the heads only. Left out: the heads' temperature
* coefficient in Rn (at 125 C Rz's noise power reads some 3 % low) and a
* process sample's sheet resistance (corner mc: Rn stays nominal).
* noise_rz_1m_v, noise_rz_int_v: Rz's part (its added sources') of the spot
* figure at @FSPOT@ Hz and of the rms over the band, from ngspice's
* per-device contributions (the runs' trailing 1).
.control
op
* The operating point the analyses start from, checked by the tool (tcl/oppoint.tcl).
* adpole:oppoint op
noise v(out) vin dec @PPD@ 1 100Meg
setplot noise1
wrdata noise.dat inoise_spectrum
noise v(out) vin lin 1 10 10
let n10 = inoise_spectrum
echo noise_10_v $&n10 > results.txt
noise v(out) vin lin 1 1k 1k
let n1k = inoise_spectrum
echo noise_1k_v $&n1k >> results.txt
noise v(out) vin lin 1 @FSPOT@ @FSPOT@ 1
let n1m = inoise_spectrum
echo noise_1m_v $&n1m >> results.txt
@RSPOT@
echo noise_rz_1m_v $&rz >> results.txt
noise v(out) vin dec @PPD@ @FLO@ @FHI@ 1
let ntot = inoise_total
echo noise_int_v $&ntot >> results.txt
@RINT@
echo noise_rz_int_v $&rz >> results.txt
echo adpole_done > done.flag
.endc
