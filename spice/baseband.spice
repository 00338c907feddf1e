* Baseband stage: a matched gain stage that carries the slicing threshold, then a limiting
* stage that hides the comparator's offset and kickback from the detector
.subckt baseband inp inn outp outn ib ith en vdd vss

* Enable: with en low a series switch inside each copy's stack opens it, and both mirror gates
* are cut from their diodes' drains, so that they keep their levels and the two threshold sinks
* come back together (finding 32 of the design review).
xhold_ib ib en ibg vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; hold switches carry only the gates' charging current
xhold_th ith en ithg vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* first stage: amplify the envelope
* The drains are crossed so that o1p rises with inp - inn. At 200 um2 a 2 um channel gives
* about 40 mV more Vgs at slow than 0.5 um, and that Vgs is the whole Vds headroom of the pair.
* Each side is four 50 um2 units, drawn ABBA over BAAB.
xpairp_a o1n inp tail vss sg13_lv_nmos w=25u l=2u ng=1 ; 4 x 50 um2 a side for 0.3 mV pair sigma, 0.3 pF gate
xpairp_b o1n inp tail vss sg13_lv_nmos w=25u l=2u ng=1
xpairp_c o1n inp tail vss sg13_lv_nmos w=25u l=2u ng=1
xpairp_d o1n inp tail vss sg13_lv_nmos w=25u l=2u ng=1
xpairn_a o1p inn tail vss sg13_lv_nmos w=25u l=2u ng=1 ; same as xpairp
xpairn_b o1p inn tail vss sg13_lv_nmos w=25u l=2u ng=1
xpairn_c o1p inn tail vss sg13_lv_nmos w=25u l=2u ng=1
xpairn_d o1p inn tail vss sg13_lv_nmos w=25u l=2u ng=1

* first stage loads, each two halves in series, drawn ABBA
xloadp_a vdd loadp vss rppd w=1u l=8.43u b=9 ; two halves of 24.5 kohm; 49 kohm leaves the pair 230 mV of Vds at slow, 50 mV over 4 UT + 50 mV
xloadp_b loadp o1p vss rppd w=1u l=8.43u b=9
xloadn_a vdd loadn vss rppd w=1u l=8.43u b=9 ; same as xloadp
xloadn_b loadn o1n vss rppd w=1u l=8.43u b=9

* mirror the PTAT tail into both stages
* A 16 um channel keeps the copies off the tail node's voltage; each is two 8 um devices in
* series, inside the model's 10 um range.
xtaild_a ib ibg taild vss sg13_lv_nmos w=4u l=8u ng=1 ; 64 um2 for 0.4 % copy sigma
xtaild_b taild ibg vss vss sg13_lv_nmos w=4u l=8u ng=1
xtail_a tail ibg tailm vss sg13_lv_nmos w=4u l=8u ng=1 ; 1:1, 5 uA at 27 C
xsw_tail tailm en tails vss sg13_lv_nmos w=2u l=0.13u ng=1 ; switch in the stack's middle, where it sits low; about 2 mV at 5 uA
xtail_b tails ibg vss vss sg13_lv_nmos w=4u l=8u ng=1
xtail2_a tail2 ibg tail2m vss sg13_lv_nmos w=4u l=8u ng=1 ; 1:1, 5 uA for the second stage
xsw_tail2 tail2m en tail2s vss sg13_lv_nmos w=2u l=0.13u ng=1 ; as xsw_tail
xtail2_b tail2s ibg vss vss sg13_lv_nmos w=4u l=8u ng=1

* sink the threshold current from o1p: one column of two 10 um units against four in the diode
* The mismatch of a strong-inversion copy falls with channel length alone; a hand estimate puts
* the share of a 20 um copy in the threshold sigma near 0.1 mV.
xthd1_a ith ithg thd1 vss sg13_lv_nmos w=4u l=10u ng=1 ; 20 um channels, 320 um2 of diode
xthd1_b thd1 ithg vss vss sg13_lv_nmos w=4u l=10u ng=1
xthd2_a ith ithg thd2 vss sg13_lv_nmos w=4u l=10u ng=1
xthd2_b thd2 ithg vss vss sg13_lv_nmos w=4u l=10u ng=1
xthd3_a ith ithg thd3 vss sg13_lv_nmos w=4u l=10u ng=1
xthd3_b thd3 ithg vss vss sg13_lv_nmos w=4u l=10u ng=1
xthd4_a ith ithg thd4 vss sg13_lv_nmos w=4u l=10u ng=1
xthd4_b thd4 ithg vss vss sg13_lv_nmos w=4u l=10u ng=1
xth_a o1p ithg thm vss sg13_lv_nmos w=3.45u l=10u ng=1 ; 3.45/16 of the diode, 0.69 uA at 27 C, set from simulation with the PTAT part for a flat 6 mV
xsw_th thm en ths vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch in the stack's middle, under 1 mV at 0.7 uA
xth_b ths ithg vss vss sg13_lv_nmos w=3.45u l=10u ng=1

* sink a PTAT part from o1n, so the threshold current falls as the pair's gm/I falls
* The tail rises 1.33 times from -40 to 105 C, less than absolute temperature, so a constant
* threshold current alone gives a threshold that rises 1.2 times over that range.
xthn1 o1n ibg thn1 vss sg13_lv_nmos w=0.82u l=10u ng=1 ; six in series, 0.25 uA at 27 C, width set from simulation
xthn2 thn1 ibg thn2 vss sg13_lv_nmos w=0.82u l=10u ng=1
xthn3 thn2 ibg thn3 vss sg13_lv_nmos w=0.82u l=10u ng=1
xsw_thn thn3 en thn3s vss sg13_lv_nmos w=1u l=0.13u ng=1 ; switch in the stack's middle
xthn4 thn3s ibg thn4 vss sg13_lv_nmos w=0.82u l=10u ng=1
xthn5 thn4 ibg thn5 vss sg13_lv_nmos w=0.82u l=10u ng=1
xthn6 thn5 ibg vss vss sg13_lv_nmos w=0.82u l=10u ng=1

* second stage: limiting gain of about 5, so the comparator's offset counts about 18 times less
* at the detector output; the drains are crossed as in the first stage, units drawn AB over BA
xpair2p_a outn o1p tail2 vss sg13_lv_nmos w=12.5u l=2u ng=1 ; 2 x 25 um2 a side, 0.55 mV sigma, 0.15 mV at the detector
xpair2p_b outn o1p tail2 vss sg13_lv_nmos w=12.5u l=2u ng=1
xpair2n_a outp o1n tail2 vss sg13_lv_nmos w=12.5u l=2u ng=1 ; same as xpair2p
xpair2n_b outp o1n tail2 vss sg13_lv_nmos w=12.5u l=2u ng=1

* second stage loads, two halves in series each, drawn ABBA
xload2p_a vdd load2p vss rppd w=1u l=15.22u b=9 ; two halves of 42 kohm, 84 kohm keeps the comparator pair on at slow
xload2p_b load2p outp vss rppd w=1u l=15.22u b=9
xload2n_a vdd load2n vss rppd w=1u l=15.22u b=9 ; same as xload2p
xload2n_b load2n outn vss rppd w=1u l=15.22u b=9

* hold the comparator inputs against its kickback; 84 kohm with 0.27 pF is a 23 ns pole
xholdp outp vss cap_cmim w=12u l=12u ; 0.22 pF, holds the comparator's kick to about 30 mV at tt
xholdn outn vss cap_cmim w=12u l=12u ; same as xholdp
.ends baseband
