import math


class TrimError(ValueError):
    pass


def _ratio(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{name} must be a number, got {value!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise TrimError(f"{name} must be positive and finite, got {value}")
    return value


def pick_code(code_a, ratio_a, code_b, ratio_b, lo=0, hi=15):
    if not (math.isfinite(code_a) and math.isfinite(code_b)):
        raise TrimError(f"codes must be finite, got {code_a} and {code_b}")
    if code_a == code_b:
        raise TrimError(f"both ratios were measured at code {code_a}")
    if lo > hi:
        raise TrimError(f"code range {lo}..{hi} is empty")
    log_a = math.log(_ratio(ratio_a, "ratio_a"))
    log_b = math.log(_ratio(ratio_b, "ratio_b"))
    if log_a == log_b:
        raise TrimError(f"ratio is {ratio_a} at code {code_a} and {ratio_b} at code {code_b}, no slope")

    # symmetric form keeps the result identical when the two measurements are swapped
    crossing = (code_a * log_b - code_b * log_a) / (log_b - log_a)
    code = math.floor(crossing + 0.5)
    return int(min(max(code, lo), hi))


def choose_end_code(ratio_at_8, slope_sign):
    ratio = _ratio(ratio_at_8, "ratio_at_8")
    if slope_sign not in (1, -1):
        raise TrimError(f"slope_sign must be +1 or -1, got {slope_sign!r}")
    move_down = (ratio > 1) == (slope_sign > 0)
    return 0 if move_down else 15


def imbalance_pct(amplitude_p, amplitude_n):
    amplitude_p = _ratio(amplitude_p, "amplitude_p")
    amplitude_n = _ratio(amplitude_n, "amplitude_n")
    return 100.0 * abs(amplitude_p / amplitude_n - 1.0)
