import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tia import fit, model  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
OUT = ROOT / "build" / "records"
BEGIN = ".. records: written by benches/records.py"


def run_model(corner):
    folder = OUT / corner
    command = ["signoff", "sim", "signoff/tia.toml", "model", "--corner", corner, "--out", str(folder)]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = completed.stdout + completed.stderr
    (OUT / f"{corner}.log").write_text(log)
    run = folder / "spec" / "model" / corner
    fitted, harmonics = run / "model_fit.json", run / "model_harmonics.json"
    if completed.returncode != 0 or not fitted.is_file() or not harmonics.is_file():
        return corner, None, log
    return corner, (fit.load(fitted), json.loads(harmonics.read_text())), log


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


def trim_curve(lanes):
    # the log of the monitor ratio is taken as linear in the code between the fitted codes
    codes = sorted(int(code) for code in lanes)
    logs = [math.log(model.monitor_ratio(lanes[str(code)])) for code in codes]
    return np.exp(np.interp(np.arange(16), codes, logs)), {code: math.exp(value) for code, value in zip(codes, logs)}


def plots(results, amplitudes, frequencies, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner, (_, harmonics) in results.items():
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
    for corner, (lanes, _) in results.items():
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
    if len(sys.argv) != 2:
        sys.exit("usage: records.py LABEL   (names the commit whose model is recorded)")
    label = sys.argv[1]
    OUT.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = list(pool.map(run_model, CORNERS))
    results = {corner: result for corner, result, _ in runs if result is not None}
    failed = [corner for corner, result, _ in runs if result is None]

    amplitudes = np.linspace(20e-6, 600e-6, 59)
    frequencies = np.logspace(5, 10, 101)
    lines = [BEGIN, "", f"Model records of {label}, each fitted by the model bench at its corner "
             "(``signoff sim signoff/tia.toml model --corner CORNER``) with tia_core and tia_hpbuf extracted.", ""]
    if failed:
        lines += [f"The model bench failed at {', '.join(failed)}; see build/records/CORNER.log. "
                  "Those corners have no record below.", ""]

    # THD against amplitude
    marks = np.array([50e-6, 100e-6, 200e-6, 300e-6, 400e-6])
    rows = []
    for corner, (_, harmonics) in results.items():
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
    for corner, (lanes, _) in results.items():
        curve, fitted = trim_curve(lanes)
        rows.append([corner] + [f"{fitted[code]:.4f}" for code in sorted(fitted)]
                    + [f"{100 * max(curve[1:] / curve[:-1] - 1):.2f}"])
    lines += ["Monitor ratio abs(monp/monn) at 10 MHz from the model at the fitted codes, and the largest step "
              "between neighbouring codes with the log of the ratio interpolated between them. "
              "The mismatch run of this curve was not made.", ""]
    lines += table(["corner", "code 0", "code 8", "code 15", "largest step, %"], rows) + [""]

    # noise
    rows = []
    for corner, (lanes, _) in results.items():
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
