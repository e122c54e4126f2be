#!/usr/bin/env python3
"""Typical counts of the three test phases: the charge equations, clock by clock, over the whole sequence.

Each clock n (phi1, then phi2) of one test phase, voltages against vag (doc/design.md, Counts):

  G (oscillator):  v1[n] = v1[n-1] - a' v2[n-1],  v2[n] = v2[n-1] + b v1[n],  from (A_g, 0) at its
                   release; a' puts the loop's period at the osc bench's frequency and A_g is the osc
                   bench's peak (the limiter holds the amplitude: it is not modelled further).
  T (filter mode): (1 + d + e1) v1[n] = (1 + g) v1[n-1] - a v2[n-1] + c u[n-1],   u = G.v2
                   (1 + g + e2) v2[n] = (1 + g) v2[n-1] + b v1[n]
                   from rest at the release; g = 1/A0 and e = (caps on the summing node / the
                   integrating cap) / A0 carry the OTAs' finite gain A0.
  A (analyzer, CDS while run = 1): for each input plate i (the ramp's share Cr and the rest Cx of
                   the sampling cap), y[n] = (y[n-1] + sum_i C_i (P_i,phi2[n-1] - P_i,phi1[n]) / C_At
                   + delta) / (1 + e_A), where P is the plate's level in each phase (the input in its
                   sampling phase, dpol choosing phi2 or phi1, vag otherwise), so that a sign change
                   costs the clock at which it lands; delta is the analyzer's own step a clock (its
                   bench); while A holds (run = 0) it moves by its held drift only.
  Comparator:      thr[n] = y[n] > 0 (A.v1 after phi1, against the level that the trip found);
                   s[n] = G.v1[n] > 0 (decided after phi2).
  Controller:      rtl/bist_ctrl.sv's steps, read at the end of clock n with thr[n] and sgn = s[n-1]
                   (one clock late), a sign change after two equal readings; its outputs act at n+1.

The count is the ramp's clocks up to and including the one at which thr reads 1.  The start-up's
share compares the integrated response with T from rest against T in steady state (the same G run
from 40 periods earlier); the slope is d(count)/count per d(response)/response, from +/-5 %.

Run it to print each phase's count at each corner, the start-up's share, delta's share and the
slope, and to choose the settle length S of each phase; `--write` writes rtl/bist_bands.svh
(generated: the counts at tt and the settle lengths).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import capdesign  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
BANDS = os.path.join(ROOT, "rtl", "bist_bands.svh")
NAMES = {1: "bq1", 2: "bq2", 3: "bq3"}
PHASES = {1: (1, 2, 3), 2: (2, 3, 1), 3: (3, 1, 2)}    # phase: (G, T, A) biquad numbers
CORNERS = ("tt", "slow_cold", "fast_hot")

# Figures of the transistor benches that the equations take, per corner (CI run of commit b6ffaa2,
# 2026-12-24 02:30-03:38 UTC: osc1..3 peak_mv and freq_hz, analyzer bqk_delta_mv_per_clock and
# bqk_hold_mv_per_clock; benches/ota_ac.sp dc_gain_db, run 2026-12-24 04:55 UTC). Keyed by biquad.
FIGURES = {
    "tt": {"peak_mv": {1: 140.31, 2: 140.11, 3: 141.08}, "freq_hz": {1: 1015.5, 2: 1006.7, 3: 1002.7},
           "delta_mv": {1: -0.0395, 2: -0.0559, 3: -0.0361}, "hold_mv": {1: -0.0062, 2: -0.0045, 3: -0.0048},
           "a0_db": 64.41},
    "slow_cold": {"peak_mv": {1: 127.05, 2: 126.90, 3: 127.68}, "freq_hz": {1: 1013.0, 2: 1004.2, 3: 1000.5},
                  "delta_mv": {1: 0.0187, 2: 0.0331, 3: 0.0330}, "hold_mv": {1: -0.0115, 2: -0.0055, 3: -0.0081},
                  "a0_db": 64.51},
    "fast_hot": {"peak_mv": {1: 155.80, 2: 155.74, 3: 156.54}, "freq_hz": {1: 1016.6, 2: 1007.9, 3: 1004.1},
                 "delta_mv": {1: -0.1106, 2: -0.1728, 3: -0.1309}, "hold_mv": {1: -0.0499, 2: -0.0760, 3: -0.0695},
                 "a0_db": 63.83},
}

# rtl/bist_ctrl.sv's step lengths and bounds (clocks).
RESET_CLKS, TRIP_ZEROS, TRIP_EXTRA = 4, 2, 4
TRIP_AWAY_MAX, TRIP_TOWARD_MAX, SETTLE_WAIT_MAX = 64, 256, 256
PER_MIN, PER_MAX, CNT_MAX = 115, 141, 255
START_MAX_S = 3          # settle lengths tried
BUDGET_STARTUP_PCT = 2.0
BUDGET_SPREAD_PCT = 5.0
TARGET = 96              # where sum |sin| is steepest, the stalls at 64 and 128 farthest
CMIN = 2.3e-15           # the smallest cap_cmim that the biquads use (Cn)


class CountError(Exception):
    pass


def figures(corner):
    if corner not in FIGURES:
        raise CountError(f"no bench figures for corner {corner!r}")
    return FIGURES[corner]


def summing_caps(name):
    """(caps on summing node 1 besides CA, the same for node 2 besides CB, C_in) in farads."""
    c = capdesign.capacitors(name)
    return c["cin"] + c["c12"] + c["cq"] + c["cn"], c["c21"], c["cin"]


class Generator:
    """G in oscillator mode from its release: lossless at the measured period, the measured peak."""

    def __init__(self, name, peak, freq, fclk=capdesign.FCLK):
        k = capdesign.coefficients(capdesign.QS[name], capdesign.RHO[name])
        self.b = k["b"]
        theta = 2 * math.pi * freq / fclk
        self.a = 2 * (1 - math.cos(theta)) / self.b
        self.v1, self.v2 = peak, 0.0

    def step(self):
        self.v1 = self.v1 - self.a * self.v2
        self.v2 = self.v2 + self.b * self.v1

    def back(self):
        """The inverse of step: the state one clock earlier."""
        v2 = self.v2 - self.b * self.v1
        self.v1, self.v2 = self.v1 + self.a * v2, v2


class Biquad:
    """T in filter mode, from rest, with the OTAs' finite gain a0."""

    def __init__(self, name, a0):
        k = capdesign.coefficients(capdesign.QS[name], capdesign.RHO[name])
        c = capdesign.capacitors(name)
        s1, s2, _ = summing_caps(name)
        self.k = k
        self.g = 1 / a0
        self.e1 = s1 / c["ca"] / a0
        self.e2 = s2 / c["cb"] / a0
        self.v1 = self.v2 = 0.0

    def step(self, u_prev):
        k = self.k
        v1 = ((1 + self.g) * self.v1 - k["a"] * self.v2 + k["c"] * u_prev) / (1 + k["d"] + self.g + self.e1)
        self.v2 = ((1 + self.g) * self.v2 + k["b"] * v1) / (1 + self.g + self.e2)
        self.v1 = v1


