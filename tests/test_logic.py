# ---------------------------------------------------------------------------------------------------------------
# test_logic.py: chop_clock's logic bench and reset test pass
# ---------------------------------------------------------------------------------------------------------------
"""benches/logic/run.sh in a temporary folder: the Verilator bench around the model finds no failure over its
coverage, and the Icarus reset test finds no X or Z output."""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def figures(text):
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"^(\w+) = (\d+)$", text, re.M)}


def test_logic_bench_and_reset(tmp_path):
    r = subprocess.run(["bash", os.path.join(ROOT, "benches", "logic", "run.sh")], capture_output=True, text=True,
                       timeout=300, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert r.returncode == 0, r.stdout + r.stderr
    f = figures(r.stdout)
    assert f.get("checks", 0) > 10000, r.stdout
    assert f.get("failures") == 0, r.stdout
    assert f.get("unknown_outputs") == 0, r.stdout
