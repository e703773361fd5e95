"""vcdl bench: the delay line's gain Kd and delay per trim code at the presets, its ring period per code at the
presets, the prescaler on the fastest ring, the 2.5 ns pulse, and the edge count at ring start.

measure(vdd, codes=range(16)) is this bench's measurement, and the model bench imports it:
    sys.path.insert(0, "benches"); from vcdl import measure
    m = measure(vdd)                    # decks in the current run folder, $SIGNOFF_DIR; at most 2 ngspice at once
    m["delay"][(code, v)]        line delay in s (rising edge) at vctrl = v
    m["kd"][(code, v)]           delay gain in s/V, positive when the delay falls as vctrl rises
    m["ring_period"][(code, v)]  the ring's own period in s (the prescaled period is 16 times it)
for v in PRESETS = (0.45, 0.60, 0.75), and with measure(vdd, share_codes=..., share_v=0.60)
    m["share"][(code, share_v)]  the share of a 10 mV vctrl step on the next feedback edge (a fraction; design
                                 review K3): share() below.
It needs $SIGNOFF_HEADER, $SIGNOFF_NETLIST (cells vcdl, tspc_div2 and bias) and $SIGNOFF_DIR, as a signoff command
bench has them; a failed simulation or measurement raises BenchError.
m["extra"] holds the results of the `extra` jobs the caller passed (the bench body's edge, pulse and prescaler decks).

Every line copy is set up as in the loop: its starving reference ib_vcdl comes from its own copy of the bias cell
(BIAS_PORTS lists the cell's ports: one line to change when it gains one); its input comes from a kit buffer
(sg13g2_buf_1) driven by a source with 30 ps edges through 500 ohm; its output drives a kit flip-flop's clock pin
(sg13g2_dfrbp_1, the detector's feedback input) and a tspc_div2 (the ring prescaler's first stage). Only the
control voltages are sources: they are what the measurement sweeps.
Each deck starts from an operating point found by a transient (ngspice's optran, see OPTRAN: supplies ramped over
0.5-1.5 us, then 2-3 us in 5-20 ns steps, the line input and ring low), so the bias has started before the measured
transient begins. A Newton operating point of these decks (bandgaps, flip-flops, dynamic dividers) fails by
chance, and a supply ramp inside the measured transient would need about 1 us for the bias. Each deck holds few
copies (six lines, three rings, four in the edge deck): one deck's cost grows about as the square of its copies.

Decks, at most two ngspice processes at once:
  vcdl_sweep_cNN  code NN at each preset +/- 50 mV: Kd = -(d(v+50m) - d(v-50m)) / 100 mV, and the delay at v
                  the mean of the two (its curvature over 50 mV is about 5 ps); the delay is that of the
                  second of two 200 MHz pulses, which has the history it has in operation.
  vcdl_ring_cNN   code NN closed into its ring at each preset, loaded by the flip-flop and the prescaler's first
                  stage: the mean period over two periods after the first.
  vcdl_prescaler  the fastest ring (code 0 at 0.75 V) through all four tspc_div2: its period from the prescaled
                  edges must agree with the ring's own within 0.5 %, or the bench fails.
  vcdl_edge       the top code's ring closed on a running input (three phases) and on a held one.
  vcdl_pulse      the top code passing a 2.5 ns pulse at 0.35 V; the middle code's kick on a floating 4 pF
                  vctrl and its supply power.
  vcdl_share_cNN  code NN at 0.60 V as in the loop (200 MHz through the kit buffer, the same loads), two copies:
                  one steps vctrl by +10 mV (25 ps time constant) as its output edge crosses vdd/2, the other is
                  held; share = the delay change of the next edge over the settled change (four edges later),
                  each change taken against the held copy (meas/vcdl_meas.py step_share).
Besides Kd and delay per code and preset, and the ring period of the middle and top codes (the model bench measures
every code's ring), it prints kd_flat_pct (worst over the codes), kd_min_ns_per_v
(least over codes and presets), kd_span (top code over lowest at 0.60 V), kd_per_ns_top (the top code's Kd over
its delay at 0.60 V), pulse_pass, ring_edges_running, ring_edges_held, kick_mv, power_uw, share_pct_cNN for
every code at 0.60 V and share_min_pct (least over SHARE_CODES, the codes the rule can pick).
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
from meas import vcdl_meas as vm  # noqa: E402
from meas import wave  # noqa: E402

FREF = 200e6
TREF = 1 / FREF
PRESETS = (0.45, 0.60, 0.75)
TAGS = ("lo", "mid", "hi")
DV = 0.05                        # Kd from +/- 50 mV: half the step control's scatter of +/- 25 mV (about
                                 # 4 % between adjacent codes); 0.6 % of curvature error
MID_CODE = 8                     # t3..t0 = 1000
TOP_CODE = 15                    # least starving current: longest line, largest Kd
WORKERS = 2                      # ngspice processes at once (this bench's share of the machine)
# The bias cell's ports in order: the one line to change when the cell gains a port (a new output such as vvar
# is left open). The bench stops with a clear error when the netlist's port list differs from it.
BIAS_PORTS = ("ref", "pd", "ib_cp", "ib_vco", "ib_div", "ib_buf", "ib_vcdl", "vpre_lo", "vpre_mid", "vpre_hi", "vvar", "vdd",
              "vss")
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_dfrbp_1", "sg13g2_inv_1", "sg13g2_nand2_1")
T_EDGE = 30e-12                  # the source's edges
R_SRC = "500"                    # the source's series resistance into the kit buffer
T_FIRST = 1e-9                   # first rising input edge of a sweep
T_SWEEP = T_FIRST + TREF + 7e-9  # the measured edge plus the longest line (5.4 ns at ss) with margin
T_RING_ON = 1e-9                 # ring rises (line input held low)
TMAX_SWEEP = 25e-12                # 0.4 % of Kd from 20 ps (ss, top code). 50 ps was too coarse for the low codes at ff
                                 # once the line ran at 4x current (issue 15): code 0 read 0.849 / 1.000 / 0.628 ns/V
                                 # (kd_flat 23.9 %) at 50 ps, 0.842 / 0.959 / 0.732 (13.5 %) at 25 ps and 0.852 / 0.962 /
                                 # 0.731 (13.9 %) at 10 ps; code 6: 22.0 / 13.5 / 13.2 % (hand runs of this deck)
TMAX_RING = 50e-12                # at 250 ps the periods scattered by 1-2 % from one to the next and the codes' Kd
                                 # from the ring by up to 20 % (code 11 at tt); at 50 ps they agree with 25 ps
                                 # within 0.2 %, and the slopes within 0.5 % (hand runs of the model bench's decks)
TMAX_EDGE = 100e-12               # edge counts, 2.5 ns pulse widths to 1 ns, kick and power


def code_bits(code):
    """t3 t2 t1 t0 as the supply nets that tie them."""
    return " ".join("vdd" if (code >> b) & 1 else "0" for b in (3, 2, 1, 0))


def netlist_text():
    return pathlib.Path(sr.need_env("SIGNOFF_NETLIST")).read_text(errors="replace")


def subckt_ports(text, name):
    m = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)", text, re.M | re.I)
    if not m:
        raise sr.BenchError(f"cell {name} is not in the netlist")
    return tuple(p for p in m.group(1).split() if "=" not in p)


def kit_cells(text):
    """The kit standard cells the decks use and the cell netlist does not already hold, as subckt text."""
    lib = (sr.kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    out = []
    for name in KIT_CELLS:
        if re.search(rf"^\s*\.subckt\s+{name}\s", text, re.M | re.I):
            continue
        m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends[^\n]*\n", lib, re.M | re.S | re.I)
        if not m:
            raise sr.BenchError(f"kit cell {name} not found in the standard-cell netlist")
        out.append(m.group(0))
    return "".join(out)


def head(vdd, title):
    text = netlist_text()
    ports = subckt_ports(text, "bias")
    if ports != BIAS_PORTS:
        raise sr.BenchError(f"bias ports are now {' '.join(ports)}: update BIAS_PORTS in benches/vcdl.py")
    for cell in ("vcdl", "tspc_div2"):
        subckt_ports(text, cell)
    return (f"* {title}\n" + sr.preamble() + kit_cells(text) +
            f".option method=trap\n.param vdd={vdd}\nvdd vdd 0 {{vdd}}\n")


def bias(tag, supply="vdd"):
    """A copy of the bias cell feeding ib_{tag}; its other current outputs into resistors that put their pins near
    0.5 V as the blocks' mirrors do (ib_vco carries 200 uA: 2.4 kohm; the 50 uA outputs 10 kohm), voltages open.
    Its reference clock `ref` is tied low: only ib_cp, into its resistor here, comes from the switched capacitor."""
    conn = {"ref": "0", "pd": "0", "vdd": supply, "vss": "0", "ib_vcdl": f"ib_{tag}"}
    nets = [conn.get(p, f"b_{tag}_{p}") for p in BIAS_PORTS]
    d = f"xb_{tag} {' '.join(nets)} bias\n"
    for p in BIAS_PORTS:
        if p.startswith("ib_") and p not in conn:
            d += f"rb_{tag}_{p} b_{tag}_{p} 0 {'2.4k' if p == 'ib_vco' else '10k'}\n"
    return d


def source(name, vdd, first, count=None):
    """200 MHz, 2.5 ns high from `first`, 30 ps edges; `count` pulses then low (None: running); then 500 ohm."""
    if count is None:
        d = f"v{name} {name}_s 0 pulse(0 {vdd} {first:.4e} {T_EDGE:.2e} {T_EDGE:.2e} {TREF / 2 - T_EDGE:.4e} {TREF:.4e})\n"
    elif count == 0:
        d = f"v{name} {name}_s 0 0\n"
    else:
        pts = ["0 0"]
        for k in range(count):
            t = first + k * TREF
            pts += [f"{t:.4e} 0", f"{t + T_EDGE:.4e} {vdd}", f"{t + TREF / 2:.4e} {vdd}",
                    f"{t + TREF / 2 + T_EDGE:.4e} 0"]
        d = f"v{name} {name}_s 0 pwl({' '.join(pts)})\n"
    return d + f"r{name} {name}_s {name} {R_SRC}\n"


def line(tag, src, vctrl, code, ring="0", supply="vdd", prescaler=False):
    """Bias, kit buffer, line, and its loads: the detector's flip-flop clock pin and, through a kit buffer as at the
    top level, a tspc_div2 (or the four of the ring prescaler). Nets and instances of copy TAG end in _TAG: o_TAG
    is the line's output."""
    stages = 4 if prescaler else 1
    d = bias(tag)
    d += f"xbuf_{tag} in_{tag} {src} vdd 0 sg13g2_buf_1\n"
    d += f"xl_{tag} in_{tag} o_{tag} {vctrl} {code_bits(code)} {ring} ib_{tag} {supply} 0 vcdl\n"
    d += f"xff_{tag} ff_{tag} ffn_{tag} o_{tag} vdd vdd vdd 0 sg13g2_dfrbp_1\n"
    d += f"xbp_{tag} pb_{tag} o_{tag} vdd 0 sg13g2_buf_1\n"   # the prescaler's isolating buffer (spice/pll.spice)
    prev = f"pb_{tag}"
    for j in range(stages):
        d += f"xd_{tag}_{j} {prev} q_{tag}_{j} qb_{tag}_{j} vdd 0 tspc_div2\n"
        prev = f"q_{tag}_{j}"
    return d


