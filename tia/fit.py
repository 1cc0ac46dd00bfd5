import dataclasses
import json
import math
import os
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from tia import model
from tia.measure import read_wrdata
from tia.spice import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT_S = 600

# one decade to 10 GHz above the bandwidth, and down past the DC loop's crossover
SWEEP = "dec 10 1e3 1e10"

LANE_NODES = {
    "in": "in",
    "inb": "xtia.inb",
    "von": "xtia.von",
    "vop": "xtia.vop",
    "v1": "xtia.v1",
    "v2": "xtia.v2",
    "v5": "xtia.v5",
    "v6": "xtia.v6",
    "vbn": "xtia.vbn",
    "vbp": "xtia.vbp",
    "vnw": "xtia.vnw",
    "vbsn": "xtia.vbsn",
    "vbsp": "xtia.vbsp",
    "vbtail": "xtia.vbtail",
    "vbmon": "xtia.vbmon",
    "vbota": "xtia.vbota",
    "vbped": "xtia.vbped",
    "vdd": "vdd",
}

_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
_FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class FitError(RuntimeError):
    pass


class Setup(NamedTuple):
    header: Path
    netlist: Path
    workdir: Path
    # under mismatch each block must draw the lane's sample, so the blocks before it are placed too
    framed: bool = False


class Ports(NamedTuple):
    frequency: np.ndarray
    names: tuple
    admittance: np.ndarray  # [frequency, into port, driven port]
    observed: dict  # node -> [frequency, driven port], volts per volt

    def y(self, into, driven):
        return self.admittance[:, self.names.index(into), self.names.index(driven)]

    def at(self, frequency):
        index = int(np.argmin(abs(np.log(self.frequency / frequency))))
        if abs(self.frequency[index] / frequency - 1) > 1e-6:
            raise FitError(f"{frequency:g} Hz is not on the sweep")
        return index


def setup_from_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"environment variable {', '.join(missing)} is not set")
    setup = Setup(*(Path(os.environ[name]).resolve() for name in names))
    for path in (setup.header, setup.netlist):
        if not path.is_file():
            raise FitError(f"{path} does not exist")
    if not setup.workdir.is_dir():
        raise FitError(f"work directory {setup.workdir} does not exist")
    return setup


def _run(setup, name, text, outputs=()):
    deck = setup.workdir / f"{name}.sp"
    deck.write_text(text)
    return run_ngspice(deck, setup.workdir, timeout_s=TIMEOUT_S, outputs=outputs)


def _includes(setup, *files):
    lines = [f".include {setup.header}", f".include {setup.netlist}"]
    lines += [f".include {ROOT / name}" for name in files]
    return "\n".join(lines)


def lane_deck(title, setup, code, photocurrent, ac=False):
    """The first lines of a deck of the whole lane in its bench fixture."""
    source = f"ipd 0 in dc {photocurrent:g}" + (" ac 1" if ac else "")
    return f"""{title}
{_includes(setup, "spice/tia_top.spice", "benches/fixture.inc", "benches/quiet.inc")}
.param code={code}
{source}
"""


def read_figures(text, names):
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FitError(f"cannot read {line.strip()!r}") from None
            if not math.isfinite(value):
                raise FitError(f"{match.group(1)} is not finite: {line.strip()!r}")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"the simulation printed no {', '.join(missing)}")
    return figures


# lane operating point

def lane_operating_point(setup, code, photocurrent):
    name = f"op_code{code}_ipd{photocurrent * 1e6:g}u"
    echoes = []
    for node, vector in LANE_NODES.items():
        echoes.append(f"let node_{node} = v({vector})")
        echoes.append(f'echo "{node} = $&node_{node}"')
    title = f"tia model: lane operating point at code {code} and {photocurrent * 1e6:g} uA"
    text = lane_deck(title, setup, code, photocurrent) + f"""
.control
* a zero step turns off the transient fallback of the operating point, so a failed one stops the deck
optran 1 1 1 0 10u 0
op
{chr(10).join(echoes)}
.endc
.end
"""
    return read_figures(_run(setup, name, text), list(LANE_NODES))


