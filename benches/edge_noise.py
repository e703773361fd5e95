"""edge_noise: the charge pump's noise current and the divider's and detector's edge jitter, for the jitter estimate
(Woolatch architecture, Model: noise; design review K4). Called once a corner by the model bench:

  pump(vdd, v_lock, code, tag)      -> {"f", "s_on", "s_off", "t_on", ...}   noise current into vctrl, A^2/Hz
  divider(vdd, band, v_lock, tag)   -> {"sigma": s rms per feedback edge, "parts": {ramp: s}, "lf": (f, S_t)}
  detector(vdd, v_lock, code, tag)  -> {"sigma": s rms per reference cycle, "parts": {ramp: s}, "lf": (f, S_t)}
The arithmetic that turns them into timing noise at the detector and jitter at the output is model/noise.py's.

Pump. The extracted block pfd_cp_vcdl (its pump with the replica amplifier, C_lf and the line's V-to-I input on
vctrl, as drawn) with its pump's four switch gates on sources (benches/blocks.py switched_block: the nets up, upb, dn
and dnb made pins, the detector's own drivers overridden), ib_cp from the bias cell with its switched-capacitor
reference held at its settled state (benches/bias_sc.py), hold low (the preset switch open), vctrl held at v_lock.
.noise has a voltage output only, so vctrl is held by a DC source whose current a current-controlled voltage source
(H, 1 ohm, noiseless as every controlled source in ngspice) turns into the output voltage: v(o) = 1 ohm x the current
into vctrl, so the output density in V/sqrt(Hz) is the current's in A/sqrt(Hz) (tests/test_edge_noise.py: a
resistor's 4kT/R). Every element on vctrl sees the held source, so all of the block's noise current into the node
flows through it. Four states in one deck: up and dn both on (s_on, as during the detector's reset pulse in lock), up
alone, dn alone, both off (s_off, the off switches' and the hold path's noise, always there). The deck runs on
ngspice's default solver (ngspice 45 has no .noise with KLU), and every op in it (each .noise takes its own) starts
from blocks.pump_gain's operating point at the same vctrl and reference (the same circuit with KLU, switches off), as
.nodeset on every node that no source holds (blocks.pump_nodeset). Why: on that solver the deck's plain start failed
at ff (dynamic and true gmin stepping and source stepping failed, then ngspice's transient op ran more than 8
CPU-minutes and stopped on the bias cell's pnp xbias.xq1) and at ss (285 CPU-s, then the pseudo-transient's entry
read 185 uA into vctrl with the switches off: no DC point), where pump_gain's deck with KLU had converged by dynamic
gmin stepping (bench runs of issue 23 at ff and ss, before this start). From the .nodeset the deck ran its four states
in 4.7 CPU-s at ff and 5.1 at ss, with the up and dn currents of pump_gain's deck to 5 digits or more (ff: 365.35 /
-364.98 uA; ss: 412.57 / -411.29 uA) and its off current (ff 15.3 pA against 15.5; ss 2.877 nA against 2.877) (bench
runs of issue 23 at ff and ss). The .nodeset only starts each op: the solution is the full circuit's DC point, and
the off-state current into vctrl is still checked against blocks.I_OFF_MAX. In .noise the held nodes of the switched-capacitor
reference are AC ground: ib_cp's own noise from that reference is not in these figures (its output mirror and the
pump's mirrors are). t_on is the on-time per cycle in lock: the longer of the up and dn pulses at zero offset at
v_lock, from the block's charge cycles at v_lock and the rule's code (blocks.charge_cycles, the deck of the model
bench's pump_incremental, simulated once a bench): upb low (the up switch on vctrl) and dn high, at vdd/2; t_up and
t_dn are returned as well. In lock the two currents' on-times agree (zero net charge), so both sources are on
together and s_on, not s_up + s_dn, is the noise: s_on lies below the sum (at tt on the schematic pump, 35 pA/rtHz at
1 MHz against 112 and 107 for up and dn alone) because the noise the two sources share (ib_cp's mirror, the replica
loop) cancels in the net. Until issue 23 the deck held the schematic pump (cp) alone.

Edges (divider and detector). Each ramp on the path of the edge that is used is one estimate:
  CMOS node   sigma^2 = S_i t_tr / (2 I^2): the node's charge noise over its ramp, (S_i / 2) t_tr as a two-sided
              white density over the time t_tr, over the current I that makes the slope (a charge error dQ is a
              time error dQ / I). S_i and I come from .noise and the operating point of the node's channel-connected
              devices alone (copied from the cell netlist: the devices whose drain, source or resistor end is on the
              node, and those in series with them), the node held at its crossing level and each gate at the value
              it has at the crossing in a transient (their internal series nodes solved by the operating point).
              I is the net current into the node there, which is what makes the slope; S_i is the white level of
              the noise current into the held node (the least density over 1-10 GHz, above the devices' flicker).
              t_tr is the ramp's time from the node's rail to its crossing level at the measured slope,
              (swing / 2) / |dV/dt|, the slope taken over 40-60 % of the swing about the crossing. Estimates: the devices' noise at one operating point stands for
              the whole ramp; the gate voltages are frozen at the crossing; the node's capacitance is left out of
              the noise deck (its held voltage takes none).
  CML stage   (cml_div2) sigma^2 = (integral of S_v(f) df) / slope^2: S_v the differential output noise from .noise
              with the cell's clock inputs held equal (at their crossing), its outputs loaded by c2c as in the loop,
              integrated from fref/2 to 100 GHz; slope the differential output's slope at its crossing in the
              transient. Estimate: the cell's noise at its balanced DC point stands for the moment of the crossing.
The low-frequency part (flicker) of each ramp is returned apart as a timing spectrum ("lf"): a slow noise current i
moves the edge by i t_tr / I, so S_t(f) = (S_i(f) - S_white) (t_tr / I)^2; for the CML stage S_v(f) / slope^2
below fref/2. The white part (sigma) is sampled once a cycle: a flat S_t = 2 sigma^2 / fref.
Transients: the divider from a sine of the tank's amplitude and frequency (read from the model bench's divider
latency deck, benches/blocks.py divider_latency, at that band and lock voltage) into cml_div2 -> c2c -> four
tspc_div2 as spice/pll.spice wires them, the last loaded by the line's input (its kit nand2 and 2 fF of wire); the
used edge is the last rising edge at fbdiv, followed back stage by stage. (At tt, band 9, 0.598 V, the sine gives
the divider's slopes of the tank-driven deck within 0.6 %: cml_div2's output 12.15 against 12.22 V/ns, c2c's
output 35.40 against 35.51 V/ns; a hand comparison of the two decks' waveforms.)
The detector in the extracted block (pfd_cp_vcdl, its nets as Magic names them: xpfd_qu for the schematic's qu),
from the block's charge cycles at the 200 MHz lock voltage and the rule's code (blocks.charge_cycles: the reference
and the feedback through the loop's drivers, the feedback through the line, vctrl held, the detector's inner nets
recorded), the cycle at zero offset read; each ramp's channel-connected devices copied from the extraction (one line
a finger, as extracted). Until issue 23 the schematic detector in the pump bench's source-driven deck at 0.60 V.

Timing noise at the detector and its path to the output: model/noise.py (pump, edge, budget).

Every deck prints its CPU time (# deck NAME: N CPU-s, benches/spicerun.py). Decks: TAG_pump (op and four .noise),
TAG_divtr (a 12 ns transient of the divider), TAG_cml (op and .noise), TAG_divnoise (the ramps' devices: op and one
.noise each), TAG_pfdnoise (the detector's ramps; its transient is blocks.charge_cycles' deck, blocks_qNNNNN_cNN).
"""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import bias_sc  # noqa: E402
import pump as pb  # noqa: E402
import spicerun as sr  # noqa: E402
from meas import noisefile, wave  # noqa: E402

