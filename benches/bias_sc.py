"""bias_sc: the initial state of bias's switched-capacitor reference for ib_cp, and its characterisation.

bias makes ib_cp from a switched capacitor clocked by `ref` (Woolatch architecture, Loop and the `bias` row; design
review K6, Q3): an OTA holds the switched node xs at vrs through the loop device MX, whose gate gs reaches the output
mirror's gate gcp through an 80 kohm / 1 pF filter. A switched capacitor passes no DC current, so ngspice's
operating point (op, the op before a transient, optran's pseudo-transient with the clocks at their t = 0 value,
each point of a .dc sweep) has no valid state for it: xs floats, MX is off and ib_cp is about zero, and from there
the reference takes microseconds to settle. A bench deck instead starts the reference at its settled state.

Functions any bench can call (the deck must include $SIGNOFF_HEADER and $SIGNOFF_NETLIST as signoff provides):
  settle(fref, vdd, delay)  a bias-only transient at this corner and reference (two short runs, 0.2 us each):
                            the settled xs, gs and gcp at the phase of t = 0 of a deck whose ref is a clock of
                            period 1/fref with its first rising edge at `delay` (mod 1/fref), and the figures below.
  hold_lines(state, inst)   deck lines that hold xs, gs and gcp of bias instance `inst` (for the top level
                            "xpll.xbias") at those values through 1 ohm switches that open at 1 ps (or `release`):
                            held through op, the op before tran, optran and every .dc point, free afterwards.
  ref_clock(name, node, fref, vdd, delay)   the 200 MHz-class pulse source the settle run uses, for decks with no
                            reference clock of their own.

What ngspice does with each form, run at tt on bias with cp (pll's instance names): `.ic` on the three nodes is
honoured by a plain `tran` (its op holds them) but ignored by `op`, by `.dc` and by `tran` after `optran` (the
pseudo-transient overwrites it); `.nodeset` is released before the op converges, so op returns ib_cp of about
0.2 nA. The switched holds of hold_lines are honoured by all four, so they are the one form. In op, .dc and .ac
the three nodes stay held: the deck sees the reference's settled average and no dynamics of it (no ripple; in
.ac and .noise the held nodes are AC ground, so ib_cp carries none of the reference's noise). A deck whose first
reference edge comes much later than one period after t = 0 lets xs drift while the clock is absent (about
5 mV a ns), so give `delay` within the first period.

Run as a command bench (`signoff sim signoff/woolatch.toml bias_sc`; cell = bias, pfd_cp_vcdl: the drawn block's
extraction holds the pump with C_lf and C_sw), per corner and at fref 195,
200 and 205 MHz it prints:
  ib_cp_ua_fNNN        ib_cp into the pump at vctrl 0.60 V (op, reference held at its settled state)
  icp_ua_fNNN          the pump's DC Icp, mean of up and down, at vctrl 0.60 V (as blocks.pump_gain), the
                       switches set by the block's detector (pump())
  g_v_fNNN             Icp / (fref C_lf), C_lf the pump's capacitance from a 1 MHz AC run (c_lf_pf)
  ripple_gcp_mv_fNNN   peak-to-peak ripple on the output mirror's gate gcp over the settle run's last 10 cycles
  residual_pct_fNNN    ib_cp's change over the settle run's last 100 ns (how settled the state is)
and at 200 MHz
  settle_ns            from the helper's state, bias with the block in a transient: the end of the last one-period
                       window whose mean ib_cp lies more than 0.5 % from the settled ib_cp (the op value above)
  settle_optran_ns     the same with ngspice's optran before the transient
  ib_cp_ua_dc045, _dc075   ib_cp at vctrl 0.45 and 0.75 V, the ends of one .dc sweep with the held state
  bias_power_uw        the bias cell's supply power in the settle run (ib_cp into 0.45 V)
  g_spread_pct         (largest - smallest) / mean of g over the three references
and the CPU time of its own ngspice runs, cpu_corner_s.
"""
import pathlib
import re
import resource
import sys
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spicerun as sr  # noqa: E402

