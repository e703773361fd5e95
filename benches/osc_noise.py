"""osc_noise: the LC oscillator's phase-noise part for the jitter estimate (issue 15, part 1), at one corner.

The model bench calls, once a corner, at the lock band and lock voltage:

    res = osc_noise.measure(vdd, band, v_lock, tag)    # four decks through spicerun.run (cached)
    f, parts = osc_noise.phase_noise(res, f)           # open-loop S_phi, rad^2/Hz one-sided, per source

The oscillator is the vco with its coil (spice/coil.spice), loaded as in benches/osc.py (cml_div2 into c2c, whose
four tspc_div2 stand here as the first one's clock pin, 6 fF; cml_buf into ser_load; the divider's imbalance capacitor), its
control voltage held by a source at v_lock,
its supply on its own source vdd_vco (architecture, vco row; design review K5), its ib_vco and vvar from the bias
cell. The bias cell's switched-capacitor reference (ib_cp, which no block of these decks uses) is held at its
settled state for the whole run (benches/bias_sc.py hold_lines), with no clock: the decks carry no 200 MHz ripple.

Decks (NAME = the caller's tag):
  NAME_tran    one transient: settled for T_SETTLE, then N_KICKS charge kicks of Q_KICK into tankp (outp), one
               every KICK_EVERY cycles at phases stepped by the golden ratio's fraction of a cycle. meas/isf.py reads
               the kicks (h at each kick's phase, rad/C); the tank voltages at K_POINTS phases of an unkicked cycle (the
               one before the first kick's before window) are the tank deck's bias points; its record over the
               STEP_WINDOW before the first kick is the moved runs' reference. 74 ns at a 2.5 ps step: 70 CPU-s at tt.
  NAME_mv_X    three short transients (12 ns, 11 CPU-s each at tt), the same deck stopped before the first kick with one
               input moved from the start, its operating point taken with it: vdd_vco by 10 mV, ib_vco by 5 uA (a
               current into the vco's pin beside the bias cell's), vvar by 10 mV (a source in series between the bias
               cell's output and the vco's pin). The vco filters ib_vco and vvar (poles near 100 kHz, design in the
               vco schematic): a step inside one running transient would settle through them for microseconds, while
               each moved run starts with its filters settled. Each run's frequency, over the same window as the
               reference's, gives k_push (Hz/V of vdd_vco), k_ib (Hz/A into the pin, the bias cell's share of the
               moved current counted), k_nbias (Hz/V of the tail's gate nbias, after its filter) and k_vvar (Hz/V of
               the varactor gates' mean). The four share their start, but the start-up's unsettled shift of the
               filtered nodes (below) differs a little from run to run: moved_sensitivities takes it out (the
               frequency linear in vdd_vco and the two filtered nodes; read plainly, k_push at tt came out -668 MHz/V
               where the unfiltered cell's moved runs gave -600, and with the shift taken out -604).
  NAME_tank    .noise of the vco alone with outp and outn forced by sources to those K_POINTS pairs (the coil and
               the loads out: an inductor forced at two voltages has no operating point, and the loads' own noise is
               not the oscillator's), vctrl, vvar, vdd_vco and ib_vco from noiseless sources at their values in the
               transient, and the vco's two filtered nodes (nbias, vvf) shorted for AC by 1 F each (top-level elements
               on the flattened names xvco.nbias and xvco.vvf: their noise is the FM parts', counted once): the
               short-circuit noise current into tankp, into tankn and of their difference, at each phase, 1 kHz to
               20 GHz. The tank devices, the tail's own noise, the varactors and the bank switches with their resistors
               are there.
  NAME_coil    .noise of the coil alone, both ends forced: its differential and common short-circuit currents.
  NAME_bias    .noise of the bias cell loaded as in the oscillator (the vco with its tank forced at the cycle's mean
               voltages, the divider and buffer on their bias outputs): the noise current into the vco's ib_vco pin
               (for the record), the noise of the tail's gate nbias (the bias cell's current into the diode, the diode
               and the filter's resistor, through the filter), and the noise of the mean of the two varactor gates
               (vvar through the vco's filter and 5 kohm gate resistors, their own noise with it).
  Together about 105 CPU-s at tt (the .noise decks 1-2 CPU-s each).

Start-up, stated: the tank's start lifts the tail node (about 95 to 150 mV at tt) and the varactor gates' mean, and
through the tail's gate-drain capacitance and the coupling capacitors it moves the filtered nodes (nbias +2.2 mV,
the gates' mean +3 mV above the operating point at 10 ns, tt), which then relax with the filters' 1.5-2 us: every
frequency read in the first tens of ns (this bench's, the osc bench's) reads about 6 MHz under the settled one at tt.
The bench prints the two shifts (shift_nbias_mv, shift_vg_mv): 2.2 / 1.9 / 2.4 mV on nbias and 4.4 / 1.7 / 11.3 mV on
the gates (tt / ss / ff), about 6 / 3 / 12 MHz. The osc bench on the filtered cell (hand runs, `signoff sim
signoff/woolatch.toml osc --corner C --samples 0`) read fmin and fmax 7.3 and 5.5 MHz lower at tt, 2.5 and 0.5 at
ss, 17.9 and 16.7 at ff than CI's runs of the unfiltered cell, and its pushing (every supply moved, read plainly)
-749 / -771 / -666 MHz/V where K5 of the design review has -686 / -748 / -547.

What the bias points leave out (the approximation of the method, stated): at each phase the operating point is a
DC one with only outp and outn forced, so the nodes coupled to the tank through capacitors (the varactor gates vg1,
vg2, the bank's switch nodes) sit at their DC bias, not at their value at that instant, and the tail node at its
quasi-static value (its 0.5 pF and the devices' charge are not in a DC point).

phase_noise(res, f) adds the parts by name, each one-sided S_phi (rad^2/Hz) at the offsets f (L(f) = S_phi / 2):
  "tank devices"  the cyclostationary currents into the two tank nodes through h_p and h_n = h_p(phi + pi)
                  (meas/isf.py tank_phase_noise: white at the carrier's level, and the excess at low frequency
                  through the mean of h times the density's square root, with the two nodes' correlation)
  "coil"          the coil's differential current through h_p - h_n and its common current through h_p + h_n,
                  each stationary and white at the carrier's level
  "ib_vco"        the tail gate's noise as FM: k_nbias^2 S_V(nbias) / f^2
  "vvar"          the varactor gates' mean noise as FM: k_vvar^2 S_V / f^2
Hand runs (scratch bench, `signoff sim ... osc_noise --corner C --samples 0`, at each corner's lock point of the
CI run of 08cbf59; BAND and VLOCK from the environment), L(f) in dBc/Hz at 100 kHz / 1 MHz / 10 MHz, all parts:
  tt band 9, 0.598 V:  -61.8 / -100.0 / -129.6; ib_vco -62.3 / -100.7 / -141.6, vvar -71.3 / -113.1 / -141.8,
                       tank devices -89.5 / -110.5 / -130.6, coil -101.0 / -121.0 / -141.0
  ss band 11, 0.515 V: -65.9 / -104.7 / -129.4; ib_vco -67.3 / -107.2 / -148.4, vvar -71.8 / -112.9 / -137.8,
                       tank devices -90.4 / -110.6 / -130.7, coil -99.4 / -119.4 / -139.4
  ff band 5, 0.699 V:  -58.5 / -95.6 / -129.0; ib_vco -58.6 / -95.8 / -136.5, vvar -73.5 / -114.7 / -145.8,
                       tank devices -88.4 / -110.1 / -130.3, coil -101.9 / -121.9 / -141.9
  sensitivities tt / ss / ff: k_push -604 / -453 / -671 MHz/V (read plainly -668 / -500 / -769), k_nbias -2317 /
  -1065 / -4120 MHz/V, k_vvar -226 / -301 / -166 MHz/V, k_ib -1212 / -775 / -1673 MHz/mA (the steps of 98a9018 gave
  k_push -598 / -471 / -656, k_ib -1259 / -738 / -1740, k_vvar -198 / -265 / -159); transients 101 / 87 / 87 CPU-s.
Through the loop (model/noise.py h_oscillator on the model bench's loop at each corner, 10 kHz-100 MHz) the
oscillator's share is 0.65 / 0.33 / 1.07 ps rms (tt / ss / ff): ib_vco 0.59 / 0.26 / 1.05, vvar 0.25 / 0.19 / 0.21,
tank devices 0.09 / 0.08 / 0.11, coil 0.03. Against the runs before the filters, the ib_vco part fell by 11-15 dB at
1 MHz (the filter's resistor's own noise holds it there) and 25-27 dB at 10 MHz, the vvar part by about 21 dB at
1 MHz and 15-25 dB at 10 MHz (the 5 kohm gate resistors' floor); at 100 kHz the ib_vco part moved by -0.4 to +2.1 dB
(worse at tt and ff) and the vvar part fell by 3.5-5 dB. The loop leaves the
oscillator's frequency noise flat in weight from 10 kHz to about 2 MHz (|(1 + L_B)/(1 + L)|^2 rises as f^2 there,
and S_phi falls as 1/f^2), so what counts is the gate noise over 10 kHz-1 MHz: below its pole each filter passes
the bias cell's noise and adds its own resistor's 4kTR, about kT/C in all. At ff the tail's gate (k_nbias -4.1 GHz/V)
still sets the share. A larger filter tried by hand at ff (30 pF, 94 kohm, tau 3 us; its bias deck's .noise with the
committed run's k_nbias, since its kicks deck stopped, below) gave ib_vco 0.74 ps and a share of 0.78 ps: no gate
filter of sensible area and settling brings ff to 0.5 ps; the bias cell's own noise on ib_vco is the next lever.
The kicks' phases are placed for F_NOM: with f0 at 6.3887 GHz (that variant at ff) they left a gap of 52 degrees and
fourier_fit refused (limit 45); the committed runs' largest gaps were 14 / 28 / 19 degrees (tt / ss / ff).
Before the vco's filters (commit 98a9018, the same lock points): -61.5 / -85.9 / -113.4 (tt), -63.7 / -89.0 / -118.6
(ss), -60.1 / -84.2 / -110.4 (ff); the bias cell's noise on ib_vco and vvar, as FM, set the oscillator's noise at
every corner.

Run as a command bench (a scratch [[bench]] entry, not in signoff/woolatch.toml), it measures at BAND and VLOCK
(environment, defaults: the tt lock point of the CI run of 08cbf59, band 9 at 0.598 V) and prints the figures.
"""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bias_sc  # noqa: E402
import osc  # noqa: E402
import spicerun as sr  # noqa: E402
from meas import isf, noisefile  # noqa: E402

