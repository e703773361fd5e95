"""osc: the LC oscillator's tuning curves, supply pushing and start-up, on transistors, at one corner.

The deck (Woolatch architecture, Benches and views; design review L3, L5, L6): the vco with its coil
(spice/coil.spice), biased by the bias cell (pd = 0; ib_vco and the varactor gate bias vvar from it), its control
node driven through the pump's own C_lf (spice/held.spice pump_held: the drawn block's capacitance on vctrl and csw,
its MIM units and extracted wiring, cut from its extraction by benches/spicerun.py block_parts; the block's idle
transistors are not in the deck) by a resistive path from the sweep source, and each block
loaded by its next stage: cml_div2 -> c2c -> four tspc_div2 (the feedback divider as spice/pll.spice wires it, the
last one into the delay line's input gate), cml_buf -> ser_load (spice/ser_load.spice). C_sw's plate csw comes
from the bias cell too; the bias cell's ib_cp ends in pump_held's 10 kohm (the pump's mirror input is not in the
part), its preset outputs are open and its delay-line output ends in 10 kohm. The
divider's start-up aid is the bench's, not the cell's: DIV_IMBALANCE puts a small capacitor on one output of its
master latch (a symmetric circuit stays at its balanced point in the simulator).

Each run starts from a kick on the tank (.ic) at one band and one control voltage, and reads the frequency only
after the tank's bias nodes have settled (T_SETTLE, below). Each band runs at the window's ends, 0.45 and 0.75 V; the
middle band also at 0.60 V (power, the pushing's reference); at the plain tt corner bands 0, 5, 10 and 15 also at
0.60 V, for the tuning plot's curvature (the other bands are drawn straight between 0.45 and 0.75 V). Every control
voltage has its own run from the kick, not a step of vctrl within one run; the reason is a hand deck, below.

Why not one transient a band with vctrl stepped (hand decks of this bench's deck, band 8 at tt, ss and ff, 2.5 ps,
in /work/runs/osc/hand: a kick at 0.45 V stepped to 0.60 and 0.75 V, and runs kicked at 0.60 and 0.75 V): the
varactor gates reach vvar through 5 kohm each and then through the vco's own filter, whose 0.5 Mohm and 4 pF hold
its node vvf for about 2 us. A step of vctrl moves the gates through the varactors, and the charge goes onto that
filter and stays: each 0.15 V step raised vvf by 9.0 and 7.3 mV (tt), 7.8 and 6.2 mV (ss), 10.8 and 9.0 mV (ff),
and moved by 0.2 mV or less over the last 8 ns of each hold. The frequency came within 0.2 MHz of its new value
8-11 ns after each step (about as long as after a kick, below), but the value lay on another curve: 2.9 and
4.1 MHz (tt), 2.9 and 3.8 MHz (ss), 2.3 and 3.8 MHz (ff) below the runs kicked at 0.60 and 0.75 V, and the slope
from 0.45 to 0.75 V 5.3 % (tt, 240.9 against 254.5 MHz/V), 3.8 % (ss) and 6.9 % (ff) below the kicked one.
Stepped back down, vvf and the frequency returned (tt, 0.45 V: 6.4033 GHz at 175 ns against 6.4041 GHz 12 ns after
the kick). A kick starts from the operating point, where vvf is vvar whatever vctrl is, so each voltage keeps its
run from the kick, and the cost is cut by the settling time instead (T_SETTLE). (A vctrl change faster than vvf's
2 us, as in the loop, sees the stepped slope, not this bench's Kvco.)

The frequency is the mean period of the zero crossings of outp - outn over T_READ (from T_SETTLE after the kick),
with at least 50 time steps a cycle (TSTEP).

Prints fmin_ghz, fmax_ghz, overlap_pct over vctrl 0.45-0.75 V (the window in which band search accepts a band),
fmin_wide_ghz (band 15 at 0.35 V) and fmax_wide_ghz (band 0 at 0.85 V), kvco_mhz_per_v_bNN (slope from 0.45 to
0.75 V), vco_power_mw (the vco's own supply, band 8 at 0.60 V), startup_gm_ratio (the cross pair's net gm over
the tank's loss at the DC point, bands 0 and 15 at 0.60 V, the smaller), pushing_mhz_per_v (band 8 at 0.60 V,
the whole supply moved by -2.5 % and +2.5 % of the corner's vdd), vlock_shift_v (the vctrl change that keeps
band 8 at its 0.60 V frequency after a +5 % supply step, from its Kvco; design review L5) and the divider's
ratio over every run (div_ratio_min, div_ratio_max: fout over the divider's output frequency, and
div_stalled, the number of runs whose divider output never toggled), and div32_bands_failing (design review D7):
the number of bands with a run whose whole chain, cml_div2 -> c2c -> four tspc_div2, does not divide the tank by 32
all through T_CHAIN..TSTOP (divides: the last stage's clock rising every 16 tank cycles and its output toggling once a
clock period; an undecided run counts as failing), with comment lines naming the bands that pass and each failing
run's gaps. Writes the
tuning table as tuning_CORNER.csv in $SIGNOFF_DIR and, at tt, the plot doc/tuning_tt.png.

Under a mismatch sample (signoff's --samples: $SIGNOFF_SEED set) the bench runs only the divider check: the
tank at bands 0 and 15 (0.60 V) drives the divider with no imbalance capacitor, and it prints div_ratio_b00,
div_ratio_b15 and div_divides (1 when both divide by 2).

Issue 23: the pump's C_lf from the drawn block's extraction (pump_held) in place of the cp leaf, and the chain's last
two tspc_div2 with the D7 check. With the whole block held in the deck (pump_held's first form) each 7 ns run cost
about 47 CPU-s at tt (11 with the cp leaf) and its start needed op_guess and SOLVER_RETRIES (Sparse 1.3; KLU's runs
blew up at their start, silently); with the capacitance part a band deck took 10 CPU-s and read the same frequency
within 0.03 MHz (hand run of issue 23), and the bench 7.2 / 6.4 / 6.7 CPU-minutes at tt / ss / ff in CI of 4efe4df.
op_guess and SOLVER_RETRIES stay.

Another bench imports sweep(band, steps, tag) (the model, loop and lock benches' band search), tune_full(band,
vctrl_list, ...) or tune(band, vctrl_list) -> GHz list, KICK, or vco_deck() to write the same test deck. A
sweep(band, (0.45, 0.60, 0.75)) deck is three runs of 7 ns: 32-33 CPU-s at tt (bands 5, 8 and 10 of
/work/runs/osc/after2_tt, with the machine's load average near 4.3), against 60-65 CPU-s for the 12 ns runs
before (/work/runs/osc/before_tt, load 2-3.6); a run at 0.60 V costs as much as one at either end.

Issue 21 (design review D9): the read moved from 10-12 ns to 5-7 ns after the kick (T_SETTLE), each run's operating
point starts from a guess (op_guess), and the plot's bands run at 0.60 V only at the plain tt corner (_steps). Before:
this file as committed before issue 21 (its WORKERS at 2), on the same cells, spicerun without its cache; after: this
file. `signoff sim signoff/woolatch.toml osc --samples 0`, one corner at a time, with other helpers' benches running
beside it (load average 2-4.5 on 8 cores):
  tt  /work/runs/osc/before_tt -> /work/runs/osc/after2_tt: 15.38 -> 8.02 CPU-minutes. Every frequency of the
      39 in both -0.0036 to -0.0082 % (at most 0.56 MHz); Kvco per band -0.080 to +0.144 %; vco_power_mw 3.9302
      -> 3.9333 (+0.08 %); pushing_mhz_per_v -748.53 -> -753.79 (+0.70 %); vlock_shift_v 0.17646 -> 0.17765
      (+0.68 %); startup_gm_ratio 3.8204 both; fmin_ghz 6.0827 -> 6.0823, fmax_ghz 6.9359 -> 6.9354,
      overlap_pct 22.826 -> 23.036 (a difference of two band ends over a band's 72 MHz span: the 0.45 V ends
      read 0.15 MHz lower than the 0.75 V ends, against each other, in the least-overlapping pair);
      div_ratio 2 -> 2.0002-2.0003 (the divided edges still drift about 0.2 ps against the tank's over
      the window as the divider settles: 2.0002 at 5-7 ns, 2.00002 at 10-12 ns in a hand run), div_stalled 0.
      (/work/runs/osc/after_tt, without the operating-point guess: the same figures, 9.47 CPU-minutes.)
  ff  /work/runs/osc/before_ff -> /work/runs/osc/after_ff: 17.01 -> 7.93 CPU-minutes. Every frequency of the
      35 in both -0.0040 to -0.0103 % (at most 0.65 MHz); Kvco per band -0.165 to +0.365 %; vco_power_mw 4.9874
      -> 4.9916 (+0.08 %); pushing_mhz_per_v -666.22 -> -670.07 (+0.58 %); vlock_shift_v 0.22941 -> 0.23003
      (+0.27 %); startup_gm_ratio 5.3361 both; fmin_ghz 5.9459 -> 5.9454, fmax_ghz 6.6207 -> 6.6202,
      overlap_pct 15.201 -> 15.609 (0.21 MHz of a 52 MHz span); div_ratio 2 -> 2.0001-2.0002, div_stalled 0.
ss was not run before and after.
"""
import concurrent.futures
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bias_sc  # noqa: E402
import spicerun as sr  # noqa: E402
from meas import wave  # noqa: E402

