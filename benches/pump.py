"""pump bench: static phase error of the detector and charge pump, the pump's current matching, the detector's
pulses and lock window, and the hold (L1).

Every deck simulates the drawn block pfd_cp_vcdl (detector, pump with C_lf and C_sw, delay line) as signoff hands it
over in $SIGNOFF_NETLIST: its C-only extraction (since issue 23 in signoff/woolatch.toml too, where the leaves pfd,
cp and vcdl are no longer in the netlist), with the bias cell (pd = 0) beside it from its schematic. In `pump.py
drawn` (signoff/pfd_cp_vcdl.toml) the netlist is the extraction alone, and the bias cell and tspc_div2 come from
build/netlist (EXTRA_CELLS). The detector's inputs are the block's: ref through the loop's driver (a source, 50 ohm
into sg13g2_buf_2), and the feedback edge into fbin, through the line to fbd (fbd = fbin delayed by the line's delay,
the line at the rule's code, CODE_AT). The offset is measured at the block's pins, offset = t(fbd) - t(ref) at vdd/2:
positive means ref leads (up is longer). Where a deck before issue 23 drove the pump's up and dn from sources, the
block's detector is driven into that state: a reference edge with no feedback edge holds up on; a feedback edge
through the line with no reference edge holds dn on (dc_pump). Where it drove the detector's fbd from a source, the
deck drives fbin and places the reference by the line's delay read on held edges (block_session, simulate).

Decks, one ngspice run each (the block decks are Sessions, benches/spicerun.py: stopped, read, resumed):
  dc        the block, the pump's switches set by the detector: vctrl on a source in steps of 50 mV over 0.35-0.85 V
            with the switches off, up held on, dn held on; Iup and Idn from the current into the vctrl source (each
            the mean over a step's last 20 ns, less the idle current), the mismatch (Iup - Idn)/mean over 0.45-0.75
            V and 0.35-0.85 V at the corner's own vdd; C_lf from a 1 MHz AC run before the transient (dc_pump).
  hold      hold = 1, vsel1 vsel0 = 0 1 (vpre_mid from the bias cell), no source on vctrl: ref at 200 MHz, the
            feedback into fbin first 1 ns late and 10 % lower in frequency, for 20 reference cycles; the largest
            departure of vctrl from the preset (vpre_mid at the operating point, before the clocks start) (L1).
  window    vctrl on a source at 0.60 V (simulate): near read at the end of each cycle while the pin offset steps 30
            to 130 ps by 10 ps on each side: the bracket of each window edge, on the measured pin offsets.
  edges     2 ps steps inside each bracket; Tw is the smaller of the two edges.
  blkNNN    the block at vctrl 0.45, 0.60, 0.75 V (block_zero), one run in two parts: three held edges from equal
            sources, the line's delay read on the third; then the charge cycles at pin offsets 0, -40, +40, 0 ps
            placed by it, each cycle's net charge read as vctrl's change over it; the zero of the line through the
            four cycles; up and dn pulses in the first charge cycle. blk060_r200: the same at 0.60 V with 200 ohm
            into the reference's driver.
  twice_pm1 vctrl on a source at 0.60 V (simulate): near at +2 Tw and -2 Tw, two cycles each, the second read; then
            a cycle at 0, dn at -1 ns and up at +1 ns (skew); the block's supply power in the cycle at 0.
Before issue 23 the dc, window, edges, twice, hold and +/-1 ns decks held the schematic pfd and cp alone (the
detector on its own supply, fbd from a source, up and dn from sources in the dc deck, which swept vctrl at 10 mV
steps over 0.30-0.90 V), and they printed pfd_power_uw, the detector's own power: the block has one supply, so the
bench prints block_power_uw, the whole block's (detector, pump, line) in a zero-offset cycle, in its place.
Under a mismatch sample ($SIGNOFF_SEED set) only the three block decks' pairs run: the samples judge spe_ps alone.
The window decks need no charge, only the flip-flops' decisions: time steps under tolerance control
(reltol 1e-4). The charge decks keep a 20 ps ceiling (15 and 10 ps where ngspice stops on a step too small).
The static phase error is the offset where the block's net charge per cycle crosses zero (meas.wave.zero_fit, a
least-squares line). spe_ps is the largest magnitude of the three. min_pulse_ps is the longest of up and dn in the
first charge cycle (asked offset 0) over the three block decks.
updn_skew_ps is the up current's start less the down current's, each measured alone (at +1 ns and -1 ns, from
the clock edge at the pin to half of Icp into vctrl): the detector's drivers are skewed on purpose (each pair of
steering switches makes before it breaks), so up's and dn's own edges at vdd/2 are not where the currents start.

Runs of issue 22's sign-off work (signoff sim signoff/woolatch.toml pump --corner C; the bench's CPU):
  before  (each block pair a delay deck and a charge deck, rshunt = 1e12 alone first, the dc deck in samples):
      4.68 CPU-min at tt (4 of 8 block decks failed their first operating point); spe_ps_at_045/060/075 -4.09 /
      -5.74 / -6.92 ps.
  interim (optran first, the preset sources, a 50 ps delay deck, no dc deck in samples): 3.64 at tt (-4.89 /
      -5.75 / -7.22 ps), mismatch samples 1 and 2 at 1.64 / 1.75 CPU-min (7.46 / 3.30 ps).
  after   (one Session a block pair): 3.47 at tt (-4.77 / -5.19 / -6.75 ps, min_pulse_ps 177.2, driver_shift_ps
      0.13), 3.46 at ss (spe_ps 12.6, min_pulse_ps 234.9), 3.71 at ff (spe_ps 6.75); samples 1 and 2 at 1.48 /
      1.45 CPU-min (7.88 / 4.66 ps). The CPU figures of runs beside others on the machine vary by about 20 %.
Runs of issue 23 (the extracted block in every deck, fingers merged, KLU; signoff sim signoff/woolatch.toml pump):
  at tt: 6.89 CPU-min (dc 36.5, hold 42.5, window 109.8, edges 47.9, blk045/060/075 30.6 / 31.7 / 31.0,
      blk060_r200 28.6, twice_pm1 46.7 CPU-s); mismatch_pct_narrow / wide 0.155 / 0.490 %, icp_ua 394.4, c_lf_pf
      4.585, hold_drift_mv 0.246, tw_ps 64.9, spe_ps_at_045/060/075 -4.60 / -6.47 / -6.98 ps, min_pulse_ps 142.8,
      driver_shift_ps 0.025, updn_skew_ps 9.9, block_power_uw 4258. Mismatch sample 1 at tt (the bench with
      $SIGNOFF_SEED = 1 and the kit's mismatch sections): 1.62 CPU-min, spe_ps 13.58 ps. Not run: ss, ff, the other
      samples.
"""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import bias_sc  # noqa: E402
import spicerun as sr  # noqa: E402
import vcdl  # noqa: E402
from meas import wave  # noqa: E402

