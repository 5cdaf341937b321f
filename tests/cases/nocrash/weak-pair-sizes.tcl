# Sizes of block opamp7t: a design of tens-of-ua.spec's search space on which
# the full model raised 'domain error: argument not in valid range' at tt
# 125 C 1.8 V (and, in its search mode, at fs 27 C 1.8 V): opamp7t::Realize at
# f9f1837 of the point {g1 20 l1 0.7 g3 4 l3 6 l5 1 g6 14 l6 1.4 rz cancel
# k 20 m 27 pmt 62} (the pair at gm/ID 20, 10 uA a side; 47 uA in all).
# tests/nocrash.test predicts it; see the spec's head.
# Units: um for w and l, F for c, ohm for r, A for currents.
block opamp7t
devices {
    M1 {type pfet_01v8 w 2803.08 l 0.7 nf 284 role pair}
    M2 {type pfet_01v8 w 2803.08 l 0.7 nf 284 role pair}
    M3 {type nfet_01v8 w 2.32 l 6 nf 4 role load}
    M4 {type nfet_01v8 w 2.32 l 6 nf 4 role load}
    M5 {type nfet_01v8 w 1.35 l 1 nf 1 role driver}
    M6 {type pfet_01v8 w 96.39 l 1.4 nf 27 role source2}
    M7 {type pfet_01v8 w 3.57 l 1.4 nf 1 role bias}
    M8 {type pfet_01v8 w 71.4 l 1.4 nf 20 role tail}
    Cc {type cap_mim_m3_1 w 29.68 l 29.68 mult 26 c 4.62711e-11}
    Rz {type res_xhigh_po w 0.35 l 1.35 mult 1 r 8906.27}
}
bias {ibias 1e-06 itail 2e-05 i5 2.7e-05}
choices {rz cancel corner tt temp 27 cc_min_pm 0 gmid_pair 20 gmid_load 4 gmid_src 14 gmid_drv 4.15853}
