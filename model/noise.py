"""Woolatch's noise part: the output's integrated jitter from each source's simulated sensitivity and device noise.

This is an estimate from `.noise` and simulated sensitivities, not a noisy simulation: ngspice's devices are silent
in transient. Every density here is one-sided (per Hz of positive frequency), and the work is done in timing: a
phase density S_phi (rad^2/Hz) at a clock of frequency f_c is the timing density S_t = S_phi / (2 pi f_c)^2
(s^2/Hz), so a source at the detector (200 MHz) and one at the oscillator (6.4 GHz) add without N.
L(f) = S_phi / 2 in dBc/Hz for the plot (single-sideband, small angle).

Transfers, on the sampled loop of model/loop.py (z = exp(j 2 pi f Tref), up to half the reference rate, where the
integration band of 10 kHz-100 MHz ends at 200 MHz):
  at the detector   a timing error e (the reference's edge, the line's delay, the pump's charge referred through
                    Icp, the divider's and detector's edges) reaches the output as the divided phase follows the
                    reference: Hz(z) = L_A(z) / (1 + L(z))
  at the oscillator its own phase reaches the output as (1 + L_B(z)) / (1 + L(z)): the line's path (L_B) corrects
                    the detector's error without moving the oscillator, so only L_A acts on the oscillator's phase
  L_A(z) = g A z / (z - 1)^2 (pump onto the varactor), L_B(z) = g B (s + (1 - s)/z) / (z - 1) (pump onto the line),
  L = L_A + L_B, as model/loop.py writes L(z).

Sources at the detector, as timing densities (Tref = 1/fref):
  reference   a floor of L_ref dBc/Hz at fref: S_t = 2 10^(L_ref/10) / (2 pi fref)^2
  pump        a noise current s_on flows only while the pump's pulses are on (t_on a cycle) and s_off always
              (leakage); averaged over a cycle the current density is s_on t_on/Tref + s_off, and a timing error dt
              gives the charge Icp dt a cycle, an average current Icp dt / Tref: S_t = (s_on t_on/Tref + s_off)
              Tref^2 / Icp^2
  line bias   the bias's noise as an equivalent vctrl noise s_veq moves the delay by Kd: S_t = Kd^2 s_veq
  edges       an edge jitter sigma, independent from cycle to cycle and sampled once a reference cycle, is flat
              over 0..fref/2: S_t = sigma^2 / (fref/2) = 2 sigma^2 / fref
Sources at the oscillator:
  oscillator  its open-loop phase noise S_phi (benches/osc_noise.py): S_t = S_phi / (2 pi f0)^2
  supply      a noise density S_v on vdd_vco through the pushing k_push (Hz/V), frequency modulation:
              S_phi = k_push^2 S_v / f^2
"""
import numpy as np

from model import loop as lp

F_LO, F_HI = 10e3, 100e6      # the specification's integration band
REF_FLOOR_DBC = -150.0        # the reference's floor, dBc/Hz at fref
TWO_PI = 2 * np.pi


def grid(n=400, f_lo=F_LO, f_hi=F_HI):
    """Log-spaced frequencies over the band, ends included."""
    return np.logspace(np.log10(f_lo), np.log10(f_hi), n)


def integrate(f, s):
    """The integral of a one-sided density s over f (trapezoids in ln f: s df = s f dln f, exact for a power law's
    endpoints as the grid refines). Raises on a grid that does not rise or a density that is negative or not
    finite."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    if f.shape != s.shape or f.size < 2:
        raise ValueError("integrate needs two equal arrays of two points or more")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("integrate needs frequencies rising from above zero")
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ValueError("integrate needs a finite density, nowhere negative")
    y = s * f
    x = np.log(f)
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def rms(f, s_t):
    """The rms timing (s) of a timing density (s^2/Hz) over its grid."""
    return float(np.sqrt(integrate(f, s_t)))


# ---- transfers ----------------------------------------------------------------------------------------------------

def _parts_z(p, f):
    g, a, b = lp.z_coeffs(p)
    s = p.share
    z = np.exp(1j * TWO_PI * np.asarray(f, float) / p.fref)
    la = g * a * z / (z - 1) ** 2
    lb = g * b * (s + (1 - s) / z) / (z - 1)
    return la, lb


def h_detector(p, f):
    """|Hz|^2: a timing error at the detector to the output's timing."""
    la, lb = _parts_z(p, f)
    return np.abs(la / (1 + la + lb)) ** 2


