"""Known answer of benches/osc_noise.py phase_noise: the parts assembled from a made-up measurement whose spectra are
flat, with a sinusoidal impulse sensitivity, give 1/f^2 spectra of the levels worked out by hand."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import osc_noise  # noqa: E402

K = 32
A = 1e12           # rad/C
S0 = 1e-22         # A^2/Hz into each tank node, at every phase, uncorrelated between the nodes
SC = 4e-23         # A^2/Hz: the coil's current, purely differential (i_n = -i_p)
F_GRID = np.logspace(3, np.log10(2e10), 74)


def made_up():
    phis = np.arange(K) * 2 * np.pi / K
    flat = lambda level: np.full(F_GRID.size, level)  # noqa: E731
    return {"f0": 6.4e9, "h_p": -A * np.sin(phis), "h_n": -A * np.sin(phis + np.pi),
            "f_tank": F_GRID, "s_p": np.tile(flat(S0), (K, 1)), "s_n": np.tile(flat(S0), (K, 1)),
            "s_d": np.tile(flat(2 * S0), (K, 1)),
            "f_coil": F_GRID, "s_coil_d": flat(4 * SC), "s_coil_p": flat(SC), "s_coil_n": flat(SC),
            "f_bias": F_GRID, "s_ib": flat(4e-22), "s_nb": flat(1e-16), "s_vg": flat(1e-16),
            "k_ib": 1e12, "k_nbias": 1e9, "k_vvar": 1e8}


def test_parts():
    f = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
    f_out, parts = osc_noise.phase_noise(made_up(), f)
    w2 = (2 * np.pi * f) ** 2
    assert np.array_equal(f_out, f)
    assert set(parts) == {"tank devices", "coil", "ib_vco", "vvar"}
    # each node: mean(h^2) S0 = A^2 S0 / 2; two nodes
    assert parts["tank devices"] == pytest.approx(A ** 2 * S0 / w2, rel=1e-9)
    # the coil's differential current i_d = (i_p - i_n) / 2 has S_d / 4 = SC, through h_p - h_n = -2 A sin:
    # mean(4 A^2 sin^2) = 2 A^2; its common current is zero
    assert parts["coil"] == pytest.approx(2 * A ** 2 * SC / w2, rel=1e-9)
    # FM through the filtered nodes: the tail's gate (1e9 Hz/V)^2 1e-16 V^2/Hz = 100 Hz^2/Hz; the varactor gates
    # (1e8 Hz/V)^2 1e-16 V^2/Hz = 1 Hz^2/Hz (k_ib and s_ib, the pin's figures, are not used)
    assert parts["ib_vco"] == pytest.approx(100 / f ** 2, rel=1e-9)
    assert parts["vvar"] == pytest.approx(1 / f ** 2, rel=1e-9)


def test_offset_outside_spectrum_raises():
    with pytest.raises(osc_noise.sr.BenchError):
        osc_noise.phase_noise(made_up(), np.array([100.0]))


def test_moved_sensitivities():
    """Made-up readings: vdd_vco +10 mV moves f by -6.5 MHz; +5 uA into the pin, of which the bias cell gives back
    1 uA, moves nbias by +2 mV and f by -4.6 MHz; vvar +10 mV moves the gates' mean by +9.8 mV and f by -2.2 MHz."""
    base = {"f": 6.4e9, "i": 200e-6, "nb": 0.48, "vg": 0.97}
    moved = {"vdd_vco": dict(base, f=6.4e9 - 6.5e6),
             "ib_vco": dict(base, f=6.4e9 - 4.6e6, i=199e-6, nb=0.482),
             "vvar": dict(base, f=6.4e9 - 2.2e6, vg=0.9798)}
    k = osc_noise.moved_sensitivities(base, moved)
    assert k["vdd_vco"] == pytest.approx(-6.5e6 / 0.010, rel=1e-9)
    assert k["ib_vco"] == pytest.approx(-4.6e6 / 4e-6, rel=1e-9)
    assert k["nbias"] == pytest.approx(-4.6e6 / 0.002, rel=1e-6)
    assert k["vvar"] == pytest.approx(-2.2e6 / 0.0098, rel=1e-6)


def test_moved_sensitivities_raise_when_nothing_moved():
    base = {"f": 6.4e9, "i": 200e-6, "nb": 0.48, "vg": 0.97}
    moved = {name: dict(base, f=6.401e9) for name in ("vdd_vco", "ib_vco", "vvar")}
    with pytest.raises(ValueError):
        osc_noise.moved_sensitivities(base, moved)


def test_read_window_ends_before_the_first_kick():
    kicks, read, tstop = osc_noise._tran_times()
    first = kicks[0] - osc_noise.KICK_W / 2
    assert read[1] < first and read[1] - read[0] == pytest.approx(osc_noise.STEP_WINDOW)
    assert read[0] > 9e-9 and tstop > kicks[-1]
