"""Lock time: the plant's per-cycle difference equation (model/plant.py) run from the end of band search.

At the end of band search the controller releases vctrl from a preset (hold off) with the detector cleared; the
first edge pair may then stand at any phase of the reference period, either edge first. The run starts there:
e0 spans (-Tref, Tref) on 2*phases points, (k + 1/2)/phases * Tref - Tref. Lock is |e| < tol (1 % of Tref) from
then on; the lock time is the first cycle of that span times Tref, the worst over the starting phases.
"""
import numpy as np

from model.plant import lock_cycles, run


def release_preset(u, presets=(0.45, 0.60, 0.75)):
    """The preset the controller releases vctrl from (rtl/pll_seq.sv, CODE): the one nearest the expected lock
    voltage u (0..256 over vpre_lo..vpre_hi): below 64 vpre_lo, above 192 vpre_hi, else (and with no u) vpre_mid."""
    if u is None:
        return presets[1]
    return presets[0] if u < 64 else presets[2] if u > 192 else presets[1]


def start_errors(tref, phases=16):
    return [((k + 0.5) / phases - 1.0) * tref for k in range(2 * phases)]


def lock_time(plant, v_start, phases=16, tol_frac=0.01, max_cycles=4000):
    """(worst lock time in s or None if some start never locks within max_cycles, the start error of that worst
    case, per-start list of (e0, cycles or None))."""
    tref = plant.tref
    tol = tol_frac * tref
    rows = []
    for e0 in start_errors(tref, phases):
        e, _ = run(plant, e0, v_start, max_cycles)
        rows.append((e0, lock_cycles(e, tol)))
    if any(k is None for _, k in rows):
        worst = next(e0 for e0, k in rows if k is None)
        return None, worst, rows
    e_w, k_w = max(rows, key=lambda r: r[1])
    return k_w * tref, e_w, rows
