import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tia import fit, model  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
# the corners and seeds of the trim range row over mismatch
MISMATCH_CORNERS = ("tt", "ss_cold", "ff_hot")
MISMATCH_SAMPLES = 20
OUT = ROOT / "build" / "records"
BEGIN = ".. records: written by benches/records.py"


def run_model(corner, reuse=False):
    folder = OUT / corner
    run = folder / "spec" / "model" / corner
    if reuse:
        # the runs that the last make records left, read again
        returncode = 0 if (run / "command.log").is_file() else 1
    else:
        command = ["signoff", "sim", "signoff/tia.toml", "model", "--corner", corner, "--out", str(folder)]
        environment = dict(os.environ)
        if corner in MISMATCH_CORNERS:
            environment["MODEL_MISMATCH_SAMPLES"] = str(MISMATCH_SAMPLES)
        completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
        (OUT / f"{corner}.log").write_text(completed.stdout + completed.stderr)
        returncode = completed.returncode
    log = (run / "command.log").read_text() if (run / "command.log").is_file() else ""
    fitted, harmonics = run / "model_fit.json", run / "model_harmonics.json"
    if returncode != 0 or not fitted.is_file() or not harmonics.is_file():
        return corner, None, log
    mismatch = run / "model_mismatch.json"
    if corner in MISMATCH_CORNERS and not mismatch.is_file():
        return corner, None, log + "\nno model_mismatch.json was written"
    record = json.loads(mismatch.read_text()) if corner in MISMATCH_CORNERS else None
    return corner, (fit.load(fitted), json.loads(harmonics.read_text()), record), log


SUMMARY = (
    ("zt_dbohm", "Zt, dBOhm"),
    ("bw_ghz", "BW, GHz"),
    ("lane_bw_ghz", "lane BW, GHz"),
    ("bw_err_pct", "error, %"),
    ("peak_db", "peaking, dB"),
    ("irn_na", "noise, nA"),
    ("pm_deg", "pm, deg"),
    ("thd_pct_100ua", "THD, %"),
    ("dr_db", "DR, dB"),
)


def figures_of(log):
    # the bench's own output, "name = value" a line
    found = {}
    for line in log.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                return None
    return found if all(name in found for name, _ in SUMMARY) else None


def thd_curve(harmonics, amplitudes):
    front, buffer = model.stages(harmonics)
    curve = []
    for pkpk in amplitudes:
        try:
            curve.append(model.lane_thd_pct(front, buffer, pkpk))
        except model.HarmonicsError:
            # past the fitted span the polynomial is not trusted
            curve.append(math.nan)
    return np.array(curve)


