# Reach of icmr_lo and icmr_hi (issue 23)

Written by `tclsh bench/reach.tcl` at aeb1c04: spec blocks/opamp7t/opamp7t.spec, sizes blocks/opamp7t/sizes.tcl (the design's point: g1 17.25, l1 0.7, g3 12, l3 4, l5 1, l6 0.7, g6 17, rz 3, k 10, m 13, pmt 65; its Cc sized for a phase margin of 65 deg at the design corner by the lecture's poles, opamp7t::FromSizes). Tables: build/lut (key b1891eddae36317fb7611ba1935de9ed6f25f46d). Each figure below was computed by bench/reach.tcl from the tables, the full model or ngspice's runs of that command; none is typed in.

Rows covered: those of icmr_lo, icmr_hi and swing_hi the design misses by the full model's worst over the spec's operating range (opamp7t::Dc at each of its 45 conditions): icmr_lo 0.1068 V at fs 125 C 1.98 V (limit <= 0.1 V, missed); icmr_hi 0.4331 V at sf -40 C 1.62 V (limit >= 0.45 V, missed); swing_hi 1.558 V at fs 125 C 1.62 V (limit >= 1.55 V, met).

## Summary

- **icmr_lo** (limit 0.1 V, at fs 125 C 1.98 V; the design by the full model 0.1068 V): analysis, bound 0.09225 V at fs 125 C 1.98 V with the top at icmr_hi's limit and M1 at the design's VSD1 (145 mV), 7.75 mV inside the limit: not proved out of reach. ngspice at fs 125 C 1.98 V: the design 0.1068 V; lo1 0.08454; lo2 0.09205; lo3 0.103; lo1, lo2 meet it, the best 0.08454 (lo1); lo1 takes icmr_hi 0.4128 (0.4132) at sf -40 C 1.62 V further past (the design's 0.4327) past their limits; lo2 takes gb 18.04 (18.07) at fs 125 C 1.98 V, pm 59.16 (59.76) at fs 125 C 1.98 V past their limits; the other end, icmr_hi at sf -40 C 1.62 V: the design 0.4327, lo1 0.4128, lo2 0.4327, lo3 0.4334; no attempt meets both rows there.
- **icmr_hi** (limit 0.45 V, at sf -40 C 1.62 V; the design by the full model 0.4331 V): analysis, bound 0.4501 V at sf -40 C 1.62 V with the bottom at icmr_lo's limit and M1 at the design's VSD1 (145 mV), 0.0721 mV inside the limit: not proved out of reach. ngspice at sf -40 C 1.62 V: the design 0.4327 V; hi1 0.4781; hi2 0.4533; hi3 0.4454; hi1, hi2 meet it, the best 0.4781 (hi1); hi1 takes icmr_lo 0.1601 (0.158) at fs 125 C 1.98 V further past (the design's 0.1068), gb 19.33 (19.61) at fs 125 C 1.98 V past their limits; hi2 takes icmr_lo 0.1524 (0.1525) at fs 125 C 1.98 V further past (the design's 0.1068) past their limits; the other end, icmr_lo at fs 125 C 1.98 V: the design 0.1068, hi1 0.1601, hi2 0.1524, hi3 0.1088; no attempt meets both rows there.
- **swing_hi** (limit 1.55 V): met by the design, 1.558 V at fs 125 C 1.62 V (the full model's worst over the operating range); no attempts.
- **window** (icmr_hi less icmr_lo): needs 0.35 V; the widest the analysis allows at the design's VSD1 is 0.4856 V; 1 pair choice(s) place it over both limits there: both rows not shown to be out of reach together.

## icmr_lo: the input range's bottom against its top

The bottom (icmr_lo) binds at fs 125 C 1.98 V and the top (icmr_hi) at sf -40 C 1.62 V (the full model's worst over the operating range on the design, opamp7t::Dc). Over the ranges of opamp7t::Ranges (gm/ID of the pair 10, 12, 14, 16, 17, 17.25, 17.5, 18, 20, 22; L 0.5, 0.7, 1, 1.4, 2, 2.8 um; the load's gm/ID 4, 5, 6, 7, 8, 9, 10, 11, 12, L 0.5, 0.7, 1, 1.4, 2, 2.8, 4, 6, 8 um), each device at the current density its choice gives at the design corner (tt 27 C) and the same density at the other conditions (lut::lookup, lut::inverse):

- top = VDD - VSD8 - VSG1(sf -40 C 1.62 V), the pair at 0.9 of its current (the DC bench's criterion: the supply current 10 % of the tail's down). VSD8 >= Ut ln(1/0.1) = 46.3 mV at -40 C (weak inversion's I = Isat (1 - exp(-VSD/Ut)): no tail keeps its current with less).
- bottom = VGS3(fs 125 C 1.98 V) + VSD1 - VSG1(fs 125 C 1.98 V) for the same pair device (W, L, current), VSG1 from M1's I-V curve at VSD1 (device::iv, ivsolve::vgs_at).
- so bottom = top - [VDD - VSD8 - VGS3 - VSD1 - dVSG1], dVSG1 = VSG1(sf -40 C 1.62 V) - VSG1(fs 125 C 1.98 V) at the pair's density: each end bounds the other.

| term | figure | from |
|---|---|---|
| VSD8, least | 46.3 mV | Ut ln(1/0.1), Ut = 20.1 mV |
| VGS3 at fs 125 C 1.98 V, least over the load's ranges | 0.6726 V | gm/ID 12, L 8 um (a diode at its density) |
| VSD1 at the bottom's criterion | 145 mV | the design's DC walk (DcHold) to its bottom, 0.1068 V, at fs 125 C 1.98 V: VGS3 0.6902 V, VSG1 0.7288 V |
| the design's top, by the full model | 0.4331 V | its DC walk (DcHold) up from icmr_ref at sf -40 C 1.62 V: VSD8 65.2 mV, VSG1 1.122 V, the tail at 0.894 of its current at icmr_ref |
| pair choices (gm/ID, L; the density at the load's least and greatest VGS) | 120 | the highest top over all: 0.6541 V; the least bottom over all (at the design's VSD1): -0.2359 V |

A pair choice is admissible where its top reaches icmr_hi's limit, 0.45 V, at sf -40 C 1.62 V: 49 of 120. The bound is the least bottom over the admissible choices.

The least dVSG1 over the admissible choices, at the design's VSD1: 395 mV. The least bottom of the admissible choices, per pair length (at the design's VSD1, 145 mV):

| L (um) | gm/ID | VDS of its density at the design corner (V) | top at sf -40 C 1.62 V (V) | VSG1 there (V) | VSG1 at fs 125 C 1.98 V (V) | dVSG1 (mV) | bottom (V) |
|---|---|---|---|---|---|---|---|
| 0.5 | 17.25 | 0.6397 | 0.4725 | 1.101 | 0.6821 | 419 | 0.1356 |
| 0.7 | 17.25 | 0.2913 | 0.4501 | 1.124 | 0.7255 | 398 | 0.09225 |
| 1 | 17.5 | 0.6385 | 0.4799 | 1.094 | 0.6945 | 399 | 0.1233 |
| 1.4 | 17.5 | 0.2753 | 0.4625 | 1.111 | 0.7166 | 395 | 0.1011 |
| 2 | 18 | 0.591 | 0.5192 | 1.055 | 0.6394 | 415 | 0.1784 |
| 2.8 | 17.5 | 0.253 | 0.4825 | 1.091 | 0.6847 | 407 | 0.1331 |

**Bound:** bottom >= 0.09225 V at fs 125 C 1.98 V for every sizing within the ranges whose top reaches 0.45 V at sf -40 C 1.62 V and whose M1 sits at VSD1 >= 145 mV at the bottom's criterion (the design's): 7.75 mV inside icmr_lo's limit of 0.1 V (the pair at gm/ID 17.25, L 0.7 um; its top 0.4501 V).

The bound meets the limit at VSD1 = 153 mV: a sizing whose bottom's criterion leaves M1 less VSD than that may reach the limit.

**Verdict:** the bound lies inside the limit: the analysis does not prove icmr_lo out of reach.

## icmr_hi: the input range's top against its bottom

The same analysis as the section 'icmr_lo: the input range's bottom against its top' (its terms and its figures), read the other way: the top, at sf -40 C 1.62 V, bounded by the bottom, at fs 125 C 1.98 V.

A pair choice is admissible where its bottom meets icmr_lo's limit, 0.1 V, at fs 125 C 1.98 V with M1 at the design's VSD1 (145 mV, and the load at its least VGS3): 71 of 120. The bound is the highest top over the admissible choices; the top does not depend on VSD1, the admission does.

The highest top of the admissible choices, per pair length:

| L (um) | gm/ID | VDS of its density at the design corner (V) | top at sf -40 C 1.62 V (V) | VSG1 there (V) | VSG1 at fs 125 C 1.98 V (V) | dVSG1 (mV) | bottom (V) |
|---|---|---|---|---|---|---|---|
| 0.5 | 17 | 0.6714 | 0.4474 | 1.126 | 0.7197 | 407 | 0.09812 |
| 0.7 | 17.25 | 0.2913 | 0.4501 | 1.124 | 0.7255 | 398 | 0.09225 |
| 1 | 17.25 | 0.3127 | 0.4359 | 1.138 | 0.7576 | 380 | 0.06022 |
| 1.4 | 17.25 | 0.7161 | 0.4176 | 1.156 | 0.783 | 373 | 0.03478 |
| 2 | 17.5 | 0.7 | 0.4304 | 1.143 | 0.7623 | 381 | 0.05546 |
| 2.8 | 17.25 | 0.3508 | 0.4048 | 1.169 | 0.799 | 370 | 0.01878 |

**Bound:** top <= 0.4501 V at sf -40 C 1.62 V for every sizing within the ranges whose bottom meets 0.1 V at fs 125 C 1.98 V with M1 at VSD1 >= 145 mV at the bottom's criterion (the design's): 0.0721 mV inside icmr_hi's limit of 0.45 V (the pair at gm/ID 17.25, L 0.7 um; its bottom 0.09225 V). The design's own top is 0.4331 V (its VSD8 65.2 mV against the least, 46.3 mV).

