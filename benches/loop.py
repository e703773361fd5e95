"""loop: the whole Woolatch loop at one corner, settled on a Verilog-A oscillator and handed over to transistors.

Steps (Woolatch architecture, Benches and views, `make loop`; design review R8 and R11):
 1. The oscillator is measured through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the osc bench's deck, at the same
    largest time step as the loop's transistor runs): the preset band is the one whose frequency at 0.60 V lies
    nearest N*fref, and its curve, averaged over the span of time the ten transistor cycles will take, is fitted
    by a quadratic in vctrl. vctrl for exactly N*fref (the hand-over voltage) comes from that transistor curve.
 2. The loop settles from that band, the preset vctrl nearest the hand-over voltage and a phase error, with the
    fitted Verilog-A oscillator (va/vco_fb.va: a bounded quadrature state at fout/N, continuous-time only) and
    transistor pfd, cp, vcdl and bias. Its settled detector error and vctrl are read over its last cycles.
    The oscillator's state turns at fout/(4N) and its output takes sin(4 phi), so the trapezoidal rule's phase
    lag at the 50 ps steps between edges stays near 0.1 MHz of fout.
 3. Hand-over: a held pre-run of the whole transistor loop (top spice/pll.spice; the reference held low, so the
    detector and pump cannot act before the first feedback edge) from states set by .ic (the tank kicked as in
    the fit runs, vctrl at the hand-over voltage, the detector cleared; the divider chain and the line start
    from the operating point) finds the first feedback edge at the detector; the reference is placed so that this
    edge sees the settled error. A first held run measures how far vctrl moves from its .ic value once the tank
    swings (the varactors' charge), and the second starts it that much lower, so that its mean before the first
    edge is the hand-over voltage. Steps 2 and 3 run side by side.
 4. Ten reference cycles with every block on transistors, started in lock from the same states. The hand-over miss
    is how far that run's first feedback edge lies from the pre-run's; a miss of more than 5 ps is a failed run
    (exit 1), not a figure.
Prints settled_error_ps (largest magnitude of the detector error over the last five of the ten cycles),
correction_ps (magnitude of the pump's net charge per cycle over those cycles, as C_lf * dV / Icp, with Icp and
C_lf measured on the cp cell at this corner), power_mw (mean supply power of the whole transistor loop over the
ten cycles, the serializer load driven) and handover_miss_ps. If step 2 does not settle, the loop did not lock:
the figures printed are step 2's own, with va_settled = 0: its largest detector error after the hold's release
and its largest correction per cycle after it (upper bounds, not settled figures; transistor pfd, cp, vcdl and
bias); no hand-over is attempted from a loop that has not settled.
If its feedback edges stop altogether, no error can be read: that is a failed run (exit 1), not a figure.
"""
import concurrent.futures
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import osc  # noqa: E402
import spicerun as sr  # noqa: E402
from meas import wave  # noqa: E402

N = 32
FREF = 200e6
TREF = 1 / FREF
PRESETS = (0.45, 0.60, 0.75)          # vsel 00, 01, 10 (Woolatch architecture, Loop table)
VSEL = {0.45: (0, 0), 0.60: (0, 1), 0.75: (1, 0)}
TRIM = 8                              # the delay line's middle code, before any trim
VA_REF0 = 2.5e-9                      # first reference edge: near the first line output (about 2.5 ns at tt)
VA_HOLD = 10e-9                       # vctrl held at the preset by the pump's hold switch, then released
VA_CYCLES = 160                       # reference cycles of the Verilog-A loop after the hold
SETTLED_SPREAD = 5e-12                # settled: the two-cycle means of its last 20 errors lie within this
CYCLES = 10                           # transistor reference cycles after the hand-over
MISS_LIMIT = 5e-12                    # design review R8
FIT_FROM = 8e-9                       # the fit's frequency: averaged over the span of the loop's ten cycles
FIT_TO = 60e-9
PRE_END = 2 * TREF                    # the first divided edge comes within 32 tank cycles, then the line's delay
OSDI = ROOT / "build/va/vco_fb.osdi"
TSTEP = 4e-12                         # largest step of every transistor-oscillator run (39 a cycle at 6.4 GHz):
                                      # the fit and the loop run at the same step, so their frequencies agree


