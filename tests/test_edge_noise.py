"""Known answers for benches/edge_noise.py: the current output of a .noise deck (a resistor's 4kT/R through it, run
in ngspice), the ramp's jitter formula against a Monte Carlo linear ramp with a known white current noise, the
integration, the ramp finder, the channel-connected groups and the pump decks' start (benches/blocks.py
pump_nodeset: a latch's printed operating point read back as .nodeset keeps its state) (the timing referrals and
the loop's transfer are model/noise.py's, tests/test_noise.py)."""
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import edge_noise as en  # noqa: E402
import spicerun as sr  # noqa: E402
from meas import noisefile  # noqa: E402

K_B = 1.380649e-23
T_NGSPICE = 300.15                  # ngspice's default temperature, 27 C


def run_ngspice(tmp_path, deck):
    (tmp_path / "t.cir").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "t.cir", "-o", "t.log"], cwd=tmp_path, stdin=subprocess.DEVNULL,
                          stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    assert proc.returncode == 0, (tmp_path / "t.log").read_text()


def test_resistor_noise_through_current_output(tmp_path):
    """10 kohm and 5 kohm on a held node, then 10 kohm alone: the output is 4kT/R in A^2/Hz, flat."""
    deck = ("* two resistors on a held node\n" + en.current_output("x", 0.6, "t")
            + "r1 x 0 10k\nr2 x 0 5k\n.control\n"
            + en.noise_runs([("o_t", "vt", "both.txt")]) + "alter r2 r=1e15\n"
            + "noise v(o_t) vt dec 5 1k 1g\nsetplot noise3\nwrdata one.txt onoise_spectrum\n.endc\n.end\n")
    run_ngspice(tmp_path, deck)
    f, (d_both,) = noisefile.read(tmp_path / "both.txt", 1)
    _, (d_one,) = noisefile.read(tmp_path / "one.txt", 1)
    assert f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e11)
    want_both = 4 * K_B * T_NGSPICE * (1 / 10e3 + 1 / 5e3)
    want_one = 4 * K_B * T_NGSPICE / 10e3
    assert np.allclose(d_both ** 2, want_both, rtol=1e-4)
    assert np.allclose(d_one ** 2, want_one, rtol=1e-4)


def test_ramp_sigma_formula():
    assert en.ramp_sigma(1e-22, 20e-12, 100e-6) == pytest.approx(np.sqrt(1e-22 * 20e-12 / (2 * 1e-8)))
    assert en.ramp_sigma(4e-22, 20e-12, -200e-6) == pytest.approx(en.ramp_sigma(1e-22, 20e-12, 100e-6))
    for bad in ((1e-22, 0.0, 1e-4), (1e-22, 1e-11, 0.0), (-1.0, 1e-11, 1e-4), (np.nan, 1e-11, 1e-4)):
        with pytest.raises(ValueError):
            en.ramp_sigma(*bad)


def test_ramp_sigma_against_a_noisy_linear_ramp():
    """A capacitor charged by I with white noise S_i (one-sided) from 0 to the level it reaches in t_tr: the spread
    of the crossing time over 4000 fixed-seed ramps is sqrt(S_i t_tr / (2 I^2)) within the Monte Carlo's 3 %."""
    rng = np.random.default_rng(20261223)
    c, i, s_i, t_tr = 10e-15, 100e-6, 4e-22, 20e-12
    dt = 0.02e-12
    steps = int(1.5 * t_tr / dt)
    trials = 4000
    # the mean of a white current over dt has variance (S_i / 2) / dt (a two-sided density S_i / 2)
    n = rng.normal(0.0, np.sqrt(s_i / 2 / dt), size=(trials, steps))
    q = np.cumsum((i + n) * dt, axis=1)
    v = q / c
    level = i * t_tr / c
    k = np.argmax(v >= level, axis=1)
    assert np.all(k > 0)
    rows = np.arange(trials)
    v0, v1 = v[rows, k - 1], v[rows, k]
    tc = (k + (level - v0) / (v1 - v0)) * dt         # sample k is at time (k + 1) dt; k - 1 at k dt
    want = en.ramp_sigma(s_i, t_tr, i)
    assert np.std(tc) == pytest.approx(want, rel=0.03)
    assert np.mean(tc) == pytest.approx(t_tr, abs=0.1 * want + dt)


