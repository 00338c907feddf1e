* Clocked comparator: integrating NMOS preamplifier, PMOS-input StrongARM latch, NAND SR latch
* rx is 1 when inp was above inn at the last falling edge of clk. With en low the comparator
* is held in its reset phase and rx is 0.
.subckt comparator inp inn clk rx en vdd vss

* clock inverters: ck2 is high and ev low while clk is high (reset) or en is low
xckn1 ck1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u ; small first stage, light load on the clk pin
xckp1 ck1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS for a centred trip point
xckn2 ck2 ck1 ckm vss sg13_lv_nmos w=2u l=0.13u ; NAND of ck1 and en, drives the latch tail, four resets and the ev stage; twice the inverter's NMOS, since two are in series
xcke2 ckm en vss vss sg13_lv_nmos w=2u l=0.13u ; series NMOS of the NAND
xckp2 ck2 ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; NAND pull-up, as the inverter's PMOS
xckq2 ck2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ; en low forces ck2 high, the reset phase
xckn3 ev ck2 vss vss sg13_lv_nmos w=1u l=0.13u ; drives the preamplifier tail and two resets
xckp3 ev ck2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS

* preamplifier: the pair discharges di1 and di2 from vdd and integrates the input difference
* The input common mode (0.85 to 1.15 V) leaves little room below di, and a StrongARM whose
* latch sat on di amplified its input by only 0.7 before the latch fired. The latch now has its
* own PMOS pair, which starts to conduct as di falls through about vdd - 0.5 V, and di1 - di2 is
* then about 4 times the input at tt.
xtail tail ev stop1 vss sg13_lv_nmos w=1u l=0.13u ; switch, small so that ev couples little into tail
xstop1 stop1 opb stop2 vss sg13_lv_nmos w=1u l=0.13u ; opens once the latch has decided, so the tail never collapses (136 mV kick on the inputs)
xstop2 stop2 onb tsrc vss sg13_lv_nmos w=1u l=0.13u ; same as xstop1, other side
xtail1 tsrc vdd vss vss sg13_lv_nmos w=0.5u l=8u ; current limit, holds the pair near weak inversion for high gm/I
xinp di1 inp tail vss sg13_lv_nmos w=16u l=1u ng=2 ; 16 um2, 1.1 mV of the 1.3 mV offset sigma; two 8 um fingers, since extraction writes one device per finger
xinn di2 inn tail vss sg13_lv_nmos w=16u l=1u ng=2 ; same as xinp
xrst3 di1 ev vdd vdd sg13_lv_pmos w=1u l=0.13u ; precharge di1 to vdd
xrst4 di2 ev vdd vdd sg13_lv_pmos w=1u l=0.13u ; same as xrst3

* latch: PMOS pair on di1 and di2, cross-coupled pair, outputs reset to vss
xtail2 ptail ck2 vdd vdd sg13_lv_pmos w=4u l=0.13u ; switch, on while ck2 is low
xin2p pi1 di1 ptail vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; wide, so it conducts early as di falls; 0.24 mV of offset at the input
xin2n pi2 di2 ptail vdd sg13_lv_pmos w=8u l=0.5u ng=2 ; same as xin2p
xlatp1 op on pi1 vdd sg13_lv_pmos w=1u l=0.5u ; cross-coupled PMOS
xlatp2 on op pi2 vdd sg13_lv_pmos w=1u l=0.5u ; same as xlatp1
xlatn1 op on vss vss sg13_lv_nmos w=1u l=0.5u ; cross-coupled NMOS, same channel as the PMOS
xlatn2 on op vss vss sg13_lv_nmos w=1u l=0.5u ; same as xlatn1
xrst1 op ck2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; output reset
xrst2 on ck2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; same as xrst1
xrst5 pi1 ck2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; removes memory of the last decision
xrst6 pi2 ck2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; same as xrst5

* isolate op and on from the SR latch, whose input charge depends on its state
* Both outputs rise together to about 0.45 V before they split, so each inverter trips high.
xbpn1 opb op vss vss sg13_lv_nmos w=0.22u l=1u ; weak and long, small gate on op
xbpp1 opb op vdd vdd sg13_lv_pmos w=1u l=0.13u ; strong, so opb falls only once op is well above that common rise
xbon1 onb on vss vss sg13_lv_nmos w=0.22u l=1u ; same as xbpn1, on on
xbop1 onb on vdd vdd sg13_lv_pmos w=1u l=0.13u ; same as xbpp1

* NAND SR latch: opb or onb falls to set or reset, both high in reset hold the state; en low
* holds qb high, which resets q and rx to 0
xna1 q opb nab1 vss sg13_lv_nmos w=1u l=0.13u ; opb low sets q, inputs are active low
xna2 nab1 qb vss vss sg13_lv_nmos w=1u l=0.13u ; series pair of the NAND
xpa1 q opb vdd vdd sg13_lv_pmos w=1u l=0.13u ; NAND pull-up
xpa2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ; NAND pull-up
xnb1 qb onb nab2 vss sg13_lv_nmos w=1u l=0.13u ; onb low resets q
xnb2 nab2 q nab3 vss sg13_lv_nmos w=1u l=0.13u ; series pair of the NAND
xnb3 nab3 en vss vss sg13_lv_nmos w=1u l=0.13u ; third input of the NAND, en
xpb3 qb en vdd vdd sg13_lv_pmos w=1u l=0.13u ; en low pulls qb high
xpb1 qb onb vdd vdd sg13_lv_pmos w=1u l=0.13u ; NAND pull-up
xpb2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ; NAND pull-up

* rx driver on q, with a dummy stage on qb so that both latch outputs see equal gates
xrxn1 rxb q vss vss sg13_lv_nmos w=0.5u l=0.13u ; small stage on q
xrxp1 rxb q vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS
xdmn qdm qb vss vss sg13_lv_nmos w=0.5u l=0.13u ; dummy stage on qb, equal load to xrxn1
xdmp qdm qb vdd vdd sg13_lv_pmos w=1u l=0.13u ; dummy stage on qb, equal load to xrxp1
xrxn2 rx rxb vss vss sg13_lv_nmos w=1u l=0.13u ; drives the rx pin and the correlator input
xrxp2 rx rxb vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS

.ends comparator
