import math
from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

PHOTODIODE_C = 250e-15
NETS = ("in", "v1", "v2", "von", "inb", "v5", "v6", "vop", "vbsn", "vbsp")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Admittance:
    g: float
    c: float = 0.0

    def __call__(self, s):
        return self.g + s * self.c


def high_pass(s, tau):
    return s * tau / (1 + s * tau)


def low_pass(s, tau):
    return 1 / (1 + s * tau)


@dataclass(frozen=True)
class Half:
    """One cascode inverter with its feedback resistor, as seen at the core's ports."""

    c_in: float          # input node to ground: gates of the input devices and wiring
    feedback: Admittance  # RF with CF
    c_gdn: float         # input to v1 (M1's gate-drain)
    c_gdp: float         # input to v2
    input_n: Admittance  # current into v1 per input volt (gm1)
    input_p: Admittance  # current into v2 per input volt (gm2)
    source_n: Admittance  # v1 to ground: gm3 + gds1 + gds3 and the plates on v1
    source_p: Admittance
    return_n: Admittance  # output back into v1 (gds3)
    return_p: Admittance
    cascode_n: Admittance  # output current per v1 volt (gm3)
    cascode_p: Admittance
    output: Admittance   # output node to ground, without RF and RD
    cross_n: Admittance  # output current per opposite v5 volt, through CB onto M3's gate
    cross_p: Admittance
    cross_source_n: Admittance  # the same drive into v1
    cross_source_p: Admittance
    gate_return_n: float  # output onto the opposite v5 through M3's gate-drain and CB
    gate_return_p: float
    tau_cross: float     # CB against RB

    @property
    def rf(self):
        return 1 / self.feedback.g

    @property
    def gm_input(self):
        return self.input_n.g + self.input_p.g

    @property
    def gm_cascode(self):
        return self.cascode_n.g + self.cascode_p.g

    @property
    def cross_ratio(self):
        # gate drive that the cross-coupling adds, against the source drive
        return (self.cross_n.g + self.cross_p.g) / self.gm_cascode


@dataclass(frozen=True)
class Follower:
    """High-pass and complementary source follower from v1 and v2 onto inb.

    Each gate follows v1 (v2) above the high-pass corner and its bias line vbsn (vbsp) below it.
    """

    transfer_n: Admittance  # inb current per gate volt (gm9)
    transfer_p: Admittance  # per gate volt (gm10)
    tau: float           # CC against RBB
    coupling_n: float    # CC, from v1 to the bias line below the corner
    coupling_p: float
    output: Admittance   # inb to ground: gm9 + gm10 and the source plates
    load_n: float        # capacitance that it puts on v1
    load_p: float
    feedthrough_n: float  # inb back onto v1 through M9's gate-source capacitance
    feedthrough_p: float


@dataclass(frozen=True)
class Buffer:
    """Differential pair from vop and von to outp - outn, with its monitors."""

    gain_p: float        # outp - outn per vop volt in the pass band
    gain_n: float        # per von volt (negative)
    tau_input: float     # the input capacitors against the gate bias resistors
    pole_1: float        # Hz
    pole_2: float        # Hz
    monitor_p: float     # monp per vop volt at 10 MHz
    monitor_n: float     # monn per von volt

    def differential(self, s):
        poles = (1 + s / (2 * math.pi * self.pole_1)) * (1 + s / (2 * math.pi * self.pole_2))
        coupled = high_pass(s, self.tau_input)
        return self.gain_p * coupled / poles, self.gain_n * coupled / poles


@dataclass(frozen=True)
class Loop:
    """DC restoration: sink current out of the input per volt of vop - von."""

    gain: float          # A/V at DC: the OTA's gain times the sink's transconductance
    pole_amplifier: float  # Hz, the OTA's output resistance against the loop capacitor
    pole_filter: float   # Hz, the output low-pass
    pole_mirror: float   # Hz, the OTA's mirror

    def transfer(self, s):
        poles = (self.pole_amplifier, self.pole_filter, self.pole_mirror)
        return self.gain / np.prod([1 + s / (2 * math.pi * pole) for pole in poles], axis=0)


@dataclass(frozen=True)
class NoiseSource:
    """A noise current from net to net (None: ground), in A^2/Hz at the frequencies given."""

    net: str
    other: str
    frequencies: tuple
    densities: tuple

    def density(self, frequency):
        # log-log between the simulated points, held at the end values outside them
        logs = np.log(np.maximum(self.densities, 1e-60))
        return float(np.exp(np.interp(math.log(frequency), np.log(self.frequencies), logs)))


