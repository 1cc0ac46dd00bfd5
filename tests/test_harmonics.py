import math
import os
import stat
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

from tia import fit_harmonics
from tia.fit_harmonics import FitError, fit, read_operating_point
from tia.model import HarmonicsError, Sampled, lane_output, lane_thd_pct, pkpk_at_thd, stages
from tia.measure import MeasureError
from tia.spice import SimulationError


def series(*coefficients):
    # y = sum of coefficients[k - 1] * x**k
    return lambda x: sum(coefficient * x**k for k, coefficient in enumerate(coefficients, start=1))


LINEAR = series(1.0)


# closed form for x = A sin: H1 = A + 3/4 a3 A^3, H2 = a2 A^2 / 2, H3 = a3 A^3 / 4

def test_thd_of_known_polynomial():
    front = series(1.0, 0.1, 0.04)
    assert lane_thd_pct(front, LINEAR, 2.0) == pytest.approx(100 * math.hypot(0.05, 0.01) / 1.03, rel=1e-9)


def test_thd_follows_sign_of_cubic():
    front = series(1.0, 0.1, -0.04)
    assert lane_thd_pct(front, LINEAR, 2.0) == pytest.approx(100 * math.hypot(0.05, 0.01) / 0.97, rel=1e-9)


def test_thd_of_composed_stages():
    front = series(2.0)
    buffer = series(1.0, 0.0, -0.1)
    # the buffer sees 2 sin, so H1 = 2 - 0.6 and H3 = 0.2
    assert lane_thd_pct(front, buffer, 2.0) == pytest.approx(100 * 0.2 / 1.4, rel=1e-9)


def test_buffer_input_has_no_mean():
    seen = []

    def buffer(values):
        seen.append(np.mean(values))
        return values

    lane_output(series(1.0, 0.5), buffer, 1.0)
    assert abs(seen[0]) < 1e-12


def test_sampled_stage_refuses_input_outside_its_sweep():
    front = Sampled(np.array([-0.5, 0.5]), np.array([-0.5, 0.5]))
    assert front.span == 0.5
    with pytest.raises(HarmonicsError, match="outside the swept"):
        lane_thd_pct(front, LINEAR, 2.0)


def test_stages_need_a_rising_sweep():
    fitted = {"front_current_a": [0.0, -1.0], "front_core_v": [0.0, 1.0],
              "buffer_core_v": [-1.0, 1.0], "buffer_output_v": [-1.0, 1.0]}
    with pytest.raises(HarmonicsError, match="not a rising sweep"):
        stages(fitted)


# amplitude search: x - 0.1 x^3 gives THD = 2.5 A^2 / (1 - 0.075 A^2) %, 5 % at A^2 = 5 / 2.875

def test_pkpk_at_thd_of_cubic():
    front = series(1.0, 0.0, -0.1)
    expected = 2 * math.sqrt(5 / 2.875)
    assert pkpk_at_thd(front, LINEAR, 5.0, 0.01, 4.0, tolerance=1e-6) == pytest.approx(expected, rel=1e-5)


def test_pkpk_at_thd_fails_when_never_reached():
    front = series(1.0, 0.0, -0.001)
    with pytest.raises(HarmonicsError, match="reaches only"):
        pkpk_at_thd(front, LINEAR, 5.0, 0.01, 4.0)


def test_pkpk_at_thd_fails_when_reached_below_range():
    front = series(1.0, 0.0, -0.1)
    with pytest.raises(HarmonicsError, match="already"):
        pkpk_at_thd(front, LINEAR, 5.0, 3.0, 4.0)


# fit against a stand-in for ngspice

