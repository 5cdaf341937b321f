* opamp7t_tb-cmrr: unity-gain follower with the same AC source at inp and in
* series between out and inn (vcmfb): both inputs move together and
* v(out)/v(cm) = Acm/(1 + Adm), so CMRR = 1/|v(out)/v(cm)|, at the spec's
* f_rr (@FRR@ Hz).
.control
op
* The operating point the analyses start from, checked by the tool (tcl/oppoint.tcl).
* adpole:oppoint op
ac dec @PPD@ 1 100Meg
let c = -db(v(out)/v(inp))
meas ac cmrr find c at=@FRR@
echo cmrr_db $&cmrr > results.txt
echo adpole_done > done.flag
.endc