FREF = 200e6
N = 32
SWEEP = "dec 10 1k 100g"           # .noise: 1 kHz to 100 GHz, 10 points a decade
WHITE_SPAN = (1e9, 10e9)           # a ramp's white level: the least density here (above flicker, below the
                                   # devices' high-frequency rise)
RAILS = {"vdd": "vdd", "vss": "0", "0": "0"}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RES = ("rppd", "rsil", "rhigh")
BIAS_LOADS = ("cvvar vvar 0 1p\nrl_vco ib_vco 0 2.4k\n"
              "* the bias outputs of blocks not in a deck end in resistors, as in benches/blocks.py\n")
DIV_TSTOP = 12e-9                  # divider transient: two 200 MHz edges at fbdiv after the chain has started
DIV_TSTEP = 2.0e-12


# ---- the current output for .noise -----------------------------------------------------------------------------

def current_output(node, volts, name):
    """Lines holding `node` at `volts` through the source v{name} (its AC 1 makes it the noise deck's input) and a
    noiseless H source that writes 1 ohm x the current into the node as the voltage of node o_{name}: the noise
    output v(o_{name}) in V/sqrt(Hz) is that current in A/sqrt(Hz)."""
    return (f"* {node} held at {volts:.6g} V; its current through 1 ohm of transresistance is the noise output\n"
            f"v{name} {node} 0 dc {volts:.6g} ac 1\n"
            f"h{name} o_{name} 0 v{name} 1\n")


