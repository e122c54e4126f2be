#!/usr/bin/env python3
"""Writes doc/crossings.md from the runs of `make crossings` (one signoff sim run a crossing)."""
import argparse
import csv
import datetime
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAILED = 1e6   # comp_offset prints this for every figure when its run or its ramp fails


class TableError(Exception):
    """An input that is missing or cannot be read: the table is not written."""


# What each block is judged by at the crossings: (block, bench, figure, row, note).
# row: a [[spec]] row of benches/crossings.toml or of the configuration it includes, whose status
# at that crossing signoff's spec/table.md gives; None for a printed figure without a limit (shown
# for reading) or for the derived decision margin (below).
ENTRIES = [
    ("ota", "stability", "pm_min_deg", "ota_pm", "least margin of every OTA loop in its biquad's network"),
    ("bias", "bias_ref", "vag_err_mv", None, "vag_mv less VDD/2 (the bench prints vag_err_mv as a vector)"),
    ("bias", "bias_ref", "vcm_mv", "ref_vcm", ""),
    ("bias", "bias_ref", "kick_vag_mv", "ref_kick_vag", "residue half a clock after a kick"),
    ("bias", "bias_ref", "kick_vcm_mv", "ref_kick_vcm", "residue half a clock after a kick"),
    ("bias", "bias_ref", "kick_vag_up_mv", "ref_kick_vag_up", "residue half a clock after a kick"),
    ("bias", "bias_ref", "kick_vcm_dn_mv", "ref_kick_vcm_dn", "residue half a clock after a kick"),
    ("bias", "bias_ref", "idd_bias_ua", None, "bias block with iref (budget 3.0 uA at typical)"),
    ("bias", "stability", "pm_vag_deg", None, "vag buffer with its decoupling: in row ota_pm's least"),
    ("bias", "stability", "pm_vcm_deg", None, "vcm buffer with its decoupling: in row ota_pm's least"),
    ("tgate", "stability", "pm_min_deg", "ota_pm", "CA's, CB's and the bank's switches in the loops"),
    ("tgate", "tgate_ron", "ron_vag_kohm", None, "minimum gate at vag"),
    ("clkgen", "clkgen", "gap12_ns", "clk_gap12", ""),
    ("clkgen", "clkgen", "gap21_ns", "clk_gap21", ""),
    ("clkgen", "clkgen", "early1_ns", "clk_lead1", ""),
    ("clkgen", "clkgen", "early2_ns", "clk_lead2", ""),
    ("limiter", "osc1", "peak_mv", "osc1_peak", "the limiter sets the amplitude"),
    ("limiter", "osc3", "peak_mv", "osc3_peak", "the limiter sets the amplitude"),
    ("limiter", "limiter_iv", "vlim_mv", None, "vpre - vag, the replica's level"),
    ("mux3, comparator", "comp_offset", "g_errors", "cmp_sign_errors", ""),
    ("mux3, comparator", "comp_offset", "decision_margin_ns", None, "window_ns - resolve_ns"),
    ("mux3, comparator", "comp_offset", "offset_mv", None, "one run, nominal devices"),
    ("biquad_lq", "osc1", "peak_mv", "osc1_peak", "BQ1"),
    ("biquad_lq", "osc1", "drift_pct", "osc1_drift", "BQ1"),
    ("biquad_lq", "osc2", "peak_mv", "osc2_peak", "BQ2"),
    ("biquad_lq", "osc2", "drift_pct", "osc2_drift", "BQ2"),
    ("biquad_hq", "osc3", "peak_mv", "osc3_peak", "BQ3"),
    ("biquad_hq", "osc3", "drift_pct", "osc3_drift", "BQ3"),
    ("logic's analog edge", "comp_offset", "g_errors", "cmp_sign_errors", "decode, bridges and kit inverters into BQ3 and mux3"),
]
# Figures derived from two printed numbers of one run, with the project's own bound:
# - the decision margin: the comparator resolves A's threshold within the gap after p1
#   (architecture: Comparator timing), window_ns less resolve_ns;
# - vag's error: vag_mv less VDD/2 (architecture: Blocks, bias: VDD/2 +-15 mV).
# Each: (bench, name) -> (first, second, scale of the corner's vdd or None, low, high, unit, text).
DERIVED = {
    ("comp_offset", "decision_margin_ns"): ("window_ns", "resolve_ns", None, 0.0, None, "ns"),
    ("bias_ref", "vag_err_mv"): ("vag_mv", None, 500.0, -15.0, 15.0, "mV"),
}


