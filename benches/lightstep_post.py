import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tia.measure import MeasureError, read_wrdata, settling_window  # noqa: E402
from tia.spice import SimulationError, parse_figures  # noqa: E402

TOLERANCE = 10e-3

# the schedule of the pwl in lightstep.sp: photocurrent after each edge, from 0 before the first
FIRST_EDGE = 1e-6
EDGE = 1e-9
HOLD = 60e-6
LEVELS = (200e-6, 0.0, 200e-6, 0.0, 100e-6, 0.0)

# operating points that the deck prints, by photocurrent
FINAL_NAMES = {0.0: "in_0ua", 100e-6: "in_100ua", 200e-6: "in_200ua"}


def steps(levels=LEVELS):
    schedule, seen, before = [], {}, 0.0
    for index, after in enumerate(levels):
        if after == before:
            raise MeasureError(f"level {index} repeats {after:g} A, which is no step")
        label = f"{'on' if after > before else 'off'}{round(1e6 * abs(after - before))}"
        seen[label] = seen.get(label, 0) + 1
        if seen[label] > 1:
            label += f"_{seen[label]}"
        schedule.append((label, FIRST_EDGE + index * HOLD, before, after))
        before = after
    return schedule


def final_values(path):
    try:
        figures = parse_figures(path.read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except SimulationError as error:
        raise MeasureError(f"{path}: {error}") from None
    missing = [name for name in FINAL_NAMES.values() if name not in figures]
    if missing:
        raise MeasureError(f"{path} holds no {', '.join(missing)}: an operating point is missing")
    return {level: figures[name] for level, name in FINAL_NAMES.items()}


def check_light(time, light, schedule):
    # the recorded photocurrent must follow the schedule, so a deck that drifts from it stops here
    end = schedule[-1][1] + HOLD
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"record ends at {time[-1]:.6g} s, before the last hold ends at {end:.6g} s")
    scale = max(abs(after) for _, _, _, after in schedule)
    for label, edge, before, after in schedule:
        for when, level in ((edge, before), (edge + EDGE, after), (edge + HOLD / 2, after)):
            seen = np.interp(when, time, light)
            if abs(seen - level) > 1e-3 * scale:
                raise MeasureError(
                    f"photocurrent is {seen:.4g} A at {when:.6g} s, the schedule has {level:.4g} A (step {label})"
                )


def settle_steps(time, signal, split, light, finals):
    schedule = steps()
    check_light(time, light, schedule)
    settled, failures = {"in": {}, "split": {}}, []
    for label, edge, _, after in schedule:
        if after not in finals:
            raise MeasureError(f"no operating point at {after:g} A for step {label}")
        for name, values, final in (("in", signal, finals[after]), ("split", split, 0.0)):
            try:
                settle = settling_window(time, values, final, TOLERANCE, edge, edge + HOLD)
                # a step that never moves the node out of the band did not reach it
                if settle == 0.0:
                    raise MeasureError(f"stays within {TOLERANCE:g} V of {final:.6g} throughout")
                settled[name][label] = settle
            except MeasureError as error:
                failures.append(f"step {label}, {name}: {error}")
    return settled, failures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("lightstep_post: SIGNOFF_DIR is not set")

    try:
        finals = final_values(Path(folder) / "lightstep_dc.txt")
        data = read_wrdata(Path(folder) / "lightstep.wrdata", ["input", "split", "light"])
        settled, failures = settle_steps(data["x"], data["input"], data["split"], data["light"], finals)
    except MeasureError as error:
        sys.exit(f"lightstep_post: {error}")

    # a step that has not settled leaves out its own figure and the worst of its node, so that
    # the row on that node has no value while the other row is still judged
    count = len(steps())
    lines = []
    for name, times in settled.items():
        lines += [f"{name}_settle_{label}_us = {1e6 * settle:.4g}" for label, settle in times.items()]
        if len(times) == count:
            lines.append(f"{name}_settle_us = {1e6 * max(times.values()):.4g}")
    for failure in failures:
        print(f"lightstep_post: {failure}", file=sys.stderr)
    if not lines:
        sys.exit("lightstep_post: no step settled")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
