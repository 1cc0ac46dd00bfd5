tia pm: phase margin of the dc-restoration loop by closed-loop inversion
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.param code=8
.param ipd=0
ipd 0 in dc {ipd} ac 1

.control
ac dec 40 100 10e6

* loop gain from the closed-loop response
let z = v(xtia.von)
let count = length(z)
let loop = z[count-1]/z - 1
let gain = mag(loop)
let phase = 180/pi*cph(loop)
let freq = real(frequency)

* last fall of the loop gain through one
let upper = count - 1
while upper > 0
  if gain[upper-1] >= 1
    break
  end
  let upper = upper - 1
end

if upper = 0
  echo "pm: the loop gain never crosses one between 100 Hz and 10 MHz"
else
  let lower = upper - 1
  let fraction = ln(gain[lower])/(ln(gain[lower]) - ln(gain[upper]))
  let crossover = freq[lower]*(freq[upper]/freq[lower])^fraction
  let margin = 180 + phase[lower] + fraction*(phase[upper] - phase[lower])
  let margin = margin - 360*ceil((margin - 180)/360)
  let crossover_khz = crossover/1e3
  echo "crossover_khz = $&crossover_khz"
  echo "pm_deg = $&margin"
end
.endc
.end
