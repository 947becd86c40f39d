"""The register port's SPI frames as PWL sources, MISO decoding and set-point registers (benches/lib/spi.py)."""
import re

import numpy as np
import pytest

import spi

VDD = 1.2
TS = 1e-9                                       # SCLK period


def sources(lines):
    """{node: (times, values)} from the PWL source lines."""
    out = {}
    for line in lines:
        m = re.fullmatch(r"v\w+ (\w+) 0 pwl\((.*)\)", line)
        assert m, line
        xs = np.array(m.group(2).split(), float)
        out[m.group(1)] = (xs[0::2], xs[1::2])
    return out


def sample(src, dt=TS / 40, t_end=None):
    t_end = t_end or max(ts[-1] for ts, _ in src.values()) + 2 * TS
    t = np.arange(0.0, t_end, dt)
    return t, {node: np.interp(t, ts, vs) for node, (ts, vs) in src.items()}


def words_24(src):
    """Each frame's 24 bits as MOSI holds them at the middle of each SCLK rise, MSB first."""
    ts, vs = src["sclk"]
    rises = [(a + b) / 2 for a, b, va, vb in zip(ts, ts[1:], vs, vs[1:]) if va < VDD / 2 <= vb]
    ct, cv = src["csn"]
    falls = [a for a, b, va, vb in zip(ct, ct[1:], cv, cv[1:]) if va > VDD / 2 >= vb]
    mosi = np.interp(rises, *src["mosi"]) > VDD / 2
    frames = np.searchsorted(falls, rises) - 1
    return [sum(int(b) << (23 - i) for i, b in enumerate(mosi[frames == f])) for f in range(len(falls))], rises


def test_frame_bits():
    assert spi.frame(0x12, 0x3456) == 0x923456
    assert spi.frame(0x12, 0x3456, write=False) == 0x123456
    for addr, data in ((128, 0), (0, 1 << 16), (-1, 0)):
        with pytest.raises(ValueError):
            spi.frame(addr, data)


def test_one_write_timing_and_word():
    lines, t_end = spi.spi_pwl([(0x03, 0xA5C3)], 10e-9, TS, VDD)
    src = sources(lines)
    assert t_end == pytest.approx(10e-9 + 24 * TS + TS / 2 + 2 * TS)
    words, rises = words_24(src)
    assert words == [spi.frame(0x03, 0xA5C3)]
    assert rises[0] == pytest.approx(10e-9 + TS / 2 + TS / 40)   # half a period after CSN falls, mid-ramp
    # idle levels: SCLK low, CSN high, before and after
    for node, idle in (("sclk", 0.0), ("csn", VDD), ("mosi", 0.0)):
        assert src[node][1][0] == idle and src[node][1][-1] == idle


def test_mode0_mosi_moves_only_while_sclk_is_low():
    lines, _ = spi.spi_pwl([(0x15, 0x5A5A), (0x16, 0xFFFF), (0x02, None)], 10e-9, TS, VDD)
    src = sources(lines)
    mt, mv = src["mosi"]
    st, sv = src["sclk"]
    moves = [(a, b) for a, b, va, vb in zip(mt, mt[1:], mv, mv[1:]) if va != vb]
    assert len(moves) > 10
    _, rises = words_24(src)
    for a, b in moves:
        inside = (st > a) & (st < b)
        assert np.interp(a, st, sv) == 0.0 and np.interp(b, st, sv) == 0.0 and not np.any(sv[inside])
        # a quarter period of set-up and hold about every rise
        assert all(b <= r - TS / 4 or a >= r + TS / 4 for r in rises)
    # SCLK runs only while CSN is low
    t, w = sample(src)
    assert np.all(w["csn"][w["sclk"] > 0] == 0.0)


def test_reads_and_a_later_frame():
    writes = [(0x10, 0x8020), ("at", 200e-9), (0x01, None), (0x20, None)]
    lines, t_end = spi.spi_pwl(writes, 10e-9, TS, VDD)
    src = sources(lines)
    words, _ = words_24(src)
    assert words == [0x908020, 0x010000, 0x200000]
    ct, cv = src["csn"]
    falls = [a for a, va, vb in zip(ct, cv, cv[1:]) if va > VDD / 2 >= vb]
    assert falls[1] == pytest.approx(200e-9)
    assert t_end == pytest.approx(200e-9 + 2 * (24 * TS + TS / 2 + 2 * TS))
    for ts, _ in src.values():
        assert np.all(np.diff(ts) > 0)          # ngspice takes PWL times rising only


@pytest.mark.parametrize("kw", [dict(gap=0), dict(tr=TS / 2)])
def test_overlapping_edges_fail(kw):
    # CSN's rise runs into the next frame's fall, or a bit's edge into SCLK's: PWL times would go back
    with pytest.raises(ValueError):
        spi.spi_pwl([(0x10, 0x5555), (0x11, 0xAAAA)], 10e-9, TS, VDD, **kw)


