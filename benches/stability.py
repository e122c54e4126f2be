#!/usr/bin/env python3
"""stability: phase margin of every feedback amplifier of fumefilter, in its own network."""
import cmath
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ngrun  # noqa: E402
from measure import MeasureError  # noqa: E402
from netlist import instance_params, joined, param_value, subckt  # noqa: E402,F401

AC = "ac dec 40 100 300meg"
# the cells that the decks instantiate (signoff gives them in $SIGNOFF_NETLIST)
MODES = {"fil": 0b00, "osc": 0b01, "ana": 0b10, "rst": 0b11}
PHASES = {1: dict(p1=1, p1e=1, p2=0, p2e=0), 2: dict(p1=0, p1e=0, p2=1, p2e=1)}
# analyzer state of the integrating loop: integrate (run), the input sampled in phi1 (dpol 0) from in
ANA_STATE = dict(pre=0, dpol=0, aux=0, run=1, rst_n=1)

# Loops: (name, mode, phase, broken OTA). Integrating phases of every mode, the unity-gain loops
# (reset; analyzer: OTA1 in phi2, OTA2 throughout) and each OTA holding its state in the other phase
# of filter and oscillator modes (only its capacitor around it, the lightest loads).
LOOPS = [
    ("fil1", "fil", 1, 1), ("fil2", "fil", 2, 2),
    ("osc1", "osc", 1, 1), ("osc2", "osc", 2, 2),
    ("ana1", "ana", 1, 1), ("cds1", "ana", 2, 1), ("ana2", "ana", 1, 2),
    ("rst1", "rst", 1, 1), ("rst2", "rst", 1, 2),
    ("hfil1", "fil", 2, 1), ("hfil2", "fil", 1, 2),
    ("hosc1", "osc", 2, 1), ("hosc2", "osc", 1, 2),
]
BIQUADS = {1: ("biquad_lq", "xbq1"), 2: ("biquad_lq", "xbq2"), 3: ("biquad_hq", None)}


# ---------------------------------------------------------------- the switch decode, from the RTL
def decode_source(path=os.path.join(ROOT, "rtl", "sw_decode.sv")):
    """The always_comb assignments of rtl/sw_decode.sv as (name, python expression), in order."""
    with open(path) as handle:
        text = handle.read()
    body = re.search(r"always_comb\s+begin(.*?)\n\s*end\b", text, re.S)
    if not body:
        raise MeasureError(f"{path}: no always_comb block")
    assigns = []
    for line in body.group(1).splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        m = re.fullmatch(r"(\w+)\s*=\s*(.+);", line)
        if not m:
            raise MeasureError(f"{path}: cannot read '{line}'")
        expr = m.group(2)
        expr = re.sub(r"(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)", r"(\2 if \1 else \3)", expr)
        expr = expr.replace("2'b", "0b")
        if "~(" in expr or re.search(r"[^\w\s&|()~=.]", expr.replace(" if ", " ").replace(" else ", " ")):
            raise MeasureError(f"{path}: unsupported expression '{m.group(2)}'")
        expr = re.sub(r"~(\w+)", r"(1-\1)", expr)
        assigns.append((m.group(1), expr))
    outputs = re.findall(r"output\s+logic\s+([^;)]*?)(?=\s*(?:,\s*output|\)\s*;|$))", text, re.S)
    names = [n.strip() for group in outputs for n in group.split(",") if n.strip()]
    if not names:
        raise MeasureError(f"{path}: no outputs")
    return assigns, names


def decode(mode, phase, source=None, **state):
    """Every control net of one biquad (n_*, t_* and each t_ complement as t_*b) in the middle of a
    phase (1 or 2) of a mode (fil, osc, ana, rst), held long enough that the registers rl and runl
    equal the mode's reset and run."""
    assigns, outputs = source or decode_source()
    env = dict(ANA_STATE)
    env.update(state)
    env.update(PHASES[phase])
    env["mode"] = MODES[mode]
    env["rl"] = int(MODES[mode] == 0b11)
    env["runl"] = env["run"]
    for name, expr in assigns:
        env[name] = int(bool(eval(expr, {"__builtins__": {}}, env)))  # noqa: S307 (own RTL text)
    nets = {}
    for name in outputs:
        if name not in env:
            raise MeasureError(f"sw_decode: output {name} is never assigned")
        nets[name] = env[name]
    return nets


