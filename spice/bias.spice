* Lithe-Wake bias
.subckt bias iref ib_lna ib_buf ib_det ib_bb ib_th en vdd vss

* Enable: with en low a series switch opens every branch, and every mirror gate is cut from its
* diode's drain, so that it keeps its charge through sleep and each copy comes back at its own
* current within the settle. Sources stay on the rails, so no held gate rides on a floating
* node. The reference is cut below its cascode, so the cascode gate at the iref pin keeps its
* charge too while the host's reference is off.
xinv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; local inverter for the PMOS branch switches
xinv_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Every copy of the reference runs in strong inversion, at least 0.2 V over threshold at
* slow_cold, where a millivolt of threshold difference moves it by under 1 %. Only the
* Widlar pair runs in weak inversion, because its PTAT law needs it.

* reference stack
xn_ref_cas iref iref ref_s vss sg13_lv_nmos w=40u l=1u ng=1    ; weak inversion, sets the cascode gates and keeps iref under 0.8 V
xsw_ref ref_s en ref_d vss sg13_lv_nmos w=4u l=0.13u ng=1    ; branch switch, a few mV at 10 uA, same in the constant branch so both copies see it
xhold_ref ref_d en ref_g vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; hold switch, carries only the gate's charging current
xn_ref_a ref_d ref_g vss vss sg13_lv_nmos w=4u l=8u ng=1      ; two 5 uA units, the same unit in every copy
xn_ref_b ref_d ref_g vss vss sg13_lv_nmos w=4u l=8u ng=1

* constant copy into the PMOS mirror
xn_const_cas const_dd iref const_s vss sg13_lv_nmos w=40u l=1u ng=1    ; as xn_ref_cas, holds xn_const at the reference's Vds up to 1.32 V
xsw_const const_s en const_c vss sg13_lv_nmos w=4u l=0.13u ng=1    ; as xsw_ref
xn_const_a const_c ref_g vss vss sg13_lv_nmos w=4u l=8u ng=1
xn_const_b const_c ref_g vss vss sg13_lv_nmos w=4u l=8u ng=1

* detector sink, 1/6 of the reference
xn_det_cas ib_det iref det_s vss sg13_lv_nmos w=6.6u l=1u ng=1    ; xn_ref_cas's density at 1/6 of its current
xsw_det det_s en det_c vss sg13_lv_nmos w=1u l=0.13u ng=1    ; about the drop of xsw_ref at 1/6 of its current
xn_det_hi det_c ref_g det_m1 vss sg13_lv_nmos w=4u l=8u ng=1     ; three units in series
xn_det_mid det_m1 ref_g det_m2 vss sg13_lv_nmos w=4u l=8u ng=1
xn_det_lo det_m2 ref_g vss vss sg13_lv_nmos w=4u l=8u ng=1

* constant PMOS mirror, 10 and 12 um fingers
* The kit's PMOS current per width jumps above about 20 um fingers, so no PMOS finger is wider than 12 um.
xp_const const_dd const_d vdd vdd sg13_lv_pmos w=20u l=4u ng=2    ; diode for the 10 uA constant branch
xhold_const const_dd en const_d vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; NMOS, which sees vdd less the PMOS diode's 0.5 to 0.6 V
xp_feed wid_f const_d vdd vdd sg13_lv_pmos w=20u l=4u ng=2       ; 10 uA into the Widlar diode
xsw_wid wid_f en wid_d vss sg13_lv_nmos w=4u l=0.13u ng=1    ; branch switch at the low end of the copy
xp_lna_const lna_f const_d vdd vdd sg13_lv_pmos w=12u l=4u ng=1   ; 6 uA constant part of the lna reference keeps the lna current at slow
xp_th th_f const_d th_m vdd sg13_lv_pmos w=12u l=4u ng=1         ; two in series copy 3 uA into the threshold mirror
xsw_th th_f en ib_th vss sg13_lv_nmos w=1u l=0.13u ng=1    ; branch switch, 3 uA
xp_th_hi th_m const_d vdd vdd sg13_lv_pmos w=12u l=4u ng=1

* Widlar PTAT source
* The diode is two units in series and the array four in parallel, an 8:1 density step in six units.
xn_wid_hi wid_d wid_g wid_m vss sg13_lv_nmos w=40u l=1u ng=1
xn_wid_lo wid_m wid_g vss vss sg13_lv_nmos w=40u l=1u ng=1
xhold_wid wid_d en wid_g vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn_ptat1 ptat_c wid_g ptat_s vss sg13_lv_nmos w=40u l=1u ng=1
xn_ptat2 ptat_c wid_g ptat_s vss sg13_lv_nmos w=40u l=1u ng=1
xn_ptat3 ptat_c wid_g ptat_s vss sg13_lv_nmos w=40u l=1u ng=1
xn_ptat4 ptat_c wid_g ptat_s vss sg13_lv_nmos w=40u l=1u ng=1
xr_ptat ptat_s vss vss rppd w=2u l=59u b=0    ; about 7.7 kohm, 9.6 uA at 27 C; 2 um wide for matching
xn_ptat_cas ptat_dd iref ptat_s2 vss sg13_lv_nmos w=4u l=1u ng=1    ; leaves the array within 40 mV of the diode's Vds, since 1 um units show DIBL
xsw_ptat ptat_s2 en ptat_c vss sg13_lv_nmos w=4u l=0.13u ng=1    ; branch switch, a few mV off the array's Vds

* PTAT PMOS mirror, 8 um fingers
xp_ptat ptat_dd ptat_d vdd vdd sg13_lv_pmos w=16u l=4u ng=2        ; diode for the 10 uA PTAT branch
xhold_ptat ptat_dd en ptat_d vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_buf buf_f ptat_d vdd vdd sg13_lv_pmos w=16u l=4u ng=2         ; 10 uA PTAT into the buffer mirror
xsw_buf ib_buf enb buf_f vdd sg13_lv_pmos w=8u l=0.13u ng=1    ; PMOS, since an NMOS with its gate at 1.08 V starves below ib_buf's 0.51 V at slow_cold
xp_bb bb_f ptat_d vdd vdd sg13_lv_pmos w=8u l=4u ng=1           ; 5 uA PTAT into the baseband tail mirror
xsw_bb ib_bb enb bb_f vdd sg13_lv_pmos w=4u l=0.13u ng=1    ; PMOS, since ib_bb sits up to 0.61 V
xp_lna_ptat lna_f ptat_d vdd vdd sg13_lv_pmos w=8u l=4u ng=1    ; PTAT part of the lna reference
xsw_lna ib_lna enb lna_f vdd sg13_lv_pmos w=8u l=0.13u ng=1    ; PMOS for both lna parts, 11 uA, as xsw_buf

* mirror gate decoupling
xc_ptat ptat_d vdd cap_cmim w=10u l=10u
xc_const const_d vdd cap_cmim w=10u l=10u
.ends bias
