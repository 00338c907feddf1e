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
     - ``spread`` bench on the model: 4.69 dB at tt in the whole sign-off run on commit 9f436c3.
   * - 4
     - The first threshold budget left the mean plus three sigma at 9.9 mV at 105 C, so a 30-sample estimate fails the threshold limits on many draws. The detector sources were not counted.
     - serious
     - Threshold sigma of 0.8 mV or less and drift within 0.5 mV, with the detector sources in the budget. The first cut meets neither: sigma 0.8 to 1.2 mV and mean 5.1 to 6.6 mV over the four points, in the threshold row of the 2026-12-22 ``signoff run`` (schematic). The threshold was centred between the limits instead, as the design notes record.
     - ``offset`` bench, 30 samples at four supply and temperature points.
   * - 5
     - The baseband gate loads each hold node with about 0.5 pF, so a 1 uA source releases too slowly and a zero after a -20 dBm one reads as 1.
     - serious
     - 2 uA detector sources and every hold-node capacitance counted.
     - ``wrong`` bench at the clock phase that puts the vote of the first zero closest to the release, every corner; ``make wrong-all`` sent all eight one-bit-wrong frames of 0xF5 at -20 dBm at tt and none woke the receiver (``doc/robustness.rst``).
   * - 6
     - A 155 uA follower sink cannot slew the conducting detector gate at 868 MHz, so the buffer clips from about -47 dBm.
     - moderate
     - A 300 uA sink, and a detector law characterised through lna, buffer and detector together.
     - ``detector`` bench at slow_cold; ``model_agreement``, worst 0.22 dB at slow_cold in the run on commit 9f436c3.
   * - 7
     - Supply ripple above the replica lowpass corner reaches the signal gate only, so 36 mV at 100 MHz on vdd holds ``rx`` high.
     - moderate
     - The lowpass capacitors return mostly to vdd, as the buffer output does.
     - ``make ripple`` (recorded in ``doc/robustness.rst``): with 30 mV peak at 30, 100 and 500 MHz on the bench supply and no carrier, ``rx`` stayed 0 at every decision, and frame 0xF5 at -40 dBm woke the receiver at each frequency.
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
     - ``gain`` row at slow on the extracted core, 12.52 dB in the run on commit 9f436c3.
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

Review of the first whole circuit
---------------------------------

