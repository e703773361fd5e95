# Woolatch

Woolatch is a 6.4 GHz integer-N LC PLL, designed as product IP to clock the transmit serializer of a serial
link. It is built on IHP SG13G2 1.2 V CMOS at transistor level. Its proportional path is a voltage-controlled delay
line in the feedback path. One charge-pump capacitor drives both the varactor and that line, so the loop has no filter
resistor, no closed-loop zero and no ripple spike. The reference runs from 195 to 205 MHz, N = 32, and the output
spans 6.24 to 6.56 GHz. A SystemVerilog controller (`pll_ctrl`, `rtl/`) searches the band, then trims the delay
line's gain by successive approximation on its ring's counts, and watches the lock; a Python phase-domain model (`model/`) fitted to each
corner's blocks gives the loop's bandwidth, phase margin and lock time after that trim, and its noise part estimates
the output's integrated jitter from each block's `.noise` and simulated sensitivities. The detector, charge pump and
delay line are drawn as one block, `pfd_cp_vcdl`, signed off on its own extraction, and every bench of the loop
simulates that extraction (its C-only parasitics) beside the other leaves' schematics; the spur bench judges the
reference spur on it with `vdd` through a stated supply network. The C++ bring-up driver and the controller's flow are
not built yet: `signoff/pending` lists them.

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

