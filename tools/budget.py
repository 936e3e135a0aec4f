#!/usr/bin/env python3
"""Jurlo's PSRR error budget: PSRR at a supply frequency as the sum of its terms, each term written as its own PSRR
(the supply ripple over the differential output it makes), added linearly (worst case, all in phase) and as a
root-sum-square (independent terms). After "A Chopper Class-D Amplifier for PSRR Improvement Over the Entire
Audio Band" (IEEE JSSC, 2022), section II, and the plan's budget (architecture.md, 'Budgets'; design review R6-R8).

Terms (A = R_FB / R_IN, the closed-loop gain):
  ch_fb    residual R_FB mismatch after chopping: the CH_fb path's on-resistance mismatch plus the unchopped sense
           resistors, paper eq. (2):  R_FB / dR_fb * (2A + 2) / (2A + 1)
  ch_in    residual R_IN mismatch after chopping: CH_in's on-resistance mismatch, paper eq. (3):
           R_IN / dR_in * (2A + 2) / A
  ch_vir   X's common-mode ripple current into C1 through CH_vir, made differential by CH_vir's mismatch
           (review R6): 2 / (w C1 dR_vir)
  a1_cmrr  A1's finite common-mode rejection, paper eq. (6): 2 CMRR_A1
  skew     chop skew that differs between the two chop directions by d (review R7): 1 / (2 f_ch d)
  bridge   the bridge's own asymmetry after the loop's suppression (a budget figure, no formula here)
  floor    the record's floor of non-coherent content (the measurement's own limit)
The switch terms do not fall with frequency; ch_vir rises as 1/f (review R8).

  budget.py terms [--freq F] [--dr-fb OHM] [--dr-in OHM] [--dr-vir OHM] [--cmrr-db DB] [--skew-asym-ns NS]
                  [--bridge-db DB] [--floor-db DB]      each term, the linear sum and the RSS, in dB
  budget.py limits                                      the block limits that give each term its allocation
  budget.py rows                                        writes signoff/inc/budget.toml's rows from those limits
  budget.py table VALUES_CSV                            the budget's PSRR from a sign-off run's block figures
                                                        beside the whole-circuit psrr_db, per corner and sample
Exit status 2 with a message on stderr when a figure the table needs is missing.
"""
import argparse
import csv
import math
import sys

R_FB = 100e3      # ohm per side (a1_core: 8 units of ~12.5 kohm)
R_IN = 25e3       # ohm per side (2 units)
C1 = 20e-12       # F per side
F_CH = 100e3      # Hz, the chop (f_sw / 21)

# The plan's allocation (architecture.md, 'Budgets'), each term as its own PSRR in dB.
PLAN = {"a1_cmrr": 90.0, "ch_fb": 90.0, "ch_in": 90.0, "ch_vir": 90.0, "skew": 84.0, "bridge": 90.0,
        "floor": 95.0}


def db(x):
    return 20.0 * math.log10(x)


def undb(x):
    return 10.0 ** (x / 20.0)


def gain():
    return R_FB / R_IN


def term_ch_fb(dr):
    a = gain()
    return db(R_FB / dr * (2 * a + 2) / (2 * a + 1))


def term_ch_in(dr):
    a = gain()
    return db(R_IN / dr * (2 * a + 2) / a)


def term_ch_vir(dr, freq):
    return db(2.0 / (2 * math.pi * freq * C1 * dr))


def term_a1_cmrr(cmrr_db):
    return cmrr_db + db(2.0)


def term_skew(d_s):
    return db(1.0 / (2 * F_CH * d_s))


def total(terms_db):
    """Linear (in-phase) sum and root-sum-square of terms given as PSRR in dB; both as PSRR in dB."""
    amps = [undb(-t) for t in terms_db]
    return -db(sum(amps)), -db(math.sqrt(sum(a * a for a in amps)))


def dr_for(term, target_db):
    """The mismatch (ohm) at which a switch term reaches target_db."""
    a = gain()
    if term == "ch_fb":
        return R_FB / undb(target_db) * (2 * a + 2) / (2 * a + 1)
    if term == "ch_in":
        return R_IN / undb(target_db) * (2 * a + 2) / a
    raise ValueError(term)


