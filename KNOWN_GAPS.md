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
issue that now carries it.

| block | row | condition | measured | limit | why | issue |
|---|---|---|---|---|---|---|
| opamp7t | icmr_lo | * 125 * | 0.10416 to 0.15301 (12 conditions; predicted 0.10588 to 0.15287) | <= 0.1 V (brief -) | the pfet's threshold falls with temperature, so the lowest input common mode rises above 0.1 V at 125 C (the designs worked out apart from the tool miss it too); no bound proves it out of reach (adpole size: not found) | 23 |
| opamp7t | cmrr | * -40 1.62 | 50.925 to 57.424 (2 conditions; predicted 50.872 to 57.148) | >= 60 dB (brief 60) | at -40 C and 1.62 V the benches' common mode (vcm = 0.4 V) lies above the input range's top (VDD - VSD(tail) - VSG(pair)): the tail leaves saturation (adpole size's refusal names the vcm range inside the input range at every condition); no bound proves it out of reach (adpole size: not found) | 23 |
| opamp7t | psrr_vdd | * -40 1.62 | 50.714 to 57.028 (2 conditions; predicted 50.672 to 56.752) | >= 60 dB (brief 60) | at -40 C and 1.62 V the benches' common mode (vcm = 0.4 V) lies above the input range's top (VDD - VSD(tail) - VSG(pair)): the tail leaves saturation (adpole size's refusal names the vcm range inside the input range at every condition); no bound proves it out of reach (adpole size: not found) | 23 |
| opamp7t | icmr_hi | * -40 1.62 | 0.36906 to 0.42636 (4 conditions; predicted 0.37003 to 0.42709) | >= 0.45 V (brief -) | the input range's top is VDD - VSD(tail) - VSG(pair), which at -40 C and 1.62 V lies under 0.45 V (the designs worked out apart from the tool miss it too); no bound proves it out of reach (adpole size: not found) | 23 |
| opamp7t | swing_hi | * 125 1.62 | 1.5424 to 1.5473 (5 conditions; predicted 1.5421 to 1.5477) | >= 1.55 V (brief -) | the 1.55 V limit is VDD less VSD(sat) of M6 and 50 mV at 1.8 V; at 125 C and 1.62 V that leaves less than 1.55 V with the sources at the gm/ID the sizing chose (the designs worked out apart from the tool miss it too); no bound proves it out of reach (adpole size: not found) | 23 |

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
| ah-lowvolt | full | not found by `adpole size` over the whole range (bench/size.tcl at bd0c354); not benched in ngspice over the full form | pm 55.13 deg at fs 125 1.62 against >= 60 | 23 |
| ah-twostage | full | not found, as above | a0 70.2 dB at fs 125 1.62 against >= 74 | 23 |
| dspic-opamp | full | not found, as above | a0 65.02 dB at fs 125 1.98 against >= 70; slew 23.03 V/us at fs 125 1.62 against >= 40 | 23 |
| sedra-slew60 | full | not found, as above | pm 44.76 deg at ss -40 1.98 against >= 60 | 23 |
| sedra-pm80x2 | full | not found, as above | slew 11.88 V/us at fs 125 1.62 against >= 13; gb 31.2 MHz at fs 125 1.62 against >= 33.6 | 23 |
| sky130-miller | full | not found by `adpole size` over the whole range; benched in ngspice over the full form by `adpole regress` (reports/regress.md, at 2cbe8da): 675 of 720 checks pass | slew 1.757 V/us at sf -40 1.62 against >= 2 (the model's 1.756), under 2 at all 45 conditions; the limit is a figure set for this process (the source's reads 10 V/sec) | 23 |
| ef-opamp | full | sized by `adpole size` over the whole range (bench/size.tcl at bd0c354); its design not benched in ngspice over the full form (make regress was run on four specs only: 12 min a design on six cores) | every row met by the full model at every condition; ngspice: not run | 23 |
| lpopamp | full | sized, as above; not benched in ngspice over the full form | every row met by the full model at every condition; ngspice: not run | 23 |
| mspm0-opa | full | sized, as above; not benched in ngspice over the full form | every row met by the full model at every condition; ngspice: not run | 23 |
| sedra-pm80 | full | sized, as above; not benched in ngspice over the full form | every row met by the full model at every condition; ngspice: not run | 23 |

## Tests that fail

Test cases that fail and stay in the suite, each with what fails and the
issue that carries it. `tests/all.tcl` runs them and counts their failure
apart (it does not fail CI); a listed test that passes, or is not run
where its file runs, fails CI (take its line out).

| file | test | what fails | issue |
|---|---|---|---|
| opamp7t.test | size-cc-above-min | the committed spec sized afresh after issue 45 (the step bench's capacitive network, the input range's top from icmr_ref): the procedure's design takes rz 3 (an LHP zero) and Cc 3.738 pF, 167 % above the least Cc for the 60 deg limit (1.402 pF), against the brief's 'size Cc from the phase-margin target'; `tclsh bin/adpole size opamp7t` at ddfee46 (each of the two changes alone: 41 % at 709eff2, 10 % at af6bb04; together, with the reference refused under the range's bottom as at 709eff2, 184 %) | 23 |
| opamp7t.test | size-pm-fault | the same design: halving its Cc leaves the predicted phase margin at 76.7 deg at tt 27 C, above the 60 deg limit (its PM 102.2 deg with the LHP zero) | 23 |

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
| `adpole size` of the committed spec and of every suite spec within 10 s each on one core (issue 42; 30 s in issue 41) | issue 43's suite over its whole range: 49.2 s (saml21-mode1) to 164.9 s (dspic-opamp); 137.1 s on the committed spec | `tclsh bench/size.tcl SPECS`, five lanes of specs on five cores, at bd0c354 | 23 |
| a sizing's peak memory within 400 MB (bench/size.tcl's goal, issue 41) | 317 to 385 MB on issue 43's suite and the committed spec; 453 MB on x-idd (tests/cases/ours, the former suite's) | `tclsh bench/size.tcl SPECS`, as above, at bd0c354; x-idd by `/usr/bin/time -v tclsh bin/adpole size tests/cases/ours/x-idd.spec` on one core (ADPOLE_JOBS=1) at bd0c354 | 23 |
| `make test` (CI) within 30 minutes on 2 cores (issues 41 and 42) | 43.3 min (607 passed, 2 failed: the two phase-margin agreements b950b64 mends); the suite's sizings 13.3 min, search.test's 11.3 | `.ci/run` on a clean clone with an empty HOME under `taskset -c 0,1`, at 1097928 | 23 |
