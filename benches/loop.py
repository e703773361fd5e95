"""loop and lock: the whole Woolatch loop at one corner (Woolatch architecture, Benches and views, `make loop`;
design review R8, R11, L6, L7, P4, K7, K13, K15).

`benches/loop.py` (bench `loop`), at every corner, the model bench's script going on to the transistor decks:
 1. Measurement (benches/blocks.py, the model bench's own steps, at fref = 200 MHz): step trim, the band search and
    the trim by successive approximation, the controller's rule (model/rule.py) on those counts: the band, the code
    and the expected lock voltage u. Step blocks, the chosen code's line, the pump, the oscillator's load on vctrl and
    the divider's latency, and the model at 200 MHz (its figures printed with the suffix _f200, as the model bench
    prints them), runs once the settling run (3) has ended, beside the ten cycles' run (4): only the model's figures
    and the comparison (5) read it. Every transistor deck below runs at the rule's band and code. The preset is the
    one the controller releases vctrl from (nearest u, rtl/pll_seq.sv), v_pre.
 2. Fit. The rule's band at v_pre through the osc bench's deck at the same largest time step as the loop's
    transistor runs, the frequency averaged over FIT_FROM to FIT_TO after the tank's kick (the span of the hand-over:
    from the cycles run's held stop at T_SETTLE to its first feedback edge after the release): f_pre, the level that
    the hand-over needs to 5 ps over two reference periods. The oscillator's curve (f0, k1, k2 about 0.60 V) is the
    band search's (step 1's runs at 0.45, 0.60 and 0.75 V, the model's Kvco) moved to pass through f_pre at v_pre
    (fit_shift_mhz: the band search's runs are shorter and at another step; they count, they need not place an edge
    to 5 ps). The pump, the varactors' load and the line's share at the preset run beside it.
 3. Settling run. The Verilog-A oscillator and divider (va/vco_fb.va: a bounded quadrature state at fout/N,
    continuous-time only) with the extracted pfd_cp_vcdl and transistor bias settles from the rule's band, held at v_pre (hold =
    1: the pump's preset switch, and the detector cleared through its own hold pin) and released. Its reference
    runs at f_fit(v_pre)/N, the loop's frequency at the preset, within 0.5 % of 200 MHz (the presets lie 0.15 V
    apart). Its step is bounded near the pumps' pulses by a grid of breakpoints (VA_GRID_STEP over -200..+300 ps
    about each reference edge from VA_GRID_FROM cycles on), and at 50 ps elsewhere. It runs in parts (Session): it
    stops VA_FIRST cycles after the hold and every VA_CHUNK cycles after that, and ends at the first stop where the
    16-cycle means of its last 48 errors lie within VA_END_SPREAD (2 ps), or after VA_CYCLES (160): va_cycles, the
    cycles it ran. Settled: the 16-cycle means of its last 48 errors lie within 5 ps; settled_error_ps is the
    magnitude of their mean.
 4. Ten transistor cycles (top spice/pll.spice, every block on transistors), one run, started beside the settling
    run (two ngspice at once). The tank is kicked by .ic as in the fit and held at v_pre by the product's own hold
    (the preset switch closed and the detector cleared) while the tank's bias nodes settle for T_SETTLE; one
    reference edge at PRE_REF, which the cleared detector ignores, gives the driver's delay. At T_SETTLE the run
    stops (ngspice's stop, alter and resume, through the Session) and waits for the settling run's settled error:
    the held vctrl is read as its mean over 40 tank periods, and the reference's period becomes N / f_fit(held
    vctrl) (design review R8: the loop in lock on the transistor curve). From the last feedback edge seen, tA, the
    first feedback edge after the release is predicted at tA + 2 Tref; the reference is placed so that this edge
    would see the settled error with the reference delayed by STEP, and hold falls 0.6 ns after the held edge at
    tA + Tref. Nothing ideal stands between or inside blocks: the reference comes through its kit driver and hold
    is the pll's own pin.
    The hand-over miss (R8) is how far the first feedback edge after the release lies from its prediction: the
    frequency error of the held loop over two reference periods (and the preset switch's release). A miss over
    5 ps is a failed run. The count: exactly one feedback edge in each of the ten reference cycles. The sign: the
    net charge rises with the error over the ten cycles (a line through charge against error, with a positive
    slope), and in every cycle whose error departs by more than 3 ps from that line's zero (the transistor loop's
    own equilibrium), the pump's net charge in that cycle (vctrl's change, read as the mean over 20 tank periods
    after each cycle's pulses, which removes the varactors' ripple) has the departure's sign (a late feedback edge
    raises vctrl). A wrong count or sign is a failed run.
 5. Second step and model comparison (design review K1, Q2). After the tenth cycle's charge window the run stops
    again, delays the reference by STEP2 (120 ps) and runs CYCLES2 more cycles (count checked). The plant
    (model/plant.py, the loop's per-cycle difference equation) takes every parameter from this bench's own block
    measurements at this corner, none from the cycles it is judged on: the pump's incremental gain (charge per
    second of offset from -20 ps to +20 ps, about its zero-charge point: blocks.pump_incremental) and its
    zero-charge offset, the plant's equilibrium
    e_off, both from the pump bench's charge deck at the preset the cycles run at (design review K2); the node's
    capacitance, the pump's C_lf plus the varactors' load measured there; the oscillator from step 2's fit; the
    line's delay and gain at the held vctrl from step 1's sweep of the chosen code and its share of a vctrl step
    on the next edge at the preset (the vcdl bench's share deck, design review K3); the divider's latency from
    step 1 (the latency traced in the transistor run is printed beside it). From the transistors' error and vctrl
    before the second step, the plant runs through the step as measured at the detector's pin (step2_ps);
    step_error_pct is the largest difference over the CYCLES2 cycles as a share of that step. The first ten cycles
    against the same plant are printed beside it (step1_error_pct), as are the charge gain of the model
    (g_model_mv_per_ps, Icp over the node's C) and of the ten cycles (g_cycles_mv_per_ps, their dV per ps of error),
    the loop's per-cycle gains identified from its cycles beside the model's, and the three equilibria (the
    settling run's, the cycles' own zero-charge error, the pump's) with their spread (design review K8).
Prints the rule's band and code (band, trim_code: equal to the model bench's band_f200 and code_f200 at the same
corner), settled_error_ps, correction_ps (the largest magnitude over the first ten cycles of the pump's net charge
per cycle, as C * dV / Icp: C the node's capacitance with the varactors, Icp the pump's DC current), step_ps, count_ok, sign_ok, handover_miss_ps, step_error_pct, power_mw (mean supply
power of the whole transistor loop over the ten cycles, vdd and the oscillator's vdd_vco, the serializer load
driven, the reference driver on its own supply) and each step's CPU time (cpu_STEP_min, of the ngspice runs ended in that step; cpu_bench_min in all).
If the settling run does not settle, the loop did not lock: the figures printed are its own, with va_settled = 0:
its largest detector error after the hold's release and its largest correction per cycle after it (upper bounds,
not settled figures), and nothing is handed over. If its feedback edges stop altogether, no error can be read: that
is a failed run (exit 1), not a figure.

`benches/loop.py check` (bench loop_check, `make loop-check`, the wrong hand-over's own test): the hand-over, count and
sign checks of step 4 alone at a known band, code and preset (tests/cases/loop_check.toml, the rule's choice at tt),
after step 2's run of that band at the preset, the curve's slope taken from the case: no measurement, no settling
run, no model. With no settled error the reference is placed
so that the first feedback edge after the release would see an error of STEP from zero.

`benches/loop.py sign` (bench loop_sign, `make loop-sign`, the swapped pump's own test): the count and sign checks
alone, at the known band, code and preset, with no fit: the reference runs at 200 MHz from the preset, so the loop
starts with the preset's frequency error (up to about 0.5 %) and no hand-over is judged.

`benches/loop.py lock` (bench `lock`, at tt): step 1's rings, band search and rule (no line sweep, pump or model),
then the whole loop on transistors at the rule's band and code, held at the preset the controller releases from
(hold = 1, the tank kicked), in one run at 200 MHz: at LOCK_STOP it stops, hold is released 0.6 ns after the last
held feedback edge, and the reference's source first rises LOCK_LEAD after the next feedback edge would (a phase error
of about -(LOCK_LEAD + the driver's delay), printed as first_error_ps); then reference cycles in parts (Session): it
stops LOCK_FIRST cycles after the release and every LOCK_CHUNK cycles after that, and ends at the first stop where
the two-cycle means of its last 20 errors lie within LOCK_END_SPREAD (2 ps), or after LOCK_CYCLES (110): the count
of cycles and the run's own record decide, not a clock. Prints settled_error_ps (the settled test of the lock bench:
the two-cycle means of its last 20 errors within 5 ps; the magnitude of their mean), lock_cycles (cycles after the
release until its error stays within 5 ps of the settled error), lock_run_cycles (the run's length) and its CPU time.
Not settled within LOCK_CYCLES: the largest error after the release, an upper bound.

Record of the cuts of issue 21 (the loop and lock benches' transistor decks only as long as their figures need), at
tt, each a run `signoff sim signoff/woolatch.toml BENCH --corner tt --samples 0 --out RUN` (RUN below, in the runs
folder of the helper that made them). "before" ran the code before the cuts (and the 16-code trim); "after" this
code, except that step blocks still ran before the fit there (its move beside the cycles' run came after: no deck
changed; its order was checked with every simulation replaced by loop/after's records, not by a bench run). The
CPU seconds of one deck moved by up to a quarter with what else ran on the machine (loop_tr, 35,450 time points in
both: 426.9 CPU-s in loop/before, 523.8 in loop/after beside the settling run and other benches), so the time points
stand beside them.
  loop (loop/before, loop/after), CPU-minutes by step, before / after:
    trim 11.46 / 3.29 (the controller's trim by successive approximation, another change), blocks 1.49 / 2.06,
    fit 1.37 / 1.72 (loop_fit 60 / 40 ns simulated, 58.2 / 65.6 CPU-s), settle 5.88 / 5.25 (loop_va 36,771 /
    26,133 time points, 160 / 88 cycles), cycles 7.24 / 8.74 (loop_tr 35,455 / 35,448 points), bench 27.47 / 21.09;
    wall 1251 / 1008 s, the steps ending at 357 / 198 (trim), 404 / 260 (blocks), 463 / 327 (fit), 816 / 632
    (settle) and 1251 / 1008 s (cycles, from 816 / 327 s: beside the settling run after the cuts).
    Figures: settled_error_ps 9.125 / 9.604 (+0.48 ps), handover_miss_ps -0.820 / -0.661, correction_ps 26.20 /
    25.52 (the first cycle's departure follows the settled error), step_error_pct 3.232 / 3.179, power_mw 17.886 /
    17.887, cycles_charge_gain 1.16985 / 1.17001.
  loop_check (check/before, check/after): handover_miss_ps -0.825 / -0.667, cycles_dv_gain_mv_per_ps 0.087075 /
    0.087125, cycles_zero_charge_error_ps 9.566 / 9.557; fit 1.46 / 1.12, cycles 5.91 / 6.37 CPU-minutes (loop_tr
    347.0 / 371.3 CPU-s, the same length). With 20 ns held and the fit over 20-30 ns (check/after_settle20) the
    hand-over missed by +2.09 ps: T_SETTLE stays 30 ns.
  lock (lock/before, lock/after): settled_error_ps 10.3138 / 10.3131, lock_cycles 36 / 36, lock_run_cycles 60 / 60
    (the run ends where the 60-cycle run of before did: see LOCK_END_SPREAD); trim 10.50 / 3.11 (another change),
    lock 18.18 / 18.51 CPU-minutes (lock_tr 79,833 / 79,843 time points), bench 28.7 / 21.65; wall 1413 / 1297 s.
    Where 60 cycles did not settle, the bench before ran the deck again from the start for 110 (170 cycles in all);
    it now goes on from where it stopped, at most 110.
"""
import concurrent.futures
import pathlib
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bias_sc  # noqa: E402
import blocks  # noqa: E402
import osc  # noqa: E402
import spicerun as sr  # noqa: E402
from meas import cycles as cy  # noqa: E402
from meas import wave  # noqa: E402
from model import lock as mlock  # noqa: E402
from model import plant, trim  # noqa: E402

