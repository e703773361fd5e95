"""vcdl bench: the delay line's gain Kd per trim code, its ring, and the edge count at ring start.

Decks (at most three ngspice runs side by side):
  sweep_a, sweep_b  every code at vctrl = 0.45/0.60/0.75 V +/- 25 mV and at 0.60 V, one line copy per
                    point fed by one 200 MHz input; Kd = -(delay(v+25m) - delay(v-25m)) / 50 mV on rising
                    edges; plus the slowest code at 0.35 V for the 2.5 ns pulse.
  ring              middle code closed into its ring at 0.45/0.60/0.75 V, each through four tspc_div2;
                    the slowest code closed while the input runs and after it was held; one line at the
                    middle code with vctrl on a 4 pF floating node (kick) and its own supply (power).
The starving reference is an ideal 50 uA into ib_vcdl, not the bias cell: these decks start from a supply ramp with
no operating point, and the bias would take about 1 us to start. (The bias cell's output is 50 uA within 2.4 %
over temperature and supply at tt, from its own hand runs; the loop bench runs the line on the real bias.)
"""
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import spicerun as sr  # noqa: E402
from meas import wave  # noqa: E402

FREF = 200e6
TREF = 1 / FREF
MID_CODE = 8                     # t3..t0 = 1000
SLOW_CODE = 15                   # least starving current: longest line, largest Kd
POINTS = (0.45, 0.60, 0.75)
DV = 0.025
CLOAD = "10f"                    # the flip-flop clock pin and prescaler input with their wire
T0 = 10e-9                       # the supply ramps up over 1 ns from 0 (no operating point: uic); the slowest
                                 # line has emptied of its power-up edges by here; stimuli start here
T_FIRST = T0 + 1e-9              # first rising input edge
T_SWEEP = T0 + 15.5e-9                # sweep length: the measured rising edge plus the longest line
T_RISE = T0 + 5.5e-9                 # the measured rising edge, one 200 MHz period after the first


def code_bits(code):
    """t3 t2 t1 t0 as the supply nets that tie them."""
    return " ".join("vdd" if (code >> b) & 1 else "0" for b in (3, 2, 1, 0))


def has_cell(name):
    text = pathlib.Path(sr.need_env("SIGNOFF_NETLIST")).read_text(errors="replace")
    return re.search(rf"^\s*\.subckt\s+{name}\s", text, re.M | re.I) is not None


def head(vdd, title):
    # the kit's standard cells, unless the cell netlist already carries the ones the line uses
    return (f"* {title}\n" + sr.preamble(stdcells=not has_cell("sg13g2_nand2_1")) +
            f".option method=trap\n.param vdd={vdd}\nvdd vdd 0 pwl(0 0 1n {{vdd}})\n")


def ib_source(tag):
    """The 50 uA starving reference into pin ib_{tag}: from vdd through an ideal source."""
    return f"iib_{tag} vdd ib_{tag} 50u\n"


def input_source(name, node, vdd, first=T_FIRST, count=None):
    """200 MHz square wave from `first`, 2.5 ns high, 30 ps edges; `count` pulses, then held low."""
    if count is None:
        return f"v{name} {node} 0 pulse(0 {vdd} {first:.4e} 30p 30p {TREF / 2 - 30e-12:.4e} {TREF:.4e})\n"
    pts = ["0 0"]
    for k in range(count):
        t = first + k * TREF
        pts += [f"{t:.4e} 0", f"{t + 30e-12:.4e} {vdd}", f"{t + TREF / 2:.4e} {vdd}", f"{t + TREF / 2 + 30e-12:.4e} 0"]
    return f"v{name} {node} 0 pwl({' '.join(pts)})\n"


def sweep_points(codes):
    """(code, vctrl) pairs: each preset +/- 25 mV for each code."""
    return [(c, round(v + sgn * DV, 4)) for c in codes for v in POINTS for sgn in (-1, 1)]


def sweep_deck(vdd, pts, name):
    volts = sorted({round(v, 4) for _, v in pts})
    vname = {v: f"vc{int(round(v * 1000))}" for v in volts}
    d = head(vdd, f"vcdl sweep {name}")
    # two 200 MHz cycles: the edge at T_RISE is measured with the history it has in running operation
    d += input_source("in", "in", vdd, first=T_RISE - TREF, count=2)
    for v in volts:
        d += f"v{vname[v]} {vname[v]} 0 {v}\n"
    outs = []
    for i, (c, v) in enumerate(pts):
        tag = f"{i}"
        d += ib_source(tag)
        d += f"xl{tag} in o{tag} {vname[round(v, 4)]} {code_bits(c)} 0 ib_{tag} vdd 0 vcdl\n"
        d += f"cl{tag} o{tag} 0 {CLOAD}\n"
        outs.append(f"v(o{tag})")
    d += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
          f"tran 5p {T_SWEEP:.4e} 0 20p uic\n"
          f"wrdata {name}.dat v(in) {' '.join(outs)}\n.endc\n.end\n")
    return d


