"""The osc bench's divider-chain check (osc.divides, design review D7) on signals with known answers: a tank, the
last stage's clock rising once every 16 tank cycles and its output toggling once a clock period (the tank divided
by 32); and the same with a missed or extra edge, a stage that stops, a chain that divides by 30, and windows too
short to show the count."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import osc  # noqa: E402

F = 6.4e9
VDD = 1.2


def _square(t, times, delay_rise, delay_fall=None):
    """Low at first, toggling at times (+ its delay): rail to rail, 20 ps ramps."""
    out = np.zeros_like(t)
    for n, t_e in enumerate(times):
        rising = n % 2 == 0
        t0 = t_e + (delay_rise if rising or delay_fall is None else delay_fall)
        ramp = np.clip((t - t0) / 20e-12, 0, 1)
        out = np.where(t >= t0, ramp * VDD if rising else (1 - ramp) * VDD, out)
    return out


def _signals(f=F, t_end=7e-9, clk_edges=None, out_edges=None, delay=180e-12, out_delay=(40e-12, 90e-12), steps=60):
    """The tank (a sine rising through zero at t = k / f); the clock rising at every 16th tank edge from the third
    (or at the tank edges clk_edges lists), falling 8 tank edges later; the output toggling out_delay (rise, fall)
    after each clock rise (or after the clock rises out_edges counts)."""
    t = np.arange(0, t_end, 1 / (f * steps))
    tank = 0.6 * np.sin(2 * np.pi * f * t)
    rises = list(range(3, int(t_end * f) + 1, 16)) if clk_edges is None else clk_edges
    clk_times = sorted([k / f for k in rises] + [(k + 8) / f for k in rises])
    clk = _square(t, clk_times, delay)
    picks = range(len(rises)) if out_edges is None else out_edges
    out = _square(t, [rises[n] / f + delay for n in picks], *out_delay)
    return t, tank, clk, out


def _check(t, tank, clk, out, lo=osc.T_CHAIN, hi=osc.TSTOP):
    return osc.divides(t, tank, clk, out, VDD / 2, lo, hi)


def test_divided_by_32_passes():
    for f in (5.9e9, 6.4e9, 7.2e9):
        for delay in (30e-12, 180e-12, 400e-12):
            verdict, gaps = _check(*_signals(f=f, delay=delay))
            assert verdict is True, (f, delay, gaps)
            assert all(abs(g - 16) < 0.01 for g in gaps[1:-1])


def test_output_asymmetry_passes():
    # the output's fall 80 ps after its rise's delay, at 7.2 GHz (0.58 tank cycles): read on the clock, no matter
    verdict, _ = _check(*_signals(f=7.2e9, out_delay=(40e-12, 120e-12)))
    assert verdict is True


def test_missed_edges_fail():
    # the first tspc stage misses an edge (two tank cycles late from there), and the CML stage misses one (one cycle)
    for rises in ([3, 19, 37, 53, 69], [3, 19, 36, 52, 68]):
        verdict, gaps = _check(*_signals(clk_edges=rises))
        assert verdict is False, gaps


def test_extra_edge_fails():
    verdict, _ = _check(*_signals(clk_edges=[3, 19, 27, 43, 59]))
    assert verdict is False


def test_last_stage_misses_or_adds_a_toggle():
    # the output skips its toggle on the second clock rise, or follows the clock (a crossing on each of its edges,
    # two a clock period: the last stage not dividing)
    verdict, _ = _check(*_signals(out_edges=[0, 2]))
    assert verdict is False
    t, tank, clk, _ = _signals()
    verdict, _ = _check(t, tank, clk, clk)
    assert verdict is False


def test_stopped_fails():
    verdict, _ = _check(*_signals(clk_edges=[3, 19]))
    assert verdict is False
    verdict, _ = _check(*_signals(clk_edges=[]))
    assert verdict is False


def test_divided_by_30_fails():
    verdict, _ = _check(*_signals(clk_edges=list(range(3, 60, 15))))
    assert verdict is False


def test_too_short_is_undecided():
    # 20 tank cycles: at most one clock rise shown, so the count is not decided (the bench counts it as failing)
    t, tank, clk, out = _signals()
    verdict, _ = _check(t, tank, clk, out, lo=1.0e-9, hi=1.0e-9 + 20 / F)
    assert verdict is None
    verdict, _ = _check(t, tank, clk, out, lo=1.0e-9, hi=1.5e-9)
    assert verdict is None
