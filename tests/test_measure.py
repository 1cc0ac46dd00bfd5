import math
from pathlib import Path

import numpy as np
import pytest

from tia.measure import (
    MeasureError,
    eye_margin,
    prbs7,
    read_wrdata,
    settled_thd_pct,
    settling_time,
    settling_window,
    thd_pct,
    tone,
)

CASES = Path(__file__).parent / "cases"
FREQ = 10e6


def jittered_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# wrdata reader

def test_read_wrdata_case():
    data = read_wrdata(CASES / "tran_monitors.wrdata", ["monp", "monn"])
    assert set(data) == {"x", "monp", "monn"}
    assert data["x"] == pytest.approx(np.arange(6) * 1e-9)
    assert data["monp"][5] == pytest.approx(0.630901699)
    assert data["monn"][5] == pytest.approx(0.569098301)


HEADER = " time monp time monn\n"


def test_read_wrdata_columns_by_name(tmp_path):
    path = tmp_path / "swapped.wrdata"
    path.write_text(" time monn time monp\n 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n")
    data = read_wrdata(path, ["monp", "monn"])
    assert list(data["monp"]) == [2.0, 2.5]
    assert list(data["monn"]) == [1.0, 1.5]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n", "no header"),
        (" time monp\n 0.0 1.0\n 1.0 1.5\n", "no column for monn"),
        (" time monp time\n 0.0 1.0 0.0\n 1.0 1.5 1.0\n", "does not pair"),
        (" time monp frequency monn\n 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n", "more than one scale"),
        (" time monp time monp\n 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n", "repeats"),
        (" time monp time monn time out\n 0.0 1.0 0.0 2.0 0.0 3.0\n 1.0 1.5 1.0 2.5 1.0 3.5\n", "unexpected column out"),
        (HEADER + " 0.0 1.0 0.0 2.0\n", "1 data rows"),
        (HEADER + " 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0\n", "3 columns"),
        (HEADER + " 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5 3.0\n", "5 columns"),
        (HEADER + " 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5oops\n", "non-numeric"),
        (HEADER + " 0.0 1.0 0.0 2.0\n 1.0 nan 1.0 2.5\n", "non-finite"),
        (HEADER + " 0.0 1.0 0.0 2.0\n 1.0 1.5 1.1 2.5\n", "scale column"),
    ],
    ids=[
        "empty", "no header", "missing column", "odd header", "two scales", "repeated vector", "extra column",
        "one row", "short row", "long row", "garbled", "nan", "scale mismatch",
    ],
)
def test_read_wrdata_rejects(tmp_path, text, message):
    path = tmp_path / "bad.wrdata"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, ["monp", "monn"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.wrdata", ["monp"])


def test_read_wrdata_missing_vector():
    with pytest.raises(MeasureError, match="no column for out"):
        read_wrdata(CASES / "tran_monitors.wrdata", ["monp", "monn", "out"])


# tone and distortion

def test_tone_last_periods_nonuniform():
    time = jittered_time(1e-6, 1e-9)
    amplitude = np.where(time < 0.5e-6, 0.3, 0.123)
    signal = 0.4 + amplitude * np.cos(2 * np.pi * FREQ * time + 0.7) + 0.05 * np.exp(-time / 50e-9)
    assert tone(time, signal, FREQ, 3) == pytest.approx(0.123, rel=5e-3)


def test_tone_rejects_dead_node():
    rng = np.random.default_rng(7)
    time = np.linspace(0, 1e-6, 4001)
    noise = 1e-3 * rng.standard_normal(time.size)
    with pytest.raises(MeasureError, match="no tone"):
        tone(time, 0.5 + noise, FREQ, 3)
    with pytest.raises(MeasureError, match="no tone"):
        tone(time, np.full(time.size, 0.5), FREQ, 3)

    # the same noise under a tone of ten times its rms is a tone
    signal = 0.5 + 0.01 * np.sin(2 * np.pi * FREQ * time) + noise
    assert tone(time, signal, FREQ, 3) == pytest.approx(0.01, rel=0.05)


def test_thd_two_harmonics():
    time = jittered_time(1e-6, 0.5e-9, seed=2)
    phase = 2 * np.pi * FREQ * time
    signal = 0.1 + 0.2 * np.cos(phase + 0.3) + 0.006 * np.cos(2 * phase + 1.1) + 0.008 * np.cos(3 * phase - 0.4)
    assert thd_pct(time, signal, FREQ, 4) == pytest.approx(5.0, abs=0.1)
    assert thd_pct(time, signal, FREQ, 4, harmonics=(2,)) == pytest.approx(3.0, abs=0.1)
    assert thd_pct(time, signal, FREQ, 4, harmonics=(3,)) == pytest.approx(4.0, abs=0.1)


def test_thd_pure_tone():
    time = jittered_time(1e-6, 0.5e-9, seed=3)
    signal = 0.5 + 0.2 * np.sin(2 * np.pi * FREQ * time)
    assert thd_pct(time, signal, FREQ, 4) < 0.05


def test_thd_without_tone():
    time = np.linspace(0, 1e-6, 2001)
    with pytest.raises(MeasureError, match="no tone"):
        thd_pct(time, np.full_like(time, 0.6), FREQ, 4)


def test_thd_window_ending_early():
    time = jittered_time(1e-6, 0.5e-9, seed=4)
    phase = 2 * np.pi * FREQ * time
    second = np.where(time < 0.5e-6, 0.004, 0.01)
    signal = 0.2 * np.cos(phase) + second * np.cos(2 * phase)
    assert thd_pct(time, signal, FREQ, 4, end=0.5e-6) == pytest.approx(2.0, abs=0.05)
    assert thd_pct(time, signal, FREQ, 4) == pytest.approx(5.0, abs=0.05)
    with pytest.raises(MeasureError, match="after the record"):
        thd_pct(time, signal, FREQ, 4, end=1.1e-6)
    with pytest.raises(MeasureError, match="periods"):
        thd_pct(time, signal, FREQ, 4, end=0.3e-6)


def test_settled_thd():
    time = jittered_time(2e-6, 0.5e-9, seed=5)
    phase = 2 * np.pi * FREQ * time
    steady = 0.2 * np.cos(phase) + 0.006 * np.cos(2 * phase)
    assert settled_thd_pct(time, steady, FREQ, 5, 0.01) == pytest.approx(3.0, abs=0.05)

    # a harmonic that still grows by a few percent from one window to the next
    drifting = 0.2 * np.cos(phase) + 0.006 * (1 - 0.5 * np.exp(-time / 0.5e-6)) * np.cos(2 * phase)
    with pytest.raises(MeasureError, match="not settled"):
        settled_thd_pct(time, drifting, FREQ, 5, 0.01)
    assert settled_thd_pct(time, drifting, FREQ, 5, 0.05) == pytest.approx(2.95, abs=0.02)


def test_settled_thd_needs_two_windows():
    time = np.linspace(0, 0.9e-6, 3601)
    signal = 0.2 * np.sin(2 * np.pi * FREQ * time)
    with pytest.raises(MeasureError, match="periods"):
        settled_thd_pct(time, signal, FREQ, 5, 0.01)
    with pytest.raises(MeasureError, match="tolerance"):
        settled_thd_pct(time, signal, FREQ, 4, 0.0)


@pytest.mark.parametrize("measure", [tone, thd_pct])
def test_tone_rejects(measure):
    time = np.linspace(0, 1e-6, 2001)
    signal = 0.1 * np.sin(2 * np.pi * FREQ * time)

    with pytest.raises(MeasureError, match="periods"):
        measure(time[:401], signal[:401], FREQ, 3)
    with pytest.raises(MeasureError, match="samples"):
        measure(time[::100], signal[::100], FREQ, 3)
    with pytest.raises(MeasureError, match="not finite"):
        measure(time, np.where(time > 0.9e-6, np.nan, signal), FREQ, 3)
    with pytest.raises(MeasureError, match="increasing"):
        measure(time[::-1], signal, FREQ, 3)
    with pytest.raises(MeasureError):
        measure([], [], FREQ, 3)
    with pytest.raises(MeasureError):
        measure(time, signal[:-1], FREQ, 3)
    with pytest.raises(MeasureError):
        measure(time, signal, -FREQ, 3)
    with pytest.raises(MeasureError):
        measure(time, signal, FREQ, 2.5)


# prbs7

def test_prbs7_sequence():
    bits = prbs7(2 * 127 + 7)
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1]
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))
    assert bits[127:254] == bits[:127]
    assert sum(bits[:127]) == 64

    text = "".join(map(str, bits[:127] * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_prbs7_seed():
    period = prbs7(127)
    shifted = prbs7(127, seed=0x01)
    assert shifted != period
    assert shifted in [period[k:] + period[:k] for k in range(127)]
    for seed in (0, 0x80, -1):
        with pytest.raises(MeasureError):
            prbs7(10, seed=seed)
    with pytest.raises(MeasureError):
        prbs7(0)


# eye margin

BIT_PERIOD = 100e-12
FIRST_CENTRE = 80e-12


def nrz(levels, stop):
    time = jittered_time(stop, 2e-12, seed=4)
    position = (time - FIRST_CENTRE) / BIT_PERIOD
    index = np.clip(np.floor(position).astype(int), 0, len(levels) - 2)
    fraction = np.clip(position - index, 0.0, 1.0)
    start = levels[index]
    return time, start + (levels[index + 1] - start) * (1 - np.cos(np.pi * fraction)) / 2


def prbs_levels(bits, swing=0.2):
    return np.where(np.array(bits) == 1, swing, -swing)


def test_eye_margin_weakest_bit():
    bits = prbs7(200)
    levels = prbs_levels(bits)
    one = next(k for k in range(40, 200) if bits[k] == 1)
    zero = next(k for k in range(70, 200) if bits[k] == 0)

    # weakest bit on a one, then on a zero
    for weak_one, weak_zero in ((0.05, -0.08), (0.08, -0.05)):
        levels[one], levels[zero] = weak_one, weak_zero
        time, signal = nrz(levels, 150e-10)
        assert eye_margin(time, signal, bits, FIRST_CENTRE, BIT_PERIOD, 10) == pytest.approx(0.05, abs=1e-3)
        assert eye_margin(time, -signal, bits, FIRST_CENTRE, BIT_PERIOD, 10) == pytest.approx(-0.2, abs=1e-3)


def test_eye_margin_skip_and_end():
    bits = prbs7(200)
    levels = prbs_levels(bits)
    assert bits[3] == 0
    levels[3] = -0.01
    time, signal = nrz(levels, 120e-10)
    assert eye_margin(time, signal, bits, FIRST_CENTRE, BIT_PERIOD, 10) == pytest.approx(0.2, abs=1e-3)
    assert eye_margin(time, signal, bits, FIRST_CENTRE, BIT_PERIOD, 0) == pytest.approx(0.01, abs=1e-3)

    # a record that covers fewer than 20 bits after the skip
    with pytest.raises(MeasureError, match="20"):
        eye_margin(time, signal, bits, FIRST_CENTRE, BIT_PERIOD, 105)


def test_eye_margin_rejects():
    bits = prbs7(200)
    time, signal = nrz(prbs_levels(bits), 150e-10)
    with pytest.raises(MeasureError, match="before the record"):
        eye_margin(time, signal, bits, -1e-9, BIT_PERIOD, 0)
    with pytest.raises(MeasureError):
        eye_margin(time, signal, bits[:-1] + [2], FIRST_CENTRE, BIT_PERIOD, 10)
    with pytest.raises(MeasureError):
        eye_margin(time, signal, bits, FIRST_CENTRE, 0.0, 10)
    with pytest.raises(MeasureError, match="not finite"):
        eye_margin(time, np.where(time > 5e-9, np.inf, signal), bits, FIRST_CENTRE, BIT_PERIOD, 10)


# settling time

TAU = 2e-9
STEP_TIME = 1e-9
SETTLED = STEP_TIME + TAU * math.log(50)


def decay(sign=1.0):
    time = jittered_time(20e-9, 10e-12, seed=5)
    return time, sign * 0.5 * np.exp(-np.clip(time - STEP_TIME, 0, None) / TAU)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_time_exponential(sign):
    time, signal = decay(sign)
    assert settling_time(time, signal, 0.01, STEP_TIME) == pytest.approx(SETTLED - STEP_TIME, rel=1e-3)
    assert settling_time(time, signal, 0.01, 3e-9) == pytest.approx(SETTLED - 3e-9, rel=1e-3)
    assert settling_time(time, signal, 0.01, 12e-9) == 0.0


def test_settling_time_rejects():
    time, signal = decay()
    with pytest.raises(MeasureError, match="end of the record"):
        settling_time(time, signal, 1e-6, STEP_TIME)
    with pytest.raises(MeasureError, match="before t_start"):
        settling_time(time, signal, 0.01, 25e-9)
    with pytest.raises(MeasureError, match="increasing"):
        settling_time(np.concatenate((time[:50], time[49:])), np.concatenate((signal[:50], signal[49:])), 0.01, 0.0)
    with pytest.raises(MeasureError):
        settling_time(time[:1], signal[:1], 0.01, 0.0)
    with pytest.raises(MeasureError):
        settling_time(time, signal, 0.0, STEP_TIME)


# settling inside a window

EDGES = (10e-6, 70e-6)
WINDOW_TAU = 5e-6
WINDOW_SETTLED = WINDOW_TAU * math.log(10)


def two_steps(first=0.3, second=-0.2, sign=1.0):
    # from first - 0.1*sign to first at the first edge, then towards second with twice the time constant
    time = jittered_time(130e-6, 50e-9, seed=6)
    time = np.append(time[time < 130e-6 - 1e-9], 130e-6)
    after_first = np.clip(time - EDGES[0], 0, None)
    after_second = np.clip(time - EDGES[1], 0, None)
    signal = np.where(time < EDGES[0], first - 0.1 * sign, first - 0.1 * sign * np.exp(-after_first / WINDOW_TAU))
    towards_second = second + (signal - second) * np.exp(-after_second / (2 * WINDOW_TAU))
    return time, np.where(time < EDGES[1], signal, towards_second)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_window_each_step(sign):
    time, signal = two_steps(sign=sign)
    assert settling_window(time, signal, 0.3, 0.01, *EDGES) == pytest.approx(WINDOW_SETTLED, rel=2e-3)

    # the second step starts 0.5 V away from its final value
    second = settling_window(time, signal, -0.2, 0.01, EDGES[1], 130e-6)
    assert second == pytest.approx(2 * WINDOW_TAU * math.log(50), rel=2e-3)

    # measured from a later start, the same crossing is nearer
    assert settling_window(time, signal, 0.3, 0.01, 15e-6, EDGES[1]) == pytest.approx(WINDOW_SETTLED - 5e-6, rel=5e-3)


def test_settling_window_last_exit():
    # a ring that leaves the band again after first entering it
    time = np.linspace(0, 40e-6, 8001)
    ring = 0.05 * np.exp(-time / 4e-6) * np.cos(2 * np.pi * time / 2e-6)
    settled = settling_window(time, 0.6 + ring, 0.6, 0.01, 0.0, 40e-6)
    assert 4e-6 * math.log(5) - 1e-6 < settled <= 4e-6 * math.log(5)
    assert np.all(np.abs(ring[time > settled + 1e-9]) <= 0.01)
    assert np.abs(ring[np.searchsorted(time, settled) - 1]) > 0.009


def test_settling_window_wrong_final():
    time, signal = two_steps()
    with pytest.raises(MeasureError, match="outside"):
        settling_window(time, signal, -0.3, 0.01, *EDGES)
    with pytest.raises(MeasureError, match="outside"):
        settling_window(time, signal, 0.3 + 0.011, 0.01, *EDGES)


def test_settling_window_not_settled():
    time, signal = two_steps()

    # 10 us after the first edge the signal is still 13.5 mV off
    with pytest.raises(MeasureError, match=r"-0.01353 from 0.3"):
        settling_window(time, signal, 0.3, 0.01, EDGES[0], 20e-6)


def test_settling_window_rejects():
    time, signal = two_steps()
    with pytest.raises(MeasureError, match="not inside the record"):
        settling_window(time, signal, 0.3, 0.01, EDGES[1], 140e-6)
    with pytest.raises(MeasureError, match="not inside the record"):
        settling_window(time + 1e-6, signal, 0.3, 0.01, 0.0, EDGES[0])
    with pytest.raises(MeasureError, match="not after its start"):
        settling_window(time, signal, 0.3, 0.01, EDGES[1], EDGES[0])
    with pytest.raises(MeasureError, match="not finite"):
        settling_window(time, np.where(time > 30e-6, np.nan, signal), 0.3, 0.01, *EDGES)
    with pytest.raises(MeasureError, match="samples"):
        settling_window(time, signal[:-1], 0.3, 0.01, *EDGES)
    with pytest.raises(MeasureError, match="numeric"):
        settling_window(time, ["0.3"] * (time.size - 1) + ["oops"], 0.3, 0.01, *EDGES)
    with pytest.raises(MeasureError, match="final"):
        settling_window(time, signal, math.nan, 0.01, *EDGES)
    with pytest.raises(MeasureError, match="tol"):
        settling_window(time, signal, 0.3, -0.01, *EDGES)


def test_settling_window_end_rounding():
    time, signal = two_steps()
    stop = time[-1] * (1 + 1e-15)
    assert settling_window(time, signal, -0.2, 0.01, EDGES[1], stop) == pytest.approx(
        2 * WINDOW_TAU * math.log(50), rel=2e-3
    )