NODES = ("xs", "gs", "gcp")        # the reference's state: switched node, loop gate, output mirror gate
FREFS = (195e6, 200e6, 205e6)
TEDGE = 30e-12                     # ref edges in the settle run (the cell regenerates them in its own gates)
RUN_A = 200e-9                     # loop from a guess: settles in about 200 ns (its unity gain near 5 MHz)
RUN_B = 200e-9                     # from run A's loop state with gcp at gs's mean: gcp's leakage offset settles
TMAX_SETTLE = "250p"               # time-step ceiling of the settle runs (50 ps moves ib_cp by 0.15 %)
T_DEMO = 30e-9                     # the transient from the helper's state
TMAX_DEMO = "50p"
SETTLE_TOL = 0.005                 # ib_cp within 0.5 %
V_ICP = 0.60
RLOADS = "rl1 ib_vco 0 2.4k\nrl2 ib_div 0 10k\nrl3 ib_buf 0 10k\nrl4 ib_vcdl 0 10k\ncvvar vvar 0 1p\n"


def ref_clock(name, node, fref, vdd, delay=0.0):
    """A square clock of period 1/fref, first rising edge at `delay`, 30 ps edges."""
    t = 1.0 / fref
    return f"{name} {node} 0 pulse(0 {vdd} {delay:.6g} {TEDGE:.3g} {TEDGE:.3g} {t / 2 - TEDGE:.6g} {t:.6g})\n"


def csw_device(net="csw", name="xcsw"):
    """C_sw of the switched-capacitor reference, for a deck with the bias cell and not the drawn block: C_sw is drawn
    in pfd_cp_vcdl beside C_lf (design review D5), so the netlist holds it in the block's extraction (its subckt in
    $SIGNOFF_NETLIST): each cap_cmim with a plate on csw, placed the same on the deck's net (its other plate, vss in
    the extraction, to ground), and the extraction's wiring capacitance on csw (to vss, vdd and vctrl, DC nodes
    here: to ground)."""
    text = sr.cell_texts()
    m = re.search(r"^\s*\.subckt\s+pfd_cp_vcdl\s.*?^\s*\.ends", text, re.M | re.S | re.I)
    if not m:
        raise sr.BenchError("the drawn block pfd_cp_vcdl is not in the netlist: C_sw cannot be read")
    body = m.group(0)
    out = ""
    for k, (a, b, size) in enumerate(re.findall(r"^\s*X\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+([^\n]*)", body,
                                                re.M | re.I)):
        if "csw" in (a.lower(), b.lower()):
            other = b if a.lower() == "csw" else a
            if other.lower() not in ("vss", "0"):
                raise sr.BenchError(f"C_sw's other plate is {other}, not vss: the deck cannot place it")
            out += f"{name}_{k} {net} 0 cap_cmim {size.strip()}\n"
    if not out:
        raise sr.BenchError("C_sw (a cap_cmim on csw in pfd_cp_vcdl) is not in the netlist")
    for k, (a, b, val) in enumerate(re.findall(r"^\s*C\S*\s+(\S+)\s+(\S+)\s+(\S+)", body, re.M | re.I)):
        if "csw" in (a.lower(), b.lower()) and a.lower() != b.lower():
            out += f"c{name}_w{k} {net} 0 {val}\n"
    return out


def hold_lines(state, inst="xbias", tag="sc", release=1e-12):
    """Lines holding inst's xs, gs and gcp at state's values until `release` (1 ohm switches, then 1e15 ohm); a
    value given as a node name of the cell (a string) holds at that node's voltage instead. A deck whose ref is
    absent for a while (the loop bench's held phase) releases just before its regular reference starts, and takes
    its state from settle() with `delay` the phase of that start."""
    rel = (f"pwl(0 1 {release:.12g} 1 {release + 1e-12:.12g} 0)" if release > 1e-12 else "pwl(0 1 1p 0)")
    lines = [f"* bias {inst}: switched-capacitor reference held at its settled state until {release:.3g} s "
             "(benches/bias_sc.py)",
             f"vrel_{tag} rel_{tag} 0 {rel}",
             f".model sw_{tag} sw vt=0.5 vh=0.2 ron=1 roff=1e15"]
    for n in NODES:
        v = state[n]
        src = (f"vh_{tag}_{n} h_{tag}_{n} 0 {v:.6f}" if not isinstance(v, str)
               else f"eh_{tag}_{n} h_{tag}_{n} 0 {inst}.{v} 0 1")     # a node of the cell's own op, as a guess
        lines += [src, f"sh_{tag}_{n} {inst}.{n} h_{tag}_{n} rel_{tag} 0 sw_{tag}"]
    return "\n".join(lines) + "\n"


