#!/usr/bin/env python3
"""Ideal charge equations of fumefilter in filter mode: initial states for the gain bench.

The cascade BQ1 -> BQ2 -> BQ3, each biquad per clock n (phi1 then phi2, doc/design.md):

    (1 + d) v1[n] = v1[n-1] - a v2[n-1] + c u[n]      u[n]: the input held at the end of phi2 before
             v2[n] = v2[n-1] + b v1[n]                   clock n's phi1 (the previous biquad's v2[n-1])

Voltages are against vag.  With a sine input of exactly 128 clocks a period the steady state is
periodic, so running the equations for enough periods gives the state that the transistor bench
presets with .ic; the residual start-up error of the transistors is then only what the ideal
equations leave out (finite OTA gain, charge injection).
"""
import math
import sys

sys.path.insert(0, __import__("os").path.dirname(__file__))
import capdesign  # noqa: E402

NAMES = ("bq1", "bq2", "bq3")


def coefficients():
    return [capdesign.coefficients(capdesign.QS[n], capdesign.RHO[n]) for n in NAMES]


def step(state, u, coefs):
    """One clock of the cascade; state is [(v1, v2)] * 3; returns the new state."""
    new = []
    x = u
    for (v1, v2), k in zip(state, coefs):
        v1n = (v1 - k["a"] * v2 + k["c"] * x) / (1 + k["d"])
        v2n = v2 + k["b"] * v1n
        new.append((v1n, v2n))
        x = v2  # the next biquad samples this biquad's v2 as held before this clock's phi2
    return new


def input_samples(amplitude, freq, t_first, n, fclk=capdesign.FCLK):
    """u[k] for clocks k = 0 .. n-1: the input at the end of phi2, t_first + k / fclk."""
    return [amplitude * math.sin(2 * math.pi * freq * (t_first + k / fclk)) for k in range(n)]


def steady_state(amplitude, freq, t_first, periods=60, fclk=capdesign.FCLK):
    """State just before clock 0, whose input sample is taken at t_first, in periodic steady state.

    The input is applied from clock -periods*128 on, so the start-up has decayed (slowest pole:
    BQ3, 0.6 ms; 60 periods is 60 ms)."""
    coefs = coefficients()
    n = int(round(periods * fclk / freq))
    state = [(0.0, 0.0)] * 3
    for k in range(-n, 0):
        state = step(state, amplitude * math.sin(2 * math.pi * freq * (t_first + k / fclk)), coefs)
    return state


def dc_state(level):
    """DC steady state: v1 = 0, v2 = level in every biquad (DC gain 1 each)."""
    return [(0.0, level)] * 3


def response(amplitude, freq, t_first, clocks, fclk=capdesign.FCLK):
    """Output v2 of BQ3 over `clocks` clocks from the steady state: the ideal bench result."""
    coefs = coefficients()
    state = steady_state(amplitude, freq, t_first, fclk=fclk)
    out = []
    for u in input_samples(amplitude, freq, t_first, clocks, fclk):
        state = step(state, u, coefs)
        out.append(state[2][1])
    return out


def main(argv):
    amp = 0.15
    out = response(amp, 1e3, 0.0, 256)
    a, b = 0.0, 0.0
    for k, y in enumerate(out):
        a += y * math.cos(2 * math.pi * k / 128)
        b += y * math.sin(2 * math.pi * k / 128)
    mag = 2 * math.hypot(a, b) / len(out)
    print(f"ideal gain at 1 kHz relative to DC: {20 * math.log10(mag / amp):.3f} dB")
    for name, (v1, v2) in zip(NAMES, steady_state(amp, 1e3, 0.0)):
        print(f"{name}: v1 = {v1 * 1e3:8.3f} mV  v2 = {v2 * 1e3:8.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
