#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------------------------
# make_cases.py: writes the synthetic records of tests/cases/
# -----------------------------------------------------------------------------------------------------------------
"""Writes the synthetic records that tests/test_measure.py and tests/test_thdn.py read, into tests/cases/
(generated: rerun this script rather than editing them). Each record looks like an ngspice wrdata file: a header
of vector names, then time and values on uneven time steps (fixed seed), as the simulator's own points would be;
the records thdn_known and thdn_swapped_columns have the real-number model's uniform steps instead."""
import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
T0, T1 = 0.0, 80e-6
F_TONE, F_CHOP, F_CAR = 20e3, 2.1e6 / 21, 2.1e6


EDGE = 100e-12  # edge time of the square waves


def times(seed=1):
    """Uneven steps of 10 to 30 ns, plus a point at each end of every square-wave edge, as a simulator puts
    breakpoints at a source's corners."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(10e-9, 30e-9, size=int((T1 - T0) / 10e-9) + 10)
    t = np.concatenate(([T0], T0 + np.cumsum(steps)))
    edges = [k / (2 * f) for f in (F_CHOP, F_CAR) for k in range(1, int(T1 * 2 * f) + 2)]
    t = np.concatenate((t, edges, np.array(edges) + EDGE))
    t = np.unique(np.round(t, 15))
    return t[t <= T1 + 40e-9]


def square(t, f, amp):
    """+-amp square wave at f starting high at t = 0, with linear edges of EDGE: only odd harmonics of f."""
    half = 1 / (2 * f)
    k = np.floor(t / half)
    frac = (t - k * half) / EDGE
    level = np.where(k % 2 == 0, 1.0, -1.0)
    prev = -level
    x = np.where((frac < 1) & (k > 0), prev + (level - prev) * np.minimum(frac, 1), level)
    return amp * x


def write(name, cols, t, n_rows=None, cut_last=False):
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name)
    names = ["time"] + list(cols)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        rows = len(t) if n_rows is None else n_rows
        for k in range(rows):
            vals = [t[k]] + [cols[c][k] for c in cols]
            line = " ".join("%.10g" % v for v in vals)
            if cut_last and k == rows - 1:
                line = " ".join(line.split()[:2])
            f.write(line + "\n")
    return path


def main():
    t = times()
    w = 2 * math.pi * F_TONE
    # PSRR: 100 mV of supply tone, 100 uV of output tone (60.000 dB), plus chop and carrier square waves whose
    # harmonics fall on no multiple of 20 kHz but their own (odd multiples of 100 kHz and 2.1 MHz)
    sup = 5.0 + 0.1 * np.sin(w * t)
    outp = 2.5 + 1e-4 / 2 * np.sin(w * t + 0.3) + square(t, F_CAR, 2.5) + 0.01 * square(t, F_CHOP, 1)
    outn = 2.5 - 1e-4 / 2 * np.sin(w * t + 0.3) - square(t, F_CAR, 2.5) + 0.01 * square(t, F_CHOP, 1)
    cols = {"v(outp)": outp, "v(outn)": outn, "v(pvdd_src)": sup}
    write("psrr_60db.dat", cols, t)
    # swapped bins: the output's tone sits at 40 kHz (the next bin) and at the chop rate; nothing at 20 kHz
    outp2 = 2.5 + 0.5 * np.sin(2 * w * t) + 0.2 * np.sin(2 * math.pi * F_CHOP * t)
    write("psrr_next_bin.dat", {"v(outp)": outp2, "v(outn)": np.full_like(t, 2.5), "v(pvdd_src)": sup}, t)
    # the same record with the supply and output columns swapped: the tone is then 60 dB up, PSRR reads -60 dB
    write("psrr_swapped_columns.dat", {"v(outp)": sup, "v(outn)": np.zeros_like(t), "v(pvdd_src)": outp - outn}, t)
    # floor (review D9): the same 60 dB tone with 30 uV at 40 kHz and 10 uV at 60 kHz (differential): the floor
    # bins read 20 uV on average, floor_db = 20 log10(0.1 / 20e-6) = 73.979 dB
    fl = 30e-6 * np.sin(2 * w * t + 1.1) + 10e-6 * np.sin(3 * w * t - 0.4)
    write("psrr_floor.dat", {"v(outp)": outp + fl / 2, "v(outn)": outn - fl / 2, "v(pvdd_src)": sup}, t)
    # truncated: the file stops at 60 us, inside the 25..75 us window
    n60 = int(np.searchsorted(t, 60e-6))
    write("psrr_short.dat", cols, t, n_rows=n60)
    # truncated mid-row: the last line has two of four columns
    write("psrr_cut_row.dat", cols, t, cut_last=True)
    # power: input 0.46 V per side at 20 kHz, output 3.7 V peak differential (gain 4.0217 = 12.088 dB), load
    # current 0.354 A peak in 8 ohm (0.5013 W), PVDD 5 V delivering 0.6 W, AVDD 1.8 V delivering 18 mW
    inp = 0.9 + 0.46 * np.sin(w * t)
    inn = 0.9 - 0.46 * np.sin(w * t)
    vo = 3.7 * np.sin(w * t - 0.2)
    il = 0.354 * np.sin(w * t - 0.5)
    cols = {"v(inp)": inp, "v(inn)": inn, "v(outp)": 2.5 + vo / 2, "v(outn)": 2.5 - vo / 2, "i(vload)": il,
            "v(pvdd_src)": np.full_like(t, 5.0), "ipvdd": np.full_like(t, 0.12),
            "v(avdd)": np.full_like(t, 1.8), "iavdd": np.full_like(t, 0.01)}
    write("power_known.dat", cols, t)
    chop_case("chop_regular.dat")
    chop_case("chop_one_short.dat", short_at=3)
    chop_case("chop_powerup_glitch.dat", glitch=True)
    loopgain_case("loopgain_known.dat")
    seq_case("seq_step.dat")
    thdn_cases()


# loop gain at the injected tones of benches/loopgain.sp (magnitude, degrees): |T| = 1 falls between 410 and
# 570 kHz, where tests/test_measure.py interpolates the known answer
LG_TONES = (290e3, 410e3, 570e3)
LG_T = ((2.0, -100.0), (1.2, -115.0), (0.7, -130.0))


def loopgain_case(name):
    """A series injection at three tones: X = Y + injection, Y = -T X at each tone, on uneven steps to 130 us;
    both sides also carry a 3.4 V 20 kHz signal and a 2.1 MHz +-2.5 V square wave (the same on both, as the
    bridge output is), and the residue column a 0.2 mV 20 kHz tone."""
    rng = np.random.default_rng(3)
    t1 = 130e-6
    steps = rng.uniform(10e-9, 30e-9, size=int(t1 / 10e-9) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    edges = [k / (2 * F_CAR) for k in range(1, int(t1 * 2 * F_CAR) + 2)]
    t = np.unique(np.round(np.concatenate((t, edges, np.array(edges) + EDGE)), 15))
    t = t[t <= t1]
    common = 3.4 * np.sin(2 * math.pi * F_TONE * t) + square(t, F_CAR, 2.5)
    x = common.copy()
    y = common.copy()
    for k, (f, (mag, deg)) in enumerate(zip(LG_TONES, LG_T)):
        w = 2 * math.pi * f
        ph = 0.3 * k
        # X's tone = 1 / (1 + T) of the injection (50 mV), Y's = -T X
        xa = 0.05 / abs(1 + mag * np.exp(1j * math.radians(deg)))
        x += xa * np.sin(w * t + ph)
        y += -mag * xa * np.sin(w * t + ph + math.radians(deg))
    res = 2e-4 * np.sin(2 * math.pi * F_TONE * t + 0.7)
    write(name, {"v(fbx_p)": 2.5 + x / 2, "v(fbx_n)": 2.5 - x / 2, "v(outp)": 2.5 + y / 2, "v(outn)": 2.5 - y / 2,
                 "v(xa1.sp)": 1.2 + res / 2, "v(xa1.sn)": 1.2 - res / 2}, t)


def chop_case(name, short_at=None, glitch=False):
    """CHOPLV as the replica makes it (10.5 CLK periods high and low, from 1 us) and bridge outputs switching at
    the carrier's zero crossings; with short_at = k, the k-th half-period is one CLK period short, as when the
    logic's counter takes one CLK edge twice; with glitch, one 0.2 us pulse at 0.2 us before the chopping starts,
    as the replica makes while AVDD ramps up."""
    tclk = 1 / F_CAR
    edges, e, k, level = ([0.2e-6, 0.4e-6] if glitch else []), 1e-6, 0, 0.0
    while e < T1:
        edges.append(e)
        e += (10.5 - (1.0 if k == short_at else 0.0)) * tclk
        k += 1
    t = np.unique(np.concatenate((times(2), edges, np.array(edges) + EDGE)))
    n = np.searchsorted(edges, t, side="right")
    frac = np.clip((t - np.array([edges[i - 1] if i > 0 else -1 for i in n])) / EDGE, 0, 1)
    hi = (n % 2 == 1)
    chop = 1.8 * np.where(hi, frac, 1 - frac) * (n > 0)
    outp = 2.5 + square(t + tclk / 4, F_CAR, 2.5)
    write(name, {"v(outp)": outp, "v(outn)": 5.0 - outp, "v(xdut.choplv)": chop}, t)


def seq_case(name):
    """Start-up record for measure.py seq (review R12): the AD-mode idle output, OUTP and OUTN complementary
    2.1 MHz square waves of +-2.5 V about 2.5 V (a +-5 V differential square whose own average over whole
    carrier periods is 0), with a 30 mV differential step from 20 us on, and a supply-current column of 1 mA with
    one 0.7 A spike at 30 us. Over windows of two carrier periods the largest |average| is 30 mV (from the first
    whole window after 20 us) and the peak current 700 mA."""
    t = times(seed=5)
    sq = square(t, F_CAR, 2.5)
    step = np.where(t >= 20e-6, 30e-3, 0.0)
    i = np.full_like(t, 1e-3)
    k = int(np.searchsorted(t, 30e-6))
    i[k] = 0.7
    write(name, {"v(outp)": 2.5 + sq + step / 2, "v(outn)": 2.5 - sq - step / 2, "ipvdd": i}, t)


# THD+N (measure.py thdn): 1 kHz in 20 kHz, as the model's thdn_1k row measures it
TH_F, TH_A, TH_BW = 1e3, 1.0, 20e3
# model-like record: uniform steps of 2 us, window 0.5..4.5 ms (bins of 250 Hz, the tone in bin 4, 80 bins to
# 20 kHz, 2000 points in the window); harmonic n of the tone at TH_H[n] V peak (the 25th above the band)
TH_DT, TH_W0, TH_W1 = 2e-6, 0.5e-3, 4.5e-3
TH_H = {2: 1e-3, 3: 5e-4, 5: 2e-4, 20: 1e-4, 25: 3e-3}
# noise: TH_NA V peak with a random phase (seed TH_SEED) in every bin of the window up to 499 kHz that is not a
# multiple of the tone's, so the harmonics' bins hold the harmonics alone and both answers are exact
TH_NA, TH_SEED = 1.5e-4, 7
# ngspice-like record: uneven steps of 0.5 to 2 us with points at the chop's edges, window 0.5..2.5 ms (bins of
# 500 Hz), harmonics at TH_HS[n]; a +-50 mV 100 kHz chop square wave, coherent in the window, adds no in-band bin
TH_S0, TH_S1 = 0.5e-3, 2.5e-3
TH_HS = {2: 1e-3, 3: 5e-4, 20: 2e-4, 21: 3e-3}


def thdn_model_signal(t):
    """The differential output of thdn_known.dat: tone, harmonics, noise and a 50 mV offset."""
    x = TH_A * np.sin(2 * math.pi * TH_F * t + 0.3) + 0.05
    for n, h in TH_H.items():
        x += h * np.sin(2 * math.pi * n * TH_F * t + 0.7 * n)
    span = TH_W1 - TH_W0
    kf = int(round(TH_F * span))
    nyq = int(round(span / TH_DT / 2))
    rng = np.random.default_rng(TH_SEED)
    phases = rng.uniform(0, 2 * math.pi, size=nyq)
    for k in range(1, nyq):
        if k % kf:
            x += TH_NA * np.cos(2 * math.pi * k / span * (t - TH_W0) + phases[k])
    return x


def thdn_cases():
    """Records for measure.py thdn. Both sides carry a common-mode 2 kHz tone and 2.5 V, which the difference
    removes."""
    t = np.round(np.arange(0, int(round((TH_W1 + TH_W0) / TH_DT)) + 1) * TH_DT, 12)
    x = thdn_model_signal(t)
    cm = 2.5 + 0.2 * np.sin(2 * math.pi * 2 * TH_F * t)
    write("thdn_known.dat", {"v(outp)": cm + x / 2, "v(outn)": cm - x / 2}, t)
    # the output in the input's columns and a clean tone in the output's
    clean = TH_A * np.sin(2 * math.pi * TH_F * t + 0.3)
    write("thdn_swapped_columns.dat", {"v(outp)": cm + clean / 2, "v(outn)": cm - clean / 2,
                                       "v(inp)": cm + x / 2, "v(inn)": cm - x / 2}, t)
    # ngspice-like: uneven steps, points at both ends of each chop edge
    rng = np.random.default_rng(8)
    t1 = TH_S1 + 10e-6
    steps = rng.uniform(0.5e-6, 2e-6, size=int(t1 / 0.5e-6) + 10)
    ts = np.concatenate(([0.0], np.cumsum(steps)))
    edges = [k / (2 * F_CHOP) for k in range(1, int(t1 * 2 * F_CHOP) + 1)]
    ts = np.unique(np.round(np.concatenate((ts, edges, np.array(edges) + EDGE)), 15))
    ts = ts[ts <= t1]
    xs = TH_A * np.sin(2 * math.pi * TH_F * ts + 0.3) + 0.05 + square(ts, F_CHOP, 0.05)
    for n, h in TH_HS.items():
        xs += h * np.sin(2 * math.pi * n * TH_F * ts - 0.4 * n)
    cms = 2.5 + 0.2 * np.sin(2 * math.pi * 2 * TH_F * ts)
    cols = {"v(outp)": cms + xs / 2, "v(outn)": cms - xs / 2}
    write("thdn_ngspice.dat", cols, ts)
    # the tone at 0.1 V, and 1 V in the next bin (1.5 kHz) and 10 mV at 2 kHz
    xn = (0.1 * np.sin(2 * math.pi * TH_F * ts) + 1.0 * np.sin(2 * math.pi * 1.5 * TH_F * ts + 1.0)
          + 0.01 * np.sin(2 * math.pi * 2 * TH_F * ts + 2.0))
    write("thdn_next_bin.dat", {"v(outp)": 2.5 + xn / 2, "v(outn)": 2.5 - xn / 2}, ts)
    # truncated: stops at 2 ms, inside the window; cut mid-row; one value that is not a number
    write("thdn_short.dat", cols, ts, n_rows=int(np.searchsorted(ts, 2e-3)))
    write("thdn_cut_row.dat", cols, ts, cut_last=True)
    path = write("thdn_bad_number.dat", cols, ts, n_rows=200)
    lines = open(path).read().splitlines()
    lines[100] = " ".join(lines[100].split()[:2] + ["1.2.3"])
    open(path, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()

