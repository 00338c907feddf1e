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

All figures below come from the schematic (hand-written netlists with estimated wire loads),
simulated by `signoff run signoff/lithe_wake.toml`. No block is drawn yet, so no figure
comes from an extracted layout, and the model does not exist yet.

Run: `signoff run signoff/lithe_wake.toml`, 2026-12-22, schematic. The corners are tt
(1.2 V, 27 C), slow (ss, 1.08 V, 105 C), slow_cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V,
-40 C).

| row | limit | tt | slow | slow_cold | fast | status |
|---|---|---|---|---|---|---|
| wake at -40 dBm, address 0xF5 (`frame.wake`) | 1 | 1 | 1 | 1 | 1 | met |
| no wake, 0xE0 against 0xF0 at -20 dBm (`wrong.wake`) | 0 | 0 | 0 | 0 | 0 | met |
| gain, amplifier gate to detector input, dB | at least 10 | 13.32 | 12.02 | 13.76 | 14.26 | met |
| detector output at -40 dBm, mV | at least 12 | 60.7 | 39.7 | 66.2 | 78.8 | met |
| supply current, mA | at most 0.9 | 0.797 | | | | met |
| lna drain current (`gain.lna_ua`), uA | | 408 | 366 | 329 | 452 | printed |

The slicing threshold is judged as mean minus and plus three sigma of 30 mismatch samples at
typical process, at each supply and temperature point (same run, schematic):

| point | mean - 3 sigma, mV | mean + 3 sigma, mV | least pair Vds (`offset.pair_vds_mv`), mV | status |
|---|---|---|---|---|
| -40 C, 1.08 V | 2.74 | 7.54 | 336 | within 2 to 10 |
| -40 C, 1.32 V | 3.04 | 7.96 | 367 | within 2 to 10 |
| 105 C, 1.08 V | 2.89 | 9.78 | 239 | within 2 to 10 |
| 105 C, 1.32 V | 2.97 | 10.31 | 270 | missed by 0.31 mV |

The threshold row is therefore not met and stands in `signoff/pending`; the design notes
give its breakdown by block. The planted lna fault (load resistor at a tenth of its length) is
caught by the gain row in the same run. That run ended SIGNOFF FAIL because the threshold row
was not yet in the pending list. With the row listed, `.ci/run` on a clean clone (commit
4c835e8, 22.7 minutes on this 8-core machine) gave the same figures and ended SIGNOFF OPEN.

Rows that are not met, and parts not built yet, are listed in `signoff/pending` with their
best figure and the reason. The design failures met so far are in `doc/design_notes.rst`,
and the review of the plan in `doc/design_review.rst`.

## Set-up and tests

You need the `signoff` command, ngspice 45 with d_cosim and Icarus Verilog's `ivlng.so`,
Icarus Verilog 13, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the
project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means every failure stands in `signoff/pending`.

Run the main job, the frame bench at the typical corner:

    make frame

Run every test and `signoff run` on each configuration in `signoff/`:

    make test

`make sim BENCH=gain CORNER=slow` runs one bench at one corner while you design.
`make comparator-offset` drives the comparator alone as the baseband drives it, with 30
mismatch seeds for each group of matched devices at tt, and prints the trip point's mean and
sigma for each group (about 8 minutes, three simulations at a time).
