import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def _integer(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise MeasureError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be positive and finite, got {value}")
    return value


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be finite, got {value}")
    return value


def _series(t, y, minimum=2):
    try:
        t = np.asarray(t, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("time and signal must be numeric arrays") from None
    if t.ndim != 1 or y.ndim != 1:
        raise MeasureError(f"time and signal must be one-dimensional, got shapes {t.shape} and {y.shape}")
    if t.size != y.size:
        raise MeasureError(f"time has {t.size} samples but the signal has {y.size}")
    if t.size < minimum:
        raise MeasureError(f"record has {t.size} samples, at least {minimum} are needed")
    if not np.all(np.isfinite(t)):
        raise MeasureError(f"time is not finite at sample {int(np.argmin(np.isfinite(t)))}")
    if not np.all(np.isfinite(y)):
        raise MeasureError(f"signal is not finite at t={t[int(np.argmin(np.isfinite(y)))]:.6g}")
    steps = np.diff(t)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise MeasureError(f"time is not strictly increasing at t={t[index + 1]:.6g} (sample {index + 1})")
    return t, y


def read_wrdata(path, names):
    path = Path(path)
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names) or "x" in names:
        raise MeasureError(f"vector names must be unique and must not be 'x': {names}")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    columns = _header(path, *lines[0], names)
    width = 2 * len(names)

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {width} for {len(names)} vectors")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric line {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argmin(np.all(np.isfinite(data), axis=1)))
        raise MeasureError(f"{path}: non-finite value in data row {row + 1}")

    # every vector repeats the scale, so a mismatch means misaligned columns
    scale = data[:, 0]
    for name in names:
        if not np.array_equal(data[:, columns[name] - 1], scale):
            raise MeasureError(f"{path}: scale column of {name} differs from the first")

    result = {"x": scale}
    for name in names:
        result[name] = data[:, columns[name]]
    return result


def _header(path, number, line, names):
    # decks write the header with 'set wr_vecnames': a scale name and a vector name per pair
    fields = line.split()
    if any(_is_number(field) for field in fields):
        raise MeasureError(f"{path}:{number}: no header of vector names (the deck needs 'set wr_vecnames')")
    if len(fields) % 2:
        raise MeasureError(f"{path}:{number}: header {line.strip()!r} does not pair a scale with each vector")
    scales, vectors = fields[0::2], fields[1::2]
    if len(set(scales)) != 1:
        raise MeasureError(f"{path}:{number}: header names more than one scale: {sorted(set(scales))}")
    if len(set(vectors)) != len(vectors):
        raise MeasureError(f"{path}:{number}: header repeats a vector: {vectors}")
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{path}:{number}: no column for {', '.join(missing)}; the header has {', '.join(vectors)}")
    extra = [vector for vector in vectors if vector not in names]
    if extra:
        raise MeasureError(f"{path}:{number}: unexpected column {', '.join(extra)}")
    return {vector: 2 * index + 1 for index, vector in enumerate(vectors)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _window(t, y, freq, periods, per_period, end=None):
    freq = _positive(freq, "freq")
    periods = _integer(periods, "periods", 1)
    t, y = _series(t, y)

    period = 1.0 / freq
    span = periods * period
    if end is None:
        end = t[-1]
    end = _finite(end, "end")
    if end > t[-1] + 1e-9 * period:
        raise MeasureError(f"window ends at {end:.6g}, after the record's end at {t[-1]:.6g}")
    end = min(end, t[-1])
    start = end - span
    if start < t[0] - 1e-9 * period:
        raise MeasureError(
            f"record covers {(end - t[0]) / period:.2f} periods of {freq:.6g} Hz before {end:.6g}, {periods} requested"
        )
    start = max(start, t[0])

    inside = int(np.count_nonzero((t >= start) & (t <= end)))
    if inside < per_period * periods:
        raise MeasureError(
            f"only {inside} samples in a window of {periods} periods, at least {per_period} a period are needed"
        )

    # resample no coarser than the record itself
    points = min(max(64, math.ceil(inside / periods)), 8192)
    count = points * periods
    grid = start + np.arange(count) * (span / count)
    return grid, np.interp(grid, t, y)


def _fit(grid, values, freq, harmonics, residual=False):
    phase = 2 * np.pi * freq * (grid - grid[0])
    columns = [np.ones_like(grid)]
    for harmonic in harmonics:
        columns.append(np.cos(harmonic * phase))
        columns.append(np.sin(harmonic * phase))
    matrix = np.column_stack(columns)
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    amplitudes = np.hypot(solution[1::2], solution[2::2])
    if not residual:
        return amplitudes
    return amplitudes, float(np.sqrt(np.mean((values - matrix @ solution) ** 2)))


def tone(t, y, freq, periods):
    grid, values = _window(t, y, freq, periods, 8)
    amplitude, residual = _fit(grid, values, freq, (1,), residual=True)
    amplitude = float(amplitude[0])

    # a dead node still fits some small amplitude; the tone must stand well above what is left
    if not amplitude > 3.0 * residual:
        raise MeasureError(f"no tone at {freq:.6g} Hz: amplitude {amplitude:.3g}, residual {residual:.3g} rms")
    return amplitude


def thd_pct(t, y, freq, periods, harmonics=(2, 3, 4, 5), end=None):
    harmonics = tuple(harmonics)
    if not harmonics:
        raise MeasureError("no harmonics given")
    for harmonic in harmonics:
        _integer(harmonic, "harmonic", 2)
    if len(set(harmonics)) != len(harmonics):
        raise MeasureError(f"harmonics repeat: {harmonics}")

    grid, values = _window(t, y, freq, periods, 4 * max(harmonics), end)
    amplitudes = _fit(grid, values, freq, (1,) + harmonics)
    fundamental = amplitudes[0]
    if not fundamental > 1e-9 * np.max(np.abs(values)):
        raise MeasureError(f"no tone at {freq:.6g} Hz in the window")
    return float(100.0 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental)


def settled_thd_pct(t, y, freq, periods, tolerance, harmonics=(2, 3, 4, 5)):
    t, y = _series(t, y)
    tolerance = _positive(tolerance, "tolerance")
    last = thd_pct(t, y, freq, periods, harmonics)
    before = thd_pct(t, y, freq, periods, harmonics, end=t[-1] - periods / freq)
    if abs(last - before) > tolerance * last:
        raise MeasureError(
            f"THD at {freq:.6g} Hz has not settled: {last:.4g} % over the last {periods} periods,"
            f" {before:.4g} % over the {periods} before"
        )
    return last


def prbs7(nbits, seed=0x7F):
    nbits = _integer(nbits, "nbits", 1)
    seed = _integer(seed, "seed", 1)
    if seed > 0x7F:
        raise MeasureError(f"seed must fit in 7 bits, got {seed:#x}")

    state = seed
    bits = []
    for _ in range(nbits):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return bits


def eye_margin(t, y, bits, t_first_centre, bit_period, skip):
    t, y = _series(t, y)
    bits = list(bits)
    for index, bit in enumerate(bits):
        if isinstance(bit, bool) or bit not in (0, 1):
            raise MeasureError(f"bit {index} is {bit!r}, expected 0 or 1")
    t_first_centre = _finite(t_first_centre, "t_first_centre")
    bit_period = _positive(bit_period, "bit_period")
    skip = _integer(skip, "skip", 0)

    indices = np.arange(skip, len(bits))
    centres = t_first_centre + indices * bit_period
    if indices.size and centres[0] < t[0]:
        raise MeasureError(f"first sampled bit centre {centres[0]:.6g} lies before the record start {t[0]:.6g}")
    keep = centres <= t[-1]
    if np.count_nonzero(keep) < 20:
        raise MeasureError(f"only {np.count_nonzero(keep)} bits fall inside the record, at least 20 are needed")

    signs = 2.0 * np.array(bits, dtype=float)[indices[keep]] - 1.0
    return float(np.min(signs * np.interp(centres[keep], t, y)))


def settling_time(t, y, tol, t_start):
    t, y = _series(t, y)
    tol = _positive(tol, "tol")
    t_start = _finite(t_start, "t_start")
    if t_start > t[-1]:
        raise MeasureError(f"record ends at {t[-1]:.6g}, before t_start={t_start:.6g}")
    if t_start < t[0]:
        raise MeasureError(f"record starts at {t[0]:.6g}, after t_start={t_start:.6g}")

    after = t > t_start
    times = np.concatenate(([t_start], t[after]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[after]))
    outside = np.abs(values) > tol
    if outside[-1]:
        raise MeasureError(f"signal is {values[-1]:.6g} at the end of the record, outside +/-{tol:.6g}")
    if not np.any(outside):
        return 0.0

    # crossing into the band after the last sample outside it
    last = int(np.flatnonzero(outside)[-1])
    level = math.copysign(tol, values[last])
    fraction = (level - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t_start)


def settling_window(t, y, final, tol, start, stop):
    t, y = _series(t, y)
    final = _finite(final, "final")
    tol = _positive(tol, "tol")
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if not stop > start:
        raise MeasureError(f"window ends at {stop:.6g}, not after its start at {start:.6g}")

    # the window's end may lie a rounding error past the record's last sample
    slack = 1e-9 * (stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} is not inside the record, {t[0]:.6g} to {t[-1]:.6g}")
    start, stop = max(start, t[0]), min(stop, t[-1])

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)])) - final
    if abs(values[-1]) > tol:
        raise MeasureError(
            f"signal is {values[-1]:+.4g} from {final:.6g} at the window's end {stop:.6g}, outside +/-{tol:.4g}"
        )
    return settling_time(times, values, tol, start)
