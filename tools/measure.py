#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------------------
# measure.py: tone, PSRR, power, THD+N and timing figures from records
# -----------------------------------------------------------------------------------------------------------------
"""Measurements on ngspice records (wrdata with wr_singlescale and wr_vecnames: a header line of vector names,
then one row per time point, time first).

The tone is taken by a coherent single-bin DFT on the simulator's own time points: the record is treated as
piecewise linear between points, and each segment's integral against exp(-j w t) is done exactly, so uneven steps
and the sharp edges of the +-PVDD bridge output are handled without resampling. A window must hold whole periods
of the tone, of the chop and of the carrier (review finding R11): otherwise their residues leak into the bin and
the figure means nothing, so the window is refused.

  measure.py psrr  FILE --start S --stop S --tone F --chop F --carrier F [--out A B] [--supply NAME]
  measure.py power FILE --start S --stop S --tone F --chop F --carrier F --rload R [--out A B] [--in A B]
                   [--load-current NAME] [--supplies V:I,V:I]

psrr prints psrr_db (= 20 log10 |supply tone| / |differential output tone|) and the two amplitudes.
power prints gain_db (differential output over differential input at the tone), pout_w (mean i^2 R in the load),
pin_w (mean v*i summed over the supplies), eff_pct and mod_depth (output tone amplitude over the mean PVDD).
  measure.py chopgap FILE --start S --stop S [--from S] [--chop-level V] [--edge-level V] [--chop-col C] [--edge-cols A B]
chopgap prints chop_edge_min_ns, the least time between a chop transition and an output edge (review R4), and
with --chop-half N, chop_irregular: the chop half-periods from the first transition after --from (default 0, the
record's start) to the record's end that are not N CLK periods.
  measure.py flips FILE --start S --stop S --pairs IN:OUT ...
flips prints ls_missed, the output edges missing against the input edges (level shifters that fail to flip).
  measure.py loopgain FILE --start S --stop S --tones F1 F2 ... --x A B --y C D --periods F ...
                      [--residue A B --signal F]
loopgain prints, at each injected tone, the loop gain T = -(C - D)/(A - B) as lg_db_<kHz> and lg_deg_<kHz>
(X = A - B on the injected side, Y = C - D on the return side), then mod_fu_khz and pm_deg: where |T| crosses
1, interpolated linearly in log f between the two tones that bracket it (no extrapolation: refused if no two
tones bracket it), and pm = 180 + phase(T) there. --periods names the frequencies that must also fit the
window whole (signal, chop, carrier). With --residue, the amplitude of A - B at --signal as residue_mv.
  measure.py seq FILE --start S --stop S [--window S] [--out A B] [--current NAME]
seq (review R12, supply sequencing and start) prints out_avg_max_mv, the largest |mean(A - B)| over the
consecutive windows (1 us by default) that tile [start, stop] (a DC step on the speaker), the window where it
falls (out_avg_at_us, its start), and ipvdd_pk_ma, the largest |current| of the named column in [start, stop]
(a leg high into the coil, or shoot-through). The windows must tile the span exactly.
  measure.py thdn FILE --start S --stop S --tone F --bw F [--chop F] [--carrier F] [--out A [B]]
thdn prints thdn_db (the rms of every bin k/(stop - start) in (0, bw] but the tone's, over the tone's rms), thd_db
(the harmonics 2..N of the tone at or under bw only) and fund_v (the tone's peak). Each bin is the exact integral
over the window, as for the tone; DC is not a bin. --out: one column, or the difference of two (default).
Exit status 2 with a message on stderr for a refused window, a truncated record, a missing column or a bad number.
"""
import argparse
import math
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_record(path):
    """Header of names, then rows of numbers; returns {name: array}. Refuses ragged or non-numeric rows."""
    try:
        with open(path) as f:
            header = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise MeasureError("cannot read %s: %s" % (path, e))
    if not header or header[0].lower() != "time":
        raise MeasureError("%s: first column must be time, header is %r" % (path, header[:3]))
    if len(rows) < 2:
        raise MeasureError("%s: no data rows" % path)
    for i, r in enumerate(rows):
        if len(r) != len(header):
            raise MeasureError("%s: row %d has %d columns, header has %d (truncated file?)"
                               % (path, i + 2, len(r), len(header)))
    try:
        data = np.array(rows, dtype=float)
    except ValueError as e:
        raise MeasureError("%s: not a number: %s" % (path, e))
    if not np.all(np.isfinite(data)):
        raise MeasureError("%s: a value is not finite" % path)
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError("%s: time goes backwards" % path)
    return {name.lower(): data[:, k] for k, name in enumerate(header)}