# The operating point by a transient (ngspice's optran): supplies ramped, then run in 10-20 ns steps, the line input
# and ring low; the measured transient starts from that state. Newton, gmin and source stepping are skipped: with a
# bandgap, flip-flops and dynamic dividers in one deck they fail by chance, and the bias needs about 1 us to start.
# The pseudo-transient can stop on a step too small (the dividers' floating nodes as the supply ramps), and so, now
# and then, can the measured transient (trap at its largest step): a deck is then run again with the next entry of
# these fixed lists (operating-point settings; step ceilings as a share of the deck's own), so a run's choice is
# always the same. Any other failure, or one past the lists' ends, fails the bench. The 10 ns setting comes first: with
# 20 ns first, every ring and slow-point deck at tt and ff failed its operating point and ran again (about 6 s of CPU a
# ring deck at tt; hand runs of the model bench's ring deck, code 5: 10 ns converged at tt, ss and ff, 20 ns at ss
# alone).
OPTRAN = ("optran 0 0 0 10n 2u 0.5u", "optran 0 0 0 20n 2u 0.5u", "optran 0 0 0 5n 2u 1u", "optran 0 0 0 5n 3u 1.5u")
TMAX_SCALE = (1.0, 0.8, 0.5)


def control(d, t_step, t_stop, t_max, name, saves):
    """The deck's control block; t_max in s (scaled per attempt)."""
    return (d + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n@OPTRAN@\n"
            f"tran {t_step} {t_stop:.4e} 0 @TMAX@\nwrdata {name}.dat {' '.join(saves)}\n.endc\n.end\n"
            f"* t_max {t_max:.4e}\n")


