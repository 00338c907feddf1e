Lithe-Wake detector output for a fixed carrier at its input
.include $ROOT/spice/bias.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/baseband.spice
.include $ROOT/spice/comparator.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref ib_lna ib_buf ib_det ib_bb ib_th vdd vdd 0 bias

* buffer with its input at rest behind the lna load, so the detector sees its level and impedance
rlna vdd lna_out 1.6k
xbuf lna_out buf_out ib_buf vdd vdd 0 buffer

* carrier in series with the buffer output from 1 us: 91.7 mV peak is what -40 dBm gives
* at the detector input at slow, the weakest corner (schematic chain)
* 300 kHz off 868 MHz, so that the carrier drifts against the time grid through the window and
* the figure cannot be a sample of the ripple at one phase
vcarrier det_in buf_out dc 0 sin(0 91.7m 868.3e6 1u)

* detector loaded by the baseband stage and the comparator
xdet det_in sig rep ib_det vdd vdd 0 detector
xbb rep sig bb_p bb_n ib_bb ib_th vdd vdd 0 baseband
xcmp bb_p bb_n clk rx vdd vdd 0 comparator

* Hold the comparator in reset. With its clock low the decided latch leaves di1, di2, pi1, pi2
* and the tail set by leakage alone, and Newton wanders on them by millivolts at slow and
* slow_cold, so the operating point falls back to a transient one.
vclock clk 0 {vdd}

* start the bias cell near its levels
.include $ROOT/benches/bias_start.inc

* start the baseband and the comparator in reset with rx low
.include $ROOT/benches/baseband_start.inc
.nodeset v(bb_p)={vdd-0.25} v(bb_n)={vdd-0.17}

* Integrate with the trapezoidal rule, because gear damps the carrier in the Q 15 match and
* lowers the detector output by about 0.8 dB at this step (design notes). ngspice's default
* tolerance, as in the chain's detector bench, halves the run.
.option method=trap reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rep) v(sig)
tran 50p 2.05u 0 100p
wrdata detector_alone.txt v(rep) v(sig)
.endc
.end
