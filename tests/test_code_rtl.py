"""rtl/pll_code.sv against model/rule.py's choose_code, count for count: the same code, u and error on random and
edge-case counts (bands near the target and curved either way, any 16-bit counts, falling or flat bands, every
K_TRIM, K_BAND, G_Q8, TDIV_Q8 and ZETA2_Q8). pll_code alone in Verilator (tb/code/tb_code.cpp), the trim-count
table answering rcode combinationally as pll_kd_table's read port does; trim counts of 0 or 0xFFFF are left out, as
pll_seq ends TRIM in ERROR on them before pll_code runs. pll_code is sequenced on one multiplier (design review
K10): done comes at most 343 clk cycles after the cycle that takes start (324 + 2 K_TRIM + 7 - K_BAND with the
division, 7 fewer without), within the 400 that the specification's lock row (10 us = 1000 cycles, counted from the
end of band search) leaves it beside the rest of the acquisition (about 210); every vector is held to that bound."""
import pathlib
import random
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import rule  # noqa: E402


def vectors(rng, n):
    out = []
    for _ in range(n):
        kt, kb = rng.randint(4, 10), rng.randint(8, 15)
        t = 1 << (kb - 3)
        kind = rng.random()
        if kind < 0.5:      # a band near the target, its halves unequal (curved), off by a count either way
            span = rng.randint(2, max(3, t // 40))
            n_lo = t - rng.randint(-span // 3, span + span // 3)
            m1 = max(0, int(span / 2 * rng.uniform(0.5, 1.5))) + rng.randint(-1, 1)
            m2 = max(0, span - m1) + rng.randint(-1, 1)
            n_mid, n_hi = n_lo + m1, n_lo + m1 + m2
        elif kind < 0.8:    # any counts, mostly rising
            n_lo, n_mid, n_hi = sorted(rng.randint(0, 65535) for _ in range(3))
            if rng.random() < 0.2:
                n_lo, n_mid, n_hi = (rng.randint(0, 65535) for _ in range(3))
        else:               # the ends: zero, the target itself, saturated, flat
            n_lo = rng.choice([0, 1, t - 1, t, t + 1])
            n_mid = rng.choice([n_lo + 1, t, 65535, 65534, n_lo])
            n_hi = rng.choice([65535, n_mid + 1, n_mid, t + 1])
        n_lo, n_mid, n_hi = (min(65535, max(0, x)) for x in (n_lo, n_mid, n_hi))
        cfg = dict(rule.DEFAULT_CFG, K_TRIM=kt, K_BAND=kb, G_Q8=rng.randint(0, 255), TDIV_Q8=rng.randint(0, 255),
                   ZETA2_Q8=rng.randint(0, 1023))
        if rng.random() < 0.7:  # lines that slow with the code, each falling by up to 1/8 a half
            base = rng.randint(100, 60000)
            counts = []
            for c in range(16):
                lo = max(3, min(65533, int(base * (1 + 0.1 * c))))
                d1, d2 = rng.randint(0, lo // 8), rng.randint(0, lo // 8)
                counts.append((lo, max(2, lo - d1), max(1, lo - d1 - d2)))
        else:
            counts = [tuple(rng.randint(1, 65534) for _ in range(3)) for _ in range(16)]
        out.append((n_lo, n_mid, n_hi, cfg, counts))
    return out


def test_pll_code_matches_rule(tmp_path):
    assert shutil.which("verilator"), "Verilator is missing"
    obj = tmp_path / "obj"
    subprocess.run(["verilator", "--cc", "--exe", "--build", "-j", "2", "-O1", "-Wno-fatal", "--top-module", "pll_code",
                    "-Mdir", str(obj), "-o", "tb_code", str(ROOT / "rtl/pll_code.sv"),
                    str(ROOT / "tb/code/tb_code.cpp")], check=True, capture_output=True, text=True)
    vecs = vectors(random.Random(6), 3000)
    lines = []
    for n_lo, n_mid, n_hi, cfg, counts in vecs:
        head = (n_lo, n_mid, n_hi, cfg["K_TRIM"], cfg["K_BAND"], cfg["G_Q8"], cfg["TDIV_Q8"], cfg["ZETA2_Q8"])
        lines.append(" ".join(map(str, head + tuple(x for row in counts for x in row))))
    out = subprocess.run([str(obj / "tb_code")], input="\n".join(lines) + "\n", capture_output=True, text=True,
                         check=True).stdout.splitlines()
    assert len(out) == len(vecs)
    wrong, paths = [], set()
    for (n_lo, n_mid, n_hi, cfg, counts), ln in zip(vecs, out):
        err, code, u, cycles = map(int, ln.split())
        want, det = rule.choose_code(counts, n_lo, n_mid, n_hi, cfg)
        ok = err == 1 if want is None else (err, code, u) == (0, want, det["u"])
        if not ok:
            wrong.append(f"({n_lo}, {n_mid}, {n_hi}) {cfg}: pll_code err {err} code {code} u {u}; "
                         f"rule {want} u {det['u']} KV {det['kv']}")
        assert cycles <= 343
        if want is not None:
            paths.add("u=0" if det["u"] == 0 else "u=256" if det["u"] == 256 else
                      "lower" if det["u"] <= 128 else "upper")
        elif det["kv"] is not None:
            paths.add("KV<=0" if det["kv"] <= 0 else "no code")
    assert not wrong, "\n".join(wrong[:5])
    assert paths == {"u=0", "u=256", "lower", "upper", "KV<=0", "no code"}
