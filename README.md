# Adpole

A Tcl sizing tool for SKY130 1.8 V devices (`nfet_01v8`, `pfet_01v8`,
`cap_mim_m3_1`, `res_xhigh_po`). It turns a written specification into a
signed-off block: gm/ID tables from ngspice, sizing equations as code, xschem
schematics and benches, Magic layout, DRC, LVS and post-extraction
re-simulation. The blocks that prove it: a PMOS-input Miller-compensated
two-stage (7T) op amp for low input noise, and a brown-out monitor built
around it. The brief is `../shared/reference/mission.md`.

## Size your own op amp

From a clean clone (the first command builds the gm/ID tables, about a
minute):

    make tables
    cp blocks/opamp7t/opamp7t.spec my.spec
    # edit my.spec: the rows' limits, the params (cl the load, vdd, vcm the
    # benches' common mode, the benches' frequencies), the operating range
    tclsh bin/adpole size my.spec --trace
    tclsh bin/adpole bench my.spec --form short

`adpole size` judges every row at every condition of the spec's operating
range (five corners x -40/27/125 C x the supplies) by the full model and
writes `build/opamp7t/sizes.tcl`; `adpole bench` simulates that design in
ngspice and writes `build/opamp7t/report/datasheet.md` (`--form full`: the
whole range). A row the sizing leaves unmet is printed with the
conditions where it misses and the best figure; the design that meets
every other row it can is still written. With a proof for one such row
at least (a bound that no sizing within the ranges and the budget beats,
past the limit: for noise at 1 MHz, the pair's thermal floor with the
whole budget in it) the spec is out of reach, exit 1; otherwise it is not
found, exit 4, each row with its tightest bound or none. The committed spec copied as
it is is not found: its input range's bottom at fs 125 C (0.107 V against
0.1) and its top at sf -40 C 1.62 V (0.433 V against 0.45), two rows the
designer adds, have no proof (KNOWN_GAPS.md; the op amp's report 'Reach
of icmr_lo and icmr_hi' gives the analysis and three attempts in ngspice
each); every row of the brief passes at every condition in ngspice
(`adpole bench opamp7t --form full` at ff6493a: the datasheet). The
committed design was sized from the one committed before it (issue 23:
`adpole size opamp7t --from blocks/opamp7t/sizes.tcl --verify` at
7721c9b, the search starting at its choices with its currents kept);
sized afresh from the procedure's defaults, the search ends elsewhere
(gm/ID 17 for the pair, 197 uA), where the output's top misses too
(219.6 s on one core: `bench/size.tcl opamp7t` at 09c1c45).
`--verify` simulates four benches (loop gain, noise, slew, step) at tt
27 C and at each of their rows' predicted worst conditions, and sizes
again with ngspice's corrections, a refused spec's design too (the one
that meets every other row it can; until issue 23 a refusal skipped the
simulation without a word); the other benches and conditions are
not simulated there. The spec's `choice` lines are the procedure's ranges (a list)
or pins (one value); absent, the tech file's range.

## The two commands

    make          # set-up, then the main job: tables, plots; for every block: sizes, views, benches over the full range, layout sign-off
    make test     # set-up, then every test; ends with 'N passed, N failed'

The flow's steps are targets too, each a call of `bin/adpole` for every
block (`adpole blocks` lists them): `make tables size schematic sim layout
drc lvs pex signoff`. Also `make mc` (long Monte Carlo), `make bench` (speed
benchmarks: each block's benches per condition on the schematic and the
extraction, the tables, where the time of one sizing goes (`bench/profile.tcl`:
the model's evaluations by kind, the step and slew simulations, the DC
walks, the table look-ups, the search's steps), each spec's sizing time and
peak memory on one core (`bench/size.tcl`; `ADPOLE_BASE=<checkout>` sizes
them with an older checkout's code too, on the same core, with the ratios
and whether the designs are the same; `bench/designs.tcl` tabulates the
designs), the short and full forms, layout, one solve of the small-signal
solver (`bench/ssm.tcl`; the tests judge no times), and each
test file's time from the last `make test`), `make regress` (every spec of
`tests/cases/specs/` and each block's own, sized with `--verify` (the four
benches above at a few conditions) and benched at every condition;
`reports/regress.md`) and
`make clean`. `make test` prints each test file's time and the total with
the core count before its last line: 43.3 min on 2 cores (`.ci/run` on a
clean clone with an empty HOME under `taskset -c 0,1` at 1097928: 607
passed, 2 failed, the two phase-margin agreements b950b64 mends; the
suite's sizings 13.3 min, search.test's 11.3), past the 30 minutes the
project aims at (Known gaps, 'Goals not met'); 29.4 and 33.2 min before
issue 42 (at 6155059 and 8714bdf), and `make` 23.7 min (at a9e1a95,
`taskset -c 4,5`). The tests
that size share their designs (`sizeall`'s cache, below). Both commands install what a fresh Debian 13 `chip` machine
lacks (Debian packages: `gnuplot-nox`) and stop with one line naming a
missing tool (ngspice, magic, netgen, xschem, klayout, tclsh) or a missing
`$PDK_ROOT/sky130A`.

## Tools (found on this machine, 2026-12-16)

| tool | version |
|---|---|
| ngspice | 45 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| xschem | on PATH (kit xschemrc) |
| KLayout | 0.30.8 |
| tclsh | 8.6.16 |
| gnuplot | 6.0 (Debian `gnuplot-nox`) |
| PDK | sky130A in `$PDK_ROOT` (default `/opt/pdk`), models from `libs.tech/combined/sky130.lib.spice` |

Substitutions: none so far. Hashes use coreutils' `sha1sum` (tcllib is not
needed).

