Lithe-Wake baseband gain and nominal threshold
.include $ROOT/spice/bias.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/frontend.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref ib_lna ib_buf ib_det ib_bb ib_th vdd vdd 0 bias

* detector outputs at rest, behind the detector's 21 kohm output resistors
* The rest level sits 0.242 V below vdd, as in a tt operating point of the chain (0.958 V at
* 1.2 V); tying it to vdd keeps the pair's headroom close to the chain's at the other corners.
vrest rest 0 {vdd - 0.242}
vdiff diff 0 dc 0 ac 1
ep srcp rest diff 0 0.5
en srcn rest diff 0 -0.5
rsrcp srcp inp 21k
rsrcn srcn inn 21k

* baseband into the comparator, with the front end's wire estimates
xbb inp inn outp outn ib_bb ib_th vdd vdd 0 baseband
xcmp outp outn clk rx vdd vdd 0 comparator
xroutes outp outn 0 cmp_routes

* Hold the comparator in reset. With its clock low the decided latch leaves di1, di2, pi1, pi2
* and the tail set by leakage alone, and Newton wanders on them by millivolts at slow and
* slow_cold, so the operating point falls back to a transient one.
vclock clk 0 {vdd}

* start the bias cell near its levels
.include $ROOT/benches/bias_start.inc

* start the baseband and the comparator in reset with rx low
.include $ROOT/benches/baseband_start.inc
.nodeset v(outp)={vdd-0.25} v(outn)={vdd-0.17}

.control
set num_threads=1

* sweep the input difference and find where the outputs cross
dc vdiff -20m 30m 0.05m
let outd = v(outp) - v(outn)
let crossed = 0
let cross_v = 1
meas dc cross_v when outd=0 cross=1
if cross_v > -0.02
  if cross_v < 0.03
    let crossed = 1
  end
end
if crossed = 0
  echo "baseband_alone: the outputs do not cross within -20 to 30 mV"
  quit 1
end
let threshold_mv = 1e3*cross_v
echo "threshold_mv = $&threshold_mv"

* measure the gain of the whole cell and of the first stage at the crossing
alter vdiff dc = $&cross_v
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))
let first_gain = mag(v(xbb.o1p) - v(xbb.o1n))
echo "gain = $&gain"
echo "first_gain = $&first_gain"

* print the pair's headroom on the threshold side
op
let pair_vds_mv = 1e3*(v(xbb.o1p) - v(xbb.tail))
echo "pair_vds_mv = $&pair_vds_mv"
.endc
.end
