* Lithe-Wake bias
.subckt bias iref ib_lna ib_buf ib_det ib_bb ib_th vdd vss

* Every NMOS on ref_g has 40 um fingers, because the kit's NMOS threshold falls with finger width
* (about 40 mV from 8 to 40 um at 4 um channels) and copies keep their ratio only at equal fingers.

* reference diode stack
xn_ref ref_g ref_g vss vss sg13_lv_nmos w=80u l=4u ng=2    ; 4 um channels halve the copy sigma of 2 um
xn_ref_cas iref iref ref_g vss sg13_lv_nmos w=40u l=2u ng=5    ; sets both cascode gates; 8 um fingers lift them by their higher threshold

* Widlar PTAT source
xn_ptat1 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=2    ; eight units give the 8:1 density step
xn_ptat2 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=2
xn_ptat3 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=2
xn_ptat4 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=2
xn_ptat5 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=2
xn_ptat6 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=2
xn_ptat7 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=2
xn_ptat8 ptat_c ref_g ptat_s vss sg13_lv_nmos w=80u l=4u ng=2
xr_ptat ptat_s vss vss rppd w=2u l=57u b=0    ; about 7.4 kohm, 9.7 uA at 27 C with the units' Vds set below; 2 um wide for matching
xn_ptat_cas ptat_d iref ptat_c vss sg13_lv_nmos w=160u l=2u ng=2    ; four times xn_ref_cas at 80 um fingers leaves the units 113 mV of Vds at ff, 105 C, 1.08 V

* PTAT PMOS mirror, 8 um fingers
xp_ptat ptat_d ptat_d vdd vdd sg13_lv_pmos w=16u l=4u ng=2        ; diode for the 10 uA PTAT branch, leaves 0.5 V at ptat_d for the cascode
xp_buf ib_buf ptat_d vdd vdd sg13_lv_pmos w=16u l=4u ng=2         ; 10 uA PTAT into the buffer mirror
xp_bb ib_bb ptat_d vdd vdd sg13_lv_pmos w=8u l=4u ng=1           ; 5 uA PTAT into the baseband tail mirror
xp_lna_ptat ib_lna ptat_d vdd vdd sg13_lv_pmos w=8u l=4u ng=1    ; PTAT part of the lna reference

* constant NMOS copies
xn_const const_c ref_g vss vss sg13_lv_nmos w=160u l=4u ng=4    ; 20 uA constant into the PMOS mirror below; two units halve the threshold's copy variance
xn_const_cas const_d iref const_c vss sg13_lv_nmos w=80u l=2u ng=5    ; twice xn_ref_cas at twice its current; 16 um fingers hold xn_const near the Vds of xn_ref at any vdd

* detector sink, about 1.8 uA at 27 C
* Three reference fingers in series, because a narrower finger on ref_g copies with a threshold
* offset that changes the current by up to 20 % over the corners.
xn_det ib_det ref_g det_m1 vss sg13_lv_nmos w=40u l=4u ng=1
xn_det_mid det_m1 ref_g det_m2 vss sg13_lv_nmos w=40u l=4u ng=1
xn_det_lo det_m2 ref_g vss vss sg13_lv_nmos w=40u l=4u ng=1

* constant PMOS mirror, 10 and 12 um fingers
* The kit's PMOS current per width jumps above about 20 um fingers, so no PMOS finger is wider than 12 um.
xp_const const_d const_d vdd vdd sg13_lv_pmos w=40u l=4u ng=4    ; diode for the 20 uA constant branch
xp_lna_const ib_lna const_d vdd vdd sg13_lv_pmos w=12u l=4u ng=1   ; 6 uA constant part of the lna reference keeps the lna current at slow
xp_th ib_th const_d th_m vdd sg13_lv_pmos w=12u l=4u ng=1         ; two in series copy 3 uA into the threshold mirror at four times the area
xp_th_hi th_m const_d vdd vdd sg13_lv_pmos w=12u l=4u ng=1

* mirror gate decoupling
xc_ptat ptat_d vdd cap_cmim w=10u l=10u
xc_const const_d vdd cap_cmim w=10u l=10u
.ends bias
