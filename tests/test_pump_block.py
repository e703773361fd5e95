"""Known-answer tests of the pump bench's block-deck helpers (benches/pump.py, benches/bias_sc.py): the window mean of
a ringing current, the window edge from points in the order of their measured offsets, and C_sw read from the drawn
block's extraction."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bias_sc  # noqa: E402
import pump  # noqa: E402
import spicerun as sr  # noqa: E402

RNG = np.random.default_rng(20261225)


def test_window_mean_of_ringing_current():
    # 394.5 uA with the trapezoidal steps' ringing (+/-25 uA from one point to the next) on uneven steps: the mean
    # over a window is the level, a single point is not
    steps = 0.5e-9 * (1 + 0.4 * (RNG.random(400) - 0.5))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    ring = 25e-6 * np.where(np.arange(t.size) % 2 == 0, 1.0, -1.0)
    # the ringing alternates per point; over a window of many points its mean tends to zero in proportion to one
    # step over the window's length
    y = 394.5e-6 + ring
    m = pump.window_mean(t, y, 40e-9, 160e-9)
    assert m == pytest.approx(394.5e-6, abs=0.25e-6)
    assert abs(y[200] - 394.5e-6) == pytest.approx(25e-6)


def test_window_mean_known_ramp():
    t = np.linspace(0, 100e-9, 1001)
    assert pump.window_mean(t, 2 * t / 1e-9, 10e-9, 30e-9) == pytest.approx(40.0, rel=1e-12)
    # ends between samples
    assert pump.window_mean(t, 2 * t / 1e-9, 10.05e-9, 30.05e-9) == pytest.approx(40.1, rel=1e-12)


def test_window_mean_bad_input():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        pump.window_mean(t, np.ones_like(t), 5e-9, 11e-9)      # outside
    with pytest.raises(ValueError):
        pump.window_mean(t, np.ones_like(t), 6e-9, 5e-9)       # reversed
    y = np.ones_like(t)
    y[3] = np.nan
    with pytest.raises(ValueError):
        pump.window_mean(t, y, 1e-9, 5e-9)                     # garbled


def test_sorted_edge():
    # measured offsets out of order by a picosecond: the edge lies between 72 and 74 ps
    offs = [70e-12, 74.2e-12, 71.9e-12, 72.1e-12, 76e-12]
    flags = [1, 0, 1, 1, 0]
    lo, hi = pump.sorted_edge(offs, flags)
    assert lo == pytest.approx(72.1e-12)
    assert hi == pytest.approx(74.2e-12)
    with pytest.raises(ValueError):
        pump.sorted_edge([70e-12, 72e-12], [0, 0])             # no edge inside


def test_sr_seconds():
    assert pump.sr_seconds("20p") == pytest.approx(20e-12)
    assert pump.sr_seconds("0.5n") == pytest.approx(0.5e-9)
    assert pump.sr_seconds("1e-9") == pytest.approx(1e-9)


CELLS = """* two blocks, as $SIGNOFF_NETLIST holds them
.subckt bias ref pd ib_cp csw vdd vss
XCX xs vss cap_cmim w=25.8e-6 l=25.8e-6 m=1
CWS4 csw vss 1f m=1
.ends
.subckt pfd_cp_vcdl ref fbin fbd hold near vctrl csw ib_cp vdd vss
X7 vctrl vss cap_cmim l=6.66u w=6.66u
X770 csw vss cap_cmim l=6.66u w=6.66u
X1410 vss csw cap_cmim l=6.66u w=6.66u
Cw0 csw vctrl 2.73845e-15
Cw2 csw vss 5.2658e-15
Cw9 vctrl vss 1e-15
.ends
"""


def test_csw_from_extraction(tmp_path, monkeypatch):
    net = tmp_path / "cells.spice"
    net.write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    monkeypatch.setattr(sr, "EXTRA_CELLS", [])
    out = bias_sc.csw_device()
    lines = out.splitlines()
    caps = [ln for ln in lines if "cap_cmim" in ln]
    assert len(caps) == 2 and all(ln.split()[1:3] == ["csw", "0"] for ln in caps)
    assert all("l=6.66u w=6.66u" in ln for ln in caps)
    wires = sorted(float(ln.split()[3]) for ln in lines if ln.lower().startswith("cxcsw_w"))
    assert wires == pytest.approx([2.73845e-15, 5.2658e-15])
    # the bias cell's own wire estimate on its csw pin and C_lf are not C_sw
    assert "1f" not in out and "25.8e-6" not in out


def test_csw_missing(tmp_path, monkeypatch):
    net = tmp_path / "cells.spice"
    net.write_text(CELLS.replace("X770 csw", "X770 vctrl").replace("X1410 vss csw", "X1410 vss vctrl"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    monkeypatch.setattr(sr, "EXTRA_CELLS", [])
    with pytest.raises(sr.BenchError):
        bias_sc.csw_device()
    net.write_text(CELLS.replace("pfd_cp_vcdl", "other"))
    with pytest.raises(sr.BenchError):
        bias_sc.csw_device()
