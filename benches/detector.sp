Lithe-Wake detector output, ripple and release
.include $ROOT/spice/frontend.spice
.include $ROOT/benches/rfsource.inc

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* clock through a source impedance
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
rclock clock_source clk 1k

* burst at -40 dBm from 1 to 2 us, then one at -20 dBm (ten times the EMF) from 2.5 to 3.5 us
.param carrier=868e6
venv env 0 pwl(0 0 1u 0 1.005u 1 2u 1 2.005u 0 2.5u 0 2.505u 10 3.5u 10 3.505u 0)
xsource env rf_in rfsource pdbm=-40 freq={carrier}
xfe rf_in iref clk rx vdd 0 frontend

* Integrate with the trapezoidal rule, because gear damps the carrier in the Q 15 match and
* lowers the detector output by about 0.8 dB at this step (design notes).
.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xfe.rep) v(xfe.sig)
tran 50p 4.1u 0 100p
wrdata detector.txt v(xfe.rep) v(xfe.sig)

* repeat the weak burst 300 kHz off the carrier, to show that the figure is no sample of the ripple
alterparam carrier=868.3e6
reset
tran 50p 2.05u 0 100p
wrdata detector_offtone.txt v(xfe.rep) v(xfe.sig)
.endc
.end