@dataclass(frozen=True)
class Lane:
    left: Half
    right: Half
    damping: Admittance  # RD from von to vop
    follower: Follower
    buffer: Buffer
    loads: dict          # (into, driven) -> Admittance of the bias, DC loop and buffer blocks
    couplings: dict = field(default_factory=dict)  # (net, net) -> wiring capacitance in the core
    noise: tuple = ()    # NoiseSource of every block
    buffer_noise: NoiseSource = None  # the pair's own output noise, V^2/Hz


# nodal equations

def _half(y, s, half, ports, opposite, passband):
    inp, sn, sp, out = (NETS.index(net) for net in ports)
    xn, xp = (NETS.index(net) for net in opposite)
    feedback = half.feedback(s)
    cross = 1.0 if passband else high_pass(s, half.tau_cross)

    # input node
    y[inp, inp] += s * half.c_in + feedback + s * half.c_gdn + s * half.c_gdp
    y[inp, out] -= feedback
    y[inp, sn] -= s * half.c_gdn
    y[inp, sp] -= s * half.c_gdp

    # cascode sources
    y[sn, inp] += half.input_n(s)
    y[sn, sn] += half.source_n(s)
    y[sn, out] -= half.return_n(s)
    y[sn, xn] += half.cross_source_n(s) * cross
    y[sp, inp] += half.input_p(s)
    y[sp, sp] += half.source_p(s)
    y[sp, out] -= half.return_p(s)
    y[sp, xp] += half.cross_source_p(s) * cross

    # output
    y[out, inp] -= feedback
    y[out, sn] -= half.cascode_n(s)
    y[out, sp] -= half.cascode_p(s)
    y[out, out] += feedback + half.output(s)
    y[out, xn] += half.cross_n(s) * cross
    y[out, xp] += half.cross_p(s) * cross
    y[xn, out] -= s * half.gate_return_n
    y[xp, out] -= s * half.gate_return_p


def _damping(y, s, damping):
    von, vop = NETS.index("von"), NETS.index("vop")
    across = damping(s)
    y[von, von] += across
    y[vop, vop] += across
    y[von, vop] -= across
    y[vop, von] -= across


def _follower(y, s, follower, passband):
    v1, v2, inb, bsn, bsp = (NETS.index(net) for net in ("v1", "v2", "inb", "vbsn", "vbsp"))
    passed = 1.0 if passband else high_pass(s, follower.tau)
    held = 0.0 if passband else low_pass(s, follower.tau)
    y[inb, inb] += follower.output(s)
    y[v1, v1] += s * follower.load_n
    y[v2, v2] += s * follower.load_p
    y[v1, inb] -= s * follower.feedthrough_n
    y[v2, inb] -= s * follower.feedthrough_p
    for gate_net, bias, transfer, coupling in ((v1, bsn, follower.transfer_n, follower.coupling_n),
                                               (v2, bsp, follower.transfer_p, follower.coupling_p)):
        y[inb, gate_net] -= transfer(s) * passed
        y[inb, bias] -= transfer(s) * held
        # CC in series with RBB between the source node and its bias line
        series = s * coupling * held
        y[gate_net, gate_net] += series
        y[bias, bias] += series
        y[gate_net, bias] -= series
        y[bias, gate_net] -= series


def admittance_matrix(lane, frequency, passband=False, loop=None):
    """Nodal matrix at one frequency; passband drops the high-pass and low-pass corners.

    With a loop the DC loop's sink is stamped in, so that the lane's loop is closed.
    """
    s = 2j * math.pi * frequency
    y = np.zeros((len(NETS), len(NETS)), dtype=complex)
    _half(y, s, lane.left, ("in", "v1", "v2", "von"), ("v5", "v6"), passband)
    _half(y, s, lane.right, ("inb", "v5", "v6", "vop"), ("v1", "v2"), passband)
    _damping(y, s, lane.damping)
    _follower(y, s, lane.follower, passband)
    for (into, driven), load in lane.loads.items():
        y[NETS.index(into), NETS.index(driven)] += load(s)
    # the blocks' own entries on each net already hold these capacitances to ground
    for (first, second), capacitance in lane.couplings.items():
        a, b = NETS.index(first), NETS.index(second)
        y[a, b] -= s * capacitance
        y[b, a] -= s * capacitance
    index = NETS.index("in")
    y[index, index] += s * PHOTODIODE_C
    if loop is not None:
        # the sink draws its current out of in
        transfer = loop.transfer(s)
        y[index, NETS.index("vop")] += transfer
        y[index, NETS.index("von")] -= transfer
    return y


