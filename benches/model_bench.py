"""model: the phase-domain model fitted to this corner's blocks, with the controller's trim applied.

Every figure comes from simulations of this run, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (at most PLACES ngspice
processes at once, one thread each): the blocks measured as benches/blocks.py says (the bands the band search
visits, the rings of the codes the trim's successive approximation visits, the chosen codes' line, the pump, the
oscillator's load on vctrl and the divider's latency); the loop and lock benches start with the same measurement in
their own runs, and simulate it again (nothing is shared between benches).
Then, at fref = 195, 200 and 205 MHz: the controller's rule (model/rule.py: band search on counts, then the trim by
successive approximation on the trial codes' counts), the lock voltage on the chosen band's curve, the loop at that
point (model/loop.py) and the lock time from the end of the calibration's search (model/lock.py on model/plant.py):
the last trial's arithmetic, the decision and the preset held for WAIT clk cycles (rtl/pll_seq.sv), then vctrl
released from the preset nearest the expected lock voltage, 32 starting errors over (-Tref, Tref).

Prints bw_mhz, pm_deg (sampled, with latency), peaking_db and lock_us once for each reference (three lines each:
signoff judges every value printed under a name, so the worst of the three sets each row), and beside them
per reference: band, code, zeta, Kd, Kd_eff, tau, lock voltage, Kvco, Icp, C_lf, the continuous margins (no
latency, and with it), the sampled closed loop's bandwidth and peaking; per chosen code its Kd, delay and Kd_eff
at 200 MHz, and for each code the searches visited its ring period at each preset (ring_period_ns_cNN_vlo/vmid/vhi).
The pump's static offset is left out of the lock run (e_off = 0).

Then the noise part (model/noise.py; design review K4, K5): an estimate from `.noise` and simulated sensitivities,
since ngspice's devices are silent in transient. Each source is measured once a corner at the 200 MHz lock point
(band, code and lock voltage of the rule; the line at each code the rule chose): the oscillator's impulse
sensitivity from charge kicks in one transient and its devices' noise at the cycle's bias points
(benches/osc_noise.py), the pump's output noise while its pulses are on and its leakage, the divider's and the
detector's edge jitter (benches/edge_noise.py), the line's bias noise as a vctrl noise through Kd and its stages' edge
jitter (benches/line_noise.py), the reference floor of -150 dBc/Hz, and a flat noise on vdd_vco at the density that
takes SUPPLY_SHARE of the budget (stated as vdd_vco_noise_nv_rthz, with the ripple at the reference rate that gives a
-40 dBc spur). At each reference, each goes through that reference's loop to the output and is integrated over
10 kHz-100 MHz: jitter_ps once for each reference (the worst judged) and each source's share in ps rms
(jit_SOURCE_ps_fNNN). The plot of phase noise by source at 200 MHz goes into the run folder as
phase_noise_CORNER.png.
"""
import concurrent.futures
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the project's root first: the model/ package before the benches (benches/loop.py is not model/loop.py)
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402  (before the benches, which put benches/ first on the path)
from meas import noisefile as nf  # noqa: E402
import blocks  # noqa: E402
import spicerun as sr  # noqa: E402
from model import noise, trim  # noqa: E402
import edge_noise  # noqa: E402
import line_noise  # noqa: E402
import osc_noise  # noqa: E402

FREFS = (195e6, 200e6, 205e6)
# ngspice processes at once (blocks.set_places): 2 until issue 22. Its fault copy (clf_triple) runs the bench's three
# corners in turn in CI's faults stage, on a machine mostly idle by then: 34 minutes there at 2 (CI of 01bfb54).
# At 4 the bench took 341 s at tt, its trim step (176 s, a chain of band and ring decks one after another) the most
# of it (bench run of issue 22, after its blocks step's pumps ran side by side and its noise decks beside them)
PLACES = 6
PRESETS = trim.PRESETS
N = blocks.N
SUPPLY_SHARE = 0.35e-12       # the part of the jitter budget given to noise on vdd_vco, s rms (a design choice)
SPUR_DBC = -40.0              # the reference spur row's limit: the ripple on vdd_vco at fref that alone gives it