def noise_runs(runs):
    """Control lines for one .noise run each of (output node, input source, file): the k-th run's spectra are in
    plot noise{2k-1} (noise{2k} holds its integrals)."""
    lines = []
    for k, (out, src, path) in enumerate(runs):
        lines += [f"noise v({out}) {src} {SWEEP}", f"setplot noise{2 * k + 1}", f"wrdata {path} onoise_spectrum"]
    return "\n".join(lines) + "\n"


def read_psd(name):
    """(f, one-sided PSD) from a one-vector wrdata file of the run folder (meas/noisefile.py), density squared."""
    try:
        f, (d,) = noisefile.read(sr.workdir() / name, 1)
    except ValueError as exc:
        raise sr.BenchError(str(exc)) from exc
    return f, d * d


def white_level(f, psd, span=WHITE_SPAN):
    m = (f >= span[0] * (1 - 1e-9)) & (f <= span[1] * (1 + 1e-9))
    if m.sum() < 3:
        raise sr.BenchError(f"no noise points in {span[0]:.3g}-{span[1]:.3g} Hz for the white level")
    return float(np.min(psd[m]))


# ---- arithmetic (tests/test_edge_noise.py) ---------------------------------------------------------------------

def ramp_sigma(s_i, t_tr, i):
    """Time jitter of a node charged by a current i (A) carrying white noise s_i (A^2/Hz, one-sided) for t_tr (s):
    sigma^2 = s_i t_tr / (2 i^2)."""
    if not (s_i >= 0 and t_tr > 0 and abs(i) > 0):
        raise ValueError(f"ramp_sigma: S_i {s_i}, t_tr {t_tr}, I {i}")
    return float(np.sqrt(s_i * t_tr / (2 * i * i)))


def integrate_psd(f, psd, lo, hi):
    """Integral of a one-sided PSD over lo..hi, trapezoidal on log-log interpolation (1000 points a decade)."""
    if lo >= hi:
        raise ValueError(f"integrate_psd: empty span {lo}-{hi}")
    x = np.logspace(np.log10(lo), np.log10(hi), int(np.ceil(1000 * np.log10(hi / lo))) + 1)
    return float(np.trapezoid(noisefile.at(f, psd, x), x))


# ---- cells as text: channel-connected devices -------------------------------------------------------------------

def cell_devices(cell):
    """(ports, [(name, kind, terminals, model, params)]) of a cell in $SIGNOFF_NETLIST; kind 'mos' (d g s b),
    'res' (p n b) or 'other'. Wire capacitors (C lines) and kit cells are listed as 'other'."""
    text = pathlib.Path(sr.need_env("SIGNOFF_NETLIST")).read_text(errors="replace")
    lines = sr._joined(text)
    body, ports = None, None
    for ln in lines:
        low = ln.strip()
        if low.lower().startswith(".subckt") and low.split()[1].lower() == cell:
            ports, body = [p.lower() for p in low.split()[2:]], []
        elif body is not None:
            if low.lower().startswith(".ends"):
                break
            if low and not low.startswith("*"):
                body.append(low)
    if body is None:
        raise sr.BenchError(f"cell {cell} is not in $SIGNOFF_NETLIST")
    devs = []
    for ln in body:
        toks = ln.split()
        nodes = [t.lower() for t in toks[1:] if "=" not in t]
        params = " ".join(t for t in toks[1:] if "=" in t)
        model = nodes[-1] if nodes else ""
        if toks[0][0] in "xX" and model in MOS:
            devs.append((toks[0].lower(), "mos", nodes[:4], model, params))
        elif toks[0][0] in "xX" and model in RES:
            devs.append((toks[0].lower(), "res", nodes[:3], model, params))
        else:
            devs.append((toks[0].lower(), "other", nodes[:-1], model, params))
    return ports, devs


def _channel(dev):
    name, kind, t, _, _ = dev
    return (t[0], t[2]) if kind == "mos" else (t[0], t[1]) if kind == "res" else ()


def ccc(devs, node, ports):
    """The devices channel-connected to `node` within the cell (through drains, sources and resistor ends, never
    through a rail, nor through a node that drives a gate of the group or is a port: those are inputs, held), the
    group's free inner nodes and its held inputs."""
    rails = set(RAILS)
    group, free, frontier = [], set(), [node]
    seen = {node}
    gates = set()
    while frontier:
        n = frontier.pop()
        for d in devs:
            ch = _channel(d)
            if n in ch and d not in group:
                group.append(d)
                if d[1] == "mos":
                    gates.add(d[2][1])
                for m in ch:
                    if m not in seen and m not in rails and m not in ports:
                        seen.add(m)
                        frontier.append(m)
    free = {m for d in group for m in _channel(d)} - rails - {node} - set(ports)
    # a node that drives a gate of the group is an input: held, and not followed
    held_inner = free & gates
    if held_inner:                       # drop the devices reached only through it
        return ccc_cut(devs, node, ports, held_inner)
    inputs = ({t for d in group for t in d[2]} - rails - {node} - free)
    return group, free, inputs