def plates(run, aux, dpol, phase_is_1, t_v2, g_v1):
    """Levels of the two input plates (ramp share, rest) of A in one phase of a clock."""
    if not run:
        return 0.0, 0.0
    sampling = (dpol == 0) if phase_is_1 else (dpol == 1)
    if not sampling:
        return 0.0, 0.0
    if aux:
        return g_v1, 0.0
    return t_v2, t_v2


class Controller:
    """rtl/bist_ctrl.sv's steps for one phase from the start (the clock after which it reads start)."""

    def __init__(self, settle):
        self.step_q = "RESET"
        self.sc = 0
        self.zc = 0
        self.np = 0
        self.armed = False
        self.cnt = 0
        self.sgn_q = 1
        self.dsign = 1
        self.settle = settle
        self.count = None
        self.failed = None
        self.per_start = None
        self.integrate_clock = None

    def outputs(self):
        """(run, aux, dpol, g_running) for the next clock, from the registered step."""
        s = self.step_q
        if s == "RESET" or s == "IDLE":
            return 0, 0, 0, s != "RESET"
        if s == "TRIP_AWAY":
            return 1, 1, 1 - self.dsign, True
        if s == "TRIP_TOWARD":
            return 1, 1, self.dsign, True
        if s == "SETTLE":
            return 0, 0, 0, True
        if s == "INTEGRATE":
            return 1, 0, self.dsign, True
        return 1, 1, self.dsign, True

    def clock(self, thr, sgn, n):
        """The controller's update at the end of clock n (thr from this clock, sgn from the last)."""
        dsign = sgn if sgn == self.sgn_q else self.dsign
        rise = dsign and not self.dsign
        sc_inc = self.sc + 1
        per_ok = PER_MIN <= sc_inc <= PER_MAX
        per_long = sc_inc > PER_MAX
        step, sc = self.step_q, sc_inc
        fail = None
        if step == "RESET":
            if sc_inc == RESET_CLKS:
                step, sc, self.zc = "TRIP_AWAY", 0, 0
        elif step == "TRIP_AWAY":
            self.zc = (0 if thr else self.zc + 1) if self.zc < TRIP_ZEROS else self.zc + 1
            if self.zc == TRIP_ZEROS + TRIP_EXTRA:
                step, sc = "TRIP_TOWARD", 0
            elif sc_inc == TRIP_AWAY_MAX:
                fail = "trip away bound"
        elif step == "TRIP_TOWARD":
            if thr:
                step, sc, self.armed, self.np = "SETTLE", 0, False, 0
            elif sc_inc == TRIP_TOWARD_MAX:
                fail = "trip toward bound"
        elif step == "SETTLE":
            if not self.armed:
                if rise:
                    self.armed, sc = True, 0
                    if self.settle == 0:
                        step = "INTEGRATE"
                elif sc_inc == SETTLE_WAIT_MAX:
                    fail = "settle wait bound"
            elif (rise and not per_ok) or (not rise and per_long):
                fail = f"period {sc_inc} in settle"
            elif rise:
                sc = 0
                self.np += 1
                if self.np == self.settle:
                    step = "INTEGRATE"
        elif step == "INTEGRATE":
            if (rise and not per_ok) or (not rise and per_long):
                fail = f"period {sc_inc} in integrate"
            elif rise:
                step, sc, self.cnt = "RAMP", 0, 0
        elif step == "RAMP":
            self.cnt = min(self.cnt + 1, CNT_MAX)
            if thr or self.cnt == CNT_MAX:
                step = "IDLE"
                self.count = self.cnt
        if step == "INTEGRATE" and self.step_q != "INTEGRATE":
            self.integrate_clock = n + 1
        if fail:
            step, self.count, self.failed = "IDLE", 0, fail
        self.step_q, self.sc = step, sc
        self.sgn_q, self.dsign = sgn, dsign


