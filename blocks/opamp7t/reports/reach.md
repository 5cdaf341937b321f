# Reach of icmr_lo and swing_hi (issue 23)

Written by `tclsh bench/reach.tcl --spec /work/notes/candidate.spec --sizes /work/notes/candidate.sizes.tcl` at 94e3fb8: spec /work/notes/candidate.spec, sizes /work/notes/candidate.sizes.tcl (the design's point: g1 17.25, l1 0.5, g3 12, l3 4, l5 1, l6 1, g6 17, rz 2.5, k 15, m 19, pmt 69; its Cc sized for a phase margin of 69 deg at the design corner by the lecture's poles, opamp7t::FromSizes). Tables: /work/wt-reach/build/lut (key b1891eddae36317fb7611ba1935de9ed6f25f46d). Each figure below was computed by bench/reach.tcl from the tables, the full model or ngspice's runs of that command; none is typed in.

## Summary

- **icmr_lo** (limit 0.1 V, at fs 125 C 1.98 V): analysis, bound 0.09144 V at fs 125 C 1.98 V with the top at icmr_hi's limit and M1 at the design's VSD1 (144 mV), 8.56 mV inside the limit: not proved out of reach. ngspice: the design 0.1503 V; no attempt meets it, the best 0.1234 (lo1).
- **swing_hi** (limit 1.55 V, at fs 125 C 1.62 V): analysis, the least input error at the limit 0.00919 mV against the criterion's 0.2 mV: not proved out of reach. ngspice: the design 1.543 V; hi1 meets it, the best 1.558 (hi1); hi1 takes gb 14.78 (14.69) at fs 125 C 1.62 V, gb 19.31 (18.9) at tt 27 C 1.8 V past their limits.

## icmr_lo: the input range's bottom against its top

The bottom binds at fs 125 C 1.98 V and the top (icmr_hi) at sf -40 C 1.62 V (the full model's worst over the operating range on the design, opamp7t::Dc). Over the ranges of opamp7t::Ranges (gm/ID of the pair 10, 12, 14, 16, 17, 17.25, 17.5, 18, 20, 22; L 0.5, 0.7, 1, 1.4, 2, 2.8 um; the load's gm/ID 4, 5, 6, 7, 8, 9, 10, 11, 12, L 0.5, 0.7, 1, 1.4, 2, 2.8, 4, 6, 8 um), each device at the current density its choice gives at the design corner (tt 27 C) and the same density at the other conditions (lut::lookup, lut::inverse):