F_NOM = 6.4e9                 # the kicks' spacing is counted in cycles of 32 x 200 MHz (the lock point's frequency)
TSTEP = osc.TSTEP             # 2.5 ps: 62 steps a cycle at 6.4 GHz
T_SETTLE = 12e-9              # the first kick's windows start after 10.7 ns: the osc bench reads frequency after 10 ns
N_KICKS = 32
Q_KICK = 16e-15               # 16 fC: about 1 % of the tank's charge swing (1.5 pF a side, 0.55 V each side's peak),
                              # a phase step of at most about 20 mrad (0.5 ps)
KICK_W = 4e-12                # the pulse: 1 ps ramps and 2 ps flat (5.3 mA), 9 degrees of the cycle
SKIP = 5                      # cycles after a kick left out while its amplitude relaxes: in a hand run at tt (20 fC
                              # kicks 60 cycles apart) the fast transient was over in 4-6 cycles; a slow rest of
                              # about 1 fs a cycle (some 10 % of the step after 20 cycles at the amplitude's phases)
                              # went on, which these windows do not hold
WINDOW = 6                    # cycles in each fit window (even: the divider's load alternates from cycle to cycle)
KICK_EVERY = SKIP + WINDOW + 1   # cycles from kick to kick: each kick's after window ends before the next kick
                              # whatever its place in the cycle (the next one's before window is that after window)
