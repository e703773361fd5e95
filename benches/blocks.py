"""The blocks measured at one corner, and the controller's rule applied to them (Woolatch architecture, Benches and
views; design review K7, K15, D8, D9).

The model, loop and lock benches all start here, each in its own run: every deck is simulated in the bench's own run
folder (benches share no results and nothing is kept between runs, design review D8), and the measurement follows the
controller, so that only what the rule reads is simulated:
  oscillator   band search first (rtl/pll_seq.sv BAND): the bands that the search visits at each reference, from the
               osc bench's decks (osc.sweep): each visited band at vpre_lo and vpre_hi, the chosen band at vpre_mid as
               well (the search's counts and the chosen band's curve)
  delay line   then the trim by successive approximation (rtl/pll_seq.sv TRIM; model/rule.py trim_search): the ring
               period at the three presets of each code the search visits at each reference (about five; the
               vcdl bench's ring deck, vcdl.ring_periods, one deck a code, run once a bench however many references
               ask for it), then delay and Kd at 0.45 / 0.60 / 0.75 V of the codes the rule chose (the vcdl bench's
               sweep decks; the vcdl bench itself sweeps and rings every code)
  pump         on the extracted block pfd_cp_vcdl (issue 23): Icp and the capacitance on vctrl at the lock voltage
               (pump_gain: the block with its pump's switch gates on sources, as the pump bench's dc deck holds the
               switches), and its incremental gain and zero-charge offset there (pump_incremental: the block's
               charge cycles with vctrl held, pump.simulate, and its zero with vctrl on C_lf, pump.block_zero;
               design review K2, D2)
  line share   the share of a vctrl step on the next feedback edge at the chosen code and lock voltage (design
               review K3)
  vctrl load   the oscillator's capacitance on vctrl at the chosen band and lock voltage (AC at its DC point)
  divider      latency from a tank crossing to the divided edge: the tank driving cml_div2, c2c and four
               tspc_div2, stage by stage
The rule (model/rule.py, the controller's integer arithmetic) takes the band search's counts, then the trim counts
made from the visited codes' ring periods, and gives the band and code at each reference. at_reference() is the
model at one reference.

Every deck goes through spicerun.run, limited here to MAX_SIMS ngspice processes at once (one thread each; a bench
may set its own number, set_places).
Steps prints a line as each step starts and ends, with the CPU time of the ngspice runs ended in it.
"""
import concurrent.futures
import functools
import os
import re
import sys
import threading
import time

import numpy as np

import bias_sc
import osc
import pump as pb
import spicerun as sr
import vcdl
from meas import wave
from model import lock, loop, plant, trim

N = 32
PRESETS = trim.PRESETS
WINDOW = (0.35, 0.85)      # the pump's output window: the loop can lock anywhere in it
DECIDE_CLKS = 27           # clk cycles from the end of the trim's last count to the preset applied in ACQUIRE: the
                           # last trial code's arithmetic and the pair's decision (rtl/pll_seq.sv, rtl/pll_code.sv)
MAX_SIMS = 4               # ngspice processes at once: 2 until issue 22 (the model bench sets its own, set_places)
FIRST_TRIAL = 8            # the trim's first trial code (rtl/pll_code.sv: the search starts at the MSB)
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


sr.run = _run_limited      # every deck of the bench, through whichever bench's helper, shares the MAX_SIMS slots
sr.SLOTS = _SIMS           # and so does every Session (spicerun.Session), for its whole run


def set_places(n):
    """n ngspice places for the bench from here on (before its first deck): the model bench's own number."""
    global _SIMS
    _SIMS = threading.BoundedSemaphore(n)
    sr.SLOTS = _SIMS


class Steps:
    """A line as each step starts and ends (stdout, flushed: a bench's log shows where it is), and at the end of a
    step its CPU time: cpu_NAME_min, the bench's own process and its ngspice children ended since the last step's end
    (steps run one after another). spicerun.main prints the bench's whole CPU time at its end (cpu_bench_min)."""

    def __init__(self):
        self.t0 = time.time()
        self.last = self._children()

    @staticmethod
    def _children():
        t = os.times()
        return t.user + t.system + t.children_user + t.children_system

    def start(self, name, what=""):
        print(f"# step {name}: started{' (' + what + ')' if what else ''}, "
              f"{time.time() - self.t0:.0f} s into the bench", flush=True)

    def end(self, name):
        now = self._children()
        cpu = (now - self.last) / 60
        self.last = now
        print(f"# step {name}: ended, {cpu:.2f} CPU-minutes, {time.time() - self.t0:.0f} s into the bench",
              flush=True)
        sr.emit(f"cpu_{name}_min", cpu)


def rule_module():
    """The controller's rule: model/rule.py (written with the RTL). MODEL_RULE=PATH names another file of the same
    interface for a design run; the bench says which it used."""
    path = os.environ.get("MODEL_RULE")
    if path:
        import importlib.util
        spec = importlib.util.spec_from_file_location("rule", sr.ROOT / path)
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

