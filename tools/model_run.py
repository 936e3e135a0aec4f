#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------------------
# model_run.py: the model's records and figures from block parameters
# ---------------------------------------------------------------------------------------------------------------
"""Runs Jurlo's real-number model (build/model/jurlo_model, `make model`) on parameter files written by
tools/model_params.py, measures its records with tools/measure.py, and prints the figures as `name = value`.

  model_run.py --params P1 [P2 ...] --dir DIR [--model EXE] [--only psrr20k,psrr217,thdn,div20]

With several parameter files (the kit's mismatch drawn at several fixed seeds: params_N.txt for seed N), each
figure is the worst over them, and the seed of the draw it came from is printed (NAME_draw; 0: no mismatch). Records:
  psrr20k  inputs shorted, 200 mVpp at 20 kHz on PVDD, 50 us after 25 us (as benches/psrr.sp): psrr_20k_db
  psrr217  the same at 100 kHz / 461 = 216.92 Hz (whole periods of tone, chop and carrier), one tone period
           after 25 us: psrr_217_db
  div20    DIV20 = 1, 20 kHz ripple, 200 us after 25 us (4 tone, 21 chop, 420 carrier periods): psrr_20k_div20_db
  thdn     1 kHz at 0.5 W in the 8 ohm (the level found by a second run scaled from the first), THD+N in 20 kHz over
           4 ms after 100 us: thdn_db, with the model's noise estimate; and the closed-loop gain there, gain_1k_db
           (its worst draw the one farthest from 12.04 dB)
The PSRR records run with the model's noise off, as the transistor transients are noiseless: their floor_db
(the 2f and 3f bins) is printed beside each figure. Exit status non-zero when the model or a measurement fails.
"""
import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from model_params import ParamError, read_params  # noqa: E402
MEASURE = os.path.join(ROOT, "tools", "measure.py")
FCHOP, FCLK = 2.1e6 / 21, 2.1e6

# bench constants: the 100 ohm sources, PVDD's and PGND's 50 mohm, the speaker (architecture.md)
BENCH = {"rs": 100.0, "rpv": 0.05, "rpg": 0.05, "rload": 8.0, "lload": 44e-6}


class RunError(Exception):
    pass


def circuit_args(p, pvdd, vdd):
    """Plusargs of the circuit: the parameter file, the bench constants, and what follows from them."""
    q = dict(p)
    q.update(BENCH)
    # X's common mode at idle, from the resistor divider between the inputs' 0.9 V and the outputs' PVDD/2
    rin = 0.5 * (q["rin_a"] + q["rin_b"])
    rfb = 0.5 * (q["rfb_a"] + q["rfb_b"])
    q["vscm0"] = (0.9 * rfb + 0.5 * pvdd * rin) / (rin + rfb)
    # output swings of the plan (architecture.md): A1 0.45 V from either rail per side, A2 0.25 V
    q["o1_max"] = vdd - 0.9
    q["o2_max"] = vdd - 0.5
    return ["+%s=%.12g" % (k, v) for k, v in sorted(q.items())]


def measure(args):
    r = subprocess.run([sys.executable, MEASURE] + args, capture_output=True, text=True)
    if r.returncode != 0:
        raise RunError("measure.py %s failed: %s" % (args[0], r.stderr.strip() or r.stdout.strip()))
    out = {}
    for line in r.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not m:
            raise RunError("measure.py %s: unparsed line %r" % (args[0], line))
        out[m.group(1)] = float(m.group(2))
    return out


def run_model(exe, cargs, rec, tstop, tsave, dec, vin_pk=0.0, fin=1e3, pvdd=5.0, rip_pk=0.0, frip=20e3,
              div20=0, seed=1, noise=True):
    args = list(cargs)
    if not noise:
        args = [a for a in args if not a.startswith("+a1_en=")] + ["+a1_en=0"]
    args += ["+tstop=%.12g" % tstop, "+tsave=%.12g" % tsave, "+dec=%d" % dec, "+vin_pk=%.12g" % vin_pk,
             "+fin=%.12g" % fin, "+pvdd=%.12g" % pvdd, "+rip_pk=%.12g" % rip_pk, "+frip=%.12g" % frip,
             "+div20=%d" % div20, "+seed=%d" % seed, "+out=%s" % rec]
    r = subprocess.run([exe] + args, capture_output=True, text=True)
    if r.returncode != 0 or not os.path.exists(rec):
        raise RunError("model failed (%d): %s" % (r.returncode, (r.stderr + r.stdout)[-2000:]))


