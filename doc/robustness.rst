Robustness runs
===============

The receiver must keep ``rx`` quiet and still wake correctly when the supply carries ripple, and it
must reject every frame that differs from its address in one bit. Two make targets check this
outside CI, at the tt corner, with all six cells simulated from their extracted layout
(capacitance only):

- ``make ripple`` runs six cases of supply ripple.
- ``make wrong-all`` runs the eight one-bit-wrong frames.

Both run ``signoff sim`` on ``benches/robustness/robustness.toml``, three simulations at a time.
That configuration includes the sign-off configuration and adds the two benches with a row for
each figure. It lies outside ``signoff/``, so CI does not run it. Run ``make cosim layout`` first
if you call ``signoff sim`` by hand. Each target prints one line for each case and a verdict for
each row, and writes the table to ``build/signoff/robustness.sim.BENCH/spec/table.md``.

Supply ripple
-------------

The bench supply drives the vdd pin through 1 ohm and 1 nH, which stand for about 1 mm of bond
wire, the package trace and the regulator's output resistance. A sine of 30 mV peak at 30, 100 or
500 MHz is placed in series on the bench side. No decoupling capacitor is placed outside the
macro. The reference current and the clock come from the clean bench supply.

With no carrier, ``rx`` is read at every rising clock edge from 1 to 10.5 us (76 samples, the
instants at which the correlator samples it), and the count of 1 samples must be 0. The bench
also prints how far ``rep - sig`` rises above its average over the same window, which you can
compare with the 6 mV threshold, and checks that ``wake`` stays low. With frame 0xF5 at -40 dBm,
``wake`` must stay low until 9.5 us and be high at 10.5 us, as in the frame bench.

At the pin, ``pin_ripple_mv`` is the amplitude of the ripple tone and ``pin_swing_mv`` half the
whole peak-to-peak swing, which includes the supply kicks of the clock edges through the 1 nH.

======  =======  ==========  ====  ==============  ==========  ==========  =========  ======
MHz     carrier  1 samples   wake  rep - sig rise  pin tone    pin swing   wall, min  result
======  =======  ==========  ====  ==============  ==========  ==========  =========  ======
30      none     0 of 76     0     1.28 mV         29.96 mV    33.74 mV    5.9        passed
100     none     0 of 76     0     0.41 mV         29.98 mV    30.08 mV    6.8        passed
500     none     0 of 76     0     0.10 mV         30.14 mV    32.75 mV    20.5       passed
30      0xF5                 1                     29.96 mV    33.91 mV    28.4       passed
100     0xF5                 1                     29.99 mV    30.62 mV    28.4       passed
500     0xF5                 1                     30.16 mV    35.16 mV    33.6       passed
======  =======  ==========  ====  ==============  ==========  ==========  =========  ======

Every case passed. The limits are 0 samples of 1 and a ``wake`` of 0 with no
carrier, and a ``wake`` of 1 with the frame. The figures come from ``signoff sim
benches/robustness/robustness.toml ripple --corner tt -j 6`` on commit 4d2a8b4 (2026-12-24),
every cell extracted, six simulations at a time; they took 122.4 CPU minutes (user time) and
33.7 minutes of wall time together. The rise of ``rep - sig`` is largest at 30 MHz and falls
with frequency. Even there it is about a fifth of the 6 mV threshold, and it includes any clock
kick on the detector outputs, so it is an upper bound of what the comparator meets.

Earlier runs of ``make ripple``, on commits f81546e and 11a611b with the lna and detector drawn
and the other cells schematic, at gear and reltol=1e-4, gave the same counts and flags and a
rise of at most 1.29 mV.

One-bit-wrong frames
--------------------

Each run sends 0xF5 with one address bit flipped, at -20 dBm, to a receiver set to 0xF5, and
``wake`` must stay low through 10.5 us. The deck parameter ``bit`` selects the flipped bit (7 is the
MSB, sent first), and the deck prints the frame it sent as ``sent``. The clock is phased on the
start bit as in the wrong bench (``benches/start_clock.inc``): it is held high until the start
bit crosses at the comparator input, and its first falling edge follows 3.51 ns later in every
run, so each vote comes as early after a carrier ends as the correlator allows. The deck
integrates as the frame benches did before they kept a truncation tolerance of 7: trap at
reltol=1e-3, a 100 ps step limit and the tolerance of 1 that the co-simulated correlator sets.
Bit 4 (0xE5) puts a flipped 0 after the longest carrier, four bits of it.

===  ==========  ======  =====  ===========  ======
bit  frame sent  limit   wake   wall, min    result
===  ==========  ======  =====  ===========  ======
7    0x75        0       0      12.1         passed
6    0xB5        0       0      11.7         passed
5    0xD5        0       0      11.1         passed
4    0xE5        0       0      11.0         passed
3    0xFD        0       0      13.5         passed
2    0xF1        0       0      11.2         passed
1    0xF7        0       0      13.4         passed
0    0xF4        0       0      11.1         passed
===  ==========  ======  =====  ===========  ======

Every frame was rejected. The figures come from ``signoff sim
benches/robustness/robustness.toml wrong_all --corner tt -j 3``, the command of ``make
wrong-all``, on commit 7170b0c (2026-12-24), every cell extracted. The eight runs took 94.2 CPU
minutes (user time) and 36.7 minutes of wall time together, on a machine that ran other
simulations beside them, so the wall times are only a guide.

An earlier ``make wrong-all`` on commit 79df47f, with lna and detector drawn, the clock delayed
a fixed 82 ns and gear integration, also rejected every frame, in 28 to 44 minutes a run.

Not covered
-----------

The runs are at tt only. A frame after a reset released mid-frame and two frames in a row are
not built yet.
