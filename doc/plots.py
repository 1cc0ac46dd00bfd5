import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
from results import drawn_cells  # noqa: E402
from tia.measure import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
BIT_PERIOD = 500e-12


def spec_folder(run):
    folder = ROOT / "build" / "signoff" / run / "spec"
    if not folder.is_dir():
        sys.exit(f"plots: {folder} does not exist; run signoff first")
    return folder


def netlist():
    drawn = drawn_cells()
    return f"{' and '.join(drawn)} extracted" if drawn else "schematic"


def transimpedance(folder, label):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for corner in CORNERS:
        data = read_wrdata(folder / "ac" / corner / "transimpedance.txt", ["zdiff"])
        axes.semilogx(data["x"], data["zdiff"], label=corner)
    axes.set_xlim(1e6, 1e10)
    axes.set_ylim(40, 75)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|outp - outn| / Ipd (dBOhm)")
    axes.axhline(64, color="grey", linewidth=0.8, linestyle="--")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Differential transimpedance, {netlist()}\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "transimpedance.png")


def eye(folder, label):
    corner = folder / "func" / "tt"
    data = read_wrdata(corner / "func.wrdata", ["d"])
    delay = float(re.search(r"delay_ps = (\S+)", (corner / "post.log").read_text()).group(1)) * 1e-12
    time, signal = data["x"], data["d"]
    keep = time > 20 * BIT_PERIOD
    phase = (time[keep] - delay) % (2 * BIT_PERIOD)
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    axes.plot(1e12 * phase, 1e3 * signal[keep], ",", color="tab:blue")
    axes.axvline(1e12 * BIT_PERIOD / 2, color="grey", linewidth=0.8, linestyle="--")
    axes.axvline(1e12 * 1.5 * BIT_PERIOD, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("time in two bits (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"2 Gb/s PRBS7, 0 to 100 uA, tt, {netlist()}\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "eye_tt.png")


def codes(folder, label):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for corner in CORNERS:
        text = (folder / "codes" / corner / "run.log").read_text()
        ratios = {int(k): float(v) for k, v in re.findall(r"^ratio_code(\d+) = (\S+)", text, re.MULTILINE)}
        if len(ratios) != 16:
            sys.exit(f"plots: codes at {corner} printed {len(ratios)} ratios, not 16")
        axes.plot(range(16), [ratios[k] for k in range(16)], marker=".", label=corner)
    axes.axhline(1.0, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("|monp / monn| at 10 MHz")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Monitor ratio against trim code, {netlist()}\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trim_codes.png")


def noise_spectrum(corner_folder):
    # the noise bench writes the spectrum without a header, as frequency and V/sqrt(Hz)
    path = corner_folder / "noise_density.txt"
    if not path.is_file():
        sys.exit(f"plots: {path} does not exist; the noise bench writes it")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        sys.exit(f"plots: cannot read {path}: {error}")
    if data.shape[1] != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0):
        sys.exit(f"plots: {path} does not hold a positive noise spectrum in two columns")

    log = corner_folder / "run.log"
    found = re.search(r"^zt_dbohm = (\S+)", log.read_text(), re.MULTILINE) if log.is_file() else None
    if not found:
        sys.exit(f"plots: {log} gives no zt_dbohm")
    return data[:, 0], data[:, 1] / 10 ** (float(found.group(1)) / 20)


def noise_density(folder, label):
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner in CORNERS:
        frequency, density = noise_spectrum(folder / "noise" / corner)
        axes.loglog(frequency, 1e12 * density, label=corner)
    axes.set_xlim(1e6, 1e9)
    axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise / Z(10 MHz) (pA/sqrt(Hz))")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Input-referred noise density at zero photocurrent, {netlist()}\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "noise_density.png", pil_kwargs={"optimize": True})


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py LABEL   (the run that made the figures, named on each plot)")
    folder = spec_folder("tia")
    label = sys.argv[1]
    transimpedance(folder, label)
    eye(folder, label)
    codes(folder, label)
    noise_density(folder, label)


if __name__ == "__main__":
    main()
