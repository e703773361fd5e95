"""tests/cases/plants_from_runs.py on a synthetic set of run folders with known answers (written into tmp_path)."""
import importlib.util
import pathlib
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests/cases/plants_from_runs.py"
_spec = importlib.util.spec_from_file_location("plants_from_runs", SCRIPT)
pfr = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pfr)

CORNER = "ss"


def f_ghz(band, v):
    """Band b: 7.0 GHz - 50 MHz per band at 0.45 V, slope 300 + 10 b MHz/V."""
    return 7.0 - 0.05 * band + (0.300 + 0.010 * band) * (v - 0.45)


def kd_ns(code, tag):
    return 1.0 + 0.1 * code + {"vlo": -0.2, "vmid": 0.0, "vhi": -0.1}[tag]


def delay_ns(code, tag):
    return 2.0 + 0.25 * code + {"vlo": 0.3, "vmid": 0.0, "vhi": -0.2}[tag]


def ring_ns(code, tag):
    """The ring's own period: not 2 x delay_ns, so a plant that took it from the delay would fail."""
    return 5.123457 + 0.5 * code + {"lo": 0.75, "mid": 0.0, "hi": -0.4}[tag]


def write_runs(root, drop=None, extra=None):
    """Four run folders as signoff sim writes them. drop: a printed name to leave out; extra: (bench, line) to add."""
    def log(bench, lines):
        d = root / f"{bench}_{CORNER}" / "spec" / bench / CORNER
        d.mkdir(parents=True, exist_ok=True)
        lines = [ln for ln in lines if drop is None or not ln.startswith(drop + " ")]
        if extra and extra[0] == bench:
            lines.append(extra[1])
        (d / "command.log").write_text("\n".join(lines) + "\n")
        return d

    d = log("osc", ["fmin_ghz = 6.2", "# a comment line"])
    rows = ["band,vctrl_set_v,vctrl_read_v,f_ghz,div_ratio"]
    for b in range(16):
        rows.append(f"{b},0.45,0.45000,{f_ghz(b, 0.45):.5f},2.0000")
        if b == 8:
            # the 0.60 V run read at 0.602 V, its frequency 1 MHz above the line there
            rows.append(f"{b},0.60,0.60200,{f_ghz(b, 0.602) + 0.001:.5f},2.0000")
        rows.append(f"{b},0.75,0.75000,{f_ghz(b, 0.75):.5f},inf")
    rows.append("0,0.85,0.85000,7.20000,2.0000")        # the wide window's end: not a preset, not read
    (d / f"tuning_{CORNER}.csv").write_text("\n".join(rows) + "\n")
    vl = ["# vcdl", "kd_min_ns_per_v = 0.8"]
    for c in range(16):
        vl += [f"kd_ns_per_v_c{c:02d}_{t} = {kd_ns(c, t):.6g}" for t in ("vlo", "vmid", "vhi")]
        vl += [f"delay_ns_c{c:02d}_{t} = {delay_ns(c, t):.6g}" for t in ("vlo", "vmid", "vhi")]
        vl.append(f"delay_ns_c{c:02d} = {delay_ns(c, 'vmid'):.6g}")
        vl += [f"ring_period_ns_c{c:02d}_{t} = {ring_ns(c, t):.6g}" for t in ("lo", "mid", "hi")]
    log("vcdl", vl)
    log("pump", ["spe_ps_at_045 = 9.5", "spe_ps_at_060 = -12.5", "spe_ps_at_075 = 20", "spe_ps = 20", "tw_ps = 71.5"])
    ml = ["# f200: band 8", "icp_ua_f195 = 300", "icp_ua_f200 = 334.5", "clf_pf_f200 = 4.25",
          "clf_pf = 4.1", "tdiv_ns = 0.875", "bw_mhz = 5", "bw_mhz = 6"]
    for c in (8, 12, 14, 13):     # the model bench prints the rings of the codes its search visits: not read
        ml += [f"ring_period_ns_c{c:02d}_{t} = {ring_ns(c, t[1:]) + 1:.6g}" for t in ("vlo", "vmid", "vhi")]
    log("model", ml)
    return root


