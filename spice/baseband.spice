* Baseband stage: a matched gain stage that carries the slicing threshold, then a limiting
* stage that hides the comparator's offset and kickback from the detector
.subckt baseband inp inn outp outn ib ith vdd vss

* first stage: amplify the envelope
* The drains are crossed so that o1p rises with inp - inn. At 200 um2 a 2 um channel gives
* about 40 mV more Vgs at slow than 0.5 um, and that Vgs is the whole Vds headroom of the pair.
xpairp o1n inp tail vss sg13_lv_nmos w=100u l=2u ng=10 ; 200 um2 for 0.3 mV pair sigma, 0.3 pF gate
xpairn o1p inn tail vss sg13_lv_nmos w=100u l=2u ng=10 ; same as xpairp

* first stage loads
xloadp vdd o1p vss rppd w=1u l=18u b=9 ; 49 kohm, leaves 10 mV over 4 UT + 50 mV of pair Vds at slow
xloadn vdd o1n vss rppd w=1u l=18u b=9 ; same as xloadp

* mirror the PTAT tail into both stages
xtaild ib ib vss vss sg13_lv_nmos w=4u l=16u ng=4 ; 64 um2 for 0.4 % copy sigma, ib pin 0.66 V at slow
xtail tail ib vss vss sg13_lv_nmos w=4u l=16u ng=4 ; 1:1, 5 uA at 27 C
xtail2 tail2 ib vss vss sg13_lv_nmos w=4u l=16u ng=4 ; 1:1, 5 uA for the second stage

* sink the threshold current from o1p
xthd ith ith vss vss sg13_lv_nmos w=19u l=40u ng=38 ; 760 um2; 40 um channels for the overdrive that keeps the copy sigma low
xth o1p ith vss vss sg13_lv_nmos w=4.5u l=40u ng=9 ; 9 of 38 fingers, 0.76 uA at 27 C

* sink a PTAT part from o1n, so the threshold current falls as the pair's gm/I falls
* The tail rises 1.33 times from -40 to 105 C, less than absolute temperature, so a constant
* threshold current alone gives a threshold that rises 1.2 times over that range.
xthn1 o1n ib thn1 vss sg13_lv_nmos w=1u l=16u ng=1 ; four tail fingers in series copy a quarter finger, 0.31 uA at 27 C
xthn2 thn1 ib thn2 vss sg13_lv_nmos w=1u l=16u ng=1
xthn3 thn2 ib thn3 vss sg13_lv_nmos w=1u l=16u ng=1
xthn4 thn3 ib vss vss sg13_lv_nmos w=1u l=16u ng=1

* second stage: limiting gain of about 5, so the comparator's offset counts about 18 times less
* at the detector output; the drains are crossed as in the first stage
xpair2p outn o1p tail2 vss sg13_lv_nmos w=25u l=2u ng=5 ; 50 um2, 0.55 mV sigma, 0.15 mV at the detector
xpair2n outp o1n tail2 vss sg13_lv_nmos w=25u l=2u ng=5 ; same as xpair2p
xload2p vdd outp vss rppd w=1u l=24u b=12 ; 84 kohm, 200 mV below vdd keeps the comparator pair on at slow
xload2n vdd outn vss rppd w=1u l=24u b=12 ; same as xload2p

* hold the comparator inputs against its kickback; 84 kohm with 0.27 pF is a 23 ns pole
xholdp outp vss cap_cmim w=12u l=12u ; 0.22 pF, holds the comparator's kick to about 30 mV at tt
xholdn outn vss cap_cmim w=12u l=12u ; same as xholdp

* add wiring estimates
xwireinp inp vss cparasitic c=5f
xwireinn inn vss cparasitic c=5f
xwireo1p o1p vss cparasitic c=5f
xwireo1n o1n vss cparasitic c=5f
xwireoutp outp vss cparasitic c=5f
xwireoutn outn vss cparasitic c=5f
.ends baseband
