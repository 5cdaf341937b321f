# Model bins of the kit's FETs (generated: do not edit).
# From $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice (section tt) and
# continuous/models_fet.spice (beside it), by bins::generate.
# Regenerate from the repository's top folder:
#   echo 'lappend auto_path tcl; package require adpole; bins::generate' | tclsh
# Per kit model: the binned card its subcircuit names, and one
# {lmin_um lmax_um wmin_um wmax_um} per card <card>.1, .2, ... in order;
# W is the finger width (w/nf). A bin holds lmin <= L < lmax and
# wmin <= W < wmax (see tcl/bins.tcl). 'bins_as M': the same bins as M's.

devices {
    sky130_fd_pr__nfet_01v8 {
        card nshort_model
        bins {
            {8 20.2 7 1010}
            {4 8 7 1010}
            {2 4 7 1010}
            {1 2 7 1010}
            {0.5 1 7 1010}
            {0.25 0.5 7 1010}
            {0.18 0.25 7 1010}
            {0.15 0.18 7 1010}
            {8 20.2 5 7}
            {4 8 5 7}
            {2 4 5 7}
            {1 2 5 7}
            {0.5 1 5 7}
            {0.25 0.5 5 7}
            {0.18 0.25 5 7}
            {0.15 0.18 5 7}
            {8 20.2 3 5}
            {4 8 3 5}
            {2 4 3 5}
            {1 2 3 5}
            {0.5 1 3 5}
            {0.25 0.5 3 5}
            {0.18 0.25 3 5}
            {0.15 0.18 3 5}
            {8 20.2 1 3}
            {4 8 1 3}
            {2 4 1 3}
            {1 2 1 3}
            {0.5 1 1 3}
            {0.25 0.5 1 3}
            {0.18 0.25 1 3}
            {0.15 0.18 1 3}
            {8 20.2 0.55 1}
            {4 8 0.55 1}
            {2 4 0.55 1}
            {1 2 0.55 1}
            {0.5 1 0.55 1}
            {0.25 0.5 0.55 1}
            {0.18 0.25 0.55 1}
            {0.15 0.18 0.55 1}
            {8 20.2 0.42 0.55}
            {4 8 0.42 0.55}
            {2 4 0.42 0.55}
            {1 2 0.42 0.55}
            {0.5 1 0.42 0.55}
            {0.25 0.5 0.42 0.55}
            {0.18 0.25 0.42 0.55}
            {0.15 0.18 0.42 0.55}
        }
    }
    sky130_fd_pr__pfet_01v8 {
        card pshort_model
        bins_as sky130_fd_pr__nfet_01v8
    }
}
