#!/usr/bin/env python3
"""phase1..3: the whole IP with its logic (d_cosim) running one test phase."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import bistcount  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from ngrun import TCLK  # noqa: E402

TCLK0 = 4e-6          # first clock rise; the state presets hold before it
PHASES = {1: (1, 2, 3), 2: (2, 3, 1), 3: (3, 1, 2)}
MODE = {"G": 0b01, "T": 0b00, "A": 0b10}
SHIFT_AT = 4          # first clock rise that shifts a configuration bit in
START_AT = 13         # clock rise that sees start rise
LAST = 640            # the run's bound in clocks: the controller ends every phase before it (settle,
                      # integrate and the ramp's 255 are each bounded); done must rise before it


def config(phase):
    g, t, a = PHASES[phase]
    modes = {g: MODE["G"], t: MODE["T"], a: MODE["A"]}
    return (phase << 6) | (modes[3] << 4) | (modes[2] << 2) | modes[1]


def typical(phase):
    """The typical count stored with the controller's band, and the phase's settle length."""
    try:
        counts, settles = bistcount.read_bands(os.path.join(ngrun.ROOT, "rtl", "bist_bands.svh"))
    except bistcount.CountError as err:
        raise ngrun.RunError(str(err)) from err
    return counts[phase], settles[phase]


def mid_phi1_states(times, values, vag, first, last):
    """values - vag at the middle of phi1 of each clock from rise `first` to rise `last`: where the
    SC circuit defines T's outputs and A.v1 (A holds its state on v1 only in phi1), clear of the
    edges' spikes."""
    mids = [rise(k) + TCLK / 4 for k in range(first, last + 1)]
    return [x - g for x, g in zip(measure.sample_at(times, values, mids), measure.sample_at(times, vag, mids))]


