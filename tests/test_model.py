"""Known answers for the phase-domain model (model/): the exam's worked loop, closed forms of the second-order and
the sampled loop, the plant against its linearisation, lock time and the trim's plumbing (on a stand-in rule)."""
import pathlib
import sys

import control
import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
from model import lock, loop, plant, trim  # noqa: E402
import rule_standin  # noqa: E402

TWO_PI = 2 * np.pi


def exam_loop(c_lf=2.25e-12, fref=200e6):
    """Broadband Circuit Design, Exam 1 (Fall 2022), Problem 2: Icp = 10 uA, Kvco = 100 Mrad/s/V, Kvcdl = 10 rad/V,
    no divider (N = 1). Kvcdl = 2 pi fref Kd, so Kd = 10 / (2 pi fref) for any fref."""
    return loop.Loop(icp=10e-6, c_lf=c_lf, kvco=100e6 / TWO_PI, kd=10 / (TWO_PI * fref), fref=fref, n=1)


def test_exam_problem2_margin_and_crossover():
    pm, wu = loop.margin_continuous(exam_loop())
    # the worked answer: C = 2.25 pF gives 45 degrees at a crossover of 10 Mrad/s (C is 2.2508 pF exactly)
    assert pm == pytest.approx(45.0, abs=0.02)
    assert wu == pytest.approx(1e7, rel=1e-3)


def test_exam_problem2_capacitor_for_45_degrees():
    from scipy.optimize import brentq
    c = brentq(lambda c: loop.margin_continuous(exam_loop(c))[0] - 45.0, 1e-12, 5e-12, xtol=1e-20)
    # the worked answer: C = Icp Kvcdl sqrt(2) 10^7 / (2 pi 10^14) = 2.2508 pF
    assert c == pytest.approx(10e-6 * 10 * np.sqrt(2) * 1e7 / (TWO_PI * 1e14), rel=1e-6)
    assert c == pytest.approx(2.25e-12, abs=0.005e-12)


def test_exam_problem2_closed_loop_has_no_zero():
    # H(s) = (Icp Kvco / 2 pi C) / (s^2 + (Icp Kvcdl / 2 pi C) s + Icp Kvco / 2 pi C)
    p = exam_loop()
    h = loop.closed_loop(p, latency=False)
    num, den = np.squeeze(h.num), np.squeeze(h.den)
    k = p.icp / (TWO_PI * p.c_lf)
    assert np.allclose(den / den[0], [1, k * 10, k * 100e6], rtol=1e-9)
    assert np.atleast_1d(num).size == 1 and float(np.atleast_1d(num)[0] / den[0]) == pytest.approx(k * 100e6)
    # and LG/(1 + LG) shares H's poles (the zero of LG is in the feedback path)
    cl = control.feedback(loop.loop_gain(p, latency=False), 1)
    assert np.allclose(np.sort_complex(control.poles(cl)), np.sort_complex(control.poles(h)), rtol=1e-9)


@pytest.mark.parametrize("z", [0.3, 0.5, 0.707, 0.9, 1.4])
def test_bandwidth_and_peaking_of_second_order(z):
    # pick Kd for a given zeta on Woolatch-like numbers; compare with the second-order closed forms
    base = loop.Loop(icp=375e-6, c_lf=4.5e-12, kvco=250e6, kd=1e-9)
    kd = z * 2 * loop.wn(base) * base.c_lf / (base.icp * base.fref)
    p = base.with_(kd=kd)
    assert loop.zeta(p) == pytest.approx(z)
    w = loop.wn(p)
    a = 1 - 2 * z * z
    w3 = w * np.sqrt(a + np.sqrt(a * a + 1))
    bw, pk = loop.bandwidth_peaking(p)
    assert bw == pytest.approx(w3 / TWO_PI, rel=1e-6)
    want = 20 * np.log10(1 / (2 * z * np.sqrt(1 - z * z))) if z < 1 / np.sqrt(2) else 0.0
    assert pk == pytest.approx(want, abs=2e-3)


def test_kd_eff():
    p = loop.Loop(icp=375e-6, c_lf=4e-12, kvco=300e6, kd=2.5e-9, tau=5e-9)
    assert p.kd_eff == pytest.approx(2.5e-9 - 5e-9 * 300e6 / (32 * 200e6))


