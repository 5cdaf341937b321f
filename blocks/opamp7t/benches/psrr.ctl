* opamp7t_tb-psrr: unity-gain follower, a 1 V AC ripple on one supply at a
* time; closed-loop signal gain is 1, so PSRR = 1/|v(out)/v(supply)|, at
* the spec's f_rr (@FRR@ Hz).
.control
op
* The operating point the analyses start from, checked by the tool (tcl/oppoint.tcl).
* adpole:oppoint op
alter @vvdd[acmag] = 1
alter @vvss[acmag] = 0
ac dec @PPD@ 1 100Meg
let pdd = -db(v(out)/v(vdd))
meas ac psrr_vdd find pdd at=@FRR@
echo psrr_vdd_db $&psrr_vdd > results.txt
alter @vvdd[acmag] = 0
alter @vvss[acmag] = 1
ac dec @PPD@ 1 100Meg
let pss = -db(v(out)/v(vss))
meas ac psrr_vss find pss at=@FRR@
echo psrr_vss_db $&psrr_vss >> results.txt
echo adpole_done > done.flag
.endc
