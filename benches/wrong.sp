Lithe-Wake frame 0xE0 at -20 dBm against address 0xF0
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/correlator_cosim.spice
.include $ROOT/benches/rfsource.inc

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* clock through a source impedance, falling edges decide
* The phase is set per run: a short first run finds where the baseband outputs cross at the
* start bit, and the clock is then delayed so that a falling edge comes 3 ns later. The first 1
* is then sampled as early as it can be at every corner, and bit 4's vote comes as soon after
* the carrier stops as the correlator allows.
.param clock_delay=82n
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 2n 2n 60.5n 125n)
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

* find the start bit's crossing at the comparator input
save v(xfe.bb_p) v(xfe.bb_n)
tran 50p 1.2u 0 100p
meas tran start_cross when v(xfe.bb_p)=v(xfe.bb_n) rise=1 from=1u
let delay = start_cross + 3n - 63.5n
let delay = delay - 125n*floor(delay/125n)
let delay_ns = delay*1e9
echo "clock_delay_ns = $&delay_ns"
alterparam clock_delay = $&delay
reset

* run the frame at that phase
save v(wake) v(alive) v(rx) v(clk)
tran 50p 10.6u 0 100p
wrdata wrong.txt v(wake) v(alive) v(rx) v(clk)
.endc
.end