def control_level(port, nets):
    """The level (0/1) of a biquad port that is a control net; None for any other port."""
    if not port.startswith(("t_", "n_")):
        return None
    if port in nets:
        return nets[port]
    if port.endswith("b") and port[:-1] in nets:
        return 1 - nets[port[:-1]]
    raise MeasureError(f"control port {port} is not an output of the switch decode")


# ---------------------------------------------------------------- the netlist copies
def break_copy(text, name, ota, cn1_scale=None):
    """A copy of subckt `name` named NAME_bOTA with OTA `ota`'s inverting input on node brk, and
    brk, s1, s2 as its first ports. With cn1_scale, CA's switch cn1 is that many default tgates wide."""
    ports, params, body = subckt(text, name)
    node = f"s{ota}"
    hits = [k for k, l in enumerate(body)
            if re.match(rf"xo{ota}\s+\S+\s+\S+\s+\S+\s+{node}\s", l, re.I)]
    if len(hits) != 1:
        raise MeasureError(f"{name}: OTA{ota}'s inverting input on {node} found {len(hits)} times")
    words = body[hits[0]].split(";")[0].split()
    if words[-1].lower() != "ota" and "ota" not in [w.lower() for w in words[5:]]:
        raise MeasureError(f"{name}: xo{ota} is not an ota instance")
    words[4] = "brk"
    body = list(body)
    body[hits[0]] = " ".join(words)
    if cn1_scale is not None:
        cn = [k for k, l in enumerate(body) if re.match(r"xcn1\s", l, re.I)]
        if len(cn) != 1:
            raise MeasureError(f"{name}: cn1 found {len(cn)} times")
        words = [w for w in body[cn[0]].split(";")[0].split() if not re.match(r"w[np]=", w, re.I)]
        body[cn[0]] = " ".join(words) + f" wn={0.3 * cn1_scale:.4g}u wp={0.6 * cn1_scale:.4g}u"
    for extra in ("brk", "s1", "s2"):
        if extra in ports:
            raise MeasureError(f"{name}: {extra} is already a port")
    head = f".subckt {name}_b{ota} brk s1 s2 " + " ".join(ports) + " " + " ".join(params)
    return ports, params, "\n".join([head] + body + [f".ends {name}_b{ota}"])


# ---------------------------------------------------------------- the measurement
def loop_gain(vx, vy, iv):
    """Tian's loop gain from run 1's v(x), v(y) and run 2's i(vi), each a list of complex numbers."""
    if not (len(vx) == len(vy) == len(iv)) or not vx:
        raise MeasureError("loop gain: the runs' vectors differ in length or are empty")
    out = []
    for a, b, i in zip(vx, vy, iv):
        if a == 0 or i == 1:
            raise MeasureError("loop gain: a degenerate injection (v(x) = 0 or i(vi) = 1)")
        tv = -b / a
        ti = i / (1 - i)
        den = tv + ti + 2
        if den == 0:
            raise MeasureError("loop gain: Tv + Ti = -2")
        out.append((tv * ti - 1) / den)
    return out


