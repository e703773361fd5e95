# Woolatch review table

One row for each serious finding of the plan's design review (R1-R12, Design review of the Woolatch plan), and one
for each case of the second review of the plan (C1-C3, read from the plan and the specification, nothing simulated
by that review). Each row names the test or run that answers it and what it gave. A row whose part is not built yet
says so and stays open. Figures name their run: a `signoff run` writes `build/signoff/woolatch/`, and a
`signoff sim ... --corner X` writes `build/signoff/woolatch.sim.BENCH/spec/BENCH/X/`.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | Detector reset polarity: an AND would hold both flip-flops cleared | `pump` bench at every corner (`signoff run`, spec/pump/CORNER/command.log): `up_pulse_ps_at_plus1ns`, `dn_pulse_ps_at_minus1ns`, `up_pulse_ps_at_0`, `dn_pulse_ps_at_0` | RESET_B comes from a NAND of both outputs (cells/pfd.sch). Up pulses 1345 / 1472 / 1250 ps at +1 ns and down 1345 / 1470 / 1252 ps at -1 ns (tt / ss / ff); both pulse at zero offset, 355 / 485 / 259 ps. No locked row judges these figures. The pulses are longer than the plan's 150 ps: the kit flip-flop alone takes about 215 ps from RESET_B to Q_N (doc/failures.md, pfd) |
| R2 | `near` can never assert when widths are compared | `pump` bench at every corner and in the 30 mismatch samples at tt (`signoff run`): `near_at_0`, `near_at_plus2tw`, `near_at_minus2tw`, `tw_ps` | Edges are compared: each output is sampled at the other's edge delayed by Tw. near is 1 at zero offset and 0 at ±2·Tw at tt, ss and ff; Tw = 71 / 93 / 51 ps, and at least 53 ps over the 30 samples at tt (≥ 45 ps). No locked row judges these figures |
| R3 | Delay-line gain moves ×0.3 to ×10 over the window | `vcdl` bench: `kd_ns_per_v_cNN_vlo/_vmid/_vhi` for every code, `kd_flat_pct` | A lightly degenerated rppd V-to-I with I0 from bias. Middle code at tt (`signoff sim ... vcdl --corner tt`): 1.37 / 1.65 / 1.50 ns/V at 0.45 / 0.60 / 0.75 V, 9.6 % from the mean; the line's own runs gave 8.8 % at ss and 11.5 % at ff. `signoff run` does not run this bench, since no locked row reads its figures: it is run by `signoff sim`. Kd at tt is below the plan's 1.6 ns/V at 0.45 V |
| R4 | Trim measures a frequency difference on a clock the logic can't count | logic bench on a ring model with known Kd (not built); `vcdl` bench prints the prescaled ring period at the presets | Open: the logic is not built. The ring through four tspc_div2 runs at 5.45 / 4.97 / 4.50 ns at tt (vcdl bench), which the logic can count at 100 MHz |
| R5 | A fixed Kd cannot hold 3-6 MHz and PM ≥ 50° together | `model` bench at tt, ss and ff, applying the logic's rule (model/rule.py); logic's code choice (logic bench); `vcdl` bench `kd_span`; bias Icp/C_lf over corners | The model bench meets 3-6 MHz and 50° at tt, ss and ff after trim (3.08-4.21 MHz, 59.4-66.4° sampled; codes 12-13 / 15 / 9-10 at tt / ss / ff; at ss the top code is taken at every reference). Codes span 3.85:1 at tt (≥ 3.5). Icp/C_lf is not held within ±5 %: the bandgap-over-rppd ib_cp gives -19 % / +25 % at ss / ff (bias helper's hand runs, doc/failures.md, bias) |
| R6 | Band search leaves up to a full step; overlap collapses at ss | `osc` bench at every corner: `overlap_pct` over 0.45-0.75 V (case C1) | Overlap 28.5 % at tt, 30.6 % at ss, 29.1 % at ff (the vco helper's `signoff sim ... osc` runs); limit 10 %, the plan's aim of 30 % is missed by 1.5 points at tt. The search rule is the logic's (not built) |
| R7 | Control and bias wiring doesn't close | the top netlist spice/pll.spice, read; the whole-loop run at tt (`loop` bench) | Read in spice/pll.spice: vsel drives cp's preset mux, pd goes to bias alone, one bias output per block (ib_cp, ib_vco, ib_div, ib_buf, ib_vcdl), C_lf only inside cp. The loop bench runs that top at every corner; it locks at tt, ss and ff in the README's results run |
| R8 | Ten transistor cycles show the hand-over, not a settled error | `loop` bench: `handover_miss_ps` (a miss over 5 ps exits non-zero); the planted wrong .ic, tests/faults/wrong_handover_ic.patch, as an own test (`make loop-check`) | Hand-over as planned: vctrl from the transistor curve for exactly N·fref (its frequency averaged over 30-60 ns after the kick), the tank kicked by .ic as in the fit runs, vctrl's .ic lowered by the varactors' shift that a 10 ns held pre-run measures. The detector is held cleared while the tank's bias nodes settle (30 ns); one run then places the reference from the last held feedback edge plus two reference periods, less the settled error, plus the 20 ps step. The miss is how far the first feedback edge after the release lies from that prediction: the held loop's frequency error over two reference periods at the hand-over vctrl, so a wrong vctrl shows (about 0.4 ps per 1 mV at tt). Since the settled figures come from the settling run (L7), the ten cycles no longer carry the settled error; the miss is 2.0 / 1.5 / 4.0 ps at tt / ss / ff (`signoff sim ... loop --corner C` on the branch loop; at ff the held feedback period is still 1.7 ps over Tref at the hand-over). The planted .ic 50 mV high fails it: missed by -17.3 ps at tt, `make loop-check` run by hand on a patched copy, exit 1 |
| R9 | A missing or stuck clock leaves `locked` high | logic bench (not built) | Open: the logic is not built |
| R10 | Phase margin leaves out sampling and loop delay | `model` bench (`signoff sim ... model --corner X`): `pm_cont_deg_fNNN` (continuous, no latency), `pm_cont_latency_deg_fNNN` (continuous with Kd_eff), `pm_deg` and `pm_sampled_deg_fNNN` (the sampled loop L(z) from the plant's linearised difference equation, with the divider's and line's latency); tests/test_model.py (the exam's Problem 2, the sampled margin's closed form and its limit as wu·Tref → 0) | At tt and 200 MHz: 67.3° continuous, 64.8° with the latency, 60.9° sampled (tt / ss / ff worst sampled over 195-205 MHz: 60.9 / 59.4 / 62.0°). Sampling costs 3.5-5.4° and the latency (τ = 2.8-5.7 ns) 1.2-3.8° |
| R11 | Unbounded phase in the Verilog-A oscillator | tests/test_va_loop.py: the behavioural loop's 500 ps reference phase step at reltol 1e-3 and 1e-5 | The oscillator integrates a bounded quadrature state (va/vco_fb.va). The step responses differ by at most 0.52 % of the step (limit 1 %), in `make test` |
| R10 | Phase margin leaves out sampling and loop delay | model (not built) | Open: the model is not built |
| R11 | Unbounded phase in the Verilog-A oscillator | tests/test_va_loop.py: the behavioural loop's 500 ps reference phase step at reltol 1e-3 and 1e-5 | The oscillator integrates a bounded quadrature state (va/vco_fb.va). The behavioural loop's proportional path is its own deck's voltage-controlled delay of the divided edge (a ramp and a comparator), no longer a phase term in the model. The step responses differ by 0.32 % of the step (limit 1 %), in `make test` (pytest run on the branch loop) |
| R12 | The spur row needs an extracted detector too | spur bench on the extracted pfd_cp_vcdl (not built) | Open: pfd_cp_vcdl is not drawn yet |
| C1 | Band search can find no valid band while the overlap row passes (second review) | `osc` bench: fmin, fmax and overlap judged over vpre_lo-vpre_hi (0.45-0.75 V), the wide window printed beside | The case held for the plan. The bench now judges the narrow window: 28.5 % overlap at tt, 6.0815 / 6.9301 GHz. The search's rule (end on the nearer band when neither brackets the target) is the logic's, listed under `logic` in the pending list |
| C2 | Phase margin checked at one lock voltage falls below 50° at others (second review) | `model` bench: the controller's rule at 195, 200 and 205 MHz, Kd and delay of the chosen code read at each lock voltage on the band's measured curve; the worst of the three is judged | Worst sampled margin over 195-205 MHz 60.9 / 59.4 / 62.0° at tt / ss / ff (lock voltages 0.53-0.69 V); bandwidth 3.80-4.04 / 3.95-4.21 / 3.08-4.20 MHz. At ff and 195 MHz the rule's ζ of 0.76 is 0.85 in the model (its Kvco from the chord over 0.45-0.75 V, its g and divider latency fixed), and the bandwidth 3.08 MHz is 0.08 MHz above its limit |
| C3 | The trim ring can start with three edges (second review) | `vcdl` bench: `ring_edges_running` (ring closed with a running 200 MHz input in the line) and `ring_edges_held` | The case held for the plan. In the circuit: `ring` holds the line's input low and closes the ring only after a 15-19 ns timer, longer than the slowest line, so one edge runs: ring_edges_running = 1 at tt, ss and ff (`signoff sim ... vcdl` runs). The logic's rule (wait before counting) is listed under `logic` |
