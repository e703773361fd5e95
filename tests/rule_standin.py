"""A small stand-in for the controller's rule (model/rule.py, written with the RTL), used by the model's tests only,
with the same interface as model/trim.py calls it: trim_count, band_count, band_search, trim_search, DEFAULT_CFG.

Counts: clk (fref/2) over 2^k prescaled (/16) ring periods; fb_cnt (fout/N/16) over a window of clk cycles.
Band 0 is the highest band; the band found is counted at 'mid' as well (the interface's n_mid, not used here). The
code: Kd per code from the count difference between vpre_lo and vpre_hi, read at the expected lock voltage; the code
whose Kd is nearest kd_per_sqrt_kvco * sqrt(Kvco) (zeta held as Kd ~ sqrt(Kvco)), found as the controller does, by
successive approximation on the four code bits (a trial is 'above' when its Kd is at or above the one wanted), then
the nearer of the last two trials.
"""
import math

DEFAULT_CFG = {"n": 32, "trim_log2": 6, "window": 4096, "kd_per_sqrt_kvco": 2.4e-9 / math.sqrt(250e6),
               "bands": 16}


def trim_count(ring_period_s, fref_hz, cfg):
    return int(math.floor((2 ** cfg["trim_log2"]) * 16 * ring_period_s * fref_hz / 2))


def band_count(fout_hz, fref_hz, cfg):
    return int(math.floor(fout_hz / (cfg["n"] * 16) * cfg["window"] * 2 / fref_hz))


def _target(cfg):
    return cfg["window"] * 2 // 16


def band_search(count_at, cfg):
    target = _target(cfg)
    lo, hi = 0, cfg["bands"] - 1
    seen = {}
    while lo <= hi:
        mid = (lo + hi) // 2
        if mid not in seen:
            seen[mid] = (count_at(mid, "lo"), count_at(mid, "hi"))
        n_lo, n_hi = seen[mid]
        if n_lo <= target <= n_hi:
            return mid, n_lo, count_at(mid, "mid"), n_hi, "ok"
        if n_hi < target:      # the band is too slow: go to higher bands (lower index)
            hi = mid - 1
        else:
            lo = mid + 1
    best = min(seen, key=lambda b: min(abs(seen[b][0] - target), abs(seen[b][1] - target)))
    return best, seen[best][0], count_at(best, "mid"), seen[best][1], "near"


def trim_search(count_code, n_lo, n_mid, n_hi, cfg):
    target = _target(cfg)
    dv = 0.30
    v_exp = 0.45 + dv * (target - n_lo) / (n_hi - n_lo)
    # counts per hertz of fout, and seconds of ring period per trim count
    hz_per_count = cfg["n"] * 16 / (cfg["window"] * 2) * 200e6
    kvco = (n_hi - n_lo) * hz_per_count / dv
    s_per_count = 2 / (200e6 * (2 ** cfg["trim_log2"]) * 16)
    want = cfg["kd_per_sqrt_kvco"] * math.sqrt(kvco)
    kds, visited = {}, []

    def kd_of(code):
        c_lo, c_mid, c_hi = count_code(code)
        visited.append(code)
        # a ring period is two line delays: Kd is half the period's slope; read on the segment holding v_exp
        d = (c_lo - c_mid) if v_exp <= 0.60 else (c_mid - c_hi)
        kds[code] = d * s_per_count / 2 / 0.15
        return kds[code]

    b, lower, upper = 0, None, None
    for bit in (8, 4, 2, 1):
        t = b | bit
        if kd_of(t) >= want:
            upper = t
        else:
            b = lower = t
    if lower is None:
        kd_of(0)
        lower = 0
    cands = [c for c in (lower, upper) if c is not None]
    code = min(cands, key=lambda c: (abs(kds[c] - want), c))
    return code, {"v_expected": v_exp, "kvco_hz_per_v": kvco, "kd_s_per_v": kds, "kd_wanted": want,
                  "visited": visited, "u": None}
