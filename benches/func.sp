tia func: 2 Gb/s PRBS7 photocurrent between 0 and 100 uA
.include spice/tia_top.spice
.include benches/fixture.inc

* operating-point guess for the core at the 50 uA mean: the sink carries the pedestal plus 50 uA
.nodeset v(in)=0.62 v(xtia.von)=0.62 v(xtia.vop)=0.62 v(xtia.inb)=0.58 v(xtia.xdcr.gate)=0.8
+ v(xtia.v1)=0.25 v(xtia.v5)=0.25 v(xtia.v2)=0.95 v(xtia.v6)=0.95
.param code=8

* mean photocurrent
ipd 0 in dc 50u

* PRBS7 photocurrent about the mean
.include benches/prbs7.inc

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the deck
optran 1 1 1 0 10u 0
set wr_vecnames

tran 2p 159n 0 10p
let d = v(outp)-v(outn)
wrdata func.wrdata d
.endc
.end