TREF = 5e-9                      # 200 MHz reference
FREF_BENCH = 1 / TREF
TEDGE = 50e-12                   # source edge, 0 to vdd, before the driver
T0 = 2e-9                        # first reference edge
D_SPE = 20e-12                   # charge offsets: inside the overlap of both pulses, Q is linear there
VCTRL = (0.45, 0.60, 0.75)
COARSE = np.arange(30e-12, 131e-12, 10e-12)    # window ramp, each side
FINE_STEP = 2e-12
TMAX_CHARGE = "20p"              # charge cycles: 250 steps a period at least, dense on the edges
WINDOW_STEPS = ("100p", "reltol=1e-4")
RLOAD_UNUSED = "12k"             # unused 50 uA bias outputs into 12 kohm: their pins sit near 0.6 V as in the chip
RLOAD_VCO = "2.4k"               # ib_vco carries 200 uA: 2.4 kohm puts it near 0.5 V, as the vco's tail diode does
NARROW, WIDE = (0.45, 0.75), (0.35, 0.85)
# The block's charge decks (design review D2): the reference through the loop's driver (a 30 ps source, R_REF into
# sg13g2_buf_2 on its own supply: benches/loop.py's ref_driver), the feedback edge through the delay line at the
# rule's code, vctrl on the pump's own C_lf with no source, the bias cell's clock, the logic's clock divider and the
# ring prescaler each behind its kit buffer beside the block, as at the top level (spice/pll.spice).
R_REF = "50"                     # the loop's driver; the D2 test moves it to R_REF_HI
R_REF_HI = "200"
R_FB = "50"                      # the divider's last stage drives the line: here a source and a kit buffer
# the rule's code at 200 MHz, the code the line runs in the block's charge decks (the model and loop benches use their
# own trim's code): 11 / 13 / 9 at tt / ss / ff from hand runs of the model bench in issue 22 with the repaired
# detector and G_Q8 = 134 (12 / 13 / 10 in CI of 1ed5d97 with G_Q8 = 115). A constant input, not a figure: a change
# of the rule's code moves it by hand
CODE_AT = {"tt": 11, "ss": 13, "ff": 9}
T0B = T0                         # the block decks' first edges, reference and feedback alike (until issue 22's
                                 # sign-off work 6 ns later, when the feedback source led by the line's delay); within
                                 # the first period, as the bias cell's held state asks (benches/bias_sc.py)
O_PRE_MAX = 2 * TREF             # the line's delay a block deck accepts (about 1.5-5 ns at the corners)
# step ceilings of the block decks: 20 ps as the source-driven charge decks; 15 ps, then 10 ps, where ngspice stops on
# a step too small (the 3-edge delay deck at tt, 0.45 V, did at 20 ps, at its last time point, on a line stage node)
TMAX_BLOCK = ("20p", "15p", "10p")
WARM_CYCLES = 3                  # the charge deck's cycles with hold = 1 before its charge cycles
BLOCK_OFFSETS = (0.0, -40e-12, 40e-12, 0.0)   # asked pin offsets of the charge cycles: a zero up to 40 ps from
                                               # the asked 0 (the row's limit) inside their span
# The operating point of a block deck: (option, control line) in turn. The plain Newton start failed at the bias
# cell's pnp (xbias.xq1) on the extracted block at tt (0.45 V delay deck), and so did noopiter and gmin stepping in
# 200 steps (about 2 CPU-minutes each), and, after the detector's and pump's estimates changed, on the schematic
# block too, with ngspice's pseudo-transient (optran 10n 2u 0.5u) as well; each deck converged as it was with the
# other's cells (hand runs of issue 22): a matter of luck in the Newton start. rshunt = 1e12 (1 Tohm from every node
# to ground, about 1 pA a node: 5 uV on C_lf over a deck) converged the failing tt deck in 12 s. A model bench's
# block deck at ff failed that too, and with optran 10n 2u 0.5u or 20n 2u 0.5u, and converged with optran 5n 2u 1u,
# with 5n 3u 1.5u, and plain with rshunt = 1e10 (hand runs). rshunt = 1e12 alone then failed 6 of the 12 block decks
# of a pump and a model bench at tt (hand runs of issue 22, each failure 9-12 CPU-s lost) and optran 5n 2u 1u
# converged each of them, so that one comes first. optran ignores the .ic on vctrl; the preset source (PRESET_SRC)
# holds vctrl at vc through the op and the held cycles whichever entry runs. The list, in turn (option, control
# line); at 1e10 (the last entry) vctrl leaks about 60 pA: 0.3 fC a cycle, about 0.4 ps of the zero; the log names
# the entry.
OP_RETRIES = ((" rshunt=1e12", "optran 0 0 0 5n 2u 1u"), (" rshunt=1e12", ""),
              (" rshunt=1e12", "optran 0 0 0 5n 3u 1.5u"), (" rshunt=1e12", "optran 0 0 0 10n 2u 0.5u"),
              (" rshunt=1e10", ""))
# The block's preset pins in the block decks: a source each, the selected preset's at vc, the others at their own
# values. With the bias cell's ladder on them vctrl relaxed from vc towards the preset during the held cycles: from
# 0.563 V to 0.575 V by the release (22.5 ns; a model bench's charge deck at tt, hand run of issue 22), so a zero at
# the lock voltage was read nearer the preset. The bias cell's own preset outputs stay on their nets.
PRESET_SRC = {"lo": 0.45, "mid": 0.60, "hi": 0.75}
HOLD_CYCLES = 20
HOLD_FB_PERIOD = 1.1 * TREF      # feedback 10 % lower in frequency
HOLD_FB_DELAY = 1e-9             # its first edge 1 ns after the reference's
TMAX_HOLD = "50p"


def pwl(name, node, edges, vdd, neg="0"):
    """A PWL source from node to neg: one rising edge at each time in edges, high for half a reference period."""
    pts = ["0 0"]
    for t in edges:
        pts += [f"{t:.6e} 0", f"{t + TEDGE:.6e} {vdd}", f"{t + TREF / 2:.6e} {vdd}",
                f"{t + TREF / 2 + TEDGE:.6e} 0"]
    return f"{name} {node} {neg} pwl({' '.join(pts)})\n"


def bias_beside(vdd, ref="ref", release=1e-12, presets=True):
    """The bias cell beside the block, as at the top level: its switched-capacitor reference clocked by `ref` through
    a kit buffer ("0": no clock, the held state alone sets ib_cp), held at its settled state at the bench's 200 MHz
    with the deck's first reference edge at T0 until `release` (benches/bias_sc.py); its ib_cp, ib_vcdl and csw on
    the block's pins, its presets on the block's preset pins (presets) or left on their own nets."""
    clk = f"xbsc ref_sc {ref} vdd 0 sg13g2_buf_1\n" if ref != "0" else ""
    pre = "vpre_lo vpre_mid vpre_hi" if presets else "bv_lo bv_mid bv_hi"
    return (clk + f"xbias {'ref_sc' if ref != '0' else '0'} 0 ib_cp ib_vco ib_div ib_buf ib_vcdl {pre} vvar csw vdd 0 "
            "bias\n" + bias_sc.hold_lines(bias_sc.state_for(1 / TREF, vdd, T0), release=release)
            + f"cvvar vvar 0 1p\nrl_vco ib_vco 0 {RLOAD_VCO}\n"
            + "".join(f"rl_{p} ib_{p} 0 {RLOAD_UNUSED}\n" for p in ("div", "buf")))


def code_bits(code, vdd):
    """Sources on the line's trim pins t3..t0 for `code`, ring open."""
    return "".join(f"vt{b} t{b} 0 {vdd if (code >> b) & 1 else 0}\n" for b in (3, 2, 1, 0)) + "vring ring 0 0\n"


OP_FAILED = ("operating point", "transient op failed", "initial timepoint")


def run_op_retries(deck, tag, retries=OP_RETRIES, failed=OP_FAILED):
    """sr.run of a deck whose `{option}` and `{op}` marks take the entries of `retries` (OP_RETRIES) in turn, the next
    where the run failed with one of the words `failed` (its operating point); the log of the run that converged."""
    for k, (opt, op_line) in enumerate(retries):
        try:
            return sr.run(deck.replace("{option}", f".option{opt}\n").replace("{op}", op_line + "\n" if op_line else ""),
                          tag)
        except sr.BenchError as exc:
            text = str(exc).lower()
            if k + 1 == len(retries) or not any(w in text for w in failed):
                raise
            print(f"# {tag}: the operating point did not converge; run again with{retries[k + 1][0]} "
                  f"{retries[k + 1][1]}", flush=True)


