import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "lightstep_post.py"
CASES = Path(__file__).parent / "cases"

specification = importlib.util.spec_from_file_location("lightstep_post", POST)
post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(post)

FINALS = {0.0: 0.564997, 100e-6: 0.573501, 200e-6: 0.580447}
LABELS = ["on200", "off200", "on200_2", "off200_2", "on100", "off100"]
TAUS = (5e-6, 6e-6, 7e-6, 8e-6, 9e-6, 10e-6)

# in starts 40 mV and the split 300 mV from their final values, so each enters its band after
# ln(4) and ln(30) time constants
IN_STEP = 0.04
SPLIT_STEP = 0.3


def record(in_taus=TAUS, split_taus=TAUS, in_steps=(IN_STEP,) * 6, offsets=(0.0,) * 6, delay=0.0, stop=361e-6):
    edges = [1e-6 + delay + 60e-6 * index for index in range(6)]
    corners = [edge + shift for edge in edges for shift in (0.0, 1e-9)]
    time = np.unique(np.round(np.concatenate((np.linspace(0.0, 361e-6, 7221), corners)), 15))
    time = time[time <= stop]

    light = np.zeros_like(time)
    signal = np.full_like(time, FINALS[0.0])
    split = np.zeros_like(time)
    before = 0.0
    for index, (edge, after) in enumerate(zip(edges, post.LEVELS)):
        after_edge = time > edge
        light[after_edge] = after
        ramp = (time > edge) & (time < edge + 1e-9)
        light[ramp] = before + (after - before) * (time[ramp] - edge) / 1e-9
        sign = 1.0 if after > before else -1.0
        elapsed = time[after_edge] - edge
        signal[after_edge] = FINALS[after] + offsets[index] + sign * in_steps[index] * np.exp(-elapsed / in_taus[index])
        split[after_edge] = -sign * SPLIT_STEP * np.exp(-elapsed / split_taus[index])
        before = after
    return time, signal, split, light


def write(folder, time, signal, split, light, finals=CASES / "lightstep_dc.txt"):
    lines = [" time input time split time light"]
    lines += [
        f" {t:.10e} {a:.10e} {t:.10e} {b:.10e} {t:.10e} {c:.10e}" for t, a, b, c in zip(time, signal, split, light)
    ]
    (folder / "lightstep.wrdata").write_text("\n".join(lines) + "\n")
    if finals is not None:
        shutil.copy(finals, folder / "lightstep_dc.txt")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    completed = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True, timeout=60)
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    return completed, {name: float(value) for name, value in figures.items()}


def test_schedule():
    schedule = post.steps()
    assert [label for label, _, _, _ in schedule] == LABELS
    assert [edge for _, edge, _, _ in schedule] == pytest.approx([1e-6 + 60e-6 * index for index in range(6)])
    assert [(before, after) for _, _, before, after in schedule] == [
        (0.0, 200e-6), (200e-6, 0.0), (0.0, 200e-6), (200e-6, 0.0), (0.0, 100e-6), (100e-6, 0.0)
    ]
    with pytest.raises(post.MeasureError, match="no step"):
        post.steps((200e-6, 200e-6))


def test_final_values_case():
    assert post.final_values(CASES / "lightstep_dc.txt") == FINALS


@pytest.mark.parametrize("order", [1, -1], ids=["worst last", "worst first"])
def test_settling_of_every_step(tmp_path, order):
    # in and split have their worst steps at opposite ends of the run
    in_taus, split_taus = TAUS[::order], TAUS[::-order]
    write(tmp_path, *record(in_taus, split_taus))
    completed, figures = run_post(tmp_path)
    assert completed.returncode == 0, completed.stderr

    for label, in_tau, split_tau in zip(LABELS, in_taus, split_taus):
        assert figures[f"in_settle_{label}_us"] == pytest.approx(1e6 * in_tau * math.log(4), abs=0.01)
        assert figures[f"split_settle_{label}_us"] == pytest.approx(1e6 * split_tau * math.log(30), abs=0.01)
    assert figures["in_settle_us"] == pytest.approx(10 * math.log(4), abs=0.01)
    assert figures["split_settle_us"] == pytest.approx(10 * math.log(30), abs=0.01)
    assert len(figures) == 2 * len(LABELS) + 2