The landed first cut was read block by block, and its benches were run again at tt and at the four corners (schematic). The last four rows come from a hand check of the revised plan against the measured first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 15
     - At -40 dBm and tt, ``rep - sig`` swings from 33 to 61 mV at the carrier through the whole burst, and the detector figure reads one instant of that ripple, so the same burst gives 61.6 mV at 868.0 MHz and 34.9 mV at 868.3 MHz. The baseband pair also rectifies part of the ripple, so a carrier meets another threshold than the offset bench measures.
     - serious
     - A matched 21 kohm rppd between each hold node and its output, with the baseband gate as the capacitor. The figure averages ``rep - sig`` over the last 0.4 us of the burst, less its level before.
     - ``detector`` bench, which repeats the burst at 868.3 MHz and prints ``tone_error_db`` and the carrier ripple ``ripple_mv``, at every corner on the extracted core.
   * - 16
     - The threshold misses at 105 C and 1.32 V (mean plus three sigma 10.31 mV). The comparator gives 0.64 mV of the 1.22 mV sigma from an input offset of about 7 mV whose cause was not found.
     - serious
     - Offset found device by device: the latch NMOS switched on before the pair had built any gain. New comparator with an integrating preamplifier and a PMOS-input latch, 1.34 mV sigma at its input.
     - ``make comparator-offset`` (table in the design notes); ``threshold`` row.
   * - 17
     - The mean threshold rises from 5.1 to 6.6 mV between -40 and 105 C, because the tail rises 1.36 times against 1.62 for absolute temperature while the threshold current is constant.
     - moderate
     - A PTAT part of the tail sunk from the other first-stage load, so the net threshold current falls with temperature.
     - ``threshold`` row, mean at each of the four points.
   * - 18
     - The lna gain has 2 dB of margin at slow on the schematic, and low rppd with slow transistors, or the extracted wiring, lowers it further.
     - moderate
     - None needed: the crossings and the extracted core hold the 10 dB.
     - ``make crossings`` (``doc/crossings.rst``); ``gain`` row on the extracted core at every corner.
   * - 19
     - Sensitivity, from the averaged detector output, lies near -50 dBm at tt and -47.7 dBm at slow, so -40 dBm holds with 7.7 dB to spare at slow and the spread over process and temperature is about 4 dB before supply.
     - note
     - None needed for the rows.
     - ``spread`` bench in the run on commit 9f436c3 (model): -49.77 dBm at tt and 1.2 V, -47.03 dBm at its worst point (105 C, 1.08 V), spread 4.69 dB.
   * - 20
     - A spread bench with a 4.5 us staircase at nine points takes about 16 minutes, and the model-moving fault runs it again, so CI passes 30 minutes.
     - serious
     - The spread staircase covers only -65 to -40 dBm; both model benches stay under 10 minutes.
     - In the run on commit 9f436c3, with 3 ngspice runs at a time on a loaded machine, the ``spread`` bench took 6.3 minutes and its fault run 3.2 minutes. The whole sign-off run took 28.5 minutes and 140 CPU minutes.
   * - 21
     - A staircase that starts at -55 dBm measures no point below the sensitivity at the cold and typical points, so the bisection extrapolates the detector law.
     - serious
     - Both staircases start at -65 dBm.
     - ``model`` and ``spread`` benches print ``lowest_level_dbm = -65`` at every corner and point, at least 13 dB below each sensitivity.
   * - 22
     - Capacitance added by the output lowpass slows the 2 uA release in proportion. With 1 pF added, a -20 dBm bit takes about 0.53 us to release, two of bit 4's three votes read 1, and the wrong frame wakes.
     - serious
     - No capacitor is added. The baseband gate is the lowpass capacitor, and the 0.6 pF hold capacitors are unchanged.
     - ``no_wake`` at every corner; ``release_ns`` from the ``detector`` bench.
   * - 23
     - At ff, 1.08 V and 105 C the baseband pair's Vds on the threshold side was estimated at 0.13 V by hand, under the 0.18 V it needs.
     - moderate
     - None needed: the crossing run reads more than 0.2 V.
     - ``offset`` bench's ``pair_vds_mv`` in ``make crossings``.

Review of the model and the correlator flow
-------------------------------------------

These cases were found while the model, its benches and the correlator flow were built, and were
worked through the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 24
     - Gear's numerical damping at the benches' step takes amplitude off the carrier in the Q 15 match, so every carrier bench read the detector low: 41.5 mV at -40 dBm and tt against 45.1 mV at reltol=1e-5, and the model's characterisation 0.8 to 0.9 dB low. A model fitted to it would agree with equally damped transistor runs and still be wrong.
     - serious
     - Every deck that carries the carrier integrates with the trapezoidal rule. The detector bench and the characterisation keep reltol=1e-4.
     - ``detector`` bench, 45.31 mV at tt in the run on commit 9f436c3; the design notes give the comparison.
   * - 25
     - The last CI run before the model took 252 CPU minutes, over the 200 that a 2-core CI machine allows, before the model, spread, logic and flow benches were added. The frame and wrong benches took 17 to 21 minutes each and the 120 threshold runs 92 minutes.
     - serious
     - Frame and wrong benches at trap and reltol=1e-3, where every decision matched the runs at 1e-4. Threshold runs start their ramp at 0.625 us and run at reltol=1e-3 with gear, which moved no sample.
     - The whole sign-off run on commit 9f436c3 took 140 CPU minutes with every bench and fault; the CI wall and CPU time is reported with each landing.
   * - 26
     - A train of frames 1 us apart carries no mark of where a frame begins, because the gap looks exactly like a 0 bit. A correlator released from reset inside the train can frame it from a 1 bit of the address and keep that framing.
     - moderate
     - None in the correlator: a correlator that tried every framing would read frame 0x1F and the silence after it as 0xF0. The datasheet tells you that the receiver frames correctly again after 10 us of silence.
     - Correlator testbench case ``frame_train_reset_released_inside``, a listed miss in ``tests/known_misses``.
   * - 27
     - The supply-current row counts only the analog blocks, because the co-simulated correlator draws no current from the ngspice supply.
     - note
     - The flow's power report at the slow corner, 0.0205 mW (about 19 uA at 1.08 V), is given in the datasheet beside the 0.790 mA row figure. Both together stay under 0.9 mA.
     - ``flow`` bench, ``power_mw``.
   * - 28
     - The plan's spread budget gives supply 0.3 dB, but the model moves the sensitivity by about 1.2 dB from 1.08 to 1.32 V at each temperature.
     - note
     - None needed: the spread is 4.69 dB against 6 dB.
     - ``spread`` bench sensitivities in the datasheet.

