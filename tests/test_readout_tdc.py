"""The read-out bench's count error rule, its FREF sweep's frequency and its CPU reading (benches/readout.py), and the TDC
bench's step error (benches/tdc.py)."""
import math
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).resolve().parent / "cases"


# ---- the read-out's deviations from the circular median --------------------------------------------------------

def readings(ideal, offset, shifts=None):
    """The read-out (n mod 128, k sixths) of ideal + offset, rounded down to a sixth, each period moved by shifts
    (cycles) before rounding."""
    ro = []
    for i, x in enumerate(ideal):
        r = x + offset + (shifts or {}).get(i, 0.0)
        n = math.floor(r)
        ro.append((n % 128, math.floor((r - n) * 6 + 1e-9)))
    return ro


# 64 reference periods of 32 cycles and a 64th: the count runs through 128 about sixteen times
IDEAL = [100.0 + i * (32 + 1 / 64) for i in range(64)]


@pytest.mark.parametrize("offset", [37.3, 0.1, 128.05])
def test_clean_readout_has_no_error(readout, offset):
    # 0.1 and 128.05: read-out less ideal lies in (offset - 1/6, offset], across 0 (128) on the circle
    dev, errors = readout.count_deviations(readings(IDEAL, offset), IDEAL)
    assert errors == 0
    assert max(abs(d) for d in dev) < 1 / 6 + 1e-9            # a sixth of quantisation; k/12 or k/3 gives more


@pytest.mark.parametrize("where", [0, 17, 63])
@pytest.mark.parametrize("slip", [1.0, -1.0, 5 / 6, -5 / 6])
def test_one_slip_is_one_error(readout, where, slip):
    # a one-cycle slip, or one read 5/6 after the TDC's quantisation (review R28), anywhere, also the first period
    dev, errors = readout.count_deviations(readings(IDEAL, 0.25, {where: slip}), IDEAL)
    assert errors == 1
    assert dev[where] == pytest.approx(slip, abs=1 / 6 + 1e-9)  # the sign: read-out high is positive


@pytest.mark.parametrize("shift, errors", [(0.45, 0), (-0.45, 0), (0.55, 1), (-0.55, 1)])
def test_half_cycle_threshold(readout, shift, errors):
    # read-out values exactly ideal + 0.25 (no quantisation), but one ideal count moved by -shift
    ro = [((31 * i) % 128, i % 6) for i in range(64)]
    ideal = [31 * i + (i % 6) / 6 - 0.25 for i in range(64)]
    ideal[20] -= shift
    dev, got = readout.count_deviations(ro, ideal)
    assert got == errors
    assert dev[20] == pytest.approx(shift, abs=1e-9)


def test_readout_missing_or_garbled(readout):
    ro = readings(IDEAL, 37.3)
    with pytest.raises(ValueError):
        readout.count_deviations([], [])
    with pytest.raises(ValueError):
        readout.count_deviations(ro[:-1], IDEAL)
    with pytest.raises(ValueError):
        readout.count_deviations(ro, IDEAL[:10] + [float("nan")] + IDEAL[11:])


# ---- the TDC's steps -------------------------------------------------------------------------------------------

T = 1 / 3.2e9
S = T / 6


def crossings(late=None, periods=4, t0=1.3e-9):
    """cross[k, j]: the rising crossing j of d(k) at t0 + k*T/6 + j*T, row k moved by late[k]."""
    late = late or {}
    return np.array([[t0 + k * S + j * T + late.get(k, 0.0) for j in range(periods)] for k in range(6)])


def test_ideal_steps(tdc):
    steps, err = tdc.tdc_steps(crossings(), np.zeros(9), T)
    assert steps == pytest.approx([S] * 6, rel=1e-9)
    assert err == pytest.approx(0.0, abs=1e-6)


def test_one_late_edge(tdc):
    steps, err = tdc.tdc_steps(crossings({2: 0.1 * S}), np.zeros(9), T)
    assert steps / S == pytest.approx([1.0, 1.1, 0.9, 1.0, 1.0, 1.0], abs=1e-9)
    assert err == pytest.approx(10.0, abs=1e-6)                # per cent of T/6


def test_offsets_add_to_the_crossings(tdc):
    # edge 2 crosses 0.1 step late and its flop decides 0.1 step early: the step edge sits right
    off = np.zeros(9)
    off[2] = -0.1 * S
    assert tdc.tdc_steps(crossings({2: 0.1 * S}), off, T)[1] == pytest.approx(0.0, abs=1e-6)
    off[6:] = 5 * S                                             # the q flops' offsets take no part
    assert tdc.tdc_steps(crossings({2: 0.1 * S}), off, T)[1] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("late", [{1: -0.08 * S, 4: 0.12 * S}, {1: 0.12 * S, 4: -0.08 * S},
                                  {1: 0.08 * S, 4: -0.12 * S}, {1: -0.12 * S, 4: 0.08 * S}])
def test_largest_step_error_either_order_and_sign(tdc, late):
    assert tdc.tdc_steps(crossings(late), np.zeros(9), T)[1] == pytest.approx(12.0, abs=1e-6)


def test_rows_from_another_period_and_averaged_jitter(tdc):
    cross = crossings()
    cross[5] -= T                                               # d(5)'s first crossing is the one before d(0)'s
    cross[3, 0] += 0.05 * S                                     # jitter that averages out over the periods
    cross[3, 1] -= 0.05 * S
    assert tdc.tdc_steps(cross, np.zeros(9), T)[1] == pytest.approx(0.0, abs=1e-6)


def test_tdc_missing_or_garbled(tdc):
    with pytest.raises(ValueError):
        tdc.tdc_steps(crossings()[:5], np.zeros(9), T)
    with pytest.raises(ValueError):
        tdc.tdc_steps(crossings(), np.zeros(5), T)
    bad = crossings()
    bad[3, 2] = np.nan
    with pytest.raises(ValueError):
        tdc.tdc_steps(bad, np.zeros(9), T)
    with pytest.raises(ValueError):
        tdc.tdc_steps(crossings(), np.zeros(9), float("nan"))


# ---- the read-out's FREF sweep: the ring's frequency at a fine code from the set point's three codes ---------------

def test_fine_freq_through_three_codes(readout):
    # tests/cases/readout_fine_law.csv: f = 3.204 + 0.05 x - 0.001 x^2 GHz, x = (fine - 128) / 64, a curved fine
    # law like the DCO's; the parabola through codes 64, 128, 192 gives every listed code back
    rows = (CASES / "readout_fine_law.csv").read_text().split()[1:]
    law = {int(a): float(b) * 1e9 for a, b in (r.split(",") for r in rows)}
    for fine, f in law.items():
        assert readout.fine_freq(law[64], law[128], law[192], fine) == pytest.approx(f, abs=1e3)
    # swapped ends give another curve: caught
    assert readout.fine_freq(law[192], law[128], law[64], 160) != pytest.approx(law[160], abs=1e5)


def test_wait_cpu_reports_the_child(readout):
    import subprocess
    import sys
    import time
    p = subprocess.Popen([sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.3: pass"])
    while (done := readout.wait_cpu(p)) is None:
        time.sleep(0.05)
    rc, cpu = done
    assert rc == 0 and p.returncode == 0
    assert 0.25 < cpu < 5