def run_phase(phase, corner="tt", settle=0, ramp_share=None, response=1.0, fig=None, a_start=-0.5e-3,
              delta_on=True):
    """One test phase, clock by clock from the start. Returns a dict: count; count_frac (the ramp's
    crossing interpolated within its last clock); failed (None or the bound that ended the phase);
    startup_pct; trip_residual_mv (A above its trip level as it starts to hold); a_start_mv (A at the
    start of integrate against its level at the start of the hold: the held drift); integrate_clock and
    done_clock (clocks from the start); ramp_mv (the ramp's mean step a clock, 2/pi of G's peak
    through the ramp's share)."""
    fig = fig or figures(corner)
    gk, tk, ak = PHASES[phase]
    gname, tname, aname = NAMES[gk], NAMES[tk], NAMES[ak]
    share = (ramp_share or capdesign.RAMP_SHARE)[aname]
    a0 = 10 ** (fig["a0_db"] / 20)
    peak = fig["peak_mv"][gk] * 1e-3
    gen = Generator(gname, peak, fig["freq_hz"][gk])
    dut, dut_ss = Biquad(tname, a0), Biquad(tname, a0)
    # the steady-state reference: the same G from 40 periods earlier drives a second T from rest
    ref = Generator(gname, peak, fig["freq_hz"][gk])
    back = int(round(40 * capdesign.FCLK / fig["freq_hz"][gk]))
    for _ in range(back):
        ref.back()
    for _ in range(back):
        v2_prev = ref.v2
        ref.step()
        dut_ss.step(v2_prev)
    ca = capdesign.capacitors(aname)
    cat = ca["ca"] + ca["cbk"]
    c_r, c_x = share * ca["cin"], (1 - share) * ca["cin"]
    e_a = summing_caps(aname)[0] / cat / a0
    delta = fig["delta_mv"][ak] * 1e-3 if delta_on else 0.0
    hold = fig["hold_mv"][ak] * 1e-3 if delta_on else 0.0

    ctl = Controller(settle)
    y = a_start
    last = {"run": 0, "p2": (0.0, 0.0), "p2ss": (0.0, 0.0)}
    s_prev = 1                       # G sits at its precharge in reset: the sign reads 1
    g_started = False
    integ = integ_ss = 0.0
    y_start = y_hold = None
    frac = None
    n = 0
    while ctl.count is None:
        n += 1
        if n > 2000:
            raise CountError("no count within 2000 clocks")
        step = ctl.step_q
        run, aux, dpol, g_on = ctl.outputs()
        t_prev, tss_prev = dut.v2, dut_ss.v2
        if g_on:
            g_v2_prev = gen.v2
            gen.step()
            dut.step(g_v2_prev)
            dut_ss.step(g_v2_prev)
            g_started = True
        # phi1: A's plates (T.v2 as of the last phi2, G.v1 as of this phi1); the transfer; thr
        p1 = plates(run, aux, dpol, True, response * t_prev, gen.v1)
        p1ss = plates(run, aux, dpol, True, response * tss_prev, gen.v1)
        dy = (c_r * (last["p2"][0] - p1[0]) + c_x * (last["p2"][1] - p1[1])) / cat
        dyss = (c_r * (last["p2ss"][0] - p1ss[0]) + c_x * (last["p2ss"][1] - p1ss[1])) / cat
        if step == "INTEGRATE":
            if y_start is None:
                y_start = y
            integ += dy
            integ_ss += dyss
        y_before = y
        if run or last["run"]:
            y = (y + dy + (delta if run else 0.0)) / (1 + (e_a if run else 0.0))
        elif step not in ("RESET", "IDLE"):
            y += hold
        thr = 1 if y > 0 else 0
        if step == "SETTLE" and y_hold is None:
            y_hold = y                 # after the first held clock's phi1, as the bench reads it
        if step == "RAMP" and thr and frac is None:
            frac = ctl.cnt + (0 - y_before) / (y - y_before)
        # phi2: the plates sample where dpol = 1; G's sign is decided after phi2
        last["p2"] = plates(run, aux, dpol, False, response * dut.v2, gen.v1)
        last["p2ss"] = plates(run, aux, dpol, False, response * dut_ss.v2, gen.v1)
        last["run"] = run
        s_now = 1 if (gen.v1 > 0 or not g_started) else 0
        ctl.clock(thr, s_prev, n)
        s_prev = s_now
    r = share * ca["cin"] / cat * (2 / math.pi) * peak
    return {"count": ctl.count, "count_frac": frac if frac is not None else float(ctl.count),
            "failed": ctl.failed, "done_clock": n, "integrate_clock": ctl.integrate_clock,
            "startup_pct": 100 * (integ - integ_ss) / integ_ss if integ_ss else float("nan"),
            "a_start_mv": (y_start - y_hold) * 1e3 if None not in (y_start, y_hold) else float("nan"),
            "trip_residual_mv": y_hold * 1e3 if y_hold is not None else float("nan"),
            "ramp_mv": r * 1e3, "delta_mv": delta * 1e3}