BANDS = range(16)
STEPS = (0.45, 0.60, 0.75)       # the band search window (Woolatch architecture, Loop table: vctrl window)
WIDE = (0.35, 0.85)              # the pump's output window: band 15 starts at 0.35 V, band 0 ends at 0.85 V
WINDOW = (0.45, 0.75)
TSTEP = 2.5e-12                  # largest step: 56 steps a cycle at 7.1 GHz, 50 at 8 GHz. The accepted steps are this
                                 # ceiling (70471 in a 175 ns hand run at tt: the breakpoints, the bias cell's
                                 # 200 MHz clock edges and that run's vctrl steps, add 0.7 %, so holding the cell's
                                 # state would save nothing). 2.85 ps (50 a cycle at 7.0 GHz) saved 12 % of the
                                 # steps and moved band 8's frequencies at tt by -1.5 MHz (-0.023 %, the
                                 # trapezoidal rule's -(2 pi f h)^2 / 12): not taken. `.option klu` gave the
                                 # same figures and no measurable saving on this deck.
T_SETTLE = 5e-9                  # read from 5 ns after the kick: the amplitude builds in 1.5 ns, then the frequency
                                 # follows the varactor gates' charge onto vvf with a time constant of about 3 ns.
                                 # Hand runs (band 8, /work/runs/osc/hand) read at 5-7 ns against 10-12 ns (the
                                 # bench's window until issue 21), at 0.45 / 0.60 / 0.75 V: tt -0.37 / -0.22 /
                                 # -0.36 MHz, ss -0.27 / -0.11 / -0.29, ff -0.55 / -0.25 / -0.35 (at most 0.009 %);
                                 # Kvco (tt, ss, ff) +0.03, -0.03, +0.34 %; vco current +0.06 to +0.10 %. The
                                 # frequency then drifts by as much again: at tt, 12 to 100 ns after the kick,
                                 # -0.34 MHz at 0.60 V and -0.57 MHz at 0.75 V. The run is 7 ns instead of 12
                                 # (42 % of its transient saved).
