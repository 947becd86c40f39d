"""The model bench's measurements (model/run.py): settling, relock, LOCK, bandwidth and margin, fine law, latency."""
import cmath
import csv
import math
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"
FREF = 100e6
NAN = float("nan")


# ---- settle ----------------------------------------------------------------------------------------------------

def dco(n, offsets, t_end=5100e-9):
    """{time, v(ndco#phi)}: the DCO's phase (cycles) on a 1 ns grid, running at n*FREF*(1 + e) with e piecewise
    constant: offsets = [(until, e), ...], then exact."""
    t = np.arange(0.0, t_end + 0.5e-9, 1e-9)
    mid = t[:-1] + 0.5e-9
    e = np.zeros(len(mid))
    lo = 0.0
    for until, x in offsets:
        e[(mid >= lo) & (mid < until)] = x
        lo = until
    phi = np.concatenate([[0.0], np.cumsum(n * FREF * (1 + e) * 1e-9)])
    return {"time": t, "v(ndco#phi)": phi}


T_SW = 1002.5e-9                     # just after a FREF rise (2 ns + k*10 ns), as the bench switches


def test_settle_last_period_off_by_more_than_100ppm(run):
    # +150 ppm to 1502 ns, -120 ppm to 1802 ns, +60 ppm (inside 100) to 2502 ns: the last period off ends at 1802 ns
    cols = dco(24, [(1502e-9, 150e-6), (1802e-9, -120e-6), (2502e-9, 60e-6)])
    ns, f = run.settle(cols, T_SW, 24, T_SW + 4e-6)
    assert ns == pytest.approx(1802 - 1002.5, abs=1e-6)       # 200 ppm: 0; 50 ppm: 1499.5; the sign lost: 499.5
    assert f[0] == pytest.approx(24 * FREF * (1 + 150e-6), rel=1e-9)
    assert len(f) == 398                                      # periods from 1012 ns to 4992 ns


def test_settle_already_settled(run):
    ns, _ = run.settle(dco(32, [(1002e-9, 500e-6)]), T_SW, 32, T_SW + 4e-6)
    assert ns == 0.0


@pytest.mark.parametrize("cols", [
    {"offsets": [(6000e-9, 150e-6)]},                          # never settles
    {"offsets": [(1502e-9, 150e-6)], "t_end": 3000e-9},        # the record ends before tstop
])
def test_settle_not_settled_or_record_short_is_nan(run, cols):
    ns, _ = run.settle(dco(24, **cols), T_SW, 24, T_SW + 4e-6)
    assert math.isnan(ns)


def test_settle_no_whole_period_is_nan(run):
    ns, _ = run.settle(dco(24, []), T_SW, 24, T_SW + 5e-9)
    assert math.isnan(ns)


def test_settle_missing_phase_fails(run):
    with pytest.raises(KeyError):
        run.settle({"time": np.arange(10.0)}, T_SW, 24, T_SW + 4e-6)


# ---- relock and LOCK's rise on a short trace (tests/cases/relock_trace.csv, in write_trace's format) ------------

def trace():
    with open(CASES / "relock_trace.csv") as f:
        return [(float(r["t_ns"]) * 1e-9, int(r["phe"]), r["lock"] == "1", int(r["fine"]), int(r["band"]),
                 r["closed"] == "1") for r in csv.DictReader(f)]


def test_relock_after_last_bad_reading(run):
    # closed from 1106 ns; |phe| <= 1 for good after the -2 read at 1206 ns (a 2 at 1146 ns and a 3 at 1126 ns earlier)
    assert run.relock(trace(), 1000e-9, 1400e-9) == pytest.approx(216.0)


def test_relock_not_by_t1_is_nan(run):
    assert math.isnan(run.relock(trace(), 1000e-9, 1210e-9))   # the last reading in the window is the -2


def test_relock_empty_window_fails(run):
    with pytest.raises(IndexError):
        run.relock(trace(), 2000e-9, 2400e-9)


def test_lock_rise_after_takes_the_last_rise(run):
    # LOCK rises at 1256 ns, falls at 1286 ns, rises again at 1316 ns and holds
    assert run.lock_rise_after(trace(), 1000e-9, 1400e-9) == pytest.approx(316.0)


