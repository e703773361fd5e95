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
    """count_at over a table {band: (n_lo, n_hi)}, recording every call in order."""
    calls = []

    def count_at(band, preset):
        calls.append((band, preset))
        c = centres(band)
        return c - half_span if preset == "lo" else c + half_span
    return count_at, calls


def test_search_one_brackets():
    # centre(b) = 4096 + 30 (15 - 2b): band 7 [4086, 4166] and band 8 [4026, 4106] both bracket
    # band 7 centre 4126 (30 off), band 8 centre 4066 (30 off): tie -> lower band 7
    count_at, calls = bands(lambda b: 4096 + 30 * (15 - 2 * b), 40)
    band, lo, hi, status = rule.band_search(count_at, CFG)
    assert (band, status) == (7, "ok")
    assert (lo, hi) == (4126 - 40, 4126 + 40)
    # SAR: 8 (centre 4066 < T: bit off), 4 (kept), 6 (kept), 7 (kept); b = 7: band 8 measured last
    assert [c[0] for c in calls] == [8, 8, 4, 4, 6, 6, 7, 7, 8, 8]
    assert [c[1] for c in calls[:2]] == ["lo", "hi"]


def test_search_overlap_takes_nearer_centre():
    # centre(b) = 4096 + 50 (9.3 - b) -> band 9: 4111 (15 off), band 10: 4061 (35 off); both bracket with +-60
    count_at, _ = bands(lambda b: round(4096 + 50 * (9.3 - b)), 60)
    band, lo, hi, status = rule.band_search(count_at, CFG)
    assert (band, status) == (9, "ok")
    # with unequal values the other way round: band 10 nearer
    count_at, _ = bands(lambda b: round(4096 + 50 * (9.8 - b)), 60)
    assert rule.band_search(count_at, CFG)[0] == 10


def test_search_only_one_of_pair_brackets():
    # spans of +-20 with a 60 step: band 9 centre 4114 -> [4094, 4134] brackets; band 10 centre 4054 does not
    count_at, _ = bands(lambda b: round(4096 + 60 * (9.3 - b)), 20)
    assert rule.band_search(count_at, CFG)[:1] == (9,)
    assert rule.band_search(count_at, CFG)[3] == "ok"


def test_search_gap_near_and_error():
    # centres 4096 + 60 (9.5 - b) = 4126 (band 9), 4066 (band 10); spans +-24 (dn 48): gaps of 6 and 6 -> tie -> 9
    count_at, _ = bands(lambda b: 4096 + 30 * (19 - 2 * b), 24)
    band, lo, hi, status = rule.band_search(count_at, CFG)
    assert (band, status) == (9, "near")       # 3 * 6 = 18 <= 48
    # spans +-12 (dn 24): gaps of 18; 3 * 18 = 54 > 24 -> error
    count_at, _ = bands(lambda b: 4096 + 30 * (19 - 2 * b), 12)
    assert rule.band_search(count_at, CFG)[3] == "error"


def test_search_ends_of_range():
    # every band too fast: band 15 alone, not bracketing, far -> error on band 15
    count_at, calls = bands(lambda b: 9000 - 10 * b, 40)
    band, _, _, status = rule.band_search(count_at, CFG)
    assert (band, status) == (15, "error")
    assert [c[0] for c in calls] == [8, 8, 12, 12, 14, 14, 15, 15]
    # every band too slow: band 0
    count_at, calls = bands(lambda b: 2000 - 10 * b, 40)
    band, _, _, status = rule.band_search(count_at, CFG)
    assert (band, status) == (0, "error")
    assert [c[0] for c in calls] == [8, 8, 4, 4, 2, 2, 1, 1, 0, 0]


def test_search_zero_count_is_error():
    def count_at(band, preset):
        return 0 if band == 4 else 4096 + 60 * (7.5 - band)
    assert rule.band_search(count_at, CFG)[3] == "error"


def ring_counts(kd, d0, fref, cfg):
    """(c_lo, c_mid, c_hi) of a linear line: delay(v) = d0 - kd (v - 0.60), ring period 2 x delay."""
    return tuple(rule.trim_count(2 * (d0 - kd * (v - 0.60)), fref, cfg) for v in (0.45, 0.60, 0.75))


@pytest.mark.parametrize("fref,kvco,v_lock", [(200e6, 260e6, 0.62), (195e6, 330e6, 0.70), (205e6, 210e6, 0.50)])
def test_choose_code_against_float(fref, kvco, v_lock):
    cfg = dict(CFG, K_TRIM=10)
    kds = [(0.95 + (3.66 - 0.95) * i / 15) * 1e-9 for i in range(16)]
    d0s = [kd / 0.66 for kd in kds]                   # line delay per code, 0.66 /V of gain per ns of line
    counts = [ring_counts(kd, d0, fref, cfg) for kd, d0 in zip(kds, d0s)]
    n = 32
    fout = lambda v: n * fref + kvco * (v - v_lock)   # noqa: E731
    n_lo = rule.band_count(fout(0.45), fref, cfg)
    n_hi = rule.band_count(fout(0.75), fref, cfg)
    code, det = rule.choose_code(counts, n_lo, n_hi, cfg)
    assert det["status"] == "ok"
    assert abs(det["v_lock"] - v_lock) < 0.01
    g = cfg["G_Q8"] / 256
    tdiv = cfg["TDIV_Q8"] / 256 / fref
    z = [rule.zeta_float(kd, kvco, d0 - kd * (v_lock - 0.60) + tdiv, fref, g, n) for kd, d0 in zip(kds, d0s)]
    zt2 = cfg["ZETA2_Q8"] / 256
    want = min(range(16), key=lambda i: abs(z[i] ** 2 - zt2) if z[i] > 0 else math.inf)
    assert code == want
    for i in range(16):
        if det["zeta"][i] is not None:
            assert det["zeta"][i] == pytest.approx(z[i], rel=0.03)


def test_choose_code_errors():
    counts = [(2400, 2300, 2200)] * 16
    assert rule.choose_code(counts, 4100, 4100, CFG)[0] is None     # no Kvco
    bad = list(counts)
    bad[3] = (2400, 0, 2200)
    assert rule.choose_code(bad, 4050, 4150, CFG)[0] is None        # a zero count
    flat = [(2300, 2300, 2300)] * 16
    assert rule.choose_code(flat, 4050, 4150, CFG)[0] is None       # no Kd anywhere


def test_lock_position():
    assert rule.lock_position(4000, 4200, CFG) == 122    # 96 * 256 / 200 = 122.88
    assert rule.lock_position(4100, 4200, CFG) == 0
    assert rule.lock_position(3900, 4000, CFG) == 256
