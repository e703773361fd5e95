"""Design review R11: the Verilog-A oscillator's bounded quadrature state keeps the loop's phase-step
response the same at a tighter reltol (within 1 % of the step), and the behavioural loop locks. The loop bench's
stopped-and-resumed run (benches/loop.py, Session) on a known deck."""
import pathlib
import subprocess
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


def _ngspice(tmp_path, name, deck):
    (tmp_path / f"{name}.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", f"{name}.cir", "-o", f"{name}.log"], cwd=tmp_path, check=True,
                   stdin=subprocess.DEVNULL, capture_output=True)
    return np.loadtxt(tmp_path / f"{name}.dat", ndmin=2)[:, 0]


def test_session_stopped_and_resumed_follows_one_run(tmp_path, monkeypatch):
    """benches/loop.py, Session: a transient stopped twice (the bench reading it between) and resumed stops where it
    is asked, prints the run's values, and follows the same deck run straight through (ngspice takes a breakpoint
    at each stop, so the time points differ there)."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    import loop
    circuit = """* an RC on a clock
vs a 0 pulse(0 1 1n 30p 30p 2n 5n)
r1 a b 2k
c1 b 0 1p
.option method=trap
"""
    _ngspice(tmp_path, "straight", circuit + ".control\ntran 5p 30n 0 50p\nwrdata straight.dat v(b)\n"
             ".endc\n.end\n")
    run = loop.Session(circuit + ".control\nset num_threads=1\n.endc\n.end\n", "parts")
    record = ["wrdata parts.dat v(b)", "let tnow = time[length(time) - 1]"]
    first = run.part(["stop when time = 10n", "tran 5p 30n 0 50p"] + record, ("tnow",))
    assert 10e-9 <= first["tnow"] < 10.05e-9
    assert np.loadtxt(tmp_path / "parts.dat", ndmin=2)[-1, 0] == first["tnow"]
    second = run.part(["stop when time = 20n", "resume"] + record, ("tnow",))
    assert 20e-9 <= second["tnow"] < 20.05e-9
    run.part(["resume"] + record)
    run.close()
    parts = np.loadtxt(tmp_path / "parts.dat", ndmin=2)
    whole = np.loadtxt(tmp_path / "straight.dat", ndmin=2)
    assert parts[-1, 0] == whole[-1, 0] == 30e-9
    assert np.max(np.abs(np.interp(whole[:, 0], parts[:, 0], parts[:, 1]) - whole[:, 1])) < 1e-4
    assert run.cpu is not None
