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

The figures below come from the whole `signoff run signoff/lithe_wake.toml` on commit 9f436c3
(2026-12-23), which ended SIGNOFF PASS in 28.5 minutes and 140 CPU minutes on this 8-core
machine. `.ci/run` on a clean clone of commit 227ac3a gave the same figures, ended SIGNOFF PASS
on both configurations and took 20.7 minutes and 140 CPU minutes (user time) in all, with the
machine otherwise idle (30.6 minutes and 165 CPU minutes on commit 4f35e16 while other runs
shared the machine). "Extracted" means that the lna and the detector were simulated from their extracted
layout (capacitance only) and the other cells from their schematic, which is why `signoff`
labels those rows as met on the schematic.

| row | limit | tt | slow | slow_cold | fast | from |
|---|---|---|---|---|---|---|
| wake at -40 dBm, frame 0xF5 | 1 | 1 | 1 | 1 | 1 | extracted |
| no wake, 0xE0 sent to 0xF0 at -20 dBm | 0 | 0 | 0 | 0 | 0 | extracted |
| gain, amplifier gate to detector input, dB | at least 10 | 13.51 | 12.52 | 14.49 | 14.01 | extracted |
| detector output at -40 dBm, mV | at least 12 | 45.31 | 27.61 | 52.32 | 57.64 | extracted |
| threshold, mean -/+ 3 sigma of 30 samples, mV | 2 to 10 | 3.69 to 8.73 over the four supply and temperature points | | | | extracted |
| supply current, mA | at most 0.9 | 0.790 | | | | extracted |
| model transfer error, -45 to -20 dBm, dB | at most 1 | 0.121 | 0.113 | 0.220 | 0.179 | model |
| wake at -45 dBm (stretch) | 1 | 1 | 1 | 1 | 1 | model |
| sensitivity spread, dB | at most 6 | 4.69 | | | | model |
| correlator testbench failures | 0 | 0 | | | | model |
| unknown outputs after reset | 0 | 0 | | | | Icarus |
| setup slack, slow and fast, ns | at least 0 | 40.98 | | | | flow |
| hold slack, slow and fast, ns | at least 0 | 0.142 | | | | flow |
| routing violations | 0 | 0 | | | | flow |

The three planted faults were caught: the lna load fault by the gain row, the baseband tail
mirrored from the constant current by the spread row (6.64 dB), and the bit vote four samples
early by the correlator testbench (7 failures). `signoff run signoff/core.toml` holds the drawn
lna and detector to zero DRC errors, an LVS match and one row on each block alone, and catches a
replica drawn with a finger fewer. The crossing runs are in `doc/crossings.rst`, the robustness
runs in `doc/robustness.rst`, the design failures met so far in `doc/design_notes.rst` and the
review of the plan in `doc/design_review.rst`. Parts not built yet are listed in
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
