Lithe-Wake slicing threshold at the detector output
.include $ROOT/benches/rfsource.inc
.include $ROOT/spice/frontend.spice

* supply and reference; make threshold-corners moves the reference by 10 %
.param iref_current=10u
vdd vdd 0 {vdd}
iref vdd iref {iref_current}

* clock through a source impedance
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
rclock clock_source clk 1k

* chain wired as in the front end, no carrier
venv env 0 0
xsource env rf_in rfsource pdbm=-40
xchain rf_in iref rep sig bb_p bb_n vdd vdd vdd 0 chain
xcmp bb_p bb_n clk rx vdd vdd 0 comparator
xroutes bb_p bb_n 0 cmp_routes

* pull on the signal hold node through 1 Mohm, from 0.625 us
* The far end follows rep so that no current flows at rest, whatever the corner or sample.
* The first clock period pulls ten times faster and leaves the slow ramp nine periods ahead,
* which saves 1.125 us of run. The lead must stay a whole number of periods so that every
* decision keeps its clock phase and its figure. vlead switches the lead off for a rerun.
.param ramp_start=0.625u ramp_slope=0.06e6 lead=1.125u lead_time=125n
bpull pull 0 v=v(rep) - ramp_slope*max(time - ramp_start, 0)
+ - ramp_slope*lead*v(lead_on)*min(max(time - ramp_start, 0)/lead_time, 1)
rpull sig pull 1meg
vlead lead_on 0 dc=1

* The comparator's decisions during a slow ramp stopped some mismatch samples with 'timestep
* too small'; a tighter charge tolerance keeps every sample running (see the design notes).
.option chgtol=1e-16

* The operating point starts the chain settled, so the ramp can begin after five clock
* periods. ngspice's default tolerance halves the run time and moved no sample (design notes).
.option reltol=1e-3

* stop once rx has risen during the ramp
barmed armed 0 v=(time > 0.625u) ? v(rx) : 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rep) v(sig) v(rx) v(bb_p) v(xchain.xbb.o1p) v(xchain.xbb.tail) v(armed)
stop when v(armed) > 0.9
tran 1n 14u 0 5n

* Vds of the first-stage pair on the threshold side
let vds_mv = 1e3*(v(xchain.xbb.o1p) - v(xchain.xbb.tail))
meas tran pair_vds_mv find vds_mv at=0.5u

* rerun without the lead after a decision before 1 us
* Such a decision falls in the fast period or the two periods after it, where rep - sig is
* not yet on the slow ramp. The rerun uses alter rather than alterparam, because a reset
* would draw new mismatch values.
let stop_time = time[length(time) - 1]
if stop_time < 1e-6
  echo offset: rx rose at $&stop_time s and the slow ramp settles at 1 us so it runs again without the lead
  alter vlead dc=0
  tran 1n 14u 0 5n
end
wrdata offset.txt v(rep) v(sig) v(rx)
.endc
.end
