.subckt tia_bias in inb iref t0 t1 t2 t3 vbn vbp vbsn vbsp i1n i1p i5n i5p vbtail vbmon vbota vbped vdd vss

* replica of the right half
* one ninth of the input devices, cascodes at the core's cascode density without bleeds
xmr5 r5 vt vss vss sg13_lv_nmos w=2u l=0.18u ng=1
xmr6 r6 vt vdd vdd sg13_lv_pmos w=5u l=0.18u ng=2
xmr7 vt vbn r5 vss sg13_lv_nmos w=4u l=0.13u ng=1
xmr8 vt vbp r6 vdd sg13_lv_pmos w=10u l=0.13u ng=1

* stack-tracking references
* one 1u/2.5u unit at the trip point gives Iu; the nmos side copies it through the pmos mirror
xmtn pb vt vss vss sg13_lv_nmos w=1u l=0.18u ng=1
xmpb pb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmtp nb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmnb nb nb vss vss sg13_lv_nmos w=4u l=1u ng=1

* bleed references
* a quarter of each half's input devices, sensed at in and inb under cascodes like the core's
* a third of the nmos sense at L = 0.13 um raises the bleed share at the fast corners, where
* the cascodes in strong inversion need more of it to reach balance
xsnl sl in vss vss sg13_lv_nmos w=3u l=0.18u ng=2
xsnls sl in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xcnl pl vbn sl vss sg13_lv_nmos w=9u l=0.13u ng=3
xdpl pl pl vdd vdd sg13_lv_pmos w=60u l=1u ng=12
xspl tl in vdd vdd sg13_lv_pmos w=11.25u l=0.18u ng=3
xcpl nl vbp tl vdd sg13_lv_pmos w=22.5u l=0.13u ng=3
xdnl nl nl vss vss sg13_lv_nmos w=24u l=1u ng=6
xsnr sr inb vss vss sg13_lv_nmos w=3u l=0.18u ng=2
xsnrs sr inb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xcnr pr vbn sr vss sg13_lv_nmos w=9u l=0.13u ng=3
xdpr pr pr vdd vdd sg13_lv_pmos w=60u l=1u ng=12
xspr tr inb vdd vdd sg13_lv_pmos w=11.25u l=0.18u ng=3
xcpr nr vbp tr vdd sg13_lv_pmos w=22.5u l=0.13u ng=3
xdnr nr nr vss vss sg13_lv_nmos w=24u l=1u ng=6
* 1 Mohm and 1 pF keep the signal out of the bleeds
xrfl pl plf vss rhigh w=0.5u l=335u
xfpl plf vdd cap_cmim w=26u l=26u
xrgl nl nlf vss rhigh w=0.5u l=335u
xfnl nlf vss cap_cmim w=26u l=26u
xrfr pr prf vss rhigh w=0.5u l=335u
xfpr prf vdd cap_cmim w=26u l=26u
xrgr nr nrf vss rhigh w=0.5u l=335u
xfnr nrf vss cap_cmim w=26u l=26u

* trim bleed into v1
* 2.96 sensed currents fixed and 1/24 of one a step (about 1 % of the input current); about
* 70 % of the input current is bled at code 8, so gm3 is near a quarter of gm1. the right
* half's fixed part is 2.64 sensed currents, which puts the typical part's balance at code 8
xmi0 sl1 plf vdd vdd sg13_lv_pmos w=177.4u l=1u ng=32
xmia0 na0 plf vdd vdd sg13_lv_pmos w=2.5u l=1u ng=2
xmia1 na1 plf vdd vdd sg13_lv_pmos w=5u l=1u ng=4
xmia2 na2 plf vdd vdd sg13_lv_pmos w=10u l=1u ng=8
xmia3 na3 plf vdd vdd sg13_lv_pmos w=20u l=1u ng=16
xsa0 sl1 tb0 na0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsa1 sl1 tb1 na1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsa2 sl1 tb2 na2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xsa3 sl1 tb3 na3 vdd sg13_lv_pmos w=8u l=0.13u ng=4
* one cascode on vbp keeps the mirror and switch capacitance off v1
xca1 i1n vbp sl1 vdd sg13_lv_pmos w=16u l=0.13u ng=4

* trim bleed out of v2
xmo0 so1 nlf vss vss sg13_lv_nmos w=70.96u l=1u ng=16
xmob0 nb0 nlf vss vss sg13_lv_nmos w=1u l=1u ng=2
xmob1 nb1 nlf vss vss sg13_lv_nmos w=2u l=1u ng=2
xmob2 nb2 nlf vss vss sg13_lv_nmos w=4u l=1u ng=4
xmob3 nb3 nlf vss vss sg13_lv_nmos w=8u l=1u ng=8
xsb0 so1 t0 nb0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsb1 so1 t1 nb1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb2 so1 t2 nb2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsb3 so1 t3 nb3 vss sg13_lv_nmos w=8u l=0.13u ng=4
* cascode on vbn, as on the other side
xco1 i1p vbn so1 vss sg13_lv_nmos w=6u l=0.13u ng=2

