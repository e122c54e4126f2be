"""Writing and running the decks of fumefilter's command benches (gain, phase1..3).

A command bench runs in $SIGNOFF_DIR with $SIGNOFF_HEADER (models, corner, vdd) and $SIGNOFF_NETLIST
(the listed cells) from signoff; it includes both, then the parent levels from spice/ and the bench
fixture. Any ngspice error, or a figure the deck should have written and did not, raises RunError:
the bench then exits non-zero, as a command bench must when a simulation fails.
"""
import os
import resource
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TCLK = 7.8125e-6
# The transient's maximum step (notes/sim-cost-per-clock.md, convergence study). FUMEFILTER_TMAX
# overrides it for the study's runs only (scripts/study.sh); the benches never set it.
TMAX = os.environ.get("FUMEFILTER_TMAX", "500n")
# Test mode: the phase benches' maximum step (notes/sim-cost-per-clock.md, the segment study).
TMAX_TEST = os.environ.get("FUMEFILTER_TMAX", "50n")
PARENTS = ["spice/fumefilter.spice", "spice/biquad_lq.spice", "spice/biquad_hq.spice", "spice/swdrv.spice",
           "spice/bist_logic.spice"]


class RunError(Exception):
    """A simulation failed or left out what it should have written."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"${name} is not set: run this bench through signoff")
    return value


def resolved(path):
    """A parent netlist as ngspice can read it from the run folder: $ROOT (which signoff replaces
    in the decks it runs itself) becomes the project's root, in a copy in $SIGNOFF_DIR."""
    with open(os.path.join(ROOT, path)) as handle:
        text = handle.read()
    if "$ROOT" not in text:
        return os.path.join(ROOT, path)
    copy = os.path.join(env("SIGNOFF_DIR"), os.path.basename(path))
    with open(copy, "w") as handle:
        handle.write(text.replace("$ROOT", ROOT))
    return copy


def preamble(title, tclk0):
    """Title, corner header, cells, parent levels and the IP's fixture."""
    lines = [f"* {title}", f'.include "{env("SIGNOFF_HEADER")}"', f'.include "{env("SIGNOFF_NETLIST")}"',
             f".param tclk0 = {tclk0}"]
    for path in PARENTS:
        lines.append(f'.include "{resolved(path)}"')
    lines.append(f'.include "{os.path.join(ROOT, "benches", "fixture.inc")}"')
    # KLU: 1.4x faster on the whole IP than the default solver (transient decks only, never .noise);
    # rshunt: 1 Tohm from every node to ground, without which the whole IP stopped with 'timestep too
    # small' (notes/whole-ip-timestep-rshunt.md)
    lines.append(".option klu rshunt=1e12")
    return lines


def log_failures(log):
    """The lines of an ngspice log that show a failed run. A deck's own `stop when` pauses the run:
    ngspice then prints 'condition met' and, within the next lines, 'simulation interrupted'; any
    other interruption is a failure."""
    lines = log.splitlines()
    paused = set()
    for k, line in enumerate(lines):
        if "condition met: stop" in line:
            paused.update(range(k + 1, k + 4))
    return [line for k, line in enumerate(lines)
            if any(word in line.lower() for word in ("error", "timestep too small", "aborted"))
            or ("simulation interrupted" in line.lower() and k not in paused)]


def run(name, lines, outputs=()):
    """Write NAME.sp into $SIGNOFF_DIR, run ngspice on it (one thread: signoff's start-up file),
    check its log, and return (log text, CPU seconds). `outputs` are files the deck must write."""
    folder = env("SIGNOFF_DIR")
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n.end\n")
    for out in outputs:
        path = os.path.join(folder, out)
        if os.path.exists(path):
            os.remove(path)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    bad = log_failures(log)
    if proc.returncode != 0 or bad:
        raise RunError(f"{name}: ngspice failed (exit {proc.returncode}): {'; '.join(bad[:3])}")
    for out in outputs:
        if not os.path.exists(os.path.join(folder, out)):
            raise RunError(f"{name}: the deck did not write {out}")
    return log, cpu


def value(log, name):
    """A 'name = number' line of a log; missing is an error."""
    for line in log.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise RunError(f"no value of {name} in the log")


RUSAGE = {"Transient analysis time": "cpu_s", "Accepted timepoints": "points",
          "Transient iterations": "iterations"}


def rusage_blocks(log):
    """The transient's counters at each `rusage` of a deck, in order: a list of dicts with cpu_s
    (ngspice's transient analysis time), points (accepted time points) and iterations, each
    cumulative from the start of the transient. A block that lacks one of them is an error."""
    blocks, current = [], {}
    for line in log.splitlines():
        if "=" not in line:
            continue
        name, _, text = line.partition("=")
        key = RUSAGE.get(name.strip())
        if key is None:
            continue
        if key in current:
            blocks.append(current)
            current = {}
        try:
            current[key] = float(text.split()[0])
        except (ValueError, IndexError) as err:
            raise RunError(f"unreadable rusage line: {line!r}") from err
    if current:
        blocks.append(current)
    for block in blocks:
        if set(block) != set(RUSAGE.values()):
            raise RunError(f"an rusage block lacks {sorted(set(RUSAGE.values()) - set(block))}")
    return blocks
