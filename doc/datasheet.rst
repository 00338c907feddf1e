Lithe-Wake datasheet
====================

Lithe-Wake is an 868 MHz on-off-keyed wake-up receiver hard macro for a low-power
microcontroller, built in IHP SG13G2 with sg13_lv MOS devices, rppd resistors and cap_cmim
capacitors. It listens for a frame of one start bit and an 8-bit address at 1 Mb/s and asserts
``wake`` when the address matches the one on its ``address`` pins. It wakes at -40 dBm from a
50 ohm source from 1.08 to 1.32 V and -40 to 105 C, and draws 0.79 mA at 1.2 V (extracted cells at tt, in the run named under Results).

A matched replica peak detector sets it apart from the usual envelope-detector receiver. The
replica has no RF input and takes its gate from the buffer output through an rppd and cap_cmim
lowpass, so the signal and replica detectors share one DC level over supply and temperature. The
comparator slices their difference against a fixed threshold of 6 mV, which therefore does not
drift with the detector's own level.

Operation
---------

The input passes through an off-chip L-match (inductor Q 15 with a 2 pF DC block) into a CS-CG
cascode amplifier with an rppd load. An NMOS source follower drives the signal detector, whose
hold node falls with the carrier's amplitude. The replica detector's hold node stays at the
common DC level. A weak-inversion NMOS pair with rppd loads amplifies ``rep - sig``, and a
mirrored current into one load sets the slicing threshold. A StrongARM comparator decides at each
falling edge of ``clk`` and gives ``rx``. The correlator samples ``rx`` at each rising edge,
eight samples to a bit.

.. code-block:: text

   rf_in -[L-match]-> lna -> buffer -> detector =sig,rep=> baseband => comparator -rx-> correlator -> wake
                       ^       ^          ^                   ^            ^ clk  ^ ready ^ clk rst_n address clear en
   iref -> bias -------+-------+----------+-------------------+                   +-------+
   en ---> bias, lna, buffer, detector, baseband

The correlator takes its first 1 sample as sample 0 and accepts the start bit when ``rx`` is 1 at
two or three of samples 3, 4 and 5, so a burst that holds ``rx`` high for fewer than two of those
three samples does not start a frame. A longer burst starts one, even if it is shorter than a bit,
and a frame that begins in the next nine bit periods, while the correlator frames the burst, is
missed. After the start bit it votes each bit from the three samples around its centre, compares
the eight bits with ``address`` and sets ``wake`` on a match. It looks for the next start bit once
three 0 samples have followed the last vote.

No block needs a start-up or stability proof. Every current in the macro is a copy of ``iref``
through mirrors, and the Widlar source that makes the PTAT current is fed from one of those
copies, so no branch biases itself and there is no state with no current to escape from. Every
amplifier is open loop (the cascode lna, the source follower, the detectors, the two baseband
stages) and the comparator is clocked, so there is no loop to compensate. A power-up
transient of the ``bias_alone`` deck of ``signoff/core.toml`` (extracted cells, commit 8ff0791),
with vdd, ``iref`` and the clock ramped from 0 over 10 us, no node sets and no operating point
first, ended at 100 us on the operating point, to the seven printed digits, on 18 bias nodes and
the five block currents at each of the four corners (a check deck that is not kept).

Pins
----

======================  =========  ==========================================================
pin                     direction  use
======================  =========  ==========================================================
rf_in                   in         RF input from the off-chip L-match
iref                    in         10 uA reference current, sunk to vss
clk                     in         8 MHz clock
rst_n                   in         asynchronous reset, active low
address[7:0]            in         wake-up address, sent MSB first
clear                   in         clears ``wake``
en                      in         1 to listen, 0 to sleep
wake                    out        asserted after a frame with the address, held until
                                   ``clear`` or reset
rx                      out        sliced bit stream, for test
vdd, vss                supply     1.08 to 1.32 V
======================  =========  ==========================================================

Driving the macro
-----------------

