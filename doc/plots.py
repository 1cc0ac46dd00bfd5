import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tia.measure import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
BIT_PERIOD = 500e-12


def spec_folder(run):
    folder = ROOT / "build" / "signoff" / run / "spec"
    if not folder.is_dir():
        sys.exit(f"plots: {folder} does not exist; run signoff first")
    return folder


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
    axes.set_title(f"Differential transimpedance, schematic\n{label}", fontsize=8)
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
    axes.set_title(f"2 Gb/s PRBS7, 0 to 100 uA, tt, schematic\n{label}", fontsize=8)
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
    axes.set_title(f"Monitor ratio against trim code, schematic\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trim_codes.png")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py LABEL   (the run that made the figures, named on each plot)")
    folder = spec_folder("tia")
    label = sys.argv[1]
    transimpedance(folder, label)
    eye(folder, label)
    codes(folder, label)


if __name__ == "__main__":
    main()
