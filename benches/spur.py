"""spur: the reference spur of the loop in lock, from the extracted block's ripple on vctrl and the oscillator's gain
(rows ref_spur and ref_spur_stretch; Woolatch architecture, Benches table, row spur; design review D6).

The lock point, from this bench's own simulations (benches share no results and write no cache):
  trim      the controller's calibration at 200 MHz as the model bench runs it (benches/blocks.py measure, full=False:
            the band search on the osc bench's decks, then the trim by successive approximation on the visited codes'
            rings): the rule's band and code, and the lock voltage where the band's curve (vpre_lo, vpre_mid,
            vpre_hi) holds N fref = 6.4 GHz (model/trim.py lock_voltage, in 0.35-0.85 V; none fails the bench).
  kvco      Kvco at the lock band and voltage: the osc bench's own deck (osc.sweep, as the band search runs it) at
            v_lock -/+ KV_DV, each from its kick, (f+ - f-) / 2 KV_DV (osc.tune's deck until the run at ss). (The
            osc bench's docstring: a vctrl change faster than the varactor filter's 2 us sees a slope about 5 %
            lower than this kicked one; the kicked one is the larger, the harder case.)
  kd        the line's delay gain at the rule's code at the lock voltage: the vcdl bench's sweep decks
            (vcdl.sweep_deck) at v_lock -/+ 50 mV, one line a deck.
  zero      the loop's settled offset: the block's zero-charge offset at the lock voltage with the line at the rule's
            code, the pump bench's block_zero (benches/pump.py) on this bench's surroundings (below), so that the
            offset is the one the supply network and the oscillator's load give.
The surroundings (every block deck of this bench: pump.block_deck with these changes, spur_block_deck):
  - vdd through the stated supply network (spice/supply.spice, supply_net: board decoupling's ESL and ESR, a QFN
    lead, bond wires for vdd and the vss return, 600 pF of on-chip MOS decoupling, half of it behind 2.5 ohm),
    shared as drawn by the detector, the pump and the line inside pfd_cp_vcdl, and by the bias cell, its clock
    buffer, the logic's clock divider and the ring prescaler beside it, as on the chip's vdd (spice/pll.spice).
    The reference's and the feedback's kit drivers keep their own ideal supply (vddr) as in the pump bench: the
    reference comes from off the block, and the feedback divider (cml_div2, c2c, four tspc_div2) is not in this
    deck, so its switching current is not on the network here (a part of the chip's vdd current left out).
  - the oscillator (vco, its coil) on vctrl at the lock band, its ib_vco and vvar from the bias cell, on its own
    ideal supply pin vdd_vco (spice/pll.spice: apart from every switching block; its ripple tolerance is the
    README's). It is not kicked, and a resistor across the tank (TANK_DAMP, the bench's) holds it still: its load
    on vctrl is the varactors at their DC point, the same load the model bench's loop takes (blocks.vctrl_load, AC
    at the DC point). Chosen for cost: the tank running at 6.4 GHz puts steps of about 6 ps on every reference cycle
    (the ripple deck 159 CPU-s against 40 held still, hand runs of issue 23). The varactors' load is about a tenth
    of C_lf, so the difference of their large-signal mean capacitance from the DC point's moves A1 by a part of
    that tenth; the two were not compared in this issue. The deck checks that the tank stays still (TANK_STILL_V).
  - nothing else: the reference through the loop's driver, the feedback edge from a source into the line, vctrl on
    C_lf with no source after the hold's release, as in the pump bench's block decks.
The ripple deck (ripple_run): the block in steady lock: WARM_CYCLES held edges (pump.block_session's held part, the
line's delay o_pre read on the last), then hold released and both edges at 200 MHz with the feedback source at the
settled offset e0 (the reference's edges placed by o_pre, so that the pin offset t(fbd) - t(ref) is e0). The run
stops after CHECK_FIRST steady cycles and then every CHECK_STEP more, up to CHECK_MAX (a count); at each stop
vctrl's fref component A1 is read by a DFT over the last CHECK_WINDOW whole periods (meas/spur.py component, with the
line through the window's ends taken out: vctrl drifts slowly where e0 is off by a picosecond) and compared with the
window before it: the periodic state is where the two agree within PERIODIC_REL (and vdd's fref component alike)
and vctrl's drift a cycle says the pin offset is within DRIFT_PS of where the block settles it (the line's delay
follows vctrl, so the steady cycles walk to the block's own zero-charge offset: the loop's settled offset, which e0
from the zero deck only starts them near); none by CHECK_MAX fails the bench. vdd's component on the die
(vdd_ripple_mv) is read over the same window.
The figures (printed; ref_spur_dbc is the rows'):
  fm_spur_dbc      narrowband FM: beta = Kvco A1 / fref, 20 log10(beta / 2) (meas/spur.py fm_sideband_dbc).
  line_spur_dbc    the line's modulation of the feedback edge: vctrl's ripple moves the line's delay by Kd A1 at
                   fref. The edge reaches the output only through the loop (detector, pump, vctrl, oscillator). Here
                   it is taken as if the loop passed the edge's timing on to the output at a gain of one: the output's
                   edges moved by Kd A1, a phase modulation of N fref by beta = 2 pi N fref Kd A1 (meas/spur.py
                   timing_beta), 20 log10(beta / 2). This is an upper bound, not an estimate: the closed loop's gain
                   at fref (bandwidth 3-6 MHz) is far below one, and the detector samples the edge once a period, so
                   a modulation at fref reaches it as a fixed offset, which the ripple deck already holds (its line
                   runs on the deck's own vctrl).
  ref_spur_dbc     the two sidebands added on power (their relative phase is not known; on amplitude they would add
                   at most 3 dB more where equal).
  and vctrl_ripple_uv (A1, peak), vctrl_ripple_2f_uv, vdd_ripple_mv (peak, on the die), vdd_drop_mv (the die's mean
  vdd below the board's), kvco_mhz_per_v (and kvco_curve_mhz_per_v, the band curve's slope at v_lock, for
  comparison), kd_ns_per_v, band, code, vlock_v, zero_ps, pin_offset_ps (the steady cycles' mean), vctrl_drift_uv
  (vctrl's change a cycle over the window), periodic_cycles (steady cycles run), tank_mv (the largest
  |tankp - tankn| in the window).
Only the 200 MHz reference is run (the bench's reference; the rows name no other).

Bench run of issue 23 at tt (`signoff sim signoff/woolatch.toml spur --corner tt --samples 0`, on the working tree of
that issue's other changes to benches/osc.py, pump.py, blocks.py and vcdl.py as they stood then; other helpers'
benches beside it): band 9, code 13, lock voltage 0.6201 V; Kvco 247.7 MHz/V (the band curve's slope there 250.5);
Kd 2.458 ns/V; zero-charge offset -6.89 ps; periodic after 12 steady cycles (pin offset -6.70 ps over the window);
A1 169.2 uV (53.8 uV at 2 fref); vdd's fref component on the die 0.524 mV, its mean 0.79 mV below the board's;
fm_spur_dbc -79.6, line_spur_dbc -41.6, ref_spur_dbc -41.6 dBc: the line's bound alone sets the row (met at -40,
missed at the stretch's -45, which the bound meets only with A1 below about 113 uV). CPU 14.4 minutes: the trim
10.4 (four band decks 83-98 CPU-s each and the chosen band's vpre_mid deck 50, on the osc bench's deck with the
extracted block; four ring decks 39-60), the lock step 3.9 (Kvco 97.8 by osc.tune, ripple 67.3, zero 37.1, Kd 24.5,
the bias cell's state 8.5). A hand run of the lock step alone at band 9, code 11, 0.6205 V (before the tank's
damping was added) is in the notes of issue 23.
Bench run of issue 23 at ss (the same tree, Kvco by osc.sweep): band 11, code 14, 0.5183 V; Kvco 337.3 MHz/V (curve
335.3); Kd 2.684 ns/V; zero -12.97 ps; periodic after 14 cycles; A1 174.6 uV; vdd's fref component 0.578 mV;
fm_spur_dbc -76.6, line_spur_dbc -40.5, ref_spur_dbc -40.5 dBc; CPU 13.8 minutes (trim 10.1, lock step 3.7: Kvco
84.3, ripple 66.3, zero 36.1, Kd 26.2). ff was not run.
"""
import concurrent.futures
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import trim  # noqa: E402  (before the benches: benches/loop.py is not model/loop.py)
import blocks  # noqa: E402
import osc  # noqa: E402
import pump as pb  # noqa: E402
import spicerun as sr  # noqa: E402
import vcdl  # noqa: E402
from meas import spur  # noqa: E402
from meas import vcdl_meas as vm  # noqa: E402
from meas import wave  # noqa: E402

