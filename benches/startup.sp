tia startup: settling of the core outputs after a supply ramp
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.include benches/guesses.inc

* the core's guesses serve the operating point after the ramp. under uic ngspice would also
* start the ramp from them, so .ic holds those nodes at zero as before
.ic v(in)=0 v(xtia.von)=0 v(xtia.vop)=0 v(xtia.inb)=0 v(xtia.xdcr.gate)=0
+ v(xtia.v1)=0 v(xtia.v5)=0 v(xtia.v2)=0 v(xtia.v6)=0
.param code=8
.param ipd=0
.param offset=0
ipd 0 in dc {ipd}

* offset of the follower servo, read back below; 24 mV moves vop - inb by 50 mV, three sigma
* of a 20-seed mismatch run at tt
voffset offset 0 dc {offset}

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the
* deck; the ramp starts from uic, so none is searched today
optran 1 1 1 0 10u 0
set wr_vecnames

let servo_offset = @voffset[dc]
alter @n.xtia.xbias.xsv2.nsg13_lv_nmos[delvto] = $&servo_offset

* supply ramp over 2 us from every node at zero
let supply = @vsup[dc]
alter @vsup[pwl] = [ 0 0 2e-6 $&supply ]
tran 5n 150u 0 5n uic

let split = v(xtia.von) - v(xtia.vop)
let input = v(in)
let ramp = v(vsup)
wrdata startup.wrdata split input

* forward bias of the core's n-well while the supply and the bias come up
let body_bias = v(vdd) - v(xtia.vnw)
meas tran body_bias_peak_v max body_bias

* supply at 90 % of its final value, the start of the settling time
let supply_level = 0.9*ramp[length(ramp)-1]
meas tran supply_time when ramp=$&supply_level rise=1
let supply_us = 1e6*supply_time
echo "supply_us = $&supply_us"
print supply_time > startup_supply.txt

* final value of in, at the same photocurrent and the final supply. it runs after the ramp so
* that the ramp starts exactly as before. the point without the servo offset comes from the
* plain guesses, and the one with it is guessed from that point, since at ss_cold the plain
* guesses failed with the offset in either polarity
reset
op
let index = 0
foreach name $guess_names
  let index = index + 1
  set node = $guess_nodes[$&index]
  let guess = v($node)
  alterparam guess_$name = $&guess
end
reset
alter @n.xtia.xbias.xsv2.nsg13_lv_nmos[delvto] = $&servo_offset
op
let in_final = v(in)
print in_final > startup_dc.txt
.endc
.end