@pytest.mark.parametrize("gb", [0.2, 1.0, 1.6])
def test_sampled_first_order_loop(gb):
    # Kvco = 0 and no latency: L(z) = g B / (z - 1), |L| = 1 at 2 sin(theta/2) = gB, PM = 90 - asin(gB/2) degrees
    p = loop.Loop(icp=375e-6, c_lf=4e-12, kvco=0.0, kd=gb * 4e-12 / 375e-6)
    pm, wu = loop.margin_sampled(p)
    assert pm == pytest.approx(90 - np.degrees(np.arcsin(gb / 2)), abs=1e-6)
    assert wu * p.tref == pytest.approx(2 * np.arcsin(gb / 2), rel=1e-6)


def test_sampled_margin_closed_form_and_control():
    p = loop.Loop(icp=375e-6, c_lf=4.5e-12, kvco=270e6, kd=2.4e-9, tau=5e-9)
    pm, wu = loop.margin_sampled(p)
    assert pm == pytest.approx(loop.margin_sampled_closed_form(p, wu * p.tref), abs=1e-6)
    # the discrete transfer function agrees with the direct evaluation, and control's own margin with ours
    z = np.exp(1j * wu * p.tref)
    assert abs(loop.loop_gain_z(p)(z)) == pytest.approx(1.0, rel=1e-6)
    m = control.stability_margins(loop.loop_gain_z(p))
    pm_c, wu_c = m[1], m[4]
    assert pm_c == pytest.approx(pm, abs=0.05)
    assert wu_c == pytest.approx(wu, rel=1e-3)
    assert loop.stable_sampled(p)


def test_sampled_margin_tends_to_continuous():
    # same continuous loop (Icp/C, Kvco/N, fref*Kd fixed) sampled ever faster: wu*Tref -> 0
    p0 = loop.Loop(icp=375e-6, c_lf=4.5e-12, kvco=270e6, kd=2.4e-9)
    pm_c, wu_c = loop.margin_continuous(p0)
    gaps = []
    for scale in (1, 10, 100, 1000):
        f = p0.fref * scale
        p = p0.with_(fref=f, kd=p0.kd * p0.fref / f)
        pm_s, wu_s = loop.margin_sampled(p)
        gaps.append(pm_c - pm_s)
    assert gaps[0] > gaps[1] > gaps[2] > 0
    assert gaps[-1] < 0.01
    # at 200 MHz the sampling costs about wu*Tref/2 (design review R10: 5-7 degrees with the latency)
    assert gaps[0] == pytest.approx(np.degrees(wu_c * p0.tref / 2), rel=0.35)


def test_sampled_bandwidth_tends_to_continuous():
    p0 = loop.Loop(icp=375e-6, c_lf=4.5e-12, kvco=270e6, kd=2.4e-9)
    bw_c, pk_c = loop.bandwidth_peaking(p0)
    f = p0.fref * 1000
    bw_s, pk_s = loop.bandwidth_peaking_sampled(p0.with_(fref=f, kd=p0.kd * p0.fref / f))
    assert bw_s == pytest.approx(bw_c, rel=1e-3)
    assert pk_s == pytest.approx(pk_c, abs=0.01)


def lock_plant(**kw):
    """A plant whose band reaches N fref exactly at v0 (no band residual)."""
    p = plant.Plant(**kw)
    return p.with_(f0=p.n * p.fref)


def test_plant_against_linear_model_on_small_step():
    p = lock_plant(k2=-40e6, d0=3e-9, t_div=1.5e-9)
    step, at, cycles = 2e-12, 5, 200
    e, v = plant.run(p, 0.0, p.v0, cycles, step=step, step_at=at)
    lp = loop.Loop(icp=p.icp, c_lf=p.c_lf, kvco=p.k1, kd=p.kd, fref=p.fref, n=p.n, tau=p.t_div + p.d0)
    g, a, b = loop.z_coeffs(lp)
    el, x = np.zeros(cycles), np.zeros(cycles)
    for k in range(cycles - 1):
        x[k + 1] = x[k] + g * el[k]
        el[k + 1] = el[k] - a * x[k + 1] - b * (x[k + 1] - x[k]) - (step if k + 1 == at else 0.0)
    assert np.max(np.abs(e)) > 0.5 * step
    assert np.max(np.abs(e - el)) < 0.02 * step
    assert np.max(np.abs((v - p.v0) - x)) < 0.02 * np.max(np.abs(x))


def test_linear_step_settles_as_the_closed_loop_poles_say():
    # the linear recursion's decay per cycle equals the largest pole radius of 1 + L(z)
    lp = loop.Loop(icp=375e-6, c_lf=4.5e-12, kvco=270e6, kd=2.4e-9, tau=5e-9)
    g, a, b = loop.z_coeffs(lp)
    poles = np.roots([1, -2 + g * (a + b), 1 - g * b])
    r = np.max(np.abs(poles))
    el, x = [1.0], [0.0]
    for k in range(400):
        x.append(x[-1] + g * el[-1])
        el.append(el[-1] - a * x[-1] - b * (x[-1] - x[-2]))
    env = np.abs(np.array(el[200:]))
    assert np.max(env[100:]) / np.max(env[:100]) == pytest.approx(r ** 100, rel=0.3)


