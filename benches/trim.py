import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tia.measure import MeasureError, read_wrdata, settled_thd_pct, tone  # noqa: E402
from tia.spice import SimulationError, run_ngspice  # noqa: E402
from tia.trim import TrimError, choose_end_code, imbalance_pct, pick_code  # noqa: E402

DEFAULT_CODE = 8

# monp/monn rises with the code: 0.85 at code 0 and 1.13 at code 15 at tt in the codes bench
SLOPE_SIGN = 1

TONE_HZ = 10e6
TONE_DC = 10e-6
TONE_AMPLITUDE = 10e-6
TONE_PERIODS = 5
TONE_SKIP = 2

# the high-pass nodes shift their bias under the full-scale tone and follow with some 12 periods
# (240 ns) at ss_cold, so THD is read over the last 5 of 40 periods and must agree with the 5 before
THD_HZ = 50e6
THD_DC = 50e-6
THD_AMPLITUDE = 50e-6
THD_PERIODS = 40
THD_WINDOW = 5
THD_AGREEMENT = 0.01

STEPS_PER_PERIOD = 200
TIMEOUT_S = 600
TONE_NODES = ("outp", "outn", "monp", "monn")
THD_NODES = ("outp", "outn")


class BenchError(RuntimeError):
    pass


class Setup(NamedTuple):
    header: Path
    netlist: Path
    workdir: Path


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment variable {', '.join(missing)} is not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    if not workdir.is_dir():
        raise BenchError(f"work directory {workdir} does not exist")
    return Setup(header, netlist, workdir)


def write_deck(path, title, setup, code, freq, dc, amplitude, periods, vectors, output):
    period = 1.0 / freq
    listed = " ".join(vectors)
    path.write_text(
        f"""{title}
.include {setup.header}
.include {setup.netlist}
.include {ROOT / "spice" / "tia_top.spice"}
.include {ROOT / "benches" / "fixture.inc"}
.include {ROOT / "benches" / "quiet.inc"}
.param code={code}
ipd 0 in dc {dc:g} sin({dc:g} {amplitude:g} {freq:g})

.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the run
optran 1 1 1 0 10u 0
set wr_vecnames
save {listed}
tran {period / STEPS_PER_PERIOD:g} {periods * period:g} 0 {period / STEPS_PER_PERIOD:g}
wrdata {output} {listed}
.endc
.end
"""
    )


def simulate(name, title, setup, code, freq, dc, amplitude, periods, nodes):
    deck = setup.workdir / f"{name}.sp"
    output = f"{name}.wrdata"
    vectors = [f"v({node})" for node in nodes]
    write_deck(deck, title, setup, code, freq, dc, amplitude, periods, vectors, output)
    run_ngspice(deck, setup.workdir, timeout_s=TIMEOUT_S, outputs=[output])
    data = read_wrdata(setup.workdir / output, vectors)
    return {"x": data["x"]} | {node: data[vector] for node, vector in zip(nodes, vectors)}


def ratio(numerator, denominator, what):
    if not (math.isfinite(numerator) and math.isfinite(denominator) and numerator > 0 and denominator > 0):
        raise BenchError(f"{what}: amplitudes {numerator:.6g} and {denominator:.6g} give no ratio")
    return numerator / denominator


def tone_amplitudes(setup, code, cache):
    if code not in cache:
        data = simulate(
            f"tone_code{code}",
            f"tia trim: {TONE_HZ / 1e6:g} MHz tone at code {code}",
            setup,
            code,
            TONE_HZ,
            TONE_DC,
            TONE_AMPLITUDE,
            TONE_PERIODS,
            TONE_NODES,
        )
        window = TONE_PERIODS - TONE_SKIP
        cache[code] = {node: tone(data["x"], data[node], TONE_HZ, window) for node in TONE_NODES}
    return cache[code]


def monitor_ratio(amplitudes, code):
    return ratio(amplitudes["monp"], amplitudes["monn"], f"monitors at code {code}")


def distortion(setup, code):
    data = simulate(
        f"thd_code{code}",
        f"tia trim: {THD_HZ / 1e6:g} MHz distortion at code {code}",
        setup,
        code,
        THD_HZ,
        THD_DC,
        THD_AMPLITUDE,
        THD_PERIODS,
        THD_NODES,
    )
    return settled_thd_pct(data["x"], data["outp"] - data["outn"], THD_HZ, THD_WINDOW, THD_AGREEMENT)


def measure(setup):
    # a code already simulated is not run again, because every deck of one header
    # draws the same mismatch and would repeat the same amplitudes
    cache = {}

    # trim on the monitors
    untrimmed = tone_amplitudes(setup, DEFAULT_CODE, cache)
    ratio_default = monitor_ratio(untrimmed, DEFAULT_CODE)
    end_code = choose_end_code(ratio_default, SLOPE_SIGN)
    ratio_end = monitor_ratio(tone_amplitudes(setup, end_code, cache), end_code)
    code = pick_code(DEFAULT_CODE, ratio_default, end_code, ratio_end)

    # imbalance at the outputs
    trimmed = tone_amplitudes(setup, code, cache)

    return {
        "code": code,
        "ratio_default_code": ratio_default,
        "end_code": end_code,
        "ratio_end": ratio_end,
        "ratio_trimmed": monitor_ratio(trimmed, code),
        "imbalance_pct": imbalance_pct(trimmed["outp"], trimmed["outn"]),
        "imbalance_untrimmed_pct": imbalance_pct(untrimmed["outp"], untrimmed["outn"]),
        "thd_pct": distortion(setup, code),
    }


def main():
    try:
        figures = measure(environment())
    except (BenchError, SimulationError, MeasureError, TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    # figures are printed only after every simulation has passed
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
