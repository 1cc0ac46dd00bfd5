.subckt tia_outbuf vop von outp outn monp monn vbcm vbtail vbmon vdd vss

* input coupling
* minus (bottom plate) faces vop and von so its substrate capacitance stays off the high-impedance gates
xcp gatep vop cap_cmim w=36.5u l=36.5u
xcn gaten von cap_cmim w=36.5u l=36.5u

* gate bias
* vbcm is expected at vdd, which keeps the tail 0.1 V above vdsat at ss_cold
* each 104k leg is drawn as four strips, which also keeps its distributed capacitance visible in simulation
xrbp1 gatep biasp1 vss rppd w=0.5u l=52u
xrbp2 biasp1 biasp2 vss rppd w=0.5u l=52u
xrbp3 biasp2 biasp3 vss rppd w=0.5u l=52u
xrbp4 biasp3 vbcm vss rppd w=0.5u l=52u
xrbn1 gaten biasn1 vss rppd w=0.5u l=52u
xrbn2 biasn1 biasn2 vss rppd w=0.5u l=52u
xrbn3 biasn2 biasn3 vss rppd w=0.5u l=52u
xrbn4 biasn3 vbcm vss rppd w=0.5u l=52u

* input pair
xm1 outp gaten tail vss sg13_lv_nmos w=7u l=0.13u ng=2
xm2 outn gatep tail vss sg13_lv_nmos w=7u l=0.13u ng=2

* load resistors
* 66 um^2 each for matching
xrlp vdd outp vss rppd w=6u l=11u
xrln vdd outn vss rppd w=6u l=11u

* tail source
* 2u fingers as in the vbtail reference
xmt tail vbtail vss vss sg13_lv_nmos w=96u l=1u ng=48

* monitor followers
* the followers read the biased gates because a sink has no room under vop at 0.55 V
xmfp vdd gatep monp vss sg13_lv_nmos w=1u l=0.15u ng=1
xmfn vdd gaten monn vss sg13_lv_nmos w=1u l=0.15u ng=1
xmsp monp vbmon vss vss sg13_lv_nmos w=4u l=1u ng=2
xmsn monn vbmon vss vss sg13_lv_nmos w=4u l=1u ng=2

* wire load estimates
cwvop vop vss 3f
cwvon von vss 3f
cwgp gatep vss 2f
cwgn gaten vss 2f
cwop outp vss 5f
cwon outn vss 5f
cwtail tail vss 2f
cwmp monp vss 3f
cwmn monn vss 3f
.ends
