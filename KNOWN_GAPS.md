# Known gaps

The one list of what is not met or not built. CI prints it; it is empty
only when every row, block, bench, check and fault of the brief is built
and met. No release while it holds a line.

## Figures not met

Every limit in a spec holds over the whole operating range; a figure listed
here is still simulated, and the datasheet shows it as FAIL (known gap) and
fails its row. A miss that is not listed fails `make sim`; a listed gap that
no longer misses fails it too, and so does it in CI (`make test` simulates
the spec's `gapconds`, one condition inside each gap), so the list is cut as
figures are met. A gap is judged only where no other gap of the same row
reaches too: overlapping patterns do not keep a met gap alive.

condition is `corner temperature supply`, each a pattern (`*` is any). The
measured column is written by `make sim` (`--update-gaps`): the range
measured on that run where the gap alone reaches, with the predictions
there, and the limit column the spec's limit with the brief's figure.
Issues 12 to 16 were ended and their work refiled: each line names the open
issue that now carries it. Issue 23 re-sized the op amp: the rows it left
unmet have no proof yet and went to issue 53 (bounds where the physics
gives one, the input range's bottom named), the suite's specs to issue 53
too, the sizing's speed and memory goals to issue 52 and CI's time to
issue 36.

| block | row | condition | measured | limit | why | issue |
|---|---|---|---|---|---|---|
| opamp7t | icmr_lo | fs 125 * | 0.10558 to 0.10676 (3 conditions; predicted 0.1051 to 0.10677) | <= 0.1 V (brief -) | the input range's two ends move together with the pair's VSG, which at one current density lies 0.40 V or more lower at fs 125 C than at sf -40 C: this bottom (VGS3 + VSD1 - VSG1) and the top at sf -40 C 1.62 V (VDD - VSD8 - VSG1, the next line; the benches' vcm of 0.4 V and the brief's CMRR and PSRR need it, so the spec weighs the brief's rows first: weight_designer) need a window of 0.35 V that no sizing found reaches (this design's: 0.327 V in ngspice). `adpole explore opamp7t --sweep gmid_pair --rows "icmr_lo icmr_hi"` at 09c1c45 (the pair's gm/ID, the knob that shifts the window; currents and Cc solved again at each): the bottom meets 0.1 V at gm/ID 16 and 17, where the top lies at 0.379 and 0.413 V, and the top meets 0.45 V from 17.5, where the bottom lies at 0.161 V. The op amp's report 'Reach of icmr_lo and icmr_hi', section 'icmr_lo: the input range's bottom against its top', gives the analysis, whose bound (0.092 V with the top at 0.45 V, at the design's VSD1) lies inside the limit: no proof; its section 'Attempts (ngspice)' three attempts each way, none meeting both ends (lo1, the pair at gm/ID 17: 0.0845 V, its top 0.413 V). A route the tool does not model yet: the pair's bulk on vdd instead of its source (the body effect raises VSG1 by far more at the bottom, VSB over 1 V, than at the top, VSB near VSD8). The op amp's report 'The op amp's input range with the pair's bulk on vdd (a study)' (`tclsh bench/bulk.tcl` at a7c3916, the attempts written by `tclsh bench/reach.tcl` at aeb1c04; the bulk moved in the netlist, ngspice only): the committed design's bottom -0.133 V at fs 125 C 1.98 V and top 0.419 V at sf -40 C 1.62 V, a window of 0.552 V against 0.326 V; hi1 (the pair at gm/ID 17.5) meets both ends there (-0.085 V, 0.464 V) with GB 19.91 MHz at fs 125 C 1.98 V and PM 59.61 deg at sf -40 C 1.62 V short, its Cc not solved again for that bulk. Modelling it needs the tables' I-V curves at VSB above 0 (they hold VSB 0 only) and the pair's well on vdd in the layout | 53 |
| opamp7t | icmr_hi | sf -40 1.62 | 0.43269 (1 conditions; predicted 0.43313) | >= 0.45 V (brief -) | the top of the window of the line above: VDD - VSD8 - VSG1 at sf -40 C 1.62 V, the pfet's VSG at its highest there; raised by the pair's gm/ID (17.5: 0.479 V, the bottom then 0.161 V at fs 125 C) or a shorter pair (L 0.5: 0.453 V, the bottom 0.152 V), in ngspice (the same report, 'Attempts (ngspice)'). Its section 'icmr_hi: the input range's top against its bottom': the highest top with the bottom at 0.1 V is 0.4501 V (the tail's VSD at its least, 46 mV; the design's tail takes 65 mV): inside the limit, no proof. The benches' vcm of 0.4 V stays inside the range: the brief's CMRR and PSRR there measure 70 dB | 53 |

## Rows not judged

Rows a verdict leaves unjudged: not predicted or with no model (`adpole
size` and `adpole predict`: verdict size), pending, their bench not run
(`adpole bench`: verdict bench; `adpole signoff` and `adpole pex`: verdict
signoff). Such a row fails that verdict unless it is listed here with its
reason and the issue that carries it; a listed row that the verdict judges
fails it too (take its line out). A row judged another way is judged, not
listed: the op amp's area is predicted by its model (size), measured on
the layout drawn from the sizes (bench) and on the signed-off layout
(signoff).

| block | row | verdict | reason | issue |
|---|---|---|---|---|
| bod | out_low | size | the monitor's model (bod::predict, blocks/bod/size.tcl) holds the trips, the hysteresis, the offset, the noise, the supply current and the delays; the output's level in a brown-out (out at vdd_low: the last inverter's pull-down, out driving only the hysteresis inverter's gate and cl) is no figure of its equations, and it predicts it as 'no model' (block::nomodel). The ramp bench measures it at every condition (`adpole bench bod`) | 29 |
| bod | out_high | size | as out_low: vdd less out when good (at vdd_max), the last inverter's pull-up, no figure of the model's equations; measured by the ramp bench at every condition | 29 |
| bod | powerup_max | size | the largest out during the 100 us power-up from 0 V: below about 1.1 V the bias (M7, Rb) starves M6 and Rs holds s low, then the pair runs while the mirror's gate lags (blocks/bod/size.tcl's header), a start-up that no small-signal or DC equation of the model describes; measured by the ramp bench at every condition. Issue 29 carries the power-up for any ramp and the monitor's predictions | 29 |

## Suite specs not met

The specs of `tests/cases/specs` (op amps from public designs) that are
neither sized to pass every row nor refused only on rows with a proof (a
bound no sizing within the ranges and the budget beats): over the short
form, CI's sizing (`tests/suite.test` fails when a spec whose outcome is
not the one its `# expect:` line names is not listed here, and when a
listed one now meets it); over the full form, `make regress` (sized and
benched in ngspice at every condition). Each stays in the suite.