def margin(freqs, gains):
    """(phase margin in deg, crossover in Hz) of a loop gain sampled at rising frequencies.

    The phase is followed from the first point (unwrapped); the margin is the least of
    180 + phase over every crossing of |T| through 1, the crossover the first falling one.
    Raises when |T| starts below 1, never falls through 1, or the input is not usable."""
    if len(freqs) != len(gains) or len(freqs) < 3:
        raise MeasureError("margin: fewer than three points or unequal lengths")
    if any(f2 <= f1 for f1, f2 in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        raise MeasureError("margin: frequencies not rising and positive")
    mags, phases = [], []
    prev = None
    for g in gains:
        if not (math.isfinite(g.real) and math.isfinite(g.imag)) or g == 0:
            raise MeasureError("margin: a loop gain that is zero or not finite")
        mags.append(abs(g))
        p = math.degrees(cmath.phase(g))
        if prev is not None:
            p += 360 * round((prev - p) / 360)
        phases.append(p)
        prev = p
    if mags[0] <= 1:
        raise MeasureError(f"margin: |T| = {mags[0]:.3g} at the first frequency, no loop to judge")
    crossings = []
    for k in range(len(freqs) - 1):
        m0, m1 = mags[k], mags[k + 1]
        if (m0 - 1) * (m1 - 1) < 0 or (m1 == 1 and m0 != 1):
            lf0, lf1 = math.log(freqs[k]), math.log(freqs[k + 1])
            w = math.log(m0) / (math.log(m0) - math.log(m1))
            fc = math.exp(lf0 + w * (lf1 - lf0))
            crossings.append((fc, 180 + phases[k] + w * (phases[k + 1] - phases[k]), m1 < m0))
    falling = [c for c in crossings if c[2]]
    if not falling:
        raise MeasureError("margin: |T| never falls through 1")
    return min(c[1] for c in crossings), falling[0][0]


def read_loop(path):
    """(frequencies, loop gain) from a wrdata file of v(x), v(y) (run 1) and i(vi) (run 2)."""
    freqs, vx, vy, iv = [], [], [], []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words:
                    continue
                if len(words) != 9:
                    raise MeasureError(f"{path}:{number}: {len(words)} columns, expected 9")
                try:
                    v = [float(w) for w in words]
                except ValueError as err:
                    raise MeasureError(f"{path}:{number}: {err}") from None
                if not (v[0] == v[3] == v[6]):
                    raise MeasureError(f"{path}:{number}: the runs' frequencies differ")
                freqs.append(v[0])
                vx.append(complex(v[1], v[2]))
                vy.append(complex(v[4], v[5]))
                iv.append(complex(v[7], v[8]))
    except OSError as err:
        raise MeasureError(f"cannot read {path}: {err}") from None
    return freqs, loop_gain(vx, vy, iv)


# ---------------------------------------------------------------- the decks
def cap_side(c):
    """Side of a square cap_cmim of capacitance c (the biquads' formula: area and edge)."""
    return (math.sqrt(0.0256 + 6e15 * c) - 0.16) / 3e6


def loop_lines(tag, bq, loop, copies, params, source):
    """Deck lines of one loop: its bias, biquad copy, kit-inverter control levels, loads, injection."""
    name, mode, phase, ota = loop
    cell = BIQUADS[bq][0]
    ports = copies[(cell, ota)][0]
    nets = decode(mode, phase, source)
    n = lambda node: f"{node}_{tag}"  # noqa: E731
    hi, lo = n("hi"), n("lo")
    test = mode != "fil"
    lines = [f"* ---- {tag}: BQ{bq}, {mode} mode, phi{phase}, OTA{ota}",
             f"ir_{tag} vdd {n('ir')} 200n",
             f"xb_{tag} vdd 0 {n('ir')} {n('vbp')} {n('vbn')} {n('vcp')} {n('vcn')} {n('vcm')} {n('vag')} "
             f"{n('vpre')} {n('vlimp')} {n('vlimn')} bias",
             f"xhi_{tag} {hi} 0 vdd 0 sg13g2_inv_1",
             f"xlo_{tag} {lo} vdd vdd 0 sg13g2_inv_1"]
    conn = []
    for port in ports:
        level = control_level(port, nets)
        if level is not None:
            conn.append(hi if level else lo)
        elif port in ("vdd",):
            conn.append("vdd")
        elif port in ("vss",):
            conn.append("0")
        elif port in ("in", "aux"):
            conn.append(n("vag"))
        else:
            conn.append(n(port))
    lines.append(f"xq_{tag} {n('brk')} {n('s1')} {n('s2')} " + " ".join(conn) + f" {cell}_b{ota} "
                 + " ".join(params))
    # DC paths: every summing node whose OTA has no conducting switch from its output
    for k, ug in ((1, nets["n_ug1"]), (2, nets["t_rv2"])):
        if not ug:
            lines += [f"bls{k}_{tag} {n(f'ls{k}')} 0 v=v({n(f'v{k}')})-v({n('vag')})+v({n('vcm')})",
                      f"rls{k}_{tag} {n(f'ls{k}')} {n(f's{k}')} 1g"]
    # loads on v1: wire, the mux channel with the comparator, the aux branch of the biquad before
    channel = (mode == "ana" and phase == 1) or (mode == "osc" and phase == 2)
    en, enb = (hi, lo) if channel else (lo, hi)
    side = cap_side(param_value(params, "cu") if any(p.startswith("cu=") for p in params) else 25e-15)
    lines += [f"xwv1_{tag} {n('v1')} 0 cparasitic c=10f",
              f"xmx_{tag} vdd 0 {n('v1')} {n('vag')} {n('vag')} {en} {enb} {lo} {hi} {lo} {hi} {lo} "
              f"{n('cmp')} mux3",
              f"xwcmp_{tag} {n('cmp')} 0 cparasitic c=10f",
              f"xcmp_{tag} vdd 0 {n('cmp')} {n('vag')} {lo} {hi if test else lo} {n('q')} {n('qb')} comparator",
              f"xaxs_{tag} {n('lax')} {n('v1')} {lo} {hi} vdd 0 tgate",
              f"xaxv_{tag} {n('lax')} {n('vag')} {hi} {lo} vdd 0 tgate",
              f"xaxc_{tag} {n('vcm')} {n('lax')} cap_cmim w={side:.4e} l={side:.4e}"]
    # loads on v2: wire, the next biquad's input branch
    samp = mode in ("fil", "osc") and phase == 2
    en, enb = (hi, lo) if samp else (lo, hi)
    lines += [f"xwv2_{tag} {n('v2')} 0 cparasitic c=10f",
              f"xins_{tag} {n('lin')} {n('v2')} {en} {enb} vdd 0 tgate",
              f"xinv_{tag} {n('lin')} {n('vag')} {enb} {en} vdd 0 tgate",
              f"xinc_{tag} {n('vcm')} {n('lin')} cap_cmim w={side:.4e} l={side:.4e}",
              f"xwvag_{tag} {n('vag')} 0 cparasitic c=10f",
              f"xwvcm_{tag} {n('vcm')} 0 cparasitic c=10f"]
    # the injection
    lines += [f"vi_{tag} {n('brk')} {n(f's{ota}')} dc 0 ac {{1-tinj}}",
              f"ii_{tag} 0 {n('brk')} dc 0 ac {{tinj}}"]
    return lines, n("brk"), n(f"s{ota}")


def buffer_lines(tag):
    """Deck lines of one reference buffer's loop: bias currents from a bias block, the input through
    the string tap's Thevenin resistance (kit rhigh units of 250 kOhm) and 2 pF filter."""
    kind, units, level = {"vag": ("bias_vagbuf", 6, "{vdd/2}"), "vcm": ("bias_vcmbuf", 5, "{vdd*7/24}")}[tag]
    n = lambda node: f"{node}_{tag}"  # noqa: E731
    lines = [f"* ---- {tag} buffer", f"ir_{tag} vdd {n('ir')} 200n",
             f"xb_{tag} vdd 0 {n('ir')} {n('vbp')} {n('vbn')} {n('vcp')} {n('vcn')} {n('vcm')} {n('vag')} "
             f"{n('vpre')} {n('vlimp')} {n('vlimn')} bias",
             f"vt_{tag} {n('t0')} 0 {level}"]
    prev = n("t0")
    for k in range(units):
        nxt = n("in") if k == units - 1 else n(f"t{k + 1}")
        lines.append(f"xrt{k}_{tag} {prev} {nxt} 0 rhigh w=0.5u l=77u")
        prev = nxt
    lines += [f"xct_{tag} {n('in')} 0 cap_cmim w=36.5u l=36.5u",
              f"xbuf_{tag} vdd 0 {n('in')} {n('out')} {n('brk')} {n('vbp')} {n('vbn')} {kind}",
              f"xwo_{tag} {n('out')} 0 cparasitic c=10f",
              f"vi_{tag} {n('brk')} {n('out')} dc 0 ac {{1-tinj}}",
              f"ii_{tag} 0 {n('brk')} dc 0 ac {{tinj}}"]
    return lines, n("brk"), n("out")


def deck(title, blocks, copies_text):
    """A deck of several loops, two AC runs, and one wrdata file per loop."""
    lines = [f"* {title}", f'.include "{ngrun.env("SIGNOFF_HEADER")}"',
             f'.include "{ngrun.env("SIGNOFF_NETLIST")}"', copies_text, ".param tinj=0",
             "vdd vdd 0 {vdd}"]
    for tag, (body, x, y) in blocks.items():
        lines += body
    lines += [".control", AC]
    for tag, (body, x, y) in blocks.items():
        lines += [f"let vx_{tag} = v({x})", f"let vy_{tag} = v({y})"]
    lines += ["alterparam tinj=1", "reset", AC]
    for tag in blocks:
        lines.append(f"wrdata loop_{tag}.txt ac1.vx_{tag} ac1.vy_{tag} i(vi_{tag})")
    lines.append(".endc")
    return lines


def loops_selected():
    chosen = os.environ.get("FUMEFILTER_LOOPS")
    tags = [f"bq{bq}_{loop[0]}" for bq in BIQUADS for loop in LOOPS] + ["vag", "vcm"]
    if not chosen:
        return tags
    want = [w.strip() for w in chosen.split(",") if w.strip()]
    bad = [w for w in want if w not in tags]
    if bad:
        raise MeasureError(f"FUMEFILTER_LOOPS names unknown loops: {bad}")
    return want


def main():
    scale = os.environ.get("FUMEFILTER_CN1_SCALE")
    scale = float(scale) if scale else None
    with open(os.path.join(ROOT, "spice", "biquad_lq.spice")) as h:
        lq = h.read()
    with open(os.path.join(ROOT, "spice", "biquad_hq.spice")) as h:
        hq = h.read()
    with open(os.path.join(ROOT, "spice", "fumefilter.spice")) as h:
        top = h.read()
    copies = {}
    for cell, text in (("biquad_lq", lq), ("biquad_hq", hq)):
        for ota in (1, 2):
            copies[(cell, ota)] = break_copy(text, cell, ota, scale)
    folder = ngrun.env("SIGNOFF_DIR")
    path = os.path.join(folder, "biquads_broken.spice")
    with open(path, "w") as h:
        h.write("* biquad_lq and biquad_hq, each OTA's inverting input moved to a break node (stability)\n")
        h.write("\n".join(c[2] for c in copies.values()) + "\n")
    include = f'.include "{path}"'
    source = decode_source()
    want = loops_selected()
    figures = {}
    groups = [(f"bq{bq}", [(f"bq{bq}_{lp[0]}", bq, lp) for lp in LOOPS]) for bq in BIQUADS]
    groups.append(("ref", [("vag", None, None), ("vcm", None, None)]))
    for group, members in groups:
        blocks = {}
        for tag, bq, loop in members:
            if tag not in want:
                continue
            if bq is None:
                blocks[tag] = buffer_lines(tag)
            else:
                cell, inst = BIQUADS[bq]
                params = instance_params(top, inst) if inst else subckt(hq, cell)[1]
                blocks[tag] = loop_lines(tag, bq, loop, copies, params, source)
        if not blocks:
            continue
        outs = [f"loop_{tag}.txt" for tag in blocks]
        ngrun.run(f"stability_{group}", deck(f"stability: {group}", blocks, include), outs)
        for tag in blocks:
            freqs, gains = read_loop(os.path.join(folder, f"loop_{tag}.txt"))
            try:
                figures[tag] = margin(freqs, gains)
            except MeasureError as err:
                raise MeasureError(f"{tag}: {err}") from None
    for tag in want:
        if tag not in figures:
            raise MeasureError(f"no figure for loop {tag}")
        pm, fc = figures[tag]
        print(f"pm_{tag}_deg = {pm:.3f}")
        print(f"fc_{tag}_hz = {fc:.5g}")
    worst = min(figures, key=lambda t: figures[t][0])
    print(f"pm_min_deg = {figures[worst][0]:.3f}")
    print(f"least margin: {worst}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, ngrun.RunError, OSError) as err:
        print(f"stability: {err}", file=sys.stderr)
        sys.exit(1)
