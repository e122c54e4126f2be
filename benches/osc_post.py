#!/usr/bin/env python3
"""Figures of an osc bench from the waveform that its deck wrote (osc.txt in $SIGNOFF_DIR)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402

TCLK0 = 2e-6          # the deck's first clock rise
TCLK = 7.8125e-6
TREL = TCLK0 + 4 * TCLK + 20e-9   # reset released (mode bits change 20 ns after the clock rise)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    times, (v1, vag, vpre) = measure.read_table(os.path.join(folder, "osc.txt"), 3)
    sig = [a - b for a, b in zip(v1, vag)]
    t_rel = TREL + TCLK / 4          # middle of the first phi1 after the release
    release = measure.sample_at(times, sig, [t_rel])[0]
    pre = measure.sample_at(times, [a - b for a, b in zip(vpre, vag)], [t_rel])[0]
    peak, drift, freq = measure.oscillation(times, sig, 0.0, TREL + 0.5e-3, 0.150)
    print(f"peak_mv = {peak * 1e3:.2f}")
    print(f"drift_pct = {drift:.3f}")
    print(f"freq_hz = {freq:.1f}")
    print(f"release_mv = {release * 1e3:.2f}")
    print(f"vpre_mv = {pre * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as err:
        print(f"osc_post: {err}", file=sys.stderr)
        sys.exit(1)