- top = VDD - VSD8 - VSG1(sf -40 C 1.62 V), the pair at 0.9 of its current (the DC bench's criterion: the supply current 10 % of the tail's down). VSD8 >= Ut ln(1/0.1) = 46.3 mV at -40 C (weak inversion's I = Isat (1 - exp(-VSD/Ut)): no tail keeps its current with less).
- bottom = VGS3(fs 125 C 1.98 V) + VSD1 - VSG1(fs 125 C 1.98 V) for the same pair device (W, L, current), VSG1 from M1's I-V curve at VSD1 (device::iv, ivsolve::vgs_at).
- so bottom = top - [VDD - VSD8 - VGS3 - VSD1 - dVSG1], dVSG1 = VSG1(sf -40 C 1.62 V) - VSG1(fs 125 C 1.98 V) at the pair's density; a pair choice is admissible where its top reaches icmr_hi's limit, 0.45 V; the bound is the least bottom over the admissible choices.

| term | figure | from |
|---|---|---|
| VSD8, least | 46.3 mV | Ut ln(1/0.1), Ut = 20.1 mV |
| VGS3 at fs 125 C 1.98 V, least over the load's ranges | 0.6726 V | gm/ID 12, L 8 um (a diode at its density) |
| VSD1 at the bottom's criterion | 144 mV | the design's DC walk (DcHold) to its bottom, 0.1502 V, at fs 125 C 1.98 V: VGS3 0.6893 V, VSG1 0.6838 V |
| pair choices (gm/ID, L; the density at the load's least and greatest VGS) | 49 of 120 admissible | the highest top over all: 0.6541 V |
| dVSG1, least over the admissible choices | 395 mV | at the design's VSD1 |

The least bottom of the admissible choices, per pair length (at the design's VSD1, 144 mV):

| L (um) | gm/ID | VDS of its density at the design corner (V) | top at sf -40 C 1.62 V (V) | VSG1 there (V) | VSG1 at fs 125 C 1.98 V (V) | dVSG1 (mV) | bottom (V) |
|---|---|---|---|---|---|---|---|
| 0.5 | 17.25 | 0.6397 | 0.4725 | 1.101 | 0.6822 | 419 | 0.1348 |
| 0.7 | 17.25 | 0.2913 | 0.4501 | 1.124 | 0.7255 | 398 | 0.09144 |
| 1 | 17.5 | 0.6385 | 0.4799 | 1.094 | 0.6945 | 399 | 0.1225 |
| 1.4 | 17.5 | 0.2753 | 0.4625 | 1.111 | 0.7167 | 395 | 0.1003 |
| 2 | 18 | 0.591 | 0.5192 | 1.055 | 0.6394 | 415 | 0.1776 |
| 2.8 | 17.5 | 0.253 | 0.4825 | 1.091 | 0.6847 | 407 | 0.1323 |

**Bound:** bottom >= 0.09144 V at fs 125 C 1.98 V for every sizing within the ranges whose top reaches 0.45 V at sf -40 C 1.62 V and whose M1 sits at VSD1 >= 144 mV at the bottom's criterion (the design's): 8.56 mV inside icmr_lo's limit of 0.1 V (the pair at gm/ID 17.25, L 0.7 um; its top 0.4501 V).

The bound meets the limit at VSD1 = 153 mV: a sizing whose bottom's criterion leaves M1 less VSD than that may reach the limit.

**Verdict:** the bound lies inside the limit: the analysis does not prove icmr_lo out of reach.

## swing_hi: the output's top

The top binds at fs 125 C 1.62 V (the full model's worst over the operating range on the design). At the limit, 1.55 V, M6 is left VSD = 70 mV = 2.04 Ut (Ut = 34.3 mV); in weak inversion I = Isat (1 - exp(-VSD/Ut)) is 87 % of Isat. The DC bench's criterion is the input error moved 0.2 mV from its value with the output at 0.9 V: the loop must lower n2 until M5 carries M6's current at the limit instead of its current at 0.9 V, both along their I-V curves (channel-length modulation included: the drift of the output over A0), and the first stage gives that move of n2 for an input error of dV2/A1.

e >= dV2 / A1, dV2 = VGS5(I5, VDS 0.9 V) - VGS5(q6 I5, VDS 1.55 V), q6 = I6(VSD 70 mV) / I6(VSD 720 mV) at M6's bias, A1 = gm1/(gds2 + gds4) <= 1 / (1/(gm/gds)1 + (gds/ID)3 / (gm/ID)1):

| term | figure (most favourable over the ranges) | from |
|---|---|---|
| q6 | 0.9247 | M6's I-V curve (device::iv, device::ids) at the bias diode's VSG 0.6251 V; gm/ID 18, L 4 um |
| dV2 | 9.08 mV | M5's I-V curve, L 1 um at the load's VGS 0.6821 V (load gm/ID 12, L 8 um): 6.06 mV for M6's lost current, 3.02 mV for M5's own VDS from 0.9 to 1.55 V |
| (gm/gds)1, highest | 1862 | the pair at fs 125 C 1.62 V, over its gm/ID, L and the tables' VDS |
| (gm/ID)1, highest | 20.37 /V | the same |
| (gds/ID)3, least | 0.00969 /V | the load at fs 125 C 1.62 V |
| A1, highest | 987.3 | 1 / (1/(gm/gds)1 + (gds/ID)3 / (gm/ID)1) |
| best A0 (the a0 row's bound at fs 125 C 1.62 V) | 116.5 dB | 0.000967 mV of input error for the output's 0.65 V over it (part of dV2/A1) |
| the design's own, by the full model | e 0.235 mV | its walk (DcOut) from 0.9 V to the limit: q6 0.8289, dV2 18.1 mV, A1 77.09 |

**Bound:** the least input error at 1.55 V over the ranges is 0.00919 mV, against the criterion's 0.2 mV.

**Verdict:** the least error lies 0.191 mV inside the criterion: the analysis does not prove swing_hi out of reach. (Each term at its own most favourable choice: a sizing that holds them all at once is not shown to exist either.)

## Attempts (ngspice)

Each attempt starts from the design's point, changes the choices named, keeps the currents (k, m: the tail and the second stage in ibias units) and sizes Cc again for the design's phase-margin target (opamp7t::Realize), and is written to build/reach/<attempt>/sizes.tcl. The tool's runner (bench::run) simulates the benches dc, loopgain, cmrr, psrr in ngspice (one thread a run, every run afresh) at the row's binding condition (for icmr_lo also the top's, icmr_hi's, which its analysis couples it to) and at tt 27 C 1.8 V; the figures are read back from the runs' results (fail-closed) and the full model's predictions (opamp7t::predict, as the runner gives them) set beside. 'past their limits': rows that pass on the design itself (ref) at that condition and fail on the attempt.

### icmr_lo

Simulated at fs 125 C 1.98 V; sf -40 C 1.62 V; tt 27 C 1.8 V. The row's figure at its binding condition, fs 125 C 1.98 V; beside each ngspice figure, in brackets, the full model's.

| attempt | what changed | Cc (pF) | supply current: sized; ngspice at tt 27 C 1.8 V (uA) | icmr_lo at fs 125 C 1.98 V (V, limit 0.1) | other rows past their limits, ngspice (model), where |
|---|---|---|---|---|---|
| ref | the design itself, as its sizes file holds it (/work/notes/candidate.sizes.tcl) | 3.46 | 175 ; 174.5 | **0.1503** (0.1502) FAIL | (reference) |
| lo1 | gmid_pair 17.25 -> 17: the pair's gm/ID one step down its range (the input range shifted down: the bottom falls, and the top with it) | 3.12 | 175 ; 174.4 | **0.1234** (0.1247) FAIL | icmr_hi 0.43 (0.4304) at sf -40 C 1.62 V |
| lo2 | gmid_load 12 (kept), l_load 4 -> 8: the load at the gm/ID and L of the least VGS3 over the ranges (the bottom's VGS3 term) | 3.58 | 175 ; 174.5 | **0.1348** (0.1347) FAIL | gb 14.91 (14.82) at fs 125 C 1.98 V; gb 17.71 (17.54) at tt 27 C 1.8 V |
| lo3 | l_src 1 -> 2: the sources two steps longer (the tail's output resistance: the bottom's criterion drifts less) | 3.71 | 175 ; 174.7 | **0.1479** (0.1474) FAIL | none |

In ngspice at fs 125 C 1.98 V, no attempt meets icmr_lo; the best, 0.1234 V (lo1), lies 0.0234 V past the limit.

Every figure simulated (ngspice, the model in brackets; FAIL past the row's limit; 'no crossing': the DC bench's window reached its sweep's end without the criterion, the limit lies past that end, a failed measurement in the tool's datasheet):

| attempt | condition | a0 (dB) | gb (MHz) | pm (deg) | idd (uA) | swing_lo (V) | swing_hi (V) | icmr_lo (V) | icmr_hi (V) | cmrr (dB) | psrr_vdd (dB) | psrr_vss (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ref | fs 125 C 1.98 V | 76.07 (75.98) | 22.48 (22.34) | 70.02 (69.68) | 177.2 (177.3) | 0.148 (0.148) | 1.894 (1.894) | 0.1503 (0.1502) FAIL | no crossing (1.2) | 79.69 (79.54) | 94.2 (94.21) | 81.57 (81.59) |
| ref | sf -40 C 1.62 V | 81.46 (81.43) | 37.21 (35.68) | 76.28 (76.92) | 170.4 (170.5) | 0.0757 (0.07564) | 1.583 (1.583) | -0.3356 (-0.3389) | 0.4546 (0.4551) | 70.56 (70.15) | 70.57 (70.16) | 81 (80.96) |
| ref | tt 27 C 1.8 V | 79.55 (79.5) | 28.05 (27.59) | 75.33 (74.8) | 174.5 (174.6) | 0.102 (0.1019) | 1.746 (1.747) | -0.1186 (-0.1178) | 0.8087 (0.8101) | 87.46 (87.57) | 91.68 (91.86) | 80.38 (80.33) |
| lo1 | fs 125 C 1.98 V | 76.16 (76.07) | 23.84 (23.52) | 69.94 (69.6) | 177.1 (177.2) | 0.1474 (0.1473) | 1.894 (1.894) | 0.1234 (0.1247) FAIL | 1.178 (1.178) | 80.3 (80.13) | 93.71 (93.76) | 81.1 (81.13) |
| lo1 | sf -40 C 1.62 V | 81.52 (81.49) | 39.11 (37.11) | 75.85 (76.87) | 169.1 (169.2) | 0.07544 (0.07538) | 1.583 (1.583) | -0.353 (-0.3582) | 0.43 (0.4304) FAIL | 63.77 (65.08) | 63.7 (65.02) | 80.64 (80.73) |
| lo1 | tt 27 C 1.8 V | 79.65 (79.59) | 30.16 (29.54) | 75.19 (74.59) | 174.4 (174.4) | 0.1015 (0.1014) | 1.747 (1.747) | -0.1425 (-0.1425) | 0.7778 (0.7791) | 87.21 (87.29) | 91.03 (91.23) | 80.51 (80.47) |
| lo2 | fs 125 C 1.98 V | 77.37 (77.3) | 14.91 (14.82) FAIL | 63.73 (63.06) | 177.2 (177.3) | 0.1306 (0.1307) | 1.901 (1.901) | 0.1348 (0.1347) FAIL | no crossing (1.2) | 80.27 (80.07) | 94.42 (94.41) | 82.97 (83.1) |
| lo2 | sf -40 C 1.62 V | 82.32 (82.26) | 21.38 (21.04) | 71.37 (71) | 170.4 (170.5) | 0.06665 (0.06676) | 1.586 (1.586) | -0.3934 (-0.3923) | 0.4547 (0.4552) | 71.37 (70.95) | 71.1 (70.7) | 80.88 (80.86) |
| lo2 | tt 27 C 1.8 V | 80.6 (80.56) | 17.71 (17.54) FAIL | 68.68 (67.58) | 174.5 (174.6) | 0.08986 (0.08982) | 1.751 (1.751) | -0.1481 (-0.1476) | 0.8089 (0.8103) | 90.4 (90.4) | 91.95 (92) | 80.39 (80.36) |
| lo3 | fs 125 C 1.98 V | 76.94 (76.85) | 21.43 (21.26) | 70.84 (70.6) | 175.9 (175.9) | 0.1432 (0.1432) | 1.901 (1.901) | 0.1479 (0.1474) FAIL | no crossing (1.2) | 80.75 (80.55) | 101.2 (101.2) | 82.69 (82.74) |
| lo3 | sf -40 C 1.62 V | 82.48 (82.45) | 39.22 (35.8) | 72.59 (77.11) | 172 (172) | 0.07375 (0.07368) | 1.583 (1.583) | -0.3385 (-0.3408) | 0.4543 (0.4546) | 70.38 (69.89) | 70.27 (69.79) | 81.44 (81.4) |
| lo3 | tt 27 C 1.8 V | 80.49 (80.44) | 27.29 (26.78) | 76.03 (75.69) | 174.7 (174.7) | 0.09932 (0.09923) | 1.748 (1.748) | -0.1211 (-0.1203) | 0.8132 (0.8132) | 91.59 (91.57) | 97.5 (97.46) | 80.94 (80.9) |

### swing_hi

Simulated at fs 125 C 1.62 V; tt 27 C 1.8 V. The row's figure at its binding condition, fs 125 C 1.62 V; beside each ngspice figure, in brackets, the full model's.

| attempt | what changed | Cc (pF) | supply current: sized; ngspice at tt 27 C 1.8 V (uA) | swing_hi at fs 125 C 1.62 V (V, limit 1.55) | other rows past their limits, ngspice (model), where |
|---|---|---|---|---|---|
| ref | the design itself, as its sizes file holds it (/work/notes/candidate.sizes.tcl) | 3.46 | 175 ; 174.5 | **1.543** (1.543) FAIL | (reference) |
| hi1 | gmid_src 17 -> 18: the sources' gm/ID one step up (M6 deeper in weak inversion) | 5.87 | 175 ; 175.4 | **1.558** (1.558) pass | gb 14.78 (14.69) at fs 125 C 1.62 V; gb 19.31 (18.9) at tt 27 C 1.8 V |
| hi2 | l_load 4 -> 8: the load at its longest (the first stage's gain) | 3.58 | 175 ; 174.5 | **1.549** (1.548) FAIL | gb 14.71 (14.62) at fs 125 C 1.62 V; gb 17.71 (17.54) at tt 27 C 1.8 V |
| hi3 | l_src 1 -> 1.4: the sources one step longer (M6's output resistance) | 3.59 | 175 ; 174.6 | **1.545** (1.546) FAIL | none |

In ngspice at fs 125 C 1.62 V, hi1 meets swing_hi; the best, 1.558 V (hi1), lies 0.0076 V inside the limit.

Every figure simulated (ngspice, the model in brackets; FAIL past the row's limit; 'no crossing': the DC bench's window reached its sweep's end without the criterion, the limit lies past that end, a failed measurement in the tool's datasheet):

| attempt | condition | a0 (dB) | gb (MHz) | pm (deg) | idd (uA) | swing_lo (V) | swing_hi (V) | icmr_lo (V) | icmr_hi (V) | cmrr (dB) | psrr_vdd (dB) | psrr_vss (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ref | fs 125 C 1.62 V | 75.85 (75.77) | 22.14 (22.01) | 69.66 (69.39) | 175.2 (175.2) | 0.149 (0.1491) | 1.543 (1.543) FAIL | 0.1499 (0.1498) FAIL | 0.8598 (0.8595) | 78.97 (78.85) | 89.04 (89.02) | 80.6 (80.58) |
| ref | tt 27 C 1.8 V | 79.55 (79.5) | 28.05 (27.59) | 75.33 (74.8) | 174.5 (174.6) | 0.102 (0.1019) | 1.746 (1.747) | -0.1186 (-0.1178) | 0.8087 (0.8101) | 87.46 (87.57) | 91.68 (91.86) | 80.38 (80.33) |
| hi1 | fs 125 C 1.62 V | 75.64 (75.55) | 14.78 (14.69) FAIL | 75.51 (76.24) | 176.5 (176.7) | 0.1506 (0.1507) | 1.558 (1.558) | 0.1511 (0.1512) FAIL | 0.8749 (0.876) | 78.8 (78.67) | 89.22 (89.2) | 79.22 (79.21) |
| hi1 | tt 27 C 1.8 V | 79.27 (79.23) | 19.31 (18.9) FAIL | 80.44 (81.2) | 175.4 (175.5) | 0.103 (0.103) | 1.758 (1.758) | -0.1175 (-0.1167) | 0.8226 (0.8241) | 87.15 (87.28) | 91.84 (92.08) | 79.31 (79.28) |
| hi2 | fs 125 C 1.62 V | 77.14 (77.08) | 14.71 (14.62) FAIL | 63.28 (62.67) | 175.2 (175.2) | 0.1313 (0.1314) | 1.549 (1.548) FAIL | 0.1341 (0.1341) FAIL | 0.86 (0.8597) | 79.6 (79.45) | 89.46 (89.43) | 81.93 (82) |
| hi2 | tt 27 C 1.8 V | 80.6 (80.56) | 17.71 (17.54) FAIL | 68.68 (67.58) | 174.5 (174.6) | 0.08986 (0.08982) | 1.751 (1.751) | -0.1481 (-0.1476) | 0.8089 (0.8103) | 90.4 (90.4) | 91.95 (92) | 80.39 (80.36) |
| hi3 | fs 125 C 1.62 V | 76.47 (76.38) | 21.72 (21.57) | 70.15 (69.95) | 175 (175) | 0.1455 (0.1455) | 1.545 (1.546) FAIL | 0.1485 (0.1483) FAIL | 0.864 (0.8641) | 79.67 (79.52) | 91.88 (91.84) | 81.58 (81.6) |
| hi3 | tt 27 C 1.8 V | 80.12 (80.1) | 27.7 (27.21) | 75.81 (75.35) | 174.6 (174.6) | 0.1004 (0.1002) | 1.748 (1.748) | -0.1202 (-0.1194) | 0.8117 (0.8125) | 89.66 (89.67) | 94.6 (94.51) | 80.74 (80.7) |

Simulation time: 420 s on 1 jobs.
