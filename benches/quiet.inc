* operating point guess for the core and the DC loop, taken at zero photocurrent; decks with
* photocurrent use it too, since the loop moves only the sink's gate
.nodeset v(in)=0.58 v(xtia.von)=0.58 v(xtia.vop)=0.58 v(xtia.inb)=0.58 v(xtia.xdcr.gate)=0.65
+ v(xtia.v1)=0.28 v(xtia.v5)=0.28 v(xtia.v2)=0.93 v(xtia.v6)=0.93
