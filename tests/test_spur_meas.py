"""Known-answer tests of the reference spur's measurement (meas/spur.py): a sine of known amplitude on vctrl gives
the textbook narrowband-FM sideband (checked against the spectrum of the FM carrier itself), and a known timing
modulation of an edge train gives its phase sideband (checked against the spectrum of the edge train's square wave)."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from meas import spur  # noqa: E402

FREF = 200e6


def uneven_time(t_end, step, seed=1):
    """Time points with uneven steps (as a simulator's), 0.3-1.7 times step."""
    rng = np.random.default_rng(seed)
    dt = step * rng.uniform(0.3, 1.7, int(2 * t_end / step))
    t = np.concatenate([[0.0], np.cumsum(dt)])
    return t[t <= t_end]


def test_component_of_a_sine_on_uneven_steps():
    t = uneven_time(30e-9, 10e-12)
    a1, a2, ph = 123e-6, 40e-6, 0.7
    x = 0.6 + a1 * np.cos(2 * np.pi * FREF * t + ph) + a2 * np.cos(4 * np.pi * FREF * t)
    c = spur.component(t, x, FREF, 7.3e-9, 4)
    assert abs(c) == pytest.approx(a1, rel=2e-3)
    # the phase of cos, referred to t = 0
    assert np.angle(c) == pytest.approx(ph, abs=2e-3)
    assert spur.amplitude(t, x, 2 * FREF, 7.3e-9, 4) == pytest.approx(a2, rel=5e-3)


def test_component_ignores_a_drift_with_detrend():
    t = uneven_time(30e-9, 10e-12, seed=2)
    a1 = 50e-6
    drift = 0.3e-3 / 5e-9 * t          # 0.3 mV a reference period: 6 times the ripple's amplitude each period
    x = 0.6 + drift + a1 * np.sin(2 * np.pi * FREF * t)
    assert spur.amplitude(t, x, FREF, 5e-9, 2) == pytest.approx(a1, rel=5e-3)
    # without detrend the drift leaks into the component (the reason for it): aW / (pi k) = 95 uV here
    leak = spur.component(t, x, FREF, 5e-9, 2, detrend=False) - spur.component(t, x, FREF, 5e-9, 2)
    assert abs(leak) == pytest.approx(0.6e-3 / (2 * np.pi), rel=2e-2)


def test_component_refuses_a_window_outside_the_record():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        spur.component(t, np.sin(t), FREF, 1e-9, 2)
    with pytest.raises(ValueError):
        spur.component(t, np.sin(t), FREF, 1e-9, 1.5)


def test_fm_sideband_is_the_textbook_value():
    # Kvco 250 MHz/V, 200 uV at 200 MHz: beta = 2.5e-4, each sideband 20 log10(1.25e-4) = -78.06 dBc
    assert spur.fm_beta(250e6, 200e-6, FREF) == pytest.approx(2.5e-4)
    assert spur.fm_sideband_dbc(250e6, 200e-6, FREF) == pytest.approx(-78.062, abs=1e-3)


def test_fm_sideband_against_the_carrier_spectrum():
    """A sine of known amplitude on vctrl, its component read as the bench reads it, and the sideband of the FM
    carrier that sine makes (the carrier's phase the integral of Kvco times the control's ripple), read from the
    carrier's own spectrum. The carrier is scaled down (fc = 16 fm) so that the record stays small; the index beta
    is chosen as the bench's figures give it at the -40 dBc limit (0.02)."""
    fm, fc, kvco = FREF, 16 * FREF, 300e6
    a1 = 0.02 * fm / kvco                     # beta = 0.02, -40 dBc
    t = np.arange(0, 40 / fm, 1 / (fc * 64))
    vctrl = 0.6 + a1 * np.cos(2 * np.pi * fm * t)
    a_read = spur.amplitude(t, vctrl, fm, 10 / fm, 20)
    assert a_read == pytest.approx(a1, rel=1e-4)
    phase = 2 * np.pi * fc * t + 2 * np.pi * kvco * a1 / (2 * np.pi * fm) * np.sin(2 * np.pi * fm * t)
    carrier = np.cos(phase)
    w0, w1 = 10 / fm, 30 / fm
    sel = (t >= w0) & (t < w1)
    c0 = abs(np.mean(carrier[sel] * np.exp(-2j * np.pi * fc * t[sel])))
    c1 = abs(np.mean(carrier[sel] * np.exp(-2j * np.pi * (fc + fm) * t[sel])))
    measured = 20 * np.log10(c1 / c0)
    assert spur.fm_sideband_dbc(kvco, a_read, fm) == pytest.approx(measured, abs=0.01)
    assert measured == pytest.approx(-40.0, abs=0.01)


def test_edge_sideband_of_a_known_timing_modulation():
    """Edges of a 6.4 GHz train moved by T1 sin(2 pi fm t): the sideband 20 log10(pi fc T1), and the same from the
    spectrum of the square wave those edges make."""
    fc, fm, t1 = 6.4e9, 200e6, 0.2e-12
    per = int(fc / fm)
    k = np.arange(20 * per)
    edges = 1e-9 + k / fc + t1 * np.sin(2 * np.pi * fm * k / fc + 0.3)
    dbc, t1_read = spur.edge_sideband_dbc(edges, fc, fm)
    assert t1_read == pytest.approx(t1, rel=1e-3)
    expect = 20 * np.log10(np.pi * fc * t1)
    assert dbc == pytest.approx(expect, abs=0.01)
    # the square wave of those rising edges (0 to 1, each falling edge half a period after its rising edge, moved
    # alike), its fundamental and its upper sideband from its spectrum: the integral of exp(-j w t) over each high
    # part, exact, over the whole modulation periods from the first edge
    rise = edges
    fall = rise + 0.5 / fc

    def line(f):
        w = 2 * np.pi * f
        return abs(np.sum((np.exp(-1j * w * rise) - np.exp(-1j * w * fall)) / (1j * w)))

    # within 0.02 dB (the square wave's read was 0.010 dB below the small-index formula)
    assert 20 * np.log10(line(fc + fm) / line(fc)) == pytest.approx(expect, abs=0.02)


def test_edge_sideband_refuses_an_uneven_ratio_and_no_period():
    edges = np.arange(10) / 6.4e9
    with pytest.raises(ValueError):
        spur.edge_sideband_dbc(edges, 6.4e9, 3e9)
    with pytest.raises(ValueError):
        spur.edge_sideband_dbc(edges[:5], 6.4e9, 200e6)
    with pytest.raises(ValueError):
        spur.sideband_dbc(0.0)


def test_power_sum():
    assert spur.power_sum_dbc(-50.0, -50.0) == pytest.approx(-50.0 + 10 * np.log10(2))
    assert spur.power_sum_dbc(-40.0, -80.0) == pytest.approx(-40.0, abs=5e-4)
