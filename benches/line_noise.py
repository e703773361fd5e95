"""The delay line's noise for the jitter estimate (design review K4): its bias as an equivalent noise on vctrl, and
its own stages' edge jitter. The model bench calls bias() and stages() once a corner, at the chosen code and lock
voltage; each runs plain ngspice decks in $SIGNOFF_DIR through benches/spicerun.py (a memo inside this bench's run only: nothing is kept between runs).

  bias(vdd, code, v_lock, tag)   -> {"f": Hz, "s_veq": V^2/Hz, "parts": {name: V^2/Hz}, ...}
  stages(vdd, code, v_lock, tag) -> {"sigma": s rms per feedback edge, ...}

Method (all decks hold one copy of the line on its own bias cell, as the vcdl bench sets it up: benches/vcdl.py
line(), spice/held.spice's line_held: the line part that benches/spicerun.py block_parts cuts from the drawn block's
extraction, with the detector's input buffer on fbd, the deck's source on vctrl; the detector's and pump's other
devices are not in the deck, and the input buffer's noise, if any, falls in "other"):

1. Ramp (transient, `linenoise_ramp_*`, stopped once the second pulse is through): the line at the code and v_lock
   passes two 200 MHz pulses; on the second rising input edge, each stage's output ramp is read: t_tr, the time its
   starving current takes to move the output from the rail to vdd/2 (the 5 %-50 % interval of the ramp,
   extrapolated to the rail as a straight ramp: ramp_time()), and the voltage on the starving devices' drains
   (n1..n8, p1..p8) over that interval. A rising edge at `out` (the edge the detector uses) is four falling stage
   outputs (s1, s3, s5, s7: the NMOS starving pair sets them) and four rising ones (s2 .. s8: the PMOS pair), then
   outb falling and out rising in the unstarved buffer.

2. Gains (op and .ac at 1 kHz, `linenoise_gain_*`): replica starving devices, added in the deck (never in the cell)
   on the line's own gate lines, as one stage's NMOS pair (MSN1 on vbnd, MSNF1 on vbnf) and PMOS pair (MSP1 on
   vbpd, MSPF1 on vbpf), each every finger of that device as the extraction draws it (replicas(): sizes and drain
   and source areas as extracted, each stage's fingers checked equal to stage 1's), each drain held at the ramp's
   mean drain voltage of its type by a source that senses its current. The op gives the pairs' currents I_n, I_p;
   the .ac from vctrl gives their gains g_n, g_p (A/V, signed).

3. Noise (`linenoise_noise_*`): the same deck with the four sensed currents summed into one output by noiseless
   CCVS (H elements), out = w_n (i_nd + i_nf) + w_p (i_pd + i_pf), w = c / g (weights()), where c_n, c_p are the
   shares of the line's delay gain that pass through the NMOS and the PMOS pairs, c_n + c_p = 1. The output's gain
   from vctrl is then 1 at low frequency (checked: the deck's .ac of out must be 1 within 2 %), so its noise is the
   equivalent noise on vctrl, and the NMOS and PMOS currents' correlation (both come from ib_vcdl) is kept.
   ESTIMATE: c_n = a_n |g_n| / (a_n |g_n| + a_p |g_p|), a = T / I with T the sum of the ramp times t_tr of the
   stages that pair sets: a stage's delay taken as t_tr = C (vdd/2) / I, so dD = -t_tr dI / I. The same model gives
   Kd_est = a_n |g_n| + a_p |g_p|, printed beside the bench's measured Kd as a check of it (about 10 % low at tt).
   The delay noise is Kd^2 s_veq with the measured Kd.

   Parts (ngspice's noise per device, with ptspersum = 1; each a PSD at the output, the devices' sources being
   independent; the extraction's devices classed by the nets their channels join, PART_NETS): "dc" the DC branch of
   the line (ib_vcdl's diode to the filtered gate lines vbnd, vbpd), "fast" the fast chain (vctrl's V-to-I, its
   diodes, the standing current and the trim legs to vbnf, vbpf), "bias" the bias cell (ib_vcdl and its core),
   "stage_flicker" the replica devices' own flicker, and "other" the rest of the deck (its loads, the source's
   resistor, the line's idle devices, the held detector and pump): total minus the listed parts.
   The replica devices' own noise is not common to the stages: each of the four stages of a type has its own pair, so
   that part is scaled by 1/4 (independent stages: 4 a_1^2 S against (4 a_1)^2 S if common), and only its flicker
   (the device's noise less its white level, taken at F_WHITE) is kept here, the white part being the stages' edge
   jitter of stages(). ESTIMATE: a stage's flicker is taken at its ramp's bias point though the device conducts
   only during its ramp.
   s_veq = dc + fast + bias + stage_flicker / 4 + other.

4. stages(): per stage sigma^2 = S_i t_tr / (2 I^2) (edge_sigma2): S_i the pair's own white current noise at the
   ramp's drain voltage (the replicas' per-device noise at F_WHITE, divided by the weight squared), I the pair's
   current, t_tr its ramp time; summed over the eight stages and the output buffer's two inverters. ESTIMATE for the
   buffer: its devices are taken fully on (gate at the rail, drain at vdd/2; replicas of MNO1 and MPO2) though their input is the last stage's ramp; their share is small. The kit NAND gates at the line's
   input (unstarved, 20-40 ps edges) are not counted.

jitter_rms() is the line's share of the output's jitter (seconds rms), integral over 10 kHz-100 MHz of
(Kd^2 s_veq + 2 sigma^2 / fref) |Hz(f)|^2, Hz the sampled closed loop of model/loop.py. That integral leaves out the
bias noise above fref/2, which the edges sample and fold into the band: folded_psd() gives an ESTIMATE of it from
s_veq up to F_STOP ("f_wide", "s_veq_wide" of bias()), each edge taken to average the current over the line's delay
D (a rectangular window, |sinc(f D)|^2).
Any failed simulation, missing vector or undecided measurement raises (spicerun.BenchError or ValueError).
"""
import functools
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import spicerun as sr  # noqa: E402
import vcdl  # noqa: E402
from meas import noisefile  # noqa: E402
from meas import wave  # noqa: E402