def core_response(lane, frequencies, loop=None):
    """Net voltages per ampere of photocurrent, one row per frequency, with the DC loop closed when given."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ModelError("frequencies must be positive and finite")
    source = np.zeros(len(NETS), dtype=complex)
    source[NETS.index("in")] = 1.0
    return np.array([np.linalg.solve(admittance_matrix(lane, f, loop=loop), source) for f in frequencies])


def transimpedance(lane, frequencies):
    """(outp - outn) per ampere of photocurrent."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    nets = core_response(lane, frequencies)
    gain_p, gain_n = lane.buffer.differential(2j * math.pi * frequencies)
    return gain_p * nets[:, NETS.index("vop")] + gain_n * nets[:, NETS.index("von")]


def bandwidth(lane, reference=10e6, start=None, stop=2e10, points_per_decade=200):
    """First frequency above the reference at which the transimpedance falls 3 dB below its value there."""
    start = start or reference
    level = 20 * math.log10(abs(transimpedance(lane, reference)[0])) - 3
    count = int(points_per_decade * math.log10(stop / start)) + 1
    frequencies = np.logspace(math.log10(start), math.log10(stop), count)
    magnitude = 20 * np.log10(abs(transimpedance(lane, frequencies)))
    below = magnitude < level
    if below[0]:
        raise ModelError(f"the transimpedance is already 3 dB down at {start:g} Hz")
    if not below.any():
        raise ModelError(f"the transimpedance is not 3 dB down by {stop:g} Hz")
    first = int(np.argmax(below))
    # interpolate in log frequency between the two points around the crossing
    f0, f1 = math.log10(frequencies[first - 1]), math.log10(frequencies[first])
    m0, m1 = magnitude[first - 1], magnitude[first]
    return 10 ** (f0 + (level - m0) * (f1 - f0) / (m1 - m0))


def dip(magnitude_db):
    """Lowest point before the last local maximum of a response that starts at its reference, in dB."""
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    rising = np.nonzero((magnitude_db[1:-1] >= magnitude_db[:-2]) & (magnitude_db[1:-1] >= magnitude_db[2:]))[0]
    if rising.size == 0:
        return 0.0
    last = int(rising[-1]) + 1
    return float(magnitude_db[: last + 1].min() - magnitude_db[0])


def dip_db(lane, reference=10e6):
    top = bandwidth(lane, reference)
    frequencies = np.logspace(math.log10(reference), math.log10(top), 400)
    return dip(20 * np.log10(abs(transimpedance(lane, frequencies))))


def peaking_db(lane, reference=10e6, stop=2e10):
    frequencies = np.logspace(math.log10(reference), math.log10(stop), 600)
    magnitude = 20 * np.log10(abs(transimpedance(lane, frequencies)))
    return float(magnitude.max() - magnitude[0])


def poles(lane):
    """Poles of the core above the high-pass corners (Hz, complex), lowest first."""
    # without the corners the matrix is exactly G + s C
    conductance = admittance_matrix(lane, 0.0, passband=True)
    capacitance = (admittance_matrix(lane, 1.0 / (2 * math.pi), passband=True) - conductance) / 1j
    if np.abs(conductance.imag).max() > 0 or np.abs(capacitance.imag).max() > 0:
        raise ModelError("the pass-band matrices are not real")
    # G v = -s C v: the eigenvalues of G^-1 C are -1/s, and a net without capacitance gives none
    # the follower's bias lines join the signal only below the corners
    kept = [index for index, net in enumerate(NETS) if net not in ("vbsn", "vbsp")]
    conductance, capacitance = conductance[np.ix_(kept, kept)], capacitance[np.ix_(kept, kept)]
    values = np.linalg.eigvals(np.linalg.solve(conductance.real, capacitance.real))
    values = values[abs(values) > 1e-9 * abs(values).max()]
    return sorted(-1 / values / (2 * math.pi), key=lambda pole: abs(pole))


def pole_summary(lane, count=3):
    """The lowest poles' frequencies in GHz and the largest Q among them."""
    lowest = poles(lane)[:count]
    summary = {f"pole{index + 1}_ghz": abs(pole) / 1e9 for index, pole in enumerate(lowest)}
    summary["pole_q"] = max(abs(pole) / (-2 * pole.real) for pole in lowest)
    return summary


