.subckt tia_bias iref t0 t1 t2 t3 vbn vbp vbsn vbsp i1n i1p i5n i5p vbtail vbmon vbota vbped vnw vdd vss

* replica of the right half
* one finger of each input device; cascodes near the right half's density, which carries its bleeds
xmr5 r5 vt vss vss sg13_lv_nmos w=1.5u l=0.18u ng=1
xmr6 r6 vt vdd vnw sg13_lv_pmos w=3.75u l=0.18u ng=1
xmr7 vt vbn r5 vss sg13_lv_nmos w=2.08u l=0.13u ng=1
xmr8 vt vbp r6 vnw sg13_lv_pmos w=4.6u l=0.13u ng=1

* stack-tracking references
* one 1u/0.18u unit at the trip point gives Iu; mirrors at low density for headroom
xmtn pb vt vss vss sg13_lv_nmos w=1u l=0.18u ng=1
xmpb pb pb vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xmtp nb pb vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xmnb nb nb vss vss sg13_lv_nmos w=16u l=1u ng=4

* bleed reference
* the core's input device shape (five sixths at 0.18 um, a sixth at 0.13 um) at the trip point,
* so the bleeds follow the input current over corners but not the input's signal
xsnl sl vt vss vss sg13_lv_nmos w=3u l=0.18u ng=2
xsnls sl vt vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
xsnlt sl vt vss vss sg13_lv_nmos w=0.75u l=0.18u ng=1
xcnl pl vbn sl vss sg13_lv_nmos w=9u l=0.13u ng=3
xdpl pl pl vdd vdd sg13_lv_pmos w=60u l=1u ng=12
* nmos bleed reference: half the sensed current into a quarter-width diode
xpnl nl plf vdd vdd sg13_lv_pmos w=30u l=1u ng=6
xdnl nl nl vss vss sg13_lv_nmos w=12u l=1u ng=3
* 1 Mohm and 1 pF keep the reference's noise out of the bleeds
xrfl pl plf vss rhigh w=0.5u l=335u
xfpl plf vdd cap_cmim w=26u l=26u
xrgl nl nlf vss rhigh w=0.5u l=335u
xfnl nlf vss cap_cmim w=26u l=26u

* bleed cascode gate: 10 uA into rppd, about 60 mV above ground
xmcg vcg pref vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xrcg vcg vss vss rppd w=0.5u l=10u

* trim bleed into v1
* 2.4 sensed currents fixed and 0.0319 of one a step (about 0.8 % of the input current)
xmi0 sl1 plf vdd vdd sg13_lv_pmos w=144u l=1u ng=26
xmia0 na0 plf vdd vdd sg13_lv_pmos w=1.91u l=1u ng=2
xmia1 na1 plf vdd vdd sg13_lv_pmos w=3.83u l=1u ng=4
xmia2 na2 plf vdd vdd sg13_lv_pmos w=7.66u l=1u ng=8
xmia3 na3 plf vdd vdd sg13_lv_pmos w=15.33u l=1u ng=16
xsa0 sl1 tb0 na0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsa1 sl1 tb1 na1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsa2 sl1 tb2 na2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xsa3 sl1 tb3 na3 vdd sg13_lv_pmos w=8u l=0.13u ng=4
* cascode gated near ground keeps the mirrors' drain half a volt from the rail
xca1 i1n vcg sl1 vdd sg13_lv_pmos w=24u l=0.13u ng=6

* trim bleed out of v2
xmo0 so1 nlf vss vss sg13_lv_nmos w=57.6u l=1u ng=13
xmob0 nb0 nlf vss vss sg13_lv_nmos w=0.76u l=1u ng=1
xmob1 nb1 nlf vss vss sg13_lv_nmos w=1.53u l=1u ng=2
xmob2 nb2 nlf vss vss sg13_lv_nmos w=3.07u l=1u ng=4
xmob3 nb3 nlf vss vss sg13_lv_nmos w=6.13u l=1u ng=8
xsb0 so1 t0 nb0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsb1 so1 t1 nb1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb2 so1 t2 nb2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsb3 so1 t3 nb3 vss sg13_lv_nmos w=8u l=0.13u ng=4
* cascode gated on the rail
xco1 i1p vdd so1 vss sg13_lv_nmos w=6u l=0.13u ng=2

* trim bleeds of the right half, on the inverted code; 1.93 sensed currents fixed puts the
* typical part's balance at code 8
xm5n sl5 plf vdd vdd sg13_lv_pmos w=115.8u l=1u ng=20
xmra0 nc0 plf vdd vdd sg13_lv_pmos w=1.91u l=1u ng=2
xmra1 nc1 plf vdd vdd sg13_lv_pmos w=3.83u l=1u ng=4
xmra2 nc2 plf vdd vdd sg13_lv_pmos w=7.66u l=1u ng=8
xmra3 nc3 plf vdd vdd sg13_lv_pmos w=15.33u l=1u ng=16
xsc0 sl5 t0 nc0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsc1 sl5 t1 nc1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsc2 sl5 t2 nc2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xsc3 sl5 t3 nc3 vdd sg13_lv_pmos w=8u l=0.13u ng=4
xca5 i5n vcg sl5 vdd sg13_lv_pmos w=24u l=0.13u ng=6
xm5p so5 nlf vss vss sg13_lv_nmos w=46.32u l=1u ng=10
xmrb0 nd0 nlf vss vss sg13_lv_nmos w=0.76u l=1u ng=1
xmrb1 nd1 nlf vss vss sg13_lv_nmos w=1.53u l=1u ng=2
xmrb2 nd2 nlf vss vss sg13_lv_nmos w=3.07u l=1u ng=4
xmrb3 nd3 nlf vss vss sg13_lv_nmos w=6.13u l=1u ng=8
xsd0 so5 tb0 nd0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xsd1 so5 tb1 nd1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xsd2 so5 tb2 nd2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xsd3 so5 tb3 nd3 vss sg13_lv_nmos w=8u l=0.13u ng=4
xco5 i5p vdd so5 vss sg13_lv_nmos w=6u l=0.13u ng=2