def test_integrate_psd_lorentzian():
    s0, fp = 1e-16, 3e9
    f = np.logspace(3, 11, 81)
    psd = s0 / (1 + (f / fp) ** 2)
    lo, hi = 1e8, 1e11
    want = s0 * fp * (np.arctan(hi / fp) - np.arctan(lo / fp))
    # log-log interpolation between points 10 a decade (the .noise grid) is 0.23 % low at the knee
    assert en.integrate_psd(f, psd, lo, hi) == pytest.approx(want, rel=5e-3)
    fine = np.logspace(3, 11, 801)
    assert en.integrate_psd(fine, s0 / (1 + (fine / fp) ** 2), lo, hi) == pytest.approx(want, rel=1e-4)
    with pytest.raises(ValueError):
        en.integrate_psd(f, psd, 1e2, 1e6)          # below the spectrum: no extrapolation
    with pytest.raises(ValueError):
        en.integrate_psd(f, psd, 1e9, 1e8)


LOOP = dict(icp=411.5e-6, c_lf=4.506e-12, kvco=249.6e6, kd=2.525e-9, fref=200e6, n=32, tau=3.559e-9, share=0.997)


def test_ramp_at_linear_ramp():
    t = np.linspace(0, 100e-12, 1001)
    slope = 60e9                                           # V/s: 1.2 V in 20 ps
    v = np.clip((t - 40e-12) * slope, 0.0, 1.2)
    tc, level, s, t_tr = en.ramp_at(t, v, True, 1.0)
    assert level == pytest.approx(0.6)
    assert tc == pytest.approx(50e-12, abs=1e-15)
    assert s == pytest.approx(slope, rel=1e-6)
    assert t_tr == pytest.approx(10e-12, rel=1e-6)
    vf = 1.2 - v                                            # the falling ramp, at 30 % duty of the window
    tc, _, s, t_tr = en.ramp_at(t, vf, False, 1.0)
    assert tc == pytest.approx(50e-12, abs=1e-15) and s == pytest.approx(-slope, rel=1e-6)
    # a knee at the mid level: 60 V/ns below it, 20 V/ns above; the slope is the mean over 40-60 % of the swing,
    # 0.24 V / (2 ps + 6 ps) = 30 V/ns
    tk = np.linspace(0, 200e-12, 20001)
    vk = np.where(tk < 10e-12, 60e9 * tk, 0.6 + 20e9 * (tk - 10e-12))
    vk = np.clip(vk, 0.0, 1.2)
    tc, level, s, t_tr = en.ramp_at(tk, vk, True, 1.0)
    assert level == pytest.approx(0.6) and tc == pytest.approx(10e-12, abs=1e-14)
    assert s == pytest.approx(30e9, rel=1e-3) and t_tr == pytest.approx(20e-12, rel=1e-3)
    with pytest.raises(sr.BenchError):
        en.ramp_at(t, v, False, 1.0)                        # no falling crossing
    with pytest.raises(sr.BenchError):
        en.ramp_at(t, v, True, 45e-12)                      # none before the edge it drives
    with pytest.raises(sr.BenchError):
        en.ramp_at(t, 0.01 * v, True, 1.0)                  # a node that hardly moves


CELL = """.subckt cel clk a out vdd vss
XMP4 qb y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN4 qb clk s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN5 s3 y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN6 out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP6 out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMT1 qbt vdd qb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMY y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XCC out g cap_cmim w=5u l=5u m=1
XRF g x vss rppd w=0.5u l=19u m=1 b=0
XMN1 x g vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMP1 x g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
CW1 qb vss 1f m=1
.ends
"""