# port admittances

def read_complex(path, columns):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from None
    if len(lines) < 2:
        raise FitError(f"{path}: no data")
    width = 1 + 2 * len(columns)
    header = lines[0]
    if len(header) != width or header[0] != "frequency":
        raise FitError(f"{path}: header {' '.join(header)!r} does not hold {width} columns")
    for index, column in enumerate(columns):
        if header[1 + 2 * index] != column or header[2 + 2 * index] != column:
            raise FitError(f"{path}: column {2 + 2 * index} is {header[1 + 2 * index]!r}, expected {column!r}")
    try:
        data = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise FitError(f"{path}: a line is not numeric") from None
    if data.ndim != 2 or data.shape[1] != width:
        raise FitError(f"{path}: rows do not all hold {width} columns")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def port_admittances(setup, name, instance, driven, held, extra="", observe=()):
    """Drive each port in turn with 1 V AC while the others sit at their DC by a source each."""
    for port in list(driven) + list(held) + list(observe):
        if not _NAME.match(port):
            raise FitError(f"port name {port!r} cannot be used in a deck")
    sources = [f"vp_{port} {port} 0 dc {value:.9g} ac 0" for port, value in driven.items()]
    sources += [f"vh_{port} {port} 0 dc {value:.9g}" for port, value in held.items()]
    columns = [f"i(vp_{port})" for port in driven] + [f"v({node})" for node in observe]

    runs = []
    previous = None
    for port in driven:
        if previous:
            runs.append(f"alter @vp_{previous}[acmag] = 0")
        runs.append(f"alter @vp_{port}[acmag] = 1")
        runs.append(f"ac {SWEEP}")
        runs.append(f"wrdata {name}_{port}.txt {' '.join(columns)}")
        previous = port
    outputs = [f"{name}_{port}.txt" for port in driven]

    # extra comes first, since it may hold the blocks drawn before this one
    text = f"""tia model: port admittances of {name}
{_includes(setup)}
{extra}
{instance}
{chr(10).join(sources)}

.control
optran 1 1 1 0 10u 0
set wr_vecnames
set wr_singlescale
{chr(10).join(runs)}
.endc
.end
"""
    _run(setup, name, text, outputs=outputs)

    frequency = None
    admittance = []
    observed = {node: [] for node in observe}
    for port in driven:
        freqs, values = read_complex(setup.workdir / f"{name}_{port}.txt", columns)
        if frequency is None:
            frequency = freqs
        elif freqs.shape != frequency.shape or not np.allclose(freqs, frequency):
            raise FitError(f"{name}: the sweeps do not share their frequencies")
        # current into the block is minus the source's current
        admittance.append(-values[:, : len(driven)])
        for index, node in enumerate(observe):
            observed[node].append(values[:, len(driven) + index])
    admittance = np.stack(admittance, axis=2)
    observed = {node: np.stack(columns, axis=1) for node, columns in observed.items()}
    return Ports(frequency, tuple(driven), admittance, observed)


def _frame(setup, block):
    """The blocks that come before this one in tia_top, every pin on ground.

    The kit draws each device's mismatch in netlist order, so a block alone in its deck would draw
    another sample than in the lane. The parked blocks take the draws that precede it there; with
    no supply they carry no current and load nothing.
    """
    if not setup.framed:
        return ""
    instances = [line.split() for line in (ROOT / "spice" / "tia_top.spice").read_text().splitlines()
                 if line.startswith("x")]
    order = [fields[-1] for fields in instances]
    if block not in order:
        raise FitError(f"{block} is not placed in spice/tia_top.spice")
    lines = ["* blocks drawn before the one under test"]
    for fields in instances[: order.index(block)]:
        lines.append(f"xpark_{fields[0]} {' '.join('0' for _ in fields[1:-1])} {fields[-1]}")
    return "\n".join(lines)


