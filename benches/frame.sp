Lithe-Wake frame 0xF5 at -40 dBm
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/correlator_cosim.spice
.include $ROOT/benches/rfsource.inc

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* clock through a source impedance, falling edges decide
.param clock_period=125n
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n {clock_period/2 - 2n} {clock_period})
rclock clock_source clk 1k

* frame 0xF5: settle, start bit, 1111 0101
venv env 0 pwl(0 0 1u 0 1.005u 1 6u 1 6.005u 0 7u 0 7.005u 1 8u 1 8.005u 0 9u 0 9.005u 1 10u 1 10.005u 0)
xsource env rf_in rfsource pdbm=-40

* receiver and correlator set to 0xF5
xfe rf_in iref clk rx vdd 0 frontend
vreset rst_n 0 pwl(0 0 0.3u 0 0.302u {vdd})
vclear clear 0 0
xcorrelator clk rst_n rx clear vdd vdd vdd vdd 0 vdd 0 vdd wake alive vdd 0 correlator_cosim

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
save v(wake) v(alive) v(rx)
tran 50p 10.6u 0 250p
wrdata frame.txt v(wake) v(alive) v(rx)
.endc
.end
