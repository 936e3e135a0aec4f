# ---------------------------------------------------------------------------------------------------------------
# test_thdn.py: measure.py thdn on synthetic records with known answers
# ---------------------------------------------------------------------------------------------------------------
"""The records are written by tests/make_cases.py into tests/cases/thdn_*.dat; its constants are the answers."""
import math
import os
import sys

import numpy as np
import pytest

from test_measure import ROOT, case, run

sys.path.insert(0, os.path.join(ROOT, "tests"))
import make_cases as mc  # noqa: E402

MODEL = ["--start", str(mc.TH_W0), "--stop", str(mc.TH_W1), "--tone", "1e3", "--bw", "20e3",
         "--chop", "100e3", "--carrier", "2.1e6"]
SPICE = ["--start", str(mc.TH_S0), "--stop", str(mc.TH_S1), "--tone", "1e3", "--bw", "20e3",
         "--chop", "100e3", "--carrier", "2.1e6"]


def model_answer():
    """By hand: each bin's power is its amplitude squared over 2; the record is linear between its uniform points,
    which weights bin k by sinc(k / N)^2 (N points in the window)."""
    span = mc.TH_W1 - mc.TH_W0
    n = round(span / mc.TH_DT)
    kf = round(mc.TH_F * span)
    kmax = round(mc.TH_BW * span)

    def w(k):
        return np.sinc(k / n) ** 2

    fund = mc.TH_A * w(kf)
    harm = sum((h * w(m * kf)) ** 2 for m, h in mc.TH_H.items() if m * kf <= kmax)
    noise = sum((mc.TH_NA * w(k)) ** 2 for k in range(1, kmax + 1) if k % kf)
    return 10 * math.log10((harm + noise) / fund ** 2), 10 * math.log10(harm / fund ** 2), fund


def test_model_record_known_answer():
    thdn, thd, fund = model_answer()
    # 60 noise bins of 150 uV and the 2nd, 3rd, 5th and 20th harmonics; not the 25th (25 kHz), DC or common mode
    assert thdn == pytest.approx(-55.78, abs=0.01) and thd == pytest.approx(-58.86, abs=0.01)
    rc, f, err = run("thdn", case("thdn_known.dat"), *MODEL)
    assert rc == 0, err
    assert f["thdn_db"] == pytest.approx(thdn, abs=0.01)
    assert f["thd_db"] == pytest.approx(thd, abs=0.01)
    assert f["fund_v"] == pytest.approx(fund, rel=1e-5)


def test_one_noise_bin_moves_the_figure_more_than_the_tolerance():
    # the tolerance above catches a bin left out of (0, bw]: one noise bin of 60 is 0.036 dB here
    thdn, thd, fund = model_answer()
    one = 10 * math.log10(10 ** (thdn / 10) - (mc.TH_NA / fund) ** 2)
    assert thdn - one > 0.03


def test_ngspice_record_known_answer():
    # uneven steps and a coherent 100 kHz chop square wave: the harmonics 2, 3 and 20 (at bw) count, the 21st not
    h = mc.TH_HS
    want = 10 * math.log10((h[2] ** 2 + h[3] ** 2 + h[20] ** 2) / mc.TH_A ** 2)
    rc, f, err = run("thdn", case("thdn_ngspice.dat"), *SPICE)
    assert rc == 0, err
    assert f["thdn_db"] == pytest.approx(want, abs=0.01)
    assert f["thd_db"] == pytest.approx(want, abs=0.01)
    assert f["fund_v"] == pytest.approx(mc.TH_A, rel=1e-4)


def test_neighbour_bin_is_not_the_fundamental():
    # 0.1 V at 1 kHz, 1 V at 1.5 kHz (the next bin of a 2 ms window), 10 mV at 2 kHz
    rc, f, err = run("thdn", case("thdn_next_bin.dat"), *SPICE[:4], "--tone", "1e3", "--bw", "20e3")
    assert rc == 0, err
    assert f["fund_v"] == pytest.approx(0.1, rel=1e-4)
    assert f["thdn_db"] == pytest.approx(10 * math.log10((1.0 + 1e-4) / 0.01), abs=0.01)
    assert f["thd_db"] == pytest.approx(-20.0, abs=0.01)
    rc, f, err = run("thdn", case("thdn_next_bin.dat"), *SPICE[:4], "--tone", "1.5e3", "--bw", "20e3")
    assert rc == 0, err
    assert f["fund_v"] == pytest.approx(1.0, rel=1e-4)
    assert f["thdn_db"] == pytest.approx(10 * math.log10(0.1 ** 2 + 0.01 ** 2), abs=0.01)


