.subckt tia_bias in inb iref t0 t1 t2 t3 vbn vbp vbsn vbsp i1n i1p i5n i5p vbtail vbmon vbota vbped vdd vss

* replica of the right half
* one ninth of the cascode inverter, its cascodes narrowed to the core's mid-code density
* instead of carrying the bleeds: bleeds fed from Iu made a second stable state in which
* they cut the replica's own cascodes off
xmr5 r5 vt vss vss sg13_lv_nmos w=2u l=0.18u ng=1
xmr6 r6 vt vdd vdd sg13_lv_pmos w=5u l=0.18u ng=2
xmr7 vt vbn r5 vss sg13_lv_nmos w=0.39u l=0.13u ng=1
xmr8 vt vbp r6 vdd sg13_lv_pmos w=0.98u l=0.13u ng=1

* stack-tracking references
* one 1u/2.5u unit at the trip point gives Iu; the nmos side copies it through the pmos mirror
xmtn pb vt vss vss sg13_lv_nmos w=1u l=0.18u ng=1
xmpb pb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmtp nb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmnb nb nb vss vss sg13_lv_nmos w=4u l=1u ng=1

* bleed references
* each half's bleeds follow the current of its own input devices, sensed at in and inb;
* bleeds fed from the replica outran m1 once in fell 30 mV below the trip point at ss_cold
* and cut the cascode off. each sense device sits under a cascode like the core's, so
* its drain voltage matches; 1 Mohm and 1 pF keep the signal out of the bleeds
xsnl sl in vss vss sg13_lv_nmos w=1.5u l=0.18u ng=1
xcnl pl vbn sl vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdpl pl pl vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xspl tl in vdd vdd sg13_lv_pmos w=3.75u l=0.18u ng=1
xcpl nl vbp tl vdd sg13_lv_pmos w=0.74u l=0.13u ng=1
xdnl nl nl vss vss sg13_lv_nmos w=4u l=1u ng=1
xsnr sr inb vss vss sg13_lv_nmos w=1.5u l=0.18u ng=1
xcnr pr vbn sr vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xdpr pr pr vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xspr tr inb vdd vdd sg13_lv_pmos w=3.75u l=0.18u ng=1
xcpr nr vbp tr vdd sg13_lv_pmos w=0.74u l=0.13u ng=1
xdnr nr nr vss vss sg13_lv_nmos w=4u l=1u ng=1
xrfl pl plf vss rhigh w=0.5u l=335u
xfpl plf vdd cap_cmim w=26u l=26u
xrgl nl nlf vss rhigh w=0.5u l=335u
xfnl nlf vss cap_cmim w=26u l=26u
xrfr pr prf vss rhigh w=0.5u l=335u
xfpr prf vdd cap_cmim w=26u l=26u
xrgr nr nrf vss rhigh w=0.5u l=335u
xfnr nrf vss cap_cmim w=26u l=26u

