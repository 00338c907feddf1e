Lithe-Wake frame 0xF5 at -40 dBm
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/correlator_cosim.spice
.include $ROOT/benches/rfsource.inc

* supply, and en with the reference from the host
* The receiver sleeps for 5 us with the reference off, and the frame's settle starts at en's rise.
.param t_sleep=0.2u t_wake=5.22u
vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep + 2n} 0 {t_wake} 0 {t_wake + 2n} {vdd})
iref vdd iref pwl(0 10u {t_sleep} 10u {t_sleep + 2n} 0 {t_wake} 0 {t_wake + 2n} 10u)

* clock through a source impedance, falling edges decide
.param clock_period=125n
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n {clock_period/2 - 2n} {clock_period})
rclock clock_source clk 1k

* frame 0xF5 from en's rise: settle, start bit, 1111 0101
venv env 0 pwl(0 0 {t_wake + 1u} 0 {t_wake + 1.005u} 1 {t_wake + 6u} 1 {t_wake + 6.005u} 0
+ {t_wake + 7u} 0 {t_wake + 7.005u} 1 {t_wake + 8u} 1 {t_wake + 8.005u} 0 {t_wake + 9u} 0
+ {t_wake + 9.005u} 1 {t_wake + 10u} 1 {t_wake + 10.005u} 0)
xsource env rf_in rfsource pdbm=-40

* receiver and correlator set to 0xF5
xfe rf_in iref clk en ready rx vdd 0 frontend
vreset rst_n 0 pwl(0 0 0.3u 0 0.302u {vdd})
vclear clear 0 0
xcorrelator clk rst_n rx clear en vdd vdd vdd vdd 0 vdd 0 vdd wake alive ready vdd 0 correlator_cosim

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
save v(wake) v(alive) v(rx) v(en) v(ready) i(vdd)
tran 50p 15.8u 0 250p
wrdata frame.txt v(wake) v(alive) v(rx) v(en) v(ready) i(vdd)
.endc
.end
