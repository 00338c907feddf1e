Lithe-Wake detector output and ripple
.include $ROOT/spice/frontend.spice
.include $ROOT/benches/rfsource.inc

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* clock through a source impedance
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
rclock clock_source clk 1k

* burst at -40 dBm from 1 to 2 us, 300 kHz off 868 MHz
* The offset makes the carrier drift against the clock and the time grid through the window, so
* the figure cannot be a sample of the ripple at one phase.
venv env 0 pwl(0 0 1u 0 1.005u 1 2u 1 2.005u 0)
xsource env rf_in rfsource pdbm=-40 freq=868.3e6
xfe rf_in iref clk vdd vdd rx vdd 0 frontend

* Integrate with the trapezoidal rule, because gear damps the carrier in the Q 15 match and
* lowers the detector output by about 0.8 dB at this step (design notes). ngspice's default
* tolerance, as in the frame and wrong benches, halves the run and reads the output about 4 %
* low against 1e-4.
.option method=trap reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xfe.rep) v(xfe.sig)
tran 50p 2.05u 0 100p
wrdata detector.txt v(xfe.rep) v(xfe.sig)
.endc
.end
