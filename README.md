# Lithe-Wake

Lithe-Wake is an 868 MHz on-off-keyed wake-up receiver hard macro for a low-power
microcontroller, in IHP SG13G2 with sg13_lv MOS devices, rppd resistors and cap_cmim
capacitors. It listens for a frame of one start bit and an 8-bit address at 1 Mb/s and
asserts `wake` when the address matches its own.

A matched replica peak detector sets it apart from the usual envelope-detector receiver. The
replica takes its gate from the buffer output through an rppd and cap_cmim lowpass, so the
signal and replica detectors share one DC level over supply and temperature, and the
comparator slices their difference against a fixed threshold near 6 mV.

```
rf_in -[L-match]-> lna -> buffer -> detector =sig,rep=> baseband => comparator -rx-> correlator -> wake
                    ^       ^          ^                   ^            ^ clk          ^ clk rst_n address clear
iref -> bias -------+-------+----------+-------------------+
```

| block | file | circuit |
|---|---|---|
| bias | `spice/bias.spice` | 10 uA reference diode, Widlar PTAT source, a copy for each block |
| lna | `spice/lna.spice` | CS-CG cascode with an rppd load, gate biased through rppd |
| buffer | `spice/buffer.spice` | MIM coupling and an NMOS source follower |
| detector | `spice/detector.spice` | PMOS signal and replica peak detectors in a common-centroid row, rppd-MIM lowpass to the replica gate, 21 kohm output lowpass into the baseband gate |
| baseband | `spice/baseband.spice` | weak-inversion NMOS pair with rppd loads and a threshold current into one load, then a limiting second stage that holds the comparator's kickback and offset away from the detector |
| comparator | `spice/comparator.spice` | integrating NMOS preamplifier, PMOS-input StrongARM latch, NAND SR latch |
| correlator | `rtl/correlator.sv` | start-bit and bit majority votes, address compare, `wake` flag |

The lna and the detector are drawn by `layout/core.py` from the kit's PCells (`make layout`
writes `build/layout/*.gds`; `doc/lna_layout.png` and `doc/detector_layout.png` show them), and
every bench simulates them from their extracted layout (capacitance only). `signoff/core.toml`
holds their DRC, LVS and one row on each block alone.

`spice/frontend.spice` wires the analog blocks. In the benches the correlator runs inside
ngspice through d_cosim and Icarus Verilog (`spice/correlator_cosim.spice`).

## Pins

| pin | direction | use |
|---|---|---|
| rf_in | in | RF input from the off-chip L-match |
| iref | in | 10 uA reference current, sunk to vss; the pin sits near 0.46 V at tt and 0.63 V at slow_cold, so the source needs that compliance |
| clk | in | 8 MHz clock, the comparator decides on its falling edges |
| rst_n | in | asynchronous reset, active low, released through two flops |
| address[7:0] | in | wake-up address, sent MSB first |
| clear | in | clears `wake` through two flops; hold it high until `wake` falls |
| wake | out | asserted after a frame with the address, held until `clear` or reset |
| rx | out | sliced bit stream, for test |
| vdd, vss | supply | 1.08 to 1.32 V |

`clear` may come from an unrelated clock. It is sampled on `clk`, so a pulse shorter than one
`clk` period can be missed, and `wake` falls up to three periods after `clear` rises.

## Results

The figures below come from `signoff run signoff/lithe_wake.toml` inside `.ci/run` on a clean
clone of commit 6aee976 (2026-12-23, 33 minutes on this 8-core machine, 252 CPU minutes). The
lna and the detector were simulated from their extracted layout (capacitance only) and the other
cells from their schematic, which is why `signoff` labels these rows as met on the schematic.
The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 105 C), slow_cold (ss, 1.08 V, -40 C) and
fast (ff, 1.32 V, -40 C).

| row | limit | tt | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|
| wake at -40 dBm, address 0xF5 (`frame.wake`) | 1 | 1 | 1 | 1 | 1 | met |
| no wake, 0xE0 against 0xF0 at -20 dBm (`wrong.wake`) | 0 | 0 | 0 | 0 | 0 | met |
| gain, amplifier gate to detector input, dB | at least 10 | 13.51 | 12.52 | 14.49 | 14.01 | met |
| detector output at -40 dBm, mV | at least 12 | 41.55 | 25.43 | 48.57 | 52.46 | met |
| supply current, mA | at most 0.9 | 0.790 | | | | met |

