#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------------------
# plots.py: the datasheet's plots from sign-off runs
# -----------------------------------------------------------------------------------------------------------------
"""Draws the README's plots from a finished `signoff run` (build/signoff/jurlo/spec/...), into docs/plots/.
Generated files: rerun this script (`make plots` after `signoff run`) rather than editing the PNGs.

  psrr_corners.png  PSRR at 20 kHz per corner and mismatch sample, against the 70 dB limit and the 79 dB stretch
  power_tt.png      the differential bridge output averaged over each carrier period, against 4 x the input,
                    over the 50 us window of the power bench at tt (0.5 W into 8 ohm + 44 uH)
  efficiency_tt.png efficiency against output power at tt, from `make effcurve` (signoff/long/effcurve.toml)
Usage: python3 tools/plots.py [RUN_DIR] [OUT_DIR]
       python3 tools/plots.py effcurve [VALUES_CSV] [OUT_DIR]   (default build/effcurve/spec/values.csv)"""
import csv
import os
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def figure(post_log, name):
    for line in open(post_log):
        k, _, v = line.partition(" = ")
        if k.strip() == name:
            return float(v)
    raise SystemExit("%s: no figure %s" % (post_log, name))


def psrr_corners(spec, out):
    labels, vals = [], []
    for c in CORNERS:
        for s in (1, 2):
            d = os.path.join(spec, "psrr", "%s_sample_%d" % (c, s))
            labels.append("%s\nseed %d" % (c, s))
            vals.append(figure(os.path.join(d, "post.log"), "psrr_db"))
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    ax.bar(range(len(vals)), vals, color="#4477aa")
    ax.axhline(70, color="#cc3311", lw=1.2, label="limit 70 dB")
    ax.axhline(79, color="#ee7733", lw=1.0, ls="--", label="stretch 79 dB")
    ax.set_xticks(range(len(vals)), labels, fontsize=7)
    ax.set_ylim(60, 95)
    ax.set_ylabel("PSRR at 20 kHz (dB)")
    ax.legend(fontsize=7, loc="lower right")
    ax.set_title("PSRR, 200 mVpp at 20 kHz on PVDD, transistors with mismatch", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "psrr_corners.png"))


def power_tt(spec, out):
    rec = measure.read_record(os.path.join(spec, "power", "tt", "power.dat"))
    t = rec["time"]
    od = rec["v(outp)"] - rec["v(outn)"]
    ind = rec["v(sp)"] - rec["v(sn)"]
    tc = 1 / 2.1e6
    mids, avg, want = [], [], []
    for k in range(int(25e-6 / tc), int(75e-6 / tc)):
        a, b = k * tc, (k + 1) * tc
        mids.append((a + b) / 2 * 1e6)
        avg.append(measure.mean(t, od, a, b))
        want.append(4 * measure.mean(t, ind, a, b))
    fig, ax = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    ax.plot(mids, want, color="#999999", lw=2.5, label="4 x input")
    ax.plot(mids, avg, color="#4477aa", lw=1.0, marker=".", ms=3, label="OUTP - OUTN, carrier-period mean")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.legend(fontsize=7)
    ax.set_title("0.5 W at 20 kHz into 8 ohm + 44 uH, tt, transistors", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "power_tt.png"))


def effcurve(values, out, config):
    """Efficiency against output power from the rows pout_curve, efficiency_curve and gain_curve of values.csv;
    refuses a run that lacks any level of the configuration's rows or has a figure that is not a number."""
    with open(config, "rb") as f:
        rows = {r["name"]: r for r in tomllib.load(f)["spec"]}
    levels = rows["efficiency_curve"]["at"]["vinpk"]
    got = {}
    try:
        with open(values) as f:
            for r in csv.DictReader(f):
                if r["row"] in ("pout_curve", "efficiency_curve", "gain_curve"):
                    got[(r["row"], r["where"])] = r["value"]
    except OSError as e:
        raise SystemExit("effcurve: %s" % e)
    pts = []
    for v in levels:
        where = "tt vinpk=%g" % v
        try:
            names = ("pout_curve", "efficiency_curve", "gain_curve")
            pts.append((v,) + tuple(float(got[(n, where)]) for n in names))
        except (KeyError, ValueError):
            raise SystemExit("effcurve: %s has no number for every row at %s" % (values, where))
    print("vinpk_v  pout_w   eff_pct  gain_db")
    for p in pts:
        print("%-8g %-8.5f %-8.3f %.4f" % p)
    fig, ax = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    ax.plot([p[1] for p in pts], [p[2] for p in pts], color="#4477aa", marker="o", ms=5)
    for p in pts:
        ax.annotate("%.1f %%" % p[2], (p[1], p[2]), textcoords="offset points", xytext=(6, -12), fontsize=7)
    ax.plot([0.5], [75], color="#cc3311", marker="^", ms=7, ls="none", label="limit at 0.5 W: at least 75 %")
    ax.set_xscale("log")
    ticks = [0.02, 0.05, 0.1, 0.2, 0.5]
    ax.set_xticks(ticks, ["%g" % v for v in ticks])
    ax.minorticks_off()
    ax.set_xlim(0.02, 0.8)
    ax.set_xlabel("output power into 8 ohm (W)")
    ax.set_ylabel("efficiency, both supplies (%)")
    ax.set_ylim(0, 100)
    ax.grid(True, which="both", lw=0.3, color="#cccccc")
    ax.legend(fontsize=7, loc="lower right")
    ax.set_title("Efficiency against output power at 20 kHz, tt, transistors", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "efficiency_tt.png"), metadata={"Software": "tools/plots.py effcurve"})


