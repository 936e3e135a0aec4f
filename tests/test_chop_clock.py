"""The chop_clock RTL's short Icarus test (tests/rtl/tb_chop_clock.sv): divide ratios, duty, edges on alternate
CLK edges in /21, EN on a rising edge after reset, no short phase when DIV20 changes."""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_chop_clock_icarus(tmp_path):
    vvp = str(tmp_path / "tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "rtl", "chop_clock.sv"),
                    os.path.join(ROOT, "tests", "rtl", "tb_chop_clock.sv")], check=True)
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, timeout=120)
    m = re.search(r"^(\d+) passed, (\d+) failed$", r.stdout, re.M)
    assert m, r.stdout + r.stderr
    assert int(m.group(2)) == 0 and int(m.group(1)) > 40, r.stdout


def test_chop_clock_synthesises(tmp_path):
    """Yosys reads it through read_slang and maps it with no latch."""
    log = tmp_path / "yosys.log"
    r = subprocess.run(["yosys", "-q", "-l", str(log), "-p",
                        "read_slang %s; synth -top chop_clock; select -assert-none t:$dlatch t:$_DLATCH*; stat"
                        % os.path.join(ROOT, "rtl", "chop_clock.sv")],
                       capture_output=True, text=True, timeout=300, env=dict(os.environ, TMPDIR="/tmp"))
    assert r.returncode == 0, r.stdout + r.stderr
