# Regression over the specification suite

Written by `adpole regress` (make regress, from a clean clone at a2763e6 on 6 cores, 78 min): every spec of specs/ and each block's own, sized with --verify and benched at every condition of its full form. Model / ngspice: the worst prediction error of the full model over the conditions (GB and noise in %, PM in deg, A0 in dB), and the worst-case figures.

| spec | model vs ngspice | checks passing | result |
|---|---|---|---|
| bod |  | 225 of 225 | meets every row |
| opamp7t | - | bench failed: /tmp/tmp.alsX4Zh2Zo/r/build/regress/opamp7t/run/dc_sf_-40_1.98/ic_lo.dat: no icmr_lo_v crossing in the DC window, which stops short of the sweep's end (the ramp's bracket missed) | FAIL |
| cl0p5 | gb -2.07% (worst 21.3); pm -1.15 (worst 63.93); a0 -0.451 (worst 73.62); noise_1mhz +1.18% (worst 19.09) | 690 of 720 | misses slew@ff, slew@fs, slew@sf, slew@ss, slew@tt |
| cl10p | gb -1.3% (worst 6.4); pm -0.0736 (worst 68.38); a0 -0.461 (worst 77.86); noise_1mhz +0.938% (worst 27.1) | 720 of 720 | meets every row |
| cl20p | gb -0.938% (worst 7.837); pm -0.104 (worst 62.34); a0 -0.508 (worst 72.54); noise_1mhz +0.506% (worst 18.37) | 717 of 720 | misses icmr_lo@sf |
| cl5p | - | bench failed: ngspice run 'dc_tt_125_1.8' failed: doAnalyses: TRAN:  Timestep too small; time = 2e-08, timestep = 2.5e-18: trouble with node "xin.n2" | FAIL |
| fr-lp50u | - | bench failed: /tmp/tmp.alsX4Zh2Zo/r/build/regress/fr-lp50u/run/dc_fs_125_1.98/sw_hi.dat: no swing_hi_v crossing in the DC window, which stops short of the sweep's end (the ramp's bracket missed) | FAIL |
| hs1m | - | bench failed: ngspice run 'slew_tt_-40_1.8' failed: doAnalyses: TRAN:  Timestep too small; time = 2.5082e-12, timestep = 2.58764e-22: trouble with node "m.x1.xm5.msky130_fd_pr__nfet_01v8#body" | FAIL |
| hs2m | gb -0.461% (worst 103.3); pm +0.496 (worst 61.68); a0 -0.843 (worst 62.21); noise_1mhz +0.195% (worst 8.861) | 674 of 720 | misses icmr_lo@ff, icmr_lo@fs, icmr_lo@sf, icmr_lo@ss, icmr_lo@tt, swing_hi@ff, swing_hi@fs, swing_hi@sf, swing_hi@ss, swing_hi@tt, swing_lo@ff, swing_lo@fs, swing_lo@sf, swing_lo@ss, swing_lo@tt |
| lp20u | - | bench failed: /tmp/tmp.alsX4Zh2Zo/r/build/regress/lp20u/run/dc_tt_27_1.89/sw_hi.dat: no swing_hi_v crossing in the DC window, which stops short of the sweep's end (the ramp's bracket missed) | FAIL |
| lp50u | - | bench failed: /tmp/tmp.alsX4Zh2Zo/r/build/regress/lp50u/run/dc_tt_125_1.71/sw_lo.dat: no swing_lo_v crossing in the DC window, which stops short of the sweep's end (the ramp's bracket missed) | FAIL |
| x-gb | - | refused: out of reach: gb at 45 conditions (ff/fs/sf/ss/tt -40/125/27 1.71/1.8/1.89): best 7.24 MHz at ss 125 1.71 against >= 100 (brief 100); bound: p2 = gm5/CL at gm5 2.82 mS into CL 2e-11 F, within idd <= 200 uA (hand analysis: gb at the design corner tt 27C 1.8V: GB 103 MHz with 62 deg needs p2 above 194 MHz: gm5/CL exceeds what 200 uA allows); slew at 45 conditions (ff/fs/sf/ss/tt -40/125/27 1.71/1.8/1.89): best 4.256 V/us at sf 125 1.71 against >= 10 (brief 10); the best the search reached in 44 rounds; noise_1mhz at 45 conditions (ff/fs/sf/ss/tt -40/125/27 1.71/1.8/1.89): best 31.04 nV/rtHz at sf 125 1.71 against <= 15 (brief 15); bound: thermal noise 4kT gamma/gm of the pair at gm1 0.13 mS (9.9 uA a side at gm/ID 13.1) within idd <= 200 uA; settle at 15 conditions (ff/fs/sf/ss/tt 125 1.71/1.8/1.89): best 204 ns at fs 125 1.71 against <= 200 (brief -); bound: the step bench's input and feedback resistors (1e+05 ohm each, param rstep) draw up to 5.5 uA from the output, which M6 sources with 181 uA; idd at 45 conditions (ff/fs/sf/ss/tt -40/125/27 1.71/1.8/1.89): best 206 uA at fs 125 1.89 against <= 200 (brief 200); the best the search reached in 44 rounds | as expected |
| x-idd | - | refused: out of reach: noise_1mhz at 45 conditions (ff/fs/sf/ss/tt -40/125/27 1.71/1.8/1.89): best 56.9 nV/rtHz at ff 125 1.71 against <= 15 (brief 15); bound: thermal noise 4kT gamma/gm of the pair at gm1 0.0386 mS (2.95 uA a side at gm/ID 13.1) within idd <= 20 uA (hand analysis: noise_1mhz at the design corner tt 27C 1.8V: the input pair alone (2 x 11.5 uA for the noise target) exceeds the supply-current budget); gb at 45 conditions (ff/fs/sf/ss/tt -40/125/27 1.71/1.8/1.89): best 6.958 MHz at ss 125 1.71 against >= 20 (brief 20); bound: p2 = gm5/CL at gm5 0.328 mS into CL 2e-12 F, within idd <= 20 uA; slew at 45 conditions (ff/fs/sf/ss/tt -40/125/27 1.71/1.8/1.89): best 3.906 V/us at ss 125 1.71 against >= 10 (brief 10); the best the search reached in 41 rounds; noise_int at 45 conditions (ff/fs/sf/ss/tt -40/125/27 1.71/1.8/1.89): best 34.62 uVrms at ff 125 1.71 against <= 25 (brief 25); bound: thermal noise 4kT gamma/gm of the pair at gm1 0.0386 mS (2.95 uA a side at gm/ID 13.1) within idd <= 20 uA; idd at 45 conditions (ff/fs/sf/ss/tt -40/125/27 1.71/1.8/1.89): best 27.97 uA at ff 125 1.89 against <= 20 (brief 20); the best the search reached in 41 rounds; settle at 45 conditions (ff/fs/sf/ss/tt -40/125/27 1.71/1.8/1.89): best 246 ns at fs 27 1.71 against <= 200 (brief -); bound: the step bench's input and feedback resistors (1e+05 ohm each, param rstep) draw up to 5.5 uA from the output, which M6 sources with 20.8 uA; offset at 31 conditions (tt 27 1.71, tt 27 1.8, tt 27 1.89, tt 125 1.71, tt 125 1.8, tt 125 1.89, ss 27 1.71, ss 27 1.8, ss 27 1.89, ss 125 1.71, ss 125 1.8, ss 125 1.89, ff -40 1.71, ff 27 1.71, ff 27 1.8, ff 27 1.89, ff 125 1.71, ff 125 1.8, ff 125 1.89, sf 27 1.71, sf 27 1.8, sf 27 1.89, sf 125 1.71, sf 125 1.8, sf 125 1.89, fs 27 1.71, fs 27 1.8, fs 27 1.89, fs 125 1.71, fs 125 1.8, fs 125 1.89): best 2.099 mV at ff 125 1.71 against <= 2 (brief 2); the best the search reached in 41 rounds; swing_hi at 5 conditions (ff/fs/sf/ss/tt 125 1.71): best 1.542 V at ss 125 1.71 against >= 1.55 (brief -); bound: VDD 1.71 V less M6's VSD(sat) 0.168 V and the criterion's margin 0.05 V is 1.492 V | as expected |
| x-noise | - | refused: out of reach: noise_1mhz at 45 conditions (ff/fs/sf/ss/tt -40/125/27 1.71/1.8/1.89): best 25.38 nV/rtHz at sf 125 1.71 against <= 5 (brief 5); bound: thermal noise 4kT gamma/gm of the pair at gm1 0.228 mS (19.8 uA a side at gm/ID 11.5) within idd <= 200 uA (hand analysis: noise_1mhz at the design corner tt 27C 1.8V: the input pair alone (2 x 99.8 uA for the noise target) exceeds the supply-current budget) | as expected |