def h_oscillator(p, f):
    """|(1 + L_B) / (1 + L)|^2: the oscillator's own timing to the output's."""
    la, lb = _parts_z(p, f)
    return np.abs((1 + lb) / (1 + la + lb)) ** 2


# ---- sources, as timing densities ---------------------------------------------------------------------------------

def ref_floor(f, fref, dbc=REF_FLOOR_DBC):
    return np.full(np.shape(f), 2 * 10 ** (dbc / 10) / (TWO_PI * fref) ** 2)


def pump(s_on, s_off, t_on, icp, fref):
    tref = 1.0 / fref
    return (np.asarray(s_on) * t_on / tref + np.asarray(s_off)) * tref ** 2 / icp ** 2


def line_bias(s_veq, kd):
    return kd ** 2 * np.asarray(s_veq)


def edge(f, sigma, fref):
    return np.full(np.shape(f), 2 * sigma ** 2 / fref)


def oscillator(s_phi, f0):
    return np.asarray(s_phi) / (TWO_PI * f0) ** 2


def supply(f, s_v, k_push, f0):
    """The timing density at the oscillator from a flat S_v (V^2/Hz) on vdd_vco."""
    f = np.asarray(f, float)
    return oscillator(k_push ** 2 * s_v / f ** 2, f0)


# ---- the budget ---------------------------------------------------------------------------------------------------

def budget(p, f, at_detector, at_oscillator):
    """Each source through its transfer to the output.

    at_detector, at_oscillator: {name: timing density on f}. Returns {name: output timing density}, in the order
    given (detector's sources first)."""
    hd = h_detector(p, f)
    ho = h_oscillator(p, f)
    out = {}
    for name, s in at_detector.items():
        out[name] = np.asarray(s, float) * hd
    for name, s in at_oscillator.items():
        if name in out:
            raise ValueError(f"source {name} named twice")
        out[name] = np.asarray(s, float) * ho
    return out


def jitter(f, out):
    """(total rms, {name: rms}) in seconds of the output's timing densities, sources taken as uncorrelated."""
    parts = {name: rms(f, s) for name, s in out.items()}
    return float(np.sqrt(sum(v * v for v in parts.values()))), parts


def supply_density_for(p, f, sigma, k_push, f0):
    """The flat density S_v (V^2/Hz) on vdd_vco whose share of the output's jitter is sigma (s rms)."""
    unit = integrate(f, supply(f, 1.0, k_push, f0) * h_oscillator(p, f))
    return sigma ** 2 / unit


def supply_ripple_for(p, f_tone, spur_dbc, k_push, f0):
    """The amplitude (V) of a tone on vdd_vco at f_tone that gives a spur of spur_dbc at the output: narrowband FM,
    each sideband beta/2 with beta = |k_push| A / f_tone, through the oscillator's transfer. At or above half the
    reference rate the sampled transfer is not defined; the loop's gain there is far below one (bandwidth 3-5 MHz),
    so the transfer is taken as 1."""
    h = 1.0 if f_tone >= p.fref / 2 else float(np.sqrt(h_oscillator(p, np.array([f_tone]))[0]))
    return 2 * 10 ** (spur_dbc / 20) * f_tone / (abs(k_push) * h)


def dbc(f0, s_t):
    """L(f) in dBc/Hz at the output from its timing density: 10 log10(S_phi / 2), S_phi = (2 pi f0)^2 S_t."""
    return 10 * np.log10(np.maximum((TWO_PI * f0) ** 2 * np.asarray(s_t) / 2, 1e-300))
