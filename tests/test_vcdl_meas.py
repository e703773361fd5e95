"""Known-answer tests of the delay-line measurements, on the synthetic signals in tests/cases/vcdl_meas.toml."""
import pathlib
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import vcdl_meas as vm  # noqa: E402

CASES = tomllib.loads((ROOT / "tests/cases/vcdl_meas.toml").read_text())
RNG = np.random.default_rng(20261222)


def uneven(t_end, n):
    steps = np.full(n, t_end / n) * (1 + 0.6 * (RNG.random(n) - 0.5))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * t_end / t[-1]


def pulses(t, starts, width, edge=30e-12):
    v = np.zeros_like(t)
    for s in starts:
        v += np.clip((t - s) / edge, 0, 1) - np.clip((t - s - width) / edge, 0, 1)
    return v


def square(t, period, phase, edge=20e-12):
    ph = np.mod(t / period - phase, 1.0) * period
    return np.clip(ph / edge, 0, 1) - np.clip((ph - period / 2) / edge, 0, 1)


@pytest.mark.parametrize("case", CASES["delay"], ids=lambda c: c["about"])
def test_paired_delay(case):
    T, n = case["period_s"], case["pulses"]
    t = uneven((n + 2) * T, 2000 * (n + 2))
    starts = [T * (0.5 + k) for k in range(n)]
    vin = pulses(t, starts, case["duty"] * T)
    out_starts = [s + case["delay_s"] for s in starts]
    if case["powerup_edge"]:
        out_starts = [0.1 * T] + out_starts
        vout = pulses(t, out_starts, 0.2 * T)
    else:
        vout = pulses(t, out_starts, case["duty"] * T)
    got = vm.paired_delay(t, vin, vout, 0.5, case["index"])
    assert got == pytest.approx(case["delay_s"], abs=0.5e-12)


def test_paired_delay_missing_or_extra_edge():
    t = np.linspace(0, 20e-9, 20001)
    vin = pulses(t, [2e-9, 7e-9], 2.5e-9)
    with pytest.raises(ValueError):            # the second pulse was swallowed
        vm.paired_delay(t, vin, pulses(t, [5e-9], 2.5e-9), 0.5, 1)
    with pytest.raises(ValueError):            # an extra output edge
        vm.paired_delay(t, vin, pulses(t, [3e-9, 6e-9, 9e-9], 1e-9), 0.5, 1)
    with pytest.raises(ValueError):            # no input edge of that number
        vm.paired_delay(t, vin, pulses(t, [3e-9, 8e-9], 2e-9), 0.5, 2)
    with pytest.raises(ValueError):            # garbled: arrays of unequal length
        vm.paired_delay(t, vin[:-5], vin, 0.5, 0)


@pytest.mark.parametrize("case", CASES["kd"], ids=lambda c: c["about"])
def test_kd(case):
    assert vm.kd(case["d_low"], case["d_high"], case["dv"]) == pytest.approx(case["expect"], rel=1e-9)


def test_kd_bad_input():
    with pytest.raises(ValueError):
        vm.kd(2e-9, 2e-9, 0.0)
    with pytest.raises(ValueError):
        vm.kd(float("nan"), 2e-9, 0.025)
    with pytest.raises(ValueError):
        vm.kd(-1e-9, 2e-9, 0.025)


@pytest.mark.parametrize("case", CASES["flat"], ids=lambda c: c["about"])
def test_flatness(case):
    assert vm.flatness_pct(case["values"]) == pytest.approx(case["expect"], rel=1e-9)


def test_flatness_bad_input():
    for bad in ([1.0], [1.0, float("nan")], [-1.0, -2.0]):
        with pytest.raises(ValueError):
            vm.flatness_pct(bad)


@pytest.mark.parametrize("case", CASES["ring"], ids=lambda c: c["about"])
def test_ring_period(case):
    P, r = case["period_s"], case["ratio"]
    t = uneven(case["cycles"] * P, case["cycles"] * 500)
    ring = square(t, P, 0.0)
    pre = square(t, 2 * r * P, case["phase"])
    got = vm.ring_period(t, ring, pre, 0.5, r, case["t_start"])
    assert got == pytest.approx(P, rel=1e-4)


def test_ring_period_miscounting_prescaler_and_short_record():
    P = 3e-9
    t = np.linspace(0, 60 * P, 60 * 200 + 1)
    ring = square(t, P, 0.0)
    with pytest.raises(ValueError):            # divides by 14 instead of 16
        vm.ring_period(t, ring, square(t, 14 * P, 0.3), 0.5, 8, 0.0)
    with pytest.raises(ValueError):            # one prescaled edge only
        vm.ring_period(t, ring, square(t, 16 * P, 0.3), 0.5, 8, 50 * P)
    with pytest.raises(ValueError):            # the ring itself stopped
        vm.ring_period(t, np.zeros_like(t), square(t, 16 * P, 0.3), 0.5, 8, 0.0)


