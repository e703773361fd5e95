# Woolatch

Woolatch is a 6.4 GHz integer-N LC PLL, designed as product IP to clock the transmit serializer of a serial
link. It is built on IHP SG13G2 1.2 V CMOS at transistor level. Its proportional path is a voltage-controlled delay
line in the feedback path. One charge-pump capacitor drives both the varactor and that line, so the loop has no filter
resistor, no closed-loop zero and no ripple spike. The reference runs from 195 to 205 MHz, N = 32, and the output
spans 6.24 to 6.56 GHz. A SystemVerilog controller (`pll_ctrl`, `rtl/`) measures the delay line's gain, searches
the band, chooses the line's trim code and watches the lock; a Python phase-domain model (`model/`) fitted to each
corner's blocks gives the loop's bandwidth, phase margin and lock time after that trim, and its noise part estimates
the output's integrated jitter from each block's `.noise` and simulated sensitivities. The C++ bring-up driver, the
controller's flow, the drawn `pfd_cp_vcdl` and the spur bench are not built yet: `signoff/pending` lists them.

## Block diagram

```
 ref 195-205 MHz ─►┌─────┐ up,dn ┌─────────────┐ vctrl (one C_lf, no R) ┌────────────┐ 6.4 GHz  ┌─────────┐
                   │ pfd ├──────►│ cp  + C_lf  ├───────────┬───────────►│ vco + coil ├──┬──────►│ cml_buf ├─► serializer
           ┌──────►└─▲┬──┘       └──┬───▲──────┘           │            └─────▲──────┘  │       └─────────┘
           │ fbd  hold│ near        │   │ vpre_lo/mid/hi   │ vctrl        vvar │         ▼
           │     ┌───┼┴───────────┐ │ ┌─┴────┐         ┌───┴────────┐  fb 200 MHz  ┌────────────────────┐
           └─────┤ vcdl: V-to-I + ├─┘ │ bias ├─────────┤ pll_ctrl   │◄─────────────┤ cml_div2 → c2c →   │
                 │ starved line   │◄──┤      │  b t    │ SV, 100 MHz│   (÷32)      │ 4 × tspc_div2      │
                 └───▲────────────┘   └──────┘  vsel   └─┬──────────┘              └────────────────────┘
                     │ ring, t[3:0]                        │ hold (cp's preset switch and the detector's clear),
                     └─────────────────────────────────────┘ b[3:0], vsel, ring, pd; fb_cnt (line ÷16) and near in
```

LG(s) = (Icp/2πCs)(Kvco/Ns + 2π·fref·Kd). The zero, at Kvco/(N·2π·fref·Kd), lies in the feedback path, so the
closed-loop response H(s) = N·ωn²/(s² + 2ζωn·s + ωn²) has none. Reference noise therefore rolls off at -40 dB/dec
(Broadband Circuit Design, Exam 1 (Fall 2022), Problem 2). `hold` from the controller closes the pump's preset
switch and holds the detector's flip-flops cleared, so no pump current fights the preset (design review L1).

## Results