def run(deck, name):
    """Run a deck from control(): a failed operating point moves to the next OPTRAN setting, a step too small in
    the measured transient to the next TMAX_SCALE; the order is fixed, so a run's choice is always the same."""
    t_max = float(deck.rsplit("* t_max ", 1)[1])
    i = j = 0
    while True:
        try:
            return sr.run(deck.replace("@OPTRAN@", OPTRAN[i]).replace("@TMAX@", f"{t_max * TMAX_SCALE[j]:.4e}"), name)
        except sr.BenchError as exc:
            text = str(exc).lower()
            if "transient op failed" in text and i + 1 < len(OPTRAN):
                i += 1
            elif "timestep too small" in text and "transient op failed" not in text and j + 1 < len(TMAX_SCALE):
                j += 1
            else:
                raise
            print(f"# {name}: retried with {OPTRAN[i]}, step ceiling x{TMAX_SCALE[j]}", file=sys.stderr)


def columns(name):
    """wrdata with vector names: dict of column name -> array."""
    path = pathlib.Path(sr.need_env("SIGNOFF_DIR")) / name
    if not path.exists():
        raise sr.BenchError(f"{path} was not written")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise sr.BenchError(f"{path} is empty or garbled")
    return {n: data[:, i] for i, n in enumerate(names)}


