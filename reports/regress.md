# Regression over the specification suite

Written by `adpole regress` (make regress): every spec of specs/ and each block's own, sized with --verify and benched at every condition of its full form. Model / ngspice: the worst prediction error of the full model over the conditions (GB and noise in %, PM in deg, A0 in dB), and the worst-case figures.

| spec | model vs ngspice | checks passing | result |
|---|---|---|---|
| bod |  | 225 of 225 | meets every row |
| opamp7t | gb +6.86% (worst 13.06); pm -3.25 (worst 61.85); a0 -0.725 (worst 70.88); noise_1mhz -3.04% (worst 17.7) | 627 of 720 | meets every row |
| cl0p5 | gb -2.96% (worst 26.38); pm -0.799 (worst 62.73); a0 -0.509 (worst 71.18); noise_1mhz +1.52% (worst 19.69) | 720 of 720 | meets every row |
| cl10p | gb -0.68% (worst 5.278); pm -0.667 (worst 65.57); a0 +1.14 (worst 71.6); noise_1mhz +0.846% (worst 27.25) | 708 of 720 | misses icmr_lo@ff, icmr_lo@fs, icmr_lo@ss, icmr_lo@tt |
| cl20p | gb -0.951% (worst 6.653); pm -0.238 (worst 64.47); a0 -0.957 (worst 71.17); noise_1mhz +0.788% (worst 18.47) | 708 of 720 | misses icmr_lo@ff, icmr_lo@fs, icmr_lo@ss, icmr_lo@tt |
| cl5p | gb -2.88% (worst 10.37); pm -0.61 (worst 61); a0 -0.506 (worst 75.11); noise_1mhz +1.78% (worst 19.49) | 718 of 720 | misses icmr_lo@ss |
| hs1m | gb +1.61% (worst 55.83); pm -1.12 (worst 64.94); a0 -0.471 (worst 66.83); noise_1mhz -0.509% (worst 9.688) | 712 of 720 | misses icmr_lo@ss, offset@tt, swing_lo@ff, swing_lo@fs |
| hs2m | gb +1.76% (worst 104); pm +0.274 (worst 61.34); a0 -0.451 (worst 66.72); noise_1mhz -0.388% (worst 9.964) | 720 of 720 | meets every row |
| lp20u | - | bench failed: /tmp/rg6/build/regress/lp20u/run/dc_tt_27_1.71/sw_lo.dat: no swing_lo_v crossing in the DC window, which stops short of the sweep's end (the ramp's bracket missed) | FAIL |
| lp50u | gb -1.97% (worst 4.434); pm -0.67 (worst 68.44); a0 -0.863 (worst 75.37); noise_1mhz -1.48% (worst 51.38) | 714 of 720 | misses icmr_lo@fs, icmr_lo@ss |
| x-gb | - | refused: infeasible: gb at the design corner tt 27C 1.8V: GB 125 MHz with 66 deg needs p2 above 281 MHz: gm5/CL exceeds what 200 uA allows | as expected |
| x-idd | - | refused: infeasible: noise_1mhz at the design corner tt 27C 1.8V: the input pair alone (2 x 11.9 uA for the noise target) exceeds the supply-current budget | as expected |
| x-noise | - | refused: infeasible: noise_1mhz at the design corner tt 27C 1.8V: the input pair alone (2 x 104 uA for the noise target) exceeds the supply-current budget | as expected |
