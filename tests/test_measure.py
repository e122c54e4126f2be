"""Short tests of scripts/measure.py: known answers, worst-picking in both orders, bad input."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def sine(n, amplitude, per_period, offset=0.0, phase=0.3):
    return [offset + amplitude * math.sin(2 * math.pi * k / per_period + phase) for k in range(n)]


def test_tone_known_amplitude_and_offset_ignored():
    assert measure.tone(sine(256, 0.106, 128, offset=0.6), 128) == pytest.approx(0.106, rel=1e-9)


def test_tone_rejects_part_period():
    with pytest.raises(MeasureError):
        measure.tone(sine(200, 0.1, 128), 128)


def test_gain_db_minus_3():
    # 150 mV DC pair gives +-150 mV out; 106.07 mV at 1 kHz is -3.01 dB, not -6 (factor 2) nor +3
    assert measure.gain_db(0.10607, 0.75, 0.45) == pytest.approx(-3.01, abs=0.01)


def test_gain_db_swapped_dc_pair_fails():
    with pytest.raises(MeasureError):
        measure.gain_db(0.1, 0.45, 0.75)


def osc_wave(peaks, per=1e-3, points=400, centre=0.6):
    """Periods of a sine whose top and bottom half-peaks are given per period."""
    t, v = [-per / points], [centre - 0.001]   # just below the centre, so the first period counts
    for p, (top, bot) in enumerate(peaks):
        for k in range(points):
            x = k / points
            amp = top if x < 0.5 else bot
            t.append((p + x) * per)
            v.append(centre + amp * math.sin(2 * math.pi * x))
    t.append(len(peaks) * per)
    v.append(centre)
    return t, v


def test_oscillation_peak_drift_frequency():
    t, v = osc_wave([(0.150, 0.150), (0.150, 0.120), (0.150, 0.126)])
    # start just before the first crossing so that all three periods count
    peak, drift, freq = measure.oscillation(t, v, 0.6, -2e-6, 0.150)
    assert peak == pytest.approx(0.120, abs=1e-3)     # farthest from 150 mV
    assert drift == pytest.approx(20.0, abs=0.2)      # 150 -> 120 on the bottom side
    assert freq == pytest.approx(1000.0, rel=1e-3)


def test_oscillation_worst_in_both_orders():
    t, v = osc_wave([(0.150, 0.150), (0.190, 0.150), (0.150, 0.150)])
    peak_a, drift_a, _ = measure.oscillation(t, v, 0.6, -2e-6, 0.150)
    t, v = osc_wave([(0.190, 0.150), (0.150, 0.150), (0.150, 0.150)])
    peak_b, drift_b, _ = measure.oscillation(t, v, 0.6, -2e-6, 0.150)
    assert peak_a == pytest.approx(0.190, abs=1e-3) and peak_b == pytest.approx(0.190, abs=1e-3)
    assert drift_a == pytest.approx(26.7, abs=0.3)    # 150 -> 190 is the larger of the two changes
    assert drift_b == pytest.approx(21.1, abs=0.3)    # 190 -> 150


def test_oscillation_dead_generator_fails():
    t = [k * 1e-5 for k in range(400)]
    with pytest.raises(MeasureError):
        measure.oscillation(t, [0.6] * 400, 0.6, 0.0, 0.150)


def test_bits_to_count_msb_first():
    assert measure.bits_to_count([0, 1, 1, 0, 0, 0, 0, 0]) == 96
    assert measure.bits_to_count([0, 0, 0, 0, 0, 1, 1, 0]) == 6


def test_bits_to_count_garbled():
    with pytest.raises(MeasureError):
        measure.bits_to_count([0, 1, 1])
    with pytest.raises(MeasureError):
        measure.bits_to_count([0, 1, 2, 0, 0, 0, 0, 0])


def test_logic_levels_rejects_midrail():
    assert measure.logic_levels([0.01, 1.19], 1.2) == [0, 1]
    with pytest.raises(MeasureError):
        measure.logic_levels([0.6], 1.2)


def test_deviation_sign():
    assert measure.deviation_pct(106, 96) == pytest.approx(10.42, abs=0.01)
    assert measure.deviation_pct(86, 96) == pytest.approx(-10.42, abs=0.01)


def test_excursion_picks_worst_either_side():
    assert measure.excursion([0.65, 0.42, 0.7], 0.6) == pytest.approx(0.18)
    assert measure.excursion([0.7, 0.42, 0.65], 0.6) == pytest.approx(0.18)


def test_read_table(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("0 1 0 2\n1e-6 1.5 1e-6 2.5\n")
    t, (a, b) = measure.read_table(p, 2)
    assert t == [0, 1e-6] and a == [1, 1.5] and b == [2, 2.5]


def test_read_table_garbled_and_missing(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("0 1 0\n")
    with pytest.raises(MeasureError):
        measure.read_table(p, 2)
    p.write_text("0 1 0 x\n1 2 1 3\n")
    with pytest.raises(MeasureError):
        measure.read_table(p, 2)
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "none.txt", 2)


def test_sample_at():
    assert measure.sample_at([0, 1, 2], [0, 10, 0], [0.5, 1.5]) == [5, 5]
    with pytest.raises(MeasureError):
        measure.sample_at([0, 1], [0, 1], [2])


def test_analysis_seconds_known_value():
    log = "Total analysis time (seconds) = 99.9\nTransient analysis time = 12.5\n"
    assert measure.analysis_seconds(log) == pytest.approx(12.5)


def test_analysis_seconds_missing_or_doubled_fails():
    with pytest.raises(MeasureError):
        measure.analysis_seconds("Total analysis time (seconds) = 3\n")
    with pytest.raises(MeasureError):
        measure.analysis_seconds("Transient analysis time = 1\nTransient analysis time = 2\n")


def test_analysis_seconds_garbled_fails():
    with pytest.raises(MeasureError):
        measure.analysis_seconds("Transient analysis time = fast\n")


def test_settle_time_interpolates_the_last_band_entry():
    # 1 V target, 10 mV band: outside at 2 (0.95), inside at 3 (0.995): entry where |v - 1| = 0.01
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.5, 0.95, 0.995, 1.0]
    t, settled = measure.settle_time(times, values, 1.0, 0.01, 1.0)
    assert settled
    assert t == pytest.approx(2.0 + 0.04 / 0.045 - 1.0)


def test_settle_time_counts_a_late_excursion_and_zero_when_inside_from_start():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    # inside, out (a kick), back inside: the settle is the return, not the first entry
    t, settled = measure.settle_time(times, [1.0, 1.0, 1.2, 1.0, 1.0], 1.0, 0.01, 0.5)
    assert settled and t > 2.0
    # inside from the start on: no settle time
    assert measure.settle_time(times, [0.0, 1.0, 1.0, 1.0, 1.0], 1.0, 0.01, 1.0) == (0.0, True)


def test_settle_time_never_settled_is_a_lower_bound_and_bad_band_fails():
    times = [0.0, 1.0, 2.0]
    assert measure.settle_time(times, [0.0, 0.1, 0.2], 1.0, 0.01, 0.5) == (1.5, False)
    with pytest.raises(MeasureError):
        measure.settle_time(times, [0.0, 0.1, 0.2], 1.0, 0.0, 0.5)
    with pytest.raises(MeasureError):
        measure.settle_time(times, [0.0, 0.1, 0.2], 1.0, 0.01, 5.0)
