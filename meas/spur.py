"""The reference spur's measurement: a waveform's component at one frequency over whole periods, the narrowband-FM
sideband it gives through an oscillator's gain, and the phase sideband of an edge train's timing modulation.

Narrowband FM (small beta): an oscillator at fc whose control node carries A1 cos(2 pi fm t) runs at
fc + Kvco A1 cos(2 pi fm t), so its phase is beta sin(2 pi fm t) with beta = Kvco A1 / fm, and its spectrum is
J0(beta) at fc and J1(beta) at fc +/- fm: each sideband J1/J0 = beta/2 below the carrier for beta << 1,
20 log10(beta / 2) dBc.
Timing modulation: edges at t_k = k / fc + T1 sin(2 pi fm t_k) are a phase modulation of the fc carrier of
beta = 2 pi fc T1, so each sideband is 20 log10(pi fc T1) dBc.
tests/test_spur_meas.py checks both on signals with known answers (an FM carrier's own spectrum, a timing-modulated
edge train's).
"""
import numpy as np

GRID = 1024          # points a period of the component's frequency on which a record is resampled


def component(t, x, f, t_start, periods, detrend=True):
    """The complex amplitude (peak, phase of cos) of x's component at f over `periods` whole periods from t_start:
    (2 / T) * integral of x(t) exp(-j 2 pi f t) dt over the window T = periods / f, on x resampled linearly onto
    GRID points a period (the record may have any time steps; the sum over whole periods of a uniform grid is exact
    for every harmonic below GRID/2). With detrend, the straight line through x's values at the window's two ends
    is taken out first: a periodic signal is unchanged by it, a drift (a node on a capacitor that integrates a
    small net charge) no longer leaks into the component. Raises ValueError when the record does not cover the
    window."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if periods < 1 or int(periods) != periods:
        raise ValueError(f"the window must be a whole number of periods, not {periods}")
    t_end = t_start + periods / f
    if t[0] > t_start + 1e-15 or t[-1] < t_end - 1e-15:
        raise ValueError(f"the record {t[0]:.4g}-{t[-1]:.4g} s does not cover the window {t_start:.4g}-{t_end:.4g} s")
    n = int(periods) * GRID
    tg = t_start + np.arange(n + 1) * (t_end - t_start) / n
    xg = np.interp(tg, t, x)
    if detrend:
        xg = xg - (xg[-1] - xg[0]) * (tg - t_start) / (t_end - t_start)
    xg = xg[:-1]
    return 2.0 * np.mean(xg * np.exp(-2j * np.pi * f * tg[:-1]))


def amplitude(t, x, f, t_start, periods, detrend=True):
    """The peak amplitude of x's component at f (component)."""
    return float(abs(component(t, x, f, t_start, periods, detrend)))


def fm_beta(kvco, a1, fm):
    """The modulation index of an oscillator of gain kvco (Hz/V) whose control carries a1 (V peak) at fm (Hz)."""
    return kvco * a1 / fm


def sideband_dbc(beta):
    """Each sideband of a small-index phase modulation beta (rad peak), in dBc: 20 log10(beta / 2)."""
    if not beta > 0:
        raise ValueError(f"a modulation index of {beta} has no sideband in dBc")
    return 20.0 * np.log10(beta / 2.0)


def fm_sideband_dbc(kvco, a1, fm):
    """Narrowband FM's sideband in dBc: 20 log10(Kvco A1 / fm / 2)."""
    return sideband_dbc(fm_beta(kvco, a1, fm))


def timing_beta(t1, fc):
    """The phase modulation index of an fc carrier whose edges move by t1 (s peak): 2 pi fc t1."""
    return 2.0 * np.pi * fc * t1


def edge_timing(edges, fc):
    """Each edge's departure from the ideal grid k / fc, less the mean departure (the grid's start), in s. The
    train must run at fc: a frequency error would be a ramp in the departures."""
    e = np.asarray(edges, float)
    k = np.arange(e.size)
    dev = e - k / fc
    return dev - np.mean(dev)


def edge_sideband_dbc(edges, fc, fm):
    """The phase sideband at fc +/- fm of an edge train at fc whose times carry a modulation at fm: the edges'
    timing departures (edge_timing) sampled at the edges, their component at fm over whole periods of fm (the edges
    must span a whole number of fm periods, fc / fm edges a period), and 20 log10(pi fc T1). Returns (dBc, T1 s)."""
    dev = edge_timing(edges, fc)
    per = fc / fm
    if abs(per - round(per)) > 1e-9 or round(per) < 2:
        raise ValueError(f"fc / fm = {per} is not a whole number of at least 2 edges a modulation period")
    n = (dev.size // int(round(per))) * int(round(per))
    if n == 0:
        raise ValueError(f"{dev.size} edges hold no whole period of {fm} Hz")
    k = np.arange(n)
    t1 = float(abs(2.0 * np.mean(dev[:n] * np.exp(-2j * np.pi * k / per))))
    return sideband_dbc(timing_beta(t1, fc)), t1


def power_sum_dbc(*dbc):
    """Sidebands of unknown relative phase added on power, in dBc."""
    return float(10.0 * np.log10(sum(10.0 ** (d / 10.0) for d in dbc)))