# the blocks as the model's decks place them
CORE = "xdut in inb von vop v1 v2 v5 v6 vbn vbp vnw vdd 0 tia_core"
HPBUF = "xdut v1 v2 inb vbsn vbsp vdd 0 tia_hpbuf"
DCR = "xdut vop von in vbota vbped vdd 0 tia_dcr"
OUTBUF = "xdut vop von outp outn monp monn vdd vbtail vbmon vdd 0 tia_outbuf"
BIAS = "xdut iref t0 t1 t2 t3 vbn vbp vbsn vbsp v1 v2 v5 v6 vbtail vbmon vbota vbped vnw vdd 0 tia_bias"

# the core's bias lines and well, held at the lane's operating point
CORE_BIAS = ("vbn", "vbp", "vnw", "vdd")


def _pick(point, names):
    return {name: point[name] for name in names}


def core_ports(setup, point, tag):
    signals = ("in", "inb", "von", "vop", "v1", "v2", "v5", "v6")
    return port_admittances(
        setup, f"core_{tag}", CORE,
        _pick(point, signals), _pick(point, CORE_BIAS),
    )


def hpbuf_ports(setup, point, tag):
    return port_admittances(
        setup, f"hpbuf_{tag}", HPBUF,
        _pick(point, ("v1", "v2", "inb", "vbsn", "vbsp")), _pick(point, ("vdd",)),
        _frame(setup, "tia_hpbuf"),
    )


def _bias_inputs(code):
    bits = "\n".join(
        f"vb{bit} b{bit} 0 {{vdd*{(code >> bit) & 1}}}\nrb{bit} b{bit} t{bit} 1k" for bit in range(4)
    )
    return f"* reference and code as the fixture feeds them\niref vdd iref dc 20u\nrref vdd iref 10meg\n{bits}"


def bias_ports(setup, point, code):
    extra = _frame(setup, "tia_bias") + "\n" + _bias_inputs(code)
    return port_admittances(
        setup, f"bias_code{code}", BIAS,
        _pick(point, ("v1", "v2", "v5", "v6", "vbsn", "vbsp")), _pick(point, ("vdd",)), extra,
    )


def dcr_ports(setup, point, tag):
    return port_admittances(
        setup, f"dcr_{tag}", DCR,
        _pick(point, ("vop", "von", "in")), _pick(point, ("vbota", "vbped", "vdd")),
        _frame(setup, "tia_dcr"),
    )


def outbuf_ports(setup, point, tag):
    extra = _frame(setup, "tia_outbuf") + "\n* the next stage\ncop outp 0 100f\ncon outn 0 100f"
    return port_admittances(
        setup, f"outbuf_{tag}", OUTBUF,
        _pick(point, ("vop", "von")), _pick(point, ("vbtail", "vbmon", "vdd")), extra,
        observe=("outp", "outn", "monp", "monn"),
    )


# fitting the model's elements

# conductances above the high-pass corners and below the poles, capacitances near the bandwidth
F_CONDUCTANCE = 1e8
F_CAPACITANCE = 1e9
# the high-pass and filter corners, from the lowest frequency of the sweep that they still shape
F_CORNER = 1e4


def _entry(ports, into, driven, sign=1.0):
    """An admittance g + s c from one port entry, g at F_CONDUCTANCE and c at F_CAPACITANCE."""
    values = sign * ports.y(into, driven)
    g = values[ports.at(F_CONDUCTANCE)].real
    c = values[ports.at(F_CAPACITANCE)].imag / (2 * math.pi * F_CAPACITANCE)
    return model.Admittance(float(g), float(c))


def _capacitance(ports, into, driven, sign=1.0):
    return float(sign * ports.y(into, driven)[ports.at(F_CAPACITANCE)].imag / (2 * math.pi * F_CAPACITANCE))


