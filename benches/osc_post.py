#!/usr/bin/env python3
"""Figures of an osc bench (benches/osc1..3.sp) from the files its deck wrote (doc/design.md, osc1..3)."""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

TCLK0 = 4e-6                 # the deck's first clock rise (.param tclk0)
TCLK = 7.8125e-6
TREL = TCLK0 + 4 * TCLK      # reset released: the logic registers oscillator mode at the fifth rise
SETTLE = 0.5e-3              # the rows judge every period from 0.5 ms after reset
TARGET = 0.150               # peak_mv is the half-peak farthest from this
SAMPLE_AT = 7.70e-6          # after each clock rise: the end of phi2 (p2 falls ~7.82 us)
RELEASE_AT = 3.80e-6         # after the release: the end of the first phi1 (p1 falls ~3.9 us)
MIN_HALVES = 7               # four periods from 0.5 ms after reset hold at least 7 complete halves


def read_numbers(path, count):
    """`count` numbers from the first line of a small text file."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}") from None
    try:
        values = [float(w) for w in words[:count]]
    except ValueError as err:
        raise MeasureError(f"{path}: {err}") from None
    if len(values) != count:
        raise MeasureError(f"{path}: expected {count} numbers, found {len(words)} words")
    return values


def read_cpu(path):
    """CPU seconds of the ngspice run, as `--cpu` wrote them."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}") from None
    match = re.search(r"^cpu_seconds\s+([-+0-9.eE]+)\s*$", text, re.M)
    if not match:
        raise MeasureError(f"{path}: no cpu_seconds line")
    cpu = float(match.group(1))
    if not cpu > 0:
        raise MeasureError(f"{path}: {cpu} CPU seconds")
    return cpu


def ngspice_cpu(pid=None, hops=8):
    """User + system CPU seconds of the nearest ngspice process among this process's ancestors
    (the deck runs `shell python3 .../osc_post.py --cpu`: python under sh under ngspice)."""
    pid = os.getppid() if pid is None else pid
    for _ in range(hops):                      # bounded walk up the process tree
        try:
            with open(f"/proc/{pid}/stat") as handle:
                stat = handle.read()
        except OSError as err:
            raise MeasureError(f"cannot read the process table: {err}") from None
        comm = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if comm.startswith("ngspice"):
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
        if pid <= 1:
            break
    raise MeasureError("no ngspice process above this one")


def window_mean(times, values, t, half):
    """Time-weighted mean of values over [t - half, t + half] (trapezoids)."""
    lo, hi = t - half, t + half
    if lo < times[0] or hi > times[-1]:
        raise MeasureError("averaging window outside the simulated time")
    (a, b) = measure.sample_at(times, values, [lo, hi])
    pts = [(lo, a)] + [(tk, vk) for tk, vk in zip(times, values) if lo < tk < hi] + [(hi, b)]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(pts, pts[1:]))
    return area / (hi - lo)


def integral(times, values, t0, t1):
    """Integral of values from t0 to t1 (trapezoids, ends interpolated)."""
    (a, b) = measure.sample_at(times, values, [t0, t1])
    pts = [(t0, a)] + [(tk, vk) for tk, vk in zip(times, values) if t0 < tk < t1] + [(t1, b)]
    return sum((s1 - s0) * (v0 + v1) / 2 for (s0, v0), (s1, v1) in zip(pts, pts[1:]))


def half_cycles(ts, ss, start):
    """Complete half-cycles of the sampled signal from `start`: (t_begin, t_end, side, half-peak)
    with side +1 above the centre (0) and -1 below, the half-peak positive on either side."""
    edges = [(t, +1) for t in measure.crossings(ts, ss, 0.0, rising=True) if t >= start]
    edges += [(t, -1) for t in measure.crossings(ts, ss, 0.0, rising=False) if t >= start]
    edges.sort()
    out = []
    for (t0, side), (t1, nxt) in zip(edges, edges[1:]):
        if nxt == side:
            raise MeasureError(f"two {'rising' if side > 0 else 'falling'} crossings in a row at {t1:.6g} s")
        window = [side * v for t, v in zip(ts, ss) if t0 <= t <= t1]
        if not window:
            raise MeasureError(f"no sample in the half-cycle from {t0:.6g} s")
        out.append((t0, t1, side, max(window)))
    return out