Review of the drawn chain
-------------------------

These cases come from a review that ran the clean-clone CI on commit 2733847 with every cell drawn, and timed each bench. The rows keep that review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 41
     - Layout builds that run at once race. The clean-clone CI ended SIGNOFF FAIL after 37 minutes because the build of the planted fault ``lna_load_short`` stopped with ``FileNotFoundError`` on ``via_stack_code_pre.py`` while ``baseband_tail_constant`` was built beside it. The PDK's PCell library writes each preprocessed module to the system temporary directory under a fixed name and deletes it after the import.
     - serious
     - ``layout/kit.py`` gives each layout process its own temporary directory before the library is imported.
     - ``tests/test_layout_concurrent.py`` (three builds at once sharing one ``TMPDIR``), in CI. The clean-clone CI runs on commits 3016761 and 3f85c48 built both layout faults without an error.
   * - 42
     - CI cost 252.8 CPU minutes (user time) and 37.0 minutes on 8 cores, so a 2-core machine could not finish it in CI's 120 minutes. The threshold mismatch run took 45 minutes, the model bench 41, the wrong bench 40, the frame bench 35 and the detector bench 25.
     - serious
     - Each carrier run holds only what its rows read: one detector burst at 868.3 MHz, the release read from the wrong bench's -20 dBm bits, ngspice's truncation tolerance of 7 kept in the frame and wrong benches (it drops to 1 with the co-simulated correlator) with a 250 ps step limit, a threshold ramp that starts nine clock periods ahead, and a model staircase of eight levels with a nine-level chain run. The design notes give the figures that moved, old bench against new, at every corner.
     - Clean-clone CI on commit 3f85c48 with an empty HOME: 138.9 CPU minutes (user time) and 26.1 minutes on 8 cores, the slowest single simulation 5.0 CPU minutes (frame bench at slow_cold). The README gives the CPU minutes by bench.
   * - 43
     - The bias mirrors sat in deep weak inversion. The 10 uA reference diode ran at a Vgs of 171, 148, 247 and 183 mV (tt, slow, slow_cold, fast), where a copy moves about 3 % for each millivolt of threshold difference. The detector sink gave 1.779, 1.791, 1.647 and 1.781 uA against 1.667 uA by geometry, with its drain 0.4 to 0.7 V above the diode's and no cascode, so ``bias_copies`` missed its 5 % (7.97 % at slow_cold). The bias cell was 26,059 um2, 52 % of the six cells' area, and 54 of the chain's 220 extracted MOS.
     - serious
     - The reference runs into two 4 by 8 um units in strong inversion (0.20 V over threshold at slow_cold) under a weak-inversion cascode diode, and every constant copy and the detector sink use the same unit, the constant copy and the sink cascoded. A PMOS copy feeds a separate Widlar pair of six 40 by 1 um units, the only devices left in weak inversion, with its PTAT law kept (9.65 uA at tt against 9.66 uA). The cell is redrawn in three rows.
     - ``bias_alone`` on the extracted cell (commit 3f77301): worst copy 1.28, 0.98, 2.05 and 1.45 % at tt, slow, slow_cold and fast, reference Vgs 433, 472, 466 and 397 mV. Cell 5,123 um2 and 36 extracted MOS (6 of them dummies). Threshold at tt, mean minus and plus three sigma 3.66 to 7.82 mV (``offset`` bench). The clean-clone CI on commit 8ff0791 gave the same copies and 3.69 to 7.92 mV over the four supply and temperature points, and ended SIGNOFF PASS on both configurations.
   * - 44
     - The block benches of ``signoff/core.toml`` reached their operating point through ngspice's transient fallback at slow_cold and through gmin stepping elsewhere, so the bias row was read from a transient operating point, and the comparator that loads the baseband sat at its metastable point or decided the wrong way.
     - moderate
     - Each block bench holds the comparator in reset and starts Newton from node sets near the bias, baseband and comparator levels. A 100 us power-up transient without node sets ends within 31 uV of every driven node of each operating point.
     - ``signoff run signoff/core.toml``: no transient-fallback note in any log; ``baseband_alone`` at slow_cold still takes gmin stepping (design notes).
   * - 45
     - The lna's 400 uA ran through metal and vias at or over the PDK's ratings: the CG device's two 0.16 um Metal1 drain strips at about 1.24 mA/um against 1 mA/um, and the whole load current through single Via1 and Via2 cuts and a 0.2 um Metal3 link at 99 % (tt) to 104 % (fast) of their ratings. DRC and LVS count no current.
     - serious
     - The CG's inner strips are 0.29 um wide, and both hops over the ring are 2 by 2 cut stacks joined by a 0.7 um Metal3 link. The buffer's direct path was already within its ratings on Metal1 alone.
     - The datasheet's current table (extracted ``lna_alone`` and ``buffer_alone`` at every corner, commit a8158d5): the worst path is the CG strips at 71 % of the rating at fast. DRC and LVS of the redrawn lna.
   * - 46
     - The lna gate resistance was counted as 20 ohm where the strap, contacted at its ends, gave about 31 ohm, 0.19 dB of gain from the source at tt that the gain row cannot see.
     - moderate
     - Two contacts and two Via1 cuts under the input bar beside each CS drain strip feed the strap along its length. The recount from the drawing is 8.3 ohm (fingers 5.6, strap 0.8, contacts 0.8, Via1 cuts 0.5, Metal2 feed 0.6), in ``spice/frontend.spice``.
     - The design notes' count; ``gain`` at tt 13.616 dB against 13.608 dB before the strap (commit a8158d5).
   * - 47
     - The detector's four follower n-wells, 7.8 by 7.7 um each and tied to the hold nodes, had no capacitance in any netlist, because the extraction leaves the n-well out. About 25 fF on each hold node of about 0.59 pF, so the release through the 1.65 uA sources was about 4 % faster in simulation than on silicon.
     - moderate
     - ``spice/frontend.spice`` puts 25 fF from each hold node to vss, reaching the nodes inside the detector by their hierarchical names.
     - The wrong bench's ``release_ns`` in the clean-clone CI run named in the README.
   * - 48
     - The comparator's inputs left opposite edges of the cell, ``inp`` the left and ``inn`` the right, so that one of the two routes from the baseband's outputs had to cross the comparator's clock spine, and both routes were counted as one 10 fF estimate each.
     - moderate
     - ``inp`` and ``inn`` both leave the left edge, which faces the baseband's outputs, on Metal3 lanes of one span side by side at the bottom of the cell, between a vss shield and the vss lane and below the clock trunks. ``spice/frontend.spice`` estimates the two routes apart for that placement: 0.3 fF to ``inp`` (level with the baseband's ``outp``) and 3.7 fF to ``inn`` (36 um of Metal4 down from ``outn``).
     - Extracted comparator (commit 3750772 merged): ``inp`` 8.29 fF and ``inn`` 8.26 fF of wiring, 0.059 fF each to the clock nets (``tests/net_balance.py``); trip without mismatch +0.03 mV up and -0.28 mV down, sigma 1.16 mV over 30 seeds at tt (``make comparator-offset``); ``comparator_alone`` at tt 0 wrong decisions; threshold at tt 3.69 to 7.92 mV (``offset`` bench). DRC and LVS of all six cells pass.