## Tree

    bin/adpole       the command line (tclsh)
    tcl/             the generic core, package adpole, one namespace per file: util, par (worker processes; parworker.tcl), tech, bins (the kit's model bins), ngspice, lut, mismatch, spec, device, ssm (small-signal circuits), ivsolve (large-signal kernels on the I-V tables: curves, grids, a DC edge's walk, the Miller stage's backward-Euler step, step measures), search (goals, shortfalls and the verdict over a range), block (the registry), xschem, bench (one runner and checker), layout (sign-off), plot, report, cli; png.py (KLayout picture)
    blocks/opamp7t/  the 7T op amp: opamp7t.spec, sizes.tcl, block.tcl (contract), size.tcl (the sizing, split by concern: equations.tcl, procedure.tcl, space.tcl, model.tcl, large.tcl, refusal.tcl), layout.tcl (Magic), benches/*.ctl, xschem/, reports/
    blocks/bod/      the brown-out monitor: bod.spec, sizes.tcl, block.tcl, size.tcl, benches/*.ctl, xschem/, reports/
    tech/            technology data: corners, temperatures, devices, characterization grid, constants; sky130a_bins.tcl (the model bins, generated from the kit)
    bench/           speed benchmarks (make bench); reach.tcl, the reach of the rows the op amp misses among icmr_lo, icmr_hi and swing_hi (issue 23: the analyses and three attempts each in ngspice, blocks/opamp7t/reports/reach.md); bulk.tcl, a study of the op amp's input range with the pair's bulk moved from its source to vdd in the netlist (ngspice only: the tool models the drawn bulk; blocks/opamp7t/reports/bulk.md)
    tests/           tcltest suites (brief.tcl: the brief's reader for brief.test); cases/ (our inputs), fixtures/ (from elsewhere)
    reports/lut/     gm/ID plots of the tables
    build/           everything generated (git-ignored)

## Blocks (`blocks/<block>/`, `tcl/block.tcl`)

Everything that is one block's lives in its folder; the core in `tcl/`
reaches it only through the registry, which finds `blocks/*/block.tcl` and
checks the contract before any work (a missing proc is refused naming the
file). A block declares its pins, its benches with the rows each can
measure (result key and the factor to the row's unit), its spec terms
(params it needs, its choices and their kinds), each bench's elements, the
run parameters, its devices with their nets (the core writes the schematic
and symbol from them), its sizing and prediction, and optionally its plots,
a bench prelude, a post-processing of a bench's files, the rows whose
prediction the datasheet sets beside ngspice, each bench's configuration
and load in one line built from the spec's params (`loads`: the datasheet
prints it beside each row), and its layout generator's inputs and matched
rows. No core file names a block (a test reads them). A
new block is a new folder; a test adds a throw-away one (a resistor divider,
one row, one bench) to a copy of the code and benches it.

Commands take a block's name or a spec file's path: `adpole size|predict|
schematic|bench|layout|drc|lvs|pex|check-layout|signoff BLOCK`.

## The spec file drives the benches

Each row's `bench` column names the bench that measures it, and the bench
set of a run is the benches the rows name; each row's `conditions` column
says where it is judged: `all` (every condition of the form), `layout`
(measured on the layout by the sign-off) or a dict narrowing the form
(`{corners {tt ss} temps {27} vdd {1.8}}`); the datasheet shows `-` where a
row is not judged. When the spec is read, before any simulation, these are
refused with the file and line: a row whose bench the block does not have,
a row its bench does not measure, an unknown keyword, a non-numeric param,
a choice the block does not know or of the wrong kind (number, list of
numbers, one of a set of words), conditions in another form, a param the
block needs that is missing, a block there is not.

The conditions the rows are measured at are params, written once and read
by the benches (as `@FIELD@`s of their control scripts) and by the
predictions alike: the op amp's `f_spot` (noise density, 1 MHz),
`f_int_lo`/`f_int_hi` (integrated noise, 10 Hz to 100 kHz), `f_rr` (CMRR
and PSRR, 1 kHz), and the step bench's load and feedback, `step_cf` and
`step_rdc` (inverting gain -1: cin from the input and cf from the output
to inn, each `step_cf`, each with a resistor of `step_rdc` beside it that
sets the rest point; CL on the output; no default in code, a spec without
them is refused naming the param); the monitor's `t_slow`, `t_fast`
(ramps of 1 ms and 1 us) and `t_powerup`; and for both `mc_copies` and `mc_seed` (30 copies,
seed 1: the brief's fixed-seed Monte Carlo; `--mc`/`--seed` override them,
`make mc` runs 500). Two more kinds of line:

- `agree ROW TOL UNIT CONDITIONS REASON`: a tolerance on the row's
  prediction against ngspice (`%` relative, else absolute in the row's
  unit), enforced by `adpole bench` wherever the conditions reach: a
  prediction past it fails the run, beside the figures' verdict, and the
  datasheet tabulates the worst error. The op amp holds the brief's
  acceptance at tt (GB 20 %, PM 8 deg, A0 4 dB) and, at tt 27 C 1.8 V,
  its DC and large-signal rows' (the swing's and input range's edges
  20 mV, CMRR and PSRR 3 dB, slew 10 %, settling 15 %;
  `tests/opamp7t_bench.test` holds them at sf -40 C 1.62 V too); the
  monitor its trips (15 mV) and hysteresis (10 mV) at tt 27 C.
- `gapconds {{corner temp vdd} ...}`: the conditions CI simulates beside
  the short form, at least one inside each known gap where no other gap of
  the same row reaches (`tests/gaps.test`).

`tests/brief.test` reads the brief itself (`../shared/reference/mission.md`,
its quoted lines; `tests/brief.tcl`) and holds every block's spec and the
bench decks the tool writes against it: each row of the brief's tables with
its figure, kind (>= min, <= max, "x to y" two rows, "at x" a band around
it), unit and a limit as strict or stricter; CL 2 pF alone on the output
at unity feedback in every bench of a brief row, VDD 1.8 V; in every bench
of both blocks the R, C and L elements on the block's output (and the op
amp's inn in the step bench) are the spec's params and nothing else (CL,
the step network's cin, cf, rin and rf, each to its net: a table in
`tests/brief.tcl` written apart from the benches' code), a spec whose
value moves the written deck with it and a deck edited to hold another
value or element caught; the noise deck's
spot frequency and band and the rejection decks' frequency as the decks
run them; the monitor's ramp times, dip and power-up in its decks; CI's
corners tt, ss and ff; 30 fixed-seed Monte Carlo copies for offset and trip
in the spec and in the written deck; the agree lines at least as tight as
the brief's acceptance. Each easing (GB 19.9 MHz, a 10 Hz to 50 kHz band,
CMRR at 100 Hz, CL 1.9 pF, 29 copies, hysteresis 25 to 60 mV, a 21 %
tolerance, and more) is planted in a copy of the spec or of a written deck
and fails naming its item. It also fails when a block, bench, check or
fault the brief names has neither an implementation nor a line in
KNOWN_GAPS.md's Not built yet table, or a listed one has been built.

## gm/ID tables (`adpole characterize`, `adpole lut`, `adpole plot-lut`)

`adpole characterize` writes ngspice decks per corner that hold the grid in
`tech/sky130a.tech` (12 lengths 0.15 to 8 um; VGS 0 to 1.8 V in 25 mV
steps; VDS 0.25, 0.5, 0.9, 1.5 V; VSB 0 and 0.4 V for the nfet), in shares
of about 20 devices, each running the corner's three temperatures
(`option temp`) on the library's corner section alone (reading the whole
`.lib` cost 4.5 s a process), and the narrow fingers (below) in DC-only
decks of 96. About 55 to 60 s on 2 cores (42 s without the narrow fingers);
each run's data files are read as it ends, while the others simulate
(reading them after all ended took 16 s). `make bench` prints it beside one
process per point. Corners tt ss ff sf fs at -40, 27 and 125 C; `--short`
runs 27 C alone. Each deck:

- a DC sweep of VGS saving each device's id, gm, gds, gmbs, vth, vdsat, cgg;
- at each VGS, an AC analysis at 1 MHz: the imaginary part of each gate's
  current gives **Cgg including overlap and fringe capacitance**. ngspice's
  operating-point `cgg` leaves these out (at tt 27 C the AC value is 1.64x
  the op value for the nfet at L = 0.15 um, 1.09x at 1 um; the table keeps
  both, `cgg_w` and `cggop_w`, and fT uses the AC one);
- at each VGS, a noise analysis at 1 Hz: each device's drain current goes
  through a 0 V source and a unity current-controlled source into a 1 ohm
  node, so ngspice's per-device contributions (`onoise.<dev>.id` and
  `.1overf`) are the channel thermal and flicker densities.
  `gamma = Sid_thermal / (4 k T gm)`;
  `kf_area = Sid_flicker(f) f W L / gm^2` (V^2 um^2), i.e. the gate-referred
  flicker density is `kf_area / (W L f)`.

Tables: `build/lut/<device>/<corner>_<temp>.lut`, plain text: `# key value`
header lines (device, corner, temp, w_um, key, columns), one row per point
with columns `l_um vds vsb vgs id_w gm_id gds_id gm_gds ft vth vdsat cgg_w
cggop_w gmb_gm gamma kf_area ef cgs_w cgd_w cdb_w csb_w gmt_gm cm_w`
(magnitudes, pfet too; per width of the 10 um finger), and a final
`# end <rows>` line. The capacitances for the small-signal model come from
BSIM4's operating point (Cgs and Cgd with overlaps, Cdb and Csb with the
junctions of the schematic's diffusion), `gmt_gm` is the gm seen at the
terminals over the operating point's (the series resistance of a short
device), `cm_w` the transcapacitance Cdg - Cgd (the drain current is
(gm - j w Cm) vgs: a third of Cgg in saturation). `tests/lut.test` checks
the capacitances against AC currents of separate decks. Written through a temporary file
and a rename. The key is a hash of the model files, the grid and the deck
version: tables with the same key are reused, stale ones refused.