def _high_pass_tau(ports, into, driven, passband):
    # well below the corner the entry is the pass-band value times s tau
    low = ports.y(into, driven)[ports.at(F_CORNER)]
    if passband == 0:
        raise FitError(f"{into} per {driven} is zero in the pass band")
    tau = (low / passband).imag / (2 * math.pi * F_CORNER)
    if not tau > 0:
        raise FitError(f"{into} per {driven} shows no high-pass below {F_CONDUCTANCE:g} Hz")
    return float(tau)


def fit_half(ports, nets, opposite, damping):
    inp, sn, sp, out = nets
    xn, xp = opposite
    feedback = _entry(ports, inp, out, -1.0)
    c_gdn = _capacitance(ports, inp, sn, -1.0)
    c_gdp = _capacitance(ports, inp, sp, -1.0)
    c_in = _capacitance(ports, inp, inp) - feedback.c - c_gdn - c_gdp
    output = _entry(ports, out, out)
    cross_n = _entry(ports, out, xn)
    return model.Half(
        c_in=c_in,
        feedback=feedback,
        c_gdn=c_gdn,
        c_gdp=c_gdp,
        input_n=_entry(ports, sn, inp),
        input_p=_entry(ports, sp, inp),
        source_n=_entry(ports, sn, sn),
        source_p=_entry(ports, sp, sp),
        return_n=_entry(ports, sn, out, -1.0),
        return_p=_entry(ports, sp, out, -1.0),
        cascode_n=_entry(ports, out, sn, -1.0),
        cascode_p=_entry(ports, out, sp, -1.0),
        output=model.Admittance(output.g - feedback.g - damping.g, output.c - feedback.c - damping.c),
        cross_n=cross_n,
        cross_p=_entry(ports, out, xp),
        cross_source_n=_entry(ports, sn, xn),
        cross_source_p=_entry(ports, sp, xp),
        gate_return_n=_capacitance(ports, xn, out, -1.0),
        gate_return_p=_capacitance(ports, xp, out, -1.0),
        tau_cross=_high_pass_tau(ports, out, xn, cross_n.g),
    )


# entries that the half equations hold; every other pair of core nets is wiring coupling
def _stamped(nets, opposite):
    inp, sn, sp, out = nets
    pairs = {(inp, out), (inp, sn), (inp, sp), (sn, out), (sp, out)}
    pairs |= {(sn, opposite[0]), (sp, opposite[1]), (out, opposite[0]), (out, opposite[1])}
    # the gate-return entries are one-way; their reverse entries are the cross-coupling
    return {frozenset(pair) for pair in pairs}


def fit_couplings(ports, stamped):
    couplings = {}
    names = ports.names
    for a, first in enumerate(names):
        for second in names[a + 1:]:
            if frozenset((first, second)) in stamped:
                continue
            capacitance = -0.5 * (_capacitance(ports, first, second) + _capacitance(ports, second, first))
            couplings[(first, second)] = capacitance
    return couplings


def fit_core(ports):
    left_nets, right_nets = ("in", "v1", "v2", "von"), ("inb", "v5", "v6", "vop")
    damping = _entry(ports, "von", "vop", -1.0)
    left = fit_half(ports, left_nets, ("v5", "v6"), damping)
    right = fit_half(ports, right_nets, ("v1", "v2"), damping)
    stamped = _stamped(left_nets, ("v5", "v6")) | _stamped(right_nets, ("v1", "v2"))
    stamped.add(frozenset(("von", "vop")))
    return left, right, damping, fit_couplings(ports, stamped)


def _passed(ports, into, driven, tau):
    # the entry with its high-pass divided out, as g + s c
    values = -ports.y(into, driven)
    result = []
    for frequency, part in ((F_CONDUCTANCE, "real"), (F_CAPACITANCE, "imag")):
        s = 2j * math.pi * frequency
        value = values[ports.at(frequency)] / model.high_pass(s, tau)
        result.append(value.real if part == "real" else value.imag / (2 * math.pi * frequency))
    return model.Admittance(float(result[0]), float(result[1]))


