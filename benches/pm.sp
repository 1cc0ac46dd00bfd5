tia pm: phase margin of the dc-restoration loop from the forward path and the closed loop
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.param code=8
.param ipd=0
ipd 0 in dc {ipd} ac 1

* holds the sink gate at ac once it is raised to 1 F below; the dc point stays the loop's own
cbreak xtia.xdcr.gate 0 1e-18

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the deck
optran 1 1 1 0 10u 0

* closed loop, then the forward path with the loop held open at the sink gate
ac dec 40 100 10e6
let closed = v(xtia.von)
set closed_plot = $curplot
alter cbreak = 1
ac dec 40 100 10e6
let forward = v(xtia.von)

let loop = forward/{$closed_plot}.closed - 1
let gain = mag(loop)
let phase = 180/pi*cph(loop)

* flatness of the forward path against its 10 MHz value
let count = length(forward)
let spread = abs(db(forward/forward[count-1]))
let forward_flat_db = vecmax(spread)
echo "forward_flat_db = $&forward_flat_db"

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
