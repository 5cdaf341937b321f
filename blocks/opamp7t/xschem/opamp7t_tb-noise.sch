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
C {lab_pin.sym} 380 40 0 0 {name=l_x1_1 sig_type=std_logic lab=out}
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
C {vsource.sym} 960 0 0 0 {name=vrn_rz value="dc 0"}
C {lab_pin.sym} 960 -30 0 0 {name=l_vrn_rz_0 sig_type=std_logic lab=nrn_rz}
C {lab_pin.sym} 960 30 0 0 {name=l_vrn_rz_1 sig_type=std_logic lab=0}
C {res.sym} 1120 0 0 0 {name=rn_rz value=2365.16 m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l_rn_rz_0 sig_type=std_logic lab=nrn_rz}
C {lab_pin.sym} 1120 30 0 0 {name=l_rn_rz_1 sig_type=std_logic lab=0}
C {cccs.sym} 1280 0 0 0 {name=frn_rz vnam=vrn_rz value=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l_frn_rz_0 sig_type=std_logic lab=x1.n2}
C {lab_pin.sym} 1280 30 0 0 {name=l_frn_rz_1 sig_type=std_logic lab=x1.nz}
C {code_shown.sym} 0 300 0 0 {name=models only_toplevel=false value=".include corner.spice"}
C {code_shown.sym} 400 300 0 0 {name=control only_toplevel=false value=".nodeset v(x1.tail)=1.5 v(x1.n1)=0.8 v(x1.n2)=0.8 v(out)=0.4
* opamp7t_tb-noise: input-referred noise of the unity-gain follower
* (inoise = output noise over the closed-loop gain): the spectrum, spot
* densities at 10 Hz, 1 kHz and the spec's f_spot (1e6 Hz), and the rms
* over the spec's band f_int_lo to f_int_hi (10 to 100e3 Hz).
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
* figure at 1e6 Hz and of the rms over the band, from ngspice's
* per-device contributions (the runs' trailing 1).
.control
op
* The operating point the analyses start from, checked by the tool (tcl/oppoint.tcl).
* adpole:oppoint op
noise v(out) vin dec 20 1 100Meg
setplot noise1
wrdata noise.dat inoise_spectrum
noise v(out) vin lin 1 10 10
let n10 = inoise_spectrum
echo noise_10_v $&n10 > results.txt
noise v(out) vin lin 1 1k 1k
let n1k = inoise_spectrum
echo noise_1k_v $&n1k >> results.txt
noise v(out) vin lin 1 1e6 1e6 1
let n1m = inoise_spectrum
echo noise_1m_v $&n1m >> results.txt
let rz = sqrt(0 + onoise_rn_rz * onoise_rn_rz) / abs(onoise_spectrum / inoise_spectrum)
echo noise_rz_1m_v $&rz >> results.txt
noise v(out) vin dec 20 10 100e3 1
let ntot = inoise_total
echo noise_int_v $&ntot >> results.txt
let rz = sqrt(0 + inoise_total_rn_rz * inoise_total_rn_rz)
echo noise_rz_int_v $&rz >> results.txt
echo adpole_done > done.flag
.endc
"}