def simulate(title, offsets, vctrl, vdd, tmax=TMAX_CHARGE, opts="", code=None, extra=()):
    """The block with vctrl on a source at vctrl (an instrument: its current is the pump's), cycles at the asked pin
    offsets t(fbd) - t(ref) (block_run with vsrc: WARM_CYCLES held edges, the line's delay read, the reference placed
    by it). The waveforms of block_session plus near, upb, dnb, ictrl (the current into the vctrl source: up
    positive) and iddp (the block's own supply current), and t0 such that cycle_start(k, w["t0"]) is the cycle of
    offsets[k]. `extra`: further (key, expression) probes."""
    code = CODE_AT[sr.corner()["name"]] if code is None else code
    fb_edges = [T0B + k * TREF for k in range(WARM_CYCLES)] + [T0B + (WARM_CYCLES + k) * TREF + o
                                                               for k, o in enumerate(offsets)]
    probes = (("near", "v(near)"), ("upb", "v(xblk.upb)"), ("dnb", "v(xblk.dnb)"), ("ictrl", "i(vctrl)"),
              ("iddp", "i(vddb)")) + tuple(extra)
    tmaxes = (tmax,) + tuple(t for t in TMAX_BLOCK if sr_seconds(t) < sr_seconds(tmax))
    _, w, t0 = block_run(title, fb_edges, vctrl, vdd, code, vsrc=True, probes=probes, tmaxes=tmaxes, opts=opts)
    w["t0"] = t0 + WARM_CYCLES * TREF
    return w


