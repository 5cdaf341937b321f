* opamp7t_tb-noise: input-referred noise of the unity-gain follower
* (inoise = output noise over the closed-loop gain): the spectrum, spot
* densities at 10 Hz, 1 kHz and the spec's f_spot (@FSPOT@ Hz), and the rms
* over the spec's band f_int_lo to f_int_hi (@FLO@ to @FHI@ Hz).
* (A swept noise run leaves its integrated plot current, a one-point run
* its spectral plot.)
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
noise v(out) vin lin 1 @FSPOT@ @FSPOT@
let n1m = inoise_spectrum
echo noise_1m_v $&n1m >> results.txt
noise v(out) vin dec @PPD@ @FLO@ @FHI@
let ntot = inoise_total
echo noise_int_v $&ntot >> results.txt
echo adpole_done > done.flag
.endc