From `signoff run signoff/woolatch.toml`, run by `.ci/run` on a clean clone of the commit 4efe4df ("Issue 23: pending for
D1's margins on the extraction ...", issue 23, the extracted pfd_cp_vcdl in the loop) (CI=true, an empty HOME, the
shared folder beside it, no simulation cache) on 2026-12-25: **exit 2, `SIGNOFF FAIL`**: spec 29 of 40 items, every
failing item on `signoff/pending` but one, lock_correction at ss (50.28 ps against at most 40), and faults 8 of 10
(clf_quarter, whose row pump_clf is missed without it, listed there; clf_triple's model bench stopped at tt on its
oscillator deck's operating point, so its catch at ss, 43.2 degrees against 50, did not count). Both are on
`signoff/pending` since that run, with the osc bench's operating-point retry for the second; no CI has run on them. The
drawn block's own configuration `SIGNOFF PASS`. 69 minutes (4146 s) on 8 cores, over the 60 that CI keeps to, and
448.2 CPU-minutes (`.ci/run`'s own count). Every bench of the loop's configuration simulated the drawn block's
extraction (The drawn block in the benches, below). The table is that run's `build/signoff/woolatch/spec/table.md`,
copied as it was written; "worst" is the worst corner, reference or mismatch sample, and signoff's "met on the
schematic" names the leaves other than pfd_cp_vcdl, which have no layout yet. The project's own rows (the pump's matching and
capacitor, the detector's pulse, hold drift, the delay line's sign, flatness, span, the rising Kd_eff that the trim's
search needs, pulse and ring, the divider chain's division by 32) follow the specification's. The loop rows (settled
error, correction, model_agreement, power) are at the band and trim code that the controller's rule chooses from the
loop bench's own measurement of the blocks, the model bench's at the same corner. The lock-time row, as the
specification words it, is not met: lock follows the trim's counts, about 250-300 µs after the end of band search
against 10 µs, and the table's 1.37 µs counts from the trim's last count (signoff/pending, lock-time-start).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached over all bands, control voltage over the pump's output window | at most 6.24 | 6.1654 | GHz | ss | 5.9455 | 6.1654 | met on the schematic |
| highest frequency reached over all bands, control voltage over the pump's output window | at least 6.56 | 6.6203 | GHz | ff | 6.6203 | 7.1953 | met on the schematic |
| least overlap of adjacent bands, as a share of the lower band's tuning span | at least 10 | 15.581 | % | ff | 15.581 | 28.308 | met on the schematic |
| closed-loop -3 dB bandwidth after trim | at least 3 | 3.282 | MHz | ff | 3.282 | 5.7561 | met on the schematic |
| closed-loop -3 dB bandwidth after trim | at most 6 | 5.7561 | MHz | ss | 3.282 | 5.7561 | met on the schematic |
| open-loop phase margin after trim | at least 50 | 58.625 | deg | ss | 58.625 | 67.741 | met on the schematic |
| closed-loop peaking after trim | at most 1 | 0.024476 | dB | ss | 0 | 0.024476 | met on the schematic (stretch) |
| from the end of band search until the detector's phase error stays within 1 % of the reference period | at most 10 | 1.3744 | us | ff | 1.18 | 1.3744 | met on the schematic |
| integrated 10 kHz to 100 MHz, reference floor -150 dBc/Hz, from .noise and simulated sensitivities | at most 1.5 | 1.2255 | ps rms | ff | 0.90639 | 1.2255 | met on the schematic |
| jitter_stretch | at most 1.1 | 1.2255 | ps rms | ff | 0.90639 | 1.2255 | missed on the schematic (stretch) |
| magnitude of the settled phase error at the detector inputs, every block on transistors | at most 40 | 29.274 | ps | ss | 0.13435 | 29.274 | met on the schematic |
| magnitude of the pump's net correction per reference cycle, as charge over pump current | at most 40 | 50.283 | ps | ss | 29.975 | 50.283 | missed on the schematic |
| magnitude of the settled phase error of the whole loop on transistors, settling from a preset band, control voltage and phase error | at most 40 | 1.146 | ps | tt | 1.146 | 1.146 | met on the schematic |
| largest difference between model and transistors on a phase step, as a share of the step | at most 20 | 11.108 | % | ff | 7.2115 | 11.108 | met on the schematic |
| power | at most 36 | 18.189 | mW | tt | 18.189 | 18.189 | met on the schematic |
| magnitude of the phase offset at the detector inputs where the pump's net charge is zero | at most 40 | 13.577 | ps | tt sample 1 | 1.2578 | 13.577 | met on the schematic |
| the same offset without mismatch, at every corner | at most 40 | 12.958 | ps | ss | 6.9812 | 12.958 | met on the schematic |
| ref_spur | at most -40 | -41.794 | dBc | ss | -44.184 | -41.794 | met on the schematic |
| ref_spur_stretch | at most -45 | -41.794 | dBc | ss | -44.184 | -41.794 | missed on the schematic (stretch) |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| bringup | at most 0 |  |  |  |  |  | not measured |
| from the end of band search to the lock flag, through the registers | at most 10 |  | us |  |  |  | not measured |
| flow_setup | at least 0 |  | ns |  |  |  | not measured |
| flow_hold | at least 0 |  | ns |  |  |  | not measured |
| flow_drc | at most 0 |  |  |  |  |  | not measured |
| flow_route | at most 0 |  |  |  |  |  | not measured |
| flow_antenna | at most 0 |  |  |  |  |  | not measured |
| largest magnitude of the pump's (Iup - Idn)/mean over 0.45-0.75 V, at the corner's own vdd (1.14 V at ss; tt and ff at 1.14 V are crossings) | at most 2 | 0.78652 | % | ss | 0.13637 | 0.78652 | met on the schematic |
| largest magnitude of the pump's (Iup - Idn)/mean over 0.35-0.85 V, at the corner's own vdd (1.14 V at ss; tt and ff at 1.14 V are crossings) | at most 5 | 1.4112 | % | ss | 0.22595 | 1.4112 | met on the schematic |
| the detector's minimum pulse: the longer of up and dn at zero offset, with the pump as its load | at most 250 | 196.4 | ps | ss | 100.15 | 196.4 | met on the schematic |
| the loop capacitor as the pump holds it (four cap_cmim units and the pump's own output, 1 MHz AC at 0.60 V): the plan's 4 pF with the kit's MIM spread (3.8-4.6 pF over the corners) | at least 3.5, at most 5 | 5.0045 | pF | ss | 4.1799 | 5.0045 | missed on the schematic |
| largest departure of vctrl from the 0.60 V preset over 20 reference cycles with hold = 1 and a running detector (ref 200 MHz, feedback 1 ns late and 10 % slower), vctrl on the pump's own C_lf | at most 5 | 0.2725 | mV | ff | 0.23234 | 0.2725 | met on the schematic |
| bands whose feedback divider chain (cml_div2, c2c, four tspc_div2) does not divide the tank by 32 at every control voltage the oscillator bench runs | at most 0 | 0 | bands | tt | 0 | 0 | met on the schematic |
| least delay gain over the 16 trim codes at 0.45, 0.60 and 0.75 V: positive, the line shortens as vctrl rises | at least 0.1 | 0.59619 | ns/V | ss | 0.59619 | 0.67495 | met on the schematic |
| delay gain over 0.45-0.75 V: the largest departure from its mean, worst over the 16 trim codes | at most 20 | 16.37 | % | ss | 14.349 | 16.37 | met on the schematic |
| delay gain at 0.60 V of the top trim code over that of the lowest | at least 3.5 | 3.8215 | ratio | tt | 3.8215 | 4.0106 | met on the schematic |
| code steps over the 16 trim codes where the trim counts' Kd_eff does not rise, at each preset and band slope (0 and 450 MHz/V): the successive approximation's premise | at most 0 | 0 | steps | tt | 0 | 0 | met on the schematic |
| the top trim code at 0.35 V passes every 2.5 ns pulse of a 200 MHz input whole and rail to rail | at least 1 | 1 | pass | tt | 1 | 1 | met on the schematic |
| the ring closed while a 200 MHz input runs in the line carries one edge | at least 1, at most 1 | 1 | edges | tt | 1 | 1 | met on the schematic |
| the least closed-loop bandwidth over the rule's code and its two neighbours at 195, 200 and 205 MHz: 5 % above the 3 MHz limit | at least 3.15 | 2.7329 | MHz | ff | 2.7329 | 4.2718 | missed on the schematic |
| the largest closed-loop bandwidth over the rule's code and its two neighbours at 195, 200 and 205 MHz: 5 % below the 6 MHz limit | at most 5.7 | 6.3166 | MHz | ss | 4.3865 | 6.3166 | missed on the schematic |
| the sampled phase margin after trim on the rule's code, with 5 degrees above the 50 degree limit (the plan's PM row) | at least 55 | 58.625 | deg | ss | 58.625 | 67.741 | met on the schematic |
| magnitude of the move of the block's zero-charge offset at 0.60 V between a 50 ohm and a 200 ohm source into the reference's driver | at most 1 | 0.1462 | ps | ff | 0.024783 | 0.1462 | met on the schematic |

The same run's benches printed, beside their rows (each from `build/signoff/woolatch/spec/BENCH/CORNER/command.log`;
the drawn block's rows from `build/signoff/pfd_cp_vcdl/spec/pump/CORNER/command.log`):

| figure | tt | ss | ff |
|---|---|---|---|
| vco power (mW) (`osc.vco_power_mw`) | 3.93 | 3.03 | 4.99 |
| supply pushing (MHz/V) (`osc.pushing_mhz_per_v`) | -754 | -779 | -670 |
| lock-voltage shift, 5 % supply step (V) (`osc.vlock_shift_v`) | 0.178 | 0.135 | 0.230 |
| Icp (uA) (`pump.icp_ua`) | 394 | 415 | 366 |
| C_lf (pF) (`pump.c_lf_pf`) | 4.59 | 5.00 | 4.18 |
| static phase error without mismatch, block decks (ps) (`pump.spe_ps`) | 6.98 | 12.96 | 7.33 |
| the detector's longest pulse at zero offset (ps) (`pump.min_pulse_ps`) | 142.8 | 196.4 | 100.1 |
| zero-charge offset, 50 against 200 ohm into the reference's driver (ps) (`pump.driver_shift_ps`) | 0.02 | 0.05 | 0.15 |
| drawn block, extracted: static phase error (ps) (pfd_cp_vcdl `pump.spe_ps`) | 6.98 | 12.96 | 7.33 |
| drawn block, extracted: longest pulse (ps) (pfd_cp_vcdl `pump.min_pulse_ps`) | 142.8 | 196.4 | 100.1 |
| drawn block, extracted: g against the schematic's (%) (pfd_cp_vcdl `pump.g_shift_pct_signed`) | +1.36 | +1.02 | +1.60 |
| least share of a vctrl step on the next edge, codes the rule can pick (%) (`vcdl.share_min_pct`) | 96.6 | 97.5 | 89.9 |
| least rise of the trim counts' Kd_eff from one code to the next (%) (`vcdl.kd_eff_step_min_pct`) | 4.3 | 4.0 | 4.7 |
| zeta at 195 / 200 / 205 MHz after trim (`model.zeta_f195`, `_f200`, `_f205`) | 0.79 / 0.84 / 0.86 | 0.68 / 0.68 / 0.76 | 0.93 / 0.83 / 0.93 |
| the pump's charge per ps of offset over its DC current at 200 MHz (`model.pump_factor_f200`) | 1.58 | 1.51 | 1.78 |
| g = Icp/(fref C_lf) at 200 MHz (V) (`model.g_v_f200`) | 0.651 | 0.579 | 0.713 |
| band and trim code at 200 MHz (`model.band_f200`, `model.code_f200`; the loop bench's `band`, `trim_code`) | 9 / 12 | 11 / 13 | 4 / 10 |
| codes whose rings the model bench's searches counted (`# trim:` line) | 8, 10, 11, 12 | 8, 12, 13, 14 | 8, 10, 11, 12 |
| bandwidth over the rule's code and its neighbours, 195-205 MHz (MHz) (`model.bw_codes_min_mhz`, `_max_mhz`) | 3.44 / 4.77 | 4.27 / 6.32 | 2.73 / 4.39 |
| jitter share at 200 MHz: oscillator's ib_vco (ps) (`model.jit_oscillator_ib_vco_ps_f200`) | 0.51 | 0.22 | 0.91 |
| jitter share at 200 MHz: delay line (bias and stages) (ps) (`model.jit_line_ps_f200`) | 0.62 | 1.04 | 0.42 |
| jitter share at 200 MHz: vdd_vco (the supply's budget) (ps) (`model.jit_vdd_vco_ps_f200`) | 0.35 | 0.35 | 0.35 |
| preset the loop is held at and released from (V) (`loop.vpre_v`) | 0.60 | 0.45 | 0.60 |
| settled error of the settling run, signed (ps) (`loop.va_error_ps`) | -5.30 | -29.27 | -0.13 |
| transistor cycles' own zero-charge error (ps) (`loop.cycles_zero_charge_error_ps`) | -1.51 | -9.13 | 0.89 |
| pump's zero-charge offset at the preset (ps) (`loop.pump_zero_ps`) | -6.39 | -12.96 | -4.36 |
| spread of those three equilibria (ps) (`loop.equilibria_spread_ps`) | 4.88 | 20.15 | 5.25 |
| hand-over miss (ps) (`loop.handover_miss_ps`) | 1.65 | 2.22 | 1.12 |
| charge gain, model / cycles (mV/ps) (`loop.g_model_mv_per_ps`, `loop.g_cycles_mv_per_ps`) | 0.1258 / 0.1134 | 0.1123 / 0.1023 | 0.1518 / 0.1320 |
| model against the cycles after the 120 ps step (%) (`loop.step_error_pct`) | 7.21 | 8.33 | 11.11 |
| whole loop on transistors from the preset: cycles to lock (`lock.lock_cycles`) | 31 |  |  |
| band and trim code of the loop bench (`loop.band`, `loop.trim_code`) | 9 / 12 | 11 / 13 | 4 / 10 |
| bands whose divider chain does not divide by 32 (`osc.div32_bands_failing`) | 0 | 0 | 0 |
| spur bench: band, code at 200 MHz (`spur.band`, `spur.code`) | 9 / 12 | 11 / 13 | 4 / 10 |
| spur bench: vctrl's ripple at fref (uV) (`spur.vctrl_ripple_uv`) | 161.5 | 174.7 | 167.6 |
| spur bench: vdd's ripple at fref on the die (mV) (`spur.vdd_ripple_mv`) | 0.516 | 0.580 | 0.469 |
| spur bench: Kvco at the lock voltage (MHz/V) (`spur.kvco_mhz_per_v`) | 247.6 | 337.2 | 185.1 |
| spur bench: narrowband FM sideband (dBc) (`spur.fm_spur_dbc`) | -80.0 | -76.6 | -82.2 |
| spur bench: the line's bound (dBc) (`spur.line_spur_dbc`) | -43.1 | -41.8 | -44.2 |
| spur bench: ref_spur_dbc (dBc) (`spur.ref_spur_dbc`) | -43.1 | -41.8 | -44.2 |
| CPU-minutes of the bench (`cpu_bench_min`): osc | 7.2 | 6.4 | 6.7 |
| CPU-minutes of the bench (`cpu_bench_min`): vcdl | 24.5 | 24.4 | 23.4 |
| CPU-minutes of the bench (`cpu_bench_min`): pump | 7.0 | 6.8 | 7.6 |
| CPU-minutes of the bench (`cpu_bench_min`): model | 20.8 | 20.1 | 22.0 |
| CPU-minutes of the bench (`cpu_bench_min`): loop | 25.2 | 31.0 | 26.1 |
| CPU-minutes of the bench (`cpu_bench_min`): lock | 27.0 |  |  |
| CPU-minutes of the bench (`cpu_bench_min`): spur | 4.9 | 5.9 | 5.0 |
| CPU-minutes of the bench (`cpu_bench_min`): drawn block's pump bench | 2.0 | 2.1 | 2.1 |
| jitter at 195 / 200 / 205 MHz (ps rms) (`model.jitter_ps`, three lines) | 0.93 / 0.92 / 0.91 | 1.17 / 1.17 / 1.13 | 1.23 / 1.09 / 1.14 |

On the extraction the detector's pulses are shorter than the schematic's (142.8 / 196.4 / 100.1 ps at tt / ss / ff
against 177.2 / 234.9 / 128.8) and its charge per ps of offset is 1.5-1.8 times the pump's DC current (1.24-1.30 on
the schematic); the extracted line is about 18 % faster with about 17 % less Kd. The rule's g follows the extraction
(G_Q8 = 170, 0.664 V): the bandwidth after trim is 3.28-5.76 MHz (both locked limits met) and the sampled PM 58.6-67.7
degrees; design review D1's margin over the neighbouring codes is not met (2.73 MHz at ff against 3.15, 6.32 MHz at
ss against 5.7: signoff/pending, bandwidth_codes_low and _high). At ss the controller now releases vctrl from vpre_lo
(0.45 V), the settling run ends at -29.3 ps against the block's own -13.0 ps there, and the first transistor cycle
after the 20 ps step corrects 50.3 ps (lock_correction, on signoff/pending since that run); the equilibria lie 4.9 /
20.1 / 5.2 ps apart (equilibria-spread). The reference spur is met at every corner on the delay line's bound
(-43.1 / -41.8 / -44.2 dBc; the narrowband FM of vctrl's ripple alone -80.0 / -76.6 / -82.2 dBc), its stretch row
(-45 dBc) is not (signoff/pending, ref_spur_stretch). The divider chain divides by 32 on every band at tt, ss and ff
(design review D7). The capacitance at vctrl reads 5.004 pF at ss against the pump_clf row's 5.0 (signoff/pending).
The jitter row is met at every corner (at most 1.23 ps, ff at 195 MHz); its stretch row is not at ss and ff.

`.ci/run` printed the CPU time of each bench and the ten costliest decks: the spec stages' benches 361.0 CPU-minutes
(loop 82.3, pump 73.8 with its 30 samples at 1.6-2.1 each, vcdl 72.3, model 62.9, lock 27.0, osc 20.3, spur 15.8, the
drawn block's pump bench 6.3, logic 0.4), the faults and signoff's own checks 86.1, pytest 0.8: 448.2 in all (371.4
in CI of 8656429 on the schematic), over the aim of 200 and, at 69 minutes, over the 60 that CI keeps to
(signoff/pending, ci-cpu-budget). The costliest decks are the whole-loop runs: lock_tr 1402 CPU-s, loop_tr 582-643,
loop_va 338-709, then the pump bench's window decks (98-128).

Plots, from the same run: the tuning curves of every band at tt (`doc/tuning_tt.png`, written by the `osc` bench at
tt; 0.45, 0.60 and 0.75 V on bands 0, 5, 8, 10 and 15, the window's ends on the others), the loop at tt
(`doc/lock_tt.png`, written by the `loop` bench at tt at the rule's band and code: the Verilog-A loop settling from
the preset, then the transistor cycles after the 20 ps and the 120 ps steps beside the model) and the output's phase
noise by source at ff, the corner with the most jitter, at 200 MHz (`doc/phase_noise_ff.png`, written by the `model`
bench at ff as `phase_noise_ff.png` in its run folder).

![tuning curves at tt](doc/tuning_tt.png) ![lock transient at tt](doc/lock_tt.png)

![phase noise by source at ff](doc/phase_noise_ff.png)

What is not met or not built stands in `signoff/pending`, each item with its reason; CI prints it. Not met: the
lock-time row from the end of band search (lock-time-start), D1's margins over the neighbouring codes at ff and ss,
the capacitance at vctrl at ss (pump_clf) and with it the planted fault clf_quarter, the correction per cycle at ss
(lock_correction), the jitter and spur stretch rows, the delay line's share of the jitter, the vcdl bench at the
crossings, the divider chain at slow-cold (div32-slow-cold), the spread of the loop's equilibria (K8), the
lock-voltage shift for a 5 % supply step (L5: a regulated oscillator supply), the controller's area (ctrl-area), CI's
time and CPU (ci-cpu-budget: 69 minutes, 448.2 CPU-minutes) and `make loop`'s time (make-loop-time). Open finds stand
there too: the ring's start kick (vcdl-ring-start-kick), the oscillator's lower gain for fast vctrl changes
(model-fast-kvco), the settling run's dependence on its step pattern (settle-step-form), the running line's longer
delay (vcdl-running-delay). Not built: the bring-up driver and the controller's flow. The design review's findings,
each with its test or run, are in `doc/design_review.rst`; design failures met on the way are in `doc/failures.md`.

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

`make loop` netlists the xschem leaves, draws the block pfd_cp_vcdl (`make layout`, `make lvs-netlist`: signoff
extracts it) and compiles the Verilog-A oscillator, then runs the loop bench through
`signoff sim`; while it runs it prints a line as each step starts and ends, with the step's CPU time, and at the end
the bench's own lines. From a fresh clone of 8656429 with an empty HOME on an otherwise idle 8-core machine, `make
loop` took 17 min 0 s (23.4 CPU-minutes; the bench 986 s, the virtual environment about 30 s), 2 min over the 15
minutes that issue 21 asked (signoff/pending, make-loop-time); 30b612b took 15 min 16 s, before the detector's
repairs of issue 22 moved the rule's code at tt from 12 to 11, and af38a88 34 min 7 s. The steps: `trim`, the
controller's calibration on the bench's own decks: the band search at 200 MHz (each band it visits run at 0.45 and
0.75 V, the chosen band at 0.60 V too, from the osc bench's deck), then the trim by successive approximation on the
chosen band's counts (the ring of each code it visits, about five, at the three presets, from the vcdl bench's ring
deck), with the controller's rule (`model/rule.py`), which gives the band and the trim code (`band`, `trim_code`: the
model bench's `band_f200` and `code_f200` at the same corner); `fit`, the band's frequency at the preset that the
controller releases vctrl from, at the loop's own time step, with the pump, the line's share and the vctrl load there;
`settle`, the settling run (the Verilog-A oscillator with the extracted pfd_cp_vcdl and the transistor bias) from that preset, run in
parts until its last 48 errors have settled, whose settled error is `settled_error_ps`; `cycles`, every block on
transistors, started beside the settling run, held at the preset by the pll's own `hold` while the tank settles, then
(once the settling run has given its error) handed over in lock (the reference at N over the oscillator's frequency at
the held vctrl) with the reference moved about 20 ps from the settled phase (`step_ps`), for ten reference cycles,
then moved 120 ps more (`step2_ps`) for ten cycles more; beside it `blocks`, the chosen code's line and its share of a
vctrl step on the next edge, the pump's DC and incremental gain and C_lf, the oscillator's load on vctrl and the
divider's latency, and the model at 200 MHz (figures ending in `_f200`). The first ten cycles print
`handover_miss_ps`, `count_ok` (one feedback edge for each reference edge), `sign_ok` (the pump's net charge rises
with the error over the ten cycles, and opposes the error's departure from the transistor loop's own zero-charge error
in every cycle where that departure exceeds 3 ps), `correction_ps` and `power_mw`; `model`, the plant (model/plant.py)
on the blocks measured at that corner (the pump's incremental gain and zero-charge offset, the node's capacitance with
the varactors, the line's delay, gain and share on the next edge, the divider's latency, the oscillator's fit; nothing
from the cycles it is judged on) against the ten cycles after the 120 ps step, `step_error_pct`, with the charge gain
of the model and of the cycles (`g_model_mv_per_ps`, `g_cycles_mv_per_ps`) and the loop's per-cycle gains identified
from its cycles beside the model's. A wrong count or sign, or a hand-over that misses by more than 5 ps, fails the
run. Bad input, such as an unknown `CORNER`, a missing `$PDK_ROOT` or a kit other than ihp-sg13g2 (`KIT=nokit`), stops
with a clear error and a non-zero exit.

`make model CORNER=ss` measures the blocks at that corner (the same `trim` and `blocks` steps, printed as they go:
the bands that the band searches at 195, 200 and 205 MHz visit, the ring period at each preset of the codes that the
trims visit, the delay and Kd of the codes they choose, Icp, C_lf with the oscillator's load on vctrl, the divider's
latency), applies the controller's rule (`model/rule.py`, the same integer arithmetic as the RTL, step by step) at
each reference and prints `bw_mhz`, `pm_deg` (the sampled loop with its latency and the line's share), `peaking_db` and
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
`signoff/pending`). The osc bench's divide-by-32 check has not been run at the crossings, and at slow-cold the divider
chain fails to divide by 32 in the fastest bands at the top of the pump's window (band 0 at 0.85 V fails;
signoff/pending, div32-slow-cold).

Every deck goes through `benches/spicerun.py`, which runs it in the bench's own run folder. Benches share no results
and nothing is kept between runs (design review D8): each bench simulates every deck it reads, every time it runs,
so the model, loop and lock benches each measure the blocks in their own run, and each copy in which signoff plants a
fault simulates everything it reads. Within one bench process a deck asked twice (the same name and text) is
simulated once. The cost is held down by structure instead (design review D9): the calibration measures only what the
controller counts (the bands its search visits, the rings of about five codes), and each deck runs only as long as
its figure needs (benches' docstrings give the runs before and after each cut).

## The drawn block in the benches, and the supply the spur is judged on

Every bench that holds the detector, the pump or the delay line simulates the drawn block's C-only extraction, which
signoff hands over with the other leaves' schematics. `benches/spicerun.py` includes it with each set of parallel
fingers that are the same device (model, terminals, sizes) written as one line with m (exact: a hand deck read the
same figures to seven digits), and runs transient decks with KLU (noise decks and the oscillator's decks on Sparse
1.3: doc/failures.md). Where a deck needs one part of the block working alone, it takes a part cut from the same
extraction (`block_parts`): the delay line as drawn, with the detector's input buffer on fbd and C_lf's units on
vctrl, for the line's decks (vcdl bench, the trim's rings, the line's share and noise), and the block's capacitance
on vctrl and csw for the oscillator's decks (osc bench, the band search), where the pump holds C_lf with its switches
off; every deck of the detector and pump together (pump bench, charge and zero decks, spur, loop and lock) holds the
whole extracted block. Each cut's rule and its hand comparison with the whole block are in `block_parts`'s docstring.

The spur bench (`benches/spur.py`, rows ref_spur and ref_spur_stretch; design review D6) runs the extracted block in
lock at the rule's band, code and lock voltage at 200 MHz with `vdd` through this network (`spice/supply.spice`),
shared as drawn by the detector, pump and line and by the bias cell, its clock buffer, the logic's clock divider and
the ring prescaler beside them:

| element | value | reason |
|---|---|---|
| board decoupling | 0.4 nH, 30 mΩ | a 100 nF 0402 capacitor with its vias beside the package: its ESL and ESR at 200 MHz |
| package lead, vdd and the vss return | 1.0 nH, 40 mΩ | a QFN lead with its land, about 0.5 nH and 20 mΩ each |
| bond wires, vdd and vss | 2.0 nH, 120 mΩ | 1 mm of 25 µm gold each, about 1 nH/mm; 60 mΩ each at 200 MHz (skin depth 5.6 µm) |
| on-chip decoupling | 600 pF of thin-oxide MOS (sg13_lv_nmos), half behind 2.5 Ω of rsil | 0.047 mm² of gate; the resistor damps the rail's resonance with the 3.4 nH (undamped, 300 pF alone rings at 158 MHz with a Q near 18) |

Seen from the die the network peaks at about 8 Ω near 116 MHz and is 2.5 Ω at 200 MHz (hand AC run of issue 23). The
reference's and the feedback's drivers and the feedback divider are not on it (the divider is not in the spur deck).
The oscillator's own supply `vdd_vco` stays apart (design review K5).

## The controller

`pll_ctrl` (`rtl/`, synthesisable SystemVerilog, clk = ref/2 = 100 MHz, asynchronous reset into hold = 1, ring = 0,
pd = 1) runs RESET → BIAS → BAND (ring off, hold on at the presets: binary search, then the nearer of the last two
bands; the counts at vpre_lo and vpre_hi must bracket the target; the band chosen is then counted at vpre_mid as
well) → TRIM (ring closed, hold on: pll_code first takes the expected lock voltage u and the band's slope Kvco there
from the band's three counts, then searches the four code bits by successive approximation, MSB first: for each trial
code clk is counted over 2^8 prescaled ring periods at vpre_lo, vpre_mid and vpre_hi, and the code's Kd_eff,
interpolated to u, gives ζ above or below 0.776; above clears the bit; the last kept and the last cleared trial
decide by the rule's own distance, with code 0 as a fifth trial when no bit is kept; about five codes are counted,
not sixteen) → ACQUIRE → LOCKED, with loss of lock (with AUTO, BAND and TRIM again), watchdogs on a stopped clk or
fb_cnt, and an ERROR state with hold asserted when calibration cannot succeed. LOCK_TIME and the model's lock_us count
from the trim's last count: the trim's 12-15 ring counts (about 250-300 µs) run with the loop held before its code is
known (signoff/pending, lock-time-start). Its APB3 registers (CTRL, STATUS with W1C bits, BAND, TRIM, the chosen
code's counts TRIM_CLO, TRIM_CMID and TRIM_CHI, KVCO_COUNT, BAND_NLO, BAND_NHI, BAND_NMID, LOCK_CFG, CAL_CFG,
LOOP_CFG, ZETA_CFG, TIME_CFG, LOCK_TIME, ID = 0x5702, ULOCK) and its arithmetic are in doc/registers.md; its g (G_Q8 =
170, 0.664 V) is the model bench's mean of the pump's incremental gain times Tref over the node's capacitance on the
drawn block's extraction, 0.591-0.784 V over the corners and references (bench runs of issue 23; the extracted
detector's charge gain is 1.5-1.85 times the pump's DC current, 1.24-1.31 on the schematic, whose mean gave 134). `model/rule.py` mirrors the
RTL step by step (band_search, trim_setup, code_eval, trim_search), and tests/test_trim_search.py holds the search's
code equal to the exhaustive rule's (choose_code, the best of all 16) on the recorded plants of tests/cases at tt, ss
and ff and 195, 200 and 205 MHz; the search needs ζ to rise with the code, which the vcdl bench's row
vcdl_kd_eff_rises shows at every corner from its own ring periods of all 16 codes. The logic bench (`make logic`,
row logic_bench) closes the loop around a C++ port of model/plant.py, with each corner's plant in
tests/cases/plant_CORNER.toml, generated by tests/cases/plants_from_runs.py from that corner's osc, vcdl, pump and
model bench runs, and replays model/rule.py's search on the counts the controller took; its cases include restarts
and RUN = 0 during BAND and at several points of TRIM, the watchdogs, the W1C bits and the near limit, each with a
planted bug in tests/faults/ that it fails on (sar_bit_kept: a trial's bit kept where it should be cleared).
tests/test_reset.py checks in Icarus that no output is X or Z after reset. pll_code runs on one 26 x 8 multiplier;
tests/test_syn_timing.py maps pll_ctrl onto the kit's slow standard cells (Yosys) and times it at 10 ns with OpenSTA
(no placement): worst slack 0.94 ns at the slow library, 4.19 ns at typical, 155,651 um^2 (211,560 with the trim
table before; `make logic-syn`, hand run of issue 21; the OpenROAD flow's rows are not built yet).

## The drawn block pfd_cp_vcdl

The detector with its two input buffers, the charge pump with C_lf and the bias cell's C_sw (62 identical 6.66 um
MIM units, C_sw's two at the array's centre) and the delay line are drawn as one block, `pfd_cp_vcdl`
(spice/pfd_cp_vcdl.spice). `make layout` runs layout/pfd_cp_vcdl.py in KLayout with the kit's PCells and standard
cells: it places the three parts' scripts (layout/detector.py, layout/pump.py, layout/line.py) and wires them in
the channels on Metal4 and Metal5 at coordinates the script states, then checks its own wires against the parts'
metal. 272.6 x 342.8 um. `signoff/pfd_cp_vcdl.toml` judges it (DRC, LVS, extraction, the pump bench's block decks on
the extraction: drawn_static_phase_error, drawn_g_match) and a planted layout fault (tests/faults/layout_vctrl_via.patch)
that LVS must catch. In CI of 8656429 and again in CI of 4efe4df (`SIGNOFF PASS`, the same figures): DRC no violation in the kit's deck, LVS match, the
extraction, the fault caught; the static phase error on the extraction 6.98 / 12.96 / 7.33 ps at tt / ss / ff (limit
40), the longest pulse 142.8 / 196.4 / 100.2 ps, g against the schematic's +1.36 / +1.02 / +1.60 % (limit 3 %). The
capacitance decks on the extraction and on the schematic start from the same operating-point retries (OP_RETRIES,
optran first), so the row compares one operating state (doc/failures.md). The picture (doc/pfd_cp_vcdl_layout.png) is made
by `make layout-png` from the GDS of that layout:

![pfd_cp_vcdl layout](doc/pfd_cp_vcdl_layout.png)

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
| `benches/*.py` | command benches `osc`, `vcdl`, `pump`, `bias_sc` (the switched-capacitor reference's g per corner and reference, and the settled state other decks start it from), `loop` (also `lock`, `loop_check` and `loop_sign`), `model` (`model_bench.py`) and `logic`, writing plain ngspice decks; `osc_noise.py`, `edge_noise.py`, `line_noise.py`, the noise part's simulations; `blocks.py`, the block measurement and the rule that the model, loop and lock benches each run; `va_loop.py`, the behavioural loop; `spicerun.py`, the deck runner |
| `meas/` | measurements (crossings, periods, edge errors, charge, band overlap, pump and line figures, cycle checks), tested in `tests/` |
| `signoff/` | `woolatch.toml` (cells, benches, the project's own rows, faults), the locked limits and `pending` |
| `doc/` | `design_review.rst` (the project's review table), `failures.md` (design failures), `registers.md`, `crossings.md`, plots |
| `tests/` | pytest tests; `cases/` the project's inputs, `faults/` the planted bugs |
