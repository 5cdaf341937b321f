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
C {lab_pin.sym} 380 40 0 0 {name=l_x1_1 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 0 0 0 {name=l_x1_2 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 -80 0 0 {name=l_x1_3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 80 0 0 {name=l_x1_4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 80 0 0 {name=l_x1_5 sig_type=std_logic lab=ibias}
C {capa.sym} 640 0 0 0 {name=cl value=\{cl\} m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l_cl_0 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 30 0 0 {name=l_cl_1 sig_type=std_logic lab=0}
C {vsource.sym} 800 0 0 0 {name=vin value="dc \{vcm\}"}
C {lab_pin.sym} 800 -30 0 0 {name=l_vin_0 sig_type=std_logic lab=inp}
C {lab_pin.sym} 800 30 0 0 {name=l_vin_1 sig_type=std_logic lab=0}
C {vsource.sym} 960 0 0 0 {name=vprobe value="dc 0 ac 1"}
C {lab_pin.sym} 960 -30 0 0 {name=l_vprobe_0 sig_type=std_logic lab=inn}
C {lab_pin.sym} 960 30 0 0 {name=l_vprobe_1 sig_type=std_logic lab=out}
C {isource.sym} 1120 0 0 0 {name=iprobe value="dc 0 ac 0"}
C {lab_pin.sym} 1120 -30 0 0 {name=l_iprobe_0 sig_type=std_logic lab=0}
C {lab_pin.sym} 1120 30 0 0 {name=l_iprobe_1 sig_type=std_logic lab=inn}
C {code_shown.sym} 0 300 0 0 {name=models only_toplevel=false value=".include corner.spice"}
C {code_shown.sym} 400 300 0 0 {name=control only_toplevel=false value=".nodeset v(x1.tail)=1.5 v(x1.n1)=0.8 v(x1.n2)=0.8 v(out)=0.4
* opamp7t_tb-loopgain: loop gain at unity feedback by a Tian probe.
* vprobe (voltage injection) sits between out (a side) and inn (b side),
* iprobe injects current into inn. Tv = -v(out)/v(inn) with the voltage
* injected, Ti = i(vprobe)/(1 - i(vprobe)) with the current injected, and
* T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's general feedback theorem).
* A loop gain that never falls through 0 dB in the sweep writes the token
* no_event for gb_hz and pm_deg (tcl/bench.tcl), failed measurements that
* fail their rows; gb_hz is preset only to tell whether meas set it (a set
* one lies above 0 Hz), and what results.txt gets is its copy gb.
.control
set wr_singlescale
set wr_vecnames
op
* The operating point the analyses start from, checked by the tool (tcl/oppoint.tcl).
* adpole:oppoint op
let idd = -i(vvdd)
echo idd_a $&idd > results.txt
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1 10G
let tv = -v(out)/v(inn)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 10G
let ti = i(vprobe)/(1 - i(vprobe))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac a0_db find tdb at=1
let gb_hz = 0
meas ac gb_hz when tdb=0 fall=1
echo a0_db $&a0_db >> results.txt
if gb_hz > 0
  meas ac ph_gb find tph at=gb_hz
  let pm = 180 + ph_gb
  let gb = gb_hz
  echo gb_hz $&gb >> results.txt
  echo pm_deg $&pm >> results.txt
else
  echo gb_hz no_event >> results.txt
  echo pm_deg no_event >> results.txt
end
wrdata loopgain.dat tdb tph
* Open-loop DC gain, same bench: the DC value of vprobe walks v(out) by
* +-20 mV while the loop holds the inputs at vcm (a sweep of vin would
* move the common mode too); A0 = d v(out) / d (v(inp) - v(inn)).
option reltol=1e-9 vntol=1e-14 abstol=1e-18
dc vprobe -0.02 0.02 0.01
let verr = v(inp) - v(inn)
let a0dc = (v(out)[length(verr)-1] - v(out)[0])/(verr[length(verr)-1] - verr[0])
* A walk whose points land on different solutions (gmin stepping at each,
* a 5 pF design at tt 125 C) gives no gain and no a0_dc_db line (db of it
* stopped the run, and the loop gain's figures with it; this check of the
* probe's A0 is no row of the spec).
if a0dc > 0
  let a0dcdb = db(a0dc)
  echo a0_dc_db $&a0dcdb >> results.txt
end
echo adpole_done > done.flag
.endc
"}
