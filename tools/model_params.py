#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------------------
# model_params.py: the real-number model's parameters from block simulations
# ---------------------------------------------------------------------------------------------------------------
"""Simulates Jurlo's blocks at the run's corner and seed and writes the model's parameters.

  model_params.py --out STEM [--draws 1,2]

Writes STEM_N.txt for the run's mismatch sample N. A run without mismatch (MC_MM_SWITCH = 0, no SIGNOFF_SEED: the
locked rows with no samples, psrr_217 and thdn_1k) draws the kit's mismatch itself at the fixed seeds of --draws,
each a copy of the header with MC_MM_SWITCH = 1 and that seed (the second review's case 3), and writes STEM_N.txt
for each; without --draws it writes STEM_0.txt, the nominal circuit.

Run by signoff as a command bench (signoff/inc/model.toml), from the project's root with SIGNOFF_HEADER (the kit's
models at the corner, the seed, MC_MM_SWITCH, .temp, vdd and pvdd), SIGNOFF_NETLIST (the listed cells, a1_core
extracted) and SIGNOFF_DIR (the run's folder) set. Each deck of benches/model/ is composed as signoff composes a
deck: its title, the header, the netlist, then the deck with its own .lib, .temp and vdd/pvdd lines dropped and
its .include files inlined less the subcircuits that the netlist defines. One ngspice process at a time.

Decks and what they give (SI units; each deck's banner says how it measures):
  c1.sp          c1
  a1_ol.sp       a1_a0, a1_gbw; the gm of A1's pair, sources and sinks (for a1_vos), checked against the deck's
                 own simulated offset and its devices' delvto
  a1_noise.sp    a1_en (folded by A1's chopping), a1_en_static; res_high_po's noise temperature, checked
  a2.sp          r2, c2, rz, a2_a0, a2_gbw
  carrier.sp     tri_pk, tri_mean, tri_tau (the start error's decay checked)
  comparator.sp  cmp_td, cmp_hys, cmp_vos (its triangle set to tri_pk; its reset checked to keep the draw)
  hbridge.sp     hb_td_r, hb_td_f, hb_dead, hb_ron_p, hb_ron_n, hb_vd, hb_skew_n, hb_toff_r/f, hb_ton_r/f
  fb_chopper.sp  rsense, tsense, chfb_ron; dR/dVth of a CH_fb gate
  chin.sp        chin_r0, chin_r1, chin_r2 (least squares over 0.45-1.35 V here, its residue checked); dR/dVth of
                 a CH_in switch
  ../skew.sp     skew_r, skew_f: CH_fb's commutation less CH_vir's for CHOP rising and falling, both sides averaged;
                 lv_td: CHOP at mid-swing to CH_vir's commutation, both edges averaged
  ../a1_cmrr.sp  a1_cmrr_db
  mismatch.sp    after psrr.sp's netlist, run at the header's seed and again with MC_MM_SWITCH = 0: rin_a, rin_b,
                 rfb_a, rfb_b, rsense_p, rsense_n, chin_d1..4, chfb_d1..4, a1_vos, probe_rsp1_ohm (the drawn body
                 resistance of fb_chopper's XRSP1 at tnom, for a psrr run to print beside it)
Resistances from the drawn values: head and body at tnom, each through its model's tc1, tc2 to the run's
temperature (checked against fb_chopper.sp's measured rsense when the header draws no mismatch). Sides: a is X_P
(R_IN from RP, R_FB from FBP), b is X_N. Switches (cells/a1_chin.spice, cells/fb_chopper.spice):
  chin_d1 INP-RP, chin_d2 INN-RN (CHOP = 0); chin_d3 INP-RN, chin_d4 INN-RP (CHOP = 1);
  chfb_d1 FBP-OUTP, chfb_d2 FBN-OUTN (XN1P/XP1P, XN1N/XP1N, on while CHOP = 1);
  chfb_d3 FBP-OUTN, chfb_d4 FBN-OUTP (XN0P/XP0P, XN0N/XP0N, on while CHOP = 0, fb_chopper's straight state).
A switch's offset is its devices' drawn delvto less the nominal one (the mean over a1_core's extracted fingers),
times the block deck's dR/dVth (a CH_fb gate's averaged over the two output rails). a1_vos is referred to A1's
input in the CHOP = 0 state, S_N - S_P at zero output: the pair's delvto difference plus the sources' and sinks'
through their gm.

Writes `name = value` lines to --out (the parameters, then a few more figures: EXTRAS) and prints each. Exits
non-zero, naming the cause, when ngspice fails or reports an error, a measure fails, a check above fails, a copied
device size differs from its cell, or a value is missing or not finite.
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "benches", "model")

# The parameters, in the order written.
PARAMS = ["c1", "a1_a0", "a1_gbw", "a1_en", "a1_cmrr_db", "a1_vos",
          "r2", "c2", "rz", "a2_a0", "a2_gbw",
          "tri_pk", "tri_mean", "tri_tau", "cmp_td", "cmp_hys",
          "hb_td_r", "hb_td_f", "hb_dead", "hb_ron_p", "hb_ron_n", "hb_vd", "hb_skew_n",
          "rsense", "tsense", "chfb_ron", "chin_r0", "chin_r1", "chin_r2",
          "lv_td", "skew_r", "skew_f",
          "rin_a", "rin_b", "rfb_a", "rfb_b", "rsense_p", "rsense_n",
          "chin_d1", "chin_d2", "chin_d3", "chin_d4", "chfb_d1", "chfb_d2", "chfb_d3", "chfb_d4",
          "probe_rsp1_ohm"]
# More figures the decks give, written after the parameters.
EXTRAS = ["a1_en_static", "cmp_vos", "hb_toff_r", "hb_ton_r", "hb_toff_f", "hb_ton_f"]

# Device sizes copied into decks, against the cell each comes from: (deck, device, cell file, device).
COPIES = [("c1.sp", "XC1P", "cells/a1_core.spice", "XC1P"),
          ("a1_ol.sp", "XC1P", "cells/a1_core.spice", "XC1P"),
          ("a1_ol.sp", "XC1N", "cells/a1_core.spice", "XC1N"),
          ("a1_ol.sp", "XR2P", "cells/a2.spice", "XR2P"),
          ("a1_ol.sp", "XR2N", "cells/a2.spice", "XR2N"),
          ("a1_noise.sp", "XC1P", "cells/a1_core.spice", "XC1P"),
          ("a1_noise.sp", "XC1N", "cells/a1_core.spice", "XC1N")]

# ngspice's log: lines that void a run
BAD = re.compile(r"^\s*(error|fatal)|\berror:|failed|not available|no such|can't|cannot|timestep too small|"
                 r"aborted|singular|transient op|exceeded|unable to open", re.I)
# the title, which ngspice echoes, may hold any word
TITLE = re.compile(r"^\s*(circuit:|reset re-loads circuit)", re.I)
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
DEV = re.compile(r"^\s*(@\S+)\s*=\s*(\S+)\s*$")


class ParamError(Exception):
    pass


def number(s, what):
    try:
        v = float(s)
    except ValueError:
        raise ParamError("%s: not a number: %r" % (what, s))
    if not math.isfinite(v):
        raise ParamError("%s is not finite (%s)" % (what, s))
    return v


STEP_FAILED = re.compile(r"^\s*warning: (dynamic|true) gmin stepping failed", re.I)
STEP_DONE = re.compile(r"^\s*note: (true gmin|source|gmin) stepping completed", re.I)
OP_START = re.compile(r"^\s*note: starting dynamic gmin stepping", re.I)


def bad_lines(text):
    """The lines of an ngspice log that void its run. A gmin stepping that failed is not one where a later method
    of the same operating point completed (ngspice's own sequence: dynamic gmin, true gmin, source stepping);
    the transient fallback is."""
    lines = text.splitlines()
    bad = []
    for i, line in enumerate(lines):
        if not BAD.search(line) or TITLE.match(line):
            continue
        if STEP_FAILED.match(line):
            rest = []
            for later in lines[i + 1:]:
                if OP_START.match(later):
                    break
                rest.append(later)
            if any(STEP_DONE.match(x) for x in rest) and not any(re.search("transient op", x, re.I) for x in rest):
                continue
        bad.append(line)
    return bad


def read_figures(text):
    """name = value lines (ngspice print, echo and meas), the last of each name; non-numbers are skipped."""
    out = {}
    for line in text.splitlines():
        m = FIG.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def read_params(path):
    """A parameter file as written by this script: `name = value` a line; refuses anything else."""
    p = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            m = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", line)
            if not m:
                raise ParamError("%s:%d: not `name = value`: %r" % (path, n, line))
            if m.group(1) in p:
                raise ParamError("%s:%d: %s given twice" % (path, n, m.group(1)))
            p[m.group(1)] = number(m.group(2), "%s:%d: %s" % (path, n, m.group(1)))
    return p


def check_params(p, names=None):
    """Every parameter present and finite; returns them in order."""
    names = PARAMS + EXTRAS if names is None else names
    missing = [k for k in names if k not in p]
    if missing:
        raise ParamError("missing: " + ", ".join(missing))
    for k in names:
        if not math.isfinite(float(p[k])):
            raise ParamError("%s is not finite (%s)" % (k, p[k]))
    return [(k, float(p[k])) for k in names]


def read_devices(text):
    """@device[parameter] = value lines (ngspice print), keys in lower case."""
    d = {}
    for line in text.splitlines():
        m = DEV.match(line)
        if m:
            d[m.group(1).lower()] = number(m.group(2), m.group(1))
    return d


def a1_offset(p, d_pair, d_src, d_snk):
    """A1's input offset (INP - INN at zero output, CHOP = 0) from the delvto differences (side 1 less side 2) of
    its pair, its PMOS sources and its NMOS sinks: a pfet's delvto lowers |Vth|, so it adds source current."""
    gm1 = 0.5 * (p["a1_gm_m1"] + p["a1_gm_m2"])
    gmp = 0.5 * (p["a1_gm_mp1"] + p["a1_gm_mp2"])
    gmn = 0.5 * (p["a1_gm_mn1"] + p["a1_gm_mn2"])
    return d_pair + (gmp * d_src + gmn * d_snk) / gm1


def need(figs, names, deck):
    out = {}
    for k in names:
        if k not in figs:
            raise ParamError("%s printed no %s" % (deck, k))
        out[k] = number(repr(figs[k]), "%s: %s" % (deck, k))
    return out


# ---- composing decks ----

def subckt_names(text):
    return {m.lower() for m in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def header_params(text):
    names = set()
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.param\b", line):
            names |= {m.lower() for m in re.findall(r"([A-Za-z_][A-Za-z0-9_]*)\s*=", line)}
    return names


def inline(path, defined):
    """An included file's text less the subcircuits the netlist defines (signoff drops a deck's cell copies)."""
    with open(path) as f:
        text = f.read()
    out, skip = [], False
    for line in text.splitlines():
        m = re.match(r"(?i)\s*\.subckt\s+(\S+)", line)
        if m and m.group(1).lower() in defined:
            skip = True
        if not skip:
            out.append(line)
        if skip and re.match(r"(?i)\s*\.ends\b", line):
            skip = False
    return out


def join_lines(lines):
    """SPICE continuation lines (+) joined to their line."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def compose_body(lines, deck_dir, hparams, defined, params=None):
    """A deck's lines after its title: its .lib and .temp dropped, its header parameters dropped, its includes
    inlined, $ROOT resolved; params replaces the values of named .param lines."""
    out = []
    for line in join_lines(lines):
        s = line.strip()
        low = s.lower()
        if low.startswith(".lib") or low.startswith(".temp"):
            continue
        if low.startswith(".param"):
            names = {m.lower() for m in re.findall(r"([A-Za-z_][A-Za-z0-9_]*)\s*=", s)}
            if names and names <= hparams:
                continue
            if names & hparams:
                raise ParamError("a .param line mixes the header's parameters with others: %r" % s)
            for k, v in (params or {}).items():
                if k in names:
                    s = re.sub(r"\b%s\s*=\s*\S+" % re.escape(k), "%s=%.12g" % (k, v), s)
            out.append(s)
            continue
        if low.startswith(".include"):
            inc = inline(os.path.normpath(os.path.join(deck_dir, s.split()[1].strip("'\""))), defined)
            out.extend(x.replace("$ROOT", ROOT) for x in inc)
            continue
        out.append(line.replace("$ROOT", ROOT))
    return out


class Runner:
    def __init__(self, header, netlist, workdir):
        with open(header) as f:
            self.header = f.read()
        with open(netlist) as f:
            self.netlist_text = f.read()
        self.netlist = netlist
        self.workdir = workdir
        self.hparams = header_params(self.header)
        self.defined = subckt_names(self.netlist_text)
        os.makedirs(workdir, exist_ok=True)

    def compose(self, path, params=None, header=None, body=None):
        with open(path) as f:
            lines = f.read().splitlines()
        if body is None:
            body = compose_body(lines[1:], os.path.dirname(path), self.hparams, self.defined, params)
        return "\n".join([lines[0], header or self.header, ".include %s" % self.netlist] + body) + "\n"

    def run(self, name, text):
        """One ngspice run in the work folder; returns its log. Any error in it is a failure."""
        deck = os.path.join(self.workdir, name + ".sp")
        log = os.path.join(self.workdir, name + ".log")
        with open(deck, "w") as f:
            f.write(text)
        with open(log, "w") as f:
            r = subprocess.run(["ngspice", "-b", deck], cwd=self.workdir, stdout=f, stderr=subprocess.STDOUT)
        with open(log) as f:
            out = f.read()
        if r.returncode != 0:
            raise ParamError("%s: ngspice exited with %d (%s)" % (name, r.returncode, log))
        bad = bad_lines(out)
        if bad:
            raise ParamError("%s: %s (%s)" % (name, bad[0].strip(), log))
        return out


# ---- the blocks ----

def check_copies():
    def params_of(path, dev):
        with open(os.path.join(ROOT, path)) as f:
            for line in join_lines(f.read().splitlines()):
                t = line.split()
                if t and t[0].lower() == dev.lower():
                    i = next(k for k, x in enumerate(t) if x.lower().startswith("sky130_fd_pr__"))
                    return [x.lower() for x in t[i:]]
        raise ParamError("%s: no device %s" % (path, dev))
    for deck, dev, cell, cdev in COPIES:
        a, b = params_of(os.path.join("benches", "model", deck), dev), params_of(cell, cdev)
        if a[0] != b[0] or sorted(a[1:]) != sorted(b[1:]):
            raise ParamError("benches/model/%s %s (%s) differs from %s %s (%s)"
                             % (deck, dev, " ".join(a), cell, cdev, " ".join(b)))


def fit_chin(path_ron, path_dvt, dvt=0.01):
    """R(v) = r0 + r1 (v - 0.9) + r2 (v - 0.9)^2 over 0.45-1.35 V, from 0.3 us after each chop to the next, both
    outputs averaged; and dR/dVth, the mean change over that range for a 10 mV threshold step."""
    import numpy as np

    def load(p):
        with open(p) as f:
            head = f.readline().split()
        d = np.loadtxt(p, skiprows=1)
        if d.ndim != 2 or d.shape[1] != len(head) or d.shape[0] < 100:
            raise ParamError("%s: not a record of %d columns" % (p, len(head)))
        return d
    a, b = load(path_ron), load(path_dvt)
    if a.shape != b.shape or not np.allclose(a[:, 0], b[:, 0]):
        raise ParamError("chin: the two records differ in their time points")
    t, v = a[:, 0], a[:, 1]
    chops = [0.5e-6 + 5e-6 * k for k in range(6)]
    m = np.zeros(t.shape, bool)
    for c0, c1 in zip(chops, chops[1:] + [math.inf]):
        m |= (t >= c0 + 0.3e-6) & (t < c1)
    m &= (v >= 0.45) & (v <= 1.35)
    if m.sum() < 500:
        raise ParamError("chin: %d points in the fit's range" % m.sum())
    r = 0.5 * (a[:, 2] + a[:, 3])
    x = v[m] - 0.9
    A = np.vstack([np.ones_like(x), x, x * x]).T
    c = np.linalg.lstsq(A, r[m], rcond=None)[0]
    resid = float(np.sqrt(np.mean((A @ c - r[m]) ** 2)))
    rb = 0.5 * (b[:, 2] + b[:, 3])
    sens = float(np.mean(rb[m] - r[m]) / dvt)
    return {"chin_r0": float(c[0]), "chin_r1": float(c[1]), "chin_r2": float(c[2]),
            "chin_fit_rms": resid, "chin_sens": sens}


def blocks(run):
    """The block decks; returns their figures."""
    p = {}
    deck = lambda n: os.path.join(MODEL, n)

    f = read_figures(run.run("c1", run.compose(deck("c1.sp"))))
    p.update(need(f, ["c1"], "c1.sp"))

    log = run.run("a1_ol", run.compose(deck("a1_ol.sp")))
    f = need(read_figures(log), ["a1_a0", "a1_gbw", "a1_gm_m1", "a1_gm_m2", "a1_gm_mp1", "a1_gm_mp2",
                                 "a1_gm_mn1", "a1_gm_mn2", "a1_vos_ol"], "a1_ol.sp")
    p.update(f)
    # the offset's reference to A1's input, against this deck's own A1 (a different draw from the circuit's)
    d = read_devices(log)
    dv = lambda n, m: d.get("@m.xota.x%s.msky130_fd_pr__%s[delvto]" % (n, m))
    v = [dv("m1", "nfet_01v8_lvt"), dv("m2", "nfet_01v8_lvt"), dv("mp1", "pfet_01v8"), dv("mp2", "pfet_01v8"),
         dv("mn1", "nfet_01v8"), dv("mn2", "nfet_01v8")]
    if None in v:
        raise ParamError("a1_ol.sp printed not every delvto of A1's pair, sources and sinks")
    vos = a1_offset(p, v[0] - v[1], v[2] - v[3], v[4] - v[5])
    if abs(vos - p["a1_vos_ol"]) > 0.1 * abs(p["a1_vos_ol"]) + 20e-6:
        raise ParamError("a1_ol.sp: offset %.4g V simulated, %.4g V from its devices' delvto and gm"
                         % (p["a1_vos_ol"], vos))

    log = run.run("a1_noise", run.compose(deck("a1_noise.sp")))
    f = need(read_figures(log), ["a1_en", "a1_en_static", "a1_res_tnoise"], "a1_noise.sp")
    temp = float(re.search(r"TEMP\s*=\s*(\S+)", log).group(1))
    if abs(f["a1_res_tnoise"] / (temp + 273.15) - 1) > 0.01:
        raise ParamError("a1_noise.sp: res_high_po's noise temperature %.1f K at %.1f C: it makes no thermal noise"
                         % (f["a1_res_tnoise"], temp))
    p.update(f)

    f = read_figures(run.run("a2", run.compose(deck("a2.sp"))))
    p.update(need(f, ["r2", "rz", "c2", "a2_a0", "a2_gbw"], "a2.sp"))

    f = read_figures(run.run("carrier", run.compose(deck("carrier.sp"))))
    f = need(f, ["tri_pk", "tri_mean", "tri_tau", "m1", "m2", "m3"], "carrier.sp")
    if not (f["m1"] - f["m2"]) / (f["m2"] - f["m3"]) > 1.5:
        raise ParamError("carrier.sp: the mean's start error does not decay clearly (means %.4g, %.4g, %.4g V)"
                         % (f["m1"], f["m2"], f["m3"]))
    p.update({k: f[k] for k in ("tri_pk", "tri_mean", "tri_tau")})

    f = read_figures(run.run("comparator", run.compose(deck("comparator.sp"), params={"tri_pk": p["tri_pk"]})))
    f = need(f, ["cmp_td", "cmp_hys", "cmp_vos", "cmp_td_r", "cmp_td_f", "cmp_td0", "cmp_redraw"],
             "comparator.sp")
    if f["cmp_hys"] <= 0:
        raise ParamError("comparator.sp: hysteresis %g V, not positive" % f["cmp_hys"])
    if f["cmp_redraw"] != 0:
        raise ParamError("comparator.sp: the mismatch was drawn again at reset (%g V)" % f["cmp_redraw"])
    p.update(f)

    f = read_figures(run.run("hbridge", run.compose(deck("hbridge.sp"))))
    p.update(need(f, ["hb_td_r", "hb_td_f", "hb_dead", "hb_ron_p", "hb_ron_n", "hb_vd", "hb_skew_n",
                      "hb_toff_r", "hb_ton_r", "hb_toff_f", "hb_ton_f"], "hbridge.sp"))

    f = read_figures(run.run("fb_chopper", run.compose(deck("fb_chopper.sp"))))
    p.update(need(f, ["rsense", "tsense", "chfb_ron", "chfb_sn0", "chfb_sn1", "chfb_sp0", "chfb_sp1"],
                  "fb_chopper.sp"))

    for name in ("chin_ron.dat", "chin_dvt.dat"):
        if os.path.exists(os.path.join(run.workdir, name)):
            os.remove(os.path.join(run.workdir, name))
    run.run("chin", run.compose(deck("chin.sp")))
    f = fit_chin(os.path.join(run.workdir, "chin_ron.dat"), os.path.join(run.workdir, "chin_dvt.dat"))
    if f["chin_fit_rms"] > 0.01 * f["chin_r0"]:
        raise ParamError("chin.sp: the quadratic misses CH_in's Ron by %.3g ohm rms" % f["chin_fit_rms"])
    p.update(f)

    # benches/skew.sp as it is: CHOP's edges (100 ps) start at 1200 and 1700 ns; t_chop_fb_* is CH_fb's
    # commutation from that start, dt_* CH_fb's less CH_vir's
    f = read_figures(run.run("skew", run.compose(os.path.join(ROOT, "benches", "skew.sp"))))
    f = need(f, ["dt_rise_p_ns", "dt_fall_p_ns", "dt_rise_n_ns", "dt_fall_n_ns", "t_chop_fb_rise_ns",
                 "t_chop_fb_fall_ns"], "skew.sp")
    p["skew_r"] = 0.5e-9 * (f["dt_rise_p_ns"] + f["dt_rise_n_ns"])
    p["skew_f"] = 0.5e-9 * (f["dt_fall_p_ns"] + f["dt_fall_n_ns"])
    p["lv_td"] = 0.5e-9 * ((f["t_chop_fb_rise_ns"] - f["dt_rise_p_ns"]) +
                           (f["t_chop_fb_fall_ns"] - f["dt_fall_p_ns"])) - 50e-12

    f = read_figures(run.run("a1_cmrr", run.compose(os.path.join(ROOT, "benches", "a1_cmrr.sp"))))
    p.update(need(f, ["cmrr_db"], "a1_cmrr.sp"))
    p["a1_cmrr_db"] = p.pop("cmrr_db")
    return p


# ---- the drawn mismatch of the whole circuit ----

def a1_core_devices(netlist_text):
    """a1_core's devices in the (extracted) netlist: name, nodes (lower case), model, parameters."""
    m = re.search(r"(?ims)^\s*\.subckt\s+a1_core\b.*?$(.*?)^\s*\.ends\b", netlist_text)
    if not m:
        raise ParamError("the netlist holds no a1_core")
    devs = []
    for line in join_lines(m.group(1).splitlines()):
        t = line.split()
        if not t or not t[0][0] in "xX":
            continue
        i = next((k for k, x in enumerate(t) if x.lower().startswith("sky130_fd_pr__")), None)
        if i is None:
            continue
        par = dict(x.lower().split("=", 1) for x in t[i + 1:] if "=" in x)
        devs.append({"name": t[0].lower(), "nodes": [x.lower() for x in t[1:i]], "model": t[i].lower(),
                     "par": par})
    return devs


def chain(devs, start, end, units):
    """The resistor units from node start to node end, in order."""
    res = [d for d in devs if d["model"].startswith("sky130_fd_pr__res_high_po")
           and d["nodes"][0] != d["nodes"][1]]
    out, node, used = [], start, set()
    while node != end:
        nxt = [d for d in res if d["name"] not in used and node in d["nodes"][:2]]
        if len(nxt) != 1 or len(out) >= units:
            raise ParamError("a1_core: no single resistor chain of %d units from %s to %s" % (units, start, end))
        d = nxt[0]
        used.add(d["name"])
        out.append(d["name"])
        node = d["nodes"][1] if d["nodes"][0] == node else d["nodes"][0]
    if len(out) != units:
        raise ParamError("a1_core: %d units from %s to %s, not %d" % (len(out), start, end, units))
    return out


def mos(devs, model, gate, ends):
    """The fingers of one MOSFET: its model, gate net and the two nets of its channel."""
    out = [d["name"] for d in devs if d["model"] == model and d["nodes"][1] == gate
           and {d["nodes"][0], d["nodes"][2]} == set(ends)]
    if not out:
        raise ParamError("a1_core: no %s with gate %s between %s" % (model, gate, " and ".join(ends)))
    return out


def mismatch_targets(netlist_text):
    devs = a1_core_devices(netlist_text)
    a1 = "xdut.xa1."
    res = lambda names: [a1 + n + ".x0" for n in names]
    t = {"rin_a": res(chain(devs, "rp", "xp", 2)), "rin_b": res(chain(devs, "rn", "xn", 2)),
         "rfb_a": res(chain(devs, "fbp", "xp", 8)), "rfb_b": res(chain(devs, "fbn", "xn", 8)),
         "rsense_p": ["xdut.xfbc.xrsp%d" % k for k in (1, 2, 3)],
         "rsense_n": ["xdut.xfbc.xrsn%d" % k for k in (1, 2, 3)]}
    nf, nfl, pf = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"
    m = lambda model, names: ["m.%s%s.m%s" % (a1, n, model) for n in names]
    sw = {1: ("inp", "rp"), 2: ("inn", "rn"), 3: ("inp", "rn"), 4: ("inn", "rp")}
    for k, ends in sw.items():
        t["chin_s%d" % k] = m(nf, mos(devs, nf, "xchin_xs%d_g" % k, ends))
    t["a1_m1"] = m(nfl, mos(devs, nfl, "xota_g1", ("xota_d1", "xota_tl")))
    t["a1_m2"] = m(nfl, mos(devs, nfl, "xota_g2", ("xota_d2", "xota_tl")))
    t["a1_mp1"] = m(pf, mos(devs, pf, "xota_vbp", ("xota_d1", "avdd")))
    t["a1_mp2"] = m(pf, mos(devs, pf, "xota_vbp", ("xota_d2", "avdd")))
    t["a1_mn1"] = m(nf, mos(devs, nf, "vctrl", ("xota_j1", "agnd")))
    t["a1_mn2"] = m(nf, mos(devs, nf, "vctrl", ("xota_j2", "agnd")))
    hn, hp = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
    for k, g in {1: "1p", 2: "1n", 3: "0p", 4: "0n"}.items():
        t["chfb_n%d" % k] = ["m.xdut.xfbc.xn%s.m%s" % (g, hn)]
        t["chfb_p%d" % k] = ["m.xdut.xfbc.xp%s.m%s" % (g, hp)]
    return t


def mismatch_prints(t):
    lines = []
    for key, names in t.items():
        for n in names:
            if n.startswith("m."):
                lines.append("print @%s[delvto]" % n)
            else:
                lines += ["print @r.%s.rhead[resistance]" % n, "print @r.%s.rbody[resistance]" % n]
    probe = t["rsense_p"][0]
    for r in ("rhead", "rbody"):
        for q in ("tc1", "tc2", "tnom"):
            lines.append("print @%s:%s_model[%s]" % (probe, r, q))
    return lines


def mismatch(run, blk):
    """The drawn values of psrr.sp's circuit at the header's seed, and the nominal ones."""
    t = mismatch_targets(run.netlist_text)
    psrr = os.path.join(ROOT, "benches", "psrr.sp")
    with open(psrr) as f:
        plines = f.read().splitlines()
    cut = next((i for i, x in enumerate(plines) if x.strip().lower() == ".control"), None)
    if cut is None:
        raise ParamError("benches/psrr.sp has no .control")
    body = compose_body(plines[1:cut], os.path.dirname(psrr), run.hparams, run.defined)
    with open(os.path.join(MODEL, "mismatch.sp")) as f:
        mlines = f.read().splitlines()
    mark = "* device prints (tools/model_params.py)"
    if mark not in mlines:
        raise ParamError("benches/model/mismatch.sp lacks its marker line")
    ctl = mlines[next(i for i, x in enumerate(mlines) if x.strip().lower() == ".control"):]
    ctl = [y for x in ctl for y in (mismatch_prints(t) if x == mark else [x])]
    text = run.compose(os.path.join(MODEL, "mismatch.sp"), body=body + ctl)
    nominal_header = re.sub(r"(?im)^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)\S+", r"\g<1>0", run.header)
    if not re.search(r"(?im)^\s*\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", nominal_header):
        raise ParamError("the header sets no MC_MM_SWITCH")
    logs = {"drawn": run.run("mismatch", text),
            "nominal": run.run("mismatch_nominal",
                               run.compose(os.path.join(MODEL, "mismatch.sp"), header=nominal_header,
                                           body=body + ctl))}
    vals = {k: read_devices(log) for k, log in logs.items()}
    temp = float(re.search(r"TEMP\s*=\s*(\S+)", logs["drawn"]).group(1))

    def get(which, key):
        if key not in vals[which]:
            raise ParamError("mismatch.sp printed no %s" % key)
        return vals[which][key]
    probe = t["rsense_p"][0]
    tc = {r: [get("drawn", "@%s:%s_model[%s]" % (probe, r, q)) for q in ("tc1", "tc2", "tnom")]
          for r in ("rhead", "rbody")}

    def ohms(name):
        r = 0.0
        for part in ("rhead", "rbody"):
            c1, c2, tnom = tc[part]
            dt = temp - tnom
            r += get("drawn", "@r.%s.%s[resistance]" % (name, part)) * (1 + c1 * dt + c2 * dt * dt)
        return r

    def dvt(name):
        key = "@%s[delvto]" % name
        return get("drawn", key) - get("nominal", key)

    def mean_dvt(names):
        return sum(dvt(n) for n in names) / len(names)
    p = {}
    for k in ("rin_a", "rin_b", "rfb_a", "rfb_b"):
        p[k] = sum(ohms(n) for n in t[k])
    for k in ("rsense_p", "rsense_n"):
        p[k] = 1 / sum(1 / ohms(n) for n in t[k])
    for k in (1, 2, 3, 4):
        p["chin_d%d" % k] = blk["chin_sens"] * mean_dvt(t["chin_s%d" % k])
        p["chfb_d%d" % k] = 0.5 * ((blk["chfb_sn0"] + blk["chfb_sn1"]) * mean_dvt(t["chfb_n%d" % k]) +
                                   (blk["chfb_sp0"] + blk["chfb_sp1"]) * mean_dvt(t["chfb_p%d" % k]))
    p["a1_vos"] = a1_offset(blk, mean_dvt(t["a1_m1"]) - mean_dvt(t["a1_m2"]),
                            mean_dvt(t["a1_mp1"]) - mean_dvt(t["a1_mp2"]),
                            mean_dvt(t["a1_mn1"]) - mean_dvt(t["a1_mn2"]))
    p["probe_rsp1_ohm"] = get("drawn", "@r.%s.rbody[resistance]" % probe)
    # without mismatch the sense resistors drawn here must be the ones fb_chopper.sp measures (tc, heads)
    mc = re.search(r"(?im)^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", run.header)
    if float(mc.group(1)) == 0:
        for k in ("rsense_p", "rsense_n"):
            if abs(p[k] / blk["rsense"] - 1) > 1e-4:
                raise ParamError("%s %.6g ohm from the drawn values, %.6g ohm measured by fb_chopper.sp"
                                 % (k, p[k], blk["rsense"]))
    return p


def draw_header(header, seed):
    """The run's header with the kit's mismatch switched on at a fixed seed."""
    h, n = re.subn(r"(?im)^(\s*\.param\s+MC_MM_SWITCH\s*=\s*)\S+", r"\g<1>1", header)
    if n != 1:
        raise ParamError("the header sets MC_MM_SWITCH %d times" % n)
    h, n = re.subn(r"(?im)^\s*\.option\s+seed\s*=\s*\S+\s*$", ".option seed=%d" % seed, h)
    if n != 1:
        raise ParamError("the header sets the seed %d times" % n)
    return h


def params_for(header_path, netlist, workdir):
    run = Runner(header_path, netlist, workdir)
    p = blocks(run)
    p.update(mismatch(run, p))
    return check_params(p)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", required=True, help="the parameter files' stem: STEM_N.txt for draw or sample N")
    ap.add_argument("--draws", default="", help="fixed seeds drawn here when the run itself has no mismatch")
    a = ap.parse_args(argv)
    try:
        for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(k):
                raise ParamError("%s is not set: run under signoff (signoff/inc/model.toml)" % k)
        check_copies()
        sdir = os.environ["SIGNOFF_DIR"]
        with open(os.environ["SIGNOFF_HEADER"]) as f:
            header = f.read()
        mc = re.search(r"(?im)^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header)
        if not mc:
            raise ParamError("the header sets no MC_MM_SWITCH")
        seed = os.environ.get("SIGNOFF_SEED", "")
        jobs = []
        if float(mc.group(1)) != 0:
            if not seed:
                raise ParamError("the header draws mismatch but SIGNOFF_SEED is empty")
            jobs.append((int(seed), os.environ["SIGNOFF_HEADER"], "model_params"))
        elif a.draws:
            for d in (int(x) for x in a.draws.split(",")):
                hp = os.path.join(sdir, "header_draw_%d.spice" % d)
                with open(hp, "w") as f:
                    f.write(draw_header(header, d))
                jobs.append((d, hp, "model_params_draw_%d" % d))
        else:
            jobs.append((0, os.environ["SIGNOFF_HEADER"], "model_params"))
        c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        results = [(n, params_for(hp, os.environ["SIGNOFF_NETLIST"], os.path.join(sdir, wd)))
                   for n, hp, wd in jobs]
        c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    except ParamError as e:
        print("model_params: %s" % e, file=sys.stderr)
        return 1
    for n, rows in results:
        with open("%s_%d.txt" % (a.out, n), "w") as f:
            f.write("# generated by tools/model_params.py at corner %s, %s\n"
                    % (os.environ.get("SIGNOFF_CORNER", "?"),
                       "mismatch seed %d" % n if n else "no mismatch"))
            for k, v in rows:
                f.write("%s = %.10g\n" % (k, v))
    # the first file's figures are this bench's printed ones (signoff reads them; the others are in their files)
    for k, v in results[0][1]:
        print("%s = %.10g" % (k, v))
    print("model_params: %.1f s of CPU in ngspice" % (c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime),
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