def ccc_cut(devs, node, ports, cut):
    rails = set(RAILS)
    group, frontier, seen = [], [node], {node}
    while frontier:
        n = frontier.pop()
        for d in devs:
            ch = _channel(d)
            if n in ch and d not in group:
                group.append(d)
                for m in ch:
                    if m not in seen and m not in rails and m not in ports and m not in cut:
                        seen.add(m)
                        frontier.append(m)
    free = {m for d in group for m in _channel(d)} - rails - {node} - set(ports) - set(cut)
    inputs = {t for d in group for t in d[2]} - rails - {node} - free
    return group, free, inputs


def ramp_lines(k, cell, node, level, values, vdd, supply="vdd"):
    """Deck lines for ramp k: the node's channel-connected devices of `cell`, the node held at `level` through the
    current output (source vr{k}, output o_r{k}), each input held at values[input] (V). Returns (lines, source)."""
    ports, devs = cell_devices(cell)
    group, free, inputs = ccc(devs, node, ports)
    if not group:
        raise sr.BenchError(f"{cell}.{node}: no device drives it")
    rails = {p: "0" for p in ports if p in ("vss", "gnd")}
    rails.update({p: "vdd" for p in ports if p == supply or p == "vdd"})
    rails.update({"0": "0"})

    def net(n):
        if n == node:
            return f"x{k}"
        if n in rails:
            return rails[n]
        if n in free:
            return f"r{k}_{n}"
        return f"g{k}_{n}"

    out = [f"* ramp {k}: {cell}.{node} at {level:.4f} V, {len(group)} devices"]
    for name, kind, t, model, params in group:
        out.append(f"x{k}_{name[1:]} {' '.join(net(n) for n in t)} {model} {params}")
    for n in sorted(inputs):
        if n in rails:
            continue
        if n not in values:
            raise sr.BenchError(f"{cell}.{node}: no transient value for its input {n}")
        out.append(f"vg{k}_{n} g{k}_{n} 0 dc {values[n]:.6f}")
    out.append(current_output(f"x{k}", level, f"r{k}").rstrip("\n"))
    return "\n".join(out) + "\n", f"vr{k}"


# ---- ramps from a transient ---------------------------------------------------------------------------------------

def ramp_at(t, v, rising, before, vdd=None):
    """The last crossing of v's mid level (half way between its extremes) in the given direction before `before`:
    (time, level, slope V/s, t_tr = (swing / 2) / |slope|). The slope is the mean over the middle fifth of the swing
    (40 to 60 %) about that crossing: a slope from the two samples either side of the crossing moved by 2x on a
    node with a knee near its mid level (the detector's qdn at ff, 4 ps steps)."""
    lo, hi = float(np.min(v)), float(np.max(v))
    if hi - lo < 0.05:
        raise sr.BenchError(f"a ramp node swings only {1e3 * (hi - lo):.1f} mV")
    level = 0.5 * (lo + hi)
    tc = wave.crossings(t, v, level, rising)
    tc = tc[tc < before]
    if tc.size == 0:
        raise sr.BenchError("no crossing of a ramp node before the edge it drives")
    tcv = float(tc[-1])
    first, last = (lo + 0.4 * (hi - lo), lo + 0.6 * (hi - lo))
    if not rising:
        first, last = last, first
    ta = wave.crossings(t, v, first, rising)
    tb = wave.crossings(t, v, last, rising)
    ta, tb = ta[ta <= tcv], tb[tb >= tcv]
    if ta.size == 0 or tb.size == 0 or tb[0] <= ta[-1]:
        raise sr.BenchError("a ramp's 40-60 % span about its crossing is not in the run")
    slope = (last - first) / (tb[0] - ta[-1])
    return tcv, level, float(slope), 0.5 * (hi - lo) / abs(slope)


def path_ramps(t, waves, path, t_end):
    """Walk a path back from t_end: path is [(label, cell, node, rising, wave key)] from the last ramp to the first;
    each ramp is the last crossing before the one after it. Returns [(label, cell, node, tc, level, slope, t_tr)]."""
    out, before = [], t_end
    for label, cell, node, rising, key in path:
        tc, level, slope, t_tr = ramp_at(t, waves[key], rising, before)
        out.append((label, cell, node, tc, level, slope, t_tr))
        before = tc + 1e-15
    return out


