#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------------------
# runtime.py: CPU time and record floor of the psrr deck per step setting
# ---------------------------------------------------------------------------------------------------------------
"""Runs one signoff run folder of the psrr bench (its run.sp, cells.spice and d_cosim binary) again under several
step settings, one ngspice process each, and prints a table of CPU time, timepoints, the PSRR figure and the
record's floor (tools/measure.py psrr). `devices` counts the kit devices of each subcircuit in a cells.spice.

    runtime.py run --template build/signoff/NAME/spec/psrr/tt_sample_1 --spice build/signoff/NAME/spice \
        --out build/runtime -j 6 \
        --setting base:1e-3:1n:1 --setting r1e-4:1e-4:1n:1 --setting r3e-4_byp:3e-4:1n:1:1 ...
    runtime.py devices RUN/cells.spice RUN/run.sp
"""
import argparse
import concurrent.futures as cf
import os
import re
import resource
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
MEASURE = ["--start", "25e-6", "--stop", "75e-6", "--tone", "20e3", "--chop", "100e3", "--carrier", "2.1e6"]
TRAN = re.compile(r"^tran\s+\S+\s+\S+\s+\S+\s+\S+\s*$", re.M)
TRTOL = re.compile(r"^\.option trtol=\S+\s*$", re.M)
RELTOL = re.compile(r"^\.option reltol=\S+\s*\n", re.M)
BYPASS = re.compile(r"^\.option bypass=\S+\s*\n", re.M)


class RuntimeError_(Exception):
    pass


def variant(text, reltol, tmax, trtol, bypass, stop):
    if len(TRAN.findall(text)) != 1 or len(TRTOL.findall(text)) != 1:
        raise RuntimeError_("run.sp must hold one 'tran' line and one '.option trtol=' line")
    text = BYPASS.sub("", RELTOL.sub("", text))
    text = TRTOL.sub(".option trtol=%s\n.option reltol=%s\n.option bypass=%s" % (trtol, reltol, bypass), text)
    return TRAN.sub("tran 1n %s 0 %s\nrusage all" % (stop, tmax), text)


