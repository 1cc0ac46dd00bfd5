import math

import numpy as np
import pytest

from tia import fit, model

ZERO = model.Admittance(0.0, 0.0)
FAR = 1e15


def toy_half(**elements):
    names = [name for name in model.Half.__dataclass_fields__]
    values = {name: ZERO for name in names}
    values.update(c_in=0.0, c_gdn=0.0, c_gdp=0.0, gate_return_n=0.0, gate_return_p=0.0, tau_cross=1.0)
    values.update(elements)
    return model.Half(**values)


def toy_follower(**elements):
    values = dict(transfer_n=ZERO, transfer_p=ZERO, tau=1.0, coupling_n=0.0, coupling_p=0.0, output=ZERO,
                  load_n=0.0, load_p=0.0, feedthrough_n=0.0, feedthrough_p=0.0)
    values.update(elements)
    return model.Follower(**values)


def toy_lane(left=None, follower=None, loads=None, noise=()):
    # every net has 1 mS to ground, so the matrix is never singular
    everywhere = {(net, net): model.Admittance(1e-3) for net in model.NETS}
    everywhere.update(loads or {})
    return model.Lane(
        left=left or toy_half(),
        right=toy_half(),
        follower=follower or toy_follower(),
        bleed_left=model.Bleed(0.0, 0.0, 1.0),
        bleed_right=model.Bleed(0.0, 0.0, 1.0),
        buffer=model.Buffer(1.0, -1.0, 1.0, FAR, FAR, 1.0, 1.0),
        loads=everywhere,
        noise=tuple(noise),
    )


def rc_lane(resistance, capacitance):
    # input: photodiode and c_in to ground, RF to von; von: another RF's worth to ground
    conductance = 1 / resistance
    left = toy_half(c_in=capacitance - model.PHOTODIODE_C, feedback=model.Admittance(conductance))
    return toy_lane(left=left, loads={("in", "in"): ZERO, ("von", "von"): model.Admittance(conductance)})


def test_rc_lane_transimpedance_and_bandwidth():
    # von = vin / 2 and vin = 1 / (sC + g/2), so vop - von = -1 / (g + 2 s C)
    resistance, capacitance = 1000.0, 400e-15
    lane = rc_lane(resistance, capacitance)
    zt = model.transimpedance(lane, 1e3)[0]
    assert zt.real == pytest.approx(-resistance, rel=1e-6)
    # 3 dB exactly, not half power
    corner = 1 / (2 * math.pi * resistance * 2 * capacitance)
    assert model.bandwidth(lane, reference=1e3, start=1e6) == pytest.approx(corner * math.sqrt(10 ** 0.3 - 1), rel=1e-4)
    assert model.peaking_db(lane, reference=1e3) == pytest.approx(0.0, abs=1e-6)


def test_poles_of_rc_lane():
    resistance, capacitance = 1000.0, 400e-15
    pole = model.poles(rc_lane(resistance, capacitance))[0]
    assert pole.real == pytest.approx(-1 / (2 * math.pi * resistance * 2 * capacitance), rel=1e-3)


def test_inverting_gain_sign_and_size():
    # v1 = -gm vin / gs with gm = gs; inb = gm9 v1 / g_out with gm9 = g_out / 2, far above the high-pass
    left = toy_half(input_n=model.Admittance(5e-3))
    follower = toy_follower(transfer_n=model.Admittance(2e-3), output=model.Admittance(3e-3))
    lane = toy_lane(left=left, follower=follower, loads={("v1", "v1"): model.Admittance(5e-3)})
    # v1 has 5 mS to ground, inb 3 mS and the 1 mS that every net has
    assert model.inverting_gain(lane) == pytest.approx(-(5e-3 / 5e-3) * (2e-3 / 4e-3), rel=1e-6)


def white_source(net, density):
    return model.NoiseSource(net, None, (1e6, 1e9), (density, density))


def test_noise_density_interpolates_in_log_log():
    source = model.NoiseSource("in", None, (1e6, 1e8), (1e-20, 1e-24))
    assert source.density(1e7) == pytest.approx(1e-22, rel=1e-9)
    # held at the end values outside the simulated points
    assert source.density(1e3) == pytest.approx(1e-20, rel=1e-9)
    assert source.density(1e10) == pytest.approx(1e-24, rel=1e-9)


