* Lithe-Wake bias
.subckt bias iref ib_lna ib_buf ib_det ib_bb ib_th vdd vss

* reference diode stack
xn_ref ref_g ref_g vss vss sg13_lv_nmos w=40u l=2u ng=5    ; 4 um fingers throughout, so narrow-width shifts cancel in weak inversion
xn_ref_cas iref iref ref_g vss sg13_lv_nmos w=40u l=2u ng=5    ; same as xn_ref; its gate sets both cascodes

* Widlar PTAT source
xn_ptat1 ptat_c ref_g ptat_s vss sg13_lv_nmos w=40u l=2u ng=5    ; eight units give the 8:1 density step
xn_ptat2 ptat_c ref_g ptat_s vss sg13_lv_nmos w=40u l=2u ng=5
xn_ptat3 ptat_c ref_g ptat_s vss sg13_lv_nmos w=40u l=2u ng=5
xn_ptat4 ptat_c ref_g ptat_s vss sg13_lv_nmos w=40u l=2u ng=5
xn_ptat5 ptat_c ref_g ptat_s vss sg13_lv_nmos w=40u l=2u ng=5
xn_ptat6 ptat_c ref_g ptat_s vss sg13_lv_nmos w=40u l=2u ng=5
xn_ptat7 ptat_c ref_g ptat_s vss sg13_lv_nmos w=40u l=2u ng=5
xn_ptat8 ptat_c ref_g ptat_s vss sg13_lv_nmos w=40u l=2u ng=5
xr_ptat ptat_s vss vss rppd w=1u l=28u b=0    ; about 7.3 kohm puts the PTAT branch near 10 uA at 27 C
xn_ptat_cas ptat_d iref ptat_c vss sg13_lv_nmos w=160u l=2u ng=20    ; four units: 50 mV less Vgs leaves the units 3.5 UT of Vds at ff, 105 C, 1.08 V

* PTAT PMOS mirror
xp_ptat ptat_d ptat_d vdd vdd sg13_lv_pmos w=4u l=2u ng=4        ; diode for the 10 uA PTAT branch
xp_buf ib_buf ptat_d vdd vdd sg13_lv_pmos w=4u l=2u ng=4         ; 10 uA PTAT into the buffer mirror
xp_bb ib_bb ptat_d vdd vdd sg13_lv_pmos w=2u l=2u ng=2           ; 5 uA PTAT into the baseband tail mirror
xp_lna_ptat ib_lna ptat_d vdd vdd sg13_lv_pmos w=2u l=2u ng=2    ; PTAT half of the lna reference

* constant NMOS copies
xn_const const_c ref_g vss vss sg13_lv_nmos w=40u l=2u ng=5    ; 10 uA constant into the PMOS mirror below
xn_const_cas const_d iref const_c vss sg13_lv_nmos w=40u l=2u ng=5    ; same as xn_ref_cas, so xn_const sees the Vds of xn_ref
xn_det ib_det ref_g vss vss sg13_lv_nmos w=6u l=2u ng=1        ; 2 uA sunk from the detector diode; the width allows for its higher Vds

* constant PMOS mirror
xp_const const_d const_d vdd vdd sg13_lv_pmos w=10u l=2u ng=10    ; diode for the 10 uA constant branch
xp_lna_const ib_lna const_d vdd vdd sg13_lv_pmos w=6u l=2u ng=6   ; constant part of the lna reference, 6 uA keeps the lna current at slow
xp_th ib_th const_d vdd vdd sg13_lv_pmos w=3u l=2u ng=3           ; 3 uA into the threshold mirror, flat over temperature

* mirror gate decoupling
xc_ptat ptat_d vdd cap_cmim w=10u l=10u
xc_const const_d vdd cap_cmim w=10u l=10u
.ends bias