def test_swapped_columns():
    thdn, thd, fund = model_answer()
    # the clean tone sits in the output's columns: the default reads it, not the output
    rc, f, err = run("thdn", case("thdn_swapped_columns.dat"), *MODEL)
    assert rc == 0, err
    assert f["thdn_db"] < -120
    rc, f, err = run("thdn", case("thdn_swapped_columns.dat"), *MODEL, "--out", "v(inp)", "v(inn)")
    assert rc == 0, err
    assert f["thdn_db"] == pytest.approx(thdn, abs=0.01)
    # OUTN - OUTP: the same figures
    rc, f, err = run("thdn", case("thdn_known.dat"), *MODEL, "--out", "v(outn)", "v(outp)")
    assert rc == 0, err
    assert f["thdn_db"] == pytest.approx(thdn, abs=0.01) and f["fund_v"] == pytest.approx(fund, rel=1e-5)
    # one side alone carries the 200 mV common-mode 2 kHz tone: no longer the differential answer
    rc, f, err = run("thdn", case("thdn_known.dat"), *MODEL, "--out", "v(outp)")
    assert rc == 0, err
    assert f["thd_db"] > -15


@pytest.mark.parametrize("name,says", [("thdn_short.dat", "truncated"), ("thdn_cut_row.dat", "columns"),
                                       ("thdn_bad_number.dat", "not a number")])
def test_broken_record_is_refused(name, says):
    rc, f, err = run("thdn", case(name), *SPICE)
    assert rc == 2 and says in err and not f


@pytest.mark.parametrize("change", [("--stop", "2.4e-3"), ("--stop", "2.5005e-3"), ("--chop", "100.1e3"),
                                    ("--carrier", "2.1001e6"), ("--tone", "1.1e3")])
def test_incoherent_window_is_refused(change):
    args = list(SPICE)
    args[args.index(change[0]) + 1] = change[1]
    rc, f, err = run("thdn", case("thdn_ngspice.dat"), *args)
    assert rc == 2 and "refused" in err and not f


def test_band_without_harmonics_is_refused():
    rc, f, err = run("thdn", case("thdn_ngspice.dat"), *SPICE[:6], "--bw", "1.5e3")
    assert rc == 2 and "refused" in err and not f


def test_missing_column_is_refused():
    rc, f, err = run("thdn", case("thdn_ngspice.dat"), *SPICE, "--out", "v(outp)", "v(out_n)")
    assert rc == 2 and "missing" in err and not f


def test_bins_agree_with_an_fft():
    # thdn_known.dat repeats over its window (uniform points, every component whole there): the line through its
    # points has the DFT's bins, weighted by sinc(k / N)^2 and shifted to the window's start
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import measure
    rec = measure.read_record(case("thdn_known.dat"))
    t, x = rec["time"], rec["v(outp)"] - rec["v(outn)"]
    inside = (t >= mc.TH_W0 - 1e-12) & (t < mc.TH_W1 - 1e-12)
    n = int(np.sum(inside))
    span = mc.TH_W1 - mc.TH_W0
    k = np.arange(1, 101)
    want = 2 * np.fft.rfft(x[inside])[1:101] / n * np.sinc(k / n) ** 2
    want *= np.exp(-2j * math.pi * k / span * mc.TH_W0)
    got = measure.spectrum(t, x, mc.TH_W0, mc.TH_W1, 100)
    assert n == 2000
    assert np.max(np.abs(got - want)) < 1e-12
    for kk in (1, 4, 57, 100):
        assert got[kk - 1] == pytest.approx(measure.tone(t, x, mc.TH_W0, mc.TH_W1, kk / span), abs=1e-14)
