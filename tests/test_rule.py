"""Known-answer tests of the controller's rule (model/rule.py): counters, band search, code choice."""
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import rule  # noqa: E402

CFG = dict(rule.DEFAULT_CFG)


def test_trim_count_known():
    # 2^8 prescaled periods of 16 x 5 ns = 20.48 us, counted at 100 MHz: 2048 cycles
    assert rule.trim_count(5e-9, 200e6, CFG) == 2048
    assert rule.trim_count(5.004e-9, 200e6, CFG) == 2049      # 2049.6, floor
    assert rule.trim_count(5e-9, 195e6, CFG) == 1996          # 1996.8, floor


def test_band_count_target_any_fref():
    for fref in (195e6, 200e6, 205e6):
        assert rule.band_count(32 * fref, fref, CFG) == rule.band_target(CFG) == 4096
    # 1 % fast: 4136.96 -> 4136
    assert rule.band_count(32 * 200e6 * 1.01, 200e6, CFG) == 4136


def bands(centres, half_span):
    """count_at over straight bands, centre(band) at vpre_mid and half_span either side, recording every call."""
    calls = []

    def count_at(band, preset):
        calls.append((band, preset))
        c = centres(band)
        return {"lo": c - half_span, "mid": c, "hi": c + half_span}[preset]
    return count_at, calls


def test_search_one_brackets():
    # centre(b) = 4096 + 30 (15 - 2b): band 7 [4086, 4166] and band 8 [4026, 4106] both bracket
    # band 7 centre 4126 (30 off), band 8 centre 4066 (30 off): tie -> lower band 7
    count_at, calls = bands(lambda b: 4096 + 30 * (15 - 2 * b), 40)
    band, lo, mid, hi, status = rule.band_search(count_at, CFG)
    assert (band, status) == (7, "ok")
    assert (lo, mid, hi) == (4126 - 40, 4126, 4126 + 40)
    # SAR: 8 (centre 4066 < T: bit off), 4 (kept), 6 (kept), 7 (kept); b = 7: band 8 measured; then band 7 at mid
    assert [c[0] for c in calls] == [8, 8, 4, 4, 6, 6, 7, 7, 8, 8, 7]
    assert [c[1] for c in calls[:2]] == ["lo", "hi"]
    assert calls[-1] == (7, "mid") and [c for c in calls if c[1] == "mid"] == [(7, "mid")]


def test_search_overlap_takes_nearer_centre():
    # centre(b) = 4096 + 50 (9.3 - b) -> band 9: 4111 (15 off), band 10: 4061 (35 off); both bracket with +-60
    count_at, _ = bands(lambda b: round(4096 + 50 * (9.3 - b)), 60)
    band, lo, mid, hi, status = rule.band_search(count_at, CFG)
    assert (band, status) == (9, "ok")
    # with unequal values the other way round: band 10 nearer
    count_at, _ = bands(lambda b: round(4096 + 50 * (9.8 - b)), 60)
    assert rule.band_search(count_at, CFG)[0] == 10


def test_search_only_one_of_pair_brackets():
    # spans of +-20 with a 60 step: band 9 centre 4114 -> [4094, 4134] brackets; band 10 centre 4054 does not
    count_at, _ = bands(lambda b: round(4096 + 60 * (9.3 - b)), 20)
    assert rule.band_search(count_at, CFG)[:1] == (9,)
    assert rule.band_search(count_at, CFG)[4] == "ok"


def test_search_gap_near_and_error():
    # centres 4096 + 60 (9.5 - b) = 4126 (band 9), 4066 (band 10); spans +-24 (dn 48): gaps of 6 and 6 -> tie -> 9
    count_at, calls = bands(lambda b: 4096 + 30 * (19 - 2 * b), 24)
    band, lo, mid, hi, status = rule.band_search(count_at, CFG)
    assert (band, status) == (9, "near")       # 3 * 6 = 18 <= 48
    assert mid == 4126 and calls[-1] == (9, "mid")
    # spans +-12 (dn 24): gaps of 18; 3 * 18 = 54 > 24 -> error, and no band is counted at mid
    count_at, calls = bands(lambda b: 4096 + 30 * (19 - 2 * b), 12)
    assert rule.band_search(count_at, CFG)[4] == "error"
    assert all(c[1] != "mid" for c in calls)