def sweep_delays(name, pts, vdd):
    """Delay of the measured rising edge through each copy of a sweep deck."""
    col = columns(f"{name}.dat")
    t = col["time"]
    tin = wave.crossings(t, col["v(in)"], vdd / 2, True)
    if tin.size != 2:
        raise sr.BenchError(f"{name}: expected two rising input edges, found {tin.size}")
    out = {}
    for i, key in enumerate(pts):
        # output edges after the first input edge, paired by index (power-up edges come before T0)
        tout = wave.crossings(t, col[f"v(o{i})"], vdd / 2, True)
        tout = tout[tout > tin[0]]
        if tout.size != 2:
            raise sr.BenchError(f"{name}: copy {key} gave {tout.size} rising output edges of 2")
        out[key] = float(tout[1] - tin[1])
    return out


def tran(tstop, tmax, name, saves):
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"tran 5p {tstop:.4e} 0 {tmax} uic\nwrdata {name}.dat {' '.join(saves)}\n.endc\n.end\n")


T_RING_ON = T0 + 2e-9                # ring rises here in the ring deck (input static low throughout)
T_RING_END = T0 + 160e-9


def ring_deck(vdd, name):
    """The middle code closed into its ring at each preset, each through four tspc_div2."""
    d = head(vdd, "vcdl ring through the prescaler")
    d += f"vring ring 0 pwl(0 0 {T_RING_ON:.4e} 0 {T_RING_ON + 50e-12:.4e} {vdd})\n"
    saves = []
    for k, v in enumerate(POINTS):
        d += f"vcr{k} vcr{k} 0 {v}\n" + ib_source(f"r{k}")
        d += f"xr{k} 0 or{k} vcr{k} {code_bits(MID_CODE)} ring ib_r{k} vdd 0 vcdl\n"
        prev = f"or{k}"
        for j in range(4):
            d += f"xd{k}_{j} {prev} q{k}_{j} qb{k}_{j} vdd 0 tspc_div2\n"
            prev = f"q{k}_{j}"
        saves += [f"v(or{k})", f"v({prev})"]
    return d + tran(T_RING_END, "20p", name, saves)


T_RUN_RING = (T0 + 14.0e-9, T0 + 14.6e-9, T0 + 15.2e-9)   # ring rises 0.5-1.7 ns after a falling input edge:
                                           # the line holds that edge and the rising one before it
T_HELD_RING = T0 + 26.0e-9           # ring rises 15 ns after the input's last edge (held static low)
T_EDGE_END = T0 + 100e-9


def edge_deck(vdd, name):
    """Slowest code: ring started on a running input and on a held one; the 2.5 ns pulse at 0.35 V;
    the middle code with vctrl on a floating 4 pF node (kick) and on its own supply (power)."""
    d = head(vdd, "vcdl edge count, pulse, kick and power")
    d += input_source("in", "in", vdd)
    d += input_source("inh", "inh", vdd, count=2)
    for j, tr in enumerate(T_RUN_RING):
        d += f"vring{j} ring{j} 0 pwl(0 0 {tr:.4e} 0 {tr + 50e-12:.4e} {vdd})\n" + ib_source(f"er{j}")
        d += f"xer{j} in oer{j} vce {code_bits(SLOW_CODE)} ring{j} ib_er{j} vdd 0 vcdl\ncler{j} oer{j} 0 {CLOAD}\n"
    d += f"vringh ringh 0 pwl(0 0 {T_HELD_RING:.4e} 0 {T_HELD_RING + 50e-12:.4e} {vdd})\n"
    d += "vce vce 0 0.6\nvcp vcp 0 0.35\n" + ib_source("eh") + ib_source("p")
    d += f"xeh inh oeh vce {code_bits(SLOW_CODE)} ringh ib_eh vdd 0 vcdl\ncleh oeh 0 {CLOAD}\n"
    d += f"xp in op vcp {code_bits(SLOW_CODE)} 0 ib_p vdd 0 vcdl\nclp op 0 {CLOAD}\n"
    # kick: vctrl a 4 pF node held only through 1 Gohm; power: the line's own supply
    d += "vddk vddk 0 pwl(0 0 1n {vdd})\nvck vck_src 0 0.6\nrck vck_src vck 1g\ncck vck 0 4p\n.ic v(vck)=0.6\n"
    d += ib_source("k")
    d += f"xk in ok vck {code_bits(MID_CODE)} 0 ib_k vddk 0 vcdl\nclk ok 0 {CLOAD}\n"
    saves = ["v(in)", "v(inh)", "v(oeh)", "v(op)", "v(vck)", "i(vddk)"] + [f"v(oer{j})" for j in range(len(T_RUN_RING))]
    return d + tran(T_EDGE_END, "20p", name, saves)


def columns(name):
    """wrdata with vector names: dict of column name -> array."""
    path = pathlib.Path(sr.need_env("SIGNOFF_DIR")) / name
    if not path.exists():
        raise sr.BenchError(f"{path} was not written")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.size == 0:
        raise sr.BenchError(f"{path} is empty")
    return {n: data[:, i] for i, n in enumerate(names)}


