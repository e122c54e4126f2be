#!/usr/bin/env python3
"""Oscillator mode of fumefilter's biquads: amplitude and envelope from the limiter's I-V.

In oscillator mode a biquad is its two-integrator loop with the damping CQ off and the negative
resistor Cn (phases swapped) on, so per clock, with u = v - vag:

    u1[n] = (1 + n - d1) u1[n-1] - a u2[n-1] - q[n] / CA      n = Cn/CA, a = C12/CA
    u2[n] = (1 - d2) u2[n-1] + b u1[n]                          b = C21/CB

d1 = (Cin + C12 + CQ + Cn) / (A0 CA) and d2 = C21 / (A0 CB) are the losses of finite OTA gain A0
(the parked Cin and CQ still switch their right plates between vcm and s1). q[n] is the charge the
limiter passes from v1 through Cx into s1 in clock n. Its two clamps are weak-inversion MOS between
v1 and the floating node x, so (bulk-referenced, source and drain symmetric)

    i(u1, ux) = Ip [e^((u1 - V)/Up) - e^((ux - V)/Up)] - In [e^(-(u1 + V)/Un) - e^(-(ux + V)/Un)]

with V = vpre - vag, and Ip, In, Up, Un measured by benches/limiter_iv.sp (one clamp pair at the
replica's gate bias, x at vag). Cx carries no DC, so x settles where the two clamps' charges match.

Steady state (describing function): the clamp current's fundamental I1(A) equals the net feed
(Cn - (d1 + d2) CA) fclk A. Around it the envelope relaxes with

    tau = 2 / (fclk (n - d1 - d2) kappa),     kappa = d ln(I1/A) / d ln A,

and the charge fed per half period is Q = Cn A (fclk/f0) / pi. The reset precharges u1 to V (less the
few mV lost at the release), so the drift from 0.5 ms follows from that start against A and from tau;
a clock-by-clock run of the equations above gives it.

Run it to print, per biquad and corner, the predicted amplitude, tau, drift, frequency and charges;
`--iv CORNER=FILE` reads a limiter_iv.txt written by the bench instead of the figures below, and
`--ratio` prints the replica ratio that would put the amplitude on V at tt.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import capdesign  # noqa: E402

FCLK = capdesign.FCLK
F0 = capdesign.FC
CN = 2.30e-15       # negative resistor, all three biquads: the smallest cap_cmim with w = 1.2 um and
                    # l >= 1.14 um is 2.24 fF (R14); one Cn lets one replica serve all three limiters
CX_PER_CN = 200     # Cx >= 200 Cn: x moves < 0.2 A per half period (R12)
REPLICA_M = 160     # replica fingers per clamp finger (spice/bias.spice): clamp current = I0 / m

# Corners of signoff/fumefilter.limits.toml: cap scale of the cap corner (all MIMs together) and the
# OTA's DC gain at vag (notes/ota-gain.md: 63.8-64.5 dB at the three corners).
CORNERS = {
    "tt": {"cap": 1.0, "a0_db": 63.8},
    "slow_cold": {"cap": 1.1, "a0_db": 63.8},
    "fast_hot": {"cap": 0.9, "a0_db": 63.8},
}

# benches/limiter_iv.sp with the replica of spice/bias.spice (m = 160, I0 from 8 stacked units, the
# NMOS replica's drain held up by a follower):
# V = vpre - vag, the pair's current at u1 = +V (top) and -V (bottom) with x at vag, and the slope
# (mV per e-fold) over the 30 mV inside each. Runs of 2026-12-23 04:34 UTC (build/h_osc/iv_<corner>).
MEASURED = {
    "tt": {"V": 0.14398, "Ip": 71.71e-12, "In": 65.71e-12, "Up": 0.02633, "Un": 0.02662},
    "slow_cold": {"V": 0.12771, "Ip": 66.13e-12, "In": 56.18e-12, "Up": 0.02388, "Un": 0.02428},
    "fast_hot": {"V": 0.16047, "Ip": 78.05e-12, "In": 80.39e-12, "Up": 0.03005, "Un": 0.03050},
}
MEASURED_M = 160    # the replica ratio those figures were taken with
# v1 leaves the reset a little below vpre (switch charge and the first clock's clamp current):
# 0.4 and 1.1 mV in BQ3 at tt through the real clock generator and switch drivers (osc3, signoff sim
# 2026-12-23 04:12 UTC, build/h_osc/sim3; a scratch copy without KLU, build/h_osc/fixA). The
# clock-by-clock run starts there.
RELEASE_LOSS = 0.001


class DesignError(Exception):
    """The input does not allow a prediction."""


def biquad(name, cn=CN, cap_scale=1.0):
    """Capacitors of one biquad in oscillator mode (farads), from capdesign, scaled by the cap corner."""
    caps = capdesign.capacitors(name)
    caps["cn"] = cn
    caps["cx"] = CX_PER_CN * cn
    for key, value in caps.items():
        if not value > 0:
            raise DesignError(f"{name}: capacitor {key} = {value}")
        caps[key] = value * cap_scale
    return caps


def check_iv(iv):
    for key in ("V", "Ip", "In", "Up", "Un"):
        value = iv.get(key)
        if value is None or not math.isfinite(value) or value <= 0:
            raise DesignError(f"limiter I-V: {key} = {value}")
    if not 0.005 < iv["Up"] < 0.1 or not 0.005 < iv["Un"] < 0.1:
        raise DesignError(f"limiter I-V: slopes {iv['Up']}, {iv['Un']} V are no weak-inversion slopes")
    return iv


def clamp_current(iv, u1, ux=0.0, scale=1.0):
    """Current from v1 into x through the clamp pair (A); scale multiplies both clamps."""
    v = iv["V"]
    top = iv["Ip"] * (math.exp((u1 - v) / iv["Up"]) - math.exp((ux - v) / iv["Up"]))
    bot = iv["In"] * (math.exp(-(u1 + v) / iv["Un"]) - math.exp(-(ux + v) / iv["Un"]))
    return scale * (top - bot)


def fundamental(iv, amp, scale=1.0, points=720):
    """First Fourier coefficient (in phase with u1 = amp sin) of the clamp current, x at vag."""
    total = 0.0
    for k in range(points):
        th = 2 * math.pi * (k + 0.5) / points
        total += clamp_current(iv, amp * math.sin(th), 0.0, scale) * math.sin(th)
    return 2 * total / points


def half_charge(iv, amp, f0, scale=1.0, points=720):
    """Charge the top clamp returns over the positive half period of u1 = amp sin(2 pi f0 t)."""
    total = 0.0
    for k in range(points):
        th = math.pi * (k + 0.5) / points
        total += clamp_current(iv, amp * math.sin(th), 0.0, scale)
    return total * (0.5 / f0) / points


def losses(caps, a0):
    """Per-clock damping of integrators 1 and 2 by the OTAs' finite gain."""
    d1 = (caps["cin"] + caps["c12"] + caps["cq"] + caps["cn"]) / (a0 * caps["ca"])
    d2 = caps["c21"] / (a0 * caps["cb"])
    return d1, d2


