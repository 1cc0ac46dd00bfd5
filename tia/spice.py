import math
import re
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


class OperatingPointError(SimulationError):
    pass


# a singular matrix met during gmin stepping is only a warning when the stepping completes;
# what fails is an aborted analysis, or an operating point that did not converge or fell back
# to a transient one, which leaves the DC loop unsettled
_OPERATING_POINT = re.compile(
    r"source stepping failed|transient op (started|failed)|operating point could not be simulated", re.IGNORECASE
)
_FAILURE = re.compile(
    rf"(?<!\w)errors?(?!\w)|timestep too small|simulation\(s\) aborted|{_OPERATING_POINT.pattern}",
    re.IGNORECASE,
)
_FIGURE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _tail(text, lines=25):
    return "\n".join(text.splitlines()[-lines:])


def failure_lines(text):
    found = []
    for line in text.splitlines():
        if not _FAILURE.search(line):
            continue
        # a figure such as gain_error = 1.2 is a result, not a failure
        figure = _FIGURE.match(line)
        if figure and _number(figure.group(2)) is not None:
            continue
        found.append(line.strip())
    return found


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        figure = _FIGURE.match(line)
        if not figure:
            continue
        name, value = figure.groups()
        number = _number(value)
        if number is None:
            raise SimulationError(f"figure {name} has no numeric value: {line.strip()!r}")
        figures[name] = number
    return figures


def run_ngspice(deck_path, workdir, timeout_s=None, outputs=()):
    deck = Path(deck_path).resolve()
    workdir = Path(workdir)
    if not deck.is_file():
        raise SimulationError(f"deck not found: {deck}")
    if not workdir.is_dir():
        raise SimulationError(f"work directory not found: {workdir}")
    log_path = deck.with_suffix(".log")

    # remove old outputs first so that a file left by an earlier run cannot pass the check
    expected = [workdir / name for name in outputs]
    for path in expected:
        path.unlink(missing_ok=True)

    try:
        with open(log_path, "w") as log:
            completed = subprocess.run(
                ["ngspice", "-b", str(deck)],
                cwd=workdir,
                stdin=subprocess.DEVNULL,
                stdout=log,
                stderr=subprocess.STDOUT,
                timeout=timeout_s,
                check=False,
            )
    except FileNotFoundError:
        raise SimulationError("ngspice was not found on PATH") from None
    except subprocess.TimeoutExpired:
        text = log_path.read_text(errors="replace")
        raise SimulationError(f"ngspice timed out after {timeout_s} s on {deck.name}\n{_tail(text)}") from None

    text = log_path.read_text(errors="replace")
    failures = failure_lines(text)
    operating_point = [line for line in failures if _OPERATING_POINT.search(line)]
    if operating_point:
        raise OperatingPointError(f"no operating point for {deck.name}: {operating_point[0]}\n{_tail(text)}")
    if completed.returncode != 0:
        raise SimulationError(f"ngspice exited with code {completed.returncode} on {deck.name}\n{_tail(text)}")
    if failures:
        raise SimulationError(f"ngspice reported a failure on {deck.name}: {failures[0]}\n{_tail(text)}")
    missing = [str(path) for path in expected if not path.is_file()]
    if missing:
        raise SimulationError(f"{deck.name} did not write {', '.join(missing)}\n{_tail(text)}")
    return text