F_LO, F_HI = 1e4, 1e8            # the jitter band
F_WHITE = 1e9                    # the replica devices' white level is read here: flat within 2 % from 100 MHz to 1 GHz at tt,
                                 # their flicker 3x lower at 100 MHz (the PMOS rises 15 % by 3 GHz with its gate noise)
PTS_DEC = 20                     # noise points a decade
F_STOP = 1e10                    # the sweep's top, above F_WHITE
N_PER_TYPE = 4                   # stages a rising edge at `out` passes with each pair type (s1,3,5,7 NMOS; s2..8 PMOS)
TMAX_RAMP = 10e-12               # step ceiling of the ramp deck (ramps of 200-300 ps)
GAIN_TOL = 0.02                  # the weighted output's gain from vctrl must be 1 within this

# The line in the decks: vcdl.line()'s held line xl_0 (spice/held.spice line_held), its extracted line part xl_0.xblk;
# Magic names the line's inner nets by the level's instance, xvcdl_NET (NET as in cells/vcdl.sch). The line's ports
# are the block's: in = fbin, out = fbd, and vctrl, t3..t0, ring, ib_vcdl, vdd, vss.
LINE = "xl_0.xblk"
NET = "xvcdl_"


def line_node(net):
    """The deck's name of one of the line's inner nets (cells/vcdl.sch's name), or of its output (out: fbd)."""
    return "o_0" if net == "out" else f"{LINE}.{NET}{net}"


# The replicas copy one stage's starving pairs (MSN1/MSNF1 on vbnd/vbnf from n1, MSP1/MSPF1 on vbpd/vbpf from p1) and
# the output buffer's switching devices (MNO1 on s8 from outb, for outb falling; MPO2 on outb from out, for out rising),
# as the extraction draws them: every finger of the device (model, gate, its drain net and the supply), sizes and
# drain/source areas as extracted (replicas()); every stage's pair must have stage 1's fingers. The buffer's gates are
# held at the rail that turns them on. key: (model, gate net, drain net with {k} for the stage, supply).
REPLICA_OF = {"nd": ("sg13_lv_nmos", "vbnd", "n{k}", "vss"), "nf": ("sg13_lv_nmos", "vbnf", "n{k}", "vss"),
              "pd": ("sg13_lv_pmos", "vbpd", "p{k}", "vdd"), "pf": ("sg13_lv_pmos", "vbpf", "p{k}", "vdd"),
              "bn": ("sg13_lv_nmos", "s8", "outb", "vss"), "bp": ("sg13_lv_pmos", "outb", "out", "vdd")}
REPLICA_GATE = {"bn": "vdd", "bp": "0"}
W_BUFFER = 1e-3                  # V/A: the buffer replicas' weight in the noise output (read back per device;
                                 # their share of the output is about 1e-26 V^2/Hz against 1e-15 and more)

