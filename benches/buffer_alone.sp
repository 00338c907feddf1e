Lithe-Wake buffer loss into the detector's input load
.include $ROOT/spice/bias.spice
.include $ROOT/spice/detector.spice
.include $ROOT/spice/baseband.spice
.include $ROOT/spice/comparator.spice

* supply, reference and buffer supply sense
vdd vdd 0 {vdd}
iref vdd iref 10u
vsense_buf vdd vdd_buf 0
xbias iref ib_lna ib_buf ib_det ib_bb ib_th vdd vdd 0 bias

* small signal behind the lna's load, at its level and output resistance
rlna vdd lna_out 1.6k
vsmall lna_out buf_in dc 0 ac 1

* buffer into the detector, the baseband and the comparator
xbuf buf_in buf_out ib_buf vdd vdd_buf 0 buffer
xdet buf_out sig rep ib_det vdd vdd 0 detector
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

.control
set num_threads=1
op
let buf_out_mv = v(buf_out)*1e3
echo "buf_out_mv = $&buf_out_mv"
let buf_ua = i(vsense_buf)*1e6
echo "buf_ua = $&buf_ua"
ac lin 3 867e6 869e6
let loss = -db(v(buf_out)/v(buf_in))
meas ac loss_db find loss at=868e6
.endc
.end
