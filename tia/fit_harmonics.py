import os
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from tia.model import HarmonicsError, Sampled, lane_output, pkpk_at_thd
from tia.fit import FitError, lane_deck
from tia.measure import read_wrdata
from tia.spice import SimulationError, parse_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]

CODE = 8
PHOTOCURRENT_DC = 50e-6
SWEEP_PEAK = 400e-6
SWEEP_STEP = 1e-6
TIMEOUT_S = 300

# the stages span this much more than the amplitude at which the swept transfer reaches the THD
THD_PCT = 5.0
SPAN_MARGIN = 1.25
BUFFER_MARGIN = 1.05
SEARCH_LOW = 1e-6

# coupling capacitors (node, the node across the capacitor) and slow bias nodes
COUPLED = (
    ("xtia.xhp.g9", "xtia.v1"),
    ("xtia.xhp.g10", "xtia.v2"),
    ("xtia.xcore.g3", "xtia.v5"),
    ("xtia.xcore.g4", "xtia.v6"),
    ("xtia.xcore.g7", "xtia.v1"),
    ("xtia.xcore.g8", "xtia.v2"),
    ("xtia.xcore.d5", "xtia.v5"),
    ("xtia.xcore.d6", "xtia.v6"),
    ("xtia.xout.gatep", "xtia.vop"),
    ("xtia.xout.gaten", "xtia.von"),
)
HELD = (
    "xtia.vbn",
    "xtia.vbp",
    "xtia.vnw",
    "xtia.vbsn",
    "xtia.vbsp",
    "xtia.xdcr.gate",
    "xtia.xbias.plf",
    "xtia.xbias.nlf",
)
VECTORS = ("v(xtia.vop)", "v(xtia.von)", "v(outp)", "v(outn)")


# ngspice on one thread, since other runs share the cores
@contextmanager
def one_thread():
    saved = os.environ.get("OMP_NUM_THREADS")
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        yield
    finally:
        if saved is None:
            del os.environ["OMP_NUM_THREADS"]
        else:
            os.environ["OMP_NUM_THREADS"] = saved


def preamble(title, setup):
    return lane_deck(title, setup, CODE, PHOTOCURRENT_DC)


def write_operating_point_deck(path, setup, output):
    lines = []
    for index, (node, across) in enumerate(COUPLED):
        lines.append(f"let coupled{index} = v({node}) - v({across})")
    for index, node in enumerate(HELD):
        lines.append(f"let held{index} = v({node})")
    names = [f"coupled{index}" for index in range(len(COUPLED))] + [f"held{index}" for index in range(len(HELD))]
    redirect = [">"] + [">>"] * (len(names) - 1)
    lines += [f'echo "{name} = $&{name}" {mode} {output}' for name, mode in zip(names, redirect)]
    control = "\n".join(lines)
    path.write_text(
        preamble("tia harmonics: operating point of the coupled nodes", setup)
        + f"""
.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the run
optran 1 1 1 0 10u 0
op
{control}
.endc
.end
"""
    )