FREF = pb.FREF_BENCH              # 200 MHz: the pump bench's block decks run at it
TREF = pb.TREF
N = blocks.N
PLACES = 4                        # ngspice processes at once (blocks.set_places)
KV_DV = 0.025                     # Kvco from v_lock -/+ 25 mV: the osc bench's frequency read scatters by about
                                  # 0.05 MHz, 0.4 % of the 12.5 MHz a 50 mV span moves at 250 MHz/V
CHECK_WINDOW = 2                  # whole reference periods a DFT window
CHECK_FIRST = 4                   # steady cycles before the first check: two windows
CHECK_STEP = 2
CHECK_MAX = 18                    # steady cycles at most (a count, not a time): none periodic by then fails
PERIODIC_REL = 0.05               # two windows' A1 (and vdd's component) within 5 % of the later: periodic
# The steady cycles settle by themselves: vctrl on C_lf integrates the net charge and moves the line's delay (Kd), so
# the pin offset walks to the block's own zero-charge point (a first-order loop through the proportional path, about
# 0.75 a cycle). The held part's delay o_pre places the first steady edge about 2 ps off (the line's delay moves with
# its own edges), and A1 moves by about 27 uV a ps of offset (bench run of issue 23 at tt, code 13: A1 of single
# periods 229, 218, 208, 198, 189, 184, 179, 176, 165 uV as the pin offset went -4.5 to -6.9 ps; two windows 4.7 %
# apart while still walking). So the periodic state also asks vctrl's drift a cycle over the window below the
# charge of DRIFT_PS of offset (the zero deck's slope): the offset then within about DRIFT_PS of where it settles.
DRIFT_PS = 0.25
PERIODIC_ABS_UV = 1.0             # or within 1 uV of vctrl (0.1 mV of vdd): a ripple too small to matter
# The tank is held still by a resistor across it (the bench's, not the cell's): not kicked, the tank still started
# from the simulator's asymmetry (696 mV across it in the ripple deck of a hand run of issue 23 at tt, band 9, and
# time steps of about 6 ps, 159 CPU-s for 11 cycles). 20 ohm across the tank (50 mS, above the cross pair's
# negative conductance) keeps its differential mode damped; vctrl's ripple reaches both varactors alike, a common
# mode, which a resistor between the two tank nodes does not load, and the DC point has no current across the tank.
TANK_DAMP = "20"
TANK_STILL_V = 0.02               # the tank's largest |tankp - tankn| in the window: above it the oscillator has
                                  # started and its load is no longer the DC point's
