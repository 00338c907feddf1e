Design notes
============

Each entry is a design failure met while building the first cut: what was seen, its cause and its
fix. Figures come from schematic runs at the corner named, with ``signoff sim`` or a block deck.

Bias
----

Mirror copies 40 % off their ratio
  Seen: the first Widlar source and its PMOS copies gave output currents up to 40 % away from the
  planned ratios at tt. Cause: the copies ran in weak inversion with short channels and unequal
  finger widths, so channel-length modulation and narrow-width effects set the ratios, not the
  widths. Fix: equal finger widths in every mirror, 2 um channels, and each copy resized from a
  simulated ratio.

PTAT current rises less than absolute temperature
  Seen: the PTAT current rises by 1.36 times from -40 to 105 C in the schematic, where absolute
  temperature rises by 1.62 times. Cause: the rppd resistor's own temperature coefficient and the
  unit devices leaving weak inversion at the hot end. Not fixed in the first cut; the ``spread``
  bench will show whether the baseband tail and lna still hold the sensitivity spread, and the
  threshold row already holds at both temperatures.

Amplifier and buffer
--------------------

Chain gain 7.9 dB at first
  Seen: the ``gain`` bench printed 7.9 dB at tt against the 10 dB limit and the 13 dB design
  target. Cause: the CS device was too small for its current to give the planned gm, and the MIM
  plate parasitic was first estimated at 10 % of the coupling capacitor, which divided the signal
  at the buffer gate. Fix: CS device 80 um wide, CG device 20 um, a 1.6 kohm load, and the plate
  parasitic set near 2 % of the MIM value, on the bottom plate at the buffer gate. Now 13.3 dB at
  tt (``signoff sim signoff/lithe_wake.toml gain --corner tt``, schematic).

Mirror ratios of the lna and buffer off by a third
  Seen: the lna and buffer currents came out well away from their planned 400 uA and 300 uA.
  Cause: a narrow short diode device copies poorly into a wide multi-finger device. Fix: diode widths set from simulated ratios, with a note
  beside each device.

Buffer gate bias differs from the plan
  The plan sets the buffer gate 50 mV below vdd. The first cut ties it to vdd through a 100 kohm
  rppd, which keeps the follower's source higher and gave more sink headroom at slow_cold. The
  levels table in the datasheet will carry the measured figures.

Baseband
--------

Pair drain-source voltage short at slow
  Seen: with a 0.5 um channel the pair's Vds on the threshold side fell below 4 UT plus 50 mV at
  105 C and 1.08 V. Cause: the pair's Vgs at 200 um2 and 0.5 um was too small to lift the tail.
  Fix: 2 um channels (100 um wide), 40 mV more Vgs; the ``offset`` bench prints ``pair_vds_mv``.
  The gain falls below the planned 5.7, since the load drop stays limited, so the comparator's
  share of the threshold sigma grows.

Tail copy off by the drain voltage
  Seen: the tail current followed the tail node's voltage. Cause: channel-length modulation in a
  short mirror. Fix: 16 um channels in the tail mirror.

Threshold off its 6 mV target
  Seen: the first threshold copy missed the 6 mV target. Fix: the threshold sink is 6 of 14 equal
  fingers of its diode, 0.43 uA; the threshold row measures the result through the whole chain.

Comparator
----------

Hysteresis of about 1 mV
  Seen: a slow ramp through the comparator input tripped about 1 mV apart going up and down.
  Cause: the StrongARM outputs drove the NAND SR latch directly; a NAND input's gate charge depends
  on the other input's state, so the held decision loaded one output more than the other. Fix: two
  inverters on each output between the StrongARM and the latch. The ramp then trips at -0.06 mV
  in both directions at tt (block deck, schematic, no mismatch).

Pulses on rx at each decision
  Seen: with a differential input near zero, rx showed a 1 ns pulse at each falling clock edge.
  Cause: both StrongARM outputs dip together before the latch regenerates, and the buffers passed
  both dips, setting both NAND inputs low. Fix: the first buffer inverter has a long weak NMOS, so
  it trips near 0.4 V, below the common dip. Inputs of 10 mV now decide in about 1.5 ns with no
  pulse; a pulse remains at inputs near 50 uV, where the decision itself is random. The
  correlator samples rx 62.5 ns after the falling edge.

Correlator
----------

Icarus enum cast
  Seen: Icarus rejected a ternary between enum states. Fix: explicit state casts.

Reserved words in the test bench
  Seen: some signal names first chosen in the test bench are SystemVerilog keywords. Fix: renamed.

d_cosim path lower-cased
  Seen: ngspice lower-cases the strings of a d_cosim instance, so an absolute path through
  ``$ROOT`` with capitals could not be found. Fix: the wrapper names the compiled correlator by a
  path relative to the run folder.

Missing compiled correlator
  Seen: without the compiled correlator, ngspice warned and ran on with the logic absent. Fix: the
  wrapper has an ``alive`` output, set after reset; ``measure.py`` fails a run in which ``alive``
  is low, and each bench has a run-time bound in minutes.

Frames repeated 1 us apart
  Seen in the correlator test bench: when reset is released after a start bit, a train of frames
  1 us apart can lock onto a wrong start. Not fixed; the case stands on the pending list.

Benches
-------

Threshold bench too slow
  Seen: the first ``offset`` bench ran 20 us of ramp per sample, 16 minutes for the 120 runs on
  this machine. Fix: a faster ramp from 2 us and ``stop when`` on the comparator's first decision,
  about 16 s a run.

Runs that stopped early
  Seen: 7 of the first 120 offset runs stopped with 'timestep too small' at the buffer output at
  -40 C and 1.08 V, and some wrote a table in which the time repeated a value. Fix: the
  measurement accepts equal times (it still fails a table whose time runs backwards), and the
  bench was shortened with ``stop when``. Whether the stops are gone is shown by the threshold row's
  next whole run.