N = 32
FREF = 200e6                          # the controller's reference for the rule (and bench lock's, and sign's)
PRESETS = (0.45, 0.60, 0.75)          # vsel 00, 01, 10 (Woolatch architecture, Loop table)
VSEL = {0.45: (0, 0), 0.60: (0, 1), 0.75: (1, 0)}
TSTEP = 4e-12                         # largest step of every transistor-oscillator run (39 a cycle at 6.4 GHz):
                                      # the fit and the loop run at the same step, so their frequencies agree
# settling run (Verilog-A oscillator)
VA_REF0 = 2.5e-9                      # first reference edge (ignored while the detector is held)
VA_HOLD = 10e-9                       # vctrl held at the preset, the detector cleared, then both released
VA_CYCLES = 160                       # the longest settling run: reference cycles after the hold
VA_FIRST, VA_CHUNK = 80, 8            # its first stop (cycles after the hold) and the cycles between later stops:
                                      # the loop settles in about 40 cycles (at tt, hand runs of the deck), and the
                                      # settled test reads the 48 cycles after that
VA_END_SPREAD = 2e-12                 # it ends at the first stop where the 16-cycle means of its last 48 errors lie
                                      # within this (two fifths of the settled test's 5 ps), else after VA_CYCLES.
                                      # The settled test itself passes while the mean still moves: in a hand run of
                                      # the tt deck with this grid from the third cycle on, it passed 78 cycles after
                                      # the release with a mean 1.3 ps below the 118-cycle run's; this test passed 8
                                      # cycles later, within 0.1 ps of it
# The settling run's pump pulses (100-250 ps) at its 50 ps step ceiling: at ss its settled error was -19.4 ps where
# the ten transistor cycles' zero-charge error was -9.1 and the pump's zero-charge offset -7.1 (design review K8).
# The same deck at a 10 ps ceiling settled at -9.7 ps (about 3x the CPU time). Here the step is bounded near the
# pumps' pulses alone: breakpoints every VA_GRID_STEP over -200..+300 ps about each reference edge from VA_GRID_FROM
# cycles after the hold on (every cycle that a settled test at VA_FIRST or later reads, and four before), from a
# source that drives nothing but its own resistor (-7.3 ps at ss over all 160 cycles; hand runs of the ss settling
# deck). At tt the settled error moves with the form of this bound by more than the 0.5 ps the bench's record holds
# it to (hand runs of the tt settling deck, 100-120 cycles from the release: this grid 9.1 ps; a ceiling of 10, 5, 4,
# 3 and 2 ps over the same windows with no breakpoints 8.0, 11.3, 9.9, 7.5 and 11.2 ps), so the grid stays as it was.
VA_GRID_FROM = 28                     # VA_FIRST less the settled test's 48 cycles, less four
VA_GRID_STEP = 10e-12
SETTLED_LAST, SETTLED_SPREAD = 20, 5e-12     # the lock bench: two-cycle means of its last 20 errors within 5 ps
# the settling run: 16-cycle means of its last 48 errors within 5 ps. At ff its settled errors wander by about
# +-8 ps from cycle to cycle about their mean, in no two-cycle pattern (CI run of the merged blocks); the ring
# prescaler on fbd, whose state repeats every 16 cycles, is one candidate, not isolated. Its largest error over
# those cycles is printed beside the mean (va_peak_ps).
VA_SETTLED_LAST, VA_SETTLED_WINDOW = 48, 16
# ten transistor cycles
# The held part. The tank settles within about 10 ns of the kick, but the line's delay still grows from held cycle to
# held cycle (its own nodes settle, and the held vctrl drifts down: 0.6082 V at 0-5 ns, 0.6047 V at 30 ns, the preset
# switch against the varactors' ripple), and the hand-over's prediction does not carry that drift: at tt the held
# feedback periods less the held period (loop_check, check/before of this docstring's record) read +19.5, +6.9, +3.2,
# +1.9 and +1.4 ps at 8-28 ns, the divided edges' periods within 0.3 ps throughout; with 20 ns held the hand-over
# missed by +2.09 ps against -0.82 ps with 30 ns (check/after_settle20 and check/before).
T_SETTLE = 30e-9
FIT_FROM = T_SETTLE                   # the fit's frequency: averaged over the hand-over's span, from the held stop
FIT_TO = T_SETTLE + 2 / FREF          # to the first feedback edge after the release
CYCLES = 10
STEP = 20e-12                         # the reference's known step from the settled phase (15-30 ps, P4): the
                                      # count, the sign and correction_ps
STEP2 = 120e-12                       # the second step, after the ten cycles: the model's comparison (at least
                                      # 100 ps, so that the equilibria's few ps do not dominate; design review Q2)
CYCLES2 = 10                          # transistor cycles after the second step
SIGN_FLOOR = 3e-12                    # the sign is judged where the departure exceeds this (P4)
FIT_RETRY_OPTION = "reltol=5e-4"      # fit_at's second try, and then the cycles deck's (tighter than the default 1e-3)
MISS_LIMIT = 5e-12                    # design review R8
PRE_REF = 0.5e-9                      # the reference runs at 200 MHz from here through the held phase (the cleared
                                      # detector ignores it; it clocks the bias cell's switched-capacitor reference):
                                      # its first edge gives the driver's delay, and it is low at T_SETTLE, where the
                                      # bench alters it