def limits(target=PLAN):
    """Block limits from the allocation: switch mismatches in ohm, A1's CMRR in dB, skew asymmetry in ns."""
    return {
        "dr_fb_ohm_max": dr_for("ch_fb", target["ch_fb"]),
        "dr_in_ohm_max": dr_for("ch_in", target["ch_in"]),
        "dr_vir_ohm_max": 2.0 / (2 * math.pi * 20e3 * C1 * undb(target["ch_vir"])),
        "a1_cmrr_db_min": target["a1_cmrr"] - db(2.0),
        "skew_asym_ns_max": 1e9 / (2 * F_CH * undb(target["skew"])),
    }


def terms(freq=20e3, dr_fb=None, dr_in=None, dr_vir=None, cmrr_db=None, skew_asym_ns=None, bridge_db=None,
          floor_db=None):
    out = {}
    if dr_fb is not None:
        out["ch_fb"] = term_ch_fb(dr_fb)
    if dr_in is not None:
        out["ch_in"] = term_ch_in(dr_in)
    if dr_vir is not None:
        out["ch_vir"] = term_ch_vir(dr_vir, freq)
    if cmrr_db is not None:
        out["a1_cmrr"] = term_a1_cmrr(cmrr_db)
    if skew_asym_ns is not None:
        out["skew"] = term_skew(skew_asym_ns * 1e-9)
    if bridge_db is not None:
        out["bridge"] = bridge_db
    if floor_db is not None:
        out["floor"] = floor_db
    return out


def print_terms(t):
    for k, v in t.items():
        print("%s_db = %.2f" % (k, v))
    lin, rss = total(t.values())
    print("linear_db = %.2f" % lin)
    print("rss_db = %.2f" % rss)


# The record's floor must sit 10 dB past the 79 dB stretch limit, so that the stretch can be judged (review D9).
FLOOR_MIN_DB = 89.0
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def rows():
    """signoff/inc/budget.toml: the project rows whose limits the budget sets (generated: `budget.py rows`)."""
    lim = limits()
    corners = "[" + ", ".join('"%s"' % c for c in CORNERS) + "]"
    out = ["# Project rows for the error budget's block figures and the PSRR record's floor (review R6, R8, D9).",
           "# Generated by `python3 tools/budget.py rows > signoff/inc/budget.toml` from the budget's allocation",
           "# (tools/budget.py PLAN, each term 90 dB, the skew 84): rerun that rather than edit this file;",
           "# tests/test_budget.py checks that it is current. Included by signoff/jurlo.toml.", ""]

    def bench(name, post=None):
        out.extend(["[[bench]]", 'name = "%s"' % name, 'deck = "benches/%s.sp"' % name, ""])

    def spec(name, figure, bound, value, unit, about):
        out.extend(["[[spec]]", 'name = "%s"' % name, 'figure = "%s"' % figure, "%s = %.2f" % (bound, value),
                    'unit = "%s"' % unit, "samples = 2", "corners = %s" % corners, 'about = "%s"' % about, ""])

    bench("mm_chfb")
    spec("dr_chfb", "mm_chfb.dr_fb_ohm", "max", math.floor(lim["dr_fb_ohm_max"] * 100) / 100, "ohm",
         "error budget term ch_fb (paper eq. 2) at its 90 dB allocation: the CH_fb path's on-resistance "
         "mismatch after chopping, sense resistors included, averaged over the two bridge levels")
    bench("mm_chin")
    spec("dr_chin", "mm_chin.dr_in_ohm", "max", math.floor(lim["dr_in_ohm_max"] * 100) / 100, "ohm",
         "error budget term ch_in (paper eq. 3) at its 90 dB allocation: CH_in's on-resistance mismatch after "
         "chopping, at the input common mode")
    bench("a1_cmrr")
    spec("a1_cmrr", "a1_cmrr.cmrr_db", "min", math.ceil(lim["a1_cmrr_db_min"] * 100) / 100, "dB",
         "error budget term a1_cmrr (paper eq. 6, PSRR = 2 CMRR) at its 90 dB allocation: A1's chopped "
         "common-mode rejection at 20 kHz")
    spec("psrr_floor", "psrr.floor_db", "min", FLOOR_MIN_DB, "dB",
         "review D9: the psrr record's floor (its 40 and 60 kHz bins) against the ripple, 10 dB past the "
         "79 dB stretch so that psrr_db measures rather than bounds")
    return "\n".join(out)


