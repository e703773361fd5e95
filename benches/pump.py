"""pump bench: static phase error of the detector and charge pump, the pump's current matching, the detector's
pulses and lock window, and the hold (L1).

The transistor pfd drives the transistor cp, biased by the transistor bias block (pd = 0). ref and fbd come from
sources with finite edges (50 ps) through a series resistance (200 ohm) into a kit buffer each (sg13g2_buf_2),
which drives the detector's input (L6); the detector is loaded by the pump in every transient deck. The detector
has its own supply vddp, for its power. The offset is measured at the detector's pins, offset = t(fbd) - t(ref)
at vdd/2: positive means ref leads (up is longer). vctrl is held by a source (an instrument) where charge is
measured, and by nothing but the pump's own C_lf in the hold deck.

Decks, one ngspice run at a time:
  dc        the pump alone, switches held static: vctrl swept 0.30-0.90 V with both switches off, up on, dn on;
            Iup and Idn from the current into the vctrl source (less the idle current), the mismatch
            (Iup - Idn)/mean over 0.45-0.75 V and 0.35-0.85 V at the corner's own vdd; C_lf from a 1 MHz AC run.
  window    near read at the end of each cycle while the source offset steps 30 to 130 ps by 10 ps on each
            side: the bracket of each window edge.
  edges     2 ps steps inside each bracket; Tw is the smaller of the two edges.
  twice     near at +2 Tw and -2 Tw, two cycles each, the second read.
  v060      vctrl 0.60 V; offsets 0, -D, +D (two cycles each, the second measured: the pump's nodes
            settle in one) for the net charge; up and dn pulses at 0; up at +1 ns and dn at -1 ns.
  v045, v075  the same charge cycles at 0.45 V and 0.75 V.
  hold      hold = 1, vsel1 vsel0 = 0 1 (vpre_mid), no source on vctrl: ref at 200 MHz, fbd first 1 ns late and
            10 % lower in frequency, for 20 reference cycles; the largest departure of vctrl from the preset
            (vpre_mid at the operating point, before the clocks start) (L1).
Under a mismatch sample ($SIGNOFF_SEED set) only the dc and charge decks run, without the +/-1 ns cycles at 0.60 V:
the samples judge spe_ps alone.
The window decks need no charge, only the flip-flops' decisions: time steps under tolerance control
(reltol 1e-4). The charge decks keep a 20 ps ceiling.
Net charge per cycle Q(offset) is the integral of the current into the vctrl source over one whole period;
the static phase error is the offset where Q crosses zero (meas.wave.zero_charge_offset). spe_ps is the largest
magnitude of the three. min_pulse_ps is the longest of up and dn at zero offset over the three charge decks.
updn_skew_ps is the up current's start less the down current's, each measured alone (at +1 ns and -1 ns, from
the clock edge at the pin to half of Icp into vctrl): the detector's drivers are skewed on purpose (each pair of
steering switches makes before it breaks), so up's and dn's own edges at vdd/2 are not where the currents start.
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
from meas import wave  # noqa: E402

TREF = 5e-9                      # 200 MHz reference
FREF_BENCH = 1 / TREF
TEDGE = 50e-12                   # source edge, 0 to vdd, before the driver
R_SRC = "200"                    # source resistance into the driver
DRIVER = "sg13g2_buf_2"          # kit buffer driving each detector input (L6)
T0 = 2e-9                        # first reference edge
D_SPE = 20e-12                   # charge offsets: inside the overlap of both pulses, Q is linear there
VCTRL = (0.45, 0.60, 0.75)
COARSE = np.arange(30e-12, 131e-12, 10e-12)    # window ramp, each side
FINE_STEP = 2e-12
TMAX_CHARGE = "20p"              # charge cycles: 250 steps a period at least, dense on the edges
WINDOW_STEPS = ("100p", "reltol=1e-4")
RLOAD_UNUSED = "12k"             # unused 50 uA bias outputs into 12 kohm: their pins sit near 0.6 V as in the chip
RLOAD_VCO = "2.4k"               # ib_vco carries 200 uA: 2.4 kohm puts it near 0.5 V, as the vco's tail diode does
DC_SWEEP = (0.30, 0.90, 0.01)    # vctrl sweep of the dc deck, V
NARROW, WIDE = (0.45, 0.75), (0.35, 0.85)
HOLD_CYCLES = 20
HOLD_FB_PERIOD = 1.1 * TREF      # feedback 10 % lower in frequency
HOLD_FB_DELAY = 1e-9             # its first edge 1 ns after the reference's
TMAX_HOLD = "50p"
T_RELEASE = 1e-9                 # hold released 1 ns before the first reference edge (T0)


def pwl(name, node, edges, vdd):
    """A PWL source: one rising edge at each time in edges, high for half a reference period."""
    pts = ["0 0"]
    for t in edges:
        pts += [f"{t:.6e} 0", f"{t + TEDGE:.6e} {vdd}", f"{t + TREF / 2:.6e} {vdd}",
                f"{t + TREF / 2 + TEDGE:.6e} 0"]
    return f"{name} {node} 0 pwl({' '.join(pts)})\n"


def hold_released(vdd):
    """hold high through the operating point and the first T_RELEASE, then low before the first reference edge:
    the detector starts cleared, as it does after the controller's hold. With hold low at DC the detector's
    flip-flops have no defined state, and at slow-cold (ss, -40 C, 1.14 V) the window deck's operating point failed
    (gmin and source stepping failed, 'trouble with xbias.xq1'); the same deck with hold high converged."""
    return f"vhold hold 0 pwl(0 {vdd} {T_RELEASE:.3g} {vdd} {T_RELEASE + TEDGE:.3g} 0)\n"


def clocks(ref_edges, fbd_edges, vdd):
    """Sources, their series resistance and the kit drivers into the detector's ref and fbd."""
    return (pwl("vref", "ref_s", ref_edges, vdd) + pwl("vfbd", "fbd_s", fbd_edges, vdd)
            + f"rref ref_s ref_r {R_SRC}\nrfbd fbd_s fbd_r {R_SRC}\n"
            + f"xdref ref ref_r vdd 0 {DRIVER}\nxdfbd fbd fbd_r vdd 0 {DRIVER}\n")


