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


def toy_lane(left=None, follower=None, loads=None, noise=(), damping=ZERO):
    # every net has 1 mS to ground, so the matrix is never singular
    everywhere = {(net, net): model.Admittance(1e-3) for net in model.NETS}
    everywhere.update(loads or {})
    return model.Lane(
        left=left or toy_half(),
        right=toy_half(),
        damping=damping,
        follower=follower or toy_follower(),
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


def test_damping_loads_only_the_differential_mode():
    # in drives von and vop through 1 mS each, in phase or in opposition, onto their own 1 mS
    # each output sees twice RD's admittance in the differential mode and none in the common mode
    damping = model.Admittance(1e-3, 50e-15)
    frequency = 1e9
    s = 2j * math.pi * frequency
    for sign, expected in ((1.0, 1.0), (-1.0, 1e-3 / (1e-3 + 2 * damping(s)))):
        loads = {("in", "in"): model.Admittance(1.0), ("von", "in"): model.Admittance(-1e-3),
                 ("vop", "in"): model.Admittance(-sign * 1e-3)}
        nets = model.core_response(toy_lane(loads=loads, damping=damping), [frequency])[0]
        von, vop = nets[model.NETS.index("von")], nets[model.NETS.index("vop")]
        vin = nets[model.NETS.index("in")]
        assert von / vin == pytest.approx(expected, rel=1e-9)
        assert vop / vin == pytest.approx(sign * expected, rel=1e-9)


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


def test_damping_noise_is_split_from_the_outputs():
    # RD 2 and each output's own 3: von and vop see 3 + 2 each, von - vop sees 3 + 3 + 4 * 2
    frequency = np.array([1e6, 1e9])
    s = {"von": 5.0, "vop": 5.0, "von_vop": 14.0}
    [source] = fit.fit_damping_noise((frequency, {key: np.full(2, value) for key, value in s.items()}))
    assert (source.net, source.other) == ("von", "vop")
    assert source.densities[0] == pytest.approx(2.0)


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
    # in has 1 S to ground, vop copies it and von inverts it, so vop - von = 2 vin
    return toy_lane(loads={("in", "in"): model.Admittance(1.0), ("vop", "in"): model.Admittance(-1e-3),
                           ("von", "in"): model.Admittance(1e-3)})


def test_loop_gain_of_a_flat_lane():
    # Zfwd = -1 / y and Zcl = -1 / (y + 2 T) at von, so L = 2 T / y with y = 1 S and the photodiode
    loop = model.Loop(1000.0, 100.0, 1e6, 3e6)
    frequencies = np.array([10.0, 1e3, 1e5, 1e7])
    s = 2j * math.pi * frequencies
    expected = 2 * loop.transfer(s) / (1 + s * model.PHOTODIODE_C)
    assert np.allclose(model.loop_gain(flat_loop_lane(), loop, frequencies), expected, rtol=1e-9, atol=0)


def test_loop_gain_is_the_return_ratio_at_the_sink():
    # the sink and the photodiode share in, so Zfwd / Zcl - 1 is the sink's current per ampere drawn
    left = toy_half(c_in=100e-15, feedback=model.Admittance(1 / 2000, 5e-15), input_n=model.Admittance(5e-3, 1e-15),
                    source_n=model.Admittance(6e-3, 80e-15), cascode_n=model.Admittance(4e-3),
                    output=model.Admittance(0.2e-3, 30e-15))
    lane = toy_lane(left=left, loads={("vop", "von"): model.Admittance(3e-3, 20e-15)})
    loop = model.Loop(0.05, 500.0, 2e5, 5e6)
    frequencies = np.logspace(2, 7, 11)
    nets = model.core_response(lane, frequencies)
    ratio = loop.transfer(2j * math.pi * frequencies) * (nets[:, model.NETS.index("vop")]
                                                         - nets[:, model.NETS.index("von")])
    assert np.allclose(model.loop_gain(lane, loop, frequencies), ratio, rtol=1e-9, atol=0)


def test_closed_loop_draws_the_photocurrent_at_dc():
    # far below the first pole the sink takes all but 1 / (1 + L) of the photocurrent
    loop = model.Loop(1000.0, 100.0, 1e6, FAR)
    forward = model.core_response(flat_loop_lane(), [1.0])[0]
    closed = model.core_response(flat_loop_lane(), [1.0], loop)[0]
    assert abs(closed[model.NETS.index("in")] / forward[model.NETS.index("in")]) == pytest.approx(1 / 2001, rel=1e-3)


def test_phase_margin_of_a_two_pole_loop():
    lane = flat_loop_lane()
    gain, amplifier, filter_pole = 500.0, 100.0, 1e6
    loop = model.Loop(gain, amplifier, filter_pole, FAR)
    crossover, margin = model.phase_margin(lane, loop)

    # |L| = 1 where 2 gain = sqrt(1 + (f/fa)^2) sqrt(1 + (f/ff)^2)
    def excess(f):
        return 2 * gain / math.sqrt((1 + (f / amplifier) ** 2) * (1 + (f / filter_pole) ** 2)) - 1

    low, high = amplifier, filter_pole * 10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / amplifier) + math.atan(low / filter_pole))
    assert crossover == pytest.approx(low, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)