GOLDEN = 0.6180339887         # the kicks' phase steps, a fraction of a cycle: well spread whatever f0 is
STEPS = (("vdd_vco", 0.010), ("ib_vco", 5e-6), ("vvar", 0.010))   # V, A, V: each its own short transient from its
                              # own operating point with that input moved (the vco's filters on ib_vco and vvar,
                              # poles near 100 kHz, start settled: a step in a running transient would take
                              # microseconds to settle through them)
STEP_WINDOW = 2e-9            # each run's frequency read over this long (about 13 cycles), ending T_READ_GAP before the
T_READ_GAP = 0.1e-9           # first kick: the kicks deck's own record up to there is the runs' common reference
K_POINTS = 32                 # bias points over the cycle for .noise
NOISE_SWEEP = "dec 10 1k 20g"
HARMONICS = 5                 # h's harmonics fitted through the kicks, evaluated at the bias points


def _tran_times(n_kicks=N_KICKS):
    """The kicks' times, the frequency read window of the moved runs (before the first kick) and the kicks deck's
    stop."""
    per = 1.0 / F_NOM
    kicks = [T_SETTLE + (k * KICK_EVERY + np.mod(k * GOLDEN, 1.0)) * per for k in range(n_kicks)]
    read = (kicks[0] - KICK_W / 2 - T_READ_GAP - STEP_WINDOW, kicks[0] - KICK_W / 2 - T_READ_GAP)
    t = kicks[-1] + (SKIP + WINDOW + 2) * per
    return kicks, read, t


def _loads():
    """The tank's loads as in benches/osc.py, but for the four tspc_div2 after c2c: the first one's clock input (four
    1 um / 0.13 um gates, about 6 fF) stands for them, two stages from the tank (two dividers cost about 15 % of the
    transient's CPU time, when osc.py had two). Divider into c2c, buffer into ser_load; the divider's start-up aid."""
    return ["* the feedback divider's first stages (as benches/osc.py; its tspc_div2 chain as its clock pin's load)",
            "xdiv outp outn dop don ib_div vdd 0 cml_div2",
            "xc2c dop don dclk vdd 0 c2c",
            "cdclk dclk 0 6f",
            "* the output buffer into the serializer's clock input",
            "xbuf outp outn bop bon ib_buf vdd 0 cml_buf",
            "xser bop bon 0 ser_load",
            "* the divider's start-up aid (bench only, as benches/osc.py)",
            f"cimb {osc.DIV_IMBALANCE[0]} 0 {osc.DIV_IMBALANCE[1]}"]


