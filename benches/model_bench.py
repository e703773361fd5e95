"""model: the phase-domain model fitted to this corner's blocks, with the controller's trim applied.

Every figure comes from simulations of this run, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (at most two ngspice
processes at once, one thread each):
  delay line   the ring period of every code at the three presets (what the controller's trim counts), then
               delay and Kd at 0.45 / 0.60 / 0.75 V of the codes the rule chose (benches/vcdl.py measure(): the
               vcdl bench's own decks, the line on the bias cell; the vcdl bench sweeps every code)
  oscillator   the bands that the band search asks for, each at 0.45 / 0.60 / 0.75 V (benches/osc.py tune_full,
               loads and bias as in the osc bench): the search's counts at 0.45 and 0.75 V and the curve between
  pump         Icp and the pump's own capacitance at the lock voltage (benches/loop.py pump_gain)
  vctrl load   the oscillator's capacitance on vctrl at the chosen band and lock voltage (AC at its DC point)
  divider      latency from a tank crossing to the divided edge: the tank driving cml_div2, c2c and four
               tspc_div2, stage by stage
Then, at fref = 195, 200 and 205 MHz: the controller's rule (model/rule.py: band search on counts, code choice on
trim counts), the lock voltage on the chosen band's curve, the loop at that point (model/loop.py) and the lock time
from the end of band search (model/lock.py on model/plant.py): the code's arithmetic and the preset held for WAIT clk cycles (rtl/pll_seq.sv),
then vctrl released from the preset nearest the expected lock voltage, 32 starting errors over (-Tref, Tref).

Prints bw_mhz, pm_deg (sampled, with latency), peaking_db and lock_us once for each reference (three lines each:
signoff judges every value printed under a name, so the worst of the three sets each row), and beside them
per reference: band, code, zeta, Kd, Kd_eff, tau, lock voltage, Kvco, Icp, C_lf, the continuous margins (no
latency, and with it), the sampled closed loop's bandwidth and peaking; per chosen code its Kd, delay and Kd_eff
at 200 MHz, and per code its ring period at each preset (ring_period_ns_cNN_vlo/vmid/vhi).
The pump's static offset is left out of the lock run (e_off = 0).
"""
import concurrent.futures
import functools
import os
import pathlib
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the project's root first: the model/ package before the benches (benches/loop.py is not model/loop.py)
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import lock, loop, plant, trim  # noqa: E402  (before the benches, which put benches/ first on the path)
import spicerun as sr  # noqa: E402
import osc  # noqa: E402
import vcdl  # noqa: E402
from loop import pump_gain  # noqa: E402
from meas import wave  # noqa: E402

N = 32
FREFS = (195e6, 200e6, 205e6)
PRESETS = trim.PRESETS
WINDOW = (0.35, 0.85)      # the pump's output window: the loop can lock anywhere in it
CODE_CLKS = 80             # clk cycles of the CODE state's arithmetic (rtl/pll_seq.sv: "about 80 cycles")
MAX_SIMS = 2               # ngspice processes at once
LOCK_PHASES = 16           # 32 starting errors over (-Tref, Tref)
LOCK_CYCLES = 4000         # about 20 us: a start that has not locked by then is reported as not locked
DIV_TSTOP = 15e-9          # divider latency run: the chain has divided for two 200 MHz periods by then
DIV_TSTEP = 2.5e-12

_SIMS = threading.BoundedSemaphore(MAX_SIMS)
_run = sr.run


@functools.wraps(_run)
def _run_limited(deck, name):
    with _SIMS:
        return _run(deck, name)


sr.run = _run_limited      # every deck of this bench, through whichever bench's helper, shares the two slots


def _rule():
    """The controller's rule: model/rule.py (written with the RTL). MODEL_RULE=PATH names another file of the same
    interface for a design run; the bench says which it used."""
    path = os.environ.get("MODEL_RULE")
    if path:
        import importlib.util
        spec = importlib.util.spec_from_file_location("rule", ROOT / path)
        mod = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(mod)
        print(f"# rule: {path} (MODEL_RULE), not model/rule.py")
        return mod
    try:
        from model import rule
    except ImportError as exc:
        raise sr.BenchError(f"model/rule.py, the controller's rule, is missing ({exc})") from exc
    print("# rule: model/rule.py")
    return rule