The table device is one 10 um finger: sky130's models are binned in W and a
finger of 7 um or more stays in the widest bin, so sized devices use fingers
of at least 7 um where they can. Where they cannot (a micro-power design's
load and second stage, a matched row split in fours), the finger lies in a
narrower bin, whose parameters differ: a 0.61 um load finger at L = 6 um
sat 37 mV higher in VGS than the 10 um table said, and M5's gds of a 3 um
finger was 22 % lower (A0 1.8 dB off). So the grid also holds **narrow
fingers** at the lower edges of the narrower bins (`w_narrow_um`: 0.42,
0.55, 1, 3, 5, 7 um), a DC sweep each at VSB 0 saving id, gm, gds, gmbs,
vth, vdsat: `build/lut/<device>/<corner>_<temp>_w<W>.lut`, columns `l_um
vds vsb vgs id_w gm_id gds_id gm_gds vth vdsat gmb_gm`. A sized device's
operating point (`device::op`, at its finger width w/nf) interpolates them
in 1/W between the two edges around the finger: the model's bin parameters
are linear in 1/W and continuous at the edges (0.04 % at W = 3 um), and a
2 um finger lands within 0.2 % of ngspice between the 1 and 3 um tables;
its capacitances per width, noise and terminal gm come from the 10 um
table at the same gm/ID. `tests/lut.test` checks fingers of 0.5 to 8 um
against decks of their own, and plants a scaled 3 um table.

`adpole lut DEVICE --corner C --temp T --l L --gmid G [--vds V --vsb V --w W]`
prints `key=value` lines, interpolated (linear in L and VSB; along VDS a
monotone cubic through the four grid values, Fritsch-Carlson: gds falls
steeply out of triode and a straight line between 0.25 and 0.5 V overstated
M5's gds by 4 %, the load's by 5 %, which put A0 0.8 dB low on every design;
log scale for ID/W and fT); `--id_w X` is the inverse; `--w` a finger
width other than the table's. The first read of a table file checks every
field and writes the table packed beside it (`<table>.parsed`, keyed by the
file's size and time, its data checked by a CRC): the numbers as doubles,
8 bytes each (as Tcl lists of numbers they took about 80; a sizing over
the whole range held 1.7 GB of tables), an I-V table with only the four
columns the I-V curves read. A table is read when first asked for; all 420
tables (every corner, temperature and finger) take 155 MB packed, a
process that holds them 190 MB resident (`make bench`'s `bench/lut.tcl`
prints both; measured at 04c18c5). The memos of interpolated
points and curves are bounded by count (`util::keep`, emptied when full:
an entry is a function of its key, so the numbers stay the same). A
sizing peaks at 305 to 418 MB resident (`bench/size.tcl` at bcd6edf, one
core: hs2m to x-idd of the former suite; 199 to 364 MB at eadbc14, 865 to 1507 MB at c674493), and `build/lut/work`,
the runs' raw output (590 MB), is emptied once every table is written. Where gm/ID is reached more than
once along VGS, the crossing at the highest VGS is used. **The pfet_01v8
model is not physical in deep weak inversion** (its gm/ID is not monotonic
there; its thermal noise collapses): a pfet request whose VGS lies more than
0.1 V below Vth prints a warning. Note also that the kit's BSIM4 thermal
noise (`gamma`) is large for the short nfet (about 2 at L = 1 um) and falls
towards zero in weak inversion: the tables report what the model gives.

**I-V tables** (`vds_iv` in the grid: 0.02 to 1.8 V, twelve values, seven
of them at or under 0.35 V) carry each device into triode, where the DC
bench's edges, a starved tail and a step's slewing take it: a DC sweep per
length, VDS and finger width (the 10 um finger and every narrow one, VSB
0) saving id, gm, gds and the rest of the operating point,
`build/lut/<device>/<corner>_<temp>_iv[_w<W>].lut`. A sized device's
curve (`device::iv`) interpolates them in 1/W around its finger and
scales by its width; `device::ids` gives its current, gm and gds at any
VGS and VDS: along VDS a cubic through the points with the model's own
gds, along VGS a cubic in log ID with its gm/ID. The kit shifts each
corner's threshold by a factor of the device's total width and length
(its subcircuit's `delvto`, read by `tech::delvto` from the model files):
a table finger is one finger, so a 14-finger pfet at sf carried 2.8 %
more than fourteen of its fingers; the curve's VGS moves by the
difference (`device::vshift`). Against ngspice (`tests/lut.test`, tt 27 C
and sf -40 C, 3 to 122 um, nf up to 14, VDS 0.03 to 0.6 V off the grid):
ID within 0.36 %, gds within 15 % (the cubic's slope between points).
The I-V decks add about a minute on 2 cores to `make tables`.

Flicker noise in these models does not fall as 1/f: the nfet's exponent is
about 0.84, so the table also holds `ef`, taken from the flicker density at
1 Hz and 1 MHz, and the gate-referred flicker is `kf_area / (W L f^ef)`.
Extrapolating a 1 Hz figure as 1/f underestimated the load's 1/f noise at
1 MHz seven times over.

`adpole plot-lut` writes gm/ID vs ID/W, gm/gds vs gm/ID and fT vs gm/ID per
length to `build/lut/plots/` (`make plots`: `reports/lut/`).

## Op amp sizing (`adpole size BLOCK-or-SPEC [--design] [--verify]`, `adpole explore`, `adpole predict`)

`blocks/opamp7t/opamp7t.spec` is the datasheet and the test plan: one `row` per figure
with the brief's figure, the limit in force, unit, kind (min/max), bench,
conditions and reason; `param` lines for the conditions (VDD, CL, vcm...),
`choice` lines for the designer's choices (gm/ID of each device, lengths to
try, margins, Rz mode). Milestone 1 (`blocks/opamp7t/reports/milestone1.md`) fixed the
table: no brief figure was revised.

The op amp's sizing lives in `blocks/opamp7t/`, one file per concern
(`size.tcl` sources them): `equations.tcl` the lecture's equations as
procs (A0, p1, p2, GB, the zero with and without Rz, phase margin with the
mirror pole, thermal and flicker input noise, offset, slew, settling, Cc
for a phase margin), `designer.tcl` the designer's procedure,
`procedure.tcl` `opamp7t::size` (the rows' goals and the verdict),
`space.tcl` the choices and a point realized as sizes, `model.tcl` the
fast and the full model (`opamp7t::predict`), `large.tcl` the
large-signal model, `refusal.tcl` what a refusal says. A point is realized
(`Realize`) with devices rounded to the grid, PMOS sources as multiples of
one unit fed by ibias (split into equal fingers no wider than the tech
file's `finger_src_max_um`, 20 um: the layout stacks the sources' rows,
each as tall as its finger), the pair and the load in fours of fingers
(the layout's ABBA rows, so sizes, schematic and layout have the same
fingers) inside a bin of the model, M5 at the load's VGS (no systematic
offset).

Every design is judged over the
spec's whole operating range (corners x temperatures x supplies, a table at
each) by the **full model**, every row. Its first part is the DC bench's
own circuits solved on the devices' I-V curves (`Dc`): the follower at
vcm (the operating point of the loop-gain, noise and rejection benches:
every node by Newton on the first stage's KCL, n2 where M5 carries M6's
current), and the bench's two amplifiers walked by its criteria: the
swing's ends where the input error has moved 0.2 mV from its value with
the output at 0.9 V, the input range's bottom likewise with the output held
at 0.9 V (from its value at vcm), its top where the supply current has
fallen by a tenth of the sized tail current from its value at the spec's
`icmr_ref` (0.2 V for the committed spec: low in the range, where the tail
conducts, not at vcm, where a tail already starved read the top high),
walked up from there (the tail leaving saturation). A reference where the
amplifier's loop no longer holds its inputs (input error past 50 mV, the
tech file's `opcheck loop_v`) is refused, in the model and in the bench;
under the range's bottom by the 0.2 mV criterion the tail still carries
its whole current and the reference holds (issue 45's starved design at
sf -40 C 1.62 V is measured so). The spec's `icmr_ref` must lie under vcm
and above `icmr_lo`'s limit. Each device then sits at its own
current and VDS there (`DcBias`: M2 and M4 at n2's voltage, not M1's and
M3's; every output conductance the curve's slope at its own point, the
tail's in triode at the supply's bottom). The second part is the sized
amplifier's small-signal circuit at that point (every device's terminal
gm, gds, gmb, Cgs, Cgd, Cgb, Cdb, Csb and transcapacitance, Cc, Rz, CL,
wired as the loop-gain bench with its Tian probe) solved by `tcl/ssm.tcl`
over frequency: A0, GB and PM of the loop gain, CMRR and PSRR of the
follower, the input noise from every device's noise current through the
same matrix. Against ngspice on the op amp committed at 3d27b37 (that
design alone: its datasheet's 'Prediction against simulation', from
`adpole bench opamp7t --form full --update-gaps` at 3d27b37) over its 45
conditions: GB within 2.1 %, PM within 2.5 deg, A0 within 0.6 dB, noise
at 1 MHz within 0.6 %, the supply current within 0.3 %, the swing's and
input range's edges within 5.5 mV (they were 27 to 761 mV off at VDS(sat)
alone), PSRR from vss within 1.4 dB, CMRR and PSRR from vdd within 3 dB at
42 and 41 of 45; on the design committed since (191d618; its datasheet
from the full form at 29ebc6a) the edges within 4.8 mV. These hold for
those designs, not for every design: an audit of main at c674493 (issue
45) found, for a wide-pair design of the committed spec, the full model's
input-range bottom at -0.24 to -0.29 V at fs -40 C where ngspice reads
-0.20 to -0.21 V, up to 82 mV apart. On four designs of the former suite (cl0p5, cl10p, cl20p, hs2m,
every condition of their full forms) the edges within 4.8 mV and the
rejections within 3 dB wherever ngspice reads under 86 dB; above it (the
limit is 60) they are a cancellation a few percent of a conductance moves
by 10 dB, and at ff -40 C 1.62 V, where the tail sits in deep triode,
ngspice's AC reads 66 dB where the slope of its own DC sweep (the model's
51 dB) gives 51.
Settling comes from the step bench simulated in the large signal
(`StepSim`, `InvertEdge`): every device along its I-V curves at its own VGS
and VDS, the rest state the circuit's DC solution (rf's current included),
the tail and inn nodes of their own (M8 at its VSD: a tail in triode lets
the input's swing reach the mirror's side alone), the pair's
transcapacitance (none in a side the step turned off) and drain junctions
to the tail, the nodes' capacitances from the tables, n2, the output and
Cc through Rz stepped backward together (Rz C1 is tens of ps; an explicit
step rang), the inverting input on the spec's network (cin and cf, with
the resistors beside them, against the pair's gate capacitance: inn moves
with the input's edge through cin and with the output through cf, which
loads the output; with resistors alone, a light network's pole near the
closed loop's rings), a time step of an eightieth of the closed loop's time
constant (in the search's rounds a fortieth, with no floor of its own:
`predict`'s mode `search`, within 16 % of the full model over seven
designs at five extreme conditions, long rather than short; the slew
bench's in fiftieths; the design is judged again by the full model before
`adpole size` prints it). Against ngspice: the committed op amp on the
committed spec's network (2 pF capacitors, 1 Gohm) 5.3 to 8.4 % short at
its 45 conditions (`bench/stepnet.tcl --form full` at 1ad8e0d: the step
bench alone on the committed sizes at each value of `step_cf` given, the
report 'The step bench's network' in the op amp's reports, which also
holds the 0.5, 1 and 5 pF networks and the 10 k resistors); on the 10 k resistors it had before issue 45,
within 2.6 % (it was 32 % short at fs -40 C 1.62 V); the former suite's four designs
within 3.4 %, lp50u within 1.5 % (tt and ss, -40 and 27 C), each on its
spec's resistors.
Slew comes from the slew bench, the unity-gain follower the brief judges,
simulated by `StepSim`'s follower mode (`FollowerEdge`): inp steps between
slew_lo and slew_hi, the tail is a node of its own (M8 along its I-V curve
against M1 and M2 along theirs at their own VSD), each gate couples to
the tail through its Cgs and Cgb (the output carries M1's gate; a rising
output drags the tail and its charge from the tail current, which Cc then
lacks), the pair's drains lag by their transcapacitance, M4 copies M3 at
its own VDS, M5 along its I-V curves at the output's VDS (near the swing's
bottom it leaves saturation), n2, the output and Cc through Rz stepped
backward together (the explicit step it had read a 0.5 pF design's
falling edge 40 % fast), and the bias node (the gates of M6 and M8) is
pushed by the output and the tail through their Cgd. Against ngspice: the
former suite's four designs within 4.6 % at all 45 conditions (cl0p5 was 41 % off
at 125 C), lp50u within 5.4 %; the committed op amp within 10 % at 40 of
45, 5 to 7 % low at 1.8 and 1.98 V, and 10 to 15 % low at five 1.62 V
conditions, where the step's top lies above the input range's.

