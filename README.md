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
clean clone of commit 70a6352 (2026-12-24, every cell drawn with its enable switches) with an
empty HOME. It ended SIGNOFF PASS on both `signoff/core.toml` and `signoff/lithe_wake.toml`, in
25.2 minutes of wall time and 149.8 CPU minutes (user time, as `/usr/bin/time` reports them; 1.1
minutes of system time besides) on this 8-core machine. "Extracted" means that all six analog
cells were simulated from their extracted layout (capacitance only), with the routes between
cells estimated in `spice/frontend.spice`. The rows marked "project" are the project's own,
for the duty-cycled enable, and not in the specification.

| row | limit | tt | slow | slow_cold | fast | from |
|---|---|---|---|---|---|---|
| wake at -40 dBm, frame 0xF5 | 1 | 1 | 1 | 1 | 1 | extracted |
| no wake, 0xE0 sent to 0xF0 at -20 dBm | 0 | 0 | 0 | 0 | 0 | extracted |
| gain, amplifier gate to detector input, dB | at least 10 | 13.54 | 12.63 | 14.64 | 14.02 | extracted |
| detector output at -40 dBm, 868.3 MHz, mV | at least 12 | 43.90 | 27.70 | 51.12 | 54.56 | extracted |
| threshold, mean -/+ 3 sigma of 30 samples, mV | 2 to 10 | 3.68 to 8.21 over the four supply and temperature points | | | | extracted |
| supply current, mA | at most 0.9 | 0.784 | | | | extracted |
| model transfer error, -45 to -20 dBm, mostly off the fitting grid, dB | at most 1 | 0.088 | 0.163 | 0.188 | 0.085 | model |
| wake at -45 dBm (stretch) | 1 | 1 | 1 | 1 | 1 | model |
| sensitivity spread, dB | at most 6 | 4.88 | | | | model |
| correlator testbench failures | 0 | 0 | | | | model |
| unknown outputs after reset | 0 | 0 | | | | Icarus |
| setup slack, slow and fast, ns | at least 0 | 40.95 | | | | flow |
| hold slack, slow and fast, ns | at least 0 | 0.129 | | | | flow |
| routing violations | 0 | 0 | | | | flow |
| wake with the settle from `en`'s rise after 5 us of sleep (project) | 1 | 1 | 1 | 1 | 1 | extracted |
| decisions at 1 in the 3 us after `en` rises, no carrier (project) | 0 | 0 | 0 | 0 | 0 | extracted |
| ready time after `en`, us (project) | at most 1 | 0.404 | 0.518 | 0.500 | 0.207 | extracted |
| sleep current, uA (project; 1.43 at 105 C with fast transistors, printed) | at most 1 at tt | 0.137 | 0.135 | 0.086 | 0.224 | extracted |
| average current, 40 us window in each 1 ms, uA (project) | at most 40 | 31.5 | | | | extracted |

The smallest margins are the hold slack (0.129 ns), the supply current (0.116 mA), the threshold
at -40 C and 1.32 V (1.68 mV above its lower limit; 1.79 mV below the upper one at 105 C and
1.08 V), the gain at slow (2.63 dB), the detector output at slow (15.70 mV) and the model's
transfer error at slow_cold (0.81 dB). Of the project's rows, the ready time leaves 0.48 us at
slow, the sleep current 0.86 uA at tt and the listening current 8.5 uA.

On `signoff/core.toml` in the same run the worst of each block row was: bias copies 1.71 % off
their design ratios at slow_cold (limit 5 %), lna gain 16.24 dB at slow (at least 13.8), buffer
loss 3.65 dB at fast (at most 3.8), detector step 24.6 mV at slow (at least 12), baseband gain
11.93 at slow (at least 9), baseband crossing 4.90 mV at fast (4.2 to 7.2) and 0 wrong
comparator decisions at tt. The datasheet gives the bias copies at every corner.

The wrong bench holds its clock until the start bit crosses at the comparator input, so that the
first 1 is decided at the earliest edge at every corner. From `rx` falling after the last carrier
bit to bit 4's first vote it measured 181.3, 176.6, 179.5 and 183.7 ns (tt, slow, slow_cold,
fast), and `rx` fell 271.5 to 294.0 ns after the carrier. `rep - sig` fell back within 6 mV of
its rest level 146.6, 166.3, 117.8 and 132.1 ns after the last -20 dBm bit. The model released it
9 to 38 ns sooner than the transistors (110 to 150 ns against 119 to 168 ns in the model bench's
own -20 dBm step), and woke with the clock 5 % fast and 5 % slow at every corner.

CPU minutes of the same run by bench, summed over its simulations. They were read from each
process's user and system time every 0.5 s, so each process can be short by up to 0.5 s; the
sampled processes add up to 151.1 minutes against the run's 150.9 minutes of user and system
time.

| bench | CPU minutes | slowest single simulation, minutes |
|---|---|---|
| threshold mismatch (`offset`, 120 runs) | 29.8 | 0.4 |
| `model`, 4 corners | 29.6 | 4.3 |
| `frame`, 4 corners (5 us of sleep, then the frame) | 25.8 | 6.7 |
| `wrong`, 4 corners | 20.4 | 5.3 |
| `spread`, tt | 15.4 | 1.5 |
| `enable`, 4 corners and fast at 105 C | 6.7 | 1.4 |
| planted faults (`bit_centre_early` reruns `logic`, `tail_switch_missing` `enable` at tt, `lna_load_short` `gain`, `baseband_tail_constant` `baseband_alone`) | 4.8 | 2.7 |
| tests, layout, DRC, LVS, extraction, flow and make processes outside the run folders | 5.0 | 0.0 |
| block benches of `signoff/core.toml` | 4.8 | 1.0 |
| `detector`, 4 corners | 4.5 | 1.2 |
| `logic` (characterises the model at tt) | 3.3 | 3.0 |
| `current`, tt | 0.5 | 0.5 |
| `gain`, 4 corners | 0.1 | 0.0 |
| whole run, user time | 149.8 | |