def offset_edges(offsets):
    ref = [T0 + k * TREF for k in range(len(offsets))]
    fbd = [T0 + k * TREF + o for k, o in enumerate(offsets)]
    return ref, fbd


def pump_and_bias(vdd, vsel1="0", vsel0="0", hold="0", ref="ref"):
    """The pump on the bias cell, whose ib_cp comes from its switched-capacitor reference clocked by `ref` (the
    detector's reference here; "0" in a deck with no clock, where the held state alone sets it): that reference's
    settled state at the bench's 200 MHz, with the deck's first reference edge at T0 (benches/bias_sc.py)."""
    buf = f"* the bias cell's clock through a kit buffer, as at the top level\nxbsc ref_sc {ref} vdd 0 sg13g2_buf_1\n"
    return (f"xcp up upb dn dnb ib_cp vpre_lo vpre_mid vpre_hi {vsel1} {vsel0} {hold} vctrl vdd 0 cp\n"
            + (buf if ref != "0" else "") +
            f"xbias {'ref_sc' if ref != '0' else '0'} 0 ib_cp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar vdd 0 bias\n"
            + bias_sc.hold_lines(bias_sc.state_for(1 / TREF, vdd, T0)) +
            "cvvar vvar 0 1p\n"
            f"rl_vco ib_vco 0 {RLOAD_VCO}\n"
            + "".join(f"rl_{p} ib_{p} 0 {RLOAD_UNUSED}\n" for p in ("div", "buf", "vcdl")))


def deck(title, offsets, vctrl, vdd, tmax, opts="", probes="v(up) v(upb) v(dn) v(dnb) v(near) v(ref) v(fbd) "
         "i(vctrl) i(vddp)"):
    tstop = T0 + len(offsets) * TREF - 0.5e-9
    return (f"* pump bench: {title}\n" + sr.preamble(stdcells=True) +
            f".option method=trap {opts}\n"
            f"vdd vdd 0 {vdd}\n"
            f"vddp vddp 0 {vdd}\n"
            + hold_released(vdd)
            + clocks(*offset_edges(offsets), vdd) +
            "xpfd ref fbd hold up upb dn dnb near vddp 0 pfd\n"
            + pump_and_bias(vdd) +
            f"vctrl vctrl 0 {vctrl}\n"
            ".control\nset num_threads=1\n"
            f"tran 1p {tstop:.6e} 0 {tmax}\n"
            f"wrdata {title}.txt {probes}\n"
            ".endc\n.end\n")