**The designer's procedure** (`designer.tcl`, after EE 435 Lecture 14
Two-Stage Op Amp Design, "Basic Two-Stage Miller Compensated Op Amp"):
- *Every choice a range.* The gm/ID and L of the pair, the load, M5 and
  the sources, and Rz (none, cancel: 1/gm5, a factor f: f/gm5, a
  left-half-plane zero, lhp: the zero onto p2) are searched over the tech
  file's ranges (`search` in `tech/sky130a.tech`) or a spec's list; a spec
  pins one by giving one value (the committed spec pins none).
- *The currents and Cc at the binding conditions.* For one set of
  choices, every device scales with its current at its gm/ID and L: one
  operating point per condition (`Ref`: the reference design's `Bias` and
  slewing tail) gives every tail, second-stage current and Cc by the fast
  model (`Scaled`, the lecture's figures from the scaled devices,
  `Lecture`). `Solve` takes them in the lecture's order: the least tail
  from the noise floor, the integrated noise and the offset (each falls
  as 1/I at a fixed gm/ID, the load's noise factor and flicker from the
  tables); Cc the largest that keeps GB = gm1/Cc at every condition (and
  lower where the tail's slew or the settling binds); the second stage
  the least current that meets the phase margin, GB, the slew and the
  settling wherever its most within the budget does; the tail scanned
  upwards, the least supply current kept. The supply current is the
  budget: no current past it is tried.
- *The worst condition.* The choices move one at a time to the neighbour
  whose solution misses less (the sum over every row and condition of
  the shortfalls), then the least current (`Descend`), judged at the
  conditions where each row binds (`Binding`: its worst), which grow when
  the whole range shows a row binding elsewhere.
- *The full model confirms and corrects.* The design is realized and
  judged by the full model at every condition; its word corrects the fast
  model condition by condition (a difference for dB, degrees and volts, a
  ratio otherwise), and the choices descend again from the design: a
  fixed count of rounds (choice `rounds`, 2). The design that misses the
  fewest rows by their limits, then the least, is kept.

Every row is judged at every condition of the range, whatever
KNOWN_GAPS.md lists (sizing never reads it), against its goal: the limit
with the spec's margin kept at the worst condition (`margin_gb`,
`margin_pm`, `margin_noise`, `margin_a0` for the dB rows, `margin_idd` on
the supply current, `margin_other`; the volt rows at their limits), and
the benches' common mode `vcm` inside the predicted input range with the
swing margin each side (`_vcm_lo`, `_vcm_hi`). A shortfall counts once a
row and condition, the supply current's ten times, and a row the
designer adds (no brief figure) the spec's `weight_designer` times (1
unless the spec says; the committed spec's 0.25: where the input range's
bottom at 125 C and its top at -40 C and 1.62 V pull apart, the bottom
gives way, not the brief's rejections measured at vcm). Rows that no point can
meet (the output's top and the input range's top from the tables alone,
`Unreachable`) are set aside from the start; the rows the fast model's
design still misses, at the conditions where it misses them, are what the
full model's rounds need not meet. The full model's predictions run in
worker processes beside the sizing (`tcl/par.tcl`). Where the full model
still finds rows short, the local search of `tcl/search.tcl` (`search::run`:
moves of one variable or two ranked by the fast model corrected by the
full one, each judged by the full model, twenty rounds; the row that falls
shortest set aside when no move helps, the supply current never) finishes
the design from there, and its end is kept when it misses fewer rows.
`adpole size` took, on one core with no worker (`bench/size.tcl`, six
lanes of specs on six cores, at bcd6edf): 48 to 135 s on the former suite's nine
feasible specs (fr-lp50u 48.4 s, hs1m 134.6 s), 118.4 s on the committed
spec (not found: its rows at -40 C and 1.62 V, where the benches'
common mode starves the tail, and at 125 C), 95 to 173 s on the three
refused ones (x-gb, x-idd, x-noise), peaking at 305 to 418 MB resident.
The goal of 10 s is not met, nor 400 MB on x-idd (Known gaps, 'Goals not
met'). Issue 23's spec (finer ranges of the pair's and the sources' gm/ID,
Cc and Rz solved again at the end) sizes in 219.6 s on one core, 347 MB
(`tclsh bench/size.tcl opamp7t` at 09c1c45). Where the time goes (`bench/profile.tcl` at a1b7d0a, the committed
spec, 111.5 s): the choice sets' operating points (`Ref`, 178 sets) 24.9
s and their currents and Cc (`Solve`) 24.6 s, the full model's
predictions 54.6 s (the step bench's inverted edges 23.3 s of them, the
DC walks 22.0 s), most in the finishing search's rounds and the first and
last rounds' judgements over the range.
The tests size several specs at once, a process each with one worker, one per
core (`sizeall` in tests/helpers.tcl), no more than the available memory
holds (500 MB each, as for `par`'s workers), and size once, judge many:
within one `make test` a spec sized before (the same spec dict) is read
from the run's cache (`build/tests/cache/sizes`) with its sizes file.

A row the procedure leaves unmet is refused in one of two ways, each
writing the best design it found to build/ and naming each such row (the
shortest first), the conditions where it misses, and its best figure
against the limit and the brief's figure:
- **out of reach** (exit 1): one unmet row at least has a proof (the rows
  with one come first; those without are named after them as not found),
  a bound that no
  sizing of the topology within the spec's ranges (every gm/ID and L of
  the tech file's search section or the spec's choices, every Rz mode) and
  its budget (the idd row's limit less ibias) beats, computed from the
  devices' tables at their extremes at that condition and lying past the
  limit (`blocks/opamp7t/bounds.tcl`; never from the design found). Each
  names its equation and its inputs: the pair's and the load's channel
  noise with the whole budget in the pair at its highest gm/ID (noise at
  1 MHz, integrated noise); the unity-gain frequency of the lecture's
  two-stage loop with the nulling resistor's zero and pole that keeps the
  phase margin, over the budget's split, Cc and the Rz modes (GB); the
  intrinsic gains (A0); the rising edge's I6/CL within the budget (slew);
  the step bench's resistors drawing more than M6 can source (settle); the
  tail's VSD at its criterion and the pair's least VSG (the input range's
  top, and the benches' common mode, refused before any sizing when it
  lies above that top); the DC bench's criterion on the output device (the
  swing's ends). A spec refused before any sizing prints 'infeasible',
  also exit 1, as every other user error does.
- **not found** (exit 4): no unmet row has such a proof (each row's
  bound, if any, lies inside the limit and is printed as its tightest); the
  line ends with what was tried (the choice sets solved, the procedure's
  rounds and the local search's).
The committed spec copied as it is is not found: no bound proves its
misses at -40 C 1.62 V or its input range's bottom at 125 C out of reach.
`tests/suite.test` holds the bound rule: no bound a refusal prints is
beaten by its own design or by any design the suite produces (or the
committed op amp) at the bound's condition, and a bound planted from a
stalled design's own figure (a patch on a copy of the tool) is caught.
`make size` passes `--listed`:
the procedure's design is written to build/ as always, and the step holds
the committed design (`blocks/<block>/sizes.tcl`), predicted at every
condition, to missing only where KNOWN_GAPS.md lists. Slew is the slew bench's (the follower, no
feedback network): the step bench's network (the spec's `step_cf` and
`step_rdc`) loads the output only in the settle row's step, which the
procedure judges. The committed spec's capacitors draw no current at rest
and its 1 Gohm resistors 0.45 nA; a spec's resistors alone (`step_cf` 0)
draw (top - vcm)/`step_rdc` from the output at the step's top (a 30 uA,
5 pF design with 10 k resistors is refused on settle, naming them; with
1 Mohm it sizes). Until issue 45 the resistors were a default of 10 k in
code, which the spec did not name: 45 uA at the committed op amp's step
top, against its second stage's 105 uA. An
edge that never reaches its 80 % point (the output stage cannot source
the resistors' current) never settles: the full model read a 28 uA design
with 2 k resistors as settled in 1.05 us, at its run's end, where ngspice's
output never reaches the step's 20 % point.
Relaxing one limit does not turn a sized spec away, and tightening one
does not size a refused one: `tests/search.test` walks each row of the
brief's table on lp50u (relaxed a step: 20 %, 3 dB or 5 deg) and x-idd
(tightened a step), both over their short form (the walk is the procedure's
logic; `tests/suite.test` sizes every suite spec over its whole range). The procedure takes the same path on any machine (the
full model's predictions are chunked by count, not by cores; a test sizes
lp20u with one process and with four) and in any process: every memo is
keyed by all its entry depends on (`opamp7t::Realize` by the spec's
conditions and choices, not its path; a choice set's operating points and
solutions by the choices, conditions and corrections; the full model's
predictions by design, condition and model under the predict command they
belong to) and a bounded one is only emptied, so
a spec sized alone, after two others in one process and before them gives
the same sizes file and result byte for byte (`tests/search.test`,
same-sizes-any-process).
It prints each device, the poles, and for every row the prediction at the
design corner, the worst over the range and where, and the verdict; with
`--trace`, each round and each move of a choice. A spec whose choices
cannot be drawn at all (no set near the designer's start lies in the
model's bins) exits 1 saying so. `adpole size` exits 0 only when every
row its model predicts passes at every condition where the row is judged
(the monitor's sizing, which has no range search, judges its design
corner alone), or misses only where KNOWN_GAPS.md lists it (printed
`FAIL (known gap)`); a row the model does not predict (printed `not
predicted`, or `no model` for the monitor's output levels and power-up)
is not judged. With `--listed` (`make size`) it exits 0 when the
committed design's predicted misses over the range all lie where
KNOWN_GAPS.md lists them, even when the search's own design is refused
(the refusal is printed beside). A spec that pins choices and is refused is sized
again with its pins free: each refused row then names the pins, with
their reasons, and the figure it reaches unpinned where that is better.
Where the benches' common mode lies outside the input range somewhere,
the refusal names the common modes that lie inside it at every
condition.
Every device lies in a bin of the kit's model (`tech/sky130a_bins.tcl`,
`bins::check`), checked before sizes are written.

`--verify` simulates those of the loop-gain, noise, slew and step benches
the spec uses (for the monitor, its noise bench alone; never the
rejection, Monte Carlo or DC benches) at tt 27 C and the nominal supply
and at each of their rows' predicted worst conditions (no other), and
prints what it did not run; it hands the misses back as corrections (simulated over predicted)
and sizes again, at most `--rounds` (3) times, printing each round.
`adpole explore SPEC --sweep idd|cl|gb` prints and plots the frontier,
infeasible points marked. For the op amp's idd sweep it is the frontier at
the binding condition: the design's choices (the committed sizes, or
`--sizes`) with their currents and Cc solved again for each supply-current
limit by the fast model corrected at every condition by the full model's
word on the design (`opamp7t::frontier`), the least noise at 1 MHz each
limit allows with every other row the design meets still met at its limit
(no margin kept), the noise's and GB's binding conditions named; the cl
and gb sweeps size each point. For the committed op amp (the command below,
at c7e7974's code: 100 and 126 uA no design; 158.7 uA 16.56 nV/rtHz, 200
uA 14.48, 252 uA and above 12.73, each at sf 125 C 1.62 V, GB binding at
ss 125 C 1.62 V):

    tclsh bin/adpole explore opamp7t --sweep idd --points 7 --span 2

`adpole explore SPEC --sweep CHOICE [--rows "ROW ..."]` sweeps one of the
designer's choices (the op amp's gmid_pair, gmid_load, gmid_src, l_pair,
l_load, l_drv, l_src) over its range (the spec's list, else the tech
file's) from the design (the committed sizes, or `--sizes`: its `choices
point`), the other choices kept: at each value the currents and Cc are
solved again for the spec's goals by the procedure's solver
(`opamp7t::sweep`: Ref and Solve, the fast model corrected at every
condition by the full model's word on the design and, where its DC rows
bind, by the DC bench's walks; the rows the procedure sets aside from
the start set aside), the point realized and judged by the full model at
every condition of the operating range. One line per value: each row of
`--rows` (default: the rows the design misses, else icmr_lo, icmr_hi and
swing_hi) at its worst and where, the supply current at its worst, and
the rows that miss their limits anywhere (or 'all rows met'); 'no
design' with the first line of the reason where the choices or the
solved currents cannot be drawn; the line 'design' is the design itself.
`explore-CHOICE.dat` (the value, each row's worst, 1 where other rows
miss, 1 where there is no design) and a PNG with a panel per row and its
limit. One solve per value, not the procedure's rounds: at the design's
own value the solved currents and Cc may differ from the design's. For
the committed op amp of issue 23 (the command below at 09c1c45,
`ADPOLE_JOBS=2 taskset -c 6,7`, 98.6 s): the input range's bottom meets
0.1 V at gm/ID 16 and 17 (0.045 and 0.083 V at fs 125 C 1.98 V), where
its top lies at 0.379 and 0.413 V (sf -40 C 1.62 V); the top passes
0.45 V from 17.5 (0.479 V), where the bottom lies at 0.161 V; at the
design's 17.25, 0.107 and 0.433 V: no value holds both ends.

    tclsh bin/adpole explore opamp7t --sweep gmid_pair --rows "icmr_lo icmr_hi"

The suite `tests/cases/specs/` (a README line each) holds op amp specs
written from the published figures of public designs, each naming its
source. CI sizes each over its short form (`tests/suite.test`): a spec
expected feasible must be sized, the one expected infeasible refused with
a proof naming its row, and any other outcome listed in KNOWN_GAPS.md
('Suite specs not met'). `make regress` sizes each over its whole range,
benches its design (or a refusal's best) at every condition in ngspice,
checks each printed bound against every design of the suite benched
under that spec at the bound's condition, prints the fraction of specs
that pass every row or are refused only on rows with a proof ngspice
confirms, and writes `reports/regress.md`; a spec that does neither must
be listed in KNOWN_GAPS.md. The former suite (the project's own specs before issue 43: lp20u, lp50u,
cl0p5, cl5p, cl10p, cl20p, hs1m, hs2m, fr-lp50u and the refused x-gb,
x-idd, x-noise; figures above quote it at their commits) keeps the four
the tests read in `tests/cases/ours/`.
Sizes go to `build/opamp7t/sizes.tcl`; `--design` also writes the committed
`blocks/opamp7t/sizes.tcl`.

`adpole predict SPEC [--sizes FILE] [--form short|full]` judges a design
without sizing or simulating it: the block's model (its contract's
`predict`; the op amp's full model) at every condition of the spec's form
(default full), shared among the worker processes. It prints one line per
row the model predicts: unit, limit, the worst figure over the conditions
and where (corner, temperature, supply), PASS or FAIL and the margin in the
row's unit; it exits 1 naming the rows that fail somewhere, and refuses a
missing or malformed sizes file, another block's sizes or an unknown form
in one line before any prediction. `--sizes` defaults as for `adpole
bench` (the committed sizes for a block's name, `build/<block>/sizes.tcl`
for a spec path). It reads no known gap: over the full form the committed
op amp exits 1 on the misses KNOWN_GAPS.md lists (`adpole size --listed`
is the check against that list). For example, the committed op amp over
CI's three conditions (under a second; the full form's 45, about 9 s on 2
cores):

    tclsh bin/adpole predict opamp7t --form short
    tclsh bin/adpole predict my.spec --sizes build/opamp7t/sizes.tcl

## Schematic and benches (`adpole schematic opamp7t`, `adpole bench opamp7t`)

`adpole schematic opamp7t` writes `opamp7t.sch` and `opamp7t.sym` (into
`build/opamp7t/xschem/`; `make schematic` into the committed
`blocks/opamp7t/xschem/`) from `blocks/opamp7t/sizes.tcl` with the kit's
symbols (pins vdd, vss, inp, inn, out, ibias; the bias current source
belongs to the benches), and the benches `opamp7t_tb-*.sch`. Each bench holds the op amp's symbol, ideal sources
and loads, a code block `.include corner.spice` (written per run: model
section, temperature, parameters) and the control script from
`blocks/opamp7t/benches/<name>.ctl`; they are netlisted with `xschem -n -s -q -x` and the
kit's xschemrc, so the block the benches simulate is the schematic's netlist.
Parallel res_xhigh_po strips (a fast second stage's Rz = 1/gm5 is below
what one strip can be) are written as instances of their own (`Rz`,
`Rz_2`, ...): ngspice leaves out the multiplier `m` on the kit's
behavioural resistors (a 444 ohm strip with m=4 read 444 ohm), so a
design with Rz in four strips simulated with four times its Rz and an LHP
zero near GB (phase margin 98 deg measured against 65 predicted); netgen
joins the parallel strips in LVS (`tech` `m_ignored`).

ngspice gives the res_xhigh_po body no thermal noise either: the kit writes
it as a resistance that depends on the voltage across it, which ngspice
makes a behavioural source, and only the two heads keep theirs (alone in
a deck, a 147 kohm part, 0.35 by 20 um, shows 1.93 nV/rtHz in ngspice's
`.noise` at tt 27 C, the heads' 224 ohm, against 49 for 4kTR). The noise benches of both
blocks add it, in the bench only (`bench::res_noise`): beside each strip
of each res_xhigh_po, an isolated loop of an ideal resistor Rn and a 0 V
source whose current a unity CCCS injects between the strip's two nets
(reached from the top level as `x1.n2`, `x1.nz`; the layout labels the op
amp's internal nets n1, n2, nz and tail so that its extraction names them
too, and `bench::SwapDut` refuses a netlist that lacks a node the bench
names, before any run). No DC current flows in it; its noise current is
4kT/Rn at the run's temperature, with Rn = R^2/Rbody from the drawn value
(`device::res_kit`: the sizes' W and L through the kit's model, the body
and two heads, R = Rbody + 2 Rhead, within 0.1 % of ngspice's V/I for
the committed resistors), so that the open-circuit noise across the strip
is the body's 4kT Rbody and, with the heads', 4kT R. The drawn value is the
one ngspice simulates at every run (the kit keeps the resistors nominal in
its five corners and ngspice applies the model's temperature coefficient to
the heads only), and Rz, in series with Cc, carries no current from which
the operating point could give it. The op amp's Rz (885 ohm) adds 0.1248 to
0.1256 nV/rtHz to the 1 MHz density of 11.36 to 11.40 (tt, ss and ff,
27 C; `adpole bench opamp7t --form short` at 04fc009): 0.012 % of its
power, so noise_1mhz and noise_int read as before to four digits. The full
model already held Rz's 4kT/R and reads 0.129 nV/rtHz for it (at the
sizes' r, 838 ohm).

| bench | what it measures |
|---|---|
| loopgain | Tian probe at unity feedback: A0, GB (unity loop gain), PM; A0 again from an open-loop DC transfer (the probe's DC value walks the output while the inputs stay at vcm); supply current |
| noise | input-referred density at 10 Hz, 1 kHz, 1 MHz; rms from 10 Hz to 100 kHz; Rz's thermal noise added beside it (see below), and its part of the 1 MHz density and of the rms |
| psrr, cmrr | unity-gain follower, AC on one supply at a time / on inp and in series with inn; at 1 kHz |
| slew | unity-gain follower (inn on out) with CL, inp stepped from slew_lo to slew_hi and back, each held until settled: slew (20-80 % of each edge, crossings after its own input edge; the row is the slower edge) and each edge's peak dV/dt between its 20 % and 80 % crossings |
| step | 0.5 V output step from 0.35 V, inverting gain -1 about vcm (inp at vcm) on the spec's network: cin from the input and cf from the output to inn (`step_cf`, 2 pF each), a resistor of `step_rdc` (1 Gohm) beside each for the rest point, CL on the output: 0.1 % settling, overshoot, and its own slew (20-80 %) beside the slew bench's (no row) |
| mc | offset: N copies of the follower in one netlist on the mismatch library (fixed seed); 30 in CI, 500 with `make mc` |
| dc | output swing (input error moves 0.2 mV from mid-range) and input common-mode range (below: the error moves 0.2 mV from its value at vcm; above: the supply current falls by 10 % of the sized tail current from its value at `icmr_ref`, low in the range where the tail conducts, walked up from there, so a top under vcm is found; a reference where the loop no longer holds the inputs is an error): each crossing bracketed by a 1 ms transient ramp, then measured by a DC sweep over 24 mV either side of it in 3 mV steps and interpolated (the top's window an operating point a step, each past 50 mV of input error solved again by source stepping: a sweep kept a false solution to its end; a crossing holds at two points running; false solutions at a window's first points, followed by two inside, are passed over); the output is walked past the highest supply of the spec, and a sweep that ends without a crossing reads `no crossing`, a FAIL |

**A known operating point.** ngspice can settle on a point that is no
equilibrium of the circuit (gmin stepping ending on a false solution: an
output at the rail, a first-stage node below ground), and the analyses
that follow then measure nothing. Every bench's control script marks the
point it measures from (`* adpole:oppoint op` after its `op`: the AC, noise
and DC analyses; `* adpole:oppoint tran` after the transient it measures:
its first time point, after any retry); the tool (`tcl/oppoint.tcl`)
replaces the mark by `print` lines that write every node's voltage there
to `op.txt`, and after the run judges it before any figure counts: every
node within its rails (an instance's own nodes within the nets on its
supply pins, and a pin the bench drives from outside such as the monitor's
reference; the bench's nodes within the widest), and the block's own
checks (its contract's `opcheck`): for the op amp, each instance's inputs
within 50 mV of each other (its loop holds them; offsets are millivolts),
its output where the bench puts it (a follower's at its input, the slew
and step benches' at their low level, the DC bench's at 0.9 V), its first
stage on (the tail above each input, the mirror's diode n1 and M5's gate
n2 above vss, each by 0.1 V or more); for the monitor, the noise bench's
output at half the supply. The tolerances are the tech file's (`opcheck`,
with their reasons). A false point fails the run, naming the run, the node
and the band (`adpole: a false operating point: slew_tt_27_1.8: x1's output
stage on (M5's gate n2 above vss): v(x1.n2) - v(vss) = 0 V lies outside 0.1
to Inf V; ...`); a missing mark, a missing or garbled `op.txt`, or a node a
check names that the run did not print fails too. The layout labels the
op amp's internal nets tail, n1 and n2 (no ports) so that the extraction
keeps their names and the post-layout benches are checked alike.
`tests/oppoint.test` plants a false point: a patch
(`tests/cases/oppoint/false-point.patch`, a deliberate test bug) applied to
a copy of the tool holds M5's gate at 0 V where the slew bench's transient
starts (`.ic`), and that bench must fail, naming n2 and the output; the
copy without it passes. The benches' own retries from source stepping
(dc, slew, step: `adpole_retry` in the log) still come first; no retry from
other initial guesses is made.

Why the DC bench ramps first: the kit needs ngspice's HSPICE compatibility
(`ngbehavior=hsa`), and in that mode ngspice solves every point of a DC
sweep from scratch (a full operating point, about 380 Newton iterations
here) instead of from the previous point. A 5 mV sweep of 680 points took
35 s per condition on the schematic and 216 s on the extraction (one device
per finger: 86 against 12); the ramp and the windows take 6 s and 18 s, and
the four figures moved by at most 4.6 mV (they were the first 5 mV step past
the criterion, now the interpolated crossing).

Each ngspice runs one OpenMP thread (`set num_threads=1` in the
`.spiceinit` the tool writes beside every deck). The tool runs one ngspice
per core; with ngspice's default of a thread per core, two processes on two
cores spun at every device-load barrier waiting for each other and ran 25
times slower (164 s against 6 s for one bench), which is most of what a
2-core CI spent.

Within one `make` or `make test` run, a bench run whose deck, corner file,
models and ngspice match one already made is taken from that run's cache
(`$ADPOLE_CACHE`; `make` and `tests/all.tcl` set and empty it) instead of
being simulated again; the bench prints how many runs it took from there.
Ad-hoc commands always simulate; a test that needs a fresh run passes
`fresh 1`.

A check that cannot run fails: every command first checks the outside
tools it runs and the kit (one line naming the first missing, before any
work); every run of ngspice, xschem, Magic, KLayout, netgen and gnuplot
is under a watchdog (`$ADPOLE_WATCHDOG` seconds, default 1800: killed, the
run fails naming its folder); a tool's non-zero exit, a report or results
file missing, empty, cut short or holding `inf` or `nan`, fails naming the
file. A measurement whose event did not happen (a trip that never comes)
is written `no_event` by the bench and fails its rows; a row a command
leaves unjudged (not predicted, no model, its bench not run) fails that
command unless KNOWN_GAPS.md lists it under 'Rows not judged'. The tests
plant each case with stand-in tools (`tests/cases/tool-*`, `fake-*`):
`tests/toolgates.test`, `readgates.test`, `figgates.test`, `judged.test`.

Ad-hoc commands write under `build/`: only the `make` targets write the
committed `blocks/<block>/xschem/`, `sizes.tcl` and `reports/` (they pass
`--dir`, `--design` and `--out`). A bench run works in `build/<block>/bench/<hash>/`, named by a
hash of the spec, the sizes and the form, so two specs benched side by side
do not share a folder; a second run of the same ones while the first runs
is refused (a lock in that folder). `--mc` below 2 is refused before any
simulation, and a failed plot leaves no `.tmp` file.

`adpole bench opamp7t` runs every bench at each condition in parallel, writes
`figures.csv` (figure, corner, temperature, vdd, brief figure,
limit, prediction, measurement, margin, pass), `datasheet.md`
(the table with each row's bench, configuration and load beside it, the worst case in bold, prediction against simulation, and
plots) and exits 1 if a row fails. `--form short` is CI's tt/ss/ff at 27 C
and 1.8 V; `--form full` (`make sim`) all corners, temperatures and supplies.
The area row waits for the layout.

Every limit holds over the whole operating range. `KNOWN_GAPS.md` is the one
list of what is not met or not built. A figure not yet met is listed under
Figures not met (block, row, condition, measured range, limit, why, issue):
it is still simulated, the datasheet shows it as `FAIL (known gap)` and its
row's verdict is FAIL. The list describes the committed designs: a bench
of a block's committed sizes marks its gaps; any other design's misses
(`adpole bench SPEC` of `build/<block>/sizes.tcl`) are plain FAILs, and
sizing never reads the list. A miss the list does not hold fails `make sim`, and
so does a listed gap that no longer misses where it alone reaches (a
condition that another gap of the same row covers too cannot keep it
alive); `make sim` writes the measured ranges into the list
(`--update-gaps`). CI simulates each block's `gapconds` and fails on the
same two counts (`tests/gaps.test`). Every block, bench, check or fault of
the brief not built yet is listed under Not built yet (kind, block, item,
what is missing, issue). A test case that fails stays in the suite and is listed under Tests that
fail (file, test, what fails, issue): `tests/all.tcl` counts its failure
apart, and fails the run when a listed test passes or a failure is not
listed (`tests/gaps.test`). CI prints the list after the tests. Today it holds
the op amp's figures at 125 C and at 1.62 V, the monitor's layout and
extraction, the on-chip reference, the folded-cascode topology, the check
that Cc sits beside the output stage and the sign-off with wiring
resistance.

## Layout and sign-off (`adpole layout|drc|lvs|pex|check-layout|signoff opamp7t`)

`blocks/opamp7t/layout.tcl` draws the op amp inside Magic from the sizes, with the
kit's device generators (`magic::gencell sky130::...`) and its own placement
and routing: rows stacked bottom to top (Rz, M5, the NMOS load, the input
pair, M6, M8, M7), source/drain nets on metal2 tracks across each row,
gates on metal2 buses over the gate contacts, one metal3 riser per net in a
channel on the left, the two MiM plates of Cc on the right beside the output
stage reaching the channel on metal4; pins are labelled ports on the risers.
The input pair is one row of units of two fingers, ABBA ABBA ABBA, with a
dummy finger at each end tied to the tail, inside an n-tap guard ring on the
tail (the pair's own n-well); the load row is built the same way (ABBA,
dummies on vss). The schematic carries the dummies (MD1, MD2), so LVS
compares like with like.

`adpole signoff opamp7t` (`make signoff`, part of `make`) draws into
`build/opamp7t/layout/`, runs Magic's `drc(full)` and the kit's KLayout deck
(`sky130A_mr.drc` with feol, beol and offgrid; density and fill rules are
for a finished tile and live in another deck, not run here), extracts with
Magic (parasitic capacitance, coupling included; wiring resistance is not
extracted), compares with netgen and the kit's `sky130A_setup.tcl` against
the xschem netlist, runs the layout check, renders
`layout.png` (KLayout), and re-runs the benches (short form)
on the extracted netlist beside the schematic's, writing the post-layout
section of `datasheet.md` (`blocks/opamp7t/reports/` from `make signoff`).
The steps run one at a time too: `adpole layout`, `drc` (both decks), `lvs`
(extraction, netgen, the layout check; it prints the nets and properties
netgen names), `pex` (extraction with capacitance and the benches on it). `adpole check-layout` fails, naming
the cause, when the pair is not common-centroid (centroids more than 5 nm
apart), a dummy is missing, or the guard ring is missing or broken.

The tests plant each layout fault in a copy, never through a switch of
the generator (it has none): in a copy of the drawn layout, through Magic,
the guard ring's taps erased,
the dummies' gates erased, a metal3 shape too close to a riser (DRC), the
tail shorted to n1 and the output riser cut (LVS, which must name the net:
`tail` has no match, `out` differs), and one pair finger cut to 70 % of its
width (LVS property error on M1's `w`); in a copy of the tool, a patch whose
first lines call it a deliberate test bug (`tests/cases/layout-centroid/`)
makes the generator draw the pair as AA...ABB...B (the common-centroid
check must name the centroids' distance). `layout::lvs_findings` reads the
nets and properties netgen names.

## Brown-out monitor (`adpole size bod`, `adpole schematic bod`, `adpole bench bod`)

`blocks/bod/bod.spec` holds the brief's rows (falling trip 1.55 V, hysteresis 30
to 60 mV, input-referred rms noise below a tenth of the hysteresis, supply
current 5 uA) and the rows a designer adds (rising trip, trip sigma and
worst case over 30 Monte Carlo copies, delays to a dip and to 1 us ramps,
output levels, out held low at power-up). `blocks/bod/size.tcl` sizes the block
from the same gm/ID tables and mismatch coefficients as the op amp:

- divider Rtop/Rbot (res_xhigh_po, at least 1.41 um wide: the trip follows
  their ratio, and 0.35 um resistors mismatch by 1.1 %) sets tap = k vdd;
- the reference pin vref reaches the stage through Rin, and Rh feeds the
  decision back (positive feedback): falling trip (1 - r) vref / k, rising
  trip (1 - r) vref / (k - r), r = Rin / (Rin + Rh);
- a 7T stage (no compensation) compares ref (M1) with tap (M2); its bias is
  drawn inside: M7's diode and Rb set ibias = (vdd - VSG7) / Rb;
- three inverters: out = not not s, and the third drives Rh, so the first
  one stays unloaded and holds out low while the supply comes up; Rs holds
  s low while the bias is starved.

`bod::predict` has no model of the output's levels and of power-up
(`out_low`, `out_high`, `powerup_max`): their prediction is `no model`,
printed so in the datasheet, `figures.csv`, `adpole size` and `adpole
predict`, never a number, never a pass of an agreement or of a test;
ngspice alone judges those rows.

Nominal vref 0.2 V (ideal and external here; the later on-chip reference
drives it): the PMOS pair's input range at a 1.55 V supply tops out near
0.34 V. The trip moves 7.75 V per volt of vref, and the reference's output
resistance adds to Rin (the hysteresis). The benches (`blocks/bod/xschem/bod_tb-*.sch`):
slow (1 ms) and fast (1 us) ramps, a dip to 100 mV below the trip, power-up
from 0 V, noise, and the trip Monte Carlo. `adpole bench bod` writes
`datasheet.md`, `figures.csv` and plots; `make sim` runs the full form (five
corners, -40, 27 and 125 C). The monitor's layout is for a later release.

The noise row has one definition, in its reason in `bod.spec`: the output's
rms noise integrated over the band `noise_flo` to `noise_fhi` (params: 10 Hz
to 10 MHz) over the DC gain from vdd to out. The noise bench
(`benches/noise.ctl`, its band filled in from the params) sets vdd at the
falling trip, holds out at vdd/2 by a slow servo on vref, and holds fb low,
the hysteresis' state at the falling trip. Left free, the third inverter at
out = vdd/2 closes the hysteresis loop through Rh at a loop gain in the
thousands: the bench's balance point is then a latch's unstable one (out
runs to a rail within 10 us in a transient), its AC gain is set by that
inverter's leakage, and the figure moved from 1 to 84 mV with where the
inverter's threshold fell. The gain is the AC gain at the band's bottom,
where the servo's loop gain is 5e-7 (a DC transfer would hold the servo).
The bench also writes the output rms, the gain and the figure of earlier
releases (the input-referred density integrated up to the gain's -3 dB
point, 12-25 kHz); `bod::predict` integrates the first stage's thermal and
flicker density and the resistors' thermal noise through the poles at n2,
s and the two inverters at their threshold (which narrow the band when
cold), at the bench's operating point. The bench adds each resistor's
body noise, which ngspice leaves out (res_xhigh_po, in the op amp's
section; its header says how): over the short form (tt, ss, ff, 27 C,
`adpole bench bod --form short`) the figure reads 0.2133, 0.2078 and
0.2172 mV with it (at 04fc009) against 0.1974, 0.1926 and 0.2008 mV
without (at 89866ae), the resistors' part 0.081, 0.078 and 0.083 mV; the
prediction (0.2142, 0.2107, 0.2155 mV) now comes within 0.5, 1.4 and 0.8 %
(7.3 to 9.4 % before). A test works out the divider's and Rin/Rh's part by
hand (4kT times each body through its divider ratio at the tap and at ref,
over the noise bandwidth of the bench's own gain curve, over k) and holds
ngspice's per-device contributions of the added sources to it within 3 %.