def clock_of(t):
    """The clock (counted from TCLK0's rise 0) in which time t lies."""
    return int((t - TCLK0) // TCLK)


def analyzer_steps(times, col, a, vdd, t_rel, t_done):
    """The clocks at which A's trip ends (its ramp input lax toggles for the last time before its
    input switch lin first toggles) and integrate starts (lin's first toggle): lax toggles only in
    the trip and the ramp, lin only in integrate."""
    lin = [t for t in measure.crossings(times, col[f"xdut.c{a}_t_lin"], vdd / 2)
           + measure.crossings(times, col[f"xdut.c{a}_t_lin"], vdd / 2, False) if t_rel < t < t_done]
    if not lin:
        raise measure.MeasureError("A's input switch never toggled: no integrate")
    t_int = min(lin)
    lax = [t for t in measure.crossings(times, col[f"xdut.c{a}_t_lax"], vdd / 2)
           + measure.crossings(times, col[f"xdut.c{a}_t_lax"], vdd / 2, False) if t_rel < t < t_int]
    if not lax:
        raise measure.MeasureError("A's ramp input never toggled before integrate: no trip")
    return clock_of(max(lax)) + 1, clock_of(t_int)


def pwl(name, node, edges):
    """A PWL source stepping between 0 and vdd at the given (time, level) edges, 2 ns each."""
    def level_text(level):
        return "{vdd}" if level else "0"
    points, level = ["0 0"], 0
    for t, new in edges:
        if new != level:
            points += [f"{t:.9g} {level_text(level)}", f"{t + 2e-9:.9g} {level_text(new)}"]
            level = new
    return f"{name} {node} 0 pwl({' '.join(points)})"


def rise(n):
    return TCLK0 + n * TCLK


def stimulus(phase):
    bits = [(config(phase) >> (7 - k)) & 1 for k in range(8)]
    sen = [(rise(SHIFT_AT) - TCLK / 2, 1), (rise(SHIFT_AT + 7) + TCLK / 2, 0),
           (rise(START_AT + 1) + TCLK / 2, 1)]
    sdi = [(rise(SHIFT_AT + k) - TCLK / 2, b) for k, b in enumerate(bits)] + [(rise(SHIFT_AT + 7) + TCLK / 2, 0)]
    return ["vin in_src vag dc 0",
            pwl("vrst", "rst_src", [(rise(2) + 20e-9, 1)]),
            pwl("vsen", "sen_src", sen), pwl("vsdi", "sdi_src", sdi),
            pwl("vsta", "start_src", [(rise(START_AT) - TCLK / 2, 1), (rise(START_AT + 1) + TCLK / 2, 0)])]


# Forced breakpoints after each clock edge (how many, how far apart): ten, 3 ns apart. Without them
# the StrongARM's and its clock delay's iterates ran away at a comparator edge within a long step
# (notes/test-mode-edge-breakpoints.md).
BKPTS = (10, 3e-9)


def breakpoint_setting(text):
    """FUMEFILTER_BKPTS as (count, spacing in s): 'K' or 'K:S' with S in ns; None gives BKPTS."""
    if text is None:
        return BKPTS
    count, _, spacing = text.partition(":")
    try:
        setting = (int(count), float(spacing) * 1e-9 if spacing else BKPTS[1])
    except ValueError as err:
        raise ngrun.RunError(f"FUMEFILTER_BKPTS={text!r} is not K or K:S") from err
    if setting[0] < 0 or setting[1] <= 0:
        raise ngrun.RunError(f"FUMEFILTER_BKPTS={text!r} is out of range")
    return setting


def edge_breakpoints(count, spacing, last):
    """A source on a node of its own whose corners are breakpoints every `spacing` after each
    clock edge (count of them): the clock generator's delayed edges, the comparator's regeneration
    and the switches' edges fall there, and ngspice restarts each breakpoint with a short
    first-order step. Without them the iterates of a Schmitt trigger or the StrongARM ran away at
    the first long step into a regenerating edge, and ngspice, which retries a failed step from
    the last iterate, stopped with 'timestep too small' (notes/test-mode-edge-breakpoints.md). It
    adds no signal. The benches set none now (BKPTS); the study sets them to compare."""
    if count == 0:
        return []
    points = ["0 0"]
    for k in range(last + 12):
        for edge in (rise(k), rise(k) + TCLK / 2):
            points += [f"{edge + j * spacing:.12g} 0" for j in range(1, count + 1)]
    lines = ["vbkpt bkpt 0 pwl("]
    for i in range(0, len(points), 10):
        lines.append("+ " + " ".join(points[i:i + 10]))
    lines.append("+ )")
    lines.append("rbkpt bkpt 0 1k")
    return lines


def rest_presets(vdd):
    """.ic lines: every integrator at rest, outputs and capacitor plates at VDD/2, summing nodes at
    the nominal vcm (7/24 VDD)."""
    lines = []
    for k, inner in ((1, "xdut.xbq1"), (2, "xdut.xbq2"), (3, "xdut.xbq3")):
        mid, cm = vdd / 2, 7 * vdd / 24
        lines.append(f".ic v({node_v1(k)})={mid:.4f} v({inner}.a1)={mid:.4f} v({inner}.s1)={cm:.4f}")
        lines.append(f".ic v({node_v2(k)})={mid:.4f} v({inner}.a2)={mid:.4f} v({inner}.s2)={cm:.4f}")
    return lines


def node_v1(k):
    return f"xdut.v1_{k}"


def node_v2(k):
    return "out" if k == 3 else f"xdut.v2_{k}"


def segment(times, a_v1, vag, lax, first, clocks, vdd):
    """The analyzer's figures over a study segment of `clocks` clocks from clock rise `first`:
    A's state is A.v1 - vag at the middle of each phi1 (CDS: A holds it on v1 only in phi1). The
    trip ends when A's ramp-input switch lax, which toggles every clock only while A runs with its
    auxiliary input (the trip), toggles for the last time; from there A holds, its input plate at
    vag, and what it still adds a clock is its own charge. Returns a dict: trip_level_mv (A's state
    in the first phi1 of the hold), hold_step_mv (its mean change a clock over the hold: the
    analyzer's own charge delta) and states_mv (every clock's state). Fails where the run ended
    early, where A never ran, or where it held for fewer than three clocks."""
    mids = [rise(first + k) + TCLK / 4 for k in range(clocks)]
    if mids[-1] > times[-1]:
        raise measure.MeasureError(f"the run ended at {times[-1]:.4g} s, before the segment's last clock")
    states = [a - g for a, g in zip(measure.sample_at(times, a_v1, mids), measure.sample_at(times, vag, mids))]
    toggles = [t for t in measure.crossings(times, lax, vdd / 2) + measure.crossings(times, lax, vdd / 2, False)
               if t >= rise(first)]
    if len(toggles) < 4:
        raise measure.MeasureError("A's ramp-input switch never toggled in the segment: A never ran")
    hold = [k for k, m in enumerate(mids) if m > max(toggles)]
    if len(hold) < 3:
        raise measure.MeasureError("A held for fewer than three clocks of the segment")
    return {"trip_level_mv": states[hold[0]] * 1e3,
            "hold_step_mv": (states[hold[-1]] - states[hold[0]]) / (hold[-1] - hold[0]) * 1e3,
            "trip_clock": hold[0],
            "states_mv": [x * 1e3 for x in states]}


def segment_cost(log, clocks):
    """cpu_s_per_clock, points_per_clock and iterations_per_point of a study segment from the two
    `rusage` blocks of its log (at the segment's start and at its end)."""
    blocks = ngrun.rusage_blocks(log)
    if len(blocks) != 2:
        raise ngrun.RunError(f"expected two rusage blocks in the segment's log, found {len(blocks)}")
    start, end = blocks
    points = end["points"] - start["points"]
    if clocks <= 0 or points <= 0:
        raise ngrun.RunError("the segment has no clocks or no accepted points")
    return {"cpu_s_per_clock": (end["cpu_s"] - start["cpu_s"]) / clocks,
            "points_per_clock": points / clocks,
            "iterations_per_point": (end["iterations"] - start["iterations"]) / points}


def study_segment(phase, nodes, saves, lines, vdd):
    """FUMEFILTER_SEGMENT: run the segment, print its cost and the analyzer's figures."""
    clocks = int(os.environ["FUMEFILTER_SEGMENT"])
    if clocks < 8:
        raise ngrun.RunError("a segment needs at least 8 clocks")
    t0, t1 = rise(START_AT), rise(START_AT + clocks)
    lines += [f".save {saves}", ".control", f"stop when time > {t0:.9g}",
              f"tran 20n {t1:.9g} 0 {ngrun.TMAX_TEST}", "rusage trantime accept traniter", "delete all",
              "resume", "rusage trantime accept traniter", f"wrdata phase.txt {saves}", ".endc"]
    log, _ = ngrun.run(f"phase{phase}_segment", lines, ["phase.txt"])
    times, cols = measure.read_table(os.path.join(ngrun.env("SIGNOFF_DIR"), "phase.txt"), len(nodes))
    col = dict(zip(nodes, cols))
    a = PHASES[phase][2]
    cost = segment_cost(log, clocks)
    figs = segment(times, col[node_v1(a)], col["vag"], col[f"xdut.c{a}_t_lax"], START_AT, clocks, vdd)
    count, spacing = breakpoint_setting(os.environ.get("FUMEFILTER_BKPTS"))
    print(f"segment_clocks = {clocks}")
    print(f"tmax = {ngrun.TMAX_TEST}")
    print(f"breakpoints_per_clock = {2 * count}")
    print(f"breakpoint_spacing_ns = {spacing * 1e9:g}")
    for key, value in cost.items():
        print(f"{key} = {value:.3f}")
    print(f"trip_clock = {figs['trip_clock']}")
    for key in ("trip_level_mv", "hold_step_mv"):
        print(f"{key} = {figs[key]:.4f}")
    print("states_mv = " + " ".join(f"{x:.3f}" for x in figs["states_mv"]))
    return 0


def main(argv):
    phase = int(argv[0])
    if phase not in PHASES:
        raise ngrun.RunError(f"no phase {phase}")
    g, t, a = PHASES[phase]
    nodes = ["clk", "sdo", "done", "vag", "xdut.vpre", f"xdut.c{g}_t_rp1",
             node_v1(g), node_v1(t), node_v2(t), node_v1(a), f"xdut.c{a}_t_lax", f"xdut.c{a}_t_lin"]
    saves = " ".join(f"v({n})" for n in nodes)
    vdd = float(ngrun.env("SIGNOFF_VDD"))
    lines = ngrun.preamble(f"phase{phase}: G = BQ{g}, T = BQ{t}, A = BQ{a}", TCLK0) + stimulus(phase)
    lines += edge_breakpoints(*breakpoint_setting(os.environ.get("FUMEFILTER_BKPTS")), LAST)
    # integrators preset at rest about nominal levels: an SC integrator has no DC path, and without
    # presets ngspice finds no operating point (notes/whole-ip-operating-point.md)
    lines += rest_presets(vdd)
    if os.environ.get("FUMEFILTER_SEGMENT"):
        return study_segment(phase, nodes, saves, lines, vdd)
    lines += [f".save {saves}", ".control", f"stop when v(done) > {vdd / 2}",
              f"tran 20n {rise(LAST):.9g} 0 {ngrun.TMAX_TEST}",
              f"let tend = time[length(time) - 1] + {10 * TCLK:.9g}", "delete all",
              "stop when time > tend", "resume", f"wrdata phase.txt {saves}", ".endc"]
    _, cpu = ngrun.run(f"phase{phase}", lines, ["phase.txt"])
    times, cols = measure.read_table(os.path.join(ngrun.env("SIGNOFF_DIR"), "phase.txt"), len(nodes))
    col = dict(zip(nodes, cols))

    done_up = measure.crossings(times, col["done"], vdd / 2)
    if not done_up or done_up[0] > rise(LAST):
        raise ngrun.RunError(f"done did not rise within {LAST} clocks")
    t_done = done_up[0]
    if times[-1] < t_done + 8.5 * TCLK:
        raise ngrun.RunError("the run ended before the count was shifted out")
    # the count, shifted out on sdo from the clock at which done rose, MSB first
    sdo = measure.sample_at(times, col["sdo"], [t_done + (j + 0.5) * TCLK for j in range(8)])
    count = measure.bits_to_count(measure.logic_levels(sdo, vdd))
    # the release of reset: G's precharge switch opens
    falls = [x for x in measure.crossings(times, col[f"xdut.c{g}_t_rp1"], vdd / 2, rising=False)
             if x > rise(START_AT)]
    if not falls:
        raise ngrun.RunError("the generator never left reset")
    t_rel = falls[0]
    t_mid = t_rel + TCLK / 4          # middle of the first phi1 after the release
    vag_at = measure.sample_at(times, col["vag"], [t_mid])[0]
    g_rel = measure.sample_at(times, col[node_v1(g)], [t_mid])[0] - vag_at
    a_rel = measure.sample_at(times, col[node_v1(a)], [t_mid])[0] - vag_at
    vpre = measure.sample_at(times, col["xdut.vpre"], [t_mid])[0] - vag_at
    clocks = (times[-1] - TCLK0) / TCLK

    # states at mid-phi1 of every clock from the release to done
    c_rel, c_done = clock_of(t_rel) + 1, clock_of(t_done)
    states = {name: mid_phi1_states(times, col[name], col["vag"], c_rel, c_done)
              for name in (node_v1(a), node_v1(t), node_v2(t), node_v1(g))}
    c_hold, c_int = analyzer_steps(times, col, a, vdd, t_rel, t_done)
    trip_level = states[node_v1(a)][c_hold - c_rel]
    a_start = states[node_v1(a)][c_int - 1 - c_rel] - trip_level
    typ, settle = typical(phase)
    corner = ngrun.env("SIGNOFF_CORNER")
    try:
        model = bistcount.evaluate(phase, corner, settle)
    except bistcount.CountError as err:
        raise ngrun.RunError(f"the computed count: {err}") from err

    print(f"count = {count}")
    print(f"count_computed = {model['count']}")
    print(f"count_diff = {count - model['count']}")
    print(f"count_dev_pct = {measure.deviation_pct(count, typ):.2f}")
    print(f"settle_periods = {settle}")
    print(f"done_clock = {(t_done - TCLK0) / TCLK:.1f}")
    print(f"integrate_clock = {c_int - START_AT}")
    print(f"integrate_clock_computed = {model['integrate_clock']}")
    print(f"trip_level_mv = {trip_level * 1e3:.3f}")
    print(f"a_start_mv = {a_start * 1e3:.3f}")
    print(f"a_start_computed_mv = {model['a_start_mv']:.3f}")
    print(f"delta_share_pct = {model['delta_share_pct']:.2f}")
    print(f"startup_pct = {model['startup_pct']:.2f}")
    print(f"a_peak_mv = {max(abs(x) for x in states[node_v1(a)]) * 1e3:.2f}")
    print(f"t_v1_peak_mv = {max(abs(x) for x in states[node_v1(t)]) * 1e3:.2f}")
    print(f"t_v2_peak_mv = {max(abs(x) for x in states[node_v2(t)]) * 1e3:.2f}")
    print(f"g_peak_mv = {max(abs(x) for x in states[node_v1(g)]) * 1e3:.2f}")
    print(f"g_release_mv = {g_rel * 1e3:.2f}")
    print(f"vpre_mv = {vpre * 1e3:.2f}")
    print(f"a_release_mv = {a_rel * 1e3:.2f}")
    print(f"clocks = {clocks:.1f}")
    print(f"cpu_s_per_clock = {cpu / clocks:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (measure.MeasureError, ngrun.RunError, OSError, ValueError, IndexError) as err:
        print(f"phase: {err}", file=sys.stderr)
        sys.exit(1)
