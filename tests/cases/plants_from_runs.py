"""Write the logic bench's plant at one corner (tests/cases/plant_CORNER.toml) from `signoff sim` runs of the benches.

    build/venv/bin/python tests/cases/plants_from_runs.py CORNER [--runs DIR] [--out FILE]

Reads four run folders, DIR/osc_CORNER, DIR/vcdl_CORNER, DIR/pump_CORNER and DIR/model_CORNER (DIR defaults to
build/plants), each written by
    signoff sim signoff/woolatch.toml BENCH --corner CORNER --samples 0 --out DIR/BENCH_CORNER
and in each the bench's printout spec/BENCH/CORNER/command.log (and the osc bench's tuning_CORNER.csv beside it):

  bands   osc     tuning_CORNER.csv (band, vctrl_set_v, vctrl_read_v, f_ghz, div_ratio): every band at 0.45 and
                  0.75 V, some (every band at tt) at 0.60 V too.
                  k1 = (f(0.75) - f(0.45)) / (vread(0.75) - vread(0.45)), the osc bench's kvco_mhz_per_v_bNN;
                  f0 = f at 0.60 V: the 0.60 V run where there is one, moved along k1 from its read vctrl to 0.60 V,
                  else the line between the two ends at 0.60 V; k2 = 0 (the plant's curve is linear in the band).
  codes   vcdl    kd_ns_per_v_cNN_vlo/vmid/vhi and delay_ns_cNN_vlo/vmid/vhi: Kd and line delay per code at
                  0.45 / 0.60 / 0.75 V.
                  ring_period_ns_cNN_lo/mid/hi: the ring's own period per code at 0.45 / 0.60 / 0.75 V, what the
                  controller's trim count times (2^(K_TRIM+3) x Tring x fref); the logic bench's harness times the
                  ring from these, not from 2 x the line's delay. Every code's: the vcdl bench rings all 16 (the
                  model bench prints the rings of the codes its trim's search visits only, about five).
  icp_a   model   icp_ua_f200: the pump's gain at the 200 MHz lock voltage.
  c_lf_f  model   clf_pf_f200: the pump's own capacitance plus the oscillator's load on vctrl there.
  t_div_s model   tdiv_ns: tank crossing to the divided edge.
  e_off_s pump    spe_ps_at_060: the static phase error at 0.60 V. The pump bench's offset is t(fbd) - t(ref) at the
                  detector's pins, its net charge per cycle rises with it (up longer when fbd is late) and spe is
                  where that charge is zero. The plant's error is e = b - t (feedback edge less reference edge at
                  the detector, model/plant.py and tb/logic/plant.h) and its charge Icp (e - e_off), zero at
                  e = e_off: the same sign, so e_off = +spe.
  tw_s    pump    tw_ps: the detector's near window, the smaller of its two edges.
  kept    v_min / v_max 0.10 / 1.10 V (pump compliance), v0 0.60 V, n 32: as in the hand-typed plants, not read
          from the runs.

A missing folder, file or line, a line that does not parse, a name printed twice, or a run that printed
`bench error` stops the script with a message and exit status 1: no value is ever defaulted.
"""
import argparse
import csv
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
N_BANDS = N_CODES = 16
PRESETS = (0.45, 0.60, 0.75)
TAGS = ("vlo", "vmid", "vhi")           # benches/vcdl.py: the presets' tags in its printed names
ARRAY_TAGS = ("lo", "mid", "hi")        # the plant file's keys
KEPT = {"n": 32, "v_min": 0.10, "v_max": 1.10, "v0": 0.60, "k2_hz_per_v2": 0.0}
CSV_COLUMNS = ["band", "vctrl_set_v", "vctrl_read_v", "f_ghz", "div_ratio"]
_FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class RunError(RuntimeError):
    pass