SUPPLY_LEVEL = "supply.spice"


def _bits(band, hi="vddv"):
    return " ".join(hi if (band >> k) & 1 else "0" for k in (3, 2, 1, 0))


def _swap(text, old, new, what):
    if text.count(old) != 1:
        raise sr.BenchError(f"pump.block_deck's text: {what} ({old.strip()!r}) found {text.count(old)} times, not once")
    return text.replace(old, new)


_block_deck = pb.block_deck       # the pump bench's own deck, which spur_block_deck changes


def spur_block_deck(band):
    """pump.block_deck (the extracted block, the cells of $SIGNOFF_NETLIST) with vdd through supply_net, the block's
    own supply pin vddb on the same die rail (through a 0 V source, so that its current stays readable), the
    oscillator at `band` on vctrl (ib_vco and vvar from the bias cell) and the coil, in place of the pump bench's
    ideal vdd and vddb, its 1 pF on vvar and its 2.4 kohm on ib_vco."""
    def deck(title, fb_edges, vc, vdd, code, **kw):
        text = _block_deck(title, fb_edges, vc, vdd, code, **kw)
        text = _swap(text, ".option method=trap\n",
                     f".include {ROOT / 'spice' / SUPPLY_LEVEL}\n.include {ROOT / 'spice' / 'coil.spice'}\n"
                     ".option method=trap\n", "the options line")
        text = _swap(text, f"vdd vdd 0 {vdd}\n",
                     "* vdd on the die through the stated supply network (spice/supply.spice; design review D6)\n"
                     f"vpad vdd_pad 0 {vdd}\nxsup vdd_pad vdd supply_net\n"
                     "* the oscillator's own supply pin, apart from every switching block (spice/pll.spice)\n"
                     f"vddv vddv 0 {vdd}\n", "the ideal vdd")
        if f"vddb vddb 0 {vdd}\n" in text:
            text = _swap(text, f"vddb vddb 0 {vdd}\n", "* the block's pin on the die's rail\nvddb vddb vdd 0\n",
                         "the block's own supply")
        text = _swap(text, "cvvar vvar 0 1p\n",
                     f"* the oscillator on vctrl at band {band}, not kicked: its varactors' load at the DC point\n"
                     f"xvco tankp tankn vctrl {_bits(band)} ib_vco vvar vddv 0 vco\nxcoil tankp tankn 0 coil\n"
                     "* the bench's damping across the tank, so that it stays at its DC point (TANK_DAMP)\n"
                     f"rtank tankp tankn {TANK_DAMP}\n",
                     "the load on vvar")
        text = _swap(text, f"rl_vco ib_vco 0 {pb.RLOAD_VCO}\n", "", "the load on ib_vco")
        return text
    return deck


