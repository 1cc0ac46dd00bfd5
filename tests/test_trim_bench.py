import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "trim.py"

# stand-in for ngspice: reads the deck's code, source and tran line, and writes
# tones whose monitor ratio crosses 1 at code 8.6
FAKE_NGSPICE = """#!{python}
import math
import re
import sys
from pathlib import Path

import numpy as np

mode = "{mode}"
deck = Path(sys.argv[2]).read_text()
if mode == "fail":
    print("Error: no such vector v(monp)")
    sys.exit(1)
code = int(re.search(r"^\\.param code=(\\d+)", deck, re.M).group(1))
freq = float(re.search(r"^ipd .*sin\\(\\S+ \\S+ (\\S+)\\)", deck, re.M).group(1))
step, stop = (float(value) for value in re.search(r"^tran (\\S+) (\\S+)", deck, re.M).groups())
output, vectors = re.search(r"^wrdata (\\S+) (.*)$", deck, re.M).groups()
with open("runs.txt", "a") as runs:
    runs.write(sys.argv[2] + "\\n")
if mode == "silent":
    sys.exit(0)
if mode == "no_operating_point":
    print("Warning: source stepping failed")
    print("Error: The operating point could not be simulated successfully.")
    print("tran simulation(s) aborted")
    sys.exit(1)
if mode == "fallback":
    print("Warning: source stepping failed")
    print("Note: Transient op started")
    print("Note: Transient op finished successfully")

time = np.arange(0.0, stop + step / 2, step)
phase = 2 * math.pi * freq * time
monp = 0.6 + 0.01 * math.exp(0.03 * (code - 8.6)) * np.sin(phase)
monn = 0.6 + 0.01 * np.sin(phase)
second = 0.01 * (1 - np.exp(-time / 200e-9)) if mode == "drifting" else 0.01
wave = np.sin(phase) + second * np.sin(2 * phase)
outp = 0.9 + 0.012 * (1 + 0.004 * (8.6 - code)) * wave
outn = 0.9 - 0.012 * wave
waves = {{"v(outp)": outp, "v(outn)": outn, "v(monp)": monp, "v(monn)": monn}}
columns = []
for vector in vectors.split():
    columns += [time, waves[vector]]
rows = np.column_stack(columns)
with open(output, "w") as file:
    if "set wr_vecnames" in deck:
        file.write(" " + " ".join(f"time {{vector}}" for vector in vectors.split()) + "\\n")
    for row in rows:
        file.write(" ".join(f"{{value:.9e}}" for value in row) + "\\n")
    if mode == "garbled":
        file.write("1.0 oops\\n")
"""


def run_bench(tmp_path, mode="good", drop=()):
    bin_dir = tmp_path / "bin"
    work_dir = tmp_path / "work"
    bin_dir.mkdir()
    work_dir.mkdir()
    program = bin_dir / "ngspice"
    program.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode))
    program.chmod(program.stat().st_mode | stat.S_IXUSR)

    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environment = dict(os.environ)
    environment["PATH"] = f"{bin_dir}{os.pathsep}{environment.get('PATH', '')}"
    environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(work_dir))
    for name in drop:
        environment.pop(name)
    completed = subprocess.run(
        [sys.executable, str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120
    )
    return completed, work_dir


def figures(text):
    result = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result


def test_trim_sequence(tmp_path):
    completed, work_dir = run_bench(tmp_path)
    assert completed.returncode == 0, completed.stderr
    printed = figures(completed.stdout)
    assert printed["code"] == 9
    assert printed["end_code"] == 15
    assert printed["ratio_default_code"] == pytest.approx(0.98216, rel=1e-3)
    assert printed["imbalance_pct"] == pytest.approx(0.16, abs=0.01)
    assert printed["imbalance_untrimmed_pct"] == pytest.approx(0.24, abs=0.01)
    assert printed["thd_pct"] == pytest.approx(1.0, abs=0.05)

    # header first, then the cells, in every deck; no operating point from a transient
    decks = sorted(work_dir.glob("*.sp"))
    assert [deck.name for deck in decks] == ["thd_code9.sp", "tone_code15.sp", "tone_code8.sp", "tone_code9.sp"]
    for deck in decks:
        lines = deck.read_text().splitlines()
        includes = [line.split()[1] for line in lines if line.startswith(".include")]
        assert includes[:2] == [str(tmp_path / "header.spice"), str(tmp_path / "cells.spice")]
        assert lines.index("optran 1 1 1 0 10u 0") < next(index for index, line in enumerate(lines) if line.startswith("tran "))
        assert str(ROOT / "benches" / "quiet.inc") in includes


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_environment(tmp_path, name):
    completed, _ = run_bench(tmp_path, drop=[name])
    assert completed.returncode != 0
    assert name in completed.stderr
    assert completed.stdout == ""


@pytest.mark.parametrize(
    "mode, message",
    [("fail", "exited with code 1"), ("silent", "did not write"), ("garbled", "columns")],
)
def test_simulation_failure(tmp_path, mode, message):
    completed, _ = run_bench(tmp_path, mode=mode)
    assert completed.returncode != 0
    assert message in completed.stderr
    assert completed.stdout == ""


@pytest.mark.parametrize("mode", ["no_operating_point", "fallback"])
def test_operating_point_failure_stops_the_bench(tmp_path, mode):
    completed, work_dir = run_bench(tmp_path, mode=mode)
    assert completed.returncode == 1
    assert "no operating point for tone_code8.sp" in completed.stderr
    assert completed.stdout == ""
    assert len((work_dir / "runs.txt").read_text().splitlines()) == 1


def test_unsettled_distortion_fails(tmp_path):
    completed, _ = run_bench(tmp_path, mode="drifting")
    assert completed.returncode == 1
    assert "has not settled" in completed.stderr
    assert completed.stdout == ""