def sweep_points(code):
    return [(v, round(v + s * DV, 4)) for v in PRESETS for s in (-1, 1)]


# The share of a vctrl step on the next feedback edge (design review K3): as in the loop, where the pump's pulse
# moves vctrl when the line's output edge reaches the detector and the next edge enters the line T - D later.
SHARE_V = 0.60                   # the hold voltage of res["share"] by default (the rule's Kd is read there)
SHARE_DV = 0.010                 # the step: 10 mV, about 10-35 ps of delay over the codes
SHARE_TAU = 25e-12               # the step's time constant (10-90 % in 55 ps): the pump's pulse is that fast
SHARE_K = 1                      # armed at the second input edge, which has the history it has in operation
SHARE_SETTLE = 4                 # the settled change is read 4 edges after the trigger's (20 ns) and checked against
                                 # the edge before it (within 2 %): the first cut's V-to-I (37 MHz at ss, code 15)
                                 # leaves about 1 % there; the split V-to-I is settled after one edge
SHARE_CODES = range(8, 16)       # the codes the rule can pick: share_min_pct is the least over them
TMAX_SHARE = 25e-12              # step ceiling of the share decks. Halving it once: at tt, code 15, the share moved
                                 # 0.1 point (99.89 % against 100.00 %); at ff, code 8 (a 17 ps change) it moved
                                 # 6.6 points (92.27 % against 98.90 %), so at 25 ps a low code's share can read several
                                 # points low or high (98-102 % at tt). 12.5 ps costs about 60 % more CPU a deck (17
                                 # against 10 s at tt) and is not taken yet. At 50 ps consecutive settled edges
                                 # scattered by 1.3 ps, which the settle check refuses. The share copies inside the
                                 # sweep deck cost 59 s of CPU at tt against 17 + 10 s for two decks: they run apart