T_READ = 2e-9                    # about 13 cycles; 1 ns windows scatter by about 0.05 MHz and leave the divider
                                 # (3.2 GHz) three crossings
TSTOP = T_SETTLE + T_READ        # the runs of tune_full and sweep
T_CHAIN = 1.0e-9                 # the divider chain's read (divides): from here to TSTOP (design review D7), about
                                 # 35 tank cycles at 5.9 GHz: two rising edges of the last stage's clock at least.
                                 # The chain runs from about 0.6 ns after the kick (hand run of issue 23, band 8
                                 # at 0.45 V, tt: first crossings of dclk 0.48 ns, d4 0.61 ns, d8 1.04 ns)
TSAVE = T_SETTLE
KICK = (0.75, 0.45)              # the tank started across 0.3 V about its common mode (the loop bench alike)
R_SWEEP = 200                    # ohm from the sweep source into vctrl: C_lf (about 4 pF, 3 ohm at 12.8 GHz)
                                 # still takes the varactors' ripple
DIV_IMBALANCE = ("xdiv.mn", "2f")    # the bench's start-up aid for the CML divider (not in the cell)
PUSH = 0.025                     # supply moved by -2.5 % and +2.5 %: a 5 % step
PUSH_BAND = 8                    # the middle band
PLOT_MID_BANDS = (0, 5, 10, 15)  # bands also run at 0.60 V at tt, for the plot's curvature
WORKERS = 2                      # ngspice processes side by side, one thread each


def _bits(band):
    """b3..b0 as the nets that tie them: band k has bit j high where (k >> j) & 1."""
    return " ".join("vdd" if (band >> k) & 1 else "0" for k in (3, 2, 1, 0))


# The solver options of the osc decks, in turn (sweep: the next where a run deck's operating point or first time step
# fails; every other deck the first): rshunt, 1 / ohm from each node to ground, and the solver. Chosen while the decks
# held the whole extracted block (pump_held's first form; its idle line's nodes behind open switches float at DC, and
# its first time step was fragile) and kept for the capacitance part that pump_held now is (CI of 4efe4df ran every
# band on them). With KLU
# (spicerun's default) at rshunt 1e12: a singular matrix at the line's bias filter resistor (x1777) and the first time
# step failed; at 1e10 and 1e9, runs of bands 1, 6 and 8 blew up in their first time steps (66 V across the tank,
# 120 A from the vco's supply) and ran on to a wrong frequency (band 8 at 0.45 V: 6.895 GHz against 6.4039) with no
# error from ngspice; once (band 8, 1e10) it ran right. Sparse 1.3 at 1e12 failed the operating point of bands 1
# and 6; at 1e10 bands 1, 6 and 8 ran right (hand runs of issue 23 at tt, /work/runs/osc/hand/k1, k2; 47 CPU-s a
# 7 ns run either way). 1e10 ohm moves the frequency by +0.13 MHz against 1e12 (band 8 at 0.45 V: the vco's 0.5 Mohm
# filter node); 1e9 is the fallback, not tried by hand.
SOLVER_RETRIES = (("1e10", "sparse"), ("1e9", "sparse"))


