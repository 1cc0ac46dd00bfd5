import os
import stat
import sys
from pathlib import Path

import pytest

from tia.spice import OperatingPointError, SimulationError, failure_lines, parse_figures, run_ngspice

CASES = Path(__file__).parent / "cases"

# stand-in for ngspice that obeys a few commands written in the deck
FAKE_NGSPICE = """#!{python}
import sys
import time
from pathlib import Path

if len(sys.argv) != 3 or sys.argv[1] != "-b":
    print("fake ngspice: unexpected arguments", sys.argv[1:])
    sys.exit(3)
status = 0
for line in Path(sys.argv[2]).read_text().splitlines():
    command, _, rest = line.partition(" ")
    if command == "print":
        print(rest)
    elif command == "touch":
        Path(rest).write_text("0 0\\n")
    elif command == "sleep":
        time.sleep(float(rest))
    elif command == "exit":
        status = int(rest)
sys.exit(status)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    program = bin_dir / "ngspice"
    program.write_text(FAKE_NGSPICE.format(python=sys.executable))
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ.get('PATH', '')}")

    deck_dir = tmp_path / "deck"
    work_dir = tmp_path / "work"
    deck_dir.mkdir()
    work_dir.mkdir()

    def write_deck(*lines):
        deck = deck_dir / "run.sp"
        deck.write_text("\n".join(lines) + "\n")
        return deck, work_dir

    return write_deck


# figures and log checks

def test_parse_figures_case():
    figures = parse_figures((CASES / "ngspice_measure.log").read_text())
    assert figures == {
        "v(out)": pytest.approx(0.61730382436),
        "zt": pytest.approx(60.2081),
        "gain_error": pytest.approx(0.0125),
        "trise": pytest.approx(3.12e-11),
    }


def test_parse_figures_later_value_wins():
    assert parse_figures("gain = 1.5\nother = 2\ngain = -3.25e-1\n") == {"gain": -0.325, "other": 2.0}


@pytest.mark.parametrize("line", ["zt = failed", "zt                  =  failed", "zt = 1.2.3", "zt = nan"])
def test_parse_figures_rejects(line):
    with pytest.raises(SimulationError, match="zt"):
        parse_figures(f"gain = 1.0\n{line}\n")


def test_failure_lines_clean_log():
    assert failure_lines((CASES / "ngspice_measure.log").read_text()) == []


def test_failure_lines_timestep_log():
    found = failure_lines((CASES / "ngspice_timestep.log").read_text())
    assert len(found) == 2
    assert "Timestep too small" in found[0]
    assert found[1] == "tran simulation(s) aborted"


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector v(outp)",
        "Error on line 12 :",
        "ERROR: (internal)  unknown subckt: x1 in out tia_core",
        "run simulation(s) aborted",
        "Warning: source stepping failed",
        "Note: Transient op started",
        "error",
    ],
)
def test_failure_lines_detects(line):
    assert failure_lines(f"Note: No compatibility mode selected!\n{line}\nzt = 1.0\n") == [line]


def test_singular_matrix_recovered_is_no_failure():
    log = (
        "Note: Starting dynamic gmin stepping\n"
        "Warning: singular matrix:  check node n.x1.xr1.nr1#i2\n"
        "Note: Dynamic gmin stepping completed\n"
        "zt = 1.0\n"
    )
    assert failure_lines(log) == []


def test_singular_matrix_then_abort_fails():
    log = "Warning: singular matrix:  check node x1.n4\nop simulation(s) aborted\n"
    assert failure_lines(log) == ["op simulation(s) aborted"]


def test_operating_point_fallback_is_its_own_error(fake_ngspice):
    deck, work_dir = fake_ngspice("print Warning: source stepping failed", "print Note: Transient op started")
    with pytest.raises(OperatingPointError, match="source stepping failed"):
        run_ngspice(deck, work_dir, timeout_s=30)


def test_operating_point_without_fallback_fails():
    log = (CASES / "ngspice_no_operating_point.log").read_text()
    assert failure_lines(log)[:2] == [
        "Warning: source stepping failed",
        "Error: The operating point could not be simulated successfully.",
    ]
    assert "tran simulation(s) aborted" in failure_lines(log)


def test_operating_point_failure_named_before_its_aftermath(fake_ngspice):
    lines = [f"print {line}" for line in (CASES / "ngspice_no_operating_point.log").read_text().splitlines() if line]
    deck, work_dir = fake_ngspice(*lines, "exit 1")
    with pytest.raises(OperatingPointError, match="no operating point for run.sp: Warning: source stepping failed"):
        run_ngspice(deck, work_dir, timeout_s=30)


def test_other_failure_is_no_operating_point_error(fake_ngspice):
    deck, work_dir = fake_ngspice("print doAnalyses: TRAN:  Timestep too small", "print tran simulation(s) aborted")
    with pytest.raises(SimulationError) as caught:
        run_ngspice(deck, work_dir, timeout_s=30)
    assert not isinstance(caught.value, OperatingPointError)


# runner with a fake ngspice

def test_run_ngspice_success(fake_ngspice):
    deck, work_dir = fake_ngspice("print zt                  =  6.020811e+01", "print zt = 60.2081", "touch tran.wrdata")
    text = run_ngspice(deck, work_dir, timeout_s=30, outputs=["tran.wrdata"])
    assert parse_figures(text) == {"zt": pytest.approx(60.2081)}
    assert (deck.parent / "run.log").read_text() == text
    assert (work_dir / "tran.wrdata").is_file()


def test_run_ngspice_exit_code(fake_ngspice):
    deck, work_dir = fake_ngspice("print last words from the deck", "exit 1")
    with pytest.raises(SimulationError, match="(?s)code 1.*last words"):
        run_ngspice(deck, work_dir)


def test_run_ngspice_error_in_log(fake_ngspice):
    deck, work_dir = fake_ngspice("print doAnalyses: TRAN:  Timestep too small; time = 1e-09", "print tran simulation(s) aborted")
    with pytest.raises(SimulationError, match="Timestep too small"):
        run_ngspice(deck, work_dir)


def test_run_ngspice_missing_output(fake_ngspice):
    deck, work_dir = fake_ngspice("print zt = 1.0")

    # an output left by an earlier run must not count
    (work_dir / "tran.wrdata").write_text("0 0\n")
    with pytest.raises(SimulationError, match="tran.wrdata"):
        run_ngspice(deck, work_dir, outputs=["tran.wrdata"])


def test_run_ngspice_timeout(fake_ngspice):
    deck, work_dir = fake_ngspice("print started", "sleep 20")
    with pytest.raises(SimulationError, match="timed out"):
        run_ngspice(deck, work_dir, timeout_s=1)


def test_run_ngspice_not_installed(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = tmp_path / "run.sp"
    deck.write_text("* empty\n")
    with pytest.raises(SimulationError, match="not found"):
        run_ngspice(deck, tmp_path)
