import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tia.measure import MeasureError, eye_margin, prbs7, read_wrdata  # noqa: E402

BIT_PERIOD = 500e-12
BITS = 318
SKIP = 20

# more photocurrent raises v(outp) - v(outn) at the macro's mid-band
POLARITY = 1.0

# the sampling phase is searched over two bits, because the channel delay can exceed one
DELAYS = np.arange(0.0, 2 * BIT_PERIOD, 5e-12)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("func_post: SIGNOFF_DIR is not set")

    try:
        data = read_wrdata(Path(folder) / "func.wrdata", ["d"])
        time = data["x"]
        if time[-1] < (BITS - 1) * BIT_PERIOD:
            raise MeasureError(f"record ends at {time[-1]:.6g} s, before the last bit of {BITS}")
        signal = POLARITY * data["d"]
        bits = prbs7(BITS)
        margins = [eye_margin(time, signal, bits, delay + BIT_PERIOD / 2, BIT_PERIOD, SKIP) for delay in DELAYS]
    except MeasureError as error:
        sys.exit(f"func_post: {error}")

    best = int(np.argmax(margins))
    print(f"delay_ps = {1e12 * DELAYS[best]:.4g}")
    print(f"margin_mv = {1e3 * margins[best]:.5g}")


if __name__ == "__main__":
    main()