def simulate(title, offsets, vctrl, vdd, tmax, opts=""):
    sr.run(deck(title, offsets, vctrl, vdd, tmax, opts), title)
    a = sr.load(f"{title}.txt")
    if a.shape[1] != 18:
        raise sr.BenchError(f"{title}.txt holds {a.shape[1]} columns, not 18")
    w = {"t": a[:, 0]}
    for k, n in enumerate(("up", "upb", "dn", "dnb", "near", "ref", "fbd", "ictrl", "iddp")):
        w[n] = a[:, 2 * k + 1]
    return w


def window_run(title, offsets, vdd):
    """near (1 or 0) at the end of each cycle."""
    tmax, opts = WINDOW_STEPS
    sr.run(deck(title, offsets, 0.60, vdd, tmax, opts, probes="v(near)"), title)
    a = sr.load(f"{title}.txt")
    w = {"t": a[:, 0], "near": a[:, 1]}
    return [near_after(w, k, vdd) for k in range(len(offsets))]


def cycle_start(k):
    return T0 + k * TREF - 1e-9        # one whole period from 1 ns before the reference edge


def charge(w, k):
    return wave.integrate(w["t"], w["ictrl"], cycle_start(k), cycle_start(k) + TREF)


def pin_offset(w, k, vdd):
    """t(fbd) - t(ref) at the detector's pins in cycle k."""
    lo, hi = cycle_start(k), cycle_start(k) + TREF
    _, tr = wave.first_pulse(w["t"], w["ref"], vdd / 2, lo, hi)
    _, tf = wave.first_pulse(w["t"], w["fbd"], vdd / 2, lo, hi)
    return tf - tr


def near_after(w, k, vdd):
    """near as 1 or 0 at the end of cycle k (sampled at both edges + Tw, long settled by then)."""
    v = float(np.interp(cycle_start(k) + TREF - 0.2e-9, w["t"], w["near"]))
    if 0.2 * vdd < v < 0.8 * vdd:
        raise sr.BenchError(f"near undecided ({v:.3f} V) in cycle {k}")
    return 1 if v > vdd / 2 else 0


def pulse(w, name, k, vdd):
    """Width and rising edge (from the reference edge at the pin) of the first high pulse of `name` in cycle k."""
    lo, hi = cycle_start(k), cycle_start(k) + TREF
    width, rise = wave.first_pulse(w["t"], w[name], vdd / 2, lo, hi)
    _, tr = wave.first_pulse(w["t"], w["ref"], vdd / 2, lo, hi)
    return width, rise - tr


def current_start(w, k, sign, icp, vdd):
    """When the pump's current into vctrl first reaches half of Icp (sign +1: up, -1: down) in cycle k, from the
    rising edge at the detector's pin of the clock that starts it (ref for up, fbd for down)."""
    lo, hi = cycle_start(k), cycle_start(k) + TREF
    _, t_clk = wave.first_pulse(w["t"], w["ref" if sign > 0 else "fbd"], vdd / 2, lo, hi)
    s = (w["t"] >= t_clk) & (w["t"] <= hi)
    tc = wave.crossings(w["t"][s], sign * w["ictrl"][s], 0.5 * icp, True)
    if tc.size == 0:
        raise sr.BenchError(f"the {'up' if sign > 0 else 'down'} current never reaches Icp/2 in cycle {k}")
    return tc[0] - t_clk