def column(rec, name):
    key = name.lower()
    if key not in rec:
        raise MeasureError("column %s missing; have %s" % (name, ", ".join(sorted(rec))))
    return rec[key]


def check_window(start, stop, freqs, tol=1e-6):
    """Every frequency must fit a whole number of periods in the window."""
    if stop <= start:
        raise MeasureError("window stop %g is not after start %g" % (stop, start))
    span = stop - start
    for name, f in freqs.items():
        if f is None:
            continue
        n = span * f
        if abs(n - round(n)) > tol * max(1.0, n) or round(n) < 1:
            raise MeasureError("window of %g s holds %.6f periods of the %s (%g Hz): not whole, refused"
                               % (span, n, name, f))


def clip(t, x, start, stop):
    """The record inside [start, stop], with end points put in by linear interpolation."""
    if t[0] > start + 1e-15 or t[-1] < stop - 1e-15:
        raise MeasureError("record spans %g..%g s, window %g..%g s: truncated" % (t[0], t[-1], start, stop))
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    xx = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    keep = np.concatenate(([True], np.diff(tt) > 0))
    return tt[keep], xx[keep]


def integral(tt, xx, w, start):
    """integral of x(t) exp(-j w t) dt over the points tt, x linear between them: exact for a line. A segment's
    exp(-j w t1) - exp(-j w t0) is taken as exp(-j w t0) (exp(-j w h) - 1), the latter from sines: a difference of
    two exp() loses digits on the short segments at the 100 ps edges, where the slope is largest."""
    t0 = tt[:-1] - start
    h = np.diff(tt)
    dx = np.diff(xx)
    e0 = np.exp(-1j * w * t0)
    d = -2 * np.sin(w * h / 2) ** 2 - 1j * np.sin(w * h)
    seg = e0 * ((1j / w) * (dx + xx[1:] * d) + (dx / h / w ** 2) * d)
    return np.sum(seg) * np.exp(-1j * w * start)


def tone(t, x, start, stop, f):
    """Complex amplitude of x at f over the window: (2/T) integral x(t) exp(-j w t) dt, x linear between points."""
    tt, xx = clip(t, x, start, stop)
    return 2.0 / (stop - start) * integral(tt, xx, 2 * math.pi * f, start)


def spectrum(t, x, start, stop, kmax):
    """Complex amplitudes of x at k / (stop - start), k = 1..kmax, each as tone() takes it; clipped once."""
    tt, xx = clip(t, x, start, stop)
    span = stop - start
    return np.array([2.0 / span * integral(tt, xx, 2 * math.pi * k / span, start) for k in range(1, kmax + 1)])


def mean(t, x, start, stop):
    tt, xx = clip(t, x, start, stop)
    return np.sum(0.5 * (xx[1:] + xx[:-1]) * np.diff(tt)) / (stop - start)


def windows_args(p):
    p.add_argument("file")
    p.add_argument("--start", type=float, required=True)
    p.add_argument("--stop", type=float, required=True)
    p.add_argument("--tone", type=float, required=True)
    p.add_argument("--chop", type=float, required=True)
    p.add_argument("--carrier", type=float, required=True)
    p.add_argument("--out", nargs=2, default=["v(outp)", "v(outn)"])