def _low_capacitance(ports, into, driven):
    # well below the corner the series CC and RBB is the capacitor alone
    return float(-ports.y(into, driven)[ports.at(F_CORNER)].imag / (2 * math.pi * F_CORNER))


def fit_follower(ports):
    gm_n = -ports.y("inb", "v1")[ports.at(F_CONDUCTANCE)].real
    tau = _high_pass_tau(ports, "inb", "v1", -gm_n)
    return model.Follower(
        transfer_n=_passed(ports, "inb", "v1", tau),
        transfer_p=_passed(ports, "inb", "v2", tau),
        tau=tau,
        coupling_n=_low_capacitance(ports, "v1", "vbsn"),
        coupling_p=_low_capacitance(ports, "v2", "vbsp"),
        output=_entry(ports, "inb", "inb"),
        load_n=_capacitance(ports, "v1", "v1"),
        load_p=_capacitance(ports, "v2", "v2"),
        feedthrough_n=_capacitance(ports, "v1", "inb", -1.0),
        feedthrough_p=_capacitance(ports, "v2", "inb", -1.0),
    )


def fit_loads(ports, skip=(), nets=None, low=False):
    """Entries of a loading block as g + s c, as _entry reads them, or both at F_CORNER when low."""
    nets = nets or ports.names
    omega = 2 * math.pi * F_CORNER
    loads = {}
    for into in nets:
        for driven in nets:
            if (into, driven) in skip:
                continue
            if low:
                value = ports.y(into, driven)[ports.at(F_CORNER)]
                loads[(into, driven)] = model.Admittance(float(value.real), float(value.imag / omega))
            else:
                loads[(into, driven)] = _entry(ports, into, driven)
    return loads


def fit_buffer(ports):
    # two real poles from a least-squares fit of 1/H = (1 + s a + s^2 b)/k above the input coupling
    frequency = ports.frequency
    band = (frequency >= 1e7) & (frequency <= 5e9)
    if band.sum() < 5:
        raise FitError("the buffer's sweep holds too few points between 10 MHz and 5 GHz")
    scale = 2 * math.pi * 1e9
    s = 2j * math.pi * frequency[band] / scale
    drive = {}
    for port in ("vop", "von"):
        column = ports.names.index(port)
        drive[port] = (ports.observed["outp"][:, column] - ports.observed["outn"][:, column])[band]
    # both drives share the pair's poles
    reference = drive["vop"] - drive["von"]
    inverse = 1 / reference
    matrix = np.stack([np.ones_like(s), s, s * s], axis=1)
    stacked = np.concatenate([matrix.real, matrix.imag])
    target = np.concatenate([inverse.real, inverse.imag])
    (c0, c1, c2), *_ = np.linalg.lstsq(stacked, target, rcond=None)
    roots = np.roots([c2, c1, c0])
    if np.any(abs(roots.imag) > 1e-6 * abs(roots)) or np.any(roots.real >= 0):
        raise FitError(f"the buffer's fit gives poles {roots}, not two real left-half-plane ones")
    pole_1, pole_2 = sorted(-roots.real * scale / (2 * math.pi))
    index = ports.at(F_CONDUCTANCE)
    column = {port: ports.names.index(port) for port in ("vop", "von")}
    s_fit = 2j * math.pi * F_CONDUCTANCE
    poles = (1 + s_fit / (2 * math.pi * pole_1)) * (1 + s_fit / (2 * math.pi * pole_2))
    gain = {}
    for port in ("vop", "von"):
        measured = ports.observed["outp"][index, column[port]] - ports.observed["outn"][index, column[port]]
        gain[port] = float((measured * poles).real)
    tone = ports.at(1e7)
    low = ports.observed["outp"][:, column["vop"]] - ports.observed["outn"][:, column["vop"]]
    tau_input = (low[ports.at(F_CORNER)] / low[index]).imag / (2 * math.pi * F_CORNER)
    if not tau_input > 0:
        raise FitError("the buffer shows no input high-pass")
    return model.Buffer(
        gain_p=gain["vop"],
        gain_n=gain["von"],
        tau_input=float(tau_input),
        pole_1=float(pole_1),
        pole_2=float(pole_2),
        monitor_p=float(abs(ports.observed["monp"][tone, column["vop"]])),
        monitor_n=float(abs(ports.observed["monn"][tone, column["von"]])),
    )


