"""osc: the LC oscillator's tuning curves, on transistors, at one corner.

The vco with its coil (spice/coil.spice) and its real loads (cml_div2 -> c2c, cml_buf -> ser_load; a stand-in
of 15 fF a side for each load whose cell does not exist yet) and bias (pd = 0; an ideal 50 uA into each ib pin
while bias does not exist) is started from a kick on the tank (.ic) and run for a short transient at each band
0..15 and each control voltage. Its frequency is the mean period of the zero crossings of outp - outn over the
last cycles, with at least 50 time steps a cycle.

Prints fmin_ghz, fmax_ghz, overlap_pct over vctrl 0.45-0.75 V (the window in which band search accepts a band),
the same over 0.35-0.85 V (fmin_wide_ghz, fmax_wide_ghz, overlap_wide_pct), kvco_mhz_per_v_bNN (slope from
0.45 to 0.75 V), vco_power_mw (the vco's own supply at band 8, 0.60 V) and startup_gm_ratio (the cross
pair's net gm over the tank's loss at the DC point, bands 0 and 15 at 0.60 V, the smaller). Writes the tuning table as
tuning_CORNER.csv in $SIGNOFF_DIR and, at tt, the plot doc/tuning_tt.png.

Another bench imports tune(band, vctrl_list) -> GHz list, or vco_deck() to write the same test deck.
"""
import concurrent.futures
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import spicerun as sr  # noqa: E402
from meas import wave  # noqa: E402

BANDS = range(16)
VCTRL = [0.35, 0.45, 0.60, 0.75, 0.85]  # the pump's window; 0.45-0.75 V is the band search's
WINDOW = (0.45, 0.75)
TSTEP = 2.5e-12   # largest step: 56 steps a cycle at 7.1 GHz, 50 at 8 GHz
TSTOP = 6e-9      # the amplitude settles within 3 ns of the kick (loaded Q = 7: tau = 2Q/w = 0.35 ns)
TSAVE = 3.5e-9    # frequency over the last 2.5 ns: about 16 cycles
KICK = (0.75, 0.45)  # the tank started across 0.3 V about its common mode (the loop bench starts it alike)
WORKERS = 4       # ngspice processes side by side, one thread each


def _netlist_text():
    return pathlib.Path(sr.need_env("SIGNOFF_NETLIST")).read_text(errors="replace")


def _has(cell, text):
    return re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I) is not None


def loads(text=None):
    """Deck lines for bias and the tank's loads, with whatever cells the netlist holds; and the levels."""
    text = _netlist_text() if text is None else text
    lines, levels = [], ["coil.spice"]
    if _has("bias", text):
        lines += ["* bias from its cell, on (pd = 0); outputs of other blocks end in 10 kohm",
                  "vpd pd 0 0",
                  "xbias pd ib_cp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vdd 0 bias",
                  "rcp ib_cp 0 10k", "rvcdl ib_vcdl 0 10k"]
    else:
        lines += ["* bias stand-in: 50 uA from vdd into each ib pin",
                  "iib_vco vdd ib_vco 50u", "iib_div vdd ib_div 50u", "iib_buf vdd ib_buf 50u"]
    if _has("cml_div2", text):
        lines += ["xdiv outp outn dop don ib_div vdd 0 cml_div2"]
        if _has("c2c", text):
            lines += ["xc2c dop don dclk vdd 0 c2c", "* the first tspc_div2 clock input",
                      "cdclk dclk 0 3f"]
        else:
            lines += ["* c2c stand-in: its input gates", "cdop dop 0 5f", "cdon don 0 5f"]
    else:
        lines += ["* cml_div2 input stand-in: 15 fF a side", "cdivp outp 0 15f", "cdivn outn 0 15f"]
        if not _has("bias", text):
            lines += ["rdiv ib_div 0 10k"]
    if _has("cml_buf", text):
        lines += ["xbuf outp outn bop bon ib_buf vdd 0 cml_buf", "xser bop bon 0 ser_load"]
        levels.append("ser_load.spice")
    else:
        lines += ["* cml_buf input stand-in: 15 fF a side", "cbufp outp 0 15f", "cbufn outn 0 15f"]
        if not _has("bias", text):
            lines += ["rbuf ib_buf 0 10k"]
    if not (ROOT / "spice" / "ser_load.spice").exists() and "ser_load.spice" in levels:
        raise sr.BenchError("cml_buf exists but spice/ser_load.spice does not")
    return "\n".join(lines) + "\n", levels


