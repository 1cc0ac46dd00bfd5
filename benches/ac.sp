tia ac: transimpedance, bandwidth and peaking at the output buffer
* the blocks' schematics: a configuration that lists a block supplies its own netlist instead
.include spice/tia_core.spice
.include spice/tia_hpbuf.spice
.include spice/tia_bias.spice
.include spice/tia_dcr.spice
.include spice/tia_outbuf.spice
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.param code=8
ipd 0 in dc 0 ac 1

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the deck
optran 1 1 1 0 10u 0
set wr_vecnames

ac dec 40 1e5 2e10
let zdiff = db(v(outp)-v(outn))
meas ac zt_dbohm find zdiff at=10e6
meas ac zmax max zdiff from=10e6 to=2e10
let z3 = zt_dbohm - 3
meas ac bw when zdiff=z3 fall=1 from=10e6
let monitor_ratio = vdb(monp) - vdb(monn)
meas ac mon_ratio_db find monitor_ratio at=10e6
let inversion = real(v(xtia.inb)/v(in))
meas ac inverting_gain find inversion at=10e6
let bw_ghz = bw/1e9
let peak_db = zmax - zt_dbohm
echo "bw_ghz = $&bw_ghz"
wrdata transimpedance.txt zdiff
echo "peak_db = $&peak_db"

* flatness: deepest local minimum below the 10 MHz value, up to the last frequency within 3 dB
meas ac f_last when zdiff=z3 fall=last from=10e6
let f = real(frequency)
let dip_db = 0
let n = length(zdiff) - 1
let k = 1
while k < n
  if f[k] > 10e6 and f[k] < f_last and zdiff[k] < zdiff[k-1] and zdiff[k] <= zdiff[k+1]
    if zt_dbohm - zdiff[k] > dip_db
      let dip_db = zt_dbohm - zdiff[k]
    end
  end
  let k = k + 1
end
echo "flat_db = $&dip_db"

* balance of the outputs at 0.5 and 1 GHz
let amplitude_ratio = mag(v(outp))/mag(v(outn))
let phase_error = 180/pi*cph(-v(outp)/v(outn))
meas ac ratio_half find amplitude_ratio at=0.5e9
meas ac ratio_one find amplitude_ratio at=1e9
meas ac phase_half find phase_error at=0.5e9
meas ac phase_one find phase_error at=1e9
let imbalance_half = 100*abs(ratio_half - 1)
let imbalance_one = 100*abs(ratio_one - 1)
let imbalance_hf = imbalance_half
if imbalance_one > imbalance_hf
  let imbalance_hf = imbalance_one
end
let phase_hf = abs(phase_half)
if abs(phase_one) > phase_hf
  let phase_hf = abs(phase_one)
end
echo "imbalance_hf_pct = $&imbalance_hf"
echo "phase_hf_deg = $&phase_hf"
.endc
.end