HELD_TANK = 40                        # the held vctrl: its mean over this many tank periods before the stop
OP_RETRIES = ("", " noopiter", " noopiter itl1=1000 gminsteps=200")   # open_pll's solver options, in turn
RELEASE_AFTER = 0.6e-9                # hold falls this long after the last held feedback edge
W_START, W_TANK = 1.0e-9, 20          # charge windows: from 1 ns after a reference edge, 20 tank periods
# bench lock
LOCK_STOP = 12e-9                     # hold (the preset) and the detector cleared until the first feedback edge after
LOCK_LEAD = 100e-12                   # this; the reference's source then rises this long after the next one would
LOCK_REF0 = 3e-9                      # bench lock's reference runs at 200 MHz from here until LOCK_STOP (low there)
LOCK_CYCLES = 110                     # the longest lock run: reference cycles after the release
LOCK_FIRST, LOCK_CHUNK = 50, 10       # its first stop and the cycles between later stops: the loop at tt settled in
                                      # 32-33 cycles at the rule's code (CI of bacf6d4; a lock bench run with the
                                      # switched-capacitor bias; 34 in CI of 08cbf59), and the settled test reads the
                                      # 20 cycles after that
LOCK_END_SPREAD = 2e-12               # it ends at the first stop where the two-cycle means of its last 20 errors lie
                                      # within this (two fifths of the settled test's 5 ps), else after LOCK_CYCLES.
                                      # The lock bench's run at tt (lock/before of this docstring's record, 60
                                      # cycles): two-cycle means over 11.3, 4.95 and 1.6 ps after 50, 55 and 60
                                      # cycles, means 13.5, 11.2 and 10.3 ps: the settled test alone would have
                                      # ended it at 55, 0.9 ps from the 60-cycle figure
OSDI = ROOT / "build/va/vco_fb.osdi"
VA_DAT = "loop_va.dat"
CHECK_CASE = ROOT / "tests/cases/loop_check.toml"


def bits(value, width=4):
    return [(value >> k) & 1 for k in reversed(range(width))]


def ref_driver(source, out="ref"):
    """A clock through a kit driver: a source with 30 ps edges and 50 ohm, then sg13g2_buf_2 on its own supply
    (kept out of the loop's power), into node `out` (the reference: the detector's input and the logic's divider)."""
    return (f"vrsrc rsrc 0 {source}\nrrsrc rsrc rdrv 50\nvddr vddr 0 {{vdd}}\n"
            f"xrdrv {out} rdrv vddr 0 sg13g2_buf_2\n")


def pwl_ref(edges, vdd, tref):
    pts = ["0 0"]
    for t in edges:
        pts += [f"{t:.6e} 0", f"{t + 30e-12:.6e} {vdd}", f"{t + 0.5 * tref:.6e} {vdd}",
                f"{t + 0.5 * tref + 30e-12:.6e} 0"]
    return "pwl(" + " ".join(pts) + ")"


def held_sources(v_pre):
    """vsel for the preset v_pre and hold = 1 until the bench alters it (the product's own hold: the pump's preset
    switch closed and the detector's flip-flops cleared through the pfd's hold pin; design review L1, K13)."""
    s1, s0 = VSEL[v_pre]
    return (f"vs1 vsel1 0 {{{s1}*vdd}}\nvs0 vsel0 0 {{{s0}*vdd}}\n"
            + "* hold (the preset into vctrl, the detector cleared) until the release\n"
            + "vhold hold 0 pulse({vdd} 0 1 50p 50p 1 2)\n")


# ---- a transient that the bench stops, reads and resumes ---------------------------------------------------------

Session = sr.Session      # benches/spicerun.py: one ngspice driven through its command pipe (stop, read, resume)


def known_case(corner):
    """The known band, code, preset and tuning slope (Hz/V) of the checks (tests/cases/loop_check.toml, a table a
    corner)."""
    try:
        case = tomllib.loads(CHECK_CASE.read_text())[corner]
        band, code, v_pre = int(case["band"]), int(case["code"]), float(case["preset_v"])
        kvco = float(case["kvco_mhz_per_v"]) * 1e6
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as exc:
        raise sr.BenchError(f"{CHECK_CASE}: no band, code and preset_v for corner {corner} ({exc})") from None
    if not (0 <= band <= 15 and 0 <= code <= 15 and v_pre in VSEL):
        raise sr.BenchError(f"{CHECK_CASE}: band {band}, code {code}, preset {v_pre} V out of range")
    if not 50e6 < kvco < 1e9:
        raise sr.BenchError(f"{CHECK_CASE}: kvco_mhz_per_v {kvco / 1e6} is not a tuning slope")
    return band, code, v_pre, kvco


# ---- step 2: the fit -----------------------------------------------------------------------------------------------

def fit_at(band, v):
    """The band's frequency at vctrl v at the loop's step and span (the osc bench's deck from the kick, the frequency
    averaged over FIT_FROM to FIT_TO): the level the hand-over needs to 5 ps over two reference periods. Returns it
    with the solver option it ran with ("" or FIT_RETRY_OPTION); the cycles deck whose hand-over it predicts takes
    the same option (pll_deck's `solver`)."""
    try:
        return osc.tune_full(band, [v], "loop_fit", TSTEP, tstop=FIT_TO, tsave=FIT_FROM)[0][0], ""
    except sr.BenchError as exc:
        if "timestep too small" not in str(exc).lower():
            raise
    # At ss, band 11 at 0.45 V, with the oscillator's filtered tail gate and vvar (issue 15), this deck stopped at
    # 53.75 ns on a falling edge of the bias cell's reference clock ("Timestep too small", CI of the first
    # try); run by hand with reltol 5e-4 (tighter than the default 1e-3), trtol 1 or gear it ran through. It runs
    # again once with the tighter tolerance, which changes the circuit in nothing.
    # The cycles deck then runs with the same option: the trapezoidal rule's frequency error depends on the steps
    # that reltol sets, and at ss the held loop's period moved by 0.6 ps between the two tolerances (hand run of the
    # loop bench's cycles deck at ss: hand-over miss 5.8 ps at the default, 4.7 ps with reltol 5e-4).
    print(f"# loop_fit: the transient stopped (timestep too small); run again with .option {FIT_RETRY_OPTION}")
    deck = osc.vco_deck(band, [v], "loop_fit", tstop=FIT_TO, tsave=FIT_FROM, tstep=TSTEP)
    if ".option method=trap\n" not in deck:
        raise sr.BenchError("loop_fit: the deck has no '.option method=trap' line to add reltol to")
    sr.run(deck.replace(".option method=trap\n", f".option method=trap {FIT_RETRY_OPTION}\n", 1), "loop_fit")
    return osc.measure_run("loop_fit", 0, FIT_FROM)[0], FIT_RETRY_OPTION


def fit_curve(f_pre, v_pre, curve):
    """(f0, k1, k2) about 0.60 V: the band search's curve (its runs at 0.45, 0.60 and 0.75 V, the model's Kvco) moved
    to pass through f_pre at v_pre, the level measured at the loop's step and span."""
    k2, k1, f0 = np.polyfit(np.asarray(PRESETS) - 0.60, np.asarray(curve), 2)
    if k1 <= 0:
        raise sr.BenchError(f"the band's curve does not rise with vctrl: {np.asarray(curve) / 1e9} GHz")
    shift = f_pre - (f0 + k1 * (v_pre - 0.60) + k2 * (v_pre - 0.60) ** 2)
    return float(f0 + shift), float(k1), float(k2), float(shift)


def fit_f(fit, v):
    f0, k1, k2 = fit
    return f0 + k1 * (v - 0.60) + k2 * (v - 0.60) ** 2


def fit_lock_voltage(fit, fref):
    """vctrl for exactly N*fref on the fit, within the pump's window (None if it has none there)."""
    f0, k1, k2 = fit
    roots = np.roots([k2, k1, f0 - N * fref]) + 0.60
    roots = [float(r.real) for r in roots if abs(r.imag) < 1e-12 and 0.35 <= r.real <= 0.85]
    return roots[0] if len(roots) == 1 else None


# ---- step 3: the settling run --------------------------------------------------------------------------------------

