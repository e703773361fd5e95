"""model: the phase-domain model fitted to this corner's blocks, with the controller's trim applied.

Every figure comes from simulations of this run, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (at most two ngspice
processes at once, one thread each): the blocks measured as benches/blocks.py says (the rings of every code at the
presets, the bands the band search asks for, the chosen codes' line, the pump, the oscillator's load on vctrl and
the divider's latency); the loop and lock benches start with the same measurement in their own runs.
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
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
# the project's root first: the model/ package before the benches (benches/loop.py is not model/loop.py)
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402  (before the benches, which put benches/ first on the path)
import blocks  # noqa: E402
import spicerun as sr  # noqa: E402
from model import trim  # noqa: E402

FREFS = (195e6, 200e6, 205e6)
PRESETS = trim.PRESETS
N = blocks.N


def body():
    corner = sr.corner()
    vdd = corner["vdd"]
    steps = blocks.Steps()
    rule = blocks.rule_module()
    cfg = rule.DEFAULT_CFG
    m = blocks.measure(vdd, FREFS, steps, rule, cfg, tag="model")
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
        sr.emit("lock_us", (res[f]["t_pre"] + blocks.LOCK_CYCLES / f if t is None else t) * 1e6)
    steps.end("model")


if __name__ == "__main__":
    sr.main(body)
