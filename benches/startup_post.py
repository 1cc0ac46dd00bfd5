import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tia.measure import MeasureError, read_wrdata, settling_time  # noqa: E402

TOLERANCE = 10e-3


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("startup_post: SIGNOFF_DIR is not set")

    try:
        data = read_wrdata(Path(folder) / "startup.wrdata", ["split", "ramp"])
        time, split, ramp = data["x"], data["split"], data["ramp"]

        # the supply reaches 90 % of its final value
        above = ramp >= 0.9 * ramp[-1]
        if not above.any() or ramp[-1] <= 0:
            raise MeasureError(f"supply ends at {ramp[-1]:.6g} V and never ramps")
        first = int(above.argmax())
        if first == 0:
            raise MeasureError("supply is already at 90 % when the record starts")
        fraction = (0.9 * ramp[-1] - ramp[first - 1]) / (ramp[first] - ramp[first - 1])
        t_supply = time[first - 1] + fraction * (time[first] - time[first - 1])

        settle = settling_time(time, split, TOLERANCE, t_supply)
    except MeasureError as error:
        sys.exit(f"startup_post: {error}")

    print(f"supply_us = {1e6 * t_supply:.4g}")
    print(f"split_end_mv = {1e3 * split[-1]:.4g}")
    print(f"settle_us = {1e6 * settle:.4g}")


if __name__ == "__main__":
    main()
