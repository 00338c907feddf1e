* Lithe-Wake signal and replica peak detectors
.subckt detector in sig rep ib vdd vss

* source mirror
xp_diode ib ib vdd vdd sg13_lv_pmos w=10u l=4u ng=1       ; 40 um2, matches the two sources below
xp_src_sig sig ib vdd vdd sg13_lv_pmos w=10u l=4u ng=1    ; 2 uA, 40 um2 for 0.17 mV of threshold sigma
xp_src_rep rep ib vdd vdd sg13_lv_pmos w=10u l=4u ng=1

* followers, n-well tied to source
xp_sig vss in sig sig sg13_lv_pmos w=50u l=1u ng=10    ; 50 um2 for matching, weak inversion at 2 uA
xp_rep vss lp2 rep rep sg13_lv_pmos w=50u l=1u ng=10

* hold capacitors
xc_sig sig vss cap_cmim w=20u l=20u                       ; 0.6 pF, with 0.5 pF of baseband gate keeps ripple near 2 mV
xc_rep rep vss cap_cmim w=20u l=20u

* replica lowpass
xr_lp1 in lp1 vss rppd w=0.5u l=40u b=0                   ; about 21 kohm a section
xc_lp1_vdd lp1 vdd cap_cmim w=10u l=10u                   ; returned mostly to vdd, since the buffer output follows vdd
xc_lp1_vss lp1 vss cap_cmim w=5u l=5u
xr_lp2 lp1 lp2 vss rppd w=0.5u l=40u b=0
xc_lp2_vdd lp2 vdd cap_cmim w=10u l=10u
xc_lp2_vss lp2 vss cap_cmim w=5u l=5u

* wiring estimates
xw_in in vss cparasitic c=10f
xw_sig sig vss cparasitic c=15f
xw_rep rep vss cparasitic c=15f
.ends detector
