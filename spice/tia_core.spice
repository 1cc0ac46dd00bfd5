.subckt tia_core in inb von vop v1 v2 v5 v6 vbn vbp vnw vdd vss

* left half, driven by the photodiode
* 1.5u fingers as in the bleed sense devices, so the sensed share tracks
xm1 v1 in vss vss sg13_lv_nmos w=18u l=0.18u ng=12
* the pmos devices of both halves share one n-well on vnw, which tia_bias pulls below vdd at
* the slow corners to raise the stack current
xm2 v2 in vdd vnw sg13_lv_pmos w=45u l=0.18u ng=12
* about 30 % of the input current (the bleeds take the rest) at low density, saturated at ff_hot
xm3 von g3 v1 vss sg13_lv_nmos w=10u l=0.13u ng=4
xm4 von g4 v2 vnw sg13_lv_pmos w=25u l=0.13u ng=8
* 1.2 kohm at tt: eight segments as drawn, each end's contact adding 9 ohm
xrf11 in rf1_1 vss rsil w=0.5u l=10.0u
xrf12 rf1_1 rf1_2 vss rsil w=0.5u l=10.0u
xrf13 rf1_2 rf1_3 vss rsil w=0.5u l=10.0u
xrf14 rf1_3 rf1_4 vss rsil w=0.5u l=10.0u
xrf15 rf1_4 rf1_5 vss rsil w=0.5u l=10.0u
xrf16 rf1_5 rf1_6 vss rsil w=0.5u l=10.0u
xrf17 rf1_6 rf1_7 vss rsil w=0.5u l=10.0u
xrf18 rf1_7 von vss rsil w=0.5u l=10.0u
xcf1 in von cap_cmim w=5u l=5u

* right half, driven by the follower at inb, equal to the left half
xm5 v5 inb vss vss sg13_lv_nmos w=18u l=0.18u ng=12
xm6 v6 inb vdd vnw sg13_lv_pmos w=45u l=0.18u ng=12
xm7 vop g7 v5 vss sg13_lv_nmos w=10u l=0.13u ng=4
xm8 vop g8 v6 vnw sg13_lv_pmos w=25u l=0.13u ng=8
xrf21 inb rf2_1 vss rsil w=0.5u l=10.0u
xrf22 rf2_1 rf2_2 vss rsil w=0.5u l=10.0u
xrf23 rf2_2 rf2_3 vss rsil w=0.5u l=10.0u
xrf24 rf2_3 rf2_4 vss rsil w=0.5u l=10.0u
xrf25 rf2_4 rf2_5 vss rsil w=0.5u l=10.0u
xrf26 rf2_5 rf2_6 vss rsil w=0.5u l=10.0u
xrf27 rf2_6 rf2_7 vss rsil w=0.5u l=10.0u
xrf28 rf2_7 vop vss rsil w=0.5u l=10.0u
xcf2 inb vop cap_cmim w=5u l=5u

* output damping
* 4.2 kohm of rsil across the outputs loads only the differential mode, both halves alike. its
* temperature coefficient damps the cold corners harder and spares the bandwidth at ss_hot. the
* DC loop nulls von - vop, so it carries no DC current
xrd1 von rd_1 vss rsil w=0.5u l=30.0u
xrd2 rd_1 rd_2 vss rsil w=0.5u l=30.0u
xrd3 rd_2 rd_3 vss rsil w=0.5u l=30.0u
xrd4 rd_3 rd_4 vss rsil w=0.5u l=30.0u
xrd5 rd_4 rd_5 vss rsil w=0.5u l=30.0u
xrd6 rd_5 rd_6 vss rsil w=0.5u l=30.0u
xrd7 rd_6 rd_7 vss rsil w=0.5u l=30.0u
xrd8 rd_7 rd_8 vss rsil w=0.5u l=30.0u
xrd9 rd_8 rd_9 vss rsil w=0.5u l=30.0u
xrd10 rd_9 vop vss rsil w=0.5u l=30.0u

* cross-coupling of the cascode gates
* 1 pF against 250 kohm puts the corner near 0.6 MHz
xcb1 v5 g3 cap_cmim w=26u l=26u
xrb1 g3 vbn vss rhigh w=0.5u l=84u
xcb2 v1 g7 cap_cmim w=26u l=26u
xrb2 g7 vbn vss rhigh w=0.5u l=84u
xcb3 v6 g4 cap_cmim w=26u l=26u
xrb3 g4 vbp vss rhigh w=0.5u l=84u
xcb4 v2 g8 cap_cmim w=26u l=26u
xrb4 g8 vbp vss rhigh w=0.5u l=84u

* antenna ties on the cascode gates, whose capacitor plates collect charge in processing: the
* drain of an off NMOS is the diode (the kit's dantenna stalls the start-up transient)
xta3 g3 vss vss vss sg13_lv_nmos w=1u l=0.5u
xta7 g7 vss vss vss sg13_lv_nmos w=1u l=0.5u
xta4 g4 vss vss vss sg13_lv_nmos w=1u l=0.5u
xta8 g8 vss vss vss sg13_lv_nmos w=1u l=0.5u

* dummy load on v5 and v6: the high-pass capacitor into its bias resistor
xccd5 v5 d5 cap_cmim w=36u l=36u
xrbd5 d5 vss vss rppd w=0.5u l=190u
xccd6 v6 d6 cap_cmim w=36u l=36u
xrbd6 d6 vdd vss rppd w=0.5u l=190u

.ends tia_core