def test_at_before_the_last_frame_ends_fails():
    with pytest.raises(ValueError):
        spi.spi_pwl([(0x10, 1), ("at", 20e-9)], 10e-9, TS, VDD)


def test_miso_roundtrip_through_the_pwl():
    # MISO wired to MOSI: the decoder reads back the data half of each frame, in order
    writes = [(0x10, 0x8020), (0x11, 0x0019), (0x03, 0x1234), (0x01, None)]
    lines, t_end = spi.spi_pwl(writes, 10e-9, TS, VDD)
    t, w = sample(sources(lines))
    assert spi.miso_words(t, w["sclk"], w["csn"], w["mosi"], VDD / 2) == [0x8020, 0x0019, 0x1234, 0x0000]


def slave(frames, dt=TS / 20, cut=None):
    """Waveforms of frames read from a slave: MISO holds each bit only around SCLK's rise and the opposite level
    elsewhere (a decoder that samples at the fall reads the complement). frames: 24-bit words; cut: SCLK rises of
    the last frame."""
    n = int((len(frames) * 27 + 4) * TS / dt)
    t = np.arange(n) * dt
    sclk, csn, miso = np.zeros(n), np.full(n, VDD), np.zeros(n)
    t0 = 2 * TS
    for f, word in enumerate(frames):
        bits = 24 if cut is None or f < len(frames) - 1 else cut
        start = t0 + f * 27 * TS
        csn[(t >= start) & (t < start + (bits + 0.5) * TS)] = 0.0
        for i in range(bits):
            rise = start + (i + 0.5) * TS
            b = (word >> (23 - i)) & 1
            sclk[(t >= rise) & (t < rise + TS / 2)] = VDD
            span = (t >= start + i * TS) & (t < start + (i + 1) * TS)
            near = np.abs(t - rise) < TS / 4
            miso[span] = VDD * (1 - b)
            miso[span & near] = VDD * b
    return t, sclk, csn, miso


def test_miso_words_known_data_msb_first():
    t, sclk, csn, miso = slave([0xFF1234, 0x00BEEF, 0xA50001])
    assert spi.miso_words(t, sclk, csn, miso, VDD / 2) == [0x1234, 0xBEEF, 0x0001]


@pytest.mark.parametrize("cut", [20, 23])
def test_miso_cut_frame_fails(cut):
    t, sclk, csn, miso = slave([0x001234, 0x005678], cut=cut)
    with pytest.raises(ValueError):
        spi.miso_words(t, sclk, csn, miso, VDD / 2)


def test_miso_record_ending_inside_a_frame_fails():
    t, sclk, csn, miso = slave([0x001234, 0x005678])
    end = np.searchsorted(t, 2 * TS + 27 * TS + 12 * TS)
    with pytest.raises(ValueError):
        spi.miso_words(t[:end], sclk[:end], csn[:end], miso[:end], VDD / 2)


def test_miso_record_starting_inside_a_frame_fails():
    t, sclk, csn, miso = slave([0x001234, 0x005678])
    start = np.searchsorted(t, 2 * TS + 10 * TS)
    with pytest.raises(ValueError):
        spi.miso_words(t[start:], sclk[start:], csn[start:], miso[start:], VDD / 2)


def test_counts():
    assert spi.counts(3.2e9) == 2048
    assert spi.counts(3.2e9, m=32) == 1024
    assert spi.counts(3.2e9, fref=50e6) == 4096
    assert spi.counts(3.2e9 + 0.6 * 100e6 / 64) == 2049        # to the nearest edge


def test_setpoint_regs():
    regs = spi.setpoint_regs(1, 32, 25, 3.2e9, 3.1e9, 3.3e9)
    # C_mid: 64 reference periods at 3.2 GHz; dC = C(fine 192) - C(fine 64) = 2112 - 1984
    assert regs == [(0x14, 0x8000 | 32), (0x15, 25), (0x16, 2048), (0x17, 128)]
    assert spi.setpoint_regs(3, 18, 0, 1.8e9, 1.75e9, 1.85e9)[0] == (0x1C, 0x8000 | 18)


@pytest.mark.parametrize("args", [
    (0, 32, 25, 3.2e9, 3.3e9, 3.1e9),           # fine 64 and 192 swapped: dC negative
    (0, 32, 25, 3.2e9, 3.2e9, 3.2e9),           # no fine gain
    (0, 33, 25, 3.2e9, 3.1e9, 3.3e9),           # N out of range
    (0, 32, 32, 3.2e9, 3.1e9, 3.3e9),           # band out of range
    (4, 32, 25, 3.2e9, 3.1e9, 3.3e9),           # set point out of range
    (0, 32, 25, 13.2e9, 3.1e9, 3.3e9),          # C_mid past 13 bits
])
def test_setpoint_regs_refuses(args):
    with pytest.raises(ValueError):
        spi.setpoint_regs(*args)
