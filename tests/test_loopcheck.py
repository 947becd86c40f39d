"""The loop bench's measurements: DCO phase, window means, count errors, correction (benches/lib/loopcheck.py)."""
import numpy as np
import pytest

import loopcheck

N = 32


# ---- cycles_at -------------------------------------------------------------------------------------------------

def test_cycles_at_unequal_periods():
    edges = np.array([0.0, 1.0, 3.0, 4.0, 4.5]) * 1e-9          # periods 1, 2, 1 and 0.5 ns
    ts = np.array([0.0, 0.5, 2.0, 3.5, 4.25, 4.5]) * 1e-9
    assert loopcheck.cycles_at(edges, ts) == pytest.approx([0.0, 0.5, 1.5, 2.5, 3.5, 4.0], abs=1e-12)


@pytest.mark.parametrize("ts", [[-0.1e-9], [4.6e-9], [np.nan], []])
def test_cycles_at_time_outside_or_garbled(ts):
    with pytest.raises(ValueError):
        loopcheck.cycles_at([0.0, 1e-9, 3e-9, 4e-9, 4.5e-9], ts)


@pytest.mark.parametrize("edges", [[1e-9], [0.0, 2e-9, 1e-9, 3e-9], [0.0, 1e-9, np.nan, 3e-9]])
def test_cycles_at_garbled_edges(edges):
    with pytest.raises(ValueError):
        loopcheck.cycles_at(edges, [0.5e-9])


# ---- window_means ----------------------------------------------------------------------------------------------

def test_window_means_hold_each_sample():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    x = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    # held: [0.5, 2.5] is 0.5*0 + 1*10 + 0.5*20 over 2; [2.5, 4] is 0.5*20 + 1*30 over 1.5 (linear would give 15, 32.5)
    assert loopcheck.window_means(t, x, [0.5, 2.5, 4.0]) == pytest.approx([10.0, 40.0 / 1.5])
    assert loopcheck.window_means(t, x, [1.2, 1.8]) == pytest.approx([10.0])
    assert loopcheck.window_means(t, x, [1.0, 3.0]) == pytest.approx([15.0])


@pytest.mark.parametrize("bounds", [[-0.5, 2.0], [1.0, 4.5], [2.0, 1.0], [2.0]])
def test_window_means_bad_windows(bounds):
    t = np.arange(5.0)
    with pytest.raises(ValueError):
        loopcheck.window_means(t, t * 10, bounds)


def test_window_means_garbled_record():
    t = np.arange(5.0)
    with pytest.raises(ValueError):
        loopcheck.window_means(t, np.arange(4.0), [0.5, 2.5])
    with pytest.raises(ValueError):
        loopcheck.window_means(np.array([0.0, 1.0, 3.0, 2.0, 4.0]), t, [0.5, 2.5])


# ---- count_errors ----------------------------------------------------------------------------------------------

# cycles a reference period in sixths over N: the phase error (sixths) moves by 6*(N - cycles) an edge
MOVES = np.array([0, 3, -3, 2, 0, -1, 1, 3, -2, 0, 0, 1, -1, 2, -2, 0])


def record(moves=MOVES, start=0.37, phe0=1):
    """cycles[k] at reference edge k, and phe[k] as the logic computes it from edge k."""
    cycles = start + np.cumsum(N + moves / 6.0)
    phe = phe0 + np.cumsum(-moves)
    return cycles, phe


def test_count_errors_clean_record():
    cycles, phe = record()
    errors, dev = loopcheck.count_errors(cycles, phe, np.ones(len(cycles), bool), N)
    assert errors == 0
    assert len(dev) == len(cycles) - 1
    assert max(dev) == pytest.approx(0.0, abs=1e-6)


def test_count_errors_off_frequency_with_quantisation():
    # the ring 0.4 cycle a period fast: the phase error walks -2.4 sixths a period, read rounded to whole sixths
    cycles = 0.2 + np.arange(40) * (N + 0.4)
    phe = np.round(6 * (N * np.arange(40) - cycles))
    errors, dev = loopcheck.count_errors(cycles, phe, np.ones(40, bool), N)
    assert errors == 0
    assert max(dev) <= 1.0                       # with the sign or the factor 6 wrong, 4.8 or 2.4
    cycles_slow = 0.2 + np.arange(40) * (N - 0.4)
    phe_slow = np.round(6 * (N * np.arange(40) - cycles_slow))
    assert loopcheck.count_errors(cycles_slow, phe_slow, np.ones(40, bool), N)[0] == 0


@pytest.mark.parametrize("jump, errors", [(6, 1), (-6, 1), (3, 1), (-3, 1), (2, 0), (-2, 0)])
def test_count_errors_threshold_both_signs(jump, errors):
    # half-cycle moves from a quarter cycle: exact in binary, so a deviation of 3 is 3 and not 2.9999999
    cycles, phe = record(np.array([0, 3, -3, 0, 3, 3, -3, 0, -3, 3, 0, -3, 3, 0, 0, -3]), start=0.25)
    phe = phe.copy()
    phe[7:] += jump                              # the count read at edge 7 off by jump sixths
    got, dev = loopcheck.count_errors(cycles, phe, np.ones(len(cycles), bool), N)
    assert got == errors
    assert dev[6] == pytest.approx(abs(jump))


def test_count_errors_pairs_edge_k_with_phase_at_edge_k():
    # phe[k] paired with cycles[k + 1] (the next edge's phase): every unequal move is a deviation
    cycles, phe = record()
    assert loopcheck.count_errors(cycles[1:], phe[:-1], np.ones(len(cycles) - 1, bool), N)[0] > 0