def test_final_value_from_the_operating_point(tmp_path):
    # in creeps 15 mV above the operating point at 200 uA; its waveform alone looks settled
    write(tmp_path, *record(offsets=(0.015, 0.0, 0.015, 0.0, 0.0, 0.0)))
    completed, figures = run_post(tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert "step on200, in: signal is +0.015" in completed.stderr
    assert "step on200_2, in: signal is +0.015" in completed.stderr
    assert not {"in_settle_us", "in_settle_on200_us", "in_settle_on200_2_us"} & set(figures)
    assert figures["in_settle_off200_us"] == pytest.approx(6 * math.log(4), abs=0.01)
    assert figures["split_settle_us"] == pytest.approx(10 * math.log(30), abs=0.01)


@pytest.mark.parametrize(
    "settings, message, missing, kept",
    [
        ({"in_taus": TAUS[:2] + (45e-6,) + TAUS[3:]}, "step on200_2, in: signal", "in_settle_on200_2_us", "split"),
        ({"split_taus": (20e-6,) + TAUS[1:]}, "step on200, split: signal", "split_settle_on200_us", "in"),
        ({"in_steps": (IN_STEP,) * 5 + (0.005,)}, "step off100, in: stays", "in_settle_off100_us", "split"),
    ],
    ids=["in not settled", "split not settled", "step not seen"],
)
def test_step_failure_leaves_out_its_figures(tmp_path, settings, message, missing, kept):
    write(tmp_path, *record(**settings))
    completed, figures = run_post(tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert message in completed.stderr
    failed = "in" if kept == "split" else "split"
    assert missing not in figures
    assert f"{failed}_settle_us" not in figures
    # every step's figure and both worsts, less the failed step's and its node's worst
    assert len(figures) == 2 * len(LABELS)
    assert figures[f"{kept}_settle_us"] == pytest.approx(10 * math.log(4 if kept == "in" else 30), abs=0.01)


def test_no_step_settles(tmp_path):
    write(tmp_path, *record(in_taus=(45e-6,) * 6, split_taus=(20e-6,) * 6))
    completed, figures = run_post(tmp_path)
    assert completed.returncode != 0
    assert "no step settled" in completed.stderr
    assert figures == {}


def garbled_finals(folder):
    path = folder / "garbled_dc.txt"
    path.write_text("in_0ua = 5.6499700000e-01\nin_100ua = 5.73501oops\nin_200ua = 5.8044700000e-01\n")
    return path


def short_finals(folder):
    path = folder / "short_dc.txt"
    path.write_text("in_0ua = 5.6499700000e-01\nin_200ua = 5.8044700000e-01\n")
    return path


@pytest.mark.parametrize(
    "make, message",
    [
        (lambda folder: write(folder, *record(), finals=None), "cannot read"),
        (lambda folder: write(folder, *record(), finals=short_finals(folder)), "no in_100ua"),
        (lambda folder: write(folder, *record(), finals=garbled_finals(folder)), "no numeric value"),
        (lambda folder: shutil.copy(CASES / "lightstep_dc.txt", folder), "cannot read"),
        (lambda folder: write(folder, *record(stop=150e-6)), "before the last hold ends"),
        (lambda folder: write(folder, *record(stop=360e-6)), "before the last hold ends"),
        (lambda folder: write(folder, *record(delay=1e-6)), "photocurrent is 0 A"),
    ],
    ids=[
        "no operating points", "missing operating point", "garbled operating point", "no record", "truncated",
        "last hold short", "edges late",
    ],
)
def test_failures_print_nothing(tmp_path, make, message):
    make(tmp_path)
    completed, figures = run_post(tmp_path)
    assert completed.returncode != 0
    assert message in completed.stderr
    assert figures == {}


def test_non_finite_record(tmp_path):
    time, signal, split, light = record()
    signal[3000] = np.nan
    write(tmp_path, time, signal, split, light)
    completed, figures = run_post(tmp_path)
    assert completed.returncode != 0
    assert "non-finite" in completed.stderr
    assert figures == {}