def test_search_ends_of_range():
    # every band too fast: band 15 alone, not bracketing, far -> error on band 15
    count_at, calls = bands(lambda b: 9000 - 10 * b, 40)
    band, _, _, _, status = rule.band_search(count_at, CFG)
    assert (band, status) == (15, "error")
    assert [c[0] for c in calls] == [8, 8, 12, 12, 14, 14, 15, 15]
    # every band too slow: band 0
    count_at, calls = bands(lambda b: 2000 - 10 * b, 40)
    band, _, _, _, status = rule.band_search(count_at, CFG)
    assert (band, status) == (0, "error")
    assert [c[0] for c in calls] == [8, 8, 4, 4, 2, 2, 1, 1, 0, 0]


def test_search_zero_count_is_error():
    def count_at(band, preset):
        return 0 if band == 4 else 4096 + 60 * (7.5 - band)
    assert rule.band_search(count_at, CFG)[4] == "error"


@pytest.mark.parametrize("mid", [0, rule.COUNT_MAX])
def test_search_zero_or_saturated_mid_is_error(mid):
    straight, _ = bands(lambda b: 4096 + 30 * (15 - 2 * b), 40)
    count_at = lambda band, preset: mid if preset == "mid" else straight(band, preset)  # noqa: E731
    band, lo, n_mid, hi, status = rule.band_search(count_at, CFG)
    assert (band, n_mid, status) == (7, mid, "error")


def ring_counts(kd, d0, fref, cfg):
    """(c_lo, c_mid, c_hi) of a linear line: delay(v) = d0 - kd (v - 0.60), ring period 2 x delay."""
    return tuple(rule.trim_count(2 * (d0 - kd * (v - 0.60)), fref, cfg) for v in (0.45, 0.60, 0.75))


def secant_rule(kd_counts, n_lo, n_hi, cfg, dn=None, u=None):
    """The code choice before the band was counted at vpre_mid: Kvco the secant dn = n_hi - n_lo, u on the line
    between the presets (or dn and u given). Returns (code, u, E per code, metric per code)."""
    k, kb = cfg["K_TRIM"], cfg["K_BAND"]
    g, tdiv, z2 = cfg["G_Q8"], cfg["TDIV_Q8"], cfg["ZETA2_Q8"]
    if dn is None:
        dn = n_hi - n_lo
        num = rule.band_target(cfg) - n_lo
        u = 0 if num <= 0 else 256 if num >= dn else (num << 8) // dn
    rhs = (3 * z2 * dn) << (2 * k + 26 - kb)
    es, metrics, best = [], [], None
    for code, (c_lo, c_mid, c_hi) in enumerate(kd_counts):
        d1, d2 = c_lo - c_mid, c_mid - c_hi
        cl = 128 * c_lo - d1 * u if u <= 128 else 128 * c_mid - d2 * (u - 128)
        s = 256 * d1 + (d2 - d1) * (2 * u - 128)
        el = (cl >> 3) + (tdiv << k)
        e = max(-rule.E_MAX - 1, min(rule.E_MAX, s - ((el * dn) >> (kb - 6))))
        es.append(e)
        metrics.append(abs(5 * g * e * e - rhs) if e > 0 else None)
        if e > 0 and (best is None or metrics[-1] < best[0]):
            best = (metrics[-1], code)
    return (None if best is None else best[1]), u, es, metrics


def line_counts(cfg, fref=200e6, kd0=0.95e-9, kd1=3.66e-9):
    """Trim counts of 16 straight lines, Kd from kd0 to kd1, 0.66 /V of gain per ns of line."""
    kds = [(kd0 + (kd1 - kd0) * i / 15) for i in range(16)]
    return [ring_counts(kd, kd / 0.66, fref, cfg) for kd in kds]


