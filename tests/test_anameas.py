"""Short tests of scripts/anameas.py: known answers, signs, bad input."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import anameas  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_slope_known_and_signed():
    assert anameas.slope([0.6 + 1e-3 * k for k in range(20)]) == pytest.approx(1e-3, rel=1e-9)
    assert anameas.slope([0.6 - 2e-3 * k for k in range(20)]) == pytest.approx(-2e-3, rel=1e-9)


def test_slope_rejects_short_or_garbled():
    with pytest.raises(MeasureError):
        anameas.slope([1.0, 2.0])
    with pytest.raises(MeasureError):
        anameas.slope([1.0, float("nan"), 2.0, 3.0])


def test_ramp_step_bq1():
    # BQ1: 25 fF onto 220.74 + 1545.18 fF, 140 mV peak: 1.262 mV, not twice nor half
    assert anameas.ramp_step(25e-15, 220.74e-15, 1545.18e-15, 0.140) == pytest.approx(1.2620e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        anameas.ramp_step(25e-15, 0.0, 0.0, 0.140)


def test_budget():
    assert anameas.budget_pct(96) == pytest.approx(100 * 0.05 * 96 / 224)
    assert anameas.budget_pct(38) == pytest.approx(1.145, abs=1e-3)
    with pytest.raises(MeasureError):
        anameas.budget_pct(0)


def test_lead_sign_and_missing_edge():
    times = [k * 1e-10 for k in range(200)]
    cn1 = [1.2 if t < 5e-9 else 0.0 for t in times]      # falls at 5 ns
    chan = [1.2 if t < 9e-9 else 0.0 for t in times]     # falls at 9 ns
    lead = anameas.lead_times(times, cn1, chan, 0.6, [(0.0, 19e-9)])
    assert lead[0] == pytest.approx(4e-9, abs=1e-10)
    swapped = anameas.lead_times(times, chan, cn1, 0.6, [(0.0, 19e-9)])
    assert swapped[0] == pytest.approx(-4e-9, abs=1e-10)
    with pytest.raises(MeasureError):
        anameas.lead_times(times, cn1, [1.2] * 200, 0.6, [(0.0, 19e-9)])


def test_count_shift():
    # 1 % of the ramp a clock over 128 + 96 clocks is 2.33 % of 96; the sign of delta does not matter
    assert anameas.count_shift_pct(0.01, 1.0, 96) == pytest.approx(100 * 0.01 * 224 / 96)
    assert anameas.count_shift_pct(-0.01, 1.0, 96) == pytest.approx(2.3333, abs=1e-4)
    # at the budget the shift is 5 %, for any count
    for n in (38, 49, 96):
        assert anameas.count_shift_pct(anameas.budget_pct(n) / 100, 1.0, n) == pytest.approx(5.0)
    with pytest.raises(anameas.MeasureError):
        anameas.count_shift_pct(0.01, 0.0, 96)
    with pytest.raises(anameas.MeasureError):
        anameas.count_shift_pct(0.01, 1.0, 0)
