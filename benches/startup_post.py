import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tia.measure import MeasureError, read_wrdata, settling_time  # noqa: E402
from tia.spice import SimulationError, parse_figures  # noqa: E402

TOLERANCE = 10e-3


def printed_value(path, name, meaning):
    try:
        figures = parse_figures(path.read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except SimulationError as error:
        raise MeasureError(f"{path}: {error}") from None
    if name not in figures:
        raise MeasureError(f"{path} holds no {name}: {meaning}")
    return figures[name]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("startup_post: SIGNOFF_DIR is not set")
    folder = Path(folder)

    try:
        data = read_wrdata(folder / "startup.wrdata", ["split", "input"])
        time, split = data["x"], data["split"]
        start = printed_value(folder / "startup_supply.txt", "supply_time", "the supply never reached 90 %")
        settle = settling_time(time, split, TOLERANCE, start)
    except MeasureError as error:
        sys.exit(f"startup_post: {error}")

    # the input has its own row, so a failure here leaves out only its figure
    try:
        final = printed_value(folder / "startup_dc.txt", "in_final", "the operating point is missing")
        settle_input = settling_time(time, data["input"] - final, TOLERANCE, start)
    except MeasureError as error:
        settle_input = None
        print(f"startup_post: no in_settle_us, {error}", file=sys.stderr)

    print(f"split_end_mv = {1e3 * split[-1]:.4g}")
    print(f"settle_us = {1e6 * settle:.4g}")
    if settle_input is not None:
        print(f"in_settle_us = {1e6 * settle_input:.4g}")


if __name__ == "__main__":
    main()