def share_lines(vdd, v, code, tag, settle=SHARE_SETTLE):
    """Two copies of the line on one running 200 MHz input (source net src_TAG), vctrl held at v: copy s_TAG is
    stepped by SHARE_DV when its first rising output edge after the second input edge crosses vdd/2, copy r_TAG is
    not. The trigger is two analog latches (1 pF each, charged by behavioural currents): p_TAG arms once the output
    is low after the second input edge, q_TAG rises when the output then crosses vdd/2, and vctrl is v + SHARE_DV *
    v(q_TAG). Returns (deck text, saves, t_stop)."""
    t_arm = T_FIRST + SHARE_K * TREF
    t_stop = t_arm + settle * TREF + 6e-9           # the settled edge plus the longest line (5.4 ns at ss)
    sig = "0.5*(1+tanh(({x})/0.01))"
    d = source(f"src_{tag}", vdd, T_FIRST)
    d += f"varm_{tag} arm_{tag} 0 pwl(0 0 {t_arm:.4e} 0 {t_arm + 20e-12:.4e} 1)\n"
    d += (f"bp_{tag} 0 p_{tag} i=1e-12/{SHARE_TAU:.3e}*{sig.format(x=f'v(arm_{tag})-0.5')}"
          f"*{sig.format(x=f'{vdd / 2 - 0.1:.4f}-v(o_s{tag})')}*(1-v(p_{tag}))\n"
          f"cp_{tag} p_{tag} 0 1p\nrp_{tag} p_{tag} 0 1t\n")
    d += (f"bq_{tag} 0 q_{tag} i=1e-12/{SHARE_TAU:.3e}*{sig.format(x=f'v(p_{tag})-0.5')}"
          f"*{sig.format(x=f'v(o_s{tag})-{vdd / 2:.4f}')}*(1-v(q_{tag}))\n"
          f"cq_{tag} q_{tag} 0 1p\nrq_{tag} q_{tag} 0 1t\n")
    d += f"bvs_{tag} vs_{tag} 0 v={v}+{SHARE_DV}*v(q_{tag})\nvr_{tag} vr_{tag} 0 {v}\n"
    d += line(f"s{tag}", f"src_{tag}", f"vs_{tag}", code) + line(f"r{tag}", f"src_{tag}", f"vr_{tag}", code)
    saves = [f"v(in_s{tag})", f"v(o_s{tag})", f"v(o_r{tag})", f"v(q_{tag})"]
    return d, saves, t_stop


def share_result(vdd, col, tag, name, settle=SHARE_SETTLE):
    """(share, dD_next, dD_settled) of the copies from share_lines (meas/vcdl_meas.py step_share)."""
    t = col["time"]
    tq = wave.crossings(t, col[f"v(q_{tag})"], 0.5, True)
    if tq.size != 1:
        raise sr.BenchError(f"{name}: the step fired {tq.size} times")
    try:
        return vm.step_share(t, col[f"v(in_s{tag})"], col[f"v(o_s{tag})"], col[f"v(o_r{tag})"], vdd / 2, tq[0],
                             settle)
    except ValueError as exc:
        raise sr.BenchError(f"{name}: {exc}")


def share(vdd, code, v=SHARE_V, settle=SHARE_SETTLE, t_max=TMAX_SHARE, name=None):
    """The share of a 10 mV vctrl step at v on the next edge for one code, in a deck of its own (vcdl_share_cNN, or
    `name`): (share, dD_next, dD_settled), delays in s."""
    name = name or f"vcdl_share_c{code:02d}"
    d, saves, t_stop = share_lines(vdd, v, code, "x", settle)
    d = head(vdd, f"vcdl share of a vctrl step on the next edge, code {code}, {v} V") + d
    run(control(d, "5p", t_stop, t_max, name, saves), name)
    return share_result(vdd, columns(f"{name}.dat"), "x", name, settle)


def sweep(vdd, code, points=None):
    """Delays at each preset +/- DV for one code: {(v, v +/- DV): delay}. `points` (a list of such keys) runs those
    alone, in a deck of its own name (vcdl_slow_cNN)."""
    name = f"vcdl_sweep_c{code:02d}" if points is None else f"vcdl_slow_c{code:02d}"
    pts = sweep_points(code) if points is None else list(points)
    d = head(vdd, f"vcdl sweep, code {code}") + source("src", vdd, T_FIRST, count=2)
    for k, (_, vc) in enumerate(pts):
        d += f"vc{k} vc{k} 0 {vc}\n" + line(f"{k}", "src", f"vc{k}", code)
    saves = [f"v(in_{k})" for k in range(len(pts))] + [f"v(o_{k})" for k in range(len(pts))]
    run(control(d, "5p", T_SWEEP, TMAX_SWEEP, name, saves), name)
    col = columns(f"{name}.dat")
    t = col["time"]
    out = {}
    for k, key in enumerate(pts):
        try:
            out[key] = vm.paired_delay(t, col[f"v(in_{k})"], col[f"v(o_{k})"], vdd / 2, 1)
        except ValueError as exc:
            raise sr.BenchError(f"{name}, vctrl {key[1]} V: {exc}")
    return out


T_OPEN = 35e-9                   # ring rise to its first output edge: the closing timer and a half period (22-29 ns
                                 # at ss) with margin


