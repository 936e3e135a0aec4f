# ---------------------------------------------------------------------------------------------------------------
# test_model_params.py: tools/model_params.py's parsing, composing and refusals
# ---------------------------------------------------------------------------------------------------------------
"""tools/model_params.py on the text fixtures tests/cases/model_params_*.txt (written by hand for these tests)."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_params as mp  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, "model_params_%s.txt" % name)


def text(name):
    with open(case(name)) as f:
        return f.read()


def test_complete_file_reads_in_order():
    rows = mp.check_params(mp.read_params(case("good")))
    assert [k for k, _ in rows] == mp.PARAMS + mp.EXTRAS
    assert dict(rows)["tri_pk"] == pytest.approx(0.4992036)


def test_missing_value_refused():
    p = mp.read_params(case("missing"))
    with pytest.raises(mp.ParamError, match="missing: tri_tau"):
        mp.check_params(p)


def test_nan_refused():
    with pytest.raises(mp.ParamError, match="hb_vd is not finite"):
        mp.read_params(case("nan"))
    p = mp.read_params(case("good"))
    p["c1"] = float("nan")
    with pytest.raises(mp.ParamError, match="c1 is not finite"):
        mp.check_params(p)


def test_line_not_name_value_refused():
    with pytest.raises(mp.ParamError, match="not `name = value`"):
        mp.read_params(case("bad_line"))


def test_log_figures_and_devices():
    log = text("log_ok")
    assert not mp.bad_lines(log)
    f = mp.read_figures(log)
    assert f["tri_mean"] == pytest.approx(8.522869e-04)
    assert f["tri_pk"] == pytest.approx(0.50202900)
    assert f["dt_rise_p_ns"] == pytest.approx(-0.255)
    d = mp.read_devices(log)
    assert d["@m.xdut.xa1.x9.msky130_fd_pr__nfet_01v8[delvto]"] == pytest.approx(6.7822645688e-03)


def test_failed_measure_voids_the_log():
    bad = mp.bad_lines(text("log_meas"))
    assert len(bad) == 2 and bad[0].startswith("Error: measure")
    with pytest.raises(mp.ParamError, match="printed no v_up"):
        mp.need(mp.read_figures(text("log_meas")), ["cmp_td", "v_up"], "comparator.sp")


def test_netlist_chains_and_fingers():
    devs = mp.a1_core_devices(text("netlist"))
    assert mp.chain(devs, "rp", "xp", 2) == ["x3", "x7"]
    assert mp.chain(devs, "fbp", "xp", 3) == ["x1", "x9", "x5"]
    with pytest.raises(mp.ParamError):
        mp.chain(devs, "fbp", "xp", 8)
    with pytest.raises(mp.ParamError):
        mp.chain(devs, "rn", "xn", 2)
    # the switch's fingers, not the bootstrap device on the same gate
    assert mp.mos(devs, "sky130_fd_pr__nfet_01v8", "xchin_xs1_g", ("inp", "rp")) == ["x20", "x21"]


def test_compose_drops_cell_copies_and_header_params():
    defined = {"a1_core"}
    body = mp.compose_body([".lib /x tt", ".temp 27", ".param vdd=1.8 pvdd=5.0", ".param tri_pk=0.5 t1=0.1u",
                            ".include a1_core.spice", "V1 a 0 1"], os.path.join(ROOT, "cells"),
                           {"vdd", "pvdd"}, defined, params={"tri_pk": 0.48})
    joined = "\n".join(body).lower()
    assert ".lib" not in joined and ".temp" not in joined and "vdd=1.8" not in joined
    assert ".param tri_pk=0.48 t1=0.1u" in joined
    assert ".subckt a1_core_nor2" in joined and ".subckt a1_core " not in joined
    with pytest.raises(mp.ParamError, match="mixes"):
        mp.compose_body([".param vdd=1.8 x=1"], ROOT, {"vdd"}, set())


def test_copied_sizes_match_their_cells():
    mp.check_copies()


def test_refuses_to_run_outside_signoff(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    out = tmp_path / "p.txt"
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model_params.py"), "--out", str(out)],
                       capture_output=True, text=True, env=env, cwd=ROOT)
    assert r.returncode != 0
    assert "SIGNOFF_HEADER is not set" in r.stderr
    assert not out.exists()


def test_operating_point_by_a_later_stepping_is_kept():
    """A dynamic gmin stepping that failed is no failure where true gmin stepping then completed; a point that no
    stepping found, or that needed the transient fallback, voids the run."""
    ok = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
          "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert mp.bad_lines(ok) == []
    failed = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
              "Note: Starting source stepping\nWarning: source stepping failed\n")
    assert len(mp.bad_lines(failed)) == 3
    fallback = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
                "Note: Transient op started\n")
    assert mp.bad_lines(fallback)
