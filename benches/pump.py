"""pump bench: static phase error of the detector and charge pump, and the detector's pulses and lock window.

The transistor pfd drives the transistor cp, biased by the transistor bias block (pd = 0); the cp's presets
are left open (vsel1 = vsel0 = hold = 0) and an ideal source holds vctrl. ref and fbd are clean 200 MHz edges
with a chosen offset per reference cycle, offset = t(fbd) - t(ref): positive means ref leads (up is longer).

Decks, one ngspice run at a time:
  window    the pfd alone (the window is its own: the samplers tap the flip-flops, not the outputs), 10 fF
            on each output; near read at the end of each cycle while the offset steps 30 to 130 ps by
            10 ps on each side: the bracket of each window edge.
  edges     the pfd alone: 2 ps steps inside each bracket; Tw is the smaller of the two edges.
  twice     the pfd alone: near at +2 Tw and -2 Tw, two cycles each, the second read.
  v060      vctrl 0.60 V; offsets 0, -D, +D (two cycles each, the second measured: the pump's nodes
            settle in one) for the net charge; up and dn pulses at 0; up at +1 ns and dn at -1 ns.
  v045, v075  the same charge cycles at 0.45 V and 0.75 V.
The window decks need no charge, only the flip-flops' decisions: time steps under tolerance control
(reltol 1e-4, which decides as a 3 ps ceiling does to 1 ps). The charge decks keep a 20 ps ceiling
(the zero moves 0.3 ps against a 5 ps ceiling).
Net charge per cycle Q(offset) is the integral of the current into the vctrl source over one whole period;
the static phase error is the offset where Q crosses zero, interpolated between the two of
Q(-D), Q(0), Q(+D) that bracket it.
spe_ps is the largest magnitude of the three.
"""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import spicerun as sr  # noqa: E402
from meas import wave  # noqa: E402

TREF = 5e-9                      # 200 MHz reference
TEDGE = 30e-12                   # input edge, 0 to vdd
T0 = 2e-9                        # first reference edge
D_SPE = 20e-12                   # charge offsets: inside the overlap of both pulses, Q is linear there
VCTRL = (0.45, 0.60, 0.75)
COARSE = np.arange(30e-12, 131e-12, 10e-12)    # window ramp, each side: ff about 50 ps, ss about 95 ps
FINE_STEP = 2e-12
TMAX_CHARGE = "20p"              # charge cycles: 250 steps a period at least, dense on the edges
WINDOW_STEPS = ("100p", "reltol=1e-4")
CLOAD_WINDOW = "10f"
RLOAD_UNUSED = "12k"             # unused bias outputs into 12 kohm: their pins sit near 0.6 V as in the chip


def sources(offsets, vdd):
    """PWL ref and fbd: one rising edge per cycle, half-period high; fbd shifted by offsets[k]."""
    def pwl(name, node, edges):
        pts = ["0 0"]
        for t in edges:
            pts += [f"{t:.6e} 0", f"{t + TEDGE:.6e} {vdd}", f"{t + TREF / 2:.6e} {vdd}",
                    f"{t + TREF / 2 + TEDGE:.6e} 0"]
        return f"{name} {node} 0 pwl({' '.join(pts)})\n"
    ref = [T0 + k * TREF for k in range(len(offsets))]
    fbd = [T0 + k * TREF + o for k, o in enumerate(offsets)]
    return pwl("vref", "ref", ref) + pwl("vfbd", "fbd", fbd)


def deck(title, offsets, vctrl, vdd, tmax, opts=""):
    tstop = T0 + len(offsets) * TREF - 0.5e-9
    return (f"* pump bench: {title}\n" + sr.preamble(stdcells=True) +
            f".option method=trap {opts}\n"
            f"vdd vdd 0 {vdd}\n"
            f"vddp vddp 0 {vdd}\n"
            + sources(offsets, vdd) +
            "xpfd ref fbd up upb dn dnb near vddp 0 pfd\n"
            "xcp up upb dn dnb ib_cp vpre_lo vpre_mid vpre_hi 0 0 0 vctrl vdd 0 cp\n"
            "xbias 0 ib_cp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar vdd 0 bias\n"
            "cvvar vvar 0 1p\n"
            + "".join(f"rl_{p} ib_{p} 0 {RLOAD_UNUSED}\n" for p in ("vco", "div", "buf", "vcdl")) +
            f"vctrl vctrl 0 {vctrl}\n"
            ".control\nset num_threads=1\n"
            f"tran 1p {tstop:.6e} 0 {tmax}\n"
            f"wrdata {title}.txt v(up) v(upb) v(dn) v(dnb) v(near) i(vctrl) i(vddp)\n"
            ".endc\n.end\n")