def fit_lane(setup, code):
    """The small-signal model at one trim code and zero photocurrent, with its operating point."""
    point = lane_operating_point(setup, code, 0.0)
    tag = f"code{code}"
    lane = assemble(
        core_ports(setup, point, tag),
        hpbuf_ports(setup, point, tag),
        bias_ports(setup, point, code),
        dcr_ports(setup, point, tag),
        outbuf_ports(setup, point, tag),
    )
    return point, lane


_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def top_capacitors(path=ROOT / "spice/tia_top.spice"):
    """Plain capacitors to vss that tia_top adds beside its blocks, as {net: farads}."""
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        match = re.match(r"^(\d+\.?\d*)([fpn])$", fields[3].lower()) if len(fields) == 4 else None
        if not match or fields[2] != "vss" or fields[1] not in model.NETS:
            raise FitError(f"tia_top holds a capacitor the model cannot place: {line.strip()!r}")
        found[fields[1]] = found.get(fields[1], 0.0) + float(match.group(1)) * _UNITS[match.group(2)]
    return found


def assemble(core, hpbuf, bias, dcr, outbuf, top=None):
    left, right, damping, couplings = fit_core(core)
    follower = fit_follower(hpbuf)
    loads = {}
    # the DC loop is closed only where the phase margin asks for it
    looped = {("in", "vop"), ("in", "von")}
    followed = {(into, driven) for into in hpbuf.names for driven in hpbuf.names} - {("v1", "v2"), ("v2", "v1")}
    bled = ("v1", "v2", "v5", "v6")
    # the follower's bias lines matter only below its corner, so the servo's output is read there
    lines = fit_loads(bias, nets=("vbsn", "vbsp"), low=True)
    for part in (fit_loads(bias, nets=bled), lines, fit_loads(dcr, looped), fit_loads(outbuf),
                 fit_loads(hpbuf, followed)):
        for key, load in part.items():
            previous = loads.get(key, model.Admittance(0.0, 0.0))
            loads[key] = model.Admittance(previous.g + load.g, previous.c + load.c)
    for net, capacitance in (top if top is not None else top_capacitors()).items():
        previous = loads.get((net, net), model.Admittance(0.0, 0.0))
        loads[(net, net)] = model.Admittance(previous.g, previous.c + capacitance)
    return model.Lane(
        left=left,
        right=right,
        damping=damping,
        follower=follower,
        buffer=fit_buffer(outbuf),
        loads=loads,
        couplings=couplings,
    )


def fit_loop(ports):
    # gain and three real poles from 1/T = c0 + c1 s + c2 s^2 + c3 s^3 over the loop's band
    frequency = ports.frequency
    band = frequency <= 3.2e6
    if band.sum() < 8:
        raise FitError("the DC loop's sweep holds too few points below 3.2 MHz")
    scale = 2 * math.pi * 1e5
    s = 2j * math.pi * frequency[band] / scale
    transfer = 0.5 * (ports.y("in", "vop") - ports.y("in", "von"))[band]
    # relative error, so that the low frequencies count as much as the crossover
    weight = abs(transfer)
    matrix = np.stack([s ** power for power in range(4)], axis=1) * weight[:, None]
    target = weight / transfer
    stacked = np.concatenate([matrix.real, matrix.imag])
    coefficients, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    roots = np.roots(coefficients[::-1])
    if np.any(abs(roots.imag) > 1e-6 * abs(roots)) or np.any(roots.real >= 0):
        raise FitError(f"the DC loop's fit gives poles {roots}, not three real left-half-plane ones")
    amplifier, low_pass, mirror = sorted(-roots.real * scale / (2 * math.pi))
    return model.Loop(gain=float(1 / coefficients[0]), pole_amplifier=float(amplifier),
                      pole_filter=float(low_pass), pole_mirror=float(mirror))


