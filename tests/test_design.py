"""Known answers of the capacitor design and the ideal charge equations (scripts/capdesign.py,
scripts/scmodel.py): a Butterworth cascade is -3.01 dB at its cutoff and unity at DC."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import capdesign  # noqa: E402
import measure  # noqa: E402
import scmodel  # noqa: E402


def test_butterworth_q_values():
    assert capdesign.QS["bq1"] == pytest.approx(0.5176, abs=1e-4)
    assert capdesign.QS["bq2"] == pytest.approx(0.7071, abs=1e-4)
    assert capdesign.QS["bq3"] == pytest.approx(1.9319, abs=1e-4)


def test_gain_at_cutoff_is_minus_3_db():
    out = scmodel.response(0.15, 1e3, 0.0, 256)
    assert 20 * math.log10(measure.tone(out, 128) / 0.15) == pytest.approx(-3.01, abs=0.05)


def test_dc_gain_is_one():
    coefs = scmodel.coefficients()
    state = [(0.0, 0.0)] * 3
    for _ in range(20000):
        state = scmodel.step(state, 0.1, coefs)
    assert state[2][1] == pytest.approx(0.1, rel=1e-6)


def test_rho_sets_v1_over_v2_at_f0():
    for name in ("bq1", "bq2", "bq3"):
        k = capdesign.coefficients(capdesign.QS[name], capdesign.RHO[name])
        w0t = 2 * math.pi * capdesign.FC / capdesign.FCLK
        assert w0t / k["b"] == pytest.approx(capdesign.RHO[name], rel=1e-9)


def test_cap_sides_positive_and_area_law():
    assert capdesign.side_um(25e-15) == pytest.approx(4.08, abs=0.01)


def spice_params(path, key):
    """Every value given as KEY=NUMBERf in a netlist (instance parameters and defaults), in fF."""
    import re
    with open(os.path.join(os.path.dirname(__file__), "..", path)) as handle:
        return [float(v) for v in re.findall(rf"\b{key}=([0-9.]+)f\b", handle.read())]


def test_every_negative_resistor_cap_is_a_legal_mim():
    # R14: cap_cmim needs width and length >= 1.14 um (and 1.30 um2); Cn is drawn 1.2 um wide with
    # l = (C/fF - 0.096) / 1.88 um (area and edge of the kit model)
    values = (spice_params("spice/fumefilter.spice", "cn") + spice_params("spice/biquad_lq.spice", "cn")
              + spice_params("spice/biquad_hq.spice", "cn"))
    assert len(values) >= 4
    for cn in values:
        length = (cn - 0.096) / 1.88
        assert length >= 1.14 and 1.2 * length >= 1.30, f"Cn = {cn} fF is below the smallest legal MIM"


def test_other_caps_are_legal_squares():
    # every other cap_cmim of a biquad is a square of side (sqrt(0.0256 + 6 C/fF) - 0.16) / 3 um
    for path in ("spice/fumefilter.spice", "spice/biquad_lq.spice", "spice/biquad_hq.spice"):
        for key in ("ca", "cb", "cq", "cbk", "cu", "cx"):
            for c in spice_params(path, key):
                assert (math.sqrt(0.0256 + 6 * c) - 0.16) / 3 >= 1.14, f"{path}: {key} = {c} fF"


def test_netlist_caps_are_capdesigns():
    # the netlists' CA, CB, CQ and bank are capdesign's ratios, to the 0.01 fF that they carry
    import netlist
    root = os.path.join(os.path.dirname(__file__), "..")
    for k, name in ((1, "bq1"), (2, "bq2"), (3, "bq3")):
        caps = netlist.biquad_caps(root, k)[1]
        ref = capdesign.capacitors(name)
        for key in ("ca", "cb", "cq", "cbk"):
            assert caps[key] == pytest.approx(ref[key], abs=0.006e-15), f"{name} {key}"
        assert caps["cu"] == pytest.approx(ref["cin"], abs=0.006e-15), f"{name} cu"


def test_split_sampling_cap_is_legal_and_as_designed():
    # Cin = kr cu + (1 - kr) cu: both parts legal squares; each kr is capdesign.RAMP_SHARE's
    import re
    import capdesign

    def kr(path):
        with open(os.path.join(os.path.dirname(__file__), "..", path)) as handle:
            return [float(v) for v in re.findall(r"\bkr=([0-9.]+)\s", handle.read())]
    top, lq, hq = kr("spice/fumefilter.spice"), kr("spice/biquad_lq.spice"), kr("spice/biquad_hq.spice")
    assert len(top) == 2 and lq == [top[0]] and len(hq) == 1
    shares = {"bq1": top[0], "bq2": top[1], "bq3": hq[0]}
    assert shares == pytest.approx(capdesign.RAMP_SHARE)
    for kr in shares.values():
        for c in (kr * 25, (1 - kr) * 25):
            assert (math.sqrt(0.0256 + 6 * c) - 0.16) / 3 >= 1.14, f"kr = {kr}: {c} fF"


def test_generated_logic_boundary_is_up_to_date():
    import subprocess
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "gen_logic_io.py")
    assert subprocess.run([sys.executable, script, "--check"]).returncode == 0


def test_generated_clock_is_up_to_date():
    import subprocess
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "gen_clock.py")
    assert subprocess.run([sys.executable, script, "--check"]).returncode == 0


def test_clock_edges_are_exact_and_periodic():
    import gen_clock
    text = gen_clock.text()
    times = [float(w[:-1]) for w in text.split() if w.endswith("n") and w[:-1].replace(".", "").isdigit()]
    rises = times[0::4]
    assert rises[0] == 4000.0 and rises[1] - rises[0] == 7812.5 and rises[-1] - rises[-2] == 7812.5
    assert len(rises) == gen_clock.CLOCKS
