* Clocked comparator: StrongARM sampled at the falling clock edge, NAND SR latch holds rx
* rx is 1 when inp was above inn at the last falling edge of clk.
.subckt comparator inp inn clk rx vdd vss

* clock inverters: ev is high while clk is low, so each falling edge starts a decision
xckn1 ck1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ; small first stage, light load on the clk pin
xckp1 ck1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS for a centred trip point
xckn2 ck2 ck1 vss vss sg13_lv_nmos w=1u l=0.13u ; fan-out of two
xckp2 ck2 ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS
xckn3 ev ck2 vss vss sg13_lv_nmos w=2u l=0.13u ; drives the tail and four reset gates, about 30 fF
xckp3 ev ck2 vdd vdd sg13_lv_pmos w=4u l=0.13u ; twice the NMOS, edges near 0.1 ns

* StrongARM core
xtail tail ev vss vss sg13_lv_nmos w=2u l=0.13u ; switch, sized so the pair sets the current
xinp di1 inp tail vss sg13_lv_nmos w=6u l=1u ng=2 ; small gate for little kickback; the baseband's gain of about 18 hides its offset
xinn di2 inn tail vss sg13_lv_nmos w=6u l=1u ng=2 ; same as xinp
xlatn1 on op di1 vss sg13_lv_nmos w=2u l=0.5u ; latch NMOS; its mismatch sets most of the comparator's offset (design notes)
xlatn2 op on di2 vss sg13_lv_nmos w=2u l=0.5u ; same as xlatn1
xlatp1 on op vdd vdd sg13_lv_pmos w=2u l=0.5u ; latch PMOS, same channel as the NMOS
xlatp2 op on vdd vdd sg13_lv_pmos w=2u l=0.5u ; same as xlatp1

* reset every internal node to vdd while ev is low
xrst1 on ev vdd vdd sg13_lv_pmos w=1u l=0.13u ; output reset
xrst2 op ev vdd vdd sg13_lv_pmos w=1u l=0.13u ; same as xrst1
xrst3 di1 ev vdd vdd sg13_lv_pmos w=1u l=0.13u ; pair drain reset, removes memory of the last decision
xrst4 di2 ev vdd vdd sg13_lv_pmos w=1u l=0.13u ; same as xrst3

* buffer op and on, so that the latch's stored state does not load them unequally
* (a NAND input's gate charge depends on its partner's state, which gave 1 mV of hysteresis)
xbon1 onb on vss vss sg13_lv_nmos w=2u l=0.13u ; strong pull-down: onb stays low until on falls near the NMOS threshold
xbop1 onb on vdd vdd sg13_lv_pmos w=0.5u l=1u ; weak and long: the inverter trips low, below the common dip of op and on
xbon2 ond onb vss vss sg13_lv_nmos w=0.5u l=0.13u ; restores the polarity of on
xbop2 ond onb vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS
xbpn1 opb op vss vss sg13_lv_nmos w=2u l=0.13u ; same as xbon1, on op
xbpp1 opb op vdd vdd sg13_lv_pmos w=0.5u l=1u ; same as xbop1
xbpn2 opd opb vss vss sg13_lv_nmos w=0.5u l=0.13u ; same as xbon2
xbpp2 opd opb vdd vdd sg13_lv_pmos w=1u l=0.13u ; same as xbop2

* NAND SR latch: ond or opd falls to set or reset, both high in reset hold the state
xna1 q ond nab1 vss sg13_lv_nmos w=1u l=0.13u ; ond low sets q, inputs are active low
xna2 nab1 qb vss vss sg13_lv_nmos w=1u l=0.13u ; series pair of the NAND
xpa1 q ond vdd vdd sg13_lv_pmos w=1u l=0.13u ; NAND pull-up
xpa2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ; NAND pull-up
xnb1 qb opd nab2 vss sg13_lv_nmos w=1u l=0.13u ; opd low resets q
xnb2 nab2 q vss vss sg13_lv_nmos w=1u l=0.13u ; series pair of the NAND
xpb1 qb opd vdd vdd sg13_lv_pmos w=1u l=0.13u ; NAND pull-up
xpb2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ; NAND pull-up

* rx driver on q, with a dummy stage on qb so that both latch outputs see equal gates
xrxn1 rxb q vss vss sg13_lv_nmos w=0.5u l=0.13u ; small stage on q
xrxp1 rxb q vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS
xdmn qdm qb vss vss sg13_lv_nmos w=0.5u l=0.13u ; dummy stage on qb, equal load to xrxn1
xdmp qdm qb vdd vdd sg13_lv_pmos w=1u l=0.13u ; dummy stage on qb, equal load to xrxp1
xrxn2 rx rxb vss vss sg13_lv_nmos w=1u l=0.13u ; drives the rx pin and the correlator input
xrxp2 rx rxb vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS

* wiring estimates
xwdi1 di1 vss cparasitic c=3f
xwdi2 di2 vss cparasitic c=3f
xwop op vss cparasitic c=2f
xwon on vss cparasitic c=2f
xwev ev vss cparasitic c=5f
xwrx rx vss cparasitic c=10f
.ends comparator
