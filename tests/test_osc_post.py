"""Short tests of benches/osc_post.py on synthetic files: known peak, drift, frequency and charges,
unequal half-peaks in both orders, the sign of the release and of the clamp charges, and missing or
garbled input, which must fail."""
import importlib.util
import math
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("osc_post", os.path.join(HERE, "..", "benches", "osc_post.py"))
osc_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(osc_post)
MeasureError = osc_post.MeasureError

F = 1000.0
VAG = 0.6
CN, CX = 2.3e-15, 460e-15


def write_run(folder, tops, bots, q_tops=None, q_bots=None, step=2e-6, t_end=5.1e-3, sign=1.0,
              cpu="cpu_seconds 120.5\n"):
    """Files of one osc run: from the release, v1 - vag starts at its top peak (cosine); period k
    (rising crossing to the next, k = 0 the part-period after the release) has half-peaks tops[k],
    bots[k]; x - sx rises by q_tops[k]/Cx over the positive half and falls by q_bots[k]/Cx."""
    n = len(tops)
    q_tops = q_tops or [10e-15] * n
    q_bots = q_bots or [10e-15] * n
    rows, rows_x = [], []
    levels = [0.0]
    for k in range(n):                       # level of x - sx at each period's rising crossing
        levels.append(levels[-1] + (q_tops[k] - q_bots[k]) / CX)
    t = 0.0
    while t <= t_end + 1e-12:
        if t < osc_post.TREL:
            u, y = 0.0, 0.0
        else:
            phi = 2 * math.pi * F * (t - osc_post.TREL) + math.pi / 2   # top peak at the release
            k = int(phi // (2 * math.pi))         # rising crossings at phi = 2 pi k; k = 0 first part
            within = phi - 2 * math.pi * k
            k = min(k, n - 1)
            s = math.sin(within)
            u = (tops[k] if s >= 0 else bots[k]) * s
            if within < math.pi:
                y = levels[k] + q_tops[k] / CX * (1 - math.cos(within)) / 2
            else:
                y = levels[k] + q_tops[k] / CX - q_bots[k] / CX * (1 - math.cos(within - math.pi)) / 2
        v1 = VAG + sign * u
        rows.append(f"{t:.9e} {v1:.9e} {t:.9e} {VAG:.9e} {t:.9e} {VAG + 0.145:.9e}\n")
        rows_x.append(f"{t:.9e} {0.6 + y:.9e} {t:.9e} {0.35:.9e}\n")
        t += step
    (folder / "osc.txt").write_text("".join(rows))
    (folder / "osc_lim.txt").write_text("".join(rows_x))
    (folder / "osc_caps.txt").write_text(f"{CN:.6e} {CX:.6e}\n")
    (folder / "osc_cpu.txt").write_text(cpu)


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert osc_post.main() == 0
    out = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def test_known_peak_frequency_release_and_charges(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [0.130] * 6, [0.130] * 6)
    fig = run(tmp_path, monkeypatch, capsys)
    assert fig["peak_mv"] == pytest.approx(130.0, abs=0.2)      # not 65 or 260 (factor 2)
    assert fig["drift_pct"] == pytest.approx(0.0, abs=0.1)
    assert fig["freq_hz"] == pytest.approx(1000.0, rel=2e-3)
    assert fig["release_mv"] == pytest.approx(130.0, abs=0.2)   # v1 above vag: positive
    assert fig["vpre_mv"] == pytest.approx(145.0, abs=0.01)
    # feed: Cn fclk A / (pi f) = 2.3 fF * 128 kHz * 130 mV / (pi * 1 kHz) = 12.18 fC
    assert fig["q_feed_fc"] == pytest.approx(12.18, rel=0.01)
    assert fig["q_clamp_fc"] == pytest.approx(10.0, rel=0.01)
    assert fig["cpu_s_per_clock"] == pytest.approx(120.5 / (5.1e-3 / 7.8125e-6), rel=0.01)
    assert fig["n_halves"] == 8                                # from 0.5 ms to the end


def test_four_periods_pass_fewer_fail(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [0.130] * 6, [0.130] * 6, t_end=4.7e-3)  # 4.2 periods: 7 complete halves
    assert run(tmp_path, monkeypatch, capsys)["n_halves"] == 7
    write_run(tmp_path, [0.130] * 6, [0.130] * 6, t_end=4.2e-3)  # 6 complete half-cycles
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        osc_post.main()


def test_drift_between_consecutive_periods(tmp_path, monkeypatch, capsys):
    tops = [0.150, 0.150, 0.150, 0.156, 0.150, 0.150]
    write_run(tmp_path, tops, [0.150] * 6)
    fig = run(tmp_path, monkeypatch, capsys)
    assert fig["drift_pct"] == pytest.approx(4.0, abs=0.1)      # 150 -> 156 mV on the top side
    assert fig["peak_max_mv"] == pytest.approx(156.0, abs=0.2)
    bots = [0.150, 0.150, 0.147, 0.150, 0.150, 0.150]
    write_run(tmp_path, [0.150] * 6, bots)
    fig = run(tmp_path, monkeypatch, capsys)
    assert fig["drift_pct"] == pytest.approx(2.04, abs=0.05)    # 147 -> 150 mV on the bottom side
    assert fig["peak_min_mv"] == pytest.approx(147.0, abs=0.2)


@pytest.mark.parametrize("top,bot", [(0.190, 0.130), (0.130, 0.190)])
def test_unequal_halves_either_order(tmp_path, monkeypatch, capsys, top, bot):
    write_run(tmp_path, [top] * 6, [bot] * 6)
    fig = run(tmp_path, monkeypatch, capsys)
    assert fig["peak_mv"] == pytest.approx(190.0, abs=0.3)      # farthest from 150 mV, either side
    assert fig["peak_min_mv"] == pytest.approx(130.0, abs=0.3)
    assert fig["peak_max_mv"] == pytest.approx(190.0, abs=0.3)


@pytest.mark.parametrize("qt,qb", [(12e-15, 8e-15), (8e-15, 12e-15)])
def test_clamp_charges_keep_their_sides(tmp_path, monkeypatch, capsys, qt, qb):
    write_run(tmp_path, [0.150] * 6, [0.150] * 6, [qt] * 6, [qb] * 6)
    fig = run(tmp_path, monkeypatch, capsys)
    assert fig["q_clamp_top_fc"] == pytest.approx(qt * 1e15, rel=0.02)
    assert fig["q_clamp_bot_fc"] == pytest.approx(qb * 1e15, rel=0.02)


def test_release_below_vag_is_negative(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [0.150] * 6, [0.150] * 6, sign=-1.0)
    fig = run(tmp_path, monkeypatch, capsys)
    assert fig["release_mv"] == pytest.approx(-150.0, abs=0.2)


def test_missing_and_garbled_input_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):                           # nothing written
        osc_post.main()
    write_run(tmp_path, [0.150] * 6, [0.150] * 6)
    (tmp_path / "osc_caps.txt").write_text("2.3e-15 abc\n")
    with pytest.raises(MeasureError):
        osc_post.main()
    write_run(tmp_path, [0.150] * 6, [0.150] * 6, cpu="no time here\n")
    with pytest.raises(MeasureError):
        osc_post.main()
    write_run(tmp_path, [0.150] * 6, [0.150] * 6)
    (tmp_path / "osc_lim.txt").write_text("0 0.6 0 0.35\n1e-6 0.6 1e-6 0.35\n")
    with pytest.raises(MeasureError):                           # time bases differ
        osc_post.main()
    write_run(tmp_path, [0.150] * 6, [0.150] * 6)
    text = (tmp_path / "osc.txt").read_text().splitlines()
    text[100] = text[100] + " 7"
    (tmp_path / "osc.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):                           # a row with a column too many
        osc_post.main()


def test_dead_oscillator_fails(tmp_path, monkeypatch):
    write_run(tmp_path, [0.0] * 6, [0.0] * 6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        osc_post.main()
