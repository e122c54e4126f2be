"""Tests of scripts/netlist.py on the project's own netlists and on garbled text."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import netlist  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_biquad_caps_from_the_top_level_and_the_cell():
    cell, caps = netlist.biquad_caps(ROOT, 2)
    assert cell == "biquad_lq"
    assert caps["ca"] == pytest.approx(191.41e-15)
    assert caps["cbk"] == pytest.approx(957.05e-15)
    cell, caps = netlist.biquad_caps(ROOT, 3)
    assert cell == "biquad_hq"
    assert caps["ca"] == pytest.approx(419.13e-15)
    assert caps["cu"] == pytest.approx(25e-15)


def test_no_such_biquad_or_parameter():
    with pytest.raises(MeasureError):
        netlist.biquad_caps(ROOT, 4)
    with pytest.raises(MeasureError):
        netlist.param_value(["ca=1x2f"], "ca")
    with pytest.raises(MeasureError):
        netlist.param_value(["cb=1f"], "ca")
