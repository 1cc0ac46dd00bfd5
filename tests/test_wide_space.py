"""The wide-space check (layout/wide_space.py) on a copy of the layout with a planted fault."""
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def klayout(script, **variables):
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT, KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
    return subprocess.run(command, env=environment, capture_output=True, text=True, timeout=300)


def test_plates_too_close_fail_on_both_cells(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests/faults/mim_plates_close.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    drawn = klayout(tmp_path / "layout/tia_layout.py", out=tmp_path / "gds")
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    checked = klayout(tmp_path / "layout/wide_space.py", gds=tmp_path / "gds")
    assert checked.returncode == 1, checked.stdout + checked.stderr
    assert "wide-space: tia_core/M5.f: 3 of" in checked.stdout
    assert "wide-space: tia_hpbuf/M5.f: 1 of" in checked.stdout


def test_missing_layout_is_an_error(tmp_path):
    checked = klayout(ROOT / "layout/wide_space.py", gds=tmp_path)
    assert checked.returncode == 2, checked.stdout + checked.stderr
    assert "is missing" in checked.stdout


def test_garbled_layout_is_an_error(tmp_path):
    for name in ("tia_core", "tia_hpbuf"):
        (tmp_path / f"{name}.gds").write_text("not a layout\n")
    checked = klayout(ROOT / "layout/wide_space.py", gds=tmp_path)
    assert checked.returncode == 2, checked.stdout + checked.stderr
    assert "cannot read" in checked.stdout