From `signoff run signoff/woolatch.toml`, run by `.ci/run` on a clean clone of the commit a65dc95 ("loop bench: the
cycles deck runs with the fit's own solver option ...", issue 15, the noise part) (CI=true, an empty HOME, the shared
folder beside it) on 2026-12-23: every row and fault as in the table and lines below, but the verdict `SIGNOFF FAIL`,
on two rows of signoff/pending under which nothing failed any more (the jitter stretch row, which signoff prints as
a note, and clf_double, a listed miss that CI now catches); the next commit, db09820, mends the list, and CI of
db09820 printed the same table with exit 0 and `SIGNOFF OPEN` (spec 26 of 34 items, faults 6 of 6). 321.5
CPU-minutes (`.ci/run`'s own count; about 62 minutes on 8 cores; 341.4 for the same simulations in CI of db09820).
CI of 4466a17 (issue 16, the controller's repairs) printed the same table again, exit 0, `SIGNOFF OPEN`, faults 10
of 10 (the four new logic faults caught: 4, 5, 1 and 3 failing cases), 316.0 CPU-minutes. The table is that run's `build/signoff/woolatch/spec/table.md`,
copied as it was written; "worst" is the worst corner, reference or mismatch sample, and "met on the schematic"
means that no layout is extracted yet. The project's own rows (the pump's matching and capacitor, the detector's
pulse, hold drift, the delay line's sign, flatness, span, pulse and ring) follow the specification's. The loop rows
(settled error, correction, model_agreement, power) are at the band and trim code that the controller's rule
chooses from the loop bench's own measurement of the blocks, the model bench's at the same corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached over all bands, control voltage over the pump's output window | at most 6.24 | 6.1656 | GHz | ss | 5.9459 | 6.1656 | met on the schematic |
| highest frequency reached over all bands, control voltage over the pump's output window | at least 6.56 | 6.6207 | GHz | ff | 6.6207 | 7.1954 | met on the schematic |
| least overlap of adjacent bands, as a share of the lower band's tuning span | at least 10 | 15.201 | % | ff | 15.201 | 28.252 | met on the schematic |
| closed-loop -3 dB bandwidth after trim | at least 3 | 3.0349 | MHz | ff | 3.0349 | 4.7324 | met on the schematic |
| closed-loop -3 dB bandwidth after trim | at most 6 | 4.7324 | MHz | ss | 3.0349 | 4.7324 | met on the schematic |
| open-loop phase margin after trim | at least 50 | 61.2 | deg | ss | 61.2 | 66.155 | met on the schematic |
| closed-loop peaking after trim | at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic (stretch) |
| from the end of band search until the detector's phase error stays within 1 % of the reference period | at most 10 | 1.9333 | us | ff | 1.72 | 1.9333 | met on the schematic |
| integrated 10 kHz to 100 MHz, reference floor -150 dBc/Hz, from .noise and simulated sensitivities | at most 1.5 | 1.3687 | ps rms | ff | 0.97559 | 1.3687 | met on the schematic |
| jitter_stretch | at most 1.1 | 1.3687 | ps rms | ff | 0.97559 | 1.3687 | missed on the schematic (stretch) |
| magnitude of the settled phase error at the detector inputs, every block on transistors | at most 40 | 9.125 | ps | tt | 5.1654 | 9.125 | met on the schematic |
| magnitude of the pump's net correction per reference cycle, as charge over pump current | at most 40 | 27.585 | ps | ff | 15.542 | 27.585 | met on the schematic |
| magnitude of the settled phase error of the whole loop on transistors, settling from a preset band, control voltage and phase error | at most 40 | 10.314 | ps | tt | 10.314 | 10.314 | met on the schematic |
| largest difference between model and transistors on a phase step, as a share of the step | at most 20 | 4.3638 | % | ss | 3.2321 | 4.3638 | met on the schematic |
| power | at most 36 | 17.886 | mW | tt | 17.886 | 17.886 | met on the schematic |
| magnitude of the phase offset at the detector inputs where the pump's net charge is zero | at most 40 | 10.647 | ps | tt sample 24 | 1.074 | 10.647 | met on the schematic |
| the same offset without mismatch, at every corner | at most 40 | 4.9027 | ps | ss | 1.6312 | 4.9027 | met on the schematic |
| ref_spur | at most -40 |  | dBc |  |  |  | not measured |
| ref_spur_stretch | at most -45 |  | dBc |  |  |  | not measured (stretch) |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| bringup | at most 0 |  |  |  |  |  | not measured |
| from the end of band search to the lock flag, through the registers | at most 10 |  | us |  |  |  | not measured |
| flow_setup | at least 0 |  | ns |  |  |  | not measured |
| flow_hold | at least 0 |  | ns |  |  |  | not measured |
| flow_drc | at most 0 |  |  |  |  |  | not measured |
| flow_route | at most 0 |  |  |  |  |  | not measured |
| flow_antenna | at most 0 |  |  |  |  |  | not measured |
| largest magnitude of the pump's (Iup - Idn)/mean over 0.45-0.75 V, at the corner's own vdd (1.14 V at ss; tt and ff at 1.14 V are crossings) | at most 2 | 0.5949 | % | ss | 0.14341 | 0.5949 | met on the schematic |
| largest magnitude of the pump's (Iup - Idn)/mean over 0.35-0.85 V, at the corner's own vdd (1.14 V at ss; tt and ff at 1.14 V are crossings) | at most 5 | 1.8776 | % | ss | 0.22677 | 1.8776 | met on the schematic |
| the detector's minimum pulse: the longer of up and dn at zero offset, with the pump as its load | at most 250 | 234.07 | ps | ss | 121.84 | 234.07 | met on the schematic |
| the loop capacitor as the pump holds it (four cap_cmim units and the pump's own output, 1 MHz AC at 0.60 V): the plan's 4 pF with the kit's MIM spread (3.8-4.6 pF over the corners) | at least 3.5, at most 5 | 3.7754 | pF | ff | 3.7754 | 4.6112 | met on the schematic |
| largest departure of vctrl from the 0.60 V preset over 20 reference cycles with hold = 1 and a running detector (ref 200 MHz, feedback 1 ns late and 10 % slower), vctrl on the pump's own C_lf | at most 5 | 0.006741 | mV | ss | 0.001601 | 0.006741 | met on the schematic |
| least delay gain over the 16 trim codes at 0.45, 0.60 and 0.75 V: positive, the line shortens as vctrl rises | at least 0.1 | 0.65112 | ns/V | ss | 0.65112 | 0.75614 | met on the schematic |
| delay gain over 0.45-0.75 V: the largest departure from its mean, worst over the 16 trim codes | at most 20 | 17.742 | % | ss | 14.448 | 17.742 | met on the schematic |
| delay gain at 0.60 V of the top trim code over that of the lowest | at least 3.5 | 3.7538 | ratio | tt | 3.7538 | 3.835 | met on the schematic |
| the top trim code at 0.35 V passes every 2.5 ns pulse of a 200 MHz input whole and rail to rail | at least 1 | 1 | pass | tt | 1 | 1 | met on the schematic |
| the ring closed while a 200 MHz input runs in the line carries one edge | at least 1, at most 1 | 1 | edges | tt | 1 | 1 | met on the schematic |

The same run's benches printed, beside their rows (each from `build/signoff/woolatch/spec/BENCH/CORNER/command.log`):

| figure | tt | ss | ff |
|---|---|---|---|
| vco power (mW) (`osc.vco_power_mw`) | 3.93 | 3.03 | 4.99 |
| supply pushing (MHz/V) (`osc.pushing_mhz_per_v`) | -749 | -771 | -666 |
| lock-voltage shift, 5 % supply step (V) (`osc.vlock_shift_v`) | 0.176 | 0.134 | 0.229 |
| Icp (uA) (`pump.icp_ua`) | 338 | 361 | 311 |
| C_lf (pF) (`pump.c_lf_pf`) | 4.20 | 4.61 | 3.78 |
| static phase error without mismatch (ps) (`pump.spe_ps`) | 4.17 | 4.90 | 1.63 |
| least share of a vctrl step on the next edge, codes the rule can pick (%) (`vcdl.share_min_pct`) | 94.1 | 94.5 | 90.6 |
| zeta at 195 / 200 / 205 MHz after trim (`model.zeta_f195`, `_f200`, `_f205`) | 0.74 / 0.78 / 0.79 | 0.75 / 0.74 / 0.72 | 0.82 / 0.80 / 0.83 |
| g = Icp/(fref C_lf) at 200 MHz (V) (`model.g_v_f200`) | 0.461 | 0.447 | 0.422 |
| band and trim code at 200 MHz (`model.band_f200`, `model.code_f200`; the loop bench's `band`, `trim_code` equal) | 9, 12 (9, 12) | 11, 14 (11, 14) | 4, 11 (4, 11) |
| jitter at 195 / 200 / 205 MHz (ps rms) (`model.jitter_ps`, three lines) | 1.00 / 0.99 / 0.98 | 1.36 / 1.36 / 1.21 | 1.37 / 1.33 / 1.27 |
| jitter share at 200 MHz: oscillator's ib_vco (ps) (`model.jit_oscillator_ib_vco_ps_f200`) | 0.56 | 0.27 | 1.14 |
| jitter share at 200 MHz: delay line (bias and stages) (ps) (`model.jit_line_ps_f200`) | 0.66 | 1.23 | 0.50 |
| jitter share at 200 MHz: vdd_vco (the supply's budget) (ps) (`model.jit_vdd_vco_ps_f200`) | 0.35 | 0.35 | 0.35 |
| preset the loop is held at and released from (V) (`loop.vpre_v`) | 0.60 | 0.45 | 0.60 |
| settled error of the settling run, signed (ps) (`loop.va_error_ps`) | 9.13 | 7.35 | 5.17 |
| transistor cycles' own zero-charge error (ps) (`loop.cycles_zero_charge_error_ps`) | 9.53 | 3.33 | 5.14 |
| pump's zero-charge offset at the preset (ps) (`loop.pump_zero_ps`) | 3.68 | -4.90 | 1.63 |
| spread of those three equilibria (ps) (`loop.equilibria_spread_ps`) | 5.85 | 12.26 | 3.53 |
| hand-over miss (ps) (`loop.handover_miss_ps`) | -0.82 | 4.70 | -1.47 |
| charge gain, model / cycles (mV/ps) (`loop.g_model_mv_per_ps`, `loop.g_cycles_mv_per_ps`) | 0.0916 / 0.0880 | 0.0871 / 0.0840 | 0.0897 / 0.0940 |
| model against the cycles after the 120 ps step (%) (`loop.step_error_pct`) | 3.23 | 4.36 | 4.29 |
| whole loop on transistors from the preset: cycles to lock (`lock.lock_cycles`) | 36 |  |  |
| CPU-minutes of the bench (`cpu_bench_min`): osc | 11.8 | 9.8 | 14.6 |
| CPU-minutes of the bench (`cpu_bench_min`): vcdl | 14.8 | 13.6 | 14.8 |
| CPU-minutes of the bench (`cpu_bench_min`): pump | 1.6 | 1.5 | 1.6 |
| CPU-minutes of the bench (`cpu_bench_min`): model | 7.4 | 10.2 | 13.7 |
| CPU-minutes of the bench (`cpu_bench_min`): loop | 27.0 | 25.8 | 18.3 |
| CPU-minutes of the bench (`cpu_bench_min`): lock | 18.4 |  |  |

The jitter row (at most 1.5 ps rms) is met at every corner and reference; its stretch row (at most 1.1) is not, at
ss and ff (signoff/pending, jitter-stretch). The three equilibria of the loop, which design review K8 asks within
3 ps, are 5.8 / 12.3 / 3.5 ps apart at tt / ss / ff (1.6 / 3.1 / 0.4 in CI of 08cbf59): with the noise issue's
line and oscillator the settling run and the transistor cycles settle 3.5-12.3 ps from the pump bench's zero-charge
offset, and the cause is not yet found (signoff/pending, equilibria-spread); the settled errors, 9.1 ps at most, meet
the 40 ps rows. The planted faults
were all caught, clf_double at 47.7 degrees at ss.

`.ci/run` printed the CPU time of each bench from these lines: the spec stage's benches 223.8 CPU-minutes (loop 71.1,
vcdl 43.2, osc 36.2, model 31.3, pump 23.3 with its 30 samples at 0.5-0.9 each, lock 18.4, logic 0.3), the faults and
signoff's own checks 96.7 (the C_lf-at-twice and C_lf-at-three-times faults' model bench at three corners 35.6 and
35.7, the C_lf-at-a-quarter fault's pump bench 4.2, the swapped pump's and the wrong hand-over's loop checks 4.8 and
5.7, the rest signoff's clean copies and checks), pytest 0.7: 321.5 in all, over the 200 that keep CI within two
hours on two cores (signoff/pending, ci-cpu-budget).

Plots, from the same run: the tuning curves of every band at tt (`doc/tuning_tt.png`, written by the `osc` bench at
tt; 0.45, 0.60 and 0.75 V on bands 0, 5, 8, 10 and 15, the window's ends on the others), the loop at tt
(`doc/lock_tt.png`, written by the `loop` bench at tt at the rule's band and code: the Verilog-A loop settling from
the preset, then the transistor cycles after the 20 ps and the 120 ps steps beside the model) and the output's phase
noise by source at ff, the corner with the most jitter, at 200 MHz (`doc/phase_noise_ff.png`, written by the `model`
bench at ff as `phase_noise_ff.png` in its run folder).

![tuning curves at tt](doc/tuning_tt.png) ![lock transient at tt](doc/lock_tt.png)

![phase noise by source at ff](doc/phase_noise_ff.png)

What is not met or not built stands in `signoff/pending`, each item with its reason; CI prints it. Not met: the
jitter stretch row at ss and ff, the delay line's share of the jitter, the vcdl bench at three crossings, the spread
of the loop's equilibria (K8), the lock-voltage shift for a 5 % supply step (L5: a regulated oscillator supply),
the controller's area against the tenth of the review's figure that the issue on its repairs asked (ctrl-area) and
CI's CPU time (321.5 CPU-minutes against 200). Not built: the drawn `pfd_cp_vcdl` and its spur bench, the bring-up
driver and the controller's flow. The design review's findings, each with its test or run (or marked open with the
issue that takes it), are in `doc/design_review.rst`; design failures met on the way are in `doc/failures.md`.

## Set-up and use

The machine needs ngspice 45, xschem, OpenVAF, Verilator, Icarus Verilog, Yosys (with its built-in read_slang),
OpenSTA (`sta`), g++, the `signoff` tool and the IHP
SG13G2 kit at `$PDK_ROOT/ihp-sg13g2`. The project installs its own Python packages (NumPy, SciPy, control,
matplotlib, pytest) into `build/venv`; it needs no Debian package beyond the machine's tools. Two commands do all the
set-up on a fresh machine:

```
make loop            # the whole loop at CORNER=tt (or CORNER=ss, CORNER=ff): settle, hand over, ten cycles
make test            # pytest, then `signoff run signoff/woolatch.toml` (what .ci/run calls)
```

and these run one part:

```
make model CORNER=ss # the phase-domain model fitted to that corner's blocks, after the controller's trim
make logic           # the controller's logic bench (Verilator, rtl/ around the per-cycle plant): failures = N
make logic-syn       # quick synthesis (Yosys) and timing (OpenSTA, 10 ns, slow and typical library) of pll_ctrl
make loop-check      # the loop bench's hand-over, count and sign checks alone, at tt, at the known band and
                     # code of tests/cases/loop_check.toml (the wrong hand-over's test)
make loop-sign       # its count and sign checks alone, with no fit (the swapped pump's test)
make crossings       # the osc, pump and vcdl benches at the crossings, outside CI (doc/crossings.md)
make netlist         # xschem leaves -> build/netlist/; make va: the Verilog-A oscillator (OpenVAF)
```

`make loop` netlists the xschem leaves and compiles the Verilog-A oscillator, then runs the loop bench through
`signoff sim`; while it runs it prints a line as each step starts and ends, with the step's CPU time, and at the end
the bench's own lines. The steps: `trim`, the model bench's measurement (every code's ring period at the three
presets, the band search at 200 MHz on the osc bench's own decks) and the controller's rule (`model/rule.py`), which
gives the band and the trim code (`band`, `trim_code`: the model bench's `band_f200` and `code_f200` at the same
corner); `blocks`, the chosen code's line and its share of a vctrl step on the next edge, the pump's DC and
incremental gain and C_lf, the oscillator's load on vctrl and the divider's latency, and the model at 200 MHz
(figures ending in `_f200`); `fit`, the band's frequency at the preset that the controller releases vctrl from, at
the loop's own time step, with the pump, the line's share and the vctrl load there; `settle`, the settling run (the Verilog-A oscillator with transistor pfd, cp, vcdl and bias)
from that preset, whose settled error is `settled_error_ps`; `cycles`, every block on transistors, held at the preset
by the pll's own `hold` while the tank settles, then handed over in lock (the reference at N over the oscillator's
frequency at the held vctrl) with the reference moved about 20 ps from the settled phase (`step_ps`), for ten
reference cycles, then moved 120 ps more (`step2_ps`) for ten cycles more. The first ten print `handover_miss_ps`,
`count_ok` (one feedback edge for each reference edge), `sign_ok` (the pump's net charge rises with the error over
the ten cycles, and opposes the error's departure from the transistor loop's own zero-charge error in every cycle
where that departure exceeds 3 ps), `correction_ps` and `power_mw`; `model`, the plant (model/plant.py) on the
blocks measured at that corner (the pump's incremental gain and zero-charge offset, the node's capacitance with the
varactors, the line's delay, gain and share on the next edge, the divider's latency, the oscillator's fit; nothing
from the cycles it is judged on) against the ten cycles after the 120 ps step, `step_error_pct`, with the charge gain
of the model and of the cycles (`g_model_mv_per_ps`, `g_cycles_mv_per_ps`) and the loop's per-cycle gains identified
from its cycles beside the model's.
A wrong count or sign, or a hand-over that misses by more than 5 ps, fails the run. Bad input, such as an unknown
`CORNER`, a missing `$PDK_ROOT` or a kit other than ihp-sg13g2 (`KIT=nokit`), stops with a clear error and a non-zero
exit.

`make model CORNER=ss` measures the blocks at that corner (the same `trim` and `blocks` steps, printed as they go:
the ring period per code and preset, what the controller's trim counts, and the delay and Kd of the codes it
chooses; the bands that the band search asks for, Icp, C_lf with the oscillator's load on vctrl, the divider's
latency), applies the controller's rule (`model/rule.py`, the same integer arithmetic as the RTL) at 195, 200 and
205 MHz and prints `bw_mhz`, `pm_deg` (the sampled loop with its latency and the line's share), `peaking_db` and
`lock_us` once for each reference, with the band, code, g (`g_v_fNNN`: the pump's incremental gain times Tref over
the node's capacitance), the pump's factor over its DC current, the share, ζ, Kd_eff and the continuous margins
beside them. Then the noise part (`model/noise.py`, the model bench's step `noise`): at the 200 MHz lock point
each source is simulated once a corner, the oscillator's impulse sensitivity from 32 charge kicks in one transient
and its devices' noise from `.noise` at 32 bias points of its cycle (`benches/osc_noise.py`), the pump's noise
current while its pulses are on and its leakage, the divider's and detector's edge jitter (`benches/edge_noise.py`),
the delay line's bias noise through Kd and its stages' edge jitter (`benches/line_noise.py`), the reference's floor of
-150 dBc/Hz and a flat noise on `vdd_vco`; each goes through each reference's sampled loop to the output and is
integrated over 10 kHz-100 MHz. It prints `jitter_ps` once for each reference and each source's share
(`jit_SOURCE_ps_fNNN`), and writes the phase noise by source as `phase_noise_CORNER.png` in its run folder. ngspice's
devices are silent in transient, so the jitter is an estimate from `.noise` and simulated sensitivities; no
noiseless run's jitter is quoted as random jitter.

`make crossings` runs the osc, pump and vcdl benches once at slow-cold (ss, 1.14 V, -40 °C), fast-hot at 1.14 V and
at 1.26 V (ff, 125 °C), and with the passives at wcs and at bcs on tt transistors. Each bench has been run at every
crossing; doc/crossings.md has the figures (the delay line misses its flatness at slow-cold and fast-hot, listed in
`signoff/pending`).

Every deck goes through `benches/spicerun.py`, which keeps each deck's log and data in `build/simcache` under a key
of everything the simulation reads (the deck's text, the files it names by their content, of the cell netlist only
the subcircuits the deck reaches, ngspice's version, the mismatch seed). A deck already simulated in this checkout,
by this bench or another (the model, loop and lock benches share the trim step; the band search takes the osc
bench's decks), is read back, not run again, so each block is measured once a corner (design review K15). A
subcircuit counts by its content, whether the deck holds it or the cell netlist does. `make signoff` (and so `make
test`) hands the copies in which signoff plants each fault the same cache (`WOOLATCH_SIMCACHE_DIR`): a deck that the
patch changes, or that reaches a cell it changes, has another key and is simulated in the copy, and the rest is read
back. CI runs on a clean clone, where the cache starts empty; `WOOLATCH_SIMCACHE=0` turns it off, and `rm -rf
build/simcache` empties it.

## The controller

`pll_ctrl` (`rtl/`, synthesisable SystemVerilog, clk = ref/2 = 100 MHz, asynchronous reset into hold = 1, ring = 0,
pd = 1) runs RESET → BIAS → TRIM (ring closed, hold on: clk counted over 2^8 prescaled ring periods at vpre_lo,
vpre_mid and vpre_hi for every code) → BAND (binary search, then the nearer of the last two bands; the counts at
vpre_lo and vpre_hi must bracket the target; the band chosen is then counted at vpre_mid as well) → CODE (the trim
code whose Kd_eff gives ζ nearest 0.776, with Kd, the lock voltage and Kvco taken where the loop is expected to lock:
Kvco is the band's slope there, from its curve through the three counts, not the secant over the presets) → ACQUIRE →
LOCKED, with loss of lock, watchdogs on a stopped clk or fb_cnt, and an ERROR state with hold asserted when
calibration cannot succeed. Its APB3 registers (CTRL, STATUS with W1C bits, BAND, TRIM, KD_INDEX and KD_TABLE,
KVCO_COUNT, BAND_NLO, BAND_NHI, BAND_NMID, LOCK_CFG, CAL_CFG, LOOP_CFG, ZETA_CFG, TIME_CFG, LOCK_TIME, ID = 0x5701,
ULOCK) and its arithmetic are in doc/registers.md; its g (G_Q8 = 115, 0.449 V) is the model bench's mean of the
pump's incremental gain times Tref over the node's capacitance, which the switched-capacitor reference holds at
0.41-0.47 V over the corners and references. The logic bench (`make logic`, row logic_bench) closes the loop around a C++ port
of model/plant.py, with each corner's plant in tests/cases/plant_CORNER.toml, generated by
tests/cases/plants_from_runs.py from that corner's osc, vcdl, pump and model bench runs (band curves, the line's
delay and Kd, the ring's measured period per code and preset, Icp, C_lf, the divider's latency, the pump's offset
and near window); its cases include restarts and RUN = 0 in each calibration state, the W1C bits and the near
limit, each with a planted bug in tests/faults/ that it fails on. tests/test_reset.py checks in Icarus that no output
is X or Z after reset. The trim-code arithmetic runs once a calibration on one 26 x 8 multiplier, in 332 clk cycles
at the reset values; tests/test_syn_timing.py maps pll_ctrl onto the kit's slow standard cells (Yosys) and times it
at 10 ns with OpenSTA (no placement): worst slack 1.12 ns at the slow library, 4.36 ns at typical, 211,560 um^2
(pytest on branch i16; the OpenROAD flow's rows are not built yet).

## Sign-off

**`signoff` is a tool this project needs.** It is the project's sign-off: it runs every bench at every corner and
judges each row of the locked limits (`signoff/woolatch.limits.toml`, equal to the specification's) and the project's
own rows in `signoff/woolatch.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which CI prints along with each item's
reason.

## Layout of the repository

| path | what |
|---|---|
| `cells/*.sch` | leaf cells, xschem schematics with the reason for each device's size and each wire load beside it |
| `spice/pll.spice` | the top level, wiring the leaves; `coil.spice` (pi model, Q = 10), `ser_load.spice` (50 fF a side) |
| `rtl/` | the controller `pll_ctrl`, one module a file; `tb/` its logic bench (Verilator, C++ plant) and reset test; `syn/` its quick synthesis and timing scripts |
| `model/` | the phase-domain model: `plant.py` (the per-cycle difference equation), `loop.py` (continuous and sampled loop), `lock.py` (lock time), `trim.py` (the rule applied to measured blocks), `rule.py` (the controller's arithmetic), `noise.py` (the noise part: transfers, sources, integration, the supply's budget) |
| `va/vco_fb.va` | the Verilog-A oscillator the loop bench settles on (a bounded quadrature state at fout/N) |
| `benches/*.py` | command benches `osc`, `vcdl`, `pump`, `bias_sc` (the switched-capacitor reference's g per corner and reference, and the settled state other decks start it from), `loop` (also `lock`, `loop_check` and `loop_sign`), `model` (`model_bench.py`) and `logic`, writing plain ngspice decks; `osc_noise.py`, `edge_noise.py`, `line_noise.py`, the noise part's simulations; `blocks.py`, the block measurement and the rule that the model, loop and lock benches each run; `va_loop.py`, the behavioural loop; `spicerun.py`, the deck runner and its cache |
| `meas/` | measurements (crossings, periods, edge errors, charge, band overlap, pump and line figures, cycle checks), tested in `tests/` |
| `signoff/` | `woolatch.toml` (cells, benches, the project's own rows, faults), the locked limits and `pending` |
| `doc/` | `design_review.rst` (the project's review table), `failures.md` (design failures), `registers.md`, `crossings.md`, plots |
| `tests/` | pytest tests; `cases/` the project's inputs, `faults/` the planted bugs |