Clock
  Drive ``clk`` at 8 MHz with a 50 % duty cycle. The comparator decides on the falling edge and
  the correlator samples on the rising edge. The benches drive it through 1 kohm with 2 ns
  edges. Keep the clock within 2 % of 8 MHz: the transistor frame bench at tt woke with a period
  of 127.5 ns, 2 % slow (``signoff sim signoff/lithe_wake.toml frame --corner tt --at
  clock_period=127.5n`` on commit 7170b0c, every cell extracted), and the model woke with the
  clock 5 % fast and 5 % slow at every corner (``model`` bench in the run named under Results),
  which leaves room for the model's own error.

Reference current
  Sink 10 uA from ``iref`` into vss. The pin sits at 0.66 V at tt, 0.68 V at slow, 0.78 V at
  slow_cold and 0.62 V at fast (the reference diode under its cascode), so your source needs
  that compliance below vdd. Every constant bias current in the macro is a copy of it, so its
  accuracy sets the supply current and the lna gain; the baseband's PTAT part comes from the
  macro's own Widlar source. Keep ``iref`` within 10 % of 10 uA. The threshold row needs that:
  with ``iref`` 10 % low at fast process the threshold's mean minus three sigma is 2.38 mV, and
  10 % high at slow process its mean plus three sigma is 9.19 mV, against 2 and 10 mV
  (``make threshold-corners``, ``doc/crossings.rst``). The supply current grows with ``iref``;
  at 10 % high it would come to about 0.87 mA against the 0.9 mA limit if it grew in
  proportion, which was estimated and not run.

Reset
  Hold ``rst_n`` low for at least one ``clk`` period with the clock running or stopped. It
  clears the correlator at once and is released through two flops. Every input may be unknown
  while ``rst_n`` is low.

Clear
  Raise ``clear`` to drop ``wake``, and hold it high until ``wake`` falls, which takes at most
  three ``clk`` periods. ``clear`` may come from a clock unrelated to ``clk``, because it passes
  through two flops, but a pulse shorter than one ``clk`` period can be missed.

Frame
  A frame is 1 us without carrier (the settle), one start bit with carrier, and the eight address
  bits, MSB first, at 1 Mb/s, carrier on for a 1. ``wake`` rises between 9.5 and 10.5 us after
  the settle begins. Frames may follow each other 1 us apart. If you release reset inside such
  a train, the correlator can frame the train from a 1 bit of the address and will wake only at
  the first frame after 10 us of silence.

Modes
-----

Enable
~~~~~~

The receiver listens while ``en`` is high and sleeps while it is low. In sleep a series switch
opens every analog branch, the lna's cascode gate is pulled to vss and its bias resistor is cut
at vdd, and each mirror gate is cut from its diode's drain, so it keeps its charge. The sources
of every mirror stay on their rails, so a held gate keeps its voltage. You may turn ``iref`` off
with ``en``, as the benches do. The comparator is held in its reset phase with ``rx`` at 0, and
the correlator stays idle. ``wake`` is kept through sleep until ``clear``, which works in sleep
too.

``en`` reaches the correlator through two flops, and their output ``ready`` releases the
comparator, so the first decision after ``en`` rises falls on a falling clock edge 1.5 to 2.5
clock periods later, once the front end has settled from the lna's turn-on. A frame's 1 us
settle may start at ``en``'s rise, and ``en`` may change at any time against ``clk``.

.. code-block:: text

   en      ____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   clk     _/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_
   ready   _________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   rx      ___________x___x___x___x___x___x___x___x___x___x_  decisions, 0 before
   carrier ____________________________________/~~~~~~~~~~~~  start bit, 1 us after en

The enable bench of ``signoff/lithe_wake.toml`` gave these figures in the CI run on commit
70a6352 (every cell extracted). It sleeps for 5 us with ``iref`` off, raises ``en`` 30 ns ahead of
a rising clock edge and runs 3 us with no carrier. The ready time is the later of the times at
which ``rep - sig`` last leaves 0.5 mV of its final value and the net threshold current's mean
over a clock period last leaves 5 % of its own. The sleep current is the mean over the last
microsecond of sleep, read from the transient once it has settled, with ``iref`` off and the
clock running. The charges and currents include the ``iref`` source. The 105 C column is
printed only, against the typical corner's 1 uA.