def lock_point(vdd, steps):
    """The rule's band and code at 200 MHz and the lock voltage on the band's curve (blocks.measure, full=False)."""
    rule = blocks.rule_module()
    m = blocks.measure(vdd, (FREF,), steps, rule, rule.DEFAULT_CFG, tag="spur", full=False)
    tr = m["trims"][FREF]
    if tr["code"] is None:
        raise sr.BenchError(f"the calibration at 200 MHz ends without a code: {tr['details']}")
    curve = m["bands"].curve(tr["band"])
    v_lock = trim.lock_voltage(blocks.PRESETS, curve, N * FREF, blocks.WINDOW)
    if v_lock is None:
        raise sr.BenchError(f"band {tr['band']} ({curve[0] / 1e9:.4f}-{curve[-1] / 1e9:.4f} GHz over 0.45-0.75 V) does "
                            f"not reach {N * FREF / 1e9:.3f} GHz within {blocks.WINDOW} V: no lock point")
    _, kv_curve = trim.quad_at(blocks.PRESETS, curve, v_lock)
    print(f"# 200 MHz: band {tr['band']} ({tr['status']}, searched {tr['asked']}), code {tr['code']} "
          f"(visited {tr['visited']}), lock voltage {v_lock:.4f} V", flush=True)
    return tr["band"], tr["code"], v_lock, kv_curve


def kvco_at(band, v):
    """Kvco at band and v from two osc runs at v -/+ KV_DV (osc.sweep: the band search's own deck, with its
    operating-point guess and its solver retries), Hz/V. osc.tune's deck, which has neither, failed its operating
    point at ss ('trouble with xbias.xq1', bench run of issue 23)."""
    runs = osc.sweep(band, (round(v - KV_DV, 4), round(v + KV_DV, 4)), tag=f"spur_kvco_b{band:02d}")
    return (runs[1]["f"] - runs[0]["f"]) / (runs[1]["v_set"] - runs[0]["v_set"])