def cmd_psrr(a):
    check_window(a.start, a.stop, {"tone": a.tone, "chop": a.chop, "carrier": a.carrier})
    rec = read_record(a.file)
    t = column(rec, "time")
    out = column(rec, a.out[0]) - column(rec, a.out[1])
    sup = column(rec, a.supply)
    ao = abs(tone(t, out, a.start, a.stop, a.tone))
    asup = abs(tone(t, sup, a.start, a.stop, a.tone))
    if asup <= 0:
        raise MeasureError("no supply tone at %g Hz" % a.tone)
    if ao <= 0:
        raise MeasureError("output tone is exactly zero: not a measurement")
    print("psrr_db = %.3f" % (20 * math.log10(asup / ao)))
    print("supply_tone_v = %.6g" % asup)
    print("out_tone_v = %.6g" % ao)
    # The record's floor (review D9): the same DFT at the next two bins of the window (2 and 3 times the tone),
    # where a linear circuit puts nothing periodic; what is there is the record's non-coherent content (settling,
    # a loop pattern that does not repeat in the window, the solver's edge placement). The tone's own harmonics
    # would land there too, so the figure can only overstate the floor. psrr_db within 10 dB of floor_db bounds
    # the PSRR rather than measuring it.
    bins = [abs(tone(t, out, a.start, a.stop, k * a.tone)) for k in (2, 3)]
    floor = 0.5 * (bins[0] + bins[1])
    if floor <= 0:
        raise MeasureError("floor bins are exactly zero: not a record of a simulation")
    print("floor_2f_v = %.6g" % bins[0])
    print("floor_3f_v = %.6g" % bins[1])
    print("floor_db = %.3f" % (20 * math.log10(asup / floor)))
    print("psrr_over_floor_db = %.3f" % (20 * math.log10(floor / ao)))


def cmd_power(a):
    check_window(a.start, a.stop, {"tone": a.tone, "chop": a.chop, "carrier": a.carrier})
    rec = read_record(a.file)
    t = column(rec, "time")
    out = column(rec, a.out[0]) - column(rec, a.out[1])
    inp = column(rec, getattr(a, "in")[0]) - column(rec, getattr(a, "in")[1])
    ao = abs(tone(t, out, a.start, a.stop, a.tone))
    ai = abs(tone(t, inp, a.start, a.stop, a.tone))
    if ai <= 0 or ao <= 0:
        raise MeasureError("zero tone at input or output")
    il = column(rec, a.load_current)
    pout = mean(t, il * il, a.start, a.stop) * a.rload
    pin = 0.0
    pvdd_mean = None
    for pair in a.supplies.split(","):
        vname, iname = pair.split(":")
        v = column(rec, vname)
        i = column(rec, iname)
        pin += mean(t, v * i, a.start, a.stop)
        if pvdd_mean is None:
            pvdd_mean = mean(t, v, a.start, a.stop)
    if pin <= 0:
        raise MeasureError("supplies deliver no power (sign of the current columns?)")
    print("gain_db = %.4f" % (20 * math.log10(ao / ai)))
    print("pout_w = %.5f" % pout)
    print("pin_w = %.5f" % pin)
    print("eff_pct = %.3f" % (100 * pout / pin))
    print("mod_depth = %.4f" % (ao / pvdd_mean))


