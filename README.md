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
| bias | `spice/bias.spice` | 10 uA reference into a strong-inversion diode under a cascode, a cascoded copy for each block, a weak-inversion Widlar PTAT source for the baseband |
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

The figures below come from the CI run (`.ci/run`, which runs `make setup` and `make test`) on a
clean clone of commit 3f85c48 (2026-12-23, every cell drawn) with an empty HOME. It ended
SIGNOFF PASS on `signoff/lithe_wake.toml`, and SIGNOFF OPEN on `signoff/core.toml`, open only on
the bias row that `signoff/pending` lists, in 26.1 minutes of wall time and 138.9 CPU minutes
(user time, as `/usr/bin/time` reports them) on this 8-core machine. "Extracted" means that all
six analog cells were simulated from their extracted layout (capacitance only), with the routes
between cells estimated in `spice/frontend.spice`.

| row | limit | tt | slow | slow_cold | fast | from |
|---|---|---|---|---|---|---|
| wake at -40 dBm, frame 0xF5 | 1 | 1 | 1 | 1 | 1 | extracted |
| no wake, 0xE0 sent to 0xF0 at -20 dBm | 0 | 0 | 0 | 0 | 0 | extracted |
| gain, amplifier gate to detector input, dB | at least 10 | 13.61 | 12.66 | 14.67 | 14.06 | extracted |
| detector output at -40 dBm, 868.3 MHz, mV | at least 12 | 43.44 | 26.03 | 51.88 | 55.79 | extracted |
| threshold, mean -/+ 3 sigma of 30 samples, mV | 2 to 10 | 4.10 to 7.73 over the four supply and temperature points | | | | extracted |
| supply current, mA | at most 0.9 | 0.791 | | | | extracted |
| model transfer error, -45 to -20 dBm, mostly off the fitting grid, dB | at most 1 | 0.100 | 0.144 | 0.202 | 0.072 | model |
| wake at -45 dBm (stretch) | 1 | 1 | 1 | 1 | 1 | model |
| sensitivity spread, dB | at most 6 | 4.88 | | | | model |
| correlator testbench failures | 0 | 0 | | | | model |
| unknown outputs after reset | 0 | 0 | | | | Icarus |
| setup slack, slow and fast, ns | at least 0 | 40.98 | | | | flow |
| hold slack, slow and fast, ns | at least 0 | 0.142 | | | | flow |
| routing violations | 0 | 0 | | | | flow |

The smallest margins are the hold slack (0.142 ns), the supply current (0.109 mA), the threshold
at 105 C and 1.08 V (2.10 mV above its lower limit), the gain at slow (2.66 dB), the detector
output at slow (14.03 mV) and the model's transfer error at slow_cold (0.80 dB).

The wrong bench holds its clock until the start bit crosses at the comparator input, so that the
first 1 is decided at the earliest edge at every corner. From `rx` falling after the last carrier
bit to bit 4's first vote it measured 181.3, 176.8, 179.4 and 183.7 ns (tt, slow, slow_cold,
fast), and `rx` fell 271.8 to 293.8 ns after the carrier. `rep - sig` fell back within 6 mV of
its rest level 142.1, 150.6, 114.1 and 125.9 ns after the last -20 dBm bit. The model released it
7 to 36 ns sooner than the transistors (105 to 135 ns against 112 to 151 ns in the model bench's
own -20 dBm step), and woke with the clock 5 % fast and 5 % slow at every corner.

CPU minutes of the same run by bench, summed over its simulations. They were read from each
process's user and system time every 0.5 s, so each process can be short by up to 0.5 s; the
rest of the run (tests, layout, DRC, LVS, extraction and the flow) is the difference to the total.

| bench | CPU minutes | slowest single simulation, minutes |
|---|---|---|
| threshold mismatch (`offset`, 120 runs) | 27.9 | 0.3 |
| `model`, 4 corners | 26.2 | 3.9 |
| `frame`, 4 corners | 18.8 | 5.0 |
| `wrong`, 4 corners | 17.8 | 4.7 |
| planted faults (`baseband_tail_constant` reruns `spread`, `bit_centre_early` reruns `logic`, `lna_load_short` reruns `gain`) | 15.9 | 2.3 |
| `spread`, tt | 14.0 | 1.5 |
| `detector`, 4 corners | 6.5 | 1.7 |
| block benches of `signoff/core.toml` | 4.2 | 0.9 |
| `logic` (characterises the model at tt) | 2.7 | 2.4 |
| tests, layout, DRC, LVS, extraction and flow processes that were sampled | 1.7 | 0.4 |
| `current`, tt | 0.5 | 0.5 |
| `gain`, 4 corners | 0.1 | 0.0 |
| remainder of the user time (make, shells, the checks themselves) | 2.5 | |
| whole run, user time | 138.9 | |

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
`make model` runs the model bench at `CORNER` and the spread bench at tt (about 7 and 14 CPU
minutes). `make flow` runs the correlator through the OpenROAD flow. `make ripple` and `make wrong-all` run
the robustness cases of `doc/robustness.rst` on transistors at tt (each run takes 5 to 45 minutes). `make plots` writes the
datasheet's curves from the last `signoff run`, and `make pictures` the layout pictures. `make comparator-offset` drives the comparator alone as the baseband drives it, with 30
mismatch seeds for each group of matched devices at tt, and prints the trip point's mean and
sigma for each group (about 8 minutes, three simulations at a time).
