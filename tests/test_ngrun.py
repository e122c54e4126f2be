"""Tests of scripts/ngrun.py's reading of an ngspice log (no ngspice needed)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import ngrun  # noqa: E402

PAUSE = """11: condition met: stop  when v(done) > 0.6
doAnalyses: Too many iterations without convergence
tran simulation interrupted
12: condition met: stop  when time > tend
doAnalyses: pause requested
simulation interrupted
"""


def test_own_pauses_pass():
    assert ngrun.log_failures(PAUSE) == []


def test_interruption_without_a_stop_fails():
    assert ngrun.log_failures("Note: ok\ntran simulation interrupted\n") == ["tran simulation interrupted"]


def test_interruption_long_after_a_stop_fails():
    log = "1: condition met: stop when x\n" + "line\n" * 5 + "simulation interrupted\n"
    assert ngrun.log_failures(log) == ["simulation interrupted"]


def test_timestep_too_small_fails_even_after_a_stop():
    log = "1: condition met: stop when x\ndoAnalyses: TRAN:  Timestep too small; time = 1e-6\n"
    assert len(ngrun.log_failures(log)) == 1


def test_error_line_fails():
    assert ngrun.log_failures("Error: no such vector\n") == ["Error: no such vector"]