The detector figure is `rep - sig` averaged over the last 0.4 us of a 1 us burst, less its level
before. The same bench repeats the burst 300 kHz off the carrier, and the two figures agreed
within 0.006 dB at tt in a `signoff sim` run of the detector bench (extracted core), where the
carrier ripple at the baseband input was 1.03 mV peak to peak and the release after a -20 dBm
burst 132 ns.

The slicing threshold is judged as mean minus and plus three sigma of 30 mismatch samples at
typical process, at each supply and temperature point (same run):

| point | mean - 3 sigma, mV | mean + 3 sigma, mV | status |
|---|---|---|---|
| -40 C, 1.08 V | 3.93 | 8.47 | within 2 to 10 |
| -40 C, 1.32 V | 3.93 | 8.41 | within 2 to 10 |
| 105 C, 1.08 V | 3.69 | 8.73 | within 2 to 10 |
| 105 C, 1.32 V | 3.81 | 8.59 | within 2 to 10 |

`signoff run signoff/core.toml` in the same CI run ended SIGNOFF PASS: zero DRC errors and an
LVS match for lna and detector, the lna's gain into the buffer's gate at least 16.09 dB (limit
13.8, worst at slow) and the detector's output for a fixed 91.7 mV carrier at least 23.97 mV
(limit 12, worst at slow), both extracted, and the planted replica-finger fault caught by LVS.
The planted lna load fault was caught by the gain row. The crossing runs are in
`doc/crossings.rst`.

That CI run failed on one item only: the threshold row was still in `signoff/pending` although
it was met. The row was removed in the next commit, and the whole CI was not run again after
that. Rows that are not met, and parts not built yet, are listed in `signoff/pending` with the
reason. The design failures met so far are in `doc/design_notes.rst`, and the review of the plan
in `doc/design_review.rst`.

## Correlator layout

The correlator is placed and routed by the stock OpenROAD flow for ihp-sg13g2 through
`flow/run` (`make flow`), which works in `build/flow` and times the routed layout, with the
flow's own extraction, at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners. The SDC in `flow/` sets the 8 MHz clock, budgets `rx` from the falling clock edge as
the comparator drives it, and derates every cell and net delay by 5 %, early and late. The
violation count is the detailed router's DRC count plus the nets that its antenna check flags.

The figures below come from `signoff sim signoff/lithe_wake.toml flow --corner tt` on commit
8213655, which took 70 s of wall time and 69 s of CPU with two threads.

| figure | slow | fast | limit | status |
|---|---|---|---|---|
| setup slack, ns | 40.98 | 41.76 | at least 0 | met |
| hold slack, ns | 0.423 | 0.142 | at least 0 | met |
| routing violations | 0 | | 0 | met |
| die area, um2 | 12026 | | | |
| power, mW | 0.0205 | | | |

The die area includes the 17.5 um margin that the platform keeps for its power ring, and the
core is 5343 um2. Power is the flow's `report_power` at the slow corner with OpenSTA's default
input activity, not a simulated workload.

## Model

`model/frontend.sv` is a real-number SystemVerilog model of the front end for Icarus Verilog
(`iverilog -g2012`). Its ports are `rf_dbm` (available source power while the carrier is on),
`carrier`, `clk` and `rx`, which is decided at each falling clock edge. It integrates in steps of
5 ns and also at every input change and clock edge. Its equations are:

| stage | equation |
|---|---|
| source | EMF amplitude e = sqrt(8 R P), R = 50 ohm |
| L-match, lna and buffer | A = g e / (1 + (g e / A_sat)^(2k))^(1/(2k)) |
| detector, steady | v = s ln I0(A / s) |
| detector, attack and release | exp(v / s) relaxes toward I0(A / s), or 1 with no carrier, with `attack_tau_s` or `release_tau_s` |
| output lowpass | first order, `output_tau_s` |
| baseband | L tanh(G (v_out - v_th) / L), then first order with `baseband_tau_s` |
| comparator | rx is 1 when the baseband output is above 0 at a falling edge |

