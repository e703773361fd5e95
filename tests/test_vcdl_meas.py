"""Known-answer tests of the delay-line measurements, on the synthetic signals in tests/cases/vcdl_meas.toml."""
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import vcdl_meas as vm  # noqa: E402

CASES = tomllib.loads((ROOT / "tests/cases/vcdl_meas.toml").read_text())
RNG = np.random.default_rng(20261222)


def uneven(t_end, n):
    steps = np.full(n, t_end / n) * (1 + 0.6 * (RNG.random(n) - 0.5))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * t_end / t[-1]


def pulses(t, starts, width, edge=30e-12):
    v = np.zeros_like(t)
    for s in starts:
        v += np.clip((t - s) / edge, 0, 1) - np.clip((t - s - width) / edge, 0, 1)
    return v


def square(t, period, phase, edge=20e-12):
    ph = np.mod(t / period - phase, 1.0) * period
    return np.clip(ph / edge, 0, 1) - np.clip((ph - period / 2) / edge, 0, 1)


@pytest.mark.parametrize("case", CASES["delay"], ids=lambda c: c["about"])
def test_paired_delay(case):
    T, n = case["period_s"], case["pulses"]
    t = uneven((n + 2) * T, 2000 * (n + 2))
    starts = [T * (0.5 + k) for k in range(n)]
    vin = pulses(t, starts, case["duty"] * T)
    out_starts = [s + case["delay_s"] for s in starts]
    if case["powerup_edge"]:
        out_starts = [0.1 * T] + out_starts
        vout = pulses(t, out_starts, 0.2 * T)
    else:
        vout = pulses(t, out_starts, case["duty"] * T)
    got = vm.paired_delay(t, vin, vout, 0.5, case["index"])
    assert got == pytest.approx(case["delay_s"], abs=0.5e-12)


def test_paired_delay_missing_or_extra_edge():
    t = np.linspace(0, 20e-9, 20001)
    vin = pulses(t, [2e-9, 7e-9], 2.5e-9)
    with pytest.raises(ValueError):            # the second pulse was swallowed
        vm.paired_delay(t, vin, pulses(t, [5e-9], 2.5e-9), 0.5, 1)
    with pytest.raises(ValueError):            # an extra output edge
        vm.paired_delay(t, vin, pulses(t, [3e-9, 6e-9, 9e-9], 1e-9), 0.5, 1)
    with pytest.raises(ValueError):            # no input edge of that number
        vm.paired_delay(t, vin, pulses(t, [3e-9, 8e-9], 2e-9), 0.5, 2)
    with pytest.raises(ValueError):            # garbled: arrays of unequal length
        vm.paired_delay(t, vin[:-5], vin, 0.5, 0)


@pytest.mark.parametrize("case", CASES["kd"], ids=lambda c: c["about"])
def test_kd(case):
    assert vm.kd(case["d_low"], case["d_high"], case["dv"]) == pytest.approx(case["expect"], rel=1e-9)


def test_kd_bad_input():
    with pytest.raises(ValueError):
        vm.kd(2e-9, 2e-9, 0.0)
    with pytest.raises(ValueError):
        vm.kd(float("nan"), 2e-9, 0.025)
    with pytest.raises(ValueError):
        vm.kd(-1e-9, 2e-9, 0.025)


@pytest.mark.parametrize("case", CASES["flat"], ids=lambda c: c["about"])
def test_flatness(case):
    assert vm.flatness_pct(case["values"]) == pytest.approx(case["expect"], rel=1e-9)


def test_flatness_bad_input():
    for bad in ([1.0], [1.0, float("nan")], [-1.0, -2.0]):
        with pytest.raises(ValueError):
            vm.flatness_pct(bad)


@pytest.mark.parametrize("case", CASES["ring"], ids=lambda c: c["about"])
def test_ring_period(case):
    P, r = case["period_s"], case["ratio"]
    t = uneven(case["cycles"] * P, case["cycles"] * 500)
    ring = square(t, P, 0.0)
    pre = square(t, 2 * r * P, case["phase"])
    got = vm.ring_period(t, ring, pre, 0.5, r, case["t_start"])
    assert got == pytest.approx(P, rel=1e-4)


def test_ring_period_miscounting_prescaler_and_short_record():
    P = 3e-9
    t = np.linspace(0, 60 * P, 60 * 200 + 1)
    ring = square(t, P, 0.0)
    with pytest.raises(ValueError):            # divides by 14 instead of 16
        vm.ring_period(t, ring, square(t, 14 * P, 0.3), 0.5, 8, 0.0)
    with pytest.raises(ValueError):            # one prescaled edge only
        vm.ring_period(t, ring, square(t, 16 * P, 0.3), 0.5, 8, 50 * P)
    with pytest.raises(ValueError):            # the ring itself stopped
        vm.ring_period(t, np.zeros_like(t), square(t, 16 * P, 0.3), 0.5, 8, 0.0)


