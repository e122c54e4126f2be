#!/usr/bin/env python3
"""Figures of benches/bias_start.sp from the files its deck wrote (doc/design.md, bias_start)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

LINES = ["vbp", "vcp", "vbn", "vcn", "vag", "vcm", "vpre"]
FROM_VDD = {"vbp", "vcp"}       # PMOS gate lines: the band is 1 % of their distance from vdd
COPIES = ["a", "b"]             # a: 1 us ramp, b: 1 ms ramp
BAND = 0.01


def read_op(path):
    """The operating point's row: the ramps' lengths, each copy's supply, then each copy's lines."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}") from None
    count = 4 + len(LINES) * len(COPIES)
    if len(words) != 2 * count:
        raise MeasureError(f"{path}: {len(words)} numbers, expected {2 * count}")
    try:
        values = [float(w) for w in words[1::2]]
    except ValueError as err:
        raise MeasureError(f"{path}: {err}") from None
    ramps = dict(zip(COPIES, values[0:2]))
    supply = dict(zip(COPIES, values[2:4]))
    lines = {}
    for k, c in enumerate(COPIES):
        for j, n in enumerate(LINES):
            lines[n + c] = values[4 + k * len(LINES) + j]
    return ramps, supply, lines


def figures(ramps, supply, op, times, tran):
    """Settle of each line after its copy's ramp, in us, and the worst; a line that ends outside
    its band counts in `unsettled` and gives the record's length from the ramp's end."""
    out, unsettled = {}, 0
    for c in COPIES:
        for n in LINES:
            ref = op[n + c]
            tol = BAND * ((supply[c] - ref) if n in FROM_VDD else ref)
            if tol <= 0:
                raise MeasureError(f"{n}{c}: operating point {ref:.4f} V leaves no band")
            t, settled = measure.settle_time(times, tran[n + c], ref, tol, ramps[c])
            out[f"settle_us_{n}_{c}"] = t * 1e6
            unsettled += 0 if settled else 1
    out["unsettled"] = unsettled
    out["settle_us"] = max(v for k, v in out.items() if k.startswith("settle_us_"))
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    ramps, supply, op = read_op(os.path.join(folder, "bias_start_op.txt"))
    if not (0 < ramps["a"] < ramps["b"]):
        raise MeasureError(f"ramps {ramps}")
    names = ["vdda", "vddb"] + [n + c for c in COPIES for n in LINES]
    times, cols = measure.read_table(os.path.join(folder, "bias_start_tran.txt"), len(names))
    tran = dict(zip(names, cols))
    for c in COPIES:
        end = measure.sample_at(times, tran["vdd" + c], [ramps[c]])[0]
        if abs(end - supply[c]) > 1e-3 * supply[c]:
            raise MeasureError(f"supply {c} is {end:.4f} V at its ramp's end, not {supply[c]:.4f} V")
    fig = figures(ramps, supply, op, times, tran)
    print(f"vag_op_mv = {op['vaga'] * 1e3:.2f}")
    print(f"vcm_op_mv = {op['vcma'] * 1e3:.2f}")
    print(f"vbn_op_mv = {op['vbna'] * 1e3:.2f}")
    for name, value in fig.items():
        print(f"{name} = {value:d}" if name == "unsettled" else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as err:
        print(f"bias_start_post: {err}", file=sys.stderr)
        sys.exit(1)