def _bench_top(band, vc, supply=1.0, imbalance=True, hold=False, solver=SOLVER_RETRIES[0]):
    """Supplies, bias, pump, vco, coil and loads; vctrl from a dc source `vc` through R_SWEEP. `supply` scales
    the whole supply (the pushing runs). The bias cell's switched-capacitor reference runs on its own 200 MHz clock;
    `hold` holds its state through the operating point (decks of op and .ac; a transient deck takes it in its .ic
    line, _kick)."""
    vsrc = f"dc {vc:.4f}"
    sup = "{vdd}" if supply == 1.0 else f"{{vdd*{supply:.4f}}}"
    lines = [
        sr.preamble(stdcells=True, levels=("coil.spice", "ser_load.spice", "held.spice")).rstrip("\n"),
        f"vdd vdd 0 {sup}",
        "* the vco's own supply, to read its power apart from its loads",
        f"vddv vddv 0 {sup}",
        "* bias on (pd = 0): every current and vvar from the cell; the delay line's input is not in this bench;",
        "* ib_cp from its switched-capacitor reference on a 200 MHz clock, started at its settled state",
        "vpd pd 0 0",
        "xbias ref pd ib_cp ib_vco ib_div ib_buf ib_vcdl vpre_lo vpre_mid vpre_hi vvar csw vdd 0 bias",
        bias_sc.own_clock(sr.corner()["vdd"], supply=supply, hold=hold).rstrip("\n"),
        "rvcdl ib_vcdl 0 10k",
        "* the drawn block's capacitance on vctrl (C_lf) and csw (C_sw) from its extraction, the bias cell's ib_cp",
        "* into 10 kohm (spice/held.spice pump_held; the block's transistors, idle here, are not in the deck)",
        "xcp vctrl ib_cp csw vdd 0 pump_held",
        f"* {solver[0]} ohm from each node to ground (nodes with no DC path); solver {solver[1]}"
        " (osc.SOLVER_RETRIES)",
        f".option rshunt={solver[0]}",
        f".option {solver[1]}",
        "* the sweep source into the pump's output node",
        f"vc vsw 0 {vsrc}",
        f"rsw vsw vctrl {R_SWEEP}",
        f"xvco outp outn vctrl {_bits(band)} ib_vco vvar vddv 0 vco",
        "xcoil outp outn 0 coil",
        "* the feedback divider, N = 32, as spice/pll.spice wires it, each stage loaded by the next: the last one's",
        "* output fbdiv into the delay line's input gate (a kit nand2 whose other input the line's ring = 0 holds",
        "* high; the block's wire on fbin is not here)",
        "xdiv outp outn dop don ib_div vdd 0 cml_div2",
        "xc2c dop don dclk vdd 0 c2c",
        "xfd1 dclk d4 d4b vdd 0 tspc_div2",
        "xfd2 d4 d8 d8b vdd 0 tspc_div2",
        "xfd3 d8 d16 d16b vdd 0 tspc_div2",
        "xfd4 d16 fbdiv fbdivb vdd 0 tspc_div2",
        "xfbin fbna fbdiv vdd vdd 0 sg13g2_nand2_1",
        "* the output buffer into the serializer's clock input",
        "xbuf outp outn bop bon ib_buf vdd 0 cml_buf",
        "xser bop bon 0 ser_load",
    ]
    if imbalance:
        lines += ["* the divider's start-up aid (bench only): the simulator keeps a symmetric ring balanced",
                  f"cimb {DIV_IMBALANCE[0]} 0 {DIV_IMBALANCE[1]}"]
    return "\n".join(lines) + "\n"


def _kick(supply=1.0):
    """The tank's kick and the bias cell's switched-capacitor reference at its settled state, as .ic terms."""
    return ("* a kick on the tank: 0.3 V across it about its common mode; ib_cp's reference at its settled state\n"
            f".ic v(outp)={KICK[0]} v(outn)={KICK[1]} "
            + bias_sc.ic_terms(bias_sc.own_state(sr.corner()["vdd"], supply=supply)) + "\n.option method=trap\n")


def _kick_held(supply=1.0):
    """The same start as _kick's .ic line, held by elements for a pseudo-transient operating point (optran applies no
    .ic): the bias cell's reference by bias_sc.hold_lines, the tank by 1 ohm switches to the kick's voltages, all
    released at 1 ps."""
    return (bias_sc.hold_lines(bias_sc.own_state(sr.corner()["vdd"], supply=supply))
            + "* the tank held at the kick's voltages until 1 ps\n"
            + f"vkick_p kick_p 0 {KICK[0]}\nvkick_n kick_n 0 {KICK[1]}\n"
            + "skick_p outp kick_p rel_sc 0 sw_sc\nskick_n outn kick_n rel_sc 0 sw_sc\n.option method=trap\n")


def vco_deck(band, vctrl_list, tag, tstop=TSTOP, tsave=TSAVE, tstep=TSTEP):
    """Deck text: the vco at `band` (0..15, b3 the MSB) run once per control voltage, each run from the kick and its
    operating point from op_guess's guess (the plain start fails with the extracted block in the deck); each run
    writes TAG_I.dat with columns time, outp - outn, current into the vco's own supply."""
    runs = []
    for i, vc in enumerate(vctrl_list):
        runs += [f"alter vc dc={vc:.4f}",
                 f"tran {tstep:.3g} {tstop:.4g} {tsave:.4g} {tstep:.3g}",
                 "let vdiff = v(outp) - v(outn)", "let ivco = 0 - i(vddv)",
                 f"wrdata {tag}_{i}.dat vdiff ivco"]
    return (f"* osc: vco band {band}, vctrl {' '.join(f'{v:.2f}' for v in vctrl_list)}\n"
            + _bench_top(band, float(vctrl_list[0])) + op_guess() + _kick()
            + ".control\nset num_threads=1\nset wr_singlescale\n"
            + "\n".join(runs) + "\n.endc\n.end\n")


def sweep_deck(band, steps, tag, supply=1.0, imbalance=True, tstep=TSTEP, solver=SOLVER_RETRIES[0]):
    """Deck text: `band` run once per control voltage in `steps`, each run from the kick and read over
    T_SETTLE..T_SETTLE + T_READ; run I writes TAG_I.dat with columns time, outp - outn, vco supply current,
    vctrl, divider output (dop - don)."""
    runs = []
    for i, vc in enumerate(steps):
        runs += [f"alter vc dc={vc:.4f}",
                 f"tran {tstep:.3g} {TSTOP:.5g} {0:.5g} {tstep:.3g}",
                 "let vdiff = v(outp) - v(outn)", "let ivco = 0 - i(vddv)", "let vdiv = v(dop) - v(don)",
                 f"wrdata {tag}_{i}.dat vdiff ivco v(vctrl) vdiv v(dclk) v(d4) v(d8) v(d16) v(fbdiv)"]
    return (f"* osc: vco band {band}, vctrl {' '.join(f'{v:.2f}' for v in steps)}, supply x {supply:.4f}\n"
            + _bench_top(band, float(steps[0]), supply, imbalance, solver=solver) + op_guess() + _kick(supply)
            + ".control\nset num_threads=1\nset wr_singlescale\n" + "\n".join(runs) + "\n.endc\n.end\n")