def va_deck(band, fit, v_pre, vdd, code, ref_edges, tref, control, c_var):
    """The settling run: Verilog-A oscillator and divider, the extracted block pfd_cp_vcdl and the transistor bias. The model draws no
    current from vctrl; the varactors' load on it is c_var, the oscillator's capacitance on vctrl measured at the band
    and lock voltage (design review K8)."""
    f0, k1, k2 = fit
    return (f"* loop settling run: Verilog-A oscillator, band {band}, preset {v_pre} V, code {code}\n"
            + sr.preamble(stdcells=True)
            + f"vdd vdd 0 {vdd}\nvpd pd 0 0\n"
            + ref_driver(pwl_ref(ref_edges, vdd, tref))
            + "* the bias cell's clock through a kit buffer, as at the top level\nxbsc ref_sc ref vdd 0 sg13g2_buf_1\n"
            + "xbias ref_sc pd ib_cp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar csw vdd 0 bias\n"
            + "cvvar vvar 0 1p\n"
            + "* the oscillator and divider are the Verilog-A model here, the output buffer has no tank to load:\n"
            + "* their bias outputs end in resistors (ib_vco, 200 uA, in 2.4 kohm)\n"
            + "rl1 ib_vco 0 2.4k\nrl2 ib_div 0 10k\nrl3 ib_buf 0 10k\n"
            + "* hold: the pump's preset switch and, through the pfd's own hold pin, the detector cleared\n"
            + f"vs1 vsel1 0 {{{VSEL[v_pre][0]}*vdd}}\nvs0 vsel0 0 {{{VSEL[v_pre][1]}*vdd}}\n"
            + f"vhold hold 0 pwl(0 {{vdd}} {VA_HOLD} {{vdd}} {VA_HOLD+50e-12} 0)\n"
            + "* the drawn block as at the top level: detector, pump with C_lf and C_sw, delay line (fbdiv -> fbd)\n"
            + "xblk ref fbdiv fbd hold near vctrl csw ib_cp ib_vcdl vpre_lo vpre_mid vpre_hi vsel1 vsel0 t3 t2 t1 t0 ring "
            "vdd 0 pfd_cp_vcdl\n"
            + "* the oscillator and its divide-by-32 in one model, its output the divided edge into the line\n"
            + "nosc vctrl fbdiv ox oy vcofb\n"
            + f"* the varactors' load on vctrl (blocks: the oscillator's capacitance at its DC point)\ncvar vctrl 0 {c_var:.4e}\n"
            + f".model vcofb vco_fb f0={f0:.6e} k1={k1:.6e} k2={k2:.6e} vref=0.6 n={N} vhi={vdd} m=4\n"
            + "".join(f"vt{k} t{k} 0 {{{b}*vdd}}\n" for k, b in zip((3, 2, 1, 0), bits(code)))
            + "vring ring 0 0\n"
            + "* the ring prescaler (on fbd) and the logic's clock divider (on ref), each behind its kit buffer\n"
            + "xbps fbd_ps fbd vdd 0 sg13g2_buf_1\n"
            + "xps1 fbd_ps p2 p2b vdd 0 tspc_div2\nxps2 p2 p4 p4b vdd 0 tspc_div2\n"
            + "xps3 p4 p8 p8b vdd 0 tspc_div2\nxps4 p8 fb_cnt fb_cntb vdd 0 tspc_div2\n"
            + "xbck ref_ck ref vdd 0 sg13g2_buf_1\nxck ref_ck clk_dig clk_digb vdd 0 tspc_div2\n"
            + f".ic v(ox)=1 v(oy)=0 v(vctrl)={v_pre} "
            + bias_sc.ic_terms(bias_sc.state_for(1 / tref, vdd, ref_edges[0])) + "\n"
            + ".option method=trap\n"
            + ".control\nset num_threads=1\nset wr_singlescale\n"
            + f"pre_osdi {OSDI}\n" + control + "\n.endc\n.end\n")


def va_run(band, fit, v_pre, vdd, code, tref, c_var):
    """The settling run at reference period tref, in parts (a Session): it stops after VA_FIRST cycles past the hold,
    then every VA_CHUNK cycles, and ends at the first stop where the 16-cycle means of its last 48 errors lie within
    VA_END_SPREAD, or after VA_CYCLES. Returns time, vctrl, the reference and feedback edges at the detector, and
    the cycles run after the hold."""
    def edge_count(cycles):
        return int(np.ceil((VA_HOLD + cycles * tref - VA_REF0) / tref)) + 1

    edges = [VA_REF0 + k * tref for k in range(edge_count(VA_CYCLES))]

    def t_end(cycles):                   # the run of `cycles` cycles ends 0.3 Tref before its next reference edge
        return edges[edge_count(cycles) - 1] - 0.3 * tref

    deck = va_deck(band, fit, v_pre, vdd, code, edges, tref, "", c_var)
    grid = [e + k * VA_GRID_STEP for e in edges[edge_count(VA_GRID_FROM) - 1:] for k in range(-20, 31)]
    pts = " ".join(f"{t:.6e} {i % 2}" for i, t in enumerate(grid))
    if "xblk ref fbdiv" not in deck:
        raise sr.BenchError("settling run: the drawn block's instance line is not in the deck")
    deck = deck.replace("xblk ref fbdiv", "* time-step breakpoints near the pumps' pulses (a source into its own resistor only)\n"
                        f"vgrid grid 0 pwl(0 0 {pts})\nrgrid grid 0 1k\nxblk ref fbdiv", 1)
    counts = list(range(VA_FIRST, VA_CYCLES, VA_CHUNK)) + [VA_CYCLES]
    record = [f"wrdata {VA_DAT} v(ref) v(fbd) v(vctrl)", "let tnow = time[length(time) - 1]"]
    # Through open_pll's solver retries: at ss its operating point failed at the bias cell's pnp (xbias.xq1,
    # "Transient op failed", the official CI of 323ab2c) with the plain Newton start.
    run, vals = open_pll(deck, "loop_va", [f"stop when time = {t_end(counts[0]):.6e}",
                                           f"tran 50p {t_end(VA_CYCLES):.6e} 0 50p"] + record, ("tnow",))
    for i, cycles in enumerate(counts):
        if i:
            vals = run.part(([f"stop when time = {t_end(cycles):.6e}"] if cycles < VA_CYCLES else [])
                            + ["resume"] + record, ("tnow",))
        if vals["tnow"] < t_end(cycles) - 1e-12:
            run.close()
            raise sr.BenchError(f"settling run: stopped at {vals['tnow'] * 1e9:.3f} ns, before its "
                                f"{cycles} cycles' end at {t_end(cycles) * 1e9:.3f} ns")
        d = sr.load(VA_DAT)
        t, ref, fbd, vc = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
        t_ref, t_fb = wave.crossings(t, ref, vdd / 2), wave.crossings(t, fbd, vdd / 2)
        if cycles < VA_CYCLES and t_fb.size >= VA_SETTLED_LAST:
            ended, _ = cy.settled(wave.edge_offsets(t_fb, t_ref), VA_SETTLED_LAST, VA_END_SPREAD, VA_SETTLED_WINDOW)
            if ended:
                break
    run.close()
    return t, vc, t_ref, t_fb, cycles


def open_pll(deck, name, commands, values):
    """A Session of a deck of the loop's blocks (the whole loop, or the settling run's) and its first part, the one
    that starts the transient: (session, values). If its operating point does not converge, the session starts
    again with the next of OP_RETRIES, solver options that leave the circuit as it is: `noopiter` (straight to gmin
    stepping), then gmin stepping in 200 steps with 1000 iterations a point. At ff the ten-cycle deck's operating
    point failed with a vctrl .ic of 0.482 V and converged at 0.492 V (the CI run of the merged blocks), at ss the
    line's deck failed at its bias cell's pnp once the prescaler's buffer was added, and at ff the pre-run failed
    with noopiter as well and converged with the third entry (loop bench runs), and at ss the settling run's deck
    failed at the bias cell's pnp (the official CI of 323ab2c): the plain Newton start is a matter of luck in decks
    of this kind. ngspice words the failure "Transient op failed, timestep too small", then "The operating point
    could not be simulated"; the error text holds the log's first three error lines, so either wording counts, and
    a timestep failure later in the run (no "op failed") is raised as it is."""
    if ".option method=trap\n" not in deck:
        raise sr.BenchError(f"{name}: the deck has no '.option method=trap' line to add solver options to")
    for k, extra in enumerate(OP_RETRIES):
        run = Session(deck.replace(".option method=trap\n", f".option method=trap{extra}\n", 1), name)
        try:
            return run, run.part(commands, values)
        except sr.BenchError as exc:
            text = str(exc).lower()
            if not any(w in text for w in ("operating point", "initial timepoint", "transient op failed")):
                raise
            if k + 1 == len(OP_RETRIES):
                raise
            print(f"# {name}: the operating point did not converge; run again with .option{OP_RETRIES[k + 1]}")


