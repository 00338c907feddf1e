* Lithe-Wake source-follower buffer
.subckt buffer in out ib en vdd vss

* Enable: with en low the sink's gate is pulled to vss. Its 0.1 pF comes back from the 10 uA
* feed within a few nanoseconds, so it needs no hold.
xinv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; local inverter for the pull-down
xinv_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoff ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; the feed is off in sleep, so it sinks nothing

* coupling and gate bias
xc_couple in gate cap_cmim w=20u l=20u                    ; about 0.6 pF, small loss against the follower gate
xr_gate vdd gate vss rppd w=0.5u l=23.9u b=7              ; eight 23.9 um legs, 200 um and about 100 kohm in all, high-pass near 3 MHz

* follower
xn_follow vdd gate out vss sg13_lv_nmos w=40u ng=8 l=0.13u    ; low overdrive keeps the output up at slow_cold

* sink
xn_diode ib ib vss vss sg13_lv_nmos w=1.4u l=0.26u ng=1    ; 1 to 21 by width but about 1 to 32 by current, because the narrow diode sits at a higher threshold
xn_sink out ib vss vss sg13_lv_nmos w=30u l=0.26u ng=6    ; 300 uA slews the conducting detector gate at the carrier
.ends buffer
