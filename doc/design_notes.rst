Design notes
============

Each entry is a design failure met while building the receiver: what was seen, its cause and its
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
  temperature rises by 1.62 times. Cause: mostly the Widlar's own law. Its current goes with
  ln(8 Iref/I2), and that term shrinks as I2 grows with temperature; the rppd coefficient
  (170 ppm/K) is a small part. A Widlar fed from a constant current cannot be made PTAT without a
  loop, so the tail was left as it is and the threshold current was shaped to match it (see
  "Threshold rises with temperature").

Bias currents followed the supply
  Seen: the threshold rose 0.42 mV from 1.08 to 1.32 V at -40 C and 0.25 mV at 105 C. A DC deck
  of the bias and baseband (no comparator) showed the constant copy rising 12.6 % with supply and
  the Widlar current 4.7 %. Cause: their drains followed vdd, at 0.51 to 0.74 V, while the
  reference diode sat at 0.27 V. Fix: a stacked reference diode whose upper device sets the gates
  of cascodes on the constant branch and on the Widlar (four units wide, so the Widlar units keep
  105 mV of Vds at ff, 1.08 V and 105 C). Both currents now move less than 0.5 % over supply. The
  ``iref`` pin sits higher as a result: about 0.46 V at tt and 0.63 V at slow_cold.

Widening a mirror did not lower its mismatch
  Seen: doubling the fingers of the threshold mirror and of the PTAT mirror left the threshold
  sigma unchanged. Cause: those devices run in strong inversion, where only a longer channel lowers
  the current mismatch. Fix: 4 um channels in every bias mirror, the threshold copy as two devices
  in series, and a 2 um by 56 um Widlar resistor.

Series copy drifted with temperature
  Seen: stacking the constant copy as two devices in series changed its ratio by 7 % at -40 C and
  2.6 % at 105 C. Fix: the stack was dropped; the constant branch has two units (20 uA) instead.

Detector source copy steps with width
  Seen: with a 4 um channel the detector's source copy gave 1.54, 1.79, 2.06 and 2.34 uA for
  widths of 9, 10, 11 and 12 um. Fix: 10 um, set from simulation, 1.79 uA at tt.

Copies lost their ratio when the fingers were widened
  Seen: with the bias NMOS split into 40 um fingers to cut the extracted device count from 208 to
  54, the detector sink gave 0.75 uA against 1.79 uA at tt, and the Widlar units' Vds at ff,
  1.08 V and 105 C fell from 105 to 72 mV (``bias_alone`` bench, schematic). Cause: the kit's
  NMOS threshold falls with finger width, so the reference's Vgs at 10 uA drops from 210 mV with
  8 um fingers to 171 mV with 40 um fingers. A copy with other fingers no longer keeps its
  ratio, and the lower diode voltage lowers both cascode gates. Fix: every NMOS on ``ref_g`` has
  40 um fingers, and the detector sink is three 40 um by 4 um devices in series. The cascode
  fingers (8 um on ``xn_ref_cas``, 80 um on ``xn_ptat_cas``, 16 um on ``xn_const_cas``) give
  113 mV of unit Vds at that crossing, and the Widlar resistor is 57 um long.

PMOS current jumps with wide fingers
  Seen: at 0.5 uA/um the kit's PMOS Vsg is 551 to 563 mV for fingers of 2 to 16 um, 585 mV at
  24 um and 670 mV at 40 um. Fix: no bias PMOS finger is wider than 12 um.

Detector sink low at slow_cold
  Seen: the three-device sink gave 1.78 to 1.79 uA at tt, slow and fast, but 1.65 uA at
  slow_cold, 8 % under its design ratio to the reference (``bias_alone``, extracted), so the
  5 % row on the bias copies missed there. Three attempts are recorded: single fingers of 14 to
  17 um (up to 20 % off over the corners), three-device stacks (4 to 13 % low at slow_cold) and
  two-device stacks (2.0 uA or more, or 10 % high at slow_cold). Cause: the reference diode ran
  in deep weak inversion (a Vgs of 148 to 247 mV at 10 uA), where a copy moves about 3 % for
  each millivolt of threshold difference, and the sink's drain sat 0.4 to 0.7 V above the
  diode's with no cascode. Fix: the strong-inversion bias below.

Bias copies taken in weak inversion
  Seen: the review of the drawn chain found every copy of the reference in deep weak inversion,
  the detector sink 7 % off its ratio at three corners, and the bias cell half of the chain's
  area (26,059 um2) with 54 of its 220 extracted MOS. Cause: the reference diode was also the
  Widlar pair's diode, so it had to run in weak inversion, and its large units set the area.
  Fix: the 10 uA reference now runs into two 4 by 8 um units in strong inversion (0.20 V over
  threshold at slow_cold), stacked under a weak-inversion cascode diode, and every constant
  copy and the detector sink are the same unit. A PMOS copy of the constant branch feeds a
  separate Widlar pair of six 40 by 1 um units (two in series for the diode, four in parallel
  for the array), the only devices left in weak inversion. Schematic copies at tt, slow,
  slow_cold and fast: 1.28, 0.98, 2.05 and 1.45 % worst, the detector sink the worst at every
  corner, 1 to 2 % low because the upper units of its stack sit above vss. The ``iref`` pin
  rises to 0.62 to 0.78 V.

Constant copy followed the supply
  Seen: with no cascode on the strong-inversion constant copy (2 by 8 um units at first), the
  threshold current came out 4.0 % over its ratio at fast, with the copy's drain at 0.80 V
  against the reference's 0.49 V (``bias_alone`` deck, schematic bias). Cause: the 8 um unit's
  output conductance, about 12 % of its current for each volt. Fix: the cascode ``xn_const_cas`` on the stacked reference,
  which leaves the threshold current within 0.7 % at every corner.

Widlar current followed its cascode
  Seen: with 40 by 1 um Widlar units under a 20 by 1 um cascode, the PTAT current came out 7 %
  over the old cell's at tt (10.33 against 9.66 uA) and moved 1 % when the ``iref`` pin moved
  45 mV. Cause: 1 um units show DIBL, and the array ran at 350 mV of Vds against the diode's
  210 mV. Fix: a 4 by 1 um cascode leaves the array within 40 mV of the diode's Vds at every
  corner, and a 59 um resistor puts the current at 9.65 uA at tt (old cell 9.66 uA). The
  temperature law is a little flatter: 1.333 times from slow_cold to slow against 1.363.

Constant current follows supply at 105 C
  Seen: the constant copy moves 0.60 % from 1.08 to 1.32 V at tt and 105 C, against 0.44 %
  before the fingers were widened. Cause: the 40 um reference diode sits 38 mV lower, so
  ``xn_const`` runs at less Vds. 40 um cascode fingers gave 0.39 % but 2.2 % more current, and
  were not taken.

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

