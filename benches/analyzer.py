#!/usr/bin/env python3
"""analyzer: each biquad as the analyzer, alone, with its real neighbours."""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import anameas  # noqa: E402
import bistcount  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
from gen_logic_io import spice_list  # noqa: E402
import ngrun  # noqa: E402
from ngrun import TCLK  # noqa: E402

TCLK0 = 4e-6            # first clock rise (benches/clock.inc)
RESET = 4               # clocks in reset before analyzer mode
RUN = 30                # clocks with run = 1
HOLD = 12               # clocks with run = 0
HSKIP = 5               # hold clocks left out of its fit (A settles from CDS to an idle integrator)
SKIP = 6                # run clocks left out of the fit (the OTA's settling after reset)
PEAK = 0.140            # the generators' peak at tt (osc1..3)
# the phase in which biquad k analyzes (phase p: G = BQp, A = the biquad two after it), its G
PHASE_OF = {3: 1, 1: 2, 2: 3}
GEN_OF = {3: 1, 1: 2, 2: 3}
NETS = ["n_ug1", "n_ug1b", "t_cn1", "t_cn1b", "t_rv1", "t_rv1b", "t_rp1", "t_rp1b", "n_r1v", "n_r1s",
        "t_lin", "t_linb", "t_lax", "t_laxb", "t_lvg", "t_lvgb", "t_fv2", "t_fv2b", "t_fvg", "t_fvgb",
        "t_qv1", "t_qv1b", "t_qvg", "t_qvgb", "t_nv1", "t_nv1b", "t_nvg", "t_nvgb", "t_lim", "t_limb",
        "t_bk", "t_bkb", "t_cn2", "t_cn2b", "t_rv2", "t_rv2b", "n_r2v", "n_r2s"]
MUX = ["cen", "en1", "en1b", "en2", "en2b", "en3", "en3b"]


def rise(n):
    return TCLK0 + n * TCLK


def typical(phase):
    """The typical count stored with the controller's band (rtl/bist_bands.svh)."""
    try:
        return bistcount.read_bands(os.path.join(ngrun.ROOT, "rtl", "bist_bands.svh"))[0][phase]
    except bistcount.CountError as err:
        raise ngrun.RunError(str(err)) from err


def edge_breakpoints(last):
    """Breakpoints every 3 ns for 30 ns after each clock edge, as the phase benches (benches/phase.py):
    the delayed edges, the comparator's regeneration and the switches' edges fall there."""
    points = ["0 0"]
    for k in range(last + 1):
        for edge in (rise(k), rise(k) + TCLK / 2):
            points += [f"{edge + j * 3e-9:.12g} 0" for j in range(1, 11)]
    lines = ["vbkpt bkpt 0 pwl("]
    for i in range(0, len(points), 10):
        lines.append("+ " + " ".join(points[i:i + 10]))
    return lines + ["+ )", "rbkpt bkpt 0 1k"]