def evaluate(phase, corner="tt", settle=0, ramp_share=None, fig=None):
    """run_phase's figures and the derived ones: delta_counts (-(128 + N) delta / r, the estimate of
    the count's shift: A's own step against the ramp's),
    delta_share_pct (from a run without delta and hold drift), slope (% of count per % of response,
    from +/-5 %)."""
    res = run_phase(phase, corner, settle, ramp_share, fig=fig)
    if res["failed"]:
        raise CountError(f"phase {phase} at {corner}, S = {settle}: {res['failed']}")
    n = res["count_frac"]
    bare = run_phase(phase, corner, settle, ramp_share, fig=fig, delta_on=False)["count_frac"]
    up = run_phase(phase, corner, settle, ramp_share, response=1.05, fig=fig)["count_frac"]
    down = run_phase(phase, corner, settle, ramp_share, response=0.95, fig=fig)["count_frac"]
    res["delta_counts"] = -(128 + n) * res["delta_mv"] / res["ramp_mv"]
    res["delta_share_pct"] = 100 * (n - bare) / bare
    res["slope"] = (up - down) / n / 0.10
    return res


def choose_settle(phase, ramp_share=None):
    """The shortest S whose start-up share is under 2 % and whose counts over the corners stay within
    +/-5 % of tt's; where no S keeps the spread, the shortest with the start-up under 2 %. Returns
    (S, {S: (startup_pct, spread_pct)}, spread_met)."""
    table = {}
    for s in range(START_MAX_S + 1):
        tt = evaluate(phase, "tt", s, ramp_share)
        spread = max(abs(evaluate(phase, c, s, ramp_share)["count_frac"] / tt["count_frac"] - 1) * 100
                     for c in CORNERS[1:])
        table[s] = (tt["startup_pct"], spread)
    for s, (st, sp) in table.items():
        if abs(st) < BUDGET_STARTUP_PCT and sp <= BUDGET_SPREAD_PCT:
            return s, table, True
    for s, (st, sp) in table.items():
        if abs(st) < BUDGET_STARTUP_PCT:
            return s, table, False
    raise CountError(f"phase {phase}: no settle length up to {START_MAX_S} keeps the start-up under 2 %")


