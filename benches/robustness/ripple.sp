Lithe-Wake supply ripple with frame 0xF5 at -40 dBm or no carrier
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/correlator_cosim.spice
.include $ROOT/benches/rfsource.inc

* bench supply with 30 mV peak of ripple
vbench bench 0 {vdd}
vripple bench ripple_out sin(0 30m {ripple_mhz * 1e6})

* supply impedance to the vdd pin
* 1 ohm and 1 nH stand for about 1 mm of bond wire with the package trace and the regulator's
* output resistance, and no decoupling capacitor is placed, so the pin sees the worst case.
rsupply ripple_out supply_wire 1
lsupply supply_wire vdd 1n

* reference current from the clean bench supply
iref bench iref 10u

* clock through a source impedance, falling edges decide
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
rclock clock_source clk 1k

* frame 0xF5 (settle, start bit, 1111 0101), or none when carrier is 0
venv env 0 pwl(0 0 1u 0 1.005u {carrier} 6u {carrier} 6.005u 0 7u 0 7.005u {carrier} 8u {carrier}
+ 8.005u 0 9u 0 9.005u {carrier} 10u {carrier} 10.005u 0)
xsource env rf_in rfsource pdbm=-40

* receiver and correlator set to 0xF5
xfe rf_in iref clk vdd ready rx vdd 0 frontend
vreset rst_n 0 pwl(0 0 0.3u 0 0.302u {vdd})
vclear clear 0 0
xcorrelator clk rst_n rx clear vdd vdd vdd vdd vdd 0 vdd 0 vdd wake alive ready vdd 0 correlator_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(wake) v(alive) v(rx) v(clk) v(vdd) v(xfe.rep) v(xfe.sig)
tran 50p 10.6u 0 100p
wrdata ripple.txt v(wake) v(alive) v(rx) v(clk) v(vdd) v(xfe.rep) v(xfe.sig)
.endc
.end