The bound meets the limit at VSD1 = 153 mV: with more VSD1 than that at the bottom's criterion, the analysis leaves no sizing within the ranges that meets both rows; with less, it does not bound the top under the limit.

**Verdict:** the bound lies inside the limit: the analysis does not prove icmr_hi out of reach (neither alone, the highest top over every choice being 0.6541 V, nor with icmr_lo at the design's VSD1). Each term is at its most favourable (VSD8 at its least, VSG1 at its least over the tables' VDS): a sizing that holds them all at once is not shown to exist.

**Window:** top - bottom = VDD - VSD8 - VGS3 - VSD1 - dVSG1 needs 0.35 V (icmr_hi's limit 0.45 V less icmr_lo's 0.1 V). The widest the analysis allows over every pair choice at the design's VSD1 (145 mV) is 0.4856 V (the least dVSG1, 270 mV: gm/ID 10, L 2 um; top 0.2526 V, bottom -0.233 V), 136 mV wider than it.

The window is wide enough and one pair choice places it over both limits at the design's VSD1 (a window wide enough is needed, not sufficient: the admissible choices above): the analysis does not show that the two rows cannot both be met.

## swing_hi: the output's top

Met by the design: 1.558 V at fs 125 C 1.62 V (limit >= 1.55 V; the full model's worst over the operating range); no analysis, no attempts.

## Attempts (ngspice)

Each attempt starts from the design's point, changes the choices named, keeps the currents (k, m: the tail and the second stage in ibias units) and sizes Cc again for the design's phase-margin target (opamp7t::Realize), and is written to build/reach/<attempt>/sizes.tcl. The tool's runner (bench::run) simulates the benches dc, loopgain, cmrr, psrr in ngspice (one thread a run, every run afresh) at the row's binding condition, for icmr_lo and icmr_hi also the other end's binding condition (the two ends bound each other), and at tt 27 C 1.8 V; the figures are read back from the runs' results (fail-closed) and the full model's predictions (opamp7t::predict, as the runner gives them) set beside. 'past their limits': rows that pass on the design itself (ref) at that condition and fail on the attempt, or fail on both and lie further past on the attempt ('further past', the design's figure beside).