def dc_pump(vdd):
    """Iup, Idn over the vctrl sweep with the switches held, and C_lf at 0.60 V."""
    v0, v1, dv = DC_SWEEP
    deck = (f"* pump bench: dc, the pump's currents with its switches held\n" + sr.preamble() +
            f"vdd vdd 0 {vdd}\n"
            f"vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\n"
            + pump_and_bias(vdd, ref="0") +
            "vctrl vctrl 0 dc 0.6 ac 1\n"
            ".control\nset num_threads=1\n"
            f"dc vctrl {v0} {v1} {dv}\nlet i_off = i(vctrl)\n"
            f"alter vup dc={vdd}\nalter vupb dc=0\n"
            f"dc vctrl {v0} {v1} {dv}\nlet i_up = i(vctrl)\n"
            f"alter vup dc=0\nalter vupb dc={vdd}\nalter vdn dc={vdd}\nalter vdnb dc=0\n"
            f"dc vctrl {v0} {v1} {dv}\nlet i_dn = i(vctrl)\n"
            "wrdata dc.txt dc1.i_off dc2.i_up dc3.i_dn\n"
            f"alter vdn dc=0\nalter vdnb dc={vdd}\n"
            "ac lin 1 1meg 1meg\nlet c_lf = abs(imag(i(vctrl)) / (2*pi*1e6))\nprint c_lf\n"
            ".endc\n.end\n")
    log = sr.run(deck, "dc")
    a = sr.load("dc.txt")
    if a.shape[1] != 6 or not np.allclose(a[:, 0], a[:, 2]) or not np.allclose(a[:, 0], a[:, 4]):
        raise sr.BenchError("dc.txt: the three sweeps do not line up")
    v, i_off, i_up, i_dn = a[:, 0], a[:, 1], a[:, 3], a[:, 5]
    # up sources current into the held node, which flows into the source's + terminal; dn draws it out
    return v, i_up - i_off, i_off - i_dn, sr.meas(log, "c_lf")


def hold_drift(vdd):
    """Largest departure of vctrl from vpre_mid (at the operating point) with hold = 1 and a running detector."""
    n_fb = int(np.ceil(HOLD_CYCLES * TREF / HOLD_FB_PERIOD)) + 1
    ref = [T0 + k * TREF for k in range(HOLD_CYCLES + 1)]
    fbd = [T0 + HOLD_FB_DELAY + k * HOLD_FB_PERIOD for k in range(n_fb)]
    t_end = T0 + HOLD_CYCLES * TREF
    deck = (f"* pump bench: hold, the 0.60 V preset on the pump's own C_lf against a running detector (L1)\n"
            + sr.preamble(stdcells=True) +
            ".option method=trap\n"
            f"vdd vdd 0 {vdd}\nvddp vddp 0 {vdd}\n"
            f"vhold hold 0 {vdd}\nvs1 vsel1 0 0\nvs0 vsel0 0 {vdd}\n"
            + clocks(ref, fbd, vdd) +
            "xpfd ref fbd hold up upb dn dnb near vddp 0 pfd\n"
            + pump_and_bias(vdd, "vsel1", "vsel0", "hold") +
            ".control\nset num_threads=1\n"
            f"tran 1p {t_end + 0.2e-9:.6e} 0 {TMAX_HOLD}\n"
            "wrdata hold.txt v(vctrl) v(vpre_mid) v(ref) v(fbd)\n"
            ".endc\n.end\n")
    sr.run(deck, "hold")
    a = sr.load("hold.txt")
    t, vc, vpre, vr, vf = a[:, 0], a[:, 1], a[:, 3], a[:, 5], a[:, 7]
    # the detector must have run: every reference and feedback edge reached its pin
    n_r = wave.crossings(t, vr, vdd / 2, True).size
    n_f = wave.crossings(t, vf, vdd / 2, True).size
    if n_r < HOLD_CYCLES or n_f < int(HOLD_CYCLES / 1.1):
        raise sr.BenchError(f"hold deck: only {n_r} reference and {n_f} feedback edges reached the detector")
    return wave.max_departure(t, vc, float(vpre[0]), 0.0, t_end), float(vpre[0])


def body():
    c = sr.corner()
    vdd = c["vdd"]
    # a mismatch sample (signoff's samples: $SIGNOFF_SEED set) is judged on spe_ps alone (row static_phase_error):
    # it runs the dc and charge decks, not the hold and window decks, which only the nominal corners judge
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    # 1. the pump's currents and C_lf, switches held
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

    if not sample:
        window_and_hold(vdd)

    # 4. net charge at the three control voltages; pulses at zero offset in each, the rest at 0.60 V
    charge_figures(vdd, icp, sample)


