"""Reset test of pll_ctrl in Icarus: after an asynchronous reset every output is 0 or 1, never X or Z, and
hold = 1, ring = 0, pd = 1, locked = 0 (tb/reset/tb_reset.sv)."""
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_reset_outputs_known_and_safe(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is missing"
    srcs = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    vvp = tmp_path / "tb_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "tb/reset/tb_reset.sv"), *srcs],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    cases = re.findall(r"^case (\S+): (pass|FAIL.*)$", out, re.M)
    assert len(cases) == 6, out
    m = re.search(r"^reset_failures = (\d+)$", out, re.M)
    assert m, out
    assert int(m.group(1)) == 0, out
    assert all(r == "pass" for _, r in cases), out