def window_deck(title, offsets, vdd):
    tstop = T0 + len(offsets) * TREF - 0.5e-9
    tmax, opts = WINDOW_STEPS
    return (f"* pump bench: {title}, the detector alone\n" + sr.preamble(stdcells=True) +
            f".option method=trap {opts}\n"
            f"vddp vddp 0 {vdd}\n"
            + sources(offsets, vdd) +
            "xpfd ref fbd up upb dn dnb near vddp 0 pfd\n"
            + "".join(f"c{n} {n} 0 {CLOAD_WINDOW}\n" for n in ("up", "upb", "dn", "dnb")) +
            ".control\nset num_threads=1\n"
            f"tran 1p {tstop:.6e} 0 {tmax}\n"
            f"wrdata {title}.txt v(near)\n"
            ".endc\n.end\n")


def window_run(title, offsets, vdd):
    """near (1 or 0) at the end of each cycle."""
    sr.run(window_deck(title, offsets, vdd), title)
    a = sr.load(f"{title}.txt")
    w = {"t": a[:, 0], "near": a[:, 1]}
    return [near_after(w, k, vdd) for k in range(len(offsets))]


def simulate(title, offsets, vctrl, vdd, tmax, opts=""):
    sr.run(deck(title, offsets, vctrl, vdd, tmax, opts), title)
    a = sr.load(f"{title}.txt")
    w = {"t": a[:, 0]}
    for k, n in enumerate(("up", "upb", "dn", "dnb", "near", "ictrl", "iddp")):
        w[n] = a[:, 2 * k + 1]
    return w


def cycle_start(k):
    return T0 + k * TREF - 1e-9        # one whole period from 1 ns before the reference edge


def charge(w, k):
    return wave.integrate(w["t"], w["ictrl"], cycle_start(k), cycle_start(k) + TREF)


def near_after(w, k, vdd):
    """near as 1 or 0 at the end of cycle k (sampled at both edges + Tw, long settled by then)."""
    v = float(np.interp(cycle_start(k) + TREF - 0.2e-9, w["t"], w["near"]))
    if 0.2 * vdd < v < 0.8 * vdd:
        raise sr.BenchError(f"near undecided ({v:.3f} V) in cycle {k}")
    return 1 if v > vdd / 2 else 0


def pulse(w, name, k, vdd):
    """Width and rising edge (from the reference edge) of the first high pulse of `name` in cycle k."""
    lo, hi = cycle_start(k), cycle_start(k) + TREF
    s = (w["t"] >= lo) & (w["t"] <= hi)
    r = wave.crossings(w["t"][s], w[name][s], vdd / 2, True)
    f = wave.crossings(w["t"][s], w[name][s], vdd / 2, False)
    if r.size == 0 or not np.any(f > r[0]):
        raise sr.BenchError(f"no whole {name} pulse in cycle {k}")
    return f[f > r[0]][0] - r[0], r[0] - (T0 + k * TREF)


def window_edge(offs, near):
    """Midpoint between the last offset with near = 1 and the first with near = 0 (offsets ascending)."""
    offs, near = np.asarray(offs), np.asarray(near)
    zeros = np.nonzero(near == 0)[0]
    if zeros.size == 0 or zeros[0] == 0:
        raise sr.BenchError(f"near does not change inside the ramp {offs[0]*1e12:.0f}..{offs[-1]*1e12:.0f} ps")
    i = zeros[0]
    return offs[i - 1], offs[i]


