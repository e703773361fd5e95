"""loop and lock: the whole Woolatch loop at one corner (Woolatch architecture, Benches and views, `make loop`;
design review R8, R11, L6, L7, P4).

`benches/loop.py` (bench `loop`), at every corner:
 1. Fit. The oscillator is measured through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the osc bench's deck, at the
    same largest time step as the loop's transistor runs): the band whose frequency at 0.60 V lies nearest N*fref,
    and its curve fitted by a quadratic in vctrl about 0.60 V (f0, k1, k2), the frequency averaged over FIT_FROM to
    FIT_TO after the tank's kick, the span in which the ten transistor cycles run once the tank's bias nodes have
    settled. vctrl for exactly N*fref on that curve is the hand-over voltage. Icp and C_lf are measured on the cp
    cell at that voltage; the delay line's delay and gain at the trim code in use on the bias cell (the line driven
    by its tspc_div2, loaded by the detector and the ring prescaler). The trim code comes from trim_code() alone.
 2. Settling run. The Verilog-A oscillator and divider (va/vco_fb.va: a bounded quadrature state at fout/N,
    continuous-time only) with transistor pfd, cp, vcdl and bias settles from the fit's band, the preset nearest the
    hand-over voltage (hold, with the detector held cleared, then released) and a phase error. Settled: the
    two-cycle means of its last 20 errors lie within 5 ps. settled_error_ps is the magnitude of their mean. The same
    run then delays its reference by VA_STEP and runs VA_STEP_CYCLES more cycles (1 us): the reference step that the
    model is compared with.
 3. Ten transistor cycles (top spice/pll.spice, every block on transistors), one run. The tank is kicked by .ic as
    in the fit, vctrl starts from .ic and the detector is held cleared (its reset line switched to ground: the
    reference and the pump do nothing) while the tank's bias nodes settle for T_SETTLE (the oscillator still drifts
    by a few MHz over the next 200 ns at fixed vctrl: doc/failures.md, loop bench). A short held pre-run gives
    the .ic: vctrl moves by some mV from its .ic value once the tank swings (the varactors' charge), so vctrl starts
    that much below the hand-over voltage; it also gives the reference driver's delay. At T_SETTLE the run stops
    (ngspice's stop, alter and resume): from the last feedback edge seen, tA, the first feedback edge after the
    release is predicted at tA + 2 Tref (a loop at exactly N*fref); the reference is placed so that this edge would
    see the settled error with the reference delayed by STEP, and the detector is released 0.6 ns after the held
    edge at tA + Tref. Nothing ideal stays between blocks from then on: the release switch stays attached, open
    (1 Tohm to ground on the detector's reset line), and the reference comes through its kit driver.
    The hand-over miss (R8) is how far the first feedback edge after the release lies from its prediction: the
    frequency error of the held loop over two reference periods, at the hand-over vctrl. A miss over 5 ps is a
    failed run. The count: exactly one feedback edge in each of the ten reference cycles. The sign: the net charge
    rises with the error over the ten cycles (a line through charge against error, with a positive slope), and in
    every cycle whose error departs by more than 3 ps from that line's zero (the transistor loop's own equilibrium,
    which at ff lies about 5 ps from the settling run's), the pump's net charge in that cycle (vctrl's
    change, read as the mean over 20 tank periods after each cycle's pulses, which removes the varactors' ripple)
    has the departure's sign (a late feedback edge raises vctrl). A wrong count or sign is a failed run.
 4. Model comparison (model/plant.py, the loop's per-cycle difference equation), on this run's parameters: Icp,
    C_lf, f0, k1, k2, the line's d0 and kd, the divider's latency t_div (traced from the tank to the divided edge in
    the transistor run) and e_off (the settled error). (a) the ten transistor cycles against plant.run from the
    first cycle's error and vctrl, with e_off the transistor loop's own zero-charge error
    (cycles_zero_charge_error_ps: the zero of the line through the pump's net charge, read on vctrl, against these
    same ten errors in step 3), so (a) judges the plant's dynamics about the transistors' own equilibrium, not that
    equilibrium (design review L6 compares the equilibria); (b) the settling run's
    reference step against plant.run over 1 us (t_div = 0: the Verilog-A model emits the divided edge itself).
    step_error_pct is the larger of the two largest differences, as a share of their steps.
Prints settled_error_ps, correction_ps (the largest magnitude over the ten cycles of the pump's net charge per cycle,
as C_lf * dV / Icp), step_ps, count_ok, sign_ok, handover_miss_ps, step_error_pct (and its parts), power_mw (mean
supply power of the whole transistor loop over the ten cycles, the serializer load driven, the reference driver on
its own supply) and each part's CPU time (cpu_*_min, of the ngspice runs ended by then: with LOOP_WORKERS = 1
the settling run ends before the pre-run and falls into its line). If the settling run does not settle, the loop did not lock: the figures
printed are its own, with va_settled = 0: its largest detector error after the hold's release and its largest
correction per cycle after it (upper bounds, not settled figures), nothing is handed over, and the settling run is
ended before its reference step.
If its feedback edges stop altogether, no error can be read: that is a failed run (exit 1), not a figure.

`benches/loop.py check`: steps 1 and 3 alone, with no settling run, no line deck and no model: the count, sign and
hand-over checks (the planted swapped pump's and wrong .ic's own test, `make loop-check`). With no settled error to
start from, the reference is placed so that the first feedback edge after the release would see an error of STEP
from zero; the sign is judged, as in the bench, from the transistor loop's own zero-charge error, and the hand-over
miss does not depend on where the reference stands. The settling run (about 2.7 CPU-minutes at tt) is left out
because CI runs this part twice for each of its two faults.

`benches/loop.py lock` (bench `lock`, at tt): the fit of step 1, then the whole loop on transistors from the fit's
band, held at the preset nearest the hand-over voltage (hold = 1 with the detector held cleared, the tank kicked), in
one run: at LOCK_STOP it stops, hold is released 0.6 ns after the last held feedback edge, and the reference's source
first rises LOCK_LEAD after the next feedback edge would (a phase error of about -(LOCK_LEAD + the driver's delay),
printed as first_error_ps); then LOCK_RUNS[0] reference cycles. If those have not settled, the same deck runs again
from the start for LOCK_RUNS[1] cycles (a run of fixed length each time: the count, not a clock, decides). Prints
settled_error_ps (the same settled test as the settling run), lock_cycles (cycles after the release until its error
stays within 5 ps of the settled error), lock_run_cycles (the run's length) and its CPU time. Not settled within the
longer run: the largest error after the release, an upper bound, not a settled figure.
"""
import concurrent.futures
import os
import pathlib
import re
import signal
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import osc  # noqa: E402
import spicerun as sr  # noqa: E402
from meas import cycles as cy  # noqa: E402
from meas import wave  # noqa: E402
from model import plant  # noqa: E402

