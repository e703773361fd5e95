"""Logic bench of pll_ctrl (row logic_bench, figure logic.failures).

Builds the Verilator model of rtl/ with the C++ harness (tb/logic/harness.cpp: the per-cycle plant of model/plant.py
around the controller), runs each case below on the plant of its corner (tests/cases/plant_CORNER.toml), and adds to
the harness's own checks the comparison with model/rule.py, for every calibration a case prints (a band search and
the trim after it, to ACQUIRE or ERROR): rule.band_search replayed on the band counts the controller took (same
bands, same presets, same order, the chosen band's count at vpre_mid included), then rule.trim_search replayed on the
trial codes' counts it took (the same codes in the same order, each at vpre_lo, vpre_mid, vpre_hi; with CTRL.TRIM_OVR
the override code alone); the same band, band counts and status, the same code, its three counts, its E > 0 and
above, u, and the same ERROR and cause where the rule ends in error. The registers read back at the end (BAND, TRIM,
BAND_NLO/NMID/NHI, TRIM_CLO/CMID/CHI, ULOCK) must hold the last calibration's results, and every calibration that
ends in ACQUIRE must take DECIDE_CLKS clk cycles from its last trim count to ACQUIRE.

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
# clk edges from the edge that takes the last trial code's count at vpre_hi to the edge that enters ACQUIRE (its
# evaluation in pll_code, the decision, the sequencer's step); the preset reaches the pins one edge later and hold
# = 0 WAIT + 2 edges after ACQUIRE begins (rtl/pll_seq.sv's header; LOCK_TIME counts from that last count)
DECIDE_CLKS = 25
DECIDE_NO_EVAL = 3      # the same with TRIM_OVR after a setup error: the code is counted, not evaluated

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
# counts): the boundary 3 x 4 <= 14 < 3 x 5; the harness's counts put the first at a distance of 4, the second at 5
# (with the oscillator's phase started at BAND's start; 0.23-0.27 and 0.30-0.34 give these distances and spans).
NEAR_IN, NEAR_OUT = 0.25, 0.32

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
    # design review K9, K11: RESTART (or RUN = 0 for 100 clk cycles) at times spread over BAND and TRIM, and at
    # points of pll_code's work (its setup and each trial's evaluation); each trial must give the clean run's counts
    # (every one, in order), band, band counts, code, its counts and u. Most trials come 20, 400 or 1200 clk cycles
    # into a count (its WAIT, its first edges): a count stopped there is still far from its end when the next
    # calibration's first count begins
    dict(name="restart_trim_tt", corner="tt", fref=200e6, scenario="restart", restart_state=2, restart_n=14,
         restart_offsets=(-1, 20, 400, 1200)),
    dict(name="restart_band_tt", corner="tt", fref=200e6, scenario="restart", restart_state=3, restart_n=8,
         restart_offsets=(-1, 20, 400, 1200)),
    # the setup and each trial's evaluation (five starts of pll_code at tt), each 2, 12 and 22 cycles in
    dict(name="restart_code_tt", corner="tt", fref=200e6, scenario="restart", restart_state=2, restart_n=15,
         restart_code=1, restart_offsets=(2, 12, 22)),
    dict(name="run0_trim_tt", corner="tt", fref=200e6, scenario="restart", restart_state=2, restart_n=4,
         run0_clk=100, restart_offsets=(20, 400, 1200)),
    dict(name="run0_band_tt", corner="tt", fref=200e6, scenario="restart", restart_state=3, restart_n=3,
         restart_offsets=(20, 400, 1200), run0_clk=100),
    # design review K11: RESTART from ERROR (every band 1.5 GHz too fast, then the plant back)
    dict(name="restart_from_error_tt", corner="tt", fref=200e6, scenario="restart_error", band_shift=1.5e9,
         shift_after_error=0.0),
    # design review K11: W1C on LOL, WD_CLK and WD_FB with their causes gone
    dict(name="w1c_tt", corner="tt", fref=200e6, scenario="w1c"),
    # design review K11, K12 during calibration: fb_cnt stopped 100 clk cycles inside a count, at points of the band
    # search (counts 0, 5 and 10: the first trial band at vpre_lo, the third at vpre_hi, the chosen band at vpre_mid)
    # and of the trim (counts 0, 4, 8 and 11: the first trial code at vpre_lo, the second at vpre_mid, the third and
    # fourth at vpre_hi): WD_FB set; a trim count ends at 0 (ERROR, cause 2), a band count loses edges and the
    # search goes on with it (model/rule.py on the same counts)
    *(dict(name=f"wd_fb_band_{k}_tt", corner="tt", fref=200e6, scenario="wd_fb", wd_state=3, wd_count=k,
           wd_offset=1000, wd_stop=100) for k in (0, 5, 10)),
    *(dict(name=f"wd_fb_trim_{k}_tt", corner="tt", fref=200e6, scenario="wd_fb", wd_state=2, wd_count=k,
           wd_offset=200, wd_stop=100) for k in (0, 4, 8, 11)),
    # design review K11: the near rule's limit (3 x distance <= n_hi - n_lo) one count either side, on bands of 0.3
    # of their slope (gaps wider than two thirds of a band's span, so the target stays nearer band 9 than band 8)
    dict(name="near_limit_in_tt", corner="tt", fref=gap_fref("tt", 9, 0.3, NEAR_IN), scenario="lock", k1_scale=0.3,
         want_status="near", near_limit="in",
         about="the target a third of band 9's span beyond its top, less a count: near, and locked"),
    dict(name="near_limit_out_tt", corner="tt", fref=gap_fref("tt", 9, 0.3, NEAR_OUT), scenario="no_band",
         k1_scale=0.3, want_status="error", near_limit="out",
         about="the target a third of band 9's span beyond its top, and a count more: ERROR cause 1"),
    # the trim's search at its ends and on codes with Kd_eff <= 0 (model/rule.py trim_search): ZETA_CFG written so
    # that every code is above the target (no bit kept: code 0 counted as a fifth trial, and taken) or below it (every
    # bit kept: code 15, no upper candidate); bands of 15 times the plant's slope, where codes 0-11 have Kd_eff <= 0
    # (below: no proportional gain), and of 20 times, where no code has it (ERROR, cause 3); the override on a code
    # with Kd_eff <= 0 (taken all the same, KD_POS = 0). The loop is not judged in these (scenario calibrate)
    dict(name="fifth_trial_tt", corner="tt", fref=200e6, scenario="calibrate", writes=[(0x30, 4)],
         want_codes=[8, 4, 2, 1, 0], want_code=0),
    dict(name="all_kept_tt", corner="tt", fref=200e6, scenario="calibrate", writes=[(0x30, 1023)],
         want_codes=[8, 12, 14, 15], want_code=15),
    dict(name="kd_eff_nonpos_tt", corner="tt", fref=200e6, scenario="calibrate", k1_scale=15,
         want_codes=[8, 12, 14, 15], want_code=15),
    dict(name="no_code_tt", corner="tt", fref=200e6, scenario="no_band", k1_scale=20, want_cause=3),
    dict(name="override_kd_eff_nonpos_tt", corner="tt", fref=200e6, scenario="calibrate", k1_scale=15, ovr_code=0,
         writes=[(0x0C, 0 << 8), (0x00, 0x000B)], want_codes=[0], want_code=0),
    # the setup's error: fb_cnt stopped 2000 clk cycles in the chosen band's count at vpre_mid, so that the band's
    # count no longer rises from vpre_lo to vpre_mid (ERROR, cause 3); with the trim's override the override code is
    # counted, not evaluated, and taken, with the middle preset
    dict(name="setup_error_tt", corner="tt", fref=200e6, scenario="wd_fb", wd_state=3, wd_count=10, wd_offset=1000,
         wd_stop=2000, want_cause=3),
    dict(name="override_setup_error_tt", corner="tt", fref=200e6, scenario="wd_fb", wd_state=3, wd_count=10,
         wd_offset=1000, wd_stop=2000, ovr_code=12, writes=[(0x0C, 12 << 8), (0x00, 0x000B)], want_codes=[12],
         want_code=12),
    # design review, the calibrated loop's minor points: LOCK_TIME of an acquisition without AUTO (no band search)
    dict(name="relock_no_auto_tt", corner="tt", fref=200e6, scenario="relock_no_auto", writes=[(0x00, 0x0001)]),
]


# Every calibration a case prints is replayed through model/rule.py (a restart case's lines are its clean run's: its
# trials print no counts, and the harness compares each trial's counts and registers with the clean run's). The
# registers case starts a band search it does not finish (no calibration ends there).
ERR_CAUSE = {"no_band": 1, "zero": 2, "setup": 3, "no_code": 3, "saturated": 4}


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
              "shift_after_error", "restart_code", "wd_state", "wd_count", "wd_offset", "wd_stop", "want_cause"):
        if k in c:
            lines.append(f"{k} {c[k]!r}")
    if "restart_offsets" in c:
        lines.append("restart_offsets " + " ".join(str(o) for o in c["restart_offsets"]))
    for a, d in WRITES + c.get("writes", []):
        lines.append(f"wr {a:#x} {d:#x}")
    return "\n".join(lines) + "\n"


def _fields(ln):
    return {k: float(v) if "." in v else int(v, 0) for k, v in (kv.split("=") for kv in ln.split()[1:] if "=" in kv)}


def parse(out):
    """The harness's lines: its checks, each calibration (from search_start: band counts, trim counts, its end),
    the result registers, decide_clks."""
    r = {"checks": [], "cals": [], "result": None, "end": False}
    for ln in out.splitlines():
        if ln.startswith("check "):
            _, name, verdict, *why = ln.split(" ", 3)
            r["checks"].append((name, verdict == "pass", why[0] if why else ""))
        elif ln.startswith("search_start"):
            r["cals"].append({"band": [], "trim": [], "end": None, "decide": None})
        elif ln.startswith("meas "):
            m = re.match(r"meas band=(\d+) preset=(lo|mid|hi) count=(\d+)", ln)
            r["cals"][-1]["band"].append((int(m[1]), m[2], int(m[3])))
        elif ln.startswith("trimmeas "):
            m = re.match(r"trimmeas code=(\d+) preset=(\d+) count=(\d+)", ln)
            r["cals"][-1]["trim"].append((int(m[1]), int(m[2]), int(m[3])))
        elif ln.startswith("cal_end "):
            r["cals"][-1]["end"] = _fields(ln)
        elif ln.startswith("decide_clks "):
            r["cals"][-1]["decide"] = int(ln.split()[1])
        elif ln.startswith("result "):
            r["result"] = _fields(ln)
        elif ln == "end":
            r["end"] = True
    return r


def replay_search(meas, cfg, override=None):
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
    res = rule.band_search(count_at, cfg, override=override)
    if seq:
        wrong.append(f"the controller took {len(seq)} more band counts than the rule")
    return res, wrong


def replay_trim(meas, n_lo, n_mid, n_hi, cfg, override=None):
    """Run rule.trim_search on the trial counts the controller took, in order: each code the rule asks for must be
    the one the controller counted next, at vpre_lo, vpre_mid, vpre_hi (it stops at a zero or saturated count)."""
    seq = list(meas)
    wrong = []

    def count_code(code):
        got = []
        for preset in range(3):
            if not seq:
                wrong.append(f"the rule asks code {code} after the controller stopped counting")
                break
            c, p, n = seq.pop(0)
            if (c, p) != (code, preset):
                wrong.append(f"the rule counts code {code} preset {preset}, the controller code {c} preset {p}")
            got.append(n)
            if n == 0 or n >= rule.COUNT_MAX:
                break
        return tuple(got + [0] * (3 - len(got)))
    res = rule.trim_search(count_code, n_lo, n_mid, n_hi, cfg, override=override)
    if seq:
        wrong.append(f"the controller took {len(seq)} more trim counts than the rule")
    return res, wrong


def case_cfg(c):
    """The rule's configuration in a case: the reset values with the case's writes to CAL_CFG, LOOP_CFG and
    ZETA_CFG (clamped as pll_regs does)."""
    cfg = dict(CFG)
    for a, d in WRITES + c.get("writes", []):
        if a == 0x28:
            cfg.update(K_TRIM=min(10, max(4, d & 15)), K_BAND=min(15, max(8, (d >> 4) & 15)),
                       WAIT=16 * (((d >> 12) & 15) or 1))
        elif a == 0x2C:
            cfg.update(G_Q8=d & 0xFF, TDIV_Q8=(d >> 8) & 0xFF)
        elif a == 0x30:
            cfg.update(ZETA2_Q8=d & 0x3FF)
    return cfg


def check_calibration(c, i, cal):
    """One calibration against model/rule.py: [(name, ok, why)] and a line to print (or None)."""
    tag = f"cal{i}"
    end = cal["end"]
    cfg = case_cfg(c)
    (band, n_lo, n_mid, n_hi, status), wrong = replay_search(cal["band"], cfg, c.get("ovr_band"))
    checks = [(f"{tag}_rule_search_steps", not wrong, "; ".join(wrong[:2]))]
    if status == "error":
        zero = any(n == 0 for _, _, n in cal["band"]) or n_mid >= rule.COUNT_MAX
        cause = ERR_CAUSE["zero" if zero else "no_band"]
        checks.append((f"{tag}_rule_band_error", end["state"] == 7 and end["cause"] == cause and not cal["trim"],
                       f"rule: band search error (cause {cause}); controller state {end['state']} cause "
                       f"{end['cause']}, {len(cal['trim'])} trim counts"))
        return checks, None
    near = 1 if status == "near" else 0
    checks.append((f"{tag}_rule_band", (band, n_lo, n_mid, n_hi, near) ==
                   (end["band"], end["nlo"], end["nmid"], end["nhi"], end["near"]),
                   f"rule band {band} ({n_lo}, {n_mid}, {n_hi}) {status}; controller band {end['band']} "
                   f"({end['nlo']}, {end['nmid']}, {end['nhi']}) near {end['near']}"))
    ovr = c.get("ovr_code")
    (code, det), wrong = replay_trim(cal["trim"], n_lo, n_mid, n_hi, cfg, override=ovr)
    checks.append((f"{tag}_rule_trim_steps", not wrong, "; ".join(wrong[:2])))
    if code is None:
        cause = ERR_CAUSE[det["cause"]]
        checks.append((f"{tag}_rule_trim_error", end["state"] == 7 and end["cause"] == cause,
                       f"rule: trim error {det['cause']} (cause {cause}); controller state {end['state']} cause "
                       f"{end['cause']}"))
        return checks, None
    if "want_codes" in c:
        checks.append((f"{tag}_codes_counted", det["visited"] == c["want_codes"] and code == c["want_code"],
                       f"rule: codes {det['visited']}, code {code}; the case is made for {c['want_codes']}, "
                       f"code {c['want_code']}"))
    setup_ok = det["setup"] == "ok"
    pos = int(setup_ok and det["metric"][code] is not None)
    above = int(setup_ok and bool(det["above"][code]))
    want = (5, code, *det["chosen_counts"], pos, above, int(setup_ok))
    got = (end["state"], end["code"], end["clo"], end["cmid"], end["chi"], end["pos"], end["above"], end["u_ok"])
    checks.append((f"{tag}_rule_code", want == got and (not setup_ok or end["u"] == det["u"]),
                   f"rule (state, code, counts, E > 0, above, setup) {want} u {det['u']}; controller {got} u "
                   f"{end['u']}"))
    line = None
    if setup_ok:
        z = det["zeta"][code]
        line = (f"# {c['name']}: band {band} ({status}), n_lo {n_lo}, n_mid {n_mid}, n_hi {n_hi}, "
                f"v_lock {det['v_lock']:.3f} V, slope at u {det['kv'] / 256:.1f} counts/0.30 V (secant {n_hi - n_lo}), "
                f"codes counted {det['visited']}, code {code}" + (f", zeta estimate {z:.3f}" if z else ", E <= 0"))
    return checks, line


def rule_checks(c, r):
    """The controller's calibrations against model/rule.py on the same counts, and the registers read back."""
    checks = []
    res = r["result"]
    cals = [cal for cal in r["cals"] if cal["end"] is not None]
    if not cals:
        return [("rule_calibration", False, "no calibration ended")]
    lines = []
    for i, cal in enumerate(cals):
        ch, line = check_calibration(c, i, cal)
        checks += ch
        if line:
            lines.append(line)
    last = cals[-1]
    if "near_limit" in c:
        # one count from the near rule's limit: inside, 3 d <= span < 3 (d + 1); outside, 3 (d - 1) <= span < 3 d
        (band, n_lo, n_mid, n_hi, status), _ = replay_search(last["band"], case_cfg(c))
        t = rule.band_target(case_cfg(c))
        d, span = rule._dist(n_lo, n_hi, t), n_hi - n_lo
        rtl = "error" if last["end"]["state"] == 7 else "near" if last["end"]["near"] else "ok"
        edge = (3 * d <= span < 3 * (d + 1)) if c["near_limit"] == "in" else (3 * (d - 1) <= span < 3 * d)
        print(f"# {c['name']}: band {band}, n_lo {n_lo}, n_hi {n_hi}, distance {d}, span {span}: 3 x {d} = {3 * d} "
              f"{'<=' if 3 * d <= span else '>'} {span}, rule {status}, controller {rtl}")
        checks.append(("near_limit_margin", edge, f"distance {d}, span {span}: not one count "
                       f"{'inside' if c['near_limit'] == 'in' else 'outside'} the limit 3 d <= span"))
    if "want_status" in c:
        (_, _, _, _, status), _ = replay_search(last["band"], case_cfg(c))
        rtl = "error" if last["end"]["state"] == 7 else "near" if last["end"]["near"] else "ok"
        checks.append(("search_status", status == c["want_status"] == rtl,
                       f"wanted {c['want_status']}: rule {status}, controller {rtl}"))
    if c["scenario"] == "restart_error":
        checks.append(("two_calibrations", len(cals) == 2 and cals[0]["end"]["state"] == 7,
                       f"{len(cals)} calibrations; the first ended in state {cals[0]['end']['state']}"))
    if c["scenario"] == "relock_no_auto":
        checks.append(("one_search", len(r["cals"]) == 1, f"{len(r['cals'])} band searches without AUTO"))
    if res is not None and res["state"] == 6 and last["end"]["state"] == 5:
        e = last["end"]
        want = (e["band"], e["nlo"], e["nmid"], e["nhi"], e["code"], e["pos"], e["above"], e["clo"], e["cmid"],
                e["chi"], e["u"])
        got = (res["band"], res["nlo"], res["nmid"], res["nhi"], res["code"], res["pos"], res["above"], res["clo"],
               res["cmid"], res["chi"], res["u"])
        checks.append(("registers_hold_calibration", want == got,
                       f"registers {got}; the last calibration left {want}"))
    # (an override after a setup error: counted, not evaluated, DECIDE_NO_EVAL)
    bad = [(cal["decide"], cal["end"]["u_ok"]) for cal in cals if cal["end"]["state"] == 5 and
           cal["decide"] != (DECIDE_CLKS if cal["end"]["u_ok"] else DECIDE_NO_EVAL)]
    checks.append(("decide_clks", not bad, f"(clk cycles from the last trim count to ACQUIRE, evaluated) {bad}, not "
                                           f"{DECIDE_CLKS} (evaluated) or {DECIDE_NO_EVAL}"))
    for line in lines[-1:]:
        extra = "" if res is None or res["state"] != 6 else (f", lock time {res['lock_time']} clk cycles, final "
                                                             f"error {res['e_ps']:.1f} ps")
        print(line + extra)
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
        if any(cal["end"] is not None for cal in r["cals"]):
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
