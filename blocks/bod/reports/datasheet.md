# bod: datasheet

Written by `adpole bench bod` from `bod.spec` and `sizes.tcl`. Measured figures are what ngspice printed on this run (a row of the layout: what Magic printed for the layout it drew from the same sizes); predictions are the sizing equations on the gm/ID tables at the same corner. Worst case in bold. Form: full; Monte Carlo rows from 30 copies (seed 1). vref 0.2 V (ideal, external).

Every limit holds over every condition.

| row | unit | brief | limit | bench: configuration, load | predicted (tt 27C, nominal supply) | tt -40C 1.8V | tt 27C 1.8V | tt 125C 1.8V | ss -40C 1.8V | ss 27C 1.8V | ss 125C 1.8V | ff -40C 1.8V | ff 27C 1.8V | ff 125C 1.8V | sf -40C 1.8V | sf 27C 1.8V | sf 125C 1.8V | fs -40C 1.8V | fs 27C 1.8V | fs 125C 1.8V | worst | pass |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trip_fall | V | 1.55 | <=1.58 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | 1.55 | 1.543 | 1.543 | 1.543 | 1.543 | 1.543 | 1.543 | **1.544** | 1.543 | 1.543 | 1.543 | 1.543 | 1.543 | 1.543 | 1.543 | 1.543 | 1.544 (ff -40C 1.8V) | pass |
| trip_fall_lo | V | 1.55 | >=1.52 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | 1.55 | 1.543 | **1.543** | 1.543 | 1.543 | 1.543 | 1.543 | 1.544 | 1.543 | 1.543 | 1.543 | 1.543 | 1.543 | 1.543 | 1.543 | 1.543 | 1.543 (tt 27C 1.8V) | pass |
| hyst_max | mV | 60 | <=60 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | 45 | 51.69 | 51.62 | 51.04 | 51.84 | 51.62 | 51.04 | 51.33 | 51.51 | 51.04 | **51.91** | 51.62 | 51.04 | 51.51 | 51.51 | 51.04 | 51.91 (sf -40C 1.8V) | pass |
| hyst_min | mV | 30 | >=30 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | 45 | 51.69 | 51.62 | 51.04 | 51.84 | 51.62 | 51.04 | 51.33 | 51.51 | 51.04 | 51.91 | 51.62 | 51.04 | 51.51 | 51.51 | **51.04** | 51.04 (fs 125C 1.8V) | pass |
| noise | mV | 3 | <=3 | noise: vdd at the falling trip, out held at vdd/2 by a slow servo on vref (1 Gohm, 1 kF), fb held low, CL 50 fF on out | 0.2142 | 0.1611 | 0.2143 | 0.237 | 0.1436 | 0.2084 | 0.2352 | 0.1766 | 0.2185 | 0.2387 | 0.1631 | 0.2161 | **0.2391** | 0.1595 | 0.2131 | 0.2364 | 0.2391 (sf 125C 1.8V) | pass |
| idd | uA | 5 | <=5 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | 4.213 | 3 | 3.155 | 3.38 | 2.988 | 3.142 | 3.366 | 3.011 | 3.167 | 3.394 | 2.96 | 3.114 | 3.338 | 3.038 | 3.195 | **3.421** | 3.421 (fs 125C 1.8V) | pass |
| trip_rise | V | - | <=1.64 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | 1.595 | 1.595 | 1.595 | 1.594 | 1.595 | 1.595 | 1.594 | 1.595 | 1.595 | 1.594 | **1.595** | 1.595 | 1.594 | 1.595 | 1.594 | 1.594 | 1.595 (sf -40C 1.8V) | pass |
| trip_sigma | mV | - | <=10 | mc: 30 copies on the mismatch library sharing one slow ramp down, vref 0.2 V, CL 50 fF on out each | 7.001 | 8.134 | 8.114 | 8.306 | 8.118 | 8.166 | **8.343** | 8.146 | 8.089 | 8.24 | 8.062 | 8.138 | 8.258 | 8.165 | 8.115 | 8.304 | 8.343 (ss 125C 1.8V) | pass |
| trip_mc_worst | mV | - | <=30 | mc: 30 copies on the mismatch library sharing one slow ramp down, vref 0.2 V, CL 50 fF on out each | 21 | **19.91** | 19.16 | 19.91 | 19.34 | 19.33 | 19.91 | 19.91 | 19.24 | 19.91 | 19.47 | 19.33 | 19.91 | 19.91 | 19.33 | 19.91 | 19.91 (tt -40C 1.8V) | pass |
| delay_dip | us | - | <=10 | dip: vdd dips 0.10 V below the falling trip for 20 us, vref 0.2 V, CL 50 fF on out | 1.247 | 3.107 | 2.766 | 2.306 | **3.266** | 2.886 | 2.387 | 2.966 | 2.646 | 2.226 | 3.246 | 2.826 | 2.326 | 3.006 | 2.726 | 2.289 | 3.266 (ss -40C 1.8V) | pass |
| delay_fast | us | - | <=10 | fast: vdd 1.98 V to 1.40 V and back in 1 us, vref 0.2 V, CL 50 fF on out | 0.8428 | 2.859 | 2.462 | 2.039 | 3.014 | 2.579 | 2.119 | 2.719 | 2.359 | 1.96 | **3.039** | 2.539 | 2.076 | 2.721 | 2.399 | 2.019 | 3.039 (sf -40C 1.8V) | pass |
| release_fast | us | - | <=20 | fast: vdd 1.98 V to 1.40 V and back in 1 us, vref 0.2 V, CL 50 fF on out | 0.3496 | 1.004 | 0.965 | 0.9044 | 1.005 | 0.9844 | 0.9045 | 0.9842 | 0.9643 | 0.8844 | **1.044** | 1.024 | 0.9444 | 0.9642 | 0.9243 | 0.8644 | 1.044 (sf -40C 1.8V) | pass |
| out_low | V | - | <=0.1 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | no model | 8.858e-10 | 5.964e-09 | 1.392e-07 | 1.479e-08 | 7.191e-09 | **1.648e-07** | 4.371e-09 | 1.912e-08 | 1.203e-07 | 1.147e-08 | 5.603e-09 | 1.284e-07 | 2.479e-10 | 6.448e-09 | 1.574e-07 | 1.648e-7 (ss 125C 1.8V) | pass |
| out_high | V | - | <=0.1 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | no model | -4e-06 | -5e-06 | -5e-06 | 2e-06 | -6e-06 | -6e-06 | 2e-06 | -5e-06 | -6e-06 | -3e-06 | -3e-06 | -5e-06 | -2e-06 | -1.4e-05 | **5e-06** | 5e-6 (fs 125C 1.8V) | pass |
| powerup_max | V | - | <=0.3 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | no model | 0.02027 | 0.01427 | 0.008902 | **0.0223** | 0.01599 | 0.01005 | 0.0182 | 0.01253 | 0.007902 | 0.01791 | 0.01194 | 0.008596 | 0.02094 | 0.01514 | 0.009365 | 0.0223 (ss -40C 1.8V) | pass |

## Prediction tolerances

The spec's agree lines: each row's prediction against ngspice wherever the line's conditions reach; past its tolerance, the run fails.

| row | tolerance | conditions | worst error | at | predicted / measured there | pass |
|---|---|---|---|---|---|---|
| trip_fall | 0.015 V | corners {tt} temps {27} | 0.00702 V | tt 27C 1.8V | 1.55 / 1.543 | pass |
| trip_rise | 0.015 V | corners {tt} temps {27} | 0.000404 V | tt 27C 1.8V | 1.595 / 1.595 | pass |
| hyst_max | 10 mV | corners {tt} temps {27} | 6.62 mV | tt 27C 1.8V | 45 / 51.62 | pass |
| noise | 15 % | corners {tt} temps {27} | 0.0167 % | tt 27C 1.8V | 0.2142 / 0.2143 | pass |

## Plots (tt)

![bod_ramp](bod_ramp.png)
![bod_fast](bod_fast.png)
![bod_dip](bod_dip.png)
![bod_trip_mc](bod_trip_mc.png)
