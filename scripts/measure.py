#!/usr/bin/env python3
"""Measurements of fumefilter's benches: sampled gain, oscillator peaks and drift, counts.

Every function fails (raises MeasureError) on input it cannot judge: too few samples, no
crossings, a garbled file. A measurement is never a silent zero.
"""
import math


class MeasureError(Exception):
    """The input does not allow the measurement."""


def read_table(path, columns):
    """Rows of numbers from an ngspice wrdata file (pairs of columns: x y x y ...).

    Returns the time column and one list per requested column, in order. Each of the `columns`
    y columns of wrdata comes with its own x column; all share the time base."""
    times, ys = [], [[] for _ in range(columns)]
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words:
                    continue
                if len(words) != 2 * columns:
                    raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {2 * columns}")
                try:
                    values = [float(w) for w in words]
                except ValueError as err:
                    raise MeasureError(f"{path}:{number}: {err}") from None
                times.append(values[0])
                for k in range(columns):
                    ys[k].append(values[2 * k + 1])
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}") from None
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return times, ys


def sample_at(times, values, instants):
    """Linear interpolation of values(times) at each instant; instants must lie inside times."""
    if not times or times[0] > instants[0] or times[-1] < instants[-1]:
        raise MeasureError("sample instants outside the simulated time")
    out, j = [], 0
    for t in instants:
        while times[j + 1] < t:
            j += 1
        t0, t1 = times[j], times[j + 1]
        w = 0.0 if t1 == t0 else (t - t0) / (t1 - t0)
        out.append(values[j] + w * (values[j + 1] - values[j]))
    return out


def tone(samples, per_period):
    """Amplitude of the component at one cycle per `per_period` samples, over whole periods.

    The samples must span a whole number of periods; a constant offset does not count."""
    n = len(samples)
    if n < per_period or n % per_period:
        raise MeasureError(f"{n} samples are not a whole number of {per_period}-sample periods")
    c = s = 0.0
    for k, y in enumerate(samples):
        c += y * math.cos(2 * math.pi * k / per_period)
        s += y * math.sin(2 * math.pi * k / per_period)
    return 2 * math.hypot(c, s) / n


def gain_db(tone_amplitude, dc_high, dc_low):
    """Gain at the tone's frequency relative to DC, both from outputs for equal input amplitudes:
    the tone's output amplitude against half the output difference of the +A and -A DC inputs."""
    half = (dc_high - dc_low) / 2
    if half <= 0 or tone_amplitude <= 0:
        raise MeasureError(f"no gain to compare: tone {tone_amplitude}, DC pair {dc_high}, {dc_low}")
    return 20 * math.log10(tone_amplitude / half)


def crossings(times, values, level, rising=True):
    """Times where values cross level upward (or downward), linearly interpolated."""
    out = []
    for k in range(1, len(values)):
        a, b = values[k - 1] - level, values[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(times[k - 1] + (times[k] - times[k - 1]) * a / (a - b))
    return out


def half_peaks(times, values, centre, start):
    """Per whole period from `start` (rising crossing of centre to the next): (top, bottom) in the
    signal's units, top = max - centre and bottom = centre - min, both positive for a sine."""
    edges = [t for t in crossings(times, values, centre) if t >= start]
    if len(edges) < 2:
        raise MeasureError("fewer than two rising crossings after the start: no whole period")
    periods = []
    for t0, t1 in zip(edges, edges[1:]):
        window = [v for t, v in zip(times, values) if t0 <= t <= t1]
        periods.append((max(window) - centre, centre - min(window)))
    return edges, periods


def oscillation(times, values, centre, start, target):
    """Oscillator figures from `start` on: the half-peak farthest from `target`, the largest change
    of a half-peak between consecutive periods in % of the earlier one, and the mean frequency."""
    edges, periods = half_peaks(times, values, centre, start)
    flat = [p for pair in periods for p in pair]
    peak = max(flat, key=lambda p: abs(p - target))
    if len(periods) < 2:
        raise MeasureError("fewer than two whole periods: no drift")
    drift = 0.0
    for (a_top, a_bot), (b_top, b_bot) in zip(periods, periods[1:]):
        for a, b in ((a_top, b_top), (a_bot, b_bot)):
            if a <= 0:
                raise MeasureError("a half-peak is not on its side of the centre")
            drift = max(drift, abs(b - a) / a * 100)
    freq = (len(edges) - 1) / (edges[-1] - edges[0])
    return peak, drift, freq


def excursion(values, centre):
    """Largest distance of any value from centre."""
    if not values:
        raise MeasureError("no values")
    return max(abs(v - centre) for v in values)


def bits_to_count(bits):
    """An 8-bit count from its bits, most significant first (as the logic shifts it out on sdo)."""
    if len(bits) != 8 or any(b not in (0, 1) for b in bits):
        raise MeasureError(f"not eight bits: {bits}")
    return sum(b << (7 - k) for k, b in enumerate(bits))


def logic_levels(values, vdd):
    """Logic values of sampled voltages; a level between 20% and 80% of vdd is no logic value."""
    bits = []
    for v in values:
        if v < 0.2 * vdd:
            bits.append(0)
        elif v > 0.8 * vdd:
            bits.append(1)
        else:
            raise MeasureError(f"{v:.3f} V is neither 0 nor 1 at vdd {vdd} V")
    return bits


def deviation_pct(count, typical):
    """Deviation of a count from its stored typical count, in %."""
    if typical <= 0:
        raise MeasureError(f"typical count {typical} is no count")
    return (count - typical) / typical * 100


def analysis_seconds(log):
    """The CPU seconds of an ngspice transient: 'Transient analysis time = X' as `rusage all`
    prints it (the operating point excluded); a log without the line, or with it twice, is an
    error (no run, or two runs)."""
    found = [line.split("=", 1)[1] for line in log.splitlines()
             if line.strip().startswith("Transient analysis time") and "=" in line]
    if len(found) != 1:
        raise MeasureError(f"expected one 'Transient analysis time' line in the log, found {len(found)}")
    try:
        value = float(found[0].split()[0])
    except (ValueError, IndexError) as err:
        raise MeasureError(f"unreadable analysis time: {found[0]!r}") from err
    if value < 0:
        raise MeasureError(f"negative analysis time {value}")
    return value


def settle_time(times, values, target, tol, start):
    """Time from `start` until values enter the band target ± tol for the rest of the record, the
    entry interpolated between samples; 0 where they are inside from `start` on. Returns (seconds,
    settled): a record that ends outside the band gives the time to its end and settled False,
    a lower bound, not a settle."""
    if tol <= 0:
        raise MeasureError(f"band {tol} is no band")
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("times and values differ in length, or fewer than two samples")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"start {start} outside the record {times[0]}..{times[-1]}")
    outside = [abs(v - target) > tol for v in values]
    if outside[-1]:
        return times[-1] - start, False
    last = max((k for k, out in enumerate(outside) if out), default=-1)
    if last < 0 or times[last + 1] <= start:
        return 0.0, True
    # the band's edge between sample `last` (outside) and the next (inside)
    a = abs(values[last] - target) - tol
    b = abs(values[last + 1] - target) - tol
    t = times[last] + (times[last + 1] - times[last]) * a / (a - b)
    return max(t - start, 0.0), True