# Each run's operating point from nothing takes ngspice's dynamic gmin stepping: about 1400 iterations, 1.4 CPU-s of
# the 11 a 7 ns run costs at tt. From a guess (.nodeset) of this deck's operating point at another band and
# control voltage it converged in 13 iterations, and the run's frequency, current and read vctrl came out the same
# (hand run at tt, band 8 at 0.45 V from the 0.75 V run's point: 6.4037717 GHz both, 2 Hz apart). The guess is
# one deck's first solution, made once a bench process (spicerun's memo), never kept between runs.
OP_SKIP = ("outp", "outn") + tuple(f"xbias.{n}" for n in bias_sc.NODES)   # the nodes of the .ic line


def op_table(log):
    """Node voltages of the first "Initial Transient Solution" table in an ngspice log: {node: volts}; branch
    currents left out. Empty when the log has no such table."""
    lines = log.splitlines()
    try:
        k = next(i for i, ln in enumerate(lines) if ln.startswith("Initial Transient Solution"))
    except StopIteration:
        return {}
    out = {}
    for ln in lines[k + 1:]:
        parts = ln.split()
        if not parts:
            if out:
                break                      # the blank line after the table
            continue
        if len(parts) != 2 or "#" in parts[0]:
            continue                       # the heading, its rules, branch currents
        try:
            out[parts[0]] = float(parts[1])
        except ValueError:
            continue
    return out


HELD_NODES = ("rel_sc", "kick_p", "kick_n") + tuple(f"h_sc_{n}" for n in bias_sc.NODES)   # _kick_held's own nodes


def nodeset_lines(table, per_line=8, skip=OP_SKIP):
    """.nodeset lines for `table`'s nodes, except those in skip (the .ic line's)."""
    items = [f"v({n})={v:.6g}" for n, v in table.items() if n not in skip]
    return "".join(".nodeset " + " ".join(items[i:i + per_line]) + "\n" for i in range(0, len(items), per_line))


# The guess's own operating point, with the drawn block's extraction in the deck (pump_held), did not converge by
# ngspice's plain start (dynamic and true gmin stepping and source stepping failed; the transient's op then stopped on
# the bias cell's pnp), with KLU or without (hand runs of issue 23 at tt, /work/runs/osc/hand/sw2, decks e2, e5). A
# pseudo-transient (optran, the pump bench's first OP_RETRIES entry) converges, but its end is not a DC point: the
# vco's 2 us filter node vvf ended at 0.571 V against vvar's 0.964 V (optran 2 us; 0.113 V after 20 ns), and optran
# applies no .ic. So the guess takes two decks: optran with the start held by elements (_kick_held) gives a rough
# point, and from it as .nodeset a plain operating point (the .ic line as the runs have it) converges in one Newton
# run, 7.6 CPU-s, with ngspice's Sparse 1.3 solver (_bench_top): with KLU (spicerun's default for transients) the
# same deck went to gmin stepping on a singular matrix (node x1777.nr1#i1, the line's bias filter resistor) and
# failed (deck e1). From that converged point as their guess the run decks converge (deck e6: band 8 at 0.45 V).
OP_GUESS_OPTRAN = "optran 0 0 0 5n 2u 1u"
# the next settings, in turn, where the pseudo-transient fails ("Transient op failed, timestep too small"): in CI of
# 4efe4df the planted fault clf_triple (C_lf three times) stopped the model bench at tt there ('trouble with
# xbias.xq1'); the same deck ran with either of these (hand runs of issue 23). A fixed list: a run's choice is always
# the same.
OP_GUESS_RETRIES = ("optran 0 0 0 10n 2u 0.5u", "optran 0 0 0 2n 2u 0.5u")


def op_guess():
    """The .nodeset lines for a sweep deck: the operating point of band PUSH_BAND at 0.60 V at the corner's supply,
    from a deck of one time step (spicerun's memo runs it once a bench process) started from a rough point of a
    pseudo-transient (OP_GUESS_OPTRAN). A guess only: ngspice releases it and converges on each run's own point (the
    pushing runs' too, 2.5 % of supply away)."""
    what = f"operating point of band {PUSH_BAND} at {STEPS[1]:.2f} V"
    top = _bench_top(PUSH_BAND, STEPS[1])
    tag = "osc_op_pre"
    for k, optran in enumerate((OP_GUESS_OPTRAN,) + OP_GUESS_RETRIES):
        try:
            log = sr.run(f"* osc: rough {what} (pseudo-transient), the guess of osc_op\n" + top + _kick_held()
                         + f".control\nset num_threads=1\n{optran}\ntran {TSTEP:.3g} {TSTEP:.3g}\n.endc\n.end\n",
                         tag if k == 0 else f"{tag}{k}")
            break
        except sr.BenchError as exc:
            if "transient op failed" not in str(exc).lower() or k == len(OP_GUESS_RETRIES):
                raise
            print(f"# {tag}: the pseudo-transient failed; again with {OP_GUESS_RETRIES[k]}", flush=True)
    rough = op_table(log)
    if len(rough) < 50:
        raise sr.BenchError(f"{tag}: {len(rough)} node voltages in its log's initial transient solution")
    tag = "osc_op"
    deck = (f"* osc: {what}, a guess for the sweep decks\n"
            + top + nodeset_lines(rough, skip=OP_SKIP + HELD_NODES) + _kick()
            + f".control\nset num_threads=1\ntran {TSTEP:.3g} {TSTEP:.3g}\n.endc\n.end\n")
    table = op_table(sr.run(deck, tag))
    if len(table) < 50:
        raise sr.BenchError(f"{tag}: {len(table)} node voltages in its log's initial transient solution")
    return "* a guess of the operating point (osc.op_guess): ngspice releases it and converges on the run's own\n" + \
        nodeset_lines(table)


