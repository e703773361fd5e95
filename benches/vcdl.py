"""vcdl bench: the delay line's gain Kd and delay per trim code at the presets, its ring period per code at the
presets and whether the trim counts' Kd_eff rises with the code, the share of a vctrl step on the next edge per
code, the prescaler on the fastest ring, the 2.5 ns pulse, and the edge count at ring start.

measure(vdd, codes=range(16)) is this bench's measurement, and the model benches import it (benches/blocks.py):
    sys.path.insert(0, "benches"); import vcdl
    m = vcdl.measure(vdd)               # decks in the current run folder, $SIGNOFF_DIR; at most 2 ngspice at once
    m["delay"][(code, v)]        line delay in s (rising edge) at vctrl = v
    m["kd"][(code, v)]           delay gain in s/V, positive when the delay falls as vctrl rises
    m["ring_period"][(code, v)]  the ring's own period in s (the prescaled period is 16 times it)
for v in PRESETS = (0.45, 0.60, 0.75), and with measure(vdd, share_codes=..., share_v=0.60)
    m["share"][(code, share_v)]  the share of a 10 mV vctrl step on the next feedback edge (a fraction; design
                                 review K3): share() below.
    vcdl.ring_periods(vdd, code) {0.45: s, 0.60: s, 0.75: s}, one code's ring in one deck of its own (vcdl_ring_cNN),
                                 safe to call for several codes from several threads at once.
It needs $SIGNOFF_HEADER, $SIGNOFF_NETLIST (the drawn block pfd_cp_vcdl, its C-only extraction, and the cells
tspc_div2 and bias) and $SIGNOFF_DIR, as a signoff command bench has them; a failed simulation or measurement raises
BenchError.
m["extra"] holds the results of the `extra` jobs the caller passed (the bench body's edge, pulse, kick and prescaler
decks).

The line is simulated from the extracted block: every line copy is spice/held.spice's line_held (line(); the line
from fbin to fbd), which holds the line part that benches/spicerun.py block_parts cuts from the extraction: the
line's devices, the detector's input buffer on fbd (the line's load as in the loop) and C_lf's units on vctrl, with
the coupling capacitors to the detector's and pump's other nets taken to vss, as those nets hold still while the
detector is cleared and the pump is off. The deck's own vctrl source is the line's control. The kick deck alone holds
the whole block (kick_block: detector cleared, pump off with its preset switch on into presets at vctrl, ib_cp an
ideal 50 uA), as its vctrl floats on the block's own C_lf and its supply power is the block's. Until the line part
(the runs tt1 and tt2 of issue 23 below) every copy held the whole block, the idle detector and pump about
half its devices and of each deck's cost.
Every line copy is set up as in the loop: its starving reference ib_vcdl comes from its own copy of the bias cell
(BIAS_PORTS lists the cell's ports: one line to change when it gains one); its input comes from a kit buffer
(sg13g2_buf_1) driven by a source with 30 ps edges through 500 ohm; its output drives the detector's buffer inside
the block and, through a kit buffer as at the top level, a tspc_div2 (the ring prescaler's first stage). Only the
control voltages are sources: they are what the measurement sweeps.
Each deck starts from an operating point found by a transient (ngspice's optran, see OPTRAN: supplies ramped over
0.5-1.5 us, then 2-3 us in 5-20 ns steps, the line input and ring low), so the bias has started before the measured
transient begins. A Newton operating point of these decks (bandgaps, flip-flops, dynamic dividers) fails by
chance, and a supply ramp inside the measured transient would need about 1 us for the bias. A deck holds one line
(two in a share deck): its cost grows faster than its copies (tt, 24 ring periods: three lines in one deck 45.8
CPU-s, three decks of one 29.2). Most decks end on a count of the line's own edges (edge_counter, control's stop)
rather than at a time sized for the slowest corner.

Decks, at most two ngspice processes at once:
  vcdl_sweep_cNN_vVVVV  code NN at vctrl VVVV/10000 V, each preset +/- 50 mV, one deck a point: Kd = -(d(v+50m) -
                  d(v-50m)) / 100 mV, and the delay at v the mean of the two (its curvature over 50 mV is about
                  5 ps); the delay is that of the second of two 200 MHz pulses after the line has been idle
                  through its operating point. The run ends once the second pulse is through. On the extracted
                  block the line's delay keeps rising over about ten edges of a running input (code 15 at tt,
                  0.50 V: 3958, 3990 (the edge read), 4018, 4029, 4034 ... 4037.1 ps from the eleventh edge on), so
                  in the loop, where the input runs, the delay is longer than read here: code 15 at tt 1.04 / 0.79 %
                  at 0.55 / 0.65 V and Kd at 0.60 V 3.477 against 3.355 ns/V (+3.6 %); code 0 about 0.14 % (hand
                  runs of issue 23; the stepped deck at SWEEP_LINES). Reading the running line needs about 50 ns
                  a point.
  vcdl_ring_cNN   code NN closed into its ring once, loaded by the detector and the prescaler's first stage, vctrl
                  at 0.45, 0.60, then 0.75 V as the controller counts them (ring_periods; its windows and their
                  settling by RING_SKIP below).
  vcdl_prescaler  the fastest ring (code 0 at 0.75 V) through all four tspc_div2: its period from the prescaled
                  edges must agree with the ring's own within 0.5 %, or the bench fails.
  vcdl_edge_rN, vcdl_edge_h  the top code's ring closed on a running input (three phases) and on a held one.
  vcdl_pulse      the top code passing a 2.5 ns pulse at 0.35 V.
  vcdl_kick       the middle code's kick on a floating vctrl (the block's own C_lf) and the block's supply power.
  vcdl_share_cNN  code NN at 0.60 V as in the loop (200 MHz through the kit buffer, the same loads), two copies:
                  one steps vctrl by +10 mV (25 ps time constant) as its output edge crosses vdd/2, the other is
                  held; share = the delay change of the next edge over the settled change (five edges later),
                  each change taken against the held copy (meas/vcdl_meas.py step_share).
Besides Kd and delay per code and preset, and the ring period of every code (ring_period_ns_cNN_lo/mid/hi), it prints
kd_flat_pct (worst over the codes), kd_min_ns_per_v (least over codes and presets), kd_span (top code over lowest at
0.60 V), kd_per_ns_top (the top code's Kd over its delay at 0.60 V), kd_eff_falls and kd_eff_step_min_pct
(kd_eff_figures), pulse_pass, ring_edges_running, ring_edges_held, kick_mv, power_uw, share_pct_cNN for every code at
0.60 V and share_min_pct (least over SHARE_CODES, the codes the rule can pick).

kd_eff_falls: the trim counts of every code (rule.trim_count of each ring period at 200 MHz, the controller's
configuration at reset) through the controller's arithmetic (rule.code_eval) at lock positions u = 0, 128 and 256 and
band slopes KV_FLAT and kv_steep(): the number of code steps (15 of them at each of the 6 pairs) where E, Kd_eff in the
rule's units, does not rise. The trim's successive approximation needs it to rise everywhere (a row of max 0).
kd_eff_step_min_pct: the least of those steps relative to the larger E of the two, for information.

Runs (signoff sim ... vcdl --corner C --samples 0 --out /work/runs/vcdl/NAME; CPU of the whole bench):
  before_tt, before_ss  the checkout before this change (six-line sweep decks at 25 ps, two rings of three lines at
      50 ps read on the second and third periods, the edge deck of four lines, a fixed run length everywhere):
      15.88 / 13.10 CPU-min (tt / ss): sweeps 526 / 457 CPU-s, shares 278 / 199, rings of codes 8 and 15 with their
      run-length decks 52 / 48, edge 56 / 50, prescaler 23 / 17, pulse and kick 17 / 14.
  after_tt, after_ss, after_ff  this bench: 14.28 / 14.63 / 16.25 CPU-min, every code's ring included: sweeps 382 /
      370 / 477 (96 decks), shares 234 / 215 / 249, rings 179 / 221 / 187 (16 codes), edges 29 / 31 / 27,
      prescaler 18 / 26 / 18, pulse and kick 14 / 14 / 16. Against the before runs (tt / ss): every share within
      0.05 point (share_min 94.09 / 94.53 %); ring_edges_running and _held 1, pulse_pass 1; kick_mv within 0.2 %,
      power_uw 0.02 %, pulse_width 0.35 %; delays within -0.25 % / -0.12 %, all shorter (35 / 3 of 64 beyond
      0.1 %: the 25 ps six-line deck's error, TMAX_SWEEP); Kd within -1.5 to +2.8 % / -1.4 to +1.9 % (11 / 4 of 48
      beyond 1 %, the same cause: 25 ps moved Kd by up to 2.4 % with the deck's time grid, 15 ps lies within 0.32 %
      of 10 ps), so kd_flat_pct 15.41 -> 14.37 / 17.74 -> 16.38, kd_span 3.754 -> 3.721 / 3.835 -> 3.815,
      kd_min_ns_per_v 0.7561 -> 0.7592 / 0.6511 -> 0.6634; the ring periods of codes 8 and 15 -0.14 to +0.46 % /
      -0.08 to +0.34 % (the window and 25 ps, RING_SKIP and TMAX_RING); prescaled_ring_period_ns_c00_hi 47.434 ->
      46.962 / 60.074 -> 59.845 ns (25 ps and the window). New: kd_eff_falls 0 / 0 / 0, kd_eff_step_min_pct 4.55 /
      5.41 / 3.98 (tt / ss / ff).
  tt1, tt2 (issue 23: the line inside the extracted block, line_held; tt2 with the kick deck's repaired hold,
      kick_hold): tt1 46.52 CPU-min at tt against 17.18 in CI of db2efd6 (the leaf's schematic, the figures of CI of
      8656429): sweeps 1071 CPU-s (97 decks, one operating point run again), shares 826, rings 696, edges 90,
      prescaler 48 (two failed operating points first), kick 32, pulse 25. Each deck holds the whole block (the idle
      detector and pump about half its devices), about three times the leaf's cost a deck; no deck was made longer
      or larger. Against CI of db2efd6 at tt: kd_flat_pct 14.21 -> 14.34, kd_span 3.675 -> 3.821, kd_min_ns_per_v
      0.838 -> 0.675 (code 0 at 0.75 V), kd_eff_falls 0 -> 0 (kd_eff_step_min_pct 4.72 -> 4.26), share_min_pct
      93.81 -> 96.39, ring_edges_running and _held 1, pulse_pass 1 (pulse_width_ns 2.199 -> 2.400). The extracted
      line is faster and its gain lower: delay at 0.60 V of codes 0 / 8 / 15 1.810 / 2.422 / 4.411 -> 1.475 /
      1.974 / 3.653 ns, Kd 1.075 / 1.816 / 3.950 -> 0.878 / 1.479 / 3.355 ns/V, the middle code's ring at 0.60 V
      4.774 -> 3.876 ns (the leaf's schematic carried wire-load estimates, and its output a kit flip-flop's clock pin
      in place of the detector's buffer). tt2: every figure as tt1's but the kick deck's, 47.28 CPU-min (sweeps
      1120, shares 836, rings 710 CPU-s), 24 minutes on the machine with other runs beside it; with vctrl at 0.60 V
      (kick_hold) kick_mv 0.109 (tt1 0.016 at 63 mV, CI of db2efd6 0.0078 at 5 mV) and power_uw 2528 (the block's:
      the line and the held detector's and pump's standing currents; tt1 1810 at 63 mV, CI of db2efd6 1799 for the
      leaf alone at 5 mV).
  The sweep decks' structure (issue 23): one deck a code, vctrl stepped through the six points on a running input
      after one operating point, was tried by hand at tt (codes 0 and 15, the whole block held) and not taken: four
      times the CPU of the six one-point decks, and its delays those of the running line, not of the second pulse
      (SWEEP_LINES and the sweep decks above give the figures).
  vcdl2_tt1, vcdl2_tt2 (bench runs of issue 23 at tt: line_held the line part cut from the extraction, spicerun.py
      block_parts, in place of the whole block held; the kick deck still holds the whole block): vcdl2_tt1 stopped on
      vcdl_prescaler, whose operating point failed all four OPTRAN settings of then; vcdl2_tt2 with the fifth (2 ns)
      setting: 23.05 CPU-min
      against tt2 of issue 23's 47.28 (sweeps 530 CPU-s in 96 decks against 1120, shares 400 against 836, rings 322
      against 710, prescaler 54 in five tries against 45 in three, edges 40, kick 22, pulse 11). Every figure as
      there within: delays 0.003 %, Kd 0.034 %, ring periods 0.007 %, the prescaled period 0.0001 ns, kick_mv and
      power_uw unchanged; shares within 0.25 point (code 15 103.665 -> 103.414 %), share_min_pct 96.394 -> 96.580
      (code 9); kd_flat_pct 14.343 -> 14.349, kd_span 3.8213 -> 3.8215, kd_min_ns_per_v 0.67505 -> 0.67495,
      kd_eff_falls 0 (kd_eff_step_min_pct 4.255 both), ring_edges_running and _held 1, pulse_pass 1 (pulse_width_ns
      2.4002 -> 2.4001).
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
from model import rule  # noqa: E402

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
BIAS_PORTS = ("ref", "pd", "ib_cp", "ib_vco", "ib_div", "ib_buf", "ib_vcdl", "vpre_lo", "vpre_mid", "vpre_hi", "vvar", "csw",
              "vdd", "vss")
# C_sw of the switched-capacitor reference is drawn in the block (design review D5), whose csw pin line_held ties to
# vss: each bias copy's csw pin gets a capacitor of C_sw's size of its own (two 6.66 um MIM units, about 0.135 pF);
# ib_cp, the only output it sets, ends in a resistor here
CSW_STANDIN = "0.135p"
KIT_CELLS = ("sg13g2_buf_1",)             # the line's driver and the prescaler's isolating buffer (the line's own
                                 # kit gates are in the block's extraction, transistor by transistor)
T_EDGE = 30e-12                  # the source's edges
R_SRC = "500"                    # the source's series resistance into the kit buffer
T_FIRST = 1e-9                   # first rising input edge of a sweep
T_SWEEP = T_FIRST + TREF + 7e-9  # the measured edge plus the longest line (5.4 ns at ss) with margin: the bound of a
                                 # sweep deck, which stops on its count (line_noise.py's ramp decks run to it)
T_RING_ON = 0.1e-9               # ring rises (line input held low): the deck starts from its operating point
TMAX_SWEEP = 15e-12              # step ceiling of the sweep decks (one line a deck). Hand runs at tt, codes 0 / 8 / 15,
                                 # Kd at 0.45 / 0.60 / 0.75 V in ns/V: 10 ps 0.8463 0.9784 0.7575 / 1.4053 1.6617 1.3216 /
                                 # 2.9830 3.6519 2.9968; 15 ps within 0.32 % of them (0.8474 0.9805 0.7592 / 1.4064
                                 # 1.6616 1.3174 / 2.9826 3.6483 2.9942); six lines a deck at 10 ps agreed with one
                                 # within 0.02 % (code 8). At 25 ps Kd moved by up to 2.4 % with the deck's time grid
                                 # alone (six lines or one, an edge counter or none): the six-line 25 ps deck read
                                 # code 8 1.1-1.3 % off the 10 ps figures. Earlier: 50 ps was too coarse for the low
                                 # codes at ff once the line ran at 4x current (issue 15): code 0 read 0.849 / 1.000 /
                                 # 0.628 ns/V (kd_flat 23.9 %) at 50 ps, 0.842 / 0.959 / 0.732 at 25 ps and 0.852 /
                                 # 0.962 / 0.731 at 10 ps (six-line decks)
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


BLOCK_PORTS = ("ref", "fbin", "fbd", "hold", "near", "vctrl", "csw", "ib_cp", "ib_vcdl", "vpre_lo", "vpre_mid",
               "vpre_hi", "vsel1", "vsel0", "t3", "t2", "t1", "t0", "ring", "vdd", "vss")
# 1 Tohm from every node to ground (about 1 pA a node): the extracted block's operating point needs it (benches/pump.py
# OP_RETRIES; a hand deck of line_held, issue 23)
RSHUNT = "1e12"


def head(vdd, title):
    """Title, preamble (the cells with the extracted block, then spice/held.spice's line_held), the kit cells the
    decks add, and the supply. Stops when the block's or the bias cell's ports differ from what the decks wire."""
    text = netlist_text()
    ports = subckt_ports(text, "bias")
    if ports != BIAS_PORTS:
        raise sr.BenchError(f"bias ports are now {' '.join(ports)}: update BIAS_PORTS in benches/vcdl.py")
    if subckt_ports(text, "pfd_cp_vcdl") != BLOCK_PORTS:
        raise sr.BenchError("pfd_cp_vcdl's ports differ from spice/held.spice's wiring: update BLOCK_PORTS and "
                            "line_held")
    subckt_ports(text, "tspc_div2")
    return (f"* {title}\n" + sr.preamble(levels=("held.spice",)) + kit_cells(text) +
            f".option method=trap rshunt={RSHUNT}\n.param vdd={vdd}\nvdd vdd 0 {{vdd}}\n")


def bias(tag, supply="vdd"):
    """A copy of the bias cell feeding ib_{tag}; its other current outputs into resistors that put their pins near
    0.5 V as the blocks' mirrors do (ib_vco carries 200 uA: 2.4 kohm; the 50 uA outputs 10 kohm), voltages open.
    Its reference clock `ref` is tied low: only ib_cp, into its resistor here, comes from the switched capacitor."""
    conn = {"ref": "0", "pd": "0", "vdd": supply, "vss": "0", "ib_vcdl": f"ib_{tag}"}
    nets = [conn.get(p, f"b_{tag}_{p}") for p in BIAS_PORTS]
    d = f"xb_{tag} {' '.join(nets)} bias\ncb_{tag}_csw b_{tag}_csw 0 {CSW_STANDIN}\n"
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


def line(tag, src, vctrl, code, ring="0", prescaler=False, held=None):
    """Bias, kit buffer, line (the extracted block held as line_held: spice/held.spice), and its load outside the
    block: through a kit buffer as at the top level, a tspc_div2 (or the four of the ring prescaler); the detector's
    own input buffer on fbd is inside the block. Nets and instances of copy TAG end in _TAG: o_TAG is the line's
    output (fbd), xl_TAG the held block (its block inside is xl_TAG.xblk, the line's nets xl_TAG.xblk.xvcdl_*).
    held: the block's instance line in place of line_held's (kick_deck's, with the block on a supply of its own)."""
    stages = 4 if prescaler else 1
    d = bias(tag)
    d += f"xbuf_{tag} in_{tag} {src} vdd 0 sg13g2_buf_1\n"
    d += held or f"xl_{tag} in_{tag} o_{tag} {vctrl} {code_bits(code)} {ring} ib_{tag} vdd 0 line_held\n"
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
# The 2 ns setting comes last: with line_held the line part cut from the extraction (spicerun.py block_parts), the
# prescaler deck failed the first four at tt ("trouble with node in_0") and passed with it, reading the prescaled
# period of the whole held block's run to 0.0001 ns (42.2743 ns; hand runs of issue 23).
OPTRAN = ("optran 0 0 0 10n 2u 0.5u", "optran 0 0 0 20n 2u 0.5u", "optran 0 0 0 5n 2u 1u", "optran 0 0 0 5n 3u 1.5u",
          "optran 0 0 0 2n 2u 0.5u")
TMAX_SCALE = (1.0, 0.8, 0.5)


def control(d, t_step, t_stop, t_max, name, saves, stop=None):
    """The deck's control block; t_max in s (scaled per attempt). stop: a condition (`v(cnt) > 5.9`, of an
    edge_counter) that ends the transient where the figure has what it reads; t_stop then only bounds a run whose
    edges never come, which the reading refuses."""
    when = f"stop when {stop}\n" if stop else ""
    return (d + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n@OPTRAN@\n" + when +
            f"tran {t_step} {t_stop:.4e} 0 @TMAX@\nwrdata {name}.dat {' '.join(saves)}\n.endc\n.end\n"
            f"* t_max {t_max:.4e}\n")


COUNT_TAU = 50e-12               # an edge counter's latches follow within a few of these after vdd/2 is passed


def edge_counter(cnt, node, vdd, gate="1", both=False):
    """Rising edges of NODE (both: every edge) counted as the voltage of net CNT, one volt an edge: two behavioural
    latches (1 pF each), the first following the second plus one while NODE is high (and GATE, an expression from 0
    to 1, is open), the second following the first while NODE is low; NODE is made a logic level by a tanh 50 mV
    wide about vdd/2, flat at the rails. CNT is the first latch, or the sum of both to count every edge. It reads
    NODE and loads nothing: the deck's control stops on it (control(stop=...)), and its steps can trigger a source.
    (A counter made of a derivative of the level lost part of the edges at a 25 ps step, the trapezoidal derivative
    swinging below zero.)"""
    lvl = f"0.5*(1+tanh((v({node})-{vdd / 2:.4f})/0.05))"
    k = f"{1e-12 / COUNT_TAU:.4e}"
    m, s = f"{cnt}_m", f"{cnt}_s"
    return (f"b{m} 0 {m} i={k}*({gate})*{lvl}*(v({s})+1-v({m}))\nc{m} {m} 0 1p\nr{m} {m} 0 1t\n"
            f"b{s} 0 {s} i={k}*(1-{lvl})*(v({m})-v({s}))\nc{s} {s} 0 1p\nr{s} {s} 0 1t\n"
            f"b{cnt} {cnt} 0 v={f'v({m})+v({s})' if both else f'v({m})'}\n")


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


SWEEP_LINES = 1                  # lines a sweep deck (sweep_jobs). A deck's cost grows faster than its lines: at
                                 # tt, code 8, six lines in one deck cost 31-34 CPU-s at 25 ps and six decks of one 20
                                 # CPU-s; at 10 ps 55 against 28 (hand runs). About 2 CPU-s of each one-line deck come
                                 # before its transient (0.6 loading the kit, 1.3 the operating point). On the extracted
                                 # block (line_held) at tt, code 15, 15 ps: six lines in one deck 99.5 CPU-s, six decks
                                 # of one 89.4 (14.9 each, of them about 2.2 loading and 5 the operating point; the
                                 # delays of the two within 0.3 ps; hand runs of issue 23). One deck a code with
                                 # vctrl stepped through the six points on a running input (one operating point,
                                 # the steps on the line's own edge count, 12 edges a point) cost 290 / 280 CPU-s
                                 # (codes 15 / 0) against 71 / 67 for their six decks of one point: the transient
                                 # costs about 1 CPU-s a ns at 15 ps, the operating point about 5, and a point needs
                                 # 5-10 edges to settle after a step (the V-to-I; a slow part then drifts 0.1-0.2 ps
                                 # an edge at code 15). Its delays read the running line, not the second pulse:
                                 # 0.7-1.25 % longer at code 15, 0.14 % at code 0, Kd at 0.60 / 0.75 V +3.2 / +2.3 %
                                 # (code 15); not taken (hand runs of issue 23; see the sweep decks above)


def sweep_points(code):
    return [(v, round(v + s * DV, 4)) for v in PRESETS for s in (-1, 1)]


# The share of a vctrl step on the next feedback edge (design review K3): as in the loop, where the pump's pulse
# moves vctrl when the line's output edge reaches the detector and the next edge enters the line T - D later.
SHARE_V = 0.60                   # the hold voltage of res["share"] by default (the rule's Kd is read there)
SHARE_DV = 0.010                 # the step: 10 mV, about 10-35 ps of delay over the codes
SHARE_TAU = 25e-12               # the step's time constant (10-90 % in 55 ps): the pump's pulse is that fast
SHARE_K = 1                      # armed at the second input edge, which has the history it has in operation
SHARE_SETTLE = 5                 # the settled change is read 5 edges after the trigger's (25 ns) and checked against
                                 # the edge before it (within 2 %): the first cut's V-to-I (37 MHz at ss, code 15)
                                 # leaves about 1 % there; the split V-to-I is settled after one edge but for a slow
                                 # part: read 3 edges after (before runs' data) code 15 at tt moved 2.5 % between the
                                 # last two edges, which the check refuses, and the shares by up to 0.5 point; read 4
                                 # after, code 15 at ss with the line's extracted estimates (design review D4) moved
                                 # 2.2 % (35.42 -> 36.21 ps, CI of 8b09aa2), then 0.2 % to the fifth and under 0.2 %
                                 # over the three after it (that deck run to the eighth edge by hand)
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
    # both copies' output edges counted, so that the run ends on the settled edge (share_stop)
    d += edge_counter(f"ns_{tag}", f"o_s{tag}", vdd) + edge_counter(f"nr_{tag}", f"o_r{tag}", vdd)
    d += f"bn_{tag} n_{tag} 0 v=min(v(ns_{tag}),v(nr_{tag}))\n"
    saves = [f"v(in_s{tag})", f"v(o_s{tag})", f"v(o_r{tag})", f"v(q_{tag})"]
    return d, saves, t_stop


def share_stop(tag, settle=SHARE_SETTLE):
    """The condition that ends a share deck: both copies have passed output edge SHARE_K + settle (0-based), the
    settled edge when the trigger's is edge SHARE_K (a line shorter than the period), and later than it otherwise.
    The old fixed end (t_stop, now the bound) ran 2-4 ns past that edge at tt (before runs, 16 codes)."""
    return f"v(n_{tag}) > {SHARE_K + settle + 1 - 0.1}"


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
    run(control(d, "5p", t_stop, t_max, name, saves, stop=share_stop("x", settle)), name)
    return share_result(vdd, columns(f"{name}.dat"), "x", name, settle)


def sweep_deck(vdd, code, pts, name):
    """Delays of the second of two 200 MHz pulses through one line a point, vctrl at each point's value: {(v, vc):
    delay}. The run stops once every line has passed its second pulse (edge_counter); T_SWEEP bounds it."""
    d = head(vdd, f"vcdl sweep, code {code}, vctrl {' '.join(f'{vc:.2f}' for _, vc in pts)} V")
    d += source("src", vdd, T_FIRST, count=2)
    cnt = []
    for k, (_, vc) in enumerate(pts):
        d += f"vc{k} vc{k} 0 {vc}\n" + line(f"{k}", "src", f"vc{k}", code) + edge_counter(f"cnt{k}", f"o_{k}", vdd)
        cnt.append(f"v(cnt{k})")
    least = cnt[0]
    for c in cnt[1:]:
        least = f"min({least},{c})"
    d += f"bleast least 0 v={least}\n"
    saves = [f"v(in_{k})" for k in range(len(pts))] + [f"v(o_{k})" for k in range(len(pts))]
    run(control(d, "5p", T_SWEEP, TMAX_SWEEP, name, saves, stop="v(least) > 1.9"), name)
    col = columns(f"{name}.dat")
    t = col["time"]
    out = {}
    for k, key in enumerate(pts):
        try:
            out[key] = vm.paired_delay(t, col[f"v(in_{k})"], col[f"v(o_{k})"], vdd / 2, 1)
        except ValueError as exc:
            raise sr.BenchError(f"{name}, vctrl {key[1]} V: {exc}")
    return out


def sweep_jobs(vdd, code):
    """The sweep of one code as (function, args) jobs, SWEEP_LINES lines a deck (vcdl_sweep_cNN_vVVVV, named by the
    deck's lowest vctrl); each returns {(v, vc): delay}."""
    pts = sweep_points(code)
    return [(sweep_deck, (vdd, code, pts[i:i + SWEEP_LINES], f"vcdl_sweep_c{code:02d}_v{int(round(pts[i][1] * 1e4)):04d}"))
            for i in range(0, len(pts), SWEEP_LINES)]


def delay_kd(dl):
    """delay[v] and kd[v] at each preset from a sweep's {(v, vc): delay}."""
    delay = {v: (dl[(v, round(v - DV, 4))] + dl[(v, round(v + DV, 4))]) / 2 for v in PRESETS}
    kd = {v: vm.kd(dl[(v, round(v - DV, 4))], dl[(v, round(v + DV, 4))], DV) for v in PRESETS}
    return delay, kd


T_OPEN = 35e-9                   # ring rise to its first output edge: the closing timer and a half period (22-29 ns
                                 # at ss) with margin
P_RING_MAX = 15e-9               # above every ring period (10.1 ns at ss, code 15, 0.45 V): with T_OPEN it bounds a
                                 # run whose edges never come; a run that has them stops on its count
# The ring deck counts as the controller does (rtl/pll_seq.sv TRIM): the ring closes once and runs on while vctrl
# moves from 0.45 to 0.60 to 0.75 V, each preset read on RING_READ periods. The window comes from the ring's own
# settling, measured by hand at tt and ss on codes 0, 8 and 15, one line a deck, one preset a deck, 24 and 60 periods
# a run, at 50 and 25 ps (the last 8 of 60 periods' mean as the settled period):
#   - the first period after closing is 0.5-0.8 % short and the next two 0.1-0.4 %. From the third the period of
#     code 0 is within 0.1-0.15 % of the settled one; codes 8 and 15 then overshoot by +0.1 to +0.25 % (most at
#     0.45 V) and come within 0.1 % of the settled period only 15-25 periods after closing (100-160 ns). The
#     overshoot is the line's filtered DC bias, vpdf: the start timer's ramp (vt, through MPTM's gate) lifts it by
#     about 1.9 mV as the ring closes, and it returns with a time constant of about 120 ns (a hand run of code 15 at
#     0.45 V, tt, saving the line's bias nodes). A preset step moves it as well: code 15's period drifts by -0.1 %
#     over the 7 periods after a settled step. The controller counts 640 ns after closing and after each step
#     (WAIT), when it has gone.
#   - after a preset step the period of the change is mixed and the next within 0.01 % (code 15) and 0.07 % (code 0)
#     of the one after it, apart from that drift: RING_TURN = 1.
# Waiting out the overshoot would cost 100-160 ns of ring a code (20-40 CPU-s at 25 ps, more than the deck now
# costs); a start timer that left vpdf alone would remove it. This deck reads from the third period instead: against
# a reference deck that ran 50 periods at 0.45 V and read 4 periods after each step (hand runs, 25 ps), the periods
# read (0.45 / 0.60 / 0.75 V) were at tt -0.10 / +0.05 / +0.04 % (code 0), +0.02 / +0.14 / +0.14 % (8), +0.25 / +0.23
# / +0.22 % (15), at ss -0.02 / +0.04 / +0.06 %, +0.03 / +0.10 / +0.12 %, +0.20 / +0.19 / +0.19 %; the count
# differences the rule reads as Kd (0.45-0.60 V, 0.60-0.75 V) -1.78 / +0.20 % (code 0), -1.11 / +0.15 % (8), +0.37 /
# +0.29 % (15) at tt, -0.92 / -0.37 %, -0.71 / -0.14 %, +0.24 / +0.22 % at ss.
RING_SKIP = 3                    # periods after the first rising edge before the first window
RING_READ = 2                    # periods a window: an even count (the prescaler's first stage loads alternate
                                 # periods differently, by up to 0.1 %)
RING_TURN = 1                    # the period of a preset change, not read
RING_STEP_TAU = 100e-12          # vctrl's step between presets (a lag of 100 ps; the change's period is not read)
TMAX_RING = 25e-12               # step ceiling of the ring decks. Code 0 at tt (one line a deck, 24 periods, hand
                                 # runs): 100 / 50 / 25 / 12.5 ps gave 3.5635 / 3.5183 / 3.4986 / 3.4930 ns at
                                 # 0.45 V and 2.9994 / 2.9621 / 2.9422 / 2.9359 ns at 0.75 V. At 50 ps the period
                                 # read 0.6-0.7 % longer than at 25 ps (code 8: 0.30 %, code 15: 0.08 %, 0.45 V) and
                                 # wandered by up to 0.3 % over ten periods at 0.75 V, as much as the count
                                 # difference between adjacent low codes; at 25 ps it reads 0.16-0.21 % longer than at
                                 # 12.5 ps and scatters by about 0.05 %. The differences between presets agreed
                                 # within 0.1 % from 50 ps down. 12.5 ps would double the ring decks' CPU.


def ring_ends():
    """0-based indices of the ring's rising edges that end each preset's window (vctrl moves on right after each
    but the last, and the run stops on the last)."""
    ends, a = [], RING_SKIP
    for _ in PRESETS:
        ends.append(a + RING_READ)
        a = ends[-1] + RING_TURN
    return ends


def ring_periods(vdd, code, name=None):
    """The code's ring period at each preset, {0.45: s, 0.60: s, 0.75: s}, as the controller counts it: one line
    closed into its ring once (the line on its own bias cell; the detector's buffer in the block and, through a kit
    buffer, the prescaler's first tspc_div2 as loads), vctrl at 0.45 V, then 0.60 V, then 0.75 V, each moved on by
    the ring's own edge count, the run stopped by it as well (meas/vcdl_meas.py preset_periods; the windows above).
    One deck a code, vcdl_ring_cNN (or `name`): self-contained, so it can be called for each code from several
    threads at once."""
    name = name or f"vcdl_ring_c{code:02d}"
    ends = ring_ends()
    d = head(vdd, f"vcdl ring, code {code}, vctrl {' then '.join(f'{v:.2f}' for v in PRESETS)} V")
    d += source("src", vdd, 0, count=0)
    d += f"vring ring 0 pwl(0 0 {T_RING_ON:.4e} 0 {T_RING_ON + 50e-12:.4e} {vdd})\n"
    d += edge_counter("cnt", "o_0", vdd, gate=f"v(ring)/{vdd}")
    steps = " + ".join(f"{PRESETS[i + 1] - PRESETS[i]:.4f}*0.5*(1+tanh((v(cnt)-{ends[i] + 0.75})/0.05))"
                       for i in range(len(PRESETS) - 1))
    d += f"bst st 0 v={steps}\nrst st stf 1k\ncst stf 0 {RING_STEP_TAU / 1e3:.4e}\nbvc vc0 0 v={PRESETS[0]}+v(stf)\n"
    d += line("0", "src", "vc0", code, ring="ring")
    n = ends[-1] + 1
    t_stop = T_RING_ON + T_OPEN + n * P_RING_MAX
    run(control(d, "10p", t_stop, TMAX_RING, name, ["v(o_0)", "v(vc0)"], stop=f"v(cnt) > {n - 0.1}"), name)
    col = columns(f"{name}.dat")
    t = col["time"]
    te = wave.crossings(t, col["v(o_0)"], vdd / 2, True)
    t_steps = []
    for i in range(len(PRESETS) - 1):
        tv = wave.crossings(t, col["v(vc0)"], (PRESETS[i] + PRESETS[i + 1]) / 2, True)
        if tv.size != 1:
            raise sr.BenchError(f"{name}: vctrl passed {PRESETS[i]} to {PRESETS[i + 1]} V {tv.size} times")
        t_steps.append(float(tv[0]))
    try:
        per = vm.preset_periods(te, t_steps, RING_SKIP, RING_READ, RING_TURN)
    except ValueError as exc:
        raise sr.BenchError(f"{name}: {exc}")
    return dict(zip(PRESETS, per))


PRESCALED_EDGES = 3              # prescaled edges read after the ring's edge RING_SKIP: two spans of 8 periods


def prescaler(vdd):
    """The fastest ring (code 0 at 0.75 V) through all four tspc_div2 of the prescaler: its period from the
    prescaled edges after the ring's edge RING_SKIP, which must agree with the ring's own within 0.5 % (a miscounting
    prescaler raises). The run stops on the PRESCALED_EDGES-th prescaled edge (edge_counter)."""
    name = "vcdl_prescaler"
    d = head(vdd, "vcdl fastest ring through the prescaler") + source("src", vdd, 0, count=0)
    d += f"vring ring 0 pwl(0 0 {T_RING_ON:.4e} 0 {T_RING_ON + 50e-12:.4e} {vdd})\nvc0 vc0 0 0.75\n"
    d += line("0", "src", "vc0", 0, ring="ring", prescaler=True)
    d += edge_counter("cnt", "o_0", vdd, gate=f"v(ring)/{vdd}")
    d += edge_counter("npre", "q_0_3", vdd, gate=f"0.5*(1+tanh((v(cnt)-{RING_SKIP + 0.75})/0.05))", both=True)
    # bound: the prescaled edges come 8 ring periods apart, the first within 8 periods of edge RING_SKIP; 5.5 ns is
    # above the fastest ring's period at every corner
    t_stop = T_RING_ON + T_OPEN + (RING_SKIP + 8 * (PRESCALED_EDGES + 1)) * 5.5e-9
    run(control(d, "10p", t_stop, TMAX_RING, name, ["v(o_0)", "v(q_0_3)"],
                stop=f"v(npre) > {PRESCALED_EDGES - 0.1}"), name)
    col = columns(f"{name}.dat")
    t = col["time"]
    te = wave.crossings(t, col["v(o_0)"], vdd / 2, True)
    if te.size <= RING_SKIP:
        raise sr.BenchError(f"{name}: the ring gave {te.size} edges (it did not start)")
    try:
        return vm.ring_period(t, col["v(o_0)"], col["v(q_0_3)"], vdd / 2, 8, te[RING_SKIP])
    except ValueError as exc:
        raise sr.BenchError(f"{name}: {exc}")


def measure(vdd, codes=range(16), extra=(), ring_codes=None, share_codes=(), share_v=SHARE_V):
    """Delay, Kd and ring period per code at each preset (see the module's docstring): delay and Kd for `codes`
    (the sweep decks), ring periods for ring_codes (None: the same codes; ring_periods, one deck a code), and
    res["share"][(code, share_v)] (a fraction) for share_codes. `extra` are more (function, args) jobs to run in the
    same pool of ngspice processes; their results come back in order in res["extra"]."""
    res = {"delay": {}, "kd": {}, "ring_period": {}, "share": {}}
    codes = sorted(set(codes))
    rings = sorted(set(codes if ring_codes is None else ring_codes))
    shares = sorted(set(share_codes))
    sweeps = [(c, job) for c in codes for job in sweep_jobs(vdd, c)]
    # the longer decks first, so that the two processes end together
    jobs = (list(extra) + [(ring_periods, (vdd, c)) for c in rings] + [(share, (vdd, c, share_v)) for c in shares]
            + [job for _, job in sweeps])
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        done = list(ex.map(lambda j: j[0](*j[1]), jobs))
    res["extra"], done = done[:len(extra)], done[len(extra):]
    for c, per in zip(rings, done[:len(rings)]):
        for v in PRESETS:
            res["ring_period"][(c, v)] = per[v]
    done = done[len(rings):]
    for c, r in zip(shares, done[:len(shares)]):
        res["share"][(c, share_v)] = r[0]
    done = done[len(shares):]
    for c in codes:
        dl = {}
        for (cc, _), r in zip(sweeps, done):
            if cc == c:
                dl.update(r)
        delay, kd = delay_kd(dl)
        for v in PRESETS:
            res["delay"][(c, v)] = delay[v]
            res["kd"][(c, v)] = kd[v]
    return res


T_RUN_RING = (14.0e-9, 14.6e-9, 15.2e-9)   # ring rises 0.5-1.7 ns after the input's falling edge at 13.5 ns:
                                           # the line holds that edge and the rising one before it
T_HELD_RING = 26.0e-9            # ring rises 15 ns after the held input's last edge
T_EDGE_WAIT = 45e-9              # edges are read from this long after the ring rises (the start timer, 20-25 ns, and
                                 # the first periods)
EDGE_READ = 3                    # edges read after it (the run stops once one more has passed: an edge in flight as
                                 # the count opens counts in part)
T_EDGE_END = 110e-9              # bound of the edge decks (the run stops on its count)
T_PULSE_END = 80e-9              # the pulse, kick and power decks: ten cycles from 30 ns


def edge_deck(vdd, which):
    """The top code's ring at 0.60 V closed on a running input (which = 0, 1, 2: ring rising at T_RUN_RING[which])
    or on a held one (which = 'h'), one line a deck (vcdl_edge_rN, vcdl_edge_h): the mean period of the edges
    from T_EDGE_WAIT after the ring rose."""
    held = which == "h"
    name = "vcdl_edge_h" if held else f"vcdl_edge_r{which}"
    t_ring = T_HELD_RING if held else T_RUN_RING[which]
    d = head(vdd, f"vcdl edge count at ring start, {'held' if held else 'running'} input")
    d += source("src", vdd, T_FIRST, count=2 if held else None) + "vce vce 0 0.6\n"
    d += f"vring ring 0 pwl(0 0 {t_ring:.4e} 0 {t_ring + 50e-12:.4e} {vdd})\n"
    d += line("0", "src", "vce", TOP_CODE, ring="ring")
    t_open = t_ring + T_EDGE_WAIT
    d += f"vopen open 0 pwl(0 0 {t_open:.4e} 0 {t_open + 10e-12:.4e} 1)\n"
    d += edge_counter("cnt", "o_0", vdd, gate="v(open)")
    run(control(d, "5p", T_EDGE_END, TMAX_EDGE, name, ["v(o_0)"], stop=f"v(cnt) > {EDGE_READ + 0.9}"), name)
    col = columns(f"{name}.dat")
    t = col["time"]
    te = wave.crossings(t, col["v(o_0)"], vdd / 2, True)
    te = te[te > t_open]
    if te.size < EDGE_READ:
        raise sr.BenchError(f"{name}: ring started at {t_ring * 1e9:.1f} ns gave {te.size} edges")
    return float((te[-1] - te[0]) / (te.size - 1))


def pulse_deck(vdd):
    """Top code's 2.5 ns pulse at 0.35 V (vcdl_pulse)."""
    name = "vcdl_pulse"
    d = head(vdd, "vcdl pulse") + source("src", vdd, T_FIRST) + "vcp vcp 0 0.35\n"
    d += line("p", "src", "vcp", TOP_CODE)
    run(control(d, "5p", T_PULSE_END, TMAX_EDGE, name, ["v(in_p)", "v(o_p)"]), name)
    return columns(f"{name}.dat")


# The kick deck's hold on vctrl: 1 Gohm from the 0.60 V source once the transient has begun, 1 kohm before it (during
# the operating point's pseudo-transient and the first T_KICK_HOLD). The operating point is a transient (OPTRAN): with
# 1 Gohm alone the node never charged (4 pF: a time constant of 4 ms against the 2 us of the pseudo-transient), and
# the kick deck ran at vctrl = 5 mV, not 0.60 V (CI of db2efd6 at tt: v(vck) 5.2 mV at the start; with the block's
# C_lf 63 mV, the first bench run of issue 23 at tt). 1 kohm charges C_lf in about 5 ns.
T_KICK_HOLD = 0.2e-9


def kick_hold(src, node):
    """A behavioural conductance from src to node: 1 mS up to T_KICK_HOLD, then 1 nS (1 Gohm) from 0.1 ns later."""
    return (f"vhk hk 0 pwl(0 1 {T_KICK_HOLD:.4e} 1 {T_KICK_HOLD + 0.1e-9:.4e} 0)\n"
            f"bck {src} {node} i=(v({src})-v({node}))*(1e-9+1e-3*v(hk))\n")


def kick_block(tag, vctrl, code):
    """The block wired as line_held wires it (spice/held.spice), on a supply of its own, vddk, with the ideal 50 uA
    into ib_cp from the deck's main supply: the kick deck's line copy (line(held=...))."""
    return (f"xl_{tag} 0 in_{tag} o_{tag} vddk near_{tag} {vctrl} csw_{tag} ibcp_{tag} ib_{tag} {vctrl} {vctrl} "
            f"{vctrl} 0 vddk {code_bits(code)} 0 vddk 0 pfd_cp_vcdl\n"
            f"iicp_{tag} vdd ibcp_{tag} 50u\nrcsw_{tag} csw_{tag} 0 1\n")


def kick_deck(vdd):
    """The middle code's kick on a floating vctrl and its supply power (vcdl_kick): vctrl the block's own node with
    C_lf (about 4.5 pF, in the extraction) held only through 1 Gohm once running (kick_hold), the block on its own
    supply vddk. The block is held as line_held holds it (spice/held.spice), written out here so that the ideal 50 uA
    into ib_cp comes from the deck's main supply: vddk carries the line and the held detector's and pump's standing
    currents (one supply net in the drawing), the latter without the pump's reference current."""
    name = "vcdl_kick"
    d = head(vdd, "vcdl kick and power") + source("src", vdd, T_FIRST)
    d += "vddk vddk 0 {vdd}\nvck vck_src 0 0.6\n" + kick_hold("vck_src", "vck")
    d += line("k", "src", "vck", MID_CODE, held=kick_block("k", "vck", MID_CODE))
    run(control(d, "5p", T_PULSE_END, TMAX_EDGE, name, ["v(vck)", "i(vddk)"]), name)
    return columns(f"{name}.dat")


def edge_figures(vdd, p_run, p_held, colp, colk, t_one):
    """p_run: the edge decks' periods on a running input; p_held: on a held one; colp: the pulse deck; colk: the
    kick deck; t_one: the one-edge ring period of the top code at 0.60 V."""
    sr.emit("ring_edges_running", float(max(round(t_one / p) for p in p_run)))
    sr.emit("ring_edges_held", float(round(t_one / p_held)))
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
    t, col = colk["time"], colk
    t0 = 30e-9
    win = (t > t0) & (t < t0 + 10 * TREF)
    vk = col["v(vck)"][win]
    sr.emit("kick_mv", (vk.max() - vk.min()) * 1e3)
    q = wave.integrate(t, -col["i(vddk)"], t0, t0 + 10 * TREF) / (10 * TREF)
    sr.emit("power_uw", q * vdd * 1e6)


# Kd_eff over the codes, as the controller's arithmetic reads the ring counts (model/rule.py code_eval): the
# successive approximation needs zeta, so E, to rise with the code at every lock voltage and band slope. E is linear
# in KV, so rising at KV's two ends is rising over its range.
U_PRESETS = (0, 128, 256)        # the lock position u at vpre_lo, vpre_mid and vpre_hi
KV_FLAT = 1                      # a flat band: the rule refuses KV <= 0 (trim_setup), and with counts below 7376
                                 # (a ring under 18 ns) (el KV) >> 17 is 0 at KV = 1, so E is E at slope 0
KVCO_STEEP = 450e6               # Hz/V, the steepest band slope the loop can have: the recorded plants' steepest
                                 # secant is 366 MHz/V (ss, band 0; the logic bench's plant at ss), and the rule takes
                                 # the slope at the lock voltage from the two halves (design review K6), which on the
                                 # logic bench's curved case (k2 = -250 MHz/V^2) reads up to 2 x 250 x 0.15 = 75 MHz/V
                                 # steeper at a preset end: 441, rounded up


def kv_steep(cfg):
    """KV = 256 x the band count's change over 0.30 V at KVCO_STEEP, about the target (rule.py's units)."""
    f0 = cfg["N"] * FREF
    return 256 * (rule.band_count(f0 + KVCO_STEEP * 0.30, FREF, cfg) - rule.band_count(f0, FREF, cfg))


def kd_eff_figures(per, codes, cfg=None):
    """kd_eff_falls and kd_eff_step_min_pct from the ring periods {(code, v): s} of every code."""
    cfg = cfg or rule.DEFAULT_CFG
    counts = [tuple(rule.trim_count(per[(c, v)], FREF, cfg) for v in PRESETS) for c in codes]
    kvs = (KV_FLAT, kv_steep(cfg))
    try:
        r = vm.code_steps(counts, lambda lo, mid, hi, u, kv: rule.code_eval(lo, mid, hi, u, kv, cfg)["E"],
                          U_PRESETS, kvs)
    except ValueError as exc:
        raise sr.BenchError(f"Kd_eff over the codes: {exc}")
    for (u, kv), e in r["E"].items():
        print(f"# E per code at u = {u}, KV = {kv}: {' '.join(str(int(x)) for x in e)}")
    u, kv, j = r["worst"]
    print(f"# least E step: code {codes[j]} to {codes[j + 1]} at u = {u}, KV = {kv}")
    sr.emit("kd_eff_falls", float(r["falls"]))
    sr.emit("kd_eff_step_min_pct", r["step_min"] * 100)


def body():
    vdd = sr.corner()["vdd"]
    codes = list(range(16))
    extra = ([(edge_deck, (vdd, j)) for j in range(len(T_RUN_RING))] + [(edge_deck, (vdd, "h")), (prescaler, (vdd,)),
             (pulse_deck, (vdd,)), (kick_deck, (vdd,))])
    m = measure(vdd, codes, extra=extra, ring_codes=codes, share_codes=codes)
    delay, kd, per = m["delay"], m["kd"], m["ring_period"]
    for code in codes:
        for v, tag in zip(PRESETS, ("vlo", "vmid", "vhi")):
            sr.emit(f"kd_ns_per_v_c{code:02d}_{tag}", kd[(code, v)] * 1e9)
        for v, tag in zip(PRESETS, ("vlo", "vmid", "vhi")):
            sr.emit(f"delay_ns_c{code:02d}_{tag}", delay[(code, v)] * 1e9)
        sr.emit(f"delay_ns_c{code:02d}", delay[(code, 0.60)] * 1e9)
    for code in codes:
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
    kd_eff_figures(per, codes)
    for code in codes:
        sr.emit(f"share_pct_c{code:02d}", m["share"][(code, SHARE_V)] * 100)
    sr.emit("share_min_pct", min(m["share"][(c, SHARE_V)] for c in SHARE_CODES) * 100)
    ex = m["extra"]
    n_run = len(T_RUN_RING)
    edge_figures(vdd, ex[:n_run], ex[n_run], ex[n_run + 2], ex[n_run + 3], per[(TOP_CODE, 0.60)])
    sr.emit("prescaled_ring_period_ns_c00_hi", ex[n_run + 1] * 16e9)


if __name__ == "__main__":
    sr.main(body)
