Lithe-Wake frame 0xE0 at -20 dBm against address 0xF0
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/correlator_cosim.spice
.include $ROOT/benches/rfsource.inc

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* clock through a source impedance, phased on the start bit
.include $ROOT/benches/start_clock.inc

* frame 0xE0: settle, start bit, 1110 0000
venv env 0 pwl(0 0 1u 0 1.005u 1 5u 1 5.005u 0)
xsource env rf_in rfsource pdbm=-20

* receiver and correlator set to 0xF0
xfe rf_in iref clk vdd ready rx vdd 0 frontend
vreset rst_n 0 pwl(0 0 0.3u 0 0.302u {vdd})
vclear clear 0 0
xcorrelator clk rst_n rx clear vdd vdd vdd vdd vdd 0 0 0 0 wake alive ready vdd 0 correlator_cosim

* Integrate with the trapezoidal rule, because gear damps the carrier in the Q 15 match and
* lowers the detector output. At reltol=1e-3 every decision matched the runs at 1e-4 in a
* third of the points (design notes).
.option method=trap reltol=1e-3

.control
set num_threads=1
* Keep ngspice's own truncation tolerance of 7, which it drops to 1 for any deck with an XSPICE
* device such as the co-simulated correlator. The 250 ps limit keeps the step short in silence,
* where 1 ns steps let the comparator flip for a few nanoseconds (design notes).
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(wake) v(alive) v(rx) v(clk) v(xfe.bb_p) v(xfe.bb_n) v(xfe.rep) v(xfe.sig)
tran 50p 10.6u 0 250p
wrdata wrong.txt v(wake) v(alive) v(rx) v(clk) v(xfe.bb_p) v(xfe.bb_n) v(xfe.rep) v(xfe.sig)
.endc
.end
