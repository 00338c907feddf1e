Corner crossings
================

The four locked corners pair slow transistors with slow passives and fast with fast. The ranges of
the specification also allow the crossings below, so each block's shortest bench was run once at
each of them with ``make crossings``. The configuration ``corners/crossings.toml`` holds these
corners and lies outside ``signoff/``, so CI does not run it. Every bench ran with nominal devices
(no mismatch), with all six cells from their extracted layout (capacitance only), on commit
5753e26 (2026-12-24).

========================  =======  ====  ======  ==========  ==========
crossing                  process  vdd   temp    res, cap    name
========================  =======  ====  ======  ==========  ==========
slow and cold             ss       1.08  -40 C   wcs         ss_cold
fast and hot, low supply  ff       1.08  105 C   bcs         ff_hot_low
slow MOS, fast passives   ss       1.08  105 C   bcs         ss_fast_passives
fast MOS, slow passives   ff       1.32  -40 C   wcs         ff_slow_passives
========================  =======  ====  ======  ==========  ==========

Results
-------

=================================  ========  ==========  ================  ================  ==================
figure                             limit     ss_cold     ff_hot_low        ss_fast_passives  ff_slow_passives
=================================  ========  ==========  ================  ================  ==================
frame ``wake``                     1         1           1                 1                 1
``gain_db``                        >= 10     14.64       11.83             12.14             14.77
lna current, uA                              344         427               403               381
detector ``vdiff_mv``              >= 12     53.14       25.24             28.40             64.49
detector ``ripple_mv``                       0.83        0.81              0.87              0.96
detector ``kick_mv``                         1.10        0.90              0.90              1.27
``threshold_mv``, nominal                    6.41        4.98              5.37              6.33
``pair_vds_mv``                              331         194               260               299
``idd_ma``                                   0.658       0.877             0.832             0.738
=================================  ========  ==========  ================  ================  ==================

No block stops working or misses a row at any crossing, so no crossing was added to the sign-off
corners. The lna gain is the closest, 1.83 dB above its limit with fast transistors hot at low
supply. The first baseband pair keeps 194 mV of drain-source voltage there, against about 180 mV
for 4 UT plus 50 mV at 105 C, 18 mV less than on the chain with only lna and detector drawn. The
threshold row is judged at typical process only; the nominal figures above show how far process
alone moves it, and the next section gives it with mismatch. The supply current has its limit
at tt only. ``make crossings`` ran one simulation at a time (``JOBS=1``).

An earlier run on commit b0292ae, with lna and detector drawn and the other cells schematic, also
met every row at every crossing (gain 11.82 dB and pair Vds 212 mV at ff_hot_low).
A run before that, on commit c1cc06e, with the schematic core, the first comparator and the first
bias cell, also met every row at every crossing (gain 11.68 dB at ff_hot_low, pair Vds 222 mV).

Threshold over process and reference current
--------------------------------------------

The specification judges the threshold at typical process. ``make threshold-corners`` runs the
same 30-sample mismatch bench at slow and fast process at the four supply and temperature
points, at the two crossings that mix process and passives (each at its own supply and
temperature), with ``iref`` 10 % low and high at tt, and with ``iref`` 10 % low at fast and 10 %
high at slow, where each moves the threshold furthest. The figures come from
``corners/run_threshold`` on commit 5753e26 (2026-12-24), every cell extracted, three
simulations at a time; the last two cases ran by hand with the same ``signoff sim`` command
before they were added to the script. No sample failed to run. These runs, and the ``offset``
and ``gain`` crossing runs above, put 10 fF on each comparator input, before the benches took the two route estimates
of ``spice/frontend.spice`` (0.3 and 3.7 fF; design notes, "Comparator input routes reached only
the frame benches"). All values are in mV, against
the specification's 2 to 10 mV.

================  =============  ====  =====  ==============  ==============
case              point          mean  sigma  mean - 3 sigma  mean + 3 sigma
================  =============  ====  =====  ==============  ==============
slow              -40 C, 1.08 V  6.30  0.66   4.33            8.26
slow              -40 C, 1.32 V  6.29  0.66   4.32            8.26
slow              105 C, 1.08 V  6.61  0.70   4.50            8.72
slow              105 C, 1.32 V  6.57  0.70   4.47            8.67
fast              -40 C, 1.08 V  5.03  0.68   2.98            7.07
fast              -40 C, 1.32 V  5.02  0.68   2.99            7.05
fast              105 C, 1.08 V  5.04  0.72   2.89            7.19
fast              105 C, 1.32 V  5.02  0.72   2.88            7.17
ss_fast_passives  105 C, 1.08 V  5.26  0.69   3.18            7.34
ff_slow_passives  -40 C, 1.32 V  6.12  0.64   4.20            8.04
tt, iref 9 uA     -40 C, 1.08 V  5.21  0.66   3.23            7.19
tt, iref 9 uA     -40 C, 1.32 V  5.20  0.64   3.28            7.11
tt, iref 9 uA     105 C, 1.08 V  5.29  0.69   3.22            7.36
tt, iref 9 uA     105 C, 1.32 V  5.26  0.67   3.26            7.26
tt, iref 11 uA    -40 C, 1.08 V  6.14  0.66   4.15            8.12
tt, iref 11 uA    -40 C, 1.32 V  6.11  0.66   4.13            8.08
tt, iref 11 uA    105 C, 1.08 V  6.37  0.67   4.37            8.37
tt, iref 11 uA    105 C, 1.32 V  6.34  0.67   4.32            8.36
fast, iref 9 uA   -40 C, 1.08 V  4.54  0.66   2.55            6.53
fast, iref 9 uA   -40 C, 1.32 V  4.56  0.66   2.58            6.54
fast, iref 9 uA   105 C, 1.08 V  4.52  0.70   2.41            6.63
fast, iref 9 uA   105 C, 1.32 V  4.49  0.70   2.38            6.60
slow, iref 11 uA  -40 C, 1.08 V  6.82  0.63   4.94            8.70
slow, iref 11 uA  -40 C, 1.32 V  6.81  0.64   4.88            8.74
slow, iref 11 uA  105 C, 1.08 V  7.13  0.68   5.08            9.19
slow, iref 11 uA  105 C, 1.32 V  7.11  0.68   5.06            9.15
================  =============  ====  =====  ==============  ==============

Every case keeps mean minus and plus three sigma inside 2 to 10 mV. The closest are fast process
with ``iref`` 10 % low, 2.38 mV at 105 C and 1.32 V (0.38 mV inside), and slow process with
``iref`` 10 % high, 9.19 mV at 105 C and 1.08 V (0.81 mV inside). Process moves the mean from
about 5.0 mV (fast) to 6.6 mV (slow) and ``iref`` by about 0.45 mV for each 10 %, because the
threshold current is a constant copy of ``iref`` while the pair's tail is PTAT from the macro's
own Widlar source. The sigma, 0.63 to 0.72 mV, hardly moves.