# ---- step 4: the ten transistor cycles -----------------------------------------------------------------------------

def pll_deck(band, v_ic, vdd, code, ref_source, hold_source, ref_start, solver=""):
    """The whole transistor loop (spice/pll.spice) from the tank's kick and vctrl's .ic; the bias cell's
    switched-capacitor reference starts at its settled state for a 200 MHz reference whose first edge is at
    ref_start (benches/bias_sc.py). `solver`: an option line's text (fit_at's), or none. Its .control block holds
    the settings alone: a Session runs the transient in parts."""
    return (f"* loop: every block on transistors, band {band}, code {code}, vctrl from {v_ic:.4f} V\n"
            + sr.preamble(stdcells=True, levels=("coil.spice", "ser_load.spice", "pll.spice"))
            + f"vdd vdd 0 {vdd}\n* the oscillator's own supply pin (design review K5), at the corner's vdd here\n"
            + f"vddv vdd_vco 0 {vdd}\nvpd pd 0 0\n"
            + ref_driver(ref_source)
            + "".join(f"vb{k} b{k} 0 {{{v}*vdd}}\n" for k, v in zip((3, 2, 1, 0), bits(band)))
            + "".join(f"vt{k} t{k} 0 {{{v}*vdd}}\n" for k, v in zip((3, 2, 1, 0), bits(code)))
            + hold_source + "vring ring 0 0\n"
            + "xpll ref outp outn fb_cnt clk_dig near b3 b2 b1 b0 t3 t2 t1 t0 vsel1 vsel0 hold ring pd vdd_vco vdd 0 pll\n"
            + "xser outp outn 0 ser_load\n"
            + "* the divider's start-up aid (bench only, as in the osc bench): the simulator keeps a symmetric ring\n"
            + f"cimb xpll.{osc.DIV_IMBALANCE[0]} 0 {osc.DIV_IMBALANCE[1]}\n"
            + "* the tank kicked as in the oscillator's fit runs\n"
            + f".ic v(xpll.vctrl)={v_ic:.5f} v(xpll.tankp)={osc.KICK[0]} v(xpll.tankn)={osc.KICK[1]} "
            + bias_sc.ic_terms(bias_sc.state_for(FREF, vdd, ref_start), "xpll.xbias") + "\n"
            + ".option method=trap\n" + (f".option {solver}\n" if solver else "")
            + ".control\nset num_threads=1\nset wr_singlescale\n.endc\n.end\n")


def cycles_run(band, v_pre, vdd, code, e_set, fit, second=False, solver=""):
    """The ten transistor cycles after the held settling, in one run (a Session: stop, alter, resume at T_SETTLE):
    the held vctrl's mean sets the reference's period, N / f_fit(held vctrl) (see the module's docstring, step 4).
    With `second`, the run stops again after the tenth cycle's charge window, delays the reference by STEP2 and runs
    CYCLES2 more cycles. `solver`: the fit's solver option (fit_at). e_set: the settled error (s), or a function
    that returns it when the run reaches its held stop (the settling run goes on beside the held part) or None
    where there is none: the run then ends there unread, and this returns None."""
    name = "loop_tr"
    h = vdd / 2
    f0, k1, k2 = fit
    w_held = HELD_TANK / fit_f(fit, v_pre)
    saves = ("v(ref) v(xpll.fbd) v(xpll.fbdiv) v(xpll.vctrl) pwr vtank vd2 v(xpll.d2) v(xpll.d4) v(xpll.d8) "
             "v(xpll.d16)")
    # the run ends at the last stop; its tran's end bounds it should a stop be missed (the period is within 1 % of
    # Tref)
    t_max = T_SETTLE + 2 * FREF ** -1 + (CYCLES + (CYCLES2 if second else 0) + 1) * 1.01 / FREF + STEP2
    held = [
        f"stop when time = {T_SETTLE:.6g}",
        f"tran {TSTEP} {t_max:.6g} 0 {TSTEP}",
        f"meas tran tfa when v(xpll.fbd)={h} rise=last",
        f"meas tran trc when v(ref)={h} rise=1",
        f"meas tran vh avg v(xpll.vctrl) from={T_SETTLE - 0.2e-9 - w_held:.6e} to={T_SETTLE - 0.2e-9:.6e}",
        "* the held loop's frequency on the fit, at the held vctrl: the reference's period",
        "let dvh = vh - 0.6",
        f"let fr = {f0:.9e} + ({k1:.9e})*dvh + ({k2:.9e})*dvh*dvh",
        f"let tr = {N}/fr",
        f"let dd = trc - {PRE_REF:.6e}",
        "let tpred = tfa + 2*tr"]
    pw0 = 0.5 / FREF - 30e-12
    deck = pll_deck(band, v_pre, vdd, code, f"pulse(0 {vdd} {PRE_REF:.4e} 30p 30p {pw0:.6e} {1 / FREF:.6e})",
                    held_sources(v_pre), PRE_REF, solver)
    run, _ = open_pll(deck, name, held, ("tfa", "tpred"))
    e_set = e_set() if callable(e_set) else e_set
    if e_set is None:
        run.abort()
        return None
    released = [
        f"let tref0 = tpred - ({e_set:.6e}) + {STEP:.6e}",
        "let tsrc = tref0 - dd",
        f"let trel = tfa + tr + {RELEASE_AFTER:.6g}",
        "let pw = 0.5*tr - 30p",
        f"let tend = tref0 + {CYCLES - 1}*tr + {W_START + 0.25e-9 + W_TANK / (N * FREF):.6g}",
        f"alter @vrsrc[pulse] = [ 0 {vdd} $&tsrc 30p 30p $&pw $&tr ]",
        f"alter @vhold[pulse] = [ {vdd} 0 $&trel 20p 20p 1 2 ]",
        "print tfa tpred tref0 trel tend tr vh dd"]
    marks = run.part(released, ("tfa", "tpred", "tref0", "trel", "tend", "tr", "vh", "dd"))
    cycles = [
        "stop when time = $&tend",
        "resume"] + ([
        # the second step: the source is low at tend (its last edge lies about 4.4 ns back), so the new delay moves
        # no edge but the next ones
        f"let tsrc2 = tsrc + {STEP2:.6e}",
        f"let tend2 = tend + {CYCLES2}*tr + {STEP2:.6e}",
        f"alter @vrsrc[pulse] = [ 0 {vdd} $&tsrc2 30p 30p $&pw $&tr ]",
        "stop when time = $&tend2",
        "print tsrc2 tend2",
        "resume"] if second else []) + [
        f"let pwr = {vdd} * (0 - i(vdd) - i(vddv))",
        "let vtank = v(xpll.tankp) - v(xpll.tankn)",
        "let vd2 = v(xpll.d2p) - v(xpll.d2n)",
        f"wrdata {name}.dat {saves}"]
    run.part(cycles)
    run.close()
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


def cycles_checks(corner, w, marks, e_set, judge_miss):
    """Step 4's figures and checks on the ten cycles' record: (reference edges, feedback edges, errors, vctrl
    window means, the zero-charge error). A wrong count or sign, or (judge_miss) a hand-over miss, raises."""
    vdd = corner["vdd"]
    tref = marks["tr"]
    sr.emit("fref_run_mhz", 1e-6 / tref)
    sr.emit("vctrl_held_v", marks["vh"])
    sr.emit("driver_delay_ps", marks["dd"] * 1e12)
    t = w["t"]
    t_ref = wave.crossings(t, w["ref"], vdd / 2)
    t_fb = wave.crossings(t, w["fbd"], vdd / 2)
    t_ref = t_ref[t_ref > marks["trel"]]
    if t_ref.size < CYCLES:
        raise sr.BenchError(f"ten cycles: {t_ref.size} reference edges at the detector after the release")
    t_set = marks["tpred"] - e_set                  # where the settled reference would stand
    sr.emit("step_ps", float(t_ref[0] - t_set) * 1e12)
    held = t_fb[(t_fb > 0.5 * T_SETTLE) & (t_fb < marks["trel"])]
    if held.size >= 2:
        sr.emit("held_period_error_ps", float(held[-1] - held[-2] - tref) * 1e12)
    after = t_fb[t_fb > marks["trel"]]
    if after.size < 1:
        raise sr.BenchError("ten cycles: no feedback edge after the release")
    miss = float(after[0] - marks["tpred"])
    if judge_miss:
        sr.emit("handover_miss_ps", miss * 1e12)
        # judged first: before the first feedback edge after the release the pump has not acted
        if abs(miss) > MISS_LIMIT:
            raise sr.BenchError(f"hand-over missed by {miss*1e12:.1f} ps (limit {MISS_LIMIT*1e12:.0f} ps): "
                                "a failed run, not a figure")
    else:
        print(f"# first feedback edge after the release: {miss*1e12:+.1f} ps from a loop at 200 MHz (not judged: "
              "no fit)")
    n_fb = cy.count_per_cycle(t_ref, t_fb, CYCLES, tref)
    count_ok = bool(np.all(n_fb == 1))
    sr.emit("count_ok", 1 if count_ok else 0)
    if not count_ok:
        raise sr.BenchError(f"loop check failed: count_ok = 0 (feedback edges per reference cycle {n_fb.tolist()})")
    err_tr = cy.paired_errors(t_ref, t_fb, CYCLES, tref)
    length = W_TANK / (N * FREF)
    starts = np.concatenate(([t_ref[0] - tref], t_ref[:CYCLES])) + W_START
    v_win = cy.window_means(t, w["vctrl"], starts, length)
    dv = np.diff(v_win)
    return t_ref, t_fb, err_tr, v_win, dv