Review of the signed-off receiver
---------------------------------

These cases come from a review of the receiver as it first signed off, with lna and detector
drawn, that read its netlists, benches, model scripts and layout scripts and reran some of its
benches. Rows 49 to 57 are that review's findings 21 to 28 and 33, in that order; the fixes
landed with every cell drawn, and the runs named are the clean-clone CI on commit 8ff0791 unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 49
     - The baseband's tail mirror (16 um), threshold mirror (40 um) and PTAT threshold stack (16 um) had channels longer than the kit's model range of 0.13 to 10 um, and longer than its PCells draw. They set the threshold, its temperature shape and the pair's gm, so the threshold row rested on an extrapolated model and could not be drawn as simulated; ngspice warned of nothing.
     - serious
     - Every such device is written as series devices of 10 um or less, as drawn, and the threshold copy was resized from simulation to bring the threshold back near 6 mV (design notes, "Threshold rose to 6.9 mV after the long devices were split").
     - No MOS channel in ``spice/`` is longer than 10 um (longest 10 um, 16 devices). Threshold 3.69 to 7.92 mV over the four supply and temperature points (``offset`` bench, 30 samples each), spread 4.88 dB (``spread`` bench).
   * - 50
     - The wrong bench delayed its clock a fixed 82 ns, set at tt and fast. At slow and slow_cold the start bit's first crossing came after the falling edge that delay gave, so its first 1 was decided one clock late and every vote was tested 125 ns later than the worst case.
     - moderate
     - The clock is held high until the start bit crosses at the comparator input and then runs with its first falling edge 3 ns after the crossing (``benches/start_clock.inc``). The bench checks that the first 1 came at that edge and prints the time from ``rx`` falling after the last carrier bit to bit 4's first vote.
     - ``wrong`` bench at every corner: first edge 3.35 to 3.62 ns after the crossing, 181.3, 176.4, 179.4 and 183.9 ns from ``rx`` falling to the vote (tt, slow, slow_cold, fast), no wake.
   * - 51
     - The model's agreement row compared the transistors at levels that were also points of the fitted staircase, so it read mostly the fit's own residual, and no dynamic figure of the model was compared with transistors.
     - moderate
     - The whole-chain transistor run is at -55, -50, -45, -42.5, -37.5, -32.5, -27.5, -22.5 and -20 dBm, six of the row's seven levels off the characterisation's grid, with -55 and -50 dBm printed as figures; the model bench also compares the release of ``rep - sig`` after a -20 dBm bit.
     - ``model`` bench: worst error 0.097, 0.167, 0.200 and 0.082 dB over -45 to -20 dBm (tt, slow, slow_cold, fast), at most 0.091 dB at -55 and -50 dBm; release 145, 125, 105 and 125 ns in the model against 158, 166, 117 and 142 ns on transistors.
   * - 52
     - The lna's 80 um common-source device had one substrate tap within reach and no guard ring, so the comparator's and correlator's edges could reach its back gate and input through the substrate, which no check models.
     - moderate
     - A ptap ring around the CS and CG devices and the bias diode, tied to the CS source (design notes, "Contacts of the lna's ground ring too close at its corners").
     - DRC and LVS of the lna in ``signoff run signoff/core.toml``; ``doc/lna_layout.png``.
   * - 53
     - Each lna gate was fed through one poly contact at one end of a long strap, about 35 to 70 ohm by hand, which no netlist held since extraction is capacitance only.
     - moderate
     - The strap is contacted along its length, and the remaining gate resistance is counted from the drawing in ``spice/frontend.spice``: 8.3 ohm after the recount of row 46.
     - ``gain`` row with the resistance in series: 13.57, 12.63, 14.63 and 14.05 dB.
   * - 54
     - The detector's source row had no end dummies and only signal sources at its edges, so edge stress would move the signal current against the replica; a 5 % width change of one signal half moved ``rep - sig`` at rest by 0.83 mV.
     - moderate
     - Dummy, signal, replica, replica, signal, dummy in the source row as in the follower row, with the mirror diode past the right dummy.
     - LVS of the detector (``signoff run signoff/core.toml``); threshold row as in row 49.
   * - 55
     - Ports sat up to 11.5 um inside the drawn cells, no cell had a boundary, and the route from the lna output to the buffer input was neither drawn nor estimated, so no cell could be abutted or placed in a macro.
     - moderate
     - Every cell's ports sit on its edge on stated layers, every cell draws a ``prBoundary`` box, and ``spice/frontend.spice`` holds an estimate for each route between cells, the lna-to-buffer route first.
     - DRC and LVS of all six cells; the six layout pictures in ``doc/``; the route estimates in ``spice/frontend.spice``.
   * - 56
     - The threshold is judged at typical process, but its nominal value moved from 5.2 mV at fast to 6.7 mV at slow and by 0.36 mV for 10 % more ``iref``, so at fast with ``iref`` 10 % low the margin was about 0.5 mV rather than the 1.27 mV the row showed, and the datasheet gave no ``iref`` accuracy.
     - moderate
     - ``make threshold-corners`` runs the 30-sample threshold at slow and fast at the four supply and temperature points, at the two crossings that mix process and passives, with ``iref`` 10 % low and high at tt, and with ``iref`` 10 % low at fast and 10 % high at slow, and ``doc/crossings.rst`` records every case. The datasheet asks for ``iref`` within 10 %. The threshold current was left a copy of ``iref``, since every case holds.
     - ``make threshold-corners`` on commit 5753e26, every cell extracted: every case inside 2 to 10 mV, the closest 2.38 mV (fast, ``iref`` 9 uA, 105 C, 1.32 V) and 9.19 mV (slow, ``iref`` 11 uA, 105 C, 1.08 V). No sample failed to run.
   * - 57
     - Extraction writes one device per finger. The schematics held about 415 fingers (bias 208, baseband 93), more once the long channels became series devices, against 139 MOS instances in the signed-off run, so the carrier benches would have taken about four times as long and CI about 450 CPU minutes, past what a 2-core machine finishes in CI's 120 minutes.
     - serious
     - Every cell is drawn with as few fingers as its matching allows, in wider and longer units within the 10 um limits, and the frame bench was timed at tt as the cells were drawn. The bias cell was redrawn from 54 to 36 MOS (row 43).
     - MOS instances in the frame bench and its time at tt: 139 with lna and detector drawn; 153 with the buffer drawn, 5.4 minutes of wall time; 220 with all six drawn, 7.4 minutes; 202 after the bias redraw (bias 36, lna 23, buffer 15, detector 37, baseband 42, comparator 49), 4.7 CPU minutes and 4.8 minutes of wall time (``signoff sim`` on the tree of commit 8ff0791). The clean-clone CI took 145.7 CPU minutes (user time) and 27.6 minutes on 8 cores, the slowest single simulation 5.0 CPU minutes.