def cmd_thdn(a):
    """THD+N and THD of the tone in (0, bw] on the window's own bins (every multiple of 1 / (stop - start))."""
    check_window(a.start, a.stop, {"tone": a.tone, "chop": a.chop, "carrier": a.carrier})
    span = a.stop - a.start
    kf = int(round(a.tone * span))
    kmax = int(math.floor(a.bw * span * (1 + 1e-9)))
    if a.bw < a.tone:
        raise MeasureError("band %g Hz is under the tone %g Hz" % (a.bw, a.tone))
    if kmax < 2 * kf:
        raise MeasureError("no harmonic of %g Hz at or under %g Hz: THD is not defined, refused" % (a.tone, a.bw))
    if len(a.out) > 2:
        raise MeasureError("--out takes one column or two (their difference), not %d" % len(a.out))
    rec = read_record(a.file)
    t = column(rec, "time")
    x = column(rec, a.out[0]) - (column(rec, a.out[1]) if len(a.out) == 2 else 0.0)
    amp = np.abs(spectrum(t, x, a.start, a.stop, kmax))
    fund = amp[kf - 1]
    if fund <= 0:
        raise MeasureError("no tone at %g Hz: not a measurement" % a.tone)
    rest = np.sum(np.delete(amp, kf - 1) ** 2)
    harm = np.sum(amp[2 * kf - 1::kf] ** 2)
    if rest <= 0 or harm <= 0:
        raise MeasureError("the residue is exactly zero: not a record of a simulation")
    print("thdn_db = %.3f" % (10 * math.log10(rest / fund ** 2)))
    print("thd_db = %.3f" % (10 * math.log10(harm / fund ** 2)))
    print("fund_v = %.6g" % fund)


