import importlib.util
from pathlib import Path

from tia.measure import prbs7

ROOT = Path(__file__).resolve().parents[1]


def load_generator():
    spec = importlib.util.spec_from_file_location("prbs_pwl", ROOT / "benches" / "prbs_pwl.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_func_deck_holds_generated_source():
    generator = load_generator()
    deck = (ROOT / "benches" / "func.sp").read_text().splitlines()
    start = deck.index("idata 0 in pwl(")
    expected = generator.pwl_lines(prbs7(generator.BITS))
    assert deck[start:start + len(expected)] == expected


def test_generator_edges_follow_the_bits():
    generator = load_generator()
    bits = [0, 0, 1, 1, 1, 0]
    points = list(generator.points(bits))
    assert points[:2] == [("0", "0"), ("0.05n", "-50u")]
    # one edge at bit 2 (rise) and one at bit 5 (fall)
    assert points[2:] == [("1n", "-50u"), ("1.05n", "50u"), ("2.5n", "50u"), ("2.55n", "-50u")]
