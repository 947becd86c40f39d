"""The DCO bench's wake drift (benches/dco.py: wake_freqs, wake_ppm)."""
from pathlib import Path

import pytest

CASE = (Path(__file__).parent / "cases" / "dco_wake.log").read_text()


def test_known_windows(dco):
    f = dco.wake_freqs(CASE)
    assert f[2] == pytest.approx(3.2e9, rel=1e-9)
    assert f[0] == pytest.approx(3.2096e9, rel=1e-9)
    ppm = dco.wake_ppm(f)
    assert ppm[0] == pytest.approx(3000, abs=1)        # 3.2096 GHz against 3.2: the ring fast after the wake
    assert ppm[1] == pytest.approx(250, abs=1)         # a factor of 2 or the windows swapped would show


def test_slow_ring_is_negative(dco):
    assert dco.wake_ppm([3.19e9, 3.2e9]) == [pytest.approx(-3125, abs=1)]


def test_lines_in_any_order(dco):
    lines = CASE.splitlines()
    assert dco.wake_freqs("\n".join(lines[:3] + lines[3:][::-1])) == dco.wake_freqs(CASE)


def test_missing_window_fails(dco):
    with pytest.raises(ValueError):
        dco.wake_freqs(CASE.replace("WAKE 1 ", "XWAKE 1 "))


@pytest.mark.parametrize("bad", ["WAKE 1 9.1e-08 nan", "WAKE 1 1.1e-07 9.1e-08", "WAKE 1 9.1e-08 1.1e-07x"])
def test_garbled_window_fails(dco, bad):
    lines = [bad if line.startswith("WAKE 1 ") else line for line in CASE.splitlines()]
    with pytest.raises(ValueError):
        dco.wake_freqs("\n".join(lines))
