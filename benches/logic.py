"""Logic bench of pll_ctrl (row logic_bench, figure logic.failures).

Builds the Verilator model of rtl/ with the C++ harness (tb/logic/harness.cpp: the per-cycle plant of model/plant.py
around the controller), runs each case below on the plant of its corner (tests/cases/plant_CORNER.toml), and adds to
the harness's own checks the comparison with model/rule.py: the band search replayed on the counts the controller
took (same bands, same presets, same order, the chosen band's count at vpre_mid included), the same band, counts
(BAND_NLO, BAND_NMID, BAND_NHI) and status, and the same trim code and lock position from the trim counts read back
through KD_TABLE.

Prints `case NAME: pass` or `case NAME: FAIL reasons` for each case and `failures = N` (failed cases). Exits
non-zero only when it cannot run: a build error, a crash, a case that did not finish.

Short windows: the bench writes TIME_CFG so that BIAS lasts 256 clk cycles instead of 1024; the count windows
(K_TRIM = 8, K_BAND = 15, K_LOCK = 12) are the reset values.
"""
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import rule  # noqa: E402

OUT = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/run")
OBJ = ROOT / "build/logic/obj"
EXE = OBJ / "logic_bench"

A_TIME_CFG = 0x34
WRITES = [(A_TIME_CFG, (16 << 8) | 16)]       # BIAS 16 x 16 = 256 clk cycles; ACQ_TIMEOUT 16 x 256 (reset value)
CFG = dict(rule.DEFAULT_CFG)

N = 32


def plant_fref_at(corner, band, preset_v, k2=0.0):
    """fref that puts the target N*fref at band's frequency at preset_v (a band edge), on bands of curvature k2."""
    p = tomllib.loads((ROOT / f"tests/cases/plant_{corner}.toml").read_text())
    dv = preset_v - 0.60
    f = p["band"]["f0_mhz"][band] * 1e6 + p["band"]["k1_mhz_per_v"][band] * 1e6 * dv + k2 * dv * dv
    return f / N


def overlap_fref(corner, band):
    """fref with the target in the middle of the overlap of band and band + 1."""
    p = tomllib.loads((ROOT / f"tests/cases/plant_{corner}.toml").read_text())
    f0, k1 = p["band"]["f0_mhz"], p["band"]["k1_mhz_per_v"]
    lo_edge = f0[band] - 0.15 * k1[band]            # band's bottom (0.45 V)
    hi_edge = f0[band + 1] + 0.15 * k1[band + 1]    # the slower band's top (0.75 V)
    assert hi_edge > lo_edge, "no overlap"
    return (lo_edge + hi_edge) / 2 * 1e6 / N


def gap_fref(corner, band, k1_scale, beyond):
    """fref with the target beyond band's top edge by a share of its span, on a plant whose slopes are scaled."""
    p = tomllib.loads((ROOT / f"tests/cases/plant_{corner}.toml").read_text())
    f0, k1 = p["band"]["f0_mhz"][band], p["band"]["k1_mhz_per_v"][band] * k1_scale
    return (f0 + 0.15 * k1 + beyond * 0.30 * k1) * 1e6 / N


# The near-limit cases' targets beyond band 9's top, in shares of its preset span (0.3 of the plant's slope: 14
# counts): the boundary 3 x 4 <= 14 < 3 x 5; the harness's counts put the first at a distance of 4, the second at 5.
NEAR_IN, NEAR_OUT = 0.30, 0.36

CASES = []
for corner in ("tt", "ss", "ff"):
    for fref in (195e6, 200e6, 205e6):
        CASES.append(dict(name=f"lock_{corner}_{fref / 1e6:.0f}", corner=corner, fref=fref, scenario="lock"))
