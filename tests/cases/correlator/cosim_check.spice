Correlator co-simulation check

.include $ROOT/spice/correlator_cosim.spice

vsupply vdd 0 1.2
vclock clk 0 pulse(0 1.2 0 1n 1n 61.5n 125n)
vreset rst_n 0 pwl(0 0 300n 0 301n 1.2)
vclear clear 0 pwl(0 0 25030n 0 25031n 1.2 25600n 1.2 25601n 0)

* Send 0xE5 from 1 us, then 0xF5 from 13 us, each bit changing just after a falling edge
vrx rx 0 pwl(0 0 2082.5n 0 2083.5n 1.2 6082.5n 1.2 6083.5n 0 8082.5n 0 8083.5n 1.2 9082.5n
+ 1.2 9083.5n 0 10082.5n 0 10083.5n 1.2 11082.5n 1.2 11083.5n 0 14082.5n 0 14083.5n 1.2
+ 19082.5n 1.2 19083.5n 0 20082.5n 0 20083.5n 1.2 21082.5n 1.2 21083.5n 0 22082.5n 0
+ 22083.5n 1.2 23082.5n 1.2 23083.5n 0)

* Set the address to 0xF5
va7 a7 0 1.2
va6 a6 0 1.2
va5 a5 0 1.2
va4 a4 0 1.2
va3 a3 0 0
va2 a2 0 1.2
va1 a1 0 0
va0 a0 0 1.2

xdut clk rst_n rx clear vdd a7 a6 a5 a4 a3 a2 a1 a0 wake alive ready vdd 0 correlator_cosim

.control
set num_threads=1
save v(wake) v(rx) v(clk)
tran 1n 27u

* Read wake after each event
let wake_rise = -1
let wake_fall = -1
let wake_wrong = -1
let wake_frame = -1
let wake_cleared = -1
meas tran wake_rise when v(wake)=0.6 rise=1
meas tran wake_fall when v(wake)=0.6 fall=1
meas tran wake_wrong find v(wake) at=12.5u
meas tran wake_frame find v(wake) at=24u
meas tran wake_cleared find v(wake) at=26.5u
echo "wake_rise = $&wake_rise"
echo "wake_fall = $&wake_fall"
echo "wake_wrong = $&wake_wrong"
echo "wake_frame = $&wake_frame"
echo "wake_cleared = $&wake_cleared"
.endc

.end
