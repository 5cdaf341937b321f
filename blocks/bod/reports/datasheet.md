# bod: datasheet

Written by `adpole bench bod` from `bod.spec` and `sizes.tcl`. Measured figures are what ngspice printed on this run; predictions are the sizing equations on the gm/ID tables at the same corner. Worst case in bold. Form: full; Monte Carlo rows from 30 copies (seed 1). vref 0.2 V (ideal, external).

Every limit holds over every condition.

| row | unit | brief | limit | bench: configuration, load | predicted (tt 27C, nominal supply) | tt -40C 1.8V | tt 27C 1.8V | tt 125C 1.8V | ss -40C 1.8V | ss 27C 1.8V | ss 125C 1.8V | ff -40C 1.8V | ff 27C 1.8V | ff 125C 1.8V | sf -40C 1.8V | sf 27C 1.8V | sf 125C 1.8V | fs -40C 1.8V | fs 27C 1.8V | fs 125C 1.8V | worst | pass |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trip_fall | V | 1.55 | <=1.58 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | 1.55 | **1.543** | 1.542 | 1.542 | 1.543 | 1.542 | 1.542 | 1.543 | 1.543 | 1.543 | 1.543 | 1.542 | 1.542 | 1.543 | 1.542 | 1.542 | 1.543 (tt) | pass |
| trip_fall_lo | V | 1.55 | >=1.52 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | 1.55 | 1.543 | **1.542** | 1.542 | 1.543 | 1.542 | 1.542 | 1.543 | 1.543 | 1.543 | 1.543 | 1.542 | 1.542 | 1.543 | 1.542 | 1.542 | 1.542 (tt) | pass |
| hyst_max | mV | 60 | <=60 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | 45 | 52.2 | 52.2 | 51.62 | **52.49** | 52.2 | 51.62 | 52.2 | 51.91 | 51.33 | 52.49 | 52.49 | 51.62 | 51.91 | 52.2 | 51.62 | 52.49 (ss) | pass |
| hyst_min | mV | 30 | >=30 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | 45 | 52.2 | 52.2 | 51.62 | 52.49 | 52.2 | 51.62 | 52.2 | 51.91 | **51.33** | 52.49 | 52.49 | 51.62 | 51.91 | 52.2 | 51.62 | 51.33 (ff) | pass |
| noise | mV | 3 | <=3 | noise: vdd at the falling trip, out held at vdd/2 by a slow servo on vref (1 Gohm, 1 kF), fb held low, CL 50 fF on out | 0.2142 | 0.1625 | 0.2133 | 0.2347 | 0.1453 | 0.2078 | 0.233 | 0.1774 | 0.2172 | 0.2364 | 0.1645 | 0.2151 | **0.2369** | 0.1609 | 0.2121 | 0.2341 | 0.2369 (sf) | pass |
| idd | uA | 5 | <=5 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | 4.213 | 2.859 | 3.003 | 3.213 | 2.848 | 2.991 | 3.2 | 2.869 | 3.015 | 3.226 | 2.823 | 2.966 | 3.175 | 2.893 | 3.04 | **3.251** | 3.251 (fs) | pass |
| trip_rise | V | - | <=1.64 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | 1.595 | **1.595** | 1.595 | 1.594 | 1.595 | 1.595 | 1.594 | 1.595 | 1.595 | 1.594 | 1.595 | 1.595 | 1.594 | 1.595 | 1.595 | 1.594 | 1.595 (tt) | pass |
| trip_sigma | mV | - | <=10 | mc: 30 copies on the mismatch library sharing one slow ramp down, vref 0.2 V, CL 50 fF on out each | 7.001 | 8.058 | 8.12 | 8.255 | 8.024 | 8.068 | 8.221 | 8.057 | 8.093 | **8.272** | 8.095 | 8.074 | 8.208 | 8.027 | 8.115 | 8.233 | 8.272 (ff) | pass |
| trip_mc_worst | mV | - | <=30 | mc: 30 copies on the mismatch library sharing one slow ramp down, vref 0.2 V, CL 50 fF on out each | 21 | **19.16** | 18.58 | 19.16 | 18.58 | 18.58 | 19.16 | 19.16 | 18.85 | 19.16 | 19.16 | 18.58 | 18.91 | 18.83 | 18.58 | 19.16 | 19.16 (tt) | pass |
| delay_dip | us | - | <=10 | dip: vdd dips 0.10 V below the falling trip for 20 us, vref 0.2 V, CL 50 fF on out | 1.247 | 3.323 | 2.946 | 2.446 | **3.477** | 3.066 | 2.546 | 3.166 | 2.826 | 2.366 | 3.447 | 3.002 | 2.466 | 3.206 | 2.886 | 2.446 | 3.477 (ss) | pass |
| delay_fast | us | - | <=10 | fast: vdd 1.98 V to 1.40 V and back in 1 us, vref 0.2 V, CL 50 fF on out | 0.8428 | 3.051 | 2.619 | 2.159 | 3.204 | 2.737 | 2.24 | 2.899 | 2.518 | 2.079 | **3.224** | 2.699 | 2.191 | 2.914 | 2.559 | 2.139 | 3.224 (sf) | pass |
| release_fast | us | - | <=20 | fast: vdd 1.98 V to 1.40 V and back in 1 us, vref 0.2 V, CL 50 fF on out | 0.3496 | 1.044 | 1.024 | 0.9252 | 1.064 | 1.024 | 0.9445 | 1.024 | 1.004 | 0.9244 | **1.085** | 1.064 | 0.9844 | 1.004 | 0.9643 | 0.8844 | 1.085 (sf) | pass |
| out_low | V | - | <=0.1 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | no model | 4.687e-09 | 5.953e-09 | 1.392e-07 | 1.48e-08 | 7.149e-09 | **1.647e-07** | 4.359e-09 | 1.458e-08 | 1.326e-07 | 1.126e-08 | 5.583e-09 | 1.284e-07 | 4.902e-09 | 6.453e-09 | 1.574e-07 | 1.647e-07 (ss) | pass |
| out_high | V | - | <=0.1 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | no model | **2.7e-05** | -3e-06 | -5e-06 | 3e-06 | 5e-06 | 4e-06 | 1e-06 | -2e-06 | -4e-06 | -2e-06 | 3e-06 | -5e-06 | 2e-06 | -4e-06 | -5e-06 | 2.7e-05 (tt) | pass |
| powerup_max | V | - | <=0.3 | ramp: vdd from 0 V in 100 us, then 1.98 V to 1.40 V and back in 1 ms, vref 0.2 V, CL 50 fF on out | no model | 0.02027 | 0.01427 | 0.008903 | **0.0223** | 0.01599 | 0.01005 | 0.0182 | 0.01253 | 0.007903 | 0.01791 | 0.01194 | 0.008597 | 0.02092 | 0.01514 | 0.009365 | 0.0223 (ss) | pass |

## Prediction tolerances

The spec's agree lines: each row's prediction against ngspice wherever the line's conditions reach; past its tolerance, the run fails.

| row | tolerance | conditions | worst error | at | predicted / measured there | pass |
|---|---|---|---|---|---|---|
| trip_fall | 0.015 V | corners {tt} temps {27} | 0.0076 V | tt 27C 1.8V | 1.55 / 1.542 | pass |
| trip_rise | 0.015 V | corners {tt} temps {27} | 0.000404 V | tt 27C 1.8V | 1.595 / 1.595 | pass |
| hyst_max | 10 mV | corners {tt} temps {27} | 7.2 mV | tt 27C 1.8V | 45 / 52.2 | pass |
| noise | 15 % | corners {tt} temps {27} | 0.455 % | tt 27C 1.8V | 0.2142 / 0.2133 | pass |

## Plots (tt)

![bod_ramp](bod_ramp.png)
![bod_fast](bod_fast.png)
![bod_dip](bod_dip.png)
![bod_trip_mc](bod_trip_mc.png)
