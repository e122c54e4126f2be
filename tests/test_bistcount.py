"""Short tests of scripts/bistcount.py: known answers, the controller's rules, signs, bad input."""
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bistcount  # noqa: E402
import capdesign  # noqa: E402

# Ideal figures: no analyzer step or held drift, a 1e9 OTA gain, 140 mV at 1.000 kHz.
IDEAL = {"peak_mv": {1: 140.0, 2: 140.0, 3: 140.0}, "freq_hz": {1: 1000.0, 2: 1000.0, 3: 1000.0},
         "delta_mv": {1: 0.0, 2: 0.0, 3: 0.0}, "hold_mv": {1: 0.0, 2: 0.0, 3: 0.0}, "a0_db": 180.0}
ONE = {"bq1": 1.0, "bq2": 1.0, "bq3": 1.0}


def test_generator_period_and_amplitude():
    g = bistcount.Generator("bq2", 0.14, 1000.0)
    v1 = []
    for _ in range(256):
        g.step()
        v1.append(g.v1)
    rises = [k for k in range(1, 256) if v1[k - 1] <= 0 < v1[k]]
    assert rises[1] - rises[0] == 128
    assert max(v1) == pytest.approx(0.14, rel=0.01)
    assert min(v1) == pytest.approx(-0.14, rel=0.01)
    g.back()
    g.step()
    assert g.v1 == pytest.approx(v1[-1], abs=1e-12)


def test_biquad_dc_gain_is_one():
    t = bistcount.Biquad("bq3", 1e9)
    for _ in range(3000):
        t.step(0.01)
    assert t.v2 == pytest.approx(0.01, rel=1e-4)
    # finite gain: a 1000 V/V OTA loses about a permille at DC, not a percent
    t = bistcount.Biquad("bq3", 1000.0)
    for _ in range(3000):
        t.step(0.01)
    assert 0.99 < t.v2 / 0.01 < 1.0


def test_steady_sine_formula_at_long_settle():
    # With the sampling cap whole and T settled, phase 2's count is the steady-sine formula's:
    # sum_{k<N} |sin(2 pi k / 128)| = 81.5 Q3 / rho2, about 97, less the three or so clocks by which
    # the debounced, one-clock-late sign starts the ramp after G's zero crossing, where |sin| is
    # already larger: a few counts fewer, not ten.
    target = 81.5 * capdesign.QS["bq3"] / capdesign.RHO["bq2"]
    acc, n = 0.0, 0
    while acc < target:
        acc += abs(math.sin(2 * math.pi * n / 128))
        n += 1
    res = bistcount.run_phase(2, settle=3, ramp_share=ONE, fig=IDEAL)
    assert res["failed"] is None
    assert n - 6 <= res["count"] <= n


def test_start_up_share_of_phase_2():
    # T = BQ3 (tau = 79 clocks) from rest: about 13 % of the integrated response at S = 0, about 3 %
    # or less after one period, and a count that rises with S toward the settled one
    s0 = bistcount.run_phase(2, settle=0, ramp_share=ONE, fig=IDEAL)
    s1 = bistcount.run_phase(2, settle=1, ramp_share=ONE, fig=IDEAL)
    assert -16 < s0["startup_pct"] < -9
    assert abs(s1["startup_pct"]) < 3.5
    assert s0["count"] < s1["count"]


def test_ramp_share_scales_sum_not_count():
    # half the ramp share doubles sum |sin|: from about 49 (phase 3, whole cap) past the stall at 64
    whole = bistcount.run_phase(3, ramp_share=ONE, fig=IDEAL)["count_frac"]
    half = bistcount.run_phase(3, ramp_share={"bq1": 1.0, "bq2": 0.5, "bq3": 1.0}, fig=IDEAL)["count_frac"]
    assert 40 < whole < 60
    assert half > 64 and half != pytest.approx(2 * whole, rel=0.05)


def test_analyzer_step_sign():
    # a negative step a clock on A.v1 works against the ramp (which raises A): the count grows
    fig = dict(IDEAL, delta_mv={1: -0.05, 2: -0.05, 3: -0.05})
    base = bistcount.run_phase(1, ramp_share=ONE, fig=IDEAL)["count_frac"]
    neg = bistcount.run_phase(1, ramp_share=ONE, fig=fig)["count_frac"]
    pos = bistcount.run_phase(1, ramp_share=ONE, fig=dict(IDEAL, delta_mv={1: 0.05, 2: 0.05, 3: 0.05}))["count_frac"]
    assert neg > base > pos


def test_slope_is_positive_and_below_two():
    res = bistcount.evaluate(3, fig=IDEAL)
    assert 0.3 < res["slope"] < 2.0


def test_dead_generator_stores_the_reserved_count():
    fig = dict(IDEAL, peak_mv={1: 0.0, 2: 0.0, 3: 0.0})
    res = bistcount.run_phase(1, ramp_share=ONE, fig=fig)
    assert res["count"] == 0 and res["failed"]


def test_debounce_ignores_a_single_reading():
    ctl = bistcount.Controller(0)
    ctl.step_q = "SETTLE"
    for n, sgn in enumerate([1, 1, 0, 1, 1]):
        ctl.clock(0, sgn, n)
    assert ctl.dsign == 1
    ctl.clock(0, 0, 5)
    ctl.clock(0, 0, 6)
    assert ctl.dsign == 0


def test_reset_lasts_four_clocks():
    ctl = bistcount.Controller(0)
    steps = []
    for n in range(6):
        steps.append(ctl.step_q)
        ctl.clock(1, 1, n)
    assert steps == ["RESET"] * 4 + ["TRIP_AWAY"] * 2


def test_bands_round_trip(tmp_path):
    path = tmp_path / "bands.svh"
    path.write_text(bistcount.bands_text({1: 96, 2: 102, 3: 97}, {1: 0, 2: 1, 3: 0}))
    assert bistcount.read_bands(str(path)) == ({1: 96, 2: 102, 3: 97}, {1: 0, 2: 1, 3: 0})
    path.write_text("localparam logic [7:0] TYP_P1 = 8'd96;\n")
    with pytest.raises(bistcount.CountError):
        bistcount.read_bands(str(path))


def test_unknown_corner_fails():
    with pytest.raises(bistcount.CountError):
        bistcount.run_phase(1, corner="nokit_tt")


def test_generated_bands_and_shares_are_up_to_date():
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "bistcount.py")
    assert subprocess.run([sys.executable, script, "--check"]).returncode == 0
