#!/usr/bin/env python3
"""cost_post.py CLOCKS: cpu_s_per_clock of a plain deck's run from its run.log (doc/design.md, idd)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402


def main(argv):
    if len(argv) != 1:
        raise measure.MeasureError("usage: cost_post.py CLOCKS")
    clocks = float(argv[0])
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    with open(path) as handle:
        seconds = measure.analysis_seconds(handle.read())
    print(f"cpu_s_per_clock = {seconds / clocks:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (measure.MeasureError, OSError, ValueError) as err:
        print(f"cost_post: {err}", file=sys.stderr)
        sys.exit(1)
