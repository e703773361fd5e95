"""Known-answer tests of the line-noise arithmetic (benches/line_noise.py): ramp times, one edge's jitter from a
white current noise, the NMOS/PMOS weights, the jitter integral, the sampled closed loop, and the netlist reading."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import line_noise as ln  # noqa: E402
import spicerun as sr  # noqa: E402
from model import loop  # noqa: E402

RNG = np.random.default_rng(20261223)
VDD = 1.2


def uneven(t0, t1, n):
    steps = np.full(n, (t1 - t0) / n) * (1 + 0.6 * (RNG.random(n) - 0.5))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t0 + t * (t1 - t0) / t[-1]


@pytest.mark.parametrize("rising", [False, True])
@pytest.mark.parametrize("t_ramp", [50e-12, 300e-12])
def test_ramp_time_of_a_straight_ramp(rising, t_ramp):
    # a straight ramp from the rail reaching vdd/2 after t_ramp: t_tr is t_ramp whatever the sampling
    t = uneven(0, 3e-9, 6000)
    t_start = 1e-9
    x = np.clip((t - t_start) / (2 * t_ramp), 0, 1)
    v = VDD * x if rising else VDD * (1 - x)
    t_tr, t5, t50 = ln.ramp_time(t, v, VDD, rising, 0.5e-9)
    assert t_tr == pytest.approx(t_ramp, rel=2e-3)
    assert t50 == pytest.approx(t_start + t_ramp, abs=1e-13)
    assert t5 == pytest.approx(t_start + 0.1 * t_ramp, abs=1e-13)


def test_ramp_time_takes_the_first_transition_after_the_time_given():
    t = uneven(0, 4e-9, 8000)
    # falls at 1 ns (100 ps to half), rises at 2 ns, falls again at 3 ns (200 ps to half)
    v = VDD * (1 - np.clip((t - 1e-9) / 200e-12, 0, 1) + np.clip((t - 2e-9) / 200e-12, 0, 1)
               - np.clip((t - 3e-9) / 400e-12, 0, 1))
    assert ln.ramp_time(t, v, VDD, False, 0.5e-9)[0] == pytest.approx(100e-12, rel=2e-3)
    assert ln.ramp_time(t, v, VDD, False, 2.5e-9)[0] == pytest.approx(200e-12, rel=2e-3)


def test_ramp_time_raises_without_a_transition():
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(ValueError):
        ln.ramp_time(t, np.full_like(t, VDD), VDD, False, 0.0)       # never falls
    v = VDD * (1 - np.clip((t - 1e-9) / 200e-12, 0, 1))
    with pytest.raises(ValueError):
        ln.ramp_time(t, v, VDD, False, 1.5e-9)                      # the fall came before the time given


def test_edge_sigma2_arithmetic():
    # S t / (2 I^2): 4e-24 A^2/Hz over 300 ps at 20 uA
    assert ln.edge_sigma2(4e-24, 300e-12, 20e-6) == pytest.approx(4e-24 * 300e-12 / (2 * 400e-12), rel=1e-12)
    assert ln.edge_sigma2(4e-24, 300e-12, -20e-6) == ln.edge_sigma2(4e-24, 300e-12, 20e-6)
    for bad in ((-1e-24, 1e-10, 1e-5), (1e-24, 0.0, 1e-5), (1e-24, 1e-10, 0.0), (float("nan"), 1e-10, 1e-5)):
        with pytest.raises(ValueError):
            ln.edge_sigma2(*bad)


def test_edge_sigma2_against_a_sampled_white_noise():
    # a node charged by I plus a white current noise of one-sided density S, sampled at dt (each sample's variance
    # S / (2 dt)): the spread of the time it takes to collect the charge I t_tr, over 4000 fixed-seed runs
    s_i, i, t_tr, dt = 4e-22, 20e-6, 300e-12, 0.5e-12
    rng = np.random.default_rng(7)
    n = int(2 * t_tr / dt)
    noise = rng.normal(0.0, np.sqrt(s_i / (2 * dt)), size=(4000, n))
    q = np.cumsum((i + noise) * dt, axis=1)
    k = np.argmax(q >= i * t_tr, axis=1)
    t_cross = (k + 1) * dt - (q[np.arange(q.shape[0]), k] - i * t_tr) / (i + noise[np.arange(q.shape[0]), k])
    expect = np.sqrt(ln.edge_sigma2(s_i, t_tr, i))
    assert np.std(t_cross) == pytest.approx(expect, rel=0.05)      # 4000 runs: about 1.1 % of statistical spread


def test_weights_symmetric_and_unit_gain():
    # equal pairs: each weighted by 1 / (2 g), signs as the sense sources give them (NMOS current negative)
    w_n, w_p, kd = ln.weights(-20e-6, 20e-6, -20e-6, 20e-6, 1.2e-9, 1.2e-9)
    assert w_n == pytest.approx(1 / (2 * -20e-6))
    assert w_p == pytest.approx(1 / (2 * 20e-6))
    assert kd == pytest.approx(2 * 1.2e-9 / 20e-6 * 20e-6)
    # unequal: the gain from vctrl is still 1, and each share is a |g| / sum a |g| with a = T / |I|
    g_n, g_p, i_n, i_p, t_n, t_p = -22e-6, 19e-6, -19.5e-6, 20.4e-6, 1.23e-9, 1.13e-9
    w_n, w_p, kd = ln.weights(g_n, g_p, i_n, i_p, t_n, t_p)
    assert w_n * g_n + w_p * g_p == pytest.approx(1.0, rel=1e-12)
    a_n, a_p = t_n / abs(i_n), t_p / abs(i_p)
    assert kd == pytest.approx(a_n * abs(g_n) + a_p * abs(g_p), rel=1e-12)
    assert w_n * g_n == pytest.approx(a_n * abs(g_n) / kd, rel=1e-12)
    with pytest.raises(ValueError):
        ln.weights(0.0, 19e-6, i_n, i_p, t_n, t_p)
    with pytest.raises(ValueError):
        ln.weights(g_n, g_p, i_n, i_p, 0.0, t_p)


def test_jitter_rms_flat_and_one_over_f():
    f = np.logspace(4, 8, 81)
    kd, fref = 2.5e-9, 200e6
    flat = lambda x: np.ones_like(np.asarray(x, float))  # noqa: E731
    s0 = 1e-14                                            # (100 nV)^2/Hz
    tot, a, b = ln.jitter_rms(f, np.full_like(f, s0), kd, 0.0, fref, flat)
    assert a == pytest.approx(np.sqrt(kd ** 2 * s0 * (1e8 - 1e4)), rel=1e-6)
    assert b == 0.0 and tot == pytest.approx(a)
    # 1/f: kd^2 K ln(f_hi / f_lo)
    k = 1e-9
    _, a, _ = ln.jitter_rms(f, k / f, kd, 0.0, fref, flat)
    assert a == pytest.approx(np.sqrt(kd ** 2 * k * np.log(1e4)), rel=1e-3)
    # the stages' white edge jitter: 2 sigma^2 / fref, flat
    sig = 3e-12
    tot, a, b = ln.jitter_rms(f, np.zeros_like(f), kd, sig, fref, flat)
    assert b == pytest.approx(np.sqrt(2 * sig ** 2 / fref * (1e8 - 1e4)), rel=1e-6)
    # the two add in power
    tot, a, b = ln.jitter_rms(f, np.full_like(f, s0), kd, sig, fref, flat)
    assert tot == pytest.approx(np.hypot(a, b), rel=1e-12)
    with pytest.raises(ValueError):                       # the band outside the spectrum's grid
        ln.jitter_rms(f[10:], np.full(71, s0), kd, 0.0, fref, flat)


def test_hz_sampled_is_one_at_low_frequency_and_falls_at_half_the_reference():
    lp = loop.Loop(icp=411.5e-6, c_lf=4.506e-12, kvco=249.6e6, kd=2.525e-9, fref=200e6, n=32, tau=3.559e-9,
                   share=0.997)
    assert ln.hz_sampled(lp, [1e3])[0] == pytest.approx(1.0, abs=1e-4)
    bw, _ = loop.bandwidth_peaking_sampled(lp)
    assert ln.hz_sampled(lp, [bw])[0] == pytest.approx(0.5, rel=1e-3)   # -3 dB in power at the loop's bandwidth
    assert ln.hz_sampled(lp, [99e6])[0] < 0.05


def test_flicker_part_never_negative():
    s = np.array([5e-23, 2e-24, 1e-24, 0.9e-24])
    assert np.allclose(ln.flicker_part(s, 1e-24), [4.9e-23, 1e-24, 0.0, 0.0])


# An extracted block in Magic's form: each device's fingers as lines of their own, drain and source either way round,
# the line's inner nets named xvcdl_NET; a kit NAND transistor with its gate on outb, the pump's and the detector's
# devices, and a resistor and a capacitor of the line.
BLOCK = """.subckt pfd_cp_vcdl ref fbin fbd hold near vctrl csw ib_cp ib_vcdl vpre_lo vpre_mid vpre_hi vsel1 vsel0
+ t3 t2 t1 t0 ring vdd vss
{stages}X900 xvcdl_outb xvcdl_s8 vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u
X901 vss xvcdl_s8 xvcdl_outb vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u m=2
X902 vdd xvcdl_outb fbd vdd sg13_lv_pmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u
X903 fbd xvcdl_outb vdd vdd sg13_lv_pmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u m=3
X904 xvcdl_nb xvcdl_outb xvcdl_xg2_net1 vss sg13_lv_nmos ad=0.25p pd=2.16u as=0.14p ps=1.12u w=0.74u l=0.13u
X905 xcp_vrep xcp_vbp vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u
X906 xpfd_qd fbd vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u
X907 vss xvcdl_nfb vss rppd l=37u w=0.5u b=0
X908 vdd xvcdl_vpdf cap_cmim l=18u w=18u
X909 xvcdl_vpf vctrl xvcdl_nfa vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.525u l=0.5u
X910 xvcdl_vbnd0 xvcdl_vpdf xvcdl_z3 vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=2u
Cp1 xvcdl_n1 vss 1f
.ends
"""


def stages_text(flip8=False, wide8=False):
    """Each stage's starving devices as two lines: an edge finger (drain at the stage net, the larger source area)
    and the inner fingers (m=3, written source first); stage 8's edge finger written the other way round (flip8: its
    areas swapped as well, the same device) or wider (wide8)."""
    out = ""
    for k in range(1, 9):
        for kind, gate, w in (("n", "vbnd", 2), ("n", "vbnf", 2), ("p", "vbpd", 4), ("p", "vbpf", 4)):
            model, rail = ("sg13_lv_nmos", "vss") if kind == "n" else ("sg13_lv_pmos", "vdd")
            net = f"xvcdl_{kind}{k}"
            wk = w + 1 if (wide8 and k == 8) else w
            size = f"w={wk}u l=0.5u"
            if flip8 and k == 8:
                ends = f"{rail} xvcdl_{gate} {net} {rail} {model} ad=0.68p pd=4.68u as=0.38p ps=2.38u"
            else:
                ends = f"{net} xvcdl_{gate} {rail} {rail} {model} ad=0.38p pd=2.38u as=0.68p ps=4.68u"
            out += f"X{k}{gate}a {ends} {size}\n"
            out += (f"X{k}{gate}b {rail} xvcdl_{gate} {net} {rail} {model} ad=0.38p pd=2.38u as=0.38p ps=2.38u "
                    f"w={w}u l=0.5u m=3\n")
    return out


def test_replicas_read_from_the_extraction():
    rep = ln.replicas(BLOCK.format(stages=stages_text(flip8=True)))
    gate, model, fingers = rep["nd"]
    assert (gate, model) == ("vbnd", "sg13_lv_nmos")
    assert fingers == [(True, "ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u"),
                       (False, "ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u m=3")]
    assert rep["pf"][:2] == ("vbpf", "sg13_lv_pmos")
    # the buffer: its gates at the rail that turns them on; the NAND on outb (X904) is not MNO1
    assert rep["bn"][0] == "vdd" and len(rep["bn"][2]) == 2
    assert rep["bp"][0] == "0" and [f[0] for f in rep["bp"][2]] == [False, True]


def test_replicas_refuse_unequal_stages_or_a_missing_device():
    with pytest.raises(sr.BenchError):
        ln.replicas(BLOCK.format(stages=stages_text(wide8=True)))
    with pytest.raises(sr.BenchError):
        ln.replicas(BLOCK.format(stages=stages_text()).replace("X902 vdd xvcdl_outb fbd", "X902 vdd xvcdl_outb fbx")
                    .replace("X903 fbd", "X903 fbx"))
    with pytest.raises(sr.BenchError):
        ln.replicas("* no block here\n")


def test_line_parts_by_nets():
    assert ln.line_part("sg13_lv_nmos", ["xvcdl_vpf", "vctrl", "xvcdl_nfa", "vss"]) == "fast"
    assert ln.line_part("sg13_lv_pmos", ["xvcdl_vbnd0", "xvcdl_vpdf", "xvcdl_z3", "vdd"]) == "dc"
    assert ln.line_part("rppd", ["vss", "xvcdl_nfb", "vss"]) == "fast"
    assert ln.line_part("rppd", ["xvcdl_nr", "vss", "vss"]) == "dc"
    assert ln.line_part("sg13_lv_pmos", ["vdd", "xvcdl_outb", "fbd", "vdd"]) == "idle"        # MPO2: out is fbd
    assert ln.line_part("sg13_lv_nmos", ["vss", "xvcdl_vbnd", "xvcdl_n3", "vss"]) == "idle"   # a stage's starving pair
    assert ln.line_part("sg13_lv_pmos", ["vdd", "t2", "xvcdl_yf2", "vdd"]) == "fast"          # a trim switch
    # not the line's: the pump's devices, and the detector's buffer with its gate on fbd
    assert ln.line_part("sg13_lv_pmos", ["xcp_vrep", "xcp_vbp", "vdd", "vdd"]) is None
    assert ln.line_part("sg13_lv_nmos", ["xpfd_qd", "fbd", "vss", "vss"]) is None
    with pytest.raises(sr.BenchError):        # a net of the line in no part
        ln.line_part("sg13_lv_nmos", ["xvcdl_new", "xvcdl_vbnd", "vss", "vss"])
    with pytest.raises(sr.BenchError):        # a channel across two parts
        ln.line_part("sg13_lv_nmos", ["xvcdl_vpf", "xvcdl_vbnd", "xvcdl_vpd", "vss"])


def test_noise_names_and_unknown_models():
    devs = ln._line_devices(BLOCK.format(stages=stages_text()), "pfd_cp_vcdl")
    names = ln._noise_names("xl_0.xblk", devs)
    assert names["X909"] == "onoise_n.xl_0.xblk.x909.nsg13_lv_nmos"
    assert names["X907"] == "onoise_n.xl_0.xblk.x907.nr1"
    assert "X908" not in names and "CP1" not in names             # a capacitor has no noise
    assert ln._noise_names("xb_0", [("XI1", "sg13g2_inv_1", [])]) == {}      # kit gates go to "other"
    with pytest.raises(sr.BenchError):
        ln._noise_names("xl_0", [("XQ9", "npn13g2", [])])


def test_folded_psd_counts_the_images():
    f_wide = np.logspace(4, 10, 601)
    fref = 200e6
    f = np.array([1e6, 30e6, 90e6])
    # flat 1e-16 and a window too short to matter (1 fs): every image m fref +/- f up to 10 GHz counts once
    got = ln.folded_psd(f_wide, np.full_like(f_wide, 1e-16), fref, 1e-15, f)
    n_img = np.array([sum(1 for m in range(1, 60) for x in (m * fref - fx, m * fref + fx) if x <= 1e10) for fx in f])
    assert np.allclose(got, 1e-16 * n_img, rtol=1e-6)
    # a window of the reference period: sinc(m fref Tref +/- f Tref) vanishes near every image at f -> 0
    got = ln.folded_psd(f_wide, np.full_like(f_wide, 1e-16), fref, 1 / fref, np.array([1e3]))
    assert got[0] < 1e-16 * 1e-6
    with pytest.raises(ValueError):
        ln.folded_psd(f_wide, np.full_like(f_wide, 1e-16), fref, 1e-9, np.array([150e6]))
