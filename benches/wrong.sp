Lithe-Wake frame 0xE0 at -20 dBm against address 0xF0
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/correlator_cosim.spice
.include $ROOT/benches/rfsource.inc

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* clock through a source impedance, falling edges decide
* The clock is held high from 0.85 us until the baseband outputs cross at the start bit, then
* runs on with its first falling edge 3 ns after that crossing. The first 1 is then decided at
* the earliest edge at every corner, and bit 4's vote comes as soon after the carrier stops as
* the correlator allows. crossed latches at the crossing and stamp holds its time in us.
.func ramp(x) {min(max(x, 0), 1)}
.func square(t) {ramp(t/2n) - ramp((t - 62.5n)/2n)}
.func wrap(t) {t - 125n*floor(t/125n)}
bset 0 crossed i = (time > 1u && v(xfe.bb_p) > v(xfe.bb_n) && v(crossed) < 1) ? 1m : 0
ccrossed crossed 0 1p
rcrossed crossed 0 1e12
bstamp 0 stamp i = (time > 0 && v(crossed) < 0.5) ? 1 : 0
cstamp stamp 0 1u
rstamp stamp 0 1e15
bclock clock_source 0 v = {vdd}*(time < 0.85u ? square(wrap(time - 82n))
+ : v(crossed) < 0.5 ? 1 : square(wrap(time - 1e-6*v(stamp) + 60.5n)))
rclock clock_source clk 1k

* frame 0xE0: settle, start bit, 1110 0000
venv env 0 pwl(0 0 1u 0 1.005u 1 5u 1 5.005u 0)
xsource env rf_in rfsource pdbm=-20

* receiver and correlator set to 0xF0
xfe rf_in iref clk rx vdd 0 frontend
vreset rst_n 0 pwl(0 0 0.3u 0 0.302u {vdd})
vclear clear 0 0
xcorrelator clk rst_n rx clear vdd vdd vdd vdd 0 0 0 0 wake alive vdd 0 correlator_cosim

* Integrate with the trapezoidal rule, because gear damps the carrier in the Q 15 match and
* lowers the detector output. At reltol=1e-3 every decision matched the runs at 1e-4 in a
* third of the points (design notes).
.option method=trap reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(wake) v(alive) v(rx) v(clk) v(xfe.bb_p) v(xfe.bb_n)
tran 50p 10.6u 0 100p
wrdata wrong.txt v(wake) v(alive) v(rx) v(clk) v(xfe.bb_p) v(xfe.bb_n)
.endc
.end
