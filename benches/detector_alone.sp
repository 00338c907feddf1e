Lithe-Wake detector output for a fixed carrier at its input
.include $ROOT/spice/bias.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/baseband.spice
.include $ROOT/spice/comparator.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref ib_lna ib_buf ib_det ib_bb ib_th vdd 0 bias

* buffer with its input at rest behind the lna load, so the detector sees its level and impedance
rlna vdd lna_out 1.6k
xbuf lna_out buf_out ib_buf vdd 0 buffer

* carrier in series with the buffer output from 1 us: 91.7 mV peak is what -40 dBm gives
* at the detector input at slow, the weakest corner (schematic chain)
.param carrier=868e6
vcarrier det_in buf_out dc 0 sin(0 91.7m {carrier} 1u)

* detector loaded by the baseband stage, comparator clock held low
xdet det_in sig rep ib_det vdd 0 detector
xbb rep sig bb_p bb_n ib_bb ib_th vdd 0 baseband
xcmp bb_p bb_n clk rx vdd 0 comparator
vclock clk 0 0

* Integrate with the trapezoidal rule, because gear damps the carrier in the Q 15 match and
* lowers the detector output by about 0.8 dB at this step (design notes).
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rep) v(sig)
tran 50p 2.05u 0 100p
wrdata detector_alone.txt v(rep) v(sig)

* repeat 300 kHz off the carrier, so the figure is no sample of the ripple
alterparam carrier=868.3e6
reset
tran 50p 2.05u 0 100p
wrdata detector_alone_offtone.txt v(rep) v(sig)
.endc
.end