def choose_share(phase, settle, fig=None):
    """The analyzer's ramp share (0.01 steps, both parts of the sampling cap at least CMIN) whose
    count at tt lies nearest TARGET: the exact count equation, not the steady-sine formula."""
    aname = NAMES[PHASES[phase][2]]
    cin = capdesign.capacitors(aname)["cin"]
    best = None
    for k in range(1, 100):
        share = k / 100
        if min(share, 1 - share) * cin < CMIN:
            continue
        shares = dict(capdesign.RAMP_SHARE)
        shares[aname] = share
        res = run_phase(phase, "tt", settle, shares, fig=fig)
        if res["failed"]:
            continue
        err = abs(res["count_frac"] - TARGET)
        if best is None or err < best[0]:
            best = (err, share, res["count_frac"])
    if best is None:
        raise CountError(f"phase {phase}: no ramp share gives a count")
    return best[1], best[2]


def bands_text(counts, settles):
    lines = ["// bist_bands.svh: typical counts and settle lengths of the test phases (generated by scripts/bistcount.py --write)",
             "// Counts: the charge equations at tt over the whole sequence (doc/design.md, Typical counts); each is the centre of its band [0.9, 1.1]."]
    for p in (1, 2, 3):
        g, t, a = PHASES[p]
        lines.append(f"localparam logic [7:0] TYP_P{p} = 8'd{counts[p]};  // phase {p}: G = BQ{g}, T = BQ{t}, A = BQ{a}")
    for p in (1, 2, 3):
        lines.append(f"localparam int S_P{p} = {settles[p]};  // phase {p}: whole G periods of settling")
    return "\n".join(lines) + "\n"


