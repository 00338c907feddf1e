Lithe-Wake lna gain into the buffer's gate
.include $ROOT/benches/rfsource.inc
.include $ROOT/spice/bias.spice
.include $ROOT/spice/buffer.spice

* supply, reference and lna supply sense
vdd vdd 0 {vdd}
iref vdd iref 10u
vsense_lna vdd vdd_lna 0

* lna between the match and the buffer, which is its only load
xbias iref ib_lna ib_buf ib_det ib_bb ib_th vdd 0 bias
xlna gate lna_out ib_lna vdd_lna 0 lna
xbuf lna_out buf_out ib_buf vdd 0 buffer

* small-signal source behind the match
venv env 0 0
xsource env gate rfsource pdbm=-40 acmag=1

* Start the operating point near the bias cell's levels. Newton from zero fails on its diode
* stacks, and ngspice then falls back to a transient operating point.
.nodeset v(iref)=0.45 v(xbias.ref_g)=0.19 v(xbias.ptat_c)=0.29 v(xbias.ptat_s)=0.07
.nodeset v(xbias.const_c)=0.2 v(xbias.det_m1)=0.045 v(xbias.det_m2)=0.017
.nodeset v(xbias.ptat_d)={vdd-0.58} v(xbias.const_d)={vdd-0.58} v(xbias.th_m)={vdd-0.06}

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
