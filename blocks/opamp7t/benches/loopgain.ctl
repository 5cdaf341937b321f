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
ac dec @PPD@ 1 10G
let tv = -v(out)/v(inn)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec @PPD@ 1 10G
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
