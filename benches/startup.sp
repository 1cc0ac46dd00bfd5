tia startup: settling of the core outputs after a supply ramp
.include spice/tia_top.spice
.include benches/fixture.inc
.param code=8
.param ipd=0
ipd 0 in dc {ipd}

.control
* supply ramp over 1 us from every node at zero
let supply = @vsup[dc]
alter @vsup[pwl] = [ 0 0 1e-6 $&supply ]
tran 5n 150u 0 5n uic

let split = v(xtia.von) - v(xtia.vop)
let ramp = v(vsup)
wrdata startup.wrdata split ramp
.endc
.end
