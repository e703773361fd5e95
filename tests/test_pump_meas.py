"""Known-answer tests of the pump bench's measurements (meas/wave.py), on the signals in tests/cases/pump.toml."""
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import wave  # noqa: E402

CASES = tomllib.loads((ROOT / "tests/cases/pump.toml").read_text())
RNG = np.random.default_rng(20261222)


def pulses(t, f, duty, delay, edge=20e-12):
    """0..1 pulses of frequency f, high for duty/f, linear edges centred so that duty holds at the 0.5 level."""
    ph = np.mod(t - delay + edge / 2, 1 / f)
    return np.clip(ph / edge, 0, 1) - np.clip((ph - duty / f) / edge, 0, 1)


def uneven(t_end, n):
    steps = (1 + 0.6 * (RNG.random(n) - 0.5)) * t_end / n
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * t_end / t[-1]


@pytest.mark.parametrize("case", CASES["pulse"], ids=lambda c: c["about"])
def test_first_pulse(case):
    t = uneven(20e-9, 40000)
    v = pulses(t, case["f_hz"], case["duty"], case["delay_s"])
    width, rise = wave.first_pulse(t, v, 0.5, *case["window_s"])
    assert width == pytest.approx(case["expect_width_s"], abs=0.5e-12)
    assert rise == pytest.approx(case["expect_rise_s"], abs=0.5e-12)


def test_first_pulse_low_duty_is_not_its_complement():
    # a swap of rise and fall would return the low time (3.5 ns), not the high time
    t = np.linspace(0, 20e-9, 40001)
    v = pulses(t, 200e6, 0.3, 2e-9)
    width, _ = wave.first_pulse(t, v, 0.5, 1e-9, 12e-9)
    assert width == pytest.approx(1.5e-9, abs=1e-12)
    width, _ = wave.first_pulse(t, 1 - v, 0.5, 1e-9, 12e-9)
    assert width == pytest.approx(3.5e-9, abs=1e-12)


def test_first_pulse_bad_input():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        wave.first_pulse(t, np.zeros_like(t), 0.5, 0, 10e-9)          # no pulse
    v = pulses(t, 200e6, 0.3, 2e-9)
    v[500] = np.nan
    with pytest.raises(ValueError):
        wave.first_pulse(t, v, 0.5, 0, 10e-9)                         # garbled
    with pytest.raises(ValueError):
        wave.first_pulse(t, pulses(t, 200e6, 0.3, 2e-9), 0.5, 20e-9, 30e-9)   # window outside
    with pytest.raises(ValueError):
        wave.first_pulse([], [], 0.5, 0, 1e-9)                        # missing


@pytest.mark.parametrize("case", CASES["mismatch"], ids=lambda c: c["about"])
def test_mismatch(case):
    v, up, dn = case["v"], case["i_up"], case["i_dn"]
    assert wave.mismatch_pct(v, up, dn, 0.45, 0.75) == pytest.approx(case["expect_narrow_pct"], rel=1e-9)
    assert wave.mismatch_pct(v, up, dn, 0.35, 0.85) == pytest.approx(case["expect_wide_pct"], rel=1e-9)
    # both orders: up and down swapped give the same magnitude
    assert wave.mismatch_pct(v, dn, up, 0.45, 0.75) == pytest.approx(case["expect_narrow_pct"], rel=1e-9)
    assert wave.mismatch_pct(v, dn, up, 0.35, 0.85) == pytest.approx(case["expect_wide_pct"], rel=1e-9)
    # the points in reverse order give the same answer
    assert wave.mismatch_pct(v[::-1], up[::-1], dn[::-1], 0.45, 0.75) == pytest.approx(case["expect_narrow_pct"])


