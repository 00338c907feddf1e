* Correlator co-simulation wrapper

.subckt correlator_cosim clk rst_n rx clear en a7 a6 a5 a4 a3 a2 a1 a0 wake alive ready vdd vss

* Slice the inputs
* The bridges take fixed levels, so the threshold sits at 0.6 V (half the typical supply)
* and does not follow vdd.
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(rx vss) %vd(clear vss) %vd(en vss)
+ %vd(a7 vss) %vd(a6 vss) %vd(a5 vss) %vd(a4 vss)
+ %vd(a3 vss) %vd(a2 vss) %vd(a1 vss) %vd(a0 vss)]
+ [d_clk d_rst_n d_rx d_clear d_en d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0] slicer
.model slicer adc_bridge (in_low=0.6 in_high=0.6 rise_delay=5p fall_delay=5p)

* Run the compiled RTL
* The bridges take 5 ps instead of the 1 ns default, to keep the added delay far below
* the comparator's 20 ns decision time. The d_cosim output keeps 1 ns, because d_cosim
* cuts the analog step to a third of that delay past an output change. At 5 ps the cut
* failed when wake rose, and the logic ran ahead of ngspice (a time reversal error).
* ngspice lowercases d_cosim strings, so the compiled file is named relative to the run
* folder (build/signoff/CONFIG/spec/BENCH/CORNER) rather than by an absolute path.
acore [d_clk d_rst_n d_rx d_clear d_en d_a7 d_a6 d_a5 d_a4 d_a3 d_a2 d_a1 d_a0] [d_wake d_alive d_ready] rtl
.model rtl d_cosim (simulation="ivlng" sim_args=["../../../../../cosim/correlator.vvp"] delay=1n)

* Drive wake, and ready into the comparator
* The bridge's high level is fixed, so ready is scaled to the supply before it reaches a gate.
aoutput [d_wake d_alive d_ready] [%vd(wake vss) %vd(alive vss) %vd(ready_fixed vss)] driver
bready ready vss v = v(ready_fixed, vss)*v(vdd, vss)/1.2
.model driver dac_bridge (out_low=0 out_high=1.2 out_undef=0.6 t_rise=5p t_fall=5p)

.ends correlator_cosim
