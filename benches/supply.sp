tia supply: monitor ratio at code 8 at both ends of the supply range
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.include benches/guesses.inc
.param code=8
ipd 0 in dc 0 ac 1

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the deck
optran 1 1 1 0 10u 0

setplot new
set results = $curplot
let ratio = vector(3)
let ratio_low = 0
let ratio_high = 0

* local trim step at the corner's supply
foreach code 7 8 9
  alterparam code = $code
  reset
  op
  ac lin 1 10e6 10e6
  let ratio_code = abs(v(monp)/v(monn))
  let {$results}.ratio[$code - 7] = ratio_code
end
setplot $results
let local_step = 100*(abs(ratio[2]/ratio[1] - 1) + abs(ratio[1]/ratio[0] - 1))/2
echo "local_step_pct = $&local_step"

* code 8 at 1.14 V, then at 1.26 V guessed from the 1.14 V point scaled with the supply: at
* ss_cold the guesses in terms of the supply alone sent the solver to a collapsed v2
alterparam code = 8
alterparam vdd = 1.14
reset
op
let index = 0
foreach name $guess_names
  let index = index + 1
  set node = $guess_nodes[$&index]
  let guess = v($node)*1.26/1.14
  alterparam guess_$name = $&guess
end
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
