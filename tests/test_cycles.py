"""Known answers for meas/cycles.py: the loop bench's count, sign, charge-window, latency and settled measures."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import cycles  # noqa: E402

T = 5e-9


def test_count_and_errors_one_edge_each():
    t_ref = 40e-9 + T * np.arange(10)
    offs = np.array([-20, -14, -9, 3, 7, -2, -25, 11, 0, -1]) * 1e-12
    t_fb = t_ref + offs
    assert cycles.count_per_cycle(t_ref, t_fb, 10, T).tolist() == [1] * 10
    assert np.allclose(cycles.paired_errors(t_ref, t_fb, 10, T), offs, atol=1e-18)


def test_count_extra_and_missing_edges():
    t_ref = 40e-9 + T * np.arange(10)
    t_fb = np.concatenate((t_ref[:4] + 1e-12, [t_ref[4] + 2.4e-9, t_ref[4] - 1e-12], t_ref[6:] - 3e-12))
    # cycle 4 has two edges (the one 2.4 ns late still lies inside its half period), cycle 5 none
    n = cycles.count_per_cycle(t_ref, np.sort(t_fb), 10, T)
    assert n.tolist() == [1, 1, 1, 1, 2, 0, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        cycles.paired_errors(t_ref, np.sort(t_fb), 10, T)
    with pytest.raises(ValueError):
        cycles.count_per_cycle(t_ref[:5], t_fb, 10, T)


def test_window_means_remove_a_whole_ripple():
    t = np.linspace(0, 20e-9, 200001)
    f = 12.8e9
    v = 0.6 + 1e-3 * (t > 10e-9) + 4e-3 * np.sin(2 * np.pi * f * t + 0.3)
    m = cycles.window_means(t, v, [2e-9, 12e-9], 40 / f)
    assert m[0] == pytest.approx(0.600, abs=2e-6)
    assert m[1] == pytest.approx(0.601, abs=2e-6)
    with pytest.raises(ValueError):
        cycles.window_means(t, v, [19e-9], 40 / f)


def test_sign_check_judges_only_large_departures():
    dep = np.array([-20, -12, -6, -2.5, 1.0, 4.0]) * 1e-12
    dv = np.array([-3, -2, -1, +0.5, -0.2, +0.7]) * 1e-3
    ok, judged, wrong = cycles.sign_check(dep, dv, 3e-12)
    assert ok and judged.tolist() == [0, 1, 2, 5] and wrong.size == 0
    # the pump swapped: every judged cycle wrong
    ok, judged, wrong = cycles.sign_check(dep, -dv, 3e-12)
    assert not ok and wrong.tolist() == [0, 1, 2, 5]
    # one wrong cycle among right ones (unequal values, both orders of sign)
    dv2 = dv.copy()
    dv2[5] = -0.7e-3
    ok, _, wrong = cycles.sign_check(dep, dv2, 3e-12)
    assert not ok and wrong.tolist() == [5]
    with pytest.raises(ValueError):
        cycles.sign_check(np.array([1e-12, -2e-12]), np.array([1.0, 1.0]), 3e-12)


def test_trace_latency_through_a_chain():
    # a source at 6.4 GHz, a /2 stage 40 ps late on rising edges, a /2 stage 70 ps late, an output 100 ps late
    src = np.arange(0, 30e-9, 1 / 6.4e9)
    s1 = src[::2] + 40e-12
    s2 = s1[::2] + 70e-12
    out = s2[3:10:4] + 100e-12
    lat = cycles.trace_latency(out, [(s2, 150e-12), (s1, 150e-12), (src, 100e-12)])
    assert np.allclose(lat, 210e-12, atol=1e-16)
    with pytest.raises(ValueError):
        cycles.trace_latency(out, [(s2, 50e-12)])


def test_settled_and_settle_cycle():
    k = np.arange(80)
    err = -18e-12 + 200e-12 * np.exp(-k / 8.0) * np.cos(0.3 * k) + 1.5e-12 * (-1) ** k
    ok, mean = cycles.settled(err)
    assert ok and mean == pytest.approx(-18e-12, abs=0.5e-12)
    assert not cycles.settled(err[:40])[0]
    c = cycles.settle_cycle(err, -18e-12, 5e-12)
    assert c is not None and 20 < c < 60
    assert np.all(np.abs(err[c:] + 18e-12) <= 5e-12) and abs(err[c - 1] + 18e-12) > 5e-12
    assert cycles.settle_cycle(err[:10], -18e-12, 5e-12) is None
    with pytest.raises(ValueError):
        cycles.settled(err[:10])


def test_settled_window():
    """A wander that repeats within the window is settled over window means, and not over two-cycle means."""
    pattern = np.array([-13.0, 1.0, 1.0, 3.0]) * 1e-12            # period four, mean -2 ps, 16 ps peak to peak
    err = np.concatenate([np.linspace(400e-12, 0, 40), np.tile(pattern, 12)])
    ok2, _ = cycles.settled(err, 48, 5e-12, 2)
    ok4, mean = cycles.settled(err, 48, 5e-12, 4)
    assert not ok2 and ok4
    assert mean == pytest.approx(-2e-12)
    with pytest.raises(ValueError):
        cycles.settled(err, 8, 5e-12, 16)