def test_mismatch_bad_input():
    v = [0.40, 0.50, 0.60, 0.70, 0.80]
    i = [100.0] * 5
    with pytest.raises(ValueError):
        wave.mismatch_pct(v, i, i, 0.35, 0.85)                 # the points do not reach the window's ends
    with pytest.raises(ValueError):
        wave.mismatch_pct(v, i, i[:4], 0.45, 0.75)             # unequal arrays
    with pytest.raises(ValueError):
        wave.mismatch_pct(v, i, [100.0, np.nan, 100.0, 100.0, 100.0], 0.45, 0.75)   # garbled
    with pytest.raises(ValueError):
        wave.mismatch_pct(v, i, [100.0, -100.0, 100.0, 100.0, 100.0], 0.45, 0.75)  # a current of the wrong sign
    with pytest.raises(ValueError):
        wave.mismatch_pct([], [], [], 0.45, 0.75)              # missing


@pytest.mark.parametrize("case", CASES["departure"], ids=lambda c: c["about"])
def test_max_departure(case):
    t = uneven(case["t_end_s"], 20000)
    t0, t1 = case["step_s"]
    v = (case["v_ref"] + case["ripple_v"] * np.sin(2 * np.pi * t / 1e-9)
         + np.where((t >= t0) & (t <= t1), case["step_v"], 0.0))
    got = wave.max_departure(t, v, case["v_ref"], 0.0, case["t_end_s"])
    assert got == pytest.approx(case["expect_all_v"], abs=0.05e-3)
    got = wave.max_departure(t, v, case["v_ref"], *case["window_before_step_s"])
    assert got == pytest.approx(case["expect_before_v"], abs=0.05e-3)
    # a dip below the reference counts as much as a rise above it
    got = wave.max_departure(t, 2 * case["v_ref"] - v, case["v_ref"], 0.0, case["t_end_s"])
    assert got == pytest.approx(case["expect_all_v"], abs=0.05e-3)


def test_max_departure_bad_input():
    t = np.linspace(0, 10e-9, 101)
    v = np.full_like(t, 0.6)
    with pytest.raises(ValueError):
        wave.max_departure(t, v, np.nan, 0, 10e-9)
    with pytest.raises(ValueError):
        wave.max_departure(t, v, 0.6, 0, 20e-9)
    v[3] = np.nan
    with pytest.raises(ValueError):
        wave.max_departure(t, v, 0.6, 0, 10e-9)


def charge_curve(case, offs):
    o = np.asarray(offs)
    return case["q0"] + np.where(o > 0, case["i_up"] * o, case["i_dn"] * o)


@pytest.mark.parametrize("case", CASES["zero_charge"], ids=lambda c: c["about"])
def test_zero_charge_offset(case):
    d = case["d_s"]
    offs = [-d, 0.0, d]
    got, slope = wave.zero_charge_offset(charge_curve(case, offs), offs)
    assert got == pytest.approx(case["expect_s"], abs=1e-15)
    assert slope == pytest.approx(case["expect_slope"], rel=1e-9)
    # the zero lies where the curve itself is zero
    assert abs(charge_curve(case, [got])[0]) < 1e-20


def test_zero_charge_offset_bad_input():
    with pytest.raises(ValueError):
        wave.zero_charge_offset([1e-15, -1e-15, 2e-15], [-20e-12, 0, 20e-12])    # not rising
    with pytest.raises(ValueError):
        wave.zero_charge_offset([-1e-15, 0, 1e-15], [20e-12, 0, -20e-12])        # offsets not ascending
    with pytest.raises(ValueError):
        wave.zero_charge_offset([-1e-15, 1e-15], [-20e-12, 20e-12])              # missing point
    with pytest.raises(ValueError):
        wave.zero_charge_offset([-1e-15, np.nan, 1e-15], [-20e-12, 0, 20e-12])   # garbled


def test_window_edge():
    offs = [30, 40, 50, 60, 70]
    assert wave.window_edge(offs, [1, 1, 1, 0, 0]) == (50, 60)
    assert wave.window_edge(offs, [1, 0, 1, 0, 0]) == (30, 40)     # the first fall counts
    for flags in ([1, 1, 1, 1, 1], [0, 1, 1, 1, 1], [1, 1, 2, 0, 0]):
        with pytest.raises(ValueError):
            wave.window_edge(offs, flags)
    with pytest.raises(ValueError):
        wave.window_edge([30, 50, 40, 60, 70], [1, 1, 1, 0, 0])     # offsets not ascending
