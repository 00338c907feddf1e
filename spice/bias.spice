* Lithe-Wake bias
.subckt bias iref ib_lna ib_buf ib_det ib_bb ib_th vdd vss

* reference diode stack
xn_ref ref_g ref_g vss vss sg13_lv_nmos w=80u l=4u ng=10    ; 8 um fingers throughout; 4 um channels halve the copy sigma of 2 um
xn_ref_cas iref iref ref_g vss sg13_lv_nmos w=40u l=2u ng=5    ; sets the gates of both cascodes; only the cascodes must match it

* Widlar PTAT source
xn_ptat1 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=10    ; eight units give the 8:1 density step
xn_ptat2 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=10
xn_ptat3 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=10
xn_ptat4 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=10
xn_ptat5 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=10
xn_ptat6 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=10
xn_ptat7 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=10
xn_ptat8 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=10
xr_ptat ptat_s vss vss rppd w=2u l=56u b=0    ; about 7.3 kohm puts the PTAT branch near 10 uA at 27 C; 2 um wide for matching
xn_ptat_cas ptat_d iref ptat_c vss sg13_lv_nmos w=160u l=2u ng=20    ; four times xn_ref_cas: 45 mV less Vgs leaves the units 3 UT of Vds at ff, 105 C, 1.08 V

* PTAT PMOS mirror
xp_ptat ptat_d ptat_d vdd vdd sg13_lv_pmos w=16u l=4u ng=8        ; diode for the 10 uA PTAT branch; 8 fingers leave 0.5 V at ptat_d for the cascode
xp_buf ib_buf ptat_d vdd vdd sg13_lv_pmos w=16u l=4u ng=8         ; 10 uA PTAT into the buffer mirror
xp_bb ib_bb ptat_d vdd vdd sg13_lv_pmos w=8u l=4u ng=4           ; 5 uA PTAT into the baseband tail mirror
xp_lna_ptat ib_lna ptat_d vdd vdd sg13_lv_pmos w=8u l=4u ng=4    ; PTAT part of the lna reference

* constant NMOS copies
xn_const const_c ref_g vss vss sg13_lv_nmos w=160u l=4u ng=20    ; 20 uA constant into the PMOS mirror below; two units halve the threshold's copy variance
xn_const_cas const_d iref const_c vss sg13_lv_nmos w=80u l=2u ng=10    ; twice xn_ref_cas at twice its current, so xn_const sees the Vds of xn_ref at any vdd
xn_det ib_det ref_g vss vss sg13_lv_nmos w=10u l=4u ng=1        ; about 1.8 uA sunk from the detector diode at 27 C, set from a simulated ratio

* constant PMOS mirror
xp_const const_d const_d vdd vdd sg13_lv_pmos w=40u l=4u ng=20    ; diode for the 20 uA constant branch
xp_lna_const ib_lna const_d vdd vdd sg13_lv_pmos w=12u l=4u ng=6   ; 6 uA constant part of the lna reference keeps the lna current at slow
xp_th ib_th const_d th_m vdd sg13_lv_pmos w=12u l=4u ng=6         ; two in series copy 3 uA into the threshold mirror at four times the area
xp_th_hi th_m const_d vdd vdd sg13_lv_pmos w=12u l=4u ng=6

* mirror gate decoupling
xc_ptat ptat_d vdd cap_cmim w=10u l=10u
xc_const const_d vdd cap_cmim w=10u l=10u
.ends bias