def noise_of_ramps(ramps, values_at, vdd, name):
    """One deck with each ramp's devices, an operating point and one .noise run each: [(label, S_white, I, t_tr,
    sigma, (f, lf timing PSD))]."""
    parts, runs = [], []
    for k, (label, cell, node, tc, level, slope, t_tr) in enumerate(ramps):
        lines, src = ramp_lines(k, cell, node, level, values_at(label, tc), vdd)
        parts.append(lines)
        runs.append((f"o_r{k}", src, f"{name}_r{k}.txt"))
    deck = (f"* edge_noise: {len(ramps)} ramps' devices at their crossings\n" + sr.preamble()
            + f"vdd vdd 0 {vdd}\n" + "".join(parts)
            + ".control\nset num_threads=1\nop\n"
            + "".join(f"print i({src})\n" for _, src, _ in runs) + noise_runs(runs) + ".endc\n.end\n")
    log = sr.run(deck, name)
    out = []
    for (label, cell, node, tc, level, slope, t_tr), (o, src, path) in zip(ramps, runs):
        i = sr.meas(log, f"i({src})")
        f, psd = read_psd(path)
        s_w = white_level(f, psd)
        sig = ramp_sigma(s_w, t_tr, i)
        lf = np.maximum(psd - s_w, 0.0) * (t_tr / i) ** 2
        out.append((label, s_w, i, t_tr, sig, (f, lf)))
    return out


# ---- pump --------------------------------------------------------------------------------------------------------

def pump(vdd, v_lock, code, tag="edge"):
    import blocks
    name = f"{tag}_pump"
    states = (("on", vdd, vdd), ("up", vdd, 0.0), ("dn", 0.0, vdd), ("off", 0.0, 0.0))
    ctl = []
    for k, (st, u, d) in enumerate(states):
        ctl += [f"alter vup dc={u}", f"alter vupb dc={vdd - u}", f"alter vdn dc={d}", f"alter vdnb dc={vdd - d}",
                "op", f"let i_{st} = i(vctl)", f"print i_{st}",
                f"noise v(o_ctl) vctl {SWEEP}", f"setplot noise{2 * k + 1}", f"wrdata {name}_{st}.txt onoise_spectrum"]
    # the extracted block with its pump's switch gates on sources (blocks.switched_block), as blocks.pump_gain's deck;
    # the default solver (ngspice 45 has no .noise with KLU), started from pump_gain's operating point at the same
    # v_lock and reference (its deck with KLU, the switches off) as .nodeset on every node not held by a source
    circuit = blocks.switched_pump_lines(vdd, bias_sc.state_for(FREF, vdd, 0.25 / FREF),
                                         current_output("vctrl", round(v_lock, 4), "ctl"))
    nodeset = blocks.pump_nodeset(blocks.pump_gain_log(v_lock, vdd, FREF), blocks.held_nodes(circuit))
    deck = (f"* edge_noise: the extracted block's pump, its noise current into vctrl at {v_lock:.4f} V\n"
            + "{option}" + sr.preamble() + circuit
            + "* the operating point of blocks.pump_gain's deck (KLU, switches off) as the start of every op here\n"
            + nodeset
            + ".control\nset num_threads=1\n{op}" + "\n".join(ctl) + "\n.endc\n.end\n")
    log = blocks.run_op_retries(deck, name)
    i_off = sr.meas(log, "i_off")
    if abs(i_off) > blocks.I_OFF_MAX:
        raise sr.BenchError(f"{name}: {i_off * 1e6:.1f} uA into vctrl with the switches off: the operating point is "
                            "not a DC solution")
    res = {}
    f0 = None
    for st, _, _ in states:
        f, psd = read_psd(f"{name}_{st}.txt")
        if f0 is not None and not np.allclose(f, f0):
            raise sr.BenchError(f"{name}: the four spectra are not on one frequency grid")
        f0 = f
        res[f"s_{st}"] = psd
    # the on-time in lock: the block's charge cycles at v_lock and the rule's code (blocks.charge_cycles, the deck of
    # the model bench's pump_incremental, simulated once), the cycle at zero offset
    w = blocks.charge_cycles(v_lock, vdd, code)
    k0 = blocks.CHARGE_READ[1]
    # the up current into vctrl flows while upb (the gate of the up switch on vctrl) is low, the down current while
    # dn is high: those are the pump's on-times (up itself drives the switch to the dummy node and ends earlier:
    # at tt, 0.598 V, on the schematic detector and pump, up was high for 100 ps, upb low for 168 ps, dn high for
    # 169 ps)
    t_up, _ = pb.pulse({"t": w["t"], "upbn": vdd - w["upb"], "ref": w["ref"], "t0": w["t0"]}, "upbn", k0, vdd)
    t_dn, _ = pb.pulse(w, "dn", k0, vdd)
    res.update(f=f0, t_on=max(t_up, t_dn), t_up=t_up, t_dn=t_dn, offset=pb.pin_offset(w, k0, vdd))
    print(f"# pump on-times at {v_lock:.4f} V, code {code}: upb low {t_up * 1e12:.1f} ps, dn high {t_dn * 1e12:.1f} ps "
          f"at a pin offset of {res['offset'] * 1e12:.1f} ps", flush=True)
    return res