def monitor_ratio(lane, frequency=10e6):
    nets = core_response(lane, [frequency])[0]
    return abs(lane.buffer.monitor_p * nets[NETS.index("vop")]) / abs(lane.buffer.monitor_n * nets[NETS.index("von")])


def technique(lane, frequency=10e6):
    """The relations of the cross-coupled cascode inverter, read from the model at one frequency."""
    nets = core_response(lane, [frequency])[0]
    y = admittance_matrix(lane, 1e9)
    omega = 2 * math.pi * 1e9
    index = {net: NETS.index(net) for net in NETS}

    def pole(net):
        return y[index[net], index[net]].real / (2 * math.pi * y[index[net], index[net]].imag / omega)

    gain_p, gain_n = lane.buffer.differential(2j * math.pi * frequency)
    return {
        "rf_ohm": lane.left.rf,
        "rd_ohm": 1 / lane.damping.g,
        "g_ms": lane.left.gm_input * 1e3,
        "gm_cascode_ms": lane.left.gm_cascode * 1e3,
        "ct_ff": y[index["in"], index["in"]].imag / omega * 1e15,
        "pole_v1_ghz": pole("v1") / 1e9,
        "pole_v2_ghz": pole("v2") / 1e9,
        # gm1 Zeq in the paper's notation, and the copy stage's gain alpha
        "source_gain": abs(nets[index["v1"]] / nets[index["in"]]),
        "follower_gain": abs(nets[index["inb"]] / nets[index["v1"]]),
        "cross_ratio": lane.left.cross_ratio,
        "buffer_gain": abs(gain_p - gain_n) / 2,
    }


def inverting_gain(lane, frequency=10e6):
    nets = core_response(lane, [frequency])[0]
    return (nets[NETS.index("inb")] / nets[NETS.index("in")]).real


def loop_gain(lane, loop, frequencies):
    """Loop gain of the DC loop as the pm bench defines it, Zfwd / Zcl - 1 at von.

    Zcl is the transimpedance to von with the sink stamped in, Zfwd the same without it.
    """
    forward = core_response(lane, frequencies)
    closed = core_response(lane, frequencies, loop)
    if not (np.all(np.isfinite(forward)) and np.all(np.isfinite(closed))):
        raise ModelError("the transimpedance to von is not finite")

    # a von that only rounding moves would give a loop gain of noise
    von, source = NETS.index("von"), NETS.index("in")
    for response in (forward, closed):
        if np.any(abs(response[:, von]) <= 1e-9 * abs(response[:, source])):
            raise ModelError("the transimpedance to von vanishes")
    return forward[:, von] / closed[:, von] - 1


def forward_flatness_db(lane, start=100.0, stop=1e7, points_per_decade=40):
    """Largest deviation of the open-loop transimpedance to von from its value at stop, in dB."""
    count = int(points_per_decade * math.log10(stop / start)) + 1
    frequencies = np.logspace(math.log10(start), math.log10(stop), count)
    forward = abs(core_response(lane, frequencies)[:, NETS.index("von")])
    return float(np.max(np.abs(20 * np.log10(forward / forward[-1]))))


def phase_margin(lane, loop, start=100.0, stop=1e7, points_per_decade=100):
    """Crossover where the loop gain last falls through one, in Hz, and the phase margin there in degrees."""
    count = int(points_per_decade * math.log10(stop / start)) + 1
    frequencies = np.logspace(math.log10(start), math.log10(stop), count)
    gain = loop_gain(lane, loop, frequencies)
    magnitude = abs(gain)
    above = magnitude >= 1
    if not above[0] or above[-1]:
        raise ModelError(f"the loop gain does not fall through one between {start:g} and {stop:g} Hz")
    last = int(np.nonzero(above)[0][-1])
    f0, f1 = math.log10(frequencies[last]), math.log10(frequencies[last + 1])
    m0, m1 = math.log10(magnitude[last]), math.log10(magnitude[last + 1])
    crossover = 10 ** (f0 - m0 * (f1 - f0) / (m1 - m0))
    phase = math.degrees(np.angle(loop_gain(lane, loop, [crossover])[0]))
    # into (-180, 180], so that a loop of the wrong sign shows a negative margin
    margin = 180 + phase
    return crossover, margin - 360 * math.ceil((margin - 180) / 360)


# noise