def test_cascode_noise_is_split_from_the_port_noise():
    # feedback 1, input device 2, cascode 3: von sees 1 + 3, v1 sees 2 + 3, von - v1 sees 1 + 2 + 4 * 3
    frequency = np.array([1e6, 1e9])
    s = {"in": 1.0, "v1": 5.0, "v2": 0.0, "von": 4.0, "von_v1": 15.0, "von_v2": 4.0}
    measured = (frequency, {key: np.full(2, value) for key, value in s.items()})
    sources = {(source.net, source.other): source.densities[0]
               for source in fit.fit_half_noise(measured, ("in", "v1", "v2", "von"))}
    assert sources[("in", "von")] == pytest.approx(1.0)
    assert sources[("von", "v1")] == pytest.approx(3.0)
    assert sources[("v1", None)] == pytest.approx(2.0)


def test_input_noise_of_a_source_at_the_input():
    # a noise current at the input is its own input-referred noise
    resistance, capacitance = 1000.0, 260e-15
    white = 4e-24
    lane = rc_lane(resistance, capacitance)
    lane = toy_lane(left=lane.left, loads={("in", "in"): ZERO, ("von", "von"): model.Admittance(1e-3)},
                    noise=[white_source("in", white)])
    # referred by the transimpedance at 10 MHz, as the noise row does
    assert model.input_noise_density(lane, 10e6)[0] == pytest.approx(math.sqrt(white), rel=1e-6)


def test_input_noise_rms_of_a_flat_lane():
    # vop copies vin one to one, with the pole far beyond 1 GHz
    white = 1e-22
    lane = toy_lane(loads={("in", "in"): model.Admittance(1.0), ("vop", "in"): model.Admittance(-1e-3)},
                    noise=[white_source("in", white)])
    expected = math.sqrt(white * (1e9 - 1e6))
    assert model.input_noise_rms(lane) == pytest.approx(expected, rel=1e-3)


def flat_loop_lane():
    # vop - von is 1 ohm per ampere, flat
    return toy_lane(loads={("in", "in"): model.Admittance(1.0), ("vop", "in"): model.Admittance(-1e-3)})


def test_phase_margin_of_a_two_pole_loop():
    lane = flat_loop_lane()
    gain, amplifier, filter_pole = 1000.0, 100.0, 1e6
    loop = model.Loop(gain, amplifier, filter_pole, FAR)
    crossover, margin = model.phase_margin(lane, loop)

    # |T| = 1 where gain = sqrt(1 + (f/fa)^2) sqrt(1 + (f/ff)^2)
    def excess(f):
        return gain / math.sqrt((1 + (f / amplifier) ** 2) * (1 + (f / filter_pole) ** 2)) - 1

    low, high = amplifier, filter_pole * 10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / amplifier) + math.atan(low / filter_pole))
    assert crossover == pytest.approx(low, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)


def test_phase_margin_of_a_positive_loop_is_not_a_pass():
    loop = model.Loop(-1000.0, 100.0, 1e6, FAR)
    _, margin = model.phase_margin(flat_loop_lane(), loop)
    assert margin < 0


def test_phase_margin_without_crossover_fails():
    with pytest.raises(model.ModelError):
        model.phase_margin(flat_loop_lane(), model.Loop(0.5, 100.0, 1e6, FAR))


# fitting from port data

def synthetic_ports(entries, frequency=None, observed=None):
    frequency = np.logspace(3, 10, 71) if frequency is None else frequency
    names = sorted({name for pair in entries for name in pair})
    admittance = np.zeros((frequency.size, len(names), len(names)), dtype=complex)
    for (into, driven), function in entries.items():
        admittance[:, names.index(into), names.index(driven)] = function(2j * math.pi * frequency)
    return fit.Ports(frequency, tuple(names), admittance, observed or {})


