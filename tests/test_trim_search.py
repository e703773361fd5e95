"""The trim by successive approximation (model/rule.py trim_search, the RTL's order) against the exhaustive rule
(rule.choose_code over all 16 codes) on recorded blocks: the plants of the logic bench, tests/cases/plant_CORNER.toml
at tt, ss and ff (each file's header names the osc, vcdl, pump and model runs it was written from; the ring period of
every code at the three presets came from the model bench's runs there). At 195, 200 and 205 MHz the bands' counts
are made with rule.band_count from the bands' curves (f0, k1) at the presets, rule.band_search picks the band, and
the trim counts of every code with rule.trim_count from the recorded ring periods.

The search's premise is checked on the same data: zeta (code_eval's) rises with the code over the codes with E > 0,
and the codes with E <= 0, if any, lie below them. Where it holds the pair of codes the search ends on straddles the
target, so the search and the exhaustive rule must agree."""
import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import rule  # noqa: E402

CFG = dict(rule.DEFAULT_CFG)
PRESET_V = {"lo": 0.45, "mid": 0.60, "hi": 0.75}


def recorded(corner, fref, cfg=CFG):
    """Band search on the plant's band curves, and every code's trim counts from its recorded ring periods."""
    p = tomllib.loads((ROOT / f"tests/cases/plant_{corner}.toml").read_text())
    f0, k1 = p["band"]["f0_mhz"], p["band"]["k1_mhz_per_v"]
    assert p["k2_hz_per_v2"] == 0.0

    def count_at(band, preset):
        return rule.band_count((f0[band] + k1[band] * (PRESET_V[preset] - 0.60)) * 1e6, fref, cfg)
    band, n_lo, n_mid, n_hi, status = rule.band_search(count_at, cfg)
    rings = [p["code"][f"ring_{a}_ns"] for a in ("lo", "mid", "hi")]
    counts = [tuple(rule.trim_count(rings[i][c] * 1e-9, fref, cfg) for i in range(3)) for c in range(16)]
    return band, n_lo, n_mid, n_hi, status, counts


CASES = [(corner, fref) for corner in ("tt", "ss", "ff") for fref in (195e6, 200e6, 205e6)]


@pytest.mark.parametrize("corner,fref", CASES, ids=[f"{c}_{f / 1e6:.0f}" for c, f in CASES])
def test_search_equals_exhaustive_on_recorded_rings(corner, fref):
    band, n_lo, n_mid, n_hi, status, counts = recorded(corner, fref)
    assert status == "ok"
    full, det = rule.choose_code(counts, n_lo, n_mid, n_hi, CFG)
    assert full is not None
    # the premise: zeta rises with the code over the codes with E > 0, which lie above any with E <= 0
    pos = [c for c in range(16) if det["E"][c] > 0]
    assert pos == list(range(pos[0], 16))
    zs = [det["zeta"][c] for c in pos]
    assert all(b > a for a, b in zip(zs, zs[1:])), f"zeta does not rise with the code: {zs}"
    asked = []

    def count_code(code):
        asked.append(code)
        return counts[code]
    code, d = rule.trim_search(count_code, n_lo, n_mid, n_hi, CFG)
    print(f"{corner} {fref / 1e6:.0f} MHz: band {band}, codes counted {d['visited']}, code {code} "
          f"(exhaustive {full}), zeta {d['zeta'][code]:.3f}")
    assert code == full
    assert asked == d["visited"] and len(asked) in (4, 5) and len(set(asked)) == len(asked)
    assert d["chosen_counts"] == counts[code]
    assert (d["u"], d["kv"]) == (det["u"], det["kv"])
    for c in asked:                            # each trial's arithmetic is the exhaustive rule's for that code
        assert (d["E"][c], d["metric"][c], d["above"][c]) == (det["E"][c], det["metric"][c], det["above"][c])
    # the pair straddles the target: the lower candidate below it, the upper at or above it
    assert d["lower"] + 1 == d["upper"] or d["upper"] is None
    assert not d["above"][d["lower"]] or d["lower"] == 0
    assert d["upper"] is None or d["above"][d["upper"]]


@pytest.mark.parametrize("k_trim,zeta2", [(6, 154), (10, 154), (8, 100), (8, 230)])
def test_search_equals_exhaustive_other_settings(k_trim, zeta2):
    """The same on the recorded rings with other trim windows and targets (the codes move along the range)."""
    cfg = dict(CFG, K_TRIM=k_trim, ZETA2_Q8=zeta2)
    for corner, fref in CASES:
        _, n_lo, n_mid, n_hi, _, counts = recorded(corner, fref, cfg)
        full, _ = rule.choose_code(counts, n_lo, n_mid, n_hi, cfg)
        code, _ = rule.trim_search(lambda c: counts[c], n_lo, n_mid, n_hi, cfg)
        assert code == full, f"{corner} {fref / 1e6:.0f} MHz"
