# The step bench's network

The settle row's bench (issue 45): inverting gain -1 about vcm, cin from
the input and cf from the output to inn, each the spec's `step_cf`, a
resistor of `step_rdc` (1 Gohm) beside each for the rest point, CL on the
output. Until issue 45 it had 10 kohm resistors alone, a default in code
the spec did not name: at the step's top (0.85 V) they drew 45 uA from the
output, against the committed op amp's second stage of 105 uA.

Each table is what `bench/stepnet.tcl` printed at 1ad8e0d (the step bench
alone on the committed sizes, ngspice's settling, the later edge, beside
the full model's; tables built, 2 cores):

## The capacitors' value

`ADPOLE_JOBS=2 tclsh bench/stepnet.tcl --cf "0.5e-12 1e-12 2e-12 5e-12"`

| step_cf | condition | ngspice settle (ns) | model (ns) | model error |
|---|---|---|---|---|
| 500 fF | tt 27 C 1.8 V | 183.0 | 176.6 | -3.5 % |
| 500 fF | ss 27 C 1.8 V | 181.7 | 175.2 | -3.6 % |
| 500 fF | ff 27 C 1.8 V | 184.3 | 175.7 | -4.7 % |
| 500 fF | sf -40 C 1.62 V | 185.2 | 146.5 | -20.9 % |
| 500 fF | fs 125 C 1.62 V | 208.8 | 198.0 | -5.2 % |
| 1 pF | tt 27 C 1.8 V | 142.6 | 135.1 | -5.2 % |
| 1 pF | ss 27 C 1.8 V | 141.2 | 133.8 | -5.3 % |
| 1 pF | ff 27 C 1.8 V | 143.9 | 135.7 | -5.7 % |
| 1 pF | sf -40 C 1.62 V | 145.1 | 129.5 | -10.8 % |
| 1 pF | fs 125 C 1.62 V | 161.9 | 149.1 | -7.9 % |
| 2 pF | tt 27 C 1.8 V | 125.2 | 118.0 | -5.7 % |
| 2 pF | ss 27 C 1.8 V | 124.3 | 117.0 | -5.9 % |
| 2 pF | ff 27 C 1.8 V | 126.0 | 118.3 | -6.1 % |
| 2 pF | sf -40 C 1.62 V | 138.5 | 130.5 | -5.8 % |
| 2 pF | fs 125 C 1.62 V | 123.8 | 114.7 | -7.3 % |
| 5 pF | tt 27 C 1.8 V | 130.1 | 140.1 | +7.7 % |
| 5 pF | ss 27 C 1.8 V | 130.2 | 142.5 | +9.4 % |
| 5 pF | ff 27 C 1.8 V | 130.1 | 137.9 | +6.0 % |
| 5 pF | sf -40 C 1.62 V | 148.5 | 166.7 | +12.3 % |
| 5 pF | fs 125 C 1.62 V | 148.1 | 148.7 | +0.4 % |

- step_cf 500 fF: ngspice's longest settling 208.8 ns at fs 125 C 1.62 V; the model's largest error -20.9 %
- step_cf 1 pF: ngspice's longest settling 161.9 ns at fs 125 C 1.62 V; the model's largest error -10.8 %
- step_cf 2 pF: ngspice's longest settling 138.5 ns at sf -40 C 1.62 V; the model's largest error -7.3 %
- step_cf 5 pF: ngspice's longest settling 148.5 ns at sf -40 C 1.62 V; the model's largest error +12.3 %

A small cf leaves the feedback to the pair's gate capacitance at inn
(about 1 pF: the feedback factor cf/(2 cf + Cgate) is 0.2 at 0.5 pF); a
large one loads the output (CL and cf in series with cin + Cgate). The
spec's 2 pF, the brief's load, settles fastest of the four, and the model
holds it within 8.4 % over the full form (below).

## Before: the 10 kohm resistors alone

The committed spec with `param step_cf 0` and `param step_rdc 10e3` (the
deck and the model of 89866ae: the same netlist, and the same predictions
at tt 27 C 1.8 V, sf -40 C 1.62 V and fs 125 C 1.62 V):
`ADPOLE_JOBS=2 tclsh bench/stepnet.tcl --cf 0 SPEC`

| step_cf | condition | ngspice settle (ns) | model (ns) | model error |
|---|---|---|---|---|
| 0 F | tt 27 C 1.8 V | 140.1 | 135.7 | -3.2 % |
| 0 F | ss 27 C 1.8 V | 141.3 | 136.9 | -3.1 % |
| 0 F | ff 27 C 1.8 V | 139.1 | 134.6 | -3.2 % |
| 0 F | sf -40 C 1.62 V | 161.4 | 163.8 | +1.5 % |
| 0 F | fs 125 C 1.62 V | 143.7 | 161.1 | +12.1 % |

- step_cf 0 F: ngspice's longest settling 161.4 ns at sf -40 C 1.62 V; the model's largest error +12.1 %

## The committed network over the full form

`ADPOLE_JOBS=2 tclsh bench/stepnet.tcl --form full`

| step_cf | condition | ngspice settle (ns) | model (ns) | model error |
|---|---|---|---|---|
| 2 pF | tt -40 C 1.62 V | 127.3 | 119.1 | -6.5 % |
| 2 pF | tt -40 C 1.8 V | 123.2 | 116.0 | -5.9 % |
| 2 pF | tt -40 C 1.98 V | 122.4 | 114.7 | -6.3 % |
| 2 pF | tt 27 C 1.62 V | 126.5 | 119.7 | -5.4 % |
| 2 pF | tt 27 C 1.8 V | 125.2 | 118.0 | -5.7 % |
| 2 pF | tt 27 C 1.98 V | 124.3 | 117.1 | -5.8 % |
| 2 pF | tt 125 C 1.62 V | 123.2 | 114.5 | -7.1 % |
| 2 pF | tt 125 C 1.8 V | 121.9 | 113.2 | -7.1 % |
| 2 pF | tt 125 C 1.98 V | 121.0 | 112.7 | -6.9 % |
| 2 pF | ss -40 C 1.62 V | 129.0 | 121.0 | -6.2 % |
| 2 pF | ss -40 C 1.8 V | 122.8 | 115.1 | -6.3 % |
| 2 pF | ss -40 C 1.98 V | 122.0 | 114.2 | -6.4 % |
| 2 pF | ss 27 C 1.62 V | 125.7 | 118.7 | -5.6 % |
| 2 pF | ss 27 C 1.8 V | 124.3 | 117.0 | -5.9 % |
| 2 pF | ss 27 C 1.98 V | 123.5 | 116.0 | -6.1 % |
| 2 pF | ss 125 C 1.62 V | 121.5 | 113.0 | -7.0 % |
| 2 pF | ss 125 C 1.8 V | 120.2 | 112.1 | -6.7 % |
| 2 pF | ss 125 C 1.98 V | 119.3 | 111.4 | -6.7 % |
| 2 pF | ff -40 C 1.62 V | 126.5 | 119.3 | -5.7 % |
| 2 pF | ff -40 C 1.8 V | 123.7 | 117.1 | -5.3 % |
| 2 pF | ff -40 C 1.98 V | 122.8 | 115.8 | -5.7 % |
| 2 pF | ff 27 C 1.62 V | 127.3 | 119.8 | -5.9 % |
| 2 pF | ff 27 C 1.8 V | 126.0 | 118.3 | -6.1 % |
| 2 pF | ff 27 C 1.98 V | 125.0 | 117.3 | -6.2 % |
| 2 pF | ff 125 C 1.62 V | 125.1 | 115.3 | -7.8 % |
| 2 pF | ff 125 C 1.8 V | 123.7 | 114.1 | -7.8 % |
| 2 pF | ff 125 C 1.98 V | 122.8 | 113.3 | -7.7 % |
| 2 pF | sf -40 C 1.62 V | 138.5 | 130.5 | -5.8 % |
| 2 pF | sf -40 C 1.8 V | 121.9 | 113.5 | -6.9 % |
| 2 pF | sf -40 C 1.98 V | 120.9 | 112.5 | -6.9 % |
| 2 pF | sf 27 C 1.62 V | 125.9 | 117.2 | -6.9 % |
| 2 pF | sf 27 C 1.8 V | 124.1 | 115.4 | -7.0 % |
| 2 pF | sf 27 C 1.98 V | 123.1 | 114.3 | -7.1 % |
| 2 pF | sf 125 C 1.62 V | 122.9 | 112.5 | -8.4 % |
| 2 pF | sf 125 C 1.8 V | 121.3 | 111.2 | -8.3 % |
| 2 pF | sf 125 C 1.98 V | 120.3 | 110.4 | -8.2 % |
| 2 pF | fs -40 C 1.62 V | 126.0 | 118.5 | -6.0 % |
| 2 pF | fs -40 C 1.8 V | 124.6 | 116.8 | -6.3 % |
| 2 pF | fs -40 C 1.98 V | 123.9 | 115.9 | -6.4 % |
| 2 pF | fs 27 C 1.62 V | 127.3 | 120.0 | -5.7 % |
| 2 pF | fs 27 C 1.8 V | 126.2 | 118.4 | -6.2 % |
| 2 pF | fs 27 C 1.98 V | 125.4 | 117.3 | -6.5 % |
| 2 pF | fs 125 C 1.62 V | 123.8 | 114.7 | -7.3 % |
| 2 pF | fs 125 C 1.8 V | 122.6 | 113.7 | -7.3 % |
| 2 pF | fs 125 C 1.98 V | 121.8 | 112.8 | -7.4 % |

- step_cf 2 pF: ngspice's longest settling 138.5 ns at sf -40 C 1.62 V; the model's largest error -8.4 %
