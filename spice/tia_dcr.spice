.subckt tia_dcr vop von in vbota vbped vdd vss

* output low-pass
* 200 kohm and 0.94 pF put the pole near 0.85 MHz
xrfp vop fp vss rhigh w=0.5u l=68u
xrfn von fn vss rhigh w=0.5u l=68u
xcfp fp vss cap_cmim w=25u l=25u
xcfn fn vss cap_cmim w=25u l=25u

* error amplifier
* long inputs for gain, at low density so that the tail keeps its headroom at ss_cold
xm1 mirror fp tail vss sg13_lv_nmos w=8u l=16u ng=2
xm2 gate fn tail vss sg13_lv_nmos w=8u l=16u ng=2
* long mirror for gain, wide for a low vsg
xm3 mirror mirror vdd vdd sg13_lv_pmos w=32u l=16u ng=8
xm4 gate mirror vdd vdd sg13_lv_pmos w=32u l=16u ng=8
* 3.5 uA from the 20 uA reference at the diode's density
xm5 tail vbota vss vss sg13_lv_nmos w=2.8u l=1u ng=2

* loop capacitor
xcl1 gate vss cap_cmim w=100u l=100u
xcl2 gate vss cap_cmim w=100u l=100u
xcl3 gate vss cap_cmim w=100u l=100u
xcl4 gate vss cap_cmim w=100u l=100u

* sink
* minimum L for the highest threshold, so the gate range reaches the pedestal at ff_hot
xms in gate sink vss sg13_lv_nmos w=4u l=0.13u ng=2
xrs sink vss vss rppd w=4u l=2u

* sink guard
* off in use (the sink gate sits within a threshold of in); once in is pulled far below the
* trip point it pulls the sink gate down. kept small, as its leakage at ss_hot with 200 uA of
* light loads the amplifier's output
xmg vss in gate gate sg13_lv_pmos w=0.5u l=0.5u ng=1

* pedestal gate filter
* reference-leg noise is filtered here (500 kohm, 4 pF) because it would otherwise reach the input five times larger
xrpg vbped pgate vss rhigh w=0.5u l=170u
xcpg pgate vdd cap_cmim w=52u l=52u

* pedestal
* five times the reference leg, 100 uA
xmp in pgate ped vdd sg13_lv_pmos w=25u l=0.3u ng=10
xrp vdd ped vss rppd w=5u l=44u

.ends tia_dcr
