import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tia.measure import MeasureError, read_wrdata, settling_time  # noqa: E402
from tia.spice import SimulationError, parse_figures  # noqa: E402

TOLERANCE = 10e-3


def supply_time(path):
    try:
        figures = parse_figures(path.read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except SimulationError as error:
        raise MeasureError(f"{path}: {error}") from None
    if "supply_time" not in figures:
        raise MeasureError(f"{path} holds no supply_time: the supply never reached 90 %")
    return figures["supply_time"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("startup_post: SIGNOFF_DIR is not set")

    try:
        data = read_wrdata(Path(folder) / "startup.wrdata", ["split"])
        time, split = data["x"], data["split"]
        settle = settling_time(time, split, TOLERANCE, supply_time(Path(folder) / "startup_supply.txt"))
    except MeasureError as error:
        sys.exit(f"startup_post: {error}")

    print(f"split_end_mv = {1e3 * split[-1]:.4g}")
    print(f"settle_us = {1e6 * settle:.4g}")


if __name__ == "__main__":
    main()
