"""Tests of the phase benches' study segment (benches/phase.py) and ngrun's rusage reading."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402
import ngrun  # noqa: E402
import phase  # noqa: E402

VDD = 1.2
FIRST = phase.START_AT
CLOCKS = 20


def synthetic(step=1.3e-3, hold_from=12, drift=0.05e-3, toggling=True):
    """A.v1 - vag steps once a clock at the clock's rise: 6 clocks away (down), then back up by
    `step` a clock until clock `hold_from`, then `drift` a clock. The ramp-input switch lax toggles
    every half clock while A runs."""
    times, a_v1, vag, lax = [], [], [], []
    state = 0.0
    for k in range(CLOCKS + 1):
        t_k = phase.rise(FIRST + k)
        if k:
            if k <= 6:
                state -= step
            elif k < hold_from:
                state += step
            else:
                state += drift
        for j in range(20):
            t = t_k + j * phase.TCLK / 20
            times.append(t)
            vag.append(0.6)
            a_v1.append(0.6 + state)
            running = toggling and k < hold_from
            lax.append(VDD if running and j < 10 else 0.0)
    return times, a_v1, vag, lax


def test_segment_known_answer():
    figs = phase.segment(*synthetic(), FIRST, CLOCKS, VDD)
    assert figs["hold_step_mv"] == pytest.approx(0.05, rel=1e-6)
    # the state at the first phi1 of the hold: 6 steps down, 5 up, and the first drift step
    assert figs["trip_level_mv"] == pytest.approx(-1.3 + 0.05, rel=1e-6)
    assert figs["trip_clock"] == 12
    assert len(figs["states_mv"]) == CLOCKS


def test_segment_sign_of_the_drift():
    figs = phase.segment(*synthetic(drift=-0.05e-3), FIRST, CLOCKS, VDD)
    assert figs["hold_step_mv"] == pytest.approx(-0.05, rel=1e-6)


def test_segment_without_toggling_fails():
    with pytest.raises(measure.MeasureError):
        phase.segment(*synthetic(toggling=False), FIRST, CLOCKS, VDD)


def test_segment_that_never_holds_fails():
    with pytest.raises(measure.MeasureError):
        phase.segment(*synthetic(hold_from=CLOCKS - 1), FIRST, CLOCKS, VDD)


def test_segment_cut_short_fails():
    times, a_v1, vag, lax = synthetic()
    cut = len(times) // 2
    with pytest.raises(measure.MeasureError):
        phase.segment(times[:cut], a_v1[:cut], vag[:cut], lax[:cut], FIRST, CLOCKS, VDD)


LOG = """1 : condition met: stop  when time > 1e-4
Transient analysis time = 10.0
Accepted timepoints = 1000
Transient iterations = 5000
Transient analysis time = 130.0
Accepted timepoints = 7000
Transient iterations = 29000
"""


def test_segment_cost_known_answer():
    cost = phase.segment_cost(LOG, 40)
    assert cost["cpu_s_per_clock"] == pytest.approx(3.0)
    assert cost["points_per_clock"] == pytest.approx(150.0)
    assert cost["iterations_per_point"] == pytest.approx(4.0)


def test_segment_cost_needs_two_blocks():
    with pytest.raises(ngrun.RunError):
        phase.segment_cost(LOG.split("Transient analysis time = 130.0")[0], 40)


def test_rusage_block_missing_a_counter_fails():
    with pytest.raises(ngrun.RunError):
        ngrun.rusage_blocks("Transient analysis time = 1.0\nAccepted timepoints = 10\n")


def test_breakpoint_setting():
    assert phase.breakpoint_setting(None) == phase.BKPTS
    assert phase.breakpoint_setting("0") == (0, phase.BKPTS[1])
    assert phase.breakpoint_setting("4:5") == (4, pytest.approx(5e-9))
    assert phase.edge_breakpoints(0, 3e-9, 10) == []
    with pytest.raises(ngrun.RunError):
        phase.breakpoint_setting("x")
    with pytest.raises(ngrun.RunError):
        phase.breakpoint_setting("-1")


def test_analyzer_steps_and_mid_phi1_states():
    # lax toggles each half clock for clocks 20-29 (the trip), nothing for 30-39 (hold), then lin
    # toggles from clock 40 (integrate): the trip's last toggle lies in clock 29, so the hold starts
    # at clock 30 and integrate at clock 40
    times, lax, lin, a, vag = [], [], [], [], []
    for k in range(15, 45):
        for half in range(2):
            t = phase.rise(k) + half * ngrun.TCLK / 2
            for dt, level in ((0.0, 0.0), (1e-9, 1.0), (ngrun.TCLK / 2 - 2e-9, 1.0), (ngrun.TCLK / 2 - 1e-9, 0.0)):
                times.append(t + dt)
                lax.append(level * VDD if 20 <= k < 30 else 0.0)
                lin.append(level * VDD if k >= 40 else 0.0)
                a.append(0.6 + 1e-3 * k)
                vag.append(0.6)
    col = {"xdut.c3_t_lax": lax, "xdut.c3_t_lin": lin}
    hold, integ = phase.analyzer_steps(times, col, 3, VDD, phase.rise(16), phase.rise(44))
    assert (hold, integ) == (30, 40)
    states = phase.mid_phi1_states(times, a, vag, 30, 31)
    assert states == pytest.approx([30e-3, 31e-3])
    with pytest.raises(measure.MeasureError):
        phase.analyzer_steps(times, {"xdut.c3_t_lax": lax, "xdut.c3_t_lin": [0.0] * len(lin)}, 3, VDD,
                             phase.rise(16), phase.rise(44))
