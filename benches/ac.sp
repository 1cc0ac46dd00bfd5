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
.endc
.end
