.subckt tia_core in inb von vop v1 v2 v5 v6 vbn vbp vdd vss

* left half, driven by the photodiode
* 1.5u fingers as in the bleed sense devices, so the sensed share tracks
xm1 v1 in vss vss sg13_lv_nmos w=18u l=0.18u ng=12
xm2 v2 in vdd vdd sg13_lv_pmos w=45u l=0.18u ng=12
* about 30 % of the input current (the bleeds take the rest) at low density, saturated at ff_hot
xm3 von g3 v1 vss sg13_lv_nmos w=10u l=0.13u ng=4
xm4 von g4 v2 vdd sg13_lv_pmos w=25u l=0.13u ng=8
* 1.3 kohm at tt
xrf1 in von vss rsil w=0.5u l=96u
* damps the loop that the inverting path closes through the cross-coupling
xcf1 in von cap_cmim w=6.5u l=6.5u

* right half, driven by the follower at inb, equal to the left half
xm5 v5 inb vss vss sg13_lv_nmos w=18u l=0.18u ng=12
xm6 v6 inb vdd vdd sg13_lv_pmos w=45u l=0.18u ng=12
xm7 vop g7 v5 vss sg13_lv_nmos w=10u l=0.13u ng=4
xm8 vop g8 v6 vdd sg13_lv_pmos w=25u l=0.13u ng=8
xrf2 inb vop vss rsil w=0.5u l=96u
xcf2 inb vop cap_cmim w=6.5u l=6.5u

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

* dummy load on v5 and v6: the high-pass capacitor into its bias resistor
xccd5 v5 d5 cap_cmim w=36u l=36u
xrbd5 d5 vss vss rppd w=0.5u l=190u
xccd6 v6 d6 cap_cmim w=36u l=36u
xrbd6 d6 vdd vss rppd w=0.5u l=190u

* estimated wire loads
cw1 in vss 20f
cw2 inb vss 20f
cw3 von vss 15f
cw4 vop vss 15f
.ends tia_core