def sign_figures(err_tr, corr, dv, scale=1e12, unit="ps", gain="cycles_charge_gain"):
    """The transistor loop's own zero-charge error and the sign check (design review P4); raises on a wrong sign.
    corr is the net charge per cycle as charge over Icp (s), or, where no pump was measured, vctrl's change dv itself
    (then printed in mV: the sign and the line's zero do not need the pump's current)."""
    # net charge against error over the ten cycles, a line: its slope must be positive (a late edge raises vctrl)
    g, c0 = np.polyfit(err_tr, corr, 1)
    g_printed = g if unit == "ps" else g * 1e3 / 1e12        # charge per error (ps/ps), or mV of vctrl per ps
    sr.emit(gain, g_printed)
    if g <= 0:
        raise sr.BenchError(f"loop check failed: sign_ok = 0 (the pump's net charge falls as the error rises: "
                            f"{gain} {g_printed:.4g} over the ten cycles)")
    e_own = -c0 / g
    sr.emit("cycles_zero_charge_error_ps", e_own * 1e12)
    dep = err_tr - e_own
    sign_ok, judged, wrong = cy.sign_check(dep, dv, SIGN_FLOOR)
    for k in range(CYCLES):
        mark = "judged" if k in judged else "not judged"
        print(f"# cycle {k}: error {err_tr[k]*1e12:+.2f} ps, departure {dep[k]*1e12:+.2f} ps, "
              f"net charge {corr[k]*scale:+.2f} {unit} ({mark}{', WRONG SIGN' if k in wrong else ''})")
    sr.emit("sign_ok", 1 if sign_ok else 0)
    sr.emit("sign_cycles_judged", judged.size)
    if not sign_ok:
        raise sr.BenchError(f"loop check failed: sign_ok = 0 (the pump's net charge has the wrong sign in cycles "
                            f"{wrong.tolist()} of the judged {judged.tolist()})")
    return e_own


def model_errors(p, e0, v0, count, step=0.0, step_at=0):
    e, _ = plant.run(p, e0, v0, count, step=step, step_at=step_at)
    return e


def body_checks(corner, steps, mode):
    """`check` and `sign`: the known band, code and preset; step 4's checks alone (see the module's docstring)."""
    vdd = corner["vdd"]
    band, code, v_pre, kvco = known_case(corner["name"])
    for k, v in (("band", band), ("trim_code", code), ("vpre_v", v_pre)):
        sr.emit(k, v)
    if mode == "check":
        steps.start("fit", f"band {band} at the {v_pre} V preset at the loop's step and span")
        f_pre, solver = fit_at(band, v_pre)
        steps.end("fit")
        sr.emit("f_pre_ghz", f_pre / 1e9)
        # the held vctrl lies some mV from the preset (the varactors' ripple across the preset switch): the known
        # slope carries the frequency there
        fit = (f_pre - kvco * (v_pre - 0.60), kvco, 0.0)
    else:
        fit = (N * FREF, 0.0, 0.0)        # no fit: the reference at 200 MHz, whatever the preset's frequency
        solver = ""
    steps.start("cycles", "the whole loop on transistors: held settling, then ten reference cycles")
    w, marks = cycles_run(band, v_pre, vdd, code, 0.0, fit, solver=solver)
    steps.end("cycles")
    _, _, err_tr, _, dv = cycles_checks(corner, w, marks, 0.0, judge_miss=(mode == "check"))
    sign_figures(err_tr, dv, dv, 1e3, "mV of vctrl", "cycles_dv_gain_mv_per_ps")   # no pump measured: dV alone


def identified_gains(err, v_win, step, step_at):
    """The loop's per-cycle gains from its own cycles (design review Q2's lesser finding), by least squares: with x_k
    the window mean of vctrl before cycle k's pulses and dv_k = x_{k+1} - x_k,
        dv_k = g (e_k - e0)                                   -> g (V/s), the charge gain on the node's capacitance
        e_{k+1} - e_k = c - A x_{k+1} - B1 dv_k - B2 dv_{k-1}  -> A (s/V a cycle, the oscillator), B1 and B2 (s/V: the
                                                                 line's gain on the next edge and on the one after)
    over every cycle, the reference's step at step_at taken out of e_{step_at} - e_{step_at - 1}. The first is fitted
    on the first step's cycles alone (before step_at)."""
    err, v_win = np.asarray(err), np.asarray(v_win)
    dv = np.diff(v_win)[:err.size]
    g, _ = np.polyfit(err[:step_at], dv[:step_at], 1)
    de = np.diff(err)
    de[step_at - 1] += step
    k = np.arange(1, de.size)
    m = np.column_stack((np.ones(k.size), -v_win[k + 1], -dv[k], -dv[k - 1]))
    (_, a, b1, b2), *_ = np.linalg.lstsq(m, de[k], rcond=None)
    return float(g), float(a), float(b1), float(b2)


