# Sizes of block opamp7t, written by 'adpole size opamp7t' at 191d618 (the designer's procedure, issue 42).
# Units: um for w and l, F for c, ohm for r, A for currents.
block opamp7t
devices {
    M1 {type pfet_01v8 w 167.8 l 0.7 nf 20 role pair}
    M2 {type pfet_01v8 w 167.8 l 0.7 nf 20 role pair}
    M3 {type nfet_01v8 w 35.12 l 4 nf 4 role load}
    M4 {type nfet_01v8 w 35.12 l 4 nf 4 role load}
    M5 {type nfet_01v8 w 27.12 l 0.25 nf 3 role driver}
    M6 {type pfet_01v8 w 590.31 l 1 nf 21 role source2}
    M7 {type pfet_01v8 w 28.11 l 1 nf 1 role bias}
    M8 {type pfet_01v8 w 477.87 l 1 nf 17 role tail}
    Cc {type cap_mim_m3_1 w 29.9 l 29.9 mult 2 c 3.61201e-12}
    Rz {type res_xhigh_po w 2.85 l 1.17 mult 1 r 837.775}
}
bias {ibias 5e-06 itail 8.5e-05 i5 0.000105}
choices {rz 1.5 corner tt temp 27 cc_min_pm 3.10614e-12 gmid_pair 16 gmid_load 10 gmid_src 16 gmid_drv 17.052 rounds 3 point {g1 16 l1 0.7 g3 10 l3 4 l5 0.25 l6 1 g6 16 rz 1.5 k 17 m 21 cc 3.611651304039757e-12}}