def generate(tmp_path, **kw):
    runs = write_runs(tmp_path / "runs", **kw)
    out = tmp_path / f"plant_{CORNER}.toml"
    rc = pfr.main([CORNER, "--runs", str(runs), "--out", str(out)])
    return rc, out


def test_known_answers(tmp_path):
    rc, out = generate(tmp_path)
    assert rc == 0
    text = out.read_text()
    p = tomllib.loads(text)
    assert p["corner"] == CORNER and p["n"] == 32
    assert p["icp_a"] == pytest.approx(334.5e-6)
    assert p["c_lf_f"] == pytest.approx(4.25e-12)
    assert p["t_div_s"] == pytest.approx(0.875e-9)
    assert p["e_off_s"] == pytest.approx(-12.5e-12)        # the pump's spe at 0.60 V, same sign
    assert p["tw_s"] == pytest.approx(71.5e-12, rel=1e-12)
    assert (p["v_min"], p["v_max"], p["v0"], p["k2_hz_per_v2"]) == (0.10, 1.10, 0.60, 0.0)
    f0, k1 = p["band"]["f0_mhz"], p["band"]["k1_mhz_per_v"]
    assert len(f0) == len(k1) == 16
    for b in range(16):
        assert k1[b] == pytest.approx(300 + 10 * b, abs=0.1)
        want = f_ghz(b, 0.60) * 1e3 + (1.0 if b == 8 else 0.0)   # band 8: measured 1 MHz above the line
        assert f0[b] == pytest.approx(want, abs=0.02)
    for a, t in zip(("lo", "mid", "hi"), ("vlo", "vmid", "vhi")):
        assert p["code"][f"delay_{a}_ns"] == pytest.approx([delay_ns(c, t) for c in range(16)], abs=1e-4)
        assert p["code"][f"kd_{a}_ns_per_v"] == pytest.approx([kd_ns(c, t) for c in range(16)], abs=1e-4)
        # every printed digit kept (6 significant digits, here 6 and 7 decimals in the ns)
        assert p["code"][f"ring_{a}_ns"] == pytest.approx([float(f"{ring_ns(c, a):.6g}") for c in range(16)],
                                                          abs=1e-9)
    assert p["code"]["ring_mid_ns"][0] == 5.12346 and p["code"]["ring_lo_ns"][15] == 13.3735
    assert "ring_period_ns_cNN_lo/mid/hi" in text
    assert "GENERATED by tests/cases/plants_from_runs.py" in text
    for b in ("osc", "vcdl", "pump", "model"):
        assert f"{b}_{CORNER}/spec/{b}/{CORNER}/" in text
    assert "band(s) 8" in text


def test_same_keys_as_the_bench_reads(tmp_path):
    # the keys and array lengths benches/logic.py's case_file reads
    _, out = generate(tmp_path)
    p = tomllib.loads(out.read_text())
    for k in ("n", "icp_a", "c_lf_f", "t_div_s", "e_off_s", "tw_s", "v_min", "v_max", "v0", "k2_hz_per_v2"):
        assert isinstance(p[k], (int, float))
    assert set(p["band"]) == {"f0_mhz", "k1_mhz_per_v"}
    assert set(p["code"]) == {f"{q}_{a}_{u}" for q, u in (("delay", "ns"), ("kd", "ns_per_v"), ("ring", "ns"))
                              for a in ("lo", "mid", "hi")}
    assert all(len(v) == 16 for s in ("band", "code") for v in p[s].values())


def test_missing_line_raises(tmp_path):
    runs = write_runs(tmp_path / "runs", drop="kd_ns_per_v_c07_vhi")
    with pytest.raises(pfr.RunError, match="missing line.*kd_ns_per_v_c07_vhi"):
        pfr.gather(CORNER, runs)