def body():
    corner = sr.corner()
    vdd = corner["vdd"]
    blocks.set_places(PLACES)
    steps = blocks.Steps()
    rule = blocks.rule_module()
    cfg = rule.DEFAULT_CFG
    # the noise part's decks need only the trim's band, codes and lock voltage: they run beside the blocks step
    # (PLACES bound both), so that the bench's run is shorter; their CPU counts in the step they end in
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    jobs = {}
    m = blocks.measure(vdd, FREFS, steps, rule, cfg, tag="model", neighbours=True,
                       after_trim=lambda out: jobs.update(src=pool.submit(noise_sources, vdd, out)))
    steps.start("model", "the loop at each reference and its lock time")
    res, trims, kd, delay, ring = m["res"], m["trims"], m["kd"], m["delay"], m["ring"]
    for f in FREFS:
        blocks.emit_reference(f, res[f], trims[f])
    sr.emit("tdiv_ns", m["t_div"] * 1e9)
    f200 = res[200e6]
    for c in sorted({trims[f]["code"] for f in FREFS}):
        for v, tagv in zip(PRESETS, ("vlo", "vmid", "vhi")):
            sr.emit(f"kd_ns_per_v_c{c:02d}_{tagv}", kd[(c, v)] * 1e9)
        d_c, _ = trim.quad_at(PRESETS, [delay[(c, v)] for v in PRESETS], f200["v_lock"])
        kd_c, _ = trim.quad_at(PRESETS, [kd[(c, v)] for v in PRESETS], f200["v_lock"])
        sr.emit(f"delay_ns_c{c:02d}", d_c * 1e9)
        sr.emit(f"kd_eff_ns_per_v_c{c:02d}", loop.kd_eff(kd_c, m["t_div"] + d_c, f200["kvco"], N, 200e6) * 1e9)
    for c in m["rings"].measured():          # the codes the trim's searches visited (the vcdl bench rings all 16)
        for v, tagv in zip(PRESETS, ("vlo", "vmid", "vhi")):
            sr.emit(f"ring_period_ns_c{c:02d}_{tagv}", ring[(c, v)] * 1e9)
    # the rows: one value for each reference under each name; the worst of the three is judged
    for f in FREFS:
        sr.emit("bw_mhz", res[f]["bw"] / 1e6)
    for f in FREFS:
        sr.emit("pm_deg", res[f]["pm_s"])
    for f in FREFS:
        sr.emit("peaking_db", res[f]["pk"])
    # design review D1: the bandwidth on the rule's code and its two neighbours keeps 5 % from both limits
    # (3.15-5.7 MHz), and the sampled margin on the rule's code is at least 55 degrees
    bws = [res[f]["bw"] for f in FREFS]
    for (f, c), r in sorted(m["res_nb"].items()):
        sr.emit(f"bw_mhz_f{int(round(f / 1e6))}_c{c:02d}", r["bw"] / 1e6)
        sr.emit(f"pm_deg_f{int(round(f / 1e6))}_c{c:02d}", r["pm_s"])
        bws.append(r["bw"])
    sr.emit("bw_codes_min_mhz", min(bws) / 1e6)
    sr.emit("bw_codes_max_mhz", max(bws) / 1e6)
    for f in FREFS:
        # a start that never locks within the run: the run's length stands as a lower bound (it fails the row)
        t = res[f]["lock"]
        sr.emit("lock_us", (res[f]["t_pre"] + blocks.LOCK_CYCLES / f if t is None else t) * 1e6)
    steps.end("model")
    noise_part(corner, m, steps, jobs["src"])
    pool.shutdown()


def noise_sources(vdd, m):
    """Every source's simulation, once a corner, at the 200 MHz lock point (the line at each chosen code): the trim's
    band and code and the lock voltage on the band's curve (blocks.lock_voltages, as at_reference finds it)."""
    tr = m["trims"][200e6]
    band, code, v = tr["band"], tr["code"], m["v_locks"][200e6]
    codes = sorted({m["trims"][f]["code"] for f in FREFS})
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        jo = pool.submit(osc_noise.measure, vdd, band, v, "noise_osc")
        jp = pool.submit(edge_noise.pump, vdd, v, code, "noise_cp")
        jd = pool.submit(edge_noise.divider, vdd, band, v, "noise_div")
        jf = pool.submit(edge_noise.detector, vdd, v, code, "noise_pfd")
        # the line's bias and stages read the same deck (benches/line_noise.py): one after the other in one job
        jl = {c: pool.submit(lambda c=c: (line_noise.bias(vdd, c, v, f"noise_line_c{c:02d}"),
                                          line_noise.stages(vdd, c, v, f"noise_line_c{c:02d}"))) for c in codes}
        lines = {c: j.result() for c, j in jl.items()}
        return {"osc": jo.result(), "pump": jp.result(), "div": jd.result(), "pfd": jf.result(),
                "line": {c: b for c, (b, _) in lines.items()}, "stages": {c: st for c, (_, st) in lines.items()}}