def _need(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    return path


def bench_log(folder, bench, corner):
    return _need(pathlib.Path(folder) / "spec" / bench / corner / "command.log")


def figures(log, wanted):
    """The values printed as `name = number` for each name in `wanted`, from a bench's command.log. A name missing,
    printed twice or not a finite number, or a `bench error` line, raises RunError."""
    log = _need(log)
    text = log.read_text(errors="replace").splitlines()
    for ln in text:
        if ln.startswith("bench error"):
            raise RunError(f"{log}: the run failed: {ln.strip()}")
    wanted = set(wanted)
    found = {}
    for i, ln in enumerate(text, 1):
        name = ln.split("=", 1)[0].strip() if "=" in ln else None
        if name not in wanted:
            continue
        m = _FIGURE.match(ln.strip())
        if not m:
            raise RunError(f"{log}:{i}: unparsed line for {name}: {ln!r}")
        try:
            val = float(m.group(2))
        except ValueError:
            raise RunError(f"{log}:{i}: {name} is not a number: {m.group(2)!r}") from None
        if not math.isfinite(val):
            raise RunError(f"{log}:{i}: {name} is not finite: {m.group(2)!r}")
        if name in found:
            raise RunError(f"{log}:{i}: {name} printed twice")
        found[name] = val
    missing = sorted(wanted - set(found))
    if missing:
        raise RunError(f"{log}: missing line(s): {', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''}")
    return found


def tuning_table(path):
    """Rows of the osc bench's tuning table: {(band, vctrl_set): (vctrl_read, f_hz)}. Every row must parse."""
    path = _need(path)
    rows = {}
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        head = next(reader, None)
        if head != CSV_COLUMNS:
            raise RunError(f"{path}: header {head} is not {CSV_COLUMNS}")
        for i, row in enumerate(reader, 2):
            if len(row) != len(CSV_COLUMNS):
                raise RunError(f"{path}:{i}: unparsed row {row}")
            try:
                band, v_set, v_read, f_ghz = int(row[0]), float(row[1]), float(row[2]), float(row[3])
                float(row[4])                       # the divider ratio: not used, but the row must parse
            except ValueError:
                raise RunError(f"{path}:{i}: unparsed row {row}") from None
            if not (0 <= band < N_BANDS and all(math.isfinite(x) for x in (v_set, v_read, f_ghz)) and f_ghz > 0):
                raise RunError(f"{path}:{i}: row out of range {row}")
            key = (band, round(v_set, 3))
            if key in rows:
                raise RunError(f"{path}:{i}: band {band} at {v_set:.2f} V twice")
            rows[key] = (v_read, f_ghz * 1e9)
    return rows


def bands(rows, path="tuning table"):
    """f0 at 0.60 V (Hz), k1 (Hz/V) and whether f0 was measured, per band."""
    f0, k1, measured = [], [], []
    for b in range(N_BANDS):
        ends = []
        for v in (PRESETS[0], PRESETS[-1]):
            if (b, v) not in rows:
                raise RunError(f"{path}: band {b} at {v:.2f} V missing")
            ends.append(rows[(b, v)])
        (va, fa), (vb, fb) = ends
        if not vb > va:
            raise RunError(f"{path}: band {b}: read vctrl {va} V at 0.45 V is not below {vb} V at 0.75 V")
        k = (fb - fa) / (vb - va)
        if (b, PRESETS[1]) in rows:
            vm, fm = rows[(b, PRESETS[1])]
            f0.append(fm + k * (PRESETS[1] - vm))
            measured.append(True)
        else:
            f0.append(fa + k * (PRESETS[1] - va))
            measured.append(False)
        k1.append(k)
    return f0, k1, measured


def gather(corner, runs):
    """Every value of the plant file, in SI units, and the files read."""
    runs = pathlib.Path(runs)
    folder = {b: runs / f"{b}_{corner}" for b in ("osc", "vcdl", "pump", "model")}
    for b, d in folder.items():
        if not d.is_dir():
            raise RunError(f"{d}: missing (the {b} bench's run at {corner})")
    csv_path = folder["osc"] / "spec" / "osc" / corner / f"tuning_{corner}.csv"
    f0, k1, measured = bands(tuning_table(csv_path), csv_path)
    names = [f"{q}_c{c:02d}_{t}" for c in range(N_CODES) for q in ("kd_ns_per_v", "delay_ns") for t in TAGS]
    logs = {b: bench_log(folder[b], b, corner) for b in ("vcdl", "pump", "model")}
    pump = figures(logs["pump"], ["spe_ps_at_060", "tw_ps"])
    ring_names = [f"ring_period_ns_c{c:02d}_{t}" for c in range(N_CODES) for t in ARRAY_TAGS]
    line = figures(logs["vcdl"], names + ring_names)
    model = figures(logs["model"], ["icp_ua_f200", "clf_pf_f200", "tdiv_ns"])
    p = {"corner": corner, "n": KEPT["n"],
         "icp_a": model["icp_ua_f200"] * 1e-6, "c_lf_f": model["clf_pf_f200"] * 1e-12,
         "t_div_s": model["tdiv_ns"] * 1e-9, "e_off_s": pump["spe_ps_at_060"] * 1e-12,
         "tw_s": pump["tw_ps"] * 1e-12, "v_min": KEPT["v_min"], "v_max": KEPT["v_max"], "v0": KEPT["v0"],
         "k2_hz_per_v2": KEPT["k2_hz_per_v2"],
         "f0_hz": f0, "k1_hz_per_v": k1, "f0_measured": measured}
    for t, a in zip(TAGS, ARRAY_TAGS):
        p[f"delay_{a}_s"] = [line[f"delay_ns_c{c:02d}_{t}"] * 1e-9 for c in range(N_CODES)]
        p[f"kd_{a}_s_per_v"] = [line[f"kd_ns_per_v_c{c:02d}_{t}"] * 1e-9 for c in range(N_CODES)]
        p[f"ring_{a}_s"] = [line[f"ring_period_ns_c{c:02d}_{a}"] * 1e-9 for c in range(N_CODES)]
    p["sources"] = {"osc": csv_path, **logs}
    return p


def _rel(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def _arr(xs, scale, digits):
    return "[" + ", ".join(f"{x * scale:.{digits}f}" for x in xs) + "]"


def render(p):
    """The plant file's text: the hand-typed plants' keys, units and order, with a generated header."""
    c = p["corner"]
    n_meas = sum(p["f0_measured"])
    if n_meas == N_BANDS:
        f0_how = ["every band's 0.60 V run, moved along k1 from its read vctrl to 0.60 V;"]
    else:
        which = ", ".join(str(b) for b in range(N_BANDS) if p["f0_measured"][b]) or "none"
        f0_how = [f"the 0.60 V run moved along k1 from its read vctrl to 0.60 V for band(s) {which};",
                  "for the others the line between the two ends at 0.60 V (the ends' midpoint when their read vctrl",
                  "are 0.45 and 0.75 V);"]
    src = p["sources"]
    f0, k1 = p["f0_hz"], p["k1_hz_per_v"]
    kd_mid = p["kd_mid_s_per_v"]
    ring_mid = p["ring_mid_s"]
    head = [
        f"# Plant parameters of the logic bench and the bring-up at {c} (read by benches/logic.py; format below).",
        "# GENERATED by tests/cases/plants_from_runs.py: not edited by hand; run the benches and the script again:",
        f"#   signoff sim signoff/woolatch.toml BENCH --corner {c} --samples 0 --out build/plants/BENCH_{c}",
        f"#   (BENCH = osc, vcdl, pump, model), then build/venv/bin/python tests/cases/plants_from_runs.py {c}",
        f"# Read from the {c} runs of the osc, vcdl, pump and model benches:",
        *(f"#   {b:5s} {_rel(src[b])}" for b in ("osc", "vcdl", "pump", "model")),
        "# Where each number comes from:",
        "#   bands (the osc bench's tuning table): k1 the slope from 0.45 to 0.75 V over the read vctrl",
        "#          (the osc bench's kvco_mhz_per_v_bNN);",
        f"#          f0 at 0.60 V: {f0_how[0]}",
        *(f"#          {ln}" for ln in f0_how[1:]),
        "#          k2 = 0, the plant's curve linear in the band.",
        f"#          f0 {min(f0) / 1e6:.2f}-{max(f0) / 1e6:.2f} MHz, "
        f"k1 {min(k1) / 1e6:.2f}-{max(k1) / 1e6:.2f} MHz/V.",
        "#   codes (vcdl bench): delay_lo/mid/hi_ns its delay_ns_cNN_vlo/vmid/vhi, kd_lo/mid/hi_ns_per_v its",
        "#          kd_ns_per_v_cNN_vlo/vmid/vhi (the line's delay and gain per code at 0.45 / 0.60 / 0.75 V);",
        f"#          Kd at 0.60 V {min(kd_mid) * 1e9:.4f}-{max(kd_mid) * 1e9:.4f} ns/V.",
        "#   codes (vcdl bench): ring_lo/mid/hi_ns its ring_period_ns_cNN_lo/mid/hi (the ring's own period per",
        "#          code at 0.45 / 0.60 / 0.75 V, what the trim count times; the harness times the ring from these);",
        f"#          at 0.60 V {min(ring_mid) * 1e9:.4f}-{max(ring_mid) * 1e9:.4f} ns.",
        "#   icp_a the model bench's icp_ua_f200 (the pump's gain at the 200 MHz lock voltage);",
        "#          c_lf_f its clf_pf_f200 (the pump's capacitance plus the oscillator's load on vctrl there);",
        "#          t_div_s its tdiv_ns (the divider's latency, tank crossing to divided edge).",
        "#   e_off_s the pump bench's spe_ps_at_060 (static phase error at 0.60 V), same sign: its offset",
        "#          t(fbd) - t(ref) at the detector's pins is the plant's e = b - t, and the bench's net charge per",
        "#          cycle and the plant's Icp (e - e_off) are both zero there.",
        "#   tw_s the pump bench's tw_ps (the detector's near window, the smaller of its two edges).",
        "#   kept, not from the runs: pump compliance 0.10-1.10 V, v0 0.60 V, N 32.",
        "# Format: scalars in SI units; per band and per code, arrays of 16 (index = band or code).",
    ]
    body = [
        f'corner = "{c}"',
        f"n = {p['n']}",
        f"icp_a = {p['icp_a']:.6g}",
        f"c_lf_f = {p['c_lf_f']:.6g}",
        f"t_div_s = {p['t_div_s']:.6g}",
        f"e_off_s = {p['e_off_s']:.6g}",
        f"tw_s = {p['tw_s']:.6g}",
        f"v_min = {p['v_min']:.2f}",
        f"v_max = {p['v_max']:.2f}",
        f"v0 = {p['v0']:.2f}",
        f"k2_hz_per_v2 = {p['k2_hz_per_v2']:.1f}",
        "",
        "[band]",
        f"f0_mhz = {_arr(f0, 1e-6, 2)}",
        f"k1_mhz_per_v = {_arr(k1, 1e-6, 2)}",
        "",
        "[code]",
        *(f"delay_{a}_ns = {_arr(p[f'delay_{a}_s'], 1e9, 4)}" for a in ARRAY_TAGS),
        *(f"kd_{a}_ns_per_v = {_arr(p[f'kd_{a}_s_per_v'], 1e9, 4)}" for a in ARRAY_TAGS),
        # the bench prints 6 significant digits: 6 decimals in ns keep them all
        *(f"ring_{a}_ns = {_arr(p[f'ring_{a}_s'], 1e9, 6)}" for a in ARRAY_TAGS),
    ]
    return "\n".join(head + body) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("corner", choices=("tt", "ss", "ff"))
    ap.add_argument("--runs", default=str(ROOT / "build/plants"), help="folder holding BENCH_CORNER run folders")
    ap.add_argument("--out", help="output file (default tests/cases/plant_CORNER.toml)")
    a = ap.parse_args(argv)
    out = pathlib.Path(a.out) if a.out else ROOT / "tests/cases" / f"plant_{a.corner}.toml"
    try:
        text = render(gather(a.corner, a.runs))
    except RunError as exc:
        print(f"plants_from_runs: error: {exc}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"plants_from_runs: wrote {_rel(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