def spe_from(qs, offs):
    """Zero of Q(offset), piecewise linear through the three points (the slope is Iup above zero, Idn below)."""
    (qm, q0, qp), (om, o0, op) = qs, offs
    if not (qm < q0 < qp):
        raise sr.BenchError("net charge does not rise with the offset: the pump or detector is wrong")
    if q0 > 0:
        return o0 - q0 * (o0 - om) / (q0 - qm), (q0 - qm) / (o0 - om)
    return o0 - q0 * (op - o0) / (qp - q0), (qp - q0) / (op - o0)


def body():
    c = sr.corner()
    vdd = c["vdd"]

    # 1. window: coarse bracket of each edge, then 2 ps steps inside it, then near at +/-2 Tw
    ramp = [0.0, 0.0] + list(COARSE) + list(-COARSE)
    nears = window_run("window", ramp, vdd)
    n = len(COARSE)
    near0 = nears[1]
    bp = window_edge(COARSE, nears[2:2 + n])
    bm = window_edge(COARSE, nears[2 + n:])
    fine_p = list(np.arange(bp[0] + FINE_STEP, bp[1] - FINE_STEP / 2, FINE_STEP))
    fine_m = list(np.arange(bm[0] + FINE_STEP, bm[1] - FINE_STEP / 2, FINE_STEP))
    nears = window_run("edges", [0.0] + fine_p + [-o for o in fine_m], vdd)
    fp = nears[1:1 + len(fine_p)]
    fm = nears[1 + len(fine_p):]
    ep = window_edge([bp[0]] + fine_p + [bp[1]], [1] + fp + [0])
    em = window_edge([bm[0]] + fine_m + [bm[1]], [1] + fm + [0])
    tw_p, tw_m = 0.5 * (ep[0] + ep[1]), 0.5 * (em[0] + em[1])
    tw = min(tw_p, tw_m)
    nears = window_run("twice", [0.0, 2 * tw, 2 * tw, -2 * tw, -2 * tw], vdd)
    near_p2, near_m2 = nears[2], nears[4]

    # 2. net charge at the three control voltages; pulses at 0.60 V
    base = [0.0, 0.0, -D_SPE, -D_SPE, D_SPE, D_SPE]
    q, spe = {}, {}
    for v in VCTRL:
        title = f"v{int(round(v * 100)):03d}"
        extra = [1e-9, -1e-9] if v == 0.60 else []
        w = simulate(title, base + extra, v, vdd, TMAX_CHARGE)
        q[v] = [charge(w, k) for k in (3, 1, 5)]
        if v == 0.60:
            up0, up0_t = pulse(w, "up", 1, vdd)
            dn0, dn0_t = pulse(w, "dn", 1, vdd)
            upp, _ = pulse(w, "up", 6, vdd)
            dnm, _ = pulse(w, "dn", 7, vdd)
            sel = (w["t"] > cycle_start(1)) & (w["t"] < cycle_start(1) + TREF)
            pw = -float(np.mean(w["iddp"][sel])) * vdd

    for v in VCTRL:
        spe[v], slope = spe_from(q[v], [-D_SPE, 0.0, D_SPE])
        sr.emit(f"spe_ps_at_{int(round(v * 100)):03d}", spe[v] * 1e12)
        sr.emit(f"icp_ua_at_{int(round(v * 100)):03d}", slope * 1e6)   # the slope at the zero
    sr.emit("spe_ps", max(abs(s) for s in spe.values()) * 1e12)
    sr.emit("near_at_0", near0)
    sr.emit("near_at_plus2tw", near_p2)
    sr.emit("near_at_minus2tw", near_m2)
    sr.emit("tw_ps", tw * 1e12)
    sr.emit("tw_plus_ps", tw_p * 1e12)
    sr.emit("tw_minus_ps", tw_m * 1e12)
    sr.emit("up_pulse_ps_at_0", up0 * 1e12)
    sr.emit("dn_pulse_ps_at_0", dn0 * 1e12)
    sr.emit("updn_skew_ps", (up0_t - dn0_t) * 1e12)
    sr.emit("up_pulse_ps_at_plus1ns", upp * 1e12)
    sr.emit("dn_pulse_ps_at_minus1ns", dnm * 1e12)
    sr.emit("pfd_power_uw", pw * 1e6)


if __name__ == "__main__":
    sr.main(body)
