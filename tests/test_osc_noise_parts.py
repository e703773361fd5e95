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


def _linear_run(dvdd=0.0, dnb_dc=0.0, dvg_dc=0.0, di=0.0, shift_nb=0.0, shift_vg=0.0):
    """A made-up run of a plant linear in vdd_vco, nbias and the gates' mean: -600 MHz/V, -2.3 GHz/V, -230 MHz/V;
    each filtered node read at its DC change plus an unsettled start-up shift."""
    nb, vg = 0.48 + dnb_dc + shift_nb, 0.97 + dvg_dc + shift_vg
    f = 6.4e9 - 600e6 * dvdd - 2.3e9 * (nb - 0.48) - 230e6 * (vg - 0.97)
    return {"f": f, "i": 200e-6 + di, "nb": nb, "vg": vg, "nb0": 0.48 + dnb_dc}


def test_moved_sensitivities():
    """The shifts that each moved run leaves unsettled (the vdd_vco run's gates +1.2 mV, the ib_vco run's gates
    -0.4 mV, the vvar run's nbias +0.01 mV) do not reach the sensitivities; the ib_vco run's pin moves by 2 mV DC for
    5 uA, of which the bias cell gives back 1 uA."""
    base = _linear_run()
    moved = {"vdd_vco": _linear_run(dvdd=0.010, shift_nb=0.16e-3, shift_vg=1.2e-3),
             "ib_vco": _linear_run(dnb_dc=2e-3, di=-1e-6, shift_vg=-0.4e-3),
             "vvar": _linear_run(dvg_dc=0.010, shift_nb=0.01e-3)}
    k = osc_noise.moved_sensitivities(base, moved)
    assert k["vdd_vco"] == pytest.approx(-600e6, rel=1e-6)
    assert k["nbias"] == pytest.approx(-2.3e9, rel=1e-6)
    assert k["vvar"] == pytest.approx(-230e6, rel=1e-6)
    assert k["ib_vco"] == pytest.approx(-2.3e9 * 2e-3 / 4e-6, rel=1e-6)
    # read plainly, the vdd_vco run would give -600 - 2300 x 0.016 - 230 x 0.12 = -664.4 MHz/V
    assert k["vdd_vco_raw"] == pytest.approx(-664.4e6, rel=1e-6)


def test_moved_sensitivities_raise_when_nothing_moved():
    base = _linear_run()
    moved = {name: dict(base, f=6.401e9) for name in ("vdd_vco", "ib_vco", "vvar")}
    with pytest.raises(ValueError):
        osc_noise.moved_sensitivities(base, moved)


def test_read_window_ends_before_the_first_kick():
    kicks, read, tstop = osc_noise._tran_times()
    first = kicks[0] - osc_noise.KICK_W / 2
    assert read[1] < first and read[1] - read[0] == pytest.approx(osc_noise.STEP_WINDOW)
    assert read[0] > 9e-9 and tstop > kicks[-1]