@pytest.mark.parametrize("k_trim,k_band", [(8, 15), (10, 15), (4, 8), (10, 8)])
def test_straight_band_gives_the_secant_rule(k_trim, k_band):
    """With n_mid halfway between n_lo and n_hi, u and the slope at u are the secant rule's, bit for bit."""
    cfg = dict(CFG, K_TRIM=k_trim, K_BAND=k_band)
    counts = line_counts(cfg)
    t = rule.band_target(cfg)
    for dn in (2, 24, 48, 60, 100, 1000):
        for off in range(-dn // 2 - 3, dn + 4, max(1, dn // 16)):
            n_lo = t - off
            code, det = rule.choose_code(counts, n_lo, n_lo + dn // 2, n_lo + dn, cfg)
            want_code, want_u, want_e, want_m = secant_rule(counts, n_lo, n_lo + dn, cfg)
            assert det["kv"] == 256 * dn
            assert (code, det["u"], det["E"], det["metric"]) == (want_code, want_u, want_e, want_m)


def test_curved_band_takes_the_slope_at_u():
    """A band on a quadratic, n = 4040 + 72 x - 8 x^2 at x = 0, 1, 2 (0.45, 0.60, 0.75 V): n_lo 4040, n_mid 4104,
    n_hi 4152. T = 4096 lies on the lower half: u = 128 * 56 / 64 = 112 (0.58125 V). The halves' slopes are 128 and
    96 counts per 0.30 V (at 0.525 and 0.675 V); at u, 128 - 32 * (112 - 64) / 128 = 116, which is the quadratic's
    own slope at 0.58125 V (2 (72 - 16 x) at x = 0.875): the rule is the secant rule with dn = 116 and u = 112,
    where the secant alone would take dn = 112 and u = 128 * 56 / 56 = 128."""
    counts = line_counts(CFG)
    assert rule.lock_position(4040, 4104, 4152, CFG) == 112
    code, det = rule.choose_code(counts, 4040, 4104, 4152, CFG)
    assert det["kv"] == 256 * 116
    want_code, _, want_e, want_m = secant_rule(counts, 4040, 4152, CFG, dn=116, u=112)
    assert (code, det["E"], det["metric"]) == (want_code, want_e, want_m)
    assert secant_rule(counts, 4040, 4152, CFG)[1] == 128
    # the upper half: n_lo 3960, n_mid 4056, n_hi 4120 (x = 0, 1, 2 of 3960 + 112 x - 16 x^2): T = 4096 at
    # u = 128 + 128 * 40 / 64 = 208; halves 192 and 128; at u, 192 - 64 * (208 - 64) / 128 = 120
    code, det = rule.choose_code(counts, 3960, 4056, 4120, CFG)
    assert det["u"] == 208 and det["kv"] == 256 * 120
    want_code, _, want_e, want_m = secant_rule(counts, 3960, 4120, CFG, dn=120, u=208)
    assert (code, det["E"], det["metric"]) == (want_code, want_e, want_m)


@pytest.mark.parametrize("fref,kvco,k2,v_lock", [
    (200e6, 260e6, 0.0, 0.62), (195e6, 330e6, 0.0, 0.70), (205e6, 210e6, 0.0, 0.50),
    (200e6, 260e6, -300e6, 0.68), (200e6, 260e6, 300e6, 0.52), (195e6, 300e6, 400e6, 0.66)])
def test_choose_code_against_float(fref, kvco, k2, v_lock):
    """Against zeta in floating point with the line's Kd and delay and the band's slope at the lock voltage
    (kvco there; k2 its curvature)."""
    cfg = dict(CFG, K_TRIM=10)
    kds = [(0.95 + (3.66 - 0.95) * i / 15) * 1e-9 for i in range(16)]
    d0s = [kd / 0.66 for kd in kds]                   # line delay per code, 0.66 /V of gain per ns of line
    counts = [ring_counts(kd, d0, fref, cfg) for kd, d0 in zip(kds, d0s)]
    n = 32
    fout = lambda v: n * fref + kvco * (v - v_lock) + k2 * (v - v_lock) ** 2   # noqa: E731
    n_lo, n_mid, n_hi = (rule.band_count(fout(v), fref, cfg) for v in (0.45, 0.60, 0.75))
    code, det = rule.choose_code(counts, n_lo, n_mid, n_hi, cfg)
    assert det["status"] == "ok"
    # one band count is 1.6 MHz (6 mV at 260 MHz/V); the line through the halves misses a quadratic's root by at
    # most k2 (0.15 V)^2 / (4 kvco): 7 mV at 400 MHz/V^2
    assert abs(det["v_lock"] - v_lock) < 0.01 + abs(k2) * 0.15 ** 2 / (4 * kvco)
    # the slope at u: the halves' slopes are a quadratic's own slopes at 0.525 and 0.675 V, so the line through
    # them is its slope anywhere; each half is counted to one count in 2^(K_BAND-3) over 0.15 V
    counts_per_hz = (1 << cfg["K_BAND"]) * 2 / fref / (n * 16)
    slope = (kvco + 2 * k2 * (det["v_lock"] - v_lock)) * 0.30 * counts_per_hz
    assert det["kv"] / 256 == pytest.approx(slope, abs=2.5)
    g = cfg["G_Q8"] / 256
    tdiv = cfg["TDIV_Q8"] / 256 / fref
    z = [rule.zeta_float(kd, kvco, d0 - kd * (v_lock - 0.60) + tdiv, fref, g, n) for kd, d0 in zip(kds, d0s)]
    zt2 = cfg["ZETA2_Q8"] / 256
    want = min(range(16), key=lambda i: abs(z[i] ** 2 - zt2) if z[i] > 0 else math.inf)
    # a half of the span holds 20-35 counts, so one count is 3-5 % of its slope and the estimate of zeta moves by up
    # to 2-3 %: where the float's two nearest codes straddle the target (0.05-0.06 apart in zeta here, the more with
    # the larger G_Q8), the rule may take the other one: the chosen code is one of the float's two nearest
    nearest = sorted((i for i in range(16) if z[i] > 0), key=lambda i: abs(z[i] - math.sqrt(zt2)))[:2]
    assert want in nearest and code in nearest
    for i in range(16):
        if det["zeta"][i] is not None:
            assert det["zeta"][i] == pytest.approx(z[i], rel=0.03)


def test_choose_code_errors():
    counts = [(2400, 2300, 2200)] * 16
    assert rule.choose_code(counts, 4100, 4100, 4100, CFG)[0] is None     # no Kvco
    bad = list(counts)
    bad[3] = (2400, 0, 2200)
    assert rule.choose_code(bad, 4050, 4100, 4150, CFG)[0] is None        # a zero count
    flat = [(2300, 2300, 2300)] * 16
    assert rule.choose_code(flat, 4050, 4100, 4150, CFG)[0] is None       # no Kd anywhere
    assert rule.choose_code(counts, 4050, 0, 4150, CFG)[0] is None        # a zero count at vpre_mid
    assert rule.choose_code(counts, 4050, rule.COUNT_MAX, 4150, CFG)[0] is None   # saturated there
    assert rule.choose_code(counts, 4050, 4160, 4150, CFG)[0] is None     # the count falls from mid to hi
    assert rule.choose_code(counts, 4050, 4050, 4150, CFG)[0] is None     # no rise from lo to mid
    # both halves rise, but their slopes carried to u = 256 cross zero: 256 * 200 + (20 - 200) * 384 < 0
    code, det = rule.choose_code(counts, 3900, 4000, 4010, CFG)
    assert code is None and det["u"] == 256 and det["kv"] < 0


def test_lock_position():
    assert rule.lock_position(4000, 4100, 4200, CFG) == 122    # 96 * 256 / 200 = 122.88: the secant's
    assert rule.lock_position(4100, 4150, 4200, CFG) == 0
    assert rule.lock_position(3900, 3950, 4000, CFG) == 256
    assert rule.lock_position(4000, 4120, 4200, CFG) == 102    # 128 * 96 / 120 = 102.4
    assert rule.lock_position(4000, 4060, 4200, CFG) == 160    # 128 + 128 * 36 / 140 = 160.9
    assert rule.lock_position(4000, 4096, 4200, CFG) == 128    # the target at n_mid


# ---- the trim's setup, one code's evaluation and the search by successive approximation ----------------------------

def test_code_eval_is_choose_codes_arithmetic():
    """choose_code's per-code arrays are code_eval's, on straight and curved bands (the refactor cannot drift)."""
    counts = line_counts(CFG)
    for n_lo, n_mid, n_hi in ((4040, 4104, 4152), (3960, 4056, 4120), (4072, 4096, 4120), (4090, 4100, 4200)):
        code, det = rule.choose_code(counts, n_lo, n_mid, n_hi, CFG)
        s = rule.trim_setup(n_lo, n_mid, n_hi, CFG)
        assert (s["u"], s["kv"], s["status"]) == (det["u"], det["kv"], "ok")
        for c in range(16):
            ev = rule.code_eval(*counts[c], s["u"], s["kv"], CFG)
            assert (ev["E"], ev["metric"], ev["zeta"], ev["above"]) == \
                (det["E"][c], det["metric"][c], det["zeta"][c], det["above"][c])
            # above: zeta at or above the target
            if ev["E"] > 0:
                assert ev["above"] == (ev["zeta"] ** 2 >= CFG["ZETA2_Q8"] / 256 - 1e-12)


def test_trim_setup_errors():
    assert rule.trim_setup(4100, 4100, 4200, CFG) == {"u": None, "v_lock": None, "kv": None, "status": "error"}
    assert rule.trim_setup(4050, 4160, 4150, CFG)["status"] == "error"
    s = rule.trim_setup(3900, 4000, 4010, CFG)        # both halves rise, their slopes carried to u = 256 cross zero
    assert s["status"] == "error" and s["u"] == 256 and s["kv"] < 0
    s = rule.trim_setup(4000, 4100, 4200, CFG)
    assert s["status"] == "ok" and s["u"] == 122 and s["kv"] == 256 * 200


def counter(counts):
    asked = []

    def count_code(code):
        asked.append(code)
        return counts[code]
    return count_code, asked


@pytest.mark.parametrize("fref", [195e6, 200e6, 205e6])
@pytest.mark.parametrize("kd0,kd1", [(0.95e-9, 3.66e-9), (0.66e-9, 2.72e-9), (1.16e-9, 4.58e-9), (2e-9, 2.6e-9)])
def test_search_equals_exhaustive_on_rising_lines(fref, kd0, kd1):
    """Lines whose Kd rises with the code (zeta rises): the search's code is the exhaustive rule's at every band
    position, in four or five trials, MSB first from 8."""
    cfg = dict(CFG, K_TRIM=10)
    counts = line_counts(cfg, fref, kd0, kd1)
    t = rule.band_target(cfg)
    for dn in (24, 48, 60, 100):
        for off in range(-2, dn + 3, max(1, dn // 12)):
            n_lo = t - off
            for n_mid in (n_lo + dn // 2, n_lo + dn // 2 + dn // 8):
                full, _ = rule.choose_code(counts, n_lo, n_mid, n_lo + dn, cfg)
                count_code, asked = counter(counts)
                code, d = rule.trim_search(count_code, n_lo, n_mid, n_lo + dn, cfg)
                assert code == full
                assert asked == d["visited"] and asked[0] == 8 and len(asked) in (4, 5)


def test_search_fifth_trial_and_all_kept():
    counts = line_counts(CFG)
    # a target below every code's zeta: every bit cleared, code 0 counted fifth and the lower candidate
    cfg = dict(CFG, ZETA2_Q8=4)
    count_code, asked = counter(counts)
    code, d = rule.trim_search(count_code, 4072, 4096, 4120, cfg)
    assert asked == [8, 4, 2, 1, 0] and (d["lower"], d["upper"]) == (0, 1)
    assert code == rule.choose_code(counts, 4072, 4096, 4120, cfg)[0] == 0
    # above every code's: every bit kept, code 15 and no upper candidate
    cfg = dict(CFG, ZETA2_Q8=1023)
    count_code, asked = counter(counts)
    code, d = rule.trim_search(count_code, 4072, 4096, 4120, cfg)
    assert asked == [8, 12, 14, 15] and (d["lower"], d["upper"]) == (15, None) and code == 15


def test_search_nonpositive_kd_eff_is_below():
    """Codes with E <= 0 (no proportional gain) keep their bit: the search moves up past them."""
    counts = line_counts(CFG)
    n_lo, n_mid, n_hi = 4096 - 360, 4096, 4096 + 360      # a steep band: Kd_eff <= 0 on the lower codes
    full, det = rule.choose_code(counts, n_lo, n_mid, n_hi, CFG)
    nonpos = [c for c in range(16) if det["E"][c] <= 0]
    assert nonpos and nonpos == list(range(len(nonpos))) and 8 in nonpos
    code, d = rule.trim_search(lambda c: counts[c], n_lo, n_mid, n_hi, CFG)
    assert d["above"][8] is False and d["metric"][8] is None and d["visited"][1] == 12
    assert code == full


def test_search_ties_to_the_lower_code(monkeypatch):
    """Equal metrics of the two candidates: the lower code, as the exhaustive rule's ties."""
    def fake(c_lo, c_mid, c_hi, u, kv, cfg=CFG):       # code = c_lo here; the target between codes 6 and 7
        above = c_lo >= 7
        return {"E": 100, "metric": 5, "zeta": 0.7, "above": above}
    monkeypatch.setattr(rule, "code_eval", fake)
    code, d = rule.trim_search(lambda c: (c, c, c), 4072, 4096, 4120, CFG)
    assert d["visited"] == [8, 4, 6, 7] and (d["lower"], d["upper"]) == (6, 7) and code == 6


def test_search_errors():
    # the synthetic lines with g at 0.449 V (G_Q8 = 115, the reset value before issue 22): the search counts code 8,
    # then 12, where the bad counts are planted
    CFG = dict(rule.DEFAULT_CFG, G_Q8=115)
    counts = line_counts(CFG)
    # a zero or saturated count ends it at once, in the order counted
    for bad, cause in ((0, "zero"), (rule.COUNT_MAX, "saturated")):
        cc = list(counts)
        cc[12] = (cc[12][0], bad, cc[12][2])
        count_code, asked = counter(cc)
        code, d = rule.trim_search(count_code, 4072, 4096, 4120, CFG)
        assert code is None and d["cause"] == cause and asked == [8, 12] and d["chosen_counts"] is None
    # a zero first count, then a saturated one: zero (the first bad count in the order lo, mid, hi)
    cc = list(counts)
    cc[8] = (0, rule.COUNT_MAX, 5)
    assert rule.trim_search(lambda c: cc[c], 4072, 4096, 4120, CFG)[1]["cause"] == "zero"
    # a setup error: no code is counted
    count_code, asked = counter(counts)
    code, d = rule.trim_search(count_code, 4100, 4100, 4200, CFG)
    assert code is None and d["cause"] == "setup" and asked == []
    # no candidate with E > 0: flat lines
    flat = [(2300, 2300, 2300)] * 16
    code, d = rule.trim_search(lambda c: flat[c], 4072, 4096, 4120, CFG)
    assert code is None and d["cause"] == "no_code" and d["visited"] == [8, 12, 14, 15]


def test_search_override():
    counts = line_counts(CFG)
    count_code, asked = counter(counts)
    code, d = rule.trim_search_override(count_code, 3, 4072, 4096, 4120, CFG)
    assert code == 3 and asked == [3] and d["chosen_counts"] == counts[3] and d["E"][3] > 0
    # taken even with E <= 0 (a steep band), and after a setup error (counted, not evaluated)
    code, d = rule.trim_search(lambda c: counts[c], 4096 - 360, 4096, 4096 + 360, CFG, override=0)
    assert code == 0 and d["E"][0] <= 0 and d["status"] == "ok"
    code, d = rule.trim_search(lambda c: counts[c], 4100, 4100, 4200, CFG, override=5)
    assert code == 5 and d["setup"] == "error" and d["status"] == "ok" and 5 not in d["E"]
    assert d["chosen_counts"] == counts[5] and d["u"] is None
    # a zero count: error even with the override
    cc = list(counts)
    cc[5] = (cc[5][0], 0, cc[5][2])
    assert rule.trim_search(lambda c: cc[c], 4072, 4096, 4120, CFG, override=5)[0] is None
