tia pm: phase margin of the dc-restoration loop by closed-loop inversion
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.param code=8
.param ipd=0
ipd 0 in dc {ipd} ac 1

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the deck
optran 1 1 1 0 10u 0
ac dec 40 100 10e6

* loop gain from the closed-loop response
let z = v(xtia.von)
let count = length(z)
let loop = z[count-1]/z - 1
let gain = mag(loop)
let phase = 180/pi*cph(loop)

* last fall of the loop gain through one; a failed meas keeps the 0 set before it
let crossover = 0
meas ac crossover when gain=1 fall=last
meas ac crossing_phase find phase when gain=1 fall=last

if crossover = 0
  echo "pm: the loop gain never falls through one between 100 Hz and 10 MHz"
else
  let margin = 180 + crossing_phase
  let margin = margin - 360*ceil((margin - 180)/360)
  let crossover_khz = crossover/1e3
  echo "crossover_khz = $&crossover_khz"
  echo "pm_deg = $&margin"
end
.endc
.end
