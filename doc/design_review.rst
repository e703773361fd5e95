Woolatch review table
=====================

One row for each finding of the Design review of the Woolatch plan: the plan's review (R1-R12), the second review's
cases (C1-C3), the Review of the first loop (L1-L8), the Review of the revised plan (P1-P4), the Review of the
calibrated loop (K1-K15), the Review of the repairs (Q1-Q5) and the Review of the schematic loop before layout
(D1-D9). Each row gives the failing case, its severity, the fix
(or the reason for none), the test or run that answers it, and what that gave. A row marked open has no fix yet; it
names the issue that takes it up.

Where a figure comes from:

- "CI" is ``signoff run signoff/woolatch.toml`` as ``.ci/run`` runs it on a clean clone (``build/signoff/woolatch/``,
  each bench's log in ``spec/BENCH/CORNER/command.log``); the README's results table names that run. The rows'
  figures of "CI of ed2c1a0" were printed again, the same to the digits quoted, by CI of 08cbf59 (the README's run
  before issue 15's; between the two only the simulation cache's key, the ring deck's run length and the faults changed).
- "bench run" is ``signoff sim signoff/woolatch.toml BENCH --corner C --samples 0`` run while designing, on the
  block's branch or on main after its merge (``build/.../spec/BENCH/C/command.log``); the issue's closing note lists
  which.
- "hand run" is a deck run by hand in ``build/``; it is named where used and its figure is not a bench's.

Severity: **high** stops the loop or fails a locked row; **medium** takes a margin below the plan's or leaves a
check that cannot fail; **low** is a figure or a piece of evidence short of the plan, with the rows met.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 22 20 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result
   * - R1
     - the detector's reset from an AND of up and dn holds both flip-flops cleared: no pulses, no loop
     - high
     - reset active low from a NAND path; since L1/P2 the detector is of true-single-phase flip-flops with a
       three-gate reset (cells/pfd.sch)
     - pump bench at every corner: ``up_pulse_ps_at_plus1ns``, ``dn_pulse_ps_at_minus1ns``, ``up_pulse_ps_at_0``,
       ``dn_pulse_ps_at_0``
     - both pulse at zero offset and at +-1 ns at tt, ss and ff (bench run at tt: up 103 ps and dn 164 ps at zero
       offset, up 1093 ps at +1 ns, dn 1157 ps at -1 ns)
   * - R2
     - ``near`` compared pulse widths and could never assert
     - high
     - edges compared: each input clock sampled at the other's edge delayed by Tw (since P2 the samplers take the
       buffered ref and fbd clocks: a 165 ps pulse ends before Tw plus the sampler's setup)
     - pump bench at every corner: ``near_at_0``, ``near_at_plus2tw``, ``near_at_minus2tw``, ``tw_ps``
     - near 1 at zero offset and 0 at +-2 Tw at tt, ss and ff; Tw 67 / 91 / 49 ps (bench runs); the plan's
       at least 45 ps holds. No row of the locked file reads these figures
   * - R3
     - the line's gain moves x0.3 to x10 over the window
     - high
     - rppd-degenerated V-to-I; since L4 two branches with an offset knee, I0 = 25 uA from bias
     - vcdl bench at every corner, rows vcdl_kd_flat (<= 20 %) and vcdl_kd_sign (>= 0.1 ns/V) of the project's own
       configuration, run by CI
     - worst flatness over all 16 codes 12.9 / 13.5 / 14.5 % at tt / ss / ff; least Kd 0.77 / 0.77 / 0.76 ns/V
       (bench runs on the branch vcdl)
   * - R4
     - trim measured a frequency difference on a clock the logic cannot count
     - high
     - the controller counts clk over 2^8 prescaled ring periods at vpre_lo, vpre_mid and vpre_hi for every code
       (rtl/pll_seq.sv, pll_meas.sv); the difference is proportional to Kd whatever the delay
     - logic bench (row logic_bench): its plants generated from each corner's bench runs
       (tests/cases/plants_from_runs.py), the ring timed from the model bench's measured ring periods per code and
       preset; the controller's code and lock position compared with model/rule.py on the same counts; the model
       bench's ring decks at a 50 ps step ceiling (at 250 ps the periods scattered 1-2 %, doc/failures.md, model
       bench); vcdl bench checks the prescaler on the fastest ring
     - logic bench: 22 of 22 cases pass (``failures = 0``, CI); on the generated plants it reaches the model bench's
       band and code in all nine 195 / 200 / 205 MHz cases at tt, ss and ff (helper's bench runs); the fastest ring
       through the prescaler agrees with the ring's own period within 0.5 % at every corner (vcdl bench, CI)
   * - R5
     - one Kd cannot hold 3-6 MHz and a 50 degree margin at every corner
     - high
     - Kd table measured before band search, the code chosen by arithmetic after it (Kd_eff at the expected lock
       voltage, zeta 0.75); Icp/C_lf tracking is not built (ib_cp is a bandgap voltage over rppd)
     - model bench at every corner (rows bandwidth_min, bandwidth_max, phase_margin); logic bench (the code against
       model/rule.py)
     - bandwidth 3.11-5.07 MHz and margin at least 52.8 degrees at every corner and reference after trim (CI).
       Icp/C_lf still moves with the corners (Icp 379 / 334 / 428 uA, C_lf 4.20 / 4.61 / 3.79 pF, CI): the rule's
       fixed g (0.47 V) reads ss and ff wrong, and the codes it picks give zeta 0.55-0.61 at ss and 0.78-0.86 at ff
       (listed: trim-rule-zeta). Before the ring decks' step was fixed, the rule chose code 12 at ff and 200 MHz:
       zeta 0.95, bandwidth 2.72 MHz (model bench run, doc/failures.md)
   * - R6
     - band search leaves up to a full step; the overlap collapses at ss
     - high
     - nearer of the last two bands; counts at vpre_lo and vpre_hi must bracket the target, else the search ends on
       the nearer band (rtl/pll_seq.sv, model/rule.py ``band_search``)
     - osc bench at every corner (row band_overlap); logic bench cases at a band edge, in an overlap and with gaps
       between bands
     - overlap over 0.45-0.75 V 22.5 / 28.2 / 13.3 % at tt / ss / ff (CI; row >= 10 % met, the plan's aim of 30 %
       missed at tt and ff: doc/failures.md, vco); the logic cases pass
   * - R7
     - control and bias wiring did not close (vsel, pd, one bias output per block, one C_lf)
     - high
     - spice/pll.spice wires vsel into the pump's preset mux, pd to bias alone, one bias output per block (ib_vco
       200 uA, the others 50 uA, vvar), C_lf inside cp alone, ``hold`` into both cp and pfd
     - spice/pll.spice read; the whole transistor loop in the loop and lock benches
     - read as stated; the loop locks at tt, ss and ff (CI) and the lock bench settles at tt
   * - R8
     - ten transistor cycles show the hand-over, not a settled error
     - high
     - settled figures from the settling run (L7); the ten cycles start after the tank's bias has settled, from a
       known step; the hand-over miss is the first edge after the release against its prediction from the last
       held edge (no longer zero by construction); a miss over 5 ps fails the run
     - loop bench ``handover_miss_ps``; the planted wrong hand-over (tests/faults/wrong_handover.patch: the band's
       frequency measured 50 mV above the preset the loop is held at) as an own test, ``make loop-check`` ([[fault]]
       wrong_handover). Since K13 the loop is held at the controller's preset by the pll's own hold and handed over
       in lock there, its reference at N / f_fit(held vctrl), so a wrong .ic of vctrl no longer survives the hold
       and the planted case moved to the frequency the hand-over takes
     - miss 1.24 / 2.05 / 0.01 ps at tt / ss / ff at the rule's band and code (CI of bacf6d4); the wrong hand-over
       misses by 20.6 ps and fails (``make loop-check`` on a patched copy, bench run; CI's faults check)
   * - R9
     - a missing or stuck clock leaves ``locked`` high
     - high
     - a watchdog in the fb domain (clk stopped) and one in the clk domain (fb_cnt stopped) clear locked, set lol and
       assert hold; near must arrive in every window; a count window off by more than one edge is loss of lock
     - logic bench cases: stopped clk, stopped fb_cnt, near stuck at 0, near stuck at 1, loss of lock and
       re-search; the Icarus reset test (tests/test_reset.py)
     - every case passes; after reset no output is X or Z and the safe values hold
   * - R10
     - the phase margin left out sampling and the loop's latency
     - medium
     - the model reports the sampled loop's margin with the divider's and line's latency, and the continuous one
       beside it
     - model bench at every corner: ``pm_deg`` (sampled, with latency), ``pm_cont_deg_fNNN``,
       ``pm_cont_latency_deg_fNNN``; tests/test_model.py (the sampled margin's closed form and its limit)
     - worst sampled margin over 195-205 MHz 60.8 / 52.7 / 64.3 degrees at tt / ss / ff (CI); at tt and 200 MHz,
       before the merge of the new line, 67.3 continuous, 64.8 with the latency, 60.9 sampled (model bench run on the
       branch model)
   * - R11
     - unbounded phase in the Verilog-A oscillator
     - medium
     - a bounded quadrature state at fout/N; the behavioural loop's proportional path is its own deck's
       voltage-controlled delay, not a term of the oscillator model
     - tests/test_va_loop.py: a 500 ps reference step at reltol 1e-3 and 1e-5
     - the step responses differ by 0.32 % of the step (limit 1 %), in ``make test``
   * - R12
     - the spur row needs an extracted detector as well
     - medium
     - the drawn block is ``pfd_cp_vcdl``, holding the detector
     - spur bench on the extracted block (not built: the next issue)
     - open; listed in signoff/pending
   * - C1
     - band search can find no valid band while the overlap row passes
     - high
     - the osc bench judges 0.45-0.75 V; the search ends on the nearer band when neither brackets the target
     - osc bench; logic bench cases (band edge, overlap, gaps between bands: status ``near``)
     - the cases pass; fmin, fmax and overlap are judged over 0.45-0.75 V
   * - C2
     - a margin checked at one lock voltage falls below 50 degrees at others
     - medium
     - the code comes from Kd_eff at the expected lock voltage; the model judges the worst over 195-205 MHz
     - model bench: the rule at 195, 200 and 205 MHz, each row judged on all three
     - met at every corner (CI): lock voltages 0.49-0.69 V, worst margin 52.7 degrees at ss
   * - C3
     - the trim ring can start with three edges
     - medium
     - the line holds its input low on ``ring`` and closes the ring after a timer; the controller opens the ring
       for 8 clk cycles at each code change and waits 64 cycles before counting
     - vcdl bench row vcdl_ring_one_edge; logic bench checks the waits (660 ns before every count, 80 ns open)
     - one edge at tt, ss and ff (bench runs); the logic checks pass
   * - L1
     - ``hold`` did not hold while the detector ran: vctrl fell 0.2 V from the preset
     - high
     - pfd gets a ``hold`` port that holds both flip-flops cleared, wired at the top level
     - pump bench, row hold_drift (<= 5 mV): hold = 1, 0.60 V preset, vctrl on C_lf alone, a running detector (1 ns
       late, 10 % slower) for 20 cycles
     - 0.0006 / 0.0069 / 0.0007 mV at tt / ss / ff (bench runs on the branch pfdcp; CI)
   * - L2
     - the pump ran out of headroom above 0.7 V at 1.14 V; the replica amplifier could not carry Icp
     - high
     - a replica matching loop on the up sources' gate, wider-swing cascodes, larger sources; a two-stage follower
       sourcing 500 uA
     - pump bench, rows pump_mismatch_narrow (<= 2 %) and pump_mismatch_wide (<= 5 %) at every corner's vdd, and
       at 1.14 V for tt and ff (bench runs with ``--at vdd=1.14``)
     - 0.15 / 0.45 %, 0.51 / 1.87 %, 0.13 / 0.25 % at tt / ss / ff; at 1.14 V tt 0.22 / 1.07 %, ff 0.18 / 0.78 %.
       The 30 samples at ss (asked outside CI) were not run
   * - L3
     - no wire loads; 48 MHz of range margin; frequency read before the tank settled
     - high
     - estimated wire capacitance on every net of every leaf (``lvs_ignore=open``, basis beside each); the bank
       re-centred; the osc bench reads 10-12 ns after the kick
     - osc bench at every corner (rows fout_low, fout_high); ``make crossings`` (doc/crossings.md)
     - CI (10-12 ns read): fmin 6.167 GHz at ss (73 MHz of margin), fmax 6.636 GHz at ff (76 MHz). At slow-cold
       fout_low keeps 61.5 MHz (6.1785 GHz: crossing run on the branch osc with the 18-20 ns read, which sits about
       2 MHz above the 10-12 ns read in a hand run to 45 ns at tt)
   * - L4
     - at ss the line's gain gave zeta about 0.27 on the middle code and 0.6 on the top one
     - high
     - more Kd from the V-to-I (a second branch with an offset knee); Kd_eff in the rule and the model
     - vcdl bench Kd and delay per code at every corner; model bench zeta, bandwidth and margin after trim
     - at every corner and reference some code gives zeta 0.65-0.9 (the delay-line helper's table from the bench
       runs: worst ss, 0.75 V, 363 MHz/V, 195 MHz: 0.72 on the top code); the model rows are met (CI). The rule
       picks code 13 at ss, zeta 0.55-0.61, and codes 10-11 at ff, zeta 0.78-0.86, because its g is fixed (pending:
       trim-rule-zeta)
   * - L5
     - oscillator supply pushing 5-6 times Kvco, from a varactor bias of 0.833 vdd
     - medium
     - ``vvar`` from the bias cell (a PTAT and CTAT current into rppd)
     - osc bench ``pushing_mhz_per_v``, ``vlock_shift_v`` at every corner and the crossings
     - pushing -686 / -748 / -547 MHz/V, lock-voltage shift for a 5 % step 0.163 / 0.130 / 0.194 V at tt / ss / ff
       (CI): over 0.1 V, so a regulated oscillator supply is listed in signoff/pending (vco-regulated-supply)
   * - L6
     - ideal sources and stand-in loads between blocks in the benches
     - medium
     - clocks through kit buffers after sources with finite edges and series resistance; each block loaded by the
       next; bias from its cell; the osc bench drives vctrl through the pump's C_lf
     - every deck read; the pump bench's zero-charge offset against the loop's settled error at each corner
     - the decks carry no ideal element between blocks that exist (the Verilog-A settling deck keeps resistors on the
       bias outputs of the blocks it models). CI: the pump's zero-charge offset at the lock voltage (about -0.1 /
       -7 / -0.3 ps at tt / ss / ff, read between its 0.45, 0.60 and 0.75 V figures) against the settling run's
       settled error (-2.8 / -15.1 / -4.2 ps): 2.7 / 8 / 3.9 ps apart, over 5 ps at ss. Why at ss: the settling
       run's settled error there moves with the time step where the detector and pump switch (-15.1 ps at the
       bench's 50 ps ceiling, -11.3 ps with 2 ps steps there: hand runs, doc/failures.md, loop bench), so about
       4 ps of it is numerical; the rest is not isolated. The transistor loop's own zero-charge error over the ten
       cycles (+1.3 / -4.2 / -0.7 ps, run at 4 ps steps throughout) lies within 3.3 ps of the pump's at every
       corner, and the lock bench settles at +1.4 ps at tt. Those figures are of the middle code at 0.60 V; at the
       rule's code, held at the controller's preset (CI of bacf6d4): settled -3.0 / -19.4 / -3.5 ps, the transistor
       loop's own zero-charge error -0.7 / -9.1 / -2.3 ps; the pump bench's offset was not read at 0.45 and 0.75 V
       against these (design review K8, the issue on the model's gains)
   * - L7
     - the lock evidence showed neither count nor sign; a dead pump passed
     - high
     - settled error from the settling run; ten cycles from a 20 ps step after the tank settles, with a count
       check and a sign check; bench ``lock``, the whole transistor loop from a preset at tt
     - loop bench ``count_ok``, ``sign_ok``; the planted swapped pump (tests/faults/pump_swapped.patch) as an own
       test, ``make loop-sign`` (since K15: a known band, code and preset, no fit); row lock_typical
     - count and sign hold at every corner; settled error 2.8 / 15.1 / 4.2 ps, correction 28.0 / 35.2 / 26.4 ps after
       the 20 ps step (CI); the swapped pump fails the sign check (CI's faults check); the lock bench at tt settles at
       +1.4 ps in 42 cycles of its 72-cycle run (CI). The loop check (``make loop-check``) now runs without the
       settling run: the reference is placed 20 ps from zero error and the sign is judged from the transistor loop's
       own zero-charge error, so it needs no settled figure. At the rule's code (CI of bacf6d4): count and sign hold
       at every corner, settled error 3.0 / 19.4 / 3.5 ps, correction 25.9 / 33.7 / 26.1 ps; the swapped pump fails
       ``make loop-sign``; the lock bench at tt (band 9, code 12, from the 0.60 V preset) settles at -0.66 ps in 32
       cycles
   * - L8
     - measurement tests passed wrong code
     - medium
     - known answers that tell the mutations apart
     - tests/test_meas_review.py, tests/test_pump_meas.py, tests/test_vcdl_meas.py, tests/test_cycles.py,
       tests/test_osc_freq.py in ``make test``
     - unequal and unsorted bands, 30 % and 70 % duty pulses, the zero-charge interpolation on both sides, the
       window edges, failed and garbled measures all pass; each raises on garbled or missing input
   * - P1
     - supply pushing against the band edges: the temperature crossings
     - medium
     - ``make crossings`` runs the osc bench at slow-cold 1.14 V, fast-hot 1.14 V and 1.26 V and the passives at wcs
       and bcs
     - ``make crossings`` (doc/crossings.md)
     - no row missed at any crossing; at ff the frequency rises with temperature, so fast-hot at 1.26 V does not
       bound fout_high (ff itself does). The pump and vcdl benches were not run at the crossings
   * - P2
     - the detector's reset was 2.4-3.2 times its budget
     - high
     - true-single-phase flip-flops with a three-gate reset; switch drivers skewed so each switch pair makes before
       it breaks
     - pump bench rows detector_min_pulse (<= 250 ps) and static_phase_error_corners; 30 samples at tt
     - minimum pulse 165 / 228 / 119 ps; spe 1.0 / 7.9 / 1.0 ps at tt / ss / ff; worst of 30 samples 8.75 ps (bench
       runs; CI). The up/down current skew is 16 / 40 / 9 ps against the plan's 10 ps (doc/failures.md, pfd)
   * - P3
     - a line capped at 4 ns makes the margin at ss worse
     - medium
     - no cap on the line; gain from the V-to-I
     - vcdl bench ``kd_per_ns_top``; model bench at ss
     - 0.72 ns/V per ns of line on the top code at ss (0.8 asked; about 20 % of the delay does not scale with the
       current); zeta and the margin are still met at ss (CI)
   * - P4
     - the sign check would fail a sound loop that settles a fraction of a ps away
     - medium
     - the ten cycles start from a known step of 20 ps; the net charge must rise with the error over the ten cycles
       (a line through charge against error, positive slope), and the sign is judged where the error departs by more
       than 3 ps from that line's zero, the transistor loop's own equilibrium. (Judged from the settling run's
       error, as first built, the check failed a sound loop at ff, where the two equilibria lie about 5 ps apart:
       doc/failures.md, loop bench)
     - loop bench ``step_ps``, ``cycles_charge_gain``, ``cycles_zero_charge_error_ps``, ``sign_ok`` and the cycles
       judged; the swapped-pump fault
     - count and sign hold at every corner (CI: 7-8 cycles judged); the swapped pump fails the check
   * - K1
     - model_agreement's ten-cycle part takes its equilibrium from the cycles it is judged on
     - high
     - one run, two steps (Q2): after the ten cycles of the 20 ps step the reference is delayed by 120 ps and ten
       more transistor cycles run; the plant is compared on those, from the state before the second step, every
       parameter from the bench's own block measurements at that corner (the pump's incremental gain and zero-charge
       offset at the preset the cycles run at, the node's capacitance with the varactors, the line's delay, gain and
       share at the chosen code, the divider's latency, the oscillator's fit), the difference divided by the step
       measured at the detector's pin (``step2_ps``)
     - loop bench ``step_error_pct`` (and ``step1_error_pct``, the first ten cycles with the same plant, printed)
     - CI of ed2c1a0: step_error_pct 4.95 / 5.15 / 6.92 % at tt / ss / ff on the 120 ps step (120.06-120.11 ps at the pin); the first ten cycles against the same plant 8.2 / 18.7 / 7.3 % of 20 ps; met
   * - K2
     - the model takes the pump's DC current; the loop gets about 1.2 times more charge
     - high
     - the model and the rule take the slope of the net charge against offset on the side of the pump's zero-charge
       point (benches/blocks.py pump_incremental: the pump bench's charge deck at the lock voltage), 1.11-1.26 times
       the DC current; the plant's C is the pump's C_lf with the varactors' load. The detector is not changed
     - model bench ``icp_ua_fNNN``, ``icp_dc_ua_fNNN``, ``pump_factor_fNNN``, ``g_v_fNNN``; loop bench
       ``g_model_mv_per_ps`` beside ``g_cycles_mv_per_ps`` (the ten cycles' dV per ps of error on the same node) and
       ``g_gap_pct``; the loop's per-cycle gains identified from its cycles (``cycles_a_ps_per_mv``,
       ``cycles_b_next_ns_per_v``, ``cycles_b_after_ns_per_v``) beside the model's
     - CI of ed2c1a0: the pump's incremental gain 1.21-1.25 times its DC current at 200 MHz (model bench); the model's g beside the ten cycles' 0.0914 / 0.0909, 0.0866 / 0.0870, 0.0936 / 0.0973 mV/ps at tt / ss / ff: g_gap_pct -0.6 / +0.4 / +4.0 % (within 5 %); the identified per-cycle gains beside the model's: A 0.182 / 0.195, 0.235 / 0.274, 0.134 / 0.139 ps/mV, B on the next edge 2.43 / 2.38, 1.86 / 2.01, 1.75 / 1.74 ns/V (cycles / model). The slope of the one segment at the zero, as first built, left +6.8 % at ff (doc/failures.md)
   * - K3
     - the line's V-to-I is slower than the gap before the next edge
     - high
     - the starving current split (Q1): a DC part through degenerated, RC-filtered mirrors on their own starve devices,
       and the vctrl part through a fast chain (L = 0.5 um, no decoupling) with a standing current of 0.32 I0 that
       keeps its mirrors out of weak inversion (without it kd_flat reached 22-27 %, doc/failures.md); the model carries
       the share it measures (model/loop.py, model/plant.py: s on the next edge, 1 - s on the one after)
     - vcdl bench ``share_pct_cNN`` per code and ``share_min_pct`` (codes 8-15); model bench ``share_fNNN``; loop bench
       ``line_share``
     - CI of ed2c1a0: share_min_pct over codes 8-15 97.7 / 91.8 / 97.6 % at tt / ss / ff (the first cut's line 55-77 / 40-64 / 70-85 %, bench runs); the model's share at the rule's code and lock voltage 0.96-1.01; the line's rows met (kd_flat 18.9 % at ff, the least margin); the line's power 461 / 383 / 566 uW at tt / ss / ff. Met
   * - K4
     - the line's bias noise nearly fills the jitter budget
     - high
     - the noise part of the model (model/noise.py; benches/line_noise.py: the bias's noise as an equivalent vctrl
       noise through Kd, the stages' own edge jitter). Measured there: the DC branch's 100 kohm filter resistors put
       their own 4kTR in the loop's band (shortened to about 2.6 kohm), and the stages' edge jitter alone held 0.72 /
       1.31 ps at tt / ss. The whole line at four times its current from the same 50 uA (0.46 -> 1.78 mW at tt); the
       line's rows met again with the vcdl bench's sweep step at 25 ps. Not met: the line keeps more than 0.45 ps at
       tt and ss (signoff/pending, line-jitter-share; six attempts in doc/failures.md)
     - model bench ``jit_line_bias_ps_fNNN``, ``jit_line_stages_ps_fNNN``, ``jit_line_ps_fNNN``
     - CI (README's run; bench runs before it: 0.66 / 1.23 / 0.50 ps at tt / ss / ff at 200 MHz, against 1.33 / 2.05 /
       0.83 on the first cut's line, hand runs). Not met at tt and ss
   * - K5
     - the oscillator's current follows its supply
     - medium
     - ``vdd_vco``, the oscillator's own supply pin in spice/pll.spice and the loop and lock decks, apart from every
       switching block; the noise part holds a flat noise on it at the density that takes 0.35 ps of the budget and
       prints that density and the ripple at the reference rate that alone makes a -40 dBc spur (README). The noise
       part also found the bias's noise on ib_vco and vvar at 1.3-1.8 ps; the tail mirror's gate and vvar now have
       RC filters near 100 kHz (doc/failures.md). A regulator comes after the specification
     - model bench ``pushing_vco_mhz_per_v`` (vdd_vco alone, from moved runs), ``vdd_vco_noise_nv_rthz_fNNN``,
       ``vdd_vco_ripple_mv_fNNN``, ``jit_vdd_vco_ps_fNNN``; osc bench ``pushing_mhz_per_v`` (the whole supply)
     - CI (README's run). The oscillator's share with the filters 0.65 / 0.33 / 1.07 ps at tt / ss / ff (hand runs),
       over the 0.5 aimed at: the bias cell's own flicker on ib_vco (open, signoff/pending jitter_stretch)
   * - K6
     - the rule misses zeta at ss (a fixed g)
     - high
     - ib_cp from a switched-capacitor reference clocked by ref (Q3; bias cell, benches/bias_sc.py for the state
       benches start it from); the controller counts the chosen band at vpre_mid too and takes the lock voltage and
       Kvco there (rtl/pll_seq.sv, rtl/pll_code.sv, model/rule.py); G_Q8 115 (0.449 V, the model bench's mean g on
       the incremental gain and the node's C) and ZETA2_Q8 154 (zeta 0.776, the middle of 0.65-0.9: the rule's zeta
       reads up to 11 % above the model's at ss)
     - bench bias_sc ``g_v_fNNN``; model bench ``zeta_fNNN`` at every corner and reference; logic bench (the mid count,
       case curved_tt); tests/test_code_rtl.py (pll_code against the rule on 3000 inputs)
     - CI of ed2c1a0: zeta 0.76 / 0.82 / 0.84 at tt, 0.69 / 0.69 / 0.77 at ss, 0.74 / 0.82 / 0.81 at ff (195 / 200 / 205 MHz): within 0.65-0.9 at every corner and reference; g 0.41-0.47 V (g_v_fNNN). bias_sc bench runs (not run by CI: no row reads it): g on the DC current and the pump's C_lf 0.391-0.412 V over ss, tt, ff and 195-205 MHz, against 0.354-0.580 V on the bandgap's ib_cp
   * - K7
     - the transistor loop never ran at the trimmed code: the loop and lock benches ran code 8 where the rule picks
       12 / 13 / 10-11
     - high
     - the loop bench is the model bench's measurement (benches/blocks.py: every code's ring at the presets, the band
       search, the rule, the chosen code's line, the pump, the vctrl load, the divider's latency) going on to the
       transistor decks at the rule's band and code; the lock bench takes the same trim step at tt
     - loop bench ``band``, ``trim_code`` against the model bench's ``band_f200``, ``code_f200`` at every corner;
       lock bench ``band``, ``trim_code``; every loop row at that code
     - CI of bacf6d4: the loop bench's band and code equal the model bench's at every corner (9 / 12 at tt, 11 / 13
       at ss, 5 / 11 at ff; the lock bench 9 / 12 at tt); every loop row met there: settled 3.0 / 19.4 / 3.5 ps,
       correction 25.9 / 33.7 / 26.1 ps, step_error_pct 10.5 / 18.8 / 8.3 %, power 16.2 mW, lock_typical 0.66 ps
   * - K8
     - the settling run and the transistor loop settle a few ps apart
     - medium
     - cause found: the settling run's 50 ps step ceiling against pump pulses of 100-250 ps (at ss -19.4 ps; a 10 ps
       ceiling -9.7 ps; hand runs). Fix: breakpoints every 10 ps about the reference edges of the last 60 cycles; the
       Verilog-A oscillator's deck presents the varactors' measured load on vctrl and draws no current from it
     - loop bench ``va_error_ps``, ``cycles_zero_charge_error_ps``, ``pump_zero_ps`` and ``equilibria_spread_ps``
     - CI of ed2c1a0: settling run / ten cycles' zero-charge error / pump's zero-charge offset +2.1 / +2.6 / +3.7 ps at tt, -2.2 / -5.3 / -4.9 ps at ss, -0.7 / -0.8 / -0.4 ps at ff: spread 1.6 / 3.1 / 0.4 ps; at ss 0.1 ps over the 3 ps asked (the cause of the rest not found; doc/failures.md). CI of a65dc95, with the noise issue's line and filtered
       oscillator: +9.1 / +9.5 / +3.7 ps at tt, +7.4 / +3.3 / -4.9 ps at ss, +5.2 / +5.1 / +1.6 ps at ff: spread 5.8 /
       12.3 / 3.5 ps, over the 3 ps at tt and ss; both loop runs moved, the pump bench did not; cause not yet traced
       (pending: equilibria-spread)
   * - K9
     - a restart during calibration keeps a stale count
     - high
     - abort = RESTART or RUN = 0 cancels pll_meas and pll_code in the cycle the sequencer leaves its state; the trim
       table is written only when neither is set (rtl/pll_ctrl.sv, pll_meas.sv, pll_code.sv, pll_seq.sv)
     - logic bench cases restart_trim_tt (14 restart times), restart_band_tt (8), restart_code_tt (3), run0_trim_tt
       (4), run0_band_tt (3), restart_from_error_tt: KD_TABLE, band and code against a clean run's; planted bug
       tests/faults/restart_no_cancel.patch
     - bench run on branch i16 (``make logic``): before the repair failures = 7 (KD_TABLE code 0 lo 1428-2712
       against 1461 after 11 of 14 restarts in TRIM, 6 of 8 in BAND, every RUN = 0); after, failures = 0. The
       review's code-0 choice was not reproduced: code 12 was chosen in every run, stale or clean. The planted bug
       fails 4 cases (hand run of the bench on a patched copy, and CI of 4466a17)
   * - K10
     - the controller's arithmetic does not fit 100 MHz
     - high
     - pll_code on one 26 x 8 multiplier, sequenced over 332 clk cycles at the reset values (at most 343), operands,
       products and the 58-bit accumulation in registers, the trim table's answer registered; in pll_seq the band
       decision's pair kept in order in registers and the decision registered a cycle before it is used. The
       OpenROAD flow's slack rows are the issue on the controller's flow; until then the quick synthesis check
       stands in
     - tests/test_syn_timing.py (syn/synth.tcl: Yosys read_slang, abc at 10 ns on the slow library; syn/sta.tcl:
       OpenSTA, 10 ns, late derate 1.05, slow and typical library, no placement); ``make logic-syn`` for pll_code
       alone; tests/test_code_rtl.py (3000 vectors against model/rule.py, each within 343 cycles)
     - hand runs on branch i16: before, pll_ctrl 335,216 um^2, worst slack -7.75 ns slow / -1.42 ns typical
       (pll_code alone 202,030 um^2, -7.71 / -1.39 ns); after, pll_ctrl 211,560 um^2, +1.12 / +4.36 ns (pll_code
       69,558 um^2, +0.96 / +4.22 ns). The same code, u and error as the rule on all 3000 vectors. Lock in the logic
       bench 537-548 cycles from the end of band search (294-305 before), within the 1000 of the lock row. The
       issue's aim of about a tenth of 292,000 um^2 is not met: the flip-flops alone are 87,396 um^2, 768 of them the
       trim-count table (pending: ctrl-area). Issue 21 (D9): the trim by successive approximation takes the table out:
       pll_ctrl 155,651 um^2, +0.94 / +4.19 ns (pll_code 83,813 um^2, +0.90 / +4.19 ns; 1235 flip-flops; ``make
       logic-syn``, hand run); still over the tenth (pending: ctrl-area)
   * - K11
     - the logic bench misses what users see (RESTART, W1C, the near limit)
     - medium
     - cases for each: the restart and RUN = 0 cases of K9, w1c_tt (LOL, WD_CLK, WD_FB each set, each cleared alone by
       writing 1, clear 5000 cycles after), near_limit_in_tt / near_limit_out_tt (3 x distance = 12 against a span of
       14, and 15), relock_no_auto_tt (LOCK_TIME from the new acquisition), the registers case (ULOCK from reset,
       TIME_CFG fields of 0); the repairs these found: LOCK_TIME's count restarts with an acquisition without AUTO,
       ULOCK resets to 0, BIAS_WAIT and ACQ_TIMEOUT of 0 are stored as 1
     - logic bench; planted bugs tests/faults/restart_dead.patch and wd_fb_no_clear.patch
     - bench run on branch i16: failures = 0 (7 on the RTL before the repairs, 2 of them the registers and
       relock_no_auto_tt cases). Under restart_dead 5 cases fail, under wd_fb_no_clear the w1c case (hand runs of the
       bench on patched copies; the same counts in CI of 4466a17). The near limit has no planted bug: its two cases sit one count either
       side of the rule's limit and compare the controller with the rule
   * - K12
     - WD_FB is set by a normal start
     - medium
     - the fb_cnt watchdog armed only while pll_meas counts, or in ACQUIRE and LOCKED once the loop runs
       (rtl/pll_seq.sv)
     - logic bench case clean_start_tt (CTRL = 0x0002 for 200 cycles, then 0x0003; STATUS in TRIM and after lock);
       planted bug tests/faults/wd_fb_always_armed.patch
     - bench run on branch i16: STATUS 0x2002 in TRIM and WD_FB after lock before the repair; clean after. The
       planted bug fails clean_start_tt and the two RUN = 0 cases (hand run on a patched copy; 3 cases in CI of
       4466a17)
   * - K13
     - an ideal switch stood in the detector: the loop and lock decks switched the pfd's reset line to ground
     - medium
     - no deck switches a block's node: every deck drives the pll's (or the pfd's) ``hold`` pin alone. The ten cycles
       are held at the preset the controller releases from, with the product's own hold, and handed over in lock
       there (the reference at N / f_fit(held vctrl)); doc/failures.md
     - the decks read (benches/loop.py: the settling run, the ten cycles, the lock run); the loop bench's hand-over
       miss and the wrong hand-over fault
     - no switch on a block's node in the loop's decks (benches/*.py read); the one switch element left in any deck
       holds the bias cell's switched-capacitor state through the operating point of the op, .dc and .ac decks and
       opens at 1 ps (benches/bias_sc.py hold_lines: a switched capacitor has no DC state); the transient decks of
       the loop take that state as .ic terms. Hand-over miss 1.57 / 4.56 / 0.24 ps at tt / ss / ff (CI of ed2c1a0; at ss within 0.44 ps of its 5 ps limit: the held feedback period drifts 2.6 ps a period with the split line, doc/failures.md); the ten cycles' reference 199.89 / 199.13 / 200.19 MHz
   * - K14
     - no circuit fault moved a model row
     - high
     - a planted C_lf at twice its value (tests/faults/clf_double.patch) aimed at phase_margin; with the split delay
       line it no longer failed that row (then a listed miss), so C_lf at three times
       (tests/faults/clf_triple.patch) is added on the same row; C_lf at a quarter stays on pump_clf
     - signoff's faults: ``clf_double`` and ``clf_triple`` (spec:phase_margin)
     - CI of 08cbf59: clf_triple caught (43.6 / 43.6 / 47.1 degrees at ss at 195 / 200 / 205 MHz against at least
       50; 47.3 at tt, 46.8 at ff); clf_double not caught, a listed miss (50.2 degrees at ss, 42-45 with the first
       cut's line). CI of a65dc95, with the noise issue's line and filtered oscillator: both caught, clf_double 52.6 / 47.7 / 51.5 degrees at
       ss (53.0-55.1 at tt, 56.5-57.1 at ff), clf_triple 46.1 / 46.1 / 44.7 at ss; the listed miss is removed. Issue 21
       (D9): one fault on the model row, clf_triple, the larger miss; clf_double and its patch removed
   * - K15
     - CI had no room for what is still to come (211 CPU-minutes before the noise model, the drawn block, the spur,
       the flow and bring-up)
     - high
     - the blocks measured once a corner: a deck simulated once in a checkout is kept (benches/spicerun.py,
       a folder under build/, keyed on everything the simulation reads, a subcircuit by its content wherever it is written),
       so the model, loop and lock benches share the trim step, the vcdl bench's rings and sweeps, and the band search
       takes the osc bench's decks; the copies signoff plants a fault in read the clean run's cache; the Verilog-A
       loop's circular 200 ps step dropped; each fault on the shortest bench; no row, corner, sample or cycle cut
     - ``.ci/run`` prints each bench's CPU time (its ``cpu_bench_min`` lines) and the faults' remainder
     - not met: 253.3 CPU-minutes in CI of 08cbf59 (spec 183.0, faults and checks 69.3, pytest 0.6) against 200
       (290.3 in CI of ed2c1a0, before the shared fault cache and the key by content, without clf_triple). What
       remains is simulation the rows, corners, samples, cycles and faults ask for. CI of a65dc95, with the noise
       part: 321.5 (spec 223.8, faults and checks 96.7, pytest 0.7). Breakdown in signoff/pending (ci-cpu-budget).
       Issue 21 (design review D8, D9): the cache was against the project's rules and is removed; without it the
       sign-off did not finish; the cuts that replace it are D9's, and the figures D9's row
   * - Q1
     - K4's larger devices would slow the V-to-I that K3 must speed up
     - high
     - the split of K3: the DC part's mirrors degenerated and RC-filtered (its noise is the noise issue's), the vctrl
       part fast on current, not area; about half the current at 0.60 V is in the DC part (not three quarters: the
       standing current that keeps the fast chain flat is drawn from it)
     - vcdl bench share per code; the noise model's line share
     - CI of ed2c1a0: the share of K3 met with the split. Issue 15: the line at four times its current keeps the
       share (share_min 94.1 / 94.5 / 90.6 % at tt / ss / ff, bench runs) while its noise falls from 1.33 / 2.05 / 0.83
       to 0.66 / 1.23 / 0.50 ps; the 0.45 ps of K4 is not reached (signoff/pending, line-jitter-share)
   * - Q2
     - a 100 ps step breaks lock_correction
     - medium
     - two steps in one run: count, sign and correction_ps on the 20 ps step's ten cycles; the comparison on the 120 ps
       step's ten
     - loop bench ``correction_ps``, ``step_ps``, ``step2_ps``, ``step_error_pct``
     - CI of ed2c1a0: correction_ps 24.5 / 17.6 / 25.9 ps on the 20 ps step (lock_correction met); the comparison on the 120 ps step (K1)
   * - Q3
     - the controller cannot measure g as planned
     - high
     - no measurement: the switched-capacitor reference of K6 (its capacitor a cap_cmim like C_lf's units, its voltage
       a ratio of like resistors times the bandgap's current), and the rule's G_Q8 the incremental g
     - bench bias_sc (g per corner and reference); model bench ``zeta_fNNN``
     - CI of ed2c1a0: the zeta of K6 in 0.65-0.9 at every corner and reference
   * - Q4
     - a saturated oscillator tail is out of reach at 1.14 V
     - medium
     - no tail requirement; ``vdd_vco`` its own pin (K5), with the noise density and ripple it tolerates stated in the
       README from the model bench; a regulator after the specification
     - osc bench pushing; model bench ``pushing_vco_mhz_per_v``, ``vdd_vco_noise_nv_rthz_fNNN``,
       ``vdd_vco_ripple_mv_fNNN``
     - CI (README's run)
   * - Q5
     - merging decks cannot bring CI down: the whole loop's operating point, not the kit's loading, costs the time
     - medium
     - the structural cuts of K15 (one simulation of each deck a checkout); no deck merged for time
     - ``.ci/run`` prints each bench's CPU time
     - not met, see K15
   * - D1
     - the bandwidth at ff rests on the code grid's rounding (3.035 MHz against 3.0; one code step moves zeta about
       6 %, nothing trims omega_n)
     - high
     - C_sw made two units of C_lf's MIM (0.135 pF against the 0.122 pF plate): DC Icp +10.6 % at ff, g 0.424 V at
       tt (bias_sc, hand run) after the pump's extracted wiring added 154 fF on vctrl; the rule's G_Q8 115 -> 134
       (0.449 -> 0.523 V), the model bench's new mean of g_v (0.495-0.569 V over the corners and references, with
       the larger C_sw and the repaired detector's charge gain, pump_factor 1.22-1.31): with 115 the rule read zeta
       low and chose codes one step high at ff; rows bandwidth_codes_low (at least 3.15 MHz) and
       bandwidth_codes_high (at most 5.7) over the rule's code and its neighbours, and phase_margin_design (at least
       55 degrees). Issue 23, on the drawn block's extraction: its charge gain is 1.5-1.85 times the pump's DC current
       (1.24-1.31 on the schematic), g_v 0.591-0.784 V, so G_Q8 134 -> 170 (0.664 V, the extraction's mean); the
       trim's code step is not made finer
     - model bench on the extraction: bw_mhz_fNNN_cMM and pm_deg_fNNN_cMM of the neighbours, bw_codes_min_mhz,
       bw_codes_max_mhz
     - not met: CI of 4efe4df (the extraction, G_Q8 = 170) read the rule's codes at 3.28-5.76 MHz (bandwidth_min and
       bandwidth_max met) with PM 58.6-67.7 degrees (phase_margin_design met), the neighbours 3.44-4.77 MHz at tt,
       4.27-6.32 at ss and 2.73-4.39 at ff: bandwidth_codes_low missed at ff and bandwidth_codes_high at ss
       (signoff/pending): one code step moves the bandwidth 15-30 % on the extraction. With G_Q8 = 134 the model bench
       on the extraction missed bandwidth_min itself at ff (2.72 MHz; bench runs of issue 23, doc/failures.md). Before:
       CI of 8656429 on the schematic, the neighbours 2.67-3.95 MHz at ff
   * - D2
     - the detector's two inputs are driven and loaded differently (the cause of equilibria-spread at tt)
     - medium
     - ref and fbd each through an sg13g2_buf_2 inside pfd, every detector load on the buffered nodes (symmetric);
       the bias cell's clock, the logic's divider and the prescaler take ref and fbd beside the block; the pump
       bench's block decks drive ref through the loop's driver and the feedback through the line at the rule's
       code, vctrl on C_lf with no source; the model and loop benches take the plant's equilibrium from the same
       block deck. Each block deck is one ngspice run (issue 22's CI cut): the feedback's edges held from equal
       sources, the line's delay read, then the reference's charge cycles placed by it and the run resumed, with
       the block's preset pins on sources, the selected one at vctrl
     - row detector_driver_shift (pump bench, 50 against 200 ohm into the reference's driver, at most 1 ps); K8's
       equilibria in the loop bench
     - CI of 8656429: driver shift 0.13 / 0.01 / 0.12 ps at tt / ss / ff (detector_driver_shift met); the
       equilibria's spread 4.62 / 7.34 / 3.67 ps (5.17 / 7.01 / 3.33 in CI of 01bfb54, before the block decks became
       one run; signoff/pending, equilibria-spread)
   * - D3
     - the detector's reset loop has no room for its wiring (minimum pulse 234 ps at ss against 250)
     - medium
     - the reset node's series pull-up MRP1/MRP2 6 -> 8 um (two fingers each), estimates of about 3 fF on the seven
       reset-loop nodes, then every estimate of pfd from the detector's extraction; the up side's output MOUP 3 -> 6
       um (two fingers); then, when CI of 1ed5d97 found the up side's dummy switch half on at ss and ff on the
       extraction (doc/failures.md), the pass gates that stand for q's inverter 1/2 -> 3/4 um, MU7 2 -> 6 um and
       MODN 1.5 -> 3 um, so that every switch gate swings to its rail and the dn pulse shortens
     - pump bench at ss
     - CI of 8656429: the longest pulse at ss 234.9 ps on the schematic, 196.4 ps on the drawn block's extraction
       (the 250 ps row met; the 215 ps target met on the extraction, not on the schematic, whose estimates lump each
       net's coupling to ground); the charge per ps of offset is one slope again (pump_factor 1.24-1.30,
       doc/failures.md). Issue 23: the loop's pump bench runs the extraction, and in CI of 4efe4df its longest pulse at zero offset read 142.8 / 196.4 / 100.1 ps at tt / ss / ff: the 215 ps target
       met at ss on the bench the loop's rows read
   * - D4
     - the four-times line keeps the first cut's wire estimates
     - medium
     - every estimate of vcdl from the drawn line's extraction (stage outputs 5.3-6.2 fF, vctrl 66 fF, the bias lines
       65-598 fF)
     - vcdl bench share_min at ff
     - met: share_min 93.17 % at ff (90.61 before; 93.4 % in CI of 01bfb54 and of 8656429, 86.5 % at ss there, code 15), every
       vcdl row met; Kd at code 12, 0.60 V 2.458 -> 2.633 ns/V
       (hand runs of issue 22)
   * - D5
     - g's capacitor ratio is split across two cells
     - medium
     - C_sw drawn in pfd_cp_vcdl as two of the 62 identical 6.66 um MIM units of one array, at its centre, with C_lf's
       60; the bias cell's port csw reaches it
     - row drawn_g_match (signoff/pfd_cp_vcdl.toml: C_sw / C_vctrl on the extraction within 3 % of the schematic's)
     - CI of 8656429: +1.36 / +1.02 / +1.60 % at tt / ss / ff (drawn_g_match met, ``SIGNOFF PASS``); both capacitance
       decks, the extraction's and the schematic's, start from the same operating-point retries (optran first): with
       a plain start on the schematic and optran on the extraction tt read +2.56 %, two operating states (drawn
       block's bench runs, doc/failures.md). In CI of 01bfb54 the deck at tt failed its operating point. The
       schematic the row compares against already carries cp's wire estimates taken from the pump part's own
       extraction (CW48, CW49 on csw; 159 fF on vctrl), so the row shows what the top's wiring and the part's
       remaining parasitics add, not the whole of the layout's effect
   * - D6
     - every loop deck has ideal supplies
     - medium
     - the spur bench (benches/spur.py) runs the extracted block in lock at the rule's band, code and lock voltage with
       vdd through spice/supply.spice (board decoupling's ESL and ESR, a QFN lead and bond wires for vdd and the vss
       return, 600 pF of on-chip MOS decoupling, half behind 2.5 ohm), shared as drawn by the detector, pump and line
       and by the bias cell, its clock buffer, the logic's clock divider and the ring prescaler; the oscillator's
       varactors on vctrl; the README states the network. ref_spur_dbc adds, on power, the narrowband FM of vctrl's
       fref ripple through Kvco and the line's modulation of the feedback edge taken as output timing at a gain of one
       (a bound); meas/spur.py's known-answer tests (tests/test_spur_meas.py: a sine on vctrl, a modulated edge train)
     - spur bench, rows ref_spur and ref_spur_stretch
     - met: CI of 4efe4df read ref_spur_dbc -43.1 / -41.8 / -44.2 dBc at tt / ss / ff (ref_spur met), set by the line's
       bound; the FM part -80.0 / -76.6 / -82.2 dBc; vctrl's fref ripple 161 / 175 / 168 uV, vdd's on the die 0.52 /
       0.58 / 0.47 mV; the stretch row (-45 dBc) missed (signoff/pending, ref_spur_stretch)
   * - D7
     - the divider chain is never checked where the band search takes it
     - medium
     - the osc bench runs every band with the whole feedback divider behind the tank (cml_div2, c2c, four tspc_div2,
       the last into the line's input gate) and counts, over each run's last 6 ns, one clock of the last stage for each
       16 tank cycles and one output crossing a clock (osc.divides, tests/test_osc_div32.py: a missed edge, an extra
       edge, a stopped chain, divide-by-30); it prints div32_bands_failing and the bands that pass
     - osc bench, row divider_divides_32 (at most 0 bands)
     - met: CI of 4efe4df, div32_bands_failing 0 at tt, ss and ff (all 16 bands at each; bench runs of issue 23: the last
       stage's clock within 0.027 tank cycles of 16, 3.6 GHz into the first TSPC at ss, band 0 at 0.85 V)
   * - D8
     - benches shared results through a simulation cache (a folder under build/), and signoff's fault copies read the clean
       run's entries; the per-bench CPU figures were whichever bench ran a deck first
     - high
     - the cache removed: benches/spicerun.py simulates every deck a bench reads in its own run folder; a memo inside
       one bench process (the same deck asked twice in one run) is all that is kept, and nothing outlives the process;
       its test, its environment variables and the Makefile's setting gone; the model, loop and lock
       benches each measure the blocks in their own run
     - a clean-clone CI (``.ci/run``) with no cache folder; a case-free grep for the cache's name finds only history in
       doc/failures.md
     - CI of 30b612b (a clean clone, an empty HOME, no cache folder): exit 0, ``SIGNOFF OPEN``, spec 27 of 35
       items, faults 10 of 10, every row met before still met at every corner; 58 minutes (3481 s) on 8 cores, 303.0
       CPU-minutes (see D9)
   * - D9
     - CI could not hold the sign-off on the machine it is guaranteed: without the cache the spec stage alone ran
       over an hour on 8 cores; each band deck cost 80-180 CPU-s, each ring deck about 40, and the model, loop and
       lock benches each measured all 16 codes' rings for a table of 768 flip-flops
     - high
     - the controller searches the band first, then trims by successive approximation on the code bits (about five
       codes counted; the table gone; rtl/pll_seq.sv, pll_code.sv; model/rule.py trim_search mirrors it, and
       tests/test_trim_search.py holds its code equal to the exhaustive rule's on the recorded plants at tt, ss and
       ff); the benches that apply the rule simulate only the visited bands (at vpre_lo and vpre_hi, the chosen one at
       vpre_mid) and the visited codes' rings; the osc bench's runs 7 ns from the kick with the operating point from a
       guess; the vcdl bench's decks one line each, stopped on their own edge counts; the loop bench's decks only as
       long as their figures need (benches/loop.py's docstring); one fault on the model row (clf_triple, the larger
       miss; clf_double removed); the vcdl bench's row vcdl_kd_eff_rises holds the search's premise (zeta rises with
       the code) at every corner
     - ``.ci/run`` prints each bench's CPU time and the ten costliest decks; logic bench (sar_bit_kept planted);
       ``make logic-syn``; ``make loop`` timed from a fresh clone
     - CI of 30b612b: 58 minutes on 8 cores (within the 60), 303.0 CPU-minutes against the aim of 200 (spec stage
       232.2: loop 66.5, vcdl 49.8, model 36.8, pump 27.6, osc 26.8, lock 24.0, logic 0.6; faults and signoff's checks
       69.5; pytest 1.0); the ten costliest decks are the whole-loop transistor runs (lock_tr 1220 CPU-s, loop_tr
       549-566, loop_va 325-399) and the oscillator's noise kicks (83-88): signoff/pending, ci-cpu-budget. Each
       bench simulated only the bands and codes its searches visited (model bench at tt: bands 4, 5, 6, 8, 9, 10,
       12, 13, 14 and the rings of codes 8, 12, 13, 14; the loop bench 4-5 bands and 4 codes a corner); the loop
       bench's band and code equal the model bench's at every corner (9 / 12, 11 / 14, 4 / 11 at tt / ss / ff), as
       before; vcdl_kd_eff_rises met at every corner (no falling step; least step 4.5 / 5.4 / 4.0 %); the logic bench
       failures = 0 on 47 cases, sar_bit_kept caught (26 cases), the five earlier logic faults caught (45, 5, 9, 9, 7
       cases); clf_triple caught (phase margin 46.3-48.5 degrees at tt, 44.8-46.1 at ss, 49.8-50.3 at ff, against
       at least 50); quick synthesis of pll_ctrl
       155,651 um^2 (211,560 with the table; pending: ctrl-area). ``make loop`` from a fresh clone of 30b612b with an empty HOME on an idle 8-core machine: 15 min 16 s (19.6
       CPU-minutes; 34 min 7 s before), 16 s over the 15 minutes asked (signoff/pending, make-loop-time; 17 min 0 s from a fresh clone of 8656429,
       issue 22). Issue 22 added the drawn block's configuration
       (its pump bench on the extraction at three corners) and the block decks of D2 in the pump bench's 30 samples:
       CI of 01bfb54 took 81 minutes and 470.3 CPU-minutes. Its cuts: each block deck one ngspice run (the line's delay
       read in a held part, the charge cycles placed by it), optran first for the operating point, no dc deck in the
       mismatch samples, the model bench's references' pump decks side by side and its noise decks beside the blocks
       step (six ngspice places), the capacitance decks on the block decks' starts. CI of 8656429: 55 minutes (3292 s)
       on 8 cores, both configurations, 371.4 CPU-minutes (spec stages 284.2: loop 65.5, model 51.6, vcdl 49.0, pump
       48.3 with its 30 samples at 1.2-1.4 each, osc 27.2, lock 22.1, the drawn block's pump bench 20.1, logic 0.4;
       faults and signoff's checks 85.8, clf_triple 47.8; pytest 1.0); over the aim of 200 (signoff/pending,
       ci-cpu-budget); CI of db2efd6 (comments only since): the same figures, 58 minutes (3470 s), 392.9 CPU-minutes. Issue 23 put the
       drawn block's extraction into every bench (merged fingers, KLU for transients, the line and the block's vctrl
       capacitance cut from the extraction for the line's and the oscillator's decks) and added the spur bench: CI of
       4efe4df took 69 minutes (4146 s) and 448.2 CPU-minutes (spec stages 361.0: loop 82.3, pump 73.8, vcdl 72.3,
       model 62.9, lock 27.0, osc 20.3, spur 15.8, the drawn block's pump bench 6.3; faults and checks 86.1): not met
       (signoff/pending, ci-cpu-budget)
