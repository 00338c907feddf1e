Lithe-Wake bias copies into their real loads
.include $ROOT/benches/rfsource.inc
.include $ROOT/spice/lna.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/detector.spice
.include $ROOT/spice/baseband.spice
.include $ROOT/spice/comparator.spice

* supply and reference, with the bias supply sensed on its own
vdd vdd 0 {vdd}
iref vdd iref 10u
vsense_vdd vdd vdd_bias 0
xbias iref ib_lna ib_buf ib_det ib_bb ib_th vdd vdd_bias 0 bias

* sense each copy in series with its load, positive in the direction it flows
vsense_lna ib_lna lna_ib 0
vsense_buf ib_buf buf_ib 0
vsense_det det_ib ib_det 0
vsense_bb ib_bb bb_ib 0
vsense_th ib_th th_ib 0

* chain wired as in the front end, inputs at rest
venv env 0 0
xsource env gate rfsource pdbm=-40
xlna gate lna_out lna_ib vdd vdd 0 lna
xbuf lna_out buf_out buf_ib vdd vdd 0 buffer
xdet buf_out sig rep det_ib vdd vdd 0 detector
xbb rep sig bb_p bb_n bb_ib th_ib vdd vdd 0 baseband
xcmp bb_p bb_n clk rx vdd vdd 0 comparator

* Hold the comparator in reset. With its clock low the decided latch leaves di1, di2, pi1, pi2
* and the tail set by leakage alone, and Newton wanders on them by millivolts at slow and
* slow_cold, so the operating point falls back to a transient one.
vclock clk 0 {vdd}

* Gauge the Widlar resistor with an rppd of the same size at about its current, so the PTAT
* branch reads as v(ptat_s) over its resistance at the corner with no sense source inside the cell.
* Keep its size equal to xr_ptat.
xr_gauge gauge 0 0 rppd w=2u l=59u b=0
igauge 0 gauge 10u

* start the bias cell near its levels
.include $ROOT/benches/bias_start.inc

* start the baseband and the comparator in reset with rx low
.include $ROOT/benches/baseband_start.inc
.nodeset v(bb_p)={vdd-0.25} v(bb_n)={vdd-0.17}

.control
set num_threads=1
op

* read the copies and the reference branches
let iref_ua = 10
let ptat_ua = v(xbias.ptat_s)/(v(gauge)/10)
let lna_ua = i(vsense_lna)*1e6
let buf_ua = i(vsense_buf)*1e6
let det_ua = i(vsense_det)*1e6
let bb_ua = i(vsense_bb)*1e6
let th_ua = i(vsense_th)*1e6

* design ratios: PTAT copies to the PTAT diode branch, constant copies and the detector sink
* to the bench's reference, so that the NMOS copy behind the constant mirror counts too
let buf_ratio = 1
let bb_ratio = 0.5
let lna_ptat_ratio = 0.5
let lna_const_ratio = 0.6
let th_ratio = 0.3
let det_ratio = 1/6

* deviation of each copy from its design ratio, percent
let buf_dev = 100*(buf_ua/(buf_ratio*ptat_ua) - 1)
let bb_dev = 100*(bb_ua/(bb_ratio*ptat_ua) - 1)
let lna_dev = 100*(lna_ua/(lna_ptat_ratio*ptat_ua + lna_const_ratio*iref_ua) - 1)
let th_dev = 100*(th_ua/(th_ratio*iref_ua) - 1)
let det_dev = 100*(det_ua/(det_ratio*iref_ua) - 1)
let devs = vector(5)
let devs[0] = abs(buf_dev)
let devs[1] = abs(bb_dev)
let devs[2] = abs(lna_dev)
let devs[3] = abs(th_dev)
let devs[4] = abs(det_dev)
let copy_dev_pct = vecmax(devs)

* levels that the copies, the cascodes and the Widlar units depend on
let widlar_vds_mv = (v(xbias.ptat_c) - v(xbias.ptat_s))*1e3
let widlar_diode_mv = v(xbias.wid_g)*1e3
let iref_mv = v(iref)*1e3
let ref_vgs_mv = v(xbias.ref_g)*1e3
let det_drain_mv = v(ib_det)*1e3
let th_drain_mv = v(th_ib)*1e3
let lna_drain_mv = v(lna_ib)*1e3
let buf_drain_mv = v(buf_ib)*1e3
let bb_drain_mv = v(bb_ib)*1e3
let const_drain_mv = v(xbias.const_d)*1e3
let ptat_drain_mv = v(xbias.ptat_d)*1e3

echo "ib_lna_ua = $&lna_ua"
echo "ib_buf_ua = $&buf_ua"
echo "ib_det_ua = $&det_ua"
echo "ib_bb_ua = $&bb_ua"
echo "ib_th_ua = $&th_ua"
echo "ptat_ua = $&ptat_ua"
echo "buf_dev_pct = $&buf_dev"
echo "bb_dev_pct = $&bb_dev"
echo "lna_dev_pct = $&lna_dev"
echo "th_dev_pct = $&th_dev"
echo "det_dev_pct = $&det_dev"
echo "copy_dev_pct = $&copy_dev_pct"
echo "widlar_vds_mv = $&widlar_vds_mv"
echo "widlar_diode_mv = $&widlar_diode_mv"
echo "iref_mv = $&iref_mv"
echo "ref_vgs_mv = $&ref_vgs_mv"
echo "det_drain_mv = $&det_drain_mv"
echo "th_drain_mv = $&th_drain_mv"
echo "lna_drain_mv = $&lna_drain_mv"
echo "buf_drain_mv = $&buf_drain_mv"
echo "bb_drain_mv = $&bb_drain_mv"
echo "const_drain_mv = $&const_drain_mv"
echo "ptat_drain_mv = $&ptat_drain_mv"
.endc
.end