def output_noise_density(lane, frequencies):
    """Noise density of outp - outn in V^2/Hz."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    density = np.zeros(frequencies.size)
    for index, frequency in enumerate(frequencies):
        impedance = np.linalg.inv(admittance_matrix(lane, frequency))
        gain_p, gain_n = lane.buffer.differential(2j * math.pi * frequency)
        # output per ampere pushed into each net
        reach = gain_p * impedance[NETS.index("vop"), :] + gain_n * impedance[NETS.index("von"), :]
        for source in lane.noise:
            transfer = reach[NETS.index(source.net)]
            if source.other is not None:
                transfer = transfer - reach[NETS.index(source.other)]
            density[index] += abs(transfer) ** 2 * source.density(frequency)
        if lane.buffer_noise is not None:
            density[index] += lane.buffer_noise.density(frequency)
    return density


def input_noise_density(lane, frequencies):
    """Output noise density over the transimpedance at 10 MHz, as the noise row refers it, in A/sqrt(Hz)."""
    return np.sqrt(output_noise_density(lane, frequencies)) / abs(transimpedance(lane, 10e6)[0])


def input_noise_rms(lane, start=1e6, stop=1e9, points_per_decade=50):
    """Output noise over start to stop, divided by the transimpedance at 10 MHz, in A rms."""
    count = int(points_per_decade * math.log10(stop / start)) + 1
    frequencies = np.logspace(math.log10(start), math.log10(stop), count)
    density = output_noise_density(lane, frequencies)
    total = float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequencies)))
    return math.sqrt(total) / abs(transimpedance(lane, 10e6)[0])


# harmonics of the large-signal transfer

HARMONICS = (2, 3, 4, 5)
SAMPLES_PER_PERIOD = 256


class HarmonicsError(ModelError):
    pass


class Sampled(NamedTuple):
    # piecewise-linear transfer through swept points, deviations from the operating point
    x: np.ndarray
    y: np.ndarray

    @property
    def span(self):
        return float(min(-self.x[0], self.x[-1]))

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        if np.min(x) < self.x[0] or np.max(x) > self.x[-1]:
            raise HarmonicsError(
                f"input {np.min(x):.4g} to {np.max(x):.4g} is outside the swept {self.x[0]:.4g} to {self.x[-1]:.4g}"
            )
        return np.interp(x, self.x, self.y)


def lane_output(front, buffer, amplitude, samples=SAMPLES_PER_PERIOD):
    phase = 2 * np.pi * np.arange(samples) / samples
    core = front(amplitude * np.sin(phase))

    # the buffer's inputs are AC coupled, so its input has no mean
    return buffer(core - np.mean(core))


def thd_pct(wave, harmonics=HARMONICS):
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or wave.size <= 2 * max(harmonics):
        raise HarmonicsError(f"one period of {wave.size} samples cannot resolve harmonic {max(harmonics)}")
    if not np.all(np.isfinite(wave)):
        raise HarmonicsError("waveform is not finite")

    spectrum = np.abs(np.fft.rfft(wave))
    fundamental = spectrum[1]
    if not fundamental > 0:
        raise HarmonicsError("waveform has no fundamental")
    return float(100 * math.sqrt(sum(spectrum[harmonic] ** 2 for harmonic in harmonics)) / fundamental)


def lane_thd_pct(front, buffer, pkpk):
    if not (math.isfinite(pkpk) and pkpk > 0):
        raise HarmonicsError(f"peak-to-peak amplitude must be positive, got {pkpk}")
    return thd_pct(lane_output(front, buffer, pkpk / 2))


def pkpk_at_thd(front, buffer, target_pct, low, high, tolerance=1e-3):
    low_thd = lane_thd_pct(front, buffer, low)
    high_thd = lane_thd_pct(front, buffer, high)
    if not low_thd < target_pct:
        raise HarmonicsError(f"THD is {low_thd:.4g} % already at {low:.4g} pk-pk, above {target_pct} %")
    if not high_thd >= target_pct:
        raise HarmonicsError(f"THD reaches only {high_thd:.4g} % at {high:.4g} pk-pk, below {target_pct} %")

    # bisection, since THD need not be smooth in the amplitude where a stage clips
    while high - low > tolerance * high:
        middle = 0.5 * (low + high)
        if lane_thd_pct(front, buffer, middle) < target_pct:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def stages(fitted):
    def sampled(x_name, y_name):
        x = np.asarray(fitted[x_name], dtype=float)
        y = np.asarray(fitted[y_name], dtype=float)
        if x.ndim != 1 or x.shape != y.shape or x.size < 2 or np.any(np.diff(x) <= 0):
            raise HarmonicsError(f"{x_name} and {y_name} are not a rising sweep of equal length")
        return Sampled(x, y)

    return sampled("front_current_a", "front_core_v"), sampled("buffer_core_v", "buffer_output_v")