def read_operating_point(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from None
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        try:
            figure = parse_figures(line)
        except SimulationError as error:
            raise FitError(f"{path}: {error}") from None
        if not figure:
            raise FitError(f"{path}: unparsed line {line.strip()!r}")
        figures |= figure

    coupled = [f"coupled{index}" for index in range(len(COUPLED))]
    held = [f"held{index}" for index in range(len(HELD))]
    missing = [name for name in coupled + held if name not in figures]
    if missing:
        raise FitError(f"{path}: no value for {', '.join(missing)}")
    return [figures[name] for name in coupled], [figures[name] for name in held]


def write_sweep_deck(path, setup, coupled, held, output):
    # the coupling capacitors are held at their operating-point voltage and the slow bias nodes
    # at their own, as at 50 MHz, so that a DC sweep reaches the inverting half and the buffer
    sources = [
        f"vcoupled{index} {node} {across} dc {value:.9g}"
        for index, ((node, across), value) in enumerate(zip(COUPLED, coupled))
    ]
    sources += [f"vheld{index} {node} 0 dc {value:.9g}" for index, (node, value) in enumerate(zip(HELD, held))]
    listed = " ".join(VECTORS)
    path.write_text(
        preamble("tia harmonics: DC transfer of the lane with the coupled nodes held", setup)
        + "\n".join(sources)
        + f"""

.control
optran 1 1 1 0 10u 0
set wr_vecnames
save {listed}
dc ipd {PHOTOCURRENT_DC - SWEEP_PEAK:.9g} {PHOTOCURRENT_DC + SWEEP_PEAK:.9g} {SWEEP_STEP:.9g}
wrdata {output} {listed}
.endc
.end
"""
    )


def sweep(setup):
    workdir = Path(setup.workdir)
    op_deck = workdir / "harmonics_op.sp"
    op_output = "harmonics_op.txt"
    sweep_deck = workdir / "harmonics_sweep.sp"
    sweep_output = "harmonics_sweep.wrdata"

    with one_thread():
        write_operating_point_deck(op_deck, setup, op_output)
        run_ngspice(op_deck, workdir, timeout_s=TIMEOUT_S, outputs=[op_output])
        coupled, held = read_operating_point(workdir / op_output)

        write_sweep_deck(sweep_deck, setup, coupled, held, sweep_output)
        run_ngspice(sweep_deck, workdir, timeout_s=TIMEOUT_S, outputs=[sweep_output])
    data = read_wrdata(workdir / sweep_output, VECTORS)

    expected = round(2 * SWEEP_PEAK / SWEEP_STEP) + 1
    if data["x"].size != expected:
        raise FitError(f"{sweep_output}: {data['x'].size} sweep points, expected {expected}")
    return (
        data["x"] - PHOTOCURRENT_DC,
        data["v(xtia.vop)"] - data["v(xtia.von)"],
        data["v(outp)"] - data["v(outn)"],
    )


def transfers(current, core, output):
    # deviations from the point of zero deviation of the photocurrent
    origin = int(np.argmin(np.abs(current)))
    if abs(current[origin]) > 1e-3 * SWEEP_STEP:
        raise FitError(f"sweep has no point at the operating photocurrent (nearest {current[origin]:.4g} A)")
    core = core - core[origin]
    output = output - output[origin]
    if np.any(np.diff(core) <= 0):
        raise FitError("vop - von does not rise with the photocurrent over the sweep")
    return current, core, output


def covering(x, y, span):
    # the swept points from -span to span and the next one beyond each end, where the sweep has it
    low = max(int(np.searchsorted(x, -span, side="right")) - 1, 0)
    high = min(int(np.searchsorted(x, span, side="left")) + 1, x.size)
    return Sampled(x[low:high], y[low:high])


def fit(setup):
    current, core, output = transfers(*sweep(setup))

    # span: where the swept transfer itself reaches the THD, with a margin
    front_sampled = Sampled(current, core)
    buffer_sampled = Sampled(core, output)
    search_high = 2 * SWEEP_PEAK / SPAN_MARGIN
    try:
        pkpk = pkpk_at_thd(front_sampled, buffer_sampled, THD_PCT, SEARCH_LOW, search_high)
    except HarmonicsError as error:
        raise FitError(f"swept transfer: {error}") from None
    front_span = SPAN_MARGIN * pkpk / 2

    # the buffer's span is what the front gives at that span with a few percent to spare
    swing = np.max(np.abs(lane_output(front_sampled, Sampled(core, core), front_span)))
    buffer_span = float(BUFFER_MARGIN * swing)

    # the stages keep the swept points themselves, since where the inverting half clips inside
    # the span no polynomial of low degree follows both that corner and the curvature at the
    # operating point
    front = covering(current, core, front_span)
    buffer = covering(core, output, buffer_span)
    return {
        "front_current_a": front.x.tolist(),
        "front_core_v": front.y.tolist(),
        "buffer_core_v": buffer.x.tolist(),
        "buffer_output_v": buffer.y.tolist(),
        "swept_pkpk_at_thd_a": float(pkpk),
    }
