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

* operating point guess for the bias loops (replica, follower servo); guesses on the core
* and DC-loop nodes made the solver fail once photocurrent flowed, and the follower's guesses
* sit near the rails, where ss_cold puts them, since mid-rail ones stopped the extracted core
.nodeset v(xtia.xbias.vt)=0.6 v(xtia.vbsn)=1.0 v(xtia.vbsp)=0.1 v(xtia.xbias.fx)=0.6 v(xtia.vbn)=0.9 v(xtia.vbp)=0.3
