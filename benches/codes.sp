tia codes: monitor amplitude ratio at 10 MHz over the 16 trim codes
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.param code=8
ipd 0 in dc 0 ac 1

.control
setplot new
set results = $curplot
let ratio = vector(16)

* ratio at every code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  ac lin 1 10e6 10e6
  let r = abs(v(monp)/v(monn))
  echo "r_$code = $&r"
  let {$results}.ratio[$code] = r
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