N = 32
FREF = 200e6
TREF = 1 / FREF
PRESETS = (0.45, 0.60, 0.75)          # vsel 00, 01, 10 (Woolatch architecture, Loop table)
VSEL = {0.45: (0, 0), 0.60: (0, 1), 0.75: (1, 0)}
MID_CODE = 8                          # the delay line's middle code, before any trim
WORKERS = int(os.environ.get("LOOP_WORKERS", "2"))   # ngspice processes side by side (one thread each)
TSTEP = 4e-12                         # largest step of every transistor-oscillator run (39 a cycle at 6.4 GHz):
                                      # the fit and the loop run at the same step, so their frequencies agree
FIT_FROM = 30e-9                      # the fit's frequency: averaged where the ten cycles run, after the tank's
FIT_TO = 60e-9                        # bias nodes have settled
# settling run (Verilog-A oscillator)
VA_REF0 = 2.5e-9                      # first reference edge (ignored while the detector is held)
VA_HOLD = 10e-9                       # vctrl held at the preset, the detector cleared, then both released
VA_CYCLES = 160                       # reference cycles after the hold before the settled test
VA_STEP = 200e-12                     # the reference step of the model comparison (positive delays the reference)
VA_STEP_CYCLES = 200                  # 1 us after the step: the step response has settled to a few % by then
SETTLED_LAST, SETTLED_SPREAD = 20, 5e-12     # the lock bench: two-cycle means of its last 20 errors within 5 ps
# the settling run: 16-cycle means of its last 48 errors within 5 ps. At ff its settled errors wander by about
# +-8 ps from cycle to cycle about their mean, in no two-cycle pattern (CI run of the merged blocks); the ring
# prescaler on fbd, whose state repeats every 16 cycles, is one candidate, not isolated. Its largest error over
# those cycles is printed beside the mean (va_peak_ps).
VA_SETTLED_LAST, VA_SETTLED_WINDOW = 48, 16
# ten transistor cycles
T_SETTLE = 30e-9                      # the tank's bias nodes settle about 28 ns after the kick (design review L7)
CYCLES = 10
STEP = 20e-12                         # the reference's known step from the settled phase (15-30 ps, P4)
SIGN_FLOOR = 3e-12                    # the sign is judged where the departure exceeds this (P4)
MISS_LIMIT = 5e-12                    # design review R8
PRE_END = 10e-9                       # held pre-run: the varactors' shift of vctrl and the driver's delay
PRE_REF = 3e-9                        # its one reference edge (source)
OP_RETRIES = ("", " noopiter", " noopiter itl1=1000 gminsteps=200")   # run_pll's solver options, in turn
RELEASE_AFTER = 0.6e-9                # the detector is released this long after the last held feedback edge
W_START, W_TANK = 1.0e-9, 20          # charge windows: from 1 ns after a reference edge, 20 tank periods
# bench lock
LOCK_STOP = 12e-9                     # hold (the preset) and the detector cleared until the first feedback edge after
LOCK_LEAD = 100e-12                   # this; the reference's source then rises this long after the next one would
LOCK_RUNS = (72, 110)                 # cycles of the first run and of the second, if the first has not settled: the
                                      # loop at tt settled in 43-44 cycles (CI of the merged blocks; bench run with the
                                      # isolating buffers), and the settled test needs 20 cycles after that; a single
                                      # run of 90 cycles cost about 19 CPU-minutes
OSDI = ROOT / "build/va/vco_fb.osdi"
VA_DAT, SETTLE_DAT = "loop_va.dat", "loop_va_settled.dat"
DETECTOR_RESET = "rb"                 # the pfd's reset line (the NAND into both flip-flops' RESET_B)


def trim_code(corner, fit, v_lock):
    """The delay line's trim code for this run: today the middle code, before any trim.

    The controller's rule (model/rule.py, choose_code: the code whose Kd_eff gives the aimed damping at the expected
    lock voltage) will pick it here, from the same fit; every deck of the bench takes its code from this function."""
    return MID_CODE


def bits(value, width=4):
    return [(value >> k) & 1 for k in reversed(range(width))]


def ref_driver(source, out="ref"):
    """A clock through a kit driver: a source with 30 ps edges and 50 ohm, then sg13g2_buf_2 on its own supply
    (kept out of the loop's power), into node `out` (the reference: the detector's input and the logic's divider)."""
    return (f"vrsrc rsrc 0 {source}\nrrsrc rsrc rdrv 50\nvddr vddr 0 {{vdd}}\n"
            f"xrdrv {out} rdrv vddr 0 sg13g2_buf_2\n")


def pulse_ref(td, vdd):
    return f"pulse(0 {vdd} {td:.6e} 30p 30p {0.5 * TREF - 30e-12:.6e} {TREF:.6e})"