# ---- delay line --------------------------------------------------------------------------------------------------

def ring_figures(vdd):
    """ring_period[(code, v)] s (the ring's own period) of every code at the presets, from the delay-line bench's
    measure(): the same ring decks as the vcdl bench, at this corner."""
    return vcdl.measure(vdd, codes=(), ring_codes=range(16))["ring_period"]


def line_figures(vdd, codes):
    """delay[(code, v)] s and kd[(code, v)] s/V at the presets for the chosen codes: the vcdl bench's sweep decks.
    (Sweeping all 16 codes here cost about 3 CPU-minutes a corner; the vcdl bench does that.)"""
    res = vcdl.measure(vdd, codes=sorted(codes), ring_codes=())
    return res["delay"], res["kd"]


# ---- oscillator --------------------------------------------------------------------------------------------------

class Bands:
    """The oscillator's frequency at the presets: each band the search asks for at 0.45 and 0.75 V (one deck, two
    runs), and the chosen bands at 0.60 V as well, for the curve between."""

    def __init__(self):
        self._lock = threading.Lock()
        self._jobs = {}
        self._pool = concurrent.futures.ThreadPoolExecutor(max_workers=4)

    def _job(self, band, vs):
        with self._lock:
            key = (band, vs)
            if key not in self._jobs:
                tag = f"model_b{band:02d}_" + "_".join(f"{int(round(v * 100))}" for v in vs)
                self._jobs[key] = self._pool.submit(osc.tune_full, band, list(vs), tag)
            return self._jobs[key]

    def freq_at(self, band, v):
        ends = (PRESETS[0], PRESETS[-1])
        if v not in ends:
            raise ValueError(f"the band search counts at {ends} V only, not {v}")
        return self._job(band, ends).result()[ends.index(v)][0]

    def curve(self, band):
        mid = self._job(band, (PRESETS[1],)).result()[0][0]
        return [self.freq_at(band, PRESETS[0]), mid, self.freq_at(band, PRESETS[-1])]

    def measured(self):
        return sorted({b for b, _ in self._jobs})


def vctrl_load(band, v, vdd):
    """The oscillator's capacitance on vctrl at its DC point (AC, 1 MHz), with its loads and bias as in osc: the osc
    bench's deck with the pump taken out (its own capacitance is pump_gain's) and the source straight on vctrl."""
    top = osc._bench_top(band, v)
    swaps = [("xcp 0 vdd 0 vdd ib_cp vpre_lo vpre_mid vpre_hi 0 0 0 vctrl vdd 0 cp\n",
              "* the pump is out of this deck (its capacitance is measured apart); its bias output into 10 kohm\n"
              "rcp_l ib_cp 0 10k\n"),
             (f"vc vsw 0 dc {v:.4f}\n", f"vc vctrl 0 dc {v:.4f} ac 1\n"),
             (f"rsw vsw vctrl {osc.R_SWEEP}\n", "")]
    for old, new in swaps:
        if old not in top:
            raise sr.BenchError(f"osc deck: line not found: {old.strip()}")
        top = top.replace(old, new)
    deck = (f"* model: vco load on vctrl, band {band}, {v:.3f} V\n" + top
            + ".control\nset num_threads=1\nac lin 1 1meg 1meg\n"
            + "let c_var = -imag(i(vc)) / (2*pi*1e6)\nprint c_var\n.endc\n.end\n")
    log = sr.run(deck, f"model_cvar_b{band:02d}_{int(round(v * 1000))}")
    c = sr.meas(log, "c_var")
    if not 0 < c < 20e-12:
        raise sr.BenchError(f"vco load on vctrl {c} F is not a capacitance")
    return c


