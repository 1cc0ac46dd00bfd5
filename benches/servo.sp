tia servo: phase margins of the two follower-bias servos and the n-well bias loop, from the forward path and the closed loop
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.param code=8
ipd 0 in dc 0
iprobe_a 0 xtia.xbias.sa dc 0 ac 0
iprobe_b 0 xtia.xbias.pa dc 0 ac 0
iprobe_w 0 xtia.xbias.vng dc 0 ac 0

* hold the replica outputs at ac once raised to 1 F below; the dc point stays the servos' own
cbreak_a xtia.xbias.fx 0 1e-18
cbreak_b xtia.xbias.fp 0 1e-18
cbreak_w xtia.xbias.fs 0 1e-18

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the deck
optran 1 1 1 0 10u 0

* servo 1 (a) drives vbsn from sa, servo 2 (b) drives vbsp from pa; each is probed with a current at its
* amplifier's output, with the other probe at zero
foreach servo 1 2
  if $servo = 1
    alter @iprobe_a[acmag] = 1
    alter @iprobe_b[acmag] = 0
  else
    alter @iprobe_a[acmag] = 0
    alter @iprobe_b[acmag] = 1
  end
  alter cbreak_a = 1e-18
  alter cbreak_b = 1e-18
  ac dec 20 10 100e6
  if $servo = 1
    let closed = v(xtia.xbias.sa)
  else
    let closed = v(xtia.xbias.pa)
  end
  set closed_plot = $curplot
  if $servo = 1
    alter cbreak_a = 1
  else
    alter cbreak_b = 1
  end
  ac dec 20 10 100e6
  if $servo = 1
    let forward = v(xtia.xbias.sa)
  else
    let forward = v(xtia.xbias.pa)
  end

  let loop = forward/{$closed_plot}.closed - 1
  let gain = mag(loop)
  let phase = 180/pi*cph(loop)
  let crossover = 0
  meas ac crossover when gain=1 fall=last
  meas ac crossing_phase find phase when gain=1 fall=last
  if crossover = 0
    echo "servo: servo $servo's loop gain never falls through one between 10 Hz and 100 MHz"
  else
    let margin = 180 + crossing_phase
    let margin = margin - 360*ceil((margin - 180)/360)
    let crossover_khz = crossover/1e3
    if $servo = 1
      echo "servo_a_crossover_khz = $&crossover_khz"
      echo "servo_a_pm_deg = $&margin"
    else
      echo "servo_b_crossover_khz = $&crossover_khz"
      echo "servo_b_pm_deg = $&margin"
    end
  end
end

* the n-well bias loop, probed at the generator's output vng and held at fs. its gain is below one
* at some corners, so its margin is the least distance of the loop gain from -1, abs(1 + L),
* which is abs(Zfwd/Zcl) and needs no crossover
alter @iprobe_a[acmag] = 0
alter @iprobe_b[acmag] = 0
alter @iprobe_w[acmag] = 1
alter cbreak_a = 1e-18
alter cbreak_b = 1e-18
alter cbreak_w = 1e-18
ac dec 20 10 100e6
let closed = v(xtia.xbias.vng)
set closed_plot = $curplot
alter cbreak_w = 1
ac dec 20 10 100e6
let forward = v(xtia.xbias.vng)
let distance = mag(forward/{$closed_plot}.closed)
let loop_gain = mag(forward/{$closed_plot}.closed - 1)
meas ac nwell_modulus_margin min distance
meas ac nwell_loop_gain_dc find loop_gain at=10
meas ac nwell_loop_gain_peak max loop_gain
.endc
.end
