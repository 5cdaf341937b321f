# Sizes of block opamp7t, written by 'adpole size opamp7t --from blocks/opamp7t/sizes.tcl --verify' at 7721c9b (issue 23: the designer's procedure over the whole operating range, started from the design committed at fea3517, its currents kept; not found: icmr_lo and icmr_hi miss, see KNOWN_GAPS.md: the design written is the one that meets every other row; --verify: the loop-gain, noise, slew and step benches pass in ngspice at their rows' predicted worst conditions).
# Units: um for w and l, F for c, ohm for r, A for currents.
block opamp7t
devices {
    M1 {type pfet_01v8 w 492.44 l 0.7 nf 52 role pair}
    M2 {type pfet_01v8 w 492.44 l 0.7 nf 52 role pair}
    M3 {type nfet_01v8 w 46.48 l 4 nf 8 role load}
    M4 {type nfet_01v8 w 46.48 l 4 nf 8 role load}
    M5 {type nfet_01v8 w 51.3 l 1 nf 6 role driver}
    M6 {type pfet_01v8 w 819.52 l 0.7 nf 52 role source2}
    M7 {type pfet_01v8 w 63.04 l 0.7 nf 4 role bias}
    M8 {type pfet_01v8 w 630.4 l 0.7 nf 40 role tail}
    Cc {type cap_mim_m3_1 w 26.73 l 26.73 mult 2 c 2.89014e-12}
    Rz {type res_xhigh_po w 1.41 l 1.47 mult 1 r 2157.68}
}
bias {ibias 7.5e-06 itail 7.5e-05 i5 9.75e-05}
choices {rz 3 corner tt temp 27 cc_min_pm 2.63005e-12 gmid_pair 17.25 gmid_load 12 gmid_src 17 gmid_drv 14.2603 rounds 2 point {g1 17.25 l1 0.7 g3 12 l3 4 l5 1 l6 0.7 g6 17 rz 3 k 10 m 13 cc 2.8900233523982863e-12}}
