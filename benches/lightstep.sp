tia lightstep: settling of the input and the core outputs after photocurrent steps
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.param code=8
ipd 0 in dc 0

* first-order gear (backward Euler): with the second order, the light-on overload at ss_cold stops
* on 'timestep too small' at a point of the same waveform that it passed 120 us earlier
.option maxord=1

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the deck
optran 1 1 1 0 10u 0
set wr_vecnames
save v(in) v(xtia.von) v(xtia.vop) @ipd[current]

* final value of in at each level
foreach level 0 100u 200u
  alter ipd dc = $level
  op
  let level_in = v(in)
  set in_$level = "$&level_in"
end

* photocurrent steps, 1 ns edges and 60 us at each level, as lightstep_post.py expects
alter ipd dc = 0
alter @ipd[pwl] = [ 0 0 1u 0 1.001u 200u 61u 200u 61.001u 0 121u 0 121.001u 200u 181u 200u 181.001u 0 241u 0 241.001u 100u 301u 100u 301.001u 0 ]
tran 100n 361u

let in_0ua = $in_0
let in_100ua = $in_100u
let in_200ua = $in_200u
print in_0ua in_100ua in_200ua > lightstep_dc.txt

let input = v(in)
let split = v(xtia.von) - v(xtia.vop)
let light = @ipd[current]
wrdata lightstep.wrdata input split light
.endc
.end