@pytest.mark.parametrize("t0, t1", [(1000e-9, 1300e-9),        # LOCK low at the window's end
                                    (1320e-9, 1400e-9),        # high all through: it never rose in the window
                                    (2000e-9, 2400e-9)])       # no readings
def test_lock_rise_after_nan(run, t0, t1):
    assert math.isnan(run.lock_rise_after(trace(), t0, t1))


# ---- bw_pm -----------------------------------------------------------------------------------------------------

def bisect(g, lo, hi):
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if g(lo) * g(mid) > 0 else (lo, mid)
    return (lo + hi) / 2


def test_bw_pm_first_order_z_loop(run):
    # L = K z^-1 / (1 - z^-1): H = K / (z - 1 + K); |L| = 1 at 2 sin(pi f/FREF) = K, where the phase is
    # -90 - 180 f/FREF degrees; |H|^2 = 1/2 at cos(w) = (1 + (1-K)^2 - 2K^2) / (2(1-K))
    k = 0.2

    def ell(f):
        z = cmath.exp(2j * math.pi * f / FREF)
        return k / z / (1 - 1 / z)
    bw, pm = run.bw_pm(ell)
    f3 = math.acos((1 + (1 - k) ** 2 - 2 * k * k) / (2 * (1 - k))) / (2 * math.pi) * FREF
    fu = math.asin(k / 2) / math.pi * FREF
    assert bw == pytest.approx(f3, rel=2e-3)                  # 3.564 MHz
    assert pm == pytest.approx(90 - 180 * fu / FREF, abs=0.05)  # 84.26 degrees


@pytest.mark.parametrize("delay", [0.0, 20e-9])
def test_bw_pm_second_order_loop(run, delay):
    # L = (wn^2 + 2 zeta wn s) / s^2: the classic PLL, f3dB = fn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1));
    # |L| = 1 at wc^2 = wn^2 (2 zeta^2 + sqrt(4 zeta^4 + 1)), PM = atan(2 zeta wc / wn), less 360 fc*delay with a delay
    fn, zeta = 1.5e6, 0.707
    wn = 2 * math.pi * fn

    def ell(f):
        s = 2j * math.pi * f
        return (wn * wn + 2 * zeta * wn * s) / (s * s) * cmath.exp(-s * delay)
    bw, pm = run.bw_pm(ell)
    wc = wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    pm_want = math.degrees(math.atan(2 * zeta * wc / wn)) - 360 * wc / (2 * math.pi) * delay
    if delay == 0:
        f3 = fn * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    else:
        f3 = bisect(lambda f: abs(ell(f) / (1 + ell(f))) - 1 / math.sqrt(2), 2e6, 10e6)
    assert bw == pytest.approx(f3, rel=2e-3)
    assert pm == pytest.approx(pm_want, abs=0.05)             # 65.5 degrees, 48.8 with 20 ns


@pytest.mark.parametrize("ell", [lambda f: 0.1, lambda f: 1e3, lambda f: NAN])
def test_bw_pm_no_crossing_is_nan(run, ell):
    bw, pm = run.bw_pm(ell)
    assert math.isnan(bw) and math.isnan(pm)


# ---- the fine law ----------------------------------------------------------------------------------------------

TS = [500e-12, 450e-12, 420e-12, 400e-12, 380e-12]           # periods at fine 0, 64, 128, 192, 255: unequal slopes


@pytest.mark.parametrize("fine, period", [(0, 500), (32, 475), (64, 450), (96, 435), (192, 400), (223.5, 390),
                                          (255, 380), (-64, 550), (318, 360)])
def test_pwl5_and_fine_for(run, fine, period):
    assert run.pwl5(fine, TS) == pytest.approx(period * 1e-12, rel=1e-12)
    assert run.fine_for(period * 1e-12, TS) == pytest.approx(fine, abs=1e-9)


def test_fine_for_inverts_pwl5(run):
    for f in np.linspace(-20, 280, 61):
        assert run.fine_for(run.pwl5(f, TS), TS) == pytest.approx(f, abs=1e-9)