### icmr_lo

Simulated at fs 125 C 1.98 V; sf -40 C 1.62 V; tt 27 C 1.8 V. The row's figure at its binding condition, fs 125 C 1.98 V; beside each ngspice figure, in brackets, the full model's.

| attempt | what changed | Cc (pF) | supply current: sized; ngspice at tt 27 C 1.8 V (uA) | icmr_lo at fs 125 C 1.98 V (V, limit 0.1) | other rows past their limits, ngspice (model), where |
|---|---|---|---|---|---|
| ref | the design itself, as its sizes file holds it (blocks/opamp7t/sizes.tcl) | 2.89 | 180 ; 179.4 | **0.1068** (0.1068) FAIL | (reference) |
| lo1 | gmid_pair 17.25 -> 17: the pair's gm/ID one step down its range (the input range shifted down: the bottom falls, and the top with it) | 2.58 | 180 ; 179.3 | **0.08454** (0.08491) pass | icmr_hi 0.4128 (0.4132) at sf -40 C 1.62 V further past (the design's 0.4327) |
| lo2 | gmid_load 12 (kept), l_load 4 -> 8: the load at the gm/ID and L of the least VGS3 over the ranges (the bottom's VGS3 term) | 2.67 | 180 ; 179.4 | **0.09205** (0.09223) pass | gb 18.04 (18.07) at fs 125 C 1.98 V; pm 59.16 (59.76) at fs 125 C 1.98 V |
| lo3 | l_src 0.7 -> 1.4: the sources two steps longer (the tail's output resistance: the bottom's criterion drifts less) | 3.1 | 180 ; 179.5 | **0.103** (0.1018) FAIL | none |

In ngspice at fs 125 C 1.98 V, lo1, lo2 meet icmr_lo; the best, 0.08454 V (lo1), lies 0.0155 V inside the limit.

Every figure simulated (ngspice, the model in brackets; FAIL past the row's limit; 'no crossing': the DC bench's window reached its sweep's end without the criterion, the limit lies past that end, a failed measurement in the tool's datasheet):

| attempt | condition | a0 (dB) | gb (MHz) | pm (deg) | idd (uA) | swing_lo (V) | swing_hi (V) | icmr_lo (V) | icmr_hi (V) | cmrr (dB) | psrr_vdd (dB) | psrr_vss (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ref | fs 125 C 1.98 V | 78.76 (78.72) | 26.54 (26.39) | 64.97 (64.95) | 184 (184) | 0.1262 (0.1261) | 1.912 (1.912) | 0.1068 (0.1068) FAIL | 1.147 (1.147) | 82.88 (82.79) | 94.23 (94.13) | 82.91 (82.91) |
| ref | sf -40 C 1.62 V | 84.18 (84.15) | 41.9 (41.06) | 67.08 (68.27) | 172.4 (172.4) | 0.06105 (0.06099) | 1.594 (1.594) | -0.3553 (-0.3577) | 0.4327 (0.4331) FAIL | 68.87 (70) | 68.89 (70.02) | 83.58 (83.57) |
| ref | tt 27 C 1.8 V | 82.29 (82.22) | 33.62 (32.87) | 68.22 (68.39) | 179.4 (179.5) | 0.08481 (0.08477) | 1.76 (1.76) | -0.1495 (-0.1487) | 0.7683 (0.7683) | 88.46 (88.44) | 91.91 (91.94) | 82.98 (82.93) |
| lo1 | fs 125 C 1.98 V | 78.79 (78.75) | 27.92 (28.01) | 64.72 (65.46) | 183.9 (183.9) | 0.126 (0.1259) | 1.912 (1.912) | 0.08454 (0.08491) | 1.118 (1.118) | 83.19 (83.26) | 93.8 (93.71) | 82.72 (82.57) |
| lo1 | sf -40 C 1.62 V | 84.28 (84.18) | 42.74 (41.8) | 67.45 (69.18) | 170.6 (170.7) | 0.06089 (0.06079) | 1.594 (1.594) | -0.3694 (-0.3717) | 0.4128 (0.4132) FAIL | 62.34 (62.76) | 62.31 (62.72) | 83.26 (83.26) |
| lo1 | tt 27 C 1.8 V | 82.34 (82.29) | 35.22 (35.26) | 68.53 (69.11) | 179.3 (179.3) | 0.08443 (0.08442) | 1.76 (1.76) | -0.1691 (-0.1688) | 0.7435 (0.7435) | 88.19 (88.06) | 91.38 (91.39) | 83.12 (83.14) |
| lo2 | fs 125 C 1.98 V | 80.36 (80.36) | 18.04 (18.07) FAIL | 59.16 (59.76) FAIL | 184 (184) | 0.1089 (0.1085) | 1.92 (1.92) | 0.09205 (0.09223) | 1.147 (1.147) | 83.29 (83.24) | 94.68 (94.57) | 85.11 (85.12) |
| lo2 | sf -40 C 1.62 V | 85.33 (85.29) | 24.21 (24.59) | 64.17 (66.06) | 172.4 (172.4) | 0.05215 (0.05207) | 1.597 (1.598) | no crossing (-0.4) | 0.4327 (0.4332) FAIL | 69.8 (70.99) | 69.63 (70.81) | 83.76 (83.79) |
| lo2 | tt 27 C 1.8 V | 83.65 (83.59) | 21.46 (21.31) | 63.47 (63.77) | 179.4 (179.5) | 0.07263 (0.07262) | 1.765 (1.765) | -0.1764 (-0.1763) | 0.7684 (0.7683) | 91.03 (90.92) | 92.42 (92.47) | 83.44 (83.43) |
| lo3 | fs 125 C 1.98 V | 80.23 (80.25) | 25.07 (25.27) | 65.2 (66.09) | 181.4 (181.4) | 0.1207 (0.1204) | 1.918 (1.919) | 0.103 (0.1018) FAIL | 1.174 (1.174) | 84.5 (84.29) | 101.6 (100.7) | 84.61 (84.7) |
| lo3 | sf -40 C 1.62 V | 86.05 (86.02) | 44.17 (42.75) | 62.4 (67.83) | 175.1 (175.2) | 0.05866 (0.05859) | 1.595 (1.595) | -0.3589 (-0.3605) | 0.4334 (0.4341) FAIL | 68.45 (69.86) | 68.34 (69.75) | 84.36 (84.37) |
| lo3 | tt 27 C 1.8 V | 83.94 (83.89) | 32.67 (32.56) | 68.29 (69.28) | 179.5 (179.6) | 0.08154 (0.08145) | 1.762 (1.762) | -0.1528 (-0.152) | 0.7787 (0.7795) | 93.33 (93.35) | 97.54 (97.49) | 83.96 (83.89) |

### icmr_hi

Simulated at sf -40 C 1.62 V; fs 125 C 1.98 V; tt 27 C 1.8 V. The row's figure at its binding condition, sf -40 C 1.62 V; beside each ngspice figure, in brackets, the full model's.

| attempt | what changed | Cc (pF) | supply current: sized; ngspice at tt 27 C 1.8 V (uA) | icmr_hi at sf -40 C 1.62 V (V, limit 0.45) | other rows past their limits, ngspice (model), where |
|---|---|---|---|---|---|
| ref | the design itself, as its sizes file holds it (blocks/opamp7t/sizes.tcl) | 2.89 | 180 ; 179.4 | **0.4327** (0.4331) FAIL | (reference) |
| hi1 | gmid_pair 17.25 -> 17.5: the pair's gm/ID one step up its range (its VSG1 falls: the input range shifted up, the top rises and the bottom with it) | 4.6 | 180 ; 179.8 | **0.4781** (0.4787) pass | icmr_lo 0.1601 (0.158) at fs 125 C 1.98 V further past (the design's 0.1068); gb 19.33 (19.61) at fs 125 C 1.98 V |
| hi2 | l_pair 0.7 -> 0.5: the pair one step shorter (its VSG1 at the top's condition) | 2.7 | 180 ; 179.6 | **0.4533** (0.4538) pass | icmr_lo 0.1524 (0.1525) at fs 125 C 1.98 V further past (the design's 0.1068) |
| hi3 | gmid_src 17 -> 18: the sources' gm/ID one step up (the tail's VSD8: M8 deeper in weak inversion) | 4.44 | 180 ; 180.9 | **0.4454** (0.4456) FAIL | icmr_lo 0.1088 (0.109) at fs 125 C 1.98 V further past (the design's 0.1068); gb 19.87 (20.09) at fs 125 C 1.98 V |

In ngspice at sf -40 C 1.62 V, hi1, hi2 meet icmr_hi; the best, 0.4781 V (hi1), lies 0.0281 V inside the limit.

Every figure simulated (ngspice, the model in brackets; FAIL past the row's limit; 'no crossing': the DC bench's window reached its sweep's end without the criterion, the limit lies past that end, a failed measurement in the tool's datasheet):

| attempt | condition | a0 (dB) | gb (MHz) | pm (deg) | idd (uA) | swing_lo (V) | swing_hi (V) | icmr_lo (V) | icmr_hi (V) | cmrr (dB) | psrr_vdd (dB) | psrr_vss (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ref | sf -40 C 1.62 V | 84.18 (84.15) | 41.9 (41.06) | 67.08 (68.27) | 172.4 (172.4) | 0.06105 (0.06099) | 1.594 (1.594) | -0.3553 (-0.3577) | 0.4327 (0.4331) FAIL | 68.87 (70) | 68.89 (70.02) | 83.58 (83.57) |
| ref | fs 125 C 1.98 V | 78.76 (78.72) | 26.54 (26.39) | 64.97 (64.95) | 184 (184) | 0.1262 (0.1261) | 1.912 (1.912) | 0.1068 (0.1068) FAIL | 1.147 (1.147) | 82.88 (82.79) | 94.23 (94.13) | 82.91 (82.91) |
| ref | tt 27 C 1.8 V | 82.29 (82.22) | 33.62 (32.87) | 68.22 (68.39) | 179.4 (179.5) | 0.08481 (0.08477) | 1.76 (1.76) | -0.1495 (-0.1487) | 0.7683 (0.7683) | 88.46 (88.44) | 91.91 (91.94) | 82.98 (82.93) |
| hi1 | sf -40 C 1.62 V | 83.78 (83.74) | 30.31 (31.04) | 66.83 (60.58) | 174.2 (174.2) | 0.06266 (0.06263) | 1.593 (1.593) | -0.316 (-0.3166) | 0.4781 (0.4787) | 78.43 (78.88) | 78.74 (79.19) | 82.75 (82.71) |
| hi1 | fs 125 C 1.98 V | 78.61 (78.55) | 19.33 (19.61) FAIL | 66.02 (67.1) | 184.3 (184.3) | 0.1273 (0.1272) | 1.911 (1.911) | 0.1601 (0.158) FAIL | 1.209 (1.209) | 81.77 (81.8) | 95.03 (94.86) | 82.73 (82.6) |
| hi1 | tt 27 C 1.8 V | 81.99 (81.93) | 23.65 (23.7) | 69.34 (70.46) | 179.8 (179.8) | 0.0863 (0.0863) | 1.759 (1.759) | -0.09991 (-0.09902) | 0.8244 (0.8243) | 88.85 (88.86) | 92.88 (92.84) | 81.88 (81.79) |
| hi2 | sf -40 C 1.62 V | 80.26 (80.24) | 44.43 (44.37) | 71.18 (72.45) | 173.5 (173.5) | 0.07839 (0.07834) | 1.581 (1.581) | -0.3342 (-0.3381) | 0.4533 (0.4538) | 70.25 (69.99) | 70.43 (70.16) | 80.55 (80.52) |
| hi2 | fs 125 C 1.98 V | 75.05 (74.99) | 27.9 (28.07) | 66.87 (67.65) | 184.2 (184.2) | 0.1549 (0.1546) | 1.883 (1.883) | 0.1524 (0.1525) FAIL | 1.192 (1.193) | 78.98 (78.88) | 91.17 (91.03) | 80.25 (80.21) |
| hi2 | tt 27 C 1.8 V | 78.46 (78.43) | 34.68 (34.76) | 71.13 (71.8) | 179.6 (179.7) | 0.1058 (0.1057) | 1.743 (1.743) | -0.1168 (-0.1161) | 0.8003 (0.8002) | 84.87 (84.9) | 88.83 (88.85) | 79.8 (79.75) |
| hi3 | sf -40 C 1.62 V | 83.91 (83.88) | 33.64 (33.87) | 64.71 (69.29) | 173.4 (173.5) | 0.06147 (0.06142) | 1.601 (1.6) | -0.355 (-0.3575) | 0.4454 (0.4456) FAIL | 72.76 (74.65) | 72.9 (74.84) | 82.9 (82.91) |
| hi3 | fs 125 C 1.98 V | 78.42 (78.38) | 19.87 (20.09) FAIL | 69.97 (71.65) | 186.6 (186.6) | 0.1281 (0.128) | 1.925 (1.925) | 0.1088 (0.109) FAIL | 1.156 (1.156) | 82.49 (82.4) | 94.07 (93.96) | 81.67 (81.67) |
| hi3 | tt 27 C 1.8 V | 82 (81.94) | 25.7 (25.75) | 70.77 (73.01) | 180.9 (180.9) | 0.08571 (0.08569) | 1.769 (1.769) | -0.1481 (-0.1474) | 0.7813 (0.7832) | 88.24 (88.21) | 92.13 (92.14) | 81.99 (81.94) |

Simulation time: 195 s on 6 jobs.
