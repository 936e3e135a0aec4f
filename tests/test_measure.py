"""tools/measure.py on synthetic records with known answers (written by tests/make_cases.py into tests/cases/)."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
WIN = ["--start", "25e-6", "--stop", "75e-6", "--tone", "20e3", "--chop", "100e3", "--carrier", "2.1e6"]


def run(*args):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "measure.py")] + list(args),
                       capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        k, _, v = line.partition(" = ")
        figs[k] = float(v)
    return r.returncode, figs, r.stderr


def case(name):
    return os.path.join(CASES, name)


def test_psrr_known_answer():
    rc, f, err = run("psrr", case("psrr_60db.dat"), *WIN)
    assert rc == 0, err
    assert f["psrr_db"] == pytest.approx(60.0, abs=0.01)
    assert f["supply_tone_v"] == pytest.approx(0.1, rel=1e-4)


def test_floor_bins_known_answer():
    rc, f, err = run("psrr", case("psrr_floor.dat"), *WIN)
    assert rc == 0, err
    assert f["psrr_db"] == pytest.approx(60.0, abs=0.01)
    assert f["floor_2f_v"] == pytest.approx(30e-6, rel=1e-3)
    assert f["floor_3f_v"] == pytest.approx(10e-6, rel=5e-3)
    assert f["floor_db"] == pytest.approx(73.979, abs=0.02)
    assert f["psrr_over_floor_db"] == pytest.approx(-13.979, abs=0.02)


def test_clean_record_has_a_floor_far_below_the_tone():
    rc, f, err = run("psrr", case("psrr_60db.dat"), *WIN)
    assert rc == 0, err
    assert f["floor_db"] > 120


def test_next_bin_and_chop_tone_read_nothing_at_20k():
    rec = measure.read_record(case("psrr_next_bin.dat"))
    t, x = rec["time"], rec["v(outp)"]
    assert abs(measure.tone(t, x, 25e-6, 75e-6, 20e3)) < 1e-6
    assert abs(measure.tone(t, x, 25e-6, 75e-6, 40e3)) == pytest.approx(0.5, rel=1e-4)
    assert abs(measure.tone(t, x, 25e-6, 75e-6, 100e3)) == pytest.approx(0.2, rel=1e-4)


def test_swapped_columns_read_negative():
    rc, f, err = run("psrr", case("psrr_swapped_columns.dat"), *WIN)
    assert rc == 0, err
    assert f["psrr_db"] == pytest.approx(-60.0, abs=0.01)


def test_truncated_record_is_refused():
    rc, f, err = run("psrr", case("psrr_short.dat"), *WIN)
    assert rc == 2 and "truncated" in err and not f


def test_cut_row_is_refused():
    rc, f, err = run("psrr", case("psrr_cut_row.dat"), *WIN)
    assert rc == 2 and "columns" in err and not f


def test_missing_column_is_refused():
    rc, f, err = run("psrr", case("psrr_60db.dat"), *WIN, "--supply", "v(pvdd)")
    assert rc == 2 and "missing" in err and not f


@pytest.mark.parametrize("stop", ["74e-6", "75.1e-6", "72.5e-6"])
def test_incoherent_window_is_refused(stop):
    args = list(WIN)
    args[args.index("75e-6")] = stop
    rc, f, err = run("psrr", case("psrr_60db.dat"), *args)
    assert rc == 2 and "refused" in err and not f


def test_div20_chop_needs_200us():
    # review R11: 50 us holds 5.25 periods of the 105 kHz chop
    with pytest.raises(measure.MeasureError):
        measure.check_window(25e-6, 75e-6, {"tone": 20e3, "chop": 2.1e6 / 20, "carrier": 2.1e6})
    measure.check_window(25e-6, 225e-6, {"tone": 20e3, "chop": 2.1e6 / 20, "carrier": 2.1e6})


def test_power_known_answer():
    rc, f, err = run("power", case("power_known.dat"), *WIN, "--rload", "8")
    assert rc == 0, err
    assert f["gain_db"] == pytest.approx(20 * math.log10(3.7 / 0.92), abs=1e-3)
    assert f["pout_w"] == pytest.approx(0.354 ** 2 / 2 * 8, rel=1e-3)
    assert f["pin_w"] == pytest.approx(0.6 + 0.018, rel=1e-6)
    assert f["eff_pct"] == pytest.approx(100 * 0.354 ** 2 / 2 * 8 / 0.618, rel=1e-3)
    assert f["mod_depth"] == pytest.approx(3.7 / 5.0, rel=1e-4)


@pytest.mark.parametrize("name,irregular", [("chop_regular.dat", 0), ("chop_one_short.dat", 1)])
def test_chop_half_periods(name, irregular):
    rc, f, err = run("chopgap", case(name), "--start", "25e-6", "--stop", "75e-6", "--chop-half", "10.5")
    assert rc == 0, err
    assert f["chop_irregular"] == irregular
    assert 0 < f["chop_edge_min_ns"] < 1e9 / 2.1e6


@pytest.mark.parametrize("start,irregular", [("0", 2), ("0.6e-6", 0)])
def test_chop_half_periods_from_release(start, irregular):
    # a power-up pulse before the chopping: its two halves count from the record's start, not from the release
    rc, f, err = run("chopgap", case("chop_powerup_glitch.dat"), "--start", "25e-6", "--stop", "75e-6",
                     "--chop-half", "10.5", "--from", start)
    assert rc == 0, err
    assert f["chop_irregular"] == irregular


LG = ["--tones", "290e3", "410e3", "570e3", "--x", "v(fbx_p)", "v(fbx_n)", "--y", "v(outp)", "v(outn)",
      "--periods", "20e3", "100e3", "2.1e6"]


def test_loopgain_known_answer():
    import make_cases
    rc, f, err = run("loopgain", case("loopgain_known.dat"), "--start", "25e-6", "--stop", "125e-6", *LG,
                     "--residue", "v(xa1.sp)", "v(xa1.sn)", "--signal", "20e3")
    assert rc == 0, err
    for fr, (mag, deg) in zip(make_cases.LG_TONES, make_cases.LG_T):
        assert f["lg_db_%g" % (fr / 1e3)] == pytest.approx(20 * math.log10(mag), abs=1e-3)
        assert f["lg_deg_%g" % (fr / 1e3)] == pytest.approx(deg, abs=0.02)
    # |T| = 1 between 410 and 570 kHz: linear in log f
    d0, d1 = 20 * math.log10(1.2), 20 * math.log10(0.7)
    u = d0 / (d0 - d1)
    fu = 10 ** (math.log10(410e3) + u * (math.log10(570e3) - math.log10(410e3)))
    assert f["mod_fu_khz"] == pytest.approx(fu / 1e3, abs=0.01)
    assert f["pm_deg"] == pytest.approx(180 - 115 - 15 * u, abs=0.02)
    assert f["residue_mv"] == pytest.approx(0.2, rel=1e-4)


def test_loopgain_without_a_bracket_is_refused():
    # the two lower tones both have |T| > 1: no unity-gain frequency between them, and no extrapolation
    args = list(LG)
    args.remove("570e3")
    rc, f, err = run("loopgain", case("loopgain_known.dat"), "--start", "25e-6", "--stop", "125e-6", *args)
    assert rc == 2 and "not extrapolated" in err
    assert "pm_deg" not in f and "mod_fu_khz" not in f


def test_loopgain_incoherent_window_is_refused():
    # 50 us holds 14.5 periods of 290 kHz
    rc, f, err = run("loopgain", case("loopgain_known.dat"), "--start", "25e-6", "--stop", "75e-6", *LG)
    assert rc == 2 and "refused" in err and not f


SEQ = ["--start", str(2 / 2.1e6), "--stop", str(2 / 2.1e6 + 70 * 1e-6 / 1.05), "--window", str(2 / 2.1e6)]


def test_seq_known_answer():
    # windows of two carrier periods: the PWM square wave averages to 0, the 30 mV step reads 30 mV
    rc, f, err = run("seq", case("seq_step.dat"), *SEQ)
    assert rc == 0, err
    assert f["out_avg_max_mv"] == pytest.approx(30.0, abs=0.05)
    assert f["out_avg_at_us"] >= 20.0
    assert f["ipvdd_pk_ma"] == pytest.approx(700.0, rel=1e-9)


def test_seq_windows_must_tile():
    rc, f, err = run("seq", case("seq_step.dat"), "--start", "1e-6", "--stop", "10.5e-6", "--window", "1e-6")
    assert rc == 2 and "refused" in err and not f


def test_seq_incoherent_window_reads_the_pwm():
    # 1 us is 2.1 carrier periods: the +-5 V square wave leaks ~0.5 V into the average, which is why the rows
    # use windows of whole carrier periods
    rc, f, err = run("seq", case("seq_step.dat"), "--start", "1e-6", "--stop", "11e-6", "--window", "1e-6")
    assert rc == 0, err
    assert f["out_avg_max_mv"] > 100