def _bias(vdd):
    """The bias cell, pd = 0, its switched-capacitor reference held at its settled state throughout (no clock)."""
    return ["vpd pd 0 0", "vref ref 0 0",
            "xbias ref pd ib_cp ib_bias ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar_bias csw vdd 0 bias",
            "* C_sw on the bias cell's csw as the block's extraction draws it beside C_lf (bias_sc.csw_device: its",
            "* cap_cmim devices and capacitances on csw): the pump is not in these decks",
            bias_sc.csw_device().rstrip("\n"),
            bias_sc.hold_lines(bias_sc.own_state(vdd), release=1.0).rstrip("\n"),
            "* ib_cp and the delay line's bias output end in 10 kohm (the pump and the line are not in these decks)",
            "rcp ib_cp 0 10k", "rvcdl ib_vcdl 0 10k"]


def tran_deck(band, v_lock, vdd, tag, n_kicks=N_KICKS, move=None):
    """The kicks deck, or with move = (input, size) that input's moved run: the same deck with vdd_vco, ib_vco (a
    current into the vco's pin beside the bias cell's) or vvar (a source in series between the bias cell's output and
    the vco's pin) moved by size from the start (its operating point taken with it), stopped before the first kick."""
    kicks, read, tstop = _tran_times(n_kicks)
    dv = {"vdd_vco": 0.0, "ib_vco": 0.0, "vvar": 0.0}
    if move is not None:
        dv[move[0]] = move[1]
        tstop = read[1] + T_READ_GAP / 2
    amp = Q_KICK / (KICK_W - 1e-12)               # trapezoid of 1 ps ramps: its charge is amp x (width - 1 ps)
    pts = ["0 0"]
    for tk in kicks:
        a = tk - KICK_W / 2
        pts += [f"{a:.6g} 0", f"{a + 1e-12:.6g} {amp:.6g}", f"{a + KICK_W - 1e-12:.6g} {amp:.6g}",
                f"{a + KICK_W:.6g} 0"]
    pwl = "\n".join("+ " + " ".join(pts[i:i + 8]) for i in range(0, len(pts), 8))
    what = "kicks" if move is None else f"{move[0]} moved by {move[1]:.3g}"
    lines = [f"* osc_noise: {what}, vco band {band} at vctrl {v_lock:.4f} V",
             sr.preamble(levels=("coil.spice", "ser_load.spice")).rstrip("\n"),
             f"vdd vdd 0 {vdd}",
             "* the vco's own supply (design review K5)",
             f"vddvco vdd_vco 0 dc {vdd + dv['vdd_vco']:.6g}"]
    lines += _bias(vdd)
    lines += ["* ib_vco: the bias cell's current through a sense source, and the moved run's current beside it",
              "vsib ib_bias ib_vco 0",
              f"iib 0 ib_vco dc {dv['ib_vco']:.6g}",
              "* vvar: a source in series between the bias cell's output and the vco's pin",
              f"vvst vvar vvar_bias dc {dv['vvar']:.6g}",
              "* vctrl held at the lock voltage",
              f"vc vctrl 0 dc {v_lock:.4f}",
              f"xvco outp outn vctrl {osc._bits(band)} ib_vco vvar vdd_vco 0 vco",
              "xcoil outp outn 0 coil"]
    lines += _loads()
    lines += [f"* {n_kicks} kicks of {Q_KICK * 1e15:.0f} fC into tankp, one every {KICK_EVERY} cycles (a moved run "
              "stops before the first)",
              "ikick 0 outp pwl(", pwl, "+ )",
              f".ic v(outp)={osc.KICK[0]} v(outn)={osc.KICK[1]}",
              ".option method=trap"]
    return ("\n".join(lines) + "\n.control\nset num_threads=1\nset wr_singlescale\n"
            + f"tran {TSTEP:.3g} {tstop:.6g} 0 {TSTEP:.3g}\n"
            + f"wrdata {tag}.dat v(outp) v(outn) i(vsib) v(vvar) v(xvco.vg1) v(xvco.vg2) v(xvco.tail) "
              "v(xvco.nbias)\n"
            + ".endc\n.end\n"), kicks, read


def _noise_runs(out, points, files):
    """Control lines: for each (alter lines, file) one .noise with output `out`, its spectrum written to file."""
    lines = []
    for alters, fname in zip(points, files):
        lines += alters
        lines += [f"noise {out} vc {NOISE_SWEEP}", "setplot noise1", f"wrdata {fname} onoise_spectrum",
                  "destroy all"]      # the next run's plots are noise1 and noise2 again
    return lines