lna current over the metal and via ratings
  Seen: the review of the drawn chain read the CG device's two 0.16 um Metal1 drain strips at
  about 1.24 mA/um at tt, over the kit's 1 mA/um, and the whole load current through single
  Via1 and Via2 cuts, and a 0.2 um Metal3 link, at 99 % (tt) to 104 % (fast) of the 0.4 mA and
  2 mA/um ratings. Cause: the lna was drawn for capacitance alone and no check counts current.
  Fix: the CG's inner strips are 0.29 um wide (71 % of the rating at fast), and both hops over
  the ring are 2 by 2 cut stacks joined by a 0.7 um Metal3 link (26 % and 30 %). The datasheet's
  current table gives every path.

lna gate resistance counted short
  Seen: ``spice/frontend.spice`` counted 20 ohm for the lna gate, where the strap contacted at
  its ends gave about 31 ohm, 0.19 dB of gain from the source at tt that the gain row cannot
  see. Fix: two contacts and two Via1 cuts under the Metal2 input bar beside each CS drain
  strip, so the strap is fed along its length. The recount from the drawing is 8.3 ohm:
  fingers 5.6, strap 0.8, contacts 0.8, Via1 cuts 0.5 and the Metal2 feed 0.6.

Detector
--------

Carrier ripple on the detector output
  Seen: at -40 dBm and tt, ``rep - sig`` swung between 33 and 61 mV at the carrier through the
  whole burst, and the detector figure, read at one instant, gave 61.6 mV at 868.0 MHz and
  34.9 mV at 868.3 MHz (first cut, schematic). Cause: the signal follower's gate-source
  capacitance couples the carrier onto its hold node, and the baseband gate sat on that node.
  Fix: a 21 kohm rppd between each hold node and its output, with the baseband pair's gate as the
  capacitor, so the corner is near 25 MHz and no capacitor is added behind the 2 uA sources. The
  figure is now ``rep - sig`` averaged over the last 0.4 us of the burst, less its average before
  the burst. The detector bench then gave 41.01 mV at 868.0 MHz and 40.99 mV at 868.3 MHz at tt
  (0.005 dB apart), with a carrier ripple of 1.06 mV peak to peak at the baseband input and a
  release of 137 ns after a -20 dBm burst (``signoff sim`` of the detector bench, schematic).

Clock kicks counted as ripple
  Seen: the first ripple figure, the largest peak-to-peak swing within one carrier period, read
  3.7 mV at tt and only fell to 3.2 mV when the output resistor was raised from 21 to 50 kohm.
  Cause: the largest swings sit at the clock edges. While a burst holds the second baseband stage
  in limit, the comparator's kick is no longer common mode and reaches the detector outputs
  through the first pair. Between the edges the carrier ripple was 0.44 mV at 50 kohm. Fix: the
  bench prints the median swing per carrier period as ``ripple_mv`` and the largest as
  ``kick_mv``. The kick needs no fix: it is large only when the input is far past the threshold,
  and at rest it was 0.24 mV. The resistor went back to 21 kohm, the plan's 25 MHz corner.

Baseband
--------

Comparator kickback reached the detector
  Seen: at each falling clock edge the StrongARM's tail fell by about 1 V and pulled both baseband
  outputs from 1.2 V to 0.5 V through the input pair's gate capacitance; the kick passed on
  through the baseband pair to the detector hold nodes, which moved by up to 15 mV (offset bench,
  schematic, tt, 105 C, 1.32 V, no mismatch). Cause: a 49 kohm output driving a 24 um2 gate.
  Fix: a second baseband stage (50 um2 pair, 84 kohm loads) with 0.22 pF of MIM on each output,
  and a 6 um2 comparator pair; the first stage and the detector now see only the second stage's
  gates.