def test_entry_reads_conductance_and_capacitance():
    ports = synthetic_ports({("a", "b"): lambda s: 2e-3 + s * 30e-15, ("b", "a"): lambda s: 0 * s})
    element = fit._entry(ports, "a", "b")
    assert element.g == pytest.approx(2e-3, rel=1e-9)
    assert element.c == pytest.approx(30e-15, rel=1e-9)
    flipped = fit._entry(ports, "a", "b", -1.0)
    assert flipped.g == pytest.approx(-2e-3, rel=1e-9)


def test_high_pass_time_constant():
    tau = 2e-7
    ports = synthetic_ports({("a", "b"): lambda s: 3e-3 * s * tau / (1 + s * tau), ("b", "a"): lambda s: 0 * s})
    assert fit._high_pass_tau(ports, "a", "b", 3e-3) == pytest.approx(tau, rel=0.02)


def test_loop_fit_recovers_its_poles():
    gain, amplifier, filter_pole, mirror = 0.04, 900.0, 5e5, 7e6

    def transfer(s):
        poles = [(1 + s / (2 * math.pi * pole)) for pole in (amplifier, filter_pole, mirror)]
        return gain / (poles[0] * poles[1] * poles[2])

    ports = synthetic_ports({("in", "vop"): transfer, ("in", "von"): lambda s: -transfer(s),
                             ("vop", "in"): lambda s: 0 * s})
    loop = fit.fit_loop(ports)
    assert loop.gain == pytest.approx(gain, rel=1e-6)
    assert loop.pole_amplifier == pytest.approx(amplifier, rel=1e-4)
    assert loop.pole_filter == pytest.approx(filter_pole, rel=1e-4)
    assert loop.pole_mirror == pytest.approx(mirror, rel=1e-4)


def test_loop_fit_rejects_a_right_half_plane_pole():
    def transfer(s):
        return 0.04 / ((1 - s / (2 * math.pi * 900.0)) * (1 + s / (2 * math.pi * 5e5)) * (1 + s / (2 * math.pi * 7e6)))

    ports = synthetic_ports({("in", "vop"): transfer, ("in", "von"): lambda s: -transfer(s),
                             ("vop", "in"): lambda s: 0 * s})
    with pytest.raises(fit.FitError):
        fit.fit_loop(ports)


# simulation output

def test_read_complex(tmp_path):
    path = tmp_path / "y.txt"
    path.write_text(" frequency i(a) i(a) i(b) i(b)\n 1e3 1 2 3 4\n 1e4 5 6 7 8\n")
    frequency, values = fit.read_complex(path, ["i(a)", "i(b)"])
    assert list(frequency) == [1e3, 1e4]
    assert values[1, 0] == 5 + 6j and values[0, 1] == 3 + 4j


@pytest.mark.parametrize("text", [
    "",
    " frequency i(a) i(a)\n",
    " frequency i(a) i(a) i(b) i(b)\n 1e3 1 2 3\n",
    " frequency i(a) i(a) i(c) i(c)\n 1e3 1 2 3 4\n",
    " frequency i(a) i(a) i(b) i(b)\n 1e3 1 2 nan 4\n",
    " frequency i(a) i(a) i(b) i(b)\n 1e3 1 2 x 4\n",
])
def test_read_complex_rejects_garbled_output(tmp_path, text):
    path = tmp_path / "y.txt"
    path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.read_complex(path, ["i(a)", "i(b)"])


def test_read_complex_rejects_missing_output(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_complex(tmp_path / "absent.txt", ["i(a)"])


def test_read_figures():
    text = "in = 0.58\nnoise\nvon = 5.9e-01\n"
    assert fit.read_figures(text, ["in", "von"]) == {"in": 0.58, "von": 0.59}
    with pytest.raises(fit.FitError):
        fit.read_figures(text, ["in", "vop"])
    with pytest.raises(fit.FitError):
        fit.read_figures("in = nan\n", ["in"])
    with pytest.raises(fit.FitError):
        fit.read_figures("in = \n", ["in"])


def test_saved_model_reads_back(tmp_path):
    lane = rc_lane(1000.0, 400e-15)
    path = tmp_path / "model_fit.json"
    fit.save(path, {"8": lane})
    again = fit.load(path)["8"]
    assert again == lane
    path.write_text("{\"8\": {\"left\": {}}}")
    with pytest.raises(fit.FitError):
        fit.load(path)
