"""rtl/pll_code.sv against model/rule.py, count for count: the trim's search (trim_search: the same codes asked for in
the same order, the same code, its counts, E > 0 and above, u and error) and each trial code's evaluation (code_eval:
the same E > 0, E, metric and above, bit for bit) on random and edge-case counts (bands near the target and curved
either way, any 16-bit counts, falling or flat bands; trim counts of lines that slow with the code and of any values;
every K_TRIM, K_BAND, G_Q8, TDIV_Q8 and ZETA2_Q8; a tenth of the vectors with CTRL's trim override). pll_code alone in
Verilator (tb/code/tb_code.cpp), driven as pll_seq drives it: each code it asks for (req, rcode) answered 1 to 4 clk
cycles later with that code's three counts and counted. Trim counts of 0 or 0xFFFF are left out, as pll_seq ends
TRIM in ERROR on them before pll_code sees them (rule.trim_search's zero and saturated cases are tests/test_rule.py's).
The RTL's metric is |5 G E^2 - rhs'| with rhs' = min(rhs, 2^57) (rtl/pll_code.sv's header: the same answers and
order); the test compares it with code_eval's 5 G E^2 and that clamp.
pll_code is sequenced on one multiplier (design review K10): its setup takes at most 36 clk cycles from the edge that
takes start to the first request (or done), and each trial's evaluation 22 from the edge that takes counted to the
next request, 23 to done; every vector is held to these."""
import pathlib
import random
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import rule  # noqa: E402

SETUP_MAX, REQ_EDGES, DONE_EDGES = 36, 22, 23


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
        ovr = rng.randint(0, 15) if rng.random() < 0.1 else None
        out.append((n_lo, n_mid, n_hi, cfg, counts, ovr))
    return out


def rtl_metric(e, kv, cfg):
    """pll_code's metric of a code with E > 0: |5 G E^2 - min(rhs, 2^57)|."""
    return abs(5 * cfg["G_Q8"] * e * e - min(rule.target_rhs(kv, cfg), 1 << 57))


def test_pll_code_matches_rule(tmp_path):
    assert shutil.which("verilator"), "Verilator is missing"
    obj = tmp_path / "obj"
    subprocess.run(["verilator", "--cc", "--exe", "--build", "-j", "2", "-O1", "-Wno-fatal", "--top-module", "pll_code",
                    "-Mdir", str(obj), "-o", "tb_code", str(ROOT / "tb/code/public.vlt"), str(ROOT / "rtl/pll_code.sv"),
                    str(ROOT / "tb/code/tb_code.cpp")], check=True, capture_output=True, text=True)
    vecs = vectors(random.Random(6), 3000)
    lines = []
    for n_lo, n_mid, n_hi, cfg, counts, ovr in vecs:
        head = (n_lo, n_mid, n_hi, cfg["K_TRIM"], cfg["K_BAND"], cfg["G_Q8"], cfg["TDIV_Q8"], cfg["ZETA2_Q8"],
                int(ovr is not None), ovr or 0)
        lines.append(" ".join(map(str, head + tuple(x for row in counts for x in row))))
    out = subprocess.run([str(obj / "tb_code")], input="\n".join(lines) + "\n", capture_output=True, text=True,
                         check=True).stdout.splitlines()
    assert len(out) == len(vecs)
    wrong, paths, n_trials = [], set(), 0
    for (n_lo, n_mid, n_hi, cfg, counts, ovr), ln in zip(vecs, out):
        f = list(map(int, ln.split()))
        err, u_ok, code, u, pos, above, clo, cmid, chi, setup, req_edges, done_edges, nt = f[:13]
        trials = [f[13 + 5 * i: 18 + 5 * i] for i in range(nt)]
        n_trials += nt
        want, d = rule.trim_search(lambda c: counts[c], n_lo, n_mid, n_hi, cfg, override=ovr)
        why = []
        if setup > SETUP_MAX or req_edges > REQ_EDGES or done_edges > DONE_EDGES:
            why.append(f"setup {setup} clk edges (at most {SETUP_MAX}), a trial to the next request {req_edges} "
                       f"(at most {REQ_EDGES}), the last to done {done_edges} (at most {DONE_EDGES})")
        setup_ok = d["setup"] == "ok"
        evaluated = [c for c in d["visited"] if c in d["E"]]
        if [t[0] for t in trials] != evaluated:
            why.append(f"codes evaluated {[t[0] for t in trials]}, rule {evaluated} (counted {d['visited']})")
        else:
            for c, epos, e, metric, ab in trials:
                ev = rule.code_eval(*counts[c], d["u"], d["kv"], cfg)
                got = (epos, e if epos else None, metric if epos else None, ab)
                exp = (int(ev["E"] > 0), ev["E"] if ev["E"] > 0 else None,
                       rtl_metric(ev["E"], d["kv"], cfg) if ev["E"] > 0 else None, int(ev["above"]))
                if got != exp:
                    why.append(f"code {c}: (E > 0, E, metric, above) {got}, rule {exp}")
        if want is None:
            if not err:
                why.append(f"pll_code code {code}, rule error {d['cause']}")
        else:
            cp = int(setup_ok and d["metric"][want] is not None)
            ca = int(setup_ok and bool(d["above"][want]))
            got = (err, u_ok, code, pos, above, (clo, cmid, chi))
            exp = (0, int(setup_ok), want, cp, ca, d["chosen_counts"])
            if got != exp or (setup_ok and u != d["u"]):
                why.append(f"(err, u_ok, code, E > 0, above, counts) {got} u {u}; rule {exp} u {d['u']}")
        if why:
            wrong.append(f"({n_lo}, {n_mid}, {n_hi}) {cfg} override {ovr}: " + "; ".join(why))
        if ovr is not None:
            paths.add("override" if setup_ok else "override after a setup error")
        elif want is not None:
            paths.add("u=0" if d["u"] == 0 else "u=256" if d["u"] == 256 else
                      "lower" if d["u"] <= 128 else "upper")
            paths.add("fifth trial" if len(d["visited"]) == 5 else "four trials")
            if d["upper"] is None:
                paths.add("every bit kept")
            if any(d["E"][c] <= 0 for c in d["visited"]):
                paths.add("E <= 0 kept")
        elif d["kv"] is not None:
            paths.add("KV<=0" if d["kv"] <= 0 else "no code")
        else:
            paths.add("no rising band")
    print(f"{len(vecs)} vectors, {n_trials} trial codes evaluated; paths: {sorted(paths)}")
    assert not wrong, f"{len(wrong)} vectors differ:\n" + "\n".join(wrong[:5])
    assert paths >= {"u=0", "u=256", "lower", "upper", "KV<=0", "no code", "no rising band", "fifth trial",
                     "four trials", "every bit kept", "E <= 0 kept", "override", "override after a setup error"}