def ring(vdd, code, delay_lo):
    """The code's ring at each preset, loaded as in operation (the detector's flip-flop and, through its buffer, the
    prescaler's first tspc_div2): {v: ring period}, the mean over two periods after the first (an even count: the
    prescaler's first stage loaded alternate periods differently, by about 1 %, before its buffer)."""
    name = f"vcdl_ring_c{code:02d}"
    p_est = 2 * delay_lo + 0.6e-9               # the slowest preset's ring period, closing gates included
    # the fourth rising edge (te[3]) lies at most three periods after the first, which comes by T_OPEN: a fourth
    # p_est ran on past every edge read (about 14 % of the deck's time at tt)
    t_stop = T_RING_ON + T_OPEN + 3 * p_est
    d = head(vdd, f"vcdl ring, code {code}") + source("src", vdd, 0, count=0)
    d += f"vring ring 0 pwl(0 0 {T_RING_ON:.4e} 0 {T_RING_ON + 50e-12:.4e} {vdd})\n"
    saves = []
    for k, v in enumerate(PRESETS):
        d += f"vc{k} vc{k} 0 {v}\n" + line(f"{k}", "src", f"vc{k}", code, ring="ring")
        saves += [f"v(o_{k})"]
    run(control(d, "10p", t_stop, TMAX_RING, name, saves), name)
    col = columns(f"{name}.dat")
    t = col["time"]
    out = {}
    for k, v in enumerate(PRESETS):
        te = wave.crossings(t, col[f"v(o_{k})"], vdd / 2, True)
        if te.size < 4:
            raise sr.BenchError(f"{name}: ring at {v} V gave {te.size} rising edges of the 4 needed")
        out[v] = float((te[3] - te[1]) / 2)
    return out


def prescaler(vdd):
    """The fastest ring (code 0 at 0.75 V) through all four tspc_div2 of the prescaler: its period from the
    prescaled edges, which must agree with the ring's own within 0.5 % (a miscounting prescaler raises)."""
    name = "vcdl_prescaler"
    d = head(vdd, "vcdl fastest ring through the prescaler") + source("src", vdd, 0, count=0)
    d += f"vring ring 0 pwl(0 0 {T_RING_ON:.4e} 0 {T_RING_ON + 50e-12:.4e} {vdd})\nvc0 vc0 0 0.75\n"
    d += line("0", "src", "vc0", 0, ring="ring", prescaler=True)
    t_stop = T_RING_ON + T_OPEN + 20 * 5.5e-9   # 5.5 ns: above the fastest ring's period at every corner
    run(control(d, "10p", t_stop, TMAX_RING, name, ["v(o_0)", "v(q_0_3)"]), name)
    col = columns(f"{name}.dat")
    t = col["time"]
    te = wave.crossings(t, col["v(o_0)"], vdd / 2, True)
    if te.size < 4:
        raise sr.BenchError(f"{name}: the ring gave {te.size} edges (it did not start)")
    try:
        return vm.ring_period(t, col["v(o_0)"], col["v(q_0_3)"], vdd / 2, 8, te[1])
    except ValueError as exc:
        raise sr.BenchError(f"{name}: {exc}")


def one_code(vdd, code, with_ring=True, with_sweep=True):
    """Delay and Kd at the presets (with_sweep) and the ring period (with_ring) of one code. The ring takes its run
    length from the slowest point alone (0.45 V - DV), a deck of one line (about 2 s of CPU at tt against 15 s for
    the six-line sweep), with or without the sweep: the ring deck is then the same in this bench and in the model,
    loop and lock benches, and is simulated once a corner (benches/spicerun.py's cache). From the sweep's own
    slowest point the run length differed in its last digits, and this bench's two ring decks ran again in the
    model bench (about 66 CPU-s at tt)."""
    slowest = (PRESETS[0], round(PRESETS[0] - DV, 4))
    dl = sweep(vdd, code) if with_sweep else {}
    delay, kd = {}, {}
    if with_sweep:
        delay = {v: (dl[(v, round(v - DV, 4))] + dl[(v, round(v + DV, 4))]) / 2 for v in PRESETS}
        kd = {v: vm.kd(dl[(v, round(v - DV, 4))], dl[(v, round(v + DV, 4))], DV) for v in PRESETS}
    per = ring(vdd, code, sweep(vdd, code, [slowest])[slowest]) if with_ring else {}
    return code, delay, kd, per


