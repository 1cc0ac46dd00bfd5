* bench fixture shared by every deck
* needs .param code (0 to 15) from the deck; the deck adds the photodiode current ipd

* supply with its source resistance
vsup vsup 0 {vdd}
rsup vsup vdd 0.5

* reference current, Norton source
iref vdd iref dc 20u
rref vdd iref 10meg

* static trim code through 1 kohm
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rb0 b0 t0 1k
rb1 b1 t1 1k
rb2 b2 t2 1k
rb3 b3 t3 1k

* photodiode capacitance and the next stage's load
cpd in 0 250f
cop outp 0 100f
con outn 0 100f

xtia in outp outn monp monn iref t0 t1 t2 t3 vdd 0 tia_top

* operating point guess for the bias loops (replica, servos, references), in terms
* of the supply and within 50 mV of the operating points at the five corners: the servos'
* outputs (sa, pa and their mirrors) stopped the solver at ss_cold when left to the rails. a deck
* that steps the code or the supply sets the guesses from a solved point (benches/codes.sp)
.param guess_vt={0.49*vdd}
.param guess_fx={0.49*vdd}
.param guess_fp={0.49*vdd}
.param guess_vbsn={vdd-0.18}
.param guess_vbsp=0.09
.param guess_sa={vdd-0.61}
.param guess_sm={vdd-0.59}
.param guess_pm={vdd-0.59}
.param guess_st={0.49*vdd-0.27}
.param guess_pt={0.49*vdd-0.27}
.param guess_pa={vdd-0.55}
.param guess_pl={vdd-0.52}
.param guess_plf={vdd-0.52}
.param guess_nl={0.4}
.param guess_nlf={0.4}
.param guess_pb={vdd-0.45}
.param guess_r6={vdd-0.27}
.param guess_xp={vdd-0.33}
.param guess_vbn={0.72*vdd}
.param guess_vbp={0.3*vdd}
* vnw and the n-well generator's output lie anywhere from vdd to 0.42 V below it over the
* corners, so their guess sits between
.param guess_vnw={vdd-0.2}
.param guess_vng={vdd-0.2}
.nodeset v(xtia.xbias.vt)={guess_vt}
.nodeset v(xtia.xbias.fx)={guess_fx}
.nodeset v(xtia.xbias.fp)={guess_fp}
.nodeset v(xtia.vbsn)={guess_vbsn}
.nodeset v(xtia.vbsp)={guess_vbsp}
.nodeset v(xtia.xbias.sa)={guess_sa}
.nodeset v(xtia.xbias.sm)={guess_sm}
.nodeset v(xtia.xbias.pm)={guess_pm}
.nodeset v(xtia.xbias.st)={guess_st}
.nodeset v(xtia.xbias.pt)={guess_pt}
.nodeset v(xtia.xbias.pa)={guess_pa}
.nodeset v(xtia.xbias.pl)={guess_pl}
.nodeset v(xtia.xbias.plf)={guess_plf}
.nodeset v(xtia.xbias.nl)={guess_nl}
.nodeset v(xtia.xbias.nlf)={guess_nlf}
.nodeset v(xtia.xbias.pb)={guess_pb}
.nodeset v(xtia.xbias.r6)={guess_r6}
.nodeset v(xtia.xbias.xp)={guess_xp}
.nodeset v(xtia.vbn)={guess_vbn}
.nodeset v(xtia.vbp)={guess_vbp}
.nodeset v(xtia.vnw)={guess_vnw}
.nodeset v(xtia.xbias.vng)={guess_vng}