def figures(times, v1, vag, vpre, x, sx, cn, cx, cpu, min_halves=MIN_HALVES):
    """Every figure of the bench, as a dict in the bench's units."""
    if not (cn > 0 and cx > 0):
        raise MeasureError(f"capacitors Cn = {cn}, Cx = {cx}")
    sig = [a - b for a, b in zip(v1, vag)]
    t_rel = TREL + RELEASE_AT       # end of the first phi1 after the release
    release = measure.sample_at(times, sig, [t_rel])[0]
    pre = measure.sample_at(times, [a - b for a, b in zip(vpre, vag)], [t_rel])[0]
    ts = [TCLK0 + k * TCLK + SAMPLE_AT for k in range(int((times[-1] - TCLK0) / TCLK) + 1)]
    ts = [t for t in ts if times[0] <= t <= times[-1]]
    if len(ts) < 2:
        raise MeasureError("fewer than two clocks simulated")
    ss = measure.sample_at(times, sig, ts)
    halves = half_cycles(ts, ss, TREL + SETTLE)
    if len(halves) < min_halves:
        raise MeasureError(f"{len(halves)} complete half-cycles from 0.5 ms after reset, "
                           f"fewer than {min_halves}: the run is too short or the oscillation died")
    flat = [h[3] for h in halves]
    if min(flat) <= 0:
        raise MeasureError("a half-peak is not on its side of vag")
    peak = max(flat, key=lambda p: abs(p - TARGET))
    drift = 0.0
    for side in (+1, -1):
        seq = [h[3] for h in halves if h[2] == side]
        for a, b in zip(seq, seq[1:]):
            drift = max(drift, abs(b - a) / a * 100)
    freq = (len(halves) - 1) / (2 * (halves[-1][0] - halves[0][0]))
    # the last whole period: rising crossing t0, falling crossing tf, next rising crossing t1
    last = [h for h in halves if h[2] > 0][-1]
    if last is halves[-1]:
        last = [h for h in halves if h[2] > 0][-2]
    t0, tf = last[0], last[1]
    t1 = halves[halves.index(last) + 1][1]
    y = [a - b for a, b in zip(x, sx)]
    ybar = [window_mean(times, y, t, TCLK / 2) for t in (t0, tf, t1)]
    q_top = cx * (ybar[1] - ybar[0])
    q_bot = cx * (ybar[1] - ybar[2])
    fclk = 1 / TCLK
    feed_top = cn * fclk * integral(times, sig, t0, tf)
    feed_bot = -cn * fclk * integral(times, sig, tf, t1)
    clocks = (times[-1] - times[0]) / TCLK
    return {
        "peak_mv": peak * 1e3, "peak_min_mv": min(flat) * 1e3, "peak_max_mv": max(flat) * 1e3,
        "n_halves": len(halves), "drift_pct": drift, "freq_hz": freq,
        "release_mv": release * 1e3, "vpre_mv": pre * 1e3,
        "q_clamp_top_fc": q_top * 1e15, "q_clamp_bot_fc": q_bot * 1e15,
        "q_clamp_fc": (q_top + q_bot) / 2 * 1e15, "q_feed_fc": (feed_top + feed_bot) / 2 * 1e15,
        "cpu_s_per_clock": cpu / clocks,
    }


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--cpu":
        with open(sys.argv[2], "w") as handle:
            handle.write(f"cpu_seconds {ngspice_cpu():.2f}\n")
        return 0
    folder = os.environ.get("SIGNOFF_DIR", ".")
    times, (v1, vag, vpre) = measure.read_table(os.path.join(folder, "osc.txt"), 3)
    times_x, (x, sx) = measure.read_table(os.path.join(folder, "osc_lim.txt"), 2)
    if len(times_x) != len(times) or times_x[-1] != times[-1]:
        raise MeasureError("osc.txt and osc_lim.txt do not share one time base")
    cn, cx = read_numbers(os.path.join(folder, "osc_caps.txt"), 2)
    cpu = read_cpu(os.path.join(folder, "osc_cpu.txt"))
    fig = figures(times, v1, vag, vpre, x, sx, cn, cx, cpu)
    formats = {"drift_pct": "{:.3f}", "freq_hz": "{:.1f}", "cpu_s_per_clock": "{:.3f}", "n_halves": "{:d}"}
    for name, value in fig.items():
        print(f"{name} = " + formats.get(name, "{:.2f}").format(value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as err:
        print(f"osc_post: {err}", file=sys.stderr)
        sys.exit(1)
