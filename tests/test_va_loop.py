"""Design review R11: the Verilog-A oscillator's bounded quadrature state keeps the loop's phase-step
response the same at a tighter reltol (within 1 % of the step), and the behavioural loop locks."""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import va_loop  # noqa: E402

OSDI = ROOT / "build/va/vco_fb.osdi"
STEP = 500e-12


def test_step_response_holds_at_tighter_reltol(tmp_path):
    base = va_loop.run(tmp_path / "reltol_1e-3", OSDI, 1e-3, step_s=STEP)
    tight = va_loop.run(tmp_path / "reltol_1e-5", OSDI, 1e-5, step_s=STEP)
    diff = va_loop.step_difference_pct(base, tight, STEP, 0.9e-6)
    print(f"R11: largest step-response difference {diff:.3f} % of a {STEP*1e12:.0f} ps step")
    assert diff < 1.0
    # the behavioural loop settles before the step and again after it (error within 1 % of Tref)
    t_fb, err = base
    before = err[(t_fb > 0.8e-6) & (t_fb < 1.0e-6)]
    after = err[t_fb > 2.6e-6]
    assert np.max(np.abs(before)) < 50e-12
    assert np.max(np.abs(after)) < 50e-12
    # the step itself reached the detector: the first edges after it show most of the step
    assert np.max(np.abs(err[(t_fb > 1.0e-6) & (t_fb < 1.1e-6)])) > 0.5 * STEP
