* Lithe-Wake receiver front end

* Every cell below the front end is drawn and extracted on its own, so the routes between cells
* and the lna's remaining gate resistance are estimates here until the macro is drawn. Each
* route is taken as 50 um of Metal3 at 0.2 um, about 0.1 fF/um to the substrate with fringe.

* chain up to the baseband outputs; vdd_lna lets a bench measure the lna's own current
.subckt chain rf_in iref rep sig bb_p bb_n vdd vdd_lna vss

* bias
xbias iref ib_lna ib_buf ib_det ib_bb ib_th vdd vss bias

* signal chain
xlna lna_in lna_out ib_lna vdd_lna vss lna
xbuf lna_out buf_out ib_buf vdd vss buffer
xdet buf_out sig rep ib_det vdd vss detector
xbb rep sig bb_p bb_n ib_bb ib_th vdd vss baseband

* lna gate strap: 8.5 um of salicided poly fed from both ends (about R/12 of 150 ohm) plus
* the fingers' own gate resistance, about 20 ohm in all
xr_strap rf_in lna_in Rparasitic r=20

* routes that carry the carrier, lna to buffer first
xw_lna_out lna_out vss cparasitic c=5f
xw_buf_out buf_out vss cparasitic c=5f

* envelope routes into the baseband gate
xw_sig sig vss cparasitic c=5f
xw_rep rep vss cparasitic c=5f

* bias routes, each a mirror gate or drain
xw_ib_lna ib_lna vss cparasitic c=5f
xw_ib_buf ib_buf vss cparasitic c=5f
xw_ib_det ib_det vss cparasitic c=5f
xw_ib_bb ib_bb vss cparasitic c=5f
xw_ib_th ib_th vss cparasitic c=5f
.ends chain

* whole front end
.subckt frontend rf_in iref clk rx vdd vss
xchain rf_in iref rep sig bb_p bb_n vdd vdd vss chain
xcmp bb_p bb_n clk rx vdd vss comparator

* comparator 2 um right of the baseband, inp level with outp: 2 um and a via to inp, 36 um of Metal4 down to inn
xw_bb_p bb_p vss cparasitic c=0.3f
xw_bb_n bb_n vss cparasitic c=3.7f
.ends frontend