======================================  ========  ========  =========  ========  ===========
figure                                  tt        slow      slow_cold  fast      fast, 105 C
======================================  ========  ========  =========  ========  ===========
ready time, us                          0.404     0.518     0.500      0.207     0.324
rep - sig within 0.5 mV, us             0.404     0.518     0.500      0.207     0.324
net threshold current within 5 %, us    0.000     0.000     0.125      0.000     0.125
net threshold current, uA               0.429     0.401     0.473      0.455     0.365
ready after en, ns                      157       157       157        157       157
decisions at 1, first 3 us              0         0         0          0         0
sleep current, uA                       0.137     0.135     0.086      0.224     1.430
on current, mA                          0.784     0.754     0.660      0.807     0.968
charge of the first 3 us, nC            2.335     2.240     1.947      2.407     2.887
charge of en falling, pC                1.84      2.31      2.06       1.64      3.16
40 us in each 1 ms, uA                  31.5      30.3      26.5       32.5      40.1
======================================  ========  ========  =========  ========  ===========

.. image:: enable.png

The plot shows ``en``, ``ready``, ``rx``, ``rep - sig`` and the net threshold current at tt
(the enable bench in the run named above). ``rep - sig`` swings by up to 200 mV for about 80 ns
while the lna's output falls through the buffer's coupling, and no decision is made then.

.. image:: listen_current.png

The average supply current falls with the listening period, one 40 us window in each, from the
enable bench's figures at each corner: the charge over the first 3 us after ``en`` rises, the
on current for the rest of the window, the charge of ``en``'s fall and the sleep current. The
``iref`` source is counted. The correlator's current is not (see Limitations).

The figures hold after the benches' 5 us of sleep. A held gate loses charge only through the
leakage of its hold switch's diffusion, which no run over a longer sleep has measured, so the
ready time after a sleep of more than 5 us is not shown here. After power-up the held gates
start empty: in a check deck that is not kept (the enable bench at tt with vdd ramped from 0
over 1 us and ``en`` low until 5.22 us, the cells of commit d850dd2 extracted), ``rep - sig``
settled within 0.5 mV 1.04 us after the first ``en`` and one decision was 1. The correlator
does not start a frame on a lone 1, but the first window after power-up should be 2 us long.

Levels
------

Operating points of the whole front end with no carrier, from the ``gain`` bench's operating
point in the whole ``signoff run signoff/lithe_wake.toml`` inside ``.ci/run`` on a clean clone of commit 8ff0791 (2026-12-24), every cell from its extracted layout.

==================================  =====  =====  =========  =====
level, mV                           tt     slow   slow_cold  fast
==================================  =====  =====  =========  =====
iref pin                            656    681    778        624
lna output                          586    435    490        747
buffer output                       641    523    465        765
detector output (``sig``)           955    815    872        1078
vdd minus detector output           245    265    208        242
first baseband pair Vds             278    234    331        321
comparator input common mode        992    837    901        1142
lna current, uA                     393    369    344        413
==================================  =====  =====  =========  =====

The lna output needs about 0.25 V plus the carrier swing, the buffer output the carrier peak
plus the sink's saturation, and the detector headroom the detector source's saturation. The
first baseband pair needs about 4 UT plus 50 mV of drain-source voltage.

Bias
----

The bias cell takes ``iref`` into two 4 by 8 um NMOS units in strong inversion under a cascode
diode, and copies it with the same unit into the PMOS mirror and the detector sink, both
cascoded. Only the Widlar pair that makes the baseband's PTAT current runs in weak inversion.
Copies from the extracted cell alone (``bias_alone`` bench of ``signoff/core.toml`` in the same
CI run), each against its design ratio to its own reference branch:

