"""The controller's trim applied to measured blocks: the same arithmetic as the logic (model/rule.py, written with
the RTL), fed with counts made from the measured ring periods and band frequencies.

Sequence (Woolatch architecture, Logic): BAND searches the bands with counts at vpre_lo and vpre_hi, then counts the
chosen band at vpre_mid as well; TRIM then searches the code by successive approximation on that band, counting each
trial code's ring at vpre_lo, vpre_mid and vpre_hi (about five codes: rule.trim_search). The ring periods are asked
for only for the codes the search visits. The rule module is passed in (model.rule in the benches; a stand-in in the
tests).
"""
import numpy as np

PRESETS = (0.45, 0.60, 0.75)   # vpre_lo, vpre_mid, vpre_hi


def code_counts(rule, ring_period_at, fref, cfg, code):
    """One code's trim counts at the three presets: (c_lo, c_mid, c_hi), from ring_period_at(code, v) -> s."""
    return tuple(rule.trim_count(ring_period_at(code, v), fref, cfg) for v in PRESETS)


def kd_counts(rule, ring_period_at, fref, cfg, codes=range(16)):
    """Per code, the trim counts at the three presets: [(c_lo, c_mid, c_hi), ...] in code order (every code's: the
    exhaustive rule's table, rule.choose_code; the trim itself asks only for the codes it visits)."""
    return [code_counts(rule, ring_period_at, fref, cfg, c) for c in codes]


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


def trim(rule, freq_at, ring_period_at, fref, cfg=None, override=None):
    """Band and code at one reference, in the controller's order: the band search on freq_at(band, v) -> Hz, then
    the trim's search on ring_period_at(code, v) -> s, asked only for the codes the search visits (override: CTRL's
    trim override, that code alone).
    Returns a dict: band, n_lo, n_mid, n_hi, status (the band search's), code (None when the calibration cannot
    succeed: a band search in error, or the trim's error in details['status'] and details['cause']), details
    (rule.trim_search's: u, v_lock, kv, visited, counts, E, metric, zeta, above, ...), asked (the bands counted),
    visited (the codes counted, in order)."""
    cfg = rule.DEFAULT_CFG if cfg is None else cfg
    (band, n_lo, n_mid, n_hi, status), asked = search_band(rule, freq_at, fref, cfg)
    if status == "error":              # the controller ends in ERROR before TRIM
        code, details = None, {"u": None, "v_lock": None, "kv": None, "status": "error", "cause": "band_search",
                               "visited": []}
    else:
        def count_code(c):
            return code_counts(rule, ring_period_at, fref, cfg, c)
        if override is None:
            code, details = rule.trim_search(count_code, n_lo, n_mid, n_hi, cfg)
        else:
            code, details = rule.trim_search(count_code, n_lo, n_mid, n_hi, cfg, override=override)
    return {"band": band, "n_lo": n_lo, "n_mid": n_mid, "n_hi": n_hi, "status": status, "code": code,
            "details": details, "asked": asked, "visited": list(details.get("visited", []))}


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