def measure(vdd, codes=range(16), extra=(), ring_codes=None, share_codes=(), share_v=SHARE_V):
    """Delay, Kd and ring period per code at each preset (see the module's docstring): delay and Kd for `codes`,
    ring periods for ring_codes (None: the same codes), and res["share"][(code, share_v)] (a fraction) for
    share_codes. `extra` are more (function, args) jobs to run in the same pool of ngspice processes; their results
    come back in order."""
    res = {"delay": {}, "kd": {}, "ring_period": {}, "share": {}}
    codes = list(codes)
    rings = set(codes if ring_codes is None else ring_codes)
    every = sorted(set(codes) | rings)
    shares = sorted(set(share_codes))
    # the share decks first: each is a long one (about 30 ns of two running lines)
    jobs = ([(share, (vdd, c, share_v)) for c in shares] + [(one_code, (vdd, c, c in rings, c in codes)) for c in every]
            + list(extra))
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        done = list(ex.map(lambda j: j[0](*j[1]), jobs))
    for c, r in zip(shares, done[:len(shares)]):
        res["share"][(c, share_v)] = r[0]
    done = done[len(shares):]
    for code, delay, kd, per in done[:len(every)]:
        for v in PRESETS:
            if v in delay:
                res["delay"][(code, v)] = delay[v]
                res["kd"][(code, v)] = kd[v]
            if v in per:
                res["ring_period"][(code, v)] = per[v]
    res["extra"] = done[len(every):]
    return res


T_RUN_RING = (14.0e-9, 14.6e-9, 15.2e-9)   # ring rises 0.5-1.7 ns after the input's falling edge at 13.5 ns:
                                           # the line holds that edge and the rising one before it
T_HELD_RING = 26.0e-9            # ring rises 15 ns after the held input's last edge
T_EDGE_END = 110e-9


T_PULSE_END = 80e-9              # the pulse, kick and power deck: ten cycles from 30 ns


def edge_deck(vdd):
    """Top code's ring closed on a running input (three phases) and on a held one."""
    name = "vcdl_edge"
    d = head(vdd, "vcdl edge count at ring start")
    d += source("src", vdd, T_FIRST) + source("srch", vdd, T_FIRST, count=2) + "vce vce 0 0.6\n"
    for j, tr in enumerate(T_RUN_RING):
        d += f"vring{j} ring{j} 0 pwl(0 0 {tr:.4e} 0 {tr + 50e-12:.4e} {vdd})\n"
        d += line(f"r{j}", "src", "vce", TOP_CODE, ring=f"ring{j}")
    d += f"vringh ringh 0 pwl(0 0 {T_HELD_RING:.4e} 0 {T_HELD_RING + 50e-12:.4e} {vdd})\n"
    d += line("h", "srch", "vce", TOP_CODE, ring="ringh")
    saves = ["v(o_h)"] + [f"v(o_r{j})" for j in range(3)]
    run(control(d, "5p", T_EDGE_END, TMAX_EDGE, name, saves), name)
    return columns(f"{name}.dat")


def pulse_deck(vdd):
    """Top code's 2.5 ns pulse at 0.35 V; the middle code's kick on a floating 4 pF vctrl and its own supply."""
    name = "vcdl_pulse"
    d = head(vdd, "vcdl pulse, kick and power") + source("src", vdd, T_FIRST) + "vcp vcp 0 0.35\n"
    d += line("p", "src", "vcp", TOP_CODE)
    # kick: vctrl a 4 pF node held only through 1 Gohm; power: the line's own supply
    d += "vddk vddk 0 {vdd}\nvck vck_src 0 0.6\nrck vck_src vck 1g\ncck vck 0 4p\n"
    d += line("k", "src", "vck", MID_CODE, supply="vddk")
    saves = ["v(in_p)", "v(o_p)", "v(vck)", "i(vddk)"]
    run(control(d, "5p", T_PULSE_END, TMAX_EDGE, name, saves), name)
    return columns(f"{name}.dat")


