* Lithe-Wake RF amplifier
.subckt lna in out ib en vdd vss

* Enable: with en low the cascode gate is pulled to vss, which stops the CS-CG pair, its resistor
* is cut at the vdd end (finding 34 of the design review), and the gate bias is cut from the
* diode's drain so that the gate keeps its level behind the off-chip DC block.
xinv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; local inverter for the switches
xinv_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsw_cas cas_top enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; 5 uA, a few mV
xoff_cas cas enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; holds the CG gate at vss in sleep
xhold ib en ibg vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; gate charging current only

* gate bias
xn_diode ib ibg vss vss sg13_lv_nmos w=2.2u l=0.13u ng=1    ; sets 400 uA in the CS device from 11 uA
xc_diode ibg vss cap_cmim w=20u l=20u                      ; grounds the far end of the bias resistor at RF
xr_gate ibg in vss rppd w=0.5u l=100u b=0                  ; about 52 kohm, well above the match impedance at the gate

* cascode bias
xr_cas cas_top cas vss rppd w=0.5u l=100u b=0                 ; about 5 uA into the diode stack
xn_cas1 cas cas cas_mid vss sg13_lv_nmos w=1u l=0.5u ng=1    ; two diodes put the CG gate near 0.85 V
xn_cas2 cas_mid cas_mid vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xc_cas cas vss cap_cmim w=20u l=20u                       ; AC ground for the CG gate

* CS-CG pair
xn_cs mid in vss vss sg13_lv_nmos w=80u l=0.13u ng=16    ; gm near 5 mS at 400 uA, moderate inversion
xn_cg out cas mid vss sg13_lv_nmos w=20u l=0.13u ng=4     ; half width halves its drain capacitance at the output

* load
xr_load vdd out vss rppd w=2u l=12u b=0    ; about 1.5 kohm, 0.6 V drop at 400 uA
.ends lna