def kd_at(vdd, code, v):
    """The line's delay gain at code and v from the vcdl bench's sweep decks at v -/+ vcdl.DV, s/V."""
    v = round(v, 4)
    d = {}
    for vc in (round(v - vcdl.DV, 4), round(v + vcdl.DV, 4)):
        d.update(vcdl.sweep_deck(vdd, code, [(v, vc)], f"spur_kd_c{code:02d}_v{int(round(vc * 1e4)):04d}"))
    return vm.kd(d[(v, round(v - vcdl.DV, 4))], d[(v, round(v + vcdl.DV, 4))], vcdl.DV)


def window_figures(w, t_w, k_end, vdd):
    """vctrl's and vdd's fref components over the CHECK_WINDOW periods ending at steady cycle k_end (t_w(k): the
    start of steady cycle k)."""
    a, per = t_w(k_end - CHECK_WINDOW), CHECK_WINDOW
    return (spur.amplitude(w["t"], w["vctrl"], FREF, a, per), spur.amplitude(w["t"], w["vdd"], FREF, a, per))


def ripple_session(title, e0, slope, vc, vdd, code, opt, op_line, tmax):
    """The ripple deck as one Session: held until fbd's WARM_CYCLES-th edge (o_pre read there, as pump.block_session),
    then the steady cycles from t_src with the feedback source at e0, stopped after CHECK_FIRST, then every
    CHECK_STEP cycles, until vctrl's and vdd's fref components of the last window agree with the window before's
    (PERIODIC_REL) and vctrl's drift a cycle is below DRIFT_PS times the zero's slope (V a cycle a second of offset),
    or CHECK_MAX cycles have run. Returns (waveforms, t_w, steady cycles run, o_pre)."""
    h = vdd / 2
    warm = pb.WARM_CYCLES
    fb_edges = ([pb.T0B + k * TREF for k in range(warm)]
                + [pb.T0B + k * TREF + e0 for k in range(warm, warm + CHECK_MAX + 1)])
    t_bound = pb.T0B + (warm + CHECK_MAX + 1) * TREF + pb.O_PRE_MAX
    deck = pb.block_deck(title, fb_edges, vc, vdd, code)
    run = sr.Session(deck.replace(".option method=trap\n", f".option method=trap{opt}\n", 1), title)
    probes = "v(ref) v(fbd) v(vctrl) v(vdd) v(tankp) v(tankn)"
    try:
        v = run.part(([op_line] if op_line else []) + [
            f"stop when v(cntd) > {warm - 0.5}",
            f"tran 1p {t_bound:.6e} 0 {tmax}",
            f"meas tran tr_w when v(ref)={h} rise={warm}",
            f"meas tran tf_w when v(fbd)={h} rise={warm}",
            "let o_pre = tf_w - tr_w",
            "let tnow = time[length(time) - 1]"], ("o_pre", "tnow"))
        o_pre = v["o_pre"]
        if not 0 < o_pre < pb.O_PRE_MAX:
            raise sr.BenchError(f"{title}: the line's delay {o_pre * 1e9:.3f} ns lies outside 0-"
                                f"{pb.O_PRE_MAX * 1e9:.0f} ns")
        t_src = pb.T0B + warm * TREF + o_pre
        t_rel = t_src - 1.5e-9
        if v["tnow"] > t_rel - 0.5e-9:
            raise sr.BenchError(f"{title}: held stop at {v['tnow'] * 1e9:.3f} ns, too late for the release at "
                                f"{t_rel * 1e9:.3f} ns")

        def t_w(k):
            # steady cycle k: from 1 ns before its reference edge (the pump bench's cycle_start)
            return t_src + k * TREF - 1e-9

        first = [f"alter @vrchg[pulse] = [ 0 {vdd} {t_src:.6e} {pb.TEDGE:.3e} {pb.TEDGE:.3e} "
                 f"{TREF / 2 - pb.TEDGE:.6e} {TREF:.6e} ]",
                 f"alter @vhold[pulse] = [ {vdd} 0 {t_rel:.6e} {pb.TEDGE:.3e} {pb.TEDGE:.3e} 1 2 ]"]
        k, history = CHECK_FIRST, []
        while True:
            run.part(["delete all"] + first + [f"stop when time > {t_w(k) + 10e-12:.6e}", "resume",
                                               f"wrdata {title}.txt {probes}"])
            first = []
            a = sr.load(f"{title}.txt")
            if a.shape[1] != 12:
                raise sr.BenchError(f"{title}.txt holds {a.shape[1]} columns, not 12")
            w = {"t": a[:, 0], "ref": a[:, 1], "fbd": a[:, 3], "vctrl": a[:, 5], "vdd": a[:, 7],
                 "tank": a[:, 9] - a[:, 11]}
            if w["t"][-1] < t_w(k):
                raise sr.BenchError(f"{title}: the run ended at {w['t'][-1] * 1e9:.3f} ns, before "
                                    f"{t_w(k) * 1e9:.3f} ns")
            now, before = window_figures(w, t_w, k, vdd), window_figures(w, t_w, k - CHECK_WINDOW, vdd)
            drift = (float(np.interp(t_w(k), w["t"], w["vctrl"]))
                     - float(np.interp(t_w(k - CHECK_WINDOW), w["t"], w["vctrl"]))) / CHECK_WINDOW
            history.append((k, now, before))
            print(f"# {title}: cycles {k - 2 * CHECK_WINDOW}-{k}: vctrl's fref component {before[0] * 1e6:.2f} then "
                  f"{now[0] * 1e6:.2f} uV, vdd's {before[1] * 1e3:.3f} then {now[1] * 1e3:.3f} mV; vctrl's drift "
                  f"{drift * 1e6:.1f} uV a cycle (limit {abs(slope) * DRIFT_PS * 1e-12 * 1e6:.1f})", flush=True)
            same = (abs(now[0] - before[0]) <= max(PERIODIC_REL * now[0], PERIODIC_ABS_UV * 1e-6)
                    and abs(now[1] - before[1]) <= max(PERIODIC_REL * now[1], PERIODIC_ABS_UV * 1e-4)
                    and abs(drift) <= abs(slope) * DRIFT_PS * 1e-12)
            if same:
                break
            if k + CHECK_STEP > CHECK_MAX:
                raise sr.BenchError(f"{title}: no periodic state within {CHECK_MAX} steady cycles: "
                                    + "; ".join(f"{kk}: {n[0] * 1e6:.2f} uV / {n[1] * 1e3:.3f} mV against "
                                                f"{b[0] * 1e6:.2f} / {b[1] * 1e3:.3f}" for kk, n, b in history))
            k += CHECK_STEP
    except BaseException:
        run.abort()
        raise
    run.close()
    return w, t_w, k, o_pre


