"""Short tests of benches/stability.py: Tian's loop gain, the margin, the netlist copies, the decode."""
import cmath
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import stability  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.join(HERE, "..")


def solve3(a, b):
    """Cramer's rule for a 3x3 complex system."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    d = det(a)
    out = []
    for k in range(3):
        m = [row[:] for row in a]
        for r in range(3):
            m[r][k] = b[r]
        out.append(det(m) / d)
    return out


def bilateral(f):
    """A loop with a bilateral break: amplifier input 1 kOhm || 1 pF at x, gm = 1 mS from x into o
    (100 kOhm || 1 pF), o to y through 10 kOhm, y to ground through 2 pF. Returns (true T, v(x),
    v(y) of the voltage injection, i(vi) of the current injection)."""
    s = 2j * math.pi * f
    ya, yo, z1, y2, gm = 1e-3 + s * 1e-12, 1e-5 + s * 1e-12, 1e4, s * 2e-12, 1e-3
    # unknowns vx, vy, vo; is (x to y through vi) = ii - ya*vx
    # KCL y: ii - ya*vx = y2*vy + (vy - vo)/z1 ; KCL o: gm*vx + yo*vo + (vo - vy)/z1 = 0
    def run(vi, ii):
        a = [[1, -1, 0], [-ya, -(y2 + 1 / z1), 1 / z1], [gm, -1 / z1, yo + 1 / z1]]
        vx, vy, vo = solve3(a, [vi, -ii, 0])
        return vx, vy, ii - ya * vx
    vx, vy, _ = run(1, 0)
    _, _, iv = run(0, 1)
    zy = 1 / (y2 + ya)
    vo = -gm / (yo + 1 / (z1 + zy))
    return -vo * zy / (z1 + zy), vx, vy, iv


def test_tian_recovers_the_true_loop_gain_of_a_bilateral_break():
    freqs = [1e3 * 10 ** (k / 10) for k in range(60)]
    data = [bilateral(f) for f in freqs]
    got = stability.loop_gain([d[1] for d in data], [d[2] for d in data], [d[3] for d in data])
    for (true, *_), t in zip(data, got):
        assert abs(t / true - 1) < 1e-9
    # the voltage injection alone is wrong here by far more than the tolerance
    assert max(abs((-d[2] / d[1]) / d[0] - 1) for d in data) > 0.5


def two_pole(freqs, a0, p1, p2, sign=1):
    return [sign * a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freqs]


def test_margin_of_a_two_pole_loop():
    # A0 = 1000, poles at 1 kHz and 1 MHz: |T| = 1 near 786 kHz, margin 90 - atan(fc/1 MHz) = 51.8 deg
    freqs = [100 * 10 ** (k / 40) for k in range(241)]
    pm, fc = stability.margin(freqs, two_pole(freqs, 1000, 1e3, 1e6))
    # |T| = 1 by bisection
    lo, hi = 1e5, 1e7
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(two_pole([mid], 1000, 1e3, 1e6)[0]) > 1 else (lo, mid)
    fc_true = lo
    pm_true = 180 + math.degrees(cmath.phase(two_pole([fc_true], 1000, 1e3, 1e6)[0]))
    assert fc == pytest.approx(fc_true, rel=0.01)
    assert pm == pytest.approx(pm_true, abs=0.2)
    assert 50 < pm < 54


def test_positive_feedback_reads_a_margin_180_deg_lower():
    freqs = [100 * 10 ** (k / 40) for k in range(241)]
    pm, _ = stability.margin(freqs, two_pole(freqs, 1000, 1e3, 1e6))
    pm_pos, _ = stability.margin(freqs, two_pole(freqs, 1000, 1e3, 1e6, sign=-1))
    assert pm_pos == pytest.approx(pm - 180, abs=0.5) or pm_pos == pytest.approx(pm + 180, abs=0.5)


def test_margin_takes_the_worst_of_several_crossings():
    # a loop that falls through 1, rises above it again and falls later: the later crossing counts
    freqs = [100 * 10 ** (k / 40) for k in range(281)]
    gains = [t * (1 + 1j * f / 3e5) ** 2 / (1 + 1j * f / 3e6) ** 2 for f, t in
             zip(freqs, two_pole(freqs, 1000, 1e2, 1e9))]
    mags = [abs(g) for g in gains]
    below = [k for k in range(len(mags) - 1) if mags[k] > 1 >= mags[k + 1]]
    assert len(below) >= 1
    pm, fc = stability.margin(freqs, gains)
    assert pm <= 180 + math.degrees(cmath.phase(gains[below[0]])) + 1


def test_margin_refuses_what_it_cannot_judge():
    freqs = [100 * 10 ** (k / 40) for k in range(100)]
    with pytest.raises(MeasureError):
        stability.margin(freqs, two_pole(freqs, 0.5, 1e3, 1e6))          # starts under 1
    with pytest.raises(MeasureError):
        stability.margin(freqs, two_pole(freqs, 1000, 1e9, 1e10))        # never crosses
    with pytest.raises(MeasureError):
        stability.margin(freqs[::-1], two_pole(freqs, 1000, 1e3, 1e6))   # falling frequencies
    bad = two_pole(freqs, 1000, 1e3, 1e6)
    bad[10] = complex(float("nan"), 0)
    with pytest.raises(MeasureError):
        stability.margin(freqs, bad)


def test_read_loop_rejects_garbled_and_missing_files(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1e3 1 0 1e3 -2 0 1e3 0.5 0\n1e4 1 0 1e4 -2 0 1e4 0.5\n")
    with pytest.raises(MeasureError):
        stability.read_loop(str(path))
    path.write_text("1e3 1 0 1e3 -2 0 2e3 0.5 0\n")
    with pytest.raises(MeasureError):
        stability.read_loop(str(path))
    with pytest.raises(MeasureError):
        stability.read_loop(str(tmp_path / "none.txt"))


def test_read_loop_known_values(tmp_path):
    path = tmp_path / "loop.txt"
    # unilateral: i(vi) close to 1 gives T close to Tv = -vy/vx = 2
    path.write_text("1e3 1 0 1e3 -2 0 1e3 0.999999999 0\n")
    freqs, gains = stability.read_loop(str(path))
    assert freqs == [1e3]
    assert gains[0].real == pytest.approx(2, rel=1e-6)


def biquad_text():
    with open(os.path.join(ROOT, "spice", "biquad_lq.spice")) as handle:
        return handle.read()


def test_break_copy_moves_exactly_one_input():
    text = biquad_text()
    for ota in (1, 2):
        ports, params, copy = stability.break_copy(text, "biquad_lq", ota)
        assert copy.startswith(f".subckt biquad_lq_b{ota} brk s1 s2 vdd vss in aux v1 v2")
        assert copy.count(" brk ") == 2  # the header and the OTA
        line = [l for l in copy.splitlines() if l.startswith(f"xo{ota} ")][0]
        assert line.split()[4] == "brk"
        other = [l for l in copy.splitlines() if l.startswith(f"xo{3 - ota} ")][0]
        assert other.split()[4] == f"s{3 - ota}"
        assert "ca=220.74f" in params


def test_break_copy_fails_unless_found_once():
    text = biquad_text()
    with pytest.raises(MeasureError):
        stability.break_copy(text.replace("xo1 vdd vss vcm s1 v1", "xo1 vdd vss vcm s9 v1"), "biquad_lq", 1)
    line = [l for l in text.splitlines() if l.startswith("xo1 ")][0]
    with pytest.raises(MeasureError):
        stability.break_copy(text.replace(line, line + "\n" + line), "biquad_lq", 1)


def test_cn1_scale_sets_the_widths():
    _, _, copy = stability.break_copy(biquad_text(), "biquad_lq", 1, cn1_scale=3)
    line = [l for l in copy.splitlines() if l.startswith("xcn1 ")][0]
    assert line.endswith("tgate wn=0.9u wp=1.8u")


def test_decode_matches_the_control_table():
    # doc/design.md, Control nets: filter phi1, analyzer phi2 (CDS), reset
    f1 = stability.decode("fil", 1)
    assert (f1["t_cn1"], f1["n_r1s"], f1["n_r1v"], f1["t_qv1"], f1["t_fv2"], f1["n_ug1"], f1["n_r2v"]) == \
        (1, 1, 0, 1, 1, 0, 1)
    a2 = stability.decode("ana", 2)
    assert (a2["n_ug1"], a2["t_cn1"], a2["t_bk"], a2["t_rv2"], a2["n_r1s"]) == (1, 0, 1, 1, 1)
    a1 = stability.decode("ana", 1)
    assert (a1["n_ug1"], a1["t_cn1"], a1["t_lin"]) == (0, 1, 1)
    r = stability.decode("rst", 1)
    assert (r["n_ug1"], r["t_cn1"], r["t_rv1"], r["t_cn2"], r["t_rv2"]) == (1, 0, 1, 0, 1)
    o2 = stability.decode("osc", 2)
    assert (o2["t_nv1"], o2["t_lim"], o2["n_r2s"], o2["t_qv1"]) == (1, 1, 1, 0)


def test_control_levels_of_complements_and_strangers():
    nets = stability.decode("fil", 1)
    assert stability.control_level("t_cn1b", nets) == 0
    assert stability.control_level("t_limb", nets) == 1
    assert stability.control_level("v1", nets) is None
    with pytest.raises(MeasureError):
        stability.control_level("t_nosuch", nets)


def test_instance_params_of_the_top_level():
    with open(os.path.join(ROOT, "spice", "fumefilter.spice")) as handle:
        params = stability.instance_params(handle.read(), "xbq2")
    assert stability.param_value(params, "ca") == pytest.approx(191.41e-15)
    assert stability.param_value(params, "cu") == pytest.approx(25e-15)