# The line's devices by part, told by the nets their channels join (a MOS device's drain and source, a resistor's two
# ends; the supplies and the line's input ports left out; names as in cells/vcdl.sch, out = fbd). The extraction has
# no device names of the schematic, so the parts are its nets: "dc" the DC branch (MNR, MN0, MPD, RPF, MPB, the trim
# legs MSWk/RTk/MPTk, MNB, RNF, MNM, MPBD, RPF2 and their resistors), "fast" the fast chain (MFA, MFB, MPF, MPFB, MNF,
# MNFM, MPFD, RSF, MNS, MPY, the trim legs MSFk/MPFk and their resistors), "idle" the devices idle at DC (the start
# timer MPTM/MNT, the stages, the output buffer, the kit gates at the input and the ring). A device of the line (one
# with a terminal on a net of the line) whose channel nets lie in none of these sets, or in two, stops the bench:
# a changed cell must be classed here.
PART_NETS = {
    "dc": {"nr", "n0", "vpd", "zd", "vpdf", "zb", "vbnd0", "vbnd", "vbpd0", "vbpd"} | {f"{p}{k}" for p in "yz"
                                                                                     for k in range(4)},
    "fast": {"vpf", "nfa", "nfb", "vbnf", "vbpf", "vbs", "ns", "zy"} | {f"yf{k}" for k in range(4)},
    "idle": ({"vt", "zt", "outb", "out", "ringb", "na", "nb", "lin", "en", "vtb", "xg1_net1", "xg2_net1", "xg3_net1"}
             | {f"{p}{k}" for p in "snp" for k in range(1, 9)}),
}
# ngspice's name of a device's total noise in the noise1 plot, by its model (kit 0.3.0, ngspice 45)
NOISE_NAME = {"sg13_lv_nmos": "onoise_n.{p}.nsg13_lv_nmos", "sg13_lv_pmos": "onoise_n.{p}.nsg13_lv_pmos",
              "rppd": "onoise_n.{p}.nr1", "pnpmpa": "onoise_q.{p}.qpnpmpa", "cap_cmim": None}


# ---- arithmetic (tests/test_line_noise.py) ----------------------------------------------------------------------