def tank_deck(band, v_lock, vdd, dc, vps, vns, tag):
    """The vco alone, outp and outn forced at each bias point; three outputs a point (i_p, i_n, i_p - i_n)."""
    lines = [f"* osc_noise: vco band {band} at vctrl {v_lock:.4f} V, tank forced at {len(vps)} points of the cycle",
             sr.preamble().rstrip("\n"),
             f"vdd vdd 0 {vdd}", f"vddvco vdd_vco 0 {dc['vdd_vco']:.6f}",
             f"vc vctrl 0 dc {v_lock:.4f} ac 1",
             "* vvar and ib_vco at their values in the transient, from noiseless sources",
             f"vv vvar 0 dc {dc['vvar']:.6f}",
             f"iib 0 ib_vco dc {dc['ib']:.6e}",
             "* tankp and tankn forced; the currents into them (A) read as voltages (V) by H sources",
             f"vtp outp 0 dc {vps[0]:.6f}", f"vtn outn 0 dc {vns[0]:.6f}",
             "hp np 0 vtp 1", "hn nn 0 vtn 1",
             f"xvco outp outn vctrl {osc._bits(band)} ib_vco vvar vdd_vco 0 vco",
             "* the vco's filtered bias nodes shorted for AC (1 F: no effect on the operating point): their noise, the",
             "* filters' resistors and the diode with it, is the FM parts' (bias deck), not counted here a second time",
             "cnb xvco.nbias 0 1", "cvf xvco.vvf 0 1"]
    ctl = ["set num_threads=1", "set wr_singlescale"]
    for k, (vp, vn) in enumerate(zip(vps, vns)):
        alt = [f"alter vtp dc={vp:.6f}", f"alter vtn dc={vn:.6f}"]
        for out, name in (("v(np)", "p"), ("v(nn)", "n"), ("v(np,nn)", "d")):
            ctl += _noise_runs(out, [alt], [f"{tag}_{name}{k:02d}.dat"])
            alt = []
    return "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def coil_deck(tag):
    lines = ["* osc_noise: the coil alone, both ends forced at 0 V",
             sr.preamble(levels=("coil.spice",)).rstrip("\n"),
             "vc vx 0 dc 0 ac 1", "rx vx 0 1k",
             "vtp outp 0 dc 0", "vtn outn 0 dc 0",
             "hp np 0 vtp 1", "hn nn 0 vtn 1",
             "xcoil outp outn 0 coil"]
    ctl = ["set num_threads=1", "set wr_singlescale"]
    ctl += _noise_runs("v(np,nn)", [[]], [f"{tag}_d.dat"])
    ctl += _noise_runs("v(np)", [[]], [f"{tag}_p.dat"])
    ctl += _noise_runs("v(nn)", [[]], [f"{tag}_n.dat"])
    return "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def bias_deck(band, v_lock, vdd, dc, tag):
    lines = [f"* osc_noise: the bias cell's noise into the vco (band {band} at vctrl {v_lock:.4f} V, tank forced at "
             "its mean)",
             sr.preamble(levels=("ser_load.spice",)).rstrip("\n"),
             f"vdd vdd 0 {vdd}", f"vddvco vdd_vco 0 {dc['vdd_vco']:.6f}"]
    lines += _bias(vdd)
    lines += ["vsib ib_bias ib_vco 0", "vvst vvar vvar_bias 0",
              f"vc vctrl 0 dc {v_lock:.4f} ac 1",
              f"vtp outp 0 dc {dc['cm_p']:.6f}", f"vtn outn 0 dc {dc['cm_n']:.6f}",
              f"xvco outp outn vctrl {osc._bits(band)} ib_vco vvar vdd_vco 0 vco",
              "xdiv outp outn dop don ib_div vdd 0 cml_div2",
              "xbuf outp outn bop bon ib_buf vdd 0 cml_buf", "xser bop bon 0 ser_load",
              "* the current into the vco's ib_vco pin (A as V), the tail's gate after its filter, and the mean of the",
              "* varactor gates (B sources: noiseless)",
              "hib nib 0 vsib 1",
              "bnb nnb 0 v=v(xvco.nbias)",
              "bvg nvg 0 v=0.5*(v(xvco.vg1)+v(xvco.vg2))"]
    ctl = ["set num_threads=1", "set wr_singlescale", "op", "let ib_op = i(vsib)", "print ib_op",
           "let vvar_op = v(vvar)", "print vvar_op"]
    ctl += _noise_runs("v(nib)", [[]], [f"{tag}_ib.dat"])
    ctl += _noise_runs("v(nnb)", [[]], [f"{tag}_nb.dat"])
    ctl += _noise_runs("v(nvg)", [[]], [f"{tag}_vg.dat"])
    ctl += _noise_runs("v(vvar)", [[]], [f"{tag}_vvar.dat"])
    return "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n"


