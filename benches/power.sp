tia power: supply power at zero photocurrent
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.param code=8
ipd 0 in dc 0

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the deck
optran 1 1 1 0 10u 0

tran 1n 1u
meas tran supply_v avg v(vsup) from=0.5u to=1u
meas tran supply_a avg i(vsup) from=0.5u to=1u
let current_ma = -1e3*supply_a
let power = supply_v*current_ma
echo "i_ma = $&current_ma"
echo "p_mw = $&power"
.endc
.end