def _freq(t, v, lo, hi, what):
    sel = (t >= lo) & (t <= hi)
    try:
        tc = wave.crossings(t[sel], v[sel], 0.0, rising=True)
    except ValueError as exc:
        raise sr.BenchError(f"{what}: {exc}") from exc
    if tc.size < 3:
        raise sr.BenchError(f"{what}: only {tc.size} rising crossings in {lo*1e9:.1f}-{hi*1e9:.1f} ns")
    return (tc.size - 1) / (tc[-1] - tc[0]), tc


def divides(t, tank, clk, out, level, lo, hi, ratio=32, tol=0.5):
    """Whether the chain divides the tank by `ratio` all through lo..hi (design review D7), read on its last stage's
    clock `clk` (the tank divided by ratio / 2) and output `out`. The window is cut to the tank's first and last
    rising crossings of zero in it, and tank cycles are counted by those crossings (a time's count interpolated
    between them). clk must rise every ratio / 2 tank cycles: each gap between its rising crossings of `level` within
    tol of ratio / 2, and the gaps from the window's start to its first rising crossing and from its last to the
    window's end no longer than ratio / 2 + tol (a missed or extra edge of any stage before it moves a gap by a
    cycle or more; every rising edge of clk comes through the same path, so the chain's delay is the same for each).
    `out` must cross `level` (either way) exactly once between two rising crossings of clk, and at most once before
    the first and after the last. (out's own rise and fall differ in delay, some tens of ps: gaps read on out alone
    would alternate by that.) Returns (verdict, gaps of clk in tank cycles): verdict True or False, or None (undecided:
    fewer than two rising crossings of clk in the window, so the count is not shown; the bench counts it as failing)."""
    t = np.asarray(t, float)
    sel = (t >= lo) & (t <= hi)
    try:
        tr = wave.crossings(t[sel], np.asarray(tank, float)[sel], 0.0, rising=True)
        cr = wave.crossings(t[sel], np.asarray(clk, float)[sel], level, rising=True)
        to = np.sort(np.concatenate([wave.crossings(t[sel], np.asarray(out, float)[sel], level, rising=r)
                                     for r in (True, False)]))
    except ValueError:
        return None, []
    if tr.size < ratio:
        return None, []
    cr = cr[(cr >= tr[0]) & (cr <= tr[-1])]
    to = to[(to >= tr[0]) & (to <= tr[-1])]
    cyc = np.interp(cr, tr, np.arange(tr.size))
    gaps = ([float(cyc[0])] + [float(g) for g in np.diff(cyc)] + [float(tr.size - 1 - cyc[-1])] if cr.size
            else [float(tr.size - 1)])
    half = ratio / 2
    if gaps[0] > half + tol or gaps[-1] > half + tol or any(abs(g - half) > tol for g in gaps[1:-1]):
        return False, gaps
    per = np.histogram(to, bins=np.concatenate([[tr[0]], cr, [tr[-1]]]))[0] if cr.size else np.array([to.size])
    if per[0] > 1 or per[-1] > 1 or any(n != 1 for n in per[1:-1]):
        return False, gaps
    if cr.size < 2:
        return None, gaps
    return True, gaps


def sweep(band, steps, tag=None, supply=1.0, imbalance=True):
    """`band` at each control voltage of `steps`, each from the kick: a list of dicts (vctrl set, vctrl read,
    f, vco supply current, divider ratio, peak, div32: whether the chain divides by 32 over T_CHAIN..TSTOP, True,
    False or None when undecided, and its gaps in tank cycles) per voltage."""
    tag = tag or f"osc_b{band:02d}"
    for k, solver in enumerate(SOLVER_RETRIES):
        try:
            sr.run(sweep_deck(band, steps, tag, supply, imbalance, solver=solver), tag)
            return _read_sweep(tag, steps, supply)
        except sr.BenchError as exc:
            text = str(exc).lower()
            if k + 1 == len(SOLVER_RETRIES) or not any(w in text for w in ("operating point", "initial timepoint",
                                                                             "timestep too small", "blew up")):
                raise
            print(f"# {tag}: the start failed ({str(exc)[-120:]}); run again with rshunt={SOLVER_RETRIES[k + 1][0]}"
                  f" and {SOLVER_RETRIES[k + 1][1]}", flush=True)