==================================  ======  ======  =========  ======
figure                              tt      slow    slow_cold  fast
==================================  ======  ======  =========  ======
lna reference, uA (design 10.8)     10.81   11.10   9.81       10.54
buffer reference, uA                9.67    10.34   7.83       9.06
detector sink, uA (1/6 of iref)     1.646   1.651   1.638      1.643
baseband tail, uA                   4.83    5.15    3.92       4.53
threshold current, uA (design 3)    3.004   2.996   2.974      3.010
Widlar PTAT current, uA             9.65    10.37   7.88       8.99
worst copy error, %                 1.27    0.91    1.71       1.45
reference diode Vgs, mV             433     472     466        397
detector sink drain, mV             744     614     557        892
constant branch drain, mV           639     491     466        802
==================================  ======  ======  =========  ======

The buffer reference and the baseband tail hold a PTAT part, so they follow the Widlar current;
their errors are against their own mixes. The worst copy is the detector sink, 1 to 2 % low
from the body effect of its three-unit stack. Each branch passes an enable switch: NMOS below
each cascode and at the Widlar and threshold outputs, PMOS at the lna, buffer and baseband
outputs, whose ports sit up to 0.61 V. The cell is 125.6 by 44.4 um (5,576 um2 in the area
figure of ``signoff/core.toml`` in the CI run on 109a578) with 51 MOS devices, 6 of them dummies.

Results
-------

Each row is judged at every corner by ``signoff run signoff/lithe_wake.toml``. The figures come
from the whole ``signoff run signoff/lithe_wake.toml`` inside ``.ci/run`` on a clean clone of
commit 70a6352 (2026-12-24, every cell with its enable switches drawn), which ended SIGNOFF
PASS. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V,
105 C), slow_cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C), with the kit's matching
resistor, capacitor and bipolar corners.

================================================  ===========  ============  =====  =========  =====  =========
row                                               limit        tt            slow   slow_cold  fast   from
================================================  ===========  ============  =====  =========  =====  =========
wake at -40 dBm, frame 0xF5 (``frame.wake``)      1            1             1      1          1      extracted
no wake, 0xE0 sent to 0xF0 at -20 dBm             0            0             0      0          0      extracted
gain, amplifier gate to detector input, dB        at least 10  13.54         12.63  14.64      14.02  extracted
detector output at -40 dBm, mV                    at least 12  43.90         27.70  51.12      54.56  extracted
threshold, mean -/+ 3 sigma, typical process, mV  2 to 10      3.68 to 8.21                           extracted
supply current, mA                                at most 0.9  0.784                                  extracted
model transfer error, -45 to -20 dBm, dB          at most 1    0.088         0.163  0.188      0.085  model
wake at -45 dBm, model (stretch)                  1            1             1      1          1      model
sensitivity spread at tt, dB                      at most 6    4.88                                   model
correlator testbench failures                     0            0                                      model
unknown outputs after reset                       0            0                                      Icarus
setup slack at slow and fast, ns                  at least 0   40.98                                  flow
hold slack at slow and fast, ns                   at least 0   0.129                                  flow
routing violations                                0            0                                      flow
wake with the settle from en's rise (project)     1            1             1      1          1      extracted
decisions at 1 in 3 us from en's rise (project)   0            0             0      0          0      extracted
ready time, us (project)                          at most 1    0.404         0.518  0.500      0.207  extracted
sleep current, uA (project)                       at most 1    0.137         0.135  0.086      0.224  extracted
40 us window in each 1 ms, uA (project)           at most 40   31.5                                   extracted
================================================  ===========  ============  =====  =========  =====  =========

"Extracted" means that all six analog cells were simulated from their extracted layout
(capacitance only), with the routes between cells estimated in ``spice/frontend.spice``. The
worst margins are the hold slack (0.129 ns at the fast corner), the supply current (0.116 mA),
the threshold at -40 C and 1.32 V (1.68 mV above its lower limit, and 1.79 mV below the upper
one at 105 C and 1.08 V), the gain at slow (2.63 dB), the detector output at slow (15.70 mV) and
the model's transfer error at slow_cold (0.81 dB). The project's own rows are not in the
specification: the ready time leaves 0.48 us at slow, the sleep current 0.86 uA at tt and the
listening current 8.5 uA. The sleep current at 105 C with fast transistors, printed only, was
1.43 uA.

