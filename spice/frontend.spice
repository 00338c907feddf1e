* Lithe-Wake receiver front end

* Every cell below the front end is drawn and extracted on its own, so the routes between cells
* and the lna's remaining gate resistance are estimates here until the macro is drawn. Each
* route is taken as 50 um of Metal3 at 0.2 um, about 0.1 fF/um to the substrate with fringe.

* chain up to the baseband outputs; vdd_lna lets a bench measure the lna's own current
* en high turns the chain on; with en low no branch carries current
.subckt chain rf_in iref rep sig bb_p bb_n en vdd vdd_lna vss

* bias
xbias iref ib_lna ib_buf ib_det ib_bb ib_th en vdd vss bias

* signal chain
xlna lna_in lna_out ib_lna en vdd_lna vss lna
xbuf lna_out buf_out ib_buf en vdd vss buffer
xdet buf_out sig rep ib_det en vdd vss detector
xbb rep sig bb_p bb_n ib_bb ib_th en vdd vss baseband

* lna gate, 8.3 ohm: fingers 5.6, strap 0.8, 18 contacts 0.8, 18 Via1 cuts 0.5, Metal2 feed 0.6
xr_strap rf_in lna_in Rparasitic r=8.3

* routes that carry the carrier, lna to buffer first
xw_lna_out lna_out vss cparasitic c=5f
xw_buf_out buf_out vss cparasitic c=5f

* envelope routes into the baseband gate
xw_sig sig vss cparasitic c=5f
xw_rep rep vss cparasitic c=5f

* detector follower n-wells, which the extraction leaves out: two 7.8 by 7.7 um wells tied to
* each hold node, about 12 fF each. The hold nodes are no ports, so reach them by their
* hierarchical names inside xdet.
xw_well_sig xdet.hold_sig vss cparasitic c=25f
xw_well_rep xdet.hold_rep vss cparasitic c=25f

* bias routes, each a mirror gate or drain
xw_ib_lna ib_lna vss cparasitic c=5f
xw_ib_buf ib_buf vss cparasitic c=5f
xw_ib_det ib_det vss cparasitic c=5f
xw_ib_bb ib_bb vss cparasitic c=5f
xw_ib_th ib_th vss cparasitic c=5f
.ends chain

* routes from the baseband outputs to the comparator inputs, for every bench that loads the
* chain with the comparator: the comparator sits 2 um right of the baseband with inp level with
* outp, so inp takes 2 um and a via and inn 36 um of Metal4 down from outn
.subckt cmp_routes bb_p bb_n vss
xw_bb_p bb_p vss cparasitic c=0.3f
xw_bb_n bb_n vss cparasitic c=3.7f
.ends cmp_routes

* whole front end
* ready is en after the correlator's two flops, so the comparator's first decision falls on a
* clock edge after the chain has settled from the step of en
.subckt frontend rf_in iref clk en ready rx vdd vss
xchain rf_in iref rep sig bb_p bb_n en vdd vdd vss chain
xcmp bb_p bb_n clk rx ready vdd vss comparator
xroutes bb_p bb_n vss cmp_routes
.ends frontend
