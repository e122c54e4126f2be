#!/usr/bin/env python3
"""PNG of a phase bench's waveforms: G.v1, T's outputs and A.v1 against vag, done and sdo.

Usage: plot_phase.py PHASE_TXT OUT_PNG. Reads the phase bench's wrdata file (benches/phase.py names
its columns: clk sdo done vag vpre t_rp1 of G, G.v1 T.v1 T.v2 A.v1, t_lax and t_lin of A) and the
count and computed count from command.log beside it, for the title."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

NAMES = ["clk", "sdo", "done", "vag", "vpre", "rp1_G", "G.v1", "T.v1", "T.v2", "A.v1", "lax_A", "lin_A"]


def figures(log):
    """The bench's 'key = value' lines as a dict; count and count_computed must be there."""
    out = {}
    with open(log) as handle:
        for line in handle:
            key, sep, value = line.partition(" = ")
            if sep:
                out[key.strip()] = value.strip()
    for key in ("count", "count_computed"):
        if key not in out:
            raise measure.MeasureError(f"{log} has no {key}")
    return out


def main(argv):
    if len(argv) != 2:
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
    for name in ("G.v1", "T.v2", "A.v1"):
        ax.plot(ms, [(v - g) * 1e3 for v, g in zip(col[name], col["vag"])], lw=0.8, label=name)
    ax.set_ylabel("mV from vag")
    ax.legend(loc="upper right", fontsize=8)
    bx.plot(ms, col["done"], lw=0.8, label="done")
    bx.plot(ms, col["sdo"], lw=0.8, label="sdo (the count, MSB first, from done)")
    bx.set_xlabel("ms")
    folder = os.path.abspath(argv[0]).split(os.sep)
    ax.set_title(f"{folder[-3]} at {folder[-2]}: count {figs['count']} (computed {figs['count_computed']})",
                 fontsize=10)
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
