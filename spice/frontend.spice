* Lithe-Wake receiver front end
.subckt frontend rf_in iref clk rx vdd vss

* bias
xbias iref ib_lna ib_buf ib_det ib_bb ib_th vdd vss bias

* signal chain
xlna rf_in lna_out ib_lna vdd vss lna
xbuf lna_out buf_out ib_buf vdd vss buffer
xdet buf_out sig rep ib_det vdd vss detector
xbb rep sig bb_p bb_n ib_bb ib_th vdd vss baseband
xcmp bb_p bb_n clk rx vdd vss comparator

* wiring between blocks
xw_bb_p bb_p vss cparasitic c=10f
xw_bb_n bb_n vss cparasitic c=10f
.ends frontend