def amplitude(iv, caps, a0, scale=1.0):
    """Steady amplitude (V) where the clamps' fundamental meets the net negative conductance."""
    d1, d2 = losses(caps, a0)
    gnet = (caps["cn"] - (d1 + d2) * caps["ca"]) * FCLK
    if gnet <= 0:
        raise DesignError("the negative resistor does not beat the losses: no oscillation")
    lo, hi = 1e-3, 0.5
    if fundamental(iv, hi, scale) / hi < gnet:
        raise DesignError("the clamps cannot hold the amplitude within 500 mV")
    for _ in range(60):                       # bisection, bounded by count
        mid = 0.5 * (lo + hi)
        if fundamental(iv, mid, scale) / mid < gnet:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi), gnet


def envelope_tau(iv, caps, a0, amp, scale=1.0):
    d1, d2 = losses(caps, a0)
    n = caps["cn"] / caps["ca"]
    h = 0.01
    g = [fundamental(iv, amp * f, scale) / (amp * f) for f in (1 - h, 1 + h)]
    kappa = (math.log(g[1]) - math.log(g[0])) / (math.log(1 + h) - math.log(1 - h))
    return 2 / (FCLK * (n - d1 - d2) * kappa), kappa


def simulate(iv, caps, a0, u1_start, clocks, scale=1.0):
    """Clock-by-clock run of the oscillator equations from the precharge (u1 = u1_start, u2 = 0,
    x at vag). The clamp charge of a clock is integrated in 8 steps with x moving. Returns the
    sampled u1, ux and the clamp charge of each clock."""
    a = caps["c12"] / caps["ca"]
    b = caps["c21"] / caps["cb"]
    n = caps["cn"] / caps["ca"]
    d1, d2 = losses(caps, a0)
    tclk = 1 / FCLK
    u1, u2, ux = u1_start, 0.0, 0.0
    trace, xs, qs = [], [], []
    for _ in range(clocks):
        u1 = (1 + n - d1) * u1 - a * u2
        q = 0.0
        for _ in range(8):
            dq = clamp_current(iv, u1, ux, scale) * tclk / 8
            q += dq
            ux += dq / caps["cx"]
            u1 -= dq / caps["ca"]
        u2 = (1 - d2) * u2 + b * u1
        trace.append(u1)
        xs.append(ux)
        qs.append(q)
    return trace, xs, qs