* trim bleeds of the right half, on the inverted code
xm5n sl5 prf vdd vdd sg13_lv_pmos w=158.6u l=1u ng=32
xmra0 nc0 prf vdd vdd sg13_lv_pmos w=2.5u l=1u ng=2
xmra1 nc1 prf vdd vdd sg13_lv_pmos w=5u l=1u ng=4
xmra2 nc2 prf vdd vdd sg13_lv_pmos w=10u l=1u ng=8
xmra3 nc3 prf vdd vdd sg13_lv_pmos w=20u l=1u ng=16
xsc0 sl5 t0 nc0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsc1 sl5 t1 nc1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsc2 sl5 t2 nc2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xsc3 sl5 t3 nc3 vdd sg13_lv_pmos w=8u l=0.13u ng=4
xca5 i5n vbp sl5 vdd sg13_lv_pmos w=16u l=0.13u ng=4
xm5p so5 nrf vss vss sg13_lv_nmos w=63.44u l=1u ng=16
xmrb0 nd0 nrf vss vss sg13_lv_nmos w=1u l=1u ng=2
xmrb1 nd1 nrf vss vss sg13_lv_nmos w=2u l=1u ng=2
xmrb2 nd2 nrf vss vss sg13_lv_nmos w=4u l=1u ng=4
xmrb3 nd3 nrf vss vss sg13_lv_nmos w=8u l=1u ng=8
xsd0 so5 tb0 nd0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsd1 so5 tb1 nd1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xsd2 so5 tb2 nd2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsd3 so5 tb3 nd3 vss sg13_lv_nmos w=8u l=0.13u ng=4
xco5 i5p vbn so5 vss sg13_lv_nmos w=6u l=0.13u ng=2

* inverted code for the right half
xin0 tb0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip0 tb0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xin1 tb1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip1 tb1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xin2 tb2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip2 tb2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xin3 tb3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip3 tb3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* cascode gate bias
* v1 sits a follower's vgs below the trip point, so it rises with the input devices' overdrive;
* a rise of vt raises vbn and vbp, so no loop through the replica is positive
xmfn vbn pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm3r vbn vbn xn vss sg13_lv_nmos w=2u l=0.13u ng=1
xmfv vdd vt xn vss sg13_lv_nmos w=18u l=0.3u ng=3
xmxn xn nb vss vss sg13_lv_nmos w=6u l=1u ng=1
xmfp vbp nb vss vss sg13_lv_nmos w=4u l=1u ng=1
xm4r vbp vbp xp xp sg13_lv_pmos w=5u l=0.13u ng=1
xmfq vss vt xp xp sg13_lv_pmos w=200u l=0.5u ng=32
xmxp xp pb vdd vdd sg13_lv_pmos w=12u l=1u ng=3

* follower bias
* push-pull replica at one tenth with its drains on the rails, as in the real follower
xm9r vdd vbsn fx vss sg13_lv_nmos w=4.5u l=0.3u ng=1
xm10r vss vbsp fx fx sg13_lv_pmos w=7.5u l=0.18u ng=1
* pmos gate from a diode at 0.45 Iu, 18 Iu in the follower; the mirror returns its current to vt
xm10d vbsp vbsp vt vt sg13_lv_pmos w=1.9u l=0.18u ng=1
xmfb vbsp nb vss vss sg13_lv_nmos w=1.8u l=1u ng=1
xmfr vt pb vdd vdd sg13_lv_pmos w=4.5u l=1u ng=1
* servo amplifier, 2.5 uA; long devices for gain, as its offset reaches vop times the core's gain
xsv1 sm vt st vss sg13_lv_nmos w=4u l=8u ng=1
xsv2 vbsn fx st vss sg13_lv_nmos w=4u l=8u ng=1
xsv3 sm sm vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xsv4 vbsn sm vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xsv5 st iref vss vss sg13_lv_nmos w=1u l=4u ng=1
xcsv vbsn vss cap_cmim w=26u l=26u

* reference current input
* long device keeps the mirrors saturated down to 0.15 V
xmir iref iref vss vss sg13_lv_nmos w=8u l=4u ng=2
xmp0 pref iref vss vss sg13_lv_nmos w=8u l=4u ng=2
xmpr pref pref vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* nmos bias lines, 20 uA into a 2u/1u diode each
xmt1 vbtail pref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xmtd vbtail vbtail vss vss sg13_lv_nmos w=2u l=1u ng=1
xmm1 vbmon pref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xmmd vbmon vbmon vss vss sg13_lv_nmos w=2u l=1u ng=1
xmo1 vbota pref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xmod vbota vbota vss vss sg13_lv_nmos w=2u l=1u ng=1

* pedestal reference leg, a copy of the loop's pedestal at one fifth
xmpd vbped iref vss vss sg13_lv_nmos w=8u l=4u ng=2
xmpe vbped vbped pedr vdd sg13_lv_pmos w=5u l=0.3u ng=2
xrpe vdd pedr vss rppd w=1u l=54u

.ends tia_bias