def stepped_line(case, unsettled_ratio=None, offset_before=0.0):
    """Input pulses, the reference copy's output (constant delay) and the stepped copy's (the case's share on edge
    k+1, then geometric settling); the step time is the stepped copy's edge k plus the case's trigger delay."""
    T, D, c, s = case["period_s"], case["delay_s"], case["change_s"], case["share"]
    r = case["ratio"] if unsettled_ratio is None else unsettled_ratio
    k, n = case["k"], case["k"] + case["settle"] + 3
    starts = np.array([T * (0.5 + j) for j in range(n)])
    t = uneven((n + 2) * T, 4000 * (n + 2))
    vin = pulses(t, starts, T / 2)
    v_ref = pulses(t, starts + D, T / 2)
    dd = np.zeros(n)
    for j in range(k + 1, n):
        dd[j] = c * (1 - (1 - s) * r ** (j - k - 1))
    dd[:k + 1] = offset_before
    v_step = pulses(t, starts + D + dd, T / 2)
    t_step = starts[k] + D + offset_before + 15e-12 + case.get("trigger_after_s", 0.0)   # 15 ps: mid-edge
    return t, vin, v_step, v_ref, t_step


@pytest.mark.parametrize("case", CASES["share"], ids=lambda c: c["about"])
def test_step_share(case):
    t, vin, v_step, v_ref, t_step = stepped_line(case)
    share, d_next, d_settled = vm.step_share(t, vin, v_step, v_ref, 0.5, t_step, case["settle"])
    s, r, c = case["share"], case["ratio"], case["change_s"]
    settled = c * (1 - (1 - s) * r ** (case["settle"] - 1))
    assert d_next == pytest.approx(s * c, abs=0.02e-12)
    assert d_settled == pytest.approx(settled, abs=0.02e-12)
    assert share == pytest.approx(s * c / settled, rel=2e-3)
    assert share == pytest.approx(s, abs=5e-3)


def test_step_share_refuses():
    case = CASES["share"][0]
    t, vin, v_step, v_ref, t_step = stepped_line(case)
    with pytest.raises(ValueError):            # the step is not at an output edge of the stepped copy
        vm.step_share(t, vin, v_step, v_ref, 0.5, t_step + 1e-9, case["settle"])
    with pytest.raises(ValueError):            # too few edges after the trigger's
        vm.step_share(t, vin, v_step, v_ref, 0.5, t_step, case["settle"] + 5)
    with pytest.raises(ValueError):            # settle of one edge cannot be checked
        vm.step_share(t, vin, v_step, v_ref, 0.5, t_step, 1)
    with pytest.raises(ValueError):            # a step that moved nothing
        vm.step_share(t, vin, v_ref, v_ref, 0.5, t_step, case["settle"])
    t, vin, v_step, v_ref, t_step = stepped_line(case, unsettled_ratio=0.8)
    with pytest.raises(ValueError):            # still settling on the last edge read
        vm.step_share(t, vin, v_step, v_ref, 0.5, t_step, case["settle"])
    t, vin, v_step, v_ref, t_step = stepped_line(case, offset_before=3e-12)
    with pytest.raises(ValueError):            # the copies disagree before the step
        vm.step_share(t, vin, v_step, v_ref, 0.5, t_step, case["settle"])


def test_step_share_scatter_within_tolerance():
    """A low code's 15 ps change whose last two edges differ by 0.3 ps (simulator scatter) is read, not refused."""
    case = dict(CASES["share"][1], change_s=-15e-12)
    t, vin, v_step, v_ref, t_step = stepped_line(case)
    T, D, k = case["period_s"], case["delay_s"], case["k"]
    starts = np.array([T * (0.5 + j) for j in range(k + case["settle"] + 3)])
    dd = np.array([0.0] * (k + 1) + [case["change_s"]] * (starts.size - k - 1))
    dd[k + case["settle"]] += 0.3e-12
    v_step = pulses(t, starts + D + dd, T / 2)
    share, _, settled = vm.step_share(t, vin, v_step, v_ref, 0.5, t_step, case["settle"])
    assert settled == pytest.approx(-14.7e-12, abs=0.02e-12)
    assert share == pytest.approx(15 / 14.7, rel=2e-3)


# The rule's E (Kd_eff in its units) in floating point, from its docstring (model/rule.py): the test's own equivalent
# of rule.code_eval, so that code_steps is checked on counts whose answer is known.
K_TRIM, K_BAND, TDIV_Q8 = 8, 15, 51


def e_float(c_lo, c_mid, c_hi, u, kv):
    d1, d2 = c_lo - c_mid, c_mid - c_hi
    c_u = c_lo - d1 * u / 128 if u <= 128 else c_mid - d2 * (u - 128) / 128
    s = 256 * d1 + (d2 - d1) * (2 * u - 128)
    el = 16 * c_u + TDIV_Q8 * 2 ** K_TRIM
    return s - el * kv / 2 ** (K_BAND + 2)


def step_counts(case):
    out = []
    for j in range(16):
        mid = case["mid0"] + case["dmid"] * j + (case.get("jump", 0) if j >= case.get("jump_code", 99) else 0)
        d = case["d0"] + case["dd"] * j - (case.get("dip", 0) if j == case.get("dip_code", -1) else 0)
        out.append((mid + d, mid, mid - d))
    return out


