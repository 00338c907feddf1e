Lithe-Wake detector step at -40 dBm
.include $ROOT/spice/frontend.spice
.include $ROOT/benches/rfsource.inc

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* clock through a source impedance
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
rclock clock_source clk 1k

* 1 us burst
venv env 0 pwl(0 0 1u 0 1.005u 1 2u 1 2.005u 0)
xsource env rf_in rfsource pdbm=-40
xfe rf_in iref clk rx vdd 0 frontend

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
