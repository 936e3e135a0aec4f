#!/usr/bin/env python3
"""Draws the README's plots from a finished `signoff run` (build/signoff/jurlo/spec/...), into docs/plots/.
Generated files: rerun this script (`make plots` after `signoff run`) rather than editing the PNGs.

  psrr_corners.png  PSRR at 20 kHz per corner and mismatch sample, against the 70 dB limit and the 79 dB stretch
  power_tt.png      the differential bridge output averaged over each carrier period, against 4 x the input,
                    over the 50 us window of the power bench at tt (0.5 W into 8 ohm + 44 uH)
Usage: python3 tools/plots.py [RUN_DIR] [OUT_DIR]"""
import os
import sys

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


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "signoff", "jurlo")
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "docs", "plots")
    os.makedirs(out, exist_ok=True)
    spec = os.path.join(run, "spec")
    psrr_corners(spec, out)
    power_tt(spec, out)


if __name__ == "__main__":
    main()
