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

RESULTS_TABLE

Plots: the tuning curves of every band at tt (`docs/tuning_tt.png`, written by the `osc` bench at tt) and the
lock transient at tt (`docs/lock_tt.png`, written by the `loop` bench at tt: the Verilog-A loop settling, then the
ten transistor cycles after the hand-over).

![tuning curves at tt](docs/tuning_tt.png) ![lock transient at tt](docs/lock_tt.png)

What is not met or not built stands in `signoff/pending`, each row with its reason: the model's rows, the spur,
the logic, the bring-up driver and the flow (none built yet), and the drawn `pfd_cp_vcdl`. The loop locks at all three
corners on the delay line's middle trim code. At ss, though, ζ is only about 0.27 there, and choosing the code is
the logic's job. The loop bench takes about 11 minutes a corner on this machine, which is over the issue's aim of 5
minutes: its ten all-transistor cycles alone take about 4.5 minutes at a 4 ps step, and its Verilog-A loop runs 160
reference cycles. The design review's findings and the second review's cases, each with its test or run, are in
`docs/review.md`. Design failures met on the way are in `docs/failures.md`.

## Set-up and use

The machine needs ngspice 45, xschem, OpenVAF, the `signoff` tool and the IHP SG13G2 kit under `$PDK_ROOT`. The kit
must be at `$PDK_ROOT/ihp-sg13g2`. The project installs its own Python packages (NumPy, SciPy, control, matplotlib,
pytest) into `build/venv`. It needs no Debian package beyond the machine's tools. Two commands do all the set-up on a
fresh machine:

```
make loop            # the whole loop at CORNER=tt (or CORNER=ss, CORNER=ff): settle, hand over, ten cycles
make test            # pytest, then `signoff run signoff/woolatch.toml` (what .ci/run calls)
```

`make loop` netlists the xschem leaves (`make netlist`) and compiles the Verilog-A oscillator (`make va`). It then
runs the loop bench through `signoff sim` and prints the bench's own lines: `settled_error_ps`, `correction_ps`,
`power_mw` and `handover_miss_ps`. A hand-over that misses by more than 5 ps makes the run fail. Bad input, such as
an unknown `CORNER`, a missing `$PDK_ROOT` or a kit other than ihp-sg13g2 (`KIT=nokit`), stops with a clear error
and a non-zero exit.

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
| `meas/wave.py` | measurements (crossings, period, edge phase error, charge per cycle, band overlap), tested in `tests/` |
| `signoff/` | `woolatch.toml` (cells, benches, fault), the locked limits and `pending` |
| `docs/` | `review.md` (the project's review table), `failures.md` (design failures), plots |