# ---- divider -----------------------------------------------------------------------------------------------------

def cell_nodes(cell):
    ports, devs = cell_devices(cell)
    nodes = {n for d in devs for n in d[2]} | set(ports)
    return ports, sorted(nodes - set(RAILS) - {"vdd", "vss"})


def probes(inst, cell, conn):
    """{node of cell: the vector name in the transient} for every node of an instance; conn maps its ports."""
    ports, nodes = cell_nodes(cell)
    out = {}
    for n in nodes:
        out[n] = conn[n] if n in conn else f"{inst}.{n}"
    return out


TSPC = ("xfd1", "xfd2", "xfd3", "xfd4")
TSPC_CONN = {"xfd1": ("d2", "d4", "d4b"), "xfd2": ("d4", "d8", "d8b"), "xfd3": ("d8", "d16", "d16b"),
             "xfd4": ("d16", "fbdiv", "fbdivb")}


def tank_of(band, v_lock, vdd):
    """The tank's differential amplitude (V, peak) and frequency at band and v_lock, from the model bench's divider
    latency deck (benches/blocks.py divider_latency: the osc bench's tank and divider; the same deck, so cached)."""
    import blocks
    blocks.divider_latency(band, round(v_lock, 4), vdd)
    d = sr.load(f"{blocks.div_name(band, round(v_lock, 4))}.dat")
    t, vt = d[:, 0], d[:, 1]
    m = t > t[-1] - 3e-9
    amp = 0.5 * (np.max(vt[m]) - np.min(vt[m]))
    tc = wave.crossings(t[m], vt[m], 0.0, True)
    if tc.size < 5 or amp < 0.1:
        raise sr.BenchError(f"blocks_div: the tank runs at {amp:.3f} V with {tc.size} crossings in its last 3 ns")
    return amp, (tc.size - 1) / (tc[-1] - tc[0])


