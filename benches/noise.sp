tia noise: input-referred noise over 1 MHz to 1 GHz at zero photocurrent
.include spice/tia_top.spice
.include benches/fixture.inc
.include benches/quiet.inc
.param code=8
ipd 0 in dc 0 ac 1

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the deck
optran 1 1 1 0 10u 0

* the noise analysis returns nothing under klu, so the sparse solver is set here
option sparse

* transimpedance at 10 MHz
ac lin 1 10e6 10e6
let zt = abs(v(outp)-v(outn))
let zt_db = db(zt)
set zt_ohm = $&zt
echo "zt_dbohm = $&zt_db"

* output noise, integrated over 1 MHz to 1 GHz
noise v(outp,outn) ipd dec 20 1e6 1e9
wrdata noise_density.txt noise1.onoise_spectrum
let onoise_uv = 1e6*onoise_total
let irn = 1e9*onoise_total/$zt_ohm
echo "onoise_uv = $&onoise_uv"
echo "irn_na = $&irn"
.endc
.end