def _read_sweep(tag, steps, supply):
    """sweep's figures from its deck's records."""
    out = []
    a, b = T_SETTLE, T_SETTLE + T_READ
    for i, v in enumerate(steps):
        d = sr.load(f"{tag}_{i}.dat")
        t, vd, idd, vc, vdiv = d[:, 0], d[:, 1], d[:, 2], d[:, 3], d[:, 4]
        m = (t >= a) & (t <= b)
        if not np.max(np.abs(vd)) < 3 * sr.corner()["vdd"] * supply:
            # no tank swings beyond three supplies: the start blew up in the solver (SOLVER_RETRIES)
            raise sr.BenchError(f"{tag} at {v:.2f} V: the run blew up at its start (peak {np.max(np.abs(vd)):.3g} V)")
        if np.max(np.abs(vd[m])) < 0.1:
            raise sr.BenchError(f"{tag} at {v:.2f} V: no oscillation (peak {np.max(np.abs(vd[m])):.3f} V)")
        f, tc = _freq(t, vd, a, b, f"{tag} at {v:.2f} V")
        try:
            f_div, _ = _freq(t, vdiv - np.mean(vdiv[m]), a, b, f"{tag} divider at {v:.2f} V")
            ratio = f / f_div
        except sr.BenchError:
            ratio = float("inf")          # the divider's output does not toggle: no ratio
        i_mean = wave.integrate(t, idd, tc[0], tc[-1]) / (tc[-1] - tc[0])
        div32, gaps = divides(t, vd, d[:, 8], d[:, 9], 0.5 * sr.corner()["vdd"] * supply, T_CHAIN, TSTOP)
        out.append({"v_set": v, "v_read": float(np.mean(vc[m])), "f": f, "idd": i_mean,
                    "ratio": ratio, "peak": float(np.max(vd[m])), "div32": div32, "gaps": gaps})
    return out


