"""Reading the project's SPICE netlists: joined lines, subcircuits and instance parameters."""
import os
import re

from measure import MeasureError


def joined(lines):
    """SPICE lines with '+' continuations joined (comments kept only on the first line)."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] = out[-1].split(";")[0].rstrip() + " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def subckt(text, name):
    """(ports, params, body lines) of subcircuit `name` in a netlist's text."""
    lines = joined(text.splitlines())
    start = [k for k, l in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", l, re.I)]
    if len(start) != 1:
        raise MeasureError(f"subckt {name} found {len(start)} times")
    end = [k for k in range(start[0], len(lines)) if re.match(rf"\.ends\b", lines[k], re.I)]
    if not end:
        raise MeasureError(f"subckt {name} has no .ends")
    words = lines[start[0]].split(";")[0].split()[2:]
    ports = [w for w in words if "=" not in w]
    params = [w for w in words if "=" in w]
    return ports, params, lines[start[0] + 1:end[0]]


def instance_params(text, inst):
    """The name=value parameters of instance `inst` in a netlist's text."""
    lines = [l for l in joined(text.splitlines()) if re.match(rf"{inst}\s", l, re.I)]
    if len(lines) != 1:
        raise MeasureError(f"instance {inst} found {len(lines)} times")
    return [w for w in lines[0].split(";")[0].split() if "=" in w]


def param_value(params, key):
    """A parameter in SPICE units (f, p, n, u, m, k) as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    for word in params:
        k, v = word.split("=", 1)
        if k.lower() == key:
            m = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", v.strip().lower())
            if not m:
                raise MeasureError(f"parameter {word} is not a number")
            return float(m.group(1)) * scale.get(m.group(2), 1.0)
    raise MeasureError(f"no parameter {key}")


def biquad_caps(root, k):
    """(cell, {ca, cb, cq, cbk, cu in farads, kr the ramp's share of Cin}) of BQk: BQ1 and BQ2 are biquad_lq instances of the top
    level with their own values, BQ3 is biquad_hq with its parameter defaults."""
    keys = ("ca", "cb", "cq", "cbk", "cu", "kr")
    if k == 3:
        with open(os.path.join(root, "spice", "biquad_hq.spice")) as handle:
            params = subckt(handle.read(), "biquad_hq")[1]
        cell = "biquad_hq"
    elif k in (1, 2):
        with open(os.path.join(root, "spice", "fumefilter.spice")) as handle:
            params = instance_params(handle.read(), f"xbq{k}")
        cell = "biquad_lq"
    else:
        raise MeasureError(f"no biquad {k}")
    return cell, {key: param_value(params, key) for key in keys}