def periods(trace, start_clock):
    """(top, bottom) half-peaks of each whole period (rising zero crossing to the next) from start."""
    edges = [k for k in range(max(start_clock, 1), len(trace)) if trace[k - 1] < 0 <= trace[k]]
    if len(edges) < 3:
        raise DesignError("fewer than two whole periods: the oscillation died or never started")
    out = []
    for k0, k1 in zip(edges, edges[1:]):
        window = trace[k0:k1]
        out.append((max(window), -min(window)))
    return edges, out


def predict(name, corner, iv, scale=1.0, clocks=768):
    c = CORNERS[corner]
    caps = biquad(name, CN, c["cap"])
    a0 = 10 ** (c["a0_db"] / 20)
    amp, gnet = amplitude(iv, caps, a0, scale)
    tau, kappa = envelope_tau(iv, caps, a0, amp, scale)
    n = caps["cn"] / caps["ca"]
    trace, xs, qs = simulate(iv, caps, a0, iv["V"] - RELEASE_LOSS, clocks, scale)
    start = int(round(0.5e-3 * FCLK))
    edges, halves = periods(trace, start)
    drift = 0.0
    for (at, ab), (bt, bb) in zip(halves, halves[1:]):
        drift = max(drift, abs(bt - at) / at * 100, abs(bb - ab) / ab * 100)
    flat = [p for pair in halves for p in pair]
    freq = FCLK * (len(edges) - 1) / (edges[-1] - edges[0])
    k0, k1 = edges[-2], edges[-1]
    q_clamp = sum(q for q in qs[k0:k1] if q > 0)
    return {
        "amp": amp, "tau": tau, "kappa": kappa, "qnet": -2 * math.pi * F0 / (FCLK * n),
        "peak_lo": min(flat), "peak_hi": max(flat), "drift": drift, "freq": freq,
        "q_feed": caps["cn"] * amp * (FCLK / F0) / math.pi,
        "q_clamp_df": half_charge(iv, amp, F0, scale), "q_clamp_sim": q_clamp,
        "x_shift": sum(xs[k0:k1]) / (k1 - k0), "x_swing": max(xs[k0:k1]) - min(xs[k0:k1]),
        "cx": caps["cx"], "gnet": gnet,
    }