def startup_deck(band, vc, tag):
    """Deck text: the tank at its DC operating point (no oscillation yet), the cross pair's gm and gds,
    and the tank's differential admittance Y = 1/Z across outp-outn where its imaginary part is zero."""
    dev = {"n": "n.xvco.xmn1.nsg13_lv_nmos", "p": "n.xvco.xmp1.nsg13_lv_pmos"}
    return (f"* osc start-up: vco band {band}, vctrl {vc:.2f}, small signal at the DC point\n"
            + _bench_top(band, vc, hold=True) + op_guess()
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


def measure_run(tag, i, tsave):
    """Frequency (Hz) of a run and the mean current into the vco supply over its whole cycles."""
    d = sr.load(f"{tag}_{i}.dat")
    t, vd, idd = d[:, 0], d[:, 1], d[:, 2]
    if not np.max(np.abs(vd)) < 3 * sr.corner()["vdd"]:
        raise sr.BenchError(f"{tag} run {i}: the run blew up at its start (peak {np.max(np.abs(vd)):.3g} V)")
    if np.max(np.abs(vd)) < 0.1:
        raise sr.BenchError(f"{tag} run {i}: no oscillation (peak {np.max(np.abs(vd)):.3f} V)")
    f, tc = _freq(t, vd, tsave, t[-1], f"{tag} run {i}")
    idd_mean = wave.integrate(t, idd, tc[0], tc[-1]) / (tc[-1] - tc[0])
    return f, idd_mean, float(np.max(vd))


def tune_full(band, vctrl_list, tag=None, tstep=TSTEP, tstop=TSTOP, tsave=TSAVE):
    """Run one band over vctrl_list, each control voltage its own run from the kick, the frequency averaged
    over tsave..tstop: list of (f in Hz, vco supply current in A, peak outp - outn in V). tstep is the largest
    time step (a bench that runs the oscillator at another step measures it at that step)."""
    tag = tag or f"osc_b{band:02d}"
    sr.run(vco_deck(band, vctrl_list, tag, tstop=tstop, tsave=tsave, tstep=tstep), tag)
    return [measure_run(tag, i, tsave) for i in range(len(vctrl_list))]


def tune(band, vctrl_list, tag=None):
    """Frequencies in GHz of the vco at `band` over `vctrl_list` (volts), on the corner signoff runs."""
    return [f / 1e9 for f, _, _ in tune_full(band, vctrl_list, tag)]


def plot(table, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=80)
    for band in sorted(table):
        v = [r["v_read"] for r in table[band]]
        f = [r["f"] / 1e9 for r in table[band]]
        ax.plot(v, f, marker=".", lw=1, ms=4, color=plt.cm.viridis(band / 15),
                label=f"{band}" if band % 5 == 0 or band == 15 else None)
    ax.axhspan(6.24, 6.56, color="0.9", zorder=0)
    ax.axvspan(*WINDOW, color="0.95", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("vco tuning at tt, bands 0-15, settled (shaded: 6.24-6.56 GHz, search window)\n"
                 "0.60 V run on bands 0, 5, 8, 10, 15; the others straight between 0.45 and 0.75 V", fontsize=8)
    ax.legend(title="band", fontsize=7, title_fontsize=7, ncol=4, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def divider_check():
    """Mismatch sample: the divider with no imbalance capacitor, at the highest and lowest bands."""
    # one run after the other: signoff may run several samples side by side
    ratios = {b: sweep(b, (0.60,), f"osc_div_b{b:02d}", 1.0, False)[0]["ratio"] for b in (0, 15)}
    for b, r in ratios.items():
        sr.emit(f"div_ratio_b{b:02d}", r if np.isfinite(r) else 0.0)
    sr.emit("div_divides", 1.0 if all(abs(r - 2) < 0.01 for r in ratios.values()) else 0.0)


def body():
    corner = sr.corner()
    sr.workdir()
    if os.environ.get("SIGNOFF_SEED"):
        divider_check()
        return
    _body(corner, sr.workdir())


def _steps(band, plot=True):
    """The window's ends for every band, 0.60 V for the middle band (power, pushing's reference) and, with `plot`
    (the plain tt corner, which draws the tuning plot), for PLOT_MID_BANDS; the wide window's ends for bands 15 and 0.
    (The plot bands ran at 0.60 V at every corner while a cache shared these decks with the model, loop and lock
    benches; with no cache they run where the plot is drawn.)"""
    mid = STEPS[1:2] if band == PUSH_BAND or (plot and band in PLOT_MID_BANDS) else ()
    return ((WIDE[0],) if band == 15 else ()) + (STEPS[0],) + mid + (STEPS[-1],) + ((WIDE[1],) if band == 0 else ())


def _plain_tt(corner):
    """The plain tt corner (not a crossing run at tt: --at vdd, temp or passives): the one that draws the plot."""
    return (corner["name"] == "tt" and abs(corner["vdd"] - 1.2) < 1e-9 and abs(corner["temp"] - 27) < 1e-9
            and not os.environ.get("SIGNOFF_PASSIVES"))


def _body(corner, d):
    table = {}
    plot_it = _plain_tt(corner)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pushes = {s: pool.submit(sweep, PUSH_BAND, (0.60,), f"osc_push_{'hi' if s > 0 else 'lo'}", 1 + s)
                  for s in (-PUSH, PUSH)}
        jobs = {band: pool.submit(sweep, band, _steps(band, plot_it)) for band in BANDS}
        starts = [pool.submit(startup, band) for band in (0, 15)]
        for band, job in jobs.items():
            table[band] = job.result()
        f_push = {s: job.result()[0]["f"] for s, job in pushes.items()}
        start = [job.result() for job in starts]
    with open(d / f"tuning_{corner['name']}.csv", "w") as fh:
        fh.write("band,vctrl_set_v,vctrl_read_v,f_ghz,div_ratio\n")
        for band in BANDS:
            for r in table[band]:
                fh.write(f"{band},{r['v_set']:.2f},{r['v_read']:.5f},{r['f'] / 1e9:.5f},{r['ratio']:.4f}\n")

    def at(band, v):
        return next(r for r in table[band] if abs(r["v_set"] - v) < 1e-6)

    for band in BANDS:
        f = [r["f"] for r in table[band]]
        if not all(b > a for a, b in zip(f, f[1:])):
            print(f"warning: band {band} is not monotonic in vctrl", file=sys.stderr)
    inside = lambda r: WINDOW[0] - 1e-9 <= r["v_set"] <= WINDOW[1] + 1e-9  # noqa: E731
    lo = [min(r["f"] for r in table[b] if inside(r)) for b in BANDS]
    hi = [max(r["f"] for r in table[b] if inside(r)) for b in BANDS]
    try:
        overlap = wave.band_overlap(lo, hi)
    except ValueError as exc:
        raise sr.BenchError(f"band overlap: {exc}") from exc
    sr.emit("fmin_ghz", min(lo) / 1e9)
    sr.emit("fmax_ghz", max(hi) / 1e9)
    sr.emit("overlap_pct", overlap)
    sr.emit("fmin_wide_ghz", at(15, WIDE[0])["f"] / 1e9)
    sr.emit("fmax_wide_ghz", at(0, WIDE[1])["f"] / 1e9)
    kvco = {}
    for band in BANDS:
        a, b = at(band, WINDOW[0]), at(band, WINDOW[1])
        kvco[band] = (b["f"] - a["f"]) / (b["v_read"] - a["v_read"])
        sr.emit(f"kvco_mhz_per_v_b{band:02d}", kvco[band] / 1e6)
    mid = at(PUSH_BAND, 0.60)
    sr.emit("vco_power_mw", corner["vdd"] * mid["idd"] * 1e3)
    sr.emit("startup_gm_ratio", min(start))
    push = (f_push[PUSH] - f_push[-PUSH]) / (2 * PUSH * corner["vdd"])
    sr.emit("pushing_mhz_per_v", push / 1e6)
    sr.emit("vlock_shift_v", -push * 2 * PUSH * corner["vdd"] / kvco[PUSH_BAND])
    # design review D7: the whole chain (cml_div2, c2c, four tspc_div2) divides by 32 at each band's runs
    failing = [b for b in BANDS if any(r["div32"] is not True for r in table[b])]
    for b in failing:
        for r in table[b]:
            if r["div32"] is not True:
                what = "undecided" if r["div32"] is None else "fails"
                print(f"# div32 band {b} at {r['v_set']:.2f} V {what}: gaps "
                      + " ".join(f"{g:.2f}" for g in r["gaps"]) + " tank cycles", flush=True)
    sr.emit("div32_bands_failing", float(len(failing)))
    inner = [abs(g - 16) for b in BANDS for r in table[b] for g in r["gaps"][1:-1]]
    if inner:
        print(f"# div32 largest departure of the last stage's clock from 16 tank cycles: {max(inner):.3f} cycles "
              f"(tolerance 0.5; {len(inner)} gaps read)", flush=True)
    print("# div32 bands passing (every run's chain divides by 32 over "
          f"{T_CHAIN * 1e9:.1f}-{TSTOP * 1e9:.1f} ns): "
          + (" ".join(str(b) for b in BANDS if b not in failing) or "none"), flush=True)
    ratios = [r["ratio"] for b in BANDS for r in table[b]]
    dividing = [r for r in ratios if np.isfinite(r)]
    sr.emit("div_stalled", float(len(ratios) - len(dividing)))   # runs whose divider output never toggled
    if dividing:
        sr.emit("div_ratio_min", min(dividing))
        sr.emit("div_ratio_max", max(dividing))
    # the plot is the plain tt corner's: not a crossing run at tt (--at vdd, temp or passives)
    if plot_it:
        plot(table, ROOT / "doc" / "tuning_tt.png")


if __name__ == "__main__":
    sr.main(body)