def psrr_record(exe, cargs, d, name, tone, start, stop, chop, pvdd, div20=0):
    rec = os.path.join(d, "model_%s.dat" % name)
    run_model(exe, cargs, rec, stop + 0.1e-6, start - 1e-6, 2, pvdd=pvdd, rip_pk=0.1, frip=tone, div20=div20,
              noise=False)
    m = measure(["psrr", rec, "--start", repr(start), "--stop", repr(stop), "--tone", repr(tone), "--chop",
                 repr(chop), "--carrier", repr(FCLK), "--supply", "v(pvdd_src)"])
    os.remove(rec)
    return m


def thdn_record(exe, cargs, d, pvdd, seed):
    """1 kHz at 0.5 W: a first run at the level gain 4 would need, then one scaled by sqrt(0.5 W / pout)."""
    rec = os.path.join(d, "model_thdn.dat")
    start, stop = 100e-6, 4.1e-3
    vin = math.sqrt(2 * 0.5 * 8.0) / 4.0
    for _ in range(2):
        run_model(exe, cargs, rec, stop + 0.1e-6, start - 1e-6, 2, vin_pk=vin, fin=1e3, pvdd=pvdd, seed=seed)
        pw = measure(["power", rec, "--start", repr(start), "--stop", repr(stop), "--tone", "1e3", "--chop",
                      repr(FCHOP), "--carrier", repr(FCLK), "--rload", "8", "--in", "v(sp)", "v(sn)",
                      "--load-current", "i(load)", "--supplies", "v(pvdd_src):i(pvdd)"])
        vin *= math.sqrt(0.5 / pw["pout_w"])
    m = measure(["thdn", rec, "--start", repr(start), "--stop", repr(stop), "--tone", "1e3", "--bw", "20e3",
                 "--chop", repr(FCHOP), "--carrier", repr(FCLK)])
    m["pout_w"] = pw["pout_w"]
    m["gain_db"] = pw["gain_db"]
    os.remove(rec)
    return m


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", nargs="+", required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--model", default=os.path.join(ROOT, "build", "model", "jurlo_model"))
    ap.add_argument("--only", default="psrr20k,psrr217,div20,thdn")
    ap.add_argument("--pvdd", type=float, default=float(os.environ.get("SIGNOFF_PVDD", "5.0")))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    ap.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED", "1") or 1))
    a = ap.parse_args(argv)
    only = set(a.only.split(","))
    if not os.access(a.model, os.X_OK):
        raise RunError("%s is not built (make model)" % a.model)
    os.makedirs(a.dir, exist_ok=True)
    worst = {}

    def keep(name, value, draw, lower_is_worse, extra=None, centre=None):
        """The worst draw: the lowest, the highest, or (with centre) the farthest from centre."""
        w = worst.get(name)
        if centre is not None:
            worse = w is None or abs(value - centre) > abs(w[0] - centre)
        else:
            worse = w is None or (value < w[0] if lower_is_worse else value > w[0])
        if worse:
            worst[name] = (value, draw, extra or {})

    for path in a.params:
        m = re.search(r"_(\d+)\.txt$", path)
        i = int(m.group(1)) if m else 0
        cargs = circuit_args(read_params(path), a.pvdd, a.vdd)
        if "psrr20k" in only:
            m = psrr_record(a.model, cargs, a.dir, "psrr20k", 20e3, 25e-6, 75e-6, FCHOP, a.pvdd)
            keep("psrr_20k_db", m["psrr_db"], i, True, {"psrr_20k_floor_db": m["floor_db"]})
        if "psrr217" in only:
            f = FCHOP / 461
            m = psrr_record(a.model, cargs, a.dir, "psrr217", f, 25e-6, 25e-6 + 1 / f, FCHOP, a.pvdd)
            keep("psrr_217_db", m["psrr_db"], i, True, {"psrr_217_floor_db": m["floor_db"]})
        if "div20" in only:
            m = psrr_record(a.model, cargs, a.dir, "div20", 20e3, 25e-6, 225e-6, 2.1e6 / 20, a.pvdd, div20=1)
            keep("psrr_20k_div20_db", m["psrr_db"], i, True, {"psrr_20k_div20_floor_db": m["floor_db"]})
        if "thdn" in only:
            m = thdn_record(a.model, cargs, a.dir, a.pvdd, a.seed)
            keep("thdn_db", m["thdn_db"], i, False, {"thd_db": m["thd_db"], "thdn_pout_w": m["pout_w"]})
            keep("gain_1k_db", m["gain_db"], i, None, centre=20 * math.log10(4.0))
    for name, (value, draw, extra) in sorted(worst.items()):
        print("%s = %.3f" % (name, value))
        for k, v in extra.items():
            print("%s = %.4f" % (k, v))
        print("%s_draw = %d" % (name, draw))


if __name__ == "__main__":
    try:
        main()
    except (RunError, ParamError, OSError, ValueError, KeyError) as e:
        print("model_run.py: %s" % e, file=sys.stderr)
        sys.exit(1)
