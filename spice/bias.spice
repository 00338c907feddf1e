* Lithe-Wake bias
.subckt bias iref ib_lna ib_buf ib_det ib_bb ib_th vdd vss

* reference diode
xn_ref iref iref vss vss sg13_lv_nmos w=40u l=2u ng=5    ; 4 um fingers throughout, so narrow-width shifts cancel in weak inversion

* Widlar PTAT source
xn_ptat1 ptat_d iref ptat_s vss sg13_lv_nmos w=40u l=2u ng=5    ; eight units give the 8:1 density step
xn_ptat2 ptat_d iref ptat_s vss sg13_lv_nmos w=40u l=2u ng=5
xn_ptat3 ptat_d iref ptat_s vss sg13_lv_nmos w=40u l=2u ng=5
xn_ptat4 ptat_d iref ptat_s vss sg13_lv_nmos w=40u l=2u ng=5
xn_ptat5 ptat_d iref ptat_s vss sg13_lv_nmos w=40u l=2u ng=5
xn_ptat6 ptat_d iref ptat_s vss sg13_lv_nmos w=40u l=2u ng=5
xn_ptat7 ptat_d iref ptat_s vss sg13_lv_nmos w=40u l=2u ng=5
xn_ptat8 ptat_d iref ptat_s vss sg13_lv_nmos w=40u l=2u ng=5
xr_ptat ptat_s vss vss rppd w=1u l=30u b=0    ; about 7.8 kohm puts the PTAT branch near 10 uA at 27 C

* PTAT PMOS mirror
xp_ptat ptat_d ptat_d vdd vdd sg13_lv_pmos w=4u l=2u ng=4        ; diode for the 10 uA PTAT branch
xp_buf ib_buf ptat_d vdd vdd sg13_lv_pmos w=4u l=2u ng=4         ; 10 uA PTAT into the buffer mirror
xp_bb ib_bb ptat_d vdd vdd sg13_lv_pmos w=2u l=2u ng=2           ; 5 uA PTAT into the baseband tail mirror
xp_lna_ptat ib_lna ptat_d vdd vdd sg13_lv_pmos w=2u l=2u ng=2    ; PTAT half of the lna reference

* constant NMOS copies
xn_const const_d iref vss vss sg13_lv_nmos w=40u l=2u ng=5    ; 10 uA constant into the PMOS mirror below
xn_det ib_det iref vss vss sg13_lv_nmos w=6u l=2u ng=1        ; 2 uA sunk from the detector diode; the width allows for its higher Vds

* constant PMOS mirror
xp_const const_d const_d vdd vdd sg13_lv_pmos w=10u l=2u ng=10    ; diode for the 10 uA constant branch
xp_lna_const ib_lna const_d vdd vdd sg13_lv_pmos w=5u l=2u ng=5   ; constant half of the lna reference
xp_th ib_th const_d vdd vdd sg13_lv_pmos w=1u l=2.6u ng=1         ; 1 uA threshold current, flat over temperature

* mirror gate decoupling
xc_ptat ptat_d vdd cap_cmim w=10u l=10u
xc_const const_d vdd cap_cmim w=10u l=10u
.ends bias
