Corner crossings
================

The four locked corners pair slow transistors with slow passives and fast with fast. The ranges of
the specification also allow the crossings below, so each block's shortest bench was run once at
each of them with ``make crossings``. The configuration ``corners/crossings.toml`` holds these
corners and lies outside ``signoff/``, so CI does not run it. Every bench ran with nominal devices
(no mismatch), with lna and detector from their extracted layout and the other cells schematic,
on commit b0292ae.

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
``gain_db``                        >= 10     14.49       11.82             12.18             14.60
lna current, uA                              345         431               407               382
detector ``vdiff_mv``              >= 12     48.57       23.31             26.77             57.31
detector ``ripple_mv``                       0.92        0.91              0.98              1.07
detector ``release_ns``                      108         145               155               134
detector ``tone_error_db``                   0.008       0.007             0.005             0.011
``threshold_mv``, nominal                    6.63        5.43              5.33              6.77
``pair_vds_mv``                              351         212               282               315
``idd_ma``                                   0.658       0.881             0.840             0.737
=================================  ========  ==========  ================  ================  ==================

No block stops working or misses a row at any crossing, so no crossing was added to the sign-off
corners. The lna gain is the closest, 1.82 dB above its limit with fast transistors hot at low
supply. The first baseband pair keeps 212 mV of drain-source voltage there, against about 180 mV
for 4 UT plus 50 mV at 105 C. The threshold row is judged at typical process only; the nominal
figures above show how far process alone moves it. The supply current has its limit at tt only.

An earlier run on commit c1cc06e, with the schematic core, the first comparator and the first
bias cell, also met every row at every crossing (gain 11.68 dB at ff_hot_low, pair Vds 222 mV).
