Lithe-Wake comparator deciding a +/-1 mV input at 8 MHz
.include $ROOT/spice/comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply
vdd vdd 0 {vdd}

* clock through a source impedance, falling edges decide
* Start the clock high, so that the operating point finds the comparator in reset. Held low, the
* decided latch leaves nodes set by leakage alone, on which Newton fails at slow_cold. From 2 ns
* on this is the pulse that rose from 0 to vdd in the first 2 ns.
vclock clock_source 0 pulse({vdd} 0 62.5n 2n 2n 60.5n 125n)
rclock clock_source clk 1k

* Drive each input from a Thevenin source behind the baseband's 84 kohm load and 0.22 pF hold
* MIM. The common mode sits 208 mV below vdd, the load drop of the chain's tt operating point
* (992 mV at 1.2 V), so that it follows the supply at the other corners. The difference
* changes 6.5 ns after each decision and alternates between +1 and -1 mV.
.param drop=0.208
vsourcep sourcep 0 pulse({vdd-drop+0.5m} {vdd-drop-0.5m} 70n 2n 2n 123n 250n)
vsourcen sourcen 0 pulse({vdd-drop-0.5m} {vdd-drop+0.5m} 70n 2n 2n 123n 250n)
xloadp sourcep inp 0 rppd w=1u l=24u b=12
xloadn sourcen inn 0 rppd w=1u l=24u b=12
xholdp inp 0 cap_cmim w=12u l=12u
xholdn inn 0 cap_cmim w=12u l=12u

* add the second stage's output wiring and the route to the comparator
xwirep inp 0 cparasitic c=15f
xwiren inn 0 cparasitic c=15f

xdut inp inn clk rx vdd vdd 0 comparator

* load rx with the input buffer that the flow puts on the correlator's rx port, and its route
xrxbuffer rx_buffered rx vdd 0 sg13g2_buf_1
xwirerx rx 0 cparasitic c=10f

* start the comparator in reset with rx low
.nodeset v(xdut.ck1)=0 v(xdut.ck2)={vdd} v(xdut.ev)=0 v(xdut.ptail)={vdd}
.nodeset v(xdut.op)=0 v(xdut.on)=0 v(xdut.pi1)=0 v(xdut.pi2)=0 v(xdut.di1)={vdd} v(xdut.di2)={vdd}
.nodeset v(xdut.opb)={vdd} v(xdut.onb)={vdd} v(xdut.stop1)=0 v(xdut.stop2)=0 v(xdut.tsrc)=0
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.rxb)={vdd} v(rx)=0 v(xdut.qdm)=0

.control
set num_threads=1
save v(clk) v(rx) v(vdd)
tran 0.2n 2.6u 0 0.5n

* Judge decisions 4 to 19, so the first periods settle the inputs. Decision d follows the
* falling edge d + 1 and must give rx high for even d; rx is read 55 ns after that edge.
let half = v(vdd)[0] / 2
let wrong = 0
let worst = 0
let edge = 5
while edge <= 20
  let tfall = 0
  let trx = 0
  let level = 0
  meas tran tfall when v(clk)=$&half fall=$&edge
  let late = tfall + 55n
  meas tran level find v(rx) at=$&late
  meas tran trx when v(rx)=$&half td=$&tfall cross=1
  let expected = (edge % 2) * v(vdd)[0]
  if abs(level - expected) > half
    let wrong = wrong + 1
  end
  if trx - tfall > worst
    let worst = trx - tfall
  end
  let edge = edge + 1
end
let decision_ns = worst * 1e9
echo "wrong_decisions = $&wrong"
echo "decision_ns = $&decision_ns"
.endc
.end
