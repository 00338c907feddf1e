* Lithe-Wake source-follower buffer
.subckt buffer in out ib vdd vss

* coupling and gate bias
xc_couple in gate cap_cmim w=20u l=20u    ; about 0.3 pF, small loss against the follower gate
xw_plate gate vss cparasitic c=12f                        ; bottom plate (MINUS) to substrate, about 2 % of the MIM
xr_gate vdd gate vss rppd w=0.5u l=200u b=0               ; about 100 kohm, high-pass near 3 MHz

* follower
xn_follow vdd gate out vss sg13_lv_nmos w=40u ng=8 l=0.13u    ; low overdrive keeps the output up at slow_cold

* sink
xn_diode ib ib vss vss sg13_lv_nmos w=1.4u l=0.26u ng=1    ; 1/30 of the sink
xn_sink out ib vss vss sg13_lv_nmos w=30u l=0.26u ng=6    ; 300 uA slews the conducting detector gate at the carrier

* wiring estimates
xw_gate gate vss cparasitic c=10f
xw_out out vss cparasitic c=10f
.ends buffer