def sr_seconds(text):
    """A SPICE time such as '20p' in seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def window_run(title, offsets, vdd):
    """near (1 or 0) at the end of each cycle and each cycle's offset at the block's pins (vctrl at 0.60 V on a
    source)."""
    tmax, opts = WINDOW_STEPS
    w = simulate(title, offsets, 0.60, vdd, tmax, " " + opts)
    return ([near_after(w, k, vdd) for k in range(len(offsets))],
            np.array([pin_offset(w, k, vdd) for k in range(len(offsets))]))


def cycle_start(k, t0=T0):
    return t0 + k * TREF - 1e-9        # one whole period from 1 ns before the reference edge


def _t0(w, t0):
    """The base time of a record's cycles: t0 if given, else the record's own (simulate's w["t0"]), else T0."""
    return t0 if t0 is not None else w.get("t0", T0)


def charge(w, k, t0=None):
    t0 = _t0(w, t0)
    return wave.integrate(w["t"], w["ictrl"], cycle_start(k, t0), cycle_start(k, t0) + TREF)


def pin_offset(w, k, vdd, t0=None):
    """t(fbd) - t(ref) at the block's pins in cycle k."""
    t0 = _t0(w, t0)
    lo, hi = cycle_start(k, t0), cycle_start(k, t0) + TREF
    _, tr = wave.first_pulse(w["t"], w["ref"], vdd / 2, lo, hi)
    _, tf = wave.first_pulse(w["t"], w["fbd"], vdd / 2, lo, hi)
    return tf - tr


def near_after(w, k, vdd, t0=None):
    """near as 1 or 0 at the end of cycle k (sampled at both edges + Tw, long settled by then)."""
    v = float(np.interp(cycle_start(k, _t0(w, t0)) + TREF - 0.2e-9, w["t"], w["near"]))
    if 0.2 * vdd < v < 0.8 * vdd:
        raise sr.BenchError(f"near undecided ({v:.3f} V) in cycle {k}")
    return 1 if v > vdd / 2 else 0


def pulse(w, name, k, vdd, t0=None):
    """Width and rising edge (from the reference edge at the pin) of the first high pulse of `name` in cycle k."""
    t0 = _t0(w, t0)
    lo, hi = cycle_start(k, t0), cycle_start(k, t0) + TREF
    width, rise = wave.first_pulse(w["t"], w[name], vdd / 2, lo, hi)
    _, tr = wave.first_pulse(w["t"], w["ref"], vdd / 2, lo, hi)
    return width, rise - tr


def current_start(w, k, sign, icp, vdd, t0=None):
    """When the pump's current into vctrl first reaches half of Icp (sign +1: up, -1: down) in cycle k, from the
    rising edge at the block's pin of the clock that starts it (ref for up, fbd for down)."""
    t0 = _t0(w, t0)
    lo, hi = cycle_start(k, t0), cycle_start(k, t0) + TREF
    _, t_clk = wave.first_pulse(w["t"], w["ref" if sign > 0 else "fbd"], vdd / 2, lo, hi)
    s = (w["t"] >= t_clk) & (w["t"] <= hi)
    tc = wave.crossings(w["t"][s], sign * w["ictrl"][s], 0.5 * icp, True)
    if tc.size == 0:
        raise sr.BenchError(f"the {'up' if sign > 0 else 'down'} current never reaches Icp/2 in cycle {k}")
    return tc[0] - t_clk


# The dc deck's transient (dc_pump): in each state vctrl steps over DC_POINTS, T_STEP at each, the current averaged
# over the step's last T_AVG. The pump's up current follows a step of vctrl through the loop that sets its gate (vbp)
# with a time constant of about 6 ns: at tt, 0.60 V, the mean over 20-40 ns after a 50 mV step lay 2.9 uA above the
# operating point's (the switches held by 1 ohm switches, hand run of issue 23), over 40-60 ns 0.09 uA; a 200 ns ramp
# over 0.30-0.90 V read up 4 % high. The trapezoidal steps ring on the current into the vctrl source (about +/-25 uA
# from one time point to the next, no decay), so a single point is not the current: the mean over a window is (it
# matched the operating point's to 0.01 uA over a 140 ns window in each state at 0.60 V, same hand runs).
DC_POINTS = np.round(np.arange(0.35, 0.8501, 0.05), 4)    # the wide window's ends, the narrow's, and 0.60 V
T_STEP = 80e-9
T_AVG = 20e-9
T_STATE = 15e-9                  # in each state before its first step
T_EDGE_V = 2e-9                  # vctrl's steps
TMAX_DC = "1n"
T_HELD = 1e-5                    # the bias cell's reference held this long: longer than the dc deck


def window_mean(t, y, t0, t1):
    """The time mean of y over [t0, t1] (trapezoids, the ends interpolated): the charge a current carries over the
    window, over its length, whatever the steps' ringing from one point to the next."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))) or t.shape != y.shape:
        raise ValueError("window_mean needs two equal finite arrays")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window {t0}..{t1} lies outside the samples")
    sel = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[sel], [t1]))
    return float(np.trapezoid(np.interp(tt, t, y), tt) / (t1 - t0))


def dc_pump(vdd):
    """Iup, Idn at DC_POINTS and C_lf at 0.60 V, on the block (the bias cell beside it, its switched-capacitor
    reference held at its settled state throughout, no clock: as the old deck's held state). The pump's switches are
    the detector's: one transient, vctrl on a source that steps through DC_POINTS three times: the detector idle
    (cleared by hold, then released; ref and fbin low), then up held on (a reference edge with no feedback edge: ref
    stays high, up stays set), then, after hold has cleared the detector again, dn held on (a feedback edge into fbin,
    through the line to fbd, with no reference edge). Each state's current into the vctrl source at each point is its
    mean over the step's last T_AVG; Iup and Idn are the up and dn states' less the idle one's. up and dn are read
    too: a state not held over its whole staircase fails the deck. The block's preset pins on sources (PRESET_SRC),
    vsel = 01 (the bias cell's presets on their own nets): the preset switch is open through the steps (hold low).
    C_lf: a 1 MHz AC run at 0.60 V before the transient (its operating point with hold high: the detector cleared,
    the switches off, the preset switch on into the 0.60 V source, which carries no current and is AC ground), the
    capacitance at vctrl: C_lf, the pump's output, the line's V-to-I input and the extraction's wiring. (With the
    preset pins tied to vctrl instead, their wiring read 4.75 pF at tt, hand run of issue 23.)
    Before issue 23 the dc deck was three .dc sweeps of the pump's schematic at 10 mV steps over 0.30-0.90 V with up
    and dn from sources; the points here are 50 mV apart over the wide window (0.35-0.85 V)."""
    code = CODE_AT[sr.corner()["name"]]
    n = len(DC_POINTS)
    span = n * T_STEP
    t_rel = 2e-9
    ta = 20e-9
    tb_e = ta + span + 5e-9                           # the reference edge: up on
    tb = tb_e + T_STATE
    th = tb + span + 1e-9                             # hold high 2 ns: the detector cleared
    tc_e = th + 4e-9                                  # the feedback edge into the line: dn on a line's delay later
    tc = tc_e + O_PRE_MAX + T_STATE
    t_end = tc + span + 1e-9
    starts = {"off": ta, "up": tb, "dn": tc}
    v0 = float(DC_POINTS[0])
    pts = [(0.0, v0)]
    for t0 in starts.values():
        pts.append((t0, v0))
        for k in range(1, n):
            pts += [(t0 + k * T_STEP, DC_POINTS[k - 1]), (t0 + k * T_STEP + T_EDGE_V, DC_POINTS[k])]
        pts += [(t0 + span, DC_POINTS[-1]), (t0 + span + T_EDGE_V, v0)]
    vpts = " ".join(f"{t:.6e} {v:.4f}" for t, v in pts)
    e = TEDGE
    deck = ("* pump bench: dc, the pump's currents with its switches held by the detector, and C_lf\n"
            + sr.preamble(stdcells=True) + "{option}.option method=trap\n"
            f"vdd vdd 0 {vdd}\nvddr vddr 0 {vdd}\nvs1 vsel1 0 0\nvs0 vsel0 0 {vdd}\n" + code_bits(code, vdd)
            + "".join(f"vbpre_{k} bpre_{k} 0 {v}\n" for k, v in PRESET_SRC.items())
            + f"vhold hold 0 pwl(0 {vdd} {t_rel:.6e} {vdd} {t_rel + e:.6e} 0 {th:.6e} 0 {th + e:.6e} {vdd} "
            f"{th + 2e-9:.6e} {vdd} {th + 2e-9 + e:.6e} 0)\n"
            f"vrsrc rsrc 0 pwl(0 0 {tb_e:.6e} 0 {tb_e + e:.6e} {vdd} {th + 1e-9:.6e} {vdd} {th + 1e-9 + e:.6e} 0)\n"
            f"vfsrc fsrc 0 pwl(0 0 {tc_e:.6e} 0 {tc_e + e:.6e} {vdd})\n"
            f"rrsrc rsrc rdrv {R_REF}\nxrdrv ref rdrv vddr 0 sg13g2_buf_2\n"
            f"rfsrc fsrc fdrv {R_FB}\nxfdrv fbin fdrv vddr 0 sg13g2_buf_2\n"
            "xblk ref fbin fbd hold near vctrl csw ib_cp ib_vcdl bpre_lo bpre_mid bpre_hi vsel1 vsel0 t3 t2 t1 t0 ring vdd "
            "0 pfd_cp_vcdl\n"
            + bias_beside(vdd, ref="0", release=T_HELD, presets=False) +
            f"vctrl vctrl 0 dc 0.6 ac 1 pwl({vpts})\n"
            ".control\nset num_threads=1\n{op}"
            "ac lin 1 1meg 1meg\nlet c_lf = abs(imag(i(vctrl)) / (2*pi*1e6))\nprint c_lf\n"
            f"tran 1p {t_end:.6e} 0 {TMAX_DC}\n"
            "wrdata dc.txt i(vctrl) v(xblk.up) v(xblk.dn) v(vctrl)\n"
            ".endc\n.end\n")
    log = run_op_retries(deck, "dc")
    a = sr.load("dc.txt")
    if a.shape[1] != 8:
        raise sr.BenchError(f"dc.txt holds {a.shape[1]} columns, not 8")
    t, i, up, dn, vc = a[:, 0], a[:, 1], a[:, 3], a[:, 5], a[:, 7]
    cur = {}
    for state, t0 in starts.items():
        s = (t >= t0) & (t <= t0 + span)
        want_up, want_dn = state == "up", state == "dn"
        for name, x, want in (("up", up, want_up), ("dn", dn, want_dn)):
            bad = (x[s] < 0.8 * vdd) if want else (x[s] > 0.2 * vdd)
            if np.any(bad):
                raise sr.BenchError(f"dc deck: {name} is not held {'on' if want else 'off'} over the {state} steps")
        vals = []
        for k, v in enumerate(DC_POINTS):
            w1 = t0 + (k + 1) * T_STEP
            w0 = w1 - T_AVG
            sel = (t >= w0) & (t <= w1)
            if np.count_nonzero(sel) < 4 or np.max(np.abs(vc[sel] - v)) > 1e-6:
                raise sr.BenchError(f"dc deck: vctrl is not at {v} V over the {state} state's step")
            vals.append(window_mean(t, i, w0, w1))
        cur[state] = np.array(vals)
    # up sources current into the held node, which flows into the source's + terminal; dn draws it out
    return DC_POINTS.copy(), cur["up"] - cur["off"], cur["off"] - cur["dn"], sr.meas(log, "c_lf")


def nearest_preset(vc):
    """vsel1 vsel0 of the preset nearest vc (00 lo, 01 mid, 10 hi)."""
    return min(((0.45, (0, 0)), (0.60, (0, 1)), (0.75, (1, 0))), key=lambda p: abs(p[0] - vc))[1]


def preset_sources(vc):
    """The block's preset pins (PRESET_SRC): the preset nearest vc at vc, the others at their own values."""
    sel = {(0, 0): "lo", (0, 1): "mid", (1, 0): "hi"}[nearest_preset(vc)]
    return "".join(f"vbpre_{k} bpre_{k} 0 {vc if k == sel else v}\n" for k, v in PRESET_SRC.items())


def fbd_counter(vdd):
    """fbd's rising edges from T0B - 0.5 ns on, as the voltage of net cntd (one volt an edge): benches/vcdl.py's
    edge_counter (cntf) less its value at that time (cntf_h, a latch that follows it until then). On the extracted
    block at tt cntf came out of optran's operating point at 1.14 V with fbd low (the pseudo-transient's ramp had
    moved it), and cntf alone stopped the held part one edge early (bench run and hand run of issue 22)."""
    k = f"{1e-12 / vcdl.COUNT_TAU:.4e}"
    return (vcdl.edge_counter("cntf", "fbd", vdd)
            + f"bcntf_h 0 cntf_h i={k}*(time < {T0B - 0.5e-9:.4e} ? 1 : 0)*(v(cntf)-v(cntf_h))\n"
            "ccntf_h cntf_h 0 1p\nrcntf_h cntf_h 0 1t\nbcntd cntd 0 v=v(cntf)-v(cntf_h)\n")


def block_deck(title, fb_edges, vc, vdd, code, r_ref=R_REF, vsrc=False):
    """The drawn block pfd_cp_vcdl with the bias cell, in the loop's surroundings (design review D2), as one Session
    (block_session): vctrl starts at vc on C_lf alone, held there through the preset gate by a source at vc
    (preset_sources) with the detector cleared (hold = 1) until the bench alters vhold. The feedback source's edges
    are fb_edges; the reference's source is the held cycles' edges (WARM_CYCLES, at the feedback's own times) in series
    with the charge cycles' pulse, which starts once the bench alters it; fbd's rising edges are counted (fbd_counter).
    The block on its own supply source vddb (the same vdd), so that its current is read apart. With vsrc, vctrl on a
    source at vc (an instrument, as the window decks' and the +/-1 ns cycles' vctrl) in place of C_lf's .ic."""
    bits = " ".join(str(vdd if (code >> b) & 1 else 0) for b in (3, 2, 1, 0))
    s1, s0 = nearest_preset(vc)
    warm = [T0B + k * TREF for k in range(WARM_CYCLES)]
    # the extracted block from $SIGNOFF_NETLIST (in the drawn configuration the bias cell and the divider from
    # EXTRA_CELLS, drawn())
    cells = sr.preamble(stdcells=True)
    return (f"* pump bench: {title}, the drawn block in the loop's surroundings, code {code}\n" + cells +
            f".option method=trap\nvdd vdd 0 {vdd}\nvddr vddr 0 {vdd}\nvddb vddb 0 {vdd}\n"
            f"vhold hold 0 pulse({vdd} 0 1 {TEDGE:.3e} {TEDGE:.3e} 1 2)\n"
            f"vs1 vsel1 0 {s1 * vdd}\nvs0 vsel0 0 {s0 * vdd}\n" + preset_sources(vc) +
            "".join(f"vt{3 - j} t{3 - j} 0 {b}\n" for j, b in enumerate(bits.split())) + "vring ring 0 0\n"
            # the reference through the loop's driver; the feedback edge through a kit buffer into the line
            + pwl("vrsrc", "rsrc", warm, vdd, "rchg")
            + f"vrchg rchg 0 pulse(0 {vdd} 1 {TEDGE:.3e} {TEDGE:.3e} {TREF / 2 - TEDGE:.6e} {TREF:.6e})\n"
            + f"rrsrc rsrc rdrv {r_ref}\nxrdrv ref rdrv vddr 0 sg13g2_buf_2\n"
            + pwl("vfsrc", "fsrc", fb_edges, vdd) + f"rfsrc fsrc fdrv {R_FB}\nxfdrv fbin fdrv vddr 0 sg13g2_buf_2\n"
            + "xblk ref fbin fbd hold near vctrl csw ib_cp ib_vcdl bpre_lo bpre_mid bpre_hi vsel1 vsel0 t3 t2 t1 t0 ring "
            "vddb 0 pfd_cp_vcdl\n"
            # beside the block, as at the top level: the bias cell's clock, the logic's clock divider, the prescaler
            + "xbsc ref_sc ref vdd 0 sg13g2_buf_1\n"
            "xbias ref_sc 0 ib_cp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar csw vdd 0 bias\n"
            + bias_sc.hold_lines(bias_sc.state_for(1 / TREF, vdd, warm[0])) +
            f"cvvar vvar 0 1p\nrl_vco ib_vco 0 {RLOAD_VCO}\n"
            + "".join(f"rl_{p} ib_{p} 0 {RLOAD_UNUSED}\n" for p in ("div", "buf"))
            + "xbck ref_ck ref vdd 0 sg13g2_buf_1\nxck ref_ck clk_dig clk_digb vdd 0 tspc_div2\n"
            "xbps fbd_ps fbd vdd 0 sg13g2_buf_1\nxps1 fbd_ps p2 p2b vdd 0 tspc_div2\n"
            + fbd_counter(vdd)
            + (f"vctrl vctrl 0 {vc}\n" if vsrc else f".ic v(vctrl)={vc}\n") +
            ".control\nset num_threads=1\n.endc\n.end\n")


def block_session(title, fb_edges, vc, vdd, code, opt, op_line, tmax, r_ref=R_REF, vsrc=False, probes=()):
    """One block deck (block_deck) in parts: held until fbd's WARM_CYCLES-th rising edge (cntd), where the line's
    delay with equal sources is read, o_pre = t(fbd) - t(ref) at the pins on that edge; then the reference's charge
    cycles start at T0B + WARM_CYCLES Tref + o_pre (their edges at the feedback source's plus o_pre, so that the pin
    offsets are the feedback source's own), hold is released 1.5 ns before the first, and the run stops 0.5 ns before
    the reference edge after the last. Returns (o_pre, the waveforms, t0: the charge cycles' base time for
    cycle_start). ngspice's stop takes a breakpoint, so the steps about it differ from one straight run's. probes:
    further (key, expression) pairs recorded beside ref, fbd, vctrl, up and dn."""
    h = vdd / 2
    n = len(fb_edges) - WARM_CYCLES
    t_bound = T0B + (WARM_CYCLES + n) * TREF + O_PRE_MAX     # bounds the run should a stop be missed
    deck = block_deck(title, fb_edges, vc, vdd, code, r_ref=r_ref, vsrc=vsrc)
    run = sr.Session(deck.replace(".option method=trap\n", f".option method=trap{opt}\n", 1), title)
    try:
        held = ([op_line] if op_line else []) + [
            f"stop when v(cntd) > {WARM_CYCLES - 0.5}",
            f"tran 1p {t_bound:.6e} 0 {tmax}",
            f"meas tran tr_w when v(ref)={h} rise={WARM_CYCLES}",
            f"meas tran tf_w when v(fbd)={h} rise={WARM_CYCLES}",
            "let o_pre = tf_w - tr_w",
            "let tnow = time[length(time) - 1]"]
        v = run.part(held, ("tr_w", "tf_w", "o_pre", "tnow"))
        o_pre = v["o_pre"]
        if not 0 < o_pre < O_PRE_MAX:
            raise sr.BenchError(f"{title}: the line's delay {o_pre * 1e9:.3f} ns lies outside 0-{O_PRE_MAX * 1e9:.0f} ns")
        t_src = T0B + WARM_CYCLES * TREF + o_pre
        t_rel = t_src - 1.5e-9
        t_end = t_src + n * TREF - 0.5e-9
        if v["tnow"] > t_rel - 0.5e-9:
            raise sr.BenchError(f"{title}: held stop at {v['tnow'] * 1e9:.3f} ns, too late for the release at "
                                f"{t_rel * 1e9:.3f} ns")
        # the run ends on a stop at the first point past t_end (a run ending at its tran's own end stopped on a
        # 2.5e-23 s step at that last point, hand runs of issue 22)
        run.part(["delete all",
                  f"alter @vrchg[pulse] = [ 0 {vdd} {t_src:.6e} {TEDGE:.3e} {TEDGE:.3e} {TREF / 2 - TEDGE:.6e} "
                  f"{TREF:.6e} ]",
                  f"alter @vhold[pulse] = [ {vdd} 0 {t_rel:.6e} {TEDGE:.3e} {TEDGE:.3e} 1 2 ]",
                  f"stop when time > {t_end:.6e}",
                  "resume",
                  f"wrdata {title}.txt v(ref) v(fbd) v(vctrl) v(xblk.up) v(xblk.dn) "
                  + " ".join(e for _, e in probes)])
    except BaseException:
        run.abort()
        raise
    run.close()
    a = sr.load(f"{title}.txt")
    keys = ["ref", "fbd", "vctrl", "up", "dn"] + [k for k, _ in probes]
    if a.shape[1] != 2 * len(keys):
        raise sr.BenchError(f"{title}.txt holds {a.shape[1]} columns, not {2 * len(keys)}")
    w = {"t": a[:, 0]}
    w.update({k: a[:, 2 * j + 1] for j, k in enumerate(keys)})
    if w["t"][-1] < t_end:
        raise sr.BenchError(f"{title}: the run ended at {w['t'][-1] * 1e9:.3f} ns, before {t_end * 1e9:.3f} ns")
    return o_pre, w, T0B + o_pre


def block_run(title, fb_edges, vc, vdd, code, tmaxes=TMAX_BLOCK, opts="", **kw):
    """block_session at the first step ceiling of TMAX_BLOCK and the first solver option of OP_RETRIES; again at the
    next option where the operating point failed, and at the next ceiling where the transient stopped on a step too
    small (fixed lists: a run's choice is always the same). tmaxes: the ceilings in turn; opts: further options."""
    k_t, k_o = 0, 0
    while True:
        opt, op_line = OP_RETRIES[k_o]
        try:
            return block_session(title, fb_edges, vc, vdd, code, opt + opts, op_line, tmaxes[k_t], **kw)
        except sr.BenchError as exc:
            text = str(exc).lower()
            if any(w in text for w in ("operating point", "initial timepoint", "transient op failed")):
                if k_o + 1 == len(OP_RETRIES):
                    raise
                k_o += 1
                print(f"# {title}: the operating point did not converge; run again with{OP_RETRIES[k_o][0]} "
                      f"{OP_RETRIES[k_o][1]}", flush=True)
            elif "timestep too small" in text and k_t + 1 < len(tmaxes):
                k_t += 1
                print(f"# {title}: step too small; run again at a {tmaxes[k_t]} ceiling", flush=True)
            else:
                raise


def block_zero(tag, vc, vdd, code, r_ref=R_REF):
    """The block's zero-charge offset at vc, in one run (block_run): WARM_CYCLES held edges from equal sources, the
    line's delay o_pre read on the last (the line's delay moves with its own edges after the idle start: +35 ps from
    the first edge to the second and +16 to the third at tt, 0.45 V, code 12, hand run of issue 22); then hold
    released and the cycles at pin offsets BLOCK_OFFSETS (signs alternating, so that vctrl stays near vc; the
    reference's edges follow the feedback source's by o_pre, the feedback source carries the offsets), each cycle's
    net charge read as vctrl's change over it (C_lf, which no source holds, integrates it), and the zero of the
    least-squares line through the four cycles (meas.wave.zero_fit) against the offsets measured at the block's pins,
    t(fbd) - t(ref). Each cycle's charge scatters by about 0.3 mV of vctrl (2.5 ps) with the cycle before it; at ff
    the drawn block's zero lay within that of both cycles asked at 0 ps, which then disagreed in sign, and the pair
    that brackets the zero (meas.wave.zero_between, as first built) was undecided (hand run of issue 22).
    The line's delay moves with vctrl (about 2.4 ps a mV at tt) and with its own history, so the offsets land near,
    not on, the asked ones: they are measured. Until issue 22's sign-off work the delay came from a deck of its own
    before the charge deck (two runs, each with its operating point). Returns (offset s, slope V/s, the waveforms,
    first charge cycle's index, the charge cycles' base time t0)."""
    offsets = [0.0] * WARM_CYCLES + list(BLOCK_OFFSETS)
    fb_edges = [T0B + k * TREF + o for k, o in enumerate(offsets)]
    o_pre, w, t0 = block_run(tag, fb_edges, vc, vdd, code, r_ref=r_ref)
    # the delay again from the record, as the held part read it: its last reference edge and the first feedback
    # edge after it
    lo, hi = T0B + (WARM_CYCLES - 1) * TREF - 1e-9, t0 + WARM_CYCLES * TREF - 1e-9
    sel = (w["t"] > lo) & (w["t"] < hi)
    tr = wave.crossings(w["t"][sel], w["ref"][sel], vdd / 2, True)
    tf = wave.crossings(w["t"][sel], w["fbd"][sel], vdd / 2, True)
    tf = tf[tf > tr[0]] if tr.size else tf
    if tr.size < 1 or tf.size < 1 or abs(float(tf[0] - tr[0]) - o_pre) > 1e-12:
        raise sr.BenchError(f"{tag}: the record does not give the held part's delay {o_pre * 1e12:.2f} ps")
    print(f"# {tag}: t(fbd) - t(ref) with equal sources {o_pre * 1e12:.1f} ps (edge {WARM_CYCLES})", flush=True)
    ks = range(WARM_CYCLES, len(offsets))
    dv = np.array([float(np.interp(cycle_start(k + 1, t0), w["t"], w["vctrl"])
                         - np.interp(cycle_start(k, t0), w["t"], w["vctrl"])) for k in ks])
    offs = np.array([pin_offset(w, k, vdd, t0) for k in ks])
    print(f"# {tag}: offsets " + " ".join(f"{o * 1e12:.1f}" for o in offs) + " ps, vctrl's change "
          + " ".join(f"{d * 1e3:.3f}" for d in dv) + " mV", flush=True)
    e0, slope = wave.zero_fit(dv, offs)
    return e0, slope, w, WARM_CYCLES, t0


def hold_drift(vdd):
    """Largest departure of vctrl from vpre_mid (at the operating point) with hold = 1 and a running detector: the
    block with the bias cell beside it (its clock from ref, its presets on the block's preset pins, vsel = 01), the
    reference at 200 MHz and the feedback into fbin 1 ns after the reference's first edge and 10 % lower in
    frequency, so that the detector's input fbd runs a line's delay behind fbin; vctrl on the pump's own C_lf, the
    line at the rule's code (CODE_AT)."""
    code = CODE_AT[sr.corner()["name"]]
    n_fb = int(np.ceil(HOLD_CYCLES * TREF / HOLD_FB_PERIOD)) + 1
    ref = [T0 + k * TREF for k in range(HOLD_CYCLES + 1)]
    fbin = [T0 + HOLD_FB_DELAY + k * HOLD_FB_PERIOD for k in range(n_fb)]
    t_end = T0 + HOLD_CYCLES * TREF
    deck = ("* pump bench: hold, the 0.60 V preset on the pump's own C_lf against a running detector (L1)\n"
            + sr.preamble(stdcells=True) + "{option}.option method=trap\n"
            f"vdd vdd 0 {vdd}\nvddr vddr 0 {vdd}\n"
            f"vhold hold 0 {vdd}\nvs1 vsel1 0 0\nvs0 vsel0 0 {vdd}\n" + code_bits(code, vdd)
            + pwl("vrsrc", "rsrc", ref, vdd) + f"rrsrc rsrc rdrv {R_REF}\nxrdrv ref rdrv vddr 0 sg13g2_buf_2\n"
            + pwl("vfsrc", "fsrc", fbin, vdd) + f"rfsrc fsrc fdrv {R_FB}\nxfdrv fbin fdrv vddr 0 sg13g2_buf_2\n"
            "xblk ref fbin fbd hold near vctrl csw ib_cp ib_vcdl vpre_lo vpre_mid vpre_hi vsel1 vsel0 t3 t2 t1 t0 ring "
            "vdd 0 pfd_cp_vcdl\n"
            + bias_beside(vdd) +
            ".control\nset num_threads=1\n{op}"
            f"tran 1p {t_end + 0.2e-9:.6e} 0 {TMAX_HOLD}\n"
            "wrdata hold.txt v(vctrl) v(vpre_mid) v(ref) v(fbd)\n"
            ".endc\n.end\n")
    run_op_retries(deck, "hold")
    a = sr.load("hold.txt")
    t, vc, vpre, vr, vf = a[:, 0], a[:, 1], a[:, 3], a[:, 5], a[:, 7]
    # the detector must have run: every reference edge and every feedback edge that left the line by the end
    # (fbin's edges up to O_PRE_MAX before it) reached its pin
    n_r = wave.crossings(t, vr, vdd / 2, True).size
    n_f = wave.crossings(t, vf, vdd / 2, True).size
    n_f_min = sum(1 for x in fbin if x < t_end - O_PRE_MAX)
    if n_r < HOLD_CYCLES or n_f < n_f_min:
        raise sr.BenchError(f"hold deck: only {n_r} reference and {n_f} feedback edges reached the detector")
    return wave.max_departure(t, vc, float(vpre[0]), 0.0, t_end), float(vpre[0])


def body():
    c = sr.corner()
    vdd = c["vdd"]
    # a mismatch sample (signoff's samples: $SIGNOFF_SEED set) is judged on spe_ps alone (row static_phase_error):
    # it runs the block's charge decks alone, not the dc, hold and window decks, which only the nominal corners judge
    if os.environ.get("SIGNOFF_SEED"):
        charge_figures(vdd, None, sample=True)
        return

    # 1. the pump's currents and C_lf, its switches held by the detector
    v, i_up, i_dn, c_lf = dc_pump(vdd)
    sr.emit("mismatch_pct_narrow", wave.mismatch_pct(v, i_up, i_dn, *NARROW))
    sr.emit("mismatch_pct_wide", wave.mismatch_pct(v, i_up, i_dn, *WIDE))
    for vc in VCTRL:
        k = int(np.argmin(np.abs(v - vc)))
        sr.emit(f"mismatch_pct_at_{int(round(vc * 100)):03d}", (i_up[k] - i_dn[k]) / (0.5 * (i_up[k] + i_dn[k])) * 100)
    k = int(np.argmin(np.abs(v - 0.60)))
    icp = 0.5 * (i_up[k] + i_dn[k])
    sr.emit("icp_ua", icp * 1e6)
    sr.emit("c_lf_pf", c_lf * 1e12)

    tw = window_and_hold(vdd)

    # 4. net charge at the three control voltages; pulses at zero offset in each, the rest at 0.60 V
    charge_figures(vdd, icp, tw)


def sorted_edge(offs, flags):
    """wave.window_edge on the points taken in the order of their offsets."""
    k = np.argsort(offs, kind="stable")
    return wave.window_edge(np.asarray(offs, float)[k], np.asarray(flags)[k])


def window_and_hold(vdd):
    """The hold drift, then the window: returns Tw."""
    # 2. hold against a running detector (L1)
    drift, vpre = hold_drift(vdd)
    sr.emit("hold_drift_mv", drift * 1e3)
    sr.emit("vpre_mid_v", vpre)

    # 3. window: coarse bracket of each edge, then 2 ps steps inside it (the edges at the offsets measured at the
    # block's pins: the line's delay moves a little with its own history); near at +/-2 Tw is read in charge_figures
    ramp = [0.0, 0.0] + list(COARSE) + list(-COARSE)
    nears, offs = window_run("window", ramp, vdd)
    n = len(COARSE)
    near0 = nears[1]
    print("# window: pin offsets " + " ".join(f"{o * 1e12:.1f}" for o in offs) + " ps", flush=True)
    bp = wave.window_edge(offs[2:2 + n], nears[2:2 + n])
    bm = wave.window_edge(-offs[2 + n:], nears[2 + n:])
    fine_p = list(np.arange(bp[0] + FINE_STEP, bp[1] - FINE_STEP / 2, FINE_STEP))
    fine_m = list(np.arange(bm[0] + FINE_STEP, bm[1] - FINE_STEP / 2, FINE_STEP))
    nears, offs = window_run("edges", [0.0] + fine_p + [-o for o in fine_m], vdd)
    print("# edges: pin offsets " + " ".join(f"{o * 1e12:.1f}" for o in offs) + " ps", flush=True)
    fp = nears[1:1 + len(fine_p)]
    fm = nears[1 + len(fine_p):]
    # each side's points, the bracket's two and the fine ones, in the order of their measured offsets
    ep = sorted_edge([bp[0]] + list(offs[1:1 + len(fine_p)]) + [bp[1]], [1] + fp + [0])
    em = sorted_edge([bm[0]] + list(-offs[1 + len(fine_p):]) + [bm[1]], [1] + fm + [0])
    tw_p, tw_m = 0.5 * (ep[0] + ep[1]), 0.5 * (em[0] + em[1])
    tw = min(tw_p, tw_m)
    sr.emit("near_at_0", near0)
    sr.emit("tw_ps", tw * 1e12)
    sr.emit("tw_plus_ps", tw_p * 1e12)
    sr.emit("tw_minus_ps", tw_m * 1e12)
    return tw


def block_figures(vdd, code):
    """The drawn block's zero-charge offset at each control voltage (design review D2) and its pulses at zero offset:
    {vc: offset}, the longest pulse, and at 0.60 V up's and dn's pulses."""
    spe, pulses0, at60 = {}, [], None
    for vc in VCTRL:
        tag = f"blk{int(round(vc * 100)):03d}"
        spe[vc], slope, w, k0, t0 = block_zero(tag, vc, vdd, code)
        sr.emit(f"spe_ps_at_{int(round(vc * 100)):03d}", spe[vc] * 1e12)
        sr.emit(f"dv_mv_per_ps_at_{int(round(vc * 100)):03d}", slope * 1e3 * 1e-12)   # vctrl's change a cycle
        # the pulses of the first charge cycle (asked offset 0)
        up0, _ = pulse(w, "up", k0, vdd, t0)
        dn0, _ = pulse(w, "dn", k0, vdd, t0)
        pulses0 += [up0, dn0]
        if vc == 0.60:
            at60 = (up0, dn0)
    sr.emit("spe_ps", max(abs(s) for s in spe.values()) * 1e12)
    sr.emit("min_pulse_ps", max(pulses0) * 1e12)
    return spe, at60


# The cycles of the source-held deck at 0.60 V after the window (charge_figures): near at +2 Tw and -2 Tw, two cycles
# each (the second read), then dn at -1 ns and up at +1 ns (the skew), after one cycle at 0
PM1 = 1e-9


def charge_figures(vdd, icp, tw=None, sample=False):
    """The block's static phase error at each control voltage and its pulses (block_figures); then, unless a
    mismatch sample (judged on spe_ps alone), the 50 ohm / 200 ohm driver test at 0.60 V (D2), and one deck with
    vctrl on a source at 0.60 V (simulate): near at +2 Tw and -2 Tw, and the pulses and currents at +1 ns and -1 ns
    (the skew), the block's power in the zero-offset cycle before them."""
    code = CODE_AT[sr.corner()["name"]]
    print(f"# the block's charge decks: the line at code {code} (the rule's code at 200 MHz, CODE_AT)", flush=True)
    spe, (up60, dn60) = block_figures(vdd, code)
    if sample:
        return
    hi, *_ = block_zero("blk060_r200", 0.60, vdd, code, r_ref=R_REF_HI)
    sr.emit("spe_ps_at_060_r200", hi * 1e12)
    sr.emit("driver_shift_ps", abs(hi - spe[0.60]) * 1e12)
    # -1 ns before +1 ns: in the other order the feedback's two edges come 3 ns apart, its low time between them
    # 0.45 ns, and the line swallowed that low pulse (no fbd edge for the -1 ns cycle, bench run of issue 23)
    w = simulate("twice_pm1", [0.0, 2 * tw, 2 * tw, -2 * tw, -2 * tw, 0.0, -PM1, PM1], 0.60, vdd, TMAX_CHARGE)
    sr.emit("near_at_plus2tw", near_after(w, 2, vdd))
    sr.emit("near_at_minus2tw", near_after(w, 4, vdd))
    # the -1 ns cycle's feedback edge comes 1 ns before its reference edge, where the cycle's window opens: that
    # cycle is read from 0.5 ns earlier
    t_m = w["t0"] - 0.5e-9
    skew = current_start(w, 7, +1, icp, vdd) - current_start(w, 6, -1, icp, vdd, t_m)
    upp, _ = pulse(w, "up", 7, vdd)
    dnm, _ = pulse(w, "dn", 6, vdd, t_m)
    sel = (w["t"] > cycle_start(5, w["t0"])) & (w["t"] < cycle_start(5, w["t0"]) + TREF)
    pw = -float(np.mean(w["iddp"][sel])) * vdd
    sr.emit("up_pulse_ps_at_0", up60 * 1e12)
    sr.emit("dn_pulse_ps_at_0", dn60 * 1e12)
    sr.emit("updn_skew_ps", skew * 1e12)
    sr.emit("up_pulse_ps_at_plus1ns", upp * 1e12)
    sr.emit("dn_pulse_ps_at_minus1ns", dnm * 1e12)
    sr.emit("block_power_uw", pw * 1e6)


def guarded():
    """A measurement that cannot decide (ValueError from meas.wave) fails the bench like a failed simulation."""
    try:
        body()
    except ValueError as exc:
        raise sr.BenchError(f"measurement undecided: {exc}") from exc


def block_caps(vdd, schematic):
    """The capacitance at vctrl (C_lf with the pump's output and the line's V-to-I on it) and at csw (C_sw) of the
    block, 1 MHz AC at 0.60 V with the detector cleared (hold = 1, the preset source mid at 0.60 V) and the bias
    currents from sources: on the extracted netlist ($SIGNOFF_NETLIST) or, with `schematic`, on the schematic level
    (spice/pfd_cp_vcdl.spice on build/netlist's leaves, their wire-load estimates in). g = Icp Tref / C_lf with Icp
    = C_sw V fref times fixed mirror ratios, so g moves as C_sw / C_vctrl (design review D5)."""
    if schematic:
        cells = (f".include {sr.header()}\n"
                 + "".join(f".include {sr.ROOT / 'build/netlist' / c}.spice\n" for c in ("pfd", "cp", "vcdl"))
                 + f".include {sr.kit() / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}\n"
                 + f".include {sr.ROOT / 'spice/pfd_cp_vcdl.spice'}\n")
    else:
        cells = sr.preamble(stdcells=True)
    tag = "caps_sch" if schematic else "caps_ext"
    deck = (f"* pump bench: the block's capacitance at vctrl and csw ({'schematic' if schematic else 'extracted'})\n"
            + cells +
            f"vdd vdd 0 {vdd}\nvhold hold 0 {vdd}\nvs1 vsel1 0 0\nvs0 vsel0 0 {vdd}\n"
            "vlo vpre_lo 0 0.45\nvmid vpre_mid 0 0.60\nvhi vpre_hi 0 0.75\n"
            "iicp vdd ib_cp 50u\niivc vdd ib_vcdl 50u\nvref ref 0 0\nvfb fbin 0 0\n"
            + "".join(f"vt{k} t{k} 0 {vdd}\n" for k in (3, 2, 1, 0)) + "vring ring 0 0\n"
            "xblk ref fbin fbd hold near vctrl csw ib_cp ib_vcdl vpre_lo vpre_mid vpre_hi vsel1 vsel0 t3 t2 t1 t0 ring "
            "vdd 0 pfd_cp_vcdl\n"
            "vc vctrl_s 0 dc 0.6 ac 1\nrc vctrl_s vctrl 1\nvw csw 0 dc 0 ac 1\n"
            "{option}.control\nset num_threads=1\n{op}"
            "ac lin 1 1meg 1meg\n"
            "let c_vctrl = abs(imag(i(vc)) / (2*pi*1e6))\nlet c_csw = abs(imag(i(vw)) / (2*pi*1e6))\n"
            "print c_vctrl c_csw\n.endc\n.end\n")
    # the operating point as the block decks' (OP_RETRIES, in turn), the same list for the extraction and the schematic
    # so that both decks' capacitances come from one kind of start: the plain start failed on the extraction at tt
    # ("trouble with node ib_cp", CI of 01bfb54, after 567 CPU-s); 1 Tohm a node is nothing beside C_lf's 40 kohm at
    # 1 MHz
    for k, (opt, op_line) in enumerate(OP_RETRIES):
        try:
            log = sr.run(deck.replace("{option}", f".option{opt}\n").replace("{op}", op_line + "\n" if op_line else ""),
                         tag)
            break
        except sr.BenchError as exc:
            text = str(exc).lower()
            if k + 1 == len(OP_RETRIES) or not any(w in text for w in ("operating point", "transient op failed")):
                raise
            print(f"# {tag}: the operating point did not converge; run again with{OP_RETRIES[k + 1][0]} "
                  f"{OP_RETRIES[k + 1][1]}", flush=True)
    return sr.meas(log, "c_vctrl"), sr.meas(log, "c_csw")


def drawn():
    """The drawn block's own configuration (signoff/pfd_cp_vcdl.toml): the block's charge decks alone on its
    extracted netlist, the bias cell and the prescaler's divider from their schematics (build/netlist): spe_ps, the
    row drawn_static_phase_error."""
    c = sr.corner()
    code = CODE_AT[c["name"]]
    # the blocks beside the drawn block, from their schematics (make netlist): the bias cell, the prescaler's and
    # the logic clock's divider (C_sw for the bias cell's state helper, bias_sc, is read from the extraction)
    sr.EXTRA_CELLS[:] = [sr.ROOT / "build/netlist" / f"{c_}.spice" for c_ in ("bias", "tspc_div2")]
    for path in sr.EXTRA_CELLS:
        if not path.exists():
            raise sr.BenchError(f"{path} is missing: run make netlist")
    print(f"# the extracted block's charge decks: the line at code {code} (CODE_AT)", flush=True)
    try:
        block_figures(c["vdd"], code)
    except ValueError as exc:
        raise sr.BenchError(f"measurement undecided: {exc}") from exc
    # design review D5: g's capacitor ratio on the extraction against the schematic's
    cv_e, cs_e = block_caps(c["vdd"], schematic=False)
    cv_s, cs_s = block_caps(c["vdd"], schematic=True)
    sr.emit("c_vctrl_pf", cv_e * 1e12)
    sr.emit("c_csw_ff", cs_e * 1e15)
    sr.emit("c_vctrl_pf_schematic", cv_s * 1e12)
    sr.emit("c_csw_ff_schematic", cs_s * 1e15)
    shift = ((cs_e / cv_e) / (cs_s / cv_s) - 1) * 100
    sr.emit("g_shift_pct_signed", shift)
    sr.emit("g_shift_pct", abs(shift))


if __name__ == "__main__":
    sr.main(drawn if sys.argv[1:] == ["drawn"] else guarded)