def derive(key, printed, vdd):
    """(value, text) of a derived figure, or (None, 'no value') where an input is missing or failed."""
    bench = key[0]
    a, b, scale, _, _, _ = DERIVED[key]
    va = printed.get((bench, a))
    vb = printed.get((bench, b)) if b is not None else scale * vdd
    if not isinstance(va, float) or not isinstance(vb, float) or abs(va) >= FAILED or abs(vb) >= FAILED:
        return None, "no value"
    v = va - vb
    if b is not None:
        return v, f"{v:.3g} ({fmt(va)} - {fmt(vb)})"
    return v, f"{v:.3g}"


def derived_limit(key):
    _, _, _, lo, hi, unit = DERIVED[key]
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g} {unit}"
    return f"> {lo:g} {unit}" if lo is not None else f"< {hi:g} {unit}"


def derived_pass(key, v):
    """A lone low bound is strict (a margin of 0 is none); a range includes its ends."""
    _, _, _, lo, hi, _ = DERIVED[key]
    if hi is None:
        return v > lo
    if lo is None:
        return v < hi
    return lo <= v <= hi


CORNER_TEXT = {
    "x1_ss_cold_rctyp": "typical passives: slow_cold has the slow ones (wcs) and crossing 3 the fast "
                        "ones (bcs) at the same MOS corner, supply and temperature, so the three "
                        "bracket the passives at the slow extreme and this one shows the MOS alone",
    "x2_ff_hot_lowv": "fast passives (bcs), as fast_hot: only the supply differs from fast_hot, so a "
                      "change is the supply's; bcs gives the clock generator its shortest RC delays "
                      "and the smallest capacitors",
    "x3_ss_cold_rcfast": "at the slow MOS corner's own extreme (1.08 V, 0 C): only the passives "
                         "differ from slow_cold, so the shortest RC delays (gap, lead) meet the "
                         "slowest comparator and switches",
    "x4_ff_hot_rcslow": "at the fast MOS corner's own extreme (1.32 V, 70 C): only the passives "
                        "differ from fast_hot, so the largest capacitors meet the fastest, leakiest "
                        "switches",
}