def test_count_errors_only_closed_pairs():
    cycles, phe = record()
    phe = phe.copy()
    phe[5:] += 6                                 # a jump while the loop is open (edge 5) is not judged
    closed = np.ones(len(cycles), bool)
    closed[3:6] = False
    errors, dev = loopcheck.count_errors(cycles, phe, closed, N)
    assert errors == 0
    assert len(dev) == len(cycles) - 1 - 4       # the pairs (2,3), (3,4), (4,5) and (5,6) are not judged
    closed[4:6] = True
    assert loopcheck.count_errors(cycles, phe, closed, N)[0] == 1


def test_count_errors_missing_or_garbled():
    cycles, phe = record()
    ones = np.ones(len(cycles), bool)
    with pytest.raises(ValueError):
        loopcheck.count_errors([], [], [], N)
    with pytest.raises(ValueError):
        loopcheck.count_errors(cycles, phe, np.array([True, False] * (len(cycles) // 2)), N)
    with pytest.raises(ValueError):
        loopcheck.count_errors(cycles, phe[:-1], ones, N)
    with pytest.raises(ValueError):
        loopcheck.count_errors(cycles, phe, ones[:-2], N)
    bad = cycles.copy()
    bad[4] = np.nan
    with pytest.raises(ValueError):
        loopcheck.count_errors(bad, phe, ones, N)


# ---- correction ------------------------------------------------------------------------------------------------

F0, C0, KDCO = 3.2e9, 128.0, 2.5e6
DC = np.array([1.0, 2.0, 3.0, 2.5, 1.0, -4.0, 0.5, 2.0, 1.5, 1.0])


def windows(dc, gain=1.0, k_step=6):
    """Windows before the step at F0, C0 (one more, far off, that the reference must not take), window k_step
    itself far off (not judged), then the ring at F0 + gain*KDCO*dc."""
    freq = np.full(k_step + 1 + len(dc), F0)
    code = np.full(len(freq), C0)
    freq[k_step - 5], code[k_step - 5] = F0 + 80e6, 20.0
    freq[k_step], code[k_step] = F0 + 50e6, 0.0
    code[k_step + 1:] = C0 + dc
    freq[k_step + 1:] = F0 + gain * KDCO * dc
    return freq, code


@pytest.mark.parametrize("gain", [1.0, 0.5, -1.0])
def test_correction_ratio_and_sign(gain):
    freq, code = windows(DC, gain)
    c = loopcheck.correction(freq, code, 6, KDCO)
    assert c["ratio"] == pytest.approx(gain, rel=1e-6)
    assert c["df_sum"] == pytest.approx(gain * KDCO * DC.sum(), rel=1e-6)
    assert c["dc_max"] == pytest.approx(4.0)


def test_correction_largest_code_change_either_order():
    for dc in (DC, DC[::-1], -DC, np.array([3.0, -2.0] + [1.0] * 8), np.array([-2.0, 3.0] + [1.0] * 8)):
        freq, code = windows(dc)
        assert loopcheck.correction(freq, code, 6, KDCO)["dc_max"] == pytest.approx(np.max(np.abs(dc)))


def test_correction_missing_windows():
    freq, code = windows(DC)
    with pytest.raises(ValueError):
        loopcheck.correction(freq, code, 3, KDCO)                  # fewer than four windows before the step
    with pytest.raises(ValueError):
        loopcheck.correction(freq[:-1], code[:-1], 6, KDCO)        # fewer than ten after
    freq, code = windows(np.zeros(10))
    with pytest.raises(ValueError):
        loopcheck.correction(freq, code, 6, KDCO)                  # the code never moved


# ---- step_response and agreement ---------------------------------------------------------------------------------

def test_step_response_known_step():
    # a DCO exactly at N cycles a reference period, then a reference edge 0.25 DCO cycle early that the loop takes
    # back by half each period: the response starts at +0.25 cycle and halves
    cyc = [N * k for k in range(4)] + [N * k - 0.25 * 0.5 ** (k - 4) for k in range(4, 8)]
    r = loopcheck.step_response(cyc, 4, N)
    assert r == pytest.approx([0.25, 0.125, 0.0625, 0.03125])
    # a DCO that runs fast shows a negative phase error: the sign follows the reference's count less the DCO's
    assert loopcheck.step_response([0.0, 32.0, 64.0, 96.5], 3, N) == pytest.approx([-0.5])


@pytest.mark.parametrize("before", [0, 4])
def test_step_response_no_edges(before):
    with pytest.raises(ValueError):
        loopcheck.step_response([0.0, 32.0, 64.0, 96.0], before, N)


def test_step_response_garbled():
    with pytest.raises(ValueError):
        loopcheck.step_response([0.0, 32.0, np.nan, 96.0], 2, N)


def test_agreement_share_of_first_peak_both_orders():
    a = [1.0, 0.5, 0.25, 0.0]
    b = [1.0, 0.3, 0.25, 0.1]
    assert loopcheck.agreement(a, b)["pct"] == pytest.approx(20.0)
    # the peak is the first response's (transistors'), so the share changes with the order
    assert loopcheck.agreement([2.0, 0.3, 0.25, 0.1], a)["pct"] == pytest.approx(50.0)
    assert loopcheck.agreement(a, [2.0, 0.3, 0.25, 0.1])["pct"] == pytest.approx(100.0)
    assert loopcheck.agreement([-1.0, -0.5], [-1.0, -0.2])["pct"] == pytest.approx(30.0)


@pytest.mark.parametrize("a,b", [([1.0, 0.5], [1.0]), ([], []), ([0.0, 0.0], [0.0, 0.1]), ([1.0, np.nan], [1.0, 0.0])])
def test_agreement_garbled(a, b):
    with pytest.raises(ValueError):
        loopcheck.agreement(a, b)
