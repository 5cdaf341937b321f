# Sizes of block bod, written by 'adpole size bod.spec'.
# Units: um for w and l, F for c, ohm for r, A for currents.
block bod
devices {
    M1 {type pfet_01v8 w 73.6 l 2 nf 8 role pair}
    M2 {type pfet_01v8 w 73.6 l 2 nf 8 role pair}
    M3 {type nfet_01v8 w 91.2 l 4 nf 10 role load}
    M4 {type nfet_01v8 w 91.2 l 4 nf 10 role load}
    M5 {type nfet_01v8 w 22.8 l 0.5 nf 3 role driver}
    M6 {type pfet_01v8 w 5.24 l 2 nf 2 role source2}
    M7 {type pfet_01v8 w 2.62 l 2 nf 1 role bias}
    M8 {type pfet_01v8 w 5.24 l 2 nf 2 role tail}
    MN9 {type nfet_01v8 w 0.42 l 0.5 nf 1 role inverter}
    MP9 {type pfet_01v8 w 1 l 0.5 nf 1 role inverter}
    MN10 {type nfet_01v8 w 0.42 l 0.5 nf 1 role inverter}
    MP10 {type pfet_01v8 w 1 l 0.5 nf 1 role inverter}
    MN11 {type nfet_01v8 w 0.42 l 0.5 nf 1 role inverter}
    MP11 {type pfet_01v8 w 1 l 0.5 nf 1 role inverter}
    Rtop {type res_xhigh_po w 1.41 l 1061.9 mult 1 r 1.56858e+06}
    Rbot {type res_xhigh_po w 1.41 l 156.64 mult 1 r 231416}
    Rin {type res_xhigh_po w 1.41 l 6.74 mult 1 r 10000}
    Rh {type res_xhigh_po w 1.41 l 1859.65 mult 1 r 2.74694e+06}
    Rb {type res_xhigh_po w 0.35 l 263.24 mult 1 r 1.94146e+06}
    Rs {type res_xhigh_po w 0.35 l 394.85 mult 1 r 2.91219e+06}
}
bias {ibias 2.5e-07 itail 5e-07 i5 5e-07}
choices {corner tt temp 27 k 0.128564 r 0.0036272 vref 0.2 vsg7 1.06463}