# noise densities

NOISE_SWEEP = "dec 3 1e6 1e9"
TERMINATION = 1.0


def port_noise(setup, name, instance, terminated, held, probes, extra=""):
    """Noise densities at ports held through a noiseless 1 ohm each: frequencies and A^2/Hz per probe."""
    lines = []
    first = next(iter(terminated))
    for port, value in terminated.items():
        drive = " ac 1" if port == first else ""
        lines.append(f"rt_{port} {port} h_{port} {TERMINATION:g} noisy=0")
        lines.append(f"vh_{port} h_{port} 0 dc {value:.9g}{drive}")
    lines += [f"vh_{port} {port} 0 dc {value:.9g}" for port, value in held.items()]

    labels = [a if b is None else f"{a}_{b}" for a, b in probes]
    runs, writes = [], []
    for index, ((a, b), label) in enumerate(zip(probes, labels)):
        output = f"v({a})" if b is None else f"v({a},{b})"
        runs.append(f"noise {output} vh_{first} {NOISE_SWEEP}")
        writes.append(f"setplot noise{2 * index + 1}")
        writes.append(f"wrdata noise_{name}_{label}.txt onoise_spectrum")
    outputs = [f"noise_{name}_{label}.txt" for label in labels]
    text = f"""tia model: noise at the ports of {name}
{_includes(setup)}
{instance}
{chr(10).join(lines)}
{extra}

.control
optran 1 1 1 0 10u 0
* the noise analysis returns nothing under klu
option sparse
set wr_vecnames
{chr(10).join(runs)}
{chr(10).join(writes)}
.endc
.end
"""
    _run(setup, f"noise_{name}", text, outputs=outputs)
    densities = {}
    frequency = None
    for label, output in zip(labels, outputs):
        data = read_wrdata(setup.workdir / output, ["onoise_spectrum"])
        frequencies, spectrum = data["x"], data["onoise_spectrum"]
        if frequency is not None and (frequencies.shape != frequency.shape or not np.allclose(frequencies, frequency)):
            raise FitError(f"{output}: its frequencies differ from the other probes'")
        frequency = frequencies
        densities[label] = (spectrum / TERMINATION) ** 2
    return frequency, densities


def core_noise(setup, point):
    signals = ("in", "inb", "von", "vop", "v1", "v2", "v5", "v6")
    probes = []
    for inp, sn, sp, out in (("in", "v1", "v2", "von"), ("inb", "v5", "v6", "vop")):
        probes += [(inp, None), (sn, None), (sp, None), (out, None), (out, sn), (out, sp)]
    probes.append(("von", "vop"))
    return port_noise(setup, "core", CORE,
                      _pick(point, signals), _pick(point, CORE_BIAS), probes)


def hpbuf_noise(setup, point):
    return port_noise(setup, "hpbuf", HPBUF,
                      _pick(point, ("inb", "v1", "v2")), _pick(point, ("vbsn", "vbsp", "vdd")), [("inb", None)])


def bias_noise(setup, point, code):
    nets = ("v1", "v2", "v5", "v6")
    return port_noise(setup, f"bias_code{code}", BIAS, _pick(point, nets), _pick(point, ("vdd",)),
                      [(net, None) for net in nets], _bias_inputs(code))


def dcr_noise(setup, point):
    return port_noise(setup, "dcr", DCR,
                      _pick(point, ("in", "vop", "von")), _pick(point, ("vbota", "vbped", "vdd")),
                      [("in", None), ("vop", None), ("von", None)])


def outbuf_noise(setup, point):
    # the pair's own noise at its output, inputs held: a voltage density, not a current
    extra = "cop outp 0 100f\ncon outn 0 100f"
    frequency, densities = port_noise(
        setup, "outbuf", OUTBUF,
        _pick(point, ("vop", "von")), _pick(point, ("vbtail", "vbmon", "vdd")), [("outp", "outn")], extra)
    return model.NoiseSource("outp", "outn", tuple(frequency), tuple(densities["outp_outn"] * TERMINATION ** 2))


