import math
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


def write_split(folder, input_tau=8e-6, input_final=0.58):
    # the split decays from 100 mV with 5 us, so it enters the 10 mV band 11.51 us after the supply;
    # in rises to 0.58 V with 8 us and enters its band ln(58) time constants, 32.48 us, after it
    time = np.linspace(0.0, 60e-6, 6001)
    split = np.where(time < 1e-6, 0.1, 0.1 * np.exp(-(time - 1e-6) / 5e-6))
    signal = np.where(time < 1e-6, 0.0, input_final * (1 - np.exp(-(time - 1e-6) / input_tau)))
    lines = [" time split time input"]
    lines += [f" {t:.10e} {value:.10e} {t:.10e} {level:.10e}" for t, value, level in zip(time, split, signal)]
    (folder / "startup.wrdata").write_text("\n".join(lines) + "\n")


def write_final(folder, value=0.58):
    (folder / "startup_dc.txt").write_text(f"in_final = {value:.10e}\n")


def printed(completed):
    return {name: float(value) for name, value in (line.split(" = ") for line in completed.stdout.splitlines())}


def test_settling_from_the_measured_supply_time(tmp_path):
    write_split(tmp_path)
    write_final(tmp_path)
    (tmp_path / "startup_supply.txt").write_text("supply_time = 1.0000000000e-06\n")
    completed = run_post(tmp_path)
    assert completed.returncode == 0, completed.stderr
    figures = printed(completed)
    assert figures["settle_us"] == pytest.approx(11.51, abs=0.01)
    assert figures["in_settle_us"] == pytest.approx(32.48, abs=0.01)
    assert "supply_us" not in figures


def test_input_settling_from_a_later_supply_time(tmp_path):
    write_split(tmp_path, input_tau=4e-6)
    write_final(tmp_path)
    (tmp_path / "startup_supply.txt").write_text("supply_time = 3.0000000000e-06\n")
    completed = run_post(tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert printed(completed)["in_settle_us"] == pytest.approx(4 * math.log(58) - 2, abs=0.01)


@pytest.mark.parametrize(
    "final, message",
    [
        (None, "cannot read"),
        (0.595, "outside"),
        ("in_final = 5.8e-01oops", "no numeric value"),
        ("", "holds no in_final"),
    ],
    ids=["no operating point", "creep above the waveform", "garbled", "empty"],
)
def test_input_failure_leaves_out_its_figure(tmp_path, final, message):
    write_split(tmp_path)
    if isinstance(final, float):
        write_final(tmp_path, final)
    elif isinstance(final, str):
        (tmp_path / "startup_dc.txt").write_text(final)
    (tmp_path / "startup_supply.txt").write_text("supply_time = 1.0000000000e-06\n")
    completed = run_post(tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert message in completed.stderr
    figures = printed(completed)
    assert "in_settle_us" not in figures
    assert figures["settle_us"] == pytest.approx(11.51, abs=0.01)


def test_input_not_settled_in_the_record(tmp_path):
    # 0.58 V with 20 us is 29 mV short at the record's end
    write_split(tmp_path, input_tau=20e-6)
    write_final(tmp_path)
    (tmp_path / "startup_supply.txt").write_text("supply_time = 1.0000000000e-06\n")
    completed = run_post(tmp_path)
    assert "end of the record" in completed.stderr
    assert "in_settle_us" not in printed(completed)


def test_failed_supply_measure(tmp_path):
    write_split(tmp_path)
    write_final(tmp_path)

    # a failed meas leaves the printed file empty
    (tmp_path / "startup_supply.txt").write_text("")
    completed = run_post(tmp_path)
    assert completed.returncode != 0
    assert "no supply_time" in completed.stderr
    assert completed.stdout == ""


def test_missing_supply_file(tmp_path):
    write_split(tmp_path)
    write_final(tmp_path)
    completed = run_post(tmp_path)
    assert completed.returncode != 0
    assert "cannot read" in completed.stderr
    assert completed.stdout == ""


def test_record_without_input(tmp_path):
    time = np.linspace(0.0, 60e-6, 601)
    lines = [" time split"] + [f" {t:.10e} 0.0" for t in time]
    (tmp_path / "startup.wrdata").write_text("\n".join(lines) + "\n")
    write_final(tmp_path)
    (tmp_path / "startup_supply.txt").write_text("supply_time = 1.0000000000e-06\n")
    completed = run_post(tmp_path)
    assert completed.returncode != 0
    assert "no column for input" in completed.stderr
    assert completed.stdout == ""
