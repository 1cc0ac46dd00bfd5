tia codes: monitor amplitude ratio at 10 MHz over the 16 trim codes
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.param code=0
ipd 0 in dc 0 ac 1

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the deck
optran 1 1 1 0 10u 0

setplot new
set results = $curplot
let ratio = vector(16)

* ratio at every code
* the code pins are stepped with the macro powered, one pin at a time (Gray order), so each
* operating point starts from a neighbour; a jump of several pins at ss_cold stopped the solver
foreach code 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8
  let supply = @vsup[dc]
  let bit0 = supply*($code - 2*floor($code/2))
  let bit1 = supply*(floor($code/2) - 2*floor($code/4))
  let bit2 = supply*(floor($code/4) - 2*floor($code/8))
  let bit3 = supply*floor($code/8)
  alter @vb0[dc] = $&bit0
  alter @vb1[dc] = $&bit1
  alter @vb2[dc] = $&bit2
  alter @vb3[dc] = $&bit3
  op
  ac lin 1 10e6 10e6
  let ratio_code = abs(v(monp)/v(monn))
  echo "ratio_code$code = $&ratio_code"
  let {$results}.ratio[$code] = ratio_code
end

* step and coverage
setplot $results
let step = 100*vecmax(abs(ratio[1,15]/ratio[0,14] - 1))
let reach_high = vecmax(ratio) - 1
let reach_low = 1 - vecmin(ratio)
let cover = 100*reach_low
if reach_high < reach_low
  let cover = 100*reach_high
end
echo "step_pct = $&step"
echo "cover_pct = $&cover"

* code 8 at both ends of the supply range, each a fresh operating point with the deck parsed
* again at that supply, which keeps the mismatch sample; the move is given in local trim steps
let local_step = 100*(abs(ratio[9]/ratio[8] - 1) + abs(ratio[8]/ratio[7] - 1))/2
let ratio_low = 0
let ratio_high = 0
alterparam code = 8
alterparam vdd = 1.14
reset
op
ac lin 1 10e6 10e6
let {$results}.ratio_low = abs(v(monp)/v(monn))
alterparam vdd = 1.26
reset
op
ac lin 1 10e6 10e6
let {$results}.ratio_high = abs(v(monp)/v(monn))
setplot $results
echo "ratio_code8_low = $&ratio_low"
echo "ratio_code8_high = $&ratio_high"
let supply_move = 100*abs(ratio_high/ratio_low - 1)
let supply_move_steps = supply_move/local_step
echo "supply_move_pct = $&supply_move"
echo "supply_move_steps = $&supply_move_steps"
.endc
.end
