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

Every analog cell is drawn by its own script in `layout/` (`layout/bias.py`, `layout/lna.py`,
...) from the kit's PCells. Each script reads its device sizes from the cell's netlist in
`spice/`, so the drawing and the netlist cannot drift apart, and `layout/kit.py` holds only the
PCell loading, the wiring helpers and the port labels. `make layout` writes
`build/layout/*.gds`, `make pictures` the pictures `doc/*_layout.png`. Every bench simulates the
cells from their extracted layout (capacitance only), and `signoff/core.toml` holds their DRC,
LVS and one row on each block alone.

`spice/frontend.spice` wires the analog blocks and holds an estimate of each route between
cells and of the lna's remaining gate resistance, until the macro is drawn. In the benches the correlator runs inside
ngspice through d_cosim and Icarus Verilog (`spice/correlator_cosim.spice`).

The correlator is placed and routed by the stock OpenROAD flow for ihp-sg13g2 (`flow/run`,
`make flow`). `model/frontend.sv` is a real-number SystemVerilog model of the front end, whose
parameters `model/characterise.py` fits at each corner from transistor runs.

`doc/datasheet.rst` tells you how to drive the macro (pins, clock, reference current, reset,
clear and the frame), and gives the levels at every corner, every result with the run that made
it, the model's equations and its agreement, the correlator's layout figures and the main curves.

## Results

The figures below come from the whole `signoff run signoff/lithe_wake.toml` on commit e0f0776
(2026-12-23, every cell drawn), which ended SIGNOFF PASS in 32.3 minutes and 191.6 CPU minutes
on this 8-core machine while another simulation shared it. "Extracted" means that all six
analog cells were simulated from their extracted layout (capacitance only), with the routes
between cells estimated in `spice/frontend.spice`. Later commits changed only the comparator's
lane order, the baseband's comments and picture, and the documents, and were not run whole.

| row | limit | tt | slow | slow_cold | fast | from |
|---|---|---|---|---|---|---|
| wake at -40 dBm, frame 0xF5 | 1 | 1 | 1 | 1 | 1 | extracted |
| no wake, 0xE0 sent to 0xF0 at -20 dBm | 0 | 0 | 0 | 0 | 0 | extracted |
| gain, amplifier gate to detector input, dB | at least 10 | | 12.66 (worst) | | | extracted |
| detector output at -40 dBm, mV | at least 12 | | 26.04 (worst) | | | extracted |
| threshold, mean -/+ 3 sigma of 30 samples, mV | 2 to 10 | 4.03 to 7.87 over the four supply and temperature points | | | | extracted |
| supply current, mA | at most 0.9 | 0.790 | | | | extracted |
| model transfer error, -45 to -20 dBm, mostly off the fitting grid, dB | at most 1 | | | 0.200 (worst) | | model |
| wake at -45 dBm (stretch) | 1 | 1 | 1 | 1 | 1 | model |
| sensitivity spread, dB | at most 6 | 4.88 | | | | model |
| correlator testbench failures | 0 | 0 | | | | model |
| unknown outputs after reset | 0 | 0 | | | | Icarus |
| setup slack, slow and fast, ns | at least 0 | 40.98 | | | | flow |
| hold slack, slow and fast, ns | at least 0 | 0.142 | | | | flow |
| routing violations | 0 | 0 | | | | flow |

The wrong bench holds its clock until the start bit crosses at the comparator input, so that the
first 1 is decided at the earliest edge at every corner. From `rx` falling after the last carrier
bit to bit 4's first vote it measured 181.6, 177.2, 179.9 and 183.9 ns (tt, slow, slow_cold,
fast), and `rx` fell 271.6 to 292.6 ns after the carrier. The model released `rep - sig` below
the threshold 9 to 36 ns sooner than the transistors after a -20 dBm step (105 to 135 ns
against 114 to 151 ns), and woke with the clock 5 % fast and 5 % slow at every corner.

The three planted faults were caught in the same run: the lna load fault by the gain row, the
bias slip that feeds the baseband tail from the constant mirror by the spread row, and the bit
vote four samples early by the correlator testbench. `signoff run signoff/core.toml` holds all
six drawn cells to zero DRC errors, an LVS match and one row on each block alone, and catches a
replica drawn with a finger fewer; its bias row misses at slow_cold and stands in
`signoff/pending`. The crossing runs in `doc/crossings.rst` and the robustness runs in
`doc/robustness.rst` were made on the chain with only the lna and detector drawn. The design
failures met so far are in `doc/design_notes.rst` and the review of the plan in
`doc/design_review.rst`. Parts not built yet and figures not met are listed in
`signoff/pending`.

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
minutes). `make flow` runs the correlator through the OpenROAD flow. `make ripple` and `make wrong-all` run
the robustness cases of `doc/robustness.rst` on transistors at tt (each run takes 5 to 45 minutes). `make plots` writes the
datasheet's curves from the last `signoff run`, and `make pictures` the layout pictures. `make comparator-offset` drives the comparator alone as the baseband drives it, with 30
mismatch seeds for each group of matched devices at tt, and prints the trip point's mean and
sigma for each group (about 8 minutes, three simulations at a time).
