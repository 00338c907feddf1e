Lithe-Wake supply current while listening
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/correlator_cosim.spice
.include $ROOT/benches/rfsource.inc

* supply and reference, both counted
vdd vdd 0 {vdd}
iref vdd iref 10u

* clock through a source impedance
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
rclock clock_source clk 1k

* no carrier
venv env 0 0
xsource env rf_in rfsource pdbm=-40
xfe rf_in iref clk vdd ready rx vdd 0 frontend
vreset rst_n 0 pwl(0 0 0.3u 0 0.302u {vdd})
vclear clear 0 0
xcorrelator clk rst_n rx clear vdd vdd vdd vdd vdd 0 vdd 0 vdd wake alive ready vdd 0 correlator_cosim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save i(vdd)
tran 1n 3u 0 1n
wrdata current.txt i(vdd)
.endc
.end
