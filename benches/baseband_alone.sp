Lithe-Wake baseband gain and nominal threshold
.include $ROOT/spice/bias.spice
.include $ROOT/spice/comparator.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref ib_lna ib_buf ib_det ib_bb ib_th vdd 0 bias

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
xbb inp inn outp outn ib_bb ib_th vdd 0 baseband
xcmp outp outn clk rx vdd 0 comparator
xw_bb_p outp 0 cparasitic c=10f
xw_bb_n outn 0 cparasitic c=10f

* Hold the comparator in reset. With its clock low the decided latch leaves di1, di2, pi1, pi2
* and the tail set by leakage alone, and Newton wanders on them by millivolts at slow and
* slow_cold, so the operating point falls back to a transient one.
vclock clk 0 {vdd}

* Start the operating point near the bias cell's levels. Newton from zero fails on its diode
* stacks, and ngspice then falls back to a transient operating point.
.nodeset v(iref)=0.45 v(xbias.ref_g)=0.19 v(xbias.ptat_c)=0.29 v(xbias.ptat_s)=0.07
.nodeset v(xbias.const_c)=0.2 v(xbias.det_m1)=0.045 v(xbias.det_m2)=0.017
.nodeset v(xbias.ptat_d)={vdd-0.58} v(xbias.const_d)={vdd-0.58} v(xbias.th_m)={vdd-0.06}

* start the baseband near its rest levels
.nodeset v(xbb.o1p)={vdd-0.15} v(xbb.o1n)={vdd-0.14} v(xbb.tail)={vdd-0.43} v(xbb.tail2)={vdd-0.41}
.nodeset v(xbb.taild)=0.09 v(xbb.tailm)=0.09 v(xbb.tail2m)=0.09 v(xbb.thm)=0.05
.nodeset v(xbb.thn1)=0.19 v(xbb.thn2)=0.13 v(xbb.thn3)=0.09 v(xbb.thn4)=0.05 v(xbb.thn5)=0.025
.nodeset v(outp)={vdd-0.25} v(outn)={vdd-0.17}

* start the comparator in reset with rx low
.nodeset v(xcmp.ck1)=0 v(xcmp.ck2)={vdd} v(xcmp.ev)=0 v(xcmp.ptail)={vdd}
.nodeset v(xcmp.op)=0 v(xcmp.on)=0 v(xcmp.pi1)=0 v(xcmp.pi2)=0 v(xcmp.di1)={vdd} v(xcmp.di2)={vdd}
.nodeset v(xcmp.opb)={vdd} v(xcmp.onb)={vdd} v(xcmp.stop1)=0 v(xcmp.stop2)=0 v(xcmp.tsrc)=0
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd} v(xcmp.rxb)={vdd} v(rx)=0 v(xcmp.qdm)=0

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