def kvs_of(case):
    """kv = 1 stands for a flat band: the rule refuses KV <= 0 (trim_setup), and with counts below 7376 the product
    term (el KV) >> 17 is 0 at KV = 1, so E there is E at slope 0."""
    return (1,) if case.get("flat_only") else (1, case["kv_max"])


@pytest.mark.parametrize("case", CASES["steps"], ids=lambda c: c["about"])
def test_code_steps(case):
    r = vm.code_steps(step_counts(case), e_float, (0, 128, 256), kvs_of(case))
    assert r["falls"] == case["falls"]
    if "step_min" in case:
        assert r["step_min"] == pytest.approx(case["step_min"], abs=1e-4)
    if "worst_code" in case:
        assert r["worst"][2] == case["worst_code"]
    assert len(r["E"]) == 3 * len(kvs_of(case)) and all(len(e) == 16 for e in r["E"].values())


def test_code_steps_refuses():
    with pytest.raises(ValueError):            # one code has no step
        vm.code_steps([(3040, 3000, 2960)], e_float, (0,), (0,))
    with pytest.raises(ValueError):            # an evaluation that is not a number
        vm.code_steps([(3040, 3000, 2960)] * 2, lambda *a: float("nan"), (0,), (0,))


def test_code_steps_with_the_rule():
    """The same counts through the controller's integer arithmetic (rule.code_eval, once it is in model/rule.py)
    give the same falls."""
    from model import rule
    if not hasattr(rule, "code_eval"):
        pytest.skip("model/rule.py has no code_eval yet")
    for case in CASES["steps"]:
        r = vm.code_steps(step_counts(case), lambda a, b, c, u, kv: rule.code_eval(a, b, c, u, kv)["E"],
                          (0, 128, 256), kvs_of(case))
        assert r["falls"] == case["falls"], case["about"]


def test_preset_periods():
    """Three periods in turn (3.0, 2.7, 2.5 ns), each step right after a window's last edge; the first periods after
    closing are short and the period of each change lies between its neighbours."""
    p = [2.9e-9, 2.95e-9, 3.0e-9, 3.0e-9, 3.0e-9, 2.85e-9, 2.7e-9, 2.7e-9, 2.6e-9, 2.5e-9, 2.5e-9, 2.5e-9]
    te = np.concatenate(([20e-9], 20e-9 + np.cumsum(p)))
    steps = [te[5] + 20e-12, te[8] + 20e-12]
    got = vm.preset_periods(te, steps, 3, 2, 1)
    assert got == pytest.approx([3.0e-9, 2.7e-9, 2.5e-9], rel=1e-12)
    with pytest.raises(ValueError):            # the control moved a period late
        vm.preset_periods(te, [te[6] + 20e-12, steps[1]], 3, 2, 1)
    with pytest.raises(ValueError):            # too few edges for the last window
        vm.preset_periods(te[:11], steps, 3, 2, 1)
    with pytest.raises(ValueError):
        vm.preset_periods(te, steps, 3, 0, 1)


def test_line_copies_hold_the_extracted_block():
    """benches/vcdl.py's line copy is the extracted block held as spice/held.spice's line_held (the leaf vcdl is gone):
    one instance with line_held's eleven ports in order, the code on t3..t0, and no instance of a cell vcdl."""
    import re
    sys.path.insert(0, str(ROOT / "benches"))
    import vcdl
    d = vcdl.line("0", "src", "vc0", 11, ring="ring")
    assert [ln for ln in d.splitlines() if ln.startswith("xl_0 ")] == [
        "xl_0 in_0 o_0 vc0 vdd 0 vdd vdd ring ib_0 vdd 0 line_held"]
    assert not re.search(r"\svcdl\s*$", d, re.M)
    held = (ROOT / "spice/held.spice").read_text()
    ports = re.search(r"^\.subckt\s+line_held\s+([^\n]*)", held, re.M).group(1).split()
    assert ports == ["in", "out", "vctrl", "t3", "t2", "t1", "t0", "ring", "ib_vcdl", "vdd", "vss"]
    # the kick deck's own instance of the whole block: wired as the whole block held for the line
    # (spicerun.SCHEMATIC_PARTS's pfd_cp_vcdl_line), the block's supply on vddk
    import spicerun
    blk = re.search(r"^xblk\s+([^\n]*)\s+pfd_cp_vcdl$", spicerun.SCHEMATIC_PARTS, re.M).group(1).split()
    kick = vcdl.kick_block("k", "vck", 8).splitlines()[0]
    assert kick.split()[0] == "xl_k" and kick.split()[-1] == "pfd_cp_vcdl"
    net = {"vss": "0", "fbin": "in_k", "fbd": "o_k", "vdd": "vddk", "near": "near_k", "vctrl": "vck", "csw": "csw_k",
           "ib_cp": "ibcp_k", "ib_vcdl": "ib_k", "t3": "vdd", "t2": "0", "t1": "0", "t0": "0", "ring": "0"}
    assert kick.split()[1:-1] == [net[n] for n in blk]
    assert vcdl.line("k", "src", "vck", vcdl.MID_CODE, held="x\n").count("line_held") == 0