def read_bands(path=BANDS):
    """(counts, settles) as rtl/bist_bands.svh holds them."""
    import re
    with open(path) as handle:
        text = handle.read()
    counts, settles = {}, {}
    for p in (1, 2, 3):
        c = re.search(rf"\bTYP_P{p}\s*=\s*8'd(\d+)", text)
        s = re.search(rf"\bS_P{p}\s*=\s*(\d+)", text)
        if not c or not s:
            raise CountError(f"{path} holds no TYP_P{p} or S_P{p}")
        counts[p], settles[p] = int(c.group(1)), int(s.group(1))
    return counts, settles


def check():
    """0 where rtl/bist_bands.svh and capdesign.RAMP_SHARE are what the equations give, else 1."""
    counts, settles, ok = {}, {}, True
    for p in (1, 2, 3):
        settles[p] = choose_settle(p)[0]
        counts[p] = evaluate(p, "tt", settles[p])["count"]
        share = choose_share(p, settles[p])[0]
        aname = NAMES[PHASES[p][2]]
        if abs(share - capdesign.RAMP_SHARE[aname]) > 1e-9:
            print(f"bistcount: {aname}'s ramp share is {capdesign.RAMP_SHARE[aname]}, the equations give {share}",
                  file=sys.stderr)
            ok = False
    with open(BANDS) as handle:
        if handle.read() != bands_text(counts, settles):
            print(f"bistcount: {os.path.relpath(BANDS, ROOT)} is out of date: run scripts/bistcount.py --write",
                  file=sys.stderr)
            ok = False
    return 0 if ok else 1


def main(argv):
    if "--check" in argv:
        return check()
    write = "--write" in argv
    counts, settles = {}, {}
    for p in (1, 2, 3):
        s, table, met = choose_settle(p)
        settles[p] = s
        g, t, a = PHASES[p]
        share, near = choose_share(p, s)
        mark = "" if abs(share - capdesign.RAMP_SHARE[NAMES[a]]) < 1e-9 else "  (capdesign.RAMP_SHARE differs)"
        print(f"phase {p}: the ramp share nearest {TARGET}: {share:.2f} (count {near:.2f}){mark}")
        print(f"phase {p} (G = BQ{g}, T = BQ{t}, A = BQ{a}, ramp share {capdesign.RAMP_SHARE[NAMES[a]]:.4g}):")
        for k, (st, sp) in table.items():
            print(f"  S = {k}: start-up {st:+.2f} %, corner spread {sp:.2f} %")
        print(f"  S = {s}" + ("" if met else " (no S keeps the corner spread within 5 %: the shortest with the start-up under 2 %)"))
        for c in CORNERS:
            r = evaluate(p, c, s)
            if c == "tt":
                counts[p] = r["count"]
            print(f"  {c:9s} count {r['count']:3d} ({r['count_frac']:.2f}), done at clock {r['done_clock']}, "
                  f"integrate from clock {r['integrate_clock']}, trip residual {r['trip_residual_mv']:+.3f} mV, "
                  f"held drift {r['a_start_mv']:+.3f} mV, "
                  f"start-up {r['startup_pct']:+.2f} %, delta {r['delta_share_pct']:+.2f} % "
                  f"(estimate {r['delta_counts']:+.2f} counts), slope {r['slope']:.2f}")
    if write:
        with open(BANDS, "w") as handle:
            handle.write(bands_text(counts, settles))
        print(f"wrote {os.path.relpath(BANDS, ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CountError as err:
        print(f"bistcount: {err}", file=sys.stderr)
        sys.exit(1)
