* Lithe-Wake bias
.subckt bias iref ib_lna ib_buf ib_det ib_bb ib_th vdd vss

* Every copy of the reference runs in strong inversion, at least 0.2 V over threshold at
* slow_cold, where a millivolt of threshold difference moves it by under 1 %. Only the
* Widlar pair runs in weak inversion, because its PTAT law needs it.

* reference stack
xn_ref_cas iref iref ref_g vss sg13_lv_nmos w=40u l=1u ng=1    ; weak inversion, sets the cascode gates and keeps iref under 0.8 V
xn_ref_a ref_g ref_g vss vss sg13_lv_nmos w=4u l=8u ng=1      ; two 5 uA units, the same unit in every copy
xn_ref_b ref_g ref_g vss vss sg13_lv_nmos w=4u l=8u ng=1

* constant copy into the PMOS mirror
xn_const_cas const_d iref const_c vss sg13_lv_nmos w=40u l=1u ng=1    ; as xn_ref_cas, holds xn_const at the reference's Vds up to 1.32 V
xn_const_a const_c ref_g vss vss sg13_lv_nmos w=4u l=8u ng=1
xn_const_b const_c ref_g vss vss sg13_lv_nmos w=4u l=8u ng=1

* detector sink, 1/6 of the reference
xn_det_cas ib_det iref det_c vss sg13_lv_nmos w=6.6u l=1u ng=1    ; xn_ref_cas's density at 1/6 of its current
xn_det_hi det_c ref_g det_m1 vss sg13_lv_nmos w=4u l=8u ng=1     ; three units in series
xn_det_mid det_m1 ref_g det_m2 vss sg13_lv_nmos w=4u l=8u ng=1
xn_det_lo det_m2 ref_g vss vss sg13_lv_nmos w=4u l=8u ng=1

* constant PMOS mirror, 10 and 12 um fingers
* The kit's PMOS current per width jumps above about 20 um fingers, so no PMOS finger is wider than 12 um.
xp_const const_d const_d vdd vdd sg13_lv_pmos w=20u l=4u ng=2    ; diode for the 10 uA constant branch
xp_feed wid_g const_d vdd vdd sg13_lv_pmos w=20u l=4u ng=2       ; 10 uA into the Widlar diode
xp_lna_const ib_lna const_d vdd vdd sg13_lv_pmos w=12u l=4u ng=1   ; 6 uA constant part of the lna reference keeps the lna current at slow
xp_th ib_th const_d th_m vdd sg13_lv_pmos w=12u l=4u ng=1         ; two in series copy 3 uA into the threshold mirror
xp_th_hi th_m const_d vdd vdd sg13_lv_pmos w=12u l=4u ng=1

* Widlar PTAT source
* The diode is two units in series and the array four in parallel, an 8:1 density step in six units.
xn_wid_hi wid_g wid_g wid_m vss sg13_lv_nmos w=40u l=1u ng=1
xn_wid_lo wid_m wid_g vss vss sg13_lv_nmos w=40u l=1u ng=1
xn_ptat1 ptat_c wid_g ptat_s vss sg13_lv_nmos w=40u l=1u ng=1
xn_ptat2 ptat_c wid_g ptat_s vss sg13_lv_nmos w=40u l=1u ng=1
xn_ptat3 ptat_c wid_g ptat_s vss sg13_lv_nmos w=40u l=1u ng=1
xn_ptat4 ptat_c wid_g ptat_s vss sg13_lv_nmos w=40u l=1u ng=1
xr_ptat ptat_s vss vss rppd w=2u l=59u b=0    ; about 7.7 kohm, 9.6 uA at 27 C; 2 um wide for matching
xn_ptat_cas ptat_d iref ptat_c vss sg13_lv_nmos w=4u l=1u ng=1    ; leaves the array within 40 mV of the diode's Vds, since 1 um units show DIBL

* PTAT PMOS mirror, 8 um fingers
xp_ptat ptat_d ptat_d vdd vdd sg13_lv_pmos w=16u l=4u ng=2        ; diode for the 10 uA PTAT branch
xp_buf ib_buf ptat_d vdd vdd sg13_lv_pmos w=16u l=4u ng=2         ; 10 uA PTAT into the buffer mirror
xp_bb ib_bb ptat_d vdd vdd sg13_lv_pmos w=8u l=4u ng=1           ; 5 uA PTAT into the baseband tail mirror
xp_lna_ptat ib_lna ptat_d vdd vdd sg13_lv_pmos w=8u l=4u ng=1    ; PTAT part of the lna reference

* mirror gate decoupling
xc_ptat ptat_d vdd cap_cmim w=10u l=10u
xc_const const_d vdd cap_cmim w=10u l=10u
.ends bias