def budget_at(fref, r, src, f):
    """The output's timing density of each source at one reference, through that reference's loop."""
    p = loop.Loop(icp=r["icp"], c_lf=r["c_lf"], kvco=r["kvco"], kd=r["kd"], fref=fref, n=N, tau=r["tau"],
                  share=r["share"])
    o, pu, lb = src["osc"], src["pump"], src["line"][r["code"]]
    f0 = N * fref
    at_det = {
        "reference": noise.ref_floor(f, fref),
        "pump": noise.pump(nf.at(pu["f"], pu["s_on"], f), nf.at(pu["f"], pu["s_off"], f), pu["t_on"], r["icp"], fref),
        "line bias": noise.line_bias(nf.at(lb["f"], lb["s_veq"], f), r["kd"]),
        "line stages": noise.edge(f, src["stages"][r["code"]]["sigma"], fref),
        # each edge's white jitter, sampled once a cycle, and its ramps' flicker as a slow timing noise
        "divider": noise.edge(f, src["div"]["sigma"], fref) + nf.at(*src["div"]["lf"], f),
        "detector": noise.edge(f, src["pfd"]["sigma"], fref) + nf.at(*src["pfd"]["lf"], f),
    }
    _, parts = osc_noise.phase_noise(o, f)
    at_osc = {f"oscillator {k}": noise.oscillator(v, f0) for k, v in parts.items()}
    s_v = noise.supply_density_for(p, f, SUPPLY_SHARE, o["k_push"], f0)
    at_osc["vdd_vco"] = noise.supply(f, s_v, o["k_push"], f0)
    return p, noise.budget(p, f, at_det, at_osc), s_v


def noise_part(corner, m, steps, src_job):
    """The noise part on the sources' simulations (noise_sources, started after the trim step: src_job)."""
    steps.start("noise", "the noise part: each source's .noise and sensitivity (started beside the blocks step), "
                "through each reference's loop")
    if abs(m["v_locks"][200e6] - m["res"][200e6]["v_lock"]) > 1e-9:
        raise sr.BenchError("the noise decks' lock voltage is not the model's at 200 MHz")
    src = src_job.result()
    f = noise.grid()
    o = src["osc"]
    sr.emit("osc_f0_ghz", o["f0"] / 1e9)
    sr.emit("pushing_vco_mhz_per_v", o["k_push"] / 1e6)
    sr.emit("t_on_ps", src["pump"]["t_on"] * 1e12)
    sr.emit("sigma_divider_fs", src["div"]["sigma"] * 1e15)
    sr.emit("sigma_detector_fs", src["pfd"]["sigma"] * 1e15)
    for c, st in sorted(src["stages"].items()):
        sr.emit(f"sigma_line_stages_fs_c{c:02d}", st["sigma"] * 1e15)
    totals, keep = {}, {}
    for fref in FREFS:
        tag = f"f{int(round(fref / 1e6))}"
        p, out, s_v = budget_at(fref, m["res"][fref], src, f)
        total, parts = noise.jitter(f, out)
        totals[fref] = total
        for name, v in parts.items():
            sr.emit(f"jit_{name.replace(' ', '_')}_ps_{tag}", v * 1e12)
        line = np.hypot(parts["line bias"], parts["line stages"])
        sr.emit(f"jit_line_ps_{tag}", line * 1e12)
        sr.emit(f"vdd_vco_noise_nv_rthz_{tag}", np.sqrt(s_v) * 1e9)
        sr.emit(f"vdd_vco_ripple_mv_{tag}", noise.supply_ripple_for(p, fref, SPUR_DBC, o["k_push"], N * fref) * 1e3)
        if fref == 200e6:
            keep = out
    # the row: one value for each reference; the worst of the three is judged
    for fref in FREFS:
        sr.emit("jitter_ps", totals[fref] * 1e12)
    plot_noise(f, keep, N * 200e6, sr.workdir() / f"phase_noise_{corner['name']}.png", corner["name"],
               totals[200e6])
    steps.end("noise")


def plot_noise(f, out, f0, path, corner, total):
    """Phase noise at the output by source, L(f) in dBc/Hz, at 200 MHz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.2), dpi=100)
    ax.semilogx(f, noise.dbc(f0, sum(out.values())), "k", lw=2, label=f"total ({total * 1e12:.2f} ps rms)")
    colours = plt.get_cmap("tab20").colors
    for k, (name, s) in enumerate(out.items()):
        ax.semilogx(f, noise.dbc(f0, s), lw=1, color=colours[(2 * k) % 20 + (2 * k) // 20], label=name)
    ax.set_xlabel("offset from 6.4 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(-190, -70)
    ax.grid(True, which="both", alpha=0.3)
    ax.set_title(f"Woolatch output phase noise by source, {corner}, fref 200 MHz\n"
                 "(an estimate from .noise and simulated sensitivities; model bench)", fontsize=9)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    sr.main(body)
