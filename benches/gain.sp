Lithe-Wake gain from the lna gate to the detector input
.include $ROOT/benches/rfsource.inc
.include $ROOT/spice/frontend.spice

* supply, reference and lna supply sense
vdd vdd 0 {vdd}
iref vdd iref 10u
vsense_lna vdd vdd_lna 0

* chain as in the front end, the comparator loading it with its clock held low
xchain gate iref rep sig bb_p bb_n vdd vdd vdd_lna 0 chain
xcmp bb_p bb_n clk rx vdd vdd 0 comparator
xroutes bb_p bb_n 0 cmp_routes
vclock clk 0 0

* small-signal source behind the match
venv env 0 0
xsource env gate rfsource pdbm=-40 acmag=1

.control
set num_threads=1
op
let lna_ua = i(vsense_lna)*1e6
echo "lna_ua = $&lna_ua"

* levels for the datasheet
let iref_mv = v(iref)*1e3
let lna_out_mv = v(xchain.lna_out)*1e3
let buf_out_mv = v(xchain.buf_out)*1e3
let det_out_mv = v(sig)*1e3
let det_headroom_mv = (v(vdd) - v(sig))*1e3
let pair_vds_mv = (v(xchain.xbb.o1p) - v(xchain.xbb.tail))*1e3
let cmp_common_mv = (v(bb_p) + v(bb_n))*0.5e3
echo "iref_mv = $&iref_mv"
echo "lna_out_mv = $&lna_out_mv"
echo "buf_out_mv = $&buf_out_mv"
echo "det_out_mv = $&det_out_mv"
echo "det_headroom_mv = $&det_headroom_mv"
echo "pair_vds_mv = $&pair_vds_mv"
echo "cmp_common_mv = $&cmp_common_mv"
ac lin 3 867e6 869e6
let ratio = db(v(xchain.buf_out)/v(gate))
meas ac gain_db find ratio at=868e6
.endc
.end
