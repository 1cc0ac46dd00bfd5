import dataclasses
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tia import fit, fit_harmonics, model  # noqa: E402
from tia.spice import SimulationError, run_ngspice  # noqa: E402

DEFAULT_CODE = 8
END_CODES = (0, 15)
LOOP_PHOTOCURRENTS = (0.0, 100e-6, 200e-6)
THD_LIMIT_PCT = 5.0


def lane_at(setup, code):
    point = fit.lane_operating_point(setup, code, 0.0)
    return point, fit.assemble(
        fit.core_ports(setup, point),
        fit.hpbuf_ports(setup, point),
        fit.bias_ports(setup, point, code),
        fit.dcr_ports(setup, point, f"code{code}"),
        fit.outbuf_ports(setup, point),
    )


def transistor_bandwidth(setup):
    text = f"""tia model: transimpedance of the whole lane on transistors
.include {setup.header}
.include {setup.netlist}
.include {ROOT / "spice" / "tia_top.spice"}
.include {ROOT / "benches" / "fixture.inc"}
.include {ROOT / "benches" / "quiet.inc"}
.param code={DEFAULT_CODE}
ipd 0 in dc 0 ac 1

.control
optran 1 1 1 0 10u 0
ac dec 40 1e5 2e10
let zdiff = db(v(outp)-v(outn))
meas ac zt_dbohm find zdiff at=10e6
let z3 = zt_dbohm - 3
meas ac bw when zdiff=z3 cross=last
echo "lane_bw = $&bw"
echo "lane_zt = $&zt_dbohm"
.endc
.end
"""
    deck = setup.workdir / "lane_ac.sp"
    deck.write_text(text)
    return fit.read_figures(run_ngspice(deck, setup.workdir, timeout_s=fit.TIMEOUT_S), ["lane_bw", "lane_zt"])


def measure(setup):
    figures = {}

    # small-signal model at the default code
    point, lane = lane_at(setup, DEFAULT_CODE)
    noise = fit.assemble_noise(
        fit.core_noise(setup, point), fit.hpbuf_noise(setup, point),
        fit.bias_noise(setup, point, DEFAULT_CODE), fit.dcr_noise(setup, point),
    )
    lane = dataclasses.replace(lane, noise=noise, buffer_noise=fit.outbuf_noise(setup, point))
    figures["zt_dbohm"] = 20 * math.log10(abs(model.transimpedance(lane, 10e6)[0]))
    figures["bw_ghz"] = model.bandwidth(lane) / 1e9
    figures["peak_db"] = model.peaking_db(lane)
    figures["inverting_gain"] = model.inverting_gain(lane)
    figures["irn_na"] = model.input_noise_rms(lane) * 1e9

    # against the transistors
    lane_figures = transistor_bandwidth(setup)
    figures["lane_bw_ghz"] = lane_figures["lane_bw"] / 1e9
    figures["bw_err_pct"] = 100 * abs(figures["bw_ghz"] / figures["lane_bw_ghz"] - 1)

    # monitor ratio at the default and the end codes
    lanes = {DEFAULT_CODE: lane}
    for code in END_CODES:
        lanes[code] = lane_at(setup, code)[1]
    for code, coded in sorted(lanes.items()):
        figures[f"monitor_ratio_code{code}"] = model.monitor_ratio(coded)

    # DC loop over the photocurrent
    margins = []
    for photocurrent in LOOP_PHOTOCURRENTS:
        lit = fit.lane_operating_point(setup, DEFAULT_CODE, photocurrent)
        loop = fit.fit_loop(fit.dcr_ports(setup, lit, f"ipd{photocurrent * 1e6:g}u"))
        crossover, margin = model.phase_margin(lane, loop)
        tag = f"{photocurrent * 1e6:g}ua"
        figures[f"crossover_khz_{tag}"] = crossover / 1e3
        figures[f"pm_deg_{tag}"] = margin
        margins.append(margin)
    figures["pm_deg"] = min(margins)

    # harmonics and the dynamic range: rms input at 5 % THD over the input-referred noise
    fitted = fit_harmonics.fit(setup)
    front, buffer = model.stages(fitted)
    figures["thd_pct_100ua"] = model.lane_thd_pct(front, buffer, 100e-6)
    pkpk = model.pkpk_at_thd(front, buffer, THD_LIMIT_PCT, 1e-6, 2 * front.span)
    figures["pkpk_at_thd_ua"] = pkpk * 1e6
    figures["dr_db"] = 20 * math.log10(pkpk / (2 * math.sqrt(2)) / (figures["irn_na"] * 1e-9))

    fit.save(setup.workdir / "model_fit.json", {str(code): coded for code, coded in lanes.items()})
    (setup.workdir / "model_harmonics.json").write_text(json.dumps(fitted, indent=1))
    return figures


def main():
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        figures = measure(fit.setup_from_environment())
    except (fit.FitError, fit_harmonics.FitError, model.ModelError, SimulationError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # figures are printed only after every simulation has passed
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