def load_config(path, seen=None):
    """The configuration with its includes (paths from the project's root): corners, rows."""
    seen = set() if seen is None else seen
    full = os.path.join(ROOT, path) if not os.path.isabs(path) else path
    if full in seen:
        raise TableError(f"{path}: included twice")
    seen.add(full)
    try:
        with open(full, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise TableError(f"{path}: {err}") from err
    corners, rows = [], []
    inc = data.get("include", [])
    for sub in [inc] if isinstance(inc, str) else inc:
        c, r = load_config(sub, seen)
        corners += c
        rows += r
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    return corners, rows


def split_md_row(line):
    """Cells of one markdown table line; '\\|' inside a cell is a literal bar."""
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise TableError(f"not a table line: {line!r}")
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [c.strip().replace("\\|", "|") for c in cells]


def read_status(path):
    """signoff's spec/table.md: {row text: (limit, status)}."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as err:
        raise TableError(f"{path}: {err}") from err
    if len(lines) < 2:
        raise TableError(f"{path}: no table")
    head = split_md_row(lines[0])
    for need in ("Row", "Limit", "Status"):
        if need not in head:
            raise TableError(f"{path}: no column {need}")
    out = {}
    for ln in lines[2:]:
        cells = split_md_row(ln)
        if len(cells) != len(head):
            raise TableError(f"{path}: {len(cells)} cells in a {len(head)}-column table: {ln!r}")
        d = dict(zip(head, cells))
        out[d["Row"]] = (d["Limit"], d["Status"])
    return out


def read_values(path, corner):
    """signoff's spec/values.csv: {row name: value} at one corner."""
    try:
        with open(path, newline="") as f:
            rd = csv.DictReader(f)
            if rd.fieldnames is None or not {"row", "where", "value"} <= set(rd.fieldnames):
                raise TableError(f"{path}: not a values table (columns {rd.fieldnames})")
            out = {}
            for r in rd:
                if r["where"] != corner:
                    continue
                try:
                    out[r["row"]] = float(r["value"])
                except (TypeError, ValueError) as err:
                    raise TableError(f"{path}: row {r['row']}: value {r['value']!r}") from err
            return out
    except OSError as err:
        raise TableError(f"{path}: {err}") from err


NUM_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LOGS = ("run.log", "post.log", "command.log")   # a deck's ngspice log, its post script's, a command's


def read_printed(folder, corner):
    """The figures each bench printed as 'name = number' in its own logs at one corner
    (spec/BENCH/CORNER/). {(bench, name): value}; a name printed with two different values, or
    with a value that is not a number, keeps the text 'ambiguous' or that text."""
    spec = os.path.join(folder, "spec")
    try:
        benches = sorted(d for d in os.listdir(spec) if os.path.isdir(os.path.join(spec, d)))
    except OSError as err:
        raise TableError(f"{spec}: {err}") from err
    out = {}
    for bench in benches:
        run = os.path.join(spec, bench, corner)
        if not os.path.isdir(run):
            continue
        for log in LOGS:
            path = os.path.join(run, log)
            if not os.path.exists(path):
                continue
            with open(path, errors="replace") as f:
                for ln in f:
                    m = NUM_LINE.match(ln)
                    if not m:
                        continue
                    key = (bench, m.group(1))
                    try:
                        val = float(m.group(2))
                    except ValueError:
                        val = m.group(2)
                    if key in out and out[key] != val:
                        val = "ambiguous"
                    out[key] = val
    return out


def read_run(path):
    """build/crossings/CROSSING.run: start, end, rc, commit, diff lines, md5 lines."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as err:
        raise TableError(f"{path}: {err}") from err
    run = {"diff": [], "md5": []}
    for ln in lines:
        key, _, rest = ln.partition(" ")
        if key in ("diff", "md5"):
            run[key].append(rest.strip())
        elif key in ("start", "end", "rc", "commit"):
            run[key] = rest.strip()
        else:
            raise TableError(f"{path}: unknown line {ln!r}")
    for key in ("start", "end", "rc", "commit"):
        if key not in run:
            raise TableError(f"{path}: no {key}")
    for key in ("start", "end"):
        try:
            datetime.datetime.strptime(run[key], "%Y-%m-%dT%H:%M:%SZ")
        except ValueError as err:
            raise TableError(f"{path}: {key} {run[key]!r} is not a UTC time") from err
    if not re.fullmatch(r"[0-9a-f]{40}", run["commit"]):
        raise TableError(f"{path}: commit {run['commit']!r}")
    return run


def fmt(v):
    if isinstance(v, str):
        return v
    if v is None:
        return "no value"
    if v == 0:
        return "0"
    return f"{v:.4g}"


def cell(entry, crossing, data, rows_by_name):
    """(text, verdict) of one entry at one crossing; verdict 'pass', 'miss' or '' (no limit)."""
    _, bench, fig, row, _ = entry
    values, status, printed = data["values"], data["status"], data["printed"]
    if row is not None:
        about = rows_by_name[row].get("about", row)
        if about not in status:
            raise TableError(f"{crossing}: row {row} is not in its spec/table.md")
        _, st = status[about]
        v = values.get(row)
        if st.startswith("met"):
            return fmt(v), "pass"
        # missed, or not measured (a check that can't run is a failure)
        return fmt(v), "miss"
    if (bench, fig) in DERIVED:
        v, text = derive((bench, fig), printed, data["vdd"])
        if v is None:
            return text, "miss"
        return text, "pass" if derived_pass((bench, fig), v) else "miss"
    v = printed.get((bench, fig))
    return fmt(v), ""


def limit_text(entry, data_any, rows_by_name):
    _, bench, fig, row, _ = entry
    if row is not None:
        about = rows_by_name[row].get("about", row)
        lim = data_any["status"].get(about, ("", ""))[0]
        unit = rows_by_name[row].get("unit", "")
        return f"{lim} {unit}".strip() + f" (row {row})"
    if (bench, fig) in DERIVED:
        return derived_limit((bench, fig)) + " (project)"
    return "none (printed for reading)"


def conditions(c):
    parts = [c.get("process", "tt"), f"{c['vdd']:g} V", f"{c['temp']:g} C",
             f"res {c.get('res', 'typ')}", f"cap {c.get('cap', 'typ')}"]
    return ", ".join(parts)


def build(config, runs, crossings):
    corners, rows = load_config(config)
    by_corner = {c["name"]: c for c in corners}
    rows_by_name = {r["name"]: r for r in rows}
    for e in ENTRIES:
        if e[3] is not None and e[3] not in rows_by_name:
            raise TableError(f"{config}: no row {e[3]}")
    data = {}
    for x in crossings:
        if x not in by_corner:
            raise TableError(f"{config}: no corner {x}")
        folder = os.path.join(runs, x)
        data[x] = {
            "values": read_values(os.path.join(folder, "spec", "values.csv"), x),
            "status": read_status(os.path.join(folder, "spec", "table.md")),
            "printed": read_printed(folder, x),
            "run": read_run(os.path.join(runs, x + ".run")),
            "vdd": float(by_corner[x]["vdd"]),
        }
    out = []
    out.append("# fumefilter: corner crossings")
    out.append("")
    out.append("Generated by scripts/crossings_table.py (`make crossings`) from the signoff sim runs in "
               "build/crossings/ (each run's spec/values.csv and spec/table.md, and the figures it "
               "printed); do not edit. Schematic netlists: no block is drawn. Not run by CI.")
    out.append("")
    out.append("## Crossings and their runs")
    out.append("")
    out.append("| crossing | conditions | why these | run (UTC) | commit | exit |")
    out.append("|---|---|---|---|---|---|")
    for i, x in enumerate(crossings, 1):
        r = data[x]["run"]
        out.append(f"| {i} `{x}` | {conditions(by_corner[x])} | {CORNER_TEXT.get(x, '')} | "
                   f"{r['start'][:10]} {r['start'][11:19]} to {r['end'][11:19]} | {r['commit'][:12]} | "
                   f"{r['rc']} |")
    out.append("")
    for x in crossings:
        r = data[x]["run"]
        dirty = [d for d in r["diff"] if "|" in d]
        out.append(f"- `{x}`: `signoff sim benches/crossings.toml ... --corner {x} -j 3 --out "
                   f"build/crossings/{x}`; uncommitted at its start: "
                   + (", ".join(d.split("|")[0].strip() for d in dirty) if dirty else "none")
                   + "; spice/ota.spice md5 "
                   + next((m.split()[0][:12] for m in r["md5"] if m.endswith("spice/ota.spice")), "not recorded"))
    out.append("")
    out.append("## Figures")
    out.append("")
    out.append("A row's pass or miss is signoff's status for it at that crossing (a row with no "
               "value is a miss). A limit marked (project) is the project's own bound on a figure "
               "derived here from two printed numbers of the same run (the decision margin: "
               "window less resolve time, both printed by comp_offset; vag's error: vag_mv "
               "less VDD/2). A figure without a limit is printed for reading.")
    out.append("")
    head = "| block | bench | figure | limit | " + " | ".join(f"{i}" for i in range(1, len(crossings) + 1)) + " | note |"
    out.append(head)
    out.append("|" + "---|" * (5 + len(crossings)))
    misses = []
    for e in ENTRIES:
        cells = []
        for x in crossings:
            text, verdict = cell(e, x, data[x], rows_by_name)
            cells.append(f"{text} {verdict}".strip())
            if verdict == "miss":
                misses.append((e, x, text))
        out.append(f"| {e[0]} | {e[1]} | {e[2]} | {limit_text(e, data[crossings[0]], rows_by_name)} | "
                   + " | ".join(cells) + f" | {e[4]} |")
    out.append("")
    out.append("## Misses")
    out.append("")
    if not misses:
        out.append("None.")
    for e, x, text in misses:
        out.append(f"- {e[0]}: {e[1]}.{e[2]} at `{x}`: {text}")
    out.append("")
    return "\n".join(out), misses


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--config", required=True)
    ap.add_argument("--runs", required=True)
    ap.add_argument("--crossing", action="append", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        text, misses = build(a.config, a.runs, a.crossing)
    except TableError as err:
        print(f"crossings_table: {err}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(text)
    print(f"crossings_table: {a.out}, {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