def window_and_hold(vdd):
    # 2. hold against a running detector (L1)
    drift, vpre = hold_drift(vdd)
    sr.emit("hold_drift_mv", drift * 1e3)
    sr.emit("vpre_mid_v", vpre)

    # 3. window: coarse bracket of each edge, then 2 ps steps inside it, then near at +/-2 Tw
    ramp = [0.0, 0.0] + list(COARSE) + list(-COARSE)
    nears = window_run("window", ramp, vdd)
    n = len(COARSE)
    near0 = nears[1]
    bp = wave.window_edge(COARSE, nears[2:2 + n])
    bm = wave.window_edge(COARSE, nears[2 + n:])
    fine_p = list(np.arange(bp[0] + FINE_STEP, bp[1] - FINE_STEP / 2, FINE_STEP))
    fine_m = list(np.arange(bm[0] + FINE_STEP, bm[1] - FINE_STEP / 2, FINE_STEP))
    nears = window_run("edges", [0.0] + fine_p + [-o for o in fine_m], vdd)
    fp = nears[1:1 + len(fine_p)]
    fm = nears[1 + len(fine_p):]
    ep = wave.window_edge([bp[0]] + fine_p + [bp[1]], [1] + fp + [0])
    em = wave.window_edge([bm[0]] + fine_m + [bm[1]], [1] + fm + [0])
    tw_p, tw_m = 0.5 * (ep[0] + ep[1]), 0.5 * (em[0] + em[1])
    tw = min(tw_p, tw_m)
    nears = window_run("twice", [0.0, 2 * tw, 2 * tw, -2 * tw, -2 * tw], vdd)
    near_p2, near_m2 = nears[2], nears[4]
    sr.emit("near_at_0", near0)
    sr.emit("near_at_plus2tw", near_p2)
    sr.emit("near_at_minus2tw", near_m2)
    sr.emit("tw_ps", tw * 1e12)
    sr.emit("tw_plus_ps", tw_p * 1e12)
    sr.emit("tw_minus_ps", tw_m * 1e12)


def charge_figures(vdd, icp, sample=False):
    """Net charge and static phase error at each control voltage; at 0.60 V also the pulses at +1 ns and -1 ns
    (skew, power), which a mismatch sample leaves out (it is judged on spe_ps alone: about 2 s of 25 a sample)."""
    base = [0.0, 0.0, -D_SPE, -D_SPE, D_SPE, D_SPE]
    spe, pulses0 = {}, []
    for vc in VCTRL:
        title = f"v{int(round(vc * 100)):03d}"
        extra = [1e-9, -1e-9] if vc == 0.60 and not sample else []
        w = simulate(title, base + extra, vc, vdd, TMAX_CHARGE)
        ks = (3, 1, 5)
        q = [charge(w, k) for k in ks]
        offs = [pin_offset(w, k, vdd) for k in ks]
        spe[vc], slope = wave.zero_charge_offset(q, offs)
        sr.emit(f"spe_ps_at_{int(round(vc * 100)):03d}", spe[vc] * 1e12)
        sr.emit(f"icp_ua_at_{int(round(vc * 100)):03d}", slope * 1e6)   # the slope at the zero
        up0, _ = pulse(w, "up", 1, vdd)
        dn0, _ = pulse(w, "dn", 1, vdd)
        pulses0 += [up0, dn0]
        if vc == 0.60 and not sample:
            up60, dn60 = up0, dn0
            skew = current_start(w, 6, +1, icp, vdd) - current_start(w, 7, -1, icp, vdd)
            upp, _ = pulse(w, "up", 6, vdd)
            dnm, _ = pulse(w, "dn", 7, vdd)
            sel = (w["t"] > cycle_start(1)) & (w["t"] < cycle_start(1) + TREF)
            pw = -float(np.mean(w["iddp"][sel])) * vdd

    sr.emit("spe_ps", max(abs(s) for s in spe.values()) * 1e12)
    sr.emit("min_pulse_ps", max(pulses0) * 1e12)
    if sample:
        return
    sr.emit("up_pulse_ps_at_0", up60 * 1e12)
    sr.emit("dn_pulse_ps_at_0", dn60 * 1e12)
    sr.emit("updn_skew_ps", skew * 1e12)
    sr.emit("up_pulse_ps_at_plus1ns", upp * 1e12)
    sr.emit("dn_pulse_ps_at_minus1ns", dnm * 1e12)
    sr.emit("pfd_power_uw", pw * 1e6)


def guarded():
    """A measurement that cannot decide (ValueError from meas.wave) fails the bench like a failed simulation."""
    try:
        body()
    except ValueError as exc:
        raise sr.BenchError(f"measurement undecided: {exc}") from exc


if __name__ == "__main__":
    sr.main(guarded)