Comparator offset of about 7 mV sigma
  Seen: a block deck of the comparator alone, with 12 mismatch seeds at tt and 27 C, gave a trip
  point sigma of 6 to 9 mV; with mismatch on the latch NMOS alone it was 6 mV, on the input pair
  alone 1.3 mV. At the first cut's baseband gain of about 3.5 this put 2.5 to 3.5 mV of sigma
  on the threshold (120-run threshold row, schematic). Fix: the second baseband stage gives
  about 18 of gain ahead of the comparator, so its offset counts some 0.4 mV at the detector
  output. Larger latch devices (4 um by 2 um) were tried in the block deck and did not lower the
  sigma, so they were not kept. The cause was found later (see "Comparator offset found device
  by device"). The 1.3 mV for the input pair came from 12 seeds, and 30 seeds give 2.7 mV.

Threshold rises with temperature
  Seen: with 6 of 14 threshold fingers the mean threshold was 5.3 mV at -40 C and 7.0 mV at
  105 C, and mean plus three sigma reached 10.5 mV at 105 C and 1.32 V (120-run threshold row,
  schematic). Cause: the threshold current is constant, while the pair's gm falls by about 16 %
  from -40 to 105 C, since its PTAT tail rises 1.36 times against 1.62 times for absolute
  temperature. First fix: 11 of 28 fingers, 8 % less threshold. The next 120-run row gave mean
  minus and plus three sigma of 2.74 to 7.54 mV at -40 C and 1.08 V, and 2.97 to 10.31 mV at
  105 C and 1.32 V, so the row still missed its 10 mV limit by 0.31 mV there. Second fix: four
  tail fingers in series sink a PTAT part (0.31 uA at 27 C) from o1n, against about 0.76 uA
  sunk from o1p, so the net threshold current falls with temperature as the pair's gm/I does.
  The nominal threshold is now 5.87 to 6.07 mV at the four points (offset bench, no mismatch,
  schematic).

Subtracted threshold current raised the sigma
  Seen: with the PTAT part first added, the bias and threshold share of the sigma rose from 0.103
  to 0.146 mV (DC deck, 150 seeds, 105 C, 1.32 V). Cause: the net current is a difference, so the
  relative mismatch of each copy is multiplied by 1.5 to 1.9. Fix: longer channels and series
  copies in the threshold path, which brought that share to 0.072 mV.

Threshold sigma at 105 C not met (closed)
  Seen: sigma 1.22 mV at 105 C and 1.32 V against 0.80 mV at -40 C. The 30 samples at 105 C and
  1.32 V were run again with mismatch kept in one cell at a time (``mm_ok=0`` on every other
  device, schematic): detector 0.57 mV, baseband 0.43 mV, comparator 0.64 mV, bias 0.15 mV.
  Three attempts were recorded (first cut, second stage with the comparator fix, threshold
  centring). Fix: the comparator redesign (see "Comparator offset found device by device") and
  the threshold current above. The row then gave, with lna and detector extracted and the other
  cells schematic, means of 6.17 to 6.21 mV and sigmas of 0.75 to 0.84 mV, so mean minus and
  plus three sigma span 3.69 to 8.73 mV over the four points (``signoff sim`` of the offset
  bench, 30 samples at each point).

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
  Seen: the first threshold copy missed the 6 mV target. Fix: the threshold sink became 6 of 14 equal
  fingers of its diode, 0.43 uA, and later 11 of 28 (see "Threshold rises with temperature").

Threshold rose to 6.9 mV after the long devices were split
  Seen: with the baseband's mirrors rewritten as series devices of 10 um or less and the pair as
  25 um single fingers, the offset bench read 7.0 mV at -40 C and 6.8 to 6.9 mV at 105 C (tt, no
  mismatch, lna and detector extracted). Cause: the threshold diode's 0.5 um fingers became 4 um
  units and a 20 um channel replaced 40 um, so the copy ratio no longer followed the finger
  count. Fix: a copy 3.45 um wide against four 4 um diode units, and the PTAT stack as six
  0.82 um by 10 um devices, both widths set from simulation. The extracted 30-sample means are
  now 5.8 to 6.0 mV.

Upper pair rows left open in the first drawing
  Seen: the first DRC of the baseband gave 24 Metal1 area and 24 Metal1 spacing errors, and LVS
  found 34 MOS against 26. Cause: the script extended the upper rows' strips past their buses on
  the wrong side, so each strip stopped 45 nm short of its via. Fix: the sign of the extension.

Latch-up reach in the baseband
  Seen: 26 LU.b errors, N+ diffusion more than 20 um from a substrate tie, in the mirror rows and
  the upper pair rows. Cause: ties only along the ground rail. Fix: ties beside every pair dummy
  and in each dummy column's bus gap, and on both sides of each mirror row.

Frame stopped on the schematic baseband
  Seen: with the new baseband simulated from its schematic, the frame bench stopped at tt with
  'timestep too small' at 0.53 ns. Cause: not found; the old 5 fF wire estimates or the extracted
  layout let it run. Fix: the baseband is simulated from its extracted layout. A ``--schematic``
  run of the frame bench meets the same stop.

Comparator
----------

Comparator offset found device by device
  The comparator block deck (``make comparator-offset``) drives the comparator alone through
  84 kohm rppd resistors with 0.22 pF hold capacitors from a slow differential ramp at 1.0 V
  common mode, with the 8 MHz clock through 1 kohm and 2 ns edges. It runs at tt, 27 C and 1.2 V,
  with 30 seeds for each group of matched devices and ``mm_ok=0`` on every other device. The trip
  point is found with a fast ramp, then with a ramp of 0.25 mV per clock around it, so sigmas under
  about 0.1 mV are at the ramp's resolution. Figures are from the schematic.

  ==================  ===============  ===============  ===============  ===============
  group               first cut sigma  first cut mean   new sigma        new mean
  ==================  ===============  ===============  ===============  ===============
  input pair          2.71 mV          0.13 mV          1.07 mV          -0.26 mV
  latch input pair    (none)           (none)           0.24 mV          0.03 mV
  latch NMOS          6.63 mV          -1.44 mV         0.13 mV          0.07 mV
  latch PMOS          0.66 mV          0.00 mV          0.09 mV          0.03 mV
  reset switches      0.70 mV          0.14 mV          0.05 mV          0.04 mV
  output inverters    1.57 mV          -0.37 mV         0.05 mV          0.04 mV
  SR latch            0.00 mV          0.03 mV          0.00 mV          0.03 mV
  clock and tail      0.00 mV          0.03 mV          0.00 mV          0.03 mV
  all devices         6.98 mV          -0.55 mV         1.34 mV          0.19 mV
  ==================  ===============  ===============  ===============  ===============

  Cause: in the first cut the tail was a plain switch, and at 1.0 V of input common mode the pair
  ran in strong inversion. It discharged its drains in about 0.25 ns, and the latch NMOS switched
  on before any difference had built up. At that instant the drain difference was 0.7 times the
  input, so the latch NMOS mismatch reached the input almost undivided. Fix: an integrating NMOS
  preamplifier whose tail current is held near weak inversion by a long limiter, followed by a
  StrongARM latch with its own PMOS input pair on the preamplifier's drains. The drain difference
  is now 4.1 times the input when the latch starts. The kick on the inputs at each decision fell
  from 142 mV to about 30 mV, and the supply current at 8 MHz from 2.2 to 1.5 uA. The worst
  decision delay is 11.6 ns (ss, 1.08 V, 105 C, no mismatch) against 20 ns.

Tail node kicked to 2.4 V
  Seen: in the first trial of the preamplifier, with a long current-limiting tail gated by
  ``ev``. Cause: that device's gate-drain capacitance coupled the ``ev`` edge into the lightly
  loaded tail node. Fix: a small switch gated by ``ev`` above a long limiter whose gate is tied to
  vdd.

Preamplifier gain lost before the latch fired
  Seen: with a 2 um limiter, di1 - di2 peaked at 24 mV for a 5 mV input but had fallen to about
  1 mV when the latch pair began to conduct, because di had already reached the tail. Fix: an
  8 um limiter and a wider PMOS latch pair (8 um by 0.5 um), which gives the gain of 4.1.

Preamplifier kick of 136 mV
  Seen: after each decision the tail fell to 0 V and the pair's channel filled, pulling the
  inputs down by 136 mV. Fix: two series NMOS in the tail, gated by ``opb`` and ``onb``, stop the
  preamplifier once the latch has decided. The kick fell to 23 to 31 mV and the supply current
  from 4.0 to 1.46 uA.

Failed operating point in the block deck
  Seen: one of 300 block runs started with the inputs at -3e14 V, ran on silently, and reported a
  wrong trip and 216 uA. Fix: ``.nodeset`` on the inputs, and a range check after the first reset
  edge that fails the run and reruns it once with ``chgtol=1e-16``. The check starts after that
  edge, because the first reset edge can kick the inputs above vdd (1.71 V at ff and 1.32 V).

Block deck too slow
  Seen: a ramp of 0.25 mV per clock across +/-30 mV took 44 s a run, since ``chgtol=1e-16``
  doubles the run time. Fix: a coarse ramp first, then the slow ramp across +/-3 mV around its
  trip, about 5 s a run.

Hysteresis of about 1 mV
  Seen: a slow ramp through the comparator input tripped about 1 mV apart going up and down.
  Cause: the StrongARM outputs drove the NAND SR latch directly; a NAND input's gate charge depends
  on the other input's state, so the held decision loaded one output more than the other. Fix: two
  inverters on each output between the StrongARM and the latch. The ramp then trips at -0.06 mV
  in both directions at tt (block deck, schematic, no mismatch).

Pulses on rx at each decision
  Seen: with a differential input near zero, rx showed a 1 ns pulse at each falling clock edge.
  Cause: both StrongARM outputs dip together before the latch regenerates, and the buffers passed
  both dips, setting both NAND inputs low. First fix: the first buffer inverter was given a long
  weak NMOS, meant to trip near 0.4 V, below the common dip.

Pulses on rx came back with a real source
  Seen: driven through 49 kohm, as the baseband drives it, the comparator still put a 0.5 ns pulse
  on rx at every decision with 5 mV of input, at -40, 27 and 105 C (block deck, schematic). At
  105 C the pulses made the threshold bench stop at the first decision, so the threshold row read
  near 0 mV there. Cause: the first fix was the wrong way round. A weak NMOS against a strong PMOS
  trips high, so both buffers passed the common dip to about 0.65 V. Fix: the sizes swapped, a
  strong NMOS (2 um by 0.13 um) and a weak long PMOS (0.5 um by 1 um), so the inverter trips low;
  the block deck (1.32 V, 49 kohm source, no mismatch) then shows one clean edge per crossing and
  no pulse at -40, 27 and 105 C. The trip voltage itself was not measured.

Output inverters described the wrong way round
  The entry above describes the first comparator, whose latch outputs were precharged high and
  dipped together. The comparator that replaced it (see "Comparator offset found device by
  device") resets its latch outputs to vss, and both rise together to about 0.45 V before they
  split. Its output inverters are therefore a weak long NMOS (0.22 um by 1 um) against a strong
  PMOS (1 um by 0.13 um), which trip high, above that common rise. The netlist has always had
  these sizes; only this note had them the other way round.

Systematic offset from the first drawing
  Seen: the first drawn comparator tripped at -0.47 mV ramping up and -0.78 mV ramping down,
  where the schematic trips at +0.03 mV (comparator block deck, tt, no mismatch, extracted).
  Cause: one ``ev`` trunk and one ``ck2`` trunk ran down one side, and where the latch outputs
  cross, the ``ck2`` lane lay beside ``on``. Extraction gave 1.67 fF from ``ck2`` to ``on``
  against 0.33 fF to ``op``, and 0.77 against 0.33 fF from ``ev`` to ``di1`` and ``di2``.
  Mirroring the trunks alone made it worse (-1.97 mV). Fix: a trunk on each side for ``ev`` and
  ``ck2``, and the latch output lanes side by side between the ``vdd`` and ``vss`` lanes. The
  cell now trips at -0.22 mV up and -0.28 mV down.

Strips of the 0.22 um inverter device left open
  Seen: LVS split ``opb`` and ``onb`` from the drains of ``xbpn1`` and ``xbon1``. Cause: in a
  0.22 um wide device the kit's PCell draws Metal1 strips that end 0.02 um short of the
  diffusion, and the script began its joins at the diffusion's outline. Fix: the joins start
  from the strips.

Comparator inputs on opposite edges
  Seen: the review of the drawn chain found ``inp`` on the comparator's left edge and ``inn`` on
  its right, so the route to one of them would cross the clock spine, and both routes were
  counted as one 10 fF estimate. Cause: the cell is drawn mirror-symmetric about its clock line,
  and each input was brought out on its own half's edge. Fix: both inputs leave the left edge,
  which faces the baseband's outputs, on lanes of one span between a vss shield and the vss
  lane. Extracted, ``inp`` carries 8.29 fF and ``inn`` 8.26 fF, 0.059 fF each to the clock nets,
  and the cell trips at +0.03 mV up and -0.28 mV down without mismatch (block deck, tt). The two
  routes are estimated apart in ``spice/frontend.spice``, 0.3 and 3.7 fF.

Comparator input routes reached only the frame benches
  Seen: after the two route estimates went into the front end, the threshold, gain and model
  benches, which wire the chain and the comparator themselves, still put 10 fF on each input,
  and ``baseband_alone`` did the same. Cause: each of them held its own copy of the old
  estimate. Fix: the estimates are one subcircuit, ``cmp_routes`` in ``spice/frontend.spice``,
  which the front end, the ``gain``, ``offset`` and ``baseband_alone`` benches and the model's
  characterisation use.
  ``gain`` (13.570 dB) and ``baseband_alone`` (gain 15.006, crossing 5.605 mV) at tt did not
  move. The threshold-over-process runs and the ``offset`` and ``gain`` crossing runs of
  ``doc/crossings.rst`` were made before this fix.

Layout
------

Planted lna fault no longer caught
  Seen: with the lna drawn, the patch that shortens its load in the schematic left the gain at
  13.6 dB at tt. Cause: the main configuration simulates the extracted lna, so a slip in the
  schematic alone never reaches the simulated netlist. Fix: the patch shortens the load in the
  schematic and in the layout script's size table, and the fault remakes the layout. The gain
  then fell to -2.8 dB at tt and -3.6 dB at slow.

Output resistors drawn folded
  Seen: LVS of the detector found two rppd where the schematic has four, with ``sig`` and
  ``rep`` joined to the hold nodes. Cause: the layout was drawn while the output resistors were
  50 kohm in two legs, with both ends at the bottom, and the schematic then went back to a straight
  21 kohm resistor; the output strap ran over the whole body and shorted it. Fix: the script
  takes the lower pad as the hold end and labels the output on the upper pad.

Detector output about 1 dB lower with the lna extracted
  Seen: 41.2 mV against 45.9 mV at tt and 25.5 against 28.5 mV at slow, with the same schematic
  lna lacking its wire estimates as the reference. Cause: with only the detector extracted the
  figure is 45.8 mV, so the detector layout costs nothing. The extracted lna lowers the carrier at
  the buffer output by 0.23 dB at tt (the match peak moves from 898 to 877 MHz), and the
  detector's weak-inversion law turns that into about 1 dB at its output. No fix is needed, since
  the detector row holds with a wide margin.

Detector alone reads low against the chain at slow
  Seen: the core configuration's detector bench gives 23.9 mV for a 91.7 mV carrier, where the
  whole chain gives 28.5 mV at slow. Cause: not found. Running the comparator clock made no
  difference (23.85 mV). The 91.7 mV came from the extremes of a run with a 100 ps step and may
  understate the chain's negative peak. No fix: the block row is the lower of the two.

Contacts of the lna's ground ring too close at its corners
  Seen: DRC of the lna with its new ground ring failed Cnt.b (contact space) at the ring's joints
  and M1.b at its inner corners. Cause: ptap bars 0.7 um wide take two rows of contacts, 0.17 um
  from the next bar's first row, and the bars' own Metal1 is inset, which left notches at the
  joints. Fix: 0.6 um bars, which take one row each (0.45 um apart at a joint), under one Metal1
  ring drawn over all four.

Amplifier output shorted to the cascode gate
  Seen: LVS of the redrawn lna joined ``out`` and ``cas``. Cause: the output went up to the top
  edge on Metal2 and crossed the Metal2 line that joins the cascode diodes to their MIM. Fix: the
  output runs on Metal3.

Source dummies left floating
  Seen: LVS of the detector found an extra PMOS with a floating gate and source. Cause: the new
  dummy at the left end of the source row lay past the end of the vdd rail. Fix: the rail starts
  at the dummy's edge.

Follower's outer sources open
  Seen: LVS of the buffer found two extra source nets on the follower. Cause: the output bar
  spanned the sink's drains only, and the follower is wider by one finger on each side. Fix: the
  bar spans the follower's outer strips as well.

Layout builds that ran at once failed
  Seen: a clean-clone CI run ended SIGNOFF FAIL because the build of the planted fault
  ``lna_load_short`` stopped with ``FileNotFoundError`` on ``via_stack_code_pre.py`` while the
  build of ``baseband_tail_constant`` ran beside it. Cause: the PDK's PCell library writes each
  preprocessed module to the system temporary directory under a fixed name and deletes it after
  the import, so two builds race for the same file. Fix: ``layout/kit.py`` gives each layout
  process its own temporary directory before it imports the library, and removes it on exit.
  ``tests/test_layout_concurrent.py`` builds the layout in three scratch copies at once with
  one shared ``TMPDIR``. Without the fix 2 of 5 such builds failed, and with it
  6 of 6 passed.

Substrate ties out of reach in the bias and comparator
  Seen: on commit e56f575's layouts, 15 parts of N+ diffusion in the bias and 1 in the
  comparator lay farther than 20 um from a substrate tie (the kit's latch-up rule LU.b, read
  part by part; ``layout/tie_reach.py`` run on them gives the same parts), and the kit's deck
  in the DRC of ``signoff/core.toml`` passed both cells. Cause: the deck flags an N+ shape only
  when no part of it is within reach. The bias had ties only along its ground rail and above
  one Widlar dummy, which left the tops of the channel switches under the PMOS well and the
  middles of the 40 um Widlar devices out of reach; the comparator's top NMOS row had its ties
  pushed out to the width of the rows below, 20.2 um from the clock stages at its centre. Fix:
  in the bias, a tie above each strong-row unit and dummy on a Metal2 vss bar that the dummies'
  strips ground, and a 1 um tie column on each side of the Widlar row (2.1 um wider); in the
  comparator, each NMOS row's ties beside its outermost device (4.0 um narrower). ``make
  reach`` (``layout/tie_reach.py``, a step of ``tests/run``) now flags any part out of reach;
  on commit 109a578's layouts the farthest part lies within 14.3 um of a tie in the bias and
  16.2 um in the comparator (the smallest reach that leaves no part out, found by bisecting
  ``out_of_reach`` to 0.05 um).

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

Time reversal in the co-simulation
  Seen: the first frame run at tt stopped at 9.75 us, as wake rose, with 'time reversal' from the
  Icarus shim. Cause: with no output delay, d_cosim reported wake's change at an instant ngspice
  had already passed. Fix: the wrapper's d_cosim instance has an output delay of 1 ns, far below
  the 125 ns clock period; the next whole sign-off run went through the frame at every corner.

Frames repeated 1 us apart
  Seen in the correlator testbench: when reset is released inside a train of frames 1 us apart,
  the correlator takes a 1 bit of the address for a start bit and keeps that framing for every
  later frame (case ``frame_train_reset_released_inside``, no wake in four frames at eight of
  nine release points). Cause: the 1 us gap between frames looks exactly like a 0 bit, so the
  train carries no mark of where a frame begins. A correlator that slid along the bits and tried
  every framing would lock, but it would also read frame 0x1F and the silence after it as 0xF0.
  Not fixed: the framing is kept, the case stays in as a listed miss (``tests/known_misses``),
  and the correlator frames correctly again after 10 us of silence.

Wrong corner option in the flow's report script
  Seen: the flow's first report script stopped with STA-0562 on ``report_worst_slack -corner``.
  Cause: this OpenROAD calls its timing corners scenes, and ``report_worst_slack`` cannot select
  one. Fix: ``report_checks -scenes`` and ``report_power -scene``.

Flow parser read the wrong path type
  Seen: with the report script changed in a throw-away clone to print max paths in the hold
  sections, ``flow/figures.py`` still read them and exited 0. Fix: the parser checks that each
  path is a max path for setup and a min path for hold, with a test.

Enable
------

Held mirror gates rode on their floating rails
  Seen: the first enable cut every mirror at a switched common source, one PMOS and one NMOS
  rail in the bias and one NMOS rail in the detector and the baseband, with each mirror gate cut
  from its diode. After 5 us of sleep the supply still drew 1.23 uA at tt and was not settling,
  1.2 uA of it through the baseband's tail copies (``benches/enable.sp`` on the schematic, device
  currents read with ``show``). Cause: a held gate's largest capacitance is its channel to the
  source, so with the source rail floating the gate followed it and the copies kept their Vgs
  and their current while the rail slowly charged. Fix: every source stays on its rail, and a
  series switch opens each branch instead, below each cascode and at each PMOS copy's output in
  the bias, and inside each copy's stack in the baseband, so every held gate is referred to a
  fixed rail. The sleep current then settled within 1 us to 0.13 uA at tt (schematic).

The lna's turn-on set rx after en
  Seen: with the comparator released by ``en`` itself, ``rx`` went to 1 at the first decisions
  after ``en`` rose with no carrier, and the baseband outputs stayed positive for 110 to 150 ns
  at every corner (``benches/enable.sp`` on the schematic). Cause: the cascode gate of the lna
  charges in about 40 ns and its output then falls 0.6 V, which passes the buffer's 3 MHz
  coupling onto the follower. The signal detector follows at once, the replica only through its
  lowpass and the 0.75 pF of its follower gates, so ``rep - sig`` reached +200 mV for about
  80 ns. A comparator released while ``clk`` was low also decided at once, off the clock. Fix:
  the comparator takes ``ready``, which is ``en`` after the correlator's two flops, so it leaves
  reset on a rising clock edge 1 to 2 periods after ``en`` and makes its first decision half a
  period later, once the step has passed. No decision was 1 at any corner afterwards
  (schematic).

NMOS branch switches starved the lna copy at slow_cold
  Seen: the first clean-clone CI with the enable switches drawn (commit 2a12aea) gave the lna's
  bias copy 60 % low and the buffer's 9 % low at slow_cold, and the baseband tail's 6.8 % low at
  slow (``bias_alone``), so ``bias_copies``, the lna and chain gain rows and the sensitivity
  spread failed. Cause: those three branch switches were NMOS with their gate on ``en`` at
  1.08 V, passing the lna, buffer and baseband diodes' 0.51 to 0.61 V, about 0.5 V of gate drive
  against a threshold near 0.5 V at slow_cold. The schematic study had been run at tt only.
  Fix: the three are PMOS with their gate on a local ``enb``, their source on the PMOS copy's
  drain, which can rise to about 0.7 V before the copy leaves saturation. On the schematic the
  three copies were then within 1.4 % at every corner.

Reset test counted known outputs as unknown
  Seen: the reset test printed 1172 unknown outputs, every look, while each message showed
  ``wake`` and ``ready`` at 0. Cause: Icarus returned true for ``$isunknown({wake, ready})`` on
  two known wires. Fix: each output is tested on its own.

Enable bench raised en on a clock edge
  Seen: the first enable bench raised ``en`` at 5.25 us, exactly on a rising clock edge, so the
  first flop took ``en`` at that edge or the next according to where the two 2 ns ramps crossed
  the bridge's threshold. Cause: the bench's ``en`` was placed on the clock grid. Fix: ``en``
  rises 30 ns before the edge, in the enable and frame benches alike, which moves the frame's
  bits 95 ns into the clock period from 0; the logic bench covers every phase.

Enable bench stepped finer than it needs
  Seen: the enable bench took 175 CPU seconds at tt with the 250 ps step limit of the carrier
  benches. Cause: that limit serves benches whose clock is a behavioural source, which sets no
  breakpoints (see "Comparator flips in silence with a loose step"). Fix: the enable bench's
  pulse clock sets breakpoints and there is no carrier, so it limits the step to 1 ns. At tt
  (every cell extracted) every figure matched the 250 ps run to the printed digits but the sleep
  current (0.1361 against 0.1367 uA), and the run took 97 CPU seconds.

Model characterisation failed at the default tolerance
  Seen: to bring CI back under 160 CPU minutes, the characterisation staircase and threshold
  decks and the whole-chain run were moved to ngspice's default tolerance of 1e-3, as the frame,
  wrong and offset benches run. The clean-clone CI on commit 991f1a8 then fitted a chain gain of
  134 to 2296 at the three 105 C points of the spread bench, against 18.6 to 20.0 at the others,
  and thresholds of 0.56 to 3.3 mV at three points, so the spread read 12.9 dB. Cause: the
  tolerance is relative to each node, about 1 mV on the 1 V hold nodes, which is more than the
  detector's 0.2 to 2 mV at the staircase's lowest levels. The frame, wrong and offset benches
  read decisions and a 6 mV threshold, which that error does not move. Fix: the model decks are
  back at 1e-4. The detector benches keep 1e-3, since their -40 dBm step is about 45 mV; at tt
  the chain's detector bench read 44.82 mV against 46.76 mV at 1e-4 (4 % low), and the figure is
  judged against a lower limit.

CI over its CPU budget with the enable switches
  Seen: the first clean-clone CI with every switch drawn (commit 2a12aea) took 154.9 CPU minutes
  of user time with the spread fault not run, against 139.5 before the enable. Standalone runs of
  the wrong bench at tt under the same load took 325 s before the enable and 374 s after it, the
  device evaluation 290 s against 331 s, which follows the 238 MOS against 202. Moving the 99
  coupling capacitors of ``en`` and ``enb``, or the 350 under 0.1 fF, to ground did not make the
  detector bench faster (79.8 and 71.0 s against 72.5 s by hand at tt), so the cost is the
  devices. The frame bench's 5 us of sleep took 53 of its 394 s.
  Fix: the enable bench steps at 1 ns, the detector benches run at the default tolerance (entry
  above), and the tail-constant fault, whose rerun of the spread bench's nine characterisations
  took 14.5 CPU minutes, is caught by the baseband block's crossing in ``signoff/core.toml``
  instead: with the fault that bench read 7.30 mV at tt and 9.18 mV at slow against at most
  7.2 mV (``signoff sim`` on a patched copy of commit ce12cd3).

Enable bench found no correlator in the fault copy
  Seen: in the CI run on commit 2a12aea the planted fault aimed at the sleep-current row ended
  with ngspice unable to open ``cosim/correlator.vvp``, so it caught nothing. Cause: the enable
  bench took ``ready`` from the co-simulated correlator, whose compiled file is found by a path
  relative to the run folder; a fault's copy runs from a deeper folder and builds only the
  layout. Fix: the enable bench makes ``ready`` with two XSPICE flops on the rising clock edge,
  as the correlator does; the frame bench keeps the co-simulated correlator. The fault was caught
  in the next run.

Tail-constant fault no longer applied
  Seen: the same run reported the tail-constant fault as catching nothing. Cause: its patch still
  named the bias's old drain nets (``ib_bb`` on ``xp_bb``), which the branch switches had renamed,
  so it did not apply. Fix: the patch follows the new nets (``bb_f``), and a dry run of every patch
  in ``tests/faults`` on a copy of the tree applies.

Detector switches add a side-dependent load
  Seen: in the drawn detector, the signal side's source net carries 4.45 fF and the replica's
  2.73 fF, because the signal source halves sit 30 um apart at the row's ends and the replica
  halves 10 um apart in its middle, so one switch a side needs a longer signal track. Counted
  with the hold nodes, the sides differ by 3.5 fF of about 630 fF, against 2.5 fF before the
  switches (``signoff extract`` and ``tests/net_balance.py``). Cause: one switch a side, placed on
  the row's centre line. It was kept, since the difference sits behind each switch's resistance,
  is 0.6 % of the hold node, and the threshold and wrong rows are run on the drawn cell.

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
  bench was shortened with ``stop when``.

Runs that still stopped early
  Seen: the next whole run still lost 6 of the 120 threshold runs to 'timestep too small', always
  at a falling clock edge, with the node named ranging over iref, bb_p, clk and ib_bb. Options
  tried on the failing runs: gmin=1e-15 and rshunt=1e12 (still failing), method=trap (114 of 120
  ran), reltol=1e-3 (8 of 10 failing ran), chgtol=1e-16 with gear (120 of 120 ran, about twice
  the run time). Fix: the offset bench sets chgtol=1e-16 for itself; the other benches keep the
  project's options.

Gear damps the carrier
  Seen: the detector bench at tt (extracted core, gear, 100 ps step) read 21.7 mV at
  reltol=1e-3, 41.5 mV at the project's 1e-4 and 45.1 mV at 1e-5. A short model deck, against
  gear at a 10 ps step, read 0.9 dB low at -50 dBm and 0.8 dB low at -40 dBm. Cause: gear's
  numerical damping takes amplitude off the 868 MHz carrier in the Q 15 match as the step grows,
  and the peak detector turns the loss straight into a lower output. Fix: every sign-off deck that
  carries the carrier integrates with the trapezoidal rule, which does not damp. At reltol=1e-4 the
  detector bench read 45.3 mV (4.3 minutes against 6.3 with gear) and the model deck was within
  0.05 dB of the reference. The detector bench and the model's characterisation keep 1e-4,
  because trap at 1e-3 read 0.26 to 0.35 dB low. The frame and wrong benches judge only decisions:
  at slow (frame) and fast (wrong), gear at 1e-4, trap at 1e-4 and trap at 1e-3 gave the same
  82 decisions and the same wake, and trap at 1e-3 took 137,000 points where gear took 378,000.
  Those two benches run trap at 1e-3. The robustness decks were run with gear at 1e-4 before
  this change and keep it, so that their recorded runs stay as they were made.

Threshold bench at a looser tolerance
  Seen: the 120 threshold runs took 92 of the 252 CPU minutes of a whole CI run. Fix: the chain
  starts settled from its operating point, so the ramp now begins at 0.625 us, at the clock phase
  of the earlier 2 us start, and the bench has no carrier, so it keeps gear with chgtol=1e-16 at
  reltol=1e-3. 30 samples at -40 C and 1.08 V gave mean -3 sigma 3.93 mV and mean +3 sigma
  8.47 mV, as at 1e-4, in 17 s of CPU a run against 46 s.

Threshold read high in the model
  Seen: the model's threshold, read at the first 1 decision of a ramp, sat 0.15 mV above the
  static trip point (6.24 against 6.10 mV at tt). Cause: the decision lags the ramp by up to one
  clock period. Fix: the characterisation takes the midpoint between the last 0 and the first 1
  decision.

Threshold run too slow in the characterisation
  Seen: the model's threshold run took 54 s with a 2 us rest and chgtol=1e-16. Fix: a 0.5 us
  rest, and chgtol only on a retry after a failed run, 10 to 16 s.

Icarus and the parameter reader
  Seen: Icarus rejected ``case`` on strings ("%cmp/u operand width mismatch") and has no
  ``string.getc``. Fix: an if/else chain and indexing into the line.

Robustness run timed out
  Seen: the one-bit-wrong frame 0xFD (bit 3 flipped) stopped at the bench's 40-minute limit in
  ``make wrong-all``, with the machine shared by other runs (load up to 13). Cause: seven carrier
  bits in a row at -20 dBm with gear at reltol=1e-4, 28 to 44 minutes a run there. Fix: the
  robustness benches allow 90 minutes a run; the bit 3 run then ended in 43.9 minutes with wake 0.

Correlator testbench could not characterise the model
  Seen: the first ``signoff sim`` of the logic bench stopped twice. argparse took ``--levels
  -65:-15`` for an option, and then the threshold deck reported 'unknown subckt: bias'. Cause: a
  value that starts with a minus sign must be joined to its option, and a command bench with
  ``no_corners`` gets only the cells listed in its ``cell`` key. Fix: ``--levels=-65:-15`` and the
  six analog cells listed for the logic bench, which then gave ``failures = 0``.

Characterisation deck could not find its header
  Seen: ngspice could not find the included header from the characterisation's run folder.
  Cause: the deck named it by a path relative to the project's root. Fix: absolute paths.

Wrong-address bench one clock late at slow
  Seen: with the clock delayed a fixed 82 ns, the baseband outputs crossed at the start bit at
  1.031 us at slow (schematic), after the falling edge near 1.021 us. The first 1 was decided one
  clock later, so every vote was tested 125 ns later than the worst case at that corner. Cause:
  the 82 ns delay was set from the crossing at tt and fast. A first fix ran the chain to 1.2 us,
  set the delay from the crossing and ran the frame after a ``reset``, but the co-simulated
  correlator cannot run twice in one ngspice process ("This VVP simulation has already run and
  can not be reused"). Fix: the bench's clock is held high from 0.85 us until the crossing and
  then runs with its first falling edge 3 ns after it (``benches/start_clock.inc``). The bench
  checks that the first 1 came at that edge and prints the time from ``rx`` falling to bit 4's
  first vote, 179 ns at slow (schematic).

Block benches on a transient operating point
  Seen: in ``signoff/core.toml`` the operating points of ``bias_alone``, ``buffer_alone``,
  ``detector_alone`` and ``baseband_alone`` converged at slow_cold only through ngspice's
  transient fallback, after gmin and source stepping failed, and at the other corners only
  through gmin stepping. At tt and fast the comparator that loads the baseband sat at its
  metastable point (``op`` = ``on`` = 0.468 V at tt), and at slow_cold the fallback left it
  decided the wrong way (``rx`` high with ``bb_p`` 120 mV below ``bb_n``). Cause: Newton from
  zero fails on the bias cell's diode stacks, and with the clock low the decided latch cuts its
  tail off, so ``di1``, ``di2``, ``pi1``, ``pi2`` and the tail are set by leakage alone and
  Newton wanders on them by millivolts at -40 C. More iterations, another gmin and ``rshunt``
  did not fix it. Fix: each block bench holds the comparator in reset (clock high), where every
  latch node is driven, and starts Newton from node sets near the bias, baseband and comparator
  levels (``benches/bias_start.inc`` and ``benches/baseband_start.inc``). A power-up transient
  of 100 us from 0 V, without the node sets, ends within 31 uV of each deck's operating point on
  every driven node at every corner (extracted, commit 5180de6, from a check script that is not
  kept), so the bias cell has no
  second state and needs no start-up circuit. The comparator bench's clock starts high and
  falls at the same instants as before. ``baseband_alone`` at slow_cold still takes gmin stepping
  at its sweep's start and at the crossing, with no transient fallback, because the
  comparator's tail and ``ptail`` in reset are still set by leakage. Every other log has no
  stepping note. The printed figures of ``signoff run signoff/core.toml`` on commits ddf7202
  and 5180de6 (extracted) moved by at most 0.07 dB (``baseband_alone`` gain at fast,
  18.056 to 18.126, where the old point had the comparator's input pair conducting at its
  metastable point).

CI over its CPU budget
  Seen: the review's clean-clone CI on commit 2733847 took 252.8 CPU minutes (user time), and a
  2-core machine cannot finish that inside CI's 120 minutes. The threshold mismatch run took
  45 minutes, the model bench 41, the wrong bench 40, the frame bench 35 and the detector bench
  25. Cause: each carrier run held more than its rows read, the frame and wrong benches kept a
  100 ps step limit through their silences, and ngspice ran those two benches, which hold the
  co-simulated correlator, at a truncation tolerance of 1 instead of 7. Fix:

  - The detector bench runs one -40 dBm burst at 868.3 MHz from 1 to 2 us, to 2.05 us, where it
    ran a -40 dBm and a -20 dBm burst at 868 MHz to 4.1 us and then the weak burst again at
    868.3 MHz. The 300 kHz offset still makes the carrier drift against the time grid through
    the window. ``tone_error_db`` and ``vdiff_offtone_mv`` are gone, because the bench now runs
    only the off-tone burst, and ``release_ns`` is read from the wrong bench's -20 dBm bits
    (carrier from 1 to 5 us, release timed from 5 us). ``detector_alone`` runs once at
    868.3 MHz in the same way.
  - The frame and wrong benches keep ngspice's truncation tolerance of 7 (``set xtrtol=7``),
    which ngspice drops to 1 for any deck with an XSPICE device such as the co-simulated
    correlator, and limit the step to 250 ps. At every corner the wrong bench then took 55,000 to
    57,600 points (CI run on commit 3f85c48, extracted) against 81,600 to 91,900 at a tolerance
    of 1 and a 1 ns limit (commit 1acdc85) and 144,668 at tt with the old 100 ps limit. Its ``rx`` edges moved by at most 0.8 ns, ``wake`` stayed 0, and
    ``release_to_vote_ns`` moved by at most 0.2 ns. ``release_ns`` reads 0.7 to 4.4 ns shorter
    than at a tolerance of 1. In the CI run on commit 3016761 (tolerance 1, 1 ns) the frame bench
    took 36.8 CPU minutes and the wrong bench 32.3.
  - The threshold bench's pull runs ten times faster for its first clock period, which puts the
    slow ramp nine periods (1.125 us) ahead. The lead is a whole number of periods, so every
    decision keeps its clock phase. All 120 samples of the row gave the same threshold within
    0.0001 mV, with 349,302 time points against 535,713 (whole row, extracted, commits ddf7202
    and 9cbca6f). A sample that decides before 1 us
    runs again in the same process without the lead.
  - The model's staircase takes eight levels (-65, -55, -45, -40, -35, -30, -25 and -15 dBm),
    10 dB apart where the detector follows its square law and 5 dB apart where the chain
    compresses, and the whole-chain run nine levels at 0.25 us steps with a 0.3 us release
    (-55 and -50 dBm below the row's range). At tt the model bench took 410 CPU s against 655 s
    back to back (extracted, commits ddf7202 and 34f7418), and the logic bench characterises with the same staircase. Steps of 0.2 us
    read the low levels 0.07 to 0.09 dB off and were not taken.

  The figures that moved to another bench or to another carrier frequency, old bench on commit
  ddf7202 (``detector_alone`` on commit 5180de6, with its node sets) and new bench in the
  clean-clone CI run on commit 3f85c48, all with the same cells (``spice/`` and ``layout/`` are unchanged between these commits),
  extracted:

  ===============================================  ======  ======  =========  ======
  figure                                           tt      slow    slow_cold  fast
  ===============================================  ======  ======  =========  ======
  ``release_ns``, detector bench, 1 us at -20 dBm  145.83  154.13  115.17     129.18
  ``release_ns``, wrong bench, 4 us at -20 dBm     142.14  150.63  114.05     125.92
  ``vdiff_mv``, detector bench at 868 MHz          43.463  26.044  51.923     55.837
  ``vdiff_offtone_mv``, same run at 868.3 MHz      43.444  26.032  51.885     55.792
  ``vdiff_mv``, new detector bench at 868.3 MHz    43.444  26.032  51.885     55.792
  ``detector_alone.vdiff_mv`` at 868 MHz           27.794  24.273  33.437     31.093
  ``detector_alone.vdiff_mv`` at 868.3 MHz         27.794  24.273  33.436     31.092
  ===============================================  ======  ======  =========  ======

  The clean-clone CI run on commit 3f85c48 then took 138.9 CPU minutes (user time) and 26.1
  minutes on 8 cores, with the frame bench 18.8, the wrong bench 17.8, the threshold row 27.9,
  the model bench 26.2 and the detector bench 6.5 CPU minutes. An earlier CI run on commit 3016761,
  with the other cuts but a truncation tolerance of 1 and a 1 ns limit, took 188.0 CPU minutes.

  The model's own figures moved by at most 0.02 dB (``transfer_error_db`` 0.0981, 0.1596, 0.2000
  and 0.0850 against 0.0995, 0.1435, 0.2021 and 0.0719 at tt, slow, slow_cold and fast), and
  ``spread_db`` (4.883) and the logic bench's failures (0) did not move.

Comparator flips in silence with a loose step
  Seen: with ngspice's truncation tolerance back at 7 and a 1 ns step limit, the wrong bench
  (the decks of the CI run on commit 3016761 run by hand, extracted) showed ``rx`` pulses in the silence after the carrier at three corners, from 0.8 ns (6.03 us
  at fast) to 69 ns (9.10 us at slow_cold). A tolerance of 3 still gave a 1.8 ns pulse at tt.
  The frame bench, whose clock is a pulse source, showed none. Cause, read from that difference
  and not tested alone: the wrong bench's clock is a behavioural source, which sets no
  breakpoints, so steps of up to 1 ns cross its edges and the latch decides on a distorted
  clock. Fix: both benches limit the step to 250 ps, where the
  wrong bench's ``rx`` edges matched the run at a tolerance of 1 within 0.8 ns at every corner.

Transfer plot expected the old chain levels
  Seen: ``doc/plots.py`` checked for 6 whole-chain levels while the model bench printed 11, and
  after the chain run was cut to 9 levels it would have stopped ``make plots``. Cause: the
  script held its own count of the chain's levels. Fix: it takes the levels from
  ``model/agreement.py``.

Crossing configuration named its offset bench twice
  Seen: ``make crossings`` on the drawn chain stopped every run with ``SIGNOFF ERROR: bench
  'offset' needs a name of its own``, and ``make threshold-corners`` would have stopped the same
  way at its two crossings. Cause: when ``make threshold-corners`` was added, a second
  ``offset`` bench was written into ``corners/crossings.toml`` for the threshold row, beside the
  one that ``make crossings`` already ran, and neither target was run before it landed. Fix: one
  ``offset`` bench, which ``make crossings`` runs with no samples and ``make threshold-corners``
  with 30.