def read_table(path, cols):
    """Columns of a `name,value` table written by tools/model_curves.py; refuses a missing column or number."""
    try:
        with open(path) as f:
            rows = list(csv.DictReader(f))
        return [[float(r[c]) for r in rows] for c in cols]
    except (OSError, KeyError, ValueError, TypeError) as e:
        raise SystemExit("curves: %s: %s" % (path, e))


def curves(d, out):
    """The model's PSRR against frequency and THD+N against power and frequency (tools/model_curves.py)."""
    f, psrr, floor = read_table(os.path.join(d, "psrr_freq.csv"), ("freq_hz", "psrr_db", "floor_db"))
    fig, ax = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    ax.semilogx(f, psrr, color="#4477aa", marker="o", ms=4, label="PSRR, 200 mVpp on PVDD")
    ax.semilogx(f, floor, color="#999999", ls="--", lw=0.8, label="record floor (2f, 3f bins)")
    ax.plot([20e3], [70], color="#cc3311", marker="^", ms=7, ls="none", label="limit at 20 kHz: 70 dB")
    ax.plot([216.92], [100], color="#ee7733", marker="v", ms=7, ls="none", label="stretch at 217 Hz: 100 dB")
    ax.set_xlabel("ripple frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.grid(True, which="both", lw=0.3, color="#cccccc")
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("PSRR against frequency, tt, model (noise off)", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "psrr_freq.png"), metadata={"Software": "tools/plots.py curves"})
    p, thdn, thd = read_table(os.path.join(d, "thdn_power.csv"), ("pout_w", "thdn_db", "thd_db"))
    fig, ax = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    ax.semilogx(p, thdn, color="#4477aa", marker="o", ms=4, label="THD+N (with the model's noise estimate)")
    ax.semilogx(p, thd, color="#999999", ls="--", lw=0.8, label="THD")
    ax.plot([0.5], [-70], color="#cc3311", marker="v", ms=7, ls="none", label="limit at 0.5 W: -70 dB")
    ax.set_xlabel("output power into 8 ohm (W)")
    ax.set_ylabel("THD+N in 20 kHz (dB)")
    ax.grid(True, which="both", lw=0.3, color="#cccccc")
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title("THD+N at 1 kHz against output power, tt, model", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "thdn_power.png"), metadata={"Software": "tools/plots.py curves"})
    f, p, thdn, thd = read_table(os.path.join(d, "thdn_freq.csv"), ("freq_hz", "pout_w", "thdn_db", "thd_db"))
    fig, ax = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    ax.semilogx(f, thdn, color="#4477aa", marker="o", ms=4, label="THD+N (with the model's noise estimate)")
    ax.semilogx(f, thd, color="#999999", ls="--", lw=0.8, label="THD")
    ax.set_xlabel("tone frequency (Hz)")
    ax.set_ylabel("THD+N in 20 kHz (dB)")
    ax.grid(True, which="both", lw=0.3, color="#cccccc")
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title("THD+N at 0.5 W against frequency, tt, model", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "thdn_freq.png"), metadata={"Software": "tools/plots.py curves"})


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    if len(sys.argv) > 1 and sys.argv[1] == "curves":
        d = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "build", "curves")
        out = sys.argv[3] if len(sys.argv) > 3 else os.path.join(root, "docs", "plots")
        os.makedirs(out, exist_ok=True)
        curves(d, out)
        return
    if len(sys.argv) > 1 and sys.argv[1] == "effcurve":
        values = os.path.join(root, "build", "effcurve", "spec", "values.csv")
        values = sys.argv[2] if len(sys.argv) > 2 else values
        out = sys.argv[3] if len(sys.argv) > 3 else os.path.join(root, "docs", "plots")
        os.makedirs(out, exist_ok=True)
        effcurve(values, out, os.path.join(root, "signoff", "long", "effcurve.toml"))
        return
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "signoff", "jurlo")
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "docs", "plots")
    os.makedirs(out, exist_ok=True)
    spec = os.path.join(run, "spec")
    psrr_corners(spec, out)
    power_tt(spec, out)


if __name__ == "__main__":
    main()
