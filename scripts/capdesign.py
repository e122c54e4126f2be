#!/usr/bin/env python3
"""Capacitor ratios of fumefilter's three biquads from their charge equations.

Each biquad is the two-integrator loop of doc/design.md:

    (1 + d) v1[n] = v1[n-1] - a v2[n-1] + c u[n-1]      a = C12/CA, c = Cin/CA, d = CQ/CA
             v2[n] = v2[n-1] + b v1[n]                    b = C21/CB

whose poles are z^2 - (2 + d - ab)/(1 + d) z + 1/(1 + d).  They are placed at exp(s_k T) of the
sixth-order Butterworth poles s_k (1.00 kHz, T = 1/128 kHz).  The DC gain is c/a = 1 (Cin = C12),
and |v1/v2| at f0 is rho = w0 T / b (dynamic-range scaling).  In oscillator mode the damping CQ is
off and the negative resistor Cn (= n CA) adds +n v1[n-1] to integrator 1.

Run it to print the table that spice/biquad_lq.spice and spice/biquad_hq.spice carry;
tests/test_design.py compares those netlists' capacitor values with it.
"""
import cmath
import math
import sys

FC = 1.0e3          # cutoff, Hz
FCLK = 128.0e3      # clock, Hz
CU = 25e-15         # unit capacitor, F: kT/C and area (doc/design.md)
CMIM = 1.5e-15      # cap_cmim, F per um^2 (1.5 fF/um2)
# Butterworth sixth order: Q_k = 1 / (2 cos(theta_k)), theta_k = 15, 45, 75 degrees.
QS = {"bq1": 1 / (2 * math.cos(math.radians(15))),
      "bq2": 1 / (2 * math.cos(math.radians(45))),
      "bq3": 1 / (2 * math.cos(math.radians(75)))}
RHO = {"bq1": 2.2, "bq2": 2.57, "bq3": 1.2}   # |v1/v2| at f0 (doc/design.md, Scaling)
QNEG = 5.0          # net negative Q in oscillator mode (architecture: about -5 to -10)
BANK = {"bq1": 7.0, "bq2": 5.0, "bq3": 2.0}   # analyzer bank, in units of CA
RAMP_SHARE = {"bq1": 0.90, "bq2": 0.59, "bq3": 0.43}   # the ramp's share of the sampling cap Cin as analyzer (scripts/bistcount.py)


def coefficients(q, rho, fc=FC, fclk=FCLK):
    """a, b, c, d, n of one biquad (see the module's docstring)."""
    t = 1 / fclk
    w0 = 2 * math.pi * fc
    s = complex(-w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q)))
    z = cmath.exp(s * t)
    r, th = abs(z), cmath.phase(z)
    d = 1 / r ** 2 - 1
    ab = 2 + d - 2 * r * math.cos(th) * (1 + d)
    b = w0 * t / rho
    a = ab / b
    n = w0 * t / QNEG
    return {"a": a, "b": b, "c": a, "d": d, "n": n}


def capacitors(name):
    """Capacitor values in farads: C12 = Cin = CU, C21 = CU."""
    k = coefficients(QS[name], RHO[name])
    ca = CU / k["a"]
    cb = CU / k["b"]
    return {"cin": CU, "c12": CU, "ca": ca, "cq": k["d"] * ca, "cn": k["n"] * ca,
            "c21": CU, "cb": cb, "cx": 2 * CU, "cbk": BANK[name] * ca}


def side_um(c):
    """Side of a square cap_cmim of value c, rounded to 5 nm."""
    return round(math.sqrt(c / CMIM) / 0.005) * 0.005


def main(argv):
    for name in ("bq1", "bq2", "bq3"):
        k = coefficients(QS[name], RHO[name])
        caps = capacitors(name)
        print(f"{name}: Q={QS[name]:.4f} rho={RHO[name]}  a={k['a']:.6f} b={k['b']:.6f} "
              f"d={k['d']:.6f} n={k['n']:.6f}")
        for key, c in caps.items():
            print(f"  {key:4s} {c * 1e15:9.2f} fF  square side {side_um(c):.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
