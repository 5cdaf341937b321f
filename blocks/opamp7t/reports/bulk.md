# The op amp's input range with the pair's bulk on vdd (a study)

Written by `tclsh bench/bulk.tcl blocks/opamp7t/sizes.tcl build/reach/hi1/sizes.tcl build/reach/hi2/sizes.tcl --out blocks/opamp7t/reports/bulk.md` at a7c3916. ngspice's figures (benches dc and loopgain, bench::run, every run afresh); 'source': the pair's bulk on its common source, as drawn; 'vdd': moved to vdd in the netlist. FAIL: past the spec's limit; 'no crossing': the DC bench's window reached its sweep's end (-0.4 V) without the criterion, the bottom lies under it. No model figure: the tool models the drawn bulk only.

| sizes | bulk | condition | icmr_lo | icmr_hi | a0 | gb | pm | swing_lo | swing_hi | idd |
|---|---|---|---|---|---|---|---|---|---|---|
| blocks/opamp7t/sizes.tcl | source | fs 125 C 1.98 V | 0.1068 FAIL | 1.147 | 78.76 | 26.54 | 64.97 | 0.1262 | 1.912 | 184 |
| blocks/opamp7t/sizes.tcl | source | sf -40 C 1.62 V | -0.3553 | 0.4327 FAIL | 84.18 | 41.9 | 67.08 | 0.06105 | 1.594 | 172.4 |
| blocks/opamp7t/sizes.tcl | source | tt 27 C 1.8 V | -0.1495 | 0.7683 | 82.29 | 33.62 | 68.22 | 0.08481 | 1.76 | 179.4 |
| blocks/opamp7t/sizes.tcl | vdd | fs 125 C 1.98 V | -0.1328 | 1.129 | 75.59 | 26.96 | 64.2 | 0.1499 | 1.888 | 183.3 |
| blocks/opamp7t/sizes.tcl | vdd | sf -40 C 1.62 V | no crossing | 0.4193 FAIL | 83.42 | 41.54 | 63.76 | 0.06415 | 1.592 | 170.7 |
| blocks/opamp7t/sizes.tcl | vdd | tt 27 C 1.8 V | -0.3573 | 0.7521 | 79.72 | 34.57 | 66.02 | 0.09826 | 1.749 | 178.8 |
| build/reach/hi1/sizes.tcl | source | fs 125 C 1.98 V | 0.1601 FAIL | 1.209 | 78.61 | 19.33 FAIL | 66.02 | 0.1273 | 1.911 | 184.3 |
| build/reach/hi1/sizes.tcl | source | sf -40 C 1.62 V | -0.316 | 0.4781 | 83.78 | 30.31 | 66.83 | 0.06266 | 1.593 | 174.2 |
| build/reach/hi1/sizes.tcl | source | tt 27 C 1.8 V | -0.09991 | 0.8244 | 81.99 | 23.65 | 69.34 | 0.0863 | 1.759 | 179.8 |
| build/reach/hi1/sizes.tcl | vdd | fs 125 C 1.98 V | -0.08473 | 1.192 | 75.4 | 19.91 FAIL | 64.79 | 0.1516 | 1.886 | 183.5 |
| build/reach/hi1/sizes.tcl | vdd | sf -40 C 1.62 V | no crossing | 0.4643 | 82.75 | 31.29 | 59.61 FAIL | 0.06689 | 1.589 | 173.4 |
| build/reach/hi1/sizes.tcl | vdd | tt 27 C 1.8 V | -0.3124 | 0.8081 | 79.23 | 24.78 | 65.05 | 0.1012 | 1.746 | 179.2 |
| build/reach/hi2/sizes.tcl | source | fs 125 C 1.98 V | 0.1524 FAIL | 1.192 | 75.05 | 27.9 | 66.87 | 0.1549 | 1.883 | 184.2 |
| build/reach/hi2/sizes.tcl | source | sf -40 C 1.62 V | -0.3342 | 0.4533 | 80.26 | 44.43 | 71.18 | 0.07839 | 1.581 | 173.5 |
| build/reach/hi2/sizes.tcl | source | tt 27 C 1.8 V | -0.1168 | 0.8003 | 78.46 | 34.68 | 71.13 | 0.1058 | 1.743 | 179.6 |
| build/reach/hi2/sizes.tcl | vdd | fs 125 C 1.98 V | -0.09673 | 1.174 | 76.36 | 28.57 | 66.17 | 0.1435 | 1.895 | 183.4 |
| build/reach/hi2/sizes.tcl | vdd | sf -40 C 1.62 V | no crossing | 0.44 FAIL | 80.34 | 44.83 | 68.62 | 0.07804 | 1.581 | 172.3 |
| build/reach/hi2/sizes.tcl | vdd | tt 27 C 1.8 V | -0.3289 | 0.7841 | 78.89 | 35.78 | 69.58 | 0.1031 | 1.745 | 179 |