| spec | form | outcome | figures | issue |
|---|---|---|---|---|
| ah-lowvolt | full | not found by `adpole size` over the whole range (bench/size.tcl at bd0c354); not benched in ngspice over the full form | pm 55.13 deg at fs 125 1.62 against >= 60 | 53 |
| ah-twostage | full | not found, as above | a0 70.2 dB at fs 125 1.62 against >= 74 | 53 |
| dspic-opamp | full | not found, as above | a0 65.02 dB at fs 125 1.98 against >= 70; slew 23.03 V/us at fs 125 1.62 against >= 40 | 53 |
| sedra-slew60 | full | not found, as above | pm 44.76 deg at ss -40 1.98 against >= 60 | 53 |
| sedra-pm80x2 | full | not found, as above | slew 11.88 V/us at fs 125 1.62 against >= 13; gb 31.2 MHz at fs 125 1.62 against >= 33.6 | 53 |
| sky130-miller | full | not found by `adpole size` over the whole range; benched in ngspice over the full form by `adpole regress` (reports/regress.md, at 2cbe8da): 675 of 720 checks pass | slew 1.757 V/us at sf -40 1.62 against >= 2 (the model's 1.756), under 2 at all 45 conditions; the limit is a figure set for this process (the source's reads 10 V/sec) | 53 |
| ef-opamp | full | sized by `adpole size` over the whole range (bench/size.tcl at bd0c354); its design not benched in ngspice over the full form (make regress was run on four specs only: 12 min a design on six cores) | every row met by the full model at every condition; ngspice: not run | 53 |
| lpopamp | full | sized, as above; not benched in ngspice over the full form | every row met by the full model at every condition; ngspice: not run | 53 |
| mspm0-opa | full | sized, as above; not benched in ngspice over the full form | every row met by the full model at every condition; ngspice: not run | 53 |
| sedra-pm80 | full | sized, as above; not benched in ngspice over the full form | every row met by the full model at every condition; ngspice: not run | 53 |

## Tests that fail

Test cases that fail and stay in the suite, each with what fails and the
issue that carries it. `tests/all.tcl` runs them and counts their failure
apart (it does not fail CI); a listed test that passes, or is not run
where its file runs, fails CI (take its line out).