def vco_deck(band, vctrl_list, tag, tstop=TSTOP, tsave=TSAVE, tstep=TSTEP):
    """Deck text: the vco at `band` (0..15, b3 the MSB) run once per control voltage; each run writes
    TAG_I.dat with columns time, outp - outn, current into the vco's own supply."""
    runs = []
    for i, vc in enumerate(vctrl_list):
        runs += [f"alter vc dc={vc:.4f}",
                 f"tran {tstep:.3g} {tstop:.4g} {tsave:.4g} {tstep:.3g}",
                 "let vdiff = v(outp) - v(outn)", "let ivco = 0 - i(vddv)",
                 f"wrdata {tag}_{i}.dat vdiff ivco"]
    return (f"* osc: vco band {band}, vctrl {' '.join(f'{v:.2f}' for v in vctrl_list)}\n"
            + _bench_top(band, vctrl_list[0])
            + "* a kick on the tank: 0.3 V across it about its common mode\n"
            + f".ic v(outp)={KICK[0]} v(outn)={KICK[1]}\n"
            + ".option method=trap\n"
            + ".control\nset num_threads=1\nset wr_singlescale\n"
            + "\n".join(runs) + "\n.endc\n.end\n")


def _bench_top(band, vc):
    """The part of a deck shared by the tuning and the start-up runs: supplies, bits, vco, coil, loads."""
    body, levels = loads()
    bits = [(band >> k) & 1 for k in (3, 2, 1, 0)]
    return (sr.preamble(levels=levels)
            + "vdd vdd 0 {vdd}\n"
            + "* the vco's own supply, to read its power apart from its loads\n"
            + "vddv vddv 0 {vdd}\n"
            + f"vc vctrl 0 dc {vc:.4f}\n"
            + "".join(f"vb{k} b{k} 0 {{{b}*vdd}}\n" for k, b in zip((3, 2, 1, 0), bits))
            + "xvco outp outn vctrl b3 b2 b1 b0 ib_vco vddv 0 vco\n"
            + "xcoil outp outn 0 coil\n"
            + body)


def startup_deck(band, vc, tag):
    """Deck text: the tank at its DC operating point (no oscillation yet), the cross pair's gm and gds,
    and the tank's differential admittance Y = 1/Z across outp-outn where its imaginary part is zero."""
    dev = {"n": "n.xvco.xmn1.nsg13_lv_nmos", "p": "n.xvco.xmp1.nsg13_lv_pmos"}
    return (f"* osc start-up: vco band {band}, vctrl {vc:.2f}, small signal at the DC point\n"
            + _bench_top(band, vc)
            + "* 1 A differential test current into outp, out of outn\n"
            + "iac outn outp dc 0 ac 1\n"
            + ".control\nset num_threads=1\nop\n"
            + "".join(f"let {q}{k} = @{d}[{q}]\nprint {q}{k}\n" for k, d in dev.items() for q in ("gm", "gds"))
            + "ac lin 1001 4e9 9e9\n"
            + "let yim = imag(1/(v(outp)-v(outn)))\nlet yre = real(1/(v(outp)-v(outn)))\n"
            + "meas ac fres when yim=0\nmeas ac gres find yre at=fres\n"
            + ".endc\n.end\n")


def startup(band, vc=0.60, tag=None):
    """Start-up margin at the DC point: the pair's net negative conductance (gm - gds, differential)
    over the tank's own loss (coil, bank, varactor, loads), G_tank = Re(Y) + gm - gds at resonance."""
    tag = tag or f"osc_start_b{band:02d}"
    log = sr.run(startup_deck(band, vc, tag), tag)
    gm = 0.5 * (sr.meas(log, "gmn") + sr.meas(log, "gmp"))
    gds = 0.5 * (sr.meas(log, "gdsn") + sr.meas(log, "gdsp"))
    g_tank = sr.meas(log, "gres") + gm - gds
    if g_tank <= 0:
        raise sr.BenchError(f"{tag}: tank loss {g_tank} is not positive")
    return (gm - gds) / g_tank


def _measure(tag, i):
    """Frequency (Hz) of a run and the mean current into the vco supply over its whole cycles."""
    d = sr.load(f"{tag}_{i}.dat")
    t, vd, idd = d[:, 0], d[:, 1], d[:, 2]
    if np.max(np.abs(vd)) < 0.1:
        raise sr.BenchError(f"{tag} run {i}: no oscillation (peak {np.max(np.abs(vd)):.3f} V)")
    try:
        tc = wave.crossings(t, vd, 0.0, rising=True)
        per = wave.period(t, vd, 0.0)
    except ValueError as exc:
        raise sr.BenchError(f"{tag} run {i}: {exc}") from exc
    if tc.size < 6:
        raise sr.BenchError(f"{tag} run {i}: only {tc.size} cycles recorded")
    idd_mean = wave.integrate(t, idd, tc[0], tc[-1]) / (tc[-1] - tc[0])
    return 1.0 / per, idd_mean, float(np.max(vd))


