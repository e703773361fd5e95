# Woolatch

Woolatch is a 6.4 GHz integer-N LC PLL, designed as product IP to clock the transmit serializer of a serial
link. It is built on IHP SG13G2 1.2 V CMOS at transistor level. Its proportional path is a voltage-controlled delay
line in the feedback path. One charge-pump capacitor drives both the varactor and that line, so the loop has no filter
resistor, no closed-loop zero and no ripple spike. The reference runs from 195 to 205 MHz, N = 32, and the output
spans 6.24 to 6.56 GHz. The plan also has a SystemVerilog controller, a C++ bring-up driver and a Python
phase-domain model. Those are not built yet: `signoff/pending` lists them.

## Block diagram

```
 ref 195-205 MHz ─►┌─────┐ up,dn ┌─────────────┐ vctrl (one C_lf, no R) ┌────────────┐ 6.4 GHz  ┌─────────┐
                   │ pfd ├──────►│ cp  + C_lf  ├───────────┬───────────►│ vco + coil ├──┬──────►│ cml_buf ├─► serializer
           ┌──────►└──┬──┘       └──┬───▲──────┘           │            └────────────┘  │       └─────────┘
           │ fbd      │ near        │   │ vpre_lo/mid/hi   │ vctrl                      ▼
           │     ┌────┴───────────┐ │ ┌─┴────┐         ┌───┴────────┐  fb 200 MHz  ┌────────────────────┐
           └─────┤ vcdl: V-to-I + ├─┘ │ bias │         │ pll_ctrl   │◄─────────────┤ cml_div2 → c2c →   │
                 │ starved line   │◄──┤      │         │ (not built)│   (÷32)      │ 4 × tspc_div2      │
                 └────────────────┘   └──────┘         └────────────┘              └────────────────────┘
```

LG(s) = (Icp/2πCs)(Kvco/Ns + 2π·fref·Kd). The zero, at Kvco/(N·2π·fref·Kd), lies in the feedback path, so the
closed-loop response H(s) = N·ωn²/(s² + 2ζωn·s + ωn²) has none. Reference noise therefore rolls off at -40 dB/dec
(Broadband Circuit Design, Exam 1 (Fall 2022), Problem 2).

## Results

From `signoff run signoff/woolatch.toml`, run by `.ci/run` on a clean clone of the commit "Loop: stopped feedback is
a failed run" on 2026-12-22 (verdict `SIGNOFF OPEN`: everything that failed is on `signoff/pending`). Only this
README changed after it. The plots were copied from the clone of an earlier run, on a commit with the same
benches up to one comment; that run gave the same table and the same plots. This table is that run's
`build/signoff/woolatch/spec/table.md`, copied as it was written. "Worst" is the worst corner or mismatch sample;
"met on the schematic" means no layout is extracted yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached over all bands, control voltage over the pump's output window | at most 6.24 | 6.1774 | GHz | ss | 5.9286 | 6.1774 | met on the schematic |
| highest frequency reached over all bands, control voltage over the pump's output window | at least 6.56 | 6.6084 | GHz | ff | 6.6084 | 7.1957 | met on the schematic |
| least overlap of adjacent bands, as a share of the lower band's tuning span | at least 10 | 28.516 | % | tt | 28.516 | 30.622 | met on the schematic |
| closed-loop -3 dB bandwidth after trim | at least 3 |  | MHz |  |  |  | not measured |
| closed-loop -3 dB bandwidth after trim | at most 6 |  | MHz |  |  |  | not measured |
| open-loop phase margin after trim | at least 50 |  | deg |  |  |  | not measured |
| closed-loop peaking after trim | at most 1 |  | dB |  |  |  | not measured (stretch) |
| from the end of band search until the detector's phase error stays within 1 % of the reference period | at most 10 |  | us |  |  |  | not measured |
| integrated 10 kHz to 100 MHz, reference floor -150 dBc/Hz, from .noise and simulated sensitivities | at most 1.5 |  | ps rms |  |  |  | not measured |
| jitter_stretch | at most 1.1 |  | ps rms |  |  |  | not measured (stretch) |
| magnitude of the settled phase error at the detector inputs, every block on transistors | at most 40 | 28.3 | ps | ss | 22.971 | 28.3 | met on the schematic |
| magnitude of the pump's net correction per reference cycle, as charge over pump current | at most 40 | 3.5841 | ps | tt | 0.44803 | 3.5841 | met on the schematic |
| largest difference between model and transistors on a phase step, as a share of the step | at most 20 |  | % |  |  |  | not measured |
| power | at most 36 | 14.827 | mW | tt | 14.827 | 14.827 | met on the schematic |
| magnitude of the phase offset at the detector inputs where the pump's net charge is zero | at most 40 | 26.511 | ps | tt sample 28 | 6.1149 | 26.511 | met on the schematic |
| the same offset without mismatch, at every corner | at most 40 | 38.263 | ps | ss | 9.8525 | 38.263 | met on the schematic |
| ref_spur | at most -40 |  | dBc |  |  |  | not measured |
| ref_spur_stretch | at most -45 |  | dBc |  |  |  | not measured (stretch) |
| logic_bench | at most 0 |  |  |  |  |  | not measured |
| bringup | at most 0 |  |  |  |  |  | not measured |
| from the end of band search to the lock flag, through the registers | at most 10 |  | us |  |  |  | not measured |
| flow_setup | at least 0 |  | ns |  |  |  | not measured |
| flow_hold | at least 0 |  | ns |  |  |  | not measured |
| flow_drc | at most 0 |  |  |  |  |  | not measured |
| flow_route | at most 0 |  |  |  |  |  | not measured |
| flow_antenna | at most 0 |  |  |  |  |  | not measured |

