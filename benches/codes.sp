tia codes: monitor amplitude ratio at 10 MHz over the 16 trim codes
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.include benches/guesses.inc
.param code=0
ipd 0 in dc 0 ac 1

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the deck
optran 1 1 1 0 10u 0

setplot new
set results = $curplot
let ratio = vector(16)

* ratio at every code
* codes in Gray order, each operating point guessed from the solved neighbour: under mismatch at
* ss_cold the guesses in terms of the supply alone sent the solver to a collapsed v2
foreach code 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8
  alterparam code = $code
  reset
  op
  let index = 0
  foreach name $guess_names
    let index = index + 1
    set node = $guess_nodes[$&index]
    let guess = v($node)
    alterparam guess_$name = $&guess
  end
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
.endc
.end