def pwl_ref(edges, vdd):
    pts = ["0 0"]
    for t in edges:
        pts += [f"{t:.6e} 0", f"{t + 30e-12:.6e} {vdd}", f"{t + 0.5 * TREF:.6e} {vdd}",
                f"{t + 0.5 * TREF + 30e-12:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def detector_hold(reset_node, control):
    """The detector held cleared while `control` is high: its reset line switched to ground (10 ohm against the
    NAND's pull-up), 1 Tohm when released. It stands where the pfd's own hold pin will (design review L1)."""
    text = pathlib.Path(sr.need_env("SIGNOFF_NETLIST")).read_text(errors="replace")
    m = re.search(r"^\.subckt\s+pfd\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m or not re.search(rf"\s{DETECTOR_RESET}\s", m.group(0)):
        raise sr.BenchError(f"the pfd has no reset line '{DETECTOR_RESET}' to hold: the bench must follow the cell")
    return (f"shd {reset_node} 0 {control} 0 swhd\n"
            ".model swhd sw(vt={0.5*vdd} vh=0.1 ron=10 roff=1e12)\n")


def _tune_parallel(points, tag, **kw):
    """(band, vctrl) points, each its own deck and ngspice process (WORKERS side by side): rows of tune_full."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(osc.tune_full, b, [v], f"{tag}_{k}", TSTEP, **kw) for k, (b, v) in enumerate(points)]
        return [j.result()[0] for j in jobs]


def fit_oscillator():
    """Band, quadratic fit (f0, k1, k2 about 0.60 V) and hand-over vctrl.

    Band 0 is the highest frequency (bank bits high add capacitance). Four bands spread over the bank bracket
    N*fref at 0.60 V, the band nearest by interpolation and its neighbours are measured, and the nearest of
    those is fitted through three control voltages (0.45, 0.60 and 0.75 V: the quadratic through three points; a
    fourth point cost about 0.8 CPU-minutes a fit). The fit runs start from the same tank kick as the loop's
    transistor runs and average the frequency over FIT_FROM to FIT_TO: the tank's slow bias nodes drift by a few
    MHz over the first tens of ns, and the hand-over needs the frequency the ten cycles will see."""
    target = N * FREF
    spread = [0, 5, 10, 15]
    f_spread = [r[0] for r in _tune_parallel([(b, 0.60) for b in spread], "loop_spread")]
    guess = int(round(np.interp(-target, [-f for f in f_spread], spread)))
    near = [b for b in (guess - 1, guess, guess + 1) if 0 <= b <= 15]
    f_near = [r[0] for r in _tune_parallel([(b, 0.60) for b in near], "loop_near")]
    band = near[int(np.argmin(np.abs(np.array(f_near) - target)))]
    vs = [0.45, 0.60, 0.75]
    f = np.array([r[0] for r in _tune_parallel([(band, v) for v in vs], "loop_fit", tstop=FIT_TO, tsave=FIT_FROM)])
    if np.any(np.diff(f) <= 0):
        raise sr.BenchError(f"band {band}: frequency not rising with vctrl: {f}")
    if not (f[0] <= target <= f[-1]):
        raise sr.BenchError(f"band {band} spans {f[0]/1e9:.4f}-{f[-1]/1e9:.4f} GHz over 0.45-0.75 V: "
                            f"N*fref = {target/1e9:.3f} GHz lies outside")
    k2, k1, f0 = np.polyfit(np.array(vs) - 0.60, f, 2)
    roots = np.roots([k2, k1, f0 - target]) + 0.60
    roots = [float(r.real) for r in roots if abs(r.imag) < 1e-12 and 0.45 <= r.real <= 0.75]
    if len(roots) != 1:
        raise sr.BenchError(f"band {band}: no single vctrl for N*fref on the fitted curve ({roots})")
    return band, (f0, k1, k2), roots[0]


def pump_gain(v_lock, vdd):
    """Icp (mean of up and down currents) and C_lf on the cp cell with bias, vctrl held at v_lock."""
    deck = (f"* loop: Icp and C_lf of cp at {v_lock:.3f} V\n" + sr.preamble()
            + f"vdd vdd 0 {vdd}\nvpd pd 0 0\n"
            + "xbias pd ib_cp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar vdd 0 bias\n"
            + "cvvar vvar 0 1p\n"
            + "* the other blocks are not in this deck: their bias outputs end in resistors (ib_vco, 200 uA, in 2.4 kohm)\n"
            + "rl1 ib_vco 0 2.4k\nrl2 ib_div 0 10k\nrl3 ib_buf 0 10k\nrl4 ib_vcdl 0 10k\n"
            + "vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\n"
            + "vs1 vsel1 0 0\nvs0 vsel0 0 0\nvhold hold 0 0\n"
            + f"vm vctrl 0 dc {v_lock:.4f} ac 1\n"
            + "xcp up upb dn dnb ib_cp vpre_lo vpre_mid vpre_hi vsel1 vsel0 hold vctrl vdd 0 cp\n"
            + ".control\nset num_threads=1\n"
            + "op\nlet i_off = i(vm)\nprint i_off\n"
            + f"alter vup dc={vdd}\nalter vupb dc=0\nop\nlet i_up = i(vm)\nprint i_up\n"
            + f"alter vup dc=0\nalter vupb dc={vdd}\nalter vdn dc={vdd}\nalter vdnb dc=0\nop\nlet i_dn = i(vm)\nprint i_dn\n"
            + f"alter vdn dc=0\nalter vdnb dc={vdd}\n"
            + "ac lin 1 1meg 1meg\nlet c_lf = imag(i(vm)) / (2*pi*1e6)\n"
            + "print abs(c_lf)\n.endc\n.end\n")
    log = sr.run(deck, "loop_pump")
    i_off, i_up, i_dn = (sr.meas(log, k) for k in ("i_off", "i_up", "i_dn"))
    c_lf = sr.meas(log, "abs(c_lf)")
    icp_up, icp_dn = abs(i_up - i_off), abs(i_dn - i_off)
    if min(icp_up, icp_dn) < 50e-6:
        raise sr.BenchError(f"pump current too small: up {icp_up*1e6:.1f} uA, down {icp_dn*1e6:.1f} uA")
    return 0.5 * (icp_up + icp_dn), c_lf


def line_gain(code, v_lock, vdd):
    """The delay line at `code` on the bias cell: delay at v_lock - 25 mV, v_lock and v_lock + 25 mV.

    The line is driven by its own tspc_div2 (clocked at 400 MHz through a kit driver) and loaded by the detector's fbd
    input and the ring prescaler's first stage behind its kit buffer, as in the top level; the second divided edge is
    measured, with one earlier cycle's history, as in running operation. Returns (delay at v_lock, Kd = -d delay / d
    vctrl)."""
    dv = 0.025
    volts = (v_lock - dv, v_lock, v_lock + dv)
    runs = []
    for k, v in enumerate(volts):
        runs += [f"alter vm dc={v:.5f}", "tran 2p 14n 0 5p", f"wrdata loop_line_{k}.dat v(fbdiv) v(fbd)"]
    deck = (f"* loop: the delay line at code {code} on the bias cell about {v_lock:.3f} V\n" + sr.preamble(stdcells=True)
            + f"vdd vdd 0 {vdd}\nvpd pd 0 0\n"
            + "xbias pd ib_cp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar vdd 0 bias\n"
            + "cvvar vvar 0 1p\n"
            + "* the other blocks are not in this deck: their bias outputs end in resistors (ib_vco, 200 uA, in 2.4 kohm)\n"
            + "rl1 ib_cp 0 10k\nrl2 ib_vco 0 2.4k\nrl3 ib_div 0 10k\nrl4 ib_buf 0 10k\n"
            + ref_driver(f"pulse(0 {vdd} 1n 30p 30p {1.25e-9 - 30e-12:.4e} 2.5n)", out="d16")
            + "xfd4 d16 fbdiv fbdivb vdd 0 tspc_div2\n"
            + "".join(f"vt{k} t{k} 0 {{{b}*vdd}}\n" for k, b in zip((3, 2, 1, 0), bits(code)))
            + f"vm vctrl 0 {v_lock:.5f}\n"
            + "xvcdl fbdiv fbd vctrl t3 t2 t1 t0 0 ib_vcdl vdd 0 vcdl\n"
            + "* its loads: the detector's fbd input (reference low) and the ring prescaler's buffer and first stage\n"
            + "xpfd 0 fbd 0 up upb dn dnb near vdd 0 pfd\n"
            + "xbps fbd_ps fbd vdd 0 sg13g2_buf_1\nxps1 fbd_ps p2 p2b vdd 0 tspc_div2\n"
            + ".option method=trap\n.control\nset num_threads=1\nset wr_singlescale\n"
            + "\n".join(runs) + "\n.endc\n.end\n")
    run_pll(deck, "loop_line")
    delays = []
    for k in range(3):
        d = sr.load(f"loop_line_{k}.dat")
        t_in = wave.crossings(d[:, 0], d[:, 1], vdd / 2)
        t_out = wave.crossings(d[:, 0], d[:, 2], vdd / 2)
        if t_in.size < 2:
            raise sr.BenchError(f"line deck {k}: {t_in.size} divided edges")
        t_meas = t_in[1]
        later = t_out[t_out > t_meas]
        if later.size < 1:
            raise sr.BenchError(f"line deck {k}: no output edge after {t_meas*1e9:.2f} ns")
        delays.append(float(later[0] - t_meas))
    kd = -(delays[2] - delays[0]) / (2 * dv)
    if kd <= 0:
        raise sr.BenchError(f"line gain {kd*1e9:.3f} ns/V: the delay does not fall as vctrl rises")
    return delays[1], kd


def va_deck(band, fit, v_pre, vdd, code, ref_edges, control):
    """The settling run: Verilog-A oscillator and divider, transistor pfd, cp, vcdl and bias."""
    f0, k1, k2 = fit
    s1, s0 = VSEL[v_pre]
    return (f"* loop settling run: Verilog-A oscillator, band {band}, preset {v_pre} V, code {code}\n"
            + sr.preamble(stdcells=True)
            + f"vdd vdd 0 {vdd}\nvpd pd 0 0\n"
            + ref_driver(pwl_ref(ref_edges, vdd))
            + "xbias pd ib_cp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar vdd 0 bias\n"
            + "cvvar vvar 0 1p\n"
            + "* the oscillator and divider are the Verilog-A model here, the output buffer has no tank to load:\n"
            + "* their bias outputs end in resistors (ib_vco, 200 uA, in 2.4 kohm)\n"
            + "rl1 ib_vco 0 2.4k\nrl2 ib_div 0 10k\nrl3 ib_buf 0 10k\n"
            + "xpfd ref fbd hold up upb dn dnb near vdd 0 pfd\n"
            + f"vs1 vsel1 0 {{{s1}*vdd}}\nvs0 vsel0 0 {{{s0}*vdd}}\n"
            + f"vhold hold 0 pwl(0 {{vdd}} {VA_HOLD} {{vdd}} {VA_HOLD+50e-12} 0)\n"
            + detector_hold(f"xpfd.{DETECTOR_RESET}", "hold")
            + "xcp up upb dn dnb ib_cp vpre_lo vpre_mid vpre_hi vsel1 vsel0 hold vctrl vdd 0 cp\n"
            + "* the oscillator and its divide-by-32 in one model, its output the divided edge into the line\n"
            + "nosc vctrl fbdiv ox oy vcofb\n"
            + f".model vcofb vco_fb f0={f0:.6e} k1={k1:.6e} k2={k2:.6e} vref=0.6 n={N} vhi={vdd} m=4\n"
            + "".join(f"vt{k} t{k} 0 {{{b}*vdd}}\n" for k, b in zip((3, 2, 1, 0), bits(code)))
            + "vring ring 0 0\n"
            + "xvcdl fbdiv fbd vctrl t3 t2 t1 t0 ring ib_vcdl vdd 0 vcdl\n"
            + "* the ring prescaler (on fbd) and the logic's clock divider (on ref), each behind its kit buffer\n"
            + "xbps fbd_ps fbd vdd 0 sg13g2_buf_1\n"
            + "xps1 fbd_ps p2 p2b vdd 0 tspc_div2\nxps2 p2 p4 p4b vdd 0 tspc_div2\n"
            + "xps3 p4 p8 p8b vdd 0 tspc_div2\nxps4 p8 fb_cnt fb_cntb vdd 0 tspc_div2\n"
            + "xbck ref_ck ref vdd 0 sg13g2_buf_1\nxck ref_ck clk_dig clk_digb vdd 0 tspc_div2\n"
            + f".ic v(ox)=1 v(oy)=0 v(vctrl)={v_pre}\n"
            + ".option method=trap\n"
            + ".control\nset num_threads=1\nset wr_singlescale\n"
            + f"pre_osdi {OSDI}\n" + control + "\n.endc\n.end\n")


def va_start(pool, band, fit, v_pre, vdd, code, with_step):
    """Start the settling run (and, with_step, the reference step after it) on the pool. With the step, the run
    stops once settled, writes what it has (SETTLE_DAT) and a marker file, and resumes: the ten transistor cycles
    can start on the settled error while the step runs. Returns the job and the index of the step's first edge."""
    k_step = int(np.ceil((VA_HOLD + VA_CYCLES * TREF - VA_REF0) / TREF))
    n_edges = k_step + (VA_STEP_CYCLES + 1 if with_step else 1)
    edges = [VA_REF0 + k * TREF + (VA_STEP if with_step and k >= k_step else 0.0) for k in range(n_edges)]
    t_settle = VA_REF0 + k_step * TREF - 0.3 * TREF
    t_end = edges[-1] - 0.3 * TREF
    saves = "v(ref) v(fbd) v(vctrl)"
    if with_step:
        control = (f"stop when time = {t_settle:.6g}\ntran 50p {t_end:.6g} 0 50p\n"
                   f"wrdata {SETTLE_DAT} {saves}\nshell touch {SETTLE_DAT}.done\nresume\n"
                   f"wrdata {VA_DAT} {saves}")
    else:
        control = f"tran 50p {t_end:.6g} 0 50p\nwrdata {VA_DAT} {saves}"
    for f in (SETTLE_DAT, SETTLE_DAT + ".done", VA_DAT):
        (sr.workdir() / f).unlink(missing_ok=True)
    deck = va_deck(band, fit, v_pre, vdd, code, edges, control)
    return pool.submit(sr.run, deck, "loop_va"), k_step


def va_read(name, vdd):
    """Time, vctrl, reference and feedback edges at the detector of a settling run's data file."""
    d = sr.load(name)
    t, ref, fbd, vc = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    return t, vc, wave.crossings(t, ref, vdd / 2), wave.crossings(t, fbd, vdd / 2)


def va_settled_data(job, with_step, vdd):
    """The settling run's data up to the step: waits for its marker file (or the run's end, without the step)."""
    if not with_step:
        job.result()
        return va_read(VA_DAT, vdd)
    marker = sr.workdir() / (SETTLE_DAT + ".done")
    while not marker.exists():
        if job.done():
            job.result()                 # a failed run raises here
            if not marker.exists():
                raise sr.BenchError("settling run ended without writing its settled part")
        time.sleep(2)
    return va_read(SETTLE_DAT, vdd)


def stop_own_run(cir):
    """End this bench's own ngspice child that runs `cir`, by its process id (a settling run that did not settle
    needs no reference step after it)."""
    for stat in pathlib.Path("/proc").glob("[0-9]*/stat"):
        try:
            ppid = int(stat.read_text().rsplit(")", 1)[1].split()[1])
            if ppid == os.getpid() and cir in (stat.parent / "cmdline").read_bytes().decode(errors="replace"):
                os.kill(int(stat.parent.name), signal.SIGTERM)
        except (OSError, ValueError, IndexError):
            continue


def run_pll(deck, name):
    """Run a deck of the loop's blocks (the whole loop, or the line's deck); if its operating point does not
    converge, run it again with the next of OP_RETRIES, solver options that leave the circuit as it is: `noopiter`
    (straight to gmin stepping), then gmin stepping in 200 steps with 1000 iterations a point. At ff the ten-cycle
    deck's operating point failed with a vctrl .ic of 0.482 V and converged at 0.492 V (the CI run of the merged
    blocks), at ss the line's deck failed at its bias cell's pnp once the prescaler's buffer was added, and at ff
    the pre-run failed with noopiter as well and converged with the third entry (loop bench runs): the plain Newton
    start is a matter of luck in decks of this kind."""
    if ".option method=trap\n" not in deck:
        raise sr.BenchError(f"{name}: the deck has no '.option method=trap' line to add solver options to")
    for k, extra in enumerate(OP_RETRIES):
        try:
            return sr.run(deck.replace(".option method=trap\n", f".option method=trap{extra}\n", 1), name)
        except sr.BenchError as exc:
            if "operating point" not in str(exc) and "initial timepoint" not in str(exc):
                raise
            if k + 1 == len(OP_RETRIES):
                raise
            print(f"# {name}: the operating point did not converge; run again with .option{OP_RETRIES[k + 1]}")


def pll_deck(band, v_ic, vdd, code, name, ref_source, hold_source, control, t_end):
    """The whole transistor loop (spice/pll.spice) from the tank's kick and vctrl's .ic."""
    return (f"* loop: every block on transistors, band {band}, code {code}, vctrl from {v_ic:.4f} V\n"
            + sr.preamble(stdcells=True, levels=("coil.spice", "ser_load.spice", "pll.spice"))
            + f"vdd vdd 0 {vdd}\nvpd pd 0 0\n"
            + ref_driver(ref_source)
            + "".join(f"vb{k} b{k} 0 {{{v}*vdd}}\n" for k, v in zip((3, 2, 1, 0), bits(band)))
            + "".join(f"vt{k} t{k} 0 {{{v}*vdd}}\n" for k, v in zip((3, 2, 1, 0), bits(code)))
            + hold_source + "vring ring 0 0\n"
            + "xpll ref outp outn fb_cnt clk_dig near b3 b2 b1 b0 t3 t2 t1 t0 vsel1 vsel0 hold ring pd vdd 0 pll\n"
            + "xser outp outn 0 ser_load\n"
            + "* the divider's start-up aid (bench only, as in the osc bench): the simulator keeps a symmetric ring\n"
            + f"cimb xpll.{osc.DIV_IMBALANCE[0]} 0 {osc.DIV_IMBALANCE[1]}\n"
            + "* the tank kicked as in the oscillator's fit runs\n"
            + f".ic v(xpll.vctrl)={v_ic:.5f} v(xpll.tankp)={osc.KICK[0]} v(xpll.tankn)={osc.KICK[1]}\n"
            + ".option method=trap\n"
            + ".control\nset num_threads=1\nset wr_singlescale\n"
            + control.replace("TEND", f"{t_end:.6g}") + "\n.endc\n.end\n")


HELD = ("vs1 vsel1 0 0\nvs0 vsel0 0 {vdd}\nvhold hold 0 0\n"
        + "* the detector held cleared (the reference and the pump do nothing) until the release\n"
        + "vhd hd 0 pulse({vdd} 0 1 20p 20p 1 2)\n")


def prerun(band, v_lock, vdd, code):
    """The held pre-run: vctrl's shift once the tank swings, and the reference driver's delay.

    The detector is held cleared throughout; the tank is kicked and vctrl starts at v_lock. The mean of vctrl over
    3-10 ns (a whole number of the varactors' ripple periods) less v_lock is the shift; one reference edge at PRE_REF
    gives the driver's delay from its source's start to the detector input."""
    name = "loop_pre"
    control = (f"tran {TSTEP} TEND 0 {TSTEP}\n"
               + f"wrdata {name}.dat v(ref) v(xpll.vctrl)")
    deck = pll_deck(band, v_lock, vdd, code, name, f"pulse(0 {vdd} {PRE_REF:.4e} 30p 30p 1n 1)",
                    HELD + detector_hold(f"xpll.xpfd.{DETECTOR_RESET}", "hd"), control, PRE_END)
    run_pll(deck, name)
    d = sr.load(f"{name}.dat")
    t, ref, vc = d[:, 0], d[:, 1], d[:, 2]
    t_ref = wave.crossings(t, ref, vdd / 2)
    if t_ref.size != 1:
        raise sr.BenchError(f"pre-run: {t_ref.size} reference edges at the detector, not 1")
    length = 40 / (N * FREF)
    shift = float(cy.window_means(t, vc, [PRE_END - 0.2e-9 - length], length)[0]) - v_lock
    return shift, float(t_ref[0] - PRE_REF)


def cycles_run(band, v_ic, vdd, code, e_set, d_drv):
    """The ten transistor cycles after the held settling, in one run (stop, alter, resume at T_SETTLE)."""
    name = "loop_tr"
    h = vdd / 2
    pw = 0.5 * TREF - 30e-12
    saves = ("v(ref) v(xpll.fbd) v(xpll.fbdiv) v(xpll.vctrl) pwr vtank vd2 v(xpll.d2) v(xpll.d4) v(xpll.d8) "
             "v(xpll.d16)")
    control = "\n".join([
        f"stop when time = {T_SETTLE:.6g}",
        f"tran {TSTEP} TEND 0 {TSTEP}",
        f"meas tran tfa when v(xpll.fbd)={h} rise=last",
        f"let tpred = tfa + {2 * TREF:.6g}",
        f"let tref0 = tpred - ({e_set:.6e}) + {STEP:.6e}",
        f"let tsrc = tref0 - {d_drv:.6e}",
        f"let trel = tfa + {TREF + RELEASE_AFTER:.6g}",
        f"let tend = tref0 + {(CYCLES - 1) * TREF + W_START + 0.25e-9 + W_TANK / (N * FREF):.6g}",
        f"alter @vrsrc[pulse] = [ 0 {vdd} $&tsrc 30p 30p {pw:.6e} {TREF:.6e} ]",
        f"alter @vhd[pulse] = [ {vdd} 0 $&trel 20p 20p 1 2 ]",
        "stop when time = $&tend",
        "print tfa tpred tref0 trel tend",
        "resume",
        f"let pwr = {vdd} * (0 - i(vdd))",
        "let vtank = v(xpll.tankp) - v(xpll.tankn)",
        "let vd2 = v(xpll.d2p) - v(xpll.d2n)",
        f"wrdata {name}.dat {saves}"])
    # the run ends at the second stop; TEND bounds it should the stop be missed
    t_max = T_SETTLE + 2 * TREF + (CYCLES + 1) * TREF
    deck = pll_deck(band, v_ic, vdd, code, name, f"pulse(0 {vdd} 1 30p 30p {pw:.6e} {TREF:.6e})",
                    HELD + detector_hold(f"xpll.xpfd.{DETECTOR_RESET}", "hd"), control, t_max)
    log = run_pll(deck, name)
    marks = {k: sr.meas(log, k) for k in ("tfa", "tpred", "tref0", "trel", "tend")}
    d = sr.load(f"{name}.dat")
    cols = ("ref", "fbd", "fbdiv", "vctrl", "pwr", "tank", "d2diff", "d2", "d4", "d8", "d16")
    w = {"t": d[:, 0]}
    for k, c in enumerate(cols):
        w[c] = d[:, k + 1]
    return w, marks


def divider_latency(w, t_fbdiv, vdd):
    """Tank to divided edge, traced stage by stage: fbdiv <- d16 <- d8 <- d4 <- d2 (tspc_div2, rising clock edges),
    d2 <- d2p - d2n (c2c, either crossing), d2p - d2n <- tank (cml_div2, either crossing of outp - outn)."""
    t = w["t"]
    rise = {k: wave.crossings(t, w[k], vdd / 2) for k in ("d16", "d8", "d4", "d2")}
    both = lambda v, lvl: np.sort(np.concatenate((wave.crossings(t, v, lvl), wave.crossings(t, v, lvl, False))))  # noqa: E731
    t_d2d = both(w["d2diff"], 0.0)
    t_tank = both(w["tank"], 0.0)
    half = 0.5 / (N * FREF)
    stages = [(rise["d16"], 8 * 2 * half), (rise["d8"], 4 * 2 * half), (rise["d4"], 2 * 2 * half),
              (rise["d2"], 2 * half), (t_d2d, 2 * half), (t_tank, half)]
    return cy.trace_latency(t_fbdiv, stages)


def model_errors(p, e0, v0, count, step=0.0, step_at=0):
    e, _ = plant.run(p, e0, v0, count, step=step, step_at=step_at)
    return e


class Cpu:
    """CPU seconds of the bench's ngspice children, part by part (parts run side by side are summed together)."""

    def __init__(self):
        self.last = self._now()

    @staticmethod
    def _now():
        t = os.times()
        return t.children_user + t.children_system

    def mark(self, name):
        now = self._now()
        sr.emit(f"cpu_{name}_min", (now - self.last) / 60)
        self.last = now


def body_lock(corner, cpu):
    vdd = corner["vdd"]
    band, fit, v_lock = fit_oscillator()
    sr.emit("band", band)
    sr.emit("vlock_v", v_lock)
    cpu.mark("fit")
    code = trim_code(corner, fit, v_lock)
    v_pre = min(PRESETS, key=lambda v: abs(v - v_lock))
    s1, s0 = VSEL[v_pre]
    sr.emit("vpre_v", v_pre)
    hold = (f"vs1 vsel1 0 {{{s1}*vdd}}\nvs0 vsel0 0 {{{s0}*vdd}}\n"
            + "* hold (the preset into vctrl) until the release; the detector held cleared with it (the pfd's own\n"
            + "* hold pin, design review L1)\n"
            + "vhold hold 0 pulse({vdd} 0 1 50p 50p 1 2)\n")
    for cycles in LOCK_RUNS:
        t, vc, err, t_fb = lock_run(band, v_pre, vdd, code, hold, cycles)
        ok, mean = cy.settled(err, SETTLED_LAST, SETTLED_SPREAD)
        if ok:
            break
        print(f"# lock run of {cycles} cycles: not settled")
    cpu.mark("lock")
    sr.emit("lock_run_cycles", cycles)
    sr.emit("first_error_ps", err[0] * 1e12)
    print("# errors after the release (ps): " + " ".join(f"{e*1e12:.1f}" for e in err))
    sr.emit("lock_settled", 1 if ok else 0)
    sr.emit("lock_vctrl_v", float(np.interp(t_fb[-1], t, vc)))
    if not ok:
        # no lock shown within the longer run: the largest error after the release stands as an upper bound
        sr.emit("settled_error_ps", float(np.max(np.abs(err))) * 1e12)
        return
    sr.emit("settled_error_ps", abs(mean) * 1e12)
    sr.emit("lock_error_ps", mean * 1e12)
    k = cy.settle_cycle(err, mean, SETTLED_SPREAD)
    sr.emit("lock_cycles", k if k is not None else err.size)


def lock_run(band, v_pre, vdd, code, hold, cycles):
    """One run of bench lock, `cycles` reference cycles after the release: time, vctrl, errors, feedback edges."""
    pw = 0.5 * TREF - 30e-12
    name = "lock_tr"
    # at LOCK_STOP the run stops: from the last held feedback edge tA, hold is released 0.6 ns after it and the
    # reference's source first rises LOCK_LEAD after the next feedback edge would (tA + Tref): the phase error
    control = "\n".join([
        f"stop when time = {LOCK_STOP:.6g}",
        f"tran {TSTEP} TEND 0 {TSTEP}",
        f"meas tran tfa when v(xpll.fbd)={vdd / 2} rise=last",
        f"let trel = tfa + {RELEASE_AFTER:.6g}",
        f"let tsrc = tfa + {TREF + LOCK_LEAD:.6g}",
        f"let tend = tsrc + {(cycles - 0.5) * TREF:.6g}",
        f"alter @vrsrc[pulse] = [ 0 {vdd} $&tsrc 30p 30p {pw:.6e} {TREF:.6e} ]",
        f"alter @vhold[pulse] = [ {vdd} 0 $&trel 50p 50p 1 2 ]",
        "stop when time = $&tend",
        "print tfa trel tsrc tend",
        "resume",
        f"wrdata {name}.dat v(ref) v(xpll.fbd) v(xpll.vctrl)"])
    t_max = LOCK_STOP + (cycles + 2) * TREF
    deck = pll_deck(band, v_pre, vdd, code, name, f"pulse(0 {vdd} 1 30p 30p {pw:.6e} {TREF:.6e})",
                    hold + detector_hold(f"xpll.xpfd.{DETECTOR_RESET}", "hold"), control, t_max)
    log = run_pll(deck, name)
    t_rel = sr.meas(log, "trel")
    d = sr.load(f"{name}.dat")
    t, ref, fbd, vc = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    t_ref = wave.crossings(t, ref, vdd / 2)
    t_fb = wave.crossings(t, fbd, vdd / 2)
    t_fb = t_fb[t_fb > t_rel]
    if t_fb.size < cycles // 2:
        raise sr.BenchError(f"lock run: {t_fb.size} feedback edges in {cycles} cycles: the feedback stopped")
    return t, vc, wave.edge_offsets(t_fb, t_ref), t_fb


def body():
    corner = sr.corner()
    vdd = corner["vdd"]
    mode = sys.argv[1] if len(sys.argv) > 1 else "loop"
    if mode not in ("loop", "check", "lock"):
        raise sr.BenchError(f"unknown part '{mode}': loop, check or lock")
    if not OSDI.exists():
        raise sr.BenchError(f"{OSDI} is missing: run `make va`")
    cpu = Cpu()
    if mode == "lock":
        return body_lock(corner, cpu)
    full = mode == "loop"

    band, fit, v_lock = fit_oscillator()
    code = trim_code(corner, fit, v_lock)
    sr.emit("band", band)
    sr.emit("trim_code", code)
    sr.emit("vlock_v", v_lock)
    sr.emit("f0_ghz", fit[0] / 1e9)
    sr.emit("k1_mhz_per_v", fit[1] / 1e6)
    sr.emit("k2_mhz_per_v2", fit[2] / 1e6)
    sr.emit("kvco_mhz_per_v", (fit[1] + 2 * fit[2] * (v_lock - 0.60)) / 1e6)
    icp, c_lf = pump_gain(v_lock, vdd)
    sr.emit("icp_ua", icp * 1e6)
    sr.emit("clf_pf", c_lf * 1e12)
    cpu.mark("fit")

    # the settling run (with its reference step) beside the held pre-run and the line's deck; the ten transistor
    # cycles start once it has settled, while its step runs on
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    if not full:
        # the check alone: no settling run; the reference is placed from zero error (see the module's docstring)
        shift, d_drv = prerun(band, v_lock, vdd, code)
        cpu.mark("prerun")
        return cycles_part(corner, cpu, pool, full, band, code, v_lock, icp, c_lf, fit, 0.0, shift, d_drv, None,
                           None, None)
    v_pre = min(PRESETS, key=lambda v: abs(v - v_lock))
    va_job, k_step = va_start(pool, band, fit, v_pre, vdd, code, full)

    def side():
        pre = prerun(band, v_lock, vdd, code)
        return pre, line_gain(code, v_lock, vdd)
    side_job = pool.submit(side)
    t_va, vc_va, tr_va, tf_set = va_settled_data(va_job, full, vdd)
    if tf_set.size < VA_CYCLES // 2:
        raise sr.BenchError(f"settling run: {tf_set.size} feedback edges in {VA_CYCLES} cycles: the feedback stopped")
    err = wave.edge_offsets(tf_set, tr_va)
    sr.emit("va_first_error_ps", err[tf_set > VA_HOLD][0] * 1e12)
    ok, e_set = cy.settled(err, VA_SETTLED_LAST, SETTLED_SPREAD, VA_SETTLED_WINDOW)
    sr.emit("va_settled", 1 if ok else 0)
    sr.emit("va_error_ps", e_set * 1e12)
    sr.emit("va_peak_ps", float(np.max(np.abs(err[-VA_SETTLED_LAST:]))) * 1e12)
    sr.emit("va_vctrl_v", float(np.interp(tf_set[-1], t_va, vc_va)))
    if not ok:
        # no lock shown: the largest error after the hold's release stands as an upper bound, not a settled error
        after = tf_set > VA_HOLD
        dv = np.diff(np.interp(tf_set[after], t_va, vc_va))
        sr.emit("settled_error_ps", float(np.max(np.abs(err[after]))) * 1e12)
        sr.emit("correction_ps", float(np.max(np.abs(dv))) * c_lf / icp * 1e12)
        stop_own_run("loop_va.cir")
        try:
            va_job.result()
        except sr.BenchError:
            pass                         # ended on purpose: its settled part is all that is read
        side_job.cancel()
        pool.shutdown()
        return
    sr.emit("settled_error_ps", abs(e_set) * 1e12)
    (shift, d_drv), line = side_job.result()
    cpu.mark("prerun_line")
    return cycles_part(corner, cpu, pool, full, band, code, v_lock, icp, c_lf, fit, e_set, shift, d_drv, line,
                       va_job, k_step)


def cycles_part(corner, cpu, pool, full, band, code, v_lock, icp, c_lf, fit, e_set, shift, d_drv, line, va_job,
                k_step):
    """Step 3 (the ten transistor cycles and their checks) and, in the full bench, step 4 (the model)."""
    vdd = corner["vdd"]
    sr.emit("vctrl_shift_mv", shift * 1e3)
    sr.emit("driver_delay_ps", d_drv * 1e12)

    # the ten transistor cycles
    v_ic = v_lock - shift
    sr.emit("vctrl_ic_v", v_ic)
    w, marks = cycles_run(band, v_ic, vdd, code, e_set, d_drv)
    cpu.mark("cycles")
    t = w["t"]
    t_ref = wave.crossings(t, w["ref"], vdd / 2)
    t_fb = wave.crossings(t, w["fbd"], vdd / 2)
    t_ref = t_ref[t_ref > marks["trel"]]
    if t_ref.size < CYCLES:
        raise sr.BenchError(f"ten cycles: {t_ref.size} reference edges at the detector after the release")
    t_set = marks["tpred"] - e_set                  # where the settled reference would stand
    step = float(t_ref[0] - t_set)
    sr.emit("step_ps", step * 1e12)
    held = t_fb[(t_fb > 0.5 * T_SETTLE) & (t_fb < marks["trel"])]
    if held.size >= 2:
        sr.emit("held_period_error_ps", float(held[-1] - held[-2] - TREF) * 1e12)
    vc_held = cy.window_means(t, w["vctrl"], [marks["trel"] - 0.2e-9 - W_TANK / (N * FREF)], W_TANK / (N * FREF))[0]
    sr.emit("vctrl_handover_v", vc_held)
    after = t_fb[t_fb > marks["trel"]]
    if after.size < 1:
        raise sr.BenchError("ten cycles: no feedback edge after the release")
    miss = float(after[0] - marks["tpred"])
    sr.emit("handover_miss_ps", miss * 1e12)
    n_fb = cy.count_per_cycle(t_ref, t_fb, CYCLES, TREF)
    count_ok = bool(np.all(n_fb == 1))
    sr.emit("count_ok", 1 if count_ok else 0)
    if not count_ok:
        print(f"# feedback edges per reference cycle: {n_fb.tolist()}")
        raise sr.BenchError(f"loop check failed: count_ok = 0 (feedback edges per reference cycle {n_fb.tolist()})")
    err_tr = cy.paired_errors(t_ref, t_fb, CYCLES, TREF)
    length = W_TANK / (N * FREF)
    starts = np.concatenate(([t_ref[0] - TREF], t_ref[:CYCLES])) + W_START
    v_win = cy.window_means(t, w["vctrl"], starts, length)
    dv = np.diff(v_win)
    corr = dv * c_lf / icp
    # the transistor loop's own zero-charge error: net charge against error over the ten cycles, a line. Its slope
    # must be positive (a late edge raises vctrl); the departures are judged from that error, the transistor loop's
    # own equilibrium (design review P4): at ff it lies about 5 ps from the settling run's (the merged blocks' runs)
    g, c0 = np.polyfit(err_tr, corr, 1)
    sr.emit("cycles_charge_gain", g)
    if g <= 0:
        raise sr.BenchError(f"loop check failed: sign_ok = 0 (the pump's net charge falls as the error rises: "
                            f"slope {g:.3f} over the ten cycles)")
    e_own = -c0 / g
    sr.emit("cycles_zero_charge_error_ps", e_own * 1e12)
    dep = err_tr - e_own
    sign_ok, judged, wrong = cy.sign_check(dep, dv, SIGN_FLOOR)
    for k in range(CYCLES):
        mark = "judged" if k in judged else "not judged"
        print(f"# cycle {k}: error {err_tr[k]*1e12:+.2f} ps, departure {dep[k]*1e12:+.2f} ps, "
              f"net charge {corr[k]*1e12:+.2f} ps ({mark}{', WRONG SIGN' if k in wrong else ''})")
    sr.emit("sign_ok", 1 if sign_ok else 0)
    sr.emit("sign_cycles_judged", judged.size)
    sr.emit("correction_ps", float(np.max(np.abs(corr))) * 1e12)
    sr.emit("power_mw", wave.integrate(t, w["pwr"], t_ref[0], t_ref[0] + (CYCLES - 1) * TREF)
            / ((CYCLES - 1) * TREF) * 1e3)
    if not sign_ok:
        raise sr.BenchError(f"loop check failed: sign_ok = 0 (the pump's net charge has the wrong sign in cycles "
                            f"{wrong.tolist()} of the judged {judged.tolist()})")
    if abs(miss) > MISS_LIMIT:
        raise sr.BenchError(f"hand-over missed by {miss*1e12:.1f} ps (limit {MISS_LIMIT*1e12:.0f} ps): "
                            "a failed run, not a figure")
    if not full:
        pool.shutdown()
        return

    # the model on this run's parameters, once the settling run's step has ended
    va_job.result()
    pool.shutdown()
    cpu.mark("settle_and_step")
    t_va, vc_va, tr_va, tf_va = va_read(VA_DAT, vdd)
    t_step = tr_va[k_step]
    d_lock, kd = line
    t_fbdiv = wave.crossings(t, w["fbdiv"], vdd / 2)
    fb_div = t_fbdiv[(t_fbdiv > t_ref[0] - 0.5 * TREF - 3e-9) & (t_fbdiv < t_ref[CYCLES - 1])]
    lat = divider_latency(w, fb_div, vdd)
    t_div = float(np.mean(lat))
    line_tr = float(np.mean([t_fb[t_fb > x][0] - x for x in fb_div]))
    d0 = d_lock + kd * (v_lock - 0.60)
    f0, k1, k2 = fit
    p = plant.Plant(fref=FREF, n=N, icp=icp, c_lf=c_lf, f0=f0, k1=k1, k2=k2, v0=0.60, d0=d0, kd=kd,
                    t_div=t_div, e_off=e_set)
    for k, v in (("model_icp_ua", icp * 1e6), ("model_clf_pf", c_lf * 1e12), ("model_f0_ghz", f0 / 1e9),
                 ("model_k1_mhz_per_v", k1 / 1e6), ("model_k2_mhz_per_v2", k2 / 1e6),
                 ("model_d0_ns", d0 * 1e9), ("model_kd_ns_per_v", kd * 1e9), ("model_t_div_ns", t_div * 1e9),
                 ("model_e_off_ps", e_set * 1e12), ("line_delay_in_loop_ns", line_tr * 1e9)):
        sr.emit(k, v)
    # (a) the ten transistor cycles from the first cycle's error and vctrl
    # e_off here is the transistor loop's own zero-charge error: the zero of the charge line above, fitted against
    # these same ten errors, so part (a) judges the dynamics about that equilibrium, not the equilibrium itself (the
    # settling run's, with the Verilog-A oscillator, lies 2-11 ps away in CI; design review L6)
    e_a = model_errors(p.with_(e_off=e_own), err_tr[0], v_win[0], CYCLES)
    diff_a = float(np.max(np.abs(err_tr - e_a)))
    sr.emit("step_error_a_pct", diff_a / STEP * 100)
    # (b) the settling run's reference step, from the cycle before it, over VA_STEP_CYCLES
    err_all = wave.edge_offsets(tf_va, tr_va)
    j = int(np.argmin(np.abs(tr_va - t_step)))     # the first delayed reference edge
    sel = (tf_va > tr_va[j - 1] - 0.5 * TREF) & (tf_va < tr_va[j - 1] + (VA_STEP_CYCLES + 0.5) * TREF)
    e_va = err_all[sel]
    v_va0 = float(np.interp(tr_va[j - 1] - 1e-9, t_va, vc_va))
    e_b = model_errors(p.with_(t_div=0.0), e_va[0], v_va0, e_va.size, step=VA_STEP, step_at=1)
    diff_b = float(np.max(np.abs(e_va - e_b)))
    sr.emit("va_step_cycles", e_va.size - 1)
    sr.emit("step_error_b_pct", diff_b / VA_STEP * 100)
    sr.emit("step_error_pct", max(diff_a / STEP, diff_b / VA_STEP) * 100)
    for k in range(CYCLES):
        print(f"# model (a) cycle {k}: transistors {err_tr[k]*1e12:+.2f} ps, model {e_a[k]*1e12:+.2f} ps")
    if corner["name"] == "tt":
        plot_lock(tf_va, err_all, tr_va[j], err_tr, e_a, e_b, ROOT / "doc" / "lock_tt.png")


def plot_lock(t_fb, err, t_step, err_tr, e_a, e_b, path):
    """The settling run and its reference step with the model, then the ten transistor cycles with the model."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=90, gridspec_kw={"width_ratios": [2, 1]})
    ax1.plot(t_fb * 1e9, err * 1e12, ".-", ms=2, lw=0.6, label="Verilog-A loop")
    k = np.arange(e_b.size)
    ax1.plot((t_step + (k - 1) * TREF) * 1e9, e_b * 1e12, "-", lw=0.8, color="C1", label="model")
    ax1.set_xlabel("time (ns)", fontsize=8)
    ax1.set_ylabel("detector error (ps)", fontsize=8)
    ax1.set_title("settling run, reference step of 200 ps", fontsize=8)
    ax1.legend(fontsize=7)
    ax2.plot(np.arange(err_tr.size), err_tr * 1e12, "o-", ms=3, lw=0.8, color="C3", label="transistors")
    ax2.plot(np.arange(e_a.size), e_a * 1e12, "x--", ms=3, lw=0.8, color="C1", label="model")
    ax2.set_xlabel("cycle after the hand-over", fontsize=8)
    ax2.set_title("every block on transistors", fontsize=8)
    ax2.legend(fontsize=7)
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    fig.suptitle("Woolatch loop at tt (loop bench; generated by benches/loop.py)", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    sr.main(body)
