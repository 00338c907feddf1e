* Lithe-Wake signal and replica peak detectors
.subckt detector in sig rep ib en vdd vss

* Enable: with en low the sources are cut from the hold nodes and the mirror gate from the
* diode's drain, so that the gate keeps its level through sleep.
xinv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; local inverter for the PMOS switches
xinv_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xhold ib enb ibg vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; PMOS, since the gate sits 0.56 to 0.89 V
xsw_sig src_sig enb hold_sig vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; 1.65 uA at about 0.96 V, a few mV
xsw_rep src_rep enb hold_rep vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; same as xsw_sig

* source mirror, each source split in two for the s r r s row
xp_diode ib ibg vdd vdd sg13_lv_pmos w=10u l=4u ng=1            ; 40 um2, one unit for each of the four halves below
xp_src_sig_a src_sig ibg vdd vdd sg13_lv_pmos w=5u l=4u ng=1   ; about 0.8 uA each half, 1.65 uA a side, for the release
xp_src_rep_a src_rep ibg vdd vdd sg13_lv_pmos w=5u l=4u ng=1
xp_src_rep_b src_rep ibg vdd vdd sg13_lv_pmos w=5u l=4u ng=1
xp_src_sig_b src_sig ibg vdd vdd sg13_lv_pmos w=5u l=4u ng=1

* followers, each half in its own n-well tied to its source
xp_sig_a vss in hold_sig hold_sig sg13_lv_pmos w=25u l=1u ng=5    ; 50 um2 a side for matching, weak inversion at 2 uA
xp_rep_a vss lp2 hold_rep hold_rep sg13_lv_pmos w=25u l=1u ng=5
xp_rep_b vss lp2 hold_rep hold_rep sg13_lv_pmos w=25u l=1u ng=5
xp_sig_b vss in hold_sig hold_sig sg13_lv_pmos w=25u l=1u ng=5

* hold capacitors, same order as the sources
xc_sig_a hold_sig vss cap_cmim w=14u l=14u    ; 0.6 pF a side, holds the peak between carrier cycles
xc_rep_a hold_rep vss cap_cmim w=14u l=14u
xc_rep_b hold_rep vss cap_cmim w=14u l=14u
xc_sig_b hold_sig vss cap_cmim w=14u l=14u

* output lowpass into the baseband gate
* No capacitor is added: the baseband pair's gate sets the corner, because every capacitor
* behind the 2 uA sources slows the release of a strong bit.
xr_out_sig hold_sig sig vss rppd w=0.5u l=40u b=0    ; about 21 kohm, 25 MHz with the baseband gate
xr_out_rep hold_rep rep vss rppd w=0.5u l=40u b=0

* replica lowpass
xr_lp1 in lp1 vss rppd w=0.5u l=40u b=0                   ; about 21 kohm a section
xc_lp1_vdd lp1 vdd cap_cmim w=10u l=10u                   ; returned mostly to vdd, since the buffer output follows vdd
xc_lp1_vss lp1 vss cap_cmim w=5u l=5u
xr_lp2 lp1 lp2 vss rppd w=0.5u l=40u b=0
xc_lp2_vdd lp2 vdd cap_cmim w=10u l=10u
xc_lp2_vss lp2 vss cap_cmim w=5u l=5u
.ends detector