def test_lock_time_sweep():
    p = lock_plant()
    starts = lock.start_errors(p.tref, 16)
    assert len(starts) == 32 and min(starts) > -p.tref and max(starts) < p.tref
    t, e_w, rows = lock.lock_time(p, p.v0, phases=16)
    assert t is not None and 0 < t < 5e-6
    # the worst start is one of the large errors, and zero start error needs no time at all
    assert abs(e_w) > 0.25 * p.tref
    e, _ = plant.run(p, 0.0, p.v0, 50)
    assert plant.lock_cycles(e, 0.01 * p.tref) == 0


def test_lock_time_reports_a_loop_that_never_locks():
    p = lock_plant(kd=-2.4e-9)        # the line's gain reversed: no lock
    t, e_w, rows = lock.lock_time(p, p.v0, phases=4, max_cycles=500)
    assert t is None


def test_release_preset():
    assert [lock.release_preset(u) for u in (0, 63, 64, 128, 192, 193, 256, None)] == \
        [0.45, 0.45, 0.60, 0.60, 0.60, 0.75, 0.75, 0.60]


def synthetic_blocks():
    """Bands 6.0-7.0 GHz falling with the band index, Kvco 300 MHz/V; ring periods 2 x (2 ns + code x 0.1 ns)
    less 2 x Kd x dv, Kd = (1 + 0.1 code) ns/V. The ring's period is given as a function of (code, v) that records
    the codes it is asked for."""
    def freq_at(band, v):
        return 7.0e9 - band * 60e6 + 300e6 * (v - 0.60)
    asked = []

    def ring(code, v):
        if code not in asked:
            asked.append(code)
        return 2 * (2e-9 + code * 0.1e-9) - 2 * (1e-9 + 0.1e-9 * code) * (v - 0.60)
    return freq_at, ring, asked


def test_trim_with_stand_in_rule():
    freq_at, ring, asked = synthetic_blocks()
    res = trim.trim(rule_standin, freq_at, ring, 200e6)
    b = res["band"]
    assert res["status"] == "ok"
    assert freq_at(b, 0.45) <= 6.4e9 <= freq_at(b, 0.75)
    assert res["asked"] and res["asked"][-1] == b
    # the search visits four or five codes, and only their rings are asked for
    assert res["visited"] == res["details"]["visited"] and 4 <= len(res["visited"]) <= 5
    assert asked == res["visited"]
    # Kd per code from the counts agrees with the drawn Kd within a count's resolution; the code is the nearest
    kds = res["details"]["kd_s_per_v"]
    code = res["code"]
    assert kds[code] == pytest.approx(1e-9 + 0.1e-9 * code, rel=0.02)
    want = res["details"]["kd_wanted"]
    assert code == int(np.argmin([abs(1e-9 + 0.1e-9 * c - want) for c in range(16)]))


def test_lock_voltage_and_quadratic():
    vs, fs = [0.45, 0.60, 0.75], [6.3e9, 6.38e9, 6.44e9]
    v = trim.lock_voltage(vs, fs, 6.4e9)
    c = np.polyfit(np.array(vs), np.array(fs), 2)
    assert np.polyval(c, v) == pytest.approx(6.4e9, rel=1e-12)
    assert 0.60 < v < 0.75
    assert trim.lock_voltage(vs, fs, 6.5e9) is None
    # a lock point just past a preset is found within a wider window (the pump's), not within the presets
    v = trim.lock_voltage(vs, fs, 6.29e9, (0.35, 0.85))
    assert v is not None and 0.35 < v < 0.45 and trim.lock_voltage(vs, fs, 6.29e9) is None
    y, s = trim.quad_at(vs, fs, 0.60)
    assert y == pytest.approx(6.38e9) and s == pytest.approx((6.44e9 - 6.3e9) / 0.3)