def bits(value, width=4):
    return [(value >> k) & 1 for k in reversed(range(width))]


def _tune_parallel(points, tag, **kw):
    """(band, vctrl) points, each its own deck and ngspice process (up to 4 side by side): rows of tune_full."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        jobs = [pool.submit(osc.tune_full, b, [v], f"{tag}_{k}", TSTEP, **kw) for k, (b, v) in enumerate(points)]
        return [j.result()[0] for j in jobs]


def fit_oscillator():
    """Band, quadratic fit (f0, k1, k2 about 0.60 V) and hand-over vctrl.

    Band 0 is the highest frequency (bank bits high add capacitance). Four bands spread over the bank bracket
    N*fref at 0.60 V, the band nearest by interpolation and its neighbours are measured, and the nearest of
    those is fitted at four control voltages. The fit runs start from the same tank kick as the loop's
    transistor runs and average the frequency over the same span of time (FIT_FROM to FIT_TO): the tank's slow
    bias nodes still drift by a few MHz over tens of ns, and the hand-over needs the frequency the loop will see."""
    target = N * FREF
    spread = [0, 5, 10, 15]
    f_spread = [r[0] for r in _tune_parallel([(b, 0.60) for b in spread], "loop_spread")]
    guess = int(round(np.interp(-target, [-f for f in f_spread], spread)))
    near = [b for b in (guess - 1, guess, guess + 1) if 0 <= b <= 15]
    f_near = [r[0] for r in _tune_parallel([(b, 0.60) for b in near], "loop_near")]
    band = near[int(np.argmin(np.abs(np.array(f_near) - target)))]
    vs = [0.45, 0.55, 0.65, 0.75]
    f = np.array([r[0] for r in _tune_parallel([(band, v) for v in vs], "loop_fit", tstop=FIT_TO, tsave=FIT_FROM)])
    if np.any(np.diff(f) <= 0):
        raise sr.BenchError(f"band {band}: frequency not rising with vctrl: {f}")
    if not (f[0] <= target <= f[-1]):
        raise sr.BenchError(f"band {band} spans {f[0]/1e9:.4f}-{f[-1]/1e9:.4f} GHz over 0.45-0.75 V: "
                            f"N*fref = {target/1e9:.3f} GHz lies outside")
    k2, k1, f0 = np.polyfit(np.array(vs) - 0.60, f, 2)
    # vctrl for exactly N*fref on the fitted transistor curve
    roots = np.roots([k2, k1, f0 - target]) + 0.60
    roots = [float(r.real) for r in roots if abs(r.imag) < 1e-12 and 0.45 <= r.real <= 0.75]
    if len(roots) != 1:
        raise sr.BenchError(f"band {band}: no single vctrl for N*fref on the fitted curve ({roots})")
    return band, (f0, k1, k2), roots[0], f


def pump_gain(v_lock, vdd):
    """Icp (mean of up and down currents) and C_lf on the cp cell with bias, vctrl held at v_lock."""
    deck = (f"* loop: Icp and C_lf of cp at {v_lock:.3f} V\n" + sr.preamble()
            + f"vdd vdd 0 {vdd}\nvpd pd 0 0\n"
            + "xbias pd ib_cp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar vdd 0 bias\n"
            + "cvvar vvar 0 1p\n"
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
    # current into the held node: up sources into vctrl, so the source vm sees it flowing back out
    icp_up, icp_dn = abs(i_up - i_off), abs(i_dn - i_off)
    if min(icp_up, icp_dn) < 50e-6:
        raise sr.BenchError(f"pump current too small: up {icp_up*1e6:.1f} uA, down {icp_dn*1e6:.1f} uA")
    return 0.5 * (icp_up + icp_dn), c_lf


def va_loop(band, fit, v_pre, vdd):
    """Step 2: settle with the Verilog-A oscillator; returns edges, errors and vctrl samples."""
    f0, k1, k2 = fit
    s1, s0 = VSEL[v_pre]
    t_end = VA_HOLD + VA_CYCLES * TREF
    # the oscillator's state starts at phase 0 (first output edge after one divided period); the reference
    # first rises 1.2 ns after the first line output would at zero error: a large initial phase error
    deck = (f"* loop step 2: Verilog-A oscillator, band {band}, preset {v_pre} V\n" + sr.preamble(stdcells=True)
            + f"vdd vdd 0 {vdd}\nvpd pd 0 0\n"
            + "xbias pd ib_cp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar vdd 0 bias\n"
            + "cvvar vvar 0 1p\n"
            + "rl1 ib_vco 0 2.4k\nrl2 ib_div 0 10k\nrl3 ib_buf 0 10k\n"
            + f"vref ref 0 pulse(0 {{vdd}} {VA_REF0} 30p 30p {0.5*TREF-30e-12} {TREF})\n"
            + "xpfd ref fbd hold up upb dn dnb near vdd 0 pfd\n"
            + f"vs1 vsel1 0 {{{s1}*vdd}}\nvs0 vsel0 0 {{{s0}*vdd}}\n"
            + f"vhold hold 0 pwl(0 {{vdd}} {VA_HOLD} {{vdd}} {VA_HOLD+50e-12} 0)\n"
            + "xcp up upb dn dnb ib_cp vpre_lo vpre_mid vpre_hi vsel1 vsel0 hold vctrl vdd 0 cp\n"
            + f"nosc vctrl fbdiv ox oy vcofb\n"
            + f".model vcofb vco_fb f0={f0:.6e} k1={k1:.6e} k2={k2:.6e} vref=0.6 n={N} vhi={vdd} m=4\n"
            + "".join(f"vt{k} t{k} 0 {{{b}*vdd}}\n" for k, b in zip((3, 2, 1, 0), bits(TRIM)))
            + "vring ring 0 0\n"
            + "xvcdl fbdiv fbd vctrl t3 t2 t1 t0 ring ib_vcdl vdd 0 vcdl\n"
            + f".ic v(ox)=1 v(oy)=0 v(vctrl)={v_pre}\n"
            + ".option method=trap\n"
            + ".control\nset num_threads=1\nset wr_singlescale\n"
            + f"pre_osdi {OSDI}\n"
            + f"tran 50p {t_end:.6g} 0 50p\n"
            + "wrdata loop_va.dat v(ref) v(fbd) v(vctrl)\n.endc\n.end\n")
    sr.run(deck, "loop_va")
    d = sr.load("loop_va.dat")
    t, ref, fbd, vc = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    t_ref = wave.crossings(t, ref, vdd / 2)
    t_fb = wave.crossings(t, fbd, vdd / 2)
    if t_fb.size < VA_CYCLES // 2:
        # the feedback stopped (the line or the oscillator out of range): the caller fails the run
        return None, None, np.interp(t_ref, t, vc)
    err = wave.edge_offsets(t_fb, t_ref)
    v_at = np.interp(t_fb, t, vc)
    return t_fb, err, v_at


def pll_deck(band, v_ic, vdd, t_ref0, t_end, name):
    """The whole transistor loop from tank and vctrl states; the reference first rises at t_ref0 (None: held low)."""
    b = bits(band)
    if t_ref0 is None:
        ref = "vref ref 0 0\n"
    else:
        ref = f"vref ref 0 pulse(0 {{vdd}} {t_ref0 - 15e-12:.6e} 30p 30p {0.5*TREF-30e-12} {TREF})\n"
    return (f"* loop step {name}: every block on transistors, band {band}, vctrl from {v_ic:.4f} V\n"
            + sr.preamble(stdcells=True, levels=("coil.spice", "ser_load.spice", "pll.spice"))
            + f"vdd vdd 0 {vdd}\nvpd pd 0 0\n" + ref
            + "".join(f"vb{k} b{k} 0 {{{v}*vdd}}\n" for k, v in zip((3, 2, 1, 0), b))
            + "".join(f"vt{k} t{k} 0 {{{v}*vdd}}\n" for k, v in zip((3, 2, 1, 0), bits(TRIM)))
            + "vs1 vsel1 0 0\nvs0 vsel0 0 {vdd}\nvhold hold 0 0\nvring ring 0 0\n"
            + "xpll ref outp outn fb_cnt clk_dig near b3 b2 b1 b0 t3 t2 t1 t0 vsel1 vsel0 hold ring pd vdd 0 pll\n"
            + "xser outp outn 0 ser_load\n"
            + "* tank kicked as in the oscillator's fit runs, vctrl on the fitted curve's value for N*fref\n"
            + f".ic v(xpll.vctrl)={v_ic:.5f} v(xpll.tankp)={osc.KICK[0]} v(xpll.tankn)={osc.KICK[1]}\n"
            + "* the detector starts cleared: its reset line held low while the operating point is found\n"
            + ".ic v(xpll.xpfd.rb)=0\n"
            + ".option method=trap\n"
            + ".control\nset num_threads=1\nset wr_singlescale\n"
            + f"tran {TSTEP} {t_end:.6g} 0 {TSTEP}\n"
            + f"let pwr = {vdd} * (0 - i(vdd))\n"
            + f"wrdata {name}.dat v(ref) v(xpll.fbd) v(xpll.vctrl) pwr\n.endc\n.end\n")


def prerun(band, v_lock, vdd):
    """Step 3: the held pre-run; returns the first feedback edge at the detector and the vctrl start value.

    Once the tank swings, the varactors' charge moves vctrl by several mV from its .ic value. A first held run
    measures that shift (vctrl's mean before the first feedback edge, less its .ic value); the second starts vctrl
    that much lower, so that the oscillator runs at N*fref from the start, and gives the first feedback edge."""
    v_ic = v_lock
    for k in (1, 2):
        name = f"loop_pre{k}"
        sr.run(pll_deck(band, v_ic, vdd, None, PRE_END, name), name)
        d = sr.load(f"{name}.dat")
        t, fbd, vc = d[:, 0], d[:, 2], d[:, 3]
        t_pre = wave.crossings(t, fbd, vdd / 2)
        if t_pre.size < 1:
            raise sr.BenchError(f"pre-run: no feedback edge at the detector within {PRE_END*1e9:.0f} ns")
        t1 = float(t_pre[0])
        if t1 < 1.5e-9:
            raise sr.BenchError(f"pre-run: first feedback edge at {t1*1e9:.2f} ns, too early to read vctrl")
        v_mean = wave.integrate(t, vc, 0.5e-9, t1 - 0.2e-9) / (t1 - 0.7e-9)
        if k == 1:
            v_ic = v_lock - (v_mean - v_lock)
    return t1, v_ic, v_mean


def plot_lock(t_fb, err, t_tr, err_tr, path):
    """The lock transient: the Verilog-A loop settling, then the ten transistor cycles after the hand-over."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=90, gridspec_kw={"width_ratios": [2, 1]})
    ax1.plot(t_fb * 1e9, err * 1e12, ".-", ms=3, lw=0.8)
    ax1.set_xlabel("time (ns)", fontsize=8)
    ax1.set_ylabel("detector error (ps)", fontsize=8)
    ax1.set_title("Verilog-A oscillator, transistor pfd, cp, vcdl, bias", fontsize=8)
    ax2.plot(np.arange(err_tr.size), err_tr * 1e12, "o-", ms=3, lw=0.8, color="C3")
    ax2.set_xlabel("cycle after hand-over", fontsize=8)
    ax2.set_title("every block on transistors", fontsize=8)
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    fig.suptitle("Woolatch lock at tt (loop bench; generated by benches/loop.py)", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def body():
    corner = sr.corner()
    vdd = corner["vdd"]
    if not OSDI.exists():
        raise sr.BenchError(f"{OSDI} is missing: run `make va`")
    band, fit, v_lock, f_curve = fit_oscillator()
    sr.emit("band", band)
    sr.emit("vlock_v", v_lock)
    sr.emit("kvco_mhz_per_v", (fit[1] + 2 * fit[2] * (v_lock - 0.60)) / 1e6)
    icp, c_lf = pump_gain(v_lock, vdd)
    sr.emit("icp_ua", icp * 1e6)
    sr.emit("clf_pf", c_lf * 1e12)

    # step 2 (settle on the Verilog-A oscillator from the nearest preset) and step 3 (the held pre-run, the
    # reference low, for the first feedback edge at the detector) need nothing of each other: run side by side
    v_pre = min(PRESETS, key=lambda v: abs(v - v_lock))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        va_job = pool.submit(va_loop, band, fit, v_pre, vdd)
        pre_job = pool.submit(prerun, band, v_lock, vdd)
        t_fb, err, v_at = va_job.result()
        t1, v_ic, v_start = pre_job.result()
    sr.emit("vctrl_ic_v", v_ic)
    sr.emit("vctrl_start_v", v_start)
    if err is None:
        # no detector error can be read without feedback edges: a failed run, not a figure
        raise sr.BenchError(f"step 2: fewer than {VA_CYCLES // 2} feedback edges in {VA_CYCLES} cycles "
                            f"(vctrl ended at {v_at[-1]:.3f} V): the feedback stopped")
    last = err[-20:]
    # settled: the two-cycle means of the last 20 errors lie within SETTLED_SPREAD (a period-two ripple of a few ps,
    # seen at ss, is part of the settled state; its mean is the settled error)
    settled = float(np.ptp(0.5 * (last[1:] + last[:-1]))) <= SETTLED_SPREAD
    sr.emit("va_settled", 1 if settled else 0)
    sr.emit("va_error_ps", float(np.mean(last)) * 1e12)
    sr.emit("va_vctrl_v", float(v_at[-1]))
    if not settled:
        # no lock shown: the largest error after the hold's release stands as an upper bound, not a settled error
        dv = np.diff(v_at[t_fb > VA_HOLD])
        sr.emit("settled_error_ps", float(np.max(np.abs(err[t_fb > VA_HOLD]))) * 1e12)
        sr.emit("correction_ps", float(np.max(np.abs(dv))) * c_lf / icp * 1e12)
        return
    e_settled = float(np.mean(last))
    t_ref0 = t1 - e_settled
    if t_ref0 < 0.1e-9:
        raise sr.BenchError(f"pre-run: first feedback edge at {t1*1e9:.3f} ns leaves no room for the reference")

    # step 4: ten reference cycles on transistors, started in lock
    t_end = t_ref0 + (CYCLES + 0.5) * TREF
    sr.run(pll_deck(band, v_ic, vdd, t_ref0, t_end, "loop_tr"), "loop_tr")
    d = sr.load("loop_tr.dat")
    t, ref, fbd, vc, pwr = d[:, 0], d[:, 1], d[:, 2], d[:, 3], d[:, 4]
    t_ref = wave.crossings(t, ref, vdd / 2)
    t_fbd = wave.crossings(t, fbd, vdd / 2)
    t_fbd = t_fbd[t_fbd > t_ref0 - 0.5 * TREF]
    if t_fbd.size < CYCLES:
        raise sr.BenchError(f"transistor run: {t_fbd.size} feedback edges in {CYCLES} cycles")
    miss = abs(t_fbd[0] - t1)
    sr.emit("handover_miss_ps", miss * 1e12)
    if miss > MISS_LIMIT:
        raise sr.BenchError(f"hand-over missed by {miss*1e12:.1f} ps (limit {MISS_LIMIT*1e12:.0f} ps): "
                            "a failed run, not a figure")
    err_tr = wave.edge_offsets(t_fbd[:CYCLES], t_ref)
    tail = err_tr[-5:]
    sr.emit("settled_error_ps", float(np.max(np.abs(tail))) * 1e12)
    # net pump charge per cycle over the last five cycles, read at the same phase of each cycle
    if t_ref.size <= CYCLES:
        raise sr.BenchError(f"transistor run: {t_ref.size} reference edges")
    t_a, t_b, n_cyc = t_ref[CYCLES - 5] - 0.3e-9, t_ref[CYCLES] - 0.3e-9, 5
    dv = np.interp(t_b, t, vc) - np.interp(t_a, t, vc)
    sr.emit("correction_ps", abs(dv) * c_lf / icp / n_cyc * 1e12)
    sr.emit("power_mw", wave.integrate(t, pwr, t_ref[0], t_ref[0] + (CYCLES - 1) * TREF)
            / ((CYCLES - 1) * TREF) * 1e3)
    for k, e in enumerate(err_tr):
        print(f"# cycle {k}: detector error {e*1e12:+.2f} ps")
    if corner["name"] == "tt":
        plot_lock(t_fb, err, t_fbd[:CYCLES], err_tr, ROOT / "doc" / "lock_tt.png")


if __name__ == "__main__":
    sr.main(body)
