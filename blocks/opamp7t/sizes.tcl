# Sizes of block opamp7t, written by 'adpole size opamp7t' at 0193501 (the designer's procedure over the whole operating range, issue 23; not found: icmr_lo and swing_hi miss, see KNOWN_GAPS.md: the design written is the one that meets every other row).
# Units: um for w and l, F for c, ohm for r, A for currents.
block opamp7t
devices {
    M1 {type pfet_01v8 w 408.76 l 0.5 nf 44 role pair}
    M2 {type pfet_01v8 w 408.76 l 0.5 nf 44 role pair}
    M3 {type nfet_01v8 w 46.48 l 4 nf 8 role load}
    M4 {type nfet_01v8 w 46.48 l 4 nf 8 role load}
    M5 {type nfet_01v8 w 50 l 1 nf 5 role driver}
    M6 {type pfet_01v8 w 1087.56 l 1 nf 57 role source2}
    M7 {type pfet_01v8 w 57.24 l 1 nf 3 role bias}
    M8 {type pfet_01v8 w 858.6 l 1 nf 45 role tail}
    Cc {type cap_mim_m3_1 w 29.2 l 29.2 mult 2 c 3.44569e-12}
    Rz {type res_xhigh_po w 1.41 l 1.26 mult 1 r 1845.39}
}
bias {ibias 5e-06 itail 7.5e-05 i5 9.5e-05}
choices {rz 2.5 corner tt temp 27 cc_min_pm 2.71346e-12 gmid_pair 17.25 gmid_load 12 gmid_src 17 gmid_drv 14.2603 rounds 4 point {g1 17.25 l1 0.5 g3 12 l3 4 l5 1 l6 1 g6 17 rz 2.5 k 15 m 19 cc 3.4449092307789302e-12}}