Review of the plan for the modes
--------------------------------

Rows 58 and 59 are findings 32 and 34 of the review of the plan for the drawn chain and the
modes, which read the plan's enable against the landed netlists. The runs named are the
clean-clone CI on commit 70a6352 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - 58
     - An enable that pulls every mirror gate to a rail in sleep misses the 1 us settle: the reference and threshold gates hold several picofarads, charged again from 10 uA and 3 uA, so the threshold current is within 5 % only 1.5 to 2 us after ``en``. While they charge, the baseband's PTAT sink on ``o1n`` comes up before the threshold sink on ``o1p``, which puts about -4 mV on the threshold and sets ``rx`` with no carrier, and the comparator's SR latch keeps its last decision through sleep.
     - serious
     - Each mirror gate is cut from its diode's drain by a hold switch and keeps its charge, and a series switch opens each branch with the sources left on their rails, so both threshold sinks come back at once (design notes, "Held mirror gates rode on their floating rails"). The comparator is held in reset, its SR latch with it, while ``ready`` is low, and ``ready`` is ``en`` after the correlator's two flops (design notes, "The lna's turn-on set rx after en"). The frame bench raises ``en`` at the start of the frame's settle after 5 us of sleep.
     - ``enable`` bench at every corner: 0 decisions at 1 in the 3 us after ``en``, ready time 0.404, 0.518, 0.500 and 0.207 us (tt, slow, slow_cold, fast), the net threshold current within 5 % after at most one clock period; ``frame`` bench woke at every corner with its settle from ``en``'s rise after 5 us of sleep.
   * - 59
     - The lna's cascode stack is fed from vdd through its resistor and draws about 6.7 uA whatever the mirror gates do, and pulling its gate to vss makes that about 23 uA, which a short listening window in each millisecond would more than double on average.
     - moderate
     - A PMOS switch cuts the cascode resistor at its vdd end in sleep and an NMOS pulls the cascode gate to vss, which stops the CS-CG pair with its gate bias held.
     - ``enable`` bench: sleep current 0.137, 0.135, 0.086 and 0.224 uA (tt, slow, slow_cold, fast) and 1.43 uA at 105 C with fast transistors; the planted fault that leaves the first baseband tail's switch out is caught by the sleep-current row.