def _sources(measured, nets):
    frequency, densities = measured
    return [model.NoiseSource(net, None, tuple(frequency), tuple(densities[net])) for net in nets]


def assemble_noise(core, hpbuf, bias, dcr):
    sources = fit_half_noise(core, ("in", "v1", "v2", "von")) + fit_half_noise(core, ("inb", "v5", "v6", "vop"))
    sources += fit_damping_noise(core)
    sources += _sources(hpbuf, ("inb",))
    sources += _sources(bias, ("v1", "v2", "v5", "v6"))
    sources += _sources(dcr, ("in", "vop", "von"))
    return tuple(sources)


def fit_half_noise(measured, nets):
    """Split one half's port noise into its feedback resistor, input devices and cascodes."""
    frequency, s = measured
    inp, sn, sp, out = nets
    # a cascode's noise enters its output and leaves its source, so it shows across the two
    cascode_n = np.maximum(0.5 * (s[f"{out}_{sn}"] - s[out] - s[sn]), 0.0)
    cascode_p = np.maximum(0.5 * (s[f"{out}_{sp}"] - s[out] - s[sp]), 0.0)
    parts = {
        (inp, out): s[inp],
        (sn, None): np.maximum(s[sn] - cascode_n, 0.0),
        (sp, None): np.maximum(s[sp] - cascode_p, 0.0),
        (out, sn): cascode_n,
        (out, sp): cascode_p,
    }
    return [model.NoiseSource(net, other, tuple(frequency), tuple(values)) for (net, other), values in parts.items()]


def fit_damping_noise(measured):
    # RD's noise enters one output and leaves the other, so it shows across the two
    frequency, s = measured
    values = np.maximum(0.5 * (s["von_vop"] - s["von"] - s["vop"]), 0.0)
    return [model.NoiseSource("von", "vop", tuple(frequency), tuple(values))]


# the fitted model, kept in the bench's own folder for the long records

def _plain(value):
    if dataclasses.is_dataclass(value):
        return {item.name: _plain(getattr(value, item.name)) for item in dataclasses.fields(value)}
    if isinstance(value, dict):
        return {",".join(str(part) for part in key) if isinstance(key, tuple) else key: _plain(item)
                for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    return value


def save(path, lanes):
    Path(path).write_text(json.dumps({key: _plain(lane) for key, lane in lanes.items()}, indent=1))


def _build(kind, data):
    values = {}
    for item in dataclasses.fields(kind):
        value = data[item.name]
        if item.type in ("Admittance", model.Admittance):
            value = model.Admittance(**value)
        elif isinstance(value, dict) and item.name in _PARTS:
            value = _build(_PARTS[item.name], value)
        values[item.name] = value
    return kind(**values)


_PARTS = {"left": model.Half, "right": model.Half, "follower": model.Follower, "buffer": model.Buffer}


def load(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read the fitted model {path}: {error}") from None
    lanes = {}
    try:
        for key, entry in data.items():
            lane = _build(model.Lane, {**entry, "loads": {}, "couplings": {}, "noise": (), "buffer_noise": None})
            loads = {tuple(name.split(",")): model.Admittance(**value) for name, value in entry["loads"].items()}
            couplings = {tuple(name.split(",")): value for name, value in entry["couplings"].items()}
            noise = tuple(model.NoiseSource(**source) for source in entry["noise"])
            buffer_noise = entry["buffer_noise"] and model.NoiseSource(**entry["buffer_noise"])
            lanes[key] = dataclasses.replace(lane, loads=loads, couplings=couplings, noise=noise,
                                             buffer_noise=buffer_noise)
    except (KeyError, TypeError) as error:
        raise FitError(f"the fitted model {path} is incomplete: {error}") from None
    return lanes