def test_channel_connected_groups(tmp_path, monkeypatch):
    path = tmp_path / "cells.spice"
    path.write_text(CELL)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    ports, devs = en.cell_devices("cel")
    assert ports == ["clk", "a", "out", "vdd", "vss"]
    # qb: pulled up by MP4, down by the stack MN4-MN5 (s3 free); the pass device to qbt (free) is in the group
    group, free, inputs = en.ccc(devs, "qb", ports)
    assert sorted(d[0] for d in group) == ["xmn4", "xmn5", "xmp4", "xmt1"]
    assert free == {"s3", "qbt"}
    assert inputs == {"y", "clk"}
    # out: an inverter on qb
    group, free, inputs = en.ccc(devs, "out", ports)
    assert sorted(d[0] for d in group) == ["xmn6", "xmp6"] and free == set() and inputs == {"qb"}
    # x: the self-biased inverter; its feedback resistor ends on g, which drives the group's gates: held, not free
    group, free, inputs = en.ccc(devs, "x", ports)
    assert sorted(d[0] for d in group) == ["xmn1", "xmp1", "xrf"] and free == set() and inputs == {"g"}
    lines, src = en.ramp_lines(3, "cel", "qb", 0.6, {"y": 1.2, "clk": 0.9}, 1.2)
    assert src == "vr3"
    assert "x3_mn4 x3 g3_clk r3_s3 0 sg13_lv_nmos w=1u" in lines
    assert "x3_mp4 x3 g3_y vdd vdd sg13_lv_pmos" in lines
    assert "vg3_clk g3_clk 0 dc 0.900000" in lines and "vr3 x3 0 dc 0.6 ac 1" in lines
    with pytest.raises(sr.BenchError):
        en.ramp_lines(0, "cel", "qb", 0.6, {"y": 1.2}, 1.2)        # an input with no transient value
    with pytest.raises(sr.BenchError):
        en.cell_devices("nocell")


BLOCK = """* a stand-in for the extracted block: the detector's driver (1 kohm from ref) on up, up into vctrl, 1 kohm
.subckt pfd_cp_vcdl ref fbin fbd hold near vctrl csw ib_cp ib_vcdl vpre_lo vpre_mid vpre_hi vsel1 vsel0 t3 t2 t1 t0
+ ring vdd vss
R1 ref up 1k
R2 up vctrl 1k
R3 upb vss 1meg
C1 dn vss 1f
C2 dnb xpfd_qu 1f
R4 xpfd_qun xpfd_qu 1meg
.ends
"""


def block_env(tmp_path, monkeypatch, text=BLOCK):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    run = tmp_path / "run"
    run.mkdir()
    (run / ".spiceinit").write_text("")          # spicerun.workdir copies the kit's only where there is none
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    return run


def test_switched_block_pins(tmp_path, monkeypatch):
    """The block with up, upb, dn and dnb as pins after vss: a source on up overrides the block's own driver, and the
    current into vctrl is up's voltage over R2 (run in ngspice on the stand-in)."""
    import blocks
    run = block_env(tmp_path, monkeypatch)
    path = blocks.switched_block()
    text = path.read_text()
    assert ".subckt pfd_cp_vcdl_sw ref fbin fbd hold near vctrl csw ib_cp ib_vcdl vpre_lo vpre_mid vpre_hi vsel1 " \
           "vsel0 t3 t2 t1 t0 ring vdd vss up upb dn dnb\n" in text
    assert "R2 up vctrl 1k" in text and text.rstrip().endswith(".ends pfd_cp_vcdl_sw")
    assert blocks.detector_nets() == ["xpfd_qu", "xpfd_qun"]
    deck = (f"* switched block\n.include {path}\nvref ref 0 0\nvup up 0 1\nvupb upb 0 0\nvdn dn 0 0\nvdnb dnb 0 0\n"
            "vm vctrl 0 0\nxblk ref 0 fbd 0 near vctrl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 up upb dn dnb pfd_cp_vcdl_sw\n"
            ".control\nop\nprint i(vm) i(vref)\n.endc\n.end\n")
    run_ngspice(run, deck)
    log = (run / "t.log").read_text()
    assert sr.meas(log, "i(vm)") == pytest.approx(1e-3, rel=1e-6)      # 1 V over R2 into the vctrl source
    assert sr.meas(log, "i(vref)") == pytest.approx(1e-3, rel=1e-6)    # the driver's current goes into the up source


