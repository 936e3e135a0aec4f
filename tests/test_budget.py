"""tools/budget.py against the hand values of the design review (shared design-review.md, R6, R7, R8) and the
plan's budget table (architecture.md, 'Budgets')."""
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import budget  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_r6_ch_vir_is_796_kohm_over_dr():
    # R6: PSRR = 2 / (w C1 dR) = 796 kohm / dR at 20 kHz with C1 = 20 pF
    for dr in (1.0, 25.0, 100.0):
        assert budget.term_ch_vir(dr, 20e3) == pytest.approx(20 * math.log10(795.8e3 / dr), abs=0.01)
    assert budget.term_ch_vir(25.0, 20e3) == pytest.approx(90.0, abs=0.1)


def test_r6_ch_fb_at_5_ohm_is_86_9_db():
    assert budget.term_ch_fb(5.0) == pytest.approx(86.9, abs=0.05)
    assert budget.term_ch_fb(3.5) == pytest.approx(90.0, abs=0.1)


def test_ch_in_budget_2_ohm_is_90_db():
    assert budget.term_ch_in(2.0) == pytest.approx(89.9, abs=0.1)


def test_r6_plan_sums_72_4_linear_80_3_rss():
    lin, rss = budget.total(budget.PLAN.values())
    assert lin == pytest.approx(72.4, abs=0.05)
    assert rss == pytest.approx(80.3, abs=0.05)


def test_r7_skew_asymmetry_terms():
    assert budget.term_skew(0.3e-9) == pytest.approx(84.4, abs=0.1)
    assert budget.term_skew(0.6e-9) == pytest.approx(78.4, abs=0.1)
    assert budget.term_skew(2e-9) == pytest.approx(68.0, abs=0.1)


def test_r8_217hz_capped_near_81_db_by_switch_terms():
    # the switch and CMRR terms do not fall with frequency: at their 20 kHz sizing they sum to ~81 dB at 217 Hz,
    # while CH_vir's term rises as 1/f
    t = budget.terms(freq=217, dr_fb=3.5, dr_in=2.0, cmrr_db=84.0)
    lin, _ = budget.total(t.values())
    assert lin == pytest.approx(80.5, abs=0.6)
    assert budget.term_ch_vir(25.0, 217) > 125


def test_r8_stretch_mismatch_limits_give_100_db():
    assert budget.term_ch_fb(1.1) >= 100.0
    assert budget.term_ch_in(0.6) >= 100.0


def test_limits_invert_the_terms():
    lim = budget.limits()
    assert budget.term_ch_fb(lim["dr_fb_ohm_max"]) == pytest.approx(90.0, abs=1e-6)
    assert budget.term_ch_in(lim["dr_in_ohm_max"]) == pytest.approx(90.0, abs=1e-6)
    assert lim["dr_fb_ohm_max"] == pytest.approx(3.51, abs=0.01)
    assert lim["dr_in_ohm_max"] == pytest.approx(1.98, abs=0.01)
    assert lim["a1_cmrr_db_min"] == pytest.approx(84.0, abs=0.03)
    assert lim["skew_asym_ns_max"] == pytest.approx(0.315, abs=0.001)


def test_table_refuses_missing_figures(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\npsrr_20k,tt sample 1,80.0,dB,schematic\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "budget.py"), "table", str(p)],
                       capture_output=True, text=True)
    assert r.returncode == 2
    assert "missing" in r.stderr


def test_table_reads_a_runs_rows(tmp_path):
    p = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    for s in ("1", "2"):
        lines += ["psrr_20k,tt sample %s,80.0,dB,schematic" % s, "dr_chfb,tt sample %s,3.5,ohm,schematic" % s,
                  "dr_chin,tt sample %s,2.0,ohm,schematic" % s, "a1_cmrr,tt sample %s,84.0,dB,schematic" % s,
                  "psrr_floor,tt sample %s,95.0,dB,schematic" % s]
    lines += ["skew_asym,tt,0.3,ns,schematic", "skew_asym,ss_cold pvdd=5.6,9,ns,schematic"]
    p.write_text("\n".join(lines) + "\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "budget.py"), "table", str(p)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    body = [ln for ln in r.stdout.splitlines() if ln.startswith("tt")]
    assert len(body) == 2
    # terms 90.0, 89.9, 90.0, 84.4, 95.0 dB: linear sum 75.2 dB
    assert float(body[0].split("|")[2].split()[0]) == pytest.approx(75.2, abs=0.06)


def test_committed_rows_are_the_generators():
    with open(os.path.join(ROOT, "signoff", "inc", "budget.toml")) as f:
        assert f.read() == budget.rows(), "rerun: python3 tools/budget.py rows > signoff/inc/budget.toml"
