# amp.tcl -- sets amp: the element list of tests/ssm.test's device-level
# amplifier (tcl/ssm.tcl's element syntax), also timed by bench/ssm.tcl.
#
# A device-level two-stage op amp (8 nodes, 2 voltage-source branches):
# source resistance, NMOS pair with body effect and tail, mirror, second
# stage, Rz-Cc, CL; vin drives inn through rs and a Tian probe (vprobe,
# iprobe) closes unity feedback from out to inp, the mirror side.
set amp {
    {v vin src 0 0 1}
    {r rs src inn 1e3}
    {vccs gm1 n1 tail inp tail 1.2e-4} {g gds1 n1 tail 1e-6} {vccs gmb1 n1 tail 0 tail 2e-5}
    {c cgs1 inp tail 3e-14} {c cgd1 inp n1 5e-15} {c cdb1 n1 0 8e-15}
    {vccs gm2 n2 tail inn tail 1.2e-4} {g gds2 n2 tail 1e-6} {vccs gmb2 n2 tail 0 tail 2e-5}
    {c cgs2 inn tail 3e-14} {c cgd2 inn n2 5e-15} {c cdb2 n2 0 8e-15}
    {g gds5 tail 0 2e-6} {c csb tail 0 6e-14}
    {g gm3 n1 0 1.1e-4} {g gds3 n1 0 1e-6} {c cgs3 n1 0 4e-14}
    {vccs gm4 n2 0 n1 0 1.1e-4} {g gds4 n2 0 1e-6} {c cgd4 n1 n2 4e-15}
    {vccs gm6 out 0 n2 0 1.5e-3} {g gds6 out 0 1.5e-5} {c cgs6 n2 0 2e-13} {c cgd6 n2 out 2e-14}
    {r ro7 out 0 8e4}
    {r rz n2 z 1.5e3} {c cc z out 1.2e-12} {c cl out 0 2e-12}
    {v vprobe inp out 0 0} {i iprobe 0 inp 0}
}