def test_trim_with_controller_rule():
    """The controller's rule (model/rule.py) applied through model/trim.py on blocks with a known answer: the band
    brackets N fref, the search asks for the rings of the codes it visits only, and the code's zeta (Kd_eff at the
    expected lock voltage, the rule's own g and divider latency) is the nearest to the rule's target among all
    codes, and the exhaustive rule's code on every code's counts."""
    from model import rule
    freq_at, ring, asked = synthetic_blocks()
    fref = 200e6
    res = trim.trim(rule, freq_at, ring, fref)
    assert res["status"] == "ok"
    assert asked == res["visited"] and 4 <= len(asked) <= 5
    b = res["band"]
    assert freq_at(b, 0.45) <= 32 * fref <= freq_at(b, 0.75)
    cfg = rule.DEFAULT_CFG
    v = res["details"]["v_lock"]
    assert v == pytest.approx(0.60 + (32 * fref - freq_at(b, 0.60)) / 300e6, abs=0.005)
    g = cfg["G_Q8"] / 256
    tdiv = cfg["TDIV_Q8"] / 256 / fref
    z2 = []
    for c in range(16):
        kd = 1e-9 + 0.1e-9 * c
        tau = 2e-9 + c * 0.1e-9 - kd * (v - 0.60) + tdiv
        z2.append(rule.zeta_float(kd, 300e6, tau, fref, g) ** 2)
    target = cfg["ZETA2_Q8"] / 256
    code = res["code"]
    assert abs(z2[code] - target) <= min(abs(z - target) for z in z2) + 0.02
    assert res["details"]["zeta"][code] == pytest.approx(np.sqrt(z2[code]), rel=0.03)
    full, _ = rule.choose_code(trim.kd_counts(rule, ring, fref, cfg), res["n_lo"], res["n_mid"], res["n_hi"], cfg)
    assert code == full
    assert res["details"]["chosen_counts"] == trim.code_counts(rule, ring, fref, cfg, code)


def test_trim_override_and_band_error():
    """The trim's override counts that code alone; a band search in error stops before the trim (no ring asked)."""
    from model import rule
    freq_at, ring, asked = synthetic_blocks()
    res = trim.trim(rule, freq_at, ring, 200e6, override=3)
    assert res["code"] == 3 and asked == [3] and res["visited"] == [3]
    freq_at2, ring2, asked2 = synthetic_blocks()
    res = trim.trim(rule, lambda band, v: freq_at2(band, v) + 2e9, ring2, 200e6)
    assert res["status"] == "error" and res["code"] is None and asked2 == [] and res["visited"] == []


@pytest.mark.parametrize("share", [1.0, 0.7, 0.5])
def test_plant_with_share_against_its_linear_model(share):
    # the line passes on `share` of a vctrl step to the next edge and the rest to the edge after it (K3)
    p = lock_plant(k2=-40e6, d0=3e-9, t_div=1.5e-9, share=share)
    step, at, cycles = 2e-12, 5, 200
    e, v = plant.run(p, 0.0, p.v0, cycles, step=step, step_at=at)
    lp = loop.Loop(icp=p.icp, c_lf=p.c_lf, kvco=p.k1, kd=p.kd, fref=p.fref, n=p.n, tau=p.t_div + p.d0, share=share)
    g, a, b = loop.z_coeffs(lp)
    el, x = np.zeros(cycles), np.zeros(cycles)
    for k in range(cycles - 1):
        x[k + 1] = x[k] + g * el[k]
        dx_old = x[k] - x[k - 1] if k >= 1 else 0.0
        el[k + 1] = (el[k] - a * x[k + 1] - b * (share * (x[k + 1] - x[k]) + (1 - share) * dx_old)
                     - (step if k + 1 == at else 0.0))
    assert np.max(np.abs(e)) > 0.5 * step
    assert np.max(np.abs(e - el)) < 0.02 * step


@pytest.mark.parametrize("share", [1.0, 0.8, 0.5])
def test_share_in_loop_gain_and_poles(share):
    p = loop.Loop(icp=450e-6, c_lf=4.6e-12, kvco=270e6, kd=2.4e-9, tau=5e-9, share=share)
    pm, wu = loop.margin_sampled(p)
    z = np.exp(1j * wu * p.tref)
    assert abs(loop.loop_gain_z(p)(z)) == pytest.approx(1.0, rel=1e-6)
    # the closed loop's poles from control agree with stable_sampled's cubic
    cl = control.feedback(loop.loop_gain_z(p), 1)
    assert bool(np.all(np.abs(control.poles(cl)) < 1)) == loop.stable_sampled(p)
    if share == 1.0:
        assert pm == pytest.approx(loop.margin_sampled_closed_form(p, wu * p.tref), abs=1e-6)


def test_share_below_one_costs_margin():
    p = loop.Loop(icp=450e-6, c_lf=4.6e-12, kvco=270e6, kd=2.4e-9, tau=5e-9)
    pms = [loop.margin_sampled(p.with_(share=s))[0] for s in (1.0, 0.9, 0.7, 0.54)]
    assert pms[0] > pms[1] > pms[2] > pms[3]
