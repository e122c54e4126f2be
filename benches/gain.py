#!/usr/bin/env python3
"""gain: the whole IP in filter mode, gain at 1.00 kHz relative to DC."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import measure  # noqa: E402
import ngrun  # noqa: E402
import scmodel  # noqa: E402
from ngrun import TCLK  # noqa: E402

TCLK0 = 4e-6          # first clock rise; the state presets hold before it
AMP = 0.150
OTA_OUTS = ["xdut.v1_1", "xdut.v2_1", "xdut.v1_2", "xdut.v2_2", "xdut.v1_3", "out"]
INNER = {1: "xdut.xbq1", 2: "xdut.xbq2", 3: "xdut.xbq3"}


def stimulus(kind):
    """Input source (against the IP's vag pin) and the logic's inputs: reset released after two
    clocks, nothing shifted, no start: the logic holds the filter mode."""
    source = {"sine": f"vin in_src vag sin(0 {AMP} 1k 0 0 0)",
              "dcp": f"vin in_src vag dc {AMP}", "dcn": f"vin in_src vag dc {-AMP}",
              "idle": "vin in_src vag dc 0"}[kind]
    return [source, f"vrst rst_src 0 pwl(0 0 {TCLK0 + 2 * TCLK + 20e-9} 0 {TCLK0 + 2 * TCLK + 22e-9} {{vdd}})",
            "vsen sen_src 0 dc 0", "vsdi sdi_src 0 dc 0", "vsta start_src 0 dc 0"]


def presets(state, vag, vcm):
    """.ic lines: v1, v2 and the capacitors' output plates a1, a2 at their states, summing nodes at vcm."""
    lines = []
    for k, (v1, v2) in enumerate(state, 1):
        n1 = f"xdut.v1_{k}"
        n2 = "out" if k == 3 else f"xdut.v2_{k}"
        inner = INNER[k]
        lines.append(f".ic v({n1})={vag + v1:.6f} v({inner}.a1)={vag + v1:.6f} v({inner}.s1)={vcm:.6f}")
        lines.append(f".ic v({n2})={vag + v2:.6f} v({inner}.a2)={vag + v2:.6f} v({inner}.s2)={vcm:.6f}")
    return lines


def transient(name, kind, state, vag, vcm, clocks):
    stop = TCLK0 + clocks * TCLK
    saves = " ".join(f"v({n})" for n in OTA_OUTS)
    lines = ngrun.preamble(f"gain: {name}", TCLK0) + stimulus(kind) + presets(state, vag, vcm)
    lines += [f".save v(out) v(vag) {saves}", ".control", f"tran 20n {stop} 0 {ngrun.TMAX}",
              f"wrdata {name}.txt v(out) v(vag) {saves}", ".endc"]
    log, cpu = ngrun.run(name, lines, [f"{name}.txt"])
    times, cols = measure.read_table(os.path.join(ngrun.env("SIGNOFF_DIR"), f"{name}.txt"), 2 + len(OTA_OUTS))
    return times, cols, cpu


def phi1_samples(times, values, clocks, first=0):
    """values in the middle of phi1 of clocks first .. first+clocks-1."""
    return measure.sample_at(times, values, [TCLK0 + (first + n) * TCLK + TCLK / 4 for n in range(clocks)])


def main():
    vdd = float(ngrun.env("SIGNOFF_VDD"))
    # 1. the references at this corner, from a short idle run
    # every integrator preset at rest about nominal levels: an SC integrator has no DC path, and
    # without presets ngspice finds no operating point (notes/whole-ip-operating-point.md)
    lines = ngrun.preamble("gain: references", TCLK0) + stimulus("idle")
    lines += presets(scmodel.dc_state(0.0), vdd / 2, 0.35 * vdd / 1.2)
    lines += [".save v(vag) v(xdut.vcm)", ".control", f"tran 20n {TCLK0 + 3 * TCLK} 0 {ngrun.TMAX}",
              f"meas tran vag_v avg v(vag) from={TCLK0 + TCLK} to={TCLK0 + 3 * TCLK}",
              f"meas tran vcm_v avg v(xdut.vcm) from={TCLK0 + TCLK} to={TCLK0 + 3 * TCLK}",
              "print vag_v vcm_v", ".endc"]
    log, _ = ngrun.run("refs", lines)
    vag, vcm = ngrun.value(log, "vag_v"), ngrun.value(log, "vcm_v")

    # 2. two periods at 1 kHz from the periodic steady state
    state = scmodel.steady_state(AMP, 1e3, TCLK0)
    times, cols, cpu = transient("sine", "sine", state, vag, vcm, 258)
    out = [a - b for a, b in zip(cols[0], cols[1])]
    tone = measure.tone(phi1_samples(times, out, 256, first=1), 128)
    swing = max(measure.excursion(c, vdd / 2) for c in cols[2:])

    # 3. the DC pair
    dc = {}
    for kind, level in (("dcp", AMP), ("dcn", -AMP)):
        t, c, _ = transient(kind, kind, scmodel.dc_state(level), vag, vcm, 8)
        o = [a - b for a, b in zip(c[0], c[1])]
        samples = phi1_samples(t, o, 4, first=4)
        dc[kind] = sum(samples) / len(samples)
        swing = max(swing, max(measure.excursion(x, vdd / 2) for x in c[2:]))

    print(f"gain_1k_db = {measure.gain_db(tone, dc['dcp'], dc['dcn']):.4f}")
    print(f"swing_mv = {swing * 1e3:.2f}")
    print(f"dc_gain = {(dc['dcp'] - dc['dcn']) / (2 * AMP):.5f}")
    print(f"tone_mv = {tone * 1e3:.3f}")
    print(f"vag_mv = {vag * 1e3:.2f}")
    print(f"cpu_s_per_clock = {cpu / 258:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, ngrun.RunError) as err:
        print(f"gain: {err}", file=sys.stderr)
        sys.exit(1)
