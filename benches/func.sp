tia func: 2 Gb/s PRBS7 photocurrent between 0 and 100 uA
.include spice/tia_top.spice
.include benches/fixture.inc

.include benches/quiet.inc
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