* inverted code for the right half
xin0 tb0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip0 tb0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xin1 tb1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip1 tb1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xin2 tb2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip2 tb2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xin3 tb3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xip3 tb3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* n-well bias of the core's pmos devices
* the shortfall of Iu below 20 uA, mirrored sixteenfold, pulls vnw below vdd into 38 kohm: at tt
* and the fast corners vnw sits on vdd. the sink is clamped at 11 uA, so vnw stays within 0.47 V
* of vdd even at power-up, before Iu flows
xfbt fs pref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xfbu fs nb vss vss sg13_lv_nmos w=16u l=1u ng=4
xfbd fs fs vss vss sg13_lv_nmos w=1u l=1u ng=1
xfbm vng fs fl vss sg13_lv_nmos w=16u l=1u ng=4
xfbl fl iref vss vss sg13_lv_nmos w=17.6u l=2u ng=4
xrnw vdd vng vss rppd w=0.5u l=75u
* 1 Mohm and 2 pF to vdd keep the generator's noise off the core's wells, which both halves
* would otherwise see as supply noise
xrnf vng vnw vss rhigh w=0.5u l=335u
xcnw vnw vdd cap_cmim w=36u l=36u

* cascode gate bias
* v1 sits a follower's vgs below the trip point, so it rises with the input devices' overdrive;
* a rise of vt raises vbn and vbp, so no loop through the replica is positive
xmfn vbn pb vdd vdd sg13_lv_pmos w=40u l=1u ng=8
xm3r vbn vbn xn vss sg13_lv_nmos w=2u l=0.13u ng=1
xmfv vdd vt xn vss sg13_lv_nmos w=18u l=0.3u ng=3
xmxn xn nb vss vss sg13_lv_nmos w=24u l=1u ng=6
xmfp vbp nb vss vss sg13_lv_nmos w=16u l=1u ng=4
xm4r vbp vbp xp xp sg13_lv_pmos w=5u l=0.13u ng=1
xmfq vss vt xp xp sg13_lv_pmos w=200u l=0.5u ng=32
xmxp xp pb vdd vdd sg13_lv_pmos w=48u l=1u ng=12

* follower bias
* push-pull replica at one fifth with its drains on the rails, as in the real follower
xm9r vdd vbsn fx vss sg13_lv_nmos w=9u l=0.3u ng=1
xm10r vss vbsp fx fx sg13_lv_pmos w=15u l=0.18u ng=2
* servo A sets vbsn so that the replica's output fx sits at the trip point
xsv1 sm vt st vss sg13_lv_nmos w=8u l=4u ng=2
xsv2 sa fx st vss sg13_lv_nmos w=8u l=4u ng=2
xsv3 sm sm vdd vdd sg13_lv_pmos w=8u l=8u ng=2
xsv4 sa sm vdd vdd sg13_lv_pmos w=8u l=8u ng=2
xsv5 st iref vss vss sg13_lv_nmos w=4u l=2u ng=1
xcsv sa vss cap_cmim w=26u l=26u
* a pmos follower lifts vbsn off the amplifier's output, so no device of it sits near the rail
xsaf vss sa vbsn vbsn sg13_lv_pmos w=16u l=1u ng=4
xrsa vdd vbsn vss rppd w=0.5u l=48u
* servo B sets vbsp: a 0.2 Iu copy of the pmos follower device, its source held at the trip point
xm10s vss vbsp fp fp sg13_lv_pmos w=1.9u l=0.18u ng=1
xmfs fp pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xpv1 pm vt pt vss sg13_lv_nmos w=8u l=4u ng=2
xpv2 pa fp pt vss sg13_lv_nmos w=8u l=4u ng=2
xpv3 pm pm vdd vdd sg13_lv_pmos w=8u l=8u ng=2
xpv4 pa pm vdd vdd sg13_lv_pmos w=8u l=8u ng=2
xpv5 pt iref vss vss sg13_lv_nmos w=4u l=2u ng=1
xcpv pa vss cap_cmim w=26u l=26u
* an nmos follower drops vbsp off the amplifier's output into its rppd pull-down
xpvf vdd pa vbsp vss sg13_lv_nmos w=0.5u l=2u ng=1
xrpv vbsp vss vss rppd w=0.5u l=48u

* reference current input
* long devices at low density keep the mirrors saturated
xmir iref iref vss vss sg13_lv_nmos w=32u l=2u ng=8
xmp0 pref iref vss vss sg13_lv_nmos w=32u l=2u ng=8
xmpr pref pref vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* nmos bias lines, 20 uA into a diode each
xmt1 vbtail pref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xmtd vbtail vbtail vss vss sg13_lv_nmos w=2u l=1u ng=1
xmm1 vbmon pref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xmmd vbmon vbmon vss vss sg13_lv_nmos w=2u l=1u ng=1
xmo1 vbota pref vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* low density, so the loop amplifier's tail keeps its headroom
xmod vbota vbota vss vss sg13_lv_nmos w=16u l=1u ng=8

* pedestal reference leg, a copy of the loop's pedestal at one fifth
xmpd vbped iref vss vss sg13_lv_nmos w=32u l=2u ng=8
xmpe vbped vbped pedr vdd sg13_lv_pmos w=5u l=0.3u ng=2
xrpe vdd pedr vss rppd w=1u l=44u

.ends tia_bias