def test_switched_block_needs_the_switch_nets(tmp_path, monkeypatch):
    import blocks
    block_env(tmp_path, monkeypatch, BLOCK.replace("C1 dn vss 1f\n", ""))
    with pytest.raises(sr.BenchError, match="dn"):
        blocks.switched_block()
    (tmp_path / "b").mkdir()
    block_env(tmp_path / "b", monkeypatch, "* no block\n")
    with pytest.raises(sr.BenchError):
        blocks.switched_block()


LATCH = """* two cross-coupled inverters (ngspice's level-1 devices): two stable DC points, q high or q low
.model nm nmos level=1 vto=0.4 kp=200u
.model pm pmos level=1 vto=-0.4 kp=100u
vdd vdd 0 1.2
m1 q qb 0 0 nm w=1u l=0.1u
m2 q qb vdd vdd pm w=2u l=0.1u
m3 qb q 0 0 nm w=1u l=0.1u
m4 qb q vdd vdd pm w=2u l=0.1u
rq q mid 100k
rm mid 0 1meg
"""


def latch_op(tmp_path, start):
    """The latch's op printed as blocks.pump_gain_log prints its node voltages, from `start` (.nodeset lines)."""
    import blocks
    deck = (LATCH + start + ".control\nop\n" + f'echo "{blocks.OP_BEGIN}"\nprint all\necho "{blocks.OP_END}"\n'
            + ".endc\n.end\n")
    run_ngspice(tmp_path, deck)
    return (tmp_path / "t.log").read_text()


def test_pump_nodeset_takes_the_printed_point(tmp_path):
    """The .nodeset lines read from a printed operating point start a second run at the same DC point: the latch set
    high, printed, read, and run again from the lines stays high (and set low stays low); the source-held node and the
    branch current are left out."""
    import blocks
    assert blocks.held_nodes(LATCH + "hx o 0 vdd 1\nex2 p 0 q 0 1\nvf a b 0\n") == {"vdd", "o", "p"}
    for q0, qb0 in ((1.2, 0.0), (0.0, 1.2)):
        log = latch_op(tmp_path, f".nodeset v(q)={q0} v(qb)={qb0}\n")
        ns = blocks.pump_nodeset(log, blocks.held_nodes(LATCH))
        lines = sorted(ns.splitlines())
        assert [ln.split("=")[0] for ln in lines] == [".nodeset v(mid)", ".nodeset v(q)", ".nodeset v(qb)"]
        log2 = latch_op(tmp_path, ns)
        assert sr.meas(log2, "q") == pytest.approx(sr.meas(log, "q"), abs=1e-6)
        assert sr.meas(log2, "q") == pytest.approx(q0, abs=0.05)
        assert sr.meas(log2, "mid") == pytest.approx(q0 / 1.1, abs=0.05)


def test_pump_nodeset_needs_the_print():
    import blocks
    with pytest.raises(sr.BenchError, match="no print"):
        blocks.pump_nodeset("i_off = 1e-12\n", set())
    with pytest.raises(sr.BenchError, match="no node"):
        blocks.pump_nodeset(f"{blocks.OP_BEGIN}\nvdd = 1.2\nv1#branch = 1e-3\n{blocks.OP_END}\n", {"vdd"})
    with pytest.raises(sr.BenchError, match="unparsed"):
        blocks.pump_nodeset(f"{blocks.OP_BEGIN}\nq = high\n{blocks.OP_END}\n", set())
