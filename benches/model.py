import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tia import fit, fit_harmonics, model  # noqa: E402
from tia.measure import MeasureError, read_wrdata  # noqa: E402
from tia.spice import SimulationError, run_ngspice  # noqa: E402

DEFAULT_CODE = 8
END_CODES = (0, 15)
LOOP_PHOTOCURRENTS = (0.0, 100e-6, 200e-6)
THD_LIMIT_PCT = 5.0


def transistor_response(setup):
    title = "tia model: transimpedance of the whole lane on transistors"
    text = fit.lane_deck(title, setup, DEFAULT_CODE, 0.0, ac=True) + """
.control
optran 1 1 1 0 10u 0
set wr_vecnames
ac dec 40 1e7 2e10
let zdiff = db(v(outp)-v(outn))
meas ac zt_dbohm find zdiff at=10e6
let z3 = zt_dbohm - 3
meas ac bw when zdiff=z3 fall=1 from=10e6
echo "lane_bw = $&bw"
echo "lane_zt = $&zt_dbohm"
wrdata lane_ac.txt zdiff
.endc
.end
"""
    deck = setup.workdir / "lane_ac.sp"
    deck.write_text(text)
    figures = fit.read_figures(run_ngspice(deck, setup.workdir, timeout_s=fit.TIMEOUT_S, outputs=["lane_ac.txt"]),
                               ["lane_bw", "lane_zt"])
    data = read_wrdata(setup.workdir / "lane_ac.txt", ["zdiff"])
    inside = data["x"] <= figures["lane_bw"]
    figures["lane_dip"] = model.dip(data["zdiff"][inside])
    return figures


def mismatch_header(header, seed, path):
    # the kit's mismatch sections (the diodes have none), and another seed
    text = re.sub(r"^(\.lib \S+/corner(MOSlv|MOShv|RES|CAP|HBT)\.lib \w+?)(_mismatch)?$", r"\1_mismatch",
                  header.read_text(), flags=re.MULTILINE)
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        raise fit.FitError(f"{header} holds {count} seed options, not one")
    path.write_text(text)
    return path


def mismatch_record(setup, samples):
    """Monitor ratios at the fitted codes over a fixed-seed mismatch run, for make records."""
    record = {}
    for seed in range(1, samples + 1):
        folder = setup.workdir / f"sample_{seed}"
        folder.mkdir(exist_ok=True)
        header = mismatch_header(setup.header, seed, folder / "header.spice")
        sample = fit.Setup(header, setup.netlist, folder, framed=True)
        record[seed] = {code: model.monitor_ratio(fit.fit_lane(sample, code)[1]) for code in (0, DEFAULT_CODE, 15)}
    (setup.workdir / "model_mismatch.json").write_text(json.dumps(record, indent=1))


def measure(setup):
    figures = {}

    # small-signal model at the default code
    point, lane = fit.fit_lane(setup, DEFAULT_CODE)
    noise = fit.assemble_noise(
        fit.core_noise(setup, point), fit.hpbuf_noise(setup, point),
        fit.bias_noise(setup, point, DEFAULT_CODE), fit.dcr_noise(setup, point),
    )
    lane = dataclasses.replace(lane, noise=noise, buffer_noise=fit.outbuf_noise(setup, point))
    figures["zt_dbohm"] = 20 * math.log10(abs(model.transimpedance(lane, 10e6)[0]))
    figures["bw_ghz"] = model.bandwidth(lane) / 1e9
    figures["peak_db"] = model.peaking_db(lane)
    figures["dip_db"] = model.dip_db(lane)
    figures["inverting_gain"] = model.inverting_gain(lane)
    figures["irn_na"] = model.input_noise_rms(lane) * 1e9
    figures.update(model.technique(lane))
    figures.update(model.pole_summary(lane, 4))

    # against the transistors
    lane_figures = transistor_response(setup)
    figures["lane_bw_ghz"] = lane_figures["lane_bw"] / 1e9
    figures["lane_dip_db"] = lane_figures["lane_dip"]
    figures["bw_err_pct"] = 100 * abs(figures["bw_ghz"] / figures["lane_bw_ghz"] - 1)

    # monitor ratio at the default and the end codes
    lanes = {DEFAULT_CODE: lane}
    for code in END_CODES:
        lanes[code] = fit.fit_lane(setup, code)[1]
    for code, coded in sorted(lanes.items()):
        figures[f"monitor_ratio_code{code}"] = model.monitor_ratio(coded)

    # DC loop over the photocurrent, against the core fitted at zero
    figures["forward_flat_db"] = model.forward_flatness_db(lane)
    margins = []
    for photocurrent in LOOP_PHOTOCURRENTS:
        lit = fit.lane_operating_point(setup, DEFAULT_CODE, photocurrent)
        loop = fit.fit_loop(fit.dcr_ports(setup, lit, f"ipd{photocurrent * 1e6:g}u"))
        crossover, margin = model.phase_margin(lane, loop)
        tag = f"{photocurrent * 1e6:g}ua"
        figures[f"loop_gain_ms_{tag}"] = loop.gain * 1e3
        for name in ("amplifier", "filter", "mirror"):
            figures[f"loop_{name}_khz_{tag}"] = getattr(loop, f"pole_{name}") / 1e3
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

    # the long record of the trim curve over mismatch runs only when make records asks for it
    samples = os.environ.get("MODEL_MISMATCH_SAMPLES")
    if samples:
        mismatch_record(setup, int(samples))
    return figures


def main():
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        figures = measure(fit.setup_from_environment())
    except (fit.FitError, model.ModelError, SimulationError, MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    # figures are printed only after every simulation has passed
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
