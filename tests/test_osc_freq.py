"""The osc bench's frequency reading on signals with known answers (a window of a sine, and a divided square), and
the control voltages it runs per band."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import osc  # noqa: E402
import spicerun as sr  # noqa: E402


def _sine(f, t_end=25e-9, steps_per_cycle=60, phase=0.3):
    t = np.arange(0, t_end, 1 / (f * steps_per_cycle))
    return t, 0.5 * np.sin(2 * np.pi * f * t + phase)


def test_window_frequency():
    # 6.4 GHz before the window, 6.5 GHz inside it: only the window counts
    t, v = _sine(6.5e9)
    early = t < osc.T_SETTLE - 1e-9
    v = np.where(early, 0.5 * np.sin(2 * np.pi * 6.4e9 * t), v)
    f, tc = osc._freq(t, v, osc.T_SETTLE, osc.T_SETTLE + osc.T_READ, "test")
    assert f == pytest.approx(6.5e9, rel=1e-4)
    assert tc[0] >= osc.T_SETTLE and tc[-1] <= osc.T_SETTLE + osc.T_READ


def test_divider_ratio_known():
    t, v = _sine(6.0e9)
    d = np.sin(2 * np.pi * 3.0e9 * t + 0.1)
    lo, hi = osc.T_SETTLE, osc.T_SETTLE + osc.T_READ
    f, _ = osc._freq(t, v, lo, hi, "tank")
    f_div, _ = osc._freq(t, np.sign(d), lo, hi, "divider")
    assert f / f_div == pytest.approx(2.0, rel=1e-3)


def test_too_few_crossings_raises():
    t, v = _sine(0.2e9)
    with pytest.raises(sr.BenchError):
        osc._freq(t, v, osc.T_SETTLE, osc.T_SETTLE + osc.T_READ, "slow")


def test_steps_per_band():
    # every band at the window's ends; the middle band at 0.60 V at every corner (power, pushing); the plot's bands
    # at 0.60 V only where the plot is drawn; the wide ends on bands 15 and 0; in rising order
    for band in osc.BANDS:
        for plot in (False, True):
            s = osc._steps(band, plot)
            assert osc.WINDOW[0] in s and osc.WINDOW[1] in s
            assert list(s) == sorted(s)
            mid = band == osc.PUSH_BAND or (plot and band in osc.PLOT_MID_BANDS)
            assert (0.60 in s) == mid
    assert osc._steps(15, False)[0] == osc.WIDE[0] and osc._steps(0, False)[-1] == osc.WIDE[1]
    assert len(osc._steps(3, False)) == 2 and len(osc._steps(0, True)) == 4

