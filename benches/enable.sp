Lithe-Wake enable: sleep, then en rises with no carrier
.include $ROOT/spice/frontend.spice
.include $ROOT/benches/rfsource.inc

* supply, and en with the reference from the host
* The receiver starts on, sleeps for 5 us with the reference off, and runs 3.05 us after en rises.
.param t_sleep=0.2u t_wake=5.22u
vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep + 2n} 0 {t_wake} 0 {t_wake + 2n} {vdd})
iref vdd iref pwl(0 10u {t_sleep} 10u {t_sleep + 2n} 0 {t_wake} 0 {t_wake + 2n} 10u)

* clock through a source impedance, running through sleep
vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
rclock clock_source clk 1k

* no carrier
venv env 0 0
xsource env rf_in rfsource pdbm=-40

* receiver
xfe rf_in iref clk en ready rx vdd 0 frontend

* ready: en through two flops on the rising clock edge, as the correlator makes it
* The flops are XSPICE models rather than the co-simulated correlator, so the bench also runs in
* the copies that signoff makes for planted faults, where the compiled correlator is not built.
aslice [en clk] [en_digital clk_digital] slicer
.model slicer adc_bridge (in_low=0.6 in_high=0.6 rise_delay=5p fall_delay=5p)
aflop1 en_digital clk_digital null null en_first en_first_n flop
aflop2 en_first clk_digital null null ready_digital ready_n flop
.model flop d_dff (clk_delay=1n ic=1)
adrive [ready_digital] [ready_fixed] driver
.model driver dac_bridge (out_low=0 out_high=1.2 out_undef=0.6 t_rise=5p t_fall=5p)
bready ready 0 v = v(ready_fixed)*{vdd}/1.2

* threshold sinks, read by replicas
* Each replica is drawn as its sink in the baseband cell, switch included, and sees that sink's
* gate and drain through voltage sources, so it loads no net.
ethg th_g 0 xfe.xchain.xbb.ithg 0 1
ethd th_d 0 xfe.xchain.xbb.o1p 0 1
vthd th_d th_dm 0
xth_a th_dm th_g th_m 0 sg13_lv_nmos w=3.45u l=10u ng=1
xth_sw th_m en th_ms 0 sg13_lv_nmos w=1u l=0.13u ng=1
xth_b th_ms th_g 0 0 sg13_lv_nmos w=3.45u l=10u ng=1
etng tn_g 0 xfe.xchain.xbb.ibg 0 1
etnd tn_d 0 xfe.xchain.xbb.o1n 0 1
vtnd tn_d tn_dm 0
xtn1 tn_dm tn_g tn1 0 sg13_lv_nmos w=0.82u l=10u ng=1
xtn2 tn1 tn_g tn2 0 sg13_lv_nmos w=0.82u l=10u ng=1
xtn3 tn2 tn_g tn3 0 sg13_lv_nmos w=0.82u l=10u ng=1
xtn_sw tn3 en tn3s 0 sg13_lv_nmos w=1u l=0.13u ng=1
xtn4 tn3s tn_g tn4 0 sg13_lv_nmos w=0.82u l=10u ng=1
xtn5 tn4 tn_g tn5 0 sg13_lv_nmos w=0.82u l=10u ng=1
xtn6 tn5 tn_g 0 0 sg13_lv_nmos w=0.82u l=10u ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rx) v(clk) v(en) v(ready) i(vdd) v(xfe.rep) v(xfe.sig) i(vthd) i(vtnd)
* A 1 ns step limit serves here, since the pulse clock sets breakpoints at its edges and there is
* no carrier; every figure matched a run at 250 ps at tt, in 55 % of the time (design notes).
tran 1n 8.3u 0 1n
wrdata enable.txt v(rx) v(clk) v(en) v(ready) i(vdd) v(xfe.rep) v(xfe.sig) i(vthd) i(vtnd)
.endc
.end