def divider_latency(band, v, vdd):
    """Tank crossing to the divided edge at fbdiv: cml_div2 -> c2c -> four tspc_div2, summed stage by stage
    (each stage's output edge less the latest input edge of the polarity that triggers it)."""
    chain = ("xfd2 d4 d8 d8b vdd 0 tspc_div2\nxfd3 d8 d16 d16b vdd 0 tspc_div2\n"
             "xfd4 d16 fbdiv fbdivb vdd 0 tspc_div2\n"
             "* the line's input and the detector's fb pin\ncfb fbdiv 0 10f\n")
    top = osc._bench_top(band, v)
    if "xfd2 d4 d8 d8b vdd 0 tspc_div2\n" not in top or "xc2c dop don dclk vdd 0 c2c" not in top:
        raise sr.BenchError("osc deck: the divider chain (cml_div2, c2c, tspc_div2) is not where expected")
    top = top.replace("xfd2 d4 d8 d8b vdd 0 tspc_div2\n", chain)
    deck = (f"* model: divider latency, band {band}, {v:.3f} V\n" + top
            + f".ic v(outp)={osc.KICK[0]} v(outn)={osc.KICK[1]}\n.option method=trap\n"
            + ".control\nset num_threads=1\nset wr_singlescale\n"
            + f"tran {DIV_TSTEP:.3g} {DIV_TSTOP:.4g} 0 {DIV_TSTEP:.3g}\n"
            + "let vt = v(outp) - v(outn)\nlet vd = v(dop) - v(don)\n"
            + "wrdata model_div.dat vt vd v(dclk) v(d4) v(d8) v(d16) v(fbdiv)\n.endc\n.end\n")
    sr.run(deck, "model_div")
    d = sr.load("model_div.dat")
    t = d[:, 0]
    vt, vd, dclk, d4, d8, d16, fb = (d[:, k] for k in range(1, 8))
    half = vdd / 2
    e_fb = wave.crossings(t, fb, half, True)
    if e_fb.size < 2:
        raise sr.BenchError(f"divider latency run: {e_fb.size} divided edges in {DIV_TSTOP * 1e9:.0f} ns")
    t_out = float(e_fb[-1])
    total = 0.0
    # tspc_div2: out toggles on the rising clock edge
    for clk in (d16, d8, d4, dclk):
        ce = wave.crossings(t, clk, half, True)
        ce = ce[ce < t_out]
        if ce.size == 0:
            raise sr.BenchError("divider latency run: no clock edge before a divided edge")
        total += t_out - ce[-1]
        t_out = float(ce[-1])
    # c2c: out rises when ip falls (dop - don crossing down)
    ce = np.concatenate([wave.crossings(t, vd, 0.0, False)])
    ce = ce[ce < t_out]
    total += t_out - ce[-1]
    t_out = float(ce[-1])
    # cml_div2: its outputs cross after a tank crossing (either sign: the latest one)
    ce = np.sort(np.concatenate([wave.crossings(t, vt, 0.0, True), wave.crossings(t, vt, 0.0, False)]))
    ce = ce[ce < t_out]
    total += t_out - ce[-1]
    return total


# ---- the model at one reference ----------------------------------------------------------------------------------