# Rows of a sign-off run (spec/values.csv) that the table reads, by term; the whole-circuit row beside them.
TABLE_ROWS = {"ch_fb": "dr_chfb", "ch_in": "dr_chin", "a1_cmrr": "a1_cmrr", "skew": "skew_asym",
              "floor": "psrr_floor"}
PSRR_ROW = "psrr_20k"


def read_values(path):
    """signoff's spec/values.csv (row, where, value, unit, netlist): {(corner, sample): {row: value}}. 'where' is
    the corner, then 'sample N' for a mismatch sample, then any 'name=value' of an `at` (those are skipped)."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise SystemExit("budget.py: cannot read %s: %s" % (path, e))
    if not rows:
        raise SystemExit("budget.py: %s has no rows" % path)
    need = {"row", "where", "value"}
    if not need <= set(rows[0]):
        raise SystemExit("budget.py: %s lacks columns %s (has %s)" % (path, sorted(need - set(rows[0])),
                                                                     sorted(rows[0])))
    out = {}
    for r in rows:
        words = r["where"].split()
        if not words or any("=" in w for w in words):
            continue
        sample = ""
        if len(words) >= 3 and words[1] == "sample":
            sample = words[2]
        try:
            v = float(r["value"])
        except (TypeError, ValueError):
            continue
        out.setdefault((words[0], sample), {})[r["row"]] = v
    return out


def table(path):
    """The budget's PSRR (linear sum and RSS of the terms from the block rows of the same corner and sample, the
    nominal figure where a row has no samples) beside the whole-circuit psrr_20k of that corner and sample."""
    vals = read_values(path)
    keys = sorted(k for k in vals if PSRR_ROW in vals[k])
    if not keys:
        raise SystemExit("budget.py: %s holds no %s" % (path, PSRR_ROW))
    print("%-7s %-6s | " % ("corner", "sample") + " ".join("%8s" % t for t in TABLE_ROWS)
          + " | %6s %6s | %s" % ("linear", "rss", PSRR_ROW))
    missing = []
    for key in keys:
        v, nominal = vals[key], vals.get((key[0], ""), {})
        got = {term: v.get(row, nominal.get(row)) for term, row in TABLE_ROWS.items()}
        lost = [TABLE_ROWS[k] for k, x in got.items() if x is None]
        if lost:
            missing.append("%s at %s sample %s" % (", ".join(lost), key[0], key[1] or "-"))
            continue
        t = terms(dr_fb=max(got["ch_fb"], 1e-3), dr_in=max(got["ch_in"], 1e-3), cmrr_db=got["a1_cmrr"],
                  skew_asym_ns=max(got["skew"], 1e-4), floor_db=got["floor"])
        lin, rss = total(t.values())
        print("%-7s %-6s | " % (key[0], key[1] or "-") + " ".join("%8.1f" % t[k] for k in TABLE_ROWS)
              + " | %6.1f %6.1f | %.1f" % (lin, rss, v[PSRR_ROW]))
    if missing:
        print("budget.py: rows missing: " + "; ".join(missing), file=sys.stderr)
        return 2
    return 0


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    sub = p.add_subparsers(dest="cmd", required=True)
    pt = sub.add_parser("terms")
    pt.add_argument("--freq", type=float, default=20e3)
    for name in ("dr-fb", "dr-in", "dr-vir", "cmrr-db", "skew-asym-ns", "bridge-db", "floor-db"):
        pt.add_argument("--" + name, type=float)
    sub.add_parser("limits")
    sub.add_parser("rows")
    pv = sub.add_parser("table")
    pv.add_argument("values")
    a = p.parse_args(argv)
    if a.cmd == "terms":
        t = terms(a.freq, a.dr_fb, a.dr_in, a.dr_vir, a.cmrr_db, a.skew_asym_ns, a.bridge_db, a.floor_db)
        if not t:
            p.error("give at least one term")
        print_terms(t)
        return 0
    if a.cmd == "limits":
        for k, v in limits().items():
            print("%s = %.3f" % (k, v))
        return 0
    if a.cmd == "rows":
        print(rows(), end="")
        return 0
    return table(a.values)


if __name__ == "__main__":
    sys.exit(main())