FAKE_NGSPICE = """#!{python}
import re
import sys
from pathlib import Path

import numpy as np

mode = "{mode}"
deck = Path(sys.argv[2]).read_text()
for name, redirect, output in re.findall(r'^echo "(\\w+) = \\$&\\w+" (>>?) (\\S+)$', deck, re.M):
    with open(output, "a" if redirect == ">>" else "w") as file:
        file.write(f"{{name}} = {{'0.5x' if mode == 'garbled_op' else '0.5'}}\\n")
sweep = re.search(r"^dc ipd (\\S+) (\\S+) (\\S+)$", deck, re.M)
if sweep and mode != "missing":
    low, high, step = (float(value) for value in sweep.groups())
    output, vectors = re.search(r"^wrdata (\\S+) (.*)$", deck, re.M).groups()
    current = np.linspace(low, high, round((high - low) / step) + 1)
    if mode == "short":
        current = current[:-1]
    deviation = current - {dc}
    core = 2000 * deviation - 5e5 * deviation**2
    output_value = 1.25 * core - 2 * core**3
    if mode == "kinked":
        # linear to 100 uA, then nearly flat: no polynomial of degree 7 follows the corner
        core = 2000 * np.clip(deviation, -1e-4, 1e-4) + 20 * deviation
        output_value = 1.25 * core
    waves = {{
        "v(xtia.vop)": 0.6 + core / 2,
        "v(xtia.von)": 0.6 - core / 2,
        "v(outp)": 0.9 + output_value / 2,
        "v(outn)": 0.9 - output_value / 2,
    }}
    with open(output, "w") as file:
        file.write(" ".join(f"i-sweep {{vector}}" for vector in vectors.split()) + "\\n")
        for index, value in enumerate(current):
            row = []
            for vector in vectors.split():
                row += [f"{{value:.15e}}", f"{{waves[vector][index]:.15e}}"]
            file.write(" ".join(row) + "\\n")
        if mode == "garbled":
            file.write("1e-4 0.6 1e-4 garbage 1e-4 0.9 1e-4 0.9\\n")
print("Note: Simulation executed from .control section")
"""


class Setup(NamedTuple):
    header: Path
    netlist: Path
    workdir: Path


def fake_setup(tmp_path, monkeypatch, mode):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    program = bin_dir / "ngspice"
    program.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode, dc=fit_harmonics.PHOTOCURRENT_DC))
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ.get('PATH', '')}")

    workdir = tmp_path / "work"
    workdir.mkdir()
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return Setup(header, netlist, workdir)


def test_fit_keeps_the_swept_stages(tmp_path, monkeypatch):
    fitted = fit(fake_setup(tmp_path, monkeypatch, "good"))
    front, buffer = stages(fitted)
    assert front(np.array([20e-6]))[0] == pytest.approx(2000 * 20e-6 - 5e5 * 20e-6**2, rel=1e-9)
    assert buffer(np.array([0.1]))[0] == pytest.approx(1.25 * 0.1 - 2 * 0.1**3, rel=1e-4)

    # the stages reach past the amplitude at which THD reaches 5 %, and give 5 % there
    assert front.span >= fitted["swept_pkpk_at_thd_a"] / 2
    assert lane_thd_pct(front, buffer, fitted["swept_pkpk_at_thd_a"]) == pytest.approx(5.0, rel=2e-3)
    with pytest.raises(HarmonicsError, match="outside the swept"):
        lane_thd_pct(front, buffer, 2.2 * front.span)


def test_fit_follows_a_kinked_sweep(tmp_path, monkeypatch):
    # a polynomial of degree 7 gave 1.45 % THD at 100 uA on this sweep, which is linear there
    fitted = fit(fake_setup(tmp_path, monkeypatch, "kinked"))
    front, buffer = stages(fitted)
    assert lane_thd_pct(front, buffer, 100e-6) < 0.01
    assert lane_thd_pct(front, buffer, fitted["swept_pkpk_at_thd_a"]) == pytest.approx(5.0, rel=2e-3)


def test_fit_fails_on_missing_sweep(tmp_path, monkeypatch):
    with pytest.raises(SimulationError, match="did not write"):
        fit(fake_setup(tmp_path, monkeypatch, "missing"))


def test_fit_fails_on_garbled_sweep(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="non-numeric"):
        fit(fake_setup(tmp_path, monkeypatch, "garbled"))


def test_fit_fails_on_short_sweep(tmp_path, monkeypatch):
    with pytest.raises(FitError, match="sweep points"):
        fit(fake_setup(tmp_path, monkeypatch, "short"))


def test_fit_fails_on_garbled_operating_point(tmp_path, monkeypatch):
    with pytest.raises(FitError, match="no numeric value"):
        fit(fake_setup(tmp_path, monkeypatch, "garbled_op"))


def test_operating_point_needs_every_node(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("coupled0 = 0.5\n")
    with pytest.raises(FitError, match="no value for coupled1"):
        read_operating_point(path)


def test_operating_point_file_must_exist(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        read_operating_point(tmp_path / "op.txt")
