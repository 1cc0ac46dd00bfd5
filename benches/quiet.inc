* operating point guess for the core and the DC loop, taken at zero photocurrent; decks with
* photocurrent use it too, since the loop moves only the sink's gate
.param guess_in={0.49*vdd}
.param guess_inb={0.49*vdd}
.param guess_von={0.49*vdd}
.param guess_vop={0.49*vdd}
.param guess_gate=0.65
.param guess_v1=0.25
.param guess_v5=0.25
.param guess_v2={vdd-0.27}
.param guess_v6={vdd-0.27}
.nodeset v(in)={guess_in}
.nodeset v(xtia.inb)={guess_inb}
.nodeset v(xtia.von)={guess_von}
.nodeset v(xtia.vop)={guess_vop}
.nodeset v(xtia.xdcr.gate)={guess_gate}
.nodeset v(xtia.v1)={guess_v1}
.nodeset v(xtia.v5)={guess_v5}
.nodeset v(xtia.v2)={guess_v2}
.nodeset v(xtia.v6)={guess_v6}
