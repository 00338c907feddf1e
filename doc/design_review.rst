Design review
=============

The receiver plan was reviewed before any circuit was drawn. Each finding below is a case that fails on the plan as first written, worked by hand from the plan's own numbers and the PDK files. The fix is in the design, and the last column names the test or run that shows it. Rows marked *later* name a run that does not exist yet and stands on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 1
     - With a series inductor as the only match element, the 50 ohm source holds the lna gate near 0 V against its 50 kohm bias resistor, so the amplifier is off at every corner.
     - serious
     - A 2 pF series DC block in the off-chip match, settling with the gate resistor inside the 1 us settle.
     - ``gain`` bench prints the lna supply current (``lna_ua``) at every corner.
   * - 2
     - A gain-of-ten baseband stage with degeneration needs a 0.5 V load drop, which leaves the pair in triode at 105 C and the comparator inputs near threshold at slow_cold.
     - serious
     - Weak-inversion first stage with a load drop near 0.12 V and a gain near 3.5, then a second stage with a gain near 5 ahead of the StrongARM, so the comparator's offset counts about 18 times less.
     - ``offset`` bench prints the pair Vds on the threshold side (``pair_vds_mv``).
   * - 3
     - At constant bias the lna, the detector law and a PTAT threshold each lose sensitivity when hot, about 7.6 dB in all against a 6 dB spread limit.
     - serious
     - PTAT bias from a Widlar source, a constant threshold current against a PTAT tail, and half-PTAT lna bias.
     - *later*: ``spread`` bench on the model.
   * - 4
     - The first threshold budget left the mean plus three sigma at 9.9 mV at 105 C, so a 30-sample estimate fails the threshold limits on many draws. The detector sources were not counted.
     - serious
     - Threshold sigma of 0.8 mV or less and drift within 0.5 mV, with the detector sources in the budget. The first cut meets neither: sigma 0.8 to 1.2 mV and mean 5.1 to 6.6 mV over the four points, in the threshold row of the 2026-12-22 ``signoff run`` (schematic). The threshold was centred between the limits instead, as the design notes record.
     - ``offset`` bench, 30 samples at four supply and temperature points.
   * - 5
     - The baseband gate loads each hold node with about 0.5 pF, so a 1 uA source releases too slowly and a zero after a -20 dBm one reads as 1.
     - serious
     - 2 uA detector sources and every hold-node capacitance counted.
     - ``wrong`` bench at the clock phase that puts the vote of the first zero closest to the release, every corner.
   * - 6
     - A 155 uA follower sink cannot slew the conducting detector gate at 868 MHz, so the buffer clips from about -47 dBm.
     - moderate
     - A 300 uA sink, and a detector law characterised through lna, buffer and detector together.
     - ``detector`` bench at slow_cold; *later*: ``model_agreement``.
   * - 7
     - Supply ripple above the replica lowpass corner reaches the signal gate only, so 36 mV at 100 MHz on vdd holds ``rx`` high.
     - moderate
     - The lowpass capacitors return mostly to vdd, as the buffer output does.
     - *later*: supply-ripple make target.
   * - 8
     - Three 1 samples in a row start a frame, so a 0.3 us burst wakes a receiver set to 0x00.
     - moderate
     - The start bit is the majority of samples 3 to 5 after the first 1, and a 0 returns to idle.
     - Correlator testbench case ``burst_0x00``.
   * - 9
     - The wake flag rises inside the last bit, so a figure that waits for a rise after 10 us reads 0.
     - moderate
     - ``frame.wake`` is 1 when ``wake`` is low until 9.5 us and high at 10.5 us.
     - ``frame`` bench, and the window tests of the measurement code.
   * - 10
     - A chain that just meets 12 dB at tt falls to about 10.2 dB at slow before extraction.
     - moderate
     - Half-PTAT lna bias and 13 dB at tt as the design target.
     - ``gain`` row at slow; *later*: on the extracted core.
   * - 11
     - The CPU plan left out the planted faults and a 2-core machine.
     - moderate
     - Faults aimed at short benches, and a time step that follows the carrier.
     - CI wall time, reported with each landing.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 12
     - Frame 0xE5 against address 0xF5 cannot catch a slow release, because the first zero after a carrier bit in bit 1 is misread in the same way and the frame decodes to another wrong address.
     - serious
     - The ``wrong`` bench sends 0xE0 to a receiver set to 0xF0, so the wrong bit is the only one-to-zero transition.
     - ``wrong`` bench, every corner.
   * - 13
     - Re-arming after eight 0 samples fails when frames are 1 us apart, because the detector release leaves only five to seven 0 samples.
     - serious
     - Re-arm after three 0 samples following the last vote.
     - Correlator testbench case ``back_to_back``.
   * - 14
     - ``clear`` comes from an unrelated clock, so a short strobe can fall between ``clk`` edges or change at one.
     - moderate
     - ``clear`` passes through two flops and must be held high until ``wake`` falls.
     - Correlator testbench case ``clear_async``.
