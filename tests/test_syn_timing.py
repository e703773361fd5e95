"""pll_ctrl at 100 MHz (design review K10): syn/synth.tcl maps rtl/ onto the kit's slow standard-cell library and
syn/sta.tcl times the netlist with OpenSTA at clk = 10 ns, set_timing_derate -late 1.05, with the slow and the typical
library. Every path must meet it (worst slack >= 0 at both). Not placed, no wires: a quick check of logic depth,
which the OpenROAD flow's slack rows replace once it is built. The area and slacks go to the test's output."""
import os
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def _run(cmd, env):
    r = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=1200)
    assert r.returncode == 0, f"{' '.join(cmd)} failed ({r.returncode}):\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    return r.stdout


def test_pll_ctrl_meets_100mhz(tmp_path):
    for tool in ("yosys", "sta"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    env = dict(os.environ, TOP="pll_ctrl", OUT=str(tmp_path))
    _run(["yosys", "-q", "-c", "syn/synth.tcl"], env)
    stat = (tmp_path / "pll_ctrl_stat.txt").read_text()
    area = re.search(r"Chip area for module '\\pll_ctrl': ([0-9.]+)", stat)
    assert area, "no chip area in the synthesis statistics"
    print(f"pll_ctrl cell area (slow library, abc sized): {float(area.group(1)):.0f} um^2")
    for corner in ("slow", "typ"):
        out = _run(["sta", "-no_init", "-exit", "syn/sta.tcl"], dict(env, CORNER=corner))
        worst = re.search(r"^worst slack max (-?[0-9.]+)$", out, re.M)
        assert worst, f"no worst slack in the timer's output at {corner}:\n{out[-2000:]}"
        report = (tmp_path / f"pll_ctrl_{corner}_sta.txt").read_text()
        assert "Path Group: clk" in report, f"no clk path in the {corner} report"
        slack = float(worst.group(1))
        print(f"pll_ctrl worst slack at {corner}: {slack:.3f} ns")
        assert slack >= 0.0, f"pll_ctrl misses 10 ns at the {corner} library: worst slack {slack:.3f} ns"


def test_slack_parser_on_known_text():
    """The pattern above on the timer's own line shapes, met and violated."""
    pat = re.compile(r"^worst slack max (-?[0-9.]+)$", re.M)
    assert float(pat.search("OpenSTA\nworst slack max 0.742\nwns max 0.000\n").group(1)) == 0.742
    assert float(pat.search("worst slack max -1.091\nwns max -1.091\n").group(1)) == -1.091
    assert pat.search("wns max 0.000\ntns max 0.000\n") is None
