import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tia.measure import prbs7  # noqa: E402

BITS = 318
BIT_NS = 0.5
EDGE_NS = 0.05
SWING = "50u"


def level(bit):
    return SWING if bit else f"-{SWING}"


def points(bits):
    # the source starts at the mean (0 here, over the 50 uA DC source) and moves to the first bit
    yield "0", "0"
    yield f"{EDGE_NS:g}n", level(bits[0])
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * BIT_NS
            yield f"{start:g}n", level(bits[index - 1])
            yield f"{start + EDGE_NS:g}n", level(bits[index])


def pwl_lines(bits):
    pairs = [f"{time} {value}" for time, value in points(bits)]
    lines = ["idata 0 in pwl("]
    for first in range(0, len(pairs), 4):
        lines.append("+ " + "  ".join(pairs[first:first + 4]))
    lines.append("+ )")
    return lines


if __name__ == "__main__":
    print("\n".join(pwl_lines(prbs7(BITS))))
