* Baseband stage
.subckt baseband inp inn outp outn ib ith vdd vss

* amplify the envelope
* The drains are crossed so that outp rises with inp - inn. At 200 um2 a 2 um channel gives
* about 40 mV more Vgs at slow than 0.5 um, and that Vgs is the whole Vds headroom of the pair.
xpairp outn inp tail vss sg13_lv_nmos w=100u l=2u ng=10 ; 200 um2 for 0.3 mV pair sigma, 0.3 pF gate
xpairn outp inn tail vss sg13_lv_nmos w=100u l=2u ng=10 ; same as xpairp

* load the drains
xloadp vdd outp vss rppd w=1u l=18u b=9 ; 49 kohm, leaves 10 mV over 4 UT + 50 mV of pair Vds at slow
xloadn vdd outn vss rppd w=1u l=18u b=9 ; same as xloadp

* mirror the PTAT tail
xtaild ib ib vss vss sg13_lv_nmos w=4u l=16u ng=4 ; 64 um2 for 0.4 % copy sigma, ib pin 0.66 V at slow
xtail tail ib vss vss sg13_lv_nmos w=4u l=16u ng=4 ; 1:1, 5 uA at 27 C

* sink the threshold current from outp
xthd ith ith vss vss sg13_lv_nmos w=7u l=20u ng=14 ; 14 fingers, 140 um2 for 0.8 % copy sigma at 1 uA
xth outp ith vss vss sg13_lv_nmos w=3u l=20u ng=6 ; 6 of 14 fingers, 0.43 uA, 6 mV over the pair's gm

* add wiring estimates
xwireinp inp vss cparasitic c=5f
xwireinn inn vss cparasitic c=5f
xwireoutp outp vss cparasitic c=5f
xwireoutn outn vss cparasitic c=5f
.ends baseband