def ic_terms(state, inst="xbias"):
    """The same state as terms of a deck's .ic line, for a deck whose transient starts from its own operating point
    (plain tran, no optran): the whole loop's decks, whose operating point with the switched holds failed at tt
    (a loop_sign run: 'trouble with node xpll.vpre_mid'; with these terms it converges)."""
    return " ".join(f"v({inst}.{n})={state[n]:.6f}" for n in NODES)


def _cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _tavg(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))


def _settle_run(fref, vdd, delay, state, tstop, name):
    """bias alone, ib_cp into 0.45 V (the pump's pin sits at 0.41-0.47 V), from `state`; the waveforms."""
    deck = (f"* bias_sc: settle run, fref {fref / 1e6:.1f} MHz\n" + sr.preamble()
            + f"vdd vdd 0 {vdd}\nvpd pd 0 0\n" + ref_clock("vref", "ref", fref, vdd, delay)
            + "xbias ref pd ibp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar csw vdd 0 bias\n"
            + csw_device() + "vib ibp 0 0.45\n" + RLOADS + hold_lines(state)
            + ".option method=trap\n.control\nset num_threads=1\nset wr_singlescale\n"
            + f"tran {TMAX_SETTLE} {tstop:.6g} 0 {TMAX_SETTLE}\n"
            + f"wrdata {name}.dat v(xbias.xs) v(xbias.gs) v(xbias.gcp) i(vib) i(vdd) v(xbias.vrs)\n.endc\n.end\n")
    sr.run(deck, name)
    d = sr.load(f"{name}.dat")
    return {"t": d[:, 0], "xs": d[:, 1], "gs": d[:, 2], "gcp": d[:, 3], "ib": d[:, 4], "idd": -d[:, 5],
            "vrs": d[:, 6]}


_STATES = {}
_STATES_LOCK = threading.Lock()


def state_for(fref, vdd, delay):
    """settle() once a process for each (fref, vdd, delay): the decks of one bench share it (a memo of this bench
    process; another bench simulates its own)."""
    key = (round(fref), round(vdd, 6), round(delay % (1.0 / fref), 15))
    with _STATES_LOCK:
        ev = _STATES.get(key)
        if ev is None:
            ev = _STATES[key] = {"done": threading.Event()}
            mine = True
        else:
            mine = False
    if mine:
        try:
            ev["state"] = settle(fref, vdd, delay)
        except BaseException as exc:
            ev["error"] = exc
        ev["done"].set()
    ev["done"].wait()
    if "error" in ev:
        raise ev["error"]
    return ev["state"]


def own_state(vdd, fref=200e6, supply=1.0):
    """The held state for a deck with no reference clock of its own, whose clock is own_clock's."""
    return state_for(fref, vdd * supply, 0.25 / fref)


def own_clock(vdd, fref=200e6, inst="xbias", supply=1.0, hold=False):
    """For a deck with no reference clock of its own: a clock on `ref` (first rising edge a quarter period in, the
    supply scaled by `supply`, as the pushing runs scale it) and, with `hold`, the switched holds of own_state (for
    op, .dc and .ac; a transient deck puts ic_terms(own_state(...)) in its .ic line instead)."""
    delay = 0.25 / fref
    v = vdd * supply
    return ref_clock("vref_sc", "ref", fref, v, delay) + (hold_lines(own_state(vdd, fref, supply), inst) if hold else "")


