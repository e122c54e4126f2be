"""Known answers of scripts/oscdesign.py: the amplitude of a lossless loop with an exactly
exponential clamp pair (closed form through the modified Bessel function I1), the net Q of the
negative resistor, the envelope constant against a clock-by-clock run, and bad input, which must fail."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import oscdesign  # noqa: E402
from oscdesign import DesignError  # noqa: E402

UT = 0.026
V = 0.150


def bessel_i1(x, terms=40):
    return sum((x / 2) ** (2 * k + 1) / (math.factorial(k) * math.factorial(k + 1)) for k in range(terms))


def exact_iv(amp_target, cn):
    """A symmetric pair whose fundamental at amp_target equals Cn fclk amp_target, x at vag.
    With Ip = In = I, Up = Un = Ut: i(u) = 2 I e^(-V/Ut) sinh(u/Ut), whose fundamental at amplitude
    A is 4 I e^(-V/Ut) I1(A/Ut)."""
    i = cn * oscdesign.FCLK * amp_target / (4 * math.exp(-V / UT) * bessel_i1(amp_target / UT))
    return {"V": V, "Ip": i, "In": i, "Up": UT, "Un": UT}


def test_amplitude_of_lossless_loop_is_the_closed_form():
    caps = oscdesign.biquad("bq3")
    iv = exact_iv(V, caps["cn"])
    amp, _ = oscdesign.amplitude(iv, caps, a0=1e12)
    assert amp == pytest.approx(V, abs=0.5e-3)
    # a clamp pair twice as strong: the closed form 8 I e^(-V/Ut) I1(A/Ut) = Cn fclk A, by bisection
    iv2 = dict(iv, Ip=2 * iv["Ip"], In=2 * iv["In"])
    amp2, _ = oscdesign.amplitude(iv2, caps, a0=1e12)
    lo, hi = 0.05, V
    for _ in range(50):
        mid = (lo + hi) / 2
        if 8 * iv["Ip"] * math.exp(-V / UT) * bessel_i1(mid / UT) < caps["cn"] * oscdesign.FCLK * mid:
            lo = mid
        else:
            hi = mid
    assert amp2 == pytest.approx(mid, abs=0.5e-3)
    assert V - amp2 > 20e-3                     # about 24 mV lower: a factor 2 is plainly seen


def test_finite_gain_lowers_the_feed_and_the_amplitude():
    caps = oscdesign.biquad("bq1")
    iv = exact_iv(V, caps["cn"])
    amp_ideal, g_ideal = oscdesign.amplitude(iv, caps, a0=1e12)
    amp_real, g_real = oscdesign.amplitude(iv, caps, a0=1550)
    d1, d2 = oscdesign.losses(caps, 1550)
    assert g_real == pytest.approx(g_ideal - (d1 + d2) * caps["ca"] * oscdesign.FCLK, rel=1e-9)
    assert 0 < amp_ideal - amp_real < 3e-3


def test_net_q_and_feed_of_bq3():
    p = oscdesign.predict("bq3", "tt", exact_iv(V, oscdesign.CN))
    # Q = w0 T CA / Cn = 2 pi / 128 * 419.13 / 2.30 = 8.95; the feed is Cn A fclk / (pi f0)
    assert p["qnet"] == pytest.approx(-8.95, abs=0.02)
    assert p["q_feed"] == pytest.approx(oscdesign.CN * p["amp"] * 128 / math.pi, rel=1e-9)


def test_envelope_constant_matches_a_clock_by_clock_run():
    caps = oscdesign.biquad("bq3")
    iv = exact_iv(V, caps["cn"])
    a0 = 1e12
    amp, _ = oscdesign.amplitude(iv, caps, a0)
    tau, _ = oscdesign.envelope_tau(iv, caps, a0, amp)
    trace, _, _ = oscdesign.simulate(iv, caps, a0, 1.2 * amp, 2048)
    _, halves = oscdesign.periods(trace, 0)
    final = sum(t for t, _ in halves[-4:]) / 4
    assert final == pytest.approx(amp, rel=0.01)    # the run settles where the closed form says
    err = [t - final for t, _ in halves]
    # the top half-peak's error decays as exp(-t / tau): one period (1 ms) apart
    ratios = [b / a for a, b in zip(err[:2], err[1:3])]
    tau_run = -1e-3 / math.log(sum(ratios) / len(ratios))
    assert tau_run == pytest.approx(tau, rel=0.25)


def test_bad_input_fails(tmp_path):
    with pytest.raises(DesignError):
        oscdesign.check_iv({"V": 0.15, "Ip": -1e-12, "In": 1e-12, "Up": 0.026, "Un": 0.026})
    with pytest.raises(DesignError):
        oscdesign.check_iv({"V": 0.15, "Ip": 1e-12, "In": float("nan"), "Up": 0.026, "Un": 0.026})
    with pytest.raises(DesignError):
        oscdesign.check_iv({"V": 0.15, "Ip": 1e-12, "In": 1e-12, "Up": 2.6, "Un": 0.026})
    with pytest.raises(DesignError):
        oscdesign.biquad("bq2", cn=0.0)
    garbled = tmp_path / "iv.txt"
    garbled.write_text("-0.25 1e-9\n-0.24 x\n")
    with pytest.raises(DesignError):
        oscdesign.read_iv(f"{garbled}:0.145")
    with pytest.raises(DesignError):
        oscdesign.read_iv(f"{tmp_path / 'none.txt'}:0.145")
    with pytest.raises(DesignError):
        oscdesign.main(["--iv", "hot=whatever:0.1"])


def test_dead_loop_fails():
    caps = oscdesign.biquad("bq3")
    iv = exact_iv(V, caps["cn"])
    with pytest.raises(DesignError):              # gain so low that the losses beat the feed
        oscdesign.amplitude(iv, caps, a0=10)