def ramp_time(t, v, vdd, rising, t_after):
    """The ramp time t_tr of the first output transition after t_after: the 5 %-50 % interval (from the rail it
    leaves to vdd/2), taken as a straight ramp and extrapolated to the whole rail-to-half swing (divided by 0.9).
    Returns (t_tr, t5, t50). Raises when the output makes no such transition."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    l5 = 0.05 * vdd if rising else 0.95 * vdd
    t50 = wave.crossings(t, v, vdd / 2, rising)
    t50 = t50[t50 > t_after]
    if t50.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} transition after {t_after:.4e} s")
    t5 = wave.crossings(t, v, l5, rising)
    t5 = t5[(t5 > t_after) & (t5 <= t50[0])]
    if t5.size == 0:
        raise ValueError("the transition does not start from the rail after the given time")
    return (t50[0] - t5[-1]) / 0.9, t5[-1], t50[0]


def edge_sigma2(s_i, t_tr, i):
    """Variance (s^2) of one edge's timing from a white current noise of one-sided density s_i (A^2/Hz) integrated
    over the ramp t_tr by the current i: the charge's variance is (s_i / 2) t_tr, and a charge error dq moves the
    crossing by dq / i."""
    if not (s_i >= 0 and t_tr > 0 and i != 0):
        raise ValueError(f"edge_sigma2 needs s_i >= 0, t_tr > 0, i != 0 (got {s_i}, {t_tr}, {i})")
    return s_i * t_tr / (2 * i * i)


def weights(g_n, g_p, i_n, i_p, t_n, t_p):
    """(w_n, w_p, kd_est): out = w_n i_n + w_p i_p has unit gain from vctrl, the pairs' shares c = a |g| / sum a |g|
    with a = T / |I| (a stage's delay t_tr = C (vdd/2) / I: dD = -t_tr dI / I); kd_est = sum a |g| (s/V)."""
    if not (g_n and g_p and i_n and i_p and t_n > 0 and t_p > 0):
        raise ValueError(f"weights need non-zero gains and currents and positive times "
                         f"({g_n}, {g_p}, {i_n}, {i_p}, {t_n}, {t_p})")
    a_n, a_p = t_n / abs(i_n), t_p / abs(i_p)
    kd_est = a_n * abs(g_n) + a_p * abs(g_p)
    c_n, c_p = a_n * abs(g_n) / kd_est, a_p * abs(g_p) / kd_est
    return c_n / g_n, c_p / g_p, kd_est


def hz_sampled(lp, f):
    """|Hz|^2 of the sampled closed loop (model/loop.py), Hz(z) = g A z / (z - 1)^2 / (1 + L(z)) on
    z = exp(j 2 pi f / fref): from a timing error at the detector to the divided output's timing."""
    from model import loop
    g, a, _ = loop.z_coeffs(lp)
    th = 2 * np.pi * np.asarray(f, float) / lp.fref
    z = np.exp(1j * th)
    hz = g * a * z / (z - 1) ** 2 / (1 + loop._lz(lp, th))
    return np.abs(hz) ** 2


def jitter_rms(f, s_veq, kd, sigma_st, fref, hz2, f_lo=F_LO, f_hi=F_HI, points=4000):
    """The line's share of the output's timing jitter, s rms: sqrt of the integral over f_lo..f_hi of
    (kd^2 s_veq(f) + 2 sigma_st^2 / fref) |Hz(f)|^2 df. s_veq (V^2/Hz) on the grid f is interpolated on log-log axes
    (meas/noisefile.py at); hz2 is a function of f giving |Hz|^2. Returns (rms, rms of the bias part, rms of the
    stages' part)."""
    fg = np.logspace(np.log10(f_lo), np.log10(f_hi), points)
    sv = noisefile.at(f, s_veq, fg)
    h2 = np.asarray(hz2(fg), float)
    a = np.trapezoid(kd * kd * sv * h2, fg)
    b = np.trapezoid(np.full_like(fg, 2 * sigma_st ** 2 / fref) * h2, fg)
    return float(np.sqrt(a + b)), float(np.sqrt(a)), float(np.sqrt(b))


def folded_psd(f_wide, s_wide, fref, d_line, f):
    """ESTIMATE of the noise above fref/2 that the edges fold onto f (0 < f < fref/2): the sum over m >= 1 of
    s(m fref - f) W(m fref - f) + s(m fref + f) W(m fref + f), W(x) = sinc^2(x d_line) (the current averaged over
    the line's delay), for every image within the spectrum's grid f_wide (log-log interpolation)."""
    f = np.asarray(f, float)
    if np.any(f <= 0) or np.any(f >= fref / 2):
        raise ValueError("folded_psd: f must lie within (0, fref/2)")
    if not d_line > 0:
        raise ValueError(f"folded_psd: the line's delay must be positive ({d_line})")
    top = np.asarray(f_wide, float)[-1]
    out = np.zeros_like(f)
    m = 1
    while m * fref - f.max() <= top:
        for x in (m * fref - f, m * fref + f):
            ok = x <= top
            if not ok.any():
                continue
            out[ok] += noisefile.at(f_wide, s_wide, x[ok]) * np.sinc(x[ok] * d_line) ** 2
        m += 1
    return out


def flicker_part(s, s_white):
    """A device's noise less its white level, never below zero (V^2/Hz or A^2/Hz)."""
    return np.maximum(np.asarray(s, float) - s_white, 0.0)


# ---- the decks -------------------------------------------------------------------------------------------------

def _subckt_lines(text, cell):
    """The joined lines of a subcircuit in the netlist (continuations joined), header and .ends left out."""
    m = re.search(rf"^\s*\.subckt\s+{cell}\s.*?^\s*\.ends", text, re.M | re.S | re.I)
    if not m:
        raise sr.BenchError(f"cell {cell} is not in the netlist")
    return sr._joined(m.group(0))[1:-1]


def _line_devices(text, cell):
    """[(instance name upper case, model lower case, nets)] of a subcircuit's X devices in the netlist."""
    out = []
    for ln in _subckt_lines(text, cell):
        toks = ln.split()
        if not toks or not toks[0][:1].lower() == "x":
            continue
        pos = [x for x in toks if "=" not in x]
        out.append((toks[0].upper(), pos[-1].lower(), [x.lower() for x in pos[1:-1]]))
    return out


def _net_name(net):
    """A block net as cells/vcdl.sch names it (xvcdl_vbnd -> vbnd, fbd -> out), or None if it is not the line's."""
    if net.startswith(NET):
        return net[len(NET):]
    return "out" if net == "fbd" else None


def line_part(model, nets):
    """The part (PART_NETS) of one extracted device of the block, or None if it is not the line's: a device is the
    line's when a terminal (for a MOS device its drain, gate or source) is one of the line's inner nets or out
    (fbd) is on its channel. Raises when a device of the line has its channel in no part or in two."""
    if model.startswith("sg13_lv_"):
        chan, other = (nets[0], nets[2]), (nets[1],)
    else:                                          # a resistor's or capacitor's two ends (the third a resistor's bulk)
        chan, other = tuple(nets[:2]), ()
    names = [_net_name(n) for n in chan]
    if not any(n and n != "out" for n in names + [_net_name(n) for n in other]) and "out" not in names:
        return None
    parts = {p for n in names if n for p, nets_p in PART_NETS.items() if n in nets_p}
    unknown = [n for n in names if n and not any(n in q for q in PART_NETS.values())]
    if unknown or len(parts) != 1:
        where = "no part" if not parts or unknown else "two parts"
        raise sr.BenchError(f"line noise: a {model} of the line on {' '.join(nets)} is in {where} (PART_NETS in "
                            "benches/line_noise.py)")
    return parts.pop()


def _noise_names(path, devices):
    """{instance: ngspice noise vector} of the devices that have noise (kit gates left to the rest)."""
    out = {}
    for inst, model, *_ in devices:
        if model.startswith("sg13g2_"):        # a kit gate (the bias cell's, if any): in "other"
            continue
        if model not in NOISE_NAME:
            raise sr.BenchError(f"{path}.{inst}: model {model} has no known noise vector name in benches/line_noise.py")
        if NOISE_NAME[model]:
            out[inst] = NOISE_NAME[model].format(p=f"{path}.{inst.lower()}")
    return out


def _tag(code, v, tag):
    return f"c{code:02d}_{int(round(v * 1e4)):04d}_{tag}"


@functools.lru_cache(maxsize=None)
def ramp(vdd, code, v, tag):
    """The line's ramps on its second rising input edge: {"stages": [(node, type 'n'/'p', t_tr)], "v_n", "v_p" (mean
    drain voltages of the starving devices over their ramps), "t_n", "t_p" (sums of t_tr by type)}."""
    name = f"linenoise_ramp_{_tag(code, v, tag)}"
    d = vcdl.head(vdd, f"line ramps, code {code}, vctrl {v} V") + vcdl.source("src", vdd, vcdl.T_FIRST, count=2)
    d += f"vc0 vc0 0 {v}\n" + vcdl.line("0", "src", "vc0", code) + vcdl.edge_counter("cnt0", "o_0", vdd)
    nodes = ["in_0"] + [line_node(f"{p}{k}") for k in range(1, 9) for p in "snp"] + [line_node("outb"), "o_0"]
    saves = [f"v({n})" for n in nodes]
    # the run ends once the second pulse is through (the output's rising edge read last), as the vcdl bench's sweep
    # decks do; T_SWEEP bounds it
    vcdl.run(vcdl.control(d, "5p", vcdl.T_SWEEP, TMAX_RAMP, name, saves, stop="v(cnt0) > 1.9"), name)
    col = vcdl.columns(f"{name}.dat")
    t = col["time"]
    tin = wave.crossings(t, col["v(in_0)"], vdd / 2, True)
    if tin.size < 2:
        raise sr.BenchError(f"{name}: the line's input gave {tin.size} rising edges of the 2 needed")
    t0 = tin[1]
    out = {"stages": [], "v_n": [], "v_p": [], "t_n": 0.0, "t_p": 0.0}
    try:
        prev = t0
        for k in range(1, 9):
            rising = k % 2 == 0                # s1 falls on a rising input (lin follows in through two NANDs)
            kind = "p" if rising else "n"
            t_tr, t5, t50 = ramp_time(t, col[f"v({line_node(f's{k}')})"], vdd, rising, prev)
            w = (t >= t5) & (t <= t50)
            if np.count_nonzero(w) < 3:
                raise ValueError(f"stage {k}: {np.count_nonzero(w)} samples over its ramp")
            out[f"v_{kind}"].append(float(np.mean(col[f"v({line_node(f'{kind}{k}')})"][w])))
            out[f"t_{kind}"] += t_tr
            out["stages"].append((f"s{k}", kind, t_tr))
            prev = t50 - 0.5 * t_tr            # the next stage starts before this one has crossed
        t_tr, _, t50 = ramp_time(t, col[f"v({line_node('outb')})"], vdd, False, prev)
        out["stages"].append(("outb", "bn", t_tr))
        t_tr, _, _ = ramp_time(t, col["v(o_0)"], vdd, True, t50 - 0.5 * t_tr)
        out["stages"].append(("out", "bp", t_tr))
    except ValueError as exc:
        raise sr.BenchError(f"{name}: {exc}")
    out["v_n"] = float(np.mean(out["v_n"]))
    out["v_p"] = float(np.mean(out["v_p"]))
    return out


def _fingers(devices, model, gate, drain, supply):
    """The extracted MOS lines (model, gate net, channel between drain and supply; names as in cells/vcdl.sch) as
    [(drain side first: True when the line's own drain is the drain net, params)], sorted."""
    out = []
    for _, mdl, nets in devices:
        if mdl != model or len(nets) < 4 or _net_name(nets[1]) != gate and nets[1] != gate:
            continue
        d, s = _net_name(nets[0]) or nets[0], _net_name(nets[2]) or nets[2]
        if {d, s} == {drain, supply} and d != s:
            out.append((d == drain, nets[4:]))
    return out


def _finger_sizes(fingers):
    """A finger set's sizes with its orientation taken out (the drain net's area and perimeter first), m counted:
    equal for two sets that are the same device."""
    out = []
    for at_drain, params in fingers:
        kv = dict(x.split("=", 1) for x in params if "=" in x)
        if not at_drain:
            kv["ad"], kv["as"], kv["pd"], kv["ps"] = kv.get("as"), kv.get("ad"), kv.get("ps"), kv.get("pd")
        m = int(float(kv.pop("m", "1")))
        out += [tuple(sorted(kv.items()))] * m
    return sorted(out)


def replicas(text):
    """{key: (gate net, model, [(at drain, params)])} of the replica devices, read from the extracted block's subckt
    pfd_cp_vcdl in the netlist text (REPLICA_OF: every finger of stage 1's device, or of the buffer's, as a line of
    params; at drain: the line's own drain terminal is the device's drain net). Raises if a device is missing or if
    a stage's fingers differ from stage 1's."""
    devices = []
    for ln in _subckt_lines(text, "pfd_cp_vcdl"):
        toks = ln.split()
        pos = [x for x in toks if "=" not in x]
        if toks and toks[0][:1] in "xX" and pos[-1].lower().startswith("sg13_lv_"):
            devices.append((toks[0], pos[-1].lower(), [x.lower() for x in pos[1:-1]] + [x for x in toks if "=" in x]))
    out = {}
    for key, (model, gate, drain, supply) in REPLICA_OF.items():
        stages = range(1, 9) if "{k}" in drain else (1,)
        first = None
        for k in stages:
            fing = _fingers(devices, model, gate, drain.format(k=k), supply)
            if not fing:
                raise sr.BenchError(f"line noise: no {model} on {gate} from {drain.format(k=k)} to {supply} in the "
                                    "extracted block")
            if first is None:
                first = fing
            elif _finger_sizes(fing) != _finger_sizes(first):
                raise sr.BenchError(f"line noise: the {key} device of stage {k} differs from stage 1's in its fingers: "
                                    "one replica cannot stand for them")
        gate_net = REPLICA_GATE.get(key, gate)
        out[key] = (gate_net, model, [(at_d, " ".join(p)) for at_d, p in first])
    return out


def _replica_deck(vdd, code, v, r, title, reps):
    """Head, the line at DC (input low), vctrl a source with ac 1, and the replicas (reps, from replicas()) with
    their sense sources vs_KEY (drains at the ramp's mean drain voltages; the buffer's at vdd/2): replica KEY is the
    lines xr_KEY_J, one a finger line of the extraction, their drains joined on dr_KEY."""
    d = vcdl.head(vdd, title) + vcdl.source("src", vdd, 0, count=0)
    d += f"vc0 vc0 0 dc {v} ac 1\n" + vcdl.line("0", "src", "vc0", code)
    drain = {"nd": r["v_n"], "nf": r["v_n"], "pd": r["v_p"], "pf": r["v_p"], "bn": vdd / 2, "bp": vdd / 2}
    for key, (gate, model, fingers) in reps.items():
        g = gate if gate in ("vdd", "0") else line_node(gate)
        rail = "0" if "nmos" in model else "vdd"
        for j, (at_d, params) in enumerate(fingers):
            ds = f"dr_{key} {g} {rail}" if at_d else f"{rail} {g} dr_{key}"
            d += f"xr_{key}_{j} {ds} {rail} {model} {params}\n"
        d += f"vs_{key} dr_{key} 0 dc {drain[key]:.5f}\n"
    return d


def _block_text():
    """The cell netlist as the decks include it (spicerun.cells_file: the extraction's parallel fingers merged), whose
    instance names the noise vectors carry."""
    return sr.cells_file().read_text(errors="replace")


@functools.lru_cache(maxsize=None)
def gains(vdd, code, v, tag):
    """{key: DC current (A, into the sense source's + node)}, {key: low-frequency gain from vctrl (A/V)}."""
    r = ramp(vdd, code, v, tag)
    name = f"linenoise_gain_{_tag(code, v, tag)}"
    d = _replica_deck(vdd, code, v, r, f"line replicas' currents and gains, code {code}, vctrl {v} V",
                      replicas(_block_text()))
    keys = list(REPLICA_OF)
    d += ".control\nset num_threads=1\noptran 0 0 0 10n 2u 0.5u\nop\n"
    d += "".join(f"let i_{k} = i(vs_{k})\n" for k in keys)
    d += "print " + " ".join(f"i_{k}" for k in keys) + "\n"
    d += "ac lin 1 1e3 1e3\n" + "".join(f"let g_{k} = real(i(vs_{k}))\n" for k in keys)
    d += "print " + " ".join(f"g_{k}" for k in keys) + "\n.endc\n.end\n"
    log = sr.run(d, name)
    cur = {k: sr.meas(log, f"i_{k}") for k in keys}
    gain = {k: sr.meas(log, f"g_{k}") for k in keys}
    return cur, gain


@functools.lru_cache(maxsize=None)
def _noise(vdd, code, v, tag):
    """Runs the noise deck: its weights, the total output noise, the per-device noise and the parts."""
    r = ramp(vdd, code, v, tag)
    cur, gain = gains(vdd, code, v, tag)
    i_n, i_p = cur["nd"] + cur["nf"], cur["pd"] + cur["pf"]
    g_n, g_p = gain["nd"] + gain["nf"], gain["pd"] + gain["pf"]
    try:
        w_n, w_p, kd_est = weights(g_n, g_p, i_n, i_p, r["t_n"], r["t_p"])
    except ValueError as exc:
        raise sr.BenchError(f"line noise, code {code}: {exc}")
    wt = {"nd": w_n, "nf": w_n, "pd": w_p, "pf": w_p, "bn": W_BUFFER, "bp": W_BUFFER}
    name = f"linenoise_noise_{_tag(code, v, tag)}"
    text = _block_text()
    reps = replicas(text)
    d = _replica_deck(vdd, code, v, r, f"line bias noise referred to vctrl, code {code}, vctrl {v} V", reps)
    keys = list(REPLICA_OF)
    prev = "0"
    for j, k in enumerate(keys):                 # out = sum w_k i(vs_k): noiseless CCVS in series
        node = "nout" if j == len(keys) - 1 else f"hs{j}"
        d += f"h_{k} {node} {prev} vs_{k} {wt[k]:.6e}\n"
        prev = node
    names = {}
    # the line's devices in the block by part (line_part; its idle devices and the detector's and pump's are left
    # to "other"), the bias cell's by name
    block = _line_devices(text, "pfd_cp_vcdl")
    vecs = _noise_names(LINE, block)
    for inst, model, nets in block:
        part = line_part(model, nets) if inst in vecs else None
        if part in ("dc", "fast"):
            names[(part, inst)] = vecs[inst]
    for inst, vec in _noise_names("xb_0", _line_devices(text, "bias")).items():
        names[("bias", inst)] = vec
    for k, (_, model, fingers) in reps.items():
        for j in range(len(fingers)):
            names[("replica", f"{k}.{j}")] = NOISE_NAME[model.lower()].format(p=f"xr_{k}_{j}")
    order = list(names)
    n_dec = int(round(np.log10(F_STOP / F_LO)))
    d += (".control\nset num_threads=1\noptran 0 0 0 10n 2u 0.5u\n"
          "ac lin 1 1e3 1e3\nlet gout = mag(v(nout))\nprint gout\n"
          f"noise v(nout) vc0 dec {PTS_DEC} {F_LO:.4e} {F_STOP:.4e} 1\nsetplot noise1\n"
          f"wrdata {name}_tot.dat onoise_spectrum\n")
    # the device vectors in files of 40 (a line of wrdata holds each vector's frequency and value)
    chunks = [order[i:i + 40] for i in range(0, len(order), 40)]
    for j, ch in enumerate(chunks):
        d += f"wrdata {name}_dev{j}.dat " + " ".join(names[c] for c in ch) + "\n"
    d += ".endc\n.end\n"
    log = sr.run(d, name)
    gout = sr.meas(log, "gout")
    if abs(gout - 1) > GAIN_TOL:
        raise sr.BenchError(f"{name}: the weighted output's gain from vctrl is {gout:.4f}, not 1 (weights wrong)")
    wd = pathlib.Path(sr.need_env("SIGNOFF_DIR"))
    try:
        f, (tot,) = noisefile.read(wd / f"{name}_tot.dat", 1)
        dev = {}
        for j, ch in enumerate(chunks):
            fj, vals = noisefile.read(wd / f"{name}_dev{j}.dat", len(ch))
            if fj.size != f.size or not np.allclose(fj, f):
                raise ValueError(f"{name}_dev{j}.dat: frequencies differ from the total's")
            for (cell, inst), val in zip(ch, vals):
                if cell == "replica":                # a replica's noise: its fingers' sum (independent devices)
                    key = ("replica", inst.split(".")[0])
                    dev[key] = dev.get(key, 0.0) + val ** 2
                else:
                    dev[(cell, inst)] = val ** 2
    except ValueError as exc:
        raise sr.BenchError(str(exc))
    return {"f": f, "total": tot ** 2, "dev": dev, "w": wt, "cur": cur, "gain": gain, "kd_est": kd_est,
            "g_n": g_n, "g_p": g_p, "i_n": i_n, "i_p": i_p, "gout": gout, "ramp": r}


def _white(f, s):
    """A spectrum's value at F_WHITE (the top of the sweep)."""
    return float(noisefile.at(f, s, [F_WHITE])[0])


def bias(vdd, code, v_lock, tag):
    """The line's bias noise as an equivalent noise on vctrl: {"f" (Hz, 10 kHz-100 MHz), "s_veq" (V^2/Hz), "parts"
    {dc, fast, bias, stage_flicker, other} (V^2/Hz, summing to s_veq), "kd_est" (s/V), "raw" (the deck's whole
    output, V^2/Hz), "f_wide" and "s_veq_wide" (the same to F_STOP, for folded_psd), "d_ramps" (s, the stages' ramp
    times summed: the starved part of the line's delay)}. See the module's docstring for what is an estimate."""
    v = round(v_lock, 4)
    nz = _noise(vdd, code, v, tag)
    f, dev = nz["f"], nz["dev"]
    band = (f >= F_LO * (1 - 1e-9)) & (f <= F_HI * (1 + 1e-9))
    parts = {"dc": 0.0, "fast": 0.0, "bias": 0.0}
    own = 0.0
    flick = 0.0
    for (cell, inst), s in dev.items():
        if cell in ("dc", "fast"):
            parts[cell] = parts[cell] + s
        elif cell == "bias":
            parts["bias"] = parts["bias"] + s
        elif cell == "replica":
            own = own + s
            if inst in ("nd", "nf", "pd", "pf"):
                flick = flick + flicker_part(s, _white(f, s))
    other = nz["total"] - parts["dc"] - parts["fast"] - parts["bias"] - own
    if np.any(other[band] < -0.02 * nz["total"][band]):
        raise sr.BenchError(f"line noise, code {code}: the devices' noise adds up to more than the output's "
                            f"({np.min(other[band] / nz['total'][band]):.3f} of it left): units or names wrong")
    parts["other"] = np.maximum(other, 0.0)
    parts["stage_flicker"] = flick / N_PER_TYPE
    wide = sum(np.asarray(p, float) for p in parts.values())
    parts = {k: np.asarray(p, float)[band] for k, p in parts.items()}
    s_veq = sum(parts.values())
    r = nz["ramp"]
    return {"f": f[band], "s_veq": s_veq, "parts": parts, "kd_est": nz["kd_est"], "raw": nz["total"][band],
            "gout": nz["gout"], "f_wide": f, "s_veq_wide": wide, "d_ramps": r["t_n"] + r["t_p"]}


def stages(vdd, code, v_lock, tag):
    """The line's own stages' edge jitter on the rising edge at `out`: {"sigma" (s rms), "per_stage" [(node, sigma)],
    "i" {type: A}, "s_i" {type: A^2/Hz}}."""
    v = round(v_lock, 4)
    nz = _noise(vdd, code, v, tag)
    f, dev, wt, cur = nz["f"], nz["dev"], nz["w"], nz["cur"]
    s_i = {}
    for kind, keys in (("n", ("nd", "nf")), ("p", ("pd", "pf")), ("bn", ("bn",)), ("bp", ("bp",))):
        s_i[kind] = sum(_white(f, dev[("replica", k)]) / wt[k] ** 2 for k in keys)
    i = {"n": nz["i_n"], "p": nz["i_p"], "bn": cur["bn"], "bp": cur["bp"]}
    per, total = [], 0.0
    for node, kind, t_tr in nz["ramp"]["stages"]:
        try:
            s2 = edge_sigma2(s_i[kind], t_tr, i[kind])
        except ValueError as exc:
            raise sr.BenchError(f"line stages, code {code}, {node}: {exc}")
        per.append((node, float(np.sqrt(s2))))
        total += s2
    return {"sigma": float(np.sqrt(total)), "per_stage": per, "i": i, "s_i": s_i}
