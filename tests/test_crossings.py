"""Crossing times read from sampled waveforms (benches/lib/loopcheck.py, benches/lib/tune.py, benches/readout.py)."""
import numpy as np
import pytest

import loopcheck
import tune

T = 1 / 3.2e9


def triangle(n_periods=8, dt=T / 50, t_start=0.37 * T / 50):
    """-1 to +1 in 0.3 T, back in 0.7 T: rising zero at 0.15 T, falling at 0.65 T of each period. Linear between
    corners, so linear interpolation is exact away from them."""
    t = t_start + np.arange(int(n_periods * T / dt)) * dt
    x = np.mod(t, T) / T
    v = np.where(x < 0.3, -1 + 2 * x / 0.3, 1 - 2 * (x - 0.3) / 0.7)
    return t, v


def readers(readout):
    return {
        "loopcheck": lambda t, v, rising: loopcheck.crossings(t, v, rising=rising),
        "tune": lambda t, v, rising: tune.crossings(list(t), list(v), rising=rising),
        "readout": lambda t, v, rising: readout.crossings(list(t), list(v), rising=rising),
    }


@pytest.mark.parametrize("name", ["loopcheck", "tune", "readout"])
def test_rising_and_falling_times(name, readout):
    t, v = triangle()
    read = readers(readout)[name]
    up, down = np.array(read(t, v, True)), np.array(read(t, v, False))
    k = np.arange(8)
    assert up == pytest.approx((k + 0.15) * T, abs=1e-6 * T)
    assert down == pytest.approx((k + 0.65) * T, abs=1e-6 * T)


def test_level(readout):
    t, v = triangle()
    want = (np.arange(8) + 0.15 + 0.3 * 0.25) * T          # v = 0.5 a quarter of the way further up the ramp
    assert loopcheck.crossings(t, v, level=0.5) == pytest.approx(want, abs=1e-6 * T)
    assert readout.crossings(list(t), list(v), level=0.5) == pytest.approx(want, abs=1e-6 * T)


def test_sample_on_the_level_counts_once():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    assert list(loopcheck.crossings(t, v)) == [1.0]
    assert list(loopcheck.crossings(t, v, rising=False)) == [3.0]
    assert tune.crossings(list(t), list(v)) == [1.0]
    assert tune.crossings(list(t), list(v), rising=False) == [3.0]


def test_garbled_record_fails():
    t, v = triangle()
    with pytest.raises(ValueError):
        loopcheck.crossings(t[:-3], v)
    with pytest.raises(ValueError):
        tune.crossings(list(t), list(v[:-3]))
    v = v.copy()
    v[40] = np.nan
    with pytest.raises(ValueError):
        loopcheck.crossings(t, v)