def run_one(template, init, out, name, reltol, tmax, trtol, bypass, stop):
    d = os.path.join(out, name)
    if os.path.exists(d):
        shutil.rmtree(d)
    shutil.copytree(template, d, ignore=shutil.ignore_patterns("*.dat", "*.log", "*.cmd"))
    sp = os.path.join(d, "run.sp")
    with open(sp) as f:
        text = f.read()
    with open(sp, "w") as f:
        f.write(variant(text, reltol, tmax, trtol, bypass, stop))
    t0 = time.time()
    with open(os.path.join(d, "run.log"), "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=init))
        _, status, ru = os.wait4(proc.pid, 0)
    wall = time.time() - t0
    cpu = ru.ru_utime + ru.ru_stime
    row = {"name": name, "reltol": reltol, "tmax": tmax, "trtol": trtol, "bypass": bypass, "cpu_s": cpu,
           "wall_s": wall,
           "status": os.waitstatus_to_exitcode(status)}
    with open(os.path.join(d, "run.log")) as f:
        log = f.read()
    for key, pat in (("timepoints", r"Transient timepoints\s*=\s*(\d+)"),
                     ("rejected", r"Rejected timepoints\s*=\s*(\d+)")):
        m = re.search(pat, log)
        row[key] = int(m.group(1)) if m else None
    row["op"] = ("transient fallback" if re.search(r"transient op|Transient op", log)
                 else "gmin stepping" if "gmin stepping completed" in log
                 else "source stepping" if "source stepping completed" in log else "Newton")
    dat = os.path.join(d, "psrr.dat")
    if row["status"] != 0 or not os.path.exists(dat):
        row["error"] = "ngspice exited %d or wrote no psrr.dat" % row["status"]
        return row
    m = subprocess.run([sys.executable, os.path.join(HERE, "measure.py"), "psrr", dat] + MEASURE,
                       capture_output=True, text=True)
    with open(os.path.join(d, "measure.log"), "w") as f:
        f.write(m.stdout + m.stderr)
    if m.returncode != 0:
        row["error"] = "measure.py psrr failed: " + (m.stderr.strip().splitlines() or ["?"])[-1]
        return row
    for key in ("psrr_db", "floor_db"):
        mm = re.search(r"^%s = (\S+)" % key, m.stdout, re.M)
        if not mm:
            row["error"] = "measure.py printed no " + key
            return row
        row[key] = float(mm.group(1))
    return row


def table(rows, base):
    lines = ["| setting | reltol | max step | trtol | bypass | CPU (min) | vs base | timepoints | rejected | op"
             " | psrr_db | floor_db |", "|" + "---|" * 12]
    ref = next((r["cpu_s"] for r in rows if r["name"] == base), None)
    for r in rows:
        if "error" in r:
            lines.append("| %s | %s | %s | %s | %s | %.1f | | | | %s | %s | |" % (
                r["name"], r["reltol"], r["tmax"], r["trtol"], r["bypass"], r["cpu_s"] / 60, r["op"], r["error"]))
            continue
        lines.append("| %s | %s | %s | %s | %s | %.1f | %s | %s | %s | %s | %.2f | %.2f |" % (
            r["name"], r["reltol"], r["tmax"], r["trtol"], r["bypass"], r["cpu_s"] / 60,
            "%.2fx" % (r["cpu_s"] / ref) if ref else "", r["timepoints"], r["rejected"], r["op"],
            r["psrr_db"], r["floor_db"]))
    return "\n".join(lines)


def devices(paths):
    """Kit devices of each subcircuit, its own and with those of the subcircuits it instantiates."""
    own, calls, cur = {}, {}, None
    for path in paths:
        with open(path) as f:
            text = re.sub(r"\n\+", " ", f.read())
        for line in text.splitlines():
            w = line.split()
            if not w or w[0].startswith("*"):
                continue
            if w[0].lower() == ".subckt":
                cur = w[1].lower()
                own.setdefault(cur, 0)
                calls.setdefault(cur, [])
            elif w[0].lower().startswith(".ends"):
                cur = None
            elif cur and w[0][0] in "xXmM":
                if any(t.startswith("sky130_fd_pr__") for t in w):
                    own[cur] += 1
                else:
                    names = [t.lower() for t in w[1:] if "=" not in t]
                    if names:
                        calls[cur].append(names[-1])

    def flat(name, seen=()):
        if name in seen:
            raise RuntimeError_("subcircuit %s instantiates itself" % name)
        return own.get(name, 0) + sum(flat(c, seen + (name,)) for c in calls.get(name, []) if c in own)
    return {k: (own[k], flat(k)) for k in own}


def main():
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--template", required=True)
    r.add_argument("--spice", required=True, help="signoff's spice folder, which holds the run's .spiceinit")
    r.add_argument("--out", required=True)
    r.add_argument("--stop", default="75u")
    r.add_argument("-j", type=int, default=1)
    r.add_argument("--setting", action="append", required=True, help="NAME:RELTOL:TMAX:TRTOL[:BYPASS]")
    d = sub.add_parser("devices")
    d.add_argument("netlists", nargs="+", help="a run's cells.spice and run.sp")
    a = ap.parse_args()
    if a.cmd == "devices":
        c = devices(a.netlists)
        if not c:
            sys.exit("runtime.py: no subcircuit in " + " ".join(a.netlists))
        print("| subcircuit | its own kit devices | with its subcircuits' |\n|---|---|---|")
        for k, v in sorted(c.items(), key=lambda kv: (-kv[1][1], kv[0])):
            print("| %s | %d | %d |" % (k, v[0], v[1]))
        return
    for f in (os.path.join(a.template, "run.sp"), os.path.join(a.spice, ".spiceinit")):
        if not os.path.exists(f):
            sys.exit("runtime.py: no " + f)
    settings = []
    for s in a.setting:
        p = s.split(":")
        if len(p) not in (4, 5) or (len(p) == 5 and p[4] not in ("0", "1")):
            sys.exit("runtime.py: a setting is NAME:RELTOL:TMAX:TRTOL[:BYPASS], BYPASS 0 or 1, not " + s)
        settings.append(p + ["0"] * (5 - len(p)))
    os.makedirs(a.out, exist_ok=True)
    with cf.ThreadPoolExecutor(a.j) as ex:
        rows = list(ex.map(lambda p: run_one(a.template, os.path.abspath(a.spice), a.out, *p, a.stop), settings))
    out = table(rows, settings[0][0])
    with open(os.path.join(a.out, "runtime.md"), "w") as f:
        f.write(out + "\n")
    print(out)
    if any("error" in r for r in rows):
        sys.exit(1)


if __name__ == "__main__":
    main()