def at_reference(fref, tr, bands, delay, kd, pump, c_var, t_div, cfg):
    """Loop figures at one reference, from the trim result tr and the measured blocks."""
    band, code = tr["band"], tr["code"]
    fs = bands.curve(band)
    v_lock = trim.lock_voltage(PRESETS, fs, N * fref, WINDOW)
    if v_lock is None:
        raise sr.BenchError(f"fref {fref / 1e6:.0f} MHz: band {band} spans {fs[0] / 1e9:.4f}-{fs[-1] / 1e9:.4f} GHz "
                            f"over 0.45-0.75 V and does not reach {N * fref / 1e9:.3f} GHz within the pump's window "
                            f"{WINDOW[0]}-{WINDOW[1]} V: no lock point")
    if not PRESETS[0] <= v_lock <= PRESETS[-1]:
        print(f"# fref {fref / 1e6:.0f} MHz: lock voltage {v_lock:.3f} V lies outside 0.45-0.75 V (the band's curve "
              "and the line's figures are extrapolated there)")
    f_at, kvco = trim.quad_at(PRESETS, fs, v_lock)
    icp, c_cp = pump[fref]
    c_lf = c_cp + c_var[fref]
    kd_c, _ = trim.quad_at(PRESETS, [kd[(code, v)] for v in PRESETS], v_lock)
    d_c, slope = trim.quad_at(PRESETS, [delay[(code, v)] for v in PRESETS], v_lock)
    tau = t_div + d_c
    lp = loop.Loop(icp=icp, c_lf=c_lf, kvco=kvco, kd=kd_c, fref=fref, n=N, tau=tau)
    pm_s, wu_s = loop.margin_sampled(lp)
    pm_c, wu_c = loop.margin_continuous(lp, latency=False)
    pm_ce, _ = loop.margin_continuous(lp, latency=True)
    bw, pk = loop.bandwidth_peaking(lp, latency=True)
    bw_s, pk_s = loop.bandwidth_peaking_sampled(lp)
    # the plant about the lock voltage: the band's curve and the line re-centred there
    k2 = float(np.polyfit(np.asarray(PRESETS), np.asarray(fs), 2)[0])
    pl = plant.Plant(fref=fref, n=N, icp=icp, c_lf=c_lf, f0=f_at, k1=kvco, k2=k2, v0=v_lock, d0=d_c, kd=kd_c,
                     t_div=t_div)
    # the sequencer (rtl/pll_seq.sv, CODE then ACQUIRE): the preset nearest the expected lock voltage u (0..256 over
    # 0.45-0.75 V) is applied with hold = 1 for WAIT clk cycles after the code's arithmetic, then released
    v_rel = lock.release_preset(tr["details"].get("u"), PRESETS)
    t_pre = (CODE_CLKS + cfg["WAIT"]) * 2 / fref
    t_lock, e_worst, rows = lock.lock_time(pl, v_rel, phases=LOCK_PHASES, max_cycles=LOCK_CYCLES)
    return {"band": band, "code": code, "v_lock": v_lock, "kvco": kvco, "icp": icp, "c_lf": c_lf, "c_cp": c_cp,
            "c_var": c_var[fref], "kd": kd_c, "kd_eff": lp.kd_eff, "delay": d_c, "tau": tau,
            "zeta": loop.zeta(lp), "zeta_nolat": loop.zeta(lp, latency=False), "wn": loop.wn(lp),
            "pm_s": pm_s, "wu_s": wu_s, "pm_c": pm_c, "pm_ce": pm_ce, "bw": bw, "pk": pk, "bw_s": bw_s, "pk_s": pk_s,
            "stable": loop.stable_sampled(lp), "lock": None if t_lock is None else t_pre + t_lock,
            "lock_run": t_lock, "t_pre": t_pre, "v_release": v_rel, "e_worst": e_worst, "status": tr["status"],
            "f_release": pl.f(v_rel), "details": tr["details"]}