The slowest single simulation took 6.7 CPU minutes (frame bench at slow_cold); the frame bench at
tt took 6.5 with 240 MOS instances (bias 51, lna 28, buffer 18, detector 42, baseband 48,
comparator 53), against 4.7 with 202 before the enable switches.

The CI run on a clean clone of commit d2678e6, which changed only documents, plots and `make
help` after 70a6352, ended SIGNOFF PASS on both configurations with every row figure the same, in
24.5 minutes and 143.9 CPU minutes of user time: offset 28.9, model 29.6, frame 23.2, wrong 18.3,
spread 15.0, enable 6.6, faults 4.7, block benches 5.1, detector 4.2, logic 3.3, current 0.7 and
other processes 5.3 minutes; the slowest single simulation was the frame bench at slow_cold, 5.9
CPU minutes.

The CI run on a clean clone of commit 109a578, which added substrate ties to the bias and
comparator layouts and so changed both cells' extracted wiring (the same 240 MOS instances),
ended SIGNOFF PASS on both configurations with the tests at 6 passed and 0 failed, in 33.8
minutes of wall time and 201.5 CPU minutes of user time (1.0 of system time), over the 160 CPU
minutes that CI is held to. Every figure of the table above came out the same to the digits
given except three: the threshold, 3.76 to 8.08 mV over the four supply and temperature points
(extracted), the model's transfer error at fast, 0.080 dB (model against the extracted chain),
and the sleep current at tt, 0.136 uA (extracted). The worst block rows of `signoff/core.toml`
and the bias copy errors in the datasheet were the same (extracted). By bench,
from each simulation's start and end times (under the run's load close to its CPU time; they add
up to 200.7 minutes): offset 44.6, model 34.7, frame 32.4, wrong 26.2, spread 14.0, enable 12.9,
faults 12.5, logic 6.7, block benches 6.4, detector 5.8, flow 2.5, current 1.3 and DRC, LVS and
extraction 0.5 minutes. The slowest single simulation was the model bench at fast, 9.1 minutes,
and the frame bench took 7.9 minutes at tt. The logic bench, which simulates no analog cell,
took 6.7 minutes against 3.0 in the run on 70a6352, so the machine ran about twice as slow per
process as it did then. The frame bench at tt alone (`signoff sim signoff/lithe_wake.toml frame
--corner tt` on 109a578, every cell extracted), on the idle machine after the run, took 7.4 CPU
minutes. The overrun of the 160 CPU minutes stands in `signoff/pending`.

The planted faults were caught in the same run: the lna load fault by the gain row, the bit vote
four samples early by the correlator testbench and the first baseband tail's enable switch left
out by the sleep-current row (`signoff/lithe_wake.toml`), and the bias slip that feeds the
baseband tail from the constant mirror by the baseband block's crossing and a replica drawn with
a finger fewer by LVS (`signoff/core.toml`). `signoff run signoff/core.toml` holds all six drawn
cells to zero DRC errors, an LVS match and one row on each block alone. `make reach`
(`layout/tie_reach.py`, a step of `tests/run`) holds every part of N+ diffusion outside the wells
within 20 um of a substrate tie, the kit's latch-up rule LU.b, which the kit's deck judges only
shape by shape. The crossing runs and the
threshold over process and `iref` in `doc/crossings.rst`, and the supply-ripple and
one-bit-wrong runs in `doc/robustness.rst`, were run on the drawn chain (every cell extracted)
outside CI. The design failures met so far are in `doc/design_notes.rst`
and the review of the plan in `doc/design_review.rst`. Parts not built yet and figures not met
are listed in `signoff/pending`.

## Set-up and tests

You need the `signoff` command, ngspice 45 with d_cosim and Icarus Verilog's `ivlng.so`,
Icarus Verilog 13, Python 3, the IHP SG13G2 kit under `$PDK_ROOT`, and OpenROAD-flow-scripts
(with OpenROAD, Yosys and KLayout) whose flow folder is `$FLOW_HOME`. `signoff` is the
project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means every failure stands in `signoff/pending`.

Both commands below start with `make setup`, which installs the Python packages the project
imports (numpy and pytest) and stops with the name of any tool that is missing. `make help`
lists every target with its run time.

Run the main job, the frame bench at the typical corner (about 7 minutes of one core):

    make frame

Run every test and `signoff run` on each configuration in `signoff/`:

    make test

`make sim BENCH=gain CORNER=slow` runs one bench at one corner while you design.
`make model` runs the model bench at `CORNER` and the spread bench at tt (about 7 and 14 CPU
minutes). `make flow` runs the correlator through the OpenROAD flow. `make ripple` and `make wrong-all` run
the robustness cases of `doc/robustness.rst` on transistors at tt (each run takes 5 to 45 minutes). `make plots` writes the
datasheet's curves from the last `signoff run`, and `make pictures` the layout pictures. `make reach` prints, for each cell that `make layout` wrote, the parts of N+ diffusion farther than 20 um from a substrate tie. `make crossings` runs each block's shortest bench at the four crossings of the ranges, and
`make threshold-corners` the 30-sample threshold over process, crossings and `iref` +/-10 %
(780 simulations, about 3 CPU hours at the 14 CPU seconds a simulation that the `offset` bench takes in CI; `JOBS` sets how many run at once). `make comparator-offset` drives the comparator alone as the baseband drives it, with 30
mismatch seeds for each group of matched devices at tt, and prints the trip point's mean and
sigma for each group (about 8 minutes, three simulations at a time).
