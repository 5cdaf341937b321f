# bod: datasheet

Written by `adpole bench bod` from `bod.spec` and `design/bod/sizes.tcl`. Measured figures are what ngspice printed on this run; predictions are the sizing equations on the gm/ID tables at the same corner. Worst case in bold. Form: short; trip spread from 30 Monte Carlo copies (seed 1). vref 0.2 V (ideal, external).

| row | unit | brief | limit | predicted (tt 27C) | tt 27C 1.8V | ss 27C 1.8V | ff 27C 1.8V | worst | pass |
|---|---|---|---|---|---|---|---|---|---|
| trip_fall | V | 1.55 | <=1.58 | 1.55 | **1.543** | 1.543 | 1.543 | 1.543 (tt) | pass |
| trip_fall_lo | V | 1.55 | >=1.52 | 1.55 | 1.543 | **1.543** | 1.543 | 1.543 (ss) | pass |
| hyst_max | mV | 60 | <=60 | 45 | 50.75 | **50.93** | 50.75 | 50.93 (ss) | pass |
| hyst_min | mV | 30 | >=30 | 45 | **50.75** | 50.93 | 50.75 | 50.75 (tt) | pass |
| noise | mV | 3 | <=3 | 1.21 | 2.319 | 2.178 | **2.5** | 2.5 (ff) | pass |
| idd | uA | 5 | <=5 | 4.137 | 3.003 | 2.991 | **3.015** | 3.015 (ff) | pass |
| trip_rise | V | - | <=1.64 | 1.595 | **1.594** | 1.594 | 1.594 | 1.594 (tt) | pass |
| trip_sigma | mV | - | <=10 | 6.998 | **8.345** | 8.326 | 8.283 | 8.345 (tt) | pass |
| trip_mc_worst | mV | - | <=30 | 21 | 19.74 | 19.74 | **19.86** | 19.86 (ff) | pass |
| delay_dip | us | - | <=10 | 1.025 | 2.365 | **2.45** | 2.266 | 2.45 (ss) | pass |
| delay_fast | us | - | <=10 | 0.6931 | 2.099 | **2.199** | 2.019 | 2.199 (ss) | pass |
| release_fast | us | - | <=20 | 0.2882 | 0.8815 | **0.8844** | 0.8643 | 0.8844 (ss) | pass |
| out_low | V | - | <=0.1 | 0 | 1.719e-08 | **2.656e-08** | 1.481e-08 | 2.656e-08 (ss) | pass |
| out_high | V | - | <=0.1 | 0 | **0** | 0 | 0 | 0 (tt) | pass |
| powerup_max | V | - | <=0.3 | 0 | 0.01427 | **0.01599** | 0.01252 | 0.01599 (ss) | pass |

## Plots (tt)

![bod_ramp](bod_ramp.png)
![bod_fast](bod_fast.png)
![bod_dip](bod_dip.png)
![bod_trip_mc](bod_trip_mc.png)
