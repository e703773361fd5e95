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


def test_zero_between_bent_charge():
    """A charge that bends at its zero (0.42 mA above 7 ps, 0.38 mA below), sampled at scattered offsets: the pair
    that brackets it (1 and 9 ps) gives 6.846 ps (the chord across the bend: 1 + 8 x 2.28 / 3.12 ps), within
    0.16 ps of the zero; a least-squares line through all six points gives 6.0 ps."""
    offs = np.array([1e-12, -28e-12, 33e-12, 9e-12, -25e-12, 29e-12])
    e = 7e-12
    q = np.where(offs > e, 0.42e-3, 0.38e-3) * (offs - e)
    e0, slope = wave.zero_between(q, offs)
    assert abs(e0 - (1e-12 + 8e-12 * 2.28 / 3.12)) < 1e-16
    assert abs(slope - 3.12e-15 / 8e-12) < 1e-9
    s_all, i_all = np.polyfit(offs, q, 1)
    assert abs(-i_all / s_all - e) > 0.9e-12


def test_zero_between_refuses_undecided():
    offs = np.array([-30e-12, 0.0, 30e-12])
    with pytest.raises(ValueError):
        wave.zero_between(-offs, offs)                  # falls with the offset
    with pytest.raises(ValueError):
        wave.zero_between(offs + 1e-10, offs)           # never changes sign
    with pytest.raises(ValueError):
        wave.zero_between(offs, np.zeros(3))            # offsets that do not differ
    with pytest.raises(ValueError):
        wave.zero_between(np.array([-1.0, 1.0, -1.0]), offs)   # changes sign twice


def test_zero_fit_line_with_scatter():
    """The four charge cycles of the drawn block at ff, 0.45 V (hand run of issue 22): offsets 2.1, -36.7, 50.4 and
    0.6 ps, vctrl's change -0.212, -5.291, 6.754 and 0.073 mV. The two cycles near the zero disagree in sign (a
    scatter of about 0.3 mV a cycle), so the bracket is undecided; the least-squares line (numpy's polyfit on the
    same points: zero +1.71 ps, 0.1383 mV/ps) decides it."""
    offs = np.array([2.1e-12, -36.7e-12, 50.4e-12, 0.6e-12])
    dv = np.array([-0.212e-3, -5.291e-3, 6.754e-3, 0.073e-3])
    with pytest.raises(ValueError):
        wave.zero_between(dv, offs)
    e0, slope = wave.zero_fit(dv, offs)
    assert abs(e0 - 1.706e-12) < 0.01e-12
    assert abs(slope - 0.1383e-3 / 1e-12) < 0.0005e-3 / 1e-12


def test_zero_fit_exact_line():
    offs = np.array([-40e-12, 0.0, 40e-12, 5e-12])
    e0, slope = wave.zero_fit(2.0 * (offs + 7e-12), offs)
    assert abs(e0 + 7e-12) < 1e-18 and abs(slope - 2.0) < 1e-9


def test_zero_fit_refuses_undecided():
    offs = np.array([-30e-12, 0.0, 30e-12])
    with pytest.raises(ValueError):
        wave.zero_fit(-offs, offs)                      # falls with the offset
    with pytest.raises(ValueError):
        wave.zero_fit(offs + 1e-10, offs)               # its zero outside the offsets
    with pytest.raises(ValueError):
        wave.zero_fit(offs, np.array([0.0, 0.0, 1e-12]))  # offsets that do not differ
    with pytest.raises(ValueError):
        wave.zero_fit(offs[:2], offs[:2])               # two points