| file | test | what fails | issue |
|---|---|---|---|
| opamp7t_bench.test | icmr-hi-window-false-point | issue 45's design (tests/cases/starved/99f4f4a.sizes.tcl) at fs 27 C 1.98 V no longer lands on a false solution in the DC bench's window of the input range's top since issue 23 walks the top up to the highest supply (the ramp's bracket, and so the window's points, moved): no retry by source stepping, and the planted single sweep (sweepwindow) reads within 2 mV too (`.ci/run` on a clean clone at b256ddd: 0 1 0 1 against 1 1 0 0); the retry needs a design and condition that reproduce a false point | 54 |

## Not built yet

Every block, bench, check and fault of the brief (`../shared/reference/mission.md`)
that has no implementation yet. `tests/brief.test` fails when the brief
names one that is neither built nor listed here, and when a listed one has
been built (take its line out).

| kind | block | item | what is missing | issue |
|---|---|---|---|---|
| layout | bod | monitor layout | the brown-out monitor laid out in Magic Tcl (pair common-centroid with dummies and guard ring, the trip resistors interleaved), DRC zero on both decks, LVS with pins and sizes, its layout check | 30 |
| extraction | bod | monitor after extraction | every monitor bench re-run on the extracted netlist (capacitance and wiring resistance) over its range | 31 |
| fault | bod | monitor layout faults | the planted layout faults on the monitor (a net shorted and one opened fail LVS, a spacing cut fails DRC, the ring erased fails the layout check) | 31 |
| block | vref | on-chip reference | the monitor's on-chip reference: topology, spec, sizing and benches | 32 |
| layout | vref | reference layout | the reference laid out and signed off beside the monitor, the monitor with its reference inside | 33 |
| block | opamp_fc | folded-cascode first stage | the tool's second topology: a folded-cascode first stage, sized and benched | 34 |
| layout | opamp_fc | folded-cascode layout | the folded-cascode op amp laid out and signed off | 35 |
| check | opamp7t | Cc beside the output stage | a layout check that fails when Cc's MiM lies farther from the output stage (M5, M6) than a stated distance (brief, requirement 5); nothing checks it today | 26 |
| extraction | opamp7t | wiring resistance | the op amp's sign-off extracts parasitic capacitance only: the post-layout figures with wiring resistance | 26 |

## Goals not met

Goals an issue sets that are no row of a spec (speed): each with what was
measured, the run that measured it, and the issue that now carries it.

| goal | measured | run | issue |
|---|---|---|---|
| `adpole size` of the committed spec and of every suite spec within 10 s each on one core (issue 42; 30 s in issue 41) | issue 43's suite over its whole range: 49.2 s (saml21-mode1) to 164.9 s (dspic-opamp); 137.1 s on the committed spec; issue 23's committed spec (finer gm/ID ranges, Cc and Rz solved again at the end): 219.6 s, 347 MB | `tclsh bench/size.tcl SPECS`, five lanes of specs on five cores, at bd0c354; issue 23's spec by `tclsh bench/size.tcl opamp7t` on one core at 09c1c45 (the end's Cc and Rz made cheaper since, at bbd4dbf: not measured again) | 52 |
| a sizing's peak memory within 400 MB (bench/size.tcl's goal, issue 41) | 317 to 385 MB on issue 43's suite and the committed spec; 453 MB on x-idd (tests/cases/ours, the former suite's) | `tclsh bench/size.tcl SPECS`, as above, at bd0c354; x-idd by `/usr/bin/time -v tclsh bin/adpole size tests/cases/ours/x-idd.spec` on one core (ADPOLE_JOBS=1) at bd0c354 | 52 |
| `make test` (CI) within 30 minutes on 2 cores (issues 41 and 42), and within the brief's 60 | 151.4 min (715 passed, 0 failed, rc 0); per file: search.test 45.1 min, nocrash.test 26.6, suite.test 24.5, bod.test 13.8, layout.test 13.4, opamp7t.test 9.1, lut.test 7.7, opamp7t_bench.test 5.8, the rest 5.6. search.test, nocrash.test and suite.test (96 of the 151 min) are sizings: nocrash's edge-hi, every choice pinned, is refused not found after 1860 s on one core, tens-of-ua after 753 s; search.test's walk sizes lp50u's short form (50 s) and refuses x-idd's (97 s, not found) eleven times each. A refusal also runs the procedure again with the spec's pins free (Unpinned, read in blocks/opamp7t/procedure.tcl; its share of the time not measured). Earlier: 43.3 min at 1097928 | `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, at 6460892 (other runs on the other six cores for part of it: bench/reach.tcl, bench/bulk.tcl, single sizings); the single sizings by `/usr/bin/time env ADPOLE_JOBS=1 taskset -c N tclsh bin/adpole size SPEC` (x-idd and lp50u as their short forms) at 4d321f2 | 36 |