CASES += [
    dict(name="band_edge_tt", corner="tt", fref=plant_fref_at("tt", 6, 0.45), scenario="lock",
         about="target at band 6's bottom edge (0.45 V)"),
    dict(name="overlap_tt", corner="tt", fref=overlap_fref("tt", 12), scenario="lock",
         about="target in the middle of the overlap of bands 12 and 13"),
    dict(name="range_top_ff", corner="ff", fref=plant_fref_at("ff", 0, 0.75) - 0.05e6, scenario="lock",
         about="target 1.6 MHz under the top of the fastest band at ff"),
    dict(name="gap_near_tt", corner="tt", fref=gap_fref("tt", 9, 0.5, 0.1), scenario="lock", k1_scale=0.5,
         want_status="near", about="bands of half the slope leave gaps: the target 0.03 V beyond band 9's top"),
    dict(name="curved_tt", corner="tt", fref=plant_fref_at("tt", 9, 0.70, -250e6), scenario="lock", k2=-250e6,
         about="curved bands (k2 = -250 MHz/V^2: slope 1.3 k1 at 0.45 V, 0.7 k1 at 0.75 V), the target away from "
               "0.60 V: Kvco and the lock voltage from the three counts, not the secant"),
    dict(name="no_band_reaches", corner="tt", fref=200e6, scenario="no_band", band_shift=1.5e9,
         about="every band 1.5 GHz too fast: calibration cannot succeed"),
    dict(name="stopped_clk", corner="tt", fref=200e6, scenario="stop_clk"),
    dict(name="stopped_fb", corner="tt", fref=200e6, scenario="stop_fb"),
    dict(name="stuck_near_low", corner="tt", fref=200e6, scenario="stuck_low"),
    dict(name="stuck_near_high", corner="tt", fref=200e6, scenario="stuck_high", shift_after_lock=-300e6),
    dict(name="loss_of_lock_research", corner="tt", fref=200e6, scenario="research", shift_after_lock=-150e6),
    dict(name="registers", corner="tt", fref=200e6, scenario="registers"),
    dict(name="override", corner="tt", fref=200e6, scenario="override", ovr_band=9, ovr_code=12,
         writes=[(0x08, 9 << 8), (0x0C, 12 << 8), (0x00, 0x000F)]),
    # design review K12: a normal start (RUN = 0 for 200 clk cycles, then RUN = 1) leaves STATUS clean
    dict(name="clean_start_tt", corner="tt", fref=200e6, scenario="clean_start"),
    # design review K9, K11: RESTART (or RUN = 0 for 100 clk cycles) at times spread over TRIM, BAND and CODE; each
    # trial must give the clean run's 48 trim counts, band, band counts, code and u. In BAND most trials come 20,
    # 400 or 1200 clk cycles into a count (its WAIT, its first edges): a band count stopped there is still short of
    # 2^K_TRIM edges when TRIM begins again
    dict(name="restart_trim_tt", corner="tt", fref=200e6, scenario="restart", restart_state=2, restart_n=14),
    dict(name="restart_band_tt", corner="tt", fref=200e6, scenario="restart", restart_state=3, restart_n=8,
         restart_offsets=(-1, 20, 400, 1200)),
    dict(name="restart_code_tt", corner="tt", fref=200e6, scenario="restart", restart_state=4, restart_n=3),
    dict(name="run0_trim_tt", corner="tt", fref=200e6, scenario="restart", restart_state=2, restart_n=4,
         run0_clk=100),
    dict(name="run0_band_tt", corner="tt", fref=200e6, scenario="restart", restart_state=3, restart_n=3,
         restart_offsets=(20, 400, 1200), run0_clk=100),
    # design review K11: RESTART from ERROR (every band 1.5 GHz too fast, then the plant back)
    dict(name="restart_from_error_tt", corner="tt", fref=200e6, scenario="restart_error", band_shift=1.5e9,
         shift_after_error=0.0),
    # design review K11: W1C on LOL, WD_CLK and WD_FB with their causes gone
    dict(name="w1c_tt", corner="tt", fref=200e6, scenario="w1c"),
    # design review K11: the near rule's limit (3 x distance <= n_hi - n_lo) one count either side, on bands of 0.3
    # of their slope (gaps wider than two thirds of a band's span, so the target stays nearer band 9 than band 8)
    dict(name="near_limit_in_tt", corner="tt", fref=gap_fref("tt", 9, 0.3, NEAR_IN), scenario="lock", k1_scale=0.3,
         want_status="near", near_limit="in",
         about="the target a third of band 9's span beyond its top, less a count: near, and locked"),
    dict(name="near_limit_out_tt", corner="tt", fref=gap_fref("tt", 9, 0.3, NEAR_OUT), scenario="no_band",
         k1_scale=0.3, want_status="error", near_limit="out",
         about="the target a third of band 9's span beyond its top, and a count more: ERROR cause 1"),
    # design review, the calibrated loop's minor points: LOCK_TIME of an acquisition without AUTO (no band search)
    dict(name="relock_no_auto_tt", corner="tt", fref=200e6, scenario="relock_no_auto", writes=[(0x00, 0x0001)]),
]


