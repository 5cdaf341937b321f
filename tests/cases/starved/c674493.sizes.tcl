# Sizes of block opamp7t, written by 'adpole size opamp7t.spec'.
# Units: um for w and l, F for c, ohm for r, A for currents.
block opamp7t
devices {
    M1 {type pfet_01v8 w 122.22 l 1.4 nf 14 role pair}
    M2 {type pfet_01v8 w 122.22 l 1.4 nf 14 role pair}
    M3 {type nfet_01v8 w 9.91 l 2.8 nf 1 role load}
    M4 {type nfet_01v8 w 9.91 l 2.8 nf 1 role load}
    M5 {type nfet_01v8 w 8.97 l 0.25 nf 1 role driver}
    M6 {type pfet_01v8 w 117.53 l 0.7 nf 23 role source2}
    M7 {type pfet_01v8 w 5.11 l 0.7 nf 1 role bias}
    M8 {type pfet_01v8 w 71.54 l 0.7 nf 14 role tail}
    Cc {type cap_mim_m3_1 w 26.46 l 26.46 mult 2 c 2.83237e-12}
    Rz {type res_xhigh_po w 2.85 l 1.13 mult 1 r 814.464}
}
bias {ibias 5e-06 itail 7e-05 i5 0.000115}
choices {rz cancel corner tt temp 27 cc_min_pm 2.15842e-12 gmid_load 7 gmid_drv 11.2556}