def settle(fref, vdd, delay=0.0, guess=None, name=None):
    """The reference's settled state at this corner and fref, at the phase of t = 0 of a deck whose ref has its
    first rising edge at `delay`; with ripple, residual drift, vrs and the cell's power."""
    tref = 1.0 / fref
    # one name for each (fref, vdd, delay): a bench settles several at once (the osc bench's pushing runs)
    name = name or f"bias_sc_f{fref / 1e6:.0f}_v{round(vdd * 1e4):05d}_d{round((delay % tref) * 1e12):04d}"
    if guess is None:
        # first guess from the cell's own op: xs at vrs, and MX's gate at vg, the gate of MP1 (MX's unit at
        # 5 uA against MX's 5.6 uA): within 10 mV of the settled gs at tt, ss and ff
        guess = {"xs": "vrs", "gs": "vg", "gcp": "vg"}
    a = _settle_run(fref, vdd, delay, guess, RUN_A, name + "_a")
    t = a["t"]
    k_end = np.floor(t[-1] / tref + 1e-6) * tref
    nxt = {n: float(np.interp(k_end, t, a[n])) for n in ("xs", "gs")}
    nxt["gcp"] = _tavg(t, a["gs"], k_end - 20 * tref, k_end)     # gcp carries no DC current but leakage
    b = _settle_run(fref, vdd, delay, nxt, RUN_B, name + "_b")
    t = b["t"]
    k_end = np.floor(t[-1] / tref + 1e-6) * tref
    state = {n: float(np.interp(k_end, t, b[n])) for n in NODES}
    last = (t >= k_end - 10 * tref) & (t <= k_end)
    ib_end = _tavg(t, b["ib"], k_end - 10 * tref, k_end)
    ib_before = _tavg(t, b["ib"], k_end - 100e-9 - 10 * tref, k_end - 100e-9)
    state.update(
        ripple_gcp_mv=float(np.ptp(b["gcp"][last])) * 1e3,
        ripple_gs_mv=float(np.ptp(b["gs"][last])) * 1e3,
        ripple_xs_mv=float(np.ptp(b["xs"][last])) * 1e3,
        residual_pct=(ib_end - ib_before) / ib_end * 100,
        ib_045_ua=ib_end * 1e6,
        vrs=_tavg(t, b["vrs"], k_end - 10 * tref, k_end),
        xs_mean=_tavg(t, b["xs"], k_end - 10 * tref, k_end),
        power_uw=_tavg(t, b["idd"], k_end - 10 * tref, k_end) * vdd * 1e6,
        fref=fref, delay=delay)
    return state


# The pump's states in pump()'s transient (its operating point, AC and .dc points have hold high: the detector
# cleared, the pump's switches off): hold released at T_HOLD_OFF, a reference edge into the block at T_UP (up set and
# held, no feedback edge), hold again at T_CLEAR for 2 ns, a feedback edge into the block's line at T_DN (dn set a
# line's delay later, no reference edge). Each state's current is the mean over its window: the pump's up current
# settles to 0.02 % in about 20 ns after its switch (hand run of issue 23), and the trapezoidal steps ring on the
# current into the vctrl source from one time point to the next, so a point is not the current.
T_HOLD_OFF, T_UP, T_CLEAR, T_DN = 2e-9, 10e-9, 62e-9, 68e-9
WIN_UP = (40e-9, 60e-9)
WIN_DN = (100e-9, 120e-9)
T_PUMP = 121e-9
T_HELD = 1e-5                      # the reference held this long in pump(): longer than its transient
PRESETS = (("lo", 0.45), ("mid", 0.60), ("hi", 0.75))


def _pump_deck(title, state, fref, vdd, body, hold=None, release=1e-12):
    """The bias cell, its reference clocked at fref and held at `state` until `release`, into the drawn block
    pfd_cp_vcdl (its extraction in $SIGNOFF_NETLIST): ib_cp through the current meter vib, ib_vcdl and csw (C_sw is
    drawn in the block) on the block's pins, the block's presets on sources with vsel = 01 (mid, 0.60 V), the line at
    code 0 with no input edge unless the deck drives fbin. The block's ref and fbin are its own (sources bref and
    bfb): the bias cell's clock does not reach the detector. hold: the hold pin's source (default high: the detector
    cleared, the pump's switches off, the preset switch on into the 0.60 V source)."""
    hold = hold or f"vhold hold 0 {vdd}\n"
    return (f"* bias_sc: {title}\n" + sr.preamble() + f"vdd vdd 0 {vdd}\nvpd pd 0 0\n"
            + ref_clock("vref", "ref", fref, vdd, state["delay"])
            + "xbias ref pd ibb ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar csw vdd 0 bias\n"
            + "vib ibb ib_cp 0\n" + "rl1 ib_vco 0 2.4k\nrl2 ib_div 0 10k\nrl3 ib_buf 0 10k\ncvvar vvar 0 1p\n"
            + "".join(f"vbpre_{k} bpre_{k} 0 {v}\n" for k, v in PRESETS)
            + f"vs1 vsel1 0 0\nvs0 vsel0 0 {vdd}\n" + hold
            + "".join(f"vt{b} t{b} 0 0\n" for b in (3, 2, 1, 0)) + "vring ring 0 0\n"
            + "xblk bref bfb fbd hold near vctrl csw ib_cp ib_vcdl bpre_lo bpre_mid bpre_hi vsel1 vsel0 t3 t2 t1 t0 "
            "ring vdd 0 pfd_cp_vcdl\n"
            + hold_lines(state, release=release) + body)