def read_iv(path):
    """V, Ip, In, Up, Un from a limiter_iv.txt (wrdata: sweep u1, current from v1 into x) and the
    bench's V (vlim) given as PATH:V in volts."""
    if ":" not in path:
        raise DesignError(f"{path}: give the bench's vlim as FILE:VOLTS")
    fname, vtext = path.rsplit(":", 1)
    try:
        v = float(vtext)
    except ValueError:
        raise DesignError(f"{path}: vlim {vtext!r} is no number") from None
    us, cur = [], []
    try:
        with open(fname) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words:
                    continue
                if len(words) != 2:
                    raise DesignError(f"{fname}:{number}: {len(words)} columns, expected 2")
                try:
                    us.append(float(words[0]))
                    cur.append(float(words[1]))
                except ValueError as err:
                    raise DesignError(f"{fname}:{number}: {err}") from None
    except OSError as err:
        raise DesignError(f"cannot read {fname}: {err}") from None
    if len(us) < 10 or any(b <= a for a, b in zip(us, us[1:])):
        raise DesignError(f"{fname}: not a rising sweep of at least 10 points")

    def at(u):
        if not us[0] <= u <= us[-1]:
            raise DesignError(f"{fname}: {u} V outside the sweep")
        k = next(j for j in range(1, len(us)) if us[j] >= u)
        w = (u - us[k - 1]) / (us[k] - us[k - 1])
        return cur[k - 1] + w * (cur[k] - cur[k - 1])

    ip, ip30, ineg, ineg30 = at(v), at(v - 0.03), -at(-v), -at(-v + 0.03)
    if min(ip, ip30, ineg, ineg30) <= 0:
        raise DesignError(f"{fname}: the clamps do not conduct outward at +-{v} V")
    return check_iv({"V": v, "Ip": ip, "In": ineg, "Up": 0.03 / math.log(ip / ip30),
                     "Un": 0.03 / math.log(ineg / ineg30)})


def ratio_for_target(iv, name="bq3", corner="tt"):
    """Replica ratio m that puts the amplitude on V at this corner, given figures taken at MEASURED_M."""
    c = CORNERS[corner]
    caps = biquad(name, CN, c["cap"])
    a0 = 10 ** (c["a0_db"] / 20)
    lo, hi = 1e-3, 1e3
    for _ in range(80):                       # bisection on the clamp scale, bounded by count
        mid = math.sqrt(lo * hi)
        amp, _ = amplitude(iv, caps, a0, mid)
        if amp > iv["V"]:
            lo = mid
        else:
            hi = mid
    return MEASURED_M / mid


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--iv", action="append", default=[],
                        help="CORNER=FILE:VLIM, a limiter_iv.txt of that corner and its vlim in V")
    parser.add_argument("--ratio", action="store_true", help="print the replica ratio for A = V at tt")
    parser.add_argument("--scale", type=float, default=None,
                        help="clamp strength relative to the I-V given (default MEASURED_M / REPLICA_M)")
    args = parser.parse_args(argv)
    ivs = {k: check_iv(dict(v)) for k, v in MEASURED.items()}
    for item in args.iv:
        if "=" not in item:
            raise DesignError(f"--iv {item}: expected CORNER=FILE:VLIM")
        corner, path = item.split("=", 1)
        if corner not in CORNERS:
            raise DesignError(f"--iv: unknown corner {corner}")
        ivs[corner] = read_iv(path)
    scale = MEASURED_M / REPLICA_M if args.scale is None else args.scale
    if not scale > 0:
        raise DesignError(f"clamp scale {scale}")
    if args.ratio:
        print(f"replica ratio for A = V at tt (bq3): m = {ratio_for_target(ivs['tt']):.1f}")
    print(f"Cn = {CN * 1e15:.2f} fF, Cx = {CX_PER_CN * CN * 1e15:.0f} fF in every biquad; "
          f"clamp strength x{scale:.4f} of the measured I-V")
    print("biquad corner     V_mV  A_mV  Qnet  tau_ms kappa drift_% freq_Hz  q_feed_fC q_clamp_fC"
          "  x_mV x_swing_mV")
    for name in ("bq1", "bq2", "bq3"):
        for corner in CORNERS:
            iv = ivs[corner]
            p = predict(name, corner, iv, scale)
            print(f"{name:6s} {corner:9s} {iv['V'] * 1e3:6.1f} {p['amp'] * 1e3:5.1f} {p['qnet']:5.1f}"
                  f" {p['tau'] * 1e3:6.2f} {p['kappa']:5.2f} {p['drift']:7.2f} {p['freq']:7.1f}"
                  f"  {p['q_feed'] * 1e15:9.2f} {p['q_clamp_df'] * 1e15:10.2f}"
                  f" {p['x_shift'] * 1e3:5.1f} {p['x_swing'] * 1e3:10.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DesignError as err:
        print(f"oscdesign: {err}", file=sys.stderr)
        sys.exit(1)
