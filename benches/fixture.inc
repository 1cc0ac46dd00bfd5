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

* operating point guess for the bias loops (replica, servos, references) and the core, in terms
* of the supply: fitted to the operating points at the five corners, as the servos' outputs
* (sa, pa and their mirrors) stopped the solver at ss_cold when left to the rails
.nodeset v(xtia.xbias.vt)={0.49*vdd}
.nodeset v(xtia.xbias.fx)={0.49*vdd}
.nodeset v(xtia.xbias.fp)={0.49*vdd}
.nodeset v(xtia.vbsn)={0.5*vdd+0.44}
.nodeset v(xtia.vbsp)={0.75*vdd-0.8}
.nodeset v(xtia.xbias.sa)={vdd-0.61}
.nodeset v(xtia.xbias.sm)={1.7*vdd-1.425}
.nodeset v(xtia.xbias.pm)={1.7*vdd-1.425}
.nodeset v(xtia.xbias.st)={0.49*vdd-0.3}
.nodeset v(xtia.xbias.pt)={0.49*vdd-0.3}
.nodeset v(xtia.xbias.pa)={vdd-0.55}
.nodeset v(xtia.xbias.pl)={vdd-0.52}
.nodeset v(xtia.xbias.plf)={vdd-0.52}
.nodeset v(xtia.xbias.nl)={0.4}
.nodeset v(xtia.xbias.nlf)={0.4}
.nodeset v(xtia.xbias.pb)={vdd-0.45}
.nodeset v(xtia.xbias.r6)={vdd-0.27}
.nodeset v(xtia.xbias.xp)={vdd-0.33}
.nodeset v(xtia.vbn)={0.72*vdd}
.nodeset v(xtia.vbp)={0.3*vdd}
.nodeset v(in)={0.49*vdd}
.nodeset v(xtia.inb)={0.49*vdd}
.nodeset v(xtia.von)={0.49*vdd}
.nodeset v(xtia.vop)={0.49*vdd}
