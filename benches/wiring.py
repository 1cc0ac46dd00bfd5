import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tia import fit  # noqa: E402
from tia.spice import SimulationError, run_ngspice  # noqa: E402

DRAWN = ("tia_core", "tia_hpbuf")
SCALE = 1.2

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
_VALUE = re.compile(r"^([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class WiringError(RuntimeError):
    pass


def farads(text):
    match = _VALUE.match(text)
    if not match:
        raise WiringError(f"cannot read capacitance {text!r}")
    number, suffix = match.groups()
    suffix = suffix.lower()
    if not suffix:
        return float(number)
    if suffix.startswith("meg") or suffix[0] not in _SUFFIX:
        raise WiringError(f"unknown unit in capacitance {text!r}")
    return float(number) * _SUFFIX[suffix[0]]


def scale_wiring(netlist, cells=DRAWN, scale=SCALE):
    """The netlist with every plain capacitor inside the named subcircuits scaled.

    The extraction writes wiring as C elements; the kit's capacitors are X instances and stay.
    """
    lines = []
    inside = None
    counts = {cell: 0 for cell in cells}
    for line in netlist.splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"] and len(fields) > 1:
            inside = fields[1] if fields[1] in cells else None
        elif fields[:1] == [".ends"]:
            inside = None
        elif inside and fields and fields[0][0] in "cC":
            if len(fields) != 4:
                raise WiringError(f"unexpected capacitor line in {inside}: {line!r}")
            fields[3] = f"{farads(fields[3]) * scale:.6e}"
            line = " ".join(fields)
            counts[inside] += 1
        lines.append(line)
    empty = [cell for cell, count in counts.items() if count == 0]
    if empty:
        raise WiringError(f"no wiring capacitance in {', '.join(empty)}: is the netlist extracted?")
    return "\n".join(lines) + "\n", counts


def measure(setup):
    text, counts = scale_wiring(setup.netlist.read_text())
    netlist = setup.workdir / "wiring_netlist.spice"
    netlist.write_text(text)
    scaled = fit.Setup(setup.header, netlist, setup.workdir)
    deck = fit.lane_deck("tia wiring: transimpedance with the drawn cells' wiring capacitance 20 % up",
                         scaled, 8, 0.0, ac=True) + """
.control
optran 1 1 1 0 10u 0
ac dec 40 1e5 2e10
let zdiff = db(v(outp)-v(outn))
meas ac zt_dbohm find zdiff at=10e6
meas ac zmax max zdiff from=10e6 to=2e10
let z3 = zt_dbohm - 3
meas ac bw when zdiff=z3 fall=1 from=10e6
let wiring_bw_ghz = bw/1e9
let wiring_peak_db = zmax - zt_dbohm
echo "wiring_zt_dbohm = $&zt_dbohm"
echo "wiring_bw_ghz = $&wiring_bw_ghz"
echo "wiring_peak_db = $&wiring_peak_db"
.endc
.end
"""
    path = setup.workdir / "wiring.sp"
    path.write_text(deck)
    names = ["wiring_zt_dbohm", "wiring_bw_ghz", "wiring_peak_db"]
    figures = fit.read_figures(run_ngspice(path, setup.workdir, timeout_s=fit.TIMEOUT_S), names)
    for cell, count in counts.items():
        figures[f"wiring_capacitors_{cell}"] = count
    return figures


def main():
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        figures = measure(fit.setup_from_environment())
    except (fit.FitError, SimulationError, WiringError) as error:
        print(f"wiring bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