def stepped_line(case, unsettled_ratio=None, offset_before=0.0):
    """Input pulses, the reference copy's output (constant delay) and the stepped copy's (the case's share on edge
    k+1, then geometric settling); the step time is the stepped copy's edge k plus the case's trigger delay."""
    T, D, c, s = case["period_s"], case["delay_s"], case["change_s"], case["share"]
    r = case["ratio"] if unsettled_ratio is None else unsettled_ratio
    k, n = case["k"], case["k"] + case["settle"] + 3
    starts = np.array([T * (0.5 + j) for j in range(n)])
    t = uneven((n + 2) * T, 4000 * (n + 2))
    vin = pulses(t, starts, T / 2)
    v_ref = pulses(t, starts + D, T / 2)
    dd = np.zeros(n)
    for j in range(k + 1, n):
        dd[j] = c * (1 - (1 - s) * r ** (j - k - 1))
    dd[:k + 1] = offset_before
    v_step = pulses(t, starts + D + dd, T / 2)
    t_step = starts[k] + D + offset_before + 15e-12 + case.get("trigger_after_s", 0.0)   # 15 ps: mid-edge
    return t, vin, v_step, v_ref, t_step


@pytest.mark.parametrize("case", CASES["share"], ids=lambda c: c["about"])
def test_step_share(case):
    t, vin, v_step, v_ref, t_step = stepped_line(case)
    share, d_next, d_settled = vm.step_share(t, vin, v_step, v_ref, 0.5, t_step, case["settle"])
    s, r, c = case["share"], case["ratio"], case["change_s"]
    settled = c * (1 - (1 - s) * r ** (case["settle"] - 1))
    assert d_next == pytest.approx(s * c, abs=0.02e-12)
    assert d_settled == pytest.approx(settled, abs=0.02e-12)
    assert share == pytest.approx(s * c / settled, rel=2e-3)
    assert share == pytest.approx(s, abs=5e-3)


def test_step_share_refuses():
    case = CASES["share"][0]
    t, vin, v_step, v_ref, t_step = stepped_line(case)
    with pytest.raises(ValueError):            # the step is not at an output edge of the stepped copy
        vm.step_share(t, vin, v_step, v_ref, 0.5, t_step + 1e-9, case["settle"])
    with pytest.raises(ValueError):            # too few edges after the trigger's
        vm.step_share(t, vin, v_step, v_ref, 0.5, t_step, case["settle"] + 5)
    with pytest.raises(ValueError):            # settle of one edge cannot be checked
        vm.step_share(t, vin, v_step, v_ref, 0.5, t_step, 1)
    with pytest.raises(ValueError):            # a step that moved nothing
        vm.step_share(t, vin, v_ref, v_ref, 0.5, t_step, case["settle"])
    t, vin, v_step, v_ref, t_step = stepped_line(case, unsettled_ratio=0.8)
    with pytest.raises(ValueError):            # still settling on the last edge read
        vm.step_share(t, vin, v_step, v_ref, 0.5, t_step, case["settle"])
    t, vin, v_step, v_ref, t_step = stepped_line(case, offset_before=3e-12)
    with pytest.raises(ValueError):            # the copies disagree before the step
        vm.step_share(t, vin, v_step, v_ref, 0.5, t_step, case["settle"])


def test_step_share_scatter_within_tolerance():
    """A low code's 15 ps change whose last two edges differ by 0.3 ps (simulator scatter) is read, not refused."""
    case = dict(CASES["share"][1], change_s=-15e-12)
    t, vin, v_step, v_ref, t_step = stepped_line(case)
    T, D, k = case["period_s"], case["delay_s"], case["k"]
    starts = np.array([T * (0.5 + j) for j in range(k + case["settle"] + 3)])
    dd = np.array([0.0] * (k + 1) + [case["change_s"]] * (starts.size - k - 1))
    dd[k + case["settle"]] += 0.3e-12
    v_step = pulses(t, starts + D + dd, T / 2)
    share, _, settled = vm.step_share(t, vin, v_step, v_ref, 0.5, t_step, case["settle"])
    assert settled == pytest.approx(-14.7e-12, abs=0.02e-12)
    assert share == pytest.approx(15 / 14.7, rel=2e-3)
