* the operating-point guesses of benches/fixture.inc and benches/quiet.inc and the nodes they
* set, for decks that guess one operating point from another; a guess added there goes here too
.control
set guess_names = ( vt fx fp vbsn vbsp sa sm pm st pt pa pl plf nl nlf pb r6 xp vbn vbp vnw vng in inb von vop gate v1 v5 v2 v6 )
set guess_nodes = ( xtia.xbias.vt xtia.xbias.fx xtia.xbias.fp xtia.vbsn xtia.vbsp xtia.xbias.sa xtia.xbias.sm xtia.xbias.pm xtia.xbias.st xtia.xbias.pt xtia.xbias.pa xtia.xbias.pl xtia.xbias.plf xtia.xbias.nl xtia.xbias.nlf xtia.xbias.pb xtia.xbias.r6 xtia.xbias.xp xtia.vbn xtia.vbp xtia.vnw xtia.xbias.vng in xtia.inb xtia.von xtia.vop xtia.xdcr.gate xtia.v1 xtia.v5 xtia.v2 xtia.v6 )
.endc