def ripple_run(title, e0, slope, vc, vdd, code):
    """ripple_session at the pump bench's first step ceiling and operating-point entry; the next entry where the
    operating point failed, the next ceiling where the transient stopped on a step too small (pump.block_run's
    lists and order)."""
    k_t, k_o = 0, 0
    while True:
        opt, op_line = pb.OP_RETRIES[k_o]
        try:
            return ripple_session(title, e0, slope, vc, vdd, code, opt, op_line, pb.TMAX_BLOCK[k_t])
        except sr.BenchError as exc:
            text = str(exc).lower()
            if any(s in text for s in ("operating point", "initial timepoint", "transient op failed")):
                if k_o + 1 == len(pb.OP_RETRIES):
                    raise
                k_o += 1
                print(f"# {title}: the operating point did not converge; run again with{pb.OP_RETRIES[k_o][0]} "
                      f"{pb.OP_RETRIES[k_o][1]}", flush=True)
            elif "timestep too small" in text and k_t + 1 < len(pb.TMAX_BLOCK):
                k_t += 1
                print(f"# {title}: step too small; run again at a {pb.TMAX_BLOCK[k_t]} ceiling", flush=True)
            else:
                raise


def body():
    c = sr.corner()
    vdd = c["vdd"]
    blocks.set_places(PLACES)
    steps = blocks.Steps()
    band, code, v_lock, kv_curve = lock_point(vdd, steps)
    vr = round(v_lock, 4)
    steps.start("lock", "Kvco and Kd at the lock point, the block's zero there, then the ripple deck")
    # every block deck of this bench in the spur surroundings (the zero's too)
    pb.block_deck = spur_block_deck(band)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jk = pool.submit(kvco_at, band, vr)
        jd = pool.submit(kd_at, vdd, code, vr)
        try:
            e0, slope, *_ = pb.block_zero(f"spur_zero_c{code:02d}", vr, vdd, code)
        except ValueError as exc:
            raise sr.BenchError(f"the block's zero at {vr} V: {exc}") from exc
        print(f"# zero-charge offset at {vr:.4f} V, code {code}: {e0 * 1e12:.2f} ps "
              f"({slope * 1e3 * 1e-12:.4f} mV a cycle a ps)", flush=True)
        w, t_w, k, o_pre = ripple_run(f"spur_ripple_c{code:02d}", e0, slope, vr, vdd, code)
        kvco = jk.result()
        kd = abs(jd.result())
    steps.end("lock")

    a0, per = t_w(k - CHECK_WINDOW), CHECK_WINDOW
    a1 = spur.amplitude(w["t"], w["vctrl"], FREF, a0, per)
    a2 = spur.amplitude(w["t"], w["vctrl"], 2 * FREF, a0, per)
    vdd_r = spur.amplitude(w["t"], w["vdd"], FREF, a0, per)
    sel = (w["t"] >= a0) & (w["t"] <= t_w(k))
    tank = float(np.max(np.abs(w["tank"][sel])))
    if tank > TANK_STILL_V:
        raise sr.BenchError(f"the tank swings {tank * 1e3:.1f} mV in the ripple window: the oscillator started, and "
                            "its load on vctrl is not the DC point's this bench states")
    drift = (float(np.interp(t_w(k), w["t"], w["vctrl"])) - float(np.interp(a0, w["t"], w["vctrl"]))) / per
    vdd_mean = float(np.trapezoid(w["vdd"][sel], w["t"][sel]) / (w["t"][sel][-1] - w["t"][sel][0]))
    offs = []
    for j in range(k - per, k):
        _, tr = wave.first_pulse(w["t"], w["ref"], vdd / 2, t_w(j), t_w(j + 1))
        _, tf = wave.first_pulse(w["t"], w["fbd"], vdd / 2, t_w(j), t_w(j + 1))
        offs.append(tf - tr)
    fm_dbc = spur.fm_sideband_dbc(kvco, a1, FREF)
    line_dbc = spur.sideband_dbc(spur.timing_beta(kd * a1, N * FREF))

    sr.emit("band", band)
    sr.emit("code", code)
    sr.emit("vlock_v", v_lock)
    sr.emit("kvco_mhz_per_v", kvco / 1e6)
    sr.emit("kvco_curve_mhz_per_v", kv_curve / 1e6)
    sr.emit("kd_ns_per_v", kd * 1e9)
    sr.emit("zero_ps", e0 * 1e12)
    sr.emit("line_delay_ns", o_pre * 1e9)
    sr.emit("pin_offset_ps", float(np.mean(offs)) * 1e12)
    sr.emit("periodic_cycles", k)
    sr.emit("vctrl_ripple_uv", a1 * 1e6)
    sr.emit("vctrl_ripple_2f_uv", a2 * 1e6)
    sr.emit("vctrl_drift_uv", drift * 1e6)
    sr.emit("vdd_ripple_mv", vdd_r * 1e3)
    sr.emit("vdd_drop_mv", (vdd - vdd_mean) * 1e3)
    sr.emit("tank_mv", tank * 1e3)
    sr.emit("fm_spur_dbc", fm_dbc)
    sr.emit("line_spur_dbc", line_dbc)
    sr.emit("ref_spur_dbc", spur.power_sum_dbc(fm_dbc, line_dbc))


def guarded():
    """A measurement that cannot decide (ValueError from meas) fails the bench like a failed simulation."""
    try:
        body()
    except ValueError as exc:
        raise sr.BenchError(f"measurement undecided: {exc}") from exc


if __name__ == "__main__":
    sr.main(guarded)