def tune_full(band, vctrl_list, tag=None, tstep=TSTEP, tstop=TSTOP, tsave=TSAVE):
    """Run one band over vctrl_list: list of (f in Hz, vco supply current in A, peak outp - outn in V).
    tstep is the largest time step (a bench that runs the oscillator at another step measures it at that step)."""
    tag = tag or f"osc_b{band:02d}"
    sr.run(vco_deck(band, vctrl_list, tag, tstop=tstop, tsave=tsave, tstep=tstep), tag)
    return [_measure(tag, i) for i in range(len(vctrl_list))]


def tune(band, vctrl_list, tag=None):
    """Frequencies in GHz of the vco at `band` over `vctrl_list` (volts), on the corner signoff runs."""
    return [f / 1e9 for f, _, _ in tune_full(band, vctrl_list, tag)]


def _window(vctrl, f, lo, hi):
    sel = [k for k, v in enumerate(vctrl) if lo - 1e-9 <= v <= hi + 1e-9]
    return min(f[k] for k in sel), max(f[k] for k in sel)


def plot(table, vctrl, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=90)
    for band in sorted(table):
        ax.plot(vctrl, [f / 1e9 for f in table[band]], marker=".", lw=1, ms=4,
                color=plt.cm.viridis(band / 15), label=f"{band}" if band % 5 == 0 or band == 15 else None)
    ax.axhspan(6.24, 6.56, color="0.9", zorder=0)
    ax.axvspan(*WINDOW, color="0.95", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("vco tuning at tt, bands 0-15 (shaded: 6.24-6.56 GHz, search window)", fontsize=8)
    ax.legend(title="band", fontsize=7, title_fontsize=7, ncol=4, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def body():
    corner = sr.corner()
    _body(corner, sr.workdir(), {})


def _body(corner, d, table):
    power = None
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {band: pool.submit(tune_full, band, VCTRL) for band in BANDS}
        starts = [pool.submit(startup, band) for band in (0, 15)]
        for band, job in jobs.items():
            res = job.result()
            table[band] = [r[0] for r in res]
            if band == 8:
                power = corner["vdd"] * res[VCTRL.index(0.60)][1]
    with open(d / f"tuning_{corner['name']}.csv", "w") as fh:
        fh.write("band," + ",".join(f"f_ghz_at_{v:.2f}V" for v in VCTRL) + "\n")
        for band in BANDS:
            fh.write(f"{band}," + ",".join(f"{f / 1e9:.5f}" for f in table[band]) + "\n")
    for band in BANDS:
        f = table[band]
        if not all(b > a for a, b in zip(f, f[1:])):
            print(f"warning: band {band} is not monotonic in vctrl", file=sys.stderr)
    narrow = [_window(VCTRL, table[b], *WINDOW) for b in BANDS]
    wide = [_window(VCTRL, table[b], VCTRL[0], VCTRL[-1]) for b in BANDS]
    try:
        overlap = wave.band_overlap([a for a, _ in narrow], [b for _, b in narrow])
        overlap_wide = wave.band_overlap([a for a, _ in wide], [b for _, b in wide])
    except ValueError as exc:
        raise sr.BenchError(f"band overlap: {exc}") from exc
    sr.emit("fmin_ghz", min(a for a, _ in narrow) / 1e9)
    sr.emit("fmax_ghz", max(b for _, b in narrow) / 1e9)
    sr.emit("overlap_pct", overlap)
    sr.emit("fmin_wide_ghz", min(a for a, _ in wide) / 1e9)
    sr.emit("fmax_wide_ghz", max(b for _, b in wide) / 1e9)
    sr.emit("overlap_wide_pct", overlap_wide)
    i_lo, i_hi = VCTRL.index(WINDOW[0]), VCTRL.index(WINDOW[1])
    for band in BANDS:
        kv = (table[band][i_hi] - table[band][i_lo]) / (WINDOW[1] - WINDOW[0])
        sr.emit(f"kvco_mhz_per_v_b{band:02d}", kv / 1e6)
    sr.emit("vco_power_mw", power * 1e3)
    sr.emit("startup_gm_ratio", min(job.result() for job in starts))
    if corner["name"] == "tt":
        plot(table, VCTRL, ROOT / "doc" / "tuning_tt.png")


if __name__ == "__main__":
    sr.main(body)