def crossings(t, x, level):
    """Times where x crosses level, either way, by linear interpolation between points."""
    s = np.sign(x - level)
    k = np.nonzero(s[:-1] * s[1:] < 0)[0]
    return t[k] + (level - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


def cmd_chopgap(a):
    """Least time between a chop transition and an output edge in the window (review finding R4)."""
    rec = read_record(a.file)
    t = column(rec, "time")
    cx = column(rec, a.chop_col)
    chop_level = a.chop_level if a.chop_level is not None else 0.5 * (cx.min() + cx.max())
    chops = crossings(t, cx, chop_level)
    chops = chops[(chops >= a.start) & (chops <= a.stop)]
    ex = [column(rec, c) for c in a.edge_cols]
    edge_level = a.edge_level if a.edge_level is not None else 0.5 * (min(x.min() for x in ex) + max(x.max() for x in ex))
    edges = np.concatenate([crossings(t, x, edge_level) for x in ex])
    if len(chops) == 0:
        raise MeasureError("no chop transition of %s in the window" % a.chop_col)
    if len(edges) == 0:
        raise MeasureError("no output edge in the record")
    gap = min(np.min(np.abs(edges - c)) for c in chops)
    print("chop_edge_min_ns = %.3f" % (gap * 1e9))
    print("chop_count = %d" % len(chops))
    if a.chop_half is not None:
        # every half-period of the chop from its first transition after --from (the release of RST_N; the
        # power-up before it is no chopping), in CLK periods, against its nominal length
        allc = crossings(t, cx, chop_level)
        allc = allc[allc >= a.from_]
        halves = np.diff(allc) * a.clk
        if len(halves) < 2:
            raise MeasureError("fewer than three chop transitions in the record")
        bad = int(np.sum(np.abs(halves - a.chop_half) > 0.1))
        print("chop_half_min_clk = %.3f" % halves.min())
        print("chop_half_max_clk = %.3f" % halves.max())
        print("chop_irregular = %d" % bad)


def cmd_flips(a):
    """Missed edges: for each input:output pair, rising crossings of the output (mid-way between its extremes)
    against those of the input, counted over [start, stop]. Prints ls_missed, the sum of the shortfalls."""
    rec = read_record(a.file)
    t = column(rec, "time")
    missed = 0
    for pair in a.pairs:
        src, dst = pair.split(":")
        n = []
        for name in (src, dst):
            x = column(rec, name)
            c = crossings(t, x, 0.5 * (x.min() + x.max()))
            rising = [tc for tc in c if np.interp(tc + 1e-9, t, x) > np.interp(tc - 1e-9, t, x)]
            n.append(sum(1 for tc in rising if a.start <= tc <= a.stop))
        if n[0] == 0:
            raise MeasureError("no input edge of %s in the window" % src)
        missed += max(0, n[0] - n[1])
        print("edges_%s = %d" % (re.sub(r"\W", "", dst), n[1]))
    print("ls_missed = %d" % missed)


def cmd_loopgain(a):
    """Loop gain from a series injection: at each tone, T = -Y/X by the whole-period DFT of both columns."""
    freqs = {"tone %g Hz" % f: f for f in a.tones}
    freqs.update({"period %g Hz" % f: f for f in a.periods})
    if a.residue:
        freqs["signal"] = a.signal
    check_window(a.start, a.stop, freqs)
    if sorted(a.tones) != list(a.tones) or len(set(a.tones)) != len(a.tones) or len(a.tones) < 2:
        raise MeasureError("give two or more distinct tones in rising order")
    rec = read_record(a.file)
    t = column(rec, "time")
    x = column(rec, a.x[0]) - column(rec, a.x[1])
    y = column(rec, a.y[0]) - column(rec, a.y[1])
    lg = []
    for f in a.tones:
        xf = tone(t, x, a.start, a.stop, f)
        yf = tone(t, y, a.start, a.stop, f)
        if abs(xf) <= 0:
            raise MeasureError("no injected tone at %g Hz on the injected side" % f)
        tf = -yf / xf
        lg.append(tf)
        print("lg_db_%g = %.3f" % (f / 1e3, 20 * math.log10(abs(tf))))
        print("lg_deg_%g = %.2f" % (f / 1e3, math.degrees(np.angle(tf))))
    if a.residue:
        r = column(rec, a.residue[0]) - column(rec, a.residue[1])
        print("residue_mv = %.5g" % (1e3 * abs(tone(t, r, a.start, a.stop, a.signal))))
    db = [20 * math.log10(abs(v)) for v in lg]
    # phase unwrapped from the lowest tone, in degrees
    ph = np.degrees(np.unwrap(np.angle(lg)))
    for k in range(len(lg) - 1):
        if db[k] >= 0 > db[k + 1]:
            lf0, lf1 = math.log10(a.tones[k]), math.log10(a.tones[k + 1])
            u = db[k] / (db[k] - db[k + 1])
            fu = 10 ** (lf0 + u * (lf1 - lf0))
            phu = ph[k] + u * (ph[k + 1] - ph[k])
            pm = 180.0 + phu
            # a phase already past -180 at a lower tone than the crossing is read as such, not wrapped
            while pm > 180:
                pm -= 360
            print("mod_fu_khz = %.2f" % (fu / 1e3))
            print("pm_deg = %.2f" % pm)
            return
    raise MeasureError("|T| does not fall through 1 between two of the tones (%s dB): no unity-gain frequency "
                       "inside them; not extrapolated" % ", ".join("%.2f" % v for v in db))


def cmd_seq(a):
    """Largest |average| of the differential output over consecutive windows, and the peak supply current."""
    span = a.stop - a.start
    n = span / a.window
    if a.window <= 0 or n < 1 or abs(n - round(n)) > 1e-6 * n:
        raise MeasureError("windows of %g s do not tile %g..%g s: refused" % (a.window, a.start, a.stop))
    rec = read_record(a.file)
    t = column(rec, "time")
    out = column(rec, a.out[0]) - column(rec, a.out[1])
    cur = column(rec, a.current)
    worst, at = -1.0, None
    for k in range(int(round(n))):
        w0 = a.start + k * a.window
        m = abs(mean(t, out, w0, w0 + a.window))
        if m > worst:
            worst, at = m, w0
    inside = (t >= a.start) & (t <= a.stop)
    if not np.any(inside):
        raise MeasureError("no record point inside %g..%g s" % (a.start, a.stop))
    print("out_avg_max_mv = %.4f" % (worst * 1e3))
    print("out_avg_at_us = %.3f" % (at * 1e6))
    print("ipvdd_pk_ma = %.4f" % (np.max(np.abs(cur[inside])) * 1e3))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("psrr")
    windows_args(p)
    p.add_argument("--supply", default="v(pvdd_src)")
    p = sub.add_parser("power")
    windows_args(p)
    p.add_argument("--in", nargs=2, default=["v(inp)", "v(inn)"])
    p.add_argument("--rload", type=float, required=True)
    p.add_argument("--load-current", default="i(vload)")
    p.add_argument("--supplies", default="v(pvdd_src):ipvdd,v(avdd):iavdd")
    p = sub.add_parser("thdn")
    p.add_argument("file")
    p.add_argument("--start", type=float, required=True)
    p.add_argument("--stop", type=float, required=True)
    p.add_argument("--tone", type=float, required=True)
    p.add_argument("--bw", type=float, required=True, help="top of the band, Hz: the bins are in (0, bw]")
    p.add_argument("--chop", type=float, help="chop frequency the window must also hold whole")
    p.add_argument("--carrier", type=float, help="carrier frequency the window must also hold whole")
    p.add_argument("--out", nargs="+", default=["v(outp)", "v(outn)"], help="A, or A B for A - B")
    p = sub.add_parser("chopgap")
    p.add_argument("file")
    p.add_argument("--start", type=float, required=True)
    p.add_argument("--stop", type=float, required=True)
    p.add_argument("--chop-col", default="v(xdut.choplv)")
    p.add_argument("--chop-level", type=float, help="default: mid-way between the column's extremes")
    p.add_argument("--edge-cols", nargs="+", default=["v(outp)", "v(outn)"])
    p.add_argument("--edge-level", type=float, help="default: mid-way between the columns' extremes")
    p.add_argument("--chop-half", type=float, help="nominal chop half-period in CLK periods (10.5 for /21): "
                   "counts the halves from --from on that are more than 0.1 CLK period off it")
    p.add_argument("--from", dest="from_", type=float, default=0.0,
                   help="count --chop-half's halves from the first chop transition after this time (RST_N's release)")
    p.add_argument("--clk", type=float, default=2.1e6, help="CLK frequency for --chop-half")
    p = sub.add_parser("flips")
    p.add_argument("file")
    p.add_argument("--start", type=float, required=True)
    p.add_argument("--stop", type=float, required=True)
    p.add_argument("--pairs", nargs="+", required=True, help="INPUT:OUTPUT column pairs")
    p = sub.add_parser("seq")
    p.add_argument("file")
    p.add_argument("--start", type=float, required=True)
    p.add_argument("--stop", type=float, required=True)
    p.add_argument("--window", type=float, default=1e-6)
    p.add_argument("--out", nargs=2, default=["v(outp)", "v(outn)"])
    p.add_argument("--current", default="ipvdd", help="supply current column")
    p = sub.add_parser("loopgain")
    p.add_argument("file")
    p.add_argument("--start", type=float, required=True)
    p.add_argument("--stop", type=float, required=True)
    p.add_argument("--tones", type=float, nargs="+", required=True, help="injected tones, rising")
    p.add_argument("--x", nargs=2, required=True, help="injected side, differential: A B")
    p.add_argument("--y", nargs=2, required=True, help="return side, differential: C D")
    p.add_argument("--periods", type=float, nargs="*", default=[],
                   help="other frequencies the window must hold whole (signal, chop, carrier)")
    p.add_argument("--residue", nargs=2, help="differential pair whose amplitude at --signal is printed")
    p.add_argument("--signal", type=float, help="the signal tone for --residue")
    a = ap.parse_args(argv)
    if a.cmd == "loopgain" and a.residue and a.signal is None:
        ap.error("--residue needs --signal")
    try:
        {"psrr": cmd_psrr, "power": cmd_power, "chopgap": cmd_chopgap, "flips": cmd_flips,
         "loopgain": cmd_loopgain, "seq": cmd_seq, "thdn": cmd_thdn}[a.cmd](a)
    except MeasureError as e:
        print("measure.py: %s" % e, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