The detector figure is ``rep - sig`` averaged over the last 0.4 us of a 1 us burst at -40 dBm,
less its level before, integrated at ngspice's default tolerance, which read it 4 % low against
a tolerance of 1e-4 at tt (design notes). The same bench repeats the burst 300 kHz off the carrier, and the two
agreed within 0.006 dB at every corner. That comparison was made on
commit 9f436c3 with lna and detector drawn; since commit 3f85c48 the bench runs only the burst
300 kHz off the carrier. In the run named above the carrier ripple at the baseband input was
0.59 to 1.24 mV peak to peak (median per carrier period). The release after -20 dBm is read from
the wrong bench's bits: ``rep - sig`` fell back within 6 mV of its rest level 146.6, 166.3,
117.8 and 132.1 ns after the last bit (tt, slow, slow_cold, fast), and ``rx`` fell 271.5 to
294.0 ns after the carrier.

The slicing threshold is referred to ``rep - sig`` and judged as the mean minus and plus three
sigma of 30 mismatch samples at typical process (same run, every cell extracted):

================  =======  ========  ==================  ==================
point             mean     sigma     mean - 3 sigma      mean + 3 sigma
================  =======  ========  ==================  ==================
-40 C, 1.08 V     5.85     0.71      3.72                7.98
-40 C, 1.32 V     5.84     0.72      3.68                7.99
105 C, 1.08 V     6.02     0.73      3.82                8.21
105 C, 1.32 V     6.01     0.72      3.85                8.17
================  =======  ========  ==================  ==================

All values are in mV, against the specification's 2 to 10 mV.

Model
-----

``model/frontend.sv`` is a real-number SystemVerilog model of the front end for Icarus Verilog.
Its ports are ``rf_dbm`` (available source power while the carrier is on), ``carrier``, ``clk``,
``ready`` (rx is held at 0 while it is low, and the chain is taken as settled once it is high)
and ``rx``. It reads its parameters from a table that ``model/characterise.py`` writes for each
corner from transistor runs of the chain, a staircase of eight levels from -65 to -15 dBm (10 dB
apart up to -45 dBm and 5 dB apart above, where the chain compresses) and one threshold run, so
no parameter is typed in.

===============================  ============================================================
stage                            equation
===============================  ============================================================
source                           EMF amplitude e = sqrt(8 R P), R = 50 ohm
L-match, lna and buffer          A = g e / (1 + (g e / A_sat)^(2k))^(1/(2k))
detector, steady                 v = s ln I0(A / s)
detector, attack and release     exp(v / s) relaxes toward I0(A / s), or toward 1 with no
                                 carrier, with its attack or release time constant
output lowpass                   first order
baseband                         L tanh(G (v - v_th) / L), then first order
comparator                       rx is 1 when the baseband output is above 0 at a falling edge
===============================  ============================================================

Model against transistors in the ``model`` bench (same run, every cell extracted), model minus
transistors in dB. The whole-chain transistor run is at levels between the eight of the
characterisation (-65, -55, -45, -40, -35, -30, -25 and -15 dBm) except -55 and -45 dBm, which
lie on them. The row judges -45 to -20 dBm; -55 and -50 dBm are given as figures.

==========  =======  =======  =========  =======
level       tt       slow     slow_cold  fast
==========  =======  =======  =========  =======
-55 dBm     -0.012   -0.050   -0.002     -0.004
-50 dBm     -0.025   -0.075   -0.090     -0.025
-45 dBm     -0.039   -0.117   -0.145     +0.030
-42.5 dBm   -0.060   -0.163   -0.117     +0.075
-37.5 dBm   -0.036   -0.005   +0.123     -0.064
-32.5 dBm   +0.087   +0.123   +0.110     +0.009
-27.5 dBm   -0.064   -0.064   -0.188     +0.085
-22.5 dBm   -0.059   -0.110   -0.068     -0.060
-20 dBm     -0.012   -0.056   +0.032     -0.066
threshold   5.70     6.36     6.25       5.06
release     150/159  130/168  110/119    125/142
==========  =======  =======  =========  =======