def test_phase_margin_of_a_positive_loop_is_not_a_pass():
    loop = model.Loop(-500.0, 100.0, 1e6, FAR)
    _, margin = model.phase_margin(flat_loop_lane(), loop)
    assert margin < 0


def test_phase_margin_without_crossover_fails():
    with pytest.raises(model.ModelError, match="does not fall through one"):
        model.phase_margin(flat_loop_lane(), model.Loop(0.25, 100.0, 1e6, FAR))
    # still above one at the top of the sweep
    with pytest.raises(model.ModelError, match="does not fall through one"):
        model.phase_margin(flat_loop_lane(), model.Loop(1e6, 1e6, FAR, FAR))


def test_loop_gain_needs_a_response_at_von():
    # von follows nothing, so neither transimpedance carries the loop
    lane = toy_lane(loads={("in", "in"): model.Admittance(1.0), ("vop", "in"): model.Admittance(-1e-3)})
    with pytest.raises(model.ModelError, match="vanishes"):
        model.loop_gain(lane, model.Loop(1000.0, 100.0, 1e6, FAR), [1e3])


def test_loop_gain_refuses_a_garbled_loop():
    with pytest.raises(model.ModelError, match="not finite"):
        model.phase_margin(flat_loop_lane(), model.Loop(math.nan, 100.0, 1e6, FAR))


@pytest.mark.parametrize("frequencies", [[], [0.0, 1e3], [-1e3], [math.nan]])
def test_loop_gain_refuses_bad_frequencies(frequencies):
    with pytest.raises(model.ModelError, match="positive and finite"):
        model.loop_gain(flat_loop_lane(), model.Loop(1000.0, 100.0, 1e6, FAR), frequencies)


def test_forward_path_of_a_flat_lane_is_flat():
    assert model.forward_flatness_db(flat_loop_lane()) == pytest.approx(0.0, abs=1e-6)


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


def synthetic_block(nets, observed=None):
    # every entry a conductance with its capacitance behind a slow high-pass
    def entry(s):
        return (1e-3 + s * 10e-15) * model.high_pass(s, 1e-6)

    return synthetic_ports({(into, driven): entry for into in nets for driven in nets}, observed=observed)


def synthetic_buffer():
    s = 2j * math.pi * np.logspace(3, 10, 71)
    pair = model.high_pass(s, 1e-5) / ((1 + s / (2 * math.pi * 3e9)) * (1 + s / (2 * math.pi * 8e9)))
    # columns in the order of the driven ports, von then vop
    observed = {"outp": np.stack([-0.5 * pair, 0.5 * pair], axis=1), "outn": np.stack([0.5 * pair, -0.5 * pair], axis=1),
                "monp": np.stack([0 * pair, pair], axis=1), "monn": np.stack([pair, 0 * pair], axis=1)}
    return synthetic_block(("vop", "von"), observed)


