"""Known-answer tests asked for by design review L8: each one fails under a mutation of the measurement that the
first loop's tests let pass (band overlap with min and max swapped, unsorted or over the upper band's span; pulse
widths with rise and fall swapped; the zero-charge interpolation; the window edges; the deck runner's reading of a
failed measure). Garbled or missing input must raise."""
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import wave  # noqa: E402
import spicerun as sr  # noqa: E402

CASES = tomllib.loads((ROOT / "tests/cases/wave.toml").read_text())


def duty_wave(t, f, duty, delay=0.3e-9, edge=10e-12):
    """0..1 pulse train: rises at delay + k/f, high for duty/f, linear edges of `edge`."""
    ph = np.mod(t - delay, 1 / f)
    return np.clip(ph / edge, 0, 1) - np.clip((ph - duty / f) / edge, 0, 1)


@pytest.mark.parametrize("case", CASES["pulse"], ids=lambda c: c["about"])
def test_pulse_widths_off_half_duty(case):
    f = case["f_hz"]
    t = np.linspace(0, 6 / f, 60001)
    w = wave.pulse_widths(t, duty_wave(t, f, case["duty"]), 0.5)
    assert w.size >= 4
    assert np.allclose(w, case["expect_s"], atol=2e-12)


def test_band_overlap_mutations_differ():
    """The case with unequal spans gives a different answer for each mutation: the test above pins the right one."""
    fmin, fmax = np.array([6.39e9, 6.30e9]), np.array([6.45e9, 6.42e9])
    right = wave.band_overlap(fmin, fmax)
    upper_span = (6.42e9 - 6.39e9) / (6.45e9 - 6.39e9) * 100
    unsorted = (fmax[0] - fmin[1]) / (fmax[0] - fmin[0]) * 100
    assert right == pytest.approx(25.0)
    assert abs(upper_span - right) > 1 and abs(unsorted - right) > 1


def test_band_overlap_bad_input():
    with pytest.raises(ValueError):
        wave.band_overlap([6.3e9, 6.4e9], [6.2e9, 6.5e9])     # a band with fmax below fmin (min and max swapped)
    with pytest.raises(ValueError):
        wave.band_overlap([6.3e9, 6.4e9], [6.4e9])             # unequal lengths
    with pytest.raises(ValueError):
        wave.band_overlap(["a", "b"], ["c", "d"])             # garbled


def test_edge_offsets_both_signs_unequal():
    ref = np.arange(10) * 5e-9 + 1e-9
    fb = ref + np.array([37, -12, 5, -120, 0, 80, -3, 44, -60, 9]) * 1e-12
    assert np.allclose(wave.edge_offsets(fb, ref) * 1e12, [37, -12, 5, -120, 0, 80, -3, 44, -60, 9])
    with pytest.raises(ValueError):
        wave.edge_offsets([], ref)


def test_zero_charge_interpolation_both_sides():
    """Q(offset) with unequal slopes above and below zero offset (Iup 400 uA, Idn 350 uA): the zero lies on the
    side that Q(0)'s sign gives, interpolated on that side's slope."""
    offs = [-20e-12, 0.0, 20e-12]
    q0 = -400e-6 * 7e-12                                   # zero at +7 ps, on the 400 uA side
    spe, slope = wave.zero_charge_offset([q0 - 350e-6 * 20e-12, q0, q0 + 400e-6 * 20e-12], offs)
    assert spe == pytest.approx(7e-12, abs=1e-16)
    assert slope == pytest.approx(400e-6)
    q0 = 350e-6 * 4e-12                                    # zero at -4 ps, on the 350 uA side
    spe, slope = wave.zero_charge_offset([q0 - 350e-6 * 20e-12, q0, q0 + 400e-6 * 20e-12], offs)
    assert spe == pytest.approx(-4e-12, abs=1e-16)
    assert slope == pytest.approx(350e-6)
    with pytest.raises(ValueError):
        wave.zero_charge_offset([3e-15, 1e-15, 2e-15], offs)       # not rising: a wrong pump or detector


def test_window_edges():
    offs = np.array([30, 40, 50, 60, 70]) * 1e-12
    assert wave.window_edge(offs, [1, 1, 0, 0, 0]) == (40e-12, 50e-12)
    assert wave.window_edge(offs, [1, 1, 1, 1, 0]) == (60e-12, 70e-12)
    with pytest.raises(ValueError):
        wave.window_edge(offs, [1, 1, 1, 1, 1])          # no edge inside the ramp
    with pytest.raises(ValueError):
        wave.window_edge(offs, [0, 0, 0, 0, 0])          # edge before the ramp


def test_deck_runner_reads_measures():
    log = ("Error: measure  tx  when(WHEN) : out of interval\n meas tran tx when v(a)=2 failed!\n"
           "ty                  =  8.333343e-08\nbad = nan\nworse = 1.2.3\n")
    assert sr.meas(log, "ty") == pytest.approx(8.333343e-08)
    for key in ("tx", "missing", "bad", "worse"):
        with pytest.raises(sr.BenchError):
            sr.meas(log, key)


def test_emit_refuses_non_numbers(capsys):
    for bad in (None, float("nan"), float("inf")):
        with pytest.raises(sr.BenchError):
            sr.emit("x", bad)
    sr.emit("x", 1.25)
    assert capsys.readouterr().out.strip() == "x = 1.25"
