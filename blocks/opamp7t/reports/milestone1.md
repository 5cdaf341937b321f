# Op amp, milestone 1: the spec table from hand analysis

Block: PMOS-input Miller-compensated two-stage (7T) op amp, 1.8 V, CL = 2 pF,
unity feedback. Equations of the EE 435 lecture (`blocks/opamp7t/size.tcl`),
evaluated on the gm/ID tables at tt 27 C (`adpole size`, 2026-12-16). The
spec file `blocks/opamp7t/opamp7t.spec` is fixed from here on.

## Device facts that set the table (tables, tt 27 C)

- pfet_01v8 |Vth| is about 1.0 V for L >= 0.5 um (0.69 V at 0.15 um, where
  gm/gds is 8). At gm/ID = 14 and L = 1.4 um the pair needs |VGS| = 1.11 V.
  Above gm/ID of about 15 the pfet model is non-physical (gm/ID not monotonic
  in VGS), so the pair stays at gm/ID = 14.
- The kit's thermal noise factor is gamma = 0.87 for the pair and 2.16 for
  the nfet load (BSIM4 as characterised, not 2/3): the load adds
  gamma3 gm3/gm1 = 1.06 to the pair's 0.87 unless gm3/gm1 is small.
- Flicker does not fall as 1/f: the nfet's exponent is 0.84 (the pfet's 1.0),
  so the load's 1/f noise is still 6 nV/rtHz at 1 MHz. kf_area =
  1.8e-10 V^2 um^2 (pfet, L = 1.4) and 4.2e-10 (nfet, L = 4) at 1 Hz. This
  sets the load's area, and with it the mirror pole: the load is 12 x 4 um.
- Pelgrom, from 200-device Monte Carlo in tt_mm: sigma(Vth) of one device =
  6.2 mV um / sqrt(WL) (pfet), 4.2 mV um / sqrt(WL) (nfet).

## Row by row

| row | brief | limit | hand analysis (predicted) | decision |
|---|---|---|---|---|
| A0 | >= 70 dB | 70 | gm1/(go2+go4) = 225, gm5/(go5+go6) = 24.3: 74.8 dB | confirmed |
| GB | >= 20 MHz | 20 | gm1/Cc = 414 uS / 2.50 pF = 26.4 MHz; unity crossing with p2 (96 MHz) and the mirror pole (52 MHz): 23.9 MHz | confirmed |
| PM | >= 60 deg | 60 | at the crossing, Rz = 1/gm5 (zero at infinity, its pole at 2.4 GHz): 64.2 deg | confirmed |
| noise at 1 MHz | <= 15 nV/rtHz | 15 | 8kT(gamma1 + gamma3 gm3/gm1)/gm1 = (12.4 nV)^2, load and pair flicker at 1 MHz (6.3 nV)^2: 13.95 | confirmed; the binding row |
| noise 10 Hz-100 kHz | <= 25 uVrms | 25 | thermal 3.9 uV, flicker (exponents 1.0 and 0.84) 12.1 uV: 12.8 | confirmed |
| offset sigma | <= 2 mV | 2 | sqrt(2 (6.2^2/143 + 0.49^2 4.2^2/48)) = 0.84 mV | confirmed |
| CMRR 1 kHz | >= 60 dB | 60 | 2 gm1 gm3/((go2+go4) go8), past p1 = 4.8 kHz: 77 dB | confirmed |
| PSRR vdd 1 kHz | >= 60 dB | 60 | A0 (go5+go6)/go6: 90 dB | confirmed (estimate) |
| PSRR vss 1 kHz | >= 60 dB | 60 | A0 (go5+go6)/go5: 76 dB | confirmed (estimate) |
| slew | >= 10 V/us | 10 | min(Itail/Cc = 24, (I6-Itail)/CL = 27.5): 24 V/us | confirmed |
| supply current | <= 200 uA | 200 | tail 60 + second stage 115 + bias 5: 180 uA | confirmed; tight |
| area | <= 0.02 mm2 | 0.02 | (gates + MiM 2 x 27^2 um^2 + Rz) x 4: 0.0077 mm2 | confirmed |

No figure of the brief is revised: every row keeps the brief's figure as its
limit. The table is tight in four places: noise at 1 MHz (1 nV/rtHz of
predicted margin), supply current (20 uA), GB (4 MHz) and PM (4 deg). Noise
and GB pull against each other through Cc = gm1/GB: the noise floor needs
gm1 of about 400 uS, so Cc is 2.5 pF, larger than CL, and p2 must sit near
100 MHz, which takes 115 uA in M5. The load's 1/f noise sets its area
(48 um^2) and so its mirror pole (52 MHz, kept above twice GB). The design
margins (choices in the spec) are therefore slim: noise to 95 % of its limit,
GB to 115 %, PM 4 deg above, current to 95 %.

## Rows added at this milestone (not in the brief)

- **Output swing** 0.3 to 1.55 V. M5 sits at the load's VGS (0.82 V) so that
  M3 and M4 see the same VDS and there is no systematic offset (predicted
  -0.04 mV); with the load at gm/ID = 6.8 for noise, M5's VDS(sat) is 0.13 V at
  L = 0.25 um. Predicted 0.18 to 1.61 V.
- **Input common-mode range** 0.1 V (or lower) to 0.45 V (or higher):
  VDD - VSD(sat) of the tail - |VGS1| = 0.50 V at tt; lower at VDD = 1.62 V
  and in the slow corner. The benches hold the inputs at vcm = 0.4 V.
- **Settling** to 0.1 % in 200 ns, for a **0.5 V output step in an inverting
  gain of -1** (beta = 0.5, inputs held at vcm). At unity gain a 0.5 V step
  cannot stay inside both the input range (top 0.5 V) and the output swing
  (bottom 0.18 V), so the issue's "0.5 V step" is kept as a step of the output
  and the configuration changed. Slew is measured on the same step.
  Predicted 85 ns.
- **Operating conditions**: tt ss ff sf fs at -40/27/125 C and VDD 1.62/1.8/
  1.98 V (make). CI's short form: tt, ss and ff at 27 C and 1.8 V, 30-run
  Monte Carlo for offset.

## Sizes (blocks/opamp7t/sizes.tcl)

M1/M2 pfet 102.36/1.4 (12 fingers), M3/M4 nfet 11.96/4 (1), M5 nfet
9.56/0.25 (at the load's VGS: gm/ID 11.6), M6 pfet 84.87/0.5 (23 unit
fingers), M7 pfet 3.69/0.5 (the unit, fed by ibias = 5 uA), M8 pfet
44.28/0.5 (12), Cc 2 x MiM 24.8 x 24.8 um = 2.50 pF (21 % above the least Cc
for 60 deg), Rz res_xhigh_po 2.85/1.08 = 772 ohm.

Measured figures are not copied here: they are in `blocks/opamp7t/reports/datasheet.md`
and `figures.csv`, written by `adpole bench opamp` on each run.
