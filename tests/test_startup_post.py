import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "startup_post.py"


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True, timeout=60)


def write_split(folder):
    # the split decays from 100 mV with 5 us, so it enters the 10 mV band 11.51 us after the supply
    time = np.linspace(0.0, 60e-6, 6001)
    split = np.where(time < 1e-6, 0.1, 0.1 * np.exp(-(time - 1e-6) / 5e-6))
    lines = [" time split"] + [f" {t:.10e} {value:.10e}" for t, value in zip(time, split)]
    (folder / "startup.wrdata").write_text("\n".join(lines) + "\n")


def test_settling_from_the_measured_supply_time(tmp_path):
    write_split(tmp_path)
    (tmp_path / "startup_supply.txt").write_text("supply_time = 1.0000000000e-06\n")
    completed = run_post(tmp_path)
    assert completed.returncode == 0, completed.stderr
    printed = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(11.51, abs=0.01)
    assert "supply_us" not in printed


def test_failed_supply_measure(tmp_path):
    write_split(tmp_path)

    # a failed meas leaves the printed file empty
    (tmp_path / "startup_supply.txt").write_text("")
    completed = run_post(tmp_path)
    assert completed.returncode != 0
    assert "no supply_time" in completed.stderr
    assert completed.stdout == ""


def test_missing_supply_file(tmp_path):
    write_split(tmp_path)
    completed = run_post(tmp_path)
    assert completed.returncode != 0
    assert "cannot read" in completed.stderr
    assert completed.stdout == ""