def divider(vdd, band, v_lock, tag="edge"):
    amp, f_tank = tank_of(band, v_lock, vdd)
    conn = {"xdiv": {"inp": "tankp", "inn": "tankn", "op": "d2p", "on": "d2n", "ib_div": "ib_div"},
            "xc2c": {"ip": "d2p", "in": "d2n", "out": "d2"}}
    for inst, (c, o, ob) in TSPC_CONN.items():
        conn[inst] = {"clk": c, "out": o, "outb": ob}
    cells = {"xdiv": "cml_div2", "xc2c": "c2c", **{i: "tspc_div2" for i in TSPC}}
    vec = {inst: probes(inst, cells[inst], conn[inst]) for inst in cells}
    keys = sorted({v for p in vec.values() for v in p.values()})
    name_tr = f"{tag}_divtr"
    state = bias_sc.state_for(FREF, vdd, 0.25 / FREF)
    head = (sr.preamble(stdcells=True) + f"vdd vdd 0 {vdd}\nvpd pd 0 0\n"
            + "xbias 0 pd ib_cp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar csw vdd 0 bias\n"
            + bias_sc.csw_device() + bias_sc.hold_lines(state) + BIAS_LOADS
            + "rl_cp ib_cp 0 10k\nrl_buf ib_buf 0 10k\nrl_vcdl ib_vcdl 0 10k\n")
    chain = ("xdiv tankp tankn d2p d2n ib_div vdd 0 cml_div2\n"
             "xc2c d2p d2n d2 vdd 0 c2c\n"
             + "".join(f"{i} {c} {o} {ob} vdd 0 tspc_div2\n" for i, (c, o, ob) in TSPC_CONN.items())
             + "* the line's input on fbdiv: its first gate (kit nand2, the ring input high) and 2 fF of wire\n"
             "xgl nal fbdiv vdd vdd 0 sg13g2_nand2_1\ncwl fbdiv 0 2f\n")
    tr = (f"* edge_noise: the divider chain from a sine of the tank's {2 * amp:.3f} V p-p at {f_tank / 1e9:.4f} GHz "
          f"(band {band}, {v_lock:.4f} V)\n" + head
          + "* the tank as a sine (cml_div2's inputs are AC-coupled: the common mode does not matter)\n"
          f"vtp tankp 0 sin(0.9 {amp / 2:.5f} {f_tank:.6e} 0 0 0)\n"
          f"vtn tankn 0 sin(0.9 {amp / 2:.5f} {f_tank:.6e} 0 0 180)\n" + chain
          + "* the divider's start-up aid (bench only, as in the osc bench)\ncimb xdiv.mn 0 2f\n"
          + ".option method=trap\n.control\nset num_threads=1\nset wr_singlescale\n"
          + f"tran {DIV_TSTEP:.3g} {DIV_TSTOP:.4g} 0 {DIV_TSTEP:.3g}\n"
          + f"wrdata {name_tr}.dat {' '.join(f'v({k})' for k in keys)}\n.endc\n.end\n")
    sr.run(tr, name_tr)
    d = sr.load(f"{name_tr}.dat")
    if d.shape[1] != len(keys) + 1:
        raise sr.BenchError(f"{name_tr}.dat holds {d.shape[1]} columns, not {len(keys) + 1}")
    t = d[:, 0]
    w = {k: d[:, j + 1] for j, k in enumerate(keys)}
    w["vd"] = w["d2p"] - w["d2n"]
    e_fb = wave.crossings(t, w["fbdiv"], vdd / 2, True)
    if e_fb.size < 2:
        raise sr.BenchError(f"{name_tr}: {e_fb.size} rising edges at fbdiv in {DIV_TSTOP * 1e9:.0f} ns")
    # the used edge: fbdiv rising; each tspc_div2's out rises when qb falls, on its clock's rising edge; c2c's out
    # rises when y falls, x rises, dp falls, as d2p - d2n falls
    path = []
    for inst in reversed(TSPC):
        path += [(f"{inst}.out", "tspc_div2", "out", True, vec[inst]["out"]),
                 (f"{inst}.qb", "tspc_div2", "qb", False, vec[inst]["qb"])]
    path += [("xc2c.out", "c2c", "out", True, "d2"), ("xc2c.y", "c2c", "y", False, vec["xc2c"]["y"]),
             ("xc2c.x", "c2c", "x", True, vec["xc2c"]["x"]), ("xc2c.dp", "c2c", "dp", False, vec["xc2c"]["dp"])]
    ramps = path_ramps(t, w, path, float(e_fb[-1]) + 1e-15)
    _, _, slope_cml, _ = ramp_at(t, w["vd"], False, ramps[-1][3])

    def values_at(label, tc):
        inst = label.split(".")[0]
        return {n: float(np.interp(tc, t, w[k])) for n, k in vec[inst].items()}

    rn = noise_of_ramps(ramps, values_at, vdd, f"{tag}_divnoise")
    # cml_div2: its clock inputs held equal, the differential output's noise integrated, over its slope
    name_cml = f"{tag}_cml"
    cml = (f"* edge_noise: cml_div2's output noise with its clock inputs held at their crossing\n" + head
           + "vtp tankp 0 dc 0.9 ac 1\nvtn tankn 0 dc 0.9\n" + chain
           + ".control\nset num_threads=1\nop\n" + noise_runs([("d2p,d2n", "vtp", f"{name_cml}.txt")])
           + ".endc\n.end\n")
    sr.run(cml, name_cml)
    f, sv = read_psd(f"{name_cml}.txt")
    var_v = integrate_psd(f, sv, FREF / 2, f[-1])
    sig_cml = float(np.sqrt(var_v) / abs(slope_cml))
    lf_cml = sv / slope_cml ** 2
    parts = {"xdiv (cml_div2)": sig_cml}
    lf = [noisefile.at(f, lf_cml, f)]
    f_lf = f
    for label, s_w, i, t_tr, sig, (fr, lfr) in rn:
        parts[label] = sig
        lf.append(noisefile.at(fr, np.maximum(lfr, 1e-300), f_lf))
        print(f"# divider ramp {label}: I {i * 1e6:.1f} uA, white {np.sqrt(s_w) * 1e12:.3f} pA/rtHz, "
              f"t_tr {t_tr * 1e12:.1f} ps, sigma {sig * 1e15:.3f} fs", flush=True)
    print(f"# divider cml_div2: {np.sqrt(var_v) * 1e3:.3f} mV rms above {FREF / 2e6:.0f} MHz, slope "
          f"{abs(slope_cml) * 1e-9:.2f} V/ns, sigma {sig_cml * 1e15:.3f} fs; tank {2 * amp:.3f} V p-p at "
          f"{f_tank / 1e9:.4f} GHz", flush=True)
    sigma = float(np.sqrt(sum(s * s for s in parts.values())))
    lf_sum = np.sum(lf, axis=0)
    lf_sum[f_lf >= FREF / 2] = 0.0
    return {"sigma": sigma, "parts": parts, "lf": (f_lf, lf_sum)}