The loop bench and the lock bench changed after that run (design review L6, L7, P4, R8). Their figures below come
from `signoff sim signoff/woolatch.toml loop --corner C --samples 0` and `... lock --corner tt` on the branch loop, one
run each, not from the CI run above:

| corner | settled error (ps, signed; `settled_error_ps` is its magnitude), settling run | zero-charge error of the ten cycles (ps) | correction (ps) | step (ps) | count, sign | hand-over miss (ps) | step_error_pct (ten cycles; 2 µs step) | power (mW) |
|---|---|---|---|---|---|---|---|---|
| tt | -19.28 | -8.86 | 27.65 | 20.21 | 1, 1 (6 cycles judged) | 2.00 | 14.6 (14.6; 10.3) | 14.79 |
| ss | -14.47 | -14.35 | 21.27 | 20.08 | 1, 1 (10 judged) | 1.47 | 27.9 (27.9; 7.6) | 11.60 |
| ff | -13.31 | -13.07 | 17.04 | 20.12 | 1, 1 (10 judged) | 4.02 | 90.2 (90.2; 7.2) | 18.41 |

The lock bench at tt (every block on transistors from the 0.60 V preset, first error -164 ps) settles at -9.5 ps
in 56 cycles. The planted swapped pump fails the ten cycles' sign check in all ten cycles (`make loop-check` exits 1
saying "loop check failed"), and the planted .ic 50 mV high fails the hand-over check (missed by -17.3 ps).
The older planted fault (the line's gain reversed), run by hand at tt on a patched copy, still fails
lock_settled_error: the settling run does not settle (1787 ps, an upper bound), and its step is ended early.

Plots: the tuning curves of every band at tt (`doc/tuning_tt.png`, written by the `osc` bench at tt) and the
loop at tt (`doc/lock_tt.png`, written by the `loop` bench at tt: the Verilog-A loop settling and its 200 ps
reference step beside the model, then the ten transistor cycles after the 20 ps step beside the model).

![tuning curves at tt](doc/tuning_tt.png) ![lock transient at tt](doc/lock_tt.png)

What is not met or not built stands in `signoff/pending`, each row with its reason: the model's rows, the spur,
the logic, the bring-up driver and the flow (none built yet), and the drawn `pfd_cp_vcdl`. The loop locks at all three
corners on the delay line's middle trim code. At ss, though, ζ is only about 0.27 there, and choosing the code is
the logic's job. The loop bench takes 15-16 CPU-minutes and 10-11 minutes at tt with
its two ngspice processes side by side (`LOOP_WORKERS`, 2 unless set): the fit 1.9, the settling run with its 2 µs
step 8.7-9.3 (the step alone about 6), the held pre-run and the line's deck 1.2-1.3, the ten transistor cycles
3.3-3.6 (two runs). The
lock bench takes 18.8 CPU-minutes at tt (fit 2.0, the lock run 16.8). The design review's findings and the second
review's cases, each with its test or run, are in `doc/review.md`. Design failures met on the way are in `doc/failures.md`.

## Set-up and use

The machine needs ngspice 45, xschem, OpenVAF, the `signoff` tool and the IHP SG13G2 kit under `$PDK_ROOT`. The kit
must be at `$PDK_ROOT/ihp-sg13g2`. The project installs its own Python packages (NumPy, SciPy, control, matplotlib,
pytest) into `build/venv`. It needs no Debian package beyond the machine's tools. Two commands do all the set-up on a
fresh machine:

```
make loop            # the whole loop at CORNER=tt (or CORNER=ss, CORNER=ff): settle, hand over, ten cycles
make model           # the phase-domain model fitted to that corner's blocks, after the controller's trim
make loop-check      # the loop bench's count and sign checks alone, at tt (the swapped-pump fault's test)
make test            # pytest, then `signoff run signoff/woolatch.toml` (what .ci/run calls)
```

`make loop` netlists the xschem leaves (`make netlist`) and compiles the Verilog-A oscillator (`make va`). It then
runs the loop bench through `signoff sim` and prints the bench's own lines. `settled_error_ps` comes from the
settling run (the Verilog-A oscillator with transistor pfd, cp, vcdl and bias). The ten cycles with every block on
transistors start once the tank has settled, with the reference moved 20 ps from the settled phase (`step_ps`).
They print `count_ok` (one feedback edge for each reference edge), `sign_ok` (the pump's net charge opposes the
error's departure from the settled error in every cycle where it exceeds 3 ps), `correction_ps`, `power_mw` and
`handover_miss_ps`. `step_error_pct` compares the model (model/plant.py) with that step and with a 200 ps step of the
settling run over 2 µs. A wrong count or sign, or a hand-over that misses by more than 5 ps, makes the run fail. Bad input, such as
an unknown `CORNER`, a missing `$PDK_ROOT` or a kit other than ihp-sg13g2 (`KIT=nokit`), stops with a clear error
and a non-zero exit.

`make model CORNER=ss` measures the blocks at that corner (the delay line's delay and Kd per code, its ring, the bands
that the band search asks for, Icp, C_lf with the varactors' load, the divider's latency), applies the controller's
rule (`model/rule.py`) at 195, 200 and 205 MHz and prints `bw_mhz`, `pm_deg` (the sampled loop with its latency),
`peaking_db` and `lock_us` once for each reference, with the band, code, ζ, Kd_eff and the continuous margins
beside them. It takes about 5 CPU-minutes a corner. Jitter is not printed yet.

**`signoff` is a tool this project needs.** It is the project's sign-off: it runs every bench at every corner and
judges each row of the locked limits (`signoff/woolatch.limits.toml`, equal to the specification's). Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`, which CI prints along with each item's reason.

## Layout of the repository

| path | what |
|---|---|
| `cells/*.sch` | leaf cells, xschem schematics with the reason for each device's size beside it |
| `spice/pll.spice` | the top level, wiring the leaves; `coil.spice` (pi model, Q = 10), `ser_load.spice` (50 fF a side) |
| `va/vco_fb.va` | the Verilog-A oscillator the loop bench settles on (a bounded quadrature state at fout/N) |
| `benches/*.py` | command benches `osc`, `vcdl`, `pump` and `loop` that write plain ngspice decks; `va_loop.py`, the behavioural loop |
| `model/` | the phase-domain model: `plant.py` (the per-cycle difference equation), `loop.py` (continuous and sampled loop), `lock.py` (lock time), `trim.py` (the rule applied to measured blocks); tested in `tests/test_model.py` |
| `benches/*.py` | command benches `osc`, `vcdl`, `pump`, `loop` (also benches `lock` and `loop_check`: `loop.py lock`, `loop.py check`) that write plain ngspice decks; `va_loop.py`, the behavioural loop |
| `meas/wave.py` | measurements (crossings, period, edge phase error, charge per cycle, band overlap), tested in `tests/` |
| `signoff/` | `woolatch.toml` (cells, benches, fault), the locked limits and `pending` |
| `doc/` | `review.md` (the project's review table), `failures.md` (design failures), plots |
