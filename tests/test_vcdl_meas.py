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
    T = 5e-9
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
