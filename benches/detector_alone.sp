Lithe-Wake detector output for a fixed carrier at its input
.include $ROOT/spice/bias.spice
.include $ROOT/spice/buffer.spice
.include $ROOT/spice/baseband.spice
.include $ROOT/spice/comparator.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref ib_lna ib_buf ib_det ib_bb ib_th vdd 0 bias

* buffer with its input at rest behind the lna load, so the detector sees its level and impedance
rlna vdd lna_out 1.6k
xbuf lna_out buf_out ib_buf vdd 0 buffer

* carrier in series with the buffer output from 1 us: 91.7 mV peak is what -40 dBm gives
* at the detector input at slow, the weakest corner (schematic chain)
* 300 kHz off 868 MHz, so that the carrier drifts against the time grid through the window and
* the figure cannot be a sample of the ripple at one phase
vcarrier det_in buf_out dc 0 sin(0 91.7m 868.3e6 1u)

* detector loaded by the baseband stage and the comparator
xdet det_in sig rep ib_det vdd 0 detector
xbb rep sig bb_p bb_n ib_bb ib_th vdd 0 baseband
xcmp bb_p bb_n clk rx vdd 0 comparator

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
.nodeset v(bb_p)={vdd-0.25} v(bb_n)={vdd-0.17}

* start the comparator in reset with rx low
.nodeset v(xcmp.ck1)=0 v(xcmp.ck2)={vdd} v(xcmp.ev)=0 v(xcmp.ptail)={vdd}
.nodeset v(xcmp.op)=0 v(xcmp.on)=0 v(xcmp.pi1)=0 v(xcmp.pi2)=0 v(xcmp.di1)={vdd} v(xcmp.di2)={vdd}
.nodeset v(xcmp.opb)={vdd} v(xcmp.onb)={vdd} v(xcmp.stop1)=0 v(xcmp.stop2)=0 v(xcmp.tsrc)=0
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd} v(xcmp.rxb)={vdd} v(rx)=0 v(xcmp.qdm)=0

* Integrate with the trapezoidal rule, because gear damps the carrier in the Q 15 match and
* lowers the detector output by about 0.8 dB at this step (design notes).
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rep) v(sig)
tran 50p 2.05u 0 100p
wrdata detector_alone.txt v(rep) v(sig)
.endc
.end