def body_loop(corner, steps):
    vdd = corner["vdd"]
    rule = blocks.rule_module()
    cfg = rule.DEFAULT_CFG
    # the controller's calibration first (blocks' step trim); blocks' step blocks, which only the model's figures and
    # the comparison read, runs beside the ten cycles' run once the settling run has ended (blocks_at_lock)
    m = blocks.measure(vdd, (FREF,), steps, rule, cfg, full=False)
    tr = m["trims"][FREF]
    band, code = tr["band"], tr["code"]
    v_pre = mlock.release_preset(tr["details"].get("u"), PRESETS)
    sr.emit("band", band)
    sr.emit("trim_code", code)
    sr.emit("vpre_v", v_pre)
    # the cycles run near the preset: the pump (its incremental gain and zero-charge offset) and the varactors' load
    # are measured there too, beside the oscillator's fit at the preset
    steps.start("fit", f"band {band} at the {v_pre} V preset at the loop's step and span; the pump and the vctrl "
                "load there")
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        jf = pool.submit(fit_at, band, v_pre)
        jp = pool.submit(blocks.pump_at, v_pre, vdd, FREF, code)
        jc = pool.submit(blocks.vctrl_load, band, v_pre, vdd)
        js = pool.submit(blocks.line_share, vdd, code, v_pre)
        (f_pre, solver), (icp_dc, c_cp, icp, e_pump), c_var = jf.result(), jp.result(), jc.result()
        share = js.result()
    steps.end("fit")
    c_node = c_cp + c_var                     # vctrl's capacitance: the pump's C_lf and the varactors' load
    sr.emit("icp_ua", icp_dc * 1e6)
    sr.emit("icp_incremental_ua", icp * 1e6)
    sr.emit("clf_pf", c_cp * 1e12)
    sr.emit("c_node_pf", c_node * 1e12)
    sr.emit("pump_zero_ps", e_pump * 1e12)
    sr.emit("line_share", share)
    f0, k1, k2, shift = fit_curve(f_pre, v_pre, m["bands"].curve(band))
    fit = (f0, k1, k2)
    sr.emit("f_pre_ghz", f_pre / 1e9)
    sr.emit("fit_shift_mhz", shift / 1e6)
    sr.emit("f0_ghz", f0 / 1e9)
    sr.emit("k1_mhz_per_v", k1 / 1e6)
    sr.emit("k2_mhz_per_v2", k2 / 1e6)
    v_lock = fit_lock_voltage(fit, FREF)
    if v_lock is not None:
        sr.emit("vlock_v", v_lock)
    tref_va = N / fit_f(fit, v_pre)
    sr.emit("fref_va_mhz", 1e-6 / tref_va)

    # The settling run and the ten cycles' run go side by side (two ngspice): the cycles' run holds the loop at the
    # preset while the settling run settles, and waits at its held stop for the settled error, which places its
    # reference (see cycles_run); once the settling run has ended, blocks' step blocks takes its place beside the
    # cycles' run. Each run's CPU time ends in the step that ends when it has (settle, blocks, cycles).
    steps.start("settle", f"the Verilog-A oscillator's loop from the {v_pre} V preset, {VA_FIRST} to {VA_CYCLES} "
                "cycles")
    steps.start("cycles", f"the whole loop on transistors: held settling beside the settling run, ten reference "
                f"cycles after a {STEP * 1e12:.0f} ps step, {CYCLES2} after a {STEP2 * 1e12:.0f} ps step")
    handed = concurrent.futures.Future()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        jc = pool.submit(cycles_run, band, v_pre, vdd, code, handed.result, fit, True, solver)
        try:
            t_va, vc_va, tr_va, tf_va, va_cycles = va_run(band, fit, v_pre, vdd, code, tref_va, c_var)
            steps.end("settle")
            sr.emit("va_cycles", va_cycles)
            if tf_va.size < va_cycles // 2:
                raise sr.BenchError(f"settling run: {tf_va.size} feedback edges in {va_cycles} cycles: the "
                                    "feedback stopped")
            err = wave.edge_offsets(tf_va, tr_va)
            ok, e_set = cy.settled(err, VA_SETTLED_LAST, SETTLED_SPREAD, VA_SETTLED_WINDOW)
        except BaseException:
            handed.set_result(None)         # the cycles' run ends unread
            raise
        handed.set_result(e_set if ok else None)
        sr.emit("va_first_error_ps", err[tf_va > VA_HOLD][0] * 1e12)
        sr.emit("va_settled", 1 if ok else 0)
        sr.emit("va_error_ps", e_set * 1e12)
        sr.emit("va_peak_ps", float(np.max(np.abs(err[-VA_SETTLED_LAST:]))) * 1e12)
        sr.emit("va_vctrl_v", float(np.interp(tf_va[-1], t_va, vc_va)))
        if ok:
            sr.emit("settled_error_ps", abs(e_set) * 1e12)
        else:
            # no lock shown: the largest error after the hold's release stands as an upper bound, not a settled
            # error; the cycles' run ends unread
            after = tf_va > VA_HOLD
            dv = np.diff(np.interp(tf_va[after], t_va, vc_va))
            sr.emit("settled_error_ps", float(np.max(np.abs(err[after]))) * 1e12)
            sr.emit("correction_ps", float(np.max(np.abs(dv))) * c_node / icp_dc * 1e12)
        blocks_at_lock(vdd, m, cfg, steps)
        if not ok:
            jc.result()
            return
        w, marks = jc.result()
    steps.end("cycles")
    t_ref, t_fb, err_tr, v_win, dv = cycles_checks(corner, w, marks, e_set, judge_miss=True)
    # the pump's net charge per cycle as charge over the pump's DC current: the node's whole capacitance times dV
    corr = dv * c_node / icp_dc
    e_own = sign_figures(err_tr, corr, dv)
    sr.emit("correction_ps", float(np.max(np.abs(corr))) * 1e12)
    t = w["t"]
    tref = marks["tr"]
    sr.emit("power_mw", wave.integrate(t, w["pwr"], t_ref[0], t_ref[0] + (CYCLES - 1) * tref)
            / ((CYCLES - 1) * tref) * 1e3)

    # the second step's cycles
    if t_ref.size < CYCLES + CYCLES2:
        raise sr.BenchError(f"second step: {t_ref.size} reference edges after the release, {CYCLES + CYCLES2} needed")
    t_ref2 = t_ref[CYCLES:CYCLES + CYCLES2]
    n_fb2 = cy.count_per_cycle(t_ref2, t_fb, CYCLES2, tref)
    if np.any(n_fb2 != 1):
        raise sr.BenchError(f"second step: feedback edges per reference cycle {n_fb2.tolist()}: not one each")
    err2 = cy.paired_errors(t_ref2, t_fb, CYCLES2, tref)
    step2 = float(t_ref[CYCLES] - t_ref[CYCLES - 1] - tref)
    sr.emit("step2_ps", step2 * 1e12)
    length = W_TANK / (N * FREF)
    v_all = cy.window_means(t, w["vctrl"], np.concatenate(([t_ref[0] - tref], t_ref[:CYCLES + CYCLES2])) + W_START,
                            length)
    err_all = np.concatenate((err_tr, err2))

    steps.start("model", "the plant on the measured blocks against the cycles after the second step")
    t_fbdiv = wave.crossings(t, w["fbdiv"], vdd / 2)
    fb_div = t_fbdiv[(t_fbdiv > t_ref[0] - 0.5 * tref - 3e-9) & (t_fbdiv < t_ref[CYCLES - 1])]
    t_div_traced = float(np.mean(divider_latency(w, fb_div, vdd)))
    line_tr = float(np.mean([t_fb[t_fb > x][0] - x for x in fb_div]))
    v_run = marks["vh"]
    kd, _ = trim.quad_at(PRESETS, [m["kd"][(code, v)] for v in PRESETS], v_run)
    d_run, _ = trim.quad_at(PRESETS, [m["delay"][(code, v)] for v in PRESETS], v_run)
    d0 = d_run + kd * (v_run - 0.60)
    # every parameter from the blocks measured at this corner (step 1) and the oscillator's fit (step 2); the
    # equilibrium is the pump's zero-charge offset at the lock voltage (the blocks' charge deck), not the cycles'
    p = plant.Plant(fref=1 / tref, n=N, icp=icp, c_lf=c_node, f0=f0, k1=k1, k2=k2, v0=0.60, d0=d0, kd=kd,
                    t_div=m["t_div"], e_off=e_pump, share=share)
    for k, v in (("model_icp_ua", icp * 1e6), ("model_c_pf", c_node * 1e12), ("model_f0_ghz", f0 / 1e9),
                 ("model_k1_mhz_per_v", k1 / 1e6), ("model_k2_mhz_per_v2", k2 / 1e6),
                 ("model_d0_ns", d0 * 1e9), ("model_kd_ns_per_v", kd * 1e9), ("model_share", share),
                 ("model_t_div_ns", m["t_div"] * 1e9), ("t_div_traced_ns", t_div_traced * 1e9),
                 ("model_e_off_ps", e_pump * 1e12), ("line_delay_model_ns", d_run * 1e9),
                 ("line_delay_in_loop_ns", line_tr * 1e9)):
        sr.emit(k, v)
    # the equilibria (design review K8): the settling run's, the ten cycles' own zero-charge error, the pump's
    eqs = (e_set, e_own, e_pump)
    sr.emit("equilibria_spread_ps", (max(eqs) - min(eqs)) * 1e12)
    # the charge gain: the model's g = Icp/C (incremental Icp, the node's C) beside the ten cycles' dV per error
    g_model = icp / c_node
    g_id, a_id, b1_id, b2_id = identified_gains(err_all, v_all, step2, CYCLES)
    sr.emit("g_model_mv_per_ps", g_model * 1e-9)
    sr.emit("g_cycles_mv_per_ps", g_id * 1e-9)
    sr.emit("g_gap_pct", (g_id / g_model - 1) * 100)
    kvco_run = k1 + 2 * k2 * (v_run - 0.60)
    a_model = kvco_run * tref ** 2 / N          # A = Kvco / (N fref^2)
    b_model = kd - (m["t_div"] + d_run) * kvco_run * tref / N
    sr.emit("model_a_ps_per_mv", a_model * 1e9)
    sr.emit("cycles_a_ps_per_mv", a_id * 1e9)
    sr.emit("model_b_next_ns_per_v", b_model * share * 1e9)
    sr.emit("cycles_b_next_ns_per_v", b1_id * 1e9)
    sr.emit("model_b_after_ns_per_v", b_model * (1 - share) * 1e9)
    sr.emit("cycles_b_after_ns_per_v", b2_id * 1e9)
    # the model from the state before the second step (the transistors' error and vctrl at cycle CYCLES - 1), with
    # the step as measured at the detector's pin, against the CYCLES2 transistor cycles after it
    e_b = model_errors(p, err_tr[CYCLES - 1], v_all[CYCLES - 1], CYCLES2 + 1, step=step2, step_at=1)[1:]
    diff_b = float(np.max(np.abs(err2 - e_b)))
    sr.emit("step_error_pct", diff_b / abs(step2) * 100)
    # the first ten cycles with the same plant, printed beside (not the row: a 20 ps step is small beside offsets)
    e_a = model_errors(p, err_tr[0], v_all[0], CYCLES)
    sr.emit("step1_error_pct", float(np.max(np.abs(err_tr - e_a))) / STEP * 100)
    for k in range(CYCLES):
        print(f"# model cycle {k}: transistors {err_tr[k]*1e12:+.2f} ps, model {e_a[k]*1e12:+.2f} ps")
    for k in range(CYCLES2):
        print(f"# model cycle {CYCLES + k} (second step): transistors {err2[k]*1e12:+.2f} ps, "
              f"model {e_b[k]*1e12:+.2f} ps")
    steps.end("model")
    if corner["name"] == "tt":
        plot_lock(tf_va, err, err_all, np.concatenate((e_a, e_b)), ROOT / "doc" / "lock_tt.png")