* trim bleed into v1
* 1.25 times the sensed current fixed and a quarter of it a step (it is a twelfth of the
* input devices' current); larger steps starved the cascode at the top codes, where the
* ratio then moved 9 % a step
xmi0 i1n plf vdd vdd sg13_lv_pmos w=12.5u l=1u ng=4
xmia0 na0 plf vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1
xmia1 na1 plf vdd vdd sg13_lv_pmos w=5u l=1u ng=2
xmia2 na2 plf vdd vdd sg13_lv_pmos w=10u l=1u ng=4
xmia3 na3 plf vdd vdd sg13_lv_pmos w=20u l=1u ng=8
xsa0 na0 t0 i1n vss sg13_lv_nmos w=1u l=0.13u ng=1
xsa1 na1 t1 i1n vss sg13_lv_nmos w=2u l=0.13u ng=1
xsa2 na2 t2 i1n vss sg13_lv_nmos w=4u l=0.13u ng=2
xsa3 na3 t3 i1n vss sg13_lv_nmos w=8u l=0.13u ng=4

* trim bleed out of v2
xmo0 i1p_s nlf vss vss sg13_lv_nmos w=5u l=1u ng=2
xso0 i1p vdd i1p_s vss sg13_lv_nmos w=2u l=0.13u ng=1
xmob0 nb0 nlf vss vss sg13_lv_nmos w=1u l=1u ng=1
xmob1 nb1 nlf vss vss sg13_lv_nmos w=2u l=1u ng=1
xmob2 nb2 nlf vss vss sg13_lv_nmos w=4u l=1u ng=2
xmob3 nb3 nlf vss vss sg13_lv_nmos w=8u l=1u ng=4
xsb0 i1p t0 nb0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsb1 i1p t1 nb1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb2 i1p t2 nb2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsb3 i1p t3 nb3 vss sg13_lv_nmos w=8u l=0.13u ng=4

* trim bleeds of the right half, on the inverted code
* the cascodes' cross-coupling makes the right cascode carry the inverting path as much as
* the left one does: a fixed right bleed left the trim 3 % of range at tt, the complementary
* one gives 10 %
xm5n i5n prf vdd vdd sg13_lv_pmos w=12.5u l=1u ng=4
xmra0 nc0 prf vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1
xmra1 nc1 prf vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xmra2 nc2 prf vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmra3 nc3 prf vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xsc0 nc0 tb0 i5n vss sg13_lv_nmos w=1u l=0.13u ng=1
xsc1 nc1 tb1 i5n vss sg13_lv_nmos w=2u l=0.13u ng=1
xsc2 nc2 tb2 i5n vss sg13_lv_nmos w=4u l=0.13u ng=2
xsc3 nc3 tb3 i5n vss sg13_lv_nmos w=8u l=0.13u ng=4
xm5p i5p_s nrf vss vss sg13_lv_nmos w=5u l=1u ng=2
xs5p i5p vdd i5p_s vss sg13_lv_nmos w=2u l=0.13u ng=1
xmrb0 nd0 nrf vss vss sg13_lv_nmos w=1u l=1u ng=1
xmrb1 nd1 nrf vss vss sg13_lv_nmos w=2u l=1u ng=1
xmrb2 nd2 nrf vss vss sg13_lv_nmos w=4u l=1u ng=1
xmrb3 nd3 nrf vss vss sg13_lv_nmos w=8u l=1u ng=2
xsd0 i5p tb0 nd0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsd1 i5p tb1 nd1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xsd2 i5p tb2 nd2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsd3 i5p tb3 nd3 vss sg13_lv_nmos w=8u l=0.13u ng=4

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
* nmos: replica at the core's mid-code density over a long diode that holds v1 near 0.22 V
* fed so that a rise of vt raises vbn and vbp: fed from the vt devices directly, both
* loops through the replica were positive and it latched with its cascodes off
xmfn vbn pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xm3r vbn vbn xn vss sg13_lv_nmos w=0.2u l=0.13u ng=1
xmxn xn xn vss vss sg13_lv_nmos w=40u l=4u ng=4
* pmos: replica at four times the core density, as no pmos diode on this kit drops only 0.2 V
xmtq nq vt vdd vdd sg13_lv_pmos w=2.5u l=0.18u ng=1
xmnq nq nq vss vss sg13_lv_nmos w=4u l=1u ng=1
xmfp vbp nq vss vss sg13_lv_nmos w=4u l=1u ng=1
xm4r vbp vbp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* follower bias
* push-pull replica at one fifth with its drains on the rails, as in the real follower;
* the amplifier holds its output on the trip point, so both devices carry 0.4 Iu (2 Iu in
* the follower).
* diode replicas alone left the follower 2:1 out of balance at ss_cold (drain-induced
* barrier lowering at 0.2 V less drain voltage), and that current flowed through rf2
xm9r vdd vbsn fx vss sg13_lv_nmos w=8u l=1u ng=1
xm10r vss vbsp fx fx sg13_lv_pmos w=16u l=1u ng=2
* pmos gate from a diode at a tenth of an Iu; the mirror returns its current to vt
xm10d vbsp vbsp vt vt sg13_lv_pmos w=4u l=1u ng=1
xmfb vbsp nb vss vss sg13_lv_nmos w=0.4u l=1u ng=1
xmfr vt pb vdd vdd sg13_lv_pmos w=1u l=1u ng=1
* servo amplifier, 2.5 uA; long devices for gain, as 15 mV of offset here moved vop by 60 mV at ss_cold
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
