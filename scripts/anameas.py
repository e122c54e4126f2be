"""Measurements of the analyzer bench: the analyzer's own step a clock, the ramp's step, the budget,
and the order of CA's switch and the mux channel. Each fails (MeasureError) on input it cannot judge."""
import math

from measure import MeasureError


def slope(values):
    """Least-squares slope of equally spaced values, per sample."""
    n = len(values)
    if n < 3:
        raise MeasureError(f"a slope needs at least three samples, got {n}")
    if any(not math.isfinite(v) for v in values):
        raise MeasureError("a sample is not a number")
    xm = (n - 1) / 2
    ym = sum(values) / n
    sxx = sum((k - xm) ** 2 for k in range(n))
    return sum((k - xm) * (v - ym) for k, v in enumerate(values)) / sxx


def ramp_step(cin, ca, cbk, peak):
    """The ramp's step a clock on A.v1: the generator's v1 demodulated by its own sign, averaged over
    a period (2/pi of the peak), through Cin onto CA and the bank."""
    if min(cin, ca, cbk, peak) <= 0:
        raise MeasureError("capacitors and peak must be positive")
    return cin / (ca + cbk) * (2 / math.pi) * peak


def budget_pct(count):
    """The largest delta/r, in percent, that moves a typical count N by at most 5%: the step adds
    over the 128 + N clocks of integrate and ramp."""
    if count <= 0:
        raise MeasureError("the typical count must be positive")
    return 100 * 0.05 * count / (128 + count)


def count_shift_pct(delta, ramp, count):
    """How far, in percent of a typical count N, a constant step delta a clock moves it against the
    ramp's step r: the step adds over the 128 + N clocks of integrate and ramp, |delta/r| (128 + N) / N."""
    if count <= 0 or ramp <= 0:
        raise MeasureError("the typical count and the ramp step must be positive")
    return 100 * abs(delta / ramp) * (128 + count) / count


def falling_crossing(times, values, level, start, stop):
    """The first time in [start, stop] at which values fall through level (linear interpolation)."""
    for j in range(1, len(times)):
        if times[j] < start:
            continue
        if times[j - 1] > stop:
            break
        if values[j - 1] >= level > values[j]:
            t0, t1, v0, v1 = times[j - 1], times[j], values[j - 1], values[j]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasureError(f"no falling crossing of {level} between {start} and {stop}")


def lead_times(times, first, second, level, windows):
    """For each (start, stop) window, the time from `first`'s falling crossing of level to
    `second`'s (positive when first falls first)."""
    if not windows:
        raise MeasureError("no windows")
    return [falling_crossing(times, second, level, a, b) - falling_crossing(times, first, level, a, b)
            for a, b in windows]