class Rings:
    """The ring period at the three presets of each code the trim asks for, one deck a code (vcdl.ring_periods: the
    vcdl bench's ring deck), simulated once in this bench however many references' searches visit the code."""

    def __init__(self, vdd):
        self.vdd = vdd
        self._lock = threading.Lock()
        self._jobs = {}
        self._pool = concurrent.futures.ThreadPoolExecutor(max_workers=4)

    def _job(self, code):
        with self._lock:
            if code not in self._jobs:
                self._jobs[code] = self._pool.submit(vcdl.ring_periods, self.vdd, code)
            return self._jobs[code]

    def start(self, code):
        """Start the code's deck without waiting for it."""
        self._job(code)

    def period(self, code, v):
        return self._job(code).result()[v]

    def measured(self):
        return sorted(self._jobs)

    def table(self):
        """{(code, v): s} of every code measured."""
        return {(c, v): p for c in self.measured() for v, p in self._job(c).result().items()}


def line_share(vdd, code, v):
    """The share of a vctrl step that the line passes on to the next feedback edge, at `code` and vctrl v (the vcdl
    bench's share deck; design review K3)."""
    v = round(v, 4)
    return vcdl.share(vdd, code, v, name=f"blocks_share_c{code:02d}_{int(round(v * 1e4)):04d}")[0]


def line_figures(vdd, codes):
    """delay[(code, v)] s and kd[(code, v)] s/V at the presets for the chosen codes: the vcdl bench's sweep decks.
    (Sweeping all 16 codes here cost about 3 CPU-minutes a corner; the vcdl bench does that.)"""
    res = vcdl.measure(vdd, codes=sorted(codes), ring_codes=())
    return res["delay"], res["kd"]


# ---- oscillator --------------------------------------------------------------------------------------------------

class Bands:
    """The oscillator's frequency at the presets of each band the band search asks for, from the osc bench's decks
    (osc.sweep, each control voltage a run from the kick): a band the search visits at vpre_lo and vpre_hi in one
    deck, and a chosen band at vpre_mid in a deck of its own (a run at 0.60 V costs as much as an end, so it is run
    only where the rule reads it); each deck once in this bench however many references' searches ask for it."""

    def __init__(self):
        self._lock = threading.Lock()
        self._jobs = {}
        self._pool = concurrent.futures.ThreadPoolExecutor(max_workers=4)

    def _job(self, band, vs):
        with self._lock:
            if (band, vs) not in self._jobs:
                tag = f"blocks_b{band:02d}_" + "_".join(f"{int(round(v * 100))}" for v in vs)
                self._jobs[(band, vs)] = self._pool.submit(osc.sweep, band, vs, tag)
            return self._jobs[(band, vs)]

    def freq_at(self, band, v):
        if v not in PRESETS:
            raise ValueError(f"the band search counts at {PRESETS} V only, not {v}")
        vs = (PRESETS[1],) if v == PRESETS[1] else (PRESETS[0], PRESETS[2])
        return next(r["f"] for r in self._job(band, vs).result() if abs(r["v_set"] - v) < 1e-9)

    def curve(self, band):
        return [self.freq_at(band, v) for v in PRESETS]

    def measured(self):
        return sorted({b for b, _ in self._jobs})


# ---- pump, vctrl load, divider -----------------------------------------------------------------------------------

# The extracted block with its pump's switch gates as pins (switched_block): the pump decks hold the switches as the
# pump bench's dc deck does, so that the pump is measured in each of its states at an operating point.
SWITCHED = "pfd_cp_vcdl_sw"
SWITCH_NETS = ("up", "upb", "dn", "dnb")


