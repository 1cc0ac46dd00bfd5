* operating point guess for the core and the DC loop at zero photocurrent, away from the
* loop's dead states; decks with photocurrent scale it (benches/trim.py core_guesses, and
* func.sp at 50 uA), as a guess that does not follow the photocurrent made the solver fail
.nodeset v(in)=0.58 v(xtia.von)=0.58 v(xtia.vop)=0.58 v(xtia.inb)=0.58 v(xtia.xdcr.gate)=0.65
+ v(xtia.v1)=0.25 v(xtia.v5)=0.25 v(xtia.v2)=0.95 v(xtia.v6)=0.95