def body():
    t_start = time.time()
    corner = sr.corner()
    vdd = corner["vdd"]
    rule = _rule()
    cfg = rule.DEFAULT_CFG
    bands = Bands()
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        vjob = pool.submit(ring_figures, vdd)
        # the band searches ask for bands as they go; the line's ring decks run meanwhile in the other slot
        sjobs = {f: pool.submit(trim.search_band, rule, bands.freq_at, f, cfg) for f in FREFS}
        searches = {f: j.result() for f, j in sjobs.items()}
        ring = vjob.result()
    print(f"# line and bands measured after {time.time() - t_start:.0f} s (wall)", file=sys.stderr)
    trims = {}
    for f in FREFS:
        (band, n_lo, n_hi, status), asked = searches[f]
        code, details = rule.choose_code(trim.kd_counts(rule, ring, f, cfg), n_lo, n_hi, cfg)
        trims[f] = {"band": band, "n_lo": n_lo, "n_hi": n_hi, "status": status, "code": code, "details": details,
                    "asked": asked}
    chosen = sorted({trims[f]["code"] for f in FREFS})
    # lock voltages, then the chosen codes' line sweeps, the pump, the vctrl load and the divider at each
    v_locks = {}
    for f in FREFS:
        v = trim.lock_voltage(PRESETS, bands.curve(trims[f]["band"]), N * f, WINDOW)
        v_locks[f] = 0.60 if v is None else v          # a band with no lock point fails in at_reference
    with concurrent.futures.ThreadPoolExecutor(max_workers=6) as pool:
        # pump_gain writes one deck name (loop_pump): its three runs go one after another
        pj = pool.submit(lambda: {f: pump_gain(v_locks[f], vdd) for f in FREFS})
        cj = {f: pool.submit(vctrl_load, trims[f]["band"], v_locks[f], vdd) for f in FREFS}
        dj = pool.submit(divider_latency, trims[200e6]["band"], v_locks[200e6], vdd)
        lj = pool.submit(line_figures, vdd, chosen)
        pump = pj.result()
        delay, kd = lj.result()
        c_var = {f: j.result() for f, j in cj.items()}
        t_div = dj.result()
    print(f"# blocks measured after {time.time() - t_start:.0f} s (wall)", file=sys.stderr)

    res = {f: at_reference(f, trims[f], bands, delay, kd, pump, c_var, t_div, cfg) for f in FREFS}
    for f in FREFS:
        r = res[f]
        tag = f"f{int(round(f / 1e6))}"
        if not r["stable"]:
            # a design result, not a failed run: its margin and lock time show it and fail their rows
            print(f"# {tag}: the sampled loop at band {r['band']}, code {r['code']} is unstable")
        print(f"# {tag}: band {r['band']} ({trims[f]['status']}, searched {trims[f]['asked']}), code {r['code']}, "
              f"rule details {r['details']}")
        for name, val in (("band", r["band"]), ("code", r["code"]), ("vlock_v", r["v_lock"]),
                          ("kvco_mhz_per_v", r["kvco"] / 1e6), ("icp_ua", r["icp"] * 1e6),
                          ("clf_pf", r["c_lf"] * 1e12), ("clf_cp_pf", r["c_cp"] * 1e12),
                          ("cvar_pf", r["c_var"] * 1e12), ("kd_ns_per_v", r["kd"] * 1e9),
                          ("kd_eff_ns_per_v", r["kd_eff"] * 1e9), ("line_delay_ns", r["delay"] * 1e9),
                          ("tau_ns", r["tau"] * 1e9), ("zeta", r["zeta"]), ("zeta_no_latency", r["zeta_nolat"]),
                          ("wn_mrad_s", r["wn"] / 1e6), ("pm_cont_deg", r["pm_c"]),
                          ("pm_cont_latency_deg", r["pm_ce"]), ("pm_sampled_deg", r["pm_s"]),
                          ("wu_mrad_s", r["wu_s"] / 1e6), ("bw_sampled_mhz", r["bw_s"] / 1e6),
                          ("peaking_sampled_db", r["pk_s"]), ("v_release_v", r["v_release"]),
                          ("f_release_ghz", r["f_release"] / 1e9), ("lock_hold_us", r["t_pre"] * 1e6),
                          ("lock_worst_start_ps", r["e_worst"] * 1e12)):
            sr.emit(f"{name}_{tag}", val)
        if r["lock"] is not None:
            sr.emit(f"lock_after_release_us_{tag}", r["lock_run"] * 1e6)
        else:
            print(f"# {tag}: the start error {r['e_worst'] * 1e12:.0f} ps has not locked within {LOCK_CYCLES} cycles")
    sr.emit("tdiv_ns", t_div * 1e9)
    f200 = res[200e6]
    for c in chosen:
        for v, tagv in zip(PRESETS, ("vlo", "vmid", "vhi")):
            sr.emit(f"kd_ns_per_v_c{c:02d}_{tagv}", kd[(c, v)] * 1e9)
        d_c, _ = trim.quad_at(PRESETS, [delay[(c, v)] for v in PRESETS], f200["v_lock"])
        kd_c, _ = trim.quad_at(PRESETS, [kd[(c, v)] for v in PRESETS], f200["v_lock"])
        sr.emit(f"delay_ns_c{c:02d}", d_c * 1e9)
        sr.emit(f"kd_eff_ns_per_v_c{c:02d}", loop.kd_eff(kd_c, t_div + d_c, f200["kvco"], N, 200e6) * 1e9)
    for c in range(16):
        for v, tagv in zip(PRESETS, ("vlo", "vmid", "vhi")):
            sr.emit(f"ring_period_ns_c{c:02d}_{tagv}", ring[(c, v)] * 1e9)
    # the rows: one value for each reference under each name; the worst of the three is judged
    for f in FREFS:
        sr.emit("bw_mhz", res[f]["bw"] / 1e6)
    for f in FREFS:
        sr.emit("pm_deg", res[f]["pm_s"])
    for f in FREFS:
        sr.emit("peaking_db", res[f]["pk"])
    for f in FREFS:
        # a start that never locks within the run: the run's length stands as a lower bound (it fails the row)
        t = res[f]["lock"]
        sr.emit("lock_us", (res[f]["t_pre"] + LOCK_CYCLES / f if t is None else t) * 1e6)
    print(f"# bands simulated: {bands.measured()}; bench wall time {time.time() - t_start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    sr.main(body)