def moved_sensitivities(base, moved, steps=STEPS):
    """The frequency sensitivities from the reference run and the moved runs, each a dict of its frequency f (Hz), the
    current through the bias cell's sense source i (A), the tail's gate nb and the varactor gates' mean vg (V), read
    over the same window, and nb0, the tail's gate at the operating point (t = 0, where it equals the ib_vco pin).

    In the window the filtered nodes still carry the start-up's shift, and it differs a little from run to run
    (moving vdd_vco by 10 mV moved the gates' mean by 1.0-1.8 mV at 11 ns, where settled it moves nothing). The
    frequency is taken as linear in vdd_vco, nb and vg; ib_vco reaches the tank only through nb and vvar only through
    vg, so the ib_vco and vvar runs give k_nbias and k_vvar (Hz/V of nb and of vg) from two equations, and k_push
    (Hz/V of vdd_vco) is the vdd_vco run's change less what its nb and vg changes made. k_ib (Hz/A into the pin, the
    bias cell's change of current counted) is k_nbias times the pin's DC change. Raises ValueError when the two
    filtered nodes' changes cannot be told apart or hardly moved."""
    size = dict(steps)
    d = {name: {q: moved[name][q] - base[q] for q in ("f", "i", "nb", "vg", "nb0")} for name in size}
    if not (abs(d["ib_vco"]["nb"]) > 1e-5 and abs(d["vvar"]["vg"]) > 1e-4):
        raise ValueError(f"the moved runs hardly moved the filtered nodes (nbias {d['ib_vco']['nb'] * 1e3:.3f} mV, "
                         f"varactor gates {d['vvar']['vg'] * 1e3:.3f} mV)")
    a = np.array([[d["ib_vco"]["nb"], d["ib_vco"]["vg"]], [d["vvar"]["nb"], d["vvar"]["vg"]]])
    if abs(np.linalg.det(a)) < 0.5 * abs(a[0, 0] * a[1, 1]):
        raise ValueError("the ib_vco and vvar runs moved both filtered nodes alike: k_nbias and k_vvar undecided")
    k_nb, k_vg = np.linalg.solve(a, [d["ib_vco"]["f"], d["vvar"]["f"]])
    dv = d["vdd_vco"]
    k_push = (dv["f"] - k_nb * dv["nb"] - k_vg * dv["vg"]) / size["vdd_vco"]
    di_pin = size["ib_vco"] + d["ib_vco"]["i"]
    return {"vdd_vco": k_push, "ib_vco": k_nb * d["ib_vco"]["nb0"] / di_pin, "nbias": k_nb, "vvar": k_vg,
            "vdd_vco_raw": dv["f"] / size["vdd_vco"], "d_nbias": d["ib_vco"]["nb"], "d_vg": d["vvar"]["vg"]}


def _freq(t, v, read, name):
    try:
        return isf.freq_in(t, v, read[0], read[1])
    except ValueError as exc:
        raise sr.BenchError(f"{name}: {exc}") from exc


def _read(name, what):
    path = pathlib.Path(sr.need_env("SIGNOFF_DIR")) / name
    try:
        f, (d,) = noisefile.read(path, 1, what)
    except ValueError as exc:
        raise sr.BenchError(str(exc)) from exc
    return f, d ** 2


