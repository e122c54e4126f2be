"""scripts/osdi_trap.c: built and preloaded into ngspice, it reports an iterate beyond its limit.

A kit inverter's input steps 0 to 1.2 V in 1 ps while the maximum step is 10 ns: the first
iterates of the step after the edge leave the rails, which a limit of 1.3 V must report; a limit
of 1e6 V must report nothing on the same deck.
"""
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
MODELS = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "ngspice", "models")

DECK = f"""* osdi_trap test: an inverter with a 1 ps input edge at a 10 ns maximum step
.lib {MODELS}/cornerMOSlv.lib mos_tt
vdd vdd 0 1.2
vin in 0 pwl(0 0 100n 0 100.001n 1.2)
xn out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.control
tran 1n 300n 0 10n
.endc
.end
"""

INIT = "\n".join(f"osdi {OSDI}/{name}.osdi" for name in
                 ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]) + "\nset num_threads=1\n"


def _run(tmp_path, limit):
    lib = tmp_path / "osdi_trap.so"
    subprocess.run(["gcc", "-O1", "-shared", "-fPIC", "-o", str(lib),
                    os.path.join(ROOT, "scripts", "osdi_trap.c"), "-ldl", "-lm"], check=True)
    (tmp_path / "deck.sp").write_text(DECK)
    (tmp_path / ".spiceinit").write_text(INIT)
    env = dict(os.environ, LD_PRELOAD=str(lib), TRAP_LIMIT=str(limit), HOME=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True,
                          text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def test_reports_iterates_beyond_limit(tmp_path):
    code, text = _run(tmp_path, 1.3)
    assert "osdi_trap: psp103.osdi" in text, text[-2000:]
    assert "TRAP t=" in text, text[-2000:]


def test_quiet_under_a_high_limit(tmp_path):
    code, text = _run(tmp_path, 1e6)
    assert "osdi_trap: psp103.osdi" in text, text[-2000:]
    assert "TRAP t=" not in text