def deck(k, vdd):
    cell, caps = netlist.biquad_caps(ngrun.ROOT, k)
    phase, gen = PHASE_OF[k], GEN_OF[k]
    sel1, sel0 = (phase >> 1) & 1, phase & 1
    tmode = rise(RESET + 1) - TCLK / 4          # in phi2 before the first analyzer clock
    thold = rise(RESET + 1 + RUN) - TCLK / 4    # in phi2 before the first hold clock
    tstop = rise(RESET + 1 + RUN + HOLD)
    lines = [f"* analyzer: BQ{k} as the analyzer of phase {phase}",
             f'.include "{ngrun.env("SIGNOFF_HEADER")}"', f'.include "{ngrun.env("SIGNOFF_NETLIST")}"',
             f".param tclk0 = {TCLK0}"]
    for path in ("spice/biquad_lq.spice", "spice/biquad_hq.spice", "spice/swdrv.spice", "benches/ana_logic.inc"):
        lines.append(f'.include "{ngrun.resolved(path)}"')
    lines.append(".option klu rshunt=1e12")
    lines += [
        "vdd vdd 0 {vdd}",
        "iref vdd iref_pin dc 200n",
        "xcir iref_pin 0 cap_cmim w=25.8u l=25.8u ; the pin and pad capacitance of the bias input (1 pF)",
        f'.include "{os.path.join(HERE, "clock.inc")}"',
        "xclkbuf clk clk_src vdd 0 sg13g2_buf_1",
        "xbias vdd 0 iref_pin vbp vbn vcp vcn vcm vag vpre vlimp vlimn bias",
        "xclk vdd 0 clk p1 p2 p1e p2e cmpclk clkgen",
        "xwp1 p1 0 cparasitic c=10f", "xwp2 p2 0 cparasitic c=10f", "xwp1e p1e 0 cparasitic c=10f",
        "xwp2e p2e 0 cparasitic c=10f", "xwcm cmpclk 0 cparasitic c=10f",
        # the tester's side: levels through kit buffers, changing in phi2 (the logic registers them
        # at the fall of p2, in the gap before p1)
        f"vrst rst_n_src 0 pwl(0 0 {TCLK0 / 2:.9g} 0 {TCLK0 / 2 + 2e-9:.9g} {{vdd}})",
        "vm1 m1_src 0 dc {vdd}",
        f"vm0 m0_src 0 pwl(0 {{vdd}} {tmode:.9g} {{vdd}} {tmode + 2e-9:.9g} 0)",
        f"vrun run_src 0 pwl(0 0 {tmode:.9g} 0 {tmode + 2e-9:.9g} {{vdd}} {thold:.9g} {{vdd}} {thold + 2e-9:.9g} 0)",
        f"vs1 sel1_src 0 dc {'{vdd}' if sel1 else 0}",
        f"vs0 sel0_src 0 dc {'{vdd}' if sel0 else 0}"]
    for n in ("rst_n", "m1", "m0", "run", "sel1", "sel0"):
        lines.append(f"xb{n} {n} {n}_src vdd 0 sg13g2_buf_1")
    lines += spice_list(["xlog vdd 0 rst_n p1 p2 p1e p2e m1 m0 run sel1 sel0"] + NETS + MUX + ["ana_logic"])
    params = " ".join(f"{n}={v * 1e15:.2f}f" for n, v in caps.items())
    lines += spice_list([f"xbq vdd 0 vag vag va1 va2 vag vcm vpre vlimp vlimn vbp vbn vcp vcn"] + NETS
                        + [cell] + (params.split() if cell == "biquad_lq" else []))
    ins = {k: "va1", gen: "vpre"}
    third = ({1, 2, 3} - {k, gen}).pop()
    ins[third] = "vag"
    lines += [
        f"xmux vdd 0 {ins[1]} {ins[2]} {ins[3]} en1 en1b en2 en2b en3 en3b cmpclk cmp_in mux3",
        "xwcmp cmp_in 0 cparasitic c=10f",
        "xcmp vdd 0 cmp_in vag cmpclk cen q qb comparator",
        "xlq ql q vdd 0 sg13g2_inv_1", "xlqb qbl qb vdd 0 sg13g2_inv_1",
        # loads as in the IP: v1 feeds the mux and the aux input of the biquad before it in the ring
        # (a tgate and 25 fF), v2 the next biquad's input branch
        "xw1 va1 0 cparasitic c=10f", "xw2 va2 0 cparasitic c=10f",
        "xl1 va1 0 cap_cmim w=4.08u l=4.08u", "xl2 va2 0 cap_cmim w=4.08u l=4.08u",
        f".ic v(va1)={vdd / 2:.4f} v(xbq.a1)={vdd / 2:.4f} v(xbq.s1)={7 * vdd / 24:.4f}",
        f".ic v(va2)={vdd / 2:.4f} v(xbq.a2)={vdd / 2:.4f} v(xbq.s2)={7 * vdd / 24:.4f}"]
    lines += edge_breakpoints(RESET + 2 + RUN + HOLD)
    saves = f"v(va1) v(vag) v(t_cn1) v(xmux.g{k})"
    lines += [f".save {saves}", ".control", f"tran 20n {tstop:.9g} 0 {ngrun.TMAX_TEST}",
              f"wrdata ana{k}.txt {saves}", ".endc"]
    return lines



def measure_one(k, vdd):
    _, cpu = ngrun.run(f"analyzer{k}", deck(k, vdd), [f"ana{k}.txt"])
    times, (v1, vag, cn1, chan) = measure.read_table(os.path.join(ngrun.env("SIGNOFF_DIR"), f"ana{k}.txt"), 4)
    first = RESET + 1                      # the first analyzer clock
    mids = [rise(first + j) + TCLK / 4 for j in range(SKIP, RUN)]
    a = [x - y for x, y in zip(measure.sample_at(times, v1, mids), measure.sample_at(times, vag, mids))]
    delta = anameas.slope(a)
    hmids = [rise(first + RUN + j) + TCLK / 4 for j in range(HSKIP, HOLD)]
    h = [x - y for x, y in zip(measure.sample_at(times, v1, hmids), measure.sample_at(times, vag, hmids))]
    hold = anameas.slope(h)
    # CA's switch and A's channel around the fall of p1 (clk falls at TCLK/2, p1 a lead later)
    windows = [(rise(first + j) + TCLK / 4, rise(first + j) + TCLK / 2 + 60e-9) for j in range(1, RUN)]
    leads = anameas.lead_times(times, cn1, chan, vdd / 2, windows)
    _, caps = netlist.biquad_caps(ngrun.ROOT, k)
    r = anameas.ramp_step(caps["kr"] * caps["cu"], caps["ca"], caps["cbk"], PEAK)
    clocks = (times[-1] - TCLK0) / TCLK
    return {"delta_mv_per_clock": delta * 1e3, "ramp_mv_per_clock": r * 1e3,
            "delta_over_ramp_pct": 100 * delta / r, "budget_pct": anameas.budget_pct(typical(PHASE_OF[k])),
            "count_shift_pct": anameas.count_shift_pct(delta, r, typical(PHASE_OF[k])),
            "hold_mv_per_clock": hold * 1e3, "t_cn1_to_channel_ns": min(leads) * 1e9,
            "cpu_s_per_clock": cpu / clocks}


def main(argv):
    which = [int(a) for a in argv] or [1, 2, 3]
    vdd = float(ngrun.env("SIGNOFF_VDD"))
    for k in which:
        if k not in (1, 2, 3):
            raise ngrun.RunError(f"no biquad {k}")
        for name, value in measure_one(k, vdd).items():
            print(f"bq{k}_{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (measure.MeasureError, ngrun.RunError, OSError, ValueError, IndexError) as err:
        print(f"analyzer: {err}", file=sys.stderr)
        sys.exit(1)