def measure(vdd, band, v_lock, tag="osc_noise"):
    """The four decks at this corner, band and lock voltage, through spicerun.run (cached): a dict of the figures
    and spectra that phase_noise reads."""
    v_lock = round(float(v_lock), 4)
    deck, kicks, read = tran_deck(band, v_lock, vdd, f"{tag}_tran")
    sr.run(deck, f"{tag}_tran")
    d = sr.load(f"{tag}_tran.dat")
    t, vp, vn, i_sib, v_var, vg1, vg2, tail, nbias = (d[:, j] for j in range(9))
    vd = vp - vn
    if np.max(np.abs(vd)) < 0.1:
        raise sr.BenchError(f"{tag}_tran: no oscillation (peak {np.max(np.abs(vd)):.3f} V)")
    try:
        phi, h, per = isf.kick_isf(t, vd, kicks, Q_KICK, skip=SKIP, window=WINDOW)
        coef = isf.fourier_fit(phi, h, HARMONICS)
        tc = isf.rising(t, vd)
    except ValueError as exc:
        raise sr.BenchError(f"{tag}_tran: {exc}") from exc
    # the moved runs: each input moved from the start, the frequency and the filtered nodes read over the same
    # window as the kicks deck's own record before its first kick
    win = (t >= read[0]) & (t <= read[1])
    base = {"f": _freq(t, vd, read, f"{tag}_tran"), "i": float(np.mean(i_sib[win])), "nb0": float(nbias[0]),
            "nb": float(np.mean(nbias[win])), "vg": float(np.mean(0.5 * (vg1 + vg2)[win]))}
    moved = {}
    for name, size in STEPS:
        mk = f"{tag}_mv_{name}"
        sr.run(tran_deck(band, v_lock, vdd, mk, move=(name, size))[0], mk)
        m = sr.load(f"{mk}.dat")
        tm = m[:, 0]
        wm = (tm >= read[0]) & (tm <= read[1])
        moved[name] = {"f": _freq(tm, m[:, 1] - m[:, 2], read, mk), "i": float(np.mean(m[wm, 3])),
                       "nb": float(np.mean(m[wm, 8])), "vg": float(np.mean(0.5 * (m[wm, 5] + m[wm, 6]))),
                       "nb0": float(m[0, 8])}
    try:
        k = moved_sensitivities(base, moved)
    except ValueError as exc:
        raise sr.BenchError(f"{tag}: {exc}") from exc
    # the filtered nodes' start-up shift still unsettled in the read window (their poles near 100 kHz): the mean
    # over the window less the value at the operating point (t = 0)
    shift = {"nbias": base["nb"] - float(nbias[0]), "vg": base["vg"] - float(0.5 * (vg1[0] + vg2[0]))}
    # the last unkicked cycle before the first kick's fit window: bias points at K_POINTS even phases
    n0 = int(np.searchsorted(tc, kicks[0])) - WINDOW - 1
    if n0 < 1:
        raise sr.BenchError(f"{tag}_tran: no whole unkicked cycle before the kicks")
    t_a, t_b = tc[n0 - 1], tc[n0]
    period = t_b - t_a
    phis = np.arange(K_POINTS) * 2 * np.pi / K_POINTS
    t_pts = t_a + np.mod(phis + np.pi / 2, 2 * np.pi) / (2 * np.pi) * period
    vps, vns = np.interp(t_pts, t, vp), np.interp(t_pts, t, vn)
    cyc = (t >= t_a) & (t <= t_b)
    dc = {"vdd_vco": vdd, "vvar": float(np.mean(v_var[cyc])), "ib": float(np.mean(i_sib[cyc])),
          "cm_p": float(np.mean(vp[cyc])), "cm_n": float(np.mean(vn[cyc]))}
    h_p = isf.fourier_eval(coef, phis)
    h_n = isf.fourier_eval(coef, phis + np.pi)
    f0 = 1.0 / float(np.mean(per))

    tk = f"{tag}_tank"
    sr.run(tank_deck(band, v_lock, vdd, dc, vps, vns, tk), tk)
    spectra = {}
    for name in ("p", "n", "d"):
        rows = []
        for j in range(K_POINTS):
            fn, s = _read(f"{tk}_{name}{j:02d}.dat", f"tank noise {name} at point {j}")
            rows.append(s)
        spectra[name] = np.array(rows)
    f_tank = fn
    ck = f"{tag}_coil"
    sr.run(coil_deck(ck), ck)
    f_coil, s_cd = _read(f"{ck}_d.dat", "coil noise, difference")
    _, s_cp = _read(f"{ck}_p.dat", "coil noise, tankp")
    _, s_cn = _read(f"{ck}_n.dat", "coil noise, tankn")
    bk = f"{tag}_bias"
    log = sr.run(bias_deck(band, v_lock, vdd, dc, bk), bk)
    f_bias, s_ib = _read(f"{bk}_ib.dat", "bias noise into ib_vco")
    _, s_nb = _read(f"{bk}_nb.dat", "tail gate (nbias) noise")
    _, s_vg = _read(f"{bk}_vg.dat", "varactor gates' mean noise")
    _, s_vvar = _read(f"{bk}_vvar.dat", "vvar noise")
    return {"f0": f0, "phi_kicks": phi, "h_kicks": h, "h_coef": coef, "phis": phis, "h_p": h_p, "h_n": h_n,
            "vps": vps, "vns": vns, "dc": dc, "amp": float(0.5 * np.ptp(vd[cyc])),
            "k_push": k["vdd_vco"], "k_push_raw": k["vdd_vco_raw"], "k_ib": k["ib_vco"], "k_nbias": k["nbias"], "k_vvar": k["vvar"],
            "f_read": base["f"], "d_nbias": k["d_nbias"], "d_vg": k["d_vg"], "shift_nbias": shift["nbias"], "shift_vg": shift["vg"],
            "f_tank": f_tank, "s_p": spectra["p"], "s_n": spectra["n"], "s_d": spectra["d"],
            "f_coil": f_coil, "s_coil_d": s_cd, "s_coil_p": s_cp, "s_coil_n": s_cn,
            "f_bias": f_bias, "s_ib": s_ib, "s_nb": s_nb, "s_vg": s_vg, "s_vvar": s_vvar,
            "ib_op": sr.meas(log, "ib_op"), "vvar_op": sr.meas(log, "vvar_op")}