def pump(state, fref, vdd):
    """ib_cp at 0.60 V (op), C_lf at 1 MHz (as blocks.pump_gain) and ib_cp at 0.45 and 0.75 V (.dc), with the held
    state and the pump's switches off; then the pump's DC Icp at 0.60 V, the mean of up and down, from one transient
    with the state held throughout, the pump's switches set by the block's own detector (a reference edge with no
    feedback edge holds up on; after hold has cleared it, a feedback edge through the line with no reference edge
    holds dn on: T_UP, T_DN), each current the mean over its window less the switches-off current of the op. Before
    issue 23 the pump was cp's schematic alone with up and dn from sources, each current an op."""
    tag = f"f{fref / 1e6:.0f}"
    e = TEDGE
    hold = (f"vhold hold 0 pwl(0 {vdd} {T_HOLD_OFF:.4e} {vdd} {T_HOLD_OFF + e:.4e} 0 {T_CLEAR:.4e} 0 "
            f"{T_CLEAR + e:.4e} {vdd} {T_CLEAR + 2e-9:.4e} {vdd} {T_CLEAR + 2e-9 + e:.4e} 0)\n"
            f"vbref bref 0 pwl(0 0 {T_UP:.4e} 0 {T_UP + e:.4e} {vdd} {T_CLEAR + 1e-9:.4e} {vdd} "
            f"{T_CLEAR + 1e-9 + e:.4e} 0)\n"
            f"vbfb bfb 0 pwl(0 0 {T_DN:.4e} 0 {T_DN + e:.4e} {vdd})\n")
    body = (f"vm vctrl 0 dc {V_ICP} ac 1\n.option method=trap\n.control\nset num_threads=1\n"
            + "op\nlet ibcp_op = i(vib)\nprint ibcp_op\nlet i_off = i(vm)\nprint i_off\n"
            + "ac lin 1 1meg 1meg\nlet c_lf = abs(imag(i(vm)) / (2*pi*1e6))\nprint c_lf\n"
            + "dc vm 0.45 0.75 0.15\nlet ibs = i(vib)\nlet ib_lo = ibs[0]\nlet ib_hi = ibs[2]\n"
            + "print ib_lo\nprint ib_hi\n"
            + f"tran 1p {T_PUMP:.4e} 0 0.5n\n"
            + f"meas tran i_up avg i(vm) from={WIN_UP[0]:.4e} to={WIN_UP[1]:.4e}\n"
            + f"meas tran i_dn avg i(vm) from={WIN_DN[0]:.4e} to={WIN_DN[1]:.4e}\n"
            + f"meas tran up_min min v(xblk.up) from={WIN_UP[0]:.4e} to={WIN_UP[1]:.4e}\n"
            + f"meas tran dn_min min v(xblk.dn) from={WIN_DN[0]:.4e} to={WIN_DN[1]:.4e}\n"
            + ".endc\n.end\n")
    log = sr.run(_pump_deck(f"pump at {V_ICP} V, {tag}", state, fref, vdd, body, hold=hold, release=T_HELD),
                 f"bias_sc_pump_{tag}")
    ib, i_off, i_up, i_dn, c_lf = (sr.meas(log, k) for k in ("ibcp_op", "i_off", "i_up", "i_dn", "c_lf"))
    ib_lo, ib_hi = sr.meas(log, "ib_lo"), sr.meas(log, "ib_hi")
    if min(sr.meas(log, "up_min"), sr.meas(log, "dn_min")) < 0.8 * vdd:
        raise sr.BenchError(f"{tag}: the detector did not hold up, then dn, on over their windows")
    icp = 0.5 * (abs(i_up - i_off) + abs(i_dn - i_off))
    if min(abs(i_up - i_off), abs(i_dn - i_off)) < 50e-6 or ib < 10e-6:
        raise sr.BenchError(f"{tag}: ib_cp {ib * 1e6:.2f} uA, up {abs(i_up - i_off) * 1e6:.1f} uA, "
                            f"down {abs(i_dn - i_off) * 1e6:.1f} uA: the held reference does not bias the pump")
    return {"ib": ib, "icp": icp, "c_lf": c_lf, "g": icp / (fref * c_lf),
            "ib_sweep": (ib_lo, ib, ib_hi)}


