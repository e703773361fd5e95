# Design failures

Each note: what failed, its cause, its fix. Written from the runs of the issue that met them.

## bias
- **Slow restart from pd.** The first bias took about 270 ns to restart at 125 °C. Cause: its second op-amp slewed
  its gate line down from vdd with a 5 µA tail. Fix: 10 µA op-amp tails and a start-up pull-down on that gate line
  too (24-38 ns at tt).
- **Slow preset settling.** A 60 kΩ ladder behind the presets gave 240 ns against the 4 pF loop capacitor. Fix:
  four parallel bars per resistor at four times the current (+45 µW); the hold switch settles to 1 mV in 252 ns.
- **Misleading loop gain.** Breaking the first op-amp's loop at one input read 9.7 dB, because that loop has two
  paths of opposite sign (the two emitters). Fix: that op-amp is judged by its step response; an AC break is used
  only on the second op-amp.
- **Icp/C_lf does not track (open).** ib_cp is a bandgap voltage over rppd, so at ss both R and C_lf move +10 % and
  at ff both -10 %: Icp/C_lf moves -19 % / +25 % against the ±5 % of design review R5. Fix not made yet: a
  switched-capacitor reference (a clock port on bias) or a pump-current trim from the logic.

## cml_buf
- **DC coupling at the tank's 0.6 V common mode could not work.** At L = 0.13 µm the NMOS needs Vgs ≈ 0.72 V for
  0.75 mA in 8 µm (the kit's halo doping raises Vt at minimum length), leaving no room for a tail. Fix: AC coupling
  with a resistor-biased gate common mode of 0.83·vdd inside the cell.
- **Mirror ratio short.** Tails of 1u/0.3u units gave ×25 and ×61 instead of ×30 and ×70: the tail drains sit near
  0.23 V while the diode sits at 0.65 V (channel-length modulation). Fix: 4u/0.5u units and ratios ×32 and ×76 set
  from the measured currents.
- **Thin margin at ss.** The first sizing gave 0.413 V differential with a weak 0.5 V input. Cause: the main stage's
  largest swing (tail current times load) was only 0.55 V. Fix: loads 360 → 425 Ω (pre-stage), 165 → 190 Ω (main),
  coupling capacitors 97 → 153 fF: 0.600 V at 0.8 V in, 0.481 V at 0.5 V in, same power.

## cml_div2, c2c, tspc_div2
- **Clock gates coupled directly to the tank.** With the tank's 0.6 V common mode the latch tail node fell to 13 mV,
  each latch drew about 0.15 mA and nothing divided. Cause: the kit NMOS threshold (about 0.5 V) leaves no room for a
  tail, clock pair and data pair stacked under 0.6 V. Fix: cap_cmim coupling with rppd bias to a 0.75·vdd tap.
- **The CML divider sat at its balanced point** (op = on) under clocking. Cause: the simulator keeps a symmetric
  circuit balanced, and with 400 Ω loads the latch gain (about 1) could not leave that point. Fix: 715 Ω loads
  (gain about 2.5), wider track and hold pairs, and one master load 1.5 % short on purpose so the ring starts.
- **The first c2c failed at ss at 7 GHz** (0.19-0.99 V swing, alternating periods). Cause: at 1.14 V the two
  inverter thresholds add up to nearly the supply: gain about 1 at 3.5 GHz. Fix: a resistor-loaded NMOS pair in
  front of the coupled inverter, and larger inverters.
- **tspc_div2 with 2 ns edges at ff divided by the wrong ratio.** It needs clock edges of 1 ns or less at ss and ff
  (1.5 ns at tt): a limit on how it is driven, kept in mind for the ring prescaler.

## cp
- **Cascode bias diodes too small.** A 1 µm × 1 µm PMOS diode pulled the cascode bias to 0.06 V, the PMOS cascode
  sat in triode and Iup fell with vctrl. Cause: the diode was sized without its Vgs at 50 µA checked. Fix: bias
  diodes 4u/0.4u and 2u/0.8u, PMOS mirrors at L = 0.5 µm.
- **Smaller switches to cut feedthrough.** At 8u/4u the switch drop cost 7.8 % of Iup at 0.85 V and the net charge
  reached -12 ps at 0.75 V. Fix: back to 16u/8u switches.
- **Hold through the follower.** Driving C_lf from the replica follower held vctrl 17-25 mV low at 0.75 V. Cause:
  the follower's gain of 10-30 against the pump's idle imbalance. Fix: the direct transmission-gate hold of the plan.
- **Hold too slow through small gates.** 1u/2u mux gates in series with the hold gate gave a 20 ns time constant.
  Fix: mux gates 8u/16u and hold gate 16u/32u (about 0.85 kΩ in all).

## vco
- **Tail in triode, pair starved.** The cross-coupled pair first ran at 1.4 mA with its tail at 40 mV. Cause: the
  kit's low-voltage devices need 0.55-0.6 V of gate drive for mA currents, and two stacked pairs share 1.2 V. Fix:
  pairs widened to 96u (NMOS) and 160u (PMOS); about 3.4 mA in oscillation.
- **Flat, shifted Kvco.** With the varactor gate straight on the tank (common mode about 0.65 V) its transition sat
  below the window: flat above 0.75 V, worse at ss. Fix: the varactor gate AC-coupled and biased at 0.99 V; Kvco is
  nearly linear over 0.45-0.75 V.
- **Start-up 1.7× at ss with the first sizes (still short).** Cause: the pair's current at the DC point, and
  substrate loss in the first coil model (1 kΩ). Fix: wider pairs and a patterned-ground-shield coil model: 2.56×
  at ss, still under the 3× of the plan (every band starts in the ss transients).
- **wrdata read two vectors as one.** `wrdata f v(outp)-v(outn) -i(vddv)` parsed as one expression. Fix: each
  vector named with `let` first.
- **A parallel deck started without the kit's models** ("Unknown model type psp103va") at ff. Cause: the benches'
  shared runner copied `.spiceinit` before every deck, and a deck started side by side read it half-written. Fix:
  the runner copies it once, under another name, and renames it into place.

## vcdl
- **Kd fell 30 % from 0.45 to 0.75 V.** Cause: the delay goes as 1/I, so Kd goes as I'/I², and a heavily
  degenerated V-to-I is nearly linear in vctrl. Fix: a lightly degenerated V-to-I (1u/1u NMOS, 4 kΩ rppd) plus
  I0 = 50 µA: its slope rises about 1.8× over the window and cancels the 1/I² droop (9.6 % flat at tt).
- **A slow line shrank the 2.5 ns pulse** (1 ns out at code 15) when only one earlier edge preceded it. Cause: the
  stage nodes had not settled before the next edge. Fix: the bench measures after a full earlier 200 MHz cycle, as
  in operation: 2.35-2.42 ns out.
- **The ring's closing timer was about 110 ns** (0.5u/8u PMOS). Fix: 0.5u/1u, 15-19 ns.
- **The DC operating point failed** (NaN on vdd) with 48 copies of the line, or with the ring deck. Fix: those decks
  start from zero with the supply ramped over 1 ns and stimuli from 10 ns, after the line has emptied.

## pfd
- **The reset delay cannot reach 150 ps.** The kit flip-flop sg13g2_dfrbp_1 takes about 215 ps from RESET_B to
  Q_N (it resets through the master latch while CLK is high), plus about 45 ps to Q and the NAND. Fix: no extra
  delay stages and a ×2 NAND; both pulses last 355 ps at tt (still longer than the plan's 150 ps, listed).
- **Window too narrow (about 35 ps) with the delay gate alone.** Cause: the sampling flip-flop's setup is about
  100 ps. Fix: a 1u×1u NMOS gate load on the delay output: Tw 71 ps at tt, 51 ps at ff.
- **up/dn skew of 14 ps and a wide mismatch spread in the first cut.** Cause: unequal pump switch loads, and a
  minimum-width device in the timing path. Fix: dummy 4u gates on dn and dnb; the always-on pass gate made weak by
  length (0.3u×0.4u) rather than by minimum width: skew 2 ps at tt.
- **A first `signoff sim --corner tt` started all 30 mismatch samples side by side** on shared cores (the row has
  `samples = 30`). Fix: `--samples 0` while designing.

## loop bench
- **The Verilog-A loop locked 27 mV away from the transistor curve.** Cause: the trapezoidal rule's phase lag at
  100 ps steps made the oscillator state, turning at fout/N, run 0.13 % slow. Fix: the state turns at fout/(4N)
  and the output takes sin(4φ), with steps of at most 50 ps: it now settles within 1 mV of the curve's value.
- **The transistor oscillator ran 15 MHz slower in the whole loop than in the fit runs at the same vctrl.** Cause:
  the two started from different tank states (a ±0.55 V split about 0.6 V against the fit's 0.3 V kick), and the
  tank's slow bias nodes drift by several MHz over tens of ns. Fix: the loop's runs start from the fit's kick, and
  the fit averages the frequency over the span of time the ten transistor cycles take.
- **The whole-loop operating point left the detector pumping up** (vctrl rose 20 mV in 2 ns with no reference).
  Cause: the flip-flops' states at the operating point are arbitrary. Fix: the detector's reset line is held low by
  .ic while the operating point is found, so it starts cleared.
- **The loop bench took about 11 minutes for 1.2 µs of the Verilog-A loop.** Cause: a 20 ps step ceiling on a deck
  of about 300 PSP devices (3 ms a Newton iteration, most of it in device evaluation). Fix: a 50 ps ceiling with the
  slower oscillator state above, a 10 ns hold, and the held pre-runs side by side with it. The
  whole bench still takes about 11 minutes a corner (160 Verilog-A cycles), of which the ten all-transistor cycles
  (4 ps steps) take 4.5.
- **The loop's lock rows passed at ss from a loop that had not settled.** Cause: when the Verilog-A loop did not
  settle, the bench printed its largest error over the last 20 cycles (39.9 ps at ss), which met the 40 ps row
  although no hand-over was made. Fix: in that case it prints the largest error and correction after the hold's
  release, as upper bounds, with va_settled = 0; the rows then fail at ss and stand in the pending list.
- **At ss the loop did not settle within 100 cycles on the middle trim code.** Cause: Kd falls to about 1.05 ns/V
  while Kvco rises to 332 MHz/V, so ζ is about 0.27, and the settled loop keeps a period-two ripple of about
  ±1.5 ps that the 5 ps spread test refused. Fix: 160 cycles after the hold, and the spread taken over two-cycle
  means; the ss loop then hands over and holds 28.3 ps. The low ζ itself stays: the code choice for ζ ≈ 0.6 belongs
  to the logic (design review R5), not built yet.
- **The settling run started 0.22 V below its preset** (design review L1, seen in the loop bench): with the detector
  running during the 10 ns hold, vctrl fell from the 0.60 V preset to 0.41 V by the release, and the Verilog-A loop
  took about 110 cycles to settle at tt. Cause: the pump's current through the ~0.85 kΩ hold path. Fix in the bench,
  until the pfd's own hold pin arrives: the detector's reset line is switched to ground while hold is high, so both
  flip-flops stay cleared. The run now starts at the preset and settles in about 40 cycles at tt.
- **The ten transistor cycles started before the tank had settled, and no running detector can wait for it**
  (design review L7): a reference held low leaves the down pulse of the first feedback edge standing. Fix: the
  detector is held cleared (the same switch) for the first 30 ns while vctrl floats on C_lf from its .ic; one run
  stops at 30 ns (ngspice stop, alter, resume), places the reference from the last feedback edge seen and releases
  the detector 0.6 ns after the next one. The held feedback period is within 0.4 ps of Tref at tt by then.
- **The Verilog-A loop's settled error is not the transistor loop's equilibrium at tt** (open). At tt the settling
  run settles at -19.3 ps, but in the ten transistor cycles the pump's net charge against the error crosses zero
  near -8.9 ps (`cycles_zero_charge_error_ps`; the pump bench's zero-charge offset is -6.5 ps), and the lock bench
  (every block on transistors from the preset) settles at -9.5 ps. At ss the two agree (-14.5 and -14.3 ps).
  Cause not isolated: the Verilog-A deck has no tank, so vctrl carries none of the varactors' 12.8 GHz ripple
  (6-8 mV p-p) that the pump's switches meet, in lock, at one fixed phase of that ripple each cycle. Not fixed:
  settled_error_ps stays the settling run's, as the plan says; the lock bench gives the transistor loop's own.
  With a step that makes the departure negative, the sign check judges only cycles where the two agree in sign;
  a positive overshoot of 3-9 ps would read as a wrong sign.
- **The settled error has a period-two ripple of about ±2.7 ps** with every block connected. Cause: the logic's
  clock divider (tspc_div2 on ref) loads the reference driver differently on alternate edges. It is part of the
  circuit; the settled test takes two-cycle means.
- **The tank still drifts after the hand-over** (open; the oscillator's). A hand run at tt of the held loop (the
  loop bench's pre-run deck run to 250 ns: the detector cleared, vctrl floating on C_lf) shows the feedback period
  still falling at constant vctrl: 2.4 ps under Tref at 38 ns, 4.6 at 68 ns, 6.9 at 128 ns, 7.4 at 230 ns (two-cycle
  means), while vctrl moves by 0.2 mV after 38 ns. The oscillator gains about 6 MHz between 40 and 230 ns after the
  kick, with a time constant of about 100 ns: a slow node of the vco or its bias, not of the loop. The lock bench at
  tt settles with vctrl at 0.592 V, 32 mV below the fit's hand-over voltage (from the frequency averaged over
  30-60 ns), which fits that drift. Not fixed: the ten cycles' hand-over miss (2.0 / 1.5 / 4.0 ps at tt / ss / ff)
  is within its 5 ps, but during the ten cycles the oscillator's frequency rises by a few MHz at fixed vctrl (at ff
  the held feedback period is still 1.7 ps over Tref at 30 ns), which the model's fixed curve does not have: the
  probable main cause of model_agreement's misses at ss and ff (no run has separated it from the reference's
  period-two alternation).