def _at(f, s, f_new):
    try:
        return noisefile.at(f, s, f_new)
    except ValueError as exc:
        raise sr.BenchError(str(exc)) from exc


def phase_noise(res, f):
    """Open-loop one-sided S_phi (rad^2/Hz) at offsets f, by source: (f, {"tank devices", "coil", "ib_vco", "vvar"})."""
    f = np.atleast_1d(np.asarray(f, float))
    f0 = res["f0"]
    ft = res["f_tank"]
    s_p = np.array([_at(ft, s, f) for s in res["s_p"]])
    s_n = np.array([_at(ft, s, f) for s in res["s_n"]])
    s_d = np.array([_at(ft, s, f) for s in res["s_d"]])
    w_p = np.array([_at(ft, s, [f0])[0] for s in res["s_p"]])
    w_n = np.array([_at(ft, s, [f0])[0] for s in res["s_n"]])
    w_d = np.array([_at(ft, s, [f0])[0] for s in res["s_d"]])
    white, low = isf.tank_phase_noise(f, res["h_p"], res["h_n"], s_p, s_n, s_d, w_p, w_n, w_d)
    # the coil: linear and stationary, white at the carrier; its differential current i_d = (i_p - i_n) / 2 moves
    # the phase through h_p - h_n, its common current (i_p + i_n) / 2 through h_p + h_n. From S_d = S(i_p - i_n):
    # S(i_d) = S_d / 4; S((i_p + i_n) / 2) = (2 S_p + 2 S_n - S_d) / 4 (the cross density as in tank_phase_noise).
    # By the coil's symmetry the two are uncorrelated (E[(a - b)(a + b)] = S_a - S_b = 0). Its mean over the cycle
    # of h_p - h_n is zero (h_n is h_p shifted by half a cycle), so its baseband noise has no path (c0 = 0).
    fc = res["f_coil"]
    sd = _at(fc, res["s_coil_d"], [f0])[0]
    sp = _at(fc, res["s_coil_p"], [f0])[0]
    sn = _at(fc, res["s_coil_n"], [f0])[0]
    s_diff = sd / 4
    s_comm = max(2 * sp + 2 * sn - sd, 0.0) / 4
    coil = (isf.stationary_phase_noise(f, res["h_p"] - res["h_n"], s_diff)
            + isf.stationary_phase_noise(f, res["h_p"] + res["h_n"], s_comm))
    ib = isf.fm_phase_noise(f, res["k_nbias"], _at(res["f_bias"], res["s_nb"], f))
    vv = isf.fm_phase_noise(f, res["k_vvar"], _at(res["f_bias"], res["s_vg"], f))
    return f, {"tank devices": white + low, "coil": coil, "ib_vco": ib, "vvar": vv}


OFFSETS = (100e3, 1e6, 10e6)


def body():
    corner = sr.corner()
    band = int(os.environ.get("BAND", "9"))
    v_lock = float(os.environ.get("VLOCK", "0.598"))
    res = measure(corner["vdd"], band, v_lock, tag=f"osc_noise_b{band:02d}")
    sr.emit("f0_ghz", res["f0"] / 1e9)
    sr.emit("amp_v", res["amp"])
    grid = np.arange(256) * 2 * np.pi / 256
    hg = isf.fourier_eval(res["h_coef"], grid)
    sr.emit("h_rms_grad_per_c", np.sqrt(np.mean(hg ** 2)) / 1e9)
    sr.emit("h_mean_grad_per_c", np.mean(hg) / 1e9)
    sr.emit("k_push_mhz_per_v", res["k_push"] / 1e6)
    sr.emit("k_push_raw_mhz_per_v", res["k_push_raw"] / 1e6)
    sr.emit("k_ib_mhz_per_ma", res["k_ib"] / 1e9)
    sr.emit("k_nbias_mhz_per_v", res["k_nbias"] / 1e6)
    sr.emit("k_vvar_mhz_per_v", res["k_vvar"] / 1e6)
    sr.emit("shift_nbias_mv", res["shift_nbias"] * 1e3)
    sr.emit("shift_vg_mv", res["shift_vg"] * 1e3)
    f, parts = phase_noise(res, np.array(OFFSETS))
    total = sum(parts.values())
    for j, fo in enumerate(OFFSETS):
        lab = {100e3: "100k", 1e6: "1m", 10e6: "10m"}[fo]
        sr.emit(f"l_dbc_{lab}", isf.dbc(total[j]))
        for name, s in parts.items():
            sr.emit(f"l_dbc_{lab}_{name.replace(' ', '_')}", isf.dbc(s[j]))
    np.savez(pathlib.Path(sr.need_env("SIGNOFF_DIR")) / "osc_noise_res.npz",
             **{k: v for k, v in res.items() if not isinstance(v, dict)})


if __name__ == "__main__":
    sr.main(body)