def blocks_at_lock(vdd, m, cfg, steps):
    """benches/blocks.py's step blocks (what measure() runs after the trim with full=True): the chosen code's line,
    the pump, the vctrl load and the divider's latency at the lock point, and the model at 200 MHz, its figures
    printed with the suffix _f200; adds delay, kd, pump, c_var, t_div, share and res to m as measure() does."""
    steps.start("blocks", "the chosen codes' line, the pump, the vctrl load, the divider's latency (beside the ten "
                "cycles' run)")
    delay, kd, pump, c_var, t_div, share = blocks.measure_at_lock(vdd, m["bands"], m["trims"], m["v_locks"])
    steps.end("blocks")
    m.update(delay=delay, kd=kd, pump=pump, c_var=c_var, t_div=t_div, share=share)
    m["res"] = {f: blocks.at_reference(f, m["trims"][f], m["bands"], delay, kd, pump, c_var, t_div, cfg, share)
                for f in m["trims"]}
    for f, r in m["res"].items():
        blocks.emit_reference(f, r, m["trims"][f])


def plot_lock(t_fb, err, err_tr, e_a, path):
    """The settling run, then the ten transistor cycles with the model."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=90, gridspec_kw={"width_ratios": [2, 1]})
    ax1.plot(t_fb * 1e9, err * 1e12, ".-", ms=2, lw=0.6, label="Verilog-A oscillator, extracted pfd_cp_vcdl")
    ax1.set_xlabel("time (ns)", fontsize=8)
    ax1.set_ylabel("detector error (ps)", fontsize=8)
    ax1.set_title("settling run from the preset", fontsize=8)
    ax1.legend(fontsize=7)
    ax2.plot(np.arange(err_tr.size), err_tr * 1e12, "o-", ms=3, lw=0.8, color="C3", label="transistors")
    ax2.plot(np.arange(e_a.size), e_a * 1e12, "x--", ms=3, lw=0.8, color="C1", label="model")
    ax2.axvline(CYCLES - 0.5, color="0.6", lw=0.6)
    ax2.set_xlabel("cycle after the hand-over", fontsize=8)
    ax2.set_title(f"every block on transistors, {STEP * 1e12:.0f} ps then {STEP2 * 1e12:.0f} ps steps", fontsize=8)
    ax2.legend(fontsize=7)
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    fig.suptitle("Woolatch loop at tt at the rule's band and code (loop bench; generated by benches/loop.py)",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---- bench lock ----------------------------------------------------------------------------------------------------

def body_lock(corner, steps):
    vdd = corner["vdd"]
    rule = blocks.rule_module()
    cfg = rule.DEFAULT_CFG
    m = blocks.measure(vdd, (FREF,), steps, rule, cfg, tag="lock", full=False)
    tr = m["trims"][FREF]
    band, code = tr["band"], tr["code"]
    v_pre = mlock.release_preset(tr["details"].get("u"), PRESETS)
    print(f"# band {band} ({tr['status']}, searched {tr['asked']}), code {code}, rule details {tr['details']}")
    sr.emit("band", band)
    sr.emit("trim_code", code)
    sr.emit("vlock_v", m["v_locks"][FREF])
    sr.emit("vpre_v", v_pre)
    steps.start("lock", f"the whole loop on transistors from the {v_pre} V preset")
    t, vc, err, t_fb, cycles = lock_run(band, v_pre, vdd, code)
    ok, mean = cy.settled(err, SETTLED_LAST, SETTLED_SPREAD)
    steps.end("lock")
    sr.emit("lock_run_cycles", cycles)
    sr.emit("first_error_ps", err[0] * 1e12)
    print("# errors after the release (ps): " + " ".join(f"{e*1e12:.1f}" for e in err))
    sr.emit("lock_settled", 1 if ok else 0)
    sr.emit("lock_vctrl_v", float(np.interp(t_fb[-1], t, vc)))
    if not ok:
        # no lock shown within LOCK_CYCLES: the largest error after the release stands as an upper bound
        sr.emit("settled_error_ps", float(np.max(np.abs(err))) * 1e12)
    else:
        sr.emit("settled_error_ps", abs(mean) * 1e12)
        sr.emit("lock_error_ps", mean * 1e12)
        k = cy.settle_cycle(err, mean, SETTLED_SPREAD)
        sr.emit("lock_cycles", k if k is not None else err.size)


def lock_run(band, v_pre, vdd, code):
    """Bench lock's run (a Session): held until LOCK_STOP, released, then stopped after LOCK_FIRST reference cycles
    and every LOCK_CHUNK cycles after, ending at the first stop where the two-cycle means of its last 20 errors lie
    within LOCK_END_SPREAD, or after LOCK_CYCLES. Returns time, vctrl, the errors after the release, the feedback
    edges after it and the cycles run."""
    tref = 1 / FREF
    pw = 0.5 * tref - 30e-12
    name = "lock_tr"
    t_max = LOCK_STOP + (LOCK_CYCLES + 2) * tref
    # at LOCK_STOP the run stops: from the last held feedback edge tA, hold is released 0.6 ns after it and the
    # reference's source first rises LOCK_LEAD after the next feedback edge would (tA + Tref): the phase error
    held = [
        f"stop when time = {LOCK_STOP:.6g}",
        f"tran {TSTEP} {t_max:.6g} 0 {TSTEP}",
        f"meas tran tfa when v(xpll.fbd)={vdd / 2} rise=last",
        f"let trel = tfa + {RELEASE_AFTER:.6g}",
        f"let tsrc = tfa + {tref + LOCK_LEAD:.6g}",
        f"alter @vrsrc[pulse] = [ 0 {vdd} $&tsrc 30p 30p {pw:.6e} {tref:.6e} ]",
        f"alter @vhold[pulse] = [ {vdd} 0 $&trel 50p 50p 1 2 ]",
        "print tfa trel tsrc"]
    deck = pll_deck(band, v_pre, vdd, code, f"pulse(0 {vdd} {LOCK_REF0:.4e} 30p 30p {pw:.6e} {tref:.6e})",
                    held_sources(v_pre), LOCK_REF0)
    run, marks = open_pll(deck, name, held, ("trel", "tsrc"))
    record = [f"wrdata {name}.dat v(ref) v(xpll.fbd) v(xpll.vctrl)", "let tnow = time[length(time) - 1]"]
    counts = list(range(LOCK_FIRST, LOCK_CYCLES, LOCK_CHUNK)) + [LOCK_CYCLES]
    for cycles in counts:
        t_stop = marks["tsrc"] + (cycles - 0.5) * tref          # the run of `cycles` cycles after the release
        vals = run.part([f"stop when time = {t_stop:.6e}", "resume"] + record, ("tnow",))
        if vals["tnow"] < t_stop - 1e-12:
            run.close()
            raise sr.BenchError(f"lock run: stopped at {vals['tnow'] * 1e9:.3f} ns, before its {cycles} cycles' "
                                f"end at {t_stop * 1e9:.3f} ns")
        d = sr.load(f"{name}.dat")
        t, ref, fbd, vc = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
        t_ref = wave.crossings(t, ref, vdd / 2)
        t_fb = wave.crossings(t, fbd, vdd / 2)
        t_fb = t_fb[t_fb > marks["trel"]]
        if t_fb.size < cycles // 2:
            run.close()
            raise sr.BenchError(f"lock run: {t_fb.size} feedback edges in {cycles} cycles: the feedback stopped")
        err = wave.edge_offsets(t_fb, t_ref)
        if cycles < LOCK_CYCLES and err.size >= SETTLED_LAST and cy.settled(err, SETTLED_LAST, LOCK_END_SPREAD)[0]:
            break
    run.close()
    return t, vc, err, t_fb, cycles


def body():
    corner = sr.corner()
    mode = sys.argv[1] if len(sys.argv) > 1 else "loop"
    if mode not in ("loop", "check", "sign", "lock"):
        raise sr.BenchError(f"unknown part '{mode}': loop, check, sign or lock")
    if not OSDI.exists():
        raise sr.BenchError(f"{OSDI} is missing: run `make va`")
    steps = blocks.Steps()
    if mode == "lock":
        return body_lock(corner, steps)
    if mode in ("check", "sign"):
        return body_checks(corner, steps, mode)
    return body_loop(corner, steps)


if __name__ == "__main__":
    sr.main(body)