# ---- detector ----------------------------------------------------------------------------------------------------

BLOCK = "pfd_cp_vcdl"


def detector(vdd, v_lock, code, tag="edge"):
    import blocks
    # the extracted block's charge cycles at v_lock and the rule's code (blocks.charge_cycles: the reference and the
    # feedback through the loop's drivers, vctrl held, the detector's inner nets recorded), the cycle at zero offset
    w = blocks.charge_cycles(v_lock, vdd, code)
    t = w["t"]
    k0 = blocks.CHARGE_READ[1]
    lo = pb.cycle_start(k0, w["t0"])
    name_tr = f"blocks_q{round(v_lock * 1e4):05d}_c{code:02d}"

    def edge(key):
        tc = wave.crossings(t, w[key], vdd / 2, True)
        tc = tc[tc > lo]
        if tc.size == 0:
            raise sr.BenchError(f"{name_tr}: no rising {key} in cycle {k0}")
        return float(tc[0])

    t_ref, t_fbd = edge("ref"), edge("fbd")

    def first(key, rising, after):
        tc = wave.crossings(t, w[key], vdd / 2, rising)
        tc = tc[tc > after]
        if tc.size == 0:
            raise sr.BenchError(f"{name_tr}: no {'rising' if rising else 'falling'} {key} after {after * 1e9:.3f} ns")
        return float(tc[0])

    # the pump's up current flows while upb is low (the up switch's gate), the down current while dn is high
    upb_fall = first("upb", False, t_ref)
    upb_rise = first("upb", True, upb_fall)
    dn_rise = first("dn", True, t_fbd)
    dn_fall = first("dn", False, dn_rise)
    # the detector's nodes as Magic names them in the extracted block (the schematic's qu is xpfd_qu; upb and dn, the
    # pump's switch gates, keep their names)
    c = BLOCK
    paths = {
        "up start": (upb_fall, [("up start: upb", c, "upb", False, "upb"),
                                ("up start: qu", c, "xpfd_qu", True, "xpfd_qu"),
                                ("up start: qun", c, "xpfd_qun", False, "xpfd_qun")]),
        "up end": (upb_rise, [("up end: upb", c, "upb", True, "upb"),
                              ("up end: qu", c, "xpfd_qu", False, "xpfd_qu"),
                              ("up end: qun", c, "xpfd_qun", True, "xpfd_qun"),
                              ("up end: xu", c, "xpfd_xu", False, "xpfd_xu")]),
        "dn start": (dn_rise, [("dn start: dn", c, "dn", True, "dn"),
                               ("dn start: qdn", c, "xpfd_qdn", False, "xpfd_qdn")]),
        "dn end": (dn_fall, [("dn end: dn", c, "dn", False, "dn"),
                             ("dn end: qdn", c, "xpfd_qdn", True, "xpfd_qdn"),
                             ("dn end: xd", c, "xpfd_xd", False, "xpfd_xd")]),
    }
    ramps = []
    for _, (t_end, path) in paths.items():
        ramps += path_ramps(t, w, path, t_end + 1e-15)

    skip = {"t", "t0", "ictrl", "iddp", "vctrl"}

    def values_at(label, tc):
        # every recorded node of the block (its pins and the detector's inner nets) at the crossing; hold is low
        # from before the cycles (pump.block_session releases it 1.5 ns before the first)
        vals = {n: float(np.interp(tc, t, v)) for n, v in w.items() if n not in skip}
        vals.update(vdd=vdd, hold=0.0)
        return vals

    rn = noise_of_ramps(ramps, values_at, vdd, f"{tag}_pfdnoise")
    parts, lf = {}, []
    f_lf = None
    for label, s_w, i, t_tr, sig, (fr, lfr) in rn:
        parts[label] = sig
        f_lf = fr if f_lf is None else f_lf
        lf.append(noisefile.at(fr, np.maximum(lfr, 1e-300), f_lf))
        print(f"# detector ramp {label}: I {i * 1e6:.1f} uA, white {np.sqrt(s_w) * 1e12:.3f} pA/rtHz, "
              f"t_tr {t_tr * 1e12:.1f} ps, sigma {sig * 1e15:.3f} fs", flush=True)
    lf_sum = np.sum(lf, axis=0)
    lf_sum[f_lf >= FREF / 2] = 0.0
    return {"sigma": float(np.sqrt(sum(s * s for s in parts.values()))), "parts": parts, "lf": (f_lf, lf_sum)}
