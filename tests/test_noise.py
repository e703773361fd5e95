"""Known answers for the model's noise part (model/noise.py) and the noise-file reader (meas/noisefile.py)."""
import numpy as np
import pytest

from meas import noisefile
from model import loop, noise

TT = loop.Loop(icp=411.5e-6, c_lf=4.506e-12, kvco=249.6e6, kd=2.525e-9, fref=200e6, n=32, tau=3.559e-9,
               share=0.997)


def test_integrate_flat():
    f = noise.grid()
    assert noise.integrate(f, np.full(f.size, 3e-30)) == pytest.approx(3e-30 * (100e6 - 10e3), rel=1e-4)


def test_integrate_one_over_f_squared():
    f = noise.grid()
    k = 5e-20
    assert noise.integrate(f, k / f ** 2) == pytest.approx(k * (1 / 10e3 - 1 / 100e6), rel=1e-4)


def test_integrate_refuses_bad_input():
    f = noise.grid(10)
    with pytest.raises(ValueError):
        noise.integrate(f[::-1], np.ones(10))
    with pytest.raises(ValueError):
        noise.integrate(f, -np.ones(10))
    with pytest.raises(ValueError):
        noise.integrate(f, np.full(10, np.nan))


def test_edge_jitter_integrates_to_its_variance():
    # a white edge jitter sigma sampled at fref: flat 2 sigma^2 / fref over 0..fref/2 holds sigma^2
    f = noise.grid(2000, 1.0, 100e6)
    sigma = 0.3e-12
    assert noise.rms(f, noise.edge(f, sigma, 200e6)) == pytest.approx(sigma, rel=1e-4)


def test_reference_floor_level():
    # -150 dBc/Hz at 200 MHz over 10 kHz-100 MHz with a transfer of one: sqrt(2e-15 * (1e8 - 1e4)) rad at 200 MHz
    f = noise.grid()
    want = np.sqrt(2e-15 * (100e6 - 10e3)) / (2 * np.pi * 200e6)
    assert noise.rms(f, noise.ref_floor(f, 200e6)) == pytest.approx(want, rel=1e-4)


def test_pump_always_on_is_current_over_icp():
    # on for the whole cycle: S_t = s Tref^2 / Icp^2, whatever the split between on and off
    s, icp, fref = 1e-22, 400e-6, 200e6
    assert noise.pump(s, 0.0, 1 / fref, icp, fref) == pytest.approx(s / (icp * fref) ** 2)
    assert noise.pump(0.0, s, 0.0, icp, fref) == pytest.approx(s / (icp * fref) ** 2)


def test_transfers_low_pass_and_high_pass():
    lo, hi = np.array([1e3]), np.array([90e6])
    assert noise.h_detector(TT, lo)[0] == pytest.approx(1.0, abs=1e-3)
    assert noise.h_oscillator(TT, lo)[0] < 1e-4
    assert noise.h_detector(TT, hi)[0] < 0.02
    assert noise.h_oscillator(TT, hi)[0] == pytest.approx(1.0, abs=0.1)


def test_detector_transfer_is_the_model_bandwidth():
    # |Hz| falls to -3 dB at the sampled bandwidth of model/loop.py
    bw, _ = loop.bandwidth_peaking_sampled(TT)
    assert noise.h_detector(TT, np.array([bw]))[0] == pytest.approx(0.5, rel=1e-3)


def test_supply_density_round_trip():
    f = noise.grid()
    k_push, f0, sigma = 700e6, 6.4e9, 0.3e-12
    s_v = noise.supply_density_for(TT, f, sigma, k_push, f0)
    out = noise.budget(TT, f, {}, {"supply": noise.supply(f, s_v, k_push, f0)})
    total, parts = noise.jitter(f, out)
    assert total == pytest.approx(sigma, rel=1e-9) and parts["supply"] == pytest.approx(sigma, rel=1e-9)


def test_ripple_for_spur():
    # far above the bandwidth: A = 2 10^(spur/20) f / k_push
    a = noise.supply_ripple_for(TT, 200e6, -40.0, 750e6, 6.4e9)
    assert a == pytest.approx(2 * 0.01 * 200e6 / 750e6)
    assert noise.supply_ripple_for(TT, 200e6, -40.0, -750e6, 6.4e9) == pytest.approx(a)   # pushing is negative


def test_dbc_of_timing():
    # L = S_phi/2: S_phi = 2e-15 rad^2/Hz is -150 dBc/Hz
    f0 = 6.4e9
    assert noise.dbc(f0, 2e-15 / (2 * np.pi * f0) ** 2) == pytest.approx(-150.0)


def test_uncorrelated_sources_add_in_power():
    f = noise.grid()
    a = noise.edge(f, 0.2e-12, 200e6)
    out = noise.budget(TT, f, {"a": a, "b": 4 * a}, {})
    total, parts = noise.jitter(f, out)
    assert parts["b"] == pytest.approx(2 * parts["a"])
    assert total == pytest.approx(np.sqrt(5) * parts["a"])


# ---- the noise-file reader: a missing or garbled file fails ------------------------------------------------------

def _write(tmp_path, text):
    p = tmp_path / "n.txt"
    p.write_text(text)
    return p


def test_noisefile_reads_two_vectors(tmp_path):
    p = _write(tmp_path, " 1e3 2e-9 1e3 4e-9\n 1e4 2e-9 1e4 4e-9\n")
    f, (a, b) = noisefile.read(p, 2)
    assert f.tolist() == [1e3, 1e4] and a.tolist() == [2e-9, 2e-9] and b.tolist() == [4e-9, 4e-9]


def test_noisefile_missing(tmp_path):
    with pytest.raises(ValueError, match="was not written"):
        noisefile.read(tmp_path / "none.txt", 1)


@pytest.mark.parametrize("text,n,why", [
    ("", 1, "empty"),
    (" 1e3 2e-9\n 1e4 nan\n", 1, "not finite"),
    (" 1e3 2e-9\n 1e4 ***\n", 1, "not numbers"),
    (" 1e3 2e-9\n 1e4 2e-9 1e4\n", 1, "columns"),
    (" 1e3 2e-9 1e3 2e-9\n", 1, "columns"),
    (" 1e4 2e-9\n 1e3 2e-9\n", 1, "rise"),
    (" 1e3 2e-9 1e3 2e-9\n 1e4 2e-9 2e4 2e-9\n", 2, "same frequency"),
    (" 1e3 -2e-9\n 1e4 2e-9\n", 1, "negative"),
])
def test_noisefile_garbled(tmp_path, text, n, why):
    p = _write(tmp_path, text)
    with pytest.raises(ValueError, match=why):
        noisefile.read(p, n)


def test_noisefile_interpolation_no_extrapolation():
    f = np.array([1e3, 1e5])
    d = np.array([1e-8, 1e-9])
    assert noisefile.at(f, d, np.array([1e4]))[0] == pytest.approx(np.sqrt(1e-8 * 1e-9))
    with pytest.raises(ValueError):
        noisefile.at(f, d, np.array([1e6]))