The parameters are read at time 0 from the plain-text table named by `+parameters=PATH`, one
`name value` a line in SI units, with `#` comments. A missing file, a missing or unknown name, a
repeated name or a value that is not a number stops the run.

| name | meaning |
|---|---|
| chain_gain | g, detector input amplitude over source EMF for a small carrier |
| chain_saturation_v | A_sat, where the lna and buffer limit |
| chain_knee | k, sharpness of that limit |
| detector_slope_v | s, voltage scale of the detector law |
| attack_tau_s, release_tau_s | detector time constants |
| output_tau_s | lowpass between the hold nodes and the baseband gate |
| baseband_gain, baseband_limit_v, baseband_tau_s | G, L and the pole of the baseband stage |
| threshold_v | v_th, slicing threshold referred to `rep - sig` |

A table is never typed in. `model/characterise.py` writes it for one corner from transistor
runs through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: a staircase of the chain up to the baseband
stage from -65 to -15 dBm in 5 dB steps of 0.25 us, whose `rep - sig` is averaged over 43 whole
carrier periods at the end of each step, and a threshold run as the offset bench makes it, read
midway between the last 0 and the first 1 decision. Run it under a command bench as

    python3 model/characterise.py --levels=-65:-15 --out DIR

which writes `DIR/model.par`. The staircase decks integrate with the trapezoidal rule, because at
a 100 ps step Gear's method damps the Q 15 match and takes about 0.9 dB off the detector output.

The `model` bench (`model/agreement.py`) characterises each corner, runs the whole front end on
transistors from -45 to -20 dBm, prints each level's error and the worst (`transfer_error_db`),
and runs frame 0xF5 at -45 dBm through the model and `rtl/correlator.sv` (`wake_45dbm`). The
`spread` bench (`model/spread.py`) characterises the nine points of -40, 27 and 105 C by 1.08,
1.2 and 1.32 V at typical process from -65 to -40 dBm, and finds each point's sensitivity by
bisection to 0.25 dB.

These figures come from `signoff sim` of each bench, with the lna and the detector extracted and
the other cells from their schematic:

| figure | tt | slow | slow_cold | fast |
|---|---|---|---|---|
| worst transfer error, -45 to -20 dBm, dB (limit 1) | 0.121 | 0.113 | 0.220 | 0.179 |
| wake at -45 dBm, model | 1 | 1 | 1 | 1 |
| threshold, mV | 6.10 | 6.69 | 6.48 | 5.22 |

| model sensitivity, dBm | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| -40 C | -50.55 | -51.13 | -51.72 |
| 27 C | -49.18 | -49.77 | -50.35 |
| 105 C | -47.03 | -48.01 | -48.59 |

The spread is 4.69 dB against the specification's 6 dB. The planted fault
`tests/faults/baseband_tail_constant.patch`, which mirrors the baseband tail from the constant
current, gave 6.64 dB in the same bench on a patched copy.

## Set-up and tests

You need the `signoff` command, ngspice 45 with d_cosim and Icarus Verilog's `ivlng.so`,
Icarus Verilog 13, Python 3, the IHP SG13G2 kit under `$PDK_ROOT`, and OpenROAD-flow-scripts
(with OpenROAD, Yosys and KLayout) whose flow folder is `$FLOW_HOME`. `signoff` is the
project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means every failure stands in `signoff/pending`.

Run the main job, the frame bench at the typical corner:

    make frame

Run every test and `signoff run` on each configuration in `signoff/`:

    make test

`make sim BENCH=gain CORNER=slow` runs one bench at one corner while you design.
`make model` runs the model bench at `CORNER` and the spread bench at tt (about 5 and 8 CPU
minutes). `make comparator-offset` drives the comparator alone as the baseband drives it, with 30
mismatch seeds for each group of matched devices at tt, and prints the trip point's mean and
sigma for each group (about 8 minutes, three simulations at a time).