def test_damping_is_fitted_apart_from_the_halves():
    # RD of 4.5 kohm and 20 fF, RF of 1.2 kohm, and 0.2 mS with 30 fF of each output's own
    nets = ("in", "inb", "von", "vop", "v1", "v2", "v5", "v6")
    rd, rf, own = model.Admittance(1 / 4500, 20e-15), model.Admittance(1 / 1200), model.Admittance(0.2e-3, 30e-15)

    def background(s):
        return (1e-3 + s * 10e-15) * model.high_pass(s, 1e-6)

    entries = {(into, driven): background for into in nets for driven in nets}
    for inp, out, other in (("in", "von", "vop"), ("inb", "vop", "von")):
        entries[(inp, out)] = entries[(out, inp)] = lambda s: -rf(s)
        entries[(out, out)] = lambda s: own(s) + rf(s) + rd(s)
        entries[(out, other)] = lambda s: -rd(s)
    left, right, damping, couplings = fit.fit_core(synthetic_ports(entries))
    assert damping.g == pytest.approx(rd.g, rel=1e-9)
    assert damping.c == pytest.approx(rd.c, rel=1e-9)
    for half in (left, right):
        assert half.output.g == pytest.approx(own.g, rel=1e-9)
        assert half.output.c == pytest.approx(own.c, rel=1e-9)
    assert not {("von", "vop"), ("vop", "von")} & set(couplings)


def test_bleeds_do_not_follow_the_input():
    # tia_bias has no port at in or inb, so v1 per in is the input device's alone at every frequency
    lane = fit.assemble(
        synthetic_block(("in", "inb", "von", "vop", "v1", "v2", "v5", "v6")),
        synthetic_block(("v1", "v2", "inb", "vbsn", "vbsp")),
        synthetic_block(("v1", "v2", "v5", "v6", "vbsn", "vbsp")),
        synthetic_block(("vop", "von", "in")),
        synthetic_buffer(),
    )
    for into, driven in (("v1", "in"), ("v2", "in"), ("v5", "inb"), ("v6", "inb")):
        assert (into, driven) not in lane.loads
    for frequency in (1e3, 1e5, 1e8):
        s = 2j * math.pi * frequency
        y = model.admittance_matrix(lane, frequency)
        assert y[model.NETS.index("v1"), model.NETS.index("in")] == pytest.approx(lane.left.input_n(s), rel=1e-12)
        assert y[model.NETS.index("v6"), model.NETS.index("inb")] == pytest.approx(lane.right.input_p(s), rel=1e-12)
    assert np.all(np.isfinite(model.transimpedance(lane, [1e7, 1e9])))


def test_top_capacitors(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt tia_top in inb vss\nxcore in inb vss tia_core\ncwell inb vss 19f\nca in vss 0.5p\n.ends tia_top\n")
    assert fit.top_capacitors(top) == pytest.approx({"inb": 19e-15, "in": 0.5e-12})


@pytest.mark.parametrize("line", ["cwell inb vdd 19f", "cwell inb vss 19", "cwell outp vss 19f", "cwell inb vss"])
def test_top_capacitor_the_model_cannot_place(tmp_path, line):
    top = tmp_path / "top.spice"
    top.write_text(f".subckt tia_top inb vss\n{line}\n.ends tia_top\n")
    with pytest.raises(fit.FitError):
        fit.top_capacitors(top)


def test_top_capacitor_loads_its_net():
    blocks = (
        synthetic_block(("in", "inb", "von", "vop", "v1", "v2", "v5", "v6")),
        synthetic_block(("v1", "v2", "inb", "vbsn", "vbsp")),
        synthetic_block(("v1", "v2", "v5", "v6", "vbsn", "vbsp")),
        synthetic_block(("vop", "von", "in")),
        synthetic_buffer(),
    )
    bare = fit.assemble(*blocks, top={})
    loaded = fit.assemble(*blocks, top={"inb": 19e-15})
    s = 2j * math.pi * 1e9
    index = model.NETS.index("inb")
    difference = model.admittance_matrix(loaded, 1e9)[index, index] - model.admittance_matrix(bare, 1e9)[index, index]
    assert difference == pytest.approx(s * 19e-15, rel=1e-9)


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