def ring_figures(vdd, delay):
    col = columns("ring.dat")
    t = col["time"]
    for k, tagv in enumerate(("lo", "mid", "hi")):
        # both edges of the last divider: each is 8 ring periods after the one before
        q = col[f"v(q{k}_3)"]
        te = np.sort(np.concatenate([wave.crossings(t, q, vdd / 2, True), wave.crossings(t, q, vdd / 2, False)]))
        te = te[te > T_RING_ON + 30e-9]
        if te.size < 2:
            raise sr.BenchError(f"prescaled ring at {POINTS[k]} V gave {te.size} edges")
        sr.emit(f"ring_period_ns_{tagv}", (te[-1] - te[0]) / (te.size - 1) / 8 * 1e9)


def edge_figures(vdd, delay):
    col = columns("edge.dat")
    t = col["time"]
    # one-edge period of the slowest code's ring: twice its line delay at 0.60 V
    t_one = 2 * delay[(SLOW_CODE, 0.6)]
    def edges(sig, start):
        te = wave.crossings(t, col[sig], vdd / 2, True)
        te = te[te > start + 35e-9]
        if te.size < 3:
            raise sr.BenchError(f"ring started at {start * 1e9:.1f} ns gave {te.size} edges")
        return round(t_one / ((te[-1] - te[0]) / (te.size - 1)))
    sr.emit("ring_edges_running", float(max(edges(f"v(oer{j})", tr) for j, tr in enumerate(T_RUN_RING))))
    sr.emit("ring_edges_held", float(edges("v(oeh)", T_HELD_RING)))
    # the 2.5 ns pulse: every input pulse after the line filled comes out whole, rail to rail
    keep = t > T0                # after the power-up edges
    t, col = t[keep], {k: v[keep] for k, v in col.items()}
    vin, vo = col["v(in)"], col["v(op)"]
    w = wave.pulse_widths(t, vo, vdd / 2)
    n_in = wave.crossings(t, vin, vdd / 2, True)
    n_out = wave.crossings(t, vo, vdd / 2, True)
    late = t > T0 + 30e-9
    ok = (n_out.size >= n_in.size - 3 and w.size >= 3 and np.all(np.abs(w[1:] - TREF / 2) < 1e-9)
          and vo[late].max() > 0.95 * vdd and vo[late].min() < 0.05 * vdd)
    sr.emit("pulse_pass", 1.0 if ok else 0.0)
    sr.emit("pulse_width_ns", float(np.mean(w[1:])) * 1e9 if w.size > 1 else 0.0)
    t0 = T0 + 30e-9
    win = (t > t0) & (t < t0 + 10 * TREF)
    vk = col["v(vck)"][win]
    sr.emit("kick_mv", (vk.max() - vk.min()) * 1e3)
    q = wave.integrate(t, -col["i(vddk)"], t0, t0 + 10 * TREF) / (10 * TREF)
    sr.emit("power_uw", q * vdd * 1e6)


def body():
    c = sr.corner()
    vdd = c["vdd"]
    pts_a = sweep_points(range(0, 8))
    pts_b = sweep_points(range(8, 16))
    jobs = [(sweep_deck(vdd, pts_a, "sweep_a"), "sweep_a"), (sweep_deck(vdd, pts_b, "sweep_b"), "sweep_b"),
            (ring_deck(vdd, "ring"), "ring"), (edge_deck(vdd, "edge"), "edge")]
    with ThreadPoolExecutor(max_workers=3) as ex:
        list(ex.map(lambda j: sr.run(*j), jobs))

    delay = sweep_delays("sweep_a", pts_a, vdd)
    delay.update(sweep_delays("sweep_b", pts_b, vdd))
    k60 = []
    kd_mid = []
    for code in range(16):
        for v, tagv in zip(POINTS, ("vlo", "vmid", "vhi")):
            kd = -(delay[(code, round(v + DV, 4))] - delay[(code, round(v - DV, 4))]) / (2 * DV)
            sr.emit(f"kd_ns_per_v_c{code:02d}_{tagv}", kd * 1e9)
            if code == MID_CODE:
                kd_mid.append(kd)
            if tagv == "vmid":
                k60.append(kd)
        # the delay at 0.60 V: the mean of 0.575 and 0.625 V (the curvature over 25 mV is below 0.1 ps)
        delay[(code, 0.6)] = (delay[(code, 0.575)] + delay[(code, 0.625)]) / 2
        sr.emit(f"delay_ns_c{code:02d}", delay[(code, 0.6)] * 1e9)
    mean = np.mean(kd_mid)
    sr.emit("kd_flat_pct", 100 * max(abs(k - mean) for k in kd_mid) / mean)
    sr.emit("kd_span", max(k60) / min(k60))
    ring_figures(vdd, delay)
    edge_figures(vdd, delay)


if __name__ == "__main__":
    sr.main(body)
