* Clock on the start bit, for the wrong-address benches
* The clock runs at 8 MHz, is held high from 0.85 us until the baseband outputs cross at the
* start bit, then runs on with its first falling edge 3 ns after that crossing. The first 1 is
* then decided at the earliest edge at every corner, and each later vote sits as early in its
* bit as the correlator allows. crossed latches at the crossing and stamp holds its time in us.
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
