#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------------------
# model_curves.py: the datasheet's model curves, PSRR and THD+N sweeps
# ---------------------------------------------------------------------------------------------------------------
"""Sweeps Jurlo's real-number model on one parameter file (from a `model` run of the sign-off, e.g.
build/signoff/jurlo/spec/model/tt/params.txt) and writes three tables of `name,value` columns into --dir:
  psrr_freq.csv   PSRR against ripple frequency, 20 Hz to 20 kHz (tones 100 kHz / N: whole chop periods), noise off
  thdn_power.csv  THD+N at 1 kHz against output power, 5 mW to 0.6 W, with the model's noise estimate
  thdn_freq.csv   THD+N at 0.5 W against frequency, 100 Hz to 6.67 kHz (harmonics to 20 kHz), with noise
Each point is one model run measured by tools/measure.py (through tools/model_run.py's helpers).
  model_curves.py --params FILE --dir DIR [--pvdd V] [--vdd V]
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_run as mr  # noqa: E402

FCHOP, FCLK = mr.FCHOP, mr.FCLK


def psrr_point(exe, cargs, d, n, pvdd):
    """Ripple at FCHOP / n over one tone period after 25 us; rows averaged over more steps at low frequency,
    where the step averages' timing error (it grows with the tone's frequency) matters less."""
    f = FCHOP / n
    dec = int(min(64, max(2, round(2 * math.sqrt(20e3 / f)))))
    rec = os.path.join(d, "curve.dat")
    start, stop = 25e-6, 25e-6 + 1 / f
    mr.run_model(exe, cargs, rec, stop + 1e-6, start - 1e-6, dec, pvdd=pvdd, rip_pk=0.1, frip=f, noise=False)
    m = mr.measure(["psrr", rec, "--start", repr(start), "--stop", repr(stop), "--tone", repr(f), "--chop",
                    repr(FCHOP), "--carrier", repr(FCLK), "--supply", "v(pvdd_src)"])
    os.remove(rec)
    return f, m["psrr_db"], m["floor_db"]


def thdn_point(exe, cargs, d, f, vin, pvdd):
    """One THD+N run at tone f: window of whole tone, chop and carrier periods, at least 2 ms after 100 us."""
    periods = max(2, int(math.ceil(2e-3 * f)))
    start, stop = 100e-6, 100e-6 + periods / f
    rec = os.path.join(d, "curve.dat")
    mr.run_model(exe, cargs, rec, stop + 0.1e-6, start - 1e-6, 2, vin_pk=vin, fin=f, pvdd=pvdd)
    pw = mr.measure(["power", rec, "--start", repr(start), "--stop", repr(stop), "--tone", repr(f), "--chop",
                     repr(FCHOP), "--carrier", repr(FCLK), "--rload", "8", "--in", "v(sp)", "v(sn)",
                     "--load-current", "i(load)", "--supplies", "v(pvdd_src):i(pvdd)"])
    m = mr.measure(["thdn", rec, "--start", repr(start), "--stop", repr(stop), "--tone", repr(f), "--bw", "20e3",
                    "--chop", repr(FCHOP), "--carrier", repr(FCLK)])
    os.remove(rec)
    return pw["pout_w"], m["thdn_db"], m["thd_db"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--model", default=os.path.join(mr.ROOT, "build", "model", "jurlo_model"))
    ap.add_argument("--pvdd", type=float, default=5.0)
    ap.add_argument("--vdd", type=float, default=1.8)
    a = ap.parse_args(argv)
    os.makedirs(a.dir, exist_ok=True)
    cargs = mr.circuit_args(mr.read_params(a.params), a.pvdd, a.vdd)
    with open(os.path.join(a.dir, "psrr_freq.csv"), "w") as out:
        out.write("freq_hz,psrr_db,floor_db\n")
        for n in (5000, 2000, 1000, 461, 200, 100, 50, 20, 10, 5):
            out.write("%.6g,%.3f,%.3f\n" % psrr_point(a.model, cargs, a.dir, n, a.pvdd))
    vin05 = math.sqrt(2 * 0.5 * 8.0) / 4.0
    with open(os.path.join(a.dir, "thdn_power.csv"), "w") as out:
        out.write("pout_w,thdn_db,thd_db\n")
        for p in (0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6):
            out.write("%.5f,%.3f,%.3f\n" % thdn_point(a.model, cargs, a.dir, 1e3, vin05 * math.sqrt(p / 0.5),
                                                       a.pvdd))
    with open(os.path.join(a.dir, "thdn_freq.csv"), "w") as out:
        out.write("freq_hz,pout_w,thdn_db,thd_db\n")
        for f in (100.0, 200.0, 500.0, 1e3, 2e3, 4e3, FCHOP / 15):
            p, t, h = thdn_point(a.model, cargs, a.dir, f, vin05, a.pvdd)
            out.write("%.6g,%.5f,%.3f,%.3f\n" % (f, p, t, h))


if __name__ == "__main__":
    try:
        main()
    except (mr.RunError, mr.ParamError, OSError, ValueError, KeyError) as e:
        print("model_curves.py: %s" % e, file=sys.stderr)
        sys.exit(1)