# Scenarios that calibrate: model/rule.py replays the (last) band search and the code choice on their counts. A
# restart case's lines are its clean run's (its trials print no counts; the harness compares them with it).
RULE_SCENARIOS = ("lock", "no_band", "research", "clean_start", "restart", "restart_error", "w1c", "relock_no_auto")


def build():
    OBJ.mkdir(parents=True, exist_ok=True)
    srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    cmd = ["verilator", "--cc", "--exe", "--build", "-j", "2", "-O2", "-Wno-fatal", "-Wno-UNUSEDSIGNAL",
           "--top-module", "pll_ctrl", "-Mdir", str(OBJ), "-o", "logic_bench",
           str(ROOT / "tb/logic/public.vlt"), *srcs, str(ROOT / "tb/logic/harness.cpp"),
           "-CFLAGS", f"-O2 -std=c++17 -I{ROOT / 'tb/logic'}"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    (OUT / "build.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not EXE.exists():
        sys.stdout.write(r.stdout + r.stderr)
        raise SystemExit("bench error: the Verilator build failed")


def case_file(c):
    p = tomllib.loads((ROOT / f"tests/cases/plant_{c['corner']}.toml").read_text())
    if "k1_scale" in c:                             # a plant whose bands leave gaps
        p["band"]["k1_mhz_per_v"] = [k * c["k1_scale"] for k in p["band"]["k1_mhz_per_v"]]
    if "k2" in c:                                   # a plant whose bands are curved
        p["k2_hz_per_v2"] = c["k2"]
    arr = lambda xs, s: " ".join(repr(x * s) for x in xs)  # noqa: E731
    lines = [f"scenario {c['scenario']}", f"fref {c['fref']!r}", f"n {p['n']}", f"icp {p['icp_a']!r}",
             f"c_lf {p['c_lf_f']!r}", f"t_div {p['t_div_s']!r}", f"e_off {p['e_off_s']!r}", f"tw {p['tw_s']!r}",
             f"v_min {p['v_min']!r}", f"v_max {p['v_max']!r}", f"v0 {p['v0']!r}", f"k2 {p['k2_hz_per_v2']!r}",
             f"f0 {arr(p['band']['f0_mhz'], 1e6)}", f"k1 {arr(p['band']['k1_mhz_per_v'], 1e6)}",
             f"dlo {arr(p['code']['delay_lo_ns'], 1e-9)}", f"dmid {arr(p['code']['delay_mid_ns'], 1e-9)}",
             f"dhi {arr(p['code']['delay_hi_ns'], 1e-9)}", f"kd {arr(p['code']['kd_mid_ns_per_v'], 1e-9)}",
             f"rlo {arr(p['code']['ring_lo_ns'], 1e-9)}", f"rmid {arr(p['code']['ring_mid_ns'], 1e-9)}",
             f"rhi {arr(p['code']['ring_hi_ns'], 1e-9)}",
             "e0 1e-9", "max_clk 1500000"]
    for k in ("band_shift", "shift_after_lock", "ovr_band", "ovr_code", "restart_state", "restart_n", "run0_clk",
              "shift_after_error"):
        if k in c:
            lines.append(f"{k} {c[k]!r}")
    if "restart_offsets" in c:
        lines.append("restart_offsets " + " ".join(str(o) for o in c["restart_offsets"]))
    for a, d in WRITES + c.get("writes", []):
        lines.append(f"wr {a:#x} {d:#x}")
    return "\n".join(lines) + "\n"


def parse(out):
    r = {"checks": [], "searches": [], "trim": {}, "kd": {}, "result": None, "end": False}
    for ln in out.splitlines():
        if ln.startswith("check "):
            _, name, verdict, *why = ln.split(" ", 3)
            r["checks"].append((name, verdict == "pass", why[0] if why else ""))
        elif ln.startswith("search_start"):
            r["searches"].append([])
        elif ln.startswith("meas "):
            m = re.match(r"meas band=(\d+) preset=(lo|mid|hi) count=(\d+)", ln)
            r["searches"][-1].append((int(m[1]), m[2], int(m[3])))
        elif ln.startswith("trimmeas "):
            m = re.match(r"trimmeas code=(\d+) preset=(\d+) count=(\d+)", ln)
            r["trim"][(int(m[1]), int(m[2]))] = int(m[3])
        elif ln.startswith("kd "):
            m = re.match(r"kd code=(\d+) lo=(\d+) mid=(\d+) hi=(\d+)", ln)
            r["kd"][int(m[1])] = (int(m[2]), int(m[3]), int(m[4]))
        elif ln.startswith("result "):
            r["result"] = {k: float(v) if "." in v else int(v, 0) for k, v in
                           (kv.split("=") for kv in ln.split()[1:])}
        elif ln == "end":
            r["end"] = True
    return r


def replay_search(meas, cfg):
    """Run rule.band_search on the counts the controller took, in order; a different band or preset is a fault."""
    seq = list(meas)
    wrong = []

    def count_at(band, preset):
        if not seq:
            wrong.append(f"the rule asks band {band} {preset} after the controller stopped counting")
            return 0
        b, p, n = seq.pop(0)
        if (b, p) != (band, preset):
            wrong.append(f"the rule counts band {band} {preset}, the controller band {b} {p}")
        return n
    res = rule.band_search(count_at, cfg)
    if seq:
        wrong.append(f"the controller took {len(seq)} more counts than the rule")
    return res, wrong


def rule_checks(c, r):
    """The controller's band, status, code and lock position against model/rule.py on the same counts."""
    checks = []
    res = r["result"]
    if not r["searches"]:
        return [("rule_band_search", False, "no band search recorded")]
    band, n_lo, n_mid, n_hi, status = (res2 := replay_search(r["searches"][-1], CFG))[0]
    wrong = res2[1]
    checks.append(("rule_search_steps", not wrong, "; ".join(wrong[:2])))
    st = res["status"]
    rtl_err = (st >> 7) & 1
    rtl_status = "error" if rtl_err and ((st >> 8) & 7) == 1 else ("near" if (st >> 11) & 1 else "ok")
    if "near_limit" in c:
        # one count from the near rule's limit: inside, 3 d <= span < 3 (d + 1); outside, 3 (d - 1) <= span < 3 d
        t = rule.band_target(CFG)
        d, span = rule._dist(n_lo, n_hi, t), n_hi - n_lo
        edge = (3 * d <= span < 3 * (d + 1)) if c["near_limit"] == "in" else (3 * (d - 1) <= span < 3 * d)
        print(f"# {c['name']}: band {band}, n_lo {n_lo}, n_hi {n_hi}, distance {d}, span {span}: 3 x {d} = {3 * d} "
              f"{'<=' if 3 * d <= span else '>'} {span}, rule {status}, controller {rtl_status}")
        checks.append(("near_limit_margin", edge, f"distance {d}, span {span}: not one count "
                       f"{'inside' if c['near_limit'] == 'in' else 'outside'} the limit 3 d <= span"))
    if "want_status" in c:
        checks.append(("search_status", status == c["want_status"] == rtl_status,
                       f"wanted {c['want_status']}: rule {status}, controller {rtl_status}"))
    if c["scenario"] == "no_band":
        checks.append(("rule_status", status == "error" and rtl_status == "error",
                       f"rule {status}, controller {rtl_status}"))
        return checks
    checks.append(("rule_band", (band, n_lo, n_mid, n_hi, status) ==
                   (res["band"], res["nlo"], res["nmid"], res["nhi"], rtl_status),
                   f"rule band {band} ({n_lo}, {n_mid}, {n_hi}) {status}; controller band {res['band']} "
                   f"({res['nlo']}, {res['nmid']}, {res['nhi']}) {rtl_status}"))
    if c["scenario"] == "restart_error":           # the first search, before RESTART, ended in error
        first, wrong0 = replay_search(r["searches"][0], CFG)
        checks.append(("rule_first_search", len(r["searches"]) == 2 and not wrong0 and first[4] == "error",
                       f"{len(r['searches'])} searches; the first: rule {first[4]}; " + "; ".join(wrong0[:2])))
    if c["scenario"] == "relock_no_auto":
        checks.append(("one_search", len(r["searches"]) == 1, f"{len(r['searches'])} band searches without AUTO"))
    kd = [r["kd"].get(i) for i in range(16)]
    trim = [tuple(r["trim"].get((i, p)) for p in range(3)) for i in range(16)]
    checks.append(("kd_table_read", kd == trim, "KD_TABLE differs from the counts the controller took"))
    code, det = rule.choose_code(kd, n_lo, n_mid, n_hi, CFG)
    checks.append(("rule_code", code == res["code"] and det["u"] == res["u"],
                   f"rule code {code} u {det['u']}; controller code {res['code']} u {res['u']}"))
    if code is not None:
        z = det["zeta"][code]
        print(f"# {c['name']}: band {band} ({status}), n_lo {n_lo}, n_mid {n_mid}, n_hi {n_hi}, "
              f"v_lock {det['v_lock']:.3f} V, slope at u {det['kv'] / 256:.1f} counts/0.30 V (secant {n_hi - n_lo}), "
              f"code {code}, zeta estimate {z:.3f}, lock time {res['lock_time']} clk cycles, "
              f"final error {res['e_ps']:.1f} ps")
    return checks


def main():
    t0 = time.process_time()
    c0 = os.times()
    OUT.mkdir(parents=True, exist_ok=True)
    build()
    c1 = os.times()
    build_cpu = (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
    if "--build-only" in sys.argv[1:]:
        return
    failures = 0
    child_cpu = 0.0
    for c in CASES:
        cf = OUT / f"{c['name']}.case"
        cf.write_text(case_file(c))
        ts = os.times()
        p = subprocess.run([str(EXE), str(cf)], capture_output=True, text=True)
        te = os.times()
        child_cpu += (te.children_user - ts.children_user) + (te.children_system - ts.children_system)
        (OUT / f"{c['name']}.log").write_text(p.stdout + p.stderr)
        r = parse(p.stdout)
        if p.returncode != 0 or not r["end"]:
            sys.stdout.write(p.stdout[-2000:] + p.stderr[-2000:])
            raise SystemExit(f"bench error: case {c['name']} did not finish (exit {p.returncode})")
        checks = list(r["checks"])
        if c["scenario"] in RULE_SCENARIOS and r["result"] is not None:
            checks += rule_checks(c, r)
        bad = [f"{n}: {why}" for n, ok, why in checks if not ok]
        if not checks:
            bad = ["no check ran"]
        if bad:
            failures += 1
            print(f"case {c['name']}: FAIL " + "; ".join(bad))
        else:
            print(f"case {c['name']}: pass ({len(checks)} checks)")
    print(f"# CPU time: {time.process_time() - t0 + build_cpu + child_cpu:.1f} s (Verilator build {build_cpu:.1f} s, "
          f"cases {child_cpu:.1f} s)")
    print(f"failures = {failures}")
    print(f"cpu_bench_min = {(time.process_time() - t0 + build_cpu + child_cpu) / 60:.4g}")


if __name__ == "__main__":
    main()
