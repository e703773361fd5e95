"""Known-answer tests of the bench measurements, on the synthetic signals in tests/cases/wave.toml."""
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import wave  # noqa: E402

CASES = tomllib.loads((ROOT / "tests/cases/wave.toml").read_text())
RNG = np.random.default_rng(20261221)


def uneven_time(t_end, n, jitter):
    steps = np.full(n, t_end / n) * (1 + jitter * (RNG.random(n) - 0.5) * 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * t_end / t[-1]


def square(t, f, delay=0.0, edge=20e-12):
    """0..1 square wave of frequency f with linear edges, rising at delay + k/f."""
    ph = np.mod(t - delay, 1 / f)
    half = 0.5 / f
    rise = np.clip(ph / edge, 0, 1)
    fall = np.clip((ph - half) / edge, 0, 1)
    return rise - fall


@pytest.mark.parametrize("case", CASES["frequency"], ids=lambda c: c["about"])
def test_frequency(case):
    f = case["f_hz"]
    n = case["cycles"] * case["samples_per_cycle"]
    t = uneven_time(case["cycles"] / f, n, case["jitter_steps"])
    if case.get("square"):
        v = case["offset"] + case["amplitude"] * (2 * square(t, f, delay=0.1 / f) - 1)
    else:
        v = case["offset"] + case["amplitude"] * np.sin(2 * np.pi * f * t + 0.3)
    got = wave.frequency(t, v, case["offset"])
    assert got == pytest.approx(f, rel=case["expect_rel"])


@pytest.mark.parametrize("case", CASES["offset"], ids=lambda c: c["about"])
def test_edge_offsets(case):
    f = case["f_hz"]
    t = np.linspace(0, case["cycles"] / f, case["cycles"] * 2000 + 1)
    ref = square(t, f, delay=1e-9)
    fb = square(t, f, delay=1e-9 + case["delay_s"])
    off = wave.edge_offsets(wave.crossings(t, fb, 0.5), wave.crossings(t, ref, 0.5))
    assert np.allclose(off, case["delay_s"], atol=0.1e-12)


@pytest.mark.parametrize("case", CASES["charge"], ids=lambda c: c["about"])
def test_charge_per_cycle(case):
    T = case["period_s"]
    t = np.linspace(0, case["cycles"] * T, case["cycles"] * 5000 + 1)
    ph = np.mod(t, T)
    i = case["icp"] * ((ph < case["up_s"]).astype(float) - (ph < case["dn_s"]).astype(float))
    q = wave.charge_per_cycle(t, i, 0.0, T, case["cycles"] - 1)
    assert q / case["icp"] * 1e12 == pytest.approx(case["expect_ps"], abs=0.2)


@pytest.mark.parametrize("case", CASES["overlap"], ids=lambda c: c["about"])
def test_band_overlap(case):
    assert wave.band_overlap(case["fmin"], case["fmax"]) == pytest.approx(case["expect_pct"], abs=1e-9)


def test_pulse_widths():
    t = np.linspace(0, 20e-9, 40001)
    v = square(t, 200e6, delay=1e-9, edge=1e-12)
    assert np.allclose(wave.pulse_widths(t, v, 0.5), 2.5e-9, atol=2e-12)


def test_undecided_is_an_error():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        wave.period(t, np.zeros_like(t), 0.5)
    with pytest.raises(ValueError):
        wave.band_overlap([6.2e9], [6.3e9])
    with pytest.raises(ValueError):
        wave.integrate(t, t, 0.5e-9, 2e-9)
