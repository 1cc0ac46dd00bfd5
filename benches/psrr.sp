tia psrr: supply rejection at 100 MHz, single-ended against differential
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.param code=8
ipd 0 in dc 0

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the deck
optran 1 1 1 0 10u 0

alter vsup ac = 1
ac lin 1 100e6 100e6

let single = abs(v(outp))
let diff = abs(v(outp)-v(outn))
let rejection_single = -db(single)
let rejection_diff = -db(diff)
let advantage = db(single/diff)
echo "rejection_single_db = $&rejection_single"
echo "rejection_diff_db = $&rejection_diff"
echo "advantage_db = $&advantage"

* the supply's gain to the core's nodes, for the paths by which it reaches the halves
let supply_in = db(v(in))
let supply_inb = db(v(xtia.inb))
let supply_von = db(v(xtia.von))
let supply_vop = db(v(xtia.vop))
let supply_core_diff = db(v(xtia.von)-v(xtia.vop))
let supply_vnw = db(v(xtia.vnw))
echo "supply_in_db = $&supply_in"
echo "supply_inb_db = $&supply_inb"
echo "supply_von_db = $&supply_von"
echo "supply_vop_db = $&supply_vop"
echo "supply_core_diff_db = $&supply_core_diff"
echo "supply_vnw_db = $&supply_vnw"
.endc
.end