def plots(results, amplitudes, frequencies, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner, (_, harmonics, _) in results.items():
        axis.plot(amplitudes * 1e6, thd_curve(harmonics, amplitudes), label=corner)
    axis.axhline(5.0, color="gray", linewidth=0.8)
    axis.set_xlabel("photocurrent, uA peak-to-peak (50 MHz)")
    axis.set_ylabel("THD of outp - outn, %")
    axis.set_title(f"THD against amplitude, model fitted on {label}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_thd_amplitude.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner, (lanes, _, _) in results.items():
        density = model.input_noise_density(lanes["8"], frequencies)
        axis.loglog(frequencies, density * 1e12, label=corner)
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("input-referred noise, pA/sqrt(Hz)")
    axis.set_title(f"Input-referred noise density, model fitted on {label}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_noise_density.png")
    plt.close(figure)


def table(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def main():
    arguments = [argument for argument in sys.argv[1:] if argument != "--reuse"]
    if len(arguments) != 1:
        sys.exit("usage: records.py LABEL [--reuse]   (LABEL names the commit whose model is recorded; "
                 "--reuse reads the runs that the last call left in build/records)")
    label, reuse = arguments[0], "--reuse" in sys.argv
    OUT.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = list(pool.map(lambda corner: run_model(corner, reuse), CORNERS))
    results = {corner: result for corner, result, _ in runs if result is not None}
    failed = [corner for corner, result, _ in runs if result is None]

    amplitudes = np.linspace(20e-6, 600e-6, 59)
    # the band of the noise row, over which the densities are simulated
    frequencies = np.logspace(6, 9, 61)
    lines = [BEGIN, "", f"Model records of {label}, each fitted by the model bench at its corner "
             "(``signoff sim signoff/tia.toml model --corner CORNER``) with tia_core and tia_hpbuf extracted.", ""]
    if failed:
        lines += [f"The model bench failed at {', '.join(failed)}; see build/records/CORNER.log. "
                  "Those corners have no record below.", ""]

    # the bench's own figures
    rows = []
    for corner, _, log in runs:
        printed = figures_of(log)
        if printed is None:
            continue
        rows.append([corner] + [f"{printed[name]:.4g}" for name, _ in SUMMARY])
    lines += ["The model bench's figures: the model's transimpedance, bandwidth and peaking, the ac run of the "
              "whole lane on transistors, the model's noise, the least phase margin of the DC loop over 0 to "
              "200 uA, the THD at 100 uA peak-to-peak and the dynamic range.", ""]
    lines += table(["corner"] + [heading for _, heading in SUMMARY], rows) + [""]

    # THD against amplitude
    marks = np.array([50e-6, 100e-6, 200e-6, 300e-6, 400e-6])
    rows = []
    for corner, (_, harmonics, _) in results.items():
        front, buffer = model.stages(harmonics)
        try:
            at_limit = f"{model.pkpk_at_thd(front, buffer, 5.0, 1e-6, 2 * front.span) * 1e6:.0f}"
        except model.HarmonicsError as error:
            at_limit = f"not found ({error})"
        curve = thd_curve(harmonics, marks)
        rows.append([corner] + ["beyond fit" if math.isnan(value) else f"{value:.2f}" for value in curve] + [at_limit])
    lines += ["THD of outp - outn in percent at 50 MHz, against the photocurrent's peak-to-peak amplitude. "
              "Beyond fit: the amplitude lies past the span of the fitted transfer.", ""]
    lines += table(["corner"] + [f"{mark * 1e6:.0f} uA" for mark in marks] + ["5 % at, uA"], rows) + [""]

    # trim curve
    rows = []
    for corner, (lanes, _, _) in results.items():
        ratios = {int(code): model.monitor_ratio(lane) for code, lane in lanes.items()}
        rows.append([corner] + [f"{ratios[code]:.4f}" for code in sorted(ratios)])
    lines += ["Monitor ratio abs(monp/monn) at 10 MHz from the model at the fitted codes.", ""]
    lines += table(["corner", "code 0", "code 8", "code 15"], rows) + [""]

    # trim range over mismatch
    rows = []
    for corner, (_, _, record) in results.items():
        if record is None:
            continue
        covers = {}
        for seed, ratios in record.items():
            values = list(ratios.values())
            covers[int(seed)] = 100 * min(max(values) - 1, 1 - min(values))
        misses = sorted(seed for seed, cover in covers.items() if cover < 0)
        worst = min(covers, key=covers.get)
        rows.append([corner, str(len(covers)), f"{min(covers.values()):.2f} (sample {worst})",
                     f"{max(covers.values()):.2f}", ", ".join(str(seed) for seed in misses) or "none"])
    lines += [f"Trim range past balance over the mismatch run (seeds 1 to {MISMATCH_SAMPLES}, the seeds of the "
              "trim range row), 100 min(rmax - 1, 1 - rmin) of the model's ratios at codes 0, 8 and 15. "
              "A negative range is a sample that the trim cannot balance.", ""]
    lines += table(["corner", "samples", "least range, %", "largest, %", "samples that miss"], rows) + [""]

    # noise
    rows = []
    for corner, (lanes, _, _) in results.items():
        density = model.input_noise_density(lanes["8"], [1e6, 1e7, 1e8, 1e9])
        rows.append([corner] + [f"{value * 1e12:.2f}" for value in density]
                    + [f"{model.input_noise_rms(lanes['8']) * 1e9:.1f}"])
    lines += ["Input-referred noise density in pA/sqrt(Hz) and the integrated figure of the noise row.", ""]
    lines += table(["corner", "1 MHz", "10 MHz", "100 MHz", "1 GHz", "1 MHz to 1 GHz, nA"], rows) + [""]

    if results:
        plots(results, amplitudes, frequencies, label)
        lines += ["The curves are in doc/model_thd_amplitude.png and doc/model_noise_density.png.", ""]

    path = ROOT / "doc" / "records.rst"
    path.write_text("Model records\n=============\n\n" + "\n".join(lines))
    print(f"records: {len(results)} corners written to {path.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