The threshold row is in mV. The release row gives, in ns, the time for ``rep - sig`` to fall
back after a -20 dBm bit, model and transistors. The lowest characterised level is -65 dBm at
every corner, more than 10 dB below each sensitivity. The model woke with the clock 5 % fast and
5 % slow at every corner. The ``spread`` bench gave these sensitivities at typical process, in
dBm:

========  =======  =======  =======
temp      1.08 V   1.2 V    1.32 V
========  =======  =======  =======
-40 C     -50.94   -51.52   -52.11
27 C      -49.38   -49.96   -50.55
105 C     -47.23   -48.01   -48.59
========  =======  =======  =======

The spread is 4.88 dB, against the specification's 6 dB. Supply moves the sensitivity by 1.2 to
1.4 dB and temperature by 3.5 to 3.7 dB.

Correlator layout
-----------------

``flow/run`` takes ``rtl/correlator.sv`` through the stock OpenROAD flow for ihp-sg13g2 and times
the routed layout at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners,
with every cell and net delay derated by 5 %, early and late.

====================================  =======  =======
figure (routed layout, 5 % derate)    slow     fast
====================================  =======  =======
setup slack, ns                       40.95    41.75
hold slack, ns                        0.383    0.129
====================================  =======  =======

Detailed routing left 0 DRC violations and the antenna check 0 nets. The die is 12727 um2, with
a core of 5842 um2 inside the platform's power-ring margin, since the correlator gained the two
flops that synchronise ``en`` and the output ``ready``. The flow's ``report_power`` at the slow
corner, with OpenSTA's default input activity, gives 0.0176 mW (same run).

Corner crossings and robustness
-------------------------------

Each block's shortest bench was run once at the crossings of the ranges (slow and cold, fast and
hot at low supply, and transistors against passives the other way), with ``make crossings`` on
commit 5753e26 (every cell extracted, no mismatch). Every row held at every crossing. The
closest were the gain, 11.83 dB with fast transistors hot at 1.08 V, and the first pair's
drain-source voltage, 194 mV at the same crossing. ``make threshold-corners`` ran the threshold
with mismatch at slow, fast, the two crossings of process and passives and ``iref`` +/-10 %;
every case held, the closest 2.38 mV (fast, ``iref`` 10 % low). ``doc/crossings.rst`` has both
tables.

Two make targets outside CI run the whole front end on transistors at tt, each run once to its
end:

- ``make ripple`` (every cell extracted) puts a 30 mV peak tone at 30, 100 and 500 MHz in series with the bench supply, which reaches vdd
  through 1 ohm and 1 nH with no decoupling capacitor. With no carrier ``rx`` made 0 of its 76
  decisions 1 at each frequency, and ``rep - sig`` rose by at most 1.28 mV (at 30 MHz). With
  frame 0xF5 at -40 dBm, ``wake`` rose at each frequency.
- ``make wrong-all`` (every cell extracted, clock phased on the start bit as in the wrong bench)
  sends each of the eight one-bit-wrong frames of 0xF5 at -20 dBm to a receiver set to 0xF5.
  None woke it.

``doc/robustness.rst`` has the figures of each run and the commit that made it (``make ripple``
on 4d2a8b4, ``make wrong-all`` on 7170b0c).

Current ratings
---------------

The lna and buffer carry the macro's large currents. The table gives the worst current on each
path against the ratings of the PDK: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal4 and 0.4 mA
a via cut (technology LEF), 0.3 mA a contact and 1.2 mA/um on rppd (process specification,
sections 2.15 and 2.8). Currents are from the extracted ``lna_alone`` and ``buffer_alone``
benches of ``signoff/core.toml`` on commit a8158d5: the lna takes 396, 374, 346 and 414 uA and
the buffer 308, 303, 236 and 309 uA at tt, slow, slow_cold and fast. With the redrawn bias, in
the CI run named under Results, the same benches gave 393, 369, 344 and 413 uA for the lna and
308, 299, 237 and 312 uA for the buffer, which moves no share in the table by more than 1 %. The
buffer's direct path stays on Metal1 and changes no layer.