@pytest.mark.parametrize("ts", [TS[:4], TS[::-1], [500e-12, 450e-12, 460e-12, 400e-12, 380e-12]])
def test_fine_law_garbled_table_fails(run, ts):
    with pytest.raises(ValueError):
        run.fine_for(420e-12, ts)
    if len(ts) != 5:
        with pytest.raises(ValueError):
            run.pwl5(10, ts)


# ---- latency_worst ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("n, ns", [(32, 5 + 1 / 3.2 + 3.5 * 8 / 3.2), (24, 5 + 1 / 2.4 + 3.5 * 8 / 2.4),
                                   (18, 5 + 1 / 1.8 + 3.125 * 8 / 1.8)])
def test_latency_worst_known(run, n, ns):
    assert run.latency_worst(5e-9, n) == pytest.approx(ns * 1e-9, rel=1e-12)


@pytest.mark.parametrize("n", range(18, 33))
def test_latency_worst_is_the_worst_ckv8_phase(run, n):
    # CKRD's fall at phase x of ckv8 (cycles), moving N/8 cycles a reference period; the new code shows on ckv8's
    # fall after the third rise after CKRD's fall, 3.5 - x periods later. The worst mean wait over every start
    # phase (eight periods hold every phase ckv8 takes: q divides 8):
    def mean_wait(x0):
        xs = [(x0 + Fraction(n, 8) * k) % 1 for k in range(8)]
        return sum(Fraction(7, 2) - x for x in xs) / len(xs)
    worst = max(mean_wait(Fraction(j, 96)) for j in range(96))
    got = (run.latency_worst(0.0, n) - 1 / (n * FREF)) / (8 / (n * FREF))
    assert got == pytest.approx(float(worst), rel=1e-12)


# ---- the worst of the three set points --------------------------------------------------------------------------

@pytest.mark.parametrize("bws, want", [([3.2e6, 4.5e6], 3.2e6), ([4.9e6, 3.5e6], 4.9e6),
                                       ([2.5e6, 4.0e6], 2.5e6), ([5.6e6, 3.1e6], 5.6e6),
                                       ([4.0e6, 4.4e6, 3.7e6], 4.4e6)])
def test_bw_worst_nearest_a_limit_either_order(run, bws, want):
    assert run.bw_worst(bws) == want
    assert run.bw_worst(bws[::-1]) == want


def test_least_and_largest_either_order(run):
    assert run.least([62.0, 55.0, 70.0]) == 55.0 and run.least([70.0, 55.0, 62.0]) == 55.0
    assert run.largest([233.0, 333.0]) == 333.0 and run.largest([333.0, 233.0]) == 333.0


@pytest.mark.parametrize("xs", [[NAN, 4e6, 3.5e6], [4e6, NAN, 3.5e6], [4e6, 3.5e6, NAN]])
def test_worst_of_with_a_nan_is_nan(run, xs):
    # an unmeasured set point is never passed over, wherever it comes
    assert math.isnan(run.bw_worst(xs))
    assert math.isnan(run.least(xs))
    assert math.isnan(run.largest(xs))


# ---- the logic's .vvp on the model line (deck_path) -------------------------------------------------------------

def test_deck_path_is_relative_to_the_deck_folder(run, tmp_path):
    work = tmp_path / "Run.X1" / "model"                 # capitals above the run folder, which ngspice would fold
    assert run.deck_path(work / "build" / "sustep_cosim.vvp", work) == "build/sustep_cosim.vvp"


def test_deck_path_stops_on_a_name_that_folding_changes(run, tmp_path):
    with pytest.raises(SystemExit):
        run.deck_path(tmp_path / "Build" / "sustep_cosim.vvp", tmp_path)


def test_logic_model_line_names_no_capitals(run, tmp_path, monkeypatch):
    monkeypatch.setattr(run, "WORK", tmp_path / "CI.Q0F" / "model")
    monkeypatch.setattr(run, "BUILD", tmp_path / "CI.Q0F" / "model" / "build")
    line = run.logic_model_line()
    assert 'sim_args=["build/sustep_cosim.vvp"]' in line and line == line.lower()
