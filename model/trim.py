"""The controller's trim applied to measured blocks: the same arithmetic as the logic (model/rule.py, written with
the RTL), fed with counts made from the measured ring periods and band frequencies.

Sequence (Woolatch architecture, Logic): TRIM_MEASURE counts clk over prescaled ring periods for every code at
vpre_lo, vpre_mid and vpre_hi; BAND searches the bands with counts at vpre_lo and vpre_hi, then counts the chosen band
at vpre_mid as well; then the code is chosen by arithmetic from those counts. The rule module is passed in (model.rule
in the bench; a stand-in in the tests).
"""
import numpy as np

PRESETS = (0.45, 0.60, 0.75)   # vpre_lo, vpre_mid, vpre_hi


def kd_counts(rule, ring_period, fref, cfg, codes=range(16)):
    """Per code, the trim counts at the three presets: [(n_lo, n_mid, n_hi), ...] in code order."""
    return [tuple(rule.trim_count(ring_period[(c, v)], fref, cfg) for v in PRESETS) for c in codes]


def search_band(rule, freq_at, fref, cfg):
    """Band search on measured frequencies: freq_at(band, vctrl) -> Hz (simulated on demand).

    The rule asks count_at(band, preset) for a band's count at vpre_lo ('lo'), vpre_mid ('mid', the chosen band)
    or vpre_hi ('hi').
    Returns (band, n_lo, n_mid, n_hi, status) and the list of bands it asked for."""
    asked = []
    volts = {"lo": PRESETS[0], "mid": PRESETS[1], "hi": PRESETS[2]}

    def count_at(band, preset):
        if band not in asked:
            asked.append(band)
        return rule.band_count(freq_at(band, volts[preset]), fref, cfg)

    return rule.band_search(count_at, cfg), asked


def trim(rule, freq_at, ring_period, fref, cfg=None):
    """Band and code at one reference: dict with band, n_lo, n_mid, n_hi, status, code, details, bands asked."""
    cfg = rule.DEFAULT_CFG if cfg is None else cfg
    (band, n_lo, n_mid, n_hi, status), asked = search_band(rule, freq_at, fref, cfg)
    code, details = rule.choose_code(kd_counts(rule, ring_period, fref, cfg), n_lo, n_mid, n_hi, cfg)
    return {"band": band, "n_lo": n_lo, "n_mid": n_mid, "n_hi": n_hi, "status": status, "code": code,
            "details": details, "asked": asked}


def lock_voltage(vs, fs, target, window=None):
    """vctrl where the quadratic through (vs, fs) reaches target (Hz), within window (default: vs's span);
    None if it does not there."""
    lo, hi = (min(vs), max(vs)) if window is None else window
    c = np.polyfit(np.asarray(vs) - 0.60, np.asarray(fs), 2)
    roots = np.roots([c[0], c[1], c[2] - target]) + 0.60 if abs(c[0]) > 0 else [0.60 + (target - c[2]) / c[1]]
    real = [float(r.real) for r in np.atleast_1d(roots)
            if abs(np.imag(r)) < 1e-12 and lo - 1e-9 <= r.real <= hi + 1e-9]
    return real[0] if len(real) == 1 else None


def quad_at(vs, ys, v):
    """Value and slope at v of the quadratic through three points (vs, ys)."""
    c = np.polyfit(np.asarray(vs), np.asarray(ys), 2)
    return float(np.polyval(c, v)), float(np.polyval(np.polyder(c), v))