=========================================================  ========  =========  =======
path (fast, the worst corner)                              current   rating     share
=========================================================  ========  =========  =======
lna CG drain strips and middle source strip, 0.29 um       0.714     1 mA/um    71 %
lna CG end source strips, 0.16 um                          0.647     1 mA/um    65 %
lna output pad beside the via stack, Metal1 0.3 um         0.431     1 mA/um    43 %
lna CG drain bar, Metal1 0.6 um                            0.345     1 mA/um    35 %
lna CS drain and inner source strips, 0.16 um              0.324     1 mA/um    32 %
lna Metal3 link over the ring, 0.7 um                      0.592     2 mA/um    30 %
lna supply rail, Metal1 1.4 um                             0.296     1 mA/um    30 %
lna Via1 and Via2, 2 by 2 at each hop, a cut               0.104     0.4 mA     26 %
lna load rppd, 2 um wide                                   0.207     1.2 mA/um  17 %
lna CG contacts, a contact                                 0.015     0.3 mA     5 %
buffer sink drain and inner source strips, 0.16 um         0.644     1 mA/um    64 %
buffer output bar, Metal1 0.6 um                           0.515     1 mA/um    52 %
buffer follower drain and inner source strips, 0.16 um     0.483     1 mA/um    48 %
buffer supply rail, Metal1 1.4 um                          0.221     1 mA/um    22 %
=========================================================  ========  =========  =======

Currents a um are in mA/um, the others in mA. The lna current is the supply current of its
cell, which holds the 4 to 6 uA of its cascode bias too.

Curves
------

.. image:: detector_transfer.png

Detector output ``rep - sig`` against input power at each corner: the model (lines), the
characterisation staircase (dots) and the separate whole-chain transistor run (circles), from the
``model`` bench in the whole ``signoff run signoff/lithe_wake.toml`` inside ``.ci/run`` on a
clean clone of commit 8ff0791 (2026-12-24), every cell extracted.

.. image:: sensitivity.png

Model sensitivity over the spread grid at typical process, from the ``spread`` bench in the same
run.

.. image:: threshold.png

Slicing threshold of each of the 30 mismatch samples at the four supply and temperature points,
with the mean and three sigma, from the ``offset`` bench in the same run.

.. image:: bias_layout.png

.. image:: lna_layout.png

.. image:: buffer_layout.png

.. image:: detector_layout.png

.. image:: baseband_layout.png

.. image:: comparator_layout.png

The six drawn cells (bias, lna, buffer, detector, baseband and comparator), from
``make pictures`` on commit 8ff0791; the bias and comparator pictures from commit 109a578, with
their substrate ties.

The plots are written by ``doc/plots.py`` from the run folder of a ``signoff run``
(``make plots``).

Limitations
-----------

The correlator's supply current is not in the supply-current, sleep-current or listening
figures, because the co-simulated logic draws none. The flow's power report in the run named
under Results gives 0.0176 mW at the slow corner with OpenSTA's default activity, about 16 uA at
1.08 V; its leakage while ``en`` is low was not reported on its own. The clock keeps running in
sleep, and the comparator's first clock stage keeps switching, which is inside the sleep
current. ngspice's devices are silent in transient, so no figure
here includes noise. The supply-current row is judged at tt only, as the specification sets it.

Every cell is simulated from its extracted layout with capacitance only; wire resistance is
counted by hand where it matters (the lna gate, 8.3 ohm), and the routes between cells are
estimates in ``spice/frontend.spice`` until the macro is drawn. The mismatch runs vary the
devices of the detector, baseband and comparator that set the threshold; no run varies the
lna's or buffer's devices, so the gain has no mismatch figure.