def switched_block():
    """A spice file in the run folder: the extracted block (spicerun.cells_file's pfd_cp_vcdl, every device and
    coupling capacitor as extracted) as subckt pfd_cp_vcdl_sw, its nets up, upb, dn and dnb (the detector's drivers
    into the pump's four switch gates) added to its pins. A deck drives them from sources, which take the detector's
    own drivers' current: the pump's switches held on or off as the pump bench's dc deck holds them, the detector's
    state of no matter. Its instance line is pfd_cp_vcdl's with `up upb dn dnb` after vss."""
    text = sr.cells_file().read_text(errors="replace")
    m = re.search(r"^\.subckt\s+pfd_cp_vcdl\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise sr.BenchError("the extracted block pfd_cp_vcdl is not in the cells")
    ports, body = m.group(1).split(), m.group(2)
    nets = {w.lower() for ln in body.splitlines() for w in ln.split()[1:] if "=" not in w}
    missing = [n for n in SWITCH_NETS if n not in nets or n in ports]
    if missing:
        raise sr.BenchError(f"the extracted block has no inner net {', '.join(missing)} (the pump's switch gates)")
    out = (f"* the extracted pfd_cp_vcdl with its pump's switch gates as pins (benches/blocks.py switched_block)\n"
           f".subckt {SWITCHED} {' '.join(ports + list(SWITCH_NETS))}\n{body}.ends {SWITCHED}\n")
    target = sr.workdir() / "pump_switched.spice"
    if not (target.exists() and target.read_text() == out):
        tmp = target.with_name(f"{target.name}.{os.getpid()}.{threading.get_ident()}")
        tmp.write_text(out)
        os.replace(tmp, target)
    return target


def switched_pump_lines(vdd, state, held):
    """Deck lines: the bias cell at its switched-capacitor reference's held state (state), the extracted block with
    its pump's switches on sources (vup vupb vdn vdnb, all off), the detector's clocks low, hold low (the preset switch
    open, as in lock), the line at code 0 on the bias cell's ib_vcdl, and vctrl held by the deck's `held` lines."""
    return (f".include {switched_block()}\n"
            f"vdd vdd 0 {vdd}\nvpd pd 0 0\n"
            "xbias 0 pd ib_cp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar csw vdd 0 bias\n"
            + bias_sc.hold_lines(state)
            + "cvvar vvar 0 1p\n"
            "* the other blocks are not in this deck: their bias outputs end in resistors (ib_vco, 200 uA, in 2.4 kohm)\n"
            "rl1 ib_vco 0 2.4k\nrl2 ib_div 0 10k\nrl3 ib_buf 0 10k\n"
            f"vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\n"
            "vref ref 0 0\nvfbin fbin 0 0\nvs1 vsel1 0 0\nvs0 vsel0 0 0\nvhold hold 0 0\n"
            + "".join(f"vt{k} t{k} 0 0\n" for k in (3, 2, 1, 0)) + "vring ring 0 0\n" + held
            + "xblk ref fbin fbd hold near vctrl csw ib_cp ib_vcdl vpre_lo vpre_mid vpre_hi vsel1 vsel0 t3 t2 t1 t0 "
            f"ring vdd 0 up upb dn dnb {SWITCHED}\n")


# The operating point of the pump decks (pump_gain, edge_noise's pump): rshunt = 1e12 with ngspice's plain start
# first, then the pump bench's entries (pump.OP_RETRIES) in turn. Their first entry, the pseudo-transient (optran 0 0 0
# 5n 2u 1u), ended at tt, 0.60 V, with 187 uA into the vctrl source with the switches off, the same deck's plain start
# with 42 pA (the switches off and the preset switch open: no DC path to vctrl; the pseudo-transient's last point is
# not a DC solution), and the noise is taken about the operating point (hand runs of issue 23).
PUMP_OP = ((" rshunt=1e12", ""),) + tuple(e for e in pb.OP_RETRIES if e != (" rshunt=1e12", ""))
I_OFF_MAX = 1e-6                 # the current into vctrl with the switches off at a DC solution: leakage, pA to nA


def run_op_retries(deck, name):
    """sr.run on a deck whose text holds {option} (after its title) and {op} (a control line before its first
    analysis): PUMP_OP's entries in turn, the next where the operating point failed (its gmin or source stepping
    too); the log (pump.run_op_retries)."""
    return pb.run_op_retries(deck, name, PUMP_OP, pb.OP_FAILED + ("gmin", "source stepping"))


OP_BEGIN, OP_END = "@@ pump_gain: node voltages, switches off", "@@ pump_gain: end of node voltages"


def pump_gain_log(v_lock, vdd, fref, name=None):
    """The log of pump_gain's deck (the extracted block with its switch gates on sources, vctrl held at v_lock, ib_cp
    from the bias cell's switched-capacitor reference at its settled state for fref): op with both switches off, up
    on, dn on (the currents into the vctrl source), then an AC run at 1 MHz with both off. After the first op the
    deck prints every node voltage between OP_BEGIN and OP_END (pump_nodeset reads them). Raises where the current
    into vctrl with the switches off is above I_OFF_MAX (no DC solution)."""
    deck = (f"* blocks: Icp and C_lf of the extracted block's pump at {v_lock:.3f} V, {fref / 1e6:.0f} MHz\n"
            + "{option}" + sr.preamble()
            + switched_pump_lines(vdd, bias_sc.state_for(fref, vdd, 0.25 / fref), f"vm vctrl 0 dc {v_lock:.4f} ac 1\n")
            + ".control\nset num_threads=1\n{op}"
            + f"op\necho \"{OP_BEGIN}\"\nprint all\necho \"{OP_END}\"\n"
            + "let i_off = i(vm)\nprint i_off\n"
            + f"alter vup dc={vdd}\nalter vupb dc=0\nop\nlet i_up = i(vm)\nprint i_up\n"
            + f"alter vup dc=0\nalter vupb dc={vdd}\nalter vdn dc={vdd}\nalter vdnb dc=0\nop\nlet i_dn = i(vm)\nprint i_dn\n"
            + f"alter vdn dc=0\nalter vdnb dc={vdd}\n"
            + "ac lin 1 1meg 1meg\nlet c_lf = imag(i(vm)) / (2*pi*1e6)\n"
            + "print abs(c_lf)\n.endc\n.end\n")
    log = run_op_retries(deck, name or f"blocks_pump_{round(v_lock * 1e4):05d}_f{fref / 1e6:.0f}")
    i_off = sr.meas(log, "i_off")
    if abs(i_off) > I_OFF_MAX:
        raise sr.BenchError(f"blocks_pump at {v_lock:.4f} V: {i_off * 1e6:.1f} uA into vctrl with the switches off: "
                            "the operating point is not a DC solution")
    return log


def pump_gain(v_lock, vdd, fref, name=None):
    """Icp (mean of up and down currents) and C_lf of the extracted block's pump, vctrl held at v_lock: the block
    with its switch gates on sources (switched_block), op with both off, up on, dn on (the currents into the vctrl
    source), then C at vctrl from a 1 MHz AC run with both off and the preset switch open (C_lf, the pump's output,
    the line's V-to-I input and their wiring as extracted); ib_cp from the bias cell's switched-capacitor reference at
    its settled state for fref (benches/bias_sc.py; the operating point holds it there). The deck: pump_gain_log."""
    log = pump_gain_log(v_lock, vdd, fref, name)
    i_off, i_up, i_dn = (sr.meas(log, k) for k in ("i_off", "i_up", "i_dn"))
    c_lf = sr.meas(log, "abs(c_lf)")
    icp_up, icp_dn = abs(i_up - i_off), abs(i_dn - i_off)
    if min(icp_up, icp_dn) < 50e-6:
        raise sr.BenchError(f"pump current too small: up {icp_up*1e6:.1f} uA, down {icp_dn*1e6:.1f} uA")
    return 0.5 * (icp_up + icp_dn), c_lf


def held_nodes(lines):
    """The nodes of a deck's lines that a voltage source holds against ground (V, E or H lines with 0 as their
    second node): a .nodeset on them would fight the source where the deck sets another value."""
    held = set()
    for ln in lines.splitlines():
        tok = ln.split()
        if len(tok) > 2 and tok[0][0].lower() in "veh" and tok[2] == "0":
            held.add(tok[1].lower())
    return held


def pump_nodeset(log, held):
    """.nodeset lines from the node voltages a pump_gain deck printed at its first operating point (between OP_BEGIN
    and OP_END): every node but those in `held` and the vectors that are no node of the netlist (names with '#':
    branch currents and the compact models' internal nodes). Raises where the print is missing or holds no node."""
    try:
        seg = log.split(OP_BEGIN, 1)[1].split(OP_END, 1)[0]
    except IndexError:
        raise sr.BenchError("pump_gain's log holds no print of its node voltages") from None
    out = []
    for ln in seg.splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", ln)
        if not m or "#" in m.group(1) or m.group(1).lower() in held:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise sr.BenchError(f"pump_gain's node voltages: unparsed line {ln.strip()!r}") from None
        out.append(f".nodeset v({m.group(1).lower()})={v:.9g}\n")
    if not out:
        raise sr.BenchError("pump_gain's print of its node voltages holds no node")
    return "".join(out)


# ---- the block's charge cycles with vctrl held -------------------------------------------------------------------

CHARGE_OFFSETS = (0.0, 0.0, -pb.D_SPE, -pb.D_SPE, pb.D_SPE, pb.D_SPE)   # asked pin offsets, cycle by cycle
CHARGE_READ = (3, 1, 5)          # the cycles read, the second of each pair: -D_SPE, 0, +D_SPE
_CHARGE = {}
_CHARGE_LOCK = threading.Lock()


def detector_nets():
    """The detector's inner nets in the extracted block (Magic names them xpfd_*): the charge deck records them for
    edge_noise's detector ramps."""
    text = sr.cells_file().read_text(errors="replace")
    m = re.search(r"^\.subckt\s+pfd_cp_vcdl\s[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise sr.BenchError("the extracted block pfd_cp_vcdl is not in the cells")
    nets = sorted({w.lower() for ln in m.group(1).splitlines() for w in ln.split()[1:]
                   if "=" not in w and w.lower().startswith("xpfd_")})
    if not nets:
        raise sr.BenchError("the extracted block has no detector nets (xpfd_*)")
    return nets


def charge_cycles(v_lock, vdd, code):
    """The extracted block with vctrl held by a source at v_lock, the reference and the feedback through the loop's
    drivers, the feedback through the line at `code` (the pump bench's pump.simulate: WARM_CYCLES held edges, the
    line's delay read on the last, then the cycles at pin offsets CHARGE_OFFSETS), its detector's inner nets recorded
    too (detector_nets); once a bench process (pump_incremental and edge_noise's pump and detector ask the same):
    the waveforms, w["t0"] the cycles' base time (pump.cycle_start)."""
    key = (round(v_lock, 4), code)
    with _CHARGE_LOCK:
        slot = _CHARGE.setdefault(key, {"lock": threading.Lock()})
    with slot["lock"]:
        if "w" not in slot:
            name = f"blocks_q{round(v_lock * 1e4):05d}_c{code:02d}"
            extra = tuple((n, f"v(xblk.{n})") for n in detector_nets())
            slot["w"] = pb.simulate(name, list(CHARGE_OFFSETS), round(v_lock, 4), vdd, pb.TMAX_CHARGE, code=code,
                                    extra=extra)
        return slot["w"]


def pump_incremental(v_lock, vdd, code):
    """The pump's gain as the loop sees it (design review K2) and the plant's equilibrium: (slope, offset).
    The slope: the extracted block with vctrl held at v_lock (charge_cycles: the detector and pump working, the
    reference and the feedback through the loop's drivers, the feedback through the line at `code`), net charge per
    cycle into the vctrl source at pin offsets near -D_SPE, 0, +D_SPE; the charge's change from -D_SPE to +D_SPE over
    the offsets' (charge per second of offset, A): the gain about the zero-charge point, which the loop's errors
    straddle. (The slope of the one segment on the zero's side, as first built, missed the ten transistor cycles'
    charge gain by 6.8 % at ff, where the two segments differ by 5 %: loop bench runs.) The detector's reset timing
    depends on the edges' separation, so the slope is not the DC current. Until issue 23 the slope came from the
    schematic detector and pump on sources (the pump bench's source-driven deck of then).
    The offset: the drawn block's zero-charge offset at v_lock with the line at `code`, the reference through the
    loop's driver and vctrl on C_lf (the pump bench's block decks, design review D2), the plant's equilibrium."""
    name = f"blocks_q{round(v_lock * 1e4):05d}_c{code:02d}"
    w = charge_cycles(v_lock, vdd, code)
    q = [pb.charge(w, k) for k in CHARGE_READ]
    offs = [pb.pin_offset(w, k, vdd) for k in CHARGE_READ]
    try:
        e_src, _ = wave.zero_charge_offset(q, offs)
        e0, *_ = pb.block_zero(f"blocks_z{round(v_lock * 1e4):05d}_c{code:02d}", round(v_lock, 4), vdd, code)
    except ValueError as exc:
        raise sr.BenchError(f"{name}: {exc}") from exc
    print(f"# pump at {v_lock:.4f} V: zero-charge offset {e0 * 1e12:.2f} ps in the block (code {code}), "
          f"{e_src * 1e12:.2f} ps with vctrl held; read offsets " + " / ".join(f"{o * 1e12:.1f}" for o in offs)
          + " ps", flush=True)
    return (q[2] - q[0]) / (offs[2] - offs[0]), e0


def pump_at(v_lock, vdd, fref, code):
    """(Icp DC, C_lf, Icp incremental, zero-charge offset) at v_lock and fref. The charge deck runs at the pump
    bench's 200 MHz; the switched-capacitor reference makes Icp proportional to fref, so away from 200 MHz the
    incremental gain is the measured one scaled by the DC currents' ratio at the two references."""
    icp_dc, c_cp = pump_gain(v_lock, vdd, fref)
    slope, e0 = pump_incremental(v_lock, vdd, code)
    if abs(fref - pb.FREF_BENCH) > 1e3:
        icp_200, _ = pump_gain(v_lock, vdd, pb.FREF_BENCH)
        slope *= icp_dc / icp_200
    return icp_dc, c_cp, slope, e0


def vctrl_load(band, v, vdd):
    """The oscillator's capacitance on vctrl at its DC point (AC, 1 MHz), with its loads and bias as in osc: the osc
    bench's deck with the pump taken out (its own capacitance is pump_gain's) and the source straight on vctrl."""
    top = osc._bench_top(band, v, hold=True)
    # the osc deck's pump on vctrl (the extracted block held, or until issue 23 the cp leaf): one instance line
    pumps = [ln for ln in top.splitlines() if re.match(r"^x\S*\s", ln, re.I) and " vctrl " in f" {ln} "
             and ln.split()[-1].lower() in ("cp", "pump_held", "pfd_cp_vcdl")]
    if len(pumps) != 1:
        raise sr.BenchError(f"osc deck: {len(pumps)} pump instances on vctrl, not one")
    swaps = [(pumps[0] + "\n",
              "* the pump is out of this deck (its capacitance is measured apart); its bias output into 10 kohm\n"
              "rcp_l ib_cp 0 10k\n* C_sw, drawn beside C_lf in the pump's block, stays on the bias cell's csw\n"
              + bias_sc.csw_device()),
             (f"vc vsw 0 dc {v:.4f}\n", f"vc vctrl 0 dc {v:.4f} ac 1\n"),
             (f"rsw vsw vctrl {osc.R_SWEEP}\n", "")]
    for old, new in swaps:
        if old not in top:
            raise sr.BenchError(f"osc deck: line not found: {old.strip()}")
        top = top.replace(old, new)
    deck = (f"* blocks: vco load on vctrl, band {band}, {v:.3f} V\n" + top
            + ".control\nset num_threads=1\nac lin 1 1meg 1meg\n"
            + "let c_var = -imag(i(vc)) / (2*pi*1e6)\nprint c_var\n.endc\n.end\n")
    log = sr.run(deck, f"blocks_cvar_b{band:02d}_{int(round(v * 1000))}")
    c = sr.meas(log, "c_var")
    if not 0 < c < 20e-12:
        raise sr.BenchError(f"vco load on vctrl {c} F is not a capacitance")
    return c


def div_name(band, v):
    """The divider latency deck's name (and its record's, NAME.dat): one name a deck, as the model bench's noise decks
    read the same deck beside the blocks step (benches/edge_noise.py tank_of)."""
    return f"blocks_div_b{band:02d}_{round(v * 1e4):05d}"


def divider_latency(band, v, vdd):
    """Tank crossing to the divided edge at fbdiv: cml_div2 -> c2c -> four tspc_div2, summed stage by stage
    (each stage's output edge less the latest input edge of the polarity that triggers it)."""
    name = div_name(band, v)
    # the osc deck's solver and rshunt entries in turn (osc.SOLVER_RETRIES, Sparse 1.3): with KLU this deck's transient
    # stopped at its initial time point on the bias cell's pnp (xbias.xq1) after its operating point had converged;
    # with Sparse it ran, 90 CPU-s, the tank at 6.395 GHz (band 9, 0.60 V, tt; hand runs of issue 23 with the
    # extracted block in the osc deck)
    for k, solver in enumerate(osc.SOLVER_RETRIES):
        top = osc._bench_top(band, v, solver=solver)
        if "xc2c dop don dclk vdd 0 c2c" not in top or "xfd2 d4 d8 d8b vdd 0 tspc_div2\n" not in top:
            raise sr.BenchError("osc deck: the divider chain (cml_div2, c2c, tspc_div2) is not where expected")
        if "xfd4 d16 fbdiv fbdivb vdd 0 tspc_div2\n" not in top:
            # an osc deck with the chain's first two tspc_div2 only (until issue 23): the last two and fbdiv's load
            top = top.replace("xfd2 d4 d8 d8b vdd 0 tspc_div2\n",
                              "xfd2 d4 d8 d8b vdd 0 tspc_div2\nxfd3 d8 d16 d16b vdd 0 tspc_div2\n"
                              "xfd4 d16 fbdiv fbdivb vdd 0 tspc_div2\n"
                              "* the line's input and the detector's fb pin\ncfb fbdiv 0 10f\n")
        # the osc bench's start (osc.sweep_deck's): the kick and the bias cell's state as .ic, the operating point
        # from its guess (osc.op_guess, .nodeset; the plain start failed on the extracted block in the deck, and the
        # pseudo-transient's end is no DC point: a hand run of this deck from it read the tank at 6.86 GHz, band 9
        # at 0.60 V, hand run of issue 23)
        deck = (f"* blocks: divider latency, band {band}, {v:.3f} V\n" + top + osc.op_guess() + osc._kick()
                + ".control\nset num_threads=1\nset wr_singlescale\n"
                + f"tran {DIV_TSTEP:.3g} {DIV_TSTOP:.4g} 0 {DIV_TSTEP:.3g}\n"
                + "let vt = v(outp) - v(outn)\nlet vd = v(dop) - v(don)\n"
                + f"wrdata {name}.dat vt vd v(dclk) v(d4) v(d8) v(d16) v(fbdiv)\n.endc\n.end\n")
        try:
            sr.run(deck, name)
            break
        except sr.BenchError as exc:
            if k + 1 == len(osc.SOLVER_RETRIES) or "timestep too small" not in str(exc).lower():
                raise
            print(f"# {name}: step too small; run again with rshunt {osc.SOLVER_RETRIES[k + 1][0]}", flush=True)
    d = sr.load(f"{name}.dat")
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


# ---- the measurement and the rule --------------------------------------------------------------------------------

def measure_trim(vdd, frefs, rule, cfg, bands, rings):
    """The controller's calibration at each reference, in its order: the band search on the bands' decks, then the
    trim by successive approximation on the chosen band's counts, each trial code's ring counted at the presets
    (the searches of the references run side by side and share the decks): {fref: trim result}."""
    # the search's first trial is code 8 (the MSB) whatever the band: its ring runs beside the band search
    rings.start(FIRST_TRIAL)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(frefs)) as pool:
        jobs = {f: pool.submit(trim.trim, rule, bands.freq_at, rings.period, f, cfg) for f in frefs}
        return {f: j.result() for f, j in jobs.items()}


def lock_voltages(bands, trims):
    """The expected lock voltage at each reference on its chosen band's curve (0.60 V where the band has none: the
    model then fails in at_reference with the reason)."""
    v_locks = {}
    for f, tr in trims.items():
        v = trim.lock_voltage(PRESETS, bands.curve(tr["band"]), N * f, WINDOW)
        v_locks[f] = 0.60 if v is None else v
    return v_locks


def neighbour_codes(code):
    """The rule's code's two neighbours on the code grid (one where the code is 0 or 15)."""
    return [c for c in (code - 1, code + 1) if 0 <= c <= 15]


def measure_at_lock(vdd, bands, trims, v_locks, neighbours=False):
    """The chosen codes' line sweeps, the pump, the vctrl load at each reference's lock point and the divider's
    latency (at 200 MHz's, or the middle reference's): (delay, kd, pump {fref: (icp DC, c, icp incremental, zero-charge
    offset)}, c_var {fref: F}, t_div, share {fref: share} and, with neighbours, share {(fref, code): share} of the
    chosen codes' neighbours too, whose sweeps join the chosen codes')."""
    frefs = sorted(trims)
    f_mid = 200e6 if 200e6 in trims else frefs[len(frefs) // 2]
    chosen = sorted({trims[f]["code"] for f in frefs})
    nb = {(f, c) for f in frefs for c in neighbour_codes(trims[f]["code"])} if neighbours else set()
    chosen = sorted(set(chosen) | {c for _, c in nb})
    # every job at once (the bench's places bound the ngspice runs), the references' pumps first: each is a chain of four
    # decks, the longest in this step (until issue 22 one job ran the three in turn, as their decks shared a name: the
    # step took 268 s at tt, 140 s with a job each; model bench runs with 4 places, hand runs of issue 22)
    with concurrent.futures.ThreadPoolExecutor(max_workers=24) as pool:
        pj = {f: pool.submit(pump_at, v_locks[f], vdd, f, trims[f]["code"]) for f in frefs}
        cj = {f: pool.submit(vctrl_load, trims[f]["band"], v_locks[f], vdd) for f in frefs}
        # at the lock voltage to 0.1 mV, as the noise part's tank_of asks it (benches/edge_noise.py): one deck
        dj = pool.submit(divider_latency, trims[f_mid]["band"], round(v_locks[f_mid], 4), vdd)
        lj = pool.submit(line_figures, vdd, chosen)
        sj = {f: pool.submit(line_share, vdd, trims[f]["code"], v_locks[f]) for f in frefs}
        nj = {(f, c): pool.submit(line_share, vdd, c, v_locks[f]) for f, c in sorted(nb)}
        pump = {f: j.result() for f, j in pj.items()}
        delay, kd = lj.result()
        c_var = {f: j.result() for f, j in cj.items()}
        t_div = dj.result()
        share = {f: j.result() for f, j in sj.items()}
        share.update({k: j.result() for k, j in nj.items()})
    return delay, kd, pump, c_var, t_div, share


# ---- the model at one reference ----------------------------------------------------------------------------------

def at_reference(fref, tr, bands, delay, kd, pump, c_var, t_div, cfg, shares):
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
    icp_dc, c_cp, icp, e_pump = pump[fref]       # the loop takes the incremental gain (K2)
    c_lf = c_cp + c_var[fref]
    kd_c, _ = trim.quad_at(PRESETS, [kd[(code, v)] for v in PRESETS], v_lock)
    d_c, slope = trim.quad_at(PRESETS, [delay[(code, v)] for v in PRESETS], v_lock)
    tau = t_div + d_c
    # the line's share of a vctrl step on the next edge, at the code and v_lock (a neighbour's under (fref, code))
    share = shares[(fref, code)] if (fref, code) in shares else shares[fref]
    lp = loop.Loop(icp=icp, c_lf=c_lf, kvco=kvco, kd=kd_c, fref=fref, n=N, tau=tau, share=share)
    pm_s, wu_s = loop.margin_sampled(lp)
    pm_c, wu_c = loop.margin_continuous(lp, latency=False)
    pm_ce, _ = loop.margin_continuous(lp, latency=True)
    bw, pk = loop.bandwidth_peaking(lp, latency=True)
    bw_s, pk_s = loop.bandwidth_peaking_sampled(lp)
    # the plant about the lock voltage: the band's curve and the line re-centred there
    k2 = float(np.polyfit(np.asarray(PRESETS), np.asarray(fs), 2)[0])
    pl = plant.Plant(fref=fref, n=N, icp=icp, c_lf=c_lf, f0=f_at, k1=kvco, k2=k2, v0=v_lock, d0=d_c, kd=kd_c,
                     t_div=t_div, e_off=e_pump, share=share)
    # the sequencer (rtl/pll_seq.sv, the end of TRIM, then ACQUIRE): the preset nearest the expected lock voltage u
    # (0..256 over 0.45-0.75 V) is applied with hold = 1 for WAIT clk cycles after the last trial's arithmetic and
    # the decision, then released
    v_rel = lock.release_preset(tr["details"].get("u"), PRESETS)
    t_pre = (DECIDE_CLKS + cfg["WAIT"]) * 2 / fref
    t_lock, e_worst, rows = lock.lock_time(pl, v_rel, phases=LOCK_PHASES, max_cycles=LOCK_CYCLES)
    return {"band": band, "code": code, "v_lock": v_lock, "kvco": kvco, "icp": icp, "c_lf": c_lf, "c_cp": c_cp,
            "icp_dc": icp_dc, "e_pump": e_pump, "share": share, "g": icp / c_lf, "g_ref_v": icp / (fref * c_lf),
            "c_var": c_var[fref], "kd": kd_c, "kd_eff": lp.kd_eff, "delay": d_c, "tau": tau,
            "zeta": loop.zeta(lp), "zeta_nolat": loop.zeta(lp, latency=False), "wn": loop.wn(lp),
            "pm_s": pm_s, "wu_s": wu_s, "pm_c": pm_c, "pm_ce": pm_ce, "bw": bw, "pk": pk, "bw_s": bw_s, "pk_s": pk_s,
            "stable": loop.stable_sampled(lp), "lock": None if t_lock is None else t_pre + t_lock,
            "lock_run": t_lock, "t_pre": t_pre, "v_release": v_rel, "e_worst": e_worst, "status": tr["status"],
            "f_release": pl.f(v_rel), "details": tr["details"]}


def emit_reference(f, r, tr):
    """The figures of one reference, each name suffixed fNNN (the model bench's and the loop bench's alike)."""
    tag = f"f{int(round(f / 1e6))}"
    if not r["stable"]:
        # a design result, not a failed run: its margin and lock time show it and fail their rows
        print(f"# {tag}: the sampled loop at band {r['band']}, code {r['code']} is unstable")
    print(f"# {tag}: band {r['band']} ({tr['status']}, searched {tr['asked']}), code {r['code']}, "
          f"rule details {r['details']}")
    for name, val in (("band", r["band"]), ("code", r["code"]), ("vlock_v", r["v_lock"]),
                      ("kvco_mhz_per_v", r["kvco"] / 1e6), ("icp_ua", r["icp"] * 1e6),
                      ("icp_dc_ua", r["icp_dc"] * 1e6), ("pump_factor", r["icp"] / r["icp_dc"]),
                      ("pump_zero_ps", r["e_pump"] * 1e12), ("g_mv_per_ps", r["g"] * 1e-9),
                      ("g_v", r["g_ref_v"]), ("share", r["share"]),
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


def measure(vdd, frefs, steps, rule, cfg, tag="model", full=True, neighbours=False, after_trim=None):
    """The whole measurement of a corner and the rule at each reference, as steps:
      trim      the band search (the bands it visits), then the trim by successive approximation (the rings of the
                codes it visits), the controller's counts and the rule's band and code
      blocks    (full) the chosen codes' line sweeps, pump, vctrl load and divider latency at the lock points
    Returns a dict: bands, rings, ring ({(code, v): s} of the codes measured), trims, v_locks and, with full, delay,
    kd, pump, c_var, t_div and the model's figures per reference (res). after_trim, if given, is called with that dict
    as it stands after the trim step, before the blocks step starts (the model bench starts its noise decks there)."""
    bands, rings = Bands(), Rings(vdd)
    steps.start("trim", "band search, then the trim by successive approximation, at "
                + ", ".join(f"{f / 1e6:.0f}" for f in frefs) + " MHz")
    trims = measure_trim(vdd, frefs, rule, cfg, bands, rings)
    v_locks = lock_voltages(bands, trims)
    print(f"# trim: bands simulated {bands.measured()}, codes' rings simulated {rings.measured()}", flush=True)
    steps.end("trim")
    out = {"bands": bands, "rings": rings, "ring": rings.table(), "trims": trims, "v_locks": v_locks}
    if after_trim is not None:
        after_trim(out)
    if not full:
        return out
    steps.start("blocks", "the chosen codes' line, the pump, the vctrl load, the divider's latency")
    delay, kd, pump, c_var, t_div, share = measure_at_lock(vdd, bands, trims, v_locks, neighbours)
    steps.end("blocks")
    out.update(delay=delay, kd=kd, pump=pump, c_var=c_var, t_div=t_div, share=share)
    out["res"] = {f: at_reference(f, trims[f], bands, delay, kd, pump, c_var, t_div, cfg, share) for f in frefs}
    if neighbours:
        # the loop on the rule's code's neighbours (design review D1): the same band, lock point and pump, the
        # neighbour's line
        out["res_nb"] = {(f, c): at_reference(f, dict(trims[f], code=c), bands, delay, kd, pump, c_var, t_div, cfg,
                                              share)
                         for f in frefs for c in neighbour_codes(trims[f]["code"])}
    return out