def demo(state, fref, vdd, ib_settled, optran=False):
    """bias with the drawn block (its pump's switches off, hold high) from the helper's state, a transient of T_DEMO:
    the settling time of ib_cp to 0.5 %."""
    tag = f"f{fref / 1e6:.0f}" + ("_optran" if optran else "")
    body = (f"vm vctrl 0 dc {V_ICP}\n.option method=trap\n.control\nset num_threads=1\nset wr_singlescale\n"
            + ("optran 0 0 0 10n 1u 0\n" if optran else "")
            + f"tran {TMAX_DEMO} {T_DEMO:.6g} 0 {TMAX_DEMO}\nwrdata bias_sc_demo_{tag}.dat i(vib) v(xbias.gcp)\n"
            + ".endc\n.end\n")
    sr.run(_pump_deck(f"settling from the helper's state, {tag}", state, fref, vdd, body), f"bias_sc_demo_{tag}")
    d = sr.load(f"bias_sc_demo_{tag}.dat")
    t, ib = d[:, 0], d[:, 1]
    tref = 1.0 / fref
    worst_end = tref
    for t0 in np.arange(0.0, T_DEMO - tref + 1e-15, tref / 10):
        if abs(_tavg(t, ib, t0, t0 + tref) / ib_settled - 1) > SETTLE_TOL:
            worst_end = t0 + tref
    if worst_end > T_DEMO - 2 * tref:
        raise sr.BenchError(f"{tag}: ib_cp not within {SETTLE_TOL:.1%} of {ib_settled * 1e6:.3f} uA by "
                            f"{T_DEMO * 1e9:.0f} ns")
    return worst_end


def characterise():
    c = sr.corner()
    vdd = c["vdd"]
    cpu0 = _cpu()
    gs, guess = [], None
    for fref in FREFS:
        tag = f"f{fref / 1e6:.0f}"
        st = settle(fref, vdd, delay=0.25 / fref, guess=guess)
        guess = {n: st[n] for n in NODES}
        p = pump(st, fref, vdd)
        gs.append(p["g"])
        sr.emit(f"ib_cp_ua_{tag}", p["ib"] * 1e6)
        sr.emit(f"icp_ua_{tag}", p["icp"] * 1e6)
        sr.emit(f"g_v_{tag}", p["g"])
        sr.emit(f"ripple_gcp_mv_{tag}", st["ripple_gcp_mv"])
        sr.emit(f"residual_pct_{tag}", st["residual_pct"])
        print(f"# {tag}: xs {st['xs_mean']:.4f} V (mean; {st['ripple_xs_mv']:.1f} mV p-p), vrs {st['vrs']:.4f} V, "
              f"gs {st['gs']:.4f} V ({st['ripple_gs_mv']:.1f} mV p-p), gcp {st['gcp']:.5f} V, "
              f"ib into 0.45 V {st['ib_045_ua']:.3f} uA", flush=True)
        if fref == 200e6:
            sr.emit("c_lf_pf", p["c_lf"] * 1e12)
            sr.emit("bias_power_uw", st["power_uw"])
            sr.emit("ib_cp_ua_dc045", p["ib_sweep"][0] * 1e6)
            sr.emit("ib_cp_ua_dc075", p["ib_sweep"][2] * 1e6)
            sr.emit("settle_ns", demo(st, fref, vdd, p["ib"]) * 1e9)
            sr.emit("settle_optran_ns", demo(st, fref, vdd, p["ib"], optran=True) * 1e9)
    sr.emit("g_spread_pct", (max(gs) - min(gs)) / np.mean(gs) * 100)
    sr.emit("cpu_corner_s", _cpu() - cpu0)


if __name__ == "__main__":
    sr.main(characterise)
