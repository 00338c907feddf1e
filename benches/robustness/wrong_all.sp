Lithe-Wake one-bit-wrong frame of 0xF5 at -20 dBm
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/correlator_cosim.spice
.include $ROOT/benches/rfsource.inc

* flip one address bit of 0xF5 (bit 7 is the MSB, sent first)
.param flipped = {bit}
.param frame = {245 + (1 - 2 * (floor(245 / pow(2, flipped)) - 2 * floor(245 / pow(2, flipped + 1)))) * pow(2, flipped)}
.param b7 = {floor(frame / 128) - 2 * floor(frame / 256)}
.param b6 = {floor(frame / 64) - 2 * floor(frame / 128)}
.param b5 = {floor(frame / 32) - 2 * floor(frame / 64)}
.param b4 = {floor(frame / 16) - 2 * floor(frame / 32)}
.param b3 = {floor(frame / 8) - 2 * floor(frame / 16)}
.param b2 = {floor(frame / 4) - 2 * floor(frame / 8)}
.param b1 = {floor(frame / 2) - 2 * floor(frame / 4)}
.param b0 = {frame - 2 * floor(frame / 2)}

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* clock through a source impedance, phased on the start bit as in the wrong bench
.include $ROOT/benches/start_clock.inc

* settle, start bit and the eight address bits
venv env 0 pwl(0 0 1u 0 1.005u 1 2u 1 2.005u {b7} 3u {b7} 3.005u {b6} 4u {b6} 4.005u {b5} 5u {b5}
+ 5.005u {b4} 6u {b4} 6.005u {b3} 7u {b3} 7.005u {b2} 8u {b2} 8.005u {b1} 9u {b1} 9.005u {b0}
+ 10u {b0} 10.005u 0)
xsource env rf_in rfsource pdbm=-20

* receiver and correlator set to 0xF5
xfe rf_in iref clk vdd ready rx vdd 0 frontend
vreset rst_n 0 pwl(0 0 0.3u 0 0.302u {vdd})
vclear clear 0 0
xcorrelator clk rst_n rx clear vdd vdd vdd vdd vdd 0 vdd 0 vdd wake alive ready vdd 0 correlator_cosim

* frame value for the record
vframe sent 0 {frame}
rframe sent 0 1meg

* Integrate as the frame benches do (design notes).
.option method=trap reltol=1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(wake) v(alive) v(rx) v(clk) v(env) v(sent) v(xfe.bb_p) v(xfe.bb_n)
tran 50p 10.6u 0 100p
wrdata wrong_all.txt v(wake) v(alive) v(rx) v(clk) v(env) v(xfe.bb_p) v(xfe.bb_n)
let sent = v(sent)[0]
print sent
.endc
.end