def edge_figures(vdd, col, colp, t_one):
    """col: the edge deck; colp: the pulse deck; t_one: the one-edge ring period of the top code at 0.60 V."""
    t = col["time"]

    def edges(sig, start):
        te = wave.crossings(t, col[sig], vdd / 2, True)
        te = te[te > start + 45e-9]
        if te.size < 3:
            raise sr.BenchError(f"ring started at {start * 1e9:.1f} ns gave {te.size} edges")
        return round(t_one / ((te[-1] - te[0]) / (te.size - 1)))
    sr.emit("ring_edges_running", float(max(edges(f"v(o_r{j})", tr) for j, tr in enumerate(T_RUN_RING))))
    sr.emit("ring_edges_held", float(edges("v(o_h)", T_HELD_RING)))
    # the 2.5 ns pulse: every input pulse comes out whole, rail to rail
    t, col = colp["time"], colp
    vin, vo = col["v(in_p)"], col["v(o_p)"]
    w = wave.pulse_widths(t, vo, vdd / 2)
    n_in = wave.crossings(t, vin, vdd / 2, True)
    n_out = wave.crossings(t, vo, vdd / 2, True)
    late = t > 30e-9
    ok = (n_out.size >= n_in.size - 2 and w.size >= 3 and np.all(np.abs(w[1:] - TREF / 2) < 1e-9)
          and vo[late].max() > 0.95 * vdd and vo[late].min() < 0.05 * vdd)
    sr.emit("pulse_pass", 1.0 if ok else 0.0)
    if w.size < 2:
        raise sr.BenchError(f"the 2.5 ns pulse at 0.35 V gave {w.size} output pulses")
    sr.emit("pulse_width_ns", float(np.mean(w[1:])) * 1e9)
    t0 = 30e-9
    win = (t > t0) & (t < t0 + 10 * TREF)
    vk = col["v(vck)"][win]
    sr.emit("kick_mv", (vk.max() - vk.min()) * 1e3)
    q = wave.integrate(t, -col["i(vddk)"], t0, t0 + 10 * TREF) / (10 * TREF)
    sr.emit("power_uw", q * vdd * 1e6)


def body():
    vdd = sr.corner()["vdd"]
    codes = list(range(16))
    # rings of the middle and top codes only: no row reads the others' (the model bench measures every code's
    # ring for the controller's rule), and CI's CPU time is short
    m = measure(vdd, codes, extra=[(edge_deck, (vdd,)), (pulse_deck, (vdd,)), (prescaler, (vdd,))],
                ring_codes=(MID_CODE, TOP_CODE), share_codes=codes)
    delay, kd, per = m["delay"], m["kd"], m["ring_period"]
    for code in codes:
        for v, tag in zip(PRESETS, ("vlo", "vmid", "vhi")):
            sr.emit(f"kd_ns_per_v_c{code:02d}_{tag}", kd[(code, v)] * 1e9)
        for v, tag in zip(PRESETS, ("vlo", "vmid", "vhi")):
            sr.emit(f"delay_ns_c{code:02d}_{tag}", delay[(code, v)] * 1e9)
        sr.emit(f"delay_ns_c{code:02d}", delay[(code, 0.60)] * 1e9)
    for code in (MID_CODE, TOP_CODE):
        for v, tag in zip(PRESETS, TAGS):
            sr.emit(f"ring_period_ns_c{code:02d}_{tag}", per[(code, v)] * 1e9)
    sr.emit("kd_min_ns_per_v", min(kd.values()) * 1e9)
    if min(kd.values()) <= 0:
        # the line's gain has the wrong sign somewhere: flatness and span mean nothing and are not printed, so
        # their rows fail as not measured; the sign row fails on kd_min_ns_per_v
        print("# Kd is not positive on every code and preset: kd_flat_pct and kd_span are not printed")
    else:
        flat = []
        for code in codes:
            try:
                flat.append(vm.flatness_pct([kd[(code, v)] for v in PRESETS]))
            except ValueError as exc:
                raise sr.BenchError(f"code {code}: {exc}")
        sr.emit("kd_flat_pct", max(flat))
        k60 = [kd[(c, 0.60)] for c in codes]
        sr.emit("kd_span", max(k60) / min(k60))
    sr.emit("kd_per_ns_top", kd[(TOP_CODE, 0.60)] / delay[(TOP_CODE, 0.60)])
    for v, tag in zip(PRESETS, TAGS):
        sr.emit(f"ring_period_ns_{tag}", per[(MID_CODE, v)] * 1e9)
    for code in codes:
        sr.emit(f"share_pct_c{code:02d}", m["share"][(code, SHARE_V)] * 100)
    sr.emit("share_min_pct", min(m["share"][(c, SHARE_V)] for c in SHARE_CODES) * 100)
    edge_figures(vdd, m["extra"][0], m["extra"][1], per[(TOP_CODE, 0.60)])
    sr.emit("prescaled_ring_period_ns_c00_hi", m["extra"][2] * 16e9)


if __name__ == "__main__":
    sr.main(body)