@pytest.mark.parametrize("name", ["ring_period_ns_c00_lo", "ring_period_ns_c09_mid", "ring_period_ns_c15_hi"])
def test_missing_ring_line_raises(tmp_path, name):
    runs = write_runs(tmp_path / "runs", drop=name)
    with pytest.raises(pfr.RunError, match=f"missing line.*{name}"):
        pfr.gather(CORNER, runs)
    rc, out = generate(tmp_path / "cli", drop=name)
    assert rc == 1 and not out.exists()


def test_repeated_ring_line_raises(tmp_path):
    runs = write_runs(tmp_path / "runs", extra=("vcdl", "ring_period_ns_c03_hi = 6.5"))
    with pytest.raises(pfr.RunError, match="ring_period_ns_c03_hi printed twice"):
        pfr.gather(CORNER, runs)


def test_missing_model_line_exits_nonzero(tmp_path, capsys):
    rc, out = generate(tmp_path, drop="tdiv_ns")
    assert rc == 1 and not out.exists()
    assert "missing line(s): tdiv_ns" in capsys.readouterr().err


@pytest.mark.parametrize("bad", ["spe_ps_at_060 = nan", "spe_ps_at_060 = twelve", "spe_ps_at_060 =  3"])
def test_unparsed_or_repeated_line_raises(tmp_path, bad):
    # a second line of the name, whether it parses or not, is never read past
    runs = write_runs(tmp_path / "runs", extra=("pump", bad))
    with pytest.raises(pfr.RunError, match="spe_ps_at_060"):
        pfr.gather(CORNER, runs)


def test_bench_error_raises(tmp_path):
    runs = write_runs(tmp_path / "runs", extra=("vcdl", "bench error: vcdl_sweep_c03: timestep too small"))
    with pytest.raises(pfr.RunError, match="the run failed"):
        pfr.gather(CORNER, runs)


def test_missing_files_raise(tmp_path):
    runs = write_runs(tmp_path / "runs")
    (runs / f"osc_{CORNER}/spec/osc/{CORNER}/tuning_{CORNER}.csv").unlink()
    with pytest.raises(pfr.RunError, match="tuning_ss.csv: missing"):
        pfr.gather(CORNER, runs)
    runs = write_runs(tmp_path / "runs2")
    (runs / f"model_{CORNER}/spec/model/{CORNER}/command.log").unlink()
    with pytest.raises(pfr.RunError, match="command.log: missing"):
        pfr.gather(CORNER, runs)
    with pytest.raises(pfr.RunError, match="the osc bench's run at tt"):
        pfr.gather("tt", runs)


def test_tuning_table_rows(tmp_path):
    runs = write_runs(tmp_path / "runs")
    path = runs / f"osc_{CORNER}/spec/osc/{CORNER}/tuning_{CORNER}.csv"
    good = path.read_text()
    path.write_text(good.replace("3,0.75,", "3,0.70,"))          # band 3 has no 0.75 V run
    with pytest.raises(pfr.RunError, match="band 3 at 0.75 V missing"):
        pfr.gather(CORNER, runs)
    path.write_text(good + "5,0.45,0.45000,abc,2.0\n")
    with pytest.raises(pfr.RunError, match="unparsed row"):
        pfr.gather(CORNER, runs)
    path.write_text(good + "5,0.45,0.45000,6.5,2.0\n")
    with pytest.raises(pfr.RunError, match="band 5 at 0.45 V twice"):
        pfr.gather(CORNER, runs)


def test_command_line_exit_status(tmp_path):
    runs = write_runs(tmp_path / "runs", drop="clf_pf_f200")
    r = subprocess.run([sys.executable, str(SCRIPT), CORNER, "--runs", str(runs), "--out", str(tmp_path / "p.toml")],
                       capture_output=True, text=True)
    assert r.returncode == 1
    assert "clf_pf_f200" in r.stderr
    assert not (tmp_path / "p.toml").exists()
