Lithe-Wake lna gain into the buffer's gate
.include $ROOT/benches/rfsource.inc
.include $ROOT/spice/bias.spice
.include $ROOT/spice/buffer.spice

* supply, reference and lna supply sense
vdd vdd 0 {vdd}
iref vdd iref 10u
vsense_lna vdd vdd_lna 0

* lna between the match and the buffer, which is its only load
xbias iref ib_lna ib_buf ib_det ib_bb ib_th vdd vdd 0 bias
xlna gate lna_out ib_lna vdd vdd_lna 0 lna
xbuf lna_out buf_out ib_buf vdd vdd 0 buffer

* small-signal source behind the match
venv env 0 0
xsource env gate rfsource pdbm=-40 acmag=1

* start the bias cell near its levels
.include $ROOT/benches/bias_start.inc

.control
set num_threads=1
op
let lna_ua = i(vsense_lna)*1e6
echo "lna_ua = $&lna_ua"
ac lin 3 867e6 869e6
let ratio = db(v(lna_out)/v(gate))
meas ac gain_db find ratio at=868e6
.endc
.end
