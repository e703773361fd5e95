"""The C++ plant (tb/logic/plant.h) against model/plant.py on a phase step: the largest difference of the error
sequences over the step's response, as a share of the step, must stay within 1 %."""
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import plant  # noqa: E402

CASES = [
    # (about, plant fields, e0, vstart, step, step_at, cycles)
    ("tt-like, 30 ps step", dict(k1=260e6, kd=2.4e-9, d0=3.4e-9, e_off=20e-12), 0.0, 0.60, 30e-12, 100, 600),
    ("ss-like, 500 ps step from a settled start", dict(k1=330e6, kd=2.7e-9, d0=5.1e-9, icp=330e-6), 0.0, 0.62,
     500e-12, 50, 600),
    ("acquisition from 1 ns with curvature, then a step", dict(k2=-80e6, f0=6.38e9, fref=195e6), 1e-9, 0.45,
     -200e-12, 400, 900),
]


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    gxx = shutil.which("g++")
    assert gxx, "g++ is missing"
    exe = tmp_path_factory.mktemp("plant") / "plant_step"
    subprocess.run([gxx, "-O2", "-std=c++17", "-o", str(exe), str(ROOT / "tb/logic/plant_step.cpp")], check=True)
    return exe


@pytest.mark.parametrize("case", CASES, ids=lambda c: c[0])
def test_cpp_plant_matches_python(driver, case):
    _, fields, e0, vstart, step, step_at, cycles = case
    p = plant.Plant().with_(**fields)
    e_py, v_py = plant.run(p, e0, vstart, cycles, step=step, step_at=step_at)
    lines = [f"{k} {getattr(p, k)!r}" for k in ("fref", "n", "icp", "c_lf", "f0", "k1", "k2", "v0", "d0", "kd",
                                                  "t_div", "e_off", "v_min", "v_max")]
    lines += [f"e0 {e0!r}", f"vstart {vstart!r}", f"step {step!r}", f"step_at {step_at}", f"cycles {cycles}"]
    out = subprocess.run([str(driver)], input="\n".join(lines) + "\n", capture_output=True, text=True,
                         check=True).stdout
    rows = np.array([[float(x) for x in ln.split()] for ln in out.splitlines()])
    assert rows.shape == (cycles, 3)
    e_cpp = rows[:, 1]
    resp = slice(step_at, cycles)
    worst = np.max(np.abs(e_cpp[resp] - e_py[resp])) / abs(step)
    assert worst <= 0.01, f"largest difference {100 * worst:.3g} % of the step"
    # the response is a real one: the step moved the error by a good share of itself
    assert np.max(np.abs(e_py[resp] - e_py[step_at - 1])) > 0.3 * abs(step)
