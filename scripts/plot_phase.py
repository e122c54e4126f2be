#!/usr/bin/env python3
"""PNG of a phase bench's waveforms: G.v1, T's outputs and A.v1 against vag, done and sdo.

Usage: plot_phase.py PHASE_TXT OUT_PNG [GAIN_LOG]. Reads the phase bench's wrdata file
(benches/phase.py names its columns: clk sdo done vag vpre t_rp1 of G, G.v1 T.v1 T.v2 A.v1, t_lax and
t_lin of A), the count and computed count from command.log beside it, and the gain bench's
gain_1k_db from GAIN_LOG where given, for the title; any of them missing fails."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402
import phase  # noqa: E402

NAMES = ["clk", "sdo", "done", "vag", "vpre", "rp1_G", "G.v1", "T.v1", "T.v2", "A.v1", "lax_A", "lin_A"]


def figures(log, keys=("count", "count_computed")):
    """A bench's 'key = value' lines as a dict; each of keys must be there."""
    out = {}
    with open(log) as handle:
        for line in handle:
            key, sep, value = line.partition(" = ")
            if sep:
                out[key.strip()] = value.strip()
    for key in keys:
        if key not in out:
            raise measure.MeasureError(f"{log} has no {key}")
    return out


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figs = figures(os.path.join(os.path.dirname(os.path.abspath(argv[0])), "command.log"))
    times, cols = measure.read_table(argv[0], len(NAMES))
    col = dict(zip(NAMES, cols))
    ms = [t * 1e3 for t in times]
    fig, (ax, bx) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 1])
    # each clock's state at mid-phi1, where the SC circuit defines it (A holds its state on v1 only
    # in phi1), clear of the edges' spikes
    last = phase.clock_of(times[-1]) - 1
    mids = [(phase.rise(k) + phase.TCLK / 4) * 1e3 for k in range(last + 1)]
    for name in ("G.v1", "T.v2", "A.v1"):
        states = phase.mid_phi1_states(times, col[name], col["vag"], 0, last)
        ax.plot(mids, [x * 1e3 for x in states], lw=0.9, label=name)
    ax.set_ylabel("mV from vag, mid-phi1")
    ax.legend(loc="upper right", fontsize=8)
    bx.plot(ms, col["done"], lw=0.8, label="done")
    bx.plot(ms, col["sdo"], lw=0.8, label="sdo (the count, MSB first, from done)")
    bx.set_xlabel("ms")
    folder = os.path.abspath(argv[0]).split(os.sep)
    title = f"{folder[-3]} at {folder[-2]}: count {figs['count']} (computed {figs['count_computed']})"
    if len(argv) == 3:
        title += f"; gain at 1 kHz {figures(argv[2], ('gain_1k_db',))['gain_1k_db']} dB"
    ax.set_title(title, fontsize=10)
    bx.legend(loc="upper left", fontsize=8)
    os.makedirs(os.path.dirname(os.path.abspath(argv[1])), exist_ok=True)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=80)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (measure.MeasureError, OSError) as err:
        print(f"plot_phase: {err}", file=sys.stderr)
        sys.exit(1)
